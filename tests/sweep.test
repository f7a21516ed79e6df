# Sweeps of the photodiode capacitance (-cpd LO:HI:STEP) and of the DC
# photocurrent (-idc LO:HI:STEP, -code agc) on drtia sim and drtia check,
# and the pad/ESD capacitance (-cpad). The CI form of the Cpd sweep: the
# core's Cpd rows (bandwidth, peaking, noise, overshoot) at typ, slow, fast
# for 0.3, 0.45 and 0.6 pF with 150 fF of pad and ESD capacitance per pin,
# and the same with the planted fault tests/faults/load_tracking.patch (load
# tracking removed from code 0000) in a copy of the project, which the
# sweep must show as a failure at every Cpd.
# Wall time on 2 cores: about 100 s.
source [file join [file dirname [info script]] common.tcl]
package require drtia

set jobs [expr {[info exists ::env(DRTIA_JOBS)] ? $::env(DRTIA_JOBS) : 2}]

test sweep-parse {LO:HI:STEP includes HI on the grid, without float drift; a list; one value} -body {
    set a [::drtia::num::parse_sweep 0.2p:1p:0.1p cpd 1e-15 20e-12]
    set b [::drtia::num::parse_sweep 0.3p,0.45p cpd 1e-15 20e-12]
    set c [::drtia::num::parse_sweep 0.45p cpd 1e-15 20e-12]
    list [llength $a] [lindex $a 3] [lindex $a end] $b $c
} -result {9 5e-13 1e-12 {3e-13 4.5e-13} 4.5e-13}

foreach {id argv} {
    down        {sim ac -cpd 1p:0.2p:0.1p}
    nostep      {sim ac -cpd 0.2p:1p}
    zerostep    {sim ac -cpd 0.2p:1p:0}
    range       {sim ac -cpd 0.2p:30p:1p}
    word        {sim ac -cpd 0.2p:big:0.1p}
    both        {sim ac -cpd 0.3p,0.4p -idc 0,1u}
    agc-cpd     {sim ac -cpd 0.3p,0.4p -code agc}
    agc-vga     {sim ac -block vga -idc 0,1u -code agc}
    check-idc   {check -idc 0,10u}
    no-input    {sim ac -block vga -cpad 100f}
    core-corerc {sim ac -view core-rc}
    vga-view    {sim ac -block vga -view core-rc}
} {
    test sweep-bad-$id "bad input '$argv' exits 2 with one line" -body {
        usage_error_ok [drtia {*}$argv]
    } -result 1
}

test sweep-input-lines {-cpad puts a capacitor from each input pin to ground, -idc a DC source beside the signal's} -body {
    set a [::drtia::bench::input_lines 0 0]
    set b [split [::drtia::bench::input_lines 150e-15 1e-5] \n]
    list [string match "\\**" $a] [llength $b] [regexp {^Cpadp inp 0 1.5e-13 } [lindex $b 0]] [regexp {^Cpadm inm 0 1.5e-13 } [lindex $b 1]] \
        [regexp {^Idc inm inp dc 1e-05 } [lindex $b 2]]
} -result {1 3 1 1 1}

test sweep-runid {the pad capacitance and the DC photocurrent name the run only when set} -body {
    set o [::drtia::bench::defaults]
    set a [::drtia::bench::runid ac $o]
    set b [::drtia::bench::runid ac [dict merge $o {cpad 1.5e-13 idc 1e-5}]]
    list [string match *cpad* $a] [string match *_cpad1.5e-13_idc1e-05* $b]
} -result {0 1}

test sweep-sim-cpd {drtia sim ac -cpd LO:HI:STEP: a line per Cpd, a column per code; the top code's bandwidth falls with Cpd} -body {
    need ngspice PDK_ROOT
    lassign [drtia sim ac -cpd 0.3p:0.6p:0.15p -code 0000,1111 -short -j $jobs] st out err
    set bw {}
    foreach v {300fF 450fF 600fF} {
        if {[regexp -line "^bw \\(Hz\\)\\n(?:.*\\n)*?$v\\s+\\S+\\s+(\\S+)M\\s*\$" $out -> b1]} { lappend bw $b1 }
    }
    if {$st} { puts $out; puts $err }
    list $st [llength $bw] [expr {[llength $bw] == 3 && [lindex $bw 0] > [lindex $bw 1] && [lindex $bw 1] > [lindex $bw 2]}] [regexp -line {^plot: } $out]
} -result {0 3 1 1}

test sweep-sim-idc {drtia sim op -block rx -idc ... -code agc: each DC photocurrent at the AGC's pair; the DC cancellation holds the photodiode within 5 mV of zero bias} -body {
    need ngspice PDK_ROOT
    lassign [drtia sim op -block rx -idc 0,42.5u,425u -code agc -j $jobs] st out err
    set codes {}
    foreach v {0 42.5u 425u} {
        if {[regexp -line "^vpd \\(V\\)\\n(?:.*\\n)*?$v\\s+(\\S+)\\s+(\\S+)V" $out -> c x]} { lappend codes $c; set vpd($v) $x }
    }
    if {$st} { puts $out; puts $err }
    set held [lmap v {0 42.5u 425u} {expr {[info exists vpd($v)] && abs([::drtia::num::parse $vpd($v)]) < 5e-3}}]
    list $st $codes $held
} -result {0 {1111:111111 1111:000001 0000:000000} {1 1 1}}

# the check over Cpd: parse its verdict lines and its range line
proc cpd_verdicts {out} {
    set v {}
    foreach {- c res} [regexp -all -line -inline {^  Cpd (\S+)\s+(holds|FAIL.*)$} $out] {
        lappend v $c [expr {$res eq "holds"}]
    }
    return $v
}

set ::cpdargs {-cpd 0.3p,0.45p,0.6p -cpad 150f -rows bw,peak,ein100,ovs -short}

test sweep-check-cpd {drtia check -cpd: a verdict per Cpd, the four figures at every point, and the range the verdicts give} -body {
    need ngspice PDK_ROOT
    lassign [drtia check {*}$::cpdargs -j $jobs] st out err
    set ::cpdout $out
    set v [cpd_verdicts $out]
    set tables [regexp -all -line {^(bw|peak|ein100|ovs) \(\S+\) at (typ|slow|fast)$} $out]
    # the longest run of holding values, from the verdict lines
    set best {}; set cur {}
    foreach {c h} $v {
        if {$h} { lappend cur $c } else { set cur {} }
        if {[llength $cur] > [llength $best]} { set best $cur }
    }
    set want [expr {[llength $best] ? "the table holds for Cpd [lindex $best 0] to [lindex $best end] " : "the table holds at no swept Cpd"}]
    set nfail [llength [lmap {c h} $v {if {$h} continue; set c}]]
    if {$st != ($nfail > 0)} { puts $out; puts $err }
    list [expr {[llength $v] / 2}] $tables [expr {[string first $want $out] >= 0}] [expr {$st == ($nfail > 0)}] \
        [regexp -line {^  Cpd 300fF\s+(holds|FAIL)} $out] [regexp -line {^plot: } $out]
} -result {3 12 1 1 1 1}

test sweep-check-fault {load tracking removed from code 0000: the Cpd sweep fails peaking at code 0000 at every Cpd} -body {
    need ngspice PDK_ROOT
    # the fault tests/faults/load_tracking.patch, planted in a copy of the
    # project as the harness plants it; the sweep runs in the copy
    source [file join $::root tests harness.tcl]
    set d [file join [::tcltest::temporaryDirectory] copy_load_tracking]
    ::flt::copy $d
    ::flt::apply_patch [::flt::path load_tracking] $d
    lassign [::flt::run_drtia $d check {*}$::cpdargs -j $jobs] st out
    set peak0 [regexp -all -line {^  Cpd \S+\s+FAIL: .*peak@\S+ \S+ \(0000\)} $out]
    list $st $peak0 [regexp {the table holds at no swept Cpd} $out]
} -cleanup {file delete -force [file join [::tcltest::temporaryDirectory] copy_load_tracking]} -result {1 3 1}

cleanupTests
