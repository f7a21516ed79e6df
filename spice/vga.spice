* drtia_vga: digitally programmable post-TIA VGA, 0 to 24 dB in 4 dB steps.
* SKY130 devices only (nfet_01v8, pfet_01v8, res_high_po, cap_mim_m3_1);
* no ideal element.
*
* Topology: a resistive differential ladder attenuator (0 to -24 dB in
* 4 dB taps) ahead of a fixed-gain amplifier of about +24.5 dB. The gain
* steps are ratios of like resistors, not gm*R, so they hold over PVT; the
* amplifier always sees the same input level (the AGC keeps the VGA output
* constant), so its linearity does not depend on the code; at the top gain
* the ladder is bypassed (tap at the input pins) and only the amplifier's
* noise is added.
*
* The fixed amplifier (docs/hand-analysis-rx.md sec. 13):
*  - stage 1, a current-ratio stage: an NMOS pair (4 Ib per side) whose
*    loads XL1A/B are NMOS devices with gate and drain on VDD and body on
*    their source (an isolated p-well in deep n-well, as the driver's
*    followers): 1/gm loads at the pair's own current density. PMOS bleed
*    sources XB1A/B take 3.33 Ib of each side, so a load carries 0.67 Ib.
*    At equal density gm is proportional to current, so the stage gain is
*    gm(pair)/gm(load) = 4/0.67 = 6 (13.7 dB with the pair's output
*    conductance) in weak, moderate or strong inversion, at any temperature,
*    R corner or bias current: a ratio of mirrored currents, not gm*R;
*  - stage 2, an NMOS pair (5.5 Ib per side) with res_high_po loads to VDD
*    (1.57 kOhm, the source impedance the driver's bandwidth allows), its
*    split tails joined by XRD2 (102 Ohm, gm*Rs about 0.2): its gm*R is the
*    part of the gain that moves with PVT.
* Stage 2, the replicas XNR and XPRN run at one current density, so
* vc2 = IBC (Vgs(XNR) + Ib*RC2) leaves the stage-2 tails Ib*RC2 (about
* 0.36 V) less their vdsat at any corner; stage 1 (L = 0.18) sits a little
* lower in Vgs on the same vc2, its tail a little higher.
* Both stages are AC-coupled at their inputs (MiM 1.46 pF into 100 and
* 51 kOhm, corners about 1.1 and 2 MHz): the core's output offset (up to
* 20 mV) and its common mode do not reach the pairs, and stage 1's
* operating point does not depend on the core's common mode. The output
* offset of stage 2 is stopped by the driver's own input AC coupling
* (spice/driver.spice). Supply current 19.5 Ib (8 + 11 + Ib/2).
*
* Ports
*   VDD VSS      supply
*   INP INM      differential input, DC-coupled to the core outputs (the
*                ladder carries no DC current; its common mode is the core's)
*   OUTP OUTM    differential output (common mode about VDD - 0.45 V) to the driver
*   IBT          stage-1 bleed reference: Ib/2 (about 25 uA) pulled out of the pin
*   IBN          tail reference: Ib (about 50 uA) sourced into the pin
*   IBC          input common-mode replica of both stages: Ib sourced into the pin
*   G1 .. G6     6-bit thermometer gain code at the rails: 000000 = 0 dB,
*                000001 = 4 dB, ... 111111 = 24 dB
*
* Ladder: INP - R6 - t5 - R5 - t4 - ... - R1 - t0 - RC - (mirror on the M
* side) - INM, 10 kOhm end to end; tap k (tk, or the input pins for k = 6)
* passes 10^((4k-24)/20) of the input. Decoder: selk = Gk AND NOT G(k+1)
* (sel0 = NOT G1, sel6 = G6), one NMOS switch per side and tap into the
* coupling capacitors' nodes sp/sm (no DC current: the switch resistance is
* not in the ratio; W = 6 um, 12 um for the top-gain tap, whose switch
* noise adds at the weakest signal).
.subckt drtia_vga VDD VSS INP INM OUTP OUTM IBT IBN IBC G1 G2 G3 G4 G5 G6
* references. Tails: XNB carries the IBN current at the tails' drain
* voltage: its drain is held by XPRN (gate vc2, at the pairs' density) one
* Vgs below vc2, where the tails' drains sit, so the tails XT1, XT2A/B copy
* it without a channel-length error (about 5 % less with XNB a plain diode;
* the error of stage 1's current ratio is five times that of its bleed:
* docs/hand-analysis-rx.md sec. 13). Input common mode vc2 = IBC =
* Vgs(XNR) + Ib*RC2. Bleed: the IBT current (Ib/2) through the PMOS diode
* XPBD (6 fingers of Ib/12).
XNB nb IBN VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XPRN IBN IBC nb VSS sky130_fd_pr__nfet_01v8 W=5 L=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
* XRPR: a DC path beside XPRN for the operating-point solver (without it
* ngspice's plain and dynamic-gmin Newton steps failed at sf 1.98 V -40 C);
* every current entering IBN still reaches XNB, so the tails' current is
* unchanged (the stage gain moved +0.04 dB there, sim)
XRPR IBN nb VSS sky130_fd_pr__res_high_po_0p35 l=92
XNR IBC IBC src VSS sky130_fd_pr__nfet_01v8 W=5 L=0.25 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XRC2 src VSS VSS sky130_fd_pr__res_high_po_1p41 l=30
XPBD IBT IBT VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.5 nf=6 ad=0.87 as=1.16 pd=7.74 ps=10.32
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
XS0P t0p ng1 sp VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS0M t0m ng1 sm VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS1P t1p s1 sp VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS1M t1m s1 sm VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS2P t2p s2 sp VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS2M t2m s2 sm VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS3P t3p s3 sp VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS3M t3m s3 sm VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS4P t4p s4 sp VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS4M t4m s4 sm VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS5P t5p s5 sp VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS5M t5m s5 sm VSS sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XS6P INP s6 sp VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
XS6M INM s6 sm VSS sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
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
* MiM 1.46 pF into 100 kOhm to vc2 (corner about 1.1 MHz)
XCIA sp ap sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCIB sm am sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XRIA ap IBC VSS sky130_fd_pr__res_high_po_0p35 l=92
XRIB am IBC VSS sky130_fd_pr__res_high_po_0p35 l=92
* stage 1: NMOS pair (8 Ib tail), NMOS loads (gate and drain on VDD, body
* on the source) at the pair's density carrying 0.67 Ib, PMOS bleed sources
* of 3.33 Ib (40 fingers of XPBD's Ib/12)
XT1 t1 IBN VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=0.5 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22
XP1A o1m ap t1 VSS sky130_fd_pr__nfet_01v8 W=24 L=0.18 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
XP1B o1p am t1 VSS sky130_fd_pr__nfet_01v8 W=24 L=0.18 nf=3 ad=4.64 as=4.64 pd=33.16 ps=33.16
XL1A VDD VDD o1m o1m sky130_fd_pr__nfet_01v8 W=4 L=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XL1B VDD VDD o1p o1p sky130_fd_pr__nfet_01v8 W=4 L=0.18 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB1A o1m IBT VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
XB1B o1p IBT VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=0.5 nf=40 ad=5.8 as=6.09 pd=51.6 ps=54.18
* AC coupling to stage 2
XC1A o1p i2p sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XC1B o1m i2m sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XRB2A i2p IBC VSS sky130_fd_pr__res_high_po_0p35 l=47
XRB2B i2m IBC VSS sky130_fd_pr__res_high_po_0p35 l=47
* stage 2: NMOS pair (5.5 Ib per side), split tails joined by XRD2
* (102 Ohm; l = 0.51 um: the shortest body the kit draws is 0.35 um,
* xhrpoly width rule poly.1a, and its l is the body plus 0.16 um, as the
* driver's back-termination), res_high_po loads to VDD (1.57 kOhm)
XT2A t2a IBN VSS VSS sky130_fd_pr__nfet_01v8 W=44 L=0.5 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48
XT2B t2b IBN VSS VSS sky130_fd_pr__nfet_01v8 W=44 L=0.5 nf=11 ad=6.96 as=6.96 pd=51.48 ps=51.48
XRD2 t2a t2b VSS sky130_fd_pr__res_high_po_5p73 l=0.51
XN2A OUTM i2p t2a VSS sky130_fd_pr__nfet_01v8 W=30 L=0.25 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XN2B OUTP i2m t2b VSS sky130_fd_pr__nfet_01v8 W=30 L=0.25 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
XRL2A VDD OUTM VSS sky130_fd_pr__res_high_po_1p41 l=5.6
XRL2B VDD OUTP VSS sky130_fd_pr__res_high_po_1p41 l=5.6
.ends
