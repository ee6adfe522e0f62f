//! The direct check run for real: real sky130_fd_sc_hd cells extracted with
//! Magic, simulated in separate `ngspice -b` processes with the threshold
//! offset written into the deck, measured by ngspice's `.meas`.
//!
//! Every test works in its own fresh temporary run folder (extracting the
//! cells it needs there) and removes it at the end; a failing test leaves
//! its folder for inspection.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::{Mutex, MutexGuard, OnceLock};
use std::time::Instant;

use riage::ageing::{Offset, example_bti, example_hci};
use riage::cells::{self, Arc};
use riage::charact::{Bench, Levels};
use riage::check::direct::{
    self, ArcDeck, ChainStage, DirectArc, DirectError, DirectPoint, arc_point, chain, chain_verilog,
};
use riage::deck::{self, CellDeck};
use riage::extract::{ExtractOptions, extract_cell};
use riage::flow::Corner;
use riage::kit::Kit;
use riage::sim::Session;
use riage::spec;
use riage::sta::{self, Stimulus};

const CORNER: &str = "tt_025C_1v80";

fn kit() -> &'static Kit {
    static KIT: OnceLock<Kit> = OnceLock::new();
    KIT.get_or_init(|| {
        Kit::from_env("sky130A", "sky130_fd_sc_hd")
            .expect("sky130A with sky130_fd_sc_hd under $PDK_ROOT")
    })
}

fn corner() -> &'static Corner {
    static C: OnceLock<Corner> = OnceLock::new();
    C.get_or_init(|| Corner::from_kit(kit(), CORNER).unwrap())
}

/// libngspice is one per process: each test that opens a `Session` holds
/// this lock for as long as its session lives (declared before it, so the
/// session is dropped first).
fn session_lock() -> MutexGuard<'static, ()> {
    static LOCK: Mutex<()> = Mutex::new(());
    LOCK.lock().unwrap_or_else(|e| e.into_inner())
}

/// A fresh, empty folder under the system temporary directory.
fn fresh_dir(tag: &str) -> PathBuf {
    let nanos = std::time::SystemTime::now()
        .duration_since(std::time::UNIX_EPOCH)
        .unwrap()
        .as_nanos();
    let d = std::env::temp_dir().join(format!("riage_direct_{tag}_{}_{nanos}", std::process::id()));
    assert!(!d.exists());
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// Extracts `cells` (with LOD) into `<run>/extract/<cell>` and returns their
/// netlists by short name.
fn extract(run: &Path, cells: &[&str]) -> BTreeMap<String, PathBuf> {
    let t = Instant::now();
    let mut m = BTreeMap::new();
    for c in cells {
        let dir = run.join("extract").join(c);
        let ex = extract_cell(kit(), c, &dir, &ExtractOptions::default())
            .unwrap_or_else(|e| panic!("extract {c}: {e}"));
        m.insert(c.to_string(), ex.netlist);
    }
    eprintln!(
        "extraction of {}: {:.2} s",
        cells.join(", "),
        t.elapsed().as_secs_f64()
    );
    m
}

fn arc_of(short: &str, input: &str) -> Arc {
    cells::arcs(cells::spec(short).unwrap())
        .unwrap()
        .into_iter()
        .find(|a| a.input == input)
        .unwrap()
}

fn dvth(v: f64, label: &str) -> Offset {
    Offset {
        label: label.to_string(),
        stress_s: None,
        dvth: v,
        drive: None,
    }
}

fn rel(a: f64, b: f64) -> f64 {
    a / b - 1.0
}

fn show(tag: &str, p: &DirectPoint) {
    eprintln!(
        "{tag}: cell_rise {:.3} ps, cell_fall {:.3} ps, rise_transition {:.3} ps, fall_transition {:.3} ps",
        p.cell_rise * 1e12,
        p.cell_fall * 1e12,
        p.rise_transition * 1e12,
        p.fall_transition * 1e12
    );
}

/// (1) inv_1 at 0.1 ns / 10 fF: a PMOS shift slows the rising output only;
/// a negligible shift through the wrappers changes nothing.
#[test]
fn inv_1_offsets_act_on_the_right_edge() {
    let kit = kit();
    let run = fresh_dir("inv_1");
    let nets = extract(&run, &["inv_1"]);
    let arc = arc_of("inv_1", "A");
    let a = DirectArc::new(kit, corner(), "inv_1", &nets["inv_1"], &arc).unwrap();
    assert_eq!(a.ports, ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]);
    let (slew, load) = (0.1e-9, 10e-15);
    let t = Instant::now();
    let fresh = arc_point(&a, slew, load, &Offset::fresh(), &run).unwrap();
    eprintln!("arc_point inv_1 fresh: {:.3} s", t.elapsed().as_secs_f64());
    let t = Instant::now();
    let pmos = arc_point(&a, slew, load, &dvth(0.05, "p50mV"), &run).unwrap();
    eprintln!(
        "arc_point inv_1 aged (wrapper): {:.3} s",
        t.elapsed().as_secs_f64()
    );
    let tiny = arc_point(&a, slew, load, &dvth(1e-9, "p1nV"), &run).unwrap();
    show("fresh", &fresh);
    show("PMOS +50 mV", &pmos);
    show("PMOS +1 nV", &tiny);
    for p in [&fresh, &pmos, &tiny] {
        for v in [
            p.cell_rise,
            p.cell_fall,
            p.rise_transition,
            p.fall_transition,
        ] {
            assert!(v > 1e-12 && v < 1e-9, "{p:?}");
        }
    }
    let (pr, pf) = (
        rel(pmos.cell_rise, fresh.cell_rise),
        rel(pmos.cell_fall, fresh.cell_fall),
    );
    eprintln!(
        "PMOS: cell_rise {:+.3} %, cell_fall {:+.3} %",
        pr * 100.0,
        pf * 100.0
    );
    assert!(
        spec::bti_rise_ok(pr),
        "PMOS shift must slow cell_rise by >= 2 %: {pr}"
    );
    assert!(
        spec::other_edge_point_ok(pf),
        "PMOS shift must leave cell_fall within 0.5 %: {pf}"
    );
    // The wrapper itself is neutral: 1 nV through it equals the kit model.
    for (x, y) in [
        (tiny.cell_rise, fresh.cell_rise),
        (tiny.cell_fall, fresh.cell_fall),
        (tiny.rise_transition, fresh.rise_transition),
        (tiny.fall_transition, fresh.fall_transition),
    ] {
        assert!(
            rel(x, y).abs() < 1e-4,
            "wrapper with 1 nV changed {y} to {x}"
        );
    }
    // Each call kept its own folder with deck, netlist copy and output.
    let dirs: Vec<PathBuf> = std::fs::read_dir(&run)
        .unwrap()
        .map(|e| e.unwrap().path())
        .filter(|p| p.file_name().unwrap().to_string_lossy().starts_with("arc_"))
        .collect();
    assert_eq!(dirs.len(), 3, "{dirs:?}");
    let aged = dirs
        .iter()
        .find(|d| d.to_string_lossy().contains("p50mV"))
        .unwrap();
    assert!(
        aged.join("riage_aged__sky130_fd_pr__pfet_01v8_hvt.spice")
            .is_file()
    );
    assert!(
        !aged
            .join("riage_aged__sky130_fd_pr__nfet_01v8.spice")
            .exists()
    );
    let copy = std::fs::read_to_string(aged.join("sky130_fd_sc_hd__inv_1.spice")).unwrap();
    assert!(copy.contains("riage_aged__sky130_fd_pr__pfet_01v8_hvt") && copy.contains("dvth=5e-2"));
    std::fs::remove_dir_all(&run).unwrap();
}

/// (2) inv_1 > nand2_4(A) > buf_8 > inv_1 > nand2_4(B) > inv_1 at 0.1 ns /
/// 20 fF: five inversions, so `out` falls when `in` rises; ageing slows both
/// edges. The same chain in Verilog times in OpenSTA with the same edges.
#[test]
fn chain_of_six_follows_logic_and_ages() {
    let kit = kit();
    let stages = direct::sample_chain();
    let inversions = stages
        .iter()
        .filter(|s| arc_of(&s.cell_short, &s.input_pin).sense == cells::Sense::NegativeUnate)
        .count();
    assert_eq!(inversions, 5);
    let out_rises_on_rise = inversions % 2 == 0;
    let run = fresh_dir("chain");
    let (slew, load) = (0.1e-9, 20e-15);
    let netlists = &extract(&run, &["inv_1", "nand2_4", "buf_8"]);
    let [fresh, aged] = [Offset::fresh(), dvth(0.05, "p50mV")].map(|off| {
        let t = Instant::now();
        let r = chain(kit, corner(), &stages, netlists, slew, load, &off, &run).unwrap();
        eprintln!(
            "chain of 6, {}: {:.3} s",
            off.label,
            t.elapsed().as_secs_f64()
        );
        r
    });
    eprintln!(
        "chain fresh: in rise -> {:.3} ps (out rises {}), in fall -> {:.3} ps (out rises {})",
        fresh.rise_in.0 * 1e12,
        fresh.rise_in.1,
        fresh.fall_in.0 * 1e12,
        fresh.fall_in.1
    );
    eprintln!(
        "chain aged 50 mV: in rise -> {:.3} ps ({:+.2} %), in fall -> {:.3} ps ({:+.2} %)",
        aged.rise_in.0 * 1e12,
        rel(aged.rise_in.0, fresh.rise_in.0) * 100.0,
        aged.fall_in.0 * 1e12,
        rel(aged.fall_in.0, fresh.fall_in.0) * 100.0
    );
    for r in [&fresh, &aged] {
        assert_eq!(r.rise_in.1, out_rises_on_rise, "{r:?}");
        assert_eq!(r.fall_in.1, !out_rises_on_rise, "{r:?}");
        assert!(r.rise_in.0 > 0.0 && r.fall_in.0 > 0.0, "{r:?}");
        assert!(r.rise_in.0 < 2e-9 && r.fall_in.0 < 2e-9, "{r:?}");
    }
    assert!(fresh.rise_in.0 < aged.rise_in.0, "{fresh:?} {aged:?}");
    assert!(fresh.fall_in.0 < aged.fall_in.0, "{fresh:?} {aged:?}");

    // The Verilog of the same chain, timed by OpenSTA with the kit's library.
    let v = chain_verilog(kit, &stages, "riage_chain").unwrap();
    assert!(
        v.contains("sky130_fd_sc_hd__nand2_4 s2 (.A(n1), .B(1'b1), .Y(n2));"),
        "{v}"
    );
    assert!(
        v.contains("sky130_fd_sc_hd__nand2_4 s5 (.A(1'b1), .B(n4), .Y(n5));"),
        "{v}"
    );
    assert!(
        v.contains("sky130_fd_sc_hd__inv_1 s6 (.A(n5), .Y(out));"),
        "{v}"
    );
    let vpath = run.join("chain.v");
    std::fs::write(&vpath, &v).unwrap();
    let lib = kit.liberty(CORNER).unwrap();
    for (input_rise, ours) in [(true, fresh.rise_in), (false, fresh.fall_in)] {
        let stim = Stimulus {
            input_rise,
            slew_ns: slew * 1e9,
            load_pf: load * 1e12,
        };
        let (ns, rises) =
            sta::arrival(&lib, &vpath, "riage_chain", "in", "out", stim, &run).unwrap();
        eprintln!(
            "OpenSTA, kit library, input {}: {:.3} ps (out rises {rises}); direct fresh {:.3} ps ({:+.2} %)",
            if input_rise { "rise" } else { "fall" },
            ns * 1e3,
            ours.0 * 1e12,
            rel(ours.0, ns * 1e-9) * 100.0
        );
        assert_eq!(rises, ours.1);
    }
    std::fs::remove_dir_all(&run).unwrap();
}

/// (3) Errors: an unknown netlist, a netlist ngspice refuses, a chain pin
/// that does not exist. Each message names the context; ngspice's own words
/// are quoted.
#[test]
fn errors_name_the_point_and_quote_ngspice() {
    let kit = kit();
    let arc = arc_of("inv_1", "A");
    let run = fresh_dir("errors");
    let nets = extract(&run, &["inv_1"]);
    let off = dvth(0.05, "p50mV");

    let missing = run.join("no_such_netlist.spice");
    let e = DirectArc::new(kit, corner(), "inv_1", &missing, &arc).unwrap_err();
    let msg = e.to_string();
    eprintln!("unknown netlist (new): {msg}");
    assert!(matches!(e, DirectError::Netlist { .. }), "{msg}");
    assert!(
        msg.contains("no_such_netlist.spice") && msg.contains("sky130_fd_sc_hd__inv_1"),
        "{msg}"
    );
    // Ports given by hand, netlist missing: arc_point says so with the point.
    let a = DirectArc {
        kit,
        corner: corner(),
        cell_short: "inv_1",
        netlist: &missing,
        arc: &arc,
        ports: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
            .map(String::from)
            .to_vec(),
        other_loads: Vec::new(),
    };
    let msg = arc_point(&a, 0.1e-9, 10e-15, &off, &run)
        .unwrap_err()
        .to_string();
    eprintln!("unknown netlist (arc_point): {msg}");
    for part in [
        "sky130_fd_sc_hd__inv_1",
        "A->Y",
        "100.000 ps",
        "10.0000 fF",
        "p50mV",
        "50.00 mV",
        "no_such_netlist.spice",
    ] {
        assert!(msg.contains(part), "`{part}` not in: {msg}");
    }

    // A netlist whose transistor uses a model the kit does not have.
    let good = std::fs::read_to_string(&nets["inv_1"]).unwrap();
    let broken = good.replace("sky130_fd_pr__nfet_01v8 ", "sky130_fd_pr__nfet_nosuch ");
    assert_ne!(broken, good);
    let bad_path = run.join("broken_inv_1.spice");
    std::fs::write(&bad_path, broken).unwrap();
    let a = DirectArc::new(kit, corner(), "inv_1", &bad_path, &arc).unwrap();
    let e = arc_point(&a, 0.1e-9, 10e-15, &Offset::fresh(), &run).unwrap_err();
    let msg = e.to_string();
    eprintln!("broken deck: {msg}");
    assert!(matches!(e, DirectError::Ngspice { .. }), "{msg}");
    assert!(
        msg.contains("ngspice said") && msg.contains("nfet_nosuch"),
        "{msg}"
    );
    assert!(msg.contains("A->Y") && msg.contains("fresh"), "{msg}");

    // An output that does not reach its rail within the fixed hold is an
    // error, not a number: dVth 0.84 V leaves inv_1's pull-up (binned
    // cards) too weak to settle 10 fF (it reaches 1.72 V, 50 % but not
    // 99.5 %; 0.8 V still settles), and at 1.2 V the output never rises
    // past 50 %, so ngspice's measurement fails.
    let a = DirectArc::new(kit, corner(), "inv_1", &nets["inv_1"], &arc).unwrap();
    let e = arc_point(&a, 0.1e-9, 10e-15, &dvth(0.84, "p840mV"), &run).unwrap_err();
    let msg = e.to_string();
    eprintln!("unsettled: {msg}");
    assert!(matches!(e, DirectError::NotSettled { .. }), "{msg}");
    assert!(
        msg.contains("did not settle") && msg.contains("p840mV"),
        "{msg}"
    );
    let e = arc_point(&a, 0.1e-9, 10e-15, &dvth(1.2, "p1200mV"), &run).unwrap_err();
    let msg = e.to_string();
    eprintln!("failed measurement: {msg}");
    assert!(matches!(e, DirectError::Meas { .. }), "{msg}");
    assert!(
        msg.contains("d_in_fall") && msg.contains("out of interval"),
        "{msg}"
    );

    let stages = vec![ChainStage::new("nand2_4", "C")];
    let msg = chain(kit, corner(), &stages, &nets, 0.1e-9, 1e-14, &off, &run)
        .unwrap_err()
        .to_string();
    assert!(
        msg.contains("nand2_4") && msg.contains("no input pin C"),
        "{msg}"
    );
    let stages = vec![ChainStage::new("xor9_1", "A")];
    assert!(chain_verilog(kit, &stages, "t").is_err());
    std::fs::remove_dir_all(&run).unwrap();
}

/// (4) Golden: the rendered inv_1 arc deck equals
/// tests/cases/direct/inv_1_arc.sp.
#[test]
fn inv_1_arc_deck_golden() {
    let arc = arc_of("inv_1", "A");
    let ports: Vec<String> = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
        .map(String::from)
        .to_vec();
    let levels = Levels {
        input_rise: 0.5,
        input_fall: 0.5,
        output_rise: 0.5,
        output_fall: 0.5,
        slew_lower_rise: 0.2,
        slew_upper_rise: 0.8,
        slew_lower_fall: 0.2,
        slew_upper_fall: 0.8,
        slew_derate: 1.0,
    };
    let off = dvth(0.05, "p50mV");
    let d = ArcDeck {
        cell: "sky130_fd_sc_hd__inv_1",
        corner: CORNER,
        vdd: 1.8,
        temp_c: 25.0,
        levels,
        includes: [
            "models/parameters_fet_tt.spice",
            "models/models_fet.spice",
            "run/sky130_fd_sc_hd__inv_1.spice",
            "run/riage_aged__sky130_fd_pr__pfet_01v8_hvt.spice",
        ]
        .iter()
        .map(PathBuf::from)
        .collect(),
        ports: &ports,
        arc: &arc,
        out_rises: false,
        slew_s: 0.1e-9,
        load_f: 10e-15,
        offset: &off,
    };
    let text = direct::arc_deck(&d).unwrap();
    let golden = include_str!("cases/direct/inv_1_arc.sp");
    if text != golden {
        let p =
            std::env::temp_dir().join(format!("riage_direct_inv_1_arc_{}.sp", std::process::id()));
        std::fs::write(&p, &text).unwrap();
        panic!(
            "rendered deck differs from tests/cases/direct/inv_1_arc.sp; it is in {}",
            p.display()
        );
    }
    // Same options and parameter prelude as the characterisation deck.
    let cell = deck::cell_deck(&CellDeck {
        cell: "sky130_fd_sc_hd__inv_1",
        corner: CORNER,
        process: "tt",
        includes: vec![],
        temp_c: 25.0,
        vdd: 1.8,
        ports: ports.clone(),
        inputs: vec!["A".into()],
        outputs: vec!["Y".into()],
        three_state: vec![],
    })
    .unwrap();
    for l in cell
        .lines()
        .filter(|l| l.starts_with(".param") || l.starts_with(".options"))
    {
        assert!(text.contains(l), "`{l}` missing from the direct deck");
    }
    let mut bad_ports = ports.clone();
    bad_ports.push("Z".into());
    let bad = ArcDeck {
        ports: &bad_ports,
        ..d.clone()
    };
    let msg = direct::arc_deck(&bad).unwrap_err().to_string();
    assert!(msg.contains("Z") && msg.contains("A->Y"), "{msg}");
}

/// (5) The direct check agrees with riage's in-session characterisation
/// (libngspice, `alter` of each device's delvto, Rust measurement) at one
/// point of a negative-unate arc with no side input (inv_1 A), one with a
/// side input (nand2_4 B, A=1) and a positive-unate arc (buf_8 A), fresh
/// and with the PMOS shifted by 50 mV. (libngspice is one per process, so
/// the session is taken under [`session_lock`].)
#[test]
fn direct_agrees_with_the_session() {
    let kit = kit();
    let corner = corner();
    let run = fresh_dir("session");
    let (slew, load) = (0.1e-9, 10e-15);
    let _one_session = session_lock();
    let mut s = Session::new().unwrap();
    for (short, pin) in [("inv_1", "A"), ("nand2_4", "B"), ("buf_8", "A")] {
        let dir = run.join("extract").join(short);
        let ex = extract_cell(kit, short, &dir, &ExtractOptions::default()).unwrap();
        let spec = cells::spec(short).unwrap();
        let full = kit.cell_name(short);
        let arc = arc_of(short, pin);
        let a = DirectArc::new(kit, corner, short, &ex.netlist, &arc).unwrap();
        let inputs: Vec<String> = spec.inputs.iter().map(|p| p.to_string()).collect();
        let text = riage::flow::render_cell_deck(kit, corner, spec, &ex.netlist).unwrap();
        s.load_deck(&text).unwrap();
        let devices: Vec<(String, String, bool)> = ex
            .devices
            .iter()
            .map(|d| (d.name.clone(), d.model.clone(), d.pmos))
            .collect();
        let mut b =
            Bench::new(&mut s, &full, &inputs, corner.levels, corner.vdd, &devices).unwrap();
        for off in [Offset::fresh(), dvth(0.05, "p50mV")] {
            b.apply(&off).unwrap();
            let p = b.point(&arc, slew, load).unwrap();
            let d = arc_point(&a, slew, load, &off, &run).unwrap();
            // The session reports by input edge; Liberty by output edge.
            let positive = arc.sense == cells::Sense::PositiveUnate;
            let (rise_d, rise_t, fall_d, fall_t) = if positive {
                (
                    p.delay_in_rise,
                    p.trans_in_rise,
                    p.delay_in_fall,
                    p.trans_in_fall,
                )
            } else {
                (
                    p.delay_in_fall,
                    p.trans_in_fall,
                    p.delay_in_rise,
                    p.trans_in_rise,
                )
            };
            let pairs = [
                ("cell_rise", d.cell_rise, rise_d),
                ("cell_fall", d.cell_fall, fall_d),
                ("rise_transition", d.rise_transition, rise_t),
                ("fall_transition", d.fall_transition, fall_t),
            ];
            for (name, direct, session) in pairs {
                eprintln!(
                    "{short} {} ({}) {}: {name}: direct {:.4} ps, session {:.4} ps ({:+.4} %)",
                    arc.label(),
                    arc.states(),
                    off.label,
                    direct * 1e12,
                    session * 1e12,
                    rel(direct, session) * 100.0
                );
                assert!(
                    spec::session_direct_ok(rel(direct, session)),
                    "{short} {} {name}: direct {direct} vs session {session}",
                    off.label
                );
            }
        }
    }
    std::fs::remove_dir_all(&run).unwrap();
}

const TABLES: [&str; 4] = [
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
];

/// (6) Cells with several outputs and stages that do not switch in an
/// arc's state, session against direct drive-case points (EXAMPLE laws,
/// t = 3.15e8 s): mux2_1 A0->X with A1=0, S=0 (the S inverter stays put),
/// a2bb2oi_1 B1->Y with A1_N=0, A2_N=1, B2=1 (the A inputs' NOR stays low)
/// and fa_2 A->SUM with B=0, CIN=0 (COUT stays low, loaded as the session
/// loads it). Both sides call the same stages static, give their devices no
/// HCI, and agree on the fresh and aged point, the switching stages' slews
/// and every device shift. A chain through fa_2 leaves SUM on its own net.
#[test]
fn several_outputs_and_static_stages_agree_with_the_session() {
    let kit = kit();
    let corner = corner();
    let run = fresh_dir("states");
    let t_all = Instant::now();
    let t = Instant::now();
    let mut ex = BTreeMap::new();
    for c in ["mux2_1", "a2bb2oi_1", "fa_2", "inv_1"] {
        let dir = run.join("extract").join(c);
        let e = extract_cell(kit, c, &dir, &ExtractOptions::default())
            .unwrap_or_else(|e| panic!("extract {c}: {e}"));
        ex.insert(c.to_string(), e);
    }
    eprintln!(
        "extraction of mux2_1, a2bb2oi_1, fa_2, inv_1: {:.2} s",
        t.elapsed().as_secs_f64()
    );
    let nets: BTreeMap<String, PathBuf> = ex
        .iter()
        .map(|(c, e)| (c.clone(), e.netlist.clone()))
        .collect();
    let (bti, hci) = (example_bti(), example_hci());
    let t_s = 3.15e8;
    let (slew, load) = (0.1e-9, 10e-15);
    let mut worst = (0.0f64, 0.0f64, 0.0f64);
    let _one_session = session_lock();
    let mut s = Session::new().unwrap();
    for (short, input, output, states) in [
        ("mux2_1", "A0", "X", "A1=0,S=0"),
        ("a2bb2oi_1", "B1", "Y", "A1_N=0,A2_N=1,B2=1"),
        ("fa_2", "A", "SUM", "B=0,CIN=0"),
    ] {
        let spec_c = cells::spec(short).unwrap();
        let full = kit.cell_name(short);
        let arc = cells::arcs(spec_c)
            .unwrap()
            .into_iter()
            .find(|a| a.input == input && a.output == output && a.states() == states)
            .unwrap_or_else(|| panic!("{short}: no arc {input}->{output} at {states}"));
        let at = format!(
            "{short} {} ({}) at {:.0} ps, {:.1} fF",
            arc.label(),
            arc.states(),
            slew * 1e12,
            load * 1e15
        );
        let text = std::fs::read_to_string(&nets[short]).unwrap();
        let stages =
            riage::extract::stages::find_stages(&text, &full, &spec_c.output_pins()).unwrap();
        let setup = riage::flow::CellSetup::new(kit, corner, short).unwrap();
        let other_load = riage::flow::unit::other_output_load(&setup);
        let a = DirectArc::new(kit, corner, short, &nets[short], &arc).unwrap();
        let others: Vec<(String, f64)> = spec_c
            .output_pins()
            .iter()
            .filter(|o| **o != output)
            .map(|o| (o.to_string(), other_load))
            .collect();
        assert_eq!(a.other_loads, others, "{at}");

        // The session, as `riage run` sets it up.
        let deck = riage::flow::render_cell_deck(kit, corner, spec_c, &nets[short]).unwrap();
        s.load_deck(&deck).unwrap();
        let devices: Vec<(String, String, bool)> = ex[short]
            .devices
            .iter()
            .map(|d| (d.name.clone(), d.model.clone(), d.pmos))
            .collect();
        let inputs: Vec<String> = spec_c.inputs.iter().map(|p| p.to_string()).collect();
        let outputs: Vec<String> = spec_c.output_pins().iter().map(|p| p.to_string()).collect();
        let mut b =
            Bench::new(&mut s, &full, &inputs, corner.levels, corner.vdd, &devices).unwrap();
        b.set_stages(&stages);
        b.set_outputs(&outputs, other_load);
        let t = Instant::now();
        let sd = b
            .drive_point(&arc, slew, load, Some(&bti), Some(&hci), t_s)
            .unwrap();
        let t_session = t.elapsed().as_secs_f64();
        let t = Instant::now();
        let dd = direct::drive_point(&a, &stages, slew, load, Some(&bti), Some(&hci), t_s, &run)
            .unwrap();
        eprintln!(
            "{at}: session {t_session:.2} s, direct {:.2} s (fresh and aged each); other outputs {:?}",
            t.elapsed().as_secs_f64(),
            a.other_loads
        );

        // Static stages: the same on both sides, no slews, no HCI.
        assert_eq!(sd.fresh.stages.len(), dd.stage_slews.len(), "{at}");
        let mut n_static = 0;
        for ((ss, sl), ds) in sd
            .fresh
            .stages
            .iter()
            .zip(&sd.stage_slews)
            .zip(&dd.stage_slews)
        {
            assert_eq!(ss.node, ds.node, "{at}");
            let session_static = ss.edge_on_input_rise.is_none();
            eprintln!(
                "{at}: stage {} ({} devices): session {}, direct {}",
                ds.node,
                ds.devices.len(),
                if session_static {
                    "static"
                } else {
                    "switching"
                },
                if ds.switching { "switching" } else { "static" }
            );
            assert_eq!(session_static, !ds.switching, "{at}: stage {}", ds.node);
            assert_eq!(sl.switching, ds.switching, "{at}: stage {}", ds.node);
            if !ds.switching {
                n_static += 1;
                assert_eq!((ds.rise_s, ds.fall_s), (0.0, 0.0), "{at}: {}", ds.node);
                continue;
            }
            for (edge, se, di) in [("rise", ss.rise, ds.rise_s), ("fall", ss.fall, ds.fall_s)] {
                let r = rel(di, se);
                worst.1 = worst.1.max(r.abs());
                eprintln!(
                    "{at}: stage {} {edge}: session {:.4} ps, direct {:.4} ps ({:+.4} %)",
                    ds.node,
                    se * 1e12,
                    di * 1e12,
                    r * 100.0
                );
                assert!(spec::session_direct_ok(r), "{at}: stage {} {edge}", ds.node);
            }
        }
        assert!(n_static > 0, "{at}: no static stage");
        // Shifts: the same devices; a static stage's devices get BTI only.
        assert_eq!(sd.shifts.len(), dd.shifts.len(), "{at}");
        for x in &sd.shifts {
            let y = dd
                .shifts
                .iter()
                .find(|d| d.instance == x.instance)
                .unwrap_or_else(|| panic!("{at}: direct has no shift of {}", x.instance));
            let switching = dd
                .stage_slews
                .iter()
                .find(|st| st.node == x.stage)
                .unwrap()
                .switching;
            if !switching {
                assert_eq!((x.hci_v, y.hci_v), (0.0, 0.0), "{at}: {x:?} {y:?}");
                assert_eq!(x.bti_v.to_bits(), y.bti_v.to_bits(), "{at}: {x:?} {y:?}");
                continue;
            }
            let r = rel(y.dvth(), x.dvth());
            worst.2 = worst.2.max(r.abs());
            assert!(
                spec::shift_session_direct_ok(r),
                "{at}: {}: session {} V, direct {} V",
                x.instance,
                x.dvth(),
                y.dvth()
            );
        }
        // Values: fresh and aged.
        for (what, sp, dp) in [
            ("fresh", &sd.fresh, &dd.fresh),
            ("drive", &sd.aged, &dd.aged),
        ] {
            let (sv, dv) = (sp.by_output_edge(arc.sense), dp.values());
            for k in 0..4 {
                let r = rel(dv[k], sv[k]);
                worst.0 = worst.0.max(r.abs());
                eprintln!(
                    "{at}: {what} {}: session {:.4} ps, direct {:.4} ps ({:+.4} %)",
                    TABLES[k],
                    sv[k] * 1e12,
                    dv[k] * 1e12,
                    r * 100.0
                );
                assert!(spec::session_direct_ok(r), "{at}: {what} {}", TABLES[k]);
            }
        }
    }
    // fa_2's input A capacitance (the first arc of A, A->COUT at B=0,
    // CIN=1, as `riage run` measures it; SUM loaded) at the grid's middle
    // slew and load, in the session and in the slow-ramp direct run.
    let spec_fa = cells::spec("fa_2").unwrap();
    let setup = riage::flow::CellSetup::new(kit, corner, "fa_2").unwrap();
    let first_a = cells::arcs(spec_fa)
        .unwrap()
        .into_iter()
        .find(|a| a.input == "A")
        .unwrap();
    let (s_mid, c_mid) = riage::flow::unit::middle(&setup);
    let deck = riage::flow::render_cell_deck(kit, corner, spec_fa, &nets["fa_2"]).unwrap();
    s.load_deck(&deck).unwrap();
    let devices: Vec<(String, String, bool)> = ex["fa_2"]
        .devices
        .iter()
        .map(|d| (d.name.clone(), d.model.clone(), d.pmos))
        .collect();
    let inputs: Vec<String> = spec_fa.inputs.iter().map(|p| p.to_string()).collect();
    let outputs: Vec<String> = spec_fa
        .output_pins()
        .iter()
        .map(|p| p.to_string())
        .collect();
    let mut b = Bench::new(
        &mut s,
        &setup.full,
        &inputs,
        corner.levels,
        corner.vdd,
        &devices,
    )
    .unwrap();
    b.set_outputs(&outputs, riage::flow::unit::other_output_load(&setup));
    let sc = b.pin_cap(&first_a, s_mid, c_mid).unwrap();
    let a = DirectArc::new(kit, corner, "fa_2", &nets["fa_2"], &first_a).unwrap();
    let t = Instant::now();
    let dc = riage::check::pincap::pin_cap(&a, c_mid, &Offset::fresh(), &run).unwrap();
    eprintln!(
        "fa_2 pin A ({}, other outputs {:?}) in {:.2} s: rise session {:.4} fF, direct {:.4} fF \
         ({:+.3} %); fall session {:.4} fF, direct {:.4} fF ({:+.3} %)",
        first_a.label(),
        a.other_loads,
        t.elapsed().as_secs_f64(),
        sc.rise * 1e15,
        dc.rise_f * 1e15,
        rel(dc.rise_f, sc.rise) * 100.0,
        sc.fall * 1e15,
        dc.fall_f * 1e15,
        rel(dc.fall_f, sc.fall) * 100.0
    );
    assert!(spec::pincap_ok(rel(dc.rise_f, sc.rise)), "{sc:?} {dc:?}");
    assert!(spec::pincap_ok(rel(dc.fall_f, sc.fall)), "{sc:?} {dc:?}");
    drop(s);
    eprintln!(
        "worst |direct/session - 1|: values {:.2e}, stage slews {:.2e} (gate {:.2e}); \
         device shifts {:.2e} (gate {:.2e})",
        worst.0,
        worst.1,
        spec::SESSION_DIRECT_REL,
        worst.2,
        spec::SHIFT_SESSION_DIRECT_REL
    );

    // A chain through fa_2 (A->COUT at B=0, CIN=1): SUM on its own net.
    let stages = vec![
        ChainStage::new("inv_1", "A"),
        ChainStage::new("fa_2", "A"),
        ChainStage::new("inv_1", "A"),
    ];
    let r = chain(
        kit,
        corner,
        &stages,
        &nets,
        slew,
        load,
        &Offset::fresh(),
        &run,
    )
    .unwrap();
    eprintln!(
        "chain inv_1 > fa_2(A) > inv_1: in rise -> {:.3} ps (out rises {}), in fall -> {:.3} ps",
        r.rise_in.0 * 1e12,
        r.rise_in.1,
        r.fall_in.0 * 1e12
    );
    assert!(r.rise_in.1 && !r.fall_in.1, "{r:?}");
    let deck = std::fs::read_dir(&run)
        .unwrap()
        .map(|e| e.unwrap().path())
        .find(|p| {
            p.file_name()
                .unwrap()
                .to_string_lossy()
                .starts_with("chain_")
        })
        .map(|d| std::fs::read_to_string(d.join("chain.sp")).unwrap())
        .unwrap();
    assert!(
        deck.contains("Xs2 n1 VGND VPWR VGND VGND VPWR VPWR n2 s2_sum sky130_fd_sc_hd__fa_2"),
        "{deck}"
    );
    let v = chain_verilog(kit, &stages, "riage_chain").unwrap();
    assert!(
        v.contains("sky130_fd_sc_hd__fa_2 s2 (.A(n1), .B(1'b0), .CIN(1'b1), .COUT(n2));"),
        "{v}"
    );
    eprintln!("test time: {:.1} s", t_all.elapsed().as_secs_f64());
    std::fs::remove_dir_all(&run).unwrap();
}
