# DELIBERATE TEST BUG: a Magic edit script that tests/harness.tcl runs on a copy of the built layout; never part of drtia.
# Breaks: a 1 um metal1 square below the layout, connected to nothing
# Layout: core
# Check: drc
# Caught: drc klayout m1.x
draw metal1 0 -2000 200 -1800
