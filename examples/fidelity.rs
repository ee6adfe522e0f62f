//! The flow study's table: `fidelity KIT.lib LABEL=OURS.lib ...` prints, per
//! cell, arc and table (default groups, as the CI gates count them), the
//! signed median error against the kit of each
//! flow's library (Markdown), then per flow the count of tables whose median
//! |error| is over 10 %, the worst median |error| and the signed medians of
//! the rising (PMOS-driven) and falling tables. Used by
//! `scripts/fidelity.sh`; the kit's library is only the reference here.
use std::collections::BTreeMap;

fn main() {
    let a: Vec<String> = std::env::args().collect();
    if a.len() < 3 {
        eprintln!("usage: fidelity KIT.lib LABEL=OURS.lib ...");
        std::process::exit(2);
    }
    let kit = std::path::Path::new(&a[1]);
    let mut flows: Vec<(String, BTreeMap<String, riage::check::TableErr>)> = Vec::new();
    for arg in &a[2..] {
        let (label, path) = arg.split_once('=').expect("LABEL=OURS.lib");
        let errs = riage::check::compare_with_kit(path.as_ref(), kit)
            .unwrap_or_else(|e| panic!("{path}: {e}"));
        if errs.is_empty() {
            panic!("{path}: no table compared");
        }
        // The default groups, as the CI gates count them (a `when` group is
        // compared with the kit's group of the same pin and sense only for
        // information).
        flows.push((
            label.to_string(),
            errs.into_iter()
                .filter(|e| !e.arc.contains(" when "))
                .map(|e| (e.key(), e))
                .collect(),
        ));
    }
    let keys: Vec<&String> = flows[0].1.keys().collect();
    for (l, f) in &flows {
        assert_eq!(
            f.keys().collect::<Vec<_>>(),
            keys,
            "{l}: not the same tables as {}",
            flows[0].0
        );
    }
    print!("| cell | arc | table |");
    for (l, _) in &flows {
        print!(" {l} |");
    }
    println!();
    print!("|---|---|---|");
    for _ in &flows {
        print!("---:|");
    }
    println!();
    for k in &keys {
        let e0 = &flows[0].1[*k];
        print!(
            "| {} | {} | {} |",
            e0.cell.trim_start_matches("sky130_fd_sc_hd__"),
            e0.arc,
            e0.table
        );
        for (_, f) in &flows {
            let e = &f[*k];
            let mark = if e.median_abs > 0.10 { "**" } else { "" };
            print!(" {mark}{:+.1}{mark} |", 100.0 * e.median_signed);
        }
        println!();
    }
    // Per cell and flow: the median of the rising and of the falling
    // tables' signed medians, and how many tables miss 10 %.
    let cells: Vec<String> = {
        let mut v: Vec<String> = flows[0].1.values().map(|e| e.cell.clone()).collect();
        v.dedup();
        v
    };
    println!();
    print!("| cell |");
    for (l, _) in &flows {
        print!(" {l}: rise / fall (over 10 %) |");
    }
    println!();
    print!("|---|");
    for _ in &flows {
        print!("---:|");
    }
    println!();
    for c in &cells {
        print!("| {} |", c.trim_start_matches("sky130_fd_sc_hd__"));
        for (_, f) in &flows {
            let of = |rise: bool| {
                median(
                    f.values()
                        .filter(|e| &e.cell == c && e.table.contains("rise") == rise)
                        .map(|e| e.median_signed)
                        .collect(),
                )
            };
            let over = f
                .values()
                .filter(|e| &e.cell == c && e.median_abs > 0.10)
                .count();
            print!(
                " {:+.1} / {:+.1} ({over}) |",
                100.0 * of(true),
                100.0 * of(false)
            );
        }
        println!();
    }
    println!();
    println!(
        "| flow | tables over 10 % | worst median \\|error\\| | median of the rise tables' signed medians | median of the fall tables' signed medians | spread of the signed medians (interquartile) |"
    );
    println!("|---|---:|---:|---:|---:|---:|");
    for (l, f) in &flows {
        let over = f.values().filter(|e| e.median_abs > 0.10).count();
        let worst = f
            .values()
            .max_by(|a, b| a.median_abs.total_cmp(&b.median_abs))
            .unwrap();
        let med = |rise: bool| {
            median(
                f.values()
                    .filter(|e| e.table.contains("rise") == rise)
                    .map(|e| e.median_signed)
                    .collect(),
            )
        };
        let mut all: Vec<f64> = f.values().map(|e| e.median_signed).collect();
        all.sort_by(f64::total_cmp);
        let q = |p: f64| all[((all.len() - 1) as f64 * p).round() as usize];
        let iqr = q(0.75) - q(0.25);
        println!(
            "| {l} | {over} of {} | {:.1} % ({} {} {}) | {:+.1} % | {:+.1} % | {:.1} points |",
            f.len(),
            100.0 * worst.median_abs,
            worst.cell.trim_start_matches("sky130_fd_sc_hd__"),
            worst.arc,
            worst.table,
            100.0 * med(true),
            100.0 * med(false),
            100.0 * iqr
        );
    }
}

/// Median of `v` (NaN when empty).
fn median(mut v: Vec<f64>) -> f64 {
    v.sort_by(f64::total_cmp);
    match v.len() {
        0 => f64::NAN,
        n if n % 2 == 1 => v[n / 2],
        n => 0.5 * (v[n / 2 - 1] + v[n / 2]),
    }
}
