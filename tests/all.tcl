#!/usr/bin/env tclsh
# Runs every tests/*.test in its own tclsh, sums the tcltest counts and ends
# with "N passed, N failed". Exit status 1 when anything failed.
# Usage: tclsh tests/all.tcl [glob ...]   (default: *.test)
set here [file dirname [file normalize [info script]]]
set pats [expr {[llength $argv] ? $argv : {*.test}}]
set files {}
foreach p $pats { lappend files {*}[lsort [glob -nocomplain -directory $here $p]] }
set passed 0
set failed 0
set skipped 0
foreach f $files {
    set name [file tail $f]
    puts "== $name"
    flush stdout
    set rc [catch {exec [info nameofexecutable] $f 2>@1} out]
    puts $out
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $out -> t p s fl]} {
        incr passed $p
        incr failed $fl
        incr skipped $s
    } else {
        puts "$name: no tcltest summary (the file did not run to its end)"
        incr failed
    }
}
if {$skipped} { puts "($skipped skipped)" }
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
