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
*   IVT       to the VGA's stage-1 bleed reference: Ib/2 pulled out of the pin
*   IVN       to the VGA's stage-2 tail reference: Ib sourced into the pin
*   IVC       to the VGA's stage-2 common-mode replica: Ib sourced into the pin
*   IDR       to the driver's reference: Ib sourced into the pin
*
* Ib from drtia_bias enters the diode XN0; XN1 and XN2 copy it. XN1's copy
* is turned around by the PMOS diode XP0, whose outputs source the core's Ib
* (XPC) and the references of the VGA and the driver. The core so gets a
* sourced Ib as from drtia_bias alone, within the two mirrors' error (held
* by row rx_ib_core, 3 %). That error is set by the drain voltages: XN1's
* drain sits at VDD - Vsg(XP0), XN0's at its Vgs, and at 1.62 V, -40 C with
* slow PMOS the two differ by 0.4 V, where even L = 4 um NMOS change their
* current by about 5 %/V. So the NMOS are long (W = 64, L = 4 um) and the
* PMOS wide (W = 320, L = 2 um, weak inversion: a low Vsg lifts XN1's
* drain), which bounds the error to -2.5 ... +1.7 % over PVT; their areas
* (256 and 640 um2) bound the mismatch to about 0.5 % (1 sigma; the first
* mirrors, W = 8 L = 1 and W = 80 L = 1 um, gave -5.0 % at fs 1.62 V -40 C
* and 2.1 % sigma: docs/hand-analysis-rx.md sec. 5).
.subckt drtia_rx_bias VDD VSS IBIAS IVT IVN IVC IDR
XB VDD VSS nref drtia_bias
XN0 nref nref VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XN1 pc nref VSS VSS sky130_fd_pr__nfet_01v8 W=64 L=4 nf=8 ad=9.28 as=11.6 pd=66.32 ps=82.9
XN2 IVT nref VSS VSS sky130_fd_pr__nfet_01v8 W=32 L=4 nf=4 ad=4.64 as=6.96 pd=33.16 ps=49.74
XP0 pc pc VDD VDD sky130_fd_pr__pfet_01v8 W=320 L=2 nf=16 ad=46.4 as=52.2 pd=324.6 ps=365.2
XPC IBIAS pc VDD VDD sky130_fd_pr__pfet_01v8 W=320 L=2 nf=16 ad=46.4 as=52.2 pd=324.6 ps=365.2
XPV IVN pc VDD VDD sky130_fd_pr__pfet_01v8 W=320 L=2 nf=16 ad=46.4 as=52.2 pd=324.6 ps=365.2
XPK IVC pc VDD VDD sky130_fd_pr__pfet_01v8 W=320 L=2 nf=16 ad=46.4 as=52.2 pd=324.6 ps=365.2
XPD IDR pc VDD VDD sky130_fd_pr__pfet_01v8 W=320 L=2 nf=16 ad=46.4 as=52.2 pd=324.6 ps=365.2
.ends
