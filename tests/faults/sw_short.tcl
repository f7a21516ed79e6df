# DELIBERATE TEST BUG: a Magic edit script that tests/harness.tcl runs on a copy of the built layout; never part of drtia.
# Breaks: RF array switch XFA/XS1 shorted: a metal1 bridge from its source column 0 to
#   drain column 1, half way along the fingers
# Layout: core
# Check: lvs
# Caught: lvs any
set m [mark mos XFA/XS1]
lassign $m - - x1 y1 x2 y2
lassign [columns $m] c0 c1
set yc [expr {($y1 + $y2) / 2}]
draw metal1 [expr {$c0 - 23}] [expr {$yc - 20}] [expr {$c1 + 23}] [expr {$yc + 20}]
