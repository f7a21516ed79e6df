# drtia hand analysis

Equations are the reference article's (../shared/refs, Sec. 2): eq. (1)
transimpedance, eq. (2) input noise, eq. (3) quality factor. `drtia hand`
prints the per-state numbers of sections 2 and 3; the rest of this page is
the reasoning behind the circuit in `spice/` and behind the limits in
`spec/spec.md`. Figures marked *sim* are read off a simulation of the
schematic at tt, 1.8 V, 27 C (`drtia sim op|ac|noise`); everything else is
arithmetic.

## 1. Photodiode connection

The photodiode sits **floating between INP and INM**: anode on INP, cathode
on INM, both at the input common mode vcm (about 0.56 V at tt). Its signal
current enters INP and leaves INM (the anode sources it), so each feedback resistor
carries it once and

    Zt = (OUTP - OUTM) / Iph = 2 RF            (eq. 1, A >> 1)

Why this way: for the same Zt the floating connection has the same RF
thermal noise (2kT/RF = 4kT/Zt) and the same input time constant
(2RF Cpd = Zt Cpd) as a single-ended TIA with RF = Zt, but with half the
resistor per side, twice the signal swing per volt of headroom (both
outputs move), and the photodiode's common-mode pickup (supply, substrate)
rejected by the differential amplifier. The half circuit sees 2 Cpd to
ground, which is the 2RF Cin product of eq. (1) with Cin = Cpd.
The price: the photodiode is at zero bias (photovoltaic). The 0.45 pF figure
is taken at that bias; a DC photocurrent Iavg gives a differential output
offset of 2 Iavg RF (63 mV for 5 uA at the top code), which the next stage
must AC-couple or cancel. The alternative, cathode to a bias and anode to
INP with a dummy capacitor on INM, halves Zt (Zt = RF) and needs twice the
RF for the same gain, hence twice the input time constant.

## 2. RF per state and the finite loop gain

Eq. (1) gives RF = Zt/2: 500 Ohm at 60 dBOhm to 3.15 kOhm at 76 dBOhm
(`drtia hand`). With Q and a natural frequency wn chosen, eqs. (1) and (3)
give

    A = Q wn 2RF Cin,     wA = wn / Q,

so A scales with RF: for Q = 0.707, a 300 MHz bandwidth and Cin = 0.5 pF,
A = 4.2 at the top code and 0.67 at the lowest. A is small because the
photodiode capacitance, not the amplifier, sets the input pole: a loop gain
of 20 at 300 MHz would need an amplifier gain-bandwidth near 40 GHz, beyond
three SKY130 pairs. With A near 1 the eq. (1) approximation breaks: the
exact single-pole result is Zt = 2RF A/(1+A), which is 8 dB low at 60 dBOhm
and 1.9 dB low at 76 dBOhm. The design therefore takes RF from the finite-A
solution (`drtia hand` column "RF finiteA": 2RF A/(1+A) = Zt with A ~ RF),
then trims the load arrays by simulation so that every step is 4.00 dB.

The second consequence is on the feed-forward through RF: the output stage
must have an output resistance well below the lowest RF, or the signal fed
forward through RF cancels the amplified one (at Rout/RF near A, Zt
collapses). Stage 3 therefore has a low differential load (RL3 = 2 x 393
Ohm) and the largest current.

## 3. Load tracking (Q constant)

Q from eq. (3) grows as sqrt(A/RF); without tracking, A fixed at its
top-code value gives Q = 1.78 (5.3 dB peaking) at the lowest code
(`drtia hand`, column "Q notrack"). The first two pairs have programmable
loads RL1, RL2; with A = g1 g2 g3 and g ~ gm RL, each load scales with
sqrt(A_k/A_top) = sqrt(RF_k/RF_top): 0.40 of its top value at 60 dBOhm.
The circuit's loads (after the finite-A trim) span 0.44 to 1 of the top
value.

## 4. Unit-resistor plan

All arrays are parallel arrays of identical res_high_po units, each branch
switched by one NMOS (L = 0.15) on the amplifier side: a branch is in
circuit while its code bit is 0 (code 0000 = all branches = 60 dBOhm).

| array | unit | base | branches b1..b4 (series x parallel) | units/side |
|---|---|---|---|---|
| RF | res_high_po_1p41, l = 4.4 um, 1.29 kOhm | 3 s | 2 s, 3 s, 4 s, 6 s | 18 + 2 dummies |
| RL1 (half) | res_high_po_1p41, l = 1.75 um, 681 Ohm | 1 | 7 s, 5 s, 6 s, 5 s | 24 + 2 dummies |
| RL2 (half) | res_high_po_1p41, l = 2.0 um, 739 Ohm | 3 s x 2 p | 14 s, 7 s, 8 s, 7 s | 42 + 2 dummies |

RF per state (nominal units): 816, 1193, 1723, 2584, 3876 Ohm; the loads
were then trimmed by simulation so every step is 4.00 dB (see
docs/design.md for how the counts were chosen). A parallel
array keeps the switch in series with a large branch (2.6 to 7.8 kOhm)
instead of across a small segment: the switch W = 20 um has
Ron = 73 Ohm at tt and 45 to 112 Ohm over the corners (sim, 1 mV across it,
gate at VDD, channel at vcm), 1 to 3 % of its branch. At 60 dBOhm all four
switches are on and RF0 / branch is about 0.25, so the Ron spread moves
RF0 by +-0.3 % (+-0.03 dB) and the nominal Ron is part of the trim: the
switch budget costs under 0.05 dB of step accuracy. The NMOS switch works
because every signal node sits near vcm = 0.36 to 0.75 V, so its gate drive
is at least 1.2 V even at 1.62 V; this is the reason for PMOS input pairs
and a low common mode. Unit mismatch (res_high_po, A_R about 1 %um) on
3 to 19 units per element gives well under 0.1 dB of step error.

## 5. Amplifier: gain, bandwidth and current per stage

The sizes and the reference below are the first design. For the sign-off
corner matrix, the reference became a threshold-difference beta multiplier with a cascoded output.
Stage 2 went to 12 Ib and stage 3 to 38 Ib (120 um pair). The CMFB mirror ratios
are now 3 in stage 2 and 10 in stage 3, and the RF and RL2 arrays were re-trimmed.
docs/design-corners.md gives the reasons and the measured numbers.

Bias: a constant-gm reference (spice/bias.spice) sets Ib ~ 1/(mu R^2), about
50 uA at tt; every stage gain is gm R with R of the same res_high_po, so
gm R holds to first order over process and temperature. Tails mirror Ib
through a replica (XP0A/XP0B) that runs at the tails' own drain voltage.

| stage | tail | pair | load | gain code 0 / 1111 | pole |
|---|---|---|---|---|---|
| 1 | 16 Ib = 0.8 mA | W = 80 um, gm = 4 mS, 150 Ohm legs | 60 % resistive, RL1/2 = 350 to 800 Ohm | -0.2 / 5 dB | > 2 GHz |
| 2 | 10 Ib = 0.5 mA | W = 50 um, gm = 2.6 mS | RL2/2 = 570 to 1280 Ohm | -0.2 / 5 dB | about 1 GHz |
| 3 | 32 Ib = 1.6 mA | W = 160 um, gm = 8 mS | RL3/2 = 393 Ohm, RF | 3.5 / 6.6 dB | about 2 GHz |

CMFB: each stage mirrors its common-mode error into the NMOS sinks
(ratio 8), 7.25 Ib in all. Total 73 Ib = 3.7 mA at tt (sim: 3.59 mA), 6.5
mW at 1.8 V. At the ss corner with high R and 1.62 V the constant-gm
current is 10 to 30 % lower (sim: 2.2 to 3.6 mA from -40 to 125 C), gm R
holds to about 10 %, and the bandwidth stays above 400 MHz: the three
stages are fast against the 150 MHz requirement, so the loop keeps its
first-order shape (BW about (1+A)/(2 pi RF 2Cpd)).

## 6. Headroom at 1.62 V and the absolute transimpedance

Each path from VDD to ground is: tail (Vsd = Ib RM, about 0.3 V, set by the
replica so the tail never leaves saturation), pair (Vsg = 0.8 to 1.05 V
with the threshold), output at vcm. vcm = VDD - Ib RM - Vsg(replica)
follows the PMOS threshold, so what is left for the NMOS sinks at 1.62 V is
0.35 V at ss, -40 C (worst) against a Vdsat of 0.18 V and a 75 mV swing per
side: this is the limit of the 1.62 V supply, and why the sinks are wide
(Vdsat under 0.2 V) and the common mode has a 30 mV budget (spec cm_err).

Absolute Zt: res_high_po sheet resistance is 277 to 370 Ohm/sq against 325
(kit ll/hh), +-14.5 %: +-1.2 dB on Zt. At the lowest code A is near 1 (sec.
2) and dZt/Zt = dA/A / (1+A) = 0.45 dA/A; the constant-gm bias holds gm R
to first order only (square law), so allow +-30 % on A over PVT: +-1.2 dB
more at 60 dBOhm, +-0.3 dB at 76 dBOhm. Hence the +-3.0 dB limit of row
zt_abs; the steps (a ratio of like resistors and of nearly equal A) carry
the accuracy, +-0.5 dB.

## 7. Noise budget at 100 MHz, top code

eq. (2) with the amplifier noise referred to the input:

    EIN^2 = 2kT/RF + vn^2 (1 + (w 2RF Cin)^2) / (2RF)^2

RF = 3.9 kOhm: 2kT/RF gives 1.46 pA/rtHz. At 100 MHz, w 2RF Cin = 2.4, so
the amplifier term is vn x 0.33 mS: stage 1 (pair gm 4 mS degenerated by
150 Ohm legs, resistive loads) and stage 2 (seen through g1 = 1.8) give
vn near 8 nV/rtHz, 2.7 pA/rtHz. Total about 3.1 pA/rtHz against the 5
pA/rtHz limit (sim: 3.5 pA/rtHz schematic, 3.65 extracted). The degeneration that buys IM3 at the
lowest code costs about 0.6 pA/rtHz here; the lowest code itself is
noisier (RF = 0.86 kOhm: 3.1 pA/rtHz from RF alone) but carries the largest
signals.

## 8. Linearity

At the lowest code the loop gain is near 1, so the input pair sees almost
the full output swing: 150 mV peak differential for the 300 mVppd
two-tone envelope. A plain pair with Vov = 0.16 V gives about -38 dBc IM3
there; 150 Ohm source legs (gm Rs = 0.6) bring it to about -44 dBc at tt.
IM3 falls with the loop gain: -55 dBc at 68 dBOhm, -58 dBc at 76 dBOhm.

## 9. Figure of merit

FoM = Zt(Ohm) BW(GHz) / P(mW) (article eq. 4). Hand estimate: 6310 Ohm x
0.3 GHz / 6.5 mW = 291 Ohm GHz/mW for a 300 MHz design; the schematic's top
code reaches 0.5 GHz (sim), about 485. Article Table 1: this work 315 (60 to
76 dBOhm, 300 MHz, 6 mW, 65 nm, 1.2 V), [18] 511, [6] 70, [8] 47, [9] 24.
The datasheet (docs/datasheet.md) gives the measured figure.

## 10. Limits

Every row of the brief's table keeps its limit; no brief figure is
revised. The rows the brief implies (zt_abs, ein_int, cm_err, cmfb_dc,
cmfb_pm, psrr1m, psrr100m) carry their reasons in spec/spec.md; zt_abs
rests on section 6 above.

## 11. Input noise after extraction, and the photodiode range

Issue 10 left `ein100` failing on the R+C view at ff-hh, 1.62 V, 125 C
(code 1111, 5.35 pA/rtHz; schematic 4.60, C only 4.83), and issue 14 asks
for the whole core table over a photodiode of 0.3 to 0.6 pF plus 150 fF of
pad and ESD capacitance per pin at every matrix point. This section gives
what limits both, measured on today's circuit, and why no resize of it
reaches either; docs/design-corners.md ("The extracted view over the
matrix") has the experiments behind it.

**Where the noise comes from.** Device by device (ngspice noise with
per-generator output, `build/` scratch decks of the noise bench at code
1111, ff-hh 1.62 V 125 C, Cpd 0.45 pF), share of the output noise power:

| source | schematic | R+C |
|---|---:|---:|
| stage-2 NMOS sinks XLA/XLB | 28 % | 32 % |
| stage-1 NMOS sinks XLA/XLB | 14 % | 16 % |
| stage-2 pair | 13 % | 13 % |
| feedback arrays RF | 11 % | 5 % |
| stage-1 pair | 9 % | 9 % |
| stage-1 loads (RL1 arrays, XRLA/XRLB) | 10 % | 5 % |
| stage-1 degeneration XRGA/XRGB | 7 % | 4 % |
| stage 3 (pair, sinks) | 5 % | 5 % |
| wiring R of the sink gate nets XS2.g, XS3.g, of a_p/a_m and INP/INM | - | 8 % |

At that point stage 2's pair has gm = 2.39 mS and each of its sinks 2.49
mS at 0.31 mA (Vdsat 0.21 V): the sinks carry the whole stage current (the
RL2 arrays carry none), so their noise current equals the pair's. Stage 1
gains only 1.3 to 1.8 at the top code (a 680 Ohm base unit of RL1 beside
2.5 kOhm loads, gm_eff = 2.4 mS with its 145 Ohm legs), so stage 2 reaches
the input almost undivided: stage 2 is 44 % of the noise, stage 1's own
sinks another 14 to 16 %.

Eq. (2) with the input capacitance: the amplifier's voltage noise en
reaches the input as en x w x Cin. Measured on the R+C view at that point,
ein100 = 4.16 / 5.35 / 6.60 pA/rtHz at Cpd = 0.3 / 0.45 / 0.6 pF, and with
150 fF of pad per pin 4.74 / 5.55 / 6.39 / 7.23 pA/rtHz at 0.3 / 0.4 / 0.5 /
0.6 pF (`drtia sim noise -view rc -code 1111 -corner ff-hh -vdd 1.62 -temp
125 -short -cpd 0.3p,0.4p,0.5p,0.6p -cpad 150f`): 8.1 pA/rtHz per pF, an
effective differential en of 8.1e-12 / (2 pi 1e8 x 1e-12) = 13 nV/rtHz.
2kT/RF of the top code is about 1.5 pA/rtHz. For 5 pA/rtHz at 0.6 pF plus
pads the amplifier part must fall from 7.1 to 4.8 pA/rtHz: en to 0.67 of
today's, 55 % less noise power, which is more than all of stage 2 (44 %).
That needs stage 1 to gain about 2.5 times more at the top code and its
sinks out of the signal path, with no current to spend: idd is 5.94 mA of
6 mA at ff-ll 1.98 V 125 C, where the reference runs at 1.45 times its
typical current. More stage-1 gain at the top code also raises the top
code's loop gain, which the next paragraph forbids.

**Why the loop does not stretch over 0.3 to 0.6 pF.** The closed loop is
close to second order, with wn^2 = (1+A) wA / tau_in and
Q ~ sqrt((1+A) / (wA tau_in)) (tau_in = 2RF Cin >> 1/wA, sec. 2): both
scale as Cin^(-1/2). The table allows Q <= 0.96 (1 dB of peaking) and, at
100 MHz, at most 1 dB of attenuation, which needs fn >= 140 MHz at
Q = 0.71 and fn >= 200 MHz at Q = 0.6. The input capacitance per
differential pair of pins is Cpd + Cpad/2 + about 0.06 pF of amplifier and
wiring, so 0.3 to 0.6 pF with pads is a ratio of 1.7 in Cin, 1.3 in Q and
fn. On the R+C view at 0.45 pF the matrix already fills the window at the
top code: 1.16 dB of peaking at ss-hh 1.98 V -40 C and 0.92 dB of
attenuation at 100 MHz at ff-hh 1.62 V 125 C (`drtia sim ac -view rc
-corner ...`). The loop gain moves with supply as well as with corner and
temperature: from 1.62 to 1.98 V the three stage gains at code 0000 rise
by 4, 8 and 6 % (ss-hh, -40 C, schematic), because the common-mode
reference vcm follows VDD, so the NMOS sinks get more vds (stage-3 sink
gds 133 -> 81 uS) and stage 1's resistive loads take more current, which
starves its sinks (140 -> 72 uA) and drops its output common mode 77 mV
below vcm, which raises stage 2's current. A 1.3 times wider Cin range on
top of that spread needs the loop's Q set by something that does not move
with PVT: a feedback capacitor per RF branch (switched with it, so that
RF x CF is the same at every code), or a common-mode reference that does
not follow VDD; both are new devices in the layout, not resizes.

## 12. Feedback capacitors per RF branch, stage-1 gain at the top code (issue 20)

Sec. 11 ends on a loop whose Q follows PVT and supply: on the R+C view the
low codes peaked at cold, high supply, while the top code lost 0.9 dB at
100 MHz at hot, low supply, and no resize moved one without the other.
Issue 20 adds the damping that sec. 11 names: a MiM capacitor CF across
the RF base element and across the two shortest RF branches, switched with
its branch (spice/rf_array.spice). With the damping no longer taken from
the loop gain, the top code can have more of it, which is what lowers its
noise (sec. 7, sec. 11: stage 2 and stage 1's sinks were 60 % of the input
noise because stage 1 gained 1.3 to 1.8 at 1111).

**Where CF sits.** Each capacitor's top plate (metal4, the plate with less
parasitic capacitance) is on the RF array's input end a (INP or INM); the
bottom plate (metal3, with its plate-to-substrate capacitance) is on the
base's other end b (OUTM or OUTP, a low-impedance node) or on the
branch's switch node, so a branch's capacitor leaves the loop with its
resistors when its switch opens. At the top code every branch hangs off
a through its open switch: its capacitor, its string and the switch's
off capacitance add about the bottom-plate capacitance to the input, a
few fF against 450 fF of photodiode.

**Per code** (tt, 27 C; RF from a scratch AC deck of drtia_rf_array
alone, its switches on at 0.6 V; CF from the kit's MiM model, 2 fF/um2 on
(w + 0.15)(l + 0.15); loop gain A from the step bench's Zt at typ,
Zt = 2 RF A / (1 + A); fz = 1 / (2 pi RF CF)):

| code | RF (Ohm) | CF (fF) | RF CF (ps) | fz (GHz) | A at typ |
|---|---:|---:|---:|---:|---:|
| 0000 | 799 | 149.6 | 119 | 1.33 | 1.93 |
| 0001 | 1174 | 81.9 | 96 | 1.66 | 2.42 |
| 0011 | 1717 | 58.2 | 100 | 1.59 | 3.23 |
| 0111 | 2491 | 58.2 | 145 | 1.10 | 4.99 |
| 1111 | 3630 | 58.2 | 211 | 0.75 | 9.52 |

RF x CF is held near 100 ps on codes 0001 and 0011, where the loop has
bandwidth to spare (fn 630 to 720 MHz at typ) and the capacitor only
damps; code 0000 has 119 ps, because the extraction's wiring C on the
stage outputs lands there first (the R+C view peaked at 0000 before, and
with 100 ps still gave 0.85 dB at ss-hh 1.98 V -40 C; design-corners,
issue 20, step 10). On the two top codes it is larger, 145 and 211 ps:
there the loop gain is larger (A = 5 and 9.5 with the new RL1 array,
below), and CF holds the Q that the extra gain would raise. Branches 3
and 4 have no capacitor: 4 fF (branch 3) and none (branch 4) were what
equal RF x CF per code asked for, and the 1.3 x 1.3 um capacitor that 4 fF
needs would have been a part of its own in the capacitor row; code 0011
keeps 58 fF (no change at the nine bounding points).

**Q per code.** A two-pole fit (|H|^2 = 1 / ((1 - x^2)^2 + x^2/Q^2), x =
f/fn, to each code's -3 dB frequency and its attenuation at 100 MHz;
the capacitor's zero is not in the fit, so Q is indicative) on the
schematic at typ gives Q = 0.58 / 0.59 / 0.57 / 0.55 / 0.54 for codes 0000
to 1111, at ss-ll 1.98 V 27 C (fastest loop, smallest RF CF)
0.67 / 0.66 / 0.64 / 0.64 / 0.69, and at ff-hh 1.62 V 125 C (slowest
loop, largest RF CF) 0.44 / 0.47 / 0.46 / 0.43 / 0.41 with att100 at most
0.64 dB (code 1111); results of the full-form matrix run below. No point
of the matrix peaks on the schematic (peak 0.00 dB), where before the
loop gave up to 0.80 dB (design-corners).

**RF x CF over the R and C corners.** res_high_po and the MiM move
together in the kit's corners: ll has low R (-14.5 %) and low C, hh high R
(+14.5 %) and high C. The kit's MiM parameters (rescap files of the
combined library: sw_cap_mim_ca 2.00 +0.23 / -0.22 fF/um2, sw_cap_mim_dw
0.15 +-0.095 um) give the three capacitors (l = 4 um, w = 6.86 / 5.61 /
2.71 um; branch 1's is w 8 um) +15.6 to +16.2 % at hh and -14.2 to -14.7 % at ll, so RF x CF
moves by x1.33 (hh) and x0.73 (ll): the zero moves the same way as the
loop's own speed at a given R corner (hh: high R and slow loop, ll: low R
and fast loop) and so damps most where the loop is fastest only at the
MOS corner. That is why the low codes are overdamped at ff-hh (Q 0.41 to
0.48) and why the top code's att100 (0.64 dB at ff-hh 1.62 V 125 C) is the
row CF costs; with CF at 1111 sized for Q about 0.7 at ss-ll 1.98 V 27 C,
att100 keeps 0.36 dB of margin on the schematic.

**Stage-1 gain at the top code.** RL1 (spice/load_array.spice) is now a
base of 3 units (was 1) with branches of 14, 7, 10 (5s x 2p) and 2 units
(b1 to b4; were 7, 5, 6, 5), beside XRLA/XRLB of 2.96 kOhm (l = 11.65 um,
was 2.59 kOhm: they keep 60 % of the stage's current now that its tail is
14 Ib, not 16). With the unit at 681 Ohm (tt) the stage-1 load per side is,
for codes 0000 to 1111, 406 / 423 / 465 / 640 / 1209 Ohm against 345 /
372 / 418 / 466 / 540 Ohm before: x1.18 / 1.14 / 1.11 / 1.38 / 2.24, and
with gm1 about 9 % lower at 14 Ib, a stage-1 gain of x1.07 / 1.04 / 1.01 /
1.25 / 2.04. The top code's loop gain doubles (A = 9.6 at typ), which
takes stage 2 and stage 1's sinks down by a factor 2 in input-referred
voltage: ein100 falls from 4.60 to 3.93 pA/rtHz at ff-hh 1.62 V 125 C
(schematic). Branch 1 of RL1 went from 7 to 14 units to raise the loop
gain at 0000 (A = 1.93 at typ): it centres the 0000 -> 0001 step, whose
spread over PVT is the widest because 1 / (1 + A) is largest there, and
adds 0.6 dB to IM3 at 0000 (-41.36 to -41.92 dBc at sf-ll 1.62 V -40 C).

**Steps and absolute Zt (the RF retrim).** A loop gain that differs from
code to code makes the steps follow PVT: Zt_k = 2 RF_k A_k / (1 + A_k), so a
step's error moves with A_(k+1) / A_k. The RF strings were re-cut in a
finer unit (l = 1.42 um, 605 Ohm at tt; was 4.67 um, 1353 Ohm): base 6s,
branches 4s, 6s, 9s and 13s (were 3s, 2s, 3s, 4s, 6s), which sets each
code's RF within 0.1 dB of the value that centres its step's spread over
the nine points that bound the matrix (the spread, measured, is about
+-0.2 dB a step). The array is 38 units a side plus 4 dummies, drawn in
two rows.

**Stage-2 CMFB.** Its DC loop gain is T = (gm_cp / 2) / gm_XCD x gm_sink
ro_sink: with XCD a copy of the sinks (same L and current density) this is
(gm/I)_cp / (2 (gm/I)_sink) x (gm/I)_sink V_A = (gm/I)_cp V_A / 2, set by
the CMFB pair's gm/I and the sinks' Early voltage (their L), not by the
mirror ratio or the current. The mirror ratio sets the non-dominant pole
at the sinks' gates: gm_XCD over the sinks' and XCD's gate capacitance,
about wT(sink) / (2 ratio + 1). Measured at the nine points (schematic):
with the 38.4 um sinks (L = 0.45) and a 37.5 um pair, ratio 3.5 gave 39 degrees
(ss-ll 1.98 V 27 C, 1111), ratio 3 42.8 degrees, ratio 2.5 47.6 degrees; L = 0.6 sinks
added 1 dB of T and took 5 degrees; a 45 um pair adds about 0.4 dB of T
(more gm/I) and takes 2.5 degrees. Final: ratio 2.25 (XCD 17.1 um, CMFB
tail 5.76 Ib), the 45 um pair, the stage's tail at 13 Ib: over the matrix
cmfb2_dc 21.43 dB and cmfb2_pm 47.6 degrees at worst; the R+C view takes
about 1.1 dB of T (its wiring R, design-corners).

**Current budget** (units of Ib, the reference current: about 50 uA at tt
27 C, 73 uA at ff-ll 1.98 V 125 C, sec. 5 and design-corners sec. 1):

| branch | before | now |
|---|---:|---:|
| stage 1: tail, CMFB tail | 16 + 0.8 | 14 + 0.7 |
| stage 2: tail, CMFB tail | 12 + 4 | 13 + 5.76 |
| stage 3: tail, CMFB tail | 38 + 3.8 | 37 + 3.7 |
| bias: XN1 (replica), XN2 (vcm) | 2 | 2 |
| total in the core | 76.6 | 76.16 |

idd (core plus its reference) is 3.95 mA at typ and 5.97 mA at ff-ll
1.98 V 125 C, the matrix's highest point (limit 6 mA): the current moved
from stage 3 to stage 2's CMFB and from stage 1 to stage 2, none was added.
