# DELIBERATE TEST BUG: a Magic edit script that tests/harness.tcl runs on a copy of the built layout; never part of drtia.
# Breaks: RF array switch XFA/XS1 opened: every via1 between its drain columns and its
#   drain bar removed
# Layout: core
# Check: lvs
# Caught: lvs any
set m [mark mos XFA/XS1]
lassign $m - - x1 y1 x2 y2 inf
# the drain bar: above the diffusion, below it in a row mirrored in y
if {[dict exists $inf flipped]} {
    set yD [expr {$y1 - [dict get $inf dbar] - 80}]
} else {
    set yD [expr {$y2 + [dict get $inf dbar]}]
}
wipe via1 [expr {$x1 - 60}] $yD [expr {$x2 + 60}] [expr {$yD + 80}]
