# drtia sim BENCH: one bench at one PVT point, all requested codes in one
# ngspice process; prints a table and writes the results file.
namespace eval ::drtia::sim {}

# Common bench options (also used by check and mc).
proc ::drtia::sim::opts {} {
    return {
        {-block  {enum {core vga driver rx}} core "block: core (TIA), vga, driver (50 Ohm) or rx (the chain; codes CORE:VGA)"}
        {-code   str                  all   "code(s): all, a code of the block, or a comma list (core: thermometer B4..B1; vga: G6..G1; rx: CORE:VGA pairs of the AGC)"}
        {-corner corner               tt    "process corner: tt ss ff sf fs, ll hh hl lh, or MOS-RC such as ss-hh"}
        {-vdd    {num 1.5 2.0 V}      1.8   "supply voltage"}
        {-temp   {num -55 150 C}      27    "temperature (C)"}
        {-view   {enum {sch c rc core-c core-rc}} sch "schematic, extracted C only (c) or R+C (rc); rx: core-c, core-rc (the core's extracted view in the chain)"}
        {-cpd    {sweep 1e-15 20e-12 F} 0.45p "photodiode capacitance, or a sweep LO:HI:STEP or A,B,.. (a table and plot against Cpd)"}
        {-cpad   {num 0 20e-12 F}     0     "pad and ESD capacitance of each input pin to ground (bench capacitors)"}
        {-idc    {sweep 0 5e-3 A}     0     "average (DC) photocurrent, or a sweep LO:HI:STEP (with -code agc: the AGC's code for each)"}
        {-cload  {num 0 10e-12 F}     100f  "load capacitance on each output"}
        {-bias   {enum {cg ideal}}    cg    "bias reference: constant-gm cell (cg) or an ideal 50 uA source"}
        {-short  flag                 ""    "coarser sweeps and shorter transients (CI form)"}
        {-seed   {int 1 2147483646}   ""    "ngspice .option seed (mismatch sections such as ss_mm draw from it)"}
        {-tag    name                 ""    "suffix of the run and results file names (letters, digits, _ . + -; no path separator)"}
        {-j      {int 1 64}           2     "parallel ngspice processes of a sweep"}
    }
}

# Bench options dict from parsed command options.
proc ::drtia::sim::bench_opts {o} {
    return [dict create corner [dict get $o -corner] vdd [dict get $o -vdd] temp [dict get $o -temp] \
        view [dict get $o -view] cpd [lindex [dict get $o -cpd] 0] cload [dict get $o -cload] \
        cpad [dict get $o -cpad] idc [lindex [dict get $o -idc] 0] \
        bias [dict get $o -bias] short [dict get $o -short] seed [dict get $o -seed] tag [dict get $o -tag] \
        block [expr {[dict exists $o -block] ? [dict get $o -block] : "core"}]]
}

# Usage error unless -view and -bias fit the block: the core has sch, c, rc;
# the receiver sch, core-c, core-rc (and c, rc once it is laid out); the
# VGA and the driver their schematic. -bias ideal is the core's.
proc ::drtia::sim::check_view {cmd o} {
    set blk [expr {[dict exists $o -block] ? [dict get $o -block] : "core"}]
    set v [dict get $o -view]
    if {$blk ne "core" && [dict get $o -bias] ne "cg"} {
        ::drtia::usage_error "$cmd: -bias applies to the core; block $blk runs on the shared bias drtia_rx_bias"
    }
    if {$v ni [::drtia::block::views $blk]} {
        if {$blk eq "core"} { ::drtia::usage_error "$cmd: view $v is the receiver chain with the core's extracted view (-block rx)" }
        ::drtia::usage_error "$cmd: block $blk runs on its schematic (-view sch)"
    }
}

proc ::drtia::sim::run {o} {
    set blk [dict get $o -block]
    set bench [::drtia::block::bench $blk [lindex [dict get $o args] 0]]
    check_view sim $o
    if {([dict get $o -cpad] != 0 || [lindex [dict get $o -idc] end] != 0) && ![::drtia::bench::takes_input $bench]} {
        ::drtia::usage_error "sim: bench $bench has no input network line (@INPUT@): -cpad and -idc do not apply to it"
    }
    if {[llength [dict get $o -cpd]] > 1 || [llength [dict get $o -idc]] > 1 || [dict get $o -code] eq "agc"} {
        return [::drtia::sweep::sim $o]
    }
    set codes [::drtia::block::parse_codes $blk [dict get $o -code]]
    ::drtia::need_tool ngspice
    ::drtia::pdk
    set bo [dict merge [::drtia::bench::defaults] [bench_opts $o]]
    ::drtia::build_dir sim
    set t0 [clock milliseconds]
    ::drtia::note "drtia sim $bench: [llength $codes] code(s) in one ngspice run, [::drtia::bench::runid $bench $bo $codes]"
    lassign [::drtia::bench::run $bench $bo $codes] rows path
    puts "drtia sim $bench  corner [dict get $bo corner]  VDD [dict get $bo vdd] V  T [dict get $bo temp] C  view [dict get $bo view] ([::drtia::block::view_text $blk [dict get $bo view]])  Cpd [::drtia::num::eng [dict get $bo cpd] F][extras $bo]"
    puts -nonewline [::drtia::results::table $rows]
    set id [::drtia::bench::runid $bench $bo $codes]
    puts "results: $path  ([expr {([clock milliseconds] - $t0) / 1000.0}] s)"
    if {$bench eq "ac"} {
        set png [::drtia::plot::ac [file join [::drtia::build_dir sim] $id] $codes "Zt, [dict get $bo corner] [dict get $bo vdd] V [dict get $bo temp] C"]
        if {$png ne ""} { puts "plot: $png" }
    }
    return 0
}

# The pad capacitance and DC photocurrent of a run, when set, for its title.
proc ::drtia::sim::extras {bo} {
    set s ""
    if {[dict get $bo cpad] != 0} { append s "  Cpad [::drtia::num::eng [dict get $bo cpad] F] per pin" }
    if {[dict get $bo idc] != 0} { append s "  Idc [::drtia::num::eng [dict get $bo idc] A]" }
    return $s
}

::drtia::cli::command sim "run one bench of a block for its codes (core: ac noise im3 step psrr cmfb op mc pulse; vga: op ac noise lin; driver: op sp lin; rx: op ac noise lin pulse dc mc); -cpd or -idc LO:HI:STEP sweeps" \
    [::drtia::sim::opts] ::drtia::sim::run [list [list bench [::drtia::block::all_benches]]]
