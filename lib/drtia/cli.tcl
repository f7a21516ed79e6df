# Command line: a table of commands, each with its options, and one parser.
# Bad input is a usage error: one line on stderr, exit status 2.
namespace eval ::drtia::cli {
    variable commands [dict create]
    variable order {}
}

# Register a command.
#   name     command word ("sim" takes a bench word first, see argspec)
#   summary  one line for `drtia help`
#   opts     list of {-name kind default help}; kind is one of
#              num LO HI UNIT | sweep LO HI UNIT (X, LO:HI:STEP or A,B,..) | int LO HI | enum {a b} | str | name (a file-name part) | flag | code | corner
#   run      proc called with a dict of parsed options (and "args")
#   argspec  list of positional argument names (each {name enum-list})
proc ::drtia::cli::command {name summary opts run {argspec {}}} {
    variable commands
    variable order
    dict set commands $name [dict create summary $summary opts $opts run $run argspec $argspec]
    lappend order $name
}

proc ::drtia::cli::help {{name ""}} {
    variable commands
    variable order
    if {$name eq ""} {
        set out "usage: drtia COMMAND \[options\]   (drtia COMMAND -help for its options)\n\ncommands:\n"
        foreach c $order {
            append out [format "  %-11s %s\n" $c [dict get $commands $c summary]]
        }
        return $out
    }
    set c [dict get $commands $name]
    set words [list drtia $name]
    foreach a [dict get $c argspec] {
        lappend words [string toupper [lindex $a 0]]
    }
    set out "usage: [join $words] \[options\]\n[dict get $c summary]\n"
    foreach a [dict get $c argspec] {
        append out [format "  %-14s one of: %s\n" [string toupper [lindex $a 0]] [join [lindex $a 1] " "]]
    }
    if {[llength [dict get $c opts]]} { append out "options:\n" }
    foreach o [dict get $c opts] {
        lassign $o oname kind default text
        set k [lindex $kind 0]
        switch -- $k {
            flag { set v "" }
            enum { set v " [join [lindex $kind 1] |]" }
            default { set v " [string toupper [string range $oname 1 end]]" }
        }
        set d [expr {$default eq "" || $k eq "flag" ? "" : " (default $default)"}]
        append out [format "  %-22s %s%s\n" "$oname$v" $text $d]
    }
    return $out
}

# Check one option value against its kind; returns the parsed value.
proc ::drtia::cli::value {oname kind text} {
    set what "option $oname"
    switch -- [lindex $kind 0] {
        num {
            lassign $kind - lo hi unit
            return [::drtia::num::parse_in $text $what $lo $hi " $unit"]
        }
        sweep {
            # one value, LO:HI:STEP or a comma list: a list of values
            lassign $kind - lo hi unit
            return [::drtia::num::parse_sweep $text $what $lo $hi " $unit"]
        }
        int {
            lassign $kind - lo hi
            # decimal digits only: 010 is ten, not octal eight; 0x10 is refused
            if {![regexp {^[+-]?[0-9]+$} $text]} {
                ::drtia::usage_error "$what: '$text' is not an integer"
            }
            set v [scan $text %lld]
            if {$v < $lo || $v > $hi} {
                ::drtia::usage_error "$what: $text is outside $lo..$hi"
            }
            return $v
        }
        enum {
            if {$text ni [lindex $kind 1]} {
                ::drtia::usage_error "$what: '$text' is not one of [join [lindex $kind 1] {, }]"
            }
            return $text
        }
        code {
            ::drtia::code::parse_list $text
            return $text
        }
        corner {
            ::drtia::corner::check $text
            return $text
        }
        str {
            if {$text eq ""} { ::drtia::usage_error "$what: empty value" }
            return $text
        }
        name {
            # a part of a file name: no path separator, nothing that climbs
            if {![regexp {^[A-Za-z0-9_.+-]+$} $text] || [string match *..* $text]} {
                ::drtia::usage_error "$what: '$text' is not a name (letters, digits, _ . + -, no path separator and no ..)"
            }
            return $text
        }
        zt {
            return [::drtia::hand::parse_zt $text]
        }
        default {
            error "unknown option kind $kind"
        }
    }
}

# Parse argv for a command into a dict {-opt value ... args {positional}}.
proc ::drtia::cli::parse {name argv} {
    variable commands
    set c [dict get $commands $name]
    set res [dict create]
    set kinds [dict create]
    foreach o [dict get $c opts] {
        lassign $o oname kind default
        dict set kinds $oname $kind
        if {[lindex $kind 0] eq "flag"} {
            dict set res $oname 0
        } elseif {$default ne ""} {
            dict set res $oname [value $oname $kind $default]
        } else {
            dict set res $oname ""
        }
    }
    set pos {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {[string match -* $a] && ![string is double -strict $a]} {
            if {$a in {-help --help -h}} {
                return [dict create help 1]
            }
            if {![dict exists $kinds $a]} {
                ::drtia::usage_error "$name: unknown option $a (drtia $name -help lists them)"
            }
            set kind [dict get $kinds $a]
            if {[lindex $kind 0] eq "flag"} {
                dict set res $a 1
                continue
            }
            incr i
            if {$i >= [llength $argv]} {
                ::drtia::usage_error "$name: option $a needs a value"
            }
            dict set res $a [value $a $kind [lindex $argv $i]]
        } else {
            lappend pos $a
        }
    }
    set spec [dict get $c argspec]
    if {[llength $pos] > [llength $spec]} {
        ::drtia::usage_error "$name: unexpected argument '[lindex $pos [llength $spec]]'"
    }
    foreach a $spec p $pos {
        if {$p eq ""} {
            ::drtia::usage_error "$name: missing [lindex $a 0] (one of [join [lindex $a 1] {, }])"
        }
        if {$p ni [lindex $a 1]} {
            ::drtia::usage_error "$name: unknown [lindex $a 0] '$p' (one of [join [lindex $a 1] {, }])"
        }
    }
    dict set res args $pos
    return $res
}

# Entry point; returns the exit status.
proc ::drtia::cli::main {argv} {
    variable commands
    set status [catch {
        set cmd [lindex $argv 0]
        if {$cmd eq ""} {
            # no command: the usage on stderr, exit 2 (a usage error)
            puts -nonewline stderr [help]
            return 2
        }
        if {$cmd in {help -help --help -h}} {
            set topic [lindex $argv 1]
            if {$topic ne "" && ![dict exists $commands $topic]} {
                ::drtia::usage_error "help: unknown command '$topic'"
            }
            puts -nonewline [help $topic]
            return 0
        }
        if {![dict exists $commands $cmd]} {
            ::drtia::usage_error "unknown command '$cmd' (drtia help lists them)"
        }
        set opts [parse $cmd [lrange $argv 1 end]]
        if {[dict exists $opts help]} {
            puts -nonewline [help $cmd]
            return 0
        }
        set rc [[dict get $commands $cmd run] $opts]
        if {[string is integer -strict $rc]} { return $rc }
        return 0
    } result opt]
    if {$status == 2} {
        return $result
    }
    if {$status == 1} {
        set ec [dict get $opt -errorcode]
        if {[lindex $ec 0] eq "DRTIA"} {
            puts stderr "drtia: $result"
            return [expr {[lindex $ec 1] eq "USAGE" ? 2 : 1}]
        }
        if {[lindex $ec 0] eq "POSIX"} {
            # a file or folder that cannot be read or written: one line
            puts stderr "drtia: $result"
            return 1
        }
        puts stderr "drtia: internal error: $result"
        puts stderr [dict get $opt -errorinfo]
        return 3
    }
    return 0
}
