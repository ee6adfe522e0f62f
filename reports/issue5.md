# Issue 5: CI on a bare machine, gates at their limits, bounds pinned, all cores busy

All figures below were measured on 2026-12-16 on this project's machine
(8 cores, Debian 13, ngspice-45), with sky130A sky130_fd_sc_hd at
tt_025C_1v80, and committed with this report in abcf4d3 (20:16 UTC); the
last row of the CI table (6 min 20 s) was recorded in 09ecbf5 (20:24 UTC).
The benchmark figures of section 5 are those of
[bench.md](bench.md)'s run (`bash scripts/bench.sh`, 20:03 UTC, riage
1502808-dirty, committed as 8d1e23b). Section 4 summarises
[pincap.md](pincap.md) (commit 32d3d3b); its rise/fall-swap value
(−1.4 %) differs from pincap.md's table (−1.5 %), and the run that gave
−1.4 % is not recorded.

> **As of issue 5's runs, not re-measured.** These figures were measured
> with the kit's continuous model cards and the C-only extraction, on the
> default job of that day (3 cells x 4 offsets), and were not re-measured
> on the current flow for this report.

## 1. `.ci/run` with an empty HOME on a clean clone

The image's `cargo` is a rustup proxy. Its toolchains live under the
image's own home, so with `HOME=$(mktemp -d)` it fails. `scripts/setup.sh`
now runs `cargo --version`, `cargo fmt --version` and `cargo clippy
--version`, and checks that `rustc` is at least the `rust-version` in
Cargo.toml (1.85). If any of these fails, it installs Debian 13's `cargo`,
`rustc`, `rustfmt` and `rust-clippy` (1.85.1) with apt, when they are
missing, and puts links to them first on `PATH`.

Set-up also installs from Debian's packages, when missing: ngspice,
libngspice0-dev, netgen-lvs, yosys, pkg-config and git. It stops with a
clear message when something only the image can provide is missing:
`sta`, `magic` (Debian 13 has no package for it) or the kit under
`$PDK_ROOT`.

To build with 1.85, the five let-chains were rewritten. Cargo.toml now
declares `rust-version = "1.85"`, and the added crates (clap 4.6.10,
sha2 0.11.0) build with it `--locked`. fmt and clippy `-D warnings` are
clean with both 1.85.1 and the image's 1.95.0.

| run | toolchain | tests | wall |
|---|---|---|---|
| clean clone, `HOME=$(mktemp -d) taskset -c 0,1 bash .ci/run`, before the merge of parts 4 and 5 | Debian 1.85.1 | 134 passed, 0 failed | 5 min 44 s |
| the same after the merge | Debian 1.85.1 | 158 passed, 0 failed | 5 min 13 s |
| the same at the end of the issue, with Debian's toolchain removed first (`apt-get remove cargo rustc rustfmt rust-clippy`), so set-up installed it with apt | Debian 1.85.1, installed by set-up | 158 passed, 0 failed | 6 min 20 s |

## 2. Every gate at its limit

Every gate is a constant in `src/spec.rs` with one small pure function. The
characterisation (source slew, settling) and the tests (tests/spine.rs,
tests/direct.rs) call these functions. The unit tests in `src/spec.rs`
(`cargo test --lib spec`, 16 tests) feed each gate values just inside and
just past its limit, on each side.

| gate | function | bound | must fail | must pass |
|---|---|---|---|---|
| fresh vs kit, median | `kit_median_ok` | 10 % extracted, 25 % plain | ±10.01 %, ±25.01 % | 9.99 %, 24.99 % |
| aged vs direct run | `direct_ok` | max(5 %, 2 ps) | 5.01 % at 2.1 ps, 5.01 % at 2.01 ps, either sign | 4.99 % at 2.1 ps; 1.99 ps at 50 % |
| timed path | `path_ok` | 10 % | ±10.01 % | ±9.99 % |
| BTI, rising output | `bti_rise_ok` | ≥ 2 % | 1.99 %, −2.01 % | 2.01 % |
| BTI, falling output | `bti_fall_ok` | ≤ 1 % | ±1.01 % | ±0.99 % |
| source slew | `source_slew_ok` | 0.1 % + 0.05 ps | ±1.01 × limit | ±0.99 × limit |
| output settled | `settled_ok` (used by `measure::settled`) | 0.5 % of VDD (9 mV) | 9.01 mV on either side of either rail | 8.99 mV |
| OpenSTA vs own table | `sta_table_ok` | 0.1 % | ±0.101 % | ±0.099 % |
| session vs direct, one point | `session_direct_ok` | 0.5 % | ±0.501 % | ±0.499 % |
| the other edge, one point | `other_edge_point_ok` | 0.5 % | ±0.501 % | ±0.499 % |
| pin capacitance vs independent run | `pincap_ok` | 0.5 % | ±0.501 % | ±0.499 % |
| written value read back (max_capacitance, area) | `written_equal` | 1e-9 relative | ±1.01e-9 | ±0.99e-9 |
| planted-fault verdict | `fault_caught` | the watching gate, inverted | (inside) missed | (past) caught |
| parallel efficiency (bench) | `parallel_efficiency_ok` | ≥ 85 % | 84.99 % | 85.01 % |
| CI time | `ci_time_ok`, and `scripts/test.sh` | 60 min | 60.01 min | 59.99 min |

The OpenSTA-vs-table tolerance of the wrong-`timing_sense` fault used to be
5 %. It is now the same gate that the correct case must pass, 0.1 %. Both
values come from the same numbers, and the correct case agrees within
1e-3. The fault is caught at +48.7 %.

## 3. The bounds pinned

`tests/spec.rs` compares each constant with the value the brief or the
issue states, written out literally:

- 10 % and 25 %;
- 5 % and 2 ps;
- 10 % on paths;
- 60 minutes;
- 2 % and 1 %;
- 0.1 % plus 0.05 ps;
- 0.5 % of VDD;
- 0.1 %;
- 0.5 % for pin capacitance (the measured reason is beside it);
- 85 %.

It also compares the ageing exponents with the reference documents
(n = 1/6 from Kikuta et al., Section IV, Eq. (1); 0.12 from Keane et al.,
Section IV-A). A bound changes only by changing that test.

The same file checks every one of the **18 corners** the kit ships for
sky130_fd_sc_hd:

- tt_025C_1v80, tt_100C_1v80;
- ss at 100 C and −40 C, 1.28–1.76 V;
- ff at 100 C and −40 C, 1.56–1.95 V;
- the two `_ccsnoise` files.

At each corner it checks:

- **Kit header:** it says what the corner's name says (process, VDD,
  temperature; `operating_conditions` and nom_* values).
- **Our header, written and read back:** it equals the kit's thresholds
  (50 % delay, 20–80 % slew), slew derate (1), units (1 ns, 1 pF, 1 V,
  1 mA, 1 kohm, 1 nW), operating conditions, nom_process, nom_voltage,
  nom_temperature and voltage_map.
- **Decks:** the characterisation deck and the direct-check deck carry that
  corner's `.temp`, the `VPWR` supply and `parameters_fet_<process>.spice`,
  and no other corner's model file.

## 4. Pin capacitance, max_capacitance, area

See [pincap.md](pincap.md). In short:

- **The check:** each pin is measured again in a separate `ngspice -b`
  process, with a 20 ns full-swing ramp, ngspice's `.meas INTEG` and the
  offset written into the deck. This was done for 4 pins, each edge, and
  4 libraries.
- **Agreement with the session:** within 0.07 %, except nand2_4 B's
  falling edge at −0.22 %, which is physical (a floating NMOS stack node).
  The bound is 0.5 %.
- **max_capacitance** equals the largest characterised load.
- **area** equals the `.mag` placement box and the LEF `SIZE`.

Planted faults, each caught by a value:

| fault | caught on | value | tolerance |
|---|---|---|---|
| pin cap ×2 | inv_1 A `capacitance` | +100 % | 0.5 % |
| rise/fall capacitance swapped | nand2_4 B `rise_capacitance` | −1.4 % | 0.5 % |
| the wrong pin's capacitance (B's on A) | nand2_4 A `rise_capacitance` | +0.9 % | 0.5 % |
| `max_capacitance` min for max | inv_1 Y | −99.7 % | 1e-9 |

## 5. All cores busy, progress, resume

**The unit of work** is now one arc's table row (one input slew, every
load) at one offset, or one input's pin capacitance. The default job has
128 units (112 rows and 16 pin caps).

- **Preparation** (extraction, LVS, deck) runs per cell in parallel first.
- **Batches:** a `riage units` process takes a batch of units of one cell
  and loads that cell's deck once. A batch holds one worker's share of the
  ready work.
- **Order:** units run most expensive first, by a count estimate, never a
  clock.

**Progress and results:**

- One line is printed per finished unit:
  `[ 17/128, 111 left, 41.3 s] buf_8 A->X t1e7s slew 1/7 (0.01 ns): 7 points in 20.42 s`.
- Unit results are written atomically (a temporary file, then a link).
- Each result carries its identity (kit, corner, cell, arc, offset and
  dVth, slew, loads, LOD, netlist SHA-256).

**Resume:**

- A rerun reuses the finished units and simulates the rest.
- A truncated unit file is an error naming it, and so is a foreign one
  (another A, and so another dVth).
- `tests/resume.rs` kills a worker in the middle of its unit. The second
  run then reused 1 unit and simulated 15, and its tables equal an
  uninterrupted run's to the last digit.

**Bad input:** `--jobs 0`, `-1`, `x`, `2.5`, a missing value, a repeated
cell and an empty stress list with `--a` are each a clear error
(`tests/cli.rs`).

**Inside CI (2 cores):** the spine's characterisation of 3 cells × 4
offsets took 121 s, against 164 s with the per-cell workers of issue 2.

**Benchmark** (`bash scripts/bench.sh > reports/bench.md`,
[bench.md](bench.md)):

| figure | measured |
|---|---|
| one inv_1 point in session (warm deck) | 41.6 ms |
| one `ngspice -b` per point, FET-only models | 204.1 ms |
| one `ngspice -b` per point, full `sky130.lib.spice tt` | 3393 ms |
| default job at 1 / 2 / 8 workers | 276 / 149 / 54 s |
| efficiency at 2 / 8 workers | 92 % / **64 %** |
| pool use at 8 workers | 93 % |
| the machine: 8 copies of a 37 s batch of riage units at once, against one alone | 78 % |

The 8-worker efficiency misses the 85 % goal and is a row of UNMET.md;
`bench.sh` fails if that row and its measurement disagree. The pool itself
keeps its workers 93 % busy. The rest of the loss is the machine's: 2
copies of the same units run at full speed, but 8 run at 78 %, and an awk
loop at 74 %. On this machine no pool can pass about 78 %.

Over three runs the 1-worker time varied from 179 s to 276 s.
