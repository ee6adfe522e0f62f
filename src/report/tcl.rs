//! The OpenSTA derate file: `set_timing_derate -cell_delay -late -rise|-fall
//! FACTOR [get_lib_cells LIB/CELL]`, one line per cell and edge.
//!
//! OpenSTA's derates apply per lib cell and edge, not per arc, and its edge
//! is the arc's *input* edge: measured with OpenSTA 3.1.0 on riage's inv_1
//! (tests/sta/derate_edge.tcl), `-rise 2.0` doubles the delay from a rising
//! input (to the falling output) and leaves the one from a falling input.
//! So each factor is one per-arc figure taken over the cell's arcs
//! ([`FACTOR_RULE`]): for `-rise`, the largest over the cell's arcs of the
//! grid median of the delay a rising input gives (`cell_rise` of a
//! positive-unate arc, `cell_fall` of a negative-unate one, both of a
//! non-unate one); for `-fall` the same with a falling input; of the
//! ranking mechanism at the longest stress time (as [`super::rank`] uses).
//! A three-state enable arc's delays both follow its one active edge; a
//! disable arc is left out ([`super::ArcKey::is_disable`]).

use super::{Derate, Mechanism, Report};
use crate::liberty::fmt_num;
use std::collections::BTreeMap;

/// Which per-arc figure each per-cell factor comes from.
pub const FACTOR_RULE: &str = "per cell and input edge (OpenSTA's -rise/-fall name the arc's input edge): the largest over the cell's arcs of the grid median of the delay that edge gives (rising input: cell_rise of a positive_unate arc, cell_fall of a negative_unate one, both of a non_unate one, both of a three_state_enable arc on its active edge; falling input the other way; three_state_disable arcs left out), drive case (BTI-only when the run has no HCI), longest stress time";

/// The delay tables a rising (`input_rise`) or falling input edge gives on
/// an arc of `timing_sense` and `timing_type`: a three-state arc's one
/// active edge (falling for a negative_unate enable) gives both.
pub fn tables_for_input_edge(
    timing_sense: &str,
    timing_type: &str,
    input_rise: bool,
) -> &'static [&'static str] {
    if timing_type == "three_state_enable" || timing_type == "three_state_disable" {
        let active_rise = timing_sense == "positive_unate";
        return if active_rise == input_rise {
            &["cell_rise", "cell_fall"]
        } else {
            &[]
        };
    }
    match (timing_sense, input_rise) {
        ("positive_unate", true) | ("negative_unate", false) => &["cell_rise"],
        ("positive_unate", false) | ("negative_unate", true) => &["cell_fall"],
        _ => &["cell_rise", "cell_fall"],
    }
}

/// Per cell: (factor for a rising input, for a falling input) by
/// [`FACTOR_RULE`].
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
        .filter(|d: &&Derate| d.stress_s == t_max && d.mechanism == mech && !d.arc.is_disable())
    {
        let e = out
            .entry(d.arc.cell.clone())
            .or_insert((f64::NEG_INFINITY, f64::NEG_INFINITY));
        let (sense, kind) = (&d.arc.timing_sense, &d.arc.timing_type);
        if tables_for_input_edge(sense, kind, true).contains(&d.table) {
            e.0 = e.0.max(d.stats.median);
        }
        if tables_for_input_edge(sense, kind, false).contains(&d.table) {
            e.1 = e.1.max(d.stats.median);
        }
    }
    out
}

/// The Tcl text for the fresh library named `fresh_lib` (its `library`
/// group name), with the rule and the source of each factor as comments.
pub fn derate_tcl(r: &Report, fresh_lib: &str) -> String {
    let mut o = String::new();
    o.push_str("# riage per-cell derates for OpenSTA, to apply on top of the fresh library.\n");
    o.push_str("# -rise/-fall name the input edge of the arc, as OpenSTA applies them.\n");
    o.push_str(&format!("# Rule: {FACTOR_RULE}.\n"));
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
