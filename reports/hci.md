# HCI on top of BTI: drive-case Liberty (issue 6)

> **Flow before issue 15.** The figures in this report were measured with
> the kit's continuous model cards (`libs.tech/combined/continuous`) and
> the C-only extraction, riage's flow until issue 15. Since then riage
> characterises with the kit's binned cards and the resistive extraction
> (`--models binned --extract rc`, the defaults); the same tests print this
> report's figures for that flow, and [fidelity.md](fidelity.md) gives the
> kit medians of every table, the run that measured them and the rows of
> UNMET.md they leave. The old flow remains available as `--models
> continuous --extract c`.

> **As of issue 6's run, not re-measured.** The figures of this report
> were printed by the 8-core run below and committed with it in ee2c9a1 on
> 2026-12-16 (23:18 UTC); the 2-core CI times of the Time section were
> recorded in e15e717 the same day (23:50 UTC). None was re-measured on
> the current flow for this report; the UNMET rows among them were
> re-measured at commit 46676ea ([fidelity.md](fidelity.md), "What else
> the re-measurement found").

All figures from `cargo test --release --test hci -- --nocapture`
(tests/hci.rs) on the three cells riage has, sky130A / sky130_fd_sc_hd,
tt_025C_1v80, extracted from layout (LOD on), on this 8-core machine. The
test runs `riage run` twice (`--stress 1e8,3.15e8 --example-a`, once without
and once with `--example-a-hci`), once in the fixed-stress mode (inv_1,
t = 3.15e8 s) and three `riage worker` runs with planted faults, then
compares with direct `ngspice -b` runs. A committed sample of a drive-case
library: [samples/sky130_fd_sc_hd__tt_025C_1v80__riage_aged_drive_t3.15e8s.lib](samples/sky130_fd_sc_hd__tt_025C_1v80__riage_aged_drive_t3.15e8s.lib).

## Model and parameters

- BTI on every PMOS `delvto`: dVth_BTI = A_bti t^n_bti,
  **A_bti = 0.002 V/s^n (EXAMPLE, not kit data)**, n_bti = 1/6
  (Kikuta et al., Section IV, Eq. (1), the form Fig. 6 and Table III fit).
  52.2 mV at 3.15e8 s, 43.1 mV at 1e8 s.
- HCI on top, per device: every transistor that conducts during its stage's
  output transition (the NMOS of a falling stage output, the PMOS of a rising
  one) gets dVth_HCI = A_hci (t s_stage / s_ref)^n_hci, s_stage that stage's
  own 20-80 % output slew on that edge in the fresh cell at the same point.
  **A_hci = 1e-7 V/s^n for NMOS and PMOS (EXAMPLE, not kit data)**, n_hci =
  0.63 (Keane et al., Section IV-A), s_ref = 0.1 ns (a round slew inside
  every slew grid of the kit's cells). Why the slew: "longer input and
  output transition times result in an increasing number of hot carriers"
  (Keane et al., Section III-B); larger load "causes longer transition
  times, accelerated HCI and had little impact on BTI" (Keane et al.,
  Section IV-B, Fig. 15(b)). At s_ref and 3.15e8 s the HCI shift is
  22.6 mV; inv_1 at its largest slew and load (1.5 ns, 181 fF) carries a
  PMOS HCI shift of 0.134 V (on top of 52 mV BTI) and an NMOS one of
  0.092 V (drive unit files); buf_8's output-stage PMOS at 5 ns and 5 pF
  0.319 V.
- Stages are the channel-connected groups of the extracted netlist: inv_1
  and nand2_4 one (`Y`), buf_8 two (`a_27_47#`, then `X`), each stage slew
  probed in the same session.
- Use condition: the aged value at grid point (slew, load) is the delay of a
  cell stressed switching at that same slew and load for time t (written in
  each drive library's header). The fixed mode (`--hci-stress SLEW,LOAD`)
  stresses every point at one condition.
- Files: `..._riage_aged_t<t>s.lib` (BTI-only) and
  `..._riage_aged_drive_t<t>s.lib` (BTI + HCI); `hci_part` (drive minus
  BTI-only, per table, `[slew][load]`, s) in each drive `<label>.json`.

## BTI-only and HCI medians, HCI part at the grid corners

Median over the 7 x 7 grid of the BTI-only shift (BTI-only / fresh - 1) and
of the HCI part relative to fresh (HCI part / fresh); the HCI part in ps at
(smallest slew, smallest load) and (largest slew, largest load).

| arc | table | t | BTI-only median | HCI part median | HCI part small/small (ps) | HCI part large/large (ps) |
|---|---|---|---|---|---|---|
| inv_1 A->Y | cell_rise | 1e8 s | +6.22 % | +2.74 % | 0.116 | 165.874 |
| inv_1 A->Y | cell_fall | 1e8 s | -0.10 % | +3.05 % | 0.039 | 70.670 |
| inv_1 A->Y | rise_transition | 1e8 s | +5.65 % | +1.70 % | 0.094 | 182.090 |
| inv_1 A->Y | fall_transition | 1e8 s | +0.02 % | +0.72 % | 0.027 | 33.015 |
| inv_1 A->Y | cell_rise | 3.15e8 s | +7.64 % | +5.95 % | 0.248 | 391.336 |
| inv_1 A->Y | cell_fall | 3.15e8 s | -0.11 % | +6.45 % | 0.081 | 151.440 |
| inv_1 A->Y | rise_transition | 3.15e8 s | +6.91 % | +3.68 % | 0.199 | 445.769 |
| inv_1 A->Y | fall_transition | 3.15e8 s | +0.02 % | +1.48 % | 0.055 | 77.389 |
| nand2_4 A->Y | cell_rise | 1e8 s | +6.83 % | +2.50 % | 0.130 | 147.809 |
| nand2_4 A->Y | cell_fall | 1e8 s | -0.10 % | +3.46 % | 0.076 | 93.177 |
| nand2_4 A->Y | rise_transition | 1e8 s | +6.58 % | +1.41 % | 0.101 | 156.718 |
| nand2_4 A->Y | fall_transition | 1e8 s | +0.01 % | +0.93 % | 0.047 | 53.843 |
| nand2_4 A->Y | cell_rise | 3.15e8 s | +8.31 % | +5.49 % | 0.277 | 347.034 |
| nand2_4 A->Y | cell_fall | 3.15e8 s | -0.13 % | +7.32 % | 0.156 | 202.769 |
| nand2_4 A->Y | rise_transition | 3.15e8 s | +8.13 % | +3.01 % | 0.213 | 386.778 |
| nand2_4 A->Y | fall_transition | 3.15e8 s | +0.02 % | +1.94 % | 0.099 | 126.584 |
| nand2_4 B->Y | cell_rise | 1e8 s | +6.97 % | +2.46 % | 0.252 | 149.725 |
| nand2_4 B->Y | cell_fall | 1e8 s | -0.06 % | +3.08 % | 0.088 | 101.546 |
| nand2_4 B->Y | rise_transition | 1e8 s | +6.61 % | +1.42 % | 0.164 | 158.314 |
| nand2_4 B->Y | fall_transition | 1e8 s | +0.00 % | +0.48 % | 0.046 | 61.660 |
| nand2_4 B->Y | cell_rise | 3.15e8 s | +8.57 % | +5.21 % | 0.540 | 351.645 |
| nand2_4 B->Y | cell_fall | 3.15e8 s | -0.08 % | +6.36 % | 0.182 | 218.745 |
| nand2_4 B->Y | rise_transition | 3.15e8 s | +8.16 % | +3.07 % | 0.355 | 390.563 |
| nand2_4 B->Y | fall_transition | 3.15e8 s | +0.00 % | +0.93 % | 0.100 | 141.405 |
| buf_8 A->X | cell_rise | 1e8 s | +2.97 % | +5.00 % | 0.365 | 1999.528 |
| buf_8 A->X | cell_fall | 1e8 s | +4.50 % | +2.80 % | 1.474 | 342.926 |
| buf_8 A->X | rise_transition | 1e8 s | +5.96 % | +2.78 % | 0.084 | 2578.069 |
| buf_8 A->X | fall_transition | 1e8 s | +0.91 % | +1.75 % | 0.243 | 350.525 |
| buf_8 A->X | cell_rise | 3.15e8 s | +3.64 % | +10.41 % | 0.765 | 6196.033 |
| buf_8 A->X | cell_fall | 3.15e8 s | +5.53 % | +5.92 % | 3.156 | 805.346 |
| buf_8 A->X | rise_transition | 3.15e8 s | +7.37 % | +5.63 % | 0.181 | 8213.667 |
| buf_8 A->X | fall_transition | 3.15e8 s | +1.03 % | +3.49 % | 0.523 | 828.196 |

What it shows: BTI slows the rising outputs of the single-stage cells and
leaves their falling outputs alone (-0.1 %); HCI slows both edges, and its
part grows from a fraction of a picosecond at the small corner to hundreds
of picoseconds at the large one: the aged delay depends on the slew and
load the cell switched at, which one flat derate cannot say. With these
EXAMPLE prefactors buf_8 driving 5 pF for ten years more than doubles its
rising delay (HCI part 6.2 ns on a BTI-only 5.3 ns); the size of the
numbers is the example's, the shape is the model's.

Other checks of the run: fresh and BTI-only `.json` and `.lib` (both stress
times) are byte-identical with and without `--example-a-hci`; `hci_part`
equals drive minus BTI-only to the last bit on every table of every arc at
both stress times; drive >= BTI-only on every `cell_rise` and `cell_fall`
point; OpenSTA reads the fresh, both BTI-only and both drive libraries with
no warning and Yosys maps `small.v` with each (inv_1 x 18, nand2_4 x 64);
the fixed-stress library (stressed at inv_1's grid point [3][3]) equals the
use-condition library there to the last digit, and its HCI part at the
largest slew and load is 56.8 ps (`cell_rise`) and 25.6 ps (`cell_fall`)
against 391.3 ps and 151.4 ps with the use condition.

## Against direct `ngspice -b` runs

Each direct drive-case point is two separate `ngspice -b` processes: a
fresh run measuring every stage node's slews with `.meas`
(`v(xdut.a_27_47#)` and the like), then the aged deck with each device's own
`dvth` written into NMOS/PMOS wrappers of the kit's model.

**At grid points** ([1][2] and [5][6] of every arc, t = 3.15e8 s, 32 values
of each kind): the drive library within 2.44e-4 of the direct run (worst:
buf_8 `fall_transition` at [1][2]; gate 0.5 %), the BTI-only library within
the same gate, and the HCI part (session drive minus session BTI-only
against direct drive minus direct BTI-only) within max(5 %, 2 ps) at every
point (worst 1.19 %, 0.007 ps, buf_8 `fall_transition` [1][2]). **Noise of
the HCI part**: the largest |session HCI part - direct HCI part| over these
points on `cell_rise` and `cell_fall` is **4.47e-5 of the drive-case delay**
(nand2_4 A->Y `cell_fall` at [1][2], 0.0013 ps of 29.3 ps). That is the noise
the signature below uses.

**At slews, loads and a stress time the tables never saw**: the geometric
midpoints between grid points ([1]-[2] in slew with [2]-[3] in load, and
[4]-[5] with [4]-[5]) at t = 1.8e8 s, between the libraries of 1e8 s and
3.15e8 s. Each library is looked up as OpenSTA does; in stress time the
BTI-only value is interpolated linearly in t^n_bti and the HCI part linearly
in t^n_hci (`check::hci::interp_stress`). Worst error per arc and table
beyond 2 ps (tolerance max(5 %, 2 ps)):

| arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|
| inv_1 A->Y | 0.51 % | 3.08 % | 3.51 % | 3.75 % |
| nand2_4 A->Y | within 2 ps | 4.58 % | **5.41 %** (+16.5 ps) | 2.50 % |
| nand2_4 B->Y | within 2 ps | 3.01 % | 4.91 % | 2.76 % |
| buf_8 A->X | 1.49 % | 1.57 % | 3.66 % | 3.36 % |

The one miss, nand2_4 A->Y `rise_transition` at 0.4286 ns and 92.9 fF, is a
row of UNMET.md. It is mostly the grid's: the fresh table at the same point
against the direct run's own fresh point is +4.72 % off, so ageing adds
0.7 points. Elsewhere the drive-specific part is larger on buf_8, whose
fresh `rise_transition` is 0.06 % off at its point but the drive-case value
3.66 %: the HCI part grows faster than linearly between grid points (it is
100 ps of the 839 ps there), and bilinear interpolation of a table carries
that.

## HCI signature

Keane et al. (Section IV-B, Fig. 15(b)): HCI
grows with input transition time and with load. On the HCI part of
`cell_rise` and `cell_fall` at t = 3.15e8 s, every step between neighbouring
grid points (42 along slew at fixed load, 42 along load at fixed slew) is
counted as rising, falling within the noise (4.47e-5 of each of the two
delays), or falling beyond it (a miss):

| arc | table | slew steps rising | load steps rising | within noise | falling beyond noise (largest) |
|---|---|---|---|---|---|
| inv_1 A->Y | cell_rise | 42/42 | 42/42 | 0 | 0 |
| inv_1 A->Y | cell_fall | 42/42 | 42/42 | 0 | 0 |
| nand2_4 A->Y | cell_rise | 42/42 | 41/42 | 1 (-0.0007 ps) | 0 |
| nand2_4 A->Y | cell_fall | 42/42 | 42/42 | 0 | 0 |
| nand2_4 B->Y | cell_rise | 42/42 | 42/42 | 0 | 0 |
| nand2_4 B->Y | cell_fall | 42/42 | 42/42 | 0 | 0 |
| buf_8 A->X | cell_rise | 42/42 | 37/42 | 0 | **5 (-9.34 ps, load step from [6][2])** |
| buf_8 A->X | cell_fall | 42/42 | 39/42 | 0 | **3 (-2.13 ps, load step from [5][3])** |

buf_8's falls along the load axis are rows of UNMET.md. They are what the
model says, not noise (200 times the noise): at the two largest input slews
(1.77 ns and 5 ns) the first stage (`a_27_47#`) dominates the HCI part, and
its own output slew shrinks as the output load grows (at 5 ns input, its
rising slew goes from 764 ps at 0.5 fF to 618 ps at 5 pF, its falling one
from 645 ps to 517 ps), so its devices' HCI shift shrinks too, while the
output stage's part is still small at light loads. At the larger loads the
output stage's growing slew takes over and the steps rise again (at 5 ns:
252.6, 253.8, 257.6, 248.3, 260.9, 551.7, 6196.0 ps over the seven loads). On
buf_8 the part at the largest load exceeds the part at the smallest at every
one of the 7 slews on both edges (`cell_rise` 5943 vs 0.77 ps at the
smallest slew, 6196 vs 253 ps at the largest; `cell_fall` 626 vs 3.2 ps, 805
vs 195 ps).

The transition tables' HCI part is not monotone and has no bound (for the
record: inv_1 `rise_transition` 17/42 slew steps rising, largest fall
-20.9 ps; nand2_4 B->Y `fall_transition` 8/42; buf_8 `rise_transition`
30/42): at large input slews the output transition is set by the input ramp,
and the shifts move where on that ramp the output switches, not how fast.

## Planted faults

> **Since issue 16** these faults are no longer switches in riage: each is a patch or an edited copy applied by a test, run on every cell of tests/cells.rs' run; the list, how each is planted and the values that catch it now are in [faults.md](faults.md). What follows is as of this report's run.

Each fault is a `riage worker` run of inv_1 at t = 3.15e8 s with the fault in
its drive-case offset (label `t3.15e8s-drive-FAULT-<name>`, library
`..._FAULT_<name>.lib` with "PLANTED FAULT" in its header), caught on
inv_1 A->Y by a value outside its tolerance:

| fault | caught by | value |
|---|---|---|
| HCI weight ignored (every stage slew taken as s_ref) | the stress no longer follows the slew: the largest NMOS shift recorded per point rises on **0 of 42** slew steps; HCI part vs direct at [5][6] | `cell_rise` 50.6 ps vs 356.9 ps (**-85.8 %**), `cell_fall` 26.9 vs 108.3 ps (**-75.2 %**) |
| HCI part written as BTI-only minus drive | `hci_part` is not drive minus BTI-only (196 of 196 points); HCI part vs direct | `cell_rise` [0][0]: -0.248 ps vs +0.248 ps; at [5][6] -356.9 vs 356.9 ps (**-200 %**) |
| HCI weights swapped between NMOS and PMOS | HCI part vs direct at [5][6], where the stage's rising and falling slews differ by far more than the 0.5 % gate (1668 ps vs 822 ps) | `cell_rise` 210.8 vs 356.9 ps (**-40.9 %**), `cell_fall` 178.8 vs 108.3 ps (**+65.1 %**) |

With the weight ignored the HCI part of the delay still rises along the slew
axis: a fixed threshold shift costs more delay at a slower input, so the
monotone count alone does not see this fault; the recorded stress and the
direct run do. At [1][2] (slews 45.8 ps rising, 22.3 ps falling) the same
faults move the part by +68 %, -35 % and -200 %, but by less than 2 ps.

## Pin capacitance of the drive library

Every input pin's `capacitance`, `rise_capacitance` and `fall_capacitance`
of the t = 3.15e8 s drive library (session: the grid's middle point with
that point's drive-case shifts) against an independent slow-ramp
`ngspice -b` run (20 ns ramps, `.meas INTEG`) with the per-device shifts the
direct run computes from its own stage slews there: within 0.09 % (worst
nand2_4 A `rise_capacitance`, -0.085 %; gate 0.5 %).

## Time

`tests/hci.rs` took 261 s on 8 cores (riage runs: BTI-only 47 s, with HCI
130 s, fixed stress 4 s, the three fault workers 16 s; the rest direct
runs). On 2 cores (`taskset -c 0,1`), in the whole of `.ci/run` on a clean
clone with an empty HOME: `tests/hci.rs` 861 s (BTI-only run 209 s, with
HCI 517 s, fixed stress 11 s, fault workers 28 s); the whole `.ci/run`
27 min 30 s, 208 passed, 0 failed (limit 60 minutes).
