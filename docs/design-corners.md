# drtia over the sign-off corner matrix (issue 10, item 6)

The schematic passed typ, slow and fast but failed over the 135-point
sign-off matrix (`drtia check -points all`). This page gives each change, the
hand analysis behind it and the numbers measured before and after. All
figures are from the schematic view (`sch`). Full-matrix runs are the
full (not `-short`) form. The other figures are from `-short` runs at single
points, or from scratch decks in `build/` that drive IBIAS from an ideal
current (bench only) to separate the reference from the core.

## Result over the matrix

Failing row-points over the 135 points (the worst code of each row at each point):
102 before, 0 after.

| row | before (not-`-short` matrix) | after |
|---|---|---|
| cmfb2_pm | 49 | 0 |
| im3 | 20 | 0 |
| cmfb2_dc | 13 | 0 |
| cmfb_dc | 9 | 0 |
| cm_err | 5 | 0 |
| peak | 3 | 0 |
| zt_abs, att100, psrr100m | 1 each | 0 |

Worst point of each row (value, code, point):

| row | limit | before | after |
|---|---|---|---|
| step | \|x\| <= 0.5 dB | 0.39 (0001) ff-ll 1.62 V -40 C | 0.32 (0001) ff-ll 1.62 V 125 C |
| zt_abs | \|x\| <= 3.0 dB | -3.26 (0000) ff-ll 1.62 V -40 C | 2.56 (0000) fs-hh 1.98 V -40 C |
| bw | >= 150 MHz | 183 MHz (1111) ff-hh 1.62 V 125 C | 193 MHz (1111) ff-hh 1.62 V 125 C |
| att100 | <= 1.0 dB | 1.05 (1111) ff-hh 1.62 V 125 C | 0.96 (1111) ff-hh 1.62 V 125 C |
| peak | <= 1.0 dB | 1.55 (0000) ss-hh 1.98 V -40 C | 0.80 (0000) ss-hh 1.98 V -40 C |
| ein100 | <= 5 pA/rtHz | 4.68 (1111) ff-hh 1.62 V 125 C | 4.60 (1111) ff-hh 1.62 V 125 C |
| im3 | <= -40 dBc | -32.65 (0000) ff-hh 1.62 V -40 C | -40.62 (0000) sf-ll 1.62 V -40 C |
| idd | <= 6 mA | 5.88 mA sf-ll 1.98 V 125 C | 5.94 mA ff-ll 1.98 V 125 C |
| cm_err | \|x\| <= 30 mV | 39.3 mV sf-ll 1.62 V 125 C | -19.1 mV ff-hh 1.98 V 125 C |
| cmfb_dc | >= 20 dB | 13.35 ss-ll 1.62 V 125 C | 21.64 ff-ll 1.62 V 125 C |
| cmfb_pm | >= 45 deg | 45.49 ss 1.98 V 27 C | 51.41 ss-hh 1.98 V -40 C |
| psrr1m | >= 40 dB | 59.80 ss-hh 1.98 V 125 C | 58.42 ss-hh 1.98 V 125 C |
| psrr100m | >= 20 dB | 19.50 fs-hh 1.98 V -40 C | 21.45 ss-hh 1.98 V -40 C |
| cmfb1_pm | >= 45 deg | 76.68 ss-hh 1.98 V -40 C | 82.13 ss-hh 1.8 V -40 C |
| cmfb2_dc | >= 20 dB | 8.61 ss-ll 1.62 V 125 C | 20.35 sf-ll 1.62 V 125 C |
| cmfb2_pm | >= 45 deg | 39.41 ss-hh 1.98 V -40 C | 46.63 ss-ll 1.98 V 27 C |
| hr_tail | >= 0 | 13.4 mV ss-ll 1.62 V 125 C | 34.9 mV sf-ll 1.62 V -40 C |
| hr_sink | >= 0 | 9.8 mV ss-ll 1.62 V 125 C | 66.3 mV ss-ll 1.62 V 125 C |

At typ (tt, 1.8 V, 27 C): idd goes from 3.59 to 3.98 mA, IM3 from -46.4 to -49.1 dBc,
and ein100 from 3.48 to 3.45 pA/rtHz. zt_abs goes from +0.23 to +0.75 dB (on purpose, change 5).

Margins that stay small: att100 (0.04 dB), cmfb2_dc (0.35 dB), im3 (0.62 dB),
idd (64 uA), peak (0.20 dB). Mismatch (Monte Carlo) and the extracted view were not
rerun with these changes.

## What the failures had in common

Sweeps with an ideal IBIAS, code 0000:

| point | Ib | IM3 (dBc) | peak (dB) | zt error (dB) |
|---|---|---|---|---|
| ff-hh 1.62 V -40 C | 32 / 40 / 45 uA | -32.4 / -41.8 / -46.1 | 0 | -0.53 / +0.73 / +1.23 |
| tt 1.62 V -40 C | 32 / 40 / 45 uA | -27.5 / -37.7 / -42.3 | 0 / 0 / 0.11 | |
| ss-hh 1.98 V -40 C | 32 / 36 / 40 uA | | 0.47 / 0.98 / 1.57 | |

IM3 at code 0000 changes by about 4 dB for each 10 % of bias current. The loop
gain A is near 1 there, and every stage's distortion goes as (Vout_k / (I_k R_k))^2.
At -40 C the cold points needed at least 40 uA. The constant-gm cell gave 32 uA
(ff-hh) to 39 uA (tt). The peaking point ss-hh 1.98 V -40 C allowed at most 36 uA.
The two limits cannot both be met by a current that is the same for every corner.
Two effects cause the conflict:

1. **Supply.** The reference rose 21 % from 1.62 to 1.98 V at ss-hh -40 C (32.8 to
   39.9 uA). With the core at 1.98 V and the reference alone fed from 1.62 V, the
   peaking at ss-hh -40 C fell from 1.55 to 0.57 dB. The core's own supply
   sensitivity moved it only from 0.24 to 0.57 dB.
2. **Process.** The L = 0.15 PMOS pairs have an output conductance that
   depends strongly on the corner. At the same 40 uA, -40 C: the stage-3 pair
   gds is 1.46 mS at ff-hh and 0.70 mS at ss-hh, against a load of about 3.3 mS.
   The stage gains are 0.73 / 1.37 / 1.67 at ff against 0.79 / 1.54 / 1.97 at ss,
   so A is 43 % higher at ss. The transconductance is the same at both corners
   (8.4 and 8.5 mS). A constant-gm reference holds gm, not gm / (G_L + gds).

## 1. Reference (spice/bias.spice)

*Start-up.* XS3 (W = 2, L = 0.15, gate at n2 = 0.71 V) has a threshold of
0.82 V at ss, -40 C. It could not pull the start-up node low at 1.98 V, so XS1
kept taking 1.6 uA (4 %) from the P1 diode. The output of a beta multiplier
depends on its branch ratio m = I2/I1. In strong inversion
sqrt(I) ~ (1 - sqrt(m/K)) / m, so d ln I / d ln m = -3 at m = 1, K = 4. The
4 % error became about 10 % of current. Now XS3 is W = 8, L = 0.5, and
the pull-up XS2 is L = 20: at ss-hh -40 C the 1.62 to 1.98 V change fell from +21 % to +11 %.

*Supply.* The remaining 9 % (tt) came from the branch ratio moving by 2.8 %
as XN1's Vds (0.43 to 0.78 V) and XP2's Vds (0.84 to 1.19 V) followed VDD:
2.8 % x 3 = 8.4 %, measured 9.0 %. Three changes fix it:
- XN1/XN2 go to L = 8.
- The output XP3 is a copy of XP2, with the same source resistor. Its drain, at IBIAS
  (about 0.8 V), sits near XP2's drain, at n2 (about 0.7 V).
- XP2 and XP3 are cascoded by XC2/XC3, whose gate n1b = n1 - I·RD sits one
  resistor drop below the P1 diode. XP2's Vds = Vsg1 + I·RD - I·RS - Vsg(XC)
  no longer contains VDD.

With the cascode, tt 27 C goes from 49.6/54.1 uA (+9.0 %) to 50.1/50.8 uA (+1.4 %)
between 1.62 and 1.98 V, and ss-hh -40 C from +21 % to +1.1 %. Start-up holds:
a 20 us supply ramp at tt, ss-hh, ff-ll, sf-hh and fs-ll, at -40 and 125 C and at 1.62 and 1.98 V,
reaches the same current as the operating point.

*Temperature and process.* XP1 (L = 0.5) and XP2 (L = 0.2) have different
channel lengths:

    I·RS = Vsg1 - Vsg2 = (|Vth(0.5)| - |Vth(0.2)|) + (Vov1 - Vov2)

The Vov term is the constant-gm part. The threshold difference comes from the
short-channel roll-off. Measured |Vth| at 27 C is 0.70 / 0.83 / 0.92 / 0.99 / 1.03 V for
L = 0.15 / 0.18 / 0.25 / 0.5 / 1. The roll-off is deepest in the corners whose
PMOS have the lowest threshold, which are also the corners whose L = 0.15 pairs
have the highest gds. The added current therefore goes where stage gain is lowest.
The current is also flatter in temperature. We scanned P2 L from 0.15 to 0.35 and
P1 L from 0.25 to 4, retuning RS each time to 50.5 uA at typ. This pair gave the
smallest ratio of the current at ff-ll 1.98 V 125 C to the current at ss-hh 1.62 V -40 C:
2.08, against 81.6 / 32.8 = 2.49 for the original cell.

| corner | original cell -40 / 27 / 125 C (1.62/1.98 V), uA | new cell |
|---|---|---|
| tt | 38.8/43.1, 49.6/54.1, 61.5/66.0 | 43.5/44.1, 50.1/50.8, 56.7/57.3 |
| ff-hh | 32.2/35.8, 41.2/44.8, 51.0/54.6 | 40.7/41.4, 46.3/47.0, 51.8/52.4 |
| ss-hh | 32.8/39.9, 42.0/45.8, 52.1/55.9 | 35.0/35.4, 40.9/41.3, 46.8/47.2 |
| ff-ll | 48.0/53.4, 61.3/66.9, 75.9/81.6 | 56.4/57.8, 64.0/65.4, 71.5/72.7 |
| sf-ll | 48.5/54.3, 62.0/68.0, 76.9/83.1 | 47.6/48.8, 55.9/57.1, 64.3/65.3 |

The first commit made three changes together: this reference, stage 3 (change 2), and
stage-2 sinks of L = 0.3. With them, the nine critical points went from 13 failing
rows to 3. The three left were att100 at ff-hh 1.62 V 125 C (1.10 dB), and
cmfb2_dc at sf-ll 1.62 V 125 C and at ff-ll 1.62 V -40 C (18.1 and 19.6 dB).

## 2. Stage 3: current and pair width

We fitted a cubic to each stage's open-loop DC transfer at tt 1.62 V -40 C,
with each stage driven at the amplitude it sees at code 0000 for 75 mV per tone
at the output. Tone-referred IM3 was -42.7 (stage 3), -46.6 (stage 2) and
-52.8 dBc (stage 1). So stage 3 dominated.

In strong inversion, a pair's IM3 goes as (Vout/(I·R))^2 and does not depend on W.
More current therefore buys linearity. A narrower pair takes less capacitance off the
stage-2 output, which is the node that sets peaking: +20 fF there added 0.16 dB
of peak at ss-hh 1.98 V -40 C, against -0.08 dB for +20 fF at the input.

Measured with the ideal 40 uA, at ff-hh 1.62 V -40 C (IM3) and ss-hh 1.98 V -40 C (peak):

| stage 3 | IM3 | peak |
|---|---|---|
| 32 Ib, W = 160 | -41.5 | 1.74 |
| 32 Ib, W = 120 | -39.9 | 0.89 |
| 40 Ib, W = 120, RL2 -15 % | -42.2 | 0.85 |

Final: tail 38 Ib (W = 380), pair 120 um, sinks 152 um with L = 0.5.
The sinks have lower Vdsat, for the 1.62 V 125 C headroom, and the output CMFB.
The stage-3 CMFB mirror ratio is 10 (XCT = 3.8 Ib), which frees current for stage 2.

## 3. Stage 2: current, sinks and CMFB

After the reference change, the worst IM3 point was sf-ll 1.62 V -40 C at -39.90 dBc,
where stage 2 contributed most (-47.0 against -48.3 for stage 3). We moved 2 Ib from stage 3 to
stage 2, making it 12 Ib (tail 120 um, pair kept at 50 um). RL2's unit was shortened
from l = 2.0 to 1.8 so that A and the peaking stay where they were: IM3 went to -40.62 dBc.

Stage-2 CMFB: its loop gain is about (gm/I)_CMFB-pair x (gm·ro)_sink. It does not depend on the
mirror ratio. The pole at the sinks' gate is about wT(sink) / ratio. Before, the sinks were
16 um, L = 0.5, mirrored with ratio 8. They left saturation at 1.62 V 125 C,
giving 8.6 dB, and the gate pole sat at the crossover, giving 39 deg at ss-hh 1.98 V -40 C.

Now the sinks are 28.8 um with L = 0.45, so they stay in saturation with 101 mV of headroom and have
about twice the intrinsic gain. The CMFB pair is 25 um, which raises gm/I. The ratio is 3
(XCD 9.6 um, XCT 4 Ib), which lifts the gate pole. Before this, cmfb2_pm at code 1111
was 44.7 deg at ss-ll 1.98 V 125 C with ratio 4. Now it is 46.6 deg worst over the matrix,
and cmfb2_dc is 20.35 dB worst.

## 4. Stage 1 pair: 80 to 100 um

More gm1 gives more loop gain at every code, less input noise, and more input
capacitance. Input capacitance separates the input pole from the amplifier poles,
which reduces peaking. att100 at ff-hh 1.62 V 125 C went from 1.18 to 1.13 dB, and
ein100 from 4.81 to 4.71 pA/rtHz. Both were measured with change 5 in place.

## 5. RF unit: l = 4.4 to 4.67 um

After the changes above, zt_abs at code 0000 ranged from -3.00 dB (ff-ll 1.62 V 125 C,
low R and low loop gain) to about +1.9 dB (hh, -40 C). A uniform 5.8 % longer RF unit
centres that spread. Typ moves to +0.49 dB on every code and the steps are unchanged:
ff-ll 1.62 V 125 C went to -2.49 dB. The worst point after all changes is +2.56 dB
at fs-hh 1.98 V -40 C.

## 6. RL2 array: base 5s x 3p, branch 4 of 5 units

att100 at code 1111 (ff-hh 1.62 V 125 C) needs more loop gain at the top code only.
Code 1111 is the base element alone. Going from 3s x 2p (1.5 units) to 5s x 3p
(1.67 units) raises RL2 at 1111 by 11 %.

Branch 4 goes from 7 to 5 units, which keeps the lower codes within 1 % of their
old values. In unit conductances, at codes 0000 / 0001 / 0011 / 0111 / 1111 the array was
0.870 / 0.928 / 1.070 / 1.235 / 1.5 units and is now 0.878 / 0.936 / 1.081 / 1.25 / 1.667.
att100 went from 1.13 to 0.95 dB and the top step at typ stays within 0.08 dB.

We also tried the larger 4s x 2p base with branch 4 of 3 units. It gave peak 1.23 dB at
1111 (ss-hh 1.98 V -40 C) and a top step of +0.27 dB at typ, so it was rejected.

Steps at typ after all changes: 0.00 / -0.09 / +0.02 / +0.07 dB (tt 1.8 V 27 C, `-short`).
The matrix worst step is 0.32 dB.

## Checks run on the final state

- `drtia check -short -j 3` (typ/slow/fast): 69 rows, 0 FAIL.
- `drtia check -points all -j 3`: 3105 rows, 0 FAIL.
- `tclsh tests/sim.test`: 39 passed.
- `drtia layout`, `drtia lvs` (PASS) and `drtia drc` (0 errors) were run on the
  new sizes.

## The extracted view over the matrix (issues 10 and 14)

The changes above were measured on the schematic. On the R+C extraction
of today's layout (`drtia layout && drtia pex`, then `drtia check -view rc
-short` at the five points that bound the schematic: ff-hh 1.62 V 125 C,
ss-hh 1.98 V -40 C, sf-ll 1.62 V -40 C, ff-ll 1.98 V 125 C, typ) three rows
fail, not one:

| row | worst point | schematic | C only | R+C |
|---|---|---|---|---|
| peak | ss-hh 1.98 V -40 C, 0000 | 0.80 dB | 1.61 dB | 2.03 dB |
| im3 | sf-ll 1.62 V -40 C, 0000 | -40.62 dBc | | -39.69 dBc |
| ein100 | ff-hh 1.62 V 125 C, 1111 | 4.60 pA/rtHz | 4.83 | 5.35 |
| att100 | ff-hh 1.62 V 125 C, 1111 | 0.96 dB | | 0.92 dB (passes) |

At ss-hh 1.98 V -40 C every code peaks on the R+C view (0000 to 1111:
2.03, 1.53, 1.46, 1.05, 1.16 dB; `drtia sim ac -view rc -corner ss-hh -vdd
1.98 -temp -40 -short`), while at ff-hh 1.62 V 125 C the top code is down
0.92 dB at 100 MHz with no peaking. Over the whole matrix (`drtia check
-points all -view rc -short -j 4`, 7779 s on 4 cores; `spec/unmet.md` lists
every point) the R+C view fails 47 of 3240 rows: peak at 28 points (code
0000, ss/fs/tt/sf MOS, mostly high R, -40 and 27 C; worst 2.03 dB at ss-hh
1.98 V -40 C), ein100 at 13 points (all 125 C, 5.01 to 5.35 pA/rtHz), the
stage-2 CMFB loop gain at 5 points (1.62 V, low R, 27 and 125 C; worst
19.06 dB at sf-ll 1.62 V 125 C against 20.35 on the schematic) and im3 at
one (sf-ll 1.62 V -40 C, -39.69 dBc). The schematic matrix (`drtia check
-points all -j 4`, 1088 s) passes all 3240 rows, with the margins of the
table at the top of this page.

These matrix runs used the layout before the mirrored routes of main
8e6d384 (merged after them). On the merged layout, at the worst points
(`drtia check -view rc -short -points ff-hh_1.62V_125C,ss-hh_1.98V_-40C,sf-ll_1.62V_-40C,sf-ll_1.62V_125C,typ`):
peak 2.24 dB (was 2.03), im3 -39.49 dBc (was -39.69), ein100 5.35
pA/rtHz, att100 0.89 dB, cmfb2_dc 19.08 dB: the same rows fail a little
worse, so the R+C matrix wants re-running on it before the list is taken
as complete.

*Where the extra peaking comes from.* On the schematic at ss-hh 1.98 V
-40 C, code 0000, added capacitance moves the peaking by +0.28 dB for 40 fF
on each stage-1 output (a_p, a_m), +0.35 dB for 45 fF on each stage-2
output, +0.19 dB for 70 fF on each output and -0.10 dB for 30 fF on each
input: the extraction's 38, 45 and 71 fF of wiring on those nets give the
C-only view's +0.8 dB, and the nets' resistance (the gate fingers and the
sinks' gate nets) another +0.4 dB. The peaking also grows with the supply:
on the R+C view 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V (ss-hh, -40
C, 0000; schematic 0.37 / 0.62 / 0.80 dB), because the three stage gains
rise by 4, 8 and 6 % from 1.62 to 1.98 V (hand-analysis sec. 11). The
schematic's 0.20 dB of peaking margin was never enough for the layout.

*Design changes tried* (schematic, `-short`, the five points above; each
reverted). None moves ein100 without taking a row that is already at its
limit over it:

| change | ein100 | att100 | peak (code, point) | im3 |
|---|---|---|---|---|
| none (today) | 4.60 | 0.96 | 0.80 (0000, ss-hh 1.98 V -40 C) | -40.62 |
| stage-1 gain x1.33 at 1111 only: RL1 base 4s x 3p, branches 7s, 5s, 7s x 2p, 3s (codes below 1111 kept) | 4.20 | 0.59 | 1.44 (1111) | -40.74 |
| stage-1 gain x1.18 at 1111 only (RL1 base of G = 0.85 units, exploration) | 4.36 | 0.74 | 0.89 (1111) | -40.73 |
| stage-1 x1.33 and stage-2 /1.33 at 1111 (RL2 base 5s x 4p, branches 14s, 7s, 10s, 14s) | 4.27 | 1.00 | 0.69 | -39.88 |
| stage-2 pair 50 -> 80 um | 4.31 | 0.71 | 1.86 (0000) | -42.60 |
| stage-2 pair 80 um, RL2 unit l 1.8 -> 1.4 um | 4.34 | 0.92 | 1.06 (0000) | -40.02 |
| stage-1 pair 100 -> 140 um | 4.52 | 0.91 | 1.03 (0000) | -41.13 |

The 140 um stage-1 pair, laid out and extracted: ein100 5.23, peaking 2.48
dB (R+C, the two points). Doubling the fingers of the pairs (shorter gate
fingers, a quarter of the gate resistance) broke the layout: the router
shorted OUTM to VSS and the extraction crashed, so it was not pursued here.

Every route to less noise adds loop gain at the top code (more stage-1
gain, a wider stage-2 pair) or capacitance on a_p/a_m (more RL units,
wider pairs); both add peaking where the R+C view already peaks, and
taking gain out of stage 2 costs IM3 at 0000. The loop needs damping that
does not follow PVT before its noise can be bought with gain:
hand-analysis sec. 11 names two ways, each a new device in the layout.

*A feedback capacitor per RF branch, tried with bench capacitors.* Ideal
capacitors CF from INP to OUTM and from INM to OUTP in a scratch copy of
the AC bench on the R+C view (bench elements only, one value per code as
a capacitor switched with each RF branch would give; not in any block):

| CF per code 0000 / 0001 / 0011 / 0111 / 1111 | ss-hh 1.98 V -40 C: peak per code (dB) | ff-hh 1.62 V 125 C: att100 per code (dB) |
|---|---|---|
| none (today) | 2.07 / 1.54 / 1.47 / 1.05 / 1.16 | 0.01 / 0.12 / 0.25 / 0.59 / 0.92 |
| RF x CF = 60 ps at every code (69 to 15 fF) | 0.99 / 0.67 / 0.65 / 0.41 / 0.50 | 0.11 / 0.25 / 0.42 / 0.80 / 1.15 |
| 139 / 95 / 66 / 22 / 6 fF | 0.25 / 0.13 / 0.12 / 0.41 / 0.87 | 0.22 / 0.40 / 0.60 / 0.80 / 1.02 |

The low codes, where the loop has 360 to 700 MHz of bandwidth to spare,
take a large CF and lose their peaking at every corner; at the top code
CF trades peaking at cold against attenuation at hot one for one, so the
top code needs more loop gain as well (which is also what lowers its
noise, sec. above) and a CF that holds its Q. IM3 at 0000 (sf-ll 1.62 V
-40 C, R+C) does not improve with it: -39.57 dBc with 139 fF against
-39.69 without; its margin has to come from the stages' current or swing.
A capacitor per branch (MIM or MOM) is a new device type in the RF arrays'
layout generator: not done here.

## Monte Carlo of mismatch (issue 10, item 7), today's core

Seed 7, ss corner with mismatch, 1.62 V; each sample judged on step, peak,
vos and cm_err (the rows with mc among their points), its worst code:

| run | view | T | pass | 95 % lower bound | worst peak | worst cm_err | wall (1 core, shared) |
|---|---|---|---|---|---|---|---|
| `drtia mc -n 500 -seed 7 -vdd 1.62 -corner ss` (`make mc500`) | sch | 27 C | 500/500 | 99.4 % | 0.43 dB | 26.7 mV | 795 s |
| `drtia mc -n 40 ... -temp -40` | sch | -40 C | 40/40 | 92.8 % | 0.69 dB | 23.2 mV | 49 s |
| `drtia mc -n 40 ... -temp 125` | sch | 125 C | 40/40 | 92.8 % | 0.03 dB | 18.0 mV | 47 s |
| `drtia mc -n 40 ... -view rc` | rc | 27 C | 38/40 | 85.1 % | 1.11 dB (code 0000; samples 6 and 25 fail, 1.02 and 1.11 dB) | 23.6 mV | 566 s |

The R+C view's peaking at 0000 (mean 0.74 dB, sigma 0.15 dB at ss 1.62 V
27 C) leaves no room for mismatch: the same cause as its matrix rows
(section above).

## The core after extraction, part 1: CF per RF branch, stage-1 gain at the top code (issue 20)

The R+C view above failed 47 row-points (peak at 0000, ein100 at 125 C,
cmfb2_dc, im3) with no resize left that moved one without the other.
Issue 20 gives the loop damping that does not come from its gain, and
spends the gain it frees on the top code's noise. Hand analysis:
docs/hand-analysis.md sec. 12. What changed (spice/):

| part | before | now |
|---|---|---|
| RF arrays (a side) | unit l = 4.67 um; base 3s, branches 2s, 3s, 4s, 6s; 18 units + 2 dummies, one row | unit l = 1.42 um; base 6s, branches 4s, 6s, 9s, 13s; 38 units + 4 dummies, two rows |
| feedback capacitors (a side) | none | MiM (sky130_fd_pr__cap_mim_m3_1, l = 4 um) across the base (w 6.86, 58 fF), branch 1 (w 8, 68 fF) and branch 2 (w 2.71, 24 fF): CF = 150 / 82 / 58 / 58 / 58 fF for codes 0000 to 1111 |
| RL1 arrays (a side) | base 1s; branches 7s, 5s, 6s, 5s | base 3s; branches 14s, 7s, 5s x 2p, 2s (stage-1 gain x2.0 at 1111, x1.25 at 0111) |
| RL2 arrays (a side) | base 5s x 3p; branches 14s, 7s, 8s, 5s | base 3s x 2p; branches 14s, 7s, 8s, 7s (10 % less stage-2 gain at 1111) |
| stage 1 | tail 16 Ib; XRLA/XRLB l = 10.04; CMFB tail 0.8 Ib | tail 14 Ib; l = 11.65 (60 % of the current, as before); CMFB tail 0.7 Ib |
| stage 2 | tail 12 Ib; sinks 28.8 um (nf 6); CMFB pair 25 um; ratio 3 (XCD 9.6 um), CMFB tail 4 Ib | tail 13 Ib; sinks 38.4 um (nf 8); CMFB pair 45 um; ratio 2.25 (XCD 17.1 um), CMFB tail 5.76 Ib |
| stage 3 | tail 38 Ib, CMFB tail 3.8 Ib | tail 37 Ib, CMFB tail 3.7 Ib |

The capacitors are drawn: LVS compares the layout with this schematic in
CI, so the layout has to carry them. Each side's three capacitors stand in
a row of their own in the side column, above the RF arrays, the base's
innermost, the right side the mirror image of the left (layout/floorplan.tcl
`caps`, layout/devices.tcl `mimcap`); the router joins their bars. Their
placement and the straps are the first cut; issue 23 finishes them. The
core's area went from 119.3 x 124.8 to 136.1 x 134.7 um (18,341 um2; the
two-row RF arrays, the wider RL1 rows and the capacitor row).

### Schematic over the matrix (full form)

`drtia check -points all -j 6` (1522 s on 6 of 8 cores, shared; results
`build/check/check_sch_all_cpd4.5e-13_cg_full.tsv`): 3240 rows, 0 FAIL.
Worst point of each row against the margins the issue aims for:

| row | limit | worst (code, point) | margin | aim |
|---|---|---|---|---|
| step | \|x\| <= 0.5 dB | 0.25 (0111) ff-ll 1.62 V 125 C | 0.25 | 0.1 |
| zt_abs | \|x\| <= 3.0 dB | 2.16 (0000) fs-hh 1.98 V -40 C | 0.84 | |
| bw | >= 150 MHz | 246 MHz (1111) ff-hh 1.62 V 125 C | 96 MHz | |
| att100 | <= 1.0 dB | 0.64 (1111) ff-hh 1.62 V 125 C | 0.36 | 0.1 |
| peak | <= 1.0 dB | 0.00 (every point) | 1.00 | 0.2 |
| ein100 | <= 5 pA/rtHz | 3.93 (1111) ff-hh 1.62 V 125 C | 1.07 | 0.3 |
| im3 | <= -40 dBc | -41.45 (0000) sf-ll 1.62 V -40 C | 1.45 | 1 |
| idd | <= 6 mA | 5.97 mA ff-ll 1.98 V 125 C | 27 uA | |
| cm_err | \|x\| <= 30 mV | -20.7 mV fs-hh 1.98 V 125 C | 9.3 mV | |
| cmfb_dc | >= 20 dB | 21.86 ff-ll 1.62 V 125 C | 1.86 | |
| cmfb_pm | >= 45 deg | 50.87 ss-hh 1.98 V -40 C | 5.87 | |
| psrr100m | >= 20 dB | 22.37 ss-hh 1.98 V -40 C | 2.37 | |
| cmfb2_dc | >= 20 dB | 21.43 sf-ll 1.62 V 125 C | 1.43 | |
| cmfb2_pm | >= 45 deg | 47.60 ss-ll 1.98 V 125 C | 2.60 | |
| hr_tail | >= 0 | 28.2 mV sf-ll 1.62 V -40 C | 28.2 mV | |
| hr_sink | >= 0 | 74.1 mV ss-ll 1.62 V 125 C | 74.1 mV | |

Before (the table at the top of this page): peak 0.80 dB, ein100 4.60
pA/rtHz, im3 -40.62 dBc, att100 0.96 dB, step 0.32 dB, cmfb2_dc 20.35 dB.

### What was tried (schematic, short form, the nine points that bound the matrix)

The nine points: ff-ll 1.62 V 125 C, fs-hh 1.98 V -40 C, ss-hh 1.98 V -40 C,
ff-hh 1.62 V 125 C, sf-ll 1.62 V -40 C, sf-ll 1.62 V 125 C, ff-ll 1.98 V
125 C, ss-ll 1.98 V 27 C, typ (and ss-ll 1.98 V 125 C from the sixth
step on); each a `drtia check -points ... -short` run of a copy of the
netlists. Each step kept what the one before found.

| step | change | result (worst over the points) |
|---|---|---|
| 1 | the issue's starting point: CF 52 / 43 / 21 / 7 / 0 fF (base, branches 1 to 4), RL1 for x2 stage-1 gain at 1111, stage-1 and stage-2 tails 14 Ib, stage-2 sinks 38.4 um, CMFB pair 37.5 um, mirror ratio 3.5 | peak 0.00, ein100 3.79, im3 -43.47, att100 0.67; step 0.48 (1111), zt_abs 2.98 (0000), cmfb2_pm 39.45 FAIL (1111, ss-ll 1.98 V 27 C) |
| 2 | ratio 3 (CMFB tail 4.68 Ib) | cmfb2_pm 42.79 FAIL, idd 6.01 mA FAIL |
| 3 | stage 3 at 37 Ib; CMFB pair 25 / 30 um | pm 48.0 / 45.4, dc 20.22 / 20.71, idd 5.93; step 0.49 (1111) |
| 4 | RF strings re-cut (unit 1.36 um: 6s base, 4s, 6s, 9s, 13s) to centre each step's spread | steps -0.20 to +0.38; peak 0.64 to 0.89 at 1111 (ss-ll 1.98 V 27 C): RF x CF at 1111 fell 13 % |
| 5 | unit 1.42 um; CF rescaled for the old RF x CF per code (58 / 48 / 24 / 4 fF) | peak 0.04; zt_abs -2.12 to +2.17 |
| 6 | RL2 base 3s x 2p, branch 4 of 7 units (less stage-2 gain at 1111) | step 4 -0.18 to +0.22; cmfb2_pm 45.8 |
| 7 | stage-2 sinks L 0.5 / 0.6 (W for the same Vdsat); tail 13 Ib; ratio 2.5 | L 0.6: dc +1.0 dB, pm -5 degrees; 13 Ib: dc +0.5, pm +0.3, im3 -0.9 dB; ratio 2.5: pm +5 degrees, dc -0.6 |
| 8 | 13.5 Ib, ratio 2.5, pair 37.5 um; RL1 branch 1 of 10 / 14 units | dc 21.05, pm 47.6, idd 5.97; 14 units centres step 1 (-0.19 to +0.20) and gives im3 -41.93 |
| 9 | branch 3's 4 fF capacitor left out (a part of its own for 4 fF) | no change at the nine points |
| 10 | R+C of step 8, laid out and extracted (`drtia check -view rc -short`, the nine points) | peak 0.85, ein100 4.60, im3 -41.27, att100 0.64 all pass; cmfb2_dc 19.93 FAIL (sf-ll 1.62 V 125 C) |
| 11 | stage-1 loads XRLA/XRLB l 10.8 / 10.04 um (stage-1 output common mode 80 mV above vcm there) | cmfb2_dc +0.1 / +0.2 dB, idd +10 uA |
| 12 | stage 2 at 13 Ib, ratio 2.25 (CMFB tail 5.76 Ib), CMFB pair 45 um; branch-1 capacitor 68 fF (was 48) | schematic dc 21.43, pm 47.6, im3 -41.45; R+C below |

Step 10's cmfb2_dc is a wiring-R loss, not a capacitance one: at sf-ll
1.62 V 125 C, code 0000 (`drtia sim cmfb|op -view sch|c|rc -corner sf-ll
-vdd 1.62 -temp 125 -short -code 0000`) the schematic gives 21.05 dB, the
C-only view 21.13, R+C 19.93; R+C takes the stage-2 tail's headroom from
48.7 mV (C only) to 35.0 mV and stage 1's sinks' from 106 to 74 mV (the
supply and tail wiring), so the CMFB loop's output resistance falls. The
stage-2 tail's headroom there also lacks about 80 mV because stage 1's
output common mode sits above vcm (513 against 432 mV), which its weak
CMFB (cmfb1_dc 1.6 dB) lets through: step 11 shows the load change
alone gives little. Step 12 buys the margin with gm/I (the 45 um pair)
and less current (13 Ib), paying 0.5 dB of IM3.

### On the extraction of the layout with the capacitors (R+C)

`drtia layout && drtia drc && drtia lvs && drtia pex` (DRC 0 on Magic,
antenna and KLayout, the layout check all pass, LVS a unique match with
every unit, finger and capacitor compared), then `drtia check -view rc
-short -points ff-ll_1.62V_125C,fs-hh_1.98V_-40C,ss-hh_1.98V_-40C,ff-hh_1.62V_125C,sf-ll_1.62V_-40C,sf-ll_1.62V_125C,ff-ll_1.98V_125C,ss-ll_1.98V_27C,typ -j 3`
(1503 s on 3 cores; results `build/check/check_rc_ff-ll_1.62V_125C+...+typ_cpd4.5e-13_cg_short.tsv`).
The issue asked for an estimate with the capacitors as bench elements in
a copy of an R+C netlist of a layout without them; the capacitors are in
the layout instead (CI's LVS holds the layout against this schematic), so
these are figures of the real extraction, the MiM devices and their plates'
wiring C included. Every row passes at the nine points:

| row | worst (code, point) | schematic there | R+C | margin | aim | before (R+C, issue 10) |
|---|---|---|---|---|---|---|
| peak | 0000, ss-hh 1.98 V -40 C | 0.00 | 0.54 dB | 0.46 | 0.2 | 2.24 dB |
| ein100 | 1111, ff-hh 1.62 V 125 C | 3.93 | 4.62 pA/rtHz | 0.38 | 0.3 | 5.35 |
| im3 | 0000, sf-ll 1.62 V -40 C | -41.45 | -40.77 dBc | 0.77 | 1 | -39.49 |
| att100 | 1111, ff-hh 1.62 V 125 C | 0.64 | 0.65 dB | 0.35 | 0.1 | 0.89 |
| step | 0001, fs-hh 1.98 V -40 C | | -0.26 dB | 0.24 | 0.1 | |
| zt_abs | 0000, fs-hh 1.98 V -40 C | 2.16 | 2.58 dB | 0.42 | | |
| cmfb2_dc | 0000, ff-ll 1.62 V 125 C | | 20.30 dB | 0.30 | | 19.08 |
| cmfb_dc | 0000, ff-ll 1.62 V 125 C | 21.86 | 20.86 dB | 0.86 | | |
| idd | 1111, ff-ll 1.98 V 125 C | 5.97 | 5.98 mA | 19 uA | | |

At the 45 points where the old layout failed (peak, ein100, cmfb2_dc;
`drtia check -view rc -short -points <those 45> -rows
peak,ein100,cmfb2_dc -j 3`, 1967 s on 3 cores, results
`build/check/check_rc_ff-hh_1.62V_125C+ff-hh_1.8V_125C+..._c9c56f1a.tsv`)
every row passes: peak at most 0.85 dB (ss-ll 1.98 V -40 C, code 1111:
the R+C view's wiring C on a loop whose RF x CF is smallest at ll),
ein100 at most 4.62 pA/rtHz, cmfb2_dc at least 20.30 dB. Two aims are not
reached there: im3 keeps 0.77 dB (aim 1 dB; stage 2 at 13 Ib, step 12) and
peak 0.15 dB at ss-ll 1.98 V -40 C (aim 0.2 dB; that point is outside the
nine). The R+C matrix over all 135 points has not run on this layout
(spec/unmet.md, core-rc-matrix): issue 23 runs it on the finished layout.

The receiver top rebuilt around this core (`drtia layout|drc|lvs|pex
-block rx`: 248.4 x 673.4 um, DRC 0, LVS unique) passes its whole table on
its own R+C at typ, slow and fast (`drtia check -block rx -view rc -short
-j 2`, 2026-12-17, 81 rows): rx_flat 0.87 dB and rx_ein100 4.92 pA/rtHz at
slow, which failed with the old core (1.01 dB, 5.67 pA/rtHz).

### Monte Carlo of mismatch (schematic)

Seed 7, ss with mismatch, 1.62 V, judged on step, peak, vos, cm_err:

| run | T | pass | 95 % lower bound | worst step | worst vos | worst cm_err | wall |
|---|---|---|---|---|---|---|---|
| `drtia mc -n 500 -seed 7 -vdd 1.62 -corner ss -j 2` (`make mc500` with 2 workers) | 27 C | 500/500 | 99.4 % | 0.23 dB | 11.0 mV | 25.2 mV | 689 s, 2 workers |
| `drtia mc -n 40 -seed 7 -vdd 1.62 -corner ss -temp -40 -j 5` | -40 C | 40/40 | 92.8 % | 0.19 dB | 9.6 mV | 17.4 mV | 23 s, 5 workers |
| `drtia mc -n 40 -seed 7 -vdd 1.62 -corner ss -temp 125 -j 5` | 125 C | 40/40 | 92.8 % | 0.22 dB | 9.7 mV | -20.6 mV | 19 s, 5 workers |

Peak is 0.00 dB in every sample. The Monte Carlo on the R+C view was not
run here (issue 23).

### The planted faults

`drtia faults -block core -short -j 2`: 4 faults, 0 missed (the command of
issue 20; since issue 21 the faults are tests/faults/*.patch, planted by
tests/harness.tcl). The fault
rf_segment planted one unit of RF branch 3 three times too long. With the
unit 3.3 times shorter that unit adds 12 % to a branch of 9 units and moves
step 3 by -0.30 dB at typ and -0.31 dB at slow (`drtia sim step -short`
on a copy), inside the 0.5 dB limit: it no longer breaks the step
accuracy the brief's fault names. The fault now oversizes a unit of branch
1 (four units; step 1 moves -0.72 dB at typ, -0.68 at slow) and is caught
by step at typ and slow. The branch-3 case stays as
tests/check.test rf-segment-branch3, which holds the measured shift
against the hand estimate (step 3 -0.29 dB, step 2 +0.09 dB).
