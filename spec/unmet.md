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
- core, rc (47 rows): the core's R+C matrix in the short form, on the layout
  before its mirrored routes (2026-12-17), kept by later writes.
- rx, sch (20 rows): the chain's schematic matrix (full form, 2026-12-17),
  kept by later writes.
- rx, rc (3 rows at ss-hh_1.62V_125C, the check's slow point): not from a
  matrix (the receiver's R+C matrix has not run, issue 26) but from
  `drtia check -block rx -view rc -short -j 4` at typ, slow and fast on the
  receiver's extraction with Magic's address-space randomisation off, which
  makes it the same netlist in every run and folder
  (`build/check/rx_check_rc_typ+slow+fast_cpd4.5e-13_cg_short.tsv`,
  2026-12-17; 81 rows, these 3 FAIL), the run tests/rxlayout.test repeats
  in CI.
- core, sch: the core's schematic matrix (full form): no failing row.

| id | point | view | code | value | limit | run | cause |
|----|-------|------|------|-------|-------|-----|-------|
| peak | tt_1.98V_-40C | rc | 0000 | 1.14 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| ein100 | tt-hh_1.62V_125C | rc | 1111 | 5.03pA/rtHz | <= 5p | 2026-12-17 | as at ff-hh 1.62 V 125 C (the worst point, cause there): stage 2 is 44 % of the input noise at the top code (its sinks carry its whole current), stage 1's sinks 16 %, and the extraction adds its gate-net and wiring R (8 %); every change that lowers it (more stage-1 gain at 1111, a wider stage-2 or stage-1 pair) adds peaking where the R+C view already peaks (hand-analysis sec. 11) |
| peak | tt-hh_1.8V_-40C | rc | 0000 | 1.21 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| peak | tt-hh_1.98V_-40C | rc | 0000 | 1.44 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| peak | tt-hh_1.98V_27C | rc | 0000 | 1.04 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| cmfb2_dc | tt-ll_1.62V_125C | rc | 0000 | 19.84 | >= 20 | 2026-12-17 | the stage-2 CMFB loop gain at 1.62 V, 125 C or 27 C, low R: the schematic gives 20.35 dB at worst (sf-ll 1.62 V 125 C), the R+C view 19.06; its loop gain is the CMFB pair's gm/I times the sinks' gm ro (design-corners sec. 3), and there the sinks sit closest to triode (hr_sink 35 mV on R+C at ss-ll 1.62 V 125 C against 66 mV on the schematic): the extraction's source and drain resistance of the sink columns takes part of their vds. Not analysed further in this session |
| peak | ss_1.62V_-40C | rc | 0000 | 1.03 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| peak | ss_1.8V_-40C | rc | 0000 | 1.43 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| peak | ss_1.8V_27C | rc | 0000 | 1.07 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| peak | ss_1.98V_-40C | rc | 0000 | 1.71 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| peak | ss_1.98V_27C | rc | 0000 | 1.3 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| peak | ss-hh_1.62V_-40C | rc | 0000 | 1.36 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| peak | ss-hh_1.62V_27C | rc | 0000 | 1.01 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| peak | ss-hh_1.8V_-40C | rc | 0000 | 1.78 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| peak | ss-hh_1.8V_27C | rc | 0000 | 1.37 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| peak | ss-hh_1.98V_-40C | rc | 0000 | 2.03 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| peak | ss-hh_1.98V_27C | rc | 0000 | 1.6 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| peak | ss-hh_1.98V_125C | rc | 0000 | 1.02 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| cmfb2_dc | ss-ll_1.62V_125C | rc | 0000 | 19.35 | >= 20 | 2026-12-17 | the stage-2 CMFB loop gain at 1.62 V, 125 C or 27 C, low R: the schematic gives 20.35 dB at worst (sf-ll 1.62 V 125 C), the R+C view 19.06; its loop gain is the CMFB pair's gm/I times the sinks' gm ro (design-corners sec. 3), and there the sinks sit closest to triode (hr_sink 35 mV on R+C at ss-ll 1.62 V 125 C against 66 mV on the schematic): the extraction's source and drain resistance of the sink columns takes part of their vds. Not analysed further in this session |
| peak | ss-ll_1.8V_-40C | rc | 0000 | 1.09 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| peak | ss-ll_1.98V_-40C | rc | 0000 | 1.31 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| ein100 | ff_1.62V_125C | rc | 1111 | 5.29pA/rtHz | <= 5p | 2026-12-17 | as at ff-hh 1.62 V 125 C (the worst point, cause there): stage 2 is 44 % of the input noise at the top code (its sinks carry its whole current), stage 1's sinks 16 %, and the extraction adds its gate-net and wiring R (8 %); every change that lowers it (more stage-1 gain at 1111, a wider stage-2 or stage-1 pair) adds peaking where the R+C view already peaks (hand-analysis sec. 11) |
| ein100 | ff_1.8V_125C | rc | 1111 | 5.14pA/rtHz | <= 5p | 2026-12-17 | as at ff-hh 1.62 V 125 C (the worst point, cause there): stage 2 is 44 % of the input noise at the top code (its sinks carry its whole current), stage 1's sinks 16 %, and the extraction adds its gate-net and wiring R (8 %); every change that lowers it (more stage-1 gain at 1111, a wider stage-2 or stage-1 pair) adds peaking where the R+C view already peaks (hand-analysis sec. 11) |
| ein100 | ff_1.98V_125C | rc | 1111 | 5.03pA/rtHz | <= 5p | 2026-12-17 | as at ff-hh 1.62 V 125 C (the worst point, cause there): stage 2 is 44 % of the input noise at the top code (its sinks carry its whole current), stage 1's sinks 16 %, and the extraction adds its gate-net and wiring R (8 %); every change that lowers it (more stage-1 gain at 1111, a wider stage-2 or stage-1 pair) adds peaking where the R+C view already peaks (hand-analysis sec. 11) |
| ein100 | ff-hh_1.62V_125C | rc | 1111 | 5.35pA/rtHz | <= 5p | 2026-12-17 | drtia sim noise -view rc -code 1111 -corner ff-hh -vdd 1.62 -temp 125 -short (the check's slow point passes since the sources and tails are strapped: 4.94 against 5.22; at this matrix point the old layout gave 5.66; sf-hh 5.09, tt-hh 5.03, fs-hh 5.01 at 1.62 V 125 C): the schematic gives 4.60, the C-only view 4.83; with every resistor under 20 Ohm (metal, vias: the routing) at 1 mOhm it is 5.30, with every one of 20 Ohm and more (diffusion contacts of the source and drain columns, gate poly fingers) 4.89, so the rest is the devices' own contact and gate resistance, which the layout cannot lower at these W/nf; it needs a design change (stage-1 and stage-2 gm, or less input C) |
| ein100 | ff-hh_1.8V_125C | rc | 1111 | 5.2pA/rtHz | <= 5p | 2026-12-17 | as at ff-hh 1.62 V 125 C (the worst point, cause there): stage 2 is 44 % of the input noise at the top code (its sinks carry its whole current), stage 1's sinks 16 %, and the extraction adds its gate-net and wiring R (8 %); every change that lowers it (more stage-1 gain at 1111, a wider stage-2 or stage-1 pair) adds peaking where the R+C view already peaks (hand-analysis sec. 11) |
| ein100 | ff-hh_1.98V_125C | rc | 1111 | 5.09pA/rtHz | <= 5p | 2026-12-17 | as at ff-hh 1.62 V 125 C (the worst point, cause there): stage 2 is 44 % of the input noise at the top code (its sinks carry its whole current), stage 1's sinks 16 %, and the extraction adds its gate-net and wiring R (8 %); every change that lowers it (more stage-1 gain at 1111, a wider stage-2 or stage-1 pair) adds peaking where the R+C view already peaks (hand-analysis sec. 11) |
| ein100 | ff-ll_1.62V_125C | rc | 1111 | 5.28pA/rtHz | <= 5p | 2026-12-17 | as at ff-hh 1.62 V 125 C (the worst point, cause there): stage 2 is 44 % of the input noise at the top code (its sinks carry its whole current), stage 1's sinks 16 %, and the extraction adds its gate-net and wiring R (8 %); every change that lowers it (more stage-1 gain at 1111, a wider stage-2 or stage-1 pair) adds peaking where the R+C view already peaks (hand-analysis sec. 11) |
| cmfb2_dc | ff-ll_1.62V_125C | rc | 0000 | 19.42 | >= 20 | 2026-12-17 | the stage-2 CMFB loop gain at 1.62 V, 125 C or 27 C, low R: the schematic gives 20.35 dB at worst (sf-ll 1.62 V 125 C), the R+C view 19.06; its loop gain is the CMFB pair's gm/I times the sinks' gm ro (design-corners sec. 3), and there the sinks sit closest to triode (hr_sink 35 mV on R+C at ss-ll 1.62 V 125 C against 66 mV on the schematic): the extraction's source and drain resistance of the sink columns takes part of their vds. Not analysed further in this session |
| ein100 | ff-ll_1.8V_125C | rc | 1111 | 5.11pA/rtHz | <= 5p | 2026-12-17 | as at ff-hh 1.62 V 125 C (the worst point, cause there): stage 2 is 44 % of the input noise at the top code (its sinks carry its whole current), stage 1's sinks 16 %, and the extraction adds its gate-net and wiring R (8 %); every change that lowers it (more stage-1 gain at 1111, a wider stage-2 or stage-1 pair) adds peaking where the R+C view already peaks (hand-analysis sec. 11) |
| ein100 | sf_1.62V_125C | rc | 1111 | 5.02pA/rtHz | <= 5p | 2026-12-17 | as at ff-hh 1.62 V 125 C (the worst point, cause there): stage 2 is 44 % of the input noise at the top code (its sinks carry its whole current), stage 1's sinks 16 %, and the extraction adds its gate-net and wiring R (8 %); every change that lowers it (more stage-1 gain at 1111, a wider stage-2 or stage-1 pair) adds peaking where the R+C view already peaks (hand-analysis sec. 11) |
| ein100 | sf-hh_1.62V_125C | rc | 1111 | 5.09pA/rtHz | <= 5p | 2026-12-17 | as at ff-hh 1.62 V 125 C (the worst point, cause there): stage 2 is 44 % of the input noise at the top code (its sinks carry its whole current), stage 1's sinks 16 %, and the extraction adds its gate-net and wiring R (8 %); every change that lowers it (more stage-1 gain at 1111, a wider stage-2 or stage-1 pair) adds peaking where the R+C view already peaks (hand-analysis sec. 11) |
| peak | sf-hh_1.98V_-40C | rc | 0000 | 1.01 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| im3 | sf-ll_1.62V_-40C | rc | 0000 | -39.69 | <= -40 | 2026-12-17 | the R+C view loses about 0.9 dB of IM3 at code 0000 against the schematic (-39.69 against -40.62 dBc at sf-ll 1.62 V -40 C), which had 0.62 dB of margin: low R, cold, 1.62 V, where the loop gain at 0000 is lowest and each stage's swing over I*R largest; more current is not available (idd 5.94 of 6 mA at ff-ll 1.98 V 125 C), a feedback capacitor does not help (-39.57 dBc with 139 fF), and moving gain from stage 2 to stage 1 costs 0.7 dB more (docs/design-corners.md, 'The extracted view over the matrix') |
| cmfb2_dc | sf-ll_1.62V_27C | rc | 0000 | 19.88 | >= 20 | 2026-12-17 | the stage-2 CMFB loop gain at 1.62 V, 125 C or 27 C, low R: the schematic gives 20.35 dB at worst (sf-ll 1.62 V 125 C), the R+C view 19.06; its loop gain is the CMFB pair's gm/I times the sinks' gm ro (design-corners sec. 3), and there the sinks sit closest to triode (hr_sink 35 mV on R+C at ss-ll 1.62 V 125 C against 66 mV on the schematic): the extraction's source and drain resistance of the sink columns takes part of their vds. Not analysed further in this session |
| ein100 | sf-ll_1.62V_125C | rc | 1111 | 5.01pA/rtHz | <= 5p | 2026-12-17 | as at ff-hh 1.62 V 125 C (the worst point, cause there): stage 2 is 44 % of the input noise at the top code (its sinks carry its whole current), stage 1's sinks 16 %, and the extraction adds its gate-net and wiring R (8 %); every change that lowers it (more stage-1 gain at 1111, a wider stage-2 or stage-1 pair) adds peaking where the R+C view already peaks (hand-analysis sec. 11) |
| cmfb2_dc | sf-ll_1.62V_125C | rc | 0000 | 19.06 | >= 20 | 2026-12-17 | the stage-2 CMFB loop gain at 1.62 V, 125 C or 27 C, low R: the schematic gives 20.35 dB at worst (sf-ll 1.62 V 125 C), the R+C view 19.06; its loop gain is the CMFB pair's gm/I times the sinks' gm ro (design-corners sec. 3), and there the sinks sit closest to triode (hr_sink 35 mV on R+C at ss-ll 1.62 V 125 C against 66 mV on the schematic): the extraction's source and drain resistance of the sink columns takes part of their vds. Not analysed further in this session |
| peak | fs_1.8V_-40C | rc | 0000 | 1.26 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| peak | fs_1.98V_-40C | rc | 0000 | 1.47 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| peak | fs_1.98V_27C | rc | 0000 | 1.01 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| peak | fs-hh_1.62V_-40C | rc | 0000 | 1.28 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| ein100 | fs-hh_1.62V_125C | rc | 1111 | 5.01pA/rtHz | <= 5p | 2026-12-17 | as at ff-hh 1.62 V 125 C (the worst point, cause there): stage 2 is 44 % of the input noise at the top code (its sinks carry its whole current), stage 1's sinks 16 %, and the extraction adds its gate-net and wiring R (8 %); every change that lowers it (more stage-1 gain at 1111, a wider stage-2 or stage-1 pair) adds peaking where the R+C view already peaks (hand-analysis sec. 11) |
| peak | fs-hh_1.8V_-40C | rc | 0000 | 1.59 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| peak | fs-hh_1.8V_27C | rc | 0000 | 1.12 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| peak | fs-hh_1.98V_-40C | rc | 0000 | 1.8 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| peak | fs-hh_1.98V_27C | rc | 0000 | 1.27 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
| peak | fs-ll_1.98V_-40C | rc | 0000 | 1.11 | <= 1.0 | 2026-12-17 | the R+C view peaks at code 0000 where the loop gain is highest (28 of 135 points: ss, fs, tt and sf MOS, mostly high R, at -40 and 27 C, up to 1.98 V): at ss-hh 1.98 V -40 C code 0000 the schematic gives 0.80 dB, the C-only view 1.61, R+C 2.03; the extraction's wiring C on the stage outputs (38, 45 and 71 fF on a_p/a_m, b_p/b_m, OUTP/OUTM: +0.28, +0.35, +0.19 dB measured one by one on the schematic) and the nets' R (+0.4 dB) land on a loop with 0.20 dB of schematic margin, and the stage gains rise 4 to 8 % from 1.62 to 1.98 V because vcm follows VDD (peak 1.37 / 1.78 / 2.07 dB at 1.62 / 1.8 / 1.98 V); Monte Carlo on rc at ss 1.62 V 27 C gives 38/40 on it. A feedback capacitor per RF branch removes it at every code (bench capacitors on the R+C view: at most 0.99 dB at ss-hh 1.98 V -40 C), but is a new device in the RF arrays' layout; lowering the low codes' loop gain instead costs IM3 at 0000 (docs/design-corners.md, 'The extracted view over the matrix') |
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
| rx_flat | ss-hh_1.62V_125C | rc | 1111:001111 | 1.01 | <= 1.0 | 2026-12-17 | the receiver's own R+C view at the slow point: 1.009 dB at 1111:001111 (schematic 0.55 dB, docs/margins-rx.md); the VGA's wiring C on the chain's highest-gain pairs (phase2-layout, Not built). Its matrix has not run (issue 26) |
| rx_ein100 | ss-hh_1.62V_125C | rc | 1111:111111 | 5.67pA/rtHz | <= 5.6p | 2026-12-17 | the receiver's own R+C view at the slow point: 5.668 pA/rtHz (schematic 4.78): the core's own R+C noise (the core's ein100 rows on rc above) carried into the chain (phase2-layout, Not built). Its matrix has not run (issue 26) |
| rx_ein_agc | ss-hh_1.62V_125C | rc | 1111:111111 | 5.67pA/rtHz | <= 5.6p | 2026-12-17 | as rx_ein100 at this point: the weakest signal's pair is the top pair, so the figure is the same 5.668 pA/rtHz (phase2-layout, Not built). Its matrix has not run (issue 26) |

## Not built

| id | figure | issue |
|----|--------|-------|
| phase2-layout | the receiver laid out, DRC/LVS clean, its table met after R+C extraction: what remains. Built (issue 13): drtia layout, drc, lvs, layoutcheck, pex -block rx pass (Magic drc(full) 0, antennacheck 0, KLayout feol/beol/offgrid/floating_met 0; Netgen unique match, units all equal; VGA pairs, ESD clamps, isolated p-wells, C balance all pass; R+C with each C once, its R at 1 mOhm reproducing the C-only view) and drtia layoutfaults -block rx catches its 5 faults. The chain's R+C gain loss by net group (drtia sim ac -block rx -view rc -short, 1111:011111, typ, the R of a group set to 1 mOhm in a copy of the netlist), on the layout before: of 3.64 dB under the schematic, 2.33 dB the driver's output path (OUTP/OUTM from pin to resistors 18.5 Ohm, follower sources fa/fb to resistors 10.8 Ohm, in series with the 17 Ohm back-termination and the 50 Ohm load), 0.83 dB the VGA's t2a/t2b (61 Ohm in series with XRD2's 102 Ohm; 0.92 dB all the VGA's wiring R), 0.74 dB the wiring C (all R at 1 mOhm), every other group (core, cop/com, vop/vom, bias, drtia_dcc) under 0.1 dB. Those nets are drawn wide now (route.tcl widen: straps up to 3 um, via arrays; OUTP/OUTM pins on the top edge; OUTP 0.64 Ohm, fa 2.0 Ohm, t2a/t2b 19/28 Ohm, mostly the stage-2 pair's own source contacts), the back-termination is seven res_high_po units (14.5 Ohm, the layout adds about 4 Ohm: docs/hand-analysis-rx.md sec. 2), each device's fingers merge in the R+C netlist (pex merge_fingers) and the op rows are measured on it (block.tcl devmap). Measured (drtia check -block rx -view rc -short -j 2, typ+slow+fast, 25 min on 2 cores; one core: typ 14, slow 18, fast 15 min, 53 min at typ before): 78 of 81 rows pass; rx_zt_err -1.35 / -1.94 / -2.02 dB (typ / slow / fast; schematic +0.39 / -0.56 / -0.40; -3.79 at typ before), rx_s22 -22.85 / -15.10 / -18.71 dB (-26.69 / -17.06 / -16.14; -11.47 at typ before), rx_im3 -47.34 / -40.76 / -51.92 dBc, rx_vsw_im3 210 / 141 / 275 mV, rx_vsw_1db 281 / 207 / 335 mV, rx_idd 9.08 / 8.27 / 10.6 mA, rx_hr 218 / 156 / 231 mV. FAIL at slow (tests/rxlayout.test holds every other row and prints these): rx_flat 1.01 dB at 1111:001111 (schematic 0.55, C-only view 0.94: the wiring C of the VGA, its middle codes; half the C of its tap and stage-1 input nets sp/sm/ap/am gives back only 0.05 dB), rx_ein100 and rx_ein_agc 5.67 pA/rtHz (schematic 4.78, C-only view 5.21, ein_rise 0.28 dB: the core's own R+C noise, its input pair's gate poly at about 900 Ohm a finger on INP/INM, as the core's ein100 rows at 125 C on R+C; half the input pins' C gives back 0.13 pA/rtHz). Remaining: (0) rx_flat and rx_ein100 at slow on R+C; rx_s22 at slow with 0.1 dB of margin (the metal's temperature coefficient is not in the extracted R); (1) the chain's table over the sign-off matrix on R+C (make signoff runs it; not run) and the core's own table on the top's extraction (its benches run drtia_core alone); (2) the inputs' VDD-side ESD diode: the kit's pd2nw on INP/INM, reverse biased by 1.2 V, took the chain's IM3 from -55.0 to -30.4 dBc at 1111:111111 (2 x 1 um) and -54.8 to -39.8 dBc at 1111:000000 (10 x 1 um; drtia sim lin -block rx -short, typ), cause not found, so INP/INM are clamped to VSS only; (3) area 248.4 x 663.5 um = 164,823 um2 (the core 119.3 x 124.8 inside): one stack of rows leaves most of it empty beside drtia_dcc's 70 x 70 and 50 x 50 um MiM caps and the single-resistor rows of its 184 um sense resistors; (4) the router is not antenna-aware: a floorplan change can move a long leg onto a small gate (gate loads keep the known ones) | 13 |
| cpd-sweep | photodiode capacitance 0.3 to 0.6 pF at every corner of the matrix with 150 fF of pad and ESD capacitance per pin (bench capacitors, docs/hand-analysis-rx.md sec. 9; drawn in issue 13). Built (drtia check -cpd LO:HI:STEP -cpad F, docs/receiver.md); measured on the schematic: the core's table holds from 0.3 to 0.4 pF at typ, slow, fast (0.3 to 0.5 pF without pads), the chain's from 0.2 to 0.5 pF, and the core's at no Cpd over the whole matrix (drtia check -points all -rows bw,att100,peak,ein100 -cpd 0.3p:0.6p:0.1p -cpad 150f -short): at 0.3 pF peaking 1.48 dB (code 0000, ss-hh 1.98 V -40 C), at 0.4 pF att100 1.08 dB (1111, ff-hh 1.62 V 125 C), from 0.5 pF ein100 5.0 to 5.5 pA/rtHz at 125 C (1111). On the R+C view the range is empty at 0.45 pF already (rows peak, im3, ein100 above); with the pads, ein100 at ff-hh 1.62 V 125 C is 4.74 / 5.55 / 6.39 / 7.23 pA/rtHz at 0.3 / 0.4 / 0.5 / 0.6 pF (drtia sim noise -view rc -code 1111 -corner ff-hh -vdd 1.62 -temp 125 -short -cpd 0.3p,0.4p,0.5p,0.6p -cpad 150f). Cause (the core may change now; hand-analysis sec. 11, design-corners "The extracted view over the matrix"): the noise is en x omega x Cin with en set 44 % by stage 2 (stage 1 gains 1.3 to 1.8 at the top code) and 16 % by stage 1's sinks; 5 pA/rtHz at 0.6 pF plus pads needs en at 0.67 of today's with no current left (idd 5.94 of 6 mA); more gain at the top code or more capacitance on the stage-1 outputs, the only ways found to lower en (7 changes tried), add peaking where the R+C view already peaks; Q and fn scale as Cin^-1/2, so the 1.7 times wider Cin range needs a loop whose Q does not follow PVT and supply (a feedback capacitor per RF branch, or a common-mode reference that does not follow VDD): new devices in the layout | 14 |
| evm | 64-QAM EVM under 3 % over 20 dB of optical input at typ, slow and fast on the extracted receiver (R+C): waits for issue 13 (the receiver's layout). Built (drtia evm, docs/receiver.md) and measured with each level's average photocurrent: on the schematic the worst is 2.71 % (slow, -20 dB); on the chain with the core's R+C view 2.53 % at typ but 3.32 % at slow, -20 dB (drtia evm -view core-rc -points slow -levels 20 -dc -short): the weakest level is noise-limited and the core's R+C noise at slow is the unmet ein100 row (5.22 pA/rtHz), plus drtia_dcc's 100 fF per input | 14 |
| rx-datasheet | the extracted (rc) columns of docs/datasheet-rx.md: drtia views -block rx fills them from build/pex/drtia_rx_rc.spice (not run here; docs/margins-rx.md holds the R+C margins). Built: views/drtia_rx.lef (OpenROAD: 14 signal nets, 0 detailed-routing violations, power grid connected; tests/rxlayout.test), docs/img/layout_rx.png, views/drtia_rx.sym, views/drtia_rx.va (per AGC pair, held against the chain's own benches, tests/views.test) and docs/datasheet-rx.md; its Monte Carlo section fills once drtia mc takes -block rx (issue 12) | 13 |
