//! The OpenSTA derate file: `set_timing_derate -cell_delay -late -rise|-fall
//! FACTOR [get_lib_cells LIB/CELL]`, one line per cell and output edge.
//!
//! OpenSTA's derates apply per lib cell and edge, not per arc, so each
//! factor is one per-arc figure taken over the cell's arcs ([`FACTOR_RULE`]):
//! the largest over the cell's arcs of the grid median of the `cell_rise`
//! (for `-rise`) or `cell_fall` (for `-fall`) derate, of the ranking
//! mechanism at the longest stress time (as [`super::rank`] uses).

use super::{Derate, Mechanism, Report};
use crate::liberty::fmt_num;
use std::collections::BTreeMap;

/// Which per-arc figure each per-cell factor comes from.
pub const FACTOR_RULE: &str = "per cell and output edge: the largest over the cell's arcs of the grid median of the cell_rise (-rise) or cell_fall (-fall) derate, drive case (BTI-only when the run has no HCI), longest stress time";

/// Per cell: (rise factor, fall factor) by [`FACTOR_RULE`].
pub fn factors(r: &Report) -> BTreeMap<String, (f64, f64)> {
    let t_max = r
        .derates
        .iter()
        .map(|d| d.stress_s)
        .fold(f64::NEG_INFINITY, f64::max);
    let mech = if r.derates.iter().any(|d| d.mechanism == Mechanism::Drive) {
        Mechanism::Drive
    } else {
        Mechanism::BtiOnly
    };
    let mut out: BTreeMap<String, (f64, f64)> = BTreeMap::new();
    for d in r
        .derates
        .iter()
        .filter(|d: &&Derate| d.stress_s == t_max && d.mechanism == mech)
    {
        let e = out
            .entry(d.arc.cell.clone())
            .or_insert((f64::NEG_INFINITY, f64::NEG_INFINITY));
        match d.table {
            "cell_rise" => e.0 = e.0.max(d.stats.median),
            "cell_fall" => e.1 = e.1.max(d.stats.median),
            _ => {}
        }
    }
    out
}

/// The Tcl text for the fresh library named `fresh_lib` (its `library`
/// group name), with the rule and the source of each factor as comments.
pub fn derate_tcl(r: &Report, fresh_lib: &str) -> String {
    let mut o = String::new();
    o.push_str("# riage per-cell derates for OpenSTA, to apply on top of the fresh library.\n");
    o.push_str(&format!("# Rule: {FACTOR_RULE}.\n"));
    if let Some(f) = r.fault {
        o.push_str(&format!("# PLANTED FAULT: {f:?}. Not for use.\n"));
    }
    if let Some(d) = r.derates.first() {
        let t = r
            .derates
            .iter()
            .map(|d| d.stress_s)
            .fold(d.stress_s, f64::max);
        o.push_str(&format!("# Stress time {} s.\n", fmt_num(t)));
    }
    for (cell, (rise, fall)) in factors(r) {
        for (edge, f) in [("rise", rise), ("fall", fall)] {
            o.push_str(&format!(
                "set_timing_derate -cell_delay -late -{edge} {} [get_lib_cells {{{fresh_lib}/{cell}}}]\n",
                fmt_num(f)
            ));
        }
    }
    o
}
