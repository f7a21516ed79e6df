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

## The core's sign-off matrix on 4 cores (issues 10, 14)

`taskset -c 0-3`, `-j 4`, 135 points, today's core, measured 2026-12-16/17
while other sessions used the machine's other cores:

| command | wall time | rows |
|---|---:|---|
| `drtia check -points all -j 4` (schematic, full form) | 1088 s (18 min) | 3240 rows, 0 FAIL |
| `drtia check -points all -view rc -short -j 4` (R+C, short form) | 7779 s (2 h 10 min) | 3240 rows, 46 FAIL, 1 UNMET |
| `drtia check -view rc -points typ -j 4` (R+C, full form, one point) | 253 s (404 s of CPU) | 24 rows |
| `drtia mc -n 500 -seed 7 -vdd 1.62 -corner ss -j 1` (`make mc500`, one shared core) | 795 s | 500/500 |
| `drtia mc -n 40 ... -view rc -j 1` | 566 s | 38/40 |

The R+C matrix in the full form is about 135 x 404 s of CPU, 3.8 h on 4
cores: it did not fit the session, so the R+C rows of `spec/unmet.md` come
from the short form (`drtia unmet -write` takes a view's short-form run
when it has no full-form one and names the file). The im3 transient is
most of the R+C time (85 s of CPU per point in the short form, the first
hour of the run); on 4 cores shared with the C-only matrix the run slowed
by about a third. The C-only matrix (`-view c -short`, rows bw, att100,
peak, ein100, im3) was stopped unfinished to give the R+C run its cores.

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

## The receiver's R+C check (issue 13)

`drtia check -block rx -view rc -short -points P -j 1`, one core each
(`taskset -c 5` or `6`, the other cores of the machine busy with other
sessions), on the receiver's own extraction (`drtia pex -block rx`):

| bench | typ, before | typ, after | slow, after | fast, after |
|-------|------------:|-----------:|------------:|------------:|
| rx_ac | 390 s | 101 s | 132 s | 97 s |
| rx_pulse | 921 s | 191 s | 309 s | 227 s |
| rx_noise | 688 s | 103 s | 177 s | 107 s |
| rx_lin | 812 s | 342 s | 359 s | 363 s |
| rx_dc | 294 s | 86 s | 84 s | 86 s |
| rx_op | 85 s | 20 s | 17 s | 13 s |
| whole check | 3190 s (53 min) | 842 s (14 min) | 1078 s (18 min) | 891 s (15 min) |

Before: every MOS finger an instance of its own (1351 devices, 1059 of
them MOS, 11019 circuit equations); each operating point first ran 100
Newton iterations that never converge, then gmin stepping (394 iterations,
13.8 ms each: 7.8 ms loading the devices, 4.2 ms factoring). After: each
device's fingers merged where their contacts are leaves of the R network
(`lib/drtia/pex.tcl` merge_fingers: 280 MOS instances; the same
operating point and Zt to 0.01 dB, S22 to 0.08 dB at typ, 1111:011111)
and `.options noopiter` on the receiver's extracted views (straight to
gmin stepping: 360 iterations instead of 562, the same numbers to the
printed digit). One op and two ac analyses at one code: 27.4 s -> 10.1 s
(merged) -> 5.5 s (noopiter). The lin transients are now the largest part
(two per pair, three pairs). `tests/rxlayout.test` runs the check at typ,
slow and fast on 2 cores less its report row rx_ovs (the pulse bench).
