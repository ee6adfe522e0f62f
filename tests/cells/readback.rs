//! Checks of what the run writes besides the tables' agreement with SPICE:
//! each result's `hci_part` against its drive-case and BTI-only tables, the
//! derate report's grids and ranking against the fresh, BTI-only and
//! drive-case Liberty, the derate Tcl's factors against the same Liberty,
//! and OpenSTA's delay of one arc per cell against riage's own table. Each
//! is a function of the run folder (or library) that returns one item per
//! cell, arc and table with its figure and verdict, so that the planted
//! faults (tests/cells/faults.rs) are judged by the same function as the
//! real output.

use super::*;
use riage::report::tcl::tables_for_input_edge;
use serde_json::Value;

/// One checked item: (key naming cell, arc and table; figure; met).
pub type Item = (String, f64, bool);

use common::{json, table};

/// The three libraries of a run folder `out`: fresh, BTI-only and drive
/// case at t = 3.15e8 s (EXAMPLE laws).
pub fn run_libs(out: &Path) -> [PathBuf; 3] {
    let k = kit();
    let bti = Offset::bti(&example_bti(), T_S).unwrap();
    let drive = Offset::drive(
        riage::ageing::DriveCase {
            bti: example_bti(),
            hci: example_hci(),
            stress: None,
        },
        T_S,
    )
    .unwrap();
    [Offset::fresh(), bti, drive]
        .map(|o| out.join("lib").join(libout::lib_file_name(&k, CORNER, &o)))
}

/// `hci_part` of every arc of every cell's drive-case result in `out`
/// (`runs/<cell>/t3.15e8s-drive.json`) against its own tables minus the
/// BTI-only result's (`t3.15e8s.json`): per cell, arc and table the
/// largest |difference| (s), met when every point is equal to the last
/// bit.
pub fn hci_part_items(out: &Path) -> Vec<Item> {
    let mut items = Vec::new();
    for c in CELLS {
        let dir = out.join("runs").join(c);
        let (d, b) = (
            json(&dir.join("t3.15e8s-drive.json")),
            json(&dir.join("t3.15e8s.json")),
        );
        let (da, ba) = (d["arcs"].as_array().unwrap(), b["arcs"].as_array().unwrap());
        assert_eq!(
            da.len(),
            ba.len(),
            "{c}: arcs of the drive and BTI-only results"
        );
        for (x, y) in da.iter().zip(ba) {
            let name = format!(
                "{} {}->{} {} ({})",
                kit().cell_name(c),
                x["input"].as_str().unwrap(),
                x["output"].as_str().unwrap(),
                x["timing_type"].as_str().unwrap_or("combinational"),
                x["side"]
            );
            for t in TABLES {
                let part = x["hci_part"]
                    .get(t)
                    .unwrap_or_else(|| panic!("{name}: no hci_part.{t} in {}", dir.display()));
                let (h, dt, bt) = (table(part), table(&x[t]), table(&y[t]));
                let mut worst = 0.0f64;
                let mut equal = true;
                for i in 0..dt.len() {
                    for j in 0..dt[i].len() {
                        let want = dt[i][j] - bt[i][j];
                        worst = worst.max((h[i][j] - want).abs());
                        equal &= h[i][j].to_bits() == want.to_bits();
                    }
                }
                items.push((format!("{name} {t}"), worst, equal));
            }
        }
    }
    items
}

/// The timing group of `lib`'s cell `cell`, pin `pin`, matching a report
/// entry (related pin, sense, type and `when`; an arc with one sensitising
/// state has no `when` in the Liberty).
fn group_of<'a>(lib: &'a Library, e: &Value) -> &'a Timing {
    let s = |k: &str| e[k].as_str().unwrap_or_else(|| panic!("no {k} in {e}"));
    let cell = lib
        .cell(s("cell"))
        .unwrap_or_else(|| panic!("no cell {}", s("cell")));
    let pin = cell.pin(s("pin")).unwrap();
    let all: Vec<&Timing> = pin
        .timings
        .iter()
        .filter(|t| {
            t.related_pin == s("related_pin")
                && t.timing_sense.map(|x| x.as_str()) == Some(s("timing_sense"))
                && t.timing_type == s("timing_type")
        })
        .collect();
    all.iter()
        .find(|t| t.when.as_deref() == Some(s("when")))
        .or_else(|| {
            all.iter()
                .find(|t| t.when.is_none())
                .filter(|_| all.len() == 1)
        })
        .copied()
        .unwrap_or_else(|| panic!("no group of {e} in {}", s("cell")))
}

fn values<'a>(t: &'a Timing, name: &str) -> &'a Vec<Vec<f64>> {
    &t.tables()
        .into_iter()
        .find(|(n, _)| *n == name)
        .and_then(|(_, t)| t)
        .unwrap_or_else(|| panic!("no {name}"))
        .values
}

/// A report entry's derate grid recomputed from the Liberty: aged / fresh
/// (`bti_only`: the BTI-only library; `drive`: the drive-case one) or
/// 1 + (drive - BTI-only) / fresh (`hci_part`); `None` where the fresh
/// value is not positive.
fn from_liberty(libs: &[Library; 3], e: &Value) -> Vec<Vec<Option<f64>>> {
    let t = e["table"].as_str().unwrap();
    let [f, b, d] = [0, 1, 2].map(|k| values(group_of(&libs[k], e), t));
    let mech = e["mechanism"].as_str().unwrap();
    (0..f.len())
        .map(|i| {
            (0..f[i].len())
                .map(|j| {
                    let shift = match mech {
                        "bti_only" => b[i][j] - f[i][j],
                        "drive" => d[i][j] - f[i][j],
                        "hci_part" => d[i][j] - b[i][j],
                        m => panic!("unknown mechanism {m}"),
                    };
                    (f[i][j] > 0.0).then(|| 1.0 + shift / f[i][j])
                })
                .collect()
        })
        .collect()
}

fn entry_name(e: &Value) -> String {
    format!(
        "{} {}->{} {} ({})",
        e["cell"].as_str().unwrap(),
        e["related_pin"].as_str().unwrap(),
        e["pin"].as_str().unwrap(),
        e["timing_type"].as_str().unwrap(),
        e["when"].as_str().unwrap()
    )
}

/// The derate report of `out` (`report/derate.json`) against its three
/// libraries: every grid of every entry point by point, and every ranked
/// arc's figure against the largest recomputed `cell_rise`/`cell_fall`
/// derate of its mechanism (gate `spec::derate_readback_ok`). Figure: the
/// largest |report / Liberty - 1| of the item.
pub fn derate_items(out: &Path) -> Vec<Item> {
    let rep = json(&out.join("report/derate.json"));
    let libs = run_libs(out).map(|p| liberty::read_library(&p).unwrap());
    let mut items = Vec::new();
    let entries = rep["derates"].as_array().unwrap();
    for e in entries {
        let want = from_liberty(&libs, e);
        let got = &e["derate"];
        let (mut worst, mut ok) = (0.0f64, true);
        for (i, row) in want.iter().enumerate() {
            for (j, w) in row.iter().enumerate() {
                match (w, got[i][j].as_f64()) {
                    (Some(w), Some(g)) => {
                        worst = worst.max((g / w - 1.0).abs());
                        ok &= spec::derate_readback_ok(g, *w);
                    }
                    (None, None) => {}
                    _ => ok = false,
                }
            }
        }
        items.push((
            format!(
                "{} {} {}",
                entry_name(e),
                e["table"].as_str().unwrap(),
                e["mechanism"].as_str().unwrap()
            ),
            worst,
            ok,
        ));
    }
    for x in rep["ranking"].as_array().unwrap() {
        let want = entries
            .iter()
            .filter(|e| {
                [
                    "cell",
                    "pin",
                    "related_pin",
                    "timing_sense",
                    "timing_type",
                    "when",
                    "mechanism",
                ]
                .iter()
                .all(|k| e[k] == x[k])
                    && e["stress_time_s"] == x["stress_time_s"]
                    && e["table"].as_str().unwrap().starts_with("cell_")
            })
            .flat_map(|e| from_liberty(&libs, e).into_iter().flatten().flatten())
            .fold(f64::NEG_INFINITY, f64::max);
        let got = x["figure"].as_f64().unwrap();
        items.push((
            format!("{} ranking figure", entry_name(x)),
            (got / want - 1.0).abs(),
            spec::derate_readback_ok(got, want),
        ));
    }
    items
}

/// The derate Tcl of `out` (`report/derate.tcl`) against the Liberty: per
/// cell and input edge, the factor must be the largest over the cell's
/// ranked-mechanism arcs (three-state disable arcs left out) of the median
/// of the recomputed derate grids of the delay tables that edge gives
/// (`report::tcl::tables_for_input_edge`), gate `spec::derate_readback_ok`.
pub fn tcl_items(out: &Path) -> Vec<Item> {
    let rep = json(&out.join("report/derate.json"));
    let libs = run_libs(out).map(|p| liberty::read_library(&p).unwrap());
    let mech = rep["ranking"][0]["mechanism"].as_str().unwrap().to_string();
    let t_max = rep["derates"]
        .as_array()
        .unwrap()
        .iter()
        .map(|e| e["stress_time_s"].as_f64().unwrap())
        .fold(f64::NEG_INFINITY, f64::max);
    let mut want: BTreeMap<(String, bool), f64> = BTreeMap::new();
    for e in rep["derates"].as_array().unwrap() {
        let s = |k: &str| e[k].as_str().unwrap();
        if s("mechanism") != mech
            || e["stress_time_s"].as_f64() != Some(t_max)
            || s("timing_type") == "three_state_disable"
        {
            continue;
        }
        let vals: Vec<f64> = from_liberty(&libs, e)
            .into_iter()
            .flatten()
            .flatten()
            .collect();
        let m = riage::measure::median(&vals);
        for rise in [true, false] {
            if tables_for_input_edge(s("timing_sense"), s("timing_type"), rise)
                .contains(&s("table"))
            {
                let w = want
                    .entry((s("cell").to_string(), rise))
                    .or_insert(f64::NEG_INFINITY);
                *w = w.max(m);
            }
        }
    }
    let text = std::fs::read_to_string(out.join("report/derate.tcl")).unwrap();
    let mut got: BTreeMap<(String, bool), f64> = BTreeMap::new();
    for l in text.lines().filter(|l| l.starts_with("set_timing_derate")) {
        let w: Vec<&str> = l.split_whitespace().collect();
        let edge = w
            .iter()
            .position(|x| *x == "-rise" || *x == "-fall")
            .unwrap();
        let cell = l.rsplit('/').next().unwrap().trim_end_matches("}]");
        let v: f64 = w[edge + 1]
            .parse()
            .unwrap_or_else(|_| panic!("unparsed line of derate.tcl: {l}"));
        assert!(
            got.insert((cell.to_string(), w[edge] == "-rise"), v)
                .is_none(),
            "derate.tcl names {cell} {} twice",
            w[edge]
        );
    }
    assert_eq!(
        got.keys().collect::<Vec<_>>(),
        want.keys().collect::<Vec<_>>(),
        "derate.tcl's cells and edges"
    );
    want.iter()
        .map(|((cell, rise), w)| {
            let g = got[&(cell.clone(), *rise)];
            (
                format!("{cell} derate.tcl -{}", if *rise { "rise" } else { "fall" }),
                (g / w - 1.0).abs(),
                spec::derate_readback_ok(g, *w),
            )
        })
        .collect()
}

/// One arc per cell that OpenSTA times in [`sta_arc_items`]: (cell, input,
/// output), unate arcs (the default group where the arc has states).
pub const STA_ARCS: [(&str, &str, &str); 8] = [
    ("inv_1", "A", "Y"),
    ("nand2_4", "A", "Y"),
    ("buf_8", "A", "X"),
    ("nor3_1", "A", "Y"),
    ("a2bb2oi_1", "A1_N", "Y"),
    ("mux2_1", "A0", "X"),
    ("fa_2", "A", "COUT"),
    ("ebufn_4", "A", "Z"),
];

/// Slew (ns) and load (pF) at which OpenSTA times the [`STA_ARCS`].
const STA_SLEW_NS: f64 = 0.1;
const STA_LOAD_PF: f64 = 0.01;

/// OpenSTA's delay of each [`STA_ARCS`] arc with library `lib`, for each
/// input edge, against riage's own table of the real fresh library
/// `truth` for the output edge the arc's sense gives (its largest group:
/// what OpenSTA takes with no `when` set), at the external load plus the
/// output pin's own capacitance for that edge if it has one: met when
/// OpenSTA's output edge is that edge and the delays agree within
/// `spec::sta_table_ok`. Figure:
/// |OpenSTA / table - 1|.
pub fn sta_arc_items(lib: &Path, truth: &Library, wd: &Path) -> Vec<Item> {
    let mut items = Vec::new();
    let u = &truth.header.units;
    for (c, i, o) in STA_ARCS {
        let full = kit().cell_name(c);
        let pin = truth.cell(&full).unwrap().pin(o).unwrap();
        // OpenSTA adds the driving pin's own capacitance (ebufn_4's Z has
        // one) to the load on its net: rise_capacitance for a rising
        // output, fall_capacitance for a falling one, else capacitance.
        let own = |rise: bool| {
            let c = if rise {
                pin.rise_capacitance
            } else {
                pin.fall_capacitance
            };
            c.or(pin.capacitance).unwrap_or(0.0) * u.cap_f * 1e12
        };
        let groups: Vec<&Timing> = pin.timings.iter().filter(|t| t.related_pin == i).collect();
        let sense = groups[0].timing_sense.unwrap();
        assert!(
            sense != TimingSense::NonUnate && groups.iter().all(|t| t.timing_sense == Some(sense)),
            "{full} {i}->{o} must be unate"
        );
        for input_rise in [true, false] {
            let out_rise = input_rise == (sense == TimingSense::PositiveUnate);
            let name = if out_rise { "cell_rise" } else { "cell_fall" };
            let load_pf = STA_LOAD_PF + own(out_rise);
            let want = groups
                .iter()
                .map(|t| lookup(truth, t, name, STA_SLEW_NS * 1e-9, load_pf * 1e-12) * 1e9)
                .fold(f64::NEG_INFINITY, f64::max);
            let stim = riage::sta::Stimulus {
                input_rise,
                slew_ns: STA_SLEW_NS,
                load_pf: STA_LOAD_PF,
            };
            let (got, got_rise) = riage::sta::arc_delay(lib, &full, i, o, stim, wd)
                .unwrap_or_else(|e| panic!("OpenSTA on {}: {e}", lib.display()));
            let e = got / want - 1.0;
            if got_rise != out_rise {
                println!(
                    "  {full} {i}->{o}: OpenSTA's output edge is {} where the sense gives {}",
                    if got_rise { "rise" } else { "fall" },
                    if out_rise { "rise" } else { "fall" }
                );
            }
            items.push((
                format!(
                    "{full} {i}->{o} input {}",
                    if input_rise { "rise" } else { "fall" }
                ),
                e.abs(),
                got_rise == out_rise && spec::sta_table_ok(e),
            ));
        }
    }
    items
}

/// Asserts that every item is met, printing each.
fn all_met(what: &str, items: &[Item], fmt: impl Fn(f64) -> String) {
    assert!(!items.is_empty(), "{what}: nothing was checked");
    for (k, v, ok) in items {
        println!(
            "  {what}: {k}: {}{}",
            fmt(*v),
            if *ok { "" } else { "  MISSED" }
        );
    }
    let bad: Vec<&Item> = items.iter().filter(|x| !x.2).collect();
    assert!(
        bad.is_empty(),
        "{what}: {} items missed: {bad:?}",
        bad.len()
    );
}

/// Every arc's `hci_part` in the run's drive-case results is its drive
/// minus BTI-only tables, to the last bit (every cell, every sampled arc).
#[test]
fn hci_part_is_drive_minus_bti_only() {
    let r = run();
    let items = hci_part_items(&r.out);
    assert_eq!(
        items.len(),
        sample_arcs().len() * TABLES.len() + 3 * TABLES.len()
    );
    all_met("hci_part", &items, |v| format!("{:.3e} s", v));
}

/// The derate report's grids and ranking figures equal those recomputed
/// from the run's Liberty files (every entry of every cell).
#[test]
fn derate_report_equals_the_liberty() {
    let r = run();
    let items = derate_items(&r.out);
    println!("{} derate grids and ranking figures checked", items.len());
    all_met("derate readback", &items, pct);
}

/// The derate Tcl's factors equal those recomputed from the run's
/// Liberty files by the report's rule (every cell, both edges).
#[test]
fn derate_tcl_equals_the_liberty() {
    let r = run();
    let items = tcl_items(&r.out);
    assert_eq!(items.len(), 2 * CELLS.len());
    all_met("derate.tcl readback", &items, pct);
}

/// OpenSTA times one unate arc of every cell with the fresh library as
/// riage's own table gives it, for both input edges.
#[test]
fn opensta_times_one_arc_per_cell_as_the_table() {
    let r = run();
    let fresh = liberty::read_library(&r.fresh).unwrap();
    let items = sta_arc_items(&r.fresh, &fresh, &r.workdir("sta_arcs"));
    assert_eq!(items.len(), 2 * STA_ARCS.len());
    all_met("OpenSTA vs table", &items, pct);
}

/// The real outputs carry no fault column, key or wording: derate.csv's
/// header is the report's columns, derate.json has no fault key, and no
/// line of any report file or Liberty header names a fault
/// (`common::fault_words`).
#[test]
fn real_outputs_carry_no_fault_wording() {
    let r = run();
    let csv = std::fs::read_to_string(r.out.join("report/derate.csv")).unwrap();
    let head: Vec<&str> = csv.lines().next().unwrap().split(',').collect();
    assert_eq!(head, riage::report::CSV_COLUMNS.to_vec());
    let mut files = Vec::new();
    for d in ["report", "lib"] {
        for e in std::fs::read_dir(r.out.join(d)).unwrap() {
            let p = e.unwrap().path();
            if p.extension().is_some_and(|x| x != "svg") {
                files.push(p);
            }
        }
    }
    assert!(files.len() >= 7, "{files:?}");
    let mut found = Vec::new();
    for f in &files {
        let text = std::fs::read_to_string(f).unwrap();
        // A Liberty file's header: its comments before `library`.
        let text: String = if f.extension().is_some_and(|x| x == "lib") {
            text.lines()
                .take_while(|l| !l.starts_with("library"))
                .collect::<Vec<_>>()
                .join("\n")
        } else {
            text
        };
        for (n, line) in common::fault_words(&text) {
            found.push(format!("{}:{n}: {line}", f.display()));
        }
    }
    println!("{} report and Liberty files read", files.len());
    assert!(
        found.is_empty(),
        "fault wording in real outputs:\n{}",
        found.join("\n")
    );
}
