//! Planted faults (issue 16): the fixed fault list, each planted in a test
//! only, run on every cell of this run that it applies to and judged by the
//! same function that judges the real output (tests/cells.rs and
//! tests/cells/readback.rs), per cell: a fault is caught on a cell when an
//! item of that cell (arc and table) misses its bound with the fault and
//! meets it without. Each verdict prints fault, cell, item, value and
//! bound.
//!
//! Two kinds, as the issue asks:
//! - a code fault is a patch in tests/faults/ applied to a copy of the
//!   sources ([`common::patched_exe`]); the patched riage then runs this
//!   run's own command ([`super::run_command`]) into a copy of the run
//!   folder. Every unit of the copy is the real run's except the units
//!   listed in [`BTI_RESIM`] or [`DRIVE_RESIM`] for the offset the fault
//!   acts on, which are removed so that the patched riage simulates them
//!   (one arc per cell, the slew rows that hold the points the check reads:
//!   the full sample does not fit CI's time); faults that act after the
//!   simulation (the HCI part, the default group, the derate report)
//!   simulate nothing and rewrite results, Liberty and report from the
//!   real units;
//! - a data fault is an edited copy of a file riage wrote (the fresh
//!   Liberty, an extracted netlist), whose first lines say it is a
//!   deliberate test bug, what it breaks and which check must catch it (a
//!   Liberty copy loses riage's provenance lines).
//!
//! The specification's own faults (BTI on NMOS, one transistor's L
//! doubled, rise and fall swapped, a unit off by 1000, a wrong timing
//! sense) must be caught on every cell they apply to; any other fault not
//! caught on a cell is a row of UNMET.md (kind `fault <name>`) with its
//! value.

use super::readback::{self, Item};
use super::*;
use std::time::Instant;

/// The units a BTI-acting code fault simulates: per cell one arc of the
/// aged sample (slug as in unit file names) and the slew rows 1, 2, 4 and
/// 5, around the two points of [`super::unseen`] where the aged-sample
/// check reads the tables (ebufn_4: the first two points of
/// [`super::ebufn`]'s check, the same rows). The rest of each table (rows
/// 0, 3 and 6), the pin capacitances and the other arcs are the real run's
/// units.
const BTI_RESIM: [(&str, &str, &[usize]); 8] = [
    ("inv_1", "A-Y", &[1, 2, 4, 5]),
    ("nand2_4", "A-Y", &[1, 2, 4, 5]),
    ("buf_8", "A-X", &[1, 2, 4, 5]),
    ("nor3_1", "A-Y", &[1, 2, 4, 5]),
    ("a2bb2oi_1", "A1_N-Y.A2_N=0.B1=0.B2=1", &[1, 2, 4, 5]),
    ("mux2_1", "S-X.A0=0.A1=1", &[1, 2, 4, 5]),
    ("fa_2", "A-SUM.B=0.CIN=1", &[1, 2, 4, 5]),
    ("ebufn_4", "A-Z", &[1, 2, 4, 5]),
];

/// The units an HCI-acting code fault simulates: the same arcs, slew row 5,
/// which holds grid point [5][5] where the drive-sample check reads the
/// tables (a large slew: there a stage's own slews are many times s_ref and
/// HCI is large); ebufn_4's drive check reads its enable and disable tables
/// at grid point [5][5] too. The check's other points read the real run's
/// units.
const DRIVE_RESIM: [(&str, &str, &[usize]); 9] = [
    ("inv_1", "A-Y", &[5]),
    ("nand2_4", "A-Y", &[5]),
    ("buf_8", "A-X", &[5]),
    ("nor3_1", "A-Y", &[5]),
    ("a2bb2oi_1", "A1_N-Y.A2_N=0.B1=0.B2=1", &[5]),
    ("mux2_1", "S-X.A0=0.A1=1", &[5]),
    ("fa_2", "A-SUM.B=0.CIN=1", &[5]),
    ("ebufn_4", "TE_B-Z.enable", &[5]),
    ("ebufn_4", "TE_B-Z.disable", &[5]),
];

/// Cells with state-dependent arcs (`when` groups).
const STATE_CELLS: [&str; 3] = ["a2bb2oi_1", "mux2_1", "fa_2"];

/// A fault's verdict on one cell.
struct Verdict {
    cell: String,
    caught: bool,
    /// The item that catches it (or, if none does, the one the fault
    /// moved most).
    key: String,
    value: f64,
}

/// Judges fault `fault` per cell of `cells`: the items of `faulty` against
/// those of `real` (one check, same keys). Prints every verdict with
/// `bound` and the value formatted by `fmt`. A cell without items, or
/// items of the two runs that differ in keys, cannot be judged: a panic.
fn judge(
    fault: &str,
    bound: &str,
    cells: &[&str],
    real: &[Item],
    faulty: &[Item],
    fmt: impl Fn(f64) -> String,
) -> Vec<Verdict> {
    let by_key = |v: &[Item]| -> BTreeMap<String, Item> {
        let m: BTreeMap<String, Item> = v.iter().map(|x| (x.0.clone(), x.clone())).collect();
        assert_eq!(
            m.len(),
            v.len(),
            "fault {fault}: the check names an item twice"
        );
        m
    };
    let (real, faulty) = (by_key(real), by_key(faulty));
    assert_eq!(
        real.keys().collect::<Vec<_>>(),
        faulty.keys().collect::<Vec<_>>(),
        "fault {fault}: the check's items differ"
    );
    let mut out = Vec::new();
    for c in cells {
        let prefix = format!("sky130_fd_sc_hd__{c} ");
        let mine: Vec<(&Item, &Item)> = real
            .values()
            .zip(faulty.values())
            .filter(|(r, _)| r.0.starts_with(&prefix))
            .collect();
        assert!(
            !mine.is_empty(),
            "fault {fault}: the check has no item of {c}"
        );
        let catching = mine
            .iter()
            .filter(|(r, f)| r.2 && !f.2)
            .max_by(|a, b| a.1.1.total_cmp(&b.1.1));
        let v = match catching {
            Some((_, f)) => Verdict {
                cell: c.to_string(),
                caught: true,
                key: f.0.clone(),
                value: f.1,
            },
            None => {
                let (_, f) = mine
                    .iter()
                    .max_by(|a, b| (a.1.1 - a.0.1).abs().total_cmp(&(b.1.1 - b.0.1).abs()))
                    .unwrap();
                Verdict {
                    cell: c.to_string(),
                    caught: false,
                    key: f.0.clone(),
                    value: f.1,
                }
            }
        };
        println!(
            "FAULT {fault} on {c}: {} {} (bound {bound}) -> {}",
            v.key,
            fmt(v.value),
            if v.caught { "CAUGHT" } else { "MISSED" }
        );
        out.push(v);
    }
    out
}

/// Records the verdicts of fault `fault`: a cell where it is not caught
/// must be a row of UNMET.md (kind `fault <fault>`, key the cell, value as
/// printed); a fault of the specification (`must`) must be caught on every
/// cell.
fn record(fault: &str, must: bool, verdicts: &[Verdict], fmt: impl Fn(f64) -> String + Copy) {
    assert!(!verdicts.is_empty(), "fault {fault}: no cell judged");
    if must {
        let missed: Vec<&str> = verdicts
            .iter()
            .filter(|v| !v.caught)
            .map(|v| v.cell.as_str())
            .collect();
        assert!(
            missed.is_empty(),
            "fault {fault} (the specification's own) not caught on {missed:?}"
        );
    }
    let measured: Vec<(String, f64, bool)> = verdicts
        .iter()
        .map(|v| (v.cell.clone(), v.value, v.caught))
        .collect();
    common::assert_unmet_true(&format!("fault {fault}"), &measured, fmt);
}

// ------------------------------------------------------------ code faults --

/// The folder of fault `name`'s run.
fn fault_dir(name: &str) -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
        .join("cells_faults")
        .join(name)
}

/// Code fault `name` (tests/faults/<name>.patch): riage built from the
/// patched sources runs this run's command into a copy of the run's
/// `runs` folder from which the units `resim` of offset `label` were
/// removed; it must simulate exactly those. Returns the copy's folder.
fn code_fault_run(name: &str, label: &str, resim: &[(&str, &str, &[usize])]) -> PathBuf {
    let r = run();
    let t0 = Instant::now();
    let exe = common::patched_exe(
        &Path::new(env!("CARGO_MANIFEST_DIR")).join(format!("tests/faults/{name}.patch")),
    );
    let built = t0.elapsed().as_secs_f64();
    let out = fault_dir(name);
    let _ = std::fs::remove_dir_all(&out);
    std::fs::create_dir_all(&out).unwrap();
    let o = Command::new("cp")
        .arg("-a")
        .arg(r.out.join("runs"))
        .arg(&out)
        .output()
        .unwrap();
    assert!(
        o.status.success(),
        "cp: {}",
        String::from_utf8_lossy(&o.stderr)
    );
    let mut removed = 0;
    for (cell, arc, rows) in resim {
        for i in *rows {
            let u = out
                .join("runs")
                .join(cell)
                .join("units")
                .join(format!("{label}__{arc}__s{i}.json"));
            std::fs::remove_file(&u)
                .unwrap_or_else(|e| panic!("fault {name}: cannot remove {}: {e}", u.display()));
            removed += 1;
        }
    }
    let t1 = Instant::now();
    let o = run_command(&exe, &out).output().unwrap();
    let text = format!(
        "{}{}",
        String::from_utf8_lossy(&o.stdout),
        String::from_utf8_lossy(&o.stderr)
    );
    assert!(
        o.status.success(),
        "fault {name}: the patched riage run failed:\n{text}"
    );
    let simulated: usize = text
        .lines()
        .find_map(|l| l.strip_prefix("units: "))
        .and_then(|l| l.split_whitespace().next())
        .and_then(|n| n.parse().ok())
        .unwrap_or_else(|| panic!("fault {name}: no `units: N simulated` line in:\n{text}"));
    assert_eq!(simulated, removed, "fault {name}: units simulated");
    println!(
        "fault {name}: patched build {built:.1} s (waiting for other builds included), run {:.1} s, {simulated} units simulated with the fault",
        t1.elapsed().as_secs_f64()
    );
    out
}

fn lib(p: &Path) -> Library {
    liberty::read_library(p).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
}

/// The aged check (BTI-only library) of the run in `out`: the aged sample
/// and ebufn_4.
fn aged_items(out: &Path) -> Vec<Item> {
    let l = lib(&readback::run_libs(out)[1]);
    let mut v = aged_direct_items(&l, false);
    v.extend(ebufn::aged_direct_items(&l, false));
    v
}

/// The drive checks (drive-case library) of the run in `out`: the aged
/// sample's tables and HCI part against direct runs, and ebufn_4's.
fn drive_items(out: &Path) -> Vec<Item> {
    let libs = readback::run_libs(out);
    let (b, d) = (lib(&libs[1]), lib(&libs[2]));
    let mut v = drive_direct_items(&d, false);
    v.extend(hci_part_direct_items(&b, &d, false));
    v.extend(ebufn_drive::drive_items(&d, false));
    v
}

#[test]
fn fault_bti_on_nmos_is_caught_on_every_cell() {
    let r = run();
    let out = code_fault_run("bti_on_nmos", "t3.15e8s", &BTI_RESIM);
    let v = judge(
        "bti_on_nmos",
        "max(5 %, 2 ps) vs direct ngspice -b, aged sample",
        &CELLS,
        &aged_items(&r.out),
        &aged_items(&out),
        pct,
    );
    record("bti_on_nmos", true, &v, pct);
}

#[test]
fn fault_hci_weight_ignored_is_caught() {
    let r = run();
    let out = code_fault_run("hci_weight_ignored", "t3.15e8s-drive", &DRIVE_RESIM);
    let v = judge(
        "hci_weight_ignored",
        "max(5 %, 2 ps) vs direct drive-case ngspice -b (tables and HCI part)",
        &CELLS,
        &drive_items(&r.out),
        &drive_items(&out),
        pct,
    );
    record("hci_weight_ignored", false, &v, pct);
}

#[test]
fn fault_hci_weights_swapped_is_caught() {
    let r = run();
    let out = code_fault_run("hci_weights_swapped", "t3.15e8s-drive", &DRIVE_RESIM);
    let v = judge(
        "hci_weights_swapped",
        "max(5 %, 2 ps) vs direct drive-case ngspice -b (tables and HCI part)",
        &CELLS,
        &drive_items(&r.out),
        &drive_items(&out),
        pct,
    );
    record("hci_weights_swapped", false, &v, pct);
}

/// |difference| in seconds, as ps.
fn ps(v: f64) -> String {
    format!("{:.3} ps", v * 1e12)
}

#[test]
fn fault_hci_part_sign_is_caught() {
    let r = run();
    let out = code_fault_run("hci_part_sign", "t3.15e8s-drive", &[]);
    let v = judge(
        "hci_part_sign",
        "hci_part = drive - BTI-only to the last bit",
        &CELLS,
        &readback::hci_part_items(&r.out),
        &readback::hci_part_items(&out),
        ps,
    );
    record("hci_part_sign", false, &v, ps);
}

#[test]
fn fault_default_min_for_max_is_caught() {
    let r = run();
    let out = code_fault_run("default_min_for_max", "fresh", &[]);
    let v = judge(
        "default_min_for_max",
        "default group = largest state, value by value",
        &STATE_CELLS,
        &default_group_items(&lib(&r.fresh)),
        &default_group_items(&lib(&readback::run_libs(&out)[0])),
        ps,
    );
    record("default_min_for_max", false, &v, ps);
}

#[test]
fn fault_derate_inverted_is_caught() {
    let r = run();
    let out = code_fault_run("derate_inverted", "fresh", &[]);
    let v = judge(
        "derate_inverted",
        &format!(
            "report derate = Liberty aged / fresh within {:e}",
            spec::DERATE_READBACK_REL
        ),
        &CELLS,
        &readback::derate_items(&r.out),
        &readback::derate_items(&out),
        pct,
    );
    record("derate_inverted", false, &v, pct);
}

#[test]
fn fault_rank_by_min_is_caught() {
    let r = run();
    let out = code_fault_run("rank_by_min", "fresh", &[]);
    let v = judge(
        "rank_by_min",
        &format!(
            "ranking figure = largest Liberty cell-delay derate within {:e}",
            spec::DERATE_READBACK_REL
        ),
        &CELLS,
        &readback::derate_items(&r.out),
        &readback::derate_items(&out),
        pct,
    );
    record("rank_by_min", false, &v, pct);
}

#[test]
fn fault_tcl_rise_fall_swapped_is_caught() {
    let r = run();
    let out = code_fault_run("tcl_rise_fall_swapped", "fresh", &[]);
    let v = judge(
        "tcl_rise_fall_swapped",
        &format!(
            "derate.tcl factor = Liberty rule within {:e}",
            spec::DERATE_READBACK_REL
        ),
        &CELLS,
        &readback::tcl_items(&r.out),
        &readback::tcl_items(&out),
        pct,
    );
    record("tcl_rise_fall_swapped", false, &v, pct);
}

// ------------------------------------------------------------ data faults --

/// Writes `l` as the planted copy `name`.lib in the checks folder with a
/// header saying it is a deliberate test bug, what it breaks (`what`) and
/// which check must catch it (`check`), in place of riage's provenance
/// lines; OpenSTA must read it with no warning (the fault is in its values,
/// not its syntax). Returns its path.
fn planted_lib(name: &str, text: &str, what: &str, check: &str) -> PathBuf {
    let r = run();
    let p = r.workdir("faults").join(format!("{name}.lib"));
    std::fs::write(
        &p,
        common::planted_liberty(
            text,
            &format!("{what} (planted by tests/cells/faults.rs)"),
            check,
        ),
    )
    .unwrap();
    common::opensta_check_ok("read_lib_quiet", "read_lib_quiet", &[("RIAGE_LIB", &p)]);
    p
}

/// [`planted_lib`] of the fresh library after `edit`.
fn planted_edit(name: &str, what: &str, check: &str, edit: impl FnOnce(&mut Library)) -> PathBuf {
    let r = run();
    let mut l = lib(&r.fresh);
    edit(&mut l);
    let tmp = r.workdir("faults").join(format!("{name}.written"));
    liberty::write_library_file(&l, &tmp).unwrap();
    planted_lib(name, &std::fs::read_to_string(&tmp).unwrap(), what, check)
}

fn pin_timings<'a>(l: &'a mut Library, cell: &str, pin: &str) -> &'a mut Vec<Timing> {
    &mut l
        .cells
        .iter_mut()
        .find(|c| c.name == format!("sky130_fd_sc_hd__{cell}"))
        .unwrap_or_else(|| panic!("no cell {cell}"))
        .pins
        .iter_mut()
        .find(|p| p.name == pin)
        .unwrap_or_else(|| panic!("{cell}: no pin {pin}"))
        .timings
}

/// Median over the grid of |a / b - 1|.
fn median_rel(a: &liberty::Table, b: &liberty::Table) -> f64 {
    let v: Vec<f64> = a
        .values
        .iter()
        .flatten()
        .zip(b.values.iter().flatten())
        .map(|(x, y)| (x / y - 1.0).abs())
        .collect();
    riage::measure::median(&v)
}

#[test]
fn fault_rise_fall_swapped_is_caught_on_every_cell() {
    let r = run();
    // Per cell the first default group (no `when`) whose cell_rise and
    // cell_fall differ by more than the kit bound (median over the grid).
    let mut chosen: Vec<(String, String, String)> = Vec::new();
    let fresh = lib(&r.fresh);
    for c in CELLS {
        let cell = fresh.cell(&r.kit.cell_name(c)).unwrap();
        let pick = cell.pins.iter().find_map(|p| {
            p.timings.iter().find_map(|t| {
                let (Some(a), Some(b)) = (&t.cell_rise, &t.cell_fall) else {
                    return None;
                };
                (t.when.is_none()
                    && t.timing_type == "combinational"
                    && median_rel(a, b) > spec::KIT_MEDIAN_EXTRACTED)
                    .then(|| (c.to_string(), p.name.clone(), t.related_pin.clone()))
            })
        });
        match pick {
            Some(x) => chosen.push(x),
            None => panic!("{c}: no arc whose rise and fall differ by more than the kit bound"),
        }
    }
    let p = planted_edit(
        "rise_fall_swapped",
        "cell_rise and cell_fall exchanged on one arc of each cell",
        "the kit comparison (median <= 10 %)",
        |l| {
            for (c, pin, rel) in &chosen {
                let t = pin_timings(l, c, pin)
                    .iter_mut()
                    .find(|t| &t.related_pin == rel && t.when.is_none())
                    .unwrap();
                std::mem::swap(&mut t.cell_rise, &mut t.cell_fall);
            }
        },
    );
    for (c, pin, rel) in &chosen {
        println!("rise_fall_swapped: {c} {rel}->{pin}");
    }
    let v = judge(
        "rise_fall_swapped",
        "median |ours / kit - 1| <= 10 %",
        &CELLS,
        &kit_items(&r.fresh),
        &kit_items(&p),
        pct,
    );
    record("rise_fall_swapped", true, &v, pct);
}

#[test]
fn fault_unit_off_by_1000_is_caught_on_every_cell() {
    let r = run();
    let text = std::fs::read_to_string(&r.fresh).unwrap();
    for (name, from, to, what) in [
        (
            "time_unit_off_by_1000",
            "time_unit : \"1ns\";",
            "time_unit : \"1ps\";",
            "time_unit 1ps for tables written in ns",
        ),
        (
            "cap_unit_off_by_1000",
            "capacitive_load_unit (1, \"pf\");",
            "capacitive_load_unit (1, \"ff\");",
            "capacitive_load_unit ff for indices written in pF",
        ),
    ] {
        assert_eq!(
            text.matches(from).count(),
            1,
            "{name}: `{from}` in the fresh library"
        );
        let p = planted_lib(
            name,
            &text.replace(from, to),
            what,
            "the kit comparison (median <= 10 %)",
        );
        let v = judge(
            name,
            "median |ours / kit - 1| <= 10 %",
            &CELLS,
            &kit_items(&r.fresh),
            &kit_items(&p),
            pct,
        );
        record(name, true, &v, pct);
    }
}

#[test]
fn fault_wrong_timing_sense_is_caught_on_every_cell() {
    let r = run();
    let p = planted_edit(
        "wrong_timing_sense",
        "the timing_sense of one unate arc of each cell flipped",
        "OpenSTA's delay against riage's own table (0.1 %)",
        |l| {
            for (c, i, o) in readback::STA_ARCS {
                for t in pin_timings(l, c, o)
                    .iter_mut()
                    .filter(|t| t.related_pin == i)
                {
                    t.timing_sense = Some(match t.timing_sense {
                        Some(TimingSense::PositiveUnate) => TimingSense::NegativeUnate,
                        Some(TimingSense::NegativeUnate) => TimingSense::PositiveUnate,
                        s => panic!("{c} {i}->{o}: sense {s:?} is not unate"),
                    });
                }
            }
        },
    );
    let fresh = lib(&r.fresh);
    let wd = r.workdir("faults_sta");
    let v = judge(
        "wrong_timing_sense",
        "OpenSTA delay = table within 0.1 %, same output edge",
        &CELLS,
        &readback::sta_arc_items(&r.fresh, &fresh, &wd),
        &readback::sta_arc_items(&p, &fresh, &wd),
        pct,
    );
    record("wrong_timing_sense", true, &v, pct);
}

#[test]
fn fault_when_on_the_wrong_state_is_caught() {
    let r = run();
    let p = planted_edit(
        "when_wrong_state",
        "the `when` and `sdf_cond` of two states of one arc of each state-dependent cell exchanged",
        "the state groups against direct runs in their states (max(5 %, 2 ps))",
        |l| {
            for (c, i, o) in [
                ("a2bb2oi_1", "A1_N", "Y"),
                ("mux2_1", "A0", "X"),
                ("fa_2", "A", "SUM"),
            ] {
                let ts = pin_timings(l, c, o);
                let idx: Vec<usize> = (0..ts.len())
                    .filter(|&k| {
                        ts[k].related_pin == i
                            && ts[k].when.is_some()
                            && ts[k].timing_sense == Some(TimingSense::PositiveUnate)
                    })
                    .collect();
                assert!(
                    idx.len() >= 2,
                    "{c} {i}->{o}: {} positive states",
                    idx.len()
                );
                let (a, b) = (idx[0], idx[1]);
                let (wa, sa) = (ts[a].when.clone(), ts[a].sdf_cond.clone());
                ts[a].when = ts[b].when.clone();
                ts[a].sdf_cond = ts[b].sdf_cond.clone();
                ts[b].when = wa;
                ts[b].sdf_cond = sa;
            }
        },
    );
    let v = judge(
        "when_wrong_state",
        "max(5 %, 2 ps) vs direct runs in the stated state",
        &STATE_CELLS,
        &state_group_items(&lib(&r.fresh), false),
        &state_group_items(&lib(&p), false),
        pct,
    );
    record("when_wrong_state", false, &v, pct);
}

#[test]
fn fault_non_unate_senses_exchanged_is_caught() {
    let r = run();
    let p = planted_edit(
        "non_unate_senses_exchanged",
        "the tables of the positive_unate and negative_unate groups of mux2_1 S->X and fa_2 A->SUM exchanged",
        "the state groups against direct runs in their states (max(5 %, 2 ps))",
        |l| {
            for (c, i, o) in [("mux2_1", "S", "X"), ("fa_2", "A", "SUM")] {
                let ts = pin_timings(l, c, o);
                let of = |s: TimingSense| -> Vec<usize> {
                    (0..ts.len())
                        .filter(|&k| ts[k].related_pin == i && ts[k].timing_sense == Some(s))
                        .collect()
                };
                let (pos, neg) = (
                    of(TimingSense::PositiveUnate),
                    of(TimingSense::NegativeUnate),
                );
                assert_eq!(pos.len(), neg.len(), "{c} {i}->{o}");
                for (a, b) in pos.into_iter().zip(neg) {
                    let (ta, tb) = (ts[a].clone(), ts[b].clone());
                    for (dst, src) in [(a, &tb), (b, &ta)] {
                        let t = &mut ts[dst];
                        t.cell_rise = src.cell_rise.clone();
                        t.cell_fall = src.cell_fall.clone();
                        t.rise_transition = src.rise_transition.clone();
                        t.fall_transition = src.fall_transition.clone();
                    }
                }
            }
        },
    );
    let v = judge(
        "non_unate_senses_exchanged",
        "max(5 %, 2 ps) vs direct runs in the stated state",
        &["mux2_1", "fa_2"],
        &state_group_items(&lib(&r.fresh), false),
        &state_group_items(&lib(&p), false),
        pct,
    );
    record("non_unate_senses_exchanged", false, &v, pct);
}

/// The extracted (C-only, LVS) netlist of `cell` with the `l=` of its
/// first transistor doubled, and that transistor's name.
fn l_doubled(text: &str, cell: &str) -> (String, String) {
    let mut dev = None;
    let lines: Vec<String> = text
        .lines()
        .map(|line| {
            if dev.is_none() && line.starts_with('X') {
                let w: Vec<String> = line
                    .split_whitespace()
                    .map(|t| match t.strip_prefix("l=") {
                        Some(v) => {
                            let l: f64 = v.parse().unwrap_or_else(|_| panic!("{cell}: {line}"));
                            format!("l={}", 2.0 * l)
                        }
                        None => t.to_string(),
                    })
                    .collect();
                if w.join(" ") != line.split_whitespace().collect::<Vec<_>>().join(" ") {
                    dev = Some(w[0].clone());
                    return w.join(" ");
                }
            }
            line.to_string()
        })
        .collect();
    let dev = dev.unwrap_or_else(|| panic!("{cell}: no transistor with l= in the netlist"));
    (lines.join("\n") + "\n", dev)
}

#[test]
fn fault_l_doubled_is_caught_on_every_cell() {
    let r = run();
    let wd = r.workdir("faults_lvs");
    let mut verdicts = Vec::new();
    for c in CELLS {
        let full = r.kit.cell_name(c);
        let w: serde_json::Value = serde_json::from_str(
            &std::fs::read_to_string(r.out.join("runs").join(c).join("worker.json")).unwrap(),
        )
        .unwrap();
        assert_eq!(w["lvs"]["clean"], true, "{c}: the real extraction's LVS");
        let src = r
            .out
            .join("runs")
            .join(c)
            .join("extract")
            .join(format!("{full}.c.spice"));
        let (text, dev) = l_doubled(&std::fs::read_to_string(&src).unwrap(), c);
        let p = wd.join(format!("{full}.c.spice"));
        std::fs::write(
            &p,
            format!(
                "* Deliberate test bug (planted by tests/cells/faults.rs): transistor {dev}'s L doubled\n* in riage's extraction of {full}. LVS against the kit's netlist must catch it.\n{text}"
            ),
        )
        .unwrap();
        let cwd = wd.join(c);
        std::fs::create_dir_all(&cwd).unwrap();
        let lvs = riage::extract::lvs(&r.kit, &full, &p, &cwd).unwrap();
        let caught = !lvs.is_clean() && !lvs.property_errors.is_empty();
        println!(
            "FAULT l_doubled on {c}: {full} {dev} LVS {} (property errors {:?}) (bound: LVS clean) -> {}",
            if lvs.is_clean() { "clean" } else { "not clean" },
            lvs.property_errors,
            if caught { "CAUGHT" } else { "MISSED" }
        );
        verdicts.push(Verdict {
            cell: c.to_string(),
            caught,
            key: format!("{full} {dev}"),
            value: 1.0,
        });
    }
    assert!(verdicts.iter().all(|v| !v.key.is_empty()));
    record("l_doubled", true, &verdicts, pct);
}

// ------------------------------------------------------- the verdict itself --

/// (key, figure, met within 5 %) for the verdict's own cases.
fn item(key: &str, v: f64) -> Item {
    (format!("sky130_fd_sc_hd__{key}"), v, v <= 0.05)
}

/// A fault is caught on a cell by an item just past the bound that the real
/// output meets; an item just inside is not, nor one the real output
/// already misses; each cell is judged on its own items.
#[test]
fn verdict_counts_only_items_the_fault_pushes_past_the_bound() {
    let real = [
        item("inv_1 A->Y cell_rise", 0.01),
        item("inv_1 A->Y cell_fall", 0.02),
        item("buf_8 A->X cell_rise", 0.06),
        item("buf_8 A->X cell_fall", 0.01),
    ];
    let faulty = [
        item("inv_1 A->Y cell_rise", 0.0501),
        item("inv_1 A->Y cell_fall", 0.02),
        item("buf_8 A->X cell_rise", 0.1),
        item("buf_8 A->X cell_fall", 0.0499),
    ];
    let v = judge("test", "5 %", &["inv_1", "buf_8"], &real, &faulty, pct);
    assert!(v[0].caught && v[0].key.ends_with("inv_1 A->Y cell_rise"));
    assert!(
        !v[1].caught,
        "buf_8: only a real miss grew, the other item is inside"
    );
    assert!(
        v[1].key.ends_with("buf_8 A->X cell_rise"),
        "the item moved most"
    );
}

/// Of two catching items the larger figure is reported, whichever comes
/// first.
#[test]
fn verdict_reports_the_largest_catching_item_in_either_order() {
    let real = [item("inv_1 A->Y a", 0.01), item("inv_1 A->Y b", 0.01)];
    for (a, b, want) in [(0.2, 0.1, "a"), (0.1, 0.2, "b")] {
        let faulty = [item("inv_1 A->Y a", a), item("inv_1 A->Y b", b)];
        let v = judge("test", "5 %", &["inv_1"], &real, &faulty, pct);
        assert!(v[0].caught && v[0].key.ends_with(want), "{a} {b}");
        assert_eq!(v[0].value, a.max(b));
    }
}

/// A cell with no item, or a faulty check with other items than the real
/// one, cannot be judged: a panic, never a verdict.
#[test]
fn verdict_refuses_what_it_cannot_judge() {
    let real = [item("inv_1 A->Y cell_rise", 0.01)];
    let no_cell = std::panic::catch_unwind(|| {
        judge("test", "5 %", &["buf_8"], &real, &real, pct);
    });
    assert!(no_cell.is_err());
    let other = [item("inv_1 A->Y cell_fall", 0.01)];
    let differ = std::panic::catch_unwind(|| {
        judge("test", "5 %", &["inv_1"], &real, &other, pct);
    });
    assert!(differ.is_err());
    let none: [Item; 0] = [];
    assert!(
        std::panic::catch_unwind(|| judge("test", "5 %", &["inv_1"], &none, &none, pct)).is_err()
    );
}
