# drtia mc: the statistics against independent arithmetic, reproducibility,
# resume, and the 40-sample low-voltage yield run that CI holds.
source [file join [file dirname [info script]] common.tcl]
package require drtia

testConstraint eda [expr {[auto_execok ngspice] ne "" && [info exists ::env(PDK_ROOT)]}]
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

proc sample_values {dir n} {
    set out {}
    for {set k 1} {$k <= $n} {incr k} {
        lappend out [string trim [::drtia::readfile [file join $dir sample_$k.tsv]]]
    }
    return $out
}

test mc-repro {the same seed gives identical per-sample numbers; another seed does not} -constraints eda -body {
    set b [file join $::root build tests mcrepro]
    set ::env(DRTIA_BUILD) $b
    lassign [drtia mc -n 4 -seed 11 -short -j $jobs] st1
    set d [file join $b mc n4_s11_ss_1.62_27.0_sch_short]
    set v1 [sample_values $d 4]
    lassign [drtia mc -n 4 -seed 11 -short -j $jobs] st2
    set v2 [sample_values $d 4]
    lassign [drtia mc -n 4 -seed 12 -short -j $jobs] st3
    set v3 [sample_values [file join $b mc n4_s12_ss_1.62_27.0_sch_short] 4]
    unset ::env(DRTIA_BUILD)
    list [expr {$v1 eq $v2}] [expr {$v1 ne $v3}] [expr {[lindex $v1 0] ne [lindex $v1 1]}]
} -cleanup {file delete -force [file join $::root build tests mcrepro]} -result {1 1 1}

test mc-resume {an interrupted run finished with -resume gives the same result} -constraints eda -body {
    set b [file join $::root build tests mcresume]
    set ::env(DRTIA_BUILD) $b
    lassign [drtia mc -n 4 -seed 21 -short -j 1] st full
    set d [file join $b mc n4_s21_ss_1.62_27.0_sch_short]
    set v1 [sample_values $d 4]
    # interrupt: drop two finished samples, as if the run had stopped there
    file delete [file join $d sample_3.tsv] [file join $d sample_4.tsv]
    lassign [drtia mc -n 4 -seed 21 -short -j 1 -resume] st2 res2 err2
    set v2 [sample_values $d 4]
    unset ::env(DRTIA_BUILD)
    list [expr {$v1 eq $v2}] [regexp {\(2 to run\)} $err2] [regexp {yield (\d+)/4} $full -> y1] [regexp "yield $y1/4" $res2]
} -cleanup {file delete -force [file join $::root build tests mcresume]} -result {1 1 1 1}

test mc-40 {40 fixed-seed samples at 1.62 V, SS: all pass step error, peaking and offset} -constraints eda -body {
    lassign [drtia mc -n 40 -seed 7 -vdd 1.62 -corner ss -short -j $jobs] st out err
    puts $out
    list $st [regexp {yield 40/40} $out] [regexp {lower bound 92\.\d %} $out]
} -result {0 1 1}

cleanupTests
