# drtia

A programmable, fully differential shunt-shunt feedback transimpedance
amplifier (TIA) for an IF-over-fibre optical receiver on SKY130, designed,
simulated, laid out and signed off from plain Tcl. A PIN photodiode of about
0.45 pF, an IF near 100 MHz, a 1.8 V supply that works down to 1.62 V;
transimpedance 60 to 76 dBOhm in 4 dB steps set by a 4-bit thermometer code.

The circuit is hand-written SPICE under `spice/` (SKY130 `nfet_01v8`,
`pfet_01v8`, `res_high_po`; no ideal element in the core): three cascaded
PMOS differential pairs, each with its own common-mode feedback, feedback
arrays of unit `res_high_po` segments switched by the code, and load arrays
of the first two pairs that track the code so Q and bandwidth hold. `drtia`
is a tclsh program that writes the ngspice decks, runs every gain code of a
bench in one ngspice process, holds the results against the specification
table `spec/spec.md`, and drives Magic, Netgen and KLayout for the layout.

## Set-up on a fresh machine

The EDA tools (ngspice, Magic, Netgen, KLayout, OpenVAF, xschem, OpenROAD) and the
SKY130 kit at `$PDK_ROOT` come with the machine image. The project installs
the Debian packages it uses (`tcllib`, `gnuplot-nox`, `patch`, `git`) itself.

Main job (installs what is missing, then the hand analysis and the spec check):

    make setup && ./drtia hand -cpd 0.45p -zt 60:76:4 && ./drtia check

Tests (every suite: unit tests, the short spec check on the schematic and
on the extracted layout, the 40-sample Monte Carlo,
the layout flow and the views, tests/rx.test for the receiver chain, and
tests/sweep.test and tests/evm.test for the Cpd sweep and the 64-QAM EVM,
and tests/verdict.test, which damages the inputs of each verdict (the spec
tables, the not-yet-met list, the sign-off summaries, the Makefile's
targets, the worst values) and requires it to fail, and last
tests/faults.test, the planted faults; ends with `N passed, N failed`):

    make setup && make test

### Planted faults

A planted fault is a file under `tests/faults/`, never part of drtia: a
unified diff against the sources (`NAME.patch`: spice/, layout/, lib/,
benches/) or a Magic Tcl edit script for a built layout (`NAME.tcl`). Its
first lines say that it is a deliberate test bug, what it breaks, the
drtia command that must catch it (`# Check:`) and what of that command's
output must fail (`# Caught:` a row, a Monte Carlo row, an LVS part, a DRC
rule, a layout check, an EVM verdict). `tests/harness.tcl` copies the
project's tracked files to `build/faults/NAME/`, copies the block's built
layout there when the header asks for it (the project's own
`build/layout*`, built once), applies the fault, runs the check in the
copy and counts the fault as caught only when the check fails on that
item while the same check passes on an unpatched copy
(`build/faults/ref-N/`). Some faults must be caught by LVS alone
(`# Clean: drc`: DRC and the layout check still pass on the faulted
copy): a MOS finger and a resistor unit just past and just under the
kit's 1 % tolerance, and two ports swapped on a `.subckt` line, on the
core and on the receiver top.

    make faults                                # every fault, DRTIA_JOBS ngspice processes
    tclsh tests/harness.tcl -list              # the faults, their checks
    tclsh tests/harness.tcl sw_short unit      # some of them

CI runs the whole fixed list (tests/faults.test, after every other suite).

`tests/all.tcl` prints each suite's wall time and the list of what is not
yet met (`spec/unmet.md`). A test whose tool or `$PDK_ROOT` is missing
fails and names it; nothing is skipped. No test judges by wall time: a
wait is bounded by a count of polls, the OpenROAD route by the detailed
router's iterations; times are printed, and `make bench` measures speed. `make bench` prints, side by side
in one run, all codes in one ngspice process against one per code, the
short check at `-j 1` and `-j N`, and 40 Monte Carlo samples on N workers
against the serial estimate.

## Commands

    drtia help | drtia COMMAND -help      (drtia alone: the usage on stderr, exit 2)
    drtia hand -cpd 0.45p -zt 60:76:4 [-q 0.707] [-bw 300meg] [-cin 50f] [-temp 27] [-vn 1.5n] [-format csv]
    drtia sim ac|noise|im3|step|psrr|cmfb|op|pulse [-code all|CODE[,CODE]] [-corner K] [-vdd V] [-temp T]
              [-view sch|c|rc] [-cpd 0.45p|LO:HI:STEP] [-cpad 0] [-idc 0|LO:HI:STEP] [-cload 100f] [-bias cg|ideal] [-short] [-j N]
    drtia sim BENCH -block vga|driver|rx [-code all|CODE[,CODE]|agc] [-corner K] [-vdd V] [-temp T] [-short]
              [-view sch|core-c|core-rc] [-cpd 0.45p|LO:HI:STEP] [-cpad 0] [-idc 0|LO:HI:STEP] [-j N]
    drtia check [-block core|vga|driver|rx] [-points typ,slow,fast|all|POINT,...] [-rows all|id,...]
                [-view sch|c|rc|core-c|core-rc] [-cpd 0.45p|LO:HI:STEP] [-cpad 0] [-idc 0] [-short] [-j N] [-doc]
    drtia evm [-points typ,slow,fast] [-levels 0:20:2] [-view sch|core-c|core-rc|c|rc] [-cpd 0.45p] [-cpad 0]
              [-dc] [-symbols 1] [-seed 1] [-method both|a|b] [-short] [-doc] [-j N]
    drtia unmet [-write]
    drtia mc [-block core|rx] -n 40 -seed 7 -vdd 1.62 [-corner ss] [-temp T] [-j N] [-view sch|c|rc] [-resume] [-sample K] [-short]
    drtia layout | layoutcheck | drc | lvs | pex   (-block core|rx)
    drtia views [-block core|rx|all] [-short] [-j N]
    drtia benchmark [-check] [-mc] [-j N]

Numbers take one SPICE scale suffix, in either case (`0.45p`, `100meg`, `6m`),
and nothing after it: `0.45pF` or `0.45pp`, which ngspice would read as
`0.45p`, is refused with one line (exit 2). The specification tables are
read the same way: a limit, bench, measure, code or point that is not one
of the block's, or a second row of one id, fails with one line naming the
file, line and cell.
A sweep is `LO:HI:STEP` (HI included when it falls on the grid) or a comma
list (`0.3p,0.45p,0.6p`); its results and summary files are named by every
swept value, so two sweeps that share an end never share a file. `-tag`
takes letters, digits and `_ . + -` only (no path separator, no `..`).
Codes are thermometer codes B4B3B2B1: `0000` (60 dBOhm), `0001`, `0011`,
`0111`, `1111` (76 dBOhm). Corners: `tt ss ff sf fs`, the kit's R/C corners
`ll hh hl lh`, or a FET corner combined with an R/C corner such as `ss-hh`
(written from the kit's own parameter files; the kit has no such section).
The check's PVT points: `typ` (tt, 1.8 V, 27 C), `slow` (ss-hh, 1.62 V,
125 C), `fast` (ff-ll, 1.98 V, -40 C), and for information `cold` (ss-hh,
1.62 V, -40 C) and `hot` (ff-ll, 1.98 V, 125 C). `-points all` is the
sign-off matrix defined in `lib/drtia/corner.tcl` (5 MOS corners x nominal,
hh, ll resistors x 1.62/1.8/1.98 V x -40/27/125 C, 135 points, each named
like `ss-hh_1.62V_-40C`); the check prints and writes the worst point of
each row: its worst verdict over all points and codes (FAIL, then STALE,
UNMET, PASS; within one verdict the least margin; a row not measured at a
point is FAIL there). `make signoff` runs it on the schematic and on the
extracted views, and the phase-2 blocks (`-block vga`, `driver`, `rx`) over
the same matrix, and rewrites the measured table of the not-yet-met list
`spec/unmet.md` from those runs (`drtia unmet -write`). A check that ends
with failing rows lets the sign-off go on (its rows go to the list); a check
that crashes stops it, and the target fails while the list holds a row.
`drtia unmet -write` writes nothing and fails with one line when a run of
any block and view is missing, did not finish (a check marks its run as
started until its summary is written), or holds a line that does not parse
or a row not measured; the list's header names each run's summary file and
date. `drtia check` reports a failure on the list as UNMET only while every
failing code is a listed one and no value is worse than the listed one by
more than half its last printed digit (0.005 dB; half a unit of the third
significant digit otherwise); a worse value or another failing code is
FAIL, "regressed", and a listed row that passes is STALE (a failure). A
row listed at a matrix point is the same row at the named point with its
corner, supply and temperature (`slow` is `ss-hh_1.62V_125C`). A list that
does not parse (a missing section or header, a cell that is not its kind)
fails `drtia unmet`, `drtia check` and CI.

## Phase 2: the receiver chain

`spice/rx.spice` is the receiver `drtia_rx`: the core, a post-TIA VGA
(`spice/vga.spice`), a 50 Ohm driver (`spice/driver.spice`) and one shared
bias (`spice/rx_bias.spice`, which contains the core's own reference
`drtia_bias` and mirrors every block's current from it), and a DC
photocurrent cancellation (`spice/dcc.spice`) that takes the photodiode's
average current out at the inputs. Ports: the
photodiode pins INP/INM, the 50 Ohm outputs OUTP/OUTM (AC-couple them into
50 Ohm each), the core's code B1..B4, the VGA's code G1..G6 and the supply.
The level plan, the topologies and every limit's reason are in
`docs/hand-analysis-rx.md`.

- VGA: a switched res_high_po ladder (0 to -24 dB in 4 dB taps) ahead of a
  fixed amplifier of about 24 dB, AC-coupled inside; 6-bit thermometer code
  G6..G1, `000000` = 0 dB to `111111` = 24 dB.
- Driver: a differential NMOS source follower per side (its body tied to
  its source: an isolated p-well in deep n-well), AC-coupled from the VGA,
  with a 17 Ohm back-termination (14.5 Ohm of res_high_po and about 4 Ohm
  of contacts and wiring as laid out): 50 Ohm per side, 100 Ohm
  differential.
- DC cancellation `drtia_dcc`: an NMOS sink at INP and a PMOS source at
  INM, set by two slow integrators (the core's differential DC output; the
  inputs' common mode against the outputs'), so the photodiode's average
  current (up to 425 uA at the strongest signal) stays off the core's
  feedback resistors and the photodiode out of forward bias (sec. 8).
- Chain codes are the AGC's pairs CORE:VGA, core first: `0000:000000`,
  `0001:000000`, ... `1111:000000`, `1111:000001`, ... `1111:111111` (40 dB
  in 4 dB steps).

`-block core|vga|driver|rx` (default core) on `drtia sim` and `drtia check`
selects the block's benches (`benches/<block>_<bench>.spice`; vga: op ac
noise lin; driver: op sp lin; rx: op ac noise lin pulse dc, and mc for
`drtia mc -block rx`) and its table
(`spec/spec_vga.md`, `spec/spec_driver.md`, `spec/spec_rx.md`, in the core
table's format, read by the same check). Every code of a block runs in one
ngspice process; the run id leads with the block. `drtia check -block rx
-short` holds every phase-2 row at typ, slow and fast, and `-points all`
over the sign-off matrix (`make signoff`; on 2 cores rx takes about 63 min,
vga 47 min, driver 6 min); the planted faults of the phase-2 blocks
(tests/faults/: vga_segment, driver_device, bias_mirror, dcc_sink, each
caught by its row, and driver_dc_coupled, the driver's input coupling
bypassed, which the chain's Monte Carlo catches on the output offset). `drtia mc -block rx` is the chain's Monte
Carlo (bench `benches/rx_mc.spice`, every AGC pair in one ngspice process
per sample, as `drtia mc`): each sample is judged on the rows of
`spec/spec_rx.md` with mc among their points (the steps, the gain, the
output offset with the core's 20 mV and every block's mismatch, and the
shared bias's mirrors) and prints the VGA's, the core's and the pins'
offsets and common modes. CI runs 40 samples at 1.62 V, SS (`-short`,
about 2 minutes on 2 cores); `make mc` runs them beside the core's. The
VGA and the driver run on their schematics with
the shared bias (`-bias ideal` is the core's); the VGA and driver benches
hold the VGA's input at the core's typical output common mode, the chain's
benches the real interface. The chain's views: `sch`; `core-c` and
`core-rc`, the chain with the core's extracted view (`drtia pex`) and the
VGA, driver, bias and DC cancellation as schematics (partly extracted,
never reported as extracted); `c` and `rc`, the receiver's own extraction
`build/pex/drtia_rx_VIEW.spice`, which fails naming issue 13 until the
receiver is laid out.

The receiver as a user sees it (issue 14; results in `docs/receiver.md`):

- `pulse` (core and rx): a 20 mV step, its overshoot `ovs` (rows `ovs`,
  `rx_ovs`, reported).
- `-cpad F`: the pad and ESD capacitance of each input pin to ground, bench
  capacitors until issue 13 draws them (150 fF assumed, sec. 9); `-idc A`:
  the photodiode's average current, a bench source beside the signal's.
- `-cpd LO:HI:STEP` on `drtia sim` prints each figure against Cpd (a
  column per code) and plots it; on `drtia check` it holds the whole table
  at every Cpd and point, prints a verdict per Cpd, bandwidth, peaking,
  noise at 100 MHz and overshoot per code against Cpd, and the range over
  which the table holds (exit 1 unless it holds over the whole swept range;
  `-doc` writes the plot to `docs/img/cpd_BLOCK.png`).
- `-idc LO:HI:STEP -code agc` on `drtia sim -block rx|core` runs each DC
  photocurrent at the code pair the AGC picks for it (levels.tcl: 425 uA at
  the strongest signal, 2 dB of optical power per pair). The `dc` bench
  holds each pair with its largest average current (rows `rx_dc_*`).
- `drtia evm`: 64-QAM OFDM (52 subcarriers, 312.5 kHz apart, at the 100 MHz
  IF) at levels across the 20 dB optical range (`-levels`, dB of optical
  power under the strongest), each at the AGC's pair; `-dc` adds each
  level's average photocurrent. Method (a) estimates the EVM from the
  chain's AC response, noise and two-tone IM3 over the channel; method (b)
  runs the OFDM waveform (one sine source per subcarrier, the chain's input
  noise as a white source) through the chain in ngspice and demodulates it
  by FFT in Tcl (tcllib math::fourier). It prints EVM in % and dB per level,
  the worst, the plot (`-doc`: `docs/img/evm.png`) and two verdicts: the
  methods agree within 1 % EVM, and the worst is under the 3 % goal (aim
  2 %); exit 1 when either fails. A run reuses the ngspice results of an
  earlier run with the same deck and netlist (the build folder's own path
  left out of the key: a copied build folder keeps its runs); the faults
  evm_window and evm_tilt (tests/faults/) fail each verdict.

    ./drtia check -block vga -short && ./drtia check -block driver -short && ./drtia check -block rx -short
    ./drtia sim ac -block rx -code 1111:111111
    make check-rx
    ./drtia check -cpd 0.2p:1p:0.1p -cpad 150f -short
    ./drtia sim dc -block rx -corner ss-hh -vdd 1.62 -temp 125
    ./drtia sim ac -block rx -idc 0:425u:25u -code agc
    ./drtia evm -dc -short
    ./drtia evm -view core-rc -levels 0,10,20 -dc -short
    make evm && make cpd

Bad input (unknown command or option, missing value, malformed number,
a code that is not a thermometer code) gives one line on stderr and exit
status 2. A missing tool or `$PDK_ROOT` is named; a failed simulation or a
figure that could not be measured is an error (exit 1), never a pass.

`drtia layout` builds the layout, prints the block's area and the routing
wire (metal3/metal4) of each signal net, and writes the picture
`docs/img/layout.png` (the block at its own aspect ratio, a scale bar, the
main structures named). The floorplan (`layout/floorplan.tcl`) stacks the
three stages up a centre column, each tail right below its pair with its
drain strapped to the pair's sources in metal2 (stage 1 through its source
resistors; no router, no vias: that wiring degenerates the pairs and adds
noise), and folds the unit arrays into rows in a column beside it (RL1 in
2 rows, RL2 in 4, RF in 1, each row with a dummy unit at both ends; the
schematic holds two dummies a row), each switch row next to its array. The block's ports are pins at its edge on the
OpenROAD sky130 routing grid: INP/OUTM on the left edge and INM/OUTP on the
right (metal3, mirror images), IBIAS and B1..B4 on the bottom edge
(metal4); VSS and VDD are metal4 straps 1.6 um wide down both side edges
(VSS the lower half, VDD the upper), metal5 is left free over the block
for a power grid. Each pin carries DIRECTION and USE into the LEF (Magic
`port class` / `port use`) and a pin shape in the GDS. `tests/lef.test`
places the LEF in a small OpenROAD design, routes every signal pin to a
top-level pin on the far die edge, connects the straps to a metal5 grid
(pdngen) and passes with no detailed-routing violation.

`drtia drc` runs Magic's full deck, Magic's antenna check (the kit's
`check_antenna.py` recipe) and KLayout's `sky130A_mr.drc` with `feol beol
offgrid floating_met` (`thr=2`); a deck whose log or report shows it did
not run to its end is a failure. `drtia lvs` is Netgen with the kit setup
(only a clean unique match passes) and, apart from it, a unit-by-unit
comparison before any merging: every res_high_po unit's width and length
on the 5 nm grid, the units of every series string and the strings between
each pair of nets, every MOS finger's W and L and their count per
connection. `drtia layoutcheck` checks what extraction cannot see: the
guard ring closed, and contacted along its whole length (no stretch over
15 um, from LU.2) on the extraction's supply node; dummies at both ends of
every pair and array row; the two halves of every pair, load, array and switch
row mirror images about the axis; the routes of the differential nets
(INP/INM, OUTP/OUTM, a_p/a_m, b_p/b_m, listed once in `layout/check.tcl`,
and the feedback and load array nets) mirror images on every layer, the
metal3/metal4 routing included, exactly (0 internal units) outside the
common-centroid pairs; the extracted C (C only) of those four pairs within
5 %. The router (`layout/route.tcl`) draws each pair as a mirror pair. In a
common-centroid pair the units of P and M interleave, so both nets cross
the axis there, each on its own metal4 collector that is its own mirror
image (the two of equal length), and everything leaving a collector is
drawn for P at x and for M at -x with its metal3 over both collectors'
slots: inside the pair's box the two nets together are their own mirror
image on every layer but via3, where the one via by which each exit lands
on its own collector pairs with the other's at the mirrored x.
The planted layout faults of the core (tests/faults/*.tcl with `Layout:
core`, and translate.patch, a generator fault) are each caught by the
check named for it (`track`: one metal4 track of OUTP moved 0.05 um,
which LVS passes).

`drtia lvs` compares, besides Netgen's verdict and the units: the port
order. The layout numbers its pins by its own port list
(`::lay::fp::port_order` in layout/floorplan.tcl, plan_rx.tcl), which
does not read the schematic; the extracted subcircuit lists them so, and
every `.subckt` line of the schematic that the layout also defines must
list its ports in the same order (Netgen matches pins by name, while a
parent's instance, the symbol, the LEF and the Verilog-A model connect by
position). It prints the top cell's device and net counts (and each
subcell's).

The same commands take `-block rx` for the receiver top `drtia_rx`
(build/layout_rx/, issue 13): the same floorplan, router and block-edge
code, its floorplan as data in `layout/plan_rx.tcl` (rows of devices named
from the flattened schematic; a device in no row, or a row device the
schematic lacks, stops the build). The core is laid out first by its own
floorplan and placed whole as a subcell, its pins brought out to the
router, its area kept clear of the top's routing (router keep-outs, as
around the MiM caps). `layout/devices.tcl` adds the kinds the receiver
needs: MiM capacitors, the kit's junction diodes (the ESD clamps of INP,
INM, OUTP, OUTM, in `spice/rx.spice`) and NMOS in isolated p-wells (the
driver's followers and the VGA's stage-1 loads, body on source). A pair
whose devices have an odd number of fingers (the VGA's stage 1, three a
side) is drawn ABBdAAB: a dummy of a unit's size in the middle keeps both
centroids on the axis. Nets that reach only small gates over
long wires (the VGA code inputs, drtia_dcc's icm and ocm) carry an NMOS
gate load each for the antenna rule: Magic's sky130 antenna check does not
count diodes, and it counts a gate load only where it joins the small gate
below the metal checked (the VGA's loads stand beside the decoder gates,
their gate bars joined on metal2). Nets whose wiring sits in series with a
low impedance are named by the plan (`wide`: the driver's output path
OUTP/OUTM and its follower sources fa/fb, in series with the 17 Ohm
back-termination and the 50 Ohm loads; the VGA's stage-2 sources
t2a/t2b, in series with its 102 Ohm degeneration) and drawn wide once
everything is routed (`route.tcl` widen: every riser grows into the free
columns beside it into metal3 straps up to 3 um wide, a riser on a device
bar along the whole bar, a riser between rows into up to three such
straps; every metal4 track into the free slots beside it, up to four;
via arrays wherever the net's metal3 meets its metal4 or its bars: the
wide-metal spacing rules never apply), and the outputs' pins stand on
the top edge right above the back-termination. `drtia layoutcheck -block rx` holds the VGA pairs
(common centroid, dummies), the ESD diodes of each pad pin (to each rail on
the outputs, to VSS on the inputs: spice/rx.spice says why), the
followers' and the VGA loads' isolated wells and the C balance of INP/INM, cop/com, vop/vom,
OUTP/OUTM; the planted faults with `Layout: rx` (tests/faults/) put a VGA
switch mis-sized, the driver output opened, a spacing cut in the driver,
an ESD diode missing, a VGA load's deep n-well erased, and the LVS-alone
damages into copies of the top. `drtia pex -block rx` writes `build/pex/drtia_rx_c.spice`
and `_rc.spice`, which `drtia check -block rx -view rc` runs, and `drtia
margins -block rx` puts them beside the schematic in `docs/margins-rx.md`.
In the receiver's R+C netlist each device's fingers are one instance
(`m` = their count) wherever each finger's terminal is a leaf of its
net's R network (its contacts): the leaves stay, all on the merged
device's node, and so does every capacitor (`lib/drtia/pex.tcl`
merge_fingers; 1059 MOS fingers become 280 devices, the followers keep
theirs: their bodies sit on the isolated p-well's resistance). It is exact
while the points where the leaves join the network are at one voltage;
measured against every finger on its own at typ, 1111:011111: Zt within
0.01 dB, S22 within 0.08 dB, in a third of the ngspice time. On both extracted
views the op bench finds each schematic device's fingers by model, length
and nets (`lib/drtia/block.tcl` devmap), so rx_idd, rx_vos20, rx_hr,
rx_ib_* and rx_vocm are measured there too. `tests/rxlayout.test` holds the
receiver's table on its R+C view at typ, slow and fast (every row but the
three at slow that `spec/unmet.md` names, phase2-layout; its report row
rx_ovs, a transient of its own, aside) and shows its R at 1 mOhm
reproducing the C-only view.
`views/drtia_rx.lef` places and routes in OpenROAD (`tests/rxlayout.test`).

`drtia mc` runs process mismatch on the kit's `ss_mm` section (the `ss`
FET corner with `MC_MM_SWITCH=1`; `-corner` picks another `_mm` section,
including a combined one such as `ss-hh_mm` that drtia writes from the kit's
files). Each sample is its own ngspice process that parses the model library
again with `.option seed=` derived from `-seed` and the sample index, and runs
every gain code. Samples run on `-j` workers (default: all cores) with a
progress line; each is written as it finishes, so `-resume` completes an
interrupted run (it runs again the samples that are missing and those that
crashed or were killed) and the same seed gives the same numbers. Killing
the `drtia mc` parent (SIGINT or SIGKILL) stops its children and their
ngspice within a second: every drtia child watches its parent. The summary gives
the yield with its one-sided 95 % Clopper-Pearson lower bound, mean, sigma
and worst of each judged figure, histograms (PNG) and the worst sample's
replay command (`drtia mc -sample K -seed 7`). `make mc500` runs 500.
`-block rx` runs the receiver chain instead (phase 2, below).

`drtia pex` extracts the layout (Magic, flat) into two views: `c`
(`build/pex/drtia_core_c.spice`: devices and the coupling and ground
capacitance of the wiring) and `rc` (`build/pex/drtia_core_rc.spice`: the
same devices, the wiring resistance of every net but VDD and VSS from
Magic's extresist, and each capacitor of the C-only extraction once, split
over the nodes of each net's R network by Magic's node capacitance; see
`lib/drtia/pex.tcl`). It prints the R count, the wiring R of each net and
the total C of both (equal). `tests/rc.test` sets every R to 1 mOhm and
shows the ac bench reproduces the `c` view. Every Magic run starts under
`setarch -R` (address-space randomisation off): Magic's extraction orders
nodes by their addresses, and with randomisation two extractions of one
layout were different netlists (the receiver's R+C: zt 0.02 dB and ein100
0.2 % apart at slow); without it they are the same file in any folder
(`tests/layout.test`, layout-pex-repeat), so a listed R+C figure can be
held to its printed digit.

`drtia views` (`-block all`, the default) writes the views of the core and
then of the receiver. `-block core` runs the checks (schematic and both extracted views), the 40-sample Monte
Carlo and the typ benches, then writes `views/drtia_core.sym` (xschem),
`views/drtia_core.lef` (Magic; then placed and routed in OpenROAD as in
`tests/lef.test`), `views/drtia_core.va` (Verilog-A fitted to the
results, compiled by OpenVAF into `build/views/`), `docs/datasheet.md`,
`docs/margins.md` and the plots in `docs/img/`. `-block rx` runs the
phase-2 checks (`-block vga|driver|rx`; the chain on `sch` and on
`core-rc`, and on the receiver's own `rc` once `build/pex/drtia_rx_rc.spice`
exists), the chain's Monte Carlo once `drtia mc` takes `-block rx`, the
chain's Cpd sweep with 150 fF of pads (`-cpd 0.2p:1p:0.1p -cpad 150f
-short`), the DC photocurrent at the AGC's pairs (`drtia sim ac|op -block
rx -idc 0:425u:25u -code agc`) and `drtia evm -dc`, then writes
`views/drtia_rx.sym`, `views/drtia_rx.va` (per AGC pair: Zt to the loads
with a second-order low-pass and the coupling's high-pass, input noise,
tanh compression from the IM3, output impedance from S22; run through the
chain's own benches and held to the transistor level, `tests/views.test`),
`docs/datasheet-rx.md` (pins, the AGC's pairs, the three phase-2 tables
with their core-rc and extracted columns, Monte Carlo, Cpd, DC
photocurrent, EVM against input level, the comparison with the article,
the model; every number from a results file it lists) and the plots
`docs/img/rx_*.png`. The receiver's LEF is `views/drtia_rx.lef` and its
picture `docs/img/layout_rx.png` (`drtia layout -block rx`).

Every run writes its measurements to `build/results/RUNID.tsv`, one row per
figure and code with every condition that changes the numbers (bench,
corner, vdd, temp, view, cpd, cload, bias, short, seed, tag). The run id
names the bench, the codes and all those conditions, so two runs started
together in one checkout never share a run folder, deck, log or results
file (ngspice runs in a folder of its own process, renamed when it ends).
Everything generated (decks, logs, GDS, extraction, plots in progress)
stays under the git-ignored `build/`.

Long commands (`check`, `views`, `mc`, `benchmark`) print
progress on stderr as it happens: each code as ngspice measures it, each
bench as it ends, with the elapsed time and an ETA from the times of
earlier runs (`build/timing.tsv`). Each ngspice runs one thread
(`set num_threads=1`): this build starts one OpenMP thread per CPU, and
parallel processes then fight for the cores.

## Layout of the repository

    drtia            tclsh entry point
    lib/drtia/       the Tcl package: cli, num, code, corner, netlist, bench, block, sim,
                     spec, check, hand, layout, drc, lvs, pex, levels (the
                     receiver's level plan), sweep (-cpd/-idc sweeps), evm, views,
                     vamodel and rxmodel (the core's and the chain's Verilog-A
                     models), datasheet, ...
    spice/           the circuit: arrays, stages, core, constant-gm bias; VGA, driver,
                     shared bias, DC cancellation and the receiver drtia_rx (phase 2)
    benches/         ngspice bench templates, one per bench (vga_*, driver_*, rx_*: phase 2)
    spec/spec.md     the core's specification table; spec_vga.md, spec_driver.md, spec_rx.md
                     the phase-2 tables, read by the same check
    spec/unmet.md   the one list of what is not yet met
    layout/          Magic Tcl generators and the layout check
    views/           symbols, the core's LEF, Verilog-A models of the core and the chain
                     (written by drtia views)
    docs/            hand analysis (core; hand-analysis-rx.md: the receiver), design report,
                     generated datasheets (datasheet.md: the core; datasheet-rx.md: the
                     receiver) and margins; receiver.md: Cpd sweep, DC photocurrent and
                     EVM results
    tests/           tcltest suites; tests/cases (written here), tests/fixtures (taken from elsewhere),
                     tests/faults (the planted faults), tests/harness.tcl (plants and judges them)

## Packages

Debian: `tcllib` (tcltest, and math::fourier for drtia evm's FFT), `gnuplot-nox`,
`patch` and `git` (the fault harness: git ls-files for the copy, patch -p1
for a fault) (installed by `make setup`). Everything else
is on the machine image.
