# The circuit description: the hand-written subcircuits under spice/,
# assembled in one netlist that benches, LVS and the views all read.
namespace eval ::drtia::netlist {
    # order matters only for readability: leaves first
    variable files {rf_array.spice load_array.spice stage.spice core.spice bias.spice rx_bias.spice vga.spice driver.spice dcc.spice rx.spice}
    variable top drtia_core
}

# Source directory of the subcircuits
proc ::drtia::netlist::srcdir {} {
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

# Junction parameters of a MOS instance from its total W and finger count,
# as the kit's xschem symbols (sky130_fd_pr/nfet_01v8.sym) compute them:
# 0.29 um of diffusion beside each finger; the drain has int((nf+1)/2)
# diffusions, the source int((nf+2)/2). Without them the kit's models give
# no junction capacitance. Returns {ad as pd ps} in um^2 and um.
proc ::drtia::netlist::junction {w nf} {
    set wf [expr {double($w) / $nf}]
    set nd [expr {($nf + 1) / 2}]
    set ns [expr {($nf + 2) / 2}]
    return [list [expr {$nd * $wf * 0.29}] [expr {$ns * $wf * 0.29}] \
        [expr {2 * $nd * ($wf + 0.29)}] [expr {2 * $ns * ($wf + 0.29)}]]
}

# The MOS instance lines of a netlist text whose ad/as/pd/ps are missing or
# differ from junction (W, nf): a list of "line: reason".
proc ::drtia::netlist::junction_errors {text} {
    set bad {}
    foreach l [split $text \n] {
        if {![regexp -nocase {^X\S*\s.*\ssky130_fd_pr__[np]fet_01v8\s} $l]} continue
        set p [dict create]
        foreach {- k v} [regexp -all -inline {(\w+)=(\S+)} $l] { dict set p [string tolower $k] $v }
        if {![dict exists $p w] || ![dict exists $p nf]} { lappend bad "$l: no W or nf"; continue }
        lassign [junction [dict get $p w] [dict get $p nf]] ad as pd ps
        foreach k {ad as pd ps} {
            if {![dict exists $p $k]} { lappend bad "$l: no $k"; break }
            set want [set $k]
            if {abs([dict get $p $k] - $want) > 1e-3 * abs($want) + 1e-6} {
                lappend bad "$l: $k=[dict get $p $k], W and nf give [format %.4g $want]"
                break
            }
        }
    }
    return $bad
}
