# drtia views: the small views of drtia_core and of the receiver chain
# drtia_rx, written from one description (the netlist's port list, the
# layout, the simulated results):
#   views/drtia_core.sym   xschem symbol
#   views/drtia_core.lef   LEF abstract (Magic lef write of the layout),
#                          placed and routed in a small OpenROAD design
#   views/drtia_core.va    Verilog-A behavioural model, parameters fitted to
#                          the transistor-level results of the same run;
#                          compiled by OpenVAF into build/views/drtia_core.osdi
#   docs/datasheet.md      generated datasheet (datasheet.tcl)
#   views/drtia_rx.sym     the receiver's xschem symbol
#   views/drtia_rx.va      the receiver's Verilog-A model (rxmodel.tcl)
#   docs/datasheet-rx.md   the receiver's datasheet (datasheet.tcl); its LEF
#                          and layout picture wait for its layout (issue 13)
namespace eval ::drtia::views {
    variable pindesc {
        VDD   {inout supply "supply, 1.62 to 1.98 V"}
        VSS   {inout ground "ground"}
        INP   {input analog "current input, photodiode anode"}
        INM   {input analog "current input, photodiode cathode"}
        OUTP  {output analog "differential output, OUTP - OUTM = Zt x I(into INP)"}
        OUTM  {output analog "differential output"}
        IBIAS {input analog "bias reference: about 50 uA into the pin from a constant-gm reference"}
        B1    {input digital "gain code bit 1 (thermometer, LSB)"}
        B2    {input digital "gain code bit 2"}
        B3    {input digital "gain code bit 3"}
        B4    {input digital "gain code bit 4 (MSB)"}
    }
    variable pindesc_rx {
        VDD   {inout supply "supply, 1.62 to 1.98 V"}
        VSS   {inout ground "ground"}
        INP   {input analog "current input, photodiode anode (the photodiode between INP and INM; the DC photocurrent is cancelled on chip)"}
        INM   {input analog "current input, photodiode cathode"}
        OUTP  {output analog "50 Ohm output (back-terminated); AC-couple into 50 Ohm. OUTP - OUTM across the loads = Zt x I(into INP)"}
        OUTM  {output analog "50 Ohm output, the other side"}
        B1    {input digital "core transimpedance code bit 1 (thermometer, LSB; 60 to 76 dBOhm in 4 dB steps)"}
        B2    {input digital "core code bit 2"}
        B3    {input digital "core code bit 3"}
        B4    {input digital "core code bit 4 (MSB)"}
        G1    {input digital "VGA gain code bit 1 (thermometer, LSB; 0 to 24 dB in 4 dB steps)"}
        G2    {input digital "VGA code bit 2"}
        G3    {input digital "VGA code bit 3"}
        G4    {input digital "VGA code bit 4"}
        G5    {input digital "VGA code bit 5"}
        G6    {input digital "VGA code bit 6 (MSB)"}
    }
}

proc ::drtia::views::dir {} { return [file join $::drtia::root views] }

# Pin descriptions of a subcircuit: pin -> {direction kind text}.
proc ::drtia::views::pins {sub} {
    variable pindesc
    variable pindesc_rx
    switch -- $sub {
        drtia_core { return $pindesc }
        drtia_rx   { return $pindesc_rx }
    }
    ::drtia::fail "views: no pin descriptions for $sub"
}

# --- xschem symbol ---------------------------------------------------------
# Inputs and supplies on the left, outputs on the right; written to
# views/SUB.sym.
proc ::drtia::views::symbol {{sub drtia_core}} {
    set pd [pins $sub]
    set ports [::drtia::netlist::ports $sub]
    set left {}
    set right {}
    foreach p $ports {
        if {![dict exists $pd $p]} { ::drtia::fail "views: port $p of $sub has no pin description" }
        set d [lindex [dict get $pd $p] 0]
        if {$d eq "output"} { lappend right $p } else { lappend left $p }
    }
    set h [expr {20 * max([llength $left], [llength $right]) + 20}]
    set t "v {xschem version=3.4.5 file_version=1.2}\nG {}\n"
    append t "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n"
    append t "V {}\nS {}\nE {}\n"
    append t "P 4 5 -80 -20 80 -20 80 $h -80 $h -80 -20 {}\n"
    set y 0
    foreach p $left {
        set dir [expr {[lindex [dict get $pd $p] 0] eq "input" ? "in" : "inout"}]
        append t "L 4 -100 $y -80 $y {}\n"
        append t "B 5 -102.5 [expr {$y - 2.5}] -97.5 [expr {$y + 2.5}] {name=$p dir=$dir}\n"
        append t "T {$p} -75 [expr {$y - 6}] 0 0 0.2 0.2 {}\n"
        incr y 20
    }
    set y 0
    foreach p $right {
        append t "L 4 80 $y 100 $y {}\n"
        append t "B 5 97.5 [expr {$y - 2.5}] 102.5 [expr {$y + 2.5}] {name=$p dir=out}\n"
        append t "T {$p} 75 [expr {$y - 6}] 0 1 0.2 0.2 {}\n"
        incr y 20
    }
    append t "T {@symname} -40 [expr {$h + 5}] 0 0 0.25 0.25 {}\n"
    append t "T {@name} -40 -40 0 0 0.25 0.25 {}\n"
    # pin order of @pinlist must be the subcircuit's: xschem takes the order
    # of the B lines, so write them in port order
    set lines [split $t \n]
    set pins {}
    set rest {}
    foreach l $lines {
        if {[regexp {^B 5 .*name=(\S+) } $l -> n]} { dict set pins $n $l } else { lappend rest $l }
    }
    set out {}
    foreach l $rest {
        lappend out $l
        if {[string match "P 4 5*" $l]} {
            foreach p $ports { lappend out [dict get $pins $p] }
        }
    }
    set path [file join [dir] $sub.sym]
    ::drtia::writefile $path [join $out \n]
    return $path
}

# --- LEF ------------------------------------------------------------------
# dest: where the LEF goes (default views/drtia_core.lef).
# The block is the layout's (::drtia::layout::block: core, or rx for
# views/drtia_rx.lef).
proc ::drtia::views::lef {{dest ""}} {
    set laydir [::drtia::layout::dir]
    ::drtia::layout::need_layout $laydir
    set c [::drtia::layout::cell]
    set out [::drtia::build_dir views]
    set script [file join $out lef.tcl]
    ::drtia::writefile $script "drc off\ncd $laydir\nload $c\nselect top cell\nlef write [file join $out $c.lef] -hide\nquit -noprompt\n"
    ::drtia::layout::magic $script {} [file join $out lef.log]
    set src [file join $out $c.lef]
    if {![file exists $src]} { ::drtia::fail "magic wrote no LEF (see [file join $out lef.log])" }
    set path [expr {$dest eq "" ? [file join [dir] $c.lef] : $dest}]
    file copy -force $src $path
    return $path
}

# Parse a LEF macro: {size {w h} origin {x y} pins {name {dir layers use rects}}}
# rects: {{layer x1 y1 x2 y2} ...} as written (macro coordinates).
proc ::drtia::views::parse_lef {text} {
    set size {}
    regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> w h
    set ox 0; set oy 0
    regexp {ORIGIN\s+(\S+)\s+(\S+)\s*;} $text -> ox oy
    set pins [dict create]
    # line by line (a regexp with a back reference takes seconds here)
    set name ""
    foreach line [split $text \n] {
        if {$name eq ""} {
            if {[regexp {^\s*PIN\s+(\S+)} $line -> name]} {
                set dir ""; set use ""; set layers {}; set rects {}; set layer ""
            }
            continue
        }
        if {[regexp {^\s*END\s+(\S+)} $line -> e] && $e eq $name} {
            dict set pins $name [list $dir [lsort -unique $layers] $use $rects]
            set name ""
            continue
        }
        regexp {DIRECTION\s+(\S+)\s*;} $line -> dir
        regexp {USE\s+(\S+)\s*;} $line -> use
        if {[regexp {LAYER\s+(\S+)\s*;} $line -> layer]} { lappend layers $layer; continue }
        if {[regexp {RECT\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*;} $line -> a b c d]} {
            lappend rects [list $layer $a $b $c $d]
        }
    }
    return [dict create size [list $w $h] origin [list $ox $oy] pins $pins]
}

# --- the LEF in a small OpenROAD design --------------------------------------
# The macro placed in a die with room around it, every signal pin joined
# to a top-level port on the opposite die edge (so each route goes round
# the block), the supplies by a metal5 power grid over the block
# (pdngen, via4 onto the straps); global and detailed routing. The macro's
# lower left sits on a multiple of the metal4 (x) and metal3 (y) pitch, so
# pins on the block's grid are on the design's tracks.
# The global router's congestion is an estimate (-allow_congestion: the
# receiver's tall macro overflows a few of its gcells by one track); the
# detailed router's violations and the unrouted nets are the verdict.
# Returns a dict: violations (detailed routing, final), seconds, unrouted
# (signal nets whose route does not reach both pins), power (check_power_grid
# result per supply), log.
proc ::drtia::views::lef_route {lef {dir ""}} {
    set exe [::drtia::need_tool openroad]
    set pdk [::drtia::pdk]
    if {$dir eq ""} { set dir [::drtia::build_dir views openroad] }
    file mkdir $dir
    foreach f [glob -nocomplain -directory $dir *] { file delete -force $f }
    set l [parse_lef [::drtia::readfile $lef]]
    lassign [dict get $l size] w h
    lassign [dict get $l origin] ox oy
    set macro [lindex [regexp -inline {MACRO\s+(\S+)} [::drtia::readfile $lef]] 1]
    # die: the block with 40 um around it, on the pitches
    set px 0.92; set py 0.68
    set mx [format %.2f [expr {ceil(40.0 / $px) * $px}]]
    set my [format %.2f [expr {ceil(40.0 / $py) * $py}]]
    set dw [format %.2f [expr {ceil(($w + 2 * $mx) / $px) * $px}]]
    set dh [format %.2f [expr {ceil(($h + 2 * $my) / $py) * $py}]]
    set sig {}; set pwr {}
    set place ""
    dict for {p d} [dict get $l pins] {
        lassign $d pdir layers use rects
        if {$use in {POWER GROUND}} { lappend pwr $p $use; continue }
        # a pin without DIRECTION reads as INPUT (the LEF default)
        lappend sig $p [expr {$pdir eq "" ? "input" : [string tolower [string map {INOUT inout} $pdir]]}]
        # the pin's first rect in die coordinates; its edge: the nearest one
        lassign [lindex $rects 0] layer a b c e
        set x1 [expr {$a + $ox + $mx}]; set y1 [expr {$b + $oy + $my}]
        set x2 [expr {$c + $ox + $mx}]; set y2 [expr {$e + $oy + $my}]
        set dl [expr {$x1 - $mx}]; set dr [expr {$mx + $w - $x2}]; set db [expr {$y1 - $my}]; set dt [expr {$my + $h - $y2}]
        set near [lindex [lsort -real -index 1 [list [list l $dl] [list r $dr] [list b $db] [list t $dt]]] 0 0]
        # on the design's tracks (metal3 y: 0.34 + n 0.68, metal4 x: 0.46 + n 0.92)
        set yc [format %.3f [expr {0.34 + round((($y1 + $y2) / 2 - 0.34) / $py) * $py}]]
        set xc [format %.3f [expr {0.46 + round((($x1 + $x2) / 2 - 0.46) / $px) * $px}]]
        switch -- $near {
            l { set loc [list $dw $yc]; set lay met3 }
            r { set loc [list 0 $yc]; set lay met3 }
            b { set loc [list $xc $dh]; set lay met4 }
            t { set loc [list $xc 0]; set lay met4 }
        }
        append place "place_pin -pin_name $p -layer $lay -location {$loc} -pin_size {0.3 0.8} -force_to_die_boundary\n"
    }
    set v "module top ([join [dict keys $sig] {, }]);\n"
    dict for {p d} $sig { append v "  $d $p;\n" }
    append v "  $macro u ([join [lmap p [dict keys $sig] {format ".%s(%s)" $p $p}] {, }]);\nendmodule\n"
    ::drtia::writefile [file join $dir top.v] $v
    set gc ""
    foreach {p use} $pwr {
        append gc "add_global_connection -net $p -inst_pattern .* -pin_pattern {^$p\$} -[expr {$use eq "POWER" ? "power" : "ground"}]\n"
    }
    set vp [lindex $pwr [lsearch $pwr POWER]-1]
    set vg [lindex $pwr [lsearch $pwr GROUND]-1]
    # the power grid only for a LEF that has both supplies as POWER/GROUND pins
    set pdn [expr {$vp ne "" && $vg ne ""}]
    set sc [file join $pdk libs.ref sky130_fd_sc_hd]
    ::drtia::writefile [file join $dir run.tcl] [string map [list @TECH@ [file join $sc techlef sky130_fd_sc_hd__nom.tlef] \
        @SC@ [file join $sc lef sky130_fd_sc_hd.lef] @LEF@ [file normalize $lef] @DW@ $dw @DH@ $dh @MX@ $mx @MY@ $my \
        @PLACE@ $place @PDN@ [expr {$pdn ? [string map [list @GC@ $gc @VP@ $vp @VG@ $vg] {
@GC@
global_connect
set_voltage_domain -name CORE -power @VP@ -ground @VG@
define_pdn_grid -name grid -voltage_domains CORE -pins met5
add_pdn_stripe -grid grid -layer met5 -width 1.6 -pitch 27.2 -offset 13.6
define_pdn_grid -name mg -voltage_domains CORE -macro -instances u -halo {2 2 2 2} -grid_over_boundary
add_pdn_connect -grid mg -layers {met4 met5}
pdngen
}] : ""}] @PDNCHECK@ [expr {$pdn ? [string map [list @VP@ $vp @VG@ $vg] {
foreach n {@VP@ @VG@} {
    if {[catch {check_power_grid -net $n} e]} { puts "POWER $n FAIL $e" } else { puts "POWER $n OK" }
}
}] : ""}]] {
read_lef @TECH@
read_lef @SC@
read_lef @LEF@
read_verilog top.v
link_design top
initialize_floorplan -die_area {0 0 @DW@ @DH@} -core_area [list 10 10 [expr {@DW@ - 10}] [expr {@DH@ - 10}]] -site unithd
make_tracks
set inst [[ord::get_db_block] findInst u]
$inst setLocation [ord::microns_to_dbu @MX@] [ord::microns_to_dbu @MY@]
$inst setPlacementStatus FIRM
@PLACE@
@PDN@
global_route -allow_congestion
detailed_route -output_drc drc.rpt -verbose 1
@PDNCHECK@
write_def out.def
}]
    set t0 [clock milliseconds]
    set log [file join $dir openroad.log]
    set here [pwd]
    cd $dir
    set rc [catch {exec $exe -exit -no_init -threads 2 run.tcl >$log 2>@1} msg]
    cd $here
    set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    set text [::drtia::readfile $log]
    if {$rc || ![file exists [file join $dir out.def]]} { ::drtia::fail "openroad failed on $lef (see $log)" }
    set viol ""
    foreach {- n} [regexp -all -inline {Number of violations = (\d+)} $text] { set viol $n }
    if {$viol eq ""} { ::drtia::fail "openroad: no detailed-routing result in $log" }
    # the detailed router's optimization iterations (a count, not a time)
    set iters [regexp -all -line {^\[INFO DRT-0195\] Start \S+ optimization iteration} $text]
    set power [dict create]
    foreach {- n st} [regexp -all -inline -line {^POWER (\S+) (OK|FAIL)} $text] { dict set power $n $st }
    # each signal net's routed points must fall on the macro pin and on
    # the top-level pin
    set def [::drtia::readfile [file join $dir out.def]]
    set unrouted [def_unrouted $def $l $mx $my [dict keys $sig]]
    return [dict create violations $viol seconds $secs iterations $iters unrouted $unrouted power $power log $log \
        die [list $dw $dh] pins [dict keys $sig] supplies [dict keys $pwr]]
}

# Signal nets of a routed DEF whose wiring does not touch both the macro
# pin (LEF l placed at mx my) and the net's top-level pin.
proc ::drtia::views::def_unrouted {def l mx my nets} {
    set dbu 1000.0
    if {[regexp {UNITS DISTANCE MICRONS (\d+)} $def -> d]} { set dbu [expr {double($d)}] }
    lassign [dict get $l origin] ox oy
    # top-level pins: net -> box
    set io [dict create]
    if {[regexp {\nPINS \d+ ;(.*?)END PINS} $def -> pins]} {
        foreach blk [regexp -all -inline -- {- \S+ \+ NET \S+[^;]*;} $pins] {
            regexp {\+ NET (\S+)} $blk -> n
            if {[regexp {LAYER \S+ \( (-?\d+) (-?\d+) \) \( (-?\d+) (-?\d+) \).*?(?:PLACED|FIXED) \( (-?\d+) (-?\d+) \)} $blk -> a b c d x y]} {
                dict set io $n [list [expr {($x + $a) / $dbu}] [expr {($y + $b) / $dbu}] [expr {($x + $c) / $dbu}] [expr {($y + $d) / $dbu}]]
            }
        }
    }
    set nets_sec ""
    regexp {\nNETS \d+ ;(.*?)END NETS} $def -> nets_sec
    set bad {}
    foreach n $nets {
        set pts {}
        set i [string first "\n    - $n " $nets_sec]
        if {$i >= 0} {
            set body [string range $nets_sec $i [string first ";" $nets_sec $i]]
            set lx ""; set ly ""
            foreach {- a b} [regexp -all -inline {\(\s*(\S+)\s+(\S+)(?:\s+\S+)?\s*\)} $body] {
                if {$a eq "*"} { set a $lx }
                if {$b eq "*"} { set b $ly }
                if {![string is double -strict $a] || ![string is double -strict $b]} { continue }
                lappend pts [list [expr {$a / $dbu}] [expr {$b / $dbu}]]
                set lx $a; set ly $b
            }
        }
        set onmacro 0; set onio 0
        foreach r [lindex [dict get $l pins $n] 3] {
            lassign $r - a b c d
            set a [expr {$a + $ox + $mx}]; set c [expr {$c + $ox + $mx}]
            set b [expr {$b + $oy + $my}]; set d [expr {$d + $oy + $my}]
            foreach p $pts {
                lassign $p x y
                if {$x >= $a - 1e-6 && $x <= $c + 1e-6 && $y >= $b - 1e-6 && $y <= $d + 1e-6} { set onmacro 1 }
            }
        }
        if {[dict exists $io $n]} {
            lassign [dict get $io $n] a b c d
            foreach p $pts {
                lassign $p x y
                if {$x >= $a - 1e-6 && $x <= $c + 1e-6 && $y >= $b - 1e-6 && $y <= $d + 1e-6} { set onio 1 }
            }
        }
        if {!$onmacro || !$onio} { lappend bad [list $n [expr {$onmacro ? "" : "macro pin"}] [expr {$onio ? "" : "top pin"}]] }
    }
    return $bad
}

# --- the model from a typ run ----------------------------------------------
proc ::drtia::views::typ_dirs {{view sch} {short 0}} {
    set bo [dict merge [::drtia::bench::defaults] [dict create view $view short [expr {$short ne "" && $short ne "0"}]]]
    set out {}
    foreach b {ac op noise im3} {
        dict set out $b [file join [::drtia::build_dir sim] [::drtia::bench::runid $b $bo]]
        dict set out $b,results [file join [::drtia::build_dir results] [::drtia::bench::runid $b $bo].tsv]
    }
    return $out
}

# Fit, write, compile and check the Verilog-A model against the typ results.
proc ::drtia::views::model {{vadir ""} {short 0}} {
    if {$vadir eq ""} { set vadir [dir] }
    set d [typ_dirs sch $short]
    set res {}
    foreach b {op noise im3} {
        set f [dict get $d $b,results]
        if {![file exists $f]} { ::drtia::fail "model: no typ results $f (run drtia sim $b, or drtia views)" }
        lappend res {*}[::drtia::results::read $f]
    }
    set acdir [dict get $d ac]
    set p [::drtia::vamodel::params $acdir $res]
    set src "fitted to: [join [lmap b {ac op noise im3} {::drtia::datasheet::rel [dict get $d $b,results]}] {, }]"
    set va [file join $vadir drtia_core.va]
    ::drtia::writefile $va [::drtia::vamodel::va_text $p $src]
    set osdi [::drtia::vamodel::compile $va]
    set cmp [::drtia::vamodel::compare $acdir $res [::drtia::vamodel::simulate $osdi]]
    return [list $p $cmp $va $osdi]
}

proc ::drtia::views::child {args} {
    variable steps
    set cmd [list [info nameofexecutable] [file join $::drtia::root drtia] {*}$args]
    ::drtia::jobs::step "drtia views" [incr steps(k)] $steps(n) $steps(t0) "drtia [join [lrange $cmd 2 end]]"
    set st [catch {exec {*}$cmd 2>@stderr} out]
    return [list $st $out]
}

# drtia views -block core|rx|all
proc ::drtia::views::run {o} {
    set st 0
    if {[dict get $o -block] in {core all}} { set st [run_core $o] }
    if {[dict get $o -block] in {rx all}} { set st [expr {[run_rx $o] || $st}] }
    return $st
}

proc ::drtia::views::run_core {o} {
    ::drtia::need_tool ngspice
    ::drtia::need_tool magic
    ::drtia::need_tool openvaf
    ::drtia::need_tool openroad
    ::drtia::pdk
    set j [dict get $o -j]
    set short [expr {[dict get $o -short] ? "-short" : ""}]
    set t0 [clock milliseconds]
    variable steps
    array set steps [list k 0 n 6 t0 $t0]
    puts "symbol: [symbol]"
    lassign [child layout] st out
    if {$st} { ::drtia::fail "drtia layout failed: $out" }
    set lef [lef]
    puts "lef: $lef"
    # the LEF placed and routed in a small OpenROAD design
    set r [lef_route $lef]
    puts [format "lef: OpenROAD: %d signal nets routed round the block, %s detailed-routing violations, unrouted: %s, power grid %s, %.1f s" \
        [llength [dict get $r pins]] [dict get $r violations] [expr {[llength [dict get $r unrouted]] ? [dict get $r unrouted] : "none"}] \
        [dict get $r power] [dict get $r seconds]]
    if {[dict get $r violations] || [llength [dict get $r unrouted]]} { ::drtia::fail "the LEF does not route in OpenROAD (see [dict get $r log])" }
    # every figure of the table: schematic and extracted view, and the yield
    lassign [child check -j $j {*}$short] st_sch
    lassign [child pex] st
    if {$st} { ::drtia::fail "drtia pex failed" }
    lassign [child check -view c -j $j {*}$short] st_c
    lassign [child check -view rc -j $j {*}$short] st_rc
    lassign [child mc -n 40 -seed 7 -vdd 1.62 -corner ss -j $j {*}$short] st_mc mcout
    # the model is fitted to the typ runs of the schematic check above (the
    # same run folders: typ is tt, 1.8 V, 27 C with the benches' defaults)
    puts "datasheet: [document $short]"
    puts [format "check (schematic) exit %d, check (extracted, C only) exit %d, check (extracted, R+C) exit %d, mc exit %d; %.0f s" $st_sch $st_c $st_rc $st_mc [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return [expr {$st_sch || $st_c || $st_rc || $st_mc}]
}

# The options of the check and Monte Carlo runs views makes (defaults of
# those commands), so the documents read the files those runs wrote.
proc ::drtia::views::check_opts {view short} {
    return [dict create -view $view -points typ,slow,fast -cpd 0.45e-12 -bias cg -short [expr {$short ne ""}] -rows all]
}

proc ::drtia::views::mc_opts {} {
    return [dict create -n 40 -seed 7 -corner ss -vdd 1.62 -temp 27.0 -view sch -cpd 0.45e-12 -bias cg -short 0]
}

# The model, plots and datasheet from the results the runs above left in
# the build folder (also callable alone, to re-write the documents).
proc ::drtia::views::document {short} {
    set sources {}
    lassign [model "" $short] params cmp va osdi
    puts "model: $va, compiled to $osdi"
    foreach r $cmp {
        puts [format "  %s  |Zt| error %.3f dB to 300 MHz, BW %+.1f %%, noise %+.1f %%" [dict get $r code] \
            [dict get $r zt_err_db] [expr {100 * [dict get $r bw_err]}] [expr {100 * [dict get $r ein_err]}]]
    }
    # pictures
    set img [file join $::drtia::root docs img]
    file mkdir $img
    set imgs [dict create]
    set runs {}
    foreach {pt dt} {typ 1 slow 2 fast 3} {
        lassign [::drtia::corner::point $pt] corner vdd temp
        set bo [dict merge [::drtia::bench::defaults] [dict create corner $corner vdd [::drtia::num::parse $vdd] temp [::drtia::num::parse $temp] short [expr {$short ne ""}]]]
        lappend runs [list $pt [file join [::drtia::build_dir sim] [::drtia::bench::runid ac $bo]] $dt]
        lappend sources [file join [::drtia::build_dir results] [::drtia::bench::runid ac $bo].tsv]
    }
    set codes [::drtia::code::all]
    if {[::drtia::plot::zt_points $runs $codes [file join $img zt.png] "drtia_core |Zt|: typ, slow, fast"] ne ""} { dict set imgs zt img/zt.png }
    set rcd [typ_dirs rc $short]
    set cd [typ_dirs c $short]
    if {[::drtia::plot::zt_points [list [list rc [dict get $rcd ac] 1] [list c [dict get $cd ac] 2]] $codes [file join $img zt_rc.png] "extracted views, typ: R+C (solid), C only (dashed)"] ne ""} { dict set imgs ztrc img/zt_rc.png }
    set d [typ_dirs sch $short]
    if {[::drtia::plot::noise [dict get $d noise] $codes [file join $img noise.png] "input noise density, typ"] ne ""} { dict set imgs noise img/noise.png }
    if {[::drtia::plot::im3 [dict get $d im3] 0000 [file join $img im3.png] "two-tone output spectrum, code 0000, typ"] ne ""} { dict set imgs im3 img/im3.png }
    set mcdir [::drtia::mc::rundir [dict merge [mc_opts] [dict create -short [expr {$short ne ""}]]]]
    foreach id {step peak vos} {
        set h [file join $mcdir hist_$id.png]
        if {[file exists $h]} { file copy -force $h [file join $img mc_$id.png]; dict set imgs hist_$id img/mc_$id.png }
    }
    set lp [file join [::drtia::layout::dir] drtia_core.png]
    if {[file exists $lp]} { file copy -force $lp [file join $img layout.png]; dict set imgs layout img/layout.png }
    # the comparison with the article's Table 1, from the typ results
    set get [dict create]
    foreach b {ac op noise} {
        foreach r [::drtia::results::read [dict get $d $b,results]] { dict set get [dict get $r figure],[dict get $r code] [dict get $r value] }
    }
    # (the typ ac results are listed with the plot runs above)
    lappend sources [dict get $d op,results] [dict get $d noise,results] [dict get $d im3,results] [dict get $rcd ac,results] [dict get $cd ac,results]
    set zlo [dict get $get zt,0000]; set zhi [dict get $get zt,1111]
    set bws [lmap c $codes {dict get $get bw,$c}]
    set p_mw [expr {1000.0 * [dict get $get idd,1111] * 1.8}]
    set fom [expr {pow(10, $zhi / 20.0) * [dict get $get bw,1111] / 1e9 / $p_mw}]
    set cmpt "| | this design (simulated, typ) | article, this work | article \[18\] |\n|---|---|---|---|\n"
    append cmpt [format "| technology, supply | SKY130, 1.8 V | 65 nm RF CMOS, 1.2 V | 65 nm RF CMOS, 1.2 V |\n"]
    append cmpt [format "| transimpedance | %.1f to %.1f dBOhm, 4 dB steps | 60 to 76 dBOhm, linear in dB | 51 to 73 dBOhm |\n" $zlo $zhi]
    append cmpt [format "| bandwidth | %s to %s | about 300 MHz | 550 MHz |\n" [::drtia::num::eng [tcl::mathfunc::min {*}$bws] Hz] [::drtia::num::eng [tcl::mathfunc::max {*}$bws] Hz]]
    append cmpt [format "| input noise at top gain | %s (100 MHz) | 2 pA/rtHz (simulated) | 3.4 pA/rtHz |\n" [::drtia::num::eng [dict get $get ein100,1111] A/rtHz]]
    append cmpt [format "| power (core + bias) | %.2f mW | 6 mW | 4.8 mW |\n" $p_mw]
    append cmpt [format "| FoM = Zt(Ohm) BW(GHz)/P(mW), top gain | %.0f | 315 | 511 |\n" $fom]
    set lefd [parse_lef [::drtia::readfile [file join [dir] drtia_core.lef]]]
    set layout [format "Block %s x %s um (views/drtia_core.lef); DRC, LVS and the layout check are run by `drtia drc` and `drtia lvs`." {*}[dict get $lefd size]]
    set chk_sch [::drtia::check::summary_path [check_opts sch $short]]
    set chk_c [::drtia::check::summary_path [check_opts c $short]]
    set chk_rc [::drtia::check::summary_path [check_opts rc $short]]
    lappend sources $chk_sch $chk_c $chk_rc [file join $mcdir summary.tsv]
    # the sign-off matrix of each view (make signoff), where it has run
    set matrix [dict create]
    foreach v {sch c rc} {
        # no full-form run: the short form's over the same matrix (as drtia
        # unmet -write takes it); its file name ends in _short
        dict set matrix $v [lindex [::drtia::check::matrix_summary [dict merge [check_opts $v ""] {-points all}]] 1]
        if {[file exists [dict get $matrix $v]]} { lappend sources [dict get $matrix $v] }
    }
    set info [dict create chk_sch $chk_sch chk_c $chk_c matrix $matrix \
        chk_rc $chk_rc mc [file join $mcdir summary.tsv] \
        params $params model $cmp imgs $imgs compare $cmpt layout $layout sources $sources]
    return [::drtia::datasheet::write $info]
}

# --- the receiver chain drtia_rx -------------------------------------------
# What drtia views -block rx runs, and the files the datasheet reads: the
# phase-2 checks (schematic, and the chain with the core's R+C view), the
# receiver's own extraction once it exists (issue 13), the chain's Monte
# Carlo once drtia mc takes -block rx (issue 12), the Cpd sweep with the
# assumed pads, the DC photocurrent at the AGC's pairs, the 64-QAM EVM.
namespace eval ::drtia::views {
    variable rx_cpd {2e-13 3e-13 4e-13 5e-13 6e-13 7e-13 8e-13 9e-13 1e-12}
    variable rx_cpd_arg 0.2p:1p:0.1p
    variable rx_cpad 150e-15
    variable rx_idc_arg 0:425u:25u
}

# The receiver's own extracted netlist (issue 13), or "" while it does not exist.
proc ::drtia::views::rx_extracted {} {
    set p [file join [::drtia::build_dir pex] drtia_rx_rc.spice]
    return [expr {[file exists $p] ? $p : ""}]
}

# Whether drtia mc runs the chain (-block rx): issue 12's Monte Carlo.
proc ::drtia::views::rx_mc_built {} {
    foreach opt [dict get $::drtia::cli::commands mc opts] {
        if {[lindex $opt 0] eq "-block" && "rx" in [lindex $opt 1 1]} { return 1 }
    }
    return 0
}

# Options of the runs the receiver's datasheet reads (S: short form 0/1).
proc ::drtia::views::rx_check_opts {blk view S} {
    return [dict create -block $blk -view $view -points typ,slow,fast -cpd 0.45e-12 -bias cg -short $S -rows all]
}

proc ::drtia::views::rx_cpd_opts {} {
    variable rx_cpd
    variable rx_cpad
    # the sweep runs in its short form, as make cpd
    return [dict create -block rx -view sch -points typ,slow,fast -cpd $rx_cpd -cpad $rx_cpad -bias cg -short 1 -rows all]
}

proc ::drtia::views::rx_evm_opts {view S} {
    return [dict create -view $view -cpd 0.45e-12 -cpad 0 -short $S -seed 1 -dc 1]
}

proc ::drtia::views::rx_mc_opts {S} {
    return [dict merge [mc_opts] [dict create -block rx -short $S]]
}

# The results file of the DC-photocurrent sweep of a chain bench (ac, op).
proc ::drtia::views::rx_idc_path {bench S} {
    variable rx_idc_arg
    set o [dict create -corner tt -vdd 1.8 -temp 27.0 -view sch -cpd 0.45e-12 -cload 100e-15 -cpad 0.0 \
        -idc [::drtia::num::parse_sweep $rx_idc_arg -idc 0 5e-3] \
        -bias cg -short $S -seed "" -tag "" -block rx]
    return [::drtia::sweep::sim_path rx_$bench $o idc]
}

# The chain's check runs at one point: bench -> run folder, bench,results ->
# results file, bench,codes -> the pairs the check ran (the rows' codes).
proc ::drtia::views::rx_runs {view S {point typ}} {
    set save $::drtia::spec::block
    set ::drtia::spec::block rx
    lassign [::drtia::corner::point $point] corner vdd temp
    set bo [dict merge [::drtia::bench::defaults] [dict create block rx view $view short $S corner $corner \
        vdd [::drtia::num::parse $vdd] temp [::drtia::num::parse $temp]]]
    set out [dict create opts $bo]
    foreach b {ac noise lin op} {
        set codes [::drtia::check::codes_of rx_$b]
        set id [::drtia::bench::runid rx_$b $bo $codes]
        dict set out $b [file join [::drtia::build_dir sim] $id]
        dict set out $b,results [file join [::drtia::build_dir results] $id.tsv]
        dict set out $b,codes $codes
    }
    set ::drtia::spec::block $save
    return $out
}

# Fit, write, compile and hold the chain's Verilog-A model against the typ
# runs of the chain's check: returns {params comparison va osdi}.
proc ::drtia::views::rx_model {{vadir ""} {S 0}} {
    if {$vadir eq ""} { set vadir [dir] }
    set d [rx_runs sch $S]
    set res {}
    foreach b {ac noise lin op} {
        set f [dict get $d $b,results]
        if {![file exists $f]} { ::drtia::fail "chain model: no typ results $f (run drtia check -block rx, or drtia views -block rx)" }
        lappend res {*}[::drtia::results::read $f]
    }
    set src "fitted to: [join [lmap b {ac noise lin op} {::drtia::datasheet::rel [dict get $d $b,results]}] {, }]"
    return [::drtia::rxmodel::build [dict get $d ac] $res [dict get $d opts] [dict get $d lin,codes] [file join $vadir drtia_rx.va] $src]
}

proc ::drtia::views::run_rx {o} {
    variable rx_cpd_arg
    variable rx_cpad
    variable rx_idc_arg
    ::drtia::need_tool ngspice
    ::drtia::need_tool openvaf
    ::drtia::pdk
    set j [dict get $o -j]
    set short [expr {[dict get $o -short] ? "-short" : ""}]
    set t0 [clock milliseconds]
    set rc [rx_extracted]
    set mc [rx_mc_built]
    set core [expr {[dict get $o -block] eq "rx"}]
    variable steps
    array set steps [list k 0 n [expr {8 + ($core ? 2 : 0) + ($rc ne "" ? 2 : 0) + $mc}] t0 $t0]
    puts "symbol: [symbol drtia_rx]"
    set st {}
    foreach b {vga driver rx} {
        lassign [child check -block $b -j $j {*}$short] s
        lappend st "check -block $b" $s
    }
    # the chain with the core's R+C view: the core's layout and extraction
    # (drtia views -block all has just made them)
    if {$core} {
        lassign [child layout] s
        if {$s} { ::drtia::fail "drtia layout failed" }
        lassign [child pex] s
        if {$s} { ::drtia::fail "drtia pex failed" }
    }
    lassign [child check -block rx -view core-rc -j $j {*}$short] s
    lappend st "check -block rx -view core-rc" $s
    if {$rc ne ""} {
        lassign [child check -block rx -view rc -j $j {*}$short] s
        lappend st "check -block rx -view rc" $s
    } else {
        puts "the receiver's extracted view: no $::drtia::root/build/pex/drtia_rx_rc.spice yet (issue 13): its columns say so"
    }
    if {$mc} {
        lassign [child mc -block rx -n 40 -seed 7 -vdd 1.62 -corner ss -j $j {*}$short] s
        lappend st "mc -block rx" $s
    } else {
        puts "the chain's Monte Carlo: drtia mc has no -block rx on this branch (issue 12): its section says so"
    }
    # the Cpd range is a finding (spec/unmet.md cpd-sweep): its exit status
    # (1 unless the table holds over the whole range) is not the views'
    lassign [child check -block rx -cpd $rx_cpd_arg -cpad [::drtia::num::eng $rx_cpad] -short -j $j] s
    puts "Cpd sweep: exit $s (the table holds over part of the swept range; docs/datasheet-rx.md gives the range)"
    foreach b {ac op} {
        lassign [child sim $b -block rx -idc $rx_idc_arg -code agc -j $j {*}$short] s
        lappend st "sim $b -block rx -idc" $s
    }
    lassign [child evm -dc -points typ,slow,fast -j $j {*}$short] s
    lappend st evm $s
    if {$rc ne ""} {
        lassign [child evm -view rc -dc -points typ,slow,fast -j $j {*}$short] s
        lappend st "evm -view rc" $s
    }
    puts "receiver datasheet: [document_rx $short]"
    set bad 0
    foreach {what s} $st {
        puts "  $what: exit $s"
        if {$s} { incr bad }
    }
    puts [format "drtia views -block rx: %.0f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return [expr {$bad > 0}]
}

# The receiver's model, plots and datasheet from the results the runs above
# left in the build folder (also callable alone, to re-write the documents).
proc ::drtia::views::document_rx {short} {
    set S [expr {$short ne ""}]
    set sources {}
    lassign [rx_model "" $S] params cmp va osdi
    puts "model: $va, compiled to $osdi"
    foreach r $cmp {
        puts [format "  %s  |Zt| error %.3f dB (1 to 300 MHz), BW %+.1f %%, fl %+.1f %%, noise %+.1f %%, S22 %+.2f dB%s%s" [dict get $r code] \
            [dict get $r zt_err_db] [expr {100 * [dict get $r bw_err]}] [expr {100 * [dict get $r fl_err]}] \
            [expr {100 * [dict get $r ein_err]}] [dict get $r s22_err_db] \
            [expr {[dict exists $r im3_err_db] ? [format ", IM3 %+.2f dB" [dict get $r im3_err_db]] : ""}] \
            [expr {[dict get $r ok] ? "" : "  OUTSIDE: [dict get $r bad]"}]]
    }
    set img [file join $::drtia::root docs img]
    file mkdir $img
    set imgs [dict create]
    set codes [::drtia::block::rx_codes]
    # |Zt| of every pair at the three points, and the model against it
    set runs {}
    foreach {pt dt} {typ 1 slow 2 fast 3} {
        set d [rx_runs sch $S $pt]
        lappend runs [list $pt [dict get $d ac] $dt]
        lappend sources [dict get $d ac,results]
    }
    if {[::drtia::plot::zt_points $runs $codes [file join $img rx_zt.png] "drtia_rx |Zt| to the 50 Ohm loads: typ, slow, fast" {20 100} {1e5 3e9}] ne ""} { dict set imgs zt img/rx_zt.png }
    set d [rx_runs sch $S]
    set mdir [::drtia::build_dir views rx_model_sim ac]
    if {[::drtia::plot::zt_points [list [list "transistor level" [dict get $d ac] 1] [list model $mdir 2]] $codes [file join $img rx_model.png] "drtia_rx at typ: transistor level (solid), Verilog-A model (dashed)" {20 100} {1e5 3e9}] ne ""} { dict set imgs model img/rx_model.png }
    lappend sources {*}[lmap b {noise lin op} {dict get $d $b,results}]
    set rd [rx_runs core-rc $S]
    lappend sources [dict get $rd ac,results]
    if {[::drtia::plot::zt_points [list [list sch [dict get $d ac] 1] [list core-rc [dict get $rd ac] 2]] $codes [file join $img rx_zt_corerc.png] "drtia_rx at typ: schematic (solid), with the core R+C view (dashed)" {20 100} {1e5 3e9}] ne ""} { dict set imgs ztrc img/rx_zt_corerc.png }
    # the checks
    set tables {}
    foreach b {vga driver rx} {
        set f [::drtia::check::summary_path [rx_check_opts $b sch $S]]
        lappend sources $f
        dict set tables $b sch $f
    }
    set f [::drtia::check::summary_path [rx_check_opts rx core-rc $S]]
    lappend sources $f
    dict set tables rx core-rc $f
    set rc [rx_extracted]
    if {$rc ne ""} {
        set f [::drtia::check::summary_path [rx_check_opts rx rc $S]]
        lappend sources $f
        dict set tables rx rc $f
    }
    # the Monte Carlo of the chain (issue 12)
    set mc ""
    if {[rx_mc_built]} {
        set mc [file join [::drtia::mc::rundir [rx_mc_opts $S]] summary.tsv]
        lappend sources $mc
        # its histograms, one per judged row (hist_ROW.png)
        foreach h [lsort [glob -nocomplain -directory [file dirname $mc] hist_*.png]] {
            set id [string range [file rootname [file tail $h]] 5 end]
            file copy -force $h [file join $img rx_mc_$id.png]
            dict set imgs mc_$id img/rx_mc_$id.png
        }
    }
    # the Cpd sweep
    set cpd [::drtia::sweep::check_path [rx_cpd_opts]]
    set cpdres "[file rootname $cpd].results.tsv"
    lappend sources $cpd $cpdres
    if {[file exists [file rootname $cpd].png]} { file copy -force [file rootname $cpd].png [file join $img rx_cpd.png]; dict set imgs cpd img/rx_cpd.png }
    # the DC photocurrent at the AGC's pairs
    set idc [dict create ac [rx_idc_path ac $S] op [rx_idc_path op $S]]
    lappend sources [dict get $idc ac] [dict get $idc op]
    # Zt, the photodiode's bias, the core's DC output and the supply current
    # against the DC photocurrent, one line through the AGC's pairs
    if {[file exists [dict get $idc ac]] && [file exists [dict get $idc op]]} {
        set rows {}
        foreach b {ac op} { foreach r [::drtia::results::read [dict get $idc $b]] { lappend rows [dict set r code agc] } }
        if {[::drtia::sweep::plot [file join $img rx_idc.png] "drtia_rx against the DC photocurrent, at the pair the AGC picks, typ" idc {zt dBOhm vpd V vcore V idd A} $rows agc {""}] ne ""} {
            dict set imgs idc img/rx_idc.png
        }
    }
    # the EVM
    set evm [dict create]
    foreach v [expr {$rc ne "" ? {sch rc} : {sch}}] {
        set ed [::drtia::evm::dir [rx_evm_opts $v $S]]
        dict set evm $v [file join $ed evm.tsv]
        lappend sources [file join $ed evm.tsv]
        if {[file exists [file join $ed evm.png]]} { file copy -force [file join $ed evm.png] [file join $img rx_evm_$v.png]; dict set imgs evm_$v img/rx_evm_$v.png }
    }
    set info [dict create checks $tables rc $rc mc $mc cpd $cpd cpdres $cpdres cpdargs [list $::drtia::views::rx_cpd_arg $::drtia::views::rx_cpad] \
        idc $idc evm $evm typ_ac [dict get $d ac,results] typ_noise [dict get $d noise,results] \
        params $params model $cmp imgs $imgs sources $sources short $S]
    return [::drtia::datasheet::write_rx $info]
}

::drtia::cli::command views "write the symbol, LEF, Verilog-A model (OpenVAF) and the datasheet of the core and of the receiver chain from a fresh run" {
    {-block {enum {core rx all}} all "core (drtia_core), rx (the receiver chain drtia_rx) or all (both)"}
    {-short flag       ""  "short forms of the checks, the Monte Carlo and the EVM"}
    {-j     {int 1 64} 2   "parallel ngspice processes"}
} ::drtia::views::run
