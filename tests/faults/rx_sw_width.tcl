# DELIBERATE TEST BUG: a Magic edit script that tests/harness.tcl runs on a copy of the built layout; never part of drtia.
# Breaks: the VGA's tap switch XVGA/XS3P drawn 0.3 um too wide on its finger (diffusion
#   and gate grown at the end-cap side)
# Layout: rx
# Check: lvs -block rx
# Caught: lvs property
widen XVGA/XS3P n 60
