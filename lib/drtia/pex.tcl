# Parasitic extraction of drtia_core: the layout flattened, extracted with
# Magic (coupling and substrate capacitance of the wiring; junction
# capacitance stays in the devices' ad/as/pd/ps), written with
# `.subckt drtia_core` and the schematic's port order, device models as in
# the schematic (sky130_fd_pr__*), as two views:
#   build/pex/drtia_core_c.spice   view c: C only
#   build/pex/drtia_core_rc.spice  view rc: the wiring R of every net but
#       VDD and VSS (Magic extresist) with the C-only capacitors, each once
#       (combine below)
namespace eval ::drtia::pex {}

# The extracted netlist of a view: c (C only) or rc (R+C).
proc ::drtia::pex::path {view} {
    if {$view ni {c rc}} { ::drtia::fail "no extracted view '$view' (c or rc)" }
    return [file join [::drtia::build_dir pex] [::drtia::layout::cell]_$view.spice]
}

# Rewrite Magic's netlist: subcircuit name and port order of the schematic.
proc ::drtia::pex::fix {text ports} {
    set c [::drtia::layout::cell]
    set lines [split [::drtia::layout::fix_diodes $text] \n]
    set out {}
    set seen 0
    foreach l $lines {
        if {[regexp {^\.subckt\s+(\S+)\s*(.*)$} $l -> name rest]} {
            if {$name ne "${c}_flat"} { continue }
            set have [regexp -all -inline {\S+} $rest]
            foreach p $ports {
                if {$p ni $have} { ::drtia::fail "extracted netlist has no port $p (pins: $have)" }
            }
            foreach p $have {
                if {$p ni $ports} { ::drtia::fail "extracted netlist has an extra port $p" }
            }
            lappend out ".subckt $c [join $ports]"
            set seen 1
            continue
        }
        lappend out $l
    }
    if {!$seen} { ::drtia::fail "extracted netlist has no subcircuit ${c}_flat" }
    return [join $out \n]
}

# Counts of a netlist text: devices by model, C and R elements
proc ::drtia::pex::stats {text} {
    set d [dict create caps 0 res 0 devices 0 models {}]
    foreach l [split $text \n] {
        set c [string index $l 0]
        if {$c eq "C" || $c eq "c"} { dict incr d caps }
        if {$c eq "R" || $c eq "r"} { dict incr d res }
        if {$c eq "X" || $c eq "x"} {
            dict incr d devices
            foreach t $l { if {[string match sky130_fd_pr__* $t]} { dict with d { dict incr models $t } } }
        }
    }
    return $d
}

# Wiring capacitance per net: sum of the C elements at the net's nodes
# (with R extraction a net is split in nodes NET.n*, NET.t*).
proc ::drtia::pex::net_caps {text nets} {
    set c [dict create]
    foreach n $nets { dict set c $n 0.0 }
    foreach l [split $text \n] {
        if {![regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)} $l -> a b v]} { continue }
        set v [string tolower $v]
        if {[regexp {^([-0-9.e+]+)f$} $v -> x]} { set f $x } elseif {[regexp {^([-0-9.e+]+)p$} $v -> x]} { set f [expr {$x * 1e3}] } else { continue }
        set ba [regsub {\.[nt][0-9]+$} $a ""]
        set bb [regsub {\.[nt][0-9]+$} $b ""]
        if {$ba eq $bb} { continue }
        foreach base [list $ba $bb] {
            if {[dict exists $c $base]} { dict set c $base [expr {[dict get $c $base] + $f}] }
        }
    }
    return $c
}

# Elements of a flat netlist (one element a line, as Magic writes it):
# devices {name terminals rest}, resistors {name a b ohm}, capacitors
# {name a b farad}.
proc ::drtia::pex::elements {text} {
    set devs {}; set res {}; set caps {}
    foreach l [split $text \n] {
        switch -- [string toupper [string index $l 0]] {
            X {
                set i [lsearch -glob $l sky130_fd_pr__*]
                if {$i < 2} { ::drtia::fail "extracted netlist: a device line without a sky130 model: $l" }
                lappend devs [list [lindex $l 0] [lrange $l 1 $i-1] [lrange $l $i end]]
            }
            R { lappend res [list [lindex $l 0] [lindex $l 1] [lindex $l 2] [::drtia::num::parse [lindex $l 3] "resistor [lindex $l 0]"]] }
            C { lappend caps [list [lindex $l 0] [lindex $l 1] [lindex $l 2] [::drtia::num::parse [lindex $l 3] "capacitor [lindex $l 0]"]] }
        }
    }
    return [list $devs $res $caps]
}

# Node weights of a net: {node w ...} summing to 1 (a net without R
# network: its one node).
proc ::drtia::pex::lookup {weights lumped net} {
    if {[dict exists $weights $net]} { return [dict get $weights $net] }
    if {[dict exists $lumped $net]} { return [list [dict get $lumped $net] 1.0] }
    return [list $net 1.0]
}

# 0 (x) or 1 (y): the axis of the larger extent of the nodes of two nets
# that have coordinates (0 when fewer than two have).
proc ::drtia::pex::axis {coords wa wb} {
    set xs {}; set ys {}
    foreach {n w} [concat $wa $wb] {
        if {[dict exists $coords $n]} { lassign [dict get $coords $n] x y; lappend xs $x; lappend ys $y }
    }
    if {[llength $xs] < 2} { return 0 }
    set dx [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]}]
    set dy [expr {[tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
    return [expr {$dy > $dx}]
}

# A net's weights {node w ...} in the order of the nodes' coordinate on
# axis ax (a node without coordinates at the net's mean); cached in the
# dict variable cachev.
proc ::drtia::pex::sorted {cachev coords weights lumped net ax} {
    upvar 1 $cachev cache
    if {[dict exists $cache $net,$ax]} { return [dict get $cache $net,$ax] }
    set w [lookup $weights $lumped $net]
    set have {}
    foreach {n x} $w { if {[dict exists $coords $n]} { lappend have [lindex [dict get $coords $n] $ax] } }
    set mean [expr {[llength $have] ? [tcl::mathop::+ {*}$have] / double([llength $have]) : 0.0}]
    set l {}
    foreach {n x} $w {
        lappend l [list $n $x [expr {[dict exists $coords $n] ? [lindex [dict get $coords $n] $ax] : $mean}]]
    }
    set r {}
    foreach e [lsort -real -index 2 [lsort -index 0 $l]] { lappend r [lindex $e 0] [lindex $e 1] }
    dict set cache $net,$ax $r
    return $r
}

# A sorted weight list {node w ...} cut in k groups of equal weight (a node
# goes to the group that holds the middle of its weight); each group's
# weight at the node nearest the group's C-weighted centre. Cached in the
# dict variable cachev.
proc ::drtia::pex::group {cachev coords net ax l k} {
    upvar 1 $cachev cache
    if {[dict exists $cache $net,$ax,$k]} { return [dict get $cache $net,$ax,$k] }
    set cum 0.0
    set gs [dict create]
    foreach {n w} $l {
        set g [expr {min($k - 1, int(($cum + $w / 2.0) * $k))}]
        set cum [expr {$cum + $w}]
        dict lappend gs $g $n $w
    }
    set r {}
    foreach g [lsort -integer [dict keys $gs]] {
        set m [dict get $gs $g]
        set sw 0.0; set sx 0.0; set sy 0.0; set nc 0.0
        foreach {n w} $m {
            set sw [expr {$sw + $w}]
            if {[dict exists $coords $n]} {
                lassign [dict get $coords $n] x y
                set sx [expr {$sx + $w * $x}]; set sy [expr {$sy + $w * $y}]; set nc [expr {$nc + $w}]
            }
        }
        set best [lindex $m 0]
        if {$nc > 0} {
            set cx [expr {$sx / $nc}]; set cy [expr {$sy / $nc}]
            set bd Inf
            foreach {n w} $m {
                if {![dict exists $coords $n]} continue
                lassign [dict get $coords $n] x y
                set d [expr {($x - $cx) ** 2 + ($y - $cy) ** 2}]
                if {$d < $bd} { set bd $d; set best $n }
            }
        }
        lappend r $best $sw
    }
    dict set cache $net,$ax,$k $r
    return $r
}

# Pair two weight lists {node w ...} (each summing to 1) in order: each
# step takes what is left of the current node on either side, so every
# node keeps exactly its weight and the pieces sum to 1. Returns
# {nodeA nodeB w ...}, at most len(a) + len(b) - 1 pieces.
proc ::drtia::pex::transport {a b} {
    set out {}
    set i 0; set j 0
    set ra [lindex $a 1]; set rb [lindex $b 1]
    set na [expr {[llength $a] / 2}]; set nb [expr {[llength $b] / 2}]
    while {$i < $na && $j < $nb} {
        set m [expr {min($ra, $rb)}]
        if {$m > 0} { lappend out [lindex $a [expr {2 * $i}]] [lindex $b [expr {2 * $j}]] $m }
        set ra [expr {$ra - $m}]; set rb [expr {$rb - $m}]
        # the last node of a side takes whatever rounding left
        if {$ra <= 1e-12 && $i < $na - 1} { incr i; set ra [lindex $a [expr {2 * $i + 1}]] } elseif {$ra <= 1e-12} { incr i }
        if {$rb <= 1e-12 && $j < $nb - 1} { incr j; set rb [lindex $b [expr {2 * $j + 1}]] } elseif {$rb <= 1e-12} { incr j }
    }
    # rounding: scale to a sum of exactly 1
    set s 0.0
    foreach {x y m} $out { set s [expr {$s + $m}] }
    set r {}
    foreach {x y m} $out { lappend r $x $y [expr {$m / $s}] }
    return $r
}

# Node coordinates {node {x y}} from Magic's .res.ext (rnode records).
proc ::drtia::pex::coords {resext} {
    set c [dict create]
    foreach l [split [::drtia::readfile $resext] \n] {
        if {[regexp {^rnode\s+"([^"]+)"\s+\S+\s+\S+\s+(-?[0-9]+)\s+(-?[0-9]+)} $l -> n x y]} { dict set c $n [list $x $y] }
    }
    return $c
}

# The R+C netlist from the two extractions of the same layout:
#   ctext   C-only (every coupling and ground capacitance, once)
#   rctext  Magic's extresist netlist (R network of every net but VDD, VSS;
#           device terminals on the network's nodes NET.tK, inner nodes
#           NET.nK, the label NET itself tied on by a small R)
# What is taken from each: the devices and resistors of rctext; every
# capacitor of ctext, and of rctext's capacitors only their values at the
# network nodes, as weights. rctext's capacitors as written are wrong:
# a labelled net keeps its lumped C at NET and gains node C again at
# NET.nK/tK (counted twice); see the toolchain notes.
# Each capacitor of ctext is attached once, split over the nodes of the
# nets' R networks by Magic's node C (Magic puts a net's C on its nodes by
# the wiring each node stands for; scaled to weights w_i summing to 1 per
# net). A net without R network (VDD, VSS, nets Magic left lumped) is its
# one node, weight 1.
#  - A capacitor between an R network A and a lumped net B (ground C to
#    VSS, C to VDD, ...): the piece C * w_Ai at every node A_i.
#  - A capacitor between two R networks A and B: each net's nodes, in the
#    order of their position along the axis the two nets spread most on,
#    are cut into `groups` runs of equal weight, each run at its node
#    nearest the run's C-weighted centre; the runs of A and B are paired
#    in order (transport below), at most 2 * groups - 1 pieces. Spread
#    over every node pair instead (the product w_Ai * w_Bj: 313383
#    capacitors here; or the ordered pairing of all nodes: 65302) the
#    couplings fill the circuit matrix: ngspice did not finish one
#    operating point in 10 minutes. Measured at typ, code 0000, groups
#    1/2/4/8: peak 0.610/0.621/0.618/0.619 dB, BW 667.7/666.2/667.0/667.1
#    MHz, ngspice 4.5/6.4/9.4/33 s for one code: groups 2.
# The pieces of a capacitor add up to its value: the total C equals the
# C-only total.
# rfixed, when given, replaces the value of every resistor (1e-3: the
# 1 mOhm netlist that must reproduce the C-only view). Returns {text stats}.
proc ::drtia::pex::combine {ctext rctext coords {rfixed ""} {groups 2}} {
    lassign [elements $ctext] cdevs - ccaps
    lassign [elements $rctext] rdevs rres rcaps
    # nets of the C-only netlist
    set nets [dict create]
    foreach d $cdevs { foreach t [lindex $d 1] { dict set nets $t 1 } }
    foreach c $ccaps { dict set nets [lindex $c 1] 1; dict set nets [lindex $c 2] 1 }
    if {[regexp -line {^\.subckt\s+\S+\s+(.*)$} $ctext -> ports]} { foreach p $ports { dict set nets $p 1 } }
    # the C-only name of an R+C node: itself, or Magic's unlabelled-net
    # name with its '#' (C-only writes a_X_Y#, extresist a_X_Y)
    set canon {apply {{nets n} {
        if {[dict exists $nets $n]} { return $n }
        if {[dict exists $nets $n#]} { return $n# }
        return ""
    }}}
    # networks: nodes joined by resistors (union-find)
    array set up {}
    set find {apply {{upv n} {
        upvar 1 $upv up
        while {$up($n) ne $n} { set up($n) $up($up($n)); set n $up($n) }
        return $n
    }}}
    foreach r $rres {
        foreach n [lrange $r 1 2] { if {![info exists up($n)]} { set up($n) $n } }
        set a [{*}$find up [lindex $r 1]]; set b [{*}$find up [lindex $r 2]]
        if {$a ne $b} { set up($a) $b }
    }
    set members [dict create]
    foreach n [array names up] { dict lappend members [{*}$find up $n] $n }
    # the net of each network: the node that bears a net's name (NET), or
    # else the name its nodes carry before .nK/.tK
    set netof [dict create]
    set nodes [dict create]
    dict for {root ns} $members {
        set named {}
        foreach n $ns { set c [{*}$canon $nets $n]; if {$c ne "" && $c ni $named} { lappend named $c } }
        if {[llength $named] == 0} {
            foreach n $ns {
                set c [{*}$canon $nets [regsub {\.[nt][0-9]+$} $n ""]]
                if {$c ne "" && $c ni $named} { lappend named $c }
            }
        }
        if {[llength $named] != 1} { ::drtia::fail "R+C extraction: a resistor network joins nets {$named} (nodes [lrange [lsort $ns] 0 5] ...)" }
        set net [lindex $named 0]
        if {[dict exists $nodes $net]} { ::drtia::fail "R+C extraction: net $net has two resistor networks" }
        dict set nodes $net [lsort $ns]
        foreach n $ns { dict set netof $n $net }
    }
    # device terminals: on a network node, or on a net without network
    set lumped [dict create]
    set rdevkeys {}
    foreach d $rdevs {
        set ts {}
        foreach t [lindex $d 1] {
            if {[dict exists $netof $t]} {
                lappend ts [dict get $netof $t]
                continue
            }
            set c [{*}$canon $nets $t]
            if {$c eq ""} { ::drtia::fail "R+C extraction: device [lindex $d 0] terminal $t is on no net of the C-only extraction" }
            if {[dict exists $nodes $c]} { ::drtia::fail "R+C extraction: device [lindex $d 0] terminal $t is off the resistor network of $c" }
            dict set lumped $c $t
            lappend ts $c
        }
        lappend rdevkeys "$ts [lindex $d 2]"
    }
    set cdevkeys [lmap d $cdevs {string cat [lindex $d 1] " " [lindex $d 2]}]
    if {[lsort $rdevkeys] ne [lsort $cdevkeys]} {
        ::drtia::fail "R+C and C-only extractions differ in their devices ([llength $rdevs] against [llength $cdevs], or terminals or sizes)"
    }
    # node weights: Magic's C at each network node other than the label
    set wraw [dict create]
    foreach c $rcaps {
        foreach n [lrange $c 1 2] {
            if {[dict exists $netof $n] && [{*}$canon $nets $n] eq ""} { dict incr wraw $n 0; dict set wraw $n [expr {[dict get $wraw $n] + [lindex $c 3]}] }
        }
    }
    set weights [dict create]
    set uniform {}
    dict for {net ns} $nodes {
        set inner {}
        foreach n $ns { if {[{*}$canon $nets $n] eq ""} { lappend inner $n } }
        if {![llength $inner]} { set inner $ns }
        set tot 0.0
        foreach n $inner { if {[dict exists $wraw $n]} { set tot [expr {$tot + [dict get $wraw $n]}] } }
        set w {}
        if {$tot > 0} {
            foreach n $inner { if {[dict exists $wraw $n] && [dict get $wraw $n] > 0} { lappend w $n [expr {[dict get $wraw $n] / $tot}] } }
        } else {
            lappend uniform $net
            foreach n $inner { lappend w $n [expr {1.0 / [llength $inner]}] }
        }
        dict set weights $net $w
    }
    # every capacitor of the C-only netlist, spread once
    set order [dict create]
    set gcache [dict create]
    set ctot 0.0
    set otot 0.0
    set out {}
    set k 0
    foreach c $ccaps {
        lassign $c - a b v
        set ctot [expr {$ctot + $v}]
        if {$v == 0} continue
        # the axis along which the two nets spread more
        set ax [axis $coords [lookup $weights $lumped $a] [lookup $weights $lumped $b]]
        set la [sorted order $coords $weights $lumped $a $ax]
        set lb [sorted order $coords $weights $lumped $b $ax]
        # between two R networks: each side in at most $groups groups
        if {[dict exists $weights $a] && [dict exists $weights $b]} {
            set la [group gcache $coords $a $ax $la $groups]
            set lb [group gcache $coords $b $ax $lb $groups]
        }
        foreach {na nb w} [transport $la $lb] {
            set x [expr {$v * $w}]
            set otot [expr {$otot + $x}]
            lappend out [format "C%d %s %s %.6gf" [incr k] $na $nb [expr {$x * 1e15}]]
        }
    }
    # the netlist: Magic's subcircuit line, devices and resistors, then C
    set lines {}
    foreach l [split $rctext \n] {
        set f [string toupper [string index $l 0]]
        if {$f eq "C"} continue
        if {$f eq "R" && $rfixed ne ""} { set l [lreplace $l 3 3 $rfixed] }
        if {[regexp -nocase {^\.ends} $l]} { lappend lines {*}$out }
        lappend lines $l
    }
    set rnet [dict create]
    foreach r $rres {
        set n [dict get $netof [lindex $r 1]]
        dict set rnet $n [expr {([dict exists $rnet $n] ? [dict get $rnet $n] : 0.0) + [lindex $r 3]}]
    }
    # largest resistance from a net's label (its port or schematic name) to
    # a node of its network (shortest path; the networks are nearly trees)
    set adj [dict create]
    foreach r $rres {
        lassign $r - a b v
        dict lappend adj $a $b $v
        dict lappend adj $b $a $v
    }
    set rpath [dict create]
    dict for {net ns} $nodes {
        set lab [lsearch -inline -exact $ns [regsub {#$} $net ""]]
        if {$lab eq ""} continue
        set dist [dict create $lab 0.0]
        set todo [list $lab]
        while {[llength $todo]} {
            set n [lindex $todo 0]; set todo [lrange $todo 1 end]
            foreach {m v} [dict get $adj $n] {
                set d [expr {[dict get $dist $n] + $v}]
                if {![dict exists $dist $m] || $d < [dict get $dist $m] - 1e-9} { dict set dist $m $d; lappend todo $m }
            }
        }
        dict set rpath $net [tcl::mathfunc::max {*}[dict values $dist]]
    }
    set nocoord 0
    dict for {net w} $weights { foreach {n x} $w { if {![dict exists $coords $n]} { incr nocoord } } }
    set st [dict create res [llength $rres] caps $k nets [dict size $nodes] rnet $rnet rpath $rpath \
        ctot $ctot otot $otot uniform $uniform nocoord $nocoord]
    return [list [join $lines \n] $st]
}

# A device's fingers merged into one instance (m = the finger count) in an
# R+C netlist text: the fingers of one device (same model, W, L, gate, body
# and drain/source nets) whose terminals are each a leaf of its net's R
# network (one resistor, one finger: NET.tK as Magic's extresist writes it)
# or the lumped net itself (VDD, VSS). Each terminal of the merged device is
# one node to which every finger's leaf resistor of that terminal now runs,
# and the capacitors of the leaf nodes with them: the leaf resistors stay
# in parallel, each from its own point of the net's network, and every
# capacitor is kept (so the 1 mOhm netlist still reproduces the C-only
# view). The fingers' junction areas and perimeters become their mean on
# each side. This is exact while the points where the fingers' leaves join
# the network are at one voltage (the network between them carries a small
# part of the current the leaves do: the leaves are the fingers' contacts,
# about 4 to 25 Ohm each, the bars and straps between them well under 1
# Ohm); a device whose terminal is not a leaf (a body on its isolated
# p-well's resistance) keeps its fingers. Returns {text {fingers devices}}.
proc ::drtia::pex::merge_fingers {text} {
    set lines [split $text \n]
    set rn [dict create]
    set deg [dict create]
    set use [dict create]
    set maxt [dict create]
    foreach l $lines {
        set c [string toupper [string index $l 0]]
        if {$c eq "R"} {
            foreach n [lrange $l 1 2] { dict set rn $n 1; dict incr deg $n }
        } elseif {$c eq "X"} {
            set k [lsearch -glob $l sky130_fd_pr__*]
            foreach t [lrange $l 1 $k-1] { dict incr use $t }
        }
    }
    foreach n [dict keys $rn] {
        if {[regexp {^(.*)\.t([0-9]+)$} $n -> b i] && (![dict exists $maxt $b] || $i > [dict get $maxt $b])} { dict set maxt $b $i }
    }
    set base {apply {{rn t} { expr {[regexp {^(.*)\.[nt][0-9]+$} $t -> b] && [dict exists $rn $b] ? $b : $t} }}}
    set groups [dict create]
    set i 0
    foreach l $lines {
        if {[string toupper [string index $l 0]] eq "X" && [regexp {^\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(sky130_fd_pr__[np]fet_\S+)\s} $l -> model]} {
            lassign $l name d g s b
            set prm [dict create]
            foreach kv [lrange $l 6 end] { if {[regexp {^([^=]+)=(.*)$} $kv -> k v]} { dict set prm $k $v } }
            set bd [{*}$base $rn $d]; set bs [{*}$base $rn $s]
            if {$bd ne $bs && ![dict exists $prm m]} {
                set key [list $model [lsort [list $bd $bs]] [{*}$base $rn $g] [{*}$base $rn $b] [dict get $prm l] [dict get $prm w]]
                dict lappend groups $key [list $i $l $prm]
            }
        }
        incr i
    }
    set leaf {apply {{rn deg use t} { expr {![dict exists $rn $t] || ([dict get $deg $t] == 1 && [dict get $use $t] == 1)} }}}
    set drop [dict create]
    set add [dict create]
    set rename [dict create]
    set nf 0; set nd 0
    dict for {key fs} $groups {
        if {[llength $fs] < 2} continue
        lassign $key model nets gnet bnet l w
        set na [lindex $nets 0]
        set roles {}
        set ok 1
        foreach f $fs {
            lassign $f i ln prm
            lassign $ln name d g s b
            if {[{*}$base $rn $d] eq $na} {
                set r [list $d $g $s $b [dict get $prm ad] [dict get $prm as] [dict get $prm pd] [dict get $prm ps]]
            } else {
                set r [list $s $g $d $b [dict get $prm as] [dict get $prm ad] [dict get $prm ps] [dict get $prm pd]]
            }
            foreach t [lrange $r 0 3] { if {![{*}$leaf $rn $deg $use $t]} { set ok 0 } }
            lappend roles $r
        }
        if {!$ok} continue
        set n [llength $fs]
        set nodes {}
        foreach k {0 1 2 3} {
            set ts [lmap r $roles {lindex $r $k}]
            if {![dict exists $rn [lindex $ts 0]]} { lappend nodes [lindex $ts 0]; continue }
            # a new leaf node of the terminal's net
            set bn [{*}$base $rn [lindex $ts 0]]
            dict incr maxt $bn
            set m "$bn.t[dict get $maxt $bn]"
            foreach t $ts { dict set rename $t $m }
            lappend nodes $m
        }
        set sum {apply {{roles k} { set v 0.0; foreach r $roles { set v [expr {$v + [lindex $r $k]}] }; return $v }}}
        lassign [lindex $fs 0] i0 ln0
        dict set add $i0 [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%s l=%s m=%d" [lindex $ln0 0] {*}$nodes $model \
            [expr {[{*}$sum $roles 4] / $n}] [expr {[{*}$sum $roles 6] / $n}] [expr {[{*}$sum $roles 5] / $n}] [expr {[{*}$sum $roles 7] / $n}] $w $l $n]
        foreach f $fs { dict set drop [lindex $f 0] 1 }
        incr nf $n; incr nd
    }
    set out {}
    set i 0
    foreach l $lines {
        if {[dict exists $add $i]} {
            lappend out [dict get $add $i]
        } elseif {![dict exists $drop $i]} {
            set c [string toupper [string index $l 0]]
            if {($c eq "R" || $c eq "C") && ([dict exists $rename [lindex $l 1]] || [dict exists $rename [lindex $l 2]])} {
                set a [lindex $l 1]; set b [lindex $l 2]
                if {[dict exists $rename $a]} { set a [dict get $rename $a] }
                if {[dict exists $rename $b]} { set b [dict get $rename $b] }
                set l [join [concat [lindex $l 0] $a $b [lrange $l 3 end]]]
            }
            lappend out $l
        }
        incr i
    }
    return [list [join $out \n] [list $nf $nd]]
}

# The R+C netlist text from the C-only view written by extract, Magic's
# extresist netlist and its .res.ext (coordinates): {text stats}. rfixed:
# see combine (the test's 1 mOhm netlist is made here).
proc ::drtia::pex::rc_text {laydir {rfixed ""}} {
    set c [::drtia::layout::cell]
    set rawr [file join [::drtia::build_dir pex] ${c}_magic_rc.spice]
    set resext [file join $laydir ${c}_flat.res.ext]
    foreach f [list [path c] $rawr $resext] {
        if {![file exists $f]} { ::drtia::fail "no $f (run drtia pex)" }
    }
    set ctext [::drtia::readfile [path c]]
    set rctext [fix [::drtia::readfile $rawr] [::drtia::netlist::ports $c]]
    lassign [combine $ctext $rctext [coords $resext] $rfixed 2] rc st
    set what [expr {$rfixed eq "" ? "" : ", every R set to $rfixed ohm"}]
    # the receiver: each device's fingers merged (its chain's benches on
    # 1351 fingers took 53 min a point on one core; merge_fingers); the
    # core's R+C view keeps every finger as it was signed off
    set mg ""
    if {$::drtia::layout::block eq "rx"} {
        lassign [merge_fingers $rc] rc m
        dict set st merged $m
        set mg "; the fingers of each device merged, merge_fingers"
    }
    return [list "* $c extracted from [file tail $laydir] (Magic, flat, R+C$what: extresist R of every net but VDD, VSS; the C-only capacitors, each once, at the nodes of each net's R network by Magic's node C$mg, see lib/drtia/pex.tcl)\n$rc" $st]
}

# Extract the layout: the C-only netlist (view c) and the R+C netlist
# (view rc) made from it and Magic's extresist netlist. Returns the stats.
proc ::drtia::pex::extract {laydir} {
    set dir [::drtia::build_dir pex]
    set c [::drtia::layout::cell]
    set log [file join $dir extract_pex_$c.log]
    set raw [file join $dir ${c}_c_raw.spice]
    set rawr [file join $dir ${c}_magic_rc.spice]
    file delete $raw $rawr [file join $laydir ${c}_flat.res.ext]
    set text [::drtia::layout::magic [file join [::drtia::layout::srcdir] extract.tcl] \
        [dict create DRTIA_LAYOUT $laydir DRTIA_MODE pex DRTIA_OUT $raw DRTIA_OUT_RC $rawr] $log]
    if {![string match "*EXTRACT OK*" $text] || ![file exists $raw] || ![file exists $rawr]} {
        ::drtia::fail "parasitic extraction failed (see $log)"
    }
    set ports [::drtia::netlist::ports $c]
    ::drtia::writefile [path c] "* $c extracted from [file tail $laydir] (Magic, flat, C only)\n[fix [::drtia::readfile $raw] $ports]"
    lassign [rc_text $laydir] rc st
    ::drtia::writefile [path rc] $rc
    return $st
}

# A C-only extraction of a layout folder into the netlist out (the layout
# check reads it for the C balance of the net pairs).
proc ::drtia::pex::extract_c {laydir out} {
    set log [file rootname $out].log
    set raw [file rootname $out]_raw.spice
    file delete $raw
    set text [::drtia::layout::magic [file join [::drtia::layout::srcdir] extract.tcl] \
        [dict create DRTIA_LAYOUT $laydir DRTIA_MODE pex DRTIA_OUT $raw DRTIA_OUT_RC ""] $log]
    if {![string match "*EXTRACT OK*" $text] || ![file exists $raw]} {
        ::drtia::fail "C-only extraction of $laydir failed (see $log)"
    }
    ::drtia::writefile $out "* [::drtia::layout::cell] extracted (Magic, flat, C only)\n[fix [::drtia::readfile $raw] [::drtia::netlist::ports [::drtia::layout::cell]]]"
    return $out
}

# Netlist for a bench in an extracted view (c or rc): the assembled
# schematic netlist with its drtia_core replaced by the extracted one at p
# (drtia_bias and the rest stay); written as build/netlist/drtia_VIEW.spice.
proc ::drtia::pex::bench_netlist {view p} {
    set out {}
    set skip 0
    foreach l [split [::drtia::netlist::text] \n] {
        if {[regexp -nocase {^\.subckt\s+drtia_core\s} $l]} { set skip 1; continue }
        if {$skip && [regexp -nocase {^\.ends} $l]} { set skip 0; continue }
        if {!$skip} { lappend out $l }
    }
    set text "[join $out \n]\n* ---- extracted drtia_core ($p)\n[::drtia::readfile $p]\n"
    set f [file join [::drtia::build_dir netlist] drtia_$view.spice]
    if {![file exists $f] || [::drtia::readfile $f] ne $text} { ::drtia::writefile $f $text }
    return $f
}

proc ::drtia::pex::run {o} {
    ::drtia::layout::set_block $o
    set t0 [clock milliseconds]
    set laydir [::drtia::layout::dir]
    ::drtia::layout::need_layout $laydir
    set st [extract $laydir]
    foreach v {c rc} {
        set p [path $v]
        set s [stats [::drtia::readfile $p]]
        puts "pex: wrote $p ([dict get {c "C only" rc "R+C, no R on VDD, VSS"} $v]): [dict get $s caps] capacitors, [dict get $s res] resistors"
    }
    set s [stats [::drtia::readfile [path c]]]
    puts "pex: [dict get $s devices] devices (fingers and units as drawn):"
    dict for {m n} [dict get $s models] { puts [format "  %5d %s" $n $m] }
    puts [format "pex: R+C: %d resistors on %d nets; total C %.2f fF (C only %.2f fF, %+.4f %%)" \
        [dict get $st res] [dict get $st nets] [expr {[dict get $st otot] * 1e15}] [expr {[dict get $st ctot] * 1e15}] \
        [expr {100.0 * ([dict get $st otot] - [dict get $st ctot]) / [dict get $st ctot]}]]
    if {[llength [dict get $st uniform]]} {
        puts "pex: no node C from Magic on [join [dict get $st uniform] {, }]: their C spread evenly over their nodes"
    }
    if {[dict get $st nocoord]} { puts "pex: [dict get $st nocoord] network nodes without coordinates in Magic's .res.ext (placed at their net's mean)" }
    if {[dict exists $st merged]} {
        lassign [dict get $st merged] nf nd
        puts "pex: R+C: $nf MOS fingers merged into $nd devices (each device's fingers whose terminals are leaves of their nets' R networks, merge_fingers)"
    }
    puts "pex: wiring R of each net: sum of its resistors / largest from its label to a node (ohm)"
    set rn [dict get $st rnet]
    set rp [dict get $st rpath]
    set row {}
    set unl {}
    foreach n [lsort -dictionary [dict keys $rn]] {
        if {[string match *# $n]} { lappend unl [dict get $rn $n]; continue }
        lappend row [format "%s %.1f/%s" $n [dict get $rn $n] [expr {[dict exists $rp $n] ? [format %.1f [dict get $rp $n]] : "-"}]]
        if {[llength $row] == 5} { puts "  [join $row {  }]"; set row {} }
    }
    if {[llength $row]} { puts "  [join $row {  }]" }
    if {[llength $unl]} {
        puts [format "  and %d unlabelled nets (between resistor units): %.1f to %.1f" [llength $unl] \
            [tcl::mathfunc::min {*}$unl] [tcl::mathfunc::max {*}$unl]]
    }
    set c [net_caps [::drtia::readfile [path c]] [expr {$::drtia::layout::block eq "core" ? {INP INM OUTP OUTM a_p a_m b_p b_m} : {INP INM OUTP OUTM}}]]
    puts -nonewline "pex: wiring C (fF):"
    dict for {n v} $c { puts -nonewline [format " %s %.1f" $n $v] }
    puts ""
    puts [format "pex: %.1f s" [expr {([clock milliseconds] - $t0) / 1000.0}]]
    return 0
}

::drtia::cli::command pex "parasitic extraction: views c (C only) and rc (R+C) in build/pex (drtia_core_VIEW.spice, or -block rx drtia_rx_VIEW.spice)" {
    {-block {enum {core rx}} core "core (drtia_core) or rx (the receiver top drtia_rx)"}
} ::drtia::pex::run
