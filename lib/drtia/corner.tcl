# Process corners. A corner is MOS, RC, or MOS-RC:
#   MOS: tt ss ff sf fs          (kit FET corners, nominal R and C)
#   RC:  ll hh hl lh             (kit corners: typical FETs, low/high R, low/high C)
#   MOS-RC, e.g. ss-hh           (a FET corner combined with an R/C corner; the kit
#                                 has no such section, drtia writes one from the
#                                 kit's own parameter files)
# A trailing _mm turns mismatch on (Monte Carlo), as in the kit's sections.
namespace eval ::drtia::corner {
    variable mos {tt ss ff sf fs}
    variable rc  {ll hh hl lh}
    variable rcname {l low h high}
}

# Split a corner name into {mos rc mm}; usage error when it is not one.
proc ::drtia::corner::split_name {name} {
    variable mos
    variable rc
    set mm 0
    set base $name
    if {[string match *_mm $name]} {
        set mm 1
        set base [string range $name 0 end-3]
    }
    set parts [split $base -]
    if {[llength $parts] == 1} {
        if {$base in $mos} { return [list $base "" $mm] }
        if {$base in $rc}  { return [list tt $base $mm] }
    } elseif {[llength $parts] == 2} {
        lassign $parts m r
        if {$m in $mos && $r in $rc} { return [list $m $r $mm] }
    }
    ::drtia::usage_error "corner '$name' is not one of [join $mos {, }], [join $rc {, }] or MOS-RC such as ss-hh (add _mm for mismatch)"
}

proc ::drtia::corner::check {name} {
    split_name $name
    return $name
}

# Model-library lines for a deck: either the kit section or a section that
# drtia writes (under the build folder) from the kit's parameter files.
proc ::drtia::corner::lib_lines {name} {
    variable rcname
    lassign [split_name $name] m r mm
    set kit [file join [::drtia::pdk] libs.tech combined]
    set lib [file join $kit sky130.lib.spice]
    set sect [expr {$r eq "" ? $m : ($m eq "tt" ? $r : "")}]
    if {$sect ne ""} {
        if {$mm} { append sect _mm }
        return [section_file $lib $sect]
    }
    # combined section: FET corner $m with resistor/capacitor corner $r
    set res [dict get $rcname [string index $r 0]]
    set cap [dict get $rcname [string index $r 1]]
    set rr [expr {$res eq "low" ? "low" : "high"}]
    set cc [expr {$cap eq "low" ? "low" : "high"}]
    set text "* drtia: FET corner $m with R/C corner $r, from the kit's own files\n"
    append text ".param MC_MM_SWITCH=$mm\n.param MC_PR_SWITCH=0\n.param corner_factor=1\n"
    append text ".param process_mc_factor=1\n.param mismatch_factor=1\n"
    foreach f [list continuous/parameters_fet_$m.spice continuous/parameters_res_$rr.spice \
                   continuous/parameters_cap_$cc.spice continuous/models_global.spice \
                   continuous/models_fet.spice continuous/models_bjt.spice \
                   continuous/models_diodes.spice continuous/models_resistors.spice \
                   continuous/models_capacitors.spice corners/$m.spice \
                   corners/$m/specialized_cells.spice rescap/res_${rr}__cap_$cc.spice \
                   rescap/res_${rr}__cap_${cc}__lin.spice] {
        append text ".include [file join $kit $f]\n"
    }
    set path [file join [::drtia::build_dir models] corner_$name.lib]
    if {![file exists $path] || [::drtia::readfile $path] ne $text} {
        ::drtia::writefile $path $text
    }
    return ".include $path"
}

# A kit section of sky130.lib.spice as a file of its own: the section's
# lines as the kit has them, read from the library on every call, with each
# .include made absolute. ngspice parses exactly the same model files as
# with `.lib sky130.lib.spice SECTION`, but `.lib` costs about 5 s more per
# process (measured: op at tt 8.3 s against 1.2 s, same numbers), because
# ngspice reads every section's files before it selects one.
proc ::drtia::corner::section_file {lib sect} {
    set kit [file dirname $lib]
    set lines {}
    set in 0
    foreach l [split [::drtia::readfile $lib] \n] {
        if {!$in && [regexp -nocase "^\\.lib\\s+$sect\\s*\$" [string trim $l]]} { set in 1; continue }
        if {!$in} continue
        if {[regexp -nocase {^\.endl} [string trim $l]]} { set in 2; break }
        if {[regexp -nocase {^\.include\s+(\S+)} [string trim $l] -> f]} {
            set l ".include [file join $kit $f]"
        }
        lappend lines $l
    }
    if {$in != 2} { ::drtia::fail "section $sect not found in $lib" }
    set text "* drtia: section $sect of [file tail $lib], its .include paths made absolute\n[join $lines \n]\n"
    set path [file join [::drtia::build_dir models] section_$sect.lib]
    if {![file exists $path] || [::drtia::readfile $path] ne $text} {
        ::drtia::writefile $path $text
    }
    return ".include $path"
}

# Named PVT points used by the check: {corner vdd temp}.
namespace eval ::drtia::corner {
    variable points {
        typ  {tt    1.8  27}
        slow {ss-hh 1.62 125}
        fast {ff-ll 1.98 -40}
        cold {ss-hh 1.62 -40}
        hot  {ff-ll 1.98 125}
    }
}

# The sign-off corner matrix, defined here once: MOS corner x resistor
# corner (nominal, hh, ll) x VDD x temperature. A matrix point is named
# CORNER_VDDV_TC, e.g. ss-hh_1.62V_-40C (nominal R: ss_1.62V_-40C).
namespace eval ::drtia::corner {
    variable matrix {
        mos  {tt ss ff sf fs}
        res  {"" hh ll}
        vdd  {1.62 1.8 1.98}
        temp {-40 27 125}
    }
}

proc ::drtia::corner::matrix_points {} {
    variable matrix
    set out {}
    foreach m [dict get $matrix mos] {
        foreach r [dict get $matrix res] {
            set c [expr {$r eq "" ? $m : "$m-$r"}]
            foreach v [dict get $matrix vdd] {
                foreach t [dict get $matrix temp] { lappend out ${c}_${v}V_${t}C }
            }
        }
    }
    return $out
}

# Expand a -points list: names, matrix point names, and "all" (the matrix).
proc ::drtia::corner::expand {list} {
    set out {}
    foreach p [split $list ,] {
        if {$p eq "all"} { lappend out {*}[matrix_points] } else { point $p; lappend out $p }
    }
    return $out
}

proc ::drtia::corner::point {name} {
    variable points
    if {[dict exists $points $name]} { return [dict get $points $name] }
    if {[regexp {^([a-z-]+)_([0-9.]+)V_(-?[0-9]+)C$} $name -> c v t] && ![catch {split_name $c}] && ![string match *_mm $c]} {
        if {$v >= 1.5 && $v <= 2.0 && $t >= -55 && $t <= 150} { return [list $c $v $t] }
    }
    ::drtia::usage_error "PVT point '$name' is not one of [join [dict keys $points] {, }], all, or a matrix point such as ss-hh_1.62V_-40C"
}
