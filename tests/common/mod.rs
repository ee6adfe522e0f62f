//! Helpers shared by the test binaries that read riage's Liberty back
//! through the tools (`mod common;` in each).

use std::path::Path;
use std::process::Command;

/// Runs `tests/sta/read_lib.tcl` on `lib` with `sta -no_init -no_splash
/// -exit` and fails unless OpenSTA exits cleanly, prints no warning or
/// error, and its output equals `tests/sta/read_lib.ok`.
pub fn opensta_reads_cleanly(lib: &Path) {
    let dir = Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/sta");
    let expected = std::fs::read_to_string(dir.join("read_lib.ok")).unwrap();
    let o = Command::new("sta")
        .args(["-no_init", "-no_splash", "-exit"])
        .arg(dir.join("read_lib.tcl"))
        .env("RIAGE_LIB", lib)
        .output()
        .unwrap();
    let text = format!(
        "{}{}",
        String::from_utf8_lossy(&o.stdout),
        String::from_utf8_lossy(&o.stderr)
    );
    assert!(o.status.success(), "{}: {text}", lib.display());
    let bad: Vec<&str> = text
        .lines()
        .filter(|l| {
            let l = l.to_ascii_lowercase();
            l.contains("warning") || l.contains("error")
        })
        .collect();
    assert!(bad.is_empty(), "{}: {bad:?}", lib.display());
    assert_eq!(text, expected, "{}", lib.display());
}
