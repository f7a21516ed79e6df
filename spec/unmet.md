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

Written by `make signoff` (`drtia unmet -write`) from build/check/check_sch_all_cpd4.5e-13_cg_full.tsv.

| id | point | view | code | value | limit | run | cause |
|----|-------|------|------|-------|-------|-----|-------|
| ein100 | slow | rc | 1111 | 5.22pA/rtHz | <= 5p | 2026-12-16 | drtia check -view rc -short with the redesigned core: the schematic gives 4.32, the C-only view 4.59; the wiring resistance adds the rest. Measured by setting one net group's R to 1 mOhm (drtia sim noise -view rc, ss-hh 1.62 V 125 C): stage-1 pair sources XS1.sa/sb -0.20, tails XS1.t -0.10 and XS2.t -0.09, input nets INP/INM -0.07 pA/rtHz; the fix is wider, shorter source and tail straps in the layout |
| rx_idd | fast | sch | 0000:000000 | 12.1mA | <= 12m | 2026-12-16 | drtia check -block rx -short after the core's corner redesign (docs/design-corners.md): the core now draws 3.98 mA at typ where the level plan budgeted 3.6 mA; the receiver budget must come back under 12 mA from the driver (4.8 mA at typ) or the VGA, not by moving the limit |
| im3 | tt_1.62V_-40C | sch | 0000 | -36.44 | <= -40 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| im3 | tt-hh_1.62V_-40C | sch | 0000 | -35.34 | <= -40 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| im3 | tt-hh_1.8V_-40C | sch | 0000 | -39.79 | <= -40 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| im3 | tt-ll_1.62V_-40C | sch | 0000 | -37.75 | <= -40 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| cm_err | tt-ll_1.62V_125C | sch | 0000 | 32.4mV | \|x\| <= 30m | 2026-12-16 | measured by make signoff; cause not yet analysed |
| cmfb_dc | tt-ll_1.62V_125C | sch |  | not measured | >= 20 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| cmfb_pm | tt-ll_1.62V_125C | sch |  | not measured | >= 45 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| im3 | ss_1.62V_-40C | sch | 0000 | -37.62 | <= -40 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| cmfb_dc | ss_1.62V_125C | sch |  | not measured | >= 20 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| cmfb_pm | ss_1.62V_125C | sch |  | not measured | >= 45 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| im3 | ss-hh_1.62V_-40C | sch | 0000 | -36.66 | <= -40 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| peak | ss-hh_1.98V_-40C | sch | 0000 | 1.55 | <= 1.0 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| peak | ss-hh_1.98V_27C | sch | 0000 | 1.01 | <= 1.0 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| im3 | ss-ll_1.62V_-40C | sch | 0000 | -38.49 | <= -40 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| cmfb_dc | ss-ll_1.62V_27C | sch | 0000 | 18.75 | >= 20 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| cm_err | ss-ll_1.62V_125C | sch | 0000 | 38.2mV | \|x\| <= 30m | 2026-12-16 | measured by make signoff; cause not yet analysed |
| cmfb_dc | ss-ll_1.62V_125C | sch |  | not measured | >= 20 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| cmfb_pm | ss-ll_1.62V_125C | sch |  | not measured | >= 45 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| cmfb_dc | ss-ll_1.8V_125C | sch |  | not measured | >= 20 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| cmfb_pm | ss-ll_1.8V_125C | sch |  | not measured | >= 45 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| im3 | ff_1.62V_-40C | sch | 0000 | -33.7 | <= -40 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| im3 | ff_1.8V_-40C | sch | 0000 | -38.3 | <= -40 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| im3 | ff-hh_1.62V_-40C | sch | 0000 | -32.65 | <= -40 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| im3 | ff-hh_1.62V_27C | sch | 0000 | -39.28 | <= -40 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| att100 | ff-hh_1.62V_125C | sch | 1111 | 1.05 | <= 1.0 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| im3 | ff-hh_1.8V_-40C | sch | 0000 | -37.24 | <= -40 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| zt_abs | ff-ll_1.62V_-40C | sch | 0000 | -3.26 | \|x\| <= 3.0 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| im3 | ff-ll_1.62V_-40C | sch | 0000 | -35.07 | <= -40 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| cm_err | ff-ll_1.62V_125C | sch | 0000 | 30mV | \|x\| <= 30m | 2026-12-16 | measured by make signoff; cause not yet analysed |
| cmfb_dc | ff-ll_1.62V_125C | sch |  | not measured | >= 20 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| cmfb_pm | ff-ll_1.62V_125C | sch |  | not measured | >= 45 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| im3 | ff-ll_1.8V_-40C | sch | 0000 | -39.73 | <= -40 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| im3 | sf_1.62V_-40C | sch | 0000 | -36.5 | <= -40 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| cmfb_dc | sf_1.62V_125C | sch | 0000 | 18.59 | >= 20 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| im3 | sf-hh_1.62V_-40C | sch | 0000 | -35.6 | <= -40 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| im3 | sf-ll_1.62V_-40C | sch | 0000 | -37.4 | <= -40 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| cm_err | sf-ll_1.62V_27C | sch | 0000 | 30.5mV | \|x\| <= 30m | 2026-12-16 | measured by make signoff; cause not yet analysed |
| cmfb_dc | sf-ll_1.62V_27C | sch | 0000 | 18.52 | >= 20 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| cm_err | sf-ll_1.62V_125C | sch | 0000 | 39.3mV | \|x\| <= 30m | 2026-12-16 | measured by make signoff; cause not yet analysed |
| cmfb_dc | sf-ll_1.62V_125C | sch |  | not measured | >= 20 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| cmfb_pm | sf-ll_1.62V_125C | sch |  | not measured | >= 45 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| im3 | fs_1.62V_-40C | sch | 0000 | -36.07 | <= -40 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| im3 | fs-hh_1.62V_-40C | sch | 0000 | -34.88 | <= -40 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| peak | fs-hh_1.98V_-40C | sch | 0000 | 1.27 | <= 1.0 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| psrr100m | fs-hh_1.98V_-40C | sch | 1111 | 19.5 | >= 20 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| im3 | fs-ll_1.62V_-40C | sch | 0000 | -37.58 | <= -40 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| cmfb_dc | fs-ll_1.62V_125C | sch |  | not measured | >= 20 | 2026-12-16 | measured by make signoff; cause not yet analysed |
| cmfb_pm | fs-ll_1.62V_125C | sch |  | not measured | >= 45 | 2026-12-16 | measured by make signoff; cause not yet analysed |

## Not built

| id | figure | issue |
|----|--------|-------|
| mc-signoff | Monte Carlo at -40 C, 125 C and on the R+C view, and judged on output common-mode error | 10 |
| mirror-tracks | the signal nets' metal3/metal4 tracks drawn as mirror images (the router does not mirror them; the C balance of each pair is checked instead, a_p/a_m 4.3 % against 5 %) | 11 |
| compact-core | a core of at most 18,000 um2 (the block is 225.0 x 138.8 um = 31,222 um2 with its edge pins and supply straps; the arrays are single rows) | 11 |
| rx-mc | Monte Carlo of the receiver chain: VGA and driver offsets and step accuracy under mismatch | 12 |
| rx-matrix | the phase-2 rows over the sign-off corner matrix (held at typ, slow, fast today) | 12 |
| phase2-layout | the receiver laid out, DRC/LVS clean, its table met after R+C extraction | 13 |
| cpd-sweep | photodiode capacitance 0.3 to 0.6 pF at every corner | 14 |
| evm | 64-QAM EVM under 3 % over 20 dB of optical input | 14 |
| rx-datasheet | receiver datasheet, model and views | 14 |
