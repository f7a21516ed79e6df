# drtia: package root. Loads the parts; each file does one thing.
package require Tcl 8.6
namespace eval ::drtia {
    variable root [file normalize [file join [file dirname [info script]] .. ..]]
    variable version 0.1
}
foreach f {util num code cli corner netlist results spec jobs bench block levels plot hand sim sweep check benchmark mc layout drc lvs pex views vamodel rxmodel datasheet unmet evm} {
    source [file join [file dirname [info script]] $f.tcl]
}
package provide drtia 0.1
