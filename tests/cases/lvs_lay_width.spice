* LVS fixture: layout, pfet finger too wide (fingers as extracted)
.subckt amp in out bias vdd vss
X0 out in vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X1 vss in out vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
X2 out bias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5
X3 vdd bias out vdd sky130_fd_pr__pfet_01v8 w=4.6 l=0.5
X4 out in vss sky130_fd_pr__res_high_po_1p41 l=10
.ends
