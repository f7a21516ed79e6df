# drtia layout: read the schematic netlist (plain Tcl, no Magic needed).
# Parses .subckt blocks and flattens a subcircuit into a device list, so the
# layout generators take every size (W, L, nf, resistor l, array structure)
# from spice/ and never retype it.
namespace eval ::lay::sp {
    # device models the layout knows how to draw: pin roles in netlist order
    variable roles {
        sky130_fd_pr__nfet_01v8 {d g s b}
        sky130_fd_pr__pfet_01v8 {d g s b}
        sky130_fd_pr__res_high_po {p n b}
        sky130_fd_pr__res_high_po_0p35 {p n b}
        sky130_fd_pr__res_high_po_0p69 {p n b}
        sky130_fd_pr__res_high_po_1p41 {p n b}
        sky130_fd_pr__res_high_po_2p85 {p n b}
        sky130_fd_pr__res_high_po_5p73 {p n b}
        sky130_fd_pr__cap_mim_m3_1 {c1 c2}
        sky130_fd_pr__diode_pw2nd_05v5 {a c}
        sky130_fd_pr__diode_pd2nw_05v5 {a c}
    }
}

# Parse netlist text into a dict: subckt name -> {ports {...} lines {{inst tokens...}}}
proc ::lay::sp::parse {text} {
    # join continuation lines, drop comments
    set lines {}
    foreach l [split $text \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "*"} { continue }
        if {[string index $l 0] eq "+"} {
            if {[llength $lines]} {
                lset lines end "[lindex $lines end] [string range $l 1 end]"
            }
            continue
        }
        lappend lines $l
    }
    set subs [dict create]
    set cur ""
    foreach l $lines {
        # inline comments: '$ ...' and ';' are not used here; strip ' ;' defensively
        regsub {\s;.*$} $l {} l
        set toks [regexp -all -inline {\S+} $l]
        set k [string tolower [lindex $toks 0]]
        if {$k eq ".subckt"} {
            set cur [lindex $toks 1]
            set ports {}
            foreach t [lrange $toks 2 end] {
                if {[string match *=* $t]} { break }
                lappend ports $t
            }
            dict set subs $cur [dict create ports $ports insts {}]
        } elseif {$k eq ".ends"} {
            set cur ""
        } elseif {$cur ne "" && [string match -nocase x* $k]} {
            dict with subs $cur { lappend insts $toks }
        }
    }
    return $subs
}

# Split instance tokens into {name nets model params}
proc ::lay::sp::inst_split {toks} {
    set name [lindex $toks 0]
    set rest [lrange $toks 1 end]
    set params [dict create]
    set i [llength $rest]
    while {$i > 0 && [string match *=* [lindex $rest $i-1]]} { incr i -1 }
    foreach p [lrange $rest $i end] {
        lassign [split $p =] k v
        dict set params [string tolower $k] $v
    }
    set model [lindex $rest $i-1]
    set nets [lrange $rest 0 $i-2]
    return [list $name $nets $model $params]
}

# Flatten subcircuit $top. Returns a list of device dicts:
#   name   hierarchical instance path, e.g. XS1/XRA/XU1_0_0
#   model  device model
#   pins   dict role -> flattened net (top-level nets keep their names,
#          internal ones become PATH/net)
#   params dict of lower-case parameter names (w l nf ...), numbers as written
#   parent hierarchical path of the subcircuit instance holding it ("" at top)
#   sub    name of that subcircuit
proc ::lay::sp::flatten {subs top} {
    variable roles
    set out {}
    set stack [list [list $top "" [dict create]]]
    while {[llength $stack]} {
        set stack [lassign $stack item]
        lassign $item sub path map
        if {![dict exists $subs $sub]} { error "subcircuit $sub not in the netlist" }
        foreach toks [dict get $subs $sub insts] {
            lassign [inst_split $toks] name nets model params
            set full [expr {$path eq "" ? $name : "$path/$name"}]
            set fnets {}
            foreach n $nets {
                if {[dict exists $map $n]} {
                    lappend fnets [dict get $map $n]
                } elseif {$path eq ""} {
                    lappend fnets $n
                } else {
                    lappend fnets "$path/$n"
                }
            }
            if {[dict exists $roles $model]} {
                set r [dict get $roles $model]
                if {[llength $r] != [llength $fnets]} {
                    error "$full: $model expects [llength $r] nets, has [llength $fnets]"
                }
                set pins [dict create]
                foreach role $r n $fnets { dict set pins $role $n }
                lappend out [dict create name $full model $model pins $pins \
                    params $params parent $path sub $sub]
            } elseif {[dict exists $subs $model]} {
                set ports [dict get $subs $model ports]
                if {[llength $ports] != [llength $fnets]} {
                    error "$full: $model has [llength $ports] ports, instance has [llength $fnets] nets"
                }
                set m [dict create]
                foreach p $ports n $fnets { dict set m $p $n }
                lappend stack [list $model $full $m]
            } else {
                error "$full: unknown model or subcircuit $model"
            }
        }
    }
    return $out
}

# Number in um (SPICE suffixes of the forms used in spice/: plain, u, n, m)
proc ::lay::sp::um {v} {
    set v [string tolower $v]
    if {[regexp {^([-+0-9.e]+)(u|um)?$} $v -> n]} { return [expr {double($n)}] }
    if {[regexp {^([-+0-9.e]+)n$} $v -> n]} { return [expr {$n * 1e-3}] }
    error "cannot read '$v' as a length in um"
}

# um -> Magic internal units (5 nm); fails when off the 5 nm grid
proc ::lay::sp::iu {v} {
    set x [expr {[um $v] * 200.0}]
    set r [expr {round($x)}]
    if {abs($x - $r) > 1e-6} { error "$v um is not on the 5 nm grid" }
    return [expr {int($r)}]
}

# Device lookup by hierarchical name
proc ::lay::sp::index {devs} {
    set d [dict create]
    foreach dev $devs { dict set d [dict get $dev name] $dev }
    return $d
}

# Resistor-array structure of the subcircuit instance $path (e.g. XFA):
# from connectivity only. Returns dict:
#   dummies {names}        resistors with both ends on one net
#   strings {{units... } ...} each a list of unit names in series order,
#                          first unit's p end on the string's start net
#   starts/ends            per string the end nets
#   switches {names}       MOS devices of the instance
#   caps   {names}         MiM capacitors of the instance (across a string
#                          or the base, drawn in a row of their own)
#   unit   {model l}       (every unit must share them)
proc ::lay::sp::array_structure {devs path} {
    set res {}
    set mos {}
    set caps {}
    foreach d $devs {
        if {[dict get $d parent] ne $path} { continue }
        if {[string match *res_high_po* [dict get $d model]]} {
            lappend res $d
        } elseif {[string match *cap_mim* [dict get $d model]]} {
            lappend caps [dict get $d name]
        } else {
            lappend mos [dict get $d name]
        }
    }
    # count terminal use per net (resistor ends and MOS pins)
    set use [dict create]
    foreach d $res {
        foreach r {p n} { dict incr use [dict get $d pins $r] }
    }
    foreach d $devs {
        if {[dict get $d parent] ne $path || [string match *res_high_po* [dict get $d model]] || [string match *cap_mim* [dict get $d model]]} { continue }
        foreach r {d g s} { dict incr use [dict get $d pins $r] 100 }
    }
    set dummies {}
    set live {}
    set unit ""
    foreach d $res {
        set u [list [dict get $d model] [dict get $d params l]]
        if {$unit eq ""} { set unit $u } elseif {$unit ne $u} {
            error "$path: resistor units differ ($unit vs $u)"
        }
        if {[dict get $d pins p] eq [dict get $d pins n]} {
            lappend dummies [dict get $d name]
        } else {
            lappend live $d
        }
    }
    # internal node: two resistor ends, no MOS pin, local to the instance
    set internal [dict create]
    dict for {n c} $use {
        if {$c == 2 && [string match "$path/*" $n]} { dict set internal $n 1 }
    }
    set byname [dict create]
    set atnet [dict create]
    foreach d $live {
        dict set byname [dict get $d name] $d
        foreach r {p n} { dict lappend atnet [dict get $d pins $r] [dict get $d name] }
    }
    set done [dict create]
    set strings {}
    set starts {}
    set ends {}
    foreach d $live {
        set nm [dict get $d name]
        if {[dict exists $done $nm]} { continue }
        # a string starts at a unit with a non-internal end
        set p [dict get $d pins p]
        set n [dict get $d pins n]
        if {[dict exists $internal $p] && [dict exists $internal $n]} { continue }
        set start [expr {[dict exists $internal $p] ? $n : $p}]
        set chain {}
        set cur $nm
        set from $start
        while 1 {
            dict set done $cur 1
            lappend chain $cur
            set cd [dict get $byname $cur]
            set other [expr {[dict get $cd pins p] eq $from ? [dict get $cd pins n] : [dict get $cd pins p]}]
            if {![dict exists $internal $other]} { break }
            set nxt ""
            foreach c [dict get $atnet $other] { if {$c ne $cur} { set nxt $c } }
            set from $other
            set cur $nxt
        }
        lappend strings $chain
        lappend starts $start
        lappend ends $other
    }
    foreach d $live {
        if {![dict exists $done [dict get $d name]]} {
            error "$path: resistor [dict get $d name] is in a loop of internal nodes"
        }
    }
    return [dict create dummies $dummies strings $strings starts $starts ends $ends \
        switches $mos caps $caps unit $unit]
}
