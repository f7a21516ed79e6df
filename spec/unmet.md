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

## Not built

| id | figure | issue |
|----|--------|-------|
| mirror-tracks | the signal nets' metal3/metal4 tracks drawn as mirror images (the router does not mirror them; the C balance of each pair is checked instead, a_p/a_m 4.3 % against 5 %) | 11 |
| compact-core | a core of at most 18,000 um2 (the block is 285.1 x 139.6 um = 39,788 um2 after the corner redesign, with its edge pins and supply straps; the arrays are single rows) | 11 |
| rx-matrix | the phase-2 rows over the sign-off corner matrix (held at typ, slow, fast today) | 12 |
| phase2-layout | the receiver laid out, DRC/LVS clean, its table met after R+C extraction | 13 |
| cpd-sweep | photodiode capacitance 0.3 to 0.6 pF at every corner | 14 |
| evm | 64-QAM EVM under 3 % over 20 dB of optical input | 14 |
| rx-datasheet | receiver datasheet, model and views | 14 |
