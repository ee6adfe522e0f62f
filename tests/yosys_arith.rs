//! Yosys maps mux and full-adder logic (`templates/yosys/arith.v`) onto a
//! library with riage's seven cells: ABC picks `mux2_1` for the mux bank,
//! `extract_fa` + `techmap` put one `fa_2` on every adder bit, and the
//! mapped netlists equal the RTL (Yosys SAT proof with the Liberty
//! functions, and Icarus over all 1024 input vectors with the kit's own
//! functional cell models).
//!
//! The library here is SYNTHETIC: the seven cells' names, pins and Liberty
//! functions with invented numbers (areas, capacitances, 2x2 tables), made
//! up for this test and copied from no kit. It needs no ngspice run; the
//! real libraries are checked with the same functions by the cell tests.

use std::path::{Path, PathBuf};
use std::process::Command;

use riage::kit::Kit;
use riage::liberty::{
    self, Cell, Direction, Header, Library, OperatingConditions, PgPin, Pin, Table, Thresholds,
    Timing, TimingSense, Units,
};
use riage::sta::{self, MapOptions, StaError, YosysReport};

const PREFIX: &str = "sky130_fd_sc_hd__";

fn full(short: &str) -> String {
    format!("{PREFIX}{short}")
}

/// An invented 2x2 table (slew 0.05/0.5 ns, load 0.002/0.05 pF): delay
/// growing with slew and load.
fn table(d0: f64, kc: f64) -> Table {
    let slews = vec![0.05, 0.5];
    let loads = vec![0.002, 0.05];
    let values = slews
        .iter()
        .map(|s| {
            loads
                .iter()
                .map(|c| ((d0 + 0.2 * s + kc * c) * 1e6_f64).round() / 1e6)
                .collect()
        })
        .collect();
    Table::new(slews, loads, values)
}

fn arc(from: &str, sense: TimingSense, d0: f64, kc: f64) -> Timing {
    Timing {
        related_pin: from.to_string(),
        timing_sense: Some(sense),
        timing_type: "combinational".to_string(),
        when: None,
        sdf_cond: None,
        cell_rise: Some(table(d0, kc)),
        cell_fall: Some(table(0.8 * d0, 0.8 * kc)),
        rise_transition: Some(table(0.5 * d0, 1.5 * kc)),
        fall_transition: Some(table(0.4 * d0, 1.2 * kc)),
    }
}

fn input(name: &str, c: f64) -> Pin {
    Pin {
        capacitance: Some(c),
        max_transition: Some(1.5),
        related_power_pin: Some("VPWR".to_string()),
        related_ground_pin: Some("VGND".to_string()),
        ..Pin::new(name, Direction::Input)
    }
}

/// An output with one arc per `(input, sense)`.
fn output(name: &str, function: &str, arcs: &[(&str, TimingSense)], d0: f64, kc: f64) -> Pin {
    Pin {
        function: Some(function.to_string()),
        max_capacitance: Some(0.1),
        max_transition: Some(1.5),
        related_power_pin: Some("VPWR".to_string()),
        related_ground_pin: Some("VGND".to_string()),
        timings: arcs.iter().map(|(p, s)| arc(p, *s, d0, kc)).collect(),
        ..Pin::new(name, Direction::Output)
    }
}

fn cell(short: &str, area: f64, pins: Vec<Pin>) -> Cell {
    Cell {
        name: full(short),
        area,
        cell_footprint: None,
        comment: vec!["synthetic test cell: invented numbers".to_string()],
        pg_pins: vec![
            PgPin {
                name: "VGND".to_string(),
                pg_type: "primary_ground".to_string(),
                voltage_name: "VGND".to_string(),
            },
            PgPin {
                name: "VPWR".to_string(),
                pg_type: "primary_power".to_string(),
                voltage_name: "VPWR".to_string(),
            },
        ],
        pins,
    }
}

/// The SYNTHETIC seven-cell library: real names, pins and functions,
/// invented numbers.
fn synthetic_library() -> Library {
    use TimingSense::{NegativeUnate as Neg, NonUnate as Non, PositiveUnate as Pos};
    let cells = vec![
        cell(
            "inv_1",
            4.0,
            vec![
                input("A", 0.002),
                output("Y", "(!A)", &[("A", Neg)], 0.03, 4.0),
            ],
        ),
        cell(
            "nand2_4",
            11.0,
            vec![
                input("A", 0.009),
                input("B", 0.009),
                output("Y", "(!A) | (!B)", &[("A", Neg), ("B", Neg)], 0.03, 1.2),
            ],
        ),
        cell(
            "buf_8",
            16.0,
            vec![
                input("A", 0.0025),
                output("X", "(A)", &[("A", Pos)], 0.1, 0.5),
            ],
        ),
        cell(
            "nor3_1",
            5.0,
            vec![
                input("A", 0.0024),
                input("B", 0.0024),
                input("C", 0.0024),
                output(
                    "Y",
                    "(!A&!B&!C)",
                    &[("A", Neg), ("B", Neg), ("C", Neg)],
                    0.08,
                    9.0,
                ),
            ],
        ),
        cell(
            "a2bb2oi_1",
            8.75,
            vec![
                input("A1_N", 0.0016),
                input("A2_N", 0.0016),
                input("B1", 0.0024),
                input("B2", 0.0024),
                output(
                    "Y",
                    "(A1_N|A2_N) & !(B1&B2)",
                    &[("A1_N", Pos), ("A2_N", Pos), ("B1", Neg), ("B2", Neg)],
                    0.12,
                    5.0,
                ),
            ],
        ),
        cell(
            "mux2_1",
            11.0,
            vec![
                input("A0", 0.0018),
                input("A1", 0.0018),
                input("S", 0.0035),
                output(
                    "X",
                    "(A0&!S) | (A1&S)",
                    &[("A0", Pos), ("A1", Pos), ("S", Non)],
                    0.15,
                    3.0,
                ),
            ],
        ),
        cell(
            "fa_2",
            20.0,
            vec![
                input("A", 0.0045),
                input("B", 0.0045),
                input("CIN", 0.0032),
                output(
                    "COUT",
                    "(A&B) | (A&CIN) | (B&CIN)",
                    &[("A", Pos), ("B", Pos), ("CIN", Pos)],
                    0.2,
                    2.0,
                ),
                output(
                    "SUM",
                    "(A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN) | (A&B&CIN)",
                    &[("A", Non), ("B", Non), ("CIN", Non)],
                    0.25,
                    2.0,
                ),
            ],
        ),
    ];
    Library {
        header: Header {
            library_name: "riage_synthetic_arith_test".to_string(),
            units: Units::default(),
            thresholds: Thresholds {
                input_rise: 0.5,
                input_fall: 0.5,
                output_rise: 0.5,
                output_fall: 0.5,
                slew_lower_rise: 0.2,
                slew_upper_rise: 0.8,
                slew_lower_fall: 0.2,
                slew_upper_fall: 0.8,
                slew_derate: 1.0,
            },
            nom_process: 1.0,
            nom_voltage: 1.8,
            nom_temperature: 25.0,
            operating_conditions: OperatingConditions {
                name: "synthetic".to_string(),
                process: 1.0,
                voltage: 1.8,
                temperature: 25.0,
                tree_type: Some("balanced_tree".to_string()),
            },
            default_max_transition: Some(1.5),
            voltage_map: vec![("VPWR".to_string(), 1.8), ("VGND".to_string(), 0.0)],
            driver_model: None,
            driver_waveform: None,
        },
        cells,
        provenance: vec![
            "SYNTHETIC riage test library (tests/yosys_arith.rs): the seven cells' names,"
                .to_string(),
            "pins and functions with invented numbers; not a characterisation, no kit data."
                .to_string(),
        ],
    }
}

/// The synthetic library with only the cells named in `keep` (short
/// names), written to `dir/name`.
fn write_subset(dir: &Path, name: &str, keep: &[&str]) -> PathBuf {
    let mut lib = synthetic_library();
    lib.cells.retain(|c| keep.iter().any(|k| c.name == full(k)));
    assert_eq!(lib.cells.len(), keep.len());
    let p = dir.join(name);
    liberty::write_library_file(&lib, &p).unwrap();
    p
}

const ALL: [&str; 7] = [
    "inv_1",
    "nand2_4",
    "buf_8",
    "nor3_1",
    "a2bb2oi_1",
    "mux2_1",
    "fa_2",
];

/// A fresh scratch directory for one test.
fn scratch(name: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("riage_yarith_{}_{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

fn arith_design(dir: &Path) -> PathBuf {
    let p = dir.join("arith.v");
    std::fs::write(&p, sta::ARITH_V).unwrap();
    p
}

fn count(r: &YosysReport, short: &str) -> usize {
    r.cells_used.get(&full(short)).copied().unwrap_or(0)
}

/// The kit's functional Verilog models: `primitives.v` and `<lib>.v` of
/// `libs.ref/<lib>/verilog`, found through $PDK_ROOT.
fn kit_models() -> Vec<PathBuf> {
    let kit = Kit::from_env("sky130A", "sky130_fd_sc_hd")
        .expect("the sky130A kit is found through $PDK_ROOT");
    let dir = kit.root.join("libs.ref").join(&kit.lib).join("verilog");
    let files = vec![dir.join("primitives.v"), dir.join(format!("{}.v", kit.lib))];
    for f in &files {
        assert!(f.is_file(), "kit model {} missing", f.display());
    }
    files
}

/// Simulates `mapped` (top `arith`, the kit's functional cell models)
/// against the RTL `rtl` with Icarus on all 1024 input vectors; returns
/// (vectors, mismatching vectors). Any Icarus warning fails.
fn icarus_mismatches(rtl: &str, mapped: &Path, dir: &Path) -> (usize, usize) {
    let gate = std::fs::read_to_string(mapped).unwrap();
    assert!(gate.contains("module arith("), "{gate}");
    let gate = gate.replacen("module arith(", "module arith_gate(", 1);
    let stem = mapped.file_stem().unwrap().to_string_lossy().into_owned();
    let gate_v = dir.join(format!("{stem}.gate.v"));
    let rtl_v = dir.join(format!("{stem}.rtl.v"));
    let tb_v = dir.join(format!("{stem}.tb.v"));
    let vvp = dir.join(format!("{stem}.vvp"));
    std::fs::write(&gate_v, gate).unwrap();
    std::fs::write(&rtl_v, rtl).unwrap();
    std::fs::write(
        &tb_v,
        "`timescale 1ns/1ps
module riage_tb;
    reg [9:0] v;
    wire [3:0] m_r, s_r, m_g, s_g;
    wire c_r, c_g;
    integer n, bad;
    arith r (.a(v[3:0]), .b(v[7:4]), .s(v[8]), .cin(v[9]), .m(m_r), .sum(s_r), .cout(c_r));
    arith_gate g (.a(v[3:0]), .b(v[7:4]), .s(v[8]), .cin(v[9]), .m(m_g), .sum(s_g), .cout(c_g));
    initial begin
        bad = 0;
        for (n = 0; n < 1024; n = n + 1) begin
            v = n;
            #1;
            if ({m_g, s_g, c_g} !== {m_r, s_r, c_r}) bad = bad + 1;
        end
        $display(\"RIAGE_SIM %0d %0d\", n, bad);
        $finish;
    end
endmodule
",
    )
    .unwrap();
    let out = Command::new("iverilog")
        .arg("-DFUNCTIONAL")
        .arg("-DUNIT_DELAY=")
        .arg("-o")
        .arg(&vvp)
        .args(kit_models())
        .args([&rtl_v, &gate_v, &tb_v])
        .output()
        .expect("iverilog is on PATH");
    let text = format!(
        "{}{}",
        String::from_utf8_lossy(&out.stdout),
        String::from_utf8_lossy(&out.stderr)
    );
    assert!(out.status.success() && text.trim().is_empty(), "{text}");
    let out = Command::new("vvp")
        .arg("-n")
        .arg(&vvp)
        .output()
        .expect("vvp is on PATH");
    let text = String::from_utf8_lossy(&out.stdout).into_owned();
    assert!(out.status.success(), "{text}");
    let line = text
        .lines()
        .find_map(|l| l.strip_prefix("RIAGE_SIM "))
        .unwrap_or_else(|| panic!("no RIAGE_SIM line:\n{text}"));
    let w: Vec<usize> = line
        .split_whitespace()
        .map(|x| x.parse().unwrap())
        .collect();
    (w[0], w[1])
}

/// Without the full-adder option ABC maps the mux bank onto `mux2_1` (one
/// per bit) and the adder onto single-output gates (never `fa_2`, a
/// two-output cell); with it, every adder bit is one `fa_2` and nothing
/// else is left. Both netlists are proved equal to the RTL by Yosys and
/// simulate equal on all 1024 vectors with the kit's cell models.
#[test]
fn arith_maps_onto_mux2_and_fa_2() {
    let dir = scratch("seven");
    let lib = write_subset(&dir, "synthetic7.lib", &ALL);
    let design = arith_design(&dir);
    let plain = sta::yosys_map_with(
        &lib,
        &design,
        sta::ARITH_TOP,
        &dir,
        &MapOptions {
            full_adders: false,
            prove_equivalence: true,
            three_state: false,
        },
    )
    .unwrap();
    eprintln!("abc alone: {:?}", plain.cells_used);
    assert!(plain.proved_equal && plain.full_adder_cell.is_none());
    assert_eq!(count(&plain, "mux2_1"), sta::ARITH_MUX_BITS);
    assert_eq!(count(&plain, "fa_2"), 0);
    assert!(plain.cells_used.len() > 1, "{:?}", plain.cells_used);

    let fa = sta::yosys_map_arith(&lib, &dir).unwrap();
    eprintln!("extract_fa + techmap + abc: {:?}", fa.cells_used);
    assert!(fa.proved_equal);
    assert_eq!(fa.full_adder_cell.as_deref(), Some(full("fa_2").as_str()));
    let want: std::collections::BTreeMap<String, usize> = [
        (full("fa_2"), sta::ARITH_ADDER_BITS),
        (full("mux2_1"), sta::ARITH_MUX_BITS),
    ]
    .into_iter()
    .collect();
    assert_eq!(fa.cells_used, want);
    assert_ne!(plain.netlist, fa.netlist);

    for r in [&plain, &fa] {
        assert_eq!(
            icarus_mismatches(sta::ARITH_V, &r.netlist, &dir),
            (1024, 0),
            "{}",
            r.netlist.display()
        );
    }
    // The simulation is not vacuous: against a mux with swapped inputs it
    // fails wherever a != b.
    let wrong = sta::ARITH_V.replace("s ? b : a", "s ? a : b");
    assert_ne!(wrong, sta::ARITH_V);
    let (n, bad) = icarus_mismatches(&wrong, &fa.netlist, &dir);
    assert_eq!((n, bad), (1024, 960));
    let _ = std::fs::remove_dir_all(&dir);
}

/// A library without `fa_2` (the six other cells, or the three cells of the
/// first libraries): the full-adder option changes nothing.
#[test]
fn without_fa_2_the_option_changes_nothing() {
    let dir = scratch("no_fa");
    let design = arith_design(&dir);
    for (name, keep) in [("synthetic6.lib", &ALL[..6]), ("synthetic3.lib", &ALL[..3])] {
        let lib = write_subset(&dir, name, keep);
        let with = |full_adders| MapOptions {
            full_adders,
            prove_equivalence: true,
            three_state: false,
        };
        let off = sta::yosys_map_with(&lib, &design, sta::ARITH_TOP, &dir, &with(false)).unwrap();
        let on = sta::yosys_map_with(&lib, &design, sta::ARITH_TOP, &dir, &with(true)).unwrap();
        eprintln!("{name}: {:?}", on.cells_used);
        assert!(on.full_adder_cell.is_none() && on.proved_equal && off.proved_equal);
        assert_eq!(on.cells_used, off.cells_used);
        assert_eq!(
            std::fs::read_to_string(&on.netlist).unwrap(),
            std::fs::read_to_string(&off.netlist).unwrap()
        );
        let muxes = count(&on, "mux2_1");
        assert_eq!(muxes, if keep.contains(&"mux2_1") { 4 } else { 0 });
    }
    let _ = std::fs::remove_dir_all(&dir);
}

/// The equivalence proof is not vacuous: an `fa_2` whose Liberty says SUM
/// is the carry (and COUT the sum) makes the techmapped netlist unequal.
#[test]
fn a_wrong_fa_2_function_fails_the_proof() {
    let dir = scratch("wrong_fa");
    let mut lib = synthetic_library();
    let fa = lib
        .cells
        .iter_mut()
        .find(|c| c.name == full("fa_2"))
        .unwrap();
    let (cout, sum) = (
        fa.pin("COUT").unwrap().function.clone(),
        fa.pin("SUM").unwrap().function.clone(),
    );
    for p in &mut fa.pins {
        match p.name.as_str() {
            "COUT" => p.function = sum.clone(),
            "SUM" => p.function = cout.clone(),
            _ => {}
        }
    }
    let p = dir.join("wrong_fa.lib");
    liberty::write_library_file(&lib, &p).unwrap();
    match sta::yosys_map_arith(&p, &dir) {
        Err(e @ StaError::NotEquivalent { .. }) => {
            let m = e.to_string();
            assert!(m.contains("wrong_fa.lib") && m.contains("FAIL"), "{m}");
        }
        other => panic!("expected NotEquivalent, got {other:?}"),
    }
    let _ = std::fs::remove_dir_all(&dir);
}
