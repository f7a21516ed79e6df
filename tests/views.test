# drtia views: the symbol netlists through xschem with the core's ports, the
# LEF parses and matches the layout, the Verilog-A model holds against the
# transistor level for every code; the same for the receiver chain drtia_rx
# (symbol, Verilog-A model against the chain's typ benches, its datasheet
# written from tests/cases/datasheet_rx with a planted FAIL row).
# Wall time on 2 cores: 27 to 45 s measured (the core's four typ benches and the
# chain's four, two at a time; the models' own runs take seconds).
source [file join [file dirname [info script]] common.tcl]
package require drtia

set jobs [expr {[info exists ::env(DRTIA_JOBS)] ? $::env(DRTIA_JOBS) : 2}]

# xschem netlists a schematic holding one instance of the symbol of SUB:
# returns {pins-match terminal-count}.
proc xschem_symbol {sub} {
    set sym [::drtia::views::symbol $sub]
    set d [file join [::tcltest::temporaryDirectory] xschem_$sub]
    file delete -force $d
    file mkdir $d
    set s "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\nC {$sym} 0 0 0 0 {name=x1}\n"
    ::drtia::writefile [file join $d tb.sch] $s
    # xschem exits with status 10 here even when it netlists (it warns about
    # the unconnected pins): the netlist file is the evidence
    catch {exec xschem -n -s -q -x --rcfile [file join $::env(PDK_ROOT) sky130A libs.tech xschem xschemrc] -o $d [file join $d tb.sch] 2>@1}
    set net [::drtia::readfile [file join $d tb.spice]]
    set pins ""; set inst ""
    regexp -line "^\\.subckt $sub (.*)\$" $net -> pins
    regexp -line "^x1 (.*) $sub\$" $net -> inst
    file delete -force $d
    return [list [expr {[string trim $pins] eq [join [::drtia::netlist::ports $sub]]}] [llength $inst]]
}


test symbol-ports {the symbol has one pin per port of drtia_core, in port order} -body {
    set sym [::drtia::readfile [::drtia::views::symbol]]
    set pins [lmap {- n} [regexp -all -inline -line {^B 5 .*name=(\S+) } $sym] {set n}]
    expr {$pins eq [::drtia::netlist::ports drtia_core]}
} -result 1

test symbol-xschem {xschem netlists a schematic using the symbol; the subcircuit pins match the core} -body {
    need xschem PDK_ROOT
    xschem_symbol drtia_core
} -result {1 11}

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

# --- the receiver chain drtia_rx ---
test rx-symbol-ports {the receiver's symbol has one pin per port of drtia_rx, in port order; outputs on the right} -body {
    set sym [::drtia::readfile [::drtia::views::symbol drtia_rx]]
    set pins [lmap {- n} [regexp -all -inline -line {^B 5 .*name=(\S+) } $sym] {set n}]
    set right [lmap {- n} [regexp -all -inline -line {^B 5 97\.5 .*name=(\S+) } $sym] {set n}]
    list [expr {$pins eq [::drtia::netlist::ports drtia_rx]}] $right
} -result {1 {OUTP OUTM}}

test rx-symbol-xschem {xschem netlists a schematic using the receiver's symbol; the subcircuit pins match drtia_rx} -body {
    need xschem PDK_ROOT
    xschem_symbol drtia_rx
} -result {1 16}

# the chain's typ benches as drtia check runs them (the same pairs, so the
# same run ids), short form, two at a time
proc rx_typ_runs {} {
    set d [::drtia::views::rx_runs sch 1]
    set jl {}
    foreach b {ac noise lin op} {
        lappend jl [list $b [list [info nameofexecutable] [file join $::root drtia] sim $b -block rx -short -code [join [dict get $d $b,codes] ,]] [list sim rx_$b sch short]]
    }
    set res [::drtia::jobs::run $jl $::jobs "views.test: the chain's typ benches"]
    dict for {b r} $res { if {[lindex $r 0] ne "0"} { error "drtia sim $b -block rx failed: [lindex $r 1]" } }
}

test rx-model-holds {the chain's Verilog-A model against the transistor level, every pair: |Zt| 0.5 dB from 1 to 300 MHz, BW and lower corner 10 %, noise 10 %, S22 1 dB; IM3 1 dB at the three rx_lin pairs} -body {
    need ngspice openvaf PDK_ROOT
    rx_typ_runs
    lassign [::drtia::views::rx_model [::drtia::build_dir views] 1] p cmp va osdi
    set bad {}
    foreach r $cmp { if {![dict get $r ok]} { lappend bad [dict get $r code] [dict get $r bad] } }
    list [llength $cmp] [file exists $osdi] [llength [lsearch -all -inline [lmap r $cmp {dict exists $r im3_err_db}] 1]] $bad
} -result {11 1 3 {}}

test rx-model-detects {the comparison fails a model with one pair's Zt 1 dB off and another's compression 2 dB of IM3 off (planted)} -body {
    need ngspice openvaf PDK_ROOT
    set d [::drtia::views::rx_runs sch 1]
    set res {}
    foreach b {ac noise lin op} { lappend res {*}[::drtia::results::read [dict get $d $b,results]] }
    lassign [::drtia::views::rx_model [::drtia::build_dir views] 1] p
    dict set p zt3 [expr {[dict get $p zt3] * pow(10, 1.0 / 20)}]
    dict set p vs10 [expr {[dict get $p vs10] * pow(10, -2.0 / 40)}]
    set va [file join [::drtia::build_dir views] planted_rx.va]
    ::drtia::writefile $va [::drtia::rxmodel::va_text $p planted]
    lassign [::drtia::rxmodel::simulate [::drtia::vamodel::compile $va] [dict get $d opts] [dict get $d lin,codes]] mrows macdir
    set bad {}
    foreach r [::drtia::rxmodel::compare [dict get $d ac] $res $mrows $macdir] { if {![dict get $r ok]} { lappend bad [dict get $r code] [dict get $r bad] } }
    set bad
} -result {0111:000000 zt 1111:111111 im3}

# The receiver's datasheet from the results files in tests/cases/datasheet_rx
# (taken from a drtia views -block rx -short run; rx_flat at slow planted
# to 1.31 dB, FAIL); a synthetic model (its table is only formatted here).
proc rx_info {rc mc} {
    set cases [file join $::root tests cases datasheet_rx]
    set p [dict create rout 52.6 lout 2.3e-9 zout_im 1.45 vicm 0.58 vocm 0.574 n 11]
    set cmp {}
    set k 0
    foreach c [::drtia::block::rx_codes] {
        foreach key {zt f0 q fl in vs idd} v {1000 3e8 0.61 2e6 4e-12 0.6 0.0104} { dict set p $key$k $v }
        set r [dict create code $c zt_err_db 0.1 bw_err -0.001 fl_err 0.0 ein_err 0.0 s22_err_db 0.0 ok 1 bad {}]
        if {$k == 3} { dict set r ok 0; dict set r bad zt }
        lappend cmp $r
        incr k
    }
    set checks [dict create vga [dict create sch [file join $cases check_vga.tsv]] driver [dict create sch [file join $cases check_driver.tsv]] \
        rx [dict create sch [file join $cases check_rx.tsv] core-rc [file join $cases check_rx_corerc.tsv]]]
    if {$rc ne ""} { dict set checks rx rc [file join $cases check_rx_corerc.tsv] }
    return [dict create checks $checks rc $rc mc $mc \
        cpd [file join $cases cpd.tsv] cpdres [file join $cases cpd.results.tsv] cpdargs {0.2p:1p:0.1p 150e-15} \
        idc [dict create ac [file join $cases idc_ac.tsv] op [file join $cases idc_op.tsv]] \
        evm [dict create sch [file join $cases evm.tsv]] typ_ac [file join $cases typ_ac.tsv] typ_noise [file join $cases typ_noise.tsv] \
        params $p model $cmp imgs {zt img/rx_zt.png evm_sch img/rx_evm_sch.png} sources [list [file join $cases check_rx.tsv] [file join $cases nosuch.tsv]] short 1]
}

test rx-datasheet-write {the receiver's datasheet from results files: the planted FAIL row, an UNMET row, the extracted column waiting for issue 13, no MC yet, the AGC's pairs, Cpd range, DC photocurrent, EVM, the article's comparison, the model, sources} -body {
    set out [file join [::tcltest::temporaryDirectory] dsrx]
    file mkdir $out
    set t [::drtia::readfile [::drtia::datasheet::write_rx [rx_info "" ""] $out]]
    list [regexp -line {^\| flatness of the transimpedance.* \| 0\.38 \| \*\*1\.31\*\* FAIL \| 0\.40 \| 0\.29 \| 0\.48 \| 0\.36 \| waits for issue 13 \|$} $t] \
        [regexp -line {^\| receiver supply current \(core.* \| \*\*12\.1mA\*\* UNMET \| .* \| \*\*12\.1mA\*\* FAIL \| waits for issue 13 \|$} $t] \
        [regexp {\*\*Not in this run\*\*: `drtia mc -block rx`} $t] [expr {![regexp {\| MC \|} $t]}] \
        [regexp -line {^\| 10 \| 1111:111111 \| 20 and below \| 750nA / 4\.25uA \| 93\.08 \| 274MHz \| 3\.77pA/rtHz \| 3\.77pA/rtHz \|$} $t] \
        [regexp {holds \*\*from 200fF to 500fF\*\*} $t] [regexp -line {^\| 600fF \| \*\*FAIL\*\*: rx_flat@slow 1\.11 } $t] \
        [regexp -line {^\| 425uA \| 0000:000000 \| 53\.06 \| 432MHz \| -1\.68mV \| 2\.67mV \| 10\.9mA \|$} $t] \
        [regexp -line {^\| -20 \| 1111:111111 \| 750nA \| 2\.11 / 2\.23 % \| 2\.65 / 2\.64 % \| 1\.81 / 1\.86 % \|$} $t] \
        [regexp {Worst 2\.65 % \(-31\.5 dB\) at slow, -20 dB; the methods differ by at most 0\.19 %} $t] \
        [regexp -line {^\| 64-QAM EVM over the 20 dB optical range \| worst 2\.65 % .* \| under 3 % } $t] \
        [regexp -line {^\| output power, 100 Ohm differential load \| stated output 125 mVppd two-tone envelope across the loads: -20\.1 dBm total; IM3 at -38 dBc at 184mV \(-16\.7 dBm\); 1 dB compression at 245mV, one tone \(-11\.3 dBm\)} $t] \
        [regexp -line {^\| power consumption \| 18\.7 mW at typ .* \| 6 mW \(TIA alone} $t] \
        [regexp -line {^\| 0111:000000 \| 60\.00 \| .* \| \*\*NO\*\* \(zt\) \|$} $t] \
        [regexp {!\[zt\]\(img/rx_zt\.png\)} $t] [regexp {tests/cases/datasheet_rx/check_rx\.tsv`\n} $t] [regexp {nosuch\.tsv` \(not run\)} $t]
} -cleanup {file delete -force [file join [::tcltest::temporaryDirectory] dsrx]} -result {1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1 1}

test rx-datasheet-fills {with the receiver's extraction and the chain's Monte Carlo the rc columns and the MC column fill} -body {
    set out [file join [::tcltest::temporaryDirectory] dsrx2]
    file mkdir $out
    set info [rx_info [file join $::root tests cases datasheet_rx check_rx_corerc.tsv] [file join $::root tests cases datasheet mc_summary.tsv]]
    set t [::drtia::readfile [::drtia::datasheet::write_rx $info $out]]
    list [regexp {\| rc typ \| rc slow \| rc fast \| MC \|} $t] [expr {![regexp {waits for issue 13 \|} $t]}] \
        [regexp -line {^\| receiver supply current \(core.* \| \*\*12\.1mA\*\* FAIL \| [^|]+ \| [^|]+ \| \*\*12\.1mA\*\* FAIL \| - \|$} $t] \
        [regexp {Yield 40/40 at 1\.62 V on the ss corner} $t]
} -cleanup {file delete -force [file join [::tcltest::temporaryDirectory] dsrx2]} -result {1 1 1 1}

cleanupTests
