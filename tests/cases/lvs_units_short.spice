* unit LVS fixture: layout, one unit 10 % short (string 0.7 % short)
.subckt top a b g vss
X0 a m0 vss sky130_fd_pr__res_high_po_1p41 l=2.0
X1 m0 m1 vss sky130_fd_pr__res_high_po_1p41 l=2.0
X2 m1 m2 vss sky130_fd_pr__res_high_po_1p41 l=2.0
X3 m2 m3 vss sky130_fd_pr__res_high_po_1p41 l=2.0
X4 m3 m4 vss sky130_fd_pr__res_high_po_1p41 l=2.0
X5 m4 m5 vss sky130_fd_pr__res_high_po_1p41 l=2.0
X6 m5 m6 vss sky130_fd_pr__res_high_po_1p41 l=2.0
X7 m6 m7 vss sky130_fd_pr__res_high_po_1p41 l=2.0
X8 m7 m8 vss sky130_fd_pr__res_high_po_1p41 l=2.0
X9 m8 m9 vss sky130_fd_pr__res_high_po_1p41 l=2.0
X10 m9 m10 vss sky130_fd_pr__res_high_po_1p41 l=2.0
X11 m10 m11 vss sky130_fd_pr__res_high_po_1p41 l=2.0
X12 m11 m12 vss sky130_fd_pr__res_high_po_1p41 l=2.0
X13 m12 b vss sky130_fd_pr__res_high_po_1p41 l=1.8
XM0 b g vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
XM1 b g vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
.ends
