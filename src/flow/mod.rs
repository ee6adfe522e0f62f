//! The job, in two phases, with plain data between them.
//!
//! 1. **Preparation**, one process per cell ([`prepare_cell`], `riage prep`):
//!    Magic extraction, Netgen LVS, the deck `<run>/<cell>.sp` (loaded once
//!    in ngspice to prove it loads and to read each transistor's base
//!    `delvto`), and `<run>/worker.json`, the cell's plan.
//! 2. **Units** ([`unit`]): one row of one arc's tables at one offset (every
//!    load at one input slew), or one input's pin capacitance. A worker
//!    process (`riage units`) takes a batch of units of ONE cell, loads that
//!    cell's deck once, and publishes each unit's result as soon as it is
//!    measured, atomically, in `<run>/units/`. The driver ([`pool`]) runs
//!    the processes, most expensive units first, prints one line per
//!    finished unit, and assembles `<run>/<label>.json` (one per offset, the
//!    format [`read_result`] reads) once all units of an offset are done.
//!
//! A run that is killed loses no finished unit: the next `riage run` on the
//! same folder reuses every unit result whose identity matches (kit, corner,
//! cell, netlist, arc, offset, slew, loads) and simulates only the rest.

use crate::ageing::{DriveCase, HciLaw, Offset, PowerLaw};
use crate::cells::{self, Arc, Sense};
use crate::charact::{ArcTables, Bench, CellResult, Grid, Levels, PinCap, StageTables};
use crate::deck::{self, CellDeck};
use crate::extract::{self, ExtractOptions};
use crate::kit::Kit;
use crate::liberty;
use crate::measure::Edge;
use crate::sim::Session;
use serde_json::{Value, json};
use std::path::{Path, PathBuf};

pub mod pool;
pub mod unit;

pub use unit::{UnitKey, UnitKind};

/// Errors of the job. Each names the cell (and worker folder) it concerns.
#[derive(Debug, thiserror::Error)]
pub enum FlowError {
    #[error(transparent)]
    Kit(#[from] crate::kit::KitError),
    #[error(transparent)]
    Cell(#[from] crate::cells::CellError),
    #[error(transparent)]
    Liberty(#[from] Box<crate::liberty::LibertyError>),
    #[error("cell {cell}: extraction: {source}")]
    Extract {
        cell: String,
        source: Box<crate::extract::ExtractError>,
    },
    #[error("cell {cell}: LVS against the kit netlist is not clean: {summary}")]
    Lvs { cell: String, summary: String },
    #[error("cell {cell}: {source}")]
    Deck {
        cell: String,
        source: crate::deck::DeckError,
    },
    #[error("cell {cell}: ngspice session: {source}")]
    Sim {
        cell: String,
        source: Box<crate::sim::SimError>,
    },
    #[error(transparent)]
    Char(#[from] Box<crate::charact::CharError>),
    #[error("{path}: {what}")]
    Io { path: String, what: String },
    #[error("cell {cell}: {what} failed ({status}; folder {dir}): {stderr}")]
    Worker {
        /// `preparation` or the worker of the units it was given.
        what: String,
        cell: String,
        /// Exit status or the signal that ended it.
        status: String,
        dir: String,
        stderr: String,
    },
    #[error("unit result {path} cannot be used: {what}; remove it to simulate that unit again")]
    UnitFile { path: String, what: String },
    #[error(transparent)]
    Stages(#[from] crate::extract::stages::StageError),
    #[error("{0}")]
    Input(String),
}

impl From<crate::liberty::LibertyError> for FlowError {
    fn from(e: crate::liberty::LibertyError) -> Self {
        FlowError::Liberty(Box::new(e))
    }
}

impl From<crate::charact::CharError> for FlowError {
    fn from(e: crate::charact::CharError) -> Self {
        FlowError::Char(Box::new(e))
    }
}

fn io<E: std::fmt::Display>(p: &Path) -> impl FnOnce(E) -> FlowError + '_ {
    move |e| FlowError::Io {
        path: p.display().to_string(),
        what: e.to_string(),
    }
}

/// The corner: process, supply, temperature, measurement levels and units,
/// all read from the kit's Liberty header of that corner.
#[derive(Debug, Clone, PartialEq)]
pub struct Corner {
    /// Liberty corner name, e.g. `tt_025C_1v80`.
    pub name: String,
    /// Model corner, e.g. `tt` (the part of the name before the first `_`).
    pub process: String,
    /// Supply (V), the header's `nom_voltage`.
    pub vdd: f64,
    /// Temperature (deg C), the header's `nom_temperature`.
    pub temp_c: f64,
    pub levels: Levels,
    /// The kit header (thresholds, units) our Liberty repeats.
    pub header: liberty::Header,
}

impl Corner {
    /// Reads the corner from the kit's Liberty header.
    pub fn from_kit(kit: &Kit, name: &str) -> Result<Corner, FlowError> {
        let path = kit.liberty(name)?;
        let header = liberty::Header::from_kit(&path)?;
        let process = name.split('_').next().unwrap_or("").to_string();
        kit.fet_model_files(&process)?;
        let levels = header.thresholds;
        Ok(Corner {
            name: name.to_string(),
            process,
            vdd: header.nom_voltage,
            temp_c: header.nom_temperature,
            levels,
            header,
        })
    }
}

/// The slew/load grid of a cell: the index_1/index_2 of the kit's own
/// timing tables for that cell (its first timing table; indices only, no
/// values are taken).
pub fn kit_grid(kit: &Kit, corner: &Corner, full_cell: &str) -> Result<Grid, FlowError> {
    kit_output_grid(kit, corner, full_cell, None)
}

/// The grid of one output pin of a cell (`None`: the cell's first timing
/// table): the kit's index_1/index_2 of that pin's first `cell_rise`. An
/// output's own index can differ from the cell's first (fa_2's `SUM` ends
/// at 0.2884 pF where `COUT` ends at 0.2930 pF).
pub fn kit_output_grid(
    kit: &Kit,
    corner: &Corner,
    full_cell: &str,
    output: Option<&str>,
) -> Result<Grid, FlowError> {
    let path = kit.liberty(&corner.name)?;
    let cell = liberty::kit_cell(&path, full_cell)?;
    let table = cell
        .pins
        .iter()
        .filter(|p| output.is_none_or(|o| p.name == o))
        .flat_map(|p| p.timings.iter())
        .find_map(|t| t.cell_rise.clone())
        .ok_or_else(|| {
            FlowError::Input(format!(
                "kit has no cell_rise table for {full_cell}{}",
                output.map(|o| format!(" pin {o}")).unwrap_or_default()
            ))
        })?;
    let u = &corner.header.units;
    Ok(Grid {
        slews: table.index_1.iter().map(|x| x * u.time_s).collect(),
        loads: table.index_2.iter().map(|x| x * u.cap_f).collect(),
    })
}

/// The loads (F) riage puts on output `o` for grid `g`, the kit's index of
/// that pin: the index itself, or for a three-state output the index less
/// the kit's own `capacitance` of the pin. The kit's index of a three-state
/// output counts the pin's own capacitance (sky130_fd_sc_hd ebufn_4 at
/// tt_025C_1v80: timing index_2 5.7039 ... 224.94 fF are its power index
/// 0.5 ... 219.74 fF plus Z's 5.204 fF), as OpenSTA counts a three-state
/// driver's pin capacitance in its net's load (measured: a net of an
/// ebufn_4 Z and an inv_1 A has 7.418 fF, 5.204 + 2.214); riage loads the
/// output with the external part and writes its index as those loads plus
/// its own measured capacitance of the pin ([`crate::libout`]). An index
/// point that would leave no external load is an error.
pub fn external_loads(
    kit: &Kit,
    corner: &Corner,
    full_cell: &str,
    o: &cells::Output,
    g: Grid,
) -> Result<Grid, FlowError> {
    if o.three_state.is_none() {
        return Ok(g);
    }
    let path = kit.liberty(&corner.name)?;
    let cell = liberty::kit_cell(&path, full_cell)?;
    let c = cell.pin(o.pin).and_then(|p| p.capacitance).ok_or_else(|| {
        FlowError::Input(format!(
            "kit has no capacitance of three-state pin {} of {full_cell}",
            o.pin
        ))
    })? * corner.header.units.cap_f;
    let loads: Vec<f64> = g.loads.iter().map(|x| x - c).collect();
    if loads.iter().any(|x| *x <= 0.0) {
        return Err(FlowError::Input(format!(
            "{full_cell} pin {}: the kit's index ({:?} F) less its capacitance {c:e} F leaves no external load",
            o.pin, g.loads
        )));
    }
    Ok(Grid {
        slews: g.slews,
        loads,
    })
}

/// Renders the characterisation deck of cell `spec` on `netlist` at
/// `corner`: the kit's FET model files, the netlist, one source per input and
/// one load per output, ports in the order of the netlist's `.subckt` line.
pub fn render_cell_deck(
    kit: &Kit,
    corner: &Corner,
    spec: &cells::CellSpec,
    netlist: &Path,
) -> Result<String, FlowError> {
    let full = kit.cell_name(spec.short);
    let text = std::fs::read_to_string(netlist).map_err(io(netlist))?;
    let ports = deck::subckt_ports(&text, &full).ok_or_else(|| FlowError::Io {
        path: netlist.display().to_string(),
        what: format!("no .subckt {full}"),
    })?;
    let mut includes = kit.fet_model_files(&corner.process)?;
    includes.push(netlist.to_path_buf());
    let d = CellDeck {
        cell: &full,
        corner: &corner.name,
        process: &corner.process,
        includes,
        temp_c: corner.temp_c,
        vdd: corner.vdd,
        ports,
        inputs: spec.inputs.iter().map(|s| s.to_string()).collect(),
        outputs: spec.output_pins().iter().map(|s| s.to_string()).collect(),
        three_state: spec
            .outputs
            .iter()
            .filter(|o| o.three_state.is_some())
            .map(|o| o.pin.to_string())
            .collect(),
    };
    deck::cell_deck(&d).map_err(|e| FlowError::Deck {
        cell: full.clone(),
        source: e,
    })
}

/// What is fixed about one cell of a job, from the kit alone (no
/// extraction, no ngspice): its arcs and the kit's slew/load grid.
#[derive(Debug, Clone, PartialEq)]
pub struct CellSetup {
    /// Short name (`inv_1`).
    pub short: String,
    /// Full name (`sky130_fd_sc_hd__inv_1`).
    pub full: String,
    pub spec: &'static cells::CellSpec,
    pub arcs: Vec<Arc>,
    /// The grid of the cell's first output (the kit's first timing table):
    /// the cell's grid, where pin capacitance is measured.
    pub grid: Grid,
    /// Each output's own grid where it differs from `grid` (the kit's
    /// index of that pin), by output pin.
    pub output_grids: std::collections::BTreeMap<String, Grid>,
    /// The arcs (indices into `arcs`) measured at aged offsets (those with
    /// a stress time), when the job ages only a sample ([`read_sample`]);
    /// `None`: every arc. Fresh is always measured in full.
    pub aged_arcs: Option<Vec<usize>>,
}

impl CellSetup {
    /// The cell's arcs (from its function) and the kit's grid for it.
    pub fn new(kit: &Kit, corner: &Corner, short: &str) -> Result<CellSetup, FlowError> {
        let spec = cells::spec(short)?;
        let arcs = cells::arcs(spec)?;
        let full = kit.cell_name(short);
        let mut grid = kit_grid(kit, corner, &full)?;
        if let Some(first) = spec.outputs.first() {
            grid = external_loads(kit, corner, &full, first, grid)?;
        }
        let mut output_grids = std::collections::BTreeMap::new();
        if spec.outputs.len() > 1 {
            for o in spec.outputs {
                let g = kit_output_grid(kit, corner, &full, Some(o.pin))?;
                let g = external_loads(kit, corner, &full, o, g)?;
                if g != grid {
                    output_grids.insert(o.pin.to_string(), g);
                }
            }
        }
        Ok(CellSetup {
            short: short.to_string(),
            full,
            spec,
            arcs,
            grid,
            output_grids,
            aged_arcs: None,
        })
    }

    /// The grid of output pin `output` (its own, else the cell's).
    pub fn grid_of(&self, output: &str) -> &Grid {
        self.output_grids.get(output).unwrap_or(&self.grid)
    }

    /// Whether arc `k` is measured at `offset`.
    pub fn measures(&self, k: usize, offset: &Offset) -> bool {
        offset.stress_s.is_none() || self.aged_arcs.as_ref().is_none_or(|a| a.contains(&k))
    }

    /// Whether `offset` ages only a sample of this cell's arcs.
    pub fn sampled(&self, offset: &Offset) -> bool {
        offset.stress_s.is_some() && self.aged_arcs.is_some()
    }
}

/// An aged sample: for each named cell, the arcs (file-name slugs, as
/// [`unit::arc_slug`] writes them: `A-SUM.B=0.CIN=1`) measured at aged
/// offsets (none for a cell named with `-`). Read from a text file of
/// `<cell> <arc slug>` lines (`#` starts a comment) by [`read_sample`].
pub type AgedSample = std::collections::BTreeMap<String, Vec<String>>;

/// Reads an aged-sample file (`<cell> <arc slug>` per line, `#` comments,
/// blank lines ignored). Errors name the file and line.
pub fn read_sample(path: &Path) -> Result<AgedSample, FlowError> {
    let text = std::fs::read_to_string(path).map_err(io(path))?;
    let mut out = AgedSample::new();
    for (n, line) in text.lines().enumerate() {
        let line = line.split('#').next().unwrap_or("").trim();
        if line.is_empty() {
            continue;
        }
        let w: Vec<&str> = line.split_whitespace().collect();
        if w.len() != 2 {
            return Err(FlowError::Input(format!(
                "{} line {}: `{line}` is not `<cell> <arc slug>`",
                path.display(),
                n + 1
            )));
        }
        let arcs = out.entry(w[0].to_string()).or_default();
        if w[1] == "-" {
            // `<cell> -`: none of the cell's arcs is aged.
            continue;
        }
        if arcs.iter().any(|a| a == w[1]) {
            return Err(FlowError::Input(format!(
                "{} line {}: {} {} is given twice",
                path.display(),
                n + 1,
                w[0],
                w[1]
            )));
        }
        arcs.push(w[1].to_string());
    }
    Ok(out)
}

/// Applies `sample` to the cells of a job: each named cell ages only its
/// named arcs; a cell the sample does not name is aged in full. A cell of
/// the sample that is not in the job, or an arc the cell does not have, is
/// an error naming it (and the cell's arcs).
pub fn apply_sample(setups: &mut [CellSetup], sample: &AgedSample) -> Result<(), FlowError> {
    for c in sample.keys() {
        if !setups.iter().any(|s| &s.short == c) {
            return Err(FlowError::Input(format!(
                "aged sample: cell {c} is not among the cells of the run"
            )));
        }
    }
    for s in setups.iter_mut() {
        let Some(slugs) = sample.get(&s.short) else {
            continue;
        };
        let mut idx = Vec::new();
        for slug in slugs {
            let k = (0..s.arcs.len())
                .find(|&k| unit::arc_slug(&s.arcs, k) == *slug)
                .ok_or_else(|| {
                    FlowError::Input(format!(
                        "aged sample: cell {} has no arc `{slug}` (its arcs: {})",
                        s.short,
                        (0..s.arcs.len())
                            .map(|k| unit::arc_slug(&s.arcs, k))
                            .collect::<Vec<_>>()
                            .join(", ")
                    ))
                })?;
            idx.push(k);
        }
        idx.sort_unstable();
        s.aged_arcs = Some(idx);
    }
    Ok(())
}

/// What one worker does.
#[derive(Debug, Clone)]
pub struct WorkerSpec {
    pub kit: Kit,
    pub corner: String,
    /// Short cell name, e.g. `inv_1`.
    pub cell: String,
    /// The cell's run folder.
    pub run_dir: PathBuf,
    pub offsets: Vec<Offset>,
    /// Emit LOD parameters (sa/sb/sd) in the extraction.
    pub lod: bool,
    /// Resistance and capacitance, or capacitance only.
    pub parasitics: extract::Parasitics,
}

/// A prepared cell, as written to `<run>/worker.json` by [`prepare_cell`]
/// and read by every unit worker of that cell.
#[derive(Debug, Clone, PartialEq)]
pub struct Plan {
    pub kit: String,
    pub lib: String,
    pub corner: String,
    /// Short cell name (`inv_1`).
    pub short: String,
    /// Full cell name (`sky130_fd_sc_hd__inv_1`).
    pub cell: String,
    /// LOD parameters in the extraction.
    pub lod: bool,
    /// The extraction's parasitics (`rc`, `c`).
    pub parasitics: extract::Parasitics,
    /// The FET model card set (`binned`, `continuous`).
    pub models: crate::kit::ModelSet,
    pub netlist: PathBuf,
    /// SHA-256 (hex) of the netlist text, as `sha256sum` prints it.
    pub netlist_sha256: String,
    /// The deck file and the SHA-256 (hex) of its text.
    pub deck: PathBuf,
    pub deck_sha256: String,
    /// Cell area (um^2) from the layout.
    pub area_um2: f64,
    /// Transistors: (instance, model, is PMOS).
    pub devices: Vec<(String, String, bool)>,
}

/// SHA-256 of `bytes`, lower-case hex.
pub fn sha256_hex(bytes: &[u8]) -> String {
    use sha2::Digest as _;
    use std::fmt::Write as _;
    sha2::Sha256::digest(bytes)
        .iter()
        .fold(String::with_capacity(64), |mut s, b| {
            let _ = write!(s, "{b:02x}");
            s
        })
}

/// Phase 1 for one cell, in this process: extract, LVS, render the deck and
/// load it once (which proves it loads and reads each transistor's base
/// `delvto`), then write `<run_dir>/<cell>.sp` and `<run_dir>/worker.json`.
pub fn prepare_cell(w: &WorkerSpec) -> Result<Plan, FlowError> {
    let kit = &w.kit;
    let corner = Corner::from_kit(kit, &w.corner)?;
    let setup = CellSetup::new(kit, &corner, &w.cell)?;
    let full = setup.full.clone();
    std::fs::create_dir_all(&w.run_dir).map_err(io(&w.run_dir))?;
    let run_dir = std::path::absolute(&w.run_dir).map_err(io(&w.run_dir))?;
    let ex_dir = run_dir.join("extract");
    std::fs::create_dir_all(&ex_dir).map_err(io(&ex_dir))?;
    let xerr = |e: crate::extract::ExtractError| FlowError::Extract {
        cell: full.clone(),
        source: Box::new(e),
    };
    let ex = extract::extract_cell(
        kit,
        &w.cell,
        &ex_dir,
        &ExtractOptions {
            lod: w.lod,
            parasitics: w.parasitics,
        },
    )
    .map_err(xerr)?;
    let netlist = ex.netlist.clone();
    // LVS compares the C-only netlist (resistor networks have no
    // counterpart in the reference); extraction has proved that the RC
    // netlist holds the same transistors on the same nets.
    let lvs = extract::lvs(kit, &full, &ex.lvs_netlist, &ex_dir).map_err(xerr)?;
    if !lvs.is_clean() {
        return Err(FlowError::Lvs {
            cell: full,
            summary: lvs.summary.clone(),
        });
    }
    let text = render_cell_deck(kit, &corner, setup.spec, &netlist)?;
    let deck_path = run_dir.join(format!("{full}.sp"));
    unit::write_atomic(&deck_path, &text)?;
    let devices: Vec<(String, String, bool)> = ex
        .devices
        .iter()
        .map(|d| (d.name.clone(), d.model.clone(), d.pmos))
        .collect();
    let inputs: Vec<String> = setup.spec.inputs.iter().map(|s| s.to_string()).collect();
    let sim = |e: crate::sim::SimError| FlowError::Sim {
        cell: full.clone(),
        source: Box::new(e),
    };
    let base_delvto = {
        let mut session = Session::new().map_err(sim)?;
        session.load_deck(&text).map_err(sim)?;
        let bench = Bench::new(
            &mut session,
            &full,
            &inputs,
            corner.levels,
            corner.vdd,
            &devices,
        )?;
        bench
            .fets
            .iter()
            .map(|f| json!({"path": f.path, "pmos": f.pmos, "delvto": f.base_delvto}))
            .collect::<Vec<_>>()
    };
    let area = extract::cell_area_um2(kit, &full).map_err(xerr)?;
    let netlist_text = std::fs::read(&netlist).map_err(io(&netlist))?;
    // The stages every unit worker probes (found again there from the same
    // netlist); found here too so a netlist without clear stages stops the
    // run before any simulation.
    let stages = extract::stages::find_stages(
        &String::from_utf8_lossy(&netlist_text),
        &full,
        &setup.spec.output_pins(),
    )?;
    let plan = Plan {
        kit: kit.name.clone(),
        lib: kit.lib.clone(),
        corner: corner.name.clone(),
        short: w.cell.clone(),
        cell: full.clone(),
        lod: w.lod,
        parasitics: w.parasitics,
        models: kit.models,
        netlist: netlist.clone(),
        netlist_sha256: sha256_hex(&netlist_text),
        deck: deck_path,
        deck_sha256: sha256_hex(text.as_bytes()),
        area_um2: area,
        devices,
    };
    let summary = json!({
        "riage": env!("CARGO_PKG_VERSION"),
        "cell": full,
        "short": plan.short,
        "kit": plan.kit,
        "lib": plan.lib,
        "corner": plan.corner,
        "area_um2": area,
        "netlist": netlist.display().to_string(),
        "netlist_sha256": plan.netlist_sha256,
        "deck": plan.deck.display().to_string(),
        "deck_sha256": plan.deck_sha256,
        "lod": w.lod,
        "extract": w.parasitics.name(),
        "models": kit.models.name(),
        "rc": ex.rc.map(|r| json!({
            "nodes": r.nodes, "resistors": r.resistors, "capacitors": r.capacitors,
            "raw_resistors": r.raw_resistors, "eliminated": r.eliminated,
        })),
        "lvs": {"clean": lvs.is_clean(), "summary": lvs.summary, "property_errors": lvs.property_errors},
        "devices": ex.devices.iter().map(|d| json!({
            "name": d.name, "model": d.model, "w_um": d.w_um, "l_um": d.l_um,
            "sa_um": d.sa_um, "sb_um": d.sb_um, "sd_um": d.sd_um, "pmos": d.pmos,
        })).collect::<Vec<_>>(),
        "base_delvto": base_delvto,
        "stages": stages.iter().map(|s| json!({
            "output": s.output,
            "output_is_port": s.output_is_port,
            "devices": s.devices.iter().map(|d| json!({
                "name": d.name, "model": d.model, "pmos": d.pmos,
            })).collect::<Vec<_>>(),
            "inputs": s.inputs,
            "internal": s.internal,
        })).collect::<Vec<_>>(),
    });
    write_json(&run_dir.join("worker.json"), &summary)?;
    Ok(plan)
}

/// Reads the plan [`prepare_cell`] wrote into `run_dir`.
pub fn read_plan(run_dir: &Path) -> Result<Plan, FlowError> {
    let p = run_dir.join("worker.json");
    let s = std::fs::read_to_string(&p).map_err(io(&p))?;
    let v: Value = serde_json::from_str(&s).map_err(io(&p))?;
    let text = |k: &str| v[k].as_str().map(str::to_string).ok_or_else(|| bad(&p, k));
    let flag = |k: &str| v[k].as_bool().ok_or_else(|| bad(&p, k));
    let devices = v["devices"]
        .as_array()
        .ok_or_else(|| bad(&p, "devices"))?
        .iter()
        .map(|d| {
            Some((
                d["name"].as_str()?.to_string(),
                d["model"].as_str()?.to_string(),
                d["pmos"].as_bool()?,
            ))
        })
        .collect::<Option<Vec<_>>>()
        .ok_or_else(|| bad(&p, "devices"))?;
    Ok(Plan {
        kit: text("kit")?,
        lib: text("lib")?,
        corner: text("corner")?,
        short: text("short")?,
        cell: text("cell")?,
        lod: flag("lod")?,
        parasitics: extract::Parasitics::parse(&text("extract")?)
            .map_err(|_| bad(&p, "extract"))?,
        models: crate::kit::ModelSet::parse(&text("models")?).map_err(|_| bad(&p, "models"))?,
        netlist: PathBuf::from(text("netlist")?),
        netlist_sha256: text("netlist_sha256")?,
        deck: PathBuf::from(text("deck")?),
        deck_sha256: text("deck_sha256")?,
        area_um2: v["area_um2"].as_f64().ok_or_else(|| bad(&p, "area_um2"))?,
        devices,
    })
}

/// A whole cell in this process (`riage worker`): [`prepare_cell`], then
/// every unit at every offset in one ngspice session (reusing unit results
/// already in `<run_dir>/units/` whose identity matches), then one
/// `<run_dir>/<label>.json` per offset.
pub fn run_worker(w: &WorkerSpec) -> Result<(), FlowError> {
    let plan = prepare_cell(w)?;
    let kit = &w.kit;
    let corner = Corner::from_kit(kit, &w.corner)?;
    let setup = CellSetup::new(kit, &corner, &w.cell)?;
    let keys = unit::all_units(&setup, &w.offsets);
    let stems: Vec<String> = keys.iter().map(|k| k.stem(&setup, &w.offsets)).collect();
    unit::run_units(&w.run_dir, &w.offsets, &stems, &mut |line| {
        println!("{line}")
    })?;
    for oi in 0..w.offsets.len() {
        unit::assemble(&w.run_dir, &plan, &setup, &w.offsets, oi)?;
    }
    Ok(())
}

fn write_json(p: &Path, v: &Value) -> Result<(), FlowError> {
    let s = serde_json::to_string_pretty(v).map_err(io(p))?;
    unit::write_atomic(p, &(s + "\n"))
}

fn sense_word(s: Sense) -> &'static str {
    s.liberty()
}

fn parse_sense(s: &str) -> Option<Sense> {
    match s {
        "positive_unate" => Some(Sense::PositiveUnate),
        "negative_unate" => Some(Sense::NegativeUnate),
        "non_unate" => Some(Sense::NonUnate),
        _ => None,
    }
}

/// Offset as JSON. A drive-case offset also gets `drive`: the BTI law
/// (`a_bti`, V/s^n, `n_bti`), the HCI law (`a_hci_nmos`, `a_hci_pmos`,
/// V/s^n, `n_hci`, `s_ref_s`) and the mode (`use-condition`, or `fixed`
/// with `stress_slew_s` and `stress_load_f`); a uniform offset has no such
/// key (its JSON is as before drive cases existed).
pub fn offset_json(o: &Offset) -> Value {
    let mut v = json!({
        "label": o.label,
        "stress_s": o.stress_s,
        "dvth_v": o.dvth,
    });
    if let (Some(d), Some(m)) = (&o.drive, v.as_object_mut()) {
        m.insert("drive".into(), drive_json(d));
    }
    v
}

fn drive_json(d: &DriveCase) -> Value {
    let mut v = json!({
        "a_bti": d.bti.a,
        "n_bti": d.bti.n,
        "a_hci_nmos": d.hci.a_nmos,
        "a_hci_pmos": d.hci.a_pmos,
        "n_hci": d.hci.n,
        "s_ref_s": d.hci.s_ref_s,
        "mode": if d.stress.is_some() { "fixed" } else { "use-condition" },
    });
    if let (Some((s, c)), Some(m)) = (d.stress, v.as_object_mut()) {
        m.insert("stress_slew_s".into(), json!(s));
        m.insert("stress_load_f".into(), json!(c));
    }
    v
}

/// Reads [`drive_json`] back.
fn read_drive(v: &Value) -> Option<DriveCase> {
    let f = |k: &str| v[k].as_f64();
    let stress = match v["mode"].as_str()? {
        "use-condition" => None,
        "fixed" => Some((f("stress_slew_s")?, f("stress_load_f")?)),
        _ => return None,
    };
    Some(DriveCase {
        bti: PowerLaw {
            a: f("a_bti")?,
            n: f("n_bti")?,
        },
        hci: HciLaw {
            a_nmos: f("a_hci_nmos")?,
            a_pmos: f("a_hci_pmos")?,
            n: f("n_hci")?,
            s_ref_s: f("s_ref_s")?,
        },
        stress,
    })
}

/// A cell result as JSON (SI units: s, F). An arc with stage slews gets
/// the key `stage_slews`: per stage, from inputs to output, its output
/// `node`, `edge_on_input_rise` (`rise` or `fall`) and `rise_s`/`fall_s`
/// tables `[slew][load]` of the node's rising and falling transitions.
pub fn result_json(r: &CellResult, grid: &Grid, area_um2: f64) -> Value {
    result_json_grids(r, grid, &std::collections::BTreeMap::new(), area_um2)
}

/// [`result_json`] with each output's own grid where it differs from the
/// cell's (`output_grids`: per pin, `slews_s` and `loads_f`; absent when
/// there is none, so a one-grid cell's file is as before).
pub fn result_json_grids(
    r: &CellResult,
    grid: &Grid,
    output_grids: &std::collections::BTreeMap<String, Grid>,
    area_um2: f64,
) -> Value {
    let mut v = result_json_tables(r, grid, area_um2);
    if !output_grids.is_empty() {
        if let Some(m) = v.as_object_mut() {
            m.insert(
                "output_grids".into(),
                output_grids
                    .iter()
                    .map(|(p, g)| (p.clone(), json!({"slews_s": g.slews, "loads_f": g.loads})))
                    .collect::<serde_json::Map<String, Value>>()
                    .into(),
            );
        }
    }
    if let Some(arcs) = v["arcs"].as_array_mut() {
        for (j, a) in arcs.iter_mut().zip(&r.arcs) {
            if a.stage_slews.is_empty() {
                continue;
            }
            if let Some(m) = j.as_object_mut() {
                m.insert("stage_slews".into(), stage_tables_json(&a.stage_slews));
            }
        }
    }
    v
}

fn stage_tables_json(t: &[StageTables]) -> Value {
    Value::Array(
        t.iter()
            .map(|s| {
                json!({
                    "node": s.node,
                    "edge_on_input_rise": crate::measure::motion_word(s.edge_on_input_rise),
                    "rise_s": s.rise,
                    "fall_s": s.fall,
                })
            })
            .collect(),
    )
}

/// `"rise"`, `"fall"` or `"static"` as a stage's motion
/// ([`crate::measure::parse_motion`]).
pub(crate) fn parse_motion(v: &Value) -> Option<Option<Edge>> {
    crate::measure::parse_motion(v.as_str()?)
}

/// Reads an arc's optional `stage_slews` (absent: none); each table must
/// have the shape of the arc's `cell_rise`.
fn read_stage_tables(
    p: &Path,
    a: &Value,
    shape: &[Vec<f64>],
) -> Result<Vec<StageTables>, FlowError> {
    let Some(list) = a.get("stage_slews") else {
        return Ok(Vec::new());
    };
    let list = list.as_array().ok_or_else(|| bad(p, "stage_slews"))?;
    let same_shape = |t: &Vec<Vec<f64>>| {
        t.len() == shape.len() && t.iter().zip(shape).all(|(r, s)| r.len() == s.len())
    };
    list.iter()
        .map(|s| {
            let tab = |k: &str| {
                table(&s[k])
                    .filter(same_shape)
                    .ok_or_else(|| bad(p, &format!("stage_slews.{k}")))
            };
            Ok(StageTables {
                node: s["node"]
                    .as_str()
                    .ok_or_else(|| bad(p, "stage_slews.node"))?
                    .to_string(),
                edge_on_input_rise: parse_motion(&s["edge_on_input_rise"])
                    .ok_or_else(|| bad(p, "stage_slews.edge_on_input_rise"))?,
                rise: tab("rise_s")?,
                fall: tab("fall_s")?,
            })
        })
        .collect()
}

fn result_json_tables(r: &CellResult, grid: &Grid, area_um2: f64) -> Value {
    json!({
        "cell": r.cell,
        "area_um2": area_um2,
        "offset": offset_json(&r.offset),
        "slews_s": grid.slews,
        "loads_f": grid.loads,
        "arcs": r.arcs.iter().map(|a| {
            let mut j = json!({
                "input": a.arc.input, "output": a.arc.output,
                "sense": sense_word(a.arc.sense),
                "side": a.arc.side.iter().map(|(p, v)| json!([p, v])).collect::<Vec<_>>(),
                "cell_rise": a.cell_rise, "cell_fall": a.cell_fall,
                "rise_transition": a.rise_transition, "fall_transition": a.fall_transition,
            });
            if let (true, Some(m)) = (a.arc.is_three_state(), j.as_object_mut()) {
                m.insert("timing_type".into(), json!(a.arc.kind.liberty()));
            }
            j
        }).collect::<Vec<_>>(),
        "caps": r.caps.iter().map(|c| json!({"pin": c.pin, "rise_f": c.rise, "fall_f": c.fall})).collect::<Vec<_>>(),
    })
}

/// A measured cell read back from a worker's JSON.
#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    /// Only a sample of the cell's arcs was measured at this offset
    /// (`"arc_sample": true` in the file).
    pub sample: bool,
    pub result: CellResult,
    /// The cell's grid (its first output's).
    pub grid: Grid,
    /// Each output's own grid where it differs from `grid`
    /// (`output_grids` in the file).
    pub output_grids: std::collections::BTreeMap<String, Grid>,
    pub area_um2: f64,
}

impl Measured {
    /// The grid of output pin `output` (its own, else the cell's).
    pub fn grid_of(&self, output: &str) -> &Grid {
        self.output_grids.get(output).unwrap_or(&self.grid)
    }
}

fn bad(p: &Path, what: &str) -> FlowError {
    FlowError::Io {
        path: p.display().to_string(),
        what: what.to_string(),
    }
}

fn f64s(v: &Value) -> Option<Vec<f64>> {
    v.as_array()?.iter().map(|x| x.as_f64()).collect()
}

fn table(v: &Value) -> Option<Vec<Vec<f64>>> {
    v.as_array()?.iter().map(f64s).collect()
}

/// The arc of the cell description (cell named by the file's `cell`) with
/// `arc`'s pins and sense and Liberty `timing_type` `tt`.
fn three_state_arc(p: &Path, v: &Value, arc: &Arc, tt: &str) -> Result<Arc, FlowError> {
    let cell = v["cell"].as_str().ok_or_else(|| bad(p, "cell"))?;
    let short = cell.rsplit("__").next().unwrap_or(cell);
    let spec = cells::spec(short)?;
    cells::arcs(spec)?
        .into_iter()
        .find(|b| {
            b.input == arc.input
                && b.output == arc.output
                && b.sense == arc.sense
                && b.kind.liberty() == tt
        })
        .ok_or_else(|| bad(p, "timing_type"))
}

/// Reads a worker's result JSON.
pub fn read_result(p: &Path) -> Result<Measured, FlowError> {
    let s = std::fs::read_to_string(p).map_err(io(p))?;
    let v: Value = serde_json::from_str(&s).map_err(io(p))?;
    let o = &v["offset"];
    let offset = Offset {
        label: o["label"]
            .as_str()
            .ok_or_else(|| bad(p, "offset.label"))?
            .to_string(),
        stress_s: o["stress_s"].as_f64(),
        dvth: o["dvth_v"]
            .as_f64()
            .ok_or_else(|| bad(p, "offset.dvth_v"))?,
        drive: match o.get("drive") {
            None => None,
            Some(d) => Some(read_drive(d).ok_or_else(|| bad(p, "offset.drive"))?),
        },
    };
    let mut arcs = Vec::new();
    for a in v["arcs"].as_array().ok_or_else(|| bad(p, "arcs"))? {
        let side = a["side"]
            .as_array()
            .ok_or_else(|| bad(p, "side"))?
            .iter()
            .map(|s| Some((s[0].as_str()?.to_string(), s[1].as_bool()?)))
            .collect::<Option<Vec<_>>>()
            .ok_or_else(|| bad(p, "side"))?;
        let arc = Arc {
            input: a["input"]
                .as_str()
                .ok_or_else(|| bad(p, "input"))?
                .to_string(),
            output: a["output"]
                .as_str()
                .ok_or_else(|| bad(p, "output"))?
                .to_string(),
            sense: parse_sense(a["sense"].as_str().unwrap_or("")).ok_or_else(|| bad(p, "sense"))?,
            side,
            kind: cells::ArcKind::Combinational,
        };
        // A three-state arc carries its `timing_type`; its data levels are
        // the cell description's.
        let arc = match a.get("timing_type").and_then(Value::as_str) {
            None => arc,
            Some(tt) => three_state_arc(p, &v, &arc, tt)?,
        };
        let t = |k: &str| table(&a[k]).ok_or_else(|| bad(p, k));
        let cell_rise = t("cell_rise")?;
        let stage_slews = read_stage_tables(p, a, &cell_rise)?;
        arcs.push(ArcTables {
            arc,
            cell_rise,
            cell_fall: t("cell_fall")?,
            rise_transition: t("rise_transition")?,
            fall_transition: t("fall_transition")?,
            stage_slews,
        });
    }
    let caps = v["caps"]
        .as_array()
        .ok_or_else(|| bad(p, "caps"))?
        .iter()
        .map(|c| {
            Some(PinCap {
                pin: c["pin"].as_str()?.to_string(),
                rise: c["rise_f"].as_f64()?,
                fall: c["fall_f"].as_f64()?,
            })
        })
        .collect::<Option<Vec<_>>>()
        .ok_or_else(|| bad(p, "caps"))?;
    let mut output_grids = std::collections::BTreeMap::new();
    if let Some(m) = v.get("output_grids").and_then(Value::as_object) {
        for (pin, g) in m {
            let grid = Grid {
                slews: f64s(&g["slews_s"]).ok_or_else(|| bad(p, "output_grids.slews_s"))?,
                loads: f64s(&g["loads_f"]).ok_or_else(|| bad(p, "output_grids.loads_f"))?,
            };
            output_grids.insert(pin.clone(), grid);
        }
    }
    Ok(Measured {
        output_grids,
        sample: v["arc_sample"].as_bool().unwrap_or(false),
        result: CellResult {
            cell: v["cell"]
                .as_str()
                .ok_or_else(|| bad(p, "cell"))?
                .to_string(),
            offset,
            arcs,
            caps,
        },
        grid: Grid {
            slews: f64s(&v["slews_s"]).ok_or_else(|| bad(p, "slews_s"))?,
            loads: f64s(&v["loads_f"]).ok_or_else(|| bad(p, "loads_f"))?,
        },
        area_um2: v["area_um2"].as_f64().ok_or_else(|| bad(p, "area_um2"))?,
    })
}

/// Encodes offsets for a worker's command line: `label:dvth:stress` (the
/// shift on every PMOS), plus for a drive case
/// `:a_bti/n_bti/a_hci_nmos/a_hci_pmos/n_hci/s_ref` and, in the fixed mode,
/// `/stress_slew/stress_load` (every number as [`deck::num`] writes it,
/// which reads back to the same bits).
pub fn encode_offsets(offs: &[Offset]) -> String {
    offs.iter()
        .map(|o| {
            let mut s = format!(
                "{}:{}:{}",
                o.label,
                deck::num(o.dvth),
                o.stress_s.map(deck::num).unwrap_or_else(|| "-".into()),
            );
            if let Some(d) = &o.drive {
                let mut v = vec![
                    d.bti.a,
                    d.bti.n,
                    d.hci.a_nmos,
                    d.hci.a_pmos,
                    d.hci.n,
                    d.hci.s_ref_s,
                ];
                if let Some((ss, sl)) = d.stress {
                    v.extend([ss, sl]);
                }
                s.push(':');
                s.push_str(&v.into_iter().map(deck::num).collect::<Vec<_>>().join("/"));
            }
            s
        })
        .collect::<Vec<_>>()
        .join(",")
}

/// Decodes [`encode_offsets`].
pub fn decode_offsets(s: &str) -> Result<Vec<Offset>, FlowError> {
    s.split(',')
        .filter(|x| !x.is_empty())
        .map(|item| {
            let f: Vec<&str> = item.split(':').collect();
            let err = || {
                FlowError::Input(format!(
                    "bad offset `{item}` (label:dvth:stress[:drive numbers])"
                ))
            };
            if !(3..=4).contains(&f.len()) {
                return Err(err());
            }
            let drive = match f.get(3) {
                None => None,
                Some(d) => {
                    let v = d
                        .split('/')
                        .map(|x| x.parse::<f64>())
                        .collect::<Result<Vec<f64>, _>>()
                        .map_err(|_| err())?;
                    if v.len() != 6 && v.len() != 8 {
                        return Err(err());
                    }
                    Some(DriveCase {
                        bti: PowerLaw { a: v[0], n: v[1] },
                        hci: HciLaw {
                            a_nmos: v[2],
                            a_pmos: v[3],
                            n: v[4],
                            s_ref_s: v[5],
                        },
                        stress: (v.len() == 8).then(|| (v[6], v[7])),
                    })
                }
            };
            Ok(Offset {
                label: f[0].to_string(),
                dvth: f[1].parse().map_err(|_| err())?,
                stress_s: if f[2] == "-" {
                    None
                } else {
                    Some(f[2].parse().map_err(|_| err())?)
                },
                drive,
            })
        })
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn offsets_round_trip() {
        let offs = vec![
            Offset::fresh(),
            Offset {
                label: "t1e8s".into(),
                stress_s: Some(1e8),
                dvth: 0.043,
                drive: None,
            },
        ];
        assert_eq!(decode_offsets(&encode_offsets(&offs)).unwrap(), offs);
        assert_eq!(encode_offsets(&offs), "fresh:0e0:-,t1e8s:4.3e-2:1e8");
        assert!(decode_offsets("x:1").is_err());
        assert!(decode_offsets("x:1:-:pmos").is_err());
        assert!(decode_offsets("x:y:-").is_err());
    }

    /// Drive-case offsets (both modes) survive the command line and the
    /// result JSON to the last bit; a uniform offset's JSON has no `drive`.
    #[test]
    fn drive_offsets_round_trip() {
        let bti = PowerLaw::new(0.002, 1.0 / 6.0).unwrap();
        let hci = HciLaw::new(
            crate::ageing::HciPrefactor {
                nmos: 1e-7,
                pmos: 3.3e-7,
            },
            0.63,
            1e-10,
        )
        .unwrap();
        let mut offs = vec![Offset::fresh(), Offset::bti(&bti, 3.15e8).unwrap()];
        for stress in [None, Some((1.2345e-10, 1.7e-15))] {
            offs.push(Offset::drive(DriveCase { bti, hci, stress }, 3.15e8).unwrap());
        }
        assert_eq!(offs[2].label, "t3.15e8s-drive");
        assert_eq!(offs[3].label, "t3.15e8s-drive-fixed");
        assert_eq!(decode_offsets(&encode_offsets(&offs)).unwrap(), offs);
        assert!(offset_json(&offs[1]).get("drive").is_none());
        for o in &offs[2..] {
            let v = offset_json(o);
            assert_eq!(read_drive(&v["drive"]), o.drive);
        }
        assert!(decode_offsets("x:0:1:1/2/3").is_err());
        assert!(decode_offsets("x:0:1:1/2/3/4/5/6:extra").is_err());
        assert!(decode_offsets("x:0:1:pmos:1/2/3/4/5/6").is_err());
    }

    /// `stage_slews` in a `<label>.json` is read back as written, a file
    /// without it (written before riage measured stages) reads with none,
    /// and a table of the wrong shape is an error naming the key.
    #[test]
    fn result_files_carry_optional_stage_slews() {
        let arc = cells::arcs(cells::spec("buf_8").unwrap()).unwrap()[0].clone();
        let t = vec![vec![1e-11, 2e-11], vec![3e-11, 4e-11]];
        let mut a = ArcTables::empty(&arc);
        a.cell_rise = t.clone();
        a.cell_fall = t.clone();
        a.rise_transition = t.clone();
        a.fall_transition = t.clone();
        a.stage_slews = vec![
            StageTables {
                node: "a_27_47#".into(),
                edge_on_input_rise: Some(Edge::Fall),
                rise: t.clone(),
                fall: t.clone(),
            },
            StageTables {
                node: "X".into(),
                edge_on_input_rise: Some(Edge::Rise),
                rise: t.clone(),
                fall: t.clone(),
            },
        ];
        let r = CellResult {
            cell: "sky130_fd_sc_hd__buf_8".into(),
            offset: Offset::fresh(),
            arcs: vec![a],
            caps: vec![],
        };
        let grid = Grid {
            slews: vec![1e-11, 2e-11],
            loads: vec![1e-15, 2e-15],
        };
        let p = std::env::temp_dir().join(format!("riage-result-{}.json", std::process::id()));
        let mut v = result_json(&r, &grid, 1.0);
        assert_eq!(v["arcs"][0]["stage_slews"][0]["edge_on_input_rise"], "fall");
        std::fs::write(&p, v.to_string()).unwrap();
        assert_eq!(read_result(&p).unwrap().result, r);
        v["arcs"][0].as_object_mut().unwrap().remove("stage_slews");
        std::fs::write(&p, v.to_string()).unwrap();
        assert!(
            read_result(&p).unwrap().result.arcs[0]
                .stage_slews
                .is_empty()
        );
        v["arcs"][0]["stage_slews"] =
            json!([{"node": "X", "edge_on_input_rise": "rise", "rise_s": [[1e-11]], "fall_s": t}]);
        std::fs::write(&p, v.to_string()).unwrap();
        let e = read_result(&p).unwrap_err().to_string();
        assert!(e.contains("stage_slews.rise_s"), "{e}");
        std::fs::remove_file(&p).unwrap();
    }

    /// fa_2's SUM has its own grid in the kit (its loads end at 0.2884 pF,
    /// COUT's at 0.2930 pF); a result file carries it and reads it back.
    #[test]
    fn outputs_keep_their_own_kit_grids() {
        let kit = Kit::from_env("sky130A", "sky130_fd_sc_hd").unwrap();
        let corner = Corner::from_kit(&kit, "tt_025C_1v80").unwrap();
        let fa = CellSetup::new(&kit, &corner, "fa_2").unwrap();
        assert_eq!(fa.output_grids.keys().collect::<Vec<_>>(), ["SUM"]);
        let sum = fa.grid_of("SUM");
        assert!((sum.loads.last().unwrap() - 0.288401e-12).abs() < 1e-20);
        assert!((fa.grid_of("COUT").loads.last().unwrap() - 0.292979e-12).abs() < 1e-18);
        assert_eq!(sum.slews, fa.grid.slews);
        let inv = CellSetup::new(&kit, &corner, "inv_1").unwrap();
        assert!(inv.output_grids.is_empty());
        let r = CellResult {
            cell: fa.full.clone(),
            offset: Offset::fresh(),
            arcs: vec![],
            caps: vec![],
        };
        let v = result_json_grids(&r, &fa.grid, &fa.output_grids, 1.0);
        let p = std::env::temp_dir().join(format!("riage-grids-{}.json", std::process::id()));
        std::fs::write(&p, v.to_string()).unwrap();
        let m = read_result(&p).unwrap();
        assert_eq!(m.grid_of("SUM"), sum);
        assert_eq!(m.grid_of("COUT"), &fa.grid);
        let plain = result_json(&r, &fa.grid, 1.0);
        assert!(plain.get("output_grids").is_none());
        std::fs::remove_file(&p).unwrap();
    }

    #[test]
    fn sha256_as_sha256sum_prints_it() {
        assert_eq!(
            sha256_hex(b"abc"),
            "ba7816bf8f01cfea414140de5dae2223b00361a396177a9cb410ff61f20015ad"
        );
    }

    #[test]
    fn inv_1_area_from_layout() {
        let kit = Kit::from_env("sky130A", "sky130_fd_sc_hd").unwrap();
        let a = extract::cell_area_um2(&kit, "sky130_fd_sc_hd__inv_1").unwrap();
        // 1.38 um x 2.72 um: 3 placement sites of 0.46 um, one row.
        assert!((a - 1.38 * 2.72).abs() < 1e-9, "{a}");
    }
}
