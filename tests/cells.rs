//! Issue 8: four more cells from layout, nor3_1 (a three-high PMOS stack),
//! a2bb2oi_1 (inverted `_N` inputs through an internal NOR), mux2_1
//! (non-unate S->X) and fa_2 (two outputs, non-unate SUM arcs), with every
//! sensitising state: per-state timing groups (`when`, `sdf_cond`) after a
//! default group of the worst values.
//!
//! One `riage run` per test binary (`$CARGO_TARGET_TMPDIR/cells`): inv_1
//! (for an inverter in the library, which ABC needs) and the four cells,
//! fresh over the whole grid and every state, and at t = 3.15e8 s (EXAMPLE
//! laws) BTI-only and drive case (BTI + HCI) on the committed sample of
//! arcs `tests/cases/cells/aged_sample.txt`. Each check prints its
//! figures; a figure not met must be a row of UNMET.md, and a row there
//! must be a real miss.

mod common;
#[path = "cells/ebufn.rs"]
mod ebufn;
#[path = "cells/ebufn_drive.rs"]
mod ebufn_drive;
#[path = "cells/faults.rs"]
mod faults;
#[path = "cells/readback.rs"]
mod readback;

use riage::ageing::{Offset, example_bti, example_hci};
use riage::cells::{self, Arc, Sense};
use riage::check::direct::{self, DirectArc};
use riage::check::{self, pct};
use riage::flow::{self, Corner};
use riage::kit::Kit;
use riage::liberty::{self, Library, Timing, TimingSense};
use riage::libout;
use riage::spec;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

const KIT: &str = "sky130A";
const LIB: &str = "sky130_fd_sc_hd";
const CORNER: &str = "tt_025C_1v80";
/// The cells of the run: the eight of the mission (ABC needs an inverter,
/// a buffer and a two-input gate to map onto a library); ebufn_4's checks
/// (issue 9) are in tests/cells/ebufn.rs.
const CELLS: [&str; 8] = common::MISSION_CELLS;
/// The four cells of issue 8.
const NEW: [&str; 4] = ["nor3_1", "a2bb2oi_1", "mux2_1", "fa_2"];
/// Stress time (s): about ten years.
const T_S: f64 = 3.15e8;
const SAMPLE: &str = "tests/cases/cells/aged_sample.txt";
const TABLES: [&str; 4] = [
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
];

struct Run {
    out: PathBuf,
    kit: Kit,
    corner: Corner,
    fresh: PathBuf,
    bti: PathBuf,
    drive: PathBuf,
    seconds: f64,
}

use common::{exe, jobs};

fn kit() -> Kit {
    Kit::from_env(KIT, LIB).expect("kit sky130A/sky130_fd_sc_hd under $PDK_ROOT")
}

fn kit_lib() -> PathBuf {
    kit().liberty(CORNER).unwrap()
}

fn run() -> &'static Run {
    static R: OnceLock<Result<Run, String>> = OnceLock::new();
    common::once(&R, make_run, "the cells run")
}

/// The run's command with the riage executable `exe` into `out`: the
/// eight cells, EXAMPLE laws, t = 3.15e8 s, the aged sample (the planted
/// code faults of tests/cells/faults.rs run the same command with a
/// patched executable).
fn run_command(exe: &Path, out: &Path) -> Command {
    let sample = Path::new(env!("CARGO_MANIFEST_DIR")).join(SAMPLE);
    let mut c = Command::new(exe);
    c.args(["run", "--kit", KIT, "--lib", LIB, "--corner", CORNER])
        .args(["--cells", &CELLS.join(",")])
        .args(["--example-a", "--example-a-hci", "--stress", "3.15e8"])
        .arg("--aged-sample")
        .arg(&sample)
        .arg("--out")
        .arg(out)
        .args(["--jobs", &jobs().to_string()]);
    c
}

fn make_run() -> Run {
    let out = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("cells");
    let _ = std::fs::remove_dir_all(&out);
    let start = std::time::Instant::now();
    let o = run_command(Path::new(exe()), &out).output().unwrap();
    let seconds = start.elapsed().as_secs_f64();
    assert!(
        o.status.success(),
        "riage run failed:\n{}\n{}",
        String::from_utf8_lossy(&o.stdout),
        String::from_utf8_lossy(&o.stderr)
    );
    let text = String::from_utf8_lossy(&o.stdout);
    println!(
        "{}",
        text.lines()
            .filter(|l| !l.starts_with('['))
            .collect::<Vec<_>>()
            .join("\n")
    );
    // tests/hci.rs and tests/spine.rs reuse this run's units of their
    // cells (fresh, BTI-only and drive case at 3.15e8 s, EXAMPLE laws).
    common::mark_seed(&out);
    let kit = kit();
    let corner = Corner::from_kit(&kit, CORNER).unwrap();
    let [fresh, bti, drive] = readback::run_libs(&out);
    let r = Run {
        fresh,
        bti,
        drive,
        out,
        kit,
        corner,
        seconds,
    };
    for p in [&r.fresh, &r.bti, &r.drive] {
        assert!(p.exists(), "{} was not written", p.display());
    }
    r
}

impl Run {
    fn netlist(&self, short: &str) -> PathBuf {
        self.out
            .join("runs")
            .join(short)
            .join("extract")
            .join(format!("{}.spice", self.kit.cell_name(short)))
    }
    fn workdir(&self, name: &str) -> PathBuf {
        let d = self.out.join("checks").join(name);
        std::fs::create_dir_all(&d).unwrap();
        d
    }
    /// The grid of `output` of cell `short` as the run measured it.
    fn grid(&self, short: &str, output: &str) -> riage::charact::Grid {
        flow::read_result(&self.out.join("runs").join(short).join("fresh.json"))
            .unwrap()
            .grid_of(output)
            .clone()
    }
    fn libs(&self) -> [(&'static str, &Path); 3] {
        [
            ("fresh", &self.fresh),
            ("t3.15e8s", &self.bti),
            ("t3.15e8s-drive", &self.drive),
        ]
    }
}

/// The arcs of the aged sample, as (cell, arc).
fn sample_arcs() -> Vec<(String, Arc)> {
    let s = flow::read_sample(&Path::new(env!("CARGO_MANIFEST_DIR")).join(SAMPLE)).unwrap();
    let mut v = Vec::new();
    for (cell, slugs) in s {
        let arcs = cells::arcs(cells::spec(&cell).unwrap()).unwrap();
        for slug in slugs {
            let k = (0..arcs.len())
                .find(|&k| flow::unit::arc_slug(&arcs, k) == slug)
                .unwrap();
            v.push((cell.clone(), arcs[k].clone()));
        }
    }
    v
}

fn assert_unmet_true(kind: &str, measured: &[(String, f64, bool)]) {
    common::assert_unmet_true(kind, measured, pct);
}

/// Maps `f` over `items` on at most `jobs()` threads (each item's ngspice
/// runs are their own processes); results in the order of `items`.
fn par_map<T: Sync, R: Send>(items: &[T], f: impl Fn(&T) -> R + Sync) -> Vec<R> {
    let next = std::sync::atomic::AtomicUsize::new(0);
    let out: Vec<std::sync::Mutex<Option<R>>> =
        items.iter().map(|_| std::sync::Mutex::new(None)).collect();
    std::thread::scope(|sc| {
        for _ in 0..jobs().min(items.len()).max(1) {
            sc.spawn(|| {
                loop {
                    let i = next.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
                    if i >= items.len() {
                        break;
                    }
                    let r = f(&items[i]);
                    *out[i].lock().unwrap() = Some(r);
                }
            });
        }
    });
    out.into_iter()
        .map(|m| m.into_inner().unwrap().unwrap())
        .collect()
}

// ------------------------------------------------------- Liberty lookups --

/// Which timing group of an arc.
#[derive(Debug, Clone, Copy, PartialEq)]
enum Group {
    /// The arc's own state: its `when` group, or the one group of an arc
    /// with a single sensitising state.
    State,
    /// The default group (no `when`) of the arc's input, output and sense.
    Default,
}

fn liberty_sense(s: Sense) -> TimingSense {
    match s {
        Sense::PositiveUnate => TimingSense::PositiveUnate,
        Sense::NegativeUnate => TimingSense::NegativeUnate,
        Sense::NonUnate => TimingSense::NonUnate,
    }
}

/// The timing group of `arc` in `lib` (cell `full`).
fn timing<'a>(lib: &'a Library, full: &str, arc: &Arc, group: Group) -> &'a Timing {
    let c = lib.cell(full).unwrap_or_else(|| panic!("no cell {full}"));
    let pin = c
        .pin(&arc.output)
        .unwrap_or_else(|| panic!("{full}: no pin {}", arc.output));
    let short = full.rsplit("__").next().unwrap();
    let all = cells::arcs(cells::spec(short).unwrap()).unwrap();
    let k = all.iter().position(|a| a == arc).unwrap();
    let when = match group {
        Group::State if cells::state_dependent(&all, k) => Some(arc.when()),
        _ => None,
    };
    pin.timings
        .iter()
        .find(|t| {
            t.related_pin == arc.input
                && t.timing_sense == Some(liberty_sense(arc.sense))
                && t.when == when
        })
        .unwrap_or_else(|| {
            panic!(
                "{full}: no {group:?} group of {} ({})",
                arc.label(),
                arc.states()
            )
        })
}

/// `table` of timing `t` at (slew s, load F), by OpenSTA's rule, seconds.
fn lookup(lib: &Library, t: &Timing, table: &str, slew: f64, load: f64) -> f64 {
    let u = &lib.header.units;
    let tab = t
        .tables()
        .into_iter()
        .find(|(n, _)| *n == table)
        .unwrap()
        .1
        .unwrap();
    tab.lookup(slew / u.time_s, load / u.cap_f) * u.time_s
}

/// Geometric midpoints between grid points, away from the edges: (slew s,
/// load F) the tables never saw.
fn unseen(g: &riage::charact::Grid) -> [(f64, f64); 2] {
    let (s, l) = (&g.slews, &g.loads);
    [
        ((s[1] * s[2]).sqrt(), (l[2] * l[3]).sqrt()),
        ((s[4] * s[5]).sqrt(), (l[4] * l[5]).sqrt()),
    ]
}

// ---------------------------------------------------------------- checks --

#[test]
fn lvs_is_clean_for_every_new_cell() {
    let r = run();
    for c in NEW {
        let w: serde_json::Value = serde_json::from_str(
            &std::fs::read_to_string(r.out.join("runs").join(c).join("worker.json")).unwrap(),
        )
        .unwrap();
        println!(
            "LVS {c}: {} (property errors: {})",
            w["lvs"]["summary"], w["lvs"]["property_errors"]
        );
        assert_eq!(w["lvs"]["clean"], true, "{c}: {}", w["lvs"]);
        assert!(w["lvs"]["property_errors"].as_array().unwrap().is_empty());
    }
}

/// OpenSTA reads every library with no warning and lists every arc set
/// with its `when` and `sdf_cond` as tests/sta/read_cells.ok (fresh: every
/// state) and read_cells_sample.ok (the aged sample, BTI-only and drive).
#[test]
fn opensta_reads_every_liberty_with_states() {
    let r = run();
    for (label, lib) in r.libs() {
        let ok = if label == "fresh" {
            "read_cells"
        } else {
            "read_cells_sample"
        };
        common::opensta_check_ok("read_cells", ok, &[("RIAGE_LIB", lib)]);
        println!("OpenSTA read {label} ({}) as {ok}.ok", lib.display());
    }
}

/// Every output pin has its own function and `max_capacitance` (the
/// largest load of the grid); fa_2 has both outputs.
#[test]
fn outputs_have_their_function_and_max_capacitance() {
    let r = run();
    let fresh = liberty::read_library(&r.fresh).unwrap();
    let cap = fresh.header.units.cap_f;
    for short in NEW {
        let full = r.kit.cell_name(short);
        let c = fresh.cell(&full).unwrap();
        for o in cells::spec(short).unwrap().outputs {
            // The kit's own index of that pin, read independently.
            let g = flow::kit_output_grid(&r.kit, &r.corner, &full, Some(o.pin)).unwrap();
            assert_eq!(g, r.grid(short, o.pin), "{full} {}: grid", o.pin);
            let p = c.pin(o.pin).unwrap();
            assert_eq!(p.function.as_deref(), Some(o.function), "{full} {}", o.pin);
            let mc = p.max_capacitance.unwrap() * cap;
            println!(
                "{full} {}: function \"{}\", max_capacitance {:.4} pF",
                o.pin,
                o.function,
                mc * 1e12
            );
            assert!(
                spec::written_equal(mc, *g.loads.last().unwrap()),
                "{full} {}",
                o.pin
            );
        }
    }
    let fa = fresh.cell("sky130_fd_sc_hd__fa_2").unwrap();
    assert!(fa.pin("COUT").is_some() && fa.pin("SUM").is_some());
}

/// The default-group check on `lib`: per cell, state-dependent arc and
/// table, the largest |default - largest state| over the grid (s), met
/// when the default group is, value by value, the largest of its states'
/// groups (read back from the written Liberty). Every state must have its
/// group with `when` and `sdf_cond`; an arc with one state has neither.
fn default_group_items(lib: &Library) -> Vec<readback::Item> {
    let mut items = Vec::new();
    let ts = lib.header.units.time_s;
    for short in CELLS {
        let full = format!("sky130_fd_sc_hd__{short}");
        let all = cells::arcs(cells::spec(short).unwrap()).unwrap();
        for (k, a) in all.iter().enumerate() {
            let st = timing(lib, &full, a, Group::State);
            if !cells::state_dependent(&all, k) {
                assert!(st.when.is_none() && st.sdf_cond.is_none());
                continue;
            }
            assert_eq!(st.sdf_cond.as_deref(), Some(a.sdf_cond().as_str()));
            // One item per default group: the arcs of one input, output
            // and sense share it.
            if all[..k]
                .iter()
                .any(|b| b.input == a.input && b.output == a.output && b.sense == a.sense)
            {
                continue;
            }
            let d = timing(lib, &full, a, Group::Default);
            let states: Vec<&Timing> = all
                .iter()
                .filter(|b| b.input == a.input && b.output == a.output && b.sense == a.sense)
                .map(|b| timing(lib, &full, b, Group::State))
                .collect();
            for ((name, dt), i) in d.tables().into_iter().zip(0..) {
                let dt = dt.unwrap();
                let (mut worst, mut equal) = (0.0f64, true);
                for (x, row) in dt.values.iter().enumerate() {
                    for (y, v) in row.iter().enumerate() {
                        let m = states
                            .iter()
                            .map(|s| s.tables()[i].1.unwrap().values[x][y])
                            .fold(f64::NEG_INFINITY, f64::max);
                        worst = worst.max((v - m).abs() * ts);
                        equal &= *v == m;
                    }
                }
                items.push((
                    format!("{full} {} {} default {name}", a.label(), a.sense.liberty()),
                    worst,
                    equal,
                ));
            }
        }
    }
    items
}

/// The default group of a state-dependent arc is, value by value, the
/// largest of its states' groups (read back from the written Liberty), and
/// every state has its group with `when` and `sdf_cond`.
#[test]
fn default_groups_are_the_worst_of_their_states() {
    let r = run();
    let fresh = liberty::read_library(&r.fresh).unwrap();
    let items = default_group_items(&fresh);
    for (k, v, ok) in &items {
        println!(
            "  {k}: largest |default - worst state| {:.3e} s{}",
            v,
            if *ok { "" } else { "  MISSED" }
        );
    }
    println!(
        "{} default tables checked against their states",
        items.len()
    );
    assert!(items.len() > 30 && items.iter().all(|x| x.2));
}

/// The kit check on `lib`: per cell, arc and table of every default group
/// (no `when`), median |ours / kit - 1| against the kit's group of the same
/// related pin and sense, met within `spec::kit_median_ok` (extracted
/// netlists).
fn kit_items(lib: &Path) -> Vec<readback::Item> {
    check::compare_with_kit(lib, &kit_lib())
        .unwrap()
        .into_iter()
        .filter(|e| !e.arc.contains(" when "))
        .map(|e| {
            let ok = spec::kit_median_ok(e.median_abs, spec::Netlist::Extracted);
            (e.key(), e.median_abs, ok)
        })
        .collect()
}

/// Fresh default groups against the kit's group of the same related pin
/// and sense, per cell, arc and table: median |error| <= 10 %; every
/// state's group is printed beside it (no bound). Misses are rows of
/// UNMET.md (kind `cells-kit-median`).
#[test]
fn fresh_tables_agree_with_the_kit() {
    let r = run();
    let errs = check::compare_with_kit(&r.fresh, &kit_lib()).unwrap();
    let mut measured: Vec<readback::Item> = Vec::new();
    println!(
        "Fresh vs kit tt_025C_1v80 (LOD on); `when` groups against the kit's group of the same pin and sense:"
    );
    for e in errs
        .iter()
        .filter(|e| NEW.iter().any(|c| e.cell.ends_with(c)))
    {
        let default = !e.arc.contains(" when ");
        println!(
            "  {:26} {:44} {:16} median |e| {:>7}  signed {:>7}  worst {:>8} at slew {:.4} ns, load {:.4} pF{}",
            e.cell,
            e.arc,
            e.table,
            pct(e.median_abs),
            pct(e.median_signed),
            pct(e.worst),
            e.worst_at.0 * 1e9,
            e.worst_at.1 * 1e12,
            if default { "  (default group)" } else { "" }
        );
    }
    measured.extend(kit_items(&r.fresh).into_iter().filter(|(k, ..)| {
        NEW.iter()
            .any(|c| k.starts_with(&format!("sky130_fd_sc_hd__{c} ")))
    }));
    assert_unmet_true("cells-kit-median", &measured);
}

/// One direct run of a sample arc: cell, arc, slew (s), load (F) and what
/// the run gave.
type DirectRun<T> = (String, Arc, f64, f64, T);

/// Direct `ngspice -b` runs of `jobs` (cell, arc, slew s, load F) at
/// offset `off`, each in the arc's own state, in the checks folder `wd`:
/// the four values in the order of [`TABLES`].
fn arc_points(
    jobs: Vec<(String, Arc, f64, f64)>,
    off: &Offset,
    wd: &str,
) -> Vec<DirectRun<[f64; 4]>> {
    let r = run();
    let wd = r.workdir(wd);
    let points = par_map(&jobs, |(c, a, s, l)| {
        let net = r.netlist(c);
        let da = DirectArc::new(&r.kit, &r.corner, c, &net, a).unwrap();
        direct::arc_point(&da, *s, *l, off, &wd)
            .unwrap_or_else(|e| panic!("{e}"))
            .values()
    });
    jobs.into_iter()
        .zip(points)
        .map(|((c, a, s, l), p)| (c, a, s, l, p))
        .collect()
}

/// Direct BTI-only (t = 3.15e8 s) `ngspice -b` runs of the aged extracted
/// cell for every arc of the aged sample, in the arc's own state, at the
/// two points of [`unseen`]; once per test binary.
fn aged_directs() -> &'static [DirectRun<[f64; 4]>] {
    static D: OnceLock<Vec<DirectRun<[f64; 4]>>> = OnceLock::new();
    D.get_or_init(|| {
        let r = run();
        let jobs: Vec<(String, Arc, f64, f64)> = sample_arcs()
            .into_iter()
            .flat_map(|(c, a)| {
                unseen(&r.grid(&c, &a.output))
                    .into_iter()
                    .map(move |(s, l)| (c.clone(), a.clone(), s, l))
            })
            .collect();
        arc_points(jobs, &Offset::bti(&example_bti(), T_S).unwrap(), "direct")
    })
}

/// The aged-sample check on the BTI-only library `aged`: each sample
/// arc's state group against [`aged_directs`], worst beyond 2 ps per cell,
/// arc (state) and table, with its verdict (max(5 %, 2 ps)). `print`
/// prints every point.
fn aged_direct_items(aged: &Library, print: bool) -> Vec<(String, f64, bool)> {
    let mut worst = common::Worst::default();
    for (c, a, s, l, d) in aged_directs() {
        let full = format!("sky130_fd_sc_hd__{c}");
        let t = timing(aged, &full, a, Group::State);
        for (table, d) in TABLES.iter().zip(d) {
            let v = lookup(aged, t, table, *s, *l);
            let rel = v / d - 1.0;
            if print {
                println!(
                    "  {full:26} {} ({}) {table:16} slew {:.4} ns load {:.4} pF: table {:8.2} ps direct {:8.2} ps error {:>7}",
                    a.label(),
                    a.states(),
                    s * 1e9,
                    l * 1e12,
                    v * 1e12,
                    d * 1e12,
                    pct(rel)
                );
            }
            worst.add(
                format!("{full} {} ({}) {table}", a.label(), a.states()),
                rel,
                v - d,
            );
        }
    }
    worst.items()
}

/// The aged sample (BTI-only, t = 3.15e8 s) against direct `ngspice -b`
/// runs of the aged extracted cell in the arc's own state, at slews and
/// loads the tables never saw: worst <= max(5 %, 2 ps), per arc and table
/// (kind `cells-direct-worst`). Includes mux2_1 S->X in both senses
/// (non-unate), fa_2's second output, SUM, and one arc each of nand2_4 and
/// buf_8.
#[test]
fn aged_sample_agrees_with_direct_runs() {
    let r = run();
    let aged = liberty::read_library(&r.bti).unwrap();
    println!("Aged sample (t3.15e8s) vs direct ngspice -b runs, tolerance max(5 %, 2 ps):");
    let items = aged_direct_items(&aged, true);
    assert_eq!(items.len(), sample_arcs().len() * TABLES.len());
    assert_unmet_true("cells-direct-worst", &common::print_worst(&items));
}

/// Direct drive-case runs (BTI + HCI, EXAMPLE laws) of every aged-sample
/// arc at grid point [5][5] and at the first point of [`unseen`]: a fresh
/// `ngspice -b` run measures each stage's slews, a static stage gets no
/// HCI, the aged run has each device's shift written into the deck; once
/// per test binary.
fn drive_directs() -> &'static [DirectRun<direct::DirectDrive>] {
    static D: OnceLock<Vec<DirectRun<direct::DirectDrive>>> = OnceLock::new();
    D.get_or_init(|| {
        let r = run();
        let wd = r.workdir("drive");
        let jobs: Vec<(String, Arc, f64, f64)> = sample_arcs()
            .into_iter()
            .flat_map(|(c, a)| {
                let g = r.grid(&c, &a.output);
                [(g.slews[5], g.loads[5]), unseen(&g)[0]]
                    .into_iter()
                    .map(move |(s, l)| (c.clone(), a.clone(), s, l))
            })
            .collect();
        let points = par_map(&jobs, |(c, a, s, l)| {
            let net = r.netlist(c);
            let full = r.kit.cell_name(c);
            let text = std::fs::read_to_string(&net).unwrap();
            let spec_c = cells::spec(c).unwrap();
            let stages =
                riage::extract::stages::find_stages(&text, &full, &spec_c.output_pins()).unwrap();
            let da = DirectArc::new(&r.kit, &r.corner, c, &net, a).unwrap();
            direct::drive_point(
                &da,
                &stages,
                *s,
                *l,
                Some(&example_bti()),
                Some(&example_hci()),
                T_S,
                &wd,
            )
            .unwrap_or_else(|e| panic!("{e}"))
        });
        jobs.into_iter()
            .zip(points)
            .map(|((c, a, s, l), p)| (c, a, s, l, p))
            .collect()
    })
}

/// The drive-sample check on the drive-case library `drive`: each sample
/// arc's state group against [`drive_directs`], worst beyond 2 ps per
/// cell, arc (state) and table, with its verdict (max(5 %, 2 ps)).
fn drive_direct_items(drive: &Library, print: bool) -> Vec<(String, f64, bool)> {
    let mut worst = common::Worst::default();
    for (c, a, s, l, d) in drive_directs() {
        let full = format!("sky130_fd_sc_hd__{c}");
        let t = timing(drive, &full, a, Group::State);
        let statics: Vec<&str> = d
            .stage_slews
            .iter()
            .filter(|st| !st.switching)
            .map(|st| st.node.as_str())
            .collect();
        for (table, dv) in TABLES.iter().zip(d.aged.values()) {
            let v = lookup(drive, t, table, *s, *l);
            let rel = v / dv - 1.0;
            if print {
                println!(
                    "  {full:26} {} ({}) {table:16} slew {:.4} ns load {:.4} pF: table {:8.2} ps direct {:8.2} ps error {:>7}; static stages {statics:?}",
                    a.label(),
                    a.states(),
                    s * 1e9,
                    l * 1e12,
                    v * 1e12,
                    dv * 1e12,
                    pct(rel)
                );
            }
            worst.add(
                format!("{full} {} ({}) {table}", a.label(), a.states()),
                rel,
                v - dv,
            );
        }
    }
    worst.items()
}

/// The drive-case sample (BTI + HCI, EXAMPLE laws, each point stressed at
/// its own slew and load) against direct drive-case runs
/// ([`drive_directs`]), at a grid point and at a point the grid never saw:
/// worst <= max(5 %, 2 ps) (kind `cells-hci-direct-worst`). The drive
/// library must also be no faster than the BTI-only one on every delay
/// there.
#[test]
fn drive_sample_agrees_with_direct_drive_runs() {
    let r = run();
    let drive = liberty::read_library(&r.drive).unwrap();
    let bti = liberty::read_library(&r.bti).unwrap();
    println!("Drive-case sample vs direct drive-case runs, tolerance max(5 %, 2 ps):");
    let items = drive_direct_items(&drive, true);
    assert_eq!(items.len(), sample_arcs().len() * TABLES.len());
    for (c, a, s, l, _) in drive_directs() {
        let full = r.kit.cell_name(c);
        let (t, tb) = (
            timing(&drive, &full, a, Group::State),
            timing(&bti, &full, a, Group::State),
        );
        for table in ["cell_rise", "cell_fall"] {
            let (v, b) = (
                lookup(&drive, t, table, *s, *l),
                lookup(&bti, tb, table, *s, *l),
            );
            assert!(
                v >= b,
                "{full} {} {table}: drive {v:e} < BTI-only {b:e}",
                a.label()
            );
        }
    }
    assert_unmet_true("cells-hci-direct-worst", &common::print_worst(&items));
}

/// Direct BTI-only (t = 3.15e8 s) runs of every aged-sample arc at grid
/// point [5][5], the first point of [`drive_directs`]: with those, the HCI
/// part (drive minus BTI-only) there; once per test binary.
fn bti_directs_55() -> &'static [DirectRun<[f64; 4]>] {
    static D: OnceLock<Vec<DirectRun<[f64; 4]>>> = OnceLock::new();
    D.get_or_init(|| {
        let r = run();
        let jobs: Vec<(String, Arc, f64, f64)> = sample_arcs()
            .into_iter()
            .map(|(c, a)| {
                let g = r.grid(&c, &a.output);
                let (s, l) = (g.slews[5], g.loads[5]);
                (c, a, s, l)
            })
            .collect();
        arc_points(jobs, &Offset::bti(&example_bti(), T_S).unwrap(), "hci_part")
    })
}

/// The HCI-part check on the BTI-only library `bti` and the drive-case
/// library `drive`: per aged-sample arc, the HCI part of `cell_rise` and
/// `cell_fall` at grid point [5][5] (drive minus BTI-only) against the
/// direct runs' (direct drive case minus direct BTI-only at that point),
/// worst beyond 2 ps with its verdict (max(5 %, 2 ps)).
fn hci_part_direct_items(bti: &Library, drive: &Library, print: bool) -> Vec<readback::Item> {
    let mut worst = common::Worst::default();
    for ((c, a, s, l, b), (dc, da, ds, dl, d)) in bti_directs_55()
        .iter()
        .zip(drive_directs().iter().step_by(2))
    {
        assert!(
            c == dc && a == da && s == ds && l == dl,
            "{c} {}: points",
            a.label()
        );
        let full = format!("sky130_fd_sc_hd__{c}");
        let (tb, td) = (
            timing(bti, &full, a, Group::State),
            timing(drive, &full, a, Group::State),
        );
        for (k, table) in TABLES.iter().enumerate().take(2) {
            let part = lookup(drive, td, table, *s, *l) - lookup(bti, tb, table, *s, *l);
            let want = d.aged.values()[k] - b[k];
            let rel = part / want - 1.0;
            if print {
                println!(
                    "  {full:26} {} ({}) {table:10} [5][5]: HCI part {:8.3} ps direct {:8.3} ps error {:>7}",
                    a.label(),
                    a.states(),
                    part * 1e12,
                    want * 1e12,
                    pct(rel)
                );
            }
            worst.add(
                format!("{full} {} ({}) {table} HCI part", a.label(), a.states()),
                rel,
                part - want,
            );
        }
    }
    worst.items()
}

/// The HCI part (drive case minus BTI-only, t = 3.15e8 s, EXAMPLE laws) of
/// every aged-sample arc's delays at grid point [5][5] against the direct
/// runs' HCI part there: worst <= max(5 %, 2 ps) (kind `cells-hci-part`).
#[test]
fn hci_part_agrees_with_direct_runs() {
    let r = run();
    let (bti, drive) = (
        liberty::read_library(&r.bti).unwrap(),
        liberty::read_library(&r.drive).unwrap(),
    );
    println!("HCI part of the drive-case sample vs direct runs at [5][5], max(5 %, 2 ps):");
    let items = hci_part_direct_items(&bti, &drive, true);
    assert_eq!(items.len(), sample_arcs().len() * 2);
    assert_unmet_true("cells-hci-part", &common::print_worst(&items));
}

/// The BTI signature on the single-stage nor3_1 (a three-high PMOS stack):
/// rising-output delays slow by >= 2 % (median over the grid), falling
/// ones move by <= 1 %.
#[test]
fn bti_slows_nor3_rising_outputs_only() {
    let r = run();
    let errs = check::compare_libraries(
        &liberty::read_library(&r.bti).unwrap(),
        &liberty::read_library(&r.fresh).unwrap(),
    )
    .unwrap();
    let mut n = 0;
    for e in errs.iter().filter(|e| e.cell.ends_with("nor3_1")) {
        println!(
            "  {} {} {}: aged vs fresh median {}",
            e.cell,
            e.arc,
            e.table,
            pct(e.median_signed)
        );
        match e.table.as_str() {
            "cell_rise" => assert!(spec::bti_rise_ok(e.median_signed), "{e:?}"),
            "cell_fall" => assert!(spec::bti_fall_ok(e.median_signed), "{e:?}"),
            _ => continue,
        }
        n += 1;
    }
    assert_eq!(n, 4, "nor3_1 A->Y and C->Y, both delays");
}

/// The derate report of the run ranks the aged sample's arcs of the new
/// cells, each state its own arc (with its `when`), and OpenSTA reads its
/// derate file.
#[test]
fn derate_report_ranks_the_new_arcs() {
    let r = run();
    let mut rd = csv::Reader::from_path(r.out.join("report/derate.csv")).unwrap();
    let h = rd.headers().unwrap().clone();
    let col = |n: &str| h.iter().position(|x| x == n).unwrap();
    let (cell, pin, when) = (col("cell"), col("related_pin"), col("when"));
    let mut seen = std::collections::BTreeSet::new();
    for row in rd.records() {
        let row = row.unwrap();
        seen.insert((
            row[cell].to_string(),
            row[pin].to_string(),
            row[when].to_string(),
        ));
    }
    for (c, a) in sample_arcs() {
        let key = (r.kit.cell_name(&c), a.input.clone(), a.when());
        assert!(seen.contains(&key), "derate.csv has no row of {key:?}");
    }
    println!("derate.csv: {} distinct (cell, pin, when) arcs", seen.len());
    // OpenSTA reads the report's derate file on the fresh library with no
    // warning (tests/sta/read_derate.ok).
    common::opensta_check(
        "read_derate",
        &[
            ("RIAGE_LIB", &r.fresh),
            ("RIAGE_DERATE", &r.out.join("report/derate.tcl")),
        ],
    );
}

#[test]
fn run_time_is_reported() {
    let r = run();
    println!(
        "riage run ({} cells, fresh in full, aged sample at BTI-only and drive case) took {:.1} s with {} workers",
        CELLS.len(),
        r.seconds,
        jobs()
    );
}

/// Yosys maps the small design and a design with mux and full-adder logic
/// (`templates/yosys/arith.v`) with every library written. ABC picks
/// mux2_1 for every mux bit; it maps no multi-output cell, so the adder
/// bits go onto fa_2 by `extract_fa` and a techmap, one fa_2 per bit. ABC
/// picks no ebufn_4; the three-state bus of `templates/yosys/tribus.v` goes
/// onto ebufn_4 by `tribuf` and a techmap. Each mapped netlist is proved
/// equal to the RTL (SAT miter on the Liberty functions).
#[test]
fn yosys_maps_mux_and_full_adder_logic_with_every_library() {
    let r = run();
    for (label, lib) in r.libs() {
        let wd = r.workdir(&format!("yosys_{label}"));
        let design = wd.join("small.v");
        std::fs::write(&design, riage::sta::SMALL_V).unwrap();
        let small = riage::sta::yosys_map(lib, &design, "small", &wd).unwrap();
        let a = riage::sta::yosys_map_arith(lib, &wd).unwrap();
        println!(
            "Yosys with {label}: small.v {:?}; arith.v {:?} (proved equal: {})",
            small.cells_used, a.cells_used, a.proved_equal
        );
        let n = |c: &str| a.cells_used.get(&r.kit.cell_name(c)).copied().unwrap_or(0);
        assert_eq!(n("fa_2"), riage::sta::ARITH_ADDER_BITS, "{label}");
        assert_eq!(n("mux2_1"), riage::sta::ARITH_MUX_BITS, "{label}");
        assert!(a.proved_equal, "{label}");
        // ABC picks no ebufn_4 itself; a three-state bus goes onto it by
        // `tribuf` and a techmap (issue 9), proved equal to the RTL with no
        // two drivers on at once.
        assert_eq!(small.cells_used.get(&r.kit.cell_name("ebufn_4")), None);
        let t = riage::sta::yosys_map_tribus(lib, &wd).unwrap();
        println!(
            "Yosys with {label}: tribus.v {:?} (three-state cell {:?}, proved equal: {})",
            t.cells_used, t.three_state_cell, t.proved_equal
        );
        let tri = t.cells_used.get(&r.kit.cell_name("ebufn_4")).copied();
        assert_eq!(tri, Some(riage::sta::TRIBUS_THREE_STATE_CELLS), "{label}");
        assert!(t.proved_equal, "{label}");
    }
}

/// Input pin capacitances of the new cells in the fresh library against
/// an independent slow-ramp `ngspice -b` run (`.meas INTEG`) of the same
/// arc the session measured them on (the first arc of each input, other
/// outputs loaded as in the session), within 0.5 % (kind `cells-pincap`).
#[test]
fn pin_caps_agree_with_an_independent_run() {
    let r = run();
    let fresh = liberty::read_library(&r.fresh).unwrap();
    let jobs: Vec<(String, Arc)> = NEW
        .iter()
        .flat_map(|c| {
            let s = cells::spec(c).unwrap();
            let arcs = cells::arcs(s).unwrap();
            s.inputs
                .iter()
                .map(|i| {
                    (
                        c.to_string(),
                        arcs.iter().find(|a| a.input == *i).unwrap().clone(),
                    )
                })
                .collect::<Vec<_>>()
        })
        .collect();
    let wd = r.workdir("pincap");
    let points = par_map(&jobs, |(c, a)| {
        let net = r.netlist(c);
        let da = DirectArc::new(&r.kit, &r.corner, c, &net, a).unwrap();
        let g = r.grid(c, &a.output);
        riage::check::pincap::pin_cap(&da, g.loads[g.loads.len() / 2], &Offset::fresh(), &wd)
            .unwrap_or_else(|e| panic!("{e}"))
    });
    let mut ind = BTreeMap::new();
    for ((c, a), p) in jobs.iter().zip(points) {
        ind.insert((r.kit.cell_name(c), a.input.clone()), p);
    }
    let mut only_new = fresh.clone();
    only_new
        .cells
        .retain(|c| NEW.iter().any(|n| c.name.ends_with(n)));
    let errs = riage::check::pincap::compare_pin_caps(&only_new, &ind).unwrap();
    let mut measured = Vec::new();
    for e in &errs {
        println!(
            "  {:26} {:4} {:17} ours {:7.4} fF independent {:7.4} fF diff {:+.3} %",
            e.cell,
            e.pin,
            e.attr,
            e.ours_f * 1e15,
            e.independent_f * 1e15,
            e.rel() * 100.0
        );
        measured.push((e.key(), e.rel().abs(), spec::pincap_ok(e.rel())));
    }
    assert_eq!(measured.len(), 13 * 3);
    assert_unmet_true("cells-pincap", &measured);
}

/// Slew (ns) and load (pF) of the chain through the new cells.
const CHAIN_SLEW_NS: f64 = 0.1;
const CHAIN_LOAD_PF: f64 = 0.01;

/// The chain through every new cell, side inputs tied at a sensitising
/// state (each in the aged sample): inv_1 > nor3_1(A) > a2bb2oi_1(A1_N) >
/// mux2_1(S, negative_unate) > fa_2(A->SUM) > inv_1.
fn new_chain() -> Vec<direct::ChainStage> {
    use direct::ChainStage;
    vec![
        ChainStage::new("inv_1", "A"),
        ChainStage::at("nor3_1", "A", "Y", &[("B", false), ("C", false)]),
        ChainStage::at(
            "a2bb2oi_1",
            "A1_N",
            "Y",
            &[("A2_N", false), ("B1", false), ("B2", true)],
        ),
        ChainStage::at("mux2_1", "S", "X", &[("A0", true), ("A1", false)]),
        ChainStage::at("fa_2", "A", "SUM", &[("B", false), ("CIN", true)]),
        ChainStage::new("inv_1", "A"),
    ]
}

/// OpenSTA's arrival through the chain of every new cell with the fresh
/// and the aged (BTI-only sample) Liberty against an ngspice transient of
/// the same extracted cells, within 10 % (kind `cells-path`). OpenSTA
/// takes the worst of a pin's groups (it does not select `when` groups by
/// the tied values), riage's own lookup of the stated states' groups is
/// printed beside it.
#[test]
fn timed_path_through_every_new_cell_agrees_with_spice() {
    let r = run();
    let wd = r.workdir("path");
    let stages = new_chain();
    let netlists: BTreeMap<String, PathBuf> = stages
        .iter()
        .map(|s| (s.cell_short.clone(), r.netlist(&s.cell_short)))
        .collect();
    let v = wd.join("chain.v");
    std::fs::write(&v, direct::chain_verilog(&r.kit, &stages, "chain").unwrap()).unwrap();
    let offs = [
        ("fresh", Offset::fresh(), &r.fresh),
        (
            "t3.15e8s",
            Offset::bti(&example_bti(), T_S).unwrap(),
            &r.bti,
        ),
    ];
    let mut measured = Vec::new();
    println!(
        "Chain {CHAIN_SLEW_NS} ns, {CHAIN_LOAD_PF} pF through every new cell: OpenSTA vs ngspice"
    );
    for (label, off, lib) in offs {
        let sp = direct::chain(
            &r.kit,
            &r.corner,
            &stages,
            &netlists,
            CHAIN_SLEW_NS * 1e-9,
            CHAIN_LOAD_PF * 1e-12,
            &off,
            &wd,
        )
        .unwrap_or_else(|e| panic!("{e}"));
        measured.extend(common::path_errors(
            label,
            lib,
            &v,
            &sp,
            CHAIN_SLEW_NS,
            CHAIN_LOAD_PF,
            &wd,
        ));
    }
    assert_unmet_true("cells-path", &measured);
}

/// The arcs whose every state the fresh library's groups are checked on
/// against direct runs in the stated state (and the planted faults of
/// tests/cells/faults.rs use): fa_2 A->SUM (four states, both senses),
/// mux2_1 S->X (both senses) and A0->X (two states), a2bb2oi_1 A1_N->Y
/// (three states): every cell with state-dependent arcs.
fn state_arcs() -> Vec<(String, Arc)> {
    let mut v = Vec::new();
    for (c, i, o) in [
        ("fa_2", "A", "SUM"),
        ("mux2_1", "S", "X"),
        ("mux2_1", "A0", "X"),
        ("a2bb2oi_1", "A1_N", "Y"),
    ] {
        for a in cells::arcs(cells::spec(c).unwrap()).unwrap() {
            if a.input == i && a.output == o {
                v.push((c.to_string(), a));
            }
        }
    }
    v
}

/// Direct fresh runs of every [`state_arcs`] state at the cell's first
/// unseen point, once per test binary; values in the order of [`TABLES`].
fn state_directs() -> &'static [DirectRun<[f64; 4]>] {
    static D: OnceLock<Vec<DirectRun<[f64; 4]>>> = OnceLock::new();
    D.get_or_init(|| {
        let r = run();
        let jobs: Vec<(String, Arc, f64, f64)> = state_arcs()
            .into_iter()
            .map(|(c, a)| {
                let (s, l) = unseen(&r.grid(&c, &a.output))[0];
                (c, a, s, l)
            })
            .collect();
        arc_points(jobs, &Offset::fresh(), "states")
    })
}

/// The state-group check on `lib`: each [`state_arcs`] state's group
/// against the direct run in its state, each default group against the
/// largest of its states' runs; per cell, group and table the worst
/// |error| of the points more than 2 ps off ([`spec::direct_excess`]),
/// met within max(5 %, 2 ps).
fn state_group_items(lib: &Library, print: bool) -> Vec<readback::Item> {
    let d = state_directs();
    let mut worst = common::Worst::default();
    let mut see = |key: String, v: f64, dv: f64| {
        let (rel, abs) = (v / dv - 1.0, v - dv);
        if print {
            println!(
                "  {key:70} table {:8.2} ps direct {:8.2} ps error {:>7}",
                v * 1e12,
                dv * 1e12,
                pct(rel)
            );
        }
        worst.add(key, rel, abs);
    };
    for (c, a, s, l, p) in d {
        let full = format!("sky130_fd_sc_hd__{c}");
        let t = timing(lib, &full, a, Group::State);
        for (i, table) in TABLES.iter().enumerate() {
            see(
                format!("{full} {} when {} {table}", a.label(), a.when()),
                lookup(lib, t, table, *s, *l),
                p[i],
            );
        }
    }
    // Default groups against the worst state.
    let mut defaults: Vec<(&String, &Arc)> = Vec::new();
    for (c, a, ..) in d {
        if !defaults
            .iter()
            .any(|(dc, da)| *dc == c && da.input == a.input && da.sense == a.sense)
        {
            defaults.push((c, a));
        }
    }
    for (c, a) in defaults {
        let full = format!("sky130_fd_sc_hd__{c}");
        let t = timing(lib, &full, a, Group::Default);
        let states: Vec<&DirectRun<[f64; 4]>> = d
            .iter()
            .filter(|x| x.0 == *c && x.1.input == a.input && x.1.sense == a.sense)
            .collect();
        let (s, l) = (states[0].2, states[0].3);
        for (i, table) in TABLES.iter().enumerate() {
            let m = states
                .iter()
                .map(|x| x.4[i])
                .fold(f64::NEG_INFINITY, f64::max);
            see(
                format!("{full} {} {} default {table}", a.label(), a.sense.liberty()),
                lookup(lib, t, table, s, l),
                m,
            );
        }
    }
    worst.items()
}

/// Every state group of fa_2 A->SUM, mux2_1 S->X and A0->X and a2bb2oi_1
/// A1_N->Y in the fresh library agrees with a direct run in its stated
/// state, and every default group with the largest of its states' runs,
/// within max(5 %, 2 ps) (the planted faults on `when` and on the default
/// group are in tests/cells/faults.rs).
#[test]
fn state_groups_agree_with_direct_runs() {
    let r = run();
    let fresh = liberty::read_library(&r.fresh).unwrap();
    println!("Fresh state and default groups vs direct runs in the stated state:");
    let items = state_group_items(&fresh, true);
    let bad: Vec<&readback::Item> = items.iter().filter(|x| !x.2).collect();
    for (k, v, _) in &items {
        println!("  worst beyond 2 ps: {k}: {}", pct(*v));
    }
    assert!(
        !items.is_empty() && bad.is_empty(),
        "the fresh library's groups miss their direct runs: {bad:?}"
    );
}
