# Verilog-A behavioural model of the receiver chain drtia_rx (photocurrent
# to the 50 Ohm loads), per AGC code pair CORE:VGA: the transimpedance to the
# loads with a second-order low-pass (f0, Q) and a high-pass of one to three
# real poles (fl, fl2, fl3: the DC cancellation's, the VGA's two and the
# driver's AC coupling), fitted to the
# transistor-level ac response of the pair; a white input noise current (the
# simulated density at 100 MHz); a tanh compression of the output matched to
# the simulated two-tone IM3 (measured at three pairs, interpolated in dB over
# the pair index between them); the output impedance per side (R + L from the
# chain's S22 at 100 MHz); the output and input common mode and the supply
# current. The parameters come from a run's results files; views/drtia_rx.va
# is written from them, never typed. The model is held against the
# transistor level by running the chain's own benches (rx_ac, rx_lin) on it,
# and a noise deck with the benches' set-up.
namespace eval ::drtia::rxmodel {
    # each output pin's load in the benches (Ohm)
    variable rl 50.0
    # rx_lin: each tone's peak differential amplitude across the loads (V)
    variable vtone 0.03125
    # the comparison band of |Zt| and the limits the model is held to
    variable fmin 1e6
    variable fmax 300e6
    variable limits {zt_db 0.5 bw 0.10 fl 0.10 ein 0.10 s22_db 1.0 im3_db 1.0}
}

proc ::drtia::rxmodel::pairs {} { return [::drtia::block::rx_codes] }

# The bench's measures of a |Zt| curve {{f dB} ...}, computed here the same
# way for the transistor level and the model: z10 (value at 10 MHz), bw
# (the last fall through z10 - 3 dB), fl (the first rise through it below
# 10 MHz), peak (the maximum above 1 MHz over z10).
proc ::drtia::rxmodel::measure {data} {
    set z10 [::drtia::vamodel::interp_db $data 1e7]
    set thr [expr {$z10 - 3.0}]
    set bw ""; set fl ""; set prev ""; set mx -1e9
    foreach p $data {
        lassign $p f v
        if {$f >= 1e6 && $v > $mx} { set mx $v }
        if {$prev ne ""} {
            lassign $prev f1 v1
            if {$f > 1e7 && $v1 >= $thr && $v < $thr} {
                set bw [expr {exp(log($f1) + (log($f) - log($f1)) * ($v1 - $thr) / ($v1 - $v))}]
            }
            if {$f <= 1e7 && $fl eq "" && $v1 < $thr && $v >= $thr} {
                set fl [expr {exp(log($f1) + (log($f) - log($f1)) * ($thr - $v1) / ($v - $v1))}]
            }
        }
        set prev $p
    }
    if {$bw eq "" || $fl eq ""} { ::drtia::fail "chain model: no upper or lower -3 dB point in the ac data" }
    return [dict create z10 $z10 bw $bw fl $fl peak [expr {$mx - $z10}]]
}

# |Zt| in dB of the model's small-signal response at f (fl2 = 0: one
# high-pass pole; fl3 = 0: at most two)
proc ::drtia::rxmodel::hdb {zt fl fl2 f0 q f {fl3 0}} {
    set x [expr {$f / $fl}]
    set y [expr {$f / $f0}]
    set re [expr {1.0 - $y * $y}]
    set im [expr {$y / $q}]
    set h [expr {20.0 * log10($zt * $x / sqrt(1.0 + $x * $x)) - 10.0 * log10($re * $re + $im * $im)}]
    if {$fl2 > 0} {
        set x2 [expr {$f / $fl2}]
        set h [expr {$h + 20.0 * log10($x2 / sqrt(1.0 + $x2 * $x2))}]
    }
    if {$fl3 > 0} {
        set x3 [expr {$f / $fl3}]
        set h [expr {$h + 20.0 * log10($x3 / sqrt(1.0 + $x3 * $x3))}]
    }
    return $h
}

# Fit one pair: Q for the smallest spread of the |Zt| error over fmin..fmax
# (f0 from the measured bandwidth, fl the measured lower corner, one
# high-pass pole), then for each pair of ratios fl2/fl and fl3/fl of a
# second and a third high-pass pole (0: none; the third only with a second)
# f0 and fl corrected until the model's own bandwidth and lower corner, read
# on the same frequency grid by measure, are the measured ones; the ratios
# of the smallest spread are kept, and Zt so the error is centred (minimax).
# The chain has three AC couplings in the band's low end (the VGA's input
# and its stage 1 to 2, the driver's; docs/hand-analysis-rx.md sec. 6):
# two poles left its |Zt| 0.7 dB off at 1 MHz.
proc ::drtia::rxmodel::fit_pair {data} {
    set m [measure $data]
    set zt [expr {pow(10.0, [dict get $m z10] / 20.0)}]
    set freqs [lmap p $data {lindex $p 0}]
    set best ""
    foreach {r r3} {0 0  0.02 0  0.05 0  0.1 0  0.2 0  0.3 0  0.5 0  0.7 0  1.0 0
                    0.3 0.3  0.5 0.3  0.5 0.5  0.7 0.5  0.7 0.7  1.0 0.5  1.0 0.7  1.0 1.0} {
        # Q scan with this high-pass shape, f0 from the measured bandwidth
        set fl [dict get $m fl]
        set qbest ""
        for {set q 0.30} {$q <= 2.0} {set q [expr {$q + 0.01}]} {
            set f0 [expr {[dict get $m bw] / [::drtia::hand::bw_factor $q]}]
            lassign [error_span $data $zt $fl [expr {$r * $fl}] $f0 $q [expr {$r3 * $fl}]] emin emax
            if {$qbest eq "" || $emax - $emin < [lindex $qbest 2]} { set qbest [list $f0 $q [expr {$emax - $emin}]] }
        }
        lassign $qbest f0 q
        # f0 and fl until the model's own corners are the measured ones
        for {set i 0} {$i < 6} {incr i} {
            set mm [measure [lmap f $freqs {list $f [hdb $zt $fl [expr {$r * $fl}] $f0 $q $f [expr {$r3 * $fl}]]}]]
            set f0 [expr {$f0 * [dict get $m bw] / [dict get $mm bw]}]
            set fl [expr {$fl * [dict get $m fl] / [dict get $mm fl]}]
        }
        lassign [error_span $data $zt $fl [expr {$r * $fl}] $f0 $q [expr {$r3 * $fl}]] emin emax
        if {$best eq "" || $emax - $emin < [lindex $best 5] - [lindex $best 4]} {
            set best [list $f0 $q $fl [expr {$r * $fl}] $emin $emax [expr {$r3 * $fl}]]
        }
    }
    lassign $best f0 q fl fl2 emin emax fl3
    set off [expr {($emax + $emin) / 2.0}]
    return [dict create zt [expr {$zt * pow(10.0, -$off / 20.0)}] f0 $f0 q $q fl $fl fl2 $fl2 fl3 $fl3 err [expr {($emax - $emin) / 2.0}] bw [dict get $m bw]]
}

# Smallest and largest model-minus-data error (dB) over fmin..fmax.
proc ::drtia::rxmodel::error_span {data zt fl fl2 f0 q {fl3 0}} {
    variable fmin
    variable fmax
    set emax -1e9; set emin 1e9
    foreach p $data {
        lassign $p f v
        if {$f < $fmin || $f > $fmax} continue
        set e [expr {[hdb $zt $fl $fl2 $f0 $q $f $fl3] - $v}]
        if {$e > $emax} { set emax $e }
        if {$e < $emin} { set emin $e }
    }
    return [list $emin $emax]
}

# A figure measured at some pairs, for every pair: linear in its value over
# the pair index between the nearest measured pairs (the nearest one past
# the ends). got: dict code -> value. Returns {values measured-flags}.
proc ::drtia::rxmodel::spread {got} {
    set ps [pairs]
    set known {}
    for {set k 0} {$k < [llength $ps]} {incr k} {
        if {[dict exists $got [lindex $ps $k]]} { lappend known $k [dict get $got [lindex $ps $k]] }
    }
    if {![llength $known]} { ::drtia::fail "chain model: a figure is measured at no pair" }
    set vals {}; set flags {}
    for {set k 0} {$k < [llength $ps]} {incr k} {
        set lo ""; set hi ""
        foreach {i v} $known {
            if {$i <= $k} { set lo [list $i $v] }
            if {$i >= $k && $hi eq ""} { set hi [list $i $v] }
        }
        if {$lo eq ""} { set lo $hi }
        if {$hi eq ""} { set hi $lo }
        lassign $lo i0 v0
        lassign $hi i1 v1
        lappend vals [expr {$i1 == $i0 ? $v0 : $v0 + ($v1 - $v0) * ($k - $i0) / double($i1 - $i0)}]
        lappend flags [expr {$i0 == $k || $i1 == $k}]
    }
    return [list $vals $flags]
}

# Parameters from the typ runs: acdir holds ac_<pair>.dat of rx_ac; results
# the rows of rx_ac, rx_noise, rx_lin and rx_op at the same PVT point.
proc ::drtia::rxmodel::params {acdir results} {
    variable rl
    variable vtone
    set get [dict create]
    foreach r $results { dict set get [dict get $r figure] [dict get $r code] [dict get $r value] }
    foreach need {zt zout zout_im vicm ein100 im3 vsw_1db idd vocm} {
        if {![dict exists $get $need]} { ::drtia::fail "chain model fit: no $need in the results" }
    }
    set p [dict create]
    set top [lindex [pairs] 0]
    set zo [dict get $get zout $top]
    set zoi [dict get $get zout_im $top]
    dict set p rout $zo
    # the reactance at 100 MHz as a series inductance (none when capacitive)
    dict set p lout [expr {$zoi > 0 ? $zoi / (2.0 * acos(-1) * 1e8) : 0.0}]
    dict set p zout_im $zoi
    dict set p vicm [dict get $get vicm $top]
    dict set p vocm [dict get $get vocm $top]
    lassign [spread [dict get $get im3]] im3s im3m
    lassign [spread [dict get $get idd]] idds -
    # a tone on the Thevenin (unloaded) side of the output resistance
    set vth [expr {$vtone * ($rl + $zo) / $rl}]
    set k 0
    foreach c [pairs] {
        set f [file join $acdir ac_$c.dat]
        if {![file exists $f]} { ::drtia::fail "chain model fit: no ac data $f" }
        set fit [fit_pair [::drtia::vamodel::read_dat $f]]
        foreach key {zt f0 q fl fl2 fl3 err bw} { dict set p $key$k [dict get $fit $key] }
        if {![dict exists $get ein100 $c]} { ::drtia::fail "chain model fit: no ein100 for $c" }
        dict set p in$k [dict get $get ein100 $c]
        set im3 [lindex $im3s $k]
        dict set p im3$k $im3
        dict set p im3m$k [lindex $im3m $k]
        dict set p vs$k [expr {$vth / (2.0 * pow(10.0, $im3 / 40.0))}]
        dict set p idd$k [lindex $idds $k]
        incr k
    }
    dict set p n $k
    return $p
}

# The Verilog-A text from the parameters.
proc ::drtia::rxmodel::va_text {p sources} {
    variable rl
    set n [dict get $p n]
    set ps [pairs]
    set decl ""
    for {set k 0} {$k < $n} {incr k} {
        append decl [format "  // pair %d, %s%s\n" $k [lindex $ps $k] [expr {[dict get $p im3m$k] ? "" : " (IM3 interpolated between the measured pairs)"}]]
        append decl [format "  parameter real zt_%d = %.6g;   // Ohm, to the loads (%.2f dBOhm)\n" $k [dict get $p zt$k] [expr {20 * log10([dict get $p zt$k])}]]
        append decl [format "  parameter real f0_%d = %.6g;   // Hz\n" $k [dict get $p f0$k]]
        append decl [format "  parameter real q_%d = %.4g;\n" $k [dict get $p q$k]]
        append decl [format "  parameter real fl_%d = %.6g;   // Hz, high-pass pole\n" $k [dict get $p fl$k]]
        append decl [format "  parameter real fl2_%d = %.6g;   // Hz, second high-pass pole (0: none)\n" $k [dict get $p fl2$k]]
        append decl [format "  parameter real fl3_%d = %.6g;   // Hz, third high-pass pole (0: none)\n" $k [expr {[dict exists $p fl3$k] ? [dict get $p fl3$k] : 0}]]
        append decl [format "  parameter real in_%d = %.6g;   // A/rtHz input noise\n" $k [dict get $p in$k]]
        set cal [expr {[dict exists $p vscal$k] ? [format ", corrected %+.2f dB from the model's own two-tone run" [dict get $p vscal$k]] : ""}]
        append decl [format "  parameter real vs_%d = %.6g;   // V, tanh compression (IM3 %.1f dBc%s)\n" $k [dict get $p vs$k] [dict get $p im3$k] $cal]
        append decl [format "  parameter real idd_%d = %.6g;   // A\n" $k [dict get $p idd$k]]
    }
    set sel ""
    for {set k 0} {$k < $n} {incr k} {
        set kw [expr {$k ? "else if" : "if"}]
        append sel "    $kw (k == $k) begin zt = zt_$k; f0 = f0_$k; q = q_$k; fl = fl_$k; fl2 = fl2_$k; fl3 = fl3_$k; inn = in_$k; vs = vs_$k; idd = idd_$k; end\n"
    }
    set kcore [lsearch -exact $ps "[lindex [::drtia::code::all] end]:[::drtia::block::vga_code 0]"]
    return [string map [list @DECL@ $decl @SEL@ $sel @N@ $n @KTOP@ $kcore \
        @VOCM@ [format %.6g [dict get $p vocm]] @VICM@ [format %.6g [dict get $p vicm]] \
        @ROUT@ [format %.6g [dict get $p rout]] @LOUT@ [format %.6g [dict get $p lout]] @RL@ [format %g $rl] \
        @SOURCES@ $sources] {// drtia_rx behavioural model, written by drtia views (do not edit: the
// parameters are fitted to the transistor-level results listed below).
// @SOURCES@
// The receiver chain from the photocurrent (INP - INM) to its 50 Ohm loads.
// Codes: B4..B1 the core's thermometer code, G6..G1 the VGA's (VDD/2
// threshold). The AGC's pairs: k = core state (0..4) with the VGA at 0 dB,
// then k = 4 + VGA state with the core at its top code. A code outside the
// pairs (core below its top with VGA gain) takes the dynamics of the pair
// with its VGA state and the gain of both steps (not held against the
// transistor level).
// Per pair: a loaded transimpedance Zt (across two loads of @RL@ Ohm per side)
// with a second-order low-pass (f0, Q) and a high-pass of one to three real
// poles (fl, fl2, fl3; fl2 = 0: one; fl3 = 0: at most two);
// a tanh compression of the unloaded output (vs); a white input noise
// current. Each output is vocm + vd/2 behind rout + lout (per side).
// The input is a 10 Ohm differential current sensor (a virtual ground for
// the photodiode), each input held at vicm through 1 MOhm.
`include "disciplines.vams"
module drtia_rx(VDD, VSS, INP, INM, OUTP, OUTM, B1, B2, B3, B4, G1, G2, G3, G4, G5, G6);
  inout VDD, VSS, INP, INM, OUTP, OUTM, B1, B2, B3, B4, G1, G2, G3, G4, G5, G6;
  electrical VDD, VSS, INP, INM, OUTP, OUTM, B1, B2, B3, B4, G1, G2, G3, G4, G5, G6, x1, x2, x3, x4, x5, op, om;
  branch (OUTP, op) bp;
  branch (OUTM, om) bm;
@DECL@  parameter real vocm = @VOCM@;   // V, output pins' DC
  parameter real vicm = @VICM@;   // V, inputs' DC
  parameter real rout = @ROUT@;   // Ohm per side (real part of Zout at 100 MHz)
  parameter real lout = @LOUT@;   // H per side (its reactance at 100 MHz)
  parameter real rl = @RL@;      // Ohm, the load per side the Zt are measured into
  parameter real rin = 10.0;
  real zt, f0, q, fl, fl2, fl3, inn, vs, idd, w0, wl, wl2, wl3, h2, h3, u, vth, y, vd, g;
  integer kc, kv, k;
  analog begin
    vth = V(VDD, VSS) / 2.0;
    kc = (V(B1, VSS) > vth) + (V(B2, VSS) > vth) + (V(B3, VSS) > vth) + (V(B4, VSS) > vth);
    kv = (V(G1, VSS) > vth) + (V(G2, VSS) > vth) + (V(G3, VSS) > vth) + (V(G4, VSS) > vth) + (V(G5, VSS) > vth) + (V(G6, VSS) > vth);
    k = (kv == 0) ? kc : @KTOP@ + kv;
    g = 1.0;
    if (kv > 0 && kc < 4) begin
      // the core's step below its top code, applied to the VGA's pair
      if (kc == 0) g = zt_0 / zt_@KTOP@;
      else if (kc == 1) g = zt_1 / zt_@KTOP@;
      else if (kc == 2) g = zt_2 / zt_@KTOP@;
      else g = zt_3 / zt_@KTOP@;
    end
@SEL@    zt = zt * g;
    w0 = 2.0 * 3.141592653589793 * f0;
    wl = 2.0 * 3.141592653589793 * fl;
    h2 = (fl2 > 0) ? 1.0 : 0.0;
    wl2 = 2.0 * 3.141592653589793 * ((fl2 > 0) ? fl2 : fl);
    h3 = (fl3 > 0) ? 1.0 : 0.0;
    wl3 = 2.0 * 3.141592653589793 * ((fl3 > 0) ? fl3 : fl);
    I(INP, INM) <+ V(INP, INM) / rin;
    I(INP, INM) <+ white_noise(inn * inn, "input");
    I(INP, VSS) <+ (V(INP, VSS) - vicm) / 1.0e6;
    I(INM, VSS) <+ (V(INM, VSS) - vicm) / 1.0e6;
    u = zt * V(INP, INM) / rin;
    // second-order low-pass: x1; first high-pass pole: x1 - x3; second
    // (when h2 = 1): x1 - x3 - x4; third (when h3 = 1): x1 - x3 - x4 - x5
    I(x1) <+ ddt(V(x1)) / w0 - V(x2);
    I(x2) <+ ddt(V(x2)) / w0 - (u - V(x1)) + V(x2) / q;
    I(x3) <+ ddt(V(x3)) / wl + V(x3) - V(x1);
    I(x4) <+ ddt(V(x4)) / wl2 + V(x4) - h2 * (V(x1) - V(x3));
    I(x5) <+ ddt(V(x5)) / wl3 + V(x5) - h3 * (V(x1) - V(x3) - V(x4));
    y = (V(x1) - V(x3) - V(x4) - V(x5)) * (rl + rout) / rl;
    vd = vs * tanh(y / vs);
    V(op, VSS) <+ vocm + vd / 2.0;
    V(om, VSS) <+ vocm - vd / 2.0;
    V(bp) <+ rout * I(bp) + lout * ddt(I(bp));
    V(bm) <+ rout * I(bm) + lout * ddt(I(bm));
    I(VDD, VSS) <+ idd;
  end
endmodule
}]
}

# The model as the subcircuit drtia_rx, for the chain's benches.
proc ::drtia::rxmodel::wrapper {osdi} {
    set ports [::drtia::netlist::ports drtia_rx]
    set t "* drtia_rx as its Verilog-A model ([file tail $osdi], loaded by pre_osdi in the deck)\n"
    append t ".subckt drtia_rx [join $ports]\nN1 [join $ports] drtia_rx_va\n.ends\n.model drtia_rx_va drtia_rx\n"
    set p [file join [file dirname $osdi] drtia_rx_model.spice]
    ::drtia::writefile $p $t
    return $p
}

# Run a chain bench on the model: the bench's own template with the model's
# subcircuit for the transistor-level one. Returns the bench's result rows.
proc ::drtia::rxmodel::run_bench {bench o codes osdi dir} {
    file delete -force $dir
    file mkdir $dir
    set deck [::drtia::bench::deck $bench $o $codes [wrapper $osdi] $dir]
    set deck [string map [list "\n.control\n" "\n.control\npre_osdi $osdi\n"] $deck]
    set log [::drtia::bench::ngspice $dir $deck]
    return [::drtia::bench::derive $bench [::drtia::bench::parse $bench $log $codes]]
}

# The noise (100 MHz, input-referred, across the loads as benches/rx_noise)
# and the operating point (supply current, output common mode) of the model.
proc ::drtia::rxmodel::run_noise {o osdi dir} {
    file delete -force $dir
    file mkdir $dir
    set vdd [dict get $o vdd]
    set t "* drtia_rx Verilog-A model: noise at 100 MHz and operating point, every pair (set-up as benches/rx_noise.spice)\n"
    append t ".include [wrapper $osdi]\nVdd vdd 0 $vdd\n"
    foreach b {b1 b2 b3 b4 g1 g2 g3 g4 g5 g6} { append t "V$b $b 0 0\n" }
    append t "X1 vdd 0 inp inm outp outm b1 b2 b3 b4 g1 g2 g3 g4 g5 g6 drtia_rx\nCpd inp inm [dict get $o cpd]\nIin inm inp dc 0 ac 1\n"
    append t "Ccp outp lp 1u\nCcm outm lm 1u\nRlp lp 0 50\nRlm lm 0 50\n.control\npre_osdi $osdi\n"
    foreach c [pairs] {
        foreach {nm v} [::drtia::block::code_subs $c $vdd] {
            if {[regexp {^@([BG]\d)@$} $nm -> s]} { append t "alter v[string tolower $s] dc=$v\n" }
        }
        append t "op\nlet idd = -i(vdd)\nlet vocm = (v(outp)+v(outm))/2\necho \"RESULT idd $c \$&idd\"\necho \"RESULT vocm $c \$&vocm\"\n"
        append t "noise v(lp,lm) iin lin 1 1e8 1e8\nlet e = inoise_spectrum\necho \"RESULT ein100 $c \$&e\"\n"
    }
    append t ".endc\n.end\n"
    set log [::drtia::bench::ngspice $dir $t]
    set out {}
    foreach c [pairs] {
        foreach fig {idd vocm ein100} {
            if {![regexp -line "^RESULT $fig [string map {: \\:} $c] (\\S+)$" $log -> v] || ![string is double -strict $v]} {
                ::drtia::fail "chain model simulation: no $fig for $c (see [file join $dir log.txt])"
            }
            lappend out [dict create figure $fig code $c value $v]
        }
    }
    return $out
}

# Simulate the compiled model with the options of the transistor-level typ
# runs (o: bench options; lincodes: the pairs rx_lin ran). Returns
# {rows acdir}: every figure of rx_ac, rx_lin and the noise deck, and the
# folder of its ac_<pair>.dat.
proc ::drtia::rxmodel::simulate {osdi o lincodes} {
    set base [::drtia::build_dir views rx_model_sim]
    set rows [run_bench rx_ac $o [pairs] $osdi [file join $base ac]]
    lappend rows {*}[run_bench rx_lin $o $lincodes $osdi [file join $base lin]]
    lappend rows {*}[run_noise $o $osdi [file join $base noise]]
    return [list $rows [file join $base ac]]
}

# Model against transistor level, per pair: the largest |Zt| error from fmin
# to fmax, the bandwidth and lower-corner errors (relative), the noise error
# at 100 MHz (relative), S22 (dB); at the pairs rx_lin ran, IM3 (dB) and the
# 1 dB compression swing (relative). Each row has ok (within limits) and bad
# (the figures outside).
proc ::drtia::rxmodel::compare {acdir results mrows macdir} {
    variable fmin
    variable fmax
    variable limits
    set t [dict create]
    foreach r $results { dict set t [dict get $r figure] [dict get $r code] [dict get $r value] }
    set m [dict create]
    foreach r $mrows { dict set m [dict get $r figure] [dict get $r code] [dict get $r value] }
    set rows {}
    foreach c [pairs] {
        set tl [::drtia::vamodel::read_dat [file join $acdir ac_$c.dat]]
        set md [::drtia::vamodel::read_dat [file join $macdir ac_$c.dat]]
        set err 0.0
        foreach a $tl {
            lassign $a f v
            if {$f < $fmin || $f > $fmax} continue
            set e [expr {abs([::drtia::vamodel::interp_db $md $f] - $v)}]
            if {$e > $err} { set err $e }
        }
        set mt [measure $tl]
        set mm [measure $md]
        set r [dict create code $c zt_err_db $err \
            zt_tl [dict get $t zt $c] zt_model [dict get $m zt $c] \
            bw_tl [dict get $mt bw] bw_model [dict get $mm bw] bw_err [expr {[dict get $mm bw] / [dict get $mt bw] - 1.0}] \
            fl_tl [dict get $mt fl] fl_model [dict get $mm fl] fl_err [expr {[dict get $mm fl] / [dict get $mt fl] - 1.0}] \
            ein_tl [dict get $t ein100 $c] ein_model [dict get $m ein100 $c] \
            ein_err [expr {[dict get $m ein100 $c] / [dict get $t ein100 $c] - 1.0}] \
            s22_tl [dict get $t s22 $c] s22_model [dict get $m s22 $c] s22_err_db [expr {[dict get $m s22 $c] - [dict get $t s22 $c]}] \
            idd_model [dict get $m idd $c] vocm_model [dict get $m vocm $c]]
        set bad {}
        if {$err > [dict get $limits zt_db]} { lappend bad zt }
        if {abs([dict get $r bw_err]) > [dict get $limits bw]} { lappend bad bw }
        if {abs([dict get $r fl_err]) > [dict get $limits fl]} { lappend bad fl }
        if {abs([dict get $r ein_err]) > [dict get $limits ein]} { lappend bad ein100 }
        if {abs([dict get $r s22_err_db]) > [dict get $limits s22_db]} { lappend bad s22 }
        if {[dict exists $t im3 $c] && [dict exists $m im3 $c]} {
            dict set r im3_tl [dict get $t im3 $c]
            dict set r im3_model [dict get $m im3 $c]
            dict set r im3_err_db [expr {[dict get $m im3 $c] - [dict get $t im3 $c]}]
            dict set r p1_tl [dict get $t vsw_1db $c]
            dict set r p1_model [dict get $m vsw_1db $c]
            dict set r p1_err [expr {[dict get $m vsw_1db $c] / [dict get $t vsw_1db $c] - 1.0}]
            if {abs([dict get $r im3_err_db]) > [dict get $limits im3_db]} { lappend bad im3 }
        }
        dict set r bad $bad
        dict set r ok [expr {![llength $bad]}]
        lappend rows $r
    }
    return $rows
}

# The tanh's vs from the series formula leaves the model's two-tone IM3
# 0.5 to 0.8 dB under the transistor level's (the tanh's fifth-order term
# and the compressed reference tone): one correction from the model's own
# rx_lin run, at the measured pairs (IM3 goes with 1/vs^2), spread over the
# pairs as the IM3 is. mrows: the model's rows of that run.
proc ::drtia::rxmodel::calibrate {p results mrows} {
    set t [dict create]
    foreach r $results { if {[dict get $r figure] eq "im3"} { dict set t [dict get $r code] [dict get $r value] } }
    set d [dict create]
    foreach r $mrows {
        if {[dict get $r figure] eq "im3" && [dict exists $t [dict get $r code]]} {
            dict set d [dict get $r code] [expr {[dict get $r value] - [dict get $t [dict get $r code]]}]
        }
    }
    lassign [spread $d] ds -
    for {set k 0} {$k < [dict get $p n]} {incr k} {
        dict set p vs$k [expr {[dict get $p vs$k] * pow(10.0, [lindex $ds $k] / 40.0)}]
        dict set p vscal$k [expr {([dict exists $p vscal$k] ? [dict get $p vscal$k] : 0.0) + [lindex $ds $k]}]
    }
    return $p
}

# Fit, write, compile, calibrate and hold the model: returns {params
# comparison va osdi}. o: the bench options of the transistor-level runs;
# lincodes: the pairs its rx_lin ran.
proc ::drtia::rxmodel::build {acdir results o lincodes va sources} {
    set p [params $acdir $results]
    ::drtia::writefile $va [va_text $p $sources]
    set osdi [::drtia::vamodel::compile $va]
    lassign [simulate $osdi $o $lincodes] mrows macdir
    # three corrections: at the weakest signal's pair the chain's IM3 is
    # 70 dB and more down, where the model's own two-tone reading departs
    # from 1/vs^2 (one correction left it 2.5 dB off, two 0.95 dB)
    foreach pass {1 2 3} {
        set p [calibrate $p $results $mrows]
        ::drtia::writefile $va [va_text $p $sources]
        set osdi [::drtia::vamodel::compile $va]
        lassign [simulate $osdi $o $lincodes] mrows macdir
    }
    return [list $p [compare $acdir $results $mrows $macdir] $va $osdi]
}
