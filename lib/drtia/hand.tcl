# Hand analysis from the reference article's equations (refs: Sec. 2):
#   (1) RT ~ -2RF / (1 + s 2RF Cin/A + s^2 2RF Cin/(A wA))
#   (2) EIN^2 ~ 2kT/RF + vn^2 (1 + (w 2RF Cin)^2) / (2RF)^2
#       (the article prints the second term without the 1/(2RF)^2 that
#        refers the amplifier noise to the input; it is restored here)
#   (3) Q ~ sqrt(A / (2RF Cin wA))
# From (1) and (3): wn^2 = A wA / (2RF Cin), so for a chosen Q and
# natural frequency wn:  A = Q wn 2RF Cin,  wA = wn / Q.
namespace eval ::drtia::hand {
    variable kB 1.380649e-23
    variable pi 3.141592653589793
}

# "lo:hi:step" in dBOhm -> list of values; usage error when malformed.
proc ::drtia::hand::parse_zt {text} {
    set parts [split $text :]
    if {[llength $parts] != 3} {
        ::drtia::usage_error "option -zt: '$text' is not lo:hi:step (e.g. 60:76:4)"
    }
    lassign $parts lo hi step
    foreach v [list $lo $hi $step] {
        if {![string is double -strict $v]} {
            ::drtia::usage_error "option -zt: '$text' is not lo:hi:step in dBOhm"
        }
    }
    if {$step <= 0} { ::drtia::usage_error "option -zt: step must be positive" }
    if {$lo >= $hi} { ::drtia::usage_error "option -zt: lo ($lo) must be below hi ($hi)" }
    if {$lo < 20 || $hi > 120} { ::drtia::usage_error "option -zt: $text is outside 20..120 dBOhm" }
    set n [expr {($hi - $lo) / double($step)}]
    if {abs($n - round($n)) > 1e-9} {
        ::drtia::usage_error "option -zt: ($hi - $lo) is not a whole number of $step dB steps"
    }
    set n [expr {int(round($n))}]
    if {$n != [llength [::drtia::code::all]] - 1} {
        ::drtia::usage_error "option -zt: $text gives [expr {$n + 1}] states; the 4-bit thermometer code has [llength [::drtia::code::all]]"
    }
    set out {}
    for {set k 0} {$k <= $n} {incr k} { lappend out [expr {$lo + $k * double($step)}] }
    return $out
}

# -3 dB bandwidth of a second-order low-pass, as a multiple of wn.
proc ::drtia::hand::bw_factor {q} {
    set a [expr {1.0 - 1.0 / (2.0 * $q * $q)}]
    return [expr {sqrt($a + sqrt($a * $a + 1.0))}]
}

# Peaking (dB) of a second-order low-pass with quality factor q.
proc ::drtia::hand::peaking_db {q} {
    if {$q <= 1.0 / sqrt(2.0)} { return 0.0 }
    return [expr {20.0 * log10($q / sqrt(1.0 - 1.0 / (4.0 * $q * $q)))}]
}

# Compute every state. p: dict with cpd cin zt(list dB) q bw temp vn f
# Returns a list of dicts, one per state.
proc ::drtia::hand::compute {p} {
    variable kB
    variable pi
    dict with p {}
    set c [expr {$cpd + $cin}]
    set wn [expr {2.0 * $pi * $bw / [bw_factor $q]}]
    set wA [expr {$wn / $q}]
    set T [expr {$temp + 273.15}]
    set codes [::drtia::code::all]
    set ztop [lindex $zt end]
    set rftop [expr {pow(10.0, $ztop / 20.0) / 2.0}]
    set atop [expr {$q * $wn * 2.0 * $rftop * $c}]
    set w [expr {2.0 * $pi * $f}]
    set rows {}
    foreach zdb $zt code $codes {
        set ztohm [expr {pow(10.0, $zdb / 20.0)}]
        set rf [expr {$ztohm / 2.0}]
        set tau [expr {2.0 * $rf * $c}]
        set A [expr {$q * $wn * $tau}]
        # back through eq. (3) and (1)
        set qq [expr {sqrt($A / ($tau * $wA))}]
        set wnn [expr {sqrt($A * $wA / $tau)}]
        set bw3 [expr {$wnn * [bw_factor $qq] / (2.0 * $pi)}]
        # without load tracking: A stays at the top-gain value
        set qnt [expr {sqrt($atop / ($tau * $wA))}]
        set pknt [peaking_db $qnt]
        # load-array setting: A_k/A_top shared by two pairs, gain ~ RL
        set rlrel [expr {sqrt($A / $atop)}]
        # finite loop gain: 2RF A/(1+A); RF that restores Zt with A ~ RF
        set errfa [expr {20.0 * log10($A / (1.0 + $A))}]
        set a1 [expr {$q * $wn * $c}]
        set x [expr {($ztohm * $a1 + sqrt(pow($ztohm * $a1, 2) + 4.0 * $a1 * $ztohm)) / (2.0 * $a1)}]
        set rffa [expr {$x / 2.0}]
        set afa [expr {$a1 * $x}]
        # noise, eq. (2)
        set kt [expr {2.0 * $kB * $T / $rf}]
        set amp [expr {$vn * $vn * (1.0 + pow($w * 2.0 * $rf * $c, 2)) / pow(2.0 * $rf, 2)}]
        lappend rows [dict create code $code state [llength $rows] zt_db $zdb zt_ohm $ztohm \
            rf $rf two_rf [expr {2.0 * $rf}] A $A wA $wA fA [expr {$wA / (2.0 * $pi)}] \
            Q $qq bw $bw3 rl_rel $rlrel q_notrack $qnt peak_notrack $pknt \
            zt_err_finiteA $errfa rf_finiteA $rffa A_finiteA $afa \
            ktfloor [expr {sqrt($kt)}] ein [expr {sqrt($kt + $amp)}]]
    }
    return $rows
}

proc ::drtia::hand::run {o} {
    set p [dict create \
        cpd [dict get $o -cpd] cin [dict get $o -cin] zt [dict get $o -zt] \
        q [dict get $o -q] bw [dict get $o -bw] temp [dict get $o -temp] \
        vn [dict get $o -vn] f [dict get $o -f]]
    set rows [compute $p]
    if {[dict get $o -format] eq "csv"} {
        set keys {code state zt_db zt_ohm rf two_rf A wA fA Q bw rl_rel q_notrack peak_notrack zt_err_finiteA rf_finiteA A_finiteA ktfloor ein}
        puts [join $keys ,]
        foreach r $rows {
            set line {}
            foreach k $keys {
                set v [dict get $r $k]
                if {$k ne "code"} { set v [format %.6g $v] }
                lappend line $v
            }
            puts [join $line ,]
        }
        return 0
    }
    set n ::drtia::num::eng
    puts [format "drtia hand: Cpd=%s  Cin(amp)=%s  Q=%.3f  target BW=%s  T=%.1f C  vn(amp)=%s/rtHz  noise at %s" \
        [$n [dict get $p cpd] F] [$n [dict get $p cin] F] [dict get $p q] [$n [dict get $p bw] Hz] \
        [dict get $p temp] [$n [dict get $p vn] V] [$n [dict get $p f] Hz]]
    puts "eq. (1)-(3): RF = Zt/2, A = Q*wn*2RF*Cin, wA = wn/Q (Cin = Cpd + Cin(amp))"
    puts ""
    set fmt "%-5s %6s %7s %7s %7s %8s %6s %8s %8s %7s %7s %8s %8s %9s %9s"
    puts [format $fmt code "Zt" "Zt" "RF" "A" "fA" "Q" "BW" "RL/RLtop" "Q" "peak" "2RF" "RF" "2kT/RF" "EIN"]
    puts [format $fmt "" "dBOhm" "Ohm" "Ohm" "" "Hz" "" "-3dB" "tracking" "notrack" "notrack" "A/(1+A)" "finiteA" "A/rtHz" "A/rtHz"]
    foreach r $rows {
        dict with r {}
        puts [format $fmt $code [format %.1f $zt_db] [$n $zt_ohm] [$n $rf] [format %.2f $A] [$n $fA] \
            [format %.3f $Q] [$n $bw] [format %.3f $rl_rel] [format %.2f $q_notrack] \
            [format %.1fdB $peak_notrack] [format %+.2fdB $zt_err_finiteA] [$n $rf_finiteA] \
            [$n $ktfloor] [$n $ein]]
    }
    puts ""
    puts "RL/RLtop: load of each of the first two pairs, relative to the top-gain state (A ~ gm1 RL1 gm2 RL2)."
    puts "notrack: the same RF array with A held at the top-gain value (no load tracking)."
    puts "2RF A/(1+A): transimpedance error of eq. (1) for the finite A of that state;"
    puts "RF finiteA: the RF that restores Zt when A scales with RF (the design uses it)."
    return 0
}

::drtia::cli::command hand "hand analysis per gain state from eqs. (1)-(3) of the reference" {
    {-cpd    {num 1e-15 100e-12 F} 0.45p "photodiode capacitance, floating between INP and INM"}
    {-cin    {num 0 100e-12 F}     50f   "amplifier input capacitance added to Cpd (floating equivalent)"}
    {-zt     zt                    60:76:4 "transimpedance lo:hi:step in dBOhm (5 states)"}
    {-q      {num 0.3 2 ""}        0.707 "closed-loop quality factor to design for"}
    {-bw     {num 1e6 100e9 Hz}    300meg "target -3 dB bandwidth"}
    {-temp   {num -55 175 C}       27    "temperature for the kT floor (C)"}
    {-vn     {num 0 1e-6 V/rtHz}   1.5n  "amplifier differential input noise density assumed"}
    {-f      {num 1e3 100e9 Hz}    100meg "frequency for the noise estimate"}
    {-format {enum {table csv}}    table "output format"}
} ::drtia::hand::run
