//! `riage` command line: `riage run` (the job), `riage worker` (one whole
//! cell in this process and its run folder), and the two worker commands
//! `riage run` starts: `prep` (one cell's extraction, LVS and deck) and
//! `units` (a batch of one prepared cell's units).

use clap::{Args, Parser, Subcommand};
use riage::ageing::{self, Offset, PowerLaw};
use riage::flow::{self, WorkerSpec, pool};
use riage::kit::Kit;
use riage::libout;
use std::path::PathBuf;
use std::process::ExitCode;

use riage::ageing::{EXAMPLE_A, EXAMPLE_A_HCI};

const AFTER: &str = "The kit is found through $PDK_ROOT. A (V/s^n) is the user's: the kit carries \
no ageing data. --example-a uses A = 0.002 V/s^n and labels every output EXAMPLE. A_hci (--a-hci) is likewise \
yours; --example-a-hci uses A_hci = 1e-7 V/s^n for NMOS and PMOS, labelled EXAMPLE.";

#[derive(Parser)]
#[command(
    name = "riage",
    version,
    about = "Characterises standard cells with ngspice, fresh and BTI-aged, and writes Liberty.",
    after_help = AFTER,
    arg_required_else_help = true
)]
struct Cli {
    #[command(subcommand)]
    cmd: Cmd,
}

#[derive(Subcommand)]
enum Cmd {
    /// Characterise the cells, fresh and aged, and write Liberty (the job).
    ///
    /// Prepares every cell (extraction, LVS, deck), then measures every unit
    /// (one arc's table row at one offset and slew, or one pin capacitance)
    /// in worker processes, most expensive first, printing a line per
    /// finished unit. Run again on the same --out, it reuses every finished
    /// unit and simulates only the rest.
    Run(RunArgs),
    /// One whole cell in this process and run folder.
    ///
    /// Preparation, every unit in one ngspice session, and one <label>.json
    /// per offset.
    Worker(WorkerArgs),
    /// Preparation of one cell (extraction, LVS, deck, worker.json); started
    /// by `riage run`.
    #[command(hide = true)]
    Prep(PrepArgs),
    /// A batch of units of one prepared cell; started by `riage run`.
    #[command(hide = true)]
    Units(UnitsArgs),
    /// Rewrite the per-arc derate report of a finished run, without
    /// simulating.
    ///
    /// Reads RUN_DIR/runs/<cell>/<label>.json and RUN_DIR/lib/, writes
    /// RUN_DIR/report/: derate.csv, derate.json, derate.md, derate.tcl
    /// (OpenSTA set_timing_derate per cell and edge) and SVG plots.
    Report(ReportArgs),
}

#[derive(Args)]
struct ReportArgs {
    /// The run folder (the --out of `riage run`).
    run_dir: PathBuf,
}

fn report(o: ReportArgs) -> Result<(), String> {
    let written = riage::report::write_run_report(&o.run_dir).map_err(|e| e.to_string())?;
    for p in &written {
        println!("wrote {}", p.display());
    }
    Ok(())
}

#[derive(Args)]
struct RunArgs {
    /// Process kit, a folder under $PDK_ROOT.
    #[arg(long, default_value = "sky130A")]
    kit: String,
    /// Standard-cell library of the kit.
    #[arg(long, default_value = "sky130_fd_sc_hd")]
    lib: String,
    /// Liberty corner of the kit.
    #[arg(long, default_value = "tt_025C_1v80")]
    corner: String,
    /// Cells by short name, comma-separated.
    #[arg(
        long,
        default_value = "inv_1,nand2_4,buf_8,nor3_1,a2bb2oi_1,mux2_1,fa_2,ebufn_4",
        value_name = "CELL,..."
    )]
    cells: String,
    /// Ageing prefactor A (V/s^n) of dVth = A t^n; yours, not the kit's.
    #[arg(long, allow_hyphen_values = true, value_name = "V_PER_S^N")]
    a: Option<String>,
    /// Use the EXAMPLE A = 0.002 V/s^n, labelled EXAMPLE in every output.
    #[arg(long)]
    example_a: bool,
    /// Time exponent n: bti-1/6, bti-0.12 or a number.
    #[arg(long, default_value = "bti-1/6", allow_hyphen_values = true)]
    n: String,
    /// HCI prefactor A_hci (V/s^n) of dVth = A_hci (t s_stage / s_ref)^n_hci:
    /// one value for both types or `nmos:X,pmos:Y`; yours, not the kit's.
    /// Adds a drive-case (BTI + HCI) library per stress time.
    #[arg(
        long,
        allow_hyphen_values = true,
        value_name = "V_PER_S^N|nmos:X,pmos:Y"
    )]
    a_hci: Option<String>,
    /// Use the EXAMPLE A_hci = 1e-7 V/s^n for both types, labelled EXAMPLE
    /// in every output.
    #[arg(long)]
    example_a_hci: bool,
    /// HCI time exponent n_hci: hci-0.63 or a number in (0, 1].
    #[arg(long, default_value = "hci-0.63", allow_hyphen_values = true)]
    n_hci: String,
    /// Reference slew s_ref (s) at which A_hci holds [default: 1e-10].
    #[arg(long, allow_hyphen_values = true, value_name = "SECONDS")]
    s_ref: Option<String>,
    /// One fixed HCI stress condition, input slew (s) and load (F), for
    /// every grid point [default: each point's own slew and load, the use
    /// condition].
    #[arg(long, allow_hyphen_values = true, value_name = "SLEW,LOAD")]
    hci_stress: Option<String>,
    /// Stress times (s), comma-separated; empty for fresh only.
    #[arg(
        long,
        default_value = "1e5,1e7,3.15e8",
        allow_hyphen_values = true,
        value_name = "SECONDS,..."
    )]
    stress: String,
    /// Output folder (Liberty in <out>/lib, workers' folders in <out>/runs).
    #[arg(long, default_value = "out")]
    out: PathBuf,
    /// Worker processes at once [default: the cores available].
    #[arg(long, value_parser = count, allow_hyphen_values = true, value_name = "N")]
    jobs: Option<usize>,
    /// At most this many units per worker process (1: one process per
    /// unit) [default: no bound beyond the batch rule].
    #[arg(long, value_parser = count, allow_hyphen_values = true, value_name = "N")]
    max_batch: Option<usize>,
    /// Extract without LOD parameters (sa, sb, sd).
    #[arg(long)]
    no_lod: bool,
    /// Parasitics of the simulated netlist: `rc` (Magic's resistive
    /// extraction, capacitance counted once from the C-only extraction) or
    /// `c` (capacitance only).
    #[arg(long = "extract", default_value = "rc", value_parser = parasitics, value_name = "rc|c")]
    parasitics: riage::extract::Parasitics,
    /// FET model cards: `binned` (the kit's per-corner binned cards, as
    /// sky130.lib.spice loads them) or `continuous` (libs.tech/combined).
    #[arg(long, default_value = "binned", value_parser = models, value_name = "binned|continuous")]
    models: riage::kit::ModelSet,
    /// Age only a sample of arcs: a file of `<cell> <arc>` lines (arcs as
    /// in unit file names, e.g. `A-SUM.B=0.CIN=1`); cells it does not name
    /// are aged in full, fresh is always full.
    #[arg(long, value_name = "FILE")]
    aged_sample: Option<PathBuf>,
}

/// One cell in its own run folder: what `worker` and `prep` share.
#[derive(Args)]
struct CellArgs {
    /// Process kit, a folder under $PDK_ROOT.
    #[arg(long)]
    kit: String,
    /// Standard-cell library of the kit.
    #[arg(long)]
    lib: String,
    /// Liberty corner of the kit.
    #[arg(long)]
    corner: String,
    /// Short cell name.
    #[arg(long)]
    cell: String,
    /// The cell's run folder.
    #[arg(long)]
    run_dir: PathBuf,
    /// Extract without LOD parameters (sa, sb, sd).
    #[arg(long)]
    no_lod: bool,
    /// Parasitics of the simulated netlist: `rc` (Magic's resistive
    /// extraction, capacitance counted once from the C-only extraction) or
    /// `c` (capacitance only).
    #[arg(long = "extract", default_value = "rc", value_parser = parasitics, value_name = "rc|c")]
    parasitics: riage::extract::Parasitics,
    /// FET model cards: `binned` (the kit's per-corner binned cards, as
    /// sky130.lib.spice loads them) or `continuous` (libs.tech/combined).
    #[arg(long, default_value = "binned", value_parser = models, value_name = "binned|continuous")]
    models: riage::kit::ModelSet,
}

impl CellArgs {
    /// The worker's spec at `offsets`.
    fn spec(self, offsets: Vec<Offset>) -> Result<WorkerSpec, String> {
        Ok(WorkerSpec {
            kit: kit_of(&self.kit, &self.lib)?.with_models(self.models),
            corner: self.corner,
            cell: self.cell,
            run_dir: self.run_dir,
            offsets,
            lod: !self.no_lod,
            parasitics: self.parasitics,
        })
    }
}

#[derive(Args)]
struct WorkerArgs {
    #[command(flatten)]
    cell: CellArgs,
    /// Offsets, comma-separated: label:dvth:stress (dVth in V on every PMOS,
    /// stress time in s or `-`), and for a drive case
    /// :a_bti/n_bti/a_hci_nmos/a_hci_pmos/n_hci/s_ref with, for one fixed
    /// stress condition, /stress_slew/stress_load after it.
    #[arg(long, value_name = "LABEL:DVTH:STRESS[:DRIVE],...")]
    offsets: String,
}

#[derive(Args)]
struct PrepArgs {
    #[command(flatten)]
    cell: CellArgs,
}

#[derive(Args)]
struct UnitsArgs {
    /// The prepared cell's run folder.
    #[arg(long)]
    run_dir: PathBuf,
    #[arg(long)]
    offsets: String,
    /// Unit stems (<offset>__<arc>__s<row> or ..__cap), comma-separated.
    #[arg(long, value_name = "STEM,...")]
    units: String,
}

/// A count of at least 1 (`--jobs`, `--max-batch`).
fn count(s: &str) -> Result<usize, String> {
    s.parse::<usize>()
        .ok()
        .filter(|&n| n >= 1)
        .ok_or_else(|| format!("`{s}` is not a count: give a whole number of at least 1"))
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

fn parasitics(s: &str) -> Result<riage::extract::Parasitics, String> {
    riage::extract::Parasitics::parse(s)
}

fn models(s: &str) -> Result<riage::kit::ModelSet, String> {
    riage::kit::ModelSet::parse(s)
}

fn run(o: RunArgs) -> Result<(), String> {
    let kit = Kit::from_env(&o.kit, &o.lib)
        .map_err(|e| e.to_string())?
        .with_models(o.models);
    let corner = o.corner.clone();
    // Check the corner (kit Liberty header, model files) before any work.
    flow::Corner::from_kit(&kit, &corner).map_err(|e| e.to_string())?;
    if o.cells.trim().is_empty() {
        return Err("--cells: no cell given".into());
    }
    let mut cells: Vec<String> = Vec::new();
    for c in o.cells.split(',').map(str::trim) {
        if c.is_empty() {
            return Err(format!("--cells `{}`: empty cell name", o.cells));
        }
        riage::cells::spec(c).map_err(|e| e.to_string())?;
        if cells.iter().any(|x| x == c) {
            return Err(format!("--cells: `{c}` is given twice"));
        }
        cells.push(c.to_string());
    }
    let n = ageing::parse_exponent(&o.n).map_err(|e| e.to_string())?;
    let stress = floats(&o.stress, "--stress")?;
    for (k, t) in stress.iter().enumerate() {
        if stress[..k].contains(t) {
            return Err(format!(
                "--stress: {} s is given twice",
                riage::liberty::fmt_num(*t)
            ));
        }
    }
    let example = o.example_a;
    let a = match (&o.a, example) {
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
    let law = match a {
        Some(a) => Some(PowerLaw::new(a, n).map_err(|e| e.to_string())?),
        None => None,
    };
    if law.is_some() && stress.is_empty() {
        return Err(format!(
            "--stress is empty, so {} would age nothing: give stress times (s), \
             or leave out --a/--example-a for fresh only",
            if example { "--example-a" } else { "--a" }
        ));
    }
    let hci = hci_law(&o)?;
    let hci_example = o.example_a_hci;
    if hci.is_some() && law.is_none() {
        return Err(format!(
            "{} needs a BTI law and stress times: HCI is added on top of BTI, so give              --a (or --example-a) and --stress",
            if hci_example {
                "--example-a-hci"
            } else {
                "--a-hci"
            }
        ));
    }
    let mut offsets = vec![Offset::fresh()];
    if let Some(law) = &law {
        for t in &stress {
            offsets.push(Offset::bti(law, *t).map_err(|e| e.to_string())?);
        }
        if let Some((h, fixed)) = &hci {
            for t in &stress {
                let case = ageing::DriveCase {
                    bti: *law,
                    hci: *h,
                    stress: *fixed,
                };
                offsets.push(Offset::drive(case, *t).map_err(|e| e.to_string())?);
            }
        }
    }
    let jobs = o
        .jobs
        .unwrap_or_else(|| std::thread::available_parallelism().map_or(1, |n| n.get()));
    let lod = !o.no_lod;
    let job = pool::Job {
        exe: std::env::current_exe().map_err(|e| e.to_string())?,
        kit: kit.clone(),
        corner: corner.clone(),
        cells: cells.clone(),
        offsets: offsets.clone(),
        out: o.out.clone(),
        lod,
        parasitics: o.parasitics,
        jobs,
        max_batch: o.max_batch.unwrap_or(usize::MAX),
        aged_sample: match &o.aged_sample {
            Some(p) => Some(flow::read_sample(p).map_err(|e| e.to_string())?),
            None => None,
        },
    };
    let s = pool::run_job(&job).map_err(|e| e.to_string())?;
    let ageing_note = law.map(|l| libout::AgeingNote {
        a: l.a,
        n: l.n,
        example,
        hci_example,
    });
    let written = libout::write_libraries(
        &kit,
        &corner,
        &cells,
        &offsets,
        &o.out,
        ageing_note.as_ref(),
        riage::extract::ExtractOptions {
            lod,
            parasitics: o.parasitics,
        },
    )
    .map_err(|e| e.to_string())?;
    for p in &written {
        println!("wrote {}", p.display());
    }
    let report = riage::report::write_run_report(&o.out).map_err(|e| e.to_string())?;
    for p in &report {
        println!("wrote {}", p.display());
    }
    if example && offsets.len() > 1 {
        println!("NOTE: aged libraries use the EXAMPLE A = {EXAMPLE_A} V/s^n, not kit data");
    }
    if hci_example {
        println!(
            "NOTE: drive-case libraries use the EXAMPLE A_hci = {EXAMPLE_A_HCI:e} V/s^n, not kit data"
        );
    }
    println!(
        "units: {} simulated, {} reused, {} in all; {} worker processes",
        s.simulated, s.reused, s.total, s.processes
    );
    println!(
        "characterised {} cells x {} offsets in {:.1} s with {jobs} workers",
        cells.len(),
        offsets.len(),
        s.wall_s
    );
    Ok(())
}

/// The HCI law and the fixed stress condition (slew s, load F), if any,
/// from the HCI options; `None` without --a-hci/--example-a-hci (then the
/// other HCI options are an error).
#[allow(clippy::type_complexity)]
fn hci_law(o: &RunArgs) -> Result<Option<(ageing::HciLaw, Option<(f64, f64)>)>, String> {
    let a = match (&o.a_hci, o.example_a_hci) {
        (Some(_), true) => return Err("give either --a-hci or --example-a-hci, not both".into()),
        (Some(a), false) => ageing::parse_hci_prefactor(a).map_err(|e| format!("--a-hci: {e}"))?,
        (None, true) => ageing::HciPrefactor {
            nmos: EXAMPLE_A_HCI,
            pmos: EXAMPLE_A_HCI,
        },
        (None, false) => {
            if o.n_hci != "hci-0.63" || o.s_ref.is_some() || o.hci_stress.is_some() {
                return Err(
                    "--n-hci, --s-ref and --hci-stress set up HCI: give --a-hci (V/s^n)                      (or --example-a-hci for a labelled example)"
                        .into(),
                );
            }
            return Ok(None);
        }
    };
    let n = ageing::parse_hci_exponent(&o.n_hci).map_err(|e| format!("--n-hci: {e}"))?;
    let s_ref = match &o.s_ref {
        None => ageing::S_REF_DEFAULT_S,
        Some(s) => s
            .trim()
            .parse::<f64>()
            .map_err(|_| format!("--s-ref: `{s}` is not a number (seconds)"))?,
    };
    let law = ageing::HciLaw::new(a, n, s_ref).map_err(|e| e.to_string())?;
    let fixed = match &o.hci_stress {
        None => None,
        Some(s) => {
            let v = floats(s, "--hci-stress")?;
            let [slew, load] = v[..] else {
                return Err(format!(
                    "--hci-stress `{s}`: give SLEW,LOAD (s, F), two numbers"
                ));
            };
            if !(slew.is_finite() && slew > 0.0 && load.is_finite() && load >= 0.0) {
                return Err(format!(
                    "--hci-stress `{s}`: the slew must be positive (s) and the load not negative (F)"
                ));
            }
            Some((slew, load))
        }
    };
    Ok(Some((law, fixed)))
}

fn kit_of(kit: &str, lib: &str) -> Result<Kit, String> {
    Kit::from_env(kit, lib).map_err(|e| e.to_string())
}

fn worker(o: WorkerArgs) -> Result<(), String> {
    let offsets = flow::decode_offsets(&o.offsets).map_err(|e| e.to_string())?;
    flow::run_worker(&o.cell.spec(offsets)?).map_err(|e| e.to_string())
}

fn prep(o: PrepArgs) -> Result<(), String> {
    flow::prepare_cell(&o.cell.spec(Vec::new())?)
        .map(|_| ())
        .map_err(|e| e.to_string())
}

fn units(o: UnitsArgs) -> Result<(), String> {
    let offsets = flow::decode_offsets(&o.offsets).map_err(|e| e.to_string())?;
    let stems: Vec<String> = o
        .units
        .split(',')
        .filter(|s| !s.is_empty())
        .map(str::to_string)
        .collect();
    if stems.is_empty() {
        return Err("--units: no unit given".into());
    }
    flow::unit::run_units(&o.run_dir, &offsets, &stems, &mut |l| println!("{l}"))
        .map(|_| ())
        .map_err(|e| e.to_string())
}

fn main() -> ExitCode {
    let cli = match Cli::try_parse() {
        Ok(c) => c,
        Err(e) => {
            let _ = e.print();
            return ExitCode::from(u8::try_from(e.exit_code()).unwrap_or(2));
        }
    };
    let r = match cli.cmd {
        Cmd::Run(o) => run(o),
        Cmd::Worker(o) => worker(o),
        Cmd::Prep(o) => prep(o),
        Cmd::Units(o) => units(o),
        Cmd::Report(o) => report(o),
    };
    match r {
        Ok(()) => ExitCode::SUCCESS,
        Err(e) => {
            eprintln!("riage: error: {e}");
            ExitCode::FAILURE
        }
    }
}
