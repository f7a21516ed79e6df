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

# A file or folder name that fits the file system: a name over 200
# characters (a long -points or -rows list, many codes) keeps its first 180
# and ends in a CRC-32 of the whole, so two different runs still never share
# a name and the same run always gets the same one.
proc ::drtia::fitname {name} {
    if {[string length $name] <= 200} { return $name }
    return [format %s_%08x [string range $name 0 179] [zlib crc32 $name]]
}

# The git-ignored build folder (DRTIA_BUILD overrides it). A folder that
# cannot be made or written is a one-line failure, never a stack trace.
proc ::drtia::build_dir {args} {
    variable root
    if {[info exists ::env(DRTIA_BUILD)] && $::env(DRTIA_BUILD) ne ""} {
        set b $::env(DRTIA_BUILD)
    } else {
        set b [file join $root build]
    }
    set d [file join $b {*}$args]
    if {[catch {file mkdir $d} msg]} {
        fail "cannot make the build folder $d ([string trim [lindex [split $msg :] end]]; set DRTIA_BUILD to a writable folder)"
    }
    if {![file writable $d]} {
        fail "the build folder $d is not writable"
    }
    return $d
}

proc ::drtia::readfile {path} {
    set f [open $path r]
    set s [read $f]
    close $f
    return $s
}

proc ::drtia::writefile {path text} {
    if {[catch {
        file mkdir [file dirname $path]
        set tmp $path.tmp[pid]
        set f [open $tmp w]
        puts -nonewline $f $text
        close $f
        file rename -force $tmp $path
    } msg]} {
        fail "cannot write $path: $msg"
    }
}

# Progress and notes go to stderr so stdout stays a clean table.
proc ::drtia::note {msg} {
    puts stderr $msg
    flush stderr
}

# --- child processes ---------------------------------------------------------
# A drtia process started by another drtia process knows its parent's pid
# (DRTIA_PARENT). While it waits for its own children it checks, every
# 300 ms, that the parent still lives; when the parent is gone (SIGINT,
# SIGKILL), it kills its children and exits, so no ngspice outlives a
# killed run. Every level does the same, so a whole tree winds down.
namespace eval ::drtia {
    variable parent ""
    variable children {}
    if {[info exists ::env(DRTIA_PARENT)] && [string is integer -strict $::env(DRTIA_PARENT)]} {
        set parent $::env(DRTIA_PARENT)
    }
    set ::env(DRTIA_PARENT) [pid]
}

# Parent pid of this process (Linux /proc), or "" where it cannot be read.
proc ::drtia::ppid {} {
    if {[catch {set f [open /proc/[pid]/stat]; set s [read $f]; close $f}]} { return "" }
    set rest [string range $s [expr {[string last ) $s] + 2}] end]
    return [lindex $rest 1]
}

proc ::drtia::parent_gone {} {
    variable parent
    if {$parent eq ""} { return 0 }
    set p [ppid]
    return [expr {$p ne "" && $p != $parent}]
}

proc ::drtia::watch {} {
    variable children
    if {[parent_gone]} {
        foreach p $children { catch {exec kill -TERM $p} }
        puts stderr "drtia: the parent process is gone; stopped [llength $children] child process(es) and exiting"
        exit 1
    }
    after 300 ::drtia::watch
}

proc ::drtia::child_started {pids} {
    variable children
    variable watching
    lappend children {*}$pids
    if {![info exists watching]} {
        set watching 1
        after 300 ::drtia::watch
    }
}

proc ::drtia::child_ended {pids} {
    variable children
    foreach p $pids {
        set i [lsearch -exact $children $p]
        if {$i >= 0} { set children [lreplace $children $i $i] }
    }
}

# Exit status of a closed command pipeline from its -errorcode:
# {exit N} or {killed SIGNAME}, {ok 0} when it ended well.
proc ::drtia::child_status {rc opt} {
    if {!$rc} { return {ok 0} }
    set ec [dict get $opt -errorcode]
    switch -- [lindex $ec 0] {
        CHILDSTATUS { return [list exit [lindex $ec 2]] }
        CHILDKILLED { return [list killed [lindex $ec 2]] }
        default     { return [list exit 1] }
    }
}
