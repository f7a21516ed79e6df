# drtia specification table: 50 Ohm output driver (phase 2)

The driver's table (block `driver`: `drtia check -block driver`), in the
format of `spec/spec.md`. Limits from docs/hand-analysis-rx.md ("rx sec. N").
The driver has no code (code `fixed`). Its benches feed it from the shared
bias and from an idle VGA (the source impedance it sees in the chain); each
output pin drives 50 Ohm through 1 uF (a 100 Ohm differential load).

| id | figure | brief | limit | unit | bench | measure | codes | points | reason |
|----|--------|-------|-------|------|-------|---------|-------|--------|--------|
| drv_s22 | differential output reflection S22 at 100 MHz, 50 Ohm per side | phase 2: return loss at 100 MHz | <= -15 | dB | sp | s22 | all | typ,slow,fast,matrix | rx sec. 2: against a load with 10 dB return loss (an upconverter input or an instrument), 15 dB here keeps the round-trip ripple under +-0.5 dB |
| drv_zout | output impedance per side at 100 MHz | phase 2: return loss at 100 MHz | report | Ohm | sp | zout | all | typ,slow,fast,matrix | rx sec. 2: printed beside S22 (50 Ohm is a match) |
| drv_s21 | gain from the input (VGA-side source) to the 100 Ohm differential load at 100 MHz | implied | >= -9 | dB | sp | s21 | all | typ,slow,fast,matrix | rx sec. 2: a back-terminated driver gives -6 dB; the follower's gm/(gm+gmb) takes about 1.5 dB more; another 1.5 dB is absorbed by the AGC within one step |
| drv_bw | -3 dB bandwidth of S21 | implied | >= 500meg | Hz | sp | bw | all | typ,slow,fast,matrix | rx sec. 2: the driver may cost at most 0.2 dB at 100 MHz |
| drv_flat | S21 flatness, max - min from 80 to 120 MHz | implied | <= 0.1 | dB | sp | flat | all | typ,slow,fast,matrix | rx sec. 1: the chain's flatness budget; the driver is the widest block |
| drv_im3 | two-tone IM3 at 125 mVppd differential envelope across the loads | phase 2: output swing | <= -46 | dBc | lin | im3 | all | typ,slow,fast,matrix | rx sec. 3: the driver's share of the chain's -38 dBc |
| drv_vsw_im3 | envelope across the loads (Vpp differential) at which IM3 reaches -46 dBc | phase 2: output swing | >= 125m | V | lin | vsw_im3 | all | typ,slow,fast,matrix | rx sec. 3: the stated output (125 mVppd at the loads) within the driver's IM3 share |
| drv_vsw_1db | swing across the loads (Vpp differential) at 1 dB gain compression, one tone at 100 MHz | phase 2: output swing | >= 200m | V | lin | vsw_1db | all | typ,slow,fast,matrix | rx sec. 3: an OFDM signal with the rms of the stated two-tone output (31 mV) and 10 dB peak-to-average reaches 99 mV peak, 198 mVpp |
| drv_idd | driver supply current | implied | <= 6m | A | op | idd | all | typ,slow,fast,matrix | rx sec. 5: the driver's share of the receiver's budget; its followers need about 2 mA each for 1/gm near 30 Ohm and the 1 mA peak of the swing (rx sec. 2) |
| drv_hr | smallest vds - vdsat of the sinks and followers, no signal | implied | >= 0 | V | op | hr_min | all | typ,slow,fast,matrix | rx sec. 7: sinks and followers in saturation at 1.62 V |
| drv_vocm | output pins' DC common mode | implied | report | V | op | vocm | all | typ,slow,fast,matrix | rx sec. 7: printed for the AC coupling of the loads |
