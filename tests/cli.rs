//! Bad input to the command line gets a clear error before any work is done,
//! and nothing is written.

use std::process::Command;

fn riage(args: &[&str]) -> (bool, String) {
    let out = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("cli_out");
    let _ = std::fs::remove_dir_all(&out);
    let o = Command::new(env!("CARGO_BIN_EXE_riage"))
        .args(args)
        .arg("--out")
        .arg(&out)
        .output()
        .unwrap();
    assert!(!out.exists(), "{args:?} wrote {}", out.display());
    (
        o.status.success(),
        String::from_utf8_lossy(&o.stderr).into_owned(),
    )
}

/// An unknown kit, `nokit`, is a clear error naming it and where it was
/// looked for; there is no default kit.
#[test]
fn nokit() {
    let (ok, err) = riage(&["run", "--kit", "nokit", "--example-a"]);
    assert!(!ok);
    assert!(
        err.contains("kit `nokit` not found under PDK_ROOT="),
        "{err}"
    );
    assert!(err.contains("nokit/libs.ref"), "{err}");
}

#[test]
fn bad_inputs_are_named() {
    for (args, words) in [
        (vec!["run", "--lib", "nolib", "--example-a"], vec!["nolib"]),
        (
            vec!["run", "--corner", "xx_1", "--example-a"],
            vec!["xx_1", "corner"],
        ),
        (
            vec!["run", "--cells", "inv_1,nor9", "--example-a"],
            vec!["nor9"],
        ),
        (
            vec!["run", "--example-a", "--a", "1"],
            vec!["--a", "--example-a"],
        ),
        (vec!["run", "--a", "-1"], vec!["A = -1"]),
        (
            vec!["run", "--a", "0.002", "--n", "x"],
            vec!["exponent", "`x`"],
        ),
        (
            vec!["run", "--a", "0.002", "--stress", "1e5,-3"],
            vec!["stress time -3"],
        ),
        (vec!["run", "--stress", "1e8"], vec!["--a"]),
        (vec!["run", "--bogus", "1"], vec!["--bogus"]),
    ] {
        let (ok, err) = riage(&args);
        assert!(!ok, "{args:?} succeeded");
        for w in words {
            assert!(err.contains(w), "{args:?}: `{w}` not in: {err}");
        }
    }
}
