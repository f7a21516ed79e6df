# drtia layout: connectivity of drawn shapes (plain Tcl). Used by the
# generator as a self-check before anything is written (each terminal bar
# must end up on exactly the nodes of its own net) and by the tests.
namespace eval ::lay::conn {
    # conductor classes of each layer; contacts join two classes
    variable cls {
        ndiff diff pdiff diff psubdiff diff nsubdiff diff
        ndiffc {diff li} pdiffc {diff li} psubdiffcont {diff li} nsubdiffcont {diff li}
        poly poly nfet poly pfet poly polycont {poly li} xpolycontact {xpoly li}
        locali li viali {li m1} metal1 m1 via1 {m1 m2} metal2 m2 via2 {m2 m3}
        metal3 m3 via3 {m3 m4} metal4 m4
    }
}

proc ::lay::conn::find {x} {
    variable par
    while {[set p [lindex $par $x]] != $x} {
        set g [lindex $par $p]
        lset par $x $g
        set x $g
    }
    return $x
}

proc ::lay::conn::union {a b} {
    variable par
    set a [find $a]
    set b [find $b]
    if {$a != $b} { lset par $a $b }
}

# shapes: {{layer x1 y1 x2 y2} ...}. Returns list: node id per shape (-1 for
# non-conductors).
proc ::lay::conn::nodes {shapes} {
    variable cls
    variable par
    set n [llength $shapes]
    set par {}
    for {set i 0} {$i < $n} {incr i} { lappend par $i }
    set B 2000
    set buckets [dict create]
    set i 0
    foreach s $shapes {
        lassign $s l x1 y1 x2 y2
        if {[dict exists $cls $l]} {
            foreach c [dict get $cls $l] {
                for {set bx [expr {$x1 / $B}]} {$bx <= $x2 / $B} {incr bx} {
                    for {set by [expr {$y1 / $B}]} {$by <= $y2 / $B} {incr by} {
                        dict lappend buckets "$c,$bx,$by" $i
                    }
                }
            }
        }
        incr i
    }
    dict for {k lst} $buckets {
        set m [llength $lst]
        for {set a 0} {$a < $m} {incr a} {
            set ia [lindex $lst $a]
            lassign [lindex $shapes $ia] - ax1 ay1 ax2 ay2
            for {set b [expr {$a + 1}]} {$b < $m} {incr b} {
                set ib [lindex $lst $b]
                lassign [lindex $shapes $ib] - bx1 by1 bx2 by2
                if {$ax1 <= $bx2 && $bx1 <= $ax2 && $ay1 <= $by2 && $by1 <= $ay2} {
                    # touching at a corner only does not connect
                    if {($ax1 == $bx2 || $bx1 == $ax2) && ($ay1 == $by2 || $by1 == $ay2)} { continue }
                    union $ia $ib
                }
            }
        }
    }
    set out {}
    set i 0
    foreach s $shapes {
        lappend out [expr {[dict exists $cls [lindex $s 0]] ? [find $i] : -1}]
        incr i
    }
    return $out
}

# Check terminals against their nets. Returns a list of problems (empty: ok).
# A terminal is found through a metal2 shape that contains its bar.
proc ::lay::conn::check {shapes terms} {
    set ids [nodes $shapes]
    # index metal2 shapes
    set m2 {}
    set i 0
    foreach s $shapes {
        if {[lindex $s 0] eq "metal2"} { lappend m2 $i }
        incr i
    }
    set netnode [dict create]
    set nodenet [dict create]
    set probs {}
    foreach t $terms {
        lassign $t net x1 y1 x2 y2 who
        set node ""
        foreach j $m2 {
            lassign [lindex $shapes $j] - a b c d
            if {$a <= $x1 && $b <= $y1 && $c >= $x2 && $d >= $y2} { set node [lindex $ids $j]; break }
        }
        if {$node eq ""} { lappend probs "$who: no metal2 under the bar"; continue }
        dict lappend netnode $net $node
        dict lappend nodenet $node $net
    }
    dict for {net ns} $netnode {
        set u [lsort -unique $ns]
        if {[llength $u] > 1} { lappend probs "net $net is split in [llength $u] pieces" }
    }
    dict for {node ns} $nodenet {
        set u [lsort -unique $ns]
        if {[llength $u] > 1} { lappend probs "short between [join $u {, }]" }
    }
    return $probs
}
