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
| ein100 | ff-hh_1.62V_125C | rc | 1111 | 5.35pA/rtHz | <= 5p | 2026-12-16 | drtia sim noise -view rc -code 1111 -corner ff-hh -vdd 1.62 -temp 125 -short (the check's slow point passes since the sources and tails are strapped: 4.94 against 5.22; at this matrix point the old layout gave 5.66; sf-hh 5.09, tt-hh 5.03, fs-hh 5.01 at 1.62 V 125 C): the schematic gives 4.60, the C-only view 4.83; with every resistor under 20 Ohm (metal, vias: the routing) at 1 mOhm it is 5.30, with every one of 20 Ohm and more (diffusion contacts of the source and drain columns, gate poly fingers) 4.89, so the rest is the devices' own contact and gate resistance, which the layout cannot lower at these W/nf; it needs a design change (stage-1 and stage-2 gm, or less input C) |

## Not built

| id | figure | issue |
|----|--------|-------|
| mirror-tracks | the signal nets' metal3/metal4 tracks drawn as mirror images (the router does not mirror them; the C balance of each pair is checked instead, worst OUTP/OUTM 3.5 % against 5 %, drtia layoutcheck) | 11 |
| rx-mc | Monte Carlo of the receiver chain: VGA and driver offsets and step accuracy under mismatch | 12 |
| rx-matrix | the phase-2 rows over the sign-off corner matrix (held at typ, slow, fast today) | 12 |
| phase2-layout | the receiver laid out, DRC/LVS clean, its table met after R+C extraction | 13 |
| cpd-sweep | photodiode capacitance 0.3 to 0.6 pF at every corner of the matrix with 150 fF of pad and ESD capacitance per pin (bench capacitors, docs/hand-analysis-rx.md sec. 9; drawn in issue 13). Built (drtia check -cpd LO:HI:STEP -cpad F, docs/receiver.md); measured on the schematic: the core's table holds from 0.3 to 0.4 pF at typ, slow, fast (0.3 to 0.5 pF without pads), the chain's from 0.2 to 0.5 pF, and the core's at no Cpd over the whole matrix (drtia check -points all -rows bw,att100,peak,ein100 -cpd 0.3p:0.6p:0.1p -cpad 150f -short): at 0.3 pF peaking 1.48 dB (code 0000, ss-hh 1.98 V -40 C), at 0.4 pF att100 1.08 dB (1111, ff-hh 1.62 V 125 C), from 0.5 pF ein100 5.0 to 5.5 pA/rtHz at 125 C (1111). Cause: the core's input noise grows with the input capacitance (en x omega x Cin) and its loop is tuned around 0.45 pF; the core may not change in issue 14 | 14 |
| evm | 64-QAM EVM under 3 % over 20 dB of optical input at typ, slow and fast on the extracted receiver (R+C): waits for issue 13 (the receiver's layout). Built (drtia evm, docs/receiver.md) and measured with each level's average photocurrent: on the schematic the worst is 2.71 % (slow, -20 dB); on the chain with the core's R+C view 2.53 % at typ but 3.32 % at slow, -20 dB (drtia evm -view core-rc -points slow -levels 20 -dc -short): the weakest level is noise-limited and the core's R+C noise at slow is the unmet ein100 row (5.22 pA/rtHz), plus drtia_dcc's 100 fF per input | 14 |
| rx-datasheet | the receiver's LEF (views/drtia_rx.lef, placed and routed in OpenROAD as the core's), its layout picture and the extracted (rc) columns of docs/datasheet-rx.md: they wait for its layout. Built (drtia views -block rx): views/drtia_rx.sym (netlisted by xschem), views/drtia_rx.va (per AGC pair, held against the chain's own benches, tests/views.test) and docs/datasheet-rx.md (the three phase-2 tables on sch and the chain on core-rc, Cpd, DC photocurrent, EVM, the comparison with the article); its Monte Carlo section fills once drtia mc takes -block rx (issue 12) | 13 |
