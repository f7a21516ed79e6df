* drtia feedback array (one side). SKY130 devices only.
* drtia_rf_array: feedback resistor RF of one side, from INP (a) to OUTM (b)
* Unit: sky130_fd_pr__res_high_po_1p41 l=4.67 (one unit = one device). Element = m parallel strings of n units.
* a-b = base (3s x 1p) in parallel with branch j (switch XSj on while sbj is high,
* i.e. while code bit Bj is 0). Branches b1..b4: 2s x 1p, 3s x 1p, 4s x 1p, 6s x 1p.
* Dummy units at both ends of the row (XDUM*) have both terminals on vss.
.subckt drtia_rf_array a b sb1 sb2 sb3 sb4 vss
XDUM0 vss vss vss sky130_fd_pr__res_high_po_1p41 l=4.67
XUB_0_0 a mb_0_0 vss sky130_fd_pr__res_high_po_1p41 l=4.67
XUB_0_1 mb_0_0 mb_0_1 vss sky130_fd_pr__res_high_po_1p41 l=4.67
XUB_0_2 mb_0_1 b vss sky130_fd_pr__res_high_po_1p41 l=4.67
XU1_0_0 a m1_0_0 vss sky130_fd_pr__res_high_po_1p41 l=4.67
XU1_0_1 m1_0_0 n1 vss sky130_fd_pr__res_high_po_1p41 l=4.67
XS1 n1 sb1 b vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XU2_0_0 a m2_0_0 vss sky130_fd_pr__res_high_po_1p41 l=4.67
XU2_0_1 m2_0_0 m2_0_1 vss sky130_fd_pr__res_high_po_1p41 l=4.67
XU2_0_2 m2_0_1 n2 vss sky130_fd_pr__res_high_po_1p41 l=4.67
XS2 n2 sb2 b vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XU3_0_0 a m3_0_0 vss sky130_fd_pr__res_high_po_1p41 l=4.67
XU3_0_1 m3_0_0 m3_0_1 vss sky130_fd_pr__res_high_po_1p41 l=4.67
XU3_0_2 m3_0_1 m3_0_2 vss sky130_fd_pr__res_high_po_1p41 l=4.67
XU3_0_3 m3_0_2 n3 vss sky130_fd_pr__res_high_po_1p41 l=4.67
XS3 n3 sb3 b vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XU4_0_0 a m4_0_0 vss sky130_fd_pr__res_high_po_1p41 l=4.67
XU4_0_1 m4_0_0 m4_0_1 vss sky130_fd_pr__res_high_po_1p41 l=4.67
XU4_0_2 m4_0_1 m4_0_2 vss sky130_fd_pr__res_high_po_1p41 l=4.67
XU4_0_3 m4_0_2 m4_0_3 vss sky130_fd_pr__res_high_po_1p41 l=4.67
XU4_0_4 m4_0_3 m4_0_4 vss sky130_fd_pr__res_high_po_1p41 l=4.67
XU4_0_5 m4_0_4 n4 vss sky130_fd_pr__res_high_po_1p41 l=4.67
XS4 n4 sb4 b vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XDUM1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=4.67
.ends
