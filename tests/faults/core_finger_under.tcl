# DELIBERATE TEST BUG: a Magic edit script that tests/harness.tcl runs on a copy of the built layout; never part of drtia.
# Breaks: one finger (14 of 28) of the stage-1 tail XS1/XT 9 iu = 0.045 um wider than its
#   5 um, 0.9 %: just under the kit's 1 % LVS tolerance; DRC and the layout check stay clean
# Layout: core
# Check: lvs
# Caught: lvs units
# Clean: drc
finger_wider XS1/XT 14 9
