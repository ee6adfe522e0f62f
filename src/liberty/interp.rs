//! Table lookup exactly as OpenSTA does it for `delay_model : table_lookup`.
//!
//! Source: OpenSTA `liberty/TableModel.cc` (parallaxsw/OpenSTA, read at
//! commit 1688afaa3ceea9e7a7dbeb3ce6b188aa7ee928fa), functions
//! `findValueIndex`, `Table::findValue(float)` and `Table::findValueOrder2`:
//!
//! - Index search (`findValueIndex`): for an axis of size <= 1 or a value at
//!   or below the first point, index 0; at or above the last point, index
//!   `size - 2`; otherwise the largest `i` with `axis[i] <= value` (bisection).
//!   The interpolation points are always `i` and `i + 1`.
//! - With `dx = (x - x[i]) / (x[i+1] - x[i])` on each axis the value is
//!   `(1-dx1)(1-dx2) y00 + dx1 (1-dx2) y10 + dx1 dx2 y11 + (1-dx1) dx2 y01`:
//!   bilinear in the index space. Outside the table `dx` leaves [0, 1], so the
//!   same formula extrapolates linearly from the two nearest points of each
//!   axis (no clipping).
//! - An axis of size 1 contributes nothing (its value is taken at index 0);
//!   a table with both axes of size 1 is a constant.
//!
//! OpenSTA stores tables as `float` and computes in `double`; this module
//! computes in `f64`, so results agree to float rounding (about 1e-7
//! relative).

use super::model::Table;

/// OpenSTA's `findValueIndex`: lower interpolation index for `x` on `axis`.
fn find_index(x: f64, axis: &[f64]) -> usize {
    let n = axis.len();
    if n <= 1 || x <= axis[0] {
        0
    } else if x >= axis[n - 1] {
        n - 2
    } else {
        // Largest i with axis[i] <= x; axis[0] <= x < axis[n-1] here.
        axis.partition_point(|&a| a <= x) - 1
    }
}

/// Fraction `dx` of `x` between `axis[i]` and `axis[i+1]` (may be outside
/// [0, 1] beyond the table edges).
fn frac(x: f64, axis: &[f64], i: usize) -> f64 {
    (x - axis[i]) / (axis[i + 1] - axis[i])
}

impl Table {
    /// The table's value at input slew `slew` (time units) and load `load`
    /// (capacitance units), by OpenSTA's rule (see the module doc): bilinear
    /// inside, linear extrapolation from the two nearest points outside. Result
    /// in time units. The table must pass [`Table::check`].
    pub fn lookup(&self, slew: f64, load: f64) -> f64 {
        let (i1, i2) = (&self.index_1, &self.index_2);
        match (i1.len() > 1, i2.len() > 1) {
            (false, false) => self.values[0][0],
            (false, true) => {
                let b = find_index(load, i2);
                let d2 = frac(load, i2, b);
                let row = &self.values[0];
                (1.0 - d2) * row[b] + d2 * row[b + 1]
            }
            (true, false) => {
                let a = find_index(slew, i1);
                let d1 = frac(slew, i1, a);
                (1.0 - d1) * self.values[a][0] + d1 * self.values[a + 1][0]
            }
            (true, true) => {
                let a = find_index(slew, i1);
                let b = find_index(load, i2);
                let d1 = frac(slew, i1, a);
                let d2 = frac(load, i2, b);
                let v = &self.values;
                (1.0 - d1) * (1.0 - d2) * v[a][b]
                    + d1 * (1.0 - d2) * v[a + 1][b]
                    + d1 * d2 * v[a + 1][b + 1]
                    + (1.0 - d1) * d2 * v[a][b + 1]
            }
        }
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn close(a: f64, b: f64) {
        assert!((a - b).abs() < 1e-12, "{a} != {b}");
    }

    /// v = 1 + 2 s + 3 c + 4 s c is bilinear, so every cell reproduces it and
    /// extrapolation from the edge cells reproduces it too.
    fn bilinear() -> Table {
        let s = vec![0.0, 1.0, 3.0];
        let c = vec![0.0, 2.0, 5.0, 6.0];
        let f = |s: f64, c: f64| 1.0 + 2.0 * s + 3.0 * c + 4.0 * s * c;
        let values = s
            .iter()
            .map(|&a| c.iter().map(|&b| f(a, b)).collect())
            .collect();
        Table::new(s, c, values)
    }

    #[test]
    fn index_search_matches_opensta() {
        let ax = [1.0, 2.0, 4.0, 8.0];
        assert_eq!(find_index(0.5, &ax), 0);
        assert_eq!(find_index(1.0, &ax), 0);
        assert_eq!(find_index(1.5, &ax), 0);
        assert_eq!(find_index(2.0, &ax), 1);
        assert_eq!(find_index(7.9, &ax), 2);
        assert_eq!(find_index(8.0, &ax), 2);
        assert_eq!(find_index(100.0, &ax), 2);
        assert_eq!(find_index(5.0, &[3.0]), 0);
    }

    #[test]
    fn grid_points_and_bilinear_inside() {
        let t = bilinear();
        for (a, s) in t.index_1.iter().enumerate() {
            for (b, c) in t.index_2.iter().enumerate() {
                close(t.lookup(*s, *c), t.values[a][b]);
            }
        }
        let f = |s: f64, c: f64| 1.0 + 2.0 * s + 3.0 * c + 4.0 * s * c;
        close(t.lookup(0.5, 1.0), f(0.5, 1.0));
        close(t.lookup(2.0, 5.5), f(2.0, 5.5));
    }

    #[test]
    fn extrapolates_linearly_from_edge_cells() {
        let t = bilinear();
        let f = |s: f64, c: f64| 1.0 + 2.0 * s + 3.0 * c + 4.0 * s * c;
        close(t.lookup(-1.0, 1.0), f(-1.0, 1.0));
        close(t.lookup(10.0, 9.0), f(10.0, 9.0));
        close(t.lookup(10.0, -2.0), f(10.0, -2.0));
    }

    #[test]
    fn extrapolation_uses_the_two_nearest_points_only() {
        // Kinked in slew: slope 1 on [0,1], slope 10 on [1,2].
        let t = Table::new(
            vec![0.0, 1.0, 2.0],
            vec![0.0, 1.0],
            vec![vec![0.0, 0.0], vec![1.0, 1.0], vec![11.0, 11.0]],
        );
        close(t.lookup(3.0, 0.5), 21.0);
        close(t.lookup(-1.0, 0.5), -1.0);
        close(t.lookup(1.5, 0.5), 6.0);
    }

    #[test]
    fn degenerate_axes() {
        close(Table::scalar(0.25).lookup(9.0, 9.0), 0.25);
        let by_load = Table::new(vec![], vec![1.0, 2.0], vec![vec![10.0, 20.0]]);
        close(by_load.lookup(123.0, 3.0), 30.0);
        let by_slew = Table::new(vec![1.0, 2.0], vec![5.0], vec![vec![10.0], vec![20.0]]);
        close(by_slew.lookup(1.25, -7.0), 12.5);
    }
}
