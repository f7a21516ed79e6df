# The receiver's level plan (docs/hand-analysis-rx.md, sec. 1 and 8) as
# numbers: the photocurrent of the strongest signal, the 20 dB optical
# (40 dB photocurrent) range, the AGC's 4 dB steps over the 11 code pairs,
# and the average (DC) photocurrent that goes with a signal level. The EVM
# (evm.tcl) and the DC-photocurrent sweeps (sweep.tcl) read them here.
namespace eval ::drtia::levels {
    # rms photocurrent of the strongest signal: the plan's two tones of
    # 75 uA peak (300 uApp envelope) have an rms of one tone's peak
    variable irms_max 75e-6
    # optical range (dB); the photocurrent follows the optical power, so
    # the signal's photocurrent spans twice as many dB
    variable optical_db 20.0
    # one AGC step (dB of photocurrent)
    variable step_db 4.0
    # average photocurrent at the strongest signal (sec. 8): the article's
    # optical set-up, 5 mW laser less its 10 dB attenuator at 0.85 A/W
    variable idc_max 425e-6
}

# The AGC's pair index for a signal dB_BELOW dB of photocurrent under the
# strongest (0 = strongest): it holds the output in a 4 dB window under the
# window's top, so the level (-4(k+1), -4k] dB runs at pair k (0 .. 10).
proc ::drtia::levels::pair {db_below} {
    variable step_db
    set n [llength [::drtia::block::rx_codes]]
    set k [expr {int(floor($db_below / $step_db + 1e-9))}]
    return [expr {max(0, min($n - 1, $k))}]
}

# The AGC's code pair CORE:VGA for an optical level OPT dB under the strongest.
proc ::drtia::levels::code_optical {opt} {
    return [lindex [::drtia::block::rx_codes] [pair [expr {2.0 * $opt}]]]
}

# rms signal photocurrent at an optical level OPT dB under the strongest.
proc ::drtia::levels::irms_optical {opt} {
    variable irms_max
    return [expr {$irms_max * pow(10.0, -$opt / 10.0)}]
}

# Average photocurrent at an optical level OPT dB under the strongest.
proc ::drtia::levels::idc_optical {opt} {
    variable idc_max
    return [expr {$idc_max * pow(10.0, -$opt / 10.0)}]
}

# Optical level (dB under the strongest) of an average photocurrent; no DC
# photocurrent is the weakest end of the range.
proc ::drtia::levels::optical_of_idc {idc} {
    variable idc_max
    variable optical_db
    if {$idc <= 0} { return $optical_db }
    return [expr {10.0 * log10($idc_max / $idc)}]
}

# The AGC's code for an average photocurrent IDC on block b (rx: the pair;
# core: its half of the pair, the core's code).
proc ::drtia::levels::agc_code {b idc} {
    set opt [optical_of_idc $idc]
    set c [code_optical [expr {max(0.0, $opt)}]]
    if {$b eq "core"} { return [lindex [split $c :] 0] }
    if {$b ne "rx"} { ::drtia::usage_error "-code agc applies to the blocks core and rx" }
    return $c
}
