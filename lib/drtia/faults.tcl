# Planted schematic faults: each is planted in a copy of spice/ under the
# build folder, the spec check runs on the copy, and the fault counts as
# caught only when the check fails on the row named for it (and that row
# passes on the unfaulted circuit).
namespace eval ::drtia::faults {
    # name file {regexp replacement ...} rows description
    variable table {
        rf_segment rf_array.spice
            {{=scale XU1_0_0 l} 3}
            step
            "one feedback segment oversized (branch 1, unit length x3)"
        load_tracking core.spice
            {{^(XS[12] \S+ \S+ \S+ \S+ pb vcm VDD VSS) sb1 sb2 sb3 sb4 (drtia_stage[12])$} {\1 lb1 lb2 lb3 lb4 \2}
             {^(XFB INM OUTP [^\n]*)$} {\1
* planted fault: the load arrays see lbj = NOR(Bj, sb1), so at code 0000
* they keep their top-gain setting; every other code is unchanged
XF1PA f1x B1 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
XF1PB lb1 sb1 f1x VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
XF1NA lb1 B1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XF1NB lb1 sb1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XF2PA f2x B2 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
XF2PB lb2 sb1 f2x VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
XF2NA lb2 B2 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XF2NB lb2 sb1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XF3PA f3x B3 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
XF3PB lb3 sb1 f3x VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
XF3NA lb3 B3 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XF3NB lb3 sb1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XF4PA f4x B4 VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
XF4PB lb4 sb1 f4x VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1
XF4NA lb4 B4 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
XF4NB lb4 sb1 VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1
}}
            peak
            "load tracking removed from code 0000 (load arrays held at the top-gain setting)"
        input_pair stage.spice
            {{=scale XPA W} 0.5}
            vos
            "first-stage input device mis-sized (XPA of stage 1 at half its W)"
        vga_segment vga.spice
            {{=scale XR3P l} 1.6}
            vga_step
            "VGA ladder segment R3 (P side) 1.6 times too long"
        driver_device driver.spice
            {{^(XF[AB] VDD g[pm] (f[ab]) \2 sky130_fd_pr__nfet_01v8) W=200 (L=0\.15) nf=40( .*)?$} {\1 W=50 \3 nf=10\4}}
            drv_s22
            "driver output followers mis-sized (W 200 um -> 50 um)"
        bias_mirror rx_bias.spice
            {{^(XPD IDR pc VDD VDD sky130_fd_pr__pfet_01v8) W=320 (L=2) nf=16( .*)?$} {\1 W=80 \2 nf=4\3}}
            rx_s22
            "shared bias mis-mirrored: the driver gets Ib/4, not Ib"
        dcc_sink dcc.spice
            {{^(XSN INP) g (VSS VSS .*)$} {\1 VSS \2}}
            rx_dc_vcore
            "DC cancellation's sink cut off its integrator (gate on VSS)"
    }
    # faults of the phase-2 blocks (drtia faults -block rx); the block of a
    # fault is the block of its rows (spec tables spec_vga, spec_driver, spec_rx)
}

# Mismatch-sensitive faults, caught by the Monte Carlo run on offset (the
# block of a fault is that of its row: vos is the core's, rx_vos20 the
# chain's, run by drtia mc -block rx). Neither moves the nominal offset,
# which the symmetric circuit keeps at zero: only mismatch shows them.
namespace eval ::drtia::faults {
    variable mctable {
        tiny_pair stage.spice
            {{^(XP[AB] o[mp] i[pm] s[ab] vdd sky130_fd_pr__pfet_01v8) W=\S+ (L=0\.15) nf=\d+( .*)?$} {\1 W=2 \2 nf=1}}
            vos
            "stage-1 input pair drawn tiny (W 2 um each)"
        driver_dc_coupled driver.spice
            {{^(XF[AB] VDD) g([pm]) (f[ab] .*)$} {\1 IN\2 \3} {^(XF[AB] VDD IN)p } {\1P } {^(XF[AB] VDD IN)m } {\1M }}
            rx_vos20
            "driver's input coupling bypassed: the VGA's mismatched stage-2 pair and loads reach the pins"
    }
}

proc ::drtia::faults::plant {name file edits dir} {
    set src [::drtia::netlist::srcdir]
    file delete -force $dir
    file mkdir $dir
    foreach f [glob -directory $src *.spice] { file copy $f $dir }
    set p [file join $dir $file]
    set t [::drtia::readfile $p]
    set n 0
    foreach {re sub} $edits {
        if {[string match "=scale *" $re]} {
            # multiply one parameter of one device: {=scale DEVICE PARAM} FACTOR
            lassign $re - dev par
            if {![regexp -line "^($dev \[^\\n\]* $par=)(\\S+)(.*)\$" $t line a v b]} {
                ::drtia::fail "fault $name: no $dev with $par= in $file"
            }
            set t [string map [list $line "$a[expr {$v * $sub}]$b"] $t]
            incr n
            continue
        }
        set k [regsub -all -line -- $re $t $sub t]
        if {$k == 0} { ::drtia::fail "fault $name: pattern did not match in $file: $re" }
        incr n $k
    }
    ::drtia::writefile $p $t
    return $n
}

# Run drtia check in a child with the given environment; returns
# {status rows} where rows maps id,point -> PASS/FAIL.
proc ::drtia::faults::check {envmap args} {
    set exe [info nameofexecutable]
    set drtia [file join $::drtia::root drtia]
    set saved {}
    foreach {k v} $envmap {
        lappend saved $k [expr {[info exists ::env($k)] ? [list 1 $::env($k)] : [list 0 ""]}]
        set ::env($k) $v
    }
    # the check's progress goes straight to our stderr
    set st [catch {exec $exe $drtia check {*}$args 2>@stderr} out opt]
    foreach {k s} $saved {
        if {[lindex $s 0]} { set ::env($k) [lindex $s 1] } else { unset -nocomplain ::env($k) }
    }
    set rows [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\S+)\s+(typ|slow|fast|cold|hot)\s.*\s(PASS|FAIL|report)(\s|$)} $line -> id pt res]} {
            dict set rows $id,$pt $res
        }
    }
    set status [expr {$st == 0 ? 0 : 1}]
    return [list $status $rows $out]
}

proc ::drtia::faults::mcrun {envmap args} {
    set saved {}
    foreach {k v} $envmap {
        lappend saved $k [expr {[info exists ::env($k)] ? [list 1 $::env($k)] : [list 0 ""]}]
        set ::env($k) $v
    }
    set st [catch {exec [info nameofexecutable] [file join $::drtia::root drtia] mc {*}$args 2>@stderr} out]
    foreach {k s} $saved {
        if {[lindex $s 0]} { set ::env($k) [lindex $s 1] } else { unset -nocomplain ::env($k) }
    }
    return [list [expr {$st != 0}] $out]
}

# Block of a fault: that of its first row's spec table.
proc ::drtia::faults::block_of {rows} {
    return [dict get [::drtia::spec::row [lindex [split $rows ,] 0]] block]
}

proc ::drtia::faults::run {o} {
    variable table
    ::drtia::need_tool ngspice
    ::drtia::pdk
    set points [dict get $o -points]
    foreach p [split $points ,] { ::drtia::corner::point $p }
    set t0 [clock milliseconds]
    variable mctable
    # -block core: the core's faults and its Monte Carlo fault; rx: the
    # phase-2 blocks' faults; all: both
    set sel [dict get $o -block]
    set keep {}
    foreach {name file edits rows desc} $table {
        set core [expr {[block_of $rows] eq "core"}]
        if {$sel eq "all" || ($sel eq "core") == $core} { lappend keep $name $file $edits $rows $desc }
    }
    set table $keep
    set nomc [dict get $o -nomc]
    set keep {}
    foreach {name file edits rows desc} $mctable {
        set core [expr {[block_of $rows] eq "core"}]
        if {$sel eq "all" || ($sel eq "core") == $core} { lappend keep $name $file $edits $rows $desc }
    }
    set mctable $keep
    set rowsall [dict create]
    foreach {name file edits rows desc} $table { dict lappend rowsall [block_of $rows] {*}[split $rows ,] }
    set nsteps [expr {[dict size $rowsall] + [llength $table] / 5 + ($nomc ? 0 : [llength $mctable] / 5)}]
    set step 0
    set common [list -points $points -j [dict get $o -j]]
    if {[dict get $o -short]} { lappend common -short }
    set base [::drtia::build_dir faults]
    set ref [dict create]
    dict for {blk ids} $rowsall {
        set ids [lsort -unique $ids]
        ::drtia::jobs::step "drtia faults" [incr step] $nsteps $t0 "unfaulted circuit, block $blk, rows [join $ids ,]"
        lassign [check [list DRTIA_BUILD [file join $base none]] {*}$common -block $blk -rows [join $ids ,]] st0 r out0
        set ref [dict merge $ref $r]
    }
    set missed 0
    puts [format "%-14s %-7s %-46s %s" fault row "planted" result]
    foreach {name file edits rows desc} $table {
        set dir [file join $base $name]
        plant $name $file $edits [file join $dir spice]
        ::drtia::jobs::step "drtia faults" [incr step] $nsteps $t0 $name
        lassign [check [list DRTIA_BUILD [file join $dir build] DRTIA_SPICE [file join $dir spice]] \
            {*}$common -block [block_of $rows] -rows $rows] st got out
        foreach row [split $rows ,] {
            set hit {}
            set clean 1
            foreach pt [split $points ,] {
                if {[dict exists $got $row,$pt] && [dict get $got $row,$pt] eq "FAIL"} { lappend hit $pt }
                if {![dict exists $ref $row,$pt] || [dict get $ref $row,$pt] ne "PASS"} { set clean 0 }
            }
            if {!$clean} {
                set res "NOT VALID: row $row does not pass on the unfaulted circuit"
                incr missed
            } elseif {$st != 0 && [llength $hit]} {
                set res "CAUGHT by $row at [join $hit ,]"
            } else {
                set res "MISSED: check passed row $row"
                incr missed
            }
            puts [format "%-14s %-7s %-46s %s" $name $row [string range $desc 0 45] $res]
        }
    }
    set nf [expr {[llength $table] / 5}]
    if {!$nomc} {
        foreach {name file edits rows desc} $mctable {
            incr nf
            set dir [file join $base $name]
            plant $name $file $edits [file join $dir spice]
            ::drtia::jobs::step "drtia faults" [incr step] $nsteps $t0 "$name (Monte Carlo, 40 samples)"
            lassign [mcrun [list DRTIA_BUILD [file join $dir build] DRTIA_SPICE [file join $dir spice]] \
                -block [block_of $rows] -n 40 -seed 7 -vdd 1.62 -corner ss -short -j [dict get $o -j]] st out
            set nvos [regexp -all -line "^sample \\d+ .*FAILS:.*\\m$rows\\M" $out]
            regexp {yield (\d+/\d+)} $out -> y
            if {$st != 0 && $nvos > 0} {
                set res "CAUGHT by mc: $nvos samples fail on $rows (yield $y)"
            } else {
                set res "MISSED: mc yield [expr {[info exists y] ? $y : "?"}], $nvos samples fail on $rows"
                incr missed
            }
            puts [format "%-14s %-7s %-46s %s" $name $rows [string range $desc 0 45] $res]
        }
    }
    puts "$nf faults, $missed missed"
    return [expr {$missed > 0}]
}

::drtia::cli::command faults "plant each schematic fault in a copy and require the spec check to catch it" {
    {-points {str}      typ,slow "PVT points for the check"}
    {-short  flag       ""    "short check form (CI)"}
    {-j      {int 1 64} 2     "parallel ngspice processes"}
    {-nomc   flag       ""    "skip the Monte Carlo (mismatch) faults"}
    {-block  {enum {all core rx}} all "faults of the core, of the phase-2 blocks (rx: VGA, driver, shared bias), or all"}
} ::drtia::faults::run
