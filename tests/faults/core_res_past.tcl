# DELIBERATE TEST BUG: a Magic edit script that tests/harness.tcl runs on a copy of the built layout; never part of drtia.
# Breaks: the bias resistor XRM (one res_high_po_1p41 unit, l 27 um) 55 iu = 0.275 um
#   shorter, 1.02 %: just past the kit's 1 % LVS tolerance; DRC and the layout check stay clean
# Layout: core
# Check: lvs
# Caught: lvs units
# Clean: drc
res_shorter XRM 55
