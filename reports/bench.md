# riage benchmark

> **As of one earlier run, not re-measured.** Every figure in this report
> is as of the run below: `bash scripts/bench.sh > reports/bench.md` on
> 2026-12-16 at 20:03 UTC, riage 1502808-dirty (this report was committed
> as 8d1e23b, with changes to scripts/bench.sh, README.md and UNMET.md
> beside it). That run measured the default job of that day, 3 cells
> (inv_1, nand2_4, buf_8) x 4 offsets, with the kit's continuous model
> cards and the C-only extraction. The figures were not re-measured on
> the current flow (binned cards, resistive extraction, eight cells in the
> default job).

Measured 2026-12-16 20:03 UTC with `bash scripts/bench.sh` on
8 cores (Intel(R) Xeon(R) Processor), riage 1502808-dirty,
ngspice-45. Load average (1, 5, 15 min) at the start: 3.89 2.45 1.92.

## (a) One characterisation point of sky130_fd_sc_hd__inv_1 A->Y

One point is one transient with both input edges (rise, hold, fall).
Load average before: 3.89 2.45 1.92.

| how | per point | x in session |
|---|---|---|
| in session, deck loaded once (49 points: the 7 x 7 grid) | 41.6 ms | 1 |
| one `ngspice -b` per point, FET-only model files (49 points) | 204.1 ms | 4.9 |
| one `ngspice -b` per point, full `sky130.lib.spice tt` (3 points) | 3393.2 ms | 81.5 |

Loading the deck (FET-only models) into the session took 83 ms, once per worker process.

Same point, FET-only vs full library (`ngspice -b`, `.meas`):

| slew (ns) | load (pF) | delay | FET-only (ps) | full lib (ps) |
|---|---|---|---|---|
| 0.01 | 0.0005 | d_in_rise | 14.5315 | 14.5315 |
| 0.01 | 0.0005 | d_in_fall | 22.0920 | 22.0920 |
| 0.0531329 | 0.00356533 | d_in_rise | 41.9031 | 41.9031 |
| 0.0531329 | 0.00356533 | d_in_fall | 60.4332 | 60.4332 |
| 0.282311 | 0.0254232 | d_in_rise | 206.9697 | 206.9697 |
| 0.282311 | 0.0254232 | d_in_fall | 301.3582 | 301.3582 |

## (b) Parallel efficiency

### The default job at 1, 2, 8 workers

`riage run --example-a` (3 cells x 4 offsets), a new output folder each
time. Wall time is the whole command (preparation, units, Liberty).
Efficiency is T1 / (N x TN).

| workers N | wall TN (s) | speed-up T1/TN | efficiency T1/(N TN) | unit time U (s) | U / U1 | pool use U/(N TN) | worker processes | longest unit (s) | load average before |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 276.0 | 1.00 | **100 %** | 272 | 1.00 | 99 % | 6 | 24.66 | 3.07 2.35 1.90 |
| 2 | 149.3 | 1.85 | **92 %** | 290 | 1.07 | 97 % | 15 | 25.60 | 1.02 1.53 1.66 |
| 8 | 53.9 | 5.12 | **64 %** | 399 | 1.46 | 93 % | 67 | 33.84 | 1.98 1.74 1.72 |

U is the sum of the units' own times (each measured inside its worker,
deck loading excluded). U / U1 > 1 means the same units ran slower with
N of them at once (shared cores, caches, clock; or other load): that part
of the loss is the machine's. U / (N TN) is how busy the pool kept the N
workers with units; the rest is preparation, process starts and deck
loads, and the tail. The longest unit bounds TN from below: no unit is
split further than one row (one slew, every load) of one arc at one offset.

### The machine alone: one task against 2 and 8 copies at once

Each task alone, then 2 and 8 copies of it at once (wall time of the
group); scaling = alone / together (100 % is perfect). The second task
is a batch of riage's own units (buf_8's four fresh rows at the
smallest and largest slews, prepared by the 1-worker job above), so its
scaling bounds the efficiency any pool of riage workers can reach on
this machine.

| task | alone (s) | 2 at once (s) | scaling | 8 at once (s) | scaling | load average before |
|---|---|---|---|---|---|---|
| awk loop (CPU only) | 10.19 | 10.29 | 99 % | 13.73 | 74 % | 5.62 2.78 2.08 |
| riage units: buf_8's rows 1, 2, 6, 7 fresh (deck load included) | 37.52 | 37.57 | 100 % | 48.38 | 78 % | 5.25 2.96 2.16 |


Goal: efficiency >= 85 % at 8 workers. Measured: 64 % (not met: a row of UNMET.md).
