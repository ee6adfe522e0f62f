//! The spine, end to end: inv_1, nand2_4 and buf_8 extracted from layout,
//! characterised fresh and BTI-aged by riage's own ngspice runs, and every
//! check of issue 2 (LVS, OpenSTA, Yosys, kit tables, direct runs, a timed
//! path, planted pin faults; nokit and bad input are in tests/cli.rs; the
//! planted faults of issue 16 run on every cell in tests/cells/faults.rs). Each check
//! prints its figures; a figure not met must be a row of UNMET.md, and a row
//! there must be a real miss.
//!
//! The characterisation runs once per test binary (a `riage run` in worker
//! processes, in `$CARGO_TARGET_TMPDIR/spine`); every test reads its output.

mod common;

use riage::ageing::Offset;
use riage::check::{self, TableErr, pct};
use riage::flow::{self, Corner};
use riage::kit::Kit;
use riage::liberty::{self, Library};
use riage::libout;
use riage::spec::{self, Netlist};
use std::collections::BTreeMap;
use std::path::{Path, PathBuf};
use std::process::Command;
use std::sync::OnceLock;

const KIT: &str = "sky130A";
const LIB: &str = "sky130_fd_sc_hd";
const CORNER: &str = "tt_025C_1v80";
const CELLS: [&str; 3] = ["inv_1", "nand2_4", "buf_8"];
/// Stress times (s) of the sample: about a day, four months, ten years.
const STRESS: &str = "1e5,1e7,3.15e8";

struct Spine {
    out: PathBuf,
    kit: Kit,
    corner: Corner,
    /// Library files by offset label (`fresh`, `t1e5s`, ...).
    libs: BTreeMap<String, PathBuf>,
    /// Offsets by label.
    offsets: BTreeMap<String, Offset>,
    seconds: f64,
}

use common::exe;

fn tmp_root() -> PathBuf {
    PathBuf::from(env!("CARGO_TARGET_TMPDIR"))
}

fn jobs() -> String {
    common::jobs().to_string()
}

fn kit() -> Kit {
    Kit::from_env(KIT, LIB).expect("kit sky130A/sky130_fd_sc_hd under $PDK_ROOT")
}

fn kit_lib() -> PathBuf {
    kit().liberty(CORNER).unwrap()
}

fn spine() -> &'static Spine {
    // The run happens once; a failure is kept and reported by every test
    // instead of being retried by each.
    static S: OnceLock<Result<Spine, String>> = OnceLock::new();
    common::once(&S, make_spine, "the spine run")
}

fn make_spine() -> Spine {
    let out = tmp_root().join("spine");
    let _ = std::fs::remove_dir_all(&out);
    // Reuses tests/cells.rs' units of these cells (fresh and BTI-only at
    // 3.15e8 s, the same EXAMPLE law) and simulates the other stress times.
    common::seed_run(
        &tmp_root().join("cells"),
        &out,
        &CELLS,
        &["fresh", "t3.15e8s"],
    );
    let start = std::time::Instant::now();
    let o = riage_run_kept(&out, &["--example-a", "--stress", STRESS]);
    let seconds = start.elapsed().as_secs_f64();
    assert!(
        o.status.success(),
        "riage run failed:\n{}\n{}",
        String::from_utf8_lossy(&o.stdout),
        String::from_utf8_lossy(&o.stderr)
    );
    println!("{}", String::from_utf8_lossy(&o.stdout));
    let kit = kit();
    let corner = Corner::from_kit(&kit, CORNER).unwrap();
    let mut libs = BTreeMap::new();
    let mut offsets = BTreeMap::new();
    for e in std::fs::read_dir(out.join("runs/inv_1")).unwrap() {
        let p = e.unwrap().path();
        let name = p.file_name().unwrap().to_string_lossy().into_owned();
        if name.ends_with(".json") && name != "worker.json" {
            let m = flow::read_result(&p).unwrap();
            let off = m.result.offset.clone();
            libs.insert(
                off.label.clone(),
                out.join("lib")
                    .join(libout::lib_file_name(&kit, CORNER, &off)),
            );
            offsets.insert(off.label.clone(), off);
        }
    }
    assert_eq!(libs.len(), 4, "fresh + 3 stress times: {libs:?}");
    Spine {
        out,
        kit,
        corner,
        libs,
        offsets,
        seconds,
    }
}

impl Spine {
    fn fresh(&self) -> &Path {
        &self.libs["fresh"]
    }
    fn longest(&self) -> (&Offset, &Path) {
        let (label, off) = self
            .offsets
            .iter()
            .max_by(|a, b| a.1.dvth.total_cmp(&b.1.dvth))
            .unwrap();
        (off, &self.libs[label])
    }
    /// The extracted netlist of cell `short` in the run.
    fn netlist(&self, short: &str) -> PathBuf {
        self.out
            .join("runs")
            .join(short)
            .join("extract")
            .join(format!("{}.spice", self.kit.cell_name(short)))
    }
    fn workdir(&self, name: &str) -> PathBuf {
        let d = self.out.join("checks").join(name);
        std::fs::create_dir_all(&d).unwrap();
        d
    }
}

/// Fails unless the rows of `kind` in UNMET.md are exactly the misses.
fn assert_unmet_true(kind: &str, measured: &[(String, f64, bool)]) {
    common::assert_unmet_true(kind, measured, pct);
}

/// Runs `riage run` on the sample cells into `out` with `extra` options.
fn riage_run(out: &Path, extra: &[&str]) -> std::process::Output {
    let _ = std::fs::remove_dir_all(out);
    riage_run_kept(out, extra)
}

/// [`riage_run`] into `out` as it is (a seeded run folder is kept).
fn riage_run_kept(out: &Path, extra: &[&str]) -> std::process::Output {
    Command::new(exe())
        .args(["run", "--kit", KIT, "--lib", LIB, "--corner", CORNER])
        .args(["--cells", &CELLS.join(",")])
        .args(extra)
        .arg("--out")
        .arg(out)
        .args(["--jobs", &jobs()])
        .output()
        .unwrap()
}

fn print_errs(title: &str, errs: &[TableErr]) {
    println!("{title}");
    for e in errs {
        println!(
            "  {:26} {:5} {:16} median |e| {:>7}  signed {:>7}  worst {:>8} at slew {:.4} ns, load {:.4} pF",
            e.cell,
            e.arc,
            e.table,
            pct(e.median_abs),
            pct(e.median_signed),
            pct(e.worst),
            e.worst_at.0 * 1e9,
            e.worst_at.1 * 1e12
        );
    }
}

/// Prints our input pin capacitances beside the kit's (no bound in issue 2).
fn print_pin_caps(lib: &Path) {
    let ours = liberty::read_library(lib).unwrap();
    let cap = ours.header.units.cap_f;
    println!("Input pin capacitance (fF), ours vs kit (rise / fall):");
    for c in &ours.cells {
        let k = liberty::kit_cell(&kit_lib(), &c.name).unwrap();
        for p in c.pins.iter().filter(|p| p.rise_capacitance.is_some()) {
            let kp = k.pin(&p.name).unwrap();
            let f = |x: Option<f64>| x.map_or(f64::NAN, |v| v * cap * 1e15);
            println!(
                "  {:26} {:2} {:6.3} / {:6.3}   kit {:6.3} / {:6.3}",
                c.name,
                p.name,
                f(p.rise_capacitance),
                f(p.fall_capacitance),
                f(kp.rise_capacitance),
                f(kp.fall_capacitance)
            );
        }
    }
}

fn find<'a>(errs: &'a [TableErr], cell: &str, arc: &str, table: &str) -> &'a TableErr {
    errs.iter()
        .find(|e| e.cell.ends_with(cell) && e.arc == arc && e.table == table)
        .unwrap_or_else(|| panic!("no {cell} {arc} {table} in {errs:?}"))
}

// ---------------------------------------------------------------- checks --

#[test]
fn lvs_is_clean_for_every_cell() {
    let s = spine();
    for c in CELLS {
        let w: serde_json::Value = serde_json::from_str(
            &std::fs::read_to_string(s.out.join("runs").join(c).join("worker.json")).unwrap(),
        )
        .unwrap();
        println!("LVS {c}: {}", w["lvs"]["summary"]);
        assert_eq!(w["lvs"]["clean"], true, "{c}: {}", w["lvs"]);
        assert!(w["lvs"]["property_errors"].as_array().unwrap().is_empty());
    }
}

/// Every Liberty written is read by OpenSTA with no error or warning, through
/// tests/sta/read_lib.tcl, whose output must equal tests/sta/read_lib.ok.
#[test]
fn opensta_reads_every_liberty() {
    let s = spine();
    for lib in s.libs.values() {
        common::opensta_reads_cleanly(lib);
        // And through the library API (also lists the cells).
        let rc = riage::sta::read_check(lib, &s.workdir("sta_read")).unwrap();
        assert_eq!(rc.cells.len(), 3);
        println!("OpenSTA read {} cleanly: {:?}", lib.display(), rc.cells);
    }
}

#[test]
fn yosys_maps_with_every_liberty() {
    let s = spine();
    for (label, lib) in &s.libs {
        let wd = s.workdir(&format!("yosys_{label}"));
        let design = wd.join("small.v");
        std::fs::write(&design, riage::sta::SMALL_V).unwrap();
        let r = riage::sta::yosys_map(lib, &design, "small", &wd).unwrap();
        let names: Vec<String> = liberty::read_library(lib)
            .unwrap()
            .cells
            .iter()
            .map(|c| c.name.clone())
            .collect();
        assert!(!r.cells_used.is_empty());
        for (cell, n) in &r.cells_used {
            assert!(
                names.contains(cell),
                "{label}: mapped onto {cell} x{n}, not in the library"
            );
        }
        println!("Yosys mapped small.v with {label}: {:?}", r.cells_used);
    }
}

/// Fresh tables against the kit's shipped tt_025C_1v80 tables, per cell, arc
/// and table: median |error| <= 10 %. Misses must be rows of UNMET.md.
#[test]
fn fresh_tables_agree_with_the_kit() {
    let s = spine();
    let errs = check::compare_with_kit(s.fresh(), &kit_lib()).unwrap();
    print_errs("Fresh vs kit tt_025C_1v80 (LOD on):", &errs);
    print_pin_caps(s.fresh());
    let measured: Vec<(String, f64, bool)> = errs
        .iter()
        .map(|e| {
            (
                e.key(),
                e.median_abs,
                spec::kit_median_ok(e.median_abs, Netlist::Extracted),
            )
        })
        .collect();
    assert_unmet_true("kit-median", &measured);
}

/// The BTI signature: NBTI slows the PMOS pull-up, so on single-stage cells
/// rising-output delays slow and falling ones barely move.
#[test]
fn bti_slows_rising_outputs_only() {
    let s = spine();
    let (off, aged) = s.longest();
    let errs = check::compare_libraries(
        &liberty::read_library(aged).unwrap(),
        &liberty::read_library(s.fresh()).unwrap(),
    )
    .unwrap();
    print_errs(
        &format!(
            "Aged {} (dVth {:.1} mV) vs fresh:",
            off.label,
            off.dvth * 1e3
        ),
        &errs,
    );
    let misses = bti_signature_misses(&errs);
    assert!(misses.is_empty(), "BTI signature broken: {misses:?}");
}

/// Rows of the BTI-signature check that fail, on inv_1 and nand2_4 arcs.
fn bti_signature_misses(errs: &[TableErr]) -> Vec<String> {
    let mut out = Vec::new();
    for e in errs.iter().filter(|e| !e.cell.ends_with("buf_8")) {
        match e.table.as_str() {
            "cell_rise" if !spec::bti_rise_ok(e.median_signed) => out.push(format!(
                "{} {} cell_rise slowed by {} (median), bound >= {}",
                e.cell,
                e.arc,
                pct(e.median_signed),
                pct(spec::BTI_RISE_MIN)
            )),
            "cell_fall" if !spec::bti_fall_ok(e.median_signed) => out.push(format!(
                "{} {} cell_fall moved by {} (median), bound <= {}",
                e.cell,
                e.arc,
                pct(e.median_signed),
                pct(spec::BTI_FALL_MAX)
            )),
            _ => {}
        }
    }
    out
}

// --------------------------------------------------------- planted faults --

/// Writes a planted copy of `lib` to `path` after `edit` changed it, with
/// a header saying it is a deliberate test bug, what it breaks (`what`) and
/// which check must catch it (`check`).
fn planted(
    lib: &Path,
    path: &Path,
    what: &str,
    check: &str,
    edit: impl FnOnce(&mut Library),
) -> PathBuf {
    let mut l = liberty::read_library(lib).unwrap();
    edit(&mut l);
    liberty::write_library_file(&l, path).unwrap();
    let text = std::fs::read_to_string(path).unwrap();
    std::fs::write(
        path,
        common::planted_liberty(&text, &format!("{what} (planted by tests/spine.rs)"), check),
    )
    .unwrap();
    path.to_path_buf()
}

/// A fault must be caught by a value outside the tolerance on its arc:
/// `within` is the verdict of the gate that watches that value.
fn verdict(name: &str, arc: &str, value: f64, bound: &str, within: bool) {
    let caught = common::fault_caught(within);
    println!(
        "FAULT {name}: on {arc} value {} (tolerance {bound}) -> {}",
        pct(value),
        if caught { "CAUGHT" } else { "MISSED" }
    );
    assert!(caught, "planted fault `{name}` was not caught on {arc}");
}

#[test]
fn run_time_is_reported() {
    let s = spine();
    println!(
        "characterisation of {} cells x {} offsets took {:.1} s with {} workers",
        CELLS.len(),
        s.libs.len(),
        s.seconds,
        jobs()
    );
    assert!(s.corner.vdd > 0.0);
}

/// The same fresh tables without LOD parameters (sa = sb = 0), printed beside
/// the LOD ones: the report shows each table both ways.
#[test]
fn lod_parameters_bring_tables_toward_the_kit() {
    let s = spine();
    let out = tmp_root().join("spine_nolod");
    let o = riage_run(&out, &["--stress", "", "--no-lod"]);
    assert!(o.status.success(), "{}", String::from_utf8_lossy(&o.stderr));
    let nolod = out
        .join("lib")
        .join(libout::lib_file_name(&s.kit, CORNER, &Offset::fresh()));
    assert!(
        std::fs::read_to_string(&nolod)
            .unwrap()
            .contains("no LOD parameters")
    );
    riage::sta::read_check(&nolod, &s.workdir("nolod")).unwrap();
    let with = check::compare_with_kit(s.fresh(), &kit_lib()).unwrap();
    let without = check::compare_with_kit(&nolod, &kit_lib()).unwrap();
    println!("Fresh vs kit, median |error| (signed median) with LOD | without LOD:");
    for (a, b) in with.iter().zip(&without) {
        assert_eq!(a.key(), b.key());
        println!(
            "  {:26} {:5} {:16} {:>7} ({:>7}) | {:>7} ({:>7})",
            a.cell,
            a.arc,
            a.table,
            pct(a.median_abs),
            pct(a.median_signed),
            pct(b.median_abs),
            pct(b.median_signed)
        );
    }
    let a = find(&with, "inv_1", "A->Y", "cell_rise");
    let b = find(&without, "inv_1", "A->Y", "cell_rise");
    assert!(
        a.median_abs < b.median_abs,
        "LOD should bring inv_1 cell_rise toward the kit: {} with, {} without",
        pct(a.median_abs),
        pct(b.median_abs)
    );
}

// ------------------------------------------------ direct runs and a path --

/// Aged tables against direct `ngspice -b` runs (offset written into the
/// deck, `.meas` measurement) at slews, loads and offsets the tables never
/// saw: bilinear in (slew, load) as OpenSTA does, linear in dVth between the
/// two libraries whose offsets bracket the point.
#[test]
fn aged_tables_agree_with_direct_runs() {
    use riage::check::direct::{DirectArc, arc_point};
    let s = spine();
    let wd = s.workdir("direct");
    let libs: Vec<(f64, Library)> = {
        let mut v: Vec<(f64, Library)> = s
            .offsets
            .iter()
            .map(|(l, o)| (o.dvth, liberty::read_library(&s.libs[l]).unwrap()))
            .collect();
        v.sort_by(|a, b| a.0.total_cmp(&b.0));
        v
    };
    // Offsets between the stress times' shifts (never characterised).
    let dvths: Vec<f64> = libs[1..]
        .windows(2)
        .map(|w| 0.5 * (w[0].0 + w[1].0))
        .collect();
    // Per arc and table: the worst |error| beyond 2 ps, and whether every
    // point passed the gate.
    let mut worst = common::Worst::default();
    println!("Aged tables vs direct ngspice -b runs (tolerance max(5 %, 2 ps)):");
    for short in CELLS {
        let full = s.kit.cell_name(short);
        let netlist = s.netlist(short);
        let spec = riage::cells::spec(short).unwrap();
        let m = flow::read_result(&s.out.join("runs").join(short).join("fresh.json")).unwrap();
        let (sl, ld) = (&m.grid.slews, &m.grid.loads);
        // Geometric midpoints between grid points, away from the edges.
        let points = [
            ((sl[1] * sl[2]).sqrt(), (ld[2] * ld[3]).sqrt()),
            ((sl[3] * sl[4]).sqrt(), (ld[4] * ld[5]).sqrt()),
            ((sl[2] * sl[3]).sqrt(), (ld[1] * ld[2]).sqrt()),
        ];
        for arc in riage::cells::arcs(spec).unwrap() {
            let da = DirectArc::new(&s.kit, &s.corner, short, &netlist, &arc).unwrap();
            for &dv in &dvths {
                let k = libs.iter().position(|(d, _)| *d > dv).unwrap();
                let (d0, l0) = (&libs[k - 1].0, &libs[k - 1].1);
                let (d1, l1) = (&libs[k].0, &libs[k].1);
                let f = (dv - d0) / (d1 - d0);
                let off = Offset {
                    label: format!("dv{:.1}mV", dv * 1e3),
                    stress_s: None,
                    dvth: dv,
                    drive: None,
                };
                for &(slew, load) in &points {
                    let p = arc_point(&da, slew, load, &off, &wd).unwrap();
                    for (table, direct) in [
                        ("cell_rise", p.cell_rise),
                        ("cell_fall", p.cell_fall),
                        ("rise_transition", p.rise_transition),
                        ("fall_transition", p.fall_transition),
                    ] {
                        let a = common::lib_lookup(l0, &full, &arc.input, table, slew, load);
                        let b = common::lib_lookup(l1, &full, &arc.input, table, slew, load);
                        let table_v = a + f * (b - a);
                        let rel = table_v / direct - 1.0;
                        println!(
                            "  {full:26} {:5} {table:16} dVth {:5.1} mV slew {:.4} ns load {:.4} pF: table {:8.2} ps direct {:8.2} ps error {:>7} ({:+.2} ps)",
                            arc.label(),
                            dv * 1e3,
                            slew * 1e9,
                            load * 1e12,
                            table_v * 1e12,
                            direct * 1e12,
                            pct(rel),
                            (table_v - direct) * 1e12
                        );
                        worst.add(
                            format!("{full} {} {table}", arc.label()),
                            rel,
                            table_v - direct,
                        );
                    }
                }
            }
        }
    }
    let measured = worst.measured();
    assert_unmet_true("direct-worst", &measured);
}

/// Input slew (ns) and output load (pF) of the six-stage chain.
const CHAIN_SLEW_NS: f64 = 0.1;
const CHAIN_LOAD_PF: f64 = 0.02;

/// The six-stage chain: its Verilog (in the `path` work folder) and an
/// ngspice transient of the extracted cells, fresh and at the longest
/// stress time, by offset label. Run once per test binary.
struct ChainRuns {
    verilog: PathBuf,
    wd: PathBuf,
    spice: BTreeMap<String, riage::check::direct::ChainResult>,
}

fn chain_runs() -> &'static ChainRuns {
    use riage::check::direct::{chain, chain_verilog, sample_chain};
    static C: OnceLock<ChainRuns> = OnceLock::new();
    C.get_or_init(|| {
        let s = spine();
        let wd = s.workdir("path");
        let stages = sample_chain();
        let netlists: BTreeMap<String, PathBuf> = CELLS
            .iter()
            .map(|c| (c.to_string(), s.netlist(c)))
            .collect();
        let v = wd.join("chain.v");
        std::fs::write(&v, chain_verilog(&s.kit, &stages, "chain").unwrap()).unwrap();
        let (longest, _) = s.longest();
        let mut spice = BTreeMap::new();
        for label in ["fresh".to_string(), longest.label.clone()] {
            let off = &s.offsets[&label];
            let r = chain(
                &s.kit,
                &s.corner,
                &stages,
                &netlists,
                CHAIN_SLEW_NS * 1e-9,
                CHAIN_LOAD_PF * 1e-12,
                off,
                &wd,
            )
            .unwrap();
            spice.insert(label, r);
        }
        ChainRuns {
            verilog: v,
            wd,
            spice,
        }
    })
}

fn chain_stim(rise: bool) -> riage::sta::Stimulus {
    riage::sta::Stimulus {
        input_rise: rise,
        slew_ns: CHAIN_SLEW_NS,
        load_pf: CHAIN_LOAD_PF,
    }
}

/// A chain of six extracted cells: OpenSTA's arrival with our fresh and aged
/// Liberty against an ngspice transient of the same chain, within 10 %.
#[test]
fn timed_path_agrees_with_spice() {
    let s = spine();
    let c = chain_runs();
    let mut measured = Vec::new();
    println!(
        "Six-stage chain, slew {CHAIN_SLEW_NS} ns, load {CHAIN_LOAD_PF} pF: OpenSTA vs ngspice"
    );
    for (label, spice) in &c.spice {
        measured.extend(common::path_errors(
            label,
            &s.libs[label],
            &c.verilog,
            spice,
            CHAIN_SLEW_NS,
            CHAIN_LOAD_PF,
            &c.wd,
        ));
    }
    assert_unmet_true("path", &measured);
}

// ------------------------------------ pin capacitance, max_capacitance, area --

/// Independent pin capacitances by (full cell, pin).
type PinCaps = BTreeMap<(String, String), riage::check::pincap::PinCapPoint>;

/// Independent pin capacitances (issue 5): for every offset label, every
/// cell's input pins measured by [`riage::check::pincap::pin_cap`] (slow
/// ramps in a separate `ngspice -b`, `.meas INTEG`) on the extracted netlist,
/// side inputs at the arc's sensitising values, the grid's middle load (as
/// the session's), the offset written into the deck. Measured once per test
/// binary.
fn independent_caps() -> &'static BTreeMap<String, PinCaps> {
    use riage::check::direct::DirectArc;
    use riage::check::pincap::pin_cap;
    static C: OnceLock<BTreeMap<String, PinCaps>> = OnceLock::new();
    C.get_or_init(|| {
        let s = spine();
        let wd = s.workdir("pincap");
        let mut all = BTreeMap::new();
        for (label, off) in &s.offsets {
            let mut m = BTreeMap::new();
            for short in CELLS {
                let full = s.kit.cell_name(short);
                let run = s.out.join("runs").join(short);
                let netlist = s.netlist(short);
                let r = flow::read_result(&run.join(format!("{label}.json"))).unwrap();
                let load = r.grid.loads[r.grid.loads.len() / 2];
                let spec = riage::cells::spec(short).unwrap();
                for arc in riage::cells::arcs(spec).unwrap() {
                    // The session measures each input on its first arc.
                    if m.contains_key(&(full.clone(), arc.input.clone())) {
                        continue;
                    }
                    let da = DirectArc::new(&s.kit, &s.corner, short, &netlist, &arc).unwrap();
                    let p = pin_cap(&da, load, off, &wd).unwrap_or_else(|e| panic!("{e}"));
                    m.insert((full.clone(), arc.input.clone()), p);
                }
            }
            all.insert(label.clone(), m);
        }
        all
    })
}

/// The written pin capacitances of `lib` against the independent run of
/// `label`.
fn pincap_errs(lib: &Path, label: &str) -> Vec<riage::check::pincap::PinCapErr> {
    riage::check::pincap::compare_pin_caps(
        &liberty::read_library(lib).unwrap(),
        &independent_caps()[label],
    )
    .unwrap()
}

fn pincap_err<'a>(
    errs: &'a [riage::check::pincap::PinCapErr],
    cell: &str,
    pin: &str,
    attr: &str,
) -> &'a riage::check::pincap::PinCapErr {
    errs.iter()
        .find(|e| e.cell.ends_with(cell) && e.pin == pin && e.attr == attr)
        .unwrap_or_else(|| panic!("no {cell} {pin} {attr} in {errs:?}"))
}

/// Every written library's input pin capacitances (`capacitance`,
/// `rise_capacitance`, `fall_capacitance`) against the independent
/// slow-ramp run of the same offset, within [`spec::PINCAP_REL`]; the kit's
/// values are printed beside them for comparison (no bound). Misses must be
/// rows of UNMET.md (kind `pincap`).
#[test]
fn pin_caps_agree_with_an_independent_run() {
    let s = spine();
    let kit_l = kit_lib();
    let mut measured = Vec::new();
    // One print at the end: tests run in parallel.
    let mut out = format!(
        "Input pin capacitance (fF): ours (in-session, middle slew and load) vs independent (ngspice -b, {} ns ramps, .meas INTEG), bound |e| <= {}; kit for comparison:",
        riage::check::pincap::PINCAP_RAMP_S * 1e9,
        pct(spec::PINCAP_REL)
    );
    for (label, lib) in &s.libs {
        for e in pincap_errs(lib, label) {
            let kp = liberty::kit_cell(&kit_l, &e.cell).unwrap();
            let kp = kp.pin(&e.pin).unwrap();
            let kit_v = match e.attr {
                "capacitance" => kp.capacitance,
                "rise_capacitance" => kp.rise_capacitance,
                _ => kp.fall_capacitance,
            }
            .map_or(f64::NAN, |v| v * 1e-12);
            out.push_str(&format!(
                "\n  {label:9} {:26} {:2} {:17} ours {:7.4}  independent {:7.4}  diff {:+8.3} %   kit {:7.4} (ours vs kit {:+6.1} %)",
                e.cell,
                e.pin,
                e.attr,
                e.ours_f * 1e15,
                e.independent_f * 1e15,
                e.rel() * 100.0,
                kit_v * 1e15,
                (e.ours_f / kit_v - 1.0) * 100.0
            ));
            measured.push((
                format!("{label} {}", e.key()),
                e.rel().abs(),
                spec::pincap_ok(e.rel()),
            ));
        }
    }
    let worst = measured.iter().max_by(|a, b| a.1.total_cmp(&b.1)).unwrap();
    println!(
        "{out}\n  worst |diff|: {:.3} % on {}",
        100.0 * worst.1,
        worst.0
    );
    assert_eq!(measured.len(), s.libs.len() * 4 * 3);
    assert_unmet_true("pincap", &measured);
}

/// Every output pin's `max_capacitance` in every written library is the
/// largest load characterised (the run's JSON grid for that offset).
#[test]
fn pin_max_capacitance_is_the_largest_load() {
    let s = spine();
    let mut out = "max_capacitance (pF) vs the largest characterised load:".to_string();
    for (label, lib) in &s.libs {
        let l = liberty::read_library(lib).unwrap();
        let cap = l.header.units.cap_f;
        for short in CELLS {
            let full = s.kit.cell_name(short);
            let r =
                flow::read_result(&s.out.join("runs").join(short).join(format!("{label}.json")))
                    .unwrap();
            let largest = r.grid.loads.iter().cloned().fold(f64::MIN, f64::max);
            let c = l.cell(&full).unwrap();
            let outs: Vec<&liberty::Pin> = c
                .pins
                .iter()
                .filter(|p| p.direction == liberty::Direction::Output)
                .collect();
            assert!(!outs.is_empty(), "{full}: no output pin");
            for p in outs {
                let m = p.max_capacitance.expect("max_capacitance written") * cap;
                out.push_str(&format!(
                    "\n  {label:9} {full:26} {:2} max_capacitance {:.6} pF, largest load {:.6} pF",
                    p.name,
                    m * 1e12,
                    largest * 1e12
                ));
                assert!(
                    spec::written_equal(m, largest),
                    "{label} {full} {}: max_capacitance {m} F, largest load {largest} F",
                    p.name
                );
            }
        }
    }
    println!("{out}");
}

/// Every cell's `area` in every written library is the layout's placement
/// box (the `.mag` FIXED_BBOX) and the kit's LEF `SIZE w BY h` (um^2).
#[test]
fn pin_area_is_the_placement_box_and_lef_size() {
    let s = spine();
    let kit_l = liberty::read_library(&kit_lib()).unwrap();
    let mut out =
        "area (um^2): written, layout placement box, LEF SIZE w x h, kit Liberty:".to_string();
    for short in CELLS {
        let full = s.kit.cell_name(short);
        let mag = riage::extract::cell_area_um2(&s.kit, &full).unwrap();
        let (w, h) = s.kit.lef_size_um(&full).unwrap();
        let kit_area = kit_l.cell(&full).unwrap().area;
        assert!(
            spec::written_equal(mag, w * h),
            "{full}: .mag {mag} vs LEF {w} x {h}"
        );
        for (label, lib) in &s.libs {
            let a = liberty::read_library(lib)
                .unwrap()
                .cell(&full)
                .unwrap()
                .area;
            out.push_str(&format!(
                "\n  {label:9} {full:26} {a:8.4}  box {mag:8.4}  LEF {w:.3} x {h:.3} = {:8.4}  kit {kit_area:8.4}",
                w * h
            ));
            assert!(
                spec::written_equal(a, mag),
                "{label} {full}: area {a} vs box {mag}"
            );
            assert!(
                spec::written_equal(a, w * h),
                "{label} {full}: area {a} vs LEF {w} x {h}"
            );
        }
    }
    println!("{out}");
}

/// The input pin of `cell` named `pin` in `l`.
fn input_pin<'a>(l: &'a mut Library, cell: &str, pin: &str) -> &'a mut liberty::Pin {
    l.cells
        .iter_mut()
        .find(|c| c.name.ends_with(cell))
        .unwrap()
        .pins
        .iter_mut()
        .find(|p| p.name == pin)
        .unwrap()
}

fn pincap_verdict(name: &str, e: &riage::check::pincap::PinCapErr) {
    println!(
        "  {} {} {}: written {:.4} fF, independent {:.4} fF",
        e.cell,
        e.pin,
        e.attr,
        e.ours_f * 1e15,
        e.independent_f * 1e15
    );
    verdict(
        name,
        &format!("{} (written vs independent)", e.key()),
        e.rel(),
        &format!("|e| <= {}", pct(spec::PINCAP_REL)),
        spec::pincap_ok(e.rel()),
    );
}

#[test]
fn fault_pin_cap_doubled_is_caught() {
    let s = spine();
    let p = planted(
        s.fresh(),
        &s.workdir("fault_pincap_x2").join("x2.lib"),
        "inv_1 A's three capacitances doubled",
        "the pin-capacitance check (0.5 %)",
        |l| {
            let p = input_pin(l, "inv_1", "A");
            for v in [
                &mut p.capacitance,
                &mut p.rise_capacitance,
                &mut p.fall_capacitance,
            ] {
                *v = v.map(|x| 2.0 * x);
            }
        },
    );
    let good = pincap_errs(s.fresh(), "fresh");
    assert!(spec::pincap_ok(
        pincap_err(&good, "inv_1", "A", "capacitance").rel()
    ));
    let errs = pincap_errs(&p, "fresh");
    pincap_verdict(
        "pin capacitance x2 (inv_1 A)",
        pincap_err(&errs, "inv_1", "A", "capacitance"),
    );
}

/// rise_capacitance and fall_capacitance swapped on the input pin whose two
/// edges differ most; that they differ by more than the bound is shown first.
#[test]
fn fault_pin_rise_fall_capacitance_swapped_is_caught() {
    let s = spine();
    let good = pincap_errs(s.fresh(), "fresh");
    let mut out =
        "rise vs fall capacitance per input pin (fresh, written | independent):".to_string();
    let mut widest: Option<(f64, String, String)> = None;
    for e in good.iter().filter(|e| e.attr == "rise_capacitance") {
        let f = pincap_err(&good, &e.cell, &e.pin, "fall_capacitance");
        let d = e.ours_f / f.ours_f - 1.0;
        out.push_str(&format!(
            "\n  {:26} {:2} rise {:.4} fF, fall {:.4} fF: rise/fall - 1 = {:+.3} % | {:.4} / {:.4} fF: {:+.3} %",
            e.cell,
            e.pin,
            e.ours_f * 1e15,
            f.ours_f * 1e15,
            d * 100.0,
            e.independent_f * 1e15,
            f.independent_f * 1e15,
            (e.independent_f / f.independent_f - 1.0) * 100.0
        ));
        if widest.as_ref().is_none_or(|w| d.abs() > w.0) {
            widest = Some((d.abs(), e.cell.clone(), e.pin.clone()));
        }
    }
    let (d, cell, pin) = widest.unwrap();
    println!(
        "{out}\nwidest: {cell} {pin}, rise and fall {:.3} % apart (bound {})",
        100.0 * d,
        pct(spec::PINCAP_REL)
    );
    assert!(
        !spec::pincap_ok(d),
        "no pin's rise and fall differ by more than the bound"
    );
    let p = planted(
        s.fresh(),
        &s.workdir("fault_pincap_swap").join("swap.lib"),
        "rise_capacitance and fall_capacitance exchanged on one pin",
        "the pin-capacitance check (0.5 %)",
        |l| {
            let p = input_pin(l, &cell, &pin);
            std::mem::swap(&mut p.rise_capacitance, &mut p.fall_capacitance);
        },
    );
    let errs = pincap_errs(&p, "fresh");
    let f = pincap_err(&errs, &cell, &pin, "fall_capacitance");
    println!(
        "  (fall_capacitance: written {:.4} fF, independent {:.4} fF, {:+.3} %)",
        f.ours_f * 1e15,
        f.independent_f * 1e15,
        f.rel() * 100.0
    );
    pincap_verdict(
        &format!("rise/fall capacitance swapped ({cell} {pin})"),
        pincap_err(&errs, &cell, &pin, "rise_capacitance"),
    );
}

/// nand2_4 B's three capacitances written on pin A: caught on the attribute
/// where the two pins differ most, shown first to differ by more than the
/// bound.
#[test]
fn fault_pin_wrong_pin_capacitance_is_caught() {
    let s = spine();
    let good = pincap_errs(s.fresh(), "fresh");
    let mut out = "nand2_4 A and B as written (fresh):".to_string();
    let mut widest: Option<(f64, &str)> = None;
    for attr in riage::check::pincap::ATTRS {
        let a = pincap_err(&good, "nand2_4", "A", attr).ours_f;
        let b = pincap_err(&good, "nand2_4", "B", attr).ours_f;
        let d = b / a - 1.0;
        out.push_str(&format!(
            "\n  nand2_4 {attr:17}: A {:.4} fF, B {:.4} fF, B/A - 1 = {:+.3} %",
            a * 1e15,
            b * 1e15,
            d * 100.0
        ));
        if widest.is_none_or(|w| d.abs() > w.0) {
            widest = Some((d.abs(), attr));
        }
    }
    let (d, attr) = widest.unwrap();
    println!("{out}");
    assert!(
        !spec::pincap_ok(d),
        "nand2_4 A and B differ by {} at most, within the bound",
        pct(d)
    );
    let p = planted(
        s.fresh(),
        &s.workdir("fault_pincap_pin").join("pin.lib"),
        "nand2_4 B's capacitances written on A",
        "the pin-capacitance check (0.5 %)",
        |l| {
            let b = input_pin(l, "nand2_4", "B").clone();
            let a = input_pin(l, "nand2_4", "A");
            a.capacitance = b.capacitance;
            a.rise_capacitance = b.rise_capacitance;
            a.fall_capacitance = b.fall_capacitance;
        },
    );
    let errs = pincap_errs(&p, "fresh");
    pincap_verdict(
        "wrong pin's capacitance (nand2_4 B's written on A)",
        pincap_err(&errs, "nand2_4", "A", attr),
    );
}

/// inv_1 Y's max_capacitance written as the smallest load instead of the
/// largest.
#[test]
fn fault_pin_max_capacitance_min_for_max_is_caught() {
    let s = spine();
    let r = flow::read_result(&s.out.join("runs/inv_1/fresh.json")).unwrap();
    let smallest = r.grid.loads.iter().cloned().fold(f64::MAX, f64::min);
    let largest = r.grid.loads.iter().cloned().fold(f64::MIN, f64::max);
    let p = planted(
        s.fresh(),
        &s.workdir("fault_maxcap").join("maxcap.lib"),
        "max_capacitance the smallest load of the grid (min for max)",
        "the max_capacitance check (the largest load)",
        |l| {
            let cap = l.header.units.cap_f;
            let c = l
                .cells
                .iter_mut()
                .find(|c| c.name.ends_with("inv_1"))
                .unwrap();
            c.pins
                .iter_mut()
                .find(|p| p.name == "Y")
                .unwrap()
                .max_capacitance = Some(smallest / cap);
        },
    );
    let l = liberty::read_library(&p).unwrap();
    let m = l
        .cells
        .iter()
        .find(|c| c.name.ends_with("inv_1"))
        .unwrap()
        .pin("Y")
        .unwrap();
    let written = m.max_capacitance.unwrap() * l.header.units.cap_f;
    println!(
        "  inv_1 Y max_capacitance written {:.6} pF, largest load {:.6} pF",
        written * 1e12,
        largest * 1e12
    );
    verdict(
        "max_capacitance min for max",
        "sky130_fd_sc_hd__inv_1 Y max_capacitance vs the largest load",
        written / largest - 1.0,
        &format!("|e| <= {:.0e}", spec::WRITTEN_REL),
        spec::written_equal(written, largest),
    );
}

// ------------------------------------------------- derate report (issue 7) --

/// Per arc (full cell, related pin): the max over the grid of aged / fresh
/// of `cell_rise` and of `cell_fall` (points whose fresh value is positive),
/// recomputed from the two Liberty files.
fn liberty_max_derates(fresh: &Library, aged: &Library) -> BTreeMap<(String, String), (f64, f64)> {
    let mut out = BTreeMap::new();
    for fc in &fresh.cells {
        let ac = aged.cells.iter().find(|c| c.name == fc.name).unwrap();
        for (fp, ap) in fc.pins.iter().zip(&ac.pins) {
            for (ft, at) in fp.timings.iter().zip(&ap.timings) {
                let max = |f: &Option<liberty::Table>, a: &Option<liberty::Table>| {
                    let (f, a) = (f.as_ref().unwrap(), a.as_ref().unwrap());
                    f.values
                        .iter()
                        .flatten()
                        .zip(a.values.iter().flatten())
                        .filter(|(f, _)| **f > 0.0)
                        .map(|(f, a)| a / f)
                        .fold(f64::NEG_INFINITY, f64::max)
                };
                out.insert(
                    (fc.name.clone(), ft.related_pin.clone()),
                    (
                        max(&ft.cell_rise, &at.cell_rise),
                        max(&ft.cell_fall, &at.cell_fall),
                    ),
                );
            }
        }
    }
    out
}

/// `riage run` wrote the derate report (out/report): the CSV parses with a
/// standard CSV reader (the csv crate) into the documented columns, one row
/// per arc x table x stress time x mechanism (here BTI-only: 4 arcs x 4
/// tables x 3 stress times); `riage report` rewrites the same bytes from
/// the finished run without simulating.
#[test]
fn derate_report_is_written_and_rewritten() {
    let s = spine();
    let dir = s.out.join("report");
    let names = [
        "derate.csv",
        "derate.json",
        "derate.md",
        "derate.tcl",
        "ranked.svg",
    ];
    let before: Vec<Vec<u8>> = names
        .iter()
        .map(|n| std::fs::read(dir.join(n)).unwrap_or_else(|e| panic!("{n}: {e}")))
        .collect();
    let mut rd = csv::Reader::from_path(dir.join("derate.csv")).unwrap();
    let head: Vec<String> = rd.headers().unwrap().iter().map(String::from).collect();
    assert_eq!(head, riage::report::CSV_COLUMNS.to_vec());
    let rows: Vec<csv::StringRecord> = rd.records().map(|r| r.unwrap()).collect();
    assert_eq!(rows.len(), 4 * 4 * 3);
    let col = |n: &str| head.iter().position(|x| x == n).unwrap();
    let (mech, median) = (col("mechanism"), col("derate_median"));
    for r in &rows {
        assert_eq!(&r[mech], "bti_only");
        let med: f64 = r[median].parse().unwrap();
        assert!(med.is_finite() && med > 0.5 && med < 2.0, "{r:?}");
    }
    let o = Command::new(exe())
        .arg("report")
        .arg(&s.out)
        .output()
        .unwrap();
    assert!(o.status.success(), "{}", String::from_utf8_lossy(&o.stderr));
    for (n, b) in names.iter().zip(&before) {
        assert_eq!(
            &std::fs::read(dir.join(n)).unwrap(),
            b,
            "{n} rewritten differently"
        );
    }
    println!(
        "report: {} CSV rows, {} files; `riage report` rewrote them byte for byte",
        rows.len(),
        std::fs::read_dir(&dir).unwrap().count()
    );
}

/// The ranking recomputed from the Liberty files themselves: per arc, the
/// max over the grid of aged / fresh (longest stress time) of `cell_rise`
/// and `cell_fall` equals the report's figure within two ten-digit
/// roundings, and ranks the arcs in the same order.
#[test]
fn derate_ranking_is_recomputed_from_liberty() {
    use riage::report;
    let s = spine();
    let (_, aged) = s.longest();
    let lib = |p: &Path| liberty::read_library(p).unwrap();
    let from_lib = liberty_max_derates(&lib(s.fresh()), &lib(aged));
    let check = |r: &report::Report| -> Vec<String> {
        let mut bad = Vec::new();
        for x in &r.ranking {
            let (rise, fall) = from_lib[&(x.arc.cell.clone(), x.arc.related_pin.clone())];
            let want = rise.max(fall);
            if !spec::derate_readback_ok(x.figure, want) {
                bad.push(format!(
                    "{} (rank {}): report {:.6} vs Liberty {:.6}",
                    x.arc.label(),
                    x.rank,
                    x.figure,
                    want
                ));
            }
        }
        bad
    };
    let r = report::build(&s.out).unwrap();
    let bad = check(&r);
    assert!(bad.is_empty(), "{bad:?}");
    let mut order: Vec<(&(String, String), f64)> =
        from_lib.iter().map(|(k, (a, b))| (k, a.max(*b))).collect();
    order.sort_by(|a, b| b.1.total_cmp(&a.1));
    let ours: Vec<(String, String)> = r
        .ranking
        .iter()
        .map(|x| (x.arc.cell.clone(), x.arc.related_pin.clone()))
        .collect();
    let theirs: Vec<(String, String)> = order.iter().map(|(k, _)| (*k).clone()).collect();
    assert_eq!(ours, theirs);
    for x in &r.ranking {
        println!(
            "rank {}: {} max {} derate {:.6} at {:.4} ns, {:.4} pF (Liberty {:.6})",
            x.rank,
            x.arc.label(),
            x.figure_table,
            x.figure,
            x.figure_at.0 * 1e9,
            x.figure_at.1 * 1e12,
            {
                let (a, b) = from_lib[&(x.arc.cell.clone(), x.arc.related_pin.clone())];
                a.max(b)
            }
        );
    }
    // The planted faults on the report (every derate inverted, arcs ranked
    // by the min) are patches judged on tests/cells.rs' run of every cell
    // (tests/cells/faults.rs).
}

/// OpenSTA reads the report's derate file on top of the fresh library with
/// no warning (tests/sta/read_derate.tcl beside read_derate.ok), and
/// applies `-rise`/`-fall` to the arc's input edge, as the file's factors
/// assume (tests/sta/derate_edge.tcl: on inv_1, `-rise 2.0` doubles the
/// delay from a rising input only).
#[test]
fn opensta_reads_the_derate_file() {
    let s = spine();
    let inv = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/sta/derate_edge.v");
    common::opensta_check(
        "derate_edge",
        &[("RIAGE_LIB", s.fresh()), ("RIAGE_INV_V", &inv)],
    );
    common::opensta_check(
        "read_derate",
        &[
            ("RIAGE_LIB", s.fresh()),
            ("RIAGE_DERATE", &s.out.join("report/derate.tcl")),
        ],
    );
    println!(
        "{}",
        std::fs::read_to_string(s.out.join("report/derate.tcl")).unwrap()
    );
}

/// The cost of one flat derate, measured (issue 7): the longest paths timed
/// with OpenSTA at the longest stress time in four ways: (a) aged Liberty;
/// (b) fresh Liberty with the report's per-cell rise/fall derate file; (c)
/// fresh Liberty with one flat derate (median rule and worst rule,
/// `report::FLAT_RULES`); (d) on the chain, an ngspice transient of the aged
/// extracted cells. Each path's error of (b) and (c) against (a), and of all
/// against (d) on the chain; on the Yosys-mapped `small` design (82 cells of
/// riage's library, tests/cases/derate/small_mapped.v) per output. On each
/// chain path the per-cell file must beat the flat median
/// ([`spec::derate_file_ok`]).
#[test]
fn flat_derate_cost_on_paths() {
    let s = spine();
    let (longest, aged) = s.longest();
    let c = chain_runs();
    let ways = common::derate_ways(&s.out, s.fresh(), aged);
    let spice = &c.spice[&longest.label];
    println!("| path | way | arrival (ps) | vs (a) (ps) | vs (a) | vs (d) SPICE |");
    println!("|---|---|---|---|---|---|");
    let mut measured = Vec::new();
    for (edge, (d, _)) in [("rise", spice.rise_in), ("fall", spice.fall_in)] {
        let at = |w: &common::Way| {
            common::way_arrival(
                w,
                &c.verilog,
                "chain",
                "in",
                "out",
                chain_stim(edge == "rise"),
                &c.wd,
            )
            .0 * 1e-9
        };
        let a = at(&ways[0]);
        let mut errs = Vec::new();
        for w in &ways {
            let t = at(w);
            errs.push(t / a - 1.0);
            println!(
                "| chain, input {edge} | {} | {:.2} | {:+.2} | {:+.2} % | {:+.2} % |",
                w.name,
                t * 1e12,
                (t - a) * 1e12,
                (t / a - 1.0) * 100.0,
                (t / d - 1.0) * 100.0
            );
        }
        println!(
            "| chain, input {edge} | (d) ngspice, aged cells | {:.2} | {:+.2} | {:+.2} % | |",
            d * 1e12,
            (d - a) * 1e12,
            (d / a - 1.0) * 100.0
        );
        // The per-cell file beats one flat (median) derate on the path.
        common::judge_chain_path(edge, &errs, &mut measured);
    }
    assert_unmet_true("derate-file-bti", &measured);
    // A flat cell-delay derate scales the whole arrival on these paths (no
    // net delay): OpenSTA's arrival with the median rule equals the factor
    // times the fresh arrival, as `Way::scale` assumes past 2.0.
    let f = riage::report::flat_derates(&riage::report::build(&s.out).unwrap()).median;
    let fresh_way = common::Way {
        name: "fresh".into(),
        lib: s.fresh().to_path_buf(),
        constraints: String::new(),
        scale: f,
    };
    for rise in [true, false] {
        let at = |w: &common::Way| {
            common::way_arrival(w, &c.verilog, "chain", "in", "out", chain_stim(rise), &c.wd).0
        };
        let (sta, scaled) = (at(&ways[2]), at(&fresh_way));
        println!("flat median {f}: OpenSTA {sta} ns, factor x fresh {scaled} ns");
        // OpenSTA's own arithmetic (single-precision delays) against ours
        // on the same numbers: the gate of OpenSTA vs our table lookup.
        assert!(spec::sta_table_ok(scaled / sta - 1.0), "{sta} vs {scaled}");
    }
    common::small_design_costs(&ways, CHAIN_SLEW_NS, CHAIN_LOAD_PF, &s.workdir("derate"));
}

/// The report played back in ngspice (issue 7): the derates are a model
/// that neither OpenSTA nor Yosys reads. At slews and loads the grid never
/// saw (geometric midpoints between grid points) and the longest stress
/// time, the fresh table's value (looked up as OpenSTA does) times the
/// report's derate (its grid from derate.json, looked up the same way) must
/// agree with a direct `ngspice -b` run of the aged extracted cell within
/// max(5 %, 2 ps), worst per arc and table, else a row of UNMET.md.
#[test]
fn derates_play_back_in_ngspice() {
    use riage::check::direct::{DirectArc, arc_point};
    let s = spine();
    let (longest, _) = s.longest();
    let t = longest.stress_s.unwrap();
    let wd = s.workdir("playback");
    let fresh = liberty::read_library(s.fresh()).unwrap();
    let rep: serde_json::Value =
        serde_json::from_str(&std::fs::read_to_string(s.out.join("report/derate.json")).unwrap())
            .unwrap();
    let f64s = |v: &serde_json::Value| -> Vec<f64> {
        v.as_array()
            .unwrap()
            .iter()
            .map(|x| x.as_f64().unwrap_or(f64::NAN))
            .collect()
    };
    let derate_at = |cell: &str, pin: &str, table: &str, slew: f64, load: f64| -> f64 {
        let d = rep["derates"]
            .as_array()
            .unwrap()
            .iter()
            .find(|d| {
                d["cell"] == cell
                    && d["related_pin"] == pin
                    && d["table"] == table
                    && d["mechanism"] == "bti_only"
                    && d["stress_time_s"].as_f64() == Some(t)
            })
            .unwrap_or_else(|| panic!("no derate of {cell} {pin} {table}"));
        let grid: Vec<Vec<f64>> = d["derate"].as_array().unwrap().iter().map(f64s).collect();
        liberty::Table::new(f64s(&d["slews_s"]), f64s(&d["loads_f"]), grid).lookup(slew, load)
    };
    let mut worst = common::Worst::default();
    println!(
        "Fresh table x reported derate vs direct ngspice -b at t = {t:e} s (tolerance max(5 %, 2 ps)):"
    );
    for short in CELLS {
        let full = s.kit.cell_name(short);
        let netlist = s.netlist(short);
        let m = flow::read_result(&s.out.join("runs").join(short).join("fresh.json")).unwrap();
        let (sl, ld) = (&m.grid.slews, &m.grid.loads);
        let points = [
            ((sl[1] * sl[2]).sqrt(), (ld[2] * ld[3]).sqrt()),
            ((sl[3] * sl[4]).sqrt(), (ld[4] * ld[5]).sqrt()),
            ((sl[4] * sl[5]).sqrt(), (ld[1] * ld[2]).sqrt()),
        ];
        for arc in riage::cells::arcs(riage::cells::spec(short).unwrap()).unwrap() {
            let da = DirectArc::new(&s.kit, &s.corner, short, &netlist, &arc).unwrap();
            for &(slew, load) in &points {
                let p = arc_point(&da, slew, load, longest, &wd).unwrap();
                // The fresh point too: how much of the error is the fresh
                // table's own interpolation.
                let p0 = arc_point(&da, slew, load, &Offset::fresh(), &wd).unwrap();
                for (table, direct, direct0) in [
                    ("cell_rise", p.cell_rise, p0.cell_rise),
                    ("cell_fall", p.cell_fall, p0.cell_fall),
                    ("rise_transition", p.rise_transition, p0.rise_transition),
                    ("fall_transition", p.fall_transition, p0.fall_transition),
                ] {
                    let f = common::lib_lookup(&fresh, &full, &arc.input, table, slew, load);
                    let dr = derate_at(&full, &arc.input, table, slew, load);
                    let v = f * dr;
                    let rel = v / direct - 1.0;
                    println!(
                        "  {full:26} {:5} {table:16} slew {:.4} ns load {:.4} pF: fresh {:8.2} ps x derate {:.5} = {:8.2} ps, direct {:8.2} ps, error {} ({:+.2} ps); fresh table vs direct fresh {}",
                        arc.label(),
                        slew * 1e9,
                        load * 1e12,
                        f * 1e12,
                        dr,
                        v * 1e12,
                        direct * 1e12,
                        pct(rel),
                        (v - direct) * 1e12,
                        pct(f / direct0 - 1.0)
                    );
                    worst.add(format!("{full} {} {table}", arc.label()), rel, v - direct);
                }
            }
        }
    }
    let measured = worst.measured();
    assert_unmet_true("playback-worst", &measured);
}
