# Planted faults out of the product (issue 16)

riage no longer carries any means to write wrong tables. Every planted fault
now lives in the tests, as a patch to a copy of the sources or as an edited
copy of a file riage wrote. The fixed fault list runs on every cell of
tests/cells.rs' run that it applies to. Each fault is judged, per cell, by the
same function that judges the real output.

**Figures.** Every figure below was printed by `tests/cells.rs` in the
clean-clone CI run of commit 61259e2 on 2026-12-17 (command and times under
"Time"). A 6-core run of the same commit the same day
(`taskset -c 2-7 cargo test --release --locked --test cells -- --nocapture`)
printed the same fault lines to the last digit.

## What left the product

| was in src/ | what it did | now |
|---|---|---|
| `ageing::Target::NmosFault`, `--offsets ...:nmos-fault` | the BTI shift on NMOS | `Target` is gone: BTI is on every PMOS; patch `bti_on_nmos` |
| `ageing::HciFault` (3 variants), `DriveCase::fault`, the `fault` argument of `charact::Bench::stress_shifts`/`drive_point`, `-FAULT-` labels, the `planted_fault` JSON key | HCI weight ignored, weights swapped, part sign swapped | gone; patches `hci_weight_ignored`, `hci_weights_swapped`, `hci_part_sign` |
| `libout::DefaultRule::BestFault`, `liberty_cell_with` | default group as the best state | gone (the default group is always the largest state); patch `default_min_for_max` |
| `report::ReportFault`, the `fault` argument of `report::build`/`rank`, the `planted_fault` column of derate.csv, key of derate.json and line of derate.md | derate inverted, ranking by min, rise/fall swapped in the Tcl | gone; patches `derate_inverted`, `rank_by_min`, `tcl_rise_fall_swapped` |
| `extract::double_length` | one transistor's L doubled | gone; an edited copy of the extracted netlist (tests) |
| `--netlist` on `worker` and `prep`, `Plan::planted_netlist` | simulate a given netlist instead of the extraction | gone: riage simulates only its own extraction, LVS enforced (no user needs another netlist today; the plain-netlist kit comparison of the mission is a row of UNMET.md) |

`tests/faults_infra.rs` (`the_product_has_no_fault_switch`) fails if
`src/`, `templates/`, `riage --help` or the help of `run`, `worker`,
`report`, `prep` or `units` holds a fault word. The words are `_FAULT_`,
`-FAULT-`, `planted_fault`, `planted_netlist`, `PLANTED`, `NmosFault`,
`HciFault`, `ReportFault`, `BestFault`, `DefaultRule`, `double_length`,
`nmos-fault`, `planted fault`, `--netlist`, and "fault" anywhere outside
"default". Its own cases check that the word search finds each of these and
skips "default".

`tests/cells/readback.rs` (`real_outputs_carry_no_fault_wording`) reads the
real run's derate.csv header, derate.json, derate.md, derate.tcl and every
Liberty header, and fails on any fault word in them.

## How each fault is planted

- **Code fault.** `tests/faults/<name>.patch`. Its first lines say it is a
  deliberate test bug, what it breaks and which check must catch it.
  - `tests/common/faults.rs` copies `Cargo.toml`, `Cargo.lock`, `build.rs`,
    `src/` and `templates/` to `target/faults/tree`. It applies the patch
    with `patch --fuzz=0` and builds `riage` there.
  - All patches share one tree path and one target folder, with
    incremental compilation. The dependencies are built once and each patch
    recompiles only what it changed.
  - The patched riage runs tests/cells.rs' own `riage run` command
    (`run_command`: the eight cells, EXAMPLE laws, t = 3.15e8 s, the aged
    sample) on a copy of the real run's `runs/` folder.
  - In that copy, the units the fault must re-simulate are deleted. The
    patched riage must report exactly that many units simulated, and it
    rewrites results, Liberty and report from all the units.
- **Data fault.** An edited copy of the fresh Liberty or of an extracted
  netlist.
  - A Liberty copy loses riage's provenance comments. In their place are two
    lines (`common::planted_liberty`) saying it is a deliberate test bug,
    what it breaks and which check must catch it.
  - OpenSTA must read it with no warning (`read_lib_quiet.ok`), so that the
    fault is caught by a value, not by the reader.
  - A netlist copy has the same two lines as SPICE comments.

**The re-simulated subset.** A full aged sample per simulating fault does
not fit CI's 60 minutes on 2 cores. So a fault that acts on the simulation
re-simulates one arc per cell, and only the slew rows that hold the points
its check reads. Every other unit of its run is the real run's. The subset
is fixed and committed in tests/cells/faults.rs:

- **BTI faults (`BTI_RESIM`)** re-simulate rows 1, 2, 4 and 5 of:
  - inv_1 A-Y;
  - nand2_4 A-Y;
  - buf_8 A-X;
  - nor3_1 A-Y;
  - a2bb2oi_1 A1_N-Y.A2_N=0.B1=0.B2=1;
  - mux2_1 S-X.A0=0.A1=1;
  - fa_2 A-SUM.B=0.CIN=1;
  - ebufn_4 A-Z.

  The aged-sample check reads the geometric midpoints of rows 1-2 and 4-5.
  That is 32 units.
- **HCI faults (`DRIVE_RESIM`)** re-simulate row 5 of the same arcs. For
  ebufn_4 they re-simulate row 5 of TE_B-Z.enable and of TE_B-Z.disable
  instead. Row 5 holds grid point [5][5], where the drive-case checks read;
  there the stage slews are many times s_ref and HCI is large. That is
  9 units.

A first run re-simulated rows 1 and 2 only for the HCI faults. There, HCI
weight ignored and HCI weights swapped were missed on every cell, because at
small slews a stage's slew is close to s_ref and the weight hardly matters.

To cover every cell with a BTI and a drive-case arc, the aged sample
(`tests/cases/cells/aged_sample.txt`) now names nand2_4 A-Y and buf_8 A-X
too. tests/spine.rs and tests/hci.rs reuse those units.

## The fault list and what catches it

A fault is caught on a cell when one of that cell's items (arc, state and
table) misses its bound with the fault and meets it in the real output. An
item the real output already misses (a row of UNMET.md) cannot catch.
Reported per cell is the catching item with the largest figure (tested on
unequal figures in both orders). `faults::verdict_*` test the verdict
itself:

- an item just past the bound catches;
- one just inside does not;
- a real miss does not;
- a cell with no item panics;
- a faulty check with other items than the real one panics.

Each line in the log prints fault, cell, item, value and bound.

The specification's own faults must be caught on every cell, or the test
fails:

- BTI on NMOS;
- one transistor's L doubled;
- rise and fall swapped;
- the time unit and the capacitance unit off by 1000;
- a wrong timing sense.

Any other fault not caught on a cell would be a row of UNMET.md (kind
`fault <name>`). In this run none is.

### The specification's own faults

| fault | planted as | judged by | cells | value per cell (the catching item) |
|---|---|---|---|---|
| BTI on NMOS instead of PMOS | patch `bti_on_nmos` (`Offset::delvto` and the BTI part of `device_shifts` on NMOS), 32 units | aged sample vs direct `ngspice -b` of the aged cell, max(5 %, 2 ps) (tests/cells.rs, ebufn_4: tests/cells/ebufn.rs) | all 8 | inv_1 A->Y fall_transition 9.1 %; nand2_4 A->Y fall_transition 8.5 %; buf_8 A->X fall_transition 7.4 %; nor3_1 A->Y fall_transition 10.1 %; a2bb2oi_1 A1_N->Y rise_transition 7.6 %; mux2_1 S->X rise_transition 6.8 %; fa_2 A->SUM rise_transition 6.0 %; ebufn_4 A->Z rise_transition 7.1 % |
| one transistor's L doubled | edited copy of each cell's extracted (C-only, LVS) netlist, the first transistor's `l=` doubled | LVS against the kit's netlist (Netgen, `extract::lvs`), which riage enforces on every cell | all 8 | property error on X0 of every cell: `l layout=0.3 reference=0.15` on inv_1, nor3_1, a2bb2oi_1, mux2_1, fa_2, ebufn_4. nand2_4 and buf_8 show `w layout=1.95 reference=2.6` and `w layout=4.55 reference=5.2`: Netgen merges parallel devices, so the finger with the other L no longer merges |
| rise and fall swapped | edited Liberty: `cell_rise` and `cell_fall` exchanged on the first default group of each cell whose two tables differ by more than 10 % (median) | fresh vs the kit's tables, median \|e\| <= 10 % | all 8 | inv_1 A->Y cell_fall 72.9 %; nand2_4 A->Y cell_fall 32.6 %; buf_8 A->X cell_rise 50.7 %; nor3_1 A->Y cell_fall 262.9 %; a2bb2oi_1 A1_N->Y cell_fall 33.8 %; mux2_1 A0->X cell_rise 112.4 %; fa_2 A->COUT cell_rise 81.5 %; ebufn_4 A->Z cell_rise 29.8 % |
| time unit off by 1000 | edited Liberty: `time_unit : "1ps"` | fresh vs kit, median <= 10 % | all 8 | 99.9 % on every cell |
| capacitance unit off by 1000 | edited Liberty: `capacitive_load_unit (1, "ff")` | fresh vs kit, median <= 10 % | all 8 | inv_1 278.6 %; nand2_4 181.2 %; buf_8 330.5 %; nor3_1 162.2 %; a2bb2oi_1 224.3 %; mux2_1 409.0 %; fa_2 241.3 %; ebufn_4 192.2 % |
| wrong timing sense | edited Liberty: the sense of one unate arc per cell flipped (`readback::STA_ARCS`) | OpenSTA's delay of that arc vs riage's own table for the edge the true sense gives (0.1 %, same output edge) | all 8 | inv_1 54.2 %; nand2_4 40.5 %; buf_8 34.7 %; nor3_1 275.2 %; a2bb2oi_1 45.7 %; mux2_1 82.3 %; fa_2 78.3 %; ebufn_4 5.3 % |

L doubled is judged by LVS and not by the kit comparison of a characterised
netlist. With `--netlist` gone, the only way a wrong L reaches riage's tables
is through its own extraction, and LVS stops any cell whose extraction
differs from the kit's netlist. On multi-finger cells (nand2_4, buf_8), one
finger's L changes the cell's drive by far less than the kit bound of 10 %,
so the kit comparison is not the check that would catch it.

### The other faults

| fault | planted as | judged by | cells | value per cell |
|---|---|---|---|---|
| HCI weight ignored | patch `hci_weight_ignored` (every HCI shift at s_ref), 9 units | drive-case sample vs direct drive-case runs: tables and the HCI part (drive - BTI-only) at [5][5], max(5 %, 2 ps); ebufn_4's enable/disable tables | all 8 | HCI part of cell_rise: inv_1 70.4 %, nand2_4 64.9 %, buf_8 78.8 %, nor3_1 74.6 %, a2bb2oi_1 64.7 %, mux2_1 57.3 %, fa_2 60.3 %; ebufn_4 TE_B->Z disable cell_fall 34.9 % |
| HCI weights swapped between NMOS and PMOS | patch `hci_weights_swapped`, 9 units | as above | all 8 | HCI part: inv_1 cell_fall 43.0 %, nand2_4 cell_fall 12.5 %, buf_8 cell_rise 37.8 %, nor3_1 cell_fall 122.2 %, a2bb2oi_1 cell_rise 53.4 %, mux2_1 cell_rise 14.8 %, fa_2 cell_rise 31.5 %; ebufn_4 disable cell_fall 32.2 % |
| HCI part with the wrong sign | patch `hci_part_sign` (`write_hci_part` writes BTI-only - drive), nothing re-simulated | each result's `hci_part` = its drive minus BTI-only tables, to the last bit | all 8 | largest \|difference\|: inv_1 773.8 ps, nand2_4 717.8 ps, buf_8 15479.9 ps, nor3_1 967.4 ps, a2bb2oi_1 863.7 ps, mux2_1 793.9 ps, fa_2 823.5 ps, ebufn_4 827.9 ps |
| default group as the best state (min for max) | patch `default_min_for_max` (`libout::worst` takes the min), nothing re-simulated | every default group = the largest of its states, value by value | a2bb2oi_1, mux2_1, fa_2 (the cells with states) | largest \|default - worst state\|: a2bb2oi_1 A2_N->Y rise_transition 432.3 ps; mux2_1 A1->X cell_fall 61.5 ps; fa_2 B->SUM cell_fall 258.6 ps |
| `when` on the wrong state | edited Liberty: `when`/`sdf_cond` of two states exchanged on a2bb2oi_1 A1_N->Y, mux2_1 A0->X, fa_2 A->SUM | state groups vs direct runs in the stated state, max(5 %, 2 ps) | a2bb2oi_1, mux2_1, fa_2 | a2bb2oi_1 rise_transition 57.4 %; mux2_1 cell_fall 11.3 %; fa_2 cell_fall 45.4 % |
| derate inverted | patch `derate_inverted` (fresh / aged), nothing re-simulated | every derate grid and ranking figure of the report recomputed from the Liberty files (relative 2e-9, `spec::DERATE_READBACK_REL`) | all 8 | inv_1 992.3 %; nand2_4 193.6 %; buf_8 7733.2 %; nor3_1 195.5 %; a2bb2oi_1 47.4 %; mux2_1 43.6 %; fa_2 41.9 %; ebufn_4 (disable cell_fall, near-zero delays) 151456.2 % |
| ranking by min | patch `rank_by_min`, nothing re-simulated | as above (ranking figure = largest cell-delay derate) | all 8 | inv_1 29.5 %; nand2_4 36.6 %; buf_8 88.0 %; nor3_1 52.7 %; a2bb2oi_1 28.2 %; mux2_1 21.8 %; fa_2 15.0 %; ebufn_4 23.3 % |
| rise and fall swapped in the derate Tcl | patch `tcl_rise_fall_swapped`, nothing re-simulated | each cell's `-rise`/`-fall` factor of derate.tcl recomputed from the Liberty by the report's rule (relative 2e-9, `spec::DERATE_READBACK_REL`) | all 8 | inv_1 8.6 %; nand2_4 7.8 %; buf_8 5.0 %; nor3_1 15.1 %; a2bb2oi_1 1.7 %; mux2_1 1.0 %; fa_2 5.6 %; ebufn_4 3.3 % |
| the senses of a non-unate arc exchanged (kept from issue 8) | edited Liberty: positive and negative groups' tables exchanged on mux2_1 S->X and fa_2 A->SUM | state groups vs direct runs | mux2_1, fa_2 | mux2_1 44.7 %; fa_2 242.9 % |

Faults planted elsewhere and kept as they were:

- the pin-capacitance faults of tests/spine.rs (capacitance doubled,
  rise/fall capacitance swapped, the wrong pin's capacitance,
  `max_capacitance` min for max): edited copies, now with the
  deliberate-test-bug header;
- ebufn_4's enable/disable swapped and three_state inverted (edited copies
  with the header);
- ebufn_4's disable measured from the wrong level (patch
  `disable_wrong_level`);
- the RC-netlist faults of tests/extract.rs.

Removed from tests/spine.rs and tests/hci.rs:

- their inv_1-only versions of rise/fall swapped, the time unit, the wrong
  sense, L doubled (through `--netlist`), BTI on NMOS (through
  `nmos-fault`) and the three HCI faults (through worker offsets);
- the report faults (through `ReportFault`).

These are superseded by the runs on every cell above.

## New checks of the real output (all met)

The read-back functions the report faults are judged by are also checks of
the real run. Each passes on it:

- `hci_part_is_drive_minus_bti_only`: 56 items.
- `derate_report_equals_the_liberty`: 175 items.
- `derate_tcl_equals_the_liberty`: 16 items.
- `opensta_times_one_arc_per_cell_as_the_table`: 16 items, after the output
  pin's own rise/fall capacitance (ebufn_4's Z) is added to the load as
  OpenSTA adds it.
- `hci_part_agrees_with_direct_runs` (new kind `cells-hci-part`): the HCI
  part of every sample arc's delays at [5][5] against the direct runs.
  Worst 1.0 %, a2bb2oi_1 A1_N->Y cell_fall, 23.10 ps vs 23.33 ps; gate
  max(5 %, 2 ps).

Adding nand2_4 A-Y to the aged sample exposed one miss, now a row of
UNMET.md: `cells-direct-worst sky130_fd_sc_hd__nand2_4 A->Y (B=1) cell_fall`,
5.2 % at an unseen point. It is the grid's interpolation (issue 17), as in
tests/spine.rs' playback of the same arc.

## Time

**CI on 2 cores with an empty HOME.** `HOME=$(mktemp -d) CI=true taskset -c
0,1 bash .ci/run` on a clean clone of commit 61259e2, on 2026-12-17 (a second
run, of 3580e33, is below). It
installed Debian's Rust 1.85.1, and the time includes set-up, fmt, clippy and
the build.

- Result: green, **329 passed, 0 failed, in 2446 s (40 min 46 s)**, against
  the 60-minute bound.
- Per test binary:
  - tests/cells.rs: 1487 s, of which its `riage run` took 1166 s with 2
    workers;
  - tests/hci.rs: 399 s;
  - tests/spine.rs: 173 s;
  - all others: under 36 s each.
- Issue 15's run (commit 46676ea, 2510 s): tests/cells.rs took 1179 s,
  tests/hci.rs 646 s and tests/spine.rs 248 s. The fault work and the two
  newly aged arcs of nand2_4 and buf_8 added 308 s to tests/cells.rs.
  tests/hci.rs and tests/spine.rs lost their own fault runs and reuse those
  two arcs' units, which saved 322 s.
- Every fault value printed in that run equals, to the last digit, the
  6-core run of the same commit.
- **Second clean-clone run, commit 3580e33** (the same command and set-up
  the same day; it differs from 61259e2 only in the printed read-back bound,
  now taken from `spec::DERATE_READBACK_REL`, in a header line of
  tests/extract.rs' doubled-L copy, and in README and reports). Result:
  green, **329 passed, 0 failed, in 2987 s (49 min 47 s)**.
  - tests/cells.rs: 1827 s (its `riage run` 1342 s);
  - tests/hci.rs: 521 s;
  - tests/spine.rs: 242 s.

  Every test binary ran 20-40 % slower than in the first run, as in issue
  15's second run (49 min 38 s against 41 min 50 s). The fault values
  printed are the same to the last digit; only the bound text of the three
  read-back faults differs (2e-9 where the first run printed a wrong 2e-10).
  The margin to the 60-minute bound on such a day is about 10 minutes.
- **Third clean-clone run, commit e08a3bf** (the same command, 19:27 UTC the
  same day; it differs from 3580e33 only in two test helpers that now share
  code: the OpenSTA read-back uses tests/cells.rs' table lookup, and one
  recursive file lister). Result: green, **329 passed, 0 failed, in 3299 s
  (54 min 59 s)**: tests/cells.rs 2031 s, tests/hci.rs 602 s; the fault values
  again the same to the last digit. Nothing else ran on the machine (load
  average 0.01 after it); the same work took 2446, 2987 and 3299 s in three
  runs that afternoon and evening. On the slowest of them the margin to the
  bound is 5 minutes: the time of CI on 2 cores here varies by a third from
  hour to hour, and the suite is close enough to the bound that a slower
  hour could cross it.
  Patched builds in that run: 139.6 s for the first (disable_wrong_level,
  with its dependencies) and 13.6-46.8 s for each of the others.

**Patched builds in that run** (`common::patched_exe`, -j 2, one at a
time):

| patch | build |
|---|---|
| disable_wrong_level (first: the dependencies too) | 94.8 s |
| bti_on_nmos | 11.7 s |
| default_min_for_max | 13.1 s |
| derate_inverted | 18.7 s |
| hci_part_sign | 28.8 s |
| hci_weight_ignored | 23.5 s |
| hci_weights_swapped | 16.8 s |
| rank_by_min | 12.4 s |
| tcl_rise_fall_swapped | 9.0 s |

That is 229 s of building for nine patches. For comparison, `/usr/bin/time
cargo build --release --bin riage -j 2` on 2 cores took 39 s to rebuild the
riage crate alone after touching src/ageing/mod.rs (run once on 2026-12-17
at b489b14; no test repeats it). The incremental builds in one shared tree
cost a quarter to three quarters of that.

**The fault runs in that run** (2 workers):

- bti_on_nmos: 66.5 s (32 units);
- hci_weight_ignored: 27.6 s (9 units);
- hci_weights_swapped: 29.4 s (9 units);
- each run that re-simulates nothing: 8.4-10.1 s.
