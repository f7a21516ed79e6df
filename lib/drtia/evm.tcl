# drtia evm: the 64-QAM EVM of the receiver chain over its optical range.
# An 802.11a-like OFDM signal (52 subcarriers 312.5 kHz apart, 64-QAM on
# every one, a 3.2 us symbol) at the 100 MHz IF, at signal levels across the
# 20 dB optical range (levels.tcl), each with the code pair the AGC picks.
# Two methods, each one tap per subcarrier:
#  (a) estimate: from the chain's AC response over the channel, its input
#      noise density over the channel and its two-tone IM3 at the level
#      (benches/rx_channel.spice): noise EVM^2 = sum(ein_k^2 df) / Irms^2;
#      distortion EVM from the IM3 as a cubic term c|x|^2 x (c from the
#      two-tone ratio at the same rms) applied to the same OFDM symbols;
#  (b) transient: the OFDM photocurrent (one sine source per subcarrier)
#      through the chain in ngspice (benches/rx_ofdm.spice), with the chain's
#      input noise as a white source at the density (a) measured, one symbol
#      sampled across the loads and demodulated by FFT here, divided by the
#      AC response per subcarrier (the channel estimate) and by one common
#      complex gain (the receiver's gain and common-phase correction).
# Both are normalised to the transmitted symbols' power. The methods must
# agree within 1 % EVM; the goal is under 3 % (aim 2 %).
package require math::fourier

namespace eval ::drtia::evm {
    variable fc 100e6
    variable df 312.5e3
    # subcarriers -26..-1, 1..26
    variable ks {}
    for {set k -26} {$k <= 26} {incr k} { if {$k != 0} { lappend ks $k } }
    variable agree_lim 1.0
    variable goal 3.0
    variable aim 2.0
}

# --- complex numbers as {re im} ---------------------------------------------
proc ::drtia::evm::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar*$br - $ai*$bi}] [expr {$ar*$bi + $ai*$br}]
}
proc ::drtia::evm::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br*$br + $bi*$bi}]
    list [expr {($ar*$br + $ai*$bi)/$d}] [expr {($ai*$br - $ar*$bi)/$d}]
}
proc ::drtia::evm::cabs2 {a} { lassign $a r i; expr {$r*$r + $i*$i} }
proc ::drtia::evm::cexpj {ph} { list [expr {cos($ph)}] [expr {sin($ph)}] }
proc ::drtia::evm::cconj {a} { lassign $a r i; list $r [expr {-$i}] }

# The error after one common complex gain: symbols x (sent), z (received,
# per subcarrier already divided by the channel estimate). Returns EVM^2:
# sum |z - g x|^2 / (|g|^2 sum |x|^2), g the least-squares gain.
proc ::drtia::evm::evm2 {x z} {
    set nr 0.0; set ni 0.0; set px 0.0
    foreach a $x b $z {
        lassign [cmul $b [cconj $a]] r i
        set nr [expr {$nr + $r}]; set ni [expr {$ni + $i}]
        set px [expr {$px + [cabs2 $a]}]
    }
    set g [list [expr {$nr / $px}] [expr {$ni / $px}]]
    set e 0.0
    foreach a $x b $z {
        lassign [cmul $g $a] gr gi
        lassign $b br bi
        set e [expr {$e + ($br-$gr)*($br-$gr) + ($bi-$gi)*($bi-$gi)}]
    }
    return [expr {$e / ([cabs2 $g] * $px)}]
}

# --- the signal ----------------------------------------------------------------
# 64-QAM symbols of symbol K (52 complex numbers, levels +-1 +-3 +-5 +-7),
# the same for a given seed and K on every level and point.
proc ::drtia::evm::symbols {seed k} {
    expr {srand(1000003 * $seed + 7919 * $k + 1)}
    set out {}
    foreach - $::drtia::evm::ks {
        lappend out [list [expr {2 * int(8 * rand()) - 7}] [expr {2 * int(8 * rand()) - 7}]]
    }
    return $out
}

# Subcarrier amplitudes (A peak) of symbols x scaled to an rms photocurrent
# irms: sum (a|x|)^2 / 2 = irms^2. Returns the scaled phasors.
proc ::drtia::evm::scale {x irms} {
    set p 0.0
    foreach a $x { set p [expr {$p + [cabs2 $a]}] }
    set s [expr {$irms * sqrt(2.0 / $p)}]
    return [lmap a $x {list [expr {[lindex $a 0]*$s}] [expr {[lindex $a 1]*$s}]}]
}

# The bench lines of the photocurrent: one sine source per subcarrier,
# i = sum |X_k| cos(2 pi f_k t + arg X_k) (ngspice's SIN phase is in degrees,
# on a sine: +90 makes it a cosine).
proc ::drtia::evm::tone_lines {xs} {
    variable fc
    variable df
    variable ks
    set out {}
    foreach k $ks a $xs {
        lassign $a r i
        set amp [expr {hypot($r, $i)}]
        set ph [expr {atan2($i, $r) * 180.0 / acos(-1) + 90.0}]
        lappend out [format "Iofdm%s inm inp dc 0 sin(0 %.9g %.10g 0 0 %.6f)" \
            [expr {$k < 0 ? "m[expr {-$k}]" : "p$k"}] $amp [expr {$fc + $k * $df}] $ph]
    }
    return [join $out \n]
}

# Distortion EVM^2 of symbols x (scaled phasors, A) under a cubic term
# c |x|^2 x of the complex envelope, c from the two-tone IM3 ratio r at
# tone amplitude a2 (r = c a2^2): the envelope on 256 points of the symbol
# (4 x the 64 of 802.11a: the cubic's 3 x bandwidth does not fold back),
# the cubic's subcarriers added, one common gain taken out.
proc ::drtia::evm::dist2 {xs r a2} {
    variable ks
    set m 256
    set c [expr {$r / ($a2 * $a2)}]
    # envelope by inverse DFT: e(n) = sum X_k exp(j 2 pi k n / m)
    set spec [lrepeat $m {0.0 0.0}]
    foreach k $ks a $xs { lset spec [expr {($k + $m) % $m}] $a }
    set env [::math::fourier::inverse_dft $spec]
    # tcllib's inverse divides by m: scale back to the phasors' units
    set d {}
    foreach v $env {
        lassign $v er ei
        set er [expr {$er * $m}]; set ei [expr {$ei * $m}]
        set p [expr {$c * ($er*$er + $ei*$ei)}]
        lappend d [list [expr {$p * $er}] [expr {$p * $ei}]]
    }
    set D [::math::fourier::dft $d]
    set z {}
    foreach k $ks a $xs {
        lassign [lindex $D [expr {($k + $m) % $m}]] dr di
        lappend z [list [expr {[lindex $a 0] + $dr / $m}] [expr {[lindex $a 1] + $di / $m}]]
    }
    return [evm2 $xs $z]
}

# --- reading ngspice's files ----------------------------------------------------
proc ::drtia::evm::rows {path} {
    if {![file exists $path]} { ::drtia::fail "evm: ngspice wrote no $path" }
    set out {}
    foreach l [split [string trim [::drtia::readfile $path]] \n] {
        set v [regexp -all -inline {\S+} $l]
        if {[llength $v]} { lappend out $v }
    }
    return $out
}

# Phasors (complex, the unit of the samples) of N samples starting at t0 at
# the bins f T (T = N ts): 2 X(bin) / N, referred to t = tref.
proc ::drtia::evm::phasors {samples ts freqs tref} {
    set n [llength $samples]
    set X [::math::fourier::dft $samples]
    set T [expr {$n * $ts}]
    set out {}
    foreach f $freqs {
        set b [expr {int(round($f * $T))}]
        if {abs($b - $f * $T) > 1e-6} { ::drtia::fail "evm: $f Hz is not on a bin of a [::drtia::num::eng $T s] window" }
        lassign [lindex $X $b] re im
        # tcllib's dft is sum x exp(-j 2 pi k n / N): cos(2 pi f t + p) gives N/2 exp(j(p + 2 pi f t0))
        set ph [cmul [list [expr {2.0 * $re / $n}] [expr {2.0 * $im / $n}]] [cexpj [expr {-2.0 * acos(-1) * $f * $tref}]]]
        lappend out $ph
    }
    return $out
}

# The samples of a linearized waveform file (time value), the first n of
# them from t0 on, with their step; a failure when the file is short.
proc ::drtia::evm::samples {path n t0} {
    set r [rows $path]
    set i0 -1
    for {set i 0} {$i < [llength $r]} {incr i} {
        if {[lindex $r $i 0] >= $t0 - 1e-15} { set i0 $i; break }
    }
    if {$i0 < 0 || [llength $r] < $i0 + $n} { ::drtia::fail "evm: $path has [llength $r] samples, $n needed from [::drtia::num::eng $t0 s]" }
    set s [lmap x [lrange $r $i0 [expr {$i0 + $n - 1}]] {lindex $x 1}]
    set ts [expr {([lindex $r [expr {$i0 + 1}] 0] - [lindex $r $i0 0])}]
    return [list $s $ts [lindex $r $i0 0]]
}

# --- runs ------------------------------------------------------------------------
proc ::drtia::evm::tag {opt} { return [string map {. p - m} [format %g $opt]] }

# The run folder: every option that changes the numbers in its name.
proc ::drtia::evm::runid {o} {
    set id [join [list evm [dict get $o -view] cpd[format %g [dict get $o -cpd]] \
        [expr {[dict get $o -short] ? "short" : "full"}] s[dict get $o -seed]] _]
    if {[dict get $o -cpad] != 0} { append id _cpad[format %g [dict get $o -cpad]] }
    if {[dict get $o -dc]} { append id _dc }
    return $id
}

# Run a deck in folder d unless d holds the output of the same deck on the
# same netlist text (an earlier run): ngspice is the cost, the files it
# wrote are the result. The build folder's own path is left out of the key
# (@BUILD@), so a build folder copied elsewhere keeps its runs.
proc ::drtia::evm::simulate {d deck netlist outs oncode} {
    set key [string map [list [::drtia::build_dir] @BUILD@] "$deck\n* ---- netlist\n[::drtia::readfile $netlist]"]
    set kf [file join $d key.txt]
    set have [expr {[file exists $kf] && [::drtia::readfile $kf] eq $key}]
    foreach f $outs { if {![file exists [file join $d $f]]} { set have 0 } }
    if {$have} {
        ::drtia::note "evm: $d holds this deck's run; ngspice not run again"
        return
    }
    file delete -force $d
    file mkdir $d
    ::drtia::bench::ngspice $d $deck $oncode
    ::drtia::writefile $kf $key
}

proc ::drtia::evm::dir {o} { return [::drtia::build_dir evm [runid $o]] }

# Bench options of a point; with -dc the average photocurrent of level opt.
proc ::drtia::evm::bench_opts {o p {opt 0}} {
    lassign [::drtia::corner::point $p] corner vdd temp
    set idc [expr {[dict get $o -dc] ? [::drtia::levels::idc_optical $opt] : 0.0}]
    return [dict merge [::drtia::bench::defaults] [dict create block rx corner $corner vdd $vdd temp $temp \
        view [dict get $o -view] cpd [dict get $o -cpd] cpad [dict get $o -cpad] short [dict get $o -short] \
        seed [dict get $o -seed] idc $idc]]
}

# Method (a) at point p for every level: one ngspice run; writes and returns
# a dict level -> {code irms h ein r noise2 dist2 evm}.
proc ::drtia::evm::part_a {o p} {
    variable fc
    variable df
    variable ks
    # with -dc each level sets the DC source the deck has for its first level
    set bo [bench_opts $o $p [lindex [dict get $o -levels] 0]]
    set netlist [::drtia::block::netlist rx [dict get $o -view]]
    set d [file join [dir $o] a_$p]
    set codes {}
    set subs {}
    foreach opt [dict get $o -levels] {
        lappend codes [::drtia::levels::code_optical $opt]
        set dc [expr {[dict get $o -dc] ? "alter idc dc=[format %.6g [::drtia::levels::idc_optical $opt]]" : "* no DC photocurrent"}]
        lappend subs [list @TAG@ [tag $opt] @AMP@ [format %.6g [::drtia::levels::irms_optical $opt]] @IDCALTER@ $dc]
    }
    set deck [::drtia::bench::deck rx_channel $bo $codes $netlist $d $subs]
    set deck [string map [list @FLO@ [expr {$fc - 26 * $df}] @FHI@ [expr {$fc + 26 * $df}] \
        @CTMAX@ [expr {[dict get $o -short] ? "200p" : "100p"}]] $deck]
    set n [llength $codes]
    set t0 [clock milliseconds]
    set outs {}
    foreach opt [dict get $o -levels] { foreach x {h n t} { lappend outs ${x}_[tag $opt].dat } }
    simulate $d $deck $netlist $outs [list ::drtia::evm::progress "a $p" $n $t0]
    set out [dict create]
    foreach opt [dict get $o -levels] code $codes {
        set t [tag $opt]
        set h {}
        set ein {}
        foreach row [rows [file join $d h_$t.dat]] nrow [rows [file join $d n_$t.dat]] {
            lassign $row f re im
            set k [expr {int(round(($f - $fc) / $df))}]
            if {$k == 0} continue
            lappend h [list $re $im]
            lappend ein [lindex $nrow 1]
        }
        if {[llength $h] != 52 || [llength $ein] != 52} { ::drtia::fail "evm: the channel run at $p gave [llength $h] subcarriers, not 52" }
        # two-tone: 256 samples over 200 ns from 100 ns
        lassign [samples [file join $d t_$t.dat] 256 100e-9] s ts
        lassign [phasors $s $ts {85e6 95e6 105e6 115e6} 100e-9] p85 p95 p105 p115
        set r [expr {sqrt(([cabs2 $p85] + [cabs2 $p115]) / ([cabs2 $p95] + [cabs2 $p105]))}]
        set irms [::drtia::levels::irms_optical $opt]
        # noise: sum over the subcarriers of ein^2 df, over the signal's power
        set nsum 0.0
        foreach e $ein { set nsum [expr {$nsum + $e * $e * $df}] }
        set noise2 [expr {$nsum / ($irms * $irms)}]
        # distortion on the symbols (b) sends, averaged over them
        set dsum 0.0
        for {set s 0} {$s < [dict get $o -symbols]} {incr s} {
            set dsum [expr {$dsum + [dist2 [scale [symbols [dict get $o -seed] $s] $irms] $r $irms]}]
        }
        set dist2 [expr {$dsum / [dict get $o -symbols]}]
        set evm [expr {100.0 * sqrt($noise2 + $dist2)}]
        dict set out $opt [dict create code $code irms $irms h $h ein $ein r $r noise2 $noise2 dist2 $dist2 evm $evm]
    }
    ::drtia::writefile [file join [dir $o] a_$p.dict] $out
    return $out
}

proc ::drtia::evm::progress {what n t0 code} {
    ::drtia::note [format "progress: evm %s level %s measured, %.1f s" $what $code [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

# The chain's input noise for method (b): a current from INM to INP through
# Gaussian samples of rms na every nt seconds up to tstop, drawn from seed
# (Box-Muller on Tcl's seeded rand()) and joined by straight lines, which
# is how ngspice's trnoise builds white noise; drawn here because trnoise
# takes no seed (.option seed and rndseed leave it random: three runs of
# one deck, three waveforms), so the same -seed gives the same EVM.
proc ::drtia::evm::noise_lines {na nt tstop seed density} {
    expr {srand($seed)}
    set out [list [format "Inoise inm inp pwl(  ; the chain's input noise, %.3g A/rtHz white (seed %d)" $density $seed]]
    set line "+"
    set n [expr {int(ceil($tstop / $nt)) + 1}]
    for {set i 0} {$i <= $n} {incr i} {
        set g [expr {sqrt(-2.0 * log(1.0 - rand())) * cos(2.0 * acos(-1) * rand())}]
        append line [format " %.6g %.6g" [expr {$i * $nt}] [expr {$na * $g}]]
        if {$i % 8 == 7} { lappend out $line; set line "+" }
    }
    if {$line ne "+"} { lappend out $line }
    lappend out "+ )"
    return [join $out \n]
}

# Method (b) at point p, level opt, symbol s: one ngspice transient;
# returns and writes {evm ...}.
proc ::drtia::evm::part_b {o p opt s} {
    variable fc
    variable df
    variable ks
    set af [file join [dir $o] a_$p.dict]
    if {![file exists $af]} { ::drtia::fail "evm: method (b) needs method (a)'s channel at $p ($af): run drtia evm -method a first" }
    set a [::drtia::readfile $af]
    if {![dict exists $a $opt]} { ::drtia::fail "evm: $af has no level $opt dB" }
    set la [dict get $a $opt]
    set irms [dict get $la irms]
    set xs [scale [symbols [dict get $o -seed] $s] $irms]
    # the chain's input noise over the channel as a white source: one-sided
    # density S = mean ein^2 over the subcarriers; Gaussian samples of rms
    # NA every NT, joined by straight lines, have S = 2 NA^2 NT (flat to
    # well above 130 MHz; noise_lines)
    set e2 0.0
    foreach e [dict get $la ein] { set e2 [expr {$e2 + $e * $e}] }
    set e2 [expr {$e2 / [llength [dict get $la ein]]}]
    set nt 0.25e-9
    set na [expr {sqrt($e2 / (2.0 * $nt))}]
    set short [dict get $o -short]
    set nsamp 8192
    set T [expr {1.0 / $df}]
    set ts [expr {$T / $nsamp}]
    set t0 [expr {$short ? 200e-9 : 400e-9}]
    set bo [bench_opts $o $p $opt]
    dict set bo seed [expr {[dict get $o -seed] * 100 + $s + 1}]
    set netlist [::drtia::block::netlist rx [dict get $o -view]]
    set d [file join [dir $o] b_${p}_[tag $opt]_$s]
    set deck0 [::drtia::bench::deck rx_ofdm $bo [list [dict get $la code]] $netlist $d]
    # the transient stops a few ns after the symbol, off the noise source's
    # 0.25 ns grid of breakpoints. ngspice can end a transient with a last
    # step of about 1e-22 s and "Timestep too small" at the stop time
    # itself, after every sample this method reads: 4 ns did 1 in 3 runs
    # of the CI form at typ, 4.1 ns both CI runs at typ with issue 20's
    # core (so did 4.3 ns; 5.05 and 4.17 ns finished). A run that fails so
    # exactly at its stop time is run again with the next stop time; any
    # other failure, or a failure at every stop time, stands. The noise
    # waveform is the same on every try (the same seed, only its length
    # follows the stop time).
    set tt [clock milliseconds]
    set tries {5.05e-9 4.17e-9 4.1e-9}
    foreach dt $tries {
        set tstop [expr {$t0 + $T + $dt}]
        set deck [string map [list @TONES@ [tone_lines $xs] \
            @NOISE@ [noise_lines $na $nt $tstop [dict get $bo seed] [expr {sqrt($e2)}]] \
            @OTSTEP@ [format %.6g $ts] @OTSTOP@ [format %.9g $tstop] @T0@ [format %.6g $t0] \
            @OTMAX@ [expr {$short ? "100p" : "50p"}] @NS@ $nsamp] $deck0]
        if {![catch {simulate $d $deck $netlist ofdm.dat [list ::drtia::evm::progress "b $p [format %g $opt] dB symbol $s" 1 $tt]} msg opt2]} { break }
        if {$dt eq [lindex $tries end] || ![stop_step $msg $tstop]} { return -options $opt2 $msg }
        ::drtia::note "evm: $d: ngspice ended in a 1e-22 s step at the stop time (symbol + [format %g [expr {$dt * 1e9}]] ns); run again with the next stop time"
    }
    lassign [samples [file join $d ofdm.dat] $nsamp $t0] smp step tfirst
    if {abs($step - $ts) > 1e-3 * $ts} { ::drtia::fail "evm: ofdm.dat has a step of $step s, not $ts s" }
    set freqs [lmap k $ks {expr {$fc + $k * $df}}]
    set y [phasors $smp $ts $freqs $t0]
    set z [lmap v $y hh [dict get $la h] {cdiv $v $hh}]
    set evm [expr {100.0 * sqrt([evm2 $xs $z])}]
    set out [dict create evm $evm code [dict get $la code] irms $irms secs [expr {([clock milliseconds] - $tt) / 1000.0}]]
    ::drtia::writefile [file join [dir $o] b_${p}_[tag $opt]_$s.dict] $out
    return $out
}

# Is an ngspice failure message the last-step one at the stop time (a
# "Timestep too small" whose time is tstop within 1 ps)?
proc ::drtia::evm::stop_step {msg tstop} {
    if {![regexp {Timestep too small; time = ([-+0-9.eE]+),} $msg -> t]} { return 0 }
    return [expr {abs($t - $tstop) <= 1e-12}]
}

# --- the command -----------------------------------------------------------------
proc ::drtia::evm::child {o args} {
    set cmd [list [info nameofexecutable] [file join $::drtia::root drtia] evm -view [dict get $o -view] \
        -cpd [dict get $o -cpd] -cpad [dict get $o -cpad] -seed [dict get $o -seed] -symbols [dict get $o -symbols] \
        -levels [join [dict get $o -levels] ,]]
    if {[dict get $o -short]} { lappend cmd -short }
    if {[dict get $o -dc]} { lappend cmd -dc }
    return [concat $cmd $args]
}

proc ::drtia::evm::run {o} {
    ::drtia::need_tool ngspice
    ::drtia::pdk
    set levels [dict get $o -levels]
    foreach l $levels {
        if {$l < 0 || $l > 30} { ::drtia::usage_error "evm: level $l dB is outside 0..30 dB under the strongest signal" }
    }
    set points [::drtia::corner::expand [dict get $o -points]]
    # a child's part: one point (a) or one point, level and symbol (b)
    if {[dict get $o -part] ne ""} {
        set p [lindex $points 0]
        if {[dict get $o -part] eq "a"} {
            part_a $o $p
        } else {
            part_b $o $p [lindex $levels 0] [dict get $o -symbol]
        }
        return 0
    }
    set t0 [clock milliseconds]
    set method [dict get $o -method]
    set j [dict get $o -j]
    if {$method in {a both}} {
        set jobs {}
        foreach p $points { lappend jobs [list a,$p [child $o -points $p -part a] [list evm a [dict get $o -view] [dict get $o -short]]] }
        report_jobs [::drtia::jobs::run $jobs $j "drtia evm (a)"]
    }
    if {$method in {b both}} {
        set jobs {}
        foreach p $points {
            foreach l $levels {
                for {set s 0} {$s < [dict get $o -symbols]} {incr s} {
                    lappend jobs [list b,$p,$l,$s [child $o -points $p -levels $l -part b -symbol $s] [list evm b [dict get $o -view] [dict get $o -short]]]
                }
            }
        }
        report_jobs [::drtia::jobs::run $jobs $j "drtia evm (b)"]
    }
    return [summary $o $points $levels $method [expr {([clock milliseconds] - $t0) / 1000.0}]]
}

proc ::drtia::evm::report_jobs {res} {
    set bad {}
    dict for {name r} $res {
        lassign $r st out
        if {$st ne "0"} { lappend bad "$name: [lindex [split [string trim $out] \n] end]" }
    }
    if {[llength $bad]} { ::drtia::fail "evm: [llength $bad] run(s) failed: [join [lrange $bad 0 3] {; }]" }
}

# EVM in dB from %.
proc ::drtia::evm::db {pct} { return [format %.1f [expr {20.0 * log10($pct / 100.0)}]] }

# The table, the worst levels, the plot and the verdicts.
proc ::drtia::evm::summary {o points levels method secs} {
    variable agree_lim
    variable goal
    variable aim
    set d [dir $o]
    set tsv "point\topt_db\tirms\tcode\tein\tim3_dbc\tevm_noise\tevm_dist\tevm_a\tevm_b\n"
    puts "drtia evm  view [dict get $o -view] ([::drtia::block::view_text rx [dict get $o -view]])  Cpd [::drtia::num::eng [dict get $o -cpd] F]  Cpad [::drtia::num::eng [dict get $o -cpad] F] per pin[expr {[dict get $o -short] ? "  (short form)" : ""}]"
    if {[dict get $o -dc]} { puts "with the average photocurrent of each level ([::drtia::num::eng $::drtia::levels::idc_max A] at the strongest, a DC source beside the signal)" }
    puts "64-QAM OFDM, 52 subcarriers at 100 MHz +- 8.1 MHz; levels in dB of optical power under the strongest ([::drtia::num::eng $::drtia::levels::irms_max A] rms photocurrent); (b): [dict get $o -symbols] symbol(s) per level"
    set fmt "%-5s %6s %9s %-12s %9s %8s | %6s %6s %6s %7s | %6s %7s | %6s"
    puts [format $fmt point opt Irms pair ein IM3 noise dist "(a)" "(a)" "(b)" "(b)" "a-b"]
    puts [format $fmt "" (dB) (A) CORE:VGA (A/rtHz) (dBc) (%) (%) (%) (dB) (%) (dB) (%)]
    set worst [dict create a {0 "" ""} b {0 "" ""}]
    set maxdiff 0.0
    set plotdata {}
    foreach p $points {
        set af [file join $d a_$p.dict]
        set a [expr {[file exists $af] ? [::drtia::readfile $af] : {}}]
        foreach l $levels {
            set ea ""; set eb ""; set row {}
            if {[dict exists $a $l]} { set row [dict get $a $l]; set ea [dict get $row evm] }
            if {$method in {b both}} {
                set bs {}
                for {set s 0} {$s < [dict get $o -symbols]} {incr s} {
                    set bf [file join $d b_${p}_[tag $l]_$s.dict]
                    if {![file exists $bf]} { ::drtia::fail "evm: no result $bf" }
                    lappend bs [dict get [::drtia::readfile $bf] evm]
                }
                # rms over the symbols
                set eb [expr {sqrt([tcl::mathop::+ {*}[lmap v $bs {expr {$v*$v}}]] / [llength $bs])}]
            }
            if {![llength $row]} { ::drtia::fail "evm: no method (a) result for $p at $l dB (run drtia evm -method a)" }
            set code [dict get $row code]
            set irms [dict get $row irms]
            set e2 0.0
            foreach e [dict get $row ein] { set e2 [expr {$e2 + $e*$e}] }
            set ein [expr {sqrt($e2 / [llength [dict get $row ein]])}]
            set im3 [expr {20.0 * log10([dict get $row r])}]
            set en [expr {100.0 * sqrt([dict get $row noise2])}]
            set ed [expr {100.0 * sqrt([dict get $row dist2])}]
            set diff [expr {$eb eq "" ? "" : $ea - $eb}]
            lassign {- - -} sb sbd sd
            if {$eb ne ""} { set sb [format %.2f $eb]; set sbd [db $eb]; set sd [format %+.2f $diff] }
            puts [format $fmt $p [format %g $l] [::drtia::num::eng $irms] $code [::drtia::num::eng $ein] [format %.1f $im3] \
                [format %.2f $en] [format %.2f $ed] [format %.2f $ea] [db $ea] $sb $sbd $sd]
            append tsv [join [list $p $l $irms $code $ein $im3 $en $ed $ea $eb] \t] \n
            lappend plotdata [list $p $l $ea $eb]
            foreach m {a b} v [list $ea $eb] {
                if {$v ne "" && $v > [lindex [dict get $worst $m] 0]} { dict set worst $m [list $v $p $l] }
            }
            if {$diff ne "" && abs($diff) > $maxdiff} { set maxdiff [expr {abs($diff)}] }
        }
    }
    ::drtia::writefile [file join $d evm.tsv] $tsv
    foreach m {a b} {
        lassign [dict get $worst $m] v p l
        if {$p ne ""} { puts [format "worst (%s): %.2f %% (%s dB) at %s, %g dB optical" $m $v [db $v] $p $l] }
    }
    set png [plot $o $points $plotdata [expr {[dict get $o -doc] ? [file join $::drtia::root docs img evm.png] : [file join $d evm.png]}]]
    if {$png ne ""} { puts "plot: $png" }
    puts "results: [file join $d evm.tsv]"
    # verdicts
    set fails 0
    if {$method eq "both"} {
        set ok [expr {$maxdiff <= $agree_lim}]
        puts [format "agree: %s (the methods differ by at most %.2f %% EVM; limit %.1f %%)" [expr {$ok ? "PASS" : "FAIL"}] $maxdiff $agree_lim]
        if {!$ok} { incr fails }
    }
    set w [expr {max([lindex [dict get $worst a] 0], [lindex [dict get $worst b] 0])}]
    set ok [expr {$w < $goal}]
    set res [expr {$ok ? "PASS" : "FAIL"}]
    set listed [expr {"evm" in [lmap r [dict get [::drtia::spec::unmet] notbuilt] {dict get $r id}]}]
    set whole [expr {[dict get $o -view] eq "rc" && [llength [lsort -unique [concat $points {typ slow fast}]]] == [llength [lsort -unique $points]] \
        && [lindex $levels 0] == 0 && [lindex $levels end] >= 20}]
    # the listed row is the receiver's extracted view (issue 13): a miss there
    # is known; on the schematic and the partly extracted chain it is a failure
    if {!$ok && $listed && [dict get $o -view] in {c rc}} { set res "UNMET (spec/unmet.md: evm)" }
    if {$ok && $listed && $whole} { set res "STALE (spec/unmet.md lists evm, met here on the extracted receiver)"; set ok 0 }
    puts [format "goal: %s (worst %.2f %% against %.0f %%; aim %.0f %%: %s)" $res $w $goal $aim [expr {$w < $aim ? "met" : "not met"}]]
    if {!$ok && ![string match UNMET* $res]} { incr fails }
    puts [format "%d point(s), %d level(s), %.0f s" [llength $points] [llength $levels] $secs]
    return [expr {$fails > 0}]
}

# EVM (%) against the optical level, both methods, a line per point.
proc ::drtia::evm::plot {o points data png} {
    set d [dir $o]
    set plots {}
    set colors {typ #1f77b4 slow #d62728 fast #2ca02c}
    set i 0
    foreach p $points {
        set f [file join $d plot_$p.dat]
        set t ""
        foreach r $data {
            lassign $r pp l ea eb
            if {$pp ne $p} continue
            if {$eb eq ""} { set eb NaN }
            append t "[expr {-$l}] $ea $eb\n"
        }
        ::drtia::writefile $f $t
        set c [expr {[dict exists $colors $p] ? [dict get $colors $p] : "#[format %06x [expr {(0x555555 * ($i + 3)) & 0xffffff}]]"}]
        lappend plots "'$f' using 1:2 with linespoints lw 2 pt 7 lc rgb '$c' title '$p (a) estimate'" \
            "'$f' using 1:3 with linespoints lw 2 dt 2 pt 6 ps 1.5 lc rgb '$c' title '$p (b) transient'"
        incr i
    }
    set s "set grid\nset xlabel 'optical input (dB from the strongest signal)'\nset ylabel 'EVM (%)'\n"
    append s "set title '64-QAM EVM of drtia_rx, view [dict get $o -view] ([::drtia::block::view_text rx [dict get $o -view]])[expr {[dict get $o -dc] ? ", with the average photocurrent" : ""}][expr {[dict get $o -cpad] != 0 ? ", Cpad [::drtia::num::eng [dict get $o -cpad] F]" : ""}][expr {[dict get $o -short] ? ", short form" : ""}]'\n"
    append s "set yrange \[0:4<*\]\nset key top left\nset arrow from graph 0, first 3 to graph 1, first 3 nohead dt 3 lc rgb 'black'\n"
    append s "set label 'goal 3 %' at graph 0.82, first 3.15\nplot [join $plots {, }]\n"
    return [::drtia::plot::gnuplot $png 760,460 $s]
}

::drtia::cli::command evm "64-QAM OFDM EVM of the receiver chain over its optical range: (a) from its AC response, noise and IM3, (b) from a transient demodulated by FFT" {
    {-points  str                  typ,slow,fast "PVT points (as drtia check)"}
    {-levels  {sweep 0 30 dB}      0:20:2 "signal levels, dB of optical power under the strongest (0 = 75 uA rms of photocurrent); each runs at the AGC's code pair"}
    {-view    {enum {sch core-c core-rc c rc}} sch "sch; core-c, core-rc: the core's extracted view in the chain (partly extracted); c, rc: the receiver's extraction (issue 13)"}
    {-cpd     {num 1e-15 20e-12 F} 0.45p "photodiode capacitance"}
    {-cpad    {num 0 20e-12 F}     0     "pad and ESD capacitance of each input pin to ground"}
    {-seed    {int 1 100000}       1     "64-QAM data and noise seed"}
    {-symbols {int 1 20}           1     "OFDM symbols per level in the transient (each its own ngspice run)"}
    {-method  {enum {both a b}}    both  "both methods, or one (b reads a's channel files of the same run)"}
    {-short   flag                 ""    "CI form: coarser time step and shorter settling"}
    {-dc      flag                 ""    "with each level's average photocurrent (levels.tcl: 425 uA at the strongest signal, falling with it)"}
    {-doc     flag                 ""    "write the plot to docs/img/evm.png"}
    {-j       {int 1 64}           2     "parallel ngspice processes"}
    {-part    {enum {a b}}         ""    "internal: run one part (a child of drtia evm)"}
    {-symbol  {int 0 19}           0     "internal: the symbol of a part b"}
} ::drtia::evm::run
