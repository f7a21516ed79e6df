# The specification table (spec/spec.md): parsing and judging.
namespace eval ::drtia::spec {
    variable cols {id figure brief limit unit bench measure codes points reason}
}

proc ::drtia::spec::path {} {
    if {[info exists ::env(DRTIA_SPEC)] && $::env(DRTIA_SPEC) ne ""} { return $::env(DRTIA_SPEC) }
    return [file join $::drtia::root spec spec.md]
}

# Rows of the table as dicts; the limit is parsed into op and value.
proc ::drtia::spec::rows {} {
    variable cols
    set rows {}
    set n 0
    foreach line [split [::drtia::readfile [path]] \n] {
        if {![string match |* [string trim $line]]} continue
        incr n
        if {$n <= 2} continue  ;# header and rule
        set line [string map {\\| \x01} [string trim $line]]
        set cells {}
        foreach c [lrange [split $line |] 1 end-1] {
            lappend cells [string trim [string map {\x01 |} $c]]
        }
        if {[llength $cells] != [llength $cols]} {
            ::drtia::fail "spec table: row $n has [llength $cells] cells, expected [llength $cols]"
        }
        set r [dict create]
        foreach c $cols v $cells { dict set r $c $v }
        dict set r points [split [dict get $r points] ,]
        dict set r codes [expr {[dict get $r codes] eq "all" ? [::drtia::code::all] : [split [dict get $r codes] ,]}]
        set lim [dict get $r limit]
        if {$lim eq "report"} {
            dict set r op report
            dict set r lim 0
        } elseif {[regexp {^(\|x\|\s*)?(<=|>=)\s*(\S+)$} $lim -> abs op val]} {
            dict set r op [expr {$abs ne "" ? "abs$op" : $op}]
            dict set r lim [::drtia::num::parse $val "spec limit of [dict get $r id]"]
        } else {
            ::drtia::fail "spec table: limit '$lim' of row [dict get $r id] is not <= X, >= X, |x| <= X or report"
        }
        lappend rows $r
    }
    if {![llength $rows]} { ::drtia::fail "spec table [path] has no rows" }
    return $rows
}

proc ::drtia::spec::row {id} {
    foreach r [rows] { if {[dict get $r id] eq $id} { return $r } }
    ::drtia::fail "spec table has no row '$id'"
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
# code); required is 0 where the table does not ask for the row at that point
# (such results are information, not a verdict).
proc ::drtia::spec::judge {specrows results point {anybench 0}} {
    set out {}
    foreach r $specrows {
        set required [expr {$point in [dict get $r points] ||
            ("matrix" in [dict get $r points] && [regexp {^[a-z-]+_[0-9.]+V_-?[0-9]+C$} $point])}]
        set worst ""
        foreach x $results {
            if {[dict exists $x point] && [dict get $x point] ne $point} continue
            if {[dict get $x figure] ne [dict get $r measure]} continue
            if {!$anybench && [dict get $x bench] ne [dict get $r bench]} continue
            if {[dict get $x code] ni [dict get $r codes]} continue
            set v [dict get $x value]
            set m [margin $r $v]
            if {$worst eq "" || $m < [dict get $worst margin] ||
                ([dict get $r op] eq "report" && $v > [dict get $worst value])} {
                set worst [dict create value $v code [dict get $x code] margin $m]
            }
        }
        if {$worst eq ""} {
            lappend out [dict create id [dict get $r id] point $point value "" code "" margin "" pass 0 missing 1 required $required]
            continue
        }
        lappend out [dict merge $worst [dict create id [dict get $r id] point $point \
            pass [passes $r [dict get $worst value]] missing 0 required $required]]
    }
    return $out
}
