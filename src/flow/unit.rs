//! Units of work and their result files.
//!
//! A unit is one row of one arc's tables at one offset (every load of the
//! grid at one input slew) or one input's pin capacitance (at the grid's
//! middle slew and load). Each unit's result is a file
//! `<run>/units/<offset>__<in>-<out>__s<i>.json` (or `__cap.json`) that
//! carries its own identity: riage version, kit, library, corner, cell, LOD
//! flag, the netlist's SHA-256, arc (pins, side-input states, sense), offset
//! (label, stress time, dVth, drive case if any), slew and loads. It is published atomically: written to a temporary file
//! in the same folder, then linked to its name, which never replaces an
//! existing file (a rename that cannot overwrite).
//!
//! A row's result also carries the slews of each stage's output node at
//! every load (`data.stage_slews`). Files written before riage measured
//! stages lack that key; the identity is unchanged, so they are still read
//! and reused, with no stage slews, and an arc assembled from any such row
//! has none ([`ArcTables::push_row`]).
//!
//! A unit result file is used only if it parses, its identity equals the
//! one this run would write, and its tables have the grid's shape. A
//! truncated or unparsable file, or one whose identity differs (another
//! dVth, cell, netlist, ...), is an error naming the file and what differs;
//! it is never silently reused or overwritten.

use super::{CellSetup, Corner, FlowError, Plan, io, offset_json, read_plan, sha256_hex};
use crate::ageing::Offset;
use crate::cells::Arc;
use crate::charact::{
    ArcTables, Bench, CellResult, DriveSummary, Levels, PinCap, Row, StageRow, ramp,
};
use crate::kit::Kit;
use crate::sim::Session;
use serde_json::{Value, json};
use std::path::{Path, PathBuf};

/// What a unit measures.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub enum UnitKind {
    /// Row `i` of the arc's tables: input slew `grid.slews[i]`, every load.
    Row(usize),
    /// The arc input's pin capacitance at the grid's middle slew and load.
    Cap,
    /// A three-state output's own capacitance (high impedance), on the
    /// output's first arc measured at the offset ([`takes_out_cap`],
    /// [`Bench::output_cap`]; a drive-case offset stresses the cell at the
    /// grid's middle slew and load).
    OutCap,
}

/// One unit of one cell: indices into the job's offsets and the cell's arcs.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Hash)]
pub struct UnitKey {
    pub offset: usize,
    pub arc: usize,
    pub kind: UnitKind,
}

/// `A-Y`: arc `k` of `arcs` in file names; an arc that is one of several
/// sensitising states of its input and output also carries its state
/// (`A-SUM.B=0.CIN=1`), a three-state arc its kind (`TE_B-Z.enable`).
pub fn arc_slug(arcs: &[Arc], k: usize) -> String {
    let arc = &arcs[k];
    let state = if crate::cells::state_dependent(arcs, k) {
        arc.state_slug()
    } else if arc.is_three_state() {
        format!(".{}", arc.kind.word())
    } else {
        String::new()
    };
    format!("{}-{}{state}", arc.input, arc.output)
}

impl UnitKey {
    /// File stem, e.g. `t3.15e8s__A-X__s6` or `fresh__B-Y__cap`.
    pub fn stem(&self, setup: &CellSetup, offsets: &[Offset]) -> String {
        let k = match self.kind {
            UnitKind::Row(i) => format!("s{i}"),
            UnitKind::Cap => "cap".to_string(),
            UnitKind::OutCap => "outcap".to_string(),
        };
        format!(
            "{}__{}__{k}",
            offsets[self.offset].label,
            arc_slug(&setup.arcs, self.arc)
        )
    }

    /// The unit's result file in `run_dir`.
    pub fn file(&self, run_dir: &Path, setup: &CellSetup, offsets: &[Offset]) -> PathBuf {
        units_dir(run_dir).join(format!("{}.json", self.stem(setup, offsets)))
    }

    /// How many points (transient runs) the unit measures.
    pub fn points(&self, setup: &CellSetup) -> usize {
        match self.kind {
            UnitKind::Row(_) => setup.grid_of(&setup.arcs[self.arc].output).loads.len(),
            UnitKind::Cap => 1,
            UnitKind::OutCap => 2,
        }
    }

    /// `buf_8 A->X t3.15e8s slew 5/7 (0.63 ns)` or `nand2_4 B->Y fresh pin B
    /// capacitance`, for progress lines and errors.
    pub fn describe(&self, setup: &CellSetup, offsets: &[Offset]) -> String {
        let arc = &setup.arcs[self.arc];
        let g = setup.grid_of(&arc.output);
        let what = match self.kind {
            UnitKind::Row(i) => format!(
                "slew {}/{} ({} ns)",
                i + 1,
                g.slews.len(),
                crate::liberty::fmt_num(g.slews[i] * 1e9)
            ),
            UnitKind::Cap => format!("pin {} capacitance", arc.input),
            UnitKind::OutCap => format!("pin {} capacitance", arc.output),
        };
        let state = if crate::cells::state_dependent(&setup.arcs, self.arc) {
            format!(" ({})", arc.states())
        } else {
            String::new()
        };
        format!(
            "{} {}{state} {} {what}",
            setup.short,
            arc.label(),
            offsets[self.offset].label
        )
    }
}

/// `<run_dir>/units`.
pub fn units_dir(run_dir: &Path) -> PathBuf {
    run_dir.join("units")
}

/// Whether arc `k` measures its input's pin capacitance: the first arc of
/// each input (first output, first sensitising state) does, once per input.
pub fn measures_cap(setup: &CellSetup, k: usize) -> bool {
    setup
        .arcs
        .iter()
        .position(|a| a.input == setup.arcs[k].input)
        == Some(k)
}

/// Whether arc `k` measures its input's pin capacitance at `offset`:
/// [`measures_cap`], or at a sampled offset the first sampled arc of an
/// input whose [`measures_cap`] arc is not in the sample.
pub fn takes_cap(setup: &CellSetup, offset: &Offset, k: usize) -> bool {
    if !setup.measures(k, offset) {
        return false;
    }
    if measures_cap(setup, k) {
        return true;
    }
    let Some(s) = setup.aged_arcs.as_ref().filter(|_| setup.sampled(offset)) else {
        return false;
    };
    let input = &setup.arcs[k].input;
    let of_input: Vec<usize> = s
        .iter()
        .copied()
        .filter(|&j| setup.arcs[j].input == *input)
        .collect();
    !of_input.iter().any(|&j| measures_cap(setup, j)) && of_input.first() == Some(&k)
}

/// Whether arc `k` measures its output's own capacitance at `offset`: for
/// a three-state output, the output's first arc among those measured there
/// (the measurement itself uses [`three_state_arc`]).
pub fn takes_out_cap(setup: &CellSetup, offset: &Offset, k: usize) -> bool {
    let out = &setup.arcs[k].output;
    three_state_arc(setup, out).is_some()
        && (0..setup.arcs.len())
            .find(|&j| setup.arcs[j].output == *out && setup.measures(j, offset))
            == Some(k)
}

/// The first three-state arc of output `output`, whose input and data
/// levels [`Bench::output_cap`] measures the output's capacitance with;
/// `None` for an output that is always driven.
pub fn three_state_arc<'a>(setup: &'a CellSetup, output: &str) -> Option<&'a Arc> {
    setup
        .arcs
        .iter()
        .find(|a| a.output == output && a.is_three_state())
}

/// Every unit of a cell at `offsets`: per offset, per arc (at an aged
/// offset only the sample's arcs, [`CellSetup::aged_arcs`]), each slew
/// row, then (first arc of each input) the pin capacitance, then (first
/// arc of each three-state output) the output's capacitance.
pub fn all_units(setup: &CellSetup, offsets: &[Offset]) -> Vec<UnitKey> {
    let mut v = Vec::new();
    for (offset, off) in offsets.iter().enumerate() {
        for arc in 0..setup.arcs.len() {
            if !setup.measures(arc, off) {
                continue;
            }
            for i in 0..setup.grid_of(&setup.arcs[arc].output).slews.len() {
                v.push(UnitKey {
                    offset,
                    arc,
                    kind: UnitKind::Row(i),
                });
            }
            if takes_cap(setup, off, arc) {
                v.push(UnitKey {
                    offset,
                    arc,
                    kind: UnitKind::Cap,
                });
            }
            if takes_out_cap(setup, off, arc) {
                v.push(UnitKey {
                    offset,
                    arc,
                    kind: UnitKind::OutCap,
                });
            }
        }
    }
    v
}

/// Reads a stem written by [`UnitKey::stem`] back into a key.
pub fn parse_stem(setup: &CellSetup, offsets: &[Offset], stem: &str) -> Result<UnitKey, FlowError> {
    let bad = |why: &str| FlowError::Input(format!("cell {}: unit `{stem}`: {why}", setup.short));
    let mut parts = stem.rsplitn(3, "__");
    let (Some(kind), Some(arc), Some(label)) = (parts.next(), parts.next(), parts.next()) else {
        return Err(bad("not <offset>__<arc>__<s<i>|cap>"));
    };
    let offset = offsets
        .iter()
        .position(|o| o.label == label)
        .ok_or_else(|| bad(&format!("no offset `{label}` among the given offsets")))?;
    let arc = (0..setup.arcs.len())
        .find(|&k| arc_slug(&setup.arcs, k) == arc)
        .ok_or_else(|| bad(&format!("the cell has no arc `{arc}`")))?;
    let kind = match kind {
        "cap" => UnitKind::Cap,
        "outcap" => UnitKind::OutCap,
        _ => {
            let i: usize = kind
                .strip_prefix('s')
                .and_then(|i| i.parse().ok())
                .ok_or_else(|| bad(&format!("`{kind}` is neither s<row> nor cap")))?;
            let n = setup.grid_of(&setup.arcs[arc].output).slews.len();
            if i >= n {
                return Err(bad(&format!("row {i} is outside the grid's {n} slews")));
            }
            UnitKind::Row(i)
        }
    };
    Ok(UnitKey { offset, arc, kind })
}

/// The load (F) on every output other than the arc's own: the smallest load
/// of the cell's grid (the kit's index says nothing of it).
pub fn other_output_load(setup: &CellSetup) -> f64 {
    setup.grid.loads[0]
}

/// The grid's middle slew (s) and load (F), where pin capacitance is
/// measured.
pub fn middle(setup: &CellSetup) -> (f64, f64) {
    let g = &setup.grid;
    (g.slews[g.slews.len() / 2], g.loads[g.loads.len() / 2])
}

/// The identity a unit's result file must carry to be reused.
pub fn identity(plan: &Plan, setup: &CellSetup, offsets: &[Offset], key: &UnitKey) -> Value {
    let arc = &setup.arcs[key.arc];
    let mut v = json!({
        "riage": env!("CARGO_PKG_VERSION"),
        "kit": plan.kit,
        "lib": plan.lib,
        "corner": plan.corner,
        "cell": plan.cell,
        "lod": plan.lod,
        "extract": plan.parasitics.name(),
        "models": plan.models.name(),
        "netlist_sha256": plan.netlist_sha256,
        "arc": arc.label(),
        "states": arc.states(),
        "sense": arc.sense.liberty(),
        "offset": offset_json(&offsets[key.offset]),
    });
    let extra = match key.kind {
        UnitKind::Row(i) => {
            let g = setup.grid_of(&arc.output);
            json!({
                "unit": "row",
                "slew_index": i,
                "slew_s": g.slews[i],
                "loads_f": g.loads,
            })
        }
        UnitKind::Cap => {
            let (s, c) = middle(setup);
            json!({"unit": "pin_cap", "slew_s": s, "load_f": c})
        }
        UnitKind::OutCap => {
            let (s, c) = middle(setup);
            json!({
                "unit": "output_cap",
                "ramp_s": crate::spec::OUTPUT_CAP_RAMP_S,
                "stress_slew_s": s,
                "stress_load_f": c,
            })
        }
    };
    if let (Some(m), Value::Object(e)) = (v.as_object_mut(), extra) {
        m.extend(e);
    }
    if setup.spec.outputs.len() > 1 {
        if let Some(m) = v.as_object_mut() {
            m.insert(
                "other_outputs_load_f".into(),
                json!(other_output_load(setup)),
            );
        }
    }
    if let (true, Some(m)) = (arc.is_three_state(), v.as_object_mut()) {
        m.insert("timing_type".into(), json!(arc.kind.liberty()));
    }
    v
}

/// The first difference between an expected identity and a found one, as
/// `offset.dvth_v is 0.01 there, 0.02 in this run`.
pub fn identity_difference(expected: &Value, found: &Value) -> Option<String> {
    fn walk(path: &str, e: &Value, f: &Value) -> Option<String> {
        match (e, f) {
            (Value::Object(em), Value::Object(fm)) => {
                for (k, ev) in em {
                    let p = if path.is_empty() {
                        k.clone()
                    } else {
                        format!("{path}.{k}")
                    };
                    match fm.get(k) {
                        Some(fv) => {
                            if let Some(d) = walk(&p, ev, fv) {
                                return Some(d);
                            }
                        }
                        None => return Some(format!("{p} is missing there, {ev} in this run")),
                    }
                }
                fm.keys().find(|k| !em.contains_key(*k)).map(|k| {
                    format!(
                        "{path}{}{k} is there, not in this run",
                        if path.is_empty() { "" } else { "." }
                    )
                })
            }
            _ if e == f => None,
            _ => Some(format!(
                "{} is {f} there, {e} in this run",
                if path.is_empty() { "identity" } else { path }
            )),
        }
    }
    walk("", expected, found)
}

/// What a unit measured.
#[derive(Debug, Clone, PartialEq)]
pub enum UnitData {
    Row(Row),
    Cap(PinCap),
}

/// A unit's result.
#[derive(Debug, Clone, PartialEq)]
pub struct UnitResult {
    pub data: UnitData,
    /// Drive-case units only: per point (per load of a row, one for a pin
    /// capacitance) the shifts and stage slews it was stressed with.
    pub drive: Option<Vec<DriveSummary>>,
    /// Transient runs it took.
    pub points: usize,
    /// Wall time of the unit in its worker (s); information only.
    pub seconds: f64,
}

/// A unit's result file content.
pub fn unit_json(identity: &Value, r: &UnitResult) -> Value {
    let data = match &r.data {
        UnitData::Row(row) => json!({
            "cell_rise": row.cell_rise,
            "cell_fall": row.cell_fall,
            "rise_transition": row.rise_transition,
            "fall_transition": row.fall_transition,
            "stage_slews": row.stage_slews.iter().map(|s| json!({
                "node": s.node,
                "edge_on_input_rise": crate::measure::motion_word(s.edge_on_input_rise),
                "rise_s": s.rise,
                "fall_s": s.fall,
            })).collect::<Vec<_>>(),
        }),
        UnitData::Cap(c) => json!({"pin": c.pin, "rise_f": c.rise, "fall_f": c.fall}),
    };
    let mut v = json!({
        "identity": identity,
        "data": data,
        "points": r.points,
        "seconds": r.seconds,
    });
    if let (Some(d), Some(m)) = (&r.drive, v.as_object_mut()) {
        m.insert(
            "drive".into(),
            Value::Array(d.iter().map(drive_summary_json).collect()),
        );
    }
    v
}

/// A drive point's summary as JSON: `max_pmos_shift_v`, `max_nmos_shift_v`
/// (V) and `stage_slews` (`node`, `rise_s`, `fall_s`).
fn drive_summary_json(d: &DriveSummary) -> Value {
    json!({
        "max_pmos_shift_v": d.max_pmos_v,
        "max_nmos_shift_v": d.max_nmos_v,
        "stage_slews": d.stage_slews.iter().map(|(n, r, f)| json!({
            "node": n, "rise_s": r, "fall_s": f,
        })).collect::<Vec<_>>(),
    })
}

fn read_drive_summary(v: &Value) -> Option<DriveSummary> {
    Some(DriveSummary {
        max_pmos_v: v["max_pmos_shift_v"].as_f64()?,
        max_nmos_v: v["max_nmos_shift_v"].as_f64()?,
        stage_slews: v["stage_slews"]
            .as_array()?
            .iter()
            .map(|s| {
                Some((
                    s["node"].as_str()?.to_string(),
                    s["rise_s"].as_f64()?,
                    s["fall_s"].as_f64()?,
                ))
            })
            .collect::<Option<Vec<_>>>()?,
    })
}

/// Reads a unit's result file: `Ok(None)` if there is none; an error naming
/// the file if it is truncated, unparsable, of another identity, or not of
/// the grid's shape.
pub fn read_unit(
    path: &Path,
    expected: &Value,
    setup: &CellSetup,
    key: &UnitKey,
) -> Result<Option<UnitResult>, FlowError> {
    let text = match std::fs::read_to_string(path) {
        Ok(t) => t,
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => return Ok(None),
        Err(e) => return Err(io(path)(e)),
    };
    let bad = |what: String| FlowError::UnitFile {
        path: path.display().to_string(),
        what,
    };
    let v: Value =
        serde_json::from_str(&text).map_err(|e| bad(format!("truncated or not JSON ({e})")))?;
    let found = v
        .get("identity")
        .ok_or_else(|| bad("not a riage unit result (no identity)".into()))?;
    if let Some(d) = identity_difference(expected, found) {
        return Err(bad(format!("it belongs to another run: {d}")));
    }
    let d = &v["data"];
    let n = setup.grid_of(&setup.arcs[key.arc].output).loads.len();
    let data = match key.kind {
        UnitKind::Row(_) => {
            let col = |k: &str| {
                d[k].as_array()
                    .and_then(|a| a.iter().map(Value::as_f64).collect::<Option<Vec<f64>>>())
                    .filter(|a| a.len() == n && a.iter().all(|x| x.is_finite()))
                    .ok_or_else(|| bad(format!("data.{k} is not {n} finite numbers")))
            };
            let cell_rise = col("cell_rise")?;
            let cell_fall = col("cell_fall")?;
            let rise_transition = col("rise_transition")?;
            let fall_transition = col("fall_transition")?;
            // Unit files written before riage measured stages have no
            // `stage_slews`: read as none (see ArcTables::push_row).
            let mut stage_slews = Vec::new();
            if let Some(list) = d.get("stage_slews") {
                let list = list
                    .as_array()
                    .ok_or_else(|| bad("data.stage_slews is not a list".into()))?;
                for (k, st) in list.iter().enumerate() {
                    let what = |f: &str| {
                        bad(format!(
                            "data.stage_slews[{k}].{f} is not {n} finite numbers"
                        ))
                    };
                    let nums = |f: &str| {
                        st[f]
                            .as_array()
                            .and_then(|a| a.iter().map(Value::as_f64).collect::<Option<Vec<f64>>>())
                            .filter(|a| a.len() == n && a.iter().all(|x| x.is_finite()))
                            .ok_or_else(|| what(f))
                    };
                    let node = st["node"].as_str().ok_or_else(|| {
                        bad(format!("data.stage_slews[{k}].node is not a net name"))
                    })?;
                    let edge = super::parse_motion(&st["edge_on_input_rise"]).ok_or_else(|| {
                        bad(format!(
                            "data.stage_slews[{k}].edge_on_input_rise is not rise, fall or static"
                        ))
                    })?;
                    stage_slews.push(StageRow {
                        node: node.to_string(),
                        edge_on_input_rise: edge,
                        rise: nums("rise_s")?,
                        fall: nums("fall_s")?,
                    });
                }
            }
            UnitData::Row(Row {
                cell_rise,
                cell_fall,
                rise_transition,
                fall_transition,
                stage_slews,
            })
        }
        UnitKind::Cap | UnitKind::OutCap => {
            let arc = &setup.arcs[key.arc];
            let pin = if key.kind == UnitKind::Cap {
                &arc.input
            } else {
                &arc.output
            };
            let num = |k: &str| {
                d[k].as_f64()
                    .filter(|x| x.is_finite())
                    .ok_or_else(|| bad(format!("data.{k} is not a finite number")))
            };
            if d["pin"].as_str() != Some(pin) {
                return Err(bad(format!("data.pin is not {pin}")));
            }
            UnitData::Cap(PinCap {
                pin: pin.clone(),
                rise: num("rise_f")?,
                fall: num("fall_f")?,
            })
        }
    };
    let drive = match v.get("drive") {
        None => None,
        Some(d) => Some(
            d.as_array()
                .and_then(|a| a.iter().map(read_drive_summary).collect::<Option<Vec<_>>>())
                .ok_or_else(|| bad("drive is not a list of point summaries".into()))?,
        ),
    };
    if drive.is_some() != expected["offset"].get("drive").is_some() {
        return Err(bad(
            "a drive-case unit must carry its points' drive summaries, and only it".into(),
        ));
    }
    let want = match key.kind {
        UnitKind::Row(_) => n,
        UnitKind::Cap | UnitKind::OutCap => 1,
    };
    if let Some(d) = &drive {
        if d.len() != want {
            return Err(bad(format!(
                "drive holds {} point summaries, not {want}",
                d.len()
            )));
        }
    }
    Ok(Some(UnitResult {
        data,
        drive,
        points: v["points"]
            .as_u64()
            .ok_or_else(|| bad("points is not a count".into()))? as usize,
        seconds: v["seconds"]
            .as_f64()
            .ok_or_else(|| bad("seconds is not a number".into()))?,
    }))
}

fn temp_name(path: &Path) -> PathBuf {
    let name = path
        .file_name()
        .map(|n| n.to_string_lossy().into_owned())
        .unwrap_or_default();
    path.with_file_name(format!(".{name}.{}.tmp", std::process::id()))
}

fn write_temp(path: &Path, text: &str) -> Result<PathBuf, FlowError> {
    use std::io::Write as _;
    let tmp = temp_name(path);
    let mut f = std::fs::File::create(&tmp).map_err(io(&tmp))?;
    f.write_all(text.as_bytes()).map_err(io(&tmp))?;
    f.sync_all().map_err(io(&tmp))?;
    Ok(tmp)
}

/// Writes `text` to `path` atomically, replacing what was there: a
/// temporary file in the same folder, then a rename.
pub fn write_atomic(path: &Path, text: &str) -> Result<(), FlowError> {
    let tmp = write_temp(path, text)?;
    std::fs::rename(&tmp, path).map_err(io(path))
}

/// Publishes `text` at `path` atomically and never over an existing file: a
/// temporary file in the same folder, then a hard link to `path`. Returns
/// false if `path` already existed (then nothing is changed).
pub fn publish(path: &Path, text: &str) -> Result<bool, FlowError> {
    let tmp = write_temp(path, text)?;
    let linked = match std::fs::hard_link(&tmp, path) {
        Ok(()) => Ok(true),
        Err(e) if e.kind() == std::io::ErrorKind::AlreadyExists => Ok(false),
        Err(e) => Err(io(path)(e)),
    };
    std::fs::remove_file(&tmp).map_err(io(&tmp))?;
    linked
}

/// Removes temporary files left in `run_dir/units` by killed workers.
pub fn remove_stale_temps(run_dir: &Path) -> Result<(), FlowError> {
    let dir = units_dir(run_dir);
    let Ok(entries) = std::fs::read_dir(&dir) else {
        return Ok(());
    };
    for e in entries {
        let p = e.map_err(io(&dir))?.path();
        let name = p
            .file_name()
            .map(|n| n.to_string_lossy().into_owned())
            .unwrap_or_default();
        if name.starts_with('.') && name.ends_with(".tmp") {
            std::fs::remove_file(&p).map_err(io(&p))?;
        }
    }
    Ok(())
}

/// Output resistance times PMOS width (ohm um) used to guess a cell's
/// output resistance for [`cost`]: riage's own fresh tables give R = dT/dC
/// / ln 4 of the rising output at the smallest slew of 6.6 kohm for inv_1
/// (1 um of PMOS on the output), 1.9 kohm for nand2_4 (4 um switching) and
/// 0.96 kohm for buf_8 (8 um), i.e. 6.6 to 7.7 kohm um.
pub const R_PMOS_OHM_UM: f64 = 7e3;

/// Total width (um) of the p-channel transistors whose drain or source is
/// net `output` in a SPICE netlist of `X<name> d g s b <model> ... w=<um>`
/// lines; 0 if there is none.
pub fn output_pfet_width_um(netlist: &str, output: &str) -> f64 {
    netlist
        .lines()
        .filter_map(|l| {
            let t: Vec<&str> = l.split_whitespace().collect();
            // An RC netlist's terminal is a node of its net (`X.t3`).
            let net = |n: &str| crate::extract::rc::base_net(n).to_string();
            let on_output = t.len() > 5
                && t[0].starts_with(['X', 'x', 'M', 'm'])
                && (net(t[1]) == output || net(t[3]) == output)
                && t[5].contains("pfet");
            if !on_output {
                return None;
            }
            t[6..]
                .iter()
                .find_map(|p| p.strip_prefix("w=").and_then(|w| w.parse::<f64>().ok()))
        })
        .sum()
}

/// Estimated cost of a unit, a count (no clock): for each point, the
/// simulated time of [`Bench::point`]'s pulse, `20 ps + 4.5 tr + 2 (100 ps +
/// 6 R C)` (input ramp `tr`, output resistance `R` from [`R_PMOS_OHM_UM`]
/// over `pfet_width_um`, load `C`), divided by its step cap `tr / 40`
/// within [0.25 ps, 10 ps], times the transistor count. Only orders the
/// work (most expensive first) and sizes batches; it changes no result.
pub fn cost(
    setup: &CellSetup,
    levels: &Levels,
    n_devices: usize,
    pfet_width_um: f64,
    key: &UnitKey,
) -> f64 {
    let (slew, loads) = match key.kind {
        UnitKind::Row(i) => {
            let g = setup.grid_of(&setup.arcs[key.arc].output);
            (g.slews[i], g.loads.clone())
        }
        UnitKind::Cap | UnitKind::OutCap => {
            let (s, c) = middle(setup);
            (s, vec![c])
        }
    };
    let r = if pfet_width_um > 0.0 {
        R_PMOS_OHM_UM / pfet_width_um
    } else {
        10e3
    };
    let tr = ramp(levels, slew, true).max(ramp(levels, slew, false));
    let tmax = (tr / 40.0).clamp(0.25e-12, 10e-12);
    loads
        .iter()
        .map(|c| (20e-12 + 4.5 * tr + 2.0 * (100e-12 + 6.0 * r * c)) / tmax)
        .sum::<f64>()
        * n_devices as f64
}

/// Measures the units `stems` of the cell prepared in `run_dir` in this
/// process: loads the deck once, then for each unit applies its offset,
/// measures, and publishes its result file. A unit whose result file is
/// already there and valid is left as it is. Reports one line per unit;
/// returns how many it measured.
pub fn run_units(
    run_dir: &Path,
    offsets: &[Offset],
    stems: &[String],
    report: &mut dyn FnMut(&str),
) -> Result<usize, FlowError> {
    let plan = read_plan(run_dir)?;
    let kit = Kit::from_env(&plan.kit, &plan.lib)?.with_models(plan.models);
    let corner = Corner::from_kit(&kit, &plan.corner)?;
    let setup = CellSetup::new(&kit, &corner, &plan.short)?;
    let keys = stems
        .iter()
        .map(|s| parse_stem(&setup, offsets, s))
        .collect::<Result<Vec<_>, _>>()?;
    let deck = std::fs::read_to_string(&plan.deck).map_err(io(&plan.deck))?;
    let changed = |p: &Path| FlowError::Io {
        path: p.display().to_string(),
        what: format!(
            "changed since cell {} was prepared (SHA-256 differs from worker.json)",
            plan.short
        ),
    };
    if sha256_hex(deck.as_bytes()) != plan.deck_sha256 {
        return Err(changed(&plan.deck));
    }
    let netlist = std::fs::read(&plan.netlist).map_err(io(&plan.netlist))?;
    if sha256_hex(&netlist) != plan.netlist_sha256 {
        return Err(changed(&plan.netlist));
    }
    std::fs::create_dir_all(units_dir(run_dir)).map_err(io(&units_dir(run_dir)))?;
    let sim = |e: crate::sim::SimError| FlowError::Sim {
        cell: plan.cell.clone(),
        source: Box::new(e),
    };
    let mut session = Session::new().map_err(sim)?;
    session.load_deck(&deck).map_err(sim)?;
    let inputs: Vec<String> = setup.spec.inputs.iter().map(|s| s.to_string()).collect();
    let netlist_text = String::from_utf8_lossy(&netlist);
    let stages =
        crate::extract::stages::find_stages(&netlist_text, &plan.cell, &setup.spec.output_pins())?;
    let mut bench = Bench::new(
        &mut session,
        &plan.cell,
        &inputs,
        corner.levels,
        corner.vdd,
        &plan.devices,
    )?;
    bench.set_stages(&stages);
    let outputs: Vec<String> = setup
        .spec
        .output_pins()
        .iter()
        .map(|s| s.to_string())
        .collect();
    bench.set_outputs(&outputs, other_output_load(&setup));
    let three_state: Vec<String> = setup
        .spec
        .outputs
        .iter()
        .filter(|o| o.three_state.is_some())
        .map(|o| o.pin.to_string())
        .collect();
    bench.set_three_state(&three_state);
    // Drive-case points start their pulse from the cell's own output
    // resistance guess (as [`cost`] estimates it), not 10 kohm.
    for out in setup.spec.output_pins() {
        let wp = output_pfet_width_um(&netlist_text, out);
        if wp > 0.0 {
            bench.set_drive_r_guess(out, R_PMOS_OHM_UM / wp);
        }
    }
    let mut measured = 0;
    for key in &keys {
        let path = key.file(run_dir, &setup, offsets);
        let id = identity(&plan, &setup, offsets, key);
        let what = key.describe(&setup, offsets);
        if read_unit(&path, &id, &setup, key)?.is_some() {
            report(&format!("{what}: already done ({})", path.display()));
            continue;
        }
        let start = std::time::Instant::now();
        let off = &offsets[key.offset];
        let arc = &setup.arcs[key.arc];
        let grid = setup.grid_of(&arc.output);
        let (data, drive) = match (&off.drive, off.stress_s) {
            (Some(case), Some(t)) => match key.kind {
                UnitKind::Row(i) => {
                    let (row, used) = bench.drive_row(arc, grid.slews[i], &grid.loads, case, t)?;
                    (UnitData::Row(row), Some(used))
                }
                UnitKind::Cap | UnitKind::OutCap => {
                    let (s, c) = middle(&setup);
                    let out = key.kind == UnitKind::OutCap;
                    let arc = if out {
                        three_state_arc(&setup, &arc.output).unwrap_or(arc)
                    } else {
                        arc
                    };
                    let (cap, used) = bench.drive_cap(arc, s, c, case, t, out)?;
                    (UnitData::Cap(cap), Some(vec![used]))
                }
            },
            (Some(_), None) => {
                return Err(FlowError::Input(format!(
                    "{what}: a drive-case offset needs a stress time"
                )));
            }
            (None, _) => {
                bench.apply(off)?;
                let data = match key.kind {
                    UnitKind::Row(i) => {
                        UnitData::Row(bench.row(arc, grid.slews[i], &grid.loads)?)
                    }
                    UnitKind::Cap => {
                        let (s, c) = middle(&setup);
                        UnitData::Cap(bench.pin_cap(arc, s, c)?)
                    }
                    UnitKind::OutCap => {
                        let z = three_state_arc(&setup, &arc.output).unwrap_or(arc);
                        UnitData::Cap(bench.output_cap(z, middle(&setup).0)?)
                    }
                };
                (data, None)
            }
        };
        let r = UnitResult {
            data,
            drive,
            points: key.points(&setup),
            seconds: start.elapsed().as_secs_f64(),
        };
        let text = serde_json::to_string_pretty(&unit_json(&id, &r)).map_err(io(&path))? + "\n";
        if !publish(&path, &text)? {
            // Another worker (of an earlier, killed run) got there first:
            // keep its file if it is valid.
            read_unit(&path, &id, &setup, key)?;
        }
        measured += 1;
        report(&format!(
            "{what}: {} points in {:.2} s",
            r.points, r.seconds
        ));
    }
    Ok(measured)
}

/// Builds `<run_dir>/<label>.json` of offset `oi` (the format
/// [`super::read_result`] reads) from its unit results, which must all be
/// there and valid.
pub fn assemble(
    run_dir: &Path,
    plan: &Plan,
    setup: &CellSetup,
    offsets: &[Offset],
    oi: usize,
) -> Result<PathBuf, FlowError> {
    let get = |key: UnitKey| -> Result<UnitData, FlowError> {
        let path = key.file(run_dir, setup, offsets);
        let id = identity(plan, setup, offsets, &key);
        read_unit(&path, &id, setup, &key)?
            .map(|r| r.data)
            .ok_or_else(|| FlowError::Io {
                path: path.display().to_string(),
                what: format!(
                    "missing: unit {} has no result",
                    key.describe(setup, offsets)
                ),
            })
    };
    let mut arcs = Vec::new();
    let mut caps = Vec::new();
    for (ai, arc) in setup.arcs.iter().enumerate() {
        if !setup.measures(ai, &offsets[oi]) {
            continue;
        }
        let mut t = ArcTables::empty(arc);
        for i in 0..setup.grid_of(&arc.output).slews.len() {
            if let UnitData::Row(r) = get(UnitKey {
                offset: oi,
                arc: ai,
                kind: UnitKind::Row(i),
            })? {
                t.push_row(r);
            }
        }
        arcs.push(t);
        for (takes, kind) in [
            (takes_cap(setup, &offsets[oi], ai), UnitKind::Cap),
            (takes_out_cap(setup, &offsets[oi], ai), UnitKind::OutCap),
        ] {
            if !takes {
                continue;
            }
            if let UnitData::Cap(c) = get(UnitKey {
                offset: oi,
                arc: ai,
                kind,
            })? {
                caps.push(c);
            }
        }
    }
    let r = CellResult {
        cell: plan.cell.clone(),
        offset: offsets[oi].clone(),
        arcs,
        caps,
    };
    let mut v = super::result_json_grids(&r, &setup.grid, &setup.output_grids, plan.area_um2);
    if setup.sampled(&offsets[oi]) {
        if let Some(m) = v.as_object_mut() {
            m.insert("arc_sample".into(), json!(true));
        }
    }
    let path = run_dir.join(format!("{}.json", offsets[oi].label));
    let text = serde_json::to_string_pretty(&v).map_err(io(&path))? + "\n";
    write_atomic(&path, &text)?;
    // The HCI part: drive minus BTI-only of the same stress time, written
    // into the drive offset's file once both are assembled.
    let off = &offsets[oi];
    for (d, b) in hci_pairs(offsets) {
        if d != oi && b != oi {
            continue;
        }
        let (dp, bp) = (
            run_dir.join(format!("{}.json", offsets[d].label)),
            run_dir.join(format!("{}.json", offsets[b].label)),
        );
        // Assembled BTI-only: the drive file is used only if it is of
        // this run's drive offset (else it is rewritten, with its part,
        // when the drive offset is assembled).
        let usable = d == oi
            || (off.drive.is_none()
                && std::fs::read_to_string(&dp)
                    .ok()
                    .and_then(|t| serde_json::from_str::<Value>(&t).ok())
                    .is_some_and(|v| {
                        v["offset"] == offset_json(&offsets[d]) && v["cell"] == json!(plan.cell)
                    }));
        if usable && dp.exists() && bp.exists() {
            write_hci_part(&dp, &bp)?;
        }
    }
    Ok(path)
}

/// Pairs (drive-case offset, BTI-only offset of the same stress time) among
/// `offsets`, as indices.
pub fn hci_pairs(offsets: &[Offset]) -> Vec<(usize, usize)> {
    let mut v = Vec::new();
    for (d, od) in offsets.iter().enumerate() {
        if od.drive.is_none() {
            continue;
        }
        if let Some(b) = offsets
            .iter()
            .position(|o| o.drive.is_none() && o.stress_s == od.stress_s)
        {
            v.push((d, b));
        }
    }
    v
}

/// The four tables' names in a result file.
pub const TABLES: [&str; 4] = [
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
];

/// Adds to every arc of the drive-case result `drive` (a `<label>.json`) the
/// key `hci_part`: per table (`cell_rise`, ...), drive minus the BTI-only
/// result `bti` of the same stress time, `[slew][load]`, seconds, plus
/// `bti_label`. The grids and arcs must match.
pub fn write_hci_part(drive: &Path, bti: &Path) -> Result<(), FlowError> {
    let read = |p: &Path| -> Result<Value, FlowError> {
        let s = std::fs::read_to_string(p).map_err(io(p))?;
        serde_json::from_str(&s).map_err(io(p))
    };
    let mut dv = read(drive)?;
    let bv = read(bti)?;
    let bad = |what: String| FlowError::Io {
        path: drive.display().to_string(),
        what,
    };
    for k in ["slews_s", "loads_f"] {
        if dv[k] != bv[k] {
            return Err(bad(format!("{k} differs from {}", bti.display())));
        }
    }
    let bti_label = bv["offset"]["label"].clone();
    let barcs = bv["arcs"]
        .as_array()
        .ok_or_else(|| bad(format!("{}: no arcs", bti.display())))?
        .clone();
    let darcs = dv["arcs"]
        .as_array_mut()
        .ok_or_else(|| bad("no arcs".into()))?;
    if darcs.len() != barcs.len() {
        return Err(bad(format!("arcs differ from {}", bti.display())));
    }
    for (a, b) in darcs.iter_mut().zip(&barcs) {
        if a["input"] != b["input"] || a["output"] != b["output"] || a["side"] != b["side"] {
            return Err(bad(format!("arcs differ from {}", bti.display())));
        }
        let mut part = serde_json::Map::new();
        part.insert("bti_label".into(), bti_label.clone());
        for t in TABLES {
            let (Some(x), Some(y)) = (super::table(&a[t]), super::table(&b[t])) else {
                return Err(bad(format!("arc {}: table {t} unreadable", a["input"])));
            };
            if x.len() != y.len() || x.iter().zip(&y).any(|(r, s)| r.len() != s.len()) {
                return Err(bad(format!(
                    "arc {}: table {t} of another shape",
                    a["input"]
                )));
            }
            let d: Vec<Vec<f64>> = x
                .iter()
                .zip(&y)
                .map(|(r, s)| r.iter().zip(s).map(|(p, q)| p - q).collect())
                .collect();
            part.insert(t.into(), json!(d));
        }
        if let Some(m) = a.as_object_mut() {
            m.insert("hci_part".into(), Value::Object(part));
        }
    }
    let text = serde_json::to_string_pretty(&dv).map_err(io(drive))? + "\n";
    write_atomic(drive, &text)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn setup() -> (CellSetup, Plan, Vec<Offset>) {
        let kit = Kit::from_env("sky130A", "sky130_fd_sc_hd").unwrap();
        let corner = Corner::from_kit(&kit, "tt_025C_1v80").unwrap();
        let setup = CellSetup::new(&kit, &corner, "inv_1").unwrap();
        let plan = Plan {
            kit: kit.name.clone(),
            lib: kit.lib.clone(),
            corner: corner.name.clone(),
            short: "inv_1".into(),
            cell: setup.full.clone(),
            lod: true,
            parasitics: crate::extract::Parasitics::Rc,
            models: crate::kit::ModelSet::Binned,
            netlist: PathBuf::from("inv_1.spice"),
            netlist_sha256: sha256_hex(b"netlist"),
            deck: PathBuf::from("inv_1.sp"),
            deck_sha256: sha256_hex(b"deck"),
            area_um2: 3.7536,
            devices: vec![],
        };
        let offsets = vec![
            Offset::fresh(),
            Offset {
                label: "t1e7s".into(),
                stress_s: Some(1e7),
                dvth: 0.029355985352441386,
                drive: None,
            },
        ];
        (setup, plan, offsets)
    }

    fn dir(name: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!("riage-unit-{name}-{}", std::process::id()));
        let _ = std::fs::remove_dir_all(&d);
        std::fs::create_dir_all(units_dir(&d)).unwrap();
        d
    }

    fn row_result(n: usize) -> UnitResult {
        let v: Vec<f64> = (0..n).map(|k| 1e-11 * (k as f64 + 1.0) / 3.0).collect();
        UnitResult {
            data: UnitData::Row(Row {
                cell_rise: v.clone(),
                cell_fall: v.clone(),
                rise_transition: v.clone(),
                fall_transition: v.clone(),
                stage_slews: vec![StageRow {
                    node: "a_27_47#".into(),
                    edge_on_input_rise: Some(crate::measure::Edge::Fall),
                    rise: v.iter().map(|x| 0.7 * x).collect(),
                    fall: v,
                }],
            }),
            drive: None,
            points: n,
            seconds: 0.5,
        }
    }

    /// A row unit file without `stage_slews` (written before riage measured
    /// stages) is read, with none; a malformed one is an error naming the
    /// file and the field.
    #[test]
    fn stage_slews_are_optional_but_checked() {
        let (setup, plan, offs) = setup();
        let d = dir("stages");
        let key = UnitKey {
            offset: 0,
            arc: 0,
            kind: UnitKind::Row(1),
        };
        let path = key.file(&d, &setup, &offs);
        let id = identity(&plan, &setup, &offs, &key);
        let n = setup.grid.loads.len();
        let r = row_result(n);
        let mut v = unit_json(&id, &r);
        // Round trip with stage slews.
        std::fs::write(&path, v.to_string()).unwrap();
        assert_eq!(
            read_unit(&path, &id, &setup, &key).unwrap(),
            Some(r.clone())
        );
        // Old format: no key.
        v["data"].as_object_mut().unwrap().remove("stage_slews");
        std::fs::write(&path, v.to_string()).unwrap();
        let old = read_unit(&path, &id, &setup, &key).unwrap().unwrap();
        let UnitData::Row(row) = old.data else {
            panic!("not a row")
        };
        assert!(row.stage_slews.is_empty());
        // Malformed: too few values, a bad edge word, no node.
        let name = path.display().to_string();
        for (change, word) in [
            (
                json!([{"node": "x", "edge_on_input_rise": "rise", "rise_s": [1e-12], "fall_s": [1e-12]}]),
                "data.stage_slews[0].rise_s is not 7 finite numbers",
            ),
            (
                json!([{"node": "x", "edge_on_input_rise": "up", "rise_s": vec![1e-12; n], "fall_s": vec![1e-12; n]}]),
                "data.stage_slews[0].edge_on_input_rise is not rise, fall or static",
            ),
            (
                json!([{"edge_on_input_rise": "rise", "rise_s": vec![1e-12; n], "fall_s": vec![1e-12; n]}]),
                "data.stage_slews[0].node is not a net name",
            ),
            (json!({"node": "x"}), "data.stage_slews is not a list"),
        ] {
            v["data"]["stage_slews"] = change;
            std::fs::write(&path, v.to_string()).unwrap();
            let e = read_unit(&path, &id, &setup, &key).unwrap_err().to_string();
            assert!(e.contains(&name) && e.contains(word), "{word}: {e}");
        }
        std::fs::remove_dir_all(&d).unwrap();
    }

    /// A drive-case row unit carries one summary per load; it is read back
    /// as written, and a file without summaries, with too few, or a
    /// uniform offset's file with them, is an error naming the file.
    #[test]
    fn drive_units_carry_one_summary_per_point() {
        let (setup, plan, mut offs) = setup();
        let bti = crate::ageing::PowerLaw::new(0.002, 1.0 / 6.0).unwrap();
        let hci = crate::ageing::HciLaw::new(
            crate::ageing::HciPrefactor {
                nmos: 1e-7,
                pmos: 1e-7,
            },
            0.63,
            1e-10,
        )
        .unwrap();
        let case = crate::ageing::DriveCase {
            bti,
            hci,
            stress: None,
        };
        offs.push(Offset::drive(case, 1e7).unwrap());
        let d = dir("drive");
        let key = UnitKey {
            offset: 2,
            arc: 0,
            kind: UnitKind::Row(0),
        };
        let path = key.file(&d, &setup, &offs);
        assert!(path.ends_with("units/t1e7s-drive__A-Y__s0.json"));
        let id = identity(&plan, &setup, &offs, &key);
        assert_eq!(id["offset"]["drive"]["mode"], "use-condition");
        let n = setup.grid.loads.len();
        let summary = DriveSummary {
            max_pmos_v: 0.05,
            max_nmos_v: 0.01,
            stage_slews: vec![("Y".into(), 1e-10, 6e-11)],
        };
        let mut r = row_result(n);
        r.drive = Some(vec![summary.clone(); n]);
        std::fs::write(&path, unit_json(&id, &r).to_string()).unwrap();
        assert_eq!(
            read_unit(&path, &id, &setup, &key).unwrap(),
            Some(r.clone())
        );
        let name = path.display().to_string();
        let mut short = r.clone();
        short.drive = Some(vec![summary; n - 1]);
        std::fs::write(&path, unit_json(&id, &short).to_string()).unwrap();
        let e = read_unit(&path, &id, &setup, &key).unwrap_err().to_string();
        assert!(
            e.contains(&name) && e.contains("drive holds 6 point summaries, not 7"),
            "{e}"
        );
        let mut none = r.clone();
        none.drive = None;
        std::fs::write(&path, unit_json(&id, &none).to_string()).unwrap();
        let e = read_unit(&path, &id, &setup, &key).unwrap_err().to_string();
        assert!(e.contains(&name) && e.contains("drive summaries"), "{e}");
        // A uniform offset's unit with summaries.
        let ukey = UnitKey { offset: 1, ..key };
        let uid = identity(&plan, &setup, &offs, &ukey);
        let upath = ukey.file(&d, &setup, &offs);
        std::fs::write(&upath, unit_json(&uid, &r).to_string()).unwrap();
        let e = read_unit(&upath, &uid, &setup, &ukey)
            .unwrap_err()
            .to_string();
        assert!(e.contains("drive summaries"), "{e}");
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn stems_round_trip_and_bad_ones_are_named() {
        let (setup, _, offs) = setup();
        let keys = all_units(&setup, &offs);
        assert_eq!(keys.len(), 2 * (setup.grid.slews.len() + 1));
        for k in &keys {
            assert_eq!(
                parse_stem(&setup, &offs, &k.stem(&setup, &offs)).unwrap(),
                *k
            );
        }
        assert_eq!(keys[3].stem(&setup, &offs), "fresh__A-Y__s3");
        for (bad, word) in [
            ("fresh__A-Y__s7", "outside the grid"),
            ("fresh__B-Y__s0", "no arc `B-Y`"),
            ("t1e5s__A-Y__s0", "no offset `t1e5s`"),
            ("fresh__A-Y__x", "neither"),
            ("fresh", "not <offset>"),
        ] {
            let e = parse_stem(&setup, &offs, bad).unwrap_err().to_string();
            assert!(e.contains(bad) && e.contains(word), "{e}");
        }
    }

    #[test]
    fn a_unit_file_is_reused_only_when_whole_and_of_this_run() {
        let (setup, plan, offs) = setup();
        let d = dir("reuse");
        let key = UnitKey {
            offset: 1,
            arc: 0,
            kind: UnitKind::Row(2),
        };
        let path = key.file(&d, &setup, &offs);
        let id = identity(&plan, &setup, &offs, &key);
        // Missing: nothing to reuse.
        assert!(read_unit(&path, &id, &setup, &key).unwrap().is_none());
        // Whole and of this run: reused as written, floats to the last bit.
        let r = row_result(setup.grid.loads.len());
        let text = serde_json::to_string_pretty(&unit_json(&id, &r)).unwrap();
        assert!(publish(&path, &text).unwrap());
        assert_eq!(read_unit(&path, &id, &setup, &key).unwrap(), Some(r));
        // Published again: the first file stays.
        assert!(!publish(&path, "other").unwrap());
        assert_eq!(std::fs::read_to_string(&path).unwrap(), text);
        let err = |p: &Path, id: &Value| read_unit(p, id, &setup, &key).unwrap_err().to_string();
        let name = path.display().to_string();
        // Truncated.
        std::fs::write(&path, &text[..text.len() / 2]).unwrap();
        let e = err(&path, &id);
        assert!(
            e.contains(&name) && e.contains("truncated or not JSON"),
            "{e}"
        );
        // Not a unit result at all.
        std::fs::write(&path, "{}").unwrap();
        let e = err(&path, &id);
        assert!(e.contains(&name) && e.contains("no identity"), "{e}");
        // Foreign: another dVth.
        std::fs::write(&path, &text).unwrap();
        let mut offs2 = offs.clone();
        offs2[1].dvth = 0.03;
        let e = err(&path, &identity(&plan, &setup, &offs2, &key));
        assert!(
            e.contains(&name) && e.contains("offset.dvth_v is 0.029355985352441386 there, 0.03"),
            "{e}"
        );
        // Foreign: another cell, another netlist, LOD off, another
        // extraction, other model cards.
        for (change, word) in [
            (
                Box::new(|p: &mut Plan| p.cell = "sky130_fd_sc_hd__buf_8".into())
                    as Box<dyn Fn(&mut Plan)>,
                "cell is",
            ),
            (
                Box::new(|p: &mut Plan| p.netlist_sha256 = sha256_hex(b"x")),
                "netlist_sha256 is",
            ),
            (Box::new(|p: &mut Plan| p.lod = false), "lod is true there"),
            (
                Box::new(|p: &mut Plan| p.parasitics = crate::extract::Parasitics::C),
                "extract is \"rc\" there",
            ),
            (
                Box::new(|p: &mut Plan| p.models = crate::kit::ModelSet::Continuous),
                "models is \"binned\" there",
            ),
        ] {
            let mut p2 = plan.clone();
            change(&mut p2);
            let e = err(&path, &identity(&p2, &setup, &offs, &key));
            assert!(e.contains(&name) && e.contains(word), "{word}: {e}");
        }
        // Another row of the same arc and offset.
        let other = UnitKey {
            kind: UnitKind::Row(3),
            ..key
        };
        let e = err(&path, &identity(&plan, &setup, &offs, &other));
        assert!(e.contains("slew_index is 2 there, 3"), "{e}");
        // Tables not of the grid's shape.
        let short = row_result(setup.grid.loads.len() - 1);
        std::fs::write(&path, unit_json(&id, &short).to_string()).unwrap();
        let e = err(&path, &id);
        assert!(
            e.contains(&name) && e.contains("data.cell_rise is not 7"),
            "{e}"
        );
        std::fs::remove_dir_all(&d).unwrap();
    }

    #[test]
    fn output_pfet_width_and_cost_order() {
        let net = ".subckt c A Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n\
                   X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
                   X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
                   X3 n1 A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15\n.ends\n";
        assert_eq!(output_pfet_width_um(net, "Y"), 2.0);
        assert_eq!(output_pfet_width_um(net, "Z"), 0.0);
        // An RC netlist: terminals on nodes of the net (`Y.t1`, `Y`).
        let rc = net
            .replace("X1 Y A", "X1 Y.t1 A.t0")
            .replace("X2 VPWR A Y", "X2 VPWR.t0 A.t1 Y.t2");
        assert_eq!(output_pfet_width_um(&rc, "Y"), 2.0);
        assert_eq!(output_pfet_width_um(&rc, "A"), 0.0);
        let (setup, _, _) = setup();
        let kit = Kit::from_env("sky130A", "sky130_fd_sc_hd").unwrap();
        let corner = Corner::from_kit(&kit, "tt_025C_1v80").unwrap();
        let c = |kind| {
            cost(
                &setup,
                &corner.levels,
                2,
                1.0,
                &UnitKey {
                    offset: 0,
                    arc: 0,
                    kind,
                },
            )
        };
        // The smallest slew (smallest step cap) is the dearest row, a pin
        // capacitance (one point) the cheapest unit.
        let rows: Vec<f64> = (0..7).map(|i| c(UnitKind::Row(i))).collect();
        assert!(rows[1..].iter().all(|r| *r < rows[0]), "{rows:?}");
        assert!(rows.iter().all(|r| c(UnitKind::Cap) < *r));
    }

    #[test]
    fn identity_difference_names_the_field() {
        let a = json!({"x": 1, "o": {"d": 0.5}});
        assert_eq!(identity_difference(&a, &a), None);
        let b = json!({"x": 1, "o": {"d": 0.25}});
        assert_eq!(
            identity_difference(&a, &b).unwrap(),
            "o.d is 0.25 there, 0.5 in this run"
        );
        let c = json!({"x": 1});
        assert!(
            identity_difference(&a, &c)
                .unwrap()
                .contains("o is missing there")
        );
        let d = json!({"x": 1, "o": {"d": 0.5}, "y": 2});
        assert!(
            identity_difference(&a, &d)
                .unwrap()
                .contains("y is there, not in this run")
        );
    }
}
