# DRC of the drtia_core layout: Magic's full deck (drc(full), full check,
# not incremental) and KLayout's sky130A_mr.drc (feol, beol, offgrid) as a
# second opinion, then the layout check. Density and fill are out of scope
# for a block. Any error is a failure; nothing is waived.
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
    set gds [file join $dir drtia_core.gds]
    if {![file exists $gds]} { ::drtia::fail "no $gds (run drtia layout first)" }
    if {[catch {exec $kl -b -r $deck -rd input=$gds -rd top_cell=drtia_core -rd report=$rep \
            -rd feol=1 -rd beol=1 -rd offgrid=1 >& $log} msg]} {
        ::drtia::fail "KLayout DRC failed: $msg (see $log)"
    }
    if {![file exists $rep]} { ::drtia::fail "KLayout wrote no report (see $log)" }
    set text [::drtia::readfile $rep]
    set counts [lyrdb_counts $text]
    set n [regexp -all {<item>} $text]
    set sum 0
    dict for {k v} $counts { incr sum $v }
    if {$sum != $n} { ::drtia::fail "KLayout report: $n items but $sum attributed to rules ($rep)" }
    return $counts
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
    set dir [::drtia::layout::dir]
    ::drtia::layout::need_layout $dir
    set t0 [clock milliseconds]
    set nm [show "Magic drc(full)" [magic $dir]]
    set nk [show "KLayout sky130A_mr.drc (feol beol offgrid)" [klayout $dir]]
    puts "layoutcheck:"
    set nc [::drtia::layout::report_check [::drtia::layout::check $dir]]
    puts [format "drc: Magic %d, KLayout %d, layout check %d failed, %.1f s" $nm $nk $nc \
        [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return [expr {($nm + $nk + $nc) > 0}]
}

::drtia::cli::command drc "full DRC of the layout: Magic drc(full) and KLayout sky130A_mr.drc, plus the layout check" {
} ::drtia::drc::run
