# The planted faults: every file under tests/faults/ is a deliberate test
# bug that the harness (tests/harness.tcl) plants in a copy of the project;
# each must be caught by the check its header names while that check
# passes on an unpatched copy. Here: the headers, a product that holds no
# fault, the harness refusing what it cannot judge, then the fixed list of
# faults (every file under tests/faults/). This suite runs last
# (tests/all.tcl): the layouts it copies are the ones the suites before it
# built (the harness builds them when missing), and the EVM faults reuse
# the transients tests/evm.test left in build/evm.
source [file join [file dirname [info script]] common.tcl]
source [file join $::root tests harness.tcl]

set jobs [expr {[info exists ::env(DRTIA_JOBS)] ? $::env(DRTIA_JOBS) : 2}]

test faults-headers {every file under tests/faults/ opens with the deliberate-test-bug line and names what it breaks, its check and what must fail} -body {
    set bad {}
    foreach n [::flt::names] {
        if {[catch {::flt::header [::flt::path $n]} msg]} { lappend bad $msg }
    }
    set other [lsearch -all -inline -not -regexp [glob -tails -directory $::flt::dir *] {\.(patch|tcl)$}]
    list $bad $other [expr {[llength [::flt::names]] >= 40}]
} -result {{} {} 1}

test faults-none-in-product {git grep finds no fault table, option, mode or variable in drtia, lib/, layout/, benches/, spice/} -body {
    need git
    set pat {DRTIA_FAULT|DRTIA_SPICE|layoutfaults|-plant|planted fault|deliberate test bug|faults::|fault_list|::lay::flt}
    set rc [catch {exec git -C $::root grep -n -i -E $pat -- drtia lib layout benches spice} out opt]
    # git grep exits 1 when nothing matches; anything else is an error
    set code [expr {$rc ? [lindex [dict get $opt -errorcode] 2] : 0}]
    # the same pattern finds the faults where they live (it can match)
    set n [llength [split [exec git -C $::root grep -l -i -E $pat -- tests/faults tests/harness.tcl] \n]]
    list $code [expr {$code == 1 ? "" : $out}] [expr {$n >= 40}]
} -result {1 {} 1}

# ---- the harness on faults made here (build/tests/faultcases) ----
proc case_dir {} {
    set d [file join $::root build tests faultcases]
    file mkdir $d
    return $d
}
proc case_file {name text} {
    set p [file join [case_dir] $name]
    ::flt::writefile $p $text
    return $p
}
set ::hdr "# DELIBERATE TEST BUG: a case of tests/faults.test\n"

test harness-header-refused {a header without the first line, with an unknown field, without Caught, with an unknown Caught kind, or an edit script without Layout is refused} -body {
    set out {}
    foreach {name text} [list \
        a.patch "# Breaks: x\n# Check: lvs\n# Caught: lvs any\n" \
        b.patch "$::hdr# Breaks: x\n# Check: lvs\n# Caught: lvs any\n# Colour: red\n" \
        c.patch "$::hdr# Breaks: x\n# Check: lvs\n" \
        d.patch "$::hdr# Breaks: x\n# Check: lvs\n# Caught: lvs maybe\n" \
        e.tcl "$::hdr# Breaks: x\n# Check: lvs\n# Caught: lvs any\n" \
        f.txt "$::hdr# Breaks: x\n# Check: lvs\n# Caught: lvs any\n"] {
        lappend out [catch {::flt::header [case_file $name $text]}]
    }
    lappend out [catch {::flt::header [case_file g.patch "$::hdr# Breaks: x\n# Check: lvs\n# Caught: lvs any\n"]}]
} -result {1 1 1 1 1 1 0}

test harness-patch-refused {a patch whose context is not in the sources, one of a file outside spice/ layout/ lib/ benches/, and one with no diff do not apply} -body {
    set d [file join [case_dir] copy]
    ::flt::copy $d
    set out {}
    lappend out [catch {::flt::apply_patch [case_file x1.patch "$::hdr--- a/spice/core.spice\n+++ b/spice/core.spice\n@@ -1,1 +1,1 @@\n-no such line\n+another line\n"] $d} m1]
    lappend out [catch {::flt::apply_patch [case_file x2.patch "$::hdr--- a/tests/all.tcl\n+++ b/tests/all.tcl\n@@ -1,1 +1,1 @@\n-#!/usr/bin/env tclsh\n+# broken\n"] $d} m2]
    lappend out [catch {::flt::apply_patch [case_file x3.patch "$::hdr"] $d} m3]
    list $out [string match "*does not apply*" $m1] [string match "*spice/, layout/, lib/ or benches/ only*" $m2] [string match "*no unified diff*" $m3]
} -result {{1 1 1} 1 1 1}

# What each Caught kind reads: a failing item is seen (hit), a passing one
# is ok, and output without the item is neither (never a pass by mistake)
test harness-judge {each Caught kind on failing, passing and missing output} -body {
    set cases [list \
        {row step} "step      typ   x |x| <= 0.5  -0.71 0001  -0.21  FAIL\nstep      slow  x |x| <= 0.5  -0.1 0001  0.4  PASS" {1 0} \
        {row step} "step      typ   x |x| <= 0.5  -0.1 0001  0.4  PASS" {0 1} \
        {row step} "step      typ   x |x| <= 0.5  -0.6 0001  -0.1  UNMET" {0 0} \
        {row step} "stepx     typ   x |x| <= 0.5  -0.71 0001  -0.21  FAIL" {0 0} \
        {mc vos} "yield 39/40\nvos  |x| <= 20m\nsample 3 (seed 1) FAILS: vos 25mV at 0000" {1 0} \
        {mc vos} "yield 40/40\nvos  |x| <= 20m" {0 1} \
        {mc vos} "vos  |x| <= 20m" {0 0} \
        {lvs units} "lvs: units (x): 1 connections differ\nlvs: FAIL: y" {1 0} \
        {lvs units} "lvs: units (x): all equal\nlvs: PASS (z)" {0 1} \
        {lvs units} "lvs: units (x): all equal" {0 0} \
        {lvs ports} "lvs: port order (x): FAIL: a\nlvs: FAIL: b" {1 0} \
        {lvs netgen} "lvs: Netgen (x, y): clean unique match\nlvs: PASS (z)" {0 1} \
        {lvs any} "" {0 0} \
        {drc klayout m2.2} "Magic drc(full): 0 errors\nKLayout deck: 1 error\n       1  m2.2\nlayoutcheck:" {1 0} \
        {drc klayout m2.2} "Magic drc(full): 3 errors\n       3  m2.2\nKLayout deck: 0 errors\nlayoutcheck:" {0 1} \
        {drc magic *} "KLayout deck: 0 errors" {0 0} \
        {layoutcheck guard_ring} "  guard_ring                         FAIL open" {1 0} \
        {layoutcheck guard_ring} "  guard_ring                         ok   closed" {0 1} \
        {layoutcheck guard_ring} "  guard_contacts                     ok   closed" {0 0} \
        {evm goal} "agree: PASS (a)\ngoal: FAIL (b)" {1 0} \
        {evm goal} "goal: PASS (b)" {0 1} \
        {evm agree} "goal: PASS (b)" {0 0}]
    set bad {}
    foreach {spec out want} $cases {
        set got [lrange [::flt::judge $spec $out] 0 1]
        if {$got ne $want} { lappend bad "$spec on '[string range $out 0 40]': $got, not $want" }
    }
    set bad
} -result {}

# Whole runs of the harness on faults written here: a fault that changes
# nothing the check sees is MISSED, one whose patch does not apply cannot
# run, one whose row does not pass unpatched (or does not exist) is not a
# valid fault; only the real one is caught.
test harness-verdicts {a comment-only patch is MISSED, a patch that does not apply CANNOT RUN, a row that does not exist is NOT VALID, the input-pair fault is caught} -body {
    need ngspice PDK_ROOT
    set saved $::flt::dir
    set ::flt::dir [file join [case_dir] faults]
    set ::flt::work [file join [case_dir] work]
    file delete -force $::flt::dir
    file mkdir $::flt::dir
    set real [::flt::readfile [file join $saved input_pair.patch]]
    regexp {(--- a/.*)$} $real -> realbody
    set lines [lrange [split [::flt::readfile [file join $::root spice core.spice]] \n] 0 2]
    set body "--- a/spice/core.spice\n+++ b/spice/core.spice\n@@ -1,3 +1,3 @@\n-[lindex $lines 0]\n+* a comment changed, nothing else\n [lindex $lines 1]\n [lindex $lines 2]\n"
    set chk "# Check: check -block core -rows vos -points typ -short\n"
    ::flt::writefile [file join $::flt::dir comment.patch] "$::hdr# Breaks: a comment\n$chk# Caught: row vos\n$body"
    ::flt::writefile [file join $::flt::dir noapply.patch] "$::hdr# Breaks: nothing\n$chk# Caught: row vos\n[string map {{+* a comment} {+* another}} [string map [list [lindex $lines 0] {* not in the file}] $body]]"
    ::flt::writefile [file join $::flt::dir norow.patch] "$::hdr# Breaks: the input pair\n# Check: check -block core -rows nosuch -points slow -short\n# Caught: row nosuch\n$realbody"
    ::flt::writefile [file join $::flt::dir pair.patch] "$::hdr# Breaks: the input pair\n$chk# Caught: row vos\n$realbody"
    set out {}
    foreach n {comment noapply norow pair} {
        set r [::flt::run $n]
        puts "harness-verdicts: [::flt::line $r]"
        lappend out [dict get $r result]
    }
    set out
} -cleanup {
    set ::flt::dir [file join $::root tests faults]
    set ::flt::work [file join $::root build faults]
} -result {MISSED {CANNOT RUN} {NOT VALID} caught}

# ---- the fixed list: every fault under tests/faults/ ----
set ::results [dict create]
test faults-run {every fault of tests/faults/ planted and judged (the layout faults of a block in a process of their own, two at once)} -body {
    need ngspice magic netgen klayout PDK_ROOT
    set t0 [clock seconds]
    foreach r [::flt::run_many [::flt::names] $jobs] {
        dict set ::results [dict get $r name] $r
        puts [::flt::line $r]
    }
    puts "faults-run: [dict size $::results] faults, [expr {[clock seconds] - $t0}] s"
    dict size $::results
} -result [llength [::flt::names]]

foreach n [::flt::names] {
    set what [expr {[catch {::flt::header [::flt::path $n]} h] ? "(malformed header)" : "[dict get $h breaks]; caught by drtia [dict get $h check]"}]
    test fault-$n $what -body {
        if {![dict exists $::results $n]} { error "fault $n was not run" }
        set r [dict get $::results $n]
        if {[dict get $r result] ne "caught"} { puts [::flt::line $r] }
        dict get $r result
    } -result caught
}

file delete -force [file join $::root build tests faultcases]
cleanupTests
