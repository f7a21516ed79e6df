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
.subckt drtia_rx VDD VSS INP INM OUTP OUTM B1 B2 B3 B4 G1 G2 G3 G4 G5 G6
XBIAS VDD VSS ibias ivt ivn ivc idr drtia_rx_bias
XCORE VDD VSS INP INM cop com ibias B1 B2 B3 B4 drtia_core
XDCC VDD VSS INP INM cop com drtia_dcc
XVGA VDD VSS cop com vop vom ivt ivn ivc G1 G2 G3 G4 G5 G6 drtia_vga
XDRV VDD VSS vop vom OUTP OUTM idr drtia_driver
.ends
