//! Issue 16, "Also in this issue": UNMET.md holds, one row each, every part
//! of the mission not yet built, and a row never names a part that is built.
//!
//! Each part has a probe of riage's public surface (the `riage` binary's
//! help, the library's kit and cell API, and where nothing better exists a
//! scan of the test sources, which is what CI gates). A probe says "built"
//! or "not built" with what it saw; a probe that cannot tell (binary
//! missing, help text it cannot parse, a scan that does not even find the
//! tt checks it knows exist) fails the test, never counts as "not built".
//! The `mission ...` rows of UNMET.md must be exactly the parts found not
//! built, each with `not built` as its measured value.
//!
//! No ngspice runs here: every probe reads help text, files, or the kit's
//! Liberty headers.
//!
//! SPEF and SDF output: the issue accepts either the output or a README
//! line saying riage writes none and why; its probe counts either as
//! needing no row. A `mission ...` row for a part not listed in [`PARTS`]
//! fails the test.

use riage::cells::{self, ArcKind};
use riage::check::{self, Unmet};
use riage::kit::Kit;
use std::path::{Path, PathBuf};
use std::process::{Command, Stdio};
use std::time::{Duration, Instant};

/// What a probe found: built or not, and what it saw.
#[derive(Debug, Clone, PartialEq)]
struct Finding {
    built: bool,
    why: String,
}

fn built(why: impl Into<String>) -> Finding {
    Finding {
        built: true,
        why: why.into(),
    }
}

fn not_built(why: impl Into<String>) -> Finding {
    Finding {
        built: false,
        why: why.into(),
    }
}

/// One part of the mission: its UNMET.md key and its probe.
struct Part {
    key: &'static str,
    probe: fn() -> Finding,
}

/// The parts of the mission (issue 16's list).
const PARTS: &[Part] = &[
    Part {
        key: "mission ebufn_4-three-state",
        probe: probe_ebufn,
    },
    Part {
        key: "mission ring-oscillators",
        probe: probe_ring_oscillators,
    },
    Part {
        key: "mission plain-netlist-kit-median",
        probe: probe_plain_netlist,
    },
    Part {
        key: "mission recovery",
        probe: probe_recovery,
    },
    Part {
        key: "mission ss-ff-corners",
        probe: probe_corners,
    },
    Part {
        key: "mission sg13g2_stdcell",
        probe: probe_sg13g2,
    },
    Part {
        key: "mission spef-sdf",
        probe: probe_spef_sdf,
    },
];

/// The measured value of every `mission ...` row.
const NOT_BUILT: &str = "not built";

/// The problems between UNMET.md's rows and the probes' findings (empty:
/// the list is true): a row for a built part, an unbuilt part without a
/// row, a row twice, a `mission ...` row naming no part, a row whose
/// measured value is not `not built`.
fn mission_problems(rows: &[Unmet], findings: &[(&str, Finding)]) -> Vec<String> {
    let mut problems = Vec::new();
    let mission: Vec<&Unmet> = rows
        .iter()
        .filter(|u| u.key.starts_with("mission "))
        .collect();
    for (key, f) in findings {
        let listed: Vec<&&Unmet> = mission.iter().filter(|u| u.key == *key).collect();
        match (f.built, listed.as_slice()) {
            (true, []) | (false, [_]) => {}
            (true, _) => problems.push(format!(
                "`{key}` is a row of UNMET.md but the part is built: {}",
                f.why
            )),
            (false, []) => problems.push(format!(
                "`{key}` is not built ({}) and has no row in UNMET.md",
                f.why
            )),
            (false, _) => problems.push(format!(
                "`{key}` is a row of UNMET.md {} times",
                listed.len()
            )),
        }
        for u in listed {
            if u.measured != NOT_BUILT {
                problems.push(format!(
                    "`{key}`: UNMET.md's measured value is `{}`, not `{NOT_BUILT}`",
                    u.measured
                ));
            }
        }
    }
    for u in &mission {
        if !findings.iter().any(|(k, _)| *k == u.key) {
            problems.push(format!(
                "`{}` is a row of UNMET.md but names no part tests/mission.rs probes",
                u.key
            ));
        }
    }
    problems
}

#[test]
fn unmet_lists_exactly_the_unbuilt_parts() {
    let rows = check::read_unmet(&manifest().join("UNMET.md")).unwrap();
    let findings: Vec<(&str, Finding)> = PARTS.iter().map(|p| (p.key, (p.probe)())).collect();
    for (key, f) in &findings {
        println!(
            "{key}: {} ({})",
            if f.built { "built" } else { NOT_BUILT },
            f.why
        );
    }
    let problems = mission_problems(&rows, &findings);
    assert!(
        problems.is_empty(),
        "UNMET.md's mission rows are not true:\n{}",
        problems.join("\n")
    );
    // Planted on the real list, one part at a time: a row added for a
    // built part, or the row of an unbuilt part taken out, is caught.
    for (key, f) in &findings {
        let mut planted: Vec<Unmet> = rows.iter().filter(|u| u.key != *key).cloned().collect();
        if f.built {
            planted.push(Unmet {
                key: key.to_string(),
                measured: NOT_BUILT.to_string(),
            });
        }
        let p = mission_problems(&planted, &findings);
        let want = if f.built {
            "but the part is built"
        } else {
            "and has no row"
        };
        assert!(
            p.len() == 1 && p[0].contains(&format!("`{key}`")) && p[0].contains(want),
            "planted {} for `{key}` not caught: {p:?}",
            if f.built { "a row" } else { "no row" }
        );
    }
}

/// The comparison itself fails on planted mismatches, with in-memory rows.
#[test]
fn planted_mismatches_are_caught() {
    let row = |k: &str, m: &str| Unmet {
        key: k.to_string(),
        measured: m.to_string(),
    };
    let findings = vec![
        ("mission a", built("probe a saw it")),
        ("mission b", not_built("probe b saw nothing")),
    ];
    // The true list: no row for a, one row for b, other kinds ignored.
    let good = vec![row("mission b", NOT_BUILT), row("kit-median x", "12 %")];
    assert_eq!(mission_problems(&good, &findings), Vec::<String>::new());
    // A row for the built part a, none for the unbuilt part b.
    let bad = vec![row("mission a", NOT_BUILT)];
    let p = mission_problems(&bad, &findings);
    assert_eq!(p.len(), 2, "{p:?}");
    assert!(
        p[0].contains("`mission a`") && p[0].contains("built: probe a saw it"),
        "{p:?}"
    );
    assert!(
        p[1].contains("`mission b` is not built (probe b saw nothing) and has no row"),
        "{p:?}"
    );
    // A row naming no probed part, a row twice, a wrong measured value.
    let odd = vec![
        row("mission b", NOT_BUILT),
        row("mission b", "3 %"),
        row("mission spef-sdf", NOT_BUILT),
    ];
    let p = mission_problems(&odd, &findings);
    assert_eq!(p.len(), 3, "{p:?}");
    assert!(
        p[0].contains("`mission b` is a row of UNMET.md 2 times"),
        "{p:?}"
    );
    assert!(p[1].contains("`3 %`"), "{p:?}");
    assert!(
        p[2].contains("`mission spef-sdf`") && p[2].contains("names no part"),
        "{p:?}"
    );
}

/// The help parsers refuse text they cannot read.
#[test]
fn help_parsers_refuse_what_they_cannot_read() {
    let top = "Usage: riage <COMMAND>\n\nCommands:\n  run     Characterise\n  report  Rewrite\n  help    Print\n\nOptions:\n  -h, --help  Print help\n";
    let names: Vec<String> = parse_subcommands(top)
        .unwrap()
        .into_iter()
        .map(|(n, _)| n)
        .collect();
    assert_eq!(names, ["run", "report", "help"]);
    let e = parse_subcommands("Usage: riage\n").unwrap_err();
    assert!(e.contains("no `Commands:` section"), "{e}");
    let e = parse_subcommands("Commands:\n  worker  One cell\n").unwrap_err();
    assert!(e.contains("no `run` subcommand"), "{e}");
    let run = "Options:\n      --cells <CELL,...>  Cells\n      --a <V>  A\n      --stress <S>  Times\n  -h, --help  Print help\n";
    assert_eq!(
        parse_run_options(run).unwrap(),
        ["--cells", "--a", "--stress", "--help"]
    );
    let e = parse_run_options("Options:\n  -h, --help  Print help\n").unwrap_err();
    assert!(e.contains("no --cells"), "{e}");
}

/// The scans find calls and corners as written.
#[test]
fn scans_read_calls_and_corners() {
    let src = "x(spec::kit_median_ok(e.median_abs, spec::Netlist::Plain));\n\
               kit_median_ok(\n  f(a, b),\n  Netlist::Extracted,\n)";
    let calls = calls_of(src, "kit_median_ok(");
    assert_eq!(calls.len(), 2, "{calls:?}");
    assert!(calls[0].contains("Plain") && calls[1].contains("Extracted"));
    let names =
        corner_names("\"ss_100C_1v60\", \"ff_n40C_1v95\", x_ss_1, \"tt_025C_1v80\", ss_n40C");
    assert_eq!(names, ["ss_100C_1v60", "ff_n40C_1v95", "tt_025C_1v80"]);
}

// ---------------------------------------------------------------------------
// Probes.

/// ebufn_4: built when riage describes its three-state output and derives
/// the TE_B->Z three_state_enable and three_state_disable arcs, `riage run`
/// characterises it by default, and CI's cells test (tests/cells.rs, module
/// tests/cells/ebufn.rs) has tests judging both arc kinds.
fn probe_ebufn() -> Finding {
    let spec = match cells::spec("ebufn_4") {
        Ok(s) => s,
        Err(e) => return not_built(format!("riage::cells::spec refuses ebufn_4: {e}")),
    };
    if !spec.outputs.iter().any(|o| o.three_state.is_some()) {
        return not_built("riage describes no three-state output of ebufn_4");
    }
    let arcs = match cells::arcs(spec) {
        Ok(a) => a,
        Err(e) => return not_built(format!("no arcs for ebufn_4: {e}")),
    };
    let has = |enable: bool| {
        arcs.iter().any(|a| {
            a.input == "TE_B"
                && a.output == "Z"
                && match a.kind {
                    ArcKind::Enable(_) => enable,
                    ArcKind::Disable(_) => !enable,
                    ArcKind::Combinational => false,
                }
        })
    };
    if !has(true) || !has(false) {
        return not_built(format!(
            "ebufn_4's arcs lack TE_B->Z enable or disable: {:?}",
            arcs.iter().map(|a| a.label()).collect::<Vec<_>>()
        ));
    }
    let (_, run_help) = run_options();
    let cells_line = run_help
        .lines()
        .find(|l| l.trim_start().starts_with("--cells"))
        .unwrap_or_else(|| panic!("`riage run --help` has no --cells line:\n{run_help}"));
    if !run_help.contains("ebufn_4") {
        return not_built(format!(
            "`riage run` does not characterise ebufn_4 by default ({})",
            cells_line.trim()
        ));
    }
    let cells_rs = read(&manifest().join("tests/cells.rs"));
    if !cells_rs.contains("mod ebufn;") {
        return not_built("tests/cells.rs does not include the ebufn module");
    }
    let ebufn = read(&manifest().join("tests/cells/ebufn.rs"));
    let tests = ebufn.matches("#[test]").count();
    if tests == 0
        || !ebufn.contains("\"three_state_enable\"")
        || !ebufn.contains("\"three_state_disable\"")
    {
        return not_built(format!(
            "tests/cells/ebufn.rs has {tests} tests and does not judge both three-state arc kinds"
        ));
    }
    built(format!(
        "TE_B->Z enable and disable arcs derived, ebufn_4 in `riage run`'s default cells, \
         {tests} tests in tests/cells/ebufn.rs (CI's tests/cells.rs) judge both kinds"
    ))
}

/// Ring oscillators: built when `riage --help` lists a subcommand `ro` (or
/// one whose description names a ring oscillator) and that subcommand's
/// help offers supply and temperature offsets, the part's own check. The
/// stressed and reference copies in one deck cannot be seen without
/// simulating; the probe asks only what the command line offers.
fn probe_ring_oscillators() -> Finding {
    let subs = subcommands();
    let Some((name, _)) = subs
        .iter()
        .find(|(n, d)| n == "ro" || d.to_lowercase().contains("ring oscillator"))
    else {
        return not_built(format!(
            "`riage --help` lists no `ro` subcommand (commands: {})",
            subs.iter()
                .map(|(n, _)| n.as_str())
                .collect::<Vec<_>>()
                .join(", ")
        ));
    };
    let h = help(&[name, "--help"]).to_lowercase();
    let supply = h.contains("supply") || h.contains("vdd");
    let temp = h.contains("temperature") || h.contains("temp");
    if supply && temp {
        built(format!(
            "`riage {name}` exists and its help names supply and temperature offsets"
        ))
    } else {
        not_built(format!(
            "`riage {name}` exists but its help names no {}",
            if supply {
                "temperature offset"
            } else {
                "supply offset"
            }
        ))
    }
}

/// BTI recovery between stress intervals: built when `riage run --help`
/// has an option whose name says recovery, or `riage --help` a subcommand
/// that does.
fn probe_recovery() -> Finding {
    let (opts, _) = run_options();
    let subs = subcommands();
    if let Some(o) = opts.iter().find(|o| o.contains("recover")) {
        return built(format!("`riage run` has {o}"));
    }
    if let Some((n, _)) = subs.iter().find(|(n, _)| n.contains("recover")) {
        return built(format!("`riage --help` lists `{n}`"));
    }
    not_built(format!(
        "`riage run --help` has no recovery option ({} options: {}) and `riage --help` no \
         recovery subcommand",
        opts.len(),
        opts.join(" ")
    ))
}

/// The kit comparison of a plain netlist: built when a CI test judges a
/// characterisation with `riage::spec::kit_median_ok(_, Netlist::Plain)`,
/// the 25 % bound. riage::spec says the tests judge with its functions,
/// never copies, so a scan of the test sources for that call is the probe
/// (no public API says which netlists a test characterised). The scan
/// must find the extracted netlists' `kit_median_ok(_, Netlist::Extracted)`
/// (tests/spine.rs, tests/cells.rs), else it cannot tell.
fn probe_plain_netlist() -> Finding {
    let mut plain = Vec::new();
    let mut extracted = 0;
    for (path, text) in test_sources() {
        for call in calls_of(&text, "kit_median_ok(") {
            if call.contains("Plain") {
                plain.push(path.clone());
            } else if call.contains("Extracted") {
                extracted += 1;
            }
        }
    }
    assert!(
        extracted > 0,
        "the scan of tests/ finds no kit_median_ok(_, Netlist::Extracted) call: it cannot tell"
    );
    if plain.is_empty() {
        not_built(format!(
            "no test judges with kit_median_ok(_, Netlist::Plain) ({extracted} calls judge \
             extracted netlists); riage::spec::KIT_MEDIAN_PLAIN = {} is pinned only",
            riage::spec::KIT_MEDIAN_PLAIN
        ))
    } else {
        built(format!(
            "kit_median_ok(_, Netlist::Plain) judges in {}",
            names(&plain)
        ))
    }
}

/// ss and ff corners: built when, for each of ss and ff, a CI test that
/// compares tables with the kit's (`kit_median_ok`) names a corner of that
/// process (`ss_100C_1v60` style). A scan of the test sources: the corners
/// a test characterises are written in it as corner names. The scan must
/// find tt_025C_1v80 in such a test, else it cannot tell. tests/spec.rs
/// names ss and ff corners for headers and decks only; it compares no
/// table, so it does not count.
fn probe_corners() -> Finding {
    let mut tt = false;
    let mut found: Vec<(String, String)> = Vec::new();
    for (path, text) in test_sources() {
        if calls_of(&text, "kit_median_ok(").is_empty() {
            continue;
        }
        for c in corner_names(&text) {
            if c == "tt_025C_1v80" {
                tt = true;
            }
            found.push((c, rel(&path)));
        }
    }
    assert!(
        tt,
        "the scan of tests/ finds no test comparing with the kit at tt_025C_1v80: it cannot tell"
    );
    let of = |p: &str| {
        found
            .iter()
            .filter(|(c, _)| c.starts_with(&format!("{p}_")))
            .map(|(c, f)| format!("{c} in {f}"))
            .collect::<Vec<_>>()
    };
    let (ss, ff) = (of("ss"), of("ff"));
    if ss.is_empty() || ff.is_empty() {
        let mut seen: Vec<&str> = found.iter().map(|(c, _)| c.as_str()).collect();
        seen.sort();
        seen.dedup();
        not_built(format!(
            "tests that compare with the kit characterise at {} only; none at {}",
            seen.join(", "),
            match (ss.is_empty(), ff.is_empty()) {
                (true, true) => "ss_ or ff_",
                (true, false) => "ss_",
                _ => "ff_",
            }
        ))
    } else {
        built(format!(
            "kit comparisons at {} and {}",
            ss.join(", "),
            ff.join(", ")
        ))
    }
}

/// sg13g2_stdcell: built when riage finds the IHP kit (`ihp-sg13g2` under
/// $PDK_ROOT) with that library, sets up a corner from one of the kit's
/// Liberty files, and names a cell of its own the way that Liberty does.
/// When the library refuses, `riage run` on the kit must refuse too, before
/// any work (a run that starts would be a probe that cannot tell).
fn probe_sg13g2() -> Finding {
    const KIT: &str = "ihp-sg13g2";
    const LIB: &str = "sg13g2_stdcell";
    let root = PathBuf::from(std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set"));
    let libdir = root.join(KIT).join("libs.ref").join(LIB).join("lib");
    let mut corners: Vec<String> = std::fs::read_dir(&libdir)
        .unwrap_or_else(|e| panic!("{}: {e}: cannot tell", libdir.display()))
        .map(|e| e.unwrap().file_name().to_string_lossy().into_owned())
        .filter_map(|f| {
            let stem = f.strip_suffix(".lib")?;
            let c = stem
                .strip_prefix(&format!("{LIB}__"))
                .or(stem.strip_prefix(&format!("{LIB}_")))?;
            Some(c.to_string())
        })
        .collect();
    corners.sort();
    assert!(
        corners.iter().any(|c| c.starts_with("typ_")),
        "{} holds no typ_ Liberty ({corners:?}): cannot tell",
        libdir.display()
    );
    let refused = (|| {
        let kit = match Kit::from_env(KIT, LIB) {
            Ok(k) => k,
            Err(e) => return Some(format!("Kit::from_env refuses it: {e}")),
        };
        let mut errors = Vec::new();
        let mut ok = None;
        for c in &corners {
            match riage::flow::Corner::from_kit(&kit, c) {
                Ok(corner) => {
                    ok = Some(corner);
                    break;
                }
                Err(e) => errors.push(format!("{c}: {e}")),
            }
        }
        let Some(corner) = ok else {
            return Some(format!(
                "the kit is found, but no corner of its {} Liberty files sets up: {}",
                corners.len(),
                errors.first().map_or("", String::as_str)
            ));
        };
        let path = kit.liberty(&corner.name).unwrap();
        let named: Vec<String> = cells::CELLS
            .iter()
            .map(|c| kit.cell_name(c.short))
            .filter(|n| riage::liberty::kit_cell(&path, n).is_ok())
            .collect();
        if named.is_empty() {
            return Some(format!(
                "corner {} sets up, but no riage cell name (e.g. {}) is a cell of {}",
                corner.name,
                kit.cell_name(cells::CELLS[0].short),
                path.display()
            ));
        }
        None
    })();
    let Some(why) = refused else {
        return built(format!("riage sets up {KIT}/{LIB} and names its cells"));
    };
    // The command line agrees: a quick refusal, nothing characterised.
    let typ = corners.iter().find(|c| c.starts_with("typ_")).unwrap();
    let out = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("mission_sg13g2");
    let _ = std::fs::remove_dir_all(&out);
    let args = [
        "run", "--kit", KIT, "--lib", LIB, "--corner", typ, "--cells", "inv_1", "--stress", "",
        "--jobs", "1",
    ];
    let (ok, _, err) = riage_with_timeout(&args, Some(&out), Duration::from_secs(60));
    assert!(
        !ok,
        "the library refuses {KIT}/{LIB} ({why}) but `riage {}` succeeds: cannot tell",
        args.join(" ")
    );
    assert!(
        err.contains("riage: error:"),
        "`riage {}` failed without riage's error line: {err}",
        args.join(" ")
    );
    let _ = std::fs::remove_dir_all(&out);
    not_built(format!(
        "{why}; `riage run --kit {KIT} --lib {LIB} --corner {typ}` refuses: {}",
        err.trim()
    ))
}

/// SPEF and SDF output: built when `riage run --help` has an option
/// naming SPEF or SDF; otherwise met (no row) when a paragraph of
/// README.md names both and says riage writes neither (or none).
fn probe_spef_sdf() -> Finding {
    let (opts, _) = run_options();
    if let Some(o) = opts
        .iter()
        .find(|o| o.contains("spef") || o.contains("sdf"))
    {
        return built(format!("`riage run` has {o}"));
    }
    let readme = read(&manifest().join("README.md"));
    let para = readme.split("\n\n").find(|p| {
        let l = p.to_lowercase();
        l.contains("spef")
            && l.contains("sdf")
            && (l.contains("writes neither") || l.contains("writes none"))
    });
    match para {
        Some(p) => built(format!(
            "no SPEF or SDF option; README.md says riage writes neither (\"{}\")",
            p.lines().next().unwrap_or("").trim()
        )),
        None => not_built(
            "`riage run --help` has no SPEF or SDF option and no README.md paragraph says \
             riage writes neither",
        ),
    }
}

// ---------------------------------------------------------------------------
// Helpers.

fn manifest() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

fn read(p: &Path) -> String {
    std::fs::read_to_string(p).unwrap_or_else(|e| panic!("{}: {e}: cannot tell", p.display()))
}

fn rel(p: &Path) -> String {
    p.strip_prefix(manifest())
        .unwrap_or(p)
        .display()
        .to_string()
}

fn names(ps: &[PathBuf]) -> String {
    let mut v: Vec<String> = ps.iter().map(|p| rel(p)).collect();
    v.dedup();
    v.join(", ")
}

/// Every `.rs` file under tests/ but this one, with its text.
fn test_sources() -> Vec<(PathBuf, String)> {
    fn walk(dir: &Path, out: &mut Vec<PathBuf>) {
        let rd = std::fs::read_dir(dir)
            .unwrap_or_else(|e| panic!("{}: {e}: cannot tell", dir.display()));
        for e in rd {
            let p = e.unwrap().path();
            if p.is_dir() {
                walk(&p, out);
            } else if p.extension().is_some_and(|x| x == "rs") {
                out.push(p);
            }
        }
    }
    let mut files = Vec::new();
    walk(&manifest().join("tests"), &mut files);
    files.sort();
    let me = manifest().join("tests/mission.rs");
    let out: Vec<(PathBuf, String)> = files
        .into_iter()
        .filter(|p| *p != me)
        .map(|p| {
            let t = read(&p);
            (p, t)
        })
        .collect();
    assert!(
        out.len() > 1,
        "tests/ holds no other test source: cannot tell"
    );
    out
}

/// The argument text of every call `name(...)` in `text` (`name` ends
/// with its opening parenthesis), up to the matching closing one.
fn calls_of(text: &str, name: &str) -> Vec<String> {
    let mut out = Vec::new();
    for (i, _) in text.match_indices(name) {
        let before = text[..i].chars().next_back();
        if before.is_some_and(|c| c.is_alphanumeric() || c == '_') {
            continue;
        }
        if text[..i].lines().next_back().is_some_and(|l| {
            let l = l.trim_start();
            l.starts_with("//") || l.starts_with("fn ") || l.starts_with("pub fn ")
        }) {
            continue;
        }
        let rest = &text[i + name.len()..];
        let mut depth = 1;
        let mut end = None;
        for (j, c) in rest.char_indices() {
            match c {
                '(' => depth += 1,
                ')' => {
                    depth -= 1;
                    if depth == 0 {
                        end = Some(j);
                        break;
                    }
                }
                _ => {}
            }
        }
        if let Some(j) = end {
            out.push(rest[..j].to_string());
        }
    }
    out
}

/// Liberty corner names written in `text` (`tt_025C_1v80`, `ss_n40C_1v60`,
/// `ff_100C_1v95`: process, temperature, supply), in order.
fn corner_names(text: &str) -> Vec<String> {
    let mut out = Vec::new();
    for p in ["tt_", "ss_", "ff_"] {
        for (i, _) in text.match_indices(p) {
            if text[..i]
                .chars()
                .next_back()
                .is_some_and(|c| c.is_alphanumeric() || c == '_')
            {
                continue;
            }
            let word: String = text[i..]
                .chars()
                .take_while(|c| c.is_alphanumeric() || *c == '_')
                .collect();
            let w: Vec<&str> = word.split('_').collect();
            let temp = w
                .get(1)
                .and_then(|t| t.strip_suffix('C'))
                .map(|t| t.trim_start_matches('n'));
            let volt = w.get(2).map(|v| v.split('v').collect::<Vec<_>>());
            let digits = |s: &str| !s.is_empty() && s.chars().all(|c| c.is_ascii_digit());
            if w.len() == 3
                && temp.is_some_and(digits)
                && volt.is_some_and(|v| v.len() == 2 && digits(v[0]) && digits(v[1]))
            {
                out.push((i, word));
            }
        }
    }
    out.sort();
    out.into_iter().map(|(_, w)| w).collect()
}

/// Runs the riage binary with `args` (and `--out out` after the
/// subcommand if given) and returns (success, stdout, stderr). Fails if the
/// binary cannot run or does not finish within `limit` (then it is killed).
fn riage_with_timeout(
    args: &[&str],
    out: Option<&Path>,
    limit: Duration,
) -> (bool, String, String) {
    let exe = env!("CARGO_BIN_EXE_riage");
    let mut c = Command::new(exe);
    match out {
        Some(o) => {
            c.args(&args[..1]).arg("--out").arg(o).args(&args[1..]);
        }
        None => {
            c.args(args);
        }
    }
    let dir = PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("mission_io");
    std::fs::create_dir_all(&dir).unwrap();
    let tag = format!(
        "{}_{}",
        std::process::id(),
        args.join("_").replace(['/', ' '], "-")
    );
    let (so, se) = (
        dir.join(format!("{tag}.out")),
        dir.join(format!("{tag}.err")),
    );
    let mut child = c
        .stdin(Stdio::null())
        .stdout(std::fs::File::create(&so).unwrap())
        .stderr(std::fs::File::create(&se).unwrap())
        .spawn()
        .unwrap_or_else(|e| panic!("{exe} cannot run: {e}: cannot tell"));
    let start = Instant::now();
    let status = loop {
        if let Some(s) = child.try_wait().unwrap() {
            break s;
        }
        if start.elapsed() > limit {
            let _ = child.kill();
            let _ = child.wait();
            panic!(
                "`riage {}` did not finish within {} s: cannot tell",
                args.join(" "),
                limit.as_secs()
            );
        }
        std::thread::sleep(Duration::from_millis(50));
    };
    let stdout = read(&so);
    let stderr = read(&se);
    let _ = std::fs::remove_file(&so);
    let _ = std::fs::remove_file(&se);
    (status.success(), stdout, stderr)
}

/// `riage ARGS` (a `--help`), which must succeed and print something.
fn help(args: &[&str]) -> String {
    let (ok, out, err) = riage_with_timeout(args, None, Duration::from_secs(30));
    assert!(
        ok && !out.trim().is_empty(),
        "`riage {}` failed or printed nothing: cannot tell\n{out}\n{err}",
        args.join(" ")
    );
    out
}

/// The subcommands `riage --help` lists (name, description), from its
/// `Commands:` section. An error unless it holds `run` and `report`, the
/// commands riage has today: a list without them is not one it can read.
fn parse_subcommands(top: &str) -> Result<Vec<(String, String)>, String> {
    let mut lines = top.lines().skip_while(|l| l.trim() != "Commands:");
    if lines.next().is_none() {
        return Err(format!("no `Commands:` section in riage's help\n{top}"));
    }
    let subs: Vec<(String, String)> = lines
        .take_while(|l| !l.trim().is_empty())
        .filter(|l| l.starts_with("  ") && !l.starts_with("        "))
        .map(|l| {
            let l = l.trim();
            let (n, d) = l.split_once(char::is_whitespace).unwrap_or((l, ""));
            (n.to_string(), d.trim().to_string())
        })
        .collect();
    for want in ["run", "report"] {
        if !subs.iter().any(|(n, _)| n == want) {
            return Err(format!("riage's help lists no `{want}` subcommand\n{top}"));
        }
    }
    Ok(subs)
}

/// [`parse_subcommands`] of `riage --help`; fails if it cannot read it.
fn subcommands() -> Vec<(String, String)> {
    parse_subcommands(&help(&["--help"])).unwrap_or_else(|e| panic!("{e}: cannot tell"))
}

/// The long options (`--name`) of `riage run --help`. An error unless
/// they hold --cells, --a and --stress, options `riage run` has today.
fn parse_run_options(text: &str) -> Result<Vec<String>, String> {
    let opts: Vec<String> = text
        .lines()
        .map(str::trim_start)
        .filter(|l| l.starts_with('-'))
        .filter_map(|l| {
            l.split_whitespace()
                .find(|w| w.starts_with("--"))
                .map(|w| w.trim_end_matches(',').to_string())
        })
        .collect();
    for want in ["--cells", "--a", "--stress"] {
        if !opts.iter().any(|o| o == want) {
            return Err(format!("`riage run --help` lists no {want}\n{text}"));
        }
    }
    Ok(opts)
}

/// [`parse_run_options`] of `riage run --help`, and that text; fails if
/// it cannot read it.
fn run_options() -> (Vec<String>, String) {
    let text = help(&["run", "--help"]);
    let opts = parse_run_options(&text).unwrap_or_else(|e| panic!("{e}: cannot tell"));
    (opts, text)
}
