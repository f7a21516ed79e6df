# Not yet met

The one list of what the project does not yet meet. CI prints it on every
run (`drtia unmet`, from `tests/all.tcl`) and fails when it is malformed. No
release is cut while it holds a row.

- **Measured**: a spec row that failed at a point of the sign-off matrix in
  the last `make signoff`, which rewrites this table (`drtia unmet -write`),
  keeping the cause written for a row that stays. Its `code` cell lists
  every code that failed there, its `value` the worst of them. `drtia check`
  reports a failure on this list as UNMET only while every failing code is
  a listed one and no value is worse than the listed one by more than half
  its last printed digit (0.005 dB for dB, dBc and degrees; half a unit of
  the third significant digit otherwise, 0.005 pA/rtHz at 5.29 pA/rtHz);
  anything worse is FAIL with the word "regressed". A listed row that passes
  now is STALE, which fails the check until the list is rewritten.
- **Not built**: a figure of the brief that no check holds yet.

## Measured

Where each row came from (this table was last written before the list named
its sources per run; from the next `make signoff` on, `drtia unmet -write`
writes this paragraph, takes every row from a whole sign-off run of its
block and view, and refuses a missing or unfinished run):

- vga, sch and driver, sch: `build/check/vga_check_sch_all_cpd4.5e-13_cg_full.tsv`,
  `build/check/driver_check_sch_all_cpd4.5e-13_cg_full.tsv` (full form,
  2026-12-17): no failing row.
- core, sch: the core's schematic matrix after issue 20 (feedback
  capacitors per RF branch, stage-1 gain at the top code), full form,
  `drtia check -points all -j 6` (2026-12-17,
  `build/check/check_sch_all_cpd4.5e-13_cg_full.tsv`): 3240 rows, no
  failing row.
- core, rc: no row. The 47 rows this list held (peak at 28 points, ein100
  at 13, cmfb2_dc at 5, im3 at 1) were measured on the layout before issue
  20. On the layout with the feedback capacitors drawn, each was measured
  again at its point: `drtia check -view rc -short -points <the 45 points
  of those rows> -rows peak,ein100,cmfb2_dc -j 3` (2026-12-17,
  `build/check/check_rc_ff-hh_1.62V_125C+ff-hh_1.8V_125C+..._c9c56f1a.tsv`,
  135 rows, every one passes: peak at most 0.85 dB, ein100 at most 4.62
  pA/rtHz, cmfb2_dc at least 20.30 dB) and im3 with every other row at the
  nine points that bound the schematic matrix (`drtia check -view rc
  -short -points ff-ll_1.62V_125C,fs-hh_1.98V_-40C,ss-hh_1.98V_-40C,ff-hh_1.62V_125C,sf-ll_1.62V_-40C,sf-ll_1.62V_125C,ff-ll_1.98V_125C,ss-ll_1.98V_27C,typ -j 3`,
  216 rows, every one passes; im3 -40.77 dBc at sf-ll_1.62V_-40C). The R+C
  matrix itself has not run on this layout: it stands as not built
  (core-rc-matrix) until it has.
- rx, sch (20 rows): the chain's schematic matrix (full form, 2026-12-17),
  on the core before issue 20, kept by later writes (the chain's matrix
  was not run again with the new core; issue 24).
- rx, rc: no row. The three rows at ss-hh_1.62V_125C this list held
  (rx_flat 1.01 dB, rx_ein100 and rx_ein_agc 5.67 pA/rtHz) pass on the top
  rebuilt around issue 20's core: `drtia check -block rx -view rc -short
  -j 2` at typ, slow and fast (2026-12-17,
  `build/check/rx_check_rc_typ+slow+fast_cpd4.5e-13_cg_short.tsv`, 81
  rows, every one passes: rx_flat 0.87 dB, rx_ein100 4.92 pA/rtHz at
  slow), the run tests/rxlayout.test repeats in CI. The receiver's R+C
  matrix has not run (issue 26; phase2-layout below).

| id | point | view | code | value | limit | run | cause |
|----|-------|------|------|-------|-------|-----|-------|
| rx_idd | tt-ll_1.8V_125C | sch | 0000:000000 | 12.5mA | <= 12m | 2026-12-17 | the driver's class-A followers need about 1.8 mA each at the slow point for S22 (1/gm 49 Ohm plus 19.5 Ohm of res_high_po; gm/I only 11 to 12 /V at 125 C, for W = 200 and 240 um alike) and their 40 Ib follow the one reference, which is 1.56 times higher at 125 C with low R than at ss-hh 1.62 V 125 C: 5.8 mA of the receiver's 13.6 mA at ff-ll 1.98 V 125 C (core and drtia_bias 5.9 mA, VGA 1.4 mA, 19.5 Ib since its revision; first design 14.0 mA). 28 to 30 Ib per side failed S22 (-12.8 to -14.5 dB, sim); a driver current flat over R needs a second reference, and the Vgs/R one tried did not fit 1.62 V at -40 C (docs/hand-analysis-rx.md sec. 13) |
| rx_idd | tt-ll_1.98V_125C | sch | 0000:000000 | 12.9mA | <= 12m | 2026-12-17 | the driver's class-A followers need about 1.8 mA each at the slow point for S22 (1/gm 49 Ohm plus 19.5 Ohm of res_high_po; gm/I only 11 to 12 /V at 125 C, for W = 200 and 240 um alike) and their 40 Ib follow the one reference, which is 1.56 times higher at 125 C with low R than at ss-hh 1.62 V 125 C: 5.8 mA of the receiver's 13.6 mA at ff-ll 1.98 V 125 C (core and drtia_bias 5.9 mA, VGA 1.4 mA, 19.5 Ib since its revision; first design 14.0 mA). 28 to 30 Ib per side failed S22 (-12.8 to -14.5 dB, sim); a driver current flat over R needs a second reference, and the Vgs/R one tried did not fit 1.62 V at -40 C (docs/hand-analysis-rx.md sec. 13) |
| rx_idd | ss-ll_1.98V_125C | sch | 0000:000000 | 12.3mA | <= 12m | 2026-12-17 | the driver's class-A followers need about 1.8 mA each at the slow point for S22 (1/gm 49 Ohm plus 19.5 Ohm of res_high_po; gm/I only 11 to 12 /V at 125 C, for W = 200 and 240 um alike) and their 40 Ib follow the one reference, which is 1.56 times higher at 125 C with low R than at ss-hh 1.62 V 125 C: 5.8 mA of the receiver's 13.6 mA at ff-ll 1.98 V 125 C (core and drtia_bias 5.9 mA, VGA 1.4 mA, 19.5 Ib since its revision; first design 14.0 mA). 28 to 30 Ib per side failed S22 (-12.8 to -14.5 dB, sim); a driver current flat over R needs a second reference, and the Vgs/R one tried did not fit 1.62 V at -40 C (docs/hand-analysis-rx.md sec. 13) |
| rx_flat | ff-hh_1.62V_125C | sch | 1111:001111 | 1.12 | <= 1.0 | 2026-12-17 | the core at its top code is at its bandwidth limit there (rx_bw 151 MHz at ff-hh 1.62 V 125 C, code 1111:001111) and the revised VGA's bandwidth at its middle codes is lower than the first design's (356 to 470 MHz against 459 to 522 MHz: the tap's and its switch's resistance into stage 1's Cgs and Miller Cgd, docs/hand-analysis-rx.md sec. 13): 1.12 dB against 0.96 dB before. A smaller stage-1 current ratio (Miller) or a lower-resistance ladder would raise it; not done |
| rx_flat | ff-hh_1.8V_125C | sch | 1111:001111 | 1.01 | <= 1.0 | 2026-12-17 | the core at its top code is at its bandwidth limit there (rx_bw 151 MHz at ff-hh 1.62 V 125 C, code 1111:001111) and the revised VGA's bandwidth at its middle codes is lower than the first design's (356 to 470 MHz against 459 to 522 MHz: the tap's and its switch's resistance into stage 1's Cgs and Miller Cgd, docs/hand-analysis-rx.md sec. 13): 1.12 dB against 0.96 dB before. A smaller stage-1 current ratio (Miller) or a lower-resistance ladder would raise it; not done |
| rx_idd | ff-ll_1.62V_125C | sch | 0000:000000 | 12.6mA | <= 12m | 2026-12-17 | the driver's class-A followers need about 1.8 mA each at the slow point for S22 (1/gm 49 Ohm plus 19.5 Ohm of res_high_po; gm/I only 11 to 12 /V at 125 C, for W = 200 and 240 um alike) and their 40 Ib follow the one reference, which is 1.56 times higher at 125 C with low R than at ss-hh 1.62 V 125 C: 5.8 mA of the receiver's 13.6 mA at ff-ll 1.98 V 125 C (core and drtia_bias 5.9 mA, VGA 1.4 mA, 19.5 Ib since its revision; first design 14.0 mA). 28 to 30 Ib per side failed S22 (-12.8 to -14.5 dB, sim); a driver current flat over R needs a second reference, and the Vgs/R one tried did not fit 1.62 V at -40 C (docs/hand-analysis-rx.md sec. 13) |
| rx_zt_err | ff-ll_1.62V_125C | sch | 0000:000000 | -4.11 | \|x\| <= 4.0 | 2026-12-17 | the chain's low end at 1.62 V, 125 C, low R at code 0000:000000: the core's transimpedance below its typical there (its zt_abs, docs/design-corners.md), the revised VGA at -1.3 to -1.6 dB (stage 2's gm*R and stage 1's output conductance; row vga_gain_err over the matrix, docs/hand-analysis-rx.md sec. 13) and the driver; 0.11 and 0.14 dB over the row (first design: -7.2 to +4.8 dB at 9 points) |
| rx_idd | ff-ll_1.8V_125C | sch | 0000:000000 | 13.2mA | <= 12m | 2026-12-17 | the driver's class-A followers need about 1.8 mA each at the slow point for S22 (1/gm 49 Ohm plus 19.5 Ohm of res_high_po; gm/I only 11 to 12 /V at 125 C, for W = 200 and 240 um alike) and their 40 Ib follow the one reference, which is 1.56 times higher at 125 C with low R than at ss-hh 1.62 V 125 C: 5.8 mA of the receiver's 13.6 mA at ff-ll 1.98 V 125 C (core and drtia_bias 5.9 mA, VGA 1.4 mA, 19.5 Ib since its revision; first design 14.0 mA). 28 to 30 Ib per side failed S22 (-12.8 to -14.5 dB, sim); a driver current flat over R needs a second reference, and the Vgs/R one tried did not fit 1.62 V at -40 C (docs/hand-analysis-rx.md sec. 13) |
| rx_idd | ff-ll_1.98V_27C | sch | 0000:000000 | 12.1mA | <= 12m | 2026-12-17 | the driver's class-A followers need about 1.8 mA each at the slow point for S22 (1/gm 49 Ohm plus 19.5 Ohm of res_high_po; gm/I only 11 to 12 /V at 125 C, for W = 200 and 240 um alike) and their 40 Ib follow the one reference, which is 1.56 times higher at 125 C with low R than at ss-hh 1.62 V 125 C: 5.8 mA of the receiver's 13.6 mA at ff-ll 1.98 V 125 C (core and drtia_bias 5.9 mA, VGA 1.4 mA, 19.5 Ib since its revision; first design 14.0 mA). 28 to 30 Ib per side failed S22 (-12.8 to -14.5 dB, sim); a driver current flat over R needs a second reference, and the Vgs/R one tried did not fit 1.62 V at -40 C (docs/hand-analysis-rx.md sec. 13) |
| rx_idd | ff-ll_1.98V_125C | sch | 0000:000000 | 13.6mA | <= 12m | 2026-12-17 | the driver's class-A followers need about 1.8 mA each at the slow point for S22 (1/gm 49 Ohm plus 19.5 Ohm of res_high_po; gm/I only 11 to 12 /V at 125 C, for W = 200 and 240 um alike) and their 40 Ib follow the one reference, which is 1.56 times higher at 125 C with low R than at ss-hh 1.62 V 125 C: 5.8 mA of the receiver's 13.6 mA at ff-ll 1.98 V 125 C (core and drtia_bias 5.9 mA, VGA 1.4 mA, 19.5 Ib since its revision; first design 14.0 mA). 28 to 30 Ib per side failed S22 (-12.8 to -14.5 dB, sim); a driver current flat over R needs a second reference, and the Vgs/R one tried did not fit 1.62 V at -40 C (docs/hand-analysis-rx.md sec. 13) |
| rx_idd | sf-ll_1.98V_125C | sch | 0000:000000 | 12.3mA | <= 12m | 2026-12-17 | the driver's class-A followers need about 1.8 mA each at the slow point for S22 (1/gm 49 Ohm plus 19.5 Ohm of res_high_po; gm/I only 11 to 12 /V at 125 C, for W = 200 and 240 um alike) and their 40 Ib follow the one reference, which is 1.56 times higher at 125 C with low R than at ss-hh 1.62 V 125 C: 5.8 mA of the receiver's 13.6 mA at ff-ll 1.98 V 125 C (core and drtia_bias 5.9 mA, VGA 1.4 mA, 19.5 Ib since its revision; first design 14.0 mA). 28 to 30 Ib per side failed S22 (-12.8 to -14.5 dB, sim); a driver current flat over R needs a second reference, and the Vgs/R one tried did not fit 1.62 V at -40 C (docs/hand-analysis-rx.md sec. 13) |
| rx_idd | fs-ll_1.62V_125C | sch | 0000:000000 | 12.4mA | <= 12m | 2026-12-17 | the driver's class-A followers need about 1.8 mA each at the slow point for S22 (1/gm 49 Ohm plus 19.5 Ohm of res_high_po; gm/I only 11 to 12 /V at 125 C, for W = 200 and 240 um alike) and their 40 Ib follow the one reference, which is 1.56 times higher at 125 C with low R than at ss-hh 1.62 V 125 C: 5.8 mA of the receiver's 13.6 mA at ff-ll 1.98 V 125 C (core and drtia_bias 5.9 mA, VGA 1.4 mA, 19.5 Ib since its revision; first design 14.0 mA). 28 to 30 Ib per side failed S22 (-12.8 to -14.5 dB, sim); a driver current flat over R needs a second reference, and the Vgs/R one tried did not fit 1.62 V at -40 C (docs/hand-analysis-rx.md sec. 13) |
| rx_zt_err | fs-ll_1.62V_125C | sch | 0000:000000 | -4.14 | \|x\| <= 4.0 | 2026-12-17 | the chain's low end at 1.62 V, 125 C, low R at code 0000:000000: the core's transimpedance below its typical there (its zt_abs, docs/design-corners.md), the revised VGA at -1.3 to -1.6 dB (stage 2's gm*R and stage 1's output conductance; row vga_gain_err over the matrix, docs/hand-analysis-rx.md sec. 13) and the driver; 0.11 and 0.14 dB over the row (first design: -7.2 to +4.8 dB at 9 points) |
| rx_idd | fs-ll_1.8V_125C | sch | 0000:000000 | 13.1mA | <= 12m | 2026-12-17 | the driver's class-A followers need about 1.8 mA each at the slow point for S22 (1/gm 49 Ohm plus 19.5 Ohm of res_high_po; gm/I only 11 to 12 /V at 125 C, for W = 200 and 240 um alike) and their 40 Ib follow the one reference, which is 1.56 times higher at 125 C with low R than at ss-hh 1.62 V 125 C: 5.8 mA of the receiver's 13.6 mA at ff-ll 1.98 V 125 C (core and drtia_bias 5.9 mA, VGA 1.4 mA, 19.5 Ib since its revision; first design 14.0 mA). 28 to 30 Ib per side failed S22 (-12.8 to -14.5 dB, sim); a driver current flat over R needs a second reference, and the Vgs/R one tried did not fit 1.62 V at -40 C (docs/hand-analysis-rx.md sec. 13) |
| rx_idd | fs-ll_1.98V_27C | sch | 0000:000000 | 12.1mA | <= 12m | 2026-12-17 | the driver's class-A followers need about 1.8 mA each at the slow point for S22 (1/gm 49 Ohm plus 19.5 Ohm of res_high_po; gm/I only 11 to 12 /V at 125 C, for W = 200 and 240 um alike) and their 40 Ib follow the one reference, which is 1.56 times higher at 125 C with low R than at ss-hh 1.62 V 125 C: 5.8 mA of the receiver's 13.6 mA at ff-ll 1.98 V 125 C (core and drtia_bias 5.9 mA, VGA 1.4 mA, 19.5 Ib since its revision; first design 14.0 mA). 28 to 30 Ib per side failed S22 (-12.8 to -14.5 dB, sim); a driver current flat over R needs a second reference, and the Vgs/R one tried did not fit 1.62 V at -40 C (docs/hand-analysis-rx.md sec. 13) |
| rx_idd | fs-ll_1.98V_125C | sch | 0000:000000 | 13.5mA | <= 12m | 2026-12-17 | the driver's class-A followers need about 1.8 mA each at the slow point for S22 (1/gm 49 Ohm plus 19.5 Ohm of res_high_po; gm/I only 11 to 12 /V at 125 C, for W = 200 and 240 um alike) and their 40 Ib follow the one reference, which is 1.56 times higher at 125 C with low R than at ss-hh 1.62 V 125 C: 5.8 mA of the receiver's 13.6 mA at ff-ll 1.98 V 125 C (core and drtia_bias 5.9 mA, VGA 1.4 mA, 19.5 Ib since its revision; first design 14.0 mA). 28 to 30 Ib per side failed S22 (-12.8 to -14.5 dB, sim); a driver current flat over R needs a second reference, and the Vgs/R one tried did not fit 1.62 V at -40 C (docs/hand-analysis-rx.md sec. 13) |
| rx_vsw_1db | sf-ll_1.62V_-40C | sch | 0000:000000 | 196mV | >= 200m | 2026-12-17 | the core at its lowest code compresses at its IM3-worst corners (margin 0.62 dB at sf-ll 1.62 V -40 C, docs/design-corners.md); the revised VGA's gain no longer rises at -40 C (+0.4 to +0.9 dB at code 000000 against +2 to +3 dB for the first design, docs/hand-analysis-rx.md sec. 13), so the core runs closer to its compression for the same output: 195 to 197 mV at 4 of the 22 points run (1.62 V, -40 and 125 C; first design 170 to 194 mV at 6 points). More fixed gain in the VGA would take vga_gain_err past +2 dB at its high points (+1.28 dB now) |
| rx_vsw_1db | ss_1.62V_-40C | sch | 0000:000000 | 197mV | >= 200m | 2026-12-17 | the core at its lowest code compresses at its IM3-worst corners (margin 0.62 dB at sf-ll 1.62 V -40 C, docs/design-corners.md); the revised VGA's gain no longer rises at -40 C (+0.4 to +0.9 dB at code 000000 against +2 to +3 dB for the first design, docs/hand-analysis-rx.md sec. 13), so the core runs closer to its compression for the same output: 195 to 197 mV at 4 of the 22 points run (1.62 V, -40 and 125 C; first design 170 to 194 mV at 6 points). More fixed gain in the VGA would take vga_gain_err past +2 dB at its high points (+1.28 dB now) |
| rx_vsw_1db | ss-hh_1.62V_-40C | sch | 0000:000000 | 196mV | >= 200m | 2026-12-17 | the core at its lowest code compresses at its IM3-worst corners (margin 0.62 dB at sf-ll 1.62 V -40 C, docs/design-corners.md); the revised VGA's gain no longer rises at -40 C (+0.4 to +0.9 dB at code 000000 against +2 to +3 dB for the first design, docs/hand-analysis-rx.md sec. 13), so the core runs closer to its compression for the same output: 195 to 197 mV at 4 of the 22 points run (1.62 V, -40 and 125 C; first design 170 to 194 mV at 6 points). More fixed gain in the VGA would take vga_gain_err past +2 dB at its high points (+1.28 dB now) |
| rx_vsw_1db | ss-ll_1.62V_-40C | sch | 0000:000000 | 195mV | >= 200m | 2026-12-17 | the core at its lowest code compresses at its IM3-worst corners (margin 0.62 dB at sf-ll 1.62 V -40 C, docs/design-corners.md); the revised VGA's gain no longer rises at -40 C (+0.4 to +0.9 dB at code 000000 against +2 to +3 dB for the first design, docs/hand-analysis-rx.md sec. 13), so the core runs closer to its compression for the same output: 195 to 197 mV at 4 of the 22 points run (1.62 V, -40 and 125 C; first design 170 to 194 mV at 6 points). More fixed gain in the VGA would take vga_gain_err past +2 dB at its high points (+1.28 dB now) |

## Not built

| id | figure | issue |
|----|--------|-------|
| ci-time | CI (`.ci/run` on a clean clone) within 60 minutes on 2 cores: measured on the development machine (`taskset -c 0,1`, 2026-12-18, commit 944d572): 4597 s = 76.6 min, 359 passed (rxlayout.test 1557 s, faults.test 937 s, rc.test 775 s, rx.test 547 s, the rest 781 s). That machine runs the suites about 1.9 times slower than the landing host (the code of issue 20 took about 4360 s there and 2337 s when it landed), so about 41 min is expected on the landing host; the limit is met there or not by its own run, not by this estimate. The largest suite is the receiver's R+C check at typ, slow and fast (issue 26: R+C speed) | 26 |
| core-rc-matrix | the core's table over the sign-off matrix on the R+C extraction of the layout with the feedback capacitors (issue 20): `make signoff` runs it (`drtia check -points all -view rc`); not run on this layout. Measured instead (2026-12-17, short form): every row at the nine points that bound the schematic matrix and the listed rows at the 45 points where the old layout failed pass; the least margins there: peak 0.85 dB at ss-ll_1.98V_-40C code 1111 (the R+C view's wiring C on a loop whose RF x CF is smallest at ll; schematic 0.00), im3 -40.77 dBc at sf-ll_1.62V_-40C (schematic -41.45: stage 2 at 13 Ib, sec. 12 of docs/hand-analysis.md), cmfb2_dc 20.30 dB at ff-ll_1.62V_125C (before the last stage-2 change the C-only view gave 21.13 dB where R+C gave 19.93 at sf-ll_1.62V_125C: the wiring R of the supply and the tails, docs/design-corners.md, issue 20), idd 5.98 mA at ff-ll_1.98V_125C; the capacitors' placement and the straps are issue 23's | 23 |
| phase2-layout | the receiver laid out, DRC/LVS clean, its table met after R+C extraction: what remains. Built (issue 13): drtia layout, drc, lvs, layoutcheck, pex -block rx pass (Magic drc(full) 0, antennacheck 0, KLayout feol/beol/offgrid/floating_met 0; Netgen unique match, units all equal; VGA pairs, ESD clamps, isolated p-wells, C balance all pass; R+C with each C once, its R at 1 mOhm reproducing the C-only view) and its 5 layout faults are caught (since issue 21: tests/faults/rx_*.tcl, with the LVS-alone damages). The chain's R+C gain loss by net group (drtia sim ac -block rx -view rc -short, 1111:011111, typ, the R of a group set to 1 mOhm in a copy of the netlist), on the layout before: of 3.64 dB under the schematic, 2.33 dB the driver's output path (OUTP/OUTM from pin to resistors 18.5 Ohm, follower sources fa/fb to resistors 10.8 Ohm, in series with the 17 Ohm back-termination and the 50 Ohm load), 0.83 dB the VGA's t2a/t2b (61 Ohm in series with XRD2's 102 Ohm; 0.92 dB all the VGA's wiring R), 0.74 dB the wiring C (all R at 1 mOhm), every other group (core, cop/com, vop/vom, bias, drtia_dcc) under 0.1 dB. Those nets are drawn wide now (route.tcl widen: straps up to 3 um, via arrays; OUTP/OUTM pins on the top edge; OUTP 0.64 Ohm, fa 2.0 Ohm, t2a/t2b 19/28 Ohm, mostly the stage-2 pair's own source contacts), the back-termination is seven res_high_po units (14.5 Ohm, the layout adds about 4 Ohm: docs/hand-analysis-rx.md sec. 2), each device's fingers merge in the R+C netlist (pex merge_fingers) and the op rows are measured on it (block.tcl devmap). Measured (drtia check -block rx -view rc -short -j 2, typ+slow+fast, 25 min on 2 cores; one core: typ 14, slow 18, fast 15 min, 53 min at typ before): 78 of 81 rows pass; rx_zt_err -1.35 / -1.94 / -2.02 dB (typ / slow / fast; schematic +0.39 / -0.56 / -0.40; -3.79 at typ before), rx_s22 -22.85 / -15.10 / -18.71 dB (-26.69 / -17.06 / -16.14; -11.47 at typ before), rx_im3 -47.34 / -40.76 / -51.92 dBc, rx_vsw_im3 210 / 141 / 275 mV, rx_vsw_1db 281 / 207 / 335 mV, rx_idd 9.08 / 8.27 / 10.6 mA, rx_hr 218 / 156 / 231 mV. FAIL at slow (tests/rxlayout.test holds every other row and prints these): rx_flat 1.01 dB at 1111:001111 (schematic 0.55, C-only view 0.94: the wiring C of the VGA, its middle codes; half the C of its tap and stage-1 input nets sp/sm/ap/am gives back only 0.05 dB), rx_ein100 and rx_ein_agc 5.67 pA/rtHz (schematic 4.78, C-only view 5.21, ein_rise 0.28 dB: the core's own R+C noise, its input pair's gate poly at about 900 Ohm a finger on INP/INM, as the core's ein100 rows at 125 C on R+C; half the input pins' C gives back 0.13 pA/rtHz). Remaining: (0) on the top rebuilt around issue 20's core (248.4 x 673.4 um, the core 136.1 x 134.7 um inside; DRC 0 on every deck, LVS unique, units equal) every row passes on R+C at typ, slow and fast (`drtia check -block rx -view rc -short -j 2`, 2026-12-17, `build/check/rx_check_rc_typ+slow+fast_cpd4.5e-13_cg_short.tsv`, 81 rows): rx_flat 0.87 dB and rx_ein100 4.92 pA/rtHz at slow (were 1.01 and 5.67 with the old core), rx_s22 -15.06 dB at slow with 0.06 dB of margin (the metal's temperature coefficient is not in the extracted R), rx_step 0.42 dB at 1111:111111, slow; (1) the chain's table over the sign-off matrix on R+C (make signoff runs it; not run) and the core's own table on the top's extraction (its benches run drtia_core alone); (2) the inputs' VDD-side ESD diode: the kit's pd2nw on INP/INM, reverse biased by 1.2 V, took the chain's IM3 from -55.0 to -30.4 dBc at 1111:111111 (2 x 1 um) and -54.8 to -39.8 dBc at 1111:000000 (10 x 1 um; drtia sim lin -block rx -short, typ), cause not found, so INP/INM are clamped to VSS only; (3) area 248.4 x 663.5 um = 164,823 um2 (the core 119.3 x 124.8 inside): one stack of rows leaves most of it empty beside drtia_dcc's 70 x 70 and 50 x 50 um MiM caps and the single-resistor rows of its 184 um sense resistors; (4) the router is not antenna-aware: a floorplan change can move a long leg onto a small gate (gate loads keep the known ones) | 13 |
| cpd-sweep | photodiode capacitance 0.3 to 0.6 pF at every corner of the matrix with 150 fF of pad and ESD capacitance per pin (bench capacitors, docs/hand-analysis-rx.md sec. 9; drawn in issue 13). Built (drtia check -cpd LO:HI:STEP -cpad F, docs/receiver.md); measured on the schematic: the core's table holds from 0.3 to 0.4 pF at typ, slow, fast (0.3 to 0.5 pF without pads), the chain's from 0.2 to 0.5 pF, and the core's at no Cpd over the whole matrix (these sweeps ran before issue 20 changed the core and were not rerun) (drtia check -points all -rows bw,att100,peak,ein100 -cpd 0.3p:0.6p:0.1p -cpad 150f -short): at 0.3 pF peaking 1.48 dB (code 0000, ss-hh 1.98 V -40 C), at 0.4 pF att100 1.08 dB (1111, ff-hh 1.62 V 125 C), from 0.5 pF ein100 5.0 to 5.5 pA/rtHz at 125 C (1111). On the R+C view the range is empty at 0.45 pF already (rows peak, im3, ein100 above); with the pads, ein100 at ff-hh 1.62 V 125 C is 4.74 / 5.55 / 6.39 / 7.23 pA/rtHz at 0.3 / 0.4 / 0.5 / 0.6 pF (drtia sim noise -view rc -code 1111 -corner ff-hh -vdd 1.62 -temp 125 -short -cpd 0.3p,0.4p,0.5p,0.6p -cpad 150f). Cause (the core may change now; hand-analysis sec. 11, design-corners "The extracted view over the matrix"): the noise is en x omega x Cin with en set 44 % by stage 2 (stage 1 gains 1.3 to 1.8 at the top code) and 16 % by stage 1's sinks; 5 pA/rtHz at 0.6 pF plus pads needs en at 0.67 of today's with no current left (idd 5.94 of 6 mA); more gain at the top code or more capacitance on the stage-1 outputs, the only ways found to lower en (7 changes tried), add peaking where the R+C view already peaks; Q and fn scale as Cin^-1/2, so the 1.7 times wider Cin range needs a loop whose Q does not follow PVT and supply (a feedback capacitor per RF branch, or a common-mode reference that does not follow VDD): new devices in the layout | 14 |
| evm | 64-QAM EVM under 3 % over 20 dB of optical input at typ, slow and fast on the extracted receiver (R+C): waits for issue 13 (the receiver's layout). Built (drtia evm, docs/receiver.md) and measured with each level's average photocurrent: on the schematic the worst is 2.71 % (slow, -20 dB); on the chain with the core's R+C view 2.53 % at typ but 3.32 % at slow, -20 dB (drtia evm -view core-rc -points slow -levels 20 -dc -short): the weakest level is noise-limited and the core's R+C noise at slow was the unmet ein100 row (5.22 pA/rtHz), plus drtia_dcc's 100 fF per input (measured before issue 20's core, whose R+C ein100 is 4.62 pA/rtHz at ff-hh 1.62 V 125 C; not rerun) | 14 |
| rx-datasheet | the extracted (rc) columns of docs/datasheet-rx.md: drtia views -block rx fills them from build/pex/drtia_rx_rc.spice (not run here; docs/margins-rx.md holds the R+C margins). Built: views/drtia_rx.lef (OpenROAD: 14 signal nets, 0 detailed-routing violations, power grid connected; tests/rxlayout.test), docs/img/layout_rx.png, views/drtia_rx.sym, views/drtia_rx.va (per AGC pair, held against the chain's own benches, tests/views.test) and docs/datasheet-rx.md; its Monte Carlo section fills once drtia mc takes -block rx (issue 12) | 13 |
