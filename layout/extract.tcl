# drtia layout: extraction of drtia_core (Magic batch), in a Magic process of
# its own (never after a full DRC: see the toolchain notes).
# Environment:
#   DRTIA_LAYOUT  folder with drtia_core.mag
#   DRTIA_CELL    the top cell (default drtia_core; drtia_rx)
#   DRTIA_MODE    lvs | pex
#   DRTIA_OUT     netlist to write (pex: the C-only netlist)
#   DRTIA_OUT_RC  pex: also the R+C netlist of Magic's extresist here
# lvs: the routed top cell is flat already; only the MOS dummies stay as
#      instances of their own cell (Netgen ignores that class, lvs.tcl).
# pex: everything flattened into one cell, then extracted with coupling and
#      substrate capacitance (cthresh 0); then, extracted again, the wiring
#      resistance of every net except the supplies (extresist).
cd $::env(DRTIA_LAYOUT)
set cell drtia_core
if {[info exists ::env(DRTIA_CELL)] && $::env(DRTIA_CELL) ne ""} { set cell $::env(DRTIA_CELL) }
set mode $::env(DRTIA_MODE)
set out $::env(DRTIA_OUT)
if {[catch {
    load $cell
    if {$mode eq "lvs"} {
        select top cell
        extract no capacitance
        extract no coupling
        extract no resistance
        extract all
        ext2spice lvs
        ext2spice -o $out
    } else {
        # C only: coupling and substrate capacitance of every net (cthresh 0)
        flatten ${cell}_flat
        load ${cell}_flat
        select top cell
        extract all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice -o $out
        # R network of every net but the supplies (extresist), written as a
        # second netlist. Its capacitances are not used (they count the C of
        # labelled nets twice, see lib/drtia/pex.tcl): only its resistors,
        # its device terminals and its node capacitances, which say where
        # along a net the net's capacitance sits.
        if {[info exists ::env(DRTIA_OUT_RC)] && $::env(DRTIA_OUT_RC) ne ""} {
            extract do resistance
            extract all
            extresist tolerance 10
            extresist ignore VDD
            extresist ignore VSS
            extresist all
            ext2spice extresist on
            ext2spice -o $::env(DRTIA_OUT_RC)
        }
    }
    puts "EXTRACT OK"
} msg]} {
    puts "EXTRACT ERROR $msg"
}
quit -noprompt
