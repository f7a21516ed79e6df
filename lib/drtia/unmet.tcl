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

# The summary a sign-off run of (blk, view) wrote: its full form, or its
# short form where no full-form run exists. Fails when neither is there or
# the run that wrote it did not finish (its .started marker is left).
proc ::drtia::unmet::signoff_summary {blk view} {
    lassign [::drtia::check::matrix_summary [signoff_opts $view $blk]] o f
    set rel [::drtia::datasheet::rel $f]
    if {![file exists $f]} {
        ::drtia::fail "drtia unmet -write: no sign-off run of block $blk on the $view view ($rel; make signoff runs it): nothing written"
    }
    if {[file exists [::drtia::check::started_path $o]]} {
        ::drtia::fail "drtia unmet -write: the last sign-off run of block $blk on the $view view started but did not finish ([::drtia::datasheet::rel [::drtia::check::started_path $o]]): nothing written"
    }
    return $f
}

# The failing rows of one sign-off summary, checked line by line: {id point
# code value} with code the failing codes (a comma list). A line that does
# not parse, a row of another block, a point that is not one, a value that
# is not a number, or a required row that was not measured (a bench that
# crashed) fails, naming the file and line.
proc ::drtia::unmet::summary_fails {f blk} {
    set rel [::drtia::datasheet::rel $f]
    set lines [split [string trimright [::drtia::readfile $f] \n] \n]
    set head [split [lindex $lines 0] \t]
    if {[lrange $head 0 5] ne {id point value code margin result}} {
        ::drtia::fail "$rel line 1: not a check summary (header '[join $head { }]')"
    }
    set ids [lmap r [::drtia::spec::rows $blk] {dict get $r id}]
    set out {}
    set n 1
    foreach l [lrange $lines 1 end] {
        incr n
        set cells [split $l \t]
        if {[llength $cells] != [llength $head]} { ::drtia::fail "$rel line $n: [llength $cells] cells, the header has [llength $head]" }
        lassign $cells id point value code margin res failing
        if {$id ni $ids} { ::drtia::fail "$rel line $n: '$id' is not a row of block $blk" }
        if {[catch {::drtia::corner::point $point}]} { ::drtia::fail "$rel line $n: '$point' is not a PVT point" }
        if {$res ni {PASS FAIL UNMET STALE report info:PASS info:FAIL info:UNMET info:STALE}} { ::drtia::fail "$rel line $n: result '$res' is not a verdict" }
        if {$value eq ""} {
            if {$res in {FAIL UNMET}} { ::drtia::fail "$rel line $n: $id at $point was not measured (a bench of the sign-off run crashed): run it again" }
            continue
        }
        if {![string is double -strict $value] || ![string is double -strict $margin]} {
            ::drtia::fail "$rel line $n: value '$value' or margin '$margin' of $id at $point is not a number"
        }
        if {$res ni {FAIL UNMET}} continue
        lappend out [list $id $point [expr {$failing ne "" ? $failing : $code}] $value]
    }
    return $out
}

proc ::drtia::unmet::write {path} {
    set old [::drtia::spec::unmet $path]
    set cause [dict create]
    foreach d [dict get $old measured] {
        dict set cause [dict get $d id],[dict get $d point],[dict get $d view] [dict get $d cause]
    }
    set cols {id point view code value limit run cause}
    set rows {}
    set src ""
    set today [clock format [clock seconds] -format %Y-%m-%d]
    # every sign-off run must be there and whole before anything is written
    foreach run [signoff_runs] {
        lassign $run blk view
        set f [signoff_summary $blk $view]
        set date [clock format [file mtime $f] -format %Y-%m-%d]
        set form [expr {[string match *_short.tsv $f] ? "short form" : "full form"}]
        set kept 0
        set new 0
        foreach x [summary_fails $f $blk] {
            lassign $x id point code value
            set r [::drtia::spec::row $id]
            set k $id,$point,$view
            if {[dict exists $cause $k]} { incr kept; set c [dict get $cause $k] } else { incr new; set c "measured by make signoff; cause not yet analysed" }
            lappend rows [list $id $point $view $code [::drtia::results::show $value [dict get $r unit]] [dict get $r limit] $date $c]
        }
        append src "- $blk, $view: `[::drtia::datasheet::rel $f]` ($form, $date): [expr {$kept + $new}] row(s), $kept of them on the list before (cause kept), $new new\n"
    }
    # the file: header text, measured table, the not-built table as it was
    set t [::drtia::readfile $path]
    set head [string range $t 0 [expr {[string first "## Measured" $t] - 1}]]
    set nb [string range $t [string first "## Not built" $t] end]
    set m "## Measured\n\nWritten by `make signoff` (`drtia unmet -write`) on $today, every row from the last sign-off run of its block and view (none kept from an earlier run):\n\n$src\n"
    append m "| id | point | view | code | value | limit | run | cause |\n|----|-------|------|------|-------|-------|-----|-------|\n"
    foreach r $rows { append m "| [join [lmap c $r {string map {| \\|} $c}] { | }] |\n" }
    set text "$head$m\n$nb"
    # the new list is checked whole before it replaces the old one
    ::drtia::spec::unmet_text $text [::drtia::datasheet::rel $path]
    ::drtia::writefile $path $text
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
