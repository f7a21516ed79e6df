# drtia views: the small views of drtia_core, written from one description
# (the netlist's port list, the layout, the simulated results):
#   views/drtia_core.sym   xschem symbol
#   views/drtia_core.lef   LEF abstract (Magic lef write of the layout)
#   views/drtia_core.va    Verilog-A behavioural model, parameters fitted to
#                          the transistor-level results of the same run;
#                          compiled by OpenVAF into build/views/drtia_core.osdi
#   docs/datasheet.md      generated datasheet (datasheet.tcl)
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
}

proc ::drtia::views::dir {} { return [file join $::drtia::root views] }

# --- xschem symbol ---------------------------------------------------------
proc ::drtia::views::symbol {} {
    variable pindesc
    set ports [::drtia::netlist::ports drtia_core]
    set left {}
    set right {}
    foreach p $ports {
        set d [lindex [dict get $pindesc $p] 0]
        if {$d eq "output"} { lappend right $p } else { lappend left $p }
    }
    set h [expr {20 * max([llength $left], [llength $right]) + 20}]
    set t "v {xschem version=3.4.5 file_version=1.2}\nG {}\n"
    append t "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}\n"
    append t "V {}\nS {}\nE {}\n"
    append t "P 4 5 -80 -20 80 -20 80 $h -80 $h -80 -20 {}\n"
    set y 0
    foreach p $left {
        set dir [expr {[lindex [dict get $pindesc $p] 0] eq "input" ? "in" : "inout"}]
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
    set path [file join [dir] drtia_core.sym]
    ::drtia::writefile $path [join $out \n]
    return $path
}

# --- LEF ------------------------------------------------------------------
proc ::drtia::views::lef {} {
    set laydir [::drtia::layout::dir]
    ::drtia::layout::need_layout $laydir
    set out [::drtia::build_dir views]
    set script [file join $out lef.tcl]
    ::drtia::writefile $script "drc off\ncd $laydir\nload drtia_core\nselect top cell\nlef write [file join $out drtia_core.lef] -hide\nquit -noprompt\n"
    ::drtia::layout::magic $script {} [file join $out lef.log]
    set src [file join $out drtia_core.lef]
    if {![file exists $src]} { ::drtia::fail "magic wrote no LEF (see [file join $out lef.log])" }
    set path [file join [dir] drtia_core.lef]
    file copy -force $src $path
    return $path
}

# Parse a LEF macro: {size {w h} pins {name {dir layers}}}
proc ::drtia::views::parse_lef {text} {
    set size {}
    regexp {SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text -> w h
    set pins [dict create]
    foreach {- name body} [regexp -all -inline {PIN\s+(\S+)\s+(.*?)END\s+\1} $text] {
        set dir ""
        regexp {DIRECTION\s+(\S+)\s*;} $body -> dir
        set layers [lsort -unique [lmap {- l} [regexp -all -inline {LAYER\s+(\S+)\s*;} $body] {set l}]]
        dict set pins $name [list $dir $layers]
    }
    return [dict create size [list $w $h] pins $pins]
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

proc ::drtia::views::run {o} {
    ::drtia::need_tool ngspice
    ::drtia::need_tool magic
    ::drtia::need_tool openvaf
    ::drtia::pdk
    set j [dict get $o -j]
    set short [expr {[dict get $o -short] ? "-short" : ""}]
    set t0 [clock milliseconds]
    variable steps
    array set steps [list k 0 n 6 t0 $t0]
    puts "symbol: [symbol]"
    lassign [child layout] st out
    if {$st} { ::drtia::fail "drtia layout failed: $out" }
    puts "lef: [lef]"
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
    set info [dict create chk_sch $chk_sch chk_c $chk_c \
        chk_rc $chk_rc mc [file join $mcdir summary.tsv] \
        params $params model $cmp imgs $imgs compare $cmpt layout $layout sources $sources]
    return [::drtia::datasheet::write $info]
}

::drtia::cli::command views "write the symbol, LEF, Verilog-A model (OpenVAF) and the datasheet from a fresh run" {
    {-short flag       ""  "short forms of the check and the Monte Carlo"}
    {-j     {int 1 64} 2   "parallel ngspice processes"}
} ::drtia::views::run
