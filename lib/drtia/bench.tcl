# Benches: ngspice decks from the templates under benches/, every gain code
# in one ngspice process, results parsed from "RESULT figure code value" lines.
# A failed run, a non-convergence or a figure that was not measured is an
# error, never a blank.
namespace eval ::drtia::bench {
    # figure unit ... per bench
    variable defs {
        op    {idd A vos V vocm V cm_err V vocm1 V vocm2 V hr_t1 V hr_t2 V hr_t3 V hr_s1 V hr_s2 V hr_s3 V hr_tail V hr_sink V vpd V}
        ac    {zt dBOhm bw Hz att100 dB peak dB}
        step  {zt dBOhm}
        noise {ein100 A/rtHz ein_int A}
        im3   {im3 dBc vout_pp V}
        psrr  {psrr1m dB psrr100m dB pscm100m dB}
        cmfb  {cm_err V cmfb1_dc dB cmfb1_ugf Hz cmfb1_pm deg cmfb2_dc dB cmfb2_ugf Hz cmfb2_pm deg cmfb_dc dB cmfb_ugf Hz cmfb_pm deg}
        mc    {idd A vos V cm_err V zt dBOhm bw Hz att100 dB peak dB}
    }
    # figures drtia derives after the run: figure unit
    variable derived {
        step {step_err dB zt_err dB}
        mc   {step_err dB zt_err dB}
    }
    # ngspice messages that mean the run cannot be trusted (a failed gmin
    # or source stepping is judged apart: see untrusted)
    variable fatal {
        {[Tt]imestep too small} {singular matrix}
        {no convergence} {[Tt]ransient op failed}
        {[Cc]an't find model} {[Uu]nknown subckt} {[Cc]ould not find} {fatal error}
        {[Uu]nable to find definition}
    }
}

proc ::drtia::bench::names {} {
    variable defs
    return [dict keys $defs]
}

proc ::drtia::bench::units {bench} {
    variable defs
    variable derived
    set u [dict get $defs $bench]
    if {[dict exists $derived $bench]} { set u [concat $u [dict get $derived $bench]] }
    return $u
}

# Options every bench understands, with their defaults (parsed values).
proc ::drtia::bench::defaults {} {
    return [dict create corner tt vdd 1.8 temp 27.0 view sch cpd 0.45e-12 cload 100e-15 \
        bias cg short 0 seed "" tag "" netlist "" block core cpad 0.0 idc 0.0]
}

# The cmfb bench's netlist: each stage's CMFB broken at the gate of its
# sense device XCB (cm -> cmx through Lbrk, injection through Cbrk from
# Vinj, ac 0; the bench turns one source on at a time).
proc ::drtia::bench::break_cmfb {text} {
    set out {}
    set sub ""
    set done {}
    foreach l [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $l -> sub]} {}
        if {[regexp {^drtia_stage[123]$} $sub] && [regexp {^XCB dd cm ct (.*)$} $l -> rest]} {
            lappend out "XCB dd cmx ct $rest" "Lbrk cm cmx 1e9" "Cbrk cmx inj 1" "Vinj inj 0 dc 0 ac 0"
            lappend done $sub
            continue
        }
        lappend out $l
    }
    if {[lsort $done] ne {drtia_stage1 drtia_stage2 drtia_stage3}} {
        ::drtia::fail "cmfb: the sense device XCB was not found in every stage (found in: $done)"
    }
    return [join $out \n]
}

# Headroom (vds - vdsat, magnitudes) of the tail and load-sink devices of
# each stage: the device instances by their drain and gate nets at the
# core's level, found in the schematic or in the flat extracted core (every
# finger). Returns ngspice lines that set hr_tK, hr_sK (the smallest over
# the devices) and hr_tail, hr_sink (the smallest over the stages).
proc ::drtia::bench::headroom_lines {view netlist} {
    set roles {
        t1 {pfet {XS1.t} pb}  t2 {pfet {XS2.t} pb}  t3 {pfet {XS3.t} pb}
        s1 {nfet {a_m a_p} XS1.g}  s2 {nfet {b_m b_p} XS2.g}  s3 {nfet {OUTM OUTP} XS3.g}
    }
    set sch {t1 {xs1.xt} t2 {xs2.xt} t3 {xs3.xt} s1 {xs1.xla xs1.xlb} s2 {xs2.xla xs2.xlb} s3 {xs3.xla xs3.xlb}}
    set paths [dict create]
    if {$view in {c rc}} {
        set in 0
        foreach l [split [::drtia::readfile $netlist] \n] {
            if {[regexp -nocase {^\.subckt\s+drtia_core\s} $l]} { set in 1; continue }
            if {$in && [regexp -nocase {^\.ends} $l]} break
            if {!$in || ![regexp -nocase {^(X\S+)\s+(\S+)\s+(\S+)\s+\S+\s+\S+\s+sky130_fd_pr__([np]fet)_01v8\s} $l -> inst d g typ]} continue
            dict for {role r} $roles {
                lassign $r t ds gn
                # in the rc view a terminal is a node of its net's R network, NET.tK
                set dn [regsub {\.[nt][0-9]+$} $d ""]
                set gnn [regsub {\.[nt][0-9]+$} $g ""]
                if {$typ eq $t && ($d in $ds || $dn in $ds) && ($g eq $gn || $gnn eq $gn)} { dict lappend paths $role [string tolower $inst] }
            }
        }
    } else {
        set paths $sch
    }
    set out {}
    dict for {role r} $roles {
        if {![dict exists $paths $role]} { ::drtia::fail "headroom: no device for $role ([lindex $r 0] drain [lindex $r 1], gate [lindex $r 2]) in the $view netlist" }
        set t [lindex $r 0]
        set first 1
        foreach p [dict get $paths $role] {
            set m "@m.x1.$p.msky130_fd_pr__${t}_01v8"
            set e "abs($m\[vds\]) - abs($m\[vdsat\])"
            if {$first} {
                lappend out "let hr_$role = $e"
                set first 0
            } else {
                lappend out "let hrx = $e" "if hrx < hr_$role" "let hr_$role = hrx" "end"
            }
        }
    }
    foreach {f a b c} {hr_tail hr_t1 hr_t2 hr_t3 hr_sink hr_s1 hr_s2 hr_s3} {
        lappend out "let $f = $a" "if $b < $f" "let $f = $b" "end" "if $c < $f" "let $f = $c" "end"
    }
    foreach f {hr_t1 hr_t2 hr_t3 hr_s1 hr_s2 hr_s3 hr_tail hr_sink} {
        lappend out "echo \"RESULT $f @CODE@ \$&$f\""
    }
    return [join $out \n]
}

# Whether a bench's template has the @INPUT@ line (-cpad and -idc apply).
proc ::drtia::bench::takes_input {bench} {
    set tpl [file join $::drtia::root benches $bench.spice]
    return [expr {[file exists $tpl] && [string match *@INPUT@* [::drtia::readfile $tpl]]}]
}

# The input network beside the photodiode's Cpd (the @INPUT@ line of a
# bench): the pad and ESD capacitance of each input pin to ground (-cpad;
# bench capacitors until the receiver's layout draws the pads, issue 13)
# and the photodiode's average (DC) photocurrent (-idc), a bench-only
# source beside the signal source, flowing from INM to INP as the signal's.
proc ::drtia::bench::input_lines {cpad idc} {
    set out {}
    if {$cpad != 0} {
        set c [format %.6g $cpad]
        lappend out "Cpadp inp 0 $c  ; pad + ESD capacitance of INP (bench, -cpad)" \
            "Cpadm inm 0 $c  ; pad + ESD capacitance of INM (bench, -cpad)"
    }
    if {$idc != 0} {
        lappend out "Idc inm inp dc [format %.6g $idc]  ; average photocurrent (bench, -idc)"
    }
    if {![llength $out]} { return "* no pad capacitance, no DC photocurrent (-cpad 0 -idc 0)" }
    return [join $out \n]
}

# Value of the code-driver sources for one code.
proc ::drtia::bench::code_subs {code vdd} {
    if {![regexp {^[01]{4}$} $code]} { return [::drtia::block::code_subs $code $vdd] }
    set subs [list @CODE@ $code]
    set i 1
    foreach b [::drtia::code::bits $code] {
        lappend subs @B$i@ [expr {$b ? $vdd : 0}]
        incr i
    }
    return $subs
}

# The deck text for a bench, options o (dict), codes (list), netlist path;
# blocksubs (optional): one list of extra substitutions per code, applied to
# that code's block (a code may then appear twice with different values).
proc ::drtia::bench::deck {bench o codes netlist outdir {blocksubs {}}} {
    set tpl [file join $::drtia::root benches $bench.spice]
    if {![file exists $tpl]} { ::drtia::fail "bench template missing: $tpl" }
    set t [string map [::drtia::block::body_subs [dict get $o short]] [::drtia::readfile $tpl]]
    if {([dict get $o cpad] != 0 || [dict get $o idc] != 0) && ![string match *@INPUT@* $t]} {
        ::drtia::usage_error "bench $bench has no @INPUT@ line: -cpad and -idc do not apply to it"
    }
    set vdd [dict get $o vdd]
    set short [dict get $o short]
    if {[dict get $o bias] eq "ideal"} {
        set bias "IBIAS vdd ibias 50u  ; ideal reference current (bench only)"
    } else {
        set bias "XB vdd 0 ibias drtia_bias  ; constant-gm reference, spice/bias.spice"
    }
    # the CMFB injection sources: inside each stage (schematic) or in the flat
    # extracted core (c and rc views)
    foreach k {1 2 3} {
        if {[dict get $o view] in {c rc}} {
            lappend subs @INJ$k@ v.x1.vinj$k @LB$k@ l.x1.lbrk$k @CB$k@ c.x1.cbrk$k
        } else {
            lappend subs @INJ$k@ v.x1.xs$k.vinj @LB$k@ l.x1.xs$k.lbrk @CB$k@ c.x1.xs$k.cbrk
        }
    }
    lappend subs @VDD@ $vdd @BIAS@ $bias @CPD@ [dict get $o cpd] @CLOAD@ [dict get $o cload] \
        @INPUT@ [input_lines [dict get $o cpad] [dict get $o idc]] \
        @PPD@ [expr {$short ? 20 : 40}] @OUT@ $outdir @VTONE@ 0.075 \
        @TSTEP@ [expr {$short ? "100p" : "50p"}] @TMAX@ [expr {$short ? "200p" : "100p"}] \
        @TSTOP@ [expr {$short ? "300n" : "500n"}] @TSTART@ 100n @PTMAX@ [expr {$short ? "50p" : "20p"}]
    # expand the per-code block
    if {![regexp {^(.*?)\*@each-code\n(.*?)\*@end-code\n(.*)$} $t -> pre body post]} {
        ::drtia::fail "bench template $tpl has no *@each-code ... *@end-code block"
    }
    # device currents and headroom by device, in the view's own names
    set body [::drtia::block::dev_subs $body [dict get $o view] $netlist]
    if {[string match *@HEADROOM@* $body]} {
        set body [string map [list @HEADROOM@ [headroom_lines [dict get $o view] $netlist]] $body]
    }
    set blocks ""
    if {![llength $blocksubs]} { set blocksubs [lrepeat [llength $codes] {}] }
    foreach c $codes extra $blocksubs {
        append blocks "* code $c\n" [string map [concat $extra [code_subs $c $vdd]] $body]
    }
    set t "$pre$blocks$post"
    set head "* drtia bench $bench: corner [dict get $o corner], VDD $vdd V, T [dict get $o temp] C, view [dict get $o view]\n"
    append head [::drtia::corner::lib_lines [dict get $o corner]] "\n"
    append head ".include $netlist\n"
    append head ".temp [dict get $o temp]\n"
    # KLU, ngspice's sparse solver for large circuits, wherever the deck has
    # no noise analysis (ngspice's noise analysis fails under KLU): on the R+C
    # view it runs op, ac and tran 1.5 to 2.4x faster, to the printed digit
    # (the CMFB loop's break-point figures within 2e-5; docs/flow-speed.md)
    if {![regexp -line {^\s*noise\s} $t]} { append head ".options klu\n" }
    # the receiver's own extraction: its operating point never converges
    # from the first Newton iteration (100 of them fail before gmin stepping
    # starts, as on the schematic); go to gmin stepping at once (the same
    # solution, to the printed digit, in two thirds of the iterations)
    if {[dict get $o view] in {c rc} && [dict exists $o block] && [dict get $o block] eq "rx"} { append head ".options noopiter\n" }
    if {[dict get $o seed] ne ""} { append head ".option seed=[dict get $o seed]\n" }
    return "$head[string map $subs $t]"
}

# Run id of one run: every condition that changes its numbers is in the
# name (bench, codes, corner, vdd, temp, view, cpd, cload, bias, short/full,
# seed, tag), so two different runs never share a folder or results file.
proc ::drtia::bench::runid {bench o {codes all}} {
    set blk [expr {[dict exists $o block] ? [dict get $o block] : [::drtia::block::of_bench $bench]}]
    if {$codes eq "all" || $codes eq [::drtia::block::codes $blk]} {
        set c all
    } else {
        set c [join $codes +]
    }
    set id [join [list $bench $c [dict get $o corner] v[format %g [dict get $o vdd]] \
        t[format %g [dict get $o temp]] [dict get $o view] cpd[format %g [dict get $o cpd]] \
        cl[format %g [dict get $o cload]] [dict get $o bias] [expr {[dict get $o short] ? "short" : "full"}]] _]
    # the pad capacitance and the DC photocurrent only when set (the ids of
    # runs without them stay as they were)
    if {[dict get $o cpad] != 0} { append id _cpad[format %g [dict get $o cpad]] }
    if {[dict get $o idc] != 0} { append id _idc[format %g [dict get $o idc]] }
    if {[dict get $o seed] ne ""} { append id _s[dict get $o seed] }
    if {[dict get $o tag] ne ""} { append id _[dict get $o tag] }
    # the block (core, vga, driver, rx) leads the id
    if {![string match ${blk}_* $id]} { set id ${blk}_$id }
    return [::drtia::fitname $id]
}

# The conditions a results row records (results.tcl writes them as columns).
proc ::drtia::bench::conditions {bench o} {
    set c [dict create bench $bench]
    foreach k {corner vdd temp view cpd cload bias short seed tag cpad idc} { dict set c $k [dict get $o $k] }
    return $c
}

# Run ngspice on a deck in dir; returns the log text. Fails on a bad run,
# and names a killed ngspice as killed. ngspice's output is read as it
# comes, so oncode (when given) is called with each code as soon as its
# first RESULT line appears; a drtia child whose parent dies kills ngspice
# (util.tcl, ::drtia::watch).
proc ::drtia::bench::ngspice {dir deck {oncode ""}} {
    variable pipe
    set ng [::drtia::need_tool ngspice]
    ::drtia::writefile [file join $dir deck.sp] $deck
    ::drtia::writefile [file join $dir .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
    set log [file join $dir log.txt]
    set lf [open $log w]
    set cwd [pwd]
    cd $dir
    set rc [catch {open |[list $ng -b deck.sp 2>@1] r} f]
    cd $cwd
    if {$rc} { close $lf; ::drtia::fail "cannot start ngspice: $f" }
    set pids [pid $f]
    ::drtia::child_started $pids
    fconfigure $f -blocking 0
    set pipe($f) 0
    set pipe($f,seen) {}
    fileevent $f readable [list ::drtia::bench::ngread $f $lf $oncode]
    vwait ::drtia::bench::pipe($f)
    fconfigure $f -blocking 1
    set rc [catch {close $f} msg opt]
    close $lf
    ::drtia::child_ended $pids
    unset pipe($f) pipe($f,seen)
    lassign [::drtia::child_status $rc $opt] how code
    set text [::drtia::readfile $log]
    if {$how eq "killed"} {
        ::drtia::fail "ngspice was killed ($code) in $dir"
    }
    set line [untrusted $text]
    if {$line ne ""} { ::drtia::fail "ngspice run in $dir failed: $line" }
    if {$how eq "exit" && $code != 0} {
        ::drtia::fail "ngspice exited with status $code in $dir (see log.txt)"
    }
    return $text
}

# The first line of an ngspice log that makes its results untrusted, or "".
# An operating point climbs ngspice's ladder of aids: dynamic gmin
# stepping, true gmin stepping, source stepping (and the transient op). A
# rung that fails is only a warning when a later rung of the same ladder
# completes; it is a failure (the last rung's message) when none does before the next operating point
# starts its own ladder or the log ends.
proc ::drtia::bench::untrusted {text} {
    variable fatal
    foreach re $fatal {
        if {[regexp -line "^.*$re.*\$" $text line]} { return [string trim $line] }
    }
    set pending ""
    foreach line [split $text \n] {
        if {[regexp {[Ss]tarting dynamic gmin stepping} $line] && $pending ne ""} { return $pending }
        if {[regexp {[Ss]tepping failed} $line]} { set pending [string trim $line] }
        if {[regexp {[Ss]tepping completed|[Tt]ransient op finished successfully} $line]} { set pending "" }
    }
    return $pending
}

proc ::drtia::bench::ngread {f lf oncode} {
    variable pipe
    while {[gets $f line] >= 0} {
        puts $lf $line
        if {$oncode ne "" && [regexp {^RESULT \S+ (\S+)} $line -> code] && $code ni $pipe($f,seen)} {
            lappend pipe($f,seen) $code
            {*}$oncode $code
        }
    }
    if {[eof $f]} {
        fileevent $f readable {}
        set pipe($f) 1
    }
}

# Parse RESULT lines; every figure of the bench for every code must be there.
proc ::drtia::bench::parse {bench text codes} {
    variable defs
    set got [dict create]
    foreach {- fig code val} [regexp -all -line -inline {^RESULT (\S+) (\S+) ?(\S*)$} $text] {
        dict set got $fig,$code $val
    }
    set missing {}
    set out {}
    foreach {fig unit} [dict get $defs $bench] {
        foreach c $codes {
            if {![dict exists $got $fig,$c]} {
                lappend missing "$fig@$c"
                continue
            }
            set v [dict get $got $fig,$c]
            if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
                lappend missing "$fig@$c (got '$v')"
                continue
            }
            lappend out [dict create figure $fig value [expr {double($v)}] unit $unit code $c]
        }
    }
    if {[llength $missing]} {
        # the first ngspice error explains it, when there is one
        set why ""
        regexp -line {^.*[Ee]rror.*$} $text why
        ::drtia::fail "$bench: not measured: [join [lrange $missing 0 5] {, }][expr {[llength $missing] > 6 ? " ..." : ""}][expr {$why ne "" ? " -- ngspice: [string trim $why]" : ""}]"
    }
    return $out
}

# Figures derived from measured ones.
proc ::drtia::bench::derive {bench rows} {
    if {$bench ni {step mc}} { return [::drtia::block::derive $bench $rows] }
    set zt [dict create]
    foreach r $rows {
        if {[dict get $r figure] eq "zt"} { dict set zt [dict get $r code] [dict get $r value] }
    }
    set all [::drtia::code::all]
    set out $rows
    for {set k 0} {$k < [llength $all]} {incr k} {
        set c [lindex $all $k]
        if {![dict exists $zt $c]} continue
        lappend out [dict create figure zt_err value [expr {[dict get $zt $c] - (60.0 + 4.0 * $k)}] unit dB code $c]
        if {$k > 0 && [dict exists $zt [lindex $all $k-1]]} {
            set s [expr {[dict get $zt $c] - [dict get $zt [lindex $all $k-1]]}]
            lappend out [dict create figure step_err value [expr {$s - 4.0}] unit dB code $c]
        }
    }
    return $out
}

# The netlist a run uses: the schematic (assembled from spice/, plus the
# bench's variant) or the extracted view.
proc ::drtia::bench::netlist_for {bench o} {
    if {[dict get $o netlist] ne ""} { return [dict get $o netlist] }
    set view [dict get $o view]
    if {[dict get $o block] ne "core" || $view in {core-c core-rc}} {
        return [::drtia::block::netlist [dict get $o block] $view]
    }
    if {$view in {c rc}} {
        set p [::drtia::pex::path $view]
        if {![file exists $p]} { ::drtia::fail "no extracted netlist $p (run drtia pex first)" }
        set f [::drtia::pex::bench_netlist $view $p]
        if {$bench ne "cmfb"} { return $f }
        # the flat extracted core keeps the schematic net names: break the
        # gates of each stage's sense devices (every finger; in the rc view
        # each finger's gate is a node XSk.cm.tN of the net's R network,
        # cut off from it) the same way
        set t [::drtia::readfile $f]
        set add {}
        foreach k {1 2 3} {
            set n [regsub -all -line -nocase "^(X\\S+ \\S+) XS$k\\.cm(?:\\.\[nt\]\[0-9\]+)? (\\S+ \\S+ sky130_fd_pr__pfet_01v8 .*)\$" $t "\\1 XS$k.cmx \\2" t]
            if {$n == 0} { ::drtia::fail "cmfb on the extracted view: no device with gate XS$k.cm found" }
            lappend add "Lbrk$k XS$k.cm XS$k.cmx 1e9" "Cbrk$k XS$k.cmx inj$k 1" "Vinj$k inj$k 0 dc 0 ac 0"
        }
        set lines [split $t \n]
        set i [lsearch -regexp -nocase $lines {^\.subckt\s+drtia_core\s}]
        set j [lsearch -start $i -regexp -nocase $lines {^\.ends}]
        set lines [linsert $lines $j {*}$add]
        set t [join $lines \n]
        set out [file join [::drtia::build_dir netlist] drtia_${view}_cmfb.spice]
        ::drtia::writefile $out $t
        return $out
    }
    if {$bench eq "cmfb"} {
        set p [file join [::drtia::build_dir netlist] drtia_cmfb.spice]
        set t [break_cmfb [::drtia::netlist::text]]
        if {![file exists $p] || [::drtia::readfile $p] ne $t} { ::drtia::writefile $p $t }
        return $p
    }
    return [::drtia::netlist::write drtia]
}

# Run one bench for a list of codes; returns result rows (dicts) with the
# conditions attached, and writes them to the results file. ngspice runs in
# a folder of this process alone, renamed to the run folder when it ends,
# so two identical runs started together never write into one folder.
proc ::drtia::bench::run {bench o codes} {
    set o [dict merge [defaults] $o]
    set id [runid $bench $o $codes]
    set dir [file join [::drtia::build_dir sim] $id]
    set tmp $dir.tmp[pid]
    file delete -force $tmp
    set netlist [netlist_for $bench $o]
    set t0 [clock milliseconds]
    set n [llength $codes]
    set on [list ::drtia::bench::code_done $bench $o $n $t0]
    set rc [catch {ngspice $tmp [deck $bench $o $codes $netlist $tmp] $on} text opt]
    catch {file delete -force $dir}
    if {[catch {file rename $tmp $dir}]} { file delete -force $tmp }
    if {$rc} {
        return -options $opt [string map [list $tmp $dir] $text]
    }
    set rows [derive $bench [parse $bench $text $codes]]
    set cond [conditions $bench $o]
    set out {}
    foreach r $rows { lappend out [dict merge $r $cond] }
    set path [file join [::drtia::build_dir results] $id.tsv]
    ::drtia::results::write $path $out
    return [list $out $path]
}

# Progress of a run: one line per code as ngspice measures it (stderr);
# a parent drtia reads these lines from its child's output.
proc ::drtia::bench::code_done {bench o n t0 code} {
    variable ndone
    if {![info exists ndone] || $ndone(t0) != $t0} { array set ndone [list t0 $t0 k 0] }
    incr ndone(k)
    ::drtia::note [format "progress: %s %s code %s measured (%d/%d), %.1f s" $bench [dict get $o corner] \
        $code $ndone(k) $n [expr {([clock milliseconds] - $t0) / 1000.0}]]
}
