# LVS of drtia_core: Magic extraction (the routed top cell is flat; only the
# MOS dummies beside the input pairs stay instances of their own cell)
# against the schematic subcircuit drtia_core with Netgen and the kit setup.
# Netgen's exit status is 0 whatever the result, so the report is read: only
# a clean unique match passes. The one addition to the kit setup is
# `ignore class` for the MOS dummy cells (drtia_dummy_*: every terminal on
# VDD, no function), the mechanism the kit's own setup uses for its
# non-functional cells; it is printed with the result.
namespace eval ::drtia::lvs {}

# Does the schematic draw MOS dummies itself (a MOS with every terminal on
# one net)? Then the layout's dummy cells are compared, not ignored.
proc ::drtia::lvs::schematic_has_dummies {sch top} {
    foreach d [schematic_mos $sch $top] {
        lassign $d model nets
        if {[llength [lsort -unique $nets]] == 1} { return 1 }
    }
    return 0
}

proc ::drtia::lvs::setup_file {dir {ignore 1}} {
    set kit [file join [::drtia::pdk] libs.tech netgen sky130A_setup.tcl]
    if {![file exists $kit]} { ::drtia::fail "Netgen setup missing: $kit" }
    set p [file join $dir setup.tcl]
    if {!$ignore} {
        ::drtia::writefile $p "# kit setup only: the schematic has the MOS dummies\nsource {$kit}\n"
        return $p
    }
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
    if {[regexp -nocase {property errors? (were )?found|with property errors} $text]} {
        lappend reasons "Netgen reports property errors"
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

# MOS sizes independent of Netgen: on each side, fingers/devices with the
# same model, L and terminal nets are summed (parallel devices), then the
# multisets of (model, L, W) are compared. Netgen reports a wrong width as a
# property error only when the circuit has no symmetry left to resolve; in
# this design (mirrored halves, look-alike branches) a wrong width can turn
# into "connections swapped". This names the property either way.
# Returns a list of differences (empty when the sizes agree).
proc ::drtia::lvs::mos_groups {devs} {
    set g [dict create]
    foreach d $devs {
        lassign $d model nets w l
        lassign $nets dn gn sn bn
        if {[string compare $dn $sn] > 0} { lassign [list $dn $sn] sn dn }
        set k [list $model [format %.3f $l] $dn $gn $sn $bn]
        dict set g $k [expr {[dict exists $g $k] ? [dict get $g $k] + $w : $w}]
    }
    set out {}
    dict for {k w} $g { lappend out "[lindex $k 0] L=[lindex $k 1] W=[format %.3f $w]" }
    return [lsort $out]
}

# MOS devices of the extracted layout netlist: the top cell, plus the
# dummy cells' devices when those are compared (not ignored)
proc ::drtia::lvs::layout_mos {text top {withdummies 0}} {
    set devs [layout_mos_cell $text $top]
    if {$withdummies} {
        foreach l [split $text \n] {
            if {[regexp -nocase "^x\\S*\\s+(.*)\\s(drtia_dummy_\\S+)\\s*$" $l -> pins cell]} {
                foreach d [layout_mos_cell $text $cell] {
                    lassign $d model nets w ll
                    # a dummy cell's pins all land on one net (checked by LVS)
                    set n [lindex $pins 0]
                    lappend devs [list $model [list $n $n $n $n] $w $ll]
                }
            }
        }
    }
    return $devs
}

proc ::drtia::lvs::layout_mos_cell {text top} {
    set devs {}
    set in 0
    foreach l [split $text \n] {
        if {[regexp -nocase "^\\.subckt\\s+$top\\s" $l]} { set in 1; continue }
        if {[regexp -nocase {^\.ends} $l]} { set in 0; continue }
        if {!$in || ![regexp -nocase {^x} $l]} { continue }
        set toks [regexp -all -inline {\S+} $l]
        set model ""
        foreach t $toks { if {[string match sky130_fd_pr__*fet* $t]} { set model $t } }
        if {$model eq ""} { continue }
        set i [lsearch -exact $toks $model]
        set w ""; set ll ""
        foreach t $toks {
            if {[regexp -nocase {^w=([-0-9.e]+)$} $t -> w]} {}
            if {[regexp -nocase {^l=([-0-9.e]+)$} $t -> ll]} {}
        }
        lappend devs [list $model [lrange $toks 1 $i-1] $w $ll]
    }
    return $devs
}

proc ::drtia::lvs::schematic_mos {sch top} {
    namespace eval ::lay::sp {}
    source [file join [::drtia::layout::srcdir] spice.tcl]
    set devs {}
    foreach d [::lay::sp::flatten [::lay::sp::parse [::drtia::readfile $sch]] $top] {
        if {![string match *fet* [dict get $d model]]} { continue }
        set p [dict get $d pins]
        lappend devs [list [dict get $d model] [list [dict get $p d] [dict get $p g] [dict get $p s] [dict get $p b]] \
            [::lay::sp::um [dict get $d params w]] [::lay::sp::um [dict get $d params l]]]
    }
    return $devs
}

proc ::drtia::lvs::size_diff {lay laytop sch schtop} {
    set a [mos_groups [layout_mos [::drtia::readfile $lay] $laytop [schematic_has_dummies $sch $schtop]]]
    set b [mos_groups [schematic_mos $sch $schtop]]
    set ca [dict create]; foreach x $a { dict incr ca $x }
    set cb [dict create]; foreach x $b { dict incr cb $x }
    set out {}
    foreach k [lsort -unique [concat [dict keys $ca] [dict keys $cb]]] {
        set na [expr {[dict exists $ca $k] ? [dict get $ca $k] : 0}]
        set nb [expr {[dict exists $cb $k] ? [dict get $cb $k] : 0}]
        if {$na != $nb} { lappend out "$k: layout $na, schematic $nb" }
    }
    return $out
}

# Compare two netlists; returns {ok reason report}
proc ::drtia::lvs::compare {lay laytop sch schtop dir} {
    set ng [::drtia::need_tool netgen]
    set rep [file join $dir lvs_report.txt]
    set log [file join $dir netgen.log]
    file delete $rep
    variable ignored [expr {![schematic_has_dummies $sch $schtop]}]
    set setup [setup_file $dir $ignored]
    catch {exec $ng -batch lvs [list $lay $laytop] [list $sch $schtop] $setup $rep </dev/null >& $log}
    if {![file exists $rep]} { return [list 0 "Netgen wrote no report (see $log)" $rep] }
    set text [::drtia::readfile $rep]
    lassign [verdict $text] ok why
    set sd [size_diff $lay $laytop $sch $schtop]
    ::drtia::writefile [file join $dir mos_sizes.txt] "[join $sd \n]\n"
    if {[llength $sd]} {
        set msg "device properties differ (MOS sizes, model L W: count): [join $sd {; }]"
        set why [expr {$ok ? $msg : "$why; $msg"}]
        set ok 0
    }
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
    if {$::drtia::lvs::ignored} {
        puts "lvs: kit setup + ignore class drtia_dummy_* (MOS dummies, all terminals on VDD; the schematic has none)"
    } else {
        puts "lvs: kit setup; MOS dummies compared with the schematic's"
    }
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
