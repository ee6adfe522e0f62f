//! Extraction: a transistor netlist of one standard cell from its Magic
//! layout, with length-of-diffusion (LOD) parameters, and LVS of that
//! netlist against the kit's reference netlist.
//!
//! [`extract_cell`] runs Magic in batch inside a run folder (Magic never
//! writes into the kit), then, when [`ExtractOptions::lod`] is set, appends
//! BSIM4 `sa`, `sb` and `sd` (micrometres) to every transistor, measured from
//! the `.mag` geometry by the rule documented in [`layout`]. [`lvs`] compares
//! a netlist with the kit's reference using Netgen. [`stages`] finds the
//! stages (channel-connected groups of transistors, each driving one node)
//! of an extracted netlist.
//!
//! Units: every length in this module's public types is in micrometres
//! (`*_um`), matching the netlist, which the kit's models read with
//! `.option scale=1u`.
//!
//! `sa`/`sb`/`sd` are written in micrometres like `w` and `l`: ngspice applies
//! the models' `.option scale=1u` to them too (`sa=0.26` reads back as
//! 2.6e-07 m with `show`).
//!
//! Why LOD: Magic writes no `sa`/`sb`/`sd`, and the sky130 BSIM4 models carry
//! LOD stress terms (`saref`, `sbref`, `ku0`, `kvth0`, ...). With `sa = sb =
//! 0` the models skip those terms; compared with the kit's Liberty, inv_1's
//! rising delays then came out about 26% slow.
//!
//! Pairing netlist instances with layout devices: ext2spice does not write
//! the `X<k>` instances in the order of the `.ext` device lines (it walks a
//! hash table; in nand2_4 the `.ext`'s first device, the only `A` finger
//! with a 0.169 um^2 drain, comes out as `X1`). Each instance is therefore paired with the `.ext` device that
//! has the same model, nodes, `w`, `l` and source/drain areas and perimeters
//! (see [`netlist::match_devices`]); a mismatch is an error naming the cell.
//! Instances that agree in all of these are parallel twins, and which twin
//! gets which `sa`/`sb` does not change the circuit.

pub mod ext;
pub mod layout;
mod lvs;
pub mod netlist;
pub mod rc;
pub mod stages;
mod tools;

pub use lvs::{LvsReport, lvs};

use std::path::{Path, PathBuf};
use std::process::Command;
use std::time::Duration;

use crate::kit::Kit;
use tools::{Ended, render, run_logged, tail, tcl_word};

/// The Magic batch script, with placeholders `{{MAG_DIR}}`, `{{CELL}}`,
/// `{{RUN_DIR}}`, `{{OUT}}`.
const EXTRACT_TCL: &str = include_str!("../../templates/extract/extract.tcl");

/// How many log lines an error quotes.
const TAIL_LINES: usize = 25;

/// Errors of extraction and LVS. Every message names the cell.
#[derive(Debug, thiserror::Error)]
pub enum ExtractError {
    #[error("cell `{cell}`: no layout {looked} in the kit's Magic library")]
    NoLayout { cell: String, looked: String },
    #[error("cell `{cell}`: cannot {action} {path}: {source}")]
    Io {
        cell: String,
        action: &'static str,
        path: String,
        #[source]
        source: std::io::Error,
    },
    #[error("cell `{cell}`: cannot start `{tool}` (is it on PATH?): {source}")]
    ToolStart {
        cell: String,
        tool: &'static str,
        #[source]
        source: std::io::Error,
    },
    #[error("cell `{cell}`: {tool} {what}; log {log} ends:\n{tail}")]
    ToolFailed {
        cell: String,
        tool: &'static str,
        what: String,
        log: String,
        tail: String,
    },
    #[error("cell `{cell}`: cannot use path {path}: {why}")]
    BadPath {
        cell: String,
        path: String,
        why: String,
    },
    #[error("cell `{cell}`: layout {path}: {msg}")]
    Layout {
        cell: String,
        path: String,
        msg: String,
    },
    #[error("cell `{cell}`: extracted netlist {path}: {msg}")]
    Netlist {
        cell: String,
        path: String,
        msg: String,
    },
    #[error("cell `{cell}`: LVS output {path}: {msg}")]
    LvsOutput {
        cell: String,
        path: String,
        msg: String,
    },
}

/// What the simulated netlist holds besides the transistors.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Default)]
pub enum Parasitics {
    /// Magic's resistive extraction with the C-only capacitances
    /// ([`rc`]): the default.
    #[default]
    Rc,
    /// Capacitance only (`ext2spice cthresh 0`), no resistance.
    C,
}

impl Parasitics {
    /// The option's value (`rc`, `c`).
    pub fn name(self) -> &'static str {
        match self {
            Parasitics::Rc => "rc",
            Parasitics::C => "c",
        }
    }

    /// Parses an option value; the error names the value and the choices.
    pub fn parse(s: &str) -> Result<Parasitics, String> {
        match s {
            "rc" => Ok(Parasitics::Rc),
            "c" => Ok(Parasitics::C),
            _ => Err(format!("unknown extraction `{s}` (choose rc or c)")),
        }
    }
}

/// Options of [`extract_cell`].
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct ExtractOptions {
    /// Append BSIM4 LOD parameters `sa`, `sb`, `sd` (um) to every transistor.
    pub lod: bool,
    /// Resistance and capacitance, or capacitance only.
    pub parasitics: Parasitics,
}

impl Default for ExtractOptions {
    fn default() -> Self {
        ExtractOptions {
            lod: true,
            parasitics: Parasitics::Rc,
        }
    }
}

/// Largest relative difference allowed between a net's capacitance in the
/// RC netlist and in the C-only extraction. The RC netlist carries the
/// C-only capacitor cards as written, so only the summing order may differ.
pub const RC_CAP_REL: f64 = 1e-4;

/// One extracted transistor.
#[derive(Debug, Clone, PartialEq)]
pub struct Device {
    /// Instance name in the netlist (`X0`).
    pub name: String,
    /// Model (`sky130_fd_pr__nfet_01v8`).
    pub model: String,
    /// Gate width, um.
    pub w_um: f64,
    /// Gate length, um.
    pub l_um: f64,
    /// BSIM4 SA: effective OD distance on the left/bottom side of the gate,
    /// um, rounded to 1e-6 um as in the netlist (0 when LOD is off).
    pub sa_um: f64,
    /// BSIM4 SB: effective OD distance on the right/top side, um, rounded to
    /// 1e-6 um (0 when LOD is off).
    pub sb_um: f64,
    /// BSIM4 SD, um: always 0 (one instance per finger, `nf` = 1).
    pub sd_um: f64,
    /// Whether the device is a p-channel FET (model name contains `pfet`).
    pub pmos: bool,
}

/// Result of [`extract_cell`].
#[derive(Debug, Clone, PartialEq)]
pub struct Extracted {
    /// Full cell name (`sky130_fd_sc_hd__inv_1`).
    pub cell: String,
    /// The netlist to simulate: `<run_dir>/<cell>.spice` (with LOD
    /// parameters when asked; the RC netlist with [`Parasitics::Rc`]).
    /// Magic's own output is kept beside it as `<cell>.magic.spice` (and
    /// `<cell>.magic.rc.spice`).
    pub netlist: PathBuf,
    /// The netlist LVS compares: the C-only one (`<cell>.c.spice` with
    /// [`Parasitics::Rc`], else [`Extracted::netlist`]). Both netlists have
    /// the same stages ([`stages`] reads an RC node as its net).
    pub lvs_netlist: PathBuf,
    /// Figures of the RC netlist, with [`Parasitics::Rc`].
    pub rc: Option<rc::RcStats>,
    /// The transistors, in netlist order.
    pub devices: Vec<Device>,
}

fn io_err(
    cell: &str,
    action: &'static str,
    path: &Path,
) -> impl FnOnce(std::io::Error) -> ExtractError {
    let cell = cell.to_string();
    let path = path.display().to_string();
    move |source| ExtractError::Io {
        cell,
        action,
        path,
        source,
    }
}

fn tcl_path(cell: &str, p: &Path) -> Result<String, ExtractError> {
    let s = p.to_str().ok_or_else(|| ExtractError::BadPath {
        cell: cell.to_string(),
        path: p.display().to_string(),
        why: "not valid UTF-8".to_string(),
    })?;
    tcl_word(s).map_err(|why| ExtractError::BadPath {
        cell: cell.to_string(),
        path: s.to_string(),
        why,
    })
}

/// The run folder as an absolute path, created if missing.
fn prepare_run_dir(cell: &str, run_dir: &Path) -> Result<PathBuf, ExtractError> {
    std::fs::create_dir_all(run_dir).map_err(io_err(cell, "create run folder", run_dir))?;
    std::path::absolute(run_dir).map_err(io_err(cell, "resolve run folder", run_dir))
}

fn remove_stale(cell: &str, p: &Path) -> Result<(), ExtractError> {
    match std::fs::remove_file(p) {
        Ok(()) => Ok(()),
        Err(e) if e.kind() == std::io::ErrorKind::NotFound => Ok(()),
        Err(e) => Err(io_err(cell, "remove stale", p)(e)),
    }
}

/// Extracts cell `short_cell` (`inv_1` or the full name) of `kit` into
/// `run_dir` and returns its netlist and transistors.
///
/// Magic runs as `magic -dnull -noconsole -rcfile <kit magicrc> <script>` in
/// `run_dir`, with the script rendered from `templates/extract/extract.tcl`;
/// `extract path` and `ext2spice -p` keep every file it writes in `run_dir`
/// (`<cell>.ext`, `<cell>.magic.spice`, log `<cell>.magic.log`). With
/// `opts.lod`, `sa`, `sb` and `sd=0` (um) are appended to every transistor as
/// described in [`layout`], and the result is written to `<cell>.spice` with
/// its capacitor cards in canonical order ([`netlist::canonical_caps`]).
pub fn extract_cell(
    kit: &Kit,
    short_cell: &str,
    run_dir: &Path,
    opts: &ExtractOptions,
) -> Result<Extracted, ExtractError> {
    let cell = kit.cell_name(short_cell);
    let mag = kit.mag_dir().join(format!("{cell}.mag"));
    if short_cell.is_empty() || cell.contains('/') || !mag.is_file() {
        return Err(ExtractError::NoLayout {
            cell,
            looked: mag.display().to_string(),
        });
    }
    let run_dir = prepare_run_dir(&cell, run_dir)?;
    let ext_file = run_dir.join(format!("{cell}.ext"));
    let raw = run_dir.join(format!("{cell}.magic.spice"));
    let raw_rc = run_dir.join(format!("{cell}.magic.rc.spice"));
    let res_ext = run_dir.join(format!("{cell}.res.ext"));
    let netlist = run_dir.join(format!("{cell}.spice"));
    let c_netlist = run_dir.join(format!("{cell}.c.spice"));
    let with_rc = opts.parasitics == Parasitics::Rc;
    // An earlier RC netlist in this folder (a resumed run re-extracts).
    let earlier = if with_rc {
        std::fs::read_to_string(&netlist).ok()
    } else {
        None
    };
    for p in [&ext_file, &raw, &raw_rc, &res_ext, &netlist, &c_netlist] {
        remove_stale(&cell, p)?;
    }
    let script = render(
        EXTRACT_TCL,
        &[
            ("MAG_DIR", tcl_path(&cell, &kit.mag_dir())?),
            (
                "CELL",
                tcl_word(&cell).map_err(|why| ExtractError::BadPath {
                    cell: cell.clone(),
                    path: cell.clone(),
                    why,
                })?,
            ),
            ("RUN_DIR", tcl_path(&cell, &run_dir)?),
            ("OUT", tcl_path(&cell, &raw)?),
            ("RC", if with_rc { "{1}" } else { "{0}" }.to_string()),
            ("RC_OUT", tcl_path(&cell, &raw_rc)?),
        ],
    )
    .map_err(|msg| ExtractError::Netlist {
        cell: cell.clone(),
        path: "templates/extract/extract.tcl".to_string(),
        msg,
    })?;
    let script_path = run_dir.join(format!("{cell}.extract.tcl"));
    std::fs::write(&script_path, script).map_err(io_err(&cell, "write", &script_path))?;
    let log = run_dir.join(format!("{cell}.magic.log"));
    let mut cmd = Command::new("magic");
    cmd.arg("-dnull")
        .arg("-noconsole")
        .arg("-rcfile")
        .arg(kit.magicrc())
        .arg(&script_path)
        .current_dir(&run_dir);
    let failed = |what: String| ExtractError::ToolFailed {
        cell: cell.clone(),
        tool: "magic",
        what,
        log: log.display().to_string(),
        tail: tail(&log, TAIL_LINES),
    };
    match run_logged(cmd, &log, Duration::from_secs(tools::TOOL_TIMEOUT_S)) {
        Err(source) => {
            return Err(ExtractError::ToolStart {
                cell,
                tool: "magic",
                source,
            });
        }
        Ok(Ended::TimedOut) => {
            return Err(failed(format!(
                "ran past {} s and was stopped",
                tools::TOOL_TIMEOUT_S
            )));
        }
        Ok(Ended::Exited(st)) if !st.success() => return Err(failed(format!("exited with {st}"))),
        Ok(Ended::Exited(_)) => {}
    }
    let mut wanted = vec![&ext_file, &raw];
    if with_rc {
        wanted.extend([&raw_rc, &res_ext]);
    }
    for p in wanted {
        if !p.is_file() {
            return Err(failed(format!("wrote no {}", p.display())));
        }
    }
    let raw_text = std::fs::read_to_string(&raw).map_err(io_err(&cell, "read", &raw))?;
    let netlist_err = |msg: String| ExtractError::Netlist {
        cell: cell.clone(),
        path: raw.display().to_string(),
        msg,
    };
    let Some((top0, top1)) = netlist::subckt_block(&raw_text, &cell) else {
        return Err(netlist_err(format!(
            "no `.subckt {cell}` ... `.ends` block"
        )));
    };
    let instances = netlist::parse_instances(&raw_text);
    // Transistors of the cell itself (a hierarchical layout also has the
    // subcells' `.subckt` blocks in the file).
    let fets: Vec<&netlist::Instance> = instances
        .iter()
        .filter(|i| i.is_fet() && i.first_line > top0 && i.last_line < top1)
        .collect();
    let mut devices = Vec::with_capacity(fets.len());
    for x in &fets {
        let (Some(w), Some(l)) = (x.param("w"), x.param("l")) else {
            return Err(netlist_err(format!("instance {} has no w or l", x.name)));
        };
        if x.params
            .iter()
            .any(|(k, _)| k == "sa" || k == "sb" || k == "sd")
        {
            return Err(netlist_err(format!(
                "instance {} already carries sa/sb/sd",
                x.name
            )));
        }
        devices.push(Device {
            name: x.name.clone(),
            model: x.model.clone(),
            w_um: w,
            l_um: l,
            sa_um: 0.0,
            sb_um: 0.0,
            sd_um: 0.0,
            pmos: x.model.contains("pfet"),
        });
    }
    let needs_layout = opts.lod || with_rc;
    let placed = if needs_layout {
        let ext_text =
            std::fs::read_to_string(&ext_file).map_err(io_err(&cell, "read", &ext_file))?;
        lod_for(kit, &cell, &mag, &ext_file, &ext_text, &fets)?
    } else {
        Vec::new()
    };
    let text = if opts.lod {
        let mut additions = Vec::with_capacity(fets.len());
        for ((x, d), p) in fets.iter().zip(devices.iter_mut()).zip(&placed) {
            d.sa_um = p.sa_um;
            d.sb_um = p.sb_um;
            additions.push((
                x.last_line,
                format!(
                    "sa={} sb={} sd=0",
                    netlist::fmt_num(p.sa_um),
                    netlist::fmt_num(p.sb_um)
                ),
            ));
        }
        netlist::append_to_lines(&raw_text, &additions)
    } else {
        raw_text
    };
    // One circuit, one text: ext2spice's capacitor order varies per run.
    let text = netlist::canonical_caps(&text);
    let (lvs_netlist, rc_stats) = if with_rc {
        std::fs::write(&c_netlist, &text).map_err(io_err(&cell, "write", &c_netlist))?;
        let rc_raw = std::fs::read_to_string(&raw_rc).map_err(io_err(&cell, "read", &raw_rc))?;
        let res = std::fs::read_to_string(&res_ext).map_err(io_err(&cell, "read", &res_ext))?;
        let positions: Vec<(String, i64, i64)> = fets
            .iter()
            .zip(&placed)
            .map(|(x, p)| (x.name.clone(), p.x, p.y))
            .collect();
        let rc_err = |msg: String| ExtractError::Netlist {
            cell: cell.clone(),
            path: raw_rc.display().to_string(),
            msg,
        };
        let (rc_text, stats) =
            rc::build(&cell, &text, &positions, &rc_raw, &res).map_err(rc_err)?;
        rc::same_devices(&text, &rc_text).map_err(rc_err)?;
        rc::caps_counted_once(&text, &rc_text, RC_CAP_REL).map_err(rc_err)?;
        // Magic's extresist varies in the sixth digit from run to run: an
        // earlier RC netlist of this folder that differs only so is kept,
        // so a resumed run simulates the same text (and its units keep
        // their identity).
        let rc_text = match earlier {
            Some(old) if rc::equivalent(&old, &rc_text, rc::RERUN_REL).is_ok() => old,
            _ => rc_text,
        };
        std::fs::write(&netlist, rc_text).map_err(io_err(&cell, "write", &netlist))?;
        (c_netlist, Some(stats))
    } else {
        std::fs::write(&netlist, text).map_err(io_err(&cell, "write", &netlist))?;
        (netlist.clone(), None)
    };
    Ok(Extracted {
        cell,
        netlist,
        lvs_netlist,
        rc: rc_stats,
        devices,
    })
}

/// Where a transistor sits in the layout and its LOD parameters.
struct Placed {
    /// A point inside the gate, layout units (the `.ext` device box).
    x: i64,
    y: i64,
    /// BSIM4 SA and SB, um, rounded to 1e-6 um.
    sa_um: f64,
    sb_um: f64,
}

/// The layout position and `(sa, sb)` in um of each FET instance of `fets`.
fn lod_for(
    kit: &Kit,
    cell: &str,
    mag: &Path,
    ext_file: &Path,
    ext_text: &str,
    fets: &[&netlist::Instance],
) -> Result<Vec<Placed>, ExtractError> {
    let lay_err = |msg: String| ExtractError::Layout {
        cell: cell.to_string(),
        path: mag.display().to_string(),
        msg,
    };
    let mag_text = std::fs::read_to_string(mag).map_err(io_err(cell, "read", mag))?;
    let layout = layout::parse_mag(&mag_text).map_err(lay_err)?;
    if layout.has_subcells {
        return Err(lay_err(
            "the layout has subcells; LOD is measured on flat cells only".to_string(),
        ));
    }
    let unit = layout_unit_um(kit, cell, &layout).map_err(lay_err)?;
    let ext_devs = ext::parse_ext_devices(ext_text).map_err(|msg| ExtractError::Netlist {
        cell: cell.to_string(),
        path: ext_file.display().to_string(),
        msg,
    })?;
    let ext_fets: Vec<&ext::ExtDevice> = ext_devs.iter().filter(|d| d.is_fet()).collect();
    let pairs =
        netlist::match_devices(fets, &ext_fets, unit).map_err(|msg| ExtractError::Netlist {
            cell: cell.to_string(),
            path: ext_file.display().to_string(),
            msg: format!("{msg} (layout unit {unit} um from magscale and tech)"),
        })?;
    let diff = layout.diffusion();
    let mut out = Vec::with_capacity(fets.len());
    for (x, k) in fets.iter().zip(pairs) {
        let e = ext_fets[k];
        let (Some(l), Some(w)) = (e.l, e.w) else {
            return Err(lay_err(format!("device {} has no l/w in the .ext", x.name)));
        };
        let lod = diff
            .lod(e.x, e.y, l, w)
            .map_err(|m| lay_err(format!("device {} ({}): {m}", x.name, x.model)))?;
        // Rounded to 1e-6 um, as written to the netlist.
        let um = |v: f64| (v * unit * 1e6).round() / 1e6;
        out.push(Placed {
            x: e.x,
            y: e.y,
            sa_um: um(lod.sa),
            sb_um: um(lod.sb),
        });
    }
    Ok(out)
}

/// Micrometres per layout unit of `layout`: the tech file's lambda (found
/// beside the kit's magicrc) times the `.mag`'s `magscale`.
fn layout_unit_um(kit: &Kit, cell: &str, layout: &layout::MagLayout) -> Result<f64, String> {
    let tech_file = kit
        .magicrc()
        .with_file_name(format!("{}.tech", layout.tech));
    let tech_text = std::fs::read_to_string(&tech_file).map_err(|e| {
        format!(
            "cell {cell}: cannot read Magic technology file {}: {e}",
            tech_file.display()
        )
    })?;
    let lambda =
        layout::tech_lambda_um(&tech_text).map_err(|m| format!("{}: {m}", tech_file.display()))?;
    Ok(layout.unit_um(lambda))
}

/// Cell area (um^2) from the layout: the `FIXED_BBOX` property of the kit's
/// `.mag` (the placement boundary), in the layout's own units.
pub fn cell_area_um2(kit: &Kit, full_cell: &str) -> Result<f64, ExtractError> {
    let mag = kit.mag_dir().join(format!("{full_cell}.mag"));
    let lay_err = |msg: String| ExtractError::Layout {
        cell: full_cell.to_string(),
        path: mag.display().to_string(),
        msg,
    };
    let text = std::fs::read_to_string(&mag).map_err(io_err(full_cell, "read", &mag))?;
    let layout = layout::parse_mag(&text).map_err(lay_err)?;
    let unit = layout_unit_um(kit, full_cell, &layout).map_err(lay_err)?;
    let bbox: Vec<f64> = text
        .lines()
        .find_map(|l| l.trim().strip_prefix("string FIXED_BBOX "))
        .map(|rest| {
            rest.split_whitespace()
                .filter_map(|x| x.parse().ok())
                .collect()
        })
        .unwrap_or_default();
    if bbox.len() != 4 || bbox[2] <= bbox[0] || bbox[3] <= bbox[1] {
        return Err(lay_err(
            "no valid `string FIXED_BBOX x1 y1 x2 y2` property".into(),
        ));
    }
    Ok((bbox[2] - bbox[0]) * unit * (bbox[3] - bbox[1]) * unit)
}

#[cfg(test)]
mod tests {
    use super::*;

    fn kit() -> Kit {
        Kit::from_env("sky130A", "sky130_fd_sc_hd").expect("sky130A hd under $PDK_ROOT")
    }

    fn run_dir(tag: &str) -> PathBuf {
        let d = std::env::temp_dir().join(format!(
            "riage_extract_unit_{tag}_{}_{:?}",
            std::process::id(),
            std::time::SystemTime::now()
                .duration_since(std::time::UNIX_EPOCH)
                .unwrap()
                .as_nanos()
        ));
        std::fs::create_dir_all(&d).unwrap();
        d
    }

    fn print_devices(x: &Extracted) {
        println!("{}", x.cell);
        for d in &x.devices {
            println!(
                "  {:4} {:28} w={:<5} l={:<5} sa={:<8} sb={:<8} sd={}",
                d.name,
                d.model,
                netlist::fmt_num(d.w_um),
                netlist::fmt_num(d.l_um),
                netlist::fmt_num(d.sa_um),
                netlist::fmt_num(d.sb_um),
                netlist::fmt_num(d.sd_um)
            );
        }
    }

    #[test]
    fn inv_1_lod_matches_the_hand_count() {
        // From the .mag: nfet gate 120 47 150 177 on ndiff x 68..202, pfet
        // gate 120 297 150 497 on pdiff x 68..202; 1 unit = 0.005 um, so
        // sa = (120-68)*0.005 = 0.26 um and sb = (202-150)*0.005 = 0.26 um.
        let k = kit();
        let dir = run_dir("inv_1");
        let x = extract_cell(&k, "inv_1", &dir, &ExtractOptions::default()).unwrap();
        print_devices(&x);
        assert_eq!(x.cell, "sky130_fd_sc_hd__inv_1");
        assert_eq!(x.devices.len(), 2);
        assert_eq!(x.devices.iter().filter(|d| d.pmos).count(), 1);
        for d in &x.devices {
            assert!((d.sa_um - 0.26).abs() < 1e-9, "{d:?}");
            assert!((d.sb_um - 0.26).abs() < 1e-9, "{d:?}");
            assert_eq!(d.sd_um, 0.0);
            assert!((d.l_um - 0.15).abs() < 1e-9);
        }
        let text = std::fs::read_to_string(&x.netlist).unwrap();
        assert_eq!(text.matches("sa=0.26 sb=0.26 sd=0").count(), 2, "{text}");
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn nand2_4_inner_fingers_see_through_neighbours() {
        let k = kit();
        let dir = run_dir("nand2_4");
        let x = extract_cell(&k, "nand2_4", &dir, &ExtractOptions::default()).unwrap();
        print_devices(&x);
        assert_eq!(x.devices.len(), 16);
        let unit = 0.005;
        for pmos in [false, true] {
            let mut v: Vec<(f64, f64)> = x
                .devices
                .iter()
                .filter(|d| d.pmos == pmos)
                .map(|d| (d.sa_um, d.sb_um))
                .collect();
            v.sort_by(|a, b| a.0.partial_cmp(&b.0).unwrap());
            // Eight fingers on one strip: sa grows by one pitch per finger
            // (84 units = 0.42 um) and sa + sb is the same for all.
            let total = v[0].0 + v[0].1;
            for (i, (sa, sb)) in v.iter().enumerate() {
                assert!((sa + sb - total).abs() < 1e-9, "{v:?}");
                assert!(
                    (sa - (v[0].0 + i as f64 * 84.0 * unit)).abs() < 1e-9,
                    "{v:?}"
                );
            }
            // Inner fingers see diffusion through their neighbours.
            assert!(v[3].0 > 1.0 && v[3].1 > 1.0, "{v:?}");
        }
        std::fs::remove_dir_all(&dir).unwrap();
    }

    #[test]
    fn lod_off_leaves_magic_netlist() {
        let k = kit();
        let dir = run_dir("nolod");
        let x = extract_cell(
            &k,
            "inv_1",
            &dir,
            &ExtractOptions {
                lod: false,
                parasitics: Parasitics::C,
            },
        )
        .unwrap();
        let text = std::fs::read_to_string(&x.netlist).unwrap();
        assert!(!text.contains("sa="), "{text}");
        assert!(x.devices.iter().all(|d| d.sa_um == 0.0 && d.sb_um == 0.0));
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
