# DELIBERATE TEST BUG: a Magic edit script that tests/harness.tcl runs on a copy of the built layout; never part of drtia.
# Breaks: the longest metal4 track of OUTP outside the common-centroid pairs moved one
#   router grid step (10 iu = 0.05 um) to the right; OUTM's mirror image stays
# Layout: core
# Check: layoutcheck
# Caught: layoutcheck route OUTP/OUTM
set pw [lmap m [dict get $info marks] { expr {[lindex $m 0] eq "pair" ? [lrange $m 2 5] : [continue]} }]
set best ""
set tr [dict get $info tracks]
foreach t $tr {
    lassign $t net k a b
    if {$net ne "OUTP"} { continue }
    set y [expr {$k * 140}]
    set in 0
    foreach w $pw {
        lassign $w x1 y1 x2 y2
        if {$y > $y1 && $y < $y2 && $b > $x1 && $a < $x2} { set in 1 }
    }
    # not one overlapping another of the net in its slot (the cut would open it)
    foreach u $tr {
        lassign $u n2 k2 a2 b2
        if {$u ne $t && $n2 eq $net && $k2 == $k && $a2 <= $b && $b2 >= $a} { set in 1 }
    }
    if {!$in && ($best eq "" || $b - $a > [lindex $best 3] - [lindex $best 2])} { set best $t }
}
if {$best eq ""} { error "no OUTP track outside the pairs" }
lassign $best - k a b
set y [expr {$k * 140}]
# its right end grown, its left end cut back (clear of the via3 at that end)
draw metal4 $b [expr {$y - 33}] [expr {$b + 10}] [expr {$y + 33}]
wipe metal4 $a [expr {$y - 33}] [expr {$a + 10}] [expr {$y + 33}]
