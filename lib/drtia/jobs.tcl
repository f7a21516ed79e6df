# Run shell commands as parallel child processes (N at a time), with
# progress on stderr. Each job: {name command ?key?}; key names the kind of
# work (e.g. "sim im3 rc short") for the time estimate. Returns a dict
# name -> {status output}; status is the exit status, or "killed SIGNAME".
#
# Progress: a line when a job starts, when a child reports a measured code
# ("progress: ... (k/n)" on its stderr) and when a job ends, each with the
# elapsed time and an ETA. The ETA adds the expected time of the work not
# yet done: each kind's time from earlier runs (build/timing.tsv, written as
# jobs end), or a first guess, divided over the workers.
namespace eval ::drtia::jobs {
    variable state
    # first guesses (s) before a kind has been timed here: key patterns
    variable guess {
        {sim im3 rc full} 400  {sim im3 rc short} 160  {sim im3 sch full} 45  {sim im3 sch short} 20
        {sim * rc *} 6  {sim mc *} 3  {sim *} 2  {*} 10
    }
}

proc ::drtia::jobs::default_n {} {
    if {[info exists ::env(DRTIA_JOBS)] && [regexp {^[0-9]+$} $::env(DRTIA_JOBS)]} {
        return [scan $::env(DRTIA_JOBS) %d]
    }
    set n 2
    catch {set n [exec nproc]}
    return $n
}

proc ::drtia::jobs::timing_file {} { return [file join [::drtia::build_dir] timing.tsv] }

proc ::drtia::jobs::load_times {} {
    set t [dict create]
    catch {
        foreach l [split [::drtia::readfile [timing_file]] \n] {
            lassign [split $l \t] k v
            if {$k ne "" && [string is double -strict $v]} { dict set t $k $v }
        }
    }
    return $t
}

proc ::drtia::jobs::save_times {} {
    variable state
    set t [load_times]
    dict for {k v} $state(measured) {
        # a running mean that follows the last runs
        if {[dict exists $t $k]} { set v [expr {0.5 * $v + 0.5 * [dict get $t $k]}] }
        dict set t $k [format %.2f $v]
    }
    set out ""
    dict for {k v} $t { append out "$k\t$v\n" }
    catch {::drtia::writefile [timing_file] $out}
}

proc ::drtia::jobs::estimate {key} {
    variable state
    variable guess
    if {[dict exists $state(times) $key]} { return [dict get $state(times) $key] }
    foreach {pat s} $guess { if {[string match $pat $key]} { return $s } }
    return 10
}

proc ::drtia::jobs::run {jobs n {label jobs} {ondone ""}} {
    variable state
    array unset state
    set state(queue) {}
    foreach j $jobs {
        lassign $j name cmd key
        if {$key eq ""} { set key [lrange $cmd 2 3] }
        lappend state(queue) [list $name $cmd $key]
    }
    set state(running) {}
    set state(done) 0
    set state(total) [llength $jobs]
    set state(results) [dict create]
    set state(t0) [clock milliseconds]
    set state(label) $label
    set state(ondone) $ondone
    set state(n) [expr {max(1, $n)}]
    set state(times) [load_times]
    set state(measured) [dict create]
    set state(lastnote) 0
    # longest first: the queue ends with short jobs that fill the gaps
    set state(queue) [lsort -real -decreasing -command ::drtia::jobs::by_estimate $state(queue)]
    for {set i 0} {$i < $n} {incr i} { start_next }
    while {[llength $state(running)] > 0} { vwait ::drtia::jobs::state(tick) }
    save_times
    return $state(results)
}

proc ::drtia::jobs::by_estimate {a b} {
    set ea [estimate [lindex $a 2]]
    set eb [estimate [lindex $b 2]]
    expr {$ea < $eb ? -1 : ($ea > $eb ? 1 : 0)}
}

proc ::drtia::jobs::start_next {} {
    variable state
    if {![llength $state(queue)]} return
    set state(queue) [lassign $state(queue) job]
    lassign $job name cmd key
    if {[catch {open "|$cmd 2>@1" r} f]} {
        dict set state(results) $name [list 1 "cannot start: $f"]
        incr state(done)
        return
    }
    ::drtia::child_started [pid $f]
    fconfigure $f -blocking 0
    set state(out,$name) ""
    set state(frac,$name) 0.0
    set state(key,$name) $key
    set state(start,$name) [clock milliseconds]
    lappend state(running) $name
    fileevent $f readable [list ::drtia::jobs::readable $f $name]
}

proc ::drtia::jobs::readable {f name} {
    variable state
    set new [read $f]
    append state(out,$name) $new
    foreach {- k n} [regexp -all -inline -line {^progress: .*\((\d+)/(\d+)\)} $new] {
        set state(frac,$name) [expr {double($k) / $n}]
        progress "$name [lindex [regexp -all -inline -line {^progress: \S+ \S+ (.*)$} $new] end]"
    }
    if {![eof $f]} return
    fconfigure $f -blocking 1
    set pids [pid $f]
    set st 0
    if {[catch {close $f} msg opt]} {
        lassign [::drtia::child_status 1 $opt] how code
        set st [expr {$how eq "killed" ? "killed $code" : $code}]
    }
    ::drtia::child_ended $pids
    set took [expr {([clock milliseconds] - $state(start,$name)) / 1000.0}]
    if {$st eq "0"} { dict set state(measured) $state(key,$name) $took }
    dict set state(results) $name [list $st $state(out,$name)]
    unset state(out,$name) state(frac,$name) state(start,$name)
    set i [lsearch -exact $state(running) $name]
    set state(running) [lreplace $state(running) $i $i]
    incr state(done)
    if {$state(ondone) ne ""} { {*}$state(ondone) $name $st }
    progress [format "%s %s in %.1f s" $name [expr {$st eq "0" ? "done" : "FAILED ($st)"}] $took] 1
    start_next
    set state(tick) 1
}

# Seconds of work left: jobs not started at their estimate, running jobs
# at the part not yet reported, over the workers.
proc ::drtia::jobs::eta {} {
    variable state
    set left 0.0
    foreach j $state(queue) { set left [expr {$left + [estimate [lindex $j 2]]}] }
    set longest 0.0
    foreach name $state(running) {
        set e [estimate $state(key,$name)]
        set ran [expr {([clock milliseconds] - $state(start,$name)) / 1000.0}]
        set rest [expr {max($e * (1.0 - $state(frac,$name)), $e - $ran, 0.0)}]
        if {$state(frac,$name) > 0} {
            # from its own pace so far
            set rest [expr {$ran / $state(frac,$name) * (1.0 - $state(frac,$name))}]
        }
        set left [expr {$left + $rest}]
        set longest [expr {max($longest, $rest)}]
    }
    return [expr {max($left / $state(n), $longest)}]
}

# One progress line on stderr; code-level lines at most one a second.
proc ::drtia::jobs::progress {what {force 0}} {
    variable state
    set now [clock milliseconds]
    if {!$force && $now - $state(lastnote) < 1000} return
    set state(lastnote) $now
    set el [expr {($now - $state(t0)) / 1000.0}]
    ::drtia::note [format "%s: %d/%d done, %s elapsed, ETA %s  (%s)" $state(label) $state(done) $state(total) \
        [clock_text $el] [clock_text [eta]] $what]
}

proc ::drtia::jobs::clock_text {s} {
    set s [expr {int(round($s))}]
    if {$s < 60} { return "${s}s" }
    return [format "%dm%02ds" [expr {$s / 60}] [expr {$s % 60}]]
}

# Progress of a command made of serial steps: step k of n, elapsed time,
# and an ETA from the pace of the steps so far.
proc ::drtia::jobs::step {label k n t0 what} {
    set el [expr {([clock milliseconds] - $t0) / 1000.0}]
    set eta [expr {$k > 1 ? "ETA [clock_text [expr {$el / ($k - 1) * ($n - $k + 1)}]]" : "ETA -"}]
    ::drtia::note "$label: step $k/$n, [clock_text $el] elapsed, $eta: $what"
}
