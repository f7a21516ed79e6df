# DELIBERATE TEST BUG: a Magic edit script that tests/harness.tcl runs on a copy of the built layout; never part of drtia.
# Breaks: the stage-1 guard ring kept but every tap contact of it removed (plain tap
#   and local interconnect where the contact strips were)
# Layout: core
# Check: layoutcheck
# Caught: layoutcheck guard_contacts
lassign [mark ring s1] - - x0 y0 x1 y1
foreach r [list [list [expr {$x0 + 96}] $y0 [expr {$x1 - 96}] [expr {$y0 + 34}]] \
                [list [expr {$x0 + 96}] [expr {$y1 - 34}] [expr {$x1 - 96}] $y1] \
                [list $x0 [expr {$y0 + 96}] [expr {$x0 + 34}] [expr {$y1 - 96}]] \
                [list [expr {$x1 - 34}] [expr {$y0 + 96}] $x1 [expr {$y1 - 96}]]] {
    wipe psubdiffcont {*}$r
    draw psubdiff {*}$r
    draw locali {*}$r
}
