* drtia_vga: digitally programmable post-TIA VGA, 0 to 24 dB in 4 dB steps.
* SKY130 devices only (nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1);
* no ideal element.
*
* Topology: a resistive differential ladder attenuator (0 to -24 dB in
* 4 dB taps) ahead of a fixed-gain amplifier of about +24 dB (a PMOS pair,
* then an NMOS pair, res_high_po loads). The gain steps are ratios of like
* resistors, not gm*R, so they hold over PVT; the amplifier always sees the
* same input level (the AGC keeps the VGA output constant), so its linearity
* does not depend on the code; at the top gain the ladder is bypassed (tap
* at the input pins) and only the amplifier's noise is added.
*
* Ports
*   VDD VSS      supply
*   INP INM      differential input, DC-coupled to the core outputs (the
*                ladder carries no DC current; its common mode is the core's)
*   OUTP OUTM    differential output (common mode about VDD - 0.4 V) to the driver
*   IBT          stage-1 tail reference: a current Ib (about 50 uA) pulled out of the pin
*   IBN          stage-2 tail reference: Ib sourced into the pin
*   IBC          stage-2 input common-mode replica: Ib sourced into the pin
*   G1 .. G6     6-bit thermometer gain code at the rails: 000000 = 0 dB,
*                000001 = 4 dB, ... 111111 = 24 dB
*
* Ladder: INP - R6 - t5 - R5 - t4 - ... - R1 - t0 - RC - (mirror on the M
* side) - INM, 10 kOhm end to end; tap k (tk, or the input pins for k = 6)
* passes 10^((4k-24)/20) of the input. Decoder: selk = Gk AND NOT G(k+1)
* (sel0 = NOT G1, sel6 = G6), one NMOS switch per side and tap into the
* stage-1 gates ap/am (no DC current: the switch resistance is not in the ratio).
* Stage 1 (ap/am): PMOS pair, 8 Ib tail, loads XRL1*; AC-coupled (MiM 1.5 pF,
* 50 kOhm to the stage-2 reference vc2, corner about 2 MHz) to stage 2, so
* the core's output offset (up to 20 mV) times the gain never reaches the
* driver. Stage 2: NMOS pair, 16 Ib tail, res_high_po loads XRL2* to VDD;
* its output offset (mismatch of the pair and loads, about 12 mV sigma) is
* stopped by the driver's own input AC coupling (spice/driver.spice).
.subckt drtia_vga VDD VSS INP INM OUTP OUTM IBT IBN IBC G1 G2 G3 G4 G5 G6
* stage-1 tail bias vbt = IBT: replica XRT (1/8 of the tail) + XRP (stage-1
* pair device at the pair's current density, gate at the ladder midpoint mid,
* which is the core's output common mode), as in drtia_core, so the tail
* carries 8 Ib at its own drain voltage (XT1 and XRT at L = 0.36 um: with
* L = 0.18 the replica's mismatch moved the tail by 4.8 % sigma, 2.8 % now,
* drtia mc -block rx); stage-2 tail reference (NMOS diode)
* and the stage-2 input common mode vc2 = IBC = Vgs(XNR) + Ib*RC2: XNR runs
* at the stage-2 pair's current density, so the tail keeps Ib*RC2 (7.2 kOhm,
* about 0.36 V) less its vdsat of headroom at any corner
XRT tr IBT VDD VDD sky130_fd_pr__pfet_01v8 W=32 L=0.36 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9
XRP IBT vg1 tr VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XNB IBN IBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XNR IBC IBC src VSS sky130_fd_pr__nfet_01v8 W=5 L=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRC2 src VSS VSS sky130_fd_pr__res_high_po_1p41 l=30
* stage-1 gate bias vg1: Ib through XRR (Ib RR about 0.33 V) and the pair
* replica XQ (pair current density), sunk by XNQ (a copy of XNB): the pair's
* sources sit Ib*RR below VDD whatever its Vsg
XRR VDD rq VSS sky130_fd_pr__res_high_po_1p41 l=23
XQ vg1 vg1 rq VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XNQ vg1 IBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
* ladder attenuator (res_high_po_5p73: 56.6 Ohm/um + 73 Ohm)
XR6P INP t5p VSS sky130_fd_pr__res_high_po_5p73 l=31.29
XR5P t5p t4p VSS sky130_fd_pr__res_high_po_5p73 l=19.27
XR4P t4p t3p VSS sky130_fd_pr__res_high_po_5p73 l=11.69
XR3P t3p t2p VSS sky130_fd_pr__res_high_po_5p73 l=6.89
XR2P t2p t1p VSS sky130_fd_pr__res_high_po_5p73 l=3.87
XR1P t1p t0p VSS sky130_fd_pr__res_high_po_5p73 l=1.96
XRCP t0p mid VSS sky130_fd_pr__res_high_po_5p73 l=4.28
XRCM t0m mid VSS sky130_fd_pr__res_high_po_5p73 l=4.28
XR1M t1m t0m VSS sky130_fd_pr__res_high_po_5p73 l=1.96
XR2M t2m t1m VSS sky130_fd_pr__res_high_po_5p73 l=3.87
XR3M t3m t2m VSS sky130_fd_pr__res_high_po_5p73 l=6.89
XR4M t4m t3m VSS sky130_fd_pr__res_high_po_5p73 l=11.69
XR5M t5m t4m VSS sky130_fd_pr__res_high_po_5p73 l=19.27
XR6M INM t5m VSS sky130_fd_pr__res_high_po_5p73 l=31.29
* tap switches
XS0P t0p ng1 sp VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS0M t0m ng1 sm VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS1P t1p s1 sp VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS1M t1m s1 sm VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS2P t2p s2 sp VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS2M t2m s2 sm VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS3P t3p s3 sp VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS3M t3m s3 sm VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS4P t4p s4 sp VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS4M t4m s4 sm VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS5P t5p s5 sp VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS5M t5m s5 sm VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS6P INP s6 sp VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XS6M INM s6 sm VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* decoder: inverters ngk = NOT Gk; selk = NOR(ngk, G(k+1)); sel0 = ng1, sel6 = G6
XI1P ng1 G1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N ng1 G1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2P ng2 G2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N ng2 G2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI3P ng3 G3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3N ng3 G3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI4P ng4 G4 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI4N ng4 G4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI5P ng5 G5 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI5N ng5 G5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI6P ng6 G6 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI6N ng6 G6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI7P s6x G6 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI7N s6x G6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI8P s6 s6x VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI8N s6 s6x VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1PA d1x ng1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1PB s1 G2 d1x VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD1NA s1 ng1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD1NB s1 G2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2PA d2x ng2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2PB s2 G3 d2x VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD2NA s2 ng2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD2NB s2 G3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD3PA d3x ng3 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3PB s3 G4 d3x VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD3NA s3 ng3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD3NB s3 G4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD4PA d4x ng4 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4PB s4 G5 d4x VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD4NA s4 ng4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD4NB s4 G5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD5PA d5x ng5 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD5PB s5 G6 d5x VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XD5NA s5 ng5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XD5NB s5 G6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* stage-1 input coupling: the selected tap (sp/sm) into the gates ap/am,
* MiM 1.46 pF into 100 kOhm to vg1 (corner about 1.1 MHz)
XCIA sp ap sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCIB sm am sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XRIA ap vg1 VSS sky130_fd_pr__res_high_po_0p35 l=92
XRIB am vg1 VSS sky130_fd_pr__res_high_po_0p35 l=92
* stage 1
XT1 t1 IBT VDD VDD sky130_fd_pr__pfet_01v8 W=256 L=0.36 nf=64 ad=37.12 as=38.28 pd=274.6 ps=283.1
XP1A o1m ap t1 VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XP1B o1p am t1 VDD sky130_fd_pr__pfet_01v8 W=40 L=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XRL1A o1m VSS VSS sky130_fd_pr__res_high_po_1p41 l=16.2
XRL1B o1p VSS VSS sky130_fd_pr__res_high_po_1p41 l=16.2
* AC coupling to stage 2
XC1A o1p i2p sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XC1B o1m i2m sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XRB2A i2p IBC VSS sky130_fd_pr__res_high_po_0p35 l=47
XRB2B i2m IBC VSS sky130_fd_pr__res_high_po_0p35 l=47
* stage 2: NMOS pair, loads to VDD
XT2 t2 IBN VSS VSS sky130_fd_pr__nfet_01v8 W=128 L=0.5 nf=32 ad=18.56 as=19.72 pd=137.3 ps=145.9
XN2A OUTM i2p t2 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XN2B OUTP i2m t2 VSS sky130_fd_pr__nfet_01v8 W=40 L=0.25 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
XRL2A VDD OUTM VSS sky130_fd_pr__res_high_po_1p41 l=3.73
XRL2B VDD OUTP VSS sky130_fd_pr__res_high_po_1p41 l=3.73
.ends
