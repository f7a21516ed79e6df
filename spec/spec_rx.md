# drtia specification table: receiver chain drtia_rx (phase 2)

The chain's table (block `rx`: `drtia check -block rx`), in the format of
`spec/spec.md`: photocurrent in, 50 Ohm loads out, core + VGA + driver on the
shared bias. Limits from docs/hand-analysis-rx.md ("rx sec. N"). Codes are
the pairs CORE:VGA an AGC uses, weakest gain first: `0000:000000` ...
`1111:000000` (the core steps with the VGA at 0 dB), then `1111:000001` ...
`1111:111111` (the VGA steps with the core at its top code): 11 pairs, 40 dB
in 4 dB steps, for the 20 dB of optical (40 dB of photocurrent) range.
The linearity rows run three pairs: the strongest signal (`0000:000000`,
the core at its lowest loop gain and full swing), the core at its top code
with the VGA at 0 dB, and the weakest signal (`1111:111111`, the VGA at top
gain); the VGA and the driver see the same level at every pair.
Rows with mc among their points are also judged per sample by the chain's
Monte Carlo (`drtia mc -block rx`, docs/hand-analysis-rx.md sec. 12): the
figures that the devices' matching moves.

| id | figure | brief | limit | unit | bench | measure | codes | points | reason |
|----|--------|-------|-------|------|-------|---------|-------|--------|--------|
| rx_step | size of each AGC step of the transimpedance to the loads at 100 MHz, error from 4 dB | phase 2: gain range | \|x\| <= 0.5 | dB | ac | step_err | all | typ,slow,fast,matrix,mc | rx sec. 1: the core's step accuracy (brief: +-0.5 dB) for every step of the chain, so the output holds its 4 dB window |
| rx_zt_err | transimpedance to the loads at 100 MHz minus 54 + 4k dBOhm | phase 2: gain range | \|x\| <= 4.0 | dB | ac | zt_err | all | typ,slow,fast,matrix,mc | rx sec. 1: the core's +-3 dB (spec.md zt_abs) plus the VGA amplifier's and the driver's gm-dependent gains; the AGC absorbs it, one step of margin |
| rx_bw | -3 dB bandwidth of the transimpedance to the loads | at least 150 MHz in every state (core) | >= 150meg | Hz | ac | bw | all | typ,slow,fast,matrix | the core's brief row for the whole chain |
| rx_flat | flatness of the transimpedance, max - min from 80 to 120 MHz | attenuation at 100 MHz at most 1 dB (core) | <= 1.0 | dB | ac | flat | all | typ,slow,fast,matrix | the core's 1 dB at 100 MHz read over the IF channel for the whole chain |
| rx_peak | peaking above the 10 MHz value | peaking at most 1 dB (core) | <= 1.0 | dB | ac | peak | all | typ,slow,fast,matrix | the core's brief row for the whole chain |
| rx_ovs | step-response overshoot across the loads, 20 mV differential step (the droop of the VGA's AC coupling taken out) | implied | report | % | pulse | ovs | all | typ,slow,fast,matrix | printed against the photodiode capacitance (drtia check -block rx -cpd LO:HI:STEP); rx_peak carries the limit (15 % of overshoot at 1 dB of two-pole peaking) |
| rx_s22 | differential output reflection S22 at 100 MHz, 50 Ohm per side | phase 2: return loss at 100 MHz | <= -15 | dB | ac | s22 | all | typ,slow,fast,matrix | rx sec. 2, as drv_s22, with the driver fed by the VGA in the chain |
| rx_ein100 | input noise density at 100 MHz, weakest-signal pair | at most 5 pA/rtHz (core, top gain) | <= 5.6p | A/rtHz | noise | ein100 | 1111:111111 | typ,slow,fast,matrix | rx sec. 4: the core's 5 pA/rtHz raised by at most 1 dB by the VGA and the driver |
| rx_ein_rise | input noise added by the VGA and the driver at 100 MHz, weakest-signal pair | implied | <= 1.0 | dB | noise | ein_rise | 1111:111111 | typ,slow,fast,matrix | rx sec. 4: the 64-QAM noise budget at the weakest signal has 1 dB for the blocks after the core |
| rx_ein_agc | input noise density at 100 MHz referred to the weakest signal (ein100 less 4 dB per AGC step above it) | implied | <= 5.6p | A/rtHz | noise | ein_agc | all | typ,slow,fast,matrix | rx sec. 4: at every pair the chain's SNR is at least that of the weakest signal, so the AGC order (core first) never costs EVM |
| rx_ein_all | input noise density at 100 MHz, every pair | implied | report | A/rtHz | noise | ein100 | all | typ,slow,fast,matrix | printed for the datasheet |
| rx_im3 | two-tone IM3 at 125 mVppd differential envelope across the loads | phase 2: output swing | <= -38 | dBc | lin | im3 | 0000:000000,1111:000000,1111:111111 | typ,slow,fast,matrix | rx sec. 3: EVM < 3 % for 64-QAM (article Sec. 3.2) budgets 2 % to distortion; an OFDM signal's intermodulation is about 3 dB above the two-tone IM3 at equal rms, so -38 dBc gives -35 dB, 1.8 % |
| rx_vsw_im3 | envelope across the loads (Vpp differential) at which IM3 reaches -38 dBc | phase 2: output swing | >= 125m | V | lin | vsw_im3 | 0000:000000,1111:000000,1111:111111 | typ,slow,fast,matrix | rx sec. 3: the stated output within the chain's IM3 limit (row rx_im3 read as a swing) |
| rx_vsw_1db | swing across the loads (Vpp differential) at 1 dB compression, one tone at 100 MHz | phase 2: output swing | >= 200m | V | lin | vsw_1db | 0000:000000,1111:000000,1111:111111 | typ,slow,fast,matrix | rx sec. 3: 10 dB of OFDM peak-to-average above the stated output's rms |
| rx_idd | receiver supply current (core, VGA, driver, shared bias) | implied | <= 12m | A | op | idd | 0000:000000,1111:111111 | typ,slow,fast,matrix | rx sec. 5: the blocks' currents of the level plan (3.6 + 1.2 + 4.8 + 0.3 mA at typ) with 20 % for the fast corner |
| rx_vos20 | differential DC offset at the output pins with the core at its 20 mV output offset | implied | \|x\| <= 10m | V | op | vos20 | 0000:000000,1111:111111 | typ,slow,fast,matrix,mc | rx sec. 6: the core's offset must not reach the driver; 10 mV is under 10 % of the driver's per-side swing |
| rx_hr | smallest vds - vdsat of the VGA's and driver's tails, pairs, bleed sources, sinks and followers, no signal | implied | >= 0 | V | op | hr_min | 0000:000000,1111:111111 | typ,slow,fast,matrix | rx sec. 7: at the core's real output common mode over PVT |
| rx_ib_core | core bias current from the shared bias, error from the reference Ib | implied | \|x\| <= 0.03 | 1 | op | ib_core | 0000:000000 | typ,slow,fast,matrix,mc | rx sec. 5: the core was checked on drtia_bias alone; 3 % of current is 1.5 % of gm, under 0.1 dB of Zt, so the core keeps its behaviour |
| rx_ib_vga | VGA stage-1 tail current, error from 8 Ib | implied | \|x\| <= 0.1 | 1 | op | ib_vga | 0000:000000 | typ,slow,fast,matrix,mc | rx sec. 5, 13: the VGA's noise and bandwidth are sized at 8 Ib (its stage-1 gain is a current ratio and does not depend on it); 10 % is 5 % of gm |
| rx_ib_drv | driver sink current, error from 40 Ib | implied | \|x\| <= 0.15 | 1 | op | ib_drv | 0000:000000 | typ,slow,fast,matrix,mc | rx sec. 2, 5: the driver's 1/gm is part of its 50 Ohm; 15 % of current moves 1/gm by 7 %, about 2 Ohm |
| rx_vocm | output pins' DC common mode | implied | report | V | op | vocm | 0000:000000 | typ,slow,fast,matrix | printed for the AC coupling of the loads |
| rx_dc_zt | transimpedance to the loads at 100 MHz with the pair's largest average photocurrent (its window's top, levels.tcl), less without it | implied (issue 14: DC photocurrent) | \|x\| <= 0.5 | dB | dc | dzt | all | typ,slow,fast,matrix | rx sec. 8: the average photocurrent (up to 425 uA at the strongest signal) must not move the gain by more than the AGC's step accuracy, so the output holds its 4 dB window; without drtia_dcc it folds the gain back by 13 dB |
| rx_dc_vpd | the photodiode's reverse bias V(INM) - V(INP) with the pair's largest average photocurrent (negative: forward bias) | implied (issue 14: keep the diode out of forward bias) | >= -50m | V | dc | vpd | all | typ,slow,fast,matrix | rx sec. 8: at 50 mV of forward bias a PIN photodiode passes e^(50/26) - 1 = 6 times its saturation current (about its dark current, nA) against at least 4 uA of photocurrent, and its junction capacitance rises by about 3 %; without drtia_dcc the forward bias reaches 0.44 V |
| rx_dc_vcore | the core's differential DC output with the pair's largest average photocurrent | implied | \|x\| <= 20m | V | dc | vcore | all | typ,slow,fast,matrix | rx sec. 8: no more than the core's own offset limit (spec.md vos), which the chain holds (rx_vos20); without drtia_dcc it is 0.3 to 0.4 V, beyond the core's swing |
| rx_dc_fl | lower -3 dB corner of the transimpedance with the pair's largest average photocurrent | implied | <= 5meg | Hz | dc | fl | all | typ,slow,fast,matrix | rx sec. 8: the cancellation loop's high-pass with the VGA's AC coupling stays a decade under the channel (as vga_fl: 0.01 dB and 3 degrees at 90 MHz) |
| rx_dc_lfpk | peaking of the transimpedance from 1 kHz to 10 MHz over its 10 MHz value, with the pair's largest average photocurrent | implied | <= 1.0 | dB | dc | lfpk | all | typ,slow,fast,matrix | rx sec. 8: the cancellation loops' stability (a high-pass peaking under 1 dB is a phase margin above about 60 degrees) |
| rx_dc_idd | receiver supply current with the pair's largest average photocurrent | implied | report | A | dc | idd | 0000:000000,1111:111111 | typ,slow,fast,matrix | printed: the cancelled photocurrent and its replica come from the supply |
