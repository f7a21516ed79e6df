* drtia_rx_bias: the receiver's shared bias. It contains the core's own
* constant-gm reference (drtia_bias, spice/bias.spice) and derives every
* block's current from its output Ib (about 50 uA) with current mirrors, so
* the core, the VGA and the driver all follow the same gm*R tracking.
* SKY130 devices only; no ideal element.
*
* Ports
*   VDD VSS   supply
*   IBIAS     to the core's IBIAS pin: Ib sourced into it, as drtia_bias
*             gives it when the core runs alone
*   IVT       to the VGA's stage-1 tail reference: Ib pulled out of the pin
*   IVN       to the VGA's stage-2 tail reference: Ib sourced into the pin
*   IVC       to the VGA's stage-2 common-mode replica: Ib sourced into the pin
*   IDR       to the driver's reference: Ib sourced into the pin
*
* Ib from drtia_bias enters the diode XN0 (L = 1 um, long for matching and
* output resistance); XN1 and XN2 copy it. XN1's copy is turned around by
* the PMOS diode XP0, whose outputs source the core's Ib (XPC) and the
* references of the VGA and the driver. The core so gets a sourced Ib as
* from drtia_bias alone, within the two mirrors' error (held by row ib_core).
.subckt drtia_rx_bias VDD VSS IBIAS IVT IVN IVC IDR
XB VDD VSS nref drtia_bias
XN0 nref nref VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XN1 pc nref VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XN2 IVT nref VSS VSS sky130_fd_pr__nfet_01v8 W=8 L=1 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XP0 pc pc VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XPC IBIAS pc VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XPV IVN pc VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XPK IVC pc VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XPD IDR pc VDD VDD sky130_fd_pr__pfet_01v8 W=80 L=1 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
.ends
