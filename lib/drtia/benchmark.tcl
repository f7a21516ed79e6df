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
    return 0
}

::drtia::cli::command benchmark "wall times: one process for all codes against one per code, and the short check" {
    {-check flag       ""  "also time drtia check -short"}
    {-j     {int 1 64} 2   "parallel ngspice processes for the check"}
} ::drtia::benchmark::run
