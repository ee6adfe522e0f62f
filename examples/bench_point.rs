//! Part (a) of `scripts/bench.sh`: what one characterisation point of
//! sky130_fd_sc_hd__inv_1 A->Y costs (both input edges, one transient),
//!
//! 1. in a libngspice session whose deck is already loaded (how `riage run`
//!    measures: one deck load per worker, then `alter` and `tran`);
//! 2. as one `ngspice -b` process per point with the kit's FET-only model
//!    files (the deck of the direct check, `riage::check::direct`);
//! 3. as one `ngspice -b` process per point with the kit's full
//!    `libs.tech/combined/sky130.lib.spice`, section `tt`, in place of the
//!    FET-only files (same deck otherwise).
//!
//! Usage: `cargo run --release --example bench_point -- WORK_DIR [N_FULL]`.
//! Prints Markdown table rows. Wall times are information only.

use riage::ageing::Offset;
use riage::charact::Bench;
use riage::check::direct::{self, DirectArc};
use riage::flow::{self, CellSetup, Corner, WorkerSpec};
use riage::kit::Kit;
use riage::sim::Session;
use std::error::Error;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::Instant;

type R<T> = Result<T, Box<dyn Error>>;

/// The one subfolder `direct::arc_point` made in `dir`.
fn only_subdir(dir: &Path) -> R<PathBuf> {
    let mut v: Vec<PathBuf> = std::fs::read_dir(dir)?
        .filter_map(|e| e.ok().map(|e| e.path()))
        .filter(|p| p.is_dir())
        .collect();
    if v.len() != 1 {
        return Err(format!("{}: {} subfolders, expected 1", dir.display(), v.len()).into());
    }
    Ok(v.remove(0))
}

/// `name = value` of a `.meas` result in ngspice's output.
fn meas(out: &str, name: &str) -> Option<f64> {
    out.lines().find_map(|l| {
        let (k, rest) = l.split_once('=')?;
        if k.trim() != name {
            return None;
        }
        rest.split_whitespace().next()?.parse().ok()
    })
}

/// The direct-check deck with the kit's full library (`.lib ... tt`) in
/// place of the FET-only model files and the switch parameters.
fn full_lib_deck(deck: &str, kit: &Kit) -> String {
    let combined = kit.pdk_root.join(&kit.name).join("libs.tech/combined");
    let continuous = combined.join("continuous").display().to_string();
    let mut out = Vec::new();
    let mut placed = false;
    for l in deck.lines() {
        if l.starts_with(".param MC_MM_SWITCH") {
            continue;
        }
        if l.starts_with(".include") && l.contains(&continuous) {
            if !placed {
                out.push(format!(
                    ".lib {} tt",
                    combined.join("sky130.lib.spice").display()
                ));
                placed = true;
            }
            continue;
        }
        out.push(l.to_string());
    }
    out.join("\n") + "\n"
}

fn ngspice_b(dir: &Path, deck: &str) -> R<(f64, String)> {
    let t = Instant::now();
    let o = Command::new("ngspice")
        .env("HOME", dir)
        .env("LC_ALL", "C")
        .env("OMP_NUM_THREADS", "1")
        .arg("-b")
        .arg(deck)
        .current_dir(dir)
        .stdin(Stdio::null())
        .output()?;
    let s = t.elapsed().as_secs_f64();
    if !o.status.success() {
        return Err(format!("ngspice -b {deck} in {} failed", dir.display()).into());
    }
    Ok((s, String::from_utf8_lossy(&o.stdout).into_owned()))
}

fn main() -> R<()> {
    let args: Vec<String> = std::env::args().collect();
    let work = PathBuf::from(args.get(1).map_or("target/bench", String::as_str));
    let n_full: usize = args.get(2).map_or(Ok(3), |s| s.parse())?;
    let _ = std::fs::remove_dir_all(&work);
    std::fs::create_dir_all(&work)?;
    let work = std::path::absolute(&work)?;
    let kit = Kit::from_env("sky130A", "sky130_fd_sc_hd")?;
    let corner = Corner::from_kit(&kit, "tt_025C_1v80")?;
    let setup = CellSetup::new(&kit, &corner, "inv_1")?;
    let plan = flow::prepare_cell(&WorkerSpec {
        kit: kit.clone(),
        corner: corner.name.clone(),
        cell: "inv_1".into(),
        run_dir: work.join("inv_1"),
        offsets: Vec::new(),
        lod: true,
        parasitics: riage::extract::Parasitics::default(),
    })?;
    let arc = &setup.arcs[0];
    let grid = &setup.grid;
    let n_points = grid.slews.len() * grid.loads.len();

    // 1. In session, warm deck.
    let deck = std::fs::read_to_string(&plan.deck)?;
    let mut session = Session::new()?;
    let t = Instant::now();
    session.load_deck(&deck)?;
    let load_s = t.elapsed().as_secs_f64();
    let inputs: Vec<String> = setup.spec.inputs.iter().map(|s| s.to_string()).collect();
    let mut bench = Bench::new(
        &mut session,
        &plan.cell,
        &inputs,
        corner.levels,
        corner.vdd,
        &plan.devices,
    )?;
    bench.apply(&Offset::fresh())?;
    let mid = grid.slews[grid.slews.len() / 2];
    bench.row(arc, mid, &grid.loads)?; // warm-up
    let t = Instant::now();
    for &s in &grid.slews {
        bench.row(arc, s, &grid.loads)?;
    }
    let session_s = t.elapsed().as_secs_f64() / n_points as f64;
    drop(bench);
    drop(session);

    // 2. One `ngspice -b` per point, FET-only models: every grid point.
    let darc = DirectArc::new(&kit, &corner, "inv_1", &plan.netlist, arc)?;
    let fresh = Offset::fresh();
    let mut fet_s = 0.0;
    let mut fet_points = Vec::new();
    for (i, &s) in grid.slews.iter().enumerate() {
        for (j, &c) in grid.loads.iter().enumerate() {
            let d = work.join(format!("fet_{i}_{j}"));
            let t = Instant::now();
            let p = direct::arc_point(&darc, s, c, &fresh, &d)?;
            fet_s += t.elapsed().as_secs_f64();
            fet_points.push((i, j, d, p));
        }
    }
    let fet_s = fet_s / n_points as f64;

    // 3. One `ngspice -b` per point, full library: `n_full` points spread
    // over the grid, on the FET-only decks of step 2 with the models swapped.
    let mut full_s = 0.0;
    let mut same = Vec::new();
    let step = (fet_points.len() / n_full.max(1)).max(1);
    let picked: Vec<_> = fet_points.iter().step_by(step).take(n_full).collect();
    for (i, j, d, _) in &picked {
        let sub = only_subdir(d)?;
        let text = full_lib_deck(&std::fs::read_to_string(sub.join("arc.sp"))?, &kit);
        std::fs::write(sub.join("arc_full.sp"), &text)?;
        let (_, fet_out) = ngspice_b(&sub, "arc.sp")?;
        let (s, full_out) = ngspice_b(&sub, "arc_full.sp")?;
        full_s += s;
        for name in ["d_in_rise", "d_in_fall"] {
            let a = meas(&fet_out, name).ok_or(format!("{name} missing (FET-only)"))?;
            let b = meas(&full_out, name).ok_or(format!("{name} missing (full lib)"))?;
            same.push((*i, *j, name, a, b));
        }
    }
    let full_s = full_s / picked.len() as f64;

    println!(
        "| in session, deck loaded once ({} points: the 7 x 7 grid) | {:.1} ms | 1 |",
        n_points,
        session_s * 1e3
    );
    println!(
        "| one `ngspice -b` per point, FET-only model files ({} points) | {:.1} ms | {:.1} |",
        n_points,
        fet_s * 1e3,
        fet_s / session_s
    );
    println!(
        "| one `ngspice -b` per point, full `sky130.lib.spice tt` ({} points) | {:.1} ms | {:.1} |",
        picked.len(),
        full_s * 1e3,
        full_s / session_s
    );
    println!();
    println!(
        "Loading the deck (FET-only models) into the session took {:.0} ms, once per worker process.",
        load_s * 1e3
    );
    println!();
    println!("Same point, FET-only vs full library (`ngspice -b`, `.meas`):");
    println!();
    println!("| slew (ns) | load (pF) | delay | FET-only (ps) | full lib (ps) |");
    println!("|---|---|---|---|---|");
    for (i, j, name, a, b) in same {
        println!(
            "| {} | {} | {name} | {:.4} | {:.4} |",
            riage::liberty::fmt_num(grid.slews[i] * 1e9),
            riage::liberty::fmt_num(grid.loads[j] * 1e12),
            a * 1e12,
            b * 1e12
        );
    }
    Ok(())
}
