//! The direct check run for real: real sky130_fd_sc_hd cells extracted with
//! Magic, simulated in separate `ngspice -b` processes with the threshold
//! offset written into the deck, measured by ngspice's `.meas`.
//!
//! Every test works in its own fresh temporary run folder (extracting the
//! cells it needs there) and removes it at the end; a failing test leaves
//! its folder for inspection.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::OnceLock;
use std::time::Instant;

use riage::ageing::{Offset, Target};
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
        let ex = extract_cell(kit(), c, &dir, &ExtractOptions { lod: true })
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

fn dvth(target: Target, v: f64, label: &str) -> Offset {
    Offset {
        label: label.to_string(),
        stress_s: None,
        dvth: v,
        target,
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

/// (1) inv_1 at 0.1 ns / 10 fF: a PMOS shift slows the rising output only,
/// the planted NMOS fault the falling output only; a negligible shift
/// through the wrappers changes nothing.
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
    let pmos = arc_point(&a, slew, load, &dvth(Target::Pmos, 0.05, "p50mV"), &run).unwrap();
    eprintln!(
        "arc_point inv_1 aged (wrapper): {:.3} s",
        t.elapsed().as_secs_f64()
    );
    let nmos = arc_point(
        &a,
        slew,
        load,
        &dvth(Target::NmosFault, 0.05, "n50mV"),
        &run,
    )
    .unwrap();
    let tiny = arc_point(&a, slew, load, &dvth(Target::Pmos, 1e-9, "p1nV"), &run).unwrap();
    show("fresh", &fresh);
    show("PMOS +50 mV", &pmos);
    show("NMOS +50 mV (fault)", &nmos);
    show("PMOS +1 nV", &tiny);
    for p in [&fresh, &pmos, &nmos, &tiny] {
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
    let (nr, nf) = (
        rel(nmos.cell_rise, fresh.cell_rise),
        rel(nmos.cell_fall, fresh.cell_fall),
    );
    eprintln!(
        "PMOS: cell_rise {:+.3} %, cell_fall {:+.3} %; NMOS fault: cell_rise {:+.3} %, cell_fall {:+.3} %",
        pr * 100.0,
        pf * 100.0,
        nr * 100.0,
        nf * 100.0
    );
    assert!(
        spec::bti_rise_ok(pr),
        "PMOS shift must slow cell_rise by >= 2 %: {pr}"
    );
    assert!(
        spec::other_edge_point_ok(pf),
        "PMOS shift must leave cell_fall within 0.5 %: {pf}"
    );
    assert!(
        spec::bti_rise_ok(nf),
        "NMOS fault must slow cell_fall by >= 2 %: {nf}"
    );
    assert!(
        spec::other_edge_point_ok(nr),
        "NMOS fault must leave cell_rise within 0.5 %: {nr}"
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
    assert_eq!(dirs.len(), 4, "{dirs:?}");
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
    let [fresh, aged] = [Offset::fresh(), dvth(Target::Pmos, 0.05, "p50mV")].map(|off| {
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
    let off = dvth(Target::Pmos, 0.05, "p50mV");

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
    // error, not a number: dVth 0.8 V leaves inv_1's pull-up too weak to
    // settle 10 fF (it reaches 50 % but not 99.5 %), and at 1.2 V the output
    // never rises past 50 %, so ngspice's measurement fails.
    let a = DirectArc::new(kit, corner(), "inv_1", &nets["inv_1"], &arc).unwrap();
    let e = arc_point(&a, 0.1e-9, 10e-15, &dvth(Target::Pmos, 0.8, "p800mV"), &run).unwrap_err();
    let msg = e.to_string();
    eprintln!("unsettled: {msg}");
    assert!(matches!(e, DirectError::NotSettled { .. }), "{msg}");
    assert!(
        msg.contains("did not settle") && msg.contains("p800mV"),
        "{msg}"
    );
    let e = arc_point(
        &a,
        0.1e-9,
        10e-15,
        &dvth(Target::Pmos, 1.2, "p1200mV"),
        &run,
    )
    .unwrap_err();
    let msg = e.to_string();
    eprintln!("failed measurement: {msg}");
    assert!(matches!(e, DirectError::Meas { .. }), "{msg}");
    assert!(
        msg.contains("d_in_fall") && msg.contains("out of interval"),
        "{msg}"
    );

    let stages = vec![ChainStage {
        cell_short: "nand2_4".into(),
        input_pin: "C".into(),
    }];
    let msg = chain(kit, corner(), &stages, &nets, 0.1e-9, 1e-14, &off, &run)
        .unwrap_err()
        .to_string();
    assert!(
        msg.contains("nand2_4") && msg.contains("no input pin C"),
        "{msg}"
    );
    let stages = vec![ChainStage {
        cell_short: "xor9_1".into(),
        input_pin: "A".into(),
    }];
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
    let off = dvth(Target::Pmos, 0.05, "p50mV");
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
/// this is the only test here that uses a `Session`.)
#[test]
fn direct_agrees_with_the_session() {
    let kit = kit();
    let corner = corner();
    let run = fresh_dir("session");
    let (slew, load) = (0.1e-9, 10e-15);
    let mut s = Session::new().unwrap();
    for (short, pin) in [("inv_1", "A"), ("nand2_4", "B"), ("buf_8", "A")] {
        let dir = run.join("extract").join(short);
        let ex = extract_cell(kit, short, &dir, &ExtractOptions { lod: true }).unwrap();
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
        for off in [Offset::fresh(), dvth(Target::Pmos, 0.05, "p50mV")] {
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
