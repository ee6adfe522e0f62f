# riage benchmark

> **Preliminary, measured under load.** This run was made by a helper
> session with `taskset -c 0,1,2 bash scripts/bench.sh` (so nproc = 3) while
> other sessions used the machine's other cores (load averages below). It
> checks the script, not the 8-worker goal; it is to be replaced by
> `bash scripts/bench.sh > reports/bench.md` on a quiet machine.

Measured 2026-12-16 19:24 UTC with `bash scripts/bench.sh` on
3 cores (Intel(R) Xeon(R) Processor), riage 87a2a59,
ngspice-45. Load average (1, 5, 15 min) at the start: 2.38 2.50 2.29.

## (a) One characterisation point of sky130_fd_sc_hd__inv_1 A->Y

One point is one transient with both input edges (rise, hold, fall).
Load average before: 2.38 2.50 2.29.

| how | per point | x in session |
|---|---|---|
| in session, deck loaded once (49 points: the 7 x 7 grid) | 38.6 ms | 1 |
| one `ngspice -b` per point, FET-only model files (49 points) | 173.8 ms | 4.5 |
| one `ngspice -b` per point, full `sky130.lib.spice tt` (3 points) | 2977.5 ms | 77.2 |

Loading the deck (FET-only models) into the session took 67 ms, once per worker process.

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

### The machine alone: one task against 3 copies at once

Each task alone, then 3 copies of it at once (wall time of the group);
scaling = alone / together (100 % is perfect). The second task is a
batch of riage's own units, so its scaling bounds the efficiency any pool
of riage workers can reach at 3 workers on this machine.

| task | alone (s) | 3 at once (s) | scaling | load average before |
|---|---|---|---|---|
| awk loop (CPU only) | 1.22 | 1.45 | 84 % | 1.99 2.40 2.26 |
| riage units: inv_1's 7 fresh rows (deck load included) | 2.02 | 2.18 | 93 % | 1.91 2.38 2.25 |

### The default job at 1, 2, 3 workers

`riage run --example-a` (3 cells x 4 offsets), a new output folder each
time. Wall time is the whole command (preparation, units, Liberty).
Efficiency is T1 / (N x TN).

| workers N | wall TN (s) | speed-up T1/TN | efficiency T1/(N TN) | unit time U (s) | U / U1 | pool use U/(N TN) | worker processes | longest unit (s) | load average before |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 230.0 | 1.00 | **100 %** | 226 | 1.00 | 98 % | 6 | 18.82 | 2.00 2.39 2.26 |
| 2 | 143.2 | 1.61 | **80 %** | 279 | 1.23 | 98 % | 15 | 23.58 | 1.02 1.64 1.97 |
| 3 | 105.1 | 2.19 | **73 %** | 304 | 1.34 | 96 % | 23 | 25.28 | 2.05 1.82 2.00 |

U is the sum of the units' own times (each measured inside its worker,
deck loading excluded). U / U1 > 1 means the same units ran slower with
N of them at once (shared cores, caches, clock; or other load): that part
of the loss is the machine's. U / (N TN) is how busy the pool kept the N
workers with units; the rest is preparation, process starts and deck
loads, and the tail. The longest unit bounds TN from below: no unit is
split further than one row (one slew, every load) of one arc at one offset.
