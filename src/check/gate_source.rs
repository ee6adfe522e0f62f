//! The other way to shift a threshold: a DC source in series with each PMOS
//! gate, used only to measure how the `delvto` form riage uses compares with
//! it (`examples/delvto_vs_gate_source.rs`, README "Ageing").
//!
//! In a copy of a cell netlist, every PMOS `X` line (model name containing
//! `pfet`) gets its gate terminal (the second node, `X<n> d g s b model ...`)
//! moved to a new node `<g>__riage_gs_<inst>`, and a source
//! `Vriage_gs_<inst> <g>__riage_gs_<inst> <g> <dvth>` is added right after it:
//! the device's gate sits `dvth` volts above the net that drives it, so its
//! |Vgs| is `dvth` smaller while it conducts (and `dvth` more off while it
//! is off). The kit's models are used unchanged. Other lines are copied
//! verbatim.
//!
//! Units: volts.

use std::collections::BTreeMap;
use std::path::Path;

use super::direct::{
    self, DirectArc, DirectError, DirectPoint, arc_point, call_dir, logical_lines, models_fet,
    prepare_netlists, read_netlist, run_ngspice, write, x_model,
};
use crate::ageing::Offset;
use crate::deck::{self, num};
use crate::flow::Corner;
use crate::kit::Kit;

const FET_DC_TEMPLATE: &str = include_str!("../../templates/direct/fet_dc.sp");

/// Errors of the gate-source copy and of the runs that use it.
#[derive(Debug, thiserror::Error)]
pub enum GateSourceError {
    #[error("gate source of {0} V is not finite")]
    BadDvth(f64),
    #[error("`{line}`: a PMOS line needs drain, gate, source, bulk and a model")]
    ShortLine { line: String },
    #[error("no PMOS (`pfet` model) in the netlist: the gate sources would do nothing")]
    NoPmos,
    #[error("{ctx}: {source}")]
    Copy {
        ctx: String,
        source: Box<GateSourceError>,
    },
    #[error(transparent)]
    Direct(#[from] DirectError),
}

/// How a PMOS threshold shift (V, magnitude) is put into a run.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum ShiftForm {
    /// No shift: the kit's models as they are.
    Fresh,
    /// `delvto` more negative by this much (V), as riage does in its session
    /// (`alter`) and in the direct check (model-copy wrappers).
    Delvto(f64),
    /// A DC source of this many volts in series with every PMOS gate.
    GateSource(f64),
}

impl ShiftForm {
    /// Short label for file names: `fresh`, `delvto50.0mV`, `gatesrc50.0mV`.
    pub fn label(&self) -> String {
        match self {
            ShiftForm::Fresh => "fresh".to_string(),
            ShiftForm::Delvto(v) => format!("delvto{:.1}mV", v * 1e3),
            ShiftForm::GateSource(v) => format!("gatesrc{:.1}mV", v * 1e3),
        }
    }

    /// The offset riage's direct check writes into the deck for this form:
    /// the shift itself for [`ShiftForm::Delvto`], none otherwise (the gate
    /// form lives in the netlist copy).
    fn offset(&self) -> Offset {
        Offset {
            label: self.label(),
            stress_s: None,
            dvth: match self {
                ShiftForm::Delvto(v) => *v,
                _ => 0.0,
            },
            drive: None,
        }
    }
}

/// The netlist `text` with a `dvth` (V) source in series with every PMOS gate,
/// and the number of PMOS lines changed.
pub fn gate_source_netlist(text: &str, dvth: f64) -> Result<(String, usize), GateSourceError> {
    if !dvth.is_finite() {
        return Err(GateSourceError::BadDvth(dvth));
    }
    let mut out = String::with_capacity(text.len() + 1024);
    let mut n = 0;
    for (joined, raw) in logical_lines(text) {
        let words: Vec<&str> = joined.split_whitespace().collect();
        let is_x = words
            .first()
            .is_some_and(|w| w.starts_with('X') || w.starts_with('x'));
        let k = if is_x { x_model(&words) } else { None };
        match k {
            Some(k) if words[k].to_ascii_lowercase().contains("pfet") => {
                if k < 5 {
                    return Err(GateSourceError::ShortLine {
                        line: joined.clone(),
                    });
                }
                let inst = words[0];
                let gate = words[2];
                let inner = format!("{gate}__riage_gs_{inst}");
                let mut w: Vec<String> = words.iter().map(|s| s.to_string()).collect();
                w[2] = inner.clone();
                out.push_str(&w.join(" "));
                out.push('\n');
                out.push_str(&format!("Vriage_gs_{inst} {inner} {gate} {}", num(dvth)));
                n += 1;
            }
            _ => out.push_str(&raw),
        }
        out.push('\n');
    }
    if n == 0 {
        return Err(GateSourceError::NoPmos);
    }
    Ok((out, n))
}

/// One PMOS at DC: drain currents (A, magnitudes) and the model's own
/// `vth` and `vgsteff` (V, as BSIM4 reports them: positive for PMOS too).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct FetDc {
    /// |Id| at |Vgs| = |Vds| = VDD.
    pub id_sat_a: f64,
    /// |Id| at |Vgs| = VDD, |Vds| = [`VDS_LIN_V`].
    pub id_lin_a: f64,
    /// Threshold at |Vgs| = |Vds| = VDD.
    pub vth_v: f64,
    /// Effective gate drive Vgsteff at |Vgs| = |Vds| = VDD.
    pub vgsteff_v: f64,
}

/// |Vds| (V) of [`FetDc::id_lin_a`].
pub const VDS_LIN_V: f64 = 0.05;

/// Which mobility a DC device uses.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Mobility {
    /// The kit's model as it is.
    Kit,
    /// The kit's model with every vertical-field mobility term set to 0
    /// ([`zero_mobility_field_terms`]): `ueff = u0temp`, so `Vth` no longer
    /// enters the mobility.
    NoFieldTerms,
}

/// BSIM4 mobility parameters of the effective-field denominator (mobMod 0:
/// `1 + (UA + UC Vbseff) Eeff + UB Eeff^2 + UD (Vth / (Vgsteff + 2 Vth))^2`
/// with `Eeff = (Vgsteff + 2 Vth) / TOXE`), their temperature coefficients,
/// each also with the binning prefixes `l`, `w`, `p`.
pub const MOBILITY_FIELD_TERMS: [&str; 8] = ["ua", "ub", "uc", "ud", "ua1", "ub1", "uc1", "ud1"];

/// `block` (a model subckt block, as cut from `models_fet.spice`) with every
/// [`MOBILITY_FIELD_TERMS`] parameter (and its `l`/`w`/`p` binning forms)
/// of its `.model` cards set to 0, and how many were set. Only `+`
/// continuation lines of `.model` cards are touched; the parameters must be
/// written `name = value`.
pub fn zero_mobility_field_terms(block: &str) -> (String, usize) {
    let is_term = |w: &str| {
        let w = w.to_ascii_lowercase();
        let base = w
            .strip_prefix(['l', 'w', 'p'])
            .filter(|b| MOBILITY_FIELD_TERMS.contains(b));
        MOBILITY_FIELD_TERMS.contains(&w.as_str()) || base.is_some()
    };
    let mut out = String::with_capacity(block.len());
    let mut in_model = false;
    let mut n = 0;
    for line in block.lines() {
        let first = line.split_whitespace().next().unwrap_or("");
        if first.eq_ignore_ascii_case(".model") {
            in_model = true;
        } else if !line.starts_with('+') {
            in_model = false;
        }
        if in_model && line.starts_with('+') {
            let mut w: Vec<String> = line.split_whitespace().map(str::to_string).collect();
            let mut k = 0;
            while k + 2 < w.len() {
                if w[k + 1] == "=" && is_term(&w[k]) {
                    w[k + 2] = "0".to_string();
                    n += 1;
                    k += 3;
                } else {
                    k += 1;
                }
            }
            out.push_str(&w.join(" "));
        } else {
            out.push_str(line);
        }
        out.push('\n');
    }
    (out, n)
}

/// Prefix of the model copies without mobility field terms.
pub const NOMOB_PREFIX: &str = "riage_nomob__";

/// One transistor: kit model and size.
#[derive(Debug, Clone, PartialEq)]
pub struct FetSize {
    /// Kit model (subckt) name, e.g. `sky130_fd_pr__pfet_01v8_hvt`.
    pub model: String,
    /// Width (um).
    pub w_um: f64,
    /// Length (um).
    pub l_um: f64,
}

/// Simulates one PMOS `dev` at DC in
/// a separate `ngspice -b`, with the threshold shift in `form` and the
/// mobility in `mobility`, in a new subfolder of `run_dir`. The device sits
/// in a one-transistor netlist. With the kit's mobility it goes through the
/// same copy as a cell's: the direct check's model-copy wrapper for
/// [`ShiftForm::Delvto`], [`gate_source_netlist`] for
/// [`ShiftForm::GateSource`]. Without the field terms the device uses a copy
/// of the kit's block (`riage_nomob__<model>`, made like the direct check's
/// wrapper, with parameter `dvth`, then [`zero_mobility_field_terms`]).
pub fn pfet_dc(
    kit: &Kit,
    corner: &Corner,
    dev: &FetSize,
    form: ShiftForm,
    mobility: Mobility,
    run_dir: &Path,
) -> Result<FetDc, GateSourceError> {
    let (model, w_um, l_um) = (dev.model.as_str(), dev.w_um, dev.l_um);
    let ctx = format!(
        "PMOS {model} w={w_um} l={l_um} um at DC, corner {}, shift {}, mobility {mobility:?}",
        corner.name,
        form.label()
    );
    if !model.to_ascii_lowercase().contains("pfet") {
        return Err(DirectError::Input {
            ctx,
            what: "not a PMOS (`pfet`) model".to_string(),
        }
        .into());
    }
    let dir = call_dir(
        &ctx,
        run_dir,
        &format!("fetdc_{model}_{}_{mobility:?}", form.label()),
    )?;
    let (mut includes, fet, kit_text) = models_fet(&ctx, kit, &corner.process, model)?;
    let src = dir.join("dut_source.spice");
    let (sub, extra) = match mobility {
        Mobility::Kit => (model.to_string(), String::new()),
        Mobility::NoFieldTerms => {
            let w = direct::aged_wrapper(&kit_text, model, true).map_err(|what| {
                DirectError::Model {
                    ctx: ctx.clone(),
                    model: model.to_string(),
                    path: fet.display().to_string(),
                    what,
                }
            })?;
            let w = w.replace(direct::WRAPPER_PREFIX, NOMOB_PREFIX);
            let (w, n) = zero_mobility_field_terms(&w);
            if n == 0 {
                return Err(DirectError::Model {
                    ctx,
                    model: model.to_string(),
                    path: fet.display().to_string(),
                    what: "no mobility field term in its .model cards".to_string(),
                }
                .into());
            }
            let p = dir.join(format!("{NOMOB_PREFIX}{model}.spice"));
            write(
                &ctx,
                &p,
                &format!("* riage: {n} mobility field terms set to 0\n{w}"),
            )?;
            includes.push(p);
            let dv = match form {
                ShiftForm::Delvto(v) => v,
                _ => 0.0,
            };
            (
                format!("{NOMOB_PREFIX}{model}"),
                format!(" dvth={}", num(dv)),
            )
        }
    };
    write(
        &ctx,
        &src,
        &format!(
            ".subckt riage_fet_dut d g s b\nX1 d g s b {sub} w={} l={}{extra}\n.ends riage_fet_dut\n",
            num(w_um),
            num(l_um)
        ),
    )?;
    let form_here = match (mobility, form) {
        // The shift is already in the copy's `dvth`.
        (Mobility::NoFieldTerms, ShiftForm::Delvto(_)) => ShiftForm::Fresh,
        _ => form,
    };
    includes.extend(netlist_for(
        &ctx,
        kit,
        corner,
        &src,
        "riage_fet_dut.spice",
        form_here,
        &dir,
    )?);
    let dev = format!("m.xdut.x1.m{}", model.to_ascii_lowercase());
    let vdd = corner.vdd;
    let vars: BTreeMap<&str, String> = [
        ("MODEL", model.to_string()),
        ("W", num(w_um)),
        ("L", num(l_um)),
        ("FORM", format!("{}, mobility {mobility:?}", form.label())),
        ("INCLUDES", deck::includes(&includes)),
        ("TEMP", num(corner.temp_c)),
        ("OPTIONS", deck::OPTIONS.to_string()),
        ("VDD", num(vdd)),
        ("DEV", dev),
        ("STEP", num(VDS_LIN_V / 2.0)),
        ("VD_LIN", num(vdd - VDS_LIN_V)),
    ]
    .into_iter()
    .collect();
    let text =
        deck::render("templates/direct/fet_dc.sp", FET_DC_TEMPLATE, &vars).map_err(|source| {
            DirectError::Deck {
                ctx: ctx.clone(),
                source,
            }
        })?;
    write(&ctx, &dir.join("fet_dc.sp"), &text)?;
    let m = run_ngspice(
        &ctx,
        &dir,
        "fet_dc.sp",
        &["id_sat", "id_lin", "vth_sat", "vgsteff_sat"],
    )?;
    Ok(FetDc {
        id_sat_a: m["id_sat"].abs(),
        id_lin_a: m["id_lin"].abs(),
        vth_v: m["vth_sat"],
        vgsteff_v: m["vgsteff_sat"],
    })
}

/// The files to include for `src` (the cell or device netlist) in `form`:
/// the netlist copy `name` in `dir`, with the direct check's wrappers for
/// [`ShiftForm::Delvto`] or the gate sources for [`ShiftForm::GateSource`].
fn netlist_for(
    ctx: &str,
    kit: &Kit,
    corner: &Corner,
    src: &Path,
    name: &str,
    form: ShiftForm,
    dir: &Path,
) -> Result<Vec<std::path::PathBuf>, GateSourceError> {
    match form {
        ShiftForm::Fresh | ShiftForm::Delvto(_) => Ok(prepare_netlists(
            ctx,
            kit,
            &corner.process,
            &[(src.to_path_buf(), name.to_string())],
            &form.offset(),
            dir,
        )?),
        ShiftForm::GateSource(v) => {
            let text = read_netlist(ctx, src)?;
            let (copy, _) = gate_source_netlist(&text, v).map_err(|e| GateSourceError::Copy {
                ctx: ctx.to_string(),
                source: Box::new(e),
            })?;
            let p = dir.join(name);
            write(
                ctx,
                &p,
                &format!(
                    "* riage: copy of {} with a {} V source in series with every PMOS gate\n{copy}",
                    src.display(),
                    num(v)
                ),
            )?;
            Ok(vec![p])
        }
    }
}

/// One arc point of the direct check ([`super::direct::arc_point`]) with the PMOS
/// threshold shift in `form`: the gate-source form runs the direct check on
/// a copy of the cell netlist made by [`gate_source_netlist`] (written into a
/// new subfolder of `run_dir`), the others on the netlist itself.
pub fn arc_point_form(
    a: &DirectArc,
    slew_s: f64,
    load_f: f64,
    form: ShiftForm,
    run_dir: &Path,
) -> Result<DirectPoint, GateSourceError> {
    match form {
        ShiftForm::Fresh | ShiftForm::Delvto(_) => {
            Ok(arc_point(a, slew_s, load_f, &form.offset(), run_dir)?)
        }
        ShiftForm::GateSource(_) => {
            let full = a.kit.cell_name(a.cell_short);
            let ctx = format!(
                "cell {full}, arc {} ({}), slew {:.3} ps, load {:.4} fF, {}",
                a.arc.label(),
                a.arc.states(),
                slew_s * 1e12,
                load_f * 1e15,
                form.label()
            );
            let dir = call_dir(
                &ctx,
                run_dir,
                &format!("copy_{}_{}", a.cell_short, form.label()),
            )?;
            let files = netlist_for(
                &ctx,
                a.kit,
                a.corner,
                a.netlist,
                &format!("{full}.spice"),
                form,
                &dir,
            )?;
            let copy = DirectArc {
                netlist: &files[0],
                ..a.clone()
            };
            Ok(arc_point(&copy, slew_s, load_f, &form.offset(), run_dir)?)
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn every_pmos_gate_gets_its_own_source() {
        let n = ".subckt c A VGND VNB VPB VPWR Y\n\
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=0.65 l=0.15\n\
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26\n+ w=1 l=0.15\n\
X2 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
C0 Y VGND 0.1f\n.ends\n";
        let (t, k) = gate_source_netlist(n, 0.05).unwrap();
        assert_eq!(ShiftForm::GateSource(0.05).label(), "gatesrc50.0mV");
        assert_eq!(ShiftForm::Delvto(0.05).label(), "delvto50.0mV");
        assert_eq!(k, 2);
        assert!(t.contains("X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 ad=0.1 w=0.65 l=0.15\n"));
        assert!(
            t.contains(
                "X1 Y A__riage_gs_X1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.26 w=1 l=0.15\n\
                 Vriage_gs_X1 A__riage_gs_X1 A 5e-2\n"
            ),
            "{t}"
        );
        assert!(t.contains(
            "X2 VPWR A__riage_gs_X2 Y VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
             Vriage_gs_X2 A__riage_gs_X2 A 5e-2\n"
        ));
        assert!(t.contains("C0 Y VGND 0.1f\n.ends\n"));
    }

    #[test]
    fn mobility_field_terms_are_zeroed_in_model_cards_only() {
        let block = ".subckt p d g s b\n\
.param l = 1 w = 1 dvth = 0\n\
Mp d g s b pm.1 l = {l} w = {w}\n\
+ delvto = {-dvth+0.01}\n\
.model pm.1 pmos\n\
+ level = 54 mobmod = 0\n\
+ ua = 2.2E-11 lua = -4.6E-16 wua = 1 pua = 2\n\
+ ub = -5.4E-19 uc = -2.6E-10 ud = 0 ua1 = -1.1E-9 luc1 = 3\n\
+ u0 = 0.0071 lu0 = 1 eu = 1.67 up = 0 vth0 = -0.46\n\
.ends p\n";
        let (t, n) = zero_mobility_field_terms(block);
        assert_eq!(n, 9, "{t}");
        assert!(t.contains("+ ua = 0 lua = 0 wua = 0 pua = 0\n"), "{t}");
        assert!(
            t.contains("+ ub = 0 uc = 0 ud = 0 ua1 = 0 luc1 = 0\n"),
            "{t}"
        );
        assert!(t.contains("+ u0 = 0.0071 lu0 = 1 eu = 1.67 up = 0 vth0 = -0.46\n"));
        assert!(t.contains("+ delvto = {-dvth+0.01}\n"), "{t}");
        assert!(t.contains("+ level = 54 mobmod = 0\n"));
    }

    #[test]
    fn refuses_what_would_do_nothing_or_is_broken() {
        let nmos_only = "X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15\n";
        assert!(matches!(
            gate_source_netlist(nmos_only, 0.05),
            Err(GateSourceError::NoPmos)
        ));
        assert!(matches!(
            gate_source_netlist(nmos_only, f64::NAN),
            Err(GateSourceError::BadDvth(_))
        ));
        let short = "X1 Y A sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n";
        let e = gate_source_netlist(short, 0.05).unwrap_err();
        assert!(e.to_string().contains("X1 Y A"), "{e}");
    }
}
