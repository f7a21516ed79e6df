# DELIBERATE TEST BUG: a Magic edit script that tests/harness.tcl runs on a copy of the built layout; never part of drtia.
# Breaks: 100 um of metal4 on the code input B1 (the gates of XI1N and XI1P only), below
#   the layout: from B1's pin at the bottom edge down and along
# Layout: core
# Check: drc
# Caught: drc antenna *
set pin [lsearch -inline -index 0 [expr {[dict exists $info pins] ? [dict get $info pins] : {}}] B1]
if {$pin ne "" && [lindex $pin 1] eq "metal4"} {
    lassign $pin - - a y
} else {
    set t [lindex [lsort -integer -index 1 [lsearch -all -inline -index 0 [dict get $info tracks] B1]] 0]
    lassign $t - k a b
    set y [expr {$k * 140 - 33}]
}
set lo [expr {min($y, 0) - 660}]
draw metal4 $a $lo [expr {$a + 60}] $y
draw metal4 $a $lo [expr {$a + 20000}] [expr {$lo + 60}]
