# drtia_rx as a user sees it: photodiode capacitance, DC photocurrent, 64-QAM EVM

Results of issue 14 on the receiver chain `drtia_rx` (core, DC photocurrent
cancellation, VGA, 50 Ohm driver, shared bias). The reasoning is in
`docs/hand-analysis-rx.md` sec. 8 to 10. The generated datasheet of the
chain (`drtia views -block rx`: pins, the AGC's pairs, the phase-2 tables,
Cpd, DC photocurrent, EVM, the comparison with the article, the
Verilog-A model) is `docs/datasheet-rx.md`. Every number below names the
command that measured it and the view it comes from:

- **sch**: the schematic (`spice/`);
- **core-rc**: the chain with the core's R+C extraction (`drtia layout &&
  drtia pex`, core only) and the VGA, driver, bias and DC cancellation as
  schematics: a partly extracted chain, not an extracted receiver;
- the receiver's own extraction (`-view rc`, `build/pex/drtia_rx_rc.spice`)
  waits for its layout, issue 13: every command below takes it unchanged
  once it exists.

The pads and ESD clamps are not drawn yet: where a number includes them,
they are bench capacitors of 150 fF per pin to ground (`-cpad 150f`,
sec. 9 of the hand analysis).

## 1. Photodiode capacitance

`drtia check -cpd 0.2p:1p:0.1p -cpad 150f -short` (core, sch, typ, slow,
fast; every row of `spec/spec.md`; results in
`build/check/core_cpdsweep_*.tsv`):

| Cpd | verdict (rows failing, worst) |
|-----|------|
| 0.2 pF | peak 1.07 dB at typ, 1.04 dB at slow (code 0000) |
| 0.3 pF | holds |
| 0.4 pF | holds |
| 0.5 pF | ein100 5.15 pA/rtHz at slow (1111) |
| 0.6 pF | ein100 5.83 pA/rtHz at slow (1111) |
| 0.7 pF | ein100 at typ and slow, att100 at slow and fast (1111) |
| 0.8 to 1 pF | bandwidth, att100 and ein100 (1111) |

The core's table holds **from 0.3 to 0.4 pF** at typ, slow and fast with
150 fF of pad per pin. Per code, bandwidth, peaking, noise at 100 MHz and
step overshoot against Cpd:

![core against Cpd](img/cpd_core.png)

Over the whole sign-off matrix (135 points; `drtia check -points all -rows
bw,att100,peak,ein100 -cpd 0.3p:0.6p:0.1p -cpad 150f -short`, the rows
that move with Cpd) the table holds **at no Cpd**: at 0.3 pF peaking reaches
1.48 dB (code 0000, ss-hh, 1.98 V, -40 C: the low-gain loop with little
input capacitance), at 0.4 pF att100 1.08 dB (1111, ff-hh, 1.62 V, 125 C),
from 0.5 pF ein100 reaches 5.0 to 5.5 pA/rtHz at 125 C (1111). The worst
point's figures:

| Cpd | bw 1111 | peak 0000 | ein100 1111 |
|-----|---------|-----------|-------------|
| 0.3 pF | 235 MHz | 1.48 dB | 4.07 pA/rtHz |
| 0.4 pF | 182 MHz | 0.63 dB | 4.78 pA/rtHz |
| 0.5 pF | 147 MHz | 0.16 dB | 5.51 pA/rtHz |
| 0.6 pF | 124 MHz | 0.00 dB | 6.26 pA/rtHz |

Cause: the core is tuned for 0.45 pF. Its input-referred noise at 100 MHz
is dominated by its voltage noise times the admittance of the input
capacitance (en x 2 pi f x Cin), so it rises with Cpd and with the pad
capacitance; its loop gain and Q follow the input pole, so a small Cpd
peaks at the low-gain code. 0.3 to 0.6 pF at every corner needs a core
change that is not a resize: the amplifier's noise must fall by a third
(more than all of stage 2's share) with no current left, and the loop's Q
must stop following PVT before a 1.7 times wider input capacitance fits in
the peaking/attenuation window, which the extracted core already fills at
0.45 pF (docs/hand-analysis.md sec. 11, docs/design-corners.md "The
extracted view over the matrix"): `spec/unmet.md` row `cpd-sweep`.

Without the pads (`-cpad` 0, the core alone as its table was written for)
the core's table holds from 0.3 to 0.5 pF at typ, slow and fast (0.2 pF:
peak 2.22 dB at typ, code 0000; 0.6 pF: ein100 5.32 pA/rtHz at slow).

**The chain** (`drtia check -block rx -cpd 0.2p:1p:0.1p -cpad 150f -short`,
every row of `spec/spec_rx.md` at typ, slow, fast; `rx_idd` at fast fails
at every Cpd and is on the not-yet-met list) holds its table **from 0.2 to
0.5 pF**; at 0.6 pF rx_ein100 reaches 6.28 pA/rtHz at slow (limit 5.6),
rx_flat 1.11 dB and rx_vsw_1db 200 mV (limit 200 mV). The VGA and the
driver damp the core's peaking (rx_peak at most 0.27 dB at 0.2 pF), so the
chain's table holds at 0.2 pF where the core's does not; its noise limit
is the core's plus 1 dB. Both tables together hold from 0.3 to 0.4 pF with
the assumed pads. Overshoot values below zero are responses still rising
in the 12-16 ns window (no overshoot).

![chain against Cpd](img/cpd_rx.png)

## 2. DC photocurrent

The level plan's strongest signal comes with 425 uA of average
photocurrent (sec. 8), falling 2 dB of optical power per AGC pair to
4.25 uA. Measured on sch at typ, at the AGC's pair for each current
(`drtia sim ac|op -block rx -idc 0:425u:25u -code agc`):

| average photocurrent | pair | without cancellation (commit 19c31b6): Zt, photodiode bias, core DC output | with drtia_dcc |
|---|---|---|---|
| 0 | 1111:111111 | 93.2 dBOhm, 0, 0 | 93.1 dBOhm, 0.8 mV, -4.0 mV |
| 50 uA | 1111:000000 | 68.6 dBOhm (-0.6 dB), -70 mV, 336 mV | 69.0 dBOhm, -0.1 mV, 0.4 mV |
| 100 uA | 0111:000000 | 63.3 dBOhm (-2 dB), -134 mV, 409 mV | 64.9 dBOhm, -0.3 mV, 1.0 mV |
| 425 uA | 0000:000000 | 40.4 dBOhm (-13 dB), -436 mV, 304 mV | 53.1 dBOhm, -1.7 mV, 2.7 mV |

(The photodiode bias is V(INM) - V(INP): negative is forward bias.)

With drtia_dcc, each pair with its largest average current (`drtia sim dc
-block rx` at the three points; rows rx_dc_* in `spec/spec_rx.md`):

| point | gain change, worst pair | photodiode bias | core DC output | lower corner | LF peaking |
|---|---|---|---|---|---|
| typ | -0.16 dB | -1.7 mV | 2.7 mV | 1.6 to 1.9 MHz | 0.02 dB |
| slow | -0.22 dB | -2.4 mV | 3.5 mV | 1.2 to 1.5 MHz | 0.01 dB |
| fast | -0.16 dB | -1.5 mV | 2.2 mV | 2.1 to 2.5 MHz | 0.03 dB |

Limits: 0.5 dB, 50 mV of forward bias, 20 mV, 5 MHz, 1 dB. The block adds
about 100 fF to each input (ein100 at the weakest pair 3.58 -> 3.77
pA/rtHz at typ, Idc = 0) and, with 4.25 uA of average current at the
weakest signal, 0.8 pA/rtHz of its own noise (3.85 pA/rtHz); 0.5 mA more
supply current at the strongest signal.

## 3. 64-QAM EVM

`drtia evm -points typ,slow,fast -dc -short -doc` (sch; every level with
its average photocurrent; (a) from the AC response, noise and two-tone IM3
over the channel, (b) the OFDM waveform through the chain in ngspice,
demodulated by FFT; one symbol of 52 subcarriers per level; results in
`build/evm/evm_sch_cpd4.5e-13_short_s1_dc/evm.tsv`):

![EVM against optical input](img/evm.png)

| optical level | pair | typ (a) / (b) | slow (a) / (b) | fast (a) / (b) |
|---|---|---|---|---|
| 0 dB (75 uA rms, 425 uA average) | 0000:000000 | 1.30 / 1.30 % | 1.85 / 1.90 % | 0.86 / 0.96 % |
| -2 dB | 0001:000000 | 1.01 / 1.15 % | 1.40 / 1.54 % | 0.72 / 0.74 % |
| -4 dB | 0011:000000 | 0.86 / 0.90 % | 1.16 / 1.18 % | 0.65 / 0.65 % |
| -6 dB | 0111:000000 | 0.81 / 0.82 % | 1.08 / 0.99 % | 0.64 / 0.70 % |
| -8 dB | 1111:000000 | 0.78 / 0.80 % | 1.03 / 1.09 % | 0.63 / 0.63 % |
| -10 dB | 1111:000001 | 0.77 / 0.73 % | 0.96 / 0.96 % | 0.65 / 0.67 % |
| -12 dB | 1111:000011 | 0.83 / 0.85 % | 1.01 / 1.03 % | 0.72 / 0.70 % |
| -14 dB | 1111:000111 | 0.95 / 0.93 % | 1.15 / 1.15 % | 0.84 / 0.92 % |
| -16 dB | 1111:001111 | 1.16 / 1.33 % | 1.42 / 1.47 % | 1.03 / 1.00 % |
| -18 dB | 1111:011111 | 1.52 / 1.31 % | 1.88 / 1.84 % | 1.33 / 1.34 % |
| -20 dB (0.75 uA rms, 4.25 uA average) | 1111:111111 | 2.11 / 2.19 % | 2.65 / 2.71 % | 1.81 / 1.76 % |

Worst: 2.71 % (-31.3 dB) at slow, -20 dB, by the transient; the methods
differ by at most 0.21 % EVM (limit 1 %). **Under the 3 % goal over the
whole 20 dB at typ, slow and fast; the 2 % aim is met over 18 dB at typ
and slow and over the whole 20 dB at fast.** The weakest signal is
noise-limited (ein 3.3 to 4.8 pA/rtHz over the channel: 1.8 to 2.6 % of
EVM), the
strongest distortion-limited (two-tone IM3 at the OFDM's rms -44 dBc typ,
-40.5 dBc slow: 1.2 and 1.7 % of EVM); in between a noise floor of about
0.6 % (the VGA's and the driver's noise referred to the photodiode at the
low core gains) holds.

Without the average photocurrent (`drtia evm -points typ -levels 0,20
-short`, the CI form in tests/evm.test): 1.32 / 1.38 % at 0 dB and 2.06 /
2.01 % at -20 dB. Without drtia_dcc (commit 19c31b6, `-dc`, typ) the
strongest level gave 28 % and the methods disagreed by 9 % (the IM3 model
does not hold a chain driven into compression).

On **core-rc** (the chain with the core's R+C view; `drtia evm -view
core-rc -points typ -levels 0,10,20 -dc -short`; a transient takes 18 min
there):

| optical level | pair | typ (a) / (b) |
|---|---|---|
| 0 dB | 0000:000000 | 1.35 / 1.37 % |
| -10 dB | 1111:000001 | 0.79 / 0.71 % |
| -20 dB | 1111:111111 | 2.53 / 2.39 % |

| -20 dB, slow (`-points slow -levels 20`) | 1111:111111 | **3.14 / 3.32 %** |

The core's extracted wiring raises the weakest level's input noise from
3.9 to 4.7 pA/rtHz at typ and from 4.8 to 5.8 pA/rtHz at slow: **at slow
the weakest level misses the 3 % goal on core-rc (3.3 %)**. Cause: the
core's own input noise on its R+C view at slow, 5.22 pA/rtHz against
4.32 on the schematic (`spec/unmet.md` row ein100: the stage-1 source and
tail straps' resistance; the fix is in the core's layout), to which
drtia_dcc adds about 100 fF per input and, at 4.25 uA, 0.8 pA/rtHz.
The receiver's own extraction (issue 13) will add its pads and routes.
