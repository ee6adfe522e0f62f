//! SPICE deck templates (`templates/deck/*.sp`) with named `{{PLACEHOLDER}}`s,
//! rendered deterministically: includes sorted, every number through [`num`].

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};

/// Errors from deck rendering.
#[derive(Debug, thiserror::Error, PartialEq)]
pub enum DeckError {
    #[error("template `{template}`: placeholder {{{{{name}}}}} has no value")]
    Missing { template: String, name: String },
    #[error("template `{template}`: value `{name}` given but not used")]
    Unused { template: String, name: String },
    #[error("cell `{cell}`: port `{port}` of the extracted subckt has no node")]
    Port { cell: String, port: String },
}

/// The one number formatter for decks: Rust's shortest round-trip form in
/// exponent notation (`1.8e0`, `5e-15`), which ngspice reads exactly.
pub fn num(x: f64) -> String {
    format!("{x:e}")
}

/// Renders `template` (named `name` in errors) with `vars`. Every placeholder
/// must have a value and every value must be used.
pub fn render(
    name: &str,
    template: &str,
    vars: &BTreeMap<&str, String>,
) -> Result<String, DeckError> {
    let mut out = String::with_capacity(template.len() + 256);
    let mut used = std::collections::BTreeSet::new();
    let mut rest = template;
    while let Some(start) = rest.find("{{") {
        out.push_str(&rest[..start]);
        let after = &rest[start + 2..];
        let end = after.find("}}").ok_or_else(|| DeckError::Missing {
            template: name.to_string(),
            name: after.chars().take(20).collect(),
        })?;
        let key = &after[..end];
        let val = vars.get(key).ok_or_else(|| DeckError::Missing {
            template: name.to_string(),
            name: key.to_string(),
        })?;
        used.insert(key.to_string());
        out.push_str(val);
        rest = &after[end + 2..];
    }
    out.push_str(rest);
    if let Some(k) = vars.keys().find(|k| !used.contains(**k)) {
        return Err(DeckError::Unused {
            template: name.to_string(),
            name: k.to_string(),
        });
    }
    Ok(out)
}

/// `.include` lines for `files`, sorted by path.
pub fn includes(files: &[PathBuf]) -> String {
    let mut f: Vec<&PathBuf> = files.iter().collect();
    f.sort();
    f.iter()
        .map(|p| format!(".include {}", p.display()))
        .collect::<Vec<_>>()
        .join("\n")
}

/// Simulator options used by every characterisation deck (the session's
/// and the direct checks'). `klu`: ngspice's KLU sparse solver; on the RC
/// netlists (issue 15) a session row of buf_8 or fa_2 takes about 30 % less
/// time with it than with the default solver, to the same delays within
/// 1e-12 relative.
pub const OPTIONS: &str = "reltol=1e-4 abstol=1e-13 vntol=1e-7 chgtol=1e-17 method=gear klu";

/// What a cell deck needs.
#[derive(Debug, Clone)]
pub struct CellDeck<'a> {
    /// Full cell (subckt) name.
    pub cell: &'a str,
    /// Liberty corner name, e.g. `tt_025C_1v80`.
    pub corner: &'a str,
    /// Process corner of the model files, e.g. `tt`.
    pub process: &'a str,
    /// Model files and the cell netlist to include.
    pub includes: Vec<PathBuf>,
    /// Temperature (deg C).
    pub temp_c: f64,
    /// Supply (V).
    pub vdd: f64,
    /// Subckt ports in order, as in the extracted `.subckt` line.
    pub ports: Vec<String>,
    /// Logic inputs (each gets a pulse source `Vin_<pin>`).
    pub inputs: Vec<String>,
    /// Outputs (each gets a load capacitor `Cload_<pin>`).
    pub outputs: Vec<String>,
    /// Three-state outputs among `outputs`: each also gets a resistor
    /// `rhold_<pin>` to a pulse source `vhold_<pin>` ([`hold_names`]), open
    /// (1e12 ohm) until the driver sets it: a weak pull to one rail for an
    /// enable arc, a hold at a fixed level for a disable arc, a ramp for the
    /// pin's own capacitance.
    pub three_state: Vec<String>,
}

/// Resistance (ohm) of an open hold resistor: 1.8 V across it is 1.8 pA.
pub const HOLD_OPEN_OHM: f64 = 1e12;

/// Names of the hold fixture of three-state output `pin`: (resistor,
/// source, the node between them).
pub fn hold_names(pin: &str) -> (String, String, String) {
    let p = pin.to_ascii_lowercase();
    (
        format!("rhold_{p}"),
        format!("vhold_{p}"),
        format!("hold_{p}"),
    )
}

/// Name of the source driving input `pin`.
pub fn source_name(pin: &str) -> String {
    format!("vin_{}", pin.to_ascii_lowercase())
}

/// Name of the load capacitor on output `pin`.
pub fn load_name(pin: &str) -> String {
    format!("cload_{}", pin.to_ascii_lowercase())
}

/// Node a subckt port connects to: bulk pins tie to their rails.
pub fn port_node(port: &str) -> &str {
    match port {
        "VPB" => "VPWR",
        "VNB" => "VGND",
        p => p,
    }
}

/// The template of the cell deck.
pub const CELL_TEMPLATE: &str = include_str!("../../templates/deck/cell.sp");

/// Renders the characterisation deck of one cell. Inputs start low, loads at
/// 1 fF; the driver changes both with `alter`.
pub fn cell_deck(d: &CellDeck) -> Result<String, DeckError> {
    let known = |p: &str| {
        matches!(p, "VPWR" | "VGND" | "VPB" | "VNB")
            || d.inputs.iter().any(|i| i == p)
            || d.outputs.iter().any(|o| o == p)
    };
    if let Some(p) = d.ports.iter().find(|p| !known(p)) {
        return Err(DeckError::Port {
            cell: d.cell.to_string(),
            port: p.clone(),
        });
    }
    let sources = d
        .inputs
        .iter()
        .map(|p| {
            format!(
                "{} {} 0 pulse(0 0 0 1e-12 1e-12 1e-9 2e-9)",
                source_name(p),
                p
            )
        })
        .collect::<Vec<_>>()
        .join("\n");
    let loads = d
        .outputs
        .iter()
        .map(|p| format!("{} {} 0 {}", load_name(p), p, num(1e-15)))
        .chain(d.three_state.iter().map(|p| {
            let (r, v, n) = hold_names(p);
            format!(
                "{r} {p} {n} {}\n{v} {n} 0 pulse(0 0 0 1e-12 1e-12 1e-9 2e-9)",
                num(HOLD_OPEN_OHM)
            )
        }))
        .collect::<Vec<_>>()
        .join("\n");
    let ports = d
        .ports
        .iter()
        .map(|p| port_node(p))
        .collect::<Vec<_>>()
        .join(" ");
    let vars: BTreeMap<&str, String> = [
        ("CELL", d.cell.to_string()),
        ("CORNER", d.corner.to_string()),
        ("PROCESS", d.process.to_string()),
        ("INCLUDES", includes(&d.includes)),
        ("TEMP", num(d.temp_c)),
        ("OPTIONS", OPTIONS.to_string()),
        ("VDD", num(d.vdd)),
        ("SOURCES", sources),
        ("LOADS", loads),
        ("PORTS", ports),
    ]
    .into_iter()
    .collect();
    render("templates/deck/cell.sp", CELL_TEMPLATE, &vars)
}

/// Reads the port list of `.subckt <cell> ...` from a netlist text
/// (continuation lines `+` joined).
pub fn subckt_ports(netlist: &str, cell: &str) -> Option<Vec<String>> {
    let mut joined: Vec<String> = Vec::new();
    for line in netlist.lines() {
        if let (Some(rest), Some(last)) = (line.strip_prefix('+'), joined.last_mut()) {
            last.push(' ');
            last.push_str(rest);
            continue;
        }
        joined.push(line.to_string());
    }
    joined.iter().find_map(|l| {
        let mut w = l.split_whitespace();
        if w.next()?.eq_ignore_ascii_case(".subckt") && w.next()? == cell {
            Some(
                w.take_while(|t| !t.contains('='))
                    .map(str::to_string)
                    .collect(),
            )
        } else {
            None
        }
    })
}

/// Path relative to `base` where possible (for goldens and headers).
pub fn rel(p: &Path, base: &Path) -> String {
    p.strip_prefix(base).unwrap_or(p).display().to_string()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn number_format_is_exact_and_compact() {
        assert_eq!(num(1.8), "1.8e0");
        assert_eq!(num(5e-15), "5e-15");
        assert_eq!(num(0.0), "0e0");
        assert_eq!(num(-0.014), "-1.4e-2");
        assert_eq!(num(1.0 / 3.0).parse::<f64>().unwrap(), 1.0 / 3.0);
    }

    #[test]
    fn render_checks_missing_and_unused() {
        let v: BTreeMap<&str, String> = [("A", "1".to_string())].into_iter().collect();
        assert_eq!(render("t", "x {{A}} y", &v).unwrap(), "x 1 y");
        assert!(matches!(
            render("t", "x {{B}}", &v),
            Err(DeckError::Missing { .. })
        ));
        assert!(matches!(
            render("t", "x", &v),
            Err(DeckError::Unused { .. })
        ));
    }

    #[test]
    fn ports_from_subckt_line() {
        let n =
            ".subckt sky130_fd_sc_hd__inv_1 A VGND VNB\n+ VPB VPWR Y\nX0 Y A VGND VNB n w=1\n.ends";
        assert_eq!(
            subckt_ports(n, "sky130_fd_sc_hd__inv_1").unwrap(),
            vec!["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
        );
    }

    /// Golden test: the rendered inv_1 deck equals tests/cases/deck/inv_1.sp.
    #[test]
    fn inv_1_deck_golden() {
        let d = CellDeck {
            cell: "sky130_fd_sc_hd__inv_1",
            corner: "tt_025C_1v80",
            process: "tt",
            includes: vec![
                PathBuf::from("models/parameters_fet_tt.spice"),
                PathBuf::from("models/models_fet.spice"),
                PathBuf::from("run/sky130_fd_sc_hd__inv_1.spice"),
            ],
            temp_c: 25.0,
            vdd: 1.8,
            ports: ["A", "VGND", "VNB", "VPB", "VPWR", "Y"]
                .iter()
                .map(|s| s.to_string())
                .collect(),
            inputs: vec!["A".into()],
            outputs: vec!["Y".into()],
            three_state: vec![],
        };
        let text = cell_deck(&d).unwrap();
        let golden = include_str!("../../tests/cases/deck/inv_1.sp");
        assert_eq!(text, golden);
        let mut bad = d.clone();
        bad.ports.push("Z".into());
        assert!(matches!(cell_deck(&bad), Err(DeckError::Port { .. })));
    }

    /// Golden test: the rendered ebufn_4 deck, with the hold fixture of its
    /// three-state output, equals tests/cases/deck/ebufn_4.sp.
    #[test]
    fn ebufn_4_deck_golden() {
        let d = CellDeck {
            cell: "sky130_fd_sc_hd__ebufn_4",
            corner: "tt_025C_1v80",
            process: "tt",
            includes: vec![
                PathBuf::from("models/parameters_fet_tt.spice"),
                PathBuf::from("models/models_fet.spice"),
                PathBuf::from("run/sky130_fd_sc_hd__ebufn_4.spice"),
            ],
            temp_c: 25.0,
            vdd: 1.8,
            ports: ["A", "TE_B", "VGND", "VNB", "VPB", "VPWR", "Z"]
                .iter()
                .map(|s| s.to_string())
                .collect(),
            inputs: vec!["A".into(), "TE_B".into()],
            outputs: vec!["Z".into()],
            three_state: vec!["Z".into()],
        };
        let text = cell_deck(&d).unwrap();
        let golden = include_str!("../../tests/cases/deck/ebufn_4.sp");
        assert_eq!(text, golden);
    }
}
