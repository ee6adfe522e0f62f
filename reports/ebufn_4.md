# The three-state buffer ebufn_4 (issue 9)

> **Flow before issue 15.** The figures in this report were measured with
> the kit's continuous model cards (`libs.tech/combined/continuous`) and
> the C-only extraction, riage's flow until issue 15. Since then riage
> characterises with the kit's binned cards and the resistive extraction
> (`--models binned --extract rc`, the defaults); the same tests print this
> report's figures for that flow, and [fidelity.md](fidelity.md) gives the
> kit medians of every table, the run that measured them and the rows of
> UNMET.md they leave. The old flow remains available as `--models
> continuous --extract c`.

Measured by `tests/cells/ebufn.rs` and `tests/cells/ebufn_drive.rs`, both
part of `tests/cells.rs`, in the clean-clone CI run at commit f9a3d83 on
2026-12-17: `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run`, on
2 cores, 293 passed, 0 failed. An earlier run at commit 6ba1c90 on 8 cores
printed the same figures to the last digit for every check it had. That
run had neither the drive-case check nor the three-state mapping, which
came later.

The test does one `riage run` of the eight cells of the mission, LOD on,
at `tt_025C_1v80`: the fresh library over the whole grid, and at
t = 3.15e8 s with the EXAMPLE laws a BTI-only and a drive-case library.
The EXAMPLE laws are BTI A = 0.002 V/s^(1/6), and HCI A = 1e-7 V/s^0.63
for both types with s_ref = 0.1 ns. ebufn_4 is not named in the aged
sample, so all three of its arcs are aged.

Every figure below is printed by those tests (but for the OpenSTA net
load of 7.418 fF, see the measurement rule) and is as of the CI run at
f9a3d83 on 2026-12-17: none was re-measured on the current flow for this
report. The adopted flow's kit medians of ebufn_4 are in
[fidelity.md](fidelity.md) (commit 46676ea). Misses were rows of UNMET.md
then.

Samples of the fresh and BTI-aged libraries are committed, cut to this
cell from the eight-cell libraries of the 8-core run:
- [samples/..._riage_fresh_ebufn_4.lib](samples/sky130_fd_sc_hd__tt_025C_1v80__riage_fresh_ebufn_4.lib)
- [samples/..._riage_aged_t3.15e8s_ebufn_4.lib](samples/sky130_fd_sc_hd__tt_025C_1v80__riage_aged_t3.15e8s_ebufn_4.lib)

## What riage writes

**Arcs.** They come from the description: `Z`, function `(A)`,
three_state `(TE_B)`.
- `A->Z`: combinational, positive_unate, with TE_B at 0.
- `TE_B->Z` `three_state_enable`: negative_unate, measured with data levels
  A=0 and A=1.
- `TE_B->Z` `three_state_disable`: positive_unate.

The edges follow the Liberty Reference Manual's table of timing types for
combinational arcs (timing group, `timing_type`):
- enable is F->{Z0,Z1}: its `cell_rise` is Z to 1 (A high), its `cell_fall`
  Z to 0;
- disable is R->{0Z,1Z}: its `cell_rise` is 0 to Z (A low), its `cell_fall`
  1 to Z.

The disable transitions are Liberty's scalar 0, as in the kit.

**OpenSTA** (3.1.0) reads the fresh, BTI-only and drive libraries with no
warning. Each time it lists ebufn_4 as in `tests/sta/read_ebufn.ok`:

```text
  pin Z tristate function {A} three_state {!TE_B}
  A->Z combinational rise/rise fall/fall
  TE_B->Z tristate enable fall/rise fall/fall
  TE_B->Z tristate disable rise/rise rise/fall
```

The kit's own library gives the same listing.

**Yosys** (0.69, ABC) maps `small.v` and `arith.v` with every library
that holds ebufn_4, with no warning. Each mapped `arith.v` is proved equal
to the RTL. ABC does not pick ebufn_4: small.v becomes a2bb2oi_1 12,
inv_1 17, nand2_4 34 and nor3_1 5, and arith.v becomes fa_2 4 and
mux2_1 4. A design with a three-state bus (`templates/yosys/tribus.v`,
two drivers with complementary enables on a 4-bit bus) goes onto ebufn_4
by `tribuf` and a techmap (`MapOptions::three_state`): 8 ebufn_4 with
every library (plus a2bb2oi_1 2, inv_1 19, nand2_4 31, nor3_1 4), proved
equal to the RTL after `tribuf -formal`, which also proves that no two
drivers of a net are on at once.

## The measurement rule

The full rule, with its reasons, is in README, "Three-state cells". In
short:

- **Enable**: Z carries the load and a 1 Mohm pull to the opposite rail,
  so Z starts high impedance at that rail. TE_B falls; delay and
  transition are measured as for any arc (50 %, 20-80 %).
- **Disable**: Z is held at 0.9 V (50 %) through 1 ohm and TE_B rises. The
  delay runs from TE_B at 50 % until the driver's current into Z has
  fallen to 10 % of its driven value.
- **Z's capacitance**: measured in high impedance with 20 ns ramps through
  the 1 ohm, in both data states, taking the larger value per edge.
- **Index**: each Z table's `index_2` is riage's external loads plus
  riage's Z capacitance. The external loads are the kit's index less the
  kit's Z capacitance, 5.204 fF: 0.4999, 1.379, 3.801, 10.48, 28.90, 79.69
  and 219.7 fF. OpenSTA adds a three-state driver's own pin capacitance to
  its net; measured with OpenSTA on the kit's library, a net of ebufn_4 Z
  and inv_1 A gives 7.418 fF, which is 5.204 + 2.214 (recorded with commit
  48d0b7a on 2026-12-17; the Tcl of that run is not in the repository and
  no test prints this figure).

## Pin capacitance vs an independent run (bound 0.5 %)

| pin | attribute | riage (fF) | independent `ngspice -b` (fF) | diff | kit (fF) |
|---|---|---|---|---|---|
| A | rise_capacitance | 2.6607 | 2.6617 | -0.037 % | 2.601 |
| A | fall_capacitance | 2.6613 | 2.6606 | +0.028 % | 2.373 |
| A | capacitance | 2.6610 | 2.6611 | -0.005 % | 2.487 |
| TE_B | rise_capacitance | 7.0789 | 7.0789 | +0.000 % | 7.476 |
| TE_B | fall_capacitance | 7.3685 | 7.3675 | +0.014 % | 6.259 |
| TE_B | capacitance | 7.2237 | 7.2232 | +0.007 % | 6.868 |
| Z | rise_capacitance | 9.7637 | 9.7636 | +0.001 % | - |
| Z | fall_capacitance | 9.2399 | 9.2394 | +0.004 % | - |
| Z | capacitance | 9.5018 | 9.5015 | +0.003 % | 5.204 |

How the independent runs were made:
- A: 20 ns ramps on its arc A->Z.
- TE_B: the enable run's form, at the grid's middle slew and load. The
  charge on the disable edge is taken over the edge plus 0.5 ns, because
  afterwards the floating Z drains through the pull and couples 20-27 nA
  back into TE_B.
- Z: 20 ns ramps, the larger of the two data states.

Z in high impedance measured 8.337 / 8.342 fF (rise / fall) with A=0, and
9.764 / 9.239 fF with A=1. On the kit's own netlist, `tests/tristate_direct.rs`
gives 5.16 fF with A=0, which matches the kit's 5.204 fF. The 3-4 fF
difference is what Magic extracts on and around Z.

## Fresh vs kit (bound: median |error| <= 10 %)

Both libraries are compared at the same external load. The kit's table is
looked up at riage's index, less riage's Z capacitance, plus the kit's.
Each table has 49 points.

| arc | table | median abs | signed median | worst | verdict |
|---|---|---|---|---|---|
| A->Z | cell_rise | 7.4 % | -7.4 % | -18.4 % (0.023 ns, 229 fF) | met |
| A->Z | cell_fall | 1.5 % | +0.3 % | -8.1 % | met |
| A->Z | rise_transition | 17.9 % | -17.9 % | -20.1 % | **UNMET** |
| A->Z | fall_transition | 5.9 % | -5.9 % | -15.6 % | met |
| TE_B->Z three_state_enable | cell_rise | 16.3 % | -16.3 % | -24.1 % (0.01 ns, 10 fF) | **UNMET** |
| TE_B->Z three_state_enable | cell_fall | 2.9 % | +1.8 % | -9.0 % | met |
| TE_B->Z three_state_enable | rise_transition | 17.7 % | -17.7 % | -19.6 % | **UNMET** |
| TE_B->Z three_state_enable | fall_transition | 10.0 % | -10.0 % | -15.5 % | **UNMET** (just over) |
| TE_B->Z three_state_disable | cell_rise (0 to Z) | 0.5 % | +0.2 % | +5.3 % | met |
| TE_B->Z three_state_disable | cell_fall (1 to Z) | 25.6 % | -15.2 % | +375 % (0.65 ns, near a zero crossing) | **UNMET** |
| TE_B->Z three_state_disable | rise/fall_transition | scalar 0 = kit's 0 | | | equal |

Every rising output is 16-18 % faster than the kit's, on both the A->Z
and the enable arc. The falling ones are within 6 %. This is the same
direction as the rising-transition misses of the other cells; issue 15
covers it (the model cards and extraction the kit's tables follow).

The 1-to-Z disable delay is about 25 % shorter than the kit's at small
slews: 26 ps against the kit's 34 ps at 0.12 ns. It crosses zero at
large slews, as the kit's does. The kit's Liberty does not state its
disable criterion.

## Aged (BTI-only, t = 3.15e8 s) vs direct `ngspice -b` runs

The bound is max(5 %, 2 ps). The runs are at three points the tables
never saw:
- (0.035 ns, 6.3 fF) and (0.43 ns, 48 fF): geometric midpoints;
- (0.99 ns, 132 fF): in the last interval of both axes.

The tables are looked up at the external load plus the library's own Z
capacitance. The direct decks are `templates/direct/arc.sp` and
`tristate_*.sp`, with the offset written into the deck.

| arc | table | worst beyond 2 ps | largest |error| |
|---|---|---|---|
| A->Z | cell_rise / cell_fall | 1.1 % / 1.7 % | -1.1 % / -1.7 % |
| A->Z | rise / fall_transition | 0.0 % / 1.1 % | 0.1 % / 1.5 % |
| enable | cell_rise / cell_fall | 0.7 % / 1.8 % | -0.7 % / -1.8 % |
| enable | rise / fall_transition | 2.1 % / 0.0 % | 2.1 % / 0.7 % |
| disable | cell_rise / cell_fall | 3.6 % / 0.0 % | -3.6 % / 1.2 % (-86.15 vs -86.13 ps) |

All 10 keys are met. The largest misfit is the disable 0-to-Z delay at
0.99 ns (144.1 ps table against 149.5 ps direct), in the grid's last slew
interval, where the delay bends.

**Drive case (BTI + HCI) vs direct drive-case runs**
(`tests/cells/ebufn_drive.rs`; `check::tristate::drive_enable_disable`:
fresh direct enable runs give each stage's slews by the session's rule,
`ageing::device_shifts` the per-device shifts, and the enable and disable
decks run with them), bound max(5 %, 2 ps) on every value:

| point | enable cell_rise / cell_fall / rise_tr / fall_tr | disable cell_rise / cell_fall |
|---|---|---|
| grid [3][3] (122.5 ps, 10.48 fF) | +0.00 % / +0.00 % / -0.00 % / -0.03 % | -0.02 % / +0.1 % |
| grid [5][5] (650.7 ps, 79.69 fF) | within 0.002 % each | +0.03 % / -0.2 % (0.12 ps) |
| unseen (428.6 ps, 47.99 fF) | +0.2 % / -1.6 % / +2.8 % / +0.8 % | -2.1 % / -0.3 % |

At the grid points the stage slews of the unit files' drive summaries
agree with the direct ones within 0.018 % and the largest NMOS and PMOS
shifts within 0.01 % (gates 0.5 % and 0.32 %).

## Ageing, from the run's derate report (median over the grid, t = 3.15e8 s)

| arc | table | BTI-only | drive (BTI + HCI) |
|---|---|---|---|
| A->Z | cell_rise | 1.044 | 1.112 |
| A->Z | cell_fall | 1.050 | 1.094 |
| enable | cell_rise (Z to 1) | 1.089 | 1.159 |
| enable | cell_fall (Z to 0) | 1.053 | 1.085 |
| disable | cell_rise (0 to Z) | 0.998 | 1.026 |
| disable | cell_fall (1 to Z) | 1.002 (14 points undefined: fresh <= 0) | 1.009 |

Falling outputs age too in ebufn_4, because each needs a PMOS pull-up
inside the cell:
- A->Z falling needs the A inverter's output `a_27_47#` to rise;
- enable to 0 needs the TE inverter's output `a_214_47#` to rise.

The ranking puts the enable arc 5th and A->Z 6th of the run's arcs. The
disable arc is listed but not ranked, and it is left out of the OpenSTA
derate file.

## Planted faults (each caught by a value on the named arc)

| fault | how planted | check | true | planted | verdict |
|---|---|---|---|---|---|
| enable and disable swapped | edited copy of the fresh library (the two `timing_type`s exchanged; OpenSTA reads it cleanly) | the enable group vs direct enable runs at the middle point, worst beyond 2 ps | within | 100 % (its transitions are the disable group's scalar 0; beyond 2 ps: cell_rise 37.7 %, cell_fall 83.0 %) | caught |
| three_state polarity inverted | edited copy, `three_state : "(!TE_B)"` | direct run in the state the library calls high impedance: the largest current into Z held at 0.9 V (gate 1 uA) | 8.7e-8 A | 6.3e-4 A | caught |
| disable measured from the wrong level | code patch `tests/faults/disable_wrong_level.patch` (0 to Z measured from 1), built by `common::patched_exe` and run as `riage units` on a copy of the prepared cell | TE_B->Z three_state_disable `cell_rise` at the middle point vs the direct 0-to-Z run | -0.0 % | -69.1 % | caught |

## Other figures

- **LVS**: "Circuits match uniquely.", with no property errors.
- **Stages**: three, found from the extracted netlist. They are the TE_B
  inverter `a_214_47#`, the A inverter `a_27_47#`, and the output stage Z,
  whose internal nodes are `a_320_309#` and `a_393_47#`.
- **Run time**: the eight-cell `riage run` of `tests/cells.rs` took
  1194.0 s with 2 workers in the CI run. ebufn_4's 72 units took 351 of
  its 2367 unit-seconds. The same run took 323.4 s with 8 workers at
  6ba1c90. `tests/cells.rs` as a whole took 1359 s of the CI run's
  2563 s.
