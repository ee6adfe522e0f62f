//! The brief's and the kit's values, written out literally, against what
//! riage enforces and writes. Every bound lives in `riage::spec`; this file is
//! the only place that says what each must be, so a bound changes only by
//! changing a line here (with the measured physical reason beside it).
//!
//! Also: our Liberty header against the kit's, per corner the kit ships for
//! sky130_fd_sc_hd (thresholds, slew derate, units, operating conditions,
//! nom_* values), and the decks' `.temp` and supply at the same corners.

use riage::ageing::{self, Offset};
use riage::cells;
use riage::check::direct::{ArcDeck, arc_deck};
use riage::flow::{self, Corner};
use riage::kit::Kit;
use riage::liberty::{self, Header};
use riage::libout;
use riage::spec::{self, Netlist};
use std::path::PathBuf;

/// Corners of sky130_fd_sc_hd whose headers are compared: the typical one
/// riage characterises, and the slow and fast ends the issue names.
const CORNERS: [(&str, &str, f64, f64); 3] = [
    // (corner, process, supply V, temperature C), as the kit names them.
    ("tt_025C_1v80", "tt", 1.80, 25.0),
    ("ss_100C_1v60", "ss", 1.60, 100.0),
    ("ff_n40C_1v95", "ff", 1.95, -40.0),
];

/// Every corner whose Liberty the kit ships for the library, with the
/// process, supply (V) and temperature (C) its name says
/// (`ss_n40C_1v60` is ss, -40 C, 1.60 V; a `_ccsnoise` suffix names a file
/// with noise data and the same operating point).
fn kit_corners(k: &Kit) -> Vec<(String, String, f64, f64)> {
    let dir = k
        .liberty("tt_025C_1v80")
        .unwrap()
        .parent()
        .unwrap()
        .to_path_buf();
    let prefix = format!("{}__", k.lib);
    let mut out = Vec::new();
    for e in std::fs::read_dir(&dir).unwrap() {
        let f = e.unwrap().file_name().to_string_lossy().into_owned();
        let Some(name) = f.strip_prefix(&prefix).and_then(|r| r.strip_suffix(".lib")) else {
            continue;
        };
        let w: Vec<&str> = name.split('_').collect();
        assert!(w.len() >= 3, "corner name {name}");
        let t = w[1].strip_suffix('C').unwrap().replace('n', "-");
        let v = w[2].replace('v', ".");
        out.push((
            name.to_string(),
            w[0].to_string(),
            v.parse().unwrap(),
            t.parse().unwrap(),
        ));
    }
    out.sort_by(|a, b| a.0.cmp(&b.0));
    out
}

fn kit() -> Kit {
    Kit::from_env("sky130A", "sky130_fd_sc_hd")
        .expect("kit sky130A/sky130_fd_sc_hd under $PDK_ROOT")
}

/// Exact equality of two floats written as decimals (a header value read
/// back must be the kit's number, not a near one).
fn same(a: f64, b: f64) -> bool {
    a == b || (a - b).abs() <= 1e-12 * a.abs().max(b.abs())
}

/// Issue 9: the three-state measurement rule's numbers (README,
/// "Three-state cells") and the gates around it.
#[test]
fn three_state_rule_is_the_readmes() {
    // Enable: a 1 Mohm pull to the rail opposite the enabled level.
    assert_eq!(spec::R_PULL_OHM, 1e6);
    // Disable and output capacitance: held through 1 ohm.
    assert_eq!(spec::R_HOLD_OHM_TRISTATE, 1.0);
    // Disable ends at 10 % of the driven current ...
    assert_eq!(spec::DISABLE_CURRENT_FRACTION, 0.1);
    // ... of a driven current of at least 10 uA.
    assert_eq!(spec::DISABLE_I0_MIN_A, 1e-5);
    // A three-state output's capacitance: 20 ns ramps, as the independent
    // pin-capacitance runs.
    assert_eq!(spec::OUTPUT_CAP_RAMP_S, 20e-9);
    assert_eq!(riage::check::pincap::PINCAP_RAMP_S, 20e-9);
    // The enable input's charge on its disable edge: 0.5 ns after it.
    assert_eq!(spec::TRISTATE_CHARGE_TAIL_S, 0.5e-9);
    // A high-impedance output draws at most 1 uA from the held node.
    assert_eq!(spec::HIGHZ_CURRENT_MAX_A, 1e-6);
    // The open hold fixture of a three-state output in the session deck.
    assert_eq!(riage::deck::HOLD_OPEN_OHM, 1e12);
    // ebufn_4's function and three_state as sky130_fd_sc_hd states them.
    let z = &cells::spec("ebufn_4").unwrap().outputs[0];
    assert_eq!(
        (z.pin, z.function, z.three_state),
        ("Z", "(A)", Some("(TE_B)"))
    );
}

#[test]
fn bounds_are_the_briefs() {
    // "10 % median vs kit for extracted netlists and 25 % for plain ones".
    assert_eq!(spec::KIT_MEDIAN_EXTRACTED, 0.10);
    assert_eq!(spec::KIT_MEDIAN_PLAIN, 0.25);
    assert_eq!(spec::kit_median_bound(Netlist::Extracted), 0.10);
    assert_eq!(spec::kit_median_bound(Netlist::Plain), 0.25);
    // "worst max(5 %, 2 ps) vs direct runs on unseen points".
    assert_eq!(spec::DIRECT_REL, 0.05);
    assert_eq!(spec::DIRECT_ABS_S, 2e-12);
    // "10 % over whole timed paths".
    assert_eq!(spec::PATH_REL, 0.10);
    // "the 60-minute CI bound" (CI allows 120; the brief keeps the margin).
    assert_eq!(spec::CI_MINUTES, 60);
    // Issue 5: "Goal: >= 85 % parallel efficiency at 8 workers"
    // (scripts/bench.sh measures it; a miss is a row of UNMET.md).
    assert_eq!(spec::PARALLEL_EFFICIENCY_GOAL, 0.85);
}

#[test]
fn issue_bounds_are_the_issues() {
    // BTI signature (issue 2): rising-output delays of single-stage cells
    // slow by >= 2 % (median), falling ones move by <= 1 %.
    assert_eq!(spec::BTI_RISE_MIN, 0.02);
    assert_eq!(spec::BTI_FALL_MAX, 0.01);
    // Source slew within 0.1 % (plus 0.05 ps for the interpolated crossings
    // of a ramp sampled at >= 0.25 ps).
    assert_eq!(spec::SOURCE_SLEW_REL, 1e-3);
    assert_eq!(spec::SOURCE_SLEW_ABS_S, 0.05e-12);
    // Output settled within 0.5 % of VDD.
    assert_eq!(spec::SETTLE_FRAC_VDD, 0.005);
    // OpenSTA vs our own table at one point: both read the same numbers,
    // written with 10 significant digits; 0.1 % leaves floating point room.
    assert_eq!(spec::STA_TABLE_REL, 1e-3);
    // One point in the session vs the same point in `ngspice -b`: 0.5 %
    // (issue 2's direct-run test; measured: worst -0.32 % over 24 comparisons).
    assert_eq!(spec::SESSION_DIRECT_REL, 0.005);
    // Per-device shift of a drive-case point, session vs direct, each from
    // its own stage slews: 0.5 % in slew through n_hci = 0.63 is 0.3147 %,
    // rounded up (measured worst 2.0e-7 in tests/drive.rs).
    assert_eq!(spec::SHIFT_SESSION_DIRECT_REL, 0.0032);
    assert!(spec::SHIFT_SESSION_DIRECT_REL >= 1.005f64.powf(0.63) - 1.0);
    // 50 mV on one device type moves the other type's edge by <= 0.5 %.
    assert_eq!(spec::OTHER_EDGE_POINT_MAX, 0.005);
    // Pin capacitance written vs the independent slow-ramp run: 0.5 %
    // (issue 5; measured: within 0.07 % except nand2_4 B's falling edge,
    // -0.21 % to -0.22 %, its floating NMOS stack node; reports/pincap.md).
    assert_eq!(spec::PINCAP_REL, 0.005);
    // A value written with ten significant digits and read back
    // (max_capacitance, area): 1e-9 relative.
    assert_eq!(spec::WRITTEN_REL, 1e-9);
    // Two ten-digit roundings (aged and fresh) in one ratio.
    assert_eq!(spec::DERATE_READBACK_REL, 2.0 * spec::WRITTEN_REL);
}

#[test]
fn ageing_exponents_are_the_references() {
    // Kikuta et al., Section IV, Eq. (1): dVth = a t^(1/6) + b.
    assert_eq!(ageing::N_BTI_DEFAULT, 1.0 / 6.0);
    // Keane et al., Section IV-A: "The power law exponent for BTI in this
    // case was 0.12".
    assert_eq!(ageing::N_BTI_ODOMETER, 0.12);
    assert_eq!(ageing::parse_exponent("bti-1/6").unwrap(), 1.0 / 6.0);
    assert_eq!(ageing::parse_exponent("bti-0.12").unwrap(), 0.12);
    // Keane et al., Section IV-A: "... while that of HCI was 0.63".
    assert_eq!(ageing::N_HCI_DEFAULT, 0.63);
    assert_eq!(ageing::parse_hci_exponent("hci-0.63").unwrap(), 0.63);
}

#[test]
fn hci_reference_slew_is_0_1_ns() {
    // The HCI law's reference slew s_ref: a fixed 0.1 ns (src/ageing/mod.rs,
    // S_REF_DEFAULT_S: inside every slew grid of the kit's sky130_fd_sc_hd
    // tt_025C_1v80 tables, whose grids differ per cell). The reason HCI is
    // weighted by slew at all: Keane et al., Section III-B (longer transition
    // times, more hot carriers) and Section IV-B, Fig. 15(b) (larger load
    // accelerated HCI).
    assert_eq!(ageing::S_REF_DEFAULT_S, 0.1e-9);
    // Inside the slew grid of every cell riage characterises.
    let k = kit();
    let corner = Corner::from_kit(&k, "tt_025C_1v80").unwrap();
    for short in ["inv_1", "nand2_4", "buf_8"] {
        let g = flow::kit_grid(&k, &corner, &k.cell_name(short)).unwrap();
        let (lo, hi) = (g.slews[0], g.slews[g.slews.len() - 1]);
        println!("{short}: slews {lo:e} .. {hi:e} s");
        assert!(lo < ageing::S_REF_DEFAULT_S && ageing::S_REF_DEFAULT_S < hi);
    }
}

/// The kit's header of each corner it ships says what its name says, and
/// the three corners the issue names are among them.
#[test]
fn kit_corners_are_what_their_names_say() {
    let k = kit();
    let all = kit_corners(&k);
    println!("kit corners: {}", all.len());
    for (name, process, vdd, temp) in CORNERS {
        assert!(
            all.iter()
                .any(|c| c.0 == name && c.1 == process && c.2 == vdd && c.3 == temp),
            "{name} not shipped as named"
        );
    }
    for (name, process, vdd, temp) in &all {
        let (name, vdd, temp) = (name.as_str(), *vdd, *temp);
        let c = Corner::from_kit(&k, name).unwrap();
        assert_eq!(&c.process, process, "{name}");
        assert!(same(c.vdd, vdd), "{name}: nom_voltage {}", c.vdd);
        assert!(same(c.temp_c, temp), "{name}: nom_temperature {}", c.temp_c);
        let oc = &c.header.operating_conditions;
        assert!(
            same(oc.voltage, vdd) && same(oc.temperature, temp),
            "{oc:?}"
        );
        println!(
            "  {name}: {process}, {vdd} V, {temp} C, operating_conditions {}",
            oc.name
        );
    }
}

/// Our written header, read back, has the kit's thresholds, slew derate,
/// units, operating conditions and nom_* values at every corner the kit
/// ships.
#[test]
fn our_header_is_the_kits_at_every_corner() {
    let k = kit();
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("spec_headers");
    std::fs::create_dir_all(&dir).unwrap();
    for (name, _, _, _) in kit_corners(&k) {
        let name = name.as_str();
        let kit_h = Header::from_kit(&k.liberty(name).unwrap()).unwrap();
        let corner = Corner::from_kit(&k, name).unwrap();
        let lib = libout::library(
            &k,
            &corner,
            &Offset::fresh(),
            None,
            riage::extract::ExtractOptions::default(),
            vec![],
        )
        .unwrap();
        let path = dir.join(format!("{name}.lib"));
        liberty::write_library_file(&lib, &path).unwrap();
        let ours = liberty::read_library(&path).unwrap().header;
        assert_eq!(ours.units, kit_h.units, "{name}: units");
        assert_eq!(ours.thresholds, kit_h.thresholds, "{name}: thresholds");
        assert!(same(ours.nom_process, kit_h.nom_process), "{name}");
        assert!(same(ours.nom_voltage, kit_h.nom_voltage), "{name}");
        assert!(same(ours.nom_temperature, kit_h.nom_temperature), "{name}");
        let (a, b) = (&ours.operating_conditions, &kit_h.operating_conditions);
        assert_eq!(a.name, b.name, "{name}");
        assert!(same(a.process, b.process), "{name}: process {a:?} {b:?}");
        assert!(same(a.voltage, b.voltage), "{name}: voltage {a:?} {b:?}");
        assert!(same(a.temperature, b.temperature), "{name}: {a:?} {b:?}");
        assert_eq!(ours.voltage_map, kit_h.voltage_map, "{name}: voltage_map");
        println!(
            "{name}: ours = kit: delay {}/{} %, slew {}-{} % (rise) {}-{} % (fall), derate {}, \
             time {} s, cap {} F, {} V, {} C, process {}",
            100.0 * ours.thresholds.input_rise,
            100.0 * ours.thresholds.output_rise,
            100.0 * ours.thresholds.slew_lower_rise,
            100.0 * ours.thresholds.slew_upper_rise,
            100.0 * ours.thresholds.slew_lower_fall,
            100.0 * ours.thresholds.slew_upper_fall,
            ours.thresholds.slew_derate,
            ours.units.time_s,
            ours.units.cap_f,
            ours.nom_voltage,
            ours.nom_temperature,
            ours.nom_process
        );
    }
}

/// The typical corner's header values that README states.
#[test]
fn typical_header_is_what_readme_says() {
    let h = Header::from_kit(&kit().liberty("tt_025C_1v80").unwrap()).unwrap();
    let t = h.thresholds;
    for x in [t.input_rise, t.input_fall, t.output_rise, t.output_fall] {
        assert_eq!(x, 0.5);
    }
    for (lo, hi) in [t.slew(true), t.slew(false)] {
        assert_eq!((lo, hi), (0.2, 0.8));
    }
    assert_eq!(t.slew_derate, 1.0);
    assert_eq!(h.units.time_s, 1e-9);
    assert_eq!(h.units.cap_f, 1e-12);
    assert_eq!(h.units.voltage_v, 1.0);
}

/// The characterisation deck and the direct-check deck of each corner the
/// kit ships carry that corner's temperature, supply and process model files.
#[test]
fn decks_follow_the_corner() {
    let k = kit();
    let spec_inv = cells::spec("inv_1").unwrap();
    let arc = cells::arcs(spec_inv).unwrap().remove(0);
    let netlist = k.spice_netlist();
    let full = k.cell_name("inv_1");
    let ports = riage::deck::subckt_ports(&std::fs::read_to_string(&netlist).unwrap(), &full)
        .expect("inv_1 in the kit netlist");
    for (name, process, vdd, temp) in kit_corners(&k) {
        let (name, process) = (name.as_str(), process.as_str());
        let corner = Corner::from_kit(&k, name).unwrap();
        // The binned cards of this process (the adopted default, issue 15).
        let fet = format!("sky130_fd_pr__pfet_01v8_hvt__{process}.pm3.spice");
        let cell = flow::render_cell_deck(&k, &corner, spec_inv, &netlist).unwrap();
        let mut includes = k.fet_model_files(process).unwrap();
        includes.push(netlist.clone());
        let direct = arc_deck(&ArcDeck {
            cell: &full,
            corner: name,
            vdd: corner.vdd,
            temp_c: corner.temp_c,
            levels: corner.levels,
            includes,
            ports: &ports,
            arc: &arc,
            out_rises: false,
            slew_s: 100e-12,
            load_f: 10e-15,
            offset: &Offset::fresh(),
        })
        .unwrap();
        for (what, deck) in [("cell deck", &cell), ("direct deck", &direct)] {
            let temp_line = deck
                .lines()
                .find(|l| l.starts_with(".temp"))
                .unwrap_or_else(|| panic!("{name} {what}: no .temp"));
            let t: f64 = temp_line
                .split_whitespace()
                .nth(1)
                .unwrap()
                .parse()
                .unwrap();
            assert!(same(t, temp), "{name} {what}: {temp_line}");
            let supply = deck
                .lines()
                .find(|l| l.starts_with("Vvpwr VPWR 0 "))
                .unwrap_or_else(|| panic!("{name} {what}: no supply"));
            let v: f64 = supply.split_whitespace().nth(3).unwrap().parse().unwrap();
            assert!(same(v, vdd), "{name} {what}: {supply}");
            assert!(deck.contains(&fet), "{name} {what}: no {fet}");
            for other in ["tt", "ss", "ff"].iter().filter(|p| **p != process) {
                for m in ["nfet_01v8", "pfet_01v8_hvt"] {
                    assert!(
                        !deck.contains(&format!("sky130_fd_pr__{m}__{other}.pm3.spice")),
                        "{name} {what}: includes the {other} models"
                    );
                }
            }
        }
        println!("{name}: both decks at .temp {temp}, VPWR {vdd} V, {fet}");
    }
}

/// Issue 8's rules pinned against the kit: the load on an output other than
/// the arc's own is the kit index's smallest load for that cell (fa_2: the
/// first `index_2` of its timing tables, 0.0005 pF); a stage is static when
/// its node never crosses the kit's output (delay) threshold, 50 % of the
/// supply; per-state groups use the issue's bounds (10 % kit median, max(5 %,
/// 2 ps) direct, 10 % path) unchanged.
#[test]
fn several_outputs_and_states_follow_the_kit() {
    let kit = kit();
    let corner = riage::flow::Corner::from_kit(&kit, "tt_025C_1v80").unwrap();
    let setup = riage::flow::CellSetup::new(&kit, &corner, "fa_2").unwrap();
    let kit_cell = riage::liberty::kit_cell(
        &kit.liberty("tt_025C_1v80").unwrap(),
        "sky130_fd_sc_hd__fa_2",
    )
    .unwrap();
    let first_load = kit_cell
        .pins
        .iter()
        .flat_map(|p| p.timings.iter())
        .find_map(|t| t.cell_rise.as_ref())
        .unwrap()
        .index_2[0]
        * corner.header.units.cap_f;
    assert_eq!(riage::flow::unit::other_output_load(&setup), first_load);
    assert_eq!(first_load, 0.0005e-12);
    for rise in [true, false] {
        assert_eq!(corner.levels.output(rise), 0.5);
    }
    assert_eq!(spec::KIT_MEDIAN_EXTRACTED, 0.10);
    assert_eq!(spec::DIRECT_REL, 0.05);
    assert_eq!(spec::DIRECT_ABS_S, 2e-12);
    assert_eq!(spec::PATH_REL, 0.10);
    assert_eq!(spec::PINCAP_REL, 0.005);
}

/// Issue 15's adopted flow, pinned per corner: the kit's binned cards (what
/// `.lib sky130.lib.spice <process>` loads for the library's FETs) and
/// Magic's resistive extraction with the C-only capacitance (extresist
/// tolerance 10, capacitance counted once within 0.01 %), LOD on; the CLI's
/// defaults are these.
#[test]
fn adopted_flow_is_binned_cards_and_rc_extraction() {
    use riage::extract::{ExtractOptions, Parasitics, RC_CAP_REL};
    use riage::kit::ModelSet;
    let k = kit();
    assert_eq!(k.models, ModelSet::Binned);
    assert_eq!(
        ExtractOptions::default(),
        ExtractOptions {
            lod: true,
            parasitics: Parasitics::Rc
        }
    );
    assert_eq!(RC_CAP_REL, 1e-4);
    // A re-extraction keeps the earlier RC netlist when every number is
    // within 1e-4 (Magic's run-to-run variation is in the sixth digit).
    assert_eq!(riage::extract::rc::RERUN_REL, 1e-4);
    let tcl = include_str!("../templates/extract/extract.tcl");
    for line in [
        "ext2spice cthresh 0",
        "ext2sim labels on",
        "extresist tolerance 10",
        "extresist all",
        "ext2spice extresist on",
    ] {
        assert!(
            tcl.lines().any(|l| l.trim() == line),
            "extract.tcl: no `{line}`"
        );
    }
    for (name, process, _, _) in kit_corners(&k) {
        let files: Vec<String> = k
            .fet_model_files(&process)
            .unwrap()
            .iter()
            .map(|p| riage::deck::rel(p, &k.root))
            .collect();
        assert_eq!(
            files,
            [
                format!("libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__{process}.pm3.spice"),
                "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__nfet_01v8__mismatch.corner.spice"
                    .to_string(),
                format!(
                    "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8_hvt__{process}.pm3.spice"
                ),
                "libs.ref/sky130_fd_pr/spice/sky130_fd_pr__pfet_01v8_hvt__mismatch.corner.spice"
                    .to_string(),
                "libs.tech/ngspice/all.spice".to_string(),
            ],
            "{name}"
        );
        let cont = k.clone().with_models(ModelSet::Continuous);
        assert!(
            cont.fet_model_files(&process)
                .unwrap()
                .iter()
                .any(|p| p.ends_with(format!("parameters_fet_{process}.spice"))),
            "{name}"
        );
    }
    let help = std::process::Command::new(env!("CARGO_BIN_EXE_riage"))
        .args(["run", "--help"])
        .output()
        .unwrap();
    let help = String::from_utf8_lossy(&help.stdout);
    assert!(help.contains("--extract <rc|c>"), "{help}");
    assert!(help.contains("[default: rc]"), "{help}");
    assert!(help.contains("--models <binned|continuous>"), "{help}");
    assert!(help.contains("[default: binned]"), "{help}");
}
