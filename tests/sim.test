# drtia sim / check plumbing: bad input, tool discovery, result parsing and
# the error paths (failing ngspice, missing measurement). No full bench here;
# tests/bench.test runs real ones.
source [file join [file dirname [info script]] common.tcl]
package require drtia


foreach {id argv} {
    vdd-high     {sim ac -vdd 5}
    vdd-abc      {sim ac -vdd abc}
    code-notherm {sim ac -code 0101}
    code-short   {sim ac -code 011}
    code-list    {sim ac -code 0000,0110}
    corner-bad   {sim ac -corner xx}
    corner-mix   {sim ac -corner hh-ss}
    bench-bad    {sim foo}
    bench-none   {sim}
    temp-bad     {sim ac -temp 400}
    view-bad     {sim ac -view lvs}
    cpd-miss     {sim ac -cpd}
    extra-arg    {sim ac noise}
    check-points {check -points typ,nowhere}
    check-j      {check -j 0}
    check-rows   {check -rows nosuch}
    check-rows2  {check -rows bw,nosuch}
    mc-hex       {mc -n 0x10}
} {
    test sim-bad-$id "bad input '$argv' exits 2 with one line" -body {
        usage_error_ok [drtia {*}$argv]
    } -result 1
}

test leading-zero {numbers with a leading zero are decimal, not octal} -body {
    set o [::drtia::cli::parse mc {-n 010 -seed 08 -vdd 01.62}]
    list [dict get $o -n] [dict get $o -seed] [dict get $o -vdd]
} -result {10 8 1.62}

test build-unwritable {a build folder that cannot be made: one line, exit 1, no stack trace} -body {
    # under a regular file no folder can be made, whoever runs the test
    set ::env(DRTIA_BUILD) [file join $::root tests cases singular.sp build]
    set r1 [drtia sim op]
    set r2 [drtia mc -n 2]
    unset ::env(DRTIA_BUILD)
    set ok {}
    foreach r [list $r1 $r2] {
        lassign $r st out err
        lappend ok [expr {$st == 1 && [llength [split [string trim $err] \n]] == 1 && [string match "drtia: *build folder*" $err] && ![string match "*internal error*" $err]}]
    }
    set ok
} -result {1 1}

test sim-help {drtia sim -help lists every option} -body {
    lassign [drtia sim -help] st out
    set ok [expr {$st == 0}]
    foreach o {-code -corner -vdd -temp -view -cpd -cload -bias -short} {
        if {![string match "*$o*" $out]} { set ok 0 }
    }
    set ok
} -result 1

test sim-no-ngspice {a missing ngspice is reported by name} -body {
    set saved $::env(PATH)
    set ::env(PATH) [file dirname [info nameofexecutable]]
    set r [drtia sim ac]
    set ::env(PATH) $saved
    lassign $r st out err
    expr {$st == 1 && [string match "*ngspice not found*" $err]}
} -result 1

test sim-no-pdk {a missing PDK_ROOT is reported by name} -body {
    need ngspice
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
    set r [drtia sim ac]
    set ::env(PDK_ROOT) $saved
    lassign $r st out err
    expr {$st == 1 && [string match "*PDK_ROOT*" $err]}
} -result 1

# --- result parsing ---
test parse-ok {every figure for every code becomes a row} -body {
    set t "junk\nRESULT psrr1m 0000 45\nRESULT psrr100m 0000 -2e-3\nRESULT pscm100m 0000 30\n"
    set rows [::drtia::bench::parse psrr $t {0000}]
    list [llength $rows] [dict get [lindex $rows 1] value] [dict get [lindex $rows 0] unit]
} -result {3 -0.002 dB}

test parse-missing {a figure not measured is an error naming it} -body {
    set t "RESULT idd 0000 1e-3\nRESULT vos 0000 -2e-3\nRESULT vocm 0000 0.5\n"
    list [catch {::drtia::bench::parse op $t {0000}} msg opt] [lrange [dict get $opt -errorcode] 0 1] \
        [string match "*cm_err@0000*" $msg]
} -result {1 {DRTIA FAIL} 1}

test parse-missing-code {a code that was not simulated is an error} -body {
    set t "RESULT psrr1m 0000 45\nRESULT psrr100m 0000 30\nRESULT pscm100m 0000 30\n"
    list [catch {::drtia::bench::parse psrr $t {0000 1111}} msg] [string match "*psrr1m@1111*" $msg]
} -result {1 1}

test parse-blank {an empty value (failed meas) is an error, never a pass} -body {
    set t "RESULT zt 0000 \nRESULT bw 0000 1e8\nRESULT att100 0000 0.1\nRESULT peak 0000 0\n"
    list [catch {::drtia::bench::parse ac $t {0000}} msg] [string match "*zt@0000*" $msg]
} -result {1 1}

test parse-nan {nan is an error} -body {
    set t "RESULT zt 0000 nan\nRESULT bw 0000 1e8\nRESULT att100 0000 0.1\nRESULT peak 0000 0\n"
    catch {::drtia::bench::parse ac $t {0000}}
} -result 1

test parse-ngspice-error {the first ngspice error is quoted in the message} -body {
    set t "Error: measure  bw  when(WHEN) : out of interval\nRESULT zt 0000 60\nRESULT att100 0000 0.1\nRESULT peak 0000 0\n"
    catch {::drtia::bench::parse ac $t {0000}} msg
    string match "*bw@0000*out of interval*" $msg
} -result 1

test derive-step {step_err and zt_err from zt, against 60+4k} -body {
    set rows {}
    foreach c {0000 0001 0011 0111 1111} z {60.1 64.0 68.2 71.9 76.0} {
        lappend rows [dict create figure zt value $z unit dBOhm code $c]
    }
    set out {}
    foreach r [::drtia::bench::derive step $rows] {
        if {[dict get $r figure] ne "zt"} { lappend out [dict get $r figure] [dict get $r code] [format %.2f [dict get $r value]] }
    }
    set out
} -result {zt_err 0000 0.10 zt_err 0001 0.00 step_err 0001 -0.10 zt_err 0011 0.20 step_err 0011 0.20 zt_err 0111 -0.10 step_err 0111 -0.30 zt_err 1111 0.00 step_err 1111 0.10}

# --- failing ngspice runs ---
test ngspice-unknown-subckt {an ngspice error is a failure, not a result} -body {
    need ngspice
    set dir [file join [::tcltest::temporaryDirectory] ng1]
    set deck [::drtia::readfile [file join $::root tests cases unknown_subckt.sp]]
    list [catch {::drtia::bench::ngspice $dir $deck} msg] [string match "*unknown subckt*" $msg]
} -cleanup {file delete -force $dir} -result {1 1}

test ngspice-singular {non-convergence fails the run even though RESULT was printed} -body {
    need ngspice
    set dir [file join [::tcltest::temporaryDirectory] ng2]
    set deck [::drtia::readfile [file join $::root tests cases singular.sp]]
    list [catch {::drtia::bench::ngspice $dir $deck} msg] [regexp {singular matrix|stepping failed|timestep too small} $msg]
} -cleanup {file delete -force $dir} -result {1 1}

test names-fit {a run over many points keeps a name the file system takes: at most 212 characters, distinct per run, the same each time} -body {
    set o [dict create -view sch -points [join [lrepeat 40 ss-hh_1.62V_125C] ,] -cpd 4.5e-13 -bias cg -short 1 -rows all -block rx]
    set a [file tail [::drtia::check::summary_path $o]]
    set b [file tail [::drtia::check::summary_path [dict replace $o -points "[dict get $o -points],typ"]]]
    set c [file tail [::drtia::check::summary_path $o]]
    set shortname [file tail [::drtia::check::summary_path [dict replace $o -points typ]]]
    list [expr {[string length $a] <= 212}] [expr {$a ne $b}] [expr {$a eq $c}] $shortname
} -result {1 1 1 rx_check_sch_typ_cpd4.5e-13_cg_short.tsv}

test untrusted-recovered {a failed dynamic gmin step that true gmin stepping then completes leaves the run trusted; an operating point no aid completes does not} -body {
    set ok "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\nRESULT idd 0000 1e-3\n"
    set src "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\nNote: Starting source stepping\nNote: Source stepping completed\n"
    set bad "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nWarning: True gmin stepping failed\nNote: Starting source stepping\nWarning: source stepping failed\nRESULT idd 0000 1e-3\n"
    # the next operating point completes its own ladder: the first one stays untrusted
    set next "Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\nNote: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    set tran "Warning: Dynamic gmin stepping failed\nNote: Starting true gmin stepping\nNote: True gmin stepping completed\nTransient op failed\n"
    lmap t [list $ok $src $bad $next $tran] {::drtia::bench::untrusted $t}
} -result {{} {} {Warning: source stepping failed} {Warning: True gmin stepping failed} {Transient op failed}}

# --- junction parameters ---
test junction-all {every MOS instance in spice/ carries ad/as/pd/ps from its W and nf (kit xschem formulas)} -body {
    set bad {}
    foreach f [glob -directory [file join $::root spice] *.spice] {
        lappend bad {*}[::drtia::netlist::junction_errors [::drtia::readfile $f]]
    }
    set bad
} -result {}

test junction-planted {a MOS line without them, or with ad of another W, is named} -body {
    set t "XA d g s b sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2\nXB d g s b sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16\nXC d g s b sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16\n"
    set e [::drtia::netlist::junction_errors $t]
    list [llength $e] [string match "XA*no ad" [lindex $e 0]] [string match "XC*ad=0.58*" [lindex $e 1]]
} -result {2 1 1}

# --- spec table ---
test spec-rows {every brief row is in the table with its brief limit} -body {
    set ids {}
    foreach r [::drtia::spec::rows] { lappend ids [dict get $r id] [dict get $r op] [dict get $r lim] }
    set want {step abs<= 0.5 bw >= 150000000.0 att100 <= 1.0 peak <= 1.0 ein100 <= 5e-12 im3 <= -40.0 vos abs<= 0.02 idd <= 0.006}
    set ok 1
    foreach {id op lim} $want {
        set i [lsearch -exact $ids $id]
        if {$i < 0 || [lindex $ids $i+1] ne $op || abs([lindex $ids $i+2] - $lim) > 1e-9 * abs($lim)} { set ok 0 }
    }
    set ok
} -result 1

test spec-judge {judging picks the worst code and fails past the limit} -body {
    set r [::drtia::spec::row step]
    set res {}
    foreach c {0001 0011} v {0.2 -0.6} {
        lappend res [dict create figure step_err bench step code $c value $v point typ]
    }
    set j [lindex [::drtia::spec::judge [list $r] $res typ] 0]
    list [dict get $j code] [dict get $j pass] [format %.1f [dict get $j margin]]
} -result {0011 0 -0.1}

test spec-judge-missing {a row with no measurement fails} -body {
    set j [lindex [::drtia::spec::judge [list [::drtia::spec::row bw]] {} typ] 0]
    list [dict get $j pass] [dict get $j missing]
} -result {0 1}

cleanupTests
