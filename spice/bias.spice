* drtia_bias: constant-gm (beta-multiplier) reference that feeds IBIAS of
* drtia_core (about 50 uA into the pin). The gain of every stage is gm*R with
* R a res_high_po load; this reference makes gm track 1/R of the same
* material, so the loop gain and the step accuracy hold over process and
* temperature. SKY130 devices only; the start-up (XS1..XS3) injects current
* only while the loop is off.
.subckt drtia_bias VDD VSS IOUT
XP1 n1 n1 VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=2
XP2 n2 n1 x VDD sky130_fd_pr__pfet_01v8 W=160 L=1 nf=8
XRS VDD x VSS sky130_fd_pr__res_high_po_1p41 l=6.3
XN1 n1 n2 VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=1
XN2 n2 n2 VSS VSS sky130_fd_pr__nfet_01v8 W=40 L=2 nf=1
XP3 IOUT n1 VDD VDD sky130_fd_pr__pfet_01v8 W=40 L=1 nf=2
XS2 s VSS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1
XS3 s n2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1
XS1 n1 s VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1
.ends
