//! Yosys maps a three-state bus (`templates/yosys/tribus.v`) onto a
//! library's three-state buffer: with `MapOptions::three_state`, every bus
//! driver is one `sky130_fd_sc_hd__ebufn_4`, no `$_TBUF_` is left, Yosys
//! prints no warning but the two of three-state logic, and the mapped
//! netlist equals the RTL (Yosys SAT proof after `tribuf -formal`, and
//! Icarus over all 8192 input vectors with the kit's own functional cell
//! models).
//!
//! The library is cut at run time from the kit's own Liberty file
//! (`sky130_fd_sc_hd__tt_025C_1v80.lib` through $PDK_ROOT): its header, the
//! cells inv_1, nand2_4, buf_8 and ebufn_4, and the closing brace, written
//! to a scratch file. Nothing of the kit is committed.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Instant;

use riage::kit::Kit;
use riage::sta::{self, MapOptions, StaError};

const PREFIX: &str = "sky130_fd_sc_hd__";

fn full(short: &str) -> String {
    format!("{PREFIX}{short}")
}

fn kit() -> Kit {
    Kit::from_env("sky130A", "sky130_fd_sc_hd").expect("the sky130A kit is found through $PDK_ROOT")
}

/// A fresh scratch directory for one test.
fn scratch(name: &str) -> PathBuf {
    let d = std::env::temp_dir().join(format!("riage_ytri_{}_{name}", std::process::id()));
    let _ = std::fs::remove_dir_all(&d);
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// Byte range of the group `cell ("<name>") { ... }` in Liberty `text`,
/// from the start of its line to its closing brace (braces in quoted
/// strings skipped).
fn cell_range(text: &str, name: &str) -> (usize, usize) {
    let key = format!("cell (\"{name}\")");
    let at = text
        .find(&key)
        .unwrap_or_else(|| panic!("no {key} in the kit Liberty"));
    let start = text[..at].rfind('\n').map_or(0, |n| n + 1);
    let b = text.as_bytes();
    let (mut depth, mut quoted) = (0usize, false);
    for (i, &c) in b.iter().enumerate().filter(|(i, _)| *i >= at) {
        match c {
            b'"' => quoted = !quoted,
            b'{' if !quoted => depth += 1,
            b'}' if !quoted => {
                depth -= 1;
                if depth == 0 {
                    return (start, i + 1);
                }
            }
            _ => {}
        }
    }
    panic!("{key} is not closed");
}

/// The kit's tt Liberty cut to its header, the cells `keep` (short names)
/// and a closing brace, written to `dir/name`.
fn kit_subset(dir: &Path, name: &str, keep: &[&str]) -> PathBuf {
    let src = kit().liberty("tt_025C_1v80").unwrap();
    let text = std::fs::read_to_string(&src).unwrap();
    let first = text
        .find("\n    cell (")
        .expect("a cell in the kit Liberty")
        + 1;
    let mut out = text[..first].to_string();
    for k in keep {
        let (a, b) = cell_range(&text, &full(k));
        out.push_str(&text[a..b]);
        out.push('\n');
    }
    out.push_str("}\n");
    let p = dir.join(name);
    std::fs::write(&p, out).unwrap();
    p
}

const FOUR: [&str; 4] = ["inv_1", "nand2_4", "buf_8", "ebufn_4"];

/// The kit's functional Verilog models (`primitives.v`, `<lib>.v`).
fn kit_models() -> Vec<PathBuf> {
    let kit = kit();
    let dir = kit.root.join("libs.ref").join(&kit.lib).join("verilog");
    vec![dir.join("primitives.v"), dir.join(format!("{}.v", kit.lib))]
}

/// Simulates `mapped` (the kit's functional cell models) against
/// [`sta::TRIBUS_V`] with Icarus on all 8192 input vectors; returns
/// (vectors, mismatching vectors). A mismatch includes an `x` or `z` on a
/// gate output.
fn icarus_mismatches(mapped: &Path, dir: &Path) -> (usize, usize) {
    let gate = std::fs::read_to_string(mapped).unwrap();
    let gate = gate.replacen("module tribus(", "module tribus_gate(", 1);
    let files = [
        ("rtl.v", sta::TRIBUS_V.to_string()),
        ("gate.v", gate),
        (
            "tb.v",
            "`timescale 1ns/1ps
module riage_tb;
    reg [12:0] v;
    wire [3:0] z_r, z_g;
    wire p_r, p_g;
    integer n, bad;
    tribus r (.a(v[3:0]), .b(v[7:4]), .c(v[11:8]), .sel(v[12]), .z(z_r), .p(p_r));
    tribus_gate g (.a(v[3:0]), .b(v[7:4]), .c(v[11:8]), .sel(v[12]), .z(z_g), .p(p_g));
    initial begin
        bad = 0;
        for (n = 0; n < 8192; n = n + 1) begin
            v = n;
            #1;
            if ({z_g, p_g} !== {z_r, p_r} || ^{z_g, p_g} === 1'bx) bad = bad + 1;
        end
        $display(\"RIAGE_SIM %0d %0d\", n, bad);
        $finish;
    end
endmodule
"
            .to_string(),
        ),
    ];
    let paths: Vec<PathBuf> = files
        .iter()
        .map(|(n, t)| {
            let p = dir.join(format!("sim_{n}"));
            std::fs::write(&p, t).unwrap();
            p
        })
        .collect();
    let vvp = dir.join("sim.vvp");
    let out = Command::new("iverilog")
        .args(["-DFUNCTIONAL", "-DUNIT_DELAY=", "-o"])
        .arg(&vvp)
        .args(kit_models())
        .args(&paths)
        .output()
        .expect("iverilog is on PATH");
    let text = format!(
        "{}{}",
        String::from_utf8_lossy(&out.stdout),
        String::from_utf8_lossy(&out.stderr)
    );
    assert!(out.status.success() && text.trim().is_empty(), "{text}");
    let out = Command::new("vvp").arg("-n").arg(&vvp).output().unwrap();
    let text = String::from_utf8_lossy(&out.stdout).into_owned();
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

/// tribus.v on inv_1 + nand2_4 + buf_8 + ebufn_4: each of the 8 bus
/// drivers is one ebufn_4, four with TE_B on `sel` itself and four on one
/// inverter of it; the logic around the bus is ABC's; proved equal to the
/// RTL and equal in simulation.
#[test]
fn tribus_maps_onto_ebufn_4() {
    let dir = scratch("four");
    let lib = kit_subset(&dir, "kit4.lib", &FOUR);
    let t0 = Instant::now();
    let r = sta::yosys_map_tribus(&lib, &dir).unwrap();
    eprintln!(
        "tribus on kit4.lib: {:?} in {:.2} s",
        r.cells_used,
        t0.elapsed().as_secs_f64()
    );
    assert!(r.proved_equal);
    assert_eq!(
        r.three_state_cell.as_deref(),
        Some(full("ebufn_4").as_str())
    );
    assert!(r.full_adder_cell.is_none());
    assert_eq!(
        r.cells_used.get(&full("ebufn_4")).copied(),
        Some(sta::TRIBUS_THREE_STATE_CELLS)
    );
    assert!(
        r.cells_used.keys().all(|k| k.starts_with(PREFIX)),
        "{:?}",
        r.cells_used
    );
    // The only warnings in the log are the tolerated ones of three-state
    // logic (a warning of any other kind is an error of the call).
    for l in r.log.lines().filter(|l| l.contains("Warning:")) {
        assert!(
            l.contains("limited support for tri-state logic")
                || l.starts_with("Warning: multiple conflicting drivers for tribus.\\bus ["),
            "{l}"
        );
    }
    let net = std::fs::read_to_string(&r.netlist).unwrap();
    assert!(!net.contains("$_TBUF_") && !net.contains("1'bz") && !net.contains("$tribuf"));
    // Who drives each ebufn_4's TE_B.
    let mut te_b: BTreeMap<String, usize> = BTreeMap::new();
    // The text after each instance of the cell (the first piece is before
    // any).
    let pieces: Vec<&str> = net.split(&format!("{} ", full("ebufn_4"))).collect();
    for inst in &pieces[1..] {
        let s = inst.split(".TE_B(").nth(1).unwrap();
        *te_b
            .entry(s[..s.find(')').unwrap()].to_string())
            .or_default() += 1;
    }
    assert_eq!(te_b.len(), 2, "{te_b:?}");
    assert_eq!(te_b.get("sel"), Some(&4), "{te_b:?}");
    assert!(te_b.values().all(|&n| n == 4), "{te_b:?}");

    assert_eq!(icarus_mismatches(&r.netlist, &dir), (8192, 0));
    let _ = std::fs::remove_dir_all(&dir);
}

/// Without the option Yosys cannot synthesise the bus (two `$mux`es on one
/// net); without a three-state cell the option is an error naming the
/// library; an RTL whose two drivers can both be on fails the proof.
#[test]
fn tribus_needs_the_option_a_cell_and_no_contention() {
    let dir = scratch("neg");
    let design = dir.join("tribus.v");
    std::fs::write(&design, sta::TRIBUS_V).unwrap();
    let four = kit_subset(&dir, "kit4.lib", &FOUR);
    let e = sta::yosys_map(&four, &design, sta::TRIBUS_TOP, &dir).unwrap_err();
    assert!(e.to_string().contains("tri-state"), "{e}");

    let three = kit_subset(&dir, "kit3.lib", &FOUR[..3]);
    match sta::yosys_map_tribus(&three, &dir) {
        Err(e @ StaError::Argument(_)) => {
            let m = e.to_string();
            assert!(
                m.contains("kit3.lib") && m.contains("no three-state buffer"),
                "{m}"
            );
        }
        other => panic!("expected Argument, got {other:?}"),
    }

    // b drives while c[0], not while sel: both drive while !sel & c[0].
    let rtl = sta::TRIBUS_V.replace("bus = sel ? b : 4'bz;", "bus = c[0] ? b : 4'bz;");
    assert_ne!(rtl, sta::TRIBUS_V);
    let contended = dir.join("contended.v");
    std::fs::write(&contended, rtl).unwrap();
    let opts = MapOptions {
        three_state: true,
        prove_equivalence: true,
        ..MapOptions::default()
    };
    match sta::yosys_map_with(&four, &contended, sta::TRIBUS_TOP, &dir, &opts) {
        Err(e @ StaError::NotEquivalent { .. }) => {
            assert!(e.to_string().contains("FAIL"), "{e}")
        }
        other => panic!("expected NotEquivalent, got {other:?}"),
    }
    let _ = std::fs::remove_dir_all(&dir);
}
