# DELIBERATE TEST BUG: a Magic edit script that tests/harness.tcl runs on a copy of the built layout; never part of drtia.
# Breaks: two signal nets shorted: a metal4 bridge between two neighbouring tracks of
#   different signal nets that overlap in x
# Layout: core
# Check: lvs
# Caught: lvs any
set sig {}
foreach t [dict get $info tracks] {
    lassign $t net k a b
    if {$net in {VDD VSS}} { continue }
    lappend sig $t
}
set done 0
foreach t $sig {
    lassign $t n1 k1 a1 b1
    foreach u $sig {
        lassign $u n2 k2 a2 b2
        if {$done || $n1 eq $n2 || $k2 != $k1 + 1} { continue }
        set lo [expr {max($a1, $a2)}]
        set hi [expr {min($b1, $b2)}]
        if {$hi - $lo < 200} { continue }
        set x [expr {($lo + $hi) / 2}]
        puts "netshort: $n1 and $n2 bridged at x = $x"
        draw metal4 [expr {$x - 40}] [expr {$k1 * 140}] [expr {$x + 40}] [expr {$k2 * 140}]
        set done 1
    }
}
if {!$done} { error "no pair of neighbouring signal tracks to short" }
