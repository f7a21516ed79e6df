# drtia hand: numbers against an independent calculation written here
# from the article's equations, not from the code's own output.
source [file join [file dirname [info script]] common.tcl]

set kB 1.380649e-23
set pi [expr {acos(-1)}]

test hand-1 {five states, 2RF = 10^(Zt/20) within 1 %} -body {
    lassign [drtia hand -cpd 0.45p -zt 60:76:4 -format csv] st out
    set rows [csv_rows $out]
    set ok [expr {$st == 0 && [llength $rows] == 5}]
    foreach r $rows zdb {60 64 68 72 76} code {0000 0001 0011 0111 1111} {
        set want [expr {pow(10, $zdb / 20.0)}]
        if {![near [dict get $r two_rf] $want 0.01]} { set ok 0 }
        if {[dict get $r code] ne $code} { set ok 0 }
    }
    set ok
} -result 1

test hand-2 {Butterworth: A = wn*2RF*Cin/sqrt2, fA = BW*sqrt2, Q and BW returned} -body {
    # For Q = 1/sqrt(2) the -3 dB bandwidth equals wn exactly.
    lassign [drtia hand -cpd 1p -cin 0 -q 0.70710678 -bw 100meg -zt 60:76:4 -format csv] st out
    set ok [expr {$st == 0}]
    foreach r [csv_rows $out] zdb {60 64 68 72 76} {
        set twoRF [expr {pow(10, $zdb / 20.0)}]
        set wn [expr {2 * $pi * 100e6}]
        set A [expr {$wn * $twoRF * 1e-12 / sqrt(2)}]
        if {![near [dict get $r A] $A 1e-4]} { set ok 0 }
        if {![near [dict get $r fA] [expr {100e6 * sqrt(2)}] 1e-4]} { set ok 0 }
        if {![near [dict get $r Q] 0.70710678 1e-4]} { set ok 0 }
        if {![near [dict get $r bw] 100e6 1e-3]} { set ok 0 }
    }
    set ok
} -result 1

test hand-3 {kT floor sqrt(2kT/RF) and EIN from eq. (2)} -body {
    lassign [drtia hand -temp 27 -vn 2n -cpd 0.45p -cin 50f -f 100meg -format csv] st out
    set ok [expr {$st == 0}]
    set T 300.15
    foreach r [csv_rows $out] zdb {60 64 68 72 76} {
        set RF [expr {pow(10, $zdb / 20.0) / 2}]
        set kt [expr {2 * $kB * $T / $RF}]
        set w [expr {2 * $pi * 100e6}]
        set amp [expr {4e-18 * (1 + pow($w * 2 * $RF * 0.5e-12, 2)) / pow(2 * $RF, 2)}]
        if {![near [dict get $r ktfloor] [expr {sqrt($kt)}] 1e-4]} { set ok 0 }
        if {![near [dict get $r ein] [expr {sqrt($kt + $amp)}] 1e-4]} { set ok 0 }
    }
    set ok
} -result 1

test hand-4 {load tracking: RL/RLtop = sqrt(RF/RFtop); no tracking raises Q at low gain} -body {
    lassign [drtia hand -format csv] st out
    set rows [csv_rows $out]
    set ok [expr {$st == 0}]
    foreach r $rows zdb {60 64 68 72 76} {
        set want [expr {sqrt(pow(10, ($zdb - 76) / 20.0))}]
        if {![near [dict get $r rl_rel] $want 1e-4]} { set ok 0 }
        # Q without tracking grows as sqrt(RFtop/RF) from 0.707
        set qnt [expr {0.707 * sqrt(pow(10, (76 - $zdb) / 20.0))}]
        if {![near [dict get $r q_notrack] $qnt 1e-3]} { set ok 0 }
    }
    set ok
} -result 1

test hand-5 {finite-A RF satisfies 2RF*A/(1+A) = Zt} -body {
    lassign [drtia hand -format csv] st out
    set ok [expr {$st == 0}]
    foreach r [csv_rows $out] zdb {60 64 68 72 76} {
        set x [expr {2 * [dict get $r rf_finiteA]}]
        set A [dict get $r A_finiteA]
        if {![near [expr {$x * $A / (1 + $A)}] [expr {pow(10, $zdb / 20.0)}] 1e-4]} { set ok 0 }
    }
    set ok
} -result 1

test hand-6 {table form names every state and the columns} -body {
    lassign [drtia hand -cpd 0.45p -zt 60:76:4] st out
    expr {$st == 0 && [regexp {1111\s+76\.0\s+6\.31k\s+3\.15k} $out] && [string match *2kT/RF* $out]}
} -result 1

test hand-7 {SPICE scale suffixes in either case, as ngspice reads them (450F is 450 fF; a unit after the suffix is refused: tests/verdict.test)} -body {
    lassign [drtia hand -cpd 450F -bw 0.3G -format csv] st1 a
    lassign [drtia hand -cpd 0.45p -bw 300meg -format csv] st2 b
    expr {$st1 == 0 && $a eq $b}
} -result 1

foreach {id argv} {
    cpd-abc   {hand -cpd abc}
    zt-rev    {hand -zt 76:60:4}
    zt-two    {hand -zt 60:76}
    zt-states {hand -zt 60:80:4}
    zt-frac   {hand -zt 60:76:3}
    cpd-miss  {hand -cpd}
    cpd-neg   {hand -cpd -1p}
    unk-opt   {hand -vdd 1.8}
    unk-cmd   {frobnicate}
    fmt-bad   {hand -format xml}
    suffix    {hand -cpd 0.45x}
} {
    test hand-bad-$id "bad input '$argv' exits 2 with one line" -body {
        usage_error_ok [drtia {*}$argv]
    } -result 1
}

cleanupTests
