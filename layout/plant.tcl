# drtia layout: apply planted-fault edits to the copy of drtia_core in
# DRTIA_LAYOUT (Magic batch). DRTIA_EDITS names a file with one edit a line:
#   paint|erase LAYER x1 y1 x2 y2   (internal units, 5 nm)
# Writes drtia_core.mag and drtia_core.gds back into the copy.
cd $::env(DRTIA_LAYOUT)
set cell drtia_core
if {[info exists ::env(DRTIA_CELL)] && $::env(DRTIA_CELL) ne ""} { set cell $::env(DRTIA_CELL) }
proc um {v} { return [format %.3fum [expr {$v * 0.005}]] }
if {[catch {
    load $cell
    set f [open $::env(DRTIA_EDITS) r]
    set n 0
    while {[gets $f line] >= 0} {
        if {[string trim $line] eq ""} { continue }
        lassign $line op layer x1 y1 x2 y2
        if {$x2 < $x1} { lassign [list $x1 $x2] x2 x1 }
        if {$y2 < $y1} { lassign [list $y1 $y2] y2 y1 }
        box [um $x1] [um $y1] [um $x2] [um $y2]
        $op $layer
        incr n
    }
    close $f
    select top cell
    save $cell
    gds write $cell.gds
    puts "PLANT OK $n"
} msg]} {
    puts "PLANT ERROR $msg"
}
quit -noprompt
