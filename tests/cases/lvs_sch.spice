* LVS fixture: schematic
.subckt amp in out bias vdd vss
XM1 out in vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=2
XM2 out bias vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.5 nf=2
XR1 out in vss sky130_fd_pr__res_high_po_1p41 l=10
.ends
