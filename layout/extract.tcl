# drtia layout: extraction of drtia_core (Magic batch), in a Magic process of
# its own (never after a full DRC: see the toolchain notes).
# Environment:
#   DRTIA_LAYOUT  folder with drtia_core.mag
#   DRTIA_MODE    lvs | pex
#   DRTIA_OUT     netlist to write
# lvs: the routed top cell is flat already; only the MOS dummies stay as
#      instances of their own cell (Netgen ignores that class, lvs.tcl).
# pex: everything flattened into one cell, then extracted with coupling and
#      substrate capacitance (cthresh 0); with DRTIA_PEXR=1 also the wiring
#      resistance of every net except the supplies (extresist).
cd $::env(DRTIA_LAYOUT)
set mode $::env(DRTIA_MODE)
set out $::env(DRTIA_OUT)
if {[catch {
    load drtia_core
    if {$mode eq "lvs"} {
        select top cell
        extract no capacitance
        extract no coupling
        extract no resistance
        extract all
        ext2spice lvs
        ext2spice -o $out
    } else {
        set withr [expr {[info exists ::env(DRTIA_PEXR)] && $::env(DRTIA_PEXR) eq "1"}]
        flatten drtia_core_flat
        load drtia_core_flat
        select top cell
        if {$withr} { extract do resistance }
        extract all
        if {$withr} {
            extresist tolerance 10
            extresist ignore VDD
            extresist ignore VSS
            extresist all
        }
        ext2spice lvs
        ext2spice cthresh 0
        if {$withr} { ext2spice extresist on }
        ext2spice -o $out
    }
    puts "EXTRACT OK"
} msg]} {
    puts "EXTRACT ERROR $msg"
}
quit -noprompt
