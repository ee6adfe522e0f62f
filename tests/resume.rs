//! A killed run loses nothing finished. `riage run` on inv_1 (fresh and one
//! stress time, one unit per worker process) is interrupted by killing one
//! of its unit workers once at least one unit result exists; the run then
//! stops with an error naming the killed worker's unit. Run again on the
//! same folder, it reuses every finished unit (it says how many), simulates
//! only the missing ones, and its tables equal those of an uninterrupted run
//! to the last digit. A truncated unit file and a unit file of another run
//! (another A, so another dVth) are then errors naming the file, which is
//! left as it was.

use riage::flow;
use std::path::{Path, PathBuf};
use std::process::{Command, Output, Stdio};

/// Polls for the first unit result, at most this many times (a count, not
/// a clock; one poll is a directory listing and a 10 ms pause).
const MAX_POLLS: usize = 100_000;

fn tmp(name: &str) -> PathBuf {
    let d = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join(name);
    let _ = std::fs::remove_dir_all(&d);
    d
}

fn run_cmd(out: &Path, a: &str) -> Command {
    let mut c = Command::new(env!("CARGO_BIN_EXE_riage"));
    c.args(["run", "--cells", "inv_1", "--a", a, "--stress", "1e7"])
        .args(["--jobs", "2", "--max-batch", "1"])
        .arg("--out")
        .arg(out);
    c
}

fn text(o: &Output) -> String {
    format!(
        "{}\n{}",
        String::from_utf8_lossy(&o.stdout),
        String::from_utf8_lossy(&o.stderr)
    )
}

fn unit_files(out: &Path) -> Vec<PathBuf> {
    let dir = out.join("runs/inv_1/units");
    let mut v: Vec<PathBuf> = match std::fs::read_dir(&dir) {
        Ok(rd) => rd
            .filter_map(|e| e.ok().map(|e| e.path()))
            .filter(|p| {
                p.file_name()
                    .is_some_and(|n| !n.to_string_lossy().starts_with('.'))
                    && p.extension().is_some_and(|x| x == "json")
            })
            .collect(),
        Err(_) => Vec::new(),
    };
    v.sort();
    v
}

/// Unit workers of `parent`: (pid, the units it was given).
fn unit_workers(parent: u32) -> Vec<(u32, Vec<String>)> {
    let mut v = Vec::new();
    let Ok(rd) = std::fs::read_dir("/proc") else {
        return v;
    };
    for e in rd.flatten() {
        let Ok(pid) = e.file_name().to_string_lossy().parse::<u32>() else {
            continue;
        };
        let Ok(stat) = std::fs::read_to_string(format!("/proc/{pid}/stat")) else {
            continue;
        };
        // `pid (comm) state ppid ...`; comm may hold spaces, so split after `)`.
        let ppid = stat
            .rsplit_once(')')
            .and_then(|(_, rest)| rest.split_whitespace().nth(1))
            .and_then(|p| p.parse::<u32>().ok());
        let cmd = std::fs::read(format!("/proc/{pid}/cmdline")).unwrap_or_default();
        let args: Vec<String> = cmd
            .split(|b| *b == 0)
            .map(|a| String::from_utf8_lossy(a).into_owned())
            .collect();
        let Some(k) = args.iter().position(|a| a == "--units") else {
            continue;
        };
        if ppid == Some(parent) && args.get(1).is_some_and(|a| a == "units") {
            let units = args.get(k + 1).cloned().unwrap_or_default();
            v.push((pid, units.split(',').map(str::to_string).collect()));
        }
    }
    v
}

fn signal(sig: &str, pid: u32) -> bool {
    Command::new("kill")
        .args([sig, &pid.to_string()])
        .status()
        .is_ok_and(|s| s.success())
}

/// Kills one unit worker of `parent` in the middle of its unit: the worker
/// is stopped (SIGSTOP), and killed only if its unit has no result yet,
/// otherwise let go on. Returns the killed worker's unit.
fn kill_a_worker_mid_unit(parent: u32, units: &Path) -> Option<String> {
    for (pid, stems) in unit_workers(parent) {
        if !signal("-STOP", pid) {
            continue;
        }
        let unfinished = stems
            .iter()
            .find(|s| !units.join(format!("{s}.json")).exists());
        match unfinished {
            Some(s) if signal("-KILL", pid) => return Some(s.clone()),
            _ => {
                signal("-CONT", pid);
            }
        }
    }
    None
}

#[test]
fn a_killed_run_resumes_with_the_same_tables() {
    // The uninterrupted reference.
    let whole = tmp("resume_whole");
    let o = run_cmd(&whole, "0.002").output().unwrap();
    assert!(o.status.success(), "{}", text(&o));
    let total = unit_files(&whole).len();
    assert_eq!(total, 16, "7 rows + 1 pin cap, x 2 offsets");

    // The interrupted run: kill one unit worker after the first result.
    let out = tmp("resume_killed");
    let mut run = run_cmd(&out, "0.002")
        .stdout(Stdio::piped())
        .stderr(Stdio::piped())
        .spawn()
        .unwrap();
    let units = out.join("runs/inv_1/units");
    let mut killed = None;
    for _ in 0..MAX_POLLS {
        if !unit_files(&out).is_empty() {
            killed = kill_a_worker_mid_unit(run.id(), &units);
            if killed.is_some() {
                break;
            }
        }
        if run.try_wait().unwrap().is_some() {
            break;
        }
        std::thread::sleep(std::time::Duration::from_millis(10));
    }
    let o = run.wait_with_output().unwrap();
    let first = text(&o);
    println!("interrupted run:\n{first}");
    let stem = killed.expect("a unit worker was killed in the middle of its unit");
    println!("killed the worker of unit {stem}");
    assert!(
        !o.status.success(),
        "the run did not fail after a worker was killed"
    );
    assert!(
        first.contains(&format!(
            "the worker of units {stem} (1 of them without a result) failed"
        )) && first.contains("SIGKILL"),
        "{first}"
    );
    assert!(
        first.contains("stopped after a failure; units kept: "),
        "{first}"
    );
    assert!(!units.join(format!("{stem}.json")).exists());
    let done = unit_files(&out).len();
    assert!(
        done >= 1 && done < total,
        "{done} of {total} units finished"
    );
    let before: Vec<(PathBuf, Vec<u8>)> = unit_files(&out)
        .into_iter()
        .map(|p| {
            let b = std::fs::read(&p).unwrap();
            (p, b)
        })
        .collect();

    // Again on the same folder: the finished units are reused, as they were.
    let o = run_cmd(&out, "0.002").output().unwrap();
    let second = text(&o);
    println!("resumed run:\n{second}");
    assert!(o.status.success(), "{second}");
    let summary = format!(
        "units: {} simulated, {done} reused, {total} in all",
        total - done
    );
    assert!(second.contains(&summary), "`{summary}` not in:\n{second}");
    assert_eq!(second.matches(": reused").count(), done, "{second}");
    for (p, b) in &before {
        assert_eq!(&std::fs::read(p).unwrap(), b, "{} changed", p.display());
    }
    assert_eq!(unit_files(&out).len(), total);

    // Same tables as the uninterrupted run, to the last digit.
    for label in ["fresh", "t1e7s"] {
        let f = format!("runs/inv_1/{label}.json");
        let a = flow::read_result(&whole.join(&f)).unwrap();
        let b = flow::read_result(&out.join(&f)).unwrap();
        assert_eq!(a, b, "{label}: resumed tables differ from the whole run's");
    }
    // No temporary file is left behind.
    let left: Vec<String> = std::fs::read_dir(out.join("runs/inv_1/units"))
        .unwrap()
        .filter_map(|e| e.ok())
        .map(|e| e.file_name().to_string_lossy().into_owned())
        .filter(|n| n.ends_with(".tmp"))
        .collect();
    assert!(left.is_empty(), "{left:?}");

    // A unit file of another run (another A, so another dVth) is an error
    // naming the first such file and what differs; nothing is overwritten.
    let o = run_cmd(&out, "0.003").output().unwrap();
    let foreign = text(&o);
    println!("rerun with another A:\n{foreign}");
    assert!(!o.status.success());
    assert!(
        foreign.contains("runs/inv_1/units/t1e7s__A-Y__")
            && foreign.contains("belongs to another run: offset.dvth_v is"),
        "{foreign}"
    );
    for (p, b) in &before {
        assert_eq!(&std::fs::read(p).unwrap(), b, "{} changed", p.display());
    }

    // A truncated unit file is an error naming it, and is left as it is.
    let victim = out.join("runs/inv_1/units/fresh__A-Y__s3.json");
    let full = std::fs::read(&victim).unwrap();
    let cut = &full[..full.len() / 2];
    std::fs::write(&victim, cut).unwrap();
    let o = run_cmd(&out, "0.002").output().unwrap();
    let trunc = text(&o);
    println!("rerun with a truncated unit file:\n{trunc}");
    assert!(!o.status.success());
    assert!(
        trunc.contains(&victim.display().to_string()) && trunc.contains("truncated or not JSON"),
        "{trunc}"
    );
    assert_eq!(std::fs::read(&victim).unwrap(), cut);
}
