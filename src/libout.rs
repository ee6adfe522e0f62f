//! Liberty output: turns measured cells into one library per offset (fresh,
//! each stress time), with the kit header's thresholds and units and a header
//! comment that says what produced it.

use crate::ageing::Offset;
use crate::cells::{self, Sense};
use crate::charact::describe;
use crate::extract::{ExtractOptions, Parasitics};
use crate::flow::{self, Corner, FlowError, Measured};
use crate::kit::Kit;
use crate::liberty::fmt_num as num;
use crate::liberty::{self, Cell, Direction, Library, Pin, Table, Timing, TimingSense};
use std::path::{Path, PathBuf};

/// The ageing law behind aged libraries, for their header comment.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct AgeingNote {
    /// Prefactor A (V/s^n).
    pub a: f64,
    /// Time exponent n.
    pub n: f64,
    /// A is riage's example value, not the user's.
    pub example: bool,
    /// The HCI prefactors of drive-case offsets are riage's example value,
    /// not the user's.
    pub hci_example: bool,
}

/// File name of the library of one offset: kit library, corner, then
/// `riage_fresh` or `riage_aged_t<seconds>s`.
///
/// A drive-case offset (BTI plus HCI) is `riage_aged_drive_t<seconds>s`, or
/// `riage_aged_drive_fixed_t<seconds>s` for one fixed stress condition.
pub fn lib_file_name(kit: &Kit, corner: &str, offset: &Offset) -> String {
    if let (Some(d), Some(t)) = (&offset.drive, offset.stress_s) {
        return format!(
            "{}__{}__riage_aged_drive{}_{}.lib",
            kit.lib,
            corner,
            if d.stress.is_some() { "_fixed" } else { "" },
            crate::ageing::stress_label(t)
        );
    }
    let kind = match (offset.stress_s, offset.dvth == 0.0) {
        (None, true) => "riage_fresh".to_string(),
        (Some(_), _) => format!("riage_aged_{}", offset.label),
        (None, false) => format!("riage_offset_{}", offset.label),
    };
    format!("{}__{}__{}.lib", kit.lib, corner, kind)
}

fn sense(s: Sense) -> TimingSense {
    match s {
        Sense::PositiveUnate => TimingSense::PositiveUnate,
        Sense::NegativeUnate => TimingSense::NegativeUnate,
        Sense::NonUnate => TimingSense::NonUnate,
    }
}

/// Element-wise largest over `tables` (all of one shape): the default group
/// (no `when`) of a dependency with several sensitising states, so that STA
/// without conditions is safe.
fn worst(tables: &[&Vec<Vec<f64>>]) -> Vec<Vec<f64>> {
    let mut out = tables[0].clone();
    for t in &tables[1..] {
        for (orow, trow) in out.iter_mut().zip(t.iter()) {
            for (o, v) in orow.iter_mut().zip(trow) {
                *o = o.max(*v);
            }
        }
    }
    out
}

/// Builds the Liberty cell of one measured cell (values converted from SI to
/// the header's units).
///
/// Each output pin gets its function and `max_capacitance` (the largest
/// load of its grid, [`Measured::grid_of`]) and its timing groups, per
/// input and sense in the order of the arcs: a dependency with one sensitising state is one group
/// without `when`; one with several states is one group per state with
/// `when` and `sdf_cond`, after one default group without `when` whose
/// every value is the largest over its states.
pub fn liberty_cell(m: &Measured, corner: &Corner) -> Result<Cell, FlowError> {
    let u = &corner.header.units;
    let short = m
        .result
        .cell
        .rsplit("__")
        .next()
        .unwrap_or(&m.result.cell)
        .to_string();
    let spec = cells::spec(&short)?;
    // `own` (F): a three-state output's own capacitance, which its index
    // counts ([`crate::flow::external_loads`]).
    let t = |g: &crate::charact::Grid, own: f64, v: &Vec<Vec<f64>>| -> Table {
        Table::new(
            g.slews.iter().map(|x| x / u.time_s).collect(),
            g.loads.iter().map(|x| (x + own) / u.cap_f).collect(),
            v.iter()
                .map(|row| row.iter().map(|x| x / u.time_s).collect())
                .collect(),
        )
    };
    let mut pins = Vec::new();
    for input in spec.inputs {
        let mut p = Pin::new(input, Direction::Input);
        if let Some(c) = m.result.caps.iter().find(|c| c.pin == *input) {
            p.rise_capacitance = Some(c.rise / u.cap_f);
            p.fall_capacitance = Some(c.fall / u.cap_f);
            p.capacitance = Some(0.5 * (c.rise + c.fall) / u.cap_f);
        }
        pins.push(p);
    }
    // State dependence is the cell's (every arc of its function), also
    // for an aged sample that measured only some states.
    let all = cells::arcs(spec)?;
    let measured: Vec<cells::Arc> = m.result.arcs.iter().map(|a| a.arc.clone()).collect();
    for o in spec.outputs {
        let mut out = Pin::new(o.pin, Direction::Output);
        out.function = Some(o.function.to_string());
        let grid = m.grid_of(o.pin);
        // A three-state output: its `three_state`, its own capacitance
        // (high impedance), and its index counting that capacitance.
        let mut own = 0.0;
        if let Some(z) = o.three_state {
            out.three_state = Some(z.to_string());
            let c = m
                .result
                .caps
                .iter()
                .find(|c| c.pin == o.pin)
                .ok_or_else(|| {
                    FlowError::Input(format!(
                        "cell {}, offset {}: three-state output {} has no measured capacitance",
                        m.result.cell, m.result.offset.label, o.pin
                    ))
                })?;
            out.rise_capacitance = Some(c.rise / u.cap_f);
            out.fall_capacitance = Some(c.fall / u.cap_f);
            out.capacitance = Some(0.5 * (c.rise + c.fall) / u.cap_f);
            own = 0.5 * (c.rise + c.fall);
        }
        out.max_capacitance = grid.loads.last().map(|c| (c + own) / u.cap_f);
        // Groups (input, sense, timing type) in the order of their first arc.
        let mut groups: Vec<(String, Sense, &'static str)> = Vec::new();
        for a in measured.iter().filter(|a| a.output == o.pin) {
            let key = (a.input.clone(), a.sense, a.kind.liberty());
            if !groups.contains(&key) {
                groups.push(key);
            }
        }
        for (input, sense_, kind) in groups {
            let members: Vec<(usize, &crate::charact::ArcTables)> = m
                .result
                .arcs
                .iter()
                .enumerate()
                .filter(|(_, a)| {
                    a.arc.output == o.pin
                        && a.arc.input == input
                        && a.arc.sense == sense_
                        && a.arc.kind.liberty() == kind
                })
                .collect();
            // A disable arc's output makes no transition: Liberty's scalar 0.
            let disable = kind == "three_state_disable";
            let timing = |when: Option<String>, sdf: Option<String>, tabs: [Vec<Vec<f64>>; 4]| {
                let [cr, cf, rt, ft] = tabs;
                let tr = |v: &Vec<Vec<f64>>| {
                    if disable {
                        Table::scalar(0.0)
                    } else {
                        t(grid, own, v)
                    }
                };
                Timing {
                    related_pin: input.clone(),
                    timing_sense: Some(sense(sense_)),
                    timing_type: kind.into(),
                    when,
                    sdf_cond: sdf,
                    cell_rise: Some(t(grid, own, &cr)),
                    cell_fall: Some(t(grid, own, &cf)),
                    rise_transition: Some(tr(&rt)),
                    fall_transition: Some(tr(&ft)),
                }
            };
            let tabs = |a: &crate::charact::ArcTables| {
                [
                    a.cell_rise.clone(),
                    a.cell_fall.clone(),
                    a.rise_transition.clone(),
                    a.fall_transition.clone(),
                ]
            };
            let state_dependent = members.iter().any(|(_, a)| {
                all.iter()
                    .position(|b| *b == a.arc)
                    .is_some_and(|k| cells::state_dependent(&all, k))
            });
            if !state_dependent {
                for (_, a) in &members {
                    out.timings.push(timing(None, None, tabs(a)));
                }
                continue;
            }
            let pick = |f: fn(&crate::charact::ArcTables) -> &Vec<Vec<f64>>| {
                worst(&members.iter().map(|(_, a)| f(a)).collect::<Vec<_>>())
            };
            out.timings.push(timing(
                None,
                None,
                [
                    pick(|a| &a.cell_rise),
                    pick(|a| &a.cell_fall),
                    pick(|a| &a.rise_transition),
                    pick(|a| &a.fall_transition),
                ],
            ));
            for (_, a) in &members {
                out.timings
                    .push(timing(Some(a.arc.when()), Some(a.arc.sdf_cond()), tabs(a)));
            }
        }
        pins.push(out);
    }
    Ok(Cell {
        name: m.result.cell.clone(),
        area: m.area_um2,
        cell_footprint: None,
        comment: vec![],
        pg_pins: vec![],
        pins,
    })
}

/// Header comment lines: what produced the library.
pub fn provenance(
    kit: &Kit,
    corner: &Corner,
    offset: &Offset,
    note: Option<&AgeingNote>,
    ex: ExtractOptions,
) -> Result<Vec<String>, FlowError> {
    let models = kit
        .fet_model_files(&corner.process)?
        .iter()
        .map(|p| crate::deck::rel(p, &kit.root))
        .collect::<Vec<_>>()
        .join(", ");
    let mut v = vec![
        format!("Written by riage {} from its own ngspice runs.", env!("CARGO_PKG_VERSION")),
        format!("Kit {} library {}, corner {} (process {}, {} V, {} C).", kit.name, kit.lib, corner.name, corner.process, num(corner.vdd), num(corner.temp_c)),
        format!("Models (kit {}, {} cards): {}.", kit.name, kit.models.name(), models),
        format!(
            "Extraction: Magic from the kit's .mag, ext2spice lvs, cthresh 0 (all parasitic C), {}, {}; LVS-clean against the kit SPICE netlist with Netgen.",
            match ex.parasitics {
                Parasitics::Rc => "resistance from Magic extresist (tolerance 10) with each net's C-only capacitance, body nets one node",
                Parasitics::C => "no resistance",
            },
            if ex.lod { "BSIM4 sa/sb from diffusion geometry, sd=0" } else { "no LOD parameters (sa=sb=0)" }
        ),
        "Stimulus: linear ramp of slew*derate/(upper-lower) full swing, thresholds and units as in the kit header.".to_string(),
        format!("Grid: the kit's own index_1/index_2 per cell. Offset: {}.", describe(offset)),
    ];
    let label = |example: bool| {
        if example {
            " (EXAMPLE value, not kit data)"
        } else {
            " (user input)"
        }
    };
    if let (Some(d), Some(t), Some(n)) = (&offset.drive, offset.stress_s, note) {
        v.push(format!(
            "Ageing mechanism: BTI + HCI (drive case), stress time t = {} s.",
            num(t)
        ));
        v.push(format!(
            "BTI: dVth = A_bti*t^n_bti on every PMOS delvto, A_bti = {} V/s^n{}, n_bti = {}, dVth_BTI = {} V.",
            num(d.bti.a),
            label(n.example),
            num(d.bti.n),
            num(offset.dvth)
        ));
        v.push(format!(
            "HCI: dVth = A_hci*(t*s_stage/s_ref)^n_hci on each transistor that conducts during its stage's output transition (NMOS of a falling stage output, PMOS of a rising one); s_stage = that stage's own output slew (slew thresholds of the header, / slew derate) in the fresh cell at the stress condition; A_hci NMOS = {} V/s^n, PMOS = {} V/s^n{}, n_hci = {}, s_ref = {} s.",
            num(d.hci.a_nmos),
            num(d.hci.a_pmos),
            label(n.hci_example),
            num(d.hci.n),
            num(d.hci.s_ref_s)
        ));
        v.push(match d.stress {
            None => "Use condition: the aged value at grid point (slew, load) is the delay of a cell stressed switching at that same slew and load for time t.".to_string(),
            Some((ss, sl)) => format!(
                "Fixed stress: every aged value is the delay of a cell stressed switching at input slew {} s and load {} F for time t.",
                num(ss),
                num(sl)
            ),
        });
        v.push("HCI part of a value = this library's value minus the BTI-only library's value at the same t.".into());
        return Ok(v);
    }
    match (offset.stress_s, note) {
        (Some(t), Some(n)) => v.push(format!(
            "Ageing: BTI dVth = A*t^n with A = {} V/s^n{}, n = {}, stress time t = {} s, dVth = {} V on every PMOS delvto.",
            num(n.a),
            label(n.example),
            num(n.n),
            num(t),
            num(offset.dvth)
        )),
        _ if offset.dvth == 0.0 => v.push("Ageing: none (fresh silicon).".into()),
        _ => v.push(format!("Threshold offset {} V ({}).", num(offset.dvth), describe(offset))),
    }
    Ok(v)
}

/// Builds and writes one library per offset from the workers' results under
/// `<out>/runs/<cell>/<label>.json`, into `<out>/lib/`.
pub fn write_libraries(
    kit: &Kit,
    corner_name: &str,
    cells: &[String],
    offsets: &[Offset],
    out: &Path,
    note: Option<&AgeingNote>,
    ex: ExtractOptions,
) -> Result<Vec<PathBuf>, FlowError> {
    let corner = Corner::from_kit(kit, corner_name)?;
    let dir = out.join("lib");
    std::fs::create_dir_all(&dir).map_err(|e| FlowError::Io {
        path: dir.display().to_string(),
        what: e.to_string(),
    })?;
    let mut written = Vec::new();
    for off in offsets {
        let mut lib_cells = Vec::new();
        for c in cells {
            let p = out.join("runs").join(c).join(format!("{}.json", off.label));
            let m = flow::read_result(&p)?;
            let mut cell = liberty_cell(&m, &corner)?;
            if m.sample {
                cell.comment.push(format!(
                    "Aged SAMPLE: only these arcs were measured at this offset: {}. A default group is the worst over the sampled states only.",
                    m.result
                        .arcs
                        .iter()
                        .map(|a| format!("{} ({})", a.arc.label(), a.arc.states()))
                        .collect::<Vec<_>>()
                        .join(", ")
                ));
            }
            lib_cells.push(cell);
        }
        let lib = library(kit, &corner, off, note, ex, lib_cells)?;
        let path = dir.join(lib_file_name(kit, corner_name, off));
        liberty::write_library_file(&lib, &path)?;
        written.push(path);
    }
    Ok(written)
}

/// A library of `cells` with our header (the kit header's thresholds and
/// units, our name and provenance).
pub fn library(
    kit: &Kit,
    corner: &Corner,
    off: &Offset,
    note: Option<&AgeingNote>,
    ex: ExtractOptions,
    cells: Vec<Cell>,
) -> Result<Library, FlowError> {
    let mut header = corner.header.clone();
    header.library_name = format!(
        "riage_{}__{}__{}",
        kit.lib,
        corner.name,
        off.label.replace('-', "_")
    );
    header.driver_model = None;
    header.driver_waveform = None;
    Ok(Library {
        header,
        cells,
        provenance: provenance(kit, corner, off, note, ex)?,
    })
}
