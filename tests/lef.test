# The LEF abstract views/drtia_core.lef: pins on the block edge on the
# routing grid with DIRECTION and USE, supply straps, obstructions clear of
# the pins, pin shapes in the GDS, and the macro placed and routed in a
# small OpenROAD design with no detailed-routing violation.
source [file join [file dirname [info script]] common.tcl]
package require drtia

set ::lef [file join $::root views drtia_core.lef]

# OBS rectangles of a LEF: {{layer x1 y1 x2 y2} ...}
proc obs_rects {text} {
    set out {}
    set in 0
    set layer ""
    foreach line [split $text \n] {
        if {[regexp {^\s*OBS\s*$} $line]} { set in 1; continue }
        if {!$in} { continue }
        if {[regexp {^\s*END\s*$} $line]} { break }
        if {[regexp {LAYER\s+(\S+)} $line -> layer]} { continue }
        if {[regexp {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $line -> a b c d]} { lappend out [list $layer $a $b $c $d] }
    }
    return $out
}

# a value on the grid offset + n pitch inside [lo, hi]
proc on_grid {lo hi off pitch} {
    set n [expr {ceil(($lo - $off) / $pitch - 1e-9)}]
    expr {$off + $n * $pitch <= $hi + 1e-9}
}

test lef-pins {every port a pin with DIRECTION and USE as the port list says; signal pins on the block edge across a routing-grid line; supplies as metal4 straps} -body {
    set l [::drtia::views::parse_lef [::drtia::readfile $::lef]]
    lassign [dict get $l size] w h
    lassign [dict get $l origin] ox oy
    set bad {}
    foreach p [::drtia::netlist::ports drtia_core] {
        if {![dict exists $l pins $p]} { lappend bad "$p: no pin"; continue }
        lassign [dict get $l pins $p] dir layers use rects
        lassign [dict get $::drtia::views::pindesc $p] want kind
        if {[string tolower $dir] ne $want} { lappend bad "$p: DIRECTION $dir, port list says $want" }
        set wuse [dict get {supply POWER ground GROUND analog SIGNAL digital SIGNAL} $kind]
        if {$use ne $wuse} { lappend bad "$p: USE $use, want $wuse" }
        if {![llength $rects]} { lappend bad "$p: no shape"; continue }
        foreach r $rects {
            lassign $r layer a b c d
            # lower-left frame of the block
            set a [expr {$a + $ox}]; set c [expr {$c + $ox}]; set b [expr {$b + $oy}]; set d [expr {$d + $oy}]
            if {$use in {POWER GROUND}} {
                if {$layer ne "met4" || $c - $a < 1.6 - 1e-9 || $d - $b < 20} { lappend bad "$p: strap $r is not a metal4 strap 1.6 um wide" }
                continue
            }
            set ok 0
            # left or right edge: metal3, across a metal3 track (y = 0.34 + n 0.68)
            if {($a < 1e-6 || $c > $w - 1e-6) && $layer eq "met3" && [on_grid $b $d 0.34 0.68]} { set ok 1 }
            # bottom or top edge: metal4, across a metal4 track (x = 0.46 + n 0.92)
            if {($b < 1e-6 || $d > $h - 1e-6) && $layer eq "met4" && [on_grid $a $c 0.46 0.92]} { set ok 1 }
            if {!$ok} { lappend bad "$p: $r is not on the block edge across a track of its layer" }
        }
    }
    set bad
} -result {}

test lef-obs {the obstructions leave every pin free, and metal5 free over the block (for a power grid)} -body {
    set text [::drtia::readfile $::lef]
    set l [::drtia::views::parse_lef $text]
    set obs [obs_rects $text]
    set bad {}
    if {![llength $obs]} { lappend bad "no OBS" }
    dict for {p d} [dict get $l pins] {
        foreach r [lindex $d 3] {
            lassign $r layer a b c e
            foreach o $obs {
                lassign $o ol oa ob oc oe
                if {$ol eq $layer && $oa < $c && $a < $oc && $ob < $e && $b < $oe} { lappend bad "$p: $r under OBS $o" }
            }
        }
    }
    foreach o $obs { if {[lindex $o 0] eq "met5"} { lappend bad "metal5 obstructed: $o" } }
    set bad
} -result {}

test lef-gds-pins {the GDS carries pin shapes (metal3/metal4 pin purpose) for every port} -body {
    need magic klayout PDK_ROOT
    set dir [::drtia::layout::dir]
    if {![file exists [file join $dir drtia_core.gds]]} {
        lassign [drtia layout] st
        if {$st} { error "drtia layout failed" }
    }
    set py [file join [::tcltest::temporaryDirectory] pins.py]
    ::drtia::writefile $py [string map [list @GDS@ [file join $dir drtia_core.gds]] {
import pya
ly = pya.Layout()
ly.read("@GDS@")
top = ly.top_cell()
# sky130 metal3 70/16, metal4 71/16 (pin); labels 70/5, 71/5
pins = {70: [], 71: []}
for li in ly.layer_indexes():
    i = ly.get_info(li)
    if i.layer in pins and i.datatype == 16:
        for s in top.shapes(li).each():
            if s.is_box() or s.is_polygon():
                pins[i.layer].append(s.bbox())
names = set()
for li in ly.layer_indexes():
    i = ly.get_info(li)
    if i.layer in pins and i.datatype == 5:
        for s in top.shapes(li).each():
            if s.is_text() and any(b.contains(s.text.trans.disp) for b in pins[i.layer]):
                names.add(s.text_string)
print("PINS " + " ".join(sorted(names)))
}]
    set out [exec klayout -b -r $py 2>@1]
    regexp -line {^PINS (.*)$} $out -> names
    lsort [lmap p [::drtia::netlist::ports drtia_core] { expr {$p in $names ? [continue] : $p} }]
} -cleanup {file delete -force [file join [::tcltest::temporaryDirectory] pins.py]} -result {}

test lef-current {the committed views/drtia_core.lef is the one Magic writes from the layout drtia layout builds now} -body {
    need magic PDK_ROOT
    set dir [::drtia::layout::dir]
    if {![file exists [file join $dir drtia_core.mag]]} {
        lassign [drtia layout] st
        if {$st} { error "drtia layout failed" }
    }
    set fresh [file join [::tcltest::temporaryDirectory] fresh.lef]
    ::drtia::views::lef $fresh
    set a [split [::drtia::readfile $fresh] \n]
    set b [split [::drtia::readfile $::lef] \n]
    set diff {}
    for {set i 0} {$i < max([llength $a], [llength $b])} {incr i} {
        if {[lindex $a $i] ne [lindex $b $i]} { lappend diff "line [expr {$i + 1}]: committed '[lindex $b $i]', layout gives '[lindex $a $i]'"; break }
    }
    set diff
} -cleanup {file delete -force [file join [::tcltest::temporaryDirectory] fresh.lef]} -result {}

test lef-route {OpenROAD: the macro in a small design, every signal pin routed to a top-level pin round the block, the supplies on a metal5 grid; no detailed-routing violation, in at most 4 of the detailed router's optimization iterations (2 on this LEF; its wall time is printed, not judged)} -body {
    need openroad magic PDK_ROOT
    set r [::drtia::views::lef_route $::lef [file join [::tcltest::temporaryDirectory] openroad]]
    puts [format "lef-route: %d signal nets, detailed-routing violations %s, %d optimization iterations, power %s (openroad %.1f s)" \
        [llength [dict get $r pins]] [dict get $r violations] [dict get $r iterations] [dict get $r power] [dict get $r seconds]]
    list [dict get $r violations] [dict get $r unrouted] [dict get $r power] [lsort [dict get $r pins]] \
        [expr {[dict get $r iterations] >= 1 && [dict get $r iterations] <= 4}]
} -cleanup {file delete -force [file join [::tcltest::temporaryDirectory] openroad]} -result [list 0 {} {VDD OK VSS OK} {B1 B2 B3 B4 IBIAS INM INP OUTM OUTP} 1]

test lef-route-detects {the same design with pins deep inside the block and no DIRECTION/USE (the LEF before issue 11) does not route} -body {
    need openroad PDK_ROOT
    set l [::drtia::readfile $::lef]
    # every signal pin moved to a small square in the middle of the block, OBS around it
    set l [regsub -all {(DIRECTION|USE) \S+ ;\n} $l ""]
    set d [file join [::tcltest::temporaryDirectory] deep]
    file mkdir $d
    set deep [file join $d deep.lef]
    set out {}
    set k 0
    set in ""
    foreach line [split $l \n] {
        if {[regexp {^\s*PIN (\S+)} $line -> in]} {}
        if {$in ni {"" VDD VSS} && [regexp {^(\s*)RECT } $line -> sp]} {
            set line [format "%sRECT %.3f 40.000 %.3f 40.330 ;" $sp [expr {-20 + 4 * $k}] [expr {-19.67 + 4 * $k}]]
            incr k
        }
        if {[regexp {^\s*END (\S+)} $line -> e] && $e eq $in} { set in "" }
        lappend out $line
    }
    ::drtia::writefile $deep [join $out \n]
    catch {::drtia::views::lef_route $deep [file join $d run]} r
    expr {![string is list $r] || [catch {dict get $r violations} v] || $v > 0 || [llength [dict get $r unrouted]]}
} -cleanup {file delete -force [file join [::tcltest::temporaryDirectory] deep]} -result 1

cleanupTests
