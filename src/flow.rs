//! The job: workers (one process, one ngspice session, one run folder per
//! cell) and the driver that spawns them and gathers their results.
//!
//! Data between stages is plain: a worker writes one JSON file per offset as
//! soon as it is measured, so an error later loses nothing already computed.

use crate::ageing::{Offset, Target};
use crate::cells::{self, Arc, Sense};
use crate::charact::{ArcTables, Bench, CellResult, Grid, Levels, PinCap};
use crate::deck::{self, CellDeck};
use crate::extract::{self, ExtractOptions};
use crate::kit::Kit;
use crate::liberty;
use crate::sim::Session;
use serde_json::{Value, json};
use std::path::{Path, PathBuf};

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
    #[error("worker for cell {cell} failed (folder {dir}): {stderr}")]
    Worker {
        cell: String,
        dir: String,
        stderr: String,
    },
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
/// timing tables for that cell (indices only; no values are taken).
pub fn kit_grid(kit: &Kit, corner: &Corner, full_cell: &str) -> Result<Grid, FlowError> {
    let path = kit.liberty(&corner.name)?;
    let cell = liberty::kit_cell(&path, full_cell)?;
    let table = cell
        .pins
        .iter()
        .flat_map(|p| p.timings.iter())
        .find_map(|t| t.cell_rise.clone())
        .ok_or_else(|| FlowError::Input(format!("kit has no cell_rise table for {full_cell}")))?;
    let u = &corner.header.units;
    Ok(Grid {
        slews: table.index_1.iter().map(|x| x * u.time_s).collect(),
        loads: table.index_2.iter().map(|x| x * u.cap_f).collect(),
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
        outputs: vec![spec.output.to_string()],
    };
    deck::cell_deck(&d).map_err(|e| FlowError::Deck {
        cell: full.clone(),
        source: e,
    })
}

/// What one worker does.
#[derive(Debug, Clone)]
pub struct WorkerSpec {
    pub kit: Kit,
    pub corner: String,
    /// Short cell name, e.g. `inv_1`.
    pub cell: String,
    /// The worker's own run folder.
    pub run_dir: PathBuf,
    pub offsets: Vec<Offset>,
    /// Use this netlist instead of extracting (planted faults); LVS is still
    /// run and reported, but does not stop the run.
    pub netlist: Option<PathBuf>,
    /// Emit LOD parameters (sa/sb/sd) in the extraction.
    pub lod: bool,
}

/// Runs one worker in this process: extract, LVS, load the deck once,
/// characterise every offset; writes `<run_dir>/<label>.json` per offset and
/// `<run_dir>/worker.json`.
pub fn run_worker(w: &WorkerSpec) -> Result<(), FlowError> {
    let kit = &w.kit;
    let full = kit.cell_name(&w.cell);
    let spec = cells::spec(&w.cell)?;
    let arcs = cells::arcs(spec)?;
    let corner = Corner::from_kit(kit, &w.corner)?;
    let grid = kit_grid(kit, &corner, &full)?;
    std::fs::create_dir_all(&w.run_dir).map_err(io(&w.run_dir))?;
    let ex_dir = w.run_dir.join("extract");
    std::fs::create_dir_all(&ex_dir).map_err(io(&ex_dir))?;
    let ex = extract::extract_cell(kit, &w.cell, &ex_dir, &ExtractOptions { lod: w.lod }).map_err(
        |e| FlowError::Extract {
            cell: full.clone(),
            source: Box::new(e),
        },
    )?;
    let netlist = w.netlist.clone().unwrap_or(ex.netlist.clone());
    let lvs = extract::lvs(kit, &full, &netlist, &ex_dir).map_err(|e| FlowError::Extract {
        cell: full.clone(),
        source: Box::new(e),
    })?;
    if w.netlist.is_none() && !lvs.is_clean() {
        return Err(FlowError::Lvs {
            cell: full,
            summary: lvs.summary.clone(),
        });
    }
    let text = render_cell_deck(kit, &corner, spec, &netlist)?;
    let deck_path = w.run_dir.join(format!("{full}.sp"));
    std::fs::write(&deck_path, &text).map_err(io(&deck_path))?;
    let sim = |e: crate::sim::SimError| FlowError::Sim {
        cell: full.clone(),
        source: Box::new(e),
    };
    let mut session = Session::new().map_err(sim)?;
    session.load_deck(&text).map_err(sim)?;
    let devices: Vec<(String, String, bool)> = ex
        .devices
        .iter()
        .map(|d| (d.name.clone(), d.model.clone(), d.pmos))
        .collect();
    let inputs: Vec<String> = spec.inputs.iter().map(|s| s.to_string()).collect();
    let mut bench = Bench::new(
        &mut session,
        &full,
        &inputs,
        corner.levels,
        corner.vdd,
        &devices,
    )?;
    let area = extract::cell_area_um2(kit, &full).map_err(|e| FlowError::Extract {
        cell: full.clone(),
        source: Box::new(e),
    })?;
    let summary = json!({
        "cell": full,
        "kit": kit.name,
        "lib": kit.lib,
        "corner": corner.name,
        "area_um2": area,
        "netlist": netlist.display().to_string(),
        "planted_netlist": w.netlist.is_some(),
        "lod": w.lod,
        "lvs": {"clean": lvs.is_clean(), "summary": lvs.summary, "property_errors": lvs.property_errors},
        "devices": ex.devices.iter().map(|d| json!({
            "name": d.name, "model": d.model, "w_um": d.w_um, "l_um": d.l_um,
            "sa_um": d.sa_um, "sb_um": d.sb_um, "sd_um": d.sd_um, "pmos": d.pmos,
        })).collect::<Vec<_>>(),
        "base_delvto": bench.fets.iter().map(|f| json!({"path": f.path, "pmos": f.pmos, "delvto": f.base_delvto})).collect::<Vec<_>>(),
    });
    write_json(&w.run_dir.join("worker.json"), &summary)?;
    for off in &w.offsets {
        let r = bench.characterise(&arcs, &grid, off)?;
        let v = result_json(&r, &grid, area);
        write_json(&w.run_dir.join(format!("{}.json", off.label)), &v)?;
    }
    Ok(())
}

fn write_json(p: &Path, v: &Value) -> Result<(), FlowError> {
    let s = serde_json::to_string_pretty(v).map_err(io(p))?;
    std::fs::write(p, s + "\n").map_err(io(p))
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

/// Offset as JSON.
pub fn offset_json(o: &Offset) -> Value {
    json!({
        "label": o.label,
        "stress_s": o.stress_s,
        "dvth_v": o.dvth,
        "target": match o.target { Target::Pmos => "pmos", Target::NmosFault => "nmos-fault" },
    })
}

/// A cell result as JSON (SI units: s, F).
pub fn result_json(r: &CellResult, grid: &Grid, area_um2: f64) -> Value {
    json!({
        "cell": r.cell,
        "area_um2": area_um2,
        "offset": offset_json(&r.offset),
        "slews_s": grid.slews,
        "loads_f": grid.loads,
        "arcs": r.arcs.iter().map(|a| json!({
            "input": a.arc.input, "output": a.arc.output,
            "sense": sense_word(a.arc.sense),
            "side": a.arc.side.iter().map(|(p, v)| json!([p, v])).collect::<Vec<_>>(),
            "cell_rise": a.cell_rise, "cell_fall": a.cell_fall,
            "rise_transition": a.rise_transition, "fall_transition": a.fall_transition,
        })).collect::<Vec<_>>(),
        "caps": r.caps.iter().map(|c| json!({"pin": c.pin, "rise_f": c.rise, "fall_f": c.fall})).collect::<Vec<_>>(),
    })
}

/// A measured cell read back from a worker's JSON.
#[derive(Debug, Clone, PartialEq)]
pub struct Measured {
    pub result: CellResult,
    pub grid: Grid,
    pub area_um2: f64,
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
        target: if o["target"] == "nmos-fault" {
            Target::NmosFault
        } else {
            Target::Pmos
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
        };
        let t = |k: &str| table(&a[k]).ok_or_else(|| bad(p, k));
        arcs.push(ArcTables {
            arc,
            cell_rise: t("cell_rise")?,
            cell_fall: t("cell_fall")?,
            rise_transition: t("rise_transition")?,
            fall_transition: t("fall_transition")?,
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
    Ok(Measured {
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

/// Encodes offsets for a worker's command line: `label:dvth:stress:target`.
pub fn encode_offsets(offs: &[Offset]) -> String {
    offs.iter()
        .map(|o| {
            format!(
                "{}:{}:{}:{}",
                o.label,
                deck::num(o.dvth),
                o.stress_s.map(deck::num).unwrap_or_else(|| "-".into()),
                match o.target {
                    Target::Pmos => "pmos",
                    Target::NmosFault => "nmos-fault",
                }
            )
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
            let err =
                || FlowError::Input(format!("bad offset `{item}` (label:dvth:stress:target)"));
            if f.len() != 4 {
                return Err(err());
            }
            Ok(Offset {
                label: f[0].to_string(),
                dvth: f[1].parse().map_err(|_| err())?,
                stress_s: if f[2] == "-" {
                    None
                } else {
                    Some(f[2].parse().map_err(|_| err())?)
                },
                target: match f[3] {
                    "pmos" => Target::Pmos,
                    "nmos-fault" => Target::NmosFault,
                    _ => return Err(err()),
                },
            })
        })
        .collect()
}

/// Spawns workers (separate processes of `exe`), at most `jobs` at once, and
/// waits for all. Every failure is collected and reported with its cell.
pub fn spawn_workers(exe: &Path, specs: &[WorkerSpec], jobs: usize) -> Result<(), FlowError> {
    let mut pending: Vec<&WorkerSpec> = specs.iter().rev().collect();
    let mut running: Vec<(&WorkerSpec, std::process::Child)> = Vec::new();
    let mut failures = Vec::new();
    while !pending.is_empty() || !running.is_empty() {
        while running.len() < jobs.max(1) {
            let Some(w) = pending.pop() else { break };
            std::fs::create_dir_all(&w.run_dir).map_err(io(&w.run_dir))?;
            let errf = w.run_dir.join("worker.stderr");
            let outf = w.run_dir.join("worker.stdout");
            let mut cmd = std::process::Command::new(exe);
            cmd.arg("worker")
                .arg("--kit")
                .arg(&w.kit.name)
                .arg("--lib")
                .arg(&w.kit.lib)
                .arg("--corner")
                .arg(&w.corner)
                .arg("--cell")
                .arg(&w.cell)
                .arg("--run-dir")
                .arg(&w.run_dir)
                .arg("--offsets")
                .arg(encode_offsets(&w.offsets));
            if let Some(n) = &w.netlist {
                cmd.arg("--netlist").arg(n);
            }
            if !w.lod {
                cmd.arg("--no-lod");
            }
            cmd.env("PDK_ROOT", &w.kit.pdk_root)
                .stdout(std::fs::File::create(&outf).map_err(io(&outf))?)
                .stderr(std::fs::File::create(&errf).map_err(io(&errf))?);
            let child = cmd.spawn().map_err(io(exe))?;
            running.push((w, child));
        }
        let mut k = 0;
        while k < running.len() {
            match running[k].1.try_wait().map_err(io(exe))? {
                Some(status) => {
                    let (w, _) = running.remove(k);
                    if !status.success() {
                        let errf = w.run_dir.join("worker.stderr");
                        let stderr = std::fs::read_to_string(&errf).unwrap_or_default();
                        failures.push(FlowError::Worker {
                            cell: w.cell.clone(),
                            dir: w.run_dir.display().to_string(),
                            stderr: stderr.trim().to_string(),
                        });
                    }
                }
                None => k += 1,
            }
        }
        std::thread::sleep(std::time::Duration::from_millis(50));
    }
    match failures.len() {
        0 => Ok(()),
        1 => Err(failures.remove(0)),
        _ => Err(FlowError::Input(
            failures
                .iter()
                .map(|e| e.to_string())
                .collect::<Vec<_>>()
                .join("\n"),
        )),
    }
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
                target: Target::NmosFault,
            },
        ];
        assert_eq!(decode_offsets(&encode_offsets(&offs)).unwrap(), offs);
        assert!(decode_offsets("x:1").is_err());
    }

    #[test]
    fn inv_1_area_from_layout() {
        let kit = Kit::from_env("sky130A", "sky130_fd_sc_hd").unwrap();
        let a = extract::cell_area_um2(&kit, "sky130_fd_sc_hd__inv_1").unwrap();
        // 1.38 um x 2.72 um: 3 placement sites of 0.46 um, one row.
        assert!((a - 1.38 * 2.72).abs() < 1e-9, "{a}");
    }
}
