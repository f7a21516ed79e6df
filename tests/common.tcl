# Shared set-up for the suites: tcltest, the repo root, running drtia.
package require tcltest 2
namespace import ::tcltest::*
set ::root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $::root lib]
# scratch files of the suites go to the git-ignored build folder
file mkdir [file join $::root build tests]
::tcltest::configure -tmpdir [file join $::root build tests]

# Run drtia in a child process: returns {status stdout stderr}.
proc drtia {args} {
    set err [file join [::tcltest::temporaryDirectory] stderr.[pid]]
    set so [file join [::tcltest::temporaryDirectory] stdout.[pid]]
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::root drtia] {*}$args >$so 2>$err} msg opt]} {
        set ec [dict get $opt -errorcode]
        if {[lindex $ec 0] eq "CHILDSTATUS"} {
            set status [lindex $ec 2]
        } else {
            set status -1
        }
    }
    set f [open $err]; set e [read $f]; close $f
    set f [open $so]; set out [read $f]; close $f
    file delete $err $so
    return [list $status $out $e]
}

# Parse CSV text (no quoting) into a list of dicts keyed by the header.
proc csv_rows {text} {
    set lines [split [string trim $text] \n]
    set keys [split [lindex $lines 0] ,]
    set rows {}
    foreach l [lrange $lines 1 end] {
        set d {}
        foreach k $keys v [split $l ,] { dict set d $k $v }
        lappend rows $d
    }
    return $rows
}

proc near {a b rel} { expr {abs($a - $b) <= $rel * abs($b)} }

# A usage error: exit 2, one line on stderr, nothing on stdout.
proc usage_error_ok {res} {
    lassign $res st out err
    expr {$st == 2 && $out eq "" && [llength [split [string trim $err] \n]] == 1 && [string match "drtia: *" $err]}
}

# A test that needs a tool or the kit fails, naming what is missing; it is
# never skipped (a suite that cannot run is not a suite that passed).
proc need {args} {
    foreach t $args {
        if {$t eq "PDK_ROOT"} {
            if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) sky130A]]} {
                error "cannot run: \$PDK_ROOT/sky130A is missing"
            }
        } elseif {[auto_execok $t] eq ""} {
            error "cannot run: $t is not on PATH"
        }
    }
}

# What a script prints with puts to stdout, as a string (it prints nothing).
proc capture {script} {
    rename ::puts ::_puts_orig
    set ::_captured ""
    proc ::puts {args} {
        set nl 1
        if {[lindex $args 0] eq "-nonewline"} { set nl 0; set args [lrange $args 1 end] }
        if {[llength $args] == 2 && [lindex $args 0] ne "stdout"} { return [::_puts_orig {*}[expr {$nl ? "" : "-nonewline"}] {*}$args] }
        append ::_captured [lindex $args end] [expr {$nl ? "\n" : ""}]
    }
    set rc [catch {uplevel 1 $script} res opt]
    rename ::puts {}
    rename ::_puts_orig ::puts
    if {$rc} { return -options $opt $res }
    return $::_captured
}

# pids of the processes (other than this one) whose environment holds
# DRTIA_BUILD=b: every drtia child and ngspice of a run in that folder
proc run_procs {b {what ""}} {
    set out {}
    foreach d [glob -nocomplain -directory /proc {[0-9]*}] {
        set p [file tail $d]
        if {$p == [pid]} continue
        if {[catch {set f [open $d/environ rb]; set e [read $f]; close $f}]} continue
        if {[lsearch -exact [split $e \0] DRTIA_BUILD=$b] < 0} continue
        if {$what ne ""} {
            if {[catch {set f [open $d/cmdline rb]; set c [read $f]; close $f}]} continue
            if {![string match *$what* $c]} continue
        }
        lappend out $p
    }
    return $out
}

# Wait until script is true, asking at most polls times (100 ms apart);
# 1 when it came true. A limit by count: the verdict is the condition, the
# count only keeps a test from waiting for ever.
proc wait_for {script polls} {
    for {set i 0} {$i < $polls} {incr i} {
        if {[uplevel 1 $script]} { return 1 }
        after 100
    }
    return 0
}

# start drtia in the background; returns the channel (its pid: [pid $f])
proc drtia_bg {args} {
    set f [open |[list [info nameofexecutable] [file join $::root drtia] {*}$args 2>@1] r]
    fconfigure $f -blocking 0
    return $f
}

# The core's layout as drtia layout builds it from the sources now: built
# again only when it is missing or older than a file under spice/ or
# layout/ (a suite after tests/layout.test reuses the layout that suite
# built; a suite run alone builds its own). Fails when the build fails.
proc fresh_layout {} {
    set mag [file join [::drtia::layout::dir] drtia_core.mag]
    if {[info commands ::flt::newest_source] eq ""} { source [file join $::root tests harness.tcl] }
    if {[file exists $mag] && [file mtime $mag] > [::flt::newest_source]} { return "reused" }
    lassign [drtia layout] st out err
    if {$st} { error "drtia layout failed: $err" }
    return "built"
}
