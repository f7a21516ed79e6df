# DELIBERATE TEST BUG: a Magic edit script that tests/harness.tcl runs on a copy of the built layout; never part of drtia.
# Breaks: one finger (14 of 28) of the stage-1 tail XS1/XT 11 iu = 0.055 um wider than its
#   5 um, 1.1 %: just past the kit's 1 % LVS tolerance on that finger, 0.04 % on the merged
#   device Netgen compares; DRC and the layout check stay clean
# Layout: core
# Check: lvs
# Caught: lvs units
# Clean: drc
finger_wider XS1/XT 14 11
