//! Ageing: threshold-voltage shift dVth = A * t^n.
//!
//! The kit carries no ageing data, so `A` (V / s^n) is a user input. `n`
//! defaults to the BTI time exponent 1/6 of the reaction-diffusion / universal
//! power law, `ΔVth = a·t^(1/6) + b` (shared/refs/001_77fb2b0447716f1c.txt,
//! line 130, fitted to measured NBTI in line 148 and Table III, lines 172-175).
//! The other reference measured n = 0.12 for BTI (and 0.63 for HCI) on its
//! stressed ring oscillators (shared/refs/000_7eaa6ba9754beaf2.txt, line 197);
//! it is offered as [`N_BTI_ODOMETER`].
//!
//! NBTI degrades the PMOS only (shared/refs/001_77fb2b0447716f1c.txt line 43:
//! NBTI occurs in PMOS at Vgs < 0): the shift is applied to every PMOS
//! instance's `delvto`, making |Vth| larger, i.e. `delvto` more negative.

/// Default BTI time exponent, 1/6 (shared/refs/001_77fb2b0447716f1c.txt:130).
pub const N_BTI_DEFAULT: f64 = 1.0 / 6.0;
/// BTI time exponent measured by the silicon odometer, 0.12
/// (shared/refs/000_7eaa6ba9754beaf2.txt:197).
pub const N_BTI_ODOMETER: f64 = 0.12;

/// Errors from ageing inputs.
#[derive(Debug, thiserror::Error, PartialEq)]
pub enum AgeingError {
    #[error("ageing prefactor A = {0} V/s^n is not a finite positive number")]
    BadA(f64),
    #[error("time exponent n = {0} is not in (0, 1]")]
    BadN(f64),
    #[error("stress time {0} s is not a finite positive number")]
    BadTime(f64),
    #[error("unknown exponent name `{0}` (use bti-1/6, bti-0.12 or a number)")]
    BadExponent(String),
}

/// Power law dVth = a * t^n.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct PowerLaw {
    /// Prefactor A (V / s^n).
    pub a: f64,
    /// Time exponent n (dimensionless).
    pub n: f64,
}

impl PowerLaw {
    /// Checks the inputs.
    pub fn new(a: f64, n: f64) -> Result<PowerLaw, AgeingError> {
        if !(a.is_finite() && a > 0.0) {
            return Err(AgeingError::BadA(a));
        }
        if !(n.is_finite() && n > 0.0 && n <= 1.0) {
            return Err(AgeingError::BadN(n));
        }
        Ok(PowerLaw { a, n })
    }

    /// Threshold shift (V, magnitude) after `t_s` seconds of stress.
    pub fn dvth(&self, t_s: f64) -> Result<f64, AgeingError> {
        if !(t_s.is_finite() && t_s > 0.0) {
            return Err(AgeingError::BadTime(t_s));
        }
        Ok(self.a * t_s.powf(self.n))
    }
}

/// Reads an exponent: `bti-1/6`, `bti-0.12`, or a number.
pub fn parse_exponent(s: &str) -> Result<f64, AgeingError> {
    match s {
        "bti-1/6" | "1/6" => Ok(N_BTI_DEFAULT),
        "bti-0.12" => Ok(N_BTI_ODOMETER),
        _ => s
            .parse::<f64>()
            .map_err(|_| AgeingError::BadExponent(s.to_string())),
    }
}

/// Which devices a threshold shift goes on.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Target {
    /// NBTI: every PMOS (the physical case).
    Pmos,
    /// Every NMOS: only used to plant a fault that the checks must catch.
    NmosFault,
}

/// One threshold condition of a characterisation run.
#[derive(Debug, Clone, PartialEq)]
pub struct Offset {
    /// Label used in file names and reports, e.g. `fresh`, `t1e8s`.
    pub label: String,
    /// Stress time (s); `None` for fresh silicon or a bare offset.
    pub stress_s: Option<f64>,
    /// Threshold shift magnitude (V).
    pub dvth: f64,
    /// Devices it applies to.
    pub target: Target,
}

impl Offset {
    /// Fresh silicon.
    pub fn fresh() -> Offset {
        Offset {
            label: "fresh".into(),
            stress_s: None,
            dvth: 0.0,
            target: Target::Pmos,
        }
    }

    /// The BTI shift after `t_s` seconds.
    pub fn bti(law: &PowerLaw, t_s: f64) -> Result<Offset, AgeingError> {
        Ok(Offset {
            label: stress_label(t_s),
            stress_s: Some(t_s),
            dvth: law.dvth(t_s)?,
            target: Target::Pmos,
        })
    }

    /// New `delvto` (V) of a device whose base value is `base` (V): PMOS gets
    /// more negative (larger |Vth|), NMOS (fault only) more positive.
    pub fn delvto(&self, base: f64, pmos: bool) -> f64 {
        match (self.target, pmos) {
            (Target::Pmos, true) => base - self.dvth,
            (Target::NmosFault, false) => base + self.dvth,
            _ => base,
        }
    }
}

/// File-name label of a stress time: `t1e8s`, `t3.15e7s`.
pub fn stress_label(t_s: f64) -> String {
    format!("t{t_s:e}s")
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn power_law_values() {
        let p = PowerLaw::new(0.002, N_BTI_DEFAULT).unwrap();
        let d = p.dvth(1e6).unwrap();
        assert!((d - 0.002 * 10.0).abs() < 1e-12, "{d}");
        assert!(p.dvth(0.0).is_err());
        assert!(PowerLaw::new(-1.0, 0.2).is_err());
        assert!(PowerLaw::new(1.0, 0.0).is_err());
    }

    #[test]
    fn pmos_gets_more_negative_delvto() {
        let p = PowerLaw::new(0.002, N_BTI_DEFAULT).unwrap();
        let o = Offset::bti(&p, 1e6).unwrap();
        assert_eq!(o.label, "t1e6s");
        assert!((o.delvto(-0.014, true) - (-0.034)).abs() < 1e-12);
        assert_eq!(o.delvto(0.01, false), 0.01);
        let f = Offset {
            target: Target::NmosFault,
            ..o
        };
        assert_eq!(f.delvto(-0.014, true), -0.014);
        assert!((f.delvto(0.01, false) - 0.03).abs() < 1e-12);
    }

    #[test]
    fn exponents() {
        assert_eq!(parse_exponent("bti-1/6").unwrap(), 1.0 / 6.0);
        assert_eq!(parse_exponent("bti-0.12").unwrap(), 0.12);
        assert_eq!(parse_exponent("0.2").unwrap(), 0.2);
        assert!(parse_exponent("x").is_err());
    }
}
