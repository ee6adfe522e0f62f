//! Planted code faults: riage built from a copy of its sources with a patch
//! applied (a deliberate test bug), so that a test can show its check
//! catches the fault. The product has no switch for any of this: the fault
//! exists only in the copy under `<target>/faults/`.
//!
//! Layout, under the target dir of this test build ([`target_dir`]):
//! `faults/tree` (the patched copy of the sources, one path for every
//! patch, rewritten from this crate's sources before each patch is
//! applied), `faults/<patch stem>/riage` (its binary),
//! `faults/<patch stem>/stamp` (a hash of everything the binary was built
//! from) and `faults/target` (one cargo target dir shared by every patch,
//! so the dependencies are compiled once and, with the crate always at the
//! same path and cargo's incremental compilation on, each patch recompiles
//! only what it changed; the optimisation level is the release profile's,
//! as in the tests' own build).
//!
//! Concurrency: one build at a time in this process (a `Mutex`, which test
//! threads share) and across processes (a Linux abstract-namespace socket
//! named after the `faults` folder, bound for the whole copy, patch, build
//! and copy-out, and released by the kernel even if the holder dies). The
//! binary is copied to a temporary name and renamed into place, so a test
//! still running an older copy of it is not disturbed.

#![allow(dead_code)]

use std::collections::BTreeMap;
use std::ffi::OsStr;
use std::io::ErrorKind;
use std::path::{Path, PathBuf};
use std::process::{Command, Output};
use std::sync::Mutex;
use std::time::{Duration, Instant};

/// What `cargo build --bin riage` reads, relative to the manifest dir
/// (`include_str!` reads only `templates/` outside `#[cfg(test)]`).
const SOURCES: [&str; 5] = ["Cargo.toml", "Cargo.lock", "build.rs", "src", "templates"];

/// How many of a patch's first lines must name it a deliberate test bug.
const HEADER_LINES: usize = 5;

/// The target dir of this test build: the folder holding the `release` (or
/// `debug`) folder of `CARGO_BIN_EXE_riage`. That is `$CARGO_TARGET_DIR`
/// when cargo was run with it, else `<manifest>/target`.
pub fn target_dir() -> PathBuf {
    Path::new(env!("CARGO_BIN_EXE_riage"))
        .parent()
        .and_then(Path::parent)
        .expect("CARGO_BIN_EXE_riage has no grandparent folder")
        .to_path_buf()
}

/// `<target>/faults`: the patched trees, their binaries, the shared target.
pub fn faults_dir() -> PathBuf {
    target_dir().join("faults")
}

/// The riage binary built from this crate's sources with `patch` applied
/// (`patch -p1`, no fuzz; offsets are fine), as
/// `<target>/faults/<patch stem>/riage`. Panics, naming the patch, if its
/// first 5 lines do not contain the word "deliberate", if it does not apply
/// cleanly, or if the patched crate does not build.
///
/// Built once per process per patch; a binary already built (by any
/// process) from the same patch, sources and toolchain is reused.
pub fn patched_exe(patch: &Path) -> PathBuf {
    static BUILT: Mutex<BTreeMap<PathBuf, PathBuf>> = Mutex::new(BTreeMap::new());
    let text = std::fs::read(patch)
        .unwrap_or_else(|e| panic!("planted fault {}: cannot read it: {e}", patch.display()));
    check_deliberate(patch, &text);
    let patch = std::fs::canonicalize(patch).unwrap();
    let stem = patch
        .file_stem()
        .and_then(OsStr::to_str)
        .filter(|s| {
            !s.is_empty()
                && s.chars()
                    .all(|c| c.is_ascii_alphanumeric() || "-_.".contains(c))
        })
        .unwrap_or_else(|| {
            panic!(
                "planted fault {}: its name must be [A-Za-z0-9._-]+.patch",
                patch.display()
            )
        })
        .to_string();

    // A panic while this is held poisons it; the map is still valid.
    let mut built = BUILT.lock().unwrap_or_else(|e| e.into_inner());
    if let Some(exe) = built.get(&patch) {
        return exe.clone();
    }
    if let Some((other, _)) = built
        .iter()
        .find(|(p, _)| p.file_stem() == patch.file_stem())
    {
        panic!(
            "planted faults {} and {} have the same stem {stem}: they would share a folder",
            other.display(),
            patch.display()
        );
    }
    let faults = faults_dir();
    std::fs::create_dir_all(&faults)
        .unwrap_or_else(|e| panic!("cannot create {}: {e}", faults.display()));
    let _lock = ProcessLock::acquire(&faults);
    let exe = build(&patch, &text, &stem, &faults);
    built.insert(patch, exe.clone());
    exe
}

/// Panics unless `text` (the patch `path`) says in its first lines that it
/// is a deliberate test bug.
fn check_deliberate(path: &Path, text: &[u8]) {
    let head = String::from_utf8_lossy(text)
        .lines()
        .take(HEADER_LINES)
        .collect::<Vec<_>>()
        .join("\n")
        .to_ascii_lowercase();
    assert!(
        head.contains("deliberate"),
        "planted fault {}: its first {HEADER_LINES} lines must say it is a deliberate test bug \
         (the word \"deliberate\" is missing)",
        path.display()
    );
}

/// Copy, patch, build and copy out, with the process lock held.
fn build(patch: &Path, text: &[u8], stem: &str, faults: &Path) -> PathBuf {
    let manifest = Path::new(env!("CARGO_MANIFEST_DIR"));
    let dir = faults.join(stem);
    let exe = dir.join("riage");
    let stamp_path = dir.join("stamp");
    let cargo = std::env::var_os("CARGO").unwrap_or_else(|| "cargo".into());
    let stamp = stamp(manifest, text, &cargo);
    if exe.is_file() && std::fs::read_to_string(&stamp_path).is_ok_and(|s| s == stamp) {
        println!("planted fault {stem}: reusing {}", exe.display());
        return exe;
    }

    std::fs::create_dir_all(&dir)
        .unwrap_or_else(|e| panic!("cannot create {}: {e}", dir.display()));
    let tree = faults.join("tree");
    remove_dir_if_present(&tree);
    let _ = std::fs::remove_file(&stamp_path);
    for s in SOURCES {
        copy_recursive(&manifest.join(s), &tree.join(s));
    }

    let o = run(
        Command::new("patch")
            .args([
                "-p1",
                "--batch",
                "--forward",
                "--fuzz=0",
                "--no-backup-if-mismatch",
                "--reject-file=-",
                "-d",
            ])
            .arg(&tree)
            .arg("-i")
            .arg(patch),
        "patch (GNU patch; scripts/setup.sh installs it)",
    );
    let out = format!(
        "{}{}",
        String::from_utf8_lossy(&o.stdout),
        String::from_utf8_lossy(&o.stderr)
    );
    assert!(
        o.status.success() && out.contains("patching file") && !out.contains("with fuzz"),
        "planted fault {}: the patch does not apply cleanly to {} ({}):\n{out}",
        patch.display(),
        tree.display(),
        o.status
    );

    let target = faults.join("target");
    let jobs = super::jobs().to_string();
    let start = Instant::now();
    let o = run(
        Command::new(&cargo)
            .args([
                "build",
                "--release",
                "--locked",
                "--bin",
                "riage",
                "-j",
                &jobs,
                "--config",
                "profile.release.incremental=true",
            ])
            .arg("--target-dir")
            .arg(&target)
            .current_dir(&tree)
            // The test's own build settings that must not reach this one.
            .env_remove("CARGO_TARGET_DIR")
            .env_remove("CARGO_BUILD_TARGET_DIR")
            .env_remove("CARGO_MAKEFLAGS")
            .env_remove("MAKEFLAGS")
            .env_remove("MFLAGS"),
        "cargo",
    );
    if !o.status.success() {
        let err = String::from_utf8_lossy(&o.stderr);
        let lines: Vec<&str> = err.lines().collect();
        panic!(
            "planted fault {}: the patched crate in {} does not build ({}); cargo's stderr ends:\n{}",
            patch.display(),
            tree.display(),
            o.status,
            lines[lines.len().saturating_sub(40)..].join("\n")
        );
    }
    println!(
        "planted fault {stem}: built in {:.1} s with -j {jobs}",
        start.elapsed().as_secs_f64()
    );

    let tmp = dir.join(format!("riage.tmp-{}", std::process::id()));
    std::fs::copy(target.join("release/riage"), &tmp)
        .unwrap_or_else(|e| panic!("planted fault {stem}: cannot copy the binary: {e}"));
    std::fs::rename(&tmp, &exe).unwrap();
    std::fs::write(&stamp_path, stamp).unwrap();
    exe
}

/// Runs `c` for its output; panics naming `what` if it cannot start.
fn run(c: &mut Command, what: &str) -> Output {
    c.output()
        .unwrap_or_else(|e| panic!("planted fault: cannot run {what}: {e}"))
}

/// A hash of everything a patched binary is built from: the patch, the
/// sources it applies to, the toolchain and the flags.
fn stamp(manifest: &Path, patch: &[u8], cargo: &OsStr) -> String {
    let mut all = Vec::new();
    let mut add = |label: &[u8], bytes: &[u8]| {
        all.extend_from_slice(label);
        all.extend_from_slice(&(bytes.len() as u64).to_le_bytes());
        all.extend_from_slice(bytes);
    };
    add(b"patch", patch);
    let mut files = Vec::new();
    for s in SOURCES {
        list_files(&manifest.join(s), &mut files);
    }
    files.sort();
    for f in &files {
        let rel = f.strip_prefix(manifest).unwrap();
        add(rel.to_string_lossy().as_bytes(), &std::fs::read(f).unwrap());
    }
    let rustc = std::env::var_os("RUSTC").unwrap_or_else(|| "rustc".into());
    for (label, prog) in [("cargo", cargo), ("rustc", rustc.as_os_str())] {
        let o = run(Command::new(prog).arg("-vV"), label);
        add(label.as_bytes(), &o.stdout);
    }
    for v in ["RUSTFLAGS", "CARGO_ENCODED_RUSTFLAGS", "RUSTC_WRAPPER"] {
        let val = std::env::var_os(v).unwrap_or_default();
        add(v.as_bytes(), val.to_string_lossy().as_bytes());
    }
    riage::flow::sha256_hex(&all)
}

/// Every file under `p` (or `p` itself if it is a file), appended to `out`.
pub fn list_files(p: &Path, out: &mut Vec<PathBuf>) {
    if p.is_dir() {
        for e in std::fs::read_dir(p).unwrap() {
            list_files(&e.unwrap().path(), out);
        }
    } else {
        out.push(p.to_path_buf());
    }
}

fn copy_recursive(from: &Path, to: &Path) {
    let meta = std::fs::metadata(from)
        .unwrap_or_else(|e| panic!("planted fault: cannot read {}: {e}", from.display()));
    if meta.is_dir() {
        std::fs::create_dir_all(to).unwrap();
        for e in std::fs::read_dir(from).unwrap() {
            let e = e.unwrap();
            copy_recursive(&e.path(), &to.join(e.file_name()));
        }
    } else {
        std::fs::create_dir_all(to.parent().unwrap()).unwrap();
        std::fs::copy(from, to).unwrap_or_else(|e| {
            panic!(
                "planted fault: cannot copy {} to {}: {e}",
                from.display(),
                to.display()
            )
        });
    }
}

fn remove_dir_if_present(p: &Path) {
    match std::fs::remove_dir_all(p) {
        Ok(()) => {}
        Err(e) if e.kind() == ErrorKind::NotFound => {}
        Err(e) => panic!("planted fault: cannot remove {}: {e}", p.display()),
    }
}

/// A lock shared by every process on this machine that builds planted
/// faults into the same `faults` folder: a bound abstract-namespace Unix
/// socket (the kernel refuses a second bind of the name and frees it when
/// the holder exits, however it exits).
struct ProcessLock {
    #[cfg(target_os = "linux")]
    _socket: std::os::unix::net::UnixListener,
}

impl ProcessLock {
    #[cfg(target_os = "linux")]
    fn acquire(faults: &Path) -> ProcessLock {
        use std::os::linux::net::SocketAddrExt;
        use std::os::unix::ffi::OsStrExt;
        use std::os::unix::net::{SocketAddr, UnixListener};
        let hash = riage::flow::sha256_hex(faults.as_os_str().as_bytes());
        let name = format!("riage-faults-{}", &hash[..32]);
        let addr = SocketAddr::from_abstract_name(name.as_bytes()).unwrap();
        let mut told = false;
        loop {
            match UnixListener::bind_addr(&addr) {
                Ok(l) => return ProcessLock { _socket: l },
                Err(e) if e.kind() == ErrorKind::AddrInUse => {
                    if !told {
                        println!(
                            "planted faults: waiting for another process building into {}",
                            faults.display()
                        );
                        told = true;
                    }
                    std::thread::sleep(Duration::from_millis(200));
                }
                Err(e) => panic!("planted faults: cannot bind the lock socket {name}: {e}"),
            }
        }
    }

    #[cfg(not(target_os = "linux"))]
    fn acquire(_faults: &Path) -> ProcessLock {
        panic!("planted faults: the cross-process lock needs Linux (abstract Unix sockets)")
    }
}
