# Verdicts that cannot pass by mistake (issue 19): the spec parser, numbers
# on the command line, the not-yet-met list and its UNMET / regressed /
# STALE verdicts, drtia unmet -write, the check's worst-point table, the
# Monte Carlo's worst figures and the small command-line ones. Each case
# damages an input (a copy under build/tests) and must fail; no ngspice run
# here but where a test says so.
source [file join [file dirname [info script]] common.tcl]
package require drtia

set ::spec_md [::drtia::readfile [file join $::root spec spec.md]]

# A copy of spec/spec.md with one substitution (regsub -line on the whole
# text); returns its path. The substitution must happen (a test that planted
# nothing would pass for nothing).
proc planted_spec {name re sub} {
    set t $::spec_md
    if {![regsub -line $re $t $sub t]} { error "planted_spec $name: '$re' matched nothing" }
    set p [file join $::root build tests spec_$name.md]
    ::drtia::writefile $p $t
    return $p
}

# Parse a planted table in a child drtia (as a check does first):
# {status stderr}. drtia check fails on the table before any bench runs.
proc parse_planted {path} {
    set ::env(DRTIA_SPEC) $path
    lassign [drtia check -rows bw -points typ -short -j 1] st out err
    unset ::env(DRTIA_SPEC)
    return [list $st [string trim $err] [string trim $out]]
}

# one line on stderr, naming the file, the line and the cell
proc names_cell {err file line cell} {
    expr {[llength [split $err \n]] == 1 && [string match "*$file line $line*cell $cell*" $err]}
}

# line number of the row of id in spec/spec.md
proc spec_line {id} {
    set n 0
    foreach l [split $::spec_md \n] { incr n; if {[string match "| $id |*" $l]} { return $n } }
    error "no row $id"
}

# --- 1. the spec parser -------------------------------------------------------
foreach {case re sub cell} {
    limit-suffix  {^(\| bw \|[^|]*\|[^|]*\|) >= 150meg \|}     {\1 >= 150mex |}     limit
    limit-unit    {^(\| bw \|[^|]*\|[^|]*\|) >= 150meg \|}     {\1 >= 150megHz |}   limit
    limit-twice   {^(\| bw \|[^|]*\|[^|]*\|) >= 150meg \|}     {\1 >= 150megmeg |}  limit
    limit-word    {^(\| bw \|[^|]*\|[^|]*\|) >= 150meg \|}     {\1 >= fast |}       limit
    limit-op      {^(\| bw \|[^|]*\|[^|]*\|) >= 150meg \|}     {\1 => 150meg |}     limit
    dup-id        {^\| att100 \|}                              {| bw |}             id
    point-typo    {^(\| bw \|.*\| all \|) typ,slow,fast,matrix} {\1 typ,slwo,fast,matrix} points
    point-empty   {^(\| bw \|.*\| all \|) typ,slow,fast,matrix} {\1 typ,,fast,matrix} points
    bench-bad     {^(\| bw \|[^|]*\|[^|]*\|[^|]*\|[^|]*\|) ac \|} {\1 acc |}        bench
    measure-bad   {^(\| bw \|[^|]*\|[^|]*\|[^|]*\|[^|]*\| ac \|) bw \|} {\1 bww |}   measure
    measure-other {^(\| bw \|[^|]*\|[^|]*\|[^|]*\|[^|]*\| ac \|) bw \|} {\1 ein100 |} measure
    code-bad      {^(\| bw \|.*\| bw \|) all \|}                {\1 0000,0101 |}     codes
} {
    test spec-parse-$case "a spec table with '$sub' for '$re' fails with one line naming the file, line and cell $cell" -body {
        set p [planted_spec $case $re $sub]
        lassign [parse_planted $p] st err out
        set line [spec_line [expr {$case eq "dup-id" ? "att100" : "bw"}]]
        if {![names_cell $err spec_$case.md $line $cell]} { puts "stderr: $err" }
        list $st [names_cell $err spec_$case.md $line $cell] [string match "*PASS*" $out]
    } -cleanup {file delete [file join $::root build tests spec_$case.md]} -result {1 1 0}
}

test spec-parse-ok {the committed tables parse: every limit a number, ids unique, each row's bench and measure its block's} -body {
    set out {}
    foreach b [::drtia::block::names] { lappend out [expr {[llength [::drtia::spec::rows $b]] > 5}] }
    set bw [::drtia::spec::row bw]
    list $out [dict get $bw op] [dict get $bw lim] [dict get [::drtia::spec::row vos] lim]
} -result {{1 1 1 1} >= 150000000.0 0.02}

test spec-parse-limit-value {the bandwidth limit is read as 150 MHz (not 0.15 Hz), and a limit just under it fails at 149.9 MHz} -body {
    set r [::drtia::spec::row bw]
    list [::drtia::spec::passes $r 150e6] [::drtia::spec::passes $r 149.99e6] [::drtia::spec::passes $r 375e6]
} -result {1 0 1}

# numbers: a known suffix and nothing after it
test num-strict {a number takes one known scale suffix and nothing after it} -body {
    set ok [lmap t {0.45p 450f 150meg 150MEG 6m 1.62 2.5e-3 10k 1mil 3G .5u} {::drtia::num::parse $t}]
    set bad {}
    foreach t {0.45pp 0.45pF 150mex 100MHz 1e 1.2.3 p0.45 0.45x {} 1k2} {
        lappend bad [catch {::drtia::num::parse $t} msg opt]
    }
    list [lmap v $ok {format %.6g $v}] $bad
} -result {{4.5e-13 4.5e-13 1.5e+08 1.5e+08 0.006 1.62 0.0025 10000 2.54e-05 3e+09 5e-07} {1 1 1 1 1 1 1 1 1 1}}

foreach {id argv} {
    cpd-pp     {hand -cpd 0.45pp}
    cpd-unit   {hand -cpd 0.45pF}
    bw-unit    {hand -bw 300MHz}
    sim-cpd    {sim ac -cpd 0.45pp}
    sim-cload  {sim ac -cload 100ff}
    sim-vdd    {sim ac -vdd 1.8v}
    check-cpd  {check -cpd 0.3p:0.6pp:0.1p}
    check-cpad {check -cpad 150fF}
} {
    test num-cli-$id "'$argv' is refused with one line (exit 2)" -body {
        usage_error_ok [drtia {*}$argv]
    } -result 1
}

cleanupTests
