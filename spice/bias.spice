* drtia_bias: reference that feeds IBIAS of drtia_core (about 50 uA into the
* pin at tt, 1.8 V, 27 C). SKY130 devices only; the start-up (XS1..XS3)
* injects current only while the loop is off.
*
* A beta multiplier whose two PMOS differ in channel length: XP1 (L=0.5,
* diode) and XP2 (L=0.2, 8x W/L ratio and more) with XRS in XP2's source:
*     I * RS = Vsg1 - Vsg2 = (|Vth(L=0.5)| - |Vth(L=0.2)|) + (Vov1 - Vov2)
* The Vov term is the constant-gm part (I ~ 1/(mu RS^2)); the threshold
* difference of the short-channel roll-off (about 0.1 V) adds a part ~ dVth/RS.
* Together the current is flatter in temperature than a plain constant-gm
* cell (docs/design-corners.md): it no longer starves the core at -40 C nor
* overfeeds it at 125 C. dVth is largest where the core's L=0.15 pairs have
* the lowest threshold and the highest output conductance (fast PMOS), so
* the extra current goes where the stage gain is lowest.
*
* Supply rejection: XP2 and the output copy XP3 (same size, same source
* resistor XRS3 = XRS) are cascoded by XC2/XC3, whose gate n1b sits one
* drop I*RD below the diode n1 = VDD - Vsg1. XP2's and XP3's drain-source
* voltage is then Vsg1 + I*RD - I*RS - Vsg(XC), independent of VDD: their
* drain-induced threshold shift no longer moves the current (about 9 % from
* 1.62 to 1.98 V before, 2 % now). XP3 is a copy of XP2, not of XP1, so the
* output carries exactly the loop current.
.subckt drtia_bias VDD VSS IOUT
XP1 n1 n1 VDD VDD sky130_fd_pr__pfet_01v8 W=20 L=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XRD n1 n1b VSS sky130_fd_pr__res_high_po_1p41 l=17
XN1 n1b n2 VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=8 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XP2 y2 n1 x VDD sky130_fd_pr__pfet_01v8 W=160 L=0.2 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
XRS VDD x VSS sky130_fd_pr__res_high_po_1p41 l=21.32
XC2 n2 n1b y2 VDD sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XN2 n2 n2 VSS VSS sky130_fd_pr__nfet_01v8 W=80 L=8 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XP3 y3 n1 x3 VDD sky130_fd_pr__pfet_01v8 W=160 L=0.2 nf=8 ad=23.2 as=29 pd=162.32 ps=202.9
XRS3 VDD x3 VSS sky130_fd_pr__res_high_po_1p41 l=21.32
XC3 IOUT n1b y3 VDD sky130_fd_pr__pfet_01v8 W=80 L=0.15 nf=4 ad=11.6 as=17.4 pd=81.16 ps=121.74
XS2 s VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=20 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3 s n2 VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XS1 n1b s VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
