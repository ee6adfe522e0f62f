//! Locating a process kit and a standard-cell library under `$PDK_ROOT`.
//!
//! Nothing here hard-codes a machine path: every path is built from the
//! `$PDK_ROOT` the caller hands in (usually read from the environment).

use std::path::{Path, PathBuf};

/// Errors raised while locating a kit.
#[derive(Debug, thiserror::Error)]
pub enum KitError {
    #[error("PDK_ROOT is not set: riage finds process kits only through $PDK_ROOT")]
    NoPdkRoot,
    #[error("kit `{kit}` not found under PDK_ROOT={pdk_root}: no directory {looked}")]
    NoKit {
        kit: String,
        pdk_root: String,
        looked: String,
    },
    #[error("kit `{kit}` has no standard-cell library `{lib}` (looked for {looked})")]
    NoLibrary {
        kit: String,
        lib: String,
        looked: String,
    },
    #[error("kit `{kit}`: missing file {path} ({what})")]
    MissingFile {
        kit: String,
        path: String,
        what: String,
    },
    #[error("kit `{kit}`: LEF {path}: cell {cell}: {what}")]
    Lef {
        kit: String,
        path: String,
        cell: String,
        what: String,
    },
    #[error("kit `{kit}`: unknown process corner `{corner}` (no {looked})")]
    NoCorner {
        kit: String,
        corner: String,
        looked: String,
    },
}

/// One process kit (e.g. `sky130A`) and one of its standard-cell libraries
/// (e.g. `sky130_fd_sc_hd`).
#[derive(Debug, Clone, PartialEq)]
pub struct Kit {
    /// `$PDK_ROOT` as given.
    pub pdk_root: PathBuf,
    /// Kit name, the directory under `$PDK_ROOT` (e.g. `sky130A`).
    pub name: String,
    /// `$PDK_ROOT/<name>`.
    pub root: PathBuf,
    /// Standard-cell library name (e.g. `sky130_fd_sc_hd`).
    pub lib: String,
}

impl Kit {
    /// Finds kit `name` with library `lib` under `pdk_root`. An unknown kit or
    /// library is an error that names what was looked for; there is no default.
    pub fn find(pdk_root: &Path, name: &str, lib: &str) -> Result<Kit, KitError> {
        let root = pdk_root.join(name);
        if name.is_empty() || name.contains('/') || !root.join("libs.ref").is_dir() {
            return Err(KitError::NoKit {
                kit: name.to_string(),
                pdk_root: pdk_root.display().to_string(),
                looked: root.join("libs.ref").display().to_string(),
            });
        }
        let libdir = root.join("libs.ref").join(lib);
        if lib.is_empty() || lib.contains('/') || !libdir.is_dir() {
            return Err(KitError::NoLibrary {
                kit: name.to_string(),
                lib: lib.to_string(),
                looked: libdir.display().to_string(),
            });
        }
        let kit = Kit {
            pdk_root: pdk_root.to_path_buf(),
            name: name.to_string(),
            root,
            lib: lib.to_string(),
        };
        for (p, what) in [
            (kit.magicrc(), "Magic start-up file"),
            (kit.netgen_setup(), "Netgen set-up"),
            (kit.spice_netlist(), "library SPICE netlist"),
        ] {
            kit.require(&p, what)?;
        }
        Ok(kit)
    }

    /// Finds the kit through the `PDK_ROOT` environment variable.
    pub fn from_env(name: &str, lib: &str) -> Result<Kit, KitError> {
        let root = std::env::var_os("PDK_ROOT").ok_or(KitError::NoPdkRoot)?;
        Kit::find(Path::new(&root), name, lib)
    }

    fn require(&self, p: &Path, what: &str) -> Result<(), KitError> {
        if p.is_file() {
            Ok(())
        } else {
            Err(KitError::MissingFile {
                kit: self.name.clone(),
                path: p.display().to_string(),
                what: what.to_string(),
            })
        }
    }

    /// `libs.tech/magic/<kit>.magicrc`.
    pub fn magicrc(&self) -> PathBuf {
        self.root
            .join("libs.tech/magic")
            .join(format!("{}.magicrc", self.name))
    }

    /// `libs.tech/netgen/<kit>_setup.tcl`.
    pub fn netgen_setup(&self) -> PathBuf {
        self.root
            .join("libs.tech/netgen")
            .join(format!("{}_setup.tcl", self.name))
    }

    /// Directory of the library's Magic layouts (`.mag`).
    pub fn mag_dir(&self) -> PathBuf {
        self.root.join("libs.ref").join(&self.lib).join("mag")
    }

    /// The library's reference SPICE netlist (the LVS reference).
    pub fn spice_netlist(&self) -> PathBuf {
        self.root
            .join("libs.ref")
            .join(&self.lib)
            .join("spice")
            .join(format!("{}.spice", self.lib))
    }

    /// The kit's Liberty file for a corner such as `tt_025C_1v80`.
    pub fn liberty(&self, corner: &str) -> Result<PathBuf, KitError> {
        let p = self
            .root
            .join("libs.ref")
            .join(&self.lib)
            .join("lib")
            .join(format!("{}__{}.lib", self.lib, corner));
        if p.is_file() {
            Ok(p)
        } else {
            Err(KitError::NoCorner {
                kit: self.name.clone(),
                corner: corner.to_string(),
                looked: p.display().to_string(),
            })
        }
    }

    /// The library's LEF: `libs.ref/<lib>/lef/<lib>.lef`.
    pub fn lef(&self) -> PathBuf {
        self.root
            .join("libs.ref")
            .join(&self.lib)
            .join("lef")
            .join(format!("{}.lef", self.lib))
    }

    /// Width and height (um) of cell `full_cell`'s placement box, from the
    /// `SIZE w BY h ;` of its `MACRO` in the library's LEF ([`Kit::lef`]).
    pub fn lef_size_um(&self, full_cell: &str) -> Result<(f64, f64), KitError> {
        let p = self.lef();
        self.require(&p, "library LEF")?;
        let err = |what: String| KitError::Lef {
            kit: self.name.clone(),
            path: p.display().to_string(),
            cell: full_cell.to_string(),
            what,
        };
        let text = std::fs::read_to_string(&p).map_err(|e| err(format!("cannot read: {e}")))?;
        lef_size(&text, full_cell).map_err(err)
    }

    /// Full cell name from a short one: `inv_1` -> `sky130_fd_sc_hd__inv_1`.
    pub fn cell_name(&self, short: &str) -> String {
        if short.starts_with(&format!("{}__", self.lib)) {
            short.to_string()
        } else {
            format!("{}__{}", self.lib, short)
        }
    }

    /// The FET model files of `libs.tech/combined/continuous` for a process
    /// corner (`tt`, `ff`, `ss`, `sf`, `fs`), sorted by name. Loading only these
    /// takes about 0.1 s where the full combined library takes about 6 s, with
    /// the same transistor models (the rest is resistors, diodes, BJTs, caps).
    pub fn fet_model_files(&self, process: &str) -> Result<Vec<PathBuf>, KitError> {
        let dir = self.root.join("libs.tech/combined/continuous");
        let fet = dir.join(format!("parameters_fet_{process}.spice"));
        if !fet.is_file() {
            return Err(KitError::NoCorner {
                kit: self.name.clone(),
                corner: process.to_string(),
                looked: fet.display().to_string(),
            });
        }
        let mut files = vec![
            fet,
            dir.join("parameters_res_nom.spice"),
            dir.join("parameters_cap_nom.spice"),
            dir.join("models_global.spice"),
            dir.join("models_fet.spice"),
        ];
        for f in &files {
            self.require(f, "FET model file")?;
        }
        files.sort();
        Ok(files)
    }
}

/// The `SIZE w BY h ;` (um) of `MACRO <cell>` ... `END <cell>` in LEF text.
/// The error says what is missing or malformed.
pub fn lef_size(text: &str, cell: &str) -> Result<(f64, f64), String> {
    let words = |l: &str| l.split_whitespace().map(str::to_string).collect::<Vec<_>>();
    let mut lines = text.lines();
    lines
        .by_ref()
        .find(|l| words(l) == ["MACRO", cell])
        .ok_or_else(|| format!("no `MACRO {cell}`"))?;
    let mut sizes = Vec::new();
    for l in lines {
        let w = words(l);
        if w.first().map(String::as_str) == Some("END")
            && w.get(1).map(String::as_str) == Some(cell)
        {
            return match sizes.as_slice() {
                [one] => Ok(*one),
                _ => Err(format!(
                    "expected one `SIZE w BY h ;` in the macro, found {}",
                    sizes.len()
                )),
            };
        }
        if w.first().map(String::as_str) != Some("SIZE") {
            continue;
        }
        let parsed = match w.as_slice() {
            [_, x, by, y, semi] if by == "BY" && semi == ";" => {
                x.parse::<f64>().ok().zip(y.parse::<f64>().ok())
            }
            _ => None,
        }
        .filter(|(x, y)| x.is_finite() && y.is_finite() && *x > 0.0 && *y > 0.0);
        sizes.push(parsed.ok_or_else(|| format!("malformed `{}`", l.trim()))?);
    }
    Err(format!("`MACRO {cell}` has no `END {cell}`"))
}

#[cfg(test)]
mod tests {
    use super::*;

    const LEF: &str = "MACRO c_12\n  SIZE 9 BY 9 ;\nEND c_12\nMACRO c_1\n  CLASS CORE ;\n  ORIGIN 0.000 0.000 ;\n  SIZE 1.380 BY 2.720 ;\n  PIN A\n  END A\nEND c_1\n";

    #[test]
    fn lef_size_of_the_named_macro_only() {
        assert_eq!(lef_size(LEF, "c_1").unwrap(), (1.38, 2.72));
        assert_eq!(lef_size(LEF, "c_12").unwrap(), (9.0, 9.0));
        assert!(lef_size(LEF, "c").unwrap_err().contains("no `MACRO c`"));
        let two = LEF.replace("  PIN A", "  SIZE 1 BY 1 ;\n  PIN A");
        assert!(lef_size(&two, "c_1").unwrap_err().contains("found 2"));
        let bad = LEF.replace("1.380 BY", "1.380 by");
        assert!(lef_size(&bad, "c_1").unwrap_err().contains("malformed"));
        let open = LEF.replace("END c_1\n", "");
        assert!(lef_size(&open, "c_1").unwrap_err().contains("no `END c_1`"));
    }

    #[test]
    fn sky130a_hd_lef_sizes() {
        let k = Kit::from_env("sky130A", "sky130_fd_sc_hd").unwrap();
        assert_eq!(
            k.lef_size_um("sky130_fd_sc_hd__inv_1").unwrap(),
            (1.38, 2.72)
        );
        let e = k.lef_size_um("sky130_fd_sc_hd__nocell_1").unwrap_err();
        assert!(e.to_string().contains("nocell_1"), "{e}");
    }

    #[test]
    fn nokit_is_a_clear_error() {
        let root = std::env::var_os("PDK_ROOT").expect("PDK_ROOT must be set for the tests");
        let e = Kit::find(Path::new(&root), "nokit", "sky130_fd_sc_hd").unwrap_err();
        let msg = e.to_string();
        assert!(matches!(e, KitError::NoKit { .. }), "{msg}");
        assert!(msg.contains("nokit") && msg.contains("not found"), "{msg}");
    }

    #[test]
    fn unknown_library_is_a_clear_error() {
        let e = Kit::from_env("sky130A", "nolib").unwrap_err();
        assert!(e.to_string().contains("nolib"), "{e}");
    }

    #[test]
    fn sky130a_hd_is_found_with_sorted_fet_models() {
        let k = Kit::from_env("sky130A", "sky130_fd_sc_hd").unwrap();
        let files = k.fet_model_files("tt").unwrap();
        assert_eq!(files.len(), 5);
        let mut sorted = files.clone();
        sorted.sort();
        assert_eq!(files, sorted);
        assert!(k.liberty("tt_025C_1v80").unwrap().is_file());
        assert!(k.liberty("xx_999C_9v99").is_err());
        assert_eq!(k.cell_name("inv_1"), "sky130_fd_sc_hd__inv_1");
    }
}
