# Verilog-A behavioural model of drtia_core: per gain code a second-order
# transimpedance (Zt, f0, Q) fitted to the transistor-level ac response, a
# white input noise current (the simulated density at 100 MHz), a tanh
# output compression matched to the simulated two-tone IM3, the output
# common mode and the supply current. The parameters come from a run's
# results files; views/drtia_core.va is written from them, never typed.
namespace eval ::drtia::vamodel {
    variable pi 3.141592653589793
    variable vtone 0.075
}

# |H| in dB of the second-order model at f
proc ::drtia::vamodel::hdb {zt f0 q f} {
    set x [expr {$f / $f0}]
    set re [expr {1.0 - $x * $x}]
    set im [expr {$x / $q}]
    return [expr {20.0 * log10($zt / sqrt($re * $re + $im * $im))}]
}

# Fit (f0, Q) so the model's -3 dB bandwidth equals the measured one and the
# largest |dB| error up to fmax is smallest. data: list of {f zt_db}.
proc ::drtia::vamodel::fit_code {data {fmax 600e6}} {
    set zdb [lindex $data 0 1]
    foreach p $data { if {[lindex $p 0] <= 1.0e6} { set zdb [lindex $p 1] } }
    set zt [expr {pow(10.0, $zdb / 20.0)}]
    # measured -3 dB frequency, interpolated
    set bw ""
    set prev ""
    foreach p $data {
        lassign $p f v
        if {$f > 1e6 && $prev ne "" && $v <= $zdb - 3.0 && [lindex $prev 1] > $zdb - 3.0} {
            lassign $prev f1 v1
            set bw [expr {exp(log($f1) + (log($f) - log($f1)) * ($v1 - ($zdb - 3.0)) / ($v1 - $v))}]
        }
        set prev $p
    }
    if {$bw eq ""} { ::drtia::fail "model fit: no -3 dB point in the ac data" }
    set best ""
    for {set q 0.30} {$q <= 2.0} {set q [expr {$q + 0.005}]} {
        set f0 [expr {$bw / [::drtia::hand::bw_factor $q]}]
        set err 0.0
        foreach p $data {
            lassign $p f v
            if {$f > $fmax} break
            set e [expr {abs([hdb $zt $f0 $q $f] - $v)}]
            if {$e > $err} { set err $e }
        }
        if {$best eq "" || $err < [lindex $best 2]} { set best [list $f0 $q $err] }
    }
    lassign $best f0 q err
    return [dict create zt $zt f0 $f0 q $q bw $bw err $err]
}

proc ::drtia::vamodel::read_dat {path} {
    set out {}
    foreach l [split [string trim [::drtia::readfile $path]] \n] {
        lassign [regexp -all -inline {\S+} $l] f v
        lappend out [list [expr {double($f)}] [expr {double($v)}]]
    }
    return $out
}

# Parameters from a typ run: acdir holds ac_<code>.dat; results rows of the
# op, noise and im3 benches of the same PVT point.
proc ::drtia::vamodel::params {acdir results} {
    variable vtone
    set p [dict create]
    set get [dict create]
    foreach r $results { dict set get [dict get $r figure],[dict get $r code] [dict get $r value] }
    set k 0
    foreach c [::drtia::code::all] {
        set f [fit_code [read_dat [file join $acdir ac_$c.dat]]]
        foreach key {zt f0 q bw err} { dict set p $key$k [dict get $f $key] }
        foreach need {ein100 im3 vocm idd} {
            if {![dict exists $get $need,$c]} { ::drtia::fail "model fit: no $need for code $c in the results" }
        }
        dict set p in$k [dict get $get ein100,$c]
        set im3 [dict get $get im3,$c]
        dict set p vs$k [expr {$vtone / (2.0 * pow(10.0, $im3 / 40.0))}]
        dict set p im3$k $im3
        incr k
    }
    dict set p vocm [dict get $get vocm,1111]
    dict set p idd [dict get $get idd,1111]
    return $p
}

# Write the Verilog-A text from the parameters.
proc ::drtia::vamodel::va_text {p sources} {
    set decl ""
    for {set k 0} {$k < 5} {incr k} {
        append decl [format "  parameter real zt%d = %.6g;   // Ohm, code %s\n" $k [dict get $p zt$k] [lindex [::drtia::code::all] $k]]
        append decl [format "  parameter real f0%d = %.6g;   // Hz\n" $k [dict get $p f0$k]]
        append decl [format "  parameter real q%d = %.4g;\n" $k [dict get $p q$k]]
        append decl [format "  parameter real in%d = %.6g;   // A/rtHz input noise\n" $k [dict get $p in$k]]
        append decl [format "  parameter real vs%d = %.6g;   // V, tanh compression (IM3 %.1f dBc)\n" $k [dict get $p vs$k] [dict get $p im3$k]]
    }
    set sel ""
    for {set k 0} {$k < 5} {incr k} {
        set kw [expr {$k ? "else if" : "if"}]
        append sel "      $kw (k == $k) begin zt = zt$k; f0 = f0$k; q = q$k; inn = in$k; vs = vs$k; end\n"
    }
    return [string map [list @DECL@ $decl @SEL@ $sel @VOCM@ [format %.6g [dict get $p vocm]] \
        @IDD@ [format %.6g [dict get $p idd]] @SOURCES@ $sources] {// drtia_core behavioural model, written by drtia views (do not edit: the
// parameters are fitted to the transistor-level results listed below).
// @SOURCES@
// Per gain code (B4..B1 thermometer, VDD/2 threshold): OUTP-OUTM =
// Vs*tanh(Zt*Iin*H(s)/Vs), H(s) second order with f0 and Q; a white input
// noise current; output common mode vocm; supply current idd.
// The input is a 10 Ohm differential current sensor (a virtual ground for
// the photodiode), each input held at vocm through 1 MOhm.
`include "disciplines.vams"
module drtia_core(VDD, VSS, INP, INM, OUTP, OUTM, IBIAS, B1, B2, B3, B4);
  inout VDD, VSS, INP, INM, OUTP, OUTM, IBIAS, B1, B2, B3, B4;
  electrical VDD, VSS, INP, INM, OUTP, OUTM, IBIAS, B1, B2, B3, B4, x1, x2;
@DECL@  parameter real vocm = @VOCM@;   // V
  parameter real idd = @IDD@;    // A
  parameter real rin = 10.0;
  real zt, f0, q, inn, vs, w0, u, vth, vd;
  integer k;
  analog begin
    vth = V(VDD, VSS) / 2.0;
    k = (V(B1, VSS) > vth) + (V(B2, VSS) > vth) + (V(B3, VSS) > vth) + (V(B4, VSS) > vth);
@SEL@    w0 = 2.0 * 3.141592653589793 * f0;
    I(INP, INM) <+ V(INP, INM) / rin;
    I(INP, INM) <+ white_noise(inn * inn, "input");
    I(INP, VSS) <+ (V(INP, VSS) - vocm) / 1.0e6;
    I(INM, VSS) <+ (V(INM, VSS) - vocm) / 1.0e6;
    I(IBIAS, VSS) <+ V(IBIAS, VSS) / 1.0e6;
    u = zt * V(INP, INM) / rin;
    I(x1) <+ ddt(V(x1)) / w0 - V(x2);
    I(x2) <+ ddt(V(x2)) / w0 - (u - V(x1)) + V(x2) / q;
    vd = vs * tanh(V(x1) / vs);
    V(OUTP, VSS) <+ vocm + vd / 2.0;
    V(OUTM, VSS) <+ vocm - vd / 2.0;
    I(VDD, VSS) <+ idd;
  end
endmodule
}]
}

# Compile a Verilog-A file into build/views/NAME.osdi (NAME: the file's).
proc ::drtia::vamodel::compile {va} {
    set ov [::drtia::need_tool openvaf]
    set out [file join [::drtia::build_dir views] [file rootname [file tail $va]].osdi]
    if {[catch {exec $ov $va -o $out 2>@1} msg]} { ::drtia::fail "openvaf: $msg" }
    if {![file exists $out]} { ::drtia::fail "openvaf wrote no $out" }
    return $out
}

# Simulate the compiled model (ac and noise of every code, one ngspice run);
# returns a dict code -> {ac {{f db} ...} ein100 x bw y}.
proc ::drtia::vamodel::simulate {osdi {cpd 0.45e-12} {cload 100e-15}} {
    set dir [::drtia::build_dir views model_sim]
    set t "* drtia_core Verilog-A model, every code\n.model drtiam drtia_core\n"
    append t "Vdd vdd 0 1.8\nIb vdd ibias 50u\nVb1 b1 0 0\nVb2 b2 0 0\nVb3 b3 0 0\nVb4 b4 0 0\n"
    append t "N1 vdd 0 inp inm outp outm ibias b1 b2 b3 b4 drtiam\nCpd inp inm $cpd\nIin inm inp dc 0 ac 1\n"
    append t "Clp outp 0 $cload\nClm outm 0 $cload\n.control\npre_osdi $osdi\n"
    foreach c [::drtia::code::all] {
        set i 1
        foreach b [::drtia::code::bits $c] { append t "alter vb$i dc=[expr {$b ? 1.8 : 0}]\n"; incr i }
        append t "ac dec 40 1e5 5e9\nlet ztdb = db(v(outp)-v(outm))\nwrdata [file join $dir va_$c.dat] ztdb\n"
        append t "noise v(outp,outm) Iin lin 1 1e8 1e8\nlet e = inoise_spectrum\necho \"RESULT ein100 $c \$&e\"\n"
    }
    append t ".endc\n.end\n"
    set log [::drtia::bench::ngspice $dir $t]
    set out [dict create]
    foreach c [::drtia::code::all] {
        if {![regexp "RESULT ein100 $c (\\S+)" $log -> e]} { ::drtia::fail "model simulation: no noise for $c" }
        dict set out $c [dict create ac [read_dat [file join $dir va_$c.dat]] ein100 $e]
    }
    return $out
}

# dB value of data {{f db} ...} (ascending f) at f, interpolated in log f
proc ::drtia::vamodel::interp_db {data f} {
    set prev ""
    foreach p $data {
        lassign $p fp vp
        if {$fp >= $f} {
            if {$prev eq "" || $fp == $f} { return $vp }
            lassign $prev f1 v1
            return [expr {$v1 + ($vp - $v1) * log($f / $f1) / log($fp / $f1)}]
        }
        set prev $p
    }
    ::drtia::fail "model comparison: $f Hz is beyond the model's frequency range"
}

# Compare model and transistor level: per code the largest |Zt| error up to
# 300 MHz, the bandwidth error and the noise error at 100 MHz.
proc ::drtia::vamodel::compare {acdir results model} {
    set get [dict create]
    foreach r $results { dict set get [dict get $r figure],[dict get $r code] [dict get $r value] }
    set rows {}
    foreach c [::drtia::code::all] {
        set tl [read_dat [file join $acdir ac_$c.dat]]
        set md [dict get $model $c ac]
        # the two runs need not share a frequency grid: the model is read
        # at each transistor-level frequency by log interpolation
        set err 0.0
        foreach a $tl {
            lassign $a f v
            if {$f > 300e6} break
            set e [expr {abs([interp_db $md $f] - $v)}]
            if {$e > $err} { set err $e }
        }
        set bwt [dict get [fit_code $tl] bw]
        set bwm [dict get [fit_code $md] bw]
        set nt [dict get $get ein100,$c]
        set nm [dict get $model $c ein100]
        lappend rows [dict create code $c zt_err_db $err bw_tl $bwt bw_model $bwm \
            bw_err [expr {($bwm - $bwt) / $bwt}] ein_tl $nt ein_model $nm ein_err [expr {($nm - $nt) / $nt}]]
    }
    return $rows
}
