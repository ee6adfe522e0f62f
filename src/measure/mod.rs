//! Measurement: pure functions on owned `(t, v)` slices.
//!
//! Times are in seconds, voltages in volts, currents in amperes, charges in
//! coulombs. Thresholds are fractions of the supply (0..1). Nothing here calls
//! a simulator; everything is unit-tested on synthetic ramps.

/// Direction of a signal edge.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    /// The opposite edge.
    pub fn flip(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
    /// `"rise"` or `"fall"`.
    pub fn word(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }
}

/// `"rise"`, `"fall"`, or `"static"` for a node that does not move (a
/// stage that the arc's state keeps still).
pub fn motion_word(m: Option<Edge>) -> &'static str {
    m.map_or("static", Edge::word)
}

/// Reads [`motion_word`] back: `Some(None)` for `"static"`.
pub fn parse_motion(s: &str) -> Option<Option<Edge>> {
    match s {
        "rise" => Some(Some(Edge::Rise)),
        "fall" => Some(Some(Edge::Fall)),
        "static" => Some(None),
        _ => None,
    }
}

/// Whether a node that rests at `rail` (V) stays on its side of `level`
/// (V) over the whole waveform: it never crosses `level`. A stage output
/// that does not cross the delay threshold does not switch; any glitch it
/// makes stays short of the logic threshold.
pub fn stays_at(t: &[f64], v: &[f64], rail: f64, level: f64) -> bool {
    let above = rail > level;
    t.len() == v.len() && v.iter().all(|&x| (x > level) == above)
}

/// Errors from measurement: a waveform that does not do what the arc says.
#[derive(Debug, thiserror::Error, PartialEq)]
pub enum MeasureError {
    #[error("no {edge} crossing of {level:.4} V after t = {after:.4e} s in `{signal}`")]
    NoCrossing {
        signal: String,
        edge: &'static str,
        level: f64,
        after: f64,
    },
    #[error("waveform `{signal}` has {t} time points but {v} values")]
    Length { signal: String, t: usize, v: usize },
    #[error("input source {edge} slew is {got:.4e} s where {wanted:.4e} s was asked")]
    SourceSlew {
        edge: &'static str,
        wanted: f64,
        got: f64,
    },
    #[error(
        "`{signal}` delivers {i0_a:.4e} A into the held output before the input edge, less than the {min_a:.1e} A a driven output must"
    )]
    NoDrive {
        signal: String,
        i0_a: f64,
        min_a: f64,
    },
    #[error(
        "`{signal}` did not settle within {tol:.3} V of {target:.3} V by t = {at:.4e} s (value {value:.4} V)"
    )]
    NotSettled {
        signal: String,
        target: f64,
        tol: f64,
        at: f64,
        value: f64,
    },
}

fn check_len(signal: &str, t: &[f64], v: &[f64]) -> Result<(), MeasureError> {
    if t.len() != v.len() || t.len() < 2 {
        return Err(MeasureError::Length {
            signal: signal.to_string(),
            t: t.len(),
            v: v.len(),
        });
    }
    Ok(())
}

/// Time (s) of the first crossing of `level` (V) in direction `edge` at or
/// after `after` (s), by linear interpolation between samples.
pub fn crossing(
    signal: &str,
    t: &[f64],
    v: &[f64],
    level: f64,
    edge: Edge,
    after: f64,
) -> Result<f64, MeasureError> {
    check_len(signal, t, v)?;
    for k in 1..t.len() {
        if t[k] < after {
            continue;
        }
        let (v0, v1) = (v[k - 1], v[k]);
        let hit = match edge {
            Edge::Rise => v0 < level && v1 >= level,
            Edge::Fall => v0 > level && v1 <= level,
        };
        if hit {
            let f = (level - v0) / (v1 - v0);
            let tc = t[k - 1] + f * (t[k] - t[k - 1]);
            if tc >= after {
                return Ok(tc);
            }
        }
    }
    Err(MeasureError::NoCrossing {
        signal: signal.to_string(),
        edge: edge.word(),
        level,
        after,
    })
}

/// Value of `v` at time `at` (s) by linear interpolation (clamped at the ends).
pub fn value_at(t: &[f64], v: &[f64], at: f64) -> f64 {
    if at <= t[0] {
        return v[0];
    }
    let n = t.len();
    if at >= t[n - 1] {
        return v[n - 1];
    }
    let k = t.partition_point(|&x| x <= at);
    let (t0, t1) = (t[k - 1], t[k]);
    if t1 == t0 {
        return v[k];
    }
    v[k - 1] + (at - t0) / (t1 - t0) * (v[k] - v[k - 1])
}

/// Threshold-to-threshold slew time (s) of the first `edge` after `after`:
/// the time between the `lower` and `upper` fractions of `vdd`.
pub fn slew_time(
    signal: &str,
    t: &[f64],
    v: &[f64],
    vdd: f64,
    (lower, upper): (f64, f64),
    edge: Edge,
    after: f64,
) -> Result<f64, MeasureError> {
    let (first, second) = match edge {
        Edge::Rise => (lower, upper),
        Edge::Fall => (upper, lower),
    };
    let t1 = crossing(signal, t, v, first * vdd, edge, after)?;
    let t2 = crossing(signal, t, v, second * vdd, edge, t1)?;
    Ok(t2 - t1)
}

/// Integral of `i` (A) over `[t0, t1]` (s) by the trapezoid rule, with the
/// end points interpolated. Returns coulombs.
pub fn charge(t: &[f64], i: &[f64], t0: f64, t1: f64) -> f64 {
    if t1 <= t0 {
        return 0.0;
    }
    let mut q = 0.0;
    let mut prev_t = t0;
    let mut prev_i = value_at(t, i, t0);
    for k in 0..t.len() {
        if t[k] <= t0 {
            continue;
        }
        if t[k] >= t1 {
            break;
        }
        q += 0.5 * (prev_i + i[k]) * (t[k] - prev_t);
        prev_t = t[k];
        prev_i = i[k];
    }
    let end_i = value_at(t, i, t1);
    q += 0.5 * (prev_i + end_i) * (t1 - prev_t);
    q
}

/// Time (s) at which current `i` (A) first falls, in size, to `fraction`
/// of `i0` (A, the driven current) at or after `after` (s): the first
/// crossing of `|i| = fraction * |i0|` downwards, by linear interpolation
/// of `|i|` between samples. A three-state output's disable delay ends
/// here.
pub fn current_off(
    signal: &str,
    t: &[f64],
    i: &[f64],
    i0: f64,
    fraction: f64,
    after: f64,
) -> Result<f64, MeasureError> {
    let abs: Vec<f64> = i.iter().map(|x| x.abs()).collect();
    crossing(signal, t, &abs, fraction * i0.abs(), Edge::Fall, after)
}

/// Checks that `v` has settled at `target` (V, a rail) at time `at` (s):
/// within [`crate::spec::settle_tol_v`] of it for supply `vdd` (V).
pub fn settled(
    signal: &str,
    t: &[f64],
    v: &[f64],
    target: f64,
    vdd: f64,
    at: f64,
) -> Result<(), MeasureError> {
    let value = value_at(t, v, at);
    if crate::spec::settled_ok(value, target, vdd) {
        Ok(())
    } else {
        Err(MeasureError::NotSettled {
            signal: signal.to_string(),
            target,
            tol: crate::spec::settle_tol_v(vdd),
            at,
            value,
        })
    }
}

/// Full 0-100 % ramp time (s) for a Liberty slew value: the library slew `slew`
/// (s) times `derate` is the threshold-to-threshold time, so a linear ramp
/// spans `slew * derate / (upper - lower)`.
pub fn ramp_time(slew: f64, lower: f64, upper: f64, derate: f64) -> f64 {
    slew * derate / (upper - lower)
}

/// Median of a slice (mean of the middle two for an even count).
pub fn median(xs: &[f64]) -> f64 {
    let mut v: Vec<f64> = xs.to_vec();
    v.sort_by(|a, b| a.total_cmp(b));
    let n = v.len();
    if n == 0 {
        return f64::NAN;
    }
    if n % 2 == 1 {
        v[n / 2]
    } else {
        0.5 * (v[n / 2 - 1] + v[n / 2])
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// Linear ramp from `v0` to `v1` starting at `t0` lasting `tr`, sampled
    /// every `dt` up to `tend`.
    fn ramp(v0: f64, v1: f64, t0: f64, tr: f64, dt: f64, tend: f64) -> (Vec<f64>, Vec<f64>) {
        let n = (tend / dt).round() as usize + 1;
        let t: Vec<f64> = (0..n).map(|k| k as f64 * dt).collect();
        let v = t
            .iter()
            .map(|&x| {
                if x <= t0 {
                    v0
                } else if x >= t0 + tr {
                    v1
                } else {
                    v0 + (v1 - v0) * (x - t0) / tr
                }
            })
            .collect();
        (t, v)
    }

    #[test]
    fn crossing_of_rising_ramp_is_exact() {
        let (t, v) = ramp(0.0, 1.8, 1e-10, 1e-10, 3e-12, 1e-9);
        let tc = crossing("a", &t, &v, 0.9, Edge::Rise, 0.0).unwrap();
        assert!((tc - 1.5e-10).abs() < 1e-16, "{tc}");
        assert!(crossing("a", &t, &v, 0.9, Edge::Fall, 0.0).is_err());
    }

    #[test]
    fn slew_of_ramp_matches_requested_slew() {
        // A 20-80 % slew of 50 ps asks for a 0-100 % ramp of 50/0.6 ps.
        let slew = 50e-12;
        let tr = ramp_time(slew, 0.2, 0.8, 1.0);
        assert!((tr - slew / 0.6).abs() < 1e-20);
        let (t, v) = ramp(1.8, 0.0, 2e-10, tr, 1e-13, 1e-9);
        let s = slew_time("a", &t, &v, 1.8, (0.2, 0.8), Edge::Fall, 0.0).unwrap();
        assert!((s - slew).abs() < 1e-15, "{s}");
        let (t, v) = ramp(0.0, 1.8, 2e-10, tr, 1e-13, 1e-9);
        let s = slew_time("a", &t, &v, 1.8, (0.2, 0.8), Edge::Rise, 0.0).unwrap();
        assert!((s - slew).abs() < 1e-15, "{s}");
    }

    #[test]
    fn derate_scales_the_ramp() {
        // slew_derate_from_library 0.5: library value 100 ps means 50 ps
        // between thresholds.
        let tr = ramp_time(100e-12, 0.3, 0.7, 0.5);
        assert!((tr - 50e-12 / 0.4).abs() < 1e-20);
    }

    #[test]
    fn charge_of_constant_current() {
        let t: Vec<f64> = (0..101).map(|k| k as f64 * 1e-12).collect();
        let i = vec![2e-3; 101];
        let q = charge(&t, &i, 10.5e-12, 20.5e-12);
        assert!((q - 2e-3 * 10e-12).abs() < 1e-20, "{q}");
    }

    #[test]
    fn settle_check() {
        let (t, v) = ramp(0.0, 1.8, 0.0, 1e-10, 1e-12, 1e-9);
        assert!(settled("y", &t, &v, 1.8, 1.8, 5e-10).is_ok());
        assert!(settled("y", &t, &v, 1.8, 1.8, 5e-11).is_err());
        // 9 mV (0.5 % of 1.8 V) from the rail: 0.999 of the way just passes.
        let e = settled("y", &t, &v, 1.8, 1.8, 0.9949e-10).unwrap_err();
        assert!(matches!(e, MeasureError::NotSettled { tol, .. } if (tol - 0.009).abs() < 1e-12));
        assert!(settled("y", &t, &v, 1.8, 1.8, 0.9951e-10).is_ok());
    }

    #[test]
    fn median_odd_even() {
        assert_eq!(median(&[3.0, 1.0, 2.0]), 2.0);
        assert_eq!(median(&[4.0, 1.0, 2.0, 3.0]), 2.5);
    }

    #[test]
    fn length_mismatch_is_an_error() {
        assert!(matches!(
            crossing("y", &[0.0, 1.0], &[0.0], 0.5, Edge::Rise, 0.0),
            Err(MeasureError::Length { .. })
        ));
    }

    /// A glitch short of the level keeps a node static; one just past it
    /// does not, from either rail.
    #[test]
    fn static_node_never_crosses_the_level() {
        let t = vec![0.0, 1.0, 2.0, 3.0];
        assert!(stays_at(&t, &[0.0, 0.3, 0.899, 0.0], 0.0, 0.9));
        assert!(!stays_at(&t, &[0.0, 0.3, 0.901, 0.0], 0.0, 0.9));
        assert!(stays_at(&t, &[1.8, 1.2, 0.901, 1.8], 1.8, 0.9));
        assert!(!stays_at(&t, &[1.8, 1.2, 0.899, 1.8], 1.8, 0.9));
        assert!(!stays_at(&t, &[0.0, 0.0], 0.0, 0.9));
        assert_eq!(parse_motion(motion_word(None)), Some(None));
        assert_eq!(
            parse_motion(motion_word(Some(Edge::Fall))),
            Some(Some(Edge::Fall))
        );
        assert_eq!(parse_motion("up"), None);
    }

    /// The disable delay's end: the first downward crossing of |i| =
    /// fraction |i0|, of either sign, interpolated; a glitch before
    /// `after` is passed over; a current that never falls is an error.
    #[test]
    fn current_off_finds_the_first_fall_in_size() {
        let t = vec![0.0, 1.0, 2.0, 3.0, 4.0];
        // Pushing current (positive), falling from 1 mA.
        let i = vec![1e-3, 1e-3, 0.5e-3, 0.0, 0.0];
        let at = current_off("i", &t, &i, 1e-3, 0.1, 0.0).unwrap();
        assert!((at - 2.8).abs() < 1e-12, "{at}");
        // Sinking current (negative) of the same size: the same time.
        let n: Vec<f64> = i.iter().map(|x| -x).collect();
        assert_eq!(current_off("i", &t, &n, -1e-3, 0.1, 0.0).unwrap(), at);
        // A dip before `after` does not count.
        let d = vec![1e-3, 0.0, 1e-3, 0.5e-3, 0.0];
        let at = current_off("i", &t, &d, 1e-3, 0.1, 1.5).unwrap();
        assert!((at - 3.8).abs() < 1e-12, "{at}");
        // Just above the fraction at the end: no crossing, an error.
        let k = vec![1e-3, 1e-3, 0.5e-3, 0.1001e-3, 0.1001e-3];
        assert!(matches!(
            current_off("i", &t, &k, 1e-3, 0.1, 0.0),
            Err(MeasureError::NoCrossing { .. })
        ));
    }
}
