//! Checks of written libraries: against the kit's shipped tables, against
//! each other (fresh vs aged, the BTI signature), and the unmet list.
//!
//! All comparisons read Liberty files back (so a unit or sense written wrong
//! is seen as a value) and convert to SI with each file's own units.

pub mod direct;
pub mod gate_source;
pub mod hci;
pub mod pincap;
pub mod tristate;

use crate::liberty::{self, Cell, Library, Table};
use crate::measure::median;
use std::path::Path;

/// Errors from checks.
#[derive(Debug, thiserror::Error)]
pub enum CheckError {
    #[error(transparent)]
    Liberty(#[from] crate::liberty::LibertyError),
    #[error("{file}: cell {cell}: {what}")]
    Missing {
        file: String,
        cell: String,
        what: String,
    },
    #[error("{path}: {what}")]
    Io { path: String, what: String },
}

/// Relative error of one table against a reference, over every point.
#[derive(Debug, Clone, PartialEq)]
pub struct TableErr {
    pub cell: String,
    /// `A->Y`.
    pub arc: String,
    /// `cell_rise`, `cell_fall`, `rise_transition`, `fall_transition`.
    pub table: String,
    /// Median of |ours/ref - 1| (fraction).
    pub median_abs: f64,
    /// Signed relative error with the largest magnitude (fraction).
    pub worst: f64,
    /// Input slew (s) and load (F) of the worst point.
    pub worst_at: (f64, f64),
    /// Signed median relative error (fraction), to show the direction.
    pub median_signed: f64,
}

impl TableErr {
    /// Key used in UNMET.md and reports: `cell arc table`.
    pub fn key(&self) -> String {
        format!("{} {} {}", self.cell, self.arc, self.table)
    }
}

/// Table `name` of a timing group, with values and indices in SI.
fn si_table(t: &liberty::Timing, name: &str, u: &liberty::Units) -> Option<Table> {
    let tab = t.tables().into_iter().find(|(n, _)| *n == name)?.1?;
    Some(Table::new(
        tab.index_1.iter().map(|x| x * u.time_s).collect(),
        tab.index_2.iter().map(|x| x * u.cap_f).collect(),
        tab.values
            .iter()
            .map(|r| r.iter().map(|x| x * u.time_s).collect())
            .collect(),
    ))
}

/// The four delay/transition tables.
pub const TABLES: [&str; 4] = [
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
];

/// The timing group of `c` that matches `t` of pin `out`: the same
/// related pin and `timing_type` always, and the same sense and `when`; else (a reference without per-state
/// groups, such as the kit's) the group of the same related pin and sense
/// without `when`; else the first group of that related pin without
/// `when`.
fn find_timing<'a>(c: &'a Cell, out: &str, t: &liberty::Timing) -> Option<&'a liberty::Timing> {
    let ts = &c.pin(out)?.timings;
    let rel =
        |x: &&liberty::Timing| x.related_pin == t.related_pin && x.timing_type == t.timing_type;
    ts.iter()
        .filter(rel)
        .find(|x| x.timing_sense == t.timing_sense && x.when == t.when)
        .or_else(|| {
            ts.iter()
                .filter(rel)
                .find(|x| x.timing_sense == t.timing_sense && x.when.is_none())
        })
        .or_else(|| ts.iter().filter(rel).find(|x| x.when.is_none()))
        .or_else(|| ts.iter().find(rel))
}

/// The arc label of timing group `t` of output `pin`: `A->Y`, with the
/// sense when the pin has groups of both senses from that input (`S->X
/// positive_unate`), and the state of a `when` group (`A->SUM
/// negative_unate when B&!CIN`); a three-state arc its timing type
/// (`TE_B->Z three_state_enable`).
pub fn timing_label(pin: &liberty::Pin, t: &liberty::Timing) -> String {
    let mut l = format!("{}->{}", t.related_pin, pin.name);
    if t.timing_type != "combinational" {
        l.push(' ');
        l.push_str(&t.timing_type);
        return l;
    }
    let two_senses = pin.timings.iter().any(|x| {
        x.related_pin == t.related_pin
            && x.timing_type == t.timing_type
            && x.timing_sense != t.timing_sense
    });
    if let (true, Some(s)) = (two_senses, t.timing_sense) {
        l.push(' ');
        l.push_str(s.as_str());
    }
    if let Some(w) = &t.when {
        l.push_str(" when ");
        l.push_str(w);
    }
    l
}

/// Compares every arc table of `ours` with the same arc of `reference` at
/// `ours`'s own index points (a three-state output's at the same external
/// load, [`index_shift`]), the reference interpolated by the OpenSTA
/// rule (the grids are the same, so this is a point-by-point comparison up
/// to index rounding). A group with `when` is compared with the
/// reference's group of the same state, or (the kit has none) with its
/// group of the same related pin and sense; a default group with the
/// reference's default group of the same related pin and sense.
pub fn compare_cell(
    ours: &Cell,
    ours_units: &liberty::Units,
    reference: &Cell,
    ref_units: &liberty::Units,
) -> Result<Vec<TableErr>, CheckError> {
    let mut out = Vec::new();
    for pin in &ours.pins {
        let shift = index_shift(ours, ours_units, reference, ref_units, pin)?;
        for t in &pin.timings {
            let label = timing_label(pin, t);
            let rt = find_timing(reference, &pin.name, t).ok_or_else(|| CheckError::Missing {
                file: "reference".into(),
                cell: ours.name.clone(),
                what: format!("no timing {label}"),
            })?;
            for name in TABLES {
                let (Some(a), Some(b)) =
                    (si_table(t, name, ours_units), si_table(rt, name, ref_units))
                else {
                    return Err(CheckError::Missing {
                        file: "ours or reference".into(),
                        cell: ours.name.clone(),
                        what: format!("table {name} of {label}"),
                    });
                };
                // Scalar tables (a disable arc's transitions, 0 by
                // definition: the output makes none) are compared exactly;
                // a scalar against a grid is an error.
                let scalar = |x: &Table| x.index_1.is_empty() && x.index_2.is_empty();
                if scalar(&a) || scalar(&b) {
                    if scalar(&a) && scalar(&b) && a.values == b.values {
                        continue;
                    }
                    return Err(CheckError::Missing {
                        file: "ours or reference".into(),
                        cell: ours.name.clone(),
                        what: format!(
                            "table {name} of {label}: scalar {:?} against {:?}",
                            a.values, b.values
                        ),
                    });
                }
                out.push(table_err_shifted(&ours.name, &label, name, &a, &b, shift));
            }
        }
    }
    Ok(out)
}

/// How far (F) the reference's load index of output `pin` lies from
/// ours at the same external load: 0 for an output always driven; for a
/// three-state output, whose index counts its own pin capacitance
/// ([`crate::flow::external_loads`]), the reference's `capacitance` of the
/// pin less ours, so that both are compared at the same external load (the
/// load a net of given pins and wire puts on either library's cell). A
/// three-state pin without a capacitance in either is an error.
fn index_shift(
    ours: &Cell,
    ours_units: &liberty::Units,
    reference: &Cell,
    ref_units: &liberty::Units,
    pin: &liberty::Pin,
) -> Result<f64, CheckError> {
    if pin.three_state.is_none() {
        return Ok(0.0);
    }
    let missing = |file: &str| CheckError::Missing {
        file: file.into(),
        cell: ours.name.clone(),
        what: format!("capacitance of three-state pin {}", pin.name),
    };
    let c_ours = pin.capacitance.ok_or_else(|| missing("ours"))? * ours_units.cap_f;
    let c_ref = reference
        .pin(&pin.name)
        .and_then(|p| p.capacitance)
        .ok_or_else(|| missing("reference"))?
        * ref_units.cap_f;
    Ok(c_ref - c_ours)
}

/// Relative error of table `a` against `b`, at `a`'s points.
pub fn table_err(cell: &str, arc: &str, name: &str, a: &Table, b: &Table) -> TableErr {
    table_err_shifted(cell, arc, name, a, b, 0.0)
}

/// [`table_err`] with `b` looked up at each of `a`'s loads plus `shift`
/// (F): the same external load of a three-state output ([`index_shift`]).
/// The worst point is named by `a`'s own index.
pub fn table_err_shifted(
    cell: &str,
    arc: &str,
    name: &str,
    a: &Table,
    b: &Table,
    shift: f64,
) -> TableErr {
    let mut rel = Vec::new();
    let mut worst = 0.0f64;
    let mut worst_at = (0.0, 0.0);
    for (i, s) in a.index_1.iter().enumerate() {
        for (j, c) in a.index_2.iter().enumerate() {
            let r = b.lookup(*s, *c + shift);
            let e = a.values[i][j] / r - 1.0;
            if e.abs() > worst.abs() || rel.is_empty() {
                worst = e;
                worst_at = (*s, *c);
            }
            rel.push(e);
        }
    }
    let abs: Vec<f64> = rel.iter().map(|x| x.abs()).collect();
    TableErr {
        cell: cell.to_string(),
        arc: arc.to_string(),
        table: name.to_string(),
        median_abs: median(&abs),
        worst,
        worst_at,
        median_signed: median(&rel),
    }
}

/// Compares every cell of our library file with the kit's Liberty file.
pub fn compare_with_kit(ours_file: &Path, kit_file: &Path) -> Result<Vec<TableErr>, CheckError> {
    let ours = liberty::read_library(ours_file)?;
    let kit_header = liberty::Header::from_kit(kit_file)?;
    let mut out = Vec::new();
    for c in &ours.cells {
        let k = liberty::kit_cell(kit_file, &c.name)?;
        out.extend(compare_cell(c, &ours.header.units, &k, &kit_header.units)?);
    }
    Ok(out)
}

/// Compares two of our libraries (e.g. aged against fresh), cell by cell.
pub fn compare_libraries(a: &Library, b: &Library) -> Result<Vec<TableErr>, CheckError> {
    let mut out = Vec::new();
    for c in &a.cells {
        let r = b
            .cells
            .iter()
            .find(|x| x.name == c.name)
            .ok_or_else(|| CheckError::Missing {
                file: b.header.library_name.clone(),
                cell: c.name.clone(),
                what: "cell missing".into(),
            })?;
        out.extend(compare_cell(c, &a.header.units, r, &b.header.units)?);
    }
    Ok(out)
}

/// One row of UNMET.md: a figure not met, with its measured value.
#[derive(Debug, Clone, PartialEq)]
pub struct Unmet {
    /// Stable key, e.g. `kit-median sky130_fd_sc_hd__inv_1 A->Y rise_transition`.
    pub key: String,
    /// Measured value as written (e.g. `12.3 %`).
    pub measured: String,
}

/// Reads the rows of UNMET.md: a Markdown table whose first column is the
/// key and whose last column is the measured value.
pub fn read_unmet(path: &Path) -> Result<Vec<Unmet>, CheckError> {
    let text = std::fs::read_to_string(path).map_err(|e| CheckError::Io {
        path: path.display().to_string(),
        what: e.to_string(),
    })?;
    Ok(text
        .lines()
        .filter(|l| l.starts_with('|'))
        .map(|l| {
            l.trim()
                .trim_matches('|')
                .split('|')
                .map(|c| c.trim().trim_matches('`').to_string())
                .collect::<Vec<_>>()
        })
        .filter(|c| c.len() >= 2 && c[0] != "key" && !c[0].starts_with("--"))
        .map(|c| Unmet {
            key: c[0].clone(),
            measured: c[c.len() - 1].clone(),
        })
        .collect())
}

/// Checks that the rows of `kind` in the unmet list are exactly the misses in
/// `measured` (key, value, met?). Returns the problems found (empty = true).
pub fn unmet_consistency(
    unmet: &[Unmet],
    kind: &str,
    measured: &[(String, f64, bool)],
    fmt: impl Fn(f64) -> String,
) -> Vec<String> {
    let mut problems = Vec::new();
    let prefix = format!("{kind} ");
    for (key, value, met) in measured {
        let full = format!("{prefix}{key}");
        let row = unmet.iter().find(|u| u.key == full);
        match (met, row) {
            (false, None) => problems.push(format!(
                "`{full}` is not met (measured {}) and not listed in UNMET.md",
                fmt(*value)
            )),
            (true, Some(_)) => problems.push(format!(
                "`{full}` is listed in UNMET.md but is met (measured {})",
                fmt(*value)
            )),
            (false, Some(r)) if r.measured != fmt(*value) => problems.push(format!(
                "`{full}`: UNMET.md says {} but measured {}",
                r.measured,
                fmt(*value)
            )),
            _ => {}
        }
    }
    for u in unmet.iter().filter(|u| u.key.starts_with(&prefix)) {
        if !measured
            .iter()
            .any(|(k, _, _)| format!("{prefix}{k}") == u.key)
        {
            problems.push(format!(
                "`{}` in UNMET.md was not measured by this run",
                u.key
            ));
        }
    }
    problems
}

/// Percent with one decimal, as used in reports and UNMET.md.
pub fn pct(x: f64) -> String {
    format!("{:.1} %", 100.0 * x)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn table_error_median_and_worst() {
        let b = Table::new(
            vec![1.0, 2.0],
            vec![1.0, 2.0],
            vec![vec![1.0, 2.0], vec![3.0, 4.0]],
        );
        let a = Table::new(
            vec![1.0, 2.0],
            vec![1.0, 2.0],
            vec![vec![1.1, 2.0], vec![3.0, 2.0]],
        );
        let e = table_err("c", "A->Y", "cell_rise", &a, &b);
        assert!((e.worst + 0.5).abs() < 1e-12);
        assert_eq!(e.worst_at, (2.0, 2.0));
        assert!((e.median_abs - 0.05).abs() < 1e-12);
    }

    #[test]
    fn unmet_rows_must_match_misses() {
        let rows = vec![Unmet {
            key: "kit-median c A->Y cell_rise".into(),
            measured: "12.0 %".into(),
        }];
        let ok = unmet_consistency(
            &rows,
            "kit-median",
            &[
                ("c A->Y cell_rise".into(), 0.12, false),
                ("c A->Y cell_fall".into(), 0.02, true),
            ],
            pct,
        );
        assert!(ok.is_empty(), "{ok:?}");
        let unlisted = unmet_consistency(
            &[],
            "kit-median",
            &[("c A->Y cell_rise".into(), 0.12, false)],
            pct,
        );
        assert_eq!(unlisted.len(), 1);
        let stale = unmet_consistency(
            &rows,
            "kit-median",
            &[("c A->Y cell_rise".into(), 0.05, true)],
            pct,
        );
        assert_eq!(stale.len(), 1);
    }
}
