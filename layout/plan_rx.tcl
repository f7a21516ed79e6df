# drtia layout: the floorplan of the receiver top drtia_rx, as data for the
# core's floorplan code (floorplan.tcl: the same rows, stack, router and
# block edge). Device names are those of the flattened schematic
# (spice/rx.spice and the blocks it instantiates); every size comes from
# there. To follow a netlist change, edit the device lists below: a device
# of the schematic that no row names is an error (build.tcl), and so is a
# row device the schematic lacks.
#
# Bottom to top: the core (drtia_core, laid out first by its own floorplan
# and placed whole: its pins brought out to the router by connectors, the
# block kept clear of the top's routing, floorplan.tcl row_cell); the input
# ESD clamps next to it (INP, INM); the shared bias (its IBIAS goes to the
# core's bottom edge); the DC cancellation drtia_dcc (it senses the core's
# inputs and outputs); the VGA in signal order (ladder on the core outputs,
# tap switches, decoder (each NOR beside the inverter that feeds it),
# stage 1's input coupling (caps XCI, bias resistors XRI), its tail (with
# XPRN), its NMOS pair, its NMOS loads each in its own isolated p-well
# (body on source, as the driver's followers), its PMOS bleed sources
# beside their reference XPBD, XRC2, AC coupling, stage 2, XRD2 (its
# degeneration, between the pair and the split tails: the wiring of t2a and
# t2b is in series with its 102 Ohm), the tails; XRPR, the tails' reference's DC path, in a row of its own
# above XRIA/B: beside XRC2 in one row, the implant of the two resistor
# widths left a 1.01 um neck, KLayout rpm.1a); the
# driver (coupling caps, gate bias, the followers each in its own isolated
# p-well, the current sinks, the back-termination) and the output ESD
# clamps. Differential devices as mirror images, each side's devices on the
# side of its pins: the core's OUTP (cop) leaves on its right, so the VGA's
# P side and the driver's A side (OUTP) stand right, M and B left, and the
# lone sense resistors of cop and INM (XRSP, XROP, XRIM) are mirrored so
# their net's end is on the right; the DC cancellation's devices on INP
# (XSN, XDP) at the left ends of their rows, those on INM (XDN, XSP) at the
# right ends. Antenna gate loads (spice/rx.spice, spice/dcc.spice) on the
# nets that reach only small gates over long wires: the VGA code inputs and
# the DC cancellation's common-mode sense nodes icm and ocm. The
# VGA's code inputs G1..G6 run from the side edges to the decoder's small
# gates: each has a gate load (XAG*, spice/rx.spice) so the long wire keeps
# the antenna rule. Each load stands in the decoder's NMOS row right beside
# the smallest gate of its code input (XAGk left of XIkN, next to XD(k-1)NB
# on the same Gk), their gate bars joined on metal2: Magic counts for a
# gate only the gate area joined to it below the metal it checks, so a load
# reached over metal4 alone did not count for XI1N (0.075 um2): metal3
# ratio 529 > 400 with the stage-1 rows of the new VGA.
# No guard ring beyond the core's own: the receiver's blocks handle the
# core's amplified output (tens of mV to 0.3 V), not the photodiode's
# microvolts; the followers' and the VGA loads' isolated p-wells are their
# own rings. The stage-1 pair has three fingers a side (spice/vga.spice):
# ABBdAAB, a dummy of a unit's size in the middle (geom.tcl pair), is its
# common-centroid order in one row.
namespace eval ::lay::fp::rx {}

proc ::lay::fp::rx::plan {} {
    return {
        {cell core drtia_core}
        {space 1200}
        {diodes esd_in_n n {XDNIA XDNIB}}
        {mos bias_n n {XBIAS/XN0 XBIAS/XN1 XBIAS/XN2 XBIAS/XB/XN1 XBIAS/XB/XN2 XBIAS/XB/XS3 XBIAS/XB/XS1}}
        {mos bias_p p {XBIAS/XP0 XBIAS/XPC XBIAS/XPV XBIAS/XPK XBIAS/XPD}}
        {mos bias_p2 p {XBIAS/XB/XP1 XBIAS/XB/XP2 XBIAS/XB/XC2 XBIAS/XB/XP3 XBIAS/XB/XC3 XBIAS/XB/XS2}}
        {res bias_r {{XBIAS/XB/XRD h} {XBIAS/XB/XRS h} {XBIAS/XB/XRS3 h}}}
        {mos dcc_n n {XDCC/XSN XDCC/XRN XDCC/XLA XDCC/XLB XDCC/XLC XDCC/XLD XDCC/XDN}}
        {mos dcc_p p {XDCC/XDP XDCC/XRP XDCC/XBP XDCC/XTL XDCC/XTL2 XDCC/XA XDCC/XB XDCC/XC XDCC/XD XDCC/XSP}}
        {mos dcc_ant n {XDCC/XAI XDCC/XAO}}
        {res dcc_rs {{XDCC/XRSP h}} mirror}
        {res dcc_rsm {{XDCC/XRSM h}}}
        {res dcc_ri {{XDCC/XRIP h}}}
        {res dcc_rim {{XDCC/XRIM h}} mirror}
        {res dcc_ro {{XDCC/XROP h}} mirror}
        {res dcc_rom {{XDCC/XROM h}}}
        {res dcc_rb {{XDCC/XRB h}}}
        {res dcc_rd {{XDCC/XRDA h} {XDCC/XRDB h} {XDCC/XRDC h} {XDCC/XRDD h}}}
        {res dcc_rf {{XDCC/XRF h}}}
        {caps dcc_c1 {XDCC/XCI XDCC/XCQ XDCC/XCIC XDCC/XCOC}}
        {caps dcc_c2 {XDCC/XCF XDCC/XCSP XDCC/XCSM}}
        {res vga_lad {{XVGA/XR6M h} {XVGA/XR5M h} {XVGA/XR4M h} {XVGA/XR3M h} {XVGA/XR2M h} {XVGA/XR1M h} {XVGA/XRCM h}
                      {XVGA/XRCP h} {XVGA/XR1P h} {XVGA/XR2P h} {XVGA/XR3P h} {XVGA/XR4P h} {XVGA/XR5P h} {XVGA/XR6P h}}}
        {mos vga_sw n {XVGA/XS6M XVGA/XS5M XVGA/XS4M XVGA/XS3M XVGA/XS2M XVGA/XS1M XVGA/XS0M
                       XVGA/XS0P XVGA/XS1P XVGA/XS2P XVGA/XS3P XVGA/XS4P XVGA/XS5P XVGA/XS6P}}
        {mos vga_dn n {XAG1 XVGA/XI1N XVGA/XD1NA XVGA/XD1NB XAG2 XVGA/XI2N XVGA/XD2NA XVGA/XD2NB XAG3 XVGA/XI3N XVGA/XD3NA XVGA/XD3NB
                       XAG4 XVGA/XI4N XVGA/XD4NA XVGA/XD4NB XAG5 XVGA/XI5N XVGA/XD5NA XVGA/XD5NB XAG6 XVGA/XI6N XVGA/XI7N XVGA/XI8N
                       XVGA/XNB XVGA/XNR} gap=400}
        {mos vga_dp p {XVGA/XI1P XVGA/XD1PA XVGA/XD1PB XVGA/XI2P XVGA/XD2PA XVGA/XD2PB XVGA/XI3P XVGA/XD3PA XVGA/XD3PB
                       XVGA/XI4P XVGA/XD4PA XVGA/XD4PB XVGA/XI5P XVGA/XD5PA XVGA/XD5PB XVGA/XI6P XVGA/XI7P XVGA/XI8P} gap=400}
        {caps vga_ci {XVGA/XCIB XVGA/XCIA}}
        {res vga_ri {{XVGA/XRIB h} {XVGA/XRIA h}}}
        {res vga_rp {{XVGA/XRPR h}}}
        {mos vga_t1 n {XVGA/XPRN XVGA/XT1}}
        {pair vga_p1 n XVGA/XP1A XVGA/XP1B ABBdAAB}
        {iso vga_l1 {XVGA/XL1B XVGA/XL1A}}
        {mos vga_b1 p {XVGA/XB1B XVGA/XPBD XVGA/XB1A}}
        {res vga_rc {{XVGA/XRC2 h}}}
        {caps vga_c {XVGA/XC1A XVGA/XC1B}}
        {res vga_rb {{XVGA/XRB2A h} {XVGA/XRB2B h}}}
        {pair vga_n2 n XVGA/XN2A XVGA/XN2B ABBA}
        {res vga_rd {{XVGA/XRD2 h}}}
        {mos vga_t2 n {XVGA/XT2A XVGA/XT2B}}
        {res vga_rl2 {{XVGA/XRL2A h} {XVGA/XRL2B h}}}
        {caps drv_c {XDRV/XCCB XDRV/XCCB2 XDRV/XCCA2 XDRV/XCCA}}
        {res drv_rs {{XDRV/XRSB h} {XDRV/XRSA h}}}
        {res drv_rg {{XDRV/XRGB h} {XDRV/XRGA h}}}
        {iso drv_f {XDRV/XFB XDRV/XFA}}
        {mos drv_cs n {XDRV/XCB XDRV/XNB XDRV/XCA}}
        {res drv_rt {{XDRV/XRB1 v} {XDRV/XRB2 v} {XDRV/XRB3 v} {XDRV/XRB4 v} {XDRV/XRB5 v} {XDRV/XRB6 v} {XDRV/XRB7 v}
                     {XDRV/XRA7 v} {XDRV/XRA6 v} {XDRV/XRA5 v} {XDRV/XRA4 v} {XDRV/XRA3 v} {XDRV/XRA2 v} {XDRV/XRA1 v}}}
        {diodes esd_out_n n {XDNOA XDNOB}}
        {diodes esd_out_p p {XDPOA XDPOB}}
    }
}

# Router settings tried (floorplan.tcl variants): one, the core's first
proc ::lay::fp::rx::variants {} { return {{300 1}} }

# The chain's signal path, P/M pairs: photodiode pins, core outputs, VGA
# outputs, driver outputs
proc ::lay::fp::rx::signals {} { return {INP INM cop com vop vom OUTP OUTM} }

proc ::lay::fp::rx::route_order {} {
    return [concat [signals] {VSS VDD B1 B2 B3 B4 G1 G2 G3 G4 G5 G6}]
}

# Nets drawn wide once routed (route.tcl widen: metal3 straps and metal4
# tracks up to 3 um wide, via arrays), each in series with a low
# impedance: the driver's output path, follower sources (fa, fb) to the
# back-termination (17 Ohm) to the pins (the 50 Ohm loads), and the VGA's
# stage-2 sources (t2a, t2b), in series with its 102 Ohm degeneration XRD2.
# At minimum width they added up to 26 Ohm to each output (S22 -11.5 dB
# against -27.6 dB on the schematic) and 61 Ohm to XRD2 (drtia pex -block
# rx; the R+C gain 3.6 dB under the schematic's at 1111:011111, 2.3 dB of
# it the output path, 0.8 dB t2a/t2b).
proc ::lay::fp::rx::wide {} { return {OUTP OUTM XDRV/fa XDRV/fb XVGA/t2a XVGA/t2b} }

# Pins at the block edge: the photodiode pins on the sides (INP left as
# the core's), the 50 Ohm outputs on the top edge right above the driver's
# back-termination (P right, M left, as the core's outputs; on a side edge
# they needed 85 um of wire each, 12 Ohm at minimum width, in series with
# the 17 Ohm), the core's code at the bottom under the core, the VGA's
# code on the sides, supply straps down each side edge.
proc ::lay::fp::rx::pins {} {
    return {
        {VSS - inout ground}
        {VDD - inout power}
        {INP l input signal}
        {INM r input signal}
        {OUTM t output signal}
        {OUTP t output signal}
        {B1 b input signal}
        {B2 b input signal}
        {B3 b input signal}
        {B4 b input signal}
        {G1 l input signal}
        {G2 l input signal}
        {G3 l input signal}
        {G4 r input signal}
        {G5 r input signal}
        {G6 r input signal}
    }
}

# The receiver's ports in order (floorplan.tcl port_order)
proc ::lay::fp::rx::port_order {} {
    return {VDD VSS INP INM OUTP OUTM B1 B2 B3 B4 G1 G2 G3 G4 G5 G6}
}

# Devices of the flattened schematic that the plan draws: those of rows
proc ::lay::fp::rx::devices {} {
    set out {}
    foreach spec [plan] {
        switch -- [lindex $spec 0] {
            caps - iso { lappend out {*}[lindex $spec 2] }
            mos - diodes { lappend out {*}[lindex $spec 3] }
            res { foreach it [lindex $spec 2] { lappend out [lindex $it 0] } }
            pair { lappend out [lindex $spec 3] [lindex $spec 4] }
        }
    }
    return $out
}
