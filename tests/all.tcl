#!/usr/bin/env tclsh
# Runs every tests/*.test in its own tclsh, sums the tcltest counts and ends
# with "N passed, N failed". Exit status 1 when anything failed. Each suite's
# wall time is printed after it and in a table at the end. A skipped test
# counts as failed: nothing is skipped (tests/common.tcl, need).
# Usage: tclsh tests/all.tcl [glob ...]   (default: *.test)
set here [file dirname [file normalize [info script]]]
set pats [expr {[llength $argv] ? $argv : {*.test}}]
set files {}
foreach p $pats { lappend files {*}[lsort [glob -nocomplain -directory $here $p]] }
# the planted faults last: they copy the layouts the suites before them
# built, and the EVM faults reuse tests/evm.test's transients
set i [lsearch -exact $files [file join $here faults.test]]
if {$i >= 0} { set files [concat [lreplace $files $i $i] [list [file join $here faults.test]]] }
set passed 0
set failed 0
set skipped 0
set times {}
foreach f $files {
    set name [file tail $f]
    puts "== $name"
    flush stdout
    set t0 [clock milliseconds]
    set rc [catch {exec [info nameofexecutable] $f 2>@1} out]
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    lappend times $name $secs
    puts $out
    puts [format "== %s: %.1f s" $name $secs]
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        incr passed $p
        incr failed $fl
        incr skipped $s
        incr failed $s
    } else {
        puts "$name: no tcltest summary (the file did not run to its end)"
        incr failed
    }
}
set total 0.0
puts "suite wall times:"
foreach {n s} $times {
    puts [format "  %-14s %8.1f s" $n $s]
    set total [expr {$total + $s}]
}
puts [format "  %-14s %8.1f s" total $total]
if {$skipped} { puts "$skipped skipped test(s) counted as failed: nothing may be skipped" }
# the one list of what is not yet met, printed on every run; a malformed
# list is a failure
if {[catch {exec [info nameofexecutable] [file join [file dirname $here] drtia] unmet 2>@1} out]} {
    puts $out
    puts "the not-yet-met list spec/unmet.md is malformed"
    incr failed
} else {
    puts $out
}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
