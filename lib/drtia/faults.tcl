# Planted schematic faults: each is planted in a copy of spice/ under the
# build folder, the spec check runs on the copy, and the fault counts as
# caught only when the check fails on the row named for it (and that row
# passes on the unfaulted circuit).
namespace eval ::drtia::faults {
    # name file regexp replacement rows description
    variable table {
        rf_segment rf_array.spice
            {^(XU3_0_0 \S+ \S+ \S+ \S+) l=4\.0$} {\1 l=12.0}
            step
            "one feedback segment oversized (branch 3, l 4 um -> 12 um)"
        load_tracking load_array.spice
            {^XS1 n1 sb1 b vss .*$} {* XS1 removed: the load arrays no longer track code 0000}
            peak
            "load tracking removed from code 0000 (load branch 1 of RL1 and RL2 never switched in)"
        input_pair stage.spice
            {^(XPA om ip sa vdd sky130_fd_pr__pfet_01v8) W=80 (L=0\.15) nf=16$} {\1 W=40 \2 nf=8}
            vos
            "first-stage input device mis-sized (XPA of stage 1, W 80 um -> 40 um)"
    }
}

proc ::drtia::faults::plant {name file re sub dir} {
    set src [::drtia::netlist::srcdir]
    file delete -force $dir
    file mkdir $dir
    foreach f [glob -directory $src *.spice] { file copy $f $dir }
    set p [file join $dir $file]
    set t [::drtia::readfile $p]
    set n [regsub -all -line -- $re $t $sub t]
    if {$n == 0} { ::drtia::fail "fault $name: pattern did not match in $file" }
    ::drtia::writefile $p $t
    return $n
}

# Run drtia check in a child with the given environment; returns
# {status rows} where rows maps id,point -> PASS/FAIL.
proc ::drtia::faults::check {envmap args} {
    set exe [info nameofexecutable]
    set drtia [file join $::drtia::root drtia]
    set saved {}
    foreach {k v} $envmap {
        lappend saved $k [expr {[info exists ::env($k)] ? [list 1 $::env($k)] : [list 0 ""]}]
        set ::env($k) $v
    }
    set st [catch {exec $exe $drtia check {*}$args 2>@1} out opt]
    foreach {k s} $saved {
        if {[lindex $s 0]} { set ::env($k) [lindex $s 1] } else { unset -nocomplain ::env($k) }
    }
    set rows [dict create]
    foreach line [split $out \n] {
        if {[regexp {^(\S+)\s+(typ|slow|fast|cold|hot)\s.*\s(PASS|FAIL|report)(\s|$)} $line -> id pt res]} {
            dict set rows $id,$pt $res
        }
    }
    set status [expr {$st == 0 ? 0 : 1}]
    return [list $status $rows $out]
}

proc ::drtia::faults::run {o} {
    variable table
    ::drtia::need_tool ngspice
    ::drtia::pdk
    set points [dict get $o -points]
    set common [list -points $points -j [dict get $o -j]]
    if {[dict get $o -short]} { lappend common -short }
    set rowsall {}
    foreach {name file re sub rows desc} $table { lappend rowsall {*}[split $rows ,] }
    set rowsall [lsort -unique $rowsall]
    set base [::drtia::build_dir faults]
    ::drtia::note "drtia faults: unfaulted circuit, rows [join $rowsall ,]"
    lassign [check [list DRTIA_BUILD [file join $base none]] {*}$common -rows [join $rowsall ,]] st0 ref out0
    set missed 0
    puts [format "%-14s %-7s %-46s %s" fault row "planted" result]
    foreach {name file re sub rows desc} $table {
        set dir [file join $base $name]
        plant $name $file $re $sub [file join $dir spice]
        ::drtia::note "drtia faults: $name"
        lassign [check [list DRTIA_BUILD [file join $dir build] DRTIA_SPICE [file join $dir spice]] \
            {*}$common -rows $rows] st got out
        foreach row [split $rows ,] {
            set hit {}
            set clean 1
            foreach pt [split $points ,] {
                if {[dict exists $got $row,$pt] && [dict get $got $row,$pt] eq "FAIL"} { lappend hit $pt }
                if {![dict exists $ref $row,$pt] || [dict get $ref $row,$pt] ne "PASS"} { set clean 0 }
            }
            if {!$clean} {
                set res "NOT VALID: row $row does not pass on the unfaulted circuit"
                incr missed
            } elseif {$st != 0 && [llength $hit]} {
                set res "CAUGHT by $row at [join $hit ,]"
            } else {
                set res "MISSED: check passed row $row"
                incr missed
            }
            puts [format "%-14s %-7s %-46s %s" $name $row [string range $desc 0 45] $res]
        }
    }
    puts "[expr {[llength $table] / 6}] faults, $missed missed"
    return [expr {$missed > 0}]
}

::drtia::cli::command faults "plant each schematic fault in a copy and require the spec check to catch it" {
    {-points {str}      typ,slow "PVT points for the check"}
    {-short  flag       ""    "short check form (CI)"}
    {-j      {int 1 64} 2     "parallel ngspice processes"}
} ::drtia::faults::run
