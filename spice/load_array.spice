* drtia load arrays of the first two pairs (one half each). SKY130 devices only.
* drtia_rl1_array: half of the stage-1 load RL1 (output to midpoint)
* Unit: sky130_fd_pr__res_high_po_1p41 l=1.75 (one unit = one device). Element = m parallel strings of n units.
* a-b = base (3s x 1p) in parallel with branch j (switch XSj on while sbj is high,
* i.e. while code bit Bj is 0). Branches b1..b4: 14s x 1p, 7s x 1p, 5s x 2p, 2s x 1p.
* Dummy units (XDUM*) have both terminals on vss: two for each row of the
* layout's folded array (2 rows), one at each end of the row.
.subckt drtia_rl1_array a b sb1 sb2 sb3 sb4 vss
XDUM0 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.75
XUB_0_0 a mb_0_0 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XUB_0_1 mb_0_0 mb_0_1 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XUB_0_2 mb_0_1 b vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU1_0_0 a m1_0_0 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU1_0_1 m1_0_0 m1_0_1 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU1_0_2 m1_0_1 m1_0_2 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU1_0_3 m1_0_2 m1_0_3 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU1_0_4 m1_0_3 m1_0_4 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU1_0_5 m1_0_4 m1_0_5 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU1_0_6 m1_0_5 m1_0_6 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU1_0_7 m1_0_6 m1_0_7 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU1_0_8 m1_0_7 m1_0_8 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU1_0_9 m1_0_8 m1_0_9 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU1_0_10 m1_0_9 m1_0_10 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU1_0_11 m1_0_10 m1_0_11 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU1_0_12 m1_0_11 m1_0_12 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU1_0_13 m1_0_12 n1 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XS1 n1 sb1 b vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XU2_0_0 a m2_0_0 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU2_0_1 m2_0_0 m2_0_1 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU2_0_2 m2_0_1 m2_0_2 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU2_0_3 m2_0_2 m2_0_3 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU2_0_4 m2_0_3 m2_0_4 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU2_0_5 m2_0_4 m2_0_5 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU2_0_6 m2_0_5 n2 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XS2 n2 sb2 b vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XU3_0_0 a m3_0_0 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU3_0_1 m3_0_0 m3_0_1 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU3_0_2 m3_0_1 m3_0_2 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU3_0_3 m3_0_2 m3_0_3 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU3_0_4 m3_0_3 n3 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU3_1_0 a m3_1_0 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU3_1_1 m3_1_0 m3_1_1 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU3_1_2 m3_1_1 m3_1_2 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU3_1_3 m3_1_2 m3_1_3 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU3_1_4 m3_1_3 n3 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XS3 n3 sb3 b vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XU4_0_0 a m4_0_0 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XU4_0_1 m4_0_0 n4 vss sky130_fd_pr__res_high_po_1p41 l=1.75
XS4 n4 sb4 b vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XDUM1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.75
XDUM2 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.75
XDUM3 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.75
.ends

* drtia_rl2_array: half of the stage-2 load RL2 (output to midpoint)
* Unit: sky130_fd_pr__res_high_po_1p41 l=1.8 (one unit = one device). Element = m parallel strings of n units.
* a-b = base (3s x 2p) in parallel with branch j (switch XSj on while sbj is high,
* i.e. while code bit Bj is 0). Branches b1..b4: 14s x 1p, 7s x 1p, 8s x 1p, 7s x 1p.
* Dummy units (XDUM*) have both terminals on vss: two for each row of the
* layout's folded array (4 rows), one at each end of the row.
.subckt drtia_rl2_array a b sb1 sb2 sb3 sb4 vss
XDUM0 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.8
XUB_0_0 a mb_0_0 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XUB_0_1 mb_0_0 mb_0_1 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XUB_0_2 mb_0_1 b vss sky130_fd_pr__res_high_po_1p41 l=1.8
XUB_1_0 a mb_1_0 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XUB_1_1 mb_1_0 mb_1_1 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XUB_1_2 mb_1_1 b vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU1_0_0 a m1_0_0 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU1_0_1 m1_0_0 m1_0_1 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU1_0_2 m1_0_1 m1_0_2 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU1_0_3 m1_0_2 m1_0_3 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU1_0_4 m1_0_3 m1_0_4 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU1_0_5 m1_0_4 m1_0_5 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU1_0_6 m1_0_5 m1_0_6 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU1_0_7 m1_0_6 m1_0_7 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU1_0_8 m1_0_7 m1_0_8 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU1_0_9 m1_0_8 m1_0_9 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU1_0_10 m1_0_9 m1_0_10 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU1_0_11 m1_0_10 m1_0_11 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU1_0_12 m1_0_11 m1_0_12 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU1_0_13 m1_0_12 n1 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XS1 n1 sb1 b vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XU2_0_0 a m2_0_0 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU2_0_1 m2_0_0 m2_0_1 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU2_0_2 m2_0_1 m2_0_2 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU2_0_3 m2_0_2 m2_0_3 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU2_0_4 m2_0_3 m2_0_4 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU2_0_5 m2_0_4 m2_0_5 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU2_0_6 m2_0_5 n2 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XS2 n2 sb2 b vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XU3_0_0 a m3_0_0 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU3_0_1 m3_0_0 m3_0_1 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU3_0_2 m3_0_1 m3_0_2 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU3_0_3 m3_0_2 m3_0_3 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU3_0_4 m3_0_3 m3_0_4 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU3_0_5 m3_0_4 m3_0_5 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU3_0_6 m3_0_5 m3_0_6 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU3_0_7 m3_0_6 n3 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XS3 n3 sb3 b vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XU4_0_0 a m4_0_0 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU4_0_1 m4_0_0 m4_0_1 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU4_0_2 m4_0_1 m4_0_2 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU4_0_3 m4_0_2 m4_0_3 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU4_0_4 m4_0_3 m4_0_4 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU4_0_5 m4_0_4 m4_0_5 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XU4_0_6 m4_0_5 n4 vss sky130_fd_pr__res_high_po_1p41 l=1.8
XS4 n4 sb4 b vss sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XDUM1 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.8
XDUM2 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.8
XDUM3 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.8
XDUM4 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.8
XDUM5 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.8
XDUM6 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.8
XDUM7 vss vss vss sky130_fd_pr__res_high_po_1p41 l=1.8
.ends
