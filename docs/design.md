# drtia_core design report

What was built, how it is sized, and where its margins are thin. The
numbers of the specification table (typ, the two extremes, the extracted
view and the Monte Carlo) are in `docs/datasheet.md` and, as margins side by
side, in `docs/margins.md`; both are written by `drtia views` from the
results of one run. The reasoning from the equations is in
`docs/hand-analysis.md`.

## Circuit

Three PMOS differential pairs (L = 0.15 um) with NMOS current sinks; every
stage has its own common-mode feedback, a current-mirror CMFB (sense at
the midpoint of the differential load, PMOS comparator pair, diode that
mirrors 1:8 into the sinks) whose low-impedance gate node keeps the loop
single-pole (phase margin about 50 degrees). The first two stages carry the
programmable loads RL1, RL2; stage 3 a fixed 2 x 393 Ohm load and the
feedback arrays RF to the inputs. The photodiode floats between INP and
INM (Zt = 2 RF in the eq. (1) limit).

Why PMOS pairs and a low common mode: every switch in the arrays is an
NMOS whose channel sits at vcm (0.36 to 0.75 V over PVT); with the gate at
VDD it keeps at least 1.2 V of drive at 1.62 V, so Ron stays 45 to 112
Ohm. vcm itself is VDD - Ib RM - Vsg(replica): it follows the PMOS
threshold and leaves every tail Ib RM (about 0.3 V) of headroom.

Why a constant-gm reference: each stage gain is gm R with R of
res_high_po, and the step accuracy at the lowest code depends on the loop
gain (A near 1 there). spice/bias.spice makes gm track 1/R of the same
material, and the tails mirror it through a replica (XP0A/XP0B) that runs
at the tails' own drain voltage, so the short-channel PMOS mirrors stay
accurate at 1.62 V.

Why degeneration and resistive loads in stage 1: at the lowest code the
input pair sees nearly the whole output swing; 150 Ohm source legs bring
the two-tone IM3 from about -38 to -46 dBc there. 60 % of the stage-1 load
current flows in resistors (less noise than NMOS sinks, and a low
common-mode impedance), keeping the top-code input noise near 3.5 pA/rtHz.

## Sizing (spice/)

| block | device | size |
|---|---|---|
| stage 1 | tail / pair / legs | 160/0.18 (16 Ib) / 2 x 80/0.15 / 2 x 150 Ohm (res_high_po_5p73) |
| | loads | 2 x 2.6 kOhm (res_high_po_1p41 l = 10.04) + 2 x 6.4/0.5 NMOS |
| stage 2 | tail / pair / sinks | 100/0.18 (10 Ib) / 2 x 50/0.15 / 2 x 16/0.5 |
| stage 3 | tail / pair / sinks | 320/0.18 (32 Ib) / 2 x 160/0.15 / 2 x 64/0.5 |
| CMFB (each stage) | tail / pair / diode | tail/8, pair W/8, diode W/8 of the sinks |
| RF array (each side) | unit / switches | res_high_po_1p41 l = 4.4 um (1.29 kOhm); base 3 s; branches 2 s, 3 s, 4 s, 6 s; NMOS 20/0.15 |
| RL1 array (each half) | unit | res_high_po_1p41 l = 1.75 um (681 Ohm); base 1; branches 7, 5, 6, 5 s; NMOS 10/0.15 |
| RL2 array (each half) | unit | res_high_po_1p41 l = 2.0 um (739 Ohm); base 3 s x 2 p; branches 14, 7, 8, 7 s; NMOS 10/0.15 |
| bias (bench side) | beta multiplier | 40/1 and 160/1 PMOS, 40/2 NMOS mirror, RS = res_high_po l = 6.3 um |

Every array has a dummy unit at each end; each input pair has a MOS dummy
at each end of its common-centroid row. Ib is about 50 uA at tt; the core
draws 73 Ib (3.6 mA at tt, 6.5 mW at 1.8 V) with its reference.

The array unit counts were chosen by simulation: RF units from the
finite-loop-gain solution of section 2 of the hand analysis, then the
loads trimmed so every step is 4.00 dB, quantised to whole units, and
finally lowered 15 % (with the RF unit lengthened from 4.0 to 4.4 um) so
that the extracted layout, whose wiring and junction capacitance add phase
lag, kept its peaking under 0.5 dB at typ in the first layout. The compact
layout and its mirrored signal routes add wire and P-M coupling (a and b
nodes 1.6 -> 2.9 and 1.6 -> 3.4 fF): the extracted peaking at typ is now
0.76 dB (`drtia check -view rc`), inside the table's 1 dB.

## Checks and what they catch

- `drtia check` (typ, slow, fast; schematic, extracted C only `-view c`,
  extracted R+C `-view rc`): every row
  of spec/spec.md. The short form (coarser sweeps, 200 ns IM3 window) is what
  CI runs.
- The planted faults (tests/faults/, each a deliberate test bug that
  tests/harness.tcl plants in a copy of the project: `make faults`): an
  oversized feedback segment (step), load tracking removed from code 0000
  (peaking), a mis-sized input device (offset), a tiny input pair in a
  40-sample Monte Carlo run (offset); on the layout: switch shorted, switch
  opened, switch too wide (LVS, by property), a spacing cut (DRC), the
  guard ring deleted and its contacts removed (layout check), two nets
  shorted (LVS), a resistor unit 10 % short (LVS units), the right side
  translated instead of mirrored and one metal4 track of OUTP moved
  0.05 um (layout check; LVS passes both), an antenna and a floating metal
  square (DRC); and for LVS alone (DRC and the layout check clean): a MOS
  finger and a resistor unit just past and just under the kit's 1 %
  tolerance, and two ports swapped on the `.subckt` line.
- `drtia mc -n 40 -seed 7 -vdd 1.62`: 40/40 on step error, peaking and
  offset; offset sigma is about 3.3 mV, spread over the three stages (no
  single device dominates: a 20 times smaller input pair moves the output
  offset sigma only to about 10 mV, because it also lowers the loop gain).

## Where the margins are thin

- Lowest code, ss FETs with high R, 1.62 V, -40 C (the `cold` point, not
  one the table requires): IM3 about -37 dBc. The constant-gm bias lowers
  the current by a third when cold, the pairs' overdrive falls with it, and
  the loop gain at 60 dBOhm is near 1. The table's two extremes (slow at
  125 C, fast at -40 C) pass.
- Supply current at the `hot` point (ff with low R, 1.98 V, 125 C): about
  5.8 mA against 6 mA, because the constant-gm current rises with
  temperature and with low R.
- Input noise at the slow point: about 4.4 pA/rtHz against 5.
- The PSRR rows assume a 50 fF unbalance at the photodiode; the output
  common mode follows VDD by design (vcm tracks VDD), so supply ripple turns
  differential only through such an unbalance.
