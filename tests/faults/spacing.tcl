# DELIBERATE TEST BUG: a Magic edit script that tests/harness.tcl runs on a copy of the built layout; never part of drtia.
# Breaks: the source bar of XP0B widened down to 0.11 um from its row's ring bar
#   (metal2 spacing m2.2: 0.14 um)
# Layout: core
# Check: drc
# Caught: drc magic *
# Caught: drc klayout m2.2
spacing_cut XP0B core_p
