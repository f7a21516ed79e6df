# drtia specification table

The one table every check reads (`lib/drtia/spec.tcl` parses it). Fixed at
milestone 1. The brief's figure is printed beside each limit. Every row of
the brief's table is here with its limit unchanged; rows marked *implied*
are figures the brief implies but does not number, each with its reason.

Limit syntax: `<= X`, `>= X`, `|x| <= X` (SI units, SPICE suffixes allowed),
or `report` (measured and printed, not judged). Codes: `all` or a list.
Points: PVT points of `drtia check` (typ = tt 1.8 V 27 C; slow = ss MOS with
high R/C, 1.62 V, 125 C; fast = ff MOS with low R/C, 1.98 V, -40 C) and `mc`
(Monte Carlo at 1.62 V on the ss corner with mismatch), and `matrix`: every
point of the sign-off matrix (`drtia check -points all`, `make signoff`;
5 MOS corners x nominal/hh/ll R x 1.62/1.8/1.98 V x -40/27/125 C, defined
in `lib/drtia/corner.tcl`).

| id | figure | brief | limit | unit | bench | measure | codes | points | reason |
|----|--------|-------|-------|------|-------|---------|-------|--------|--------|
| step | size of each 4 dB gain step, error from 4 dB | 60 to 76 dBOhm in 4 dB steps, each within +-0.5 dB | \|x\| <= 0.5 | dB | step | step_err | all | typ,slow,fast,matrix,mc | brief |
| zt_abs | transimpedance error from 60+4k dBOhm | implied | \|x\| <= 3.0 | dB | step | zt_err | all | typ,slow,fast,matrix | hand analysis (docs/hand-analysis.md, sec. 6): res_high_po sheet resistance spreads +-14.5 % between the kit's ll and hh corners, +-1.2 dB of Zt; at the lowest code the loop gain A is near 1, so a +-30 % spread of gm*R over PVT enters with weight 1/(1+A) = 0.45, up to +-1.2 dB more; the receiver's AGC absorbs an absolute error, the steps carry the accuracy |
| bw | -3 dB bandwidth | at least 150 MHz in every state | >= 150meg | Hz | ac | bw | all | typ,slow,fast,matrix | brief |
| att100 | attenuation at 100 MHz | at most 1 dB | <= 1.0 | dB | ac | att100 | all | typ,slow,fast,matrix | brief |
| peak | peaking | at most 1 dB | <= 1.0 | dB | ac | peak | all | typ,slow,fast,matrix,mc | brief |
| ovs | step-response overshoot, 20 mV differential output step | implied | report | % | pulse | ovs | all | typ,slow,fast | printed against the photodiode capacitance (drtia check -cpd LO:HI:STEP); the peak row carries the limit: a two-pole response with 1 dB of peaking (Q = 0.96) overshoots by 15 % |
| ein100 | input noise density at 100 MHz | at most 5 pA/rtHz at top gain (2 pA/rtHz published, 65 nm, comparison only) | <= 5p | A/rtHz | noise | ein100 | 1111 | typ,slow,fast,matrix | brief |
| ein_int | input noise integrated 1 to 300 MHz | implied | report | A | noise | ein_int | all | typ,slow,fast,matrix | sensitivity figure for the datasheet; the density row carries the limit |
| im3 | two-tone IM3, 300 mVppd differential output envelope | at most -40 dBc at 300 mVppd | <= -40 | dBc | im3 | im3 | all | typ,slow,fast,matrix | brief; two equal tones at 95 and 105 MHz, each 75 mV peak at the output |
| vos | differential output offset | at most 20 mV | \|x\| <= 20m | V | op | vos | all | typ,slow,fast,matrix,mc | brief |
| idd | supply current | at most 6 mA | <= 6m | A | op | idd | all | typ,slow,fast,matrix | brief; core plus its constant-gm bias reference |
| cm_err | output common mode minus its reference | implied | \|x\| <= 30m | V | op | cm_err | all | typ,slow,fast,matrix,mc | at 1.62 V the output sinks sit at about 0.45 V with Vdsat about 0.2 V; a 75 mV per-side swing plus 30 mV of common-mode error still leaves them 0.1 V in saturation |
| cmfb_dc | output CMFB loop gain at DC | implied | >= 20 | dB | cmfb | cmfb_dc | all | typ,slow,fast,matrix | sink/tail mismatch of up to 10 % of 0.8 mA moves the output common mode by about 40 mV through RL3/2 open loop; 20 dB of loop gain keeps that within 4 mV |
| cmfb_pm | output CMFB loop phase margin | implied | >= 45 | deg | cmfb | cmfb_pm | all | typ,slow,fast,matrix | 45 degrees keeps common-mode overshoot under about 25 % and closed-loop peaking under about 2.3 dB |
| psrr1m | supply to differential output rejection at 1 MHz, 50 fF photodiode unbalance | implied | >= 40 | dB | psrr | psrr1m | all | typ,slow,fast,matrix | 10 mVpp of supply ripple gives at most 0.1 mVppd at the output, 50 dB below the 30 mVppd output at the bottom of a 20 dB input range |
| psrr100m | supply to differential output rejection at 100 MHz, 50 fF photodiode unbalance | implied | >= 20 | dB | psrr | psrr100m | all | typ,slow,fast,matrix | 10 mVpp of supply ripple at the IF gives at most 1 mVppd, 30 dB below a 30 mVppd output: under the -28 dB error floor of 64-QAM (EVM 4 %) |
| cmfb1_dc | stage-1 CMFB loop gain at DC | implied | report | dB | cmfb | cmfb1_dc | all | typ,slow,fast,matrix | stage 1's output common mode is set mostly by its resistor loads XRLA/XRLB (60 % of the load current, a low common-mode impedance); its CMFB trims only the sink part, so its loop gain is low by design (hand analysis: the sinks carry 40 % of the current through 1/gm against the loads' 10 kOhm); the requirement is carried by hr_sink, hr_tail and the output cm_err |
| cmfb1_pm | stage-1 CMFB phase margin | implied | >= 45 | deg | cmfb | cmfb1_pm | all | typ,slow,fast,matrix | as the output loop: 45 degrees keeps common-mode overshoot under about 25 % |
| cmfb2_dc | stage-2 CMFB loop gain at DC | implied | >= 20 | dB | cmfb | cmfb2_dc | all | typ,slow,fast,matrix | stage 2's loads are the switched RL2 arrays between its outputs (no DC current), so its sinks alone set its output common mode: a 10 % sink/tail mismatch moves it by about 40 mV open loop, 20 dB keeps that within 4 mV and stage 3's tail and input pair in range |
| cmfb2_pm | stage-2 CMFB phase margin | implied | >= 45 | deg | cmfb | cmfb2_pm | all | typ,slow,fast,matrix | as the output loop |
| hr_tail | smallest tail headroom vds - vdsat of the three stages | implied | >= 0 | V | op | hr_tail | all | typ,slow,fast,matrix | every tail in saturation with no signal: otherwise the stage's bias current follows its input common mode and the supply |
| hr_sink | smallest load-sink headroom vds - vdsat of the three stages | implied | >= 0 | V | op | hr_sink | all | typ,slow,fast,matrix | every load sink in saturation with no signal, so the CMFB loops hold their gain; linearity at the full output swing is held by the im3 row |
| vocm1 | stage-1 output common mode | implied | report | V | op | vocm1 | all | typ,slow,fast,matrix | printed beside the headroom rows (datasheet) |
| vocm2 | stage-2 output common mode | implied | report | V | op | vocm2 | all | typ,slow,fast,matrix | printed beside the headroom rows (datasheet) |
