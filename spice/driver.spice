* drtia_driver: differential 50 Ohm output driver. SKY130 devices only; no
* ideal element.
*
* Topology: one NMOS source follower per side, biased by an NMOS current
* sink, with a series res_high_po back-termination. Output resistance per
* side = 1/(gm+gmb) of the follower + the series resistor, about 50 Ohm:
* each pin drives a 50 Ohm load (100 Ohm differential), AC-coupled off chip.
* Followers: W = 200 um, 2.1 mA (42 Ib: XCA/XCB are 42 fingers of the
* reference XNB, which takes 1 Ib), 1/(gm+gmb) about 30 Ohm (body on VSS);
* series resistor: five res_high_po_5p73 l = 0.6 um (107 Ohm each) in
* parallel, 21 Ohm (docs/hand-analysis-rx.md sec. 2).
*
* Ports
*   VDD VSS     supply
*   INP INM     differential input from the VGA (common mode about VDD - 0.4 V)
*   OUTP OUTM   outputs to the 50 Ohm loads (DC about 0.6 V; AC-couple them)
*   IB          reference: Ib (about 50 uA) sourced into the pin
.subckt drtia_driver VDD VSS INP INM OUTP OUTM IB
XNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCA fa IB VSS VSS sky130_fd_pr__nfet_01v8 W=168 L=0.5 nf=42 ad=24.36 as=25.52 pd=180.2 ps=188.8
XCB fb IB VSS VSS sky130_fd_pr__nfet_01v8 W=168 L=0.5 nf=42 ad=24.36 as=25.52 pd=180.2 ps=188.8
XFA VDD INP fa VSS sky130_fd_pr__nfet_01v8 W=200 L=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
XFB VDD INM fb VSS sky130_fd_pr__nfet_01v8 W=200 L=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
XRA1 fa OUTP VSS sky130_fd_pr__res_high_po_5p73 l=0.6
XRA2 fa OUTP VSS sky130_fd_pr__res_high_po_5p73 l=0.6
XRA3 fa OUTP VSS sky130_fd_pr__res_high_po_5p73 l=0.6
XRA4 fa OUTP VSS sky130_fd_pr__res_high_po_5p73 l=0.6
XRA5 fa OUTP VSS sky130_fd_pr__res_high_po_5p73 l=0.6
XRB1 fb OUTM VSS sky130_fd_pr__res_high_po_5p73 l=0.6
XRB2 fb OUTM VSS sky130_fd_pr__res_high_po_5p73 l=0.6
XRB3 fb OUTM VSS sky130_fd_pr__res_high_po_5p73 l=0.6
XRB4 fb OUTM VSS sky130_fd_pr__res_high_po_5p73 l=0.6
XRB5 fb OUTM VSS sky130_fd_pr__res_high_po_5p73 l=0.6
.ends
