# The circuit description: the hand-written subcircuits under spice/,
# assembled in one netlist that benches, LVS and the views all read.
namespace eval ::drtia::netlist {
    # order matters only for readability: leaves first
    variable files {rf_array.spice load_array.spice stage.spice core.spice bias.spice}
    variable top drtia_core
}

# Source directory of the subcircuits (DRTIA_SPICE overrides it, e.g. for a
# planted fault in a copy).
proc ::drtia::netlist::srcdir {} {
    if {[info exists ::env(DRTIA_SPICE)] && $::env(DRTIA_SPICE) ne ""} {
        return $::env(DRTIA_SPICE)
    }
    return [file join $::drtia::root spice]
}

proc ::drtia::netlist::text {} {
    variable files
    set out "* drtia netlist, assembled from [join $files {, }]\n"
    foreach f $files {
        set p [file join [srcdir] $f]
        if {![file exists $p]} { ::drtia::fail "netlist part missing: $p" }
        append out "\n* ---- $f\n" [::drtia::readfile $p]
    }
    return $out
}

# Write the assembled netlist (optionally transformed) and return its path.
# edits: list of {regexp replacement} applied in order; each must match.
proc ::drtia::netlist::write {{name drtia} {edits {}}} {
    set t [text]
    foreach {re sub} $edits {
        set n [regsub -all -line -- $re $t $sub t]
        if {$n == 0} { ::drtia::fail "netlist edit did not match: $re" }
    }
    set p [file join [::drtia::build_dir netlist] $name.spice]
    if {![file exists $p] || [::drtia::readfile $p] ne $t} {
        ::drtia::writefile $p $t
    }
    return $p
}

# Port list of a subcircuit, read from the netlist text.
proc ::drtia::netlist::ports {{sub drtia_core}} {
    set t [text]
    if {![regexp -line -nocase "^\\.subckt\\s+$sub\\s+(.*)\$" $t -> ports]} {
        ::drtia::fail "subcircuit $sub not found"
    }
    return [regexp -all -inline {\S+} $ports]
}
