# drtia evm: the 64-QAM OFDM EVM of the receiver chain. The signal and the
# demodulation against independent arithmetic, the AGC's level plan, and the
# CI form: two levels (the strongest and the weakest signal) at typ, both
# methods, which must agree within 1 % EVM and stay under the 3 % goal.
# Each of those two verdicts failing on a planted fault is a fault of
# tests/faults/ (evm_window, evm_tilt; tests/faults.test), which reuses the
# transients this suite's run leaves in build/evm.
# Wall time on 2 cores: about 80 s (one channel run and two transients).
source [file join [file dirname [info script]] common.tcl]
package require drtia

set jobs [expr {[info exists ::env(DRTIA_JOBS)] ? $::env(DRTIA_JOBS) : 2}]
foreach c {cabs2 scale symbols evm2 dist2 phasors tone_lines} { interp alias {} $c {} ::drtia::evm::$c }

# --- bad input: one line on stderr, exit 2 ---
foreach {id argv} {
    level-range  {evm -levels 0:40:2}
    level-bad    {evm -levels loud}
    view-bad     {evm -view lvs}
    method-bad   {evm -method c}
    point-bad    {evm -points typ,nosuch}
} {
    test evm-bad-$id "bad input '$argv' exits 2 with one line" -body {
        usage_error_ok [drtia {*}$argv]
    } -result 1
}

# --- the level plan ---
test evm-agc {the AGC's pair for each optical level: 2 dB of optical power per pair, core first} -body {
    list [::drtia::levels::code_optical 0] [::drtia::levels::code_optical 1.9] [::drtia::levels::code_optical 2] \
        [::drtia::levels::code_optical 8] [::drtia::levels::code_optical 10] [::drtia::levels::code_optical 20] \
        [format %.3g [::drtia::levels::irms_optical 20]] [format %.3g [::drtia::levels::idc_optical 10]] \
        [::drtia::levels::agc_code rx 0] [::drtia::levels::agc_code rx 42.5e-6] [::drtia::levels::agc_code core 425e-6]
} -result {0000:000000 0000:000000 0001:000000 1111:000000 1111:000001 1111:111111 7.5e-07 4.25e-05 1111:111111 1111:000001 0000}

# --- the signal and the demodulation, against independent arithmetic ---
test evm-symbols {64-QAM symbols: 52 of them, odd levels -7..7, the same for a seed, another for another symbol} -body {
    set a [symbols 3 0]
    set b [symbols 3 0]
    set c [symbols 3 1]
    set levels [lsort -unique -integer [concat {*}$a]]
    list [llength $a] $levels [expr {$a eq $b}] [expr {$a ne $c}]
} -result {52 {-7 -5 -3 -1 1 3 5 7} 1 1}

test evm-scale {the subcarriers scaled to an rms photocurrent: sum |X|^2/2 = Irms^2} -body {
    set p 0.0
    foreach a [scale [symbols 1 0] 2e-6] { set p [expr {$p + [cabs2 $a] / 2}] }
    format %.6g [expr {sqrt($p)}]
} -result 2e-06

test evm-phasor {a cosine of known amplitude and phase, sampled from t0, gives its phasor back} -body {
    set s {}
    for {set i 0} {$i < 512} {incr i} {
        lappend s [expr {0.3 * cos(2 * acos(-1) * 100e6 * (7e-9 + $i * 0.625e-9) - 1.1)}]
    }
    lassign [lindex [phasors $s 0.625e-9 {100e6} 7e-9] 0] re im
    list [format %.6f [expr {hypot($re, $im)}]] [format %.6f [expr {atan2($im, $re)}]]
} -result {0.300000 -1.100000}

test evm-tones {the bench's sources are cosines: SIN phase = arg X + 90 degrees, at 100 MHz + k x 312.5 kHz} -body {
    set x [concat {{0.0 1e-6} {1e-6 0.0}} [lrepeat 50 {1e-6 0.0}]]
    set l [split [tone_lines $x] \n]
    list [llength $l] [lindex $l 0] [lindex $l 1] [lindex $l end]
} -result {52 {Iofdmm26 inm inp dc 0 sin(0 1e-06 91875000 0 0 180.000000)} {Iofdmm25 inm inp dc 0 sin(0 1e-06 92187500 0 0 90.000000)} {Iofdmp26 inm inp dc 0 sin(0 1e-06 108125000 0 0 90.000000)}}

test evm-evm2 {EVM after one common gain: a scaled and rotated copy has none; an error of known power is measured} -body {
    set x [symbols 2 0]
    set z [lmap a $x {::drtia::evm::cmul $a {0.3 -0.8}}]
    set e0 [evm2 $x $z]
    # every subcarrier off by 0.05 x (1 + j) of the rms symbol, alternating in
    # sign: EVM 7.07 % (within the little the common gain takes out of it)
    set p 0.0
    foreach a $x { set p [expr {$p + [cabs2 $a]}] }
    set rms [expr {sqrt($p / [llength $x])}]
    set i 0
    set z2 {}
    foreach a $x {
        set s [expr {($i % 2) ? 1 : -1}]
        lappend z2 [list [expr {[lindex $a 0] + $s * 0.05 * $rms}] [expr {[lindex $a 1] + $s * 0.05 * $rms}]]
        incr i
    }
    set e [expr {100 * sqrt([evm2 $x $z2])}]
    list [expr {$e0 < 1e-20}] [expr {abs($e - 7.07) < 0.1}]
} -result {1 1}

test evm-cubic {(a)'s distortion model: the complex envelope's cubic term equals a real passband cubic y = x + a3 x^3, demodulated by FFT} -body {
    # the passband: the OFDM symbol through y = x + a3 x^3, 4096 samples over 3.2 us
    set n 4096
    set ts [expr {3.2e-6 / $n}]
    set a3 1e8
    set A 1e-6
    set xs [scale [symbols 1 0] $A]
    set freqs [lmap k $::drtia::evm::ks {expr {100e6 + $k * 312.5e3}}]
    set y {}
    for {set i 0} {$i < $n} {incr i} {
        set t [expr {$i * $ts}]
        set x 0.0
        foreach p $xs f $freqs {
            set w [expr {2 * acos(-1) * $f * $t}]
            set x [expr {$x + [lindex $p 0] * cos($w) - [lindex $p 1] * sin($w)}]
        }
        lappend y [expr {$x + $a3 * $x * $x * $x}]
    }
    set truth [evm2 $xs [phasors $y $ts $freqs 0]]
    # the model, from the two-tone ratio of the same cubic at tone amplitude A: r = 3/4 a3 A^2
    set model [dist2 $xs [expr {0.75 * $a3 * $A * $A}] $A]
    list [expr {$truth > 0}] [format %.3f [expr {sqrt($model / $truth)}]]
} -result {1 1.000}

test evm-noise {(b)'s input noise: the same seed draws the same waveform, another seed another; samples every nt of rms na, mean 0} -body {
    set a [::drtia::evm::noise_lines 2e-6 0.25e-9 3.4041e-6 101 1e-10]
    set b [::drtia::evm::noise_lines 2e-6 0.25e-9 3.4041e-6 101 1e-10]
    set c [::drtia::evm::noise_lines 2e-6 0.25e-9 3.4041e-6 102 1e-10]
    set v [regexp -all -inline {\S+} [string map {+ " " ) " "} [join [lrange [split $a \n] 1 end] " "]]]
    set t {}; set x {}
    foreach {ti vi} $v { lappend t $ti; lappend x $vi }
    set s2 0.0; set m 0.0
    foreach xi $x { set s2 [expr {$s2 + $xi * $xi}]; set m [expr {$m + $xi}] }
    set n [llength $x]
    list [expr {$a eq $b}] [expr {$a ne $c}] [string match "Inoise inm inp pwl(*" $a] [expr {$n >= 13617}] \
        [format %.3g [expr {[lindex $t 1] - [lindex $t 0]}]] [expr {abs(sqrt($s2 / $n) / 2e-6 - 1) < 0.03}] [expr {abs($m / $n) < 0.05 * 2e-6}]
} -result {1 1 1 1 2.5e-10 1 1}

# --- the CI form: strongest and weakest signal at typ ---
set ::evmargs {-points typ -levels 0,20 -short}
proc evm_row {out l} {
    # point opt Irms pair ein IM3 | noise dist a adB | b bdB | a-b
    if {![regexp -line "^typ\\s+$l\\s.*\\|\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+(\\S+)\\s+\\|\\s+(\\S+)\\s+(\\S+)\\s+\\|\\s+(\\S+)\\s*\$" $out -> n d a adb b bdb diff]} {
        return {"" "" ""}
    }
    return [list $a $b $diff]
}

# ngspice's last-step failure at the stop time is run again; any other is not
test evm-stop-step {only "Timestep too small" at the stop time (within 1 ps) counts as the last-step failure} -body {
    set m {ngspice run in /x failed: doAnalyses: TRAN:  Timestep too small; time = 3.4041e-06, timestep = 1.25e-22: trouble with node "vg6#branch"}
    list [::drtia::evm::stop_step $m 3.4041e-6] [::drtia::evm::stop_step $m 3.40411e-6] [::drtia::evm::stop_step $m 3.4e-6] \
        [::drtia::evm::stop_step {ngspice run in /x failed: doAnalyses: TRAN:  Timestep too small; time = 1.2e-06, timestep = 1.25e-22} 3.4041e-6] \
        [::drtia::evm::stop_step {ngspice exited with status 1 in /x (see log.txt)} 3.4041e-6]
} -result {1 0 0 0 0}

test evm-short {drtia evm -short: both methods at the strongest and the weakest signal agree within 1 % EVM, under the 3 % goal} -body {
    need ngspice PDK_ROOT
    lassign [drtia evm {*}$::evmargs -j $jobs] st out err
    set ::evmout $out
    if {$st != 0} { puts $out; puts $err }
    set ok {}
    foreach l {0 20} {
        lassign [evm_row $out $l] a b diff
        lappend ok [expr {[string is double -strict $a] && [string is double -strict $b] && $a > 0.1 && $b > 0.1 && abs($a - $b) <= 1.0 && $a < 3 && $b < 3}]
    }
    list $st $ok [regexp {agree: PASS} $out] [regexp {goal: PASS} $out] [regexp {worst \(b\): } $out]
} -result {0 {1 1} 1 1 1}

test evm-results {the results file holds both levels with the pair the AGC picks; the plot is written} -body {
    need ngspice PDK_ROOT
    # (f of an earlier test's loop must not stand in for a missing line)
    set f ""
    if {![regexp -line {^results: (\S+)} $::evmout -> f]} { error "drtia evm printed no results line" }
    set rows [lrange [split [string trim [::drtia::readfile $f]] \n] 1 end]
    set pairs [lmap r $rows {lindex [split $r \t] 3}]
    regexp -line {^plot: (\S+)} $::evmout -> png
    list [llength $rows] $pairs [file exists $png]
} -result {2 {0000:000000 1111:111111} 1}

test evm-receiver-view {without the receiver's own extraction -view rc fails naming the commands that make it} -body {
    need PDK_ROOT
    set saved [expr {[info exists ::env(DRTIA_BUILD)] ? $::env(DRTIA_BUILD) : ""}]
    set ::env(DRTIA_BUILD) [file join [::tcltest::temporaryDirectory] nobuild]
    lassign [drtia evm -points typ -levels 0 -view rc -method a] st out err
    if {$saved eq ""} { unset ::env(DRTIA_BUILD) } else { set ::env(DRTIA_BUILD) $saved }
    list $st [string match "*drtia pex -block rx*" $err]
} -cleanup {file delete -force [file join [::tcltest::temporaryDirectory] nobuild]} -result {1 1}

cleanupTests
