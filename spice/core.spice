* drtia_core: programmable fully differential shunt-shunt feedback TIA.
* SKY130 devices only (nfet_01v8, pfet_01v8, res_high_po); no ideal element.
*
* Ports
*   VDD VSS      supply, 1.62 V to 1.98 V
*   INP INM      differential current input; the photodiode connects between them
*   OUTP OUTM    differential output; OUTP-OUTM = Zt * I(into INP, out of INM)
*   IBIAS        bias reference: a current of about 50 uA flowing into the pin
*                (from a constant-gm reference such as drtia_bias)
*   B1 B2 B3 B4  4-bit thermometer gain code at the rails: 0000 = 60 dBOhm,
*                0001, 0011, 0111, 1111 = 76 dBOhm (4 dB steps)
*
* Bias distribution: IBIAS -> XN0 diode -> XN1 sinks Ib at pb. The replica
* XP0A (tail) + XP0B (stage-1 pair device at the same current density, gate
* at vcm) sets pb so every tail carries its multiple of Ib at the same
* drain-source voltage as the replica. vcm (common-mode reference of all
* three stages) = VDD - Ib*RM - Vsg(XPR): it tracks the PMOS threshold and
* leaves each tail Ib*RM (about 0.3 V) of headroom at any supply.
* Code inverters XI* make sbj = not Bj; switch j is on while Bj = 0.
.subckt drtia_core VDD VSS INP INM OUTP OUTM IBIAS B1 B2 B3 B4
XN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XN1 pb IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP0A tr pb VDD VDD sky130_fd_pr__pfet_01v8 W=10 L=0.18 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XP0B pb vcm tr VDD sky130_fd_pr__pfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
XRM VDD sr VSS sky130_fd_pr__res_high_po_1p41 l=27
XPR vcm vcm sr VDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XN2 vcm IBIAS VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XI1P sb1 B1 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI1N sb1 B1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI2P sb2 B2 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI2N sb2 B2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI3P sb3 B3 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI3N sb3 B3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XI4P sb4 B4 VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XI4N sb4 B4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1 INP INM a_p a_m pb vcm VDD VSS sb1 sb2 sb3 sb4 drtia_stage1
XS2 a_p a_m b_p b_m pb vcm VDD VSS sb1 sb2 sb3 sb4 drtia_stage2
XS3 b_p b_m OUTP OUTM pb vcm VDD VSS drtia_stage3
XFA INP OUTM sb1 sb2 sb3 sb4 VSS drtia_rf_array
XFB INM OUTP sb1 sb2 sb3 sb4 VSS drtia_rf_array
.ends
