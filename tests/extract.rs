//! Extraction and LVS of real sky130_fd_sc_hd cells with Magic and Netgen,
//! found through $PDK_ROOT. Each test works in its own fresh temporary run
//! folder and removes it at the end.

use std::path::{Path, PathBuf};

use riage::extract::{ExtractError, ExtractOptions, extract_cell, lvs};
use riage::kit::Kit;

mod common;

fn kit() -> Kit {
    Kit::from_env("sky130A", "sky130_fd_sc_hd")
        .expect("sky130A with sky130_fd_sc_hd under $PDK_ROOT")
}

/// A fresh, empty run folder under the system temporary directory.
fn fresh_dir(tag: &str) -> PathBuf {
    let nanos = std::time::SystemTime::now()
        .duration_since(std::time::UNIX_EPOCH)
        .unwrap()
        .as_nanos();
    let d = std::env::temp_dir().join(format!(
        "riage_extract_{tag}_{}_{nanos}",
        std::process::id()
    ));
    assert!(!d.exists());
    std::fs::create_dir_all(&d).unwrap();
    d
}

/// Every `.ext` file under `dir`, recursively.
fn ext_files(dir: &Path) -> Vec<PathBuf> {
    let mut out = Vec::new();
    let mut stack = vec![dir.to_path_buf()];
    while let Some(d) = stack.pop() {
        let Ok(rd) = std::fs::read_dir(&d) else {
            continue;
        };
        for e in rd.flatten() {
            let p = e.path();
            let Ok(ft) = e.file_type() else { continue };
            if ft.is_dir() {
                stack.push(p);
            } else if p.extension().is_some_and(|x| x == "ext") {
                out.push(p);
            }
        }
    }
    out.sort();
    out
}

fn extract_and_check(short: &str) {
    let k = kit();
    let before = ext_files(&k.root);
    let dir = fresh_dir(short);
    let x = extract_cell(&k, short, &dir, &ExtractOptions::default()).unwrap();
    assert_eq!(x.cell, k.cell_name(short));
    assert!(x.netlist.starts_with(&dir), "{}", x.netlist.display());
    assert!(!x.devices.is_empty());
    println!("{}:", x.cell);
    println!("  dev  model                         w     l     sa      sb      sd");
    for d in &x.devices {
        println!(
            "  {:4} {:28} {:5} {:5} {:7.4} {:7.4} {}",
            d.name, d.model, d.w_um, d.l_um, d.sa_um, d.sb_um, d.sd_um
        );
        assert!(d.sa_um > 0.0 && d.sb_um > 0.0, "{d:?}");
        assert_eq!(d.sd_um, 0.0);
        assert_eq!(d.pmos, d.model.contains("pfet"));
    }
    let text = std::fs::read_to_string(&x.netlist).unwrap();
    let fets = text.lines().filter(|l| l.starts_with('X')).count();
    assert_eq!(fets, x.devices.len());
    assert_eq!(text.matches(" sd=0").count(), fets, "{text}");
    // Per-finger devices: ngspice bins a device with nf > 1 by its total
    // width unless `wnflag=1`; Magic writes one instance per finger.
    assert!(!text.contains("nf="), "{text}");
    assert_ne!(x.lvs_netlist, x.netlist, "rc is the default");
    let r = lvs(&k, &x.cell, &x.lvs_netlist, &dir).unwrap();
    println!("  LVS: {}", r.summary);
    assert!(r.is_clean(), "{}: {r:?}", x.cell);
    assert!(r.summary.contains("match uniquely"), "{r:?}");
    // Magic and Netgen wrote into the run folder, never into the kit.
    assert!(dir.join(format!("{}.ext", x.cell)).is_file());
    assert_eq!(ext_files(&k.root), before, "the kit gained .ext files");
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn inv_1_extracts_and_passes_lvs() {
    extract_and_check("inv_1");
}

#[test]
fn nand2_4_extracts_and_passes_lvs() {
    extract_and_check("nand2_4");
}

#[test]
fn buf_8_extracts_and_passes_lvs() {
    extract_and_check("buf_8");
}

/// `text` with the `l=` of device `device` (its line, or a `+` line that
/// continues it) doubled; everything else kept. `None` if the device or its
/// `l=` is not found.
fn double_l(text: &str, device: &str) -> Option<String> {
    let mut lines: Vec<String> = text.lines().map(str::to_string).collect();
    let first = lines.iter().position(|l| {
        l.split_whitespace()
            .next()
            .is_some_and(|w| w.eq_ignore_ascii_case(device))
    })?;
    for k in first..lines.len() {
        if k > first && !lines[k].starts_with('+') {
            break;
        }
        let mut words: Vec<String> = lines[k].split_whitespace().map(str::to_string).collect();
        let Some(w) = words
            .iter_mut()
            .find(|w| w.len() > 2 && w[..2].eq_ignore_ascii_case("l="))
        else {
            continue;
        };
        let l: f64 = w[2..].parse().ok()?;
        *w = format!("{}={}", &w[..1], 2.0 * l);
        lines[k] = words.join(" ");
        let mut out = lines.join("\n");
        if text.ends_with('\n') {
            out.push('\n');
        }
        return Some(out);
    }
    None
}

#[test]
fn doubled_length_is_a_property_error() {
    let k = kit();
    let dir = fresh_dir("fault");
    let x = extract_cell(&k, "inv_1", &dir, &ExtractOptions::default()).unwrap();
    let good = std::fs::read_to_string(&x.lvs_netlist).unwrap();
    let bad = double_l(&good, "X0").unwrap();
    assert_ne!(good, bad);
    let bad_path = dir.join("inv_1_bad.spice");
    std::fs::write(
        &bad_path,
        format!(
            "* Deliberate test bug (tests/extract.rs): X0's L doubled in riage's\n\
             * extraction of inv_1; LVS must report it as a property error.\n{bad}"
        ),
    )
    .unwrap();
    let r = lvs(&k, &x.cell, &bad_path, &dir).unwrap();
    println!("{r:#?}");
    assert!(r.matched, "topology is unchanged: {r:?}");
    assert!(!r.is_clean());
    assert_eq!(r.property_errors.len(), 1, "{r:?}");
    let e = &r.property_errors[0];
    assert!(e.starts_with("X0 "), "{e}");
    assert!(e.contains("l layout=0.3 reference=0.15"), "{e}");
    // The untouched netlist is clean in the same folder.
    assert!(lvs(&k, &x.cell, &x.lvs_netlist, &dir).unwrap().is_clean());
    std::fs::remove_dir_all(&dir).unwrap();
}

#[test]
fn unknown_cell_is_a_clear_error() {
    let k = kit();
    let dir = fresh_dir("nocell");
    let err = extract_cell(&k, "no_such_cell_9", &dir, &ExtractOptions::default()).unwrap_err();
    let msg = err.to_string();
    println!("{msg}");
    assert!(matches!(err, ExtractError::NoLayout { .. }), "{msg}");
    assert!(msg.contains("sky130_fd_sc_hd__no_such_cell_9"), "{msg}");
    // Nothing was run, so nothing was written.
    assert_eq!(std::fs::read_dir(&dir).unwrap().count(), 0);
    std::fs::remove_dir_all(&dir).unwrap();
}

/// The RC netlist (`--extract rc`, the default) of every mission cell holds
/// the LVS-clean C-only netlist's transistors (names, models, parameters,
/// net of each terminal) and each net's C-only capacitance within
/// `RC_CAP_REL`; Magic's raw RC netlist does not (it counts capacitance
/// twice), and neither does a copy with its coupling capacitors doubled (a
/// planted data fault) or one transistor moved to another net.
#[test]
fn rc_netlists_hold_the_lvs_devices_and_count_c_once() {
    use riage::extract::RC_CAP_REL;
    use riage::extract::rc::{base_net, caps_counted_once, net_caps, same_devices};
    let k = kit();
    for short in common::MISSION_CELLS {
        let dir = fresh_dir(&format!("rc_{short}"));
        let x = extract_cell(&k, short, &dir, &ExtractOptions::default()).unwrap();
        let c = std::fs::read_to_string(&x.lvs_netlist).unwrap();
        let rc = std::fs::read_to_string(&x.netlist).unwrap();
        let r = lvs(&k, &x.cell, &x.lvs_netlist, &dir).unwrap();
        assert!(r.is_clean(), "{short}: {r:?}");
        same_devices(&c, &rc).unwrap();
        caps_counted_once(&c, &rc, RC_CAP_REL).unwrap();
        let (cc, rr) = (net_caps(&c).unwrap(), net_caps(&rc).unwrap());
        let worst = cc
            .iter()
            .map(|(n, v)| ((rr[n] - v) / v).abs())
            .fold(0.0_f64, f64::max);
        let stats = x.rc.unwrap();
        println!(
            "{short}: {} nets, worst C difference {worst:.2e}; {} raw resistors -> {} ({} nodes, {} removed exactly), {} capacitors",
            cc.len(),
            stats.raw_resistors,
            stats.resistors,
            stats.nodes,
            stats.eliminated,
            stats.capacitors
        );
        assert!(stats.resistors > 0 && stats.nodes > cc.len(), "{stats:?}");

        // Magic's own RC netlist.
        let raw = dir.join(format!("{}.magic.rc.spice", x.cell));
        let raw = std::fs::read_to_string(raw).unwrap();
        let e = caps_counted_once(&c, &raw, RC_CAP_REL).unwrap_err();
        println!("  raw extresist: {e}");
        assert!(e.contains("not counted once"), "{e}");

        // Planted data fault: coupling between two signal nets doubled.
        let supply = |n: &str| ["VPWR", "VGND", "VPB", "VNB"].contains(&base_net(n));
        let mut doubled = String::from(
            "* DELIBERATE TEST BUG (tests/extract.rs): a copy of riage's RC netlist with\n\
             * every coupling capacitor between two signal nets doubled, as raw\n\
             * extresist counts it; the capacitance-once check must refuse it.\n",
        );
        let mut n_doubled = 0;
        for l in rc.lines() {
            let w: Vec<&str> = l.split_whitespace().collect();
            if w.len() == 4 && w[0].starts_with('C') && !supply(w[1]) && !supply(w[2]) {
                let v = riage::extract::netlist::parse_value(w[3]).unwrap();
                doubled.push_str(&format!("{} {} {} {:e}\n", w[0], w[1], w[2], 2.0 * v));
                n_doubled += 1;
            } else {
                doubled.push_str(l);
                doubled.push('\n');
            }
        }
        if n_doubled > 0 {
            let e = caps_counted_once(&c, &doubled, RC_CAP_REL).unwrap_err();
            println!("  doubled coupling ({n_doubled} capacitors): {e}");
            assert!(e.contains("not counted once") && e.contains("net "), "{e}");
        } else {
            // inv_1's only coupling is A-Y through the port nodes.
            panic!("{short}: no coupling capacitor between signal nets");
        }

        // Planted data fault: the first transistor's gate on another net.
        let first = rc.lines().find(|l| l.starts_with('X')).unwrap();
        let w: Vec<&str> = first.split_whitespace().collect();
        let moved = rc.replacen(
            first,
            &first.replacen(&format!(" {} ", w[2]), " VGND ", 1),
            1,
        );
        let e = same_devices(&c, &moved).unwrap_err();
        assert!(e.contains(w[0]), "{e}");
        std::fs::remove_dir_all(&dir).unwrap();
    }
}
