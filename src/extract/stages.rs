//! Stages of a cell, found from its extracted netlist.
//!
//! A stage is the channel-connected group of transistors that drives one
//! node: transistors are in one stage when a chain of drain/source
//! connections joins them without passing through a supply rail (`VPWR`,
//! `VGND`). Bodies (`VPB`, `VNB`, the fourth terminal) play no part. A
//! stage's output is the one drain/source net of the group that is a cell
//! output or drives a gate of another stage; any other drain/source net of
//! the group (nand2_4's NMOS stack node) is internal to it. Stages are
//! ordered from the inputs to the output: a stage comes after every stage
//! whose output drives one of its gates.
//!
//! So an inverter or a NAND is one stage, buf_8 two (an inverter driving the
//! internal node `a_27_47#`, then the output inverter driving `X`), and
//! multi-stage cells added later get one stage per driven node without more
//! work. A transistor whose drain and source are both rails drives no node
//! and belongs to no stage.
//!
//! An RC netlist's nodes count as their nets (`Y.t0` is on `Y`, see
//! [`super::rc::base_net`]), so the C-only and the RC netlist of a cell
//! have the same stages.
//!
//! Everything here is a pure function of the netlist text. Net names are
//! compared without regard to case, as SPICE does; they are reported as the
//! netlist writes them.

use super::netlist::{parse_instances, subckt_block};
use std::collections::{BTreeMap, BTreeSet};

/// Supply rails: a drain/source connection through one of these does not
/// join two transistors into one stage.
pub const RAILS: &[&str] = &["VPWR", "VGND"];

/// Errors of stage finding. Every message names the cell.
#[derive(Debug, Clone, PartialEq, thiserror::Error)]
pub enum StageError {
    #[error("cell {cell}: the netlist has no `.subckt {cell}` ... `.ends` block")]
    NoSubckt { cell: String },
    #[error("cell {cell}: output {port} is not a port of the .subckt (ports: {ports})")]
    NotAPort {
        cell: String,
        port: String,
        ports: String,
    },
    #[error("cell {cell}: instance {inst} ({model}) is not a FET with nodes d g s b")]
    BadDevice {
        cell: String,
        inst: String,
        model: String,
    },
    #[error("cell {cell}: the netlist has no transistor that drives a node")]
    NoStage { cell: String },
    #[error(
        "cell {cell}: the stage of {devices} drives {n} output nodes where it must drive \
         exactly one (a cell output or a gate of another stage); candidates: {candidates}",
        n = .candidates.len(),
        candidates = if .candidates.is_empty() { "none".to_string() } else { .candidates.join(", ") }
    )]
    Outputs {
        cell: String,
        /// The stage's transistors, `X0 X1 ...`.
        devices: String,
        candidates: Vec<String>,
    },
    #[error("cell {cell}: output {port} is driven by no stage")]
    Undriven { cell: String, port: String },
    #[error(
        "cell {cell}: the stages driving {nodes} drive each other's gates in a loop; \
         they have no order from inputs to output"
    )]
    Loop { cell: String, nodes: String },
}

/// One transistor of a stage.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct StageDevice {
    /// Instance name in the netlist (`X0`).
    pub name: String,
    /// Model (`sky130_fd_pr__pfet_01v8_hvt`).
    pub model: String,
    /// p-channel (the model name contains `pfet`).
    pub pmos: bool,
}

/// One stage: the transistors that drive one node.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Stage {
    /// The node the stage drives, as the netlist names it: a cell output
    /// (`Y`) or an internal net (`a_27_47#`).
    pub output: String,
    /// Whether `output` is a port of the cell (then the deck's net of that
    /// name); otherwise it is a net inside the cell instance.
    pub output_is_port: bool,
    /// Its transistors, in netlist order.
    pub devices: Vec<StageDevice>,
    /// The nets on their gates, sorted, each once.
    pub inputs: Vec<String>,
    /// Its other drain/source nets (not rails, not the output), sorted:
    /// nodes inside the stage such as a series stack's middle node.
    pub internal: Vec<String>,
}

/// Union-find root of `i`.
fn root(parent: &mut [usize], mut i: usize) -> usize {
    while parent[i] != i {
        parent[i] = parent[parent[i]];
        i = parent[i];
    }
    i
}

/// The stages of cell `cell` (the `.subckt` name) in netlist `text`, from
/// inputs to output. `outputs` are the cell's output ports (`["Y"]`).
///
/// Errors: no `.subckt cell` block; an output that is not a port; an `X`
/// instance of a FET model without four nodes; a group of transistors that
/// drives no node or more than one (naming the group and the candidates);
/// an output port that no stage drives; stages that drive each other's
/// gates in a loop.
pub fn find_stages(text: &str, cell: &str, outputs: &[&str]) -> Result<Vec<Stage>, StageError> {
    let (top0, top1) = subckt_block(text, cell).ok_or_else(|| StageError::NoSubckt {
        cell: cell.to_string(),
    })?;
    let key = |s: &str| s.to_ascii_lowercase();
    // The `.subckt` line's ports (continuations joined), as the decks read them.
    let ports: Vec<String> = crate::deck::subckt_ports(text, cell).unwrap_or_default();
    let port_keys: BTreeSet<String> = ports.iter().map(|p| key(p)).collect();
    for o in outputs {
        if !port_keys.contains(&key(o)) {
            return Err(StageError::NotAPort {
                cell: cell.to_string(),
                port: o.to_string(),
                ports: ports.join(" "),
            });
        }
    }
    let out_keys: BTreeSet<String> = outputs.iter().map(|o| key(o)).collect();
    let is_rail = |n: &str| RAILS.iter().any(|r| r.eq_ignore_ascii_case(n));

    // The cell's own transistors (a hierarchical netlist also has the
    // subcells' blocks).
    // In an RC netlist a terminal sits on a node of its net (`Y.t0`,
    // `a_27_47#.n3`): stages are found on the nets.
    let fets: Vec<_> = parse_instances(text)
        .into_iter()
        .map(|mut i| {
            for n in i.nodes.iter_mut() {
                *n = super::rc::base_net(n).to_string();
            }
            i
        })
        .filter(|i| i.is_fet() && i.first_line > top0 && i.last_line < top1)
        .collect();
    for f in &fets {
        if f.nodes.len() != 4 {
            return Err(StageError::BadDevice {
                cell: cell.to_string(),
                inst: f.name.clone(),
                model: f.model.clone(),
            });
        }
    }

    // Nets on drains and sources that are not rails, numbered by first use;
    // the spelling of each net's first use is kept for reports.
    let mut index: BTreeMap<String, usize> = BTreeMap::new();
    let mut spelling: Vec<String> = Vec::new();
    let mut net_of = |n: &str, index: &mut BTreeMap<String, usize>| -> usize {
        *index.entry(key(n)).or_insert_with(|| {
            spelling.push(n.to_string());
            spelling.len() - 1
        })
    };
    // For each transistor, its non-rail drain/source nets.
    let mut diff: Vec<Vec<usize>> = Vec::with_capacity(fets.len());
    for f in &fets {
        let v: Vec<usize> = [&f.nodes[0], &f.nodes[2]]
            .into_iter()
            .filter(|n| !is_rail(n))
            .map(|n| net_of(n, &mut index))
            .collect();
        diff.push(v);
    }
    let mut parent: Vec<usize> = (0..spelling.len()).collect();
    for d in &diff {
        if let [a, b] = d[..] {
            let (ra, rb) = (root(&mut parent, a), root(&mut parent, b));
            if ra != rb {
                parent[ra.max(rb)] = ra.min(rb);
            }
        }
    }
    // Groups keyed by root, in the order of their first transistor.
    let mut group_of_root: BTreeMap<usize, usize> = BTreeMap::new();
    let mut groups: Vec<Vec<usize>> = Vec::new();
    for (k, d) in diff.iter().enumerate() {
        let Some(&first) = d.first() else { continue };
        let r = root(&mut parent, first);
        let g = *group_of_root.entry(r).or_insert_with(|| {
            groups.push(Vec::new());
            groups.len() - 1
        });
        groups[g].push(k);
    }
    if groups.is_empty() {
        return Err(StageError::NoStage {
            cell: cell.to_string(),
        });
    }
    // Which groups have a gate on each net.
    let group_nets = |g: &[usize]| -> BTreeSet<usize> {
        g.iter().flat_map(|&k| diff[k].iter().copied()).collect()
    };
    let mut gated_by: BTreeMap<String, BTreeSet<usize>> = BTreeMap::new();
    for (gi, g) in groups.iter().enumerate() {
        for &k in g {
            gated_by
                .entry(key(&fets[k].nodes[1]))
                .or_default()
                .insert(gi);
        }
    }
    let mut stages = Vec::with_capacity(groups.len());
    for (gi, g) in groups.iter().enumerate() {
        let nets = group_nets(g);
        let candidates: Vec<usize> = nets
            .iter()
            .copied()
            .filter(|&n| {
                let k = key(&spelling[n]);
                out_keys.contains(&k)
                    || gated_by
                        .get(&k)
                        .is_some_and(|gs| gs.iter().any(|&o| o != gi))
            })
            .collect();
        if candidates.len() != 1 {
            return Err(StageError::Outputs {
                cell: cell.to_string(),
                devices: g
                    .iter()
                    .map(|&k| fets[k].name.as_str())
                    .collect::<Vec<_>>()
                    .join(" "),
                candidates: candidates.iter().map(|&n| spelling[n].clone()).collect(),
            });
        }
        let out = candidates[0];
        let mut inputs: Vec<String> = Vec::new();
        for &k in g {
            let n = &fets[k].nodes[1];
            if !inputs.iter().any(|x| x.eq_ignore_ascii_case(n)) {
                inputs.push(n.clone());
            }
        }
        inputs.sort();
        let mut internal: Vec<String> = nets
            .iter()
            .filter(|&&n| n != out)
            .map(|&n| spelling[n].clone())
            .collect();
        internal.sort();
        stages.push(Stage {
            output: spelling[out].clone(),
            output_is_port: port_keys.contains(&key(&spelling[out])),
            devices: g
                .iter()
                .map(|&k| StageDevice {
                    name: fets[k].name.clone(),
                    model: fets[k].model.clone(),
                    pmos: fets[k].model.contains("pfet"),
                })
                .collect(),
            inputs,
            internal,
        });
    }
    for o in outputs {
        if !stages.iter().any(|s| s.output.eq_ignore_ascii_case(o)) {
            return Err(StageError::Undriven {
                cell: cell.to_string(),
                port: o.to_string(),
            });
        }
    }
    order(cell, stages)
}

/// Orders stages from inputs to output (Kahn's algorithm; among stages that
/// are ready together, the one whose first transistor comes first in the
/// netlist goes first).
fn order(cell: &str, stages: Vec<Stage>) -> Result<Vec<Stage>, StageError> {
    let n = stages.len();
    // before[i]: stages whose output drives a gate of stage i.
    let before: Vec<BTreeSet<usize>> = stages
        .iter()
        .enumerate()
        .map(|(i, s)| {
            (0..n)
                .filter(|&j| {
                    j != i
                        && s.inputs
                            .iter()
                            .any(|g| g.eq_ignore_ascii_case(&stages[j].output))
                })
                .collect()
        })
        .collect();
    let mut done = vec![false; n];
    let mut out_idx = Vec::with_capacity(n);
    while out_idx.len() < n {
        let Some(i) = (0..n).find(|&i| !done[i] && before[i].iter().all(|&j| done[j])) else {
            let mut nodes: Vec<&str> = (0..n)
                .filter(|&i| !done[i])
                .map(|i| stages[i].output.as_str())
                .collect();
            nodes.sort_unstable();
            return Err(StageError::Loop {
                cell: cell.to_string(),
                nodes: nodes.join(", "),
            });
        };
        done[i] = true;
        out_idx.push(i);
    }
    let mut slots: Vec<Option<Stage>> = stages.into_iter().map(Some).collect();
    Ok(out_idx
        .into_iter()
        .filter_map(|i| slots[i].take())
        .collect())
}

#[cfg(test)]
mod tests {
    use super::*;

    const INV_1: &str = include_str!("../../tests/cases/extract/sky130_fd_sc_hd__inv_1.spice");
    const NAND2_4: &str = include_str!("../../tests/cases/extract/sky130_fd_sc_hd__nand2_4.spice");
    const BUF_8: &str = include_str!("../../tests/cases/extract/sky130_fd_sc_hd__buf_8.spice");

    fn names(s: &Stage, pmos: bool) -> Vec<&str> {
        s.devices
            .iter()
            .filter(|d| d.pmos == pmos)
            .map(|d| d.name.as_str())
            .collect()
    }

    #[test]
    fn inv_1_is_one_stage_driving_y() {
        let s = find_stages(INV_1, "sky130_fd_sc_hd__inv_1", &["Y"]).unwrap();
        assert_eq!(s.len(), 1);
        assert_eq!(s[0].output, "Y");
        assert!(s[0].output_is_port);
        assert_eq!(names(&s[0], true), ["X1"]);
        assert_eq!(names(&s[0], false), ["X0"]);
        assert_eq!(s[0].inputs, ["A"]);
        assert!(s[0].internal.is_empty());
        assert_eq!(s[0].devices[1].model, "sky130_fd_pr__pfet_01v8_hvt");
    }

    #[test]
    fn nand2_4_is_one_stage_with_its_stack_node_inside() {
        let s = find_stages(NAND2_4, "sky130_fd_sc_hd__nand2_4", &["Y"]).unwrap();
        assert_eq!(s.len(), 1, "{s:#?}");
        assert_eq!(s[0].output, "Y");
        assert_eq!(s[0].devices.len(), 16);
        assert_eq!(
            names(&s[0], true),
            ["X2", "X3", "X4", "X5", "X8", "X11", "X13", "X14"]
        );
        assert_eq!(
            names(&s[0], false),
            ["X0", "X1", "X6", "X7", "X9", "X10", "X12", "X15"]
        );
        assert_eq!(s[0].inputs, ["A", "B"]);
        assert_eq!(s[0].internal, ["a_27_47#"]);
    }

    #[test]
    fn buf_8_is_two_stages_internal_node_then_x() {
        let s = find_stages(BUF_8, "sky130_fd_sc_hd__buf_8", &["X"]).unwrap();
        assert_eq!(s.len(), 2, "{s:#?}");
        assert_eq!(s[0].output, "a_27_47#");
        assert!(!s[0].output_is_port);
        assert_eq!(s[0].inputs, ["A"]);
        assert_eq!(names(&s[0], true), ["X6", "X8", "X20"]);
        assert_eq!(names(&s[0], false), ["X10", "X14", "X21"]);
        assert_eq!(s[1].output, "X");
        assert!(s[1].output_is_port);
        assert_eq!(s[1].inputs, ["a_27_47#"]);
        assert_eq!(
            names(&s[1], true),
            ["X3", "X4", "X7", "X9", "X12", "X13", "X16", "X19"]
        );
        assert_eq!(
            names(&s[1], false),
            ["X0", "X1", "X2", "X5", "X11", "X15", "X17", "X18"]
        );
        assert!(s.iter().all(|x| x.internal.is_empty()));
    }

    /// A two-inverter buffer written in any order comes out inputs first.
    #[test]
    fn order_follows_gates_not_the_netlist() {
        let t = ".subckt buf A VGND VNB VPB VPWR X\n\
                 X0 X n VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n\
                 X1 X n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
                 X2 n A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n\
                 X3 VPWR A n VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n";
        let s = find_stages(t, "buf", &["X"]).unwrap();
        let outs: Vec<&str> = s.iter().map(|x| x.output.as_str()).collect();
        assert_eq!(outs, ["n", "X"]);
    }

    #[test]
    fn a_group_driving_two_nodes_is_an_error_naming_the_candidates() {
        // X0..X3 share net m; both Y and n drive something.
        let t = ".subckt c A VGND VNB VPB VPWR Y\n\
                 X0 Y A m VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n\
                 X1 m A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n\
                 X2 n A m VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n\
                 X3 VPWR A n VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
                 X4 k n VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n\
                 X5 k n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
                 X6 VGND k VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n";
        let e = find_stages(t, "c", &["Y"]).unwrap_err();
        let msg = e.to_string();
        assert!(matches!(e, StageError::Outputs { .. }), "{msg}");
        assert!(msg.contains("cell c"), "{msg}");
        assert!(msg.contains("X0 X1 X2 X3"), "{msg}");
        assert!(msg.contains("candidates: Y, n"), "{msg}");
    }

    #[test]
    fn a_group_driving_nothing_is_an_error() {
        // X2/X3 drive net q, which is neither an output nor a gate.
        let t = ".subckt c A VGND VNB VPB VPWR Y\n\
                 X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n\
                 X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
                 X2 q A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n\
                 X3 q A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n";
        let msg = find_stages(t, "c", &["Y"]).unwrap_err().to_string();
        assert!(
            msg.contains("cell c") && msg.contains("X2 X3") && msg.contains("candidates: none"),
            "{msg}"
        );
    }

    #[test]
    fn other_bad_netlists_are_named_errors() {
        let inv = INV_1;
        let cell = "sky130_fd_sc_hd__inv_1";
        // No such .subckt.
        let e = find_stages(inv, "nokit_cell", &["Y"]).unwrap_err();
        assert!(e.to_string().contains("no `.subckt nokit_cell`"), "{e}");
        // An output that is not a port.
        let e = find_stages(inv, cell, &["Z"]).unwrap_err().to_string();
        assert!(
            e.contains(cell) && e.contains("output Z") && e.contains("A VGND VNB VPB VPWR Y"),
            "{e}"
        );
        // A port output that nothing drives.
        let t = ".subckt c A VGND VNB VPB VPWR Y Z\n\
                 X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n\
                 X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n";
        let e = find_stages(t, "c", &["Y", "Z"]).unwrap_err();
        assert_eq!(
            e,
            StageError::Undriven {
                cell: "c".into(),
                port: "Z".into()
            }
        );
        // A FET with three nodes.
        let t = ".subckt c A VGND VPWR Y\nX0 Y A VGND sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n";
        let e = find_stages(t, "c", &["Y"]).unwrap_err().to_string();
        assert!(e.contains("X0") && e.contains("d g s b"), "{e}");
        // Only rail-to-rail transistors: nothing is driven.
        let t = ".subckt c A VGND VNB VPB VPWR Y\n\
                 X0 VGND A VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n.ends\n";
        let e = find_stages(t, "c", &["Y"]).unwrap_err();
        assert!(matches!(e, StageError::NoStage { .. }), "{e}");
        // Two stages driving each other's gates: no order.
        let t = ".subckt c A VGND VNB VPB VPWR Y\n\
                 X0 Y n VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n\
                 X1 Y n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
                 X2 n Y VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n\
                 X3 n Y VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n";
        let e = find_stages(t, "c", &["Y"]).unwrap_err().to_string();
        assert!(
            e.contains("cell c") && e.contains("Y, n") && e.contains("loop"),
            "{e}"
        );
    }

    #[test]
    fn bodies_and_case_do_not_join_or_split_stages() {
        // Body on the output net and a lower-case spelling of a rail: still
        // two stages; `vgnd` is a rail whatever its case.
        let t = ".subckt buf A VGND VNB VPB VPWR X\n\
                 X0 n A vgnd n sky130_fd_pr__nfet_01v8 w=1 l=0.15\n\
                 X1 n A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
                 X2 x N VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15\n\
                 X3 X n VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n.ends\n";
        let s = find_stages(t, "buf", &["X"]).unwrap();
        assert_eq!(s.len(), 2, "{s:#?}");
        assert_eq!(s[0].output, "n");
        assert_eq!(s[1].output, "x");
        assert!(s[1].output_is_port);
        assert_eq!(s[1].inputs, ["N"]);
    }
}
