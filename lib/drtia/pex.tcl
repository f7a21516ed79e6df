# Parasitic extraction of drtia_core: the layout flattened, extracted with
# Magic (coupling and substrate capacitance of the wiring; junction
# capacitance stays in the devices' ad/as/pd/ps), written as
# build/pex/drtia_core.spice with `.subckt drtia_core` and the schematic's
# port order, device models as in the schematic (sky130_fd_pr__*).
namespace eval ::drtia::pex {}

proc ::drtia::pex::path {} { return [file join [::drtia::build_dir pex] drtia_core.spice] }

# Rewrite Magic's netlist: subcircuit name and port order of the schematic.
proc ::drtia::pex::fix {text ports} {
    set lines [split $text \n]
    set out {}
    set seen 0
    foreach l $lines {
        if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $l -> name rest]} {
            if {$name ne "drtia_core_flat"} { continue }
            set have [regexp -all -inline {\S+} $rest]
            foreach p $ports {
                if {$p ni $have} { ::drtia::fail "extracted netlist has no port $p (pins: $have)" }
            }
            foreach p $have {
                if {$p ni $ports} { ::drtia::fail "extracted netlist has an extra port $p" }
            }
            lappend out ".subckt drtia_core [join $ports]"
            set seen 1
            continue
        }
        lappend out $l
    }
    if {!$seen} { ::drtia::fail "extracted netlist has no subcircuit drtia_core_flat" }
    return [join $out \n]
}

# Counts of a netlist text: devices by model, C and R elements
proc ::drtia::pex::stats {text} {
    set d [dict create caps 0 res 0 devices 0 models {}]
    foreach l [split $text \n] {
        set c [string index $l 0]
        if {$c eq "C" || $c eq "c"} { dict incr d caps }
        if {$c eq "R" || $c eq "r"} { dict incr d res }
        if {$c eq "X" || $c eq "x"} {
            dict incr d devices
            foreach t $l { if {[string match sky130_fd_pr__* $t]} { dict with d { dict incr models $t } } }
        }
    }
    return $d
}

# Wiring capacitance per net: sum of the C elements at the net's nodes
# (with R extraction a net is split in nodes NET.n*, NET.t*).
proc ::drtia::pex::net_caps {text nets} {
    set c [dict create]
    foreach n $nets { dict set c $n 0.0 }
    foreach l [split $text \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} { continue }
        set v [string tolower $v]
        if {[regexp {^([-0-9.e+]+)f$} $v -> x]} { set f $x } elseif {[regexp {^([-0-9.e+]+)p$} $v -> x]} { set f [expr {$x * 1e3}] } else { continue }
        set ba [regsub {\.[nt][0-9]+$} $a ""]
        set bb [regsub {\.[nt][0-9]+$} $b ""]
        if {$ba eq $bb} { continue }
        foreach base [list $ba $bb] {
            if {[dict exists $c $base]} { dict set c $base [expr {[dict get $c $base] + $f}] }
        }
    }
    return $c
}

proc ::drtia::pex::extract {laydir out withr} {
    set log [file join [file dirname $out] extract_pex.log]
    set raw [file join [file dirname $out] drtia_core_raw.spice]
    file delete $raw
    set text [::drtia::layout::magic [file join [::drtia::layout::srcdir] extract.tcl] \
        [dict create DRTIA_LAYOUT $laydir DRTIA_MODE pex DRTIA_OUT $raw DRTIA_PEXR [expr {$withr ? 1 : 0}]] $log]
    if {![string match "*EXTRACT OK*" $text] || ![file exists $raw]} {
        ::drtia::fail "parasitic extraction failed (see $log)"
    }
    set ports [::drtia::netlist::ports drtia_core]
    set fixed [fix [::drtia::readfile $raw] $ports]
    ::drtia::writefile $out "* drtia_core extracted from build/layout (Magic, flat, [expr {$withr ? "R+C" : "C only"}])\n$fixed"
    return $out
}

# Netlist for a bench in the rc view: the assembled schematic netlist with
# its drtia_core replaced by the extracted one (drtia_bias and the rest stay).
proc ::drtia::pex::bench_netlist {bench p} {
    if {$bench eq "cmfb"} {
        ::drtia::fail "the cmfb bench edits stage 3 inside drtia_core; the extracted netlist is flat"
    }
    set out {}
    set skip 0
    foreach l [split [::drtia::netlist::text] \n] {
        if {[regexp -nocase {^\.subckt\s+drtia_core\s} $l]} { set skip 1; continue }
        if {$skip && [regexp -nocase {^\.ends} $l]} { set skip 0; continue }
        if {!$skip} { lappend out $l }
    }
    set text "[join $out \n]\n* ---- extracted drtia_core ($p)\n[::drtia::readfile $p]\n"
    set f [file join [::drtia::build_dir netlist] drtia_rc.spice]
    if {![file exists $f] || [::drtia::readfile $f] ne $text} { ::drtia::writefile $f $text }
    return $f
}

proc ::drtia::pex::run {o} {
    set t0 [clock milliseconds]
    set laydir [::drtia::layout::dir]
    ::drtia::layout::need_layout $laydir
    set withr [expr {[dict get $o -r] eq "on"}]
    set p [extract $laydir [path] $withr]
    set s [stats [::drtia::readfile $p]]
    puts "pex: wrote $p ([expr {$withr ? "R+C; no R on VDD, VSS" : "C only"}])"
    puts "pex: [dict get $s devices] devices (fingers and units as drawn):"
    dict for {m n} [dict get $s models] { puts [format "  %5d %s" $n $m] }
    puts "pex: [dict get $s caps] capacitors, [dict get $s res] resistors (parasitic)"
    set c [net_caps [::drtia::readfile $p] {INP INM OUTP OUTM a_p a_m b_p b_m}]
    puts -nonewline "pex: wiring C (fF):"
    dict for {n v} $c { puts -nonewline [format " %s %.1f" $n $v] }
    puts ""
    puts [format "pex: %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return 0
}

# Resistance: Magic's extresist is not used by default. Measured here: it
# segfaulted on a two-wire test cell, and on drtia_core the R+C netlist
# carries 3.3 pF of wiring capacitance where the C-only extraction of the
# same layout has 1.9 pF (OUTP to ground 125 fF against 24 fF): the node
# capacitances it adds are not consistent with the capacitance extraction.
# -r on keeps it available for comparison.
::drtia::cli::command pex "parasitic extraction of the layout into build/pex/drtia_core.spice" {
    {-r {enum {on off}} off "also the wiring resistance (Magic extresist; not trusted, see pex.tcl)"}
} ::drtia::pex::run
