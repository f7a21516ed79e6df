# LVS of drtia_core: Magic extraction (the routed top cell is flat; only the
# MOS dummies beside the input pairs stay instances of their own cell)
# against the schematic subcircuit drtia_core with Netgen and the kit setup.
# Netgen's exit status is 0 whatever the result, so the report is read: only
# a clean unique match passes. The one addition to the kit setup is
# `ignore class` for the MOS dummy cells (drtia_dummy_*: every terminal on
# VDD, no function), the mechanism the kit's own setup uses for its
# non-functional cells; it is printed with the result.
namespace eval ::drtia::lvs {}

proc ::drtia::lvs::setup_file {dir} {
    set kit [file join [::drtia::pdk] libs.tech netgen sky130A_setup.tcl]
    if {![file exists $kit]} { ::drtia::fail "Netgen setup missing: $kit" }
    set p [file join $dir setup.tcl]
    ::drtia::writefile $p "# kit setup plus: MOS dummies (drtia_dummy_*) carry no function\n\
source {$kit}\n\
foreach c \[cells list -all -circuit1\] {\n\
    if {\[string match drtia_dummy_* \$c\]} { ignore class \"-circuit1 \$c\" }\n\
}\n"
    return $p
}

# Verdict from the text of a Netgen report: {ok reason}
proc ::drtia::lvs::verdict {text} {
    set reasons {}
    if {![regexp -line {^Final result: (.*)$} $text -> final]} {
        return [list 0 "no final result in the report (Netgen did not finish)"]
    }
    set final [string trim $final]
    if {$final ne "Circuits match uniquely."} { lappend reasons "final result: $final" }
    if {[regexp -nocase {property error} $text]} {
        lappend reasons "device properties differ ([regexp -all -nocase {property error} $text] report lines)"
    }
    if {[regexp {Netlists do not match} $text]} { lappend reasons "netlists do not match" }
    if {[regexp {failed pin matching|Cell pin lists are not equivalent|[Pp]in lists are not equivalent} $text]} {
        lappend reasons "pins do not match"
    }
    if {[regexp -line {^\s*\(no matching pin\)|\(no pin, node is|no matching pin} $text]} {
        lappend reasons "unmatched pins"
    }
    # the kit's primitive devices are placeholders by design; any other
    # black box (a cell with no definition on one side) is a failure
    foreach {- c} [regexp -all -inline {cell (\S+) is a placeholder, treated as a black box} $text] {
        if {![string match sky130_fd_pr__* $c]} { lappend reasons "black box cell $c" }
    }
    foreach {- c1 c2} [regexp -all -inline {Circuit 1 cell (\S+) and Circuit 2 cell (\S+) are black boxes} $text] {
        if {![string match sky130_fd_pr__* $c1]} { lappend reasons "black box cell $c1" }
    }
    if {[regexp -line {Number of devices: (\d+)\s*\|\s*Number of devices: (\d+)} $text -> a b] && $a != $b} {
        lappend reasons "device count $a (layout) vs $b (schematic)"
    }
    if {[regexp -line {Number of nets: (\d+)\s*\|\s*Number of nets: (\d+)} $text -> a b] && $a != $b} {
        lappend reasons "net count $a (layout) vs $b (schematic)"
    }
    if {[llength $reasons]} { return [list 0 [join [lsort -unique $reasons] {; }]] }
    return [list 1 "circuits match uniquely"]
}

# Property mismatches quoted from the report (for the failure message)
proc ::drtia::lvs::property_lines {text} {
    set out {}
    foreach l [split $text \n] {
        if {[regexp {(property|Property).*(mismatch|error)|^\s+\S+ circuit1: .* circuit2: } $l]} {
            lappend out [string trim $l]
        }
    }
    return [lrange $out 0 9]
}

# Compare two netlists; returns {ok reason report}
proc ::drtia::lvs::compare {lay laytop sch schtop dir} {
    set ng [::drtia::need_tool netgen]
    set rep [file join $dir lvs_report.txt]
    set log [file join $dir netgen.log]
    file delete $rep
    set setup [setup_file $dir]
    catch {exec $ng -batch lvs [list $lay $laytop] [list $sch $schtop] $setup $rep </dev/null >& $log}
    if {![file exists $rep]} { return [list 0 "Netgen wrote no report (see $log)" $rep] }
    set text [::drtia::readfile $rep]
    lassign [verdict $text] ok why
    return [list $ok $why $rep]
}

# Extract a layout folder and compare it with the schematic netlist.
proc ::drtia::lvs::check {laydir outdir} {
    ::drtia::layout::need_layout $laydir
    file mkdir $outdir
    set sch [::drtia::netlist::write]
    set lay [::drtia::layout::extract $laydir lvs [file join $outdir drtia_core.spice]]
    return [compare $lay drtia_core $sch drtia_core $outdir]
}

proc ::drtia::lvs::run {o} {
    set t0 [clock milliseconds]
    set dir [::drtia::build_dir lvs]
    lassign [check [::drtia::layout::dir] $dir] ok why rep
    set text [::drtia::readfile $rep]
    if {[regexp {Number of devices: (\d+)\s*\|\s*Number of devices: (\d+)} $text -> a b]} {
        puts "lvs: devices after merging: layout $a, schematic $b"
    }
    if {[regexp {Number of nets: (\d+)\s*\|\s*Number of nets: (\d+)} $text -> a b]} {
        puts "lvs: nets: layout $a, schematic $b"
    }
    puts "lvs: kit setup + ignore class drtia_dummy_* (MOS dummies, all terminals on VDD)"
    puts "lvs: report $rep"
    if {$ok} {
        puts [format "lvs: PASS (%s), %.1f s" $why [expr {([clock milliseconds] - $t0) / 1000.0}]]
        return 0
    }
    puts "lvs: FAIL: $why"
    foreach l [property_lines $text] { puts "  $l" }
    return 1
}

::drtia::cli::command lvs "LVS: flat Magic extraction of the layout against the schematic drtia_core (Netgen)" {
} ::drtia::lvs::run
