# The receiver chain (phase 2): the blocks vga, driver and rx, their codes,
# tables, benches, the -block option and the CI form of their checks (typ,
# slow, fast, short); their planted faults are tests/faults/ (tests/faults.test).
source [file join [file dirname [info script]] common.tcl]
package require drtia

set jobs [expr {[info exists ::env(DRTIA_JOBS)] ? $::env(DRTIA_JOBS) : 2}]

# --- bad input: one line on stderr, exit 2 ---
foreach {id argv} {
    block-sim     {sim ac -block nosuch}
    block-check   {check -block nosuch}
    block-miss    {sim ac -block}
    bench-block   {sim psrr -block vga}
    bench-drv     {sim ac -block driver}
    vga-code      {sim ac -block vga -code 0101}
    vga-code4     {sim ac -block vga -code 1111}
    rx-code       {sim ac -block rx -code 1111}
    rx-pair       {sim ac -block rx -code 0001:000001}
    drv-code      {sim op -block driver -code 0000}
    vga-bias      {sim op -block vga -bias ideal}
    rx-view       {check -block vga -view core-rc}
    rx-bias       {check -block rx -bias ideal}
    rx-rows       {check -block rx -rows step}
    mc-block      {mc -block vga}
    mc-rx-view    {mc -block rx -view rc}
    mc-rx-bias    {mc -block rx -bias ideal}
} {
    test rx-bad-$id "bad input '$argv' exits 2 with one line" -body {
        usage_error_ok [drtia {*}$argv]
    } -result 1
}

test rx-help {drtia sim, check and mc -help show -block and its values} -body {
    set ok {}
    foreach c {sim check mc} {
        lassign [drtia $c -help] st out
        lappend ok [expr {$st == 0 && [string match "*-block*" $out] && [string match "*rx*" $out]}]
    }
    lassign [drtia help] st out
    lappend ok [string match "*vga*driver*rx*" $out]
} -result {1 1 1 1}

# --- codes, decks, run ids ---
test rx-codes {VGA codes are 7 thermometer states; the chain has the AGC's 11 pairs, core first} -body {
    set v [::drtia::block::codes vga]
    set r [::drtia::block::codes rx]
    list [llength $v] [lindex $v 0] [lindex $v end] [llength $r] [lindex $r 0] [lindex $r 4] [lindex $r 5] [lindex $r end] \
        [::drtia::block::codes driver]
} -result {7 000000 111111 11 0000:000000 1111:000000 1111:000001 1111:111111 fixed}

test rx-code-subs {a pair drives the core bits B1..B4 and the VGA bits G1..G6 (bit 1 rightmost)} -body {
    set s [::drtia::bench::code_subs 0011:000111 1.8]
    list [dict get $s @B1@] [dict get $s @B3@] [dict get $s @G3@] [dict get $s @G4@] [dict get $s @CODE@]
} -result {1.8 0 1.8 0 0011:000111}

test rx-runid {the run id leads with the block; the same bench of two blocks never shares files} -body {
    set o [::drtia::bench::defaults]
    set a [::drtia::bench::runid ac $o]
    dict set o block vga
    set b [::drtia::bench::runid vga_ac $o]
    dict set o block rx
    set c [::drtia::bench::runid rx_ac $o [list 1111:111111]]
    list [string match core_ac_all_* $a] [string match vga_ac_all_* $b] [string match rx_ac_1111:111111_* $c]
} -result {1 1 1}

test rx-derive {VGA steps and gain error from the gains at 100 MHz, in code order} -body {
    set rows {}
    foreach c [::drtia::block::codes vga] g {0.1 4.1 8.0 12.3 16.0 20.0 24.2} {
        lappend rows [dict create figure gain value $g unit dB code $c]
    }
    set out {}
    foreach r [::drtia::bench::derive vga_ac $rows] {
        if {[dict get $r figure] eq "step_err"} { lappend out [dict get $r code] [expr {round([dict get $r value] * 10) / 10.0}] }
    }
    set out
} -result {000001 0.0 000011 -0.1 000111 0.3 001111 -0.3 011111 0.0 111111 0.2}

test rx-derive-noise {ein_agc refers each pair's noise to the weakest signal} -body {
    set rows {}
    foreach c [::drtia::block::codes rx] { lappend rows [dict create figure ein100 value 1e-10 unit A/rtHz code $c] }
    set agc {}
    foreach r [::drtia::bench::derive rx_noise $rows] {
        if {[dict get $r figure] eq "ein_agc"} { lappend agc [format %.3g [dict get $r value]] }
    }
    list [lindex $agc 0] [lindex $agc end]
} -result {1e-12 1e-10}

test rx-decks {every block bench's deck expands (codes, snippets) and names no unset field} -body {
    need PDK_ROOT
    set bad {}
    set nl [::drtia::netlist::write drtia]
    foreach b {vga driver rx} {
        foreach s [::drtia::block::benches $b] {
            set name [::drtia::block::bench $b $s]
            set o [dict merge [::drtia::bench::defaults] [dict create block $b short 1]]
            set d [::drtia::bench::deck $name $o [::drtia::block::codes $b] $nl /tmp/x]
            if {[regexp {@[A-Z0-9]+@} $d m]} { lappend bad "$name: $m" }
            if {![string match "* drtia_$b\n*" $d]} { lappend bad "$name: no drtia_$b instance" }
        }
    }
    set bad
} -result {}

# --- tables ---
test rx-tables {the phase-2 tables parse, ids are unique over all blocks, every row has a reason and a bench of its block} -body {
    set ids {}
    set bad {}
    foreach b {vga driver rx} {
        set rows [::drtia::spec::rows $b]
        if {[llength $rows] < 10} { lappend bad "$b: [llength $rows] rows" }
        foreach r $rows {
            lappend ids [dict get $r id]
            if {[string length [dict get $r reason]] < 20} { lappend bad "[dict get $r id]: no reason" }
            if {[::drtia::block::of_bench [dict get $r bench]] ne $b} { lappend bad "[dict get $r id]: bench [dict get $r bench]" }
            if {![string match "*typ*" [dict get $r points]]} { lappend bad "[dict get $r id]: not at typ" }
        }
    }
    set all [::drtia::spec::all_ids]
    list $bad [expr {[llength $all] == [llength [lsort -unique $all]]}]
} -result {{} 1}

test rx-matrix-rows {every phase-2 row is held over the sign-off matrix; the chain's Monte Carlo judges its steps, gain, output offset and bias mirrors} -body {
    set notmatrix {}
    foreach b {vga driver rx} {
        foreach r [::drtia::spec::rows $b] {
            if {"matrix" ni [dict get $r points]} { lappend notmatrix [dict get $r id] }
        }
    }
    set ::drtia::spec::block rx
    set mc [lmap r [::drtia::mc::judged_rows] {dict get $r id}]
    set ::drtia::spec::block core
    list $notmatrix $mc
} -result {{} {rx_step rx_zt_err rx_vos20 rx_ib_core rx_ib_vga rx_ib_drv}}

test rx-mc-runid {the chain's Monte Carlo runs the rx_mc bench in its own run folder; its samples are drtia sim mc -block rx} -body {
    set o [dict create -block rx -n 40 -seed 7 -corner ss -vdd 1.62 -temp 27 -view sch -cpd 0.45e-12 -bias cg -short 1]
    set d [::drtia::mc::rundir $o]
    set c [::drtia::mc::sample_cmd $o 3]
    dict set o -block core
    list [string match rx_n40_s7_* [file tail $d]] [file tail [::drtia::mc::rundir $o]] [lrange $c 2 3] [lrange $c end-1 end] \
        [::drtia::block::bench rx mc]
} -result {1 n40_s7_ss_v1.62_t27_sch_cpd4.5e-13_cg_short {sim mc} {-block rx} rx_mc}

test rx-rows-asked {the rows the issue asks for are there: steps, bandwidth, flatness, swing, S22, IM3, noise, current, offset} -body {
    set want {vga_step vga_gain_err vga_bw vga_flat vga_im3 vga_vsw_1db vga_vsw_im3 vga_en100 vga_idd vga_vos20
        drv_s22 drv_s21 drv_im3 drv_vsw_1db drv_vsw_im3 drv_idd
        rx_step rx_bw rx_flat rx_s22 rx_im3 rx_vsw_1db rx_ein100 rx_ein_rise rx_idd rx_vos20 rx_ib_core}
    set all [::drtia::spec::all_ids]
    lmap id $want { if {$id in $all} continue; set id }
} -result {}

# --- the circuit: kit devices only ---
test rx-spice-devices {spice/ has no ideal element: every instance is a kit device or a drtia subcircuit} -body {
    set bad {}
    foreach f [glob -directory [file join $::root spice] *.spice] {
        foreach l [split [::drtia::readfile $f] \n] {
            set l [string trim $l]
            if {$l eq "" || [string match {[*.+]*} $l]} continue
            if {![regexp -nocase {^X\S+\s.*\s(sky130_fd_pr__(nfet_01v8|pfet_01v8|res_high_po\S*|cap_mim_m3_1|diode_pw2nd_05v5|diode_pd2nw_05v5)|drtia_\w+)(\s|$)} $l]} {
                lappend bad "[file tail $f]: $l"
            }
        }
    }
    set bad
} -result {}

test rx-netlist {the assembly holds the new subcircuits; drtia_rx has the photodiode, 50 Ohm outputs, both codes and the supply as ports} -body {
    list [::drtia::netlist::ports drtia_rx] [expr {"rx_bias.spice" in $::drtia::netlist::files}]
} -result {{VDD VSS INP INM OUTP OUTM B1 B2 B3 B4 G1 G2 G3 G4 G5 G6} 1}

test rx-bias-contains-core-reference {the shared bias instantiates drtia_bias itself} -body {
    regexp -line {^X\S+\s+VDD\s+VSS\s+\S+\s+drtia_bias\s*$} [::drtia::readfile [file join $::root spice rx_bias.spice]]
} -result 1

# --- the CI form: every phase-2 row at typ, slow, fast (short) ---
foreach {blk nrows} {vga 45 driver 33 rx 60} {
    test rx-check-$blk "drtia check -block $blk -short holds every row at typ, slow, fast" -body {
        need ngspice PDK_ROOT
        lassign [drtia check -block $blk -short -j $jobs] st out err
        set fails [regexp -all -line {\sFAIL(\s|$)} $out]
        set rows [regexp -all -line {^\S+\s+(typ|slow|fast)\s} $out]
        if {$st != 0 || $fails} { puts $out; puts $err }
        list $st $fails [expr {$rows >= $nrows}]
    } -result {0 0 1}
}

# the chain's Monte Carlo, CI's short form: 40 samples at 1.62 V, SS
# (about 2 minutes on 2 cores: 126 to 134 s measured)
test rx-mc-40 {40 fixed-seed samples of the chain at 1.62 V, SS: all pass its steps, gain, output offset and bias mirrors} -body {
    need ngspice PDK_ROOT
    lassign [drtia mc -block rx -n 40 -seed 7 -vdd 1.62 -corner ss -short -j $jobs] st out err
    puts $out
    list $st [regexp {yield 40/40} $out] [regexp {lower bound 92\.\d %} $out] [regexp -line {^rx_vos20\s} $out]
} -result {0 1 1 1}

cleanupTests
