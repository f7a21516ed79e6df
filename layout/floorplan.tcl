# drtia layout: floorplan of drtia_core (plain Tcl).
# Rows of generated cells stacked bottom to top, each row centred on x = 0;
# every size comes from the flattened schematic (spice.tcl).
namespace eval ::lay::fp {
    variable devs        ;# name -> device dict
    variable flat        ;# flattened device list
    variable gap 200    ;# iu between rows
    variable wgap 260   ;# between two rows in n-wells (nwell.2a: 1.27 um)
}

# The arrangement: the centre column bottom row first, then the stacks
# beside it. Kinds:
#   mos NAME n|p {devices} ?flip?     one MOS row in a tap ring (flip: mirrored
#                                     in y, drain bars at the bottom)
#   res NAME {{device v|h} ...} ?flip? free resistors (v vertical, h
#                                     horizontal), right half mirrored
#   pair NAME p A B PATTERN ?GSTEP?   common-centroid pair with dummies (gate
#                                     contact on every GSTEP-th drain column)
#   arrays NAME {inst inst}           unit-resistor arrays, the second mirrored
#   switches NAME {inst inst}         the arrays' switches in one NMOS row
#   group NAME {rows}                 rows inside one p-tap guard ring
#   side NAME ROW ALIGN ITEMS ?flip?  a stack beside the centre column (left)
#                                     and its mirror image (right), see sides
# Signal flow: stage 1 (guard ring) -> stage 2 -> stage 3 up the centre
# column, each NMOS load row facing its pair's drains; each stage's load
# arrays beside the stage they load (s1 beside stage 1, s2 beside stage 3's
# inputs), the feedback arrays beside stage 2, half way between the
# stage-3 outputs and the stage-1 inputs. Each net's devices on one side
# (a_m, b_m, OUTM, INP left).
proc ::lay::fp::plan {} {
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
        {side s1_side s1_rl top {{switches XS1/XRB XS1/XRA} {arrays XS1/XRB XS1/XRA}}}
        {pair s2_pair p XS2/XPA XS2/XPB ABBA 4}
        {mos s2_n n {XS2/XLA XS2/XCD XS2/XCE XS2/XLB} flip}
        {mos s2_t p {XS2/XCA XS2/XCT XS2/XT XS2/XCB}}
        {side rf_side s2_pair bottom {{switches XFA XFB} {arrays XFA XFB}} flip}
        {pair s3_pair p XS3/XPA XS3/XPB ABBA 4}
        {mos s3_n n {XS3/XLA XS3/XCD XS3/XCE XS3/XLB} flip}
        {res s3_r {{XS3/XRB v} {XS3/XRA v}}}
        {mos s3_t p {XS3/XCA XS3/XCT XS3/XT XS3/XCB}}
        {side s2_side s3_pair bottom {{switches XS2/XRB XS2/XRA} {arrays XS2/XRB XS2/XRA}} flip}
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
    set b [::lay::pair [dict create a [dev [dict get $p a]] b [dev [dict get $p b]] \
        pattern [dict get $p pattern] type [dict get $p type] dummy_nf 2 vdd VDD gstep [dict get $p gstep] \
        name [dict get $p name]]]
    # the pair sits in its own n-tap ring (nwell)
    lassign [dict get $b bbox] x1 y1 x2 y2
    set s [::lay::block]
    ::lay::place s $b [expr {-$x1}] [expr {-$y1}]
    set r [::lay::ring [dict create kind ntap w [expr {$x2 - $x1}] h [expr {$y2 - $y1}] \
        net VDD name [dict get $p name] margin $::lay::ring_margin]]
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

# Build one row spec into a block; adds a "row" mark.
proc ::lay::fp::row {spec} {
    set kind [lindex $spec 0]
    set name [lindex $spec 1]
    switch -- $kind {
        mos {
            set b [row_mos [dict create name $name type [lindex $spec 2] devices [lindex $spec 3]]]
            if {[lindex $spec 4] eq "flip"} { set b [::lay::flipy $b] }
        }
        res {
            set b [row_res [dict create name $name items [lindex $spec 2]]]
            if {[lindex $spec 3] eq "flip"} { set b [::lay::flipy $b] }
        }
        pair {
            set gs [lindex $spec 6]
            set b [row_pair [dict create name $name type [lindex $spec 2] a [lindex $spec 3] b [lindex $spec 4] pattern [lindex $spec 5] \
                gstep [expr {$gs eq "" ? 1 : $gs}]]]
        }
        arrays { set b [row_arrays [dict create name $name insts [lindex $spec 2]]] }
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
    foreach spec $specs {
        if {[lindex $spec 0] eq "side"} { continue }
        # two n-well rows in a row: the wells keep their spacing
        set well [expr {[lindex $spec 0] eq "pair" || ([lindex $spec 0] eq "mos" && [lindex $spec 2] eq "p")}]
        if {$well && $prevwell} { set y [expr {$y + $wgap - $gap}] }
        set prevwell $well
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

# ---- side stacks ---------------------------------------------------------
# {side NAME ANCHOR ALIGN ITEMS ?flip?}: blocks beside the centre column, a
# left stack and its mirror image on the right, each ITEM one of
#   {arrays A B}     the unit-resistor array of instance A (left) and B (right)
#   {switches A B}   the switches of A's array (left) and of B's (right)
# stacked bottom to top (the whole stack mirrored in y with flip). ALIGN
# bottom: the stack's bottom at the bottom of centre row ANCHOR; top: its
# top at the top of ANCHOR. The stacks keep sgap from the centre column.
namespace eval ::lay::fp {
    variable sgap 600   ;# side stack to centre column, across
    variable vgap 150   ;# centre rows this far above or below a side stack still count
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

# One part of a side stack, drawn for the left side: its inner edge (next
# to the centre column) on the right. Arrays are drawn mirrored, shortest
# string first, so the string starts (the port net's rail) crowd at the
# inner end; the switches stand in the order of their strings, the first
# string's switch innermost.
proc ::lay::fp::side_part {item which name} {
    variable flat
    lassign $item kind a b
    set inst [expr {$which eq "l" ? $a : $b}]
    set st [sorted_strings [::lay::sp::array_structure $flat $inst]]
    switch -- $kind {
        arrays {
            set wr [res_width [lindex [dict get $st unit] 0]]
            set arr [::lay::array [dict create struct $st wr $wr name $inst vss VSS]]
            lassign [dict get $arr bbox] x1 y1 x2 y2
            set m [::lay::block]
            ::lay::place m $arr 0 0 1
            dict set m bbox [::lay::bbox_of $m]
            return $m
        }
        switches {
            # rank of each switch: position of its string (by end net)
            set rank [dict create]
            set i 0
            foreach e [dict get $st ends] { dict set rank $e $i; incr i }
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
            return [::lay::mosrow [dict create type n blocks $blocks name ${name}_$which vdd VDD vss VSS]]
        }
    }
    error "unknown side item $kind"
}

proc ::lay::fp::side_stack {spec which} {
    variable gap
    lassign $spec - name anchor align items flip
    set st [::lay::block]
    set y 0
    foreach it $items {
        set b [side_part $it $which $name]
        lassign [::lay::bbox_of $b] x1 y1 x2 y2
        # left: the inner (right) edge at x = 0; right: mirror image
        ::lay::place st $b [expr {-$x2}] [expr {$y - $y1}]
        set y [expr {$y + $y2 - $y1 + $gap}]
    }
    if {$flip eq "flip"} { set st [::lay::flipy $st] }
    if {$which eq "r"} {
        set m [::lay::block]
        if {[fault] eq "translate"} {
            # planted fault (layoutfaults): a translated copy, not the mirror image
            lassign [::lay::bbox_of $st] x1 - x2
            ::lay::place m $st [expr {$x2 - $x1}] 0 0
        } else {
            ::lay::place m $st 0 0 1
        }
        set st $m
    }
    dict set st bbox [::lay::bbox_of $st]
    return $st
}

# A generator fault to plant (DRTIA_FAULT, set only by drtia layoutfaults)
proc ::lay::fp::fault {} {
    return [expr {[info exists ::env(DRTIA_FAULT)] ? $::env(DRTIA_FAULT) : ""}]
}

proc ::lay::fp::sides {topvar rows specs} {
    upvar 1 $topvar top
    variable sgap
    variable vgap
    set shapes [dict get $top shapes]
    foreach spec $specs {
        if {[lindex $spec 0] ne "side"} { continue }
        lassign $spec - name anchor align
        set r [lsearch -inline -index 0 $rows $anchor]
        if {$r eq ""} { error "side $name: no centre row $anchor" }
        lassign $r - ry0 ry1
        foreach which {l r} {
            set b [side_stack $spec $which]
            lassign [dict get $b bbox] x1 y1 x2 y2
            set dy [expr {$align eq "top" ? $ry1 - $y2 : $ry0 - $y1}]
            # half width of the centre column over the stack's height
            set hw 0
            foreach s $shapes {
                lassign $s - a c d e
                if {$e < $y1 + $dy - $vgap || $c > $y2 + $dy + $vgap} { continue }
                set hw [expr {max($hw, abs($a), abs($d))}]
            }
            set dx [expr {$which eq "l" ? -$hw - $sgap : $hw + $sgap}]
            ::lay::place top $b $dx $dy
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
proc ::lay::fp::signals {} { return {INP INM OUTP OUTM a_p a_m b_p b_m} }

# Net pairs routed as mirror images where their terminals are: the
# differential signals and the nets of mirrored array pairs.
proc ::lay::fp::pairs {terms} {
    set nets [lsort -unique [lmap t $terms {lindex $t 0}]]
    set out [signals]
    set ab {}
    foreach spec [plan] {
        if {[lindex $spec 0] eq "arrays"} { lappend ab [lindex $spec 2] }
        if {[lindex $spec 0] eq "side"} {
            foreach it [lindex $spec 4] { lappend ab [lrange $it 1 2] }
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

# Router settings tried: {riser spacing beside signal nets, toward the
# net's centroid}; DRTIA_ROUTE_VARIANTS overrides the list
proc ::lay::fp::variants {} {
    if {[info exists ::env(DRTIA_ROUTE_VARIANTS)]} { return $::env(DRTIA_ROUTE_VARIANTS) }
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

# Everything: returns the top block with routing, plus info.
proc ::lay::fp::build {flatdevs {ports {}}} {
    variable devs
    variable flat
    set flat $flatdevs
    set devs [::lay::sp::index $flatdevs]
    lassign [stack [plan] 0] top rows
    sides top $rows [plan]
    set bands [bands $rows]
    # the signal nets: routed first after the supplies, kept apart from
    # everything else (route.tcl)
    set ::lay::rt::sig [dict create]
    foreach n [signals] { dict set ::lay::rt::sig $n 1 }
    # a few router settings; the routing with the least signal wiring
    # (P/M differences counted three times) is kept
    set best ""
    foreach v [variants] {
        lassign $v scs cen
        dict set ::lay::rt::P SCS $scs
        set ::lay::rt::usecentroid $cen
        set r [::lay::rt::route [dict get $top terms] $bands [concat [signals] {VSS VDD}] [pairs [dict get $top terms]]]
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
                shapes [concat [::lay::rt::draw] $es] pins $epins boundary $ebox stubs $estubs \
                failed [concat [dict get $r failed] $efailed]]]
        }
        set c [route_cost $r]
        if {[llength [dict get $r failed]]} { set c [expr {$c + 1e12}] }
        if {$best eq "" || $c < $bestc} { set best $r; set bestc $c; set bestv $v }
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
