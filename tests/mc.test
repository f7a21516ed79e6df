# drtia mc: the statistics against independent arithmetic, reproducibility,
# resume, and the 40-sample low-voltage yield run that CI holds.
source [file join [file dirname [info script]] common.tcl]
package require drtia

set jobs [expr {[info exists ::env(DRTIA_JOBS)] ? $::env(DRTIA_JOBS) : 2}]

test cp-all-pass {k = n: the bound is alpha^(1/n)} -body {
    format %.4f [::drtia::mc::cp_lower 40 40]
} -result [format %.4f [expr {pow(0.05, 1.0 / 40)}]]

test cp-binomial {k < n: P(X >= k | n, bound) = 0.05, checked by direct summation} -body {
    set p [::drtia::mc::cp_lower 37 40]
    # independent: sum the binomial pmf with running products
    set s 0.0
    for {set i 37} {$i <= 40} {incr i} {
        set c 1.0
        for {set j 0} {$j < $i} {incr j} { set c [expr {$c * (40 - $j) / ($j + 1.0)}] }
        set s [expr {$s + $c * pow($p, $i) * pow(1 - $p, 40 - $i)}]
    }
    list [expr {abs($s - 0.05) < 1e-6}] [expr {$p > 0.79 && $p < 0.82}]
} -result {1 1}

test cp-zero {no pass: bound 0} -body { ::drtia::mc::cp_lower 0 40 } -result 0.0

test seed-derivation {per-sample seeds: reproducible, distinct, in ngspice range} -body {
    set s {}
    for {set k 1} {$k <= 500} {incr k} { lappend s [::drtia::mc::sample_seed 7 $k] }
    set again [::drtia::mc::sample_seed 7 13]
    list [llength [lsort -unique $s]] [expr {$again == [lindex $s 12]}] \
        [expr {[tcl::mathfunc::min {*}$s] >= 1 && [tcl::mathfunc::max {*}$s] < 2147483647}] \
        [expr {[::drtia::mc::sample_seed 8 13] != $again}]
} -result {500 1 1 1}

foreach {id argv} {
    mc-n0      {mc -n 0}
    mc-seed    {mc -seed x}
    mc-mm      {mc -corner ss_mm}
    mc-vdd     {mc -vdd 3}
    mc-resume  {mc -resume -seed 999 -n 3 -vdd 1.7}
} {
    test mc-bad-$id "bad input '$argv' exits 2" -body { usage_error_ok [drtia {*}$argv] } -result 1
}

# the measured numbers of each sample (figure, code, value), not the
# columns that name the run
proc sample_values {dir n} {
    set out {}
    for {set k 1} {$k <= $n} {incr k} {
        set v {}
        foreach r [::drtia::results::read [file join $dir sample_$k.tsv]] {
            lappend v [dict get $r figure] [dict get $r code] [dict get $r value]
        }
        lappend out $v
    }
    return $out
}

# run folder of a short Monte Carlo run with the defaults but n and seed
proc mcdir {b n seed} {
    file join $b mc n${n}_s${seed}_ss_v1.62_t27_sch_cpd4.5e-13_cg_short
}

test mc-repro {the same seed gives identical per-sample numbers; another seed does not} -body {
    need ngspice PDK_ROOT
    set b [file join $::root build tests mcrepro]
    set ::env(DRTIA_BUILD) $b
    lassign [drtia mc -n 4 -seed 11 -short -j $jobs] st1
    set d [mcdir $b 4 11]
    set v1 [sample_values $d 4]
    lassign [drtia mc -n 4 -seed 11 -short -j $jobs] st2
    set v2 [sample_values $d 4]
    lassign [drtia mc -n 4 -seed 12 -short -j $jobs] st3
    set v3 [sample_values [mcdir $b 4 12] 4]
    unset ::env(DRTIA_BUILD)
    list [expr {$v1 eq $v2}] [expr {$v1 ne $v3}] [expr {[lindex $v1 0] ne [lindex $v1 1]}]
} -cleanup {file delete -force [file join $::root build tests mcrepro]} -result {1 1 1}

test mc-resume {an interrupted run finished with -resume gives the same result} -body {
    need ngspice PDK_ROOT
    set b [file join $::root build tests mcresume]
    set ::env(DRTIA_BUILD) $b
    lassign [drtia mc -n 4 -seed 21 -short -j 1] st full
    set d [mcdir $b 4 21]
    set v1 [sample_values $d 4]
    # interrupt: drop two finished samples, as if the run had stopped there
    file delete [file join $d sample_3.tsv] [file join $d sample_4.tsv]
    lassign [drtia mc -n 4 -seed 21 -short -j 1 -resume] st2 res2 err2
    set v2 [sample_values $d 4]
    unset ::env(DRTIA_BUILD)
    list [expr {$v1 eq $v2}] [regexp {\(2 to run\)} $err2] [regexp {yield (\d+)/4} $full -> y1] [regexp "yield $y1/4" $res2]
} -cleanup {file delete -force [file join $::root build tests mcresume]} -result {1 1 1 1}

test mc-resume-crashed {-resume runs a sample again that crashed, not only the missing ones} -body {
    need ngspice PDK_ROOT
    set b [file join $::root build tests mccrash]
    set ::env(DRTIA_BUILD) $b
    lassign [drtia mc -n 3 -seed 23 -short -j 1] st full
    set d [mcdir $b 3 23]
    set v1 [sample_values $d 3]
    # a crashed sample: its result replaced by the failure record a crash leaves
    file delete [file join $d sample_2.tsv]
    ::drtia::writefile [file join $d sample_2.fail] "simulation failed: planted crash\n"
    lassign [drtia mc -n 3 -seed 23 -short -j 1 -resume] st2 res2 err2
    unset ::env(DRTIA_BUILD)
    list [regexp {\(1 to run\)} $err2] [file exists [file join $d sample_2.fail]] [expr {[sample_values $d 3] eq $v1}] $st2
} -cleanup {file delete -force [file join $::root build tests mccrash]} -result {1 0 1 0}

test mc-ngspice-killed {an ngspice killed under a sample is reported as killed, and -resume runs it again} -body {
    need ngspice PDK_ROOT
    set b [file join $::root build tests mcngkill]
    file delete -force $b
    set ::env(DRTIA_BUILD) $b
    set f [drtia_bg mc -n 3 -seed 25 -short -j 1]
    set seen [wait_for {llength [set ::ng [run_procs $b ngspice]]} 600]
    catch {exec kill -KILL {*}$::ng}
    fconfigure $f -blocking 1
    set out [read $f]
    catch {close $f}
    lassign [drtia mc -n 3 -seed 25 -short -j 1 -resume] st2 res2 err2
    unset ::env(DRTIA_BUILD)
    list $seen [regexp -line {^sample \d .*FAILS: .*ngspice was killed \(SIGKILL\)} $out] \
        [string match "*not measured*" $out] [regexp {\(1 to run\)} $err2] [regexp {yield 3/3} $res2]
} -cleanup {file delete -force [file join $::root build tests mcngkill]} -result {1 1 0 1 1}

foreach sig {KILL INT} {
    test mc-parent-$sig "SIG$sig to the drtia mc parent leaves no drtia child or ngspice running" -body {
        need ngspice PDK_ROOT
        set b [file join $::root build tests mckill$sig]
        file delete -force $b
        set ::env(DRTIA_BUILD) $b
        set f [drtia_bg mc -n 20 -seed 27 -short -j 2]
        set seen [wait_for {llength [run_procs $b ngspice]} 600]
        set before [llength [run_procs $b]]
        exec kill -$sig [pid $f]
        set gone [wait_for {expr {[llength [run_procs $b]] == 0}} 100]
        set left [run_procs $b]
        catch {exec kill -KILL {*}$left}
        catch {close $f}
        unset ::env(DRTIA_BUILD)
        list $seen [expr {$before >= 3}] $gone $left
    } -cleanup {file delete -force [file join $::root build tests mckill$sig]} -result {1 1 1 {}}
}

test mc-worst-failed {the replay line names a failed sample when there is one (a crash after a pass)} -body {
    set b [file join $::root build tests mcworst]
    file delete -force $b
    set d [file join $b run]
    file mkdir $d
    # sample 1 passes with a thin margin, sample 2 crashed, sample 3 passes well
    file copy [file join $::root tests cases mc_report sample_thin.tsv] [file join $d sample_1.tsv]
    ::drtia::writefile [file join $d sample_2.fail] "ngspice was killed (SIGKILL)\n"
    file copy [file join $::root tests cases mc_report sample_good.tsv] [file join $d sample_3.tsv]
    set o [dict create -n 3 -seed 7 -corner ss -vdd 1.62 -temp 27 -view sch -cpd 0.45e-12 -bias cg -short 1 -j 1]
    set ::env(DRTIA_BUILD) $b
    set out [capture {::drtia::mc::report $o $d [::drtia::mc::judged_rows] 1.0}]
    unset ::env(DRTIA_BUILD)
    list [regexp -line {^worst sample: 2 } $out] [regexp {yield 2/3} $out] [regexp -line {^sample 2 .*killed} $out]
} -cleanup {file delete -force [file join $::root build tests mcworst]} -result {1 1 1}

test mc-40 {40 fixed-seed samples at 1.62 V, SS: all pass step error, peaking, offset and output common-mode error} -body {
    need ngspice PDK_ROOT
    lassign [drtia mc -n 40 -seed 7 -vdd 1.62 -corner ss -short -j $jobs] st out err
    puts $out
    list $st [regexp {yield 40/40} $out] [regexp {lower bound 92\.\d %} $out]
} -result {0 1 1}

cleanupTests
