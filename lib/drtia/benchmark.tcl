# drtia benchmark: wall times measured side by side in one run (not a
# test); each part is printed as soon as it finishes.
#   1. every code in one ngspice process against one process per code
#   2. drtia check -short serial (-j 1) against parallel (-j N)
#   3. Monte Carlo: 40 samples on N workers against the serial estimate
namespace eval ::drtia::benchmark {}

proc ::drtia::benchmark::timed {cmd} {
    set t0 [clock milliseconds]
    set st [catch {exec {*}$cmd 2>@1} out]
    return [list [expr {([clock milliseconds] - $t0) / 1000.0}] $st $out]
}

proc ::drtia::benchmark::line {what secs {note ""}} {
    puts [format "%-52s %8.1f s   %s" $what $secs $note]
    flush stdout
}

proc ::drtia::benchmark::run {o} {
    ::drtia::need_tool ngspice
    ::drtia::pdk
    set exe [info nameofexecutable]
    set drtia [file join $::drtia::root drtia]
    set j [dict get $o -j]
    set t0 [clock milliseconds]
    set parts [expr {1 + [dict get $o -check] + [dict get $o -mc]}]
    set k 0
    ::drtia::jobs::step "drtia benchmark" [incr k] $parts $t0 "sim ac, all codes against one run per code"
    lassign [timed [list $exe $drtia sim ac -code all -short]] t_all st
    if {$st} { ::drtia::fail "drtia sim ac -code all failed" }
    line "drtia sim ac -code all (one ngspice process)" $t_all
    set t_sep 0.0
    foreach c [::drtia::code::all] {
        lassign [timed [list $exe $drtia sim ac -code $c -short]] t st
        if {$st} { ::drtia::fail "drtia sim ac -code $c failed" }
        set t_sep [expr {$t_sep + $t}]
    }
    line "drtia sim ac -code C, five separate runs" $t_sep [format "(%.1fx the one-process time)" [expr {$t_sep / $t_all}]]
    set bad 0
    if {[dict get $o -check]} {
        ::drtia::jobs::step "drtia benchmark" [incr k] $parts $t0 "check -short at -j 1 and -j $j"
        lassign [timed [list $exe $drtia check -short -j 1]] t1 st1
        line "drtia check -short -j 1" $t1 "(exit $st1)"
        lassign [timed [list $exe $drtia check -short -j $j]] tj stj
        set ok [expr {$j > 1 ? $tj < $t1 : 1}]
        if {!$ok} { incr bad }
        line "drtia check -short -j $j" $tj [format "(exit %d; %.2fx faster than -j 1: %s)" $stj [expr {$t1 / $tj}] \
            [expr {$ok ? "parallel faster" : "NOT faster"}]]
    }
    if {[dict get $o -mc]} {
        ::drtia::jobs::step "drtia benchmark" [incr k] $parts $t0 "Monte Carlo, serial estimate and 40 samples on $j workers"
        lassign [timed [list $exe $drtia mc -n 4 -seed 101 -short -j 1]] t1 st
        set per [expr {$t1 / 4.0}]
        line "drtia mc -n 4 -j 1 (serial)" $t1 [format "(%.2f s per sample, one worker)" $per]
        lassign [timed [list $exe $drtia mc -n 40 -seed 7 -short -j $j]] t40 st
        set sp [expr {40 * $per / $t40}]
        set ok [expr {$sp >= 0.8 * $j}]
        if {!$ok} { incr bad }
        line "drtia mc -n 40 -j $j" $t40 [format "(serial estimate %.0f s: %.2fx speed-up on %d workers, goal >= %.1fx: %s)" \
            [expr {40 * $per}] $sp $j [expr {0.8 * $j}] [expr {$ok ? "met" : "NOT met"}]]
    }
    return [expr {$bad > 0}]
}

::drtia::cli::command benchmark "wall times side by side: one ngspice process for all codes, parallel check, Monte Carlo speed-up" {
    {-check flag       ""  "also time drtia check -short at -j 1 and at -j N"}
    {-j     {int 1 64} 2   "parallel workers for the check and the Monte Carlo"}
    {-mc    flag       ""  "also time 40 Monte Carlo samples against the serial estimate"}
} ::drtia::benchmark::run
