# drtia layout: geometry generators (plain Tcl; Magic only paints the result).
# All coordinates are Magic internal units (iu): 1 iu = 5 nm (sky130A magscale 1 2).
#
# A block is a dict:
#   shapes {{layer x1 y1 x2 y2} ...}   Magic layer names
#   terms  {{net x1 y1 x2 y2 who} ...} metal2 bars the router may land on
#   marks  {{kind name x1 y1 x2 y2 info} ...} what the layout check reads
#   insts  {{cell x y mirror} ...}     subcell instances (MOS dummies)
#   bbox   {x1 y1 x2 y2}
# Generators draw; nothing here checks (see check.tcl).
namespace eval ::lay {
    variable cells [dict create]   ;# subcell name -> block (drawn once)
    variable mos_gs 100            ;# gap between the source and gate bars (iu)
    variable mos_dm1 100            ;# drain metal1 length along the finger (iu)
    variable arail_pitch 180        ;# pitch of the metal2 rails beside an array (iu)
    variable arail_gap0 200           ;# extra room between the first rail and the others
    variable mos_dcf 0.5            ;# drain contacts: top fraction of the finger
    variable row_gap 200             ;# between devices in a MOS row (iu)
    variable ring_margin 60         ;# tap ring to device bars (iu; metal2 0.3 um apart)
    variable dummy_prefix drtia_dummy ;# cell names of the MOS dummies (build.tcl)
}

proc ::lay::block {} {
    return [dict create shapes {} terms {} marks {} insts {} bbox {0 0 0 0}]
}

proc ::lay::rect {bvar layer x1 y1 x2 y2} {
    upvar 1 $bvar b
    if {$x2 < $x1} { lassign [list $x1 $x2] x2 x1 }
    if {$y2 < $y1} { lassign [list $y1 $y2] y2 y1 }
    dict lappend b shapes [list $layer $x1 $y1 $x2 $y2]
}

proc ::lay::term {bvar net x1 y1 x2 y2 who} {
    upvar 1 $bvar b
    dict lappend b terms [list $net $x1 $y1 $x2 $y2 $who]
}

proc ::lay::mark {bvar kind name x1 y1 x2 y2 {info {}}} {
    upvar 1 $bvar b
    dict lappend b marks [list $kind $name $x1 $y1 $x2 $y2 $info]
}

# Bounding box of everything drawn in a block
proc ::lay::bbox_of {b} {
    set x1 1e9; set y1 1e9; set x2 -1e9; set y2 -1e9
    foreach s [dict get $b shapes] {
        lassign $s - a c d e
        if {$a < $x1} { set x1 $a }
        if {$c < $y1} { set y1 $c }
        if {$d > $x2} { set x2 $d }
        if {$e > $y2} { set y2 $e }
    }
    foreach i [dict get $b insts] {
        lassign $i cell x y m
        lassign [dict get $::lay::cells $cell bbox] a c d e
        if {$m} { lassign [list [expr {-$d}] [expr {-$a}]] a d }
        set a [expr {$a + $x}]; set d [expr {$d + $x}]
        set c [expr {$c + $y}]; set e [expr {$e + $y}]
        if {$a < $x1} { set x1 $a }
        if {$c < $y1} { set y1 $c }
        if {$d > $x2} { set x2 $d }
        if {$e > $y2} { set y2 $e }
    }
    return [list [expr {int($x1)}] [expr {int($y1)}] [expr {int($x2)}] [expr {int($y2)}]]
}

# Transform a rect list element: mirror in x (about x=0) then translate.
proc ::lay::xf_rect {r dx dy m} {
    lassign $r x1 y1 x2 y2
    if {$m} { lassign [list [expr {-$x2}] [expr {-$x1}]] x1 x2 }
    return [list [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]]
}

# Place block $c into block variable $bvar at (dx, dy), optionally mirrored.
proc ::lay::place {bvar c dx dy {m 0}} {
    upvar 1 $bvar b
    foreach s [dict get $c shapes] {
        dict lappend b shapes [list [lindex $s 0] {*}[xf_rect [lrange $s 1 4] $dx $dy $m]]
    }
    foreach t [dict get $c terms] {
        dict lappend b terms [list [lindex $t 0] {*}[xf_rect [lrange $t 1 4] $dx $dy $m] [lindex $t 5]]
    }
    foreach k [dict get $c marks] {
        dict lappend b marks [list [lindex $k 0] [lindex $k 1] {*}[xf_rect [lrange $k 2 5] $dx $dy $m] [lindex $k 6]]
    }
    foreach i [dict get $c insts] {
        lassign $i cell x y mm
        if {$m} { set x [expr {-$x}]; set mm [expr {!$mm}] }
        dict lappend b insts [list $cell [expr {$x + $dx}] [expr {$y + $dy}] $mm {*}[lrange $i 4 end]]
    }
    # router keep-outs (devices.tcl)
    if {[dict exists $c keep]} {
        foreach k [dict get $c keep] {
            dict lappend b keep [list [lindex $k 0] {*}[xf_rect [lrange $k 1 4] $dx $dy $m] [lindex $k 5]]
        }
    }
}

# Mirror a block in y (y -> -y). Blocks with subcell instances are not
# flipped (their cells would need a vertical mirror too).
proc ::lay::flipy {c} {
    if {[llength [dict get $c insts]]} { error "flipy: block has subcell instances" }
    set out [block]
    foreach s [dict get $c shapes] {
        lassign $s l x1 y1 x2 y2
        dict lappend out shapes [list $l $x1 [expr {-$y2}] $x2 [expr {-$y1}]]
    }
    foreach t [dict get $c terms] {
        lassign $t n x1 y1 x2 y2 w
        dict lappend out terms [list $n $x1 [expr {-$y2}] $x2 [expr {-$y1}] $w]
    }
    foreach k [dict get $c marks] {
        lassign $k kind name x1 y1 x2 y2 info
        if {$kind eq "mos"} { dict set info flipped 1 }
        dict lappend out marks [list $kind $name $x1 [expr {-$y2}] $x2 [expr {-$y1}] $info]
    }
    if {[dict exists $c keep]} {
        foreach k [dict get $c keep] {
            lassign $k l x1 y1 x2 y2 n
            dict lappend out keep [list $l $x1 [expr {-$y2}] $x2 [expr {-$y1}] $n]
        }
    }
    dict set out bbox [bbox_of $out]
    return $out
}

# Swap x and y of every shape (a vertical drawing turned horizontal).
proc ::lay::transpose {c} {
    set out [block]
    foreach key {shapes terms} {
        foreach s [dict get $c $key] {
            if {$key eq "shapes"} {
                lassign $s l x1 y1 x2 y2
                dict lappend out shapes [list $l $y1 $x1 $y2 $x2]
            } else {
                lassign $s n x1 y1 x2 y2 w
                dict lappend out terms [list $n $y1 $x1 $y2 $x2 $w]
            }
        }
    }
    foreach k [dict get $c marks] {
        lassign $k kind name x1 y1 x2 y2 info
        dict lappend out marks [list $kind $name $y1 $x1 $y2 $x2 $info]
    }
    dict set out bbox [bbox_of $out]
    return $out
}

# ---------------------------------------------------------------- MOS
# One multi-finger MOSFET, fingers vertical, diffusion contacts in every
# column. From the bottom up: the source bar (metal2), the gate bar (metal2),
# the poly bar joining the gates (with a local-interconnect strap), the
# fingers, the drain bar (metal2). Sources (even columns) are strapped down
# to the S bar on metal1, the gate reaches the G bar through metal1 pads
# under the drain columns, drains (odd columns) go up to the D bar. The gate
# bar sits on the source side: gate-source instead of gate-drain (Miller)
# wiring capacitance, and nothing crosses the drain's way out.
# Drain columns carry metal1 only along their top mos_dm1 (the local
# interconnect column collects the current below): less drain-source
# coupling. For switches, whose series resistance counts, dm1 is set to the
# full finger (p dm1).
# p: type n|p, wf (finger width, iu), l (iu), nf, nets {d .. g .. s ..}, name,
#    optional dm1
proc ::lay::mos {p} {
    variable mos_dm1
    set type [dict get $p type]
    set wf [dict get $p wf]
    set l [dict get $p l]
    set nf [dict get $p nf]
    set name [dict get $p name]
    set nets [dict get $p nets]
    if {$wf < 84} { error "$name: finger width [expr {$wf / 200.0}] um below 0.42 um" }
    set diff [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set gate [expr {$type eq "n" ? "nfet" : "pfet"}]
    set dc [expr {$type eq "n" ? "ndiffc" : "pdiffc"}]
    set b [block]
    set pitch [expr {$l + 66}]
    set xe [expr {124 + $nf * $l + ($nf - 1) * 66}]
    lassign [mos_ys $wf] yG0 yd0 yd1 yD0 yD1
    set dm1 [expr {[dict exists $p dm1] ? [dict get $p dm1] : $mos_dm1}]
    set ydm [expr {max($yd0, $yd1 - $dm1)}]
    # drain contacts along the top fraction mos_dcf of the finger (all of
    # it when dm1 asks for the full finger)
    variable mos_dcf
    set ydc [expr {$dm1 >= $wf ? $yd0 : max($yd0, $yd1 - max(int($wf * $mos_dcf), 200))}]
    set ydm [expr {max($ydm, $ydc)}]
    # diffusion and gates
    set x 0
    for {set g 0} {$g < $nf} {incr g} {
        set gx [expr {62 + $g * $pitch}]
        rect b $diff $x $yd0 $gx $yd1
        rect b $gate $gx $yd0 [expr {$gx + $l}] $yd1
        rect b poly $gx [expr {$yd0 - 34}] [expr {$gx + $l}] $yd0
        rect b poly $gx $yd1 [expr {$gx + $l}] [expr {$yd1 + 26}]
        set x [expr {$gx + $l}]
    }
    rect b $diff $x $yd0 $xe $yd1
    # poly bar below the fingers
    set xg0 62
    set xg1 [expr {62 + ($nf - 1) * $pitch + $l}]
    if {$xg1 - $xg0 < 66} {
        set c [expr {($xg0 + $xg1) / 2}]
        set xg0 [expr {$c - 33}]
        set xg1 [expr {$c + 33}]
    }
    rect b poly $xg0 [expr {$yd0 - 100}] $xg1 [expr {$yd0 - 34}]
    rect b polycont [expr {$xg0 + 16}] [expr {$yd0 - 84}] [expr {$xg1 - 16}] [expr {$yd0 - 50}]
    rect b locali 12 [expr {$yd0 - 84}] [expr {$xe - 12}] [expr {$yd0 - 50}]
    # gate contacts: on every drain column, or (gstep > 1) on every
    # gstep-th, spread evenly; the poly bar and its strap join the rest
    set nd [expr {($nf + 1) / 2}]
    set gstep [expr {[dict exists $p gstep] ? [dict get $p gstep] : 1}]
    set np [expr {max(1, $nd / $gstep)}]
    # placed symmetrically about the device's centre
    if {$nd % 2 == 0 && $np % 2 == 1 && $np < $nd} { incr np }
    set gpads {}
    for {set i 0} {$i < ($np + 1) / 2} {incr i} {
        set j [expr {int(($i + 0.5) * $nd / $np)}]
        lappend gpads $j [expr {$nd - 1 - $j}]
    }
    set gpads [lsort -integer -unique $gpads]
    set gxs {}
    # columns
    for {set c 0} {$c <= $nf} {incr c} {
        if {$c == 0} { set cx 29 } else { set cx [expr {62 + ($c - 1) * $pitch + $l + 33}] }
        if {$c == $nf} { set cx [expr {$xe - 29}] }
        # drain columns of long fingers: contacts on the upper part only
        set yc0 [expr {$c % 2 == 1 && $ydc > $yd0 ? $ydc : $yd0}]
        rect b $dc [expr {$cx - 17}] [expr {$yc0 + 12}] [expr {$cx + 17}] [expr {$yd1 - 12}]
        rect b locali [expr {$cx - 17}] [expr {$yc0 - 4}] [expr {$cx + 17}] [expr {$yd1 + 4}]
        if {$c % 2 == 0} {
            # source column: strap down to the S bar (crossing the G bar)
            rect b viali [expr {$cx - 17}] [expr {$yd0 + 12}] [expr {$cx + 17}] [expr {$yd1 - 12}]
            rect b metal1 [expr {$cx - 23}] 4 [expr {$cx + 23}] $yd1
            rect b metal1 [expr {$cx - 36}] 4 [expr {$cx + 36}] 76
            rect b via1 [expr {$cx - 26}] 14 [expr {$cx + 26}] 66
        } else {
            # drain column: up to the D bar
            rect b viali [expr {$cx - 17}] [expr {$ydm + 12}] [expr {$cx + 17}] [expr {$yd1 - 12}]
            rect b metal1 [expr {$cx - 23}] $ydm [expr {$cx + 23}] [expr {$yD1 - 4}]
            rect b metal1 [expr {$cx - 36}] [expr {$yD0 + 4}] [expr {$cx + 36}] [expr {$yD1 - 4}]
            rect b via1 [expr {$cx - 26}] [expr {$yD0 + 14}] [expr {$cx + 26}] [expr {$yD0 + 66}]
            # gate contact below it: mcon on the strap, via1 to the G bar
            # right above (no metal1 run beside the source straps); with
            # gstep > 1 only on some drain columns
            if {[lsearch -exact -integer $gpads [expr {($c - 1) / 2}]] >= 0} {
                rect b viali [expr {$cx - 17}] [expr {$yd0 - 84}] [expr {$cx + 17}] [expr {$yd0 - 50}]
                rect b metal1 [expr {$cx - 36}] [expr {$yG0 + 4}] [expr {$cx + 36}] [expr {$yG0 + 76}]
                rect b via1 [expr {$cx - 26}] [expr {$yG0 + 14}] [expr {$cx + 26}] [expr {$yG0 + 66}]
                lappend gxs $cx
            }
        }
    }
    # bars at least 3 um long so three risers fit side by side
    set bx0 -10
    set bx1 [expr {$xe + 10}]
    if {$bx1 - $bx0 < 600} {
        set bx0 [expr {$xe / 2 - 300}]
        set bx1 [expr {$bx0 + 600}]
    }
    rect b metal2 $bx0 0 $bx1 80
    # the G bar: the device's width, or only over its contacts (gstep > 1)
    set gx0 $bx0
    set gx1 $bx1
    if {$gstep > 1} {
        set gx0 [expr {max($bx0, [tcl::mathfunc::min {*}$gxs] - 50)}]
        set gx1 [expr {min($bx1, [tcl::mathfunc::max {*}$gxs] + 50)}]
        if {$gx1 - $gx0 < 600} {
            set c [expr {($gx0 + $gx1) / 2}]
            set gx0 [expr {max($bx0, $c - 300)}]
            set gx1 [expr {$gx0 + 600}]
        }
    }
    rect b metal2 $gx0 $yG0 $gx1 [expr {$yG0 + 80}]
    rect b metal2 $bx0 $yD0 $bx1 $yD1
    if {[dict exists $nets s]} { term b [dict get $nets s] $bx0 0 $bx1 80 "$name:s" }
    if {[dict exists $nets g]} { term b [dict get $nets g] $gx0 $yG0 $gx1 [expr {$yG0 + 80}] "$name:g" }
    if {[dict exists $nets d]} { term b [dict get $nets d] $bx0 $yD0 $bx1 $yD1 "$name:d" }
    # the mark: the diffusion; info: where the bars are, relative to it
    # (sbar, gbar below its bottom, dbar above its top), for the edit scripts
    # of tests/faults/
    mark b mos $name 0 $yd0 $xe $yd1 [list type $type wf $wf l $l nf $nf \
        sbar $yd0 gbar [expr {$yd0 - $yG0}] dbar [expr {$yD0 - $yd1}] dm1 [expr {$yd1 - $ydm}]]
    dict set b bbox [list $bx0 0 $bx1 $yD1]
    dict set b info [dict create yd0 $yd0 yd1 $yd1 xe $xe pitch $pitch]
    return $b
}

# y of a MOS block of finger width wf: {gate bar, diffusion bottom,
# diffusion top, drain bar bottom, drain bar top}. The S bar is at 0..80.
proc ::lay::mos_ys {wf} {
    variable mos_gs
    set yG0 [expr {80 + $mos_gs}]
    set yd0 [expr {$yG0 + 110}]
    set yd1 [expr {$yd0 + $wf}]
    set yD0 [expr {$yd1 + 64}]
    return [list $yG0 $yd0 $yd1 $yD0 [expr {$yD0 + 80}]]
}

proc ::lay::mos_top {wf} { return [lindex [mos_ys $wf] 4] }

# MOS dummy: a MOS with source, gate and drain tied together on metal2 at
# its left end; the single terminal is the drain bar. Drawn once per size as
# a subcell so Netgen can ignore the class (see lvs.tcl).
proc ::lay::mos_dummy_cell {type wf l nf net} {
    variable cells
    set cell [format "%s_%s_w%d_l%d_nf%d" $::lay::dummy_prefix $type $wf $l $nf]
    if {![dict exists $cells $cell]} {
        set b [mos [dict create type $type wf $wf l $l nf $nf name $cell nets {}]]
        set yt [mos_top $wf]
        rect b metal2 -10 0 20 $yt
        if {$type eq "p"} {
            # its own well, so the cell extracts on its own (it overlaps the
            # row's nwell in the parent)
            set xe [expr {124 + $nf * $l + ($nf - 1) * 66}]
            lassign [mos_ys $wf] - yd0 yd1
            rect b nwell -36 [expr {$yd0 - 36}] [expr {$xe + 36}] [expr {$yd1 + 36}]
        }
        dict set b terms {}
        dict set b marks {}
        dict set b label [list VDD metal2 -10 [expr {$yt - 80}] 20 $yt]
        dict set b bbox [bbox_of $b]
        dict set cells $cell $b
    }
    set b [block]
    set c [dict get $cells $cell]
    lassign [dict get $c bbox] x1 y1 x2 y2
    dict lappend b insts [list $cell 0 0 0]
    set yt [mos_top $wf]
    term b $net -10 [expr {$yt - 80}] [expr {$x2 - 0}] $yt "$cell:d"
    lassign [mos_ys $wf] - yd0 yd1
    mark b dummy $cell 0 $yd0 [expr {$x2 - 10}] $yd1 [list type $type wf $wf l $l nf $nf]
    dict set b bbox [list $x1 $y1 $x2 $y2]
    return $b
}

# ---------------------------------------------------------------- resistor
# Unit res_high_po: body (ppolyres) between two contact heads (xpolycontact),
# metal1 on each head. The extracted l is the body length + 0.16 um (kit rule
# as measured on the kit generator). bars: put a metal2 bar on each head.
# p: wr (iu), l (iu), name, nets {p .. n ..} (bottom, top), bars 0|1
proc ::lay::resunit {p} {
    set wr [dict get $p wr]
    set lb [expr {[dict get $p l] - 32}]
    set name [dict get $p name]
    if {$lb < 68} { error "$name: resistor body too short" }
    set b [block]
    set h 432
    set top [expr {2 * $h + $lb}]
    rect b xpolycontact 0 0 $wr $h
    rect b ppolyres 0 $h $wr [expr {$h + $lb}]
    rect b xpolycontact 0 [expr {$h + $lb}] $wr $top
    foreach y0 [list 0 [expr {$h + $lb}]] {
        rect b viali 16 [expr {$y0 + 17}] [expr {$wr - 16}] [expr {$y0 + $h - 17}]
        rect b metal1 10 [expr {$y0 + 5}] [expr {$wr - 10}] [expr {$y0 + $h - 5}]
    }
    if {[dict exists $p bars] && [dict get $p bars]} {
        set nets [dict get $p nets]
        rect b via1 20 44 [expr {$wr - 20}] 96
        rect b metal2 10 30 [expr {$wr - 10}] 110
        term b [dict get $nets p] 10 30 [expr {$wr - 10}] 110 "$name:p"
        rect b via1 20 [expr {$top - 96}] [expr {$wr - 20}] [expr {$top - 44}]
        rect b metal2 10 [expr {$top - 110}] [expr {$wr - 10}] [expr {$top - 30}]
        term b [dict get $nets n] 10 [expr {$top - 110}] [expr {$wr - 10}] [expr {$top - 30}] "$name:n"
    }
    mark b res $name 0 $h $wr [expr {$h + $lb}] [list wr $wr l [dict get $p l]]
    dict set b bbox [list 0 0 $wr $top]
    dict set b heads [list [list 0 0 $wr $h] [list 0 [expr {$h + $lb}] $wr $top]]
    return $b
}

# ---------------------------------------------------------------- rows
# Blocks side by side (bottoms aligned at y=0) starting at x=0; gap in iu.
proc ::lay::strip {blocks gap} {
    set b [block]
    set x 0
    set h 0
    foreach c $blocks {
        lassign [dict get $c bbox] x1 y1 x2 y2
        place b $c [expr {$x - $x1}] [expr {-$y1}]
        set x [expr {$x + ($x2 - $x1) + $gap}]
        if {$y2 - $y1 > $h} { set h [expr {$y2 - $y1}] }
    }
    dict set b bbox [list 0 0 [expr {$x - $gap}] $h]
    return $b
}

# Tap ring around a rectangle of content [0,0,w,h]: contact strips on the
# four sides (psubdiffcont for a p-tap ring on the substrate, nsubdiffcont in
# an nwell), local interconnect on all, and on the bottom and top sides a
# metal1/metal2 bar the router lands on. Returns a block.
# p: kind ptap|ntap, w, h, net, name, margin (iu between content and ring)
proc ::lay::ring {p} {
    set kind [dict get $p kind]
    set w [dict get $p w]
    set h [dict get $p h]
    set net [dict get $p net]
    set name [dict get $p name]
    set m [dict get $p margin]
    set ct [expr {$kind eq "ptap" ? "psubdiffcont" : "nsubdiffcont"}]
    set td [expr {$kind eq "ptap" ? "psubdiff" : "nsubdiff"}]
    set b [block]
    # outer edges of the metal bars and of the tap strips
    set x0 [expr {-$m - 34}]
    set x1 [expr {$w + $m + 34}]
    set yb [expr {-$m - 80}]
    set yt [expr {$h + $m + 80}]
    set y0 [expr {$yb + 23}]
    set y1 [expr {$yt - 23}]
    # plain tap diffusion all round (34 iu wide), contacts on the straight
    # parts only (tap must extend 0.12 um beyond a contact, licon.7)
    set sides [list [list $x0 $y0 $x1 [expr {$y0 + 34}]] [list $x0 [expr {$y1 - 34}] $x1 $y1] \
                   [list $x0 $y0 [expr {$x0 + 34}] $y1] [list [expr {$x1 - 34}] $y0 $x1 $y1]]
    foreach r $sides { rect b $td {*}$r }
    rect b $ct [expr {$x0 + 96}] $y0 [expr {$x1 - 96}] [expr {$y0 + 34}]
    rect b $ct [expr {$x0 + 96}] [expr {$y1 - 34}] [expr {$x1 - 96}] $y1
    rect b $ct $x0 [expr {$y0 + 96}] [expr {$x0 + 34}] [expr {$y1 - 96}]
    rect b $ct [expr {$x1 - 34}] [expr {$y0 + 96}] $x1 [expr {$y1 - 96}]
    foreach r $sides { rect b locali {*}$r }
    # bottom and top: metal1/metal2 bar over the strip for the router
    foreach {ya} [list $yb [expr {$yt - 80}]] {
        rect b viali [expr {$x0 + 110}] [expr {$ya + 23}] [expr {$x1 - 110}] [expr {$ya + 57}]
        rect b metal1 $x0 $ya $x1 [expr {$ya + 80}]
        rect b via1 [expr {$x0 + 110}] [expr {$ya + 14}] [expr {$x1 - 110}] [expr {$ya + 66}]
        rect b metal2 $x0 $ya $x1 [expr {$ya + 80}]
        term b $net $x0 $ya $x1 [expr {$ya + 80}] "$name:ring"
    }
    if {$kind eq "ntap"} {
        rect b nwell [expr {$x0 - 36}] [expr {$y0 - 36}] [expr {$x1 + 36}] [expr {$y1 + 36}]
    }
    mark b ring $name $x0 $y0 $x1 $y1 [list kind $kind width 34 net $net]
    dict set b bbox [bbox_of $b]
    return $b
}

# Bars of one net at the same height, at most maxgap apart, joined into one
# (one metal2 rectangle over the whole joined bar, one terminal); only the
# terminals whose who matches pattern.
proc ::lay::join_bars {bvar maxgap {pattern *}} {
    upvar 1 $bvar s
    set ts [lsort -real -index 1 [dict get $s terms]]
    set out {}
    foreach t $ts {
        lassign $t net x1 y1 x2 y2 who
        set j -1
        set i 0
        if {[string match $pattern $who]} {
            foreach u $out {
                lassign $u n a b c d w
                if {$n eq $net && [string match $pattern $w] && $b == $y1 && $d == $y2 && $x1 > $c && $x1 - $c <= $maxgap} { set j $i }
                incr i
            }
        }
        if {$j < 0} { lappend out $t; continue }
        lassign [lindex $out $j] n a b c d w
        rect s metal2 $a $y1 $x2 $y2
        lset out $j [list $net $a $y1 $x2 $y2 "$w+$who"]
    }
    dict set s terms $out
}

# A MOS row: devices (blocks) side by side inside a tap ring (and an nwell
# for PMOS). p: type n|p, blocks, name, vdd, vss
proc ::lay::mosrow {p} {
    variable ring_margin
    set s [strip [dict get $p blocks] $::lay::row_gap]
    # neighbouring devices with a bar of the same net at the same height:
    # the two bars joined into one (one riser instead of two)
    join_bars s [expr {$::lay::row_gap + 20}]
    lassign [dict get $s bbox] - - w h
    set type [dict get $p type]
    set r [ring [dict create kind [expr {$type eq "n" ? "ptap" : "ntap"}] w $w h $h \
        net [dict get $p [expr {$type eq "n" ? "vss" : "vdd"}]] name [dict get $p name] margin $ring_margin]]
    place s $r 0 0
    dict set s bbox [bbox_of $s]
    return $s
}

# ---------------------------------------------------------------- pair
# Common-centroid differential pair: each device split in equal units,
# placed in the order of the pattern (e.g. ABBA), one MOS dummy at each end;
# the right half drawn as the mirror image of the left. A d in the pattern
# is a dummy of a unit's size (fingers, width, length): a device of an odd
# number of fingers has no common-centroid order of its units in one row
# without one (ABBdAAB: A at -3,+1,+2, B at -2,-1,+3 unit pitches from the
# dummy in the middle, both centroids on it).
# p: a, b (device dicts from spice.tcl), pattern, type, dummy_nf, vdd, name
proc ::lay::pair {p} {
    set devs [list A [dict get $p a] B [dict get $p b]]
    set pat [split [dict get $p pattern] ""]
    set cnt [dict create A 0 B 0]
    foreach c $pat { dict incr cnt $c }
    set blocks {}
    set first [dict get $devs A]
    set wf 0
    set l 0
    set type [dict get $p type]
    set units {}
    set mid {}
    foreach c $pat {
        if {$c eq "d"} {
            # filled in below, when a unit's size is known
            lappend mid [llength $blocks]
            lappend blocks {}
            continue
        }
        set d [dict get $devs $c]
        set nf [dict get $d params nf]
        set n [dict get $cnt $c]
        if {$nf % $n} { error "[dict get $d name]: nf=$nf does not split into $n units" }
        set nfu [expr {$nf / $n}]
        set wf [expr {[::lay::sp::iu [dict get $d params w]] / $nf}]
        if {$wf * $nf != [::lay::sp::iu [dict get $d params w]]} { error "[dict get $d name]: W/nf off grid" }
        set l [::lay::sp::iu [dict get $d params l]]
        set k [llength [lsearch -all $units "[dict get $d name]*"]]
        set un "[dict get $d name].u$k"
        lappend units $un
        set pins [dict get $d pins]
        set gs [expr {[dict exists $p gstep] ? [dict get $p gstep] : 1}]
        lappend blocks [mos [dict create type $type wf $wf l $l nf $nfu name $un gstep $gs \
            nets [dict create d [dict get $pins d] g [dict get $pins g] s [dict get $pins s]]]]
    }
    set dn [dict get $p dummy_nf]
    set dl [mos_dummy_cell $type $wf $l $dn [dict get $p vdd]]
    foreach i $mid { lset blocks $i [mos_dummy_cell $type $wf $l $nfu [dict get $p vdd]] }
    set blocks [list $dl {*}$blocks $dl]
    # the right half is the mirror image of the left (units and dummy)
    set n [llength $blocks]
    for {set i [expr {$n / 2}]} {$i < $n} {incr i} {
        set m [block]
        place m [lindex $blocks $i] 0 0 1
        lassign [dict get [lindex $blocks $i] bbox] x1 y1 x2 y2
        dict set m bbox [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
        lset blocks $i $m
    }
    set b [strip $blocks 80]
    # neighbouring units with sources on one net (B|B in the middle of ABBA,
    # every unit when both devices share the source): one source bar, so
    # the source can be strapped straight down (floorplan.tcl straps)
    join_bars b 100 *:s
    dict set b bbox [bbox_of $b]
    mark b pair [dict get $p name] {*}[dict get $b bbox] [list pattern [dict get $p pattern] units $units]
    return $b
}

# ---------------------------------------------------------------- arrays
# Unit-resistor array of one subcircuit instance: one row of units, dummy
# units at both ends, series strings drawn as serpentines (metal1 jumpers
# between neighbouring heads), string ends brought by metal1 straps to
# metal2 rails above (top heads) and below (bottom heads) the row, the
# subcircuit's port nets nearest the row; each dummy's heads joined and
# tied to the supply by a pad of its own (no supply rail along the row).
# Strings in the order of the structure (sorted_strings in floorplan.tcl
# puts the shortest first).
# p: struct (from ::lay::sp::array_structure), wr, name, vss, optional inst
proc ::lay::array {p} {
    set st [dict get $p struct]
    set wr [dict get $p wr]
    set name [dict get $p name]
    # the subcircuit instance (name may be one row of its folded array)
    set inst [expr {[dict exists $p inst] ? [dict get $p inst] : $name}]
    set vss [dict get $p vss]
    lassign [dict get $st unit] model lval
    set l [::lay::sp::iu $lval]
    set pitch [expr {$wr + 96}]
    set b [block]
    # unit order: dummies split to both ends
    set dums [dict get $st dummies]
    if {[llength $dums] < 2} { error "$name: needs a dummy unit at each end ([llength $dums] found)" }
    set half [expr {[llength $dums] / 2}]
    set order {}
    foreach d [lrange $dums 0 $half-1] { lappend order [list $d dummy -1 0] }
    set si 0
    foreach s [dict get $st strings] {
        set k 0
        foreach u $s { lappend order [list $u unit $si $k]; incr k }
        incr si
    }
    foreach d [lrange $dums $half end] { lappend order [list $d dummy -1 0] }
    set i 0
    set lb [expr {$l - 32}]
    set htop [expr {864 + $lb}]
    # connections to rails: list of {side net xcenter}
    set conns {}
    set xs [dict create]
    foreach o $order {
        lassign $o un kind si k
        set x [expr {$i * $pitch}]
        dict set xs $un $x
        set u [resunit [dict create wr $wr l $l name $un]]
        place b $u $x 0
        if {$kind eq "dummy"} {
            # both heads joined by metal1 over the body, tied to the supply
            # by a pad of its own below the row (no supply rail along the
            # array beside the signal rails)
            rect b metal1 [expr {$x + 10}] 5 [expr {$x + $wr - 10}] [expr {$htop - 5}]
            lappend conns [list bot $vss [expr {$x + $wr / 2}] $un]
            dict lappend b marks [list dummyres $un $x 432 [expr {$x + $wr}] [expr {432 + $lb}] [list array $name]]
        } else {
            set n [llength [lindex [dict get $st strings] $si]]
            if {$k == 0} {
                lappend conns [list top [lindex [dict get $st starts] $si] [expr {$x + $wr / 2}] ""]
            } else {
                # joined to the previous unit: bottom when k-1 even, top when odd
                set yh [expr {($k - 1) % 2 == 0 ? 0 : $htop - 432}]
                rect b metal1 [expr {$x - $pitch + $wr - 10}] [expr {$yh + 5}] [expr {$x + 10}] [expr {$yh + 427}]
            }
            if {$k == $n - 1} {
                set side [expr {$k % 2 == 0 ? "bot" : "top"}]
                lappend conns [list $side [lindex [dict get $st ends] $si] [expr {$x + $wr / 2}] ""]
            }
        }
        incr i
    }
    set w [expr {$i * $pitch - 96}]
    # rails: one per net per side; the nets of the subcircuit's ports
    # nearest to the row, the supply pads of the dummies outermost.
    # arail_pitch apart (wider than the minimum: less coupling)
    variable arail_pitch
    variable arail_gap0
    foreach side {top bot} {
        set nets {}
        foreach c $conns {
            lassign $c sd net x du
            if {$sd eq $side && $du eq "" && $net ni $nets} { lappend nets $net }
        }
        set prio [dict create]
        foreach net $nets {
            dict set prio $net [expr {[string match "$inst/*" $net] ? 1 : 0}]
        }
        set nets [lsort -command [list apply {{p a b} {expr {[dict get $p $a] - [dict get $p $b]}}} $prio] $nets]
        set groups {}
        foreach net $nets { lappend groups [list $net ""] }
        # dummy pads: one level, one pad per dummy
        set dl {}
        foreach c $conns {
            lassign $c sd net x du
            if {$sd eq $side && $du ne ""} { lappend dl [list $net $du] }
        }
        foreach d $dl { lappend groups $d }
        set ri 0
        set lastdummy 0
        foreach g $groups {
            lassign $g net du
            if {$du ne "" && $lastdummy} { incr ri -1 }
            if {$side eq "top"} {
                set ry [expr {$htop + 60 + $ri * $arail_pitch + ($ri > 0 ? $arail_gap0 : 0)}]
            } else {
                set ry [expr {-140 - $ri * $arail_pitch - ($ri > 0 ? $arail_gap0 : 0)}]
            }
            set xmin 1e9; set xmax -1e9
            foreach c $conns {
                lassign $c sd nn x dd
                if {$sd ne $side || $nn ne $net || $dd ne $du} { continue }
                if {$x < $xmin} { set xmin $x }
                if {$x > $xmax} { set xmax $x }
                if {$side eq "top"} {
                    rect b metal1 [expr {$x - 50}] [expr {$htop - 100}] [expr {$x + 50}] [expr {$ry + 76}]
                } else {
                    rect b metal1 [expr {$x - 50}] [expr {$ry + 4}] [expr {$x + 50}] 100
                }
                rect b via1 [expr {$x - 26}] [expr {$ry + 14}] [expr {$x + 26}] [expr {$ry + 66}]
            }
            set xa [expr {int($xmin) - 60}]
            set xb [expr {int($xmax) + 60}]
            # a rail at least 600 iu long so the router can land on it
            if {$xb - $xa < 600} {
                set c [expr {($xa + $xb) / 2}]
                set xa [expr {$c - 300}]
                set xb [expr {$c + 300}]
            }
            rect b metal2 $xa $ry $xb [expr {$ry + 80}]
            set who [expr {$du eq "" ? "$name:rail:$side:$net" : "$name:rail:$side:$du"}]
            term b $net $xa $ry $xb [expr {$ry + 80}] $who
            incr ri
            set lastdummy [expr {$du ne ""}]
        }
    }
    dict set b bbox [bbox_of $b]
    mark b array $name {*}[dict get $b bbox] [list order [lmap o $order {lindex $o 0}] kinds [lmap o $order {lindex $o 1}]]
    return $b
}
