//! `riage run` with HCI (issue 6): drive-case libraries (BTI + HCI) next to
//! the BTI-only ones, on inv_1, nand2_4 and buf_8 (Yosys's ABC refuses a
//! library of fewer than 3 cell functions), two stress times t = 1e8 s and
//! 3.15e8 s (so that a drive-case value can be checked at a stress time no
//! library was written for, 1.8e8 s).
//!
//! The laws are EXAMPLE values (`--example-a --example-a-hci`): BTI A =
//! 0.002 V/s^(1/6), n = 1/6; HCI A = 1e-7 V/s^0.63 for both types, n =
//! 0.63, s_ref = 0.1 ns.
//!
//! Three runs, once per test binary, in `$CARGO_TARGET_TMPDIR/hci`:
//! `bti` (no HCI option), `drive` (the same options plus HCI, use
//! condition) and `fixed` (inv_1 only, t = 3.15e8 s, one fixed stress
//! condition at the grid's middle point). Direct `ngspice -b` drive-case
//! and BTI-only runs at two grid points of every arc give the measurement
//! noise of the HCI part and its reference.

mod common;

use riage::ageing::{N_BTI_DEFAULT, N_HCI_DEFAULT, Offset, example_bti, example_hci};
use riage::cells::Arc;
use riage::check::direct::{self, DirectArc};
use riage::check::hci::{self as hcheck, Axis};
use riage::check::pincap;
use riage::flow::{self, Corner};
use riage::kit::Kit;
use riage::liberty::{self, Library};
use riage::measure::median;
use riage::spec;
use serde_json::Value;
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

const KIT: &str = "sky130A";
const LIB: &str = "sky130_fd_sc_hd";
const CORNER: &str = "tt_025C_1v80";
const CELLS: &str = "inv_1,nand2_4,buf_8";
/// EXAMPLE stress time (s), about ten years: the longest of the run.
const T_S: f64 = 3.15e8;
/// The run's other stress time (s).
const T0_S: f64 = 1e8;
/// A stress time (s) between the two that no library was written for.
const T_UNSEEN_S: f64 = 1.8e8;
/// The stress times of the `bti` and `drive` runs, as `--stress` takes them.
const STRESS: &str = "1e8,3.15e8";
const CELL_LIST: [&str; 3] = ["inv_1", "nand2_4", "buf_8"];
/// Grid points (slew index, load index) of every arc where direct runs
/// measure the HCI part: one near the small corner, one near the large.
const DIRECT_AT: [(usize, usize); 2] = [(1, 2), (5, 6)];
const TABLES: [&str; 4] = [
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
];
/// The fixed-stress run's stress point: grid indices (slew, load) of inv_1.
const FIXED_AT: (usize, usize) = (3, 3);

struct Runs {
    root: PathBuf,
    bti: PathBuf,
    drive: PathBuf,
    fixed: PathBuf,
    seconds: [f64; 3],
}

use common::exe;

fn jobs() -> String {
    common::jobs().to_string()
}

fn kit() -> Kit {
    Kit::from_env(KIT, LIB).expect("kit sky130A/sky130_fd_sc_hd under $PDK_ROOT")
}

fn run(out: &Path, cells: &str, stress: &str, extra: &[&str]) -> f64 {
    let start = std::time::Instant::now();
    let o = Command::new(exe())
        .args(["run", "--cells", cells, "--stress", stress, "--example-a"])
        .args(extra)
        .arg("--jobs")
        .arg(jobs())
        .arg("--out")
        .arg(out)
        .output()
        .unwrap();
    let s = start.elapsed().as_secs_f64();
    let text = format!(
        "{}{}",
        String::from_utf8_lossy(&o.stdout),
        String::from_utf8_lossy(&o.stderr)
    );
    assert!(o.status.success(), "riage run {extra:?} failed:\n{text}");
    let tail: Vec<&str> = text.lines().filter(|l| !l.starts_with('[')).collect();
    println!(
        "riage run {cells} {extra:?} ({s:.1} s):\n{}",
        tail.join("\n")
    );
    s
}

fn runs() -> &'static Runs {
    static R: OnceLock<Result<Runs, String>> = OnceLock::new();
    common::once(&R, make_runs, "the HCI runs")
}

fn make_runs() -> Runs {
    let root = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("hci");
    let _ = std::fs::remove_dir_all(&root);
    std::fs::create_dir_all(&root).unwrap();
    let (bti, drive, fixed) = (root.join("bti"), root.join("drive"), root.join("fixed"));
    let s0 = run(&bti, CELLS, STRESS, &[]);
    // The drive run reuses tests/cells.rs' units of these cells (fresh,
    // BTI-only and drive case at 3.15e8 s, the same EXAMPLE laws) and
    // simulates the 1e8 s offsets; the BTI-only run above simulates all of
    // its own, so bti_only_results_do_not_depend_on_a_hci still compares
    // two simulations, one made with HCI options and one without.
    let cells_run = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("cells");
    common::seed_run(
        &cells_run,
        &drive,
        &CELL_LIST,
        &["fresh", "t3.15e8s", "t3.15e8s-drive"],
    );
    let s1 = run(&drive, CELLS, STRESS, &["--example-a-hci"]);
    // The fixed stress condition: inv_1's grid point FIXED_AT.
    let m = flow::read_result(&drive.join("runs/inv_1/fresh.json")).unwrap();
    let stress = format!(
        "{:e},{:e}",
        m.grid.slews[FIXED_AT.0], m.grid.loads[FIXED_AT.1]
    );
    let s2 = run(
        &fixed,
        "inv_1",
        "3.15e8",
        &["--example-a-hci", "--hci-stress", &stress],
    );
    Runs {
        root,
        bti,
        drive,
        fixed,
        seconds: [s0, s1, s2],
    }
}

fn lib_path(out: &Path, kind: &str) -> PathBuf {
    out.join("lib")
        .join(format!("{LIB}__{CORNER}__riage_{kind}.lib"))
}

use common::{json, table};

/// Value of `table` of arc `input`->output of `cell` at grid point (i, j)
/// in a library, seconds.
fn lib_value(lib: &Library, cell: &str, input: &str, table: &str, i: usize, j: usize) -> f64 {
    common::lib_table(lib, cell, input, table).values[i][j] * lib.header.units.time_s
}

/// The run writes fresh, BTI-only and drive libraries (named by kit,
/// corner, stress time and mechanism), with the mechanism, the laws and the
/// use condition in the header; OpenSTA reads each with no warning and
/// Yosys maps small.v with each.
#[test]
fn the_run_writes_three_libraries_that_opensta_and_yosys_read() {
    let r = runs();
    println!(
        "run times: BTI-only {:.1} s, with HCI (seeded from tests/cells.rs when it ran first) {:.1} s, fixed stress (inv_1) {:.1} s",
        r.seconds[0], r.seconds[1], r.seconds[2]
    );
    let libs = [
        ("fresh", lib_path(&r.drive, "fresh")),
        ("BTI-only 1e8 s", lib_path(&r.drive, "aged_t1e8s")),
        ("BTI-only 3.15e8 s", lib_path(&r.drive, "aged_t3.15e8s")),
        ("drive 1e8 s", lib_path(&r.drive, "aged_drive_t1e8s")),
        ("drive 3.15e8 s", lib_path(&r.drive, "aged_drive_t3.15e8s")),
    ];
    let mut names: Vec<String> = std::fs::read_dir(r.drive.join("lib"))
        .unwrap()
        .map(|e| e.unwrap().file_name().to_string_lossy().into_owned())
        .collect();
    names.sort();
    let mut want: Vec<String> = libs
        .iter()
        .map(|(_, p)| p.file_name().unwrap().to_string_lossy().into_owned())
        .collect();
    want.sort();
    assert_eq!(names, want);
    let head = std::fs::read_to_string(&libs[4].1).unwrap();
    for words in [
        "Ageing mechanism: BTI + HCI (drive case), stress time t = 315000000 s.",
        "A_bti = 0.002 V/s^n (EXAMPLE value, not kit data), n_bti = 0.1666666667",
        "A_hci NMOS = 1e-7 V/s^n, PMOS = 1e-7 V/s^n (EXAMPLE value, not kit data), n_hci = 0.63, s_ref = 1e-10 s.",
        "Use condition: the aged value at grid point (slew, load) is the delay of a cell stressed switching at that same slew and load for time t.",
    ] {
        assert!(head.contains(words), "drive header lacks `{words}`");
    }
    let fixed_head =
        std::fs::read_to_string(lib_path(&r.fixed, "aged_drive_fixed_t3.15e8s")).unwrap();
    assert!(fixed_head.contains(
        "Fixed stress: every aged value is the delay of a cell stressed switching at input slew"
    ));
    let wd = r.root.join("checks");
    std::fs::create_dir_all(&wd).unwrap();
    for (label, lib) in &libs {
        common::opensta_reads_cleanly(lib);
        let rc = riage::sta::read_check(lib, &wd).unwrap();
        assert_eq!(rc.cells.len(), 3, "{label}");
        let ywd = wd.join(format!("yosys_{}", label.replace(' ', "_")));
        std::fs::create_dir_all(&ywd).unwrap();
        let design = ywd.join("small.v");
        std::fs::write(&design, riage::sta::SMALL_V).unwrap();
        let y = riage::sta::yosys_map(lib, &design, "small", &ywd).unwrap();
        assert!(!y.cells_used.is_empty(), "{label}");
        let names: Vec<String> = liberty::read_library(lib)
            .unwrap()
            .cells
            .iter()
            .map(|c| c.name.clone())
            .collect();
        for cell in y.cells_used.keys() {
            assert!(names.contains(cell), "{label}: mapped onto {cell}");
        }
        println!(
            "{label}: OpenSTA read it with no warning; Yosys mapped small.v: {:?}",
            y.cells_used
        );
    }
    // The fixed-stress library too.
    let fl = lib_path(&r.fixed, "aged_drive_fixed_t3.15e8s");
    let rc = riage::sta::read_check(&fl, &wd).unwrap();
    assert_eq!(rc.cells.len(), 1);
}

/// BTI-only results at t are the same bytes whether or not A_hci is given:
/// every `<label>.json` of fresh and t3.15e8s, and their libraries.
#[test]
fn bti_only_results_do_not_depend_on_a_hci() {
    let r = runs();
    for cell in CELL_LIST {
        for label in ["fresh", "t1e8s", "t3.15e8s"] {
            let p = format!("runs/{cell}/{label}.json");
            assert_eq!(
                std::fs::read(r.bti.join(&p)).unwrap(),
                std::fs::read(r.drive.join(&p)).unwrap(),
                "{p}"
            );
        }
    }
    for kind in ["fresh", "aged_t1e8s", "aged_t3.15e8s"] {
        let (a, b) = (lib_path(&r.bti, kind), lib_path(&r.drive, kind));
        assert_eq!(
            std::fs::read(&a).unwrap(),
            std::fs::read(&b).unwrap(),
            "{kind}"
        );
    }
    println!(
        "BTI-only (both stress times) and fresh .json and .lib: byte-identical with and without --example-a-hci"
    );
}

/// Every way the HCI part of one arc breaks its definition, with values:
/// `hci_part` not drive minus BTI-only to the last bit, or (on the delay
/// tables) drive below BTI-only. `arc` names the arc in each line.
fn part_violations(arc: &str, da: &Value, ba: &Value) -> Vec<String> {
    let mut v = Vec::new();
    for t in TABLES {
        let (x, y, h) = (table(&da[t]), table(&ba[t]), table(&da["hci_part"][t]));
        for i in 0..x.len() {
            for j in 0..x[i].len() {
                let d = x[i][j] - y[i][j];
                if h[i][j].to_bits() != d.to_bits() {
                    v.push(format!(
                        "{arc} {t} [{i}][{j}]: hci_part {:.4} ps, drive - BTI-only {:.4} ps",
                        h[i][j] * 1e12,
                        d * 1e12
                    ));
                }
                if t.starts_with("cell_") && d < 0.0 {
                    v.push(format!(
                        "{arc} {t} [{i}][{j}]: drive {:.4} ps < BTI-only {:.4} ps",
                        x[i][j] * 1e12,
                        y[i][j] * 1e12
                    ));
                }
            }
        }
    }
    v
}

fn arc_name(cell: &str, a: &Value) -> String {
    format!(
        "{cell} {}->{}",
        a["input"].as_str().unwrap(),
        a["output"].as_str().unwrap()
    )
}

/// Drive >= BTI-only on cell_rise and cell_fall at every point (both
/// prefactors positive, every device slows), and `hci_part` is drive minus
/// BTI-only on every table to the last bit, at both stress times.
#[test]
fn drive_tables_are_bti_plus_a_positive_hci_part() {
    let r = runs();
    for cell in CELL_LIST {
        for tl in ["t1e8s", "t3.15e8s"] {
            let dp = r.drive.join(format!("runs/{cell}/{tl}-drive.json"));
            let d = json(&dp);
            let b = json(&r.drive.join(format!("runs/{cell}/{tl}.json")));
            let f = json(&r.drive.join(format!("runs/{cell}/fresh.json")));
            assert!(flow::read_result(&dp).is_ok());
            for ((da, ba), fa) in d["arcs"]
                .as_array()
                .unwrap()
                .iter()
                .zip(b["arcs"].as_array().unwrap())
                .zip(f["arcs"].as_array().unwrap())
            {
                let arc = arc_name(cell, da);
                assert_eq!(da["hci_part"]["bti_label"], tl);
                let bad = part_violations(&arc, da, ba);
                assert!(bad.is_empty(), "{}", bad.join("\n"));
                for t in TABLES {
                    let (x, y, h) = (table(&da[t]), table(&ba[t]), table(&da["hci_part"][t]));
                    let n = x.len() * x[0].len();
                    let all = h.iter().flatten().map(|v| v * 1e12);
                    let min_ps = all.clone().fold(f64::INFINITY, f64::min);
                    let max_ps = all.fold(f64::NEG_INFINITY, f64::max);
                    let (a, c) = (x.len() - 1, x[0].len() - 1);
                    println!(
                        "{arc} {tl} {t}: HCI part over {n} points {min_ps:.3} ... {max_ps:.3} ps; \
                         corners (small slew, small load) {:.3} ps, (large, large) {:.3} ps; \
                         BTI-only there {:.3} / {:.3} ps",
                        h[0][0] * 1e12,
                        h[a][c] * 1e12,
                        y[0][0] * 1e12,
                        y[a][c] * 1e12
                    );
                    // Medians over the grid, relative to the fresh value: the
                    // BTI-only shift (BTI-only / fresh - 1) and the HCI part
                    // (HCI part / fresh). A Markdown row for reports/hci.md.
                    let fr = table(&fa[t]);
                    let rel = |m: &Vec<Vec<f64>>, sub: bool| -> Vec<f64> {
                        m.iter()
                            .flatten()
                            .zip(fr.iter().flatten())
                            .map(|(v, f0)| if sub { v / f0 - 1.0 } else { v / f0 })
                            .collect()
                    };
                    println!(
                        "| {arc} | {t} | {tl} | {:+.2} % | {:+.2} % | {:.3} | {:.3} |",
                        100.0 * median(&rel(&y, true)),
                        100.0 * median(&rel(&h, false)),
                        h[0][0] * 1e12,
                        h[a][c] * 1e12
                    );
                }
            }
        }
        // Drive unit files record each point's shifts and stage slews.
        let d = json(&r.drive.join(format!("runs/{cell}/t3.15e8s-drive.json")));
        let slug = format!(
            "{}-{}",
            d["arcs"][0]["input"].as_str().unwrap(),
            d["arcs"][0]["output"].as_str().unwrap()
        );
        let u = json(
            &r.drive
                .join(format!("runs/{cell}/units/t3.15e8s-drive__{slug}__s3.json")),
        );
        let pts = u["drive"].as_array().unwrap();
        assert_eq!(pts.len(), 7);
        for p in pts {
            assert!(p["max_pmos_shift_v"].as_f64().unwrap() > 0.05);
            assert!(p["max_nmos_shift_v"].as_f64().unwrap() > 0.0);
            assert!(!p["stage_slews"].as_array().unwrap().is_empty());
        }
        println!("{cell} {slug} slew 4/7 load 4/7 stressed with {}", pts[3]);
    }
}

/// The arcs of the run with what a direct run needs.
struct ArcInfo {
    short: &'static str,
    arc: Arc,
    /// Index of the arc in the result files.
    k: usize,
    netlist: PathBuf,
    stages: Vec<riage::extract::stages::Stage>,
    slews: Vec<f64>,
    loads: Vec<f64>,
}

fn arc_infos() -> &'static [ArcInfo] {
    static A: OnceLock<Vec<ArcInfo>> = OnceLock::new();
    A.get_or_init(|| {
        let r = runs();
        let kit = kit();
        let mut v = Vec::new();
        for short in CELL_LIST {
            let run_dir = r.drive.join("runs").join(short);
            let w = json(&run_dir.join("worker.json"));
            let netlist = PathBuf::from(w["netlist"].as_str().unwrap());
            let text = std::fs::read_to_string(&netlist).unwrap();
            let spec_c = riage::cells::spec(short).unwrap();
            let stages = riage::extract::stages::find_stages(
                &text,
                &kit.cell_name(short),
                &spec_c.output_pins(),
            )
            .unwrap();
            let m = flow::read_result(&run_dir.join("fresh.json")).unwrap();
            for (k, arc) in riage::cells::arcs(spec_c).unwrap().into_iter().enumerate() {
                v.push(ArcInfo {
                    short,
                    arc,
                    k,
                    netlist: netlist.clone(),
                    stages: stages.clone(),
                    slews: m.grid.slews.clone(),
                    loads: m.grid.loads.clone(),
                });
            }
        }
        v
    })
}

/// Direct `ngspice -b` runs at one grid point of one arc, t = T_S: the
/// drive case (its own stage slews, shifts, aged run) and BTI-only.
struct DirectAt {
    /// Index into [`arc_infos`].
    a: usize,
    i: usize,
    j: usize,
    /// cell_rise, cell_fall, rise_transition, fall_transition (s).
    drive: [f64; 4],
    bti: [f64; 4],
}

impl DirectAt {
    /// The direct HCI part of table `k` (s).
    fn part(&self, k: usize) -> f64 {
        self.drive[k] - self.bti[k]
    }
}

/// Direct runs at every arc's DIRECT_AT points, once per test binary,
/// several at once (each is its own ngspice process).
fn directs() -> &'static [DirectAt] {
    static D: OnceLock<Vec<DirectAt>> = OnceLock::new();
    D.get_or_init(|| {
        let r = runs();
        let infos = arc_infos();
        let kit = kit();
        let corner = Corner::from_kit(&kit, CORNER).unwrap();
        let dd = r.root.join("direct");
        std::fs::create_dir_all(&dd).unwrap();
        let jobs: Vec<(usize, usize, usize)> = (0..infos.len())
            .flat_map(|a| DIRECT_AT.iter().map(move |&(i, j)| (a, i, j)))
            .collect();
        let out: Vec<DirectAt> = std::thread::scope(|sc| {
            let hs: Vec<_> = jobs
                .iter()
                .map(|&(a, i, j)| {
                    let (kit, corner, dd) = (&kit, &corner, &dd);
                    sc.spawn(move || {
                        let x = &infos[a];
                        let da = DirectArc::new(kit, corner, x.short, &x.netlist, &x.arc).unwrap();
                        let (slew, load) = (x.slews[i], x.loads[j]);
                        let law = example_bti();
                        let d = direct::drive_point(
                            &da,
                            &x.stages,
                            slew,
                            load,
                            Some(&law),
                            Some(&example_hci()),
                            T_S,
                            dd,
                        )
                        .unwrap();
                        let off = Offset::bti(&law, T_S).unwrap();
                        let b = direct::arc_point(&da, slew, load, &off, dd).unwrap();
                        DirectAt {
                            a,
                            i,
                            j,
                            drive: d.aged.values(),
                            bti: b.values(),
                        }
                    })
                })
                .collect();
            hs.into_iter().map(|h| h.join().unwrap()).collect()
        });
        out
    })
}

/// The session's value of table `k` (TABLES order) of arc `x` at grid point
/// (i, j) in the result file `label` of run `out` (s).
fn session_value(out: &Path, x: &ArcInfo, label: &str, k: usize, i: usize, j: usize) -> f64 {
    let v = json(&out.join(format!("runs/{}/{label}.json", x.short)));
    table(&v["arcs"][x.k][TABLES[k]])[i][j]
}

/// The measurement noise of the HCI part, relative to the drive-case
/// delay: the largest |session HCI part - direct HCI part| / drive delay
/// over every arc's DIRECT_AT points and both delay tables. Each side is
/// its own simulation and measurement of the same point.
fn noise_rel() -> f64 {
    static N: OnceLock<f64> = OnceLock::new();
    *N.get_or_init(|| {
        let r = runs();
        let infos = arc_infos();
        let mut worst = 0.0f64;
        for d in directs() {
            let x = &infos[d.a];
            for k in 0..2 {
                let dr = session_value(&r.drive, x, "t3.15e8s-drive", k, d.i, d.j);
                let br = session_value(&r.drive, x, "t3.15e8s", k, d.i, d.j);
                worst = worst.max(((dr - br) - d.part(k)).abs() / dr);
            }
        }
        worst
    })
}

/// Every arc's drive-case and BTI-only tables and HCI part at two grid
/// points against direct `ngspice -b` runs (the drive case measuring its
/// own stage slews with `.meas`), t = 3.15e8 s: the tables within the
/// session-vs-direct gate (0.5 %), the HCI part within max(5 %, 2 ps).
/// Prints the measurement noise of the HCI part taken from them.
#[test]
fn drive_library_points_match_direct_runs() {
    let r = runs();
    let infos = arc_infos();
    let kit = kit();
    let drive_lib = liberty::read_library(&lib_path(&r.drive, "aged_drive_t3.15e8s")).unwrap();
    let mut worst = 0.0f64;
    let mut worst_part = 0.0f64;
    for d in directs() {
        let x = &infos[d.a];
        let full = kit.cell_name(x.short);
        for (k, t) in TABLES.iter().enumerate() {
            let lv = lib_value(&drive_lib, &full, &x.arc.input, t, d.i, d.j);
            let sv = session_value(&r.drive, x, "t3.15e8s-drive", k, d.i, d.j);
            let bv = session_value(&r.drive, x, "t3.15e8s", k, d.i, d.j);
            let rel = d.drive[k] / lv - 1.0;
            let rel_b = d.bti[k] / bv - 1.0;
            let part = sv - bv;
            let part_rel = part / d.part(k) - 1.0;
            worst = worst.max(rel.abs()).max(rel_b.abs());
            worst_part = worst_part.max(spec::direct_excess(part_rel, part - d.part(k)));
            println!(
                "{full} {} {t} at [{}][{}] (slew {:.4} ns, load {:.4} fF): drive library {:.4} ps, direct {:.4} ps ({:+.5} %); BTI-only {:+.5} %; HCI part {:.4} ps vs direct {:.4} ps ({:+.4} %, {:+.5} ps)",
                x.arc.label(),
                d.i,
                d.j,
                x.slews[d.i] * 1e9,
                x.loads[d.j] * 1e15,
                lv * 1e12,
                d.drive[k] * 1e12,
                rel * 100.0,
                rel_b * 100.0,
                part * 1e12,
                d.part(k) * 1e12,
                part_rel * 100.0,
                (part - d.part(k)) * 1e12
            );
            assert!(spec::session_direct_ok(rel), "{full} {t}: {rel}");
            assert!(
                spec::session_direct_ok(rel_b),
                "{full} {t} BTI-only: {rel_b}"
            );
            assert!(
                spec::direct_ok(part_rel, part - d.part(k)),
                "{full} {t} HCI part: {part_rel}"
            );
        }
    }
    let n = noise_rel();
    println!(
        "worst |direct/library - 1| at {} grid points: {:.2e}; HCI part worst beyond max(5 %, 2 ps): {:.2e}; HCI part noise |session - direct| / drive delay (cell_rise, cell_fall): {:.2e}",
        directs().len(),
        worst,
        worst_part,
        n
    );
    assert!(spec::session_direct_ok(n), "noise {n}");
}

/// Drive-case tables at slews, loads and a stress time the tables never
/// saw (geometric midpoints between grid points; t = 1.8e8 s between the
/// libraries of 1e8 s and 3.15e8 s), against direct `ngspice -b`
/// drive-case runs that measure their own stage slews there: each library
/// looked up as OpenSTA does, the BTI-only value interpolated in stress time
/// linearly in t^n_bti and the HCI part (drive minus BTI-only) linearly in
/// t^n_hci ([`hcheck::interp_stress`]). Worst error <= max(5 %, 2 ps) per
/// arc and table, else a row of UNMET.md.
#[test]
fn drive_tables_agree_with_direct_runs_at_unseen_points_and_times() {
    let r = runs();
    let kit = kit();
    let corner = Corner::from_kit(&kit, CORNER).unwrap();
    let read = |k: &str| liberty::read_library(&lib_path(&r.drive, k)).unwrap();
    let (fr, b0, b1, d0, d1) = (
        read("fresh"),
        read("aged_t1e8s"),
        read("aged_t3.15e8s"),
        read("aged_drive_t1e8s"),
        read("aged_drive_t3.15e8s"),
    );
    let dd = r.root.join("direct_unseen");
    std::fs::create_dir_all(&dd).unwrap();
    let infos = arc_infos();
    let jobs: Vec<(usize, f64, f64)> = infos
        .iter()
        .enumerate()
        .flat_map(|(a, x)| {
            let (sl, ld) = (&x.slews, &x.loads);
            [
                ((sl[1] * sl[2]).sqrt(), (ld[2] * ld[3]).sqrt()),
                ((sl[4] * sl[5]).sqrt(), (ld[4] * ld[5]).sqrt()),
            ]
            .map(|(s, c)| (a, s, c))
        })
        .collect();
    let results: Vec<([f64; 4], [f64; 4])> = std::thread::scope(|sc| {
        let hs: Vec<_> = jobs
            .iter()
            .map(|&(a, slew, load)| {
                let (kit, corner, dd) = (&kit, &corner, &dd);
                sc.spawn(move || {
                    let x = &infos[a];
                    let da = DirectArc::new(kit, corner, x.short, &x.netlist, &x.arc).unwrap();
                    let d = direct::drive_point(
                        &da,
                        &x.stages,
                        slew,
                        load,
                        Some(&example_bti()),
                        Some(&example_hci()),
                        T_UNSEEN_S,
                        dd,
                    )
                    .unwrap();
                    (d.aged.values(), d.fresh.values())
                })
            })
            .collect();
        hs.into_iter().map(|h| h.join().unwrap()).collect()
    });
    let mut worst = common::Worst::default();
    println!(
        "Drive-case tables at t = {T_UNSEEN_S:e} s (libraries at {T0_S:e} and {T_S:e} s) vs direct ngspice -b runs, tolerance max(5 %, 2 ps):"
    );
    for (&(a, slew, load), (direct, fresh)) in jobs.iter().zip(&results) {
        let x = &infos[a];
        let full = kit.cell_name(x.short);
        for (k, t) in TABLES.iter().enumerate() {
            let at = |lib: &Library| common::lib_lookup(lib, &full, &x.arc.input, t, slew, load);
            let (vb0, vb1) = (at(&b0), at(&b1));
            let (h0, h1) = (at(&d0) - vb0, at(&d1) - vb1);
            let v = hcheck::interp_stress(
                T_UNSEEN_S,
                (T0_S, vb0, h0),
                (T_S, vb1, h1),
                N_BTI_DEFAULT,
                N_HCI_DEFAULT,
            )
            .unwrap();
            let rel = v / direct[k] - 1.0;
            let abs = v - direct[k];
            // The fresh table at the same point against the direct run's own
            // fresh point: the part of the error that is the grid's.
            let fresh_rel = at(&fr) / fresh[k] - 1.0;
            println!(
                "  {full:26} {:5} {t:16} slew {:.4} ns load {:.4} fF: tables {:9.3} ps direct {:9.3} ps ({:+.3} %, {:+.3} ps; fresh table vs direct fresh {:+.3} %); HCI part in the tables {:.3} ps",
                x.arc.label(),
                slew * 1e9,
                load * 1e15,
                v * 1e12,
                direct[k] * 1e12,
                rel * 100.0,
                abs * 1e12,
                fresh_rel * 100.0,
                (v - hcheck::interp_stress(
                    T_UNSEEN_S,
                    (T0_S, vb0, 0.0),
                    (T_S, vb1, 0.0),
                    N_BTI_DEFAULT,
                    N_HCI_DEFAULT
                )
                .unwrap())
                    * 1e12
            );
            worst.add(format!("{full} {} {t}", x.arc.label()), rel, abs);
        }
    }
    let measured = worst.measured();
    common::assert_unmet_true("hci-direct-worst", &measured, riage::check::pct);
}

/// The HCI signature (Keane et al., Section IV-B, Fig. 15(b)): on every
/// arc, the HCI part of cell_rise and cell_fall at
/// t = 3.15e8 s grows with input slew at each load and with load at each
/// slew. Each step is counted; a fall larger than the measured noise of the
/// two values it joins ([`noise_rel`] times each drive-case delay) is a
/// miss, listed in UNMET.md with the largest fall. On buf_8, the part at the
/// largest load exceeds the part at the smallest on both edges at every
/// slew. The transition tables' counts are printed too (no bound: their HCI
/// part is not monotone, see reports/hci.md).
#[test]
fn hci_signature_grows_with_slew_and_load() {
    let r = runs();
    let n = noise_rel();
    println!("noise: {n:.3e} of each drive-case delay");
    let mut measured = Vec::new();
    for cell in CELL_LIST {
        let d = json(&r.drive.join(format!("runs/{cell}/t3.15e8s-drive.json")));
        for da in d["arcs"].as_array().unwrap() {
            let arc = arc_name(cell, da);
            for t in TABLES {
                let (h, x) = (table(&da["hci_part"][t]), table(&da[t]));
                let sig = hcheck::signature(&h, &|i, j| n * x[i][j].abs()).unwrap();
                let (ts, tl) = sig.total();
                let count = |ax: Axis| sig.within_noise.iter().filter(|s| s.axis == ax).count();
                let fall = |ax: Axis| sig.falling.iter().filter(|s| s.axis == ax).count();
                let worst = sig.worst().map_or(0.0, |w| w.delta);
                println!(
                    "{arc} {t}: slew steps rising {}/{ts} (within noise {}, falling {}), load steps rising {}/{tl} (within noise {}, falling {}); largest fall {:.4} ps{}",
                    sig.rising.0,
                    count(Axis::Slew),
                    fall(Axis::Slew),
                    sig.rising.1,
                    count(Axis::Load),
                    fall(Axis::Load),
                    worst * 1e12,
                    sig.worst().map_or(String::new(), |w| format!(
                        " ({:?} step from [{}][{}], noise {:.4} ps)",
                        w.axis,
                        w.i,
                        w.j,
                        w.noise * 1e12
                    ))
                );
                if t.starts_with("cell_") {
                    measured.push((format!("{arc} {t}"), worst, sig.falling.is_empty()));
                }
            }
            if cell == "buf_8" {
                for t in ["cell_rise", "cell_fall"] {
                    let (h, x) = (table(&da["hci_part"][t]), table(&da[t]));
                    let c = h[0].len() - 1;
                    for i in 0..h.len() {
                        let noise = n * (x[i][0].abs() + x[i][c].abs());
                        println!(
                            "{arc} {t} at slew [{i}]: HCI part at the largest load {:.3} ps, at the smallest {:.3} ps",
                            h[i][c] * 1e12,
                            h[i][0] * 1e12
                        );
                        assert!(
                            spec::hci_load_growth_ok(h[i][c], h[i][0], noise),
                            "{arc} {t} [{i}]: {} vs {}",
                            h[i][c],
                            h[i][0]
                        );
                    }
                }
            }
        }
    }
    common::assert_unmet_true("hci-signature", &measured, |v| {
        format!("{:.2} ps", v * 1e12)
    });
}

/// The input pin capacitances of the drive-case library (measured in the
/// session at the grid's middle point with that point's drive-case shifts)
/// against an independent slow-ramp `ngspice -b` run with the same
/// per-device shifts, which the direct run computes from its own stage
/// slews at that point: every `capacitance`, `rise_capacitance` and
/// `fall_capacitance` within the pin-capacitance gate (0.5 %).
#[test]
fn drive_pin_capacitance_matches_an_independent_run() {
    let r = runs();
    let kit = kit();
    let corner = Corner::from_kit(&kit, CORNER).unwrap();
    let lib = liberty::read_library(&lib_path(&r.drive, "aged_drive_t3.15e8s")).unwrap();
    let dd = r.root.join("direct_pincap");
    std::fs::create_dir_all(&dd).unwrap();
    let infos = arc_infos();
    let got: Vec<((String, String), pincap::PinCapPoint)> = std::thread::scope(|sc| {
        let hs: Vec<_> = infos
            .iter()
            .map(|x| {
                let (kit, corner, dd) = (&kit, &corner, &dd);
                sc.spawn(move || {
                    let da = DirectArc::new(kit, corner, x.short, &x.netlist, &x.arc).unwrap();
                    let (s, c) = (x.slews[x.slews.len() / 2], x.loads[x.loads.len() / 2]);
                    let (_, st) = direct::stage_point(&da, &x.stages, s, c, dd).unwrap();
                    let shifts = riage::ageing::device_shifts(
                        Some(&example_bti()),
                        Some(&example_hci()),
                        T_S,
                        &st,
                    )
                    .unwrap();
                    let p = pincap::pin_cap_shifted(&da, c, "t3.15e8s-drive", &shifts, dd).unwrap();
                    ((kit.cell_name(x.short), x.arc.input.clone()), p)
                })
            })
            .collect();
        hs.into_iter().map(|h| h.join().unwrap()).collect()
    });
    let ind: BTreeMap<(String, String), pincap::PinCapPoint> = got.into_iter().collect();
    let errs = pincap::compare_pin_caps(&lib, &ind).unwrap();
    assert_eq!(errs.len(), 3 * infos.len());
    for e in &errs {
        println!(
            "drive t3.15e8s {}: written {:.5} fF, independent {:.5} fF ({:+.4} %)",
            e.key(),
            e.ours_f * 1e15,
            e.independent_f * 1e15,
            e.rel() * 100.0
        );
        assert!(spec::pincap_ok(e.rel()), "{}: {}", e.key(), e.rel());
    }
}

/// Fixed stress at inv_1's grid point FIXED_AT: its library's value there
/// equals the use-condition library's to the last digit; at the largest
/// slew and load (stressed at a smaller slew and load) its HCI part is
/// smaller.
#[test]
fn fixed_stress_equals_the_use_condition_at_its_point() {
    let r = runs();
    let full = kit().cell_name("inv_1");
    let ul = liberty::read_library(&lib_path(&r.drive, "aged_drive_t3.15e8s")).unwrap();
    let fl = liberty::read_library(&lib_path(&r.fixed, "aged_drive_fixed_t3.15e8s")).unwrap();
    let (i, j) = FIXED_AT;
    for t in TABLES {
        let (u, f) = (
            lib_value(&ul, &full, "A", t, i, j),
            lib_value(&fl, &full, "A", t, i, j),
        );
        println!(
            "inv_1 {t} at [{i}][{j}]: use condition {:.6} ps, fixed {:.6} ps",
            u * 1e12,
            f * 1e12
        );
        assert_eq!(u.to_bits(), f.to_bits(), "{t}");
    }
    let u = json(&r.drive.join("runs/inv_1/t3.15e8s-drive.json"));
    let f = json(&r.fixed.join("runs/inv_1/t3.15e8s-drive-fixed.json"));
    for t in ["cell_rise", "cell_fall"] {
        let (hu, hf) = (
            table(&u["arcs"][0]["hci_part"][t]),
            table(&f["arcs"][0]["hci_part"][t]),
        );
        let (a, b) = (hu.len() - 1, hu[0].len() - 1);
        println!(
            "inv_1 {t} HCI part at the largest slew and load: use condition {:.3} ps, fixed at [{i}][{j}] {:.3} ps",
            hu[a][b] * 1e12,
            hf[a][b] * 1e12
        );
        assert!(
            hf[a][b] < hu[a][b],
            "{t}: fixed {} vs use condition {}",
            hf[a][b],
            hu[a][b]
        );
        assert_eq!(
            hf[i][j].to_bits(),
            hu[i][j].to_bits(),
            "{t} HCI part at the stress point"
        );
    }
}

/// The derate report of the drive run (issue 7): one CSV row per arc x
/// table x stress time x mechanism (4 x 4 x 2 x 3), the ranking by the drive
/// case at the longest stress time, and every `hci_part` derate's max equal
/// to the largest 1 + hci_part / fresh of the run's own results, to the
/// last bit.
#[test]
fn derate_report_of_the_drive_run() {
    use riage::report::{self, Mechanism};
    let r = runs();
    let rep = report::build(&r.drive).unwrap();
    assert_eq!(rep.derates.len(), 4 * 4 * 2 * 3);
    let mut rd = csv::Reader::from_path(r.drive.join("report/derate.csv")).unwrap();
    assert_eq!(rd.records().count(), rep.derates.len());
    assert!(
        rep.ranking
            .iter()
            .all(|x| x.mechanism == Mechanism::Drive && x.stress_s == T_S)
    );
    for d in rep
        .derates
        .iter()
        .filter(|d| d.mechanism == Mechanism::HciPart)
    {
        let short = d.arc.cell.rsplit("__").next().unwrap();
        let tl = riage::ageing::stress_label(d.stress_s);
        let dj = json(&r.drive.join(format!("runs/{short}/{tl}-drive.json")));
        let fj = json(&r.drive.join(format!("runs/{short}/fresh.json")));
        let a = dj["arcs"]
            .as_array()
            .unwrap()
            .iter()
            .position(|a| a["input"] == d.arc.related_pin.as_str())
            .unwrap();
        let (h, f) = (
            table(&dj["arcs"][a]["hci_part"][d.table]),
            table(&fj["arcs"][a][d.table]),
        );
        let want = h
            .iter()
            .flatten()
            .zip(f.iter().flatten())
            .filter(|(_, f)| **f > 0.0)
            .map(|(h, f)| 1.0 + h / f)
            .fold(f64::NEG_INFINITY, f64::max);
        assert_eq!(
            d.stats.max.to_bits(),
            want.to_bits(),
            "{} {} {tl}",
            d.arc.label(),
            d.table
        );
    }
    for x in &rep.ranking {
        println!(
            "rank {}: {} drive {} max derate {:.4} at {:.4} ns, {:.4} pF, median {:.4}",
            x.rank,
            x.arc.label(),
            x.figure_table,
            x.figure,
            x.figure_at.0 * 1e9,
            x.figure_at.1 * 1e12,
            x.median
        );
    }
}

/// The cost of one flat derate with HCI (issue 7): the six-stage chain and
/// the Yosys-mapped small design timed with OpenSTA at t = 3.15e8 s with
/// (a) the drive-case Liberty, (b) fresh + the drive report's per-cell
/// derate file, (c) fresh + one flat derate (median and worst rules). On
/// each chain path the per-cell file must beat the flat median, else a row
/// of UNMET.md.
#[test]
fn flat_derate_cost_with_hci() {
    use riage::check::direct::{chain_verilog, sample_chain};
    let r = runs();
    let wd = r.root.join("derate");
    std::fs::create_dir_all(&wd).unwrap();
    let v = wd.join("chain.v");
    std::fs::write(&v, chain_verilog(&kit(), &sample_chain(), "chain").unwrap()).unwrap();
    let ways = common::derate_ways(
        &r.drive,
        &lib_path(&r.drive, "fresh"),
        &lib_path(&r.drive, "aged_drive_t3.15e8s"),
    );
    println!("| path | way | arrival (ps) | vs (a) (ps) | vs (a) | |");
    println!("|---|---|---|---|---|---|");
    let (slew_ns, load_pf) = (0.1, 0.02);
    let mut measured = Vec::new();
    for edge in ["rise", "fall"] {
        let stim = riage::sta::Stimulus {
            input_rise: edge == "rise",
            slew_ns,
            load_pf,
        };
        let errs: Vec<f64> = {
            let a = common::way_arrival(&ways[0], &v, "chain", "in", "out", stim, &wd).0;
            ways.iter()
                .map(|w| {
                    let t = common::way_arrival(w, &v, "chain", "in", "out", stim, &wd).0;
                    println!(
                        "| chain, input {edge} | {} | {:.2} | {:+.2} | {:+.2} % | |",
                        w.name,
                        t * 1e3,
                        (t - a) * 1e3,
                        (t / a - 1.0) * 100.0
                    );
                    t / a - 1.0
                })
                .collect()
        };
        common::judge_chain_path(edge, &errs, &mut measured);
    }
    common::assert_unmet_true("derate-file-drive", &measured, riage::check::pct);
    common::small_design_costs(&ways, slew_ns, load_pf, &wd);
}
