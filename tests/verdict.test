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

# --- 2. a listed row is not a free pass ------------------------------------------
# A list holding peak at ss_1.8V_-40C on rc, codes 0000,0001, worst 1.43 dB
# (tolerance half of 0.01 dB), and ein100 at slow on rc, 5.29p (half of
# 0.01 pA/rtHz).
proc list_peak {} {
    return [::drtia::spec::unmet_text "## Measured

| id | point | view | code | value | limit | run | cause |
|----|-------|------|------|-------|-------|-----|-------|
| peak | ss_1.8V_-40C | rc | 0000,0001 | 1.43 | <= 1.0 | 2026-12-17 | planted |
| ein100 | ss-hh_1.62V_125C | rc | 1111 | 5.29pA/rtHz | <= 5p | 2026-12-17 | planted |

## Not built

| id | figure | issue |
|----|--------|-------|
" case.md]
}
# judged peak at a point from {code value} pairs
proc judged {id point pairs} {
    set res [lmap {c v} $pairs {dict create figure [dict get [::drtia::spec::row $id] measure] bench [dict get [::drtia::spec::row $id] bench] code $c value $v point $point}]
    lindex [::drtia::spec::judge [list [::drtia::spec::row $id]] $res $point] 0
}
proc lv {id point pairs {view rc}} { lindex [::drtia::spec::listed_verdict [list_peak] [judged $id $point $pairs] $view] 0 }

foreach {case id point pairs want} {
    same          peak ss_1.8V_-40C     {0000 1.43 0001 1.2 0011 0.9}       UNMET
    better        peak ss_1.8V_-40C     {0000 1.30 0001 1.2}                UNMET
    at-tol        peak ss_1.8V_-40C     {0000 1.4349}                       UNMET
    past-tol      peak ss_1.8V_-40C     {0000 1.4351}                       FAIL
    worse         peak ss_1.8V_-40C     {0000 1.60}                         FAIL
    other-worse   peak ss_1.8V_-40C     {0000 1.0 0001 1.44}                FAIL
    other-code    peak ss_1.8V_-40C     {0000 1.2 0011 1.01}                FAIL
    passes        peak ss_1.8V_-40C     {0000 0.99 0001 0.5}                STALE
    unlisted-pt   peak ss_1.8V_27C      {0000 1.2}                          {}
    alias-slow    ein100 slow           {1111 5.294e-12}                    UNMET
    alias-past    ein100 slow           {1111 5.296e-12}                    FAIL
    alias-better  ein100 slow           {1111 5.1e-12}                      UNMET
} {
    test unmet-verdict-$case "listed peak 1.43 dB at 0000,0001 and ein100 5.29p at slow: $id $pairs at $point is '$want'" -body {
        lv $id $point $pairs
    } -result $want
}

test unmet-verdict-view {a row listed on rc is not listed on sch} -body {
    list [lv peak ss_1.8V_-40C {0000 1.2} sch] [lv peak ss_1.8V_-40C {0000 1.2} rc]
} -result {{} UNMET}

test unmet-verdict-word {a regression is FAIL with the word regressed, naming the code and the listed value} -body {
    lassign [::drtia::spec::listed_verdict [list_peak] [judged peak ss_1.8V_-40C {0000 1.2 0011 1.01}] rc] v why
    lassign [::drtia::spec::listed_verdict [list_peak] [judged peak ss_1.8V_-40C {0000 1.60}] rc] v2 why2
    list $v [string match "regressed: code 0011 fails (1.01; listed: 0000,0001)" $why] $v2 [string match "regressed: 1.60 at 0000, worse than the listed 1.43" $why2]
} -result {FAIL 1 FAIL 1}

test unmet-verdict-ge {a >= row: listed 19.42 dB (cmfb2_dc >= 20): 19.416 holds (within 0.005), 19.414 regressed} -body {
    set u [::drtia::spec::unmet_text "## Measured\n\n| id | point | view | code | value | limit | run | cause |\n|----|-------|------|------|-------|-------|-----|-------|\n| cmfb2_dc | typ | rc | 0000 | 19.42 | >= 20 | 2026-12-17 | planted |\n\n## Not built\n\n| id | figure | issue |\n|----|--------|-------|\n" case.md]
    lmap v {19.416 19.414 19.9} { lindex [::drtia::spec::listed_verdict $u [judged cmfb2_dc typ [list 0000 $v]] rc] 0 }
} -result {UNMET FAIL UNMET}

test unmet-verdict-abs {an |x| <= row: listed -4.11 dB (rx_zt_err): -4.114 holds, -4.116 and +4.116 regressed} -body {
    set u [::drtia::spec::unmet_text "## Measured\n\n| id | point | view | code | value | limit | run | cause |\n|----|-------|------|------|-------|-------|-----|-------|\n| rx_zt_err | typ | sch | 0000:000000 | -4.11 | \\|x\\| <= 4.0 | 2026-12-17 | planted |\n\n## Not built\n\n| id | figure | issue |\n|----|--------|-------|\n" case.md]
    lmap v {-4.114 -4.116 4.116 -4.05} { lindex [::drtia::spec::listed_verdict $u [judged rx_zt_err typ [list 0000:000000 $v]] sch] 0 }
} -result {UNMET FAIL FAIL UNMET}

# --- 4. a malformed list fails ------------------------------------------------------
proc unmet_case {name text} {
    set p [file join $::root build tests unmet_$name.md]
    ::drtia::writefile $p $text
    return $p
}
set ::good_list [::drtia::readfile [file join $::root tests cases unmet stale.md]]
foreach {case text} [list \
    random     [binary format c* [lrepeat 400 7 200 13 10 124 35 65]] \
    random-nobar [binary format c* [lrepeat 400 7 200 13 10 35 65 0 255]] \
    empty      "" \
    prose      "# Not yet met\n\nnothing here\n" \
    no-notbuilt [string range $::good_list 0 [string first "## Not built" $::good_list]-1] \
    no-measured [string range $::good_list [string first "## Not built" $::good_list] end] \
    two-measured "$::good_list\n## Measured\n" \
    bad-header [string map {"| id | point | view | code | value | limit | run | cause |" "| id | point | view | value | code | limit | run | cause |"} $::good_list] \
    bad-value  [string map {"| 25mV |" "| 25 mV maybe |"} $::good_list] \
    bad-limit  [string map {"| \\|x\\| <= 20m |" "| \\|x\\| <= 30m |"} $::good_list] \
    bad-code   [string map {"| typ | sch | 0000 |" "| typ | sch | 0101 |"} $::good_list] \
    bad-view   [string map {"| typ | sch | 0000 |" "| typ | core-rc | 0000 |"} $::good_list] \
    bad-point  [string map {"| typ | sch | 0000 |" "| not_a_point | sch | 0000 |"} $::good_list] \
    bad-date   [string map {"| 2026-01-01 |" "| yesterday |"} $::good_list] \
    empty-cause [string map {"| planted for tests/check.test |" "| |"} $::good_list] \
    other-sect "$::good_list\n## Notes\n" \
] {
    test unmet-malformed-$case "a not-yet-met list '$case' fails with one line; drtia unmet exits 1" -body {
        set p [unmet_case $case $text]
        set ::env(DRTIA_UNMET) $p
        lassign [drtia unmet] st out err
        unset ::env(DRTIA_UNMET)
        list $st [llength [split [string trim $err] \n]] [string match "*0 measured, 0 not built*" $out]
    } -cleanup {file delete [file join $::root build tests unmet_$case.md]} -result {1 1 0}
}

test unmet-wellformed {the committed list and the good case parse (the malformed cases are its damaged copies)} -body {
    set ::env(DRTIA_UNMET) [unmet_case good $::good_list]
    lassign [drtia unmet] st out
    unset ::env(DRTIA_UNMET)
    lassign [drtia unmet] st2 out2
    list $st [regexp {1 measured, 0 not built} $out] $st2
} -cleanup {file delete [file join $::root build tests unmet_good.md]} -result {0 1 0}

# --- 3. drtia unmet -write never corrupts the list ------------------------------
# A sign-off folder from tests/cases/unmet/signoff (all six runs), one
# damage applied; drtia unmet -write must fail (exit 1, one line) and leave
# the list byte for byte as it was.
proc write_damaged {name damage} {
    set b [file join $::root build tests unmetw_$name]
    file delete -force $b
    file mkdir [file join $b check]
    set src [file join $::root tests cases unmet signoff]
    foreach f [glob -directory [file join $src check] *.tsv] { file copy $f [file join $b check] }
    set list [file join $b list.md]
    file copy [file join $src list.md] $list
    set before [::drtia::readfile $list]
    set c [file join $b check]
    eval $damage
    set ::env(DRTIA_BUILD) $b
    set ::env(DRTIA_UNMET) $list
    lassign [drtia unmet -write] st out err
    unset ::env(DRTIA_BUILD) ::env(DRTIA_UNMET)
    set same [expr {[::drtia::readfile $list] eq $before}]
    file delete -force $b
    if {$st != 1} { puts "$out$err" }
    list $st [llength [split [string trim $err] \n]] [string match "drtia: *" $err] $same
}
proc sub_in {f from to} {
    set t [::drtia::readfile $f]
    if {![string match *$from* $t]} { error "sub_in: '$from' not in $f" }
    ::drtia::writefile $f [string map [list $from $to] $t]
}
foreach {case damage} {
    value-corrupt  {sub_in $c/rx_check_sch_all_cpd4.5e-13_cg_full.tsv "\t0.0127\t" "\t0.01x7\t"}
    margin-corrupt {sub_in $c/rx_check_sch_all_cpd4.5e-13_cg_full.tsv "\t-0.0007\t" "\tnan?\t"}
    point-bad      {sub_in $c/rx_check_sch_all_cpd4.5e-13_cg_full.tsv "sf-ll_1.98V_125C" "not_a_point"}
    id-other-block {sub_in $c/rx_check_sch_all_cpd4.5e-13_cg_full.tsv "rx_idd\tsf-ll" "idd\tsf-ll"}
    result-bad     {sub_in $c/rx_check_sch_all_cpd4.5e-13_cg_full.tsv "\tFAIL" "\tFALE"}
    short-line     {sub_in $c/rx_check_sch_all_cpd4.5e-13_cg_full.tsv "\t-0.0007\tFAIL" ""}
    not-summary    {::drtia::writefile $c/check_rc_all_cpd4.5e-13_cg_full.tsv "random\nbytes\n"}
    missing-run    {file delete $c/check_rc_all_cpd4.5e-13_cg_full.tsv}
    missing-rxrc   {file delete $c/rx_check_rc_all_cpd4.5e-13_cg_full.tsv}
    crashed-run    {::drtia::writefile $c/driver_check_sch_all_cpd4.5e-13_cg_full.started "started\n"}
    not-measured   {sub_in $c/rx_check_sch_all_cpd4.5e-13_cg_full.tsv "\t0.0127\t0000:000000\t-0.0007\tFAIL" "\t\t\t\tFAIL"}
} {
    test unmet-write-$case "drtia unmet -write with '$case' in a sign-off run fails (exit 1, one line) and leaves the list as it was" -body {
        write_damaged $case $damage
    } -result {1 1 1 1}
}

test unmet-write-whole {the undamaged sign-off folder writes (the damaged cases differ from it only by their damage)} -body {
    set b [file join $::root build tests unmetw_whole]
    file delete -force $b
    file mkdir [file join $b check]
    set src [file join $::root tests cases unmet signoff]
    foreach f [glob -directory [file join $src check] *.tsv] { file copy $f [file join $b check] }
    file copy [file join $src list.md] [file join $b list.md]
    set ::env(DRTIA_BUILD) $b
    set ::env(DRTIA_UNMET) [file join $b list.md]
    lassign [drtia unmet -write] st out err
    unset ::env(DRTIA_BUILD) ::env(DRTIA_UNMET)
    file delete -force $b
    # exit 1: the list holds rows after a sign-off
    list $st [regexp {wrote 3 measured row} $out]
} -result {1 1}

test check-marks-started {drtia check marks its run as started until its summary is written; a check that stops on the way leaves the mark} -body {
    set o [dict create -view sch -points typ -cpd 0.45e-12 -bias cg -short 1 -rows all]
    set b [file join $::root build tests started]
    file delete -force $b
    set ::env(DRTIA_BUILD) $b
    # a check that cannot run: its table is broken after the mark is set
    set ::env(DRTIA_SPEC) [planted_spec started {^(\| bw \|[^|]*\|[^|]*\|) >= 150meg \|} {\1 >= 150mex |}]
    lassign [drtia check -points typ -short -j 1] st
    set left [file exists [::drtia::check::started_path $o]]
    unset ::env(DRTIA_SPEC) ::env(DRTIA_BUILD)
    file delete -force $b
    list $st $left [string match *.started [::drtia::check::started_path $o]]
} -cleanup {file delete [file join $::root build tests spec_started.md]} -result {1 1 1}

# --- 6. worst means worst: the Monte Carlo's other figures -------------------------
test mc-worse {worse in each sense, both orders: the highest for <=, the lowest for >=, the largest |x| for |x| <=} -body {
    set out {}
    foreach {sn a b} {max 1.0 2.0 min 390e6 743e6 absmax -3.0 2.0 absmax 3.0 -2.0} {
        lappend out [::drtia::mc::worse $sn $a $b] [::drtia::mc::worse $sn $b $a]
    }
    set out
} -result {2.0 2.0 390000000.0 390000000.0 -3.0 -3.0 3.0 3.0}

test mc-sense {the sense of a figure comes from the table's row that limits it; a figure with none has none} -body {
    set ::drtia::spec::block core
    list [::drtia::mc::sense bw] [::drtia::mc::sense att100] [::drtia::mc::sense vos] [::drtia::mc::sense zt]
} -result {min max absmax {}}

# two samples whose codes give the bandwidths 400/743/900 MHz and 390/500/800
# MHz, the attenuations 0.2/0.9 and 0.3/0.5 dB: the worst bandwidth is
# 390 MHz (sample mean 395 MHz), the worst attenuation 0.9 dB; in both orders
foreach {order first second} {ab a b ba b a} {
    test mc-other-worst-$order "drtia mc's other figures: each sample's worst code and the worst sample, samples in order $order" -body {
        set b [file join $::root build tests mcother$order]
        file delete -force $b
        set d [file join $b run]
        file mkdir $d
        set good [::drtia::readfile [file join $::root tests cases mc_report sample_good.tsv]]
        set tail [lindex [split $good \n] 1]
        set cols [lrange [split $tail \t] 4 end]
        set extra [dict create \
            a {bw {0000 400e6 0001 743e6 1111 900e6} att100 {0000 0.2 1111 0.9} zt {0000 60.1 1111 76.2}} \
            b {bw {0000 390e6 0001 500e6 1111 800e6} att100 {0000 0.3 1111 0.5} zt {0000 59.8 1111 75.9}}]
        foreach k {1 2} s [list $first $second] {
            set t $good
            dict for {fig cv} [dict get $extra $s] {
                foreach {c v} $cv { append t [join [concat [list $fig $v [expr {$fig eq "bw" ? "Hz" : ($fig eq "zt" ? "dBOhm" : "dB")}] $c] $cols] \t] \n }
            }
            ::drtia::writefile [file join $d sample_$k.tsv] $t
        }
        set o [dict create -n 2 -seed 7 -corner ss -vdd 1.62 -temp 27 -view sch -cpd 0.45e-12 -bias cg -short 1 -j 1 -block core]
        set ::drtia::spec::block core
        set ::env(DRTIA_BUILD) $b
        set out [capture {::drtia::mc::report $o $d [::drtia::mc::judged_rows] 1.0}]
        unset ::env(DRTIA_BUILD)
        file delete -force $b
        set bw [lindex [regexp -line -inline {^  bw .*$} $out] 0]
        set att [lindex [regexp -line -inline {^  att100 .*$} $out] 0]
        set zt [lindex [regexp -line -inline {^  zt .*$} $out] 0]
        list [regexp {^  bw\s+395MHz\s+\S+\s+390MHz  \(worst: lowest\)$} $bw] [regexp {^  att100\s+0.70\s+\S+\s+0.90  \(worst: highest\)$} $att] \
            [regexp {59.80\s+76.20\s+\(no limit: lowest, highest\)} $zt]
    } -result {1 1 1}
}

# --- 5. summaries show failures: the worst point of each row -------------------------
# summary rows {id point value code margin result}
foreach {case rows want} {
    fail-missing {{vos typ {} {} {} FAIL} {vos fast 0.002 0000 0.018 PASS}} {vos typ {} {} {} FAIL}
    fail-margin  {{peak typ 0.5 0000 0.5 PASS} {peak slow 1.2 0000 -0.2 FAIL} {peak fast 0.9 0000 0.1 PASS}} {peak slow 1.2 0000 -0.2 FAIL}
    stale        {{vos typ 0.001 0000 0.019 STALE} {vos fast 0.018 0000 0.002 PASS}} {vos typ 0.001 0000 0.019 STALE}
    unmet        {{peak typ 1.1 0000 -0.1 UNMET} {peak fast 0.99 0000 0.01 PASS}} {peak typ 1.1 0000 -0.1 UNMET}
    fail-unmet   {{peak typ 1.5 0000 -0.5 UNMET} {peak fast 1.01 0000 -0.01 FAIL}} {peak fast 1.01 0000 -0.01 FAIL}
    stale-unmet  {{peak typ 1.5 0000 -0.5 UNMET} {peak fast 0.9 0000 0.1 STALE}} {peak fast 0.9 0000 0.1 STALE}
    pass-least   {{bw typ 3e8 1111 1.5e8 PASS} {bw slow 2e8 1111 5e7 PASS} {bw fast 2.5e8 1111 1e8 PASS}} {bw slow 2e8 1111 5e7 PASS}
    info-aside   {{bw typ 3e8 1111 1.5e8 PASS} {bw cold 1e8 1111 -5e7 info:FAIL}} {bw typ 3e8 1111 1.5e8 PASS}
} {
    test worst-table-$case "the worst point of a row: '$case', in both orders of the points" -body {
        list [::drtia::check::worst $rows] [::drtia::check::worst [lreverse $rows]]
    } -result [list [list $want] [list $want]]
}

test worst-table-killed {an ngspice killed under drtia check: that point's row is FAIL in the check's table and in its worst-point table, and the check exits 1} -body {
    need ngspice PDK_ROOT
    set b [file join $::root build tests killedcheck]
    file delete -force $b
    set ::env(DRTIA_BUILD) $b
    # im3 runs several seconds an ngspice: the first one seen is killed
    set f [drtia_bg check -rows im3 -points typ,fast -short -j 1]
    set seen [wait_for {llength [set ::ng [run_procs $b ngspice]]} 600]
    catch {exec kill -KILL {*}$::ng}
    fconfigure $f -blocking 1
    set out [read $f]
    set st [catch {close $f}]
    unset ::env(DRTIA_BUILD)
    file delete -force $b
    set worst [string range $out [string first "worst point of each row" $out] end]
    if {![regexp -line {^im3\s+(typ|fast)\s.*FAIL} $worst]} { puts $out }
    list $seen $st [regexp -line {^im3\s+(typ|fast)\s.*\sFAIL \(.*killed} $out] [regexp -line {^im3\s+(typ|fast)\s.*\sFAIL$} $worst] [regexp {1 FAIL} $out]
} -result {1 1 1 1 1}

# --- 7. targets that hide failures --------------------------------------------------
# The Makefile's targets in a scratch folder with a stand-in drtia that
# exits with the status a test gives each command (a stand-in, named so,
# never the product).
proc make_with {target rules} {
    set d [file join $::root build tests make_$target]
    file delete -force $d
    file mkdir $d
    file copy [file join $::root Makefile] $d
    set sh "#!/bin/sh\n# stand-in for drtia in a test of the Makefile: exit status by command\necho \"\$*\" >> calls\ncase \"\$*\" in\n"
    foreach {pat st} $rules {
        # a literal command line, or its first words and a trailing *
        set q [expr {[string index $pat end] eq "*" ? "\"[string range $pat 0 end-1]\"*" : "\"$pat\""}]
        append sh "  $q) exit $st ;;\n"
    }
    append sh "esac\nexit 0\n"
    ::drtia::writefile [file join $d drtia] $sh
    file attributes [file join $d drtia] -permissions 0755
    set st [catch {exec make -C $d -s $target J=1 2>@1} out]
    set calls [expr {[file exists [file join $d calls]] ? [llength [split [string trim [::drtia::readfile [file join $d calls]]] \n]] : 0}]
    file delete -force $d
    return [list $st $calls]
}

test make-cpd-fails {make cpd fails when either Cpd sweep fails, and runs both} -body {
    list [make_with cpd {{check -cpd*} 1}] [make_with cpd {{check -block rx -cpd*} 1}] [make_with cpd {}]
} -result {{1 2} {1 2} {0 2}}

test make-signoff-fails {make signoff: a check with failing rows (exit 1) goes on to the list, which then fails the target; a check that crashed (exit 3) stops it; drtia unmet -write failing fails it} -body {
    list [make_with signoff {{check -block vga*} 3}] [make_with signoff {{unmet -write} 1}] [make_with signoff {{check -block rx -points all -j 1} 1}] [make_with signoff {}]
} -result {{1 2} {1 16} {0 16} {0 16}}

# --- 8. limits by count, not by seconds ------------------------------------------
test no-wall-time-verdicts {no suite judges by wall time: a clock reading is only printed, and waits are bounded by a count of polls} -body {
    set bad {}
    foreach f [concat [glob -directory [file join $::root tests] *.test] [list [file join $::root tests common.tcl]]] {
        set n 0
        foreach l [split [::drtia::readfile $f] \n] {
            incr n
            if {[string match *wall-clock-scan* $l]} continue
            if {[string match "*\\\[clock *" $l] && ![regexp {^\s*set t0 \[clock (milliseconds|seconds)\]\s*$} $l] && ![regexp {^\s*puts } $l] && [string trim $l] ne {[expr {([clock milliseconds] - $t0) / 1000.0}]]}} { # the scan's own line: wall-clock-scan
                lappend bad "[file tail $f]:$n"
            }
        }
    }
    set bad
} -result {}

# --- 9. small ones --------------------------------------------------------------------
test no-command {drtia with no command prints the usage on stderr and exits 2; drtia help exits 0} -body {
    lassign [drtia] st out err
    lassign [drtia help] st2 out2
    list $st $out [string match "usage: drtia COMMAND*" $err] $st2 [string match "usage: drtia COMMAND*" $out2]
} -result {2 {} 1 0 1}

foreach {id tag} {slash a/b climb ../../x dots .. back {a\b} space {a b}} {
    test tag-bad-$id "-tag '$tag' is refused with one line before anything is written" -body {
        set b [file join $::root build tests tag$id]
        file delete -force $b
        set ::env(DRTIA_BUILD) $b
        set r [drtia sim op -code 1111 -tag $tag]
        unset ::env(DRTIA_BUILD)
        set made [glob -nocomplain -directory $b *]
        file delete -force $b
        list [usage_error_ok $r] $made
    } -result {1 {}}
}

test tag-ok {a tag of letters, digits, _ . + - names the run} -body {
    set o [::drtia::cli::parse sim {op -tag mc7_12.b+x-1}]
    dict get $o -tag
} -result mc7_12.b+x-1

test sweep-names-whole {two Cpd sweeps with the same low end (or the same ends) write different files; the same sweep the same one} -body {
    set o1 [::drtia::cli::parse sim {ac -cpd 0.2p:1p:0.1p}]
    set o2 [::drtia::cli::parse sim {ac -cpd 0.2p:0.6p:0.1p}]
    set o3 [::drtia::cli::parse sim {ac -cpd 0.2p,0.6p}]
    set o4 [::drtia::cli::parse sim {ac -cpd 0.2p,0.4p,0.6p}]
    set p [lmap o [list $o1 $o2 $o3 $o4 $o1] {::drtia::sweep::sim_path ac $o cpd}]
    set c [lmap v {0.2p:1p:0.1p 0.2p:0.6p:0.1p 0.2p,0.6p 0.2p,0.4p,0.6p} {
        ::drtia::sweep::check_path [::drtia::cli::parse check [list -cpd $v -short]]
    }]
    list [llength [lsort -unique [lrange $p 0 3]]] [expr {[lindex $p 0] eq [lindex $p 4]}] [llength [lsort -unique $c]]
} -result {4 1 4}

cleanupTests
