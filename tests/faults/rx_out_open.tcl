# DELIBERATE TEST BUG: a Magic edit script that tests/harness.tcl runs on a copy of the built layout; never part of drtia.
# Breaks: the driver's output OUTP opened at its back-termination: every via2 on the
#   OUTP bars of the back-termination row removed
# Layout: rx
# Check: lvs -block rx
# Caught: lvs any
set r [lsearch -inline -index 0 [dict get $info rows] drv_rt]
lassign $r - ya yb
set n 0
foreach t [dict get $info terms] {
    lassign $t net x1 y1 x2 y2
    if {$net ne "OUTP" || $y1 < $ya || $y2 > $yb} { continue }
    wipe via2 $x1 $y1 $x2 $y2
    incr n
}
if {!$n} { error "no OUTP bar on the back-termination row" }
