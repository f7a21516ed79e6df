# Flow speed (issue 9)

Wall times of the flow on 2 cores (`taskset -c 0,1`), measured on the
project's machine; `make bench` prints its part side by side in one run.

## What costs time

- Each ngspice runs one thread (`set num_threads=1` in the `.spiceinit` of
  every run folder): this build starts one OpenMP thread per CPU otherwise,
  and two processes on 2 cores fight (../shared/notes/toolchain.md).
- Every code of a bench runs in one ngspice process; the model section is
  included as a file of its own (`lib/drtia/corner.tcl`), 1.2 s per process
  against 8.3 s through `.lib`.
- The R+C view (`-view rc`, 2532 R and 8336 C) is where the time goes: the
  R network makes every matrix larger, and the `im3` transient dominates.

## KLU on every deck without a noise analysis

`lib/drtia/bench.tcl` puts `.options klu` (ngspice's sparse solver for
large circuits) into every deck that has no `noise` analysis; ngspice's
noise analysis fails under KLU (measured: every noise deck exits 1), so the
noise benches keep the default solver.

Same decks, tt, 1.8 V, 27 C, R+C view, all five codes, one process each
on 2 cores:

| bench | default solver | KLU | numbers |
|-------|---------------:|----:|---------|
| ac    | 10.0 s | 4.6 s | identical |
| step  | 10.9 s | 4.4 s | identical |
| psrr  | 19.9 s | 8.4 s | identical |
| op    | 12.0 s | 7.9 s | identical |
| cmfb  | 49.9 s | 25.4 s | within 2e-5 (cmfb1_dc 5.42363 -> 5.42372 dB) |
| im3, code 0000 only, 1 core | 53.8 s | 22.6 s | identical (-48.0115 dBc) |

Every results file of `drtia check -short` (schematic) and
`drtia check -view rc -short`, before and after, compared value by value
(1134 values): identical except

- offsets that are numerically zero (1e-13 V and below), and
- the CMFB bench's common-mode error and loop figures on the schematic:
  at fast, cm_err -5.904 mV -> -5.921 mV, cmfb_ugf 470.9 -> 471.0 MHz; at
  typ cm_err -2.74493 -> -2.74526 mV. The CMFB bench breaks each loop with
  a large inductor, an ill-conditioned matrix; both values lie inside the
  solver's own convergence tolerance (reltol 1e-3 of a 0.9 V node, 0.9 mV),
  so neither solver is more accurate: the difference is rounding.

The phase-2 checks (`-block vga|driver|rx -short`, 2082 values with the
core's) are identical apart from the zero offsets.

| command, 2 cores | before | after |
|------------------|-------:|------:|
| `drtia check -view rc -short -j 2` | 538 s | 235 s |
| `drtia check -short -j 2` | 25 s | 22 s |
| `drtia check -j 2` (full form, three points) | 50 s | |

## CI

`.ci/run` on a fresh clone, `taskset -c 0,1`, before KLU: 19 min 09 s
(154 passed), suites: check 68.0 s, hand 0.6 s, layout 81.2 s, lef 5.0 s,
mc 49.9 s, rc 771.2 s, rx 145.7 s, sim 1.1 s, views 16.1 s.

## make bench (2 cores, J=2)

    drtia sim ac -code all (one ngspice process)              1.2 s
    drtia sim ac -code C, five separate runs                  3.4 s   (2.9x the one-process time)
    drtia check -short -j 1                                  49.3 s   (exit 0)
    drtia check -short -j 2                                  21.1 s   (exit 0; 2.34x faster than -j 1: parallel faster)
    drtia mc -n 4 -j 1 (serial)                               4.3 s   (1.08 s per sample, one worker)
    drtia mc -n 40 -j 2                                      21.4 s   (serial estimate 43 s: 2.02x speed-up on 2 workers, goal >= 1.6x: met)

## Phase-2 sign-off matrix (135 points, full form, schematic)

`taskset -c 4,5 drtia check -block vga|driver|rx -points all -j 2`, run one
after the other on the revised VGA (docs/hand-analysis-rx.md sec. 13), on
a machine whose other six cores were busy:

| block | wall time | note |
|-------|----------:|------|
| vga | 4134 s (69 min) | the first 35 min shared the two cores with `tests/all.tcl rx.test` and the other suites, the last 25 min with a `drtia evm -short` (stopped unfinished); the first VGA's matrix took 47 min alone |
| driver | 442 s (7.4 min) | alone |
| rx, full | not finished | stopped at 68 of 810 runs after 24 min (the lin bench at 68 points), when XRPR was added to the VGA; its rate (lin 21 s per point, about 40 s per point for the rest on 2 cores) puts a full run near 95 min on the revised chain, against 63 min for the first |
| rx, op and ac rows | 975 s (16 min) | `-rows rx_idd,rx_zt_err,rx_step,rx_hr,rx_ib_core,rx_ib_vga,rx_ib_drv,rx_s22,rx_bw,rx_flat,rx_peak,rx_vos20,rx_vocm`, 135 points |
| rx, lin rows at 22 points | 414 s (7 min) | `-rows rx_im3,rx_vsw_im3,rx_vsw_1db`, 1.62 V, -40 and 125 C |
