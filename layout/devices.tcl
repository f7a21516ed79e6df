# drtia layout: generators of the device kinds the receiver needs beyond the
# core's MOS, resistor and array generators (geom.tcl): MiM capacitors,
# junction diodes (ESD), and the isolated p-well (deep n-well) of a MOS row
# whose body is not VSS. One procedure per device kind, parameters in a
# dict, sizes in Magic internal units (iu, 5 nm). Plain Tcl: blocks as in
# geom.tcl; besides shapes/terms/marks a block may carry
#   keep {{layer x1 y1 x2 y2 net} ...}  metal3/metal4 the router must keep
#        clear of (layer metal3: its risers, metal4: its tracks); net is the
#        owner ("" for none): the router treats the area as that net's wire.
namespace eval ::lay {
    # capm.11: MiM cap to unrelated metal3 1.34 um; capm.3: metal3 surrounds
    # the cap by 0.14 um; capm.4: the cap surrounds its contact by 0.08 um
    variable mim_sp 268
    variable mim_m3 28
}

proc ::lay::keep {bvar layer x1 y1 x2 y2 net} {
    upvar 1 $bvar b
    dict lappend b keep [list $layer $x1 $y1 $x2 $y2 $net]
}

# ---------------------------------------------------------------- MiM cap
# sky130_fd_pr__cap_mim_m3_1: the cap (mimcap, w x l) on a metal3 bottom
# plate, its contact (mimcapcontact) to a metal4 top plate. The top plate
# (terminal c1, first in the netlist) leaves upward: a metal4 tab, via3 to
# a metal3 stub beyond the 1.34 um clearance, via2 to a metal2 bar above;
# the bottom plate (c2) leaves downward: a metal3 tab, via2 to a metal2 bar
# below. The bars are the router's terminals; the plates and the clearance
# are kept free of its risers (metal3) and tracks (metal4).
# p: w l (iu), name, nets {c1 .. c2 ..}
proc ::lay::mimcap {p} {
    variable mim_sp
    variable mim_m3
    set w [dict get $p w]
    set l [dict get $p l]
    set name [dict get $p name]
    set nets [dict get $p nets]
    set top [dict get $nets c1]
    set bot [dict get $nets c2]
    if {$w < 200 || $l < 200} { error "$name: MiM cap below 1 um" }
    set b [block]
    set e $mim_m3
    rect b mimcap 0 0 $w $l
    rect b metal3 -$e -$e [expr {$w + $e}] [expr {$l + $e}]
    rect b mimcapcontact 40 40 [expr {$w - 40}] [expr {$l - 40}]
    rect b metal4 20 20 [expr {$w - 20}] [expr {$l - 20}]
    set cx [expr {($w / 2 / 10) * 10}]
    # top plate out: metal4 tab, via3 at y4, metal3 stub up to the bar at yb
    set y4 [expr {$l + $mim_sp + 60}]
    set yb [expr {$y4 + 200}]
    rect b metal4 [expr {$cx - 100}] [expr {$l - 40}] [expr {$cx + 100}] [expr {$y4 + 33}]
    rect b via3 [expr {$cx - 32}] [expr {$y4 - 32}] [expr {$cx + 32}] [expr {$y4 + 32}]
    rect b metal3 [expr {$cx - 42}] [expr {$y4 - 42}] [expr {$cx + 42}] [expr {$yb + 42}]
    rect b via2 [expr {$cx - 28}] [expr {$yb - 28}] [expr {$cx + 28}] [expr {$yb + 28}]
    rect b metal2 0 [expr {$yb - 40}] $w [expr {$yb + 40}]
    term b $top 0 [expr {$yb - 40}] $w [expr {$yb + 40}] "$name:c1"
    # bottom plate out: metal3 tab down to the bar at yd
    set yd [expr {-$mim_sp - 100}]
    rect b metal3 [expr {$cx - 100}] [expr {$yd - 42}] [expr {$cx + 100}] 0
    rect b via2 [expr {$cx - 28}] [expr {$yd - 28}] [expr {$cx + 28}] [expr {$yd + 28}]
    rect b metal2 0 [expr {$yd - 40}] $w [expr {$yd + 40}]
    term b $bot 0 [expr {$yd - 40}] $w [expr {$yd + 40}] "$name:c2"
    # router keep-outs: the clearance of the cap on metal3, the plates and
    # the tab on metal4, the stubs as their nets' wire
    keep b metal3 -$mim_sp -$mim_sp [expr {$w + $mim_sp}] [expr {$l + $mim_sp}] ""
    keep b metal3 [expr {$cx - 100}] [expr {$yd - 42}] [expr {$cx + 100}] -$mim_sp $bot
    keep b metal3 [expr {$cx - 42}] [expr {$l + $mim_sp}] [expr {$cx + 42}] [expr {$yb + 42}] $top
    keep b metal4 0 0 $w [expr {$y4 + 33}] $top
    # and a metal4 spacing (0.3 um, met4.2) above the tab for every net,
    # its own too: a track of the top plate's net that stops short of the
    # tab is as close as another net's
    keep b metal4 0 [expr {$y4 + 33}] $w [expr {$y4 + 93}] ""
    mark b cap $name 0 0 $w $l [list w $w l $l]
    dict set b bbox [list -$mim_sp [expr {$yd - 40}] [expr {$w + $mim_sp}] [expr {$yb + 40}]]
    return $b
}

# ---------------------------------------------------------------- diode
# Junction diode of the kit: type n (sky130_fd_pr__diode_pw2nd_05v5, n+
# diffusion in the p substrate: anode the substrate, VSS) or p
# (sky130_fd_pr__diode_pd2nw_05v5, p+ diffusion in an n-well: cathode the
# well, VDD). The diffusion (w x l) is contacted over its whole length and
# brought to a metal2 bar on top, the terminal of the pin net (net); the
# other terminal is the tap ring of the row it stands in (mosrow).
# p: type n|p, w l (iu), name, net
proc ::lay::diode {p} {
    set type [dict get $p type]
    set w [dict get $p w]
    set l [dict get $p l]
    set name [dict get $p name]
    set net [dict get $p net]
    if {$l < 200} { error "$name: diode narrower than 1 um" }
    set b [block]
    set d [expr {$type eq "n" ? "ndiode" : "pdiode"}]
    rect b $d 0 0 $w $l
    rect b ${d}c 40 40 [expr {$w - 40}] [expr {$l - 40}]
    rect b locali 24 24 [expr {$w - 24}] [expr {$l - 24}]
    rect b viali 50 50 [expr {$w - 50}] [expr {$l - 50}]
    rect b metal1 30 30 [expr {$w - 30}] [expr {$l - 30}]
    rect b via1 50 [expr {$l - 150}] [expr {$w - 50}] [expr {$l - 50}]
    rect b metal2 0 [expr {$l - 170}] $w [expr {$l - 30}]
    term b $net 0 [expr {$l - 170}] $w [expr {$l - 30}] "$name:[expr {$type eq "n" ? "k" : "a"}]"
    mark b diode $name 0 0 $w $l [list type $type w $w l $l]
    dict set b bbox [list 0 0 $w $l]
    return $b
}

# ---------------------------------------------------------------- isolated row
# A NMOS row whose body is its own net (a source follower's source): the
# row's p-tap ring on that net, inside a deep n-well, closed by an n-well
# ring on VDD that overlaps the deep n-well's edge (nwell.5a: 0.4 um
# outside, 1.03 um inside) with an n-tap in it (bars on VDD top and
# bottom). p: blocks, name, body, vdd
proc ::lay::isorow {p} {
    set s [mosrow [dict create type n blocks [dict get $p blocks] name [dict get $p name] \
        vdd [dict get $p vdd] vss [dict get $p body]]]
    lassign [bbox_of $s] x1 y1 x2 y2
    # n-tap ring around the p-tap ring, its n-well an annulus
    set m 150
    set r [ring [dict create kind ntap w [expr {$x2 - $x1}] h [expr {$y2 - $y1}] \
        net [dict get $p vdd] name [dict get $p name]_iso margin $m]]
    set shapes {}
    foreach sh [dict get $r shapes] { if {[lindex $sh 0] ne "nwell"} { lappend shapes $sh } }
    dict set r shapes $shapes
    set b [block]
    place b $s [expr {-$x1}] [expr {-$y1}]
    place b $r 0 0
    # tap strips of the n ring: outer edges at -(m+34) .. w+m+34 (ring)
    set w [expr {$x2 - $x1}]; set h [expr {$y2 - $y1}]
    set ox0 [expr {-$m - 34}]; set ox1 [expr {$w + $m + 34}]
    set oy0 [expr {-$m - 57}]; set oy1 [expr {$h + $m + 57}]
    # n-well annulus: 36 iu beyond the tap strips inward and outward plus
    # room for the deep n-well edge inside it
    set in 36
    set out 260
    set nx0 [expr {$ox0 - $out}]; set nx1 [expr {$ox1 + $out}]
    set ny0 [expr {$oy0 - $out}]; set ny1 [expr {$oy1 + $out}]
    set ix0 [expr {$ox0 + 34 + $in}]; set ix1 [expr {$ox1 - 34 - $in}]
    set iy0 [expr {$oy0 + 34 + $in}]; set iy1 [expr {$oy1 - 34 - $in}]
    rect b nwell $nx0 $ny0 $nx1 $iy0
    rect b nwell $nx0 $iy1 $nx1 $ny1
    rect b nwell $nx0 $iy0 $ix0 $iy1
    rect b nwell $ix1 $iy0 $nx1 $iy1
    # deep n-well: 0.4 um inside the annulus' outer edge
    rect b dnwell [expr {$nx0 + 80}] [expr {$ny0 + 80}] [expr {$nx1 - 80}] [expr {$ny1 - 80}]
    mark b iso [dict get $p name] $nx0 $ny0 $nx1 $ny1 [list body [dict get $p body]]
    dict set b bbox [bbox_of $b]
    return $b
}
