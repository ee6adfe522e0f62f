//! The per-arc derate report (issue 7): from a finished run's results
//! (`<out>/runs/<cell>/<label>.json`), derate = aged / fresh at every grid
//! point of every arc and table, per stress time and mechanism, its median,
//! min, max and middle-point value, and the arcs ranked by ageing
//! sensitivity. Written as CSV, JSON, Markdown, SVG plots ([`plot`]) and an
//! OpenSTA derate file ([`tcl`]).
//!
//! Mechanisms: `bti_only` (BTI-only / fresh), `drive` (BTI + HCI / fresh)
//! and `hci_part` (1 + (drive - BTI-only) / fresh: the derate HCI adds).
//!
//! A derate is a ratio, defined only where the fresh value is positive:
//! sky130's cells have negative fresh delays at the largest input slew and
//! smallest load (the output crosses 50 % before the input does), where a
//! ratio means nothing. Such points are counted (`points_undefined`) and
//! left out of the statistics; the absolute shift (aged - fresh, s) is
//! reported at every point (`max_shift_s`).
//!
//! **Ranking.** Arcs are ranked by [`RANK_RULE`]: the cell-delay derate
//! (`cell_rise` and `cell_fall`) of the ranking mechanism (drive if the run
//! has HCI, else BTI-only) at the longest stress time, max over the grid,
//! the larger of the two tables; ties by the larger of the two medians.
//!
//! Units: seconds and farads in every file; derates are plain ratios.

pub mod plot;
pub mod tcl;

use crate::flow::{self, FlowError, Measured};
use crate::liberty::fmt_num;
use crate::measure::median;
use serde_json::{Value, json};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// What the ranking uses, as written into every output.
pub const RANK_RULE: &str = "cell-delay derate (cell_rise and cell_fall, the larger) of the drive case (BTI + HCI; BTI-only when the run has no HCI) at the longest stress time, max over the grid points whose fresh delay is positive; ties by the larger grid median";

/// The four tables of an arc, in Liberty's names.
pub const TABLES: [&str; 4] = [
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
];

/// Errors of the report.
#[derive(Debug, thiserror::Error)]
pub enum ReportError {
    #[error(transparent)]
    Flow(#[from] FlowError),
    #[error("{path}: {what}")]
    Io { path: String, what: String },
    #[error("run folder {run}: {what}")]
    Run { run: String, what: String },
    #[error("cell {cell}, arc {arc}: {what}")]
    Arc {
        cell: String,
        arc: String,
        what: String,
    },
}

fn io_err(p: &Path, e: impl std::fmt::Display) -> ReportError {
    ReportError::Io {
        path: p.display().to_string(),
        what: e.to_string(),
    }
}

/// The ageing mechanism of a derate.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Mechanism {
    /// BTI-only library / fresh.
    BtiOnly,
    /// 1 + (drive - BTI-only) / fresh: what HCI adds.
    HciPart,
    /// Drive-case (BTI + HCI) library / fresh.
    Drive,
}

impl Mechanism {
    /// Its name in every output.
    pub fn name(self) -> &'static str {
        match self {
            Mechanism::BtiOnly => "bti_only",
            Mechanism::HciPart => "hci_part",
            Mechanism::Drive => "drive",
        }
    }
}

/// One timing arc, named as Liberty names it.
#[derive(Debug, Clone, PartialEq, Eq, PartialOrd, Ord)]
pub struct ArcKey {
    /// Full cell name.
    pub cell: String,
    /// Input pin (`related_pin`).
    pub related_pin: String,
    /// Output pin.
    pub pin: String,
    /// `positive_unate`, `negative_unate` or `non_unate`.
    pub timing_sense: String,
    /// Liberty `timing_type`: `combinational`, `three_state_enable` or
    /// `three_state_disable`.
    pub timing_type: String,
    /// Side-input state as a Liberty `when` (`B`, `A&!B`; empty for none).
    pub when: String,
}

impl ArcKey {
    /// `cell A->Y (B)` for messages and plots; a three-state arc adds its
    /// timing type (`ebufn_4 TE_B->Z three_state_enable`).
    pub fn label(&self) -> String {
        let short = self.cell.rsplit("__").next().unwrap_or(&self.cell);
        let kind = if self.timing_type == "combinational" {
            String::new()
        } else {
            format!(" {}", self.timing_type)
        };
        if self.when.is_empty() {
            format!("{short} {}->{}{kind}", self.related_pin, self.pin)
        } else {
            format!(
                "{short} {}->{}{kind} ({})",
                self.related_pin, self.pin, self.when
            )
        }
    }

    /// Whether the arc is `three_state_disable`: its delay ends where the
    /// output stops driving, not at a transition a load sees, and its
    /// transitions are 0 by definition; the report lists its delay derates
    /// but leaves it out of the ranking and the OpenSTA factors.
    pub fn is_disable(&self) -> bool {
        self.timing_type == "three_state_disable"
    }
}

/// Statistics of one derate grid over its defined points.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Stats {
    pub median: f64,
    pub min: f64,
    pub max: f64,
    /// At the grid's middle point (index len/2 of each axis); `None` if the
    /// fresh value there is not positive.
    pub mid: Option<f64>,
    /// Points with a derate, and points without (fresh value <= 0).
    pub points: usize,
    pub undefined: usize,
    /// Largest |aged - fresh| over the grid (s), with its sign.
    pub max_shift_s: f64,
    /// Grid indices (slew, load) of the max and of the min derate.
    pub argmax: (usize, usize),
    pub argmin: (usize, usize),
}

/// One arc x table x stress time x mechanism.
#[derive(Debug, Clone, PartialEq)]
pub struct Derate {
    pub arc: ArcKey,
    /// One of [`TABLES`].
    pub table: &'static str,
    /// Stress time (s).
    pub stress_s: f64,
    pub mechanism: Mechanism,
    /// Input slews (s) and loads (F) of the grid.
    pub slews: Vec<f64>,
    pub loads: Vec<f64>,
    /// Derate at every grid point `[slew][load]`; `None` where the fresh
    /// value is not positive.
    pub grid: Vec<Vec<Option<f64>>>,
    /// aged - fresh at every grid point (s).
    pub shift_s: Vec<Vec<f64>>,
    pub stats: Stats,
}

/// One arc's place in the ranking.
#[derive(Debug, Clone, PartialEq)]
pub struct Ranked {
    /// 1 for the most sensitive arc.
    pub rank: usize,
    pub arc: ArcKey,
    /// The ranking figure ([`RANK_RULE`]) and the table it comes from.
    pub figure: f64,
    pub figure_table: &'static str,
    /// Input slew (s) and load (F) of the grid point the figure comes from.
    pub figure_at: (f64, f64),
    /// The tie-breaker: the larger of the two cell-delay medians.
    pub median: f64,
    pub mechanism: Mechanism,
    pub stress_s: f64,
}

/// The whole report of a run.
#[derive(Debug, Clone, PartialEq)]
pub struct Report {
    /// Every derate, in order of cell, arc, table, stress time, mechanism.
    pub derates: Vec<Derate>,
    pub ranking: Vec<Ranked>,
}

/// Derate of one table: `aged` against `fresh` (both `[slew][load]`, s),
/// or with `hci` the HCI part `1 + (aged - hci_base) / fresh`.
fn derate_grid(
    fresh: &[Vec<f64>],
    aged: &[Vec<f64>],
    hci_base: Option<&[Vec<f64>]>,
) -> (Vec<Vec<Option<f64>>>, Vec<Vec<f64>>) {
    let mut d = Vec::new();
    let mut s = Vec::new();
    for (i, row) in fresh.iter().enumerate() {
        let mut dr = Vec::new();
        let mut sr = Vec::new();
        for (j, &f) in row.iter().enumerate() {
            let a = aged[i][j];
            let shift = match hci_base {
                Some(b) => a - b[i][j],
                None => a - f,
            };
            let v = (f > 0.0).then(|| 1.0 + shift / f);
            dr.push(v);
            sr.push(shift);
        }
        d.push(dr);
        s.push(sr);
    }
    (d, s)
}

/// Statistics of a derate grid (`None` stats when no point is defined).
pub fn stats(grid: &[Vec<Option<f64>>], shift_s: &[Vec<f64>]) -> Option<Stats> {
    let vals: Vec<f64> = grid.iter().flatten().flatten().copied().collect();
    if vals.is_empty() {
        return None;
    }
    let mut argmax = (0, 0);
    let mut argmin = (0, 0);
    let (mut hi, mut lo) = (f64::NEG_INFINITY, f64::INFINITY);
    for (i, row) in grid.iter().enumerate() {
        for (j, v) in row.iter().enumerate() {
            if let Some(v) = *v {
                if v > hi {
                    hi = v;
                    argmax = (i, j);
                }
                if v < lo {
                    lo = v;
                    argmin = (i, j);
                }
            }
        }
    }
    let n = grid.iter().map(Vec::len).sum::<usize>();
    let mid = grid
        .get(grid.len() / 2)
        .and_then(|r| r.get(r.len() / 2))
        .copied()
        .flatten();
    let max_shift_s = shift_s
        .iter()
        .flatten()
        .copied()
        .fold(0.0f64, |m, x| if x.abs() > m.abs() { x } else { m });
    Some(Stats {
        median: median(&vals),
        min: lo,
        max: hi,
        mid,
        points: vals.len(),
        undefined: n - vals.len(),
        max_shift_s,
        argmax,
        argmin,
    })
}

fn tables_of(a: &crate::charact::ArcTables) -> [&Vec<Vec<f64>>; 4] {
    [
        &a.cell_rise,
        &a.cell_fall,
        &a.rise_transition,
        &a.fall_transition,
    ]
}

/// The results of one cell's run folder: fresh, and per stress time the
/// BTI-only and (if any) drive-case results.
struct CellRun {
    fresh: Measured,
    /// stress time (s) -> (BTI-only, drive case)
    by_time: BTreeMap<u64, (f64, Option<Measured>, Option<Measured>)>,
}

fn read_cell_run(dir: &Path) -> Result<CellRun, ReportError> {
    let fresh = flow::read_result(&dir.join("fresh.json"))?;
    let mut by_time: BTreeMap<u64, (f64, Option<Measured>, Option<Measured>)> = BTreeMap::new();
    let mut names: Vec<PathBuf> = std::fs::read_dir(dir)
        .map_err(|e| io_err(dir, e))?
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.extension().is_some_and(|x| x == "json"))
        .collect();
    names.sort();
    for p in names {
        let stem = p.file_stem().unwrap_or_default().to_string_lossy();
        if stem == "fresh" || stem == "worker" || !stem.starts_with('t') {
            continue;
        }
        let m = flow::read_result(&p)?;
        let o = &m.result.offset;
        let Some(t) = o.stress_s else { continue };
        let e = by_time.entry(t.to_bits()).or_insert((t, None, None));
        if o.drive.is_some() {
            e.2 = Some(m);
        } else {
            e.1 = Some(m);
        }
    }
    Ok(CellRun { fresh, by_time })
}

/// Builds the report of the run folder `out` (holding `runs/<cell>/`).
/// Cells in name order. A cell
/// without a fresh result, a stress time with a drive case but no BTI-only
/// result, or results whose grids or arcs differ, is an error naming it.
pub fn build(out: &Path) -> Result<Report, ReportError> {
    let runs = out.join("runs");
    let mut cells: Vec<PathBuf> = std::fs::read_dir(&runs)
        .map_err(|e| io_err(&runs, e))?
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.join("fresh.json").exists())
        .collect();
    cells.sort();
    if cells.is_empty() {
        return Err(ReportError::Run {
            run: out.display().to_string(),
            what: "no cell with a fresh result under runs/".into(),
        });
    }
    let mut derates = Vec::new();
    for dir in &cells {
        let cr = read_cell_run(dir)?;
        let f = &cr.fresh;
        for fa in &f.result.arcs {
            let key = ArcKey {
                cell: f.result.cell.clone(),
                related_pin: fa.arc.input.clone(),
                pin: fa.arc.output.clone(),
                timing_sense: fa.arc.sense.liberty().to_string(),
                timing_type: fa.arc.kind.liberty().to_string(),
                when: fa.arc.when(),
            };
            let arc_err = |what: String| ReportError::Arc {
                cell: key.cell.clone(),
                arc: key.label(),
                what,
            };
            for (ti, table) in TABLES.iter().enumerate() {
                if key.is_disable() && table.ends_with("_transition") {
                    continue;
                }
                for (t, bti, drive) in cr.by_time.values() {
                    let Some(bti) = bti else {
                        return Err(arc_err(format!(
                            "stress time {t} s has a drive case but no BTI-only result"
                        )));
                    };
                    let mut cases: Vec<(Mechanism, &Measured, Option<&Measured>)> =
                        vec![(Mechanism::BtiOnly, bti, None)];
                    if let Some(d) = drive {
                        cases.push((Mechanism::HciPart, d, Some(bti)));
                        cases.push((Mechanism::Drive, d, None));
                    }
                    for (mech, aged, base) in cases {
                        if aged.grid_of(&fa.arc.output) != f.grid_of(&fa.arc.output) {
                            return Err(arc_err(format!(
                                "{}: grid differs from fresh",
                                aged.result.offset.label
                            )));
                        }
                        // An aged sample (`arc_sample`) may leave arcs out;
                        // a full result must have every arc.
                        let Some(aa) = aged.result.arcs.iter().find(|a| a.arc == fa.arc) else {
                            if aged.sample {
                                continue;
                            }
                            return Err(arc_err(format!(
                                "{}: arc missing",
                                aged.result.offset.label
                            )));
                        };
                        let base_t = base
                            .map(|b| {
                                b.result
                                    .arcs
                                    .iter()
                                    .find(|a| a.arc == fa.arc)
                                    .map(|a| tables_of(a)[ti].as_slice())
                                    .ok_or_else(|| arc_err("BTI-only arc missing".into()))
                            })
                            .transpose()?;
                        let (grid, shift_s) =
                            derate_grid(tables_of(fa)[ti], tables_of(aa)[ti], base_t);
                        let st = stats(&grid, &shift_s).ok_or_else(|| {
                            arc_err(format!(
                                "{table}: no grid point with a positive fresh value"
                            ))
                        })?;
                        derates.push(Derate {
                            arc: key.clone(),
                            table,
                            stress_s: *t,
                            mechanism: mech,
                            slews: f.grid_of(&fa.arc.output).slews.clone(),
                            loads: f.grid_of(&fa.arc.output).loads.clone(),
                            grid,
                            shift_s,
                            stats: st,
                        });
                    }
                }
            }
        }
    }
    let ranking = rank(&derates);
    Ok(Report { derates, ranking })
}

/// Ranks the arcs of `derates` by [`RANK_RULE`].
pub fn rank(derates: &[Derate]) -> Vec<Ranked> {
    let t_max = derates
        .iter()
        .map(|d| d.stress_s)
        .fold(f64::NEG_INFINITY, f64::max);
    let has_drive = derates.iter().any(|d| d.mechanism == Mechanism::Drive);
    let mech = if has_drive {
        Mechanism::Drive
    } else {
        Mechanism::BtiOnly
    };
    let mut by_arc: BTreeMap<&ArcKey, Vec<&Derate>> = BTreeMap::new();
    for d in derates.iter().filter(|d| {
        d.stress_s == t_max
            && d.mechanism == mech
            && d.table.starts_with("cell_")
            && !d.arc.is_disable()
    }) {
        by_arc.entry(&d.arc).or_default().push(d);
    }
    let mut out: Vec<Ranked> = by_arc
        .into_iter()
        .map(|(arc, ds)| {
            let fig = |d: &Derate| d.stats.max;
            let best = ds
                .iter()
                .max_by(|a, b| fig(a).total_cmp(&fig(b)))
                .expect("an arc has its delay tables");
            let (i, j) = best.stats.argmax;
            Ranked {
                rank: 0,
                arc: arc.clone(),
                figure: fig(best),
                figure_table: best.table,
                figure_at: (
                    best.slews.get(i).copied().unwrap_or(f64::NAN),
                    best.loads.get(j).copied().unwrap_or(f64::NAN),
                ),
                median: ds
                    .iter()
                    .map(|d| d.stats.median)
                    .fold(f64::NEG_INFINITY, f64::max),
                mechanism: mech,
                stress_s: t_max,
            }
        })
        .collect();
    out.sort_by(|a, b| {
        b.figure
            .total_cmp(&a.figure)
            .then(b.median.total_cmp(&a.median))
            .then(a.arc.cmp(&b.arc))
    });
    for (i, r) in out.iter_mut().enumerate() {
        r.rank = i + 1;
    }
    out
}

/// One flat derate for every arc, the way designers apply it, by two
/// rules over the ranking mechanism at the longest stress time (as
/// [`rank`]): `median`, the median over every arc's `cell_rise` and
/// `cell_fall` grid medians; `worst`, the largest grid max of any of them.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct FlatDerates {
    pub median: f64,
    pub worst: f64,
}

/// The two flat-derate rules, as written into the report.
pub const FLAT_RULES: &str = "median: the median over every arc's cell_rise and cell_fall grid medians; worst: the largest grid max of any arc's cell_rise or cell_fall (ranking mechanism, longest stress time)";

/// The flat derates of `r` ([`FlatDerates`]).
pub fn flat_derates(r: &Report) -> FlatDerates {
    let t_max = r
        .derates
        .iter()
        .map(|d| d.stress_s)
        .fold(f64::NEG_INFINITY, f64::max);
    let mech = r
        .ranking
        .first()
        .map(|x| x.mechanism)
        .unwrap_or(Mechanism::BtiOnly);
    let ds: Vec<&Derate> = r
        .derates
        .iter()
        .filter(|d| {
            d.stress_s == t_max
                && d.mechanism == mech
                && d.table.starts_with("cell_")
                && !d.arc.is_disable()
        })
        .collect();
    let meds: Vec<f64> = ds.iter().map(|d| d.stats.median).collect();
    FlatDerates {
        median: if meds.is_empty() { 1.0 } else { median(&meds) },
        worst: ds
            .iter()
            .map(|d| d.stats.max)
            .fold(f64::NEG_INFINITY, f64::max),
    }
}

fn opt(x: Option<f64>) -> String {
    x.map(fmt_num).unwrap_or_default()
}

/// The CSV columns, in order (Liberty's names where it has them).
pub const CSV_COLUMNS: [&str; 19] = [
    "rank",
    "cell",
    "related_pin",
    "pin",
    "timing_sense",
    "timing_type",
    "when",
    "table",
    "stress_time_s",
    "mechanism",
    "derate_median",
    "derate_min",
    "derate_max",
    "derate_mid",
    "derate_max_slew_s",
    "derate_max_load_f",
    "points",
    "points_undefined",
    "max_shift_s",
];

/// The CSV text: one row per arc x table x stress time x mechanism.
pub fn to_csv(r: &Report) -> Result<String, ReportError> {
    let path = Path::new("derate.csv");
    let mut w = csv::Writer::from_writer(Vec::new());
    w.write_record(CSV_COLUMNS).map_err(|e| io_err(path, e))?;
    for d in &r.derates {
        let rank = r
            .ranking
            .iter()
            .find(|x| x.arc == d.arc)
            .map(|x| x.rank.to_string())
            .unwrap_or_default();
        let s = &d.stats;
        w.write_record([
            rank,
            d.arc.cell.clone(),
            d.arc.related_pin.clone(),
            d.arc.pin.clone(),
            d.arc.timing_sense.clone(),
            d.arc.timing_type.clone(),
            d.arc.when.clone(),
            d.table.to_string(),
            fmt_num(d.stress_s),
            d.mechanism.name().to_string(),
            fmt_num(s.median),
            fmt_num(s.min),
            fmt_num(s.max),
            opt(s.mid),
            fmt_num(d.slews[s.argmax.0]),
            fmt_num(d.loads[s.argmax.1]),
            s.points.to_string(),
            s.undefined.to_string(),
            fmt_num(s.max_shift_s),
        ])
        .map_err(|e| io_err(path, e))?;
    }
    let bytes = w.into_inner().map_err(|e| io_err(path, e))?;
    String::from_utf8(bytes).map_err(|e| io_err(path, e))
}

/// The report as JSON: the rule, the ranking and every derate with its
/// grid (`null` where undefined) and shifts (s).
pub fn to_json(r: &Report) -> Value {
    json!({
        "rank_rule": RANK_RULE,
        "ranking": r.ranking.iter().map(|x| json!({
            "rank": x.rank, "cell": x.arc.cell, "related_pin": x.arc.related_pin,
            "pin": x.arc.pin, "timing_sense": x.arc.timing_sense,
            "timing_type": x.arc.timing_type, "when": x.arc.when,
            "figure": x.figure, "figure_table": x.figure_table,
            "figure_slew_s": x.figure_at.0, "figure_load_f": x.figure_at.1, "median": x.median,
            "mechanism": x.mechanism.name(), "stress_time_s": x.stress_s,
        })).collect::<Vec<_>>(),
        "derates": r.derates.iter().map(|d| json!({
            "cell": d.arc.cell, "related_pin": d.arc.related_pin, "pin": d.arc.pin,
            "timing_sense": d.arc.timing_sense, "timing_type": d.arc.timing_type,
            "when": d.arc.when, "table": d.table,
            "stress_time_s": d.stress_s, "mechanism": d.mechanism.name(),
            "median": d.stats.median, "min": d.stats.min, "max": d.stats.max,
            "mid": d.stats.mid, "max_slew_s": d.slews[d.stats.argmax.0],
            "max_load_f": d.loads[d.stats.argmax.1], "points": d.stats.points,
            "points_undefined": d.stats.undefined, "max_shift_s": d.stats.max_shift_s,
            "slews_s": d.slews, "loads_f": d.loads, "derate": d.grid, "shift_s": d.shift_s,
        })).collect::<Vec<_>>(),
    })
}

fn pct(x: f64) -> String {
    format!("{:+.2} %", (x - 1.0) * 100.0)
}

/// The report as Markdown: the rule, the ranking, and per arc and table the
/// statistics at every stress time and mechanism (as `+x %` over fresh).
pub fn to_markdown(r: &Report, title: &str) -> String {
    use std::fmt::Write;
    let mut o = String::new();
    let _ = writeln!(o, "# {title}\n");
    let _ = writeln!(
        o,
        "Derate = aged / fresh at every grid point, written as the change over fresh (+7.6 % is a derate of 1.076); \
         `hci_part` is 1 + (drive - BTI-only) / fresh. Statistics over the grid points whose fresh value is positive \
         (the rest are counted as undefined). Ranking: {RANK_RULE}.\n"
    );
    let _ = writeln!(o, "## Ranking\n");
    let _ = writeln!(
        o,
        "| rank | arc | timing_sense | figure (max) | from | at slew, load | median | mechanism | stress time (s) |"
    );
    let _ = writeln!(o, "|---|---|---|---|---|---|---|---|---|");
    for x in &r.ranking {
        let _ = writeln!(
            o,
            "| {} | {} | {} | {} | {} | {:.4} ns, {:.4} pF | {} | {} | {} |",
            x.rank,
            x.arc.label(),
            x.arc.timing_sense,
            pct(x.figure),
            x.figure_table,
            x.figure_at.0 * 1e9,
            x.figure_at.1 * 1e12,
            pct(x.median),
            x.mechanism.name(),
            fmt_num(x.stress_s)
        );
    }
    let f = flat_derates(r);
    let _ = writeln!(
        o,
        "\nOne flat derate for every arc, as designers apply it: **{}** by the median rule, **{}** by the worst rule ({FLAT_RULES}).",
        pct(f.median),
        pct(f.worst)
    );
    let _ = writeln!(o, "\n## Every arc, table, stress time and mechanism\n");
    let _ = writeln!(
        o,
        "| arc | table | stress time (s) | mechanism | median | min | max | middle point | undefined points | largest shift (ps) |"
    );
    let _ = writeln!(o, "|---|---|---|---|---|---|---|---|---|---|");
    for d in &r.derates {
        let s = &d.stats;
        let _ = writeln!(
            o,
            "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {:.3} |",
            d.arc.label(),
            d.table,
            fmt_num(d.stress_s),
            d.mechanism.name(),
            pct(s.median),
            pct(s.min),
            pct(s.max),
            s.mid.map(pct).unwrap_or_else(|| "-".into()),
            s.undefined,
            s.max_shift_s * 1e12
        );
    }
    o
}

/// Writes every output of the report into `dir` (created), each file
/// atomically (a reader never sees half a file): `derate.csv`,
/// `derate.json`, `derate.md`, `derate.tcl` (for the fresh library
/// `fresh_lib`, its `library` name), `ranked.svg` and one `top<k>_...svg`
/// per top arc ([`plot::TOP_ARCS`]). Returns the files written.
pub fn write_all(r: &Report, dir: &Path, fresh_lib: &str) -> Result<Vec<PathBuf>, ReportError> {
    std::fs::create_dir_all(dir).map_err(|e| io_err(dir, e))?;
    let json_text = serde_json::to_string_pretty(&to_json(r)).map_err(|e| io_err(dir, e))? + "\n";
    let mut files: Vec<(String, String)> = vec![
        ("derate.csv".into(), to_csv(r)?),
        ("derate.json".into(), json_text),
        ("derate.md".into(), to_markdown(r, "Per-arc derates")),
        ("derate.tcl".into(), tcl::derate_tcl(r, fresh_lib)),
    ];
    files.extend(plot::plots(r)?);
    let mut out = Vec::new();
    for (name, text) in files {
        let p = dir.join(name);
        crate::flow::unit::write_atomic(&p, &text)?;
        out.push(p);
    }
    Ok(out)
}

/// Builds the report of the run folder `out` and writes it into
/// `out/report/` ([`write_all`]), for the fresh library found in `out/lib/`
/// (`*__riage_fresh.lib`, its `library` name). Returns the files written.
pub fn write_run_report(out: &Path) -> Result<Vec<PathBuf>, ReportError> {
    let r = build(out)?;
    let lib_dir = out.join("lib");
    let fresh = std::fs::read_dir(&lib_dir)
        .map_err(|e| io_err(&lib_dir, e))?
        .filter_map(|e| e.ok().map(|e| e.path()))
        .find(|p| p.to_string_lossy().ends_with("__riage_fresh.lib"))
        .ok_or_else(|| ReportError::Run {
            run: out.display().to_string(),
            what: "no fresh library (*__riage_fresh.lib) under lib/".into(),
        })?;
    let lib = crate::liberty::read_library(&fresh).map_err(|e| io_err(&fresh, e))?;
    write_all(&r, &out.join("report"), &lib.header.library_name)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn derate_grid_and_stats() {
        let fresh = vec![vec![10.0, 20.0], vec![-1.0, 40.0]];
        let aged = vec![vec![11.0, 22.0], vec![-0.5, 48.0]];
        let (g, s) = derate_grid(&fresh, &aged, None);
        assert_eq!(g[0][0], Some(1.1));
        assert_eq!(g[1][0], None);
        assert_eq!(s[1][0], 0.5);
        let st = stats(&g, &s).unwrap();
        assert_eq!((st.points, st.undefined), (3, 1));
        assert!((st.max - 1.2).abs() < 1e-12 && (st.min - 1.1).abs() < 1e-12);
        assert!((st.median - 1.1).abs() < 1e-12);
        assert_eq!(st.mid, Some(1.2));
        assert_eq!((st.argmax, st.argmin), ((1, 1), (0, 0)));
        assert_eq!(st.max_shift_s, 8.0);
        // HCI part: 1 + (drive - bti) / fresh.
        let bti = vec![vec![10.5, 21.0], vec![-0.8, 44.0]];
        let (h, _) = derate_grid(&fresh, &aged, Some(&bti));
        assert!((h[1][1].unwrap() - 1.1).abs() < 1e-12);
        assert!(stats(&[vec![None]], &[vec![0.0]]).is_none());
    }

    fn d(cell: &str, table: &'static str, min: f64, max: f64, med: f64) -> Derate {
        Derate {
            arc: ArcKey {
                cell: cell.into(),
                related_pin: "A".into(),
                pin: "Y".into(),
                timing_sense: "negative_unate".into(),
                timing_type: "combinational".into(),
                when: String::new(),
            },
            table,
            stress_s: 1e8,
            mechanism: Mechanism::BtiOnly,
            slews: vec![1e-10],
            loads: vec![1e-15],
            grid: vec![],
            shift_s: vec![],
            stats: Stats {
                median: med,
                min,
                max,
                mid: None,
                points: 1,
                undefined: 0,
                max_shift_s: 0.0,
                argmax: (0, 0),
                argmin: (0, 0),
            },
        }
    }

    /// Ranked by the max (ties by the median).
    #[test]
    fn ranking_by_max_then_median() {
        let ds = vec![
            d("x", "cell_rise", 1.01, 1.30, 1.05),
            d("x", "cell_fall", 1.00, 1.02, 1.01),
            d("y", "cell_rise", 1.06, 1.20, 1.10),
            d("z", "cell_rise", 1.00, 1.30, 1.08),
            d("z", "rise_transition", 1.00, 9.0, 1.08),
        ];
        let r = rank(&ds);
        let names: Vec<&str> = r.iter().map(|x| x.arc.cell.as_str()).collect();
        assert_eq!(names, ["z", "x", "y"]);
        assert_eq!(r[0].figure, 1.30);
        assert_eq!(r[0].figure_table, "cell_rise");
    }
}
