# drtia layout: checks RC extraction cannot make (plain Tcl).
# They read what Magic wrote, not what the generator meant to draw:
#   drtia_core.mag  paint and labels (guard ring and its contacts, mirror
#                   images, routes; nets from the paint by conn.tcl)
#   drtia_core.ext  extracted devices with positions and terminal nets
#                   (pairs, dummies, array ends), the supply node's point
#   drtia_core.info only to know where the structures are (marks) and
#                   which nets are the first-stage inputs.
# The C balance reads the C-only extraction (pex.tcl) through its caller.
# Each check returns {name ok message}.
namespace eval ::lay::chk {}

# Rects of the given layers in a .mag file: dict layer -> {{x1 y1 x2 y2} ...}
# plus "use" -> {{cell x y} ...} (translation of each instance).
proc ::lay::chk::read_mag {file layers} {
    set f [open $file r]
    set out [dict create use {}]
    foreach l $layers { dict set out $l {} }
    set cur ""
    set use ""
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> cur]} { continue }
        if {[regexp {^use (\S+)} $line -> use]} { set cur "" ; continue }
        if {$use ne "" && [regexp {^transform (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $line -> a b c d e g]} {
            dict lappend out use [list $use $c $g $a]
            set use ""
            continue
        }
        if {$cur ne "" && [dict exists $out $cur] && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} {
            dict lappend out $cur [list $x1 $y1 $x2 $y2]
        }
    }
    close $f
    return $out
}

# Devices of a .ext file: {{model x y terms} ...}; terms = node names after
# the substrate: MOS {gate source drain}, resistor {body? a b} (as written).
proc ::lay::chk::read_ext {file} {
    set f [open $file r]
    set devs {}
    set uses {}
    while {[gets $f line] >= 0} {
        if {[string match "device *" $line]} {
            set names [regexp -all -inline {"[^"]*"} $line]
            set names [lmap n $names { string trim $n \" }]
            lassign $line - kind model x y
            lappend devs [list $model $x $y [lrange $names 1 end] $kind]
        } elseif {[regexp {^use (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)} $line -> cell inst a b c d e g]} {
            lappend uses [list $cell $c $g]
        }
    }
    close $f
    return [list $devs $uses]
}

proc ::lay::chk::read_info {file} {
    set f [open $file r]
    set d [dict create]
    while {[gets $f line] >= 0} {
        if {[string trim $line] eq ""} { continue }
        dict set d [lindex $line 0] [lindex $line 1]
    }
    close $f
    return $d
}

# Is every seed point enclosed by the union of rects (no path to the window
# border through uncovered area)? Flood fill on the grid of rect edges.
proc ::lay::chk::enclosed {rects seeds window} {
    lassign $window wx1 wy1 wx2 wy2
    set xs [list $wx1 $wx2]
    set ys [list $wy1 $wy2]
    set rs {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        if {$x2 < $wx1 || $x1 > $wx2 || $y2 < $wy1 || $y1 > $wy2} { continue }
        lappend rs $r
        lappend xs $x1 $x2
        lappend ys $y1 $y2
    }
    foreach s $seeds { lassign $s x y; lappend xs $x [expr {$x + 1}]; lappend ys $y [expr {$y + 1}] }
    set xs [lsort -integer -unique $xs]
    set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]
    set ny [expr {[llength $ys] - 1}]
    set xi [dict create]; set i 0; foreach x $xs { dict set xi $x $i; incr i }
    set yi [dict create]; set i 0; foreach y $ys { dict set yi $y $i; incr i }
    # blocked cells
    set blk [dict create]
    foreach r $rs {
        lassign $r x1 y1 x2 y2
        set x1 [expr {max($x1, $wx1)}]; set x2 [expr {min($x2, $wx2)}]
        set y1 [expr {max($y1, $wy1)}]; set y2 [expr {min($y2, $wy2)}]
        for {set i [dict get $xi $x1]} {$i < [dict get $xi $x2]} {incr i} {
            for {set j [dict get $yi $y1]} {$j < [dict get $yi $y2]} {incr j} {
                dict set blk $i,$j 1
            }
        }
    }
    set bad {}
    foreach s $seeds {
        lassign $s x y name
        set i [dict get $xi $x]
        set j [dict get $yi $y]
        if {[dict exists $blk $i,$j]} { continue }
        set seen [dict create $i,$j 1]
        set todo [list [list $i $j]]
        set out 0
        while {[llength $todo] && !$out} {
            set todo [lassign $todo c]
            lassign $c i j
            foreach {di dj} {1 0 -1 0 0 1 0 -1} {
                set a [expr {$i + $di}]
                set b [expr {$j + $dj}]
                if {$a < 0 || $b < 0 || $a >= $nx || $b >= $ny} { set out 1; break }
                if {[dict exists $blk $a,$b] || [dict exists $seen $a,$b]} { continue }
                dict set seen $a,$b 1
                lappend todo [list $a $b]
            }
        }
        if {$out} { lappend bad $name }
    }
    return $bad
}

# Guard ring: the p-tap paint of the top cell must separate every
# first-stage device (positions from the extraction) from the outside.
proc ::lay::chk::guard {dir info devs} {
    set g ""
    foreach m [dict get $info marks] {
        if {[lindex $m 0] eq "guard"} { set g $m }
    }
    if {$g eq ""} { return [list guard_ring 0 "no first-stage guard region in the layout info"] }
    lassign $g - name x1 y1 x2 y2
    set mag [read_mag [file join $dir drtia_core.mag] {psubdiff psubdiffcont}]
    set rects [concat [dict get $mag psubdiff] [dict get $mag psubdiffcont]]
    # first-stage devices: extracted devices inside the region (pair, tail,
    # loads, CMFB of stage 1) -- their positions come from the extraction
    set seeds {}
    foreach d $devs {
        lassign $d model x y
        if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} { lappend seeds [list $x $y "$model@$x,$y"] }
    }
    if {[llength $seeds] < 4} { return [list guard_ring 0 "first stage region holds [llength $seeds] devices"] }
    set m 4000
    set bad [enclosed $rects $seeds [list [expr {$x1 - $m}] [expr {$y1 - $m}] [expr {$x2 + $m}] [expr {$y2 + $m}]]]
    if {[llength $bad]} {
        return [list guard_ring 0 "p-tap guard ring around $name is open: [llength $bad] of [llength $seeds] devices reach the outside (e.g. [lindex $bad 0])"]
    }
    return [list guard_ring 1 "closed p-tap ring around $name encloses its [llength $seeds] devices"]
}

# Input pair: pfets with gates on the two input nets interleaved
# symmetrically (common centroid), MOS dummies at both ends of the row.
proc ::lay::chk::pair {dir info devs uses gp gm label {kind *pfet*} {dummy drtia_dummy_*}} {
    set a {}; set b {}
    foreach d $devs {
        lassign $d model x y terms
        if {![string match $kind $model]} { continue }
        set g [lindex $terms 0]
        if {$g eq $gp} { lappend a [list $x $y] }
        if {$g eq $gm} { lappend b [list $x $y] }
    }
    if {![llength $a] || [llength $a] != [llength $b]} {
        return [list [list "$label common centroid" 0 "gates on $gp: [llength $a] fingers, on $gm: [llength $b]"]]
    }
    set ya [lsort -unique [lmap p [concat $a $b] {lindex $p 1}]]
    set ca 0.0; foreach p $a { set ca [expr {$ca + [lindex $p 0]}] }
    set cb 0.0; foreach p $b { set cb [expr {$cb + [lindex $p 0]}] }
    set ca [expr {$ca / [llength $a]}]
    set cb [expr {$cb / [llength $b]}]
    # sequence of fingers along x
    set all [lsort -integer -index 0 [concat [lmap p $a {list [lindex $p 0] A}] [lmap p $b {list [lindex $p 0] B}]]]
    set seq [join [lmap p $all {lindex $p 1}] ""]
    # compress runs
    regsub -all {A+} $seq A s
    regsub -all {B+} $s B s
    set msgs {}
    set ok 1
    if {abs($ca - $cb) > 50} { set ok 0; lappend msgs "centroids differ by [format %.2f [expr {abs($ca - $cb) / 200.0}]] um" }
    if {[string length $s] < 3} { set ok 0; lappend msgs "units not interleaved ($s)" }
    if {[llength $ya] > 1 && [llength $ya] != 2} { }
    set res1 [list "$label common centroid" $ok [expr {$ok ? "[llength $a]+[llength $b] fingers, runs $s along x, centroid offset [format %.3f [expr {abs($ca - $cb) / 200.0}]] um" : [join $msgs {; }]}]]
    # dummies: instances of dummy cells on the same row, one left of all
    # fingers and one right of them, within 3 um
    set xmin [lindex $all 0 0]
    set xmax [lindex $all end 0]
    set y0 [tcl::mathfunc::min {*}$ya]
    set left 0; set right 0
    foreach u $uses {
        lassign $u cell x y
        if {![string match $dummy $cell]} { continue }
        if {abs($y - $y0) > 400} { continue }
        if {$x < $xmin && $xmin - $x < 1200} { incr left }
        if {$x > $xmax && $x - $xmax < 1200} { incr right }
    }
    set ok2 [expr {$left >= 1 && $right >= 1}]
    set res2 [list "$label dummies" $ok2 "MOS dummies left: $left, right: $right"]
    return [list $res1 $res2]
}

# Each resistor array row (positions from the layout info) must start and
# end with a dummy unit: a resistor whose both ends are on the supply net.
proc ::lay::chk::arrays {info devs vss} {
    set out {}
    foreach m [dict get $info marks] {
        if {[lindex $m 0] ne "array"} { continue }
        lassign $m - name x1 y1 x2 y2
        set rs {}
        foreach d $devs {
            lassign $d model x y terms
            if {![string match *res_high_po* $model]} { continue }
            if {$x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} { lappend rs $d }
        }
        if {[llength $rs] < 3} { lappend out [list "array $name dummy ends" 0 "[llength $rs] units found"]; continue }
        set rs [lsort -integer -index 1 $rs]
        set ends [list [lindex $rs 0] [lindex $rs end]]
        set ok 1
        set msg {}
        foreach e $ends side {left right} {
            set t [lrange [lindex $e 3] end-1 end]
            if {[lindex $t 0] ne $vss || [lindex $t 1] ne $vss} {
                set ok 0
                lappend msg "$side end unit is not a dummy (ends on [join $t {, }])"
            }
        }
        lappend out [list "array $name dummy ends" $ok [expr {$ok ? "[llength $rs] units, dummies at both ends" : [join $msg {; }]}]]
    }
    if {[llength $out] == 0} { lappend out [list arrays 0 "no resistor arrays in the layout info"] }
    return $out
}

# All checks on a layout folder whose drtia_core.ext is fresh; caps: the
# extracted C of the signal nets (fF, from the C-only extraction).
proc ::lay::chk::all {dir caps} {
    set info [read_info [file join $dir drtia_core.info]]
    lassign [read_ext [file join $dir drtia_core.ext]] devs uses
    set paint [paint $dir drtia_core]
    set nets [nets $paint]
    set res {}
    lappend res [guard $dir $info $devs]
    lappend res [ring_contacts $info $paint $nets [ext_nodes [file join $dir drtia_core.ext]]]
    foreach {gp gm label} {INP INM "stage-1 input pair" a_p a_m "stage-2 pair" b_p b_m "stage-3 pair"} {
        foreach r [pair $dir $info $devs $uses $gp $gm $label] { lappend res $r }
    }
    foreach r [arrays $info $devs VSS] { lappend res $r }
    foreach r [mirrors $info $paint] { lappend res $r }
    foreach r [routes $info $paint $nets $devs] { lappend res $r }
    foreach r [cbalance $caps] { lappend res $r }
    return $res
}

# ---- geometry as Magic wrote it ------------------------------------------
# All paint of a cell, subcells flattened: dict layer -> {{x1 y1 x2 y2} ...};
# with labels: also "labels" -> {{name layer x1 y1 x2 y2} ...} of the top.
proc ::lay::chk::paint {dir cell {t {1 0 0 0 1 0}}} {
    set f [open [file join $dir $cell.mag] r]
    set out [dict create labels {}]
    set cur ""; set use ""
    while {[gets $f line] >= 0} {
        if {[regexp {^<< (\S+) >>} $line -> cur]} { continue }
        if {[regexp {^use (\S+)} $line -> use]} { set cur ""; continue }
        if {$use ne "" && [regexp {^transform (.*)$} $line -> tu]} {
            dict for {l rs} [paint $dir $use [xfcat $tu $t]] {
                if {$l ne "labels"} { dict lappend out $l {*}$rs }
            }
            set use ""
        } elseif {$cur eq "labels" && [regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)} $line -> l a b c d n]} {
            dict lappend out labels [list $n $l $a $b $c $d]
        } elseif {$cur ni {"" labels checkpaint} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> a b c d]} {
            dict lappend out $cur [xf [list $a $b $c $d] $t]
        }
    }
    close $f
    return $out
}

# Magic transform {a b c d e f}: x' = a x + b y + c, y' = d x + e y + f
proc ::lay::chk::xf {r t} {
    lassign $r x1 y1 x2 y2
    lassign $t a b c d e f
    set xa [expr {$a * $x1 + $b * $y1 + $c}]; set ya [expr {$d * $x1 + $e * $y1 + $f}]
    set xb [expr {$a * $x2 + $b * $y2 + $c}]; set yb [expr {$d * $x2 + $e * $y2 + $f}]
    return [list [expr {min($xa, $xb)}] [expr {min($ya, $yb)}] [expr {max($xa, $xb)}] [expr {max($ya, $yb)}]]
}

# transform u followed by t
proc ::lay::chk::xfcat {u t} {
    lassign $u a b c d e f
    lassign $t A B C D E F
    return [list [expr {$A*$a + $B*$d}] [expr {$A*$b + $B*$e}] [expr {$A*$c + $B*$f + $C}] \
                 [expr {$D*$a + $E*$d}] [expr {$D*$b + $E*$e}] [expr {$D*$c + $E*$f + $F}]]
}

# Canonical form of the union of rects inside window w: horizontal bands
# {y1 y2 {x1 x2 ...}}, neighbouring equal bands merged. Two regions are
# equal exactly when their canonical forms are.
proc ::lay::chk::strips {rects w} {
    lassign $w wx1 wy1 wx2 wy2
    set rs {}; set ys {}
    foreach r $rects {
        lassign $r x1 y1 x2 y2
        set x1 [expr {max($x1, $wx1)}]; set x2 [expr {min($x2, $wx2)}]
        set y1 [expr {max($y1, $wy1)}]; set y2 [expr {min($y2, $wy2)}]
        if {$x1 >= $x2 || $y1 >= $y2} { continue }
        lappend rs [list $x1 $y1 $x2 $y2]
        lappend ys $y1 $y2
    }
    set ys [lsort -integer -unique $ys]
    set rs [lsort -integer -index 1 $rs]
    set out {}; set act {}; set k 0; set n [llength $rs]
    foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        while {$k < $n && [lindex $rs $k 1] <= $ya} { lappend act [lindex $rs $k]; incr k }
        set keep {}
        foreach r $act { if {[lindex $r 3] > $ya} { lappend keep $r } }
        set act $keep
        set iv {}
        foreach r [lsort -integer -index 0 $act] {
            lassign $r x1 - x2
            if {[llength $iv] && $x1 <= [lindex $iv end]} {
                lset iv end [expr {max($x2, [lindex $iv end])}]
            } else { lappend iv $x1 $x2 }
        }
        if {[llength $out] && [lindex $out end 2] eq $iv && [lindex $out end 1] == $ya} {
            lset out end 1 $yb
        } elseif {[llength $iv]} { lappend out [list $ya $yb $iv] }
    }
    return $out
}

# Layers on which the geometry g inside window w is not the mirror image
# (about x = ax2/2) of the geometry h inside the mirrored window.
proc ::lay::chk::asym {g h w ax2 layers} {
    lassign $w x1 y1 x2 y2
    set bad {}
    foreach l $layers {
        set ra {}; set rb {}
        if {[dict exists $g $l]} {
            foreach r [dict get $g $l] {
                lassign $r a b c d
                if {$ax2 - $c < $x2 && $ax2 - $a > $x1 && $b < $y2 && $d > $y1} { lappend ra [list [expr {$ax2 - $c}] $b [expr {$ax2 - $a}] $d] }
            }
        }
        if {[dict exists $h $l]} {
            foreach r [dict get $h $l] {
                lassign $r a b c d
                if {$a < $x2 && $c > $x1 && $b < $y2 && $d > $y1} { lappend rb $r }
            }
        }
        set a [strips $ra $w]
        set b [strips $rb $w]
        if {$a ne $b} { lappend bad $l }
    }
    return $bad
}

# The halves of each differential structure, mirror images about the axis
# (the centre of the stage-1 pair) on the layers of the devices and their
# metal2 bars (metal2 taken with the vias in its plane: where the router
# lands a riser, via2 is part of the bar;
# the metal3/metal4 track routing above is compared net by net in routes): each common-centroid pair with itself, each A/B device
# (loads, sources' resistors, CMFB pair, output resistors), each A/B array
# and each left/right switch row.
namespace eval ::lay::chk {
    variable routing {via2 metal3 via3 metal4}
    variable partner [list {(XLA|XRLA|XRGA|XCA|XRA|XFA)(:r\d+)?$} {_l$}]
}

proc ::lay::chk::mark {info kind name} {
    set m [lsearch -inline -index 1 [lsearch -all -inline -index 0 [dict get $info marks] $kind] $name]
    if {$m eq ""} { error "layout info has no $kind mark $name" }
    return $m
}

# twice the x of the axis: the centre of the stage-1 pair
proc ::lay::chk::axis2 {info} {
    lassign [lrange [mark $info pair s1_pair] 2 5] x1 - x2
    return [expr {$x1 + $x2}]
}

proc ::lay::chk::structures {info} {
    variable partner
    set out {}
    set marks [dict get $info marks]
    foreach m $marks {
        lassign $m kind name x1 y1 x2 y2
        if {$kind eq "pair"} { lappend out [list "$name" [list $x1 $y1 $x2 $y2] {}]; continue }
        if {$kind ni {mos res array ring}} { continue }
        set re [lindex $partner [expr {$kind eq "ring"}]]
        if {![regexp $re $name]} { continue }
        # (a folded array: row by row, XRA:r0 with XRB:r0)
        set pn [expr {$kind eq "ring" ? [regsub {_l$} $name _r] : [regsub {A(:r\d+)?$} $name {B\1}]}]
        set p [lsearch -inline -index 1 [lsearch -all -inline -index 0 $marks $kind] $pn]
        if {$p eq ""} { lappend out [list "$name/$pn" {} "no $pn"]; continue }
        # resistor marks hold the body: add the heads, at the ends of its
        # length (x for a resistor lying down, whose y extent is its width)
        set gx 0; set gy 0
        if {$kind eq "res"} {
            if {$y2 - $y1 == [dict get [lindex $m 6] wr]} { set gx 432 } else { set gy 432 }
        }
        lappend out [list "$name/$pn" [list [expr {$x1 - $gx}] [expr {$y1 - $gy}] [expr {$x2 + $gx}] [expr {$y2 + $gy}]] \
            [list [expr {[lindex $p 2] - $gx}] [expr {[lindex $p 3] - $gy}] [expr {[lindex $p 4] + $gx}] [expr {[lindex $p 5] + $gy}]]]
    }
    return $out
}

proc ::lay::chk::mirrors {info paint} {
    variable routing
    set ax2 [axis2 $info]
    set layers [lsearch -all -inline -not -regexp [dict keys $paint] "^([join [concat $routing labels] |])\$"]
    foreach v {via1 via2} { if {[dict exists $paint $v]} { dict lappend paint metal2 {*}[dict get $paint $v] } }
    set out {}
    foreach s [structures $info] {
        lassign $s name wa wb
        if {$wb eq "" && $wa eq ""} { lappend out [list "mirror $name" 0 "partner missing"]; continue }
        if {$wb eq ""} { set wb $wa }
        # window: the B half and the mirror image of the A half
        lassign $wa a1 b1 a2 b2
        lassign $wb c1 d1 c2 d2
        set w [list [expr {min($c1, $ax2 - $a2)}] [expr {min($b1, $d1)}] [expr {max($c2, $ax2 - $a1)}] [expr {max($b2, $d2)}]]
        set bad [asym $paint $paint $w $ax2 $layers]
        lappend out [list "mirror $name" [expr {![llength $bad]}] [expr {[llength $bad] ? "not mirror images on [join $bad {, }]" : "mirror images about x = [expr {$ax2 / 400.0}] um"}]]
    }
    return $out
}

# Nets of the paint (connectivity of conn.tcl on what Magic wrote): dict
# shapes, ids (node per shape), bynode (node -> shape indices) and labels
# (label -> node, the top's labels: internal nets on metal4 tracks, ports
# on their pins at the block edge).
proc ::lay::chk::nets {paint} {
    set shapes {}
    dict for {l rs} $paint { if {$l ne "labels"} { foreach r $rs { lappend shapes [list $l {*}$r] } } }
    set ids [::lay::conn::nodes $shapes]
    set by [dict create]
    set i 0
    foreach id $ids { if {$id >= 0} { dict lappend by $id $i }; incr i }
    set lab [dict create]
    foreach lb [dict get $paint labels] {
        lassign $lb n l x1 y1 x2 y2
        # the shapes of the label's layer (contacts to it included)
        set on [lsearch -all -regexp $shapes [expr {$l eq "metal4" ? {^(metal4|via3) } : "^$l "}]]
        if {![dict exists $lab $n]} { dict set lab $n [node_at $shapes $ids $on $x1 $y1 $x2 $y2] }
    }
    return [dict create shapes $shapes ids $ids bynode $by labels $lab]
}

# node of the first of the shapes (indices idx) touching a box, or -1
proc ::lay::chk::node_at {shapes ids idx x1 y1 x2 y2} {
    foreach i $idx {
        lassign [lindex $shapes $i] - a b c d
        if {$a <= $x2 && $c >= $x1 && $b <= $y2 && $d >= $y1 && [lindex $ids $i] >= 0} { return [lindex $ids $i] }
    }
    return -1
}

# geometry of a node: dict layer -> rects. Magic writes a via as a type of
# its own, a hole in the metals it joins: each via is also folded into
# both metals (metal2 is then the same as in mirrors), so a metal is
# compared whole and the vias on their own layer.
namespace eval ::lay::chk {
    variable vialayers {viali {locali metal1} via1 {metal1 metal2} via2 {metal2 metal3} via3 {metal3 metal4} via4 {metal4 metal5}}
}

proc ::lay::chk::geom {nets node} {
    variable vialayers
    set g [dict create]
    if {![dict exists $nets bynode $node]} { return $g }
    foreach i [dict get $nets bynode $node] {
        set s [lindex [dict get $nets shapes] $i]
        set l [lindex $s 0]
        dict lappend g $l [lrange $s 1 4]
        if {[dict exists $vialayers $l]} {
            foreach m [dict get $vialayers $l] { dict lappend g $m [lrange $s 1 4] }
        }
    }
    return $g
}

# The differential net pairs of the core, in one place: their routes are
# held as mirror images (routes) and their extracted C balanced (cbalance;
# lib/drtia/layout.tcl extracts the C of these nets).
namespace eval ::lay::chk { variable diff {INP INM OUTP OUTM a_p a_m b_p b_m} }

# Rects covering the plane outside the boxes ws (a frame of +-big).
proc ::lay::chk::outside {ws} {
    set big 10000000
    set ys [list -$big $big]
    foreach w $ws { lappend ys [lindex $w 1] [lindex $w 3] }
    set ys [lsort -integer -unique $ys]
    set out {}
    foreach ya [lrange $ys 0 end-1] yb [lrange $ys 1 end] {
        set xs [list -$big]
        foreach w [lsort -integer -index 0 $ws] {
            lassign $w x1 y1 x2 y2
            if {$y1 <= $ya && $y2 >= $yb} { lappend xs $x1 $x2 }
        }
        lappend xs $big
        foreach {xa xb} $xs { if {$xa < $xb} { lappend out [list $xa $ya $xb $yb] } }
    }
    return $out
}

# Rects of a region (its canonical strips) inside window w
proc ::lay::chk::pieces {rects w} {
    set out {}
    foreach s [strips $rects $w] {
        lassign $s ya yb iv
        foreach {xa xb} $iv { lappend out [list $xa $ya $xb $yb] }
    }
    return $out
}

# Routes of the differential nets as mirror images (about x = ax2/2), on
# every layer, read from the paint Magic wrote and the nets of conn.tcl:
# the signal pairs of diff and the feedback and load array nets (XFA.* /
# XFB.*, X.XRA.* / X.XRB.*), routing layers (via2 metal3 via3 metal4)
# included.
#  - Outside the crossing windows, the shapes of P mirrored are exactly
#    those of M (0 tolerance, internal units).
#  - A crossing window is the box of a common-centroid pair with fingers
#    on both P and M (extracted devices): there the units of P and M
#    interleave, each net's terminals are their own mirror image, and both
#    nets cross the axis (route.tcl route_cross). Inside it the union of P
#    and M is its own mirror image on every layer but via3; on via3 what is
#    not its own mirror image pairs up one to one, a via of P with one of M
#    at the mirrored x: the vias by which each exit lands on its own
#    collector, two slots apart.
proc ::lay::chk::routes {info paint nets {devs {}} {pairs ""}} {
    variable diff
    set ax2 [axis2 $info]
    if {$pairs eq ""} {
        set pairs $diff
        foreach n [dict keys [dict get $nets labels]] {
            if {[regexp {^(.*)X(F|R)A(\..*)$} $n -> a k b]} { lappend pairs $n "${a}X${k}B$b" }
        }
    }
    set pw [lmap m [dict get $info marks] { expr {[lindex $m 0] eq "pair" ? [lrange $m 1 5] : [continue]} }]
    set out {}
    foreach {p m} $pairs {
        set np [expr {[dict exists $nets labels $p] ? [dict get $nets labels $p] : -1}]
        set nm [expr {[dict exists $nets labels $m] ? [dict get $nets labels $m] : -1}]
        if {$np < 0 || $nm < 0} { lappend out [list "route $p/$m" 0 "no geometry under a label"]; continue }
        set gp [geom $nets $np]; set gm [geom $nets $nm]
        set layers [lsort -unique [concat [dict keys $gp] [dict keys $gm]]]
        # crossing windows of this pair
        set cw {}; set cn {}
        foreach w $pw {
            lassign $w name x1 y1 x2 y2
            set on {}
            foreach d $devs {
                lassign $d model x y terms
                if {$x > $x1 && $x < $x2 && $y > $y1 && $y < $y2} { lappend on {*}$terms }
            }
            if {$p in $on && $m in $on} { lappend cw [list $x1 $y1 $x2 $y2]; lappend cn $name }
        }
        set bad {}
        foreach w [outside $cw] { lappend bad {*}[asym $gp $gm $w $ax2 $layers] }
        # in the crossings: the pair as one structure
        set gu $gp
        dict for {l rs} $gm { dict lappend gu $l {*}$rs }
        foreach w $cw name $cn {
            foreach l [asym $gu $gu $w $ax2 [lsearch -all -inline -not -exact $layers via3]] { lappend bad "$l in $name" }
            set v {}
            foreach g [list $gp $gm] o {P M} {
                foreach r [pieces [expr {[dict exists $g via3] ? [dict get $g via3] : {}}] $w] { lappend v [list $o {*}$r] }
            }
            set all [lmap r $v {lrange $r 1 4}]
            set un {P {} M {}}
            foreach r $v {
                lassign $r o x1 y1 x2 y2
                if {[list [expr {$ax2 - $x2}] $y1 [expr {$ax2 - $x1}] $y2] ni $all} { dict lappend un $o [list $x1 $y1 $x2 $y2] }
            }
            set um [dict get $un M]
            set left 0
            foreach r [dict get $un P] {
                lassign $r x1 y1 x2 y2
                set i 0
                foreach u $um {
                    lassign $u a b c d
                    if {$a == $ax2 - $x2 && $c == $ax2 - $x1 && $d - $b == $y2 - $y1} { break }
                    incr i
                }
                if {$i < [llength $um]} { set um [lreplace $um $i $i] } else { incr left }
            }
            if {$left || [llength $um]} { lappend bad "via3 in $name" }
        }
        set bad [lsort -unique $bad]
        set xs [expr {[llength $cn] ? ", crossing in [join $cn {, }]" : ""}]
        lappend out [list "route $p/$m" [expr {![llength $bad]}] [expr {[llength $bad] ? "not mirror images on [join $bad {, }]" : "mirror images on [llength $layers] layers ([join $layers { }])$xs"}]]
    }
    return $out
}

# Guard ring contacts: along the whole ring (perimeter coordinate s), no
# stretch without a tap contact longer than gapmax; and the contacts on
# the node that the extraction names as the ring's supply.
# gapmax 15 um: LU.2 of the kit (every N-diffusion within 15 um of a
# contacted P-tap). With no gap longer than 15 um, every point of the ring
# is within 7.5 um of a contact, so the ring alone keeps LU.2 for every
# device within 7.5 um inside it, whatever the devices' own taps.
namespace eval ::lay::chk { variable gapmax 3000 }

proc ::lay::chk::ring_contacts {info paint nets ext} {
    variable gapmax
    set g [lsearch -inline -index 0 [dict get $info marks] guard]
    if {$g eq ""} { return [list guard_contacts 0 "no guard region in the layout info"] }
    set r [mark $info ring [lindex $g 1]]
    lassign $r - name x0 y0 x1 y1 inf
    set t [dict get $inf width]
    set ct [expr {[dict get $inf kind] eq "ptap" ? "psubdiffcont" : "nsubdiffcont"}]
    set W [expr {$x1 - $x0}]; set H [expr {$y1 - $y0}]
    # sides: strip, and s of its start and direction along x or y
    set sides [list [list $x0 $y0 $x1 [expr {$y0 + $t}]] {0 x 1} [list [expr {$x1 - $t}] $y0 $x1 $y1] [list $W y 1] \
                    [list $x0 [expr {$y1 - $t}] $x1 $y1] [list [expr {2 * $W + $H}] x -1] [list $x0 $y0 [expr {$x0 + $t}] $y1] [list [expr {2 * $W + 2 * $H}] y -1]]
    set iv {}
    set cts {}
    foreach {sr how} $sides {
        lassign $sr a b c d
        lassign $how s0 dir sg
        foreach q [expr {[dict exists $paint $ct] ? [dict get $paint $ct] : {}}] {
            lassign $q e f gg h
            if {$e >= $c || $gg <= $a || $f >= $d || $h <= $b} { continue }
            lappend cts $q
            set u [expr {$dir eq "x" ? [list [expr {max($e, $a) - $x0}] [expr {min($gg, $c) - $x0}]] : [list [expr {max($f, $b) - $y0}] [expr {min($h, $d) - $y0}]]}]
            lassign $u u1 u2
            lappend iv [lsort -integer [list [expr {$s0 + $sg * $u1}] [expr {$s0 + $sg * $u2}]]]
        }
    }
    set L [expr {2 * ($W + $H)}]
    if {![llength $iv]} { return [list guard_contacts 0 "ring $name has no tap contact ($ct) along its [expr {$L / 200.0}] um"] }
    set iv [lsort -integer -index 0 $iv]
    set gap 0; set end [lindex $iv end 1]
    set prev [expr {$end - $L}]
    foreach i $iv {
        set gap [expr {max($gap, [lindex $i 0] - $prev)}]
        set prev [expr {max($prev, [lindex $i 1])}]
    }
    set msg [format "ring %s: longest stretch without a tap contact %.2f um (limit %.1f um, LU.2)" $name [expr {$gap / 200.0}] [expr {$gapmax / 200.0}]]
    if {$gap > $gapmax} { return [list guard_contacts 0 $msg] }
    # the supply: the extraction's node of that name, at its point
    set net [dict get $inf net]
    if {![dict exists $ext $net]} { return [list guard_contacts 0 "$msg; the extraction has no node $net"] }
    lassign [dict get $ext $net] px py pt
    set shapes [dict get $nets shapes]; set ids [dict get $nets ids]
    # the node's point on its layer (Magic's type name in the .ext)
    if {[regexp {^m(\d)$} $pt -> d]} { set pt metal$d }
    set on [lsearch -all -regexp $shapes [expr {$pt eq "metal4" ? {^(metal4|via3) } : "^$pt "}]]
    set sn [node_at $shapes $ids $on $px $py $px $py]
    set idx [lsearch -all -regexp $shapes "^$ct "]
    set off 0
    foreach q $cts {
        if {[node_at $shapes $ids $idx {*}$q] != $sn} { incr off }
    }
    if {$off} { return [list guard_contacts 0 "$msg; $off of [llength $cts] contact strips not on $net"] }
    return [list guard_contacts 1 "$msg; [llength $cts] contact strips on $net"]
}

# Extraction node points: dict name -> {x y type} (node and substrate lines)
proc ::lay::chk::ext_nodes {file} {
    set f [open $file r]
    set out [dict create]
    while {[gets $f line] >= 0} {
        if {[regexp {^(node|substrate) "([^"]+)" \S+ \S+ (-?\d+) (-?\d+) (\S+)} $line -> - n x y t]} {
            if {![dict exists $out $n]} { dict set out $n [list $x $y $t] }
        }
    }
    close $f
    return $out
}

# Extracted C (C only, drtia pex) of each differential net pair: |Cp - Cm|
# within cmax of their mean. 5 %: a pole of a P/M node pair moves with
# its C, so 5 % of C unbalance converts at most about 2.5 % (-32 dB) of a
# common-mode disturbance (supply, substrate) into a differential one
# above that pole, under the 20 dB of psrr100m by 12 dB; at the input it
# is about 1 fF, 2 % of the 50 fF photodiode unbalance that psrr100m
# already assumes.
namespace eval ::lay::chk { variable cmax 0.05 }

proc ::lay::chk::cbalance {caps {pairs ""}} {
    variable cmax
    variable diff
    if {$pairs eq ""} { set pairs $diff }
    set out {}
    foreach {p m} $pairs {
        if {![dict exists $caps $p] || ![dict exists $caps $m]} { lappend out [list "C $p/$m" 0 "no extracted C"]; continue }
        set a [dict get $caps $p]; set b [dict get $caps $m]
        set d [expr {($a + $b) > 0 ? 2.0 * abs($a - $b) / ($a + $b) : 1.0}]
        lappend out [list "C $p/$m" [expr {$d <= $cmax && $a > 0}] \
            [format "%.1f / %.1f fF, %.1f %% apart (limit %.0f %%)" $a $b [expr {100 * $d}] [expr {100 * $cmax}]]]
    }
    return $out
}

# ---- the receiver top drtia_rx -------------------------------------------
# What its extraction cannot say: the VGA's two pairs (both NMOS) common
# centroid with dummies at both ends; every pin that leaves the chip
# clamped by kit diodes (OUTP OUTM to each rail, INP INM to VSS: a diode
# dropped in the layout still leaves every net connected); the driver's
# followers and the VGA's stage-1 loads each in an isolated p-well whose
# body is its own source (a device drawn on the substrate has body VSS);
# the C balance of the chain's differential nets.
proc ::lay::chk::all_rx {dir caps} {
    set info [read_info [file join $dir drtia_rx.info]]
    lassign [read_ext [file join $dir drtia_rx.ext]] devs uses
    set res {}
    foreach {gp gm label kind} {XVGA.ap XVGA.am "VGA stage-1 pair" *nfet* XVGA.i2p XVGA.i2m "VGA stage-2 pair" *nfet*} {
        foreach r [pair $dir $info $devs $uses $gp $gm $label $kind drtia_rxdummy_*] { lappend res $r }
    }
    set body [ext_bodies [file join $dir drtia_rx.ext]]
    # the outputs: a diode to each rail; the inputs: to VSS (spice/rx.spice)
    foreach {pin both} {INP 0 INM 0 OUTP 1 OUTM 1} {
        set n 0; set p 0
        foreach d $body {
            lassign $d model sub terms
            set all [concat [list $sub] $terms]
            if {[string match *diode_pw2nd* $model] && $pin in $all && "VSS" in $all} { incr n }
            if {[string match *diode_pd2nw* $model] && $pin in $all && "VDD" in $all} { incr p }
        }
        lappend res [list "ESD clamp $pin" [expr {$n >= 1 && (!$both || $p >= 1)}] "kit diodes to VSS: $n, to VDD: $p"]
    }
    foreach {g s label} {XDRV.gp XDRV.fa "follower A" XDRV.gm XDRV.fb "follower B"
                         VDD XVGA.o1m "VGA load A" VDD XVGA.o1p "VGA load B"} {
        lappend res [iso_body $body $g $s $label]
    }
    return [concat $res [cbalance $caps {INP INM cop com vop vom OUTP OUTM}]]
}

# The NMOS fingers with gate g and a terminal on s (ext_bodies list) have
# s for body: an isolated p-well of their own; one check result
proc ::lay::chk::iso_body {body g s label} {
    set nf 0; set bad {}
    foreach d $body {
        lassign $d model sub terms
        if {![string match *nfet* $model] || [lindex $terms 0] ne $g || $s ni [lrange $terms 1 end]} { continue }
        incr nf
        if {$sub ne $s} { lappend bad $sub }
    }
    set ok [expr {$nf > 0 && ![llength $bad]}]
    set msg [expr {$ok ? "$nf fingers, body $s (its source)" : "$nf fingers, bodies [lsort -unique $bad] (not $s)"}]
    if {!$nf} { set msg "no NMOS with gate $g and a terminal on $s (a p-well on the substrate joins $s to VSS)" }
    return [list "isolated p-well $label" $ok $msg]
}

# Devices of a .ext file with their substrate (body) node: {{model sub
# {terminal nodes}} ...}
proc ::lay::chk::ext_bodies {file} {
    set f [open $file r]
    set out {}
    while {[gets $f line] >= 0} {
        if {![string match "device *" $line]} { continue }
        set names [lmap n [regexp -all -inline {"[^"]*"} $line] { string trim $n \" }]
        lappend out [list [lindex $line 2] [lindex $names 0] [lrange $names 1 end]]
    }
    close $f
    return $out
}
