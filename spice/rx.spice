* drtia_rx: the receiver chain. Core TIA (drtia_core) -> VGA (drtia_vga) ->
* 50 Ohm driver (drtia_driver), all biased by drtia_rx_bias (which contains
* the core's constant-gm reference drtia_bias); the DC photocurrent
* cancellation drtia_dcc holds the photodiode's average current off the
* core's feedback. SKY130 devices only.
*
* Ports
*   VDD VSS       supply, 1.62 V to 1.98 V
*   INP INM       photodiode between them (as drtia_core)
*   OUTP OUTM     driver outputs, 50 Ohm each, for 50 Ohm loads (AC-coupled)
*   B1 .. B4      core transimpedance code (thermometer, 60 to 76 dBOhm)
*   G1 .. G6      VGA gain code (thermometer, 0 to 24 dB)
*
* ESD: the pins that leave the chip are clamped by the kit's junction
* diodes, drawn in the layout (layout/devices.tcl diode), not copied from a
* pad cell: the 50 Ohm outputs OUTP OUTM by a dual-diode clamp, an n+/p-well
* diode (diode_pw2nd_05v5) to VSS and a p+/n-well diode (diode_pd2nw_05v5)
* to VDD, 40 x 1 um each (perimeter 82 um); the photodiode pins INP INM by
* the n+/p-well diode to VSS only, 10 x 1 um (perimeter 22 um). Aim:
* secondary (local) protection of the block behind the chip's pad-ring
* clamps: a pin held within a diode drop of the rail for currents up to the
* order of 0.1 A, the charged-device and handling level, not a stand-alone
* 2 kV HBM clamp, which would add picofarads to the photodiode node. The
* inputs have no VDD-side diode: the kit's pd2nw on INP and INM, reverse
* biased by 1.2 V, took the chain's IM3 from -55.0 to -30.4 dBc at
* 1111:111111 (2 x 1 um) and from -54.8 to -39.8 dBc at 1111:000000
* (10 x 1 um) (drtia sim lin -block rx -short, typ); its cause is not found
* (spec/unmet.md, phase2-layout). The capacitance is in every bench of the
* chain: about 11 fF per input pin at 0.58 V (0.45 pF photodiode) and 70 fF
* per output pin (negligible against 50 Ohm at 100 MHz). area in um2, perim
* in um (the kit's scale 1u).
.subckt drtia_rx VDD VSS INP INM OUTP OUTM B1 B2 B3 B4 G1 G2 G3 G4 G5 G6
XDNIA VSS INP sky130_fd_pr__diode_pw2nd_05v5 area=10 perim=22
XDNIB VSS INM sky130_fd_pr__diode_pw2nd_05v5 area=10 perim=22
XDNOA VSS OUTM sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=82
XDNOB VSS OUTP sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=82
XDPOA OUTM VDD sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=82
XDPOB OUTP VDD sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=82
* antenna gate loads: the VGA code inputs run from the block's side edges
* to inverter gates of 0.15 to 0.6 um2; Magic's sky130 antenna check does
* not count diodes (sky130A.tech: "checks w/diode diffusion are not
* modeled"), so each input gets 1 um2 more gate: an NMOS W = 2, L = 0.5 um
* with drain, source and body on VSS (about 10 fF on a static code pin)
XAG1 VSS G1 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAG2 VSS G2 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAG3 VSS G3 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAG4 VSS G4 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAG5 VSS G5 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XAG6 VSS G6 VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XBIAS VDD VSS ibias ivt ivn ivc idr drtia_rx_bias
XCORE VDD VSS INP INM cop com ibias B1 B2 B3 B4 drtia_core
XDCC VDD VSS INP INM cop com drtia_dcc
XVGA VDD VSS cop com vop vom ivt ivn ivc G1 G2 G3 G4 G5 G6 drtia_vga
XDRV VDD VSS vop vom OUTP OUTM idr drtia_driver
.ends
