//! Direct `ngspice -b` measurements of a three-state output cell (e.g.
//! sky130_fd_sc_hd's `ebufn_4`: `Z = A` while `TE_B` is low, high
//! impedance while it is high), by the machinery of [`super::direct`]: every
//! point in a separate `ngspice -b` process, the threshold offset (or the
//! per-device shifts) written into the deck through the aged model
//! wrappers, the values measured by ngspice's own measurements.
//!
//! The measurement rule (the one riage's libngspice session implements;
//! thresholds and slew derate from the corner's [`Levels`], every input
//! ramp of library slew `s` lasting [`ramp_time`] from 0 to 100 %):
//!
//! - Enable ([`enable_point`]): the enable pin starts at its disabling
//!   value and ramps to its enabling value from `t1`. The output carries the
//!   load and a pull of [`spec::R_PULL_OHM`] to the rail opposite the one
//!   the cell will drive, so the disabled output starts at that rail. Delay:
//!   enable pin at its input threshold to the output at its output
//!   threshold; transition: the output's slew-threshold time over the slew
//!   derate. The output must rest at the opposite rail before the edge and
//!   settle at the driven rail by the end of the hold.
//! - Disable ([`disable_point`]): the enable pin starts at its enabling
//!   value and ramps to its disabling value from `t1`; the output is held at
//!   its delay threshold ([`hold_level_v`]) by an ideal source through
//!   [`spec::R_HOLD_OHM_TRISTATE`]. `I0` is the current through that source
//!   at `t1`; the delay runs from the enable pin at its input threshold to
//!   the first time after `t1` that `|I|` falls to
//!   [`spec::DISABLE_CURRENT_FRACTION`] of `|I0|` (which may come before the
//!   pin's threshold: a negative delay).
//! - Output capacitance in high impedance ([`z_cap`]): the enable pin at its
//!   disabling value, the output driven through the hold resistor by a
//!   source ramping 0 to the supply and back in [`PINCAP_RAMP_S`]; the
//!   charge drawn over each ramp over the supply (as
//!   [`super::pincap`] measures inputs).
//! - Enable pin capacitance ([`enable_pin_cap`]): the enable run's fixture
//!   (data inputs at function 1, the output with the load and the pull to
//!   the opposite rail), the enable pin making its enable edge from `t1`,
//!   held, then its disable edge from `t2`, held. The charge drawn from the
//!   enable source over each window (`[0, t2]`: the enable edge and its
//!   settling; `[t2, t_end]`: the disable edge and its settling) over the
//!   supply is the pin's capacitance on that edge's direction (Liberty's
//!   `rise_capacitance`, `fall_capacitance`). The output must rest at the
//!   opposite rail at `t1` and at the driven rail at `t2`. After the
//!   disable edge the output floats and decays through the pull (time
//!   constant about 1 Mohm times 20 fF, 20 ns), and the enable pin sees
//!   that decay through its coupling to the output: on the kit's
//!   ebufn_4 the disable edge's charge grows by about 0.2 % of it per ns
//!   of window until the output has decayed (about 150 ns), so that edge's
//!   value depends on `hold_s` ([`enable_pin_cap_with_hold`]); the enable
//!   edge's does not.
//! - Drive-case stage slews ([`enable_stage_slews`], the session's rule):
//!   the enable pin-capacitance run's form (enable edge from `t1`, held,
//!   disable edge from `t2`, held to `t_end`) in both data states (function
//!   1 with the pull to ground, then function 0 with the pull to the
//!   supply), each stage output node measured by `.meas`. A node's motion
//!   in the enable window `[t1, t2]` and the disable window `[t2, t_end]`
//!   (the output's in the enable window only: it floats after the disable
//!   edge) is judged by the rail (50 % of the supply) it sits at at each
//!   window's end against the one at its start; its slew is its first
//!   transition of that direction after the window's start. The rise slew
//!   is the first rise over (function-1 run, then function-0 run; enable
//!   window, then disable window), the fall slew likewise ([`stage_rule`]);
//!   a node that never moves is static; one that moves but lacks a rise or
//!   a fall is an error. [`drive_enable_disable`] turns the slews into
//!   per-device shifts and runs the enable and disable points with them (a
//!   disable point's stress is its enable arc's switching at the same slew
//!   and load: its output is held).
//! - High-impedance check ([`highz_current`]): the enable pin held at a
//!   given level, the output held at half the supply through the hold
//!   resistor, the data inputs in their function-0 state then their
//!   function-1 state; the largest `|I|` through the hold source in the
//!   steady part of each state. Leakage when the output is off, milliamperes
//!   when it drives ([`spec::highz_ok`]).
//!
//! Signs: ngspice's branch current of a source flows into its `+` node. A
//! cell driving its output high pushes current into the held node (`I0 >
//! 0`), one driving it low pulls current out of it (`I0 < 0`); the disable
//! delay uses `|I|`, and the sign must be the one of the case.
//!
//! Units: seconds, farads, volts, amperes, coulombs (messages print ps, fF,
//! mV and A). Each call works in its own new subfolder of the `run_dir` it
//! is given and leaves the deck, netlist copies, wrappers and ngspice's
//! output there.

use std::collections::{BTreeMap, BTreeSet};
use std::path::{Path, PathBuf};

use super::direct::{
    DirectError, HOLD_BASE_S, HOLD_RC, R_HOLD_OHM, call_dir, check_settled, model_files,
    offset_text, prepare_netlist_shifts, prepare_netlists, read_netlist, run_ngspice_opt,
    saved_quote, shifts_text, write,
};
use super::pincap::{PINCAP_RAMP_S, PINCAP_STEPS_PER_RAMP, PINCAP_T1_S, PinCapPoint};
use crate::ageing::{self, DeviceShift, HciLaw, Offset, PowerLaw, StageSlews};
use crate::charact::{Levels, drive_label, node_vector, stage_slews};
use crate::deck::{self, DeckError, num};
use crate::extract::stages::Stage;
use crate::flow::Corner;
use crate::kit::Kit;
use crate::measure::ramp_time;
use crate::spec;

const ENABLE_TEMPLATE: &str = include_str!("../../templates/direct/tristate_enable.sp");
const DISABLE_TEMPLATE: &str = include_str!("../../templates/direct/tristate_disable.sp");
const CAP_TEMPLATE: &str = include_str!("../../templates/direct/tristate_cap.sp");
const HIGHZ_TEMPLATE: &str = include_str!("../../templates/direct/tristate_highz.sp");
const PINCAP_TEMPLATE: &str = include_str!("../../templates/direct/tristate_pincap.sp");
const STAGES_TEMPLATE: &str = include_str!("../../templates/direct/tristate_stages.sp");

/// Start of an enable or disable edge (s) before half its ramp: the edge
/// starts at this plus half the ramp, as the direct arc decks start theirs.
pub const EDGE_START_S: f64 = 20e-12;
/// High-impedance check: time (s) in each data state before the end of its
/// measuring window; the window is the second half of it.
pub const HIGHZ_STATE_S: f64 = 2e-9;
/// High-impedance check: the data inputs' ramp (s) from one state to the
/// other (left out of the windows, with the settling after it).
pub const HIGHZ_DATA_RAMP_S: f64 = 100e-12;
/// High-impedance check: largest time step (s).
pub const HIGHZ_TMAX_S: f64 = 10e-12;

/// A three-state output cell, ready to be simulated directly.
#[derive(Debug, Clone)]
pub struct TristateCell<'a> {
    pub kit: &'a Kit,
    /// Supply (V), temperature (deg C), process and thresholds.
    pub corner: &'a Corner,
    /// Short cell name, e.g. `ebufn_4`.
    pub cell_short: &'a str,
    /// The cell's netlist (extracted, or the kit's `.subckt` block).
    pub netlist: &'a Path,
    /// Ports of the netlist's `.subckt` line in order ([`read_ports`]).
    pub ports: Vec<String>,
    /// The three-state output, e.g. `Z`.
    pub output: String,
    /// The enable pin, e.g. `TE_B`.
    pub enable_pin: String,
    /// Whether the output is enabled while the enable pin is low (`TE_B`).
    pub enable_active_low: bool,
    /// Every data input with the value that makes the function 1 (ebufn:
    /// `A=1`).
    pub data_high: Vec<(String, bool)>,
    /// The same pins with values that make the function 0 (ebufn: `A=0`).
    pub data_low: Vec<(String, bool)>,
}

impl<'a> TristateCell<'a> {
    /// An `ebufn`-style cell (`A`, active-low `TE_B`, `Z`), its ports read
    /// from `netlist` ([`read_ports`]).
    pub fn ebufn(
        kit: &'a Kit,
        corner: &'a Corner,
        cell_short: &'a str,
        netlist: &'a Path,
    ) -> Result<TristateCell<'a>, DirectError> {
        Ok(TristateCell {
            kit,
            corner,
            cell_short,
            netlist,
            ports: read_ports(kit, cell_short, netlist)?,
            output: "Z".to_string(),
            enable_pin: "TE_B".to_string(),
            enable_active_low: true,
            data_high: vec![("A".to_string(), true)],
            data_low: vec![("A".to_string(), false)],
        })
    }

    /// The pins, as the decks take them.
    pub fn pins(&self) -> Pins<'_> {
        Pins {
            output: &self.output,
            enable: &self.enable_pin,
            active_low: self.enable_active_low,
            data_high: &self.data_high,
            data_low: &self.data_low,
        }
    }

    fn full(&self) -> String {
        self.kit.cell_name(self.cell_short)
    }

    /// The deck description of this cell with `includes` and the condition
    /// text `offset`.
    fn deck<'d>(
        &'d self,
        full: &'d str,
        includes: Vec<PathBuf>,
        offset: String,
    ) -> TristateDeck<'d> {
        let c = self.corner;
        TristateDeck {
            cell: full,
            corner: &c.name,
            vdd: c.vdd,
            temp_c: c.temp_c,
            levels: c.levels,
            includes,
            ports: &self.ports,
            pins: self.pins(),
            offset,
        }
    }
}

/// The ports of `.subckt <full name of cell_short>` in `netlist`, in order.
pub fn read_ports(kit: &Kit, cell_short: &str, netlist: &Path) -> Result<Vec<String>, DirectError> {
    let full = kit.cell_name(cell_short);
    let ctx = format!("cell {full}");
    let text = read_netlist(&ctx, netlist)?;
    deck::subckt_ports(&text, &full).ok_or_else(|| DirectError::Netlist {
        ctx,
        path: netlist.display().to_string(),
        what: format!("no `.subckt {full}`"),
    })
}

/// The pins of a three-state cell (see [`TristateCell`]).
#[derive(Debug, Clone, Copy)]
pub struct Pins<'a> {
    pub output: &'a str,
    pub enable: &'a str,
    /// Whether the output is enabled while the enable pin is low.
    pub active_low: bool,
    /// Data inputs' values for function 1.
    pub data_high: &'a [(String, bool)],
    /// Data inputs' values for function 0.
    pub data_low: &'a [(String, bool)],
}

impl Pins<'_> {
    /// The enable pin's level (true: the supply) that enables the output
    /// (`enabled`) or disables it.
    pub fn enable_level(&self, enabled: bool) -> bool {
        enabled != self.active_low
    }

    fn data(&self, high: bool) -> &[(String, bool)] {
        if high { self.data_high } else { self.data_low }
    }

    /// `A=1,B=0` for the data state of function `high`.
    fn data_text(&self, high: bool) -> String {
        self.data(high)
            .iter()
            .map(|(p, v)| format!("{p}={}", u8::from(*v)))
            .collect::<Vec<_>>()
            .join(",")
    }
}

/// Everything a three-state deck needs; paths are written as given
/// (sorted).
#[derive(Debug, Clone)]
pub struct TristateDeck<'a> {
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
    pub pins: Pins<'a>,
    /// The condition, for the header comment only (the offset or the shifts
    /// live in the netlist copy).
    pub offset: String,
}

/// The threshold shift a call writes into the deck.
#[derive(Debug, Clone, Copy)]
pub enum Condition<'a> {
    /// One uniform offset, as [`super::direct::arc_point`] takes it.
    Offset(&'a Offset),
    /// Per-device shifts (each shifted device's own `dvth` through the NMOS
    /// or PMOS wrapper of its model); `label` names the condition.
    Shifts {
        label: &'a str,
        shifts: &'a [DeviceShift],
    },
}

impl<'a> From<&'a Offset> for Condition<'a> {
    fn from(o: &'a Offset) -> Condition<'a> {
        Condition::Offset(o)
    }
}

impl Condition<'_> {
    fn label(&self) -> &str {
        match self {
            Condition::Offset(o) => &o.label,
            Condition::Shifts { label, .. } => label,
        }
    }

    fn text(&self) -> String {
        match self {
            Condition::Offset(o) => offset_text(o),
            Condition::Shifts { label, shifts } => shifts_text(label, shifts),
        }
    }

    /// Writes the netlist copy (and the wrappers it needs) of `c` into
    /// `dir`; returns the files to include after the kit's model files.
    fn prepare(
        &self,
        ctx: &str,
        c: &TristateCell,
        dir: &Path,
    ) -> Result<Vec<PathBuf>, DirectError> {
        let process = &c.corner.process;
        match self {
            Condition::Offset(o) => prepare_netlists(
                ctx,
                c.kit,
                process,
                &[(c.netlist.to_path_buf(), format!("{}.spice", c.full()))],
                o,
                dir,
            ),
            Condition::Shifts { shifts, .. } => {
                prepare_netlist_shifts(ctx, c.kit, process, c.netlist, c.cell_short, shifts, dir)
            }
        }
    }
}

/// One enable point (s, C).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct EnablePoint {
    /// Enable pin at its input threshold to the output at its output
    /// threshold (s).
    pub delay_s: f64,
    /// The output's slew-threshold time divided by the slew derate (s).
    pub transition_s: f64,
    /// Charge (C) the enable source delivers into the pin over its edge and
    /// the hold after it; negative when the pin gives charge back (a
    /// falling edge).
    pub enable_charge_c: f64,
}

/// One disable point (s, A).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct DisablePoint {
    /// Enable pin at its input threshold to `|I|` at
    /// [`spec::DISABLE_CURRENT_FRACTION`] of `|I0|` (s; may be negative).
    pub delay_s: f64,
    /// Current (A) through the hold source before the edge, into its `+`
    /// node: positive when the cell drives the output high.
    pub i0_a: f64,
    /// The same at the end of the hold after the edge (A): leakage.
    pub i_end_a: f64,
}

/// The high-impedance check (A, magnitudes).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct HighZCurrent {
    /// Largest `|I|` (A) through the hold source in the steady part of the
    /// function-0 data state.
    pub data_low_a: f64,
    /// The same in the function-1 data state (A).
    pub data_high_a: f64,
}

impl HighZCurrent {
    /// The larger of the two (A).
    pub fn largest_a(&self) -> f64 {
        self.data_low_a.max(self.data_high_a)
    }
}

/// The output delay threshold (V) the disable measurement holds the output
/// at: Liberty's rising output threshold for the 0->Z case (`from_high`
/// false, `cell_rise` of `three_state_disable`), the falling one for 1->Z.
pub fn hold_level_v(levels: &Levels, from_high: bool, vdd: f64) -> f64 {
    levels.output(!from_high) * vdd
}

fn edge_word(rise: bool) -> &'static str {
    if rise { "RISE" } else { "FALL" }
}

fn level_v(high: bool, vdd: f64) -> f64 {
    if high { vdd } else { 0.0 }
}

/// Slew thresholds (V) in the order an edge crosses them.
fn slew_levels(l: &Levels, vdd: f64, rise: bool) -> (f64, f64) {
    if rise {
        (l.slew_lower_rise * vdd, l.slew_upper_rise * vdd)
    } else {
        (l.slew_upper_fall * vdd, l.slew_lower_fall * vdd)
    }
}

/// Ramp and time points (s) of one enable or disable edge.
#[derive(Debug, Clone, Copy)]
struct EdgeTiming {
    /// Full 0-100 % ramp of the enable pin.
    tr: f64,
    t1: f64,
    /// End of the hold after the edge, where settling is checked.
    t_end: f64,
    tstop: f64,
    tmax: f64,
}

impl EdgeTiming {
    /// The enable pin's edge (`rise`) for `slew_s` (s) at `levels`, then a
    /// hold of the ramp plus [`HOLD_BASE_S`] plus [`HOLD_RC`] time constants
    /// of `r_ohm` (ohm) into `load_f` (F), as the direct arc decks hold.
    fn new(levels: &Levels, slew_s: f64, rise: bool, r_ohm: f64, load_f: f64) -> EdgeTiming {
        let (lo, hi) = if rise {
            (levels.slew_lower_rise, levels.slew_upper_rise)
        } else {
            (levels.slew_lower_fall, levels.slew_upper_fall)
        };
        let tr = ramp_time(slew_s, lo, hi, levels.slew_derate);
        let hold = tr + HOLD_BASE_S + HOLD_RC * r_ohm * load_f;
        let t1 = EDGE_START_S + 0.5 * tr;
        let t_end = t1 + tr + hold;
        let tmax = (tr / 40.0).clamp(0.25e-12, 10e-12);
        EdgeTiming {
            tr,
            t1,
            t_end,
            tstop: t_end + tmax,
            tmax,
        }
    }

    fn vars(&self) -> Vec<(&'static str, String)> {
        vec![
            ("TR", num(self.tr)),
            ("T1", num(self.t1)),
            ("T1_END", num(self.t1 + self.tr)),
            ("T_END", num(self.t_end)),
            ("TSTOP", num(self.tstop)),
            ("TMAX", num(self.tmax)),
        ]
    }
}

/// The device-under-test's nodes for the deck's ports: supplies and bulks to
/// their rails, the output, enable and data pins by name. A port none of
/// these names, a pin that is no port, data states with different pins or
/// a pin twice, or the enable or output among the data pins, is an error.
fn dut_nodes(ctx: &str, d: &TristateDeck) -> Result<Vec<String>, DirectError> {
    let p = &d.pins;
    let bad = |what: String| DirectError::Input {
        ctx: ctx.to_string(),
        what,
    };
    let names = |v: &[(String, bool)]| v.iter().map(|(n, _)| n.clone()).collect::<Vec<_>>();
    let (hi, lo) = (names(p.data_high), names(p.data_low));
    let hi_set: BTreeSet<&String> = hi.iter().collect();
    let lo_set: BTreeSet<&String> = lo.iter().collect();
    if hi_set.len() != hi.len() || lo_set.len() != lo.len() {
        return Err(bad("a data pin is given twice in one data state".into()));
    }
    if hi_set != lo_set {
        return Err(bad(format!(
            "the data states name different pins (function 1: {}; function 0: {})",
            hi.join(","),
            lo.join(",")
        )));
    }
    if p.output == p.enable {
        return Err(bad(format!("output and enable pin are both {}", p.output)));
    }
    if let Some(x) = hi.iter().find(|n| *n == p.output || *n == p.enable) {
        return Err(bad(format!(
            "pin {x} is the output or the enable pin, not a data input"
        )));
    }
    let mut nodes = Vec::new();
    for port in d.ports {
        let known = matches!(port.as_str(), "VPWR" | "VGND" | "VPB" | "VNB")
            || port == p.output
            || port == p.enable
            || hi_set.contains(port);
        if !known {
            return Err(DirectError::Deck {
                ctx: ctx.to_string(),
                source: DeckError::Port {
                    cell: d.cell.to_string(),
                    port: port.clone(),
                },
            });
        }
        nodes.push(deck::port_node(port).to_string());
    }
    for pin in [p.output, p.enable]
        .into_iter()
        .chain(hi.iter().map(String::as_str))
    {
        if !d.ports.iter().any(|x| x == pin) {
            return Err(bad(format!(
                "pin {pin} is not a port of the netlist's .subckt {}",
                d.cell
            )));
        }
    }
    Ok(nodes)
}

/// One DC source per data input at its value for function `high`.
fn data_sources(p: &Pins, high: bool, vdd: f64) -> String {
    let v = p
        .data(high)
        .iter()
        .map(|(pin, h)| {
            format!(
                "Vdata_{} {pin} 0 {}",
                pin.to_ascii_lowercase(),
                num(level_v(*h, vdd))
            )
        })
        .collect::<Vec<_>>();
    if v.is_empty() {
        "* no data inputs".to_string()
    } else {
        v.join("\n")
    }
}

/// The vars every deck has.
fn common_vars<'v>(d: &'v TristateDeck, nodes: &[String]) -> BTreeMap<&'v str, String> {
    [
        ("CELL", d.cell.to_string()),
        ("CORNER", d.corner.to_string()),
        ("OFFSET", d.offset.clone()),
        ("INCLUDES", deck::includes(&d.includes)),
        ("TEMP", num(d.temp_c)),
        ("OPTIONS", deck::OPTIONS.to_string()),
        ("VDD", num(d.vdd)),
        ("EN", d.pins.enable.to_string()),
        ("OUT", d.pins.output.to_string()),
        ("PORTS", nodes.join(" ")),
    ]
    .into_iter()
    .collect()
}

fn render(
    ctx: String,
    name: &str,
    template: &str,
    vars: &BTreeMap<&str, String>,
) -> Result<String, DirectError> {
    deck::render(name, template, vars).map_err(|source| DirectError::Deck { ctx, source })
}

fn check_point_args(ctx: &str, slew_s: f64, load_f: f64) -> Result<(), DirectError> {
    if !(slew_s.is_finite() && slew_s > 0.0 && load_f.is_finite() && load_f >= 0.0) {
        return Err(DirectError::Input {
            ctx: ctx.to_string(),
            what: "slew must be finite and positive, load finite and non-negative".to_string(),
        });
    }
    Ok(())
}

/// `TE_B 1->0, A=1`: the enable pin's edge and the data state.
fn edge_states(p: &Pins, enabling: bool, data_high: bool) -> String {
    let from = p.enable_level(!enabling);
    format!(
        "{} {}->{}, {}",
        p.enable,
        u8::from(from),
        u8::from(!from),
        p.data_text(data_high)
    )
}

fn enable_ctx(d: &TristateDeck, high: bool, slew_s: f64, load_f: f64) -> String {
    let p = &d.pins;
    format!(
        "cell {}, enable arc {}->{} ({} {}: {}), slew {:.3} ps, load {:.4} fF, offset {}",
        d.cell,
        p.enable,
        p.output,
        p.output,
        if high { "rises" } else { "falls" },
        edge_states(p, true, high),
        slew_s * 1e12,
        load_f * 1e15,
        d.offset
    )
}

fn disable_ctx(d: &TristateDeck, from_high: bool, slew_s: f64, load_f: f64) -> String {
    let p = &d.pins;
    format!(
        "cell {}, disable arc {}->{} ({}->Z: {}), slew {:.3} ps, load {:.4} fF, offset {}",
        d.cell,
        p.enable,
        p.output,
        u8::from(from_high),
        edge_states(p, false, from_high),
        slew_s * 1e12,
        load_f * 1e15,
        d.offset
    )
}

fn cap_ctx(d: &TristateDeck, data_high: bool) -> String {
    let p = &d.pins;
    format!(
        "cell {}, output {} capacitance in high impedance ({}={}, {}), ramp {:.1} ns through {} ohm, offset {}",
        d.cell,
        p.output,
        p.enable,
        u8::from(p.enable_level(false)),
        p.data_text(data_high),
        PINCAP_RAMP_S * 1e9,
        spec::R_HOLD_OHM_TRISTATE,
        d.offset
    )
}

fn highz_ctx(d: &TristateDeck, enable_high: bool) -> String {
    let p = &d.pins;
    format!(
        "cell {}, high-impedance check of {} ({}={}; {} then {}), held at {:.4} V through {} ohm, offset {}",
        d.cell,
        p.output,
        p.enable,
        u8::from(enable_high),
        p.data_text(false),
        p.data_text(true),
        0.5 * d.vdd,
        spec::R_HOLD_OHM_TRISTATE,
        d.offset
    )
}

/// Renders the enable deck (`templates/direct/tristate_enable.sp`) for the
/// output level `high` (true: the `cell_rise` case, data at function 1),
/// input slew `slew_s` (s) and load `load_f` (F).
pub fn enable_deck(
    d: &TristateDeck,
    high: bool,
    slew_s: f64,
    load_f: f64,
) -> Result<String, DirectError> {
    let ctx = enable_ctx(d, high, slew_s, load_f);
    check_point_args(&ctx, slew_s, load_f)?;
    let nodes = dut_nodes(&ctx, d)?;
    let p = &d.pins;
    let (l, vdd) = (&d.levels, d.vdd);
    let on = p.enable_level(true);
    let t = EdgeTiming::new(l, slew_s, on, R_HOLD_OHM, load_f);
    let (s1, s2) = slew_levels(l, vdd, high);
    let (i1, i2) = slew_levels(l, vdd, on);
    let mut vars = common_vars(d, &nodes);
    vars.extend([
        (
            "CASE",
            format!("{} {}", p.output, if high { "rises" } else { "falls" }),
        ),
        ("STATES", edge_states(p, true, high)),
        ("SLEW", num(slew_s)),
        ("LOAD", num(load_f)),
        ("DATA", data_sources(p, high, vdd)),
        ("EN_OFF", num(level_v(!on, vdd))),
        ("EN_ON", num(level_v(on, vdd))),
        ("PULL_RAIL", if high { "VGND" } else { "VPWR" }.to_string()),
        ("RPULL", num(spec::R_PULL_OHM)),
        ("VIN", num(l.input(on) * vdd)),
        ("VOUT", num(l.output(high) * vdd)),
        ("EN_EDGE", edge_word(on).to_string()),
        ("OUT_EDGE", edge_word(high).to_string()),
        ("S_FIRST", num(s1)),
        ("S_SECOND", num(s2)),
        ("SIN_FIRST", num(i1)),
        ("SIN_SECOND", num(i2)),
    ]);
    vars.extend(t.vars());
    render(
        ctx,
        "templates/direct/tristate_enable.sp",
        ENABLE_TEMPLATE,
        &vars,
    )
}

/// Renders the disable deck (`templates/direct/tristate_disable.sp`) for
/// case `from_high` (false: 0->Z, data at function 0; true: 1->Z, function
/// 1), input slew `slew_s` (s) and load `load_f` (F) on the held output.
pub fn disable_deck(
    d: &TristateDeck,
    from_high: bool,
    slew_s: f64,
    load_f: f64,
) -> Result<String, DirectError> {
    let ctx = disable_ctx(d, from_high, slew_s, load_f);
    check_point_args(&ctx, slew_s, load_f)?;
    let nodes = dut_nodes(&ctx, d)?;
    let p = &d.pins;
    let (l, vdd) = (&d.levels, d.vdd);
    let off = p.enable_level(false);
    let t = EdgeTiming::new(l, slew_s, off, spec::R_HOLD_OHM_TRISTATE, load_f);
    let (i1, i2) = slew_levels(l, vdd, off);
    let mut vars = common_vars(d, &nodes);
    vars.extend([
        ("CASE", format!("{}->Z", u8::from(from_high))),
        ("STATES", edge_states(p, false, from_high)),
        ("SLEW", num(slew_s)),
        ("LOAD", num(load_f)),
        ("DATA", data_sources(p, from_high, vdd)),
        ("EN_OFF", num(level_v(off, vdd))),
        ("EN_ON", num(level_v(!off, vdd))),
        ("RHOLD", num(spec::R_HOLD_OHM_TRISTATE)),
        ("VHOLD", num(hold_level_v(l, from_high, vdd))),
        ("VIN", num(l.input(off) * vdd)),
        ("EN_EDGE", edge_word(off).to_string()),
        ("SIN_FIRST", num(i1)),
        ("SIN_SECOND", num(i2)),
        ("FRACTION", num(spec::DISABLE_CURRENT_FRACTION)),
    ]);
    vars.extend(t.vars());
    render(
        ctx,
        "templates/direct/tristate_disable.sp",
        DISABLE_TEMPLATE,
        &vars,
    )
}

/// Time points (s) of the enable pin-capacitance run: the enable edge from
/// `t1` (as [`EdgeTiming`] starts it), a hold, the disable edge from `t2`,
/// the same hold.
#[derive(Debug, Clone, Copy)]
struct PinCapTiming {
    /// Full 0-100 % ramps of the enable and the disable edge.
    tr_en: f64,
    tr_dis: f64,
    t1: f64,
    t2: f64,
    /// End of the hold after the disable edge (end of the second window).
    t_end: f64,
    tstop: f64,
    tmax: f64,
}

impl PinCapTiming {
    /// The enable pin's edges for `slew_s` (s) at `levels` (the enable edge
    /// rising `en_rise`), each followed by `hold_s` (s) after its ramp ends.
    fn new(levels: &Levels, slew_s: f64, en_rise: bool, hold_s: f64) -> PinCapTiming {
        let tr = |rise: bool| {
            let (lo, hi) = levels.slew(rise);
            ramp_time(slew_s, lo, hi, levels.slew_derate)
        };
        let (tr_en, tr_dis) = (tr(en_rise), tr(!en_rise));
        let t1 = EDGE_START_S + 0.5 * tr_en;
        let t2 = t1 + tr_en + hold_s;
        let t_end = t2 + tr_dis + hold_s;
        let tmax = (tr_en.min(tr_dis) / 40.0).clamp(0.25e-12, 10e-12);
        PinCapTiming {
            tr_en,
            tr_dis,
            t1,
            t2,
            t_end,
            tstop: t_end + tmax,
            tmax,
        }
    }
}

/// The default hold (s) after each edge of the enable pin-capacitance run
/// at `slew_s` (s) and external load `load_f` (F): the longer full ramp plus
/// [`HOLD_BASE_S`] plus [`HOLD_RC`] time constants of [`R_HOLD_OHM`] into
/// the load, as the enable deck holds ([`EdgeTiming`]).
pub fn enable_pin_cap_hold_s(levels: &Levels, slew_s: f64, load_f: f64) -> f64 {
    let tr = |rise: bool| {
        let (lo, hi) = levels.slew(rise);
        ramp_time(slew_s, lo, hi, levels.slew_derate)
    };
    tr(true).max(tr(false)) + HOLD_BASE_S + HOLD_RC * R_HOLD_OHM * load_f
}

fn pincap_ctx(d: &TristateDeck, slew_s: f64, load_f: f64, hold_s: f64) -> String {
    let p = &d.pins;
    let off = u8::from(p.enable_level(false));
    format!(
        "cell {}, enable pin {} capacitance ({} {}->{}->{}, {}), slew {:.3} ps, load {:.4} fF, hold {:.1} ps, offset {}",
        d.cell,
        p.enable,
        p.enable,
        off,
        1 - off,
        off,
        p.data_text(true),
        slew_s * 1e12,
        load_f * 1e15,
        hold_s * 1e12,
        d.offset
    )
}

/// Renders the enable pin-capacitance deck
/// (`templates/direct/tristate_pincap.sp`) at input slew `slew_s` (s),
/// external load `load_f` (F) and hold `hold_s` (s) after each edge: data
/// inputs at function 1, the output pulled to the ground rail through
/// [`spec::R_PULL_OHM`].
pub fn enable_pin_cap_deck(
    d: &TristateDeck,
    slew_s: f64,
    load_f: f64,
    hold_s: f64,
) -> Result<String, DirectError> {
    let ctx = pincap_ctx(d, slew_s, load_f, hold_s);
    check_point_args(&ctx, slew_s, load_f)?;
    if !(hold_s.is_finite() && hold_s > 0.0) {
        return Err(DirectError::Input {
            ctx,
            what: "hold must be finite and positive".to_string(),
        });
    }
    let nodes = dut_nodes(&ctx, d)?;
    let p = &d.pins;
    let (l, vdd) = (&d.levels, d.vdd);
    let on = p.enable_level(true);
    let t = PinCapTiming::new(l, slew_s, on, hold_s);
    let (e1, e2) = slew_levels(l, vdd, on);
    let (d1, d2) = slew_levels(l, vdd, !on);
    // The rising window is the enable edge's when the pin enables rising.
    let (q_rise, q_fall) = if on {
        ("q_en", "q_dis")
    } else {
        ("q_dis", "q_en")
    };
    let off = u8::from(p.enable_level(false));
    let mut vars = common_vars(d, &nodes);
    vars.extend([
        (
            "STATES",
            format!(
                "{} {}->{}->{}, {}",
                p.enable,
                off,
                1 - off,
                off,
                p.data_text(true)
            ),
        ),
        ("SLEW", num(slew_s)),
        ("LOAD", num(load_f)),
        ("HOLD", num(hold_s)),
        ("DATA", data_sources(p, true, vdd)),
        ("EN_OFF", num(level_v(!on, vdd))),
        ("EN_ON", num(level_v(on, vdd))),
        ("PULL_RAIL", "VGND".to_string()),
        ("RPULL", num(spec::R_PULL_OHM)),
        ("TR_EN", num(t.tr_en)),
        ("TR_DIS", num(t.tr_dis)),
        ("T1", num(t.t1)),
        ("T1_END", num(t.t1 + t.tr_en)),
        ("T2", num(t.t2)),
        ("T2_END", num(t.t2 + t.tr_dis)),
        ("T_END", num(t.t_end)),
        ("TSTOP", num(t.tstop)),
        ("TMAX", num(t.tmax)),
        ("Q_RISE", q_rise.to_string()),
        ("Q_FALL", q_fall.to_string()),
        ("EN_EDGE", edge_word(on).to_string()),
        ("DIS_EDGE", edge_word(!on).to_string()),
        ("SEN_FIRST", num(e1)),
        ("SEN_SECOND", num(e2)),
        ("SDIS_FIRST", num(d1)),
        ("SDIS_SECOND", num(d2)),
    ]);
    render(
        ctx,
        "templates/direct/tristate_pincap.sp",
        PINCAP_TEMPLATE,
        &vars,
    )
}

/// Time points (s) of the output-capacitance run: ramps of
/// [`PINCAP_RAMP_S`] from [`PINCAP_T1_S`], each followed by [`HOLD_BASE_S`].
#[derive(Debug, Clone, Copy)]
struct CapTiming {
    t1: f64,
    t2: f64,
    t_end: f64,
    tstop: f64,
    tmax: f64,
}

impl CapTiming {
    fn new() -> CapTiming {
        let tr = PINCAP_RAMP_S;
        let t1 = PINCAP_T1_S;
        let t2 = t1 + tr + HOLD_BASE_S;
        let t_end = t2 + tr + HOLD_BASE_S;
        let tmax = tr / PINCAP_STEPS_PER_RAMP;
        CapTiming {
            t1,
            t2,
            t_end,
            tstop: t_end + tmax,
            tmax,
        }
    }
}

/// Renders the output-capacitance deck (`templates/direct/tristate_cap.sp`)
/// with the data inputs at function `data_high`.
pub fn cap_deck(d: &TristateDeck, data_high: bool) -> Result<String, DirectError> {
    let ctx = cap_ctx(d, data_high);
    let nodes = dut_nodes(&ctx, d)?;
    let p = &d.pins;
    let vdd = d.vdd;
    let t = CapTiming::new();
    let tr = PINCAP_RAMP_S;
    let mut vars = common_vars(d, &nodes);
    vars.extend([
        (
            "STATES",
            format!(
                "{}={}, {}",
                p.enable,
                u8::from(p.enable_level(false)),
                p.data_text(data_high)
            ),
        ),
        ("DATA", data_sources(p, data_high, vdd)),
        ("EN_OFF", num(level_v(p.enable_level(false), vdd))),
        ("RHOLD", num(spec::R_HOLD_OHM_TRISTATE)),
        ("TRAMP", num(tr)),
        ("T1", num(t.t1)),
        ("T1_END", num(t.t1 + tr)),
        ("T2", num(t.t2)),
        ("T2_END", num(t.t2 + tr)),
        ("T_END", num(t.t_end)),
        ("TSTOP", num(t.tstop)),
        ("TMAX", num(t.tmax)),
    ]);
    render(ctx, "templates/direct/tristate_cap.sp", CAP_TEMPLATE, &vars)
}

/// Time points (s) of the high-impedance check: the first data state's
/// window ends at [`HIGHZ_STATE_S`], the data ramp follows, the second
/// state's window ends [`HIGHZ_STATE_S`] after it; each window is the
/// second half of its state.
#[derive(Debug, Clone, Copy)]
struct HighZTiming {
    t_sw: f64,
    w0: (f64, f64),
    w1: (f64, f64),
    tstop: f64,
}

impl HighZTiming {
    fn new() -> HighZTiming {
        let s = HIGHZ_STATE_S;
        let t_sw = s;
        let t_sw_end = t_sw + HIGHZ_DATA_RAMP_S;
        let w1 = (t_sw_end + 0.5 * s, t_sw_end + s);
        HighZTiming {
            t_sw,
            w0: (0.5 * s, s),
            w1,
            tstop: w1.1 + HIGHZ_TMAX_S,
        }
    }
}

/// Renders the high-impedance check (`templates/direct/tristate_highz.sp`)
/// with the enable pin held at `enable_high` (true: the supply).
pub fn highz_deck(d: &TristateDeck, enable_high: bool) -> Result<String, DirectError> {
    let ctx = highz_ctx(d, enable_high);
    let nodes = dut_nodes(&ctx, d)?;
    let p = &d.pins;
    let vdd = d.vdd;
    let t = HighZTiming::new();
    let sw_end = t.t_sw + HIGHZ_DATA_RAMP_S;
    let data = p
        .data_low
        .iter()
        .map(|(pin, lo)| {
            let hi = p
                .data_high
                .iter()
                .find(|(q, _)| q == pin)
                .map(|(_, v)| *v)
                .expect("dut_nodes: the states name the same pins");
            let (a, b) = (num(level_v(*lo, vdd)), num(level_v(hi, vdd)));
            format!(
                "Vdata_{} {pin} 0 PWL(0 {a} {} {a} {} {b} {} {b})",
                pin.to_ascii_lowercase(),
                num(t.t_sw),
                num(sw_end),
                num(t.tstop)
            )
        })
        .collect::<Vec<_>>();
    let data = if data.is_empty() {
        "* no data inputs".to_string()
    } else {
        data.join("\n")
    };
    let mut vars = common_vars(d, &nodes);
    vars.extend([
        (
            "STATES",
            format!(
                "{}={}; {} then {}",
                p.enable,
                u8::from(enable_high),
                p.data_text(false),
                p.data_text(true)
            ),
        ),
        ("DATA", data),
        ("EN_LEVEL", num(level_v(enable_high, vdd))),
        ("RHOLD", num(spec::R_HOLD_OHM_TRISTATE)),
        ("VHOLD", num(0.5 * vdd)),
        ("TDATA", num(HIGHZ_DATA_RAMP_S)),
        ("T_SW", num(t.t_sw)),
        ("W0_FROM", num(t.w0.0)),
        ("W0_TO", num(t.w0.1)),
        ("W1_FROM", num(t.w1.0)),
        ("W1_TO", num(t.w1.1)),
        ("TSTOP", num(t.tstop)),
        ("TMAX", num(HIGHZ_TMAX_S)),
    ]);
    render(
        ctx,
        "templates/direct/tristate_highz.sp",
        HIGHZ_TEMPLATE,
        &vars,
    )
}

/// One run: a new call folder named by `stem`, the netlist copy for `cond`,
/// the deck from `render` (given the includes), ngspice with `want` and
/// `optional` measurements ([`run_ngspice_opt`]).
/// Returns the measurements, the deck's path and the deck description's
/// context.
#[allow(clippy::too_many_arguments)]
fn run(
    c: &TristateCell,
    cond: Condition,
    stem: &str,
    deck_name: &str,
    want: &[&str],
    optional: &[&str],
    render: &dyn Fn(&TristateDeck) -> Result<String, DirectError>,
    ctx_of: &dyn Fn(&TristateDeck) -> String,
    run_dir: &Path,
) -> Result<(BTreeMap<String, f64>, PathBuf, String), DirectError> {
    let full = c.full();
    let text = cond.text();
    // Context before any file is written, for the errors of the setup.
    let ctx = ctx_of(&c.deck(&full, Vec::new(), text.clone()));
    let dir = call_dir(&ctx, run_dir, &format!("{stem}_{}", cond.label()))?;
    let mut includes = model_files(&ctx, c.kit, &c.corner.process)?;
    includes.extend(cond.prepare(&ctx, c, &dir)?);
    let d = c.deck(&full, includes, text);
    let deck_text = render(&d)?;
    let deck_path = dir.join(deck_name);
    write(&ctx, &deck_path, &deck_text)?;
    let m = run_ngspice_opt(&ctx, &dir, deck_name, want, optional)?;
    Ok((m, deck_path, ctx))
}

/// The source delivered the asked slew (`s_in`, s, not derated).
fn check_source_slew(
    ctx: &str,
    deck: &Path,
    edge: &str,
    got_s: f64,
    levels: &Levels,
    slew_s: f64,
) -> Result<(), DirectError> {
    let want = slew_s * levels.slew_derate;
    if spec::source_slew_ok(got_s, want) {
        return Ok(());
    }
    Err(DirectError::SourceSlew {
        ctx: ctx.to_string(),
        edge: edge.to_string(),
        wanted_s: want,
        got_s,
        deck: deck.display().to_string(),
    })
}

fn gate(ctx: &str, deck: &Path, what: String) -> DirectError {
    DirectError::Gate {
        ctx: ctx.to_string(),
        what,
        deck: deck.display().to_string(),
    }
}

/// The enable point from the measurements `m` of the deck at `deck` (case
/// `high`, supply `vdd` V, enable edge rising `en_rise`): the output rests
/// at the opposite rail at `t1` and settles at the driven rail by `t_end`
/// (s); the source delivered the slew.
#[allow(clippy::too_many_arguments)]
fn enable_result(
    ctx: &str,
    deck: &Path,
    out: &str,
    m: &BTreeMap<String, f64>,
    levels: &Levels,
    vdd: f64,
    high: bool,
    en_rise: bool,
    slew_s: f64,
    t: (f64, f64),
) -> Result<EnablePoint, DirectError> {
    check_settled(ctx, deck, out, vdd, level_v(!high, vdd), m["v_out_0"], t.0)?;
    check_settled(ctx, deck, out, vdd, level_v(high, vdd), m["v_out_1"], t.1)?;
    check_source_slew(
        ctx,
        deck,
        if en_rise { "rise" } else { "fall" },
        m["s_in"],
        levels,
        slew_s,
    )?;
    Ok(EnablePoint {
        delay_s: m["d_en"],
        transition_s: m["s_out"] / levels.slew_derate,
        enable_charge_c: -m["q_en"],
    })
}

/// The disable point from the measurements `m`: `|I0|` passes
/// [`spec::disable_i0_ok`] with the sign of the case (`from_high`: the
/// cell pushes current into the held node, `I0 > 0`; else `I0 < 0`), the
/// delay `d_dis` was measured (`|I|` fell to the fraction of `|I0|`), the
/// current at the end passes [`spec::highz_ok`], the source delivered the
/// slew.
fn disable_result(
    ctx: &str,
    deck: &Path,
    m: &BTreeMap<String, f64>,
    levels: &Levels,
    from_high: bool,
    en_rise: bool,
    slew_s: f64,
) -> Result<DisablePoint, DirectError> {
    let (i0, i_end) = (m["i0"], m["i_end"]);
    if !spec::disable_i0_ok(i0) {
        return Err(gate(
            ctx,
            deck,
            format!(
                "current through the hold source before the edge |I0| = {:.4e} A is below {:.1e} A (spec::DISABLE_I0_MIN_A): the output is not driven",
                i0.abs(),
                spec::DISABLE_I0_MIN_A
            ),
        ));
    }
    if (i0 > 0.0) != from_high {
        return Err(gate(
            ctx,
            deck,
            format!(
                "I0 = {i0:.4e} A: the cell drives the output {} where the case needs it {}",
                if i0 > 0.0 { "high" } else { "low" },
                if from_high { "high" } else { "low" },
            ),
        ));
    }
    let delay_s = *m.get("d_dis").ok_or_else(|| DirectError::Meas {
        ctx: ctx.to_string(),
        deck: deck.display().to_string(),
        name: format!(
            "d_dis (|I| never fell to {} of |I0| = {:.4e} A after the edge)",
            spec::DISABLE_CURRENT_FRACTION,
            i0.abs()
        ),
        quote: deck.parent().map(saved_quote).unwrap_or_default(),
    })?;
    if !spec::highz_ok(i_end) {
        return Err(gate(
            ctx,
            deck,
            format!(
                "current through the hold source at the end of the hold {i_end:.4e} A exceeds {:.1e} A (spec::HIGHZ_CURRENT_MAX_A): the output did not go to high impedance",
                spec::HIGHZ_CURRENT_MAX_A
            ),
        ));
    }
    check_source_slew(
        ctx,
        deck,
        if en_rise { "rise" } else { "fall" },
        m["s_in"],
        levels,
        slew_s,
    )?;
    Ok(DisablePoint {
        delay_s,
        i0_a: i0,
        i_end_a: i_end,
    })
}

/// The output capacitance from the measurements `m`: the output must stay
/// in high impedance ([`spec::highz_ok`] at the end of each hold).
fn cap_result(
    ctx: &str,
    deck: &Path,
    m: &BTreeMap<String, f64>,
) -> Result<PinCapPoint, DirectError> {
    for (name, at) in [("i_high", "supply"), ("i_low", "ground")] {
        let i = m[name];
        if !spec::highz_ok(i) {
            return Err(gate(
                ctx,
                deck,
                format!(
                    "current {i:.4e} A with the output held at {at} exceeds {:.1e} A (spec::HIGHZ_CURRENT_MAX_A): the output is not in high impedance",
                    spec::HIGHZ_CURRENT_MAX_A
                ),
            ));
        }
    }
    Ok(PinCapPoint {
        rise_f: m["c_rise"],
        fall_f: m["c_fall"],
    })
}

/// The high-impedance currents from the measurements `m`.
fn highz_result(m: &BTreeMap<String, f64>) -> HighZCurrent {
    let largest = |k: usize| {
        m[&format!("i_max_{k}")]
            .abs()
            .max(m[&format!("i_min_{k}")].abs())
    };
    HighZCurrent {
        data_low_a: largest(0),
        data_high_a: largest(1),
    }
}

/// The enable point of `c` for output level `high` (true: the output rises,
/// Liberty `cell_rise`/`rise_transition` of `three_state_enable`, data at
/// function 1; false: falls, data at function 0) at input slew `slew_s` (s)
/// and external load `load_f` (F), with `cond` written into the deck, in a
/// new subfolder of `run_dir`.
pub fn enable_point(
    c: &TristateCell,
    high: bool,
    slew_s: f64,
    load_f: f64,
    cond: Condition,
    run_dir: &Path,
) -> Result<EnablePoint, DirectError> {
    let levels = c.corner.levels;
    let en_rise = c.pins().enable_level(true);
    let t = EdgeTiming::new(&levels, slew_s, en_rise, R_HOLD_OHM, load_f);
    let stem = format!(
        "ts_enable_{}_{}_s{}_c{}",
        c.cell_short,
        if high { "rise" } else { "fall" },
        num(slew_s),
        num(load_f)
    );
    let want = ["d_en", "s_out", "s_in", "q_en", "v_out_0", "v_out_1"];
    let (m, deck, ctx) = run(
        c,
        cond,
        &stem,
        "tristate_enable.sp",
        &want,
        &[],
        &|d| enable_deck(d, high, slew_s, load_f),
        &|d| enable_ctx(d, high, slew_s, load_f),
        run_dir,
    )?;
    enable_result(
        &ctx,
        &deck,
        &c.output,
        &m,
        &levels,
        c.corner.vdd,
        high,
        en_rise,
        slew_s,
        (t.t1, t.t_end),
    )
}

/// The disable point of `c` for case `from_high` (false: 0->Z, Liberty
/// `cell_rise` of `three_state_disable`, data at function 0; true: 1->Z,
/// `cell_fall`, function 1) at input slew `slew_s` (s), load `load_f` (F)
/// on the held output, with `cond` written into the deck, in a new
/// subfolder of `run_dir`.
pub fn disable_point(
    c: &TristateCell,
    from_high: bool,
    slew_s: f64,
    load_f: f64,
    cond: Condition,
    run_dir: &Path,
) -> Result<DisablePoint, DirectError> {
    let levels = c.corner.levels;
    let en_rise = c.pins().enable_level(false);
    let stem = format!(
        "ts_disable_{}_{}z_s{}_c{}",
        c.cell_short,
        u8::from(from_high),
        num(slew_s),
        num(load_f)
    );
    // The delay is optional to ngspice, so that an output that was never
    // driven fails the I0 gate (the cause) rather than the delay.
    let want = ["i0", "i_end", "s_in"];
    let (m, deck, ctx) = run(
        c,
        cond,
        &stem,
        "tristate_disable.sp",
        &want,
        &["d_dis"],
        &|d| disable_deck(d, from_high, slew_s, load_f),
        &|d| disable_ctx(d, from_high, slew_s, load_f),
        run_dir,
    )?;
    disable_result(&ctx, &deck, &m, &levels, from_high, en_rise, slew_s)
}

/// The capacitance (F) of `c`'s output in high impedance (enable pin at its
/// disabling value, data inputs at function `data_high`) on its rising and
/// falling ramp, with `cond` written into the deck, in a new subfolder of
/// `run_dir`.
pub fn z_cap(
    c: &TristateCell,
    data_high: bool,
    cond: Condition,
    run_dir: &Path,
) -> Result<PinCapPoint, DirectError> {
    let stem = format!("ts_zcap_{}_d{}", c.cell_short, u8::from(data_high));
    let want = ["c_rise", "c_fall", "i_high", "i_low"];
    let (m, deck, ctx) = run(
        c,
        cond,
        &stem,
        "tristate_cap.sp",
        &want,
        &[],
        &|d| cap_deck(d, data_high),
        &|d| cap_ctx(d, data_high),
        run_dir,
    )?;
    cap_result(&ctx, &deck, &m)
}

/// The high-impedance check of `c` with its enable pin held at
/// `enable_high` (true: the supply): the largest `|I|` (A) through the
/// source holding the output at half the supply in the steady part of each
/// data state, with `cond` written into the deck, in a new subfolder of
/// `run_dir`. Judge it with [`spec::highz_ok`].
pub fn highz_current(
    c: &TristateCell,
    enable_high: bool,
    cond: Condition,
    run_dir: &Path,
) -> Result<HighZCurrent, DirectError> {
    let stem = format!("ts_highz_{}_en{}", c.cell_short, u8::from(enable_high));
    let want = ["i_max_0", "i_min_0", "i_max_1", "i_min_1"];
    let (m, _, _) = run(
        c,
        cond,
        &stem,
        "tristate_highz.sp",
        &want,
        &[],
        &|d| highz_deck(d, enable_high),
        &|d| highz_ctx(d, enable_high),
        run_dir,
    )?;
    Ok(highz_result(&m))
}

/// The enable pin capacitance from the measurements `m` of the deck at
/// `deck` (supply `vdd` V, enable edge rising `en_rise`): the output rests
/// at the ground rail at `t.0` and at the supply at `t.1` (s), before the
/// disable edge; the source delivered the slew on both edges.
#[allow(clippy::too_many_arguments)]
fn pin_cap_result(
    ctx: &str,
    deck: &Path,
    out: &str,
    m: &BTreeMap<String, f64>,
    levels: &Levels,
    vdd: f64,
    en_rise: bool,
    slew_s: f64,
    t: (f64, f64),
) -> Result<PinCapPoint, DirectError> {
    check_settled(ctx, deck, out, vdd, 0.0, m["v_out_0"], t.0)?;
    check_settled(ctx, deck, out, vdd, vdd, m["v_out_1"], t.1)?;
    for (name, rise) in [("s_in_en", en_rise), ("s_in_dis", !en_rise)] {
        check_source_slew(
            ctx,
            deck,
            if rise { "rise" } else { "fall" },
            m[name],
            levels,
            slew_s,
        )?;
    }
    Ok(PinCapPoint {
        rise_f: m["c_rise"],
        fall_f: m["c_fall"],
    })
}

/// The enable pin's capacitance (F) of `c` on its rising and falling edge
/// (Liberty's `rise_capacitance`, `fall_capacitance`) at input slew
/// `slew_s` (s) and external load `load_f` (F), with the default hold
/// ([`enable_pin_cap_hold_s`]) after each edge; see
/// [`enable_pin_cap_with_hold`].
pub fn enable_pin_cap(
    c: &TristateCell,
    slew_s: f64,
    load_f: f64,
    cond: Condition,
    run_dir: &Path,
) -> Result<PinCapPoint, DirectError> {
    let hold_s = enable_pin_cap_hold_s(&c.corner.levels, slew_s, load_f);
    enable_pin_cap_with_hold(c, slew_s, load_f, hold_s, cond, run_dir)
}

/// The enable pin's capacitance (F) of `c` (see the module's rule) at input
/// slew `slew_s` (s), external load `load_f` (F) and hold `hold_s` (s)
/// after each edge's ramp, with `cond` written into the deck, in a new
/// subfolder of `run_dir`: the charge drawn from the enable source over
/// each edge's window, measured by ngspice's `INTEG`, over the supply.
pub fn enable_pin_cap_with_hold(
    c: &TristateCell,
    slew_s: f64,
    load_f: f64,
    hold_s: f64,
    cond: Condition,
    run_dir: &Path,
) -> Result<PinCapPoint, DirectError> {
    let levels = c.corner.levels;
    let en_rise = c.pins().enable_level(true);
    let t = PinCapTiming::new(&levels, slew_s, en_rise, hold_s);
    let stem = format!(
        "ts_pincap_{}_s{}_c{}_h{}",
        c.cell_short,
        num(slew_s),
        num(load_f),
        num(hold_s)
    );
    let want = [
        "q_en", "q_dis", "c_rise", "c_fall", "s_in_en", "s_in_dis", "v_out_0", "v_out_1",
    ];
    let (m, deck, ctx) = run(
        c,
        cond,
        &stem,
        "tristate_pincap.sp",
        &want,
        &[],
        &|d| enable_pin_cap_deck(d, slew_s, load_f, hold_s),
        &|d| pincap_ctx(d, slew_s, load_f, hold_s),
        run_dir,
    )?;
    pin_cap_result(
        &ctx,
        &deck,
        &c.output,
        &m,
        &levels,
        c.corner.vdd,
        en_rise,
        slew_s,
        (t.t1, t.t2),
    )
}

/// One stage output node's measurements in one run of
/// [`enable_stage_slews`] (V, s).
#[derive(Debug, Clone, Copy, PartialEq, Default)]
pub struct NodeRun {
    /// The node's value (V) at the start of the enable window (`t1`), at
    /// the start of the disable window (`t2`) and at the end of the run
    /// (`t_end`; not used for the three-state output).
    pub v: [f64; 3],
    /// Per window (enable, disable): the node's first rising transition
    /// between the slew thresholds after the window's start (s, not
    /// derated); `None`: ngspice found none.
    pub rise_s: [Option<f64>; 2],
    /// The same for the falling transition (s, not derated).
    pub fall_s: [Option<f64>; 2],
}

/// Why [`stage_rule`] gives a node no slews.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum StageRuleError {
    /// The node moved from one rail to the other in `window` (0: enable, 1:
    /// disable) of run `run` (0: function 1, 1: function 0) in the
    /// direction `rise`, but that window's transition was not measured.
    NotMeasured {
        run: usize,
        window: usize,
        rise: bool,
    },
    /// The node moves, but never in direction `rise` in either run.
    NoEdge { rise: bool },
}

impl std::fmt::Display for StageRuleError {
    fn fmt(&self, f: &mut std::fmt::Formatter<'_>) -> std::fmt::Result {
        let dir = |r: bool| if r { "rising" } else { "falling" };
        match *self {
            StageRuleError::NotMeasured { run, window, rise } => write!(
                f,
                "moved {} in the {} window of the function-{} run, but that transition between the slew thresholds was not measured",
                dir(rise),
                if window == 0 { "enable" } else { "disable" },
                1 - run
            ),
            StageRuleError::NoEdge { rise } => write!(
                f,
                "switches, but makes no {} transition in either run",
                dir(rise)
            ),
        }
    }
}

/// The session's stage rule of a three-state enable point
/// (`charact::tristate`, `enable_point`), as a pure function of the
/// measured values: `runs` are the node's measurements in the function-1
/// run, then the function-0 run; `is_output`: the node is the three-state
/// output (judged in the enable window only). In each run the node starts
/// at the rail of its value at `t1` (above 50 % of `vdd` V: the supply);
/// in each window it moved when the rail of its value at the window's end
/// differs from the rail it was at, rising if that is the supply, and its
/// slew is the window's measured transition of that direction over
/// `slew_derate`. Returns `None` (static) when it never moved, else (rise
/// slew, fall slew) (s): the first rising and the first falling motion in
/// the order (function-1 run, function-0 run; enable window, disable
/// window).
pub fn stage_rule(
    runs: [&NodeRun; 2],
    is_output: bool,
    vdd: f64,
    slew_derate: f64,
) -> Result<Option<(f64, f64)>, StageRuleError> {
    let high = |v: f64| v > 0.5 * vdd;
    let windows = if is_output { 1 } else { 2 };
    let mut motions: Vec<(bool, f64)> = Vec::new();
    for (run, r) in runs.iter().enumerate() {
        let mut from = high(r.v[0]);
        for window in 0..windows {
            let to = high(r.v[window + 1]);
            if to != from {
                let rise = to;
                let s = if rise {
                    r.rise_s[window]
                } else {
                    r.fall_s[window]
                };
                let s = s.ok_or(StageRuleError::NotMeasured { run, window, rise })?;
                motions.push((rise, s / slew_derate));
            }
            from = to;
        }
    }
    if motions.is_empty() {
        return Ok(None);
    }
    let first = |rise: bool| {
        motions
            .iter()
            .find(|(r, _)| *r == rise)
            .map(|(_, s)| *s)
            .ok_or(StageRuleError::NoEdge { rise })
    };
    Ok(Some((first(true)?, first(false)?)))
}

/// A stage output node of the stage-slew deck: its ngspice vector
/// ([`node_vector`]: `xdut.a_27_47#` for a net inside the cell, `z` for a
/// port) and whether it is the three-state output.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct StageNode {
    pub vector: String,
    pub is_output: bool,
}

impl StageNode {
    /// The output node of stage `st` of a cell whose three-state output is
    /// the port `output`.
    pub fn of(st: &Stage, output: &str) -> StageNode {
        StageNode {
            vector: node_vector(&st.output, st.output_is_port),
            is_output: st.output_is_port && st.output == output,
        }
    }
}

/// The `.meas` lines (each after a newline) of stage node `k` of the
/// stage-slew deck: `st<k>_v0`, `st<k>_v1`, `st<k>_v2` its value (V) at
/// `t1`, `t2` and `t_end` (s), and `st<k>_rise_w<w>`, `st<k>_fall_w<w>` its
/// first rising and falling transition between the slew thresholds after
/// window `w`'s start (s, not derated; window 0 from `t1`, window 1 from
/// `t2`). The three-state output has neither `st<k>_v2` nor window 1.
fn enable_stage_meas_lines(
    k: usize,
    node: &StageNode,
    l: &Levels,
    vdd: f64,
    t: (f64, f64, f64),
) -> String {
    let (r1, r2) = slew_levels(l, vdd, true);
    let (f1, f2) = slew_levels(l, vdd, false);
    let v = format!("v({})", node.vector);
    let (t1, t2, t_end) = t;
    let mut out = format!(
        "\n.meas tran st{k}_v0 FIND {v} AT={}\n.meas tran st{k}_v1 FIND {v} AT={}",
        num(t1),
        num(t2)
    );
    if !node.is_output {
        out.push_str(&format!("\n.meas tran st{k}_v2 FIND {v} AT={}", num(t_end)));
    }
    let windows: &[f64] = if node.is_output { &[t1] } else { &[t1, t2] };
    for (w, from) in windows.iter().enumerate() {
        let td = num(*from);
        out.push_str(&format!(
            "\n.meas tran st{k}_rise_w{w} TRIG {v} VAL={} TD={td} RISE=1 TARG {v} VAL={} TD={td} RISE=1\
             \n.meas tran st{k}_fall_w{w} TRIG {v} VAL={} TD={td} FALL=1 TARG {v} VAL={} TD={td} FALL=1",
            num(r1),
            num(r2),
            num(f1),
            num(f2),
        ));
    }
    out
}

/// The measurements of the stage-slew deck: (always wanted, optional: the
/// transitions, which a node that does not move in a window lacks).
fn enable_stage_meas_names(nodes: &[StageNode]) -> (Vec<String>, Vec<String>) {
    let mut want: Vec<String> = ["s_in_en", "s_in_dis", "v_out_0", "v_out_1"]
        .map(String::from)
        .to_vec();
    let mut optional = Vec::new();
    for (k, n) in nodes.iter().enumerate() {
        want.push(format!("st{k}_v0"));
        want.push(format!("st{k}_v1"));
        if !n.is_output {
            want.push(format!("st{k}_v2"));
        }
        for w in 0..if n.is_output { 1 } else { 2 } {
            optional.push(format!("st{k}_rise_w{w}"));
            optional.push(format!("st{k}_fall_w{w}"));
        }
    }
    (want, optional)
}

fn stages_ctx(d: &TristateDeck, high: bool, slew_s: f64, load_f: f64, hold_s: f64) -> String {
    let p = &d.pins;
    let off = u8::from(p.enable_level(false));
    format!(
        "cell {}, enable arc {}->{} stage slews ({} {}->{}->{}, {}), slew {:.3} ps, load {:.4} fF, hold {:.1} ps, offset {}",
        d.cell,
        p.enable,
        p.output,
        p.enable,
        off,
        1 - off,
        off,
        p.data_text(high),
        slew_s * 1e12,
        load_f * 1e15,
        hold_s * 1e12,
        d.offset
    )
}

/// Renders the stage-slew deck (`templates/direct/tristate_stages.sp`): the
/// enable pin-capacitance run's form ([`enable_pin_cap_deck`]) with the data
/// inputs at function `high` and the output pulled to the rail opposite
/// the driven one through [`spec::R_PULL_OHM`], at input slew `slew_s` (s),
/// external load `load_f` (F) and hold `hold_s` (s) after each edge, with
/// `nodes` measured ([`enable_stage_meas_lines`]).
pub fn enable_stages_deck(
    d: &TristateDeck,
    high: bool,
    slew_s: f64,
    load_f: f64,
    hold_s: f64,
    nodes: &[StageNode],
) -> Result<String, DirectError> {
    let ctx = stages_ctx(d, high, slew_s, load_f, hold_s);
    check_point_args(&ctx, slew_s, load_f)?;
    if !(hold_s.is_finite() && hold_s > 0.0) {
        return Err(DirectError::Input {
            ctx,
            what: "hold must be finite and positive".to_string(),
        });
    }
    if nodes.is_empty() {
        return Err(DirectError::Input {
            ctx,
            what: "no stage nodes given: the HCI weights need each stage's output slews"
                .to_string(),
        });
    }
    let all = dut_nodes(&ctx, d)?;
    let p = &d.pins;
    let (l, vdd) = (&d.levels, d.vdd);
    let on = p.enable_level(true);
    let t = PinCapTiming::new(l, slew_s, on, hold_s);
    let (e1, e2) = slew_levels(l, vdd, on);
    let (d1, d2) = slew_levels(l, vdd, !on);
    let off = u8::from(p.enable_level(false));
    let meas: String = nodes
        .iter()
        .enumerate()
        .map(|(k, n)| enable_stage_meas_lines(k, n, l, vdd, (t.t1, t.t2, t.t_end)))
        .collect();
    let mut vars = common_vars(d, &all);
    vars.extend([
        (
            "CASE",
            format!("{} {}", p.output, if high { "rises" } else { "falls" }),
        ),
        (
            "STATES",
            format!(
                "{} {}->{}->{}, {}",
                p.enable,
                off,
                1 - off,
                off,
                p.data_text(high)
            ),
        ),
        ("SLEW", num(slew_s)),
        ("LOAD", num(load_f)),
        ("HOLD", num(hold_s)),
        ("DATA", data_sources(p, high, vdd)),
        ("EN_OFF", num(level_v(!on, vdd))),
        ("EN_ON", num(level_v(on, vdd))),
        ("PULL_RAIL", if high { "VGND" } else { "VPWR" }.to_string()),
        ("RPULL", num(spec::R_PULL_OHM)),
        ("TR_EN", num(t.tr_en)),
        ("TR_DIS", num(t.tr_dis)),
        ("T1", num(t.t1)),
        ("T1_END", num(t.t1 + t.tr_en)),
        ("T2", num(t.t2)),
        ("T2_END", num(t.t2 + t.tr_dis)),
        ("T_END", num(t.t_end)),
        ("TSTOP", num(t.tstop)),
        ("TMAX", num(t.tmax)),
        ("EN_EDGE", edge_word(on).to_string()),
        ("DIS_EDGE", edge_word(!on).to_string()),
        ("SEN_FIRST", num(e1)),
        ("SEN_SECOND", num(e2)),
        ("SDIS_FIRST", num(d1)),
        ("SDIS_SECOND", num(d2)),
        ("STAGE_MEAS", meas.trim_start().to_string()),
    ]);
    render(
        ctx,
        "templates/direct/tristate_stages.sp",
        STAGES_TEMPLATE,
        &vars,
    )
}

/// Each stage of `c` with its devices and its output slews (s, the slew
/// thresholds' time over the slew derate) at input slew `slew_s` (s) and
/// external load `load_f` (F), fresh, by the session's rule (the module's
/// "Drive-case stage slews"): two runs of the stage-slew deck
/// ([`enable_stages_deck`], function 1 then function 0, hold
/// [`enable_pin_cap_hold_s`]) in new subfolders of `run_dir`, each node's
/// values and transitions from ngspice's `.meas`, the slews from
/// [`stage_rule`]. Every node must rest at a rail at `t1`; every node but
/// the output at a rail at `t2` and at `t_end`; the output at the opposite
/// rail at `t1` and at the driven rail at `t2`; the source must deliver the
/// slew on both edges. A static stage is `switching: false` with both slews
/// 0, as in the session.
pub fn enable_stage_slews(
    c: &TristateCell,
    stages: &[Stage],
    slew_s: f64,
    load_f: f64,
    run_dir: &Path,
) -> Result<Vec<StageSlews>, DirectError> {
    let fresh = Offset::fresh();
    let levels = c.corner.levels;
    let vdd = c.corner.vdd;
    let en_rise = c.pins().enable_level(true);
    let hold_s = enable_pin_cap_hold_s(&levels, slew_s, load_f);
    let t = PinCapTiming::new(&levels, slew_s, en_rise, hold_s);
    let nodes: Vec<StageNode> = stages
        .iter()
        .map(|st| StageNode::of(st, &c.output))
        .collect();
    let (want, optional) = enable_stage_meas_names(&nodes);
    let want: Vec<&str> = want.iter().map(String::as_str).collect();
    let optional: Vec<&str> = optional.iter().map(String::as_str).collect();
    let mut cases = Vec::with_capacity(2);
    for high in [true, false] {
        let stem = format!(
            "ts_stages_{}_{}_s{}_c{}",
            c.cell_short,
            if high { "rise" } else { "fall" },
            num(slew_s),
            num(load_f)
        );
        let (m, deck, ctx) = run(
            c,
            Condition::Offset(&fresh),
            &stem,
            "tristate_stages.sp",
            &want,
            &optional,
            &|d| enable_stages_deck(d, high, slew_s, load_f, hold_s, &nodes),
            &|d| stages_ctx(d, high, slew_s, load_f, hold_s),
            run_dir,
        )?;
        check_settled(
            &ctx,
            &deck,
            &c.output,
            vdd,
            level_v(!high, vdd),
            m["v_out_0"],
            t.t1,
        )?;
        check_settled(
            &ctx,
            &deck,
            &c.output,
            vdd,
            level_v(high, vdd),
            m["v_out_1"],
            t.t2,
        )?;
        for (name, rise) in [("s_in_en", en_rise), ("s_in_dis", !en_rise)] {
            check_source_slew(
                &ctx,
                &deck,
                if rise { "rise" } else { "fall" },
                m[name],
                &levels,
                slew_s,
            )?;
        }
        let rail = |v: f64| if v > 0.5 * vdd { vdd } else { 0.0 };
        let mut runs = Vec::with_capacity(nodes.len());
        for (k, n) in nodes.iter().enumerate() {
            let get = |q: &str| m[&format!("st{k}_{q}")];
            let v0 = get("v0");
            check_settled(&ctx, &deck, &n.vector, vdd, rail(v0), v0, t.t1)?;
            let (v1, v2) = if n.is_output {
                (get("v1"), 0.0)
            } else {
                let (v1, v2) = (get("v1"), get("v2"));
                check_settled(&ctx, &deck, &n.vector, vdd, rail(v1), v1, t.t2)?;
                check_settled(&ctx, &deck, &n.vector, vdd, rail(v2), v2, t.t_end)?;
                (v1, v2)
            };
            let opt = |q: &str| m.get(&format!("st{k}_{q}")).copied();
            runs.push(NodeRun {
                v: [v0, v1, v2],
                rise_s: [opt("rise_w0"), opt("rise_w1")],
                fall_s: [opt("fall_w0"), opt("fall_w1")],
            });
        }
        cases.push((runs, deck, ctx));
    }
    let mut out = Vec::with_capacity(stages.len());
    for (k, (st, n)) in stages.iter().zip(&nodes).enumerate() {
        let slews = stage_rule(
            [&cases[0].0[k], &cases[1].0[k]],
            n.is_output,
            vdd,
            levels.slew_derate,
        )
        .map_err(|e| {
            let (name, case) = match e {
                StageRuleError::NotMeasured { run, window, rise } => (
                    format!("st{k}_{}_w{window}", if rise { "rise" } else { "fall" }),
                    &cases[run],
                ),
                StageRuleError::NoEdge { rise } => (
                    format!("st{k}_{}_w0/w1", if rise { "rise" } else { "fall" }),
                    &cases[0],
                ),
            };
            DirectError::Meas {
                ctx: case.2.clone(),
                deck: case.1.display().to_string(),
                name: format!("{name} (stage node {}: {e})", n.vector),
                quote: case.1.parent().map(saved_quote).unwrap_or_default(),
            }
        })?;
        out.push(stage_slews(st, slews));
    }
    Ok(out)
}

/// The direct drive-case enable and disable points of `c` at input slew
/// `slew_s` (s) and external load `load_f` (F), in separate `ngspice -b`
/// processes in new subfolders of `run_dir`: the fresh stage slews of the
/// enable run ([`enable_stage_slews`]), each device's shift after `t_s`
/// seconds from [`ageing::device_shifts`] (BTI law `bti`, HCI law `hci`;
/// either may be absent), then the enable points (function 1 and 0) and
/// the disable points (0->Z and 1->Z) with those shifts written into the
/// deck ([`Condition::Shifts`], labelled as the session labels the drive
/// case). A disable point's stress is its enable arc's switching at the
/// same slew and load. Returns the shifts (V), the enable arc's
/// (`cell_rise`, `cell_fall`, `rise_transition`, `fall_transition`) and the
/// disable arc's (`cell_rise`, `cell_fall`) (s).
#[allow(clippy::too_many_arguments, clippy::type_complexity)]
pub fn drive_enable_disable(
    c: &TristateCell,
    stages: &[Stage],
    slew_s: f64,
    load_f: f64,
    bti: Option<&PowerLaw>,
    hci: Option<&HciLaw>,
    t_s: f64,
    run_dir: &Path,
) -> Result<(Vec<DeviceShift>, [f64; 4], [f64; 2]), DirectError> {
    let slews = enable_stage_slews(c, stages, slew_s, load_f, run_dir)?;
    let label = drive_label(t_s, hci.is_some());
    let shifts = ageing::device_shifts(bti, hci, t_s, &slews).map_err(|e| {
        let full = c.full();
        let d = c.deck(&full, Vec::new(), label.clone());
        DirectError::Input {
            ctx: enable_ctx(&d, true, slew_s, load_f),
            what: format!("per-device threshold shifts: {e}"),
        }
    })?;
    let cond = Condition::Shifts {
        label: &label,
        shifts: &shifts,
    };
    let hi = enable_point(c, true, slew_s, load_f, cond, run_dir)?;
    let lo = enable_point(c, false, slew_s, load_f, cond, run_dir)?;
    let zr = disable_point(c, false, slew_s, load_f, cond, run_dir)?;
    let zf = disable_point(c, true, slew_s, load_f, cond, run_dir)?;
    Ok((
        shifts,
        [hi.delay_s, lo.delay_s, hi.transition_s, lo.transition_s],
        [zr.delay_s, zf.delay_s],
    ))
}

#[cfg(test)]
mod tests {
    use super::*;

    const CELL: &str = "sky130_fd_sc_hd__ebufn_4";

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

    fn ports() -> Vec<String> {
        ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]
            .map(String::from)
            .to_vec()
    }

    fn data(v: bool) -> Vec<(String, bool)> {
        vec![("A".to_string(), v)]
    }

    /// The ebufn deck description with `ports`, `hi`, `lo` data states.
    fn deck<'a>(
        ports: &'a [String],
        hi: &'a [(String, bool)],
        lo: &'a [(String, bool)],
    ) -> TristateDeck<'a> {
        TristateDeck {
            cell: CELL,
            corner: "tt_025C_1v80",
            vdd: 1.8,
            temp_c: 25.0,
            levels: levels(),
            includes: vec![PathBuf::from("m/models_fet.spice")],
            ports,
            pins: Pins {
                output: "Z",
                enable: "TE_B",
                active_low: true,
                data_high: hi,
                data_low: lo,
            },
            offset: "fresh (dVth 0.00 mV on PMOS)".to_string(),
        }
    }

    fn no_placeholders(t: &str) {
        assert!(!t.contains("{{") && !t.contains("}}"), "{t}");
    }

    #[test]
    fn enable_deck_ramps_the_enable_pin_and_pulls_to_the_opposite_rail() {
        let (p, hi, lo) = (ports(), data(true), data(false));
        let d = deck(&p, &hi, &lo);
        let (slew, load) = (1e-10, 10.48e-15);
        // TE_B falls: 1e-10 s at 20-80 % is 1.6667e-10 s full swing.
        let tr = ramp_time(slew, 0.2, 0.8, 1.0);
        let t1 = 20e-12 + 0.5 * tr;
        let hold = tr + HOLD_BASE_S + HOLD_RC * R_HOLD_OHM * load;
        let t_end = t1 + tr + hold;
        let tmax = tr / 40.0;
        let t = enable_deck(&d, true, slew, load).unwrap();
        no_placeholders(&t);
        assert!(
            t.contains(&format!(
                "\nVen TE_B 0 PWL(0 1.8e0 {} 1.8e0 {} 0e0 {} 0e0)\n",
                num(t1),
                num(t1 + tr),
                num(t_end + tmax)
            )),
            "{t}"
        );
        assert!(t.contains("\nVdata_a A 0 1.8e0\n"), "{t}");
        assert!(
            t.contains("\nCload Z 0 1.048e-14\nRpull Z VGND 1e6\n"),
            "{t}"
        );
        assert!(
            t.contains("\nXdut A TE_B VGND VGND VPWR VPWR Z sky130_fd_sc_hd__ebufn_4\n"),
            "{t}"
        );
        assert!(
            t.contains(&format!(
                ".tran {} {} 0 {}\n",
                num(tmax),
                num(t_end + tmax),
                num(tmax)
            )),
            "{t}"
        );
        assert!(
            t.contains(".meas tran d_en TRIG v(TE_B) VAL=9e-1 FALL=1 TARG v(Z) VAL=9e-1 RISE=1\n"),
            "{t}"
        );
        let (lo, hi) = (num(0.2 * 1.8), num(0.8 * 1.8));
        assert!(
            t.contains(&format!(
                ".meas tran s_out TRIG v(Z) VAL={lo} RISE=1 TARG v(Z) VAL={hi} RISE=1\n"
            )),
            "{t}"
        );
        assert!(
            t.contains(&format!(
                ".meas tran s_in TRIG v(TE_B) VAL={hi} FALL=1 TARG v(TE_B) VAL={lo} FALL=1\n"
            )),
            "{t}"
        );
        assert!(
            t.contains(&format!(
                ".meas tran q_en INTEG i(Ven) FROM={} TO={}\n",
                num(t1),
                num(t_end)
            )),
            "{t}"
        );
        assert!(
            t.contains(&format!(".meas tran v_out_0 FIND v(Z) AT={}\n", num(t1))),
            "{t}"
        );
        assert!(
            t.contains(&format!(".meas tran v_out_1 FIND v(Z) AT={}\n", num(t_end))),
            "{t}"
        );
        assert!(
            t.contains("* cell sky130_fd_sc_hd__ebufn_4, enable TE_B->Z (Z rises; TE_B 1->0, A=1)"),
            "{t}"
        );
        // The falling case: data at function 0, pulled to VPWR, Z falls.
        let t = enable_deck(&d, false, slew, load).unwrap();
        assert!(t.contains("\nVdata_a A 0 0e0\n"), "{t}");
        assert!(t.contains("\nRpull Z VPWR 1e6\n"), "{t}");
        assert!(t.contains("TARG v(Z) VAL=9e-1 FALL=1\n"), "{t}");
        assert!(
            t.contains(&format!(
                ".meas tran s_out TRIG v(Z) VAL={hi} FALL=1 TARG v(Z) VAL={lo} FALL=1\n"
            )),
            "{t}"
        );
        // An active-high enable rises from 0.
        let mut h = d.clone();
        h.pins.active_low = false;
        let t = enable_deck(&h, true, slew, load).unwrap();
        assert!(
            t.contains(&format!("\nVen TE_B 0 PWL(0 0e0 {} 0e0 ", num(t1))),
            "{t}"
        );
        assert!(t.contains("TRIG v(TE_B) VAL=9e-1 RISE=1 TARG v(Z)"), "{t}");
    }

    #[test]
    fn disable_deck_holds_the_output_and_measures_in_the_control_section() {
        let (p, hi, lo) = (ports(), data(true), data(false));
        let mut d = deck(&p, &hi, &lo);
        // Unequal output thresholds: 0->Z holds at the rising one.
        d.levels.output_rise = 0.4;
        d.levels.output_fall = 0.6;
        let slew = 1e-10;
        let tr = ramp_time(slew, 0.2, 0.8, 1.0);
        let t1 = 20e-12 + 0.5 * tr;
        let hold = tr + HOLD_BASE_S + HOLD_RC * 1.0 * 1e-14;
        let t_end = t1 + tr + hold;
        let t = disable_deck(&d, false, slew, 1e-14).unwrap();
        no_placeholders(&t);
        assert!(
            t.contains(&format!(
                "\nVen TE_B 0 PWL(0 0e0 {} 0e0 {} 1.8e0 ",
                num(t1),
                num(t1 + tr)
            )),
            "{t}"
        );
        assert!(t.contains("\nVdata_a A 0 0e0\n"), "{t}");
        assert!(
            t.contains(&format!(
                "\nRhold Z zhold 1e0\nVhold zhold 0 {}\nCload Z 0 1e-14\n",
                num(0.4 * 1.8)
            )),
            "{t}"
        );
        let control = &t[t.find(".control").unwrap()..];
        assert!(
            control.starts_with(
                ".control\nset num_threads=1\nrun\necho Measurements for Transient Analysis"
            ),
            "{control}"
        );
        for l in [
            format!("meas tran i0 FIND i(vhold) AT={}\n", num(t1)),
            format!("meas tran i_end FIND i(vhold) AT={}\n", num(t_end)),
            format!(
                "meas tran s_in TRIG v(TE_B) VAL={} RISE=1 TARG v(TE_B) VAL={} RISE=1\n",
                num(0.2 * 1.8),
                num(0.8 * 1.8)
            ),
            "let i_abs = abs(i(vhold))\nlet i_level = 1e-1*abs(i0)\n".into(),
            format!(
                "meas tran d_dis TRIG v(TE_B) VAL=9e-1 RISE=1 TARG i_abs VAL=$&i_level FALL=1 TD={}\n.endc\n",
                num(t1)
            ),
        ] {
            assert!(control.contains(&l), "{l}\n{control}");
        }
        assert!(t.contains("disable TE_B->Z (0->Z; TE_B 0->1, A=0)"), "{t}");
        // 1->Z: data at function 1, held at the falling threshold.
        let t = disable_deck(&d, true, slew, 0.0).unwrap();
        assert!(t.contains("\nVdata_a A 0 1.8e0\n"), "{t}");
        assert!(
            t.contains(&format!("\nVhold zhold 0 {}\n", num(0.6 * 1.8))),
            "{t}"
        );
        assert_eq!(hold_level_v(&d.levels, true, 1.8), 0.6 * 1.8);
        assert_eq!(hold_level_v(&d.levels, false, 1.8), 0.4 * 1.8);
    }

    #[test]
    fn cap_and_highz_decks() {
        let (p, hi, lo) = (ports(), data(true), data(false));
        let d = deck(&p, &hi, &lo);
        let t = cap_deck(&d, true).unwrap();
        no_placeholders(&t);
        assert!(
            t.contains(
                "\nVdata_a A 0 1.8e0\n* enable pin held at its disabling value\nVen TE_B 0 1.8e0\n"
            ),
            "{t}"
        );
        // 0 until 1 ns, 20 ns ramp, 1 ns hold, 20 ns ramp, 1 ns hold.
        assert!(t.contains(
            "\nVz zsrc 0 PWL(0 0 1e-9 0 2.1e-8 1.8e0 2.2e-8 1.8e0 4.2e-8 0 4.305e-8 0)\nRhold Z zsrc 1e0\n"
        ), "{t}");
        assert!(
            t.contains(".meas tran q_rise INTEG i(Vz) FROM=1e-9 TO=2.1e-8\n"),
            "{t}"
        );
        assert!(
            t.contains(".meas tran q_fall INTEG i(Vz) FROM=2.2e-8 TO=4.2e-8\n"),
            "{t}"
        );
        assert!(
            t.contains(".meas tran c_rise PARAM='-q_rise/1.8e0'\n"),
            "{t}"
        );
        assert!(
            t.contains(
                ".meas tran i_high FIND i(Vz) AT=2.2e-8\n.meas tran i_low FIND i(Vz) AT=4.3e-8\n"
            ),
            "{t}"
        );
        assert!(t.contains("output Z capacitance (TE_B=1, A=1)"), "{t}");
        let t = highz_deck(&d, false).unwrap();
        no_placeholders(&t);
        assert!(t.contains("\nVen TE_B 0 0e0\n"), "{t}");
        assert!(
            t.contains("\nVdata_a A 0 PWL(0 0e0 2e-9 0e0 2.1e-9 1.8e0 4.11e-9 1.8e0)\n"),
            "{t}"
        );
        assert!(
            t.contains("\nRhold Z zhold 1e0\nVhold zhold 0 9e-1\n"),
            "{t}"
        );
        assert!(
            t.contains(".meas tran i_max_0 MAX i(Vhold) FROM=1e-9 TO=2e-9\n"),
            "{t}"
        );
        // The second window: a state's second half after the 0.1 ns ramp.
        let (w1, w2): (f64, f64) = (2.1e-9 + 1e-9, 2.1e-9 + 2e-9);
        assert!((w1 - 3.1e-9).abs() < 1e-20 && (w2 - 4.1e-9).abs() < 1e-20);
        assert!(
            t.contains(&format!(
                ".meas tran i_min_1 MIN i(Vhold) FROM={} TO={}\n",
                num(w1),
                num(w2)
            )),
            "{t}"
        );
        assert!(t.contains("output Z (TE_B=0; A=0 then A=1)"), "{t}");
    }

    #[test]
    fn enable_pin_cap_deck_makes_both_edges_and_integrates_each_window() {
        let (p, hi, lo) = (ports(), data(true), data(false));
        let d = deck(&p, &hi, &lo);
        let (slew, load) = (1e-10, 10.48e-15);
        // 1e-10 s at 20-80 % is 1.6667e-10 s full swing, either edge.
        let tr = ramp_time(slew, 0.2, 0.8, 1.0);
        let hold = enable_pin_cap_hold_s(&d.levels, slew, load);
        assert_eq!(hold, tr + HOLD_BASE_S + HOLD_RC * R_HOLD_OHM * load);
        let t1 = 20e-12 + 0.5 * tr;
        let t2 = t1 + tr + hold;
        let t_end = t2 + tr + hold;
        let tmax = tr / 40.0;
        let t = enable_pin_cap_deck(&d, slew, load, hold).unwrap();
        no_placeholders(&t);
        // TE_B (active low): 1.8 V, falls (enable), held, rises (disable).
        assert!(
            t.contains(&format!(
                "\nVen TE_B 0 PWL(0 1.8e0 {} 1.8e0 {} 0e0 {} 0e0 {} 1.8e0 {} 1.8e0)\n",
                num(t1),
                num(t1 + tr),
                num(t2),
                num(t2 + tr),
                num(t_end + tmax)
            )),
            "{t}"
        );
        assert!(t.contains("\nVdata_a A 0 1.8e0\n"), "{t}");
        assert!(
            t.contains("\nCload Z 0 1.048e-14\nRpull Z VGND 1e6\n"),
            "{t}"
        );
        assert!(
            t.contains("\nXdut A TE_B VGND VGND VPWR VPWR Z sky130_fd_sc_hd__ebufn_4\n"),
            "{t}"
        );
        assert!(
            t.contains(&format!(
                ".tran {} {} 0 {}\n",
                num(tmax),
                num(t_end + tmax),
                num(tmax)
            )),
            "{t}"
        );
        for l in [
            format!(".meas tran q_en INTEG i(Ven) FROM=0 TO={}\n", num(t2)),
            format!(
                ".meas tran q_dis INTEG i(Ven) FROM={} TO={}\n",
                num(t2),
                num(t_end)
            ),
            // The pin rises on the disable edge.
            ".meas tran c_rise PARAM='-q_dis/1.8e0'\n".into(),
            ".meas tran c_fall PARAM='q_en/1.8e0'\n".into(),
            format!(
                ".meas tran s_in_en TRIG v(TE_B) VAL={} FALL=1 TARG v(TE_B) VAL={} FALL=1\n",
                num(0.8 * 1.8),
                num(0.2 * 1.8)
            ),
            format!(
                ".meas tran s_in_dis TRIG v(TE_B) VAL={} RISE=1 TARG v(TE_B) VAL={} RISE=1\n",
                num(0.2 * 1.8),
                num(0.8 * 1.8)
            ),
            format!(".meas tran v_out_0 FIND v(Z) AT={}\n", num(t1)),
            format!(".meas tran v_out_1 FIND v(Z) AT={}\n", num(t2)),
        ] {
            assert!(t.contains(&l), "{l}\n{t}");
        }
        assert!(
            t.contains("* cell sky130_fd_sc_hd__ebufn_4, pin TE_B capacitance (TE_B 1->0->1, A=1)"),
            "{t}"
        );
        // An active-high enable rises first: its rising window is the first.
        let mut h = d.clone();
        h.pins.active_low = false;
        let t = enable_pin_cap_deck(&h, slew, load, hold).unwrap();
        assert!(
            t.contains(&format!(
                "\nVen TE_B 0 PWL(0 0e0 {} 0e0 {} 1.8e0 {} 1.8e0 ",
                num(t1),
                num(t1 + tr),
                num(t2)
            )),
            "{t}"
        );
        assert!(t.contains(".meas tran c_rise PARAM='-q_en/1.8e0'\n"), "{t}");
        assert!(t.contains(".meas tran c_fall PARAM='q_dis/1.8e0'\n"), "{t}");
        assert!(t.contains("(TE_B 0->1->0, A=1)"), "{t}");
        // A longer hold moves the second edge and both window ends.
        let t = enable_pin_cap_deck(&d, slew, load, 2.0 * hold).unwrap();
        let t2b = t1 + tr + 2.0 * hold;
        assert!(
            t.contains(&format!(
                ".meas tran q_dis INTEG i(Ven) FROM={} TO={}\n",
                num(t2b),
                num(t2b + tr + 2.0 * hold)
            )),
            "{t}"
        );
        for bad in [0.0, -1e-9, f64::NAN] {
            let e = enable_pin_cap_deck(&d, slew, load, bad)
                .unwrap_err()
                .to_string();
            assert!(e.contains("hold must be finite and positive"), "{e}");
        }
    }

    fn stage_nodes() -> Vec<StageNode> {
        let st = |output: &str, is_port: bool| Stage {
            output: output.to_string(),
            output_is_port: is_port,
            devices: Vec::new(),
            inputs: Vec::new(),
            internal: Vec::new(),
        };
        vec![
            StageNode::of(&st("a_214_47#", false), "Z"),
            StageNode::of(&st("a_27_47#", false), "Z"),
            StageNode::of(&st("Z", true), "Z"),
        ]
    }

    #[test]
    fn stages_deck_measures_each_node_in_each_window() {
        let (p, hi, lo) = (ports(), data(true), data(false));
        let d = deck(&p, &hi, &lo);
        let nodes = stage_nodes();
        assert_eq!(
            nodes,
            vec![
                StageNode {
                    vector: "xdut.a_214_47#".into(),
                    is_output: false
                },
                StageNode {
                    vector: "xdut.a_27_47#".into(),
                    is_output: false
                },
                StageNode {
                    vector: "z".into(),
                    is_output: true
                },
            ]
        );
        let (slew, load) = (1e-10, 10.48e-15);
        let tr = ramp_time(slew, 0.2, 0.8, 1.0);
        let hold = enable_pin_cap_hold_s(&d.levels, slew, load);
        let t1 = 20e-12 + 0.5 * tr;
        let t2 = t1 + tr + hold;
        let t_end = t2 + tr + hold;
        let tmax = tr / 40.0;
        let (lo20, hi80) = (num(0.2 * 1.8), num(0.8 * 1.8));
        for high in [true, false] {
            let t = enable_stages_deck(&d, high, slew, load, hold, &nodes).unwrap();
            no_placeholders(&t);
            // The pin-capacitance run's edges: TE_B falls, held, rises.
            assert!(
                t.contains(&format!(
                    "\nVen TE_B 0 PWL(0 1.8e0 {} 1.8e0 {} 0e0 {} 0e0 {} 1.8e0 {} 1.8e0)\n",
                    num(t1),
                    num(t1 + tr),
                    num(t2),
                    num(t2 + tr),
                    num(t_end + tmax)
                )),
                "{t}"
            );
            let (a, rail) = if high {
                ("1.8e0", "VGND")
            } else {
                ("0e0", "VPWR")
            };
            assert!(t.contains(&format!("\nVdata_a A 0 {a}\n")), "{t}");
            assert!(
                t.contains(&format!("\nCload Z 0 1.048e-14\nRpull Z {rail} 1e6\n")),
                "{t}"
            );
            assert!(
                t.contains("\nXdut A TE_B VGND VGND VPWR VPWR Z sky130_fd_sc_hd__ebufn_4\n"),
                "{t}"
            );
            assert!(
                t.contains(&format!(
                    "\n* cell sky130_fd_sc_hd__ebufn_4, enable TE_B->Z then disable (Z {}; TE_B 1->0->1, A={}), corner tt_025C_1v80\n",
                    if high { "rises" } else { "falls" },
                    u8::from(high)
                )),
                "{t}"
            );
            let mut lines = vec![
                format!(
                    ".meas tran s_in_en TRIG v(TE_B) VAL={hi80} FALL=1 TARG v(TE_B) VAL={lo20} FALL=1\n"
                ),
                format!(
                    ".meas tran s_in_dis TRIG v(TE_B) VAL={lo20} RISE=1 TARG v(TE_B) VAL={hi80} RISE=1\n"
                ),
                format!(".meas tran v_out_0 FIND v(Z) AT={}\n", num(t1)),
                format!(".meas tran v_out_1 FIND v(Z) AT={}\n", num(t2)),
            ];
            // An internal net, `#` kept: three values, both windows.
            for (k, v) in [(0, "v(xdut.a_214_47#)"), (1, "v(xdut.a_27_47#)")] {
                lines.push(format!(".meas tran st{k}_v0 FIND {v} AT={}\n", num(t1)));
                lines.push(format!(".meas tran st{k}_v1 FIND {v} AT={}\n", num(t2)));
                lines.push(format!(".meas tran st{k}_v2 FIND {v} AT={}\n", num(t_end)));
                for (w, td) in [(0, num(t1)), (1, num(t2))] {
                    lines.push(format!(
                        ".meas tran st{k}_rise_w{w} TRIG {v} VAL={lo20} TD={td} RISE=1 TARG {v} VAL={hi80} TD={td} RISE=1\n"
                    ));
                    lines.push(format!(
                        ".meas tran st{k}_fall_w{w} TRIG {v} VAL={hi80} TD={td} FALL=1 TARG {v} VAL={lo20} TD={td} FALL=1\n"
                    ));
                }
            }
            // The output: the enable window only.
            lines.push(format!(".meas tran st2_v0 FIND v(z) AT={}\n", num(t1)));
            lines.push(format!(".meas tran st2_v1 FIND v(z) AT={}\n", num(t2)));
            lines.push(format!(
                ".meas tran st2_rise_w0 TRIG v(z) VAL={lo20} TD={} RISE=1 TARG v(z) VAL={hi80} TD={} RISE=1\n",
                num(t1),
                num(t1)
            ));
            for l in &lines {
                assert!(t.contains(l.as_str()), "{l}\n{t}");
            }
            for absent in ["st2_v2", "st2_rise_w1", "st2_fall_w1"] {
                assert!(!t.contains(absent), "{absent}\n{t}");
            }
            // Every measurement the deck has is wanted or optional, and
            // every name asked for is in the deck.
            let (want, optional) = enable_stage_meas_names(&nodes);
            let in_deck: BTreeSet<&str> = t
                .lines()
                .filter_map(|l| l.strip_prefix(".meas tran "))
                .map(|l| l.split_whitespace().next().unwrap())
                .collect();
            let asked: BTreeSet<&str> = want.iter().chain(&optional).map(String::as_str).collect();
            assert_eq!(in_deck, asked);
            assert_eq!(want.len() + optional.len(), asked.len());
            assert!(
                optional
                    .iter()
                    .all(|n| n.contains("_rise_w") || n.contains("_fall_w"))
            );
        }
        // Errors: no nodes, a bad hold, a bad slew.
        let e = enable_stages_deck(&d, true, slew, load, hold, &[])
            .unwrap_err()
            .to_string();
        assert!(
            e.contains("no stage nodes given")
                && e.starts_with(
                    "cell sky130_fd_sc_hd__ebufn_4, enable arc TE_B->Z stage slews (TE_B 1->0->1, A=1), slew 100.000 ps"
                ),
            "{e}"
        );
        for bad in [0.0, f64::NAN] {
            let e = enable_stages_deck(&d, true, slew, load, bad, &nodes)
                .unwrap_err()
                .to_string();
            assert!(e.contains("hold must be finite and positive"), "{e}");
        }
        let e = enable_stages_deck(&d, false, -1e-10, load, hold, &nodes)
            .unwrap_err()
            .to_string();
        assert!(e.contains("slew must be") && e.contains("A=0"), "{e}");
    }

    fn node_run(v: [f64; 3], rise: [Option<f64>; 2], fall: [Option<f64>; 2]) -> NodeRun {
        NodeRun {
            v,
            rise_s: rise,
            fall_s: fall,
        }
    }

    #[test]
    fn stage_rule_is_the_sessions() {
        let vdd = 1.8;
        // Slews are divided by the derate.
        let dr = 0.5;
        // The enable pin's inverter: rises on the enable edge and falls on
        // the disable edge in both runs; the function-1 run's come first.
        let a = node_run([0.0, 1.8, 0.0], [Some(10e-12), None], [None, Some(20e-12)]);
        let b = node_run([0.0, 1.8, 0.0], [Some(11e-12), None], [None, Some(21e-12)]);
        assert_eq!(
            stage_rule([&a, &b], false, vdd, dr),
            Ok(Some((20e-12, 40e-12)))
        );
        assert_eq!(
            stage_rule([&b, &a], false, vdd, dr),
            Ok(Some((22e-12, 42e-12)))
        );
        // The run comes before the window: a rise in the first run's
        // disable window beats one in the second run's enable window.
        let c = node_run([1.8, 0.0, 1.8], [None, Some(30e-12)], [Some(31e-12), None]);
        let e = node_run([0.0, 1.8, 0.0], [Some(40e-12), None], [None, Some(41e-12)]);
        assert_eq!(
            stage_rule([&c, &e], false, vdd, 1.0),
            Ok(Some((30e-12, 31e-12)))
        );
        assert_eq!(
            stage_rule([&e, &c], false, vdd, 1.0),
            Ok(Some((40e-12, 41e-12)))
        );
        // Only the first of each direction counts: a rise in each run.
        let up = node_run([0.0, 1.8, 1.8], [Some(50e-12), None], [None, None]);
        let down = node_run([1.8, 0.0, 0.0], [None, None], [Some(60e-12), None]);
        let up2 = node_run([0.0, 1.8, 1.8], [Some(55e-12), None], [None, None]);
        assert_eq!(
            stage_rule([&up, &down], false, vdd, 1.0),
            Ok(Some((50e-12, 60e-12)))
        );
        assert_eq!(
            stage_rule([&down, &up], false, vdd, 1.0),
            Ok(Some((50e-12, 60e-12)))
        );
        // The output: the disable window is not judged (it floats). As an
        // internal node the same numbers take the first run's disable-window
        // fall.
        let zh = node_run([0.0, 1.8, 0.3], [Some(70e-12), None], [None, Some(99e-12)]);
        let zl = node_run([1.8, 0.0, 1.5], [None, Some(98e-12)], [Some(80e-12), None]);
        assert_eq!(
            stage_rule([&zh, &zl], true, vdd, 1.0),
            Ok(Some((70e-12, 80e-12)))
        );
        assert_eq!(
            stage_rule([&zl, &zh], true, vdd, 1.0),
            Ok(Some((70e-12, 80e-12)))
        );
        assert_eq!(
            stage_rule([&zh, &zl], false, vdd, 1.0),
            Ok(Some((70e-12, 99e-12)))
        );
        // Static: the rails never change; a transition ngspice found (a
        // glitch) is not a motion. Exactly half the supply is the low rail.
        let still = node_run([0.0, 0.9, 0.1], [Some(1e-12), None], [Some(2e-12), None]);
        let still_hi = node_run([1.8, 1.7, 1.8], [None; 2], [None; 2]);
        assert_eq!(stage_rule([&still, &still_hi], false, vdd, 1.0), Ok(None));
        let moved = node_run(
            [0.0, 0.9 + 1e-9, 0.1],
            [Some(1e-12), None],
            [None, Some(2e-12)],
        );
        assert_eq!(
            stage_rule([&moved, &still], false, vdd, 1.0),
            Ok(Some((1e-12, 2e-12)))
        );
        // Errors: a motion whose transition was not measured, named by run,
        // window and direction; a node that moves one way only.
        let unmeasured = node_run([0.0, 1.8, 0.0], [Some(1e-12), None], [None, None]);
        let err = stage_rule([&still, &unmeasured], false, vdd, 1.0).unwrap_err();
        assert_eq!(
            err,
            StageRuleError::NotMeasured {
                run: 1,
                window: 1,
                rise: false
            }
        );
        assert_eq!(
            err.to_string(),
            "moved falling in the disable window of the function-0 run, but that transition between the slew thresholds was not measured"
        );
        let err = stage_rule([&up, &up2], false, vdd, 1.0).unwrap_err();
        assert_eq!(err, StageRuleError::NoEdge { rise: false });
        assert_eq!(
            err.to_string(),
            "switches, but makes no falling transition in either run"
        );
        assert_eq!(
            stage_rule([&down, &still], false, vdd, 1.0),
            Err(StageRuleError::NoEdge { rise: true })
        );
    }

    #[test]
    fn pin_cap_results() {
        let deck = Path::new("d/tristate_pincap.sp");
        let l = levels();
        let slew = 1e-10;
        let m = meas(&[
            ("c_rise", 7.1e-15),
            ("c_fall", 7.4e-15),
            ("s_in_en", 1e-10),
            ("s_in_dis", 1e-10),
            ("v_out_0", 1e-6),
            ("v_out_1", 1.8),
        ]);
        let p = pin_cap_result("ctx", deck, "Z", &m, &l, 1.8, false, slew, (1e-10, 2e-9)).unwrap();
        assert_eq!((p.rise_f, p.fall_f), (7.1e-15, 7.4e-15));
        // Z not at the driven rail before the disable edge.
        let mut m1 = m.clone();
        m1.insert("v_out_1".into(), 1.5);
        let e = pin_cap_result("ctx", deck, "Z", &m1, &l, 1.8, false, slew, (1e-10, 2e-9))
            .unwrap_err()
            .to_string();
        assert!(e.starts_with("ctx") && e.contains("Z"), "{e}");
        assert!(matches!(
            pin_cap_result("ctx", deck, "Z", &m1, &l, 1.8, false, slew, (1e-10, 2e-9)),
            Err(DirectError::NotSettled { .. })
        ));
        // Z not at the opposite rail before the enable edge.
        let mut m0 = m.clone();
        m0.insert("v_out_0".into(), 0.3);
        assert!(matches!(
            pin_cap_result("ctx", deck, "Z", &m0, &l, 1.8, false, slew, (1e-10, 2e-9)),
            Err(DirectError::NotSettled { .. })
        ));
        // The source's slew on the disable edge (rising for TE_B).
        let mut ms = m.clone();
        ms.insert("s_in_dis".into(), 1.2e-10);
        let e = pin_cap_result("ctx", deck, "Z", &ms, &l, 1.8, false, slew, (1e-10, 2e-9))
            .unwrap_err()
            .to_string();
        assert!(e.contains("rise slew measured"), "{e}");
    }

    #[test]
    fn pins_must_match_the_ports() {
        let (p, hi, lo) = (ports(), data(true), data(false));
        let d = deck(&p, &hi, &lo);
        let e = |d: &TristateDeck| enable_deck(d, true, 1e-10, 1e-15).unwrap_err().to_string();
        // A port the deck cannot place.
        let p2: Vec<String> = ["A", "B", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]
            .map(String::from)
            .to_vec();
        let m = e(&TristateDeck {
            ports: &p2,
            ..d.clone()
        });
        assert!(
            m.contains("port `B`") && m.contains("enable arc TE_B->Z (Z rises: TE_B 1->0, A=1)"),
            "{m}"
        );
        // A pin that is no port.
        let mut x = d.clone();
        x.pins.enable = "OE";
        let m = e(&x);
        assert!(m.contains("port `TE_B`"), "{m}");
        let mut x = d.clone();
        x.ports = &p2[..];
        let hb = vec![("A".to_string(), true), ("C".to_string(), true)];
        let lb = vec![("A".to_string(), false), ("C".to_string(), false)];
        x.pins.data_high = &hb;
        x.pins.data_low = &lb;
        let m = e(&x);
        assert!(m.contains("port `B`"), "{m}");
        // Data states naming different pins, a pin twice, the output as data.
        let b = vec![("B".to_string(), false)];
        let m = e(&TristateDeck {
            pins: Pins {
                data_low: &b,
                ..d.pins
            },
            ..d.clone()
        });
        assert!(m.contains("different pins"), "{m}");
        let twice = vec![("A".to_string(), true), ("A".to_string(), false)];
        let m = e(&TristateDeck {
            pins: Pins {
                data_high: &twice,
                ..d.pins
            },
            ..d.clone()
        });
        assert!(m.contains("twice"), "{m}");
        let z = vec![("Z".to_string(), true)];
        let m = e(&TristateDeck {
            pins: Pins {
                data_high: &z,
                data_low: &z,
                ..d.pins
            },
            ..d.clone()
        });
        assert!(m.contains("pin Z is the output"), "{m}");
        // Bad slew or load.
        let m = enable_deck(&d, true, 0.0, 1e-15).unwrap_err().to_string();
        assert!(m.contains("slew must be"), "{m}");
        let m = disable_deck(&d, true, 1e-10, f64::NAN)
            .unwrap_err()
            .to_string();
        assert!(
            m.contains("slew must be") && m.contains("disable arc TE_B->Z (1->Z"),
            "{m}"
        );
    }

    fn meas(kv: &[(&str, f64)]) -> BTreeMap<String, f64> {
        kv.iter().map(|(k, v)| (k.to_string(), *v)).collect()
    }

    #[test]
    fn enable_results_settle_and_derate() {
        let mut l = levels();
        l.slew_derate = 0.5;
        let deck = Path::new("d/tristate_enable.sp");
        let good = meas(&[
            ("d_en", 1.2e-10),
            ("s_out", 4e-11),
            ("s_in", 0.5e-10),
            ("q_en", 1.1e-14),
            ("v_out_0", 0.001),
            ("v_out_1", 1.799),
        ]);
        let p = enable_result(
            "ctx",
            deck,
            "Z",
            &good,
            &l,
            1.8,
            true,
            false,
            1e-10,
            (1e-10, 2e-9),
        )
        .unwrap();
        assert_eq!(
            p,
            EnablePoint {
                delay_s: 1.2e-10,
                transition_s: 8e-11,
                enable_charge_c: -1.1e-14
            }
        );
        // Not at the opposite rail before the edge, not at the driven one after.
        let mut m = good.clone();
        m.insert("v_out_0".into(), 0.0091);
        let e = enable_result(
            "ctx",
            deck,
            "Z",
            &m,
            &l,
            1.8,
            true,
            false,
            1e-10,
            (1e-10, 2e-9),
        )
        .unwrap_err()
        .to_string();
        assert!(
            e.starts_with("ctx: output `Z` did not settle") && e.contains("of 0.0000 V"),
            "{e}"
        );
        let mut m = good.clone();
        m.insert("v_out_1".into(), 1.79);
        let e = enable_result(
            "ctx",
            deck,
            "Z",
            &m,
            &l,
            1.8,
            true,
            false,
            1e-10,
            (1e-10, 2e-9),
        )
        .unwrap_err()
        .to_string();
        assert!(e.contains("of 1.8000 V"), "{e}");
        // The falling case reads the rails the other way round.
        assert!(
            enable_result(
                "ctx",
                deck,
                "Z",
                &good,
                &l,
                1.8,
                false,
                false,
                1e-10,
                (1e-10, 2e-9)
            )
            .is_err()
        );
        // A source slew off by more than the gate.
        let mut m = good.clone();
        m.insert("s_in".into(), 0.52e-10);
        let e = enable_result(
            "ctx",
            deck,
            "Z",
            &m,
            &l,
            1.8,
            true,
            false,
            1e-10,
            (1e-10, 2e-9),
        )
        .unwrap_err()
        .to_string();
        assert!(e.contains("fall slew measured"), "{e}");
    }

    #[test]
    fn disable_results_handle_both_signs_and_gate_i0() {
        let l = levels();
        let deck = Path::new("d/tristate_disable.sp");
        let m0 = meas(&[
            ("i0", -6.4e-4),
            ("i_end", 5e-9),
            ("s_in", 1e-10),
            ("d_dis", 6.1e-11),
        ]);
        let p = disable_result("ctx", deck, &m0, &l, false, true, 1e-10).unwrap();
        assert_eq!(
            p,
            DisablePoint {
                delay_s: 6.1e-11,
                i0_a: -6.4e-4,
                i_end_a: 5e-9
            }
        );
        // 1->Z pushes current into the held node; a negative delay is kept.
        let m1 = meas(&[
            ("i0", 2.1e-4),
            ("i_end", -2e-9),
            ("s_in", 1e-10),
            ("d_dis", -1.08e-10),
        ]);
        let p = disable_result("ctx", deck, &m1, &l, true, true, 1e-10).unwrap();
        assert_eq!(p.delay_s, -1.08e-10);
        // The wrong sign: the cell drives the other value.
        let e = disable_result("ctx", deck, &m1, &l, false, true, 1e-10)
            .unwrap_err()
            .to_string();
        assert!(
            e.contains("drives the output high where the case needs it low")
                && e.contains("d/tristate_disable.sp"),
            "{e}"
        );
        let e = disable_result("ctx", deck, &m0, &l, true, true, 1e-10)
            .unwrap_err()
            .to_string();
        assert!(
            e.contains("drives the output low where the case needs it high"),
            "{e}"
        );
        // |I0| just past and just inside the gate, either sign.
        let min = spec::DISABLE_I0_MIN_A;
        for (i0, from_high) in [(-0.999 * min, false), (0.999 * min, true)] {
            let mut m = m0.clone();
            m.insert("i0".into(), i0);
            let e = disable_result("ctx", deck, &m, &l, from_high, true, 1e-10)
                .unwrap_err()
                .to_string();
            assert!(
                e.starts_with("ctx: current through the hold source before the edge")
                    && e.contains("not driven"),
                "{e}"
            );
            m.insert("i0".into(), i0 / 0.999 * 1.001);
            assert!(disable_result("ctx", deck, &m, &l, from_high, true, 1e-10).is_ok());
        }
        // |I| never fell: the delay's measurement failed, an error naming it.
        let mut m = m0.clone();
        m.remove("d_dis");
        let e = disable_result("ctx", deck, &m, &l, false, true, 1e-10)
            .unwrap_err()
            .to_string();
        assert!(
            e.contains("measurement `d_dis (|I| never fell to 0.1 of |I0| = 6.4000e-4 A"),
            "{e}"
        );
        // Still driving at the end.
        let mut m = m0.clone();
        m.insert("i_end".into(), -1.001e-6);
        let e = disable_result("ctx", deck, &m, &l, false, true, 1e-10)
            .unwrap_err()
            .to_string();
        assert!(e.contains("did not go to high impedance"), "{e}");
        // The source's slew.
        let mut m = m0.clone();
        m.insert("s_in".into(), 1.2e-10);
        let e = disable_result("ctx", deck, &m, &l, false, true, 1e-10)
            .unwrap_err()
            .to_string();
        assert!(e.contains("rise slew measured"), "{e}");
    }

    #[test]
    fn cap_and_highz_results() {
        let deck = Path::new("d/tristate_cap.sp");
        let m = meas(&[
            ("c_rise", 5.2e-15),
            ("c_fall", 5.1e-15),
            ("i_high", 3e-12),
            ("i_low", -2e-12),
        ]);
        let p = cap_result("ctx", deck, &m).unwrap();
        assert_eq!((p.rise_f, p.fall_f), (5.2e-15, 5.1e-15));
        for k in ["i_high", "i_low"] {
            let mut m = m.clone();
            m.insert(k.into(), -1.001e-6);
            let e = cap_result("ctx", deck, &m).unwrap_err().to_string();
            assert!(e.contains("not in high impedance"), "{e}");
        }
        let h = highz_result(&meas(&[
            ("i_max_0", 1e-12),
            ("i_min_0", -7e-12),
            ("i_max_1", 5.7e-9),
            ("i_min_1", 1e-9),
        ]));
        assert_eq!(
            h,
            HighZCurrent {
                data_low_a: 7e-12,
                data_high_a: 5.7e-9
            }
        );
        assert_eq!(h.largest_a(), 5.7e-9);
        assert!(spec::highz_ok(h.largest_a()));
        let h = highz_result(&meas(&[
            ("i_max_0", -6.3e-4),
            ("i_min_0", -6.4e-4),
            ("i_max_1", 2.1e-4),
            ("i_min_1", 2.0e-4),
        ]));
        assert_eq!(h.largest_a(), 6.4e-4);
        assert!(!spec::highz_ok(h.largest_a()));
    }

    /// The measurement form of the disable deck (`meas` commands after
    /// `run` in the `.control` section, a level passed by `$&`), in
    /// `ngspice -b` on a resistor and a ramp: results are read after the
    /// echoed heading, and a failed `meas` is an error naming it unless it
    /// is optional.
    #[test]
    fn control_section_meas_values_and_failures() {
        let dir = std::env::temp_dir().join(format!(
            "riage_tristate_meas_{}_{:?}",
            std::process::id(),
            std::time::SystemTime::now()
                .duration_since(std::time::UNIX_EPOCH)
                .unwrap()
        ));
        std::fs::create_dir_all(&dir).unwrap();
        let deck = |level: &str| {
            format!(
                "* control-section meas\nV1 a 0 PWL(0 0 1e-9 1)\nR1 a 0 1e3\n.tran 1e-11 2e-9\n\
                 .control\nrun\necho Measurements for Transient Analysis (riage)\n\
                 meas tran half WHEN v(a)=0.5 RISE=1\nlet lvl = {level}*1\n\
                 meas tran d_dis TRIG v(a) VAL=0.5 RISE=1 TARG v(a) VAL=$&lvl RISE=1\n.endc\n.end\n"
            )
        };
        write("t", &dir.join("ok.sp"), &deck("0.25")).unwrap();
        let m = run_ngspice_opt("t", &dir, "ok.sp", &["half", "d_dis"], &[]).unwrap();
        assert!((m["half"] - 0.5e-9).abs() < 1e-15, "{m:?}");
        // TARG before TRIG: a negative value, kept.
        assert!((m["d_dis"] + 0.25e-9).abs() < 1e-15, "{m:?}");
        write("t", &dir.join("bad.sp"), &deck("2")).unwrap();
        let e = run_ngspice_opt("t", &dir, "bad.sp", &["half", "d_dis"], &[]).unwrap_err();
        assert!(
            matches!(&e, DirectError::Meas { name, .. } if name == "d_dis"),
            "{e}"
        );
        let m = run_ngspice_opt("t", &dir, "bad.sp", &["half"], &["d_dis"]).unwrap();
        assert!(m.contains_key("half") && !m.contains_key("d_dis"), "{m:?}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    /// Planted "cells" made of one resistor, run in `ngspice -b`: an output
    /// that never lets go makes the disable measurement fail (an error
    /// naming it, not a value), one too weak to be a driver fails the I0
    /// gate, one driving the other rail the sign check, and an enable that
    /// never drives the output fails its delay.
    #[test]
    fn planted_cells_are_errors() {
        let kit = Kit::from_env("sky130A", "sky130_fd_sc_hd").unwrap();
        let corner = Corner::from_kit(&kit, "tt_025C_1v80").unwrap();
        let dir = std::env::temp_dir().join(format!(
            "riage_tristate_unit_{}_{:?}",
            std::process::id(),
            std::time::SystemTime::now()
                .duration_since(std::time::UNIX_EPOCH)
                .unwrap()
        ));
        std::fs::create_dir_all(&dir).unwrap();
        let fresh = Offset::fresh();
        let plant = |name: &str, r: &str| {
            let p = dir.join(format!("{name}.spice"));
            std::fs::write(
                &p,
                format!(".subckt {CELL} A TE_B VGND VNB VPB VPWR Z\nR1 {r}\n.ends\n"),
            )
            .unwrap();
            p
        };
        let run = |net: &Path, from_high: bool| {
            let c = TristateCell::ebufn(&kit, &corner, "ebufn_4", net).unwrap();
            disable_point(&c, from_high, 1e-10, 0.0, (&fresh).into(), &dir)
                .unwrap_err()
                .to_string()
        };
        let e = run(&plant("stuck", "Z VGND 1k"), false);
        eprintln!("stuck: {e}");
        assert!(
            e.contains("measurement `d_dis (|I| never fell to 0.1 of |I0| = 8.991")
                && e.starts_with(
                    "cell sky130_fd_sc_hd__ebufn_4, disable arc TE_B->Z (0->Z: TE_B 0->1, A=0), slew 100.000 ps, load 0.0000 fF, offset fresh"
                ),
            "{e}"
        );
        let e = run(&plant("weak", "Z VGND 1e6"), false);
        assert!(e.contains("|I0| = 9.") && e.contains("not driven"), "{e}");
        let e = run(&plant("weak_high", "Z VPWR 1e6"), true);
        assert!(e.contains("|I0| = 9.") && e.contains("not driven"), "{e}");
        let e = run(&plant("other", "Z VPWR 1k"), false);
        assert!(e.contains("drives the output high"), "{e}");
        // Aged: a netlist without a PMOS cannot take a PMOS offset.
        let aged = Offset {
            label: "p50mV".into(),
            stress_s: None,
            dvth: 0.05,
            drive: None,
        };
        let stuck = dir.join("stuck.spice");
        let c = TristateCell::ebufn(&kit, &corner, "ebufn_4", &stuck).unwrap();
        let e = disable_point(&c, false, 1e-10, 0.0, (&aged).into(), &dir)
            .unwrap_err()
            .to_string();
        assert!(
            e.contains("offset p50mV") && e.contains("no transistor the offset targets"),
            "{e}"
        );
        // Enable: Z stays at its pull's rail, so its delay never ends.
        let e = enable_point(&c, false, 1e-10, 1e-15, (&fresh).into(), &dir)
            .unwrap_err()
            .to_string();
        assert!(
            e.contains("enable arc TE_B->Z (Z falls: TE_B 1->0, A=0)"),
            "{e}"
        );
        assert!(e.contains("`d_en`") || e.contains("did not settle"), "{e}");
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
