# DRC of the drtia_core layout: Magic's full deck (drc(full), full check,
# not incremental), Magic's antenna check (the kit's check_antenna.py
# recipe) and KLayout's sky130A_mr.drc with every switch that applies to a
# block (feol, beol, offgrid, floating_met; not seal: a block has no seal
# ring; sram_exclude at its default, there is no SRAM; thr=2), then the
# layout check. Density and fill are out of scope for a block. Any error is
# a failure; nothing is waived. Each tool's exit status and log are read:
# a deck that did not run to its end is a failure, not an empty report.
namespace eval ::drtia::drc {}

# Magic full DRC of $dir/drtia_core.mag: dict rule -> count
proc ::drtia::drc::magic {dir} {
    set log [file join [::drtia::build_dir drc] magic_[file tail $dir].log]
    set out [::drtia::layout::magic [file join [::drtia::layout::srcdir] drc.tcl] \
        [dict create DRTIA_LAYOUT $dir] $log]
    if {[regexp {DRCERROR ([^\n]*)} $out -> why]} { ::drtia::fail "Magic DRC failed: $why (see $log)" }
    if {![regexp {DRCTOTAL (\d+)} $out -> total]} { ::drtia::fail "Magic DRC gave no total (see $log)" }
    set counts [dict create]
    foreach line [split $out \n] {
        if {[regexp {^DRC (\d+) (.*)$} $line -> n why]} { dict incr counts $why $n }
    }
    set sum 0
    dict for {k v} $counts { incr sum $v }
    if {$sum != $total} { ::drtia::fail "Magic DRC: per-rule counts ($sum) do not add up to the total ($total)" }
    return $counts
}

# Magic antennacheck of $dir/drtia_core.mag (in a scratch copy): dict
# rule -> count
proc ::drtia::drc::antenna {dir} {
    set d [::drtia::build_dir drc antenna_[file tail $dir]]
    foreach f [glob -nocomplain -directory $d *] { file delete $f }
    foreach f [glob -directory $dir *.mag] { file copy -force $f $d }
    set log [file join [::drtia::build_dir drc] antenna_[file tail $dir].log]
    set out [::drtia::layout::magic [file join [::drtia::layout::srcdir] antenna.tcl] \
        [dict create DRTIA_LAYOUT $d] $log]
    if {[regexp {ANTENNAERROR ([^\n]*)} $out -> why]} { ::drtia::fail "Magic antenna check failed: $why (see $log)" }
    if {![regexp {ANTENNA (\d+)} $out -> n] || ![string match "*antennacheck finished*" $out]} {
        ::drtia::fail "Magic antenna check did not finish (see $log)"
    }
    return [expr {$n ? [dict create "antenna ratio (sky130A.tech antenna rules)" $n] : {}}]
}

# Rule -> count from a KLayout report database (lyrdb XML).
proc ::drtia::drc::lyrdb_counts {text} {
    set counts [dict create]
    # items: <item> ... <category>'name'</category> ...
    foreach {- cat} [regexp -all -inline {<item>\s*(?:<tags/>\s*|<tags>[^<]*</tags>\s*)?<category>([^<]*)</category>} $text] {
        dict incr counts [string trim $cat ']
    }
    return $counts
}

# KLayout sky130A_mr.drc on $dir/drtia_core.gds: dict rule -> count
proc ::drtia::drc::klayout {dir} {
    set kl [::drtia::need_tool klayout]
    set deck [file join [::drtia::pdk] libs.tech klayout drc sky130A_mr.drc]
    if {![file exists $deck]} { ::drtia::fail "KLayout deck missing: $deck" }
    set d [::drtia::build_dir drc]
    set rep [file join $d klayout_[file tail $dir].lyrdb]
    set log [file join $d klayout_[file tail $dir].log]
    file delete $rep
    set c [::drtia::layout::cell]
    set gds [file join $dir $c.gds]
    if {![file exists $gds]} { ::drtia::fail "no $gds (run drtia layout first)" }
    if {[catch {exec $kl -b -r $deck -rd input=$gds -rd top_cell=$c -rd report=$rep \
            -rd feol=1 -rd beol=1 -rd offgrid=1 -rd floating_met=1 -rd thr=2 >& $log} msg]} {
        ::drtia::fail "KLayout DRC failed: $msg (see $log)"
    }
    if {![file exists $rep]} { ::drtia::fail "KLayout wrote no report (see $log)" }
    set text [::drtia::readfile $rep]
    set why [klayout_incomplete [::drtia::readfile $log] $text]
    if {$why ne ""} { ::drtia::fail "KLayout DRC did not run to its end: $why (see $log)" }
    set counts [lyrdb_counts $text]
    set n [regexp -all {<item>} $text]
    set sum 0
    dict for {k v} $counts { incr sum $v }
    if {$sum != $n} { ::drtia::fail "KLayout report: $n items but $sum attributed to rules ($rep)" }
    return $counts
}

# Did the deck run every group asked for to its end? Empty when it did.
# The report names a category for every rule the deck reached, so one rule
# of each group must be there, and the last rule of the deck (offgrid).
proc ::drtia::drc::klayout_incomplete {log rep} {
    if {[regexp -line {^.*(ERROR|[Ee]rror:|Exception).*$} $log line]} { return "log: [string trim $line]" }
    if {![string match "*Total elapsed*" $log]} { return "log has no end (Total elapsed)" }
    set cats [lmap {- c} [regexp -all -inline {<category>\s*<name>([^<]*)</name>} $rep] { set c }]
    foreach {grp rule} {feol poly.1a beol m1.1 floating_met m1.x floating_met m5.x offgrid areaid_re_OFFGRID} {
        if {$rule ni $cats} { return "no rule $rule of group $grp in the report" }
    }
    return ""
}

proc ::drtia::drc::show {tool counts} {
    set total 0
    dict for {k v} $counts { incr total $v }
    puts "$tool: $total error[expr {$total == 1 ? "" : "s"}]"
    foreach k [lsort [dict keys $counts]] {
        puts [format "  %6d  %s" [dict get $counts $k] $k]
    }
    return $total
}

proc ::drtia::drc::run {o} {
    ::drtia::layout::set_block $o
    set dir [::drtia::layout::dir]
    ::drtia::layout::need_layout $dir
    set t0 [clock milliseconds]
    set nm [show "Magic drc(full)" [magic $dir]]
    set na [show "Magic antennacheck" [antenna $dir]]
    set nk [show "KLayout sky130A_mr.drc (feol beol offgrid floating_met)" [klayout $dir]]
    puts "layoutcheck:"
    set nc [::drtia::layout::report_check [::drtia::layout::check $dir]]
    puts [format "drc: Magic %d, antenna %d, KLayout %d, layout check %d failed, %.1f s" $nm $na $nk $nc \
        [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return [expr {($nm + $na + $nk + $nc) > 0}]
}

::drtia::cli::command drc "full DRC of the layout: Magic drc(full) and antennacheck, KLayout sky130A_mr.drc, plus the layout check" {
    {-block {enum {core rx}} core "core (drtia_core) or rx (the receiver top drtia_rx)"}
} ::drtia::drc::run
