//! The three-state direct measurements run for real on riage's own RC
//! extraction of sky130_fd_sc_hd__ebufn_4 (`Z = A` while `TE_B` is low, high
//! impedance while it is high), with the session's model cards, each point in
//! a separate `ngspice -b`. (Until issue 15 they ran on the kit's reference
//! netlist: without LOD or parasitics, with the binned cards, its 0->Z
//! disable delay falls from 55.0 ps at 122 ps slew to 44.0 ps at 1.5 ns.)
//!
//! Only physically certain things are asserted (positive enable delays and
//! transitions, output and enable pin capacitances between 1 fF and 30 fF, the
//! high-impedance verdicts, a 0->Z disable delay that grows with the input
//! slew). The kit's Liberty values (tt_025C_1v80) are printed beside ours,
//! for the report, never compared: the kit's characterisation conditions for
//! three-state arcs are not ours to assume.
//!
//! Every test works in its own fresh temporary run folder and removes it at
//! the end; a failing test leaves its folder for inspection. The tests take
//! one lock, so that one ngspice runs at a time.

use std::path::{Path, PathBuf};
use std::sync::{Mutex, MutexGuard, OnceLock};
use std::time::Instant;

use riage::ageing::{DeviceShift, Offset};
use riage::check::tristate::{
    Condition, TristateCell, disable_point, enable_pin_cap, enable_pin_cap_hold_s,
    enable_pin_cap_with_hold, enable_point, highz_current, hold_level_v, z_cap,
};
use riage::flow::Corner;
use riage::kit::Kit;
use riage::spec;

mod common;

const CORNER: &str = "tt_025C_1v80";
const CELL: &str = "ebufn_4";
/// The kit's Z capacitance (F, tt_025C_1v80), included in its index_2.
const KIT_Z_CAP_F: f64 = 5.204e-15;
/// The enable point: slew (s) and external load (F; the kit's index_2 of
/// 15.69 fF minus its Z capacitance).
const ENABLE_SLEW_S: f64 = 0.1224745e-9;
const ENABLE_LOAD_F: f64 = 10.48e-15;
/// The grid's middle external load (F): the kit's index_2[3] of 15.6857 fF
/// minus its Z capacitance, where the session measures pin capacitance.
const MID_LOAD_F: f64 = 10.4817e-15;
/// Kit TE_B capacitance (F, tt_025C_1v80): rise_capacitance,
/// fall_capacitance.
const KIT_TE_B_CAP_F: (f64, f64) = (7.476e-15, 6.259e-15);
/// Kit three_state_enable at that point (s): cell_rise, cell_fall.
const KIT_ENABLE: (f64, f64) = (111.3e-12, 104.0e-12);
/// Kit three_state_disable (s): (slew s, cell_rise 0->Z, cell_fall 1->Z).
const KIT_DISABLE: [(f64, f64, f64); 3] = [
    (0.01e-9, 47.6e-12, 41.4e-12),
    (0.1224745e-9, 83.8e-12, 37.6e-12),
    (1.5e-9, 152.0e-12, -70.7e-12),
];

fn kit() -> &'static Kit {
    static KIT: OnceLock<Kit> = OnceLock::new();
    KIT.get_or_init(|| {
        Kit::from_env("sky130A", "sky130_fd_sc_hd")
            .expect("sky130A with sky130_fd_sc_hd under $PDK_ROOT")
    })
}

fn corner() -> &'static Corner {
    static C: OnceLock<Corner> = OnceLock::new();
    C.get_or_init(|| Corner::from_kit(kit(), CORNER).unwrap())
}

/// One ngspice at a time across the tests of this file.
fn sim_lock() -> MutexGuard<'static, ()> {
    static LOCK: Mutex<()> = Mutex::new(());
    LOCK.lock().unwrap_or_else(|e| e.into_inner())
}

/// A fresh, empty folder under the system temporary directory.
fn fresh_dir(tag: &str) -> PathBuf {
    let nanos = std::time::SystemTime::now()
        .duration_since(std::time::UNIX_EPOCH)
        .unwrap()
        .as_nanos();
    let d = std::env::temp_dir().join(format!(
        "riage_tristate_{tag}_{}_{nanos}",
        std::process::id()
    ));
    assert!(!d.exists());
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// The `.subckt sky130_fd_sc_hd__ebufn_4 ... .ends` block of the kit's
/// SPICE library, written to `<dir>/sky130_fd_sc_hd__ebufn_4.spice`.
fn kit_netlist(dir: &Path) -> PathBuf {
    let full = kit().cell_name(CELL);
    let lib = kit()
        .root
        .join("libs.ref")
        .join(&kit().lib)
        .join("spice")
        .join(format!("{}.spice", kit().lib));
    let text = std::fs::read_to_string(&lib).unwrap_or_else(|e| panic!("{}: {e}", lib.display()));
    let mut block = Vec::new();
    let mut inside = false;
    for l in text.lines() {
        let mut w = l.split_whitespace();
        let first = w.next().unwrap_or("").to_ascii_lowercase();
        if first == ".subckt" && w.next() == Some(full.as_str()) {
            inside = true;
        }
        if inside {
            block.push(l);
            if first == ".ends" {
                break;
            }
        }
    }
    assert!(
        block.last().is_some_and(|l| l.starts_with(".ends")),
        "no complete .subckt {full} in {}",
        lib.display()
    );
    let p = dir.join(format!("{full}.spice"));
    std::fs::write(&p, block.join("\n") + "\n").unwrap();
    p
}

/// riage's own extraction of ebufn_4 (the RC netlist the session
/// simulates, `--extract rc`, the default) into `<dir>/extract/`; the
/// direct checks use the same netlist and cards as the session.
fn cell_netlist(dir: &Path) -> PathBuf {
    riage::extract::extract_cell(
        kit(),
        CELL,
        &dir.join("extract"),
        &riage::extract::ExtractOptions::default(),
    )
    .unwrap()
    .netlist
}

fn ps(s: f64) -> f64 {
    s * 1e12
}

#[test]
fn enable_rise_and_fall() {
    let _g = sim_lock();
    let run = fresh_dir("enable");
    let net = cell_netlist(&run);
    let c = TristateCell::ebufn(kit(), corner(), CELL, &net).unwrap();
    let fresh = Offset::fresh();
    for (high, kit_v) in [(true, KIT_ENABLE.0), (false, KIT_ENABLE.1)] {
        let t = Instant::now();
        let p = enable_point(
            &c,
            high,
            ENABLE_SLEW_S,
            ENABLE_LOAD_F,
            (&fresh).into(),
            &run,
        )
        .unwrap();
        eprintln!(
            "enable {} (slew {:.4} ps, load {:.2} fF): delay {:.2} ps (kit {:.1} ps), transition {:.2} ps, enable charge {:.4e} C; deck {:.2} s",
            if high { "cell_rise" } else { "cell_fall" },
            ps(ENABLE_SLEW_S),
            ENABLE_LOAD_F * 1e15,
            ps(p.delay_s),
            ps(kit_v),
            ps(p.transition_s),
            p.enable_charge_c,
            t.elapsed().as_secs_f64()
        );
        assert!(p.delay_s > 0.0 && p.transition_s > 0.0, "{p:?}");
    }
    std::fs::remove_dir_all(&run).unwrap();
}

#[test]
fn disable_rise_and_fall_at_three_slews() {
    let _g = sim_lock();
    let run = fresh_dir("disable");
    let net = cell_netlist(&run);
    let c = TristateCell::ebufn(kit(), corner(), CELL, &net).unwrap();
    let fresh = Offset::fresh();
    let vhold = hold_level_v(&corner().levels, false, corner().vdd);
    eprintln!(
        "disable: output held at {vhold} V through {} ohm",
        spec::R_HOLD_OHM_TRISTATE
    );
    let mut zero_to_z = Vec::new();
    for (slew, kit_rise, kit_fall) in KIT_DISABLE {
        for (from_high, kit_v) in [(false, kit_rise), (true, kit_fall)] {
            let t = Instant::now();
            let p =
                disable_point(&c, from_high, slew, ENABLE_LOAD_F, (&fresh).into(), &run).unwrap();
            eprintln!(
                "disable {} ({}->Z) slew {:.4} ps: delay {:.2} ps (kit {:.1} ps), I0 {:.4e} A, I_end {:.3e} A; deck {:.2} s",
                if from_high { "cell_fall" } else { "cell_rise" },
                u8::from(from_high),
                ps(slew),
                ps(p.delay_s),
                ps(kit_v),
                p.i0_a,
                p.i_end_a,
                t.elapsed().as_secs_f64()
            );
            assert!(
                spec::disable_i0_ok(p.i0_a) && spec::highz_ok(p.i_end_a),
                "{p:?}"
            );
            assert_eq!(p.i0_a > 0.0, from_high, "{p:?}");
            if !from_high {
                zero_to_z.push(p.delay_s);
            }
        }
    }
    assert!(
        zero_to_z.windows(2).all(|w| w[1] > w[0]),
        "0->Z disable delay must grow with slew: {zero_to_z:?}"
    );
    std::fs::remove_dir_all(&run).unwrap();
}

#[test]
fn z_capacitance_in_both_data_states() {
    let _g = sim_lock();
    let run = fresh_dir("zcap");
    let net = cell_netlist(&run);
    let c = TristateCell::ebufn(kit(), corner(), CELL, &net).unwrap();
    let fresh = Offset::fresh();
    for data_high in [false, true] {
        let t = Instant::now();
        let p = z_cap(&c, data_high, (&fresh).into(), &run).unwrap();
        eprintln!(
            "Z capacitance (TE_B=1, A={}): rise {:.4} fF, fall {:.4} fF, mean {:.4} fF (kit {:.3} fF); deck {:.2} s",
            u8::from(data_high),
            p.rise_f * 1e15,
            p.fall_f * 1e15,
            p.mean_f() * 1e15,
            KIT_Z_CAP_F * 1e15,
            t.elapsed().as_secs_f64()
        );
        for v in [p.rise_f, p.fall_f] {
            assert!((1e-15..=30e-15).contains(&v), "{p:?}");
        }
    }
    std::fs::remove_dir_all(&run).unwrap();
}

/// TE_B's rise and fall capacitance at the middle slew and load, with the
/// default hold after each edge and with twice it: the windows are long
/// enough when both give the same values (printed, not asserted).
#[test]
fn te_b_capacitance_at_two_holds() {
    let _g = sim_lock();
    let run = fresh_dir("pincap");
    let net = cell_netlist(&run);
    let c = TristateCell::ebufn(kit(), corner(), CELL, &net).unwrap();
    let fresh = Offset::fresh();
    let hold = enable_pin_cap_hold_s(&corner().levels, ENABLE_SLEW_S, MID_LOAD_F);
    let t = Instant::now();
    let p = enable_pin_cap(&c, ENABLE_SLEW_S, MID_LOAD_F, (&fresh).into(), &run).unwrap();
    let t_one = t.elapsed().as_secs_f64();
    let q = enable_pin_cap_with_hold(
        &c,
        ENABLE_SLEW_S,
        MID_LOAD_F,
        2.0 * hold,
        (&fresh).into(),
        &run,
    )
    .unwrap();
    eprintln!(
        "TE_B capacitance (slew {:.4} ps, load {:.4} fF, A=1): hold {:.1} ps: rise {:.4} fF, fall {:.4} fF; hold {:.1} ps: rise {:.4} fF ({:+.4} %), fall {:.4} fF ({:+.4} %); kit rise {:.3} fF, fall {:.3} fF; decks {:.2} s, {:.2} s",
        ps(ENABLE_SLEW_S),
        MID_LOAD_F * 1e15,
        ps(hold),
        p.rise_f * 1e15,
        p.fall_f * 1e15,
        ps(2.0 * hold),
        q.rise_f * 1e15,
        (q.rise_f / p.rise_f - 1.0) * 100.0,
        q.fall_f * 1e15,
        (q.fall_f / p.fall_f - 1.0) * 100.0,
        KIT_TE_B_CAP_F.0 * 1e15,
        KIT_TE_B_CAP_F.1 * 1e15,
        t_one,
        t.elapsed().as_secs_f64() - t_one
    );
    for v in [p.rise_f, p.fall_f, q.rise_f, q.fall_f] {
        assert!((1e-15..=30e-15).contains(&v), "{p:?} {q:?}");
    }
    std::fs::remove_dir_all(&run).unwrap();
}

#[test]
fn high_impedance_only_while_te_b_is_high() {
    let _g = sim_lock();
    let run = fresh_dir("highz");
    let net = cell_netlist(&run);
    let c = TristateCell::ebufn(kit(), corner(), CELL, &net).unwrap();
    let fresh = Offset::fresh();
    for te_b in [true, false] {
        let t = Instant::now();
        let h = highz_current(&c, te_b, (&fresh).into(), &run).unwrap();
        eprintln!(
            "high-Z check TE_B={}: largest |I| with A=0 {:.4e} A, with A=1 {:.4e} A, gate {} (max {:.0e} A); deck {:.2} s",
            u8::from(te_b),
            h.data_low_a,
            h.data_high_a,
            if spec::highz_ok(h.largest_a()) {
                "passes"
            } else {
                "fails"
            },
            spec::HIGHZ_CURRENT_MAX_A,
            t.elapsed().as_secs_f64()
        );
        assert_eq!(spec::highz_ok(h.largest_a()), te_b, "{h:?}");
    }
    std::fs::remove_dir_all(&run).unwrap();
}

/// A 50 mV PMOS offset written into the deck through the aged wrappers
/// slows the rising enable (the output is pulled up through PMOS devices,
/// the first of them gated by TE_B itself); the same shift given per device
/// (every PMOS 50 mV, every NMOS none) writes the same netlist, so the
/// point is the same number.
#[test]
fn aged_enable_and_disable() {
    let _g = sim_lock();
    let run = fresh_dir("aged");
    let net = cell_netlist(&run);
    let c = TristateCell::ebufn(kit(), corner(), CELL, &net).unwrap();
    let fresh = Offset::fresh();
    let aged = Offset {
        label: "p50mV".into(),
        stress_s: None,
        dvth: 0.05,
        drive: None,
    };
    let shifts: Vec<DeviceShift> = std::fs::read_to_string(&net)
        .unwrap()
        .lines()
        .filter(|l| l.starts_with('X'))
        .map(|l| {
            let w: Vec<&str> = l.split_whitespace().collect();
            let pmos = w[5].contains("pfet");
            DeviceShift {
                instance: w[0].to_string(),
                pmos,
                stage: String::new(),
                bti_v: if pmos { 0.05 } else { 0.0 },
                hci_v: 0.0,
            }
        })
        .collect();
    assert_eq!(shifts.len(), 20);
    let cond = Condition::Shifts {
        label: "pmos50mV-per-device",
        shifts: &shifts,
    };
    let t = Instant::now();
    let f = enable_point(
        &c,
        true,
        ENABLE_SLEW_S,
        ENABLE_LOAD_F,
        (&fresh).into(),
        &run,
    )
    .unwrap();
    let a = enable_point(&c, true, ENABLE_SLEW_S, ENABLE_LOAD_F, (&aged).into(), &run).unwrap();
    let s = enable_point(&c, true, ENABLE_SLEW_S, ENABLE_LOAD_F, cond, &run).unwrap();
    eprintln!(
        "enable cell_rise fresh {:.2} ps, PMOS +50 mV {:.2} ps ({:+.2} %), per-device {:.2} ps; transitions {:.2} / {:.2} ps; 3 decks {:.2} s",
        ps(f.delay_s),
        ps(a.delay_s),
        (a.delay_s / f.delay_s - 1.0) * 100.0,
        ps(s.delay_s),
        ps(f.transition_s),
        ps(a.transition_s),
        t.elapsed().as_secs_f64()
    );
    assert!(a.delay_s > f.delay_s, "{f:?} {a:?}");
    assert_eq!(a, s);
    for from_high in [false, true] {
        let f = disable_point(
            &c,
            from_high,
            ENABLE_SLEW_S,
            ENABLE_LOAD_F,
            (&fresh).into(),
            &run,
        )
        .unwrap();
        let a = disable_point(
            &c,
            from_high,
            ENABLE_SLEW_S,
            ENABLE_LOAD_F,
            (&aged).into(),
            &run,
        )
        .unwrap();
        eprintln!(
            "disable {}->Z fresh {:.2} ps, PMOS +50 mV {:.2} ps; I0 {:.4e} / {:.4e} A",
            u8::from(from_high),
            ps(f.delay_s),
            ps(a.delay_s),
            f.i0_a,
            a.i0_a
        );
    }
    std::fs::remove_dir_all(&run).unwrap();
}

/// The 0->Z disable delay on the kit's reference netlist (no LOD, no
/// parasitics) with the session's model cards, at the three slews above:
/// it should grow with the slew as on riage's extraction and in the kit's
/// tables. With the binned cards it does not (55.0 ps at 122 ps slew, 44.0
/// ps at 1.5 ns): a listed miss of UNMET.md (kind
/// `tristate-kit-netlist`), the smallest step in ps.
#[test]
fn disable_delay_on_the_kit_netlist_grows_with_slew() {
    let _g = sim_lock();
    let run = fresh_dir("disable_kitnet");
    let net = kit_netlist(&run);
    let c = TristateCell::ebufn(kit(), corner(), CELL, &net).unwrap();
    let fresh = Offset::fresh();
    let mut delays = Vec::new();
    for (slew, kit_rise, _) in KIT_DISABLE {
        let p = disable_point(&c, false, slew, ENABLE_LOAD_F, (&fresh).into(), &run).unwrap();
        eprintln!(
            "kit netlist: disable cell_rise (0->Z) slew {:.4} ps: delay {:.2} ps (kit {:.1} ps)",
            ps(slew),
            ps(p.delay_s),
            ps(kit_rise)
        );
        delays.push(p.delay_s);
    }
    assert_eq!(delays.len(), 3);
    let step = delays
        .windows(2)
        .map(|w| w[1] - w[0])
        .fold(f64::INFINITY, f64::min);
    let measured = vec![(
        "sky130_fd_sc_hd__ebufn_4 TE_B->Z three_state_disable cell_rise".to_string(),
        step,
        step > 0.0,
    )];
    common::assert_unmet_true("tristate-kit-netlist", &measured, |v| {
        format!("{:.2} ps", v * 1e12)
    });
    std::fs::remove_dir_all(&run).unwrap();
}
