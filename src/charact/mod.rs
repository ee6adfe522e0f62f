//! Characterisation: drives one loaded ngspice session over a cell's arcs,
//! the slew/load grid and a list of threshold offsets.
//!
//! The deck is loaded once per cell; every point is set with `alter` (input
//! pulse, side inputs, load, each transistor's `delvto`) and run with `tran`.
//! Units inside this module are SI (s, F, V); tables come out in seconds.

use crate::ageing::{self, AgeingError, DeviceShift, HciLaw, Offset, PowerLaw, StageSlews};
use crate::cells::{Arc, ArcKind, Sense};
use crate::deck::{load_name, source_name};
use crate::extract::stages::Stage;
use crate::liberty::fmt_num as num;
use crate::measure::{self, Edge, MeasureError};
use crate::sim::{Session, SimError};

/// Where a characterisation point failed: cell, arc, pin states, slew,
/// load and offset.
#[derive(Debug, Clone, PartialEq)]
pub struct Where {
    pub cell: String,
    pub arc: String,
    pub states: String,
    /// Input slew (ps).
    pub slew_ps: f64,
    /// Output load (fF).
    pub load_ff: f64,
    pub offset: String,
    /// Threshold shift (mV); with per-device shifts the largest.
    pub dvth_mv: f64,
}

impl std::fmt::Display for Where {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        write!(
            f,
            "cell {}, arc {} ({}), slew {:.3} ps, load {:.4} fF, offset {} (dVth {:.2} mV)",
            self.cell, self.arc, self.states, self.slew_ps, self.load_ff, self.offset, self.dvth_mv
        )
    }
}

/// Errors of characterisation. Every message names the cell, arc, pin
/// states, slew, load and offset.
#[derive(Debug, thiserror::Error)]
pub enum CharError {
    #[error("{at}: simulation failed: {source}")]
    Sim {
        at: Box<Where>,
        source: Box<SimError>,
    },
    #[error("{at}: measurement failed: {source}")]
    Measure {
        at: Box<Where>,
        source: Box<MeasureError>,
    },
    #[error("cell {cell}, offset {offset}: setting {device} delvto failed: {source}")]
    Offset {
        cell: String,
        offset: String,
        device: String,
        source: Box<SimError>,
    },
    #[error("cell {cell}: {what}")]
    Setup { cell: String, what: String },
    /// A per-device shift list that does not give every transistor of the
    /// cell exactly one shift.
    #[error("cell {cell}, device {device}: {what}")]
    Shift {
        cell: String,
        device: String,
        what: String,
    },
    /// A drive-case point on a bench without stages.
    #[error(
        "{at}: no stages set (Bench::set_stages): the HCI weights need each stage's output slews"
    )]
    NoStages { at: Box<Where> },
    /// The per-device shifts of a drive-case point could not be computed.
    #[error("{at}: per-device threshold shifts: {source}")]
    Ageing {
        at: Box<Where>,
        source: Box<AgeingError>,
    },
    /// A stage's output node did not make a full rail-to-rail transition
    /// on an input edge.
    #[error("{at}: stage output node {node} makes no full transition: {source}")]
    Stage {
        at: Box<Where>,
        node: String,
        source: Box<MeasureError>,
    },
    /// A stage's output node switched the other way at one load of a row
    /// than at the row's first load.
    #[error(
        "{at}: stage output node {node}: it {now}s on the input's rising edge here but \
         {first}s at the row's first load"
    )]
    StageEdge {
        at: Box<Where>,
        node: String,
        first: &'static str,
        now: &'static str,
    },
}

mod tristate;

/// Measurement thresholds (fractions of the supply) and slew derate: the one
/// `Thresholds` struct read from the kit's Liberty header, which also writes
/// our header.
pub use crate::liberty::Thresholds as Levels;

/// Full 0-100 % ramp time (s) of a library slew `slew_s` (s) for a rising or
/// falling edge: `slew * derate / (upper - lower)`.
pub fn ramp(levels: &Levels, slew_s: f64, rise: bool) -> f64 {
    let (lo, hi) = levels.slew(rise);
    measure::ramp_time(slew_s, lo, hi, levels.slew_derate)
}

/// One transistor of the extracted cell as the session names it.
#[derive(Debug, Clone, PartialEq)]
pub struct Fet {
    /// Instance name in the extracted netlist, e.g. `X1`.
    pub instance: String,
    /// ngspice device path, e.g. `m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt`.
    pub path: String,
    pub pmos: bool,
    /// `delvto` (V) read from the loaded session before any change.
    pub base_delvto: f64,
}

impl Fet {
    /// The device path of instance `inst` (e.g. `X1`) of subckt model `model`
    /// inside `Xdut`.
    pub fn path_of(inst: &str, model: &str) -> String {
        format!(
            "m.xdut.{}.m{}",
            inst.to_ascii_lowercase(),
            model.to_ascii_lowercase()
        )
    }
}

/// Slew/load grid in SI units.
#[derive(Debug, Clone, PartialEq)]
pub struct Grid {
    /// Input slews (s), Liberty `input_net_transition`.
    pub slews: Vec<f64>,
    /// Output loads (F), Liberty `total_output_net_capacitance`.
    pub loads: Vec<f64>,
}

/// The ngspice vector of a cell net `node` in the deck: a port of the cell
/// is the deck's net of the same name (the deck wires every logic pin to a
/// net of its own name); a net inside the cell is `xdut.<node>`, the
/// instance path ngspice gives it, lower case. `#` is kept as it is:
/// `xdut.a_27_47#` is a valid vector name.
pub fn node_vector(node: &str, is_port: bool) -> String {
    let n = node.to_ascii_lowercase();
    if is_port { n } else { format!("xdut.{n}") }
}

/// A stage output node the session probes.
#[derive(Debug, Clone, PartialEq)]
pub struct Probe {
    /// Node name in the netlist (`a_27_47#`, `X`).
    pub node: String,
    /// Its vector in the session ([`node_vector`]).
    pub vector: String,
}

/// The transitions of one stage's output node at one point.
#[derive(Debug, Clone, PartialEq)]
pub struct StageSlew {
    /// Node name in the netlist.
    pub node: String,
    /// How the node moves while the arc's input rises (it moves the other
    /// way while the input falls); `None`: it does not move (a static
    /// stage in the arc's state).
    pub edge_on_input_rise: Option<Edge>,
    /// Slew (s) of the node's rising transition: the library thresholds'
    /// rise levels (20-80 % here), divided by the slew derate, like the
    /// output transitions; 0 for a static stage.
    pub rise: f64,
    /// Slew (s) of the node's falling transition, likewise.
    pub fall: f64,
}

/// One measured point (all in seconds).
///
/// For a three-state arc the two "edges" are its two Liberty cases rather
/// than the input's two edges: `delay_in_rise` and `trans_in_rise` hold
/// `cell_rise` and `rise_transition` (enable: Z to 1; disable: 0 to Z),
/// `delay_in_fall` and `trans_in_fall` hold `cell_fall` and
/// `fall_transition` (enable: Z to 0; disable: 1 to Z); a disable arc's
/// transitions are 0 (the output does not transition: Liberty writes them
/// as scalar 0). The charges and source slews are the input's own edges.
#[derive(Debug, Clone, PartialEq)]
pub struct Point {
    /// Delay for the input rising edge, and the output transition it causes.
    pub delay_in_rise: f64,
    pub trans_in_rise: f64,
    /// Delay and output transition for the input falling edge.
    pub delay_in_fall: f64,
    pub trans_in_fall: f64,
    /// Charge (C) drawn from the input source on its rising and falling edge.
    pub q_in_rise: f64,
    pub q_in_fall: f64,
    /// Measured threshold slew (s) of the input source (rise, fall).
    pub slew_in_rise: f64,
    pub slew_in_fall: f64,
    /// Each probed stage output node's transitions, stages in order from
    /// inputs to output (empty if the bench probes no stage).
    pub stages: Vec<StageSlew>,
}

impl Point {
    /// The point in Liberty's terms for `arc`: [`Point::by_output_edge`] of
    /// a combinational arc's sense; a three-state arc's point already holds
    /// them in that order (see [`Bench::enable_point`]).
    pub fn liberty(&self, arc: &Arc) -> [f64; 4] {
        if arc.is_three_state() {
            [
                self.delay_in_rise,
                self.delay_in_fall,
                self.trans_in_rise,
                self.trans_in_fall,
            ]
        } else {
            self.by_output_edge(arc.sense)
        }
    }

    /// The point in Liberty's terms for an arc of `sense`: `cell_rise`,
    /// `cell_fall`, `rise_transition`, `fall_transition` (s), in the order
    /// of [`crate::check::TABLES`]. A positive_unate arc's output rises
    /// with its input; any other's falls.
    pub fn by_output_edge(&self, sense: Sense) -> [f64; 4] {
        if sense == Sense::PositiveUnate {
            [
                self.delay_in_rise,
                self.delay_in_fall,
                self.trans_in_rise,
                self.trans_in_fall,
            ]
        } else {
            [
                self.delay_in_fall,
                self.delay_in_rise,
                self.trans_in_fall,
                self.trans_in_rise,
            ]
        }
    }
}

/// One stage's output slews over an arc's grid, `[slew][load]`, seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct StageTables {
    /// Node name in the netlist.
    pub node: String,
    /// How the node moves while the arc's input rises; `None`: static.
    pub edge_on_input_rise: Option<Edge>,
    /// Slew of the node's rising transition (s).
    pub rise: Vec<Vec<f64>>,
    /// Slew of the node's falling transition (s).
    pub fall: Vec<Vec<f64>>,
}

/// Tables of one arc, `[slew][load]`, seconds.
#[derive(Debug, Clone, PartialEq)]
pub struct ArcTables {
    pub arc: Arc,
    pub cell_rise: Vec<Vec<f64>>,
    pub cell_fall: Vec<Vec<f64>>,
    pub rise_transition: Vec<Vec<f64>>,
    pub fall_transition: Vec<Vec<f64>>,
    /// Each stage's output slews at every grid point, stages from inputs to
    /// output; empty when the rows carry none (unit files written before
    /// riage measured stages).
    pub stage_slews: Vec<StageTables>,
}

impl ArcTables {
    /// Tables of `arc` with no rows yet (rows are pushed in slew order).
    pub fn empty(arc: &Arc) -> ArcTables {
        ArcTables {
            arc: arc.clone(),
            cell_rise: Vec::new(),
            cell_fall: Vec::new(),
            rise_transition: Vec::new(),
            fall_transition: Vec::new(),
            stage_slews: Vec::new(),
        }
    }

    /// Appends the next row (the next input slew). Stage slews are kept
    /// while every row carries the same stages (nodes and edges); a row
    /// without them, read from a unit file written before riage measured
    /// stages, leaves the arc with none, never with a partial table.
    pub fn push_row(&mut self, r: Row) {
        let first = self.cell_rise.is_empty();
        self.cell_rise.push(r.cell_rise);
        self.cell_fall.push(r.cell_fall);
        self.rise_transition.push(r.rise_transition);
        self.fall_transition.push(r.fall_transition);
        if first {
            self.stage_slews = r
                .stage_slews
                .into_iter()
                .map(|s| StageTables {
                    node: s.node,
                    edge_on_input_rise: s.edge_on_input_rise,
                    rise: vec![s.rise],
                    fall: vec![s.fall],
                })
                .collect();
            return;
        }
        let same = self.stage_slews.len() == r.stage_slews.len()
            && self
                .stage_slews
                .iter()
                .zip(&r.stage_slews)
                .all(|(t, s)| t.node == s.node && t.edge_on_input_rise == s.edge_on_input_rise);
        if !same {
            self.stage_slews.clear();
            return;
        }
        for (t, s) in self.stage_slews.iter_mut().zip(r.stage_slews) {
            t.rise.push(s.rise);
            t.fall.push(s.fall);
        }
    }
}

/// One stage's output slews over a row: every load of the grid (s).
#[derive(Debug, Clone, PartialEq)]
pub struct StageRow {
    /// Node name in the netlist.
    pub node: String,
    /// How the node moves while the arc's input rises; `None`: static.
    pub edge_on_input_rise: Option<Edge>,
    /// Slew of the node's rising transition at each load (s).
    pub rise: Vec<f64>,
    /// Slew of the node's falling transition at each load (s).
    pub fall: Vec<f64>,
}

/// One row of an arc's tables: one input slew, every load of the grid, in
/// grid order (s).
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Row {
    pub cell_rise: Vec<f64>,
    pub cell_fall: Vec<f64>,
    pub rise_transition: Vec<f64>,
    pub fall_transition: Vec<f64>,
    /// Each probed stage's output slews at every load, stages from inputs
    /// to output.
    pub stage_slews: Vec<StageRow>,
}

/// Input pin capacitance (F).
#[derive(Debug, Clone, PartialEq)]
pub struct PinCap {
    pub pin: String,
    pub rise: f64,
    pub fall: f64,
}

/// Everything measured for one cell at one offset.
#[derive(Debug, Clone, PartialEq)]
pub struct CellResult {
    pub cell: String,
    pub offset: Offset,
    pub arcs: Vec<ArcTables>,
    pub caps: Vec<PinCap>,
}

/// A cell loaded in a session, ready to be characterised.
pub struct Bench<'s> {
    pub session: &'s mut Session,
    pub cell: String,
    /// Logic inputs of the cell (each with a pulse source in the deck).
    pub inputs: Vec<String>,
    pub levels: Levels,
    /// Supply (V).
    pub vdd: f64,
    pub fets: Vec<Fet>,
    /// Current offset label and shift, for error messages.
    offset: Offset,
    /// Output resistance (ohm) seen at the previous point; sizes the pulse.
    r_seen: f64,
    /// Stage output nodes measured at every point ([`Bench::set_stages`]).
    probes: Vec<Probe>,
    /// The stages themselves (with their devices), in the order of `probes`.
    stages: Vec<Stage>,
    /// Output resistance (ohm) each drive-case point's pulse starts from,
    /// per output pin ([`Bench::set_drive_r_guess`]); others start from
    /// 10 kohm.
    drive_r_guess: Vec<(String, f64)>,
    /// Every output of the cell and the load (F) an output gets while an
    /// arc to another output is measured ([`Bench::set_outputs`]).
    outputs: Vec<String>,
    other_load: f64,
    /// The three-state outputs, each with a hold fixture in the deck
    /// ([`Bench::set_three_state`]).
    three_state: Vec<String>,
}

/// A drive-case point ([`Bench::drive_point`]): the fresh point whose stage
/// slews gave the shifts, the shifts, and the point simulated with them.
#[derive(Debug, Clone, PartialEq)]
pub struct DrivePoint {
    /// The point with every device at its base `delvto` (s).
    pub fresh: Point,
    /// Each stage's output slews taken from `fresh` (s), with its devices.
    pub stage_slews: Vec<StageSlews>,
    /// Each device's threshold shift (V), in the order of the stages and
    /// their devices.
    pub shifts: Vec<DeviceShift>,
    /// The point simulated with `shifts` applied (s).
    pub aged: Point,
}

/// What a drive-case point was stressed with: the largest shift (V) of each
/// device type and each stage's output slews (s) that weighted HCI.
#[derive(Debug, Clone, PartialEq)]
pub struct DriveSummary {
    /// Largest PMOS shift, BTI plus HCI (V).
    pub max_pmos_v: f64,
    /// Largest NMOS shift, HCI (V).
    pub max_nmos_v: f64,
    /// Each stage's node and its rising and falling output slews (s).
    pub stage_slews: Vec<(String, f64, f64)>,
}

impl DriveSummary {
    /// The summary of `shifts` computed from `stage_slews`.
    pub fn of(stage_slews: &[StageSlews], shifts: &[DeviceShift]) -> DriveSummary {
        let max = |pmos: bool| {
            shifts
                .iter()
                .filter(|d| d.pmos == pmos)
                .map(DeviceShift::dvth)
                .fold(0.0, f64::max)
        };
        DriveSummary {
            max_pmos_v: max(true),
            max_nmos_v: max(false),
            stage_slews: stage_slews
                .iter()
                .map(|s| (s.node.clone(), s.rise_s, s.fall_s))
                .collect(),
        }
    }
}

/// How many times the pulse width may be doubled for a slow output.
const MAX_WIDEN: usize = 5;
/// Initial guess of a cell's output resistance (ohm) for the pulse width;
/// later points use the resistance seen at the previous point.
const R_GUESS: f64 = 10e3;
/// 20-80 % of an RC step is ln(4) RC.
const LN4: f64 = 1.386_294_361_119_890_6;

impl<'s> Bench<'s> {
    /// Reads each transistor's base `delvto` from the loaded session.
    /// `devices` are (instance, model, pmos) of the extracted netlist.
    pub fn new(
        session: &'s mut Session,
        cell: &str,
        inputs: &[String],
        levels: Levels,
        vdd: f64,
        devices: &[(String, String, bool)],
    ) -> Result<Bench<'s>, CharError> {
        let mut fets = Vec::new();
        for (inst, model, pmos) in devices {
            let path = Fet::path_of(inst, model);
            let base =
                session
                    .param(&format!("@{path}[delvto]"))
                    .map_err(|e| CharError::Offset {
                        cell: cell.to_string(),
                        offset: "read".into(),
                        device: path.clone(),
                        source: Box::new(e),
                    })?;
            fets.push(Fet {
                instance: inst.clone(),
                path,
                pmos: *pmos,
                base_delvto: base,
            });
        }
        if !fets.iter().any(|f| f.pmos) {
            return Err(CharError::Setup {
                cell: cell.to_string(),
                what: "no PMOS device found: BTI has nothing to act on".into(),
            });
        }
        Ok(Bench {
            session,
            cell: cell.to_string(),
            inputs: inputs.to_vec(),
            levels,
            vdd,
            fets,
            offset: Offset::fresh(),
            r_seen: R_GUESS,
            probes: Vec::new(),
            stages: Vec::new(),
            drive_r_guess: Vec::new(),
            outputs: Vec::new(),
            other_load: 0.0,
            three_state: Vec::new(),
        })
    }

    /// Measures the output node of each of `stages` (from
    /// [`crate::extract::stages::find_stages`], inputs to output) at every
    /// later point. A point then fails, naming the node, unless each of
    /// them makes a full transition on each input edge: it rests at a rail
    /// (within [`crate::spec::settle_tol_v`]) when the input starts to
    /// rise, rests at the other rail when the input starts to fall (the
    /// pulse is widened for it as for the output), and crosses both slew
    /// thresholds back after the input falls.
    pub fn set_stages(&mut self, stages: &[Stage]) {
        self.probes = stages
            .iter()
            .map(|s| Probe {
                node: s.output.clone(),
                vector: node_vector(&s.output, s.output_is_port),
            })
            .collect();
        self.stages = stages.to_vec();
    }

    /// The output resistance (ohm) the pulse of every drive-case point
    /// ([`Bench::stress_shifts`], [`Bench::shifted_point`]) starts from
    /// (default 10 kohm, the guess of a row's first point). Each such point
    /// starts from this same value whatever ran before, so its value depends
    /// only on the point, the shifts and this guess. A guess near the
    /// cell's own resistance keeps the pulse short: buf_8 at 1 pF with
    /// 10 kohm simulates a pulse ten times longer than it needs.
    pub fn set_drive_r_guess(&mut self, output: &str, r_ohm: f64) {
        if r_ohm.is_finite() && r_ohm > 0.0 {
            self.drive_r_guess.retain(|(o, _)| o != output);
            self.drive_r_guess.push((output.to_string(), r_ohm));
        }
    }

    /// The cell's outputs, and the load (F) every output other than the
    /// arc's own carries at each point (riage uses the smallest load of
    /// the cell's grid: the kit's index says nothing of it). A cell with
    /// one output needs no call.
    pub fn set_outputs(&mut self, outputs: &[String], other_load_f: f64) {
        self.outputs = outputs.to_vec();
        self.other_load = other_load_f;
    }

    fn drive_r(&self, output: &str) -> f64 {
        self.drive_r_guess
            .iter()
            .find(|(o, _)| o == output)
            .map_or(R_GUESS, |(_, r)| *r)
    }

    /// The stages this bench probes, with their devices.
    pub fn stages(&self) -> &[Stage] {
        &self.stages
    }

    /// The stage output nodes this bench probes.
    pub fn probes(&self) -> &[Probe] {
        &self.probes
    }

    /// Applies a threshold offset: every targeted device's `delvto` is set
    /// from its base value (alter replaces, it does not add).
    pub fn apply(&mut self, offset: &Offset) -> Result<(), CharError> {
        for f in &self.fets {
            let v = offset.delvto(f.base_delvto, f.pmos);
            let target = format!("@{}[delvto]", f.path);
            self.session
                .alter(&target, v)
                .map_err(|e| CharError::Offset {
                    cell: self.cell.clone(),
                    offset: offset.label.clone(),
                    device: f.path.clone(),
                    source: Box::new(e),
                })?;
        }
        self.offset = offset.clone();
        Ok(())
    }

    /// Applies one threshold shift per device: every transistor's `delvto`
    /// is set from its base value by [`DeviceShift::delvto`] (PMOS more
    /// negative, NMOS more positive). Shifts are matched to the bench's
    /// transistors by instance name (as SPICE, without regard to case);
    /// every transistor must get exactly one shift and every shift must name
    /// a transistor of the right type, else an error naming the cell and the
    /// device. Nothing is changed in the session when the list is wrong.
    /// Error messages of later points show the offset as `per-device` with
    /// the largest shift.
    pub fn apply_shifts(&mut self, shifts: &[DeviceShift]) -> Result<(), CharError> {
        self.apply_shifts_as("per-device", shifts)
    }

    /// [`Bench::apply_shifts`] with the offset label that error messages of
    /// later points show.
    fn apply_shifts_as(&mut self, label: &str, shifts: &[DeviceShift]) -> Result<(), CharError> {
        let values = shifted_delvtos(&self.cell, &self.fets, shifts)?;
        for (f, v) in self.fets.iter().zip(values) {
            let target = format!("@{}[delvto]", f.path);
            self.session
                .alter(&target, v)
                .map_err(|e| CharError::Offset {
                    cell: self.cell.clone(),
                    offset: label.to_string(),
                    device: f.path.clone(),
                    source: Box::new(e),
                })?;
        }
        self.offset = Offset {
            label: label.to_string(),
            stress_s: None,
            dvth: shifts.iter().map(DeviceShift::dvth).fold(0.0, f64::max),
            drive: None,
        };
        Ok(())
    }

    /// The per-device shifts after `t_s` seconds of stress at one operating
    /// point: the fresh cell (every device at its base `delvto`) is
    /// simulated at `arc` (a disable arc: at its enable arc,
    /// [`Arc::stress_arc`]), input slew `slew` (s) and load `load` (F); each
    /// stage's output slews there weight its devices' HCI shifts
    /// ([`ageing::device_shifts`] with `bti` and `hci`). Returns the fresh
    /// point (of the stress arc), the stage slews and the shifts; the bench
    /// is left fresh.
    /// Needs the stages ([`Bench::set_stages`]).
    #[allow(clippy::type_complexity)]
    pub fn stress_shifts(
        &mut self,
        arc: &Arc,
        slew: f64,
        load: f64,
        bti: Option<&PowerLaw>,
        hci: Option<&HciLaw>,
        t_s: f64,
    ) -> Result<(Point, Vec<StageSlews>, Vec<DeviceShift>), CharError> {
        self.apply(&Offset::fresh())?;
        if self.stages.is_empty() {
            return Err(CharError::NoStages {
                at: self.at(arc, slew, load),
            });
        }
        self.r_seen = self.drive_r(&arc.output);
        // A disable arc's point holds its output: the stress is the
        // switching of its enable arc at the same point.
        let fresh = self.point(&arc.stress_arc(), slew, load)?;
        let stage_slews =
            stage_slews_of(&self.stages, &fresh).map_err(|what| CharError::Ageing {
                at: self.at(arc, slew, load),
                source: Box::new(AgeingError::BadStage {
                    stage: what.0,
                    what: what.1,
                }),
            })?;
        let shifts =
            ageing::device_shifts(bti, hci, t_s, &stage_slews).map_err(|e| CharError::Ageing {
                at: self.at(arc, slew, load),
                source: Box::new(e),
            })?;
        Ok((fresh, stage_slews, shifts))
    }

    /// Simulates one point with per-device `shifts` applied
    /// ([`Bench::apply_shifts`]); `label` names the condition in error
    /// messages (e.g. `t3.15e8s-drive`). The pulse starts from the same
    /// guess whatever ran before, so the value depends only on the point and
    /// the shifts.
    pub fn shifted_point(
        &mut self,
        arc: &Arc,
        slew: f64,
        load: f64,
        label: &str,
        shifts: &[DeviceShift],
    ) -> Result<Point, CharError> {
        self.apply_shifts_as(label, shifts)?;
        self.r_seen = self.drive_r(&arc.output);
        self.point(arc, slew, load)
    }

    /// The drive-case point: the aged value at (`slew` s, `load` F) is the
    /// point of a cell stressed for `t_s` seconds switching at that same
    /// slew and load. The fresh cell is simulated there; its stage slews
    /// give each device's shift (BTI law `bti` on PMOS, HCI law `hci` on the
    /// devices that conduct during their stage's output transition, either
    /// may be absent); the point is simulated again with those shifts. With
    /// `hci` absent the shifts are the BTI law's alone, the same bit for bit
    /// as with it (and as the uniform [`Offset::bti`]). The bench is left
    /// with the shifts applied. Errors name cell, arc, pin states, slew,
    /// load and offset (`fresh`, then `<t>-drive` or `<t>-bti`).
    pub fn drive_point(
        &mut self,
        arc: &Arc,
        slew: f64,
        load: f64,
        bti: Option<&PowerLaw>,
        hci: Option<&HciLaw>,
        t_s: f64,
    ) -> Result<DrivePoint, CharError> {
        let (fresh, stage_slews, shifts) = self.stress_shifts(arc, slew, load, bti, hci, t_s)?;
        let label = drive_label(t_s, hci.is_some());
        let aged = self.shifted_point(arc, slew, load, &label, &shifts)?;
        Ok(DrivePoint {
            fresh,
            stage_slews,
            shifts,
            aged,
        })
    }

    /// The fixed-stress variant: shifts computed once from the fresh stage
    /// slews at (`stress_slew` s, `stress_load` F) ([`Bench::stress_shifts`])
    /// and applied at every point of `points` (slew s, load F), in order.
    #[allow(clippy::too_many_arguments)]
    pub fn fixed_stress_points(
        &mut self,
        arc: &Arc,
        stress_slew: f64,
        stress_load: f64,
        points: &[(f64, f64)],
        bti: Option<&PowerLaw>,
        hci: Option<&HciLaw>,
        t_s: f64,
    ) -> Result<(Vec<DeviceShift>, Vec<Point>), CharError> {
        let (_, _, shifts) = self.stress_shifts(arc, stress_slew, stress_load, bti, hci, t_s)?;
        let label = format!("{}-fixed", drive_label(t_s, hci.is_some()));
        let mut out = Vec::with_capacity(points.len());
        for &(slew, load) in points {
            out.push(self.shifted_point(arc, slew, load, &label, &shifts)?);
        }
        Ok((shifts, out))
    }

    /// Reads back the `delvto` now in force on every device (V).
    pub fn delvtos(&mut self) -> Result<Vec<(String, f64)>, CharError> {
        let mut out = Vec::new();
        for f in &self.fets {
            let v = self
                .session
                .param(&format!("@{}[delvto]", f.path))
                .map_err(|e| CharError::Offset {
                    cell: self.cell.clone(),
                    offset: self.offset.label.clone(),
                    device: f.path.clone(),
                    source: Box::new(e),
                })?;
            out.push((f.path.clone(), v));
        }
        Ok(out)
    }

    fn at(&self, arc: &Arc, slew: f64, load: f64) -> Box<Where> {
        Box::new(Where {
            cell: self.cell.clone(),
            arc: arc.label(),
            states: arc.states(),
            slew_ps: slew * 1e12,
            load_ff: load * 1e15,
            offset: self.offset.label.clone(),
            dvth_mv: self.offset.dvth * 1e3,
        })
    }

    fn sim_err(&self, arc: &Arc, slew: f64, load: f64, e: SimError) -> CharError {
        CharError::Sim {
            at: self.at(arc, slew, load),
            source: Box::new(e),
        }
    }

    fn meas_err(&self, arc: &Arc, slew: f64, load: f64, e: MeasureError) -> CharError {
        CharError::Measure {
            at: self.at(arc, slew, load),
            source: Box::new(e),
        }
    }

    fn stage_err(&self, arc: &Arc, slew: f64, load: f64, node: &str, e: MeasureError) -> CharError {
        CharError::Stage {
            at: self.at(arc, slew, load),
            node: node.to_string(),
            source: Box::new(e),
        }
    }

    /// Simulates one arc at one input slew `slew` (s) and load `load` (F).
    /// A combinational arc: the input rises, holds, then falls; both output
    /// responses are measured. A three-state arc: [`Bench::enable_point`]
    /// or [`Bench::disable_point`].
    pub fn point(&mut self, arc: &Arc, slew: f64, load: f64) -> Result<Point, CharError> {
        match &arc.kind {
            ArcKind::Combinational => {
                self.open_holds(arc, slew, load)?;
                self.comb_point(arc, slew, load)
            }
            ArcKind::Enable(l) => {
                let l = l.clone();
                self.enable_point(arc, &l, slew, load)
            }
            ArcKind::Disable(l) => {
                let l = l.clone();
                self.disable_point(arc, &l, slew, load)
            }
        }
    }

    /// A combinational point ([`Bench::point`]).
    fn comb_point(&mut self, arc: &Arc, slew: f64, load: f64) -> Result<Point, CharError> {
        // Side inputs at their non-controlling values, other outputs unloaded.
        for pin in self.inputs.clone() {
            if pin == arc.input {
                continue;
            }
            let high = arc.side.iter().any(|(p, v)| *p == pin && *v);
            let v = if high { self.vdd } else { 0.0 };
            let target = format!("@{}[pulse]", source_name(&pin));
            self.session
                .alter_vector(&target, &[v, v, 0.0, 1e-12, 1e-12, 1e-9, 2e-9])
                .map_err(|e| self.sim_err(arc, slew, load, e))?;
        }
        for o in self.outputs.clone() {
            if o != arc.output {
                self.session
                    .alter(&load_name(&o), self.other_load)
                    .map_err(|e| self.sim_err(arc, slew, load, e))?;
            }
        }
        self.session
            .alter(&load_name(&arc.output), load)
            .map_err(|e| self.sim_err(arc, slew, load, e))?;

        let tr = ramp(&self.levels, slew, true);
        let tf = ramp(&self.levels, slew, false);
        let td = 20e-12 + 0.5 * tr;
        let mut width = tr + 100e-12 + 6.0 * self.r_seen * load;
        let out_on_rise = match arc.sense {
            Sense::PositiveUnate => Edge::Rise,
            _ => Edge::Fall,
        };
        let mut tries = 0;
        loop {
            let t_fall_start = td + tr + width;
            let tstop = t_fall_start + tf + width;
            let tmax = (tr.min(tf) / 40.0).clamp(0.25e-12, 10e-12);
            self.session
                .alter_vector(
                    &format!("@{}[pulse]", source_name(&arc.input)),
                    &[0.0, self.vdd, td, tr, tf, width, 4.0 * tstop],
                )
                .map_err(|e| self.sim_err(arc, slew, load, e))?;
            let src = format!("{}#branch", source_name(&arc.input));
            let vin = arc.input.to_ascii_lowercase();
            let vout = arc.output.to_ascii_lowercase();
            let mut names: Vec<&str> = vec![&vin, &vout, &src];
            for p in &self.probes {
                if !names.contains(&p.vector.as_str()) {
                    names.push(&p.vector);
                }
            }
            let w = self
                .session
                .tran(tmax, tstop, tmax, &names)
                .map_err(|e| self.sim_err(arc, slew, load, e))?;
            let t = &w.time;
            let get = |n: &str| w.get(n).map(|s| s.to_vec());
            let a = get(&vin).map_err(|e| self.sim_err(arc, slew, load, e))?;
            let y = get(&vout).map_err(|e| self.sim_err(arc, slew, load, e))?;
            let i = get(&src).map_err(|e| self.sim_err(arc, slew, load, e))?;
            // Each stage output node, and the rail it rests at before the
            // input rises (where it must be settled: a full transition
            // starts at a rail).
            let mut nodes = Vec::with_capacity(self.probes.len());
            for p in &self.probes {
                let v = get(&p.vector).map_err(|e| self.sim_err(arc, slew, load, e))?;
                let start = if measure::value_at(t, &v, td) > 0.5 * self.vdd {
                    self.vdd
                } else {
                    0.0
                };
                measure::settled(&p.vector, t, &v, start, self.vdd, td)
                    .map_err(|e| self.stage_err(arc, slew, load, &p.node, e))?;
                // A node that never crosses the delay threshold does not
                // switch in this state: a static stage.
                let moves = !measure::stays_at(t, &v, start, 0.5 * self.vdd);
                nodes.push((p, v, start, moves));
            }
            // Output must have settled before the second edge and at the end.
            let level_after_rise = if out_on_rise == Edge::Rise {
                self.vdd
            } else {
                0.0
            };
            let settled = measure::settled(&vout, t, &y, level_after_rise, self.vdd, t_fall_start)
                .and_then(|_| {
                    measure::settled(&vout, t, &y, self.vdd - level_after_rise, self.vdd, tstop)
                });
            // Every stage node must have reached the other rail before the
            // second edge, so that its second transition starts from rest.
            // At the end only its crossings are asked for: the tail of a
            // slow internal node may still be short of its rail when the
            // output has settled (buf_8 at 10 ps and its smallest load:
            // `a_27_47#` at 1.692 V at the end, X settled), and widening the
            // pulse for it would move every existing value.
            let stage_unsettled = nodes.iter().find_map(|(p, v, start, moves)| {
                let after_rise = if *moves { self.vdd - start } else { *start };
                measure::settled(&p.vector, t, v, after_rise, self.vdd, t_fall_start)
                    .and_then(|_| measure::settled(&p.vector, t, v, *start, self.vdd, tstop))
                    .err()
                    .map(|e| (p.node.clone(), e))
            });
            let unsettled = match (settled, stage_unsettled) {
                (Err(e), _) => Some(self.meas_err(arc, slew, load, e)),
                (Ok(()), Some((node, e))) => Some(self.stage_err(arc, slew, load, &node, e)),
                (Ok(()), None) => None,
            };
            if let Some(err) = unsettled {
                tries += 1;
                if tries > MAX_WIDEN {
                    return Err(err);
                }
                width *= 2.0;
                continue;
            }
            let m = |r: Result<f64, MeasureError>| r.map_err(|e| self.meas_err(arc, slew, load, e));
            let lv = self.levels;
            let vdd = self.vdd;
            // Input rising edge.
            let t_in_r = m(measure::crossing(
                &vin,
                t,
                &a,
                lv.input(true) * vdd,
                Edge::Rise,
                0.0,
            ))?;
            let o1 = out_on_rise;
            let t_out1 = m(measure::crossing(
                &vout,
                t,
                &y,
                lv.output(o1 == Edge::Rise) * vdd,
                o1,
                td,
            ))?;
            let (lo1, hi1) = lv.slew(o1 == Edge::Rise);
            let s_out1 = m(measure::slew_time(&vout, t, &y, vdd, (lo1, hi1), o1, td))?;
            // Input falling edge.
            let t_in_f = m(measure::crossing(
                &vin,
                t,
                &a,
                lv.input(false) * vdd,
                Edge::Fall,
                t_fall_start,
            ))?;
            let o2 = o1.flip();
            let t_out2 = m(measure::crossing(
                &vout,
                t,
                &y,
                lv.output(o2 == Edge::Rise) * vdd,
                o2,
                t_fall_start,
            ))?;
            let (lo2, hi2) = lv.slew(o2 == Edge::Rise);
            let s_out2 = m(measure::slew_time(
                &vout,
                t,
                &y,
                vdd,
                (lo2, hi2),
                o2,
                t_fall_start,
            ))?;
            // The source's own slew, to prove the ramp is what was asked.
            let (lr, hr) = lv.slew(true);
            let s_in_r = m(measure::slew_time(
                &vin,
                t,
                &a,
                vdd,
                (lr, hr),
                Edge::Rise,
                0.0,
            ))?;
            let (lf, hf) = lv.slew(false);
            let s_in_f = m(measure::slew_time(
                &vin,
                t,
                &a,
                vdd,
                (lf, hf),
                Edge::Fall,
                t_fall_start,
            ))?;
            // Charge drawn from the source (ngspice's branch current flows
            // into the + node of the source, so charging the pin is negative).
            let q_r = -measure::charge(t, &i, 0.0, t_fall_start);
            let q_f = measure::charge(t, &i, t_fall_start, tstop);
            // Resistance seen: slowest output transition over ln4 * load
            // (an over-estimate at small loads, where the cell's own
            // capacitance dominates), kept within [100 ohm, R_GUESS].
            self.r_seen = (s_out1.max(s_out2) / (LN4 * load)).clamp(100.0, R_GUESS);
            // The source must deliver the slew that was asked for.
            for (got, want_edge) in [(s_in_r, Edge::Rise), (s_in_f, Edge::Fall)] {
                let want = slew * lv.slew_derate;
                if !crate::spec::source_slew_ok(got, want) {
                    return Err(self.meas_err(
                        arc,
                        slew,
                        load,
                        MeasureError::SourceSlew {
                            edge: want_edge.word(),
                            wanted: want,
                            got,
                        },
                    ));
                }
            }
            // Each stage node's transition on each input edge, measured as
            // the output's transitions are (the output node, when probed,
            // gives exactly `s_out1` and `s_out2`).
            let mut stages = Vec::with_capacity(nodes.len());
            for (p, v, start, moves) in &nodes {
                if !moves {
                    stages.push(StageSlew {
                        node: p.node.clone(),
                        edge_on_input_rise: None,
                        rise: 0.0,
                        fall: 0.0,
                    });
                    continue;
                }
                let e1 = if *start > 0.0 { Edge::Fall } else { Edge::Rise };
                let se = |r: Result<f64, MeasureError>| {
                    r.map_err(|e| self.stage_err(arc, slew, load, &p.node, e))
                };
                let s1 = se(measure::slew_time(
                    &p.vector,
                    t,
                    v,
                    vdd,
                    lv.slew(e1 == Edge::Rise),
                    e1,
                    td,
                ))?;
                let e2 = e1.flip();
                let s2 = se(measure::slew_time(
                    &p.vector,
                    t,
                    v,
                    vdd,
                    lv.slew(e2 == Edge::Rise),
                    e2,
                    t_fall_start,
                ))?;
                let (rise, fall) = if e1 == Edge::Rise { (s1, s2) } else { (s2, s1) };
                stages.push(StageSlew {
                    node: p.node.clone(),
                    edge_on_input_rise: Some(e1),
                    rise: rise / lv.slew_derate,
                    fall: fall / lv.slew_derate,
                });
            }
            return Ok(Point {
                delay_in_rise: t_out1 - t_in_r,
                trans_in_rise: s_out1 / lv.slew_derate,
                delay_in_fall: t_out2 - t_in_f,
                trans_in_fall: s_out2 / lv.slew_derate,
                q_in_rise: q_r,
                q_in_fall: q_f,
                slew_in_rise: s_in_r / lv.slew_derate,
                slew_in_fall: s_in_f / lv.slew_derate,
                stages,
            });
        }
    }

    /// One row of an arc's tables: every load of the grid at input slew
    /// `slew` (s), values in seconds. The first point's pulse width starts
    /// from the same guess whatever ran before, so a row's values depend only
    /// on the cell, arc, offset, slew and loads: a row measured alone (one
    /// unit of `riage run`) equals the same row measured in a whole-cell run.
    pub fn row(&mut self, arc: &Arc, slew: f64, loads: &[f64]) -> Result<Row, CharError> {
        self.r_seen = R_GUESS;
        let mut r = Row::default();
        for &c in loads {
            let p = self.point(arc, slew, c)?;
            self.push_point(&mut r, arc, slew, c, &p)?;
        }
        Ok(r)
    }

    /// Appends point `p` (measured at `slew` s, `load` F) to row `r`.
    fn push_point(
        &self,
        r: &mut Row,
        arc: &Arc,
        slew: f64,
        load: f64,
        p: &Point,
    ) -> Result<(), CharError> {
        if r.cell_rise.is_empty() && r.stage_slews.is_empty() {
            r.stage_slews = p
                .stages
                .iter()
                .map(|s| StageRow {
                    node: s.node.clone(),
                    edge_on_input_rise: s.edge_on_input_rise,
                    rise: Vec::new(),
                    fall: Vec::new(),
                })
                .collect();
        }
        for (row, s) in r.stage_slews.iter_mut().zip(&p.stages) {
            if s.edge_on_input_rise != row.edge_on_input_rise {
                return Err(CharError::StageEdge {
                    at: self.at(arc, slew, load),
                    node: s.node.clone(),
                    first: measure::motion_word(row.edge_on_input_rise),
                    now: measure::motion_word(s.edge_on_input_rise),
                });
            }
            row.rise.push(s.rise);
            row.fall.push(s.fall);
        }
        let [rise_d, fall_d, rise_t, fall_t] = p.liberty(arc);
        r.cell_rise.push(rise_d);
        r.rise_transition.push(rise_t);
        r.cell_fall.push(fall_d);
        r.fall_transition.push(fall_t);
        Ok(())
    }

    /// One row of a drive-case offset (`case`, stress time `t_s` s): every
    /// load of `loads` at input slew `slew` (s). Use condition
    /// (`case.stress` is `None`): each point is [`Bench::drive_point`] at
    /// its own slew and load. Fixed mode: the shifts are computed once at
    /// the stress slew and load ([`Bench::stress_shifts`]) and applied at
    /// every point, as [`Bench::fixed_stress_points`] does. Returns the row
    /// of aged values and, per load, the shifts and stage slews used.
    pub fn drive_row(
        &mut self,
        arc: &Arc,
        slew: f64,
        loads: &[f64],
        case: &ageing::DriveCase,
        t_s: f64,
    ) -> Result<(Row, Vec<DriveSummary>), CharError> {
        let mut r = Row::default();
        let mut used = Vec::with_capacity(loads.len());
        match case.stress {
            None => {
                for &c in loads {
                    let dp =
                        self.drive_point(arc, slew, c, Some(&case.bti), Some(&case.hci), t_s)?;
                    self.push_point(&mut r, arc, slew, c, &dp.aged)?;
                    used.push(DriveSummary::of(&dp.stage_slews, &dp.shifts));
                }
            }
            Some((ss, sl)) => {
                let (stage_slews, shifts) = self.case_shifts(arc, ss, sl, case, t_s)?;
                let label = format!("{}-fixed", drive_label(t_s, true));
                let summary = DriveSummary::of(&stage_slews, &shifts);
                for &c in loads {
                    let p = self.shifted_point(arc, slew, c, &label, &shifts)?;
                    self.push_point(&mut r, arc, slew, c, &p)?;
                    used.push(summary.clone());
                }
            }
        }
        Ok((r, used))
    }

    /// The stage slews and shifts of drive case `case` after `t_s` seconds,
    /// from the fresh point at (`slew` s, `load` F) ([`Bench::stress_shifts`]).
    #[allow(clippy::type_complexity)]
    fn case_shifts(
        &mut self,
        arc: &Arc,
        slew: f64,
        load: f64,
        case: &ageing::DriveCase,
        t_s: f64,
    ) -> Result<(Vec<StageSlews>, Vec<DeviceShift>), CharError> {
        let (_, stage_slews, shifts) =
            self.stress_shifts(arc, slew, load, Some(&case.bti), Some(&case.hci), t_s)?;
        Ok((stage_slews, shifts))
    }

    /// Pin capacitance of a drive-case offset at (`slew` s, `load` F): the
    /// shifts of that point (use condition) or of the fixed stress
    /// condition, then [`Bench::pin_cap`] with them applied, or with
    /// `output` [`Bench::output_cap`] of the arc's three-state output.
    pub fn drive_cap(
        &mut self,
        arc: &Arc,
        slew: f64,
        load: f64,
        case: &ageing::DriveCase,
        t_s: f64,
        output: bool,
    ) -> Result<(PinCap, DriveSummary), CharError> {
        let (ss, sl) = case.stress.unwrap_or((slew, load));
        let (stage_slews, shifts) = self.case_shifts(arc, ss, sl, case, t_s)?;
        let label = format!(
            "{}{}",
            drive_label(t_s, true),
            if case.stress.is_some() { "-fixed" } else { "" }
        );
        self.apply_shifts_as(&label, &shifts)?;
        let c = if output {
            self.output_cap(arc, slew)?
        } else {
            self.pin_cap(arc, slew, load)?
        };
        Ok((c, DriveSummary::of(&stage_slews, &shifts)))
    }

    /// All tables of one arc on the grid, row by row (see [`Bench::row`]).
    pub fn arc_tables(&mut self, arc: &Arc, grid: &Grid) -> Result<ArcTables, CharError> {
        let mut t = ArcTables::empty(arc);
        for &s in &grid.slews {
            let r = self.row(arc, s, &grid.loads)?;
            t.push_row(r);
        }
        Ok(t)
    }

    /// Input capacitance (F) of the arc's input: charge drawn on each edge
    /// divided by the supply, at slew `slew` (s) and load `load` (F).
    /// Like [`Bench::row`], its value does not depend on what ran before.
    pub fn pin_cap(&mut self, arc: &Arc, slew: f64, load: f64) -> Result<PinCap, CharError> {
        self.r_seen = R_GUESS;
        // A disable point measures one input edge: its enable arc's point
        // has both.
        let p = self.point(&arc.stress_arc(), slew, load)?;
        Ok(PinCap {
            pin: arc.input.clone(),
            rise: p.q_in_rise / self.vdd,
            fall: p.q_in_fall / self.vdd,
        })
    }

    /// Characterises the cell at one offset: every arc's tables on the grid
    /// and every input's capacitance (at the grid's middle slew and load).
    pub fn characterise(
        &mut self,
        arcs: &[Arc],
        grid: &Grid,
        offset: &Offset,
    ) -> Result<CellResult, CharError> {
        self.apply(offset)?;
        let mut tables = Vec::new();
        for a in arcs {
            tables.push(self.arc_tables(a, grid)?);
        }
        let s_mid = grid.slews[grid.slews.len() / 2];
        let c_mid = grid.loads[grid.loads.len() / 2];
        let mut caps: Vec<PinCap> = Vec::new();
        for a in arcs {
            if caps.iter().all(|c| c.pin != a.input) {
                caps.push(self.pin_cap(a, s_mid, c_mid)?);
            }
        }
        Ok(CellResult {
            cell: self.cell.clone(),
            offset: offset.clone(),
            arcs: tables,
            caps,
        })
    }
}

/// Offset label of a per-point condition: `t3.15e8s-drive` (BTI and HCI)
/// or `t3.15e8s-bti` (BTI alone).
pub fn drive_label(t_s: f64, hci: bool) -> String {
    format!(
        "{}-{}",
        ageing::stress_label(t_s),
        if hci { "drive" } else { "bti" }
    )
}

/// Stage `st` with its devices and its output slews (s, rise and fall), or
/// `None` for a static stage (no slews, no HCI weight).
pub fn stage_slews(st: &Stage, slews: Option<(f64, f64)>) -> StageSlews {
    let (rise_s, fall_s) = slews.unwrap_or((0.0, 0.0));
    StageSlews {
        switching: slews.is_some(),
        node: st.output.clone(),
        devices: st
            .devices
            .iter()
            .map(|d| (d.name.clone(), d.pmos))
            .collect(),
        rise_s,
        fall_s,
    }
}

/// Each stage with its devices and its output slews at `point` (s): the
/// point's stage slews are in the order of `stages` (as
/// [`Bench::set_stages`] probes them). Error: (stage node, what) when the
/// point carries another number of stages or another node.
pub fn stage_slews_of(
    stages: &[Stage],
    point: &Point,
) -> Result<Vec<StageSlews>, (String, String)> {
    if stages.len() != point.stages.len() {
        let node = stages.first().map(|s| s.output.clone()).unwrap_or_default();
        return Err((
            node,
            format!(
                "the point carries {} stage slews for {} stages",
                point.stages.len(),
                stages.len()
            ),
        ));
    }
    stages
        .iter()
        .zip(&point.stages)
        .map(|(st, sl)| {
            if !st.output.eq_ignore_ascii_case(&sl.node) {
                return Err((
                    st.output.clone(),
                    format!("the point's slews are of node {}", sl.node),
                ));
            }
            Ok(stage_slews(
                st,
                sl.edge_on_input_rise.map(|_| (sl.rise, sl.fall)),
            ))
        })
        .collect()
}

/// The `delvto` (V) of each of `fets`, in order, with `shifts` applied from
/// the base values. Every transistor must get exactly one shift (matched by
/// instance name without regard to case), of its own type, and every shift
/// must name a transistor; errors name `cell` and the device.
pub fn shifted_delvtos(
    cell: &str,
    fets: &[Fet],
    shifts: &[DeviceShift],
) -> Result<Vec<f64>, CharError> {
    let err = |device: &str, what: String| CharError::Shift {
        cell: cell.to_string(),
        device: device.to_string(),
        what,
    };
    for d in shifts {
        if !fets
            .iter()
            .any(|f| f.instance.eq_ignore_ascii_case(&d.instance))
        {
            return Err(err(
                &d.instance,
                "a shift names a device the cell does not have".into(),
            ));
        }
    }
    let mut out = Vec::with_capacity(fets.len());
    for f in fets {
        let mut mine = shifts
            .iter()
            .filter(|d| d.instance.eq_ignore_ascii_case(&f.instance));
        let d = mine
            .next()
            .ok_or_else(|| err(&f.instance, "no threshold shift given".into()))?;
        if mine.next().is_some() {
            return Err(err(
                &f.instance,
                "more than one threshold shift given".into(),
            ));
        }
        if d.pmos != f.pmos {
            return Err(err(
                &f.instance,
                format!(
                    "the shift is for a {} but the device is a {}",
                    if d.pmos { "PMOS" } else { "NMOS" },
                    if f.pmos { "PMOS" } else { "NMOS" }
                ),
            ));
        }
        let v = d.delvto(f.base_delvto);
        if !v.is_finite() {
            return Err(err(&f.instance, format!("delvto {v} V is not finite")));
        }
        out.push(v);
    }
    Ok(out)
}

/// Human-readable description of what an offset does (for headers).
pub fn describe(offset: &Offset) -> String {
    let who = "every PMOS";
    if let (Some(t), Some(d)) = (offset.stress_s, &offset.drive) {
        return format!(
            "{}: stress {} s, per device: BTI dVth {} V on every PMOS plus HCI on the devices that conduct during their stage's output transition, {}",
            offset.label,
            num(t),
            num(offset.dvth),
            match d.stress {
                None => "each point stressed at its own slew and load".to_string(),
                Some((s, c)) => format!(
                    "every point stressed at slew {} s, load {} F",
                    num(s),
                    num(c)
                ),
            }
        );
    }
    match offset.stress_s {
        Some(t) => format!(
            "{}: stress {} s, dVth {} V on {who}",
            offset.label,
            num(t),
            num(offset.dvth)
        ),
        None if offset.dvth == 0.0 => "fresh: no threshold shift".into(),
        None => format!("{}: dVth {} V on {who}", offset.label, num(offset.dvth)),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cells;

    fn row(k: f64, stages: &[(&str, Edge)]) -> Row {
        let v = vec![k, 2.0 * k];
        Row {
            cell_rise: v.clone(),
            cell_fall: v.clone(),
            rise_transition: v.clone(),
            fall_transition: v.clone(),
            stage_slews: stages
                .iter()
                .map(|(n, e)| StageRow {
                    node: n.to_string(),
                    edge_on_input_rise: Some(*e),
                    rise: v.clone(),
                    fall: v.iter().map(|x| x * 3.0).collect(),
                })
                .collect(),
        }
    }

    #[test]
    fn rows_build_stage_tables_or_none() {
        let arc = cells::arcs(cells::spec("buf_8").unwrap()).unwrap()[0].clone();
        let two = [("a_27_47#", Edge::Fall), ("X", Edge::Rise)];
        let mut t = ArcTables::empty(&arc);
        t.push_row(row(1.0, &two));
        t.push_row(row(2.0, &two));
        assert_eq!(t.cell_rise, [[1.0, 2.0], [2.0, 4.0]]);
        assert_eq!(t.stage_slews.len(), 2);
        assert_eq!(t.stage_slews[0].node, "a_27_47#");
        assert_eq!(t.stage_slews[0].edge_on_input_rise, Some(Edge::Fall));
        assert_eq!(t.stage_slews[1].rise, [[1.0, 2.0], [2.0, 4.0]]);
        assert_eq!(t.stage_slews[1].fall, [[3.0, 6.0], [6.0, 12.0]]);
        // A row without stages (an older unit file) leaves none, for good.
        t.push_row(row(3.0, &[]));
        t.push_row(row(4.0, &two));
        assert_eq!(t.cell_rise.len(), 4);
        assert!(t.stage_slews.is_empty());
        // Rows whose stages differ in an edge: none either.
        let mut u = ArcTables::empty(&arc);
        u.push_row(row(1.0, &two));
        u.push_row(row(2.0, &[("a_27_47#", Edge::Rise), ("X", Edge::Rise)]));
        assert!(u.stage_slews.is_empty());
    }

    fn fets() -> Vec<Fet> {
        vec![
            Fet {
                instance: "X0".into(),
                path: "m.xdut.x0.msky130_fd_pr__nfet_01v8".into(),
                pmos: false,
                base_delvto: 0.01,
            },
            Fet {
                instance: "X1".into(),
                path: "m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt".into(),
                pmos: true,
                base_delvto: -0.014,
            },
        ]
    }

    fn inv_stage() -> Stage {
        use crate::extract::stages::StageDevice;
        Stage {
            output: "Y".into(),
            output_is_port: true,
            devices: vec![
                StageDevice {
                    name: "X0".into(),
                    model: "sky130_fd_pr__nfet_01v8".into(),
                    pmos: false,
                },
                StageDevice {
                    name: "X1".into(),
                    model: "sky130_fd_pr__pfet_01v8_hvt".into(),
                    pmos: true,
                },
            ],
            inputs: vec!["A".into()],
            internal: vec![],
        }
    }

    fn point_with(stages: Vec<StageSlew>) -> Point {
        Point {
            delay_in_rise: 1e-11,
            trans_in_rise: 2e-11,
            delay_in_fall: 1e-11,
            trans_in_fall: 3e-11,
            q_in_rise: 0.0,
            q_in_fall: 0.0,
            slew_in_rise: 1e-10,
            slew_in_fall: 1e-10,
            stages,
        }
    }

    fn y_slews() -> Vec<StageSlew> {
        vec![StageSlew {
            node: "Y".into(),
            edge_on_input_rise: Some(Edge::Fall),
            rise: 3e-11,
            fall: 2e-11,
        }]
    }

    #[test]
    fn stage_slews_come_from_the_point_with_the_stage_devices() {
        let st = stage_slews_of(&[inv_stage()], &point_with(y_slews())).unwrap();
        assert_eq!(st.len(), 1);
        assert_eq!(st[0].node, "Y");
        assert_eq!(
            st[0].devices,
            [("X0".to_string(), false), ("X1".to_string(), true)]
        );
        assert_eq!((st[0].rise_s, st[0].fall_s), (3e-11, 2e-11));
        let e = stage_slews_of(&[inv_stage()], &point_with(vec![])).unwrap_err();
        assert!(e.1.contains("0 stage slews for 1 stages"), "{e:?}");
        let mut other = y_slews();
        other[0].node = "a_27_47#".into();
        let e = stage_slews_of(&[inv_stage()], &point_with(other)).unwrap_err();
        assert_eq!(e.0, "Y");
        assert!(e.1.contains("a_27_47#"), "{e:?}");
    }

    #[test]
    fn shifts_set_each_device_from_its_base_value() {
        let s = |inst: &str, pmos: bool, b: f64, h: f64| DeviceShift {
            instance: inst.into(),
            pmos,
            stage: "Y".into(),
            bti_v: b,
            hci_v: h,
        };
        let v = shifted_delvtos(
            "inv_1",
            &fets(),
            &[s("x1", true, 0.05, 0.02), s("X0", false, 0.0, 0.01)],
        )
        .unwrap();
        assert!(
            (v[0] - 0.02).abs() < 1e-15 && (v[1] - (-0.084)).abs() < 1e-15,
            "{v:?}"
        );
        let ok = [s("X0", false, 0.0, 0.01), s("X1", true, 0.05, 0.0)];
        for (bad, dev, what) in [
            (vec![ok[0].clone()], "X1", "no threshold shift"),
            (
                vec![ok[0].clone(), ok[1].clone(), ok[1].clone()],
                "X1",
                "more than one",
            ),
            (
                vec![ok[0].clone(), ok[1].clone(), s("X7", true, 0.05, 0.0)],
                "X7",
                "does not have",
            ),
            (
                vec![s("X0", true, 0.05, 0.0), ok[1].clone()],
                "X0",
                "for a PMOS but the device is a NMOS",
            ),
            (
                vec![s("X0", false, 0.0, f64::INFINITY), ok[1].clone()],
                "X0",
                "not finite",
            ),
        ] {
            let m = shifted_delvtos("inv_1", &fets(), &bad)
                .unwrap_err()
                .to_string();
            assert!(
                m.contains("cell inv_1")
                    && m.contains(&format!("device {dev}"))
                    && m.contains(what),
                "{m}"
            );
        }
    }

    /// The BTI-only shifts of a drive-case point, and the `delvto` values
    /// they set, are the same bit for bit whether or not an HCI law is
    /// given, and equal to the uniform BTI offset's.
    #[test]
    fn bti_only_is_the_same_with_or_without_hci() {
        let bti = PowerLaw::new(0.002, ageing::N_BTI_DEFAULT).unwrap();
        let hci = HciLaw::new(
            ageing::HciPrefactor {
                nmos: 1e-7,
                pmos: 2e-7,
            },
            ageing::N_HCI_DEFAULT,
            ageing::S_REF_DEFAULT_S,
        )
        .unwrap();
        let t = 3.15e8;
        let st = stage_slews_of(&[inv_stage()], &point_with(y_slews())).unwrap();
        let with = ageing::device_shifts(Some(&bti), Some(&hci), t, &st).unwrap();
        let without = ageing::device_shifts(Some(&bti), None, t, &st).unwrap();
        for (w, o) in with.iter().zip(&without) {
            assert_eq!(w.bti_v.to_bits(), o.bti_v.to_bits());
            assert!(w.hci_v > 0.0 && o.hci_v == 0.0);
        }
        // Shifts with the HCI part taken off are the BTI-only ones.
        let stripped: Vec<DeviceShift> = with
            .iter()
            .map(|d| DeviceShift {
                hci_v: 0.0,
                ..d.clone()
            })
            .collect();
        assert_eq!(stripped, without);
        let a = shifted_delvtos("inv_1", &fets(), &without).unwrap();
        let uniform = Offset::bti(&bti, t).unwrap();
        let b: Vec<f64> = fets()
            .iter()
            .map(|f| uniform.delvto(f.base_delvto, f.pmos))
            .collect();
        assert_eq!(
            a.iter().map(|x| x.to_bits()).collect::<Vec<_>>(),
            b.iter().map(|x| x.to_bits()).collect::<Vec<_>>()
        );
        assert_eq!(drive_label(t, true), "t3.15e8s-drive");
        assert_eq!(drive_label(t, false), "t3.15e8s-bti");
    }

    #[test]
    fn node_vectors_as_ngspice_names_them() {
        assert_eq!(node_vector("X", true), "x");
        assert_eq!(node_vector("a_27_47#", false), "xdut.a_27_47#");
        assert_eq!(node_vector("A_27_47#", false), "xdut.a_27_47#");
    }
}
