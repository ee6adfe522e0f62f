//! The drive-case point (issue 6's use condition: the aged value at a grid
//! point is the delay of a cell stressed switching at that same slew and
//! load), in the session (`Bench::drive_point`) and in separate `ngspice -b`
//! processes (`check::direct::drive_point`), which each measure their own
//! stage slews and compute each device's shift from them.
//!
//! The laws are EXAMPLE values, not defaults: BTI A = 0.002 V/s^(1/6),
//! n = 1/6; HCI A = 1e-7 V/s^0.63 for both types, n = 0.63, s_ref = 0.1 ns;
//! t = 3.15e8 s (about ten years). (An HCI prefactor of 0.002 V/s^0.63, the
//! BTI one, gives 0.002 * (3.15e8)^0.63 = 452 V at s = s_ref: no cell
//! switches. 1e-7 gives 22.6 mV there, of the order of the BTI shift's
//! 52.2 mV.)
//!
//! The test extracts inv_1 and buf_8 in its own temporary folder (as
//! tests/direct.rs does) and removes it at the end.

use std::collections::BTreeMap;
use std::path::PathBuf;
use std::sync::OnceLock;

use riage::ageing::{
    DeviceShift, HciLaw, HciPrefactor, N_HCI_DEFAULT, Offset, S_REF_DEFAULT_S, example_bti,
    example_hci,
};
use riage::cells::{self, Arc};
use riage::charact::Bench;
use riage::check::direct::{self, DirectArc};
use riage::extract::stages::find_stages;
use riage::extract::{ExtractOptions, extract_cell};
use riage::flow::Corner;
use riage::kit::Kit;
use riage::sim::Session;
use riage::spec;

const CORNER: &str = "tt_025C_1v80";
/// EXAMPLE stress time (s).
const T_S: f64 = 3.15e8;

fn kit() -> &'static Kit {
    static KIT: OnceLock<Kit> = OnceLock::new();
    KIT.get_or_init(|| {
        Kit::from_env("sky130A", "sky130_fd_sc_hd")
            .expect("sky130A with sky130_fd_sc_hd under $PDK_ROOT")
    })
}

fn fresh_dir(tag: &str) -> PathBuf {
    let nanos = std::time::SystemTime::now()
        .duration_since(std::time::UNIX_EPOCH)
        .unwrap()
        .as_nanos();
    let d = std::env::temp_dir().join(format!("riage_drive_{tag}_{}_{nanos}", std::process::id()));
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn arc_of(short: &str) -> Arc {
    cells::arcs(cells::spec(short).unwrap()).unwrap()[0].clone()
}

const TABLES: [&str; 4] = [
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
];

fn by_name(s: &[DeviceShift]) -> BTreeMap<String, &DeviceShift> {
    s.iter().map(|d| (d.instance.clone(), d)).collect()
}

/// Errors of the drive-case point, on inv_1 before its bench has stages:
/// each names the cell, and a point's error its arc, pin states, slew, load
/// and offset.
fn errors_name_the_point(
    b: &mut Bench,
    a: &DirectArc,
    arc: &Arc,
    stages: &[riage::extract::stages::Stage],
    run: &std::path::Path,
) {
    let (bti, hci) = (example_bti(), example_hci());
    let (slew, load) = (0.1e-9, 10e-15);
    let m = b
        .drive_point(arc, slew, load, Some(&bti), Some(&hci), T_S)
        .unwrap_err()
        .to_string();
    eprintln!("no stages (session): {m}");
    for part in [
        "sky130_fd_sc_hd__inv_1",
        "A->Y",
        "100.000 ps",
        "10.0000 fF",
        "fresh",
        "no stages",
    ] {
        assert!(m.contains(part), "`{part}` not in: {m}");
    }
    let m = direct::drive_point(a, &[], slew, load, Some(&bti), None, T_S, run)
        .unwrap_err()
        .to_string();
    eprintln!("no stages (direct): {m}");
    for part in [
        "sky130_fd_sc_hd__inv_1",
        "A->Y",
        "100.000 ps",
        "10.0000 fF",
        "no stages",
    ] {
        assert!(m.contains(part), "`{part}` not in: {m}");
    }
    // One device short: the shift list is refused, naming cell and device.
    let one = DeviceShift {
        instance: "X1".into(),
        pmos: true,
        stage: "Y".into(),
        bti_v: 0.05,
        hci_v: 0.0,
    };
    let m = b
        .apply_shifts(std::slice::from_ref(&one))
        .unwrap_err()
        .to_string();
    eprintln!("shift missing (session): {m}");
    assert!(
        m.contains("sky130_fd_sc_hd__inv_1") && m.contains("device X0"),
        "{m}"
    );
    let m = direct::shifted_point(a, slew, load, "one", &[one], run)
        .unwrap_err()
        .to_string();
    eprintln!("shift missing (direct): {m}");
    assert!(
        m.contains("device X0") && m.contains("A->Y") && m.contains("100.000 ps"),
        "{m}"
    );
    // The BTI prefactor taken for HCI (0.002 V/s^0.63): 452 V at s_ref, the
    // cell no longer switches; an error naming the point and the condition.
    let huge = HciLaw::new(
        HciPrefactor {
            nmos: 0.002,
            pmos: 0.002,
        },
        N_HCI_DEFAULT,
        S_REF_DEFAULT_S,
    )
    .unwrap();
    b.set_stages(stages);
    let m = b
        .drive_point(arc, slew, load, Some(&bti), Some(&huge), T_S)
        .unwrap_err()
        .to_string();
    eprintln!("HCI prefactor 0.002 (session): {m}");
    for part in [
        "sky130_fd_sc_hd__inv_1",
        "A->Y",
        "100.000 ps",
        "10.0000 fF",
        "t3.15e8s-drive",
    ] {
        assert!(m.contains(part), "`{part}` not in: {m}");
    }
    b.set_stages(&[]);
}

/// Session vs direct drive-case points on inv_1 and buf_8, a small and a
/// large point each; per-device shifts from each side's own stage slews; the
/// HCI part (drive minus BTI-only) positive on both delays; BTI-only in the
/// session identical, to the last bit, to the uniform BTI offset and
/// unchanged by an HCI law; the fixed-stress variant at the point itself
/// equal to the drive point, and from the small point smaller at the large
/// one. (libngspice is one per process: the only test here.)
#[test]
fn drive_point_session_and_direct_agree() {
    let kit = kit();
    let corner = Corner::from_kit(kit, CORNER).unwrap();
    let run = fresh_dir("points");
    let (bti, hci) = (example_bti(), example_hci());
    eprintln!(
        "EXAMPLE laws: BTI A = {} V/s^n, n = {:.6}; HCI A = {} V/s^n (NMOS and PMOS), n = {}, \
         s_ref = {} s; t = {T_S:e} s",
        bti.a, bti.n, hci.a_nmos, hci.n, hci.s_ref_s
    );
    let mut s = Session::new().unwrap();
    let mut worst_point = 0.0f64;
    let mut worst_shift = 0.0f64;
    let mut worst_slew = 0.0f64;
    for (short, points) in [
        ("inv_1", [(0.02e-9, 2e-15), (1.0e-9, 150e-15)]),
        ("buf_8", [(0.02e-9, 5e-15), (1.5e-9, 1e-12)]),
    ] {
        let spec_c = cells::spec(short).unwrap();
        let full = kit.cell_name(short);
        let ex = extract_cell(
            kit,
            short,
            &run.join("extract").join(short),
            &ExtractOptions::default(),
        )
        .unwrap();
        let text = std::fs::read_to_string(&ex.netlist).unwrap();
        let stages = find_stages(&text, &full, &spec_c.output_pins()).unwrap();
        let arc = arc_of(short);
        let a = DirectArc::new(kit, &corner, short, &ex.netlist, &arc).unwrap();
        let deck = riage::flow::render_cell_deck(kit, &corner, spec_c, &ex.netlist).unwrap();
        s.load_deck(&deck).unwrap();
        let devices: Vec<(String, String, bool)> = ex
            .devices
            .iter()
            .map(|d| (d.name.clone(), d.model.clone(), d.pmos))
            .collect();
        let inputs: Vec<String> = spec_c.inputs.iter().map(|p| p.to_string()).collect();
        let mut b =
            Bench::new(&mut s, &full, &inputs, corner.levels, corner.vdd, &devices).unwrap();
        if short == "inv_1" {
            errors_name_the_point(&mut b, &a, &arc, &stages, &run);
        }
        b.set_stages(&stages);
        for (slew, load) in points {
            let at = format!(
                "{short} {} at {:.0} ps, {:.1} fF",
                arc.label(),
                slew * 1e12,
                load * 1e15
            );
            let sd = b
                .drive_point(&arc, slew, load, Some(&bti), Some(&hci), T_S)
                .unwrap();
            let sb = b
                .drive_point(&arc, slew, load, Some(&bti), None, T_S)
                .unwrap();
            // BTI-only equals the uniform BTI offset (a row of one load, as
            // `riage run` measures it) to the last bit.
            b.apply(&Offset::bti(&bti, T_S).unwrap()).unwrap();
            let u = b.row(&arc, slew, &[load]).unwrap();
            let uniform = [
                u.cell_rise[0],
                u.cell_fall[0],
                u.rise_transition[0],
                u.fall_transition[0],
            ];
            assert_eq!(
                sb.aged.by_output_edge(arc.sense).map(f64::to_bits),
                uniform.map(f64::to_bits),
                "{at}: BTI-only vs uniform BTI offset"
            );
            // The BTI parts of the drive shifts are the BTI-only shifts.
            for (x, y) in sd.shifts.iter().zip(&sb.shifts) {
                assert_eq!(x.instance, y.instance);
                assert_eq!(x.bti_v.to_bits(), y.bti_v.to_bits(), "{at}: {x:?} {y:?}");
                assert_eq!(y.hci_v, 0.0);
                assert!(x.hci_v > 0.0, "{at}: {x:?}");
            }
            // Fixed stress at the point itself is the drive point.
            let (fs, fp) = b
                .fixed_stress_points(
                    &arc,
                    slew,
                    load,
                    &[(slew, load)],
                    Some(&bti),
                    Some(&hci),
                    T_S,
                )
                .unwrap();
            assert_eq!(fs, sd.shifts, "{at}");
            assert_eq!(fp[0], sd.aged, "{at}");

            let dd =
                direct::drive_point(&a, &stages, slew, load, Some(&bti), Some(&hci), T_S, &run)
                    .unwrap();
            let db = direct::shifted_point(&a, slew, load, "bti-only", &sb.shifts, &run).unwrap();

            // Stage slews, each side's own.
            for (x, y) in sd.stage_slews.iter().zip(&dd.stage_slews) {
                assert_eq!(x.node, y.node);
                for (edge, se, di) in [("rise", x.rise_s, y.rise_s), ("fall", x.fall_s, y.fall_s)] {
                    let r = di / se - 1.0;
                    worst_slew = worst_slew.max(r.abs());
                    eprintln!(
                        "{at}: stage {} {edge}: session {:.4} ps, direct {:.4} ps ({:+.4} %)",
                        x.node,
                        se * 1e12,
                        di * 1e12,
                        r * 100.0
                    );
                }
            }
            // Per-device shifts.
            let ds = by_name(&dd.shifts);
            assert_eq!(ds.len(), sd.shifts.len(), "{at}");
            for x in &sd.shifts {
                let y = ds[&x.instance];
                let r = y.dvth() / x.dvth() - 1.0;
                worst_shift = worst_shift.max(r.abs());
                eprintln!(
                    "{at}: {} {} (stage {}): session {:.4} mV (BTI {:.4} + HCI {:.4}), \
                     direct {:.4} mV (HCI {:.4}) ({:+.5} %)",
                    x.instance,
                    if x.pmos { "PMOS" } else { "NMOS" },
                    x.stage,
                    x.dvth() * 1e3,
                    x.bti_v * 1e3,
                    x.hci_v * 1e3,
                    y.dvth() * 1e3,
                    y.hci_v * 1e3,
                    r * 100.0
                );
                assert!(
                    spec::shift_session_direct_ok(r),
                    "{at}: {}: session {} V vs direct {} V",
                    x.instance,
                    x.dvth(),
                    y.dvth()
                );
            }
            // Values: fresh and drive, session vs direct; HCI part.
            let (sf, sa, sbv) = (
                sd.fresh.by_output_edge(arc.sense),
                sd.aged.by_output_edge(arc.sense),
                sb.aged.by_output_edge(arc.sense),
            );
            let (df, da, dbv) = (dd.fresh.values(), dd.aged.values(), db.values());
            for k in 0..4 {
                let rf = df[k] / sf[k] - 1.0;
                let ra = da[k] / sa[k] - 1.0;
                let rb = dbv[k] / sbv[k] - 1.0;
                worst_point = worst_point.max(ra.abs()).max(rf.abs()).max(rb.abs());
                eprintln!(
                    "{at}: {}: fresh session {:.4} direct {:.4} ({:+.4} %); drive session {:.4} \
                     direct {:.4} ({:+.4} %); BTI-only session {:.4} direct {:.4} ({:+.4} %); \
                     HCI part session {:+.4} ps direct {:+.4} ps (ps)",
                    TABLES[k],
                    sf[k] * 1e12,
                    df[k] * 1e12,
                    rf * 100.0,
                    sa[k] * 1e12,
                    da[k] * 1e12,
                    ra * 100.0,
                    sbv[k] * 1e12,
                    dbv[k] * 1e12,
                    rb * 100.0,
                    (sa[k] - sbv[k]) * 1e12,
                    (da[k] - dbv[k]) * 1e12
                );
                for (what, r) in [("fresh", rf), ("drive", ra), ("BTI-only", rb)] {
                    assert!(
                        spec::session_direct_ok(r),
                        "{at}: {} {what}: direct vs session {r}",
                        TABLES[k]
                    );
                }
            }
            // Every device got HCI (both types have a prefactor), so both
            // delays slow beyond BTI-only, in the session and directly.
            for k in 0..2 {
                assert!(
                    sa[k] > sbv[k],
                    "{at}: {} HCI part {}",
                    TABLES[k],
                    sa[k] - sbv[k]
                );
                assert!(
                    da[k] > dbv[k],
                    "{at}: {} HCI part {}",
                    TABLES[k],
                    da[k] - dbv[k]
                );
            }
        }
        // Fixed stress at the small point, applied at the large one: less
        // HCI than the drive case there (smaller stage slews).
        let (small, large) = (points[0], points[1]);
        let (fs, fp) = b
            .fixed_stress_points(
                &arc,
                small.0,
                small.1,
                &[large],
                Some(&bti),
                Some(&hci),
                T_S,
            )
            .unwrap();
        let dl = b
            .drive_point(&arc, large.0, large.1, Some(&bti), Some(&hci), T_S)
            .unwrap();
        let (fv, dv) = (
            fp[0].by_output_edge(arc.sense),
            dl.aged.by_output_edge(arc.sense),
        );
        for k in 0..2 {
            eprintln!(
                "{short} fixed stress at {:.0} ps/{:.1} fF, value at {:.0} ps/{:.1} fF: {} {:.4} ps \
                 vs drive case {:.4} ps",
                small.0 * 1e12,
                small.1 * 1e15,
                large.0 * 1e12,
                large.1 * 1e15,
                TABLES[k],
                fv[k] * 1e12,
                dv[k] * 1e12
            );
            assert!(fv[k] < dv[k], "{short} {}", TABLES[k]);
        }
        for (x, y) in fs.iter().zip(&dl.shifts) {
            assert!(x.hci_v < y.hci_v, "{x:?} {y:?}");
        }
    }
    eprintln!(
        "worst |session/direct - 1|: values {:.2e} (gate {:.2e}), stage slews {:.2e}, \
         device shifts {:.2e} (gate {:.2e})",
        worst_point,
        spec::SESSION_DIRECT_REL,
        worst_slew,
        worst_shift,
        spec::SHIFT_SESSION_DIRECT_REL
    );
    std::fs::remove_dir_all(&run).unwrap();
}
