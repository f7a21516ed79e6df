# The specification table (spec/spec.md): parsing and judging.
namespace eval ::drtia::spec {
    variable cols {id figure brief limit unit bench measure codes points reason}
    # the block whose table rows/row read (drtia sim|check -block); each block
    # has its own table (block.tcl), all in the same format
    variable block core
}

proc ::drtia::spec::path {{blk ""}} {
    variable block
    if {$blk eq ""} { set blk $block }
    if {$blk eq "core" && [info exists ::env(DRTIA_SPEC)] && $::env(DRTIA_SPEC) ne ""} { return $::env(DRTIA_SPEC) }
    return [::drtia::block::spec_file $blk]
}

# Rows of the table as dicts; the limit is parsed into op and value. Every
# cell is checked: a limit is <= X, >= X, |x| <= X or report with X a
# number and at most one scale suffix; ids are unique; bench, measure,
# codes and points are ones of the block. A bad cell is one line naming the
# file, line and cell.
proc ::drtia::spec::rows {{blk ""}} {
    variable cols
    variable block
    if {$blk eq ""} { set blk $block }
    set path [path $blk]
    set text [::drtia::readfile $path]
    # parsed once per text: a check asks for rows thousands of times
    variable parsed
    if {[info exists parsed($blk,$path)] && [lindex $parsed($blk,$path) 0] eq $text} { return [lindex $parsed($blk,$path) 1] }
    set file [::drtia::datasheet::rel $path]
    set rows {}
    set ids {}
    set n 0
    set ln 0
    foreach line [split $text \n] {
        incr ln
        if {![string match |* [string trim $line]]} continue
        incr n
        if {$n == 1} {
            set head [lmap c [lrange [split [string trim $line] |] 1 end-1] {string trim $c}]
            if {$head ne $cols} { ::drtia::fail "$file line $ln: the table's header is '[join $head { | }]', expected '[join $cols { | }]'" }
            continue
        }
        if {$n == 2} continue
        set line [string map {\\| \x01} [string trim $line]]
        set cells {}
        foreach c [lrange [split $line |] 1 end-1] {
            lappend cells [string trim [string map {\x01 |} $c]]
        }
        if {[llength $cells] != [llength $cols]} {
            ::drtia::fail "$file line $ln: [llength $cells] cells, expected [llength $cols] ([join $cols {, }])"
        }
        set r [dict create]
        foreach c $cols v $cells { dict set r $c $v }
        set id [dict get $r id]
        set at "$file line $ln, row $id"
        if {![regexp {^[a-z][a-z0-9_]*$} $id]} { ::drtia::fail "$file line $ln, cell id: '$id' is not a row id (lower-case letters, digits, _)" }
        if {$id in $ids} { ::drtia::fail "$at, cell id: '$id' is a second row of that id" }
        lappend ids $id
        # bench and measure: a bench of the block and a figure it measures
        set short [dict get $r bench]
        if {$short ni [::drtia::block::benches $blk]} {
            ::drtia::fail "$at, cell bench: '$short' is not a bench of block $blk ([join [::drtia::block::benches $blk] {, }])"
        }
        dict set r bench [::drtia::block::bench $blk $short]
        set figs [dict keys [::drtia::bench::units [dict get $r bench]]]
        if {[dict get $r measure] ni $figs} {
            ::drtia::fail "$at, cell measure: '[dict get $r measure]' is not a figure of bench $short ([join $figs {, }])"
        }
        # codes: all, or codes of the block
        if {[dict get $r codes] eq "all"} {
            dict set r codes [::drtia::block::codes $blk]
        } else {
            set cs [split [dict get $r codes] ,]
            foreach c $cs {
                if {$c ni [::drtia::block::codes $blk]} {
                    ::drtia::fail "$at, cell codes: '$c' is not a code of block $blk ([join [::drtia::block::codes $blk] {, }])"
                }
            }
            dict set r codes $cs
        }
        # points: the check's named points, mc, matrix, or a matrix point
        set pts [split [dict get $r points] ,]
        if {![llength $pts]} { ::drtia::fail "$at, cell points: empty" }
        foreach p $pts {
            if {$p in {mc matrix} || ![catch {::drtia::corner::point $p}]} continue
            ::drtia::fail "$at, cell points: '$p' is not a point (typ, slow, fast, cold, hot, mc, matrix or a matrix point such as ss-hh_1.62V_-40C)"
        }
        dict set r points $pts
        dict set r block $blk
        set lim [dict get $r limit]
        if {$lim eq "report"} {
            dict set r op report
            dict set r lim 0
        } elseif {[regexp {^(\|x\|\s*)?(<=|>=)\s*(\S+)$} $lim -> abs op val]} {
            dict set r op [expr {$abs ne "" ? "abs$op" : $op}]
            # a bad number is a failure of the table here, not a usage error
            if {[catch {::drtia::num::parse $val "$at, cell limit"} v]} { ::drtia::fail $v }
            dict set r lim $v
        } else {
            ::drtia::fail "$at, cell limit: '$lim' is not <= X, >= X, |x| <= X or report"
        }
        lappend rows $r
    }
    if {![llength $rows]} { ::drtia::fail "spec table $file has no rows" }
    set parsed($blk,$path) [list $text $rows]
    return $rows
}

# A row by id: the current block's table first, then the other blocks'.
proc ::drtia::spec::row {id} {
    variable block
    foreach b [concat [list $block] [::drtia::block::names]] {
        foreach r [rows $b] { if {[dict get $r id] eq $id} { return $r } }
    }
    ::drtia::fail "spec table has no row '$id'"
}

# Row ids of every block's table.
proc ::drtia::spec::all_ids {} {
    set ids {}
    foreach b [::drtia::block::names] { foreach r [rows $b] { lappend ids [dict get $r id] } }
    return $ids
}

# Margin of a value against a row: positive passes, in the row's unit.
proc ::drtia::spec::margin {r v} {
    set l [dict get $r lim]
    switch -- [dict get $r op] {
        <=      { return [expr {$l - $v}] }
        >=      { return [expr {$v - $l}] }
        abs<=   { return [expr {$l - abs($v)}] }
        report  { return 0.0 }
    }
}

proc ::drtia::spec::passes {r v} {
    if {[dict get $r op] eq "report"} { return 1 }
    return [expr {[margin $r $v] >= 0}]
}

# Judge result rows (from results files) against the table.
# Returns a list of dicts: id point value code margin pass required (worst
# code), failing (every code past the limit: {code value} pairs); required is 0 where the table does not ask for the row at that point
# (such results are information, not a verdict).
proc ::drtia::spec::judge {specrows results point {anybench 0}} {
    set out {}
    foreach r $specrows {
        set required [expr {$point in [dict get $r points] ||
            ("matrix" in [dict get $r points] && [regexp {^[a-z-]+_[0-9.]+V_-?[0-9]+C$} $point])}]
        set worst ""
        set failing {}
        foreach x $results {
            if {[dict exists $x point] && [dict get $x point] ne $point} continue
            if {[dict get $x figure] ne [dict get $r measure]} continue
            if {!$anybench && [dict get $x bench] ne [dict get $r bench]} continue
            if {[dict get $x code] ni [dict get $r codes]} continue
            set v [dict get $x value]
            set m [margin $r $v]
            if {[dict get $r op] ne "report" && $m < 0} { lappend failing [list [dict get $x code] $v] }
            if {$worst eq "" || $m < [dict get $worst margin] ||
                ([dict get $r op] eq "report" && $v > [dict get $worst value])} {
                set worst [dict create value $v code [dict get $x code] margin $m]
            }
        }
        if {$worst eq ""} {
            lappend out [dict create id [dict get $r id] point $point value "" code "" margin "" pass 0 missing 1 required $required failing {}]
            continue
        }
        lappend out [dict merge $worst [dict create id [dict get $r id] point $point \
            pass [passes $r [dict get $worst value]] missing 0 required $required failing $failing]]
    }
    return $out
}

# --- the not-yet-met list (spec/unmet.md) -----------------------------------
# Two tables. "Measured": spec rows that failed at a point in the last
# sign-off run (make signoff writes them), keyed by id, point and view, with
# the failing codes (a comma list) and the worst value. A check treats a
# failure there as UNMET (listed, printed, not a new failure) only while
# every failing code is a listed one and no value is worse than the listed
# one by more than half its last printed digit (tolerance); otherwise it is
# FAIL, "regressed". A listed row that passes now is STALE (a failure: the
# list must be rewritten). "Not built": figures of the brief with no check yet.
namespace eval ::drtia::spec {
    variable ucols {id point view code value limit run cause}
    variable ncols {id figure issue}
}

proc ::drtia::spec::unmet_path {} {
    if {[info exists ::env(DRTIA_UNMET)] && $::env(DRTIA_UNMET) ne ""} { return $::env(DRTIA_UNMET) }
    return [file join $::drtia::root spec unmet.md]
}

# Parse the list: {measured {dict ...} notbuilt {dict ...}}. Both sections
# and their headers must be there; every cell of a measured row is checked
# (a spec row, a PVT point, a view and codes of its block, a value in its
# unit or "not measured", the table's limit, a date, a cause). Anything else
# fails with one line naming the file and line.
proc ::drtia::spec::unmet {{path ""}} {
    if {$path eq ""} { set path [unmet_path] }
    if {![file exists $path]} { ::drtia::fail "not-yet-met list $path is missing" }
    return [unmet_text [::drtia::readfile $path] [::drtia::datasheet::rel $path]]
}

proc ::drtia::spec::unmet_text {text file} {
    variable ucols
    variable ncols
    set out [dict create measured {} notbuilt {}]
    set sect ""
    set seen {}
    set n 0
    foreach line [split $text \n] {
        incr n
        if {[regexp {^##\s+Measured\s*$} $line]} { set sect measured; set hdr 0; lappend seen measured; continue }
        if {[regexp {^##\s+Not built\s*$} $line]} { set sect notbuilt; set hdr 0; lappend seen notbuilt; continue }
        if {[regexp {^##} $line]} { ::drtia::fail "$file line $n: a section other than Measured and Not built" }
        if {![string match |* [string trim $line]]} continue
        if {$sect eq ""} { ::drtia::fail "$file line $n: a table row outside the Measured / Not built sections" }
        set cells [lmap c [lrange [split [string map {\\| \x01} [string trim $line]] |] 1 end-1] {string trim [string map {\x01 |} $c]}]
        set cols [expr {$sect eq "measured" ? $ucols : $ncols}]
        incr hdr
        if {$hdr == 1} {
            if {$cells ne $cols} { ::drtia::fail "$file line $n: the $sect table's header is '[join $cells { | }]', expected '[join $cols { | }]'" }
            continue
        }
        if {$hdr == 2} {
            if {![regexp {^\|(\s*:?-+:?\s*\|)+$} [string trim $line]]} { ::drtia::fail "$file line $n: the $sect table's rule line is missing" }
            continue
        }
        if {[llength $cells] != [llength $cols]} {
            ::drtia::fail "$file line $n: [llength $cells] cells, the $sect table has [llength $cols] ([join $cols {, }])"
        }
        set d [dict create line $n]
        foreach c $cols v $cells {
            if {$v eq ""} { ::drtia::fail "$file line $n, cell $c: empty" }
            dict set d $c $v
        }
        if {$sect eq "measured"} { set d [unmet_row $d "$file line $n"] }
        dict lappend out $sect $d
    }
    foreach s {measured notbuilt} t {Measured "Not built"} {
        if {[llength [lsearch -all $seen $s]] != 1} { ::drtia::fail "$file: [expr {$s in $seen ? "more than one" : "no"}] '## $t' section" }
    }
    return $out
}

# Check one measured row (cells as a dict); adds block, codes (a list),
# val (the number, "" when not measured) and tol (half the printed digit).
proc ::drtia::spec::unmet_row {d at} {
    set id [dict get $d id]
    if {$id ni [all_ids]} { ::drtia::fail "$at, cell id: no spec row '$id'" }
    set r [row $id]
    set blk [dict get $r block]
    if {[catch {::drtia::corner::point [dict get $d point]}]} { ::drtia::fail "$at, cell point: no PVT point '[dict get $d point]'" }
    if {[dict get $d view] ni [::drtia::block::views $blk]} { ::drtia::fail "$at, cell view: '[dict get $d view]' is not a view of block $blk ([join [::drtia::block::views $blk] {, }])" }
    set codes [split [dict get $d code] ,]
    foreach c $codes {
        if {$c ni [dict get $r codes]} { ::drtia::fail "$at, cell code: '$c' is not a code row $id judges" }
    }
    if {[dict get $d limit] ne [dict get $r limit]} {
        ::drtia::fail "$at, cell limit: '[dict get $d limit]' is not the table's limit of $id ('[dict get $r limit]')"
    }
    if {![regexp {^\d{4}-\d{2}-\d{2}$} [dict get $d run]]} { ::drtia::fail "$at, cell run: '[dict get $d run]' is not a date YYYY-MM-DD" }
    set val ""
    set tol 0.0
    if {[dict get $d value] ne "not measured"} {
        if {[catch {::drtia::results::unshow [dict get $d value] [dict get $r unit]} val]} { ::drtia::fail "$at, cell value: $val" }
        set tol [expr {[::drtia::results::resolution $val [dict get $r unit]] / 2.0}]
    }
    return [dict merge $d [dict create block $blk codes $codes val $val tol $tol]]
}

# The listed entry of (id, point, view), or "". A named point and the matrix
# point with the same corner, supply and temperature are the same point
# (slow is ss-hh_1.62V_125C): the sign-off writes matrix names, CI checks
# the named ones.
proc ::drtia::spec::listed_entry {unmet id point view} {
    set pvt [::drtia::corner::point $point]
    foreach d [dict get $unmet measured] {
        if {[dict get $d id] ne $id || [dict get $d view] ne $view} continue
        if {[dict get $d point] eq $point} { return $d }
        lassign [::drtia::corner::point [dict get $d point]] c v tc
        if {$c eq [lindex $pvt 0] && $v == [lindex $pvt 1] && $tc == [lindex $pvt 2]} { return $d }
    }
    return ""
}

# Verdict of a judged row j (spec::judge) at a required point against the
# list: {} when (id, point, view) is not listed; otherwise {UNMET why},
# {STALE why} or {FAIL why} (why names the regression).
proc ::drtia::spec::listed_verdict {unmet j view} {
    set e [listed_entry $unmet [dict get $j id] [dict get $j point] $view]
    if {$e eq ""} { return {} }
    set r [row [dict get $j id]]
    set u [dict get $r unit]
    set lv [dict get $e val]
    if {[dict get $j missing]} {
        if {$lv eq ""} { return {UNMET "listed as not measured"} }
        return [list FAIL "regressed: not measured, listed [dict get $e value]"]
    }
    if {![llength [dict get $j failing]]} { return [list STALE "listed [dict get $e value] at [dict get $e code], passes now"] }
    if {$lv eq ""} { return [list FAIL "regressed: listed as not measured, now measured and failing"] }
    set lm [margin $r $lv]
    set why {}
    foreach f [dict get $j failing] {
        lassign $f c v
        if {$c ni [dict get $e codes]} {
            lappend why "code $c fails ([::drtia::results::show $v $u]; listed: [dict get $e code])"
        } elseif {[margin $r $v] < $lm - [dict get $e tol]} {
            lappend why "[::drtia::results::show $v $u] at $c, worse than the listed [dict get $e value]"
        }
    }
    if {[llength $why]} { return [list FAIL "regressed: [join $why {; }]"] }
    return [list UNMET "listed [dict get $e value] at [dict get $e code]"]
}
