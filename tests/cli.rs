//! Bad input to the command line gets a clear error before any work is done,
//! and nothing is written.

use std::process::Command;

fn riage(args: &[&str]) -> (bool, String) {
    let out = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("cli_out");
    let _ = std::fs::remove_dir_all(&out);
    // `--out` right after the command, so that a last option without its
    // value stays last.
    let o = Command::new(env!("CARGO_BIN_EXE_riage"))
        .args(&args[..1])
        .arg("--out")
        .arg(&out)
        .args(&args[1..])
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
            vec!["run", "--models", "bsim", "--example-a"],
            vec!["`bsim`", "binned or continuous"],
        ),
        (
            vec!["run", "--extract", "rcc", "--example-a"],
            vec!["`rcc`", "rc or c"],
        ),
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
        (vec!["run", "stray"], vec!["unexpected argument 'stray'"]),
        (vec!["bogus"], vec!["unrecognized subcommand 'bogus'"]),
        // Worker counts: a whole number of at least 1, given once.
        (
            vec!["run", "--example-a", "--jobs", "0"],
            vec!["--jobs", "`0` is not a count", "at least 1"],
        ),
        (
            vec!["run", "--example-a", "--jobs", "-1"],
            vec!["--jobs", "`-1` is not a count"],
        ),
        (
            vec!["run", "--example-a", "--jobs", "x"],
            vec!["--jobs", "`x` is not a count"],
        ),
        (
            vec!["run", "--example-a", "--jobs", "2.5"],
            vec!["--jobs", "`2.5` is not a count"],
        ),
        (
            vec!["run", "--example-a", "--jobs"],
            vec!["a value is required for '--jobs"],
        ),
        (
            vec!["run", "--example-a", "--jobs", "2", "--jobs", "3"],
            vec!["--jobs", "cannot be used multiple times"],
        ),
        (
            vec!["run", "--example-a", "--max-batch", "0"],
            vec!["--max-batch", "`0` is not a count"],
        ),
        // Cells: known, each once, none empty.
        (
            vec!["run", "--cells", "inv_1,buf_8,inv_1", "--example-a"],
            vec!["--cells", "`inv_1` is given twice"],
        ),
        (
            vec!["run", "--cells", "inv_1,,buf_8", "--example-a"],
            vec!["--cells", "empty cell name"],
        ),
        (
            vec!["run", "--cells", "", "--example-a"],
            vec!["--cells: no cell given"],
        ),
        // Stress times: none with an A is an error, as is one given twice.
        (
            vec!["run", "--a", "0.002", "--stress", ""],
            vec!["--stress is empty", "--a"],
        ),
        (
            vec!["run", "--example-a", "--stress", ""],
            vec!["--stress is empty", "--example-a"],
        ),
        (
            vec!["run", "--a", "0.002", "--stress", "1e5,3600,1e5"],
            vec!["--stress: 100000 s is given twice"],
        ),
        (
            vec!["run", "--a", "0.002", "--stress", "1e5,x"],
            vec!["--stress: `x` is not a number"],
        ),
        // HCI: on top of a BTI law and stress times, its prefactor yours
        // (no default) or the labelled example, never both.
        (
            vec!["run", "--example-a-hci", "--stress", ""],
            vec!["--example-a-hci needs a BTI law and stress times"],
        ),
        (
            vec!["run", "--a-hci", "1e-7", "--stress", ""],
            vec!["--a-hci needs a BTI law and stress times"],
        ),
        (
            vec!["run", "--example-a", "--a-hci", "1e-7", "--example-a-hci"],
            vec!["--a-hci", "--example-a-hci", "not both"],
        ),
        (
            vec!["run", "--example-a", "--a-hci", "nmos:1e-7"],
            vec!["--a-hci", "nmos:X,pmos:Y"],
        ),
        (
            vec!["run", "--example-a", "--a-hci", "-1e-7"],
            vec!["--a-hci", "`-1e-7`"],
        ),
        (
            vec!["run", "--example-a", "--example-a-hci", "--n-hci", "2"],
            vec!["--n-hci", "`2`"],
        ),
        (
            vec!["run", "--example-a", "--example-a-hci", "--s-ref", "0"],
            vec!["s_ref = 0 s"],
        ),
        (
            vec![
                "run",
                "--example-a",
                "--example-a-hci",
                "--hci-stress",
                "1e-10",
            ],
            vec!["--hci-stress `1e-10`", "SLEW,LOAD"],
        ),
        (
            vec![
                "run",
                "--example-a",
                "--example-a-hci",
                "--hci-stress",
                "1e-10,-1e-15",
            ],
            vec!["--hci-stress", "not negative"],
        ),
        (
            vec!["run", "--example-a", "--hci-stress", "1e-10,1e-15"],
            vec!["--hci-stress", "give --a-hci"],
        ),
    ] {
        let (ok, err) = riage(&args);
        assert!(!ok, "{args:?} succeeded");
        for w in words {
            assert!(err.contains(w), "{args:?}: `{w}` not in: {err}");
        }
    }
}

/// A bad aged-sample file is an error naming the file and line, the cell
/// or the arc (with the cell's arcs), before any work is done.
#[test]
fn bad_aged_samples_are_named() {
    let dir = std::path::PathBuf::from(env!("CARGO_TARGET_TMPDIR")).join("cli_samples");
    std::fs::create_dir_all(&dir).unwrap();
    let missing = dir.join("none.txt");
    let _ = std::fs::remove_file(&missing);
    for (name, text, words) in [
        (
            "line",
            "mux2_1 S-X.A0=0.A1=1 extra\n",
            vec!["line 1", "<cell> <arc slug>"],
        ),
        (
            "twice",
            "mux2_1 A0-X.A1=0.S=0\n# c\nmux2_1 A0-X.A1=0.S=0\n",
            vec!["line 3", "given twice"],
        ),
        (
            "cell",
            "fa_2 A-SUM.B=0.CIN=1\n",
            vec!["cell fa_2 is not among the cells of the run"],
        ),
        (
            "arc",
            "mux2_1 S-X.A0=1.A1=1\n",
            vec!["mux2_1 has no arc `S-X.A0=1.A1=1`", "S-X.A0=0.A1=1"],
        ),
    ] {
        let p = dir.join(format!("{name}.txt"));
        std::fs::write(&p, text).unwrap();
        let (ok, err) = riage(&[
            "run",
            "--cells",
            "inv_1,mux2_1",
            "--example-a",
            "--stress",
            "1e5",
            "--aged-sample",
            p.to_str().unwrap(),
        ]);
        assert!(!ok, "{name}");
        for w in words {
            assert!(err.contains(w), "{name}: `{w}` not in: {err}");
        }
    }
    let (ok, err) = riage(&[
        "run",
        "--example-a",
        "--aged-sample",
        missing.to_str().unwrap(),
    ]);
    assert!(!ok);
    assert!(err.contains("none.txt"), "{err}");
}
