//! The drive case (BTI + HCI, EXAMPLE laws, each point stressed switching
//! at its own slew and load) of the three-state cell ebufn_4 on riage's own
//! extraction: the session's drive library and unit files against direct
//! `ngspice -b` drive-case runs (`check::tristate::drive_enable_disable`:
//! the enable run's stage slews by the session's rule, per-device shifts
//! from `ageing::device_shifts`, the enable and disable points with those
//! shifts written into the deck).
//!
//! The run folder is tests/cells.rs' run (this file is its module
//! `ebufn_drive`): ebufn_4 is not named in the aged sample, so its drive
//! case is characterised in full.
//!
//! Compared, at grid points (slew index 3, load index 3) and (5, 5) and at
//! the geometric midpoint of slews 4 and 5 and loads 4 and 5 (a point the
//! grid never saw): the drive library's `three_state_enable` `cell_rise`,
//! `cell_fall`, `rise_transition`, `fall_transition` and
//! `three_state_disable` `cell_rise`, `cell_fall`, looked up at the
//! external load plus the library's own Z capacitance (README, "Three-state
//! cells": the index counts the pin's own capacitance), against the direct
//! values, gate `spec::direct_ok` (max(5 %, 2 ps)) on every value. At the
//! grid points also the stage slews and the largest NMOS and PMOS shift of
//! the unit files' drive summaries (enable and disable rows, which carry
//! the same stress) against the direct ones: gates
//! `spec::session_direct_ok` (0.5 %) and `spec::shift_session_direct_ok`
//! (0.32 %), two simulations of the same netlist.

use std::path::{Path, PathBuf};
use std::time::Instant;

use riage::ageing::{DriveCase, Offset, StageSlews, example_bti, example_hci};
use riage::cells;
use riage::check::pct;
use riage::check::tristate::{TristateCell, drive_enable_disable, enable_stage_slews};
use riage::extract::stages::find_stages;
use riage::flow::Corner;
use riage::kit::Kit;
use riage::liberty::{self, Library, Timing};
use riage::libout;
use riage::spec;

const KIT: &str = "sky130A";
const LIB: &str = "sky130_fd_sc_hd";
const CORNER: &str = "tt_025C_1v80";
const CELL: &str = "ebufn_4";
/// EXAMPLE stress time (s).
const T_S: f64 = 3.15e8;
const ENABLE_TABLES: [&str; 4] = [
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
];
const DISABLE_TABLES: [&str; 2] = ["cell_rise", "cell_fall"];

/// The run folder: tests/cells.rs' one run of the eight cells, which ages
/// ebufn_4 in full (BTI-only and drive case).
fn run_folder() -> PathBuf {
    super::run().out.clone()
}

/// The group of `lib`'s ebufn_4 pin Z related to TE_B of timing type `tt`.
fn group<'a>(lib: &'a Library, full: &str, tt: &str) -> &'a Timing {
    let z = lib.cell(full).unwrap().pin("Z").unwrap();
    let g: Vec<&Timing> = z
        .timings
        .iter()
        .filter(|t| t.related_pin == "TE_B" && t.timing_type == tt)
        .collect();
    assert_eq!(g.len(), 1, "TE_B {tt}: {} groups", g.len());
    g[0]
}

/// `table` of `t` at (slew s, index load F), in seconds.
fn lookup(lib: &Library, t: &Timing, table: &str, slew: f64, index_f: f64) -> f64 {
    let u = &lib.header.units;
    let tab = t
        .tables()
        .into_iter()
        .find(|(n, _)| *n == table)
        .unwrap()
        .1
        .unwrap_or_else(|| panic!("no {table}"));
    tab.lookup(slew / u.time_s, index_f / u.cap_f) * u.time_s
}

/// The drive summary of unit `<label>__TE_B-Z.<kind>__s<i>` at load index
/// `j`: (stage node, rise s, fall s) per stage, largest NMOS and PMOS shift
/// (V).
#[allow(clippy::type_complexity)]
fn summary(run: &Path, kind: &str, i: usize, j: usize) -> (Vec<(String, f64, f64)>, f64, f64) {
    let p = run
        .join("runs")
        .join(CELL)
        .join("units")
        .join(format!("t3.15e8s-drive__TE_B-Z.{kind}__s{i}.json"));
    let v: serde_json::Value = serde_json::from_str(&std::fs::read_to_string(&p).unwrap()).unwrap();
    let d = &v["drive"][j];
    let stages = d["stage_slews"]
        .as_array()
        .unwrap_or_else(|| panic!("{}: no drive[{j}].stage_slews", p.display()))
        .iter()
        .map(|s| {
            (
                s["node"].as_str().unwrap().to_string(),
                s["rise_s"].as_f64().unwrap(),
                s["fall_s"].as_f64().unwrap(),
            )
        })
        .collect();
    (
        stages,
        d["max_nmos_shift_v"].as_f64().unwrap(),
        d["max_pmos_shift_v"].as_f64().unwrap(),
    )
}

/// A point of the comparison: a name, its grid indices (slew, load) if it
/// is a grid point, its slew (s) and external load (F).
struct Point {
    label: String,
    grid: Option<(usize, usize)>,
    slew_s: f64,
    load_f: f64,
}

/// The direct drive-case values of one point: stage slews (s), largest
/// NMOS and PMOS shift (V), enable and disable values (s), run time (s).
struct Direct {
    slews: Vec<StageSlews>,
    max_nmos_v: f64,
    max_pmos_v: f64,
    enable: [f64; 4],
    disable: [f64; 2],
    seconds: f64,
}

/// The drive-case offset of the run (EXAMPLE laws, t = 3.15e8 s).
fn drive_offset() -> Offset {
    Offset::drive(
        DriveCase {
            bti: example_bti(),
            hci: example_hci(),
            stress: None,
        },
        T_S,
    )
    .unwrap()
}

/// The three points and their direct drive-case runs on the run's
/// extraction of ebufn_4, once per test binary.
fn directs() -> &'static (Vec<Point>, Vec<Direct>) {
    static D: std::sync::OnceLock<(Vec<Point>, Vec<Direct>)> = std::sync::OnceLock::new();
    D.get_or_init(|| {
        let run = run_folder();
        let kit = Kit::from_env(KIT, LIB).expect("kit sky130A/sky130_fd_sc_hd under $PDK_ROOT");
        let corner = Corner::from_kit(&kit, CORNER).unwrap();
        let full = kit.cell_name(CELL);
        let fresh: serde_json::Value = serde_json::from_str(
            &std::fs::read_to_string(run.join("runs").join(CELL).join("fresh.json")).unwrap(),
        )
        .unwrap();
        let axis = |k: &str| -> Vec<f64> {
            fresh[k]
                .as_array()
                .unwrap()
                .iter()
                .map(|x| x.as_f64().unwrap())
                .collect()
        };
        let (slews, loads) = (axis("slews_s"), axis("loads_f"));
        let net = run
            .join("runs")
            .join(CELL)
            .join("extract")
            .join(format!("{full}.spice"));
        let text = std::fs::read_to_string(&net).unwrap();
        let stages = find_stages(&text, &full, &cells::spec(CELL).unwrap().output_pins()).unwrap();
        let c = TristateCell::ebufn(&kit, &corner, CELL, &net).unwrap();
        let (bti, hci) = (example_bti(), example_hci());
        let points = vec![
            Point {
                label: "grid [3][3]".into(),
                grid: Some((3, 3)),
                slew_s: slews[3],
                load_f: loads[3],
            },
            Point {
                label: "grid [5][5]".into(),
                grid: Some((5, 5)),
                slew_s: slews[5],
                load_f: loads[5],
            },
            Point {
                label: "unseen (geometric midpoint of [4..5][4..5])".into(),
                grid: None,
                slew_s: (slews[4] * slews[5]).sqrt(),
                load_f: (loads[4] * loads[5]).sqrt(),
            },
        ];
        let wd = run.join("checks").join("tristate_drive");
        std::fs::create_dir_all(&wd).unwrap();
        let results: Vec<Direct> = std::thread::scope(|sc| {
            let hs: Vec<_> = points
                .iter()
                .map(|p| {
                    let (s, l) = (&p.slew_s, &p.load_f);
                    let (c, stages, wd, bti, hci) = (&c, &stages, &wd, &bti, &hci);
                    sc.spawn(move || {
                        let t0 = Instant::now();
                        let slews = enable_stage_slews(c, stages, *s, *l, wd)
                            .unwrap_or_else(|e| panic!("{e}"));
                        let (shifts, enable, disable) =
                            drive_enable_disable(c, stages, *s, *l, Some(bti), Some(hci), T_S, wd)
                                .unwrap_or_else(|e| panic!("{e}"));
                        let max = |pmos: bool| {
                            shifts
                                .iter()
                                .filter(|x| x.pmos == pmos)
                                .map(|x| x.dvth())
                                .fold(0.0, f64::max)
                        };
                        Direct {
                            slews,
                            max_nmos_v: max(false),
                            max_pmos_v: max(true),
                            enable,
                            disable,
                            seconds: t0.elapsed().as_secs_f64(),
                        }
                    })
                })
                .collect();
            hs.into_iter().map(|h| h.join().unwrap()).collect()
        });
        (points, results)
    })
}

/// The drive-case check of ebufn_4 on library `lib`: its
/// `three_state_enable` and `three_state_disable` tables at the
/// [`directs`] points (looked up at the external load plus `lib`'s own Z
/// capacitance) against the direct values, per arc kind, table and point,
/// the worst beyond 2 ps with its verdict (max(5 %, 2 ps)).
pub(super) fn drive_items(lib: &Library, print: bool) -> Vec<super::readback::Item> {
    let kit = Kit::from_env(KIT, LIB).expect("kit sky130A/sky130_fd_sc_hd under $PDK_ROOT");
    let full = kit.cell_name(CELL);
    let cz = lib
        .cell(&full)
        .unwrap()
        .pin("Z")
        .unwrap()
        .capacitance
        .unwrap()
        * lib.header.units.cap_f;
    let en = group(lib, &full, "three_state_enable");
    let dis = group(lib, &full, "three_state_disable");
    let (points, results) = directs();
    let mut items = Vec::new();
    for (p, d) in points.iter().zip(results) {
        let (s, l) = (p.slew_s, p.load_f);
        if print {
            println!(
                "{}: slew {:.4} ns, external load {:.4} fF (index {:.4} fF); direct runs {:.1} s",
                p.label,
                s * 1e9,
                l * 1e15,
                (l + cz) * 1e15,
                d.seconds
            );
        }
        let values = ENABLE_TABLES
            .iter()
            .zip(d.enable)
            .map(|(t, v)| (en, "enable", *t, v))
            .chain(
                DISABLE_TABLES
                    .iter()
                    .zip(d.disable)
                    .map(|(t, v)| (dis, "disable", *t, v)),
            );
        for (g, kind, table, dv) in values {
            let v = lookup(lib, g, table, s, l + cz);
            let (rel, abs) = (v / dv - 1.0, v - dv);
            let ok = spec::direct_ok(rel, abs);
            if print {
                println!(
                    "  {kind:7} {table:16} library {:9.3} ps direct {:9.3} ps error {:>7} ({:+.3} ps) {}",
                    v * 1e12,
                    dv * 1e12,
                    pct(rel),
                    abs * 1e12,
                    if ok { "ok" } else { "FAILS max(5 %, 2 ps)" }
                );
            }
            items.push((
                format!("{full} TE_B->Z three_state_{kind} {table} at {}", p.label),
                spec::direct_excess(rel, abs),
                ok,
            ));
        }
    }
    items
}

#[test]
fn ebufn_drive_library_agrees_with_direct_drive_runs() {
    let run = run_folder();
    let kit = Kit::from_env(KIT, LIB).expect("kit sky130A/sky130_fd_sc_hd under $PDK_ROOT");
    let drive_off = drive_offset();
    let lib_path = run
        .join("lib")
        .join(libout::lib_file_name(&kit, CORNER, &drive_off));
    let lib = liberty::read_library(&lib_path).unwrap();
    let (bti, hci) = (example_bti(), example_hci());
    println!(
        "{} ({}); EXAMPLE laws: BTI A = {} V/s^n, n = {:.6}; HCI A = {} V/s^n (NMOS), {} (PMOS), n = {}, s_ref = {} s; t = {T_S:e} s",
        lib_path.display(),
        drive_off.label,
        bti.a,
        bti.n,
        hci.a_nmos,
        hci.a_pmos,
        hci.n,
        hci.s_ref_s
    );
    let items = drive_items(&lib, true);
    let mut failed: Vec<String> = items.iter().filter(|x| !x.2).map(|x| x.0.clone()).collect();
    let (points, results) = directs();
    for (p, d) in points.iter().zip(results) {
        let (label, idx) = (&p.label, &p.grid);
        for st in &d.slews {
            println!(
                "  stage {:10} direct {}: rise {:.4} ps fall {:.4} ps",
                st.node,
                if st.switching { "switching" } else { "static" },
                st.rise_s * 1e12,
                st.fall_s * 1e12
            );
        }
        println!(
            "  direct largest shifts: NMOS {:.4} mV, PMOS {:.4} mV",
            d.max_nmos_v * 1e3,
            d.max_pmos_v * 1e3
        );
        let Some((i, j)) = idx else { continue };
        for kind in ["enable", "disable"] {
            let (ss, nmos, pmos) = summary(&run, kind, *i, *j);
            assert_eq!(ss.len(), d.slews.len(), "{label} {kind}: stages");
            for ((node, rise, fall), st) in ss.iter().zip(&d.slews) {
                assert_eq!(node, &st.node, "{label} {kind}");
                if *rise == 0.0 && *fall == 0.0 {
                    println!(
                        "  {kind} unit: stage {node} static (direct: {})",
                        if st.switching { "switching" } else { "static" }
                    );
                    if st.switching {
                        failed.push(format!(
                            "{label} {kind} stage {node}: static in the session"
                        ));
                    }
                    continue;
                }
                for (edge, se, di) in [("rise", *rise, st.rise_s), ("fall", *fall, st.fall_s)] {
                    let r = di / se - 1.0;
                    let ok = st.switching && spec::session_direct_ok(r);
                    println!(
                        "  {kind} unit: stage {node:10} {edge}: session {:.4} ps direct {:.4} ps ({:+.4} %) {}",
                        se * 1e12,
                        di * 1e12,
                        r * 100.0,
                        if ok { "ok" } else { "FAILS 0.5 %" }
                    );
                    if !ok {
                        failed.push(format!("{label} {kind} stage {node} {edge}"));
                    }
                }
            }
            for (what, se, di) in [("NMOS", nmos, d.max_nmos_v), ("PMOS", pmos, d.max_pmos_v)] {
                let r = di / se - 1.0;
                let ok = spec::shift_session_direct_ok(r);
                println!(
                    "  {kind} unit: largest {what} shift session {:.4} mV direct {:.4} mV ({:+.4} %) {}",
                    se * 1e3,
                    di * 1e3,
                    r * 100.0,
                    if ok { "ok" } else { "FAILS 0.32 %" }
                );
                if !ok {
                    failed.push(format!("{label} {kind} largest {what} shift"));
                }
            }
        }
    }
    assert!(failed.is_empty(), "failed: {failed:?}");
}
