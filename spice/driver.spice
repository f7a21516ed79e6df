* drtia_driver: differential 50 Ohm output driver. SKY130 devices only
* (nfet_01v8, res_high_po, cap_mim_m3_1); no ideal element.
*
* Topology: one NMOS source follower per side, biased by an NMOS current
* sink, with a series res_high_po back-termination. Output resistance per
* side = 1/gm of the follower + the series resistor, about 50 Ohm: each pin
* drives a 50 Ohm load (100 Ohm differential), AC-coupled off chip.
* Followers: W = 200 um, 2.0 mA (40 Ib: XCA/XCB are 40 fingers of the
* reference XNB, which takes 1 Ib); each follower's body is tied to its
* source (an isolated p-well in deep n-well in the layout), so it has no
* body effect: 1/gm about 35 Ohm and a gain of nearly 1. Series resistor:
* seven res_high_po_5p73 l = 0.51 um (102 Ohm each) in parallel, 14.5 Ohm;
* the layout adds about 4 Ohm in series (the followers' source contacts,
* the resistors' heads, the wiring to the pins: drtia pex -block rx), so the
* drawn output resistance is that of the 17 Ohm the level plan asks for
* (docs/hand-analysis-rx.md sec. 2; six units gave S22 -14.2 dB on the R+C
* view at the slow point).
* The inputs are AC-coupled to the followers' gates (two MiM capacitors of
* 27 x 27 um per side, 2.9 pF, into 51 kOhm, a corner of 1.1 MHz): the VGA's
* output offset, which its stage-2 pair's and loads' mismatch set (about
* 12 mV sigma, drtia mc -block rx), does not reach the output pins. The
* gates sit at the inputs' common mode, taken from the midpoint cmi of two
* 100 kOhm resistors across the inputs, so the followers' DC point is that
* of a DC-coupled driver (sec. 6).
*
* Ports
*   VDD VSS     supply
*   INP INM     differential input from the VGA (common mode about VDD - 0.4 V)
*   OUTP OUTM   outputs to the 50 Ohm loads (DC about 0.6 V; AC-couple them)
*   IB          reference: Ib (about 50 uA) sourced into the pin
.subckt drtia_driver VDD VSS INP INM OUTP OUTM IB
XNB IB IB VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCA fa IB VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=0.5 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2
XCB fb IB VSS VSS sky130_fd_pr__nfet_01v8 W=160 L=0.5 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.2
XFA VDD gp fa fa sky130_fd_pr__nfet_01v8 W=200 L=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
XFB VDD gm fb fb sky130_fd_pr__nfet_01v8 W=200 L=0.15 nf=40 ad=29 as=30.45 pd=211.6 ps=222.2
* input AC coupling and the gates' common-mode bias
XCCA INP gp sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCCA2 INP gp sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCCB INM gm sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCCB2 INM gm sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XRSA INP cmi VSS sky130_fd_pr__res_high_po_0p35 l=92
XRSB INM cmi VSS sky130_fd_pr__res_high_po_0p35 l=92
XRGA cmi gp VSS sky130_fd_pr__res_high_po_0p35 l=47
XRGB cmi gm VSS sky130_fd_pr__res_high_po_0p35 l=47
* back-termination (l = 0.51 um: the shortest body the kit draws is 0.35 um,
* xhrpoly width rule poly.1a, and its l is the body plus 0.16 um)
XRA1 fa OUTP VSS sky130_fd_pr__res_high_po_5p73 l=0.51
XRA2 fa OUTP VSS sky130_fd_pr__res_high_po_5p73 l=0.51
XRA3 fa OUTP VSS sky130_fd_pr__res_high_po_5p73 l=0.51
XRA4 fa OUTP VSS sky130_fd_pr__res_high_po_5p73 l=0.51
XRA5 fa OUTP VSS sky130_fd_pr__res_high_po_5p73 l=0.51
XRA6 fa OUTP VSS sky130_fd_pr__res_high_po_5p73 l=0.51
XRA7 fa OUTP VSS sky130_fd_pr__res_high_po_5p73 l=0.51
XRB1 fb OUTM VSS sky130_fd_pr__res_high_po_5p73 l=0.51
XRB2 fb OUTM VSS sky130_fd_pr__res_high_po_5p73 l=0.51
XRB3 fb OUTM VSS sky130_fd_pr__res_high_po_5p73 l=0.51
XRB4 fb OUTM VSS sky130_fd_pr__res_high_po_5p73 l=0.51
XRB5 fb OUTM VSS sky130_fd_pr__res_high_po_5p73 l=0.51
XRB6 fb OUTM VSS sky130_fd_pr__res_high_po_5p73 l=0.51
XRB7 fb OUTM VSS sky130_fd_pr__res_high_po_5p73 l=0.51
.ends
