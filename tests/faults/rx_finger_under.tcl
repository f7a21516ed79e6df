# DELIBERATE TEST BUG: a Magic edit script that tests/harness.tcl runs on a copy of the built layout; never part of drtia.
# Breaks: one finger (8 of 16) of the VGA's stage-1 tail XVGA/XT1 7 iu = 0.035 um wider than
#   its 4 um, 0.875 %: just under the kit's 1 % LVS tolerance; DRC and the layout check
#   stay clean
# Layout: rx
# Check: lvs -block rx
# Caught: lvs units
# Clean: drc -block rx
finger_wider XVGA/XT1 8 7
