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
| rx_idd | fast | sch | 0000:000000 | 12.1mA | <= 12m | 2026-12-16 | drtia check -block rx -short after the core's corner redesign (docs/design-corners.md): the core now draws 3.98 mA at typ where the level plan budgeted 3.6 mA; the receiver budget must come back under 12 mA from the driver (4.8 mA at typ) or the VGA, not by moving the limit |

## Not built

| id | figure | issue |
|----|--------|-------|
| mirror-tracks | the signal nets' metal3/metal4 tracks drawn as mirror images (the router does not mirror them; the C balance of each pair is checked instead, a_p/a_m 4.3 % against 5 %) | 11 |
| rx-mc | Monte Carlo of the receiver chain: VGA and driver offsets and step accuracy under mismatch | 12 |
| rx-matrix | the phase-2 rows over the sign-off corner matrix (held at typ, slow, fast today) | 12 |
| phase2-layout | the receiver laid out, DRC/LVS clean, its table met after R+C extraction | 13 |
| cpd-sweep | photodiode capacitance 0.3 to 0.6 pF at every corner | 14 |
| evm | 64-QAM EVM under 3 % over 20 dB of optical input | 14 |
| rx-datasheet | receiver datasheet, model and views | 14 |
