# The extracted view: every layout fault is caught, and the spec table holds
# on the extracted netlist at typ, slow and fast (short form, as CI runs it).
source [file join [file dirname [info script]] common.tcl]
package require drtia

set jobs [expr {[info exists ::env(DRTIA_JOBS)] ? $::env(DRTIA_JOBS) : 2}]

test layout-faults {every planted layout fault is caught by the check named for it} -body {
    need ngspice magic netgen klayout PDK_ROOT
    lassign [drtia layoutfaults] st out
    if {$st} { puts $out }
    list $st [regexp -all -line {\syes\s} $out]
} -result {0 11}

test check-rc {drtia check -view rc -short passes every row at typ, slow, fast} -body {
    need ngspice magic netgen klayout PDK_ROOT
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
