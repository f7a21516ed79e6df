#!/usr/bin/env tclsh
# The planted faults: every file under tests/faults/ is a deliberate test
# bug, never part of drtia. A fault is planted in a copy of the project
# (its tracked files, under build/faults/NAME/), the check its header names
# runs in that copy, and the fault counts as caught only when that check
# fails on the named row or rule while the same check passes on an
# unpatched copy (build/faults/ref-N/).
#
# A fault file is
#   NAME.patch  a unified diff against the sources (spice/, layout/, lib/,
#               benches/), applied with patch -p1 in the copy, or
#   NAME.tcl    a Magic Tcl edit script, run in Magic on the copy's built
#               layout (tests/magic_edit.tcl gives it mark, columns, draw,
#               wipe; coordinates in internal units of 5 nm).
# It opens with comment lines:
#   # DELIBERATE TEST BUG ...          (the first line, always)
#   # Breaks: what it breaks           (continued on "#   " lines)
#   # Layout: core|rx                  the built layout of that block is
#                                      copied into the copy first (built
#                                      once in the project's own build/
#                                      when missing or older than spice/
#                                      and layout/)
#   # Reuse: build/evm                 a build folder of the project copied
#                                      into both copies (ngspice runs the
#                                      product reuses only for the same deck
#                                      and netlist text)
#   # Before: layout                   a drtia command run in the faulted
#                                      copy before the check (must pass)
#   # Check: ARGS                      the drtia command that must catch it
#                                      (-j N added to check, mc and evm)
#   # Caught: KIND ...                 what must fail (one line each; all):
#       row ID              drtia check: row ID FAIL at some point
#       mc ID               drtia mc: a sample fails on row ID
#       lvs netgen|units|ports|property|any
#       drc magic|antenna|klayout RULE   a rule (glob) with errors
#       layoutcheck NAME    a layout check whose name starts with NAME fails
#       evm agree|goal      that verdict of drtia evm fails
#   # Clean: ARGS                      a drtia command that must still pass
#                                      on the faulted copy (a fault for one
#                                      check alone: drc clean, LVS catches)
# The unpatched copy runs the same check (a check with -rows runs the
# union of the rows of every fault with that check) and must exit 0 with
# each named row or rule present and passing.
#
# Usage: tclsh tests/harness.tcl [-list] [NAME ...]   (default: every fault)
# prints one line a fault and "N faults, N caught, N not caught"; exit 1
# when any is not caught. DRTIA_JOBS (default 2): ngspice processes of a
# check, and how many layout faults run at once (one process a block).
namespace eval ::flt {
    variable self [file normalize [info script]]
    variable root [file dirname [file dirname $self]]
    variable dir [file join $root tests faults]
    # the copies: build/faults/NAME, the unpatched ones build/faults/ref-N
    variable work [file join $root build faults]
    variable refs [dict create]
    # blocks whose built layout was found fresh (layout_dir)
    variable fresh [dict create]
    variable jobs 2
    if {[info exists ::env(DRTIA_JOBS)] && [string is integer -strict $::env(DRTIA_JOBS)]} { set jobs $::env(DRTIA_JOBS) }
    variable first "# DELIBERATE TEST BUG"
    variable fields {Breaks Layout Reuse Before Check Caught Clean}
}

proc ::flt::readfile {p} { set f [open $p r]; set t [read $f]; close $f; return $t }
proc ::flt::writefile {p t} { file mkdir [file dirname $p]; set f [open $p w]; puts -nonewline $f $t; close $f }

# Every fault's name (file name without its extension), sorted
proc ::flt::names {} {
    variable dir
    set out {}
    foreach f [glob -nocomplain -directory $dir *.patch *.tcl] { lappend out [file rootname [file tail $f]] }
    return [lsort $out]
}

proc ::flt::path {name} {
    variable dir
    set p [glob -nocomplain -directory $dir $name.patch $name.tcl]
    if {[llength $p] != 1} { error "fault $name: [expr {[llength $p] ? "two files" : "no file tests/faults/$name.patch or .tcl"}]" }
    return [lindex $p 0]
}

# The header of a fault file: dict name type breaks layout reuse before
# check caught clean. A missing or malformed header is an error.
proc ::flt::header {p} {
    variable first
    variable fields
    set type [string range [file extension $p] 1 end]
    if {$type ni {patch tcl}} { error "[file tail $p]: a fault is a .patch or a .tcl file" }
    set lines [split [readfile $p] \n]
    if {![string match "$first*" [lindex $lines 0]]} {
        error "[file tail $p]: its first line does not say that it is a deliberate test bug ($first ...)"
    }
    set h [dict create name [file rootname [file tail $p]] type $type breaks "" layout "" reuse {} before {} check {} caught {} clean {}]
    set last ""
    foreach l [lrange $lines 1 end] {
        if {![string match "#*" $l]} { break }
        if {[regexp {^#\s+(\S.*)$} $l -> more] && [regexp {^#\s{3,}} $l] && $last ne ""} {
            # a continuation of the field before
            if {$last eq "Breaks"} { dict append h breaks " $more" } else { error "[file tail $p]: only Breaks continues on a second line" }
            continue
        }
        if {![regexp {^# ([A-Z][a-z]+): (.*\S)\s*$} $l -> k v]} { set last ""; continue }
        if {$k ni $fields} { error "[file tail $p]: unknown header field $k (one of [join $fields {, }])" }
        set last $k
        switch -- $k {
            Breaks { dict set h breaks $v }
            Layout {
                if {$v ni {core rx}} { error "[file tail $p]: Layout is core or rx, not '$v'" }
                dict set h layout $v
            }
            Check   { dict set h check $v }
            Reuse   { dict lappend h reuse $v }
            Before  { dict lappend h before $v }
            Clean   { dict lappend h clean $v }
            Caught  { dict lappend h caught [caught_spec $p $v] }
        }
    }
    foreach k {breaks check} {
        if {[dict get $h $k] eq ""} { error "[file tail $p]: no [string totitle $k] line" }
    }
    if {![llength [dict get $h caught]]} { error "[file tail $p]: no Caught line" }
    if {$type eq "tcl" && [dict get $h layout] eq ""} { error "[file tail $p]: an edit script needs a Layout line" }
    return $h
}

proc ::flt::caught_spec {p v} {
    set kind [lindex $v 0]
    set args [lrange $v 1 end]
    set ok [switch -- $kind {
        row - mc { expr {[llength $args] == 1} }
        lvs { expr {[llength $args] == 1 && [lindex $args 0] in {netgen units ports property any}} }
        drc { expr {[llength $args] == 2 && [lindex $args 0] in {magic antenna klayout}} }
        layoutcheck { expr {[llength $args] >= 1} }
        evm { expr {[llength $args] == 1 && [lindex $args 0] in {agree goal}} }
        default { expr 0 }
    }]
    if {!$ok} { error "[file tail $p]: Caught '$v' is not one of: row ID, mc ID, lvs netgen|units|ports|property|any, drc magic|antenna|klayout RULE, layoutcheck NAME, evm agree|goal" }
    return [list $kind [join $args]]
}

# ---- the copy ----------------------------------------------------------------

# Copy the project's tracked files (as they are in the working tree) to dest.
proc ::flt::copy {dest} {
    variable root
    if {[catch {exec git -C $root ls-files -z} out]} { error "cannot list the project's tracked files (git ls-files): $out" }
    set files [lsearch -all -inline -not -exact [split $out \0] ""]
    if {![llength $files]} { error "git ls-files lists no file" }
    file delete -force $dest
    file mkdir $dest
    foreach f $files {
        set s [file join $root $f]
        if {![file exists $s]} { continue }
        file mkdir [file dirname [file join $dest $f]]
        file copy $s [file join $dest $f]
    }
}

# The newest modification time of the layout's sources (spice/*.spice,
# layout/*.tcl): a built layout older than it is stale (tests/common.tcl
# fresh_layout reads it too).
proc ::flt::newest_source {} {
    variable root
    set newest 0
    foreach f [concat [glob -directory [file join $root spice] *.spice] [glob -directory [file join $root layout] *.tcl]] {
        set newest [expr {max($newest, [file mtime $f])}]
    }
    return $newest
}

# The project's layout folder of a block, built when missing or older than
# the sources (spice/, layout/): built once, copied into every fault's copy
# (checked once a block in a process).
proc ::flt::layout_dir {block} {
    variable root
    variable fresh
    set d [file join $root build [expr {$block eq "core" ? "layout" : "layout_rx"}]]
    if {[dict exists $fresh $block]} { return $d }
    set mag [file join $d drtia_$block.mag]
    if {![file exists $mag] || [file mtime $mag] <= [newest_source] || ![file exists [file join $d drtia_$block.info]]} {
        puts stderr "harness: building the $block layout in the project (drtia layout -block $block)"
        lassign [run_drtia $root layout -block $block] st out
        if {$st} { error "drtia layout -block $block failed in the project:\n$out" }
    }
    dict set fresh $block 1
    return $d
}

proc ::flt::seed_layout {dest block} {
    set src [layout_dir $block]
    set to [file join $dest build [file tail $src]]
    file mkdir $to
    foreach f [glob -directory $src *.mag *.gds *.info] { file copy -force $f $to }
    return $to
}

proc ::flt::reuse {dest rel} {
    variable root
    set s [file join $root $rel]
    if {![file exists $s]} { return }
    file mkdir [file dirname [file join $dest $rel]]
    file delete -force [file join $dest $rel]
    file copy $s [file join $dest $rel]
}

proc ::flt::apply_patch {p dest} {
    set text [readfile $p]
    foreach {- f} [regexp -all -inline -line {^\+\+\+ b/(\S+)} $text] {
        if {![regexp {^(spice|layout|lib|benches)/} $f]} { error "[file tail $p] patches $f: a fault patches spice/, layout/, lib/ or benches/ only" }
    }
    if {![regexp -line {^\+\+\+ b/} $text]} { error "[file tail $p] holds no unified diff" }
    if {[catch {exec patch -p1 -N -s --no-backup-if-mismatch -r - -d $dest -i $p 2>@1} out]} {
        error "[file tail $p] does not apply: [string trim $out]"
    }
}

proc ::flt::apply_edit {p dest block} {
    variable root
    if {![info exists ::env(PDK_ROOT)]} { error "PDK_ROOT is not set" }
    set rc [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
    if {![file exists $rc]} { error "Magic startup file missing: $rc" }
    set d [file join $dest build [expr {$block eq "core" ? "layout" : "layout_rx"}]]
    set w [file join $dest edit.tcl]
    writefile $w "set ::edit_dir [list $d]\nset ::edit_cell drtia_$block\nset ::edit_src [list [file join $dest layout]]\nsource [list [file join $root tests magic_edit.tcl]]\n::edit::run [list $p]\n"
    foreach t {setarch magic} { if {[auto_execok $t] eq ""} { error "$t is not on PATH" } }
    catch {exec setarch -R magic -dnull -noconsole -rcfile $rc $w </dev/null >[file join $dest edit.log] 2>@1}
    set out [readfile [file join $dest edit.log]]
    if {![regexp {EDIT OK (\d+)} $out -> n] || $n < 1} {
        regexp {EDIT ERROR ([^\n]*)} $out -> why
        error "the edit script [file tail $p] did not run in Magic[expr {[info exists why] ? ": $why" : ""}] (see [file join $dest edit.log])"
    }
}

# Run drtia in folder dir (its own build/): {status output}. The
# environment the project's tests set is left out.
proc ::flt::run_drtia {dir args} {
    set saved [dict create]
    foreach k {DRTIA_BUILD DRTIA_SPEC DRTIA_UNMET DRTIA_PARENT} {
        if {[info exists ::env($k)]} { dict set saved $k $::env($k); unset ::env($k) }
    }
    set st 0
    if {[catch {exec [info nameofexecutable] [file join $dir drtia] {*}$args 2>@1} out opt]} {
        set ec [dict get $opt -errorcode]
        set st [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    dict for {k v} $saved { set ::env($k) $v }
    return [list $st $out]
}

proc ::flt::with_jobs {args} {
    variable jobs
    if {[lindex $args 0] in {check mc evm}} { lappend args -j $jobs }
    return $args
}

# Plant fault h in a fresh copy dest: copy, layout, reuse, patch or edit,
# the Before commands.
proc ::flt::plant {h dest} {
    variable root
    copy $dest
    if {[dict get $h layout] ne ""} { seed_layout $dest [dict get $h layout] }
    foreach r [dict get $h reuse] { reuse $dest $r }
    set p [path [dict get $h name]]
    if {[dict get $h type] eq "patch"} {
        apply_patch $p $dest
    } else {
        apply_edit $p $dest [dict get $h layout]
    }
    foreach b [dict get $h before] {
        lassign [run_drtia $dest {*}$b] st out
        writefile [file join $dest before.log] $out
        if {$st} { error "drtia $b failed in the faulted copy (see [file join $dest before.log])" }
    }
    return $dest
}

# ---- verdicts ------------------------------------------------------------------

# What a check's output says of one Caught item: {hit ok detail}. hit: the
# item fails (the fault is seen); ok: the item is there and passes.
proc ::flt::judge {spec out} {
    set kind [lindex $spec 0]
    set arg [join [lrange $spec 1 end]]
    switch -- $kind {
        row {
            set fail {}; set pass 0; set other {}
            foreach l [split $out \n] {
                if {![regexp "^[regsub -all {\W} $arg {\\&}]\\s+(\\S+)\\s.*\\s(PASS|FAIL|UNMET|STALE)(\\s|\$)" $l -> pt res]} { continue }
                switch -- $res { PASS { incr pass } FAIL { lappend fail $pt } default { lappend other "$pt $res" } }
            }
            # (a failing row is listed again under the table: points once)
            set fail [lsort -unique $fail]
            return [list [expr {[llength $fail] > 0}] [expr {$pass > 0 && ![llength $fail] && ![llength $other]}] \
                "row $arg: [expr {[llength $fail] ? "FAIL at [join $fail ,]" : ($pass || [llength $other] ? "PASS[expr {[llength $other] ? ", [join [lsort -unique $other] ,]" : ""}]" : "not in the output")}]"]
        }
        mc {
            set n [regexp -all -line "^sample \\d+ .*FAILS:.*\\m$arg\\M" $out]
            set y ""
            regexp {yield (\d+)/(\d+)} $out -> a b
            set full [expr {[info exists a] && $a == $b}]
            set row [regexp -line "^$arg\\s" $out]
            return [list [expr {$n > 0}] [expr {$n == 0 && $full && $row}] \
                "mc: $n samples fail on $arg[expr {[info exists a] ? ", yield $a/$b" : ", no yield line"}]"]
        }
        lvs {
            set res [dict create]
            foreach {k re} {netgen {^lvs: Netgen \([^)]*\): (.*)$} units {^lvs: units \([^)]*\): (.*)$} \
                            ports {^lvs: port order \([^)]*\): (.*)$} final {^lvs: (PASS|FAIL)\M(.*)$}} {
                # (a second group left out of the pattern matches as "")
                if {[regexp -line $re $out -> a b]} { dict set res $k [string trim "$a$b"] }
            }
            if {![dict exists $res final]} { return [list 0 0 "lvs: no verdict line"] }
            set final [dict get $res final]
            set pass [string match PASS* $final]
            switch -- $arg {
                netgen { set v [expr {[dict exists $res netgen] ? [dict get $res netgen] : ""}]; set hit [string match FAIL* $v]; set ok [expr {$v eq "clean unique match"}] }
                units  { set v [expr {[dict exists $res units] ? [dict get $res units] : ""}]; set hit [regexp {^[1-9]\d* connections differ} $v]; set ok [expr {$v eq "all equal"}] }
                ports  { set v [expr {[dict exists $res ports] ? [dict get $res ports] : ""}]; set hit [string match FAIL* $v]; set ok [expr {$v eq "equal"}] }
                property { set v $final; set hit [expr {!$pass && [string match -nocase *propert* $final]}]; set ok $pass }
                any    { set v $final; set hit [expr {!$pass}]; set ok $pass }
            }
            return [list $hit [expr {$ok && $pass}] "lvs $arg: [string range $v 0 160]"]
        }
        drc {
            lassign $arg tool rule
            set hdr [dict create magic {^Magic drc\(full\): (\d+) error} antenna {^Magic antennacheck: (\d+) error} klayout {^KLayout [^:]*: (\d+) error}]
            set cur ""; set total ""; set n 0; set rules {}
            foreach l [split $out \n] {
                set hd ""
                dict for {t re} $hdr { if {[regexp $re $l -> c]} { set hd $t } }
                if {$hd ne ""} { set cur $hd; if {$hd eq $tool} { set total $c }; continue }
                if {$cur eq $tool && [regexp {^\s+(\d+)\s+(\S.*)$} $l -> c r]} {
                    if {[string match $rule $r]} { incr n $c; lappend rules $r }
                    continue
                }
                if {![regexp {^\s+\d+\s} $l]} { set cur "" }
            }
            if {$total eq ""} { return [list 0 0 "drc: no $tool section"] }
            return [list [expr {$n > 0}] [expr {$total == 0}] "drc $tool: $total errors, $n on [expr {[llength $rules] ? [join [lsort -unique $rules] {, }] : $rule}]"]
        }
        layoutcheck {
            set fail {}; set pass 0
            foreach l [split $out \n] {
                if {![regexp {^  (.+?)\s+(ok|FAIL)\s+(.*)$} $l -> name res msg]} { continue }
                if {![string match "$arg*" $name]} { continue }
                if {$res eq "FAIL"} { lappend fail "$name: $msg" } else { incr pass }
            }
            return [list [expr {[llength $fail] > 0}] [expr {$pass > 0 && ![llength $fail]}] \
                "layoutcheck $arg: [expr {[llength $fail] ? "FAIL [string range [lindex $fail 0] 0 160]" : "$pass ok"}]"]
        }
        evm {
            set hit [regexp -line "^$arg: FAIL" $out]
            set ok [regexp -line "^$arg: PASS" $out]
            regexp -line "^$arg: (.*)$" $out -> line
            return [list $hit $ok "evm $arg: [expr {[info exists line] ? $line : "no verdict line"}]"]
        }
    }
    error "unknown Caught kind $kind"
}

# ---- the unpatched copy ----------------------------------------------------------

# The check of the reference run for header h: its check with the union
# of -rows of every fault of the same check, layout and reuse.
proc ::flt::ref_key {h} {
    set c [dict get $h check]
    set i [lsearch -exact $c -rows]
    if {$i >= 0} { set c [lreplace $c $i [expr {$i + 1}] -rows @ROWS@] }
    return [list [dict get $h layout] [dict get $h reuse] $c]
}

# The headers of every fault that has a well-formed one
proc ::flt::headers {} {
    set out {}
    foreach n [names] { if {![catch {header [path $n]} h]} { lappend out $h } }
    return $out
}

proc ::flt::ref_check {key} {
    set c [lindex $key 2]
    if {[lsearch -exact $c @ROWS@] < 0} { return $c }
    set rows {}
    foreach h [headers] {
        if {[ref_key $h] ne $key} { continue }
        set cc [dict get $h check]
        lappend rows {*}[split [lindex $cc [expr {[lsearch -exact $cc -rows] + 1}]] ,]
    }
    return [string map [list @ROWS@ [join [lsort -unique $rows] ,]] $c]
}

# The unpatched copy's run of a check (once per key in this process):
# {status output folder}
proc ::flt::reference {h} {
    variable refs
    variable root
    set key [ref_key $h]
    if {[dict exists $refs $key]} { return [dict get $refs $key] }
    set i [lsearch -exact [lsort -unique [lmap hh [headers] {ref_key $hh}]] $key]
    set dest [file join $::flt::work ref-$i]
    copy $dest
    if {[lindex $key 0] ne ""} { seed_layout $dest [lindex $key 0] }
    foreach r [lindex $key 1] { reuse $dest $r }
    set c [ref_check $key]
    writefile [file join $dest key.txt] "$key\n$c\n"
    lassign [run_drtia $dest {*}[with_jobs {*}$c]] st out
    writefile [file join $dest check.log] $out
    set r [list $st $out $dest $c]
    dict set refs $key $r
    return $r
}

# ---- one fault ---------------------------------------------------------------------

# Plant fault name, run its check, judge it against the unpatched copy.
# Returns a dict: name result (caught, MISSED, NOT VALID, CANNOT RUN)
# detail secs.
proc ::flt::run {name} {
    variable root
    puts stderr "harness: $name"
    set t0 [clock milliseconds]
    set r [dict create name $name result "CANNOT RUN" detail "" secs 0]
    if {[catch {
        set h [header [path $name]]
        set dest [file join $::flt::work $name]
        lassign [reference $h] rst rout rdir rcheck
        plant $h $dest
        lassign [run_drtia $dest {*}[with_jobs {*}[dict get $h check]]] st out
        writefile [file join $dest check.log] $out
        set hits {}; set oks {}; set det {}
        foreach spec [dict get $h caught] {
            lassign [judge $spec $out] hit - d
            lassign [judge $spec $rout] - ok rd
            lappend hits $hit; lappend oks $ok
            lappend det "$d (unpatched: $rd)"
        }
        set clean {}
        foreach c [dict get $h clean] {
            lassign [run_drtia $dest {*}[with_jobs {*}$c]] cst cout
            writefile [file join $dest clean.log] $cout
            if {$cst != 0} { lappend clean "drtia $c fails on the faulted copy ([lindex [split [string trim $cout] \n] end])" }
        }
        if {$rst != 0 || 0 in $oks} {
            dict set r result "NOT VALID"
            dict set r detail "the unpatched copy does not pass (drtia $rcheck: exit $rst, see [file join $rdir check.log]): [join $det {; }]"
        } elseif {[llength $clean]} {
            dict set r result "NOT VALID"
            dict set r detail "not for [lindex [dict get $h check] 0] alone: [join $clean {; }]"
        } elseif {$st != 0 && 0 ni $hits} {
            dict set r result caught
            dict set r detail "drtia [dict get $h check]: exit $st; [join $det {; }]"
        } else {
            dict set r result MISSED
            dict set r detail "drtia [dict get $h check]: exit $st; [join $det {; }] (see [file join $dest check.log])"
        }
        # a caught fault's copy goes (its check's output stays beside it)
        if {[dict get $r result] eq "caught"} {
            file copy -force [file join $dest check.log] [file join $::flt::work $name.log]
            file delete -force $dest
        }
    } msg]} {
        dict set r result "CANNOT RUN"
        dict set r detail $msg
    }
    dict set r secs [expr {([clock milliseconds] - $t0) / 1000.0}]
    return $r
}

# Run faults: those whose check is a layout check (no ngspice) in up to
# jobs child processes at once, one a block (so each block's unpatched
# copy runs once), the rest here one after another (their checks run
# ngspice with -j jobs). Returns the result dicts in the order of names.
proc ::flt::run_many {names {n ""}} {
    if {$n eq ""} { set n $::flt::jobs }
    set lanes [dict create]
    set rest {}
    foreach n $names {
        if {![catch {header [path $n]} h] && [dict get $h layout] ne "" && [lindex [dict get $h check] 0] ni {check mc evm}} {
            dict lappend lanes [dict get $h layout] $n
        } else {
            lappend rest $n
        }
    }
    set res [dict create]
    set chans {}
    dict for {blk ns} $lanes {
        if {$n < 2} { lappend rest {*}$ns; continue }
        set c [open |[list [info nameofexecutable] $::flt::self -records {*}$ns 2>@stderr] r]
        lappend chans $c
    }
    foreach c $chans {
        while {[gets $c l] >= 0} {
            if {[string match "RECORD *" $l]} { set r [string range $l 7 end]; dict set res [dict get $r name] $r }
        }
        catch {close $c}
    }
    foreach n $rest { dict set res $n [run $n] }
    set out {}
    foreach n $names {
        if {[dict exists $res $n]} { lappend out [dict get $res $n] } else {
            lappend out [dict create name $n result "CANNOT RUN" detail "its child process gave no result" secs 0]
        }
    }
    return $out
}

proc ::flt::line {r} {
    return [format "%-22s %-10s %6.1f s  %s" [dict get $r name] [dict get $r result] [dict get $r secs] [dict get $r detail]]
}

proc ::flt::main {argv} {
    if {[lindex $argv 0] eq "-records"} {
        # a child of run_many: one RECORD line a fault
        foreach n [lrange $argv 1 end] { puts "RECORD [run $n]"; flush stdout }
        return 0
    }
    if {[lindex $argv 0] eq "-list"} {
        foreach n [names] {
            if {[catch {header [path $n]} h]} { puts [format "%-22s %s" $n "BAD HEADER: $h"]; continue }
            puts [format "%-22s %-40s %s" $n [dict get $h check] [dict get $h breaks]]
        }
        return 0
    }
    set todo [expr {[llength $argv] ? $argv : [names]}]
    set all [names]
    foreach n $todo { if {$n ni $all} { puts stderr "harness: no fault $n (tests/faults/)"; return 2 } }
    set miss 0
    foreach r [run_many $todo] {
        puts [line $r]
        if {[dict get $r result] ne "caught"} { incr miss }
    }
    puts "[llength $todo] faults, [expr {[llength $todo] - $miss}] caught, $miss not caught"
    return [expr {$miss > 0}]
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    exit [::flt::main $::argv]
}
