# Results files: one row per measured figure, tab-separated, with its
# conditions: every option that changes the numbers (bench.tcl, conditions),
# so a results file always tells how it was made.
namespace eval ::drtia::results {
    variable cols {figure value unit code bench corner vdd temp view cpd cload bias short seed tag cpad idc}
}

proc ::drtia::results::write {path rows} {
    variable cols
    set t "[join $cols \t]\n"
    foreach r $rows {
        set line {}
        foreach c $cols {
            set v ""
            if {[dict exists $r $c]} { set v [dict get $r $c] }
            if {$c eq "value"} { set v [format %.6g $v] }
            lappend line $v
        }
        append t [join $line \t] \n
    }
    ::drtia::writefile $path $t
}

proc ::drtia::results::read {path} {
    set lines [split [string trim [::drtia::readfile $path]] \n]
    set cols [split [lindex $lines 0] \t]
    set rows {}
    foreach l [lrange $lines 1 end] {
        set d {}
        foreach c $cols v [split $l \t] { dict set d $c $v }
        lappend rows $d
    }
    return $rows
}

# Display value of a figure in engineering units.
proc ::drtia::results::show {value unit} {
    switch -- $unit {
        dB - dBc - dBOhm - deg - % { return [format %.2f $value] }
        default { return [::drtia::num::eng $value $unit] }
    }
}

# The number a shown value stands for (the inverse of show: 5.35pA/rtHz,
# 12.5mA, 151MHz, 1.09 in dB); an error naming the text when it is not one.
proc ::drtia::results::unshow {text unit} {
    set t $text
    if {$unit ni {dB dBc dBOhm deg %} && $unit ne "" && [string match *$unit $t]} {
        set t [string range $t 0 end-[string length $unit]]
    }
    # eng's suffixes, case-sensitive (M is mega here, m milli)
    set mult 1.0
    set sfx {T 1e12 G 1e9 M 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    if {[dict exists $sfx [string index $t end]]} {
        set mult [dict get $sfx [string index $t end]]
        set t [string range $t 0 end-1]
    }
    if {![string is double -strict $t] || ![regexp {^[+-]?[0-9.]} $t]} {
        return -code error "'$text' is not a value in $unit"
    }
    return [expr {$t * $mult}]
}

# The step of a value as show prints it: 0.01 for the dB-like units,
# one unit of the third significant digit otherwise.
proc ::drtia::results::resolution {value unit} {
    if {$unit in {dB dBc dBOhm deg %}} { return 0.01 }
    if {$value == 0} { return 0.0 }
    return [expr {10.0 ** (floor(log10(abs($value))) - 2)}]
}

# Print rows as a table: one line per code, one column per figure.
proc ::drtia::results::table {rows} {
    set figs {}
    set units [dict create]
    set codes {}
    set val [dict create]
    foreach r $rows {
        set f [dict get $r figure]
        if {$f ni $figs} { lappend figs $f; dict set units $f [dict get $r unit] }
        set c [dict get $r code]
        if {$c ni $codes} { lappend codes $c }
        dict set val $f,$c [show [dict get $r value] [dict get $r unit]]
    }
    set w 11
    set out [format "%-6s" code]
    foreach f $figs { append out [format " %${w}s" $f] }
    append out "\n" [format "%-6s" ""]
    foreach f $figs { append out [format " %${w}s" "([dict get $units $f])"] }
    append out \n
    foreach c [lsort $codes] {
        append out [format "%-6s" $c]
        foreach f $figs {
            append out [format " %${w}s" [expr {[dict exists $val $f,$c] ? [dict get $val $f,$c] : "-"}]]
        }
        append out \n
    }
    return $out
}
