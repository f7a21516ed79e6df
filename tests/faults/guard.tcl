# DELIBERATE TEST BUG: a Magic edit script that tests/harness.tcl runs on a copy of the built layout; never part of drtia.
# Breaks: the p-tap guard ring around stage 1 (ring s1) erased: its tap and contacts
# Layout: core
# Check: layoutcheck
# Caught: layoutcheck guard_ring
lassign [mark ring s1] - - x0 y0 x1 y1
foreach r [list [list $x0 $y0 $x1 [expr {$y0 + 34}]] [list $x0 [expr {$y1 - 34}] $x1 $y1] \
               [list $x0 $y0 [expr {$x0 + 34}] $y1] [list [expr {$x1 - 34}] $y0 $x1 $y1]] {
    wipe psubdiffcont {*}$r
    wipe psubdiff {*}$r
}
