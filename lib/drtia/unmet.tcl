# drtia unmet: print the not-yet-met list (spec/unmet.md), or rewrite its
# measured table from the last sign-off runs (make signoff). Exit 1 when
# the list is malformed.
namespace eval ::drtia::unmet {}

# The sign-off check runs whose summaries the list is written from.
proc ::drtia::unmet::signoff_opts {view} {
    return [dict create -view $view -points all -cpd 0.45e-12 -bias cg -short 0 -rows all]
}

proc ::drtia::unmet::write {path} {
    set old [::drtia::spec::unmet $path]
    set cause [dict create]
    foreach d [dict get $old measured] {
        dict set cause [dict get $d id],[dict get $d point],[dict get $d view] [dict get $d cause]
    }
    set rows {}
    set used {}
    foreach view {sch rc} {
        set f [::drtia::check::summary_path [signoff_opts $view]]
        if {![file exists $f]} {
            ::drtia::note "drtia unmet: no sign-off run of the $view view ($f); its rows stay as they were"
            foreach d [dict get $old measured] {
                if {[dict get $d view] eq $view} { lappend rows [lmap c {id point view code value limit run cause} {dict get $d $c}] }
            }
            continue
        }
        lappend used $f
        # rows of the other blocks' tables (phase 2) are not in the core's
        # sign-off: they stay as they were
        set coreids [lmap r [::drtia::spec::rows] {dict get $r id}]
        foreach d [dict get $old measured] {
            if {[dict get $d view] eq $view && [dict get $d id] ni $coreids} {
                lappend rows [lmap c {id point view code value limit run cause} {dict get $d $c}]
            }
        }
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
