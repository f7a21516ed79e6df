# The receiver top drtia_rx laid out (issue 13): the plain-Tcl parts on
# their own, then the Magic/Netgen/KLayout flow on the real layout
# (drtia layout|drc|lvs|pex -block rx); its planted faults are tests/faults/
# (tests/faults.test).
# Wall time measured on one core: see the last line of the flow test.
source [file join [file dirname [info script]] common.tcl]
package require drtia
foreach f {spice geom route floorplan devices plan_rx conn check} {
    source [file join $::root layout $f.tcl]
}
set ::jobs [expr {[info exists ::env(DRTIA_JOBS)] ? $::env(DRTIA_JOBS) : 2}]

# ---- plain Tcl --------------------------------------------------------------
test rxlayout-plan-1 {every device of drtia_rx but the core's is in exactly one row of the plan} -body {
    set subs [::lay::sp::parse [::drtia::netlist::text]]
    set names [lmap d [::lay::sp::flatten $subs drtia_rx] {
        expr {[string match XCORE/* [dict get $d name]] ? [continue] : [dict get $d name]}
    }]
    set planned [::lay::fp::rx::devices]
    list [llength $names] [llength [lsort -unique $planned]] [llength $planned] \
        [lmap n $names { expr {$n in $planned ? [continue] : $n} }]
} -match regexp -result {^(\d+) \1 \1 \{\}$}

test rxlayout-gen-mim {a MiM cap: plates, bars of its two nets, keep-outs around it} -body {
    set b [::lay::mimcap [dict create w 2000 l 2000 name XC nets {c1 top c2 bot}]]
    list [lsort [lmap t [dict get $b terms] {lindex $t 0}]] \
        [llength [lsearch -all -index 0 [dict get $b shapes] mimcap]] \
        [lsort -unique [lmap k [dict get $b keep] {lindex $k 0}]] \
        [lindex [dict get $b marks] 0 0]
} -result {{bot top} 1 {metal3 metal4} cap}

test rxlayout-gen-diode {a diode row: w x l from the schematic's area and perimeter; a shape off the grid is refused} -body {
    set ::lay::fp::devs [dict create XD [dict create name XD model sky130_fd_pr__diode_pw2nd_05v5 \
        pins {a VSS c P} params {area 10 perim 22}] XE [dict create name XE model sky130_fd_pr__diode_pw2nd_05v5 \
        pins {a VSS c P} params {area 10 perim 21.99}]]
    set b [::lay::fp::row_diodes [dict create name d type n devices XD]]
    set m [lsearch -inline -index 0 [dict get $b marks] diode]
    list [dict get [lindex $m 6] w] [dict get [lindex $m 6] l] \
        [catch {::lay::fp::row_diodes [dict create name d type n devices XE]}]
} -result {2000 200 1}

test rxlayout-route-keep {the router keeps its risers and tracks off a keep-out} -body {
    set ::lay::rt::keep {{metal3 0 0 1000 1000 ""} {metal4 0 0 1000 1000 ""}}
    ::lay::rt::reset
    ::lay::rt::preload
    set ::lay::rt::keep {}
    list [::lay::rt::col_free 500 -2000 2000 n] [::lay::rt::col_free 1200 -2000 2000 n] \
        [::lay::rt::slot_free 3 -500 500 n] [::lay::rt::slot_free 3 1100 1500 n] [::lay::rt::slot_free 9 -500 500 n]
} -result {0 1 0 1 1}

test rxlayout-diode-units {Magic's diode area and perimeter rewritten to the schematic's units} -body {
    ::drtia::layout::fix_diodes "X2 VSS OUTP sky130_fd_pr__diode_pw2nd_05v5 perim=8.2e+07 area=4e+13\nX3 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15"
} -result "X2 VSS OUTP sky130_fd_pr__diode_pw2nd_05v5 perim=82 area=40\nX3 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15"

test rxlayout-chk-iso {isolated p-well check: fingers of gate g on net s must have s for body; one on the substrate (body VSS) fails} -body {
    set good {{sky130_fd_pr__nfet_01v8 XVGA.o1m {VDD XVGA.o1m VDD}} {sky130_fd_pr__nfet_01v8 VSS {XVGA.ap XVGA.o1m XVGA.t1}}}
    set bad [concat $good {{sky130_fd_pr__nfet_01v8 VSS {VDD VDD XVGA.o1m}}}]
    list [lindex [::lay::chk::iso_body $good VDD XVGA.o1m A] 1] [lindex [::lay::chk::iso_body $bad VDD XVGA.o1m A] 1] \
        [lindex [::lay::chk::iso_body $good VDD XVGA.o1p B] 1]
} -result {1 0 0}

test rxlayout-merge-fingers {pex merge_fingers: fingers of one device with leaf terminals become one instance (m = count), their leaf resistors and capacitors on its new nodes; a finger whose terminal is not a leaf keeps its own line} -body {
    set t [join {
        {X1 a.t1 g.t1 VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.15}
        {X2 VSS g.t2 a.t2 VSS sky130_fd_pr__nfet_01v8 ad=3 pd=8 as=1 ps=4 w=5 l=0.15}
        {X3 b.t1 g.t3 VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15}
        {X4 b.t2 g.t4 VSS VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.15}
        {R1 a a.n0 0.1} {R2 a.n0 a.t1 4} {R3 a.n1 a.t2 4} {R4 a.n0 a.n1 0.2}
        {R5 g g.t1 100} {R6 g g.t2 100} {R7 g g.t3 100} {R8 g g.t4 100}
        {R9 b b.t1 4} {R10 b.t1 b.n0 1} {R11 b.n0 b.t2 4}
        {C1 a.t1 VSS 1f} {C2 a.t2 VSS 2f}} \n]
    lassign [::drtia::pex::merge_fingers $t] out st
    set lines [split $out \n]
    list $st [lsearch -inline -glob $lines X1*] [llength [lsearch -all -glob $lines X2*]] \
        [lsearch -inline -glob $lines R2*] [lsearch -inline -glob $lines R3*] [lsearch -inline -glob $lines C2*] \
        [llength [lsearch -all -glob $lines {X[34] *}]]
} -result {{2 1} {X1 VSS g.t5 a.t3 VSS sky130_fd_pr__nfet_01v8 ad=2.5 pd=7 as=1 ps=4 w=5 l=0.15 m=2} 0 {R2 a.n0 a.t3 4} {R3 a.n1 a.t3 4} {C2 a.t3 VSS 2f} 2}

test rxlayout-gen-pair-centre {a pair of three units a side (ABBdAAB): a dummy of a unit's size in the middle, both centroids on the axis} -body {
    set mk {{n} {dict create name $n model sky130_fd_pr__nfet_01v8 pins [dict create d D$n g G$n s T b VSS] params {w 24 l 0.18 nf 3}}}
    set b [::lay::pair [dict create a [apply $mk A] b [apply $mk B] pattern ABBdAAB type n dummy_nf 2 vdd VSS name p gstep 1]]
    set xs [dict create A {} B {}]
    foreach m [dict get $b marks] {
        if {[lindex $m 0] ne "mos"} { continue }
        dict lappend xs [string index [lindex $m 1] 0] [expr {([lindex $m 2] + [lindex $m 4]) / 2.0}]
    }
    set ca [expr {[::tcl::mathop::+ {*}[dict get $xs A]] / 3.0}]
    set cb [expr {[::tcl::mathop::+ {*}[dict get $xs B]] / 3.0}]
    set dummies [llength [lsearch -all -index 0 [dict get $b marks] dummy]]
    list [llength [dict get $xs A]] [llength [dict get $xs B]] $dummies [expr {abs($ca - $cb) < 1}]
} -result {3 3 3 1}

# ---- the real flow --------------------------------------------------------
test rxlayout-flow-1 {drtia layout|drc|lvs|pex -block rx: DRC clean on every deck, LVS clean and units equal, R+C written} -body {
    need magic netgen klayout PDK_ROOT
    set r {}
    set t0 [clock seconds]
    foreach c {layout drc lvs pex} {
        lassign [drtia $c -block rx] st out err
        lappend r $st
        set ::flow($c) $out
    }
    foreach v {c rc} {
        set pex [::drtia::readfile [file join [::drtia::build_dir pex] drtia_rx_$v.spice]]
        lappend r [regexp -line {^\.subckt drtia_rx VDD VSS INP INM OUTP OUTM B1 B2 B3 B4 G1 G2 G3 G4 G5 G6$} $pex]
    }
    lappend r [regexp {Magic drc\(full\): 0 errors} $::flow(drc)] [regexp {KLayout [^
]*floating_met[^
]*: 0 errors} $::flow(drc)]
    lappend r [regexp {Magic antennacheck: 0 errors} $::flow(drc)] [regexp {layout check 0 failed} $::flow(drc)]
    lappend r [regexp {lvs: PASS} $::flow(lvs)] [regexp {units [^
]*: all equal} $::flow(lvs)]
    puts "rxlayout-flow-1: [expr {[clock seconds] - $t0}] s"
    set r
} -result {0 0 0 0 1 1 1 1 1 1 1 1}

test rxlayout-devmap {the op bench's devices on the extracted receiver: every finger of each found by its model, length and nets (drain currents and headroom of the rx_op rows); one finger missing from the netlist is an error that names the device} -body {
    need magic
    set p [file join [::drtia::build_dir pex] drtia_rx_rc.spice]
    set m [::drtia::block::devmap rc $p {x1.xdrv.xca x1.xbias.xn0 x1.xvga.xt1}]
    set r [list [lindex [dict get $m x1.xdrv.xca] 0] [expr {[llength [lindex [dict get $m x1.xdrv.xca] 1]] > 0}]]
    # the netlist less one of XCA's fingers (or its merged instance)
    set i [string range [lindex [dict get $m x1.xdrv.xca] 1 0] 3 end]
    set bad [file join [::tcltest::temporaryDirectory] drtia_rx_rc_bad.spice]
    set out {}
    foreach l [split [::drtia::readfile $p] \n] {
        if {[string equal -nocase [lindex $l 0] $i]} {
            if {[regexp {(.*\s)m=([0-9]+)$} $l -> head n]} { lappend out "${head}m=[expr {$n - 1}]" }
            continue
        }
        lappend out $l
    }
    ::drtia::writefile $bad [join $out \n]
    lappend r [catch {::drtia::block::devmap rc $bad {x1.xdrv.xca}} msg] [string match "device x1.xdrv.xca: 39 extracted fingers*" $msg]
    file delete $bad
    set r
} -result {nfet 1 1 1}

test rxlayout-rc-once {the receiver's R+C netlist counts every capacitance once: total C equals the C-only total, and with every R at 1 mOhm (each device's fingers merged as in rc) the ac bench at typ reproduces the C-only view (zt and peak within 0.01 dB, bandwidth 0.5 %, as the core's rc-counted-once; S22 printed: at -26 dB it moves 0.1 dB with the operating point's solver tolerance); with the real R it does not} -body {
    need magic ngspice PDK_ROOT
    set ::drtia::layout::block rx
    set total {apply {{p} {
        set s 0.0
        foreach l [split [::drtia::readfile $p] \n] { if {[regexp {^[Cc]\S*\s+\S+\s+\S+\s+(\S+)} $l -> v]} { set s [expr {$s + [::drtia::num::parse $v]}] } }
        return $s
    }}}
    set cc [{*}$total [::drtia::pex::path c]]
    set crc [{*}$total [::drtia::pex::path rc]]
    set r [list [expr {abs($crc / $cc - 1.0) <= 1e-3}]]
    set f [file join [::drtia::build_dir pex] drtia_rx_rc1m.spice]
    ::drtia::writefile $f [lindex [::drtia::pex::rc_text [::drtia::layout::dir] 1e-3] 0]
    set codes {0000:000000 1111:000000 1111:111111}
    set o [dict create short 1 block rx]
    set figs {apply {{rows} { set d [dict create]; foreach x $rows { dict set d [dict get $x figure],[dict get $x code] [dict get $x value] }; return $d }}}
    set c  [{*}$figs [lindex [::drtia::bench::run rx_ac [dict merge $o {view c}] $codes] 0]]
    set rc [{*}$figs [lindex [::drtia::bench::run rx_ac [dict merge $o {view rc}] $codes] 0]]
    set r1 [{*}$figs [lindex [::drtia::bench::run rx_ac [dict merge $o [list view rc tag r1m netlist $f]] $codes] 0]]
    set diff {apply {{a b codes} {
        set dz 0.0; set dp 0.0; set db 0.0; set ds 0.0
        foreach k $codes {
            set dz [expr {max($dz, abs([dict get $a zt,$k] - [dict get $b zt,$k]))}]
            set dp [expr {max($dp, abs([dict get $a peak,$k] - [dict get $b peak,$k]))}]
            set db [expr {max($db, abs([dict get $a bw,$k] / [dict get $b bw,$k] - 1.0))}]
            set ds [expr {max($ds, abs([dict get $a s22,$k] - [dict get $b s22,$k]))}]
        }
        list $dz $dp $db $ds
    }}}
    lassign [{*}$diff $r1 $c $codes] dz dp db ds
    puts [format "rxlayout-rc-once: total C %.2f fF (rc) / %.2f fF (c); 1 mOhm against c: zt %.4f dB, peak %.4f dB, bw %.3f %%, s22 %.4f dB" \
        [expr {$crc * 1e15}] [expr {$cc * 1e15}] $dz $dp [expr {100 * $db}] $ds]
    lappend r [expr {$dz <= 0.01 && $dp <= 0.01 && $db <= 0.005}]
    lassign [{*}$diff $rc $c $codes] dz dp db ds
    puts [format "rxlayout-rc-once: real R against c: zt %.3f dB, peak %.3f dB, bw %.2f %%, s22 %.2f dB" $dz $dp [expr {100 * $db}] $ds]
    lappend r [expr {$dz > 0.05 || $ds > 0.5}]
} -cleanup {
    set ::drtia::layout::block core
} -result {1 1 1}

test rxlayout-check-rc {drtia check -block rx -view rc -short holds the receiver's table on its own R+C extraction at typ, slow and fast: exit 0, no FAIL; the misses it accepts are the rows spec/unmet.md lists for the rc view at those points (UNMET only while no worse than listed), which it prints; the report row rx_ovs, a transient bench of its own with no limit, aside (drtia check -block rx -view rc prints it)} -body {
    need ngspice magic PDK_ROOT
    set rows [lmap r [::drtia::spec::rows rx] { expr {[dict get $r id] eq "rx_ovs" ? [continue] : [dict get $r id]} }]
    lassign [drtia check -block rx -view rc -short -rows [join $rows ,] -j $::jobs] st out
    set fails [regexp -all -line {\sFAIL(\s|$)} $out]
    foreach l [split $out \n] {
        if {[regexp {\sUNMET(\s|$)} $l]} { puts "rxlayout-check-rc: on spec/unmet.md: $l" }
    }
    if {$st || $fails} { puts $out }
    list $st $fails [regexp {(\d+) rows, 0 FAIL, } $out]
} -result {0 0 1}

test rxlayout-lef {views/drtia_rx.lef is what Magic writes from the layout now, and it places and routes in OpenROAD with no detailed-routing violation} -body {
    need magic openroad PDK_ROOT
    set ::drtia::layout::block rx
    set dir [::drtia::layout::dir]
    if {![file exists [file join $dir drtia_rx.mag]]} {
        lassign [drtia layout -block rx] st
        if {$st} { error "drtia layout -block rx failed" }
    }
    set fresh [file join [::tcltest::temporaryDirectory] fresh_rx.lef]
    ::drtia::views::lef $fresh
    set same [expr {[::drtia::readfile $fresh] eq [::drtia::readfile [file join $::root views drtia_rx.lef]]}]
    set t0 [clock milliseconds]
    set r [::drtia::views::lef_route [file join $::root views drtia_rx.lef] [file join [::tcltest::temporaryDirectory] openroad_rx]]
    puts [format "rxlayout-lef: %d signal nets, violations %s, %.1f s" [llength [dict get $r pins]] [dict get $r violations] \
        [expr {([clock milliseconds] - $t0) / 1000.0}]]
    set ::drtia::layout::block core
    list $same [dict get $r violations] [dict get $r unrouted] [dict get $r power] [lsort [dict get $r pins]]
} -cleanup {
    set ::drtia::layout::block core
    file delete -force [file join [::tcltest::temporaryDirectory] openroad_rx] [file join [::tcltest::temporaryDirectory] fresh_rx.lef]
} -result {1 0 {} {VDD OK VSS OK} {B1 B2 B3 B4 G1 G2 G3 G4 G5 G6 INM INP OUTM OUTP}}

cleanupTests
