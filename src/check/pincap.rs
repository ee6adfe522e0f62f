//! An independent measurement of input pin capacitance, to check the
//! `capacitance`, `rise_capacitance` and `fall_capacitance` riage writes.
//!
//! riage's own value ([`crate::charact::Bench::pin_cap`]) is the charge
//! drawn from the input source in the libngspice session, integrated in Rust
//! over one input edge of the grid's middle slew and the hold after it,
//! divided by the supply. This check measures the same physical quantity a
//! second way: in a separate `ngspice -b` process (the machinery of
//! [`super::direct`]: deck from a template, the offset written into the
//! deck, ngspice's own `.meas`), with a full-swing ramp of
//! [`PINCAP_RAMP_S`] (about a hundred times slower than the middle slew, so
//! the cell follows the input quasi-statically), and ngspice's `INTEG` of
//! the source current over the ramp alone.
//!
//! Definitions, matching sky130's Liberty: `rise_capacitance` is the
//! capacitance seen while the input rises, `fall_capacitance` while it
//! falls; each is the charge drawn from the input source during that ramp
//! divided by the swing (the supply), with every side input at its
//! sensitising value (the arc's side values) and the output loaded with the
//! load given (the grid's middle load, as the session uses). `capacitance`
//! is their mean, as [`crate::libout`] writes it.
//!
//! Units: seconds, farads, volts (messages print ns and fF).

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

use super::direct::{
    DirectArc, DirectError, HOLD_BASE_S, HOLD_RC, R_HOLD_OHM, call_dir, check_settled, dut_nodes,
    model_files, offset_text, other_load_lines, out_rises_on_rise, run_ngspice, shifts_text,
    side_sources, write,
};
use crate::ageing::{DeviceShift, Offset};
use crate::cells::Arc;
use crate::deck::{self, num};
use crate::liberty::{Direction, Library};

const PINCAP_TEMPLATE: &str = include_str!("../../templates/direct/pincap.sp");

/// Full-swing input ramp (s) of the independent measurement, rising and
/// falling: 20 ns, 8 times the full-swing ramp of the largest slew of the
/// kit's grids (1.5 ns at 20-80 %, 2.5 ns) and about 100 times that of the
/// middle slews, so the cell's nodes follow the input.
pub const PINCAP_RAMP_S: f64 = 20e-9;
/// Time steps per ramp: the largest time step is the ramp over this.
pub const PINCAP_STEPS_PER_RAMP: f64 = 400.0;
/// Start of the rising ramp (s), after the DC operating point.
pub const PINCAP_T1_S: f64 = 1e-9;

/// Capacitance (F) of one input pin, measured on each input edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PinCapPoint {
    /// Charge drawn from the source while the input rises over the supply (F):
    /// Liberty's `rise_capacitance`.
    pub rise_f: f64,
    /// The same while the input falls (F): Liberty's `fall_capacitance`.
    pub fall_f: f64,
}

impl PinCapPoint {
    /// Liberty's `capacitance` (F), the mean of the two edges, as written.
    pub fn mean_f(&self) -> f64 {
        0.5 * (self.rise_f + self.fall_f)
    }
}

/// Everything a pin-capacitance deck needs; paths are written as given.
#[derive(Debug, Clone)]
pub struct PinCapDeck<'a> {
    /// Full cell (subckt) name.
    pub cell: &'a str,
    /// Liberty corner name, for the header comment.
    pub corner: &'a str,
    /// Supply (V).
    pub vdd: f64,
    /// Temperature (deg C).
    pub temp_c: f64,
    /// Model files, aged wrappers and the cell netlist.
    pub includes: Vec<PathBuf>,
    /// Subckt ports in order.
    pub ports: &'a [String],
    /// The arc whose input is measured, with its sensitising side values.
    pub arc: &'a Arc,
    /// Output load (F).
    pub load_f: f64,
    /// Every other output of the cell with its load (F), on its own net of
    /// the same name ([`DirectArc::other_loads`]); empty for a cell with
    /// one output.
    pub other_loads: &'a [(String, f64)],
    /// The condition, for the header comment only (the offset or the
    /// per-device shifts live in the netlist copy), as
    /// [`super::direct::offset_text`] or the shifts' text writes it.
    pub offset: String,
}

/// Time points of one run (s).
#[derive(Debug, Clone, Copy)]
struct Ramps {
    t1: f64,
    t2: f64,
    /// End of the hold after the falling ramp, where settling is checked.
    t_end: f64,
    tstop: f64,
    tmax: f64,
}

impl Ramps {
    /// Ramps of [`PINCAP_RAMP_S`], each followed by a hold long enough for
    /// the output to settle into `load_f` (F), as the direct arc check holds.
    fn new(load_f: f64) -> Ramps {
        let tr = PINCAP_RAMP_S;
        let hold = HOLD_BASE_S + HOLD_RC * R_HOLD_OHM * load_f;
        let t1 = PINCAP_T1_S;
        let t2 = t1 + tr + hold;
        let t_end = t2 + tr + hold;
        let tmax = tr / PINCAP_STEPS_PER_RAMP;
        Ramps {
            t1,
            t2,
            t_end,
            tstop: t_end + tmax,
            tmax,
        }
    }
}

/// Context of a pin-capacitance call for messages.
fn ctx(cell: &str, arc: &Arc, load_f: f64, offset: &str) -> String {
    format!(
        "cell {cell}, pin {} capacitance ({}), ramp {:.1} ns, load {:.4} fF, offset {offset}",
        arc.input,
        arc.states(),
        PINCAP_RAMP_S * 1e9,
        load_f * 1e15,
    )
}

/// Renders the deck of one input pin from `templates/direct/pincap.sp`.
pub fn pincap_deck(d: &PinCapDeck) -> Result<String, DirectError> {
    let ctx = ctx(d.cell, d.arc, d.load_f, &d.offset);
    let arc = d.arc;
    let nodes = dut_nodes(&ctx, d.cell, d.ports, arc, d.other_loads)?;
    let t = Ramps::new(d.load_f);
    let tr = PINCAP_RAMP_S;
    let vars: BTreeMap<&str, String> = [
        ("CELL", d.cell.to_string()),
        ("STATES", arc.states()),
        ("CORNER", d.corner.to_string()),
        ("LOAD", num(d.load_f)),
        ("OFFSET", d.offset.clone()),
        ("INCLUDES", deck::includes(&d.includes)),
        ("TEMP", num(d.temp_c)),
        ("OPTIONS", deck::OPTIONS.to_string()),
        ("SIDES", side_sources(arc, d.vdd)),
        ("OTHER_LOADS", other_load_lines(d.other_loads)),
        ("IN", arc.input.clone()),
        ("OUT", arc.output.clone()),
        ("PORTS", nodes.join(" ")),
        ("VDD", num(d.vdd)),
        ("TRAMP", num(tr)),
        ("T1", num(t.t1)),
        ("T1_END", num(t.t1 + tr)),
        ("T2", num(t.t2)),
        ("T2_END", num(t.t2 + tr)),
        ("T_END", num(t.t_end)),
        ("TSTOP", num(t.tstop)),
        ("TMAX", num(t.tmax)),
    ]
    .into_iter()
    .collect();
    deck::render("templates/direct/pincap.sp", PINCAP_TEMPLATE, &vars)
        .map_err(|source| DirectError::Deck { ctx, source })
}

/// Measures the capacitance of `a`'s input pin on each input edge (side
/// inputs at the arc's sensitising values, load `load_f` F on the output)
/// with `offset` written into the deck, in a new subfolder of `run_dir`.
/// The output must settle at its rails before each ramp and at the end of
/// the run, else it is an error.
pub fn pin_cap(
    a: &DirectArc,
    load_f: f64,
    offset: &Offset,
    run_dir: &Path,
) -> Result<PinCapPoint, DirectError> {
    let prep = |ctx: &str, dir: &Path| a.prepare_offset(ctx, offset, dir);
    measure(
        a,
        load_f,
        (&offset.label, &offset_text(offset)),
        &prep,
        run_dir,
    )
}

/// [`pin_cap`] with per-device `shifts` written into the deck (each shifted
/// device's own `dvth` through the NMOS or PMOS wrapper of its model, as the
/// direct drive-case point writes them); `label` names the condition (e.g.
/// `t3.15e8s-drive`).
pub fn pin_cap_shifted(
    a: &DirectArc,
    load_f: f64,
    label: &str,
    shifts: &[DeviceShift],
    run_dir: &Path,
) -> Result<PinCapPoint, DirectError> {
    let prep = |ctx: &str, dir: &Path| a.prepare_shifts(ctx, shifts, dir);
    measure(
        a,
        load_f,
        (label, &shifts_text(label, shifts)),
        &prep,
        run_dir,
    )
}

/// The run behind [`pin_cap`] and [`pin_cap_shifted`]: `cond` is the
/// condition's (label, description); `prep` writes the netlist copy (and any
/// wrappers) into the call's folder and returns the files to include after
/// the kit's model files.
fn measure(
    a: &DirectArc,
    load_f: f64,
    cond: (&str, &str),
    prep: &impl Fn(&str, &Path) -> Result<Vec<PathBuf>, DirectError>,
    run_dir: &Path,
) -> Result<PinCapPoint, DirectError> {
    let full = a.kit.cell_name(a.cell_short);
    let ctx = ctx(&full, a.arc, load_f, cond.1);
    if !(load_f.is_finite() && load_f >= 0.0) {
        return Err(DirectError::Input {
            ctx,
            what: "load must be finite and non-negative".to_string(),
        });
    }
    let out_rises = out_rises_on_rise(&ctx, a.cell_short, a.arc)?;
    let stem = format!(
        "pincap_{}_{}_c{}_{}",
        a.cell_short,
        a.arc.input,
        num(load_f),
        cond.0
    );
    let dir = call_dir(&ctx, run_dir, &stem)?;
    let corner = a.corner;
    let mut includes = model_files(&ctx, a.kit, &corner.process)?;
    includes.extend(prep(&ctx, &dir)?);
    let d = PinCapDeck {
        cell: &full,
        corner: &corner.name,
        vdd: corner.vdd,
        temp_c: corner.temp_c,
        includes,
        ports: &a.ports,
        arc: a.arc,
        load_f,
        other_loads: &a.other_loads,
        offset: cond.1.to_string(),
    };
    let text = pincap_deck(&d)?;
    let deck_path = dir.join("pincap.sp");
    write(&ctx, &deck_path, &text)?;
    let want = ["c_rise", "c_fall", "v_out_0", "v_out_1", "v_out_2"];
    let m = run_ngspice(&ctx, &dir, "pincap.sp", &want)?;
    let vdd = corner.vdd;
    let t = Ramps::new(load_f);
    let (lo, hi) = if out_rises { (0.0, vdd) } else { (vdd, 0.0) };
    let out = &a.arc.output;
    check_settled(&ctx, &deck_path, out, vdd, lo, m["v_out_0"], t.t1)?;
    check_settled(&ctx, &deck_path, out, vdd, hi, m["v_out_1"], t.t2)?;
    check_settled(&ctx, &deck_path, out, vdd, lo, m["v_out_2"], t.t_end)?;
    Ok(PinCapPoint {
        rise_f: m["c_rise"],
        fall_f: m["c_fall"],
    })
}

/// The three pin-capacitance attributes of an input pin, as Liberty names
/// them.
pub const ATTRS: [&str; 3] = ["capacitance", "rise_capacitance", "fall_capacitance"];

/// One written pin-capacitance attribute against the independent run.
#[derive(Debug, Clone, PartialEq)]
pub struct PinCapErr {
    /// Full cell name.
    pub cell: String,
    pub pin: String,
    /// One of [`ATTRS`].
    pub attr: &'static str,
    /// The library's value (F).
    pub ours_f: f64,
    /// The independent run's value (F).
    pub independent_f: f64,
}

impl PinCapErr {
    /// Relative error of ours against the independent run (fraction).
    pub fn rel(&self) -> f64 {
        self.ours_f / self.independent_f - 1.0
    }

    /// Key used in UNMET.md and reports: `cell pin attribute`.
    pub fn key(&self) -> String {
        format!("{} {} {}", self.cell, self.pin, self.attr)
    }
}

/// Value (F) of attribute `attr` (one of [`ATTRS`]) of an independent point.
pub fn attr_value(p: &PinCapPoint, attr: &str) -> Option<f64> {
    match attr {
        "capacitance" => Some(p.mean_f()),
        "rise_capacitance" => Some(p.rise_f),
        "fall_capacitance" => Some(p.fall_f),
        _ => None,
    }
}

/// Every input pin's `capacitance`, `rise_capacitance` and
/// `fall_capacitance` of `lib` (converted to F with the library's own unit)
/// against `independent`, keyed by (full cell, pin). An input pin without
/// one of the three, or without an independent value, is an error naming
/// cell and pin.
pub fn compare_pin_caps(
    lib: &Library,
    independent: &BTreeMap<(String, String), PinCapPoint>,
) -> Result<Vec<PinCapErr>, DirectError> {
    let cap = lib.header.units.cap_f;
    let mut out = Vec::new();
    for c in &lib.cells {
        for p in c.pins.iter().filter(|p| p.direction == Direction::Input) {
            let ctx = format!(
                "library {}, cell {}, pin {}",
                lib.header.library_name, c.name, p.name
            );
            let ind = independent
                .get(&(c.name.clone(), p.name.clone()))
                .ok_or_else(|| DirectError::Input {
                    ctx: ctx.clone(),
                    what: "no independent pin-capacitance measurement".to_string(),
                })?;
            for (attr, v) in
                ATTRS
                    .into_iter()
                    .zip([p.capacitance, p.rise_capacitance, p.fall_capacitance])
            {
                let ours = v.ok_or_else(|| DirectError::Input {
                    ctx: ctx.clone(),
                    what: format!("no `{attr}` written"),
                })?;
                out.push(PinCapErr {
                    cell: c.name.clone(),
                    pin: p.name.clone(),
                    attr,
                    ours_f: ours * cap,
                    independent_f: attr_value(ind, attr).expect("ATTRS are known"),
                });
            }
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells;
    use crate::liberty::{Cell, Pin};

    fn arc(short: &str, pin: &str) -> Arc {
        cells::arcs(cells::spec(short).unwrap())
            .unwrap()
            .into_iter()
            .find(|a| a.input == pin)
            .unwrap()
    }

    #[test]
    fn deck_has_slow_ramps_side_inputs_and_meas() {
        let a = arc("nand2_4", "B");
        let ports: Vec<String> = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
            .map(String::from)
            .to_vec();
        let off = Offset {
            label: "p50mV".into(),
            stress_s: None,
            dvth: 0.05,
            drive: None,
        };
        let d = PinCapDeck {
            cell: "sky130_fd_sc_hd__nand2_4",
            corner: "tt_025C_1v80",
            vdd: 1.8,
            temp_c: 25.0,
            includes: vec![PathBuf::from("m/models_fet.spice")],
            ports: &ports,
            arc: &a,
            load_f: 10e-15,
            other_loads: &[],
            offset: offset_text(&off),
        };
        let t = pincap_deck(&d).unwrap();
        // 1 ns start, 20 ns ramps, hold 1 ns + 10 * 12 kohm * 10 fF = 2.2 ns.
        assert!(
            t.contains("Vin B 0 PWL(0 0 1e-9 0 2.1e-8 1.8e0 2.32e-8 1.8e0 4.32e-8 0 4.545e-8 0)"),
            "{t}"
        );
        assert!(t.contains("Vside_a A 0 1.8e0\n"), "{t}");
        assert!(t.contains("Xdut A B VGND VGND VPWR VPWR Y sky130_fd_sc_hd__nand2_4\n"));
        assert!(t.contains(".meas tran q_rise INTEG i(Vin) FROM=1e-9 TO=2.1e-8\n"));
        assert!(t.contains(".meas tran q_fall INTEG i(Vin) FROM=2.32e-8 TO=4.32e-8\n"));
        assert!(t.contains(".meas tran c_rise PARAM='-q_rise/1.8e0'\n"));
        assert!(t.contains(".tran 5e-11 4.545e-8 0 5e-11\n"), "{t}");
        assert!(!t.contains("{{"), "{t}");
        let mut bad = ports.clone();
        bad.push("Z".into());
        let e = pincap_deck(&PinCapDeck {
            ports: &bad,
            ..d.clone()
        })
        .unwrap_err()
        .to_string();
        assert!(e.contains("pin B capacitance") && e.contains("Z"), "{e}");
        assert!(
            t.contains("\nCload Y 0 1e-14\n* no other outputs\nXdut "),
            "{t}"
        );
    }

    /// fa_2's input A (A->COUT, B=0, CIN=1): SUM on its own net with its load.
    #[test]
    fn other_outputs_are_loaded() {
        let a = arc("fa_2", "A");
        assert_eq!(
            (a.output.as_str(), a.states()),
            ("COUT", "B=0,CIN=1".into())
        );
        let ports: Vec<String> = ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"]
            .map(String::from)
            .to_vec();
        let sum = [("SUM".to_string(), 5e-16)];
        let d = PinCapDeck {
            cell: "sky130_fd_sc_hd__fa_2",
            corner: "tt_025C_1v80",
            vdd: 1.8,
            temp_c: 25.0,
            includes: vec![PathBuf::from("m/models_fet.spice")],
            ports: &ports,
            arc: &a,
            load_f: 10e-15,
            other_loads: &sum,
            offset: offset_text(&Offset::fresh()),
        };
        let t = pincap_deck(&d).unwrap();
        assert!(
            t.contains("\nCload COUT 0 1e-14\nCother_sum SUM 0 5e-16\nXdut A B CIN VGND VGND VPWR VPWR COUT SUM sky130_fd_sc_hd__fa_2\n"),
            "{t}"
        );
        let e = pincap_deck(&PinCapDeck {
            other_loads: &[],
            ..d.clone()
        })
        .unwrap_err()
        .to_string();
        assert!(e.contains("SUM") && e.contains("pin A capacitance"), "{e}");
    }

    #[test]
    fn nand2_4_b_deck_golden() {
        let a = arc("nand2_4", "B");
        let ports: Vec<String> = ["A", "B", "VGND", "VNB", "VPB", "VPWR", "Y"]
            .map(String::from)
            .to_vec();
        let d = PinCapDeck {
            cell: "sky130_fd_sc_hd__nand2_4",
            corner: "tt_025C_1v80",
            vdd: 1.8,
            temp_c: 25.0,
            includes: [
                "models/parameters_fet_tt.spice",
                "models/models_fet.spice",
                "run/sky130_fd_sc_hd__nand2_4.spice",
            ]
            .iter()
            .map(PathBuf::from)
            .collect(),
            ports: &ports,
            arc: &a,
            load_f: 16.2804e-15,
            other_loads: &[],
            offset: offset_text(&Offset::fresh()),
        };
        let text = pincap_deck(&d).unwrap();
        let golden = include_str!("../../tests/cases/direct/nand2_4_B_pincap.sp");
        if text != golden {
            let p = std::env::temp_dir()
                .join(format!("riage_nand2_4_B_pincap_{}.sp", std::process::id()));
            std::fs::write(&p, &text).unwrap();
            panic!(
                "rendered deck differs from tests/cases/direct/nand2_4_B_pincap.sp; it is in {}",
                p.display()
            );
        }
    }

    /// A netlist ngspice cannot simulate: the error names cell, pin, side
    /// states, ramp, load and offset, and quotes ngspice.
    #[test]
    fn failed_run_names_the_point() {
        let kit = crate::kit::Kit::from_env("sky130A", "sky130_fd_sc_hd").unwrap();
        let corner = crate::flow::Corner::from_kit(&kit, "tt_025C_1v80").unwrap();
        let dir = std::env::temp_dir().join(format!(
            "riage_pincap_unit_{}_{:?}",
            std::process::id(),
            std::time::SystemTime::now()
                .duration_since(std::time::UNIX_EPOCH)
                .unwrap()
        ));
        std::fs::create_dir_all(&dir).unwrap();
        let netlist = dir.join("sky130_fd_sc_hd__nand2_4.spice");
        std::fs::write(
            &netlist,
            ".subckt sky130_fd_sc_hd__nand2_4 A B VGND VNB VPB VPWR Y\n\
             X0 Y B VGND VNB no_such_model w=1 l=0.15\n.ends\n",
        )
        .unwrap();
        let a = arc("nand2_4", "B");
        let da = DirectArc::new(&kit, &corner, "nand2_4", &netlist, &a).unwrap();
        let e = pin_cap(&da, 16e-15, &Offset::fresh(), &dir)
            .unwrap_err()
            .to_string();
        assert!(
            e.contains("cell sky130_fd_sc_hd__nand2_4, pin B capacitance (A=1)")
                && e.contains("ramp 20.0 ns, load 16.0000 fF, offset fresh")
                && e.contains("ngspice said"),
            "{e}"
        );
        let e = pin_cap(&da, -1.0, &Offset::fresh(), &dir)
            .unwrap_err()
            .to_string();
        assert!(e.contains("load must be finite"), "{e}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn comparison_reads_units_and_names_missing_values() {
        let kit = crate::kit::Kit::from_env("sky130A", "sky130_fd_sc_hd").unwrap();
        let header =
            crate::liberty::Header::from_kit(&kit.liberty("tt_025C_1v80").unwrap()).unwrap();
        assert_eq!(header.units.cap_f, 1e-12);
        let mut lib = Library {
            header,
            cells: vec![],
            provenance: vec![],
        };
        let mut p = Pin::new("A", Direction::Input);
        p.capacitance = Some(0.002);
        p.rise_capacitance = Some(0.0021);
        p.fall_capacitance = Some(0.0019);
        lib.cells.push(Cell {
            name: "c".into(),
            area: 1.0,
            cell_footprint: None,
            comment: vec![],
            pg_pins: vec![],
            pins: vec![p, Pin::new("Y", Direction::Output)],
        });
        let mut ind = BTreeMap::new();
        ind.insert(
            ("c".to_string(), "A".to_string()),
            PinCapPoint {
                rise_f: 2e-15,
                fall_f: 2e-15,
            },
        );
        let e = compare_pin_caps(&lib, &ind).unwrap();
        assert_eq!(e.len(), 3);
        assert_eq!(e[0].key(), "c A capacitance");
        assert!(e[0].rel().abs() < 1e-12);
        assert!((e[1].rel() - 0.05).abs() < 1e-12 && (e[2].rel() + 0.05).abs() < 1e-12);
        lib.cells[0].pins[0].fall_capacitance = None;
        let m = compare_pin_caps(&lib, &ind).unwrap_err().to_string();
        assert!(
            m.contains("cell c, pin A") && m.contains("fall_capacitance"),
            "{m}"
        );
        let m = compare_pin_caps(&lib, &BTreeMap::new())
            .unwrap_err()
            .to_string();
        assert!(m.contains("pin A") && m.contains("no independent"), "{m}");
    }
}
