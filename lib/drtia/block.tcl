# Blocks of the receiver (phase 2): the core TIA, the VGA, the 50 Ohm
# driver and the chain drtia_rx. Each block has its own specification table
# (spec/), its own benches (benches/<block>_<bench>.spice; the core's keep
# their names) and its own codes. `drtia sim|check -block B` select them.
namespace eval ::drtia::block {
    variable order {core vga driver rx}
    # spec file, bench short names, one line
    variable def {
        core   {spec spec.md        benches {ac noise im3 step psrr cmfb op mc pulse} what "the TIA core drtia_core"}
        vga    {spec spec_vga.md    benches {op ac noise lin}               what "the post-TIA VGA drtia_vga"}
        driver {spec spec_driver.md benches {op sp lin}                     what "the 50 Ohm output driver drtia_driver"}
        rx     {spec spec_rx.md     benches {op ac noise lin pulse dc mc} what "the receiver chain drtia_rx"}
    }
    # VGA code: 6-bit thermometer G6..G1, state k = 4k dB
    variable vbits 6
}

# figures (unit) of the blocks' benches, added to the bench table
dict set ::drtia::bench::defs vga_op {idd A vos V vos20 V vocm V hr_t1 V hr_t2 V hr_p1 V hr_p2 V hr_min V}
dict set ::drtia::bench::defs vga_ac {gain dB g10 dB bw Hz flat dB peak dB fl Hz}
dict set ::drtia::bench::defs vga_noise {en100 V/rtHz}
dict set ::drtia::bench::defs vga_lin {im3 dBc vout_pp V vsw_im3 V vsw_1db V}
dict set ::drtia::bench::defs driver_op {idd A vos V vocm V hr_sink V hr_fol V hr_min V}
dict set ::drtia::bench::defs driver_sp {s21 dB s22 dB zout Ohm bw Hz flat dB}
dict set ::drtia::bench::defs driver_lin {im3 dBc vout_pp V vsw_im3 V vsw_1db V}
dict set ::drtia::bench::defs rx_op {idd A vos V vos20 V vocm V hr_min V ib_core {} ib_vga {} ib_drv {} vpd V vcore V}
dict set ::drtia::bench::defs rx_ac {zt dBOhm bw Hz flat dB peak dB s22 dB zout Ohm zout_im Ohm vicm V}
dict set ::drtia::bench::defs rx_noise {ein100 A/rtHz ein_core A/rtHz ein_rise dB}
dict set ::drtia::bench::defs rx_lin {im3 dBc vout_pp V vsw_im3 V vsw_1db V}
dict set ::drtia::bench::defs rx_pulse {ovs %}
dict set ::drtia::bench::defs rx_dc {vpd V vcore V idd A dzt dB fl Hz lfpk dB}
dict set ::drtia::bench::defs pulse {ovs %}
dict set ::drtia::bench::defs rx_mc {idd A vos V vos_vga V vos_core V vocm V vocm_vga V ib_core {} ib_vga {} ib_drv {} vos20 V zt dBOhm}
dict set ::drtia::bench::derived vga_ac {step_err dB gain_err dB}
dict set ::drtia::bench::derived rx_ac {step_err dB zt_err dB}
dict set ::drtia::bench::derived rx_mc {step_err dB zt_err dB}
dict set ::drtia::bench::derived rx_noise {ein_agc A/rtHz}

proc ::drtia::block::names {} { variable order; return $order }

# The views a block runs on (netlist below): the core its schematic and its
# extraction, the receiver also the chain with the core's extraction, the
# VGA and the driver their schematic.
proc ::drtia::block::views {b} {
    switch -- [check $b] {
        core    { return {sch c rc} }
        rx      { return {sch core-c core-rc c rc} }
        default { return {sch} }
    }
}

# Usage error unless b is a block.
proc ::drtia::block::check {b} {
    variable order
    if {$b ni $order} { ::drtia::usage_error "block '$b' is not one of [join $order {, }]" }
    return $b
}

proc ::drtia::block::spec_file {b} {
    variable def
    return [file join $::drtia::root spec [dict get $def [check $b] spec]]
}

proc ::drtia::block::benches {b} {
    variable def
    return [dict get $def [check $b] benches]
}

proc ::drtia::block::what {b} {
    variable def
    return [dict get $def [check $b] what]
}

# Bench names across blocks (short names), for the command line.
proc ::drtia::block::all_benches {} {
    variable def
    set out {}
    dict for {b d} $def { foreach x [dict get $d benches] { if {$x ni $out} { lappend out $x } } }
    return $out
}

# Internal bench name (template benches/<name>.spice, results column bench).
proc ::drtia::block::bench {b short} {
    if {$short ni [benches $b]} {
        ::drtia::usage_error "block $b has no bench '$short' (its benches: [join [benches $b] {, }])"
    }
    return [expr {$b eq "core" ? $short : "${b}_$short"}]
}

# Block of an internal bench name.
proc ::drtia::block::of_bench {name} {
    foreach b {vga driver rx} { if {[string match ${b}_* $name]} { return $b } }
    return core
}

# --- codes -------------------------------------------------------------------
# VGA state k: k lowest bits set (000000 = 0 dB ... 111111 = 24 dB).
proc ::drtia::block::vga_code {k} {
    variable vbits
    return "[string repeat 0 [expr {$vbits - $k}]][string repeat 1 $k]"
}

proc ::drtia::block::vga_codes {} {
    variable vbits
    set out {}
    for {set k 0} {$k <= $vbits} {incr k} { lappend out [vga_code $k] }
    return $out
}

# The AGC's pairs, weakest gain first: the core steps up with the VGA at
# 0 dB, then the VGA steps up with the core at its top code. Pair k has
# 4k dB more gain than pair 0. Written CORE:VGA.
proc ::drtia::block::rx_codes {} {
    set out {}
    foreach c [::drtia::code::all] { lappend out $c:[vga_code 0] }
    set top [lindex [::drtia::code::all] end]
    foreach v [lrange [vga_codes] 1 end] { lappend out $top:$v }
    return $out
}

proc ::drtia::block::codes {b} {
    switch -- [check $b] {
        core   { return [::drtia::code::all] }
        vga    { return [vga_codes] }
        driver { return {fixed} }
        rx     { return [rx_codes] }
    }
}

# -code all | CODE[,CODE] for block b -> list of codes (usage error otherwise).
proc ::drtia::block::parse_codes {b text} {
    if {$b eq "core"} { return [::drtia::code::parse_list $text] }
    set all [codes $b]
    if {$text eq "all"} { return $all }
    set out {}
    foreach c [split $text ,] {
        if {$c ni $all} {
            ::drtia::usage_error "code '$c' is not a $b code (one of [join $all {, }])"
        }
        lappend out $c
    }
    return $out
}

# Substitutions of the code-driver values: @B1@..@B4@ (core bits, B1 the
# rightmost) and @G1@..@G6@ (VGA bits) from a code CORE, VGA, CORE:VGA or fixed.
proc ::drtia::block::code_subs {code vdd} {
    set subs [list @CODE@ $code]
    set core ""
    set vga ""
    if {[regexp {^([01]{4}):([01]{6})$} $code -> core vga]} {
    } elseif {[regexp {^[01]{6}$} $code]} {
        set vga $code
    } elseif {[regexp {^[01]{4}$} $code]} {
        set core $code
    }
    foreach {p bits} [list B $core G $vga] {
        set i 1
        foreach b [lreverse [split $bits ""]] {
            lappend subs @$p$i@ [expr {$b ? $vdd : 0}]
            incr i
        }
    }
    # a pair's largest DC photocurrent: the level at the top of its window
    set k [lsearch -exact [rx_codes] $code]
    if {$k >= 0} { lappend subs @IDCK@ [format %.6g [::drtia::levels::idc_optical [expr {$k * $::drtia::levels::step_db / 2.0}]]] }
    return $subs
}

# Figures derived after a run: the size of each 4 dB step over the codes in
# their order, and the error from the nominal gain (VGA: 4k dB; chain:
# 54 + 4k dBOhm, the core's 60 dBOhm less the 6 dB of a back-terminated
# 50 Ohm driver).
proc ::drtia::block::derive {bench rows} {
    if {$bench eq "rx_noise"} {
        # the noise of pair k against the weakest signal: the AGC reaches
        # pair k with a photocurrent 4 (n-1-k) dB above the weakest, so this
        # is ein100 at pair k over that factor; the chain's SNR at pair k is
        # no worse than at the weakest signal while ein_agc <= ein100 there
        set order [rx_codes]
        set n [llength $order]
        set out $rows
        foreach r $rows {
            if {[dict get $r figure] ne "ein100"} continue
            set k [lsearch -exact $order [dict get $r code]]
            if {$k < 0} continue
            lappend out [dict create figure ein_agc unit A/rtHz code [dict get $r code] \
                value [expr {[dict get $r value] * pow(10.0, -4.0 * ($n - 1 - $k) / 20.0)}]]
        }
        return $out
    }
    switch -- $bench {
        vga_ac { set fig gain; set order [vga_codes]; set base 0.0; set name gain_err }
        rx_ac - rx_mc { set fig zt; set order [rx_codes]; set base 54.0; set name zt_err }
        default { return $rows }
    }
    set v [dict create]
    foreach r $rows {
        if {[dict get $r figure] eq $fig} { dict set v [dict get $r code] [dict get $r value] }
    }
    set out $rows
    for {set k 0} {$k < [llength $order]} {incr k} {
        set c [lindex $order $k]
        if {![dict exists $v $c]} continue
        lappend out [dict create figure $name value [expr {[dict get $v $c] - ($base + 4.0 * $k)}] unit dB code $c]
        set p [lindex $order $k-1]
        if {$k > 0 && [dict exists $v $p]} {
            lappend out [dict create figure step_err value [expr {[dict get $v $c] - [dict get $v $p] - 4.0}] unit dB code $c]
        }
    }
    return $out
}

# --- shared bench snippets (the blocks' templates use them) -----------------
# @STAIR@  a staircase amplitude factor pwl(time, ...) for a 100 MHz tone:
#          levels -6 to +16 dB in 2 dB steps, 30 ns (3 periods) each
# @P1DB@   after a transient of that staircase with vector vd (differential
#          output) and a0 (input amplitude of level 0 dB): the fundamental
#          of each level over its last 20 ns (a single-bin DFT over two whole
#          periods), the gain against the lowest level, and vsw_1db, the
#          output swing (Vpp, differential) where the gain is 1 dB down,
#          interpolated in dB between levels; when no level is 1 dB down it
#          is the top level's swing, a lower bound
# @IM3DFT@ after the two-tone transient with vector vd: im3 (worst product
#          relative to its neighbouring tone, dBc), vout_pp, and vsw_im3,
#          the envelope (Vpp) at which IM3 would reach $im3ref (set im3ref =
#          ... in the template), extrapolated with the 2 dB per dB slope of IM3
proc ::drtia::block::stair {} {
    return {nlev 12 lev0 -6.0 dlev 2.0 tseg 30e-9 twin 20e-9}
}

proc ::drtia::block::body_subs {short} {
    set s [stair]
    set pts {}
    for {set k 0} {$k < [dict get $s nlev]} {incr k} {
        set f [format %.6g [expr {pow(10.0, ([dict get $s lev0] + $k * [dict get $s dlev]) / 20.0)}]]
        set t0 [expr {$k * [dict get $s tseg]}]
        if {$k > 0} { lappend pts [format %.6g $t0] $f }
        lappend pts [format %.6g [expr {$t0 + [dict get $s tseg] - 1e-12}]] $f
        if {$k == 0} { set pts [linsert $pts 0 0 $f] }
    }
    # a point far past the end: ngspice's B-source pwl mis-evaluates past its last point
    lappend pts 1 [lindex $pts end]
    set pwl "pwl(time, [join $pts {, }])"
    set tstop [format %.6g [expr {[dict get $s nlev] * [dict get $s tseg]}]]
    set p1 [string map [list @N@ [dict get $s nlev] @LEV0@ [dict get $s lev0] @DLEV@ [dict get $s dlev] \
        @TSEG@ [dict get $s tseg] @TWIN@ [dict get $s twin]] {linearize vd
let dt = time[1]-time[0]
let lev = vector(@N@)*@DLEV@ + @LEV0@
let bst = vector(@N@)
let k = 0
while k < @N@
  let i0 = floor((k*@TSEG@ + @TSEG@ - @TWIN@)/dt + 0.5)
  let i1 = i0 + floor(@TWIN@/dt + 0.5) - 1
  let seg = vd[i0,i1]
  let ws = 2*pi*1e8*(time[i0,i1] - time[i0])
  let bk = 2*sqrt(mean(seg*cos(ws))^2 + mean(seg*sin(ws))^2)
  let bst[k] = bk
  let k = k + 1
end
let gst = db(bst) - lev
let vsw1db = 2*bst[@N@-1]
let found = 0
let k = 1
while k < @N@
  if found = 0
    if gst[k] < gst[0] - 1
      let x = (gst[0] - 1 - gst[k-1])/(gst[k] - gst[k-1])
      let odb = db(bst[k-1]) + x*(db(bst[k]) - db(bst[k-1]))
      let vsw1db = 2*10^(odb/20)
      let found = 1
    end
  end
  let k = k + 1
end
echo "RESULT vsw_1db @CODE@ $&vsw1db"}]
    set im3 {let vpp = vecmax(vd) - vecmin(vd)
echo "RESULT vout_pp @CODE@ $&vpp"
set vppv = "$&vpp"
linearize vd
let np = length(vd) - 2
let vw = vd[0,np]
let tt = time[0,np] - time[0]
let w1 = 2*pi*95e6*tt
let w2 = 2*pi*105e6*tt
let w3 = 2*pi*85e6*tt
let w4 = 2*pi*115e6*tt
let t1 = db(2*sqrt(mean(vw*cos(w1))^2 + mean(vw*sin(w1))^2))
let t2 = db(2*sqrt(mean(vw*cos(w2))^2 + mean(vw*sin(w2))^2))
let p1 = db(2*sqrt(mean(vw*cos(w3))^2 + mean(vw*sin(w3))^2))
let p2 = db(2*sqrt(mean(vw*cos(w4))^2 + mean(vw*sin(w4))^2))
let i1 = p1 - t1
let i2 = p2 - t2
let im3 = i1
if i2 > i1
  let im3 = i2
end
let vswim3 = $vppv * 10^(($im3ref - im3)/40)
echo "RESULT im3 @CODE@ $&im3"
echo "RESULT vsw_im3 @CODE@ $&vswim3"}
    # step overshoot after a transient with vector vd: the response turned
    # positive, its peak from 5 to 12 ns, and the settled response (the
    # exponential through its means over 12-16 and 20-24 ns) at the peak
    set ovs {meas tran y0 avg vd from=12n to=16n
let vp = vd*y0/abs(y0)
meas tran y1 avg vp from=12n to=16n
meas tran y2 avg vp from=20n to=24n
meas tran pk max vp from=5n to=12n
meas tran tpk max_at vp from=5n to=12n
let lam = ln(y1/y2)/8e-9
let base = y1*exp(-lam*(tpk-14e-9))
let ovs = 100*(pk/base - 1)
echo "RESULT ovs @CODE@ $&ovs"}
    return [list @STAIR@ $pwl @STAIRSTOP@ $tstop @P1DB@ $p1 @IM3DFT@ $im3 @OVS@ $ovs]
}

# ngspice lines setting vector var to the smallest vds - vdsat (magnitudes)
# of the device instances {inst type ...} (ngspice expands no variable
# inside @m[...])
proc ::drtia::block::hr_lines {var devs} {
    set out {}
    set first 1
    foreach {p t} $devs {
        set m "@m.$p.msky130_fd_pr__${t}_01v8"
        set e "abs($m\[vds\]) - abs($m\[vdsat\])"
        if {$first} {
            lappend out "let $var = $e"
            set first 0
        } else {
            lappend out "let hrx = $e" "if hrx < $var" "let $var = hrx" "end"
        }
    }
    return [join $out \n]
}

# --- device figures in every view of the receiver ------------------------------
# The receiver's op and mc benches read MOS currents and headroom by device:
#   @ID(x1.xbias.xn0)@  the device's drain current, a magnitude (the sum of
#                       its fingers' magnitudes where it is drawn in fingers)
#   @RXHR@              hrmin, the smallest vds - vdsat of the chain's tails,
#                       pairs, bleed sources, sinks and followers (rx_hr)
# In view sch a device is the schematic's instance; in the receiver's
# extracted views (c, rc: a flat netlist, its devices X0, X1, ... one per
# finger as drawn) it is every extracted finger with the schematic device's
# model, length, gate, body and drain/source nets (the nets keep their
# schematic names there, '/' written '.', and in view rc a terminal is a node
# NET.tK of its net's R network): the fingers of one device. A device that
# shares all of these with another schematic device, or whose finger count
# differs from the schematic's nf x m, is an error, never a guess.
namespace eval ::drtia::block {
    variable rxhr {x1.xvga.xt1 x1.xvga.xp1a x1.xvga.xp1b x1.xvga.xb1a x1.xvga.xb1b
        x1.xvga.xt2a x1.xvga.xt2b x1.xvga.xn2a x1.xvga.xn2b
        x1.xdrv.xca x1.xdrv.xcb x1.xdrv.xfa x1.xdrv.xfb}
    variable devcache [dict create]
}

# The schematic's MOS devices of drtia_rx: dict path (x1.xbias.xn0) ->
# {type nfet|pfet key K fingers N}, K the connection key (as devkey)
proc ::drtia::block::sch_devs {} {
    set subs [::drtia::lvs::parse [::drtia::netlist::write drtia]]
    set out [dict create]
    foreach d [::lay::sp::flatten $subs drtia_rx] {
        set model [dict get $d model]
        if {![regexp {^sky130_fd_pr__([np]fet)_01v8} $model -> t]} continue
        set pins [dict map {k v} [dict get $d pins] { string map {/ .} $v }]
        set pr [dict get $d params]
        set nf [expr {[dict exists $pr nf] ? int([dict get $pr nf]) : 1}]
        set m [expr {[dict exists $pr m] ? int([dict get $pr m]) : 1}]
        set l [::drtia::lvs::grid [::lay::sp::um [dict get $pr l]]]
        set key [devkey $model [dict get $pins d] [dict get $pins g] [dict get $pins s] [dict get $pins b] $l]
        dict set out [string tolower "x1.[string map {/ .} [dict get $d name]]"] [list type $t key $key fingers [expr {$nf * $m}]]
    }
    return $out
}

proc ::drtia::block::devkey {model d g s b l} {
    return [list $model [lsort [list $d $s]] $g $b $l]
}

# Instances of the devices paths in netlist (view c or rc): dict path ->
# {type insts}
proc ::drtia::block::devmap {view netlist paths} {
    set sch [sch_devs]
    if {$view eq "sch"} {
        set out [dict create]
        foreach p $paths {
            if {![dict exists $sch $p]} { ::drtia::fail "no MOS device $p in the schematic of drtia_rx" }
            dict set out $p [list [dict get $sch $p type] [list $p]]
        }
        return $out
    }
    variable devcache
    set ck "$netlist [file mtime $netlist]"
    if {![dict exists $devcache $ck]} {
        set byk [dict create]
        set nfk [dict create]
        set text [::drtia::readfile $netlist]
        # view rc: a terminal on node NET.tK of its net's R network, whose
        # label node NET is a resistor's end too (a net may itself be named
        # t1: only a suffix whose base is such a node is one)
        set rnodes [dict create]
        foreach {- a b} [regexp -all -inline -line {^R\S*\s+(\S+)\s+(\S+)} $text] { dict set rnodes $a 1; dict set rnodes $b 1 }
        set in 0
        foreach l [split $text \n] {
            if {[regexp -nocase {^\.subckt\s+drtia_rx\s} $l]} { set in 1; continue }
            if {$in && [regexp -nocase {^\.ends} $l]} break
            if {!$in || ![regexp -nocase {^(X\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sky130_fd_pr__[np]fet_01v8\S*)\s(.*)$} $l -> inst d g s b model rest]} continue
            if {![regexp {(?:^|\s)l=(\S+)} $rest -> lv]} continue
            # a merged device (pex merge_fingers) stands for m fingers
            set nfg [expr {[regexp {(?:^|\s)m=([0-9]+)} $rest -> mv] ? $mv : 1}]
            set n [lmap x [list $d $g $s $b] { expr {[regexp {^(.*)\.[nt][0-9]+$} $x -> base] && [dict exists $rnodes $base] ? $base : $x} }]
            set k [devkey $model [lindex $n 0] [lindex $n 1] [lindex $n 2] [lindex $n 3] [::drtia::lvs::grid [::drtia::num::parse $lv]]]
            dict lappend byk $k "x1.[string tolower $inst]"
            dict incr nfk $k $nfg
        }
        dict set devcache $ck,n $nfk
        dict set devcache $ck $byk
    }
    set byk [dict get $devcache $ck]
    set nfk [dict get $devcache $ck,n]
    set out [dict create]
    foreach p $paths {
        if {![dict exists $sch $p]} { ::drtia::fail "no MOS device $p in the schematic of drtia_rx" }
        set k [dict get $sch $p key]
        set same [lmap {q d} $sch { expr {$q ne $p && [dict get $d key] eq $k ? $q : [continue]} }]
        if {[llength $same]} { ::drtia::fail "device $p: its connections and length are those of [join $same {, }] too: not found apart in the extracted view" }
        set insts [expr {[dict exists $byk $k] ? [dict get $byk $k] : {}}]
        set nfx [expr {[dict exists $nfk $k] ? [dict get $nfk $k] : 0}]
        if {$nfx != [dict get $sch $p fingers]} {
            ::drtia::fail "device $p: $nfx extracted fingers with its connections in $netlist, the schematic has [dict get $sch $p fingers]"
        }
        dict set out $p [list [dict get $sch $p type] $insts]
    }
    return $out
}

# The bench text t with its device figures (@ID(path)@, @RXHR@) for view
# and netlist
proc ::drtia::block::dev_subs {t view netlist} {
    variable rxhr
    set ids [lsort -unique [lmap {- p} [regexp -all -inline {@ID\(([^)]+)\)@} $t] {set p}]]
    set hr [string match *@RXHR@* $t]
    if {![llength $ids] && !$hr} { return $t }
    set map [devmap $view $netlist [lsort -unique [concat $ids [expr {$hr ? $rxhr : {}}]]]]
    set subs {}
    foreach p $ids {
        lassign [dict get $map $p] ty insts
        lappend subs "@ID($p)@" "([join [lmap i $insts {string cat "abs(@m.$i.msky130_fd_pr__${ty}_01v8\[id\])"}] { + }])"
    }
    if {$hr} {
        set devs {}
        foreach p $rxhr {
            lassign [dict get $map $p] ty insts
            foreach i $insts { lappend devs $i $ty }
        }
        lappend subs @RXHR@ [hr_lines hrmin $devs]
    }
    return [string map $subs $t]
}

# --- views of the receiver ---------------------------------------------------
# The netlist a block's bench runs on, by view:
#   sch             the assembled schematic (spice/)
#   core-c core-rc  the receiver with the core's extracted view (drtia pex:
#                   C only or R+C) and the VGA, the driver and the shared bias
#                   as schematics: a partly extracted chain, never called
#                   extracted
#   c rc            the receiver's own extraction, build/pex/drtia_rx_VIEW.spice
#                   with the flat subcircuit drtia_rx (drtia layout -block rx,
#                   drtia pex -block rx)
proc ::drtia::block::netlist {b view} {
    switch -- $view {
        sch { return [::drtia::netlist::write drtia] }
        core-c - core-rc {
            if {$b ne "rx"} { ::drtia::usage_error "view $view is the receiver chain with the core's extracted view: block rx only" }
            set v [string range $view 5 end]
            set p [::drtia::pex::path $v]
            if {![file exists $p]} { ::drtia::fail "no extracted core netlist $p (run drtia layout and drtia pex first)" }
            return [::drtia::pex::bench_netlist $v $p]
        }
        c - rc {
            if {$b ne "rx"} { ::drtia::usage_error "block $b runs on its schematic (views c and rc are the core's and, once laid out, the receiver's)" }
            set p [file join [::drtia::build_dir pex] drtia_rx_$view.spice]
            if {![file exists $p]} {
                ::drtia::fail "no extracted receiver netlist $p (run drtia layout -block rx and drtia pex -block rx first; -view core-rc runs the chain with the core's R+C view)"
            }
            return $p
        }
    }
    ::drtia::usage_error "view '$view' is not sch, c, rc, core-c or core-rc"
}

# What a view of a block is, in words (printed beside its numbers).
proc ::drtia::block::view_text {b view} {
    switch -- $view {
        sch     { return "schematic" }
        core-c  { return "core extracted C only, VGA/driver/bias schematic (partly extracted)" }
        core-rc { return "core extracted R+C, VGA/driver/bias schematic (partly extracted)" }
        c       { return "[expr {$b eq "core" ? "core" : "receiver"}] extracted, C only" }
        rc      { return "[expr {$b eq "core" ? "core" : "receiver"}] extracted, R+C" }
    }
    return $view
}
