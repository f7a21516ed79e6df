* drtia gain stages: three cascaded PMOS differential pairs, each with its own
* common-mode feedback (CMFB). SKY130 devices only; no ideal element.
*
* Each stage: PMOS tail XT (gate vbp, replica-biased in drtia_core), PMOS pair
* XPA/XPB (L=0.15), NMOS load current sinks XLA/XLB whose gate g is set by a
* current-mirror CMFB: the PMOS pair XCA/XCB compares the output common mode
* (midpoint cm of the differential load) with vcm and steers its tail current
* into the diode XCD that mirrors into XLA/XLB (ratio 8 in stage 1, 2.5 in stage 2, 10 in stage 3). XCE balances XCD's
* drain voltage so the CMFB pair has no systematic offset.
* Differential loads (RL) connect op-cm-om and carry no DC current, so the gain
* setting does not move the common mode.
* Ports: ip im = inputs, op om = outputs (op in phase with ip),
*        vbp = tail bias, vcm = common-mode reference, sb1..sb4 = inverted code.

* Stage 1: input stage, tail 14 Ib. Source degeneration XRGA/XRGB (common
* tail) for linearity at low gain; 60 % of the load current flows in XRLA/XRLB
* (resistor loads: less noise than an NMOS sink, and a low common-mode impedance).
.subckt drtia_stage1 ip im op om vbp vcm vdd vss sb1 sb2 sb3 sb4
XT t vbp vdd vdd sky130_fd_pr__pfet_01v8 W=140 L=0.18 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
XRGA t sa vss sky130_fd_pr__res_high_po_5p73 l=1.34
XRGB t sb vss sky130_fd_pr__res_high_po_5p73 l=1.34
XPA om ip sa vdd sky130_fd_pr__pfet_01v8 W=100 L=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XPB op im sb vdd sky130_fd_pr__pfet_01v8 W=100 L=0.15 nf=20 ad=14.5 as=15.95 pd=105.8 ps=116.38
XRLA om vss vss sky130_fd_pr__res_high_po_1p41 l=11.65
XRLB op vss vss sky130_fd_pr__res_high_po_1p41 l=11.65
XLA om g vss vss sky130_fd_pr__nfet_01v8 W=6.4 L=0.5 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
XLB op g vss vss sky130_fd_pr__nfet_01v8 W=6.4 L=0.5 nf=2 ad=0.928 as=1.856 pd=6.98 ps=13.96
XCT ct vbp vdd vdd sky130_fd_pr__pfet_01v8 W=7 L=0.18 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
XCA g vcm ct vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XCB dd cm ct vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XCD g g vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.5 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XCE dd dd vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.5 nf=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
XRA op cm sb1 sb2 sb3 sb4 vss drtia_rl1_array
XRB om cm sb1 sb2 sb3 sb4 vss drtia_rl1_array
* dummies at both ends of the common-centroid pair (all terminals on vdd)
XDA vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XDB vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends

* Stage 2: tail 13 Ib; load RL2 tracks the code like RL1. Its CMFB mirrors
* with ratio 2.25 (XCD/XCE W=17.1 against sinks of 38.4 um, CMFB tail XCT =
* 5.76 Ib): the small ratio puts the pole at the sinks' gate g above the
* loop's crossover, so the sinks can be long (L=0.45) for DC loop gain at
* 1.62 V, 125 C; the 45 um CMFB pair raises its gm/I, which sets that
* gain with the sinks' L (docs/hand-analysis.md, sec. 12).
.subckt drtia_stage2 ip im op om vbp vcm vdd vss sb1 sb2 sb3 sb4
XT t vbp vdd vdd sky130_fd_pr__pfet_01v8 W=130 L=0.18 nf=26 ad=18.85 as=20.3 pd=137.54 ps=148.12
XPA om ip t vdd sky130_fd_pr__pfet_01v8 W=50 L=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XPB op im t vdd sky130_fd_pr__pfet_01v8 W=50 L=0.15 nf=10 ad=7.25 as=8.7 pd=52.9 ps=63.48
XLA om g vss vss sky130_fd_pr__nfet_01v8 W=38.4 L=0.45 nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9
XLB op g vss vss sky130_fd_pr__nfet_01v8 W=38.4 L=0.45 nf=8 ad=5.568 as=6.96 pd=40.72 ps=50.9
XCT ct vbp vdd vdd sky130_fd_pr__pfet_01v8 W=57.6 L=0.18 nf=8 ad=8.352 as=10.44 pd=59.92 ps=74.9
XCA g vcm ct vdd sky130_fd_pr__pfet_01v8 W=45 L=0.15 nf=6 ad=6.525 as=8.7 pd=46.74 ps=62.32
XCB dd cm ct vdd sky130_fd_pr__pfet_01v8 W=45 L=0.15 nf=6 ad=6.525 as=8.7 pd=46.74 ps=62.32
XCD g g vss vss sky130_fd_pr__nfet_01v8 W=17.1 L=0.45 nf=2 ad=2.4795 as=4.959 pd=17.68 ps=35.36
XCE dd dd vss vss sky130_fd_pr__nfet_01v8 W=17.1 L=0.45 nf=2 ad=2.4795 as=4.959 pd=17.68 ps=35.36
XRA op cm sb1 sb2 sb3 sb4 vss drtia_rl2_array
XRB om cm sb1 sb2 sb3 sb4 vss drtia_rl2_array
* dummies at both ends of the common-centroid pair (all terminals on vdd)
XDA vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XDB vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends

* Stage 3: output stage (tail 37 Ib), drives the feedback arrays and the load. Fixed load RL3
* (2 x 393 Ohm); its midpoint senses the output common mode, which is also
* the input common mode through RF.
.subckt drtia_stage3 ip im op om vbp vcm vdd vss
XT t vbp vdd vdd sky130_fd_pr__pfet_01v8 W=370 L=0.18 nf=74 ad=53.65 as=55.1 pd=391.46 ps=402.04
XPA om ip t vdd sky130_fd_pr__pfet_01v8 W=120 L=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XPB op im t vdd sky130_fd_pr__pfet_01v8 W=120 L=0.15 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54
XLA om g vss vss sky130_fd_pr__nfet_01v8 W=152 L=0.5 nf=38 ad=22.04 as=23.2 pd=163.02 ps=171.6
XLB op g vss vss sky130_fd_pr__nfet_01v8 W=152 L=0.5 nf=38 ad=22.04 as=23.2 pd=163.02 ps=171.6
XCT ct vbp vdd vdd sky130_fd_pr__pfet_01v8 W=37 L=0.18 nf=8 ad=5.365 as=6.70625 pd=39.32 ps=49.15
XCA g vcm ct vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XCB dd cm ct vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XCD g g vss vss sky130_fd_pr__nfet_01v8 W=15.2 L=0.5 nf=4 ad=2.204 as=3.306 pd=16.36 ps=24.54
XCE dd dd vss vss sky130_fd_pr__nfet_01v8 W=15.2 L=0.5 nf=4 ad=2.204 as=3.306 pd=16.36 ps=24.54
XRA op cm vss sky130_fd_pr__res_high_po_5p73 l=5.63
XRB om cm vss sky130_fd_pr__res_high_po_5p73 l=5.63
* dummies at both ends of the common-centroid pair (all terminals on vdd)
XDA vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XDB vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends
