# Gain codes: a 4-bit thermometer code B4B3B2B1 (B1 rightmost).
# State k (0..4) has its k lowest bits set: 0000 0001 0011 0111 1111,
# and transimpedance 60 + 4k dBOhm. Bit j set removes feedback branch j.
namespace eval ::drtia::code {
    variable nbits 4
}

proc ::drtia::code::all {} {
    variable nbits
    set out {}
    for {set k 0} {$k <= $nbits} {incr k} { lappend out [of_state $k] }
    return $out
}

# State k: its k lowest bits set (ones on the right).
proc ::drtia::code::of_state {k} {
    variable nbits
    return "[string repeat 0 [expr {$nbits - $k}]][string repeat 1 $k]"
}

# State index of a code string, or a usage error.
proc ::drtia::code::state {c} {
    variable nbits
    if {![regexp "^\[01\]{$nbits}\$" $c]} {
        ::drtia::usage_error "code '$c' is not $nbits bits of 0 and 1"
    }
    set k [string length [string trimleft $c 0]]
    if {$c ne [of_state $k]} {
        ::drtia::usage_error "code '$c' is not a thermometer code (one of [join [all] {, }])"
    }
    return $k
}

# Bits of a code, B1 first.
proc ::drtia::code::bits {c} {
    return [lreverse [split $c ""]]
}

# -code all | a code | a comma list -> list of codes
proc ::drtia::code::parse_list {text} {
    if {$text eq "all"} { return [all] }
    set out {}
    foreach c [split $text ,] {
        state $c
        lappend out $c
    }
    return $out
}
