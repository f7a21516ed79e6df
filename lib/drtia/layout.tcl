# Layout of drtia_core: Magic Tcl generators under layout/ (drawing, routing),
# run in batch Magic; output under build/layout/ (never in git).
#   drtia layout        build .mag/.gds from the schematic netlist, plus a PNG
#   drtia layoutcheck   guard ring closed and contacted, common-centroid
#                       pairs with dummies, dummy ends of every array,
#                       mirror images of the differential halves and
#                       routes, C balance of the net pairs (layout/check.tcl)
# Every command takes -block core|rx (default core): the block laid out,
# drtia_core or the receiver top drtia_rx (the core placed in it as a
# generated block, layout/plan_rx.tcl), in build/layout and build/layout_rx.
namespace eval ::drtia::layout {
    variable block core
}

proc ::drtia::layout::srcdir {} { return [file join $::drtia::root layout] }

# The block of this command (from its -block option) and its top cell
proc ::drtia::layout::set_block {o} {
    variable block
    set block [expr {[dict exists $o -block] ? [dict get $o -block] : "core"}]
    if {$block ni {core rx}} { ::drtia::usage_error "block '$block' has no layout (core or rx)" }
}
proc ::drtia::layout::cell {} { variable block; return drtia_$block }

proc ::drtia::layout::dir {} {
    variable block
    return [expr {$block eq "core" ? [::drtia::build_dir layout] : [::drtia::build_dir layout_$block]}]
}

proc ::drtia::layout::magicrc {} {
    set rc [file join [::drtia::pdk] libs.tech magic sky130A.magicrc]
    if {![file exists $rc]} { ::drtia::fail "Magic startup file missing: $rc" }
    return $rc
}

# Run a Magic batch script with extra environment; the whole output goes to
# $log. Returns the output text; a non-zero exit status (a crash) fails.
# Magic runs with address-space randomisation off (setarch -R): its
# extraction orders nodes by their addresses, and with randomisation two
# extractions of one layout differ (R+C netlists of the receiver: zt 0.02 dB,
# ein100 0.2 % apart); without it they are the same file, in any folder.
proc ::drtia::layout::magic {script envd log} {
    set exe [::drtia::need_tool magic]
    set setarch [::drtia::need_tool setarch]
    if {![dict exists $envd DRTIA_CELL]} { dict set envd DRTIA_CELL [cell] }
    set saved [dict create]
    dict for {k v} $envd {
        if {[info exists ::env($k)]} { dict set saved $k $::env($k) }
        set ::env($k) $v
    }
    set rc [catch {exec $setarch -R $exe -dnull -noconsole -rcfile [magicrc] $script </dev/null >$log 2>@1} msg]
    dict for {k v} $envd {
        if {[dict exists $saved $k]} { set ::env($k) [dict get $saved $k] } else { unset ::env($k) }
    }
    set out [::drtia::readfile $log]
    if {$rc && [lindex $::errorCode 0] eq "CHILDSTATUS"} {
        ::drtia::fail "magic exited with status [lindex $::errorCode 2] running [file tail $script] (see $log)"
    }
    if {$rc} { ::drtia::fail "magic could not run $script: $msg" }
    return $out
}

# Build the layout into $dir (default build/layout). Returns elapsed
# seconds and the generator's summary.
# The receiver (-block rx) builds the core first, into the same folder, and
# places it as a subcell (layout/plan_rx.tcl).
proc ::drtia::layout::build {{dir ""}} {
    variable block
    if {$dir eq ""} { set dir [dir] }
    file mkdir $dir
    set t0 [clock milliseconds]
    set netlist [::drtia::netlist::write]
    foreach f [glob -nocomplain -directory $dir *.mag *.ext *.gds *.info *.png] { file delete $f }
    set blocks [expr {$block eq "core" ? "core" : "core $block"}]
    foreach b $blocks {
        set c drtia_$b
        set log [file join $dir build_$b.log]
        if {$b eq "core"} { set log [file join $dir build.log] }
        set out [magic [file join [srcdir] build.tcl] [dict create DRTIA_NETLIST $netlist DRTIA_LAYOUT $dir \
            DRTIA_BLOCK $b DRTIA_CELL $c] $log]
        if {[regexp {drtia layout: ERROR: ([^\n]*)} $out -> why]} {
            ::drtia::fail "layout generator ($c): $why (see $log)"
        }
        if {![file exists [file join $dir $c.mag]] || ![file exists [file join $dir $c.gds]]} {
            ::drtia::fail "layout generator wrote no $c.mag/.gds (see $log)"
        }
    }
    regexp {drtia layout: ([^\n]*)} $out -> summary
    foreach k {area wire} {
        if {[regexp "drtia layout $k: (\[^\n\]*)" $out -> v]} { append summary "\n$k: $v" }
    }
    return [list [expr {([clock milliseconds] - $t0) / 1000.0}] $summary]
}

# The named structures of a built layout (from its info file), for the
# picture: {{text x1 y1 x2 y2 kind} ...} in um. Names follow the schematic:
# pair sN_pair "stage N pair", arrays XF* "RF" and XSN/XR* "RLN", the
# guard ring, the tails sN_t, the bias rows core_* as one "bias", the
# switch rows, the supply straps.
proc ::drtia::layout::structures {info} {
    set out {}
    set um {apply {{v} { expr {$v * 0.005} }}}
    set bias {}
    # the rows of a folded array (XS2/XRA:r0, :r1, ...) as one
    set marks {}
    set arr [dict create]
    foreach m [dict get $info marks] {
        lassign $m kind name x1 y1 x2 y2
        if {$kind ne "array"} { lappend marks $m; continue }
        set base [regsub {:r\d+$} $name ""]
        if {[dict exists $arr $base]} {
            lassign [dict get $arr $base] a b c d
            set x1 [expr {min($x1, $a)}]; set y1 [expr {min($y1, $b)}]
            set x2 [expr {max($x2, $c)}]; set y2 [expr {max($y2, $d)}]
        }
        dict set arr $base [list $x1 $y1 $x2 $y2]
    }
    dict for {base b} $arr { lappend marks [list array $base {*}$b] }
    foreach m $marks {
        lassign $m kind name x1 y1 x2 y2
        set t ""
        switch -- $kind {
            pair { if {[regexp {^s(\d+)_pair$} $name -> n]} { set t "stage $n pair" } }
            array {
                if {[regexp {^XF} $name]} { set t RF } elseif {[regexp {^XS(\d+)/XR} $name -> n]} { set t RL$n } else { set t $name }
            }
            guard { set t "guard ring" }
            ring { if {[regexp {_side_[lr]$} $name]} { set t switches } }
            cell { set t $name }
            row {
                # the receiver's rows (plan_rx.tcl) as one box per block
                if {[regexp {^(bias|dcc|vga|drv|esd_in|esd_out)_} $name -> g]} {
                    dict lappend groups $g [list $x1 $y1 $x2 $y2]
                    continue
                }
                if {[regexp {^core_} $name]} { lappend bias [list $x1 $y1 $x2 $y2]; continue }
                if {[regexp {^s(\d+)_t$} $name -> n]} { set t "stage $n tail" }
                if {[regexp {^s(\d+)_n$} $name -> n]} { set t "stage $n load" }
            }
        }
        if {$t eq ""} { continue }
        lappend out [list $t [{*}$um $x1] [{*}$um $y1] [{*}$um $x2] [{*}$um $y2] $kind]
    }
    if {[info exists groups]} {
        dict for {g bs} $groups {
            set x1 [tcl::mathfunc::min {*}[lmap b $bs {lindex $b 0}]]
            set y1 [tcl::mathfunc::min {*}[lmap b $bs {lindex $b 1}]]
            set x2 [tcl::mathfunc::max {*}[lmap b $bs {lindex $b 2}]]
            set y2 [tcl::mathfunc::max {*}[lmap b $bs {lindex $b 3}]]
            set t [dict get {bias "shared bias" dcc "DC cancellation" vga VGA drv "50 Ohm driver" esd_in "ESD (INP, INM)" esd_out "ESD (OUTP, OUTM)"} $g]
            lappend out [list $t [{*}$um $x1] [{*}$um $y1] [{*}$um $x2] [{*}$um $y2] row]
        }
    }
    if {[llength $bias]} {
        set x1 [tcl::mathfunc::min {*}[lmap b $bias {lindex $b 0}]]
        set y1 [tcl::mathfunc::min {*}[lmap b $bias {lindex $b 1}]]
        set x2 [tcl::mathfunc::max {*}[lmap b $bias {lindex $b 2}]]
        set y2 [tcl::mathfunc::max {*}[lmap b $bias {lindex $b 3}]]
        lappend out [list bias [{*}$um $x1] [{*}$um $y1] [{*}$um $x2] [{*}$um $y2] row]
    }
    if {[dict exists $info pins]} {
        foreach p [dict get $info pins] {
            lassign $p net layer x1 y1 x2 y2 class use
            if {$use in {power ground}} {
                lappend out [list $net [{*}$um $x1] [{*}$um $y1] [{*}$um $x2] [{*}$um $y2] strap]
            }
        }
    }
    return $out
}

# Picture of the layout (KLayout batch, pya.LayoutView): the block at its
# own aspect ratio, the main structures outlined and named, a scale bar.
# Written to $dir/CELL.png.
proc ::drtia::layout::png {dir} {
    set kl [::drtia::need_tool klayout]
    set lyp [file join [::drtia::pdk] libs.tech klayout tech sky130A.lyp]
    set c [cell]
    set gds [file join $dir $c.gds]
    set png [file join $dir $c.png]
    set py [file join $dir png.py]
    namespace eval ::lay::chk {}
    source [file join [srcdir] check.tcl]
    set info [::lay::chk::read_info [file join $dir $c.info]]
    set labels [join [lmap s [structures $info] {
        lassign $s t x1 y1 x2 y2 k
        format {("%s", %.3f, %.3f, %.3f, %.3f, "%s")} $t $x1 $y1 $x2 $y2 $k
    }] ",\n    "]
    ::drtia::writefile $py [string map [list @GDS@ $gds @PNG@ $png @LYP@ $lyp @LABELS@ $labels @CELL@ $c] {
import pya
LABELS = [
    @LABELS@
]
lv = pya.LayoutView()
lv.load_layout("@GDS@", 0)
try:
    lv.load_layer_props("@LYP@")
except Exception:
    pass
lv.max_hier()
ly = lv.cellview(0).layout()
top = lv.cellview(0).cell
dbu = ly.dbu
bb = top.dbbox()
W, H = bb.width(), bb.height()
tg = pya.TextGenerator.default_generator()
# annotation layers: outlines, a white halo under the text, the text
def newlayer(n):
    return ly.layer(pya.LayerInfo(1000 + n, 0))
l_box, l_halo, l_text, l_guard = newlayer(0), newlayer(1), newlayer(2), newlayer(3)
def box(x1, y1, x2, y2):
    return pya.Box(int(round(x1 / dbu)), int(round(y1 / dbu)), int(round(x2 / dbu)), int(round(y2 / dbu)))
def text(s, x, y, h, anchor="c"):
    """text s of height h um, centred at x (anchor c) or starting at x (l)"""
    r = tg.text(s, dbu, h)
    tb = r.bbox()
    dx = x / dbu - (tb.center().x if anchor == "c" else tb.left)
    dy = y / dbu - tb.center().y
    r.move(int(dx), int(dy))
    top.shapes(l_text).insert(r)
    top.shapes(l_halo).insert(r.sized(int(0.35 * h / dbu)))
for (t, x1, y1, x2, y2, k) in LABELS:
    if k != "strap":
        frame = pya.Region(box(x1, y1, x2, y2)) - pya.Region(box(x1, y1, x2, y2).enlarged(-int(0.25 / dbu)))
        top.shapes(l_guard if k == "guard" else l_box).insert(frame)
    w, h = x2 - x1, y2 - y1
    if k == "strap":
        # beside the strap, outside the block
        side = -1 if x2 < 0 else 1
        th = 3.0
        text(t, (x1 + x2) / 2 + side * 4.0, (y1 + y2) / 2, th)
        continue
    th = max(1.5, min(0.45 * h, 5.0, 0.95 * w / (0.75 * len(t))))
    if k == "guard":
        # along the ring's left side, outside the structures it holds
        text(t, x1 + 0.5, y2 + 0.5 * th + 0.3, th, "l")
    else:
        text(t, (x1 + x2) / 2, (y1 + y2) / 2, th)
# scale bar under the block: a round length near a fifth of the width
L = 10.0
for c in (10.0, 20.0, 50.0, 100.0):
    if c <= W / 4:
        L = c
x0, y0 = bb.left, bb.bottom - 6.0
top.shapes(l_text).insert(box(x0, y0, x0 + L, y0 + 0.8))
for xt in (x0, x0 + L):
    top.shapes(l_text).insert(box(xt - 0.25, y0 - 1.0, xt + 0.25, y0 + 1.8))
text("%g um" % L, x0 + L + 2.0, y0 + 0.4, 3.0, "l")
text("@CELL@  %.1f x %.1f um" % (W, H), bb.center().x, bb.top + 5.0, 4.0)
def props(li, fill, frame, dither, width):
    p = pya.LayerPropertiesNode()
    p.source_layer, p.source_datatype = ly.get_info(li).layer, 0
    p.fill_color, p.frame_color, p.dither_pattern, p.width = fill, frame, dither, width
    return p
# appended to the list: drawn after (over) the layout, the text over its halo
lv.insert_layer(lv.end_layers(), props(l_box, 0xd00000, 0xd00000, 0, 0))
lv.insert_layer(lv.end_layers(), props(l_guard, 0x0040ff, 0x0040ff, 0, 0))
lv.insert_layer(lv.end_layers(), props(l_halo, 0xffffff, 0xffffff, 0, 0))
lv.insert_layer(lv.end_layers(), props(l_text, 0x000000, 0x000000, 0, 1))
lv.set_config("background-color", "#ffffff")
lv.set_config("grid-visible", "false")
lv.set_config("text-visible", "false")
m = 8.0
view = pya.DBox(bb.left - m, bb.bottom - m - 4.0, bb.right + m, bb.top + m + 4.0)
Wpx = 1600
Hpx = int(round(Wpx * view.height() / view.width()))
lv.zoom_box(view)
lv.save_image_with_options("@PNG@", Wpx, Hpx, 0, 0, 0, view, False)
}]
    if {[catch {exec $kl -zz -r $py >& [file join $dir png.log]} msg] || ![file exists $png]} {
        ::drtia::fail "KLayout did not write $png (see [file join $dir png.log])"
    }
    return $png
}

proc ::drtia::layout::run {o} {
    set_block $o
    variable block
    set dir [dir]
    lassign [build $dir] secs summary
    set png [png $dir]
    # the picture of the documents (datasheet, design report)
    set img [file join $::drtia::root docs img [expr {$block eq "core" ? "layout.png" : "layout_$block.png"}]]
    file copy -force $png $img
    foreach line [split $summary \n] { puts "layout: $line" }
    puts "layout: wrote [file join $dir [cell].mag], [cell].gds, [file tail $png] (and [::drtia::datasheet::rel $img]) in [format %.1f $secs] s"
    return 0
}

# ---- layout check -------------------------------------------------------
proc ::drtia::layout::need_layout {dir} {
    foreach f [list [cell].mag [cell].info] {
        if {![file exists [file join $dir $f]]} {
            ::drtia::fail "no [file join $dir $f] (run drtia layout first)"
        }
    }
}

# Extract $dir (LVS style: flat top, MOS dummies as their own cell) and
# write the netlist to $out; the .ext files land in $dir.
proc ::drtia::layout::extract {dir mode out} {
    set log [file join $dir extract_$mode.log]
    set text [magic [file join [srcdir] extract.tcl] \
        [dict create DRTIA_LAYOUT $dir DRTIA_MODE $mode DRTIA_OUT $out] $log]
    if {![string match "*EXTRACT OK*" $text] || ![file exists $out]} {
        regexp {EXTRACT ERROR ([^\n]*)} $text -> why
        ::drtia::fail "extraction ($mode) failed[expr {[info exists why] ? ": $why" : ""}] (see $log)"
    }
    ::drtia::writefile $out [fix_diodes [::drtia::readfile $out]]
    return $out
}

# Magic writes the kit diodes' area and perimeter in m2 x 1e12 and m x 1e6
# (sky130A.tech: a=area*1E12 p=perim*1E6), i.e. in um2 and um times 1e12
# and 1e6 again; under the kit's .option scale=1u ngspice reads them in um2
# and um (10 um2 at area=10: 10 fF), as the schematic writes them. Rewritten
# to the schematic's units.
proc ::drtia::layout::fix_diodes {text} {
    set out {}
    foreach l [split $text \n] {
        if {[string match -nocase "x*sky130_fd_pr__diode_*" $l]} {
            set w {}
            foreach t $l {
                if {[regexp -nocase {^(area|perim|pj)=(.*)$} $t -> k v]} {
                    set v [expr {$v * ([string tolower $k] eq "area" ? 1e-12 : 1e-6)}]
                    set t "$k=[format %.6g $v]"
                }
                lappend w $t
            }
            set l [join $w]
        }
        lappend out $l
    }
    return [join $out \n]
}

# Checks on a layout folder: list of {name ok message}. The extracted C
# comes from a C-only extraction of the folder (as drtia pex).
proc ::drtia::layout::check {dir} {
    need_layout $dir
    variable block
    foreach f {conn check} { source [file join [srcdir] $f.tcl] }
    set pex [::drtia::pex::extract_c $dir [file join $dir check_pex.spice]]
    set sig [expr {$block eq "core" ? $::lay::chk::diff : {INP INM cop com vop vom OUTP OUTM}}]
    set caps [::drtia::pex::net_caps [::drtia::readfile $pex] $sig]
    extract $dir lvs [file join $dir check.spice]
    if {$block eq "rx"} { return [::lay::chk::all_rx $dir $caps] }
    return [::lay::chk::all $dir $caps]
}

proc ::drtia::layout::report_check {res} {
    set nbad 0
    foreach r $res {
        lassign $r name ok msg
        puts [format "  %-34s %-4s %s" $name [expr {$ok ? "ok" : "FAIL"}] $msg]
        if {!$ok} { incr nbad }
    }
    return $nbad
}

proc ::drtia::layout::run_check {o} {
    set_block $o
    set dir [dir]
    puts "layoutcheck: [file join $dir [cell].mag]"
    set nbad [report_check [check $dir]]
    puts "layoutcheck: [expr {$nbad ? "$nbad FAIL" : "all pass"}]"
    return [expr {$nbad > 0}]
}

::drtia::cli::command layout "build the drtia_core layout (or -block rx: drtia_rx) with the Magic generators under layout/ into build/layout/ (build/layout_rx/)" {
    {-block {enum {core rx}} core "core (drtia_core) or rx (the receiver top drtia_rx)"}
} ::drtia::layout::run

::drtia::cli::command layoutcheck "layout checks: guard ring closed and contacted, common-centroid pairs with dummies, dummy ends of the arrays, mirror images, C balance" {
    {-block {enum {core rx}} core "core (drtia_core) or rx (the receiver top drtia_rx)"}
} ::drtia::layout::run_check
