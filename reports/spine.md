# Spine report: inv_1, nand2_4, buf_8 (issue 2)

> **Flow before issue 15.** The figures in this report were measured with
> the kit's continuous model cards (`libs.tech/combined/continuous`) and
> the C-only extraction, riage's flow until issue 15. Since then riage
> characterises with the kit's binned cards and the resistive extraction
> (`--models binned --extract rc`, the defaults); the same tests print this
> report's figures for that flow, and [fidelity.md](fidelity.md) gives the
> kit medians of every table, the run that measured them and the rows of
> UNMET.md they leave. The old flow remains available as `--models
> continuous --extract c`.

> **As of issue 2's run, not re-measured.** Every figure below is as of
> the spine run of 2026-12-16 (`cargo test --release --all-targets --
> --nocapture`, test `tests/spine.rs`), whose figures were committed with
> this report in 87abe55 (17:21 UTC). In the Time table, the clean-clone
> CI time (4 min 48 s, `bash .ci/run`) and the characterisation time inside
> it (164 s) were recorded in 2bae2fe and 57c204a the same day (17:29 UTC);
> its other rows came with 87abe55. None of them was re-measured on the
> current flow for this report.

> Issue 5 ([issue5.md](issue5.md)) since changed how the job is split
> (units, not cells: the characterisation inside CI took 121 s on 2
> workers in issue 5's clean-clone run of 2026-12-16, recorded in
> abcf4d3), made every point start from the same pulse width and Magic's
> capacitor order canonical (values moved in their last digits; every
> median below came out the same), and tightened the wrong-`timing_sense`
> tolerance. The figures below are issue 2's.

All figures below come from one run of the spine test (`cargo test --release
--all-targets -- --nocapture`, test `tests/spine.rs`) on 2026-12-16, with the
following set-up:

- kit sky130A, library sky130_fd_sc_hd, corner tt_025C_1v80;
- only the kit's FET model files;
- Magic extraction with cthresh 0 and LOD sa/sb from layout;
- ramp stimulus, thresholds and units from the kit header.

Ageing is BTI only, dVth = A·t^n on every PMOS, with the **example** A = 0.002
V/s^n and n = 1/6. The stress times are 1e5 s, 1e7 s and 3.15e8 s, giving dVth
of 13.6, 29.4 and 52.2 mV.

Samples of the output are in `reports/samples/` (fresh, and aged at 3.15e8 s).

## Time

| run | machine | wall time |
|---|---|---|
| `bash .ci/run` on a clean clone | 2 cores (`taskset -c 0,1`) | **4 min 48 s** (compile, clippy, all 116 tests) |
| the same, while other runs loaded the machine's other cores | 2 cores | 6 min 24 s |
| characterisation inside it (3 cells × 4 offsets) | 2 workers | 164 s |
| `bash scripts/run.sh` on a clean clone (compile included) | 6 cores | 3 min 27 s |

## LVS (Magic + Netgen, capacitors ignored)

All three cells are "Circuits match uniquely." with no property errors.

## Fresh tables vs the kit's tt_025C_1v80 (bound: median |error| ≤ 10 %)

The error is ours/kit − 1 over all 49 points of the kit's own grid. Large
relative "worst" values are at 1.5 ns (buf_8: 5 ns) input slew with the
smallest load, where the delay itself is only a few ps, or is negative.

| cell | arc | table | median \|e\| | signed median | worst (at slew, load) | met |
|---|---|---|---|---|---|---|
| inv_1 | A->Y | cell_rise | 9.2 % | +9.2 % | +12.7 % (0.023 ns, 0.181 pF) | yes |
| inv_1 | A->Y | cell_fall | 2.7 % | +2.7 % | +33.1 % (1.5 ns, 0.0005 pF) | yes |
| inv_1 | A->Y | rise_transition | 12.9 % | +12.9 % | +22.2 % (0.01 ns, 0.0005 pF) | **no** (UNMET) |
| inv_1 | A->Y | fall_transition | 2.0 % | +2.0 % | +9.9 % (0.01 ns, 0.0005 pF) | yes |
| nand2_4 | A->Y | cell_rise | 4.1 % | −4.1 % | −7.6 % (0.01 ns, 0.0051 pF) | yes |
| nand2_4 | A->Y | cell_fall | 6.1 % | −4.3 % | −168.5 % (1.5 ns, 0.0016 pF) | yes |
| nand2_4 | A->Y | rise_transition | 3.2 % | −2.8 % | −6.0 % (0.65 ns, 0.53 pF) | yes |
| nand2_4 | A->Y | fall_transition | 5.5 % | −5.5 % | −10.4 % (0.023 ns, 0.052 pF) | yes |
| nand2_4 | B->Y | cell_rise | 2.7 % | −2.7 % | −4.6 % (0.01 ns, 0.052 pF) | yes |
| nand2_4 | B->Y | cell_fall | 6.1 % | −3.8 % | +506.8 % (1.5 ns, 0.0016 pF) | yes |
| nand2_4 | B->Y | rise_transition | 3.2 % | −3.2 % | −4.6 % (0.023 ns, 0.53 pF) | yes |
| nand2_4 | B->Y | fall_transition | 6.9 % | −6.9 % | −10.4 % (0.65 ns, 0.53 pF) | yes |
| buf_8 | A->X | cell_rise | 10.3 % | −7.6 % | +382.8 % (5 ns, 0.0005 pF) | **no** (UNMET) |
| buf_8 | A->X | cell_fall | 5.2 % | −5.2 % | −12.1 % (0.028 ns, 5 pF) | yes |
| buf_8 | A->X | rise_transition | 12.2 % | −12.2 % | −13.3 % (0.01 ns, 1.08 pF) | **no** (UNMET) |
| buf_8 | A->X | fall_transition | 7.6 % | −7.6 % | −17.0 % (5 ns, 5 pF) | yes |

13 of 16 tables meet the bound. The three misses are rows of UNMET.md. The
test fails if the list and the measurement disagree.

### With and without LOD parameters (median |error| vs kit, signed median in brackets)

| cell | arc | table | with sa/sb | without (sa = sb = 0) |
|---|---|---|---|---|
| inv_1 | A->Y | cell_rise | 9.2 % (+9.2) | 25.7 % (+25.7) |
| inv_1 | A->Y | cell_fall | 2.7 % (+2.7) | 4.0 % (−4.0) |
| inv_1 | A->Y | rise_transition | 12.9 % (+12.9) | 29.6 % (+29.6) |
| inv_1 | A->Y | fall_transition | 2.0 % (+2.0) | 3.4 % (−1.5) |
| nand2_4 | A->Y | cell_rise | 4.1 % (−4.1) | 3.7 % (−3.7) |
| nand2_4 | A->Y | cell_fall | 6.1 % (−4.3) | 6.4 % (−5.1) |
| nand2_4 | A->Y | rise_transition | 3.2 % (−2.8) | 2.9 % (−2.8) |
| nand2_4 | A->Y | fall_transition | 5.5 % (−5.5) | 6.1 % (−6.1) |
| nand2_4 | B->Y | cell_rise | 2.7 % (−2.7) | 2.3 % (−2.3) |
| nand2_4 | B->Y | cell_fall | 6.1 % (−3.8) | 6.7 % (−4.7) |
| nand2_4 | B->Y | rise_transition | 3.2 % (−3.2) | 2.9 % (−2.9) |
| nand2_4 | B->Y | fall_transition | 6.9 % (−6.9) | 7.2 % (−7.2) |
| buf_8 | A->X | cell_rise | 10.3 % (−7.6) | 10.3 % (−9.3) |
| buf_8 | A->X | cell_fall | 5.2 % (−5.2) | 4.5 % (−4.5) |
| buf_8 | A->X | rise_transition | 12.2 % (−12.2) | 13.3 % (−13.3) |
| buf_8 | A->X | fall_transition | 7.6 % (−7.6) | 7.3 % (−7.3) |

LOD matters most for inv_1, whose single-finger devices have the shortest
diffusion (sa = sb = 0.26 µm). It moves the rising tables from about +26–30 %
to +9–13 %. In nand2_4 and buf_8, most fingers sit far from the OD edge
(sa + sb = 3.46 µm and 4.72 µm), and the change is within ±1.5 points.
Without LOD, 12 of 16 tables meet the bound; with it, 13.

### Input pin capacitance (fF), rise / fall; no bound in this issue

This is the charge drawn from the input source on each edge divided by VDD,
at the grid's middle slew and load.

| cell | pin | riage | kit |
|---|---|---|---|
| inv_1 | A | 2.451 / 2.451 | 2.390 / 2.214 |
| nand2_4 | A | 9.395 / 9.401 | 8.796 / 8.279 |
| nand2_4 | B | 9.485 / 9.343 | 9.272 / 8.388 |
| buf_8 | A | 7.346 / 7.344 | 7.337 / 6.676 |

## Ageing: aged (3.15e8 s, dVth 52.2 mV) vs fresh, median change

| cell | arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| inv_1 | A->Y | +7.6 % | −0.1 % | +7.0 % | +0.0 % |
| nand2_4 | A->Y | +8.3 % | −0.1 % | +8.1 % | +0.0 % |
| nand2_4 | B->Y | +8.6 % | −0.1 % | +8.2 % | +0.0 % |
| buf_8 | A->X | +3.6 % | +5.5 % | +7.4 % | +1.0 % |

In the single-stage cells only the rising outputs age. In buf_8 the falling
output ages too, because its first stage's output rises through a PMOS. This
is why one flat derate is wrong.

The BTI-signature check asks, on the single-stage cells, that cell_rise slow
by ≥ 2 % and that cell_fall move by ≤ 1 % (both medians). It passes.

## Aged tables vs direct `ngspice -b` runs (bound: worst error ≤ max(5 %, 2 ps))

The direct runs are separate `ngspice -b` processes. The offset is written
into the deck: each PMOS uses a renamed copy of the kit's FET subcircuit with
`delvto = {-dvth+…}` and `dvth=<value>` on its instance line. The
measurement is ngspice's own `.meas`.

Each table value is interpolated:

- bilinearly in (slew, load), by the rule OpenSTA uses;
- linearly in dVth between the two aged libraries that bracket the point.

The 96 comparisons cover:

- 3 cells and 4 arcs;
- slew/load points at geometric midpoints between grid points;
- offsets 21.5 mV and 40.8 mV, which no table was characterised at;
- all four tables.

The worst relative error over all of them is **+3.7 %** (+6.7 ps), on
nand2_4 A->Y fall_transition at 0.186 ns, 0.093 pF and 40.8 mV. The largest
errors beyond 2 ps, per table:

| cell | arc | cell_rise | cell_fall | rise_transition | fall_transition |
|---|---|---|---|---|---|
| inv_1 | A->Y | ≤ 2 ps | ≤ 2 ps | ≤ 2 ps | 2.9 % |
| nand2_4 | A->Y | ≤ 2 ps | ≤ 2 ps | 1.3 % | 3.7 % |
| nand2_4 | B->Y | ≤ 2 ps | ≤ 2 ps | 1.0 % | 2.2 % |
| buf_8 | A->X | 3.1 % | 1.5 % | ≤ 2 ps | 1.2 % |

All are met.

## Whole timed path (bound: within 10 %)

The chain is inv_1 → nand2_4(A) → buf_8 → inv_1 → nand2_4(B) → inv_1, with
the other NAND input tied high. The input slew is 0.1 ns and the output load
0.02 pF. OpenSTA's arrival with our Liberty is compared with an ngspice
transient of the same chain of extracted cells.

| library | input edge | OpenSTA | ngspice | error |
|---|---|---|---|---|
| fresh | rise | 397.84 ps | 399.22 ps | −0.3 % |
| fresh | fall | 555.18 ps | 552.08 ps | +0.6 % |
| aged 3.15e8 s | rise | 407.62 ps | 410.10 ps | −0.6 % |
| aged 3.15e8 s | fall | 589.10 ps | 585.19 ps | +0.7 % |

## Planted faults

> **Since issue 16** these faults are no longer switches in riage: each is a patch or an edited copy applied by a test, run on every cell of tests/cells.rs' run; the list, how each is planted and the values that catch it now are in [faults.md](faults.md). What follows is as of this report's run.

Each fault is caught by a value outside its tolerance on a named arc, not by
a simulator error.

| fault | arc and figure | tolerance | value | verdict |
|---|---|---|---|---|
| rise/fall swapped (inv_1 cell_rise ↔ cell_fall) | inv_1 A->Y cell_rise vs kit, median \|e\| | ≤ 10 % | 34.7 % | caught |
| time unit off by 1000 (`time_unit "1ps"`, values unchanged) | inv_1 A->Y cell_rise vs kit, median \|e\| | ≤ 10 % | 99.8 % | caught |
| wrong timing_sense (inv_1 positive_unate) | inv_1 A->Y, OpenSTA delay for rising A vs SPICE table (0.1 ns, 0.01 pF) | \|e\| ≤ 0.1 % (5 % in issue 2; since issue 5 the same gate the correct case passes) | +48.7 % | caught |
| one transistor's L doubled (inv_1 X1, PMOS, 0.15 → 0.30 µm) | inv_1 A->Y cell_rise vs kit, median \|e\| | ≤ 10 % | 97.9 % | caught |
| BTI on NMOS instead of PMOS (52.2 mV) | inv_1 A->Y cell_rise aged/fresh − 1, median | ≥ +2 % | −0.0 % | caught |

More on three of them:

- **Wrong timing_sense:** with the right sense, OpenSTA agrees with the
  table to within 0.1 %.
- **L doubled:** Netgen also reports the property error `X1
  (sky130_fd_pr__pfet_01v8_hvt:1) vs reference …: l layout=0.3
  reference=0.15`.
- **BTI on NMOS:** the fault also turns cell_fall's median change into +7.7 %
  (bound ≤ 1 %).

## Other checks

- **OpenSTA:** it reads all 4 libraries, and the no-LOD, doubled-L and
  NMOS-fault libraries, with no warning or error. `tests/sta/read_lib.tcl`
  matches `read_lib.ok`.
- **Yosys:** `synth -noabc; abc -liberty` maps the small design onto
  inv_1 × 18 and nand2_4 × 64 with each library. Only library cells are used.
- **nokit:** `riage run --kit nokit` fails with "kit `nokit` not found under
  PDK_ROOT=… : no directory …".
- **Missing A:** aged output without `--a` is refused, naming `--a`.
