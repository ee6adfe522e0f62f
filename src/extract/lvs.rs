//! LVS of an extracted netlist against the kit's reference netlist, with
//! Netgen.
//!
//! Netgen exits 0 and prints "Circuits match uniquely." even when device
//! properties (L, W) differ, so the report reads the match verdict from the
//! `.out` file and the property errors from the JSON file Netgen writes
//! beside it (`-json`).
//!
//! `sa`/`sb`/`sd`: Netgen would compare them (and flag "Property sa in
//! circuit1 has no matching property in circuit2", since the reference has
//! none), but the kit's set-up deletes them for every MOS model, together
//! with `as ad ps pd mult nf nrd nrs`; riage's set-up template repeats the
//! deletion of exactly `sa sb sd` for FET classes. L and W stay compared with
//! the kit's 1% tolerance.

use std::path::Path;
use std::process::Command;
use std::time::Duration;

use serde_json::Value;

use super::tools::{Ended, render, run_logged, tail};
use super::{ExtractError, TAIL_LINES, io_err, prepare_run_dir, remove_stale, tcl_path};
use crate::kit::Kit;

/// Netgen set-up: the kit's, then riage's property handling and `ignore
/// class c`. Placeholder `{{KIT_SETUP}}`.
const LVS_SETUP_TCL: &str = include_str!("../../templates/extract/lvs_setup.tcl");

/// What Netgen found.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct LvsReport {
    /// Netgen's final verdict is a match (topology and pins).
    pub matched: bool,
    /// One line per property mismatch, naming the layout device
    /// (`X0 (sky130_fd_pr__nfet_01v8:0) vs reference sky130_fd_pr__nfet_01v8:0:
    /// l layout=0.3 reference=0.15`).
    pub property_errors: Vec<String>,
    /// Netgen's final result, e.g. "Circuits match uniquely. Property errors
    /// were found."
    pub summary: String,
}

impl LvsReport {
    /// Matched, and no property errors.
    pub fn is_clean(&self) -> bool {
        self.matched && self.property_errors.is_empty()
    }
}

/// Runs Netgen LVS of cell `full_cell` in `netlist` against the kit's
/// reference netlist, in `run_dir`:
/// `netgen -batch lvs "<netlist> <cell>" "<reference> <cell>" <setup>
/// <run_dir>/<cell>.lvs.out -json`, where `<setup>` is
/// `<run_dir>/<cell>.lvs_setup.tcl` rendered from
/// `templates/extract/lvs_setup.tcl`. Netgen's console goes to
/// `<cell>.netgen.log`, its JSON to `<cell>.lvs.json`.
pub fn lvs(
    kit: &Kit,
    full_cell: &str,
    netlist: &Path,
    run_dir: &Path,
) -> Result<LvsReport, ExtractError> {
    let cell = full_cell;
    if cell.is_empty() || cell.contains(char::is_whitespace) || cell.contains('/') {
        return Err(ExtractError::BadPath {
            cell: cell.to_string(),
            path: cell.to_string(),
            why: "not a cell name".to_string(),
        });
    }
    let run_dir = prepare_run_dir(cell, run_dir)?;
    if !netlist.is_file() {
        return Err(ExtractError::Io {
            cell: cell.to_string(),
            action: "read netlist",
            path: netlist.display().to_string(),
            source: std::io::Error::from(std::io::ErrorKind::NotFound),
        });
    }
    let netlist = std::path::absolute(netlist).map_err(io_err(cell, "resolve", netlist))?;
    let reference = kit.spice_netlist();
    // Netgen splits "<file> <cell>" at blanks, so paths must not hold any.
    for p in [&netlist, &reference] {
        if p.to_string_lossy().contains(char::is_whitespace) {
            return Err(ExtractError::BadPath {
                cell: cell.to_string(),
                path: p.display().to_string(),
                why: "Netgen cannot take a path with blanks".to_string(),
            });
        }
    }
    let setup = run_dir.join(format!("{cell}.lvs_setup.tcl"));
    let text = render(
        LVS_SETUP_TCL,
        &[("KIT_SETUP", tcl_path(cell, &kit.netgen_setup())?)],
    )
    .map_err(|msg| ExtractError::LvsOutput {
        cell: cell.to_string(),
        path: "templates/extract/lvs_setup.tcl".to_string(),
        msg,
    })?;
    std::fs::write(&setup, text).map_err(io_err(cell, "write", &setup))?;
    let out = run_dir.join(format!("{cell}.lvs.out"));
    let json = run_dir.join(format!("{cell}.lvs.json"));
    let log = run_dir.join(format!("{cell}.netgen.log"));
    for p in [&out, &json] {
        remove_stale(cell, p)?;
    }
    let mut cmd = Command::new("netgen");
    cmd.arg("-batch")
        .arg("lvs")
        .arg(format!("{} {cell}", netlist.display()))
        .arg(format!("{} {cell}", reference.display()))
        .arg(&setup)
        .arg(&out)
        .arg("-json")
        .current_dir(&run_dir);
    let failed = |what: String| ExtractError::ToolFailed {
        cell: cell.to_string(),
        tool: "netgen",
        what,
        log: log.display().to_string(),
        tail: tail(&log, TAIL_LINES),
    };
    match run_logged(cmd, &log, Duration::from_secs(super::tools::TOOL_TIMEOUT_S)) {
        Err(source) => {
            return Err(ExtractError::ToolStart {
                cell: cell.to_string(),
                tool: "netgen",
                source,
            });
        }
        Ok(Ended::TimedOut) => {
            return Err(failed(format!(
                "ran past {} s and was stopped",
                super::tools::TOOL_TIMEOUT_S
            )));
        }
        Ok(Ended::Exited(st)) if !st.success() => return Err(failed(format!("exited with {st}"))),
        Ok(Ended::Exited(_)) => {}
    }
    for p in [&out, &json] {
        if !p.is_file() {
            return Err(failed(format!("wrote no {}", p.display())));
        }
    }
    let out_text = std::fs::read_to_string(&out).map_err(io_err(cell, "read", &out))?;
    let json_text = std::fs::read_to_string(&json).map_err(io_err(cell, "read", &json))?;
    let lvs_err = |path: &Path, msg: String| ExtractError::LvsOutput {
        cell: cell.to_string(),
        path: path.display().to_string(),
        msg,
    };
    let (matched, summary) =
        verdict(&out_text).ok_or_else(|| lvs_err(&out, "no \"Final result\"".to_string()))?;
    let mut property_errors = property_errors(&json_text).map_err(|m| lvs_err(&json, m))?;
    if property_errors.is_empty() && out_text.contains("Property errors were found") {
        property_errors.push(format!(
            "Netgen reports property errors that its JSON does not list; see {}",
            out.display()
        ));
    }
    Ok(LvsReport {
        matched,
        property_errors,
        summary,
    })
}

/// The final verdict of a Netgen `.out` text: whether the circuits match,
/// and the verdict text (the lines from the last "Final result:" to the next
/// blank line, joined).
fn verdict(out_text: &str) -> Option<(bool, String)> {
    let lines: Vec<&str> = out_text.lines().collect();
    let start = lines.iter().rposition(|l| l.starts_with("Final result:"))?;
    let mut parts = Vec::new();
    let first = lines[start].trim_start_matches("Final result:").trim();
    if !first.is_empty() {
        parts.push(first.to_string());
    }
    for l in &lines[start + 1..] {
        let l = l.trim();
        if l.is_empty() {
            if parts.is_empty() {
                continue;
            }
            break;
        }
        if l != "." {
            parts.push(l.to_string());
        }
    }
    let summary = parts.join(" ");
    let matched = (summary.contains("Circuits match uniquely")
        || summary.contains("Circuits match correctly"))
        && !summary.contains("do not match");
    Some((matched, summary))
}

/// The layout device name for a Netgen instance name: Netgen calls instance
/// `X0` of subcircuit model `m` "`m:0`".
fn layout_name(netgen_name: &str) -> String {
    match netgen_name.rsplit_once(':') {
        Some((_, n)) => format!("X{n}"),
        None => netgen_name.to_string(),
    }
}

fn props(v: &Value) -> Vec<(String, String)> {
    v.as_array()
        .map(|a| {
            a.iter()
                .map(|p| {
                    let f = |k: usize| {
                        p.get(k)
                            .map(|x| {
                                x.as_str()
                                    .map(str::to_string)
                                    .unwrap_or_else(|| x.to_string())
                            })
                            .unwrap_or_default()
                    };
                    (f(0), f(1))
                })
                .collect()
        })
        .unwrap_or_default()
}

/// Property mismatches listed in Netgen's JSON, one line each.
fn property_errors(json_text: &str) -> Result<Vec<String>, String> {
    let v: Value = serde_json::from_str(json_text).map_err(|e| format!("not JSON: {e}"))?;
    let cells = v.as_array().ok_or("not a JSON array")?;
    let mut out = Vec::new();
    for c in cells {
        let Some(list) = c.get("properties").and_then(Value::as_array) else {
            continue;
        };
        for item in list {
            let (Some(a), Some(b)) = (item.get(0), item.get(1)) else {
                out.push(format!("property error: {item}"));
                continue;
            };
            let name1 = a.get(0).and_then(Value::as_str).unwrap_or("?");
            let name2 = b.get(0).and_then(Value::as_str).unwrap_or("?");
            let p1 = a.get(1).map(props).unwrap_or_default();
            let p2 = b.get(1).map(props).unwrap_or_default();
            let n = p1.len().max(p2.len());
            let mut diffs = Vec::with_capacity(n);
            for k in 0..n {
                let none = ("(none)".to_string(), "(none)".to_string());
                let (k1, v1) = p1.get(k).unwrap_or(&none);
                let (k2, v2) = p2.get(k).unwrap_or(&none);
                if k1 == k2 {
                    diffs.push(format!("{k1} layout={v1} reference={v2}"));
                } else {
                    diffs.push(format!("layout {k1}={v1} vs reference {k2}={v2}"));
                }
            }
            out.push(format!(
                "{} ({name1}) vs reference {name2}: {}",
                layout_name(name1),
                diffs.join(", ")
            ));
        }
    }
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn verdict_and_properties_are_read() {
        let out = "Netlists match uniquely with property errors.\nsky130_fd_pr__nfet_01v8:0 vs. sky130_fd_pr__nfet_01v8:0:\n l circuit1: 0.3   circuit2: 0.15\n\nFinal result: Circuits match uniquely.\nProperty errors were found.\n\nThe following cells had property errors:\n c\n";
        let (m, s) = verdict(out).unwrap();
        assert!(m);
        assert_eq!(s, "Circuits match uniquely. Property errors were found.");
        let (m, _) = verdict("Final result: Netlists do not match.\n").unwrap();
        assert!(!m);
        assert!(verdict("nothing").is_none());
        let json = r#"[{"name":["c","c"],"properties":[[["sky130_fd_pr__nfet_01v8:0",[["l","0.3"]]],["sky130_fd_pr__nfet_01v8:0",[["l","0.15"]]]]]}]"#;
        let p = property_errors(json).unwrap();
        assert_eq!(
            p,
            [
                "X0 (sky130_fd_pr__nfet_01v8:0) vs reference sky130_fd_pr__nfet_01v8:0: l layout=0.3 reference=0.15"
            ]
        );
        assert!(
            property_errors("[{\"name\":[\"c\",\"c\"]}]")
                .unwrap()
                .is_empty()
        );
    }
}
