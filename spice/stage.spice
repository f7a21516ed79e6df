* drtia gain stages: three cascaded PMOS differential pairs, each with its own
* common-mode feedback (CMFB). SKY130 devices only; no ideal element.
*
* Each stage: PMOS tail XT (gate vbp, replica-biased in drtia_core), PMOS pair
* XPA/XPB (L=0.15), NMOS load current sinks XLA/XLB whose gate g is set by a
* current-mirror CMFB: the PMOS pair XCA/XCB compares the output common mode
* (midpoint cm of the differential load) with vcm and steers its tail current
* into the diode XCD that mirrors into XLA/XLB (ratio 8). XCE balances XCD's
* drain voltage so the CMFB pair has no systematic offset.
* Differential loads (RL) connect op-cm-om and carry no DC current, so the gain
* setting does not move the common mode.
* Ports: ip im = inputs, op om = outputs (op in phase with ip),
*        vbp = tail bias, vcm = common-mode reference, sb1..sb4 = inverted code.

* Stage 1: input stage. Source degeneration XRGA/XRGB (common tail) for
* linearity at low gain; 60 % of the load current flows in XRLA/XRLB
* (resistor loads: less noise than an NMOS sink, and a low common-mode impedance).
.subckt drtia_stage1 ip im op om vbp vcm vdd vss sb1 sb2 sb3 sb4
XT t vbp vdd vdd sky130_fd_pr__pfet_01v8 W=160 L=0.18 nf=32
XRGA t sa vss sky130_fd_pr__res_high_po_5p73 l=1.34
XRGB t sb vss sky130_fd_pr__res_high_po_5p73 l=1.34
XPA om ip sa vdd sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=16
XPB op im sb vdd sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=16
XRLA om vss vss sky130_fd_pr__res_high_po_1p41 l=10.04
XRLB op vss vss sky130_fd_pr__res_high_po_1p41 l=10.04
XLA om g vss vss sky130_fd_pr__nfet_01v8 W=6.4 L=0.5 nf=2
XLB op g vss vss sky130_fd_pr__nfet_01v8 W=6.4 L=0.5 nf=2
XCT ct vbp vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.18 nf=2
XCA g vcm ct vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2
XCB dd cm ct vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2
XCD g g vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.5 nf=1
XCE dd dd vss vss sky130_fd_pr__nfet_01v8 W=0.8 L=0.5 nf=1
XRA op cm sb1 sb2 sb3 sb4 vss drtia_rl1_array
XRB om cm sb1 sb2 sb3 sb4 vss drtia_rl1_array
* dummies at both ends of the common-centroid pair (all terminals on vdd)
XDA vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2
XDB vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2
.ends

* Stage 2: load RL2 tracks the code like RL1.
.subckt drtia_stage2 ip im op om vbp vcm vdd vss sb1 sb2 sb3 sb4
XT t vbp vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=0.18 nf=20
XPA om ip t vdd sky130_fd_pr__pfet_01v8 W=50 L=0.15 nf=10
XPB op im t vdd sky130_fd_pr__pfet_01v8 W=50 L=0.15 nf=10
XLA om g vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4
XLB op g vss vss sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4
XCT ct vbp vdd vdd sky130_fd_pr__pfet_01v8 W=12.5 L=0.18 nf=2
XCA g vcm ct vdd sky130_fd_pr__pfet_01v8 W=6.25 L=0.15 nf=1
XCB dd cm ct vdd sky130_fd_pr__pfet_01v8 W=6.25 L=0.15 nf=1
XCD g g vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
XCE dd dd vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
XRA op cm sb1 sb2 sb3 sb4 vss drtia_rl2_array
XRB om cm sb1 sb2 sb3 sb4 vss drtia_rl2_array
* dummies at both ends of the common-centroid pair (all terminals on vdd)
XDA vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2
XDB vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2
.ends

* Stage 3: output stage, drives the feedback arrays and the load. Fixed load RL3
* (2 x 393 Ohm); its midpoint senses the output common mode, which is also
* the input common mode through RF.
.subckt drtia_stage3 ip im op om vbp vcm vdd vss
XT t vbp vdd vdd sky130_fd_pr__pfet_01v8 W=320 L=0.18 nf=64
XPA om ip t vdd sky130_fd_pr__pfet_01v8 W=160 L=0.15 nf=32
XPB op im t vdd sky130_fd_pr__pfet_01v8 W=160 L=0.15 nf=32
XLA om g vss vss sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=16
XLB op g vss vss sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=16
XCT ct vbp vdd vdd sky130_fd_pr__pfet_01v8 W=40 L=0.18 nf=8
XCA g vcm ct vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4
XCB dd cm ct vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=4
XCD g g vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2
XCE dd dd vss vss sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2
XRA op cm vss sky130_fd_pr__res_high_po_5p73 l=5.63
XRB om cm vss sky130_fd_pr__res_high_po_5p73 l=5.63
* dummies at both ends of the common-centroid pair (all terminals on vdd)
XDA vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2
XDB vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2
.ends
