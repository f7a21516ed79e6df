# drtia layout: floorplan of drtia_core (plain Tcl).
# Rows of generated cells stacked bottom to top, each row centred on x = 0;
# every size comes from the flattened schematic (spice.tcl).
namespace eval ::lay::fp {
    variable devs        ;# name -> device dict
    variable flat        ;# flattened device list
    variable gap 200    ;# iu between rows
    variable wgap 260   ;# between two rows in n-wells (nwell.2a: 1.27 um)
    variable block core ;# the block laid out: core, or rx (layout/plan_rx.tcl)
}

# The floorplan of another block than the core: its plan, signals, pins and
# route order come from ::lay::fp::BLOCK::* (layout/plan_BLOCK.tcl); the
# core's are the procedures below. Returns "" for the core.
proc ::lay::fp::other {what} {
    variable block
    if {$block eq "core"} { return "" }
    return [list ::lay::fp::${block}::$what]
}

# The arrangement: the centre column bottom row first, then the stacks
# beside it. Kinds:
#   mos NAME n|p {devices} ?flip?     one MOS row in a tap ring (flip: mirrored
#                                     in y, drain bars at the bottom)
#   res NAME {{device v|h} ...} ?flip? ?mirror? free resistors (v vertical,
#                                     h horizontal), right half mirrored;
#                                     mirror: the row mirrored in x
#   pair NAME p A B PATTERN ?GSTEP?   common-centroid pair with dummies (gate
#                                     contact on every GSTEP-th drain column)
#   arrays NAME {inst inst}           unit-resistor arrays, the second mirrored
#   switches NAME {inst inst}         the arrays' switches in one NMOS row
#   group NAME {rows}                 rows inside one p-tap guard ring
#   column NAME ROW ITEMS             parts beside the centre column (left)
#                                     and their mirror images (right), see
#                                     columns
#   strap NET LOW HIGH                net NET joined from its bar at the top
#                                     of row LOW to its bars at the bottom of
#                                     the next row HIGH in metal1/metal2,
#                                     not by the router (see straps)
# Signal flow: stage 1 (guard ring) -> stage 2 -> stage 3 up the centre
# column, each tail right below its pair (stage 1: below the source
# resistors), each NMOS load row facing its pair's drains; the tails and
# the stage-1 sources strapped straight across (their wiring resistance
# degenerates the pairs and adds noise). Beside the column, bottom to top:
# the stage-1 load arrays (2 rows) and their switches, the feedback
# switches and arrays (two rows, mirrored in y: the INP rail level with the
# stage-1 gates, the switch nodes next to their switches: at the top code
# every branch hangs on INP, so their C is input C), the feedback
# capacitors (a row above the arrays, the base's innermost), the stage-2 load
# arrays (4 rows, beside stage 2) and their switches; each part as close
# to the centre rows beside it as they allow. Each net's devices on one
# side (a_m, b_m, OUTM, INP left).
proc ::lay::fp::plan {} {
    if {[set o [other plan]] ne ""} { return [{*}$o] }
    return {
        {mos core_n n {XN0 XN1 XN2 XI1N XI2N XI3N XI4N}}
        {mos core_p p {XI1P XI2P XI3P XI4P XP0A XP0B XPR}}
        {res core_r {{XRM h}}}
        {group s1 {
            {mos s1_t p {XS1/XCA XS1/XCT XS1/XT XS1/XCB}}
            {res s1_rg {{XS1/XRGA v} {XS1/XRGB v}}}
            {pair s1_pair p XS1/XPA XS1/XPB ABBA}
            {mos s1_n n {XS1/XLA XS1/XCD XS1/XCE XS1/XLB} flip}
            {res s1_rl {{XS1/XRLA h} {XS1/XRLB h}}}
        }}
        {mos s2_t p {XS2/XCA XS2/XCT XS2/XT XS2/XCB}}
        {pair s2_pair p XS2/XPA XS2/XPB ABBA}
        {mos s2_n n {XS2/XLA XS2/XCD XS2/XCE XS2/XLB} flip}
        {mos s3_t p {XS3/XCA XS3/XCT XS3/XT XS3/XCB}}
        {pair s3_pair p XS3/XPA XS3/XPB ABBA 4}
        {mos s3_n n {XS3/XLA XS3/XCD XS3/XCE XS3/XLB} flip}
        {res s3_r {{XS3/XRB h} {XS3/XRA h}}}
        {column sides core_n {
            {arrays XS1/XRB XS1/XRA 2}
            {switches XS1/XRB XS1/XRA}
            {switches XFA XFB}
            {arrays XFA XFB 2 flip}
            {caps XFA XFB}
            {arrays XS2/XRB XS2/XRA 4}
            {switches XS2/XRB XS2/XRA}
        }}
        {strap XS1/t s1_t s1_rg}
        {strap XS1/sa s1_rg s1_pair}
        {strap XS1/sb s1_rg s1_pair}
        {strap XS2/t s2_t s2_pair}
        {strap XS3/t s3_t s3_pair}
    }
}

proc ::lay::fp::dev {name} {
    variable devs
    if {![dict exists $devs $name]} { error "device $name is not in the schematic" }
    return [dict get $devs $name]
}

proc ::lay::fp::res_width {model} {
    set w [dict create 0p35 70 0p69 138 1p41 282 2p85 570 5p73 1146]
    set k [lindex [split $model _] end]
    if {![dict exists $w $k]} { error "unsupported resistor $model" }
    return [dict get $w $k]
}

# Block of one MOS device (sizes from the schematic)
proc ::lay::fp::mos_block {d {full 0}} {
    set W [::lay::sp::iu [dict get $d params w]]
    set nf [expr {[dict exists $d params nf] ? int([dict get $d params nf]) : 1}]
    set wf [expr {$W / $nf}]
    if {$wf * $nf != $W} { error "[dict get $d name]: W/nf is off the 5 nm grid" }
    set type [expr {[string match *nfet* [dict get $d model]] ? "n" : "p"}]
    set pins [dict get $d pins]
    return [::lay::mos [dict create type $type wf $wf l [::lay::sp::iu [dict get $d params l]] \
        nf $nf name [dict get $d name] \
        nets [dict create d [dict get $pins d] g [dict get $pins g] s [dict get $pins s]] \
        {*}[expr {$full ? {dm1 1000000} : {}}]]]
}

proc ::lay::fp::res_block {d orient} {
    set pins [dict get $d pins]
    set b [::lay::resunit [dict create wr [res_width [dict get $d model]] \
        l [::lay::sp::iu [dict get $d params l]] name [dict get $d name] \
        nets [dict create p [dict get $pins p] n [dict get $pins n]] bars 1]]
    if {$orient eq "h"} {
        # lying down: bars must stay horizontal, so redraw the bars after
        # transposing the unit without them
        set b [::lay::resunit [dict create wr [res_width [dict get $d model]] \
            l [::lay::sp::iu [dict get $d params l]] name [dict get $d name] bars 0]]
        set b [::lay::transpose $b]
        lassign [dict get $b bbox] x1 y1 x2 y2
        # heads are now at the left and right ends (432 iu long each)
        foreach {role xa} [list p 0 n [expr {$x2 - 432}]] {
            set xb [expr {$xa + 432}]
            ::lay::rect b via1 [expr {$xa + 20}] [expr {$y1 + 100}] [expr {$xb - 20}] [expr {$y1 + 152}]
            ::lay::rect b metal2 [expr {$xa + 10}] [expr {$y1 + 86}] [expr {$xb - 10}] [expr {$y1 + 166}]
            ::lay::term b [dict get $pins $role] [expr {$xa + 10}] [expr {$y1 + 86}] [expr {$xb - 10}] [expr {$y1 + 166}] "[dict get $d name]:$role"
            # a unit narrower than the bar's via: its head's metal1 reaches up to it
            if {[res_width [dict get $d model]] < 200} {
                ::lay::rect b metal1 [expr {$xa + 10}] [expr {$y1 + 10}] [expr {$xb - 10}] [expr {$y1 + 176}]
            }
        }
    }
    return $b
}

# ---- one procedure per row kind ---------------------------------------
proc ::lay::fp::row_mos {p} {
    set blocks {}
    foreach n [dict get $p devices] {
        set b [mos_block [dev $n]]
        # the B device of an A/B pair in the row: the mirror image of A
        if {![regexp {B$} $n] || [regsub {B$} $n A] ni [dict get $p devices]} { lappend blocks $b; continue }
        set m [::lay::block]
        ::lay::place m $b 0 0 1
        lassign [dict get $b bbox] x1 y1 x2 y2
        dict set m bbox [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
        lappend blocks $m
    }
    set r [::lay::mosrow [dict create type [dict get $p type] blocks $blocks \
        name [dict get $p name] vdd VDD vss VSS]]
    return $r
}

proc ::lay::fp::row_res {p} {
    set blocks {}
    set items [dict get $p items]
    set n [llength $items]
    set i 0
    foreach it $items {
        lassign $it name o
        set r [res_block [dev $name] $o]
        if {$i >= ($n + 1) / 2} {
            # right half: the mirror image of its left partner
            set m [::lay::block]
            ::lay::place m $r 0 0 1
            dict set m bbox [::lay::bbox_of $m]
            set r $m
        }
        lappend blocks $r
        incr i
    }
    set b [::lay::strip $blocks 200]
    return $b
}

proc ::lay::fp::row_pair {p} {
    # dummies and ring on the pair's body supply: VDD (PMOS) or VSS (NMOS)
    set n [expr {[dict get $p type] eq "n"}]
    set b [::lay::pair [dict create a [dev [dict get $p a]] b [dev [dict get $p b]] \
        pattern [dict get $p pattern] type [dict get $p type] dummy_nf 2 vdd [expr {$n ? "VSS" : "VDD"}] gstep [dict get $p gstep] \
        name [dict get $p name]]]
    # the pair sits in its own tap ring (n-tap in an nwell, or p-tap)
    lassign [dict get $b bbox] x1 y1 x2 y2
    set s [::lay::block]
    ::lay::place s $b [expr {-$x1}] [expr {-$y1}]
    set r [::lay::ring [dict create kind [expr {$n ? "ptap" : "ntap"}] w [expr {$x2 - $x1}] h [expr {$y2 - $y1}] \
        net [expr {$n ? "VSS" : "VDD"}] name [dict get $p name] margin $::lay::ring_margin]]
    ::lay::place s $r 0 0
    dict set s bbox [::lay::bbox_of $s]
    return $s
}

proc ::lay::fp::row_arrays {p} {
    variable flat
    set blocks {}
    set i 0
    foreach inst [dict get $p insts] {
        set st [::lay::sp::array_structure $flat $inst]
        set wr [res_width [lindex [dict get $st unit] 0]]
        set a [::lay::array [dict create struct $st wr $wr name $inst vss VSS]]
        if {$i % 2 == 1} {
            # mirror image of the first (symmetric feedback / load route)
            lassign [dict get $a bbox] x1 y1 x2 y2
            set m [::lay::block]
            ::lay::place m $a [expr {$x2}] 0 1
            dict set m bbox [::lay::bbox_of $m]
            set a $m
        }
        lappend blocks $a
        incr i
    }
    return [::lay::strip $blocks 1000]
}

proc ::lay::fp::row_switches {p} {
    variable flat
    set blocks {}
    set i 0
    foreach inst [dict get $p insts] {
        set st [::lay::sp::array_structure $flat $inst]
        set sw [dict get $st switches]
        if {$i % 2 == 1} { set sw [lreverse $sw] }
        foreach n $sw { lappend blocks [mos_block [dev $n] 1] }
        incr i
    }
    return [::lay::mosrow [dict create type n blocks $blocks name [dict get $p name] vdd VDD vss VSS]]
}

# MiM capacitors side by side (devices.tcl mimcap; the B device of an A/B
# pair the mirror image of A)
proc ::lay::fp::row_caps {p} {
    set blocks {}
    foreach n [dict get $p devices] {
        lappend blocks [mirror_b $n [dict get $p devices] [cap_block $n]]
    }
    return [::lay::strip $blocks 200]
}

# The B device of an A/B pair in a row: the mirror image (in x) of its block
proc ::lay::fp::mirror_b {n devices b} {
    if {![regexp {B\d*$} $n] || [regsub {B(\d*)$} $n {A\1}] ni $devices} { return $b }
    set m [::lay::block]
    ::lay::place m $b 0 0 1
    lassign [dict get $b bbox] x1 y1 x2 y2
    dict set m bbox [list [expr {-$x2}] $y1 [expr {-$x1}] $y2]
    return $m
}

# Junction diodes (devices.tcl diode) in a tap ring: type n (pw2nd, anode
# the p-tap ring on VSS) or p (pd2nw, cathode the n-well ring on VDD). The
# drawn w x l follows the schematic's area and perim (um2, um).
proc ::lay::fp::row_diodes {p} {
    set blocks {}
    set type [dict get $p type]
    foreach n [dict get $p devices] {
        set d [dev $n]
        set a [dict get $d params area]
        set pe [dict get $d params perim]
        # w + l = pe/2, w l = a; l the short side
        set s [expr {$pe / 2.0}]
        set disc [expr {$s * $s - 4.0 * $a}]
        if {$disc < 0} { error "$n: area $a and perim $pe make no rectangle" }
        set l [expr {($s - sqrt($disc)) / 2.0}]
        set w [expr {$s - $l}]
        set li [expr {int(round($l * 200))}]; set wi [expr {int(round($w * 200))}]
        if {abs($li * $wi / 40000.0 - $a) > 1e-6 || abs(2 * ($li + $wi) / 200.0 - $pe) > 1e-6} {
            error "$n: area $a perim $pe is no rectangle on the 5 nm grid"
        }
        set pin [dict get [dict get $d pins] [expr {$type eq "n" ? "c" : "a"}]]
        lappend blocks [::lay::diode [dict create type $type w $wi l $li name $n net $pin]]
    }
    return [::lay::mosrow [dict create type $type blocks $blocks name [dict get $p name] vdd VDD vss VSS]]
}

# NMOS whose body is not VSS, each in its own isolated p-well (devices.tcl
# isorow), side by side; a B device the mirror image of its A
proc ::lay::fp::row_iso {p} {
    set blocks {}
    foreach n [dict get $p devices] {
        set d [dev $n]
        set b [::lay::isorow [dict create blocks [list [mos_block $d]] name [string map {/ _} $n] \
            body [dict get [dict get $d pins] b] vdd VDD]]
        lappend blocks [mirror_b $n [dict get $p devices] $b]
    }
    # deep n-wells 6.3 um apart (dnwell.3)
    return [::lay::strip $blocks 1300]
}

# A block laid out before (its cell and its info file in the layout folder,
# layout/build.tcl reads them into ::lay::fp::cellinfo) placed whole: its
# pins brought out to metal2 bars for the router (connectors), the block
# itself kept clear of the router's metal3 and metal4.
proc ::lay::fp::row_cell {p} {
    set cell [dict get $p cell]
    if {![dict exists $::lay::cells $cell]} { error "no layout of $cell to place" }
    set b [::lay::block]
    # instance id: the schematic's instance name less its X (ext2spice
    # writes X and the id)
    dict lappend b insts [list $cell 0 0 0 [string range [dict get $::lay::cells $cell iname] 1 end]]
    set info [dict get $::lay::cells $cell info]
    # its ports' nets in this block
    set pm [dict get $::lay::cells $cell portmap]
    set pins {}
    foreach pin [dict get $info pins] { lappend pins [lreplace $pin 0 0 [dict get $pm [lindex $pin 0]]] }
    dict set info pins $pins
    lassign [dict get $info boundary] bx1 by1 bx2 by2
    ::lay::keep b metal3 $bx1 $by1 $bx2 $by2 ""
    ::lay::keep b metal4 $bx1 $by1 $bx2 $by2 ""
    # bottom pins and the supply straps' ends: metal4 stubs out of the block,
    # via3, a metal3 pad, via2 on a metal2 bar; of two neighbours closer
    # than 3.5 um the left one's bar runs left, the right one's right
    set down {}
    set up {}
    foreach pin [dict get $info pins] {
        lassign $pin net layer x1 y1 x2 y2
        if {$layer eq "metal3"} {
            # side pin: metal3 stub outward, via2 on a metal2 bar beyond
            set yc [expr {($y1 + $y2) / 2}]
            set s [expr {$x1 <= $bx1 ? -1 : 1}]
            set xe [expr {$s < 0 ? $bx1 : $bx2}]
            set xs [expr {$xe + $s * 360}]
            ::lay::rect b metal3 $xe $y1 $xs $y2
            set xv [expr {$xe + $s * 300}]
            ::lay::rect b via2 [expr {$xv - 28}] [expr {$yc - 28}] [expr {$xv + 28}] [expr {$yc + 28}]
            if {$y2 - $y1 < 72} { ::lay::rect b metal3 [expr {$xv - 36}] [expr {$yc - 36}] [expr {$xv + 36}] [expr {$yc + 36}] }
            lassign [lsort -integer [list [expr {$xe + $s * 200}] [expr {$xe + $s * 1400}]]] xa xb
            ::lay::rect b metal2 $xa [expr {$yc - 40}] $xb [expr {$yc + 40}]
            ::lay::term b $net $xa [expr {$yc - 40}] $xb [expr {$yc + 40}] "$cell:$net"
            lassign [lsort -integer [list $xe $xs]] ka kb
            ::lay::keep b metal3 $ka [expr {min($y1, $yc - 36)}] $kb [expr {max($y2, $yc + 36)}] ""
            continue
        }
        if {$y1 <= $by1} { lappend down $pin } else { lappend up $pin }
    }
    foreach side {down up} {
        set ps [lsort -integer -index 2 [set $side]]
        set xcs [lmap pin $ps { expr {(([lindex $pin 2] + [lindex $pin 4]) / 2 / 10) * 10} }]
        set i 0
        foreach pin $ps {
            lassign $pin net layer x1 y1 x2 y2
            set xc [lindex $xcs $i]
            # the bar: 3 um long, short of half way to each neighbour by 0.3 um
            set ba [expr {$xc - 300}]; set bb [expr {$xc + 300}]
            if {$i > 0} { set ba [expr {max($ba, ($xc + [lindex $xcs $i-1]) / 2 + 60)}] }
            if {$i < [llength $xcs] - 1} { set bb [expr {min($bb, ($xc + [lindex $xcs $i+1]) / 2 - 60)}] }
            incr i
            set lvl 0
            if {$side eq "down"} {
                set yv [expr {$by1 - 300 - 250 * $lvl}]
                set yb [expr {$yv - 140}]
                ::lay::rect b metal4 [expr {min($x1, $xc - 33)}] [expr {$yv - 33}] [expr {max($x2, $xc + 33)}] $by1
                ::lay::keep b metal4 [expr {min($x1, $xc - 33)}] [expr {$yv - 33}] [expr {max($x2, $xc + 33)}] $by1 ""
            } else {
                set yv [expr {$by2 + 300 + 250 * $lvl}]
                set yb [expr {$yv + 140}]
                ::lay::rect b metal4 [expr {min($x1, $xc - 33)}] $by2 [expr {max($x2, $xc + 33)}] [expr {$yv + 33}]
                ::lay::keep b metal4 [expr {min($x1, $xc - 33)}] $by2 [expr {max($x2, $xc + 33)}] [expr {$yv + 33}] ""
            }
            ::lay::rect b via3 [expr {$xc - 32}] [expr {$yv - 32}] [expr {$xc + 32}] [expr {$yv + 32}]
            ::lay::rect b metal3 [expr {$xc - 42}] [expr {min($yv, $yb) - 42}] [expr {$xc + 42}] [expr {max($yv, $yb) + 42}]
            ::lay::keep b metal3 [expr {$xc - 42}] [expr {min($yv, $yb) - 42}] [expr {$xc + 42}] [expr {max($yv, $yb) + 42}] ""
            ::lay::rect b via2 [expr {$xc - 28}] [expr {$yb - 28}] [expr {$xc + 28}] [expr {$yb + 28}]
            ::lay::rect b metal2 $ba [expr {$yb - 40}] $bb [expr {$yb + 40}]
            ::lay::term b $net $ba [expr {$yb - 40}] $bb [expr {$yb + 40}] "$cell:$net:$side"
        }
    }
    ::lay::mark b cell $cell $bx1 $by1 $bx2 $by2
    dict set b bbox [::lay::bbox_of $b]
    return $b
}

# Build one row spec into a block; adds a "row" mark.
proc ::lay::fp::row {spec} {
    set kind [lindex $spec 0]
    set name [lindex $spec 1]
    switch -- $kind {
        mos {
            # option gap=N: N iu between the devices (room for their risers)
            set g $::lay::row_gap
            foreach opt [lrange $spec 4 end] { regexp {^gap=(\d+)$} $opt -> ::lay::row_gap }
            set b [row_mos [dict create name $name type [lindex $spec 2] devices [lindex $spec 3]]]
            set ::lay::row_gap $g
            if {"flip" in [lrange $spec 4 end]} { set b [::lay::flipy $b] }
        }
        res {
            set b [row_res [dict create name $name items [lindex $spec 2]]]
            if {"flip" in [lrange $spec 3 end]} { set b [::lay::flipy $b] }
            # mirror: the row mirrored in x (a lone resistor's first net on the right)
            if {"mirror" in [lrange $spec 3 end]} {
                set m [::lay::block]
                ::lay::place m $b 0 0 1
                set b $m
            }
        }
        pair {
            set gs [lindex $spec 6]
            set b [row_pair [dict create name $name type [lindex $spec 2] a [lindex $spec 3] b [lindex $spec 4] pattern [lindex $spec 5] \
                gstep [expr {$gs eq "" ? 1 : $gs}]]]
        }
        arrays { set b [row_arrays [dict create name $name insts [lindex $spec 2]]] }
        caps { set b [row_caps [dict create name $name devices [lindex $spec 2]]] }
        diodes { set b [row_diodes [dict create name $name type [lindex $spec 2] devices [lindex $spec 3]]] }
        iso { set b [row_iso [dict create name $name devices [lindex $spec 2]]] }
        cell { set b [row_cell [dict create name $name cell [lindex $spec 2]]] }
        switches { set b [row_switches [dict create name $name insts [lindex $spec 2]]] }
        default { error "unknown row kind $kind" }
    }
    dict set b bbox [::lay::bbox_of $b]
    return $b
}

# Stack rows bottom to top, centred on x = 0. Returns {block rows} where
# rows is a list of {name y0 y1}.
proc ::lay::fp::stack {specs y} {
    variable gap
    set top [::lay::block]
    set rows {}
    variable wgap
    set prevwell 0
    set prevkind ""
    foreach spec $specs {
        if {[lindex $spec 0] in {column strap}} { continue }
        # {space N}: N iu more between the rows around it
        if {[lindex $spec 0] eq "space"} { set y [expr {$y + [lindex $spec 1]}]; continue }
        # two n-well rows in a row: the wells keep their spacing
        set well [expr {([lindex $spec 0] eq "pair" && [lindex $spec 2] ne "n") || ([lindex $spec 0] in {mos diodes} && [lindex $spec 2] eq "p")}]
        if {$well && $prevwell} { set y [expr {$y + $wgap - $gap}] }
        set prevwell $well
        # a deep n-well keeps 4.5 um from any other n-well (nwell.7): 0.9 um
        # gap beyond the isolated row's n-well ring (the deep n-well stands
        # 0.4 um inside it)
        if {[lindex $spec 0] eq "iso" || $prevkind eq "iso"} { set y [expr {$y + 900 - $gap}]; set prevwell 1 }
        # a row of MiM caps: its bars face the rows around it, room for
        # the tracks there (the router keeps off the caps)
        if {[lindex $spec 0] eq "caps" || $prevkind eq "caps"} { set y [expr {$y + 500}] }
        set prevkind [lindex $spec 0]
        if {[lindex $spec 0] eq "group"} {
            set gname [lindex $spec 1]
            # inner rows, then a p-tap guard ring around them
            lassign [stack [lindex $spec 2] 0] g grows
            lassign [::lay::bbox_of $g] x1 y1 x2 y2
            set m 120
            set r [::lay::ring [dict create kind ptap w [expr {$x2 - $x1}] h [expr {$y2 - $y1}] \
                net VSS name $gname margin $m]]
            set gb [::lay::block]
            ::lay::place gb $g [expr {-$x1}] [expr {-$y1}]
            ::lay::place gb $r 0 0
            ::lay::mark gb guard $gname 0 0 [expr {$x2 - $x1}] [expr {$y2 - $y1}] [list rows [lmap r $grows {lindex $r 0}]]
            lassign [::lay::bbox_of $gb] gx1 gy1 gx2 gy2
            set dx [expr {-($gx1 + $gx2) / 2}]
            set dy [expr {$y - $gy1}]
            ::lay::place top $gb $dx $dy
            # the guard mark: shift to absolute coordinates later via marks
            foreach gr $grows {
                lassign $gr n a b
                lappend rows [list $n [expr {$a - $y1 + $dy}] [expr {$b - $y1 + $dy}]]
            }
            set y [expr {$dy + $gy2 + $gap}]
            continue
        }
        set b [row $spec]
        lassign [dict get $b bbox] x1 y1 x2 y2
        set dx [expr {-($x1 + $x2) / 2}]
        set dy [expr {$y - $y1}]
        ::lay::place top $b $dx $dy
        ::lay::mark top row [lindex $spec 1] [expr {$x1 + $dx}] $y [expr {$x2 + $dx}] [expr {$y2 + $dy}]
        lappend rows [list [lindex $spec 1] $y [expr {$y2 + $dy}]]
        set y [expr {$y2 + $dy + $gap}]
    }
    dict set top bbox [::lay::bbox_of $top]
    return [list $top $rows]
}

# ---- straps -------------------------------------------------------------
# {strap NET LOW HIGH}: the net's bars at the top of row LOW joined to its
# bars at the bottom of row HIGH without the router: a metal2 strap
# straight up where a bar above overlaps the bar below, else a metal2 stub
# up from the bar below (under the mirror image of the other nets' straps
# of the row pair, so the two halves stay mirror images), a metal1 run in
# the gap between the rows, and a metal2 stub up into each bar above. Tap
# ring bars in the way (metal2) are cut around the strap; their metal1 bar
# stays whole and keeps the pieces joined. A net whose every bar is joined
# so is left out of the routing and labelled on a strap.
namespace eval ::lay::fp {
    variable strap_sp 60    ;# metal2 strap to a cut ring bar (met2.3b: 0.28 um beside wide metal2), metal1 run to metal1
    variable strap_min 160  ;# overlap that makes a straight strap
}

# Shapes of a block's subcell instances, flattened
proc ::lay::fp::inst_shapes {b} {
    set out {}
    foreach i [dict get $b insts] {
        lassign $i cell x y m
        foreach s [dict get $::lay::cells $cell shapes] {
            lappend out [list [lindex $s 0] {*}[::lay::xf_rect [lrange $s 1 4] $x $y $m]]
        }
    }
    return $out
}

proc ::lay::fp::overlaps {a b {sp 0}} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {$ax1 < $bx2 + $sp && $bx1 < $ax2 + $sp && $ay1 < $by2 + $sp && $by1 < $ay2 + $sp}]
}

# Draw metal2 rect r of net into block top, cutting tap ring bars in its way
proc ::lay::fp::strap_m2 {topvar net r} {
    upvar 1 $topvar top
    variable strap_sp
    set sp $strap_sp
    lassign $r rx1 ry1 rx2 ry2
    # own bars: terms of the net (the strap lands on them)
    set own [lmap t [dict get $top terms] { expr {[lindex $t 0] eq $net ? [lrange $t 1 4] : [continue]} }]
    set rings {}
    foreach t [dict get $top terms] {
        if {[string match *:ring [lindex $t 5]] && [lindex $t 0] ne $net && [overlaps [lrange $t 1 4] $r $sp]} { lappend rings $t }
    }
    foreach s [concat [dict get $top shapes] [inst_shapes $top]] {
        if {[lindex $s 0] ne "metal2" || ![overlaps [lrange $s 1 4] $r $sp]} { continue }
        set ok 0
        foreach o $own {
            lassign $o a b c d
            lassign [lrange $s 1 4] e f g h
            if {$e >= $a && $f >= $b && $g <= $c && $h <= $d} { set ok 1; break }
        }
        foreach t $rings { if {[lrange $t 1 4] eq [lrange $s 1 4]} { set ok 1 } }
        if {!$ok} { error "strap of $net at {$r} meets metal2 {[lrange $s 1 4]} of another net" }
    }
    # cut each ring bar: pieces left and right of the strap; its via1 too
    foreach t $rings {
        lassign $t tn tx1 ty1 tx2 ty2 tw
        set pieces {}
        if {$rx1 - $sp - $tx1 >= 150} { lappend pieces [list $tx1 $ty1 [expr {$rx1 - $sp}] $ty2] }
        if {$tx2 - $rx2 - $sp >= 150} { lappend pieces [list [expr {$rx2 + $sp}] $ty1 $tx2 $ty2] }
        set shapes {}
        foreach s [dict get $top shapes] {
            lassign $s l a b c d
            if {$l eq "metal2" && [list $a $b $c $d] eq [list $tx1 $ty1 $tx2 $ty2]} {
                foreach p $pieces { lappend shapes [list metal2 {*}$p] }
                continue
            }
            if {$l eq "via1" && $b >= $ty1 && $d <= $ty2 && $a < $tx2 && $c > $tx1} {
                # the bar's vias, kept under the pieces only
                foreach p $pieces {
                    lassign $p pa - pc
                    set va [expr {max($a, $pa + 30)}]
                    set vc [expr {min($c, $pc - 30)}]
                    if {$vc - $va >= 52} { lappend shapes [list via1 $va $b $vc $d] }
                }
                continue
            }
            lappend shapes $s
        }
        dict set top shapes $shapes
        set terms {}
        foreach u [dict get $top terms] {
            if {$u ne $t} { lappend terms $u; continue }
            foreach p $pieces { lappend terms [list $tn {*}$p $tw] }
        }
        dict set top terms $terms
    }
    # fingers under 3 um wide (met2.3b: wider metal2 keeps 0.28 um from
    # other nets), by width alone so a strap and its mirror image split
    # alike: equal fingers from both ends, the middle one takes the rest
    # Returns the fingers {{x1 x2} ...}.
    set w [expr {$rx2 - $rx1}]
    set fs [list [list $rx1 $rx2]]
    if {$w > 580} {
        set n [expr {($w + 80 + 639) / 640}]
        set fw [expr {($w - ($n - 1) * 80) / $n}]
        set fs {}
        for {set i 0} {$i < $n / 2} {incr i} {
            lappend fs [list [expr {$rx1 + $i * ($fw + 80)}] [expr {$rx1 + $i * ($fw + 80) + $fw}]]
            lappend fs [list [expr {$rx2 - $i * ($fw + 80) - $fw}] [expr {$rx2 - $i * ($fw + 80)}]]
        }
        if {$n % 2} { lappend fs [list [expr {$rx1 + ($n / 2) * ($fw + 80)}] [expr {$rx2 - ($n / 2) * ($fw + 80)}]] }
    }
    foreach f $fs { ::lay::rect top metal2 [lindex $f 0] $ry1 [lindex $f 1] $ry2 }
    return $fs
}

proc ::lay::fp::straps {topvar rows} {
    upvar 1 $topvar top
    variable strap_sp
    variable strap_min
    set groups [dict create]
    foreach spec [lsearch -all -inline -index 0 [plan] strap] {
        lassign $spec - net lo hi
        dict lappend groups [list $lo $hi] $net
    }
    set labels {}
    set done {}
    dict for {k nets} $groups {
        lassign $k lo hi
        set rl [lsearch -inline -index 0 $rows $lo]
        set rh [lsearch -inline -index 0 $rows $hi]
        if {$rl eq "" || $rh eq ""} { error "strap: no row $lo or $hi" }
        lassign $rl - l0 l1
        lassign $rh - h0 h1
        # each net's bars: the top-most in row lo, the bottom-most in row hi
        set bars [dict create]
        foreach net $nets {
            set lb {}; set hb {}
            foreach t [dict get $top terms] {
                lassign $t n x1 y1 x2 y2
                if {$n ne $net} { continue }
                set yc [expr {($y1 + $y2) / 2}]
                if {$yc >= $l0 && $yc <= $l1} { lappend lb $t }
                if {$yc >= $h0 && $yc <= $h1} { lappend hb $t }
            }
            if {![llength $lb] || ![llength $hb]} { error "strap $net: no bar in $lo or $hi" }
            set ytop [tcl::mathfunc::max {*}[lmap t $lb {lindex $t 4}]]
            set lb [lmap t $lb { expr {[lindex $t 4] == $ytop ? $t : [continue]} }]
            set ybot [tcl::mathfunc::min {*}[lmap t $hb {lindex $t 2}]]
            set hb [lmap t $hb { expr {[lindex $t 2] == $ybot ? $t : [continue]} }]
            dict set bars $net [list $lb $hb]
        }
        # straight straps where the bars overlap: one a bar above; a bar
        # whose mirror image about x = 0 is a bar of the net too gets the
        # widest overlap whose mirror image is also an overlap of its
        # partner (so the strap pair stays a mirror image when the row
        # below is not symmetric about x = 0), else the first overlap
        set direct [dict create]
        set todo [dict create]
        foreach net $nets {
            lassign [dict get $bars $net] lb hb
            foreach u $hb {
                lassign $u - ux1 uy1 ux2 uy2
                set mine [strap_overlaps $lb $ux1 $ux2]
                set mu [lsearch -inline -exact -index 1 [lsearch -all -inline -exact -index 3 $hb [expr {-$ux1}]] [expr {-$ux2}]]
                set pick {}
                if {$mu ne "" && [lindex $mu 2] == $uy1} {
                    set best -1
                    set theirs [strap_overlaps $lb [lindex $mu 1] [lindex $mu 3]]
                    foreach c $mine {
                        lassign $c a b ty1
                        foreach c2 $theirs {
                            lassign $c2 a2 b2
                            set p [expr {max($a, -$b2)}]; set q [expr {min($b, -$a2)}]
                            if {$q - $p < $strap_min} { continue }
                            set key [list [expr {$q - $p}] [expr {-abs($p + $q)}]]
                            if {$best == -1 || [lindex $key 0] > [lindex $best 0] ||
                                ([lindex $key 0] == [lindex $best 0] && [lindex $key 1] > [lindex $best 1])} {
                                set best $key; set pick [list $p $q $ty1]
                            }
                        }
                    }
                }
                if {![llength $pick] && [llength $mine]} { set pick [lindex $mine 0] }
                if {![llength $pick]} { dict lappend todo $net $u; continue }
                lassign $pick a b ty1
                set r [list $a $ty1 $b $uy2]
                strap_m2 top $net $r
                dict lappend direct $net $r
            }
        }
        # the others: stub, metal1 run in the gap, stubs up
        dict for {net us} $todo {
            set t [lindex [dict get $bars $net] 0 0]
            lassign $t - tx1 ty1 tx2 ty2
            # the stub under the mirror image of the other nets' straps
            set sx1 $tx1; set sx2 $tx2
            dict for {n rs} $direct {
                if {$n eq $net} { continue }
                foreach r $rs {
                    lassign $r a - b
                    set a2 [expr {max($tx1, -$b)}]; set b2 [expr {min($tx2, -$a)}]
                    if {$b2 - $a2 >= $strap_min} { set sx1 $a2; set sx2 $b2 }
                }
            }
            set xs [list $sx1 $sx2]
            foreach u $us { lappend xs [lindex $u 1] [lindex $u 3] }
            set xa [tcl::mathfunc::min {*}$xs]; set xb [tcl::mathfunc::max {*}$xs]
            # the run: metal1 free between the rows over its length
            set ym [expr {($l1 + $h0) / 2}]
            set ylo -1e9; set yhi 1e9
            foreach s [concat [dict get $top shapes] [inst_shapes $top]] {
                lassign $s l a b c d
                if {$l ne "metal1" || $c <= $xa - $strap_sp || $a >= $xb + $strap_sp} { continue }
                if {$d < $l0 - 1000 || $b > $h1 + 1000} { continue }
                if {$d <= $ym} { set ylo [expr {max($ylo, $d)}] } elseif {$b >= $ym} { set yhi [expr {min($yhi, $b)}] } else {
                    error "strap $net: metal1 across the gap between $lo and $hi"
                }
            }
            set ry1 [expr {int($ylo) + $strap_sp}]; set ry2 [expr {int($yhi) - $strap_sp}]
            if {$ry2 - $ry1 > 200} { set c [expr {($ry1 + $ry2) / 2}]; set ry1 [expr {$c - 100}]; set ry2 [expr {$c + 100}] }
            if {$ry2 - $ry1 < 80} { error "strap $net: [expr {$ry2 - $ry1}] iu between $lo and $hi for the metal1 run" }
            ::lay::rect top metal1 $xa $ry1 $xb $ry2
            set r [list $sx1 $ty1 $sx2 $ry2]
            set fs [strap_m2 top $net $r]
            dict lappend direct $net $r
            foreach u $us {
                lassign $u - ux1 uy1 ux2 uy2
                lappend fs {*}[strap_m2 top $net [list $ux1 $ry1 $ux2 $uy2]]
            }
            # via1 between the run and each finger of the stubs
            foreach f $fs {
                lassign $f a b
                ::lay::rect top via1 [expr {$a + 20}] [expr {$ry1 + 14}] [expr {$b - 20}] [expr {$ry2 - 14}]
            }
        }
        foreach net $nets {
            lappend labels [list $net metal2 {*}[lindex [dict get $direct $net] 0]]
            # every bar of the net joined here: no routing
            lassign [dict get $bars $net] lb hb
            set all [lmap t [dict get $top terms] { expr {[lindex $t 0] eq $net ? $t : [continue]} }]
            if {[llength $all] == [llength $lb] + [llength $hb]} { lappend done $net }
        }
    }
    dict set top straps $labels
    dict set top strapped $done
}

# The overlaps of the bars lb (terms) with x1..x2 at least strap_min wide,
# in the order of lb: {{a b ty1} ...}
proc ::lay::fp::strap_overlaps {lb x1 x2} {
    variable strap_min
    set out {}
    foreach t $lb {
        lassign $t - tx1 ty1 tx2 ty2
        set a [expr {max($tx1, $x1)}]; set b [expr {min($tx2, $x2)}]
        if {$b - $a >= $strap_min} { lappend out [list $a $b $ty1] }
    }
    return $out
}

# ---- side columns --------------------------------------------------------
# {column NAME ROW ITEMS}: parts beside the centre column, stacked bottom to
# top from the bottom of centre row ROW, on the left and, their mirror
# images, on the right; each ITEM one of
#   {arrays A B ?ROWS? ?flip?}  the unit-resistor array of instance A (left)
#                        and B (right), folded in ROWS rows (each row with a
#                        dummy unit at both ends: the schematic gives the
#                        array two dummies a row); flip: mirrored in y (the
#                        string starts, the port net's rail, at the bottom)
#   {switches A B}       the switches of A's array (left) and of B's (right)
#   {caps A B}           the MiM capacitors of A's array (left) and of B's
#                        (right), in a row of their own
# Each part stands sgap from the centre rows beside it (its own height, so
# a part beside narrow rows comes in closer than one beside wide rows).
namespace eval ::lay::fp {
    variable sgap 200   ;# side part to centre column, across
    variable vgap 150   ;# centre rows this far above or below a side part still count
}
# An array's strings, shortest first (with their end nets)
proc ::lay::fp::sorted_strings {st} {
    set idx [lsort -integer -index 1 [lmap s [dict get $st strings] i [lsearch -all [dict get $st strings] *] {
        list $i [llength $s]
    }]]
    foreach key {strings starts ends} {
        set l [dict get $st $key]
        dict set st $key [lmap p $idx {lindex $l [lindex $p 0]}]
    }
    return $st
}

# An array structure (strings sorted) split into n rows: whole strings,
# the longest first to the row with the fewest units, each row's strings
# shortest first again, two dummies a row (in the schematic's order).
proc ::lay::fp::fold {st n inst} {
    set d [dict get $st dummies]
    if {[llength $d] != 2 * $n} { error "$inst: [llength $d] dummy units for $n rows (the schematic needs two a row)" }
    set strs [dict get $st strings]
    set cnt [lrepeat $n 0]
    set rowof [dict create]
    foreach p [lsort -integer -decreasing -index 1 [lmap s $strs i [lsearch -all $strs *] { list $i [llength $s] }]] {
        lassign $p i len
        set r 0
        for {set k 1} {$k < $n} {incr k} { if {[lindex $cnt $k] < [lindex $cnt $r]} { set r $k } }
        lset cnt $r [expr {[lindex $cnt $r] + $len}]
        dict lappend rowof $r $i
    }
    set out {}
    for {set r 0} {$r < $n} {incr r} {
        set idx [lsort -integer [dict get $rowof $r]]
        set row $st
        foreach key {strings starts ends} {
            set l [dict get $st $key]
            dict set row $key [lmap i $idx {lindex $l $i}]
        }
        dict set row dummies [lrange $d [expr {2 * $r}] [expr {2 * $r + 1}]]
        lappend out $row
    }
    return $out
}

# One part of a side column, drawn for the left side: its inner edge (next
# to the centre column) at x = 0. Arrays are drawn mirrored, shortest
# string first, so the string starts (the port net's rail) crowd at the
# inner end; folded rows stacked bottom to top. The switches stand in the
# order of their strings, the first string's switch innermost.
proc ::lay::fp::side_part {item which} {
    variable flat
    variable gap
    lassign $item kind a b nrows flip
    if {$nrows eq ""} { set nrows 1 }
    set inst [expr {$which eq "l" ? $a : $b}]
    set st [sorted_strings [::lay::sp::array_structure $flat $inst]]
    switch -- $kind {
        arrays {
            set wr [res_width [lindex [dict get $st unit] 0]]
            set out {}
            set i 0
            foreach rst [fold $st $nrows $inst] {
                set nm [expr {$nrows > 1 ? "$inst:r$i" : $inst}]
                set arr [::lay::array [dict create struct $rst wr $wr name $nm inst $inst vss VSS]]
                if {$flip eq "flip"} { set arr [::lay::flipy $arr] }
                lassign [dict get $arr bbox] x1 y1 x2 y2
                set m [::lay::block]
                ::lay::place m $arr $x1 0 1
                dict set m bbox [::lay::bbox_of $m]
                lappend out $m
                incr i
            }
            return $out
        }
        switches {
            # rank of each switch: position of its string (by end net)
            set rank [string_rank $st]
            set sw {}
            foreach n [dict get $st switches] {
                set pins [dict get [dev $n] pins]
                set r 999
                foreach role {d s} {
                    if {[dict exists $rank [dict get $pins $role]]} { set r [dict get $rank [dict get $pins $role]] }
                }
                lappend sw [list $n $r]
            }
            set sw [lsort -integer -decreasing -index 1 $sw]
            set blocks [lmap p $sw { mos_block [dev [lindex $p 0]] 1 }]
            set b [::lay::mosrow [dict create type n blocks $blocks name "[string map {/ _} $a]_side_$which" vdd VDD vss VSS]]
            return [list [right_at_zero $b [lindex [dict get $b bbox] 2]]]
        }
        caps {
            # the array's MiM capacitors side by side, in the order of the
            # strings whose end net their bottom plate is on (as the
            # switches); the base capacitor (bottom plate on the port net)
            # innermost
            set rank [string_rank $st]
            set cs {}
            foreach n [dict get $st caps] {
                set c2 [dict get [dev $n] pins c2]
                lappend cs [list $n [expr {[dict exists $rank $c2] ? [dict get $rank $c2] : -1}]]
            }
            if {![llength $cs]} { error "$inst: no MiM capacitors to draw" }
            set blocks [lmap p [lsort -integer -decreasing -index 1 $cs] { cap_block [lindex $p 0] }]
            set b [::lay::strip $blocks 200]
            return [list [right_at_zero $b [lindex [::lay::bbox_of $b] 2]]]
        }
    }
    error "unknown side item $kind"
}

# The position of each string of an array structure by its end net
proc ::lay::fp::string_rank {st} {
    set rank [dict create]
    set i 0
    foreach e [dict get $st ends] { dict set rank $e $i; incr i }
    return $rank
}

# A block moved so that its right edge x2 is at x = 0 (a side part drawn
# for the left side: its inner edge next to the centre column)
proc ::lay::fp::right_at_zero {b x2} {
    set m [::lay::block]
    ::lay::place m $b [expr {-$x2}] 0
    dict set m bbox [::lay::bbox_of $m]
    return $m
}

# A MiM capacitor of the schematic as a block (devices.tcl mimcap)
proc ::lay::fp::cap_block {n} {
    set d [dev $n]
    set pins [dict get $d pins]
    return [::lay::mimcap [dict create w [::lay::sp::iu [dict get $d params w]] l [::lay::sp::iu [dict get $d params l]] \
        name $n nets [dict create c1 [dict get $pins c1] c2 [dict get $pins c2]]]]
}

proc ::lay::fp::columns {topvar rows specs} {
    upvar 1 $topvar top
    variable sgap
    variable vgap
    variable gap
    # the centre column only
    set centre [dict get $top shapes]
    foreach spec $specs {
        if {[lindex $spec 0] ne "column"} { continue }
        lassign $spec - name anchor items
        set r [lsearch -inline -index 0 $rows $anchor]
        if {$r eq ""} { error "column $name: no centre row $anchor" }
        set y [lindex $r 1]
        # each part (each row of a folded array) on its own
        set parts {}
        foreach it $items {
            foreach l [side_part $it l] r [side_part $it r] { lappend parts [list $l $r [lindex $it 0]] }
        }
        set prevkind ""
        foreach p $parts {
            lassign $p pl pr kind
            # a row of MiM caps: room for the tracks to its bars (the
            # router keeps off the caps), as between centre rows (stack)
            if {$kind eq "caps" || $prevkind eq "caps"} { set y [expr {$y + 500}] }
            set prevkind $kind
            lassign [::lay::bbox_of $pl] x1 y1 x2 y2
            set h [expr {$y2 - $y1}]
            set hw 0
            foreach s $centre {
                lassign $s - a c d e
                if {$e < $y - $vgap || $c > $y + $h + $vgap} { continue }
                set hw [expr {max($hw, abs($a), abs($d))}]
            }
            ::lay::place top $pl [expr {-$hw - $sgap - $x2}] [expr {$y - $y1}]
            lassign [::lay::bbox_of $pr] a b c d
            # the right-hand part: the mirror image of the left one
            ::lay::place top $pr [expr {$hw + $sgap + $c}] [expr {$y - $b}] 1
            set y [expr {$y + $h + $gap}]
        }
    }
}

# Bands for the router: one per row, boundaries half way between rows.
proc ::lay::fp::bands {rows} {
    set rows [lsort -integer -index 1 $rows]
    set out {}
    set n [llength $rows]
    for {set i 0} {$i < $n} {incr i} {
        lassign [lindex $rows $i] name y0 y1
        if {$i == 0} { set lo [expr {$y0 - 3000}] } else {
            set lo [expr {([lindex $rows $i-1 2] + $y0) / 2 + 1}]
        }
        if {$i == $n - 1} { set hi [expr {$y1 + 3000}] } else {
            set hi [expr {($y1 + [lindex $rows $i+1 1]) / 2}]
        }
        lappend out [list $name $lo $hi]
    }
    return $out
}

# The differential signal path: inputs, stage outputs, outputs
proc ::lay::fp::signals {} {
    if {[set o [other signals]] ne ""} { return [{*}$o] }
    return {INP INM OUTP OUTM a_p a_m b_p b_m}
}

# Nets routed first, in this order (the signals, then these)
proc ::lay::fp::route_order {} {
    if {[set o [other route_order]] ne ""} { return [{*}$o] }
    return [concat [signals] {VSS VDD B1 B2 B3 B4}]
}

# Net pairs routed as mirror images where their terminals are: the
# differential signals and the nets of mirrored array pairs.
proc ::lay::fp::pairs {terms} {
    set nets [lsort -unique [lmap t $terms {lindex $t 0}]]
    set out [signals]
    set ab {}
    foreach spec [plan] {
        if {[lindex $spec 0] eq "arrays"} { lappend ab [lindex $spec 2] }
        if {[lindex $spec 0] eq "column"} {
            foreach it [lindex $spec 3] { lappend ab [lrange $it 1 2] }
        }
    }
    foreach ab [lsort -unique $ab] {
        lassign $ab a b
        foreach n $nets {
            if {[string match "$a/*" $n]} {
                set m "$b/[string range $n [string length $a/] end]"
                if {$m in $nets} { lappend out $n $m }
            }
        }
    }
    return $out
}

# The ports at the block edge: {net side class use}. Signal pins stand on
# the left (l) or right (r) edge, each net on the side of its devices
# (INP, OUTM left; their partners mirrored on the right), or on the bottom
# edge (b) below the bias and code rows (short: the code inputs drive
# small gates only, and a long wire to a side edge breaks the antenna
# ratio); the supplies get
# a metal4 strap down each side edge, the first in the lower half, the
# second in the upper half. class and use go into the LEF (DIRECTION, USE).
proc ::lay::fp::pins {} {
    if {[set o [other pins]] ne ""} { return [{*}$o] }
    return {
        {VSS - inout ground}
        {VDD - inout power}
        {INP l input signal}
        {INM r input signal}
        {OUTM l output signal}
        {OUTP r output signal}
        {IBIAS b input signal}
        {B1 b input signal}
        {B2 b input signal}
        {B3 b input signal}
        {B4 b input signal}
    }
}

# The block's ports in order: the pins are numbered so (layout/build.tcl),
# and so the extracted subcircuit, the LEF and a parent's instance list
# them. Written here, apart from the schematic: drtia lvs holds the
# schematic's .subckt line to this order.
proc ::lay::fp::port_order {} {
    if {[set o [other port_order]] ne ""} { return [{*}$o] }
    return {VDD VSS INP INM OUTP OUTM IBIAS B1 B2 B3 B4}
}

# Router settings tried: {riser spacing beside signal nets, toward the
# net's centroid}; DRTIA_ROUTE_VARIANTS overrides the list
proc ::lay::fp::variants {} {
    if {[info exists ::env(DRTIA_ROUTE_VARIANTS)]} { return $::env(DRTIA_ROUTE_VARIANTS) }
    if {[set o [other variants]] ne ""} { return [{*}$o] }
    return {{300 1} {300 0} {250 1} {350 1} {350 0}}
}

# Routing wire of each net (iu): metal4 tracks, metal3 risers and the
# pieces out to the pins. Returns a dict net -> length.
proc ::lay::fp::wire {r} {
    set len [dict create]
    foreach t [dict get $r tracks] {
        lassign $t n k a b
        dict incr len $n [expr {$b - $a}]
    }
    foreach t [dict get $r risers] {
        lassign $t n x y1 y2
        dict incr len $n [expr {abs($y2 - $y1)}]
    }
    if {[dict exists $r stubs]} {
        foreach s [dict get $r stubs] { dict incr len [lindex $s 0] [lindex $s 1] }
    }
    return $len
}

# Signal wiring of a routing result (iu): tracks and risers of the signal
# nets, plus three times the difference between the P and M net of a pair
proc ::lay::fp::route_cost {r} {
    set len [dict create]
    foreach n [signals] { dict set len $n 0 }
    foreach t [dict get $r tracks] {
        lassign $t n k a b
        if {[dict exists $len $n]} { dict incr len $n [expr {$b - $a}] }
    }
    foreach t [dict get $r risers] {
        lassign $t n x y1 y2
        if {[dict exists $len $n]} { dict incr len $n [expr {abs($y2 - $y1)}] }
    }
    if {[dict exists $r stubs]} {
        foreach s [dict get $r stubs] {
            lassign $s n l
            if {[dict exists $len $n]} { dict incr len $n $l }
        }
    }
    set c 0
    dict for {n v} $len { incr c $v }
    foreach {p m} [signals] { incr c [expr {3 * abs([dict get $len $p] - [dict get $len $m])}] }
    return $c
}

# Crossing windows of the router: the boxes of the common-centroid pairs,
# where the units of P and M interleave (route.tcl route_cross)
proc ::lay::fp::crossings {top} {
    return [lmap m [dict get $top marks] { expr {[lindex $m 0] eq "pair" ? [lrange $m 2 5] : [continue]} }]
}

# Net pairs whose routes (tracks and risers) are not mirror images in
# routing r: a collector (a track crossing the axis in a common-centroid
# pair, its own mirror image) and its risers to the terminals left out, a
# riser compared by its metal3 (the hull at a collector). The layout check
# holds the drawn geometry on every layer (check.tcl routes).
proc ::lay::fp::unmirrored {r pairs} {
    set bad {}
    set cross [expr {[dict exists $r cross] ? [dict get $r cross] : {}}]
    set ck [dict create]
    dict for {i c} $cross { dict set ck [lindex [dict get $r tracks] $i 0],[lindex [dict get $r tracks] $i 1] 1 }
    foreach {p m} $pairs {
        foreach n [list $p $m] {
            set i -1
            set tr($n) [lsort [lmap t [dict get $r tracks] {
                incr i
                expr {[lindex $t 0] ne $n || [dict exists $cross $i] ? [continue] : ($n eq $p ? [list [lindex $t 1] [expr {-[lindex $t 3]}] [expr {-[lindex $t 2]}]] : [lrange $t 1 3])}
            }]]
            set rs($n) [lsort [lmap t [dict get $r risers] {
                lassign $t nn x y1 y2 kind hull
                if {$nn ne $n} { continue }
                if {$kind eq "bar" && [dict exists $ck $n,[expr {$y2 / 140}]] && $y2 % 140 == 0} { continue }
                if {![llength $hull]} { set hull [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] }
                list [expr {$n eq $p ? -$x : $x}] {*}$hull
            }]]
        }
        if {$tr($p) ne $tr($m) || $rs($p) ne $rs($m)} { lappend bad "$p/$m" }
    }
    return $bad
}

# Route the block top (rows stacked, bands) with router setting v
# {riser spacing beside signal nets, toward the net's centroid}; with its
# ports, the block edge too. Returns the routing dict (shapes, tracks,
# risers, failed, and with ports pins boundary stubs eshapes).
proc ::lay::fp::route_variant {top bands ports v} {
    lassign $v scs cen
    dict set ::lay::rt::P SCS $scs
    set ::lay::rt::usecentroid $cen
    # the strapped nets are joined already
    set rterms [lmap t [dict get $top terms] { expr {[lindex $t 0] in [dict get $top strapped] ? [continue] : $t} }]
    set ::lay::rt::keep [expr {[dict exists $top keep] ? [dict get $top keep] : {}}]
    set r [::lay::rt::route $rterms $bands [route_order] [pairs $rterms] [crossings $top]]
    if {[llength $ports]} {
        # pins and supply straps at the block edge, in this routing's
        # occupancy (route.tcl edge)
        set b $top
        foreach s [dict get $r shapes] { dict lappend b shapes $s }
        set want [lmap p [pins] { expr {[lindex $p 0] in $ports ? $p : [continue]} }]
        foreach p $ports {
            if {[lsearch -index 0 $want $p] < 0} { error "port $p has no pin in ::lay::fp::pins" }
        }
        lassign [::lay::rt::edge $want [signals] [::lay::bbox_of $b]] es epins efailed ebox estubs
        set r [dict merge $r [dict create tracks $::lay::rt::tracks risers $::lay::rt::risers \
            shapes [concat [::lay::rt::draw] $es] eshapes $es pins $epins boundary $ebox stubs $estubs \
            failed [concat [dict get $r failed] $efailed]]]
    }
    return $r
}

# Nets drawn wide (route.tcl widen): the block's plan names them (none in
# the core: its wiring in series with low impedances is strapped, straps)
proc ::lay::fp::wide {} {
    if {[info commands ::lay::fp::${::lay::fp::block}::wide] ne ""} { return [::lay::fp::${::lay::fp::block}::wide] }
    return {}
}

# Everything: returns the top block with routing, plus info.
proc ::lay::fp::build {flatdevs {ports {}}} {
    variable devs
    variable flat
    set flat $flatdevs
    set devs [::lay::sp::index $flatdevs]
    lassign [stack [plan] 0] top rows
    straps top $rows
    columns top $rows [plan]
    set bands [bands $rows]
    # the signal nets: routed first after the supplies, kept apart from
    # everything else (route.tcl)
    set ::lay::rt::sig [dict create]
    foreach n [signals] { dict set ::lay::rt::sig $n 1 }
    # a few router settings; the routing with the least signal wiring
    # (P/M differences counted three times) is kept
    set best ""
    set rterms [lmap t [dict get $top terms] { expr {[lindex $t 0] in [dict get $top strapped] ? [continue] : $t} }]
    foreach v [variants] {
        set r [route_variant $top $bands $ports $v]
        set c [route_cost $r]
        if {[llength [dict get $r failed]]} { set c [expr {$c + 1e12}] }
        # routes of net pairs that are not mirror images: only when nothing else
        set c [expr {$c + 1e9 * [llength [unmirrored $r [pairs $rterms]]]}]
        if {$best eq "" || $c < $bestc} { set best $r; set bestc $c; set bestv $v }
        set lastv $v
    }
    # the wide nets (route.tcl widen), on the kept routing's occupancy (run
    # again when another setting was tried after it)
    set ::lay::rt::wide [wide]
    if {[llength $::lay::rt::wide] && [llength $ports]} {
        if {$bestv ne $lastv} { set best [route_variant $top $bands $ports $bestv] }
        set ws [::lay::rt::widen $rterms [pairs $rterms]]
        set best [dict merge $best [dict create tracks $::lay::rt::tracks risers $::lay::rt::risers \
            shapes [concat [::lay::rt::draw] [dict get $best eshapes] $ws]]]
    }
    set r $best
    dict set r variant $bestv
    foreach s [dict get $r shapes] { dict lappend top shapes $s }
    dict set top bbox [::lay::bbox_of $top]
    dict set top routing [dict remove $r shapes]
    dict set top rows $rows
    dict set top bands $bands
    return $top
}
