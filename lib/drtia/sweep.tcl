# Sweeps of a bench condition: the photodiode capacitance (-cpd LO:HI:STEP)
# and the average photocurrent (-idc LO:HI:STEP), on drtia sim and drtia
# check. Each value is its own child `drtia sim` (one ngspice process, every
# code), run on -j workers; the rows carry the value in their cpd or idc
# column. drtia sim prints each figure against the swept value, a column per
# code, and plots it; drtia check judges every row of the block's table at
# every value and point, prints the range of values over which the whole
# table holds, and the Cpd figures of issue 14 (bandwidth, peaking, noise at
# 100 MHz, step overshoot) against the value.
namespace eval ::drtia::sweep {
    # the figures drtia check prints and plots against Cpd, with their units
    variable cpdfigs {bw Hz peak dB ein100 A/rtHz ovs %}
}

# The swept condition of parsed options: {key values}; key cpd or idc.
proc ::drtia::sweep::axis {o} {
    set nc [llength [dict get $o -cpd]]
    set ni [llength [dict get $o -idc]]
    if {$nc > 1 && $ni > 1} { ::drtia::usage_error "sweep one of -cpd and -idc at a time" }
    if {$nc > 1} { return [list cpd [dict get $o -cpd]] }
    return [list idc [dict get $o -idc]]
}

proc ::drtia::sweep::label {key v} {
    return [expr {$key eq "cpd" ? "Cpd [::drtia::num::eng $v F]" : "Idc [::drtia::num::eng $v A]"}]
}

# The codes a value runs: -code agc picks the AGC's code for the DC
# photocurrent (levels.tcl), otherwise the -code list.
proc ::drtia::sweep::codes {o blk key v} {
    if {[dict get $o -code] ne "agc"} { return [::drtia::block::parse_codes $blk [dict get $o -code]] }
    if {$key ne "idc"} { ::drtia::usage_error "-code agc picks the AGC's code for a DC photocurrent: it goes with -idc" }
    return [list [::drtia::levels::agc_code $blk $v]]
}

# A child drtia sim for one value. o holds the command's options.
proc ::drtia::sweep::sim_cmd {o short blk key v codes} {
    set cmd [list [info nameofexecutable] [file join $::drtia::root drtia] sim $short -block $blk \
        -corner [dict get $o -corner] -vdd [dict get $o -vdd] -temp [dict get $o -temp] -view [dict get $o -view] \
        -bias [dict get $o -bias] -cload [dict get $o -cload] -cpad [dict get $o -cpad] \
        -cpd [expr {$key eq "cpd" ? $v : [lindex [dict get $o -cpd] 0]}] \
        -idc [expr {$key eq "idc" ? $v : [lindex [dict get $o -idc] 0]}] -code [join $codes ,]]
    if {[dict get $o -short]} { lappend cmd -short }
    return $cmd
}

# Run jobs {name cmd key}; returns {rows failures}: the rows of every results
# file (with column point set to the job's point when given) and name -> why.
proc ::drtia::sweep::collect {jobs j label {points {}}} {
    set res [::drtia::jobs::run $jobs $j $label]
    set rows {}
    set failures [dict create]
    foreach job $jobs {
        set name [lindex $job 0]
        lassign [dict get $res $name] st out
        set f [::drtia::check::results_of $out]
        if {$st ne "0" || $f eq ""} {
            dict set failures $name [lindex [split [string trim $out] \n] end]
            continue
        }
        foreach r [::drtia::results::read $f] {
            if {[dict exists $points $name]} { dict set r point [dict get $points $name] }
            lappend rows $r
        }
    }
    return [list $rows $failures]
}

# A table of one figure: a line per swept value, a column per code.
proc ::drtia::sweep::table {rows key fig unit codes} {
    set val [dict create]
    set values {}
    foreach r $rows {
        if {[dict get $r figure] ne $fig} continue
        set v [dict get $r $key]
        if {$v ni $values} { lappend values $v }
        dict set val $v,[dict get $r code] [dict get $r value]
    }
    set w [expr {max(9, [tcl::mathfunc::max {*}[lmap c $codes {string length $c}]] + 1)}]
    set out [format "%-9s" [expr {$key eq "cpd" ? "Cpd" : "Idc"}]]
    foreach c $codes { append out [format " %${w}s" $c] }
    append out \n
    foreach v [lsort -real $values] {
        append out [format "%-9s" [::drtia::num::eng $v [expr {$key eq "cpd" ? "F" : "A"}]]]
        foreach c $codes {
            set cell -
            if {[dict exists $val $v,$c]} { set cell [string map [list $unit ""] [::drtia::results::show [dict get $val $v,$c] $unit]] }
            append out [format " %${w}s" $cell]
        }
        append out \n
    }
    return $out
}

# Plot figures against the swept value: a panel per figure, a line per code
# (and a dash per point). series: {figure unit} pairs; rows carry point.
proc ::drtia::sweep::plot {png title key series rows codes points} {
    # the plot's data stay in the build folder, wherever the picture goes
    set dir [::drtia::build_dir sweep plotdata [file tail [file rootname $png]]]
    set panels {}
    set np [expr {[llength $series] / 2}]
    set dts {1 2 3 4}
    foreach {fig unit} $series {
        set plots {}
        set ci 0
        foreach c $codes {
            set pi 0
            foreach p $points {
                set pts {}
                foreach r $rows {
                    if {[dict get $r figure] ne $fig || [dict get $r code] ne $c} continue
                    if {$p ne "" && [dict exists $r point] && [dict get $r point] ne $p} continue
                    lappend pts [list [dict get $r $key] [dict get $r value]]
                }
                if {[llength $pts]} {
                    set f [file join $dir [string map {: _} "${fig}_${c}_$p.dat"]]
                    ::drtia::writefile $f [join [lmap x [lsort -real -index 0 $pts] {join $x " "}] \n]\n
                    # (not expr: it would read the code 0011 as an octal number)
                    set t ""
                    if {$pi == 0} { set t $c }
                    lappend plots "'$f' using (\$1*[expr {$key eq "cpd" ? 1e12 : 1e6}]):(\$2*[yscale $unit]) with linespoints lw 2 pt 7 ps 0.6 lc [expr {$ci + 1}] dt [lindex $dts [expr {$pi % 4}]] title '$t'"
                }
                incr pi
            }
            incr ci
        }
        if {![llength $plots]} continue
        set xl [expr {$key eq "cpd" ? "Cpd (pF)" : "Idc (uA)"}]
        lappend panels "set xlabel '$xl'\nset ylabel '$fig ([ylabel $unit])'\nset grid\nplot [join $plots {, }]\n"
    }
    if {![llength $panels]} { return "" }
    set rowsn [expr {($np + 1) / 2}]
    set s "set multiplot layout $rowsn,[expr {min(2, $np)}] title '$title'\nset key outside right top\n[join $panels \n]unset multiplot\n"
    return [::drtia::plot::gnuplot $png [expr {min(2, $np) * 600}],[expr {$rowsn * 380 + 40}] $s]
}

proc ::drtia::sweep::yscale {unit} {
    switch -- $unit { Hz { return 1e-6 } A/rtHz { return 1e12 } V { return 1e3 } A { return 1e6 } default { return 1 } }
}
proc ::drtia::sweep::ylabel {unit} {
    switch -- $unit { Hz { return MHz } A/rtHz { return pA/rtHz } V { return mV } A { return uA } default { return $unit } }
}

# The swept values as a part of a file name: every value, so two sweeps
# that share an end (or both ends) never share a file.
proc ::drtia::sweep::values_name {values} {
    return [join [lmap v $values {format %g $v}] +]
}

# The results file of drtia sim BENCH with a swept key (cpd or idc); o:
# the command's options (the whole sweep names the run).
proc ::drtia::sweep::sim_path {bench o key} {
    set id [string map {/ -} "[::drtia::bench::runid $bench [dict merge [::drtia::bench::defaults] [::drtia::sim::bench_opts $o]] sweep]_${key}sweep_[values_name [dict get $o -$key]]"]
    return [file join [::drtia::build_dir sweep] [::drtia::fitname $id].tsv]
}

# The summary file of drtia check with a swept -cpd (beside it NAME.results.tsv
# with every measured row, and NAME.png).
proc ::drtia::sweep::check_path {o} {
    set values [dict get $o -cpd]
    set name [string map {, + / -} "[dict get $o -block]_cpdsweep_[dict get $o -view]_[dict get $o -points]_[values_name $values]_cpad[format %g [dict get $o -cpad]]_[expr {[dict get $o -short] ? "short" : "full"}]"]
    if {[dict get $o -rows] ne "all"} { append name _rows_[string map {, +} [dict get $o -rows]] }
    return [file join [::drtia::build_dir check] [::drtia::fitname $name].tsv]
}

# drtia sim BENCH with a swept -cpd or -idc.
proc ::drtia::sweep::sim {o} {
    set blk [dict get $o -block]
    set short [lindex [dict get $o args] 0]
    set bench [::drtia::block::bench $blk $short]
    lassign [axis $o] key values
    ::drtia::need_tool ngspice
    ::drtia::pdk
    set jobs {}
    set allcodes {}
    foreach v $values {
        set cs [codes $o $blk $key $v]
        foreach c $cs { if {$c ni $allcodes} { lappend allcodes $c } }
        lappend jobs [list $v [sim_cmd $o $short $blk $key $v $cs] [list sim $bench [dict get $o -view] [expr {[dict get $o -short] ? "short" : "full"}]]]
    }
    set t0 [clock milliseconds]
    lassign [collect $jobs [dict get $o -j] "drtia sim $bench sweep"] rows failures
    # the AGC's codes in their order
    set allcodes [lmap c [::drtia::block::codes $blk] { if {$c ni $allcodes} continue; set c }]
    puts "drtia sim $bench  $key sweep [::drtia::num::eng [lindex $values 0]]..[::drtia::num::eng [lindex $values end]] ([llength $values] values)  corner [dict get $o -corner]  VDD [dict get $o -vdd] V  T [dict get $o -temp] C  view [dict get $o -view] ([::drtia::block::view_text $blk [dict get $o -view]])[expr {[dict get $o -cpad] != 0 ? "  Cpad [::drtia::num::eng [dict get $o -cpad] F] per pin" : ""}][expr {$key eq "idc" ? "  Cpd [::drtia::num::eng [lindex [dict get $o -cpd] 0] F]" : ""}]"
    if {[dict get $o -code] eq "agc"} {
        puts "codes: the AGC's pair for each DC photocurrent (levels.tcl: [::drtia::num::eng $::drtia::levels::idc_max A] at the strongest signal, one pair per 2 dB of optical power below it)"
    }
    set series {}
    foreach {fig unit} [::drtia::bench::units $bench] {
        if {![llength [lsearch -all -inline -index 1 [lmap r $rows {list x [dict get $r figure]}] $fig]]} continue
        puts "\n$fig ($unit)"
        if {[dict get $o -code] eq "agc"} {
            # one code per value: a single column, the code beside it
            set t [format "%-9s %-12s %11s\n" [expr {$key eq "cpd" ? "Cpd" : "Idc"}] code $fig]
            foreach r [lsort -real -index 1 [lmap r $rows {if {[dict get $r figure] ne $fig} continue; list $r [dict get $r $key]}]] {
                set r [lindex $r 0]
                append t [format "%-9s %-12s %11s\n" [::drtia::num::eng [dict get $r $key]] [dict get $r code] [::drtia::results::show [dict get $r value] $unit]]
            }
            puts -nonewline $t
        } else {
            puts -nonewline [table $rows $key $fig $unit $allcodes]
        }
        lappend series $fig $unit
    }
    set tsv [sim_path $bench $o $key]
    set id [file rootname [file tail $tsv]]
    ::drtia::results::write $tsv $rows
    set pc [expr {[dict get $o -code] eq "agc" ? [lsort -unique [lmap r $rows {dict get $r code}]] : $allcodes}]
    if {[dict get $o -code] eq "agc"} {
        # a line through the values, whatever the code
        set rows [lmap r $rows {dict set r code agc}]
        set pc agc
    }
    set png [plot [file join [::drtia::build_dir sweep] $id.png] "$bench against $key, [dict get $o -corner] [dict get $o -vdd] V [dict get $o -temp] C" $key [lrange $series 0 7] $rows $pc {""}]
    puts "\nresults: $tsv  ([expr {([clock milliseconds] - $t0) / 1000.0}] s)"
    if {$png ne ""} { puts "plot: $png" }
    if {[dict size $failures]} {
        dict for {v why} $failures { puts "FAILED at [label $key $v]: $why" }
        return 1
    }
    return 0
}

# drtia check with a swept -cpd: every row of the table at every value and
# point; the range of values over which the whole table holds.
proc ::drtia::sweep::check {o} {
    variable cpdfigs
    lassign [axis $o] key values
    if {$key ne "cpd"} { ::drtia::usage_error "check: sweep -cpd (a DC photocurrent sweep runs on drtia sim BENCH -block rx -idc LO:HI:STEP -code agc)" }
    set blk [dict get $o -block]
    set ::drtia::spec::block $blk
    ::drtia::need_tool ngspice
    ::drtia::pdk
    set specrows [::drtia::spec::rows]
    if {[dict get $o -rows] ne "all"} {
        set ids [lmap r $specrows {dict get $r id}]
        set keep {}
        foreach id [split [dict get $o -rows] ,] {
            if {$id ni $ids} { ::drtia::usage_error "check: no spec row '$id' (rows: [join $ids {, }])" }
            lappend keep [::drtia::spec::row $id]
        }
        set specrows $keep
    }
    set points [::drtia::corner::expand [dict get $o -points]]
    set benches {}
    foreach r $specrows { if {[dict get $r bench] ni $benches} { lappend benches [dict get $r bench] } }
    set jobs {}
    set jp [dict create]
    foreach v $values {
        set ov [dict replace $o -cpd $v]
        foreach p $points {
            foreach b $benches {
                lappend jobs [list $v,$p,$b [::drtia::check::sim_cmd $p $b $ov] \
                    [list sim $b [dict get $o -view] [expr {[dict get $o -short] ? "short" : "full"}]]]
                dict set jp $v,$p,$b $p
            }
        }
    }
    set t0 [clock milliseconds]
    lassign [collect $jobs [dict get $o -j] "drtia check cpd sweep" $jp] results failures
    set unmet [::drtia::spec::unmet]
    set view [dict get $o -view]
    puts "drtia check  block $blk  view $view ([::drtia::block::view_text $blk $view])  points [expr {[llength $points] > 5 ? "[dict get $o -points] ([llength $points])" : [join $points ,]}]  Cpd sweep [::drtia::num::eng [lindex $values 0] F]..[::drtia::num::eng [lindex $values end] F] ([llength $values] values)  Cpad [::drtia::num::eng [dict get $o -cpad] F] per pin[expr {[dict get $o -short] ? "  (short form)" : ""}]"
    set holds [dict create]
    set tsv "cpd\tpoint\tid\tvalue\tcode\tmargin\tresult\n"
    foreach v $values {
        set bad {}
        set listed {}
        foreach p $points {
            set pres [lmap r $results {if {[dict get $r point] ne $p || [dict get $r cpd] != $v} continue; set r}]
            foreach j [::drtia::spec::judge $specrows $pres $p] {
                if {![dict get $j required]} continue
                set id [dict get $j id]
                set r [::drtia::spec::row $id]
                if {[dict get $j missing]} {
                    set why "not measured"
                    foreach b $benches { if {[dict exists $failures $v,$p,$b]} { set why [dict get $failures $v,$p,$b] } }
                    lappend bad "$id@$p ($why)"
                    append tsv [join [list $v $p $id "" "" "" FAIL] \t] \n
                    continue
                }
                if {[dict get $r op] eq "report"} continue
                set res [expr {[dict get $j pass] ? "PASS" : "FAIL"}]
                set txt "$id@$p [::drtia::results::show [dict get $j value] [dict get $r unit]] ([dict get $j code])"
                # a listed failure (measured at the sign-off's Cpd) is UNMET
                # only while no worse than listed; a pass is not STALE here
                set lv [expr {$res eq "FAIL" ? [::drtia::spec::listed_verdict $unmet $j $view] : {}}]
                if {[lindex $lv 0] eq "UNMET"} {
                    set res UNMET
                    lappend listed $txt
                } elseif {$res eq "FAIL"} {
                    lappend bad "$txt[expr {[llength $lv] ? " [lindex $lv 1]" : ""}]"
                }
                append tsv [join [list $v $p $id [dict get $j value] [dict get $j code] [dict get $j margin] $res] \t] \n
            }
        }
        dict set holds $v [expr {![llength $bad]}]
        puts [format "  %-12s %s%s" [label cpd $v] [expr {[llength $bad] ? "FAIL: [join $bad {, }]" : "holds"}] \
            [expr {[llength $listed] ? "  (on the not-yet-met list: [join $listed {, }])" : ""}]]
    }
    # the longest run of values over which the table holds
    set best {}
    set cur {}
    foreach v $values {
        if {[dict get $holds $v]} { lappend cur $v } else { set cur {} }
        if {[llength $cur] > [llength $best]} { set best $cur }
    }
    set name [file rootname [file tail [check_path $o]]]
    set dir [::drtia::build_dir check]
    ::drtia::writefile [file join $dir $name.tsv] $tsv
    # the Cpd figures, a table per point; over more than five points the
    # worst point's value (lowest bandwidth, highest of the others)
    set codes [::drtia::block::codes $blk]
    set series {}
    set tpoints $points
    set trows $results
    if {[llength $points] > 5} {
        set tpoints worst
        set w [dict create]
        foreach r $results {
            set f [dict get $r figure]
            if {$f ni [dict keys $cpdfigs]} continue
            set k $f,[dict get $r code],[dict get $r cpd]
            set v [dict get $r value]
            if {![dict exists $w $k] || ($f eq "bw" ? $v < [dict get $w $k value] : $v > [dict get $w $k value])} {
                dict set w $k [dict merge $r [dict create point worst]]
            }
        }
        set trows [dict values $w]
    }
    foreach {fig unit} $cpdfigs {
        if {![llength [lmap r $trows {if {[dict get $r figure] ne $fig} continue; set r}]]} continue
        lappend series $fig $unit
        foreach p $tpoints {
            puts "\n$fig ($unit) at [expr {$p eq "worst" ? "the worst of [llength $points] points" : $p}]"
            set pr [lmap r $trows {if {[dict get $r point] ne $p} continue; set r}]
            puts -nonewline [table $pr cpd $fig $unit $codes]
        }
    }
    ::drtia::results::write [file join $dir $name.results.tsv] $results
    set png ""
    if {[llength $series]} {
        set out [expr {[dict get $o -doc] ? [file join $::drtia::root docs img cpd_$blk.png] : [file join $dir $name.png]}]
        set png [plot $out "$blk against Cpd, view $view, Cpad [::drtia::num::eng [dict get $o -cpad] F]: [expr {$tpoints eq "worst" ? "worst of [llength $points] points" : "points [join $points {, }] (solid, dashed, dotted)"}]" cpd $series $trows $codes $tpoints]
    }
    puts ""
    set where [expr {[llength $points] > 5 ? "the [llength $points] points of -points [dict get $o -points]" : [join $points {, }]}]
    if {[llength $best]} {
        puts "the table holds for Cpd [::drtia::num::eng [lindex $best 0] F] to [::drtia::num::eng [lindex $best end] F] (the longest run of holding values) at $where, Cpad [::drtia::num::eng [dict get $o -cpad] F] per pin"
    } else {
        puts "the table holds at no swept Cpd at $where, Cpad [::drtia::num::eng [dict get $o -cpad] F] per pin"
    }
    puts "summary: [file join $dir $name.tsv]"
    if {$png ne ""} { puts "plot: $png" }
    set nfail [llength [lmap v $values {if {[dict get $holds $v]} continue; set v}]]
    puts [format "%d of %d Cpd values hold, %.0f s (the check fails unless the table holds over the whole swept range)" \
        [expr {[llength $values] - $nfail}] [llength $values] [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return [expr {$nfail > 0}]
}
