# SPICE numbers: 0.45p, 100meg, 6m, 1.62, 2.5e-3, 10k, 3mil.
# A number and at most one scale suffix of ngspice's (case-insensitive),
# with nothing after it: ngspice would read 0.45pF or 0.45pp as 0.45p, but
# here a letter after the suffix is a typo, not a unit, and is refused.
namespace eval ::drtia::num {
    variable scale {
        t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18
    }
}

# Parse a SPICE number; usage error naming $what when it is not one.
proc ::drtia::num::parse {text {what value}} {
    variable scale
    set s [string tolower [string trim $text]]
    if {![regexp {^([+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[+-]?[0-9]+)?)([a-z]*)$} $s -> mant suf]} {
        ::drtia::usage_error "$what: '$text' is not a number"
    }
    # decimal: a leading zero is not octal (Tcl would read 010 as 8)
    regsub {^([+-]?)0+([0-9])} $mant {\1\2} mant
    set mult 1.0
    if {$suf ne ""} {
        if {![dict exists $scale $suf]} {
            ::drtia::usage_error "$what: '$text' has '$suf' after the number, which is not one of the scale suffixes [join [dict keys $scale] {, }] (nothing may follow the suffix)"
        }
        set mult [dict get $scale $suf]
    }
    return [expr {double($mant) * $mult}]
}

# Parse and check a range [lo, hi].
proc ::drtia::num::parse_in {text what lo hi {unit ""}} {
    set v [parse $text $what]
    if {$v < $lo || $v > $hi} {
        ::drtia::usage_error "$what: $text is outside $lo..$hi$unit"
    }
    return $v
}

# Engineering format for tables: 3 significant digits with a SPICE suffix.
proc ::drtia::num::eng {v {unit ""}} {
    if {$v == 0} { return "0$unit" }
    set a [expr {abs($v)}]
    foreach {s m} {T 1e12 G 1e9 M 1e6 k 1e3 "" 1 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15} {
        if {$a >= $m * 0.9995} {
            return "[format %.3g [expr {$v / $m}]]$s$unit"
        }
    }
    return "[format %.3g $v]$unit"
}

# A value or a sweep of values: X, LO:HI:STEP (HI included when it falls on
# the grid) or A,B,C. Each value is checked against [lo, hi]; returns the
# list of values (one for a single value).
proc ::drtia::num::parse_sweep {text what lo hi {unit ""}} {
    if {[string first : $text] >= 0} {
        set parts [split $text :]
        if {[llength $parts] != 3} {
            ::drtia::usage_error "$what: '$text' is not LO:HI:STEP"
        }
        lassign [lmap p $parts {parse $p $what}] a b s
        if {$s <= 0 || $b < $a} {
            ::drtia::usage_error "$what: '$text' needs LO <= HI and a STEP above 0"
        }
        set n [expr {int(floor(($b - $a) / $s + 1e-6)) + 1}]
        if {$n > 200} { ::drtia::usage_error "$what: '$text' has $n values (at most 200)" }
        set out {}
        for {set i 0} {$i < $n} {incr i} {
            # rounded to 6 digits: 0.2p + 3 x 0.1p is 0.5p, not 0.5000000000000001p
            lappend out [expr {double([format %.6g [expr {$a + $i * $s}]])}]
        }
    } else {
        set out [lmap p [split $text ,] {parse $p $what}]
    }
    foreach v $out {
        if {$v < $lo || $v > $hi} {
            ::drtia::usage_error "$what: [eng $v] is outside $lo..$hi$unit"
        }
    }
    return $out
}
