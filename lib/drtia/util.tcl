# Shared helpers: usage errors, tool look-up, build folder.
namespace eval ::drtia {}

# A usage error: one line on stderr, exit status 2 (see cli.tcl).
proc ::drtia::usage_error {msg} {
    return -code error -errorcode {DRTIA USAGE} $msg
}

# A run-time failure (tool failed, measurement missing): exit status 1.
proc ::drtia::fail {msg} {
    return -code error -errorcode {DRTIA FAIL} $msg
}

# Path of an external tool, or a failure naming it.
proc ::drtia::need_tool {name} {
    set p [auto_execok $name]
    if {$p eq ""} {
        fail "$name not found on PATH (it comes with the machine image; see README)"
    }
    return [lindex $p 0]
}

# The kit root: $PDK_ROOT/sky130A, or a failure naming what is missing.
proc ::drtia::pdk {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        fail "PDK_ROOT is not set (it should point at the folder holding sky130A)"
    }
    set d [file join $::env(PDK_ROOT) sky130A]
    if {![file isdirectory $d]} {
        fail "PDK_ROOT=$::env(PDK_ROOT) has no sky130A folder"
    }
    return $d
}

# The git-ignored build folder (DRTIA_BUILD overrides it).
proc ::drtia::build_dir {args} {
    variable root
    if {[info exists ::env(DRTIA_BUILD)] && $::env(DRTIA_BUILD) ne ""} {
        set b $::env(DRTIA_BUILD)
    } else {
        set b [file join $root build]
    }
    set d [file join $b {*}$args]
    file mkdir $d
    return $d
}

proc ::drtia::readfile {path} {
    set f [open $path r]
    set s [read $f]
    close $f
    return $s
}

proc ::drtia::writefile {path text} {
    file mkdir [file dirname $path]
    set tmp $path.tmp[pid]
    set f [open $tmp w]
    puts -nonewline $f $text
    close $f
    file rename -force $tmp $path
}

# Progress and notes go to stderr so stdout stays a clean table.
proc ::drtia::note {msg} {
    puts stderr $msg
    flush stderr
}
