# drtia benchmark: wall times measured side by side (not a test).
namespace eval ::drtia::benchmark {}

proc ::drtia::benchmark::timed {cmd} {
    set t0 [clock milliseconds]
    set st [catch {exec {*}$cmd 2>@1} out]
    return [list [expr {([clock milliseconds] - $t0) / 1000.0}] $st $out]
}

proc ::drtia::benchmark::run {o} {
    ::drtia::need_tool ngspice
    ::drtia::pdk
    set exe [info nameofexecutable]
    set drtia [file join $::drtia::root drtia]
    set rows {}
    # all codes in one ngspice process against one process per code
    lassign [timed [list $exe $drtia sim ac -code all -short]] t_all st
    if {$st} { ::drtia::fail "drtia sim ac -code all failed" }
    set t_sep 0.0
    foreach c [::drtia::code::all] {
        lassign [timed [list $exe $drtia sim ac -code $c -short]] t st
        if {$st} { ::drtia::fail "drtia sim ac -code $c failed" }
        set t_sep [expr {$t_sep + $t}]
    }
    puts [format "%-52s %8.1f s" "drtia sim ac -code all (one ngspice process)" $t_all]
    puts [format "%-52s %8.1f s   (%.1fx slower)" "drtia sim ac -code C, five separate runs" $t_sep [expr {$t_sep / $t_all}]]
    if {[dict get $o -check]} {
        lassign [timed [list $exe $drtia check -short -j [dict get $o -j]]] t st
        puts [format "%-52s %8.1f s   (exit %d)" "drtia check -short -j [dict get $o -j]" $t $st]
    }
    if {[dict get $o -mc]} {
        set j [::drtia::jobs::default_n]
        lassign [timed [list $exe $drtia mc -n 3 -seed 101 -short -j 1]] t1 st
        set per [expr {$t1 / 3.0}]
        lassign [timed [list $exe $drtia mc -n 40 -seed 7 -short -j $j]] t40 st
        puts [format "%-52s %8.1f s   (%.1f s per sample, one worker)" "drtia mc -n 3 -j 1 (serial)" $t1 $per]
        puts [format "%-52s %8.1f s   (serial estimate %.0f s: %.1fx speed-up on %d workers)" "drtia mc -n 40 -j $j" $t40 [expr {40 * $per}] [expr {40 * $per / $t40}] $j]
    }
    return 0
}

::drtia::cli::command benchmark "wall times: one process for all codes against one per code, and the short check" {
    {-check flag       ""  "also time drtia check -short"}
    {-j     {int 1 64} 2   "parallel ngspice processes for the check"}
    {-mc    flag       ""  "also time 40 Monte Carlo samples against the serial estimate"}
} ::drtia::benchmark::run
