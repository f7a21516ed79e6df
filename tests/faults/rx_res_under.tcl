# DELIBERATE TEST BUG: a Magic edit script that tests/harness.tcl runs on a copy of the built layout; never part of drtia.
# Breaks: the bias generator's resistor XBIAS/XB/XRD (one res_high_po_1p41 unit, l 17 um)
#   33 iu = 0.165 um shorter, 0.97 %: just under the kit's 1 % LVS tolerance; DRC and the
#   layout check stay clean
# Layout: rx
# Check: lvs -block rx
# Caught: lvs units
# Clean: drc -block rx
res_shorter XBIAS/XB/XRD 33
