# The extracted view: every layout fault is caught, and the spec table holds
# on the extracted netlist at typ, slow and fast (short form, as CI runs it).
source [file join [file dirname [info script]] common.tcl]
package require drtia

testConstraint eda [expr {[auto_execok ngspice] ne "" && [auto_execok magic] ne "" && [auto_execok netgen] ne "" && [auto_execok klayout] ne "" && [info exists ::env(PDK_ROOT)]}]
set jobs [expr {[info exists ::env(DRTIA_JOBS)] ? $::env(DRTIA_JOBS) : 2}]

test layout-faults {every planted layout fault is caught by the check named for it} -constraints eda -body {
    lassign [drtia layoutfaults] st out
    if {$st} { puts $out }
    list $st [regexp -all -line {\syes\s} $out]
} -result {0 6}

test check-rc {drtia check -view rc -short passes every row at typ, slow, fast} -constraints eda -body {
    foreach c {layout pex} {
        lassign [drtia $c] st
        if {$st} { error "drtia $c failed" }
    }
    lassign [drtia check -view rc -short -j $jobs] st out
    set fails [regexp -all -line {\sFAIL(\s|$)} $out]
    if {$st || $fails} { puts $out }
    list $st $fails
} -result {0 0}

cleanupTests
