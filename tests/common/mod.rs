//! Helpers shared by the test binaries (`mod common;` in each): reading
//! riage's Liberty back through the tools, and planting code faults
//! ([`faults`]).

pub mod faults;

use riage::check;
use riage::liberty::Library;
use std::path::Path;
use std::process::Command;

/// The eight cells of the mission, in the order `riage run` takes by
/// default.
#[allow(dead_code)]
pub const MISSION_CELLS: [&str; 8] = [
    "inv_1",
    "nand2_4",
    "buf_8",
    "nor3_1",
    "a2bb2oi_1",
    "mux2_1",
    "fa_2",
    "ebufn_4",
];

/// The marker file a seeding run leaves in its `--out`: the SHA-256 of the
/// riage executable that wrote it.
const SEED_MARK: &str = "riage-exe.sha256";

/// SHA-256 of the riage executable under test.
#[allow(dead_code)]
pub fn exe_sha256() -> String {
    riage::flow::sha256_hex(&std::fs::read(exe()).unwrap())
}

/// Marks `out`, a finished `riage run --out` of this test binary, as a seed
/// for later test binaries ([`seed_run`]).
#[allow(dead_code)]
pub fn mark_seed(out: &Path) {
    std::fs::write(out.join(SEED_MARK), exe_sha256()).unwrap();
}

/// Copies the run folders of `cells` (their extraction, and the unit files
/// of the offsets `labels`, e.g. `fresh`, `t3.15e8s`; no worker folders)
/// from `from`, a run an earlier test binary marked with [`mark_seed`],
/// into `to`, so that `riage run --out to` reuses every unit of the same
/// identity (same netlist, offset, slew and loads) and simulates only the
/// rest: riage's own resume, as after an interruption.
/// Seeds nothing when `from` is absent or was written by another riage
/// executable (its units could be stale); returns the unit files copied.
/// Cargo runs the test binaries one after another in name order
/// (`cells` before `hci` before `spine`), sharing `CARGO_TARGET_TMPDIR`.
#[allow(dead_code)]
pub fn seed_run(from: &Path, to: &Path, cells: &[&str], labels: &[&str]) -> usize {
    let mark = std::fs::read_to_string(from.join(SEED_MARK)).unwrap_or_default();
    if mark != exe_sha256() {
        println!(
            "no seed from {} (absent, or from another riage build): every unit is simulated",
            from.display()
        );
        return 0;
    }
    let mut n = 0;
    for c in cells {
        let (src, dst) = (from.join("runs").join(c), to.join("runs").join(c));
        for sub in ["extract", "units"] {
            let d = dst.join(sub);
            std::fs::create_dir_all(&d).unwrap();
            for e in std::fs::read_dir(src.join(sub)).unwrap() {
                let p = e.unwrap().path();
                let name = p.file_name().unwrap().to_string_lossy().into_owned();
                let wanted =
                    sub == "extract" || labels.iter().any(|l| name.starts_with(&format!("{l}__")));
                if p.is_file() && wanted {
                    std::fs::copy(&p, d.join(&name)).unwrap();
                    n += usize::from(sub == "units");
                }
            }
        }
    }
    println!(
        "seeded {n} unit files of {cells:?} at {labels:?} from {}",
        from.display()
    );
    n
}

/// Table `table` of `lib`'s timing of `cell` related to pin `related`, in
/// the library's own units.
#[allow(dead_code)]
pub fn lib_table<'a>(
    lib: &'a Library,
    cell: &str,
    related: &str,
    table: &str,
) -> &'a riage::liberty::Table {
    let c = lib.cells.iter().find(|c| c.name == cell).unwrap();
    let t = c
        .pins
        .iter()
        .flat_map(|p| p.timings.iter())
        .find(|t| t.related_pin == related)
        .unwrap();
    t.tables()
        .into_iter()
        .find(|(n, _)| *n == table)
        .unwrap()
        .1
        .unwrap()
}

/// [`lib_table`] evaluated at (slew s, load F) by OpenSTA's rule, in
/// seconds.
#[allow(dead_code)]
pub fn lib_lookup(
    lib: &Library,
    cell: &str,
    related: &str,
    table: &str,
    slew: f64,
    load: f64,
) -> f64 {
    let u = &lib.header.units;
    lib_table(lib, cell, related, table).lookup(slew / u.time_s, load / u.cap_f) * u.time_s
}

/// The `riage` executable of this build.
#[allow(dead_code)]
pub fn exe() -> &'static str {
    env!("CARGO_BIN_EXE_riage")
}

/// riage built with a planted fault (a patch file): see [`faults`].
#[allow(unused_imports)]
pub use faults::patched_exe;

/// Worker processes (and test threads) at once: the cores available.
#[allow(dead_code)]
pub fn jobs() -> usize {
    std::thread::available_parallelism().map_or(1, |n| n.get())
}

/// The value `make` builds, once per test binary: a failure is kept and
/// reported by every test that asks (as `what failed: ...`) instead of
/// being retried by each.
#[allow(dead_code)]
pub fn once<T: Send + Sync>(
    cell: &'static std::sync::OnceLock<Result<T, String>>,
    make: fn() -> T,
    what: &str,
) -> &'static T {
    let r = cell.get_or_init(|| {
        std::panic::catch_unwind(make).map_err(|p| {
            p.downcast_ref::<String>()
                .cloned()
                .or_else(|| p.downcast_ref::<&str>().map(|s| s.to_string()))
                .unwrap_or_else(|| "panic".to_string())
        })
    });
    match r {
        Ok(v) => v,
        Err(e) => panic!("{what} failed: {e}"),
    }
}

/// The rows of UNMET.md.
#[allow(dead_code)]
pub fn unmet() -> Vec<check::Unmet> {
    check::read_unmet(&Path::new(env!("CARGO_MANIFEST_DIR")).join("UNMET.md")).unwrap()
}

/// Fails unless the rows of `kind` in UNMET.md are exactly the misses of
/// `measured` (key, value, met), each with its value as `fmt` writes it.
#[allow(dead_code)]
pub fn assert_unmet_true(
    kind: &str,
    measured: &[(String, f64, bool)],
    fmt: impl Fn(f64) -> String,
) {
    let problems = check::unmet_consistency(&unmet(), kind, measured, fmt);
    assert!(
        problems.is_empty(),
        "UNMET.md is not true:\n{}",
        problems.join("\n")
    );
}

/// Runs `tests/sta/read_lib.tcl` on `lib` with `sta -no_init -no_splash
/// -exit` and fails unless OpenSTA exits cleanly, prints no warning or
/// error, and its output equals `tests/sta/read_lib.ok`.
#[allow(dead_code)]
pub fn opensta_reads_cleanly(lib: &Path) {
    opensta_check("read_lib", &[("RIAGE_LIB", lib)]);
}

/// Runs `tests/sta/NAME.tcl` with `sta -no_init -no_splash -exit` and the
/// environment `env`, and fails unless OpenSTA exits cleanly, prints no
/// warning or error, and its output equals `tests/sta/NAME.ok`.
#[allow(dead_code)]
pub fn opensta_check(name: &str, env: &[(&str, &Path)]) {
    opensta_check_ok(name, name, env);
}

/// [`opensta_check`] of `tests/sta/NAME.tcl` against `tests/sta/OK.ok`.
#[allow(dead_code)]
pub fn opensta_check_ok(name: &str, ok: &str, env: &[(&str, &Path)]) {
    let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/sta");
    let expected = std::fs::read_to_string(dir.join(format!("{ok}.ok"))).unwrap();
    let mut c = Command::new("sta");
    c.args(["-no_init", "-no_splash", "-exit"])
        .arg(dir.join(format!("{name}.tcl")));
    for (k, v) in env {
        c.env(k, v);
    }
    let o = c.output().unwrap();
    let text = format!(
        "{}{}",
        String::from_utf8_lossy(&o.stdout),
        String::from_utf8_lossy(&o.stderr)
    );
    let what = format!("{name} {env:?}");
    assert!(o.status.success(), "{what}: {text}");
    let bad: Vec<&str> = text
        .lines()
        .filter(|l| {
            let l = l.to_ascii_lowercase();
            l.contains("warning") || l.contains("error")
        })
        .collect();
    assert!(bad.is_empty(), "{what}: {bad:?}");
    assert_eq!(text, expected, "{what}");
}

/// One way of timing a path at the longest stress time (issue 7).
#[allow(dead_code)]
pub struct Way {
    pub name: String,
    pub lib: std::path::PathBuf,
    /// Tcl lines after the loads (a derate file or a flat derate).
    pub constraints: String,
    /// A factor on OpenSTA's arrival: a flat cell-delay derate above 2.0,
    /// which OpenSTA applies but warns about (Warning 469), is applied as
    /// this instead (the paths timed here have no net delay, so a flat
    /// cell-delay derate scales the whole arrival; checked against OpenSTA
    /// on the median rule by tests/spine.rs). 1 otherwise.
    pub scale: f64,
}

/// The ways of issue 7 for the run folder `out` (its report and fresh
/// library `fresh`, its aged library of the longest stress time `aged`):
/// (a) aged Liberty, (b) fresh + the per-cell derate file, (c) fresh + one
/// flat derate by the median and by the worst rule.
#[allow(dead_code)]
pub fn derate_ways(out: &Path, fresh: &Path, aged: &Path) -> Vec<Way> {
    use riage::report;
    let rep = report::build(out).unwrap();
    let fl = report::flat_derates(&rep);
    let src = |p: &Path| format!("source {{{}}}", p.display());
    let flat = |rule: &str, f: f64| {
        if f <= 2.0 {
            Way {
                name: format!("(c) fresh + flat {rule}"),
                lib: fresh.to_path_buf(),
                constraints: format!(
                    "set_timing_derate -cell_delay -late {}",
                    riage::liberty::fmt_num(f)
                ),
                scale: 1.0,
            }
        } else {
            Way {
                name: format!("(c) fresh + flat {rule} (x fresh arrival)"),
                lib: fresh.to_path_buf(),
                constraints: String::new(),
                scale: f,
            }
        }
    };
    println!(
        "{}: flat derates by the median rule {:.6}, by the worst rule {:.6}",
        out.display(),
        fl.median,
        fl.worst
    );
    let file = |name: &str, lib: &Path, constraints: String| Way {
        name: name.to_string(),
        lib: lib.to_path_buf(),
        constraints,
        scale: 1.0,
    };
    vec![
        file("(a) aged Liberty", aged, String::new()),
        file(
            "(b) fresh + per-cell derate file",
            fresh,
            src(&out.join("report/derate.tcl")),
        ),
        flat("median", fl.median),
        flat("worst", fl.worst),
    ]
}

/// OpenSTA's latest arrival (ns, output rises) from an edge at `inp` to
/// `outp` of `netlist` (top `top`) with `w`.
#[allow(dead_code, clippy::too_many_arguments)]
pub fn way_arrival(
    w: &Way,
    netlist: &Path,
    top: &str,
    inp: &str,
    outp: &str,
    stim: riage::sta::Stimulus,
    wd: &Path,
) -> (f64, bool) {
    let (t, rise) =
        riage::sta::arrivals_with(&w.lib, netlist, top, inp, outp, stim, &w.constraints, wd)
            .unwrap()
            .into_iter()
            .fold(None, |b: Option<(f64, bool)>, a| match b {
                Some(b) if b.0 >= a.0 => Some(b),
                _ => Some(a),
            })
            .unwrap();
    (t * w.scale, rise)
}

/// The Yosys-mapped small design (tests/cases/derate/small_mapped.v) timed
/// per output in every way of `ways`, printed as Markdown rows of the error
/// against way 0 (the aged Liberty).
#[allow(dead_code)]
pub fn small_design_costs(ways: &[Way], slew_ns: f64, load_pf: f64, wd: &Path) {
    let netlist = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/derate/small_mapped.v");
    let text = std::fs::read_to_string(&netlist).unwrap();
    let n_cells = text.matches("sky130_fd_sc_hd__").count();
    assert!(n_cells >= 50, "{n_cells} cells");
    let per_way: Vec<std::collections::BTreeMap<String, (f64, bool)>> = ways
        .iter()
        .map(|w| {
            riage::sta::endpoint_arrivals(
                &w.lib,
                &netlist,
                "small",
                slew_ns,
                load_pf,
                &w.constraints,
                wd,
            )
            .unwrap()
            .into_iter()
            .map(|(k, (t, r))| (k, (t * w.scale, r)))
            .collect()
        })
        .collect();
    for (port, (a, _)) in &per_way[0] {
        for (w, m) in ways.iter().zip(&per_way) {
            let t = m[port].0;
            println!(
                "| small ({n_cells} cells), output {port} | {} | {:.2} | {:+.2} | {:+.2} % | |",
                w.name,
                t * 1e3,
                (t - a) * 1e3,
                (t / a - 1.0) * 100.0
            );
        }
    }
}

/// The worst direct-run error per key (arc and table) over many points:
/// the figure of [`riage::spec::direct_excess`] and whether every point
/// passed [`riage::spec::direct_ok`].
#[allow(dead_code)]
#[derive(Default)]
pub struct Worst(std::collections::BTreeMap<String, (f64, bool)>);

#[allow(dead_code)]
impl Worst {
    /// One point of `key`: relative error `rel`, absolute `abs_s` (s).
    pub fn add(&mut self, key: String, rel: f64, abs_s: f64) {
        let w = self.0.entry(key).or_insert((0.0, true));
        w.0 = w.0.max(riage::spec::direct_excess(rel, abs_s));
        w.1 &= riage::spec::direct_ok(rel, abs_s);
    }

    /// (key, worst figure, met) per key, printed as `worst beyond 2 ps`.
    pub fn measured(&self) -> Vec<(String, f64, bool)> {
        print_worst(&self.items())
    }

    /// (key, worst figure, met) per key, in key order, not printed.
    pub fn items(&self) -> Vec<(String, f64, bool)> {
        self.0
            .iter()
            .map(|(k, (v, ok))| (k.clone(), *v, *ok))
            .collect()
    }
}

/// Prints each (key, worst figure beyond 2 ps, met) and returns them.
#[allow(dead_code)]
pub fn print_worst(items: &[(String, f64, bool)]) -> Vec<(String, f64, bool)> {
    for (k, v, _) in items {
        println!("  worst beyond 2 ps: {k}: {}", riage::check::pct(*v));
    }
    items.to_vec()
}

/// One chain path's errors against the aged Liberty, in the order of
/// [`derate_ways`]: the per-cell file must beat the flat median (pushed to
/// `measured` as `chain input-<edge>`).
#[allow(dead_code)]
pub fn judge_chain_path(edge: &str, errs: &[f64], measured: &mut Vec<(String, f64, bool)>) {
    let (file, flat) = (errs[1], errs[2]);
    measured.push((
        format!("chain input-{edge}"),
        file.abs(),
        riage::spec::derate_file_ok(file, flat),
    ));
}

/// OpenSTA's arrival through the chain `verilog` (top `chain`, ports `in`
/// and `out`) with `lib`, against the ngspice chain `spice`, for each input
/// edge at (`slew_ns`, `load_pf`): prints both and returns
/// (`<label> input-<edge>`, |error|, within the path bound) for UNMET.md.
/// The output edges must agree.
#[allow(dead_code)]
pub fn path_errors(
    label: &str,
    lib: &Path,
    verilog: &Path,
    spice: &riage::check::direct::ChainResult,
    slew_ns: f64,
    load_pf: f64,
    wd: &Path,
) -> Vec<(String, f64, bool)> {
    let mut measured = Vec::new();
    for (edge, (d, out_rise)) in [("rise", spice.rise_in), ("fall", spice.fall_in)] {
        let stim = riage::sta::Stimulus {
            input_rise: edge == "rise",
            slew_ns,
            load_pf,
        };
        let (sta_ns, sta_rise) =
            riage::sta::arrival(lib, verilog, "chain", "in", "out", stim, wd).unwrap();
        assert_eq!(
            sta_rise, out_rise,
            "{label} input {edge}: output edge differs"
        );
        let e = sta_ns * 1e-9 / d - 1.0;
        println!(
            "  {label:9} input {edge}: OpenSTA {:8.2} ps, ngspice {:8.2} ps, error {}",
            sta_ns * 1e3,
            d * 1e12,
            check::pct(e)
        );
        measured.push((
            format!("{label} input-{edge}"),
            e.abs(),
            riage::spec::path_ok(e),
        ));
    }
    measured
}

/// A fault that a test plants (a patch or an edited copy) is caught when
/// the value it changes falls outside the tolerance of the gate that
/// watches it (`within` is that gate's verdict).
#[allow(dead_code)]
pub fn fault_caught(within: bool) -> bool {
    !within
}

/// The text of a planted Liberty copy: `text` (a library riage wrote)
/// without riage's provenance comments, under two comment lines saying it
/// is a deliberate test bug, what it breaks (`what`) and which check must
/// catch it (`check`). Panics if `text` does not open with its comments
/// and `library`.
#[allow(dead_code)]
pub fn planted_liberty(text: &str, what: &str, check: &str) -> String {
    let body: Vec<&str> = text.lines().skip_while(|l| l.starts_with("/*")).collect();
    assert!(
        body.first().is_some_and(|l| l.starts_with("library")),
        "a planted Liberty copy must start from a library riage wrote (its comments, then `library`)"
    );
    format!(
        "/* Deliberate test bug: {what}. */\n/* Not a library to use: {check} must catch it. */\n{}\n",
        body.join("\n")
    )
}

/// Words that name a planted-fault switch: none may appear in the
/// product's sources or in the help of any of its subcommands (issue 16).
pub const FORBIDDEN: [&str; 14] = [
    "_FAULT_",
    "-FAULT-",
    "planted_fault",
    "planted_netlist",
    "PLANTED",
    "NmosFault",
    "HciFault",
    "ReportFault",
    "BestFault",
    "DefaultRule",
    "double_length",
    "nmos-fault",
    "planted fault",
    "--netlist",
];

/// Every place in `text` where a forbidden word, or the word "fault" in
/// any case outside "default", stands: `(line number, line)`.
#[allow(dead_code)]
pub fn fault_words(text: &str) -> Vec<(usize, String)> {
    let mut out = Vec::new();
    for (n, line) in text.lines().enumerate() {
        let low = line.to_ascii_lowercase();
        let bare_fault = low
            .match_indices("fault")
            .any(|(i, _)| !low[..i].ends_with("de"));
        if bare_fault || FORBIDDEN.iter().any(|w| line.contains(w)) {
            out.push((n + 1, line.to_string()));
        }
    }
    out
}

/// A JSON file riage wrote, parsed; panics naming the file.
#[allow(dead_code)]
pub fn json(p: &Path) -> serde_json::Value {
    let text = std::fs::read_to_string(p).unwrap_or_else(|e| panic!("{}: {e}", p.display()));
    serde_json::from_str(&text).unwrap_or_else(|e| panic!("{}: {e}", p.display()))
}

/// A `[slew][load]` table of a riage JSON file (s or F).
#[allow(dead_code)]
pub fn table(v: &serde_json::Value) -> Vec<Vec<f64>> {
    v.as_array()
        .unwrap_or_else(|| panic!("not a table: {v}"))
        .iter()
        .map(|r| {
            r.as_array()
                .unwrap()
                .iter()
                .map(|x| x.as_f64().unwrap())
                .collect()
        })
        .collect()
}
