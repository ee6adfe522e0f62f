//! `riage` command line: `riage run` (the job) and `riage worker` (one cell in
//! its own process and run folder; started by `run`).

use riage::ageing::{self, Offset, PowerLaw};
use riage::flow::{self, WorkerSpec};
use riage::kit::Kit;
use riage::libout;
use std::collections::BTreeMap;
use std::path::PathBuf;
use std::process::ExitCode;

const USAGE: &str = "usage:
  riage run [--kit sky130A] [--lib sky130_fd_sc_hd] [--corner tt_025C_1v80]
            [--cells inv_1,nand2_4,buf_8] (--a V_PER_S^N | --example-a)
            [--n bti-1/6|bti-0.12|NUMBER] [--stress 1e5,1e7,3.15e8]
            [--out out] [--jobs N] [--no-lod]
  riage worker --kit K --lib L --corner C --cell CELL --run-dir DIR
            --offsets label:dvth:stress:target,... [--netlist FILE] [--no-lod]

The kit is found through $PDK_ROOT. A (V/s^n) is the user's: the kit carries no
ageing data. --example-a uses A = 0.002 V/s^n and labels every output EXAMPLE.";

/// Example ageing prefactor (V/s^n), labelled as such wherever it is used.
const EXAMPLE_A: f64 = 0.002;

fn parse_args(args: &[String]) -> Result<BTreeMap<String, String>, String> {
    let mut m = BTreeMap::new();
    let mut k = 0;
    while k < args.len() {
        let a = &args[k];
        let Some(name) = a.strip_prefix("--") else {
            return Err(format!("unexpected argument `{a}`"));
        };
        if matches!(name, "no-lod" | "example-a") {
            m.insert(name.to_string(), "1".to_string());
            k += 1;
            continue;
        }
        let v = args
            .get(k + 1)
            .ok_or_else(|| format!("option --{name} needs a value"))?;
        m.insert(name.to_string(), v.clone());
        k += 2;
    }
    Ok(m)
}

fn floats(s: &str, what: &str) -> Result<Vec<f64>, String> {
    s.split(',')
        .filter(|x| !x.is_empty())
        .map(|x| {
            x.parse::<f64>()
                .map_err(|_| format!("{what}: `{x}` is not a number"))
        })
        .collect()
}

fn run(opts: &BTreeMap<String, String>) -> Result<(), String> {
    let allowed = [
        "kit",
        "lib",
        "corner",
        "cells",
        "a",
        "example-a",
        "n",
        "stress",
        "out",
        "jobs",
        "no-lod",
    ];
    if let Some(k) = opts.keys().find(|k| !allowed.contains(&k.as_str())) {
        return Err(format!("unknown option --{k}"));
    }
    let get = |k: &str, d: &str| opts.get(k).cloned().unwrap_or_else(|| d.to_string());
    let kit = Kit::from_env(&get("kit", "sky130A"), &get("lib", "sky130_fd_sc_hd"))
        .map_err(|e| e.to_string())?;
    let corner = get("corner", "tt_025C_1v80");
    // Check the corner (kit Liberty header, model files) before any work.
    flow::Corner::from_kit(&kit, &corner).map_err(|e| e.to_string())?;
    let cells: Vec<String> = get("cells", "inv_1,nand2_4,buf_8")
        .split(',')
        .filter(|s| !s.is_empty())
        .map(str::to_string)
        .collect();
    for c in &cells {
        riage::cells::spec(c).map_err(|e| e.to_string())?;
    }
    let n = ageing::parse_exponent(&get("n", "bti-1/6")).map_err(|e| e.to_string())?;
    let stress = floats(&get("stress", "1e5,1e7,3.15e8"), "--stress")?;
    let example = opts.contains_key("example-a");
    let a = match (opts.get("a"), example) {
        (Some(_), true) => return Err("give either --a or --example-a, not both".into()),
        (Some(a), false) => Some(
            a.parse::<f64>()
                .map_err(|_| format!("--a: `{a}` is not a number"))?,
        ),
        (None, true) => Some(EXAMPLE_A),
        (None, false) if stress.is_empty() => None,
        (None, false) => {
            return Err(
                "aged output needs --a (V/s^n): the kit has no ageing data, so A is yours \
                 (or --example-a for a labelled example, or --stress '' for fresh only)"
                    .into(),
            );
        }
    };
    let mut offsets = vec![Offset::fresh()];
    let law = match a {
        Some(a) => Some(PowerLaw::new(a, n).map_err(|e| e.to_string())?),
        None => None,
    };
    if let Some(law) = &law {
        for t in &stress {
            offsets.push(Offset::bti(law, *t).map_err(|e| e.to_string())?);
        }
    }
    let out = PathBuf::from(get("out", "out"));
    let jobs: usize = match opts.get("jobs") {
        Some(j) => j
            .parse()
            .map_err(|_| format!("--jobs: `{j}` is not a count"))?,
        None => std::thread::available_parallelism().map_or(1, |n| n.get()),
    };
    let lod = !opts.contains_key("no-lod");
    let specs: Vec<WorkerSpec> = cells
        .iter()
        .map(|c| WorkerSpec {
            kit: kit.clone(),
            corner: corner.clone(),
            cell: c.clone(),
            run_dir: out.join("runs").join(c),
            offsets: offsets.clone(),
            netlist: None,
            lod,
        })
        .collect();
    let exe = std::env::current_exe().map_err(|e| e.to_string())?;
    let start = std::time::Instant::now();
    flow::spawn_workers(&exe, &specs, jobs).map_err(|e| e.to_string())?;
    let ageing_note = law.map(|l| libout::AgeingNote {
        a: l.a,
        n: l.n,
        example,
    });
    let written = libout::write_libraries(
        &kit,
        &corner,
        &cells,
        &offsets,
        &out,
        ageing_note.as_ref(),
        lod,
    )
    .map_err(|e| e.to_string())?;
    for p in &written {
        println!("wrote {}", p.display());
    }
    if example && offsets.len() > 1 {
        println!("NOTE: aged libraries use the EXAMPLE A = {EXAMPLE_A} V/s^n, not kit data");
    }
    println!(
        "characterised {} cells x {} offsets in {:.1} s with {jobs} workers",
        cells.len(),
        offsets.len(),
        start.elapsed().as_secs_f64()
    );
    Ok(())
}

fn worker(opts: &BTreeMap<String, String>) -> Result<(), String> {
    let need = |k: &str| {
        opts.get(k)
            .cloned()
            .ok_or_else(|| format!("worker needs --{k}"))
    };
    let kit = Kit::from_env(&need("kit")?, &need("lib")?).map_err(|e| e.to_string())?;
    let spec = WorkerSpec {
        kit,
        corner: need("corner")?,
        cell: need("cell")?,
        run_dir: PathBuf::from(need("run-dir")?),
        offsets: flow::decode_offsets(&need("offsets")?).map_err(|e| e.to_string())?,
        netlist: opts.get("netlist").map(PathBuf::from),
        lod: !opts.contains_key("no-lod"),
    };
    flow::run_worker(&spec).map_err(|e| e.to_string())
}

fn main() -> ExitCode {
    let args: Vec<String> = std::env::args().collect();
    let args = args.get(1..).unwrap_or_default();
    let Some(cmd) = args.first() else {
        eprintln!("{USAGE}");
        return ExitCode::from(2);
    };
    let opts = match parse_args(&args[1..]) {
        Ok(o) => o,
        Err(e) => {
            eprintln!("riage: {e}\n{USAGE}");
            return ExitCode::from(2);
        }
    };
    let r = match cmd.as_str() {
        "run" => run(&opts),
        "worker" => worker(&opts),
        "-h" | "--help" | "help" => {
            println!("{USAGE}");
            Ok(())
        }
        _ => Err(format!("unknown command `{cmd}`\n{USAGE}")),
    };
    match r {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("riage: error: {e}");
            ExitCode::FAILURE
        }
    }
}
