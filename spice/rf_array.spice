* drtia feedback array (one side). SKY130 devices only.
* drtia_rf_array: feedback resistor RF of one side, from INP (a) to OUTM (b)
* Unit: sky130_fd_pr__res_high_po_1p41 l=1.42 (one unit = one device). Element = m parallel strings of n units.
* a-b = base (6s x 1p) in parallel with branch j (switch XSj on while sbj is high,
* i.e. while code bit Bj is 0). Branches b1..b4: 4s x 1p, 6s x 1p, 9s x 1p, 13s x 1p.
* Feedback capacitors CF (sky130_fd_pr__cap_mim_m3_1, all l=4 um, top plate on
* a, bottom plate on b or on the branch's switch node): XCB across the base,
* XC1 and XC2 across branches 1 and 2, switched with them; branches 3 and 4
* have none. Per code 0000/0001/0011/0111/1111 CF = 150/82/58/58/58 fF
* (docs/hand-analysis.md, sec. 12).
* Dummy units (XDUM*) have both terminals on vss: two for each row of the
* layout's folded array (2 rows), one at each end of the row.
.subckt drtia_rf_array a b sb1 sb2 sb3 sb4 vss
XDUM0 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.42
XUB_0_0 a mb_0_0 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XUB_0_1 mb_0_0 mb_0_1 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XUB_0_2 mb_0_1 mb_0_2 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XUB_0_3 mb_0_2 mb_0_3 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XUB_0_4 mb_0_3 mb_0_4 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XUB_0_5 mb_0_4 b vss sky130_fd_pr__res_high_po_1p41 l=1.42
XCB a b sky130_fd_pr__cap_mim_m3_1 w=6.86 l=4
XU1_0_0 a m1_0_0 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU1_0_1 m1_0_0 m1_0_1 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU1_0_2 m1_0_1 m1_0_2 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU1_0_3 m1_0_2 n1 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XC1 a n1 sky130_fd_pr__cap_mim_m3_1 w=8 l=4
XS1 n1 sb1 b vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XU2_0_0 a m2_0_0 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU2_0_1 m2_0_0 m2_0_1 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU2_0_2 m2_0_1 m2_0_2 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU2_0_3 m2_0_2 m2_0_3 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU2_0_4 m2_0_3 m2_0_4 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU2_0_5 m2_0_4 n2 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XC2 a n2 sky130_fd_pr__cap_mim_m3_1 w=2.71 l=4
XS2 n2 sb2 b vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XU3_0_0 a m3_0_0 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU3_0_1 m3_0_0 m3_0_1 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU3_0_2 m3_0_1 m3_0_2 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU3_0_3 m3_0_2 m3_0_3 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU3_0_4 m3_0_3 m3_0_4 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU3_0_5 m3_0_4 m3_0_5 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU3_0_6 m3_0_5 m3_0_6 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU3_0_7 m3_0_6 m3_0_7 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU3_0_8 m3_0_7 n3 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XS3 n3 sb3 b vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XU4_0_0 a m4_0_0 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU4_0_1 m4_0_0 m4_0_1 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU4_0_2 m4_0_1 m4_0_2 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU4_0_3 m4_0_2 m4_0_3 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU4_0_4 m4_0_3 m4_0_4 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU4_0_5 m4_0_4 m4_0_5 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU4_0_6 m4_0_5 m4_0_6 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU4_0_7 m4_0_6 m4_0_7 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU4_0_8 m4_0_7 m4_0_8 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU4_0_9 m4_0_8 m4_0_9 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU4_0_10 m4_0_9 m4_0_10 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU4_0_11 m4_0_10 m4_0_11 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XU4_0_12 m4_0_11 n4 vss sky130_fd_pr__res_high_po_1p41 l=1.42
XS4 n4 sb4 b vss sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74
XDUM1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.42
XDUM2 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.42
XDUM3 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.42
.ends
