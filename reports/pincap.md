# Pin capacitance, max_capacitance and area (issue 5, part 4)

> **Flow before issue 15.** The figures in this report were measured with
> the kit's continuous model cards (`libs.tech/combined/continuous`) and
> the C-only extraction, riage's flow until issue 15. Since then riage
> characterises with the kit's binned cards and the resistive extraction
> (`--models binned --extract rc`, the defaults); the same tests print this
> report's figures for that flow, and [fidelity.md](fidelity.md) gives the
> kit medians of every table, the run that measured them and the rows of
> UNMET.md they leave. The old flow remains available as `--models
> continuous --extract c`.

> **As of issue 5's run, not re-measured.** The figures of this report
> were printed by the run below and committed with it in 32d3d3b on
> 2026-12-16 (18:36 UTC), with the continuous cards and the C-only
> extraction; they were not re-measured on the current flow for this
> report (the adopted flow's pin capacitances against the kit are in
> [fidelity.md](fidelity.md), commit 46676ea).

All figures come from the spine test (`cargo test --release --test spine --
--nocapture pin`, tests listed at the end) on the spine run: sky130A
sky130_fd_sc_hd at tt_025C_1v80, cells extracted by Magic with LOD, fresh and
BTI-aged with the EXAMPLE A = 0.002 V/s^n at 1e5 s, 1e7 s and 3.15e8 s
(library labels `fresh`, `t1e5s`, `t1e7s`, `t3.15e8s`).

## Two measurements of one quantity

Both use sky130's Liberty definitions: `rise_capacitance` is the
capacitance seen while the input rises, `fall_capacitance` while it falls,
each the charge drawn from the input source over that edge divided by the
swing (VDD = 1.8 V), with the side inputs at the arc's sensitising values
(nand2_4: B = 1 for A, A = 1 for B). `capacitance` is their mean.

| | ours (written) | independent (check) |
|---|---|---|
| process | the worker's libngspice session | a separate `ngspice -b` (`src/check/pincap.rs`, deck `templates/direct/pincap.sp`) |
| stimulus | the grid's middle slew (inv_1 and nand2_4 0.122 ns, buf_8 0.224 ns; a 0.20 to 0.37 ns ramp) | a 20 ns full-swing ramp each way (about 100 times slower) |
| window | the edge and the hold after it, until the output settles | the ramp only |
| readout | Rust trapezoid of the source current (`measure::charge`) | ngspice's `.meas tran INTEG i(Vin)` and `.meas PARAM` |
| load | the grid's middle load (9.52, 16.28, 50.0 fF) | the same |
| ageing | `alter` of every PMOS `delvto` | offset written into the deck (renamed model copies) |

## Measured values (fF)

ours / independent / difference (ours ÷ independent − 1); the kit's shipped
value for comparison only (no bound: the kit's rise and fall differ by 6 to
11 % where ours agree within 0.1 % except nand2_4 B, so its tool integrates a
different window).

| library | cell | pin | attribute | ours | independent | diff | kit |
|---|---|---|---|---|---|---|---|
| fresh | inv_1 | A | capacitance | 2.4511 | 2.4512 | −0.003 % | 2.3020 |
| fresh | inv_1 | A | rise_capacitance | 2.4513 | 2.4513 | −0.000 % | 2.3900 |
| fresh | inv_1 | A | fall_capacitance | 2.4509 | 2.4511 | −0.006 % | 2.2140 |
| fresh | nand2_4 | A | capacitance | 9.3982 | 9.4021 | −0.042 % | 8.5370 |
| fresh | nand2_4 | A | rise_capacitance | 9.3952 | 9.4017 | −0.069 % | 8.7960 |
| fresh | nand2_4 | A | fall_capacitance | 9.4012 | 9.4025 | −0.014 % | 8.2790 |
| fresh | nand2_4 | B | capacitance | 9.4139 | 9.4259 | −0.128 % | 8.8300 |
| fresh | nand2_4 | B | rise_capacitance | 9.4848 | 9.4880 | −0.035 % | 9.2720 |
| fresh | nand2_4 | B | fall_capacitance | 9.3431 | 9.3638 | **−0.222 %** | 8.3880 |
| fresh | buf_8 | A | capacitance | 7.3447 | 7.3437 | +0.013 % | 7.0070 |
| fresh | buf_8 | A | rise_capacitance | 7.3455 | 7.3443 | +0.016 % | 7.3370 |
| fresh | buf_8 | A | fall_capacitance | 7.3439 | 7.3432 | +0.010 % | 6.6760 |
| t3.15e8s | inv_1 | A | rise / fall | 2.4303 / 2.4295 | 2.4294 / 2.4294 | +0.035 / +0.002 % | |
| t3.15e8s | nand2_4 | A | rise / fall | 9.3112 / 9.3165 | 9.3167 / 9.3177 | −0.060 / −0.012 % | |
| t3.15e8s | nand2_4 | B | rise / fall | 9.4006 / 9.2588 | 9.4029 / 9.2784 | −0.025 / −0.211 % | |
| t3.15e8s | buf_8 | A | rise / fall | 7.2813 / 7.2813 | 7.2805 / 7.2793 | +0.011 / +0.027 % | |

The 1e5 s and 1e7 s libraries lie between these (all 48 rows are printed
by the test). Worst over all 48: −0.222 %, fresh nand2_4 B
`fall_capacitance`; every other pin and edge is within 0.07 %. Each
independent point costs 0.1 to 0.4 s; 16 of them (4 pins × 4 libraries) are
run once per test binary.

## The bound: |ours ÷ independent − 1| ≤ 0.5 % (`spec::PINCAP_REL`)

Why the two agree so closely: the charge drawn over a whole edge, from one
settled state to the other, depends only on the two states and not on the
slew or the load, so a fast edge held until settled and a slow ramp measure
the same number. The one exception is measured and physical: with A high,
B's falling edge turns off the bottom NMOS (X6/X7/X9/X15 in the extracted
nand2_4) and leaves the stack node `a_27_47#` floating, recharged through
A's devices ever more slowly (1.405 V at DC; 1.10 V 0.8 ns after the start
of the session's 0.20 ns fall, where the session's charge gives the same
9.343 fF; 1.14 V at the end of the 20 ns ramp, 9.364 fF; 1.19 V 7 ns after
a fast fall, 9.385 fF). The charge it pulls back through B's gate grows
with the time it is given, so B's falling edge differs by −0.21 to −0.22 %
between the two methods at every offset. 0.5 % holds that with room for the
grid's middle slew and load to move, and stays well below the faults it
must catch (next section): a factor of 2, B's rise/fall swap (1.5 %), B's
values written on A (0.95 %). Unit cases just inside and past ±0.5 % are in
`src/spec.rs` (`pincap_gate`). No row of UNMET.md: every value is met.

## max_capacitance and area

- `max_capacitance` of every output pin in all four libraries equals the
  largest characterised load of the run's JSON grid (gate
  `spec::written_equal`, 1e-9 relative: ten written digits): inv_1 Y
  0.181284 pF, nand2_4 Y 0.530100 pF, buf_8 X 5.000000 pF.
- `area` of every cell in all four libraries equals the layout's placement
  box (`FIXED_BBOX` of the kit's `.mag`, through `extract::cell_area_um2`)
  and the kit's LEF `SIZE w BY h` (`Kit::lef_size_um`, parsed in Rust from
  `libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef`), and the kit's
  Liberty too:

| cell | written | placement box | LEF SIZE | kit Liberty |
|---|---|---|---|---|
| inv_1 | 3.7536 | 3.7536 | 1.380 × 2.720 = 3.7536 | 3.7536 |
| nand2_4 | 11.2608 | 11.2608 | 4.140 × 2.720 = 11.2608 | 11.2608 |
| buf_8 | 15.0144 | 15.0144 | 5.520 × 2.720 = 15.0144 | 15.0144 |

## Planted faults

Each is written into a copy of the fresh library, read back, and caught by
a value outside its tolerance on a named pin.

| fault | caught on | written | reference | value | tolerance | verdict |
|---|---|---|---|---|---|---|
| pin capacitance × 2 | inv_1 A `capacitance` | 4.9022 fF | 2.4512 fF (independent) | +100.0 % | ±0.5 % | CAUGHT |
| rise/fall capacitance swapped | nand2_4 B `rise_capacitance` | 9.3431 fF | 9.4880 fF (independent) | −1.5 % | ±0.5 % | CAUGHT |
| wrong pin (nand2_4 B's three values on A) | nand2_4 A `rise_capacitance` | 9.4848 fF | 9.4017 fF (independent) | +0.9 % | ±0.5 % | CAUGHT |
| max_capacitance min for max | inv_1 Y `max_capacitance` | 0.000500 pF | 0.181284 pF (largest load) | −99.7 % | ±1e-9 | CAUGHT |

Why these pins. Rise and fall (ours, fresh; rise ÷ fall − 1): inv_1 A
+0.014 %, nand2_4 A −0.064 %, **nand2_4 B +1.517 %** (9.4848 vs 9.3431 fF;
independent 9.4880 vs 9.3638, +1.326 %), buf_8 A +0.022 %. Only nand2_4 B's
two edges differ by more than the bound (the state argument above makes
rise equal fall wherever every node settles), so the swap is planted there
and the test picks the widest pin and asserts it is past the bound. With the
swap, B's `fall_capacitance` is off by +1.29 % too. nand2_4 A vs B (B ÷ A
− 1): `capacitance` +0.167 %, `rise_capacitance` **+0.953 %**,
`fall_capacitance` −0.618 %; the mean alone would not tell the pins apart,
the edges do, and the test catches the wrong pin on the attribute where they
differ most (asserted past the bound).

## Tests (tests/spine.rs, last section)

- `pin_caps_agree_with_an_independent_run` (UNMET kind `pincap`, key
  `<library> <cell> <pin> <attribute>`)
- `pin_max_capacitance_is_the_largest_load`
- `pin_area_is_the_placement_box_and_lef_size`
- `fault_pin_cap_doubled_is_caught`
- `fault_pin_rise_fall_capacitance_swapped_is_caught`
- `fault_pin_wrong_pin_capacitance_is_caught`
- `fault_pin_max_capacitance_min_for_max_is_caught`

Unit tests: `check::pincap::tests` (deck, golden deck
`tests/cases/direct/nand2_4_B_pincap.sp`, a failed run naming the point,
comparison), `kit::tests`
(`lef_size`), `spec::tests::pincap_gate`, `spec::tests::written_gate`.
