# drtia layout: over-the-device router (plain Tcl).
# Every device terminal is a horizontal metal2 bar. A net is joined by
#   - one metal4 horizontal track per band (device row) the net has bars in,
#   - a metal3 vertical riser from each bar (via2 on the bar) to that track
#     (via3 on the track),
#   - metal3 risers between the net's tracks of different bands.
# Metal3 and metal4 carry nothing else, so a riser may cross any bar and a
# track may cross any riser; only risers of one column and tracks of one
# slot can collide, and the occupancy tables below keep them apart.
namespace eval ::lay::rt {
    variable P [dict create \
        TP 140 TW 33 \
        CS 150 RW 30 \
        YM 100 TSP 60 \
        GRID 10 SCS 300 LONG 2000]
    # SCS riser spacing next to a signal net, twice that where two risers
    # run side by side for more than LONG (see col_free)
    variable sig [dict create]
    variable relax 0   ;# 1: signal spacing waived (fallback when nothing else fits)
    variable usecentroid 1 ;# riser positions toward the net's centroid (else the cluster's)
    variable keep {}       ;# {{metal3|metal4 x1 y1 x2 y2 net} ...} kept clear (devices.tcl keep)
    # TP track pitch; TW half width of a track (66 iu = 0.33 um)
    # CS minimum centre distance of two risers; RW half width of a riser
    # YM vertical keep-out beyond a riser's end pads
    # TSP spacing between two tracks in one slot
}

proc ::lay::rt::reset {} {
    variable cols [dict create]    ;# bucket -> {{x ylo yhi net} ...}
    variable slots [dict create]   ;# slot k -> {{xlo xhi net} ...}
    variable shapes {}
    variable tracks {}             ;# {net k xlo xhi}
    variable risers {}             ;# {net x y1 y2 kind}
    variable nettracks [dict create] ;# net -> {k ...}
    variable cross [dict create]   ;# track index of a crossing collector -> {wx1 wx2 kP kM}
}

# Keep-outs (variable keep: MiM caps, a placed block) taken before routing:
# metal3 as risers of the owner net (risers of other nets keep CS from
# them), metal4 as tracks in every slot whose track would come within the
# metal4 spacing. An area of no net is owned by "#keep".
proc ::lay::rt::preload {} {
    variable keep
    foreach k $keep {
        lassign $k layer x1 y1 x2 y2 net
        if {$net eq ""} { set net "#keep" }
        if {$layer eq "metal3"} {
            if {$x2 - $x1 <= 84} {
                col_take [expr {($x1 + $x2) / 2}] $y1 $y2 $net
                continue
            }
            set n [expr {int(ceil(($x2 - $x1 - 84) / 100.0))}]
            for {set i 0} {$i <= $n} {incr i} {
                col_take [expr {$x1 + 42 + int(round($i * ($x2 - $x1 - 84) / double($n)))}] $y1 $y2 $net
            }
        } else {
            for {set k [expr {int(floor(($y1 - 93) / 140.0))}]} {[ky $k] - 93 < $y2} {incr k} {
                if {[ky $k] + 93 > $y1} { slot_take $k $x1 $x2 $net }
            }
        }
    }
}

# --- column occupancy
# Risers of two different nets keep CS apart (centre to centre), SCS when
# one of them is a signal net (variable sig): one free column between a
# signal riser and anything else.
proc ::lay::rt::col_free {x ylo yhi net} {
    variable cols
    variable P
    variable sig
    set cs [dict get $P CS]
    set scs [dict get $P SCS]
    variable relax
    if {$relax} { set scs $cs }
    set isig [dict exists $sig $net]
    set long [dict get $P LONG]
    set b [expr {$x / $cs}]
    set w [expr {(2 * $scs + $cs - 1) / $cs}]
    for {set bb [expr {$b - $w}]} {$bb <= $b + $w} {incr bb} {
        if {![dict exists $cols $bb]} { continue }
        foreach r [dict get $cols $bb] {
            lassign $r rx rl rh rn
            if {$yhi <= $rl || $rh <= $ylo} { continue }
            if {$rx == $x && $rn eq $net && $yhi - 64 >= $rl + 64 && $rh - 64 >= $ylo + 64} { continue }
            set d [expr {($rn ne $net && ($isig || [dict exists $sig $rn])) ? $scs : $cs}]
            # long parallel runs beside a signal net: twice the room
            if {$d > $cs && min($yhi, $rh) - max($ylo, $rl) > $long} { set d [expr {2 * $scs}] }
            if {abs($rx - $x) < $d} { return 0 }
        }
    }
    return 1
}

proc ::lay::rt::col_take {x ylo yhi net} {
    variable cols
    variable P
    dict lappend cols [expr {$x / [dict get $P CS]}] [list $x $ylo $yhi $net]
}

# --- track slots
# Tracks in one slot keep TSP apart; a signal net's track also keeps the
# neighbouring slots free of other nets' tracks where it runs.
proc ::lay::rt::slot_free {k xlo xhi net} {
    variable slots
    variable P
    variable sig
    set sp [dict get $P TSP]
    if {[dict exists $slots $k]} {
        foreach t [dict get $slots $k] {
            lassign $t a b n
            if {$n eq $net} {
                # same net: overlapping merges, else keep the spacing
                if {$xlo <= $b && $a <= $xhi} { continue }
            }
            if {$xlo < $b + $sp && $a < $xhi + $sp} { return 0 }
        }
    }
    variable relax
    if {$relax} { return 1 }
    set isig [dict exists $sig $net]
    foreach kk [list [expr {$k - 1}] [expr {$k + 1}]] {
        if {![dict exists $slots $kk]} { continue }
        foreach t [dict get $slots $kk] {
            lassign $t a b n
            if {$n eq $net || !($isig || [dict exists $sig $n])} { continue }
            if {$xlo < $b + $sp && $a < $xhi + $sp} { return 0 }
        }
    }
    return 1
}

# May the track t1..t2 of net in slot k be extended to reach x = xa? Only
# the added piece is checked: the track itself stays where it is, even
# when tracks placed later (without the extra spacing around signal nets)
# stand closer than that spacing.
proc ::lay::rt::ext_free {k t1 t2 xa net} {
    if {$xa - 42 < $t1 && ![slot_free $k [expr {$xa - 42}] $t1 $net]} { return 0 }
    if {$xa + 42 > $t2 && ![slot_free $k $t2 [expr {$xa + 42}] $net]} { return 0 }
    return 1
}

proc ::lay::rt::slot_take {k xlo xhi net} {
    variable slots
    dict lappend slots $k [list $xlo $xhi $net]
}

proc ::lay::rt::ky {k} {
    variable P
    return [expr {$k * [dict get $P TP]}]
}

# metal3 extent of a riser between y1 and y2 (pads included, at least
# 200 iu long so it meets the minimum metal3 area)
proc ::lay::rt::extent {y1 y2} {
    if {$y1 > $y2} { lassign [list $y1 $y2] y2 y1 }
    set lo [expr {$y1 - 33}]
    set hi [expr {$y2 + 33}]
    if {$hi - $lo < 200} {
        set c [expr {($lo + $hi) / 2}]
        set lo [expr {$c - 100}]
        set hi [expr {$c + 100}]
    }
    return [list $lo $hi]
}

# riser keep-out: its extent plus the metal3 spacing
proc ::lay::rt::span {y1 y2} {
    lassign [extent $y1 $y2] lo hi
    return [list [expr {$lo - 64}] [expr {$hi + 64}]]
}

# candidate riser x positions on a bar, nearest to xpref first
proc ::lay::rt::bar_xs {x1 x2 xpref} {
    variable P
    set g [dict get $P GRID]
    set lo [expr {(($x1 + 40 + $g - 1) / $g) * $g}]
    set hi [expr {(($x2 - 40) / $g) * $g}]
    if {$hi < $lo} { return {} }
    set xp [expr {$xpref < $lo ? $lo : ($xpref > $hi ? $hi : $xpref)}]
    set xp [expr {($xp / $g) * $g}]
    if {$xp < $lo} { set xp $lo }
    set out [list $xp]
    for {set d $g} {$xp - $d >= $lo || $xp + $d <= $hi} {incr d $g} {
        if {$xp + $d <= $hi} { lappend out [expr {$xp + $d}] }
        if {$xp - $d >= $lo} { lappend out [expr {$xp - $d}] }
    }
    return $out
}

# Try to route one cluster (terminals of one net in one band) on slot k.
# Returns {xlo xhi risers} or "" (nothing is taken).
proc ::lay::rt::try_cluster {net terms k xpref {mnet ""}} {
    set yk [ky $k]
    set picks {}
    set taken {}
    if {$mnet ne "" && $xpref > 0} { set xpref [expr {-$xpref}] }
    foreach t $terms {
        lassign $t - x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2}]
        lassign [span $yc $yk] lo hi
        set got ""
        foreach x [bar_xs $x1 $x2 $xpref] {
            if {![col_free $x $lo $hi $net]} { continue }
            if {$mnet ne ""} {
                # the mirror image for the partner net, clear of this one
                if {abs($x) < [dict get $::lay::rt::P SCS] / 2 || ![col_free [expr {-$x}] $lo $hi $mnet]} { continue }
            }
            # not too close to a riser picked for this cluster already
            set ok 1
            foreach p $taken {
                lassign $p px pl ph
                if {$hi <= $pl || $ph <= $lo} { continue }
                if {$px != $x && abs($px - $x) < 150} { set ok 0; break }
                if {$mnet ne "" && abs($px + $x) < [dict get $::lay::rt::P SCS]} { set ok 0; break }
            }
            if {$ok} { set got $x; break }
        }
        if {$got eq ""} { return "" }
        lappend taken [list $got $lo $hi]
        lappend picks [list $got $yc]
    }
    set xs [lmap p $picks {lindex $p 0}]
    set xlo [expr {[tcl::mathfunc::min {*}$xs] - 42}]
    set xhi [expr {[tcl::mathfunc::max {*}$xs] + 42}]
    if {$xhi - $xlo < 160} {
        set c [expr {($xlo + $xhi) / 2}]
        set xlo [expr {$c - 80}]
        set xhi [expr {$c + 80}]
    }
    if {![slot_free $k $xlo $xhi $net]} { return "" }
    if {$mnet ne ""} {
        if {![slot_free $k [expr {-$xhi}] [expr {-$xlo}] $mnet]} { return "" }
        # the two tracks share the slot: keep them apart
        if {$xhi + 60 > -$xhi && $xlo < -$xlo + 60} { return "" }
    }
    return [list $xlo $xhi $picks]
}

# the mirror image of a cluster result (x -> -x)
proc ::lay::rt::mirror_res {res} {
    lassign $res xlo xhi picks
    return [list [expr {-$xhi}] [expr {-$xlo}] [lmap p $picks {list [expr {-[lindex $p 0]}] [lindex $p 1]}]]
}

# Are two terminal lists mirror images of each other (x -> -x)?
proc ::lay::rt::mirrored {ta tb} {
    if {[llength $ta] != [llength $tb]} { return 0 }
    set a [lsort [lmap t $ta {list [expr {-[lindex $t 3]}] [lindex $t 2] [expr {-[lindex $t 1]}] [lindex $t 4]}]]
    set b [lsort [lmap t $tb {lrange $t 1 4}]]
    return [expr {$a eq $b}]
}

# ---- crossings ---------------------------------------------------------------
# In a common-centroid pair the units of P and M interleave (ABBA), so the
# terminals of each net there are their own mirror image and neither net's
# route there can be the mirror image of its partner's. Both members cross
# the axis, each on its own collector: a metal4 track from -a to a (its own
# mirror image) in a slot inside the pair's box (the crossing window), with
# risers at mirrored positions to the net's terminals. Whatever leaves a
# collector is drawn for P at x and for M at -x (join_pair), and the metal3
# of each such riser covers the slots of both collectors (hull), so the
# two risers are mirror images too; only the via3 by which each lands on
# its own collector stands on that collector's slot. In the window the
# union of P and M is its own mirror image on every layer but via3, where
# the two landing vias are mirror images in x (check.tcl routes); outside
# it every shape of P is the mirror image of one of M.

# y of both collector slots of a crossing track it ({} for any other track)
proc ::lay::rt::cross_ys {it} {
    variable cross
    if {![dict exists $cross $it]} { return {} }
    lassign [dict get $cross $it] - - kp km
    return [list [ky $kp] [ky $km]]
}

proc ::lay::rt::is_cross {it} {
    variable cross
    return [dict exists $cross $it]
}

# track it extended to reach a riser at x: {n1 n2}; a collector grows at
# both ends ("" when it would leave its window)
proc ::lay::rt::text {it x} {
    variable tracks
    variable cross
    lassign [lindex $tracks $it] - k t1 t2
    if {[dict exists $cross $it]} {
        lassign [dict get $cross $it] w1 w2
        set e [expr {abs($x) + 42}]
        set n1 [expr {min($t1, -$e)}]; set n2 [expr {max($t2, $e)}]
        if {$n1 < $w1 || $n2 > $w2} { return "" }
        return [list $n1 $n2]
    }
    return [list [expr {min($t1, $x - 42)}] [expr {max($t2, $x + 42)}]]
}

# y range {lo hi} of the metal3 of a riser between tracks ia and ib: both
# tracks and, at a collector, both collectors' slots; "" when neither
# track is a collector
proc ::lay::rt::hull {ia ib} {
    variable tracks
    set c [concat [cross_ys $ia] [cross_ys $ib]]
    if {![llength $c]} { return "" }
    set ys [concat [ky [lindex $tracks $ia 1]] [ky [lindex $tracks $ib 1]] $c]
    return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

# riser keep-out between tracks ia and ib (the hull at a collector)
proc ::lay::rt::rspan {ia ib} {
    variable tracks
    set h [hull $ia $ib]
    if {$h ne ""} { return [span {*}$h] }
    return [span [ky [lindex $tracks $ia 1]] [ky [lindex $tracks $ib 1]]]
}

# May track it be extended to a riser at x? (only the added pieces checked, as ext_free)
proc ::lay::rt::ext_ok {it x net} {
    variable tracks
    lassign [lindex $tracks $it] - k t1 t2
    set e [text $it $x]
    if {$e eq ""} { return 0 }
    lassign $e n1 n2
    if {$n1 < $t1 && ![slot_free $k $n1 $t1 $net]} { return 0 }
    if {$n2 > $t2 && ![slot_free $k $t2 $n2 $net]} { return 0 }
    return 1
}

# metal3 y range of a riser from track it to y ("" unless it is a collector)
# and its keep-out
proc ::lay::rt::dhull {it y1 y2} {
    set c [cross_ys $it]
    if {![llength $c]} { return "" }
    set ys [concat $y1 $y2 $c]
    return [list [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]]
}

proc ::lay::rt::dspan {it y1 y2} {
    set h [dhull $it $y1 $y2]
    if {$h ne ""} { return [span {*}$h] }
    return [span $y1 $y2]
}

# metal3 y range (a hull for draw) of a riser from a terminal bar at yb to
# a collector at yk: at least 200 long (metal3 area) grown toward the
# collector, so that it stays inside the window the bar is in
proc ::lay::rt::bar_hull {yb yk} {
    set lo [expr {min($yb, $yk) - 33}]
    set hi [expr {max($yb, $yk) + 33}]
    if {$hi - $lo < 200} {
        if {$yb > $yk} { set lo [expr {$hi - 200}] } else { set hi [expr {$lo + 200}] }
    }
    return [list [expr {$lo + 33}] [expr {$hi - 33}]]
}

# A collector of net on slot k for its terminals ts (their own mirror
# image) inside window w {x1 y1 x2 y2}: {a picks}, the track from -a to a,
# or "". A terminal left of the axis gets a riser at x and its mirror image
# one at -x; a terminal across the axis one at x = 0.
proc ::lay::rt::try_collector {net ts k w} {
    lassign $w wx1 wy1 wx2 wy2
    set yk [ky $k]
    if {$yk - 33 < $wy1 || $yk + 33 > $wy2} { return "" }
    set picks {}
    set taken {}
    foreach t $ts {
        lassign $t - x1 y1 x2 y2
        set across [expr {$x1 < 0 && $x2 > 0}]
        if {$x1 >= 0 && !$across} { continue }
        set yc [expr {($y1 + $y2) / 2}]
        lassign [span {*}[bar_hull $yc $yk]] lo hi
        set got ""
        # nearest the axis first: the collector stays short
        foreach x [bar_xs $x1 $x2 [expr {$across ? 0 : $x2}]] {
            if {$across ? $x != 0 : -2 * $x < 150} { continue }
            if {![col_free $x $lo $hi $net] || ![col_free [expr {-$x}] $lo $hi $net]} { continue }
            set ok 1
            foreach p $taken {
                lassign $p px pl ph
                if {$hi <= $pl || $ph <= $lo} { continue }
                foreach xx [list $x [expr {-$x}]] {
                    if {$px != $xx && abs($px - $xx) < 150} { set ok 0 }
                }
            }
            if {$ok} { set got $x; break }
        }
        if {$got eq ""} { return "" }
        lappend taken [list $got $lo $hi] [list [expr {-$got}] $lo $hi]
        lappend picks [list $got $yc]
        if {!$across} { lappend picks [list [expr {-$got}] $yc] }
    }
    if {![llength $picks]} { return "" }
    set a [expr {max(80, [tcl::mathfunc::max {*}[lmap p $picks {expr {abs([lindex $p 0])}}]] + 42)}]
    if {-$a < $wx1 || $a > $wx2} { return "" }
    if {![slot_free $k -$a $a $net]} { return "" }
    return [list $a $picks]
}

proc ::lay::rt::commit_collector {net k res} {
    variable tracks
    variable risers
    variable nettracks
    lassign $res a picks
    set yk [ky $k]
    foreach p $picks {
        lassign $p x yc
        set h [bar_hull $yc $yk]
        lassign [span {*}$h] lo hi
        col_take $x $lo $hi $net
        lappend risers [list $net $x $yc $yk bar $h]
    }
    slot_take $k -$a $a $net
    lappend tracks [list $net $k -$a $a]
    dict lappend nettracks $net [llength $tracks]
    return [expr {[llength $tracks] - 1}]
}

# Both collectors of the pair net/mnet in window w (terminals tp, tm):
# {ia ib} (their track indices) or "" (nothing taken). Slots nearest each
# net's terminals first.
proc ::lay::rt::route_cross {net tp mnet tm w} {
    variable cross
    variable tracks
    lassign $w wx1 wy1 wx2 wy2
    set ks {}
    foreach ts [list $tp $tm] {
        set sy 0
        foreach t $ts { incr sy [expr {([lindex $t 2] + [lindex $t 4]) / 2}] }
        set yc [expr {$sy / [llength $ts]}]
        set l {}
        for {set k [expr {int(ceil(($wy1 + 33) / 140.0))}]} {[ky $k] + 33 <= $wy2} {incr k} {
            lappend l [list $k [expr {abs([ky $k] - $yc)}]]
        }
        lappend ks [lmap kk [lsort -integer -index 1 $l] {lindex $kk 0}]
    }
    foreach kp [lindex $ks 0] {
        set rp [try_collector $net $tp $kp $w]
        if {$rp eq ""} { continue }
        set snap [snapshot]
        set ia [commit_collector $net $kp $rp]
        foreach km [lindex $ks 1] {
            if {$km == $kp} { continue }
            set rm [try_collector $mnet $tm $km $w]
            if {$rm eq ""} { continue }
            set ib [commit_collector $mnet $km $rm]
            dict set cross $ia [list $wx1 $wx2 $kp $km]
            dict set cross $ib [list $wx1 $wx2 $kp $km]
            # both collectors as long as the longer one (the same metal4 on
            # each net; the exits grow both alike, join_pair)
            set a [expr {max([lindex $rp 0], [lindex $rm 0])}]
            foreach it [list $ia $ib] n [list $net $mnet] k [list $kp $km] {
                lassign [lindex $tracks $it] - - t1 t2
                if {$t2 < $a && [slot_free $k -$a $t1 $n] && [slot_free $k $t2 $a $n]} {
                    slot_take $k -$a $a $n
                    lset tracks $it [list $n $k -$a $a]
                }
            }
            return [list $ia $ib]
        }
        restore $snap
    }
    return ""
}

proc ::lay::rt::commit_cluster {net k res} {
    variable tracks
    variable risers
    variable nettracks
    lassign $res xlo xhi picks
    set yk [ky $k]
    foreach p $picks {
        lassign $p x yc
        lassign [span $yc $yk] lo hi
        col_take $x $lo $hi $net
        lappend risers [list $net $x $yc $yk bar]
    }
    slot_take $k $xlo $xhi $net
    lappend tracks [list $net $k $xlo $xhi]
    dict lappend nettracks $net [llength $tracks]
}

# Join two tracks (indices into tracks) of one net by a riser.
proc ::lay::rt::join {net ia ib} {
    variable relax
    if {[join_tracks $net $ia $ib]} { return 1 }
    set relax 1
    set ok [join_tracks $net $ia $ib]
    set relax 0
    return $ok
}

proc ::lay::rt::join_tracks {net ia ib} {
    variable tracks
    variable risers
    lassign [lindex $tracks $ia] - ka a1 a2
    lassign [lindex $tracks $ib] - kb b1 b2
    set ya [ky $ka]
    set yb [ky $kb]
    lassign [rspan $ia $ib] lo hi
    set hl [hull $ia $ib]
    # candidates: the overlap first, then outward
    set c1 [expr {max($a1, $b1) + 42}]
    set c2 [expr {min($a2, $b2) - 42}]
    set xs {}
    if {$c1 <= $c2} {
        set xs [bar_xs [expr {$c1 - 30}] [expr {$c2 + 30}] [expr {($c1 + $c2) / 2}]]
    }
    set lo0 [expr {min($a1, $b1) - 4000}]
    set hi0 [expr {max($a2, $b2) + 4000}]
    set mid [expr {($c1 + $c2) / 2}]
    foreach x [bar_xs $lo0 $hi0 $mid] {
        if {[lsearch -exact -integer $xs $x] < 0} { lappend xs $x }
    }
    foreach x $xs {
        if {![col_free $x $lo $hi $net]} { continue }
        set ea [text $ia $x]; set eb [text $ib $x]
        if {$ea eq "" || $eb eq ""} { continue }
        lassign $ea na1 na2; lassign $eb nb1 nb2
        if {![slot_free $ka $na1 $na2 $net] || ![slot_free $kb $nb1 $nb2 $net]} { continue }
        col_take $x $lo $hi $net
        slot_take $ka $na1 $na2 $net
        slot_take $kb $nb1 $nb2 $net
        lset tracks $ia [list $net $ka $na1 $na2]
        lset tracks $ib [list $net $kb $nb1 $nb2]
        lappend risers [list $net $x $ya $yb join {*}[expr {$hl ne "" ? [list $hl] : {}}]]
        return 1
    }
    # doglegs and spines do not start on a collector
    if {[is_cross $ia] || [is_cross $ib]} { return 0 }
    if {[dogleg $net $ia $ib]} { return 1 }
    return [spine $net $ia $ib]
}

# Last resort: a riser in a spine column beside the widest row. Each track
# reaches the spine through a riser to a slot that is free out to the edge.
proc ::lay::rt::spine {net ia ib} {
    variable tracks
    variable risers
    variable edge
    variable spines
    foreach side {right left} {
        set xs [expr {$side eq "right" ? [lindex $edge 1] + 300 + [llength [dict get $spines $side]] * 150 \
                                        : [lindex $edge 0] - 300 - [llength [dict get $spines $side]] * 150}]
        set legs {}
        foreach it [list $ia $ib] {
            set leg [to_edge $net $it $xs]
            if {$leg eq ""} { break }
            lappend legs $leg
        }
        if {[llength $legs] != 2} { continue }
        # commit both legs and the spine riser
        set ys {}
        foreach it [list $ia $ib] leg $legs {
            lassign $leg xa k
            lassign [lindex $tracks $it] - kt t1 t2
            set yt [ky $kt]
            set ym [ky $k]
            lassign [span $yt $ym] lo hi
            col_take $xa $lo $hi $net
            set n1 [expr {min($t1, $xa - 42)}]; set n2 [expr {max($t2, $xa + 42)}]
            slot_take $kt $n1 $n2 $net
            lset tracks $it [list $net $kt $n1 $n2]
            set m1 [expr {min($xa, $xs) - 42}]; set m2 [expr {max($xa, $xs) + 42}]
            slot_take $k $m1 $m2 $net
            lappend tracks [list $net $k $m1 $m2]
            if {$k != $kt} { lappend risers [list $net $xa $yt $ym join] }
            lappend ys $ym
        }
        lassign $ys y1 y2
        lassign [span $y1 $y2] lo hi
        col_take $xs $lo $hi $net
        lappend risers [list $net $xs $y1 $y2 join]
        dict lappend spines $side $net
        return 1
    }
    return 0
}

# A way from track it to the spine column xs: {xa k} with a riser at xa from
# the track to slot k (k may be the track's own slot) and slot k free from xa
# to xs. "" when none.
proc ::lay::rt::to_edge {net it xs} {
    variable tracks
    lassign [lindex $tracks $it] - kt t1 t2
    set yt [ky $kt]
    set xas [concat [sample [expr {$t1 + 42}] [expr {$t2 - 42}] 8] [sample [expr {$t1 - 2000}] [expr {$t2 + 2000}] 41]]
    set ks [list [list $kt 0]]
    for {set d 1} {$d <= 30} {incr d} {
        lappend ks [list [expr {$kt + $d}] $d] [list [expr {$kt - $d}] $d]
    }
    foreach kk $ks {
        set k [lindex $kk 0]
        set ym [ky $k]
        foreach xa $xas {
            if {![ext_free $kt $t1 $t2 $xa $net]} { continue }
            if {$k != $kt} {
                lassign [span $yt $ym] lo hi
                if {![col_free $xa $lo $hi $net]} { continue }
            }
            if {![slot_free $k [expr {min($xa, $xs) - 42}] [expr {max($xa, $xs) + 42}] $net]} { continue }
            return [list $xa $k]
        }
    }
    return ""
}

# Join tracks ia-ib of net and their mirror tracks ma-mb of mnet with one
# riser each, at x and -x.
proc ::lay::rt::join_pair {net mnet ia ib ma mb} {
    variable tracks
    variable risers
    variable P
    lassign [lindex $tracks $ia] - ka a1 a2
    lassign [lindex $tracks $ib] - kb b1 b2
    lassign [lindex $tracks $ma] - kc c1 c2
    lassign [lindex $tracks $mb] - kd d1 d2
    lassign [rspan $ia $ib] lo hi
    lassign [rspan $ma $mb] lo2 hi2
    set hp [hull $ia $ib]
    set hm [hull $ma $mb]
    # the partner's tracks need not be exact mirror images: positions x for
    # this net, -x for the partner, each track extended as far as needed
    # (a collector at both ends, text)
    set mid [expr {(max($a1, $b1) + min($a2, $b2) + max(-$c2, -$d2) + min(-$c1, -$d1)) / 4}]
    set xlo [expr {min($a1, $b1, -$c2, -$d2) - 4000}]
    set xhi [expr {max($a2, $b2, -$c1, -$d1) + 4000}]
    # from a collector: at its end toward the other track first (beside
    # the risers to its terminals, not across the collectors' middle)
    foreach {c o} [list $ia $ib $ib $ia] {
        if {![is_cross $c] || [is_cross $o]} { continue }
        lassign [lindex $tracks $c] - - e1 e2
        lassign [lindex $tracks $o] - - o1 o2
        set xo [expr {($o1 + $o2) / 2}]
        set mid [expr {$xo >= $e1 && $xo <= $e2 ? $xo : ($xo < 0 ? $e1 : $e2)}]
    }
    foreach x [bar_xs $xlo $xhi $mid] {
        if {abs($x) < [dict get $P SCS] / 2} { continue }
        set mx [expr {-$x}]
        if {![col_free $x $lo $hi $net] || ![col_free $mx $lo2 $hi2 $mnet]} { continue }
        set e [list [text $ia $x] [text $ib $x] [text $ma $mx] [text $mb $mx]]
        if {"" in $e} { continue }
        lassign $e ea eb ec ed
        lassign $ea na1 na2; lassign $eb nb1 nb2; lassign $ec nc1 nc2; lassign $ed nd1 nd2
        if {![slot_free $ka $na1 $na2 $net] || ![slot_free $kb $nb1 $nb2 $net]} { continue }
        if {![slot_free $kc $nc1 $nc2 $mnet] || ![slot_free $kd $nd1 $nd2 $mnet]} { continue }
        # extended tracks of the two nets in one slot must stay apart
        set ok 1
        foreach {k1 e1 e2} [list $ka $na1 $na2 $kb $nb1 $nb2] {
            foreach {k2 f1 f2} [list $kc $nc1 $nc2 $kd $nd1 $nd2] {
                if {$k1 == $k2 && $e1 < $f2 + 60 && $f1 < $e2 + 60} { set ok 0 }
            }
        }
        if {!$ok} { continue }
        foreach {n xx t1 t2 k1 k2 e1 e2 f1 f2 l h hl} [list \
                $net $x $ia $ib $ka $kb $na1 $na2 $nb1 $nb2 $lo $hi $hp \
                $mnet $mx $ma $mb $kc $kd $nc1 $nc2 $nd1 $nd2 $lo2 $hi2 $hm] {
            col_take $xx $l $h $n
            slot_take $k1 $e1 $e2 $n
            slot_take $k2 $f1 $f2 $n
            lset tracks $t1 [list $n $k1 $e1 $e2]
            lset tracks $t2 [list $n $k2 $f1 $f2]
            lappend risers [list $n $xx [ky $k1] [ky $k2] join {*}[expr {$hl ne "" ? [list $hl] : {}}]]
        }
        return 1
    }
    return 0
}

# The router's state, to try something and take it back
proc ::lay::rt::snapshot {} {
    variable cols; variable slots; variable tracks; variable risers; variable nettracks
    return [list $cols $slots $tracks $risers $nettracks]
}

proc ::lay::rt::restore {snap} {
    variable cols; variable slots; variable tracks; variable risers; variable nettracks
    lassign $snap cols slots tracks risers nettracks
}

# Join two tracks through a third, short track in a free slot: riser from
# track A up/down to the new track, along it, riser to track B. accept: a
# command prefix called with {xa xb k} once the dogleg is taken; when it
# returns 0 the dogleg is taken back and the next one tried.
proc ::lay::rt::dogleg {net ia ib {accept ""}} {
    variable tracks
    variable risers
    lassign [lindex $tracks $ia] - ka a1 a2
    lassign [lindex $tracks $ib] - kb b1 b2
    set ya [ky $ka]
    set yb [ky $kb]
    # positions on the tracks first, then outward, nearest first
    set xas [concat [sample [expr {$a1 + 42}] [expr {$a2 - 42}] 12] [near [sample [expr {$a1 - 14000}] [expr {$a2 + 14000}] 141] [expr {($a1 + $a2) / 2}]]]
    set xbs [concat [sample [expr {$b1 + 42}] [expr {$b2 - 42}] 12] [near [sample [expr {$b1 - 14000}] [expr {$b2 + 14000}] 141] [expr {($b1 + $b2) / 2}]]]
    # keep the positions the tracks can be extended to
    set xas [lmap x $xas { expr {[ext_ok $ia $x $net] ? $x : [continue]} }]
    set xbs [lmap x $xbs { expr {[ext_ok $ib $x $net] ? $x : [continue]} }]
    set klo [expr {min($ka, $kb) - 40}]
    set khi [expr {max($ka, $kb) + 40}]
    set ks {}
    for {set k $klo} {$k <= $khi} {incr k} {
        if {$k == $ka || $k == $kb} { continue }
        # prefer slots between the two tracks
        set cost [expr {($k > min($ka,$kb) && $k < max($ka,$kb)) ? 0 : min(abs($k-$ka), abs($k-$kb))}]
        lappend ks [list $k $cost]
    }
    set tries 0
    foreach kk [lsort -integer -index 1 $ks] {
        set k [lindex $kk 0]
        set ym [ky $k]
        foreach xa $xas {
            lassign [dspan $ia $ya $ym] la ha
            if {![col_free $xa $la $ha $net]} { continue }
            foreach xb $xbs {
                lassign [dspan $ib $ym $yb] lb hb
                if {abs($xa - $xb) < 150} { continue }
                if {![col_free $xb $lb $hb $net]} { continue }
                set m1 [expr {min($xa, $xb) - 42}]
                set m2 [expr {max($xa, $xb) + 42}]
                if {![slot_free $k $m1 $m2 $net]} { continue }
                if {$accept ne ""} {
                    if {[incr tries] > 400} { return 0 }
                    set snap [snapshot]
                }
                col_take $xa $la $ha $net
                col_take $xb $lb $hb $net
                slot_take $k $m1 $m2 $net
                lassign [text $ia $xa] na1 na2
                lassign [text $ib $xb] nb1 nb2
                slot_take $ka $na1 $na2 $net
                slot_take $kb $nb1 $nb2 $net
                lset tracks $ia [list $net $ka $na1 $na2]
                lset tracks $ib [list $net $kb $nb1 $nb2]
                lappend tracks [list $net $k $m1 $m2]
                set ha [dhull $ia $ya $ym]; set hb [dhull $ib $ym $yb]
                lappend risers [list $net $xa $ya $ym join {*}[expr {$ha ne "" ? [list $ha] : {}}]]
                lappend risers [list $net $xb $ym $yb join {*}[expr {$hb ne "" ? [list $hb] : {}}]]
                if {$accept ne "" && ![{*}$accept $xa $xb $k]} { restore $snap; continue }
                return 1
            }
        }
    }
    return 0
}

# The mirror image of a dogleg (xa xb k) for the partner net mnet between
# its tracks ma and mb: taken when free (1), else nothing taken (0).
proc ::lay::rt::mirror_dogleg {mnet ma mb xa xb k} {
    variable tracks
    variable risers
    variable P
    if {abs($xa) < [dict get $P SCS] / 2 || abs($xb) < [dict get $P SCS] / 2} { return 0 }
    lassign [lindex $tracks $ma] - kc c1 c2
    lassign [lindex $tracks $mb] - kd d1 d2
    set xa [expr {-$xa}]; set xb [expr {-$xb}]
    set yc [ky $kc]; set yd [ky $kd]; set ym [ky $k]
    if {![ext_ok $ma $xa $mnet] || ![ext_ok $mb $xb $mnet]} { return 0 }
    lassign [dspan $ma $yc $ym] la ha
    lassign [dspan $mb $ym $yd] lb hb
    if {![col_free $xa $la $ha $mnet] || ![col_free $xb $lb $hb $mnet]} { return 0 }
    set m1 [expr {min($xa, $xb) - 42}]
    set m2 [expr {max($xa, $xb) + 42}]
    if {![slot_free $k $m1 $m2 $mnet]} { return 0 }
    col_take $xa $la $ha $mnet
    col_take $xb $lb $hb $mnet
    slot_take $k $m1 $m2 $mnet
    lassign [text $ma $xa] nc1 nc2
    lassign [text $mb $xb] nd1 nd2
    slot_take $kc $nc1 $nc2 $mnet
    slot_take $kd $nd1 $nd2 $mnet
    lset tracks $ma [list $mnet $kc $nc1 $nc2]
    lset tracks $mb [list $mnet $kd $nd1 $nd2]
    lappend tracks [list $mnet $k $m1 $m2]
    set ha [dhull $ma $yc $ym]; set hb [dhull $mb $ym $yd]
    lappend risers [list $mnet $xa $yc $ym join {*}[expr {$ha ne "" ? [list $ha] : {}}]]
    lappend risers [list $mnet $xb $ym $yd join {*}[expr {$hb ne "" ? [list $hb] : {}}]]
    return 1
}

# xs sorted by distance from x0
proc ::lay::rt::near {xs x0} {
    return [lmap p [lsort -integer -index 1 [lmap x $xs {list $x [expr {abs($x - $x0)}]}]] {lindex $p 0}]
}

# up to n grid points evenly spread over [lo, hi]
proc ::lay::rt::sample {lo hi n} {
    set g 10
    set lo [expr {(($lo + $g - 1) / $g) * $g}]
    set hi [expr {($hi / $g) * $g}]
    if {$hi < $lo} { return {} }
    if {$hi == $lo} { return [list $lo] }
    set out {}
    for {set i 0} {$i < $n} {incr i} {
        set x [expr {$lo + (($hi - $lo) * $i / ($n - 1) / $g) * $g}]
        if {$x ni $out} { lappend out $x }
    }
    return $out
}

# Route everything. terms: {{net x1 y1 x2 y2 who} ...}; bands: {{name y0 y1} ...}
# Returns a dict: shapes tracks risers failed
# windows: crossing windows {{x1 y1 x2 y2} ...} (the common-centroid pairs'
# boxes): where both nets of a pair have terminals that are each their own
# mirror image there, they cross the axis on collectors (route_cross).
proc ::lay::rt::route {terms bands {order {}} {pairs {}} {windows {}}} {
    variable tracks
    variable risers
    variable nettracks
    variable edge
    variable spines
    reset
    preload
    set spines [dict create left {} right {}]
    set xmin 1e9; set xmax -1e9
    foreach t $terms {
        lassign $t - x1 - x2
        if {$x1 < $xmin} { set xmin $x1 }
        if {$x2 > $xmax} { set xmax $x2 }
    }
    set edge [list [expr {int($xmin)}] [expr {int($xmax)}]]
    # cluster terminals by net and band
    set cl [dict create]
    foreach t $terms {
        lassign $t net x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2}]
        set bi -1
        set i 0
        foreach b $bands {
            lassign $b - b0 b1
            if {$yc >= $b0 && $yc <= $b1} { set bi $i; break }
            incr i
        }
        if {$bi < 0} { error "terminal [lindex $t 5] of $net at y=$yc is in no band" }
        dict lappend cl $net $bi $t
    }
    # centroid of each net's terminals
    set centroid [dict create]
    dict for {net lst} $cl {
        set sx 0; set n 0
        foreach {bi t} $lst {
            lassign $t - x1 - x2
            incr sx [expr {($x1 + $x2) / 2}]
            incr n
        }
        dict set centroid $net [expr {$sx / $n}]
    }
    # crossings: a pair's terminals in a window, each net's its own mirror
    # image there, leave their band clusters for a crossing job "xJ"
    set xjobs {}
    set xterms [dict create]
    foreach {a b} $pairs {
        if {![dict exists $cl $a] || ![dict exists $cl $b]} { continue }
        set j 0
        foreach w $windows {
            lassign $w wx1 wy1 wx2 wy2
            set in {}
            foreach n [list $a $b] {
                set ts {}
                foreach {bi t} [dict get $cl $n] {
                    lassign $t - x1 y1 x2 y2
                    set xc [expr {($x1 + $x2) / 2.0}]; set yc [expr {($y1 + $y2) / 2.0}]
                    if {$xc > $wx1 && $xc < $wx2 && $yc > $wy1 && $yc < $wy2} { lappend ts $t }
                }
                lappend in $ts
            }
            lassign $in ta tb
            if {[llength $ta] && [llength $tb] && [mirrored $ta $ta] && [mirrored $tb $tb]} {
                lappend xjobs [list $a x$j $ta [expr {-1e9 + $j}]] [list $b x$j $tb [expr {-1e9 + $j + 0.5}]]
                foreach t [concat $ta $tb] { dict set xterms $t 1 }
            }
            incr j
        }
    }
    dict for {net lst} $cl {
        dict set cl $net [concat {*}[lmap {bi t} $lst { expr {[dict exists $xterms $t] ? [continue] : [list $bi $t]} }]]
    }
    # clusters, hardest first: fewest riser positions on the narrowest bar
    set jobs $xjobs
    dict for {net lst} $cl {
        set byband [dict create]
        foreach {bi t} $lst { dict lappend byband $bi $t }
        dict for {bi ts} $byband {
            set wmin 1e9
            foreach t $ts {
                lassign $t - x1 - x2
                if {$x2 - $x1 < $wmin} { set wmin [expr {$x2 - $x1}] }
            }
            set pri [lsearch -exact $order $net]
            if {$pri < 0} { set pri [llength $order] }
            lappend jobs [list $net $bi $ts [expr {$pri * 1e7 + $wmin * 100 - [llength $ts]}]]
        }
    }
    set failed {}
    set mine [dict create]
    # mirror partners (both directions) and the jobs by net and band
    set partner [dict create]
    foreach {a b} $pairs { dict set partner $a $b; dict set partner $b $a }
    set jobat [dict create]
    foreach job $jobs { dict set jobat [lindex $job 0],[lindex $job 1] [lindex $job 2] }
    set done_jobs [dict create]
    variable mirrortrack [dict create]
    # two passes: the signal nets completely (terminals and joins), then
    # everything else around them
    variable sig
    set joined [dict create]
    foreach phase {sig rest} {
        foreach job [lsort -real -index 3 $jobs] {
            lassign $job net bi ts
            if {[dict exists $sig $net] != ($phase eq "sig")} { continue }
            if {[dict exists $done_jobs $net,$bi]} { continue }
            if {[string match x* $bi]} {
                # both collectors of the pair in window J
                set m [dict get $partner $net]
                set w [lindex $windows [string range $bi 1 end]]
                set got [route_cross $net $ts $m [dict get $jobat $m,$bi] $w]
                if {$got ne ""} {
                    lassign $got ia ib
                    dict lappend mine $net [list [ky [lindex $tracks $ia 1]] $ia]
                    dict lappend mine $m [list [ky [lindex $tracks $ib 1]] $ib]
                    dict set mirrortrack $ia $ib
                    dict set mirrortrack $ib $ia
                } else {
                    # each alone, as a plain cluster (the layout check then fails)
                    foreach n [list $net $m] tt [list $ts [dict get $jobat $m,$bi]] {
                        set res ""
                        set yc [expr {([lindex $tt 0 2] + [lindex $tt 0 4]) / 2}]
                        for {set d 0} {$d < 40 && $res eq ""} {incr d} {
                            foreach k [lsort -unique [list [expr {$yc / 140 + $d}] [expr {$yc / 140 - $d}]]] {
                                set res [try_cluster $n $tt $k 0]
                                if {$res ne ""} { break }
                            }
                        }
                        if {$res eq ""} { lappend failed "$n in crossing window $bi"; continue }
                        commit_cluster $n $k $res
                        dict lappend mine $n [list [ky $k] [expr {[llength $tracks] - 1}]]
                    }
                }
                dict set done_jobs $net,$bi 1
                dict set done_jobs $m,$bi 1
                continue
            }
            lassign [lindex $bands $bi] bname b0 b1
            set sx 0; set sy 0
            foreach t $ts {
                lassign $t - x1 y1 x2 y2
                incr sx [expr {($x1 + $x2) / 2}]
                incr sy [expr {($y1 + $y2) / 2}]
            }
            set xc [expr {$sx / [llength $ts]}]
            # riser positions: toward the rest of the net (its centroid)
            # when the net has terminals in other bands too
            variable usecentroid
            if {$usecentroid && [dict exists $centroid $net]} { set xc [dict get $centroid $net] }
            set yc [expr {$sy / [llength $ts]}]
            set k0 [expr {int(ceil(($b0) / 140.0))}]
            set k1 [expr {int(floor(($b1) / 140.0))}]
            set ks {}
            for {set k $k0} {$k <= $k1} {incr k} { lappend ks [list $k [expr {abs([ky $k] - $yc)}]] }
            set ks [lsort -integer -index 1 $ks]
            set done 0
            # mirrored with the partner net when its terminals here are the mirror image
            set mnet ""
            if {[dict exists $partner $net]} {
                set m [dict get $partner $net]
                if {[dict exists $jobat $m,$bi] && ![dict exists $done_jobs $m,$bi]
                    && [mirrored $ts [dict get $jobat $m,$bi]]} { set mnet $m }
            }
            if {$mnet ne ""} {
                foreach kk $ks {
                    set k [lindex $kk 0]
                    set res [try_cluster $net $ts $k $xc $mnet]
                    if {$res ne ""} {
                        commit_cluster $net $k $res
                        set ia [expr {[llength $tracks] - 1}]
                        commit_cluster $mnet $k [mirror_res $res]
                        set ib [expr {[llength $tracks] - 1}]
                        dict lappend mine $net [list [ky $k] $ia]
                        dict lappend mine $mnet [list [ky $k] $ib]
                        dict set mirrortrack $ia $ib
                        dict set done_jobs $mnet,$bi 1
                        set done 1
                        break
                    }
                }
            }
            # alone; the last try without the extra spacing around signal nets
            variable relax
            foreach relax {0 1} {
                if {$done} break
                foreach kk $ks {
                    set k [lindex $kk 0]
                    set res [try_cluster $net $ts $k $xc]
                    if {$res ne ""} {
                        commit_cluster $net $k $res
                        dict lappend mine $net [list [ky $k] [expr {[llength $tracks] - 1}]]
                        set done 1
                        break
                    }
                }
            }
            set relax 0
            dict set done_jobs $net,$bi 1
            if {!$done} { lappend failed "$net in band $bname" }
            # the partner net's cluster in this band (terminals not a mirror
            # image): right after, toward the mirrored positions, in the
            # same slot when it is free, so the pair stays alike
            if {$done && $mnet eq "" && [dict exists $partner $net]} {
                set m [dict get $partner $net]
                if {[dict exists $jobat $m,$bi] && ![dict exists $done_jobs $m,$bi]} {
                    set ia [lindex [dict get $mine $net] end 1]
                    set kp [lindex $tracks $ia 1]
                    set mks [lsort -integer -index 1 [lmap kk $ks {list [lindex $kk 0] [expr {abs([lindex $kk 0] - $kp)}]}]]
                    foreach kk $mks {
                        set k [lindex $kk 0]
                        set res [try_cluster $m [dict get $jobat $m,$bi] $k [expr {-$xc}]]
                        if {$res ne ""} {
                            commit_cluster $m $k $res
                            set ib [expr {[llength $tracks] - 1}]
                            dict lappend mine $m [list [ky $k] $ib]
                            dict set done_jobs $m,$bi 1
                            break
                        }
                    }
                }
            }
        }
        # join the tracks of each net band to band; widest y span first
        set js {}
        dict for {net lst} $mine {
            if {[llength $lst] < 2} { continue }
            if {[dict exists $sig $net] != ($phase eq "sig")} { continue }
            set lst [lsort -integer -index 0 $lst]
            # nets of the order list first (in its order), then widest span first
            set pri [lsearch -exact $order $net]
            if {$pri < 0} { set pri [llength $order] }
            lappend js [list $net $lst [expr {(100 - $pri) * 1e7 + [lindex $lst end 0] - [lindex $lst 0 0]}]]
        }
        foreach j [lsort -real -decreasing -index 2 $js] {
            lassign $j net lst
            if {[dict exists $joined $net]} { continue }
            # a net whose every track has a mirror track of its partner: joined
            # together, mirrored, when that is possible
            set pairok 0
            if {[dict exists $partner $net]} {
                set m [dict get $partner $net]
                set mt {}
                foreach it $lst {
                    if {[dict exists $mirrortrack [lindex $it 1]]} { lappend mt [dict get $mirrortrack [lindex $it 1]] }
                }
                if {[llength $mt] == [llength $lst] && [llength $lst] > 1
                    && [llength [dict get $mine $m]] == [llength $lst]} {
                    set pairok 1
                    for {set i 1} {$i < [llength $lst]} {incr i} {
                        set ia [lindex $lst $i-1 1]; set ib [lindex $lst $i 1]
                        set ma [lindex $mt $i-1]; set mb [lindex $mt $i]
                        if {[join_pair $net $m $ia $ib $ma $mb]} { continue }
                        # mirrored doglegs: one for the net whose mirror image is free for the partner
                        if {[dogleg $net $ia $ib [list ::lay::rt::mirror_dogleg $m $ma $mb]]} { continue }
                        foreach {nn a b} [list $net $ia $ib $m $ma $mb] {
                            if {![join $nn $a $b]} { lappend failed "$nn: no riser between bands" }
                        }
                    }
                    dict set joined $m 1
                }
            }
            if {$pairok} { continue }
            for {set i 1} {$i < [llength $lst]} {incr i} {
                if {![join $net [lindex $lst $i-1 1] [lindex $lst $i 1]]} {
                    lappend failed "$net: no riser between bands"
                }
            }
        }
    }
    variable cross
    return [dict create tracks $tracks risers $risers failed $failed shapes [draw] cross $cross]
}

# Shapes of all tracks and risers
proc ::lay::rt::draw {} {
    variable tracks
    variable risers
    set out {}
    foreach t $tracks {
        lassign $t net k xlo xhi
        set y [ky $k]
        lappend out [list metal4 $xlo [expr {$y - 33}] $xhi [expr {$y + 33}]]
    }
    foreach r $risers {
        lassign $r net x y1 y2 kind hull
        # a riser at a crossing: its metal3 over the hull (see cross_ys)
        lassign [expr {[llength $hull] ? [extent {*}$hull] : [extent $y1 $y2]}] lo hi
        # one width (84 iu) for body and pads: no notches between pads
        lappend out [list metal3 [expr {$x - 42}] $lo [expr {$x + 42}] $hi]
        if {$kind eq "bar"} {
            # via2 on the bar (y1), via3 on the track (y2)
            lappend out [list via2 [expr {$x - 28}] [expr {$y1 - 28}] [expr {$x + 28}] [expr {$y1 + 28}]]
            set ends [list $y2]
        } else {
            set ends [list $y1 $y2]
        }
        foreach y $ends {
            lappend out [list via3 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}]]
            lappend out [list metal4 [expr {$x - 33}] [expr {$y - 33}] [expr {$x + 33}] [expr {$y + 33}]]
        }
    }
    return $out
}

# ---- block edge: pins and supply straps -----------------------------------
# After route (its occupancy tables still hold): every signal port leaves
# the routed content on a metal4 leg (a riser from one of its tracks to a
# slot that is free out to the edge), drops through via3 beside the content
# and runs on metal3 under the supply straps to the block edge, where its
# pin stands across a line of the metal3 routing grid (OpenROAD's sky130
# tracks: offset 0.34 um, pitch 0.68 um from the block's bottom edge). The
# supplies get metal4 straps down each side edge, one column per side split
# in y (one net below, the other above), fed by legs from their tracks.
# Geometry across one side, from the content outward (iu):
#   xc | 102 | via3 column XV | 102 | strap (SW) | 60 | pin (PL) | edge XE
namespace eval ::lay::rt {
    variable E [dict create SW 320 PL 200 GOFF 68 GPITCH 136 XOFF 92 XPITCH 184]
}

proc ::lay::rt::ceil10 {v} { return [expr {(($v + 9) / 10) * 10}] }

# The x extents of the edge structure for routed content |x| <= xc.
proc ::lay::rt::edge_xs {xc} {
    variable E
    set xv [ceil10 [expr {$xc + 102}]]
    set xs1 [expr {$xv + 102}]
    set xs2 [expr {$xs1 + [dict get $E SW]}]
    set xe [expr {$xs2 + 60 + [dict get $E PL]}]
    return [list $xv $xs1 $xs2 $xe]
}

# Candidate legs of a net toward x = xs (signed): {cost it xa k}, cheapest
# first; kok: command prefix that says whether slot k may be used.
proc ::lay::rt::legs {net xs kok {max 400}} {
    variable tracks
    set out {}
    set i 0
    foreach t $tracks {
        lassign $t n kt t1 t2
        if {$n ne $net || [is_cross $i]} { incr i; continue }
        set yt [ky $kt]
        set xas [concat [sample [expr {$t1 + 42}] [expr {$t2 - 42}] 8] [sample [expr {$t1 - 2000}] [expr {$t2 + 2000}] 41]]
        for {set d 0} {$d <= 30} {incr d} {
            foreach k [lsort -unique [list [expr {$kt - $d}] [expr {$kt + $d}]]] {
                if {![{*}$kok $k]} { continue }
                set ym [ky $k]
                foreach xa $xas {
                    if {![ext_free $kt $t1 $t2 $xa $net]} { continue }
                    if {$k != $kt} {
                        lassign [span $yt $ym] lo hi
                        if {![col_free $xa $lo $hi $net]} { continue }
                    }
                    if {![slot_free $k [expr {min($xa, $xs) - 42}] [expr {max($xa, $xs) + 42}] $net]} { continue }
                    set ext [expr {max(0, $t1 - $xa) + max(0, $xa - $t2)}]
                    lappend out [list [expr {$ext + abs($ym - $yt) + abs($xs - $xa)}] $i $xa $k]
                }
            }
        }
        incr i
    }
    return [lrange [lsort -integer -index 0 $out] 0 $max-1]
}

# Is a leg (still) free?
proc ::lay::rt::leg_ok {net it xa k xs} {
    variable tracks
    lassign [lindex $tracks $it] - kt t1 t2
    if {![ext_free $kt $t1 $t2 $xa $net]} { return 0 }
    if {$k != $kt} {
        lassign [span [ky $kt] [ky $k]] lo hi
        if {![col_free $xa $lo $hi $net]} { return 0 }
    }
    return [slot_free $k [expr {min($xa, $xs) - 42}] [expr {max($xa, $xs) + 42}] $net]
}

# Candidate risers of a net from one of its tracks down to y = yv (below
# the content): {cost it xa gridline}, cheapest first; the metal4 grid
# line (from x = xl) nearest xa at least two lines from those in used.
proc ::lay::rt::down_legs {net yv xl used} {
    variable tracks
    variable E
    set out {}
    set i 0
    foreach t $tracks {
        lassign $t n kt t1 t2
        if {$n ne $net || [is_cross $i]} { incr i; continue }
        set yt [ky $kt]
        lassign [span $yt $yv] lo hi
        foreach xa [concat [sample [expr {$t1 + 42}] [expr {$t2 - 42}] 12] [sample [expr {$t1 - 2000}] [expr {$t2 + 2000}] 81]] {
            set gl [expr {int(round(double($xa - $xl - [dict get $E XOFF]) / [dict get $E XPITCH]))}]
            set ok 1
            foreach u $used { if {abs($u - $gl) < 2} { set ok 0 } }
            if {!$ok} { continue }
            if {![ext_free $kt $t1 $t2 $xa $net]} { continue }
            if {![col_free $xa $lo $hi $net]} { continue }
            set ext [expr {max(0, $t1 - $xa) + max(0, $xa - $t2)}]
            lappend out [list [expr {$ext + $yt - $yv}] $i $xa $gl]
        }
        incr i
    }
    return [lsort -integer -index 0 $out]
}

# Commit a leg: the track extended to xa, a riser to slot k, a track in
# slot k from xa to xs.
proc ::lay::rt::take_leg {net it xa k xs} {
    variable tracks
    variable risers
    lassign [lindex $tracks $it] - kt t1 t2
    set n1 [expr {min($t1, $xa - 42)}]; set n2 [expr {max($t2, $xa + 42)}]
    slot_take $kt $n1 $n2 $net
    lset tracks $it [list $net $kt $n1 $n2]
    if {$k != $kt} {
        lassign [span [ky $kt] [ky $k]] lo hi
        col_take $xa $lo $hi $net
        lappend risers [list $net $xa [ky $kt] [ky $k] join]
    }
    set m1 [expr {min($xa, $xs) - 42}]; set m2 [expr {max($xa, $xs) + 42}]
    slot_take $k $m1 $m2 $net
    lappend tracks [list $net $k $m1 $m2]
}

# Nearest metal3 grid line index for y, the grid starting at y0
proc ::lay::rt::gridline {y y0} {
    variable E
    set g [dict get $E GPITCH]
    return [expr {int(round(double($y - $y0 - [dict get $E GOFF]) / $g))}]
}

proc ::lay::rt::gridy {n y0} {
    variable E
    return [expr {$y0 + [dict get $E GOFF] + $n * [dict get $E GPITCH]}]
}

proc ::lay::rt::slot_in {lo hi k} {
    set y [ky $k]
    return [expr {$y - 33 >= $lo && $y + 33 <= $hi}]
}

# A signal pin's slot: within ylo..y1, and its grid line (from y0) at least
# two lines from every grid line taken on that side.
proc ::lay::rt::pin_slot_ok {y0 ylo y1 used k} {
    set y [ky $k]
    if {$y - 200 < $ylo || $y + 200 > $y1} { return 0 }
    set n [gridline $y $y0]
    foreach u $used { if {abs($u - $n) < 2} { return 0 } }
    return 1
}

# pins: {{net side class use} ...} (side l|r for signals; supplies any),
# pairs: {P M ...} mirror partners, box: the routed content {x1 y1 x2 y2}.
# Returns {shapes pins failed boundary stubs}: pins {{net layer x1 y1 x2 y2
# class use} ...}, boundary {x1 y1 x2 y2}, stubs {{net length} ...} (the
# metal3/metal4 pieces out to the pins)
proc ::lay::rt::edge {pins pairs box} {
    variable E
    variable tracks
    lassign $box bx1 yc0 bx2 y1
    set xc [expr {max(-$bx1, $bx2)}]
    lassign [edge_xs $xc] xv xs1 xs2 xe
    # bottom pins: via3 row yv below the content, the block's bottom edge y0
    set yv [expr {$yc0 - 102}]
    set y0 [expr {[llength [lsearch -all -index 1 $pins b]] ? $yv - 240 : $yc0}]
    set partner [dict create]
    foreach {a b} $pairs { dict set partner $a $b; dict set partner $b $a }
    set used [dict create l {} r {}]
    set out {}
    set shapes {}
    set stubs {}
    set failed {}
    set done [dict create]
    set sigs [lmap p $pins { expr {[lindex $p 3] eq "signal" && [lindex $p 1] in {l r} ? $p : [continue]} }]
    set bots [lmap p $pins { expr {[lindex $p 3] eq "signal" && [lindex $p 1] eq "b" ? $p : [continue]} }]
    set tops [lmap p $pins { expr {[lindex $p 3] eq "signal" && [lindex $p 1] eq "t" ? $p : [continue]} }]
    set sups [lmap p $pins { expr {[lindex $p 3] ne "signal" ? $p : [continue]} }]
    foreach p $sigs {
        lassign $p net side
        if {[dict exists $done $net]} { continue }
        set sg [expr {$side eq "l" ? -1 : 1}]
        set xs [expr {$sg * $xv}]
        set mine [legs $net $xs [list ::lay::rt::pin_slot_ok $y0 $yc0 $y1 [dict get $used $side]]]
        set pick ""
        set m ""
        if {[dict exists $partner $net] && [set m [dict get $partner $net]] ni [dict keys $done]
            && [lsearch -index 0 $sigs $m] >= 0} {
            set mside [lindex [lsearch -inline -index 0 $sigs $m] 1]
            set theirs [legs $m [expr {-$xs}] [list ::lay::rt::pin_slot_ok $y0 $yc0 $y1 [dict get $used $mside]]]
            # mirror image legs: same slots, x -> -x
            set at [dict create]
            foreach c $theirs {
                lassign $c cost it xa k
                dict set at "[lindex $tracks $it 1],$xa,$k" $c
            }
            foreach c $mine {
                lassign $c cost it xa k
                set key "[lindex $tracks $it 1],[expr {-$xa}],$k"
                if {[dict exists $at $key]} { set pick [list $c [dict get $at $key]]; break }
            }
            if {$pick eq "" && [llength $mine] && [llength $theirs]} {
                set pick [list [lindex $mine 0] ""]
            }
        } else {
            set m ""
            if {[llength $mine]} { set pick [list [lindex $mine 0] ""] }
        }
        if {$pick eq ""} { lappend failed "$net: no way to the edge"; continue }
        set todo [list $net $side [lindex $pick 0]]
        if {$m ne ""} { lappend todo $m $mside [lindex $pick 1] }
        foreach {n s c} $todo {
            if {$c eq ""} {
                # the partner alone (no mirror image leg was free)
                set xs2n [expr {($s eq "l" ? -1 : 1) * $xv}]
                set c [lindex [legs $n $xs2n [list ::lay::rt::pin_slot_ok $y0 $yc0 $y1 [dict get $used $s]]] 0]
                if {$c eq ""} { lappend failed "$n: no way to the edge"; continue }
            }
            set g [expr {$s eq "l" ? -1 : 1}]
            if {![leg_ok $n {*}[lrange $c 1 3] [expr {$g * $xv}]]} {
                set c [lindex [legs $n [expr {$g * $xv}] [list ::lay::rt::pin_slot_ok $y0 $yc0 $y1 [dict get $used $s]]] 0]
                if {$c eq ""} { lappend failed "$n: no way to the edge"; continue }
            }
            lassign $c cost it xa k
            take_leg $n $it $xa $k [expr {$g * $xv}]
            set y [ky $k]
            set gl [gridline $y $y0]
            dict lappend used $s $gl
            set yg [gridy $gl $y0]
            # via3 at the column, metal3 out to the edge, the pin across the grid line
            lappend shapes [list via3 [expr {$g * $xv - 32}] [expr {$y - 32}] [expr {$g * $xv + 32}] [expr {$y + 32}]]
            lappend shapes [list metal4 [expr {$g * $xv - 33}] [expr {$y - 33}] [expr {$g * $xv + 33}] [expr {$y + 33}]]
            set a [expr {$g * ($xv - 42)}]; set b [expr {$g * $xe}]
            lappend shapes [list metal3 [expr {min($a, $b)}] [expr {$y - 33}] [expr {max($a, $b)}] [expr {$y + 33}]]
            lappend stubs [list $n [expr {abs($b - $a)}]]
            set a [expr {$g * ($xe - [dict get $E PL])}]
            set r [list [expr {min($a, $b)}] [expr {min($y, $yg) - 33}] [expr {max($a, $b)}] [expr {max($y, $yg) + 33}]]
            lappend shapes [list metal3 {*}$r]
            lappend out [list $n metal3 {*}$r [lindex [lsearch -inline -index 0 $sigs $n] 2] signal]
            dict set done $n 1
        }
    }
    # bottom pins: a metal3 riser from a track down below the content,
    # via3, a metal4 stub to the bottom edge, the pin across a line of the
    # metal4 routing grid (offset 0.46 um, pitch 0.92 um from the left edge)
    set bused {}
    foreach p $bots {
        lassign $p net - class
        set c [lindex [down_legs $net $yv -$xe $bused] 0]
        if {$c eq ""} { lappend failed "$net: no way to the bottom edge"; continue }
        lassign $c cost it xa gl
        lassign [lindex $tracks $it] - kt t1 t2
        set n1 [expr {min($t1, $xa - 42)}]; set n2 [expr {max($t2, $xa + 42)}]
        slot_take $kt $n1 $n2 $net
        lset tracks $it [list $net $kt $n1 $n2]
        lassign [span [ky $kt] $yv] lo hi
        col_take $xa $lo $hi $net
        variable risers
        lappend risers [list $net $xa [ky $kt] $yv join]
        lappend bused $gl
        set xg [expr {-$xe + [dict get $E XOFF] + $gl * [dict get $E XPITCH]}]
        lappend shapes [list metal4 [expr {$xa - 33}] $y0 [expr {$xa + 33}] [expr {$yv + 33}]]
        lappend stubs [list $net [expr {$yv + 33 - $y0}]]
        set r [list [expr {min($xa, $xg) - 33}] $y0 [expr {max($xa, $xg) + 33}] [expr {$y0 + [dict get $E PL]}]]
        lappend shapes [list metal4 {*}$r]
        lappend out [list $net metal4 {*}$r $class signal]
    }
    # top pins (a net whose wiring counts, right above its devices: the
    # driver's outputs): a metal3 riser from a track up above the content,
    # via3, a metal4 stub up to the top edge, the pin across it; a mirror
    # pair's two pins at x and -x (the pin 1.26 um wide: it holds a line of
    # the metal4 routing grid wherever it stands)
    set yt [top_edge $y1 [llength $tops]]
    set yvt [expr {$y1 + 102}]
    variable topstubs {}
    set tdone [dict create]
    foreach p $tops {
        lassign $p net - class
        if {[dict exists $tdone $net]} { continue }
        set m ""
        if {[dict exists $partner $net] && [lsearch -index 0 $tops [dict get $partner $net]] >= 0} { set m [dict get $partner $net] }
        set pick ""
        foreach c [up_legs $net $yvt] {
            lassign $c cost it xa
            if {$m eq ""} { set pick [list $net $it $xa]; break }
            if {abs($xa) < 300} { continue }
            set kt [lindex $tracks $it 1]
            set mc ""
            foreach d [up_legs $m $yvt] {
                lassign $d - mit mxa
                if {$mxa == -$xa && [lindex $tracks $mit 1] == $kt} { set mc [list $m $mit $mxa]; break }
            }
            if {$mc ne ""} { set pick [concat [list $net $it $xa] $mc]; break }
        }
        if {$pick eq ""} { lappend failed "$net: no way to the top edge"; continue }
        foreach {n it xa} $pick {
            lassign [lindex $tracks $it] - kt t1 t2
            set n1 [expr {min($t1, $xa - 42)}]; set n2 [expr {max($t2, $xa + 42)}]
            slot_take $kt $n1 $n2 $n
            lset tracks $it [list $n $kt $n1 $n2]
            lassign [span [ky $kt] $yvt] lo hi
            col_take $xa $lo $hi $n
            variable risers
            lappend risers [list $n $xa [ky $kt] $yvt join]
            lappend shapes [list metal4 [expr {$xa - 33}] [expr {$yvt - 33}] [expr {$xa + 33}] $yt]
            lappend stubs [list $n [expr {$yt - $yvt + 33}]]
            set r [list [expr {$xa - 126}] [expr {$yt - [dict get $E PL]}] [expr {$xa + 126}] $yt]
            lappend shapes [list metal4 {*}$r]
            lappend topstubs [list $n $xa $yvt $yt]
            set cl [lindex [lsearch -inline -index 0 $tops $n] 2]
            lappend out [list $n metal4 {*}$r $cl signal]
            dict set tdone $n 1
        }
    }
    # supplies: the first below, the second above the middle, both sides
    if {[llength $sups]} {
        set ym [expr {($yc0 + $y1) / 2}]
        set ranges [list [list $y0 [expr {$ym - 40}]] [list [expr {$ym + 40}] $y1]]
        set i 0
        foreach p $sups {
            lassign $p net - class use
            lassign [lindex $ranges $i] lo hi
            incr i
            foreach g {-1 1} {
                set xs [expr {$g * $xs1}]
                set cs [legs $net $xs [list ::lay::rt::slot_in [expr {max($lo, $yc0) + 60}] [expr {$hi - 60}]] 4000]
                set got 0
                set ys {}
                foreach c $cs {
                    lassign $c cost it xa k
                    # one leg per slot; re-check: earlier legs took slots
                    if {[lsearch -exact $ys $k] >= 0 || ![leg_ok $net $it $xa $k $xs]} { continue }
                    take_leg $net $it $xa $k $xs
                    lappend ys $k
                    if {[incr got] >= 3} { break }
                }
                if {!$got} { lappend failed "$net: no leg to the [expr {$g < 0 ? "left" : "right"}] strap" }
                set a [expr {$g * $xs1}]; set b [expr {$g * $xs2}]
                set r [list [expr {min($a, $b)}] $lo [expr {max($a, $b)}] $hi]
                lappend shapes [list metal4 {*}$r]
                lappend out [list $net metal4 {*}$r $class $use]
            }
        }
    }
    return [list $shapes $out $failed [list [expr {-$xe}] $y0 $xe $yt] $stubs]
}

# The block's top edge: the content's top y1, or above it room for top
# pins (via3 row 1.02 um above the content, the stub, the pin)
proc ::lay::rt::top_edge {y1 ntop} {
    return [expr {$ntop ? $y1 + 102 + 500 : $y1}]
}

# Candidate risers of a net from one of its tracks up to y = yv (above the
# content): {cost it xa}, cheapest first
proc ::lay::rt::up_legs {net yv} {
    variable tracks
    set out {}
    set i 0
    foreach t $tracks {
        lassign $t n kt t1 t2
        if {$n ne $net || [is_cross $i]} { incr i; continue }
        set yt [ky $kt]
        lassign [span $yt $yv] lo hi
        foreach xa [concat [sample [expr {$t1 + 42}] [expr {$t2 - 42}] 12] [sample [expr {$t1 - 2000}] [expr {$t2 + 2000}] 81]] {
            if {![ext_free $kt $t1 $t2 $xa $net]} { continue }
            if {![col_free $xa $lo $hi $net]} { continue }
            # toward the middle of the track (the net's devices on both sides)
            set ext [expr {max(0, $t1 - $xa) + max(0, $xa - $t2) + abs($xa - ($t1 + $t2) / 2)}]
            lappend out [list [expr {$ext + $yv - $yt}] $i $xa]
        }
        incr i
    }
    return [lsort -integer -index 0 $out]
}

# ---- wide nets -------------------------------------------------------------
# A net whose wiring resistance counts (in series with a low impedance: the
# driver's output path with its 17 Ohm back-termination, the VGA's stage-2
# degeneration of 102 Ohm) is drawn wide once everything is routed and the
# block edge is drawn (widen), in the room the routing left, on the router's
# occupancy tables (so its spacing rules hold):
#  - every riser grows into free neighbouring columns (pitch CS), up to
#    WMAX columns filled into one metal3 strap (at most 3 um wide, so the
#    wide-metal spacing rules m3.3cd/m4.5ab never apply); a riser on a
#    terminal bar along the whole bar, a riser between two tracks up to
#    WGROUPS such straps side by side (0.33 um apart), the tracks at its
#    ends extended over them;
#  - every metal4 track grows into free neighbouring slots (pitch TP), up
#    to WMAX slots, piece by piece where the slot is free;
#  - a strap's ends reach over the widened tracks they land on;
#  - via3 wherever the net's metal3 and metal4 overlap, via2 wherever its
#    metal3 covers one of its terminal bars (arrays, not single cuts);
#  - a top pin's stub (edge) as wide as the strap it stands on.
# A mirror pair of nets (pairs) whose routes are mirror images grows alike
# (a piece is taken only where it is free for both nets).
namespace eval ::lay::rt {
    variable wide {}        ;# the nets drawn wide
    variable WMAX 4         ;# columns of a strap, slots of a track
    variable WGROUPS 3      ;# straps of a riser between two tracks
    variable wshapes {}     ;# shapes drawn by widen
    variable topstubs {}    ;# top pins {net xa yv yt} (edge)
}

# Free sub-intervals {{a b} ...} (at least minl long) of [a, b] in slot k
# for net (the rules of slot_free, never relaxed)
proc ::lay::rt::slot_gaps {k a b net {minl 200}} {
    variable slots
    variable P
    variable sig
    set sp [dict get $P TSP]
    set isig [dict exists $sig $net]
    set blk {}
    foreach kk [list $k [expr {$k - 1}] [expr {$k + 1}]] {
        if {![dict exists $slots $kk]} { continue }
        foreach t [dict get $slots $kk] {
            lassign $t ta tb n
            # the net's own metal in the slot blocks too: two bands of one
            # net never merge into metal over 3 um wide
            if {$kk != $k && ($n eq $net || !($isig || [dict exists $sig $n]))} { continue }
            lappend blk [list [expr {$ta - $sp}] [expr {$tb + $sp}]]
        }
    }
    set out {}
    set x $a
    foreach iv [lsort -integer -index 0 $blk] {
        lassign $iv c d
        if {$d <= $x} { continue }
        if {$c >= $b} { break }
        if {$c - $x >= $minl} { lappend out [list $x $c] }
        set x [expr {max($x, $d)}]
    }
    if {$b - $x >= $minl} { lappend out [list $x $b] }
    return $out
}

# Intersection of two interval lists
proc ::lay::rt::iv_and {p q {minl 200}} {
    set out {}
    foreach a $p {
        foreach b $q {
            set lo [expr {max([lindex $a 0], [lindex $b 0])}]
            set hi [expr {min([lindex $a 1], [lindex $b 1])}]
            if {$hi - $lo >= $minl} { lappend out [list $lo $hi] }
        }
    }
    return $out
}

# Are the routes (tracks, risers) of p and m mirror images?
proc ::lay::rt::routes_mirrored {p m} {
    variable tracks
    variable risers
    set tp [lsort [lmap t $tracks { expr {[lindex $t 0] eq $p ? [list [lindex $t 1] [expr {-[lindex $t 3]}] [expr {-[lindex $t 2]}]] : [continue]} }]]
    set tm [lsort [lmap t $tracks { expr {[lindex $t 0] eq $m ? [lrange $t 1 3] : [continue]} }]]
    set rp [lsort [lmap r $risers { expr {[lindex $r 0] eq $p ? [list [expr {-[lindex $r 1]}] {*}[lrange $r 2 4]] : [continue]} }]]
    set rm [lsort [lmap r $risers { expr {[lindex $r 0] eq $m ? [lrange $r 1 4] : [continue]} }]]
    return [expr {$tp eq $tm && $rp eq $rm && [llength $tp]}]
}

# Index of net's track in slot k that covers x ("" if none)
proc ::lay::rt::track_at {net k x} {
    variable tracks
    set i 0
    foreach t $tracks {
        lassign $t n kt t1 t2
        if {$n eq $net && $kt == $k && $x >= $t1 && $x <= $t2} { return $i }
        incr i
    }
    return ""
}

# Widen the nets in wide (see above). terms: the routed terminal bars;
# pairs: mirror partners. Returns the shapes added (also in wshapes).
proc ::lay::rt::widen {terms pairs} {
    variable wide
    variable tracks
    variable risers
    variable wshapes
    variable P
    variable WMAX
    set wshapes {}
    if {![llength $wide]} { return {} }
    set partner [dict create]
    foreach {a b} $pairs { dict set partner $a $b; dict set partner $b $a }
    set done [dict create]
    foreach net $wide {
        if {[dict exists $done $net]} { continue }
        set m ""
        if {[dict exists $partner $net] && [dict get $partner $net] in $wide && [routes_mirrored $net [dict get $partner $net]]} {
            set m [dict get $partner $net]
            # P the net at positive x of their first track: its mirror, M
            dict set done $m 1
        }
        dict set done $net 1
        widen_net $net $m $terms
    }
    return $wshapes
}

# May column x of net (and -x of mnet) take lo..hi?
proc ::lay::rt::wcol_free {x lo hi net mnet} {
    if {![col_free $x $lo $hi $net]} { return 0 }
    variable P
    if {$mnet ne "" && (2 * abs($x) < [dict get $P SCS] || ![col_free [expr {-$x}] $lo $hi $mnet])} { return 0 }
    return 1
}

proc ::lay::rt::wcol_take {x lo hi net mnet} {
    col_take $x $lo $hi $net
    if {$mnet ne ""} { col_take [expr {-$x}] $lo $hi $mnet }
}

# Extend track it of net (and its mirror of mnet) to cover x1..x2 if the
# slot is free there; returns 1 when it does
proc ::lay::rt::wext {net mnet it x1 x2} {
    variable tracks
    lassign [lindex $tracks $it] - k t1 t2
    set n1 [expr {min($t1, $x1)}]; set n2 [expr {max($t2, $x2)}]
    if {$n1 < $t1 && ![slot_free $k $n1 $t1 $net]} { return 0 }
    if {$n2 > $t2 && ![slot_free $k $t2 $n2 $net]} { return 0 }
    set mi ""
    if {$mnet ne ""} {
        # the net's track and its mirror image stay apart across the axis
        if {$n1 < 30 && $n2 > -30} { return 0 }
        set mi [track_at $mnet $k [expr {-($t1 + $t2) / 2}]]
        if {$mi eq ""} { return 0 }
        lassign [lindex $tracks $mi] - - u1 u2
        if {-$n2 < $u1 && ![slot_free $k -$n2 $u1 $mnet]} { return 0 }
        if {-$n1 > $u2 && ![slot_free $k $u2 -$n1 $mnet]} { return 0 }
    }
    slot_take $k $n1 $n2 $net
    lset tracks $it [list $net $k $n1 $n2]
    if {$mi ne ""} {
        slot_take $k [expr {-$n2}] [expr {-$n1}] $mnet
        lset tracks $mi [list $mnet $k [expr {min($u1, -$n2)}] [expr {max($u2, -$n1)}]]
    }
    return 1
}

proc ::lay::rt::widen_net {net mnet terms} {
    variable tracks
    variable risers
    variable wshapes
    variable topstubs
    variable WMAX
    variable WGROUPS
    variable P
    set cs [dict get $P CS]
    set bars [lmap t $terms { expr {[lindex $t 0] eq $net ? [lrange $t 1 5] : [continue]} }]
    # 1. straps: {x1 x2 lo hi} metal3 (column centres x1..x2, y extent
    # lo..hi). The net's metal3 never grows over 3 um wide: straps that
    # overlap in y by more than where they meet on a track stay 0.33 um
    # apart in x (placed: the net's metal3 so far, the risers as routed
    # {x1 y1 x2 y2 x} and the straps {x1 y1 x2 y2 ""}); joins first (the
    # net's path between rows), then device bars, then tap ring bars
    set straps {}
    set rs [lmap r $risers { expr {[lindex $r 0] eq $net ? $r : [continue]} }]
    set placed {}
    foreach r $rs {
        lassign $r - x y1 y2 kind hull
        lassign [expr {[llength $hull] ? [extent {*}$hull] : [extent $y1 $y2]}] lo hi
        lappend placed [list [expr {$x - 42}] $lo [expr {$x + 42}] $hi $x]
    }
    set order {}
    foreach r $rs {
        lassign $r - x y1 y2 kind
        set rank 0
        if {$kind eq "bar"} {
            set rank 1
            foreach b $bars {
                lassign $b bx1 by1 bx2 by2 who
                if {$x > $bx1 && $x < $bx2 && $y1 > $by1 && $y1 < $by2 && [string match *:ring $who]} { set rank 2 }
            }
        }
        lappend order [list $rank $r]
    }
    foreach o [lsort -integer -index 0 $order] {
        lassign $o rank r
        lassign $r - x y1 y2 kind hull
        lassign [expr {[llength $hull] ? [extent {*}$hull] : [extent $y1 $y2]}] lo hi
        lassign [expr {[llength $hull] ? [span {*}$hull] : [span $y1 $y2]}] slo shi
        set ends [list $y2]
        set xmin -1e9; set xmax 1e9
        if {$kind eq "bar"} {
            set bar ""
            foreach b $bars {
                lassign $b bx1 by1 bx2 by2
                if {$x > $bx1 && $x < $bx2 && $y1 > $by1 && $y1 < $by2} { set bar $b; break }
            }
            if {$bar eq ""} { continue }
            set xmin [expr {[lindex $bar 0] + 62}]; set xmax [expr {[lindex $bar 2] - 62}]
            # along a device's bar; a tap ring's bar only needs a strap
            set ngroups [expr {$rank == 2 ? 1 : 1000}]
        } else {
            set ends [list $y1 $y2]
            set ngroups $WGROUPS
        }
        # the tracks the riser lands on (a top pin's riser: one)
        set its {}
        foreach y $ends {
            if {$y % 140 != 0} { continue }
            set it [track_at $net [expr {$y / 140}] $x]
            if {$it ne ""} { lappend its $it }
        }
        # columns: the riser's own, then outward while free, the tracks
        # extended to each new column
        # may column c take the strap's span? (free of other nets, 0.33 um
        # from the net's other straps, the tracks extended to it)
        set colok {apply {{c net mnet slo shi lo hi placed its xmin xmax} {
            if {$c < $xmin || $c > $xmax || ![::lay::rt::wcol_free $c $slo $shi $net $mnet]} { return 0 }
            foreach pl $placed {
                lassign $pl px1 py1 px2 py2 px
                if {min($hi, $py2) - max($lo, $py1) <= 70} { continue }
                if {$px ne "" && $px == $c} { continue }
                if {$c + 42 > $px1 - 66 && $c - 42 < $px2 + 66} { return 0 }
            }
            foreach it $its { if {![::lay::rt::wext $net $mnet $it [expr {$c - 42}] [expr {$c + 42}]]} { return 0 } }
            return 1
        }}}
        set cols [list $x]
        if {$kind eq "bar" && $rank < 2} {
            # along a device's bar: every free column, nearest first (a
            # column another net's riser blocks leaves a gap, not an end)
            set cands {}
            for {set c [expr {$x - $cs}]} {$c >= $xmin} {incr c -$cs} { lappend cands [list $c [expr {$x - $c}]] }
            for {set c [expr {$x + $cs}]} {$c <= $xmax} {incr c $cs} { lappend cands [list $c [expr {$c - $x}]] }
            foreach cc [lsort -integer -index 1 $cands] {
                set c [lindex $cc 0]
                if {![{*}$colok $c $net $mnet $slo $shi $lo $hi $placed $its $xmin $xmax]} { continue }
                wcol_take $c $slo $shi $net $mnet
                lappend cols $c
            }
        } else {
            set open [dict create 1 $x -1 $x]
            while {[llength $cols] < $WMAX * $ngroups && [dict size $open]} {
                foreach dir [dict keys $open] {
                    if {[llength $cols] >= $WMAX * $ngroups} { break }
                    set c [expr {[dict get $open $dir] + $dir * $cs}]
                    if {![{*}$colok $c $net $mnet $slo $shi $lo $hi $placed $its $xmin $xmax]} { dict unset open $dir; continue }
                    wcol_take $c $slo $shi $net $mnet
                    lappend cols $c
                    dict set open $dir $c
                }
            }
        }
        set cols [lsort -integer $cols]
        if {[llength $cols] == 1} { continue }
        # runs of adjacent columns, each in groups of WMAX columns, filled,
        # 0.33 um apart
        set runs {}
        set run {}
        foreach c $cols {
            if {[llength $run] && $c - [lindex $run end] != $cs} { lappend runs $run; set run {} }
            lappend run $c
        }
        lappend runs $run
        foreach run $runs {
            for {set i 0} {$i < [llength $run]} {incr i $WMAX} {
                set g [lrange $run $i [expr {$i + $WMAX - 1}]]
                lappend straps [list [lindex $g 0] [lindex $g end] $lo $hi $its]
                lappend placed [list [expr {[lindex $g 0] - 42}] $lo [expr {[lindex $g end] + 42}] $hi ""]
            }
        }
    }
    # 2. tracks into neighbouring slots, piece by piece
    set pieces {}
    set ntr [llength $tracks]
    for {set it 0} {$it < $ntr} {incr it} {
        lassign [lindex $tracks $it] n k t1 t2
        if {$n ne $net || [is_cross $it]} { continue }
        set have [dict create $k [list [list $t1 $t2]]]
        set lo $k; set hi $k
        while {$hi - $lo + 1 < $WMAX} {
            set grew 0
            foreach kk [list [expr {$hi + 1}] [expr {$lo - 1}]] {
                if {$hi - $lo + 1 >= $WMAX} { break }
                set adj [expr {$kk > $hi ? $hi : $lo}]
                set g [iv_and [slot_gaps $kk $t1 $t2 $net] [dict get $have $adj]]
                if {$mnet ne ""} {
                    set gm [lmap iv [slot_gaps $kk [expr {-$t2}] [expr {-$t1}] $mnet] {list [expr {-[lindex $iv 1]}] [expr {-[lindex $iv 0]}]}]
                    set g [iv_and $g $gm]
                    # clear of its own mirror image across the axis
                    set g [lmap iv $g { lassign $iv a b; expr {$a >= 30 || $b <= -30 ? $iv : [continue]} }]
                }
                if {![llength $g]} { continue }
                dict set have $kk $g
                if {$kk > $hi} { set hi $kk } else { set lo $kk }
                foreach iv $g {
                    lassign $iv a b
                    slot_take $kk $a $b $net
                    if {$mnet ne ""} { slot_take $kk [expr {-$b}] [expr {-$a}] $mnet }
                    # the piece joined to its neighbour toward the track
                    set ya [expr {$kk > $adj ? [ky $adj] : [ky $kk] - 33}]
                    set yb [expr {$kk > $adj ? [ky $kk] + 33 : [ky $adj]}]
                    lappend pieces [list $a $ya $b $yb $it]
                }
                set grew 1
            }
            if {!$grew} { break }
        }
    }
    # 3. metal4 of the net: tracks, pieces; metal3: straps, their ends
    # reaching over the pieces of the tracks they land on where free
    set m4 {}
    foreach t $tracks {
        lassign $t n k t1 t2
        if {$n eq $net} { lappend m4 [list $t1 [expr {[ky $k] - 33}] $t2 [expr {[ky $k] + 33}]] }
    }
    foreach p $pieces { lappend m4 [lrange $p 0 3] }
    set m3 {}
    foreach s $straps {
        lassign $s x1 x2 lo hi
        lappend m3 [list [expr {$x1 - 42}] $lo [expr {$x2 + 42}] $hi]
    }
    # top pins: the stub as wide as the strap under it, metal3 and metal4
    # overlapping above the content (nothing else there)
    foreach ts $topstubs {
        lassign $ts n xa yv yt
        if {$n ne $net} { continue }
        set got ""
        foreach s $m3 {
            lassign $s a lo b hi
            if {$xa >= $a && $xa <= $b && $hi >= $yv} { set got [list $a $b] }
        }
        if {$got eq ""} { set got [list [expr {$xa - 42}] [expr {$xa + 42}]] }
        lassign $got a b
        lappend m3 [list $a [expr {$yv - 33}] $b [expr {$yv + 233}]]
        lappend m4 [list $a [expr {$yv - 33}] $b $yt]
    }
    # 4. draw: straps and pieces, via3 where they overlap, via2 on bars
    set out {}
    foreach r $m3 { lappend out [list metal3 {*}$r] }
    foreach r $m4 { lappend out [list metal4 {*}$r] }
    foreach a $m3 {
        lassign $a ax1 ay1 ax2 ay2
        foreach b $m4 {
            lassign $b bx1 by1 bx2 by2
            # metal3 0.035 um beyond the via in x (via3.5), metal4 around it
            set x1 [expr {max($ax1 + 7, $bx1 + 1)}]; set x2 [expr {min($ax2 - 7, $bx2 - 1)}]
            set y1 [expr {max($ay1, $by1) + 1}]; set y2 [expr {min($ay2, $by2) - 1}]
            if {$x2 - $x1 >= 64 && $y2 - $y1 >= 64} { lappend out [list via3 $x1 $y1 $x2 $y2] }
        }
        foreach b $bars {
            lassign $b bx1 by1 bx2 by2
            set yc [expr {($by1 + $by2) / 2}]
            # metal3 0.03 um beyond the via (met3.4), the bar's ends 0.1 um
            set x1 [expr {max($ax1 + 6, $bx1 + 20)}]; set x2 [expr {min($ax2 - 6, $bx2 - 20)}]
            if {$x2 - $x1 >= 56 && $yc - 33 >= $ay1 && $yc + 33 <= $ay2} {
                lappend out [list via2 $x1 [expr {$yc - 28}] $x2 [expr {$yc + 28}]]
            }
        }
    }
    if {$mnet ne ""} {
        foreach s $out {
            lassign $s l x1 y1 x2 y2
            lappend out [list $l [expr {-$x2}] $y1 [expr {-$x1}] $y2]
        }
    }
    lappend wshapes {*}$out
}
