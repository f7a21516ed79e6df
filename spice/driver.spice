* drtia_driver: differential 50 Ohm output driver. SKY130 devices only; no
* ideal element.
*
* Topology: one NMOS source follower per side, biased by an NMOS current
* sink, with a series res_high_po back-termination. Output resistance per
* side = 1/(gm+gmb) of the follower + the series resistor, about 50 Ohm:
* each pin drives a 50 Ohm load (100 Ohm differential), AC-coupled off chip.
* Followers: W = 160 um, 2.5 mA (50 Ib: XCA/XCB are 12.5 x XNB, which takes
* 4 Ib), 1/(gm+gmb) about 27 Ohm (body on VSS); series resistor: four
* res_high_po_5p73 l = 0.5 um (101 Ohm each) in parallel, 25 Ohm.
*
* Ports
*   VDD VSS     supply
*   INP INM     differential input from the VGA (common mode about VDD - 0.4 V)
*   OUTP OUTM   outputs to the 50 Ohm loads (DC about 0.6 V; AC-couple them)
*   IB          reference: 4 Ib (about 200 uA) sourced into the pin
.subckt drtia_driver VDD VSS INP INM OUTP OUTM IB
XNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=16 L=0.5 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74
XCA fa IB VSS VSS sky130_fd_pr__nfet_01v8 W=200 L=0.5 nf=50 ad=29 as=30.16 pd=214.5 ps=223.1
XCB fb IB VSS VSS sky130_fd_pr__nfet_01v8 W=200 L=0.5 nf=50 ad=29 as=30.16 pd=214.5 ps=223.1
XFA VDD INP fa VSS sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
XFB VDD INM fb VSS sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=32 ad=23.2 as=24.65 pd=169.3 ps=179.9
XRA1 fa OUTP VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRA2 fa OUTP VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRA3 fa OUTP VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRA4 fa OUTP VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRB1 fb OUTM VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRB2 fb OUTM VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRB3 fb OUTM VSS sky130_fd_pr__res_high_po_5p73 l=0.5
XRB4 fb OUTM VSS sky130_fd_pr__res_high_po_5p73 l=0.5
.ends
