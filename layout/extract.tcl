# drtia layout: extraction of drtia_core (Magic batch), in a Magic process of
# its own (never after a full DRC: see the toolchain notes).
# Environment:
#   DRTIA_LAYOUT  folder with drtia_core.mag
#   DRTIA_MODE    lvs | pex
#   DRTIA_OUT     netlist to write
# lvs: the routed top cell is flat already; only the MOS dummies stay as
#      instances of their own cell (Netgen ignores that class, lvs.tcl).
# pex: everything flattened into one cell, then extracted with coupling and
#      substrate capacitance (cthresh 0) and written with its parasitics.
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
        flatten drtia_core_flat
        load drtia_core_flat
        select top cell
        extract all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice -o $out
    }
    puts "EXTRACT OK"
} msg]} {
    puts "EXTRACT ERROR $msg"
}
quit -noprompt
