//! Owned simulation results.

use std::collections::BTreeMap;

use super::SimError;

/// Canonical key of a vector name: lower case (ngspice lower-cases node
/// names) and a single-node voltage `v(y)` written as the node name `y`.
/// Anything else (`i(vdd)`, `vdd#branch`, `v(a,b)`) is only lower-cased.
/// [`Waves`] stores and looks up signals under this key.
pub fn vector_key(name: &str) -> String {
    let n = name.trim().to_ascii_lowercase();
    if let Some(inner) = n
        .strip_prefix("v(")
        .and_then(|r| r.strip_suffix(')'))
        .filter(|i| !i.contains(',') && !i.contains('('))
    {
        return inner.trim().to_string();
    }
    n
}

/// Result of a transient analysis, copied out of ngspice.
#[derive(Debug, Clone, PartialEq, Default)]
pub struct Waves {
    /// Simulation time points, seconds, increasing, from 0 to `tstop`.
    pub time: Vec<f64>,
    /// Requested vectors by [`vector_key`]: node voltages in volts, branch
    /// currents (`vdd#branch`, `i(vdd)`) in amperes (positive into the
    /// source's + terminal, ngspice's convention); each as long as `time`.
    pub signals: BTreeMap<String, Vec<f64>>,
}

impl Waves {
    /// The samples of vector `name` (any case, `v(y)` or `y`): volts or
    /// amperes, one per `time` point.
    pub fn get(&self, name: &str) -> Result<&[f64], SimError> {
        self.signals
            .get(&vector_key(name))
            .map(|v| v.as_slice())
            .ok_or_else(|| SimError::MissingVector {
                name: name.to_string(),
                available: self.signals.keys().cloned().collect(),
            })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn keys_are_canonical() {
        assert_eq!(vector_key("V(Y)"), "y");
        assert_eq!(vector_key(" y "), "y");
        assert_eq!(vector_key("v(xdut.n1)"), "xdut.n1");
        assert_eq!(vector_key("I(Vdd)"), "i(vdd)");
        assert_eq!(vector_key("Vdd#branch"), "vdd#branch");
        assert_eq!(vector_key("v(a,b)"), "v(a,b)");
    }

    #[test]
    fn get_finds_any_spelling_and_names_what_exists() {
        let w = Waves {
            time: vec![0.0, 1.0],
            signals: BTreeMap::from([("y".to_string(), vec![1.8, 0.0])]),
        };
        assert_eq!(w.get("V(Y)").unwrap(), &[1.8, 0.0]);
        let e = w.get("z").unwrap_err();
        assert!(matches!(e, SimError::MissingVector { .. }));
        assert!(
            e.to_string().contains("`z`") && e.to_string().contains("y"),
            "{e}"
        );
    }
}
