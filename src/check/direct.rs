//! An independent check of the characterisation: every point runs in a
//! separate `ngspice -b` process (not libngspice), the threshold offset is
//! written into the deck (not applied with `alter`), and the delays and
//! transitions are measured by ngspice's own `.meas` statements (not by
//! [`crate::measure`]).
//!
//! How the offset gets into the deck: for every transistor model that gets
//! a shift (a uniform BTI offset: every PMOS, model names containing `pfet`;
//! a drive case: also the NMOS, `nfet`, with an HCI shift) the kit's subckt
//! block `.subckt <model> d g s b ...` ... `.ends` is copied out of
//! `libs.tech/combined/continuous/models_fet.spice`, renamed
//! `riage_aged__<model>`, given a parameter `dvth = 0` on its inner `.param`
//! line, and its one `delvto = {` becomes `delvto = {-dvth+` (PMOS: larger
//! |Vth|) or `delvto = {dvth+` (NMOS). The copied cell netlist then uses the
//! wrapper on every shifted `X` line, with ` dvth=<V>` appended. A zero
//! offset uses the kit models directly.
//!
//! As in the session: every output of the cell other than the arc's is on
//! its own net with the session's other-output load
//! ([`DirectArc::other_loads`]), and a stage whose output node never
//! crosses 50 % of the supply in the arc's state is static
//! ([`stays_static`]: no slews, no HCI weight).
//!
//! Units: seconds, farads, volts throughout (error messages print ps, fF
//! and mV). Each call works in its own new subfolder of the `run_dir` it is
//! given and leaves the deck, netlist copies, wrappers and ngspice's output
//! there.

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::sync::atomic::{AtomicUsize, Ordering};

use crate::ageing::{self, DeviceShift, HciLaw, Offset, PowerLaw, StageSlews};
use crate::cells::{self, Arc, Sense};
use crate::charact::{Levels, node_vector};
use crate::deck::{self, DeckError, num};
use crate::extract::stages::Stage as CellStage;
use crate::flow::Corner;
use crate::kit::Kit;
use crate::measure::ramp_time;

const ARC_TEMPLATE: &str = include_str!("../../templates/direct/arc.sp");
const CHAIN_TEMPLATE: &str = include_str!("../../templates/direct/chain.sp");

/// Output resistance (ohm) assumed when sizing the hold time after an edge:
/// generous for every sky130_fd_sc_hd cell riage describes.
pub const R_HOLD_OHM: f64 = 12e3;
/// Fixed part of the hold time (s) after each input ramp.
pub const HOLD_BASE_S: f64 = 1e-9;
/// Hold time per [`R_HOLD_OHM`] * load time constant (dimensionless): 10
/// time constants settle an RC step to 45 ppm.
pub const HOLD_RC: f64 = 10.0;
/// Extra hold time (s) per stage of a chain.
pub const HOLD_STAGE_S: f64 = 0.5e-9;
/// Prefix of the aged model wrappers.
pub const WRAPPER_PREFIX: &str = "riage_aged__";

/// Errors of the direct check. Every message starts with the context: cell
/// (or chain), arc, pin states, input slew (ps), load (fF) and offset.
#[derive(Debug, thiserror::Error)]
pub enum DirectError {
    #[error("{ctx}: {what}")]
    Input { ctx: String, what: String },
    #[error("{ctx}: netlist {path}: {what}")]
    Netlist {
        ctx: String,
        path: String,
        what: String,
    },
    #[error("{ctx}: model `{model}` in {path}: {what}")]
    Model {
        ctx: String,
        model: String,
        path: String,
        what: String,
    },
    #[error("{ctx}: {path}: {what}")]
    Io {
        ctx: String,
        path: String,
        what: String,
    },
    #[error("{ctx}: cannot run `ngspice -b` (is ngspice on PATH?): {what}")]
    Spawn { ctx: String, what: String },
    #[error("{ctx}: `ngspice -b {deck}` failed ({status}); ngspice said:\n{quote}")]
    Ngspice {
        ctx: String,
        deck: String,
        status: String,
        quote: String,
    },
    #[error(
        "{ctx}: `ngspice -b {deck}`: measurement `{name}` is missing or failed; ngspice said:\n{quote}"
    )]
    Meas {
        ctx: String,
        deck: String,
        name: String,
        quote: String,
    },
    #[error(
        "{ctx}: output `{node}` did not settle within {tol_v:.4} V of {target_v:.4} V by t = {at_s:.4e} s (value {value_v:.4} V; deck {deck})"
    )]
    NotSettled {
        ctx: String,
        node: String,
        target_v: f64,
        tol_v: f64,
        at_s: f64,
        value_v: f64,
        deck: String,
    },
    #[error(
        "{ctx}: input source {edge} slew measured {got_s:.4e} s where {wanted_s:.4e} s was asked (deck {deck})"
    )]
    SourceSlew {
        ctx: String,
        edge: String,
        wanted_s: f64,
        got_s: f64,
        deck: String,
    },
    /// A measured value outside a bound of [`crate::spec`] (the gate named
    /// in `what`, with the value and the bound).
    #[error("{ctx}: {what} (deck {deck})")]
    Gate {
        ctx: String,
        what: String,
        deck: String,
    },
    #[error("{ctx}: {source}")]
    Deck { ctx: String, source: DeckError },
    #[error("{ctx}: {source}")]
    Cell {
        ctx: String,
        source: cells::CellError,
    },
}

/// One arc of one cell, ready to be simulated directly.
#[derive(Debug, Clone)]
pub struct DirectArc<'a> {
    pub kit: &'a Kit,
    /// Supply (V), temperature (deg C), process and thresholds.
    pub corner: &'a Corner,
    /// Short cell name, e.g. `inv_1`.
    pub cell_short: &'a str,
    /// The cell's extracted netlist (e.g.
    /// `<out>/runs/<short>/extract/<full cell>.spice`).
    pub netlist: &'a Path,
    pub arc: &'a Arc,
    /// Ports of the netlist's `.subckt` line in order
    /// ([`deck::subckt_ports`]).
    pub ports: Vec<String>,
    /// Every output of the cell other than the arc's own, with the load (F)
    /// it carries, as the session loads it
    /// ([`crate::flow::unit::other_output_load`]: the smallest load of the
    /// cell's kit grid); empty for a cell with one output.
    pub other_loads: Vec<(String, f64)>,
}

impl<'a> DirectArc<'a> {
    /// Reads the ports of the cell's `.subckt` from `netlist`; for a cell
    /// with several outputs, reads the kit's grid for the load of the
    /// outputs other than the arc's ([`other_loads`]).
    pub fn new(
        kit: &'a Kit,
        corner: &'a Corner,
        cell_short: &'a str,
        netlist: &'a Path,
        arc: &'a Arc,
    ) -> Result<DirectArc<'a>, DirectError> {
        let full = kit.cell_name(cell_short);
        let ctx = format!("cell {full}, arc {} ({})", arc.label(), arc.states());
        let text = read_netlist(&ctx, netlist)?;
        let ports = deck::subckt_ports(&text, &full).ok_or_else(|| DirectError::Netlist {
            ctx: ctx.clone(),
            path: netlist.display().to_string(),
            what: format!("no `.subckt {full}`"),
        })?;
        let other_loads = other_loads(&ctx, kit, corner, cell_short, arc)?;
        Ok(DirectArc {
            kit,
            corner,
            cell_short,
            netlist,
            arc,
            ports,
            other_loads,
        })
    }

    /// Writes the copy of the cell netlist with the uniform `offset` (and
    /// the aged wrappers it needs) into `dir`; returns the files to include
    /// after the kit's model files. `ctx` names the call in errors.
    pub(crate) fn prepare_offset(
        &self,
        ctx: &str,
        offset: &Offset,
        dir: &Path,
    ) -> Result<Vec<PathBuf>, DirectError> {
        let full = self.kit.cell_name(self.cell_short);
        prepare_netlists(
            ctx,
            self.kit,
            &self.corner.process,
            &[(self.netlist.to_path_buf(), format!("{full}.spice"))],
            offset,
            dir,
        )
    }

    /// The same with per-device `shifts` ([`age_netlist_shifts`]).
    pub(crate) fn prepare_shifts(
        &self,
        ctx: &str,
        shifts: &[DeviceShift],
        dir: &Path,
    ) -> Result<Vec<PathBuf>, DirectError> {
        prepare_netlist_shifts(
            ctx,
            self.kit,
            &self.corner.process,
            self.netlist,
            self.cell_short,
            shifts,
            dir,
        )
    }
}

/// One measured arc point in Liberty terms (output edge), seconds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct DirectPoint {
    /// Delay (s) to the rising output edge.
    pub cell_rise: f64,
    /// Delay (s) to the falling output edge.
    pub cell_fall: f64,
    /// Rising output transition (s): threshold-to-threshold time divided by
    /// the slew derate.
    pub rise_transition: f64,
    /// Falling output transition (s), as [`DirectPoint::rise_transition`].
    pub fall_transition: f64,
}

impl DirectPoint {
    /// `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition` (s),
    /// in the order of [`crate::check::TABLES`].
    pub fn values(&self) -> [f64; 4] {
        [
            self.cell_rise,
            self.cell_fall,
            self.rise_transition,
            self.fall_transition,
        ]
    }
}

/// Everything an arc deck needs; paths are written as given (sorted).
#[derive(Debug, Clone)]
pub struct ArcDeck<'a> {
    /// Full cell (subckt) name.
    pub cell: &'a str,
    /// Liberty corner name, for the header comment.
    pub corner: &'a str,
    /// Supply (V).
    pub vdd: f64,
    /// Temperature (deg C).
    pub temp_c: f64,
    /// Thresholds (fractions of `vdd`) and slew derate.
    pub levels: Levels,
    /// Model files, aged wrappers and the cell netlist.
    pub includes: Vec<PathBuf>,
    /// Subckt ports in order.
    pub ports: &'a [String],
    pub arc: &'a Arc,
    /// Whether the output rises when the arc input rises.
    pub out_rises: bool,
    /// Input slew (s), Liberty `input_net_transition`.
    pub slew_s: f64,
    /// Output load (F).
    pub load_f: f64,
    /// For the header comment only (the offset lives in the netlist copy).
    pub offset: &'a Offset,
}

/// One stage of a chain: a cell and the input pin the chain enters it by.
#[derive(Debug, Clone, PartialEq)]
pub struct ChainStage {
    /// Short cell name, e.g. `nand2_4`.
    pub cell_short: String,
    /// The input pin driven by the previous stage (or the chain input).
    pub input_pin: String,
    /// The output the chain leaves by; empty: the output of the input's
    /// first arc.
    pub output: String,
    /// The other inputs' tied values (a sensitising state); empty: the
    /// state of the input's first arc to `output`.
    pub side: Vec<(String, bool)>,
}

impl ChainStage {
    /// A stage entered by `input_pin`, leaving by the first output, in the
    /// first sensitising state.
    pub fn new(cell_short: &str, input_pin: &str) -> ChainStage {
        ChainStage {
            cell_short: cell_short.to_string(),
            input_pin: input_pin.to_string(),
            output: String::new(),
            side: Vec::new(),
        }
    }

    /// A stage leaving by `output` with the other inputs tied to `side`.
    pub fn at(
        cell_short: &str,
        input_pin: &str,
        output: &str,
        side: &[(&str, bool)],
    ) -> ChainStage {
        ChainStage {
            cell_short: cell_short.to_string(),
            input_pin: input_pin.to_string(),
            output: output.to_string(),
            side: side.iter().map(|(p, v)| (p.to_string(), *v)).collect(),
        }
    }
}

/// The six-stage chain the checks time: inv_1 > nand2_4(A) > buf_8 > inv_1 >
/// nand2_4(B) > inv_1 (five inversions; the other NAND input tied high).
pub fn sample_chain() -> Vec<ChainStage> {
    [
        ("inv_1", "A"),
        ("nand2_4", "A"),
        ("buf_8", "A"),
        ("inv_1", "A"),
        ("nand2_4", "B"),
        ("inv_1", "A"),
    ]
    .iter()
    .map(|(c, p)| ChainStage::new(c, p))
    .collect()
}

/// Delays of a chain from `in` to `out`: `(delay s, out rises)` for each
/// input edge, measured at the corner's input and output thresholds.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ChainResult {
    /// Input rising: delay (s) and whether `out` rises.
    pub rise_in: (f64, bool),
    /// Input falling: delay (s) and whether `out` rises.
    pub fall_in: (f64, bool),
}

/// Input ramp and time points of one run (s).
#[derive(Debug, Clone, Copy)]
struct Timing {
    tr: f64,
    tf: f64,
    t1: f64,
    t2: f64,
    /// End of the hold after the second edge, where settling is checked.
    t_end: f64,
    /// One largest step after `t_end`, so that `t_end` is inside the run.
    tstop: f64,
    tmax: f64,
}

impl Timing {
    /// Full-swing ramps for `slew_s` (s) at `levels`, a hold of
    /// `extra_hold` (s) plus the generous fixed part after each edge.
    fn new(levels: &Levels, slew_s: f64, load_f: f64, extra_hold: f64) -> Timing {
        let tr = ramp_time(
            slew_s,
            levels.slew_lower_rise,
            levels.slew_upper_rise,
            levels.slew_derate,
        );
        let tf = ramp_time(
            slew_s,
            levels.slew_lower_fall,
            levels.slew_upper_fall,
            levels.slew_derate,
        );
        let hold = tr.max(tf) + HOLD_BASE_S + HOLD_RC * R_HOLD_OHM * load_f + extra_hold;
        let t1 = 20e-12 + 0.5 * tr;
        let t2 = t1 + tr + hold;
        let t_end = t2 + tf + hold;
        let tmax = (tr.min(tf) / 40.0).clamp(0.25e-12, 10e-12);
        Timing {
            tr,
            tf,
            t1,
            t2,
            t_end,
            tstop: t_end + tmax,
            tmax,
        }
    }

    fn vars(&self, vdd: f64) -> Vec<(&'static str, String)> {
        vec![
            ("TR", num(self.tr)),
            ("TF", num(self.tf)),
            ("T1", num(self.t1)),
            ("T1_END", num(self.t1 + self.tr)),
            ("T2", num(self.t2)),
            ("T2_END", num(self.t2 + self.tf)),
            ("T_END", num(self.t_end)),
            ("TSTOP", num(self.tstop)),
            ("TMAX", num(self.tmax)),
            ("VDD", num(vdd)),
        ]
    }
}

fn edge_word(rise: bool) -> &'static str {
    if rise { "RISE" } else { "FALL" }
}

/// Slew thresholds (V) in the order an edge crosses them.
fn slew_levels(l: &Levels, vdd: f64, rise: bool) -> (f64, f64) {
    if rise {
        (l.slew_lower_rise * vdd, l.slew_upper_rise * vdd)
    } else {
        (l.slew_upper_fall * vdd, l.slew_lower_fall * vdd)
    }
}

pub(crate) fn offset_text(o: &Offset) -> String {
    format!("{} (dVth {:.2} mV on PMOS)", o.label, o.dvth * 1e3)
}

/// Context of an arc call for messages, the offset already described.
fn arc_ctx_text(full: &str, arc: &Arc, slew_s: f64, load_f: f64, offset: &str) -> String {
    format!(
        "cell {full}, arc {} ({}), slew {:.3} ps, load {:.4} fF, offset {offset}",
        arc.label(),
        arc.states(),
        slew_s * 1e12,
        load_f * 1e15,
    )
}

/// Offset text of per-device shifts: `label` and the largest shift.
pub(crate) fn shifts_text(label: &str, shifts: &[DeviceShift]) -> String {
    let max = shifts.iter().map(DeviceShift::dvth).fold(0.0, f64::max);
    format!(
        "{label} (per-device dVth, largest {:.2} mV, {} devices)",
        max * 1e3,
        shifts.len()
    )
}

/// Every output of cell `cell_short` other than `arc`'s own, each with the
/// load (F) the session gives it while `arc` is measured
/// ([`crate::flow::unit::other_output_load`] of the cell's setup: the
/// smallest load of its kit grid). A cell with one output needs no grid and
/// gets none.
pub fn other_loads(
    ctx: &str,
    kit: &Kit,
    corner: &Corner,
    cell_short: &str,
    arc: &Arc,
) -> Result<Vec<(String, f64)>, DirectError> {
    let spec = cells::spec(cell_short).map_err(|source| DirectError::Cell {
        ctx: ctx.to_string(),
        source,
    })?;
    let others: Vec<&str> = spec
        .output_pins()
        .into_iter()
        .filter(|o| *o != arc.output)
        .collect();
    if others.is_empty() {
        return Ok(Vec::new());
    }
    let setup =
        crate::flow::CellSetup::new(kit, corner, cell_short).map_err(|e| DirectError::Input {
            ctx: ctx.to_string(),
            what: format!("the kit grid, for the load of the other outputs: {e}"),
        })?;
    let load = crate::flow::unit::other_output_load(&setup);
    Ok(others.into_iter().map(|o| (o.to_string(), load)).collect())
}

/// The device-under-test's nodes for `ports` (the netlist's `.subckt` ports
/// in order) when `arc` is simulated: supplies to their sources, the arc's
/// input, output and side pins and every other output in `other_loads` by
/// name. A port none of these names, or an arc pin or other output that is
/// no port, is an error.
pub(crate) fn dut_nodes(
    ctx: &str,
    cell: &str,
    ports: &[String],
    arc: &Arc,
    other_loads: &[(String, f64)],
) -> Result<Vec<String>, DirectError> {
    let mut nodes = Vec::new();
    for p in ports {
        let known = matches!(p.as_str(), "VPWR" | "VGND" | "VPB" | "VNB")
            || *p == arc.input
            || *p == arc.output
            || arc.side.iter().any(|(s, _)| s == p)
            || other_loads.iter().any(|(o, _)| o == p);
        if !known {
            return Err(DirectError::Deck {
                ctx: ctx.to_string(),
                source: DeckError::Port {
                    cell: cell.to_string(),
                    port: p.clone(),
                },
            });
        }
        nodes.push(deck::port_node(p).to_string());
    }
    for pin in std::iter::once(&arc.input)
        .chain(std::iter::once(&arc.output))
        .chain(arc.side.iter().map(|(p, _)| p))
        .chain(other_loads.iter().map(|(o, _)| o))
    {
        if !ports.contains(pin) {
            return Err(DirectError::Input {
                ctx: ctx.to_string(),
                what: format!("pin {pin} is not a port of the netlist's .subckt {cell}"),
            });
        }
    }
    if let Some((o, _)) = other_loads.iter().find(|(o, _)| *o == arc.output) {
        return Err(DirectError::Input {
            ctx: ctx.to_string(),
            what: format!("output {o} is the arc's own output, not another one"),
        });
    }
    if let Some((o, c)) = other_loads
        .iter()
        .find(|(_, c)| !(c.is_finite() && *c >= 0.0))
    {
        return Err(DirectError::Input {
            ctx: ctx.to_string(),
            what: format!("load {c} F of other output {o} is not finite and non-negative"),
        });
    }
    Ok(nodes)
}

/// One load capacitor per other output (`Cother_<pin> <PIN> 0 <F>`), or a
/// comment line when there is none.
pub(crate) fn other_load_lines(other_loads: &[(String, f64)]) -> String {
    if other_loads.is_empty() {
        return "* no other outputs".to_string();
    }
    other_loads
        .iter()
        .map(|(o, c)| format!("Cother_{} {o} 0 {}", o.to_ascii_lowercase(), num(*c)))
        .collect::<Vec<_>>()
        .join("\n")
}

/// One DC source per side input of `arc` at its sensitising value (0 or
/// `vdd`, V), or a comment line when there is none.
pub(crate) fn side_sources(arc: &Arc, vdd: f64) -> String {
    let sides = arc
        .side
        .iter()
        .map(|(p, high)| {
            format!(
                "Vside_{} {p} 0 {}",
                p.to_ascii_lowercase(),
                num(if *high { vdd } else { 0.0 })
            )
        })
        .collect::<Vec<_>>();
    if sides.is_empty() {
        "* no side inputs".to_string()
    } else {
        sides.join("\n")
    }
}

/// Renders the deck of one arc of a cell with one output from
/// `templates/direct/arc.sp` ([`arc_deck_loaded`] with no other outputs).
pub fn arc_deck(d: &ArcDeck) -> Result<String, DirectError> {
    arc_deck_loaded(d, &[])
}

/// Renders the deck of one arc from `templates/direct/arc.sp`, every other
/// output of the cell (`other_loads`: pin, load in F; [`other_loads`]) on
/// its own net of the same name with its own load capacitor.
pub fn arc_deck_loaded(d: &ArcDeck, other_loads: &[(String, f64)]) -> Result<String, DirectError> {
    arc_deck_with(d, other_loads, &offset_text(d.offset), "")
}

/// [`arc_deck_loaded`] with the header's offset text given, and
/// `stage_meas` (lines, each starting with a newline, or empty) after the
/// output measurements.
fn arc_deck_with(
    d: &ArcDeck,
    other_loads: &[(String, f64)],
    offset: &str,
    stage_meas: &str,
) -> Result<String, DirectError> {
    let ctx = arc_ctx_text(d.cell, d.arc, d.slew_s, d.load_f, offset);
    let arc = d.arc;
    let nodes = dut_nodes(&ctx, d.cell, d.ports, arc, other_loads)?;
    let sides = side_sources(arc, d.vdd);
    let t = Timing::new(&d.levels, d.slew_s, d.load_f, 0.0);
    let l = &d.levels;
    let vdd = d.vdd;
    let (o1, o2) = (d.out_rises, !d.out_rises);
    let out_level = |rise: bool| {
        if rise {
            l.output_rise * vdd
        } else {
            l.output_fall * vdd
        }
    };
    let (s1a, s1b) = slew_levels(l, vdd, o1);
    let (s2a, s2b) = slew_levels(l, vdd, o2);
    let mut vars: BTreeMap<&str, String> = [
        ("CELL", d.cell.to_string()),
        ("ARC", arc.label()),
        ("STATES", arc.states()),
        ("CORNER", d.corner.to_string()),
        ("SLEW", num(d.slew_s)),
        ("LOAD", num(d.load_f)),
        ("OFFSET", offset.to_string()),
        ("INCLUDES", deck::includes(&d.includes)),
        ("STAGE_MEAS", stage_meas.to_string()),
        ("TEMP", num(d.temp_c)),
        ("OPTIONS", deck::OPTIONS.to_string()),
        ("SIDES", sides),
        ("OTHER_LOADS", other_load_lines(other_loads)),
        ("IN", arc.input.clone()),
        ("OUT", arc.output.clone()),
        ("PORTS", nodes.join(" ")),
        ("VIN_RISE", num(l.input_rise * vdd)),
        ("VIN_FALL", num(l.input_fall * vdd)),
        ("VOUT_1", num(out_level(o1))),
        ("VOUT_2", num(out_level(o2))),
        ("EDGE_1", edge_word(o1).to_string()),
        ("EDGE_2", edge_word(o2).to_string()),
        ("S1_FIRST", num(s1a)),
        ("S1_SECOND", num(s1b)),
        ("S2_FIRST", num(s2a)),
        ("S2_SECOND", num(s2b)),
        ("SIN_R_LO", num(l.slew_lower_rise * vdd)),
        ("SIN_R_HI", num(l.slew_upper_rise * vdd)),
        ("SIN_F_HI", num(l.slew_upper_fall * vdd)),
        ("SIN_F_LO", num(l.slew_lower_fall * vdd)),
    ]
    .into_iter()
    .collect();
    vars.extend(t.vars(vdd));
    deck::render("templates/direct/arc.sp", ARC_TEMPLATE, &vars)
        .map_err(|source| DirectError::Deck { ctx, source })
}

/// Whether `arc`'s output rises when its input rises: from the sense, and
/// for a non-unate arc from the cell's function at the arc's side values.
pub(crate) fn out_rises_on_rise(
    ctx: &str,
    cell_short: &str,
    arc: &Arc,
) -> Result<bool, DirectError> {
    match arc.sense {
        Sense::PositiveUnate => Ok(true),
        Sense::NegativeUnate => Ok(false),
        Sense::NonUnate => {
            let cell_err = |source| DirectError::Cell {
                ctx: ctx.to_string(),
                source,
            };
            let spec = cells::spec(cell_short).map_err(cell_err)?;
            let mut env: BTreeMap<String, bool> = arc.side.iter().cloned().collect();
            env.insert(arc.input.clone(), true);
            cells::eval(spec, &arc.output, &env).map_err(cell_err)
        }
    }
}

pub(crate) fn read_netlist(ctx: &str, p: &Path) -> Result<String, DirectError> {
    std::fs::read_to_string(p).map_err(|e| DirectError::Netlist {
        ctx: ctx.to_string(),
        path: p.display().to_string(),
        what: format!("cannot read: {e}"),
    })
}

fn io_err(ctx: &str, p: &Path, e: impl std::fmt::Display) -> DirectError {
    DirectError::Io {
        ctx: ctx.to_string(),
        path: p.display().to_string(),
        what: e.to_string(),
    }
}

pub(crate) fn write(ctx: &str, p: &Path, text: &str) -> Result<(), DirectError> {
    std::fs::write(p, text).map_err(|e| io_err(ctx, p, e))
}

/// Does model `model` get a uniform BTI offset (is it a PMOS, `pfet`)?
fn targeted(model: &str) -> bool {
    model.to_ascii_lowercase().contains("pfet")
}

/// The aged wrapper of kit model `model`, cut from the text of
/// `models_fet.spice`: the block renamed to `riage_aged__<model>`, `dvth = 0`
/// added to its inner `.param l = 1 w = 1 ...` line, its single
/// `delvto = {` made `delvto = {-dvth+` (`pmos`) or `delvto = {dvth+`.
/// The error says what is wrong with the block.
pub(crate) fn aged_wrapper(models_fet: &str, model: &str, pmos: bool) -> Result<String, String> {
    let lines: Vec<&str> = models_fet.lines().collect();
    let is_start = |l: &str| {
        let mut w = l.split_whitespace();
        w.next().is_some_and(|x| x.eq_ignore_ascii_case(".subckt")) && w.next() == Some(model)
    };
    let start = lines
        .iter()
        .position(|l| is_start(l))
        .ok_or_else(|| format!("no `.subckt {model}` block"))?;
    let len = lines[start + 1..]
        .iter()
        .position(|l| {
            l.split_whitespace()
                .next()
                .is_some_and(|x| x.eq_ignore_ascii_case(".ends"))
        })
        .ok_or_else(|| format!("`.subckt {model}` has no `.ends`"))?;
    let block = &lines[start..=start + 1 + len];
    let name = format!("{WRAPPER_PREFIX}{model}");
    let n_delvto = block.iter().filter(|l| l.contains("delvto = {")).count();
    // The binned cards' block has no `delvto` term: its one BSIM4 device
    // line (`m...`) gets `delvto = {-dvth}` (PMOS) or `{dvth}`.
    let is_device = |l: &str| l.starts_with(['m', 'M']);
    let n_device = block.iter().filter(|l| is_device(l)).count();
    let append_delvto = match (n_delvto, n_device) {
        (1, _) => false,
        (0, 1) => true,
        _ => {
            return Err(format!(
                "expected exactly one `delvto = {{` in the block, or none and one device line, found {n_delvto} and {n_device}"
            ));
        }
    };
    let is_param = |l: &str| {
        let w: Vec<&str> = l.split_whitespace().collect();
        w.first().is_some_and(|x| x.eq_ignore_ascii_case(".param"))
            && w.windows(6).any(|x| x == ["l", "=", "1", "w", "=", "1"])
    };
    let n_param = block.iter().filter(|l| is_param(l)).count();
    if n_param != 1 {
        return Err(format!(
            "expected exactly one inner `.param l = 1 w = 1 ...` line, found {n_param}"
        ));
    }
    let shift = if pmos { "{-dvth+" } else { "{dvth+" };
    let mut out = String::with_capacity(block.iter().map(|l| l.len() + 1).sum::<usize>() + 256);
    out.push_str(&format!(
        "* riage: {model} with its threshold shifted by parameter dvth (V, {}),\n\
         * copied from the kit's model file\n",
        if pmos {
            "delvto - dvth: larger |Vth| for dvth > 0"
        } else {
            "delvto + dvth"
        }
    ));
    for (k, l) in block.iter().enumerate() {
        if k == 0 || k == block.len() - 1 {
            // `.subckt <model> ...` and `.ends <model>`.
            out.push_str(&l.replacen(model, &name, 1));
        } else if is_param(l) {
            out.push_str(l.trim_end());
            out.push_str(" dvth = 0");
        } else if l.contains("delvto = {") {
            out.push_str(&l.replacen("delvto = {", &format!("delvto = {shift}"), 1));
        } else if append_delvto && is_device(l) {
            out.push_str(l.trim_end());
            out.push_str(&format!(" delvto = {shift}0}}"));
        } else {
            out.push_str(l);
        }
        out.push('\n');
    }
    Ok(out)
}

/// Lines of a netlist with `+` continuations joined to their first line,
/// each with the original text (joined by newlines) for verbatim output.
pub(crate) fn logical_lines(text: &str) -> Vec<(String, String)> {
    let mut out: Vec<(String, String)> = Vec::new();
    for line in text.lines() {
        if let (Some(rest), Some((joined, raw))) = (line.strip_prefix('+'), out.last_mut()) {
            joined.push(' ');
            joined.push_str(rest);
            raw.push('\n');
            raw.push_str(line);
            continue;
        }
        out.push((line.to_string(), line.to_string()));
    }
    out
}

/// The model of an `X` line: the last word before the first `name=value`.
pub(crate) fn x_model(words: &[&str]) -> Option<usize> {
    let first_param = words
        .iter()
        .position(|w| w.contains('='))
        .unwrap_or(words.len());
    (first_param >= 3).then_some(first_param - 1)
}

/// The netlist with every PMOS `X` line using the aged wrapper and
/// ` dvth=<V>`, and the set of kit models wrapped. Other lines verbatim.
fn age_netlist(text: &str, dvth: f64) -> (String, BTreeSet<String>) {
    let mut models = BTreeSet::new();
    let mut out = String::with_capacity(text.len() + 1024);
    for (joined, raw) in logical_lines(text) {
        let words: Vec<&str> = joined.split_whitespace().collect();
        let is_x = words
            .first()
            .is_some_and(|w| w.starts_with('X') || w.starts_with('x'));
        let k = if is_x { x_model(&words) } else { None };
        match k {
            Some(k) if targeted(words[k]) => {
                models.insert(words[k].to_string());
                let wrapped = format!("{WRAPPER_PREFIX}{}", words[k]);
                let mut w: Vec<String> = words.iter().map(|s| s.to_string()).collect();
                w[k] = wrapped;
                w.push(format!("dvth={}", num(dvth)));
                out.push_str(&w.join(" "));
            }
            _ => out.push_str(&raw),
        }
        out.push('\n');
    }
    (out, models)
}

/// The netlist with every FET `X` line whose device has a non-zero shift
/// in `shifts` using the aged wrapper of its model and its own
/// ` dvth=<V>` (the shift's magnitude; the wrapper's sign makes a PMOS's
/// |Vth| and an NMOS's Vth larger), and the set of (kit model, is PMOS)
/// wrapped. A device with a zero shift keeps the kit model; other lines are
/// verbatim. Devices are matched by instance name without regard to case.
/// Errors (naming the device): a FET line with no shift or more than one, a
/// shift of the other device type than the model's, a shift naming no FET
/// line, a shift that is not finite.
pub(crate) fn age_netlist_shifts(
    text: &str,
    shifts: &[DeviceShift],
) -> Result<(String, BTreeSet<(String, bool)>), String> {
    let mut models = BTreeSet::new();
    let mut used = vec![false; shifts.len()];
    let mut out = String::with_capacity(text.len() + 1024);
    for (joined, raw) in logical_lines(text) {
        let words: Vec<&str> = joined.split_whitespace().collect();
        let is_x = words
            .first()
            .is_some_and(|w| w.starts_with('X') || w.starts_with('x'));
        let k = if is_x { x_model(&words) } else { None };
        let fet = k.and_then(|k| {
            let m = words[k].to_ascii_lowercase();
            if m.contains("pfet") {
                Some((k, true))
            } else if m.contains("nfet") {
                Some((k, false))
            } else {
                None
            }
        });
        let Some((k, pmos)) = fet else {
            out.push_str(&raw);
            out.push('\n');
            continue;
        };
        let inst = words[0];
        let mine: Vec<usize> = shifts
            .iter()
            .enumerate()
            .filter(|(_, d)| d.instance.eq_ignore_ascii_case(inst))
            .map(|(i, _)| i)
            .collect();
        let i = match mine[..] {
            [i] => i,
            [] => {
                return Err(format!(
                    "device {inst} ({}): no threshold shift given",
                    words[k]
                ));
            }
            _ => {
                return Err(format!(
                    "device {inst} ({}): more than one threshold shift given",
                    words[k]
                ));
            }
        };
        used[i] = true;
        let d = &shifts[i];
        if d.pmos != pmos {
            return Err(format!(
                "device {inst} ({}): the shift is for a {}",
                words[k],
                if d.pmos { "PMOS" } else { "NMOS" }
            ));
        }
        let v = d.dvth();
        if !v.is_finite() {
            return Err(format!("device {inst}: dVth {v} V is not finite"));
        }
        if v == 0.0 {
            out.push_str(&raw);
            out.push('\n');
            continue;
        }
        models.insert((words[k].to_string(), pmos));
        let mut w: Vec<String> = words.iter().map(|s| s.to_string()).collect();
        w[k] = format!("{WRAPPER_PREFIX}{}", words[k]);
        w.push(format!("dvth={}", num(v)));
        out.push_str(&w.join(" "));
        out.push('\n');
    }
    if let Some(i) = used.iter().position(|u| !u) {
        return Err(format!(
            "device {}: a shift names a device the netlist does not have",
            shifts[i].instance
        ));
    }
    Ok((out, models))
}

/// Writes the copy of the cell netlist `src` with per-device `shifts`
/// ([`age_netlist_shifts`]) and the wrapper of each model it uses into
/// `dir`; returns the files to include besides the kit's model files.
pub(crate) fn prepare_netlist_shifts(
    ctx: &str,
    kit: &Kit,
    process: &str,
    src: &Path,
    cell_short: &str,
    shifts: &[DeviceShift],
    dir: &Path,
) -> Result<Vec<PathBuf>, DirectError> {
    let text = read_netlist(ctx, src)?;
    let (aged, models) =
        age_netlist_shifts(&text, shifts).map_err(|what| DirectError::Netlist {
            ctx: ctx.to_string(),
            path: src.display().to_string(),
            what,
        })?;
    let p = dir.join(format!("{}.spice", kit.cell_name(cell_short)));
    write(ctx, &p, &aged)?;
    let mut files = vec![p];
    let models: Vec<(String, bool)> = models.into_iter().collect();
    files.extend(write_wrappers(ctx, kit, process, &models, dir)?);
    Ok(files)
}

/// Writes the aged wrapper of each `(model, pmos)` (copied from the kit's
/// `models_fet.spice`, [`aged_wrapper`]) into `dir`; returns their files.
fn write_wrappers(
    ctx: &str,
    kit: &Kit,
    process: &str,
    models: &[(String, bool)],
    dir: &Path,
) -> Result<Vec<PathBuf>, DirectError> {
    if models.is_empty() {
        return Ok(Vec::new());
    }
    let mut files = Vec::new();
    for (m, pmos) in models {
        let (_, fet, kit_text) = models_fet(ctx, kit, process, m)?;
        let w = aged_wrapper(&kit_text, m, *pmos).map_err(|what| DirectError::Model {
            ctx: ctx.to_string(),
            model: m.clone(),
            path: fet.display().to_string(),
            what,
        })?;
        let p = dir.join(format!("{WRAPPER_PREFIX}{m}.spice"));
        write(ctx, &p, &w)?;
        files.push(p);
    }
    Ok(files)
}

/// Process-wide counter for call folder names.
static SEQ: AtomicUsize = AtomicUsize::new(0);

/// A file-name-safe version of `s`.
fn safe(s: &str) -> String {
    s.chars()
        .map(|c| {
            if c.is_ascii_alphanumeric() || "_-.".contains(c) {
                c
            } else {
                '_'
            }
        })
        .collect()
}

/// A new, empty subfolder `<stem>_<n>` of `run_dir` (absolute).
pub(crate) fn call_dir(ctx: &str, run_dir: &Path, stem: &str) -> Result<PathBuf, DirectError> {
    std::fs::create_dir_all(run_dir).map_err(|e| io_err(ctx, run_dir, e))?;
    let base = std::path::absolute(run_dir).map_err(|e| io_err(ctx, run_dir, e))?;
    loop {
        let n = SEQ.fetch_add(1, Ordering::Relaxed);
        let d = base.join(format!("{}_{n:04}", safe(stem)));
        match std::fs::create_dir(&d) {
            Ok(()) => return Ok(d),
            Err(e) if e.kind() == std::io::ErrorKind::AlreadyExists => continue,
            Err(e) => return Err(io_err(ctx, &d, e)),
        }
    }
}

/// The kit's FET model files for `process` (the kit's card set, as the
/// session loads them).
pub(crate) fn model_files(
    ctx: &str,
    kit: &Kit,
    process: &str,
) -> Result<Vec<PathBuf>, DirectError> {
    kit.fet_model_files(process)
        .map_err(|e| DirectError::Input {
            ctx: ctx.to_string(),
            what: e.to_string(),
        })
}

/// The model files of `process` and the one among them that defines
/// `.subckt <model>`, with its text.
pub(crate) fn models_fet(
    ctx: &str,
    kit: &Kit,
    process: &str,
    model: &str,
) -> Result<(Vec<PathBuf>, PathBuf, String), DirectError> {
    let files = model_files(ctx, kit, process)?;
    for f in &files {
        let text = std::fs::read_to_string(f).map_err(|e| io_err(ctx, f, e))?;
        let defines = text.lines().any(|l| {
            let mut w = l.split_whitespace();
            w.next().is_some_and(|x| x.eq_ignore_ascii_case(".subckt")) && w.next() == Some(model)
        });
        if defines {
            return Ok((files.clone(), f.clone(), text));
        }
    }
    Err(DirectError::Input {
        ctx: ctx.to_string(),
        what: format!(
            "no model file of kit {} ({} cards, process {process}) defines `.subckt {model}`",
            kit.name,
            kit.models.name()
        ),
    })
}

/// Writes the (aged) copies of `netlists` (`(source, copy name)`) and the
/// wrappers they need into `dir`; returns the files to include besides the
/// kit's model files.
pub(crate) fn prepare_netlists(
    ctx: &str,
    kit: &Kit,
    process: &str,
    netlists: &[(PathBuf, String)],
    offset: &Offset,
    dir: &Path,
) -> Result<Vec<PathBuf>, DirectError> {
    if !offset.dvth.is_finite() {
        return Err(DirectError::Input {
            ctx: ctx.to_string(),
            what: format!("offset dVth {} V is not finite", offset.dvth),
        });
    }
    let aged = offset.dvth != 0.0;
    let mut files = Vec::new();
    let mut models = BTreeSet::new();
    for (src, name) in netlists {
        let text = read_netlist(ctx, src)?;
        let text = if aged {
            let (t, m) = age_netlist(&text, offset.dvth);
            if m.is_empty() {
                return Err(DirectError::Netlist {
                    ctx: ctx.to_string(),
                    path: src.display().to_string(),
                    what:
                        "no transistor the offset targets (pfet model): the offset would do nothing"
                            .to_string(),
                });
            }
            models.extend(m);
            t
        } else {
            text
        };
        let p = dir.join(name);
        write(ctx, &p, &text)?;
        files.push(p);
    }
    let typed: Vec<(String, bool)> = models.into_iter().map(|m| (m, true)).collect();
    files.extend(write_wrappers(ctx, kit, process, &typed, dir)?);
    Ok(files)
}

/// Lines of ngspice's memory report, left out of quotes.
const NOISE: [&str; 8] = [
    "Total DRAM available",
    "DRAM currently available",
    "Maximum ngspice program size",
    "Current ngspice program size",
    "Shared ngspice pages",
    "Text (code) pages",
    "Stack =",
    "Library pages",
];

/// The last lines of ngspice's stderr and stdout, for error messages.
fn quote(stdout: &str, stderr: &str) -> String {
    let keep =
        |l: &&str| !l.trim().is_empty() && !NOISE.iter().any(|n| l.trim_start().starts_with(n));
    let tail = |text: &str, n: usize| {
        let v: Vec<&str> = text.lines().filter(keep).collect();
        v[v.len().saturating_sub(n)..].join("\n")
    };
    format!(
        "--- stderr (last lines):\n{}\n--- stdout (last lines):\n{}",
        tail(stderr, 20),
        tail(stdout, 15)
    )
}

/// Does this line of ngspice's output report a failure?
fn is_failure(line: &str) -> bool {
    let l = line.to_ascii_lowercase();
    l.contains("error")
        || l.contains("failed")
        || l.contains("aborted")
        || l.contains("timestep too small")
}

/// The measurement named by ngspice's `Error: measure  <name>  ...` line.
fn failed_meas(line: &str) -> Option<String> {
    let mut w = line.split_whitespace();
    (w.next()? == "Error:" && w.next()? == "measure").then_some(())?;
    Some(w.next()?.to_ascii_lowercase())
}

/// ngspice's echo of a failed `.meas` line (` .meas tran ... failed!`), or
/// of a failed `meas` command of a `.control` section
/// (` meas tran ... failed!`).
fn is_meas_echo(line: &str) -> bool {
    meas_echo_name(line).is_some()
}

/// The measurement named by ngspice's echo of a failed `.meas` line or
/// `meas` command (` .meas tran <name> ... failed!`,
/// ` meas tran <name> ... failed!`), lower case.
fn meas_echo_name(line: &str) -> Option<String> {
    let l = line.trim_start().to_ascii_lowercase();
    let is_meas = l.starts_with(".meas") || l.starts_with("meas ");
    if !(is_meas && l.trim_end().ends_with("failed!")) {
        return None;
    }
    l.split_whitespace().nth(2).map(str::to_string)
}

/// Runs `ngspice -b <deck>` in `dir` with a clean environment (HOME is
/// `dir`, so no `.spiceinit` is read) and returns the `.meas` results by
/// (lower-case) name. Every name in `want` must be there.
pub(crate) fn run_ngspice(
    ctx: &str,
    dir: &Path,
    deck_name: &str,
    want: &[&str],
) -> Result<BTreeMap<String, f64>, DirectError> {
    run_ngspice_opt(ctx, dir, deck_name, want, &[])
}

/// [`run_ngspice`] with `optional` measurements besides `want` (lower
/// case): one that ngspice reports as failed, or does not report, is no
/// error and is left out of the result (the caller decides whether it
/// needs it); anything else ngspice reports as failed still is.
pub(crate) fn run_ngspice_opt(
    ctx: &str,
    dir: &Path,
    deck_name: &str,
    want: &[&str],
    optional: &[&str],
) -> Result<BTreeMap<String, f64>, DirectError> {
    let deck_path = dir.join(deck_name);
    let deck = deck_path.display().to_string();
    let mut cmd = Command::new("ngspice");
    cmd.env_clear();
    if let Some(p) = std::env::var_os("PATH") {
        cmd.env("PATH", p);
    }
    let out = cmd
        .env("HOME", dir)
        .env("LC_ALL", "C")
        .env("OMP_NUM_THREADS", "1")
        .arg("-b")
        .arg(deck_name)
        .current_dir(dir)
        .stdin(Stdio::null())
        .output()
        .map_err(|e| DirectError::Spawn {
            ctx: ctx.to_string(),
            what: e.to_string(),
        })?;
    let stdout = String::from_utf8_lossy(&out.stdout).into_owned();
    let stderr = String::from_utf8_lossy(&out.stderr).into_owned();
    write(ctx, &dir.join("ngspice.stdout"), &stdout)?;
    write(ctx, &dir.join("ngspice.stderr"), &stderr)?;
    let optional_failure = |l: &str| {
        failed_meas(l)
            .or_else(|| meas_echo_name(l))
            .is_some_and(|n| optional.contains(&n.as_str()))
    };
    let failures: Vec<&str> = stdout
        .lines()
        .chain(stderr.lines())
        .filter(|l| is_failure(l) && !optional_failure(l))
        .collect();
    // Only measurements failed: name the first.
    let only_meas = out.status.success()
        && !failures.is_empty()
        && failures
            .iter()
            .all(|l| failed_meas(l).is_some() || is_meas_echo(l));
    if let Some(name) = failures
        .iter()
        .find_map(|l| failed_meas(l))
        .filter(|_| only_meas)
    {
        return Err(DirectError::Meas {
            ctx: ctx.to_string(),
            deck,
            name,
            quote: quote(&stdout, &stderr),
        });
    }
    if !out.status.success() || !failures.is_empty() {
        return Err(DirectError::Ngspice {
            ctx: ctx.to_string(),
            deck,
            status: match out.status.code() {
                Some(c) => format!("exit code {c}"),
                None => "killed by a signal".to_string(),
            },
            quote: quote(&stdout, &stderr),
        });
    }
    let mut meas = BTreeMap::new();
    let mut in_meas = false;
    for l in stdout.lines() {
        if l.contains("Measurements for") {
            in_meas = true;
            continue;
        }
        if !in_meas {
            continue;
        }
        let Some((name, rest)) = l.split_once('=') else {
            continue;
        };
        let name = name.trim().to_ascii_lowercase();
        if !want.contains(&name.as_str()) && !optional.contains(&name.as_str()) {
            continue;
        }
        if let Some(v) = rest
            .split_whitespace()
            .next()
            .and_then(|v| v.parse::<f64>().ok())
            .filter(|v| v.is_finite())
        {
            meas.insert(name, v);
        }
    }
    if let Some(name) = want.iter().find(|n| !meas.contains_key(**n)) {
        return Err(DirectError::Meas {
            ctx: ctx.to_string(),
            deck,
            name: name.to_string(),
            quote: quote(&stdout, &stderr),
        });
    }
    Ok(meas)
}

/// Checks the output value `got` (V) at `at` (s) against `target` (V).
pub(crate) fn check_settled(
    ctx: &str,
    deck: &Path,
    node: &str,
    vdd: f64,
    target: f64,
    got: f64,
    at: f64,
) -> Result<(), DirectError> {
    if crate::spec::settled_ok(got, target, vdd) {
        return Ok(());
    }
    let tol = crate::spec::settle_tol_v(vdd);
    Err(DirectError::NotSettled {
        ctx: ctx.to_string(),
        node: node.to_string(),
        target_v: target,
        tol_v: tol,
        at_s: at,
        value_v: got,
        deck: deck.display().to_string(),
    })
}

fn check_args(ctx: &str, slew_s: f64, load_f: f64) -> Result<(), DirectError> {
    if !(slew_s.is_finite() && slew_s > 0.0 && load_f.is_finite() && load_f >= 0.0) {
        return Err(DirectError::Input {
            ctx: ctx.to_string(),
            what: "slew must be finite and positive, load finite and non-negative".to_string(),
        });
    }
    Ok(())
}

/// Simulates arc `a` at input slew `slew_s` (s) and load `load_f` (F) with
/// `offset` written into the deck, in a new subfolder of `run_dir`: the input
/// rises, holds until the output has settled, then falls. Delays are from the
/// input threshold to the output threshold; transitions are threshold times
/// divided by the slew derate (all thresholds from `a.corner.levels`).
pub fn arc_point(
    a: &DirectArc,
    slew_s: f64,
    load_f: f64,
    offset: &Offset,
    run_dir: &Path,
) -> Result<DirectPoint, DirectError> {
    let text = offset_text(offset);
    let prep = |ctx: &str, dir: &Path| a.prepare_offset(ctx, offset, dir);
    let (p, _) = run_arc(
        a,
        slew_s,
        load_f,
        (offset, &offset.label, &text),
        &prep,
        &[],
        run_dir,
    )?;
    Ok(p)
}

/// The `.meas` lines (each after a newline) of stage `k`'s output node
/// `vector`: its rising and falling transitions between the slew thresholds
/// (`st<k>_rise`, `st<k>_fall`, seconds, not derated; each the node's first
/// such edge in the run, which starts from rest), its value just before
/// each input edge (`st<k>_v0` at `t1`, `st<k>_v1` at `t2`), and its
/// largest and smallest value over the whole run (`st<k>_max`,
/// `st<k>_min`), which tell a static stage ([`stays_static`]).
fn stage_meas_lines(k: usize, vector: &str, l: &Levels, vdd: f64, t: &Timing) -> String {
    let (r1, r2) = slew_levels(l, vdd, true);
    let (f1, f2) = slew_levels(l, vdd, false);
    let v = format!("v({vector})");
    format!(
        "\n.meas tran st{k}_rise TRIG {v} VAL={} RISE=1 TARG {v} VAL={} RISE=1\
         \n.meas tran st{k}_fall TRIG {v} VAL={} FALL=1 TARG {v} VAL={} FALL=1\
         \n.meas tran st{k}_v0 FIND {v} AT={}\
         \n.meas tran st{k}_v1 FIND {v} AT={}\
         \n.meas tran st{k}_max MAX {v}\
         \n.meas tran st{k}_min MIN {v}",
        num(r1),
        num(r2),
        num(f1),
        num(f2),
        num(t.t1),
        num(t.t2)
    )
}

/// Whether a stage output node does not switch in the arc's state, as the
/// session decides it (`measure::stays_at` at 50 % of the supply): a node
/// that rests high (`start_high`) when the input starts to rise and stays
/// above `0.5 * vdd` over the whole run (its smallest value `v_min`, V), or
/// rests low and never rises above it (its largest value `v_max`, V). A
/// node that crosses 50 % switches, and must then make full transitions.
pub fn stays_static(start_high: bool, v_min: f64, v_max: f64, vdd: f64) -> bool {
    let half = 0.5 * vdd;
    if start_high {
        v_min > half
    } else {
        v_max <= half
    }
}

/// The last lines of what ngspice said in `dir` (its saved stdout and
/// stderr), for an error found after the run.
pub(crate) fn saved_quote(dir: &Path) -> String {
    let read = |n: &str| std::fs::read_to_string(dir.join(n)).unwrap_or_default();
    quote(&read("ngspice.stdout"), &read("ngspice.stderr"))
}

/// One direct arc run: `prepare` writes the netlist copies and wrappers into
/// the call's folder and returns the files to include after the kit's
/// model files; `offset` is (the offset for the deck struct, the label for
/// the folder name, the text for the header and messages). Every other
/// output of the cell carries its load ([`DirectArc::other_loads`]). Each
/// of `stages` has its output node measured ([`stage_meas_lines`]) and
/// must rest at a rail before the input rises; a node that never crosses
/// 50 % of the supply is static ([`stays_static`]) and must still rest at
/// that rail before the input falls; any other must rest at the other rail
/// by then and make both transitions. Returns the point and each stage's
/// (rise, fall) transition (s, divided by the slew derate), `None` for a
/// static stage.
#[allow(clippy::type_complexity)]
fn run_arc(
    a: &DirectArc,
    slew_s: f64,
    load_f: f64,
    offset: (&Offset, &str, &str),
    prepare: &dyn Fn(&str, &Path) -> Result<Vec<PathBuf>, DirectError>,
    stages: &[CellStage],
    run_dir: &Path,
) -> Result<(DirectPoint, Vec<Option<(f64, f64)>>), DirectError> {
    let (off, label, text) = offset;
    let full = a.kit.cell_name(a.cell_short);
    let ctx = arc_ctx_text(&full, a.arc, slew_s, load_f, text);
    check_args(&ctx, slew_s, load_f)?;
    let out_rises = out_rises_on_rise(&ctx, a.cell_short, a.arc)?;
    let stem = format!(
        "arc_{}_{}-{}_s{}_c{}_{}",
        a.cell_short,
        a.arc.input,
        a.arc.output,
        num(slew_s),
        num(load_f),
        label
    );
    let dir = call_dir(&ctx, run_dir, &stem)?;
    let corner = a.corner;
    let mut includes = model_files(&ctx, a.kit, &corner.process)?;
    includes.extend(prepare(&ctx, &dir)?);
    let d = ArcDeck {
        cell: &full,
        corner: &corner.name,
        vdd: corner.vdd,
        temp_c: corner.temp_c,
        levels: corner.levels,
        includes,
        ports: &a.ports,
        arc: a.arc,
        out_rises,
        slew_s,
        load_f,
        offset: off,
    };
    let vdd = corner.vdd;
    let t = Timing::new(&corner.levels, slew_s, load_f, 0.0);
    let stage_meas: String = stages
        .iter()
        .enumerate()
        .map(|(k, st)| {
            stage_meas_lines(
                k,
                &node_vector(&st.output, st.output_is_port),
                &corner.levels,
                vdd,
                &t,
            )
        })
        .collect();
    let deck_text = arc_deck_with(&d, &a.other_loads, text, &stage_meas)?;
    let deck_path = dir.join("arc.sp");
    write(&ctx, &deck_path, &deck_text)?;
    let mut want: Vec<String> = [
        "d_in_rise",
        "d_in_fall",
        "s_out_1",
        "s_out_2",
        "s_in_rise",
        "s_in_fall",
        "v_out_0",
        "v_out_1",
        "v_out_2",
    ]
    .iter()
    .map(|x| x.to_string())
    .collect();
    // A static stage node makes no transition: its `st<k>_rise` and
    // `st<k>_fall` fail, which is an error only for a node that switches.
    let mut optional: Vec<String> = Vec::new();
    for k in 0..stages.len() {
        for q in ["v0", "v1", "max", "min"] {
            want.push(format!("st{k}_{q}"));
        }
        for q in ["rise", "fall"] {
            optional.push(format!("st{k}_{q}"));
        }
    }
    let want_ref: Vec<&str> = want.iter().map(String::as_str).collect();
    let optional_ref: Vec<&str> = optional.iter().map(String::as_str).collect();
    let m = run_ngspice_opt(&ctx, &dir, "arc.sp", &want_ref, &optional_ref)?;
    let (lo, hi) = if out_rises { (0.0, vdd) } else { (vdd, 0.0) };
    let out = &a.arc.output;
    check_settled(&ctx, &deck_path, out, vdd, lo, m["v_out_0"], t.t1)?;
    check_settled(&ctx, &deck_path, out, vdd, hi, m["v_out_1"], t.t2)?;
    check_settled(&ctx, &deck_path, out, vdd, lo, m["v_out_2"], t.t_end)?;
    let lv = &corner.levels;
    let want_slew = slew_s * lv.slew_derate;
    for (name, edge) in [("s_in_rise", "rise"), ("s_in_fall", "fall")] {
        let got = m[name];
        if !crate::spec::source_slew_ok(got, want_slew) {
            return Err(DirectError::SourceSlew {
                ctx,
                edge: edge.to_string(),
                wanted_s: want_slew,
                got_s: got,
                deck: deck_path.display().to_string(),
            });
        }
    }
    let mut stage_slews = Vec::with_capacity(stages.len());
    for (k, st) in stages.iter().enumerate() {
        let v0 = m[&format!("st{k}_v0")];
        let start = if v0 > 0.5 * vdd { vdd } else { 0.0 };
        let node = node_vector(&st.output, st.output_is_port);
        check_settled(&ctx, &deck_path, &node, vdd, start, v0, t.t1)?;
        let still = stays_static(
            start > 0.0,
            m[&format!("st{k}_min")],
            m[&format!("st{k}_max")],
            vdd,
        );
        let after_rise = if still { start } else { vdd - start };
        check_settled(
            &ctx,
            &deck_path,
            &node,
            vdd,
            after_rise,
            m[&format!("st{k}_v1")],
            t.t2,
        )?;
        if still {
            stage_slews.push(None);
            continue;
        }
        let edge = |q: &str| {
            let name = format!("st{k}_{q}");
            m.get(&name)
                .map(|v| v / lv.slew_derate)
                .ok_or_else(|| DirectError::Meas {
                    ctx: ctx.clone(),
                    deck: deck_path.display().to_string(),
                    name: format!("{name} ({q} transition of stage node {node})"),
                    quote: saved_quote(&dir),
                })
        };
        let rise = edge("rise")?;
        let fall = edge("fall")?;
        stage_slews.push(Some((rise, fall)));
    }
    let (d1, s1, d2, s2) = (
        m["d_in_rise"],
        m["s_out_1"] / lv.slew_derate,
        m["d_in_fall"],
        m["s_out_2"] / lv.slew_derate,
    );
    let p = if out_rises {
        DirectPoint {
            cell_rise: d1,
            rise_transition: s1,
            cell_fall: d2,
            fall_transition: s2,
        }
    } else {
        DirectPoint {
            cell_rise: d2,
            rise_transition: s2,
            cell_fall: d1,
            fall_transition: s1,
        }
    };
    Ok((p, stage_slews))
}

/// A direct drive-case point ([`drive_point`]): the fresh run, the stage
/// slews it measured, the per-device shifts computed from them and the
/// aged run.
#[derive(Debug, Clone, PartialEq)]
pub struct DirectDrive {
    /// The fresh point (s).
    pub fresh: DirectPoint,
    /// Each stage with its devices and the output slews (s) the fresh run
    /// measured with `.meas`.
    pub stage_slews: Vec<StageSlews>,
    /// Each device's shift (V), from [`ageing::device_shifts`].
    pub shifts: Vec<DeviceShift>,
    /// The point with the shifts written into the deck (s).
    pub aged: DirectPoint,
}

/// The fresh point of arc `a` at (`slew_s` s, `load_f` F) with each of
/// `stages`' output nodes measured by `.meas` (20-80 % or the library's
/// slew thresholds, both edges, divided by the slew derate), in a new
/// subfolder of `run_dir`. Returns the point and each stage with its
/// devices and slews; a stage whose node never crosses 50 % of the supply
/// in the arc's state is static (`switching: false`, both slews 0), as in
/// the session.
pub fn stage_point(
    a: &DirectArc,
    stages: &[CellStage],
    slew_s: f64,
    load_f: f64,
    run_dir: &Path,
) -> Result<(DirectPoint, Vec<StageSlews>), DirectError> {
    let fresh = Offset::fresh();
    let text = offset_text(&fresh);
    if stages.is_empty() {
        let full = a.kit.cell_name(a.cell_short);
        return Err(DirectError::Input {
            ctx: arc_ctx_text(&full, a.arc, slew_s, load_f, &text),
            what: "no stages given: the HCI weights need each stage's output slews".into(),
        });
    }
    let prep = |ctx: &str, dir: &Path| a.prepare_offset(ctx, &fresh, dir);
    let (p, sl) = run_arc(
        a,
        slew_s,
        load_f,
        (&fresh, "fresh-stages", &text),
        &prep,
        stages,
        run_dir,
    )?;
    let out = stages
        .iter()
        .zip(sl)
        // A static stage (`None`): no slews, no HCI weight, as the
        // session's `edge_on_input_rise == None`.
        .map(|(st, slews)| crate::charact::stage_slews(st, slews))
        .collect();
    Ok((p, out))
}

/// Arc `a` at (`slew_s` s, `load_f` F) with per-device `shifts` written into
/// the deck ([`age_netlist_shifts`]: each shifted device's `X` line uses the
/// NMOS or PMOS wrapper of its model with its own ` dvth=<V>`), in a new
/// subfolder of `run_dir`; `label` names the condition (`t3.15e8s-drive`).
pub fn shifted_point(
    a: &DirectArc,
    slew_s: f64,
    load_f: f64,
    label: &str,
    shifts: &[DeviceShift],
    run_dir: &Path,
) -> Result<DirectPoint, DirectError> {
    let text = shifts_text(label, shifts);
    let off = Offset {
        label: label.to_string(),
        stress_s: None,
        dvth: shifts.iter().map(DeviceShift::dvth).fold(0.0, f64::max),
        drive: None,
    };
    let prep = |ctx: &str, dir: &Path| a.prepare_shifts(ctx, shifts, dir);
    let (p, _) = run_arc(a, slew_s, load_f, (&off, label, &text), &prep, &[], run_dir)?;
    Ok(p)
}

/// The direct drive-case point, in separate `ngspice -b` processes: a fresh
/// run at (`slew_s` s, `load_f` F) measures each stage's own output slews
/// ([`stage_point`]); [`ageing::device_shifts`] turns them into each
/// device's shift after `t_s` seconds (BTI law `bti`, HCI law `hci`, either
/// may be absent); the aged run has those shifts written into the deck
/// ([`shifted_point`]).
#[allow(clippy::too_many_arguments)]
pub fn drive_point(
    a: &DirectArc,
    stages: &[CellStage],
    slew_s: f64,
    load_f: f64,
    bti: Option<&PowerLaw>,
    hci: Option<&HciLaw>,
    t_s: f64,
    run_dir: &Path,
) -> Result<DirectDrive, DirectError> {
    let (fresh, stage_slews) = stage_point(a, stages, slew_s, load_f, run_dir)?;
    let label = crate::charact::drive_label(t_s, hci.is_some());
    let shifts = ageing::device_shifts(bti, hci, t_s, &stage_slews).map_err(|e| {
        let full = a.kit.cell_name(a.cell_short);
        DirectError::Input {
            ctx: arc_ctx_text(&full, a.arc, slew_s, load_f, &label),
            what: format!("per-device threshold shifts: {e}"),
        }
    })?;
    let aged = shifted_point(a, slew_s, load_f, &label, &shifts, run_dir)?;
    Ok(DirectDrive {
        fresh,
        stage_slews,
        shifts,
        aged,
    })
}

/// One stage of a chain resolved: its cell, arc and tied inputs.
struct Stage {
    spec: &'static cells::CellSpec,
    arc: Arc,
}

fn chain_label(stages: &[ChainStage]) -> String {
    stages
        .iter()
        .map(|s| format!("{}({})", s.cell_short, s.input_pin))
        .collect::<Vec<_>>()
        .join(" > ")
}

/// Resolves each stage's cell and the arc of its input pin (whose side
/// values are the tied inputs).
fn resolve(ctx: &str, stages: &[ChainStage]) -> Result<Vec<Stage>, DirectError> {
    if stages.is_empty() {
        return Err(DirectError::Input {
            ctx: ctx.to_string(),
            what: "a chain needs at least one stage".to_string(),
        });
    }
    let cell_err = |source| DirectError::Cell {
        ctx: ctx.to_string(),
        source,
    };
    stages
        .iter()
        .map(|s| {
            let spec = cells::spec(&s.cell_short).map_err(cell_err)?;
            let arcs = cells::arcs(spec).map_err(cell_err)?;
            if !arcs.iter().any(|a| a.input == s.input_pin) {
                return Err(DirectError::Input {
                    ctx: ctx.to_string(),
                    what: format!(
                        "cell {} has no input pin {} (inputs: {})",
                        s.cell_short,
                        s.input_pin,
                        spec.inputs.join(", ")
                    ),
                });
            }
            let arc = arcs
                .into_iter()
                .find(|a| {
                    a.input == s.input_pin
                        && (s.output.is_empty() || a.output == s.output)
                        && (s.side.is_empty() || a.side == s.side)
                })
                .ok_or_else(|| DirectError::Input {
                    ctx: ctx.to_string(),
                    what: format!(
                        "cell {}: no arc from {} to output `{}` in state {:?}",
                        s.cell_short, s.input_pin, s.output, s.side
                    ),
                })?;
            Ok(Stage { spec, arc })
        })
        .collect()
}

/// Chain node names: `in`, `n1`, ..., `out`.
fn chain_node(k: usize, n: usize) -> String {
    if k == 0 {
        "in".to_string()
    } else if k == n {
        "out".to_string()
    } else {
        format!("n{k}")
    }
}

/// Simulates the chain `in` -> `stages[0]` -> ... -> `out` (load `load_f`
/// F on `out`, input slew `slew_s` s) with `offset` written into the deck, in
/// a new subfolder of `run_dir`. Every other input of a stage is tied to
/// VPWR or VGND at its non-controlling value (the side values of that input
/// pin's arc). `netlists` maps each short cell name to its extracted netlist.
/// Measures the delay (s) from `in` to `out` at the corner's input/output
/// thresholds for each input edge and which edge `out` makes.
#[allow(clippy::too_many_arguments)]
pub fn chain(
    kit: &Kit,
    corner: &Corner,
    stages: &[ChainStage],
    netlists: &BTreeMap<String, PathBuf>,
    slew_s: f64,
    load_f: f64,
    offset: &Offset,
    run_dir: &Path,
) -> Result<ChainResult, DirectError> {
    let ctx = format!(
        "chain {} (in->out), slew {:.3} ps, load {:.4} fF, offset {}",
        chain_label(stages),
        slew_s * 1e12,
        load_f * 1e15,
        offset_text(offset)
    );
    check_args(&ctx, slew_s, load_f)?;
    let resolved = resolve(&ctx, stages)?;
    // Netlists of the distinct cells, and their ports.
    let mut sources: Vec<(PathBuf, String)> = Vec::new();
    let mut ports: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for s in stages {
        if ports.contains_key(&s.cell_short) {
            continue;
        }
        let full = kit.cell_name(&s.cell_short);
        let p = netlists
            .get(&s.cell_short)
            .ok_or_else(|| DirectError::Input {
                ctx: ctx.clone(),
                what: format!("no netlist given for cell {}", s.cell_short),
            })?;
        let text = read_netlist(&ctx, p)?;
        let ps = deck::subckt_ports(&text, &full).ok_or_else(|| DirectError::Netlist {
            ctx: ctx.clone(),
            path: p.display().to_string(),
            what: format!("no `.subckt {full}`"),
        })?;
        ports.insert(s.cell_short.clone(), ps);
        sources.push((p.clone(), format!("{full}.spice")));
    }
    let n = stages.len();
    let mut lines = Vec::new();
    for (k, (s, r)) in stages.iter().zip(&resolved).enumerate() {
        let full = kit.cell_name(&s.cell_short);
        let mut nodes = Vec::new();
        for p in &ports[&s.cell_short] {
            let node = if *p == r.arc.input {
                chain_node(k, n)
            } else if *p == r.arc.output {
                chain_node(k + 1, n)
            } else if r.spec.outputs.iter().any(|o| o.pin == p) {
                // Another output of the cell: its own net, unloaded.
                format!("s{}_{}", k + 1, p.to_ascii_lowercase())
            } else if let Some((_, high)) = r.arc.side.iter().find(|(q, _)| q == p) {
                if *high { "VPWR" } else { "VGND" }.to_string()
            } else if matches!(p.as_str(), "VPWR" | "VGND" | "VPB" | "VNB") {
                deck::port_node(p).to_string()
            } else {
                return Err(DirectError::Deck {
                    ctx,
                    source: DeckError::Port {
                        cell: full,
                        port: p.clone(),
                    },
                });
            };
            nodes.push(node);
        }
        let tied = if r.arc.side.is_empty() {
            String::new()
        } else {
            format!(", tied {}", r.arc.states())
        };
        lines.push(format!(
            "* stage {}: {} entered by {}{tied}",
            k + 1,
            s.cell_short,
            s.input_pin
        ));
        lines.push(format!("Xs{} {} {full}", k + 1, nodes.join(" ")));
    }
    let stem = format!(
        "chain_{}_s{}_c{}_{}",
        stages
            .iter()
            .map(|s| format!("{}{}", s.cell_short, s.input_pin))
            .collect::<Vec<_>>()
            .join("-"),
        num(slew_s),
        num(load_f),
        offset.label
    );
    let stem: String = stem.chars().take(120).collect();
    let dir = call_dir(&ctx, run_dir, &stem)?;
    let mut includes = model_files(&ctx, kit, &corner.process)?;
    includes.extend(prepare_netlists(
        &ctx,
        kit,
        &corner.process,
        &sources,
        offset,
        &dir,
    )?);
    let vdd = corner.vdd;
    let l = &corner.levels;
    let t = Timing::new(l, slew_s, load_f, HOLD_STAGE_S * n as f64);
    let mut vars: BTreeMap<&str, String> = [
        ("CHAIN", chain_label(stages)),
        ("CORNER", corner.name.clone()),
        ("SLEW", num(slew_s)),
        ("LOAD", num(load_f)),
        ("OFFSET", offset_text(offset)),
        ("INCLUDES", deck::includes(&includes)),
        ("TEMP", num(corner.temp_c)),
        ("OPTIONS", deck::OPTIONS.to_string()),
        ("STAGES", lines.join("\n")),
        ("VIN_RISE", num(l.input_rise * vdd)),
        ("VIN_FALL", num(l.input_fall * vdd)),
        ("VOUT_RISE", num(l.output_rise * vdd)),
        ("VOUT_FALL", num(l.output_fall * vdd)),
    ]
    .into_iter()
    .collect();
    vars.extend(t.vars(vdd));
    let text =
        deck::render("templates/direct/chain.sp", CHAIN_TEMPLATE, &vars).map_err(|source| {
            DirectError::Deck {
                ctx: ctx.clone(),
                source,
            }
        })?;
    let deck_path = dir.join("chain.sp");
    write(&ctx, &deck_path, &text)?;
    let want = [
        "d_rise_at_orise",
        "d_rise_at_ofall",
        "d_fall_at_orise",
        "d_fall_at_ofall",
        "v_out_0",
        "v_out_1",
        "v_out_2",
    ];
    let m = run_ngspice(&ctx, &dir, "chain.sp", &want)?;
    // The output starts at a rail, goes to the other after the input rises
    // and comes back after it falls.
    let v0 = m["v_out_0"];
    let start_high = v0 > 0.5 * vdd;
    let (lo, hi) = if start_high { (vdd, 0.0) } else { (0.0, vdd) };
    check_settled(&ctx, &deck_path, "out", vdd, lo, v0, t.t1)?;
    check_settled(&ctx, &deck_path, "out", vdd, hi, m["v_out_1"], t.t2)?;
    check_settled(&ctx, &deck_path, "out", vdd, lo, m["v_out_2"], t.t_end)?;
    let rise_out = !start_high;
    let pick = |rises: bool, at_rise: &str, at_fall: &str| {
        if rises { m[at_rise] } else { m[at_fall] }
    };
    Ok(ChainResult {
        rise_in: (
            pick(rise_out, "d_rise_at_orise", "d_rise_at_ofall"),
            rise_out,
        ),
        fall_in: (
            pick(!rise_out, "d_fall_at_orise", "d_fall_at_ofall"),
            !rise_out,
        ),
    })
}

/// A structural Verilog netlist (top `top`, ports `in` and `out`) of the
/// same chain as [`chain`], with the kit's cell names, for timing with
/// [`crate::sta::arrival`]. Tied inputs are the Verilog constants `1'b1` /
/// `1'b0` (OpenSTA 3.1 reads them without a message). No power pins.
pub fn chain_verilog(kit: &Kit, stages: &[ChainStage], top: &str) -> Result<String, DirectError> {
    let ctx = format!("chain {} (Verilog, top {top})", chain_label(stages));
    if top.is_empty()
        || !top.chars().all(|c| c.is_ascii_alphanumeric() || c == '_')
        || top.starts_with(|c: char| c.is_ascii_digit())
    {
        return Err(DirectError::Input {
            ctx,
            what: format!("top `{top}` is not a plain Verilog name"),
        });
    }
    let resolved = resolve(&ctx, stages)?;
    let n = stages.len();
    let mut v = String::new();
    v.push_str(&format!(
        "// riage: chain {} for timing against the direct check.\n",
        chain_label(stages)
    ));
    v.push_str(&format!(
        "module {top} (in, out);\n  input in;\n  output out;\n"
    ));
    if n > 1 {
        let wires: Vec<String> = (1..n).map(|k| chain_node(k, n)).collect();
        v.push_str(&format!("  wire {};\n", wires.join(", ")));
    }
    for (k, r) in resolved.iter().enumerate() {
        let mut conns = Vec::new();
        for pin in r.spec.inputs {
            let net = if *pin == r.arc.input {
                chain_node(k, n)
            } else {
                let high = r
                    .arc
                    .side
                    .iter()
                    .find(|(p, _)| p == pin)
                    .map(|(_, h)| *h)
                    .unwrap_or(false);
                if high { "1'b1" } else { "1'b0" }.to_string()
            };
            conns.push(format!(".{pin}({net})"));
        }
        conns.push(format!(".{}({})", r.arc.output, chain_node(k + 1, n)));
        v.push_str(&format!(
            "  {} s{} ({});\n",
            kit.cell_name(r.spec.short),
            k + 1,
            conns.join(", ")
        ));
    }
    v.push_str("endmodule\n");
    Ok(v)
}

#[cfg(test)]
mod tests {
    use super::*;

    const BLOCK: &str = "* head\n\
.subckt  sky130_fd_pr__pfet_01v8_hvt  d g s b  mult=1\n\
+ \n\
.param  l = 1 w = 1 nf = 1 ad = 0 sa = 0\n\
+ swx_nrds = {361*nf/w+1489}\n\
Msky130_fd_pr__pfet_01v8_hvt  d g s b phighvt_model l = {l} w = {w}\n\
+ delvto = {(sw_vth0)*(0.023*8/l+0.977)}\n\
.model phighvt_model.1 pmos\n\
+ level = 54\n\
.ends sky130_fd_pr__pfet_01v8_hvt\n\
.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1\n\
.param  l = 1 w = 1 nf = 1\n\
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}\n\
+ delvto = {swx_vth*(0.008*8/l+0.992)}\n\
.ends sky130_fd_pr__nfet_01v8\n";

    #[test]
    fn wrapper_renames_adds_dvth_and_shifts_delvto() {
        let w = aged_wrapper(BLOCK, "sky130_fd_pr__pfet_01v8_hvt", true).unwrap();
        assert!(w.contains(".subckt  riage_aged__sky130_fd_pr__pfet_01v8_hvt  d g s b  mult=1\n"));
        assert!(w.contains(".param  l = 1 w = 1 nf = 1 ad = 0 sa = 0 dvth = 0\n"));
        assert!(w.contains("+ delvto = {-dvth+(sw_vth0)*(0.023*8/l+0.977)}\n"));
        assert!(w.contains(".ends riage_aged__sky130_fd_pr__pfet_01v8_hvt\n"));
        assert!(!w.contains("nfet"), "{w}");
        let n = aged_wrapper(BLOCK, "sky130_fd_pr__nfet_01v8", false).unwrap();
        assert!(
            n.contains("+ delvto = {dvth+swx_vth*(0.008*8/l+0.992)}\n"),
            "{n}"
        );
        assert!(n.contains(".param  l = 1 w = 1 nf = 1 dvth = 0\n"), "{n}");
    }

    #[test]
    fn wrapper_refuses_missing_or_doubled_delvto() {
        let e = aged_wrapper(BLOCK, "sky130_fd_pr__pfet_01v8", true).unwrap_err();
        assert!(e.contains("no `.subckt sky130_fd_pr__pfet_01v8`"), "{e}");
        let two = BLOCK.replace("+ level = 54\n", "+ level = 54\n+ delvto = {0}\n");
        let e = aged_wrapper(&two, "sky130_fd_pr__pfet_01v8_hvt", true).unwrap_err();
        assert!(
            e.contains("exactly one `delvto = {`") && e.contains("found 2"),
            "{e}"
        );
        // No `delvto = {` term and two device lines: nothing to shift safely.
        let none = BLOCK.replace("delvto = {(", "delvto={(").replace(
            "Msky130_fd_pr__pfet_01v8_hvt  d g s b",
            "Ma d g s b phighvt_model\nMsky130_fd_pr__pfet_01v8_hvt  d g s b",
        );
        let e = aged_wrapper(&none, "sky130_fd_pr__pfet_01v8_hvt", true).unwrap_err();
        assert!(e.contains("found 0 and 2"), "{e}");
    }

    /// The binned cards' block: no `delvto` term, one device line, which
    /// gets `delvto = {-dvth+0}` (PMOS) or `{dvth+0}` (NMOS).
    #[test]
    fn wrapper_of_a_binned_block_appends_delvto() {
        let binned = ".subckt  sky130_fd_pr__pfet_01v8_hvt d g s b\n+\n\
.param  l = 1 w = 1 nf = 1.0 ad = 0 as = 0 pd = 0 ps = 0 nrd = 0 nrs = 0 sa = 0 sb = 0 sd = 0 mult = 1\n\
msky130_fd_pr__pfet_01v8_hvt d g s b sky130_fd_pr__pfet_01v8_hvt__model l = {l} w = {w} sd = {sd}\n\
.model sky130_fd_pr__pfet_01v8_hvt__model.0 pmos\n+ level = 54.0\n\
.ends sky130_fd_pr__pfet_01v8_hvt\n";
        let w = aged_wrapper(binned, "sky130_fd_pr__pfet_01v8_hvt", true).unwrap();
        assert!(
            w.contains("msky130_fd_pr__pfet_01v8_hvt d g s b sky130_fd_pr__pfet_01v8_hvt__model l = {l} w = {w} sd = {sd} delvto = {-dvth+0}\n"),
            "{w}"
        );
        assert!(w.contains("mult = 1 dvth = 0\n"), "{w}");
        assert!(
            w.contains(".model sky130_fd_pr__pfet_01v8_hvt__model.0 pmos\n"),
            "{w}"
        );
        let n = aged_wrapper(
            &binned.replace("pfet_01v8_hvt", "nfet_01v8"),
            "sky130_fd_pr__nfet_01v8",
            false,
        )
        .unwrap();
        assert!(n.contains("delvto = {dvth+0}\n"), "{n}");
    }

    #[test]
    fn netlist_ageing_touches_only_targeted_devices() {
        let n = ".subckt c A VGND VNB VPB VPWR Y\n\
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=0.65 l=0.15\n\
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26\n+ w=1 l=0.15\n\
C0 Y VGND 0.1f\n.ends\n";
        let (t, m) = age_netlist(n, 0.05);
        assert_eq!(
            m.into_iter().collect::<Vec<_>>(),
            vec!["sky130_fd_pr__pfet_01v8_hvt"]
        );
        assert!(t.contains(
            "X1 Y A VPWR VPB riage_aged__sky130_fd_pr__pfet_01v8_hvt ad=0.26 w=1 l=0.15 dvth=5e-2\n"
        ), "{t}");
        assert!(t.contains("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=0.65 l=0.15\n"));
        assert!(t.contains("C0 Y VGND 0.1f\n"));
    }

    fn shift(inst: &str, pmos: bool, bti_v: f64, hci_v: f64) -> DeviceShift {
        DeviceShift {
            instance: inst.into(),
            pmos,
            stage: "Y".into(),
            bti_v,
            hci_v,
        }
    }

    const INV: &str = ".subckt c A VGND VNB VPB VPWR Y\n\
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=0.65 l=0.15\n\
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26\n+ w=1 l=0.15\n\
C0 Y VGND 0.1f\n.ends\n";

    #[test]
    fn per_device_shifts_each_get_their_own_dvth_and_wrapper() {
        let (t, m) = age_netlist_shifts(
            INV,
            &[
                shift("X0", false, 0.0, 0.0125),
                shift("x1", true, 0.05, 0.02),
            ],
        )
        .unwrap();
        assert_eq!(
            m.into_iter().collect::<Vec<_>>(),
            vec![
                ("sky130_fd_pr__nfet_01v8".to_string(), false),
                ("sky130_fd_pr__pfet_01v8_hvt".to_string(), true)
            ]
        );
        assert!(t.contains(
            "X0 Y A VGND VNB riage_aged__sky130_fd_pr__nfet_01v8 ad=0.1 w=0.65 l=0.15 dvth=1.25e-2\n"
        ), "{t}");
        assert!(t.contains(
            "X1 Y A VPWR VPB riage_aged__sky130_fd_pr__pfet_01v8_hvt ad=0.26 w=1 l=0.15 dvth=7e-2\n"
        ), "{t}");
        assert!(t.contains("C0 Y VGND 0.1f\n"));
        // BTI alone (NMOS shift 0): the uniform PMOS netlist, byte for byte.
        let (t, m) = age_netlist_shifts(
            INV,
            &[shift("X0", false, 0.0, 0.0), shift("X1", true, 0.05, 0.0)],
        )
        .unwrap();
        assert_eq!(m.len(), 1);
        assert_eq!(t, age_netlist(INV, 0.05).0);
    }

    #[test]
    fn per_device_shifts_must_match_the_devices() {
        let ok = [shift("X0", false, 0.0, 0.01), shift("X1", true, 0.05, 0.0)];
        assert!(age_netlist_shifts(INV, &ok).is_ok());
        let e = age_netlist_shifts(INV, &ok[..1]).unwrap_err();
        assert!(
            e.contains("device X1") && e.contains("no threshold shift"),
            "{e}"
        );
        let mut two = ok.to_vec();
        two.push(shift("X0", false, 0.0, 0.02));
        let e = age_netlist_shifts(INV, &two).unwrap_err();
        assert!(
            e.contains("device X0") && e.contains("more than one"),
            "{e}"
        );
        let mut extra = ok.to_vec();
        extra.push(shift("X9", true, 0.05, 0.0));
        let e = age_netlist_shifts(INV, &extra).unwrap_err();
        assert!(
            e.contains("device X9") && e.contains("does not have"),
            "{e}"
        );
        let swapped = [shift("X0", true, 0.05, 0.0), shift("X1", true, 0.05, 0.0)];
        let e = age_netlist_shifts(INV, &swapped).unwrap_err();
        assert!(e.contains("device X0") && e.contains("for a PMOS"), "{e}");
        let nan = [
            shift("X0", false, 0.0, f64::NAN),
            shift("X1", true, 0.05, 0.0),
        ];
        let e = age_netlist_shifts(INV, &nan).unwrap_err();
        assert!(e.contains("device X0") && e.contains("not finite"), "{e}");
    }

    #[test]
    fn stage_meas_lines_measure_both_edges_and_rest_values() {
        let l = levels();
        let t = Timing::new(&l, 1e-10, 1e-14, 0.0);
        let m = stage_meas_lines(0, "xdut.a_27_47#", &l, 1.8, &t);
        assert!(m.starts_with('\n'));
        let (lo, hi) = (num(0.2 * 1.8), num(0.8 * 1.8));
        let v = "v(xdut.a_27_47#)";
        assert!(
            m.contains(&format!(
                ".meas tran st0_rise TRIG {v} VAL={lo} RISE=1 TARG {v} VAL={hi} RISE=1\n"
            )),
            "{m}"
        );
        assert!(
            m.contains(&format!(
                ".meas tran st0_fall TRIG {v} VAL={hi} FALL=1 TARG {v} VAL={lo} FALL=1\n"
            )),
            "{m}"
        );
        assert!(m.contains(&format!("st0_v0 FIND v(xdut.a_27_47#) AT={}", num(t.t1))));
        assert!(m.contains(&format!("st0_v1 FIND v(xdut.a_27_47#) AT={}", num(t.t2))));
        assert!(
            m.contains(&format!("\n.meas tran st0_max MAX {v}\n")),
            "{m}"
        );
        assert!(m.ends_with(&format!("\n.meas tran st0_min MIN {v}")), "{m}");
    }

    /// Static as the session's `measure::stays_at` at 50 %: a node resting
    /// high must stay strictly above half the supply, one resting low at or
    /// below it.
    #[test]
    fn static_stage_never_crosses_half_the_supply() {
        let vdd = 1.8;
        let half = 0.9;
        let up = half + 1e-9;
        // Resting high: the smallest value decides.
        assert!(stays_static(true, 1.79, 1.81, vdd));
        assert!(stays_static(true, up, 1.8, vdd));
        assert!(!stays_static(true, half, 1.8, vdd));
        assert!(!stays_static(true, 0.0, 1.8, vdd));
        // Resting low: the largest value decides.
        assert!(stays_static(false, -0.02, 0.01, vdd));
        assert!(stays_static(false, 0.0, half, vdd));
        assert!(!stays_static(false, 0.0, up, vdd));
        assert!(!stays_static(false, 0.0, 1.8, vdd));
        // The same as `measure::stays_at` on the two-point waveforms.
        for (start_high, lo, hi) in [
            (true, up, 1.8),
            (true, half, 1.8),
            (false, 0.0, half),
            (false, 0.0, up),
        ] {
            let rail = if start_high { vdd } else { 0.0 };
            assert_eq!(
                stays_static(start_high, lo, hi, vdd),
                crate::measure::stays_at(&[0.0, 1.0], &[lo, hi], rail, half),
                "{start_high} {lo} {hi}"
            );
        }
    }

    fn fa_2_arc(output: &str, states: &str) -> Arc {
        cells::arcs(cells::spec("fa_2").unwrap())
            .unwrap()
            .into_iter()
            .find(|a| a.input == "A" && a.output == output && a.states() == states)
            .unwrap()
    }

    fn levels() -> Levels {
        Levels {
            input_rise: 0.5,
            input_fall: 0.5,
            output_rise: 0.5,
            output_fall: 0.5,
            slew_lower_rise: 0.2,
            slew_upper_rise: 0.8,
            slew_lower_fall: 0.2,
            slew_upper_fall: 0.8,
            slew_derate: 1.0,
        }
    }

    /// fa_2's arcs to SUM load COUT on its own net and the other way round;
    /// inv_1 has no other output; an other output left out, not a port, the
    /// arc's own, or with a bad load is an error.
    #[test]
    fn other_outputs_are_loaded_on_their_own_nets() {
        let ports: Vec<String> = ["A", "B", "CIN", "VGND", "VNB", "VPB", "VPWR", "COUT", "SUM"]
            .map(String::from)
            .to_vec();
        let off = Offset::fresh();
        let to_sum = fa_2_arc("SUM", "B=0,CIN=0");
        let d = ArcDeck {
            cell: "sky130_fd_sc_hd__fa_2",
            corner: "tt_025C_1v80",
            vdd: 1.8,
            temp_c: 25.0,
            levels: levels(),
            includes: vec![PathBuf::from("m/models_fet.spice")],
            ports: &ports,
            arc: &to_sum,
            out_rises: true,
            slew_s: 1e-10,
            load_f: 1e-14,
            offset: &off,
        };
        let cout = [("COUT".to_string(), 5e-16)];
        let t = arc_deck_loaded(&d, &cout).unwrap();
        assert!(
            t.contains("\nCload SUM 0 1e-14\nCother_cout COUT 0 5e-16\nXdut "),
            "{t}"
        );
        assert!(
            t.contains("\nXdut A B CIN VGND VGND VPWR VPWR COUT SUM sky130_fd_sc_hd__fa_2\n"),
            "{t}"
        );
        assert!(t.contains("Vside_b B 0 0e0\nVside_cin CIN 0 0e0\n"), "{t}");
        assert!(!t.contains("no other outputs") && !t.contains("{{"), "{t}");
        let to_cout = fa_2_arc("COUT", "B=0,CIN=1");
        let sum = [("SUM".to_string(), 5e-16)];
        let t = arc_deck_loaded(
            &ArcDeck {
                arc: &to_cout,
                ..d.clone()
            },
            &sum,
        )
        .unwrap();
        assert!(
            t.contains("\nCload COUT 0 1e-14\nCother_sum SUM 0 5e-16\n"),
            "{t}"
        );
        // Without the other output's load, SUM is a port the deck cannot place.
        let e = arc_deck(&d).unwrap_err().to_string();
        assert!(e.contains("COUT") && e.contains("A->SUM"), "{e}");
        // Not a port, the arc's own output, a bad load.
        for (bad, what) in [
            (
                vec![("COUT".to_string(), 5e-16), ("Z".to_string(), 5e-16)],
                "pin Z",
            ),
            (
                vec![("COUT".to_string(), 5e-16), ("SUM".to_string(), 5e-16)],
                "arc's own output",
            ),
            (vec![("COUT".to_string(), -1e-15)], "not finite"),
            (vec![("COUT".to_string(), f64::NAN)], "not finite"),
        ] {
            let e = arc_deck_loaded(&d, &bad).unwrap_err().to_string();
            assert!(e.contains(what) && e.contains("A->SUM (B=0,CIN=0)"), "{e}");
        }
        // One output: a comment line and no capacitor.
        let inv = cells::arcs(cells::spec("inv_1").unwrap())
            .unwrap()
            .remove(0);
        let inv_ports: Vec<String> = ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
            .map(String::from)
            .to_vec();
        let t = arc_deck(&ArcDeck {
            cell: "sky130_fd_sc_hd__inv_1",
            ports: &inv_ports,
            arc: &inv,
            out_rises: false,
            ..d.clone()
        })
        .unwrap();
        assert!(
            t.contains("\nCload Y 0 1e-14\n* no other outputs\nXdut "),
            "{t}"
        );
        assert!(!t.contains("Cother"), "{t}");
        assert_eq!(other_load_lines(&[]), "* no other outputs");
        assert_eq!(
            other_load_lines(&[("COUT".into(), 5e-16), ("SUM".into(), 1e-15)]),
            "Cother_cout COUT 0 5e-16\nCother_sum SUM 0 1e-15"
        );
    }

    /// The other outputs' load is the session's: the smallest load of the
    /// cell's kit grid (0.5 fF for sky130_fd_sc_hd's fa_2), on every output
    /// but the arc's; none for a cell with one output.
    #[test]
    fn other_loads_are_the_sessions() {
        let kit = Kit::from_env("sky130A", "sky130_fd_sc_hd").unwrap();
        let corner = Corner::from_kit(&kit, "tt_025C_1v80").unwrap();
        let setup = crate::flow::CellSetup::new(&kit, &corner, "fa_2").unwrap();
        let c = crate::flow::unit::other_output_load(&setup);
        assert_eq!(c, setup.grid.loads[0]);
        assert!((c - 0.5e-15).abs() < 1e-21, "{c}");
        for a in &setup.arcs {
            let o = other_loads("t", &kit, &corner, "fa_2", a).unwrap();
            let want = if a.output == "SUM" { "COUT" } else { "SUM" };
            assert_eq!(o, vec![(want.to_string(), c)], "{}", a.label());
        }
        let inv = cells::arcs(cells::spec("inv_1").unwrap())
            .unwrap()
            .remove(0);
        assert!(
            other_loads("t", &kit, &corner, "inv_1", &inv)
                .unwrap()
                .is_empty()
        );
        let e = other_loads("ctx", &kit, &corner, "xor9_1", &inv)
            .unwrap_err()
            .to_string();
        assert!(e.starts_with("ctx: ") && e.contains("xor9_1"), "{e}");
    }

    /// A planted inv_1 netlist with extra nodes, run in `ngspice -b`: a node
    /// tied to VPWR is a static stage (no slews, not switching) beside the
    /// switching output; a node that crosses 50 % but is not at the other
    /// rail when the input falls, and one that switches once and never comes
    /// back, are errors naming the node.
    #[test]
    fn static_and_half_switching_stage_nodes() {
        let kit = Kit::from_env("sky130A", "sky130_fd_sc_hd").unwrap();
        let corner = Corner::from_kit(&kit, "tt_025C_1v80").unwrap();
        let dir = std::env::temp_dir().join(format!(
            "riage_direct_unit_{}_{:?}",
            std::process::id(),
            std::time::SystemTime::now()
                .duration_since(std::time::UNIX_EPOCH)
                .unwrap()
        ));
        std::fs::create_dir_all(&dir).unwrap();
        let netlist = dir.join("sky130_fd_sc_hd__inv_1.spice");
        // s: tied high. h: A through 2 kohm into 1 pF (2 ns, about 70 %
        // when the input falls). l: pulled to VPWR by a switch while A is
        // high, then held by 10 fF against 1 Gohm (10 us).
        std::fs::write(
            &netlist,
            ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
             X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
             X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
             Rs s VPWR 1k
             Rh A h 2k
Ch h VGND 1p
             Sl l VPWR A VGND riage_sw
Rl l VGND 1e9
Cl l VGND 10f
             .model riage_sw sw vt=0.9 vh=0.1 ron=100 roff=1e12
             .ends
",
        )
        .unwrap();
        let arc = cells::arcs(cells::spec("inv_1").unwrap())
            .unwrap()
            .remove(0);
        let a = DirectArc::new(&kit, &corner, "inv_1", &netlist, &arc).unwrap();
        assert!(a.other_loads.is_empty());
        let stage = |node: &str, port: bool, devs: &[(&str, bool)]| CellStage {
            output: node.to_string(),
            output_is_port: port,
            devices: devs
                .iter()
                .map(|(n, pmos)| crate::extract::stages::StageDevice {
                    name: n.to_string(),
                    model: if *pmos { "pfet" } else { "nfet" }.to_string(),
                    pmos: *pmos,
                })
                .collect(),
            inputs: vec![],
            internal: vec![],
        };
        let inv = stage("Y", true, &[("X0", false), ("X1", true)]);
        let (p, sl) = stage_point(
            &a,
            &[stage("s", false, &[("Xs", true)]), inv.clone()],
            1e-10,
            1e-14,
            &dir,
        )
        .unwrap();
        assert!(!sl[0].switching, "{sl:?}");
        assert_eq!((sl[0].rise_s, sl[0].fall_s), (0.0, 0.0));
        assert!(sl[1].switching, "{sl:?}");
        // The output stage's slews are the output transitions.
        assert_eq!(sl[1].rise_s, p.rise_transition);
        assert_eq!(sl[1].fall_s, p.fall_transition);
        // The static stage's devices get BTI, no HCI.
        let shifts = ageing::device_shifts(
            Some(&ageing::example_bti()),
            Some(&ageing::example_hci()),
            3.15e8,
            &[StageSlews {
                devices: vec![("Xs".into(), true), ("Xn".into(), false)],
                ..sl[0].clone()
            }],
        )
        .unwrap();
        assert!(
            shifts[0].bti_v > 0.0 && shifts[0].hci_v == 0.0,
            "{shifts:?}"
        );
        assert!(shifts[1].dvth() == 0.0, "{shifts:?}");
        for (node, what) in [("h", "did not settle"), ("l", "fall transition")] {
            let e = stage_point(
                &a,
                &[stage(node, false, &[]), inv.clone()],
                1e-10,
                1e-14,
                &dir,
            )
            .unwrap_err()
            .to_string();
            eprintln!("stage node {node}: {e}");
            assert!(
                e.contains(&format!("xdut.{node}"))
                    && e.contains(what)
                    && e.contains("sky130_fd_sc_hd__inv_1, arc A->Y"),
                "{e}"
            );
        }
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn measurement_failures_are_recognised() {
        assert!(is_failure(
            "Error: measure  nope  trig(TARG) : out of interval"
        ));
        assert!(is_failure(" .meas tran nope ... failed!"));
        assert!(!is_failure(
            "d_in_rise           =  8.298623e-11 targ=  1.8e-10"
        ));
        assert_eq!(
            failed_meas("Error: measure  v_out_2  find(AT) : out of interval").as_deref(),
            Some("v_out_2")
        );
        assert!(is_meas_echo(
            " .meas tran v_out_2 find v(y) at=5.17e-9 failed!"
        ));
        // The echo of a `.control` section's `meas` command.
        assert_eq!(
            meas_echo_name(" meas tran d_dis trig v(te_b) val=9e-1 rise=1 failed!").as_deref(),
            Some("d_dis")
        );
        assert!(!is_meas_echo("measure the output"));
        assert!(!is_meas_echo(
            " meas tran d_dis trig v(te_b) val=9e-1 rise=1"
        ));
        assert!(failed_meas("Error: unknown subckt: xdut.x0").is_none());
        let q = quote("a\nTotal DRAM available = 1 MB.\nb\n", "e1\n");
        assert!(
            q.contains("e1") && q.contains('b') && !q.contains("DRAM"),
            "{q}"
        );
    }
}
