//! Tells the linker where libngspice is: `$NGSPICE_LIB_DIR` if set, else the
//! `-L` directories pkg-config reports for `ngspice`, else whichever of a few
//! standard library directories holds it. (rustc's bundled lld does not search
//! /usr/local/lib by itself.)

use std::path::Path;
use std::process::Command;

const STANDARD_DIRS: [&str; 6] = [
    "/usr/local/lib",
    "/usr/local/lib64",
    "/usr/lib",
    "/usr/lib64",
    "/usr/lib/x86_64-linux-gnu",
    "/opt/homebrew/lib",
];

fn has_ngspice(dir: &Path) -> bool {
    ["libngspice.so", "libngspice.dylib", "libngspice.a"]
        .iter()
        .any(|f| dir.join(f).exists())
}

fn main() {
    println!("cargo:rerun-if-changed=build.rs");
    println!("cargo:rerun-if-env-changed=NGSPICE_LIB_DIR");
    println!("cargo:rerun-if-env-changed=PKG_CONFIG_PATH");
    if let Some(dir) = std::env::var_os("NGSPICE_LIB_DIR") {
        println!(
            "cargo:rustc-link-search=native={}",
            Path::new(&dir).display()
        );
        return;
    }
    if let Some(out) = Command::new("pkg-config")
        .args(["--libs-only-L", "ngspice"])
        .output()
        .ok()
        .filter(|o| o.status.success())
    {
        let text = String::from_utf8_lossy(&out.stdout);
        let dirs: Vec<&str> = text
            .split_whitespace()
            .filter_map(|w| w.strip_prefix("-L"))
            .collect();
        if !dirs.is_empty() {
            for d in dirs {
                println!("cargo:rustc-link-search=native={d}");
            }
            return;
        }
    }
    for d in STANDARD_DIRS {
        if has_ngspice(Path::new(d)) {
            println!("cargo:rustc-link-search=native={d}");
            return;
        }
    }
    println!("cargo:warning=libngspice not found via NGSPICE_LIB_DIR, pkg-config or standard dirs");
}
