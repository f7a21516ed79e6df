# The spec check as CI runs it (short form); the planted faults are
# tests/faults/ (tests/faults.test).
# These run real ngspice benches at the typ, slow and fast PVT points.
source [file join [file dirname [info script]] common.tcl]
package require drtia

set jobs [expr {[info exists ::env(DRTIA_JOBS)] ? $::env(DRTIA_JOBS) : 2}]

test check-short {drtia check -short passes every row of spec/spec.md at typ, slow, fast} -body {
    need ngspice PDK_ROOT
    lassign [drtia check -short -j $jobs] st out err
    set fails [regexp -all -line {\sFAIL(\s|$)} $out]
    set rows [regexp -all -line {^\S+\s+(typ|slow|fast)\s} $out]
    if {$st != 0 || $fails} { puts $out }
    list $st $fails [expr {$rows >= 40}]
} -result {0 0 1}

# The fault rf_segment planted one unit of RF branch 3 three times too long
# until issue 20; with the RF unit 3.3 times shorter (l 4.67 -> 1.42 um,
# branch 3 of 9 units, was 4) that unit adds 12 % to its branch and moves
# step 3 by about -0.3 dB, inside the 0.5 dB limit, so it no longer breaks
# the step accuracy and the fault is now a unit of branch 1
# (tests/faults/rf_segment.patch). The branch-3 case stays, planted by the
# patch tests/cases/rf_branch3.patch in a copy of the project (as the
# harness tests/harness.tcl plants a fault): the step bench must show the shift a hand
# estimate gives (RF per code from the unit resistances: 605 Ohm a unit,
# 1259 Ohm drawn 3x long; Zt(0011) +0.29 dB, step 3 -0.29, step 2 +0.09).
test rf-segment-branch3 {one RF branch-3 unit 3x long (the rf_segment fault before issue 20) moves step 3 by -0.2 to -0.4 dB and step 2 by 0 to +0.2 dB at typ, as estimated, and the step row still passes} -body {
    need ngspice PDK_ROOT
    source [file join $::root tests harness.tcl]
    set b [file join $::root build tests rfb3]
    file delete -force $b
    ::flt::copy [file join $b copy]
    ::flt::apply_patch [file join $::root tests cases rf_branch3.patch] [file join $b copy]
    set st {}
    foreach run {good fault} {
        if {$run eq "good"} {
            set ::env(DRTIA_BUILD) [file join $b good]
            lassign [drtia sim step -short] s o
            unset -nocomplain ::env(DRTIA_BUILD)
        } else {
            lassign [::flt::run_drtia [file join $b copy] sim step -short] s o
        }
        if {$s || ![regexp -line {^results: (\S+)} $o -> f]} { error "drtia sim step ($run) failed: $o" }
        set z [dict create]
        foreach r [::drtia::results::read $f] { if {[dict get $r figure] eq "zt"} { dict set z [dict get $r code] [dict get $r value] } }
        dict set st $run [list [expr {[dict get $z 0011] - [dict get $z 0001]}] [expr {[dict get $z 0111] - [dict get $z 0011]}]]
    }
    lassign [dict get $st good] g2 g3
    lassign [dict get $st fault] f2 f3
    set d2 [expr {$f2 - $g2}]; set d3 [expr {$f3 - $g3}]
    puts [format "rf-segment-branch3: step 2 %+.3f dB, step 3 %+.3f dB (faulted minus good), step 3 error %+.3f dB" $d2 $d3 [expr {$f3 - 4.0}]]
    list [expr {$d3 <= -0.2 && $d3 >= -0.4}] [expr {$d2 >= 0 && $d2 <= 0.2}] [expr {abs($f3 - 4.0) < 0.5}]
} -cleanup {file delete -force [file join $::root build tests rfb3]} -result {1 1 1}

test runs-keyed {two runs that differ only in -cpd write different run folders and results files, and each row records its conditions} -body {
    need ngspice PDK_ROOT
    set b [file join $::root build tests keyed]
    file delete -force $b
    set ::env(DRTIA_BUILD) $b
    lassign [drtia sim op -cpd 2p -code 1111] - o1
    lassign [drtia sim op -code 1111] - o2
    unset ::env(DRTIA_BUILD)
    regexp -line {^results: (\S+)} $o1 -> f1
    regexp -line {^results: (\S+)} $o2 -> f2
    set r1 [lindex [::drtia::results::read $f1] 0]
    set r2 [lindex [::drtia::results::read $f2] 0]
    list [expr {$f1 ne $f2}] [dict get $r1 cpd] [dict get $r2 cpd] [dict get $r1 short] [dict get $r1 bias] [dict get $r1 cload]
} -cleanup {file delete -force [file join $::root build tests keyed]} -result {1 2e-12 4.5e-13 0 cg 1e-13}

test unmet-list {the repository's not-yet-met list parses; malformed lists are refused} -body {
    set u [::drtia::spec::unmet]
    set bad {}
    foreach c {malformed norow} {
        lappend bad [catch {::drtia::spec::unmet [file join $::root tests cases unmet $c.md]}]
    }
    list [dict exists $u measured] $bad
} -result {1 {1 1}}

test unmet-known {a failure on the list is UNMET (exit 0) while no worse than listed; listed better than measured is FAIL, regressed; a listed row that passes is STALE (exit 1)} -body {
    need ngspice PDK_ROOT
    # a copy of the table with the im3 limit planted at -60 dBc: a failure
    # at typ whatever the design
    set spec [file join $::root build tests spec_im3_planted.md]
    set t [::drtia::readfile [file join $::root spec spec.md]]
    set n [regsub -line {^(\| im3 \|[^|]*\|[^|]*\|) <= -40 \|} $t {\1 <= -60 |} t]
    ::drtia::writefile $spec $t
    set ::env(DRTIA_SPEC) $spec
    set ::env(DRTIA_UNMET) [file join $::root tests cases unmet typ_im3.md]
    lassign [drtia check -rows im3 -points typ -short -j 1] st1 out1
    # listed at -50.19 dBc: the measured -49.78 is a regression
    set ::env(DRTIA_UNMET) [file join $::root tests cases unmet typ_im3_worse.md]
    lassign [drtia check -rows im3 -points typ -short -j 1] st4 out4
    # with an empty list the same is a plain FAIL
    set ::env(DRTIA_UNMET) [file join $::root tests cases unmet empty.md]
    lassign [drtia check -rows im3 -points typ -short -j 1] st3 out3
    unset ::env(DRTIA_SPEC)
    set ::env(DRTIA_UNMET) [file join $::root tests cases unmet stale.md]
    lassign [drtia check -rows vos -points typ -short -j 1] st2 out2
    unset ::env(DRTIA_UNMET)
    if {$st1 || !$st4} { puts $out1; puts $out4 }
    list $n $st1 [regexp -line {^im3\s.*\sUNMET(\s|$)} $out1] $st4 [regexp -line {^im3\s.*\sFAIL \(regressed: -49.78 at 0000, worse than the listed -50.19\)$} $out4] \
        $st2 [regexp -line {^vos\s.*\sSTALE(\s|$)} $out2] $st3 [regexp -line {^im3\s.*\sFAIL$} $out3]
} -cleanup {file delete [file join $::root build tests spec_im3_planted.md]} -result {1 0 1 1 1 1 1 1 1}

test unmet-alias {a row listed at a matrix point is the same row at the named point with its corner, supply and temperature} -body {
    set u [dict create notbuilt {} measured [list \
        [dict create id rx_idd point ss-hh_1.62V_125C view sch] [dict create id im3 point fast view sch]]]
    lmap x [list [::drtia::spec::listed_entry $u rx_idd slow sch] [::drtia::spec::listed_entry $u rx_idd fast sch] \
        [::drtia::spec::listed_entry $u im3 ff-ll_1.98V_-40C sch] [::drtia::spec::listed_entry $u im3 ff-ll_1.98V_-40C rc] \
        [::drtia::spec::listed_entry $u im3 ff-ll_1.8V_-40C sch]] {expr {$x ne ""}}
} -result {1 0 1 0 0}

test unmet-write-blocks {drtia unmet -write takes every block's failures from its sign-off run (all six runs there), keeps a written cause, drops a row that passes now or is no longer found, and names each run in the header} -body {
    set b [file join $::root build tests unmetwrite]
    file delete -force $b
    file mkdir [file join $b check]
    set src [file join $::root tests cases unmet signoff]
    foreach f [glob -directory [file join $src check] *.tsv] { file copy $f [file join $b check] }
    set list [file join $b list.md]
    file copy [file join $src list.md] $list
    set ::env(DRTIA_BUILD) $b
    set n [::drtia::unmet::write $list]
    unset ::env(DRTIA_BUILD)
    set u [::drtia::spec::unmet $list]
    set got [lmap d [dict get $u measured] {list [dict get $d id] [dict get $d point] [dict get $d view] [dict get $d value] [dict get $d cause]}]
    set t [::drtia::readfile $list]
    list $n [lsort $got] [llength [dict get $u notbuilt]] \
        [regexp {\- core, sch: `[^`]*check/check_sch_all_cpd4.5e-13_cg_full.tsv` \(full form, \d{4}-\d\d-\d\d\): 0 row} $t] \
        [regexp {\- rx, sch: `[^`]*check/rx_check_sch_all_cpd4.5e-13_cg_full.tsv` \(full form, [-0-9]+\): 2 row\(s\), 1 of them on the list before \(cause kept\), 1 new} $t] \
        [regexp -all -line {^- (core|vga|driver|rx), (sch|rc): `} $t]
} -cleanup {file delete -force [file join $::root build tests unmetwrite]} -result {3 {{ein100 ff-hh_1.62V_125C rc 5.35pA/rtHz {measured by make signoff; cause not yet analysed}} {rx_idd ff-ll_1.98V_125C sch 14.2mA {written cause, kept}} {rx_idd sf-ll_1.98V_125C sch 12.7mA {measured by make signoff; cause not yet analysed}}} 1 1 1 6}

test unmet-write-short {with no full-form sign-off run of a view, drtia unmet -write takes the short form's run of the same matrix and names it in the header} -body {
    set b [file join $::root build tests unmetshort]
    file delete -force $b
    file mkdir [file join $b check]
    set src [file join $::root tests cases unmet signoff_short]
    foreach f [glob -directory [file join $src check] *.tsv] { file copy $f [file join $b check] }
    set list [file join $b list.md]
    file copy [file join $src list.md] $list
    set ::env(DRTIA_BUILD) $b
    set n [::drtia::unmet::write $list]
    unset ::env(DRTIA_BUILD)
    set u [::drtia::spec::unmet $list]
    set got [lmap d [dict get $u measured] {list [dict get $d id] [dict get $d point] [dict get $d view] [dict get $d value]}]
    set t [::drtia::readfile $list]
    list $n [lsort $got] \
        [regexp {\- core, rc: `[^`]*check/check_rc_all_cpd4.5e-13_cg_short.tsv` \(short form, [-0-9]+\): 1 row} $t] \
        [regexp {\- rx, rc: `[^`]*check/rx_check_rc_all_cpd4.5e-13_cg_short.tsv` \(short form} $t] \
        [regexp {\- core, sch: `[^`]*check/check_sch_all_cpd4.5e-13_cg_full.tsv` \(full form} $t]
} -cleanup {file delete -force [file join $::root build tests unmetshort]} -result {3 {{ein100 ff-hh_1.62V_125C rc 5.35pA/rtHz} {rx_idd ff-ll_1.98V_125C sch 14.2mA} {rx_idd sf-ll_1.98V_125C sch 12.7mA}} 1 1 1}

# bw of the check's bw row at typ, and its verdict
proc check_bw {out} {
    if {[regexp -line {^bw\s+typ\s.*>= 150meg\s+(\S+)\s+\d{4}\s+\S+\s+(PASS|FAIL)} $out -> v res]} { return [list $v $res] }
    return {}
}
# bw of code 1111 in a drtia sim ac table
proc sim_bw {out} {
    if {[regexp -line {^1111\s+\S+\s+(\S+)} $out -> v]} { return $v }
    return ""
}

test concurrent-runs {two different runs started together in one build folder give their solo numbers} -body {
    need ngspice PDK_ROOT
    set b [file join $::root build tests concurrent]
    file delete -force $b
    set ::env(DRTIA_BUILD) $b
    set a {check -rows bw -cpd 2p -short -points typ -j 1}
    set c {sim ac -short}
    lassign [drtia {*}$a] sta outa
    lassign [drtia {*}$c] stc outc
    set solo [list $sta [check_bw $outa] [sim_bw $outc]]
    file delete -force $b
    # the check runs in the background; the plain run is repeated until the
    # check has ended, so their ngspice runs and file writes overlap
    set fa [open |[list [info nameofexecutable] [file join $::root drtia] {*}$a 2>@1] r]
    fconfigure $fa -blocking 0
    set outa2 ""
    set bws {}
    while {1} {
        append outa2 [read $fa]
        if {[eof $fa]} break
        lassign [drtia {*}$c] - o
        lappend bws [sim_bw $o]
        append outa2 [read $fa]
        if {[eof $fa]} break
    }
    fconfigure $fa -blocking 1
    set sta2 [expr {[catch {close $fa}] ? 1 : 0}]
    lassign [drtia {*}$c] - o
    lappend bws [sim_bw $o]
    set outc2 $o
    if {[lsort -unique $bws] ne [list [sim_bw $outc]]} { set outc2 "plain runs gave $bws" }
    unset ::env(DRTIA_BUILD)
    set together [list $sta2 [check_bw $outa2] [sim_bw $outc2]]
    # alone, 2 pF of photodiode fails the bandwidth row; the plain run passes
    list [expr {$solo eq $together}] [lindex $solo 0] [lindex $solo 1 1] [expr {[lindex $solo 2] ne [lindex $solo 1 0]}]
} -cleanup {file delete -force [file join $::root build tests concurrent]} -result {1 1 FAIL 1}

cleanupTests
