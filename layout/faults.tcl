# drtia layout: planted faults (plain Tcl). Each fault is a list of paint or
# erase edits on the top cell, computed from the layout info of the good
# layout; plant.tcl applies them in Magic to a copy under build/faults/.
#   id        what is planted                                  caught by
#   sw_short  array switch XFA/XS1: drain column bridged to source     lvs
#   sw_open   array switch XFA/XS1: drain vias removed (open)        lvs
#   sw_width  array switch XFA/XS2: fingers 0.3 um wider             lvs (property)
#   spacing   the source bar of XP0B widened toward the ring bar     drc
#   guard     the p-tap guard ring around stage 1 erased             layoutcheck
#   netshort  metal4 bridge between two signal nets' tracks          lvs
#   unit      one unit of the 14-unit string XS2/XRA 10 % short      lvs (units; Netgen passes)
#   contacts  stage-1 guard ring kept, every tap contact removed     layoutcheck (guard_contacts)
#   translate right-hand side stacks translated, not mirrored       layoutcheck (mirror)
#   track     one metal4 track of OUTP shifted 0.05 um along x       layoutcheck (route)
#   antenna   100 um of metal4 on the gates of code input B1         drc (Magic antennacheck)
#   floatmet  a metal1 square connected to nothing                   drc (KLayout floating_met)
# and on the receiver top (list_rx): rx_sw_width, rx_out_open, rx_spacing,
# rx_esd, rx_vga_well (the deep n-well of a VGA load erased: layoutcheck).
# Each entry: check, what is planted, and what of the check must fail
# (empty: any failure, for drc both Magic and KLayout).
namespace eval ::lay::flt {
    variable list {
        sw_short {lvs "array switch shorted (drain to source)"}
        sw_open  {lvs "array switch opened (drain vias removed)"}
        sw_width {lvs "array switch wrong width (+0.3 um/finger)" property}
        spacing  {drc "metal2 spacing cut to 0.11 um"}
        guard    {layoutcheck "stage-1 guard ring deleted"}
        netshort {lvs "two signal nets shorted (metal4 bridge)"}
        unit     {lvs "one unit of a 14-unit string 10 % short" units}
        contacts {layoutcheck "guard ring without its tap contacts" guard_contacts}
        translate {layoutcheck "right side stacks translated, not mirrored" mirror}
        track    {layoutcheck "one OUTP track shifted 0.05 um (OUTM's not)" "route OUTP/OUTM"}
        antenna  {drc "metal4 antenna on the gates of B1" antenna}
        floatmet {drc "floating metal1 square" floating}
    }
    # the receiver top drtia_rx (drtia layoutfaults -block rx)
    variable list_rx {
        rx_sw_width {lvs "VGA tap switch XVGA/XS3P wrong width (+0.3 um/finger)" property}
        rx_out_open {lvs "driver output OUTP opened at its back-termination"}
        rx_spacing  {drc "metal2 spacing cut to 0.11 um in the driver (XDRV/XCA)"}
        rx_esd      {layoutcheck "ESD diode XDNIA (INP to VSS) missing" "ESD clamp"}
        rx_vga_well {layoutcheck "deep n-well of the VGA load XVGA/XL1A erased (its p-well on the substrate)" "isolated p-well VGA load"}
    }
}

# A MOS device's diffusion (and gates) 60 iu = 0.3 um longer above every
# finger (the end-cap side)
proc ::lay::flt::widen {info dev type} {
    set m [mark $info mos $dev]
    lassign $m - - x1 y1 x2 y2 inf
    set l [dict get $inf l]
    set d 60
    # s: +1 end cap above the fingers, -1 below (row mirrored in y)
    set s [expr {[dict exists $inf flipped] ? -1 : 1}]
    set ye [expr {$s > 0 ? $y2 : $y1}]
    set out [list [list paint ${type}diff $x1 $ye $x2 [expr {$ye + $s * $d}]]]
    for {set g 0} {$g < [dict get $inf nf]} {incr g} {
        set gx [expr {$x1 + 62 + $g * ($l + 66)}]
        lappend out [list paint ${type}fet $gx $ye [expr {$gx + $l}] [expr {$ye + $s * $d}]]
        lappend out [list paint poly $gx [expr {$ye + $s * $d}] [expr {$gx + $l}] [expr {$ye + $s * ($d + 26)}]]
    }
    return $out
}

# The source bar of a MOS device widened down to 0.11 um from its row's
# ring bar (met2.2: 0.14)
proc ::lay::flt::spacing_cut {info dev ring} {
    set m [mark $info mos $dev]
    lassign $m - - x1 y1 x2 y2 inf
    set yb [expr {$y1 - [dict get $inf sbar]}]
    lassign [mark $info ring $ring] - - rx0 ry0
    set top [expr {$ry0 - 23 + 80}]
    return [list [list paint metal2 [expr {$x1 + 20}] [expr {$top + 22}] [expr {$x2 - 20}] $yb]]
}

proc ::lay::flt::mark {info kind name} {
    foreach m [dict get $info marks] {
        if {[lindex $m 0] eq $kind && [lindex $m 1] eq $name} { return $m }
    }
    error "layout info has no $kind mark $name"
}

# Column centres of a MOS mark (diffusion rect x1..x2, info l nf)
proc ::lay::flt::columns {m} {
    lassign $m - - x1 y1 x2 y2 inf
    set l [dict get $inf l]
    set nf [dict get $inf nf]
    set out [list [expr {$x1 + 29}]]
    for {set c 1} {$c <= $nf} {incr c} {
        lappend out [expr {$x1 + 62 + ($c - 1) * ($l + 66) + $l + 33}]
    }
    return $out
}

proc ::lay::flt::edits {info id} {
    switch -- $id {
        sw_short {
            # a metal1 bridge from source column 0 to drain column 1 half
            # way along the fingers
            set m [mark $info mos XFA/XS1]
            lassign $m - - x1 y1 x2 y2
            lassign [columns $m] c0 c1
            set yc [expr {($y1 + $y2) / 2}]
            return [list [list paint metal1 [expr {$c0 - 23}] [expr {$yc - 20}] [expr {$c1 + 23}] [expr {$yc + 20}]]]
        }
        sw_open {
            # every via1 between the drain columns and the drain bar removed
            set m [mark $info mos XFA/XS1]
            lassign $m - - x1 y1 x2 y2 inf
            # the drain bar: above the diffusion, below it in a row mirrored in y
            if {[dict exists $inf flipped]} {
                set yD [expr {$y1 - [dict get $inf dbar] - 80}]
            } else {
                set yD [expr {$y2 + [dict get $inf dbar]}]
            }
            return [list [list erase via1 [expr {$x1 - 60}] $yD [expr {$x2 + 60}] [expr {$yD + 80}]]]
        }
        sw_width { return [widen $info XFA/XS2 n] }
        spacing {
            # the source bar [yb, yb+80] sits above the ring's metal2 bar;
            # widened down to 0.11 um from it (met2.2: 0.14)
            return [spacing_cut $info XP0B core_p]
        }
        rx_sw_width { return [widen $info XVGA/XS3P n] }
        rx_spacing { return [spacing_cut $info XDRV/XCA drv_cs] }
        rx_out_open {
            # every via2 on the OUTP bars of the back-termination row (the
            # risers' and the via arrays of the wide net): its resistors'
            # OUTP ends cut from the pin
            set r [lsearch -inline -index 0 [dict get $info rows] drv_rt]
            lassign $r - ya yb
            set out {}
            foreach t [dict get $info terms] {
                lassign $t net x1 y1 x2 y2
                if {$net ne "OUTP" || $y1 < $ya || $y2 > $yb} { continue }
                lappend out [list erase via2 $x1 $y1 $x2 $y2]
            }
            if {![llength $out]} { error "no OUTP bar on the back-termination row" }
            return $out
        }
        rx_vga_well {
            # the deep n-well under the load's isolated row erased: its
            # p-well is the substrate (body VSS)
            lassign [mark $info iso XVGA_XL1A] - - x1 y1 x2 y2
            return [list [list erase dnwell $x1 $y1 $x2 $y2]]
        }
        rx_esd {
            # the diode's n+ diffusion and its contacts erased
            lassign [mark $info diode XDNIA] - - x1 y1 x2 y2
            return [list [list erase ndiodec $x1 $y1 $x2 $y2] [list erase ndiode $x1 $y1 $x2 $y2]]
        }
        guard {
            set m [mark $info ring s1]
            lassign $m - - x0 y0 x1 y1
            set out {}
            foreach r [list [list $x0 $y0 $x1 [expr {$y0 + 34}]] [list $x0 [expr {$y1 - 34}] $x1 $y1] \
                           [list $x0 $y0 [expr {$x0 + 34}] $y1] [list [expr {$x1 - 34}] $y0 $x1 $y1]] {
                lappend out [list erase psubdiffcont {*}$r] [list erase psubdiff {*}$r]
            }
            return $out
        }
        netshort {
            # two tracks of different signal nets in neighbouring slots that
            # overlap in x: a metal4 bridge between them
            set sig {}
            foreach t [dict get $info tracks] {
                lassign $t net k a b
                if {$net in {VDD VSS}} { continue }
                lappend sig $t
            }
            foreach t $sig {
                lassign $t n1 k1 a1 b1
                foreach u $sig {
                    lassign $u n2 k2 a2 b2
                    if {$n1 eq $n2 || $k2 != $k1 + 1} { continue }
                    set lo [expr {max($a1, $a2)}]
                    set hi [expr {min($b1, $b2)}]
                    if {$hi - $lo < 200} { continue }
                    set x [expr {($lo + $hi) / 2}]
                    return [list [list paint metal4 [expr {$x - 40}] [expr {$k1 * 140}] [expr {$x + 40}] [expr {$k2 * 140}] "$n1 $n2"]]
                }
            }
            error "no pair of neighbouring signal tracks to short"
        }
        unit {
            # the top head of unit XU1_0_6 (middle of the 14-unit string of
            # XS2/XRA) grown over 10 % of the unit's length
            lassign [mark $info res XS2/XRA/XU1_0_6] - - x1 y1 x2 y2 inf
            set d [expr {[dict get $inf l] / 10}]
            return [list [list paint xpolycontact $x1 [expr {$y2 - $d}] $x2 $y2]]
        }
        contacts {
            # every contact strip of the ring (as ring in geom.tcl draws
            # them) replaced by plain tap and local interconnect
            lassign [mark $info ring s1] - - x0 y0 x1 y1
            set out {}
            foreach r [list [list [expr {$x0 + 96}] $y0 [expr {$x1 - 96}] [expr {$y0 + 34}]] \
                            [list [expr {$x0 + 96}] [expr {$y1 - 34}] [expr {$x1 - 96}] $y1] \
                            [list $x0 [expr {$y0 + 96}] [expr {$x0 + 34}] [expr {$y1 - 96}]] \
                            [list [expr {$x1 - 34}] [expr {$y0 + 96}] $x1 [expr {$y1 - 96}]]] {
                lappend out [list erase psubdiffcont {*}$r] [list paint psubdiff {*}$r] [list paint locali {*}$r]
            }
            return $out
        }
        translate {
            # a generator fault: the layout is built again with the right
            # stacks translated copies of the left ones (floorplan.tcl)
            return {{build translate}}
        }
        track {
            # the longest metal4 track of OUTP outside the common-centroid
            # pairs moved one router grid step (10 iu = 0.05 um) to the
            # right: its right end grown, its left end cut back (clear of
            # the via3 at that end); OUTM's mirror image track stays
            set pw [lmap m [dict get $info marks] { expr {[lindex $m 0] eq "pair" ? [lrange $m 2 5] : [continue]} }]
            set best ""
            set tr [dict get $info tracks]
            foreach t $tr {
                lassign $t net k a b
                if {$net ne "OUTP"} { continue }
                set y [expr {$k * 140}]
                set in 0
                foreach w $pw {
                    lassign $w x1 y1 x2 y2
                    if {$y > $y1 && $y < $y2 && $b > $x1 && $a < $x2} { set in 1 }
                }
                # not one overlapping another of the net in its slot (the cut would open it)
                foreach u $tr {
                    lassign $u n2 k2 a2 b2
                    if {$u ne $t && $n2 eq $net && $k2 == $k && $a2 <= $b && $b2 >= $a} { set in 1 }
                }
                if {!$in && ($best eq "" || $b - $a > [lindex $best 3] - [lindex $best 2])} { set best $t }
            }
            if {$best eq ""} { error "no OUTP track outside the pairs" }
            lassign $best - k a b
            set y [expr {$k * 140}]
            return [list [list paint metal4 $b [expr {$y - 33}] [expr {$b + 10}] [expr {$y + 33}]] \
                         [list erase metal4 $a [expr {$y - 33}] [expr {$a + 10}] [expr {$y + 33}]]]
        }
        antenna {
            # 100 um of metal4 on B1 (gates of XI1N and XI1P only), below
            # the layout: from B1's pin at the bottom edge (or, in a layout
            # without edge pins, from its lowest track) down and along
            set pin [lsearch -inline -index 0 [expr {[dict exists $info pins] ? [dict get $info pins] : {}}] B1]
            if {$pin ne "" && [lindex $pin 1] eq "metal4"} {
                lassign $pin - - a y
            } else {
                set t [lindex [lsort -integer -index 1 [lsearch -all -inline -index 0 [dict get $info tracks] B1]] 0]
                lassign $t - k a b
                set y [expr {$k * 140 - 33}]
            }
            set lo [expr {min($y, 0) - 660}]
            return [list [list paint metal4 $a $lo [expr {$a + 60}] $y] [list paint metal4 $a $lo [expr {$a + 20000}] [expr {$lo + 60}]]]
        }
        floatmet {
            # a 1 um metal1 square below the layout, touching nothing
            return {{paint metal1 0 -2000 200 -1800}}
        }
        default { error "unknown fault $id" }
    }
}
