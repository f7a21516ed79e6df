# drtia check: every bench at every PVT point of the spec table, all codes,
# each figure held against spec/spec.md. Exits 1 on any FAIL.
namespace eval ::drtia::check {}

# Command line of one bench at one point (a child drtia sim).
proc ::drtia::check::sim_cmd {p b o} {
    lassign [::drtia::corner::point $p] corner vdd temp
    set cmd [list [info nameofexecutable] [file join $::drtia::root drtia] sim $b -corner $corner -vdd $vdd -temp $temp \
        -view [dict get $o -view] -bias [dict get $o -bias] -cpd [dict get $o -cpd]]
    foreach k {-cpad -idc} { if {[dict exists $o $k] && [dict get $o $k] != 0} { lappend cmd $k [dict get $o $k] } }
    if {[dict get $o -short]} { lappend cmd -short }
    set blk [blk $o]
    if {$blk ne "core"} {
        # the block's bench by its short name, and only the codes its rows judge
        set cmd [lreplace $cmd 3 3 [string range $b [string length $blk]+1 end]]
        lappend cmd -block $blk -code [join [codes_of $b] ,]
    }
    return $cmd
}

proc ::drtia::check::blk {o} {
    return [expr {[dict exists $o -block] ? [dict get $o -block] : "core"}]
}

# The codes the spec rows of a bench judge (the current block's table).
proc ::drtia::check::codes_of {bench} {
    set out {}
    foreach r [::drtia::spec::rows] {
        if {[dict get $r bench] ne $bench} continue
        foreach c [dict get $r codes] { if {$c ni $out} { lappend out $c } }
    }
    return $out
}

# The results file a child drtia sim wrote: its "results: PATH" line.
proc ::drtia::check::results_of {out} {
    if {[regexp -line {^results: (\S+)} $out -> f] && [file exists $f]} { return $f }
    return ""
}

# Run the benches for the given points (parallel child processes); returns
# {results failures} where failures maps point,bench -> reason.
proc ::drtia::check::simulate {points benches o} {
    set jobs {}
    foreach p $points {
        foreach b $benches {
            lappend jobs [list $p,$b [sim_cmd $p $b $o] \
                [list sim $b [dict get $o -view] [expr {[dict get $o -short] ? "short" : "full"}]]]
        }
    }
    set res [::drtia::jobs::run $jobs [dict get $o -j] "drtia check"]
    set results {}
    set failures [dict create]
    foreach p $points {
        foreach b $benches {
            lassign [dict get $res $p,$b] st out
            set f [results_of $out]
            if {$st ne "0" || $f eq ""} {
                set why [lindex [split [string trim $out] \n] end]
                if {[string match killed* $st]} { set why "ngspice or drtia sim was $st" }
                dict set failures $p,$b [expr {$why eq "" ? "exit status $st" : $why}]
                continue
            }
            foreach r [::drtia::results::read $f] {
                dict set r point $p
                lappend results $r
            }
        }
    }
    return [list $results $failures]
}

# The check's summary file, named from every option that changes it.
proc ::drtia::check::summary_path {o} {
    set name [join [list check [dict get $o -view] [string map {, + / -} [dict get $o -points]] \
        cpd[format %g [dict get $o -cpd]] [dict get $o -bias] [expr {[dict get $o -short] ? "short" : "full"}]] _]
    foreach k {cpad idc} { if {[dict exists $o -$k] && [dict get $o -$k] != 0} { append name _$k[format %g [dict get $o -$k]] } }
    if {[dict get $o -rows] ne "all"} { append name _rows_[string map {, +} [dict get $o -rows]] }
    if {[blk $o] ne "core"} { set name [blk $o]_$name }
    return [file join [::drtia::build_dir check] [::drtia::fitname $name].tsv]
}

# The summary of a sign-off matrix run with options o: its full form, or,
# where no full-form run exists, its short form over the same matrix (file
# name ending in _short). Returns {options path}; the path may not exist.
proc ::drtia::check::matrix_summary {o} {
    set f [summary_path $o]
    if {![file exists $f]} {
        set os [dict replace $o -short 1]
        if {[file exists [summary_path $os]]} { return [list $os [summary_path $os]] }
    }
    return [list $o $f]
}

# The marker of a check that started and has not finished (a crash or a
# kill leaves it): drtia unmet -write takes no summary that has one.
proc ::drtia::check::started_path {o} {
    return [string map {.tsv .started} [summary_path $o]]
}

# The worst point of each required row of a summary ({id point value code
# margin result ...} per row and point): the worst verdict first (FAIL,
# regressed included, then STALE, UNMET, PASS), within one verdict the
# least margin (a row not measured has none and comes first). Rows in the
# order they first appear; report and info rows are left out.
proc ::drtia::check::worst {summary} {
    set rank {FAIL 3 STALE 2 UNMET 1 PASS 0}
    set best [dict create]
    set order {}
    foreach s $summary {
        lassign $s id p v c m res
        if {![dict exists $rank $res]} continue
        set k [list [dict get $rank $res] [expr {$m eq "" ? 1e300 : -$m}]]
        if {![dict exists $best $id]} { lappend order $id }
        if {![dict exists $best $id] || [lindex $k 0] > [lindex [dict get $best $id] 0 0] ||
            ([lindex $k 0] == [lindex [dict get $best $id] 0 0] && [lindex $k 1] > [lindex [dict get $best $id] 0 1])} {
            dict set best $id [list $k [lrange $s 0 5]]
        }
    }
    return [lmap id $order {lindex [dict get $best $id] 1}]
}

proc ::drtia::check::run {o} {
    set ::drtia::spec::block [dict get $o -block]
    ::drtia::sim::check_view check $o
    if {[llength [dict get $o -cpd]] > 1 || [llength [dict get $o -idc]] > 1} { return [::drtia::sweep::check $o] }
    # from here until its summary is written the run is marked as started:
    # a crash or a kill leaves the marker, and drtia unmet -write refuses it
    ::drtia::writefile [started_path $o] "started [clock format [clock seconds] -format {%Y-%m-%d %H:%M:%S}] pid [pid]\n"
    ::drtia::need_tool ngspice
    ::drtia::pdk
    set specrows [::drtia::spec::rows]
    if {[dict get $o -rows] ne "all"} {
        set keep {}
        set ids [lmap r $specrows {dict get $r id}]
        foreach id [split [dict get $o -rows] ,] {
            if {$id ni $ids} { ::drtia::usage_error "check: no spec row '$id' (rows: [join $ids {, }])" }
            lappend keep [::drtia::spec::row $id]
        }
        set specrows $keep
    }
    set points [::drtia::corner::expand [dict get $o -points]]
    set benches {}
    foreach r $specrows {
        if {[dict get $r bench] ni $benches} { lappend benches [dict get $r bench] }
    }
    set unmet [::drtia::spec::unmet]
    set nunmet 0
    set t0 [clock milliseconds]
    lassign [simulate $points $benches $o] results failures
    set nfail 0
    set lines {}
    set pw [tcl::mathfunc::max 5 {*}[lmap p $points {string length $p}]]
    set fmt "%-9s %-${pw}s %-34s %-12s %12s %-5s %10s  %s"
    # results by point: judging looks at one point's rows only
    set bypoint [dict create]
    foreach r $results { dict lappend bypoint [dict get $r point] $r }
    puts "drtia check  block [dict get $o -block]  view [dict get $o -view]  points [join $points ,][expr {[dict get $o -short] ? "  (short form)" : ""}]"
    puts [format $fmt id point "brief" limit measured code margin result]
    set summary {}
    foreach p $points {
        set pres [expr {[dict exists $bypoint $p] ? [dict get $bypoint $p] : {}}]
        foreach j [::drtia::spec::judge $specrows $pres $p] {
            set r [::drtia::spec::row [dict get $j id]]
            set brief [dict get $r brief]
            if {[string length $brief] > 34} { set brief "[string range $brief 0 31].." }
            set req [dict get $j required]
            set failing [join [lmap f [dict get $j failing] {lindex $f 0}] ,]
            # on the not-yet-met list: UNMET while no worse than listed,
            # FAIL (regressed) when worse, STALE when it passes
            set lv [expr {$req && [dict get $r op] ne "report" ? [::drtia::spec::listed_verdict $unmet $j [dict get $o -view]] : {}}]
            if {[dict get $j missing]} {
                set key $p,[dict get $r bench]
                set why [expr {[dict exists $failures $key] ? [dict get $failures $key] : "not measured"}]
                set res [expr {$req ? "FAIL" : "info:FAIL"}]
                if {[llength $lv]} { lassign $lv res lwhy; set why "$why; $lwhy" }
                puts [format $fmt [dict get $j id] $p $brief [dict get $r limit] - - - "$res ($why)"]
                if {$res eq "FAIL"} { incr nfail } elseif {$res eq "UNMET"} { incr nunmet }
                lappend summary [list [dict get $j id] $p "" "" "" $res $failing]
                continue
            }
            set u [dict get $r unit]
            set res [expr {[dict get $r op] eq "report" ? "report" : ([dict get $j pass] ? "PASS" : "FAIL")}]
            set note ""
            if {[llength $lv]} {
                lassign $lv res why
                if {$res eq "UNMET"} { incr nunmet } else { set note " ($why)" }
            }
            if {$res in {FAIL STALE} && $req} { incr nfail }
            if {!$req && $res ne "report"} { set res info:$res }
            set m [expr {[dict get $r op] eq "report" ? "-" : [::drtia::results::show [dict get $j margin] $u]}]
            puts [format $fmt [dict get $j id] $p $brief [dict get $r limit] \
                [::drtia::results::show [dict get $j value] $u] [dict get $j code] $m $res$note]
            lappend summary [list [dict get $j id] $p [dict get $j value] [dict get $j code] [dict get $j margin] $res $failing]
        }
    }
    if {[llength $points] > 1} {
        puts "\nworst point of each row over [llength $points] points (its worst verdict: FAIL, STALE, UNMET, then PASS; within one, the least margin):"
        set wtsv "id\tpoint\tvalue\tcode\tmargin\tresult\n"
        foreach w [worst $summary] {
            lassign $w id p v c m res
            set r [::drtia::spec::row $id]
            set u [dict get $r unit]
            # (not through expr: it would read the shown 1.00 back as 1.0)
            set vs -; set ms -; set cs -
            if {$v ne ""} { set vs [::drtia::results::show $v $u]; set ms [::drtia::results::show $m $u]; set cs $c }
            puts [format $fmt $id $p [string range [dict get $r brief] 0 33] [dict get $r limit] $vs $cs $ms $res]
            append wtsv [join [list $id $p $v $c $m $res] \t] \n
        }
        ::drtia::writefile [string map {.tsv _worst.tsv} [summary_path $o]] $wtsv
    }
    set tsv "id\tpoint\tvalue\tcode\tmargin\tresult\tfailing\n"
    foreach s $summary { append tsv [join $s \t] \n }
    ::drtia::writefile [summary_path $o] $tsv
    file delete [started_path $o]
    puts [format "%d rows, %d FAIL, %d UNMET, %.0f s (info: rows the table does not require at that point; UNMET: failures on the not-yet-met list spec/unmet.md, no worse than listed; a worse value or another failing code is FAIL, regressed; STALE: a listed row that passes now, counted as FAIL)" \
        [llength $summary] $nfail $nunmet [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return [expr {$nfail > 0}]
}

::drtia::cli::command check "run every bench of a block at the spec points and hold each figure against its table (spec/spec.md, spec_vga.md, spec_driver.md, spec_rx.md)" {
    {-block  {enum {core vga driver rx}} core "block: core, vga, driver or rx (the receiver chain); selects its benches and spec table"}
    {-points {str}               typ,slow,fast "PVT points: typ slow fast cold hot, all (the sign-off matrix, corner.tcl) or matrix points such as ss-hh_1.62V_-40C (comma list)"}
    {-rows   {str}               all   "spec rows to check (comma list of ids), default all"}
    {-view   {enum {sch c rc core-c core-rc}} sch "schematic, extracted C only (c) or R+C (rc); rx: core-c, core-rc (the core's extracted view in the chain)"}
    {-bias   {enum {cg ideal}}   cg    "bias reference: constant-gm cell or an ideal 50 uA source"}
    {-cpd    {sweep 1e-15 20e-12 F} 0.45p "photodiode capacitance, or a sweep LO:HI:STEP (the Cpd range over which the table holds)"}
    {-cpad   {num 0 20e-12 F}    0     "pad and ESD capacitance of each input pin to ground (bench capacitors)"}
    {-idc    {sweep 0 5e-3 A}    0     "average (DC) photocurrent, or a sweep LO:HI:STEP"}
    {-short  flag                ""    "coarser sweeps and shorter transients (CI form)"}
    {-j      {int 1 64}          2     "parallel ngspice processes"}
    {-doc    flag                ""    "a -cpd sweep writes its plot to docs/img/cpd_BLOCK.png"}
} ::drtia::check::run
