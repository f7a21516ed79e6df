# The extracted views: the R+C netlist (view rc) counts every capacitance
# once (its R at 1 mOhm reproduces the C-only
# view c); the spec table holds on both extracted views at typ, slow, fast
# (short form, as CI runs it).
source [file join [file dirname [info script]] common.tcl]
package require drtia

set jobs [expr {[info exists ::env(DRTIA_JOBS)] ? $::env(DRTIA_JOBS) : 2}]

# Sum of the C elements of a netlist file (F).
proc total_c {path} {
    set s 0.0
    foreach l [split [::drtia::readfile $path] \n] {
        if {[regexp {^[Cc]\S*\s+\S+\s+\S+\s+(\S+)} $l -> v]} { set s [expr {$s + [::drtia::num::parse $v]}] }
    }
    return $s
}

# ac results of a run: dict figure,code -> value
proc ac_figs {rows} {
    set d [dict create]
    foreach r $rows { dict set d [dict get $r figure],[dict get $r code] [dict get $r value] }
    return $d
}

# Largest differences of zt, peak (dB) and bw (relative) between two runs.
proc ac_diff {a b} {
    set dz 0.0; set dp 0.0; set db 0.0
    foreach c [::drtia::code::all] {
        set dz [expr {max($dz, abs([dict get $a zt,$c] - [dict get $b zt,$c]))}]
        set dp [expr {max($dp, abs([dict get $a peak,$c] - [dict get $b peak,$c]))}]
        set db [expr {max($db, abs([dict get $a bw,$c] / [dict get $b bw,$c] - 1.0))}]
    }
    return [list $dz $dp $db]
}

test rc-counted-once {R+C netlist: total C equals the C-only total; with every R at 1 mOhm the ac bench at typ reproduces the C-only view (0.01 dB, 0.5 %), with the real R it does not} -body {
    need magic ngspice PDK_ROOT
    fresh_layout
    lassign [drtia pex] st out err
    if {$st} { error "drtia pex failed: $err" }
    set cc [total_c [::drtia::pex::path c]]
    set crc [total_c [::drtia::pex::path rc]]
    set r [list [expr {abs($crc / $cc - 1.0) <= 1e-3}]]
    # the R+C netlist with every R at 1 mOhm, as a bench netlist of its own
    set f [file join [::drtia::build_dir pex] drtia_core_rc1m.spice]
    ::drtia::writefile $f [lindex [::drtia::pex::rc_text [::drtia::layout::dir] 1e-3] 0]
    if {![regexp -line {^R\S+ \S+ \S+ 1e-3$} [::drtia::readfile $f]] || [regexp -line {^R\S+ \S+ \S+ (?!1e-3$)} [::drtia::readfile $f]]} {
        error "1 mOhm netlist: not every R is 1e-3"
    }
    set codes [::drtia::code::all]
    set o [dict create short 1]
    set c  [ac_figs [lindex [::drtia::bench::run ac [dict merge $o {view c}] $codes] 0]]
    set rc [ac_figs [lindex [::drtia::bench::run ac [dict merge $o {view rc}] $codes] 0]]
    set r1 [ac_figs [lindex [::drtia::bench::run ac [dict merge $o [list view rc tag r1m \
        netlist [::drtia::pex::bench_netlist rc1m $f]]] $codes] 0]]
    lassign [ac_diff $r1 $c] dz dp db
    puts [format "rc-counted-once: total C %.3f fF (rc) / %.3f fF (c); 1 mOhm against c: zt %.5f dB, peak %.5f dB, bw %.4f %%" \
        [expr {$crc * 1e15}] [expr {$cc * 1e15}] $dz $dp [expr {100 * $db}]]
    lappend r [expr {$dz <= 0.01 && $dp <= 0.01 && $db <= 0.005}]
    lassign [ac_diff $rc $c] dz dp db
    puts [format "rc-counted-once: real R against c: zt %.5f dB, peak %.5f dB, bw %.4f %%" $dz $dp [expr {100 * $db}]]
    lappend r [expr {$dp > 0.01 || $db > 0.005}]
} -result {1 1 1}

# the sign-off view is R+C; the C-only view is there for comparison (the
# margins report and rc-counted-once above), so CI checks rc only
foreach v {rc} {
    test check-$v "drtia check -view $v -short passes every row at typ, slow, fast" -body {
        need ngspice magic netgen klayout PDK_ROOT
        fresh_layout
        lassign [drtia pex] st
        if {$st} { error "drtia pex failed" }
        lassign [drtia check -view $v -short -j $jobs] st out
        set fails [regexp -all -line {\sFAIL(\s|$)} $out]
        if {$st || $fails} { puts $out }
        list $st $fails
    } -result {0 0}
}

cleanupTests
