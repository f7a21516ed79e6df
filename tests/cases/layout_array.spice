* layout fixture: a unit-resistor array (two dummies, a 3-unit base string,
* two 2-unit branches, one switch) and a top cell using it twice
.subckt arr a b sb1 vss
XDUM0 vss vss vss sky130_fd_pr__res_high_po_1p41 l=2.0
XUB_0 a m0 vss sky130_fd_pr__res_high_po_1p41 l=2.0
XUB_1 m0 m1 vss sky130_fd_pr__res_high_po_1p41 l=2.0
XUB_2 m1 b vss sky130_fd_pr__res_high_po_1p41 l=2.0
XU1_0 a m2 vss sky130_fd_pr__res_high_po_1p41 l=2.0
XU1_1 m2 n1 vss sky130_fd_pr__res_high_po_1p41 l=2.0
XU2_0 m3 a vss sky130_fd_pr__res_high_po_1p41 l=2.0
XU2_1 n1 m3 vss sky130_fd_pr__res_high_po_1p41 l=2.0
XS1 n1 sb1 b vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2
XDUM1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=2.0
.ends
.subckt top in out s vss
XA in out s vss arr
XB out in s vss arr
XN1 out s vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5
.ends
