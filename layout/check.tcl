# drtia layout: checks RC extraction cannot make (plain Tcl).
# They read what Magic wrote, not what the generator meant to draw:
#   drtia_core.mag  paint of the top cell (guard ring)
#   drtia_core.ext  extracted devices with positions and terminal nets
#                   (pairs, dummies, array ends)
#   drtia_core.info only to know where the first stage and the arrays are
#                   and which nets are the first-stage inputs.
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
proc ::lay::chk::pair {dir info devs uses gp gm label} {
    set a {}; set b {}
    foreach d $devs {
        lassign $d model x y terms
        if {![string match *pfet* $model]} { continue }
        set g [lindex $terms 0]
        if {$g eq $gp} { lappend a [list $x $y] }
        if {$g eq $gm} { lappend b [list $x $y] }
    }
    if {![llength $a] || [llength $a] != [llength $b]} {
        return [list "$label common centroid" 0 "gates on $gp: [llength $a] fingers, on $gm: [llength $b]"]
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
        if {![string match drtia_dummy_* $cell]} { continue }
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

# All checks on a layout folder whose drtia_core.ext is fresh.
proc ::lay::chk::all {dir} {
    set info [read_info [file join $dir drtia_core.info]]
    lassign [read_ext [file join $dir drtia_core.ext]] devs uses
    set res {}
    lappend res [guard $dir $info $devs]
    foreach {gp gm label} {INP INM "stage-1 input pair" a_p a_m "stage-2 pair" b_p b_m "stage-3 pair"} {
        foreach r [pair $dir $info $devs $uses $gp $gm $label] { lappend res $r }
    }
    foreach r [arrays $info $devs VSS] { lappend res $r }
    return $res
}
