# DELIBERATE TEST BUG: a Magic edit script that tests/harness.tcl runs on a copy of the built layout; never part of drtia.
# Breaks: RF array switch XFA/XS2 drawn 0.3 um too wide on every finger (its diffusion
#   and gates grown at the end-cap side)
# Layout: core
# Check: lvs
# Caught: lvs property
widen XFA/XS2 n 60
