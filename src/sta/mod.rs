//! Checking Liberty files with the tools that read them: OpenSTA (`sta`,
//! 3.1.0, on PATH) and Yosys (`yosys`, on PATH).
//!
//! Scripts are rendered from templates in `templates/sta/` and
//! `templates/yosys/` with named `{{PLACEHOLDER}}`s ([`render`]); rendering is
//! deterministic and refuses unknown or unused placeholders. Every helper
//! treats a line with "warning" or "error" (any case) in the tool's output as
//! a failure ([`StaError::Diagnostics`]).
//!
//! Units: slews and delays in ns, loads in pF (the OpenSTA scripts set
//! `set_cmd_units -time ns -capacitance pF`, so this holds whatever the
//! library's own units are).

use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};

use crate::liberty::{self, LibertyError};

const READ_CHECK_TCL: &str = include_str!("../../templates/sta/read_check.tcl");
const PATH_TCL: &str = include_str!("../../templates/sta/path.tcl");
const ENDPOINTS_TCL: &str = include_str!("../../templates/sta/endpoints.tcl");
const MAP_YS: &str = include_str!("../../templates/yosys/map.ys");
const COMB_ABC: &str = include_str!("../../templates/yosys/comb.abc");
/// A small combinational design (top `small`): 4-bit equality and
/// greater-than, a majority, a parity; no constants, no flip-flops.
pub const SMALL_V: &str = include_str!("../../templates/yosys/small.v");
/// A small combinational design (top [`ARITH_TOP`]): a 4-bit 2:1 mux bank
/// and a 4-bit ripple-carry adder of explicit full adders; 10 inputs, no
/// constants, no flip-flops.
pub const ARITH_V: &str = include_str!("../../templates/yosys/arith.v");
const FA_MAP_V: &str = include_str!("../../templates/yosys/fa_map.v");
/// A small combinational design with a three-state bus (top
/// [`TRIBUS_TOP`]): a 4-bit bus driven by two three-state drivers with
/// complementary enables from one select, ANDed with a third input, and a
/// parity beside it; 13 inputs, no flip-flops.
pub const TRIBUS_V: &str = include_str!("../../templates/yosys/tribus.v");
const TBUF_MAP_V: &str = include_str!("../../templates/yosys/tbuf_map.v");
const EQUIV_YS: &str = include_str!("../../templates/yosys/equiv.ys");

/// Errors of the STA and synthesis checks.
#[derive(Debug, thiserror::Error)]
pub enum StaError {
    #[error("cannot run `{tool}` (is it on PATH?): {source}")]
    Spawn {
        tool: String,
        #[source]
        source: std::io::Error,
    },
    #[error("{path}: {source}")]
    Io {
        path: String,
        #[source]
        source: std::io::Error,
    },
    #[error("template `{template}`: {msg}")]
    Template { template: String, msg: String },
    #[error("`{tool}` failed ({status}) on {script}:\n{output}")]
    Failed {
        tool: String,
        script: String,
        status: String,
        output: String,
    },
    #[error("`{tool}` reported warnings or errors on {script}:\n{}", lines.join("\n"))]
    Diagnostics {
        tool: String,
        script: String,
        lines: Vec<String>,
    },
    #[error("`{tool}` on {script}: no {what} in its output:\n{output}")]
    Output {
        tool: String,
        script: String,
        what: String,
        output: String,
    },
    #[error("{lib}: cell `{cell}` pin `{pin}`: {msg}")]
    Pin {
        lib: String,
        cell: String,
        pin: String,
        msg: String,
    },
    #[error("yosys mapped {design} onto cells that are not in {lib}: {}", cells.join(", "))]
    Unmapped {
        design: String,
        lib: String,
        cells: Vec<String>,
    },
    #[error(
        "the netlist {netlist} mapped onto {lib} is not equal to {design} (Yosys SAT proof):\n{log}"
    )]
    NotEquivalent {
        design: String,
        netlist: String,
        lib: String,
        log: String,
    },
    #[error("bad argument: {0}")]
    Argument(String),
    #[error(transparent)]
    Liberty(#[from] LibertyError),
}

/// What a tool printed and how it ended.
#[derive(Debug, Clone, PartialEq)]
pub struct StaOutput {
    pub stdout: String,
    pub stderr: String,
    /// Exit code; `None` if killed by a signal.
    pub status: Option<i32>,
}

impl StaOutput {
    /// Lines of stdout then stderr holding "warning" or "error" (any case).
    pub fn warnings_or_errors(&self) -> Vec<String> {
        diagnostics(&self.stdout)
            .into_iter()
            .chain(diagnostics(&self.stderr))
            .collect()
    }

    /// Exit code 0.
    pub fn success(&self) -> bool {
        self.status == Some(0)
    }

    fn all(&self) -> String {
        format!("{}{}", self.stdout, self.stderr)
    }
}

fn diagnostics(text: &str) -> Vec<String> {
    text.lines()
        .filter(|l| {
            let l = l.to_ascii_lowercase();
            l.contains("warning") || l.contains("error")
        })
        .map(str::to_string)
        .collect()
}

/// Runs `sta -no_init -no_splash -exit <tcl_script>` in `workdir`. A failing
/// script is not an error here: see [`StaOutput::success`] and
/// [`StaOutput::warnings_or_errors`].
pub fn run_sta(tcl_script: &Path, workdir: &Path) -> Result<StaOutput, StaError> {
    let script = abs(tcl_script)?;
    let out = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(&script)
        .current_dir(workdir)
        .stdin(Stdio::null())
        .output()
        .map_err(|source| StaError::Spawn {
            tool: "sta".to_string(),
            source,
        })?;
    Ok(StaOutput {
        stdout: String::from_utf8_lossy(&out.stdout).into_owned(),
        stderr: String::from_utf8_lossy(&out.stderr).into_owned(),
        status: out.status.code(),
    })
}

/// Replaces every `{{NAME}}` (NAME of `A-Z`, `0-9`, `_`) in `template` with
/// its value from `vars`. A placeholder without a value, or a value without a
/// placeholder, is an error naming `template_name`.
pub fn render(
    template: &str,
    template_name: &str,
    vars: &[(&str, &str)],
) -> Result<String, StaError> {
    let terr = |msg: String| StaError::Template {
        template: template_name.to_string(),
        msg,
    };
    let mut out = String::with_capacity(template.len());
    let mut used = vec![false; vars.len()];
    let mut rest = template;
    while let Some(p) = rest.find("{{") {
        let after = &rest[p + 2..];
        let name_len = after
            .find(|c: char| !(c.is_ascii_uppercase() || c.is_ascii_digit() || c == '_'))
            .unwrap_or(after.len());
        if name_len == 0 || !after[name_len..].starts_with("}}") {
            // Not a placeholder (e.g. Tcl braces): keep the first brace.
            out.push_str(&rest[..p + 1]);
            rest = &rest[p + 1..];
            continue;
        }
        let name = &after[..name_len];
        let k = vars
            .iter()
            .position(|(n, _)| *n == name)
            .ok_or_else(|| terr(format!("no value for placeholder {{{{{name}}}}}")))?;
        used[k] = true;
        out.push_str(&rest[..p]);
        out.push_str(vars[k].1);
        rest = &after[name_len + 2..];
    }
    out.push_str(rest);
    if let Some(k) = used.iter().position(|u| !u) {
        return Err(terr(format!("value for {} has no placeholder", vars[k].0)));
    }
    Ok(out)
}

/// A Tcl word that stands for `s` literally: `{s}`. Refuses braces,
/// backslashes and newlines.
fn tcl_word(s: &str) -> Result<String, StaError> {
    if s.is_empty() || s.contains(['{', '}', '\\', '\n']) {
        return Err(StaError::Argument(format!(
            "`{s}` cannot be passed to Tcl as a braced word"
        )));
    }
    Ok(format!("{{{s}}}"))
}

/// A Yosys script argument for a path: `"path"`. Refuses quotes and newlines.
fn ys_path(p: &Path) -> Result<String, StaError> {
    let s = p.display().to_string();
    if s.contains(['"', '\n']) {
        return Err(StaError::Argument(format!(
            "path `{s}` cannot be quoted for Yosys"
        )));
    }
    Ok(format!("\"{s}\""))
}

/// Writes `text` to a temporary file next to `path` and renames it into
/// place, so that a concurrent reader never sees a half-written file.
fn write_file(path: &Path, text: &str) -> Result<(), StaError> {
    let io = |source| StaError::Io {
        path: path.display().to_string(),
        source,
    };
    let mut tmp = path.as_os_str().to_owned();
    static SEQ: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
    let seq = SEQ.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
    tmp.push(format!(".{}.{seq}.tmp", std::process::id()));
    let tmp = PathBuf::from(tmp);
    std::fs::write(&tmp, text).map_err(io)?;
    std::fs::rename(&tmp, path).map_err(io)
}

fn abs(p: &Path) -> Result<PathBuf, StaError> {
    std::path::absolute(p).map_err(|source| StaError::Io {
        path: p.display().to_string(),
        source,
    })
}

/// A name safe for a file name: letters, digits, `_`, `-`, `.`; others `_`.
fn file_stem(parts: &[&str]) -> String {
    parts
        .iter()
        .map(|p| {
            p.chars()
                .map(|c| {
                    if c.is_ascii_alphanumeric() || "_-.".contains(c) {
                        c
                    } else {
                        '_'
                    }
                })
                .collect::<String>()
        })
        .collect::<Vec<_>>()
        .join("_")
}

/// Runs an OpenSTA script and refuses failure or any warning/error line.
fn sta_checked(script: &Path, workdir: &Path) -> Result<StaOutput, StaError> {
    let out = run_sta(script, workdir)?;
    let s = script.display().to_string();
    if !out.success() {
        return Err(StaError::Failed {
            tool: "sta".to_string(),
            script: s,
            status: format!("{:?}", out.status),
            output: out.all(),
        });
    }
    let lines = out.warnings_or_errors();
    if !lines.is_empty() {
        return Err(StaError::Diagnostics {
            tool: "sta".to_string(),
            script: s,
            lines,
        });
    }
    Ok(out)
}

/// What OpenSTA read from a Liberty file.
#[derive(Debug, Clone, PartialEq)]
pub struct ReadCheck {
    /// Cell names OpenSTA lists (`get_lib_cells */*`), in its order.
    pub cells: Vec<String>,
    pub output: StaOutput,
}

/// Reads `lib` in OpenSTA (`templates/sta/read_check.tcl`, script written to
/// `workdir/read_check_<lib stem>.tcl`) and lists its cells. Any warning or error is an
/// error.
pub fn read_check(lib: &Path, workdir: &Path) -> Result<ReadCheck, StaError> {
    let lib = abs(lib)?;
    let tcl = render(
        READ_CHECK_TCL,
        "templates/sta/read_check.tcl",
        &[("LIB", &tcl_word(&lib.display().to_string())?)],
    )?;
    let lib_stem = lib
        .file_stem()
        .map(|s| s.to_string_lossy().into_owned())
        .unwrap_or_default();
    let script = workdir.join(format!("{}.tcl", file_stem(&["read_check", &lib_stem])));
    write_file(&script, &tcl)?;
    let output = sta_checked(&script, workdir)?;
    let count: Option<usize> = output
        .stdout
        .lines()
        .find_map(|l| l.strip_prefix("RIAGE_LIB_CELLS "))
        .and_then(|n| n.trim().parse().ok());
    let cells: Vec<String> = output
        .stdout
        .lines()
        .filter_map(|l| l.strip_prefix("RIAGE_LIB_CELL "))
        .map(|s| s.trim().to_string())
        .collect();
    if count != Some(cells.len()) {
        return Err(StaError::Output {
            tool: "sta".to_string(),
            script: script.display().to_string(),
            what: "RIAGE_LIB_CELLS count matching the RIAGE_LIB_CELL lines".to_string(),
            output: output.all(),
        });
    }
    Ok(ReadCheck { cells, output })
}

/// The input edge, input slew and output load of a timing query.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Stimulus {
    /// Rising (true) or falling input edge.
    pub input_rise: bool,
    /// Input transition, ns (library slew thresholds), on every input.
    pub slew_ns: f64,
    /// Load on every output port, pF.
    pub load_pf: f64,
}

/// Arrival time (ns) at `out_port` of the worst path from an edge at
/// `in_port` (input arrival 0, no clock), and whether the output edge is
/// rising. Times `netlist` (top `top`) with `lib` in OpenSTA
/// (`templates/sta/path.tcl`); the script goes to `workdir`. Any warning or
/// error is an error. See [`arrivals`] for both output edges.
pub fn arrival(
    lib: &Path,
    netlist: &Path,
    top: &str,
    in_port: &str,
    out_port: &str,
    stim: Stimulus,
    workdir: &Path,
) -> Result<(f64, bool), StaError> {
    let all = arrivals(lib, netlist, top, in_port, out_port, stim, workdir)?;
    Ok(worst(&all))
}

/// The latest of `(arrival, output_rise)` pairs (ties: the first).
fn worst(all: &[(f64, bool)]) -> (f64, bool) {
    all.iter()
        .copied()
        .fold(None, |best: Option<(f64, bool)>, a| match best {
            Some(b) if b.0 >= a.0 => Some(b),
            _ => Some(a),
        })
        .expect("arrivals returns at least one path")
}

/// Like [`arrival`], but one `(arrival ns, output_rise)` per output edge
/// OpenSTA reaches (the latest path for each), rising edge first: two
/// entries through a non-unate path, one through a unate path. Never empty.
pub fn arrivals(
    lib: &Path,
    netlist: &Path,
    top: &str,
    in_port: &str,
    out_port: &str,
    stim: Stimulus,
    workdir: &Path,
) -> Result<Vec<(f64, bool)>, StaError> {
    arrivals_with(lib, netlist, top, in_port, out_port, stim, "", workdir)
}

/// [`arrivals`] with `constraints` (Tcl lines, e.g. `source derate.tcl` or
/// a `set_timing_derate`) applied after the loads; `label` (a word) names
/// the script so that several constraint sets can share `workdir`.
#[allow(clippy::too_many_arguments)]
pub fn arrivals_with(
    lib: &Path,
    netlist: &Path,
    top: &str,
    in_port: &str,
    out_port: &str,
    stim: Stimulus,
    constraints: &str,
    workdir: &Path,
) -> Result<Vec<(f64, bool)>, StaError> {
    let edge = if stim.input_rise { "rise" } else { "fall" };
    let w = TimingWords::new(lib, netlist, top, stim.slew_ns, stim.load_pf)?;
    let (slew, load) = (&w.slew, &w.load);
    let tcl = render(
        PATH_TCL,
        "templates/sta/path.tcl",
        &[
            ("LIB", &w.lib),
            ("NETLIST", &w.netlist),
            ("TOP", &w.top),
            ("IN", &tcl_word(in_port)?),
            ("OUT", &tcl_word(out_port)?),
            ("EDGE", edge),
            ("SLEW_NS", slew),
            ("LOAD_PF", load),
            ("CONSTRAINTS", constraints),
        ],
    )?;
    let script = workdir.join(format!(
        "{}.tcl",
        file_stem(&[
            "path",
            top,
            in_port,
            out_port,
            edge,
            slew,
            load,
            &constraints_tag(constraints),
        ])
    ));
    write_file(&script, &tcl)?;
    let out = sta_checked(&script, workdir)?;
    // Latest arrival for [fall, rise].
    let mut best: [Option<f64>; 2] = [None, None];
    for l in out.stdout.lines() {
        let Some(rest) = l.strip_prefix("RIAGE_ARRIVAL ") else {
            continue;
        };
        let mut it = rest.split_whitespace();
        let rise = match it.next() {
            Some("^") | Some("rise") => true,
            Some("v") | Some("fall") => false,
            _ => continue,
        };
        let Some(t) = it.next().and_then(|t| t.parse::<f64>().ok()) else {
            continue;
        };
        let ns = t / 1e-9;
        let slot = &mut best[usize::from(rise)];
        if slot.is_none_or(|b| ns > b) {
            *slot = Some(ns);
        }
    }
    let all: Vec<(f64, bool)> = [(best[1], true), (best[0], false)]
        .into_iter()
        .filter_map(|(t, rise)| t.map(|t| (t, rise)))
        .collect();
    if all.is_empty() {
        return Err(StaError::Output {
            tool: "sta".to_string(),
            script: script.display().to_string(),
            what: format!("path from {edge} at `{in_port}` to `{out_port}` (RIAGE_ARRIVAL)"),
            output: out.all(),
        });
    }
    Ok(all)
}

/// The Tcl words of a timing script: library, netlist and top as Tcl
/// words, input slew (ns) and output load (pF) as written numbers.
struct TimingWords {
    lib: String,
    netlist: String,
    top: String,
    slew: String,
    load: String,
}

impl TimingWords {
    /// Checks that the slew and load are finite and non-negative.
    fn new(
        lib: &Path,
        netlist: &Path,
        top: &str,
        slew_ns: f64,
        load_pf: f64,
    ) -> Result<TimingWords, StaError> {
        if !(slew_ns.is_finite() && slew_ns >= 0.0 && load_pf.is_finite() && load_pf >= 0.0) {
            return Err(StaError::Argument(format!(
                "slew {slew_ns} ns and load {load_pf} pF must be finite and non-negative"
            )));
        }
        Ok(TimingWords {
            lib: tcl_word(&abs(lib)?.display().to_string())?,
            netlist: tcl_word(&abs(netlist)?.display().to_string())?,
            top: tcl_word(top)?,
            slew: liberty::fmt_num(slew_ns),
            load: liberty::fmt_num(load_pf),
        })
    }
}

/// A short tag of a constraint text for script names: empty for none, else
/// the first 12 hex digits of its SHA-256.
fn constraints_tag(constraints: &str) -> String {
    if constraints.is_empty() {
        String::new()
    } else {
        crate::flow::sha256_hex(constraints.as_bytes())[..12].to_string()
    }
}

/// For every output port of `netlist` (top `top`) timed with `lib` in
/// OpenSTA (`templates/sta/endpoints.tcl`): the latest arrival (ns) of its
/// worst path from any input and whether that output edge rises, with
/// `constraints` (Tcl lines) applied after the loads. Every input has
/// transition `slew_ns`, every output load `load_pf`; the script goes to
/// `workdir`. Any warning or error, or an output without a path, is an
/// error.
pub fn endpoint_arrivals(
    lib: &Path,
    netlist: &Path,
    top: &str,
    slew_ns: f64,
    load_pf: f64,
    constraints: &str,
    workdir: &Path,
) -> Result<BTreeMap<String, (f64, bool)>, StaError> {
    let w = TimingWords::new(lib, netlist, top, slew_ns, load_pf)?;
    let (slew, load) = (&w.slew, &w.load);
    let tcl = render(
        ENDPOINTS_TCL,
        "templates/sta/endpoints.tcl",
        &[
            ("LIB", &w.lib),
            ("NETLIST", &w.netlist),
            ("TOP", &w.top),
            ("SLEW_NS", slew),
            ("LOAD_PF", load),
            ("CONSTRAINTS", constraints),
        ],
    )?;
    let lib_stem = lib
        .file_stem()
        .map(|s| s.to_string_lossy().into_owned())
        .unwrap_or_default();
    let script = workdir.join(format!(
        "{}.tcl",
        file_stem(&[
            "endpoints",
            top,
            &lib_stem,
            slew,
            load,
            &constraints_tag(constraints),
        ])
    ));
    write_file(&script, &tcl)?;
    let out = sta_checked(&script, workdir)?;
    let mut m = BTreeMap::new();
    for l in out.stdout.lines() {
        let Some(rest) = l.strip_prefix("RIAGE_ENDPOINT ") else {
            continue;
        };
        let w: Vec<&str> = rest.split_whitespace().collect();
        if let [name, edge, t] = w[..] {
            if let Ok(t) = t.parse::<f64>() {
                m.insert(name.to_string(), (t / 1e-9, matches!(edge, "^" | "rise")));
            }
        }
    }
    if m.is_empty() {
        return Err(StaError::Output {
            tool: "sta".to_string(),
            script: script.display().to_string(),
            what: "RIAGE_ENDPOINT lines".to_string(),
            output: out.all(),
        });
    }
    Ok(m)
}

/// Delay (ns) of one cell arc in OpenSTA and whether OpenSTA makes the output
/// edge rising: writes a one-instance netlist of `cell` (every pin on a port
/// of the same name, top `riage_arc`) to `workdir` and times `from_pin` to
/// `to_pin` with [`arrival`]. Catches a wrong `timing_sense` by its value.
/// See [`arc_delays`] for both output edges of a non-unate arc.
pub fn arc_delay(
    lib: &Path,
    cell: &str,
    from_pin: &str,
    to_pin: &str,
    stim: Stimulus,
    workdir: &Path,
) -> Result<(f64, bool), StaError> {
    let all = arc_delays(lib, cell, from_pin, to_pin, stim, workdir)?;
    Ok(worst(&all))
}

/// Like [`arc_delay`], one `(delay ns, output_rise)` per output edge, rising
/// first (see [`arrivals`]).
pub fn arc_delays(
    lib: &Path,
    cell: &str,
    from_pin: &str,
    to_pin: &str,
    stim: Stimulus,
    workdir: &Path,
) -> Result<Vec<(f64, bool)>, StaError> {
    let g = liberty::read_cells(lib, &[cell])?;
    let libname = lib.display().to_string();
    let c = g
        .groups_of("cell")
        .next()
        .ok_or_else(|| StaError::Argument(format!("{libname}: no cell `{cell}`")))?;
    let mut pins: Vec<(String, String)> = Vec::new();
    for p in c.groups_of("pin") {
        let dir = p
            .attr("direction")
            .map(|v| v.as_text().into_owned())
            .unwrap_or_default();
        pins.push((p.name().to_string(), dir));
    }
    let pin_err = |pin: &str, msg: &str| StaError::Pin {
        lib: libname.clone(),
        cell: cell.to_string(),
        pin: pin.to_string(),
        msg: msg.to_string(),
    };
    let dir_of = |name: &str| {
        pins.iter()
            .find(|(n, _)| n == name)
            .map(|(_, d)| d.as_str())
    };
    match dir_of(from_pin) {
        Some("input") | Some("inout") => {}
        Some(_) => return Err(pin_err(from_pin, "is not an input")),
        None => return Err(pin_err(from_pin, "no such pin")),
    }
    match dir_of(to_pin) {
        Some("output") | Some("inout") => {}
        Some(_) => return Err(pin_err(to_pin, "is not an output")),
        None => return Err(pin_err(to_pin, "no such pin")),
    }
    let mut v = String::new();
    let names: Vec<String> = pins.iter().map(|(n, _)| verilog_id(n)).collect();
    let _ = writeln!(v, "// riage: one {cell} instance for arc timing.");
    let _ = writeln!(v, "module riage_arc ({});", names.join(", "));
    for ((_, dir), id) in pins.iter().zip(&names) {
        let kw = match dir.as_str() {
            "input" => "input",
            "output" => "output",
            "inout" => "inout",
            other => {
                return Err(pin_err(
                    id,
                    &format!("direction `{other}` cannot be a port"),
                ));
            }
        };
        let _ = writeln!(v, "  {kw} {id};");
    }
    let conns: Vec<String> = names.iter().map(|id| format!(".{id}({id})")).collect();
    let _ = writeln!(v, "  {} u1 ({});", verilog_id(cell), conns.join(", "));
    let _ = writeln!(v, "endmodule");
    let netlist = workdir.join(format!("{}.v", file_stem(&["arc", cell, from_pin, to_pin])));
    write_file(&netlist, &v)?;
    arrivals(lib, &netlist, "riage_arc", from_pin, to_pin, stim, workdir)
}

/// A Verilog identifier: plain if possible, else escaped (`\name `).
fn verilog_id(s: &str) -> String {
    let plain = s
        .chars()
        .next()
        .is_some_and(|c| c.is_ascii_alphabetic() || c == '_')
        && s.chars()
            .all(|c| c.is_ascii_alphanumeric() || c == '_' || c == '$');
    if plain {
        s.to_string()
    } else {
        format!("\\{s} ")
    }
}

/// What Yosys made of a design.
#[derive(Debug, Clone, PartialEq)]
pub struct YosysReport {
    /// Cell type to instance count (`stat`'s `num_cells_by_type`).
    pub cells_used: BTreeMap<String, usize>,
    /// Yosys's full log (of the mapping run).
    pub log: String,
    /// The mapped netlist (`write_verilog -noattr`).
    pub netlist: PathBuf,
    /// The library cell Yosys's `$fa` cells were mapped onto
    /// ([`MapOptions::full_adders`]); `None` when the option is off or the
    /// library has no full adder.
    pub full_adder_cell: Option<String>,
    /// The library cell Yosys's three-state buffers (`$_TBUF_`) were mapped
    /// onto ([`MapOptions::three_state`]); `None` when the option is off.
    pub three_state_cell: Option<String>,
    /// Whether the mapped netlist was proved equal to the RTL
    /// ([`MapOptions::prove_equivalence`]; a failed proof is an error).
    pub proved_equal: bool,
}

/// Options of [`yosys_map_with`]. The default (all off) is [`yosys_map`].
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq)]
pub struct MapOptions {
    /// Map full adders onto the library's full-adder cell before ABC.
    ///
    /// Rule: the full-adder cell is the cell named `fa_2` or `<prefix>__fa_2`
    /// (e.g. `sky130_fd_sc_hd__fa_2`); it must have inputs `A`, `B`, `CIN`
    /// and outputs `COUT` (carry) and `SUM`, else the call is an error. If
    /// the library has such a cell, `extract_fa -fa` turns full-adder logic
    /// into Yosys `$fa` cells and `techmap` (`templates/yosys/fa_map.v`)
    /// makes each bit one instance of the cell. If the library has no such
    /// cell, the option changes nothing (ABC maps the adder logic onto
    /// single-output gates) and [`YosysReport::full_adder_cell`] is `None`.
    /// Half adders are not extracted (they would need a constant carry-in).
    pub full_adders: bool,
    /// After mapping, prove the mapped netlist equal to the RTL for every
    /// input (`templates/yosys/equiv.ys`: a miter, the library's cells with
    /// their Liberty `function`s, `sat -prove`). A second Yosys run; a
    /// counterexample is [`StaError::NotEquivalent`].
    ///
    /// With [`MapOptions::three_state`] on, `tribuf -formal` first turns
    /// every three-state net of both flattened sides (RTL `$tribuf`s, and
    /// the `$tribuf` Yosys's `read_liberty` makes of the cell's
    /// `three_state`) into logic, and adds per net an assertion that no
    /// two of its drivers are enabled at once; `sat -prove-asserts` proves
    /// those assertions too. So the proof covers designs whose buses are
    /// never contended, on either side; a net with no driver enabled is
    /// undefined (`x`) in both and not compared further. SAT cannot treat
    /// `$tribuf` itself ("No SAT model available"), hence the conversion.
    pub prove_equivalence: bool,
    /// Map Yosys's three-state buffers onto the library's three-state
    /// buffer cell.
    ///
    /// `hierarchy`, `proc` and `tribuf` run before `synth`: `tribuf` turns
    /// the `$mux`es with a `1'bz` input that `proc` makes of `x ? a : 'z`
    /// into `$tribuf` cells (without it `synth`'s `opt_muxtree` stops on a
    /// net driven by two `$mux`es); `synth`'s `techmap` makes them
    /// `$_TBUF_` (`Y = E ? A : 'z`), which `synth -noabc` keeps. Before ABC,
    /// `techmap` (`templates/yosys/tbuf_map.v`) replaces every `$_TBUF_`
    /// with one instance of the cell, its enable pin driven by `E` or `~E`
    /// as the cell needs; `techmap` and `opt -fast` then make `~E` a gate
    /// (a double inversion folds away, equal inverters merge) and ABC maps
    /// what is left.
    ///
    /// Rule: the three-state buffer cell is the FIRST cell in the file
    /// whose pins are two inputs and one output, the output having a
    /// `three_state` that is one input alone, possibly negated (`"TE_B"`,
    /// `"(TE_B)"`, `"!EN"`; high impedance while it is true), and a
    /// `function` that is the other input alone, not negated (`"(A)"`):
    /// e.g. `sky130_fd_sc_hd__ebufn_4`. A library without one is an error
    /// naming the library ([`StaError::Argument`]).
    ///
    /// Yosys warns about every `1'bz` of the RTL ("limited support for
    /// tri-state logic") and, in `synth`'s `check`, about every net with
    /// several drivers. With this option on, those two warnings are not
    /// errors, the second one only where every driver it lists is a
    /// `$tribuf` or `$_TBUF_`; any other warning still is. Whether two
    /// drivers of a bus can be on at once is for the equivalence proof
    /// ([`MapOptions::prove_equivalence`]) to show.
    pub three_state: bool,
}

/// Synthesises `design_v` (top `top`) and maps it onto `lib` with Yosys
/// (`templates/yosys/map.ys`): `read_liberty -lib`, `synth -noabc`,
/// `abc -liberty` with `templates/yosys/comb.abc`, `stat -json -liberty`,
/// `write_verilog`. The ABC script is Yosys's default one for Liberty mapping
/// without its sequential steps (`scorr`, `dretime`), which on a
/// combinational design only print ABC's "network is combinational" warning.
/// Cells with more than one output (e.g. a full adder) are passed to ABC as
/// `-dont_use`: ABC maps onto single-output gates only and warns about them.
/// Files go to `workdir`. An error if Yosys fails, prints any warning or
/// error, or uses a cell that is not in `lib` (e.g. a leftover `$_AND_`).
/// See [`yosys_map_with`] for full adders and an equivalence proof.
pub fn yosys_map(
    lib: &Path,
    design_v: &Path,
    top: &str,
    workdir: &Path,
) -> Result<YosysReport, StaError> {
    yosys_map_with(lib, design_v, top, workdir, &MapOptions::default())
}

/// [`yosys_map`] with [`MapOptions`]: full adders mapped onto the library's
/// full-adder cell before ABC, three-state buffers onto its three-state
/// buffer cell, and a proof that the mapped netlist equals the RTL. File
/// names carry `_fa` when `full_adders` is on and `_tri` when `three_state`
/// is, so that several mappings of one design can share `workdir`.
pub fn yosys_map_with(
    lib: &Path,
    design_v: &Path,
    top: &str,
    workdir: &Path,
    opts: &MapOptions,
) -> Result<YosysReport, StaError> {
    let lib = abs(lib)?;
    let design = abs(design_v)?;
    let workdir = abs(workdir)?;
    let lib_stem = lib
        .file_stem()
        .map(|s| s.to_string_lossy().into_owned())
        .unwrap_or_default();
    let mut parts = vec!["map", &lib_stem, top];
    if opts.full_adders {
        parts.push("fa");
    }
    if opts.three_state {
        parts.push("tri");
    }
    let stem = file_stem(&parts);
    let abc = workdir.join(format!("{stem}.abc"));
    let stat = workdir.join(format!("{stem}.stat.json"));
    let out_v = workdir.join(format!("{stem}.mapped.v"));
    let log_path = workdir.join(format!("{stem}.log"));
    let script = workdir.join(format!("{stem}.ys"));
    if top.is_empty() || !top.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(StaError::Argument(format!(
            "top `{top}` is not a plain Verilog name"
        )));
    }
    let libg = liberty::parse::read_file(&lib)?;
    check_cell_classes(&libg, &lib)?;
    let mut dont_use = String::new();
    for cell in multi_output_cells(&libg) {
        let _ = write!(dont_use, "-dont_use {} ", ys_word(cell)?);
    }
    let full_adder_cell = if opts.full_adders {
        full_adder_cell(&libg, &lib)?
    } else {
        None
    };
    let mut full_adders = String::new();
    if let Some(fa) = &full_adder_cell {
        let fa_map = workdir.join(format!("{stem}.fa_map.v"));
        let v = render(
            FA_MAP_V,
            "templates/yosys/fa_map.v",
            &[("FA_CELL", &verilog_id(fa))],
        )?;
        write_file(&fa_map, &v)?;
        full_adders = format!(
            "extract_fa -fa\ntechmap -map {}\nopt_clean\n",
            ys_path(&fa_map)?
        );
    }
    let three_state_cell = if opts.three_state {
        Some(three_state_cell(&libg, &lib)?)
    } else {
        None
    };
    let (mut tribuf, mut three_state) = (String::new(), String::new());
    if let Some(t) = &three_state_cell {
        let tbuf_map = workdir.join(format!("{stem}.tbuf_map.v"));
        let enable = if t.enable_active_low { "~E" } else { "E" };
        let v = render(
            TBUF_MAP_V,
            "templates/yosys/tbuf_map.v",
            &[
                ("TBUF_CELL", &verilog_id(&t.name)),
                ("DATA_PIN", &verilog_id(&t.data)),
                ("ENABLE_PIN", &verilog_id(&t.enable)),
                ("OUT_PIN", &verilog_id(&t.output)),
                ("ENABLE", enable),
            ],
        )?;
        write_file(&tbuf_map, &v)?;
        tribuf = format!("hierarchy -check -top {top}\nproc\ntribuf\n");
        three_state = format!("techmap -map {}\ntechmap\nopt -fast\n", ys_path(&tbuf_map)?);
    }
    write_file(&abc, COMB_ABC)?;
    let ys = render(
        MAP_YS,
        "templates/yosys/map.ys",
        &[
            ("LIB", &ys_path(&lib)?),
            ("DESIGN", &ys_path(&design)?),
            ("TOP", top),
            ("TRIBUF", &tribuf),
            ("FULL_ADDERS", &full_adders),
            ("THREE_STATE", &three_state),
            ("DONT_USE", &dont_use),
            ("ABC_SCRIPT", &ys_path(&abc)?),
            ("STAT", &ys_path(&stat)?),
            ("OUT", &ys_path(&out_v)?),
        ],
    )?;
    write_file(&script, &ys)?;
    let _ = std::fs::remove_file(&stat);
    let log = run_yosys(&script, &log_path, &workdir, opts.three_state)?;
    let s = script.display().to_string();
    let stat_text = std::fs::read_to_string(&stat).map_err(|source| StaError::Io {
        path: stat.display().to_string(),
        source,
    })?;
    let cells_used = cells_by_type(&stat_text).ok_or_else(|| StaError::Output {
        tool: "yosys".to_string(),
        script: s.clone(),
        what: "design.num_cells_by_type in the stat JSON".to_string(),
        output: stat_text.clone(),
    })?;
    let known: Vec<&str> = libg.groups_of("cell").map(|c| c.name()).collect();
    let unknown: Vec<String> = cells_used
        .keys()
        .filter(|k| !known.contains(&k.as_str()))
        .cloned()
        .collect();
    if !unknown.is_empty() {
        return Err(StaError::Unmapped {
            design: design.display().to_string(),
            lib: lib.display().to_string(),
            cells: unknown,
        });
    }
    if opts.prove_equivalence {
        prove_equal(
            &lib,
            &design,
            top,
            &out_v,
            &stem,
            &workdir,
            opts.three_state,
        )?;
    }
    Ok(YosysReport {
        cells_used,
        log,
        netlist: out_v,
        full_adder_cell,
        three_state_cell: three_state_cell.map(|t| t.name),
        proved_equal: opts.prove_equivalence,
    })
}

/// Proves `netlist` (mapped onto `lib`, top `top`) equal to the RTL
/// `design` with `templates/yosys/equiv.ys`; files `equiv_<stem>.*` in
/// `workdir`. `three_state`: three-state nets become logic with
/// `tribuf -formal` (see [`MapOptions::prove_equivalence`]).
fn prove_equal(
    lib: &Path,
    design: &Path,
    top: &str,
    netlist: &Path,
    stem: &str,
    workdir: &Path,
    three_state: bool,
) -> Result<(), StaError> {
    let script = workdir.join(format!("equiv_{stem}.ys"));
    let log_path = workdir.join(format!("equiv_{stem}.log"));
    let ys = render(
        EQUIV_YS,
        "templates/yosys/equiv.ys",
        &[
            ("DESIGN", &ys_path(design)?),
            ("LIB", &ys_path(lib)?),
            ("NETLIST", &ys_path(netlist)?),
            ("TOP", top),
            (
                "TRIBUF",
                if three_state {
                    "tribuf -formal riage_gold riage_gate\n"
                } else {
                    ""
                },
            ),
        ],
    )?;
    write_file(&script, &ys)?;
    match run_yosys(&script, &log_path, workdir, three_state) {
        Err(StaError::Failed { output, .. }) if output.contains("proof did fail") => {
            Err(StaError::NotEquivalent {
                design: design.display().to_string(),
                netlist: netlist.display().to_string(),
                lib: lib.display().to_string(),
                log: output,
            })
        }
        Err(e) => Err(e),
        Ok(log) if log.contains("SAT proof finished - no model found: SUCCESS!") => Ok(()),
        Ok(log) => Err(StaError::Output {
            tool: "yosys".to_string(),
            script: script.display().to_string(),
            what: "\"SAT proof finished - no model found: SUCCESS!\"".to_string(),
            output: tail(&log, 30),
        }),
    }
}

/// Runs `yosys -q -l <log_path> -s <script>` in `workdir` with a private,
/// short `TMPDIR` (see [`AbcTmpDir`]) and returns its log. An error if
/// Yosys fails or prints any warning or error (stdout, stderr or log);
/// with `three_state`, the warnings of three-state logic are not errors
/// ([`three_state_diagnostics`]).
fn run_yosys(
    script: &Path,
    log_path: &Path,
    workdir: &Path,
    three_state: bool,
) -> Result<String, StaError> {
    let tmp = AbcTmpDir::new()?;
    let _ = std::fs::remove_file(log_path);
    let out = Command::new("yosys")
        .env("TMPDIR", &tmp.0)
        .arg("-q")
        .arg("-l")
        .arg(log_path)
        .arg("-s")
        .arg(script)
        .current_dir(workdir)
        .stdin(Stdio::null())
        .output()
        .map_err(|source| StaError::Spawn {
            tool: "yosys".to_string(),
            source,
        })?;
    drop(tmp);
    let log = std::fs::read_to_string(log_path).unwrap_or_default();
    let res = StaOutput {
        stdout: String::from_utf8_lossy(&out.stdout).into_owned(),
        stderr: String::from_utf8_lossy(&out.stderr).into_owned(),
        status: out.status.code(),
    };
    let s = script.display().to_string();
    if !res.success() {
        let hint = if log.contains("ABC failed with status") {
            "hint: ABC's mapper (&nf) crashes (status B: SIGSEGV, 6: SIGABRT) on a \
             library without a buffer, an inverter and a 2-input AND/NAND/OR/NOR \
             cell; such a library cannot be mapped onto.\n"
        } else {
            ""
        };
        return Err(StaError::Failed {
            tool: "yosys".to_string(),
            script: s,
            status: format!("{:?}", res.status),
            output: format!("{hint}{}...\n{}", res.all(), tail(&log, 30)),
        });
    }
    let mut lines = if three_state {
        [&res.stdout, &res.stderr, &log]
            .into_iter()
            .flat_map(|t| three_state_diagnostics(t))
            .collect()
    } else {
        let mut l = res.warnings_or_errors();
        l.extend(diagnostics(&log));
        l
    };
    if !lines.is_empty() {
        let mut seen = std::collections::BTreeSet::new();
        lines.retain(|l| seen.insert(l.clone()));
        return Err(StaError::Diagnostics {
            tool: "yosys".to_string(),
            script: s,
            lines,
        });
    }
    Ok(log)
}

/// The longest `TMPDIR` with which Yosys's `abc` is safe: where `TERM` is
/// unset or `dumb`, ABC's echo of `source <TMPDIR>/yosys-abc-XXXXXX/abc.script`
/// after its prompt passes 80 columns from a 36-character `TMPDIR` on and
/// ABC then hangs (measured with Yosys 0.69: 32 characters work, 36 hang).
const ABC_TMPDIR_MAX: usize = 32;

/// A private `TMPDIR` for one Yosys run, `/tmp/riage-y<pid>-<n>`, removed on
/// drop. Private: Yosys caches Liberty-to-SCL conversions under `$TMPDIR`,
/// and concurrent runs racing on that cache make ABC fall back to Liberty
/// with warnings. Short: see [`ABC_TMPDIR_MAX`].
struct AbcTmpDir(PathBuf);

impl AbcTmpDir {
    fn new() -> Result<AbcTmpDir, StaError> {
        static SEQ: std::sync::atomic::AtomicUsize = std::sync::atomic::AtomicUsize::new(0);
        let seq = SEQ.fetch_add(1, std::sync::atomic::Ordering::Relaxed);
        let p = abc_tmpdir_path(std::process::id(), seq);
        let s = p.display().to_string();
        if s.len() > ABC_TMPDIR_MAX {
            return Err(StaError::Argument(format!(
                "TMPDIR `{s}` for Yosys is longer than {ABC_TMPDIR_MAX} characters (ABC hangs)"
            )));
        }
        // A leftover of an earlier process with the same id.
        let _ = std::fs::remove_dir_all(&p);
        std::fs::create_dir_all(&p).map_err(|source| StaError::Io { path: s, source })?;
        Ok(AbcTmpDir(p))
    }
}

impl Drop for AbcTmpDir {
    fn drop(&mut self) {
        let _ = std::fs::remove_dir_all(&self.0);
    }
}

fn abc_tmpdir_path(pid: u32, seq: usize) -> PathBuf {
    PathBuf::from(format!("/tmp/riage-y{pid}-{seq}"))
}

/// A word of a Yosys command (a cell name): ASCII letters, digits, `_`.
fn ys_word(s: &str) -> Result<&str, StaError> {
    if s.is_empty() || !s.chars().all(|c| c.is_ascii_alphanumeric() || c == '_') {
        return Err(StaError::Argument(format!(
            "cell name `{s}` cannot be passed to a Yosys command"
        )));
    }
    Ok(s)
}

/// Cells with more than one output pin that has a `function`.
fn multi_output_cells(g: &liberty::Group) -> Vec<&str> {
    g.groups_of("cell")
        .filter(|c| {
            c.groups_of("pin")
                .filter(|p| {
                    p.attr("direction").map(|d| d.as_text()).as_deref() == Some("output")
                        && p.attr("function").is_some()
                })
                .count()
                > 1
        })
        .map(|c| c.name())
        .collect()
}

/// The library's full-adder cell by the rule of [`MapOptions::full_adders`]:
/// `None` if no cell is named `fa_2` or `<prefix>__fa_2`, an error if one is
/// but lacks the pins.
fn full_adder_cell(g: &liberty::Group, lib: &Path) -> Result<Option<String>, StaError> {
    let Some(c) = g
        .groups_of("cell")
        .find(|c| c.name() == "fa_2" || c.name().ends_with("__fa_2"))
    else {
        return Ok(None);
    };
    let dir = |pin: &str| {
        c.groups_of("pin")
            .find(|p| p.name() == pin)
            .and_then(|p| p.attr("direction").map(|d| d.as_text().into_owned()))
    };
    for (pin, want) in [
        ("A", "input"),
        ("B", "input"),
        ("CIN", "input"),
        ("COUT", "output"),
        ("SUM", "output"),
    ] {
        let got = dir(pin);
        if got.as_deref() != Some(want) {
            return Err(StaError::Pin {
                lib: lib.display().to_string(),
                cell: c.name().to_string(),
                pin: pin.to_string(),
                msg: format!(
                    "a full-adder cell needs {pin} as an {want} (found {})",
                    got.as_deref().unwrap_or("no such pin")
                ),
            });
        }
    }
    Ok(Some(c.name().to_string()))
}

/// The suffix of Yosys's warning on every `1'bz` literal of the RTL.
const TRISTATE_LITERAL_WARNING: &str =
    "Warning: Yosys has only limited support for tri-state logic at the moment.";

/// [`diagnostics`] without the warnings of three-state logic
/// ([`MapOptions::three_state`]): Yosys's warning on a `1'bz` literal
/// ([`TRISTATE_LITERAL_WARNING`]), a "multiple conflicting drivers" warning
/// whose listed drivers (the indented lines after it, at least two) are all
/// `$tribuf` or `$_TBUF_` cells, and the closing "Warnings: N unique
/// messages, M total" count (any other warning is a line of its own).
fn three_state_diagnostics(text: &str) -> Vec<String> {
    let lines: Vec<&str> = text.lines().collect();
    let mut out = Vec::new();
    let mut i = 0;
    while i < lines.len() {
        let l = lines[i];
        i += 1;
        if l.trim_end().ends_with(TRISTATE_LITERAL_WARNING) {
            continue;
        }
        if l.starts_with("Warnings: ") && l.contains(" unique messages, ") {
            continue;
        }
        if l.starts_with("Warning: multiple conflicting drivers for ") {
            let drivers: Vec<&str> = lines[i..]
                .iter()
                .take_while(|d| d.starts_with("    "))
                .copied()
                .collect();
            let tbufs = drivers.iter().all(|d| {
                let d = d.trim_end();
                d.ends_with("($tribuf)") || d.ends_with("($_TBUF_)")
            });
            if drivers.len() >= 2 && tbufs {
                i += drivers.len();
                continue;
            }
        }
        out.extend(diagnostics(l));
    }
    out
}

/// A library's three-state buffer cell ([`MapOptions::three_state`]).
#[derive(Debug, Clone, PartialEq, Eq)]
struct TbufCell {
    name: String,
    /// The input the output follows (its `function`).
    data: String,
    /// The input of the output's `three_state`.
    enable: String,
    output: String,
    /// The output drives while `enable` is low (`three_state : "EN"`, high
    /// impedance while EN is high), as `TE_B` of `ebufn`.
    enable_active_low: bool,
}

/// A Liberty expression that is one pin alone, possibly negated (`A`,
/// `(A)`, `!A`, `!(A)`, `(!A)`, `A'`): the pin and whether it is negated.
/// `None` for anything else (`A&B`, `1`, `!!A`).
fn single_literal(expr: &str) -> Option<(String, bool)> {
    // Liberty's AND may be a space between operands (`A B`, `(A) B`).
    let chars: Vec<char> = expr.trim().chars().collect();
    let word = |c: char| c.is_ascii_alphanumeric() || c == '_';
    for (i, w) in chars.iter().enumerate() {
        if w.is_whitespace() {
            let prev = chars[..i].iter().rev().find(|c| !c.is_whitespace());
            let next = chars[i..].iter().find(|c| !c.is_whitespace());
            if let (Some(&p), Some(&n)) = (prev, next) {
                if (word(p) || p == ')' || p == '\'') && (word(n) || n == '(' || n == '!') {
                    return None;
                }
            }
        }
    }
    let mut e: String = chars.into_iter().filter(|c| !c.is_whitespace()).collect();
    let mut negated = false;
    loop {
        if let Some(inner) = e.strip_prefix('(').and_then(|x| x.strip_suffix(')')) {
            e = inner.to_string();
        } else if let Some(inner) = e.strip_prefix('!').or_else(|| e.strip_suffix('\'')) {
            if negated {
                return None;
            }
            negated = true;
            e = inner.to_string();
        } else {
            break;
        }
    }
    let pin = e
        .chars()
        .next()
        .is_some_and(|c| c.is_ascii_alphabetic() || c == '_')
        && e.chars().all(word);
    pin.then_some((e, negated))
}

/// The library's three-state buffer cell by the rule of
/// [`MapOptions::three_state`]: the first that fits; an error naming `lib`
/// if none does.
fn three_state_cell(g: &liberty::Group, lib: &Path) -> Result<TbufCell, StaError> {
    let fits = |c: &liberty::Group| -> Option<TbufCell> {
        let pins: Vec<&liberty::Group> = c.groups_of("pin").collect();
        let dir = |p: &liberty::Group| p.attr("direction").map(|d| d.as_text().into_owned());
        let inputs: Vec<&str> = pins
            .iter()
            .filter(|p| dir(p).as_deref() == Some("input"))
            .map(|p| p.name())
            .collect();
        let [out] = pins
            .iter()
            .filter(|p| dir(p).as_deref() != Some("input"))
            .collect::<Vec<_>>()[..]
        else {
            return None;
        };
        if inputs.len() != 2 || dir(out).as_deref() != Some("output") {
            return None;
        }
        let (enable, enable_negated) = single_literal(&out.attr("three_state")?.as_text())?;
        let (data, data_negated) = single_literal(&out.attr("function")?.as_text())?;
        (!data_negated
            && data != enable
            && inputs.contains(&data.as_str())
            && inputs.contains(&enable.as_str()))
        .then(|| TbufCell {
            name: c.name().to_string(),
            data,
            enable,
            output: out.name().to_string(),
            enable_active_low: !enable_negated,
        })
    };
    g.groups_of("cell").find_map(fits).ok_or_else(|| {
        StaError::Argument(format!(
            "{}: no three-state buffer cell (two inputs, one output whose `three_state` is one \
             input, possibly negated, and whose `function` is the other input)",
            lib.display()
        ))
    })
}

/// The top module of [`TRIBUS_V`].
pub const TRIBUS_TOP: &str = "tribus";
/// Three-state buffers of [`TRIBUS_V`]: two drivers on each of the 4 bus
/// bits, each one instance of the library's three-state buffer cell.
pub const TRIBUS_THREE_STATE_CELLS: usize = 8;

/// Maps [`TRIBUS_V`] (written to `workdir/tribus.v`) onto `lib` with
/// three-state buffers and the equivalence proof on ([`yosys_map_with`];
/// full adders off): every bus driver is one instance of the library's
/// three-state buffer cell ([`TRIBUS_THREE_STATE_CELLS`] in all). An error
/// if `lib` has no such cell.
pub fn yosys_map_tribus(lib: &Path, workdir: &Path) -> Result<YosysReport, StaError> {
    let design = workdir.join("tribus.v");
    write_file(&design, TRIBUS_V)?;
    yosys_map_with(
        lib,
        &design,
        TRIBUS_TOP,
        workdir,
        &MapOptions {
            three_state: true,
            prove_equivalence: true,
            ..MapOptions::default()
        },
    )
}

/// The top module of [`ARITH_V`].
pub const ARITH_TOP: &str = "arith";
/// Adder bits of [`ARITH_V`] (one full adder each).
pub const ARITH_ADDER_BITS: usize = 4;
/// Mux bits of [`ARITH_V`] (one 2:1 mux each).
pub const ARITH_MUX_BITS: usize = 4;

/// Maps [`ARITH_V`] (written to `workdir/arith.v`) onto `lib` with full
/// adders and the equivalence proof on ([`yosys_map_with`]): with a
/// `..._fa_2` cell in `lib`, every adder bit is one instance of it.
pub fn yosys_map_arith(lib: &Path, workdir: &Path) -> Result<YosysReport, StaError> {
    let design = workdir.join("arith.v");
    write_file(&design, ARITH_V)?;
    yosys_map_with(
        lib,
        &design,
        ARITH_TOP,
        workdir,
        &MapOptions {
            full_adders: true,
            prove_equivalence: true,
            three_state: false,
        },
    )
}

/// ABC's mapper refuses a library with fewer than 3 cell classes ("Library
/// with only 2 cell classes cannot be used"); say so before running Yosys.
/// Counts distinct output `function` strings of the cells ABC may use (not
/// the multi-output ones, see [`multi_output_cells`]), an upper bound on
/// classes.
fn check_cell_classes(g: &liberty::Group, lib: &Path) -> Result<(), StaError> {
    let multi = multi_output_cells(g);
    let functions: std::collections::BTreeSet<String> = g
        .groups_of("cell")
        .filter(|c| !multi.contains(&c.name()))
        .flat_map(|c| c.groups_of("pin"))
        .filter_map(|p| p.attr("function").map(|f| f.as_text().replace(' ', "")))
        .collect();
    if functions.len() < 3 {
        return Err(StaError::Argument(format!(
            "{}: ABC needs at least 3 cell classes (distinct functions) to map; the library has {}",
            lib.display(),
            functions.len()
        )));
    }
    Ok(())
}

/// The last `n` lines of `text`.
fn tail(text: &str, n: usize) -> String {
    let lines: Vec<&str> = text.lines().collect();
    lines[lines.len().saturating_sub(n)..].join("\n")
}

/// `design.num_cells_by_type` of `stat -json` output.
fn cells_by_type(json: &str) -> Option<BTreeMap<String, usize>> {
    let v: serde_json::Value = serde_json::from_str(json).ok()?;
    let by = v.get("design")?.get("num_cells_by_type")?.as_object()?;
    by.iter()
        .map(|(k, n)| Some((k.clone(), usize::try_from(n.as_u64()?).ok()?)))
        .collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn render_fills_and_checks_placeholders() {
        let t = "a {{X}} b {{Y_1}} {set x {1}} {{X}}";
        let r = render(t, "t", &[("X", "1"), ("Y_1", "{p q}")]).unwrap();
        assert_eq!(r, "a 1 b {p q} {set x {1}} 1");
        let e = render(t, "t.tcl", &[("X", "1")]).unwrap_err().to_string();
        assert!(e.contains("t.tcl") && e.contains("Y_1"), "{e}");
        let e = render(t, "t", &[("X", "1"), ("Y_1", "2"), ("Z", "3")]).unwrap_err();
        assert!(e.to_string().contains('Z'), "{e}");
    }

    #[test]
    fn templates_have_their_placeholders() {
        let w = "{w}";
        assert!(render(READ_CHECK_TCL, "read_check", &[("LIB", w)]).is_ok());
        let vars = [
            ("LIB", w),
            ("NETLIST", w),
            ("TOP", w),
            ("IN", w),
            ("OUT", w),
            ("EDGE", "rise"),
            ("SLEW_NS", "0.1"),
            ("LOAD_PF", "0.01"),
            ("CONSTRAINTS", ""),
        ];
        assert!(render(PATH_TCL, "path", &vars).is_ok());
        let vars = [
            ("LIB", w),
            ("NETLIST", w),
            ("TOP", w),
            ("SLEW_NS", "0.1"),
            ("LOAD_PF", "0.01"),
            ("CONSTRAINTS", ""),
        ];
        assert!(render(ENDPOINTS_TCL, "endpoints", &vars).is_ok());
        let vars = [
            ("LIB", w),
            ("DESIGN", w),
            ("TOP", "t"),
            ("TRIBUF", ""),
            ("FULL_ADDERS", ""),
            ("THREE_STATE", ""),
            ("DONT_USE", ""),
            ("ABC_SCRIPT", w),
            ("STAT", w),
            ("OUT", w),
        ];
        assert!(render(MAP_YS, "map", &vars).is_ok());
        let vars = [
            ("DESIGN", w),
            ("LIB", w),
            ("NETLIST", w),
            ("TOP", "t"),
            ("TRIBUF", ""),
        ];
        assert!(render(EQUIV_YS, "equiv", &vars).is_ok());
        let vars = [
            ("TBUF_CELL", "x__ebufn_4"),
            ("DATA_PIN", "A"),
            ("ENABLE_PIN", "TE_B"),
            ("OUT_PIN", "Z"),
            ("ENABLE", "~E"),
        ];
        let v = render(TBUF_MAP_V, "tbuf_map", &vars).unwrap();
        assert!(
            v.contains("x__ebufn_4 tbuf (.A(A), .TE_B(~E), .Z(Y))"),
            "{v}"
        );
        let v = render(FA_MAP_V, "fa_map", &[("FA_CELL", "x__fa_2")]).unwrap();
        assert!(v.contains("x__fa_2 fa (.A(A[i]), .B(B[i]), .CIN(C[i]), .COUT(X[i]), .SUM(Y[i]))"));
    }

    #[test]
    fn abc_tmpdir_is_short() {
        let p = abc_tmpdir_path(u32::MAX, 999_999).display().to_string();
        assert!(p.len() <= ABC_TMPDIR_MAX, "{p}");
    }

    #[test]
    fn full_adder_and_multi_output_cells() {
        let pins = |cout: &str| {
            format!(
                "pin (A) {{ direction : input; }} pin (B) {{ direction : input; }} \
                 pin (CIN) {{ direction : input; }} \
                 pin ({cout}) {{ direction : output; function : \"(A&B) | (A&CIN) | (B&CIN)\"; }} \
                 pin (SUM) {{ direction : output; function : \"A^B^CIN\"; }}"
            )
        };
        let lib = |cells: &str| {
            liberty::parse::parse_str(&format!("library (t) {{ {cells} }}"), "t").unwrap()
        };
        let inv = "cell (x__inv_1) { pin (A) { direction : input; } \
                   pin (Y) { direction : output; function : \"!A\"; } }";
        let g = lib(&format!("{inv} cell (x__fa_2) {{ {} }}", pins("COUT")));
        assert_eq!(multi_output_cells(&g), vec!["x__fa_2"]);
        // The full adder's two functions are no cell classes for ABC.
        let e = check_cell_classes(&g, Path::new("t.lib")).unwrap_err();
        assert!(e.to_string().contains("has 1"), "{e}");
        let p = Path::new("t.lib");
        assert_eq!(full_adder_cell(&g, p).unwrap().as_deref(), Some("x__fa_2"));
        assert_eq!(full_adder_cell(&lib(inv), p).unwrap(), None);
        let bad = lib(&format!("cell (x__fa_2) {{ {} }}", pins("CO")));
        let e = full_adder_cell(&bad, p).unwrap_err().to_string();
        assert!(e.contains("x__fa_2") && e.contains("COUT"), "{e}");
        assert!(ys_word("x__fa_2").is_ok() && ys_word("a b").is_err());
    }

    /// A one-cell library `x__<name>` with inputs `ins` and output `out`
    /// (`function`, `three_state`).
    fn tbuf_lib(cells: &[(&str, &[&str], &str, &str, &str)]) -> liberty::Group {
        let mut text = String::from("library (t) { ");
        for (name, ins, out, function, tri) in cells {
            let _ = write!(text, "cell (x__{name}) {{ ");
            for i in *ins {
                let _ = write!(text, "pin ({i}) {{ direction : input; }} ");
            }
            let _ = write!(
                text,
                "pin ({out}) {{ direction : output; function : \"{function}\"; "
            );
            if !tri.is_empty() {
                let _ = write!(text, "three_state : \"{tri}\"; ");
            }
            text.push_str("} } ");
        }
        text.push('}');
        liberty::parse::parse_str(&text, "t").unwrap()
    }

    #[test]
    fn three_state_buffer_cell() {
        let p = Path::new("t.lib");
        let inv: (&str, &[&str], &str, &str, &str) = ("inv_1", &["A"], "Y", "(!A)", "");
        // ebufn-like: high impedance while TE_B is high, so E drives TE_B
        // inverted.
        let ebufn = ("ebufn_4", &["A", "TE_B"][..], "Z", "(A)", "(TE_B)");
        let t = three_state_cell(&tbuf_lib(&[inv, ebufn]), p).unwrap();
        let want = TbufCell {
            name: "x__ebufn_4".to_string(),
            data: "A".to_string(),
            enable: "TE_B".to_string(),
            output: "Z".to_string(),
            enable_active_low: true,
        };
        assert_eq!(t, want);
        // Active-high enable: high impedance while !EN.
        let ebufp = ("ebufp_1", &["EN", "A"][..], "X", "A", "!EN");
        let t = three_state_cell(&tbuf_lib(&[inv, ebufp]), p).unwrap();
        assert_eq!((t.data.as_str(), t.enable.as_str()), ("A", "EN"));
        assert!(!t.enable_active_low && t.output == "X");
        // Several: the first in the file.
        let t = three_state_cell(&tbuf_lib(&[ebufp, ebufn]), p).unwrap();
        assert_eq!(t.name, "x__ebufp_1");
        // None: no cell with a three_state, an inverting three-state
        // buffer, a function that is not one input, a three_state on the
        // data pin, a third input.
        let einv = ("einvn_1", &["A", "TE_B"][..], "Z", "(!A)", "(TE_B)");
        let and = ("ebufand_1", &["A", "B", "TE_B"][..], "Z", "(A&B)", "(TE_B)");
        let same = ("odd_1", &["A", "TE_B"][..], "Z", "(A)", "(A)");
        let third = ("ebufx_1", &["A", "B", "TE_B"][..], "Z", "(A)", "(TE_B)");
        for lib in [
            vec![inv],
            vec![inv, einv],
            vec![and],
            vec![same],
            vec![third],
        ] {
            let e = three_state_cell(&tbuf_lib(&lib), p)
                .unwrap_err()
                .to_string();
            assert!(
                e.contains("t.lib") && e.contains("no three-state buffer"),
                "{e}"
            );
        }
    }

    #[test]
    fn single_pin_expressions() {
        let lit = single_literal;
        assert_eq!(lit("(TE_B)"), Some(("TE_B".to_string(), false)));
        assert_eq!(lit(" A "), Some(("A".to_string(), false)));
        for e in ["!EN", "(!EN)", "!(EN)", "EN'", "( ! EN )"] {
            assert_eq!(lit(e), Some(("EN".to_string(), true)), "{e}");
        }
        for e in [
            "A&B", "A|B", "!!A", "1", "", "()", "A B", "(A) B", "(A)(B)", "A'B",
        ] {
            assert_eq!(lit(e), None, "{e}");
        }
    }

    #[test]
    fn three_state_warnings_only_are_tolerated() {
        let ok = "t.v:3: Warning: Yosys has only limited support for tri-state logic at the moment.
Warning: multiple conflicting drivers for t.\\bus [0]:
    port Y[0] of cell $ternary$t.v:3$1 ($tribuf)
    port Y[0] of cell $auto$simplemap.cc:331:simplemap_tribuf$8 ($_TBUF_)
fine
Warnings: 2 unique messages, 2 total
";
        assert!(three_state_diagnostics(ok).is_empty());
        assert_eq!(diagnostics(ok).len(), 3);
        // A net driven by a $mux and a $tribuf, a lone driver, other warnings.
        let bad = "Warning: multiple conflicting drivers for t.\\x [0]:
    port Y[0] of cell $m ($mux)
    port Y[0] of cell $t ($tribuf)
Warning: multiple conflicting drivers for t.\\y [0]:
    port Y[0] of cell $t ($tribuf)
Warning: Wire t.\\w is used but has no driver.
ERROR: x
";
        let d = three_state_diagnostics(bad);
        assert_eq!(d.len(), 4, "{d:?}");
        assert!(
            d[0].contains("\\x [0]") && d[1].contains("\\y [0]"),
            "{d:?}"
        );
    }

    #[test]
    fn diagnostics_are_case_insensitive() {
        let o = StaOutput {
            stdout: "ok\nWarning: x\n".to_string(),
            stderr: "ERROR y\nfine\n".to_string(),
            status: Some(0),
        };
        assert_eq!(o.warnings_or_errors(), vec!["Warning: x", "ERROR y"]);
    }

    #[test]
    fn stat_json_cells() {
        let j = r#"{"design": {"num_cells_by_type": {"a": 2, "b": 1}}}"#;
        let m = cells_by_type(j).unwrap();
        assert_eq!(m.get("a"), Some(&2));
        assert_eq!(verilog_id("A"), "A");
        assert_eq!(verilog_id("a[0]"), "\\a[0] ");
        assert_eq!(tcl_word("a[0]").unwrap(), "{a[0]}");
        assert!(tcl_word("a}").is_err());
    }
}
