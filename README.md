# riage

riage characterises standard cells with ngspice and writes ageing-aware
Liberty: for every cell and every stress time, the tables a timing engineer
uses (`cell_rise`, `cell_fall`, `rise_transition`, `fall_transition`, pin
capacitance), measured on the cell re-extracted from its layout, fresh and
with BTI-shifted PMOS thresholds. Every number in its output comes from its
own ngspice runs; the kit's shipped Liberty is read only for its header
(thresholds, units, operating point), its index grids, and at test time as
the reference to compare with.

Today it covers the eight `sky130_fd_sc_hd` cells of the mission at
`tt_025C_1v80`: `inv_1`, `nand2_4` and `buf_8` (the spine), `nor3_1`,
`a2bb2oi_1`, `mux2_1` and `fa_2` (issue 8: every sensitising state,
non-unate arcs, two outputs; see
[Cells with several states and outputs](#cells-with-several-states-and-outputs)
and [reports/cells.md](reports/cells.md)), and the three-state buffer
`ebufn_4` (issue 9: `three_state_enable` and `three_state_disable` arcs; see
[Three-state cells](#three-state-cells) and
[reports/ebufn_4.md](reports/ebufn_4.md)). What is not yet met is listed,
with measured values, in [UNMET.md](UNMET.md).

Since issue 15 riage simulates every cell with the kit's binned model cards
and a resistive layout extraction (capacitance counted once), the same for
every cell and corner: with it no fresh table of the eight cells misses the
kit's by more than 10 % (median; the kit-median gates of tests/spine.rs,
tests/cells.rs and tests/cells/ebufn.rs at commit 46676ea on 2026-12-17,
again in the clean-clone CI runs at 46676ea and 970cd40), where the earlier
flow (the continuous cards, capacitance only) missed 19 (`bash
scripts/fidelity.sh` at commit 11a1580, 2026-12-17;
[reports/fidelity.md](reports/fidelity.md)). Every figure below names the
run that made it (command or test, date, commit). Figures measured before
issue 15 were measured with that earlier flow and are marked "as of" their
run: they were not re-measured on the current flow for this README (the
same tests print the current flow's values when they run).

## Two commands

On a fresh machine of this project's kind, with any `HOME` (an empty one
too). `scripts/setup.sh`, which both commands run first, installs what it
uses from Debian's packages where it is missing (`ngspice`,
`libngspice0-dev`, `netgen-lvs`, `yosys`, `pkg-config`, `git`, `patch`,
which the tests use to plant code faults, and a Rust toolchain), fetches
the crates from crates.io, and stops with a clear message when what only
the machine image provides is missing: OpenSTA's `sta` and Magic (Debian
13 has neither) and the kit under `$PDK_ROOT`.

Rust toolchain: the `cargo` on `PATH` is used if `cargo --version`, `cargo
fmt` and `cargo clippy` really run and its `rustc` is at least
`rust-version` (1.85, in Cargo.toml). With an empty `HOME` the image's
rustup proxy finds no toolchain, so set-up installs Debian 13's `cargo`,
`rustc`, `rustfmt` and `rust-clippy` (**1.85.1**) and puts them first on
`PATH`; `HOME=$(mktemp -d) bash .ci/run` on a clean clone ran with that
toolchain. With the image's own `HOME` the rustup toolchain (1.95.0 here)
is used. The code is kept clippy- and fmt-clean with both.

Run the main job on a default (the eight cells, tt, BTI at stress times 1e5 s,
1e7 s and 3.15e8 s with an **example** ageing prefactor `A = 0.002 V/s^n`,
labelled EXAMPLE in every file it touches). Liberty goes to `out/lib/`:

```sh
bash scripts/run.sh
```

Run every test (format, lints, unit tests, and the spine, which regenerates
the sample models from ngspice and runs every check below). On 2 cores,
from a clean clone with an empty `HOME` and compile included,
`HOME=$(mktemp -d) CI=true taskset -c 0,1 bash .ci/run` on 2026-12-17 at
commit 61259e2 (issue 16) passed 329 tests in 40 min 46 s: `tests/cells.rs`
24 min 47 s (with the planted faults, [reports/faults.md](reports/faults.md)),
`tests/hci.rs` 6 min 39 s, `tests/spine.rs` 2 min 53 s. A second run the
same day at 3580e33 passed 329 in 49 min 47 s, and a third at e08a3bf in
54 min 59 s: the same work, every test binary 20-40 % slower on the machine
those hours (a margin of 5 minutes to the bound on the slowest). Issue 15's run
(commit 46676ea, 308 tests) took 41 min 50 s, and a second run at 970cd40,
on a day every test binary ran about 20 % slower, took 49 min 38 s
([reports/fidelity.md](reports/fidelity.md)). Before issue 15 (continuous
cards, C-only) the same command took 42 min 58 s and passed 293 (commit
209b873).

<!-- test command -->
```sh
bash scripts/test.sh
```

`.ci/run` prints UNMET.md and runs that test command.

With your own ageing data: `./target/release/riage run --a 0.0031 --n bti-0.12
--stress 3600,3.15e7 --cells inv_1,nand2_4 --out myrun` (`riage run --help`
lists every option; `--jobs N` sets the worker processes). Run it again on
the same `--out` after an interruption and it resumes. `riage run` without
`--a` (or `--example-a`) refuses to write aged output: the kit carries no
ageing data, so `A` is the user's.

With HCI on top of BTI (see "Ageing" and [reports/hci.md](reports/hci.md)): add
`--a-hci X` (both types) or `--a-hci nmos:X,pmos:Y` (V/s^n, yours, no
default), or `--example-a-hci` (EXAMPLE `A_hci = 1e-7 V/s^0.63` for both
types, labelled EXAMPLE in every output; the BTI example 0.002 would give
hundreds of volts), `--n-hci` (default `hci-0.63`), `--s-ref` (s, default
1e-10) and `--hci-stress SLEW,LOAD` (s, F: one fixed stress condition for
every point; default: each grid point's own slew and load, the use
condition). HCI needs a BTI law and stress times (`--a`/`--example-a` and
`--stress`). Without HCI options the job and every file it writes are
byte for byte what they were before HCI existed. Example:
`./target/release/riage run --example-a --example-a-hci --stress 3.15e8`.

## Output

`out/lib/sky130_fd_sc_hd__tt_025C_1v80__riage_fresh.lib` and one
`..._riage_aged_t<seconds>s.lib` per stress time, each holding every cell of
the run. Each starts with a comment saying what produced it: riage version,
kit and library, corner (process, voltage, temperature), the model files,
the extraction options (Magic, cthresh 0, LOD on/off, LVS-clean), the
stimulus, and for aged files A (and whether it is the example), n, the stress
time and the resulting dVth. Samples are committed in
[reports/samples/](reports/samples/): fresh, BTI-only and (from
`tests/hci.rs`) drive case at 3.15e8 s, and the fresh library of issue 8's
four cells with every state's groups
(`..._riage_fresh_issue8_cells.lib`, from `tests/cells.rs`). `out/runs/<cell>/` holds the cell's
run folder: `extract/` (Magic, LVS), the deck `<cell>.sp`, `worker.json`
(the cell's plan), `units/` (one result file per unit, see below), `work/`
(one folder per unit worker process, with its log), and one JSON of SI-unit
tables per offset (`fresh.json`, `t1e5s.json`, ...), assembled as soon as
every unit of that offset is measured.

With HCI options, each stress time gets a second offset, the
drive case (BTI + HCI), labelled `t3.15e8s-drive` (`t3.15e8s-drive-fixed`
with `--hci-stress`); the BTI-only offset keeps its label, files and bytes.
Its library is `..._riage_aged_drive_t<seconds>s.lib`
(`..._riage_aged_drive_fixed_t<seconds>s.lib`), whose header states the
mechanism (BTI + HCI), A_bti, n_bti, A_hci per type (EXAMPLE or user input),
n_hci, s_ref, the stress time and the use condition ("the aged value at grid
point (slew, load) is the delay of a cell stressed switching at that same
slew and load for time t", or the fixed stress slew and load). Its
`<label>.json` has today's format plus, per arc, `hci_part`: per table
(`cell_rise`, `cell_fall`, `rise_transition`, `fall_transition`) the drive
value minus the BTI-only value of the same stress time, `[slew][load]`,
seconds (`bti_label` names that offset), written once both are assembled,
for the derate report. Each drive unit file also records per point
(`drive`) the largest PMOS and NMOS shift (V) and the stage slews (s) that
weighted HCI.

**Derate report** (issue 7, [reports/derate.md](reports/derate.md)):
`riage run` also writes `out/report/`: `derate.csv` (one row per arc x
table x stress time x mechanism, Liberty's names for the columns),
`derate.json` (with every grid), `derate.md`, `derate.tcl` (OpenSTA
`set_timing_derate -cell_delay -late -rise|-fall` per cell and input edge)
and SVG plots (the arcs ranked by ageing sensitivity, and the derate over
slew and load of the top three arcs, drawn with plotters). `riage report
RUN_DIR` rewrites it from a finished run without simulating. Derate = aged
/ fresh per grid point (where the fresh value is positive); mechanisms
`bti_only`, `drive` and `hci_part` (1 + (drive - BTI-only) / fresh); arcs
ranked by the drive-case (else BTI-only) cell-delay derate at the longest
stress time, max over the grid, ties by the median. Since issue 9 each row
also names its `timing_type` (`combinational`, `three_state_enable`,
`three_state_disable`; a disable arc is listed but not ranked, see
[Three-state cells](#three-state-cells)); the committed samples in
`reports/derate/` were written before that column existed.

**No SPEF, no SDF.** riage writes neither, by design. It characterises
cells: it writes Liberty libraries and, with the derate report (CSV, JSON,
Markdown, SVG), a derate Tcl file for OpenSTA. SPEF holds the parasitics of
a routed design, written by the router or extractor of that design. SDF
holds a design's instance delays, written by a timing tool from Liberty plus
those parasitics (OpenSTA's `write_sdf`). A cell characteriser has neither a
routed design nor its parasitics, so it writes neither file. The Liberty's
`sdf_cond` attributes, beside each `when`, are for a timing tool that writes
or reads SDF; they are not SDF output. A case-insensitive grep of `src/`
(and `templates/`, `scripts/`) for `spef` finds nothing, and for `sdf` only
the `sdf_cond` of an arc and its Liberty group (`src/cells.rs`,
`src/libout.rs`, `src/liberty/`): no writer of either format.

Two small tools print per-arc errors of a written library:

- `cargo run --release --example compare OURS.lib KIT.lib` compares it
  against the kit's;
- `cargo run --release --example agecmp AGED.lib FRESH.lib` compares aged
  against fresh.

## How it works

One module per stage, plain data between them (`src/`):

| module | does |
|---|---|
| `kit` | finds kits only through `$PDK_ROOT`; an unknown kit (`nokit`) is a clear error |
| `extract` | Magic extraction from the kit's `.mag` into the worker's own folder (`extract path`, `ext2spice -p`; `ext2spice lvs`, `cthresh 0`), LOD parameters from layout geometry, Netgen LVS against the kit's SPICE netlist, stages (channel-connected groups of transistors) from the extracted netlist |
| `deck` | SPICE deck templates (`templates/deck/*.sp`, named `{{PLACEHOLDERS}}`), sorted includes, one number formatter; golden-tested |
| `sim` | a thin Rust binding of libngspice's shared API (`sharedspice.h`) with callbacks (SendChar captured for error messages, SendStat, ControlledExit, BGThreadRunning); one session per process, `num_threads=1` |
| `measure` | pure functions on owned `(t, v)` vectors, unit-tested on synthetic ramps |
| `charact` | loads a cell's deck once, then sweeps arcs, slews, loads and threshold offsets with `alter` inside that one session |
| `ageing` | dVth = A·t^n, BTI on PMOS; the HCI law and per-device shifts (drive case), used in session, in the job and by the direct check; the EXAMPLE laws |
| `liberty` | Liberty reader, typed groups, one writer function per group, OpenSTA's table interpolation |
| `libout` | one library per offset with the kit header's thresholds and units |
| `sta` | OpenSTA and Yosys runners (Tcl and `.ys` templates): a library's cells, one path's arrival (with optional constraints such as a derate file), every output's worst arrival, Yosys mapping |
| `report` | the derate report: derates per arc, table, stress time and mechanism, their statistics and ranking; CSV (csv), JSON, Markdown, SVG plots (plotters), the OpenSTA derate file; flat-derate rules |
| `check` | comparisons: against the kit, aged vs fresh, direct `ngspice -b` runs (tables, pin capacitance with a uniform or per-device shift, drive-case points), drive-case values at an unseen stress time and the HCI signature (`check::hci`), the unmet list |
| `spec` | every bound and tolerance of the checks, one pure gate function each, unit-tested just inside and just past each limit; pinned by `tests/spec.rs` |
| `flow`, `main` | the CLI (clap): `riage run` prepares each cell in its own process, then measures units (rows of tables) in worker processes, each with its own folder and its own libngspice; `riage worker` does one whole cell in one process |

### Extraction and LOD

Magic extracts each cell with all parasitic capacitance (`ext2spice cthresh
0`). Netgen compares the result with `libs.ref/sky130_fd_sc_hd/spice` using
the kit's `sky130A_setup.tcl` plus `ignore class c`; riage reads Netgen's
JSON, because Netgen says "match" and exits 0 even when L or W differ.

**Resistance (issue 15; `--extract rc`, the default; `--extract c` for
capacitance only).** In the same Magic run riage also runs Magic's
resistive extraction (`ext2sim labels on`, `ext2sim`, `extresist tolerance
10`, `extresist all`, `ext2spice extresist on`), which splits every net
into nodes (`Y.t0` at a device terminal, `Y.n3` in the wiring, rails and
straps included) joined by resistors. The simulated netlist
(`<cell>.spice`, built by `src/extract/rc.rs`) takes from it only the
transistors and the resistors:

- **Capacitance counted once.** Magic's own RC netlist counts capacitance
  twice on ports (the port keeps its whole C-only capacitance and each node
  gets its share again) and turns an internal net's coupling into substrate
  capacitance. riage writes the C-only extraction's capacitor cards as they
  are, each between its two nets' anchors: a port's own node, or for an
  internal net the node with the largest capacitance in `extresist`'s
  `.res.ext`, which takes the net's C-only name such as `a_27_47#`, so
  probes and stages find it. Each net's total is the C-only extraction's;
  extraction stops with an error otherwise (`rc::caps_counted_once`, bound
  0.01 %, `RC_CAP_REL`). Spreading each net's capacitance over its nodes
  (in proportion to the `.res.ext` node capacitances) instead moved fa_2
  A->COUT `cell_rise` by 6e-6 and buf_8 A->X by 3e-5 (relative) and cost
  15 % more simulation time, so one node per net carries it (a comparison
  of the two netlist forms recorded with commit 11a1580 on 2026-12-17; the
  command that made it is not recorded and no test repeats it).
- **Same devices, LVS still clean.** Netgen compares the C-only netlist
  (`<cell>.c.spice`, LVS-clean as before); each RC transistor is paired with
  the C-only one at the same layout position (`.res.ext` device boxes) and
  keeps its name, parameters (`sa`/`sb`/`sd` too) and the net of each
  terminal, with drain and source in the C-only orientation; extraction
  stops with an error when the two netlists do not hold the same devices
  (`rc::same_devices`). Every RC device also gets `nrd=0 nrs=0`: the
  layout's resistance replaces the diffusion resistance the continuous cards
  would add by default (`nrd = 0.14/w`); the binned cards add none.
- **Reduction, the same for every cell.** Body nets (only ever a bulk
  terminal: `VPB`, `VNB`) are one node: their resistance carries only
  junction charging current (fa_2 A->SUM delay 0.4 % apart with it; as of
  commit 6e0a6e1, 2026-12-17, run not recorded, no test repeats it), and
  they hold a quarter of the nodes. A node that is no device terminal, port
  or anchor is removed exactly (star-mesh). fa_2: Magic's 297 resistors
  become 258 on 109 nodes (125 removed), buf_8's 216 become 407 on 73
  nodes, inv_1's 11 become 7 on 12 nodes (the reduced resistor counts are
  those of the committed netlists in `tests/cases/extract/rc/`, which
  tests/stages.rs re-extracts; the raw counts are Magic's, recorded with
  commit 11a1580 on 2026-12-17).
- **Per-finger devices.** Magic writes one instance per finger (no `nf`),
  so ngspice bins every device by its own width (`wnflag` is not needed;
  tests/extract.rs checks that no device carries `nf=`).
- **Run to run.** `extresist` varies in the sixth significant digit from
  one run to the next (its summation order); a re-extraction in a run
  folder that already holds an equivalent RC netlist (same text, numbers
  within 1e-4) keeps it, so a resumed run simulates the same text and its
  units keep their identity.

tests/extract.rs checks on every mission cell that the RC netlist holds the
LVS-clean netlist's devices and each net's capacitance, and that Magic's raw
RC netlist, a copy with its coupling capacitors doubled and a copy with one
gate moved (planted data faults, written by the test with a first line
saying so) are refused. The committed RC netlists are in
`tests/cases/extract/rc/` (tests/stages.rs re-extracts and compares them
within 1e-4, and finds the same stages on them as on the C-only ones).

Magic writes no BSIM4 length-of-diffusion parameters, and the sky130 models
carry LOD stress terms: without them inv_1's `cell_rise` came out 25.7 %
above the kit's (median), with them 9.2 % (continuous cards, C-only
extraction: as of the spine run of [reports/spine.md](reports/spine.md),
tests/spine.rs on 2026-12-16, figures committed in 87abe55; not re-measured
on the current flow). riage computes `sa`/`sb` from the `.mag` geometry
(documented in `src/extract/layout.rs`):

- OD (active) is the union of diffusion, diffusion contacts, every gate, and
  butted tap diffusion (the same trench-isolation opening).
- Each device's gate is found from its `.ext` location; the channel axis is
  the one along which the gate's extent equals `l`.
- The gate is cut into slices across its width; for each slice, `sa_i` and
  `sb_i` are the distances from the gate edge to the OD edge along the
  channel, walking through neighbouring gates on the same strip (BSIM4's
  definition).
- Irregular OD uses BSIM4's rule `1/(SAeff + L/2) = Σ (w_i/W)/(sa_i + L/2)`.
- `sd = 0`, because BSIM4 uses SD only for NF > 1 and Magic writes one
  instance per finger.
- inv_1: the kit's `sky130_fd_sc_hd__inv_1.mag` has the NMOS gate at x
  120..150 and its ndiff at x 68..202 (5 nm units), so `sa = sb = 52` units
  = 0.26 um; the unit test
  `extract::layout::tests::rectangular_od_gives_plain_distances` runs that
  geometry (52 units each). The extracted values of inv_1 (0.26
  um) and of nand2_4's fingers (0.26 … 3.20 um, constant sa + sb per
  strip) are in the committed netlists `tests/cases/extract/*.spice`, which
  tests/stages.rs (`golden_netlists_are_the_extraction`) compares with a
  fresh extraction; nand2_4's values were read from that netlist, and no
  test compares them with its layout geometry.

The kit's netgen set-up already deletes sa/sb/sd before comparing, so LVS
still checks L and W. The spine test prints every table with and without
LOD.

### Models

`--models binned` (the default since issue 15) or `--models continuous`.

- **binned**: the cards the kit's `libs.tech/ngspice/sky130.lib.spice`
  loads for a process corner. riage reads the corner's
  `libs.tech/ngspice/corners/<process>.spice` and includes, in its order,
  the files whose name starts with `<model>__` for a FET model the
  library's reference netlist uses (`sky130_fd_pr__nfet_01v8__<process>.pm3`,
  its `__mismatch.corner`, and the same for `pfet_01v8_hvt`), and the
  `all.spice` it includes (`.option scale=1.0u`, LOD parameters). These
  load in about 0.25 s; the whole `.lib ... tt` takes 24 s for the same
  transistors (a comparison on one PMOS and one NMOS recorded with commit
  6e0a6e1 on 2026-12-17, as issue 15 reports it: the same drain currents
  to all printed digits; its decks are not in the repository and no test
  repeats it). Their size bins sit at the hd device sizes and they
  carry no source/drain resistance: they expect it from the layout.
- **continuous**: `libs.tech/combined/continuous` (`parameters_fet_<corner>`,
  `parameters_res_nom`, `parameters_cap_nom`, `models_global`,
  `models_fet`), whose subckts add a fitted source/drain resistance
  (`nrd = nrs = 0.14/w`) and a fixed PMOS `delvto` term; riage used these
  before issue 15.

Every deck, the session's and the direct checks', includes the same set
(the `Kit`'s `models`). The direct check's aged wrappers copy the model's
block from whichever file defines it; the binned block has no `delvto`
term, so its one device line gets `delvto = {-dvth+0}` (PMOS).
Why binned cards and RC extraction are the defaults is in
[reports/fidelity.md](reports/fidelity.md).

### libngspice binding

The mission names libngspice through its shared API. The crate `ngspice-sys`
(0.2.1, bindgen) is served by crates.io but does not build here: its build
script fails with `'ngspice/sim.h' file not found`, a header this machine's
ngspice does not install. riage therefore has its own thin binding
(`src/sim/ffi.rs`, against `/usr/local/include/ngspice/sharedspice.h`),
linked with `-lngspice` (`build.rs` finds the library directory).

libngspice is a process-wide singleton, so riage gets parallelism from
processes (see [Units](#units-progress-and-resuming)), one thread per
ngspice run. A worker loads its cell's deck once and then changes slews,
loads and every transistor's `delvto` with `alter`. It reads each base value first, because
`alter` replaces the value rather than adding to it. It copies vectors out
at once and destroys each plot after the run. A failed or non-converged
point is an error naming the cell, arc, pin states, slew, load and offset,
and quoting ngspice's own messages; there are no defaults.

### Units, progress and resuming

`riage run` works in two phases, with a simple pool of at most `--jobs`
worker processes (default: the cores available; it must be a whole number
of at least 1):

1. **Preparation**, one process per cell (`riage prep`, the cells in
   parallel): extraction, LVS, the deck (loaded once to prove it loads and
   to read each transistor's `delvto`), and `worker.json`.
2. **Units.** A unit is one row of one arc's tables at one offset (cell x
   arc x offset x input slew, every load of the grid), or one input's pin
   capacitance; the three cells of the spine at four offsets are 128 units,
   the default job of seven cells 1272 (the count of issue 8's full job,
   `riage run --example-a --stress 1e5,1e7,3.15e8`, recorded in commit
   83205b6 on 2026-12-17, before ebufn_4 joined the default job). buf_8's
   10 ps row costs about 25 times inv_1's (as of commit 8687fa4,
   2026-12-16, continuous cards and C-only extraction; the run is not
   recorded), so the rows of costly cells spread over all workers. A
   worker process (`riage units`) takes a batch of units of ONE cell, loads
   that cell's deck once and measures them in turn. The most expensive
   units start first, by a count (the pulse's simulated time over the step
   cap, times the transistor count, with the output resistance guessed from
   the PMOS width on the output), never by a clock. A batch adds further
   units of the same cell while its cost stays within the larger of its
   first unit's and one worker's share of the ready work (guided
   self-scheduling: ready cost / jobs): big batches while much is left,
   single units at the end. Each process start and deck load costs about
   0.2 s. Simulated with the unit times of a 1-worker run, the default job
   at 8 workers takes 64 processes and 94 % efficiency this way, against 131
   processes and 91 % with one process per unit (`--max-batch 1`). These
   figures are as of commit 5a521de (2026-12-16), for the default job of
   then (3 cells x 4 offsets, continuous cards, C-only extraction); the
   simulation of the pool that made them is not in the repository (the doc
   comment of `BATCH_SHARE` in `src/flow/pool.rs` describes it) and no test
   runs it.

Every point of a row starts from the same pulse-width guess, so a unit's
result depends only on its cell, arc, offset, slew and loads, not on what
its worker ran before: a row measured alone equals, to the last digit, the
same row measured by `riage worker` in one session. Magic writes the
parasitic capacitors of a cell in an order that changes from run to run, so
riage sorts them (`extract::netlist::canonical_caps`): one layout gives one
netlist text, and two runs give the same tables to the last digit.

While it runs, `riage run` prints one line per finished unit with the
count done and left, e.g.

```text
[ 17/128, 111 left] buf_8 A->X t1e7s slew 1/7 (0.01 ns): 7 points in 20.42 s
```

(an example line of the then 128-unit default job, committed in 8687fa4
on 2026-12-16; the seconds are information only), and at the end how many
units it simulated and reused, the worker processes and the wall time.

**Resuming.** Each unit's result is a file `runs/<cell>/units/<offset>__<in>-<out>__s<row>.json`
(or `__cap.json`), written to a temporary file in the same folder and then
linked to its name, which never replaces an existing file. It carries its
identity: riage version, kit, library, corner, cell, LOD flag, extraction,
model cards, the netlist's SHA-256 (as `sha256sum` prints it), arc, side
pins, sense, offset (label, stress time, dVth, drive case if any), slew and
loads. A killed run loses no finished unit: `riage run` again with the same options
and `--out` re-prepares the cells (extraction is deterministic), reuses
every unit whose file is whole and of the same identity (printed as
`reused`), and simulates only the rest. A unit file that is truncated or
not JSON, or whose identity differs (another A and so another dVth,
another netlist, `--no-lod`, ...), is an error naming the file and the
first field that differs; it is never reused or overwritten, and riage
stops before simulating anything. So a rerun with changed options on the
same `--out` fails on the first unit whose name it shares (remove the
folder, or use another `--out`); units of cells or stress times the new run
does not ask for are left alone. If a worker fails, `riage run` starts no
new work, lets the running workers finish (their units are kept) and
reports each failure with its cell and units. `tests/resume.rs` kills a
unit worker in the middle of its unit and checks all this.

**Parallel efficiency.** `bash scripts/bench.sh > reports/bench.md`
measures the cost of one point in session against one `ngspice -b` per
point (FET-only models and the full `sky130.lib.spice tt`), the machine's
own scaling (a batch of riage units alone against nproc copies at once,
the ceiling for any pool), and the wall time and efficiency T1 / (N x TN)
of the default job at 1, 2 and nproc workers, with how busy the pool kept
its workers. The figures are in [reports/bench.md](reports/bench.md), as
of its one run: `bash scripts/bench.sh` on 2026-12-16 20:03 UTC, riage
1502808-dirty (the report committed as 8d1e23b), on the default job of
then (3 cells x 4 offsets, continuous cards, C-only
extraction); they were not re-measured on the current flow.
Measured on this 8-core machine: 276 s at 1 worker, 149 s at 2 (92 %),
54 s at 8: an efficiency of 64 % at 8 workers, short of the issue's goal
of 85 % (a row of UNMET.md, which `bench.sh` keeps true). The pool keeps
the 8 workers 93 % busy; the rest of the loss is the machine's: it runs 8
copies of one batch of riage units at once at 78 % of the speed of one
alone (2 copies at 100 %), and 8 copies of a plain awk loop at 74 %. The
1-worker time varied from 179 s to 276 s over three runs (recorded in
commit 8d1e23b, 2026-12-16).

### Measurement

Thresholds, slew derate and units come from the kit's `tt_025C_1v80` header
through one `Thresholds` struct, which drives measurement and also writes
our header:

- delays 50 % → 50 %; transitions 20 → 80 % divided by
  `slew_derate_from_library` (1.0).
- The input is a linear ramp of full swing `slew × derate / (upper −
  lower)`, matching the kit's `driver_model : "ramp"` and its
  `normalized_driver_waveform`. Every point checks that the source's
  measured slew equals the requested one.
- Grids are the kit's own `index_1`/`index_2` per cell and output pin.
- Arcs follow from each cell's function (`src/cells.rs`): one unate arc
  per output, input and sensitising state of the other inputs (see
  [Cells with several states and outputs](#cells-with-several-states-and-outputs)):
  inv_1 A→Y negative_unate; nand2_4 A→Y with B=1 and B→Y with A=1, both
  negative_unate; buf_8 A→X positive_unate.
- Pin capacitance is the charge drawn from the input source on each edge
  divided by VDD, at the grid's middle slew and load: `rise_capacitance`
  while the input rises, `fall_capacitance` while it falls (sky130's
  definitions), `capacitance` their mean. `max_capacitance` is the largest
  load of the grid; `area` is the layout's placement box.
- Each pulse is widened (by count, at most 5 doublings) until the output
  settles within 0.5 % of VDD.

### Stages and stage slews

A stage is the channel-connected group of transistors that drives one node
(`src/extract/stages.rs`, pure functions on the extracted netlist):
transistors that share a drain/source net other than the rails `VPWR` and
`VGND` are one stage (bodies `VPB`/`VNB` play no part). A stage's output is
the one drain/source net of the group that is a cell output or drives a
gate of another stage; none or several is an error naming the cell, the
group's transistors and the candidates. Stages are ordered from the inputs
to the output by their gates. inv_1 is one stage driving `Y`; nand2_4 is
one stage driving `Y`, with its NMOS stack node `a_27_47#` inside it; buf_8
is two: `X6 X8 X20` (PMOS) and `X10 X14 X21` (NMOS) drive the internal node
`a_27_47#`, which drives the 16 transistors of the stage that drives `X`.
nor3_1 is one stage; a2bb2oi_1 two (the A_N NOR `a_109_47#`, then `Y`);
mux2_1 three (the S inverter `a_505_21#`, `a_76_199#`, then `X`); fa_2 four
(`a_80_21#`, `a_1086_47#`, `SUM`, `COUT`). The extracted netlists of the
seven cells are committed in `tests/cases/extract/`, and `tests/stages.rs`
checks that extraction still writes them and finds these stages. `worker.json` lists each cell's stages.

Every point of the session also measures each stage output node's
transition on both input edges, at the same thresholds (20-80 %) and slew
derate as the output transitions, and which way the node moved on the
input's rising edge. ngspice names a net `n` inside the cell instance
`xdut.n`, `#` and all (`xdut.a_27_47#`); a port is the deck's net of the
same name. The output stage's slews equal the output transitions to the
last bit. A stage node that does not rest at a rail before the input moves,
or does not reach the other rail and come back (after the same pulse
widening as the output), is an error naming cell, arc, pin states, slew,
load, offset and the node. Each row's unit file carries them
(`data.stage_slews`: per stage, `node`, `edge_on_input_rise`, and `rise_s`
and `fall_s` per load), and each `<label>.json` per arc (`stage_slews`,
`rise_s`/`fall_s` tables `[slew][load]` in seconds), so the HCI weighting
can read the fresh run's stage slews at every grid point. Measured on buf_8
A→X, fresh, 0.1 ns and 10 fF: `a_27_47#` falls in 42.2 ps and rises in
90.5 ps, `X` rises in 28.2 ps and falls in 23.7 ps (printed by
tests/stages.rs, `stage_slews_in_the_session`; as of commit 7448e64 on
2026-12-16, continuous cards and C-only netlist; not re-measured on the
current flow). Unit files written before riage measured stages lack
`stage_slews`; their identity is
unchanged, so they are still reused, and an arc assembled from any such row
carries no `stage_slews` (never a partial table).

### Cells with several states and outputs

Issue 8 brought `nor3_1` (a three-high PMOS stack, the worst NBTI case),
`a2bb2oi_1` (inputs `A1_N`, `A2_N` that reach `Y` through an internal NOR,
so their arcs are positive_unate), `mux2_1` (non-unate `S->X`) and `fa_2`
(outputs `COUT` and `SUM`, non-unate `SUM` arcs). A new cell is a new
description in `src/cells.rs` (inputs, and each output with its Liberty
function), not a new code path.

- **Arcs.** For every output and every input it depends on, riage finds
  every sensitising state of the other inputs from the function and
  characterises each as its own unate arc (the sense is that state's
  direction of change): nor3_1 3 arcs, a2bb2oi_1 12, mux2_1 6 (S->X: A0=0,
  A1=1 positive_unate, A0=1, A1=0 negative_unate), fa_2 18. Unit files of a
  dependency with several states carry the state (`A-SUM.B=0.CIN=1`).
- **Liberty.** Per output pin, its `function` and `max_capacitance`, then
  per input and sense: with one state, one `timing` group (as before); with
  several, one default group without `when`, every value the **largest**
  over its states (so STA without conditions is safe), then one group per
  state with `when` (`!B&CIN`) and `sdf_cond` (`B == 1'b0 && CIN == 1'b1`,
  the form IHP's sg13g2 library uses). OpenSTA 3.1.0 reads them with no
  warning (`tests/sta/read_cells.tcl` lists every arc set with its `when`
  and `sdf_cond`, compared with `read_cells.ok`). Measured with OpenSTA:
  it does not select `when` groups by tied constants or `set_case_analysis`
  (it disables only the arcs whose sense the constants rule out), so its
  delay is the worst group's, which is the default group's.
- **The other output.** While an arc to one output is measured, every other
  output carries the smallest load of the cell's kit grid (0.5 fF on
  sky130_fd_sc_hd): the kit's index says nothing of it, and the smallest
  index load is a pin with no fanout. The direct decks load it the same way
  (`Cother_<pin>`).
- **Grids per output.** Each output is characterised on the kit's own
  `index_1`/`index_2` of that pin: fa_2's `SUM` tables in the kit end at
  0.2884 pF where `COUT`'s end at 0.2930 pF, and so do riage's, with each
  output's `max_capacitance` the largest load of its own grid. The result
  files carry an output's grid as `output_grids` where it differs from the
  cell's (its first output's); a one-grid cell's files are as before.
- **Static stages.** A stage whose output node never crosses 50 % of the
  supply (the kit's delay threshold) during a point does not switch in the
  arc's state (a2bb2oi_1's A_N stage on the B arcs, mux2_1's S inverter on
  the A0/A1 arcs, fa_2's carry stage on some SUM states). It is recorded as
  static (`"edge_on_input_rise": "static"`, no slews) and gets no HCI
  shift; its PMOS still get BTI. A node that crosses 50 % but does not make
  both full transitions stays an error naming the node. The direct check
  finds static stages with `.meas MAX`/`MIN` by the same rule.
- **Pin capacitance** is measured once per input, on the input's first arc
  (first output, first state), as before.
- **Aged samples.** `riage run --aged-sample FILE` ages only the arcs the
  file names (`<cell> <arc>` lines as in unit file names, `<cell> -` for
  none of the cell's arcs; a cell not named is aged in full); fresh is
  always measured in full. Each sampled result and library says so
  (`"arc_sample": true`, a cell comment naming the arcs; a default group
  there is the worst over the sampled states only), and the derate report
  ranks the arcs measured.
- **Yosys.** ABC maps only single-output cells and warns about others, so
  `yosys_map` passes every multi-output cell to `abc -dont_use`.
  `riage::sta::yosys_map_with` can first turn full-adder logic into the
  library's `fa_2` (`extract_fa` and a techmap, `templates/yosys/fa_map.v`).
  On `templates/yosys/arith.v` (a 4-bit 2:1 mux bank and a 4-bit
  ripple-carry adder) ABC picks `mux2_1` for every mux bit and every adder
  bit is one `fa_2`; each mapped netlist is proved equal to the RTL by a
  Yosys SAT miter on the library's Liberty functions (`tests/yosys_arith.rs`
  also simulates both on all 1024 inputs with the kit's functional models
  in Icarus). ABC never picks `fa_2` itself. A library needs a buffer, an
  inverter and a two-input gate for ABC to map at all, so the test of issue
  8 characterises all seven cells (now eight, with ebufn_4).
  `MapOptions::three_state` maps three-state nets: `proc` + `tribuf` turn
  `x ? a : 'z` into `$tribuf` before `synth -noabc`, and a techmap
  (`templates/yosys/tbuf_map.v`) puts each `$_TBUF_` on the library's
  three-state buffer (the first cell whose output's `three_state` and
  `function` are one input each, e.g. ebufn_4, TE_B driven by `~E`) before
  ABC. `yosys_map_tribus` maps `templates/yosys/tribus.v` (two drivers with
  complementary enables on a 4-bit bus): 8 ebufn_4, proved equal to the RTL
  after `tribuf -formal`, which also proves that no two drivers of a net are
  on at once (`tests/yosys_tribus.rs`, on a library cut at run time from the
  kit's tt Liberty, also simulates all 8192 inputs in Icarus).

**What CI runs** (`tests/cells.rs`, one `riage run` of the eight cells):
the fresh library over the whole grid and every state of every cell (the
kit comparison needs it), and at t = 3.15e8 s (EXAMPLE laws) BTI-only and
drive case on the committed sample `tests/cases/cells/aged_sample.txt`:
inv_1 A->Y; nor3_1 A->Y, C->Y; a2bb2oi_1 A1_N->Y (A2_N=0, B1=0, B2=1) and
B1->Y (A1_N=1, A2_N=0, B2=1); mux2_1 S->X in both states (both senses) and
A0->X (A1=0, S=0); fa_2 A->SUM (B=0, CIN=1); ebufn_4 is not named, so
all three of its arcs are aged (its checks are in `tests/cells/ebufn.rs`).
nand2_4 and buf_8 are not aged there (`tests/spine.rs` ages them). The default job
(`bash scripts/run.sh`) ages every state of every cell. As of issue 8's
full job (`riage run --example-a --stress 1e5,1e7,3.15e8`, recorded in
commit 83205b6 on 2026-12-17, continuous cards and C-only extraction,
before ebufn_4 joined the default job): 7 cells x 4 offsets (fresh, 1e5 s,
1e7 s, 3.15e8 s), 1272 units, 10 min 35 s with 6 workers on this 8-core
machine (60 min of CPU); not re-measured on the current flow.

### Three-state cells

Issue 9 brought `ebufn_4` (`Z = A` while `TE_B` is low, high impedance
while `TE_B` is high), the eighth cell of the mission. Its description in
`src/cells.rs` is one output with a `function` and a Liberty `three_state`
expression (`Z`: `(A)`, `(TE_B)`); the arcs follow from it, as every
cell's do:

- `A->Z` combinational, positive_unate, in the one state where Z is driven
  and follows A (`TE_B=0`);
- `TE_B->Z` `three_state_enable`, negative_unate (Z leaves high impedance
  when TE_B falls), and `TE_B->Z` `three_state_disable`, positive_unate.
  Each carries its data levels: the first state of the data inputs that
  drives 0 (`A=0`) and the first that drives 1 (`A=1`).

Edges and tables follow the Liberty Reference Manual's table of timing
types for combinational arcs (timing group, `timing_type` attribute):
`three_state_enable` is `F->{Z0,Z1}` for negative_unate, so its
`cell_rise`/`rise_transition` are Z to 1 (A high) and its
`cell_fall`/`fall_transition` Z to 0 (A low); `three_state_disable` is
`R->{0Z,1Z}` for positive_unate, its `cell_rise` 0 to Z (`0Z`, A low) and
its `cell_fall` 1 to Z (`1Z`, A high). OpenSTA 3.1.0 reads them so
(`tests/sta/read_ebufn.tcl`: `tristate enable fall/rise fall/fall`,
`tristate disable rise/rise rise/fall`, the same as the kit's library).
Thresholds are the kit header's (delay 50 %, transitions 20-80 %, slew
derate 1).

**The measurement rule** (`src/charact/tristate.rs` in the session,
`src/check/tristate.rs` in the direct check; the constants are in
`src/spec.rs` and pinned by `tests/spec.rs`). The Liberty reference defines
the edges above, not how to load or hold an output that goes to or comes
from high impedance; riage's rule:

- **Enable**: the output carries its load and a pull of 1 Mohm
  (`R_PULL_OHM`) to the rail opposite the level it is enabled to. TE_B
  starts high, so at the DC operating point Z is high impedance at that
  rail; TE_B then falls and Z is driven rail to rail. Delay and transition
  as for any arc. The pull draws at most 1.8 uA against the milliamps of
  the enabled driver. TE_B then rises again (so every internal stage makes
  both transitions, for the stage slews of HCI); Z floats from there and
  is not measured.
- **Disable**: the output is held at the output delay threshold (50 %,
  0.9 V) by an ideal source through 1 ohm (`R_HOLD_OHM_TRISTATE`); TE_B
  starts low (driven) and rises. The delay runs from TE_B at its input
  threshold to the time the current the driver delivers into the held
  output has fallen to 10 % (`DISABLE_CURRENT_FRACTION`) of its driven
  value: the driver no longer holds the output. A held output makes the
  delay independent of the load, as the kit's disable tables are (equal
  to 7 digits along most rows, read from the kit's tt Liberty). The driven
  current before the edge must be at least 10 uA (`DISABLE_I0_MIN_A`; 0.21
  and 0.64 mA measured, as of commit 48d0b7a on 2026-12-17 with the
  continuous cards, the run not named; tests/tristate_direct.rs,
  `disable_rise_and_fall_at_three_slews`, prints this current for each
  point it runs; not re-measured on the current flow), else the point is
  an error. The output makes no transition: the disable arc's
  `rise_transition` and `fall_transition` are Liberty's scalar 0, as in the
  kit. The rule was picked before it was built, with scratch decks that
  are not in the repository and that no test runs: among voltage criteria
  with a pull resistor (all of which measure the pull's R C, where the
  kit's tables do not depend on the load) and supply-current criteria
  (swamped by the TE_B inverter's current), it was the one nearest the
  kit's disable tables (12.8 ps rms at three slews, a figure of those
  decks, recorded with commit 48d0b7a on 2026-12-17; not re-measured). Its
  two numbers (the 50 % hold level, the 10 % current) were not swept or
  fitted further.
- **Output capacitance** (`Z`'s `capacitance`, `rise_capacitance`,
  `fall_capacitance`, in high impedance): TE_B high, no load capacitor, Z
  driven through the 1 ohm by a full-swing ramp up and down (the grid's
  middle slew, as input pin capacitance is measured); the charge over each
  ramp over the supply, in both data states, the larger per edge
  (`capacitance` their mean). A unit of its own (`<offset>__<arc>__outcap`).

**The index of a three-state output counts the pin's own capacitance.**
The kit's Z index (timing `index_2` 5.7039 ... 224.94 fF) is its power
index (0.5 ... 219.74 fF) plus its Z `capacitance` (5.204 fF), and OpenSTA
adds a three-state driver's own pin capacitance to its net's load
(measured with OpenSTA on the kit's library: a net of an ebufn_4 Z and an
inv_1 A is 7.418 fF = 5.204 + 2.214; recorded with commit 48d0b7a on
2026-12-17; the Tcl of that run is not in the repository and no test
repeats it). So riage loads Z with the external part (the kit's index less
the kit's Z capacitance, `flow::external_loads`) and writes each Z table's
`index_2` as those loads plus its own measured Z capacitance, in each
library (fresh and aged alike); `max_capacitance` is the largest index
point. The kit comparison (`check::compare_cell`) compares a three-state
output at the same external load (the kit's table looked up at our index
less our Z capacitance plus the kit's): the load a given net puts on
either library's cell. riage's Z capacitance on the extracted netlist is
larger than the kit's (see [reports/ebufn_4.md](reports/ebufn_4.md)).

**Ageing** treats the three-state arcs like any other: BTI shifts every
PMOS; in the drive case a disable point's stress is its enable arc's
switching at the same slew and load (`Arc::stress_arc`: the disable
point's output is held, so it has no stage slews of its own). The derate
report lists all three arcs (the disable arc with its two delays, whose
fresh values cross zero at large slews: a derate is defined only where
the fresh value is positive); the ranking and the OpenSTA derate file
leave the disable arc out (its delay ends where the driver lets go, not at
a transition a load sees), and an enable arc's two delays both follow its
one active edge (TE_B falling).

The direct check of the drive case (`check::tristate::drive_enable_disable`)
measures the stage slews in its own `ngspice -b` runs of the enable
fixture (TE_B falling then rising, A high then A low; `.meas` on each
stage node, `enable_stage_slews`) by the session's rule (`stage_rule`, a
pure function), turns them into per-device shifts with
`ageing::device_shifts` and runs the enable and disable points with them.
Measured (`tests/cells/ebufn_drive.rs`, ebufn_4 on riage's extraction,
EXAMPLE laws, t = 3.15e8 s; as of the clean-clone CI run at commit
f9a3d83 on 2026-12-17, `HOME=$(mktemp -d) CI=true taskset -c 0,1 bash
.ci/run`, continuous cards and C-only extraction,
[reports/ebufn_4.md](reports/ebufn_4.md); not re-measured on the current
flow): at grid points [3][3] and [5][5] the drive library agrees with it
within 0.2 % (0.12 ps) on all six values, the stage slews within
0.018 % and the largest NMOS and PMOS shifts within 0.010 %;
at the geometric midpoint of [4..5][4..5] within 2.8 % (enable
`rise_transition`, 9.8 ps; the grid's interpolation), gate max(5 %, 2 ps).

### Ageing

dVth = A·t^n on every PMOS `delvto` (more negative, i.e. larger |Vth|):
NBTI acts on PMOS (Kikuta et al., Section II and Fig. 1). A is a
required user input. n defaults to 1/6, the power-law exponent of
`ΔVth = a·t^(1/6) + b` (Kikuta et al., Section IV, Eq. (1), the form Fig. 6
and Table III fit). `--n bti-0.12` selects the silicon odometer's measured
BTI exponent 0.12 (Keane et al., Section IV-A), and any number is
accepted. Recovery and the ring oscillators are later issues.

HCI on top of BTI is a pure law in `src/ageing` (`HciLaw`,
`device_shifts`), used by `riage run` for the drive-case offsets: every transistor that conducts
during its stage's output transition (the NMOS of a falling stage output, the
PMOS of a rising one) gets `dVth_HCI = A_hci·(t·s_stage/s_ref)^n_hci`, with
`s_stage` that stage's own output slew on that edge. Longer transition times
give more hot carriers (Keane et al., Section III-B), and larger load
accelerated HCI with little impact on BTI (Keane et al., Section IV-B,
Fig. 15(b)). `n_hci` defaults to 0.63 (Keane et al., Section IV-A);
`s_ref` defaults to 0.1 ns, a fixed slew inside every slew grid of the
kit's cells (whose grids differ per cell), so that one `A_hci` means the
same on every cell; `A_hci` (one value, or `nmos:X,pmos:Y`) has no default.

**The drive-case point**: issue 6's use condition, the aged value at grid point (slew, load) is
the delay of a cell stressed switching at that same slew and load for time
t. In the session, `Bench::drive_point` sets every device to its base
`delvto`, simulates the point, takes each stage's output slews there
(`Bench::set_stages` keeps the stages with their devices), computes each
device's shift with `ageing::device_shifts` (BTI on PMOS plus HCI weighted
by its own stage's slew: an NMOS by the fall, a PMOS by the rise), sets them
with `Bench::apply_shifts` (each device from its base value; every
transistor must get exactly one shift, else an error naming cell and
device) and simulates the point again. `Bench::fixed_stress_points` is the
second mode: shifts computed once at one (stress slew, stress load) and
applied at every point. The direct check does the same in separate
`ngspice -b` processes (`check::direct::drive_point`): a fresh run measures
each stage node's 20-80 % transitions with `.meas` (`v(xdut.a_27_47#)`,
`#` and all), the same `device_shifts` turns them into shifts, and the aged
deck gives each shifted device's `X` line its own `dvth=<V>` on an NMOS
(`delvto = {dvth+…}`) or PMOS (`{-dvth+…}`) wrapper of its model (a device
with no shift keeps the kit model, so a BTI-only netlist is the uniform
one, byte for byte). Measured (`tests/drive.rs`, EXAMPLE laws: BTI A =
0.002 V/s^(1/6), HCI A = 1e-7 V/s^0.63 both types, s_ref 0.1 ns, t =
3.15e8 s; inv_1 at 20 ps / 2 fF and 1 ns / 150 fF, buf_8 at 20 ps / 5 fF
and 1.5 ns / 1 pF; as of commit 11af5bd on 2026-12-16, continuous cards
and C-only extraction; not re-measured on the current flow): session and
direct agree within 4.2e-7 on every `cell_rise`, `cell_fall`,
`rise_transition` and `fall_transition` (fresh, drive and BTI-only; gate
0.5 %), within 3.2e-7 on every stage slew and within 2.0e-7 on every
device shift (gate `SHIFT_SESSION_DIRECT_REL`
0.32 %, a 0.5 % slew difference through n_hci = 0.63); the session's
BTI-only point equals the uniform BTI offset's to the last bit. The HCI
part (drive minus BTI-only) of `cell_rise` is +0.57 ps on inv_1 at the
small point and +272 ps at the large one (+0.96 ps and +326 ps on buf_8).
An HCI prefactor as large as the BTI one (0.002 V/s^0.63) would give
0.002·(3.15e8)^0.63 = 452 V at s_ref: the cell no longer switches, an
error naming the point.

**Drive-case units in `riage run`.** A drive offset's row
unit calls `Bench::drive_point` at every load of its slew (or, with
`--hci-stress`, computes the shifts once at the stress slew and load and
applies them at every load, as `Bench::fixed_stress_points`); its pin
capacitance unit is measured at the grid's middle point with that point's
drive shifts (or the fixed ones). Every drive point's pulse starts from the
cell's own output-resistance guess (`R_PMOS_OHM_UM` over the output PMOS
width, as the unit cost uses), not the row guess of 10 kohm: buf_8's drive
row at 10 ps took 309 s with 10 kohm (a pulse ten times too long at 1 pF)
and 60 s with 875 ohm (as of commit 3818dd9 on 2026-12-16, continuous
cards and C-only extraction; the run is not recorded). The unit identity
carries the offset's `drive` object: A_bti, n_bti, A_hci per type, n_hci,
s_ref and the mode.

Measured by `tests/hci.rs` (inv_1, nand2_4 and buf_8, t = 1e8 s and
3.15e8 s, EXAMPLE laws; every figure in [reports/hci.md](reports/hci.md)).
The figures below are as of that report's run, `cargo test --release
--test hci -- --nocapture` on 8 cores, committed in ee2c9a1 on 2026-12-16
with the continuous cards and C-only extraction, and were not re-measured
on the current flow; the rows of UNMET.md among them were re-measured at
commit 46676ea ([reports/fidelity.md](reports/fidelity.md), "What else the
re-measurement found").

- fresh and BTI-only `.json` and `.lib` are byte-identical with and without
  `--example-a-hci`; `hci_part` is drive minus BTI-only to the last bit;
  drive >= BTI-only on every `cell_rise` and `cell_fall` point; OpenSTA reads
  every library with no warning and Yosys maps `small.v` with each;
- at two grid points of every arc, the drive and BTI-only libraries agree
  with direct `ngspice -b` runs within 2.44e-4 (gate 0.5 %) and the HCI part
  within max(5 %, 2 ps); the largest |session - direct| of the HCI part,
  4.47e-5 of the delay, is the measurement noise the signature uses;
- at slews, loads and a stress time the tables never saw (geometric
  midpoints, t = 1.8e8 s between the two libraries; BTI-only interpolated
  linearly in t^n_bti, the HCI part in t^n_hci, `check::hci::interp_stress`),
  the drive tables agree with direct drive-case runs within max(5 %, 2 ps)
  on 15 of 16 arc tables; nand2_4 A->Y `rise_transition` is 5.4 % off (the
  fresh table is 4.7 % off at the same point: the grid), a row of UNMET.md;
- HCI signature (the HCI part of `cell_rise`/`cell_fall` grows with slew
  and with load, `check::hci::signature`): every slew step of every arc
  rises; every load step rises on inv_1 and nand2_4 (one within noise); on
  buf_8 5 of 42 `cell_rise` and 3 of 42 `cell_fall` load steps fall, by up
  to 9.34 ps, at the largest input slews, where the first stage's own slew
  shrinks as the load grows: rows of UNMET.md; buf_8's part at the largest
  load exceeds the part at the smallest at every slew on both edges;
- the planted HCI faults (weight ignored, part sign swapped, NMOS and PMOS
  weights swapped) now run on every cell of tests/cells.rs' run (below,
  "Planted faults");
- the drive library's pin capacitances agree with an independent slow-ramp
  run with the same per-device shifts within 0.09 % (gate 0.5 %);
- the fixed-stress library at inv_1's grid point [3][3] equals the
  use-condition library there to the last digit; its `cell_rise` HCI part at
  the largest slew and load is 56.8 ps against 391.3 ps.

**What `delvto` does.** The kit's FET models
(`libs.tech/combined/continuous/models_fet.spice`) are BSIM4 `level = 54`,
`version = 4.5` with `mobmod = 0` in every bin of
`sky130_fd_pr__pfet_01v8_hvt` and `sky130_fd_pr__nfet_01v8`; ngspice runs
them with its BSIM4v5 code (its `show` names the device `BSIM4v5`).
`delvto` is an instance parameter: ngspice adds it to the instance's `vth0`
and moves the flat-band voltage with it (ngspice
`src/spicelib/devices/bsim4v5/b4v5temp.c`, "adding delvto": `vth0 +=
delvto; vfb = vfb + type·delvto`), so `vth0 - vfb - phi` is unchanged. With
mobMod 0 the threshold is also in the mobility (`b4v5ld.c`, "Mobility
calculation": `ueff = u0temp / (1 + (UA + UC·Vbseff)·Eeff + UB·Eeff² +
UD·Vth²/Eeff²)` with `Eeff = (Vgsteff + 2·Vth)/TOXE`). A `delvto` shift of
dVth raises Vth and, at the same gate voltage, lowers Vgsteff by about dVth,
so `Vgsteff + 2·Vth` rises by about dVth; a DC source of dVth in series with
the gate lowers Vgsteff alike but leaves Vth, so that sum falls by about
dVth. Measured (`cargo run --release --example delvto_vs_gate_source`, 50 mV,
all figures in [reports/delvto.md](reports/delvto.md); as of its run
committed in 5267c11 on 2026-12-16, with the continuous cards and C-only
extraction; not re-measured on the current flow): one `pfet_01v8_hvt`
of W = 1 um, L = 0.15 um at |Vgs| = |Vds| = 1.8 V has Vgsteff 0.875 V in both
forms, `Vgsteff + 2·Vth` 2.661 V with `delvto` and 2.561 V with the gate
source (fresh 2.609 V), and loses 8.17 % against 6.74 % of its drain current
(5.38 % against 3.43 % at |Vds| = 50 mV). In a copy of the model with UA,
UB, UC, UD and their binning and temperature terms set to 0, both forms lose
8.70 %: the mobility term is the whole difference, and in this kit's fit the
mobility falls as `Vgsteff + 2·Vth` grows, so a `delvto` shift also lowers
the mobility. On the extracted cells (every arc of inv_1, nand2_4 and buf_8
at the first, middle and last slew and load of the kit's grid), the forms'
(aged - fresh)/fresh differ by at most 2.00 percentage points on buf_8,
2.77 on nand2_4 (2.10 on a `cell_rise`) and 3.71 on inv_1, each at the
largest input slew with the smallest load. Which form moves a value more
depends on the point: there the gate source moves every delay more (inv_1
`cell_rise` +21.87 % against +18.46 %), while at large loads `delvto` moves
the rising output transition more (up to 1.98 points, buf_8 at 5 pF). The
one larger figure in points, 21.9 on nand2_4 A->Y `cell_fall` at 1.5 ns and
0.5 fF, is a fresh delay of -5.5 ps: 1.21 ps apart. Everywhere the forms
stay within max(4 % of the fresh value, 2 ps) of each other.

riage keeps `delvto` for both the session (`alter @m...[delvto]`, base value
minus dVth for PMOS) and the direct check (the model-copy wrappers' `delvto
= {-dvth+…}`), so the check compares like with like: both set the same
instance value (a one-off ngspice comparison on the PMOS above, recorded
with commit 5267c11 on 2026-12-16 and not in the repository or any test:
`alter` in a loaded deck and the wrapper both gave |Id| = 1.228080e-4 A,
all the digits ngspice prints; at cell level, tests/direct.rs,
`direct_agrees_with_the_session`, compares the two forms on inv_1, nand2_4
and buf_8 at one point, fresh and with the PMOS shifted by 50 mV).
`delvto` is the model's own per-instance threshold shift: it moves Vth
and the flat-band voltage together, a per-device value (as HCI needs) is
one instance parameter that `alter` changes in a loaded session, and the
extracted netlist keeps its nodes. A gate source changes the gate drive
instead of the device: the device's Vth, and with it the mobility term
above, stays fresh. The references give threshold shifts only (NBTI: trapped
holes and positively charged interface traps raise |Vth|, Keane et al.,
Section I and Fig. 2(c); HCI: interface and bulk traps degrade "device
characteristics such as the threshold voltage", Keane et al., Section I and
Fig. 2(a));
they state no separate mobility change, so riage shifts the threshold and
takes the mobility the kit's model attaches to it.

## Checks (tests/spine.rs and friends)

**Issue 8 (tests/cells.rs, [reports/cells.md](reports/cells.md)):** LVS
clean for the four cells; OpenSTA reads every library with its `when` and
`sdf_cond` (`read_cells.ok`, `read_cells_sample.ok`); every output's
function and `max_capacitance`; every default group is, value by value, the
largest of its states' groups; fresh default groups vs the kit's group of
the same related pin and sense (median <= 10 %, every state printed);
the aged sample and the drive-case sample vs direct `ngspice -b` runs in the
arc's own state at unseen points (max(5 %, 2 ps)), including mux2_1 S->X in
both senses and fa_2's SUM; the drive library no faster than BTI-only; the
BTI signature on nor3_1; pin capacitances vs an independent run (0.5 %);
a chain through every new cell (inv_1 > nor3_1 > a2bb2oi_1 > mux2_1(S) >
fa_2(A->SUM) > inv_1), OpenSTA vs ngspice within 10 %, fresh and aged; Yosys
maps `small.v` and `arith.v` with every library (mux2_1 and fa_2 used);
every state and default group of fa_2 A->SUM, mux2_1 S->X and A0->X and
a2bb2oi_1 A1_N->Y vs direct runs in the stated state. Since issue 16 the
aged sample names one arc of nand2_4 and of buf_8 too (every cell of the run
is aged), and the run's own outputs are read back (tests/cells/readback.rs):
each result's `hci_part` is its drive minus BTI-only tables to the last bit,
the derate report's grids and ranking figures and the derate Tcl's factors
equal those recomputed from the Liberty files, and OpenSTA times one unate
arc of every cell as riage's own table gives it. The planted faults are in
"Planted faults" below.

**Issue 15 (binned cards and resistive extraction,
[reports/fidelity.md](reports/fidelity.md)):** every mission cell's RC
netlist holds the LVS-clean C-only netlist's transistors (names, models,
parameters, nets) and each net's C-only capacitance within 0.01 %, and
Magic's raw RC netlist, a copy with doubled coupling and a copy with a
moved gate are refused (tests/extract.rs); no device carries `nf=`; the
committed RC netlists are re-extracted within 1e-4 and have the C-only
netlists' stages (tests/stages.rs); the adopted options (card files per
corner, extraction switches, CLI defaults) are pinned (tests/spec.rs); the
kit-median, direct, path and pin-capacitance checks below all run on the
adopted flow. `scripts/fidelity.sh` runs the flow study and the ss/ff
corners (no gate on those). The RC netlists cost more simulation time, so
tests/hci.rs' drive run and tests/spine.rs' run now reuse tests/cells.rs'
unit files of their cells at the offsets they share (riage's own resume,
and only from a run of the same executable: `common::seed_run`), and
simulate only their other stress times. tests/hci.rs' BTI-only run still
simulates everything itself, so its byte-for-byte comparison with the
drive run compares two simulations, one made with HCI options and one
without.

**Issue 9 (tests/cells/ebufn.rs, part of tests/cells.rs' run,
[reports/ebufn_4.md](reports/ebufn_4.md)):** LVS clean for ebufn_4;
OpenSTA lists its pins and its combinational, `tristate enable` and
`tristate disable` arc sets in every library (`tests/sta/read_ebufn.ok`);
Z's function, three_state, capacitance, external loads, index (loads plus
Z's capacitance), `max_capacitance` and the scalar-0 disable transitions;
fresh vs kit per arc class and table at the same external load (median
<= 10 %); the BTI-aged tables of every arc class vs direct `ngspice -b`
runs (`src/check/tristate.rs`, `templates/direct/tristate_*.sp`) at three
unseen points, one in the last interval of both axes (max(5 %, 2 ps));
the drive-case enable and disable tables vs direct drive-case runs at two
grid points and one unseen point, and the unit files' stage slews and
shifts vs the direct ones (`tests/cells/ebufn_drive.rs`); A, TE_B and Z
pin capacitances vs independent runs (0.5 %); the three-state bus of
`templates/yosys/tribus.v` mapped onto ebufn_4 with every library; the derate
report's rows of the three arcs; planted faults, each caught by a value:
enable and disable swapped and three_state polarity inverted (edited
copies of the fresh library), disable measured from the wrong level (a
code patch, `tests/faults/disable_wrong_level.patch`, built into its own
binary by `tests/common/faults.rs` and run as `riage units` on a copy of
the prepared cell). `tests/tristate_direct.rs` runs the direct decks on
the kit's own ebufn_4 netlist. A code fault is a patch file whose first
lines say it is a deliberate test bug; `common::patched_exe` copies the
sources, applies it with `patch --fuzz=0` and builds it in
`target/faults/` (self-tested by `tests/faults_infra.rs`).

Every bound is a constant in `src/spec.rs` (each with a doc comment saying
where it comes from) with one small pure gate function; the tests and the
characterisation itself (source slew, settling) call those functions, and
each gate has unit tests just inside and just past its limit, on each side
(`cargo test --lib spec`). `tests/spec.rs` compares every constant with the
brief's or the issue's value written out literally, the ageing exponents
with the reference documents, and our Liberty header (thresholds, slew
derate, units, operating conditions, nom_* values) with the kit's at all 18
corners the kit ships for sky130_fd_sc_hd, as well as the decks' `.temp`,
supply and model corner. A bound changes only by changing that test. The
60-minute CI bound is enforced by `scripts/test.sh`.

- **LVS:** LVS is clean for every cell.
- **OpenSTA:** it reads every Liberty written with no warning or error, via
  `tests/sta/read_lib.tcl`, and its output must equal `read_lib.ok`.
- **Yosys:** it maps a small combinational design with each library, using
  only that library's cells.
- **Kit tables:** fresh vs the kit's tt tables, per cell, arc and table.
  The median |error| must be ≤ 10 %, and every median and worst value is
  printed.
- **Aged tables vs direct runs:** a separate `ngspice -b` process with the
  offset written into the deck (renamed copies of the kit's FET subcircuits
  with `delvto = {-dvth+…}`) and measured by ngspice's own `.meas`. It runs
  at slews, loads and offsets the tables never saw (interpolated as OpenSTA
  does), and the worst error must be ≤ max(5 %, 2 ps).
- **Pin capacitance:** every written `capacitance`, `rise_capacitance` and
  `fall_capacitance` against a separate `ngspice -b` run with 20 ns ramps,
  measured by `.meas INTEG`, within 0.5 %; `max_capacitance` equals the
  largest load characterised; `area` equals the placement box and the kit's
  LEF `SIZE` ([reports/pincap.md](reports/pincap.md)).
- **Timed path:** OpenSTA's arrival through a chain of six cells, with fresh
  and aged Liberty, must be within 10 % of an ngspice transient of the same
  extracted cells.
- **BTI signature:** at the longest stress time, single-stage cells'
  rising-output delays slow by ≥ 2 % (median) and their falling-output
  delays move by ≤ 1 %.
- **Planted faults:** the pin faults (pin capacitance doubled, rise/fall
  capacitance swapped, the wrong pin's capacitance, `max_capacitance`
  written as the smallest load) are edited copies judged here; the fault
  list of the specification and the rest run on every cell in
  tests/cells/faults.rs ("Planted faults" below).
- **HCI (tests/hci.rs, [reports/hci.md](reports/hci.md)):** drive-case
  tables against direct `ngspice -b` drive-case runs at grid points (0.5 %)
  and at slews, loads and a stress time the tables never saw (max(5 %,
  2 ps)); the HCI part against direct runs (max(5 %, 2 ps)); the HCI
  signature step counts against the measured noise; BTI-only results
  byte-identical with and without A_hci; drive pin capacitances against an
  independent run (0.5 %). The HCI faults run in tests/cells/faults.rs.
- **Derate report (tests/spine.rs, tests/hci.rs, [reports/derate.md](reports/derate.md)):**
  the CSV parses with the `csv` crate; `riage report` rewrites the same
  bytes; the ranking recomputed from the Liberty files gives the same
  figures (within two ten-digit roundings) and order; OpenSTA reads the
  derate file with no warning and applies `-rise`/`-fall` to the input
  edge (`tests/sta/derate_edge.tcl`); on the six-stage chain the per-cell
  file must beat one flat derate against the aged Liberty; the cost of a
  flat derate is measured on the chain (with ngspice) and on an 82-cell
  Yosys-mapped design (`tests/cases/derate/small_mapped.v`); fresh table x
  derate is played back against direct `ngspice -b` runs at unseen points
  (max(5 %, 2 ps)). The report faults (derates inverted, ranking by the
  min, rise and fall swapped in the derate file) run in
  tests/cells/faults.rs against the read-back of tests/cells/readback.rs.
- **nokit:** an unknown kit gives a clear error (`tests/cli.rs`, test `nokit`), as does other bad input
  (`--jobs 0`, `-1`, `x` or no value, an unknown option, an unknown or
  repeated cell, no stress time with `--a`, ...).
- **Resume:** `tests/resume.rs` kills a unit worker of a `riage run` in the
  middle of its unit, runs again on the same folder, and checks that the
  finished units are reused, the rest simulated, and the tables equal an
  uninterrupted run's to the last digit; a truncated unit file and one of
  another A are errors naming the file.

Figures not met are rows of UNMET.md. A test fails if a miss is not listed,
and if a listed row is in fact met. Issue 2's measured figures are in
[reports/spine.md](reports/spine.md) (as of tests/spine.rs on 2026-12-16,
commit 87abe55, the earlier flow); the adopted flow's kit medians and the
UNMET values it re-measured are in [reports/fidelity.md](reports/fidelity.md)
(commit 46676ea, 2026-12-17).

## Planted faults (issue 16)

riage has no switch that writes wrong tables: every planted fault lives in
the tests, as a patch to a copy of the sources or as an edited copy of a
file riage wrote, and `tests/faults_infra.rs` fails if a fault word (a
`Fault` type, `_FAULT_`, `planted_fault`, `--netlist`, the word "fault")
appears in `src/`, `templates/` or the help of any subcommand.

- A **code fault** is `tests/faults/<name>.patch`. Its first lines say it is
  a deliberate test bug, what it breaks and which check must catch it.
  `tests/common/faults.rs` copies the sources to one folder under
  `target/faults/`, applies the patch with `patch --fuzz=0` and builds it
  there (one target folder for every patch, incremental compilation, so
  only what the patch changed is rebuilt). The patched riage then runs
  tests/cells.rs' own `riage run` command on a copy of that run's folder.
- A **data fault** is an edited copy of the fresh Liberty (its provenance
  lines replaced by two lines saying it is a deliberate test bug and which
  check must catch it) or of an extracted netlist (the same, as SPICE
  comments).

The fault list is fixed (tests/cells/faults.rs) and runs on every one of
the eight cells it applies to. Each fault is judged by the same function
that judges the real output (the kit comparison, the aged and drive-case
samples against direct `ngspice -b` runs, the state groups against direct
runs, the default-group check, LVS, OpenSTA against riage's own tables, the
read-back of `hci_part`, of the derate report and of the derate Tcl): a
fault is caught on a cell when one of that cell's items misses its bound
with the fault and meets it without. The specification's own faults (BTI
on NMOS, one transistor's L doubled, rise and fall swapped, the time unit
and the capacitance unit off by 1000, a wrong timing sense) must be caught
on every cell; any other fault not caught on a cell is a row of UNMET.md
(kind `fault <name>`) with its value. A code fault that acts on the
simulation re-simulates a fixed subset: one arc per cell and the slew rows
that hold the points its check reads (rows 1, 2, 4, 5 for BTI; row 5 for
HCI); every other unit of its run is the real run's. The list, how each
fault is planted, the value that catches it on each cell and the time it
costs are in [reports/faults.md](reports/faults.md).

## Limits kept

- One folder per worker process (its working folder and log) and one thread
  per ngspice run; unit results go into the cell's `units/` by atomic link.
- Limits by count, never by time.
- No `-march=native`.
- Test inputs riage writes itself are in `tests/cases/`; none are taken from
  elsewhere yet (`tests/fixtures/`).
