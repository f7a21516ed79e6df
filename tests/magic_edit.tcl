# Runs a fault's Magic Tcl edit script (tests/faults/*.tcl) on a copy of a
# built layout, in batch Magic (tests/harness.tcl apply_edit): loads the
# cell ::edit_cell in ::edit_dir, reads its info file (the generator's
# marks, rows, terms, tracks, pins) with the layout check's reader (the
# copy's layout/check.tcl, in ::edit_src), evaluates the script in
# namespace ::edit, then saves the cell and writes its GDS in the copy. Prints
# "EDIT OK n" (n edits) or "EDIT ERROR why".
# The script sees $info and these procedures (coordinates in internal
# units of 5 nm, as the info file's):
#   mark KIND NAME      the mark {kind name x1 y1 x2 y2 info} of a structure
#   columns MARK        x of the diffusion columns of a MOS mark
#   draw LAYER x1 y1 x2 y2   paint a rectangle
#   wipe LAYER x1 y1 x2 y2   erase a rectangle
#   widen DEV n|p D     every finger of a MOS grown by D at its end cap
#   spacing_cut DEV RING  its source bar grown to 0.11 um from the ring bar
#   finger_wider DEV G D  finger G of a MOS grown by D at its end cap
#   res_shorter DEV D   a resistor unit shortened by D (its far head grown)
namespace eval ::edit {
    variable n 0
    variable info {}
}

proc ::edit::um {v} { return [format %.3fum [expr {$v * 0.005}]] }

proc ::edit::rect {op layer x1 y1 x2 y2} {
    variable n
    if {$x2 < $x1} { lassign [list $x1 $x2] x2 x1 }
    if {$y2 < $y1} { lassign [list $y1 $y2] y2 y1 }
    if {$x2 == $x1 || $y2 == $y1} { error "empty rectangle $layer $x1 $y1 $x2 $y2" }
    box [um $x1] [um $y1] [um $x2] [um $y2]
    $op $layer
    incr n
}
proc ::edit::draw {layer x1 y1 x2 y2} { rect paint $layer $x1 $y1 $x2 $y2 }
proc ::edit::wipe {layer x1 y1 x2 y2} { rect erase $layer $x1 $y1 $x2 $y2 }

proc ::edit::mark {kind name} {
    variable info
    return [::lay::chk::mark $info $kind $name]
}

# Left edge of gate g (from 0) of a MOS mark, as layout/geom.tcl mos
# draws them: 0.31 um of diffusion, then gates of length l at a pitch of
# l + 0.33 um
proc ::edit::gate_x {m g} {
    lassign $m - - x1 - - - inf
    return [expr {$x1 + 62 + $g * ([dict get $inf l] + 66)}]
}

# Column centres of a MOS mark (diffusion x1..x2; info l nf): the first at
# 29 iu, then half way between gates
proc ::edit::columns {m} {
    lassign $m - - x1 y1 x2 y2 inf
    set l [dict get $inf l]
    set out [list [expr {$x1 + 29}]]
    for {set c 1} {$c <= [dict get $inf nf]} {incr c} {
        lappend out [expr {[gate_x $m [expr {$c - 1}]] + $l + 33}]
    }
    return $out
}

proc ::edit::run {script} {
    variable info
    variable n
    if {[catch {
        # the layout check's reader of the info file and of its marks
        namespace eval ::lay::chk {}
        uplevel #0 [list source [file join $::edit_src check.tcl]]
        cd $::edit_dir
        load $::edit_cell
        set info [::lay::chk::read_info $::edit_cell.info]
        namespace eval ::edit [list source $script]
        select top cell
        save $::edit_cell
        gds write $::edit_cell.gds
    } msg]} {
        puts "EDIT ERROR [string map {\n { }} $msg] ([string map {\n { }} [string range $::errorInfo 0 300]])"
    } else {
        puts "EDIT OK $n"
    }
    quit -noprompt
}

# A MOS device's diffusion and gates grown by d iu above every finger (the
# end-cap side; below in a row mirrored in y), as layout/geom.tcl mos draws
# them: type n|p
proc ::edit::widen {dev type d} {
    set m [mark mos $dev]
    lassign $m - - x1 y1 x2 y2 inf
    set l [dict get $inf l]
    set s [expr {[dict exists $inf flipped] ? -1 : 1}]
    set ye [expr {$s > 0 ? $y2 : $y1}]
    draw ${type}diff $x1 $ye $x2 [expr {$ye + $s * $d}]
    for {set g 0} {$g < [dict get $inf nf]} {incr g} {
        set gx [gate_x $m $g]
        draw ${type}fet $gx $ye [expr {$gx + $l}] [expr {$ye + $s * $d}]
        draw poly $gx [expr {$ye + $s * $d}] [expr {$gx + $l}] [expr {$ye + $s * ($d + 26)}]
    }
}

# The source bar of a MOS device widened down to 0.11 um from the metal2
# bar of its row's ring (met2.2: 0.14 um)
proc ::edit::spacing_cut {dev ring} {
    lassign [mark mos $dev] - - x1 y1 x2 y2 inf
    set yb [expr {$y1 - [dict get $inf sbar]}]
    lassign [mark ring $ring] - - rx0 ry0
    set top [expr {$ry0 - 23 + 80}]
    draw metal2 [expr {$x1 + 20}] [expr {$top + 22}] [expr {$x2 - 20}] $yb
}

# Finger g (from 0) of a MOS grown by d iu at its end cap: its gate, and the
# diffusion 0.25 um (poly.7) to each side of it (0.08 um clear of the
# neighbouring gates' end caps, poly.4: 0.075 um), with its poly end cap
# moved out by d. The other fingers keep their width.
proc ::edit::finger_wider {dev g d} {
    set m [mark mos $dev]
    lassign $m - - x1 y1 x2 y2 inf
    set type [dict get $inf type]
    set l [dict get $inf l]
    if {$g < 0 || $g >= [dict get $inf nf]} { error "$dev has no finger $g" }
    set s [expr {[dict exists $inf flipped] ? -1 : 1}]
    set ye [expr {$s > 0 ? $y2 : $y1}]
    set gx [gate_x $m $g]
    draw ${type}diff [expr {max($x1, $gx - 50)}] $ye $gx [expr {$ye + $s * $d}]
    draw ${type}diff [expr {$gx + $l}] $ye [expr {min($x2, $gx + $l + 50)}] [expr {$ye + $s * $d}]
    draw ${type}fet $gx $ye [expr {$gx + $l}] [expr {$ye + $s * $d}]
    draw poly $gx [expr {$ye + $s * $d}] [expr {$gx + $l}] [expr {$ye + $s * ($d + 26)}]
}

# A res_high_po unit shortened by d iu: the contact head at its far end
# (top, or right for a unit drawn along x) grown into the body
proc ::edit::res_shorter {dev d} {
    lassign [mark res $dev] - - x1 y1 x2 y2 inf
    set body [expr {[dict get $inf l] - 32}]
    if {$y2 - $y1 == $body} {
        draw xpolycontact $x1 [expr {$y2 - $d}] $x2 $y2
    } elseif {$x2 - $x1 == $body} {
        draw xpolycontact [expr {$x2 - $d}] $y1 $x2 $y2
    } else {
        error "$dev: no side of its mark is the body length $body"
    }
}
