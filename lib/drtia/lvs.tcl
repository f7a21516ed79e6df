# LVS of drtia_core: Magic extraction (the routed top cell is flat; only the
# MOS dummies beside the input pairs stay instances of their own cell)
# against the schematic subcircuit drtia_core with Netgen and the kit setup,
# unit by unit before any merging (units below), and the port order of the
# .subckt lines by position (port_diff below).
# Netgen's exit status is 0 whatever the result, so the report is read: only
# a clean unique match passes. The one addition to the kit setup is
# `ignore class` for the MOS dummy cells (drtia_dummy_*: every terminal on
# VDD, no function), the mechanism the kit's own setup uses for its
# non-functional cells; it is printed with the result.
namespace eval ::drtia::lvs {}

proc ::drtia::lvs::setup_file {dir {ignore 1}} {
    set kit [file join [::drtia::pdk] libs.tech netgen sky130A_setup.tcl]
    if {![file exists $kit]} { ::drtia::fail "Netgen setup missing: $kit" }
    set p [file join $dir setup.tcl]
    # the receiver's own pairs' dummies (drtia_rxdummy_*, layout/build.tcl):
    # the schematics of its blocks draw none
    set rx "foreach c \[cells list -all -circuit1\] {\n\
    if {\[string match drtia_rxdummy_* \$c\]} { ignore class \"-circuit1 \$c\" }\n\
}\n"
    if {!$ignore} {
        ::drtia::writefile $p "# kit setup; the schematic has the core's MOS dummies; the receiver's (drtia_rxdummy_*) carry no function\nsource {$kit}\n$rx"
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
    # the counts of every cell compared (a block with a subcell, such as
    # drtia_rx with drtia_core, has a summary for each)
    foreach s [summaries $text] {
        lassign $s cell da db na nb
        if {$da != $db} { lappend reasons "device count of $cell $da (layout) vs $db (schematic)" }
        if {$na ne "" && $na != $nb} { lappend reasons "net count of $cell $na (layout) vs $nb (schematic)" }
    }
    if {[llength $reasons]} { return [list 0 [join [lsort -unique $reasons] {; }]] }
    return [list 1 "circuits match uniquely"]
}

# The summary of each cell Netgen compared, in the report's order (the top
# cell last): {cell devices1 devices2 nets1 nets2}, 1 the layout.
proc ::drtia::lvs::summaries {text} {
    set out {}
    foreach sec [lrange [split [string map [list "Subcircuit summary:" \x01] $text] \x01] 1 end] {
        if {![regexp -line {^Circuit 1: (\S+)} $sec -> cell]} { continue }
        if {![regexp -line {Number of devices: (\d+)\s*\|\s*Number of devices: (\d+)} $sec -> da db]} { continue }
        set na ""; set nb ""
        regexp -line {Number of nets: (\d+)\s*\|\s*Number of nets: (\d+)} $sec -> na nb
        lappend out [list $cell $da $db $na $nb]
    }
    return $out
}

# The summary of one cell (its last one in the report), or empty
proc ::drtia::lvs::summary_of {text cell} {
    set r {}
    foreach s [summaries $text] { if {[lindex $s 0] eq $cell} { set r $s } }
    return $r
}

# Port order: the schematic's subcircuit line against the layout's, for the
# top and every cell both netlists define (the extracted subcircuit lists
# the pins in the order the layout numbers them, layout/build.tcl, from the
# layout's own port list, not from the schematic). Netgen matches pins by
# name, so two ports swapped on the .subckt line pass it, while a parent's
# instance, the symbol, the LEF and the Verilog-A model connect by
# position. Returns the differences, one text each (empty: equal).
proc ::drtia::lvs::port_diff {lay sch top} {
    set a [parse $lay]
    set b [parse $sch]
    set out {}
    foreach c [lsort [dict keys $b]] {
        if {![dict exists $a $c] || ![dict exists $b $c ports] || ![dict exists $a $c ports]} {
            if {$c eq $top} { lappend out "$c: [expr {[dict exists $a $c] ? "no port list" : "not in the layout's netlist"}]" }
            continue
        }
        set pa [dict get $a $c ports]
        set pb [dict get $b $c ports]
        if {$pa eq $pb} { continue }
        set d {}
        set n [expr {max([llength $pa], [llength $pb])}]
        for {set i 0} {$i < $n} {incr i} {
            set x [lindex $pb $i]; set y [lindex $pa $i]
            if {$x ne $y} { lappend d "[expr {$i + 1}]: schematic [expr {$x eq "" ? "-" : $x}], layout [expr {$y eq "" ? "-" : $y}]" }
        }
        lappend out "$c ports by position [join $d {, }]"
    }
    return $out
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

# Units before any merging, apart from Netgen (whose kit setup adds series
# resistor lengths and parallel widths within 1 %, so one mis-sized unit in
# an array, two units drawn as one, or two fingers drawn as one all pass it).
# Both netlists are flattened to one device per res_high_po unit and per MOS
# finger (a schematic device with nf=k is k fingers of W/k; m=k is k
# devices). Resistor nodes that only join two units (not a port, no MOS pin)
# are series-string nodes: each string is reduced to its end nets and its
# units. Compared per net connection, sizes on the 5 nm grid:
#   R {end nets}          the parallel strings: units per string, each
#                         unit's width, length and body net
#   M model {d/s} g b     the fingers: count, each finger's W and L
#   C model c1 c2         MiM caps: each one's w and l
#   D model a c           diodes: each one's area and perimeter
proc ::drtia::lvs::parse {file} {
    namespace eval ::lay::sp {}
    source [file join [::drtia::layout::srcdir] spice.tcl]
    return [::lay::sp::parse [::drtia::readfile $file]]
}

proc ::drtia::lvs::flat {file top} { return [::lay::sp::flatten [parse $file] $top] }

# Does the schematic draw MOS dummies itself (a MOS with every terminal on
# one net)? Then the layout's dummy cells are compared, not ignored.
proc ::drtia::lvs::schematic_has_dummies {sch top} {
    foreach d [flat $sch $top] {
        if {[string match *fet* [dict get $d model]] && [llength [lsort -unique [dict values [dict get $d pins]]]] == 1} { return 1 }
    }
    return 0
}

proc ::drtia::lvs::grid {um} { return [format %.3f [expr {round($um * 200) / 200.0}]] }

# Canonical units of a netlist: dict key -> sorted list of descriptors
proc ::drtia::lvs::units {file top {skipdummies 0}} {
    set subs [parse $file]
    set ports [dict get $subs $top ports]
    set res {}
    set out [dict create]
    set use [dict create]
    foreach d [::lay::sp::flatten $subs $top] {
        dict with d {}
        if {$skipdummies && [string match drtia_dummy_* $sub]} { continue }
        if {[string match drtia_rxdummy_* $sub]} { continue }
        set pins [dict map {k v} $pins { string map {/ .} $v }]
        set m [expr {[dict exists $params m] ? [dict get $params m] : 1}]
        if {[string match *res_high_po* $model]} {
            if {[regexp {_(\d)p(\d+)$} $model -> a b]} { set w $a.$b } else { set w [::lay::sp::um [dict get $params w]] }
            set u "w=[grid $w] l=[grid [::lay::sp::um [dict get $params l]]] body=[dict get $pins b]"
            for {set i 0} {$i < $m} {incr i} { lappend res [list [dict get $pins p] [dict get $pins n] $u] }
            foreach r {p n} { dict incr use [dict get $pins $r] }
            continue
        }
        if {[string match *cap_mim* $model]} {
            set k [list C $model [dict get $pins c1] [dict get $pins c2]]
            for {set i 0} {$i < $m} {incr i} { dict lappend out $k "w=[grid [::lay::sp::um [dict get $params w]]] l=[grid [::lay::sp::um [dict get $params l]]]" }
            continue
        }
        if {[string match *diode* $model]} {
            set k [list D $model [dict get $pins a] [dict get $pins c]]
            for {set i 0} {$i < $m} {incr i} { dict lappend out $k [format "area=%.4g perim=%.4g" [dict get $params area] [dict get $params perim]] }
            continue
        }
        set nf [expr {[dict exists $params nf] ? int([dict get $params nf]) : 1}]
        set w [grid [expr {[::lay::sp::um [dict get $params w]] / $nf}]]
        set l [grid [::lay::sp::um [dict get $params l]]]
        set k [list M $model [lsort [list [dict get $pins d] [dict get $pins s]]] [dict get $pins g] [dict get $pins b]]
        for {set i 0} {$i < $nf * $m} {incr i} { dict lappend out $k "W=$w L=$l" }
        foreach r {d g s} { dict incr use [dict get $pins $r] 100 }
    }
    # series strings: walk from each unit with an end that is not internal
    set at [dict create]
    set i 0
    foreach r $res { foreach n [lrange $r 0 1] { dict lappend at $n $i }; incr i }
    set internal {}
    dict for {n c} $use { if {$c == 2 && $n ni $ports} { lappend internal $n } }
    set done {}
    set i 0
    foreach r $res {
        lassign $r p n
        if {$i in $done || ($p in $internal && $n in $internal)} { incr i; continue }
        set from [expr {$p in $internal ? $n : $p}]
        set start $from
        set cur $i
        set us {}
        while 1 {
            lappend done $cur
            lassign [lindex $res $cur] a b u
            lappend us $u
            set from [expr {$a eq $from ? $b : $a}]
            if {$from ni $internal} { break }
            set cur [lindex [lsearch -all -inline -not -exact [dict get $at $from] $cur] 0]
        }
        set cnt [dict create]
        foreach u $us { dict incr cnt $u }
        dict lappend out [list R [lsort [list $start $from]]] \
            "[llength $us] units: [join [lmap {u c} $cnt {expr {"$c x $u"}}] {, }]"
        incr i
    }
    if {[llength $done] != [llength $res]} { dict lappend out {R loop} "[expr {[llength $res] - [llength $done]}] units in a loop of string nodes" }
    return [dict map {k v} $out { lsort $v }]
}

# Differences of the units of two netlists (empty when they agree)
proc ::drtia::lvs::unit_diff {lay laytop sch schtop} {
    set a [units $lay $laytop [expr {![schematic_has_dummies $sch $schtop]}]]
    set b [units $sch $schtop]
    set out {}
    foreach k [lsort -unique [concat [dict keys $a] [dict keys $b]]] {
        set la [expr {[dict exists $a $k] ? [dict get $a $k] : {}}]
        set lb [expr {[dict exists $b $k] ? [dict get $b $k] : {}}]
        if {$la eq $lb} { continue }
        set ca [dict create]; foreach x $la { dict incr ca $x }
        set cb [dict create]; foreach x $lb { dict incr cb $x }
        set d {}
        if {[lindex $k 0] eq "M"} {
            set d [list "layout [llength $la] fingers ([join [lmap {x n} $ca {expr {"$n x $x"}}] {, }])\
                schematic [llength $lb] ([join [lmap {x n} $cb {expr {"$n x $x"}}] {, }])"]
        } else {
          foreach x [lsort -unique [concat $la $lb]] {
            set na [expr {[dict exists $ca $x] ? [dict get $ca $x] : 0}]
            set nb [expr {[dict exists $cb $x] ? [dict get $cb $x] : 0}]
            if {$na != $nb} { lappend d "string {$x}: layout $na, schematic $nb" }
          }
        }
        lappend out "[join $k] : [join $d {; }]"
    }
    return $out
}

# Compare two netlists; returns {ok reason report netgen units}: the
# verdict of both, Netgen's alone (1: clean unique match) and the unit
# differences.
proc ::drtia::lvs::compare {lay laytop sch schtop dir} {
    set ng [::drtia::need_tool netgen]
    set rep [file join $dir lvs_report.txt]
    set log [file join $dir netgen.log]
    file delete $rep
    variable ignored [expr {![schematic_has_dummies $sch $schtop]}]
    set setup [setup_file $dir $ignored]
    catch {exec $ng -batch lvs [list $lay $laytop] [list $sch $schtop] $setup $rep </dev/null >& $log}
    if {![file exists $rep]} { return [list 0 "Netgen wrote no report (see $log)" $rep 0 {}] }
    set text [::drtia::readfile $rep]
    lassign [verdict $text] ok why
    set netgen $ok
    set sd [unit_diff $lay $laytop $sch $schtop]
    ::drtia::writefile [file join $dir units.txt] "[join $sd \n]\n"
    if {[llength $sd]} {
        set msg "device properties differ unit by unit ([llength $sd] connections): [join [lrange $sd 0 3] {; }]"
        set why [expr {$ok ? $msg : "$why; $msg"}]
        set ok 0
    }
    set pd [port_diff $lay $sch $schtop]
    if {[llength $pd]} {
        set msg "port order differs: [join $pd {; }]"
        set why [expr {$ok ? $msg : "$why; $msg"}]
        set ok 0
    }
    return [list $ok $why $rep $netgen $sd $pd]
}

# Extract a layout folder and compare it with the schematic netlist.
proc ::drtia::lvs::check {laydir outdir} {
    ::drtia::layout::need_layout $laydir
    file mkdir $outdir
    set sch [::drtia::netlist::write]
    set c [::drtia::layout::cell]
    set lay [::drtia::layout::extract $laydir lvs [file join $outdir $c.spice]]
    return [compare $lay $c $sch $c $outdir]
}

proc ::drtia::lvs::run {o} {
    ::drtia::layout::set_block $o
    set t0 [clock milliseconds]
    set dir [expr {$::drtia::layout::block eq "core" ? [::drtia::build_dir lvs] : [::drtia::build_dir lvs_$::drtia::layout::block]}]
    lassign [check [::drtia::layout::dir] $dir] ok why rep netgen units ports
    set text [::drtia::readfile $rep]
    set top [::drtia::layout::cell]
    puts "lvs: Netgen (kit setup, merged devices): [expr {$netgen ? "clean unique match" : "FAIL"}]"
    puts "lvs: units (every res_high_po unit, every MOS finger, per connection): [expr {[llength $units] ? "[llength $units] connections differ" : "all equal"}]"
    puts "lvs: port order (the schematic's .subckt lines against the layout's, by position): [expr {[llength $ports] ? "FAIL: [join $ports {; }]" : "equal"}]"
    # the top cell's counts (a block with a subcell has one summary a cell)
    set s [summary_of $text $top]
    if {[llength $s]} {
        lassign $s - da db na nb
        puts "lvs: $top devices after merging: layout $da, schematic $db"
        puts "lvs: $top nets: layout $na, schematic $nb"
    } else {
        puts "lvs: the report has no summary of $top"
        if {$ok} { set ok 0; set why "the report has no summary of $top" }
    }
    foreach s [summaries $text] {
        lassign $s c da db na nb
        if {$c ne $top} { puts "lvs: subcell $c: devices $da / $db, nets $na / $nb (layout / schematic)" }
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

::drtia::cli::command lvs "LVS: flat Magic extraction of the layout against the schematic drtia_core or drtia_rx (Netgen, unit by unit, and the port order by position)" {
    {-block {enum {core rx}} core "core (drtia_core) or rx (the receiver top drtia_rx)"}
} ::drtia::lvs::run
