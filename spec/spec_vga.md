# drtia specification table: VGA (phase 2)

The VGA's table (block `vga`: `drtia check -block vga`), in the format of
the core's table `spec/spec.md` and read by the same check. Limits come from
the receiver's level plan, docs/hand-analysis-rx.md (sections cited as
"rx sec. N"); the brief's phase 2 names the gain range, the output swing
and the return loss, and the core's figures (steps within +-0.5 dB, 1 dB of
peaking) carry over. Codes: the VGA's 6-bit thermometer code G6..G1,
`000000` = 0 dB to `111111` = 24 dB in 4 dB steps. The VGA benches feed it
from the shared bias, load it with the driver and its 50 Ohm loads, and hold
its input at the core's typical output common mode (0.57 V); the chain's
table `spec/spec_rx.md` holds the real interface over PVT.

| id | figure | brief | limit | unit | bench | measure | codes | points | reason |
|----|--------|-------|-------|------|-------|---------|-------|--------|--------|
| vga_step | size of each 4 dB gain step at 100 MHz, error from 4 dB | phase 2: gain range | \|x\| <= 0.5 | dB | ac | step_err | all | typ,slow,fast,matrix | rx sec. 1: the AGC steps the VGA in 4 dB like the core; the core's step accuracy (brief: each step within +-0.5 dB) carries over, so every chain step is 4 +- 0.5 dB |
| vga_gain_err | gain at 100 MHz minus 4k dB (state k) | phase 2: gain range | \|x\| <= 2.0 | dB | ac | gain_err | all | typ,slow,fast,matrix | rx sec. 1, 13: the range 0 to 24 dB is a ladder ratio plus a fixed amplifier of about 24.5 dB: stage 1 a ratio of mirrored currents, stage 2 a gm*R that moves about +-0.7 dB over PVT (the first design's gm*R on a reference no longer constant-gm moved +-3 dB); the AGC absorbs an offset of the whole range, and 2 dB keeps the chain's output inside its 4 dB window with one AGC step to spare |
| vga_bw | -3 dB bandwidth (from the 10 MHz gain) | implied | >= 300meg | Hz | ac | bw | all | typ,slow,fast,matrix | rx sec. 1: the core keeps >= 150 MHz; a VGA pole at 300 MHz or above costs under 0.5 dB at 100 MHz and keeps the chain's bandwidth above 150 MHz |
| vga_flat | gain flatness, max - min from 80 to 120 MHz | implied | <= 0.3 | dB | ac | flat | all | typ,slow,fast,matrix | rx sec. 1: a 20 MHz IF channel with margin; the chain's flatness (spec_rx.md) is the sum of the blocks' |
| vga_peak | peaking above the 10 MHz gain | implied | <= 1.0 | dB | ac | peak | all | typ,slow,fast,matrix | the core's peaking limit (brief: at most 1 dB) applied to the VGA |
| vga_fl | lower -3 dB frequency (AC coupling inside the VGA) | implied | <= 5meg | Hz | ac | fl | all | typ,slow,fast,matrix | rx sec. 6: one high-pass pole at 5 MHz costs 0.01 dB and 3 degrees at 90 MHz, the lower edge of the channel |
| vga_en100 | input noise density at 100 MHz, top gain (0 Ohm source) | implied | <= 10n | V/rtHz | noise | en100 | 111111 | typ,slow,fast,matrix | rx sec. 4: the core's output noise at its top code is about 22 nV/rtHz; 10 nV/rtHz from the VGA raises the chain's input noise by 0.8 dB, within the 1 dB of row rx_ein_rise |
| vga_en_all | input noise density at 100 MHz, every code | implied | report | V/rtHz | noise | en100 | all | typ,slow,fast,matrix | rx sec. 4: below top gain the ladder's noise adds, but the signal is larger by the same factor; printed for the datasheet |
| vga_im3 | two-tone IM3 at 300 mVppd differential output envelope | phase 2: output swing | <= -46 | dBc | lin | im3 | all | typ,slow,fast,matrix | rx sec. 3: the chain's -38 dBc (64-QAM EVM budget) less the core's -40 dBc leaves -46 dBc each for the VGA and the driver (powers add: -40, -46, -46 give -38.2 dBc) |
| vga_vsw_im3 | output envelope (Vpp differential) at which IM3 reaches -46 dBc | phase 2: output swing | >= 300m | V | lin | vsw_im3 | all | typ,slow,fast,matrix | rx sec. 3: the stated VGA output (the top of the AGC window) must lie within the VGA's IM3 share; extrapolated from row vga_im3 with IM3's 2 dB/dB slope |
| vga_vsw_1db | output swing (Vpp differential) at 1 dB gain compression, one tone at 100 MHz | phase 2: output swing | >= 480m | V | lin | vsw_1db | all | typ,slow,fast,matrix | rx sec. 3: an OFDM signal with the rms of the stated two-tone output (75 mV) and a 10 dB peak-to-average ratio reaches 237 mV peak, 474 mVpp |
| vga_idd | VGA supply current, references included | implied | <= 1.5m | A | op | idd | all | typ,slow,fast,matrix | rx sec. 5, 13: the VGA's share of the receiver's current budget (19.5 Ib, 0.99 mA at typ, times the reference's 1.45 at its hottest, lowest-R points) |
| vga_vos20 | differential output offset with 20 mV of offset at the input | implied | \|x\| <= 5m | V | op | vos20 | all | typ,slow,fast,matrix | rx sec. 6: the core may have 20 mV of output offset (spec.md vos); times 16 at top gain it would eat the driver's swing, so the VGA's AC coupling must stop it |
| vga_hr | smallest vds - vdsat of the tails, pairs and stage-1 bleed sources, no signal | implied | >= 0 | V | op | hr_min | all | typ,slow,fast,matrix | rx sec. 7: every tail and pair in saturation at 1.62 V, so gain and common mode do not follow the supply |
| vga_vocm | output common mode | implied | report | V | op | vocm | all | typ,slow,fast,matrix | rx sec. 7: the driver's input common mode, printed beside its headroom |
