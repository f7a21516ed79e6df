* drtia_bias: constant-gm (beta-multiplier) reference that feeds IBIAS of
* drtia_core (about 50 uA into the pin). The gain of every stage is gm*R with
* R a res_high_po load; this reference makes gm track 1/R of the same
* material, so the loop gain and the step accuracy hold over process and
* temperature. SKY130 devices only; the start-up (XS1..XS3) injects current
* only while the loop is off.
.subckt drtia_bias VDD VSS IOUT
XP1 n1 n1 VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XP2 n2 n1 x VDD sky130_fd_pr__pfet_01v8 W=160 L=1 nf=8 ad=23.2 as=29 pd=162.3 ps=202.9
XRS VDD x VSS sky130_fd_pr__res_high_po_1p41 l=6.3
XN1 n1 n2 VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XN2 n2 n2 VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XP3 IOUT n1 VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=2 ad=5.8 as=11.6 pd=40.58 ps=81.16
XS2 s VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XS3 s n2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XS1 n1 s VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
