# riage benchmark

Measured 2026-12-16 19:53 UTC with `bash scripts/bench.sh` on
8 cores (Intel(R) Xeon(R) Processor), riage 12a34d7,
ngspice-45. Load average (1, 5, 15 min) at the start: 0.14 1.02 1.58.

## (a) One characterisation point of sky130_fd_sc_hd__inv_1 A->Y

One point is one transient with both input edges (rise, hold, fall).
Load average before: 0.14 1.02 1.58.

| how | per point | x in session |
|---|---|---|
| in session, deck loaded once (49 points: the 7 x 7 grid) | 28.6 ms | 1 |
| one `ngspice -b` per point, FET-only model files (49 points) | 139.8 ms | 4.9 |
| one `ngspice -b` per point, full `sky130.lib.spice tt` (3 points) | 2478.0 ms | 86.7 |

Loading the deck (FET-only models) into the session took 62 ms, once per worker process.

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

### The machine alone: one task against 8 copies at once

Each task alone, then 8 copies of it at once (wall time of the group);
scaling = alone / together (100 % is perfect). The second task is a
batch of riage's own units, so its scaling bounds the efficiency any pool
of riage workers can reach at 8 workers on this machine.

| task | alone (s) | 8 at once (s) | scaling | load average before |
|---|---|---|---|---|
| awk loop (CPU only) | 1.09 | 1.33 | 82 % | 0.33 1.02 1.57 |
| riage units: inv_1's 7 fresh rows (deck load included) | 1.76 | 1.82 | 97 % | 0.33 1.02 1.57 |

### The default job at 1, 2, 8 workers

`riage run --example-a` (3 cells x 4 offsets), a new output folder each
time. Wall time is the whole command (preparation, units, Liberty).
Efficiency is T1 / (N x TN).

| workers N | wall TN (s) | speed-up T1/TN | efficiency T1/(N TN) | unit time U (s) | U / U1 | pool use U/(N TN) | worker processes | longest unit (s) | load average before |
|---|---|---|---|---|---|---|---|---|---|
| 1 | 179.3 | 1.00 | **100 %** | 176 | 1.00 | 98 % | 6 | 14.82 | 0.39 1.02 1.57 |
| 2 | 123.0 | 1.46 | **73 %** | 239 | 1.36 | 97 % | 15 | 19.99 | 0.97 1.00 1.45 |
| 8 | 34.3 | 5.23 | **65 %** | 250 | 1.42 | 91 % | 64 | 20.54 | 1.87 1.35 1.53 |

U is the sum of the units' own times (each measured inside its worker,
deck loading excluded). U / U1 > 1 means the same units ran slower with
N of them at once (shared cores, caches, clock; or other load): that part
of the loss is the machine's. U / (N TN) is how busy the pool kept the N
workers with units; the rest is preparation, process starts and deck
loads, and the tail. The longest unit bounds TN from below: no unit is
split further than one row (one slew, every load) of one arc at one offset.

Goal: efficiency >= 85 % at 8 workers. Measured: 65 % (not met: a row of UNMET.md).
