# drtia layout, drc, lvs, pex: the parts in plain Tcl on fixtures (always),
# the Magic/Netgen/KLayout flow on the real layout when the tools are there.
source [file join [file dirname [info script]] common.tcl]
package require drtia
set cases [file join $::root tests cases]
foreach f {spice geom route floorplan devices conn check} {
    source [file join $::root layout $f.tcl]
}


# ---- netlist reading ------------------------------------------------------
test layout-sp-1 {flatten: hierarchical names, port mapping, sizes as written} -body {
    set subs [::lay::sp::parse [::drtia::readfile [file join $cases layout_array.spice]]]
    set devs [::lay::sp::flatten $subs top]
    set d [dict get [::lay::sp::index $devs] XB/XS1]
    list [llength $devs] [dict get $d pins] [dict get $d params w] [dict get $d params nf] \
        [dict get [dict get [::lay::sp::index $devs] XA/XU1_0] pins]
} -result {21 {d XB/n1 g s s in b vss} 10 2 {p in n XA/m2 b vss}}

test layout-sp-2 {array structure from connectivity: strings, ends, dummies, switches} -body {
    set devs [::lay::sp::flatten [::lay::sp::parse [::drtia::readfile [file join $cases layout_array.spice]]] top]
    set st [::lay::sp::array_structure $devs XA]
    list [dict get $st dummies] [llength [dict get $st strings]] \
        [lmap s [dict get $st strings] {llength $s}] [dict get $st starts] [dict get $st ends] \
        [dict get $st switches] [dict get $st unit]
} -result {{XA/XDUM0 XA/XDUM1} 3 {3 2 2} {in in in} {out XA/n1 XA/n1} XA/XS1 {sky130_fd_pr__res_high_po_1p41 2.0}}

test layout-sp-3 {sizes off the 5 nm grid are refused} -body {
    list [::lay::sp::iu 0.15] [::lay::sp::iu 6.25] [catch {::lay::sp::iu 0.1234}]
} -result {30 1250 1}

# ---- generator: the routed drtia_core is connected as the schematic says --
test layout-gen-1 {every terminal bar of every net is joined, no two nets touch} -body {
    set subs [::lay::sp::parse [::drtia::netlist::text]]
    set devs [::lay::sp::flatten $subs drtia_core]
    set top [::lay::fp::build $devs [dict get $subs drtia_core ports]]
    set shapes [dict get $top shapes]
    foreach i [dict get $top insts] {
        lassign $i cell x y m
        foreach s [dict get $::lay::cells $cell shapes] {
            lappend shapes [list [lindex $s 0] {*}[::lay::xf_rect [lrange $s 1 4] $x $y $m]]
        }
    }
    set ::gen_shapes $shapes
    set ::gen_top $top
    list [dict get $top routing failed] [::lay::conn::check $shapes [dict get $top terms]]
} -result {{} {}}

test layout-gen-2 {the connectivity check sees a planted short (metal4 across two tracks)} -body {
    set tr [dict get $::gen_top routing tracks]
    # first two tracks of different nets in neighbouring slots, overlapping in x
    set bridge ""
    foreach t $tr {
        lassign $t n1 k1 a1 b1
        foreach u $tr {
            lassign $u n2 k2 a2 b2
            if {$n1 ne $n2 && $k2 == $k1 + 1 && min($b1,$b2) - max($a1,$a2) > 200 && $bridge eq ""} {
                set x [expr {(max($a1,$a2) + min($b1,$b2)) / 2}]
                set bridge [list metal4 [expr {$x - 40}] [expr {$k1 * 140}] [expr {$x + 40}] [expr {$k2 * 140}]]
                set pair [lsort [list $n1 $n2]]
            }
        }
    }
    set p [::lay::conn::check [concat $::gen_shapes [list $bridge]] [dict get $::gen_top terms]]
    expr {[llength $p] == 1 && [string match "short between*" [lindex $p 0]]
          && [string match "*[lindex $pair 0]*" [lindex $p 0]] && [string match "*[lindex $pair 1]*" [lindex $p 0]]}
} -result 1

test layout-gen-3 {input pairs are ABBA with a dummy cell at each end} -body {
    set out {}
    foreach m [dict get $::gen_top marks] {
        if {[lindex $m 0] eq "pair"} { lappend out [list [lindex $m 1] [dict get [lindex $m 6] pattern]] }
    }
    set out [lsort $out]
    set d 0
    foreach i [dict get $::gen_top insts] { if {[string match drtia_dummy_p_* [lindex $i 0]]} { incr d } }
    list $out $d
} -result {{{s1_pair ABBA} {s2_pair ABBA} {s3_pair ABBA}} 6}

# ---- layout check pieces ----------------------------------------------------
test layout-chk-1 {guard ring flood fill: closed ring encloses, a gap lets out} -body {
    set ring {{0 0 1000 34} {0 966 1000 1000} {0 0 34 1000} {966 0 1000 1000}}
    set open {{0 0 1000 34} {0 966 1000 1000} {0 0 34 1000} {966 0 1000 400} {966 440 1000 1000}}
    set seeds {{500 500 a} {100 900 b}}
    list [::lay::chk::enclosed $ring $seeds {-500 -500 1500 1500}] \
         [::lay::chk::enclosed $open $seeds {-500 -500 1500 1500}]
} -result {{} {a b}}

test layout-chk-2 {common centroid and dummies from extracted device positions} -body {
    # ABBA units of two fingers each, dummy cells left and right
    set devs {}
    foreach {x g} {0 P 100 P 300 M 400 M 600 M 700 M 900 P 1000 P} {
        lappend devs [list sky130_fd_pr__pfet_01v8 $x 500 [list $g s d] msubckt]
    }
    set uses {{drtia_dummy_p -500 390} {drtia_dummy_p 1200 390}}
    set good [::lay::chk::pair . {} $devs $uses P M t]
    # AABB: not common centroid; one dummy missing
    set devs2 {}
    foreach {x g} {0 P 100 P 300 P 400 P 600 M 700 M 900 M 1000 M} {
        lappend devs2 [list sky130_fd_pr__pfet_01v8 $x 500 [list $g s d] msubckt]
    }
    set bad [::lay::chk::pair . {} $devs2 [lrange $uses 0 0] P M t]
    list [lmap r $good {lindex $r 1}] [lmap r $bad {lindex $r 1}]
} -result {{1 1} {0 0}}

test layout-chk-strips {canonical strips: one region in two decompositions, and its mirror image} -body {
    set a {{0 0 100 50} {0 50 100 100} {100 0 200 20}}
    set b {{0 20 100 100} {0 0 200 20}}
    set w {-1000 -1000 1000 1000}
    set g [dict create m1 $a]
    set m [dict create m1 {{-100 0 0 100} {-200 0 -100 20}}]
    set t [dict create m1 {{-200 0 -100 100} {-100 0 0 20}}]
    list [expr {[::lay::chk::strips $a $w] eq [::lay::chk::strips $b $w]}] \
        [::lay::chk::asym $g $m $w 0 m1] [::lay::chk::asym $g $t $w 0 m1]
} -result {1 {} m1}

test layout-chk-routes {routes: P mirrored onto M outside a crossing window, P and M together inside; a track moved 10 iu, a landing via moved, a collector grown on one side all fail} -body {
    # a common-centroid pair's box (-1000..1000 x 0..1000) with a device on
    # P and M; each net crosses on its own metal4 collector (P at y 433,
    # M at y 713), exits at x = 342 (P) and -342 (M) up to a track at
    # y 1500 (P right, M left); via3 where each lands
    set info [dict create marks {{pair s1_pair -1000 0 1000 1000 {}}}]
    set devs {{sky130_fd_pr__pfet_01v8 0 500 {P M M} msubckt}}
    proc shapes {dxp dvm ap} {
        set s [list \
            [list metal4 -600 400 $ap 466] [list metal4 -600 680 600 746] \
            [list metal3 300 367 384 1533] [list via3 310 401 374 465] [list via3 [expr {310 + $dxp}] 1467 [expr {374 + $dxp}] 1533] \
            [list metal3 [expr {-384 + $dvm}] 367 [expr {-300 + $dvm}] 1533] [list via3 [expr {-374 + $dvm}] 681 [expr {-310 + $dvm}] 745] [list via3 -374 1467 -310 1533] \
            [list metal4 [expr {300 + $dxp}] 1467 [expr {2000 + $dxp}] 1533] [list metal4 -2000 1467 -300 1533]]
        set p [dict create labels {{P metal4 1900 1467 1966 1533} {M metal4 -1966 1467 -1900 1533}}]
        foreach r $s { dict lappend p [lindex $r 0] [lrange $r 1 4] }
        return $p
    }
    lmap c {{0 0 600} {10 0 600} {0 10 600} {0 0 700}} {
        set p [shapes {*}$c]
        set r [lindex [::lay::chk::routes $info $p [::lay::chk::nets $p] $devs {P M}] 0]
        list [lindex $r 1] [regsub -all {not mirror images on |mirror images on \d+ layers \([^)]*\)(, )?} [lindex $r 2] ""]
    }
} -result {{1 {crossing in s1_pair}} {0 {metal4, via3}} {0 {metal3, metal3 in s1_pair, via3 in s1_pair}} {0 {metal4 in s1_pair}}}

test layout-chk-cbalance {C balance of the net pairs: 5 % of the mean} -body {
    set c [dict create INP 22.5 INM 22.5 OUTP 54 OUTM 54 a_p 30 a_m 31.4 b_p 40 b_m 42.2]
    lmap r [::lay::chk::cbalance $c] { lindex $r 1 }
} -result {1 1 1 0}

test layout-chk-3 {array ends: a live unit at an end fails} -body {
    set info [dict create marks {{array A 0 0 1000 100 {}}}]
    set good {}
    set bad {}
    foreach {x t} {0 {b VSS VSS} 100 {b a m} 200 {b m c} 300 {b VSS VSS}} {
        lappend good [list sky130_fd_pr__res_high_po_1p41 $x 50 $t rsubckt]
    }
    foreach {x t} {0 {b VSS VSS} 100 {b a m} 200 {b m c}} {
        lappend bad [list sky130_fd_pr__res_high_po_1p41 $x 50 $t rsubckt]
    }
    list [lindex [::lay::chk::arrays $info $good VSS] 0 1] [lindex [::lay::chk::arrays $info $bad VSS] 0 1]
} -result {1 0}

# ---- LVS report reading (reports written by Netgen on tests/cases fixtures) --
foreach {case want} {ok 1 width 0 short 0 pin 0} {
    test layout-lvs-report-$case "Netgen report '$case' read as [expr {$want ? "pass" : "fail"}]" -body {
        lassign [::drtia::lvs::verdict [::drtia::readfile [file join $cases lvs_report_$case.txt]]] ok why
        list $ok [expr {$case ne "width" || [string match *propert* $why]}]
    } -result [list $want 1]
}

test layout-lvs-report-empty {a report without a final result fails} -body {
    lindex [::drtia::lvs::verdict "Netgen started\n"] 0
} -result 0

test layout-lvs-sizes {MOS fingers compared one by one, per connection} -body {
    set sch [file join $cases lvs_sch.spice]
    list [::drtia::lvs::unit_diff [file join $cases lvs_lay_ok.spice] amp $sch amp] \
         [::drtia::lvs::unit_diff [file join $cases lvs_lay_width.spice] amp $sch amp]
} -result {{} {{M sky130_fd_pr__pfet_01v8 out vdd bias vdd : layout 2 fingers (1 x W=4.000 L=0.500, 1 x W=4.600 L=0.500) schematic 2 (2 x W=4.000 L=0.500)}}}

test layout-lvs-units-strings {series strings and their units from connectivity} -body {
    set u [::drtia::lvs::units [file join $cases lvs_units_short.spice] top]
    list [dict get $u {R {a b}}] [dict get $u {M sky130_fd_pr__nfet_01v8 {b vss} g vss}]
} -result {{{14 units: 13 x w=1.410 l=2.000 body=vss, 1 x w=1.410 l=1.800 body=vss}} {{W=5.000 L=0.150} {W=5.000 L=0.150}}}

test layout-lvs-units {Netgen passes a unit 10 % short, two units drawn as one, two fingers drawn as one; the unit check fails each} -body {
    need netgen PDK_ROOT
    set d [file join [::tcltest::temporaryDirectory] units.[pid]]
    file mkdir $d
    set sch [file join $cases lvs_units_sch.spice]
    set out {}
    # the schematic against a copy of itself (Netgen refuses one file twice)
    file copy -force $sch [file join $d same.spice]
    foreach c {same short double finger} {
        set lay [expr {$c eq "same" ? [file join $d same.spice] : [file join $cases lvs_units_$c.spice]}]
        lassign [::drtia::lvs::compare $lay top $sch top $d] ok why - netgen units
        lappend out [list $c $netgen [llength $units]]
    }
    file delete -force $d
    set out
} -result {{same 1 0} {short 1 1} {double 1 1} {finger 1 1}}

test layout-lvs-netgen {Netgen on the fixtures: the verdict follows the report} -body {
    need netgen PDK_ROOT
    set d [file join [::tcltest::temporaryDirectory] lvs.[pid]]
    file mkdir $d
    set out {}
    foreach c {ok width short pin} {
        lassign [::drtia::lvs::compare [file join $cases lvs_lay_$c.spice] amp \
            [file join $cases lvs_sch.spice] amp $d] ok why
        lappend out $ok
    }
    file delete -force $d
    set out
} -result {1 0 0 0}

# Port order: Netgen matches pins by name, so a .subckt line with two
# ports swapped passes it; drtia lvs compares the order by position
test layout-lvs-ports {two ports swapped on the layout's .subckt line: port_diff names both positions, Netgen alone passes, compare fails} -body {
    need netgen PDK_ROOT
    set d [file join [::tcltest::temporaryDirectory] ports.[pid]]
    file mkdir $d
    set sch [file join $cases lvs_sch.spice]
    set ok [file join $cases lvs_lay_ok.spice]
    set sw [file join $d swapped.spice]
    ::drtia::writefile $sw [string map {".subckt amp in out bias vdd vss" ".subckt amp out in bias vdd vss"} [::drtia::readfile $ok]]
    # a layout netlist without the top's subcircuit is a difference, not a pass
    set none [file join $d none.spice]
    ::drtia::writefile $none "* no subcircuit\n"
    set out [list [::drtia::lvs::port_diff $ok $sch amp] [::drtia::lvs::port_diff $sw $sch amp] [::drtia::lvs::port_diff $none $sch amp]]
    lassign [::drtia::lvs::compare $sw amp $sch amp $d] pass why - netgen units ports
    lappend out $pass $netgen [llength $ports] [string match "*port order differs*" $why]
    file delete -force $d
    set out
} -result {{} {{amp ports by position 1: schematic in, layout out, 2: schematic out, layout in}} {{amp: not in the layout's netlist}} 0 1 1 1}

# A block with a subcell (drtia_rx with drtia_core) has one Netgen summary
# a cell, the top's last: the counts printed and judged are the top's, and
# every cell's counts are judged
test layout-lvs-summaries {the top's counts are read from its own summary, not the first; a difference in any cell fails} -body {
    set sec {Subcircuit summary:
Circuit 1: @C@                      |Circuit 2: @C@
Number of devices: @D1@                     |Number of devices: @D2@
Number of nets: @N1@                         |Number of nets: @N2@
}
    proc rep {sec c d1 d2 n1 n2} { string map [list @C@ $c @D1@ $d1 @D2@ $d2 @N1@ $n1 @N2@ $n2] $sec }
    set good "[rep $sec drtia_core 107 107 64 64][rep $sec drtia_rx 176 176 100 100]\nFinal result: Circuits match uniquely.\n"
    set topbad "[rep $sec drtia_core 107 107 64 64][rep $sec drtia_rx 175 176 100 100]\nFinal result: Circuits match uniquely.\n"
    set subbad "[rep $sec drtia_core 107 107 63 64][rep $sec drtia_rx 176 176 100 100]\nFinal result: Circuits match uniquely.\n"
    list [::drtia::lvs::summary_of $good drtia_rx] [::drtia::lvs::summary_of $good drtia_core] [::drtia::lvs::summary_of $good nosuch] \
        [lindex [::drtia::lvs::verdict $good] 0] [::drtia::lvs::verdict $topbad] [::drtia::lvs::verdict $subbad]
} -result {{drtia_rx 176 176 100 100} {drtia_core 107 107 64 64} {} 1 {0 {device count of drtia_rx 175 (layout) vs 176 (schematic)}} {0 {net count of drtia_core 63 (layout) vs 64 (schematic)}}}

test layout-drc-klayout-end {a KLayout run that stopped early is not an empty report} -body {
    set rep [::drtia::readfile [file join $cases klayout_drc_report.xml]]
    set cats "<categories>[join [lmap c {poly.1a m1.1 m1.x m5.x areaid_re_OFFGRID} { set c "<category><name>$c</name></category>" }] {}]</categories>"
    list [::drtia::drc::klayout_incomplete "...\nTotal elapsed: 7s\n" $cats] \
        [expr {[::drtia::drc::klayout_incomplete "\"input\" in: sky130A_mr.drc:135\n" $cats] ne ""}] \
        [expr {[::drtia::drc::klayout_incomplete "ERROR: In sky130A_mr.drc:300: boom\nTotal elapsed: 1s\n" $cats] ne ""}] \
        [::drtia::drc::klayout_incomplete "Total elapsed: 7s\n" $rep]
} -result {{} 1 1 {no rule poly.1a of group feol in the report}}

test layout-drc-lyrdb {KLayout report: items counted per rule} -body {
    ::drtia::drc::lyrdb_counts [::drtia::readfile [file join $cases klayout_drc_report.xml]]
} -result {m2.2 2 li.3 1}

test layout-pex-fix {extracted netlist renamed and put in the schematic's port order} -body {
    set t ".subckt drtia_core_flat VSS VDD B\nX0 VDD B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nC0 B VSS 1f\n.ends\n"
    set f [::drtia::pex::fix $t {VDD VSS B}]
    list [lindex [split $f \n] 0] [dict get [::drtia::pex::stats $f] caps] [catch {::drtia::pex::fix $t {VDD VSS B C}}]
} -result {{.subckt drtia_core VDD VSS B} 1 1}

test layout-pex-combine {R+C from C-only and extresist netlists: every C once, at the network nodes by Magic's node C} -body {
    set c ".subckt drtia_core VDD VSS A B\nX0 A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nX1 B a_1_2# VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nC0 A VSS 4f\nC1 A B 2f\nC2 a_1_2# VSS 1f\n.ends"
    set rc ".subckt drtia_core VDD VSS A B\nX0 A.t0 B.t0 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nX1 B.t1 a_1_2 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15\nR0 A A.n0 0.1\nR1 A.n0 A.t0 10\nR2 B B.t0 5\nR3 B.t0 B.t1 5\nC0 A VSS 6f\nC1 A.n0 VSS 3f\nC2 A.t0 VSS 1f\nC3 B.t0 VSS 1f\nC4 B.t1 VSS 1f\nC5 A B 2f\n.ends"
    set co {A.n0 {0 0} A.t0 {10 0} B.t0 {0 5} B.t1 {10 5}}
    lassign [::drtia::pex::combine $c $rc $co] t st
    set caps [lmap l [lsearch -all -inline -regexp [split $t \n] {^C}] {lrange $l 1 end}]
    lassign [::drtia::pex::combine $c $rc $co 1e-3] t1
    list [format %.3g [expr {[dict get $st otot] * 1e15}]] [lsort $caps] [dict get $st res] \
        [llength [lsearch -all -regexp [split $t1 \n] {^R\S+ \S+ \S+ 1e-3$}]] \
        [catch {::drtia::pex::combine [string map {w=1 w=2} $c] $rc $co}]
} -result {7 {{A.n0 B.t0 1f} {A.n0 B.t1 0.5f} {A.n0 VSS 3f} {A.t0 B.t1 0.5f} {A.t0 VSS 1f} {a_1_2 VSS 1f}} 4 4 1}

# ---- the real flow ------------------------------------------------------------
test layout-flow-1 {drtia layout, drc, lvs, pex on the schematic in spice/} -body {
    need magic netgen klayout PDK_ROOT
    set r {}
    foreach c {layout drc lvs pex} {
        lassign [drtia $c] st out err
        lappend r $st
        set ::flow($c) $out
    }
    foreach v {c rc} {
        set pex [::drtia::readfile [::drtia::pex::path $v]]
        lappend r [regexp -line {^\.subckt drtia_core VDD VSS INP INM OUTP OUTM IBIAS B1 B2 B3 B4$} $pex]
    }
    lappend r [regexp {Magic drc\(full\): 0 errors} $::flow(drc)] [regexp {KLayout [^
]*floating_met[^
]*: 0 errors} $::flow(drc)]
    lappend r [regexp {Magic antennacheck: 0 errors} $::flow(drc)] [regexp {layout check 0 failed} $::flow(drc)]
    lappend r [regexp {lvs: PASS} $::flow(lvs)] [regexp {units [^
]*: all equal} $::flow(lvs)]
    set r
} -result {0 0 0 0 1 1 1 1 1 1 1 1}

test layout-pex-repeat {a second extraction of the same layout gives the same C-only and R+C netlists, byte for byte (Magic runs with address-space randomisation off; with it, two extractions differed)} -body {
    need magic PDK_ROOT
    set first [lmap v {c rc} {::drtia::readfile [::drtia::pex::path $v]}]
    lassign [drtia pex] st
    set second [lmap v {c rc} {::drtia::readfile [::drtia::pex::path $v]}]
    list $st [expr {[lindex $first 0] eq [lindex $second 0]}] [expr {[lindex $first 1] eq [lindex $second 1]}]
} -result {0 1 1}

test layout-picture {drtia layout writes docs/img/layout.png at the block's aspect ratio with the main structures named} -body {
    need magic klayout PDK_ROOT
    set dir [::drtia::layout::dir]
    set info [::lay::chk::read_info [file join $dir drtia_core.info]]
    set names [lsort -unique [lmap s [::drtia::layout::structures $info] {lindex $s 0}]]
    set miss {}
    foreach n {"stage 1 pair" "stage 2 pair" "stage 3 pair" RF RL1 RL2 "guard ring" bias VDD VSS} {
        if {$n ni $names} { lappend miss $n }
    }
    # PNG size from its header; the picture holds the block with 8 um around
    # it and 4 um more above and below (title, scale bar)
    set f [open [file join $::root docs img layout.png] rb]; set hd [read $f 24]; close $f
    binary scan [string range $hd 16 23] II pw ph
    lassign [dict get $info bbox] x1 y1 x2 y2
    set w [expr {($x2 - $x1) * 0.005 + 16}]; set h [expr {($y2 - $y1) * 0.005 + 24}]
    list $miss [expr {abs(double($pw) / $ph - $w / $h) < 0.01}] [expr {[file mtime [file join $::root docs img layout.png]] >= [file mtime [file join $dir drtia_core.gds]]}]
} -result {{} 1 1}

test layout-flow-3 {guard ring contacts on the real layout: a 40 um gap and contacts off the supply are seen} -body {
    need magic netgen klayout PDK_ROOT
    set dir [::drtia::layout::dir]
    set info [::lay::chk::read_info [file join $dir drtia_core.info]]
    set p [::lay::chk::paint $dir drtia_core]
    set n [::lay::chk::nets $p]
    set ext [::lay::chk::ext_nodes [file join $dir drtia_core.ext]]
    set r [list [lindex [::lay::chk::ring_contacts $info $p $n $ext] 1]]
    lassign [::lay::chk::mark $info ring s1] - - x0
    set q $p
    dict set q psubdiffcont [lmap c [dict get $p psubdiffcont] { expr {[lindex $c 0] == $x0 ? [continue] : $c} }]
    lappend r [lindex [::lay::chk::ring_contacts $info $q $n $ext] 1]
    dict set ext VSS [dict get $ext INP]
    lappend r [lindex [::lay::chk::ring_contacts $info $p $n $ext] 1]
} -result {1 0 0}

cleanupTests
