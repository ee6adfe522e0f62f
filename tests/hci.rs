//! `riage run` with HCI (issue 6): drive-case libraries (BTI + HCI) next to
//! the BTI-only ones, on inv_1, nand2_4 and buf_8 (Yosys's ABC refuses a
//! library of fewer than 3 cell functions), one stress time t = 3.15e8 s.
//!
//! The laws are EXAMPLE values (`--example-a --example-a-hci`): BTI A =
//! 0.002 V/s^(1/6), n = 1/6; HCI A = 1e-7 V/s^0.63 for both types, n =
//! 0.63, s_ref = 0.1 ns.
//!
//! Three runs, once per test binary, in `$CARGO_TARGET_TMPDIR/hci`:
//! `bti` (no HCI option), `drive` (the same options plus HCI, use
//! condition) and `fixed` (inv_1 only, one fixed stress condition at the
//! grid's middle point).

mod common;

use riage::ageing::{
    HciLaw, HciPrefactor, N_BTI_DEFAULT, N_HCI_DEFAULT, PowerLaw, S_REF_DEFAULT_S,
};
use riage::check::direct::{self, DirectArc};
use riage::flow::{self, Corner};
use riage::kit::Kit;
use riage::liberty::{self, Library};
use riage::spec;
use serde_json::Value;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

const KIT: &str = "sky130A";
const LIB: &str = "sky130_fd_sc_hd";
const CORNER: &str = "tt_025C_1v80";
const CELLS: &str = "inv_1,nand2_4,buf_8";
/// EXAMPLE stress time (s), about ten years.
const T_S: f64 = 3.15e8;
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

fn exe() -> &'static str {
    env!("CARGO_BIN_EXE_riage")
}

fn jobs() -> String {
    std::thread::available_parallelism()
        .map_or(1, |n| n.get())
        .to_string()
}

fn kit() -> Kit {
    Kit::from_env(KIT, LIB).expect("kit sky130A/sky130_fd_sc_hd under $PDK_ROOT")
}

fn run(out: &Path, cells: &str, extra: &[&str]) -> f64 {
    let start = std::time::Instant::now();
    let o = Command::new(exe())
        .args(["run", "--cells", cells, "--stress", "3.15e8", "--example-a"])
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
    match R.get_or_init(|| {
        std::panic::catch_unwind(make_runs).map_err(|p| {
            p.downcast_ref::<String>()
                .cloned()
                .or_else(|| p.downcast_ref::<&str>().map(|s| s.to_string()))
                .unwrap_or_else(|| "panic".into())
        })
    }) {
        Ok(r) => r,
        Err(e) => panic!("the HCI runs failed: {e}"),
    }
}

fn make_runs() -> Runs {
    let root = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("hci");
    let _ = std::fs::remove_dir_all(&root);
    std::fs::create_dir_all(&root).unwrap();
    let (bti, drive, fixed) = (root.join("bti"), root.join("drive"), root.join("fixed"));
    let s0 = run(&bti, CELLS, &[]);
    let s1 = run(&drive, CELLS, &["--example-a-hci"]);
    // The fixed stress condition: inv_1's grid point FIXED_AT.
    let m = flow::read_result(&drive.join("runs/inv_1/fresh.json")).unwrap();
    let stress = format!(
        "{:e},{:e}",
        m.grid.slews[FIXED_AT.0], m.grid.loads[FIXED_AT.1]
    );
    let s2 = run(
        &fixed,
        "inv_1",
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

fn json(p: &Path) -> Value {
    serde_json::from_str(&std::fs::read_to_string(p).unwrap()).unwrap()
}

fn table(v: &Value) -> Vec<Vec<f64>> {
    v.as_array()
        .unwrap()
        .iter()
        .map(|r| {
            r.as_array()
                .unwrap()
                .iter()
                .map(|x| x.as_f64().unwrap())
                .collect()
        })
        .collect()
}

/// Value of `table` of arc `input`->output of `cell` at grid point (i, j)
/// in a library, seconds.
fn lib_value(lib: &Library, cell: &str, input: &str, table: &str, i: usize, j: usize) -> f64 {
    let c = lib.cells.iter().find(|c| c.name == cell).unwrap();
    let t = c
        .pins
        .iter()
        .flat_map(|p| p.timings.iter())
        .find(|t| t.related_pin == input)
        .unwrap();
    let tab = match table {
        "cell_rise" => &t.cell_rise,
        "cell_fall" => &t.cell_fall,
        "rise_transition" => &t.rise_transition,
        _ => &t.fall_transition,
    };
    tab.as_ref().unwrap().values[i][j] * lib.header.units.time_s
}

/// The run writes fresh, BTI-only and drive libraries (named by kit,
/// corner, stress time and mechanism), with the mechanism, the laws and the
/// use condition in the header; OpenSTA reads each with no warning and
/// Yosys maps small.v with each.
#[test]
fn the_run_writes_three_libraries_that_opensta_and_yosys_read() {
    let r = runs();
    println!(
        "run times: BTI-only {:.1} s, with HCI {:.1} s, fixed stress (inv_1) {:.1} s",
        r.seconds[0], r.seconds[1], r.seconds[2]
    );
    let libs = [
        ("fresh", lib_path(&r.drive, "fresh")),
        ("BTI-only", lib_path(&r.drive, "aged_t3.15e8s")),
        ("drive", lib_path(&r.drive, "aged_drive_t3.15e8s")),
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
    let head = std::fs::read_to_string(&libs[2].1).unwrap();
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
    for cell in ["inv_1", "nand2_4", "buf_8"] {
        for label in ["fresh", "t3.15e8s"] {
            let p = format!("runs/{cell}/{label}.json");
            assert_eq!(
                std::fs::read(r.bti.join(&p)).unwrap(),
                std::fs::read(r.drive.join(&p)).unwrap(),
                "{p}"
            );
        }
    }
    for kind in ["fresh", "aged_t3.15e8s"] {
        let (a, b) = (lib_path(&r.bti, kind), lib_path(&r.drive, kind));
        assert_eq!(
            std::fs::read(&a).unwrap(),
            std::fs::read(&b).unwrap(),
            "{kind}"
        );
    }
    println!("BTI-only and fresh .json and .lib: byte-identical with and without --example-a-hci");
}

/// Drive >= BTI-only on cell_rise and cell_fall at every point (both
/// prefactors positive, every device slows), and `hci_part` is drive minus
/// BTI-only on every table to the last bit.
#[test]
fn drive_tables_are_bti_plus_a_positive_hci_part() {
    let r = runs();
    for cell in ["inv_1", "nand2_4", "buf_8"] {
        let d = json(&r.drive.join(format!("runs/{cell}/t3.15e8s-drive.json")));
        let b = json(&r.drive.join(format!("runs/{cell}/t3.15e8s.json")));
        assert!(
            flow::read_result(&r.drive.join(format!("runs/{cell}/t3.15e8s-drive.json"))).is_ok()
        );
        for (da, ba) in d["arcs"]
            .as_array()
            .unwrap()
            .iter()
            .zip(b["arcs"].as_array().unwrap())
        {
            let arc = format!(
                "{cell} {}->{}",
                da["input"].as_str().unwrap(),
                da["output"].as_str().unwrap()
            );
            assert_eq!(da["hci_part"]["bti_label"], "t3.15e8s");
            for t in TABLES {
                let (x, y, h) = (table(&da[t]), table(&ba[t]), table(&da["hci_part"][t]));
                let n = x.len() * x[0].len();
                let mut min_ps = f64::INFINITY;
                let mut max_ps = f64::NEG_INFINITY;
                for i in 0..x.len() {
                    for j in 0..x[i].len() {
                        assert_eq!(
                            h[i][j].to_bits(),
                            (x[i][j] - y[i][j]).to_bits(),
                            "{arc} {t} [{i}][{j}]"
                        );
                        if t.starts_with("cell_") {
                            assert!(
                                x[i][j] >= y[i][j],
                                "{arc} {t} [{i}][{j}]: drive {} < BTI-only {}",
                                x[i][j],
                                y[i][j]
                            );
                        }
                        min_ps = min_ps.min(h[i][j] * 1e12);
                        max_ps = max_ps.max(h[i][j] * 1e12);
                    }
                }
                println!(
                    "{arc} {t}: HCI part over {n} points {min_ps:.3} ... {max_ps:.3} ps; \
                     corners (small slew, small load) {:.3} ps, (large, large) {:.3} ps; \
                     BTI-only there {:.3} / {:.3} ps",
                    h[0][0] * 1e12,
                    h[x.len() - 1][x[0].len() - 1] * 1e12,
                    y[0][0] * 1e12,
                    y[x.len() - 1][x[0].len() - 1] * 1e12
                );
            }
        }
        // Drive unit files record each point's shifts and stage slews.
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

/// Two grid points of inv_1's drive library against direct `ngspice -b`
/// drive-case runs (each measures its own stage slews) at the same points.
#[test]
fn drive_library_points_match_direct_runs() {
    let r = runs();
    let kit = kit();
    let corner = Corner::from_kit(&kit, CORNER).unwrap();
    let lib = liberty::read_library(&lib_path(&r.drive, "aged_drive_t3.15e8s")).unwrap();
    let run_dir = r.drive.join("runs/inv_1");
    let w = json(&run_dir.join("worker.json"));
    let netlist = PathBuf::from(w["netlist"].as_str().unwrap());
    let full = kit.cell_name("inv_1");
    let text = std::fs::read_to_string(&netlist).unwrap();
    let spec_c = riage::cells::spec("inv_1").unwrap();
    let stages = riage::extract::stages::find_stages(&text, &full, &[spec_c.output]).unwrap();
    let arc = riage::cells::arcs(spec_c).unwrap()[0].clone();
    let a = DirectArc::new(&kit, &corner, "inv_1", &netlist, &arc).unwrap();
    let bti = PowerLaw::new(0.002, N_BTI_DEFAULT).unwrap();
    let hci = HciLaw::new(
        HciPrefactor {
            nmos: 1e-7,
            pmos: 1e-7,
        },
        N_HCI_DEFAULT,
        S_REF_DEFAULT_S,
    )
    .unwrap();
    let m = flow::read_result(&run_dir.join("t3.15e8s-drive.json")).unwrap();
    let dd = r.root.join("direct");
    std::fs::create_dir_all(&dd).unwrap();
    let mut worst = 0.0f64;
    for (i, j) in [(1, 2), (5, 6)] {
        let (slew, load) = (m.grid.slews[i], m.grid.loads[j]);
        let d =
            direct::drive_point(&a, &stages, slew, load, Some(&bti), Some(&hci), T_S, &dd).unwrap();
        let dv = [
            d.aged.cell_rise,
            d.aged.cell_fall,
            d.aged.rise_transition,
            d.aged.fall_transition,
        ];
        for (k, t) in TABLES.iter().enumerate() {
            let lv = lib_value(&lib, &full, "A", t, i, j);
            let rel = dv[k] / lv - 1.0;
            worst = worst.max(rel.abs());
            println!(
                "inv_1 A->Y {t} at slew {:.4} ns, load {:.4} fF: library {:.4} ps, direct {:.4} ps ({:+.5} %)",
                slew * 1e9,
                load * 1e15,
                lv * 1e12,
                dv[k] * 1e12,
                rel * 100.0
            );
            assert!(spec::session_direct_ok(rel), "{t} [{i}][{j}]: {rel}");
        }
    }
    println!(
        "worst |direct/library - 1| at two grid points: {:.2e}",
        worst
    );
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
