# DELIBERATE TEST BUG: a Magic edit script that tests/harness.tcl runs on a copy of the built layout; never part of drtia.
# Breaks: one unit of the 14-unit string XS2/XRA (XU1_0_6, in its middle) 10 % short:
#   its top contact head grown into the body (Netgen, adding the string's lengths
#   within 1 %, passes it; the unit-by-unit comparison must not)
# Layout: core
# Check: lvs
# Caught: lvs units
lassign [mark res XS2/XRA/XU1_0_6] - - x1 y1 x2 y2 inf
set d [expr {[dict get $inf l] / 10}]
draw xpolycontact $x1 [expr {$y2 - $d}] $x2 $y2
