//! Reading and editing the SPICE netlist that Magic's `ext2spice` writes, and
//! pairing its `X` instances with the `.ext` devices.
//!
//! Lengths in the netlist are micrometres (`w`, `l`, `pd`, `ps`, `sa`, `sb`,
//! `sd`) and areas square micrometres (`ad`, `as`): the kit's models set
//! `.option scale=1u`, which ngspice also applies to `sa`/`sb`/`sd`.

use super::ext::ExtDevice;

/// One `X` instance (a logical line, continuation lines joined).
#[derive(Debug, Clone, PartialEq)]
pub struct Instance {
    /// Instance name as written (`X0`).
    pub name: String,
    /// Nodes, in order (`d g s b` for a FET).
    pub nodes: Vec<String>,
    /// Model or subcircuit name.
    pub model: String,
    /// `key=value` parameters, keys lower-cased, in order.
    pub params: Vec<(String, String)>,
    /// Index of the first physical line.
    pub first_line: usize,
    /// Index of the last physical line (continuations included).
    pub last_line: usize,
}

impl Instance {
    /// A parameter's value, converted with SPICE scale suffixes.
    pub fn param(&self, key: &str) -> Option<f64> {
        self.params
            .iter()
            .find(|(k, _)| k == key)
            .and_then(|(_, v)| parse_value(v))
    }

    /// Whether this instance is a FET (model name contains `fet`).
    pub fn is_fet(&self) -> bool {
        self.model.contains("fet")
    }
}

/// Parses a SPICE number with an optional scale suffix (`0.15`, `150n`,
/// `1e+06u`, `2meg`). Returns the value in base units of the number as
/// written (no unit conversion beyond the suffix).
pub fn parse_value(s: &str) -> Option<f64> {
    let (num, suffix) = split_number(s)?;
    let v: f64 = num.parse().ok()?;
    let lower = suffix.to_ascii_lowercase();
    let mult = if lower.starts_with("meg") {
        1e6
    } else {
        match lower.chars().next() {
            None => 1.0,
            Some('t') => 1e12,
            Some('g') => 1e9,
            Some('k') => 1e3,
            Some('m') => 1e-3,
            Some('u') => 1e-6,
            Some('n') => 1e-9,
            Some('p') => 1e-12,
            Some('f') => 1e-15,
            Some('a') => 1e-18,
            _ => return None,
        }
    };
    Some(v * mult)
}

/// Splits `s` into its longest leading float literal and the rest.
fn split_number(s: &str) -> Option<(&str, &str)> {
    let b = s.as_bytes();
    let mut end = 0;
    let mut best = None;
    while end < b.len() {
        end += 1;
        if s[..end].parse::<f64>().is_ok() && !s[..end].ends_with(|c: char| c.is_ascii_alphabetic())
        {
            best = Some(end);
        }
    }
    best.map(|e| (&s[..e], &s[e..]))
}

/// Formats a length or area for the netlist: at most 6 decimals, trailing
/// zeros dropped (`0.26`, `4.46`, `0.209998`).
pub fn fmt_num(v: f64) -> String {
    let s = format!("{v:.6}");
    let s = s.trim_end_matches('0').trim_end_matches('.');
    if s.is_empty() || s == "-" || s == "-0" {
        "0".to_string()
    } else {
        s.to_string()
    }
}

/// The name of the first `.subckt` in a netlist, if any.
pub fn subckt_name(text: &str) -> Option<String> {
    text.lines().find_map(|l| {
        let mut it = l.split_whitespace();
        match it.next() {
            Some(k) if k.eq_ignore_ascii_case(".subckt") => it.next().map(str::to_string),
            _ => None,
        }
    })
}

/// Lines `(first, last)` of the `.subckt name` ... `.ends` block, if any.
pub fn subckt_block(text: &str, name: &str) -> Option<(usize, usize)> {
    let mut start = None;
    for (n, l) in text.lines().enumerate() {
        let mut it = l.split_whitespace();
        let key = it.next().unwrap_or("");
        if start.is_none() && key.eq_ignore_ascii_case(".subckt") && it.next() == Some(name) {
            start = Some(n);
        } else if let Some(s) = start.filter(|_| key.eq_ignore_ascii_case(".ends")) {
            return Some((s, n));
        }
    }
    None
}

/// All `X` instances of a netlist, in file order.
pub fn parse_instances(text: &str) -> Vec<Instance> {
    let lines: Vec<&str> = text.lines().collect();
    let mut out = Vec::new();
    let mut i = 0;
    while i < lines.len() {
        let first = lines[i].trim_start();
        if !(first.starts_with('X') || first.starts_with('x')) {
            i += 1;
            continue;
        }
        let mut joined = first.to_string();
        let mut last = i;
        while last + 1 < lines.len() {
            let next = lines[last + 1].trim_start();
            if let Some(rest) = next.strip_prefix('+') {
                joined.push(' ');
                joined.push_str(rest);
                last += 1;
            } else if next.starts_with('*')
                && lines
                    .get(last + 2)
                    .is_some_and(|l| l.trim_start().starts_with('+'))
            {
                last += 1;
            } else {
                break;
            }
        }
        let toks: Vec<&str> = joined.split_whitespace().collect();
        let k = toks
            .iter()
            .position(|t| t.contains('='))
            .unwrap_or(toks.len());
        if k >= 2 {
            out.push(Instance {
                name: toks[0].to_string(),
                nodes: toks[1..k - 1].iter().map(|s| s.to_string()).collect(),
                model: toks[k - 1].to_string(),
                params: toks[k..]
                    .iter()
                    .filter_map(|t| t.split_once('='))
                    .map(|(a, b)| (a.to_ascii_lowercase(), b.to_string()))
                    .collect(),
                first_line: i,
                last_line: last,
            });
        }
        i = last + 1;
    }
    out
}

/// The netlist with its parasitic capacitor cards in a canonical order.
///
/// ext2spice writes the `C<k> n1 n2 value` cards in the order of a hash
/// table walk that changes from one Magic run to the next (the circuit is
/// the same), and ngspice's result then differs in the last digits. Here
/// each contiguous run of `C` cards is sorted by its text after the name,
/// and the run's names are given out again in ascending number, so one
/// circuit always gives one netlist text. A capacitor card followed by a
/// continuation line leaves the text as it is.
pub fn canonical_caps(text: &str) -> String {
    let lines: Vec<&str> = text.lines().collect();
    let is_cap = |l: &str| {
        let mut t = l.split_whitespace();
        t.next()
            .is_some_and(|n| n.len() > 1 && n.starts_with('C') && n[1..].parse::<u64>().is_ok())
            && t.count() == 3
    };
    if lines
        .windows(2)
        .any(|w| is_cap(w[0]) && w[1].trim_start().starts_with('+'))
    {
        return text.to_string();
    }
    let mut out: Vec<String> = lines.iter().map(|l| l.to_string()).collect();
    let mut i = 0;
    while i < lines.len() {
        if !is_cap(lines[i]) {
            i += 1;
            continue;
        }
        let start = i;
        while i < lines.len() && is_cap(lines[i]) {
            i += 1;
        }
        let mut names: Vec<u64> = Vec::new();
        let mut bodies: Vec<String> = Vec::new();
        for l in &lines[start..i] {
            let mut t = l.split_whitespace();
            let name = t.next().unwrap_or_default();
            names.push(name[1..].parse().unwrap_or_default());
            bodies.push(t.collect::<Vec<_>>().join(" "));
        }
        names.sort_unstable();
        bodies.sort();
        for (k, (n, b)) in names.iter().zip(&bodies).enumerate() {
            out[start + k] = format!("C{n} {b}");
        }
    }
    let mut s = out.join("\n");
    if text.ends_with('\n') {
        s.push('\n');
    }
    s
}

/// Appends text to the end of instance lines: `additions` holds
/// `(last_line, text)` pairs.
pub fn append_to_lines(text: &str, additions: &[(usize, String)]) -> String {
    let mut out = String::with_capacity(text.len() + additions.len() * 40);
    for (n, line) in text.lines().enumerate() {
        out.push_str(line);
        for (_, add) in additions.iter().filter(|(k, _)| *k == n) {
            out.push(' ');
            out.push_str(add);
        }
        out.push('\n');
    }
    out
}

/// Whether `a` (um or um^2 from the netlist) equals `b` (layout units) times
/// `scale`, to the printing precision of ext2spice.
fn close(a: f64, b: f64, scale: f64) -> bool {
    let b = b * scale;
    (a - b).abs() <= 1e-6 + 1e-4 * a.abs().max(b.abs())
}

/// Whether FET instance `x` is the `.ext` device `e`: same model, gate and
/// bulk nodes, source/drain nodes (either order), `w` and `l`, and, where the
/// `.ext` gives them, the same source/drain areas and perimeters. `unit_um`
/// is the size of one layout unit in micrometres.
fn same_device(x: &Instance, e: &ExtDevice, unit_um: f64) -> bool {
    if x.model != e.model || x.nodes.len() != 4 || e.terms.len() != 2 {
        return false;
    }
    let (d, g, s, b) = (&x.nodes[0], &x.nodes[1], &x.nodes[2], &x.nodes[3]);
    if *g != e.gate || *b != e.sub {
        return false;
    }
    match (x.param("w"), x.param("l"), e.w, e.l) {
        (Some(xw), Some(xl), Some(ew), Some(el)) => {
            if !close(xw, ew as f64, unit_um) || !close(xl, el as f64, unit_um) {
                return false;
            }
        }
        _ => return false,
    }
    let fits = |term: &super::ext::ExtTerm, node: &str, a: &str, p: &str| -> bool {
        if term.node != node {
            return false;
        }
        let area_ok = match (term.area, x.param(a)) {
            (Some(ea), Some(xa)) => close(xa, ea as f64, unit_um * unit_um),
            (Some(_), None) => false,
            _ => true,
        };
        let perim_ok = match (term.perim, x.param(p)) {
            (Some(ep), Some(xp)) => close(xp, ep as f64, unit_um),
            (Some(_), None) => false,
            _ => true,
        };
        area_ok && perim_ok
    };
    let (t0, t1) = (&e.terms[0], &e.terms[1]);
    (fits(t0, s, "as", "ps") && fits(t1, d, "ad", "pd"))
        || (fits(t0, d, "ad", "pd") && fits(t1, s, "as", "ps"))
}

/// Pairs each FET instance with a `.ext` FET device; returns, for each entry
/// of `xs`, an index into `exts`.
///
/// ext2spice does *not* write devices in `.ext` order (it walks a hash table),
/// so instances are matched by what the netlist states about them: model,
/// nodes, `w`, `l`, and source/drain areas and perimeters. Instances that
/// agree in all of these are electrically parallel and interchangeable (the
/// BSIM4 LOD stress terms are symmetric in `sa` and `sb`), so pairing them
/// in file order loses nothing.
pub fn match_devices(
    xs: &[&Instance],
    exts: &[&ExtDevice],
    unit_um: f64,
) -> Result<Vec<usize>, String> {
    if xs.len() != exts.len() {
        return Err(format!(
            "the netlist has {} transistors but the .ext has {}",
            xs.len(),
            exts.len()
        ));
    }
    let mut used = vec![false; exts.len()];
    let mut out = Vec::with_capacity(xs.len());
    for x in xs {
        let k = (0..exts.len())
            .find(|&k| !used[k] && same_device(x, exts[k], unit_um))
            .ok_or_else(|| {
                format!(
                    "instance {} ({} nodes {} w={} l={}) has no matching device in the .ext \
                     (model, nodes, w/l and source/drain area must agree)",
                    x.name,
                    x.model,
                    x.nodes.join(" "),
                    x.param("w").map(fmt_num).unwrap_or_default(),
                    x.param("l").map(fmt_num).unwrap_or_default()
                )
            })?;
        used[k] = true;
        out.push(k);
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn capacitor_order_is_canonical() {
        let a = ".subckt c A Y\nX0 Y A VGND VNB n w=1 l=1\nC0 Y VPB 0.01f\nC1 A Y 0.02f\nC2 VGND A 0.03f\n.ends\n";
        let b = ".subckt c A Y\nX0 Y A VGND VNB n w=1 l=1\nC0 VGND A 0.03f\nC1 Y VPB 0.01f\nC2 A Y 0.02f\n.ends\n";
        let want = ".subckt c A Y\nX0 Y A VGND VNB n w=1 l=1\nC0 A Y 0.02f\nC1 VGND A 0.03f\nC2 Y VPB 0.01f\n.ends\n";
        assert_eq!(canonical_caps(a), want);
        assert_eq!(canonical_caps(b), want);
        // A continued card is left alone.
        let c = "C0 Y VPB\n+ 0.01f\nC1 A Y 0.02f\n";
        assert_eq!(canonical_caps(c), c);
    }

    const INV: &str = "* NGSPICE file created from sky130_fd_sc_hd__inv_1.ext - technology: sky130A\n\n.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y\nX0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.169 ps=1.82 w=0.65 l=0.15\nX1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 pd=2.52 as=0.26 ps=2.52 w=1 l=0.15\nC0 Y VPB 0.01774f\n.ends\n";

    #[test]
    fn values_with_suffixes() {
        assert_eq!(parse_value("0.15"), Some(0.15));
        assert!((parse_value("150n").unwrap() - 150e-9).abs() < 1e-20);
        assert!((parse_value("1e+06u").unwrap() - 1.0).abs() < 1e-12);
        assert!((parse_value("2meg").unwrap() - 2e6).abs() < 1e-6);
        assert_eq!(parse_value("x"), None);
        assert_eq!(fmt_num(52.0 * 0.005), "0.26");
        assert_eq!(fmt_num(0.0), "0");
    }

    #[test]
    fn instances_are_read() {
        let v = parse_instances(INV);
        assert_eq!(v.len(), 2);
        assert_eq!(v[0].name, "X0");
        assert_eq!(v[0].nodes, ["Y", "A", "VGND", "VNB"]);
        assert_eq!(v[0].model, "sky130_fd_pr__nfet_01v8");
        assert_eq!(v[0].param("l"), Some(0.15));
        assert!(v[1].is_fet());
        assert_eq!(subckt_name(INV).as_deref(), Some("sky130_fd_sc_hd__inv_1"));
        assert_eq!(subckt_block(INV, "sky130_fd_sc_hd__inv_1"), Some((2, 6)));
        assert_eq!(subckt_block(INV, "other"), None);
    }

    #[test]
    fn continuation_lines_are_joined() {
        let t = ".subckt c a b\nX3 a b a b sky130_fd_pr__nfet_01v8 w=1\n+ l=0.15\n.ends\n";
        let v = parse_instances(t);
        assert_eq!(v[0].param("l"), Some(0.15));
        assert_eq!((v[0].first_line, v[0].last_line), (1, 2));
    }

    #[test]
    fn instances_pair_with_ext_devices_by_content_not_order() {
        // ext2spice wrote the finger with the 0.169 um^2 drain second.
        let ext = "device msubckt sky130_fd_pr__nfet_01v8 667 47 668 48 l=30 w=130 \"VNB\" \"A\" 60 0 \"Y\" 130 3510,184 \"n\" 130 6760,364\n\
                   device msubckt sky130_fd_pr__nfet_01v8 583 47 584 48 l=30 w=130 \"VNB\" \"A\" 60 0 \"n\" 130 3510,184 \"Y\" 130 3510,184\n";
        let ext = crate::extract::ext::parse_ext_devices(ext).unwrap();
        let net = ".subckt c A Y n VNB\n\
                   X0 n A Y VNB sky130_fd_pr__nfet_01v8 ad=0.08775 pd=0.92 as=0.08775 ps=0.92 w=0.65 l=0.15\n\
                   X1 n A Y VNB sky130_fd_pr__nfet_01v8 ad=0.169 pd=1.82 as=0.08775 ps=0.92 w=0.65 l=0.15\n.ends\n";
        let xs = parse_instances(net);
        let xr: Vec<&Instance> = xs.iter().collect();
        let er: Vec<&ExtDevice> = ext.iter().collect();
        assert_eq!(match_devices(&xr, &er, 0.005).unwrap(), [1, 0]);
        // A length the layout does not have is an error naming the instance.
        let bad = net.replace("w=0.65 l=0.15\nX1", "w=0.65 l=0.3\nX1");
        let xs = parse_instances(&bad);
        let xr: Vec<&Instance> = xs.iter().collect();
        let e = match_devices(&xr, &er, 0.005).unwrap_err();
        assert!(e.contains("X0"), "{e}");
        assert!(
            match_devices(&xr[..1], &er, 0.005)
                .unwrap_err()
                .contains("1 transistors")
        );
    }
}
