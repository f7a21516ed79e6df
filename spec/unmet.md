# Not yet met

The one list of what the project does not yet meet. CI prints it on every
run (`drtia unmet`, from `tests/all.tcl`) and fails when it is malformed. No
release is cut while it holds a row.

- **Measured**: a spec row that failed at a point of the sign-off matrix in
  the last `make signoff`, which rewrites this table (`drtia unmet -write`),
  keeping the cause written for a row that stays. `drtia check` reports such
  a failure as UNMET instead of FAIL, and a listed row that passes now as
  STALE, which fails the check until the list is rewritten.
- **Not built**: a figure of the brief that no check holds yet.

## Measured

Written by `make signoff` (`drtia unmet -write`) from build/check/vga_check_sch_all_cpd4.5e-13_cg_full.tsv, build/check/driver_check_sch_all_cpd4.5e-13_cg_full.tsv.

| id | point | view | code | value | limit | run | cause |
|----|-------|------|------|-------|-------|-----|-------|
| vga_step | sf_1.98V_-40C | sch |  | not measured | \|x\| <= 0.5 | 2026-12-17 | no operating point in that run (ngspice's plain and dynamic-gmin Newton steps failed at sf 1.98 V -40 C; drtia counts a gmin-stepping failure as a failed run): the VGA's tails' reference XNB with its cascode XPRN had no DC path beside XPRN. The matrix ran before XRPR (100 kOhm beside XPRN, spice/vga.spice) was added; with it the point passes every row (drtia check -block vga -points sf_1.98V_-40C,typ: gain error +0.83 dB, bandwidth 471 MHz, current 0.78 mA, headroom 188 mV) and the typ gain moves +0.02 dB (docs/hand-analysis-rx.md sec. 13) |
| vga_gain_err | sf_1.98V_-40C | sch |  | not measured | \|x\| <= 2.0 | 2026-12-17 | no operating point in that run (ngspice's plain and dynamic-gmin Newton steps failed at sf 1.98 V -40 C; drtia counts a gmin-stepping failure as a failed run): the VGA's tails' reference XNB with its cascode XPRN had no DC path beside XPRN. The matrix ran before XRPR (100 kOhm beside XPRN, spice/vga.spice) was added; with it the point passes every row (drtia check -block vga -points sf_1.98V_-40C,typ: gain error +0.83 dB, bandwidth 471 MHz, current 0.78 mA, headroom 188 mV) and the typ gain moves +0.02 dB (docs/hand-analysis-rx.md sec. 13) |
| vga_bw | sf_1.98V_-40C | sch |  | not measured | >= 300meg | 2026-12-17 | no operating point in that run (ngspice's plain and dynamic-gmin Newton steps failed at sf 1.98 V -40 C; drtia counts a gmin-stepping failure as a failed run): the VGA's tails' reference XNB with its cascode XPRN had no DC path beside XPRN. The matrix ran before XRPR (100 kOhm beside XPRN, spice/vga.spice) was added; with it the point passes every row (drtia check -block vga -points sf_1.98V_-40C,typ: gain error +0.83 dB, bandwidth 471 MHz, current 0.78 mA, headroom 188 mV) and the typ gain moves +0.02 dB (docs/hand-analysis-rx.md sec. 13) |
| vga_flat | sf_1.98V_-40C | sch |  | not measured | <= 0.3 | 2026-12-17 | no operating point in that run (ngspice's plain and dynamic-gmin Newton steps failed at sf 1.98 V -40 C; drtia counts a gmin-stepping failure as a failed run): the VGA's tails' reference XNB with its cascode XPRN had no DC path beside XPRN. The matrix ran before XRPR (100 kOhm beside XPRN, spice/vga.spice) was added; with it the point passes every row (drtia check -block vga -points sf_1.98V_-40C,typ: gain error +0.83 dB, bandwidth 471 MHz, current 0.78 mA, headroom 188 mV) and the typ gain moves +0.02 dB (docs/hand-analysis-rx.md sec. 13) |
| vga_peak | sf_1.98V_-40C | sch |  | not measured | <= 1.0 | 2026-12-17 | no operating point in that run (ngspice's plain and dynamic-gmin Newton steps failed at sf 1.98 V -40 C; drtia counts a gmin-stepping failure as a failed run): the VGA's tails' reference XNB with its cascode XPRN had no DC path beside XPRN. The matrix ran before XRPR (100 kOhm beside XPRN, spice/vga.spice) was added; with it the point passes every row (drtia check -block vga -points sf_1.98V_-40C,typ: gain error +0.83 dB, bandwidth 471 MHz, current 0.78 mA, headroom 188 mV) and the typ gain moves +0.02 dB (docs/hand-analysis-rx.md sec. 13) |
| vga_fl | sf_1.98V_-40C | sch |  | not measured | <= 5meg | 2026-12-17 | no operating point in that run (ngspice's plain and dynamic-gmin Newton steps failed at sf 1.98 V -40 C; drtia counts a gmin-stepping failure as a failed run): the VGA's tails' reference XNB with its cascode XPRN had no DC path beside XPRN. The matrix ran before XRPR (100 kOhm beside XPRN, spice/vga.spice) was added; with it the point passes every row (drtia check -block vga -points sf_1.98V_-40C,typ: gain error +0.83 dB, bandwidth 471 MHz, current 0.78 mA, headroom 188 mV) and the typ gain moves +0.02 dB (docs/hand-analysis-rx.md sec. 13) |
| vga_idd | sf_1.98V_-40C | sch |  | not measured | <= 1.5m | 2026-12-17 | no operating point in that run (ngspice's plain and dynamic-gmin Newton steps failed at sf 1.98 V -40 C; drtia counts a gmin-stepping failure as a failed run): the VGA's tails' reference XNB with its cascode XPRN had no DC path beside XPRN. The matrix ran before XRPR (100 kOhm beside XPRN, spice/vga.spice) was added; with it the point passes every row (drtia check -block vga -points sf_1.98V_-40C,typ: gain error +0.83 dB, bandwidth 471 MHz, current 0.78 mA, headroom 188 mV) and the typ gain moves +0.02 dB (docs/hand-analysis-rx.md sec. 13) |
| vga_vos20 | sf_1.98V_-40C | sch |  | not measured | \|x\| <= 5m | 2026-12-17 | no operating point in that run (ngspice's plain and dynamic-gmin Newton steps failed at sf 1.98 V -40 C; drtia counts a gmin-stepping failure as a failed run): the VGA's tails' reference XNB with its cascode XPRN had no DC path beside XPRN. The matrix ran before XRPR (100 kOhm beside XPRN, spice/vga.spice) was added; with it the point passes every row (drtia check -block vga -points sf_1.98V_-40C,typ: gain error +0.83 dB, bandwidth 471 MHz, current 0.78 mA, headroom 188 mV) and the typ gain moves +0.02 dB (docs/hand-analysis-rx.md sec. 13) |
| vga_hr | sf_1.98V_-40C | sch |  | not measured | >= 0 | 2026-12-17 | no operating point in that run (ngspice's plain and dynamic-gmin Newton steps failed at sf 1.98 V -40 C; drtia counts a gmin-stepping failure as a failed run): the VGA's tails' reference XNB with its cascode XPRN had no DC path beside XPRN. The matrix ran before XRPR (100 kOhm beside XPRN, spice/vga.spice) was added; with it the point passes every row (drtia check -block vga -points sf_1.98V_-40C,typ: gain error +0.83 dB, bandwidth 471 MHz, current 0.78 mA, headroom 188 mV) and the typ gain moves +0.02 dB (docs/hand-analysis-rx.md sec. 13) |
| vga_vocm | sf_1.98V_-40C | sch |  | not measured | report | 2026-12-17 | no operating point in that run (ngspice's plain and dynamic-gmin Newton steps failed at sf 1.98 V -40 C; drtia counts a gmin-stepping failure as a failed run): the VGA's tails' reference XNB with its cascode XPRN had no DC path beside XPRN. The matrix ran before XRPR (100 kOhm beside XPRN, spice/vga.spice) was added; with it the point passes every row (drtia check -block vga -points sf_1.98V_-40C,typ: gain error +0.83 dB, bandwidth 471 MHz, current 0.78 mA, headroom 188 mV) and the typ gain moves +0.02 dB (docs/hand-analysis-rx.md sec. 13) |
| rx_zt_err | tt-ll_1.62V_125C | sch | 0000:000000 | -4.33 | \|x\| <= 4.0 | 2026-12-16 | the VGA's fixed gain falls at 1.62 to 1.98 V, 125 C, low R: its stage-1 PMOS pair keeps 74 mV of vds - vdsat (gds 0.45 mS against gm 2.0 mS, a stage gain of 2.7 against 4.3 at typ) because its loads' drop 4 Ib R1 grows with a bias current that rises faster than 1/R; the VGA gives -3.0 dB at code 000000 at ff-ll 1.62 V 125 C against +1.2 dB at typ. A wider pair with shorter loads recovers 0.9 dB of it (sim), not 3 dB (docs/hand-analysis-rx.md sec. 11) |
| rx_idd | tt-ll_1.62V_125C | sch | 1111:111111 | 12.3mA | <= 12m | 2026-12-16 | every block's current mirrors the one reference, which at low R and 27 or 125 C runs 1.2 to 1.5 times its typical value (the core alone 5.93 mA at ff-ll 1.98 V 125 C against 3.98 mA); the row's 20 % over the typical budget was set for the fast point (-40 C). Meeting it at ff-ll 1.98 V 125 C needs at most 8.1 mA at typ, 4.1 mA for the VGA, the driver and the mirrors, where the driver alone needs about 3 mA for its swing at the slow point (docs/hand-analysis-rx.md sec. 5, 8) |
| rx_idd | tt-ll_1.8V_125C | sch | 1111:111111 | 12.8mA | <= 12m | 2026-12-16 | every block's current mirrors the one reference, which at low R and 27 or 125 C runs 1.2 to 1.5 times its typical value (the core alone 5.93 mA at ff-ll 1.98 V 125 C against 3.98 mA); the row's 20 % over the typical budget was set for the fast point (-40 C). Meeting it at ff-ll 1.98 V 125 C needs at most 8.1 mA at typ, 4.1 mA for the VGA, the driver and the mirrors, where the driver alone needs about 3 mA for its swing at the slow point (docs/hand-analysis-rx.md sec. 5, 8) |
| rx_idd | tt-ll_1.98V_125C | sch | 1111:111111 | 13.2mA | <= 12m | 2026-12-16 | every block's current mirrors the one reference, which at low R and 27 or 125 C runs 1.2 to 1.5 times its typical value (the core alone 5.93 mA at ff-ll 1.98 V 125 C against 3.98 mA); the row's 20 % over the typical budget was set for the fast point (-40 C). Meeting it at ff-ll 1.98 V 125 C needs at most 8.1 mA at typ, 4.1 mA for the VGA, the driver and the mirrors, where the driver alone needs about 3 mA for its swing at the slow point (docs/hand-analysis-rx.md sec. 5, 8) |
| rx_zt_err | ss-hh_1.98V_-40C | sch | 0000:000000 | 4.1 | \|x\| <= 4.0 | 2026-12-16 | the core's transimpedance at its high end (zt_abs +2.56 dB at fs-hh 1.98 V -40 C, docs/design-corners.md) plus the VGA's fixed gain at -40 C and high R (+3.0 dB at code 000000 against +1.2 dB at typ): the chain's gain spreads -7.2 to +4.8 dB over the matrix, wider than the row's +-4 dB; the shared reference is no longer constant-gm (drtia_bias was made flatter in temperature, docs/design-corners.md), so the VGA's gm*R moves by +-3 dB (docs/hand-analysis-rx.md sec. 11) |
| rx_idd | ss-ll_1.8V_125C | sch | 0000:000000 | 12.3mA | <= 12m | 2026-12-16 | every block's current mirrors the one reference, which at low R and 27 or 125 C runs 1.2 to 1.5 times its typical value (the core alone 5.93 mA at ff-ll 1.98 V 125 C against 3.98 mA); the row's 20 % over the typical budget was set for the fast point (-40 C). Meeting it at ff-ll 1.98 V 125 C needs at most 8.1 mA at typ, 4.1 mA for the VGA, the driver and the mirrors, where the driver alone needs about 3 mA for its swing at the slow point (docs/hand-analysis-rx.md sec. 5, 8) |
| rx_idd | ss-ll_1.98V_125C | sch | 1111:111111 | 12.6mA | <= 12m | 2026-12-16 | every block's current mirrors the one reference, which at low R and 27 or 125 C runs 1.2 to 1.5 times its typical value (the core alone 5.93 mA at ff-ll 1.98 V 125 C against 3.98 mA); the row's 20 % over the typical budget was set for the fast point (-40 C). Meeting it at ff-ll 1.98 V 125 C needs at most 8.1 mA at typ, 4.1 mA for the VGA, the driver and the mirrors, where the driver alone needs about 3 mA for its swing at the slow point (docs/hand-analysis-rx.md sec. 5, 8) |
| rx_zt_err | ff_1.62V_125C | sch | 1111:000001 | -4.46 | \|x\| <= 4.0 | 2026-12-16 | the VGA's fixed gain falls at 1.62 to 1.98 V, 125 C, low R: its stage-1 PMOS pair keeps 74 mV of vds - vdsat (gds 0.45 mS against gm 2.0 mS, a stage gain of 2.7 against 4.3 at typ) because its loads' drop 4 Ib R1 grows with a bias current that rises faster than 1/R; the VGA gives -3.0 dB at code 000000 at ff-ll 1.62 V 125 C against +1.2 dB at typ. A wider pair with shorter loads recovers 0.9 dB of it (sim), not 3 dB (docs/hand-analysis-rx.md sec. 11) |
| rx_vsw_1db | ff_1.62V_125C | sch | 0000:000000 | 195mV | >= 200m | 2026-12-16 | at 1.62 V, 125 C and low R the VGA's stage-1 pair is short of vds (as rx_zt_err there): the gain after the core falls by 3 to 4 dB, so the core runs at a larger swing for the same output and compresses first (docs/hand-analysis-rx.md sec. 11) |
| rx_zt_err | ff-ll_1.62V_125C | sch | 0000:000000 | -7.19 | \|x\| <= 4.0 | 2026-12-16 | the VGA's fixed gain falls at 1.62 to 1.98 V, 125 C, low R: its stage-1 PMOS pair keeps 74 mV of vds - vdsat (gds 0.45 mS against gm 2.0 mS, a stage gain of 2.7 against 4.3 at typ) because its loads' drop 4 Ib R1 grows with a bias current that rises faster than 1/R; the VGA gives -3.0 dB at code 000000 at ff-ll 1.62 V 125 C against +1.2 dB at typ. A wider pair with shorter loads recovers 0.9 dB of it (sim), not 3 dB (docs/hand-analysis-rx.md sec. 11) |
| rx_vsw_im3 | ff-ll_1.62V_125C | sch | 0000:000000 | 118mV | >= 125m | 2026-12-16 | at 1.62 V, 125 C and low R the VGA's stage-1 pair is short of vds (as rx_zt_err there): the gain after the core falls by 3 to 4 dB, so the core runs at a larger swing for the same output and compresses first (docs/hand-analysis-rx.md sec. 11) |
| rx_vsw_1db | ff-ll_1.62V_125C | sch | 0000:000000 | 170mV | >= 200m | 2026-12-16 | at 1.62 V, 125 C and low R the VGA's stage-1 pair is short of vds (as rx_zt_err there): the gain after the core falls by 3 to 4 dB, so the core runs at a larger swing for the same output and compresses first (docs/hand-analysis-rx.md sec. 11) |
| rx_idd | ff-ll_1.62V_125C | sch | 1111:111111 | 13mA | <= 12m | 2026-12-16 | every block's current mirrors the one reference, which at low R and 27 or 125 C runs 1.2 to 1.5 times its typical value (the core alone 5.93 mA at ff-ll 1.98 V 125 C against 3.98 mA); the row's 20 % over the typical budget was set for the fast point (-40 C). Meeting it at ff-ll 1.98 V 125 C needs at most 8.1 mA at typ, 4.1 mA for the VGA, the driver and the mirrors, where the driver alone needs about 3 mA for its swing at the slow point (docs/hand-analysis-rx.md sec. 5, 8) |
| rx_idd | ff-ll_1.8V_27C | sch | 1111:111111 | 12mA | <= 12m | 2026-12-16 | every block's current mirrors the one reference, which at low R and 27 or 125 C runs 1.2 to 1.5 times its typical value (the core alone 5.93 mA at ff-ll 1.98 V 125 C against 3.98 mA); the row's 20 % over the typical budget was set for the fast point (-40 C). Meeting it at ff-ll 1.98 V 125 C needs at most 8.1 mA at typ, 4.1 mA for the VGA, the driver and the mirrors, where the driver alone needs about 3 mA for its swing at the slow point (docs/hand-analysis-rx.md sec. 5, 8) |
| rx_zt_err | ff-ll_1.8V_125C | sch | 0000:000000 | -4.47 | \|x\| <= 4.0 | 2026-12-16 | the VGA's fixed gain falls at 1.62 to 1.98 V, 125 C, low R: its stage-1 PMOS pair keeps 74 mV of vds - vdsat (gds 0.45 mS against gm 2.0 mS, a stage gain of 2.7 against 4.3 at typ) because its loads' drop 4 Ib R1 grows with a bias current that rises faster than 1/R; the VGA gives -3.0 dB at code 000000 at ff-ll 1.62 V 125 C against +1.2 dB at typ. A wider pair with shorter loads recovers 0.9 dB of it (sim), not 3 dB (docs/hand-analysis-rx.md sec. 11) |
| rx_idd | ff-ll_1.8V_125C | sch | 1111:111111 | 13.5mA | <= 12m | 2026-12-16 | every block's current mirrors the one reference, which at low R and 27 or 125 C runs 1.2 to 1.5 times its typical value (the core alone 5.93 mA at ff-ll 1.98 V 125 C against 3.98 mA); the row's 20 % over the typical budget was set for the fast point (-40 C). Meeting it at ff-ll 1.98 V 125 C needs at most 8.1 mA at typ, 4.1 mA for the VGA, the driver and the mirrors, where the driver alone needs about 3 mA for its swing at the slow point (docs/hand-analysis-rx.md sec. 5, 8) |
| rx_idd | ff-ll_1.98V_27C | sch | 1111:111111 | 12.4mA | <= 12m | 2026-12-16 | every block's current mirrors the one reference, which at low R and 27 or 125 C runs 1.2 to 1.5 times its typical value (the core alone 5.93 mA at ff-ll 1.98 V 125 C against 3.98 mA); the row's 20 % over the typical budget was set for the fast point (-40 C). Meeting it at ff-ll 1.98 V 125 C needs at most 8.1 mA at typ, 4.1 mA for the VGA, the driver and the mirrors, where the driver alone needs about 3 mA for its swing at the slow point (docs/hand-analysis-rx.md sec. 5, 8) |
| rx_idd | ff-ll_1.98V_125C | sch | 1111:111111 | 14mA | <= 12m | 2026-12-16 | every block's current mirrors the one reference, which at low R and 27 or 125 C runs 1.2 to 1.5 times its typical value (the core alone 5.93 mA at ff-ll 1.98 V 125 C against 3.98 mA); the row's 20 % over the typical budget was set for the fast point (-40 C). Meeting it at ff-ll 1.98 V 125 C needs at most 8.1 mA at typ, 4.1 mA for the VGA, the driver and the mirrors, where the driver alone needs about 3 mA for its swing at the slow point (docs/hand-analysis-rx.md sec. 5, 8) |
| rx_vsw_1db | sf_1.62V_-40C | sch | 0000:000000 | 183mV | >= 200m | 2026-12-16 | the core at its lowest code compresses at its IM3-worst corners (margin 0.62 dB at sf-ll 1.62 V -40 C, docs/design-corners.md); the VGA and the driver add their compression in amplitude (docs/hand-analysis-rx.md sec. 3); more gain after the core lowers the core's swing, but row vga_gain_err bounds the VGA's (sec. 1, 8) |
| rx_vsw_im3 | sf-hh_1.62V_-40C | sch | 0000:000000 | 124mV | >= 125m | 2026-12-16 | the core at its lowest code compresses at its IM3-worst corners (margin 0.62 dB at sf-ll 1.62 V -40 C, docs/design-corners.md); the VGA and the driver add their compression in amplitude (docs/hand-analysis-rx.md sec. 3); more gain after the core lowers the core's swing, but row vga_gain_err bounds the VGA's (sec. 1, 8) |
| rx_vsw_1db | sf-hh_1.62V_-40C | sch | 0000:000000 | 181mV | >= 200m | 2026-12-16 | the core at its lowest code compresses at its IM3-worst corners (margin 0.62 dB at sf-ll 1.62 V -40 C, docs/design-corners.md); the VGA and the driver add their compression in amplitude (docs/hand-analysis-rx.md sec. 3); more gain after the core lowers the core's swing, but row vga_gain_err bounds the VGA's (sec. 1, 8) |
| rx_vsw_1db | sf-ll_1.62V_-40C | sch | 0000:000000 | 181mV | >= 200m | 2026-12-16 | the core at its lowest code compresses at its IM3-worst corners (margin 0.62 dB at sf-ll 1.62 V -40 C, docs/design-corners.md); the VGA and the driver add their compression in amplitude (docs/hand-analysis-rx.md sec. 3); more gain after the core lowers the core's swing, but row vga_gain_err bounds the VGA's (sec. 1, 8) |
| rx_zt_err | sf-ll_1.62V_125C | sch | 0000:000000 | -4.42 | \|x\| <= 4.0 | 2026-12-16 | the VGA's fixed gain falls at 1.62 to 1.98 V, 125 C, low R: its stage-1 PMOS pair keeps 74 mV of vds - vdsat (gds 0.45 mS against gm 2.0 mS, a stage gain of 2.7 against 4.3 at typ) because its loads' drop 4 Ib R1 grows with a bias current that rises faster than 1/R; the VGA gives -3.0 dB at code 000000 at ff-ll 1.62 V 125 C against +1.2 dB at typ. A wider pair with shorter loads recovers 0.9 dB of it (sim), not 3 dB (docs/hand-analysis-rx.md sec. 11) |
| rx_vsw_1db | sf-ll_1.62V_125C | sch | 0000:000000 | 194mV | >= 200m | 2026-12-16 | at 1.62 V, 125 C and low R the VGA's stage-1 pair is short of vds (as rx_zt_err there): the gain after the core falls by 3 to 4 dB, so the core runs at a larger swing for the same output and compresses first (docs/hand-analysis-rx.md sec. 11) |
| rx_idd | sf-ll_1.8V_125C | sch | 1111:111111 | 12.2mA | <= 12m | 2026-12-16 | every block's current mirrors the one reference, which at low R and 27 or 125 C runs 1.2 to 1.5 times its typical value (the core alone 5.93 mA at ff-ll 1.98 V 125 C against 3.98 mA); the row's 20 % over the typical budget was set for the fast point (-40 C). Meeting it at ff-ll 1.98 V 125 C needs at most 8.1 mA at typ, 4.1 mA for the VGA, the driver and the mirrors, where the driver alone needs about 3 mA for its swing at the slow point (docs/hand-analysis-rx.md sec. 5, 8) |
| rx_idd | sf-ll_1.98V_125C | sch | 1111:111111 | 12.6mA | <= 12m | 2026-12-16 | every block's current mirrors the one reference, which at low R and 27 or 125 C runs 1.2 to 1.5 times its typical value (the core alone 5.93 mA at ff-ll 1.98 V 125 C against 3.98 mA); the row's 20 % over the typical budget was set for the fast point (-40 C). Meeting it at ff-ll 1.98 V 125 C needs at most 8.1 mA at typ, 4.1 mA for the VGA, the driver and the mirrors, where the driver alone needs about 3 mA for its swing at the slow point (docs/hand-analysis-rx.md sec. 5, 8) |
| rx_zt_err | fs-hh_1.8V_-40C | sch | 0000:000000 | 4.19 | \|x\| <= 4.0 | 2026-12-16 | the core's transimpedance at its high end (zt_abs +2.56 dB at fs-hh 1.98 V -40 C, docs/design-corners.md) plus the VGA's fixed gain at -40 C and high R (+3.0 dB at code 000000 against +1.2 dB at typ): the chain's gain spreads -7.2 to +4.8 dB over the matrix, wider than the row's +-4 dB; the shared reference is no longer constant-gm (drtia_bias was made flatter in temperature, docs/design-corners.md), so the VGA's gm*R moves by +-3 dB (docs/hand-analysis-rx.md sec. 11) |
| rx_zt_err | fs-hh_1.98V_-40C | sch | 0000:000000 | 4.76 | \|x\| <= 4.0 | 2026-12-16 | the core's transimpedance at its high end (zt_abs +2.56 dB at fs-hh 1.98 V -40 C, docs/design-corners.md) plus the VGA's fixed gain at -40 C and high R (+3.0 dB at code 000000 against +1.2 dB at typ): the chain's gain spreads -7.2 to +4.8 dB over the matrix, wider than the row's +-4 dB; the shared reference is no longer constant-gm (drtia_bias was made flatter in temperature, docs/design-corners.md), so the VGA's gm*R moves by +-3 dB (docs/hand-analysis-rx.md sec. 11) |
| rx_zt_err | fs-ll_1.62V_125C | sch | 0000:000000 | -5.69 | \|x\| <= 4.0 | 2026-12-16 | the VGA's fixed gain falls at 1.62 to 1.98 V, 125 C, low R: its stage-1 PMOS pair keeps 74 mV of vds - vdsat (gds 0.45 mS against gm 2.0 mS, a stage gain of 2.7 against 4.3 at typ) because its loads' drop 4 Ib R1 grows with a bias current that rises faster than 1/R; the VGA gives -3.0 dB at code 000000 at ff-ll 1.62 V 125 C against +1.2 dB at typ. A wider pair with shorter loads recovers 0.9 dB of it (sim), not 3 dB (docs/hand-analysis-rx.md sec. 11) |
| rx_vsw_1db | fs-ll_1.62V_125C | sch | 0000:000000 | 191mV | >= 200m | 2026-12-16 | at 1.62 V, 125 C and low R the VGA's stage-1 pair is short of vds (as rx_zt_err there): the gain after the core falls by 3 to 4 dB, so the core runs at a larger swing for the same output and compresses first (docs/hand-analysis-rx.md sec. 11) |
| rx_idd | fs-ll_1.62V_125C | sch | 1111:111111 | 12.7mA | <= 12m | 2026-12-16 | every block's current mirrors the one reference, which at low R and 27 or 125 C runs 1.2 to 1.5 times its typical value (the core alone 5.93 mA at ff-ll 1.98 V 125 C against 3.98 mA); the row's 20 % over the typical budget was set for the fast point (-40 C). Meeting it at ff-ll 1.98 V 125 C needs at most 8.1 mA at typ, 4.1 mA for the VGA, the driver and the mirrors, where the driver alone needs about 3 mA for its swing at the slow point (docs/hand-analysis-rx.md sec. 5, 8) |
| rx_idd | fs-ll_1.8V_125C | sch | 1111:111111 | 13.4mA | <= 12m | 2026-12-16 | every block's current mirrors the one reference, which at low R and 27 or 125 C runs 1.2 to 1.5 times its typical value (the core alone 5.93 mA at ff-ll 1.98 V 125 C against 3.98 mA); the row's 20 % over the typical budget was set for the fast point (-40 C). Meeting it at ff-ll 1.98 V 125 C needs at most 8.1 mA at typ, 4.1 mA for the VGA, the driver and the mirrors, where the driver alone needs about 3 mA for its swing at the slow point (docs/hand-analysis-rx.md sec. 5, 8) |
| rx_idd | fs-ll_1.98V_27C | sch | 0000:000000 | 12.3mA | <= 12m | 2026-12-16 | every block's current mirrors the one reference, which at low R and 27 or 125 C runs 1.2 to 1.5 times its typical value (the core alone 5.93 mA at ff-ll 1.98 V 125 C against 3.98 mA); the row's 20 % over the typical budget was set for the fast point (-40 C). Meeting it at ff-ll 1.98 V 125 C needs at most 8.1 mA at typ, 4.1 mA for the VGA, the driver and the mirrors, where the driver alone needs about 3 mA for its swing at the slow point (docs/hand-analysis-rx.md sec. 5, 8) |
| rx_idd | fs-ll_1.98V_125C | sch | 1111:111111 | 13.8mA | <= 12m | 2026-12-16 | every block's current mirrors the one reference, which at low R and 27 or 125 C runs 1.2 to 1.5 times its typical value (the core alone 5.93 mA at ff-ll 1.98 V 125 C against 3.98 mA); the row's 20 % over the typical budget was set for the fast point (-40 C). Meeting it at ff-ll 1.98 V 125 C needs at most 8.1 mA at typ, 4.1 mA for the VGA, the driver and the mirrors, where the driver alone needs about 3 mA for its swing at the slow point (docs/hand-analysis-rx.md sec. 5, 8) |
| ein100 | ff-hh_1.62V_125C | rc | 1111 | 5.35pA/rtHz | <= 5p | 2026-12-16 | drtia sim noise -view rc -code 1111 -corner ff-hh -vdd 1.62 -temp 125 -short (the check's slow point passes since the sources and tails are strapped: 4.94 against 5.22; at this matrix point the old layout gave 5.66; sf-hh 5.09, tt-hh 5.03, fs-hh 5.01 at 1.62 V 125 C): the schematic gives 4.60, the C-only view 4.83; with every resistor under 20 Ohm (metal, vias: the routing) at 1 mOhm it is 5.30, with every one of 20 Ohm and more (diffusion contacts of the source and drain columns, gate poly fingers) 4.89, so the rest is the devices' own contact and gate resistance, which the layout cannot lower at these W/nf; it needs a design change (stage-1 and stage-2 gm, or less input C) |

## Not built

| id | figure | issue |
|----|--------|-------|
| phase2-layout | the receiver laid out, DRC/LVS clean, its table met after R+C extraction: what remains. Built (issue 13): drtia layout, drc, lvs, layoutcheck, pex -block rx pass (Magic drc(full) 0, antennacheck 0, KLayout feol/beol/offgrid/floating_met 0; Netgen unique match, units all equal; VGA pairs, ESD clamps, isolated p-wells, C balance all pass; R+C with each C once) and drtia layoutfaults -block rx catches its 5 faults; the layout follows the revised VGA (NMOS current-ratio stage 1, its loads in isolated p-wells); its chain on R+C at typ (drtia check -block rx -view rc -short -points typ: 18 min on one core, not in CI): 19 of 27 rows pass (docs/margins-rx.md is still from the layout of the VGA before: drtia margins -block rx after a schematic and an R+C run). Remaining: (0) rx_s22 on R+C at typ -11.5 dB (limit -15; schematic -27.6): the router draws every net at minimum width, and the output path's wiring adds to the 17 Ohm back-termination (OUTP up to 34.6 Ohm from its pin to the resistors, drtia pex -block rx); OUTP/OUTM and fa/fb need wide straps; the op rows (rx_idd, rx_vos20, rx_hr, rx_ib_*, rx_vocm) are not measured on R+C: rx_op reads the schematic's instance names; the slow and fast points on R+C not run (time); (1) the chain's table over the sign-off matrix on R+C (make signoff runs it; not run) and the core's own table on the top's extraction (its benches run drtia_core alone); (2) the inputs' VDD-side ESD diode: the kit's pd2nw on INP/INM, reverse biased by 1.2 V, took the chain's IM3 from -55.0 to -30.4 dBc at 1111:111111 (2 x 1 um) and -54.8 to -39.8 dBc at 1111:000000 (10 x 1 um; drtia sim lin -block rx -short, typ), cause not found, so INP/INM are clamped to VSS only; (3) area 248.4 x 660.5 um = 164,075 um2 (the core 119.3 x 124.8 inside): one stack of rows leaves most of it empty beside drtia_dcc's 70 x 70 and 50 x 50 um MiM caps and the single-resistor rows of its 184 um sense resistors; (4) the router is not antenna-aware: a floorplan change can move a long leg onto a small gate (gate loads keep the known ones) | 13 |
| cpd-sweep | photodiode capacitance 0.3 to 0.6 pF at every corner of the matrix with 150 fF of pad and ESD capacitance per pin (bench capacitors, docs/hand-analysis-rx.md sec. 9; drawn in issue 13). Built (drtia check -cpd LO:HI:STEP -cpad F, docs/receiver.md); measured on the schematic: the core's table holds from 0.3 to 0.4 pF at typ, slow, fast (0.3 to 0.5 pF without pads), the chain's from 0.2 to 0.5 pF, and the core's at no Cpd over the whole matrix (drtia check -points all -rows bw,att100,peak,ein100 -cpd 0.3p:0.6p:0.1p -cpad 150f -short): at 0.3 pF peaking 1.48 dB (code 0000, ss-hh 1.98 V -40 C), at 0.4 pF att100 1.08 dB (1111, ff-hh 1.62 V 125 C), from 0.5 pF ein100 5.0 to 5.5 pA/rtHz at 125 C (1111). Cause: the core's input noise grows with the input capacitance (en x omega x Cin) and its loop is tuned around 0.45 pF; the core may not change in issue 14 | 14 |
| evm | 64-QAM EVM under 3 % over 20 dB of optical input at typ, slow and fast on the extracted receiver (R+C): waits for issue 13 (the receiver's layout). Built (drtia evm, docs/receiver.md) and measured with each level's average photocurrent: on the schematic the worst is 2.71 % (slow, -20 dB); on the chain with the core's R+C view 2.53 % at typ but 3.32 % at slow, -20 dB (drtia evm -view core-rc -points slow -levels 20 -dc -short): the weakest level is noise-limited and the core's R+C noise at slow is the unmet ein100 row (5.22 pA/rtHz), plus drtia_dcc's 100 fF per input | 14 |
| rx-datasheet | the extracted (rc) columns of docs/datasheet-rx.md: drtia views -block rx fills them from build/pex/drtia_rx_rc.spice (not run here; docs/margins-rx.md holds the R+C margins). Built: views/drtia_rx.lef (OpenROAD: 14 signal nets, 0 detailed-routing violations, power grid connected; tests/rxlayout.test), docs/img/layout_rx.png, views/drtia_rx.sym, views/drtia_rx.va (per AGC pair, held against the chain's own benches, tests/views.test) and docs/datasheet-rx.md; its Monte Carlo section fills once drtia mc takes -block rx (issue 12) | 13 |
