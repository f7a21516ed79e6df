# DELIBERATE TEST BUG: a Magic edit script that tests/harness.tcl runs on a copy of the built layout; never part of drtia.
# Breaks: the deep n-well under the VGA load XVGA/XL1A erased: its p-well is then the
#   substrate (body VSS), not its isolated well
# Layout: rx
# Check: layoutcheck -block rx
# Caught: layoutcheck isolated p-well VGA load
lassign [mark iso XVGA_XL1A] - - x1 y1 x2 y2
wipe dnwell $x1 $y1 $x2 $y2
