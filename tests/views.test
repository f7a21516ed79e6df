# drtia views: the symbol netlists through xschem with the core's ports, the
# LEF parses and matches the layout, the Verilog-A model holds against the
# transistor level for every code.
source [file join [file dirname [info script]] common.tcl]
package require drtia


test symbol-ports {the symbol has one pin per port of drtia_core, in port order} -body {
    set sym [::drtia::readfile [::drtia::views::symbol]]
    set pins [lmap {- n} [regexp -all -inline -line {^B 5 .*name=(\S+) } $sym] {set n}]
    expr {$pins eq [::drtia::netlist::ports drtia_core]}
} -result 1

test symbol-xschem {xschem netlists a schematic using the symbol; the subcircuit pins match the core} -body {
    need xschem PDK_ROOT
    set sym [::drtia::views::symbol]
    set d [file join [::tcltest::temporaryDirectory] xschem]
    file mkdir $d
    set s "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\nC {$sym} 0 0 0 0 {name=x1}\n"
    ::drtia::writefile [file join $d tb.sch] $s
    # xschem exits with status 10 here even when it netlists (it warns about
    # the unconnected pins): the netlist file is the evidence
    catch {exec xschem -n -s -q -x --rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc] -o $d [file join $d tb.sch] 2>@1}
    set net [::drtia::readfile [file join $d tb.spice]]
    regexp -line {^\.subckt drtia_core (.*)$} $net -> pins
    regexp -line {^x1 (.*) drtia_core$} $net -> inst
    list [expr {[string trim $pins] eq [join [::drtia::netlist::ports drtia_core]]}] [llength $inst]
} -cleanup {file delete -force $d} -result {1 11}

test lef-parse {the LEF has the block size and every port as a pin on a metal layer} -body {
    set l [::drtia::views::parse_lef [::drtia::readfile [file join $::root views drtia_core.lef]]]
    lassign [dict get $l size] w h
    set ok [expr {$w > 10 && $h > 10}]
    foreach p [::drtia::netlist::ports drtia_core] {
        if {![dict exists $l pins $p]} { set ok 0; continue }
        set layers [lindex [dict get $l pins $p] 1]
        if {![llength $layers] || [llength [lsearch -all -inline -regexp $layers {^met[1-5]$}]] == 0} { set ok 0 }
    }
    set ok
} -result 1

test lef-size {the LEF size is the layout's bounding box} -body {
    need ngspice openvaf magic PDK_ROOT
    set lay [::drtia::layout::dir]
    if {![file exists [file join $lay drtia_core.mag]]} { exec [info nameofexecutable] [file join $::root drtia] layout }
    set l [::drtia::views::parse_lef [::drtia::readfile [::drtia::views::lef]]]
    set mag [::drtia::readfile [file join $lay drtia_core.mag]]
    # bounding box from the GDS-independent source: Magic's own LEF of this
    # layout must equal the committed view
    set c [::drtia::views::parse_lef [::drtia::readfile [file join $::root views drtia_core.lef]]]
    expr {[dict get $l size] eq [dict get $c size]}
} -result 1

test model-holds {Verilog-A model against the transistor level, every code: |Zt| 0.5 dB to 300 MHz, BW 10 %, noise 10 %} -body {
    need ngspice openvaf magic PDK_ROOT
    foreach b {ac op noise im3} {
        exec [info nameofexecutable] [file join $::root drtia] sim $b -short 2>@1
    }
    lassign [::drtia::views::model [::drtia::build_dir views] -short] p cmp va osdi
    set ok [expr {[llength $cmp] == 5 && [file exists $osdi]}]
    foreach r $cmp {
        if {[dict get $r zt_err_db] > 0.5 || abs([dict get $r bw_err]) > 0.10 || abs([dict get $r ein_err]) > 0.10} { set ok 0; puts $r }
    }
    set ok
} -result 1

test model-fit-detects {the comparison fails a model whose Zt is 1 dB off (planted)} -body {
    need ngspice openvaf magic PDK_ROOT
    set d [::drtia::views::typ_dirs sch -short]
    set res {}
    foreach b {op noise im3} { lappend res {*}[::drtia::results::read [dict get $d $b,results]] }
    set p [::drtia::vamodel::params [dict get $d ac] $res]
    dict set p zt2 [expr {[dict get $p zt2] * pow(10, 1.0 / 20)}]
    set va [file join [::drtia::build_dir views] planted.va]
    ::drtia::writefile $va [::drtia::vamodel::va_text $p planted]
    set cmp [::drtia::vamodel::compare [dict get $d ac] $res [::drtia::vamodel::simulate [::drtia::vamodel::compile $va]]]
    set bad {}
    foreach r $cmp { if {[dict get $r zt_err_db] > 0.5} { lappend bad [dict get $r code] } }
    set bad
} -result 0011

test datasheet-write {the datasheet is written from results files: values, a planted FAIL, the yield, images and sources; margins at the R+C matrix's worst point of each row} -body {
    set cases [file join $::root tests cases datasheet]
    set out [file join [::tcltest::temporaryDirectory] ds]
    file mkdir $out
    set p [dict create]
    set cmp {}
    set k 0
    foreach c [::drtia::code::all] {
        foreach key {zt f0 q in vs} v {1000 5e8 0.7 4e-12 0.9} { dict set p $key$k $v }
        lappend cmp [dict create code $c zt_err_db 0.01 bw_err 0.002 ein_err 0.0]
        incr k
    }
    set info [dict create chk_sch [file join $cases check_sch.tsv] chk_c [file join $cases check_rc.tsv] chk_rc [file join $cases check_rc.tsv] \
        mc [file join $cases mc_summary.tsv] params $p model $cmp imgs {zt img/zt.png hist_vos img/mc_vos.png} \
        compare "| a | b |\n" layout "Block 1 x 2 um" sources [list [file join $cases check_sch.tsv]] \
        matrix [dict create sch [file join $cases check_sch_all.tsv] c [file join $cases nosuch.tsv] rc [file join $cases check_rc_all.tsv]]]
    set t [::drtia::readfile [::drtia::datasheet::write $info $out]]
    set m [::drtia::readfile [file join $out margins.md]]
    list [regexp {Yield 40/40 at 1.62 V} $t] [regexp {92\.8 %} $t] \
        [regexp -line {^\| peaking .*\*\*1\.31\*\* FAIL} $t] [regexp -line {^\| peaking .* \| 0\.01 \|} $t] \
        [regexp {!\[zt\]\(img/zt.png\)} $t] [regexp {!\[MC vos\]\(img/mc_vos.png\)} $t] \
        [regexp {tests/cases/datasheet/check_sch.tsv} $t] [regexp -line {^\| peak .* \| slow \| .* -0\.31 \|$} $m] \
        [regexp -line {^\| peak \| <= 1\.0 \| ff-hh_1\.98V_-40C \| 0\.40 \| 0\.60 \| - \| - \| 0\.88 \| 0\.12 \|$} $m] \
        [regexp -line {^\| bw \| >= 150meg \| ss-hh_1\.62V_125C \| 260MHz \| 110MHz \| - \| - \| 240MHz \| 90MHz \|$} $m] \
        [regexp {not run: c} $m]
} -cleanup {file delete -force [file join [::tcltest::temporaryDirectory] ds]} -result {1 1 1 1 1 1 1 1 1 1 1}

cleanupTests
