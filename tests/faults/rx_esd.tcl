# DELIBERATE TEST BUG: a Magic edit script that tests/harness.tcl runs on a copy of the built layout; never part of drtia.
# Breaks: the ESD diode XDNIA (INP to VSS) left out: its n+ diffusion and contacts erased
# Layout: rx
# Check: layoutcheck -block rx
# Caught: layoutcheck ESD clamp
lassign [mark diode XDNIA] - - x1 y1 x2 y2
wipe ndiodec $x1 $y1 $x2 $y2
wipe ndiode $x1 $y1 $x2 $y2
