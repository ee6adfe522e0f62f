//! The driver of `riage run`: a simple pool of at most `jobs` worker
//! processes, each with its own folder and its own libngspice (one thread).
//!
//! Every cell is first prepared by one `riage prep` process. Its units then
//! become ready, and a free slot takes the most expensive ready unit (by
//! [`unit::cost`], a count) plus further units of the SAME cell, most
//! expensive first, while the batch's cost stays within
//! `max(that unit's cost, ready cost / (BATCH_SHARE x jobs))`: large
//! batches while much work is left (fewer deck loads), single units at the
//! end (no worker left with a long tail). One `riage units` process measures
//! the batch after loading the cell's deck once.
//!
//! The driver polls the unit result files of running batches and prints one
//! line per finished unit with the count done and left; when every unit of
//! a cell at one offset is there it writes `<run>/<label>.json`. On a worker
//! failure it starts nothing new, lets the running workers finish (their
//! results are kept), and reports every failure with its cell and units.

use super::unit::{self, UnitKey};
use super::{CellSetup, Corner, FlowError, Plan, WorkerSpec, encode_offsets, io, read_plan};
use crate::ageing::Offset;
use crate::kit::Kit;
use std::collections::BTreeSet;
use std::io::Write as _;
use std::path::{Path, PathBuf};
use std::process::{Child, Command};

/// A batch is capped at ready cost / (BATCH_SHARE x jobs): with 1, guided
/// self-scheduling's "one worker's share of what is left". Simulated on the
/// unit times of a 1-worker run of the default job (0.18 s per process
/// start and deck load), 1 gave 64 processes and 94 % efficiency at 8
/// workers, 2 gave 98 processes and 93 %, 0.5 (batches of two shares)
/// 71 %; at 2 and 3 workers 1 and 2 were within 1 %.
pub const BATCH_SHARE: f64 = 1.0;

/// One `riage run`.
#[derive(Debug, Clone)]
pub struct Job {
    /// The `riage` executable that runs the workers.
    pub exe: PathBuf,
    pub kit: Kit,
    pub corner: String,
    /// Short cell names.
    pub cells: Vec<String>,
    pub offsets: Vec<Offset>,
    /// The run's output folder; cells go to `<out>/runs/<cell>/`.
    pub out: PathBuf,
    pub lod: bool,
    /// Resistance and capacitance, or capacitance only.
    pub parasitics: crate::extract::Parasitics,
    /// Worker processes at once (at least 1).
    pub jobs: usize,
    /// Upper bound on units per worker process (at least 1); the batch rule
    /// above applies within it.
    pub max_batch: usize,
    /// Age only these arcs of the named cells ([`super::read_sample`]);
    /// `None`: every arc of every cell.
    pub aged_sample: Option<super::AgedSample>,
}

/// What a job did.
#[derive(Debug, Clone, PartialEq)]
pub struct Summary {
    /// Units in the job.
    pub total: usize,
    /// Units measured by this run.
    pub simulated: usize,
    /// Units whose result files from an earlier run were reused.
    pub reused: usize,
    /// Worker processes started (preparations and unit batches).
    pub processes: usize,
    /// Wall time of the job (s), information only.
    pub wall_s: f64,
}

struct CellState {
    setup: CellSetup,
    run_dir: PathBuf,
    plan: Option<Plan>,
    keys: Vec<UnitKey>,
    done: BTreeSet<UnitKey>,
    /// Offsets whose `<label>.json` this run has written.
    assembled: BTreeSet<usize>,
}

impl CellState {
    fn offset_done(&self, oi: usize) -> bool {
        self.keys
            .iter()
            .filter(|k| k.offset == oi)
            .all(|k| self.done.contains(k))
    }
}

enum Task {
    Prep(usize),
    Units(usize, Vec<UnitKey>),
}

struct Running {
    task: Task,
    child: Child,
    dir: PathBuf,
    /// When it was started (for the progress line only).
    started: std::time::Instant,
}

#[derive(Debug, Clone, Copy)]
struct Ready {
    /// [`unit::cost`], a count.
    cost: f64,
    /// Index into the job's cells.
    cell: usize,
    key: UnitKey,
}

/// Takes a batch off `ready` (sorted most expensive first): the first unit,
/// then further units of its cell while the batch's cost stays within the
/// cap of [`BATCH_SHARE`], at most `max_batch` units.
fn take_batch(ready: &mut Vec<Ready>, jobs: usize, max_batch: usize) -> (usize, Vec<UnitKey>) {
    let total: f64 = ready.iter().map(|r| r.cost).sum();
    let first = ready.remove(0);
    let cap = first.cost.max(total / (BATCH_SHARE * jobs as f64));
    let mut cost = first.cost;
    let mut keys = vec![first.key];
    let mut k = 0;
    while k < ready.len() && keys.len() < max_batch {
        let r = ready[k];
        if r.cell == first.cell && cost + r.cost <= cap {
            cost += r.cost;
            keys.push(r.key);
            ready.remove(k);
        } else {
            k += 1;
        }
    }
    (first.cell, keys)
}

fn say(line: &str) {
    let mut o = std::io::stdout().lock();
    let _ = writeln!(o, "{line}");
    let _ = o.flush();
}

/// Runs a job: prepares every cell, measures every unit that has no valid
/// result yet, and writes `<out>/runs/<cell>/<label>.json` for every cell
/// and offset.
pub fn run_job(job: &Job) -> Result<Summary, FlowError> {
    let start = std::time::Instant::now();
    let corner = Corner::from_kit(&job.kit, &job.corner)?;
    let mut setups = job
        .cells
        .iter()
        .map(|c| CellSetup::new(&job.kit, &corner, c))
        .collect::<Result<Vec<_>, _>>()?;
    if let Some(sample) = &job.aged_sample {
        super::apply_sample(&mut setups, sample)?;
    }
    let mut cells = Vec::new();
    for (c, setup) in job.cells.iter().zip(setups) {
        let keys = unit::all_units(&setup, &job.offsets);
        let run_dir = std::path::absolute(job.out.join("runs").join(c)).map_err(io(&job.out))?;
        unit::remove_stale_temps(&run_dir)?;
        cells.push(CellState {
            setup,
            run_dir,
            plan: None,
            keys,
            done: BTreeSet::new(),
            assembled: BTreeSet::new(),
        });
    }
    let mut p = Pool {
        job,
        start,
        corner,
        pdk_root: std::path::absolute(&job.kit.pdk_root).map_err(io(&job.kit.pdk_root))?,
        offsets_enc: encode_offsets(&job.offsets),
        total: cells.iter().map(|c| c.keys.len()).sum(),
        cells,
        preps: Vec::new(),
        ready: Vec::new(),
        running: Vec::new(),
        failures: Vec::new(),
        simulated: 0,
        reused: 0,
        processes: 0,
    };
    p.preps = (0..p.cells.len()).rev().collect();
    let jobs = job.jobs.max(1);
    say(&format!(
        "{} units ({} cells x {} offsets), {jobs} workers",
        p.total,
        p.cells.len(),
        job.offsets.len()
    ));
    loop {
        // Start workers: preparations first, then batches of units.
        while p.failures.is_empty() && p.running.len() < jobs {
            match p.start_next(jobs) {
                Ok(true) => p.processes += 1,
                Ok(false) => break,
                Err(e) => p.failures.push(e),
            }
        }
        // Units that finished in running batches.
        for k in 0..p.running.len() {
            if let Task::Units(ci, keys) = &p.running[k].task {
                let (ci, keys) = (*ci, keys.clone());
                if let Err(e) = p.collect(ci, &keys) {
                    p.failures.push(e);
                }
            }
        }
        // Workers that ended.
        let mut k = 0;
        while k < p.running.len() {
            match p.running[k].child.try_wait() {
                Ok(Some(status)) => {
                    let r = p.running.remove(k);
                    p.ended(r, status);
                }
                Ok(None) => k += 1,
                Err(e) => {
                    let r = p.running.remove(k);
                    p.failures.push(io(&r.dir)(e));
                }
            }
        }
        if p.running.is_empty()
            && (!p.failures.is_empty() || (p.preps.is_empty() && p.ready.is_empty()))
        {
            break;
        }
        std::thread::sleep(std::time::Duration::from_millis(50));
    }
    if !p.failures.is_empty() {
        say(&format!(
            "stopped after a failure; units kept: {} simulated, {} reused; {} left",
            p.simulated,
            p.reused,
            p.total - p.simulated - p.reused
        ));
        let mut f = p.failures;
        return Err(match f.len() {
            1 => f.remove(0),
            _ => FlowError::Input(
                f.iter()
                    .map(|e| e.to_string())
                    .collect::<Vec<_>>()
                    .join("\n"),
            ),
        });
    }
    Ok(Summary {
        total: p.total,
        simulated: p.simulated,
        reused: p.reused,
        processes: p.processes,
        wall_s: start.elapsed().as_secs_f64(),
    })
}

struct Pool<'j> {
    job: &'j Job,
    start: std::time::Instant,
    corner: Corner,
    pdk_root: PathBuf,
    offsets_enc: String,
    total: usize,
    cells: Vec<CellState>,
    /// Cells still to prepare (next at the end).
    preps: Vec<usize>,
    /// Units ready to measure, most expensive first.
    ready: Vec<Ready>,
    running: Vec<Running>,
    failures: Vec<FlowError>,
    simulated: usize,
    reused: usize,
    processes: usize,
}

impl Pool<'_> {
    fn progress(&self) -> String {
        progress(
            self.simulated + self.reused,
            self.total,
            self.start.elapsed().as_secs_f64(),
        )
    }

    /// Starts the next worker, if there is work that can start.
    fn start_next(&mut self, jobs: usize) -> Result<bool, FlowError> {
        let job = self.job;
        let (task, dir, mut cmd) = if let Some(ci) = self.preps.pop() {
            let c = &self.cells[ci];
            let w = WorkerSpec {
                kit: job.kit.clone(),
                corner: job.corner.clone(),
                cell: c.setup.short.clone(),
                run_dir: c.run_dir.clone(),
                offsets: job.offsets.clone(),
                lod: job.lod,
                parasitics: job.parasitics,
            };
            (
                Task::Prep(ci),
                c.run_dir.clone(),
                prep_command(&job.exe, &w),
            )
        } else if !self.ready.is_empty() {
            let (ci, keys) = take_batch(&mut self.ready, jobs, job.max_batch.max(1));
            let c = &self.cells[ci];
            let stems: Vec<String> = keys
                .iter()
                .map(|k| k.stem(&c.setup, &job.offsets))
                .collect();
            let dir = c.run_dir.join("work").join(&stems[0]);
            let mut cmd = Command::new(&job.exe);
            cmd.arg("units")
                .arg("--run-dir")
                .arg(&c.run_dir)
                .arg("--offsets")
                .arg(&self.offsets_enc)
                .arg("--units")
                .arg(stems.join(","))
                .current_dir(&dir);
            (Task::Units(ci, keys), dir, cmd)
        } else {
            return Ok(false);
        };
        std::fs::create_dir_all(&dir).map_err(io(&dir))?;
        let name = task_name(&task);
        let outf = dir.join(format!("{name}.stdout"));
        let errf = dir.join(format!("{name}.stderr"));
        cmd.env("PDK_ROOT", &self.pdk_root)
            .stdout(std::fs::File::create(&outf).map_err(io(&outf))?)
            .stderr(std::fs::File::create(&errf).map_err(io(&errf))?);
        let child = cmd.spawn().map_err(io(&job.exe))?;
        self.running.push(Running {
            task,
            child,
            dir,
            started: std::time::Instant::now(),
        });
        Ok(true)
    }

    /// A worker ended with `status`.
    fn ended(&mut self, r: Running, status: std::process::ExitStatus) {
        match r.task {
            Task::Prep(ci) => {
                if !status.success() {
                    let e = worker_error("preparation", &self.cells[ci], &r.dir, "prep", status);
                    self.failures.push(e);
                    return;
                }
                say(&format!(
                    "{} {} prepared (extracted, LVS clean, deck loaded) in {:.1} s",
                    self.progress(),
                    self.cells[ci].setup.short,
                    r.started.elapsed().as_secs_f64()
                ));
                if let Err(e) = self.after_prep(ci) {
                    self.failures.push(e);
                }
            }
            Task::Units(ci, keys) => {
                if let Err(e) = self.collect(ci, &keys) {
                    self.failures.push(e);
                }
                let c = &self.cells[ci];
                let stem = |k: &UnitKey| k.stem(&c.setup, &self.job.offsets);
                let missing: Vec<String> = keys
                    .iter()
                    .filter(|k| !c.done.contains(k))
                    .map(stem)
                    .collect();
                if !status.success() {
                    let what = format!(
                        "the worker of units {} ({} of them without a result)",
                        keys.iter().map(stem).collect::<Vec<_>>().join(", "),
                        missing.len()
                    );
                    let e = worker_error(&what, c, &r.dir, "units", status);
                    self.failures.push(e);
                } else if !missing.is_empty() {
                    self.failures.push(FlowError::Input(format!(
                        "worker of cell {} (folder {}) exited without results for units {}",
                        c.setup.short,
                        r.dir.display(),
                        missing.join(", ")
                    )));
                }
            }
        }
    }

    /// After a cell's preparation: reads its plan, reuses every valid unit
    /// result already there (an invalid one is an error naming it), and
    /// queues the rest by cost.
    fn after_prep(&mut self, ci: usize) -> Result<(), FlowError> {
        let job = self.job;
        let c = &mut self.cells[ci];
        let plan = read_plan(&c.run_dir)?;
        let netlist = std::fs::read_to_string(&plan.netlist).map_err(io(&plan.netlist))?;
        let mut todo = Vec::new();
        for key in c.keys.clone() {
            let path = key.file(&c.run_dir, &c.setup, &job.offsets);
            let id = unit::identity(&plan, &c.setup, &job.offsets, &key);
            if unit::read_unit(&path, &id, &c.setup, &key)?.is_some() {
                self.reused += 1;
                c.done.insert(key);
                say(&format!(
                    "{} {}: reused",
                    progress(
                        self.simulated + self.reused,
                        self.total,
                        self.start.elapsed().as_secs_f64()
                    ),
                    key.describe(&c.setup, &job.offsets)
                ));
            } else {
                let wp = unit::output_pfet_width_um(&netlist, &c.setup.arcs[key.arc].output);
                let mut cost =
                    unit::cost(&c.setup, &self.corner.levels, plan.devices.len(), wp, &key);
                // A drive-case point is two transient runs (fresh, aged).
                if job.offsets[key.offset].drive.is_some() {
                    cost *= 2.0;
                }
                todo.push(Ready {
                    cost,
                    cell: ci,
                    key,
                });
            }
        }
        c.plan = Some(plan);
        self.ready.extend(todo);
        self.ready.sort_by(|a, b| {
            b.cost
                .total_cmp(&a.cost)
                .then(a.cell.cmp(&b.cell))
                .then(a.key.cmp(&b.key))
        });
        self.assemble_done(ci)
    }

    /// Reads the result files that appeared for `keys` of cell `ci` and
    /// prints a line for each, then writes any offset that is complete.
    fn collect(&mut self, ci: usize, keys: &[UnitKey]) -> Result<(), FlowError> {
        let job = self.job;
        let c = &mut self.cells[ci];
        let Some(plan) = &c.plan else {
            return Ok(());
        };
        let mut n = 0;
        for key in keys {
            if c.done.contains(key) {
                continue;
            }
            let path = key.file(&c.run_dir, &c.setup, &job.offsets);
            let id = unit::identity(plan, &c.setup, &job.offsets, key);
            let Some(r) = unit::read_unit(&path, &id, &c.setup, key)? else {
                continue;
            };
            c.done.insert(*key);
            self.simulated += 1;
            n += 1;
            say(&format!(
                "{} {}: {} point{} in {:.2} s",
                progress(
                    self.simulated + self.reused,
                    self.total,
                    self.start.elapsed().as_secs_f64()
                ),
                key.describe(&c.setup, &job.offsets),
                r.points,
                if r.points == 1 { "" } else { "s" },
                r.seconds
            ));
        }
        if n > 0 {
            self.assemble_done(ci)?;
        }
        Ok(())
    }

    /// Writes `<label>.json` for every offset of cell `ci` whose units are
    /// all done and that this run has not written yet.
    fn assemble_done(&mut self, ci: usize) -> Result<(), FlowError> {
        let job = self.job;
        let c = &mut self.cells[ci];
        let Some(plan) = &c.plan else {
            return Ok(());
        };
        for oi in 0..job.offsets.len() {
            if c.assembled.contains(&oi) || !c.offset_done(oi) {
                continue;
            }
            unit::assemble(&c.run_dir, plan, &c.setup, &job.offsets, oi)?;
            c.assembled.insert(oi);
        }
        Ok(())
    }
}

fn task_name(t: &Task) -> &'static str {
    match t {
        Task::Prep(_) => "prep",
        Task::Units(..) => "units",
    }
}

fn prep_command(exe: &Path, w: &WorkerSpec) -> Command {
    let mut cmd = Command::new(exe);
    cmd.arg("prep")
        .arg("--kit")
        .arg(&w.kit.name)
        .arg("--lib")
        .arg(&w.kit.lib)
        .arg("--corner")
        .arg(&w.corner)
        .arg("--cell")
        .arg(&w.cell)
        .arg("--run-dir")
        .arg(&w.run_dir);
    if !w.lod {
        cmd.arg("--no-lod");
    }
    cmd.arg("--extract")
        .arg(w.parasitics.name())
        .arg("--models")
        .arg(w.kit.models.name());
    cmd
}

fn worker_error(
    what: &str,
    c: &CellState,
    dir: &Path,
    name: &str,
    status: std::process::ExitStatus,
) -> FlowError {
    let errf = dir.join(format!("{name}.stderr"));
    let stderr = std::fs::read_to_string(&errf).unwrap_or_default();
    FlowError::Worker {
        what: what.to_string(),
        cell: c.setup.short.clone(),
        status: status.to_string(),
        dir: dir.display().to_string(),
        stderr: match stderr.trim() {
            "" => "(nothing on stderr)".to_string(),
            t => t.to_string(),
        },
    }
}

/// `[ 17/128, 111 left,   41.3 s]`: units done (simulated or reused) and
/// left, and the time since the job started (information only).
fn progress(done: usize, total: usize, elapsed_s: f64) -> String {
    let w = total.to_string().len();
    format!(
        "[{done:>w$}/{total}, {:>w$} left, {elapsed_s:>6.1} s]",
        total - done
    )
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::flow::UnitKind;

    fn r(cost: f64, cell: usize, row: usize) -> Ready {
        Ready {
            cost,
            cell,
            key: UnitKey {
                offset: 0,
                arc: 0,
                kind: UnitKind::Row(row),
            },
        }
    }

    #[test]
    fn batches_take_one_cell_within_a_share_of_the_ready_work() {
        // Ready work 40, 2 workers: a batch holds at most 40 / 2 = 20, or
        // its first unit alone if that is more.
        let mut ready = vec![
            r(12.0, 0, 0),
            r(9.0, 1, 0),
            r(6.0, 0, 1),
            r(5.0, 1, 1),
            r(4.0, 0, 2),
            r(4.0, 0, 3),
        ];
        let (cell, keys) = take_batch(&mut ready, 2, usize::MAX);
        assert_eq!(cell, 0);
        let rows: Vec<UnitKind> = keys.iter().map(|k| k.kind).collect();
        // 12 + 6 = 18; + 4 = 22 would pass 20.
        assert_eq!(rows, vec![UnitKind::Row(0), UnitKind::Row(1)]);
        assert_eq!(ready.len(), 4);
        // Left: 9 (cell 1), 5 (cell 1), 4, 4 (cell 0): share 22 / 2 = 11.
        let (cell, keys) = take_batch(&mut ready, 2, usize::MAX);
        assert_eq!((cell, keys.len()), (1, 1));
        // A unit dearer than the share goes alone.
        let mut big = vec![r(30.0, 0, 0), r(1.0, 0, 1)];
        assert_eq!(take_batch(&mut big, 2, usize::MAX).1.len(), 1);
        // `--max-batch 1`: one unit per process whatever the share.
        let mut small = vec![r(1.0, 0, 0), r(1.0, 0, 1), r(1.0, 0, 2)];
        assert_eq!(take_batch(&mut small, 1, 1).1.len(), 1);
        assert_eq!(take_batch(&mut small, 1, usize::MAX).1.len(), 2);
    }
}
