//! Checks of the drive case (BTI + HCI, issue 6): pure functions on tables
//! that the tests feed with riage's results and with direct `ngspice -b`
//! runs.
//!
//! - [`interp_stress`]: a drive-case value at a stress time no library was
//!   written for, from the two libraries around it.
//! - [`signature`]: the HCI signature (Keane et al., Section IV-B,
//!   Fig. 15(b): HCI grows with input transition time and with load):
//!   every step of an HCI-part table along the slew axis (fixed load) and
//!   along the load axis (fixed slew), counted as rising, as falling within
//!   the measurement noise, or as falling beyond it (a miss).
//!
//! Units: seconds for table values, fractions for relative noise.

use crate::spec;

/// A drive-case value at stress time `t` (s) from the two stress times
/// `t0 < t < t1` (s) around it, each given as its BTI-only value `bti` and
/// its HCI part `hci` (drive minus BTI-only), seconds.
///
/// The BTI-only value is interpolated linearly in `t^n_bti`, i.e. in its own
/// threshold shift `A_bti t^n_bti` (as the BTI check interpolates between
/// offsets); the HCI part linearly in `t^n_hci`, the time dependence of
/// every HCI shift `A_hci (t s/s_ref)^n_hci` at a fixed point (the stage
/// slews `s` are the fresh cell's, the same at every `t`). Both are exact
/// to first order in the shifts. An error if the times are not
/// `0 < t0 < t1`, or the exponents not in (0, 1].
pub fn interp_stress(
    t: f64,
    (t0, bti0, hci0): (f64, f64, f64),
    (t1, bti1, hci1): (f64, f64, f64),
    n_bti: f64,
    n_hci: f64,
) -> Result<f64, String> {
    if !(t0 > 0.0 && t1 > t0 && t.is_finite()) {
        return Err(format!(
            "stress times must be 0 < t0 < t1 (t0 {t0} s, t1 {t1} s, t {t} s)"
        ));
    }
    for n in [n_bti, n_hci] {
        if !(n > 0.0 && n <= 1.0) {
            return Err(format!("time exponent {n} is not in (0, 1]"));
        }
    }
    let lin = |n: f64, a: f64, b: f64| {
        let f = (t.powf(n) - t0.powf(n)) / (t1.powf(n) - t0.powf(n));
        a + f * (b - a)
    };
    Ok(lin(n_bti, bti0, bti1) + lin(n_hci, hci0, hci1))
}

/// The axis a step goes along.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Axis {
    /// From input slew index `i` to `i + 1` at load index `j`.
    Slew,
    /// From load index `j` to `j + 1` at input slew index `i`.
    Load,
}

/// One step of a table between neighbouring grid points.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Step {
    pub axis: Axis,
    /// The step's first point: slew index `i`, load index `j`.
    pub i: usize,
    pub j: usize,
    /// Value at the next point minus value at this one (s).
    pub delta: f64,
    /// The measurement noise of that difference (s).
    pub noise: f64,
}

/// The steps of one table, sorted into rising, falling within the noise,
/// and falling beyond it.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Signature {
    /// Steps that rise (delta > 0), per axis: (slew, load).
    pub rising: (usize, usize),
    /// Steps that do not rise but fall by no more than their noise.
    pub within_noise: Vec<Step>,
    /// Steps that fall by more than their noise: misses.
    pub falling: Vec<Step>,
}

impl Signature {
    /// Every step counted, per axis: (slew, load).
    pub fn total(&self) -> (usize, usize) {
        let count = |a: Axis| {
            self.within_noise
                .iter()
                .chain(&self.falling)
                .filter(|s| s.axis == a)
                .count()
        };
        (
            self.rising.0 + count(Axis::Slew),
            self.rising.1 + count(Axis::Load),
        )
    }

    /// The falling step of largest size beyond its noise, if any.
    pub fn worst(&self) -> Option<&Step> {
        self.falling
            .iter()
            .max_by(|a, b| (-a.delta - a.noise).total_cmp(&(-b.delta - b.noise)))
    }
}

/// The HCI signature of `part` (an HCI-part table `[slew][load]`, s): every
/// step along the slew axis at each load and along the load axis at each
/// slew. `noise(i, j)` is the measurement noise (s) of the value at grid
/// point (i, j); a step's noise is the sum of its two points'. A step is
/// judged by [`spec::hci_step_ok`]. Tables that are not rectangular are an
/// error.
pub fn signature(
    part: &[Vec<f64>],
    noise: &dyn Fn(usize, usize) -> f64,
) -> Result<Signature, String> {
    let m = part.first().map_or(0, Vec::len);
    if part.iter().any(|r| r.len() != m) {
        return Err("the table is not rectangular".into());
    }
    let mut s = Signature::default();
    for i in 0..part.len() {
        for j in 0..m {
            let next = [
                (Axis::Slew, i + 1, j, i + 1 < part.len()),
                (Axis::Load, i, j + 1, j + 1 < m),
            ];
            for (axis, k, l, ok) in next {
                if !ok {
                    continue;
                }
                let st = Step {
                    axis,
                    i,
                    j,
                    delta: part[k][l] - part[i][j],
                    noise: noise(i, j) + noise(k, l),
                };
                if st.delta > 0.0 {
                    match axis {
                        Axis::Slew => s.rising.0 += 1,
                        Axis::Load => s.rising.1 += 1,
                    }
                } else if spec::hci_step_ok(st.delta, st.noise) {
                    s.within_noise.push(st);
                } else {
                    s.falling.push(st);
                }
            }
        }
    }
    Ok(s)
}

#[cfg(test)]
mod tests {
    use super::*;

    /// With BTI-only and HCI part each an exact power of t, the
    /// interpolation is exact; a bad stress time or exponent is an error.
    #[test]
    fn interpolation_in_stress_time() {
        let (nb, nh) = (1.0 / 6.0, 0.63);
        let bti = |t: f64| 1e-10 + 2e-12 * t.powf(nb);
        let hci = |t: f64| 3e-17 * t.powf(nh);
        let (t0, t1, t) = (1e8, 3.15e8, 1.8e8);
        let v = interp_stress(t, (t0, bti(t0), hci(t0)), (t1, bti(t1), hci(t1)), nb, nh).unwrap();
        let want = bti(t) + hci(t);
        assert!((v / want - 1.0).abs() < 1e-12, "{v} vs {want}");
        // At the ends: the ends' values.
        let a = interp_stress(t0, (t0, 1.0, 2.0), (t1, 5.0, 7.0), nb, nh).unwrap();
        assert!((a - 3.0).abs() < 1e-12);
        let b = interp_stress(t1, (t0, 1.0, 2.0), (t1, 5.0, 7.0), nb, nh).unwrap();
        assert!((b - 12.0).abs() < 1e-12);
        assert!(interp_stress(t, (t1, 1.0, 1.0), (t0, 1.0, 1.0), nb, nh).is_err());
        assert!(interp_stress(t, (0.0, 1.0, 1.0), (t0, 1.0, 1.0), nb, nh).is_err());
        assert!(interp_stress(t, (t0, 1.0, 1.0), (t1, 1.0, 1.0), 0.0, nh).is_err());
        assert!(interp_stress(t, (t0, 1.0, 1.0), (t1, 1.0, 1.0), nb, 1.5).is_err());
    }

    /// Steps are counted per axis; a fall within the noise is kept apart
    /// from one beyond it, just past the noise on either side.
    #[test]
    fn signature_counts_steps() {
        let t = vec![
            vec![1.0, 2.0, 3.0],
            vec![2.0, 1.9, 4.0],
            vec![3.0, 4.0, 3.985],
        ];
        let s = signature(&t, &|_, _| 0.01).unwrap();
        assert_eq!(s.total(), (6, 6));
        // Slew steps: 1->2, 2->3 (j0); 2->1.9 falls 0.1, 1.9->4 (j1);
        // 3->4, 4->3.985 falls 0.015 (j2), within 2 * 0.01 noise.
        // Load steps: 1->2, 2->3 (i0); 2->1.9 falls, 1.9->4 (i1); 3->4,
        // 4->3.985 within noise (i2).
        assert_eq!(s.rising, (4, 4));
        assert_eq!(s.within_noise.len(), 2);
        assert_eq!(s.falling.len(), 2);
        let w = s.worst().unwrap();
        assert!((w.delta + 0.1).abs() < 1e-12);
        // Just past the noise (0.02 + 1e-9) falls; just inside it does not.
        let past = signature(&[vec![1.0, 1.0 - 0.02 - 1e-9]], &|_, _| 0.01).unwrap();
        assert_eq!(past.falling.len(), 1);
        let inside = signature(&[vec![1.0, 1.0 - 0.02 + 1e-9]], &|_, _| 0.01).unwrap();
        assert_eq!((inside.falling.len(), inside.within_noise.len()), (0, 1));
        // Equal neighbours do not rise.
        let flat = signature(&[vec![1.0, 1.0]], &|_, _| 0.0).unwrap();
        assert_eq!((flat.rising, flat.within_noise.len()), ((0, 0), 1));
        assert!(signature(&[vec![1.0, 2.0], vec![1.0]], &|_, _| 0.0).is_err());
    }
}
