# The spec check and the planted faults, as CI runs them (short form).
# These run real ngspice benches at the typ, slow and fast PVT points.
source [file join [file dirname [info script]] common.tcl]

testConstraint eda [expr {[auto_execok ngspice] ne "" && [info exists ::env(PDK_ROOT)]}]
set jobs [expr {[info exists ::env(DRTIA_JOBS)] ? $::env(DRTIA_JOBS) : 2}]

test check-short {drtia check -short passes every row of spec/spec.md at typ, slow, fast} -constraints eda -body {
    lassign [drtia check -short -j $jobs] st out err
    set fails [regexp -all -line {\sFAIL(\s|$)} $out]
    set rows [regexp -all -line {^\S+\s+(typ|slow|fast)\s} $out]
    if {$st != 0 || $fails} { puts $out }
    list $st $fails [expr {$rows >= 40}]
} -result {0 0 1}

test faults-short {every planted schematic fault is caught by the row named for it} -constraints eda -body {
    lassign [drtia faults -short -j $jobs] st out err
    if {$st != 0} { puts $out }
    list $st [regexp {(\d+) faults, 0 missed} $out] [regexp -all {CAUGHT} $out]
} -result {0 1 4}

cleanupTests
