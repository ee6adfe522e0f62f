//! Issue 9: the three-state buffer ebufn_4 (Z = A while TE_B is low, high
//! impedance while TE_B is high), in the same `riage run` as the other
//! cells (tests/cells.rs; ebufn_4 is not named in the aged sample, so it is
//! aged in full, BTI-only and drive case). Its arcs: A->Z combinational
//! (TE_B low), TE_B->Z three_state_enable and three_state_disable
//! (README, "Three-state cells", for the measurement rule). Each check
//! prints its figures; a figure not met is a row of UNMET.md.

use super::*;
use riage::check::tristate::{self, Condition, TristateCell};

const EBUFN: &str = "ebufn_4";

/// The arcs of ebufn_4 as the cell description derives them: A->Z,
/// TE_B->Z enable, TE_B->Z disable.
fn ebufn_arcs() -> Vec<Arc> {
    let a = cells::arcs(cells::spec(EBUFN).unwrap()).unwrap();
    assert_eq!(a.len(), 3, "{a:?}");
    a
}

/// The timing group of `lib`'s ebufn_4 pin Z with related pin `rel` and
/// `timing_type` `tt` (the one group of each).
fn group<'a>(lib: &'a Library, rel: &str, tt: &str) -> &'a Timing {
    let c = lib.cell(&kit().cell_name(EBUFN)).unwrap();
    let z = c.pin("Z").unwrap();
    let g: Vec<&Timing> = z
        .timings
        .iter()
        .filter(|t| t.related_pin == rel && t.timing_type == tt)
        .collect();
    assert_eq!(g.len(), 1, "{rel} {tt}: {} groups", g.len());
    g[0]
}

/// Z's `capacitance` in `lib` (F): its index counts it.
fn z_cap_f(lib: &Library) -> f64 {
    let c = lib.cell(&kit().cell_name(EBUFN)).unwrap();
    c.pin("Z").unwrap().capacitance.unwrap() * lib.header.units.cap_f
}

/// The three-state cell for the direct decks, on the run's extracted
/// netlist.
fn cell<'a>(r: &'a Run, net: &'a Path) -> TristateCell<'a> {
    TristateCell::ebufn(&r.kit, &r.corner, EBUFN, net).unwrap()
}

/// (slew s, external load F) the tables never saw: two geometric midpoints
/// and one in the last interval of both axes.
fn unseen_ebufn(g: &riage::charact::Grid) -> [(f64, f64); 3] {
    let [a, b] = unseen(g);
    let (s, l) = (&g.slews, &g.loads);
    [a, b, ((s[5] * s[6]).sqrt(), (l[5] * l[6]).sqrt())]
}

#[test]
fn ebufn_lvs_is_clean() {
    let r = run();
    let w: serde_json::Value = serde_json::from_str(
        &std::fs::read_to_string(r.out.join("runs").join(EBUFN).join("worker.json")).unwrap(),
    )
    .unwrap();
    println!(
        "LVS {EBUFN}: {} (property errors: {})",
        w["lvs"]["summary"], w["lvs"]["property_errors"]
    );
    assert_eq!(w["lvs"]["clean"], true, "{}", w["lvs"]);
    assert!(w["lvs"]["property_errors"].as_array().unwrap().is_empty());
}

/// OpenSTA reads every library with no warning and lists ebufn_4's pins
/// (Z `tristate`, its enable `!TE_B`) and its arc sets: A->Z combinational,
/// TE_B->Z `tristate enable` (fall/rise, fall/fall: Z to 1 and Z to 0 on a
/// falling TE_B) and `tristate disable` (rise/rise, rise/fall: 0 to Z and 1
/// to Z on a rising TE_B), as tests/sta/read_ebufn.ok.
#[test]
fn ebufn_opensta_lists_its_three_state_arcs() {
    let r = run();
    for (label, lib) in r.libs() {
        common::opensta_check("read_ebufn", &[("RIAGE_LIB", lib)]);
        println!("OpenSTA listed ebufn_4's three-state arcs in {label} as read_ebufn.ok");
    }
}

/// Z's function and three_state, its capacitance, the external loads
/// (the kit's index less the kit's Z capacitance), every Z table's index
/// (those loads plus riage's own Z capacitance), max_capacitance (the
/// largest index point) and the disable transitions (scalar 0), in every
/// library.
#[test]
fn ebufn_z_pin_and_its_index() {
    let r = run();
    let full = r.kit.cell_name(EBUFN);
    let kit_cell = liberty::kit_cell(&kit_lib(), &full).unwrap();
    let kit_cz = kit_cell.pin("Z").unwrap().capacitance.unwrap() * r.corner.header.units.cap_f;
    let kit_grid = flow::kit_output_grid(&r.kit, &r.corner, &full, Some("Z")).unwrap();
    let g = r.grid(EBUFN, "Z");
    assert_eq!(g.loads.len(), 7);
    for (ours, k) in g.loads.iter().zip(&kit_grid.loads) {
        assert!(spec::written_equal(*ours, k - kit_cz), "{ours:e} vs {k:e}");
    }
    println!(
        "ebufn_4 Z: external loads {:?} fF (kit index less the kit's Z capacitance {:.4} fF)",
        g.loads.iter().map(|x| x * 1e15).collect::<Vec<_>>(),
        kit_cz * 1e15
    );
    for (label, path) in r.libs() {
        let lib = liberty::read_library(path).unwrap();
        let u = &lib.header.units;
        let c = lib.cell(&full).unwrap();
        let z = c.pin("Z").unwrap();
        assert_eq!(z.function.as_deref(), Some("(A)"));
        assert_eq!(z.three_state.as_deref(), Some("(TE_B)"));
        let cz = z_cap_f(&lib);
        let (rc, fc) = (
            z.rise_capacitance.unwrap() * u.cap_f,
            z.fall_capacitance.unwrap() * u.cap_f,
        );
        assert!(spec::written_equal(cz, 0.5 * (rc + fc)), "{label}");
        assert_eq!(z.timings.len(), 3, "{label}");
        for t in &z.timings {
            for (name, tab) in t.tables() {
                let tab = tab.unwrap();
                if t.timing_type == "three_state_disable" && name.ends_with("_transition") {
                    assert!(tab.index_1.is_empty() && tab.index_2.is_empty());
                    assert_eq!(tab.values, vec![vec![0.0]], "{label} {name}");
                    continue;
                }
                for (x, l) in tab.index_2.iter().zip(&g.loads) {
                    assert!(spec::written_equal(x * u.cap_f, l + cz), "{label} {name}");
                }
            }
        }
        let mc = z.max_capacitance.unwrap() * u.cap_f;
        assert!(spec::written_equal(mc, g.loads[6] + cz), "{label}");
        println!(
            "{label}: Z capacitance {:.4} fF (rise {:.4}, fall {:.4}), index_2 from {:.4} to {:.4} fF, max_capacitance {:.4} pF",
            cz * 1e15,
            rc * 1e15,
            fc * 1e15,
            (g.loads[0] + cz) * 1e15,
            (g.loads[6] + cz) * 1e15,
            mc * 1e12
        );
    }
}

/// Fresh tables vs the kit's per arc class and table, both at the same
/// external load (each library's index counts its own Z capacitance):
/// median |error| <= 10 % (kind `ebufn-kit-median`). The disable
/// transitions are scalar 0 in both and compared exactly.
#[test]
fn ebufn_fresh_tables_agree_with_the_kit() {
    let r = run();
    let errs = check::compare_with_kit(&r.fresh, &kit_lib()).unwrap();
    let mut measured = Vec::new();
    println!("ebufn_4 fresh vs kit tt_025C_1v80 at the same external load:");
    for e in errs.iter().filter(|e| e.cell.ends_with(EBUFN)) {
        println!(
            "  {:42} {:16} median |e| {:>7}  signed {:>7}  worst {:>8} at slew {:.4} ns, index {:.4} pF",
            e.arc,
            e.table,
            pct(e.median_abs),
            pct(e.median_signed),
            pct(e.worst),
            e.worst_at.0 * 1e9,
            e.worst_at.1 * 1e12,
        );
        measured.push((
            e.key(),
            e.median_abs,
            spec::kit_median_ok(e.median_abs, spec::Netlist::Extracted),
        ));
    }
    // A->Z and enable: four tables each; disable: its two delays.
    assert_eq!(measured.len(), 10, "{measured:?}");
    assert_unmet_true("ebufn-kit-median", &measured);
}

/// One direct run of an ebufn_4 arc class at (slew s, external load F)
/// with `off`: the Liberty tables it gives, in the order of [`TABLES`]
/// (`None` for a disable transition, which is not measured).
fn direct_values(r: &Run, kind: &str, s: f64, l: f64, off: &Offset, wd: &Path) -> [Option<f64>; 4] {
    let net = r.netlist(EBUFN);
    let c = cell(r, &net);
    let cond = Condition::from(off);
    match kind {
        "combinational" => {
            let a = &ebufn_arcs()[0];
            let da = DirectArc::new(&r.kit, &r.corner, EBUFN, &net, a).unwrap();
            let p = direct::arc_point(&da, s, l, off, wd).unwrap_or_else(|e| panic!("{e}"));
            p.values().map(Some)
        }
        "three_state_enable" => {
            let hi = tristate::enable_point(&c, true, s, l, cond, wd).unwrap();
            let lo = tristate::enable_point(&c, false, s, l, Condition::from(off), wd).unwrap();
            [
                Some(hi.delay_s),
                Some(lo.delay_s),
                Some(hi.transition_s),
                Some(lo.transition_s),
            ]
        }
        _ => {
            let zr = tristate::disable_point(&c, false, s, l, cond, wd).unwrap();
            let zf = tristate::disable_point(&c, true, s, l, Condition::from(off), wd).unwrap();
            [Some(zr.delay_s), Some(zf.delay_s), None, None]
        }
    }
}

const KINDS: [(&str, &str); 3] = [
    ("A", "combinational"),
    ("TE_B", "three_state_enable"),
    ("TE_B", "three_state_disable"),
];

/// Direct BTI-only (t = 3.15e8 s) runs of ebufn_4 for each arc class at
/// the three points of [`unseen_ebufn`], once per test binary: (related
/// pin, kind, slew s, external load F, values).
#[allow(clippy::type_complexity)]
fn aged_directs() -> &'static [(&'static str, &'static str, f64, f64, [Option<f64>; 4])] {
    static D: OnceLock<Vec<(&'static str, &'static str, f64, f64, [Option<f64>; 4])>> =
        OnceLock::new();
    D.get_or_init(|| {
        let r = run();
        let off = Offset::bti(&example_bti(), T_S).unwrap();
        let wd = r.workdir("ebufn_direct");
        let g = r.grid(EBUFN, "Z");
        let jobs: Vec<(&str, &str, f64, f64)> = KINDS
            .iter()
            .flat_map(|(rel, kind)| {
                unseen_ebufn(&g)
                    .into_iter()
                    .map(move |(s, l)| (*rel, *kind, s, l))
            })
            .collect();
        let points = par_map(&jobs, |(_, kind, s, l)| {
            direct_values(r, kind, *s, *l, &off, &wd)
        });
        jobs.into_iter()
            .zip(points)
            .map(|((rel, kind, s, l), p)| (rel, kind, s, l, p))
            .collect()
    })
}

/// The ebufn_4 aged check on the BTI-only library `aged`: each arc class
/// against [`aged_directs`], looked up at the external load plus `aged`'s
/// own Z capacitance, worst beyond 2 ps per arc class and table with its
/// verdict (max(5 %, 2 ps)).
pub(super) fn aged_direct_items(aged: &Library, print: bool) -> Vec<super::readback::Item> {
    let cz = z_cap_f(aged);
    let mut worst = common::Worst::default();
    let full = kit().cell_name(EBUFN);
    for (rel, kind, s, l, p) in aged_directs() {
        let t = group(aged, rel, kind);
        for (table, d) in TABLES.iter().zip(p) {
            let Some(d) = d else { continue };
            let v = lookup(aged, t, table, *s, *l + cz);
            let e = v / d - 1.0;
            if print {
                println!(
                    "  {rel}->Z {kind:20} {table:16} slew {:.4} ns load {:.4} pF: table {:8.2} ps direct {:8.2} ps error {:>7}",
                    s * 1e9,
                    l * 1e12,
                    v * 1e12,
                    d * 1e12,
                    pct(e)
                );
            }
            let arc = if *kind == "combinational" {
                format!("{rel}->Z")
            } else {
                format!("{rel}->Z {kind}")
            };
            worst.add(format!("{full} {arc} {table}"), e, v - d);
        }
    }
    worst.items()
}

/// The BTI-aged library (t = 3.15e8 s, EXAMPLE law) against direct
/// `ngspice -b` runs of the aged extracted cell, for each arc class at
/// three points the tables never saw (one in the last interval of both
/// axes), looked up at the external load plus the library's own Z
/// capacitance: worst <= max(5 %, 2 ps) per arc class and table (kind
/// `ebufn-direct-worst`).
#[test]
fn ebufn_aged_tables_agree_with_direct_runs() {
    let r = run();
    let aged = liberty::read_library(&r.bti).unwrap();
    println!("ebufn_4 aged (t3.15e8s) vs direct ngspice -b runs:");
    let measured = common::print_worst(&aged_direct_items(&aged, true));
    assert_eq!(measured.len(), 10, "{measured:?}");
    assert_unmet_true("ebufn-direct-worst", &measured);
}

/// Pin capacitances of ebufn_4 in the fresh library against independent
/// `ngspice -b` runs: A on its arc A->Z (20 ns ramps, `.meas INTEG`); TE_B
/// in the enable run's form (A high, Z pulled low, TE_B falling then
/// rising at the grid's middle slew and load; the disable edge's charge
/// over the edge and `spec::TRISTATE_CHARGE_TAIL_S` after it, as the
/// session takes it); Z in high impedance (20 ns ramps through the hold
/// resistor, the larger of its two data states per edge, as the session
/// takes them): within 0.5 % (kind `ebufn-pincap`).
#[test]
fn ebufn_pin_caps_agree_with_an_independent_run() {
    let r = run();
    let fresh = liberty::read_library(&r.fresh).unwrap();
    let u = &fresh.header.units;
    let full = r.kit.cell_name(EBUFN);
    let c = fresh.cell(&full).unwrap();
    let net = r.netlist(EBUFN);
    let wd = r.workdir("ebufn_pincap");
    let g = r.grid(EBUFN, "Z");
    let a = &ebufn_arcs()[0];
    let da = DirectArc::new(&r.kit, &r.corner, EBUFN, &net, a).unwrap();
    let pa = riage::check::pincap::pin_cap(&da, g.loads[g.loads.len() / 2], &Offset::fresh(), &wd)
        .unwrap_or_else(|e| panic!("{e}"));
    let tc = cell(r, &net);
    let zs: Vec<riage::check::pincap::PinCapPoint> = [false, true]
        .iter()
        .map(|h| tristate::z_cap(&tc, *h, Condition::from(&Offset::fresh()), &wd).unwrap())
        .collect();
    let z_rise = zs
        .iter()
        .map(|p| p.rise_f)
        .fold(f64::NEG_INFINITY, f64::max);
    let z_fall = zs
        .iter()
        .map(|p| p.fall_f)
        .fold(f64::NEG_INFINITY, f64::max);
    let pt = tristate::enable_pin_cap_with_hold(
        &tc,
        g.slews[g.slews.len() / 2],
        g.loads[g.loads.len() / 2],
        spec::TRISTATE_CHARGE_TAIL_S,
        Condition::from(&Offset::fresh()),
        &wd,
    )
    .unwrap();
    let mut measured = Vec::new();
    for (pin, ind_rise, ind_fall) in [
        ("A", pa.rise_f, pa.fall_f),
        ("TE_B", pt.rise_f, pt.fall_f),
        ("Z", z_rise, z_fall),
    ] {
        let p = c.pin(pin).unwrap();
        for (attr, ours, ind) in [
            (
                "rise_capacitance",
                p.rise_capacitance.unwrap() * u.cap_f,
                ind_rise,
            ),
            (
                "fall_capacitance",
                p.fall_capacitance.unwrap() * u.cap_f,
                ind_fall,
            ),
            (
                "capacitance",
                p.capacitance.unwrap() * u.cap_f,
                0.5 * (ind_rise + ind_fall),
            ),
        ] {
            let rel = ours / ind - 1.0;
            println!(
                "  {full} {pin:4} {attr:17} ours {:7.4} fF independent {:7.4} fF diff {:+.3} %",
                ours * 1e15,
                ind * 1e15,
                rel * 100.0
            );
            measured.push((
                format!("{full} {pin} {attr}"),
                rel.abs(),
                spec::pincap_ok(rel),
            ));
        }
    }
    for (h, p) in [false, true].iter().zip(&zs) {
        println!(
            "  Z in high impedance with A={}: rise {:.4} fF fall {:.4} fF",
            u8::from(*h),
            p.rise_f * 1e15,
            p.fall_f * 1e15
        );
    }
    assert_eq!(measured.len(), 9);
    assert_unmet_true("ebufn-pincap", &measured);
}

/// The derate report lists ebufn_4's arcs: A->Z and the enable arc with
/// every table, the disable arc with its two delays, for BTI-only, drive
/// and HCI part; the ranking leaves the disable arc out.
#[test]
fn ebufn_derate_report_lists_its_arcs() {
    let r = run();
    let mut rd = csv::Reader::from_path(r.out.join("report/derate.csv")).unwrap();
    let h = rd.headers().unwrap().clone();
    let col = |n: &str| h.iter().position(|x| x == n).unwrap();
    let (cell_c, tt_c, table_c, mech_c, rank_c) = (
        col("cell"),
        col("timing_type"),
        col("table"),
        col("mechanism"),
        col("rank"),
    );
    let full = r.kit.cell_name(EBUFN);
    let mut rows: BTreeMap<(String, String), usize> = BTreeMap::new();
    for row in rd.records() {
        let row = row.unwrap();
        if row[cell_c] != full {
            continue;
        }
        *rows
            .entry((row[tt_c].to_string(), row[mech_c].to_string()))
            .or_default() += 1;
        if row[tt_c] == *"three_state_disable" {
            assert!(row[table_c].starts_with("cell_"), "{row:?}");
            assert!(
                row[rank_c].is_empty(),
                "a disable arc is not ranked: {row:?}"
            );
        } else {
            assert!(!row[rank_c].is_empty(), "{row:?}");
        }
    }
    println!("derate.csv rows of ebufn_4 by (timing_type, mechanism): {rows:?}");
    for (_, kind) in KINDS {
        for mech in ["bti_only", "drive", "hci_part"] {
            let want = if kind == "three_state_disable" { 2 } else { 4 };
            assert_eq!(
                rows.get(&(kind.to_string(), mech.to_string())),
                Some(&want),
                "{kind} {mech}"
            );
        }
    }
}

// ------------------------------------------------------ planted faults --

/// The middle grid point (slew s, external load F).
fn mid(r: &Run) -> (f64, f64) {
    let g = r.grid(EBUFN, "Z");
    (g.slews[3], g.loads[3])
}

/// The worst direct-run excess of `lib`'s TE_B->Z group of timing type
/// `kind` at the middle point against direct runs of that arc class
/// (fresh): (figure, met).
fn kind_vs_direct(r: &Run, lib: &Library, kind: &str, d: &[Option<f64>; 4]) -> (f64, bool) {
    let (s, l) = mid(r);
    let t = group(lib, "TE_B", kind);
    let mut w = common::Worst::default();
    for (table, dv) in TABLES.iter().zip(d) {
        let Some(dv) = dv else { continue };
        let v = lookup(lib, t, table, s, l + z_cap_f(lib));
        w.add(table.to_string(), v / dv - 1.0, v - dv);
    }
    let m = w.measured();
    (
        m.iter().map(|x| x.1).fold(0.0, f64::max),
        m.iter().all(|x| x.2),
    )
}

/// The level of `pin` that `three_state` (`(TE_B)` or `(!TE_B)`, as a
/// library states it) makes high impedance.
fn high_z_level(three_state: &str, pin: &str) -> bool {
    let s = three_state.trim_matches(|c| c == '(' || c == ')').trim();
    if s == pin {
        true
    } else if s == format!("!{pin}") {
        false
    } else {
        panic!("three_state `{three_state}` is not ({pin}) or (!{pin})")
    }
}

/// A planted copy of the fresh library with `edit` applied to its text
/// (header: a deliberate test bug, `what` it breaks, the `check` that must
/// catch it), read back.
fn edited(r: &Run, name: &str, what: &str, check: &str, edit: impl Fn(&str) -> String) -> Library {
    let text = std::fs::read_to_string(&r.fresh).unwrap();
    let new = edit(&text);
    assert_ne!(new, text, "{name}: the edit changed nothing");
    let p = r.workdir("ebufn_faults").join(format!("{name}.lib"));
    std::fs::write(
        &p,
        common::planted_liberty(
            &new,
            &format!("{what} (planted by tests/cells/ebufn.rs)"),
            check,
        ),
    )
    .unwrap();
    // OpenSTA reads it cleanly: the fault is caught by a value, not by
    // the reader.
    common::opensta_check_ok("read_lib_quiet", "read_lib_quiet", &[("RIAGE_LIB", &p)]);
    liberty::read_library(&p).unwrap()
}

/// Three planted faults, each caught by a value on the named arc, each
/// check passing on the true library or run:
/// - enable and disable swapped (an edited copy of the fresh library:
///   the two `timing_type`s exchanged): the enable group against direct
///   enable runs at the middle point;
/// - three_state polarity inverted (`three_state : "(!TE_B)"`): a direct
///   run in the state the library calls high impedance must find the
///   output off (largest current through the held output <= 1 uA);
/// - disable measured from the wrong level (tests/faults/
///   disable_wrong_level.patch, a code fault: 0 to Z measured from 1): the
///   patched riage's `cell_rise` of the disable arc at the middle point
///   against the direct 0 to Z run.
#[test]
fn ebufn_planted_faults_are_caught() {
    let r = run();
    let fresh = liberty::read_library(&r.fresh).unwrap();
    let wd = r.workdir("ebufn_faults");
    let (s, l) = mid(r);
    let f = Offset::fresh();
    let en = direct_values(r, "three_state_enable", s, l, &f, &wd);
    let dis = direct_values(r, "three_state_disable", s, l, &f, &wd);
    let mut verdicts = Vec::new();

    // Enable and disable swapped.
    let swapped = edited(
        r,
        "enable_disable_swapped",
        "ebufn_4's three_state_enable and three_state_disable timing types exchanged",
        "the enable group against direct enable runs (max(5 %, 2 ps))",
        |t| {
            t.replace("three_state_enable", "@@")
                .replace("three_state_disable", "three_state_enable")
                .replace("@@", "three_state_disable")
        },
    );
    let truth = kind_vs_direct(r, &fresh, "three_state_enable", &en);
    let fault = kind_vs_direct(r, &swapped, "three_state_enable", &en);
    assert!(truth.1, "true library's enable group misses: {truth:?}");
    verdicts.push((
        "enable and disable swapped (ebufn_4 TE_B->Z three_state_enable, worst beyond 2 ps)",
        fault.0,
        common::fault_caught(fault.1),
    ));

    // three_state polarity inverted.
    let inverted = edited(
        r,
        "three_state_inverted",
        "ebufn_4's three_state polarity inverted",
        "the current in the stated high-impedance state",
        |t| t.replace("three_state : \"(TE_B)\"", "three_state : \"(!TE_B)\""),
    );
    let net = r.netlist(EBUFN);
    let c = cell(r, &net);
    let highz = |lib: &Library| {
        let z = lib.cell(&r.kit.cell_name(EBUFN)).unwrap().pin("Z").unwrap();
        let level = high_z_level(z.three_state.as_deref().unwrap(), "TE_B");
        tristate::highz_current(&c, level, Condition::from(&f), &wd)
            .unwrap()
            .largest_a()
    };
    let (i_true, i_fault) = (highz(&fresh), highz(&inverted));
    println!(
        "  stated high-impedance state: true library {i_true:.3e} A, three_state (!TE_B) {i_fault:.3e} A (gate {:.0e} A)",
        spec::HIGHZ_CURRENT_MAX_A
    );
    assert!(spec::highz_ok(i_true), "true library: {i_true:e} A");
    verdicts.push((
        "three_state polarity inverted (ebufn_4 Z three_state, current in the stated high-Z state, A)",
        i_fault,
        common::fault_caught(spec::highz_ok(i_fault)),
    ));

    // Disable measured from the wrong level: the patched riage's unit.
    let patched = common::patched_exe(
        &Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/faults/disable_wrong_level.patch"),
    );
    let row = |exe: &Path, name: &str| -> f64 {
        let dir = wd.join(name);
        let _ = std::fs::remove_dir_all(&dir);
        std::fs::create_dir_all(&dir).unwrap();
        let src = r.out.join("runs").join(EBUFN);
        for f in ["extract", "worker.json"] {
            let o = Command::new("cp")
                .arg("-r")
                .arg(src.join(f))
                .arg(&dir)
                .status()
                .unwrap();
            assert!(o.success());
        }
        let deck = format!("{}.sp", r.kit.cell_name(EBUFN));
        std::fs::copy(src.join(&deck), dir.join(&deck)).unwrap();
        // worker.json names its deck and netlist by absolute path: point
        // them at the copies.
        let w = std::fs::read_to_string(dir.join("worker.json")).unwrap();
        let w = w.replace(&src.display().to_string(), &dir.display().to_string());
        std::fs::write(dir.join("worker.json"), w).unwrap();
        let o = Command::new(exe)
            .args(["units", "--run-dir"])
            .arg(&dir)
            .args(["--offsets", "fresh:0e0:-"])
            .args(["--units", "fresh__TE_B-Z.disable__s3"])
            .output()
            .unwrap();
        assert!(
            o.status.success(),
            "{name}: {}",
            String::from_utf8_lossy(&o.stderr)
        );
        let u: serde_json::Value = serde_json::from_str(
            &std::fs::read_to_string(dir.join("units/fresh__TE_B-Z.disable__s3.json")).unwrap(),
        )
        .unwrap();
        u["data"]["cell_rise"][3].as_f64().unwrap()
    };
    let d = dis[0].unwrap();
    let judge = |v: f64| (v / d - 1.0, spec::direct_ok(v / d - 1.0, v - d));
    let t = judge(row(Path::new(common::exe()), "disable_true"));
    let p = judge(row(&patched, "disable_wrong_level"));
    println!(
        "  disable 0->Z at the middle point vs direct: true riage {}, patched {}",
        pct(t.0),
        pct(p.0)
    );
    assert!(t.1, "the true riage's disable cell_rise misses: {t:?}");
    verdicts.push((
        "disable measured from the wrong level (ebufn_4 TE_B->Z three_state_disable cell_rise)",
        p.0.abs(),
        common::fault_caught(p.1),
    ));

    for (name, v, caught) in &verdicts {
        println!(
            "  planted fault: {name}: {v:.4e} -> {}",
            if *caught { "caught" } else { "NOT caught" }
        );
    }
    assert_eq!(verdicts.len(), 3);
    for (name, _, caught) in verdicts {
        assert!(caught, "planted fault not caught: {name}");
    }
}
