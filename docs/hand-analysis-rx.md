# drtia receiver chain (phase 2): hand analysis

The level plan behind `spice/rx.spice` (core + VGA + driver + shared bias)
and the phase-2 tables `spec/spec_vga.md`, `spec/spec_driver.md`,
`spec/spec_rx.md`, whose reasons cite the sections below as "rx sec. N".
Article figures: ../shared/refs (Royo et al. 2019), Sec. 3. Numbers marked
*sim* are from `drtia sim ... -block vga|driver|rx` at tt, 1.8 V, 27 C;
everything else is arithmetic.

## 1. Level plan and gain range

The article's front end holds EVM < 3 % over 20 dB of optical input
(Sec. 3.2). The photocurrent is proportional to the optical power, so 20 dB
of optical power is a factor 100 in photocurrent: 40 dB of photocurrent
(and of RF power at the output). The core covers 16 dB (60 to 76 dBOhm in
4 dB steps); the VGA must add the other **24 dB, 0 to 24 dB in 4 dB steps**
(7 states, a 6-bit thermometer code like the core's 4-bit one). The AGC then
has 11 code pairs, 40 dB in 4 dB steps, and holds the output **within a
4 dB window** (between the window's top and 4 dB below it, +-2 dB about its
centre). It steps the core first (noise, sec. 4): pairs `0000:000000` to
`1111:000000`, then the VGA: `1111:000001` to `1111:111111`.

| point | strongest signal | weakest signal |
|---|---|---|
| photocurrent, two-tone envelope | 300 uApp (each tone 75 uA peak) | 3 uApp (0.75 uA peak) |
| core | 60 dBOhm, 300 mVppd (its IM3 swing; 270 mVppd as built, below) | 76 dBOhm, 19 mVppd |
| VGA (gain) | 0 dB, 300 mVppd (0.4 dB, 280 mVppd as built; 1.2 dB in the first design) | 24 dB, 300 mVppd |
| driver (-7.5 dB into 2 x 50 Ohm; -7.0 dB as built) | 125 mVppd across the loads | 125 mVppd |
| transimpedance to the loads | 52.5 dBOhm (sim 54.2; first design 55.1) | 92.5 dBOhm (sim 94.0; first design 95.0) |

As built, the chain after the core has about 1 dB more gain than the plan
(the VGA's fixed amplifier 0.4 dB, the driver 0.5 dB; sec. 2 and sec. 13;
the first design's VGA gave 1.2 dB, and at -40 C up to 3 dB), so the core
reaches the stated output at about 270 mVppd, not at its 300 mVppd IM3
swing: at the sign-off matrix's cold corners the core's own distortion and
compression set the chain's (sec. 11). The VGA's gain no longer rises at
-40 C (sec. 13), so there the core runs 1 to 2 dB closer to its swing than
with the first design.

The window's top is the table's row; 4 dB below it the core and VGA run at
190 mVppd and the loads see 79 mVppd. 125 mVppd across 100 Ohm is 31 mV
peak per tone, -23 dBm per tone, -20 dBm in all: a usual level for the IF
input of an upconverter, and well inside a 50 Ohm instrument's range. A
2 dB VGA step would halve the window but needs 13 states; the 4 dB step
keeps one step size and one code scheme along the chain, and the step
accuracy (+-0.5 dB, as the core's) bounds the window at 5 dB.

**VGA topology: a switched resistive ladder ahead of a fixed amplifier.**
A 10 kOhm differential ladder of res_high_po_5p73 segments across the core
outputs has taps at 10^((4k-24)/20) of the input; one NMOS switch per side
and tap (decoded from the thermometer code, selk = Gk and not G(k+1))
connects the selected tap, through a MiM coupling capacitor, to the gates
of a fixed amplifier of about 24.5 dB: stage 1 a current-ratio stage (an
NMOS pair with 1/gm NMOS loads at its own current density and PMOS bleed
sources, gain set by a ratio of mirrored currents), AC-coupled (sec. 6) to
stage 2, an NMOS pair (11 Ib, 1.57 kOhm loads to VDD). Sec. 13 gives the
amplifier's analysis; the first design (a PMOS pair with 3.9 kOhm loads,
then an NMOS pair with 1.14 kOhm loads, both gm*R) spread -3.0 to +3.0 dB
over the sign-off matrix (sec. 11). Why:
- the steps are ratios of like resistors, as the core's; the switches carry
  no DC current (they drive gates), so their resistance is not in the
  ratio. A degenerated pair with switched degeneration would make the step
  a gm*R ratio that moves with PVT at high gain, and a closed-loop VGA with
  0.5 dB accuracy at 100 MHz and 24 dB of gain needs a loop gain of about
  20 dB there, a GBW near 16 GHz;
- the amplifier always sees the same level (12 to 19 mVppd: the AGC holds
  its output at 190 to 300 mVppd), so its IM3 does not depend on the code;
- at the top gain the ladder is bypassed (the tap is the input pins) and
  only the amplifier's noise is added, where the signal is weakest (sec. 4).
Each tap's Thevenin resistance (at most 2.5 kOhm differential) plus its
switch, with the amplifier's input capacitance (the pair's Cgs and its
Cgd times 1 + the stage-1 gain), is the pole that sets the VGA's bandwidth
at the middle codes (sec. 13); the off switches' capacitance couples the
other taps in at about 1e-3. Measured (sim, sec. 13): 0.44 to 24.4 dB at
100 MHz at typ, bandwidth 356 MHz at the slow point (code 001111).

Bandwidth: the core gives >= 150 MHz and <= 1 dB at 100 MHz; a VGA pole
above 300 MHz and a driver pole above 500 MHz cost under 0.5 dB and 0.2 dB
at 100 MHz, so the chain keeps the core's 150 MHz (rows vga_bw, drv_bw,
rx_bw) and its flatness over 80 to 120 MHz stays within 1 dB (rx_flat).

## 2. The 50 Ohm driver

**Differential, source (back-) terminated.** Each side is an NMOS source
follower (W = 200 um, L = 0.15, 1.98 mA = 40 Ib, gm 28.7 mS *sim*) whose
body is tied to its source (an isolated p-well in deep n-well), with a
series resistance of 17 Ohm; the output resistance per side is 1/gm + 17 =
34.9 + 16.8 = 52 Ohm (sim 53.0 with six res_high_po_5p73 l = 0.5 um,
101 Ohm each, in parallel). The followers' gates are AC-coupled from the
VGA (sec. 6).
**The 17 Ohm as laid out** (issue 13): the layout puts about 4 Ohm in
series with the drawn resistors, which no wiring width removes: the
followers' source contacts (licon, 185 Ohm a cut in the kit's extraction:
about 1 Ohm for the 40 fingers), the resistors' heads (0.6 Ohm) and the
wiring from the followers to the resistors and on to the pins (wide
straps and top-edge pins, `route.tcl` widen: 2.0 + 0.6 Ohm at typ, from
10.8 + 18.5 Ohm at minimum width; `drtia pex -block rx`). With six units
the R+C view's output resistance at the slow point was 72.4 Ohm (S22
-14.2 dB, the schematic's 67.2 Ohm, -16.0 dB), so the back-termination is
seven units, 14.5 Ohm: the schematic then gives 36.7 / 64.5 Ohm (S22
-16.1 / -17.1 dB) at the fast / slow point and the R+C view S22 -18.7 /
-15.1 dB (69.2 Ohm at the slow point; drtia check -block rx -view rc
-short), the drawn output resistance the 17 Ohm of the plan. Eight units would
centre the R+C view (39.2 / 67.7 Ohm) but leave the schematic at
35.1 Ohm, -15.03 dB, at the fast point.
Each pin drives a 50 Ohm load, AC-coupled off chip (100 Ohm differential).
- Differential because the next block is an IF-to-RF upconverter whose
  Gilbert-cell IF port is differential; the chain stays fully differential
  from the photodiode (common-mode and supply rejection, even-order
  products cancelled, constant supply current). A single-ended 50 Ohm
  instrument takes it through a balun, as in the article's optical set-up
  (Sec. 3.2, Fig. 8); the article's own driver has a 50 Ohm output
  resistance (Sec. 3).
- Back-termination because the match is then set by a resistor and a 1/gm
  that the bias holds, over all frequencies of interest, and the receiver
  sees a matched source whatever the load's own match. An active
  (feedback-synthesised) 50 Ohm saves the 6 dB of the series resistor but
  its match depends on the loop gain at 100 MHz, which this supply and
  current cannot hold to 10 %; at -20 dBm the 6 dB of swing is affordable.
  A current-mode (open-drain) driver into 50 Ohm || 50 Ohm needs twice the
  signal current of a voltage-mode follower for the same load voltage.
- Return loss: against a load with 10 dB return loss (|GammaL| = 0.32), an
  output with 15 dB (|GammaS| = 0.18) keeps the round-trip ripple at
  |GammaS GammaL| = 0.056, +-0.5 dB: **S22 <= -15 dB** at 100 MHz (rows
  drv_s22, rx_s22), i.e. 35 to 69 Ohm. The spread (sim): 38.8 Ohm at the
  fast point, 66.9 Ohm at the slow point. Both parts move the same way:
  res_high_po +-14.5 %, and 1/gm, which the shared bias makes follow R
  (its current rises where R is low) and which falls with mobility at
  -40 C. The split between 1/gm and the resistor is set so that S22 has
  about the same margin at both ends (Zslow x Zfast near 50^2: -16.5 and
  -17.9 dB, sim; over the matrix -16.2 dB at sf-hh 1.62 V 125 C, sec. 11).
- Body tied to source: with the body on VSS the follower loses
  gm/(gm+gmb), 0.8 dB at typ and 1.3 dB at the slow point (gmb/gm about
  0.16), and its Vgs rises with the source voltage; tied to the source,
  the gain is gm Rtot/(1 + gm Rtot) with Rtot = 17 + 50 Ohm and the output
  resistance is 1/gm alone. The isolated p-well's junction to the deep
  n-well (tied to VDD) adds capacitance on the output node, a pole far
  above 1 GHz at 50 Ohm; the layout (issue 13) draws the deep n-well.
- Gain: Vload/Vin = 50/(50 + 50.4) = -6.0 dB, less the input coupling's
  0.6 dB (the gate's capacitance against the 2.9 pF: sec. 6) and the
  VGA's output loading: sim -7.1 dB at typ, -8.2 dB at the slow point
  (row drv_s21 >= -9 dB). The first design (body on VSS, DC-coupled)
  gave -7.3 and -8.6 dB.
- Current: 40 Ib (1.98 mA) per side and a reference of 1 Ib, 81 Ib in all
  (sim 3.95 mA; 42 Ib gave 6.06 mA at ff-ll and fs-ll 1.98 V 125 C,
  over row drv_idd's 6 mA). Three figures bound it. (1) 1/gm near 35 Ohm: with
  W = 200 um the follower runs at 10 uA/um, where gm/Id is 14; a wider
  follower reaches the same gm with less current but its gate capacitance
  loads the VGA's outputs (W = 320 um at 1.6 mA, body on VSS: driver
  bandwidth 570 MHz and S21 -9.2 dB at the slow point, both failing).
  (2) The swing: 200 mVpp across the loads (sec. 3) is 1 mA peak per
  side, which a class-A follower must carry on top of its sink; a
  follower of current I and transconductance gm into Rtot has a two-tone
  IM3 of about (3/32)(i/I)^2/(gm Rtot), with i the current of one tone
  (0.31 mA at the stated output): (3/32)(0.31/1.98)^2/1.9 = -58 dBc
  (sim -61.1 dBc typ, -57.8 dBc slow; row drv_im3 <= -46). (3) The
  chain's compression at the slow point (row rx_vsw_1db >= 200 mV): the
  core at its lowest code brings most of the 1 dB there, and the
  driver's share grows as (i/I)^2; with the body on VSS, 36 Ib per side
  (W = 240 um) measured 200 mV and 42 Ib 206 mV; with the body tied and
  the coupling, 227 mV at 42 Ib and 242 mV at 40 Ib with the VGA's
  1 dB more (more gain after the core, so the core runs at a smaller
  swing for the same output).
  The first design (50 Ib per side, a 4 Ib reference) drew 5.2 mA; the
  receiver then drew 12.1 mA at the fast point once the core's corner
  redesign had raised the core to 3.98 mA (docs/design-corners.md).

## 3. Output swing and IM3 from the 64-QAM EVM budget

EVM < 3 % (article Sec. 3.2) is an error 30.5 dB below the signal. Budget:
2 % (-34 dB) to noise, 2 % (-34 dB) to distortion, which leaves 1 % for the
upconverter, phase noise and the rest (sqrt(9 - 8)). The intermodulation of
a multi-carrier (OFDM) signal lands about 3 dB above the two-tone IM3 at the
same rms, so **the chain's two-tone IM3 must be <= -38 dBc** (-35 dB, 1.8 %)
at the stated output (row rx_im3). The core is allowed -40 dBc at its
300 mVppd (brief); the VGA and the driver get -46 dBc each at theirs:
powers add to 10^-4 + 2 x 10^-4.6 = 10^-3.82, -38.2 dBc (rows vga_im3,
drv_im3). Rows vsw_im3 give the same limits as the swing at which IM3 reaches
them (extrapolated with IM3's 2 dB/dB slope).

Swing at 1 dB compression: the two-tone output has an rms equal to one
tone's peak; an OFDM signal of that rms with a 10 dB peak-to-average ratio
peaks at 3.16 times it. At the loads (31 mV per tone) that is 99 mV peak,
**200 mVpp** (drv_vsw_1db, rx_vsw_1db); at the VGA output (75 mV per
tone) 237 mV peak, **480 mVpp** (vga_vsw_1db).

The VGA's amplifier sees 12 to 19 mVppd; its second pair sees 75 mVppd for
300 mVppd out: a square-law pair at Vov = 0.15 V gives IM3 of about
(3/32)(18.75 mV / 0.15 V)^2 = -57 dBc (sim -58 dBc). The driver's follower
is linearised by its local feedback gm (17 + 50 Ohm) = 2.0 (sec. 2:
-60 dBc at 125 mVppd, sim -62 dBc). The chain's IM3 is the core's at the
strongest signal: sim -48 dBc at typ, -43 dBc at the slow point.

**The blocks' products add in amplitude, not in power.** All three blocks
compress (their third-order terms have one sign), so at the same phase of
the tones their IM3 products add as voltages: the budget above (powers,
-38.2 dBc) is optimistic, amplitudes give 10^-2 + 2 x 10^-2.3 = -34 dBc
for blocks at their limits. Measured at sf-ll, 1.62 V, -40 C, the core's
worst corner for IM3 (docs/design-corners.md), in the first design: the
core at its output there (310 mVppd) -40.0 dBc, the VGA -52.4 dBc, the
driver -60.5 dBc: powers give -39.7 dBc, amplitudes -37.5 dBc, the chain
measured -37.15 dBc. The limits stay (rows vga_im3 and drv_im3 are the
blocks' shares, fixed with the table); the design keeps the VGA and the
driver 6 dB and more inside them and runs the core below its IM3 swing
(sec. 1), so that the amplitude sum meets row rx_im3 (sec. 11).

## 4. Noise

Core at its top code: 3.5 pA/rtHz at 100 MHz (sim, spec.md ein100) times
|Zt(100 MHz)| = 6.4 kOhm is 22 nV/rtHz differential at its output. **The
VGA and the driver may raise the chain's input noise by at most 1 dB**
(rows rx_ein_rise, rx_ein100 = 5 pA/rtHz + 1 dB = 5.6 pA/rtHz): the
added noise may be 0.51 of the core's, 11 nV/rtHz at the VGA input at top
gain (row vga_en100: 10 nV/rtHz).

VGA at top gain (the current-ratio stage 1 of sec. 13): the stage-1 pair
(gm 3.1 mS; the kit's NMOS at L = 0.18 shows an excess-noise factor near 2)
about 5 nV/rtHz, the two top-tap switches (12 um, about 200 Ohm each)
2.5 nV/rtHz, its 1/gm loads and PMOS bleed sources (their noise currents
over gm1) 2.5 nV/rtHz together, stage 2 referred back about 1 nV/rtHz:
sim 7.0 nV/rtHz at typ, 9.0 at the slow point (the first design, a PMOS
pair with resistive loads: 6.0 and 9.0). The driver is 24 dB further on.
The chain's rise: sqrt(1 + (7/22)^2) = +0.42 dB (sim 0.36 dB at typ,
0.55 dB at the fast point; ein100 3.79 pA/rtHz at typ).

The weakest signal: 0.75 uA per tone, 0.75 uA rms, against 3.63 pA/rtHz over
the 16.6 MHz of an 802.11a channel (14.8 nA): SNR 34.1 dB, EVM 2.0 %: the
noise budget of sec. 3 is what sets the weakest usable signal, and the 1 dB
left to the VGA and the driver is all there is (the photodiode's shot noise
is not in these figures). Below top gain the ladder and the amplifier's
noise referred to the core's output grow as 1/(tap ratio), but the
photocurrent grows by the same factor: the chain's SNR at pair k is at least
that at the weakest signal (row rx_ein_agc: ein100 at pair k less 4 dB per
step above the weakest; sim: highest at the weakest pair).

## 5. Currents

| block | current | from |
|---|---|---|
| core (drtia_core) + drtia_bias | 3.98 mA | spec.md idd (sim 3.98 mA since the corner redesign, docs/design-corners.md; the plan had 3.6 mA) |
| VGA | 8 Ib + 11 Ib + Ib/2 bleed reference = 19.5 Ib, 0.99 mA (first design 8 + 16 + 1 Ib, 1.22 mA) | sim 0.99 mA, 1.44 mA at fs-ll 1.98 V 125 C (row vga_idd <= 1.5 mA: 19.5 Ib times the reference's 1.45 at its hottest, lowest-R points, sec. 13) |
| driver | 2 x 40 Ib = 4.0 mA | sim 3.95 mA (row drv_idd <= 6 mA; sec. 2) |
| shared bias mirrors | 5 Ib = 0.25 mA (turn-around, the VGA's two sourced references, the driver's reference, one Ib more for the core than drtia_bias alone gives) | sim 0.26 mA |
| receiver | 9.5 mA, 17.1 mW at 1.8 V | sim 9.19 mA at typ, 10.6 mA at the fast point, 13.5 mA at ff-ll 1.98 V 125 C (row rx_idd <= 12 mA; sec. 13) |

The row's 12 mA is the level plan's 9.9 mA at typ (3.6 + 1.2 + 4.8 +
0.3 mA) with 20 % for the fast point. Every current in the chain is a
mirror of the one reference, so the receiver's current follows it over PVT
as the core's does: 0.92 of typ at the slow point, 1.16 at the fast
point, 1.48 at ff-ll, 1.98 V, 125 C (14.0 mA there; the core alone goes
from 3.98 to 5.93 mA). So the 20 % holds at the fast point (-40 C) but not
at the matrix's hot, low-R corners (sec. 11): with every block's current
tied to the one reference, the receiver would have to draw at most
12/1.48 = 8.1 mA at typ to meet the row there, 4.1 mA for the VGA, the
driver and the mirrors together, while the driver alone needs about 3 mA
for the 1 mA peak of its swing at the slow point (sec. 2). Sec. 13 takes
this up again with the VGA of 19.5 Ib: the driver's class-A followers are
what keeps the row from being met.

**Shared bias (spice/rx_bias.spice).** It instantiates drtia_bias (the
core's constant-gm reference, unchanged, whatever its sizes) and sinks its
Ib in an NMOS diode XN0; NMOS mirrors and a PMOS turn-around give the core
its sourced Ib and the VGA and the driver their references. Every gain in
the chain is then gm*R with R of res_high_po, as in the core. Row
rx_ib_core holds the core's current within 3 % of the reference (1.5 % of
gm, under 0.1 dB of Zt). The error of the two mirrors is set by drain
voltages: XN1's drain sits at VDD - Vsg(XP0), XN0's at its Vgs, and at
1.62 V, -40 C with slow PMOS (fs) the PMOS diode takes 1.27 V, so XN1's
drain is 0.39 V below XN0's; the kit's NMOS change their current by about
5 %/V there even at L = 4 um (sim, 0.3 to 0.7 V). The first mirrors (NMOS
W = 8 L = 1, PMOS W = 80 L = 1 um) gave -5.0 % at fs 1.62 V -40 C and
-3.9 % at ss 1.62 V 27 C, and 2.1 % sigma under mismatch. Now: NMOS
W = 64, L = 4 um, PMOS W = 320, L = 2 um (weak inversion, a lower Vsg
lifts XN1's drain): -2.5 to +1.7 % at the points tried (sim; the matrix in
sec. 11), 0.46 % sigma (sec. 12).

## 6. AC coupling and offset

The core's outputs drive the ladder directly (the ladder carries no DC
current, its taps sit at the core's output common mode). The core may have
20 mV of differential offset (spec.md vos); times the VGA's 16 it would be
320 mV at the driver, more than its swing. So both VGA stages are
AC-coupled at their inputs. Stage 1 (since the revision of sec. 13): the
selected tap's node into the gates through MiM capacitors of 1.46 pF into
100 kOhm (res_high_po_0p35 l = 92 um) to the pairs' common-mode reference
vc2, a corner of 1.1 MHz; its operating point then no longer depends on
the core's common mode (sec. 7). Stage 1's output into stage 2: MiM
capacitors of 1.46 pF
(sky130_fd_pr__cap_mim_m3_1, 27 x 27 um) into 51 kOhm (res_high_po_0p35
l = 47 um) to the stage-2 common-mode reference: a corner of
1/(2 pi 51k 1.46p) = 2.1 MHz (sim 2.0 to 2.5 MHz; row vga_fl <= 5 MHz:
0.01 dB and 3 degrees at 90 MHz; the two VGA poles together: sim 1.9 to
3.1 MHz). Rows vga_vos20 and rx_vos20 apply the
core's 20 mV and hold the output offset.

**The VGA's own offset.** Stage 2 is DC-coupled to its loads and, in the
first design, to the driver: the mismatch of its pair (W = 40, L = 0.25:
about 1.5 mV sigma at its input) times its gain of 5, and of its
1 kOhm res_high_po_1p41 loads (0.4 V across 4.5 um2), gave 12.8 mV sigma
at the VGA's output and 10.9 mV sigma at the output pins (drtia mc
-block rx, sec. 12), against row rx_vos20's 10 mV. Larger devices would
cost the VGA's bandwidth (wide loads and a pair of twice the width still
left 6 mV sigma). So the driver's inputs are AC-coupled too: two MiM
capacitors of 27 x 27 um per side (2.9 pF) into 51 kOhm to the inputs'
common mode (the midpoint of two 100 kOhm res_high_po_0p35 across the
inputs), a corner of 1.1 MHz; the followers then sit at the DC point of a
DC-coupled driver. The pins' offset is the followers' own: 1.45 mV sigma
(sec. 12). The coupling costs 0.6 dB of S21 against the gates'
capacitance, which the body-tied followers give back (sec. 2). Two
high-pass poles (2.1 and 1.1 MHz) cost 0.02 dB at 80 MHz.

## 7. Headroom at 1.62 V

- VGA stage 1, first design (a PMOS pair DC-coupled to the core's common
  mode, the tail biased by a replica at the ladder's midpoint): the tail
  had no room above the pair's sources at 1.62 V, -40 and 27 C in the VGA's
  own benches (input held at 0.57 V; -189 mV at ss-ll 1.62 V -40 C,
  18 matrix points of row vga_hr), and at 125 C, low R, 1.62 V the pair
  itself was 74 mV from triode (its loads' drop 4 Ib R rises 1.2 times
  there). Now (sec. 13) both stages are NMOS pairs, AC-coupled at their
  inputs, on one input common mode vc2 = Vgs(XNR) + Ib x 7.2 kOhm: the
  tails keep Ib x 7.2 kOhm (0.36 V typ) less their vdsat at any supply
  and input common mode (sim 223 mV typ, 217 mV slow, row vga_hr); the
  stage-1 outputs sit one load Vgs below VDD (1.02 V typ, 0.86 V slow),
  the pair keeps 0.48 V of vds at the slow point and its PMOS bleed
  sources Vgs(load) = 0.7 to 0.8 V.
- VGA stage 2 (NMOS pair): the same vc2; its outputs sit at
  VDD - 5.5 Ib x 1.57 kOhm (1.36 V typ, 1.14 V slow).
- Driver: the followers' gates sit at the VGA's output common mode
  (1.37 V typ), their sources one Vgs below (body tied: 0.75 V typ, no
  body effect): 0.62 V typ, 0.40 V slow (sim), against a sink Vdsat of
  0.19 V (W = 160 um, L = 0.5, 40 fingers of the reference's 4 um). The
  sink keeps 436 mV typ and 157 mV at the slow point with no signal (sim,
  row drv_hr), against a source swing of 42 mV peak per side at the stated
  output (125 mVppd at the loads, x (17 + 50)/50).

## 8. Average photocurrent and its cancellation (spice/dcc.spice)

**How much.** The photocurrent is Iavg (1 + m s(t)): the signal rides on
an average current set by the optical power, and both follow the optical
level, so the AGC's pair also fixes Iavg. The strongest signal of sec. 1 has
75 uA rms; the light cannot go negative, so an OFDM signal of that rms with
its 10 dB peak-to-average ratio (sec. 3) peaks at 3.16 x 75 = 237 uA and
needs Iavg >= 237 uA (100 % modulation at its peaks). The article's optical
set-up (Sec. 3.2: a 5 mW laser, a 10 dB attenuator, 0.85 A/W) puts
0.5 mW x 0.85 A/W = **425 uA** on the photodiode at its strongest signal:
an rms modulation index of 75/425 = 18 %, peaks at 56 %. drtia takes
**Idc_max = 425 uA** (`lib/drtia/levels.tcl`); it falls with the optical
level, 2 dB of optical power per AGC pair, to 4.25 uA at the weakest
signal (pair k at the top of its window: 425 uA x 10^(-0.2 k)).

**What it does without cancellation** (measured at commit 19c31b6, before
drtia_dcc; `drtia sim op|ac -block rx -idc 0:425u:25u -code agc`, typ):
the whole Iavg flows through the core's feedback resistors. The core's
differential DC output goes to 0.17 V at 25 uA and stays at 0.27 to 0.41 V
beyond (it cannot swing further: the output folds back, the input pair
takes the rest), the photodiode is forward-biased by up to 0.44 V at
425 uA, and the VGA's DC-coupled first stage is driven off balance: the
chain's transimpedance at the AGC's pair falls by 0.6 dB at 50 uA, 2 dB at
100 uA and 13 dB at 425 uA (40.4 against 53.3 dBOhm). With each level's
Iavg in the EVM transient (`drtia evm -dc -short`, typ) the strongest
signal gave 28 % EVM and the next two 3.6 and 3.1 %. The core alone at
1111 is within 0.3 dB only to 50 uA.

**Where to take it out.** The current must not reach the feedback
resistors, so it is removed at the inputs:
- AC-coupling the photodiode (two series capacitors, bias resistors to the
  supplies) would also reverse-bias it, but the bias resistors' noise
  4kT/R at the input must stay under a tenth of the 5 pA/rtHz budget's
  power: R >= 6.6 kOhm each, and 425 uA through them drops 2.8 V. A
  resistor cannot carry the strongest level's current and stay quiet.
- A DC servo that offsets the core's output leaves the current in RF.
- A sink at INP and a source at INM carrying Iavg (this block): their
  noise is 4 kT gamma gm, gm proportional to Iavg in weak inversion (2qI),
  so it grows as sqrt(Iavg) while the signal grows as Iavg: at the weakest
  signal (4.25 uA) two devices give 2 x 2qI, 0.8 pA/rtHz referred to the
  photodiode, against the chain's 3.8 pA/rtHz (+0.2 dB; sim: ein100 3.77
  -> 3.85 pA/rtHz with 4.25 uA, pair 1111:111111). The photodiode's own shot
  noise at that current is 1.2 pA/rtHz (not in drtia's noise figures).

**The block.** Two integrators (PMOS pairs degenerated by 50 kOhm, 4.6 uA
tails, NMOS mirror loads):
- differential: the core's OUTP - OUTM through 200 kOhm / 0.4 pF low-passes
  (2 MHz: the 100 MHz signal arrives 34 dB down) onto 10 pF at the sink's
  gate. Loop gain at DC: the core's RF times the sink's gm times the
  integrator's gain; RF x gm is nearly the same at every pair (the AGC
  keeps RF x Iavg near 0.4 V: 2 x 0.4 V / Vov, about 3 in strong
  inversion, 1 at the weakest level in weak inversion), so the unity-gain
  frequency, about 3 x 15 uS / (2 pi 10 pF) = 0.7 MHz at most (hand
  estimate, not measured alone: the chain's lower corner with the DC
  current, 1.2 to 2.5 MHz, is mostly the VGA's AC coupling), stays two
  decades under the channel;
- common mode: the inputs' common mode (200 kOhm from each pin) against
  the outputs' drives the PMOS source through a 1:8 NMOS replica and a PMOS
  mirror, so sink and source carry the same current: any difference would
  flow through RF as a common-mode current and move the core's input common
  mode (with the replica alone and L = 0.15 um devices the mismatch was
  180 uA at 425 uA, 100 mV of input common mode).
- L = 0.5 um for sink (W = 40) and source (W = 160): their output
  conductance loads the core's input, where the loop gain is lowest at
  code 0000 (L = 0.15 um lost 1.0 dB of transimpedance at 425 uA,
  L = 0.5 um 0.16 dB). Sized for 425 uA at 1.62 V, ss, 125 C with the
  integrator's output below 1 V.
- Off dummies of both at the other pin: each input sees one NMOS and one
  PMOS drain. The block adds about 100 fF to each input pin (with the
  sense resistors, ein100 at the weakest pair 3.58 -> 3.77 pA/rtHz, typ).
- 0.5 mA more supply current at the strongest level (the cancelled
  photocurrent and its replica).

Rows rx_dc_* (bench rx_dc: each pair with its largest Iavg): the gain
moves by at most 0.5 dB (the AGC's step accuracy: sim -0.16 to -0.22 dB at
0000:000000), the photodiode's forward bias stays under 50 mV (sim 2.4 mV),
the core's DC output under the core's 20 mV offset limit (sim 3.5 mV), the
loop's lower corner under 5 MHz (sim 1.2 to 2.5 MHz, with the VGA's AC
coupling) and its high-pass peaking under 1 dB (sim 0.03 dB). The
photodiode sits at zero bias (within 2.4 mV): the brief's 0.45 pF is then
its zero-bias capacitance. A reverse bias needs one pin taken off the
core's input common mode, which the floating differential photodiode of the
brief does not have.

## 9. Photodiode capacitance, pads and ESD

The core is designed for 0.45 pF between INP and INM. In the receiver each
input pin also carries its bond pad and ESD protection to ground (until
issue 13 draws them they are bench capacitors, `-cpad`). Assumed
**Cpad = 150 fF per pin**: a 60 x 60 um metal5 pad (6.3 aF/um^2 to the
substrate in the kit's Magic deck: 23 fF, with fringe about 35 fF), a
double-diode ESD clamp sized for about 1 kV HBM (n+/p-well and p+/n-well
diodes of about 40 um^2 and 80 um of perimeter each: 1.35 fF/um^2 and
0.74 fF/um^2 of area, 0.036 and 0.099 fF/um of sidewall at zero bias, from
the kit's diode models: about 95 fF, less at the pins' 0.58 V) and 20 fF of
route: 150 fF. Between the pins two 150 fF to ground are 75 fF in series
for the differential signal, so the photodiode sees about 0.45 + 0.075 pF;
the common-mode path gets 150 fF per pin. `drtia check -cpd LO:HI:STEP
-cpad 150f` holds the whole table at each Cpd (results in
docs/receiver.md).

## 10. EVM (drtia evm)

An 802.11a-like symbol: 52 subcarriers at 100 MHz + k 312.5 kHz
(k = +-1 .. +-26), 64-QAM on every one, 3.2 us. The levels are the AGC's
window tops (sec. 1) in 2 dB steps of optical power, 75 uA rms at 0 dB to
0.75 uA at -20 dB, each at its pair.

- Noise: after one tap per subcarrier the error's power is the input noise
  over the 52 subcarriers, sum(ein_k^2) x 312.5 kHz, against Irms^2: at the
  weakest level 3.8 pA/rtHz x sqrt(16.25 MHz) / 0.75 uA = 2.0 %.
- Distortion: a memoryless cubic y = x + a3 x^3 is, on the complex
  envelope, x + (3/4) a3 |x|^2 x, and two tones of amplitude A give
  IM3 r = (3/4) a3 A^2 (a3 relative to the gain); the part of |x|^2 x that
  is not a gain change is what remains after equalisation. drtia applies
  that term to the transmitted symbols themselves (tests/evm.test holds it
  against a passband cubic demodulated by FFT: equal to 0.1 %). For these
  52-carrier symbols EVM_dist is 1.8 to 2.0 times r at the same rms
  (+5 to +6 dB), not the 3 dB of sec. 3: the budget's -38 dBc of two-tone
  IM3 is 2.5 % of EVM, not 1.8 %. The chain has margin to it: its IM3 at
  the strongest level is -44 dBc at typ (1.2 % of EVM).
- The transient (method b) has no device noise in ngspice: the chain's
  input noise enters as a white source at the density (a) measured. Its
  agreement with (a) tests the AC response (the equaliser of (b) is (a)'s
  AC response), the phase reference, the distortion model and the
  demodulation.

## 11. Over the sign-off matrix

(The first VGA; sec. 13 revises the VGA and gives its matrix and the
chain's.)

`make signoff` runs every phase-2 row over the core's matrix
(lib/drtia/corner.tcl, 135 points: 5 MOS corners x nominal, hh, ll
resistors x 1.62/1.8/1.98 V x -40/27/125 C), full form, on the
schematic: `drtia check -block rx|vga|driver -points all`. Wall time on
2 cores: rx 63 min, vga 47 min, driver 6 min (the lin benches, one
transient per code, take most of it). The failures are rows of
spec/unmet.md with their causes. Worst point of each row:

| row | limit | worst | point | failing points |
|---|---|---|---|---|
| rx_step | +-0.5 dB | -0.26 | fs-hh 1.98 V -40 C | 0 |
| rx_zt_err | +-4 dB | -7.19 / +4.76 | ff-ll 1.62 V 125 C / fs-hh 1.98 V -40 C | 9 |
| rx_bw | >= 150 MHz | 164 MHz | ff-hh 1.62 V 125 C | 0 |
| rx_flat | <= 1 dB | 0.96 | ff-hh 1.62 V 125 C | 0 |
| rx_peak | <= 1 dB | 0.38 | ss-ll 1.98 V -40 C | 0 |
| rx_s22 | <= -15 dB | -16.18 | sf-hh 1.62 V 125 C | 0 |
| rx_ein100 | <= 5.6 pA/rtHz | 4.77 | ff-ll 1.62 V 125 C | 0 |
| rx_ein_rise | <= 1 dB | 0.52 | ff-ll 1.62 V 125 C | 0 |
| rx_im3 | <= -38 dBc | -38.13 | ff-ll 1.62 V 125 C | 0 |
| rx_vsw_im3 | >= 125 mV | 118 mV | ff-ll 1.62 V 125 C | 2 |
| rx_vsw_1db | >= 200 mV | 170 mV | ff-ll 1.62 V 125 C | 7 |
| rx_idd | <= 12 mA | 14.0 mA | ff-ll 1.98 V 125 C | 16 |
| rx_vos20 | +-10 mV | 0 | | 0 |
| rx_hr | >= 0 | 13 mV | fs-ll 1.62 V 125 C | 0 |
| rx_ib_core | +-3 % | -2.5 % | ss-ll 1.62 V -40 C | 0 |
| rx_ib_vga | +-10 % | -2.7 % | ff-ll 1.62 V -40 C | 0 |
| rx_ib_drv | +-15 % | -10.5 % | fs-ll 1.62 V 125 C | 0 |
| vga_gain_err | +-2 dB | -3.01 / +2.96 | ff-ll 1.62 V 125 C / fs-hh 1.98 V -40 C | 21 |
| vga_hr | >= 0 | -189 mV | ss-ll 1.62 V -40 C | 18 |
| vga_idd | <= 1.5 mA | 1.80 mA | ff-ll 1.98 V 125 C | 23 |
| driver rows | | all pass (drv_s22 -16.18 dB, drv_s21 -8.36 dB at sf-hh 1.62 V 125 C; drv_idd 5.78 mA at fs-ll 1.98 V 125 C) | | 0 |

The other VGA rows pass (vga_bw 330 MHz and vga_flat 0.27 dB at ss-hh
1.62 V 125 C, vga_im3 -52.6 dBc at sf-hh 1.62 V -40 C). What was fixed on
the way: the driver at 42 Ib drew 6.06 mA at ff-ll and fs-ll 1.98 V
125 C (row drv_idd, 6 mA): 40 Ib now; the shared bias's first mirrors
gave rx_ib_core -5.0 % at fs 1.62 V -40 C (sec. 5); the chain's IM3 was
-37.15 dBc at sf-ll 1.62 V -40 C before the VGA's 1 dB (sec. 1, 3).

What remains, by cause:
- **Current (rx_idd, vga_idd).** The one reference runs 1.2 to 1.5 times
  its typical value at low R and 27 or 125 C, and every current follows it
  (sec. 5); the rows' 20 % was set for the fast point at -40 C.
- **The VGA's fixed gain (vga_gain_err, rx_zt_err).** gm*R of the VGA's
  amplifier spreads -3.0 to +3.0 dB over the matrix, against the +-1.5 dB
  the level plan assumed from a constant-gm reference; drtia_bias is no
  longer constant-gm (the core's corner redesign made it flatter in
  temperature, docs/design-corners.md). The low end is at 1.62 V, 125 C,
  low R: stage 1's PMOS pair keeps 74 mV of vds - vdsat there (gds
  0.45 mS against gm 2.0 mS, stage gain 2.7 against 4.3 at typ), its
  loads' drop 4 Ib R1 rising with a current that grows faster than 1/R.
  With the core's own +-3 dB (zt_abs) the chain spreads -7.2 to +4.8 dB.
  A wider pair with shorter loads recovers 0.9 dB at the low end (sim);
  a gain set by a resistor ratio (a closed-loop stage) is the fix.
- **The chain's swing (rx_vsw_1db, rx_vsw_im3).** At 1.62 V, 125 C and
  low R, the same loss of VGA gain makes the core run at a larger swing;
  at 1.62 V, -40 C with slow NMOS (sf), the core at its lowest code
  compresses first (its IM3 margin there is 0.62 dB,
  docs/design-corners.md) and the VGA and the driver add theirs in
  amplitude (sec. 3).
- **vga_hr.** The VGA's own benches hold its input at the core's typical
  output common mode (0.57 V) at every corner; at 1.62 V, -40 and 27 C the
  stage-1 tail has no room above the pair's source then. In the chain,
  at the core's real common mode, every VGA and driver device keeps at
  least 13 mV (row rx_hr).

## 12. Monte Carlo of the chain (drtia mc -block rx)

Each sample is one ngspice process that parses the model library with
mismatch on (the kit's `ss_mm` section, 1.62 V, 27 C: the core's
low-voltage yield point) and its own seed, and runs every AGC pair
(`benches/rx_mc.spice`: operating point, then one small-signal sweep whose
1 mHz point gives the DC transfer of the photocurrent for the 20 mV
offset case and whose 100 MHz point gives the transimpedance). A sample is
judged on the rows of spec_rx.md that matching moves, with mc among their
points: the steps (rx_step: the ladder's resistors and the core's arrays),
the gain (rx_zt_err), the offset at the output pins with the core's 20 mV
and every block's own mismatch (rx_vos20) and the shared bias's mirrors
(rx_ib_core, rx_ib_vga, rx_ib_drv). It prints beside them the VGA's, the
core's and the pins' offsets and the pins' and the VGA's output common
modes.

40 samples, seed 7 (`drtia mc -block rx -n 40 -seed 7 -short`, run by
tests/rx.test), with the revised VGA of sec. 13 (and XRPR): 40/40, one-sided 95 %
lower bound 92.8 %. In brackets the figures this section gave before, for
an earlier chain (the first VGA; the core's own offset moved with other
changes: the VGA is AC-coupled and draws no DC from the core's outputs).

| figure | limit | mean | sigma | worst |
|---|---|---|---|---|
| rx_step (dB) | +-0.5 | 0.22 (0.10) | 0.01 (0.09) | 0.23 (0.21) |
| rx_zt_err (dB) | +-4 | -1.16 (0.90) | 0.66 (0.24) | -2.27 (1.31) |
| rx_vos20 (mV) | +-10 | 0.05 (-0.12) | 1.05 (1.45) | -2.89 (-3.81) |
| rx_ib_core | +-0.03 | -0.014 | 0.0046 | -0.022 |
| rx_ib_vga | +-0.1 | -0.001 (-0.005) | 0.019 (0.028) | -0.052 (-0.065) |
| rx_ib_drv | +-0.15 | -0.051 (-0.047) | 0.017 (0.024) | -0.089 (-0.094) |
| VGA output offset (mV) | | -1.6 (-0.83) | 10.6 (13.7) | |
| core output offset (mV) | | -10.7 (-0.74) | 7.6 (3.95) | |
| output pins' common mode (mV) | | 439 (440) | 9.8 (10) | |
| VGA output common mode (V) | | 1.22 (1.22) | 0.009 (0.010) | |

The revised VGA's gain moves more under mismatch (rx_zt_err sigma 0.66
against 0.24 dB): stage 1's ratio I(pair)/I(load) carries five times the
bleed mirrors' mismatch (sec. 13). The steps are unchanged in sigma (the
ladder); their mean 0.22 dB at ss 1.62 V is the top step's, where the tap
moves from the ladder to the input pins and the input coupling's divider
with the pair's capacitance changes with the tap's resistance.

The first chain (the VGA DC-coupled to the driver, short mirrors, the VGA's
stage-1 tail and replica at L = 0.18 um) passed 2 of 10 samples: the pins'
offset 10.9 mV sigma (sec. 6), rx_ib_core 2.1 % sigma about -4 % (sec. 5),
rx_ib_vga 4.8 % sigma (the tail's replica XRT, 16 x 0.18 um; now XRT
32 x 0.36 um and the tail 256 x 0.36 um). Planted fault (`drtia faults
-block rx` then; tests/faults/driver_dc_coupled.patch since issue 21): the driver's input coupling bypassed, the gates on the VGA's
outputs again. The checks at typ, slow and fast pass it (the symmetric
circuit has no nominal offset); the Monte Carlo fails 12 of 40 samples on
rx_vos20.

Cost: one sample is about 6.7 s of one core (11 pairs, two operating
points each); 40 samples take 126 to 134 s on 2 cores (tests/rx.test runs
them in CI).

## 13. The VGA's fixed amplifier as a current ratio (revision over the matrix)

The first VGA (sec. 11) failed 62 matrix points of its own table: its
fixed gain gm*R spread -3.0 to +3.0 dB (vga_gain_err, 21 points), its
current reached 1.80 mA (vga_idd, 23), and its stage-1 tail had no room at
1.62 V, -40 C with the input held at 0.57 V (vga_hr, 18). Causes, from
hand analysis and the failing points:

- gm*R holds only on a constant-gm reference (I ~ 1/(mu R^2)); drtia_bias
  is flatter in temperature (docs/design-corners.md), its Ib x R runs from
  0.80 (ss-hh -40 C) to 1.23 (ff-ll 125 C) of typical. So gm*R moved with
  mobility, and the loads' drop 4 Ib R1 grew by 1.2 at 125 C, low R, where
  the PMOS pair (L = 0.15) was left 74 mV from triode with gds 0.45 mS
  against gm 2.0 mS.
- A constant-gm reference for the VGA alone would hold gm*R, but its
  current goes as 1/(mu R^2): 1/(0.65 x 0.855^2) = 2.1 times typical at
  125 C, low R: 2.6 mA against row vga_idd's 1.5 mA.
- Degeneration (gain RL/(Rs + 1/gm)) divides the gm spread by 1 + gm Rs
  but costs the same factor of gain-bandwidth, which the VGA does not have:
  tried (sim), a PMOS pair of W = 120, L = 0.25 with split tails and
  340 Ohm between them kept 2.7 dB of gain spread but fell to 218 MHz at
  the slow point (row vga_bw >= 300 MHz).

**Stage 1 as a current ratio.** An NMOS pair whose loads are NMOS devices
with gate and drain on VDD and body on their source (1/gm loads; the body
tie, an isolated p-well in deep n-well as the driver's followers, removes
gmb), sized to the pair's own current density. At equal density gm/I is
the same for both in any inversion level, so

    A1 = gm(pair)/gm(load) = I(pair)/I(load)

a ratio of currents, independent of temperature, R corner, mobility and of
the bias current. To have A1 = 6 without a load of 1/36 the pair's W/L
(whose Vgs would leave no headroom), PMOS bleed sources take 5/6 of each
side's current: the load carries I(pair) - I(bleed). The price is the
bleed's accuracy: an error e in I(bleed)/I(pair) moves I(load) by
e (A1 - 1) = 5e. So both sides of that ratio are mirrored at their own
drain voltages: the tails' reference XNB is held by XPRN (a pair-density
device on vc2) at the tails' drain voltage; with XNB a plain diode the
tails carried 5.58 to 5.77 of the designed 6 Ib over the matrix's extremes
(vds 0.36 V against 0.7 V) and the ratio I(pair)/I(load) ran 4.4 to 5.6;
with XPRN the tail ratio is 5.95 to 6.10 and, with the bleed from IBT
(Ib/2 through XPBD), I(pair)/I(load) = 4.6 to 5.3 (designed 6; the rest is
the PMOS bleed mirror's drain voltage, 0.7 V against its diode's 1.1 V).
The pair's own output conductance (gds 93 uS against gm(load) 0.56 mS)
takes 1.5 dB: stage 1 gives 12.4 dB at typ and 11.9 to 12.4 dB at the
points tried (tt, ss-hh 1.62 V 125 C, fs-hh 1.98 V -40 C, ff-ll 1.98 V
125 C), against 8.3 to 12.5 dB for the first stage 1.

**Stage 2** stays an NMOS pair with res_high_po loads (it must swing
480 mVpp, row vga_vsw_1db, which a 1/gm load cannot at these currents):
its gm*R is the part that moves, 11.6 to 12.9 dB at the same points, with
split tails joined by 101 Ohm (gm Rs about 0.2). Its loads are limited by
the driver, whose bandwidth and flatness the VGA's output resistance sets
through the followers' gate capacitance (drv_flat <= 0.1 dB at the slow
point: 0.13 dB with 2.03 kOhm loads, 0.101 with 1.71 kOhm, 0.087 with
1.57 kOhm: 1.57 kOhm and 11 Ib).

**Noise and bandwidth** set the rest. A first try (stage 1 at 6 Ib, pair
W = 15, L = 0.25) gave 9.2 nV/rtHz at typ and 12.5 at the slow point (row
vga_en100 <= 10n): the kit's short NMOS show an excess-noise factor near
2, and the tap switches (3 um) added a fifth of the power. Now the pair
is W = 24, L = 0.18 at 8 Ib (gm 3.1 mS), the top-gain tap's switches 12 um
and the others 6 um (wider ones load the taps: 12 um everywhere cut the
bandwidth at code 001111 from 299 to 281 MHz at the slow point): 7.0 and
9.0 nV/rtHz. The middle codes set the bandwidth: the tap's resistance plus
its switch, into the pair's Cgs and Cgd times 1 + A1 (A1 = 6 against 7.5
moved the slow point's bandwidth at code 001111 from 309 to 351 MHz).

**Currents.** 8 Ib (stage 1) + 11 Ib (stage 2) + Ib/2 (bleed reference,
IVT of drtia_rx_bias halved) = 19.5 Ib, 0.99 mA at typ; times the
reference's 1.45 at ff-ll and fs-ll 1.98 V 125 C: 1.44 mA against row
vga_idd's 1.5 mA. The gain no longer needs the current to follow
anything, so the VGA could take a current flat over R and temperature;
drtia_rx_bias has none (below).

Measured (sim, drtia check -block vga, typ/slow/fast, before the matrix):
gain error +0.49 / -0.60 / +0.67 dB (first design +1.22 / +0.17 / -0.60,
all codes' worst), bandwidth 463 / 356 / 630 MHz, en100 7.0 / 9.0 /
6.0 nV/rtHz, IM3 -57 / -60 / -56 dBc, current 0.99 / 0.92 / 1.13 mA,
headroom 223 / 217 / 237 mV; at the points above the gain at code 000000
is -0.82 to +0.84 dB (first design -3.0 to +2.96).

**The receiver's current (rx_idd) and the driver.** With the VGA at
19.5 Ib the receiver draws 13.5 mA at ff-ll 1.98 V 125 C (first design
14.0): core and drtia_bias 5.9, VGA 1.4, driver 5.8, mirrors and DC
cancellation the rest. The driver is the block to cut, and it cannot be
cut on this reference: its output resistance 1/gm + Rs must stay within
35 to 69 Ohm (S22 <= -15 dB), and at the slow point (ss-hh 1.62 V 125 C,
Ib 0.93 of typ) its followers run at gm/I of only 11 to 12 /V (W = 200 and
240 um alike: velocity saturation at L = 0.15), so 1/gm = 48.7 Ohm needs
1.8 mA each. The same 40 Ib are 1.56 times more at ff-ll 125 C, where
1/gm is 24 Ohm and 2.6 mA each are not needed. Tried (sim, driver's
typ/slow/fast check): 28 Ib with W = 240 um and Rs = 10 Ohm: S22 -12.8 dB
at the slow point; 30 Ib with Rs = 5 Ohm: -14.5 dB at the fast point and
-15.3 dB at the slow point; the window 35 to 69 Ohm (a ratio of 1.97)
holds only 1/gm's spread over PVT (fast 24, slow 49 Ohm) when the
res_high_po part Rs is about 17 Ohm, which needs about 38 Ib or more. A
driver current flat over R and temperature would meet S22 at ff-ll with
about 1.8 mA per side (the receiver then about 11.5 mA); a Vgs/R
reference built for it (an lvt NMOS near its zero-temperature-coefficient
point, 0.75 V at 11 uA per square, across res_high_po) did not fit 1.62 V:
its PMOS mirror needs 1.0 to 1.2 V of Vsg (|Vth| about 1 V at L = 2 um)
on top of two stacked NMOS Vgs, and at ss 1.62 V -40 C its feedback node
sat at VDD (sim). Row rx_idd stays in spec/unmet.md with this cause.

**Over the matrix with the revised VGA** (`taskset -c 4,5 drtia check
-block vga|driver -points all -j 2`, before XRPR was added; times in
docs/flow-speed.md). Every VGA row passes at 134 of the 135 points; at
sf 1.98 V -40 C the operating point did not converge in that run and XRPR
fixed it (that point passes every row since: spec/unmet.md). Worst points:
vga_gain_err -1.62 dB (fs-ll 1.62 V 125 C; +1.28 dB at the other end;
first design -3.01 / +2.96), vga_idd 1.45 mA (fs-ll 1.98 V 125 C; 1.80),
vga_hr 170 mV (sf-ll 1.62 V -40 C; -189 mV), vga_bw 356 MHz and vga_en100
8.98 nV/rtHz (ss-hh 1.62 V 125 C), vga_flat 0.23 dB (sf-hh 1.62 V 125 C),
vga_im3 -52.1 dBc (sf-hh 1.62 V -40 C), vga_step 0.25 dB. Every driver row
passes (drv_s22 -15.78 dB, drv_flat 0.09 dB, drv_bw 732 MHz at sf-hh
1.62 V 125 C; drv_idd 5.78 mA and drv_hr 17 mV at fs-ll 125 C).

The chain on the revised VGA (its full matrix did not fit in the session:
the op and ac rows over all 135 points, the lin rows at the 22 points of
1.62 V, -40 and 125 C; spec/unmet.md names the runs): rx_zt_err -4.14 to
+2.6 dB (2 points over, at 1.62 V 125 C with low R; first design -7.2 to
+4.8, 9 points), rx_idd 13.6 mA at worst (14 points; 14.0 mA, 16), rx_hr
17.7 mV, rx_s22 -15.78 dB, rx_bw 151 MHz at ff-hh 1.62 V 125 C, where
rx_flat is now 1.12 dB (2 points over 1 dB; 0.96 before: the VGA's middle
codes are slower), rx_vsw_im3 141 mV at worst (passes; 2 points failed
before), rx_vsw_1db 195 to 197 mV at 4 points at -40 C (6 points, 170 to
194 mV before): the core compresses there, and the VGA no longer adds the
2 to 3 dB of gain the first design had at -40 C.
