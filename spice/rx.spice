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
* ESD: each pin that leaves the chip (the photodiode pins INP INM and the
* 50 Ohm outputs OUTP OUTM) has a dual-diode clamp of the kit's junction
* diodes, an n+/p-well diode (diode_pw2nd_05v5) to VSS and a p+/n-well diode
* (diode_pd2nw_05v5) to VDD, drawn in the layout (layout/devices.tcl diode),
* not copied from a pad cell. Aim: secondary (local) protection of the
* block behind the chip's pad-ring clamps: a pin is held within a diode drop
* of the rails for currents up to the order of 0.1 A (diode perimeter 22 um
* at the inputs, 82 um at the outputs), the charged-device and handling
* level, not a stand-alone 2 kV HBM clamp, which would add picofarads to
* the photodiode node. Their capacitance is in every bench of the chain:
* about 17 fF per input pin at 0.9 V (10 x 1 um each; 0.45 pF photodiode)
* and 70 fF per output pin (40 x 1 um; negligible against 50 Ohm at
* 100 MHz). area in um2, perim in um (the kit's scale 1u).
.subckt drtia_rx VDD VSS INP INM OUTP OUTM B1 B2 B3 B4 G1 G2 G3 G4 G5 G6
XDNIA VSS INP sky130_fd_pr__diode_pw2nd_05v5 area=10 perim=22
XDNIB VSS INM sky130_fd_pr__diode_pw2nd_05v5 area=10 perim=22
XDPIA INP VDD sky130_fd_pr__diode_pd2nw_05v5 area=10 perim=22
XDPIB INM VDD sky130_fd_pr__diode_pd2nw_05v5 area=10 perim=22
XDNOA VSS OUTM sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=82
XDNOB VSS OUTP sky130_fd_pr__diode_pw2nd_05v5 area=40 perim=82
XDPOA OUTM VDD sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=82
XDPOB OUTP VDD sky130_fd_pr__diode_pd2nw_05v5 area=40 perim=82
* antenna diodes: the VGA code inputs run from the block's side edges to
* inverter gates of 0.15 um2; a 1 x 1 um n+ diode each keeps the antenna
* ratio (Magic antennacheck); about 1 fF on a static code pin
XDG1 VSS G1 sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
XDG2 VSS G2 sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
XDG3 VSS G3 sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
XDG4 VSS G4 sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
XDG5 VSS G5 sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
XDG6 VSS G6 sky130_fd_pr__diode_pw2nd_05v5 area=1 perim=4
XBIAS VDD VSS ibias ivt ivn ivc idr drtia_rx_bias
XCORE VDD VSS INP INM cop com ibias B1 B2 B3 B4 drtia_core
XDCC VDD VSS INP INM cop com drtia_dcc
XVGA VDD VSS cop com vop vom ivt ivn ivc G1 G2 G3 G4 G5 G6 drtia_vga
XDRV VDD VSS vop vom OUTP OUTM idr drtia_driver
.ends
