//! Helpers shared by the test binaries that read riage's Liberty back
//! through the tools (`mod common;` in each).

use riage::check;
use riage::liberty::Library;
use std::path::Path;
use std::process::Command;

/// Table `table` of `lib`'s timing of `cell` related to pin `related`,
/// evaluated at (slew s, load F) by OpenSTA's rule, in seconds.
pub fn lib_lookup(
    lib: &Library,
    cell: &str,
    related: &str,
    table: &str,
    slew: f64,
    load: f64,
) -> f64 {
    let u = &lib.header.units;
    let c = lib.cells.iter().find(|c| c.name == cell).unwrap();
    let t = c
        .pins
        .iter()
        .flat_map(|p| p.timings.iter())
        .find(|t| t.related_pin == related)
        .unwrap();
    let tab = t
        .tables()
        .into_iter()
        .find(|(n, _)| *n == table)
        .unwrap()
        .1
        .unwrap();
    tab.lookup(slew / u.time_s, load / u.cap_f) * u.time_s
}

/// The rows of UNMET.md.
pub fn unmet() -> Vec<check::Unmet> {
    check::read_unmet(&Path::new(env!("CARGO_MANIFEST_DIR")).join("UNMET.md")).unwrap()
}

/// Fails unless the rows of `kind` in UNMET.md are exactly the misses of
/// `measured` (key, value, met), each with its value as `fmt` writes it.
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
pub fn opensta_reads_cleanly(lib: &Path) {
    opensta_check("read_lib", &[("RIAGE_LIB", lib)]);
}

/// Runs `tests/sta/NAME.tcl` with `sta -no_init -no_splash -exit` and the
/// environment `env`, and fails unless OpenSTA exits cleanly, prints no
/// warning or error, and its output equals `tests/sta/NAME.ok`.
#[allow(dead_code)]
pub fn opensta_check(name: &str, env: &[(&str, &Path)]) {
    let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/sta");
    let expected = std::fs::read_to_string(dir.join(format!("{name}.ok"))).unwrap();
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
