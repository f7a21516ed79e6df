# drtia unmet: print the not-yet-met list (spec/unmet.md), or rewrite its
# measured table from the last sign-off runs (make signoff). Exit 1 when
# the list is malformed.
namespace eval ::drtia::unmet {}

# The sign-off check runs whose summaries the list is written from: the
# core on the schematic and on the extracted R+C view, and the phase-2
# blocks (VGA, driver, chain) on their schematic and the chain on the
# receiver top's own R+C extraction (issue 13), each over the matrix, in
# the full form, or in the short form (-short) where no full-form run exists
# (the R+C matrix in full takes about 4 h on 4 cores, docs/flow-speed.md).
proc ::drtia::unmet::signoff_runs {} {
    return {{core sch} {core rc} {vga sch} {driver sch} {rx sch} {rx rc}}
}

proc ::drtia::unmet::signoff_opts {view {blk core}} {
    set o [dict create -view $view -points all -cpd 0.45e-12 -bias cg -short 0 -rows all]
    if {$blk ne "core"} { dict set o -block $blk }
    return $o
}

proc ::drtia::unmet::write {path} {
    set old [::drtia::spec::unmet $path]
    set cause [dict create]
    foreach d [dict get $old measured] {
        dict set cause [dict get $d id],[dict get $d point],[dict get $d view] [dict get $d cause]
    }
    set cols {id point view code value limit run cause}
    set rows {}
    set used {}
    # (block, view) pairs whose rows a sign-off run rewrites; the others stay
    set done {}
    foreach run [signoff_runs] {
        lassign $run blk view
        set f [::drtia::check::summary_path [signoff_opts $view $blk]]
        # no full-form run: the short form's (-short) over the same matrix,
        # named as such in the list's header (its file name ends in _short)
        if {![file exists $f]} {
            set fs [::drtia::check::summary_path [dict replace [signoff_opts $view $blk] -short 1]]
            if {[file exists $fs]} { set f $fs }
        }
        if {![file exists $f]} {
            ::drtia::note "drtia unmet: no sign-off run of block $blk on the $view view ($f); its rows stay as they were"
            continue
        }
        lappend used $f
        lappend done $blk,$view
        set run [clock format [file mtime $f] -format %Y-%m-%d]
        set lines [lrange [split [string trim [::drtia::readfile $f]] \n] 1 end]
        foreach l $lines {
            lassign [split $l \t] id point value code margin res
            if {$res ni {FAIL UNMET} && ![string match "FAIL*" $res]} continue
            set r [::drtia::spec::row $id]
            set v [expr {$value eq "" ? "not measured" : [::drtia::results::show $value [dict get $r unit]]}]
            set k $id,$point,$view
            set c [expr {[dict exists $cause $k] ? [dict get $cause $k] : "measured by make signoff; cause not yet analysed"}]
            lappend rows [list $id $point $view $code $v [dict get $r limit] $run $c]
        }
    }
    # rows of a block and view no sign-off run rewrote stay as they were
    foreach d [dict get $old measured] {
        set blk [dict get [::drtia::spec::row [dict get $d id]] block]
        if {"$blk,[dict get $d view]" ni $done} { lappend rows [lmap c $cols {dict get $d $c}] }
    }
    # the file: header text, measured table, the not-built table as it was
    set t [::drtia::readfile $path]
    set head [string range $t 0 [expr {[string first "## Measured" $t] - 1}]]
    set nb [string range $t [string first "## Not built" $t] end]
    set m "## Measured\n\nWritten by `make signoff` (`drtia unmet -write`) from [join [lmap f $used {string cat build/check/ [file tail $f]}] {, }].\n\n"
    append m "| id | point | view | code | value | limit | run | cause |\n|----|-------|------|------|-------|-------|-----|-------|\n"
    foreach r $rows { append m "| [join [lmap c $r {string map {| \\|} $c}] { | }] |\n" }
    ::drtia::writefile $path "$head$m\n$nb"
    return [llength $rows]
}

proc ::drtia::unmet::run {o} {
    set path [::drtia::spec::unmet_path]
    if {[dict get $o -write]} {
        set n [write $path]
        puts "drtia unmet: wrote $n measured row(s) to $path"
    }
    set u [::drtia::spec::unmet $path]
    set m [dict get $u measured]
    set nb [dict get $u notbuilt]
    puts "not yet met ([::drtia::datasheet::rel $path]): [llength $m] measured, [llength $nb] not built"
    foreach d $m {
        puts [format "  %-9s %-18s %-3s %-5s %-14s limit %-12s (%s) %s" [dict get $d id] [dict get $d point] [dict get $d view] \
            [dict get $d code] [dict get $d value] [dict get $d limit] [dict get $d run] [dict get $d cause]]
    }
    foreach d $nb {
        puts [format "  %-16s not built: %s (issue %s)" [dict get $d id] [dict get $d figure] [dict get $d issue]]
    }
    # after a sign-off, a measured row means the sign-off did not pass
    return [expr {[dict get $o -write] && [llength $m] > 0}]
}

::drtia::cli::command unmet "print the not-yet-met list spec/unmet.md, or rewrite its measured rows from the last sign-off" {
    {-write flag "" "rewrite the measured table from the sign-off runs (make signoff); exit 1 when it holds a row"}
} ::drtia::unmet::run
