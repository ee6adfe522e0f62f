//! Ageing: threshold-voltage shifts from BTI and hot-carrier injection (HCI).
//!
//! **BTI.** dVth = A * t^n on every PMOS. The kit carries no ageing data, so
//! `A` (V / s^n) is a user input. `n` defaults to the BTI time exponent 1/6 of
//! the reaction-diffusion / universal power law, `ΔVth = a·t^(1/6) + b`
//! (Kikuta et al., Section IV, Eq. (1), fitted to measured NBTI in Fig. 6
//! and Table III). The other reference measured n = 0.12 for BTI (and 0.63
//! for HCI) on its stressed ring oscillators (Keane et al., Section IV-A);
//! it is offered as [`N_BTI_ODOMETER`].
//!
//! NBTI degrades the PMOS only (Kikuta et al., Section II and Fig. 1: NBTI
//! occurs in PMOS at Vgs < 0): the shift is applied to every PMOS
//! instance's `delvto`, making |Vth| larger, i.e. `delvto` more negative.
//!
//! **HCI** ([`HciLaw`], [`device_shifts`]). On top of BTI, every transistor
//! that conducts during its stage's output transition (the NMOS of a falling
//! stage output, the PMOS of a rising one) gets
//! `dVth_HCI = A_hci * (t * s_stage / s_ref)^n_hci`, where `s_stage` is that
//! stage's own output slew for that edge (s) and `s_ref` the slew (s) at
//! which the user's `A_hci` (V / s^n) holds. Why the slew: "longer input and
//! output transition times result in an increasing number of hot carriers"
//! (Keane et al., Section III-B), and increased load capacitance, "which
//! causes longer transition times, accelerated HCI and had little impact on
//! BTI" (Keane et al., Section IV-B, Fig. 15(b)). `n_hci` defaults to the
//! measured 0.63 (Keane et al., Section IV-A: "The power law exponent for
//! BTI in this case was 0.12, while that of HCI was 0.63").
//! `A_hci` is a user input with no default, one value for both types or one
//! per type ([`parse_hci_prefactor`]).

/// Example BTI prefactor A (V/s^n) of `--example-a`, labelled EXAMPLE
/// wherever it is used (the kit has no ageing data).
pub const EXAMPLE_A: f64 = 0.002;

/// Example HCI prefactor (V/s^n) of `--example-a-hci` for both device types,
/// labelled EXAMPLE wherever it is used. With n_hci = 0.63 and s_ref = 0.1 ns
/// it gives 1e-7 * (3.15e8 s)^0.63 = 0.023 V after ten years at the
/// reference slew (0.002, the BTI example, would give hundreds of volts).
pub const EXAMPLE_A_HCI: f64 = 1e-7;

/// The EXAMPLE BTI law: [`EXAMPLE_A`] with the default exponent.
pub fn example_bti() -> PowerLaw {
    PowerLaw {
        a: EXAMPLE_A,
        n: N_BTI_DEFAULT,
    }
}

/// The EXAMPLE HCI law: [`EXAMPLE_A_HCI`] for both types, the default
/// exponent and reference slew.
pub fn example_hci() -> HciLaw {
    HciLaw {
        a_nmos: EXAMPLE_A_HCI,
        a_pmos: EXAMPLE_A_HCI,
        n: N_HCI_DEFAULT,
        s_ref_s: S_REF_DEFAULT_S,
    }
}

/// Default BTI time exponent, 1/6 (Kikuta et al., Section IV, Eq. (1)).
pub const N_BTI_DEFAULT: f64 = 1.0 / 6.0;
/// BTI time exponent measured by the silicon odometer, 0.12
/// (Keane et al., Section IV-A).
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
    #[error("unknown HCI exponent `{0}` (use hci-0.63 or a number in (0, 1])")]
    BadHciExponent(String),
    #[error(
        "HCI prefactor `{0}` is not one number or `nmos:X,pmos:Y` (V/s^n, each finite and positive)"
    )]
    BadHciPrefactor(String),
    #[error("HCI prefactor A_hci = {value} V/s^n for {kind} is not a finite positive number")]
    BadHciA { kind: &'static str, value: f64 },
    #[error("HCI reference slew s_ref = {0} s is not a finite positive number")]
    BadSref(f64),
    #[error("stage `{stage}`: {edge} output slew {value} s is not a finite positive number")]
    BadStageSlew {
        stage: String,
        edge: &'static str,
        value: f64,
    },
    #[error(
        "HCI stress condition slew {slew_s} s, load {load_f} F: the slew must be finite and positive, the load finite and not negative"
    )]
    BadStress { slew_s: f64, load_f: f64 },
    #[error("stage `{stage}`: {what}")]
    BadStage { stage: String, what: String },
    #[error("device `{device}` is in both stage `{first}` and stage `{second}`")]
    DeviceTwice {
        device: String,
        first: String,
        second: String,
    },
    #[error("device `{device}` of stage `{stage}`: computed dVth {value} V is not finite")]
    BadShift {
        device: String,
        stage: String,
        value: f64,
    },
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

/// One threshold condition of a characterisation run.
#[derive(Debug, Clone, PartialEq)]
pub struct Offset {
    /// Label used in file names and reports, e.g. `fresh`, `t1e8s`.
    pub label: String,
    /// Stress time (s); `None` for fresh silicon or a bare offset.
    pub stress_s: Option<f64>,
    /// Threshold shift magnitude (V), on every PMOS (NBTI).
    pub dvth: f64,
    /// The drive case (BTI plus HCI per device, from each point's own stage
    /// slews or one fixed stress condition); `None` for a uniform shift.
    /// With it, `dvth` is the BTI part alone.
    pub drive: Option<DriveCase>,
}

/// A drive-case condition: the laws and the stress condition behind per-point
/// per-device shifts ([`device_shifts`]).
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct DriveCase {
    /// BTI law (on every PMOS).
    pub bti: PowerLaw,
    /// HCI law (on the devices that conduct during their stage's output
    /// transition).
    pub hci: HciLaw,
    /// `None`: the use condition (each grid point stressed at its own slew
    /// and load). `Some((slew s, load F))`: one fixed stress condition for
    /// every point.
    pub stress: Option<(f64, f64)>,
}

impl Offset {
    /// Fresh silicon.
    pub fn fresh() -> Offset {
        Offset {
            label: "fresh".into(),
            stress_s: None,
            dvth: 0.0,
            drive: None,
        }
    }

    /// The BTI shift after `t_s` seconds.
    pub fn bti(law: &PowerLaw, t_s: f64) -> Result<Offset, AgeingError> {
        Ok(Offset {
            label: stress_label(t_s),
            stress_s: Some(t_s),
            dvth: law.dvth(t_s)?,
            drive: None,
        })
    }

    /// The drive case after `t_s` seconds: label `t<t>s-drive` (use
    /// condition) or `t<t>s-drive-fixed` (one fixed stress condition);
    /// `dvth` is the BTI part `bti.dvth(t_s)`.
    pub fn drive(case: DriveCase, t_s: f64) -> Result<Offset, AgeingError> {
        if let Some((s, c)) = case.stress {
            if !(s.is_finite() && s > 0.0 && c.is_finite() && c >= 0.0) {
                return Err(AgeingError::BadStress {
                    slew_s: s,
                    load_f: c,
                });
            }
        }
        Ok(Offset {
            label: format!(
                "{}-drive{}",
                stress_label(t_s),
                if case.stress.is_some() { "-fixed" } else { "" }
            ),
            stress_s: Some(t_s),
            dvth: case.bti.dvth(t_s)?,
            drive: Some(case),
        })
    }

    /// New `delvto` (V) of a device whose base value is `base` (V): PMOS gets
    /// more negative (larger |Vth|); NMOS keeps `base`.
    pub fn delvto(&self, base: f64, pmos: bool) -> f64 {
        if pmos { base - self.dvth } else { base }
    }
}

/// File-name label of a stress time: `t1e8s`, `t3.15e7s`.
pub fn stress_label(t_s: f64) -> String {
    format!("t{t_s:e}s")
}

/// Default HCI time exponent, 0.63: "The power law exponent for BTI in this
/// case was 0.12, while that of HCI was 0.63" (Keane et al., Section IV-A).
pub const N_HCI_DEFAULT: f64 = 0.63;

/// Default reference slew `s_ref` (s) of the HCI law: 0.1 ns. `A_hci` is the
/// HCI prefactor of a stage whose output slew is `s_ref`. A fixed value, not
/// a grid point, because the kit's slew grids differ from cell to cell
/// (sky130_fd_sc_hd tt_025C_1v80: most tables use 0.01 ... 1.5 ns, geometric
/// middle 0.1225 ns; others 0.01 ... 5 ns or 0.01, 0.5, 1.5 ns), and one
/// `A_hci` must mean the same stress on every cell. 0.1 ns is a round value
/// inside every one of those grids, one decade above their smallest slew and
/// close to the middle of the most common one. Written into every header.
pub const S_REF_DEFAULT_S: f64 = 1e-10;

/// HCI power law `dVth_HCI = a * (t * s_stage / s_ref)^n`, with one
/// prefactor per device type.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct HciLaw {
    /// Prefactor for NMOS (V / s^n), at output slew `s_ref_s`.
    pub a_nmos: f64,
    /// Prefactor for PMOS (V / s^n), at output slew `s_ref_s`.
    pub a_pmos: f64,
    /// Time exponent n (dimensionless), default [`N_HCI_DEFAULT`].
    pub n: f64,
    /// Reference slew (s) at which the prefactors hold, default
    /// [`S_REF_DEFAULT_S`].
    pub s_ref_s: f64,
}

impl HciLaw {
    /// Checks the inputs: prefactors and `s_ref_s` finite and positive, `n`
    /// in (0, 1].
    pub fn new(a: HciPrefactor, n: f64, s_ref_s: f64) -> Result<HciLaw, AgeingError> {
        for (kind, value) in [("NMOS", a.nmos), ("PMOS", a.pmos)] {
            if !(value.is_finite() && value > 0.0) {
                return Err(AgeingError::BadHciA { kind, value });
            }
        }
        if !(n.is_finite() && n > 0.0 && n <= 1.0) {
            return Err(AgeingError::BadN(n));
        }
        if !(s_ref_s.is_finite() && s_ref_s > 0.0) {
            return Err(AgeingError::BadSref(s_ref_s));
        }
        Ok(HciLaw {
            a_nmos: a.nmos,
            a_pmos: a.pmos,
            n,
            s_ref_s,
        })
    }

    /// The prefactor (V / s^n) of a PMOS (`pmos`) or NMOS.
    pub fn a(&self, pmos: bool) -> f64 {
        if pmos { self.a_pmos } else { self.a_nmos }
    }

    /// HCI threshold shift (V, magnitude) of a device of the given type after
    /// `t_s` seconds of switching with its stage's output slew `slew_s` (s)
    /// on the edge the device drives.
    pub fn dvth(&self, pmos: bool, t_s: f64, slew_s: f64) -> Result<f64, AgeingError> {
        if !(t_s.is_finite() && t_s > 0.0) {
            return Err(AgeingError::BadTime(t_s));
        }
        Ok(self.a(pmos) * (t_s * slew_s / self.s_ref_s).powf(self.n))
    }
}

/// The user's HCI prefactor(s) (V / s^n), as read by
/// [`parse_hci_prefactor`].
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct HciPrefactor {
    /// For NMOS.
    pub nmos: f64,
    /// For PMOS.
    pub pmos: f64,
}

/// Reads an HCI exponent: `hci-0.63` or a number in (0, 1].
pub fn parse_hci_exponent(s: &str) -> Result<f64, AgeingError> {
    let n = match s {
        "hci-0.63" => N_HCI_DEFAULT,
        _ => s
            .trim()
            .parse::<f64>()
            .map_err(|_| AgeingError::BadHciExponent(s.to_string()))?,
    };
    if !(n.is_finite() && n > 0.0 && n <= 1.0) {
        return Err(AgeingError::BadHciExponent(s.to_string()));
    }
    Ok(n)
}

/// Reads the HCI prefactor: one number for both types (`0.003`), or one per
/// type, `nmos:X,pmos:Y` (either order, both given once). Each must be finite
/// and positive (V / s^n).
pub fn parse_hci_prefactor(s: &str) -> Result<HciPrefactor, AgeingError> {
    let bad = || AgeingError::BadHciPrefactor(s.to_string());
    let number = |v: &str| {
        v.trim()
            .parse::<f64>()
            .ok()
            .filter(|x| x.is_finite() && *x > 0.0)
            .ok_or_else(bad)
    };
    if !s.contains(':') {
        let a = number(s)?;
        return Ok(HciPrefactor { nmos: a, pmos: a });
    }
    let (mut nmos, mut pmos) = (None, None);
    for part in s.split(',') {
        let (k, v) = part.split_once(':').ok_or_else(bad)?;
        let slot = match k.trim() {
            "nmos" => &mut nmos,
            "pmos" => &mut pmos,
            _ => return Err(bad()),
        };
        if slot.is_some() {
            return Err(bad());
        }
        *slot = Some(number(v)?);
    }
    match (nmos, pmos) {
        (Some(nmos), Some(pmos)) => Ok(HciPrefactor { nmos, pmos }),
        _ => Err(bad()),
    }
}

/// One stage of a cell (the channel-connected group of transistors driving
/// one node) with its output slews measured in the fresh run at the
/// operating point.
#[derive(Debug, Clone, PartialEq)]
pub struct StageSlews {
    /// The node the stage drives (for messages), e.g. `Y` or an internal net.
    pub node: String,
    /// Its transistors: (instance name as in the netlist, is PMOS).
    pub devices: Vec<(String, bool)>,
    /// Whether the stage's output switches at the operating point; a
    /// static stage (kept still by the arc's state) carries no slews and
    /// gets no HCI shift (its PMOS still get BTI).
    pub switching: bool,
    /// Output slew (s) of the stage's rising edge, 20-80 % (the library's
    /// slew thresholds) divided by the slew derate, as Liberty's transitions.
    pub rise_s: f64,
    /// Output slew (s) of the stage's falling edge, as `rise_s`.
    pub fall_s: f64,
}

/// The threshold shift of one device.
#[derive(Debug, Clone, PartialEq)]
pub struct DeviceShift {
    /// Instance name as in the netlist, e.g. `X3`.
    pub instance: String,
    /// Whether it is a PMOS.
    pub pmos: bool,
    /// The node of its stage.
    pub stage: String,
    /// BTI part (V, magnitude): `A_bti * t^n_bti` on PMOS, 0 on NMOS.
    pub bti_v: f64,
    /// HCI part (V, magnitude): `A_hci * (t * s / s_ref)^n_hci` with `s` the
    /// stage's fall slew for an NMOS, its rise slew for a PMOS.
    pub hci_v: f64,
}

impl DeviceShift {
    /// The whole shift (V, magnitude): BTI plus HCI.
    pub fn dvth(&self) -> f64 {
        self.bti_v + self.hci_v
    }

    /// New `delvto` (V) of the device whose base value is `base` (V), with
    /// the sign convention of [`Offset::delvto`]: PMOS more negative (larger
    /// |Vth|), NMOS more positive.
    pub fn delvto(&self, base: f64) -> f64 {
        if self.pmos {
            base - self.dvth()
        } else {
            base + self.dvth()
        }
    }
}

/// Every device's threshold shift after `t_s` seconds of stress: BTI
/// (`bti`, PMOS only) plus HCI (`hci`, every device, weighted by the output
/// slew of its own stage on the edge it drives: NMOS the falling, PMOS the
/// rising). Either law may be absent; with neither every shift is 0. The BTI
/// part does not depend on `hci` in any way. Devices come out in the order of
/// `stages` and of their devices.
///
/// Errors: a stage without devices or with an empty instance name, a device
/// given twice (in one stage or two), a bad `t_s`, and, when `hci` is given,
/// a stage slew that is not finite and positive; each names the stage or
/// device.
pub fn device_shifts(
    bti: Option<&PowerLaw>,
    hci: Option<&HciLaw>,
    t_s: f64,
    stages: &[StageSlews],
) -> Result<Vec<DeviceShift>, AgeingError> {
    if !(t_s.is_finite() && t_s > 0.0) {
        return Err(AgeingError::BadTime(t_s));
    }
    let bti_v = match bti {
        Some(law) => law.dvth(t_s)?,
        None => 0.0,
    };
    let mut seen: std::collections::BTreeMap<&str, &str> = std::collections::BTreeMap::new();
    let mut out = Vec::new();
    for st in stages {
        if st.devices.is_empty() {
            return Err(AgeingError::BadStage {
                stage: st.node.clone(),
                what: "no devices".to_string(),
            });
        }
        if hci.is_some() && st.switching {
            for (edge, value) in [("rising", st.rise_s), ("falling", st.fall_s)] {
                if !(value.is_finite() && value > 0.0) {
                    return Err(AgeingError::BadStageSlew {
                        stage: st.node.clone(),
                        edge,
                        value,
                    });
                }
            }
        }
        for (inst, pmos) in &st.devices {
            if inst.trim().is_empty() {
                return Err(AgeingError::BadStage {
                    stage: st.node.clone(),
                    what: "a device has an empty instance name".to_string(),
                });
            }
            if let Some(first) = seen.insert(inst.as_str(), st.node.as_str()) {
                return Err(AgeingError::DeviceTwice {
                    device: inst.clone(),
                    first: first.to_string(),
                    second: st.node.clone(),
                });
            }
            let hci_v = match hci {
                Some(_) if !st.switching => 0.0,
                Some(law) => {
                    let s = if *pmos { st.rise_s } else { st.fall_s };
                    law.dvth(*pmos, t_s, s)?
                }
                None => 0.0,
            };
            let d = DeviceShift {
                instance: inst.clone(),
                pmos: *pmos,
                stage: st.node.clone(),
                bti_v: if *pmos { bti_v } else { 0.0 },
                hci_v,
            };
            if !d.dvth().is_finite() {
                return Err(AgeingError::BadShift {
                    device: inst.clone(),
                    stage: st.node.clone(),
                    value: d.dvth(),
                });
            }
            out.push(d);
        }
    }
    Ok(out)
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
    }

    /// One two-stage cell: stage `n1` (X0 NMOS, X1 PMOS) rises in 0.2 ns and
    /// falls in 0.4 ns; stage `X` (X2 NMOS, X3 PMOS) in 0.3 ns and 0.1 ns.
    fn two_stages() -> Vec<StageSlews> {
        vec![
            StageSlews {
                switching: true,
                node: "n1".into(),
                devices: vec![("X0".into(), false), ("X1".into(), true)],
                rise_s: 2e-10,
                fall_s: 4e-10,
            },
            StageSlews {
                switching: true,
                node: "X".into(),
                devices: vec![("X2".into(), false), ("X3".into(), true)],
                rise_s: 3e-10,
                fall_s: 1e-10,
            },
        ]
    }

    fn hci_half() -> HciLaw {
        HciLaw::new(
            HciPrefactor {
                nmos: 0.001,
                pmos: 0.0005,
            },
            0.5,
            1e-10,
        )
        .unwrap()
    }

    fn close(a: f64, b: f64) -> bool {
        (a - b).abs() <= 1e-12 * a.abs().max(b.abs()).max(1e-3)
    }

    #[test]
    fn device_shifts_by_hand() {
        let bti = PowerLaw::new(0.002, 0.5).unwrap();
        let hci = hci_half();
        let d = device_shifts(Some(&bti), Some(&hci), 100.0, &two_stages()).unwrap();
        let names: Vec<&str> = d.iter().map(|x| x.instance.as_str()).collect();
        assert_eq!(names, ["X0", "X1", "X2", "X3"]);
        // BTI: 0.002 * 100^0.5 = 0.02 V on each PMOS, nothing on NMOS.
        // HCI: X0 (NMOS, fall 0.4 ns): 0.001 * (100 * 4)^0.5 = 0.02 V;
        //      X1 (PMOS, rise 0.2 ns): 0.0005 * (100 * 2)^0.5 = 0.00707107 V;
        //      X2 (NMOS, fall 0.1 ns): 0.001 * (100 * 1)^0.5 = 0.01 V;
        //      X3 (PMOS, rise 0.3 ns): 0.0005 * (100 * 3)^0.5 = 0.00866025 V.
        let want = [
            (0.0, 0.02),
            (0.02, 0.0005 * 200f64.sqrt()),
            (0.0, 0.01),
            (0.02, 0.0005 * 300f64.sqrt()),
        ];
        for (x, (b, h)) in d.iter().zip(want) {
            assert!(close(x.bti_v, b) && close(x.hci_v, h), "{x:?} vs {b} {h}");
            assert!(close(x.dvth(), b + h), "{x:?}");
        }
        assert!(close(d[1].hci_v, 0.007_071_067_811_865_475));
        assert_eq!(d[0].stage, "n1");
        assert_eq!(d[3].stage, "X");
        // Sign convention of Offset::delvto: PMOS more negative, NMOS more
        // positive.
        assert!(close(d[0].delvto(0.01), 0.01 + 0.02));
        assert!(close(
            d[1].delvto(-0.014),
            -0.014 - 0.02 - 0.0005 * 200f64.sqrt()
        ));
    }

    #[test]
    fn bti_part_is_the_same_with_or_without_hci() {
        let bti = PowerLaw::new(0.002, N_BTI_DEFAULT).unwrap();
        let hci = hci_half();
        let with = device_shifts(Some(&bti), Some(&hci), 3.15e7, &two_stages()).unwrap();
        let without = device_shifts(Some(&bti), None, 3.15e7, &two_stages()).unwrap();
        assert_eq!(with.len(), without.len());
        for (w, o) in with.iter().zip(&without) {
            assert_eq!(w.instance, o.instance);
            // Bit for bit, not only close.
            assert_eq!(w.bti_v.to_bits(), o.bti_v.to_bits(), "{w:?} {o:?}");
            assert_eq!(o.hci_v, 0.0);
            assert!(w.hci_v > 0.0);
        }
        // ... and equal to the uniform Offset of the same law.
        let off = Offset::bti(&bti, 3.15e7).unwrap();
        assert_eq!(without[1].bti_v.to_bits(), off.dvth.to_bits());
        assert_eq!(without[1].delvto(-0.014), off.delvto(-0.014, true));
        assert_eq!(without[0].delvto(0.01), off.delvto(0.01, false));
        // HCI only: no BTI part anywhere.
        let only = device_shifts(None, Some(&hci), 3.15e7, &two_stages()).unwrap();
        assert!(only.iter().all(|d| d.bti_v == 0.0 && d.hci_v > 0.0));
        // Neither: every shift 0.
        let none = device_shifts(None, None, 3.15e7, &two_stages()).unwrap();
        assert!(none.iter().all(|d| d.dvth() == 0.0));
    }

    #[test]
    fn nmos_gets_no_bti() {
        let bti = PowerLaw::new(0.002, N_BTI_DEFAULT).unwrap();
        let d = device_shifts(Some(&bti), None, 1e6, &two_stages()).unwrap();
        for x in &d {
            if x.pmos {
                assert!(close(x.bti_v, 0.02), "{x:?}");
            } else {
                assert_eq!(x.bti_v, 0.0, "{x:?}");
                assert_eq!(x.delvto(0.01), 0.01);
            }
        }
    }

    #[test]
    fn each_type_uses_its_own_edge() {
        // Same prefactor for both types, so only the slew tells them apart.
        let hci = HciLaw::new(
            HciPrefactor {
                nmos: 0.001,
                pmos: 0.001,
            },
            0.5,
            1e-10,
        )
        .unwrap();
        let st = vec![StageSlews {
            switching: true,
            node: "Y".into(),
            devices: vec![("XN".into(), false), ("XP".into(), true)],
            rise_s: 1e-10,
            fall_s: 9e-10,
        }];
        let d = device_shifts(None, Some(&hci), 1.0, &st).unwrap();
        // NMOS with the fall slew: 0.001 * 9^0.5; PMOS with the rise slew:
        // 0.001 * 1^0.5.
        assert!(close(d[0].hci_v, 0.003), "{:?}", d[0]);
        assert!(close(d[1].hci_v, 0.001), "{:?}", d[1]);
        // Swapping the stage's edges swaps the devices' shifts.
        let sw = vec![StageSlews {
            switching: true,
            rise_s: 9e-10,
            fall_s: 1e-10,
            ..st[0].clone()
        }];
        let e = device_shifts(None, Some(&hci), 1.0, &sw).unwrap();
        assert!(
            close(e[0].hci_v, 0.001) && close(e[1].hci_v, 0.003),
            "{e:?}"
        );
        // Per-type prefactors: the PMOS one on the PMOS.
        let d = device_shifts(None, Some(&hci_half()), 1.0, &st).unwrap();
        assert!(
            close(d[0].hci_v, 0.003) && close(d[1].hci_v, 0.0005),
            "{d:?}"
        );
    }

    #[test]
    fn doubling_time_multiplies_hci_by_two_to_the_n() {
        let bti = PowerLaw::new(0.002, N_BTI_DEFAULT).unwrap();
        let hci = HciLaw::new(
            HciPrefactor {
                nmos: 1e-4,
                pmos: 2e-4,
            },
            N_HCI_DEFAULT,
            S_REF_DEFAULT_S,
        )
        .unwrap();
        let a = device_shifts(Some(&bti), Some(&hci), 1e5, &two_stages()).unwrap();
        let b = device_shifts(Some(&bti), Some(&hci), 2e5, &two_stages()).unwrap();
        let k = 2f64.powf(N_HCI_DEFAULT);
        assert!(close(k, 1.547_564_993_542_39), "{k}");
        for (x, y) in a.iter().zip(&b) {
            assert!(close(y.hci_v, k * x.hci_v), "{x:?} {y:?}");
        }
        // Doubling the slew of a stage does the same to its devices.
        let mut st = two_stages();
        st[0].rise_s *= 2.0;
        st[0].fall_s *= 2.0;
        let c = device_shifts(Some(&bti), Some(&hci), 1e5, &st).unwrap();
        assert!(close(c[0].hci_v, k * a[0].hci_v) && close(c[1].hci_v, k * a[1].hci_v));
        assert_eq!(c[2], a[2]);
        assert_eq!(c[3], a[3]);
        // At s = s_ref the law is A * t^n: X2 (NMOS) falls in 0.1 ns.
        assert!(close(a[2].hci_v, 1e-4 * 1e5f64.powf(0.63)), "{:?}", a[2]);
    }

    #[test]
    fn bad_inputs_name_the_stage_or_device() {
        let bti = PowerLaw::new(0.002, N_BTI_DEFAULT).unwrap();
        let hci = hci_half();
        for t in [0.0, -1.0, f64::NAN, f64::INFINITY] {
            assert!(matches!(
                device_shifts(Some(&bti), Some(&hci), t, &two_stages()),
                Err(AgeingError::BadTime(_))
            ));
        }
        for bad in [0.0, -1e-10, f64::NAN, f64::INFINITY] {
            let mut st = two_stages();
            st[1].fall_s = bad;
            let e = device_shifts(Some(&bti), Some(&hci), 1e6, &st).unwrap_err();
            let m = e.to_string();
            assert!(m.contains("stage `X`") && m.contains("falling"), "{m}");
            // BTI alone does not use the slews.
            assert!(device_shifts(Some(&bti), None, 1e6, &st).is_ok());
        }
        let mut st = two_stages();
        st[1].devices.push(("X1".into(), true));
        let m = device_shifts(Some(&bti), None, 1e6, &st)
            .unwrap_err()
            .to_string();
        assert!(
            m.contains("`X1`") && m.contains("`n1`") && m.contains("`X`"),
            "{m}"
        );
        let mut st = two_stages();
        st[0].devices.clear();
        let m = device_shifts(Some(&bti), None, 1e6, &st)
            .unwrap_err()
            .to_string();
        assert!(m.contains("stage `n1`: no devices"), "{m}");
        let mut st = two_stages();
        st[0].devices[0].0 = " ".into();
        let m = device_shifts(Some(&bti), None, 1e6, &st)
            .unwrap_err()
            .to_string();
        assert!(m.contains("stage `n1`") && m.contains("empty"), "{m}");
        let m = device_shifts(None, Some(&hci), f64::MAX, &two_stages())
            .unwrap_err()
            .to_string();
        assert!(m.contains("device `X0` of stage `n1`"), "{m}");
    }

    #[test]
    fn hci_law_checks_its_inputs() {
        let a = HciPrefactor {
            nmos: 0.001,
            pmos: 0.002,
        };
        assert!(HciLaw::new(a, N_HCI_DEFAULT, S_REF_DEFAULT_S).is_ok());
        for bad in [0.0, -0.001, f64::NAN, f64::INFINITY] {
            let e = HciLaw::new(HciPrefactor { nmos: bad, ..a }, 0.63, 1e-10).unwrap_err();
            assert!(e.to_string().contains("NMOS"), "{e}");
            let e = HciLaw::new(HciPrefactor { pmos: bad, ..a }, 0.63, 1e-10).unwrap_err();
            assert!(e.to_string().contains("PMOS"), "{e}");
            assert!(matches!(
                HciLaw::new(a, 0.63, bad),
                Err(AgeingError::BadSref(_))
            ));
        }
        for n in [0.0, -0.5, 1.000_001, f64::NAN] {
            assert!(matches!(
                HciLaw::new(a, n, 1e-10),
                Err(AgeingError::BadN(_))
            ));
        }
        assert!(HciLaw::new(a, 1.0, 1e-10).is_ok());
        let l = HciLaw::new(a, 0.5, 1e-10).unwrap();
        assert_eq!(l.a(false), 0.001);
        assert_eq!(l.a(true), 0.002);
    }

    #[test]
    fn hci_cli_values() {
        assert_eq!(parse_hci_exponent("hci-0.63").unwrap(), 0.63);
        assert_eq!(parse_hci_exponent("0.5").unwrap(), 0.5);
        assert_eq!(parse_hci_exponent("1").unwrap(), 1.0);
        for bad in ["", "x", "0", "-0.2", "1.5", "NaN", "inf", "bti-0.12"] {
            assert!(
                matches!(parse_hci_exponent(bad), Err(AgeingError::BadHciExponent(_))),
                "{bad}"
            );
        }
        assert_eq!(
            parse_hci_prefactor("0.003").unwrap(),
            HciPrefactor {
                nmos: 0.003,
                pmos: 0.003
            }
        );
        let both = HciPrefactor {
            nmos: 0.003,
            pmos: 1e-4,
        };
        assert_eq!(parse_hci_prefactor("nmos:0.003,pmos:1e-4").unwrap(), both);
        assert_eq!(parse_hci_prefactor("pmos:1e-4, nmos:0.003").unwrap(), both);
        for bad in [
            "",
            "x",
            "0",
            "-1",
            "inf",
            "nmos:0.003",
            "pmos:0.003",
            "nmos:0.003,nmos:0.002",
            "nmos:0.003,pmos:0",
            "nmos:0.003,pmos:x",
            "nmos:0.003,pmos:1e-4,pmos:1e-4",
            "nfet:0.003,pmos:1e-4",
            "nmos=0.003,pmos=1e-4",
            "nmos:0.003;pmos:1e-4",
        ] {
            let e = parse_hci_prefactor(bad).unwrap_err();
            assert_eq!(e, AgeingError::BadHciPrefactor(bad.to_string()), "{bad}");
            assert!(e.to_string().contains("nmos:X,pmos:Y"), "{e}");
        }
    }

    #[test]
    fn exponents() {
        assert_eq!(parse_exponent("bti-1/6").unwrap(), 1.0 / 6.0);
        assert_eq!(parse_exponent("bti-0.12").unwrap(), 0.12);
        assert_eq!(parse_exponent("0.2").unwrap(), 0.2);
        assert!(parse_exponent("x").is_err());
    }
}
