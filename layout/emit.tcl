# drtia layout: paint blocks into Magic cells (runs inside Magic only).
namespace eval ::lay::emit {}

# Magic's commands only work when called from the global namespace.
proc ::lay::emit::M {args} { uplevel #0 $args }

proc ::lay::emit::um {v} { return [format %.3fum [expr {$v * 0.005}]] }

proc ::lay::emit::box {x1 y1 x2 y2} {
    M box [um $x1] [um $y1] [um $x2] [um $y2]
}

# Paint shapes in order: wells first, then the active plane, then metals.
proc ::lay::emit::paint_shapes {shapes} {
    set rank {nwell 0 pwell 0 ndiff 1 pdiff 1 psubdiff 1 nsubdiff 1 poly 2
        xpolycontact 2 ppolyres 2 nfet 3 pfet 3 ndiffc 4 pdiffc 4 psubdiffcont 4
        nsubdiffcont 4 polycont 4 locali 5 viali 6 metal1 7 via1 8 metal2 9
        via2 10 metal3 11 via3 12 metal4 13}
    set groups [dict create]
    foreach s $shapes {
        set l [lindex $s 0]
        set r [expr {[dict exists $rank $l] ? [dict get $rank $l] : 20}]
        dict lappend groups $r $s
    }
    foreach r [lsort -integer [dict keys $groups]] {
        foreach s [dict get $groups $r] {
            lassign $s l x1 y1 x2 y2
            if {$x2 <= $x1 || $y2 <= $y1} { continue }
            box $x1 $y1 $x2 $y2
            M paint $l
        }
    }
}

# Write block $b as cell $name (its subcells must exist already).
proc ::lay::emit::cell {name b} {
    catch {M load $name}
    paint_shapes [dict get $b shapes]
    foreach i [dict get $b insts] {
        lassign $i cell x y m
        # getcell puts the lower left corner of the cell's bounding box at
        # the box corner
        lassign [dict get $::lay::cells $cell bbox] bx1 by1 bx2 by2
        set llx [expr {$m ? $x - $bx2 : $x + $bx1}]
        set lly [expr {$y + $by1}]
        box $llx $lly $llx $lly
        if {$m} {
            M getcell $cell h
        } else {
            M getcell $cell
        }
        # an instance name of its own (the schematic's, so extracted
        # names of nets inside it match the schematic's)
        if {[llength $i] > 4} { M identify [lindex $i 4] }
    }
    if {[dict exists $b label]} {
        lassign [dict get $b label] text layer x1 y1 x2 y2
        box $x1 $y1 $x2 $y2
        M label $text c $layer
        M port make 1
    }
}
