# Run shell commands as parallel child processes (N at a time), with a
# progress line on stderr. Each job: {name command}. Returns a dict
# name -> {status output}.
namespace eval ::drtia::jobs {
    variable state
}

proc ::drtia::jobs::default_n {} {
    if {[info exists ::env(DRTIA_JOBS)] && [string is integer -strict $::env(DRTIA_JOBS)]} {
        return $::env(DRTIA_JOBS)
    }
    set n 2
    catch {set n [exec nproc]}
    return $n
}

proc ::drtia::jobs::run {jobs n {label jobs} {ondone ""}} {
    variable state
    array unset state
    set state(queue) $jobs
    set state(running) 0
    set state(done) 0
    set state(total) [llength $jobs]
    set state(results) [dict create]
    set state(t0) [clock milliseconds]
    set state(label) $label
    set state(ondone) $ondone
    for {set i 0} {$i < $n} {incr i} { start_next }
    while {$state(running) > 0} { vwait ::drtia::jobs::state(tick) }
    return $state(results)
}

proc ::drtia::jobs::start_next {} {
    variable state
    if {![llength $state(queue)]} return
    set state(queue) [lassign $state(queue) job]
    lassign $job name cmd
    set f [open "|$cmd 2>@1" r]
    fconfigure $f -blocking 0
    set state(out,$name) ""
    incr state(running)
    fileevent $f readable [list ::drtia::jobs::readable $f $name]
}

proc ::drtia::jobs::readable {f name} {
    variable state
    append state(out,$name) [read $f]
    if {![eof $f]} return
    fconfigure $f -blocking 1
    set st 0
    if {[catch {close $f} msg opt]} {
        set ec [dict get $opt -errorcode]
        set st [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : 1}]
    }
    dict set state(results) $name [list $st $state(out,$name)]
    unset state(out,$name)
    incr state(running) -1
    incr state(done)
    if {$state(ondone) ne ""} { {*}$state(ondone) $name $st }
    progress
    start_next
    set state(tick) 1
}

proc ::drtia::jobs::progress {} {
    variable state
    set el [expr {([clock milliseconds] - $state(t0)) / 1000.0}]
    set eta [expr {$state(done) ? $el / $state(done) * ($state(total) - $state(done)) : 0}]
    ::drtia::note [format "%s: %d/%d done, %.0f s elapsed, ETA %.0f s" $state(label) $state(done) $state(total) $el $eta]
}
