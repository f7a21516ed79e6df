# drtia layout: Magic batch entry point. Builds drtia_core from the
# schematic netlist and writes .mag, .gds and an info file.
# Environment:
#   DRTIA_NETLIST   assembled schematic netlist (build/netlist/drtia.spice)
#   DRTIA_LAYOUT    output folder (emptied of .mag files by the caller)
# Run: magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/build.tcl
set here [file dirname [file normalize [info script]]]
foreach f {spice geom route floorplan emit devices} { source [file join $here $f.tcl] }
# DRTIA_BLOCK: core (default) or rx, the receiver top: its plan in
# plan_rx.tcl; the core, built before into the same folder, is placed whole
set block [expr {[info exists ::env(DRTIA_BLOCK)] && $::env(DRTIA_BLOCK) ne "" ? $::env(DRTIA_BLOCK) : "core"}]
if {$block ne "core"} { source [file join $here plan_$block.tcl] }
set ::lay::fp::block $block
# MOS dummies of another block than the core: cells of their own name
# (LVS ignores them there; the core's schematic draws its dummies)
if {$block ne "core"} { set ::lay::dummy_prefix drtia_${block}dummy }

# A block laid out before, in the output folder (its .mag and .info): a
# cell of its own that this build places but does not draw
proc ::lay::external {cell} {
    set f [open $cell.info r]
    set info [dict create]
    while {[gets $f line] >= 0} { if {[llength $line] == 2} { dict set info {*}$line } }
    close $f
    dict set ::lay::cells $cell [dict create shapes {} terms {} marks {} insts {} \
        bbox [dict get $info boundary] external 1 info $info]
}

proc ::lay::build_main {} {
    set netlist $::env(DRTIA_NETLIST)
    set out $::env(DRTIA_LAYOUT)
    set cell drtia_$::block
    set f [open $netlist r]; set text [read $f]; close $f
    set subs [::lay::sp::parse $text]
    # the block's ports in the layout's own order (floorplan.tcl, plan_rx.tcl
    # port_order): the pins are numbered by it, so the extracted subcircuit,
    # the LEF and the GDS list them so; drtia lvs holds the schematic's
    # .subckt line to it. The schematic must have the same set of ports.
    set ports [::lay::fp::port_order]
    set sports [dict get $subs $cell ports]
    if {[lsort $ports] ne [lsort $sports]} {
        error "the ports of $cell in the schematic ([join $sports]) are not the layout's ([join $ports])"
    }
    set devs [::lay::sp::flatten $subs $cell]
    if {$::block ne "core"} {
        # the core's devices are in its own cell; every other device of the
        # schematic in exactly one row of the plan
        uplevel #0 [list cd $out]
        ::lay::external drtia_core
        # the nets its ports meet in this block (its instance in the schematic)
        set map {}
        foreach toks [dict get $subs $cell insts] {
            lassign [::lay::sp::inst_split $toks] iname nets model
            if {$model ne "drtia_core"} { continue }
            foreach p [dict get $subs drtia_core ports] n $nets { dict set map $p $n }
            dict set ::lay::cells drtia_core iname $iname
        }
        if {![llength $map]} { error "$cell has no instance of drtia_core" }
        dict set ::lay::cells drtia_core portmap $map
        set devs [lmap d $devs { expr {[string match XCORE/* [dict get $d name]] ? [continue] : $d} }]
        set names [lmap d $devs { dict get $d name }]
        set planned [::lay::fp::${::block}::devices]
        foreach n $names { if {$n ni $planned} { error "device $n of the schematic is in no row of plan_$::block.tcl" } }
        foreach n $planned { if {$n ni $names} { error "device $n of plan_$::block.tcl is not in the schematic" } }
        if {[llength [lsort -unique $planned]] != [llength $planned]} { error "a device is in two rows of plan_$::block.tcl" }
    }
    set top [::lay::fp::build $devs $ports]
    set failed [dict get $top routing failed]
    if {[llength $failed]} { error "routing failed: [join $failed {; }]" }
    # port labels: on the pins at the block edge (route.tcl edge), a port
    # with several pins (the supply straps) one label per pin, one index
    set labels {}
    set i 1
    foreach p $ports {
        set n 0
        foreach pin [dict get $top routing pins] {
            lassign $pin net layer x1 y1 x2 y2 class use
            if {$net ne $p} { continue }
            lappend labels [list $p $layer $x1 $y1 $x2 $y2 $i $class $use]
            incr n
        }
        if {!$n} { error "port $p has no pin" }
        incr i
    }
    # internal nets keep their schematic names in the extracted netlists
    # (hierarchy separator '.', so x1.xs3.cm names the same node in a flat
    # extracted drtia_core as in the schematic)
    set named [dict create]
    # nets joined by straps only (floorplan.tcl straps): on a strap
    foreach l [dict get $top straps] {
        lassign $l net layer x1 y1 x2 y2
        if {$net in $ports || [dict exists $named $net]} { continue }
        dict set named $net 1
        lappend labels [list [string map {/ .} $net] $layer [expr {$x1 + 10}] [expr {$y1 + 10}] [expr {$x1 + 76}] [expr {$y1 + 76}] 0 {} {}]
    }
    foreach t [dict get $top routing tracks] {
        lassign $t net k x1 x2
        if {$net in $ports || [dict exists $named $net]} { continue }
        dict set named $net 1
        set y [expr {$k * 140}]
        lappend labels [list [string map {/ .} $net] metal4 $x1 [expr {$y - 33}] [expr {$x1 + 66}] [expr {$y + 33}] 0 {} {}]
    }
    # Magic
    uplevel #0 [list cd $out]
    dict for {c b} $::lay::cells { if {![dict exists $b external]} { ::lay::emit::cell $c $b } }
    ::lay::emit::cell $cell $top
    foreach l $labels {
        lassign $l name layer x1 y1 x2 y2 idx class use
        ::lay::emit::box $x1 $y1 $x2 $y2
        ::lay::emit::M label $name c $layer
        if {$idx > 0} {
            ::lay::emit::M port make $idx
            ::lay::emit::M port class $class
            ::lay::emit::M port use $use
        }
    }
    ::lay::emit::M select top cell
    ::lay::emit::M writeall force
    ::lay::emit::M gds write $cell.gds
    # info for the checks (and the edit scripts of tests/faults/)
    set info [dict create ports $ports labels $labels rows [dict get $top rows] \
        bands [dict get $top bands] marks [dict get $top marks] terms [dict get $top terms] \
        insts [dict get $top insts] tracks [dict get $top routing tracks] \
        risers [dict get $top routing risers] bbox [dict get $top bbox] \
        pins [dict get $top routing pins] boundary [dict get $top routing boundary] \
        cells [dict keys $::lay::cells]]
    set f [open $cell.info w]
    dict for {k v} $info { puts $f [list $k $v] }
    close $f
    puts "drtia layout: [llength $devs] schematic devices, [llength [dict get $top shapes]] shapes, bbox [dict get $top bbox]"
    # the block's area (its boundary, pins included) and the routing wire
    # of each signal net
    lassign [dict get $top bbox] x1 y1 x2 y2
    set w [expr {($x2 - $x1) * 0.005}]; set h [expr {($y2 - $y1) * 0.005}]
    puts [format "drtia layout area: %.2f x %.2f um = %.0f um2" $w $h [expr {$w * $h}]]
    set len [::lay::fp::wire [dict get $top routing]]
    puts "drtia layout wire: [join [lmap n [::lay::fp::signals] { format "%s %.1f" $n [expr {([dict exists $len $n] ? [dict get $len $n] : 0) * 0.005}] }] {, }] (um of metal3/metal4 routing)"
}

if {[catch {::lay::build_main} msg]} {
    puts stderr "drtia layout: ERROR: $msg"
    puts stderr $::errorInfo
    quit -noprompt
    exit 1
}
quit -noprompt
