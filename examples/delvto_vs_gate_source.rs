//! What a `delvto` threshold shift does compared with a DC source of the same
//! size in series with each PMOS gate, measured with separate `ngspice -b`
//! runs and ngspice's own `.meas` (riage's direct-check machinery).
//!
//! ```sh
//! cargo run --release --example delvto_vs_gate_source [RUN_DIR]
//! ```
//!
//! 1. DC: each PMOS size of the cells, |Vgs| = VDD, fresh / `delvto` - dVth /
//!    gate source + dVth: drain currents and the model's own `vth` and
//!    `vgsteff`; once with the kit's model, once with a copy whose mobility
//!    field terms are 0. BSIM4's mobMod 0 mobility has `Vgsteff + 2 Vth` in
//!    its field term (ngspice b4v5ld.c); `delvto` raises that sum by about
//!    dVth, a gate source lowers it by about dVth. Without the field terms
//!    the two forms must give the same current.
//! 2. Transient: inv_1, nand2_4 and buf_8 extracted from layout (Magic, LOD
//!    on), every arc, the kit grid's first, middle and last input slew times
//!    its first, middle and last load; fresh, (a) `delvto` more negative by
//!    dVth on every PMOS (riage's form: model-copy wrappers, as in the direct
//!    check), (b) a dVth source in series with every PMOS gate. Prints
//!    (aged - fresh) / |fresh| of each table for both forms and their
//!    difference (a) - (b) in percentage points and in ps, per point and per
//!    cell/arc/table.
//!
//! dVth = 50 mV. Asserts only structure: without the mobility field terms
//! the forms agree at DC; both forms slow every `cell_rise` of the
//! single-stage cells; and the forms differ by at most max([`BOUND_REL`] of
//! the fresh value, [`BOUND_ABS_S`]) anywhere. The run
//! folder (default: a new one under the system temporary directory) keeps
//! every deck and ngspice's output.

use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::sync::Mutex;
use std::sync::atomic::{AtomicUsize, Ordering};

use riage::cells::{self, Arc};
use riage::check::direct::{DirectArc, DirectPoint};
use riage::check::gate_source::{FetDc, FetSize, Mobility, ShiftForm, arc_point_form, pfet_dc};
use riage::extract::{ExtractOptions, extract_cell};
use riage::flow::{self, Corner};
use riage::kit::Kit;

/// The threshold shift compared (V).
const DVTH: f64 = 0.05;

/// The two forms may differ by at most max([`BOUND_REL`] x |fresh|,
/// [`BOUND_ABS_S`]) at any point, table and arc. Measured here (50 mV, inv_1,
/// nand2_4, buf_8, 9 points per arc): at most 3.71 % of fresh (inv_1
/// cell_fall at 1.5 ns, 0.5 fF, fresh 42.3 ps) where the fresh value is not
/// near 0, and 1.21 ps where it is (nand2_4 A->Y cell_fall at 1.5 ns,
/// 0.5 fF, fresh -5.5 ps). The bound is the next whole percent above the
/// largest relative difference, with the direct check's own 2 ps for values
/// near 0: a difference beyond it would mean the forms no longer shift the
/// same threshold.
const BOUND_REL: f64 = 0.04;
/// See [`BOUND_REL`] (s).
const BOUND_ABS_S: f64 = 2e-12;

/// With the mobility field terms set to 0, the two forms' saturation
/// currents must agree within this many percentage points (the deck's
/// `reltol` is 1e-4, i.e. 0.01 %).
const NO_FIELD_AGREE_PP: f64 = 0.01;

/// Grid indices used: first, middle and last of the kit's 7.
const PICK: [usize; 3] = [0, 3, 6];

const CELLS: [&str; 3] = ["inv_1", "nand2_4", "buf_8"];

/// Cells whose output is pulled up by the shifted PMOS directly: a weaker
/// pull-up slows every `cell_rise`. (buf_8's rising output follows its first
/// stage's falling edge, which a weaker first-stage PMOS makes earlier at
/// large input slews: its aged `cell_rise` can be shorter.)
const SINGLE_STAGE: [&str; 2] = ["inv_1", "nand2_4"];

const TABLES: [&str; 4] = [
    "cell_rise",
    "cell_fall",
    "rise_transition",
    "fall_transition",
];

fn value(p: &DirectPoint, table: &str) -> f64 {
    match table {
        "cell_rise" => p.cell_rise,
        "cell_fall" => p.cell_fall,
        "rise_transition" => p.rise_transition,
        "fall_transition" => p.fall_transition,
        _ => unreachable!("{table}"),
    }
}

/// One run of the transient part.
#[derive(Debug, Clone)]
struct Job {
    cell: &'static str,
    arc: Arc,
    slew_s: f64,
    load_f: f64,
    form: ShiftForm,
}

type Key = (String, String, usize, usize);

/// One table value at one point: (aged - fresh) / |fresh| of both forms (%),
/// their difference (percentage points and s), and the point.
struct Row {
    a_pct: f64,
    b_pct: f64,
    diff_pp: f64,
    diff_s: f64,
    slew_s: f64,
    load_f: f64,
}

fn main() {
    let kit = Kit::from_env("sky130A", "sky130_fd_sc_hd")
        .expect("sky130A with sky130_fd_sc_hd under $PDK_ROOT");
    let corner = Corner::from_kit(&kit, "tt_025C_1v80").expect("corner tt_025C_1v80");
    let run: PathBuf = match std::env::args().nth(1) {
        Some(d) => PathBuf::from(d),
        None => std::env::temp_dir().join(format!("riage_delvto_{}", std::process::id())),
    };
    std::fs::create_dir_all(&run).unwrap();
    let run = std::path::absolute(&run).unwrap();
    println!("run folder: {}", run.display());
    println!("dVth = {:.0} mV, corner {}", DVTH * 1e3, corner.name);

    // Extraction (with LOD, as riage characterises).
    let mut netlists: BTreeMap<&str, PathBuf> = BTreeMap::new();
    let mut pmos_sizes: Vec<FetSize> = Vec::new();
    for c in CELLS {
        let x = extract_cell(
            &kit,
            c,
            &run.join("extract").join(c),
            &ExtractOptions::default(),
        )
        .unwrap_or_else(|e| panic!("extract {c}: {e}"));
        for d in x.devices.iter().filter(|d| d.pmos) {
            let k = FetSize {
                model: d.model.clone(),
                w_um: d.w_um,
                l_um: d.l_um,
            };
            if !pmos_sizes.contains(&k) {
                pmos_sizes.push(k);
            }
        }
        netlists.insert(c, x.netlist);
    }

    // 1. DC, with the kit's mobility and without its field terms.
    println!("\n## One PMOS at DC (|Vgs| = VDD)\n");
    println!(
        "| device | mobility | form | abs Id sat (uA) | abs Id lin (uA) | vth (V) | vgsteff (V) | vgsteff+2vth (V) | Id sat / fresh - 1 | Id lin / fresh - 1 |"
    );
    println!("|---|---|---|---|---|---|---|---|---|---|");
    for dev in &pmos_sizes {
        let (model, w, l) = (&dev.model, dev.w_um, dev.l_um);
        for mob in [Mobility::Kit, Mobility::NoFieldTerms] {
            let dc = |f| {
                pfet_dc(&kit, &corner, dev, f, mob, &run.join("dc"))
                    .unwrap_or_else(|e| panic!("{e}"))
            };
            let fresh = dc(ShiftForm::Fresh);
            let mut sat = Vec::new();
            for f in [
                ShiftForm::Fresh,
                ShiftForm::Delvto(DVTH),
                ShiftForm::GateSource(DVTH),
            ] {
                let r: FetDc = if f == ShiftForm::Fresh { fresh } else { dc(f) };
                let rs = 100.0 * (r.id_sat_a / fresh.id_sat_a - 1.0);
                sat.push(rs);
                println!(
                    "| {model} w={w} l={l} | {mob:?} | {} | {:.2} | {:.2} | {:.4} | {:.4} | {:.4} | {rs:+.2} % | {:+.2} % |",
                    f.label(),
                    r.id_sat_a * 1e6,
                    r.id_lin_a * 1e6,
                    r.vth_v,
                    r.vgsteff_v,
                    r.vgsteff_v + 2.0 * r.vth_v,
                    100.0 * (r.id_lin_a / fresh.id_lin_a - 1.0),
                );
            }
            if mob == Mobility::NoFieldTerms {
                // Without the field terms Vth no longer enters the mobility,
                // and the two forms must agree.
                assert!(
                    (sat[1] - sat[2]).abs() < NO_FIELD_AGREE_PP,
                    "{model} w={w} l={l}: without mobility field terms the forms still differ: {:+.4} % vs {:+.4} %",
                    sat[1],
                    sat[2]
                );
            }
        }
    }

    // 2. Transient jobs.
    let mut jobs = Vec::new();
    for c in CELLS {
        let full = kit.cell_name(c);
        let grid = flow::kit_grid(&kit, &corner, &full).unwrap();
        for arc in cells::arcs(cells::spec(c).unwrap()).unwrap() {
            for &i in &PICK {
                for &j in &PICK {
                    for form in [
                        ShiftForm::Fresh,
                        ShiftForm::Delvto(DVTH),
                        ShiftForm::GateSource(DVTH),
                    ] {
                        jobs.push(Job {
                            cell: c,
                            arc: arc.clone(),
                            slew_s: grid.slews[i],
                            load_f: grid.loads[j],
                            form,
                        });
                    }
                }
            }
        }
    }
    let threads = std::thread::available_parallelism()
        .map(|n| n.get())
        .unwrap_or(1);
    println!(
        "\n{} transient runs on {threads} threads (one ngspice -b each)",
        jobs.len()
    );
    let next = AtomicUsize::new(0);
    let results: Mutex<BTreeMap<(usize, String), DirectPoint>> = Mutex::new(BTreeMap::new());
    let t0 = std::time::Instant::now();
    std::thread::scope(|s| {
        for _ in 0..threads {
            s.spawn(|| {
                loop {
                    let k = next.fetch_add(1, Ordering::Relaxed);
                    let Some(j) = jobs.get(k) else { break };
                    let p = run_job(&kit, &corner, &netlists, j, &run.join("arcs"));
                    results.lock().unwrap().insert((k, j.form.label()), p);
                }
            });
        }
    });
    println!("done in {:.0} s", t0.elapsed().as_secs_f64());
    let results = results.into_inner().unwrap();

    // Points by (cell, arc, slew index, load index) and form.
    let mut by: BTreeMap<Key, BTreeMap<String, (f64, f64, DirectPoint)>> = BTreeMap::new();
    for (k, j) in jobs.iter().enumerate() {
        let grid = flow::kit_grid(&kit, &corner, &kit.cell_name(j.cell)).unwrap();
        let i = grid.slews.iter().position(|s| *s == j.slew_s).unwrap();
        let jj = grid.loads.iter().position(|l| *l == j.load_f).unwrap();
        let p = results[&(k, j.form.label())];
        by.entry((j.cell.to_string(), j.arc.label(), i, jj))
            .or_default()
            .insert(j.form.label(), (j.slew_s, j.load_f, p));
    }

    println!(
        "\n## Per point: (aged - fresh) / |fresh| (%), (a) delvto, (b) gate source; (a) - (b) in points and ps\n"
    );
    println!(
        "| cell | arc | slew (ns) | load (fF) | table | fresh (ps) | (a) delvto | (b) gate source | (a)-(b) (points) | (a)-(b) (ps) |"
    );
    println!("|---|---|---|---|---|---|---|---|---|---|");
    let (la, lb) = (
        ShiftForm::Delvto(DVTH).label(),
        ShiftForm::GateSource(DVTH).label(),
    );
    let mut summary: BTreeMap<(String, String, &str), Vec<Row>> = BTreeMap::new();
    // (|(a)-(b)| / bound, where)
    let mut worst_of_bound = (0.0f64, String::new());
    for ((cell, arc, _, _), forms) in &by {
        let (slew, load, f) = forms["fresh"];
        let a = forms[&la].2;
        let b = forms[&lb].2;
        for t in TABLES {
            let (vf, va, vb) = (value(&f, t), value(&a, t), value(&b, t));
            let ra = 100.0 * (va - vf) / vf.abs();
            let rb = 100.0 * (vb - vf) / vf.abs();
            let d = ra - rb;
            let d_s = va - vb;
            let where_ = format!(
                "{cell} {arc} {t} at {:.4} ns, {:.4} fF",
                slew * 1e9,
                load * 1e15
            );
            let of_bound = d_s.abs() / (BOUND_REL * vf.abs()).max(BOUND_ABS_S);
            if of_bound > worst_of_bound.0 {
                worst_of_bound = (of_bound, where_);
            }
            println!(
                "| {cell} | {arc} | {:.4} | {:.4} | {t} | {:.2} | {ra:+.2} % | {rb:+.2} % | {d:+.2} | {:+.2} |",
                slew * 1e9,
                load * 1e15,
                vf * 1e12,
                d_s * 1e12
            );
            if t == "cell_rise" && SINGLE_STAGE.contains(&cell.as_str()) {
                assert!(
                    ra > 0.0 && rb > 0.0,
                    "{cell} {arc} slew {slew:e} load {load:e}: cell_rise not slowed by both forms: (a) {ra:+.3} %, (b) {rb:+.3} %"
                );
            }
            summary
                .entry((cell.clone(), arc.clone(), t))
                .or_default()
                .push(Row {
                    a_pct: ra,
                    b_pct: rb,
                    diff_pp: d,
                    diff_s: d_s,
                    slew_s: slew,
                    load_f: load,
                });
        }
    }

    println!("\n## Per cell, arc and table, over the 9 points\n");
    println!(
        "| cell | arc | table | (a) delvto | (b) gate source | (a)-(b) (points) | largest abs (a)-(b) (points) at slew, load | largest abs (a)-(b) (ps) |"
    );
    println!("|---|---|---|---|---|---|---|---|");
    for ((cell, arc, t), v) in &summary {
        let mn = |f: fn(&Row) -> f64| v.iter().map(f).fold(f64::INFINITY, f64::min);
        let mx = |f: fn(&Row) -> f64| v.iter().map(f).fold(f64::NEG_INFINITY, f64::max);
        let at = v
            .iter()
            .max_by(|x, y| x.diff_pp.abs().total_cmp(&y.diff_pp.abs()))
            .unwrap();
        println!(
            "| {cell} | {arc} | {t} | {:+.2} .. {:+.2} % | {:+.2} .. {:+.2} % | {:+.2} .. {:+.2} | {:.2} at {:.4} ns, {:.4} fF | {:.2} |",
            mn(|x| x.a_pct),
            mx(|x| x.a_pct),
            mn(|x| x.b_pct),
            mx(|x| x.b_pct),
            mn(|x| x.diff_pp),
            mx(|x| x.diff_pp),
            at.diff_pp.abs(),
            at.slew_s * 1e9,
            at.load_f * 1e15,
            mx(|x| x.diff_s.abs()) * 1e12
        );
    }
    println!(
        "\nlargest |(a) - (b)| against max({:.0} % of |fresh|, {:.0} ps): {:.3} of it, {}",
        BOUND_REL * 100.0,
        BOUND_ABS_S * 1e12,
        worst_of_bound.0,
        worst_of_bound.1
    );
    assert!(
        worst_of_bound.0 <= 1.0,
        "the forms differ by more than max({BOUND_REL} of |fresh|, {BOUND_ABS_S} s): {} of it, {}",
        worst_of_bound.0,
        worst_of_bound.1
    );
}

fn run_job(
    kit: &Kit,
    corner: &Corner,
    netlists: &BTreeMap<&str, PathBuf>,
    j: &Job,
    run: &Path,
) -> DirectPoint {
    let a = DirectArc::new(kit, corner, j.cell, &netlists[j.cell], &j.arc)
        .unwrap_or_else(|e| panic!("{e}"));
    arc_point_form(&a, j.slew_s, j.load_f, j.form, run).unwrap_or_else(|e| panic!("{e}"))
}
