//! The ngspice shared-library wrapper, run for real on the sky130 models.
//!
//! libngspice is a process-wide singleton, so everything that touches it is
//! one `#[test]` with one `Session`, in the order the steps depend on.

use std::time::Instant;

use riage::kit::Kit;
use riage::sim::{Session, SimError, Waves};

const PMOS_DELVTO: &str = "@m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[delvto]";
const VDD: f64 = 1.8;

/// The inverter deck of the brief, with the kit's tt FET models.
fn inverter_deck(kit: &Kit) -> String {
    let mut d = String::from(
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 \
         mismatch_factor=1\n",
    );
    for f in kit.fet_model_files("tt").unwrap() {
        d += &format!(".include {}\n", f.display());
    }
    d += "\
.subckt inv A VGND VNB VPB VPWR Y
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends
Xdut A VGND VGND VPWR VPWR Y inv
Vdd VPWR 0 1.8
Vss VGND 0 0
Va A 0 pulse(0 1.8 100p 20p 20p 1n 4n)
Cl Y 0 5f
.temp 25
.end
";
    d
}

/// First time after `after` (s) where `v` crosses `level` (V) going up
/// (`rising`) or down, by linear interpolation. Seconds.
fn crossing(t: &[f64], v: &[f64], level: f64, rising: bool, after: f64) -> f64 {
    for i in 1..t.len() {
        if t[i] <= after {
            continue;
        }
        let (a, b) = (v[i - 1] - level, v[i] - level);
        let hit = if rising {
            a < 0.0 && b >= 0.0
        } else {
            a > 0.0 && b <= 0.0
        };
        if hit {
            return t[i - 1] + (t[i] - t[i - 1]) * a / (a - b);
        }
    }
    panic!(
        "no {} crossing of {level} V after {after:e} s",
        if rising { "rising" } else { "falling" }
    );
}

/// Output-rising delay (input falls at ~1.13 ns): 50 % of A falling to 50 %
/// of Y rising. Returns (delay, Y crossing time), seconds.
fn rise_delay(w: &Waves) -> (f64, f64) {
    let (a, y) = (w.get("a").unwrap(), w.get("y").unwrap());
    let ta = crossing(&w.time, a, VDD / 2.0, false, 0.5e-9);
    let ty = crossing(&w.time, y, VDD / 2.0, true, ta - 50e-12);
    (ty - ta, ty)
}

/// Output-falling delay (input rises at ~0.11 ns), seconds.
fn fall_delay(w: &Waves) -> f64 {
    let (a, y) = (w.get("a").unwrap(), w.get("y").unwrap());
    let ta = crossing(&w.time, a, VDD / 2.0, true, 0.0);
    crossing(&w.time, y, VDD / 2.0, false, ta - 50e-12) - ta
}

fn run(s: &mut Session) -> Waves {
    s.tran(1e-12, 3e-9, 1e-12, &["a", "y"]).unwrap()
}

/// Resident set size of this process, bytes.
fn rss_bytes() -> u64 {
    let statm = std::fs::read_to_string("/proc/self/statm").unwrap();
    let pages: u64 = statm.split_whitespace().nth(1).unwrap().parse().unwrap();
    pages * 4096
}

#[test]
fn ngspice_session_end_to_end() {
    let kit = Kit::from_env("sky130A", "sky130_fd_sc_hd").unwrap();
    let deck = inverter_deck(&kit);

    let t0 = Instant::now();
    let mut s = Session::new().unwrap();
    let t_init = t0.elapsed();

    // 5. A second Session while one is alive is refused.
    let e = Session::new().unwrap_err();
    assert_eq!(e, SimError::AlreadyInitialised);
    assert!(e.to_string().contains("already exists"), "{e}");

    // 1. Load once, run, copy out; the output falls then rises.
    let t0 = Instant::now();
    s.load_deck(&deck).unwrap();
    let t_load = t0.elapsed();
    let t0 = Instant::now();
    let w1 = s
        .tran(1e-12, 3e-9, 1e-12, &["a", "V(Y)", "vdd#branch"])
        .unwrap();
    let t_tran = t0.elapsed();
    assert_eq!(w1.time.len(), w1.get("y").unwrap().len());
    assert!(w1.time[0] == 0.0 && *w1.time.last().unwrap() >= 3e-9 * (1.0 - 1e-12));
    assert_eq!(w1.get("v(y)").unwrap(), w1.get("Y").unwrap());
    let y = w1.get("y").unwrap();
    let at = |t: f64| y[w1.time.iter().position(|&x| x >= t).unwrap()];
    assert!(at(0.0) > 1.75, "y starts high: {}", at(0.0));
    assert!(at(0.9e-9) < 0.05, "y low after A rises: {}", at(0.9e-9));
    assert!(
        at(2.9e-9) > 1.75,
        "y high again after A falls: {}",
        at(2.9e-9)
    );
    let idd = w1.get("vdd#branch").unwrap();
    assert!(
        idd.iter().any(|&i| i < -1e-5),
        "VDD supplies charging current"
    );
    let (d_rise0, ty0) = rise_delay(&w1);
    let d_fall0 = fall_delay(&w1);
    assert!(
        d_rise0 > 5e-12 && d_rise0 < 200e-12,
        "rise delay {d_rise0:e}"
    );
    assert!(
        d_fall0 > 5e-12 && d_fall0 < 200e-12,
        "fall delay {d_fall0:e}"
    );
    // Nothing piles up: the run's plot is gone.
    assert_eq!(s.plots(), vec!["const".to_string()]);

    // 2. Read delvto, shift it, the rising output slows; undo, and the run
    // repeats exactly.
    // The binned cards (the default) carry no instance `delvto`: base 0.
    // (The continuous cards' PMOS had a fixed -0.014 V.)
    assert_eq!(kit.models, riage::kit::ModelSet::Binned);
    let base = s.param(PMOS_DELVTO).unwrap();
    assert!(base.abs() < 1e-12, "delvto {base}");
    s.alter(PMOS_DELVTO, base - 0.05).unwrap();
    assert!((s.param(PMOS_DELVTO).unwrap() - (base - 0.05)).abs() < 1e-12);
    let w2 = run(&mut s);
    let (d_rise_aged, _) = rise_delay(&w2);
    let d_fall_aged = fall_delay(&w2);
    assert!(
        d_rise_aged > d_rise0 + 1e-13,
        "aged {d_rise_aged:e} vs fresh {d_rise0:e}"
    );
    s.alter(PMOS_DELVTO, base).unwrap();
    let w3 = run(&mut s);
    let (d_rise_back, ty_back) = rise_delay(&w3);
    assert!(
        (ty_back - ty0).abs() <= 1e-15,
        "rerun crossing {ty_back:e} vs {ty0:e}"
    );
    assert_eq!(w3.time, w1.time, "identical time points after alter back");
    assert_eq!(w3.get("y").unwrap(), w1.get("y").unwrap());

    // 3. Load capacitance and the input pulse, altered.
    s.alter("cl", 10e-15).unwrap();
    let w = run(&mut s);
    let (d_rise_10f, _) = rise_delay(&w);
    assert!(
        d_rise_10f > d_rise0 * 1.3,
        "10 fF {d_rise_10f:e} vs 5 fF {d_rise0:e}"
    );
    s.alter("cl", 5e-15).unwrap();
    let pulse = [0.0, 1.8, 3e-10, 2e-11, 2e-11, 1e-9, 4e-9];
    s.alter_vector("@va[pulse]", &pulse).unwrap();
    assert_eq!(s.param_values("@va[pulse]").unwrap(), pulse.to_vec());
    let w = run(&mut s);
    let ta = crossing(&w.time, w.get("a").unwrap(), 0.9, true, 0.0);
    assert!((ta - 3.1e-10).abs() < 1e-12, "input now rises at {ta:e}");
    let (d_rise_shift, _) = rise_delay(&w);
    assert!(
        (d_rise_shift - d_rise0).abs() < 1e-12,
        "same delay, later: {d_rise_shift:e}"
    );
    s.alter_vector("@va[pulse]", &[0.0, 1.8, 1e-10, 2e-11, 2e-11, 1e-9, 4e-9])
        .unwrap();
    let (d, ty) = rise_delay(&run(&mut s));
    assert!((ty - ty0).abs() <= 1e-15 && d == d_rise0);

    // `reset` re-reads the circuit, undoing every alter.
    s.alter(PMOS_DELVTO, base - 0.05).unwrap();
    s.command("reset").unwrap();
    assert_eq!(s.param(PMOS_DELVTO).unwrap(), base);

    // 4. Errors quote ngspice.
    let e = s.alter("@nodev[w]", 1.0).unwrap_err();
    assert!(e.to_string().contains("no such device"), "{e}");
    let e = s
        .param("@m.xdut.x1.msky130_fd_pr__pfet_01v8_hvt[nopar]")
        .unwrap_err();
    assert!(e.to_string().contains("no such parameter"), "{e}");
    let e = s.command("frobnicate 1").unwrap_err();
    assert!(matches!(e, SimError::Command { .. }));
    assert!(e.to_string().contains("no such command available"), "{e}");
    let e = s.tran(1e-12, -1e-9, 0.0, &["y"]).unwrap_err();
    assert!(matches!(e, SimError::Tran { .. }));
    assert!(e.to_string().contains("TSTOP is invalid"), "{e}");
    let e = s.tran(1e-12, 1e-9, 0.0, &["y", "nonode"]).unwrap_err();
    assert!(
        matches!(&e, SimError::MissingVector { name, available }
        if name == "nonode" && available.contains(&"y".to_string())),
        "{e}"
    );
    assert_eq!(s.plots(), vec!["const".to_string()]);
    // Non-convergence: one Newton iteration per step and absurd tolerances.
    s.command("option itl4=1 reltol=1e-12 abstol=1e-22 vntol=1e-18")
        .unwrap();
    let e = s.tran(1e-12, 3e-9, 1e-12, &["y"]).unwrap_err();
    let msg = e.to_string();
    assert!(matches!(e, SimError::Tran { .. }));
    assert!(msg.contains("Timestep too small"), "{msg}");
    println!("non-convergence error:\n{msg}");
    // A deck with an undefined model.
    let bad = deck.replace("sky130_fd_pr__nfet_01v8 w", "sky130_fd_pr__nofet w");
    let e = s.load_deck(&bad).unwrap_err();
    assert!(matches!(e, SimError::Load { .. }));
    assert!(
        e.to_string().contains("unknown subckt") && e.to_string().contains("nofet"),
        "{e}"
    );
    println!("undefined-model error:\n{e}");
    let e = s.tran(1e-12, 1e-9, 0.0, &["y"]).unwrap_err();
    assert!(e.to_string().contains("circuits loaded"), "{e}");
    // A missing include file: ngspice gives up, the session restarts it.
    let bad = deck.replace("all.spice", "all_nofile.spice");
    let e = s.load_deck(&bad).unwrap_err();
    assert!(e.to_string().contains("Could not find include file"), "{e}");
    assert!(e.to_string().contains("restarted"), "{e}");
    assert!(!s.has_exited());
    s.load_deck(&deck).unwrap();
    let (_, ty) = rise_delay(&run(&mut s));
    assert!((ty - ty0).abs() <= 1e-15, "after restart {ty:e} vs {ty0:e}");

    // 6. 200 alter + tran cycles: no plots, no growth.
    let mut rss_warm = 0;
    let t0 = Instant::now();
    for i in 0..200 {
        if i == 20 {
            rss_warm = rss_bytes();
        }
        let shift = if i % 2 == 0 { -0.05 } else { 0.0 };
        s.alter(PMOS_DELVTO, base + shift).unwrap();
        let w = run(&mut s);
        let (d, _) = rise_delay(&w);
        let expect = if i % 2 == 0 { d_rise_aged } else { d_rise_back };
        assert_eq!(d, expect, "cycle {i}");
        assert_eq!(s.plots(), vec!["const".to_string()], "cycle {i}");
    }
    let t_cycles = t0.elapsed();
    let growth = rss_bytes() as i64 - rss_warm as i64;
    assert!(growth < 32 << 20, "RSS grew {growth} bytes over 180 cycles");
    s.alter(PMOS_DELVTO, base).unwrap();

    // Logs.
    assert!(!s.log_tail(5).is_empty());
    let log = s.take_log();
    assert!(log.iter().any(|l| l.contains("No. of Data Rows")));
    assert!(s.log_tail(5).is_empty());

    // op.
    let op = s.op().unwrap();
    assert!((op["vpwr"] - VDD).abs() < 1e-9 && op["y"] > 1.79, "{op:?}");

    // `quit` is in tests/sim_quit.rs: it ends ngspice for the process.

    // Last, because it is permanent: a parameter error poisons ngspice 45's
    // parameter evaluator for the rest of the process.
    let bad = deck.replace("w=0.65", "w={wnope}");
    let e = s.load_deck(&bad).unwrap_err();
    let msg = e.to_string();
    assert!(msg.contains("Undefined parameter [wnope]"), "{msg}");
    assert!(msg.contains("cannot recover"), "{msg}");
    let e = s.load_deck(&deck).unwrap_err();
    assert!(matches!(e, SimError::Exited { .. }), "{e}");
    assert!(e.to_string().contains("parameter evaluator"), "{e}");
    drop(s);
    let e = Session::new().unwrap_err();
    assert!(matches!(e, SimError::Exited { .. }), "{e}");

    println!(
        "timings: Session::new {t_init:?}, load_deck {t_load:?}, one tran (3 ns, 1 ps) {t_tran:?}, \
         200 alter+tran cycles {t_cycles:?} ({:?} each); RSS growth over 180 cycles {growth} bytes",
        t_cycles / 200
    );
    println!(
        "delvto base {base} V; rise delay fresh {d_rise0:e} s, delvto-0.05 {d_rise_aged:e} s, \
         back {d_rise_back:e} s; fall delay fresh {d_fall0:e} s, aged {d_fall_aged:e} s; \
         rise delay at 10 fF {d_rise_10f:e} s"
    );
}
