//! The resistive (RC) netlist of a cell: transistors and resistor network
//! from Magic's `extresist`, capacitance from the C-only extraction.
//!
//! Magic's resistive extraction (`ext2sim`, `extresist all`, `ext2spice
//! extresist on`) splits each net into nodes (`<net>.t<k>` at a device
//! terminal, `<net>.n<k>` inside the wiring) joined by resistors. Its own
//! capacitor cards cannot be used as they are: a port keeps its whole
//! C-only capacitance on the port node and gets every node's share to
//! substrate again, and an internal net loses its coupling capacitors,
//! lumped to substrate instead (nor3_1: 2.60 fF without R, 5.15 fF with).
//! So [`build`] takes from the raw RC netlist only the transistors and the
//! resistors, and writes the C-only netlist's capacitor cards as they are,
//! each between its two nets' anchors:
//!
//! - a port's anchor is the port's node;
//! - an internal net's anchor is its node with the largest capacitance in
//!   `extresist`'s `.res.ext` (`rnode` lines), which takes the net's C-only
//!   name (`a_27_47#`), so probes and stage outputs find it under that name.
//!
//! Every net's total capacitance is therefore the C-only extraction's, which
//! [`caps_counted_once`] checks, placed at one node per net. Spreading each
//! net's capacitance to supplies over its nodes in proportion to the
//! `rnode` capacitances instead changed fa_2 A->COUT cell_rise by 6e-6 and
//! buf_8 A->X by 3e-5 (relative) and cost 15 % more simulation time. Other
//! rules, the same for every cell:
//!
//! - the nodes of a body net (one that is only ever a transistor's bulk,
//!   `VPB`, `VNB`) are one node: its resistance carries only junction
//!   charging current (fa_2 A->SUM delay changes by 0.4 % with it, while it
//!   holds a quarter of the network's nodes);
//! - a node that is no device terminal, port or anchor is removed exactly
//!   (star-mesh: its neighbours are joined by the conductances
//!   `g_i g_j / sum g`), smallest degree first;
//! - every transistor keeps the name, parameters (`sa`/`sb`/`sd` included)
//!   and net of each terminal of the C-only netlist's device at the same
//!   layout position (`.res.ext` device boxes against the `.ext` pairing),
//!   which [`same_devices`] checks, and gets `nrd=0 nrs=0`: the layout's
//!   resistance replaces the diffusion resistance the continuous cards
//!   would add (`nrd = 0.14/w` by default; the binned cards add none).
//!
//! Units: resistances in ohms; capacitor values as the C-only netlist
//! writes them (femtofarads, `0.0961f`).

use std::collections::{BTreeMap, BTreeSet};

use super::ext::parse_ext_devices;
use super::netlist::{Instance, parse_instances, parse_value};

/// The supply ports of a cell: rails and bodies, all at constant voltage in
/// every deck (`VPB` tied to `VPWR`, `VNB` to `VGND`).
pub const SUPPLIES: [&str; 4] = ["VPWR", "VGND", "VPB", "VNB"];

/// Figures of a built RC netlist.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct RcStats {
    /// Nodes of the cell after reduction (ports included).
    pub nodes: usize,
    /// Resistor cards written.
    pub resistors: usize,
    /// Capacitor cards written.
    pub capacitors: usize,
    /// Resistor cards of Magic's raw RC netlist.
    pub raw_resistors: usize,
    /// Nodes removed exactly (star-mesh).
    pub eliminated: usize,
}

/// The net a node of an RC netlist belongs to: the name without a trailing
/// `.t<k>` or `.n<k>` (`Y.t0` -> `Y`, `a_27_47#.n3` -> `a_27_47#`).
pub fn base_net(node: &str) -> &str {
    if let Some((head, tail)) = node.rsplit_once('.') {
        let mut c = tail.chars();
        if matches!(c.next(), Some('t' | 'n'))
            && !c.as_str().is_empty()
            && c.as_str().chars().all(|d| d.is_ascii_digit())
        {
            return head;
        }
    }
    node
}

/// One resistor or capacitor card.
#[derive(Debug, Clone, PartialEq)]
struct Card {
    a: String,
    b: String,
    /// Ohms (R) or farads (C).
    value: f64,
    /// The value as written.
    raw: String,
}

/// Cards of `kind` (`'R'` or `'C'`) of a netlist: `<name> a b value`.
fn cards(text: &str, kind: char) -> Result<Vec<Card>, String> {
    let mut out = Vec::new();
    for l in text.lines() {
        let w: Vec<&str> = l.split_whitespace().collect();
        let Some(first) = w.first() else { continue };
        if !first.starts_with(kind) || first.len() < 2 {
            continue;
        }
        if w.len() != 4 {
            return Err(format!("card `{l}`: expected `name a b value`"));
        }
        let raw = parse_value(w[3]).ok_or_else(|| format!("card `{l}`: bad value"))?;
        // Magic writes capacitances with an `f` suffix: parse_value gives F.
        out.push(Card {
            a: w[1].to_string(),
            b: w[2].to_string(),
            value: raw,
            raw: w[3].to_string(),
        });
    }
    Ok(out)
}

/// The `.subckt <cell> ports...` line (continuations joined) and its ports.
fn subckt_header(text: &str, cell: &str) -> Result<(String, Vec<String>), String> {
    let lines: Vec<&str> = text.lines().collect();
    let start = lines
        .iter()
        .position(|l| {
            let mut w = l.split_whitespace();
            w.next().is_some_and(|x| x.eq_ignore_ascii_case(".subckt")) && w.next() == Some(cell)
        })
        .ok_or_else(|| format!("no `.subckt {cell}` line"))?;
    let mut header = lines[start].to_string();
    for l in &lines[start + 1..] {
        match l.strip_prefix('+') {
            Some(rest) => {
                header.push(' ');
                header.push_str(rest.trim());
            }
            None => break,
        }
    }
    let ports = header
        .split_whitespace()
        .skip(2)
        .map(str::to_string)
        .collect();
    Ok((header, ports))
}

/// Significant digits of written values.
fn sig(v: f64) -> String {
    format!("{v:.6e}")
}

/// Builds the RC netlist of `cell`.
///
/// - `c_text`: the C-only netlist as simulated without R (with `sa`/`sb`/`sd`
///   when LOD is on): devices, names and capacitors;
/// - `c_positions`: for each FET instance of `c_text`, its name and the
///   layout position of its `.ext` device (layout units);
/// - `rc_raw`: Magic's `ext2spice extresist on` netlist;
/// - `res_ext`: the `.res.ext` file `extresist` wrote.
///
/// The error says what does not fit.
pub fn build(
    cell: &str,
    c_text: &str,
    c_positions: &[(String, i64, i64)],
    rc_raw: &str,
    res_ext: &str,
) -> Result<(String, RcStats), String> {
    let (header, ports) = subckt_header(c_text, cell)?;
    let (_, rc_ports) = subckt_header(rc_raw, cell)?;
    if ports != rc_ports {
        return Err(format!(
            "the RC netlist's ports {rc_ports:?} differ from the C-only netlist's {ports:?}"
        ));
    }
    let c_fets: Vec<Instance> = parse_instances(c_text)
        .into_iter()
        .filter(|i| i.is_fet())
        .collect();
    let rc_fets: Vec<Instance> = parse_instances(rc_raw)
        .into_iter()
        .filter(|i| i.is_fet())
        .collect();
    if c_fets.len() != rc_fets.len() {
        return Err(format!(
            "the RC netlist has {} transistors, the C-only netlist {}",
            rc_fets.len(),
            c_fets.len()
        ));
    }
    // C-only net names by their `#`-less spelling (Magic drops `#` in the
    // RC node names).
    let mut c_nets: BTreeSet<String> = ports.iter().cloned().collect();
    for x in &c_fets {
        c_nets.extend(x.nodes.iter().cloned());
    }
    let c_caps = cards(c_text, 'C')?;
    for c in &c_caps {
        c_nets.insert(c.a.clone());
        c_nets.insert(c.b.clone());
    }
    let mut by_plain: BTreeMap<String, String> = BTreeMap::new();
    for n in &c_nets {
        let plain = n.trim_end_matches('#').to_string();
        if let Some(other) = by_plain.insert(plain.clone(), n.clone()) {
            return Err(format!(
                "nets `{other}` and `{n}` differ only by `#`: RC node names cannot tell them apart"
            ));
        }
    }
    let net_of = |node: &str| -> Result<String, String> {
        let b = base_net(node).trim_end_matches('#');
        by_plain
            .get(b)
            .cloned()
            .ok_or_else(|| format!("RC node `{node}` belongs to no net of the C-only netlist"))
    };
    // The name each RC node gets: `<C-only net>` for a net's own node,
    // `<C-only net>.t<k>` / `.n<k>` for the others.
    let rename = |node: &str| -> Result<String, String> {
        let net = net_of(node)?;
        let b = base_net(node);
        Ok(if b.len() == node.len() {
            net
        } else {
            format!("{net}{}", &node[b.len()..])
        })
    };
    // Body nets: only ever a bulk terminal.
    let mut non_bulk: BTreeSet<&str> = BTreeSet::new();
    let mut bulk: BTreeSet<&str> = BTreeSet::new();
    for x in &c_fets {
        if x.nodes.len() != 4 {
            return Err(format!("transistor {} has {} nodes", x.name, x.nodes.len()));
        }
        non_bulk.extend(x.nodes[..3].iter().map(String::as_str));
        bulk.insert(x.nodes[3].as_str());
    }
    let body: BTreeSet<String> = bulk.difference(&non_bulk).map(|s| s.to_string()).collect();
    let supply = |net: &str| SUPPLIES.contains(&net);
    for b in &body {
        if !supply(b) {
            return Err(format!("body net `{b}` is not a supply port"));
        }
    }
    let final_name = |node: &str| -> Result<String, String> {
        let n = rename(node)?;
        let net = base_net(&n).to_string();
        Ok(if body.contains(&net) { net } else { n })
    };

    // Pair RC transistors with C-only ones through the layout position.
    let ext_devs = parse_ext_devices(res_ext)?;
    let key = |model: &str, gate: &str, sub: &str, a: &str, b: &str| {
        let (s, d) = if a <= b { (a, b) } else { (b, a) };
        format!("{model} g={gate} b={sub} sd={s},{d}")
    };
    let mut at: BTreeMap<String, Vec<(i64, i64)>> = BTreeMap::new();
    for d in ext_devs.iter().filter(|d| d.is_fet()) {
        if d.terms.len() != 2 {
            continue;
        }
        at.entry(key(
            &d.model,
            &d.gate,
            &d.sub,
            &d.terms[0].node,
            &d.terms[1].node,
        ))
        .or_default()
        .push((d.x, d.y));
    }
    for v in at.values_mut() {
        v.sort_unstable();
        v.dedup();
    }
    let c_at: BTreeMap<(String, i64, i64), &Instance> = c_positions
        .iter()
        .map(|(name, x, y)| {
            let inst = c_fets
                .iter()
                .find(|i| &i.name == name)
                .ok_or_else(|| format!("no C-only transistor {name}"))?;
            Ok(((inst.model.clone(), *x, *y), inst))
        })
        .collect::<Result<_, String>>()?;
    if c_at.len() != c_fets.len() {
        return Err(format!(
            "{} layout positions for {} C-only transistors",
            c_at.len(),
            c_fets.len()
        ));
    }
    let mut rc_sorted: Vec<&Instance> = rc_fets.iter().collect();
    rc_sorted.sort_by(|a, b| a.name.cmp(&b.name));
    let mut used: BTreeSet<(String, i64, i64)> = BTreeSet::new();
    let mut x_lines: Vec<(String, String)> = Vec::new();
    let mut terminals: BTreeSet<String> = BTreeSet::new();
    for x in rc_sorted {
        let n = &x.nodes;
        if n.len() != 4 {
            return Err(format!("RC transistor {} has {} nodes", x.name, n.len()));
        }
        let k = key(&x.model, &n[1], &n[3], &n[0], &n[2]);
        let spots = at.get(&k).ok_or_else(|| {
            format!(
                "RC transistor {} ({k}) has no device in the .res.ext",
                x.name
            )
        })?;
        let spot = spots
            .iter()
            .map(|(px, py)| (x.model.clone(), *px, *py))
            .find(|s| !used.contains(s) && c_at.contains_key(s))
            .ok_or_else(|| {
                format!(
                    "RC transistor {} ({k}): no unpaired C-only device at {spots:?}",
                    x.name
                )
            })?;
        let c = c_at[&spot];
        used.insert(spot);
        // ext2spice may write drain and source the other way round in the
        // two netlists: the RC device takes the C-only orientation (its
        // `ad`/`as`, `pd`/`ps` belong to those terminals).
        let nets: Vec<String> = n
            .iter()
            .map(|v| final_name(v).map(|f| base_net(&f).to_string()))
            .collect::<Result<_, _>>()?;
        let swapped = nets[0] != c.nodes[0] && nets[0] == c.nodes[2] && nets[2] == c.nodes[0];
        let n: Vec<&String> = if swapped {
            vec![&n[2], &n[1], &n[0], &n[3]]
        } else {
            n.iter().collect()
        };
        let pairs: [(&str, &str); 6] = if swapped {
            [
                ("w", "w"),
                ("l", "l"),
                ("ad", "as"),
                ("as", "ad"),
                ("pd", "ps"),
                ("ps", "pd"),
            ]
        } else {
            [
                ("w", "w"),
                ("l", "l"),
                ("ad", "ad"),
                ("as", "as"),
                ("pd", "pd"),
                ("ps", "ps"),
            ]
        };
        for (pr, pc) in pairs {
            if x.param(pr) != c.param(pc) {
                return Err(format!(
                    "RC transistor {} and C-only {} at the same place differ in {pr}/{pc}: {:?} vs {:?}",
                    x.name,
                    c.name,
                    x.param(pr),
                    c.param(pc)
                ));
            }
        }
        let mut nodes = Vec::with_capacity(4);
        for (i, node) in n.iter().enumerate() {
            let f = final_name(node)?;
            let net = base_net(&f);
            if net != c.nodes[i] {
                return Err(format!(
                    "RC transistor {} terminal {i} is on net {net}, C-only {} on {}",
                    x.name, c.name, c.nodes[i]
                ));
            }
            terminals.insert(f.clone());
            nodes.push(f);
        }
        if c.params.iter().any(|(k, _)| k == "nrd" || k == "nrs") {
            return Err(format!("C-only transistor {} already sets nrd/nrs", c.name));
        }
        let mut params: Vec<String> = c.params.iter().map(|(k, v)| format!("{k}={v}")).collect();
        params.push("nrd=0 nrs=0".to_string());
        x_lines.push((
            c.name.clone(),
            format!(
                "{} {} {} {}",
                c.name,
                nodes.join(" "),
                c.model,
                params.join(" ")
            ),
        ));
    }
    x_lines.sort_by_key(|a| natural(&a.0));

    // Resistor network, renamed, bodies merged.
    let raw_r = cards(rc_raw, 'R')?;
    let mut g: BTreeMap<String, BTreeMap<String, f64>> = BTreeMap::new();
    for r in &raw_r {
        if !(r.value.is_finite() && r.value > 0.0) {
            return Err(format!("resistor {} {} of {} ohm", r.a, r.b, r.value));
        }
        let (a, b) = (final_name(&r.a)?, final_name(&r.b)?);
        if a == b {
            continue;
        }
        *g.entry(a.clone())
            .or_default()
            .entry(b.clone())
            .or_default() += 1.0 / r.value;
        *g.entry(b).or_default().entry(a).or_default() += 1.0 / r.value;
    }
    let mut nodes: BTreeSet<String> = g.keys().cloned().collect();
    nodes.extend(terminals.iter().cloned());
    nodes.extend(ports.iter().cloned());
    // Each node's share of its net's capacitance (extresist's rnode caps).
    let mut rnode_cap: BTreeMap<String, f64> = BTreeMap::new();
    for l in res_ext.lines() {
        let Some(rest) = l.strip_prefix("rnode ") else {
            continue;
        };
        let Some((name, tail)) = rest.split_once('"').and_then(|(_, r)| r.split_once('"')) else {
            return Err(format!(".res.ext line `{l}`: no quoted node"));
        };
        let w: Vec<&str> = tail.split_whitespace().collect();
        let c: f64 = w
            .get(1)
            .and_then(|v| v.parse().ok())
            .ok_or_else(|| format!(".res.ext line `{l}`: no capacitance"))?;
        let f = final_name(name)?;
        *rnode_cap.entry(f).or_default() += c.max(0.0);
    }
    let mut net_nodes: BTreeMap<String, Vec<String>> = BTreeMap::new();
    for n in &nodes {
        net_nodes
            .entry(base_net(n).to_string())
            .or_default()
            .push(n.clone());
    }
    // Anchor of each net; an internal net's anchor takes the bare name.
    let mut anchor_of: BTreeMap<String, String> = BTreeMap::new();
    let mut renames: BTreeMap<String, String> = BTreeMap::new();
    for (net, ns) in &net_nodes {
        if ns.iter().any(|n| n == net) {
            anchor_of.insert(net.clone(), net.clone());
            continue;
        }
        let best = ns
            .iter()
            .max_by(|a, b| {
                let (ca, cb) = (rnode_cap.get(*a).copied(), rnode_cap.get(*b).copied());
                ca.unwrap_or(0.0)
                    .total_cmp(&cb.unwrap_or(0.0))
                    .then_with(|| b.cmp(a))
            })
            .cloned()
            .ok_or_else(|| format!("net {net} has no node"))?;
        renames.insert(best, net.clone());
        anchor_of.insert(net.clone(), net.clone());
    }
    let rn = |n: &str| renames.get(n).cloned().unwrap_or_else(|| n.to_string());
    let nodes: BTreeSet<String> = nodes.iter().map(|n| rn(n)).collect();
    let g: BTreeMap<String, BTreeMap<String, f64>> = g
        .into_iter()
        .map(|(a, m)| (rn(&a), m.into_iter().map(|(b, v)| (rn(&b), v)).collect()))
        .collect();
    let terminals: BTreeSet<String> = terminals.iter().map(|n| rn(n)).collect();
    let x_lines: Vec<String> = x_lines
        .into_iter()
        .map(|(_, l)| {
            let mut w: Vec<String> = l.split_whitespace().map(str::to_string).collect();
            for v in w.iter_mut().skip(1).take(4) {
                *v = rn(v);
            }
            w.join(" ")
        })
        .collect();
    // Every C-only capacitor, as written, between its nets' anchors (a
    // port's node, an internal net's renamed node): each net keeps its
    // C-only capacitance, at one node.
    let mut cap_lines: Vec<String> = Vec::new();
    for (i, c) in c_caps.iter().enumerate() {
        for n in [&c.a, &c.b] {
            if !nodes.contains(n) {
                return Err(format!("capacitor on net {n}, which has no RC node"));
            }
        }
        cap_lines.push(format!("C{i} {} {} {}", c.a, c.b, c.raw));
    }
    // Star-mesh removal of plain wiring nodes.
    let mut keep: BTreeSet<String> = terminals.clone();
    keep.extend(ports.iter().cloned());
    keep.extend(anchor_of.values().cloned());
    let mut g = g;
    let mut eliminated = 0;
    while let Some(n) = g
        .iter()
        .filter(|(n, _)| !keep.contains(*n))
        .min_by(|a, b| a.1.len().cmp(&b.1.len()).then_with(|| a.0.cmp(b.0)))
        .map(|(n, _)| n.clone())
    {
        let nb = g.remove(&n).unwrap_or_default();
        let total: f64 = nb.values().sum();
        for a in nb.keys() {
            if let Some(m) = g.get_mut(a) {
                m.remove(&n);
            }
        }
        let ks: Vec<(&String, &f64)> = nb.iter().collect();
        for i in 0..ks.len() {
            for j in i + 1..ks.len() {
                let v = ks[i].1 * ks[j].1 / total;
                *g.entry(ks[i].0.clone())
                    .or_default()
                    .entry(ks[j].0.clone())
                    .or_default() += v;
                *g.entry(ks[j].0.clone())
                    .or_default()
                    .entry(ks[i].0.clone())
                    .or_default() += v;
            }
        }
        eliminated += 1;
    }
    let mut out = String::new();
    out.push_str(&format!(
        "* riage RC netlist of {cell}: transistors and resistors from Magic extresist,\n\
         * capacitors from the C-only extraction (each net's total kept), body nets\n\
         * one node, plain wiring nodes removed exactly (src/extract/rc.rs)\n"
    ));
    out.push_str(&header);
    out.push('\n');
    for l in &x_lines {
        out.push_str(l);
        out.push('\n');
    }
    let mut k = 0;
    for (a, m) in &g {
        for (b, v) in m {
            if a < b {
                out.push_str(&format!("R{k} {a} {b} {}\n", sig(1.0 / v)));
                k += 1;
            }
        }
    }
    let resistors = k;
    for l in &cap_lines {
        out.push_str(l);
        out.push('\n');
    }
    out.push_str(".ends\n");
    let mut all_nodes: BTreeSet<&String> = g.keys().collect();
    all_nodes.extend(terminals.iter());
    all_nodes.extend(ports.iter());
    Ok((
        out,
        RcStats {
            nodes: all_nodes.len(),
            resistors,
            capacitors: cap_lines.len(),
            raw_resistors: raw_r.len(),
            eliminated,
        },
    ))
}

/// Checks that two netlist texts are the same but for numbers that differ
/// by at most `rel` (relative): the same lines, the same words, numbers
/// (with SPICE suffixes, as in `ad=0.169`) within `rel`. Magic's
/// `extresist` varies in the sixth significant digit from run to run (its
/// summation order), so two RC extractions of one layout are equivalent,
/// not equal. The error names the first line that differs.
pub fn equivalent(a: &str, b: &str, rel: f64) -> Result<(), String> {
    let (la, lb): (Vec<&str>, Vec<&str>) = (a.lines().collect(), b.lines().collect());
    if la.len() != lb.len() {
        return Err(format!("{} lines against {}", la.len(), lb.len()));
    }
    let num = |w: &str| -> Option<(String, f64)> {
        let (key, v) = match w.split_once('=') {
            Some((k, v)) => (format!("{k}="), v),
            None => (String::new(), w),
        };
        if !v.starts_with(|c: char| c.is_ascii_digit() || c == '-' || c == '.') {
            return None;
        }
        parse_value(v).map(|x| (key, x))
    };
    for (k, (x, y)) in la.iter().zip(&lb).enumerate() {
        let (wx, wy): (Vec<&str>, Vec<&str>) = (
            x.split_whitespace().collect(),
            y.split_whitespace().collect(),
        );
        let same = wx.len() == wy.len()
            && wx.iter().zip(&wy).all(|(p, q)| {
                p == q
                    || match (num(p), num(q)) {
                        (Some((kp, vp)), Some((kq, vq))) => {
                            kp == kq && (vp - vq).abs() <= rel * vp.abs().max(vq.abs())
                        }
                        _ => false,
                    }
            });
        if !same {
            return Err(format!("line {}: `{x}` against `{y}`", k + 1));
        }
    }
    Ok(())
}

/// Largest relative difference of a number between two RC extractions of
/// one layout that [`equivalent`] accepts: Magic's run-to-run variation is
/// one unit in its sixth significant digit, at most 2e-5 of the smallest
/// six-digit value, doubled by the weights of a split capacitance.
pub const RERUN_REL: f64 = 1e-4;

/// `X12` sorts after `X2`.
fn natural(name: &str) -> (usize, String) {
    (name.len(), name.to_string())
}

/// Total capacitance (F) on each net of a netlist: every capacitor card's
/// value added to the net ([`base_net`]) of each of its two ends.
pub fn net_caps(text: &str) -> Result<BTreeMap<String, f64>, String> {
    let mut m: BTreeMap<String, f64> = BTreeMap::new();
    for c in cards(text, 'C')? {
        *m.entry(base_net(&c.a).to_string()).or_default() += c.value;
        *m.entry(base_net(&c.b).to_string()).or_default() += c.value;
    }
    Ok(m)
}

/// Checks that each net of the RC netlist carries the C-only netlist's
/// capacitance, within `rel` of it (and that neither has a net the other
/// lacks). The error names the worst net with both totals in fF.
pub fn caps_counted_once(c_text: &str, rc_text: &str, rel: f64) -> Result<(), String> {
    let c = net_caps(c_text)?;
    let r = net_caps(rc_text)?;
    if c.is_empty() {
        return Err("the C-only netlist has no capacitor".into());
    }
    let nets: BTreeSet<&String> = c.keys().chain(r.keys()).collect();
    let mut worst: Option<(f64, String)> = None;
    for n in nets {
        let (a, b) = (
            c.get(n).copied().unwrap_or(0.0),
            r.get(n).copied().unwrap_or(0.0),
        );
        let what = match (c.get(n), r.get(n)) {
            (None, _) => format!(
                "net {n}: {:.5} fF in the RC netlist, a net the C-only extraction does not have",
                b * 1e15
            ),
            (_, None) => format!(
                "net {n}: {:.5} fF in the C-only extraction, a net the RC netlist does not have",
                a * 1e15
            ),
            _ => format!(
                "net {n}: {:.5} fF in the RC netlist, {:.5} fF in the C-only extraction ({:+.3} %)",
                b * 1e15,
                a * 1e15,
                100.0 * (b - a) / a.abs().max(1e-30)
            ),
        };
        let e = if c.contains_key(n) && r.contains_key(n) {
            (b - a).abs() / a.abs().max(1e-30)
        } else {
            f64::INFINITY
        };
        if e > rel && worst.as_ref().is_none_or(|(w, _)| e > *w) {
            worst = Some((e, what));
        }
    }
    match worst {
        None => Ok(()),
        Some((_, what)) => Err(format!(
            "capacitance not counted once (bound {} %): {what}",
            100.0 * rel
        )),
    }
}

/// Checks that two netlists hold the same transistors: the same names,
/// models, parameters and net of each terminal ([`base_net`] of the RC
/// node); `nrd=0` and `nrs=0`, which only the RC netlist sets, are left out.
/// The error names the first difference.
pub fn same_devices(c_text: &str, rc_text: &str) -> Result<(), String> {
    let sig = |text: &str| -> Vec<String> {
        let mut v: Vec<String> = parse_instances(text)
            .into_iter()
            .filter(|i| i.is_fet())
            .map(|i| {
                let nets: Vec<&str> = i.nodes.iter().map(|n| base_net(n)).collect();
                let params: Vec<String> = i
                    .params
                    .iter()
                    .filter(|(k, v)| !((k == "nrd" || k == "nrs") && v == "0"))
                    .map(|(k, v)| format!("{k}={v}"))
                    .collect();
                format!(
                    "{} {} {} {}",
                    i.name,
                    nets.join(" "),
                    i.model,
                    params.join(" ")
                )
            })
            .collect();
        v.sort();
        v
    };
    let (a, b) = (sig(c_text), sig(rc_text));
    if a.is_empty() {
        return Err("the C-only netlist has no transistor".into());
    }
    if a.len() != b.len() {
        return Err(format!(
            "{} transistors in the RC netlist, {} in the C-only one",
            b.len(),
            a.len()
        ));
    }
    for (x, y) in a.iter().zip(&b) {
        if x != y {
            return Err(format!("C-only `{x}` against RC `{y}`"));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    const C_ONLY: &str = "* c\n.subckt inv A VGND VNB VPB VPWR Y\n\
        X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15 sa=0.26 sb=0.26 sd=0\n\
        X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15 sa=0.26 sb=0.26 sd=0\n\
        C0 A VNB 0.13301f\nC1 Y A 0.0476f\nC2 Y VNB 0.0961f\nC3 VPWR VNB 0.2f\n.ends\n";
    const RC_RAW: &str = "* rc\n.subckt inv A VGND VNB VPB VPWR Y\n\
        X0 Y.t0 A.t0 VGND.t0 VNB.t0 sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15\n\
        X1 Y.t1 A.t1 VPWR.t0 VPB.t0 sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15\n\
        R0 VGND VGND.t0 166.951\nR1 Y.n0 Y.t1 235.56\nR2 Y Y.t0 152.889\nR3 Y Y.n0 2.22659\n\
        R5 VPWR VPWR.t0 264.904\nR6 A.n0 A.t1 230.576\nR7 A A.n0 158.667\nR8 A.n0 A.t0 158.275\n\
        R9 VPB VPB.t0 350.853\nR10 VNB VNB.t0 1612.5\n\
        C0 Y A 0.0476f\nC1 Y VNB 0.18589f\nC2 Y.t1 VNB 0.0683f\n.ends\n";
    const RES_EXT: &str = "rnode \"A.t1\" 0 44.2552 135 397 0\nrnode \"A.t0\" 0 27.6388 135 112 0\n\
        rnode \"A.n0\" 0 83.7265 97 232 0\nrnode \"A\" 0 30.4382 72 221 0\n\
        rnode \"Y.t1\" 0 68.2996 150 397 0\nrnode \"Y\" 0 -1.75951 164 289 0\n\
        rnode \"Y.n0\" 0 90.2164 187 297 0\nrnode \"Y.t0\" 0 44.4943 150 112 0\n\
        device msubckt sky130_fd_pr__pfet_01v8_hvt 120 297 121 298  \"VPB.t0\" \"A.t1\" 60 0 \"VPWR.t0\" 200 10400,504 \"Y.t1\" 200 10400,504\n\
        device msubckt sky130_fd_pr__nfet_01v8 120 47 121 48  \"VNB.t0\" \"A.t0\" 60 0 \"VGND.t0\" 130 6760,364 \"Y.t0\" 130 6760,364\n";

    fn positions() -> Vec<(String, i64, i64)> {
        vec![("X0".into(), 120, 47), ("X1".into(), 120, 297)]
    }

    #[test]
    fn base_net_strips_only_node_suffixes() {
        assert_eq!(base_net("Y.t0"), "Y");
        assert_eq!(base_net("a_27_47#.n12"), "a_27_47#");
        assert_eq!(base_net("Y"), "Y");
        assert_eq!(base_net("a.b"), "a.b");
        assert_eq!(base_net("Y.t"), "Y.t");
    }

    #[test]
    fn inv_rc_keeps_devices_and_counts_c_once() {
        let (text, st) = build("inv", C_ONLY, &positions(), RC_RAW, RES_EXT).unwrap();
        println!("{text}\n{st:?}");
        same_devices(C_ONLY, &text).unwrap();
        caps_counted_once(C_ONLY, &text, 1e-4).unwrap();
        // Bodies are one node; LOD parameters are kept.
        assert!(
            text.contains("X0 Y.t0 A.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8"),
            "{text}"
        );
        assert!(text.contains("sa=0.26 sb=0.26 sd=0 nrd=0 nrs=0"), "{text}");
        assert!(
            !text.contains("VNB.t0") && !text.contains("VPB.t0"),
            "{text}"
        );
        // The C-only capacitors as written, on the port nodes.
        assert!(
            text.contains(
                "\nC0 A VNB 0.13301f\nC1 Y A 0.0476f\nC2 Y VNB 0.0961f\nC3 VPWR VNB 0.2f\n"
            ),
            "{text}"
        );
        let caps = net_caps(&text).unwrap();
        assert!(
            (caps["Y"] - (0.0961e-15 + 0.0476e-15)).abs() < 1e-21,
            "{caps:?}"
        );
        // A.n0 and Y.n0 carry no capacitor and no terminal: removed.
        assert_eq!(st.eliminated, 2, "{text}");
        assert!(!text.contains(".n0"), "{text}");
        // The raw netlist's capacitors count Y twice.
        let e = caps_counted_once(C_ONLY, RC_RAW, 1e-4).unwrap_err();
        assert!(e.contains("not counted once"), "{e}");
        let only_y = RC_RAW.replace(
            "C1 Y VNB 0.18589f",
            "C1 Y VNB 0.18589f\nC3 VPWR VNB 0.2f\nC4 A VNB 0.13301f",
        );
        let e = caps_counted_once(C_ONLY, &only_y, 1e-4).unwrap_err();
        assert!(e.contains("net Y"), "{e}");
    }

    #[test]
    fn plain_nodes_are_removed_exactly() {
        let (text, _) = build("inv", C_ONLY, &positions(), RC_RAW, RES_EXT).unwrap();
        // Star of 230.576 (A.t1), 158.667 (A), 158.275 (A.t0) at A.n0:
        // A-A.t1 is 1/(g1 g2 / sum g).
        let (g1, g2, g3) = (1.0 / 230.576, 1.0 / 158.667, 1.0 / 158.275);
        let r = (g1 + g2 + g3) / (g1 * g2);
        let want = format!("A A.t1 {}", sig(r));
        assert!(text.contains(&want), "{want}\n{text}");
        // Y.n0 joined Y (R3, 2.22659) to Y.t1 (R1, 235.56): in series.
        let want = format!("Y Y.t1 {}", sig(2.22659 + 235.56));
        assert!(text.contains(&want), "{want}\n{text}");
    }

    /// An internal net has no node of its own name: its anchor is the node
    /// with the largest rnode capacitance, renamed to the C-only name.
    #[test]
    fn internal_net_anchor_takes_the_c_only_name() {
        let c = ".subckt buf A VGND VNB VPB VPWR X\n\
            X0 n# A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n\
            X1 X n# VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n\
            C0 n# VNB 0.5f\nC1 X n# 0.1f\n.ends\n";
        let raw = ".subckt buf A VGND VNB VPB VPWR X\n\
            X0 n.t0 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n\
            X1 X n.t1 VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n\
            R0 n.t0 n.n0 100\nR1 n.n0 n.t1 200\n.ends\n";
        let res = "rnode \"n.t0\" 0 10 0 0 0\nrnode \"n.n0\" 0 30 0 0 0\nrnode \"n.t1\" 0 20 0 0 0\n\
            device msubckt sky130_fd_pr__nfet_01v8 10 10 11 11  \"VNB\" \"A\" 60 0 \"n.t0\" 130 1,1 \"VGND\" 130 1,1\n\
            device msubckt sky130_fd_pr__nfet_01v8 20 10 21 11  \"VNB\" \"n.t1\" 60 0 \"X\" 130 1,1 \"VGND\" 130 1,1\n";
        let pos = vec![("X0".to_string(), 10, 10), ("X1".to_string(), 20, 10)];
        let (text, st) = build("buf", c, &pos, raw, res).unwrap();
        assert!(text.contains("R0 n# n#.t0 1.000000e2"), "{text}");
        assert!(text.contains("R1 n# n#.t1 2.000000e2"), "{text}");
        assert!(text.contains("C0 n# VNB 0.5f\nC1 X n# 0.1f"), "{text}");
        assert_eq!(st.eliminated, 0);
        same_devices(c, &text).unwrap();
        caps_counted_once(c, &text, 1e-4).unwrap();
    }

    #[test]
    fn drain_and_source_take_the_c_only_orientation() {
        let c = C_ONLY.replace(
            "ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65",
            "ad=0.1 pd=1.2 as=0.169 ps=1.82 w=0.65",
        );
        let raw = RC_RAW
            .replace("X0 Y.t0 A.t0 VGND.t0 VNB.t0", "X0 VGND.t0 A.t0 Y.t0 VNB.t0")
            .replace(
                "ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65",
                "ad=0.169 pd=1.82 as=0.1 ps=1.2 w=0.65",
            );
        let (text, _) = build("inv", &c, &positions(), &raw, RES_EXT).unwrap();
        assert!(
            text.contains(
                "X0 Y.t0 A.t0 VGND.t0 VNB sky130_fd_pr__nfet_01v8 ad=0.1 pd=1.2 as=0.169"
            ),
            "{text}"
        );
        same_devices(&c, &text).unwrap();
        // Swapped terminals whose areas do not swap with them.
        let bad = raw.replace("as=0.1 ps=1.2", "as=0.169 ps=1.82");
        let e = build("inv", &c, &positions(), &bad, RES_EXT).unwrap_err();
        assert!(e.contains("differ in as/ad"), "{e}");
    }

    /// The capacitance-once gate just inside and just past its bound, on
    /// each side: one net's total off by 0.99 and 1.01 times the bound.
    #[test]
    fn caps_once_bound_on_both_sides() {
        let c = "X0 Y A VGND VNB nfet w=1\nC0 Y VNB 1f\nC1 A VNB 2f\n";
        let rel = 1e-4;
        for (factor, ok) in [
            (1.0 + 0.99 * rel, true),
            (1.0 - 0.99 * rel, true),
            (1.0 + 1.01 * rel, false),
            (1.0 - 1.01 * rel, false),
        ] {
            let rc = format!(
                "X0 Y.t0 A VGND VNB nfet w=1\nC0 Y VNB {:e}\nC1 A VNB 2f\n",
                1e-15 * factor
            );
            let r = caps_counted_once(c, &rc, rel);
            assert_eq!(r.is_ok(), ok, "{factor}: {r:?}");
            if let Err(e) = r {
                assert!(e.contains("net Y"), "{e}");
            }
        }
        // A net on one side only, either way.
        let e = caps_counted_once(c, "C0 Y VNB 1f\nC1 A VNB 2f\nC2 Z VNB 1f\n", rel).unwrap_err();
        assert!(e.contains("net Z") && e.contains("does not have"), "{e}");
        let e = caps_counted_once(c, "C0 Y VNB 1f\nC1 A VGND 2f\n", rel).unwrap_err();
        assert!(e.contains("does not have"), "{e}");
    }

    /// The re-extraction tolerance just inside and just past, each side.
    #[test]
    fn rerun_tolerance_on_both_sides() {
        let a = "R0 a b 100\n";
        for (v, ok) in [
            (100.0 * (1.0 + 0.99 * RERUN_REL), true),
            (100.0 * (1.0 - 0.99 * RERUN_REL), true),
            (100.0 * (1.0 + 1.01 * RERUN_REL), false),
            (100.0 / (1.0 - 1.01 * RERUN_REL), false),
        ] {
            let b = format!("R0 a b {v}\n");
            assert_eq!(equivalent(a, &b, RERUN_REL).is_ok(), ok, "{v}");
        }
    }

    #[test]
    fn equivalent_texts_differ_only_in_small_numbers() {
        let a = "X0 a b c d n ad=0.169 w=1\nR0 a b 152.889\nC0 a b 4.760000e-17\n";
        equivalent(a, a, 0.0).unwrap();
        let b = a.replace("152.889", "152.890");
        equivalent(a, &b, RERUN_REL).unwrap();
        assert!(equivalent(a, &b, 1e-6).unwrap_err().contains("line 2"));
        let c = a.replace("152.889", "153.889");
        assert!(equivalent(a, &c, RERUN_REL).is_err());
        let d = a.replace("R0 a b", "R0 a c");
        assert!(equivalent(a, &d, RERUN_REL).is_err());
        let e = a.replace("ad=0.169", "as=0.169");
        assert!(equivalent(a, &e, RERUN_REL).is_err());
        assert!(equivalent(a, &format!("{a}* more\n"), RERUN_REL).is_err());
    }

    #[test]
    fn mismatches_are_errors() {
        let moved = RES_EXT.replace("120 47 121 48", "130 47 131 48");
        let e = build("inv", C_ONLY, &positions(), RC_RAW, &moved).unwrap_err();
        assert!(e.contains("X0"), "{e}");
        let wider = RC_RAW.replace("w=0.65", "w=0.7");
        let e = build("inv", C_ONLY, &positions(), &wider, RES_EXT).unwrap_err();
        assert!(e.contains("differ in w/w"), "{e}");
        let one = C_ONLY.replace("X1 Y A VPWR", "* X1 Y A VPWR");
        assert!(build("inv", &one, &positions()[..1], RC_RAW, RES_EXT).is_err());
        let renamed = C_ONLY.replace("X1 Y A VPWR VPB", "X1 Y A VPWR VPWR");
        assert!(same_devices(C_ONLY, &renamed).is_err());
        assert!(same_devices("", C_ONLY).is_err());
        assert!(caps_counted_once("X0 a b c d nfet\n", C_ONLY, 1e-4).is_err());
    }
}
