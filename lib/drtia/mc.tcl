# drtia mc: Monte Carlo of process mismatch. Each sample is its own ngspice
# process that parses the kit's model library again with mismatch on (the
# corner's _mm section) and its own .option seed, derived from -seed and the
# sample index; all codes of a sample run in that process. Samples run on -j
# workers, each result is written as it finishes (sample_K.tsv or
# sample_K.fail in the run folder), so -resume finishes an interrupted run.
# -block rx runs the receiver chain (bench rx_mc) and judges the rows of its
# table spec/spec_rx.md with mc among their points.
namespace eval ::drtia::mc {}

proc ::drtia::mc::blk {o} {
    return [expr {[dict exists $o -block] ? [dict get $o -block] : "core"}]
}

# Reproducible per-sample seed (1 .. 2^31-2) from the run seed and index.
proc ::drtia::mc::sample_seed {seed k} {
    return [expr {(wide($seed) * 1000003 + wide($k) * 7919 + 12345) % 2147483646 + 1}]
}

# One-sided lower confidence bound on a yield k/n (Clopper-Pearson, exact
# binomial): the p at which P(X >= k | n, p) = alpha.
proc ::drtia::mc::cp_lower {k n {alpha 0.05}} {
    if {$k <= 0} { return 0.0 }
    if {$k == $n} { return [expr {pow($alpha, 1.0 / $n)}] }
    set lo 0.0
    set hi 1.0
    for {set it 0} {$it < 100} {incr it} {
        set p [expr {($lo + $hi) / 2.0}]
        if {[tail $k $n $p] < $alpha} { set lo $p } else { set hi $p }
    }
    return [expr {($lo + $hi) / 2.0}]
}

# P(X >= k) for X ~ Binomial(n, p)
proc ::drtia::mc::tail {k n p} {
    if {$p <= 0} { return [expr {$k <= 0 ? 1.0 : 0.0}] }
    if {$p >= 1} { return 1.0 }
    set lf [list 0.0]
    for {set i 1} {$i <= $n} {incr i} { lappend lf [expr {[lindex $lf end] + log($i)}] }
    set s 0.0
    for {set i $k} {$i <= $n} {incr i} {
        set lc [expr {[lindex $lf $n] - [lindex $lf $i] - [lindex $lf [expr {$n - $i}]]}]
        set s [expr {$s + exp($lc + $i * log($p) + ($n - $i) * log(1.0 - $p))}]
    }
    return $s
}

# The run folder, named from every option that changes the numbers.
proc ::drtia::mc::rundir {o} {
    set name [join [list n[dict get $o -n] s[dict get $o -seed] [dict get $o -corner] v[format %g [dict get $o -vdd]] \
        t[format %g [dict get $o -temp]] [dict get $o -view] cpd[format %g [dict get $o -cpd]] [dict get $o -bias] \
        [expr {[dict get $o -short] ? "short" : "full"}]] _]
    if {[blk $o] ne "core"} { set name [blk $o]_$name }
    return [file join [::drtia::build_dir mc] $name]
}

proc ::drtia::mc::manifest {o} {
    set b [expr {[blk $o] eq "core" ? {} : [list block [blk $o]]}]
    return [list {*}$b n [dict get $o -n] seed [dict get $o -seed] corner [dict get $o -corner] \
        vdd [dict get $o -vdd] temp [dict get $o -temp] view [dict get $o -view] \
        short [dict get $o -short] bias [dict get $o -bias] cpd [dict get $o -cpd]]
}

# The spec rows a sample is judged on: those whose points include mc.
proc ::drtia::mc::judged_rows {} {
    set out {}
    foreach r [::drtia::spec::rows] {
        if {"mc" in [dict get $r points]} { lappend out $r }
    }
    return $out
}

# Judge one sample's results: {pass minmargin {id worstvalue ...} reason}
proc ::drtia::mc::judge {rows results} {
    set pass 1
    set minm ""
    set worst {}
    set why {}
    foreach j [::drtia::spec::judge $rows $results mc 1] {
        set id [dict get $j id]
        if {[dict get $j missing]} {
            set pass 0
            lappend why "$id not measured"
            continue
        }
        set r [::drtia::spec::row $id]
        set m [dict get $j margin]
        # normalise the margin by the limit so rows compare
        set scale [expr {abs([dict get $r lim]) > 0 ? abs([dict get $r lim]) : 1.0}]
        set mn [expr {$m / $scale}]
        if {$minm eq "" || $mn < $minm} { set minm $mn }
        dict set worst $id [dict get $j value]
        if {![dict get $j pass]} {
            set pass 0
            lappend why "$id [::drtia::results::show [dict get $j value] [dict get $r unit]] at [dict get $j code]"
        }
    }
    return [list $pass $minm $worst [join $why {; }]]
}

# Command line of one sample (a child drtia process).
proc ::drtia::mc::sample_cmd {o k} {
    set cmd [list [info nameofexecutable] [file join $::drtia::root drtia] sim mc \
        -corner [dict get $o -corner]_mm -vdd [dict get $o -vdd] -temp [dict get $o -temp] \
        -view [dict get $o -view] -bias [dict get $o -bias] -cpd [dict get $o -cpd] \
        -seed [sample_seed [dict get $o -seed] $k] -tag mc[dict get $o -seed]_$k]
    if {[dict get $o -short]} { lappend cmd -short }
    if {[blk $o] ne "core"} { lappend cmd -block [blk $o] }
    return $cmd
}

# Called as each sample finishes: keep its result in the run folder, or
# the reason it has none (a killed ngspice is named as killed).
proc ::drtia::mc::done {o dir rows name st} {
    variable npass
    set k [string range $name 1 end]
    set out [lindex [dict get $::drtia::jobs::state(results) $name] 1]
    set f [::drtia::check::results_of $out]
    if {$st eq "0" && $f ne ""} {
        file copy -force $f [file join $dir sample_$k.tsv]
        file delete [file join $dir sample_$k.fail]
        lassign [judge $rows [load_sample [file join $dir sample_$k.tsv]]] pass
        if {$pass} { incr npass }
    } else {
        set why [lindex [split [string trim $out] \n] end]
        if {[string match killed* $st]} {
            set why "drtia sim was killed ([lindex $st 1])"
        } elseif {[string match "*ngspice was killed*" $out]} {
            regexp -line {ngspice was killed \(\S+\)} $out why
        }
        ::drtia::writefile [file join $dir sample_$k.fail] "$why\n"
    }
    set ::drtia::jobs::state(label) "drtia mc: $npass passed"
}

proc ::drtia::mc::load_sample {path} {
    set out {}
    foreach r [::drtia::results::read $path] {
        dict set r point mc
        lappend out $r
    }
    return $out
}

proc ::drtia::mc::run {o} {
    variable npass
    set ::drtia::spec::block [blk $o]
    if {[blk $o] ne "core" && ([dict get $o -bias] ne "cg" || [dict get $o -view] ne "sch")} {
        ::drtia::usage_error "mc: -bias and -view apply to the core; block [blk $o] runs on its schematic with the shared bias"
    }
    ::drtia::need_tool ngspice
    ::drtia::pdk
    ::drtia::corner::split_name [dict get $o -corner]
    if {[string match *_mm [dict get $o -corner]]} {
        ::drtia::usage_error "mc: give the corner without _mm (mismatch is always on)"
    }
    set rows [judged_rows]
    if {[dict get $o -j] == 0} { dict set o -j [::drtia::jobs::default_n] }
    if {[dict get $o -sample] ne ""} { return [replay $o $rows] }
    set n [dict get $o -n]
    set dir [rundir $o]
    set man [manifest $o]
    if {[dict get $o -resume]} {
        if {![file exists [file join $dir manifest]]} {
            ::drtia::usage_error "mc -resume: no earlier run with these options in $dir"
        }
        set old [::drtia::readfile [file join $dir manifest]]
        if {$old ne $man} {
            ::drtia::usage_error "mc -resume: the earlier run in $dir had other options ($old)"
        }
    } else {
        file delete -force $dir
    }
    file mkdir $dir
    ::drtia::writefile [file join $dir manifest] $man
    set jobs {}
    set npass 0
    for {set k 1} {$k <= $n} {incr k} {
        if {[file exists [file join $dir sample_$k.tsv]]} {
            lassign [judge $rows [load_sample [file join $dir sample_$k.tsv]]] pass
            if {$pass} { incr npass }
            continue
        }
        # a sample that crashed (or was killed) runs again
        lappend jobs [list s$k [sample_cmd $o $k] [list sim [::drtia::block::bench [blk $o] mc] [dict get $o -view] [expr {[dict get $o -short] ? "short" : "full"}]]]
    }
    set t0 [clock milliseconds]
    ::drtia::note "drtia mc: [expr {[blk $o] eq "core" ? "" : "block [blk $o], "}]$n samples ([llength $jobs] to run), seed [dict get $o -seed], [dict get $o -corner] with mismatch, [dict get $o -vdd] V, [dict get $o -temp] C, [dict get $o -j] workers"
    ::drtia::jobs::run $jobs [dict get $o -j] "drtia mc: $npass passed" [list ::drtia::mc::done $o $dir $rows]
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
    return [report $o $dir $rows $wall]
}

# Summary of a finished run.
proc ::drtia::mc::report {o dir rows wall} {
    set n [dict get $o -n]
    set k 0
    set fails {}
    set per [dict create]
    set others [dict create]
    set worstk ""
    set worstm ""
    # the worst failed sample, when there is one, is the one to replay
    set worstfk ""
    set worstfm ""
    for {set i 1} {$i <= $n} {incr i} {
        set f [file join $dir sample_$i.tsv]
        if {![file exists $f]} {
            set why "simulation failed"
            if {[file exists [file join $dir sample_$i.fail]]} {
                set why "simulation failed: [string trim [::drtia::readfile [file join $dir sample_$i.fail]]]"
            }
            lappend fails [list $i $why]
            # a sample with no result is worse than any measured one
            if {$worstfm eq "" || $worstfm > -1e9} { set worstfk $i; set worstfm -1e9 }
            continue
        }
        set res [load_sample $f]
        lassign [judge $rows $res] pass minm worst why
        if {$minm eq ""} { set minm -1e8 }
        if {$pass} { incr k } else {
            lappend fails [list $i $why]
            if {$worstfm eq "" || $minm < $worstfm} { set worstfm $minm; set worstfk $i }
        }
        foreach {id v} $worst { dict lappend per $id $v }
        if {$worstm eq "" || $minm < $worstm} { set worstm $minm; set worstk $i }
        foreach r $res {
            set key [dict get $r figure]
            # each sample's worst code of the other figures, in the sense of
            # the table's limit on that figure (worse); a figure with no
            # limit keeps its lowest and highest
            set v [dict get $r value]
            set sn [sense $key]
            foreach {ok keep} [expr {$sn eq "" ? [list $key,$i,lo min $key,$i,hi max] : [list $key,$i $sn]}] {
                if {![dict exists $others $ok]} { dict set others $ok $v } else { dict set others $ok [worse $keep [dict get $others $ok] $v] }
            }
            dict set others $key,unit [dict get $r unit]
        }
    }
    if {$worstfk ne ""} { set worstk $worstfk }
    set lb [cp_lower $k $n]
    puts "drtia mc: [expr {[blk $o] eq "core" ? "" : "block [blk $o] ([::drtia::block::what [blk $o]]), "}]$n samples, seed [dict get $o -seed], corner [dict get $o -corner] with mismatch ([dict get $o -corner]_mm section of the kit), VDD [dict get $o -vdd] V, [dict get $o -temp] C, view [dict get $o -view]"
    puts [format "yield %d/%d = %.1f %%, one-sided 95 %% lower bound %.1f %% (Clopper-Pearson, exact binomial)" $k $n [expr {100.0 * $k / $n}] [expr {100.0 * $lb}]]
    puts [format "%-10s %-12s %12s %12s %12s %12s" figure limit mean sigma worst margin]
    set stats {}
    foreach r $rows {
        set id [dict get $r id]
        if {![dict exists $per $id]} continue
        set vals [dict get $per $id]
        lassign [meansd $vals] mean sd
        set w [lindex [lsort -real -command [list ::drtia::mc::by_margin $r] $vals] 0]
        set u [dict get $r unit]
        puts [format "%-10s %-12s %12s %12s %12s %12s" $id [dict get $r limit] [::drtia::results::show $mean $u] \
            [::drtia::results::show $sd $u] [::drtia::results::show $w $u] [::drtia::results::show [::drtia::spec::margin $r $w] $u]]
        lappend stats [list $id $mean $sd $w [::drtia::spec::margin $r $w]]
        histogram $dir $id $vals $r
    }
    puts "judged per sample: its worst code for each row with mc among its points in spec/[file tail [::drtia::spec::path]]"
    puts "other figures: each sample's worst code (the highest of a <= row's figure, the lowest of a >= row's, the largest |x| of an |x| <= row's): mean / sigma / worst sample; a figure with no limit: its lowest and highest over samples and codes"
    foreach key [lsort -unique [lmap x [dict keys $others] {lindex [split $x ,] 0}]] {
        set u [dict get $others $key,unit]
        set sn [sense $key]
        if {$sn eq ""} {
            set lo [tcl::mathfunc::min {*}[lmap i [lsearch -all -inline -glob [dict keys $others] $key,*,lo] {dict get $others $i}]]
            set hi [tcl::mathfunc::max {*}[lmap i [lsearch -all -inline -glob [dict keys $others] $key,*,hi] {dict get $others $i}]]
            puts [format "  %-10s %12s %12s %12s  (no limit: lowest, highest)" $key "" [::drtia::results::show $lo $u] [::drtia::results::show $hi $u]]
            continue
        }
        set vals {}
        for {set i 1} {$i <= $n} {incr i} {
            if {[dict exists $others $key,$i]} { lappend vals [dict get $others $key,$i] }
        }
        if {![llength $vals]} continue
        lassign [meansd $vals] mean sd
        set w [lindex $vals 0]
        foreach v $vals { set w [worse $sn $w $v] }
        puts [format "  %-10s %12s %12s %12s  (worst: %s)" $key [::drtia::results::show $mean $u] [::drtia::results::show $sd $u] \
            [::drtia::results::show $w $u] [dict get {max highest min lowest absmax "largest |x|"} $sn]]
    }
    foreach f $fails { puts "sample [lindex $f 0] (seed [sample_seed [dict get $o -seed] [lindex $f 0]]) FAILS: [lindex $f 1]" }
    if {$worstk ne ""} {
        puts "worst sample: $worstk (ngspice seed [sample_seed [dict get $o -seed] $worstk]); replay: drtia mc[expr {[blk $o] eq "core" ? "" : " -block [blk $o]"}] -sample $worstk -seed [dict get $o -seed] -vdd [dict get $o -vdd] -corner [dict get $o -corner] -temp [dict get $o -temp] -view [dict get $o -view] -cpd [dict get $o -cpd] -bias [dict get $o -bias][expr {[dict get $o -short] ? " -short" : ""}]"
    }
    puts [format "wall time %.1f s, %d workers; results in %s" $wall [dict get $o -j] $dir]
    set t "n\t$n\npass\t$k\nlower95\t$lb\nseed\t[dict get $o -seed]\ncorner\t[dict get $o -corner]\nvdd\t[dict get $o -vdd]\ntemp\t[dict get $o -temp]\nview\t[dict get $o -view]\nworst\t$worstk\nwall\t$wall\n"
    foreach s $stats { append t "stat\t[join $s \t]\n" }
    ::drtia::writefile [file join $dir summary.tsv] $t
    return [expr {$k == $n ? 0 : 1}]
}

# The sense in which a figure gets worse, from the first row of the
# block's table that limits it: max (<=), min (>=), absmax (|x| <=), or ""
# when no row limits it.
proc ::drtia::mc::sense {figure} {
    foreach r [::drtia::spec::rows] {
        if {[dict get $r measure] ne $figure} continue
        switch -- [dict get $r op] {
            <= { return max }
            >= { return min }
            abs<= { return absmax }
        }
    }
    return ""
}

# The worse of two values in a sense (max, min, absmax).
proc ::drtia::mc::worse {sense a b} {
    switch -- $sense {
        max    { return [expr {$b > $a ? $b : $a}] }
        min    { return [expr {$b < $a ? $b : $a}] }
        absmax { return [expr {abs($b) > abs($a) ? $b : $a}] }
    }
    error "worse: sense '$sense' is not max, min or absmax"
}

proc ::drtia::mc::by_margin {r a b} {
    set ma [::drtia::spec::margin $r $a]
    set mb [::drtia::spec::margin $r $b]
    expr {$ma < $mb ? -1 : ($ma > $mb ? 1 : 0)}
}

proc ::drtia::mc::meansd {vals} {
    set n [llength $vals]
    set s 0.0
    foreach v $vals { set s [expr {$s + $v}] }
    set mean [expr {$s / $n}]
    set q 0.0
    foreach v $vals { set q [expr {$q + ($v - $mean) ** 2}] }
    set sd [expr {$n > 1 ? sqrt($q / ($n - 1)) : 0.0}]
    return [list $mean $sd]
}

# Histogram of one judged figure with its limit(s), PNG in the run folder.
proc ::drtia::mc::histogram {dir id vals r} {
    set data [file join $dir hist_$id.dat]
    ::drtia::writefile $data "[join $vals \n]\n"
    set lim [dict get $r lim]
    set lo [tcl::mathfunc::min {*}$vals]
    set hi [tcl::mathfunc::max {*}$vals]
    if {[string match abs* [dict get $r op]]} {
        set lo [expr {min($lo, -$lim)}]; set hi [expr {max($hi, $lim)}]
        set arrows "set arrow from $lim, graph 0 to $lim, graph 1 nohead lc rgb 'red' lw 2\nset arrow from -$lim, graph 0 to -$lim, graph 1 nohead lc rgb 'red' lw 2\n"
    } else {
        set lo [expr {min($lo, $lim)}]; set hi [expr {max($hi, $lim)}]
        set arrows "set arrow from $lim, graph 0 to $lim, graph 1 nohead lc rgb 'red' lw 2\n"
    }
    set span [expr {$hi - $lo > 0 ? $hi - $lo : 1.0}]
    set bw [expr {$span / 30.0}]
    set png [file join $dir hist_$id.png]
    set s "set title 'Monte Carlo: $id ([llength $vals] samples), limit [dict get $r limit] [dict get $r unit]'\n"
    append s "set xlabel '$id ([dict get $r unit])'\nset ylabel 'samples'\nset grid\n$arrows"
    append s "set xrange \[[expr {$lo - 0.05 * $span}]:[expr {$hi + 0.05 * $span}]\]\nset yrange \[0:*\]\n"
    append s "bw = $bw\nbin(x) = bw * floor(x / bw) + bw / 2.0\nset boxwidth bw * 0.9\nset style fill solid 0.6\n"
    append s "plot '$data' using (bin(\$1)):(1.0) smooth freq with boxes lc rgb '#3060a0' notitle\n"
    ::drtia::plot::gnuplot $png 560,360 $s
}

# Run one sample alone (fresh) and print it.
proc ::drtia::mc::replay {o rows} {
    set k [dict get $o -sample]
    set cmd [sample_cmd $o $k]
    ::drtia::note "drtia mc: replaying sample $k (ngspice seed [sample_seed [dict get $o -seed] $k])"
    if {[catch {exec {*}$cmd 2>@1} out]} {
        puts $out
        ::drtia::fail "sample $k: simulation failed"
    }
    puts $out
    set f [::drtia::check::results_of $out]
    if {$f eq ""} { ::drtia::fail "sample $k: no results file in the output of drtia sim" }
    lassign [judge $rows [load_sample $f]] pass minm worst why
    puts "sample $k: [expr {$pass ? "PASS" : "FAIL ($why)"}]"
    return [expr {!$pass}]
}

::drtia::cli::command mc "Monte Carlo of mismatch: yield on the rows with mc among their points (core: step error, peaking, offset, output common mode; rx: the chain's steps, output offset, bias mirrors)" {
    {-block  {enum {core rx}}    core  "core (the TIA, bench mc) or rx (the receiver chain, bench rx_mc; judged on spec/spec_rx.md)"}
    {-n      {int 1 100000}      40    "number of samples"}
    {-seed   {int 1 2147483646}  7     "run seed; sample K uses a seed derived from it and K"}
    {-corner corner              ss    "process corner (mismatch is added: the kit's CORNER_mm section)"}
    {-vdd    {num 1.5 2.0 V}     1.62  "supply voltage"}
    {-temp   {num -55 150 C}     27    "temperature (C)"}
    {-view   {enum {sch c rc}}   sch   "schematic, extracted C only (c) or extracted R+C (rc) netlist"}
    {-cpd    {num 1e-15 20e-12 F} 0.45p "photodiode capacitance"}
    {-bias   {enum {cg ideal}}   cg    "bias reference"}
    {-j      {int 0 256}         0     "parallel workers (0: the machine's cores)"}
    {-resume flag                ""    "finish an interrupted run with the same options"}
    {-sample {int 1 100000}      ""    "replay sample K alone"}
    {-short  flag                ""    "coarser ac sweep"}
} ::drtia::mc::run
