//! Stages of real cells and their output slews measured in the session.
//!
//! The golden netlists in `tests/cases/extract/` are riage's own extraction
//! of inv_1, nand2_4, buf_8, nor3_1, a2bb2oi_1, mux2_1, fa_2 and ebufn_4
//! (Magic, LOD on): the C-only netlists LVS compares, and in `rc/` the RC
//! netlists the decks simulate (`--extract rc`, the default);
//! `golden_netlists_are_the_extraction` extracts the cells again and checks
//! that both are still the same text and have the same stages.
//! libngspice is one per process, so the session checks are one `#[test]`.

use std::path::{Path, PathBuf};

use riage::ageing::Offset;
use riage::cells::{self, Arc, Sense};
use riage::charact::{Bench, CharError, Point};
use riage::extract::stages::{Stage, StageDevice, find_stages};
use riage::extract::{ExtractOptions, extract_cell};
use riage::flow::{Corner, render_cell_deck};
use riage::kit::Kit;
use riage::measure::Edge;
use riage::sim::Session;

fn kit() -> Kit {
    Kit::from_env("sky130A", "sky130_fd_sc_hd")
        .expect("sky130A with sky130_fd_sc_hd under $PDK_ROOT")
}

fn golden(kit: &Kit, short: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/extract")
        .join(format!("{}.spice", kit.cell_name(short)))
}

fn golden_rc(kit: &Kit, short: &str) -> PathBuf {
    Path::new(env!("CARGO_MANIFEST_DIR"))
        .join("tests/cases/extract/rc")
        .join(format!("{}.spice", kit.cell_name(short)))
}

fn arc_of(short: &str, input: &str) -> Arc {
    cells::arcs(cells::spec(short).unwrap())
        .unwrap()
        .into_iter()
        .find(|a| a.input == input)
        .unwrap()
}

fn stages_of(kit: &Kit, short: &str) -> Vec<Stage> {
    let text = std::fs::read_to_string(golden(kit, short)).unwrap();
    let spec = cells::spec(short).unwrap();
    find_stages(&text, &kit.cell_name(short), &spec.output_pins()).unwrap()
}

fn print_stages(short: &str, stages: &[Stage]) {
    for (k, s) in stages.iter().enumerate() {
        let list = |pmos: bool| {
            s.devices
                .iter()
                .filter(|d| d.pmos == pmos)
                .map(|d| d.name.as_str())
                .collect::<Vec<_>>()
                .join(" ")
        };
        println!(
            "{short} stage {k}: output {} ({}), gates {}, internal [{}], PMOS {}, NMOS {}",
            s.output,
            if s.output_is_port { "port" } else { "internal" },
            s.inputs.join(" "),
            s.internal.join(" "),
            list(true),
            list(false)
        );
    }
}

/// The committed netlists are what riage's extraction writes today, and
/// their stages are the ones the unit tests of `extract::stages` expect.
#[test]
fn golden_netlists_are_the_extraction() {
    let kit = kit();
    let dir = std::env::temp_dir().join(format!("riage_stages_golden_{}", std::process::id()));
    let _ = std::fs::remove_dir_all(&dir);
    for (short, n_stages) in [
        ("inv_1", 1),
        ("nand2_4", 1),
        ("buf_8", 2),
        ("nor3_1", 1),
        ("a2bb2oi_1", 2),
        ("mux2_1", 3),
        ("fa_2", 4),
        // The TE_B inverter, the A inverter, the output stage.
        ("ebufn_4", 3),
    ] {
        let ex = extract_cell(&kit, short, &dir.join(short), &ExtractOptions::default()).unwrap();
        let fresh = std::fs::read_to_string(&ex.lvs_netlist).unwrap();
        let gold = std::fs::read_to_string(golden(&kit, short)).unwrap();
        assert_eq!(
            fresh, gold,
            "{short}: extraction differs from the golden netlist"
        );
        let fresh_rc = std::fs::read_to_string(&ex.netlist).unwrap();
        let gold_rc = std::fs::read_to_string(golden_rc(&kit, short)).unwrap();
        // Magic's extresist varies in the sixth digit from run to run.
        if let Err(e) =
            riage::extract::rc::equivalent(&gold_rc, &fresh_rc, riage::extract::rc::RERUN_REL)
        {
            panic!("{short}: RC extraction differs from the golden RC netlist: {e}");
        }
        let st = stages_of(&kit, short);
        // The PMOS width on each output, from which drive-case pulses and
        // the unit cost start, is the same read from either netlist.
        for o in cells::spec(short).unwrap().output_pins() {
            let w = riage::flow::unit::output_pfet_width_um(&gold, o);
            assert!(w > 0.0, "{short} {o}");
            assert_eq!(
                riage::flow::unit::output_pfet_width_um(&gold_rc, o),
                w,
                "{short} {o}"
            );
        }
        // The RC netlist's nodes count as their nets: the same stages.
        let spec = cells::spec(short).unwrap();
        let st_rc = find_stages(&gold_rc, &kit.cell_name(short), &spec.output_pins()).unwrap();
        assert_eq!(st_rc, st, "{short}: stages of the RC netlist");
        // Each internal stage output is a node of the RC netlist by its
        // C-only name (the probes find it).
        for s in st.iter().filter(|s| !s.output_is_port) {
            assert!(
                gold_rc
                    .lines()
                    .filter(|l| l.starts_with(['X', 'R', 'C']))
                    .any(|l| l.split_whitespace().skip(1).take(4).any(|n| n == s.output)),
                "{short}: no RC node {}",
                s.output
            );
        }
        print_stages(short, &st);
        assert_eq!(st.len(), n_stages, "{short}");
        // Every transistor is in exactly one stage.
        let mut names: Vec<&str> = st
            .iter()
            .flat_map(|s| s.devices.iter().map(|d| d.name.as_str()))
            .collect();
        names.sort_unstable();
        let mut all: Vec<&str> = ex.devices.iter().map(|d| d.name.as_str()).collect();
        all.sort_unstable();
        assert_eq!(names, all, "{short}");
    }
    std::fs::remove_dir_all(&dir).unwrap();
}

fn devices(stages: &[Stage]) -> Vec<(String, String, bool)> {
    stages
        .iter()
        .flat_map(|s| s.devices.iter())
        .map(|d| (d.name.clone(), d.model.clone(), d.pmos))
        .collect()
}

/// The output transitions of a point by input edge: (node's edge on the
/// input's rising edge, rise slew, fall slew) as the existing measurement
/// reports them.
fn output_by_node_edge(arc: &Arc, p: &Point) -> (Edge, f64, f64) {
    if arc.sense == Sense::PositiveUnate {
        (Edge::Rise, p.trans_in_rise, p.trans_in_fall)
    } else {
        (Edge::Fall, p.trans_in_fall, p.trans_in_rise)
    }
}

/// In one session: the stage slew of the output node equals the output
/// transition measured as before, to the last bit, on inv_1 and buf_8;
/// buf_8's internal stage switches the other way with positive, finite
/// slews; a row carries the same values; a node that never crosses 50 %
/// is a static stage (no slews); and a node that rests at no rail, or
/// crosses 50 % and does not come back, is an error naming cell, arc, pin
/// states, slew, load, offset and the node.
#[test]
fn stage_slews_in_the_session() {
    let kit = kit();
    let corner = Corner::from_kit(&kit, "tt_025C_1v80").unwrap();
    let mut s = Session::new().unwrap();
    let aged = Offset {
        label: "p50mV".into(),
        stress_s: None,
        dvth: 0.05,
        drive: None,
    };
    for short in ["inv_1", "buf_8"] {
        let spec = cells::spec(short).unwrap();
        let full = kit.cell_name(short);
        let stages = stages_of(&kit, short);
        let deck = render_cell_deck(&kit, &corner, spec, &golden_rc(&kit, short)).unwrap();
        s.load_deck(&deck).unwrap();
        let inputs: Vec<String> = spec.inputs.iter().map(|p| p.to_string()).collect();
        let mut b = Bench::new(
            &mut s,
            &full,
            &inputs,
            corner.levels,
            corner.vdd,
            &devices(&stages),
        )
        .unwrap();
        b.set_stages(&stages);
        let arc = arc_of(short, "A");
        for (off, slew, load) in [
            (Offset::fresh(), 0.1e-9, 10e-15),
            (aged.clone(), 0.5e-9, 50e-15),
        ] {
            b.apply(&off).unwrap();
            let p = b.point(&arc, slew, load).unwrap();
            assert_eq!(p.stages.len(), stages.len());
            for st in &p.stages {
                println!(
                    "{short} {} {} slew {:.0} ps load {:.0} fF: node {} {}s on input rise, rise {:.4} ps, fall {:.4} ps",
                    arc.label(),
                    off.label,
                    slew * 1e12,
                    load * 1e15,
                    st.node,
                    riage::measure::motion_word(st.edge_on_input_rise),
                    st.rise * 1e12,
                    st.fall * 1e12
                );
                assert!(st.rise.is_finite() && st.rise > 0.0, "{st:?}");
                assert!(st.fall.is_finite() && st.fall > 0.0, "{st:?}");
            }
            let last = p.stages.last().unwrap();
            assert_eq!(last.node, arc.output);
            let (edge, rise, fall) = output_by_node_edge(&arc, &p);
            assert_eq!(last.edge_on_input_rise, Some(edge), "{short}");
            assert_eq!(last.rise.to_bits(), rise.to_bits(), "{short} rise");
            assert_eq!(last.fall.to_bits(), fall.to_bits(), "{short} fall");
            if short == "buf_8" {
                let first = &p.stages[0];
                assert_eq!(first.node, "a_27_47#");
                assert_eq!(
                    first.edge_on_input_rise,
                    last.edge_on_input_rise.map(|e| e.flip())
                );
            }
        }
        // A row: the output stage's slews are the transition tables' row.
        b.apply(&Offset::fresh()).unwrap();
        let r = b.row(&arc, 0.1e-9, &[5e-15, 20e-15]).unwrap();
        let out = r.stage_slews.last().unwrap();
        assert_eq!(r.stage_slews.len(), stages.len());
        assert_eq!(out.rise, r.rise_transition, "{short}");
        assert_eq!(out.fall, r.fall_transition, "{short}");
    }

    // nand2_4's NMOS stack node is inside the output stage; probed as if it
    // were a stage's output, it makes no full transition. With B=1 it stays
    // near ground and never crosses the delay threshold (50 %): a static
    // stage in that state, no slews. With A=1 it rests below VDD by a
    // threshold, at no rail: an error naming the node.
    let short = "nand2_4";
    let spec = cells::spec(short).unwrap();
    let full = kit.cell_name(short);
    let stages = stages_of(&kit, short);
    assert_eq!(stages[0].internal, ["a_27_47#"]);
    let deck = render_cell_deck(&kit, &corner, spec, &golden_rc(&kit, short)).unwrap();
    s.load_deck(&deck).unwrap();
    let inputs: Vec<String> = spec.inputs.iter().map(|p| p.to_string()).collect();
    let mut b = Bench::new(
        &mut s,
        &full,
        &inputs,
        corner.levels,
        corner.vdd,
        &devices(&stages),
    )
    .unwrap();
    let fake = Stage {
        output: "a_27_47#".into(),
        output_is_port: false,
        devices: vec![StageDevice {
            name: "X0".into(),
            model: "sky130_fd_pr__nfet_01v8".into(),
            pmos: false,
        }],
        inputs: vec!["A".into()],
        internal: vec![],
    };
    b.set_stages(&[fake]);
    b.apply(&aged).unwrap();
    let arc = arc_of(short, "A");
    let p = b.point(&arc, 0.1e-9, 10e-15).unwrap();
    println!("{short} {} ({}): {:?}", arc.label(), arc.states(), p.stages);
    assert_eq!(p.stages.len(), 1);
    assert_eq!(p.stages[0].edge_on_input_rise, None);
    assert_eq!((p.stages[0].rise, p.stages[0].fall), (0.0, 0.0));
    for (pin, why) in [("B", "did not settle")] {
        let arc = arc_of(short, pin);
        let e = b.point(&arc, 0.1e-9, 10e-15).unwrap_err();
        let msg = e.to_string();
        println!("{msg}");
        assert!(matches!(e, CharError::Stage { .. }), "{msg}");
        for word in [
            full.as_str(),
            &arc.label(),
            &arc.states(),
            "slew 100.000 ps",
            "load 10.0000 fF",
            "offset p50mV",
            "stage output node a_27_47#",
            why,
        ] {
            assert!(msg.contains(word), "`{word}` missing: {msg}");
        }
    }

    // A planted inv_1 netlist with extra nodes (as the direct check's unit
    // test): `s` tied to VPWR is a static stage beside the switching output;
    // `l`, pulled up while A is high and then held by 10 fF against 1 Gohm,
    // crosses 50 % and never comes back: an error naming it, however wide
    // the pulse.
    let dir = std::env::temp_dir().join(format!("riage_stages_planted_{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let planted = dir.join("sky130_fd_sc_hd__inv_1.spice");
    std::fs::write(
        &planted,
        ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\n\
         X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n\
         X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
         Rs s VPWR 1k\n\
         Sl l VPWR A VGND riage_sw\n\
         Rl l VGND 1e9\n\
         Cl l VGND 10f\n\
         .model riage_sw sw vt=0.9 vh=0.1 ron=100 roff=1e12\n\
         .ends\n",
    )
    .unwrap();
    let spec = cells::spec("inv_1").unwrap();
    let full = kit.cell_name("inv_1");
    let deck = render_cell_deck(&kit, &corner, spec, &planted).unwrap();
    s.load_deck(&deck).unwrap();
    let devs = vec![
        (
            "X0".to_string(),
            "sky130_fd_pr__nfet_01v8".to_string(),
            false,
        ),
        (
            "X1".to_string(),
            "sky130_fd_pr__pfet_01v8_hvt".to_string(),
            true,
        ),
    ];
    let inputs = vec!["A".to_string()];
    let mut b = Bench::new(&mut s, &full, &inputs, corner.levels, corner.vdd, &devs).unwrap();
    let node = |n: &str, port: bool| Stage {
        output: n.into(),
        output_is_port: port,
        devices: vec![],
        inputs: vec![],
        internal: vec![],
    };
    let arc = arc_of("inv_1", "A");
    b.set_stages(&[node("s", false), node("Y", true)]);
    let p = b.point(&arc, 0.1e-9, 10e-15).unwrap();
    assert_eq!(p.stages[0].edge_on_input_rise, None, "{:?}", p.stages);
    assert_eq!(p.stages[1].edge_on_input_rise, Some(Edge::Fall));
    b.set_stages(&[node("l", false), node("Y", true)]);
    let e = b.point(&arc, 0.1e-9, 10e-15).unwrap_err();
    let msg = e.to_string();
    println!("{msg}");
    assert!(matches!(e, CharError::Stage { .. }), "{msg}");
    assert!(msg.contains("stage output node l"), "{msg}");
    std::fs::remove_dir_all(&dir).unwrap();
}
