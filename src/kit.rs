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

/// Which of the kit's two FET model card sets decks load.
///
/// - `Binned`: the cards `libs.tech/ngspice/sky130.lib.spice` loads for a
///   process corner (its `corners/<process>.spice`: per-model
///   `<model>__<process>.pm3.spice` with size bins, their mismatch
///   parameters, and the `all.spice` it includes). They carry no
///   source/drain resistance: the layout's extraction supplies it.
/// - `Continuous`: `libs.tech/combined/continuous`, whose subckts add a
///   fitted source/drain resistance and a fixed PMOS `delvto` term.
#[derive(Debug, Clone, Copy, PartialEq, Eq, Default)]
pub enum ModelSet {
    #[default]
    Binned,
    Continuous,
}

impl ModelSet {
    /// The option's value (`binned`, `continuous`).
    pub fn name(self) -> &'static str {
        match self {
            ModelSet::Binned => "binned",
            ModelSet::Continuous => "continuous",
        }
    }

    /// Parses an option value; the error names the value and the choices.
    pub fn parse(s: &str) -> Result<ModelSet, String> {
        match s {
            "binned" => Ok(ModelSet::Binned),
            "continuous" => Ok(ModelSet::Continuous),
            _ => Err(format!(
                "unknown model card set `{s}` (choose binned or continuous)"
            )),
        }
    }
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
    /// The FET model card set every deck of this kit loads
    /// ([`Kit::fet_model_files`]); [`ModelSet::Binned`] unless changed
    /// with [`Kit::with_models`].
    pub models: ModelSet,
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
            models: ModelSet::default(),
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

    /// The same kit with decks loading model card set `models`.
    pub fn with_models(mut self, models: ModelSet) -> Kit {
        self.models = models;
        self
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

    /// The FET model files decks include for a process corner (`tt`, `ff`,
    /// `ss`, `sf`, `fs`), in the order to include them, for the kit's
    /// [`ModelSet`]:
    ///
    /// - binned: from the kit's `libs.tech/ngspice/corners/<process>.spice`
    ///   (what `.lib sky130.lib.spice <process>` loads), the includes whose
    ///   file name starts with `<model>__` for a FET model the library's
    ///   reference netlist uses, and its `all.spice` (which sets `.option
    ///   scale=1.0u` and the LOD parameters), in the corner file's order.
    ///   Loading these takes about 0.25 s where the whole corner takes 24 s,
    ///   with the same transistors;
    /// - continuous: `libs.tech/combined/continuous`'s
    ///   `parameters_fet_<process>`, `parameters_res_nom`,
    ///   `parameters_cap_nom`, `models_global`, `models_fet`, sorted by name
    ///   (about 0.1 s; the full combined library takes about 6 s and adds
    ///   only resistors, diodes, BJTs and caps).
    pub fn fet_model_files(&self, process: &str) -> Result<Vec<PathBuf>, KitError> {
        match self.models {
            ModelSet::Continuous => self.continuous_model_files(process),
            ModelSet::Binned => self.binned_model_files(process),
        }
    }

    fn continuous_model_files(&self, process: &str) -> Result<Vec<PathBuf>, KitError> {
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

    /// The kit's corner file of the binned cards:
    /// `libs.tech/ngspice/corners/<process>.spice`.
    pub fn binned_corner_file(&self, process: &str) -> PathBuf {
        self.root
            .join("libs.tech/ngspice/corners")
            .join(format!("{process}.spice"))
    }

    fn binned_model_files(&self, process: &str) -> Result<Vec<PathBuf>, KitError> {
        let corner = self.binned_corner_file(process);
        if process.is_empty() || process.contains('/') || !corner.is_file() {
            return Err(KitError::NoCorner {
                kit: self.name.clone(),
                corner: process.to_string(),
                looked: corner.display().to_string(),
            });
        }
        let text = std::fs::read_to_string(&corner).map_err(|e| KitError::MissingFile {
            kit: self.name.clone(),
            path: corner.display().to_string(),
            what: format!("binned corner file: {e}"),
        })?;
        let netlist = self.spice_netlist();
        let lib_text = std::fs::read_to_string(&netlist).map_err(|e| KitError::MissingFile {
            kit: self.name.clone(),
            path: netlist.display().to_string(),
            what: format!("library SPICE netlist: {e}"),
        })?;
        let models = library_fet_models(&lib_text);
        let dir = corner.parent().unwrap_or(Path::new("."));
        let files = binned_includes(&text, &models);
        if files.iter().all(|f| !f.ends_with("all.spice")) || files.len() < 2 {
            return Err(KitError::MissingFile {
                kit: self.name.clone(),
                path: corner.display().to_string(),
                what: format!(
                    "binned corner file: no all.spice or no card file for the library's FET models {models:?}"
                ),
            });
        }
        let mut out = Vec::with_capacity(files.len());
        for f in files {
            let p = normalise(&dir.join(f));
            self.require(&p, "binned FET model file")?;
            out.push(p);
        }
        Ok(out)
    }
}

/// `a/b/../c` -> `a/c` (no file-system access; the kit's includes are
/// relative to their own folder).
fn normalise(p: &Path) -> PathBuf {
    let mut out = PathBuf::new();
    for c in p.components() {
        match c {
            std::path::Component::ParentDir => {
                out.pop();
            }
            std::path::Component::CurDir => {}
            c => out.push(c.as_os_str()),
        }
    }
    out
}

/// The FET models (names containing `fet`) the `X` lines of a library's
/// reference netlist use, sorted.
pub fn library_fet_models(text: &str) -> Vec<String> {
    let mut set = std::collections::BTreeSet::new();
    for l in text.lines() {
        let w: Vec<&str> = l.split_whitespace().collect();
        if !w.first().is_some_and(|x| x.starts_with(['X', 'x'])) {
            continue;
        }
        if let Some(m) = w
            .iter()
            .take_while(|x| !x.contains('='))
            .skip(1)
            .last()
            .filter(|m| m.contains("fet"))
        {
            set.insert(m.to_string());
        }
    }
    set.into_iter().collect()
}

/// The include paths (as written) of a binned corner file that decks load:
/// each `.include "<path>"` whose file name starts with `<model>__` for one
/// of `models`, and `all.spice`, in file order.
pub fn binned_includes(corner_text: &str, models: &[String]) -> Vec<String> {
    let mut out = Vec::new();
    for l in corner_text.lines() {
        let mut w = l.split_whitespace();
        if !w.next().is_some_and(|x| x.eq_ignore_ascii_case(".include")) {
            continue;
        }
        let Some(path) = w.next().map(|p| p.trim_matches(['"', '\''])) else {
            continue;
        };
        let name = path.rsplit('/').next().unwrap_or(path);
        let wanted =
            name == "all.spice" || models.iter().any(|m| name.starts_with(&format!("{m}__")));
        if wanted {
            out.push(path.to_string());
        }
    }
    out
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
        let k = Kit::from_env("sky130A", "sky130_fd_sc_hd")
            .unwrap()
            .with_models(ModelSet::Continuous);
        let files = k.fet_model_files("tt").unwrap();
        assert_eq!(files.len(), 5);
        let mut sorted = files.clone();
        sorted.sort();
        assert_eq!(files, sorted);
        assert!(k.liberty("tt_025C_1v80").unwrap().is_file());
        assert!(k.liberty("xx_999C_9v99").is_err());
        assert_eq!(k.cell_name("inv_1"), "sky130_fd_sc_hd__inv_1");
    }

    #[test]
    fn binned_cards_follow_the_kit_corner_file() {
        let k = Kit::from_env("sky130A", "sky130_fd_sc_hd").unwrap();
        assert_eq!(k.models, ModelSet::Binned);
        for process in ["tt", "ss", "ff"] {
            let files = k.fet_model_files(process).unwrap();
            let names: Vec<String> = files
                .iter()
                .map(|p| p.file_name().unwrap().to_string_lossy().into_owned())
                .collect();
            assert_eq!(
                names,
                [
                    format!("sky130_fd_pr__nfet_01v8__{process}.pm3.spice"),
                    "sky130_fd_pr__nfet_01v8__mismatch.corner.spice".to_string(),
                    format!("sky130_fd_pr__pfet_01v8_hvt__{process}.pm3.spice"),
                    "sky130_fd_pr__pfet_01v8_hvt__mismatch.corner.spice".to_string(),
                    "all.spice".to_string(),
                ],
                "{process}"
            );
            assert!(
                files
                    .iter()
                    .all(|p| p.is_file() && !p.to_string_lossy().contains(".."))
            );
        }
        assert!(matches!(
            k.fet_model_files("xx").unwrap_err(),
            KitError::NoCorner { .. }
        ));
    }

    #[test]
    fn binned_includes_pick_the_models_and_all_spice_only() {
        let corner = ".include \"../a/sky130_fd_pr__nfet_01v8__tt.pm3.spice\"\n\
                      .include \"../a/sky130_fd_pr__nfet_01v8_lvt__tt.corner.spice\"\n\
                      * .include \"../a/sky130_fd_pr__pfet_01v8_hvt__tt.pm3.spice\"\n\
                      .include \"../a/sky130_fd_pr__pfet_01v8_hvt__mismatch.corner.spice\"\n\
                      .include \"../all.spice\"\n.include \"tt/rf.spice\"\n";
        let models = vec![
            "sky130_fd_pr__nfet_01v8".to_string(),
            "sky130_fd_pr__pfet_01v8_hvt".to_string(),
        ];
        assert_eq!(
            binned_includes(corner, &models),
            [
                "../a/sky130_fd_pr__nfet_01v8__tt.pm3.spice",
                "../a/sky130_fd_pr__pfet_01v8_hvt__mismatch.corner.spice",
                "../all.spice"
            ]
        );
        let lib = "X0 a b c d sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15\n\
                   X1 a b c d sky130_fd_pr__nfet_01v8 w=1 l=0.15\n\
                   X2 a b sky130_fd_pr__res_generic_po w=1 l=1\n\
                   X3 a b c d sky130_fd_pr__nfet_01v8 w=2 l=0.15\n";
        assert_eq!(library_fet_models(lib), models);
        assert_eq!(ModelSet::parse("binned").unwrap(), ModelSet::Binned);
        assert_eq!(ModelSet::parse("continuous").unwrap(), ModelSet::Continuous);
        assert!(ModelSet::parse("bsim").unwrap_err().contains("bsim"));
    }
}
