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

| id | point | view | code | value | limit | run | cause |
|----|-------|------|------|-------|-------|-----|-------|

## Not built

| id | figure | issue |
|----|--------|-------|
| rc-view | R+C extraction with each capacitance counted once (the rc view is C-only today) | 10 |
| cmfb-all | DC gain and phase margin of the CMFB loop of stages 1 and 2; headroom of every stage output | 10 |
| mc-signoff | Monte Carlo at -40 C, 125 C and on the R+C view, and judged on output common-mode error | 10 |
| lvs-units | LVS that counts every unit and finger | 11 |
| layout-checks | guard-ring contacts, mirror symmetry, antenna and floating metal | 11 |
| lef-routes | a LEF that passes the OpenROAD routing test; a core of at most 18,000 um2 | 11 |
| phase2-table | VGA and 50 Ohm driver table (gain range, swing, S22, IM3, noise) | 12 |
| phase2-circuits | VGA, driver, shared bias and drtia_rx at transistor level | 12 |
| phase2-layout | the receiver laid out, DRC/LVS clean, its table met after R+C extraction | 13 |
| cpd-sweep | photodiode capacitance 0.3 to 0.6 pF at every corner | 14 |
| evm | 64-QAM EVM under 3 % over 20 dB of optical input | 14 |
| rx-datasheet | receiver datasheet, model and views | 14 |
