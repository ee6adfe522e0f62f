//! The machinery that plants a code fault ([`common::faults`]): a patch
//! really changes the binary it builds, and a patch that does not say it is
//! a deliberate test bug, or does not apply cleanly, is refused.

mod common;

use common::{exe, patched_exe};
use std::path::{Path, PathBuf};
use std::process::Command;

const PLANTED: &str = "PLANTED FAULT cli_about_text";

fn help(bin: &Path) -> String {
    let o = Command::new(bin).arg("--help").output().unwrap();
    assert!(o.status.success(), "{} --help: {o:?}", bin.display());
    String::from_utf8(o.stdout).unwrap()
}

/// The message of the panic `f` raises; fails if it does not panic.
fn panic_message(f: impl FnOnce() -> PathBuf + std::panic::UnwindSafe) -> String {
    match std::panic::catch_unwind(f) {
        Ok(p) => panic!("expected a panic, got {}", p.display()),
        Err(e) => e
            .downcast_ref::<String>()
            .cloned()
            .or_else(|| e.downcast_ref::<&str>().map(|s| s.to_string()))
            .unwrap_or_default(),
    }
}

/// A patch file `name` holding `text`, in a scratch folder of this process
/// (two runs of this binary at once do not write each other's files).
fn scratch_patch(name: &str, text: &str) -> PathBuf {
    let dir =
        Path::new(env!("CARGO_TARGET_TMPDIR")).join(format!("faults_infra-{}", std::process::id()));
    std::fs::create_dir_all(&dir).unwrap();
    let p = dir.join(name);
    std::fs::write(&p, text).unwrap();
    p
}

/// tests/faults/cli_about_text.patch with its header replaced by `header`
/// and every line of its hunk for which `edit` returns Some replaced.
fn edited_patch(header: &str, edit: impl Fn(&str) -> Option<String>) -> String {
    let text = std::fs::read_to_string(
        Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/faults/cli_about_text.patch"),
    )
    .unwrap();
    let diff = &text[text.find("--- a/").unwrap()..];
    let body: Vec<String> = diff
        .lines()
        .map(|l| edit(l).unwrap_or_else(|| l.to_string()))
        .collect();
    format!("{header}\n\n{}\n", body.join("\n"))
}

#[test]
fn planted_patch_changes_the_binary() {
    let patch = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/faults/cli_about_text.patch");
    // Two threads at once: one builds, the other waits and gets the same
    // binary.
    let (a, b) = std::thread::scope(|s| {
        let a = s.spawn(|| patched_exe(&patch));
        let b = s.spawn(|| patched_exe(&patch));
        (a.join().unwrap(), b.join().unwrap())
    });
    assert_eq!(a, b);
    assert_ne!(a, Path::new(exe()));
    let normal = help(Path::new(exe()));
    let planted = help(&a);
    assert!(
        !normal.contains(PLANTED),
        "the normal riage prints the planted text:\n{normal}"
    );
    assert!(
        planted.contains(PLANTED),
        "the patched riage does not print the planted text:\n{planted}"
    );
    // Only the planted line differs.
    let diff: Vec<(&str, &str)> = normal
        .lines()
        .zip(planted.lines())
        .filter(|(n, p)| n != p)
        .collect();
    assert_eq!(diff.len(), 1, "{diff:?}");
    assert_eq!(normal.lines().count(), planted.lines().count());
}

#[test]
fn patch_not_named_deliberate_is_refused() {
    let p = scratch_patch(
        "infra_no_header.patch",
        &edited_patch("Changes the about text.", |_| None),
    );
    let msg = panic_message(|| patched_exe(&p));
    assert!(
        msg.contains(&p.display().to_string()) && msg.contains("deliberate"),
        "{msg}"
    );
}

#[test]
fn patch_that_does_not_apply_is_refused() {
    let header =
        "Deliberate test bug (tests/faults_infra.rs): a hunk whose lines are not in src/main.rs.";
    let p = scratch_patch(
        "infra_no_match.patch",
        &edited_patch(header, |l| {
            l.starts_with("-    about")
                .then(|| "-    about = \"No such text in src/main.rs.\",".to_string())
        }),
    );
    let msg = panic_message(|| patched_exe(&p));
    assert!(
        msg.contains("does not apply cleanly") && msg.contains("FAILED"),
        "{msg}"
    );
}

#[test]
fn patch_that_needs_fuzz_is_refused() {
    // The first context line differs from src/main.rs: patch's default
    // fuzz of 2 would apply the hunk anyway.
    let header = "Deliberate test bug (tests/faults_infra.rs): a hunk that applies only with fuzz.";
    let p = scratch_patch(
        "infra_fuzz.patch",
        &edited_patch(header, |l| {
            (l == " #[command(").then(|| " #[command( // not in src/main.rs".to_string())
        }),
    );
    let msg = panic_message(|| patched_exe(&p));
    assert!(
        msg.contains("does not apply cleanly") && msg.contains("FAILED"),
        "{msg}"
    );
}

#[test]
fn fault_words_are_found_and_default_is_not() {
    assert!(common::fault_words("default rule; DEFAULT").is_empty());
    for planted in [
        "a Fault here",
        "FAULT",
        "x_FAULT_y",
        "Target::NmosFault",
        "--netlist <FILE>",
        "plant faults",
        "defaults and a fault",
    ] {
        assert_eq!(common::fault_words(planted).len(), 1, "{planted}");
    }
    assert_eq!(common::fault_words("ok\nsome fault\nok\n")[0].0, 2);
}

/// No fault switch in the product: no forbidden word in `src/` or
/// `templates/` (what the riage binary is built from besides Cargo's
/// files), nor in `riage --help` or the help of any subcommand (those
/// `riage --help` lists, and the two it starts itself, `prep` and `units`).
#[test]
fn the_product_has_no_fault_switch() {
    let root = Path::new(env!("CARGO_MANIFEST_DIR"));
    let mut files = Vec::new();
    for d in ["src", "templates"] {
        common::faults::list_files(&root.join(d), &mut files);
    }
    assert!(
        files.len() > 20,
        "{} files under src/ and templates/",
        files.len()
    );
    let mut found = Vec::new();
    for f in &files {
        let text = std::fs::read_to_string(f).unwrap_or_else(|e| panic!("{}: {e}", f.display()));
        for (n, line) in common::fault_words(&text) {
            found.push(format!("{}:{n}: {line}", f.display()));
        }
    }
    let top = help(Path::new(exe()));
    let commands = top
        .split_once("Commands:\n")
        .unwrap_or_else(|| panic!("riage --help has no `Commands:`:\n{top}"))
        .1;
    let mut subs: Vec<String> = commands
        .lines()
        .take_while(|l| !l.trim().is_empty())
        .filter_map(|l| l.split_whitespace().next().map(String::from))
        .filter(|c| c != "help")
        .collect();
    assert!(
        subs.contains(&"run".to_string()),
        "riage --help lists no `run`:\n{top}"
    );
    subs.extend(["prep".to_string(), "units".to_string()]);
    for (n, line) in common::fault_words(&top) {
        found.push(format!("riage --help:{n}: {line}"));
    }
    for s in &subs {
        let o = Command::new(exe())
            .args([s.as_str(), "--help"])
            .output()
            .unwrap();
        assert!(o.status.success(), "riage {s} --help: {o:?}");
        let text = String::from_utf8(o.stdout).unwrap();
        for (n, line) in common::fault_words(&text) {
            found.push(format!("riage {s} --help:{n}: {line}"));
        }
    }
    println!(
        "searched {} files and the help of riage and {subs:?}",
        files.len()
    );
    assert!(
        found.is_empty(),
        "fault switches in the product:\n{}",
        found.join("\n")
    );
}

#[test]
fn fault_verdict_is_the_gate_inverted() {
    use riage::spec::{self, Netlist};
    // Just past the limit the fault is caught; just inside it is missed.
    assert!(common::fault_caught(spec::kit_median_ok(
        0.1001,
        Netlist::Extracted
    )));
    assert!(!common::fault_caught(spec::kit_median_ok(
        0.0999,
        Netlist::Extracted
    )));
    assert!(common::fault_caught(spec::bti_rise_ok(0.0199)));
    assert!(!common::fault_caught(spec::bti_rise_ok(0.0201)));
    assert!(common::fault_caught(spec::sta_table_ok(-0.00101)));
    assert!(common::fault_caught(spec::pincap_ok(-0.00501)));
    assert!(!common::fault_caught(spec::pincap_ok(0.00499)));
    assert!(!common::fault_caught(spec::sta_table_ok(0.00099)));
}
