//! Reading a Magic `.mag` layout and measuring the BSIM4 length-of-diffusion
//! (LOD) distances `sa` and `sb` of each transistor from it.
//!
//! All coordinates here are integer *layout units* of the `.mag` file; the
//! caller converts to micrometres with [`MagLayout::unit_um`]. In sky130
//! (`magscale 1 2`, lambda 10 nm) one unit is 0.005 um.
//!
//! # Geometry rule
//!
//! * **Gate**: a connected region (4-neighbour) of one transistor tile type
//!   (`scnmos`, `scpmoshvt`, `nmos`, `pmos`, `pmoshvt`, `nmoslvt`, ...: any
//!   layer whose name ends in `mos`, `moshvt`, `moslvt`, `mosmvt` or
//!   `mosesd`, see [`is_gate_layer`]). Magic extracts exactly one device per
//!   such region.
//! * **OD** (oxide definition, the active area that is not shallow-trench
//!   isolation) is the union of the diffusion layers, their contacts, all
//!   gate layers, and the substrate-tap diffusions (`psubdiff`, `nsubdiff`,
//!   `psubdiffcont`, `nsubdiffcont`, and the `mv` variants), see
//!   [`OD_LAYERS`]. Taps are included on purpose: in GDS sky130 draws them on
//!   its own `tap` layer, not `diff`, but both are openings in the same
//!   trench isolation, so a tap butted against a source continues the OD and
//!   the stress-relieving STI edge lies beyond the tap.
//! * **Channel direction**: the axis along which the gate's extent equals the
//!   extracted length `l` (the other extent must equal `w`). For a square gate
//!   (`l == w`) the axis is the one along which non-gate diffusion touches the
//!   gate on both sides.
//! * **Slices**: the gate is cut across its width at every rectangle edge of
//!   OD or gate geometry (between two such edges the layout is uniform). For
//!   slice *i* of width `w_i`, walk from the gate's low edge (left or bottom)
//!   away from the gate along the channel axis while the layout is OD — other
//!   gates on the same diffusion strip count as OD, as BSIM4 defines SA/SB up
//!   to the OD edge — and call the distance `sa_i`; from the high edge (right
//!   or top) likewise `sb_i`.
//! * **Irregular OD** (BSIM4 manual, "Layout-dependent parasitics", LOD
//!   stress for non-rectangular OD): with `W = sum w_i`,
//!   `1/(SAeff + L/2) = sum_i (w_i/W) / (sa_i + L/2)`, likewise `SBeff`.
//!   `SAeff` is reported as `sa`, `SBeff` as `sb`.
//! * `sd` (the spacing between fingers of one multi-finger instance) is 0:
//!   BSIM4 uses `SD` only when `NF > 1`, and Magic writes one instance per
//!   finger (`nf` = 1), with neighbouring fingers already counted as OD in
//!   the `sa`/`sb` walk.

use std::collections::BTreeMap;

/// An axis-aligned rectangle in layout units, covering `[x1, x2) x [y1, y2)`.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Rect {
    /// Left edge, layout units.
    pub x1: i64,
    /// Bottom edge, layout units.
    pub y1: i64,
    /// Right edge, layout units.
    pub x2: i64,
    /// Top edge, layout units.
    pub y2: i64,
}

impl Rect {
    /// A rectangle from two corners in any order (layout units).
    pub fn new(x1: i64, y1: i64, x2: i64, y2: i64) -> Rect {
        Rect {
            x1: x1.min(x2),
            y1: y1.min(y2),
            x2: x1.max(x2),
            y2: y1.max(y2),
        }
    }
}

/// Layers (besides the gate layers) that make up OD, the active area.
/// Diffusions, their contacts, diode diffusions, and substrate taps.
pub const OD_LAYERS: &[&str] = &[
    "ndiff",
    "pdiff",
    "ndiffc",
    "pdiffc",
    "mvndiff",
    "mvpdiff",
    "mvndiffc",
    "mvpdiffc",
    "psubdiff",
    "nsubdiff",
    "psubdiffcont",
    "nsubdiffcont",
    "mvpsubdiff",
    "mvnsubdiff",
    "mvpsubdiffcont",
    "mvnsubdiffcont",
    "ndiode",
    "pdiode",
    "ndiodec",
    "pdiodec",
];

/// Whether a Magic layer name is a transistor (gate) type: `scnmos`,
/// `scpmoshvt`, `nmos`, `pmos`, `pmoshvt`, `nmoslvt`, `mvnmos`, ...
pub fn is_gate_layer(name: &str) -> bool {
    ["mos", "moshvt", "moslvt", "mosmvt", "mosesd"]
        .iter()
        .any(|s| name.ends_with(s))
}

/// The parts of a `.mag` file that the LOD computation needs.
#[derive(Debug, Clone, PartialEq)]
pub struct MagLayout {
    /// The `tech` line, e.g. `sky130A`.
    pub tech: String,
    /// `magscale n d`: one layout unit is `n/d` lambda (`(1, 1)` if absent).
    pub magscale: (i64, i64),
    /// Rectangles of each layer, layout units.
    pub layers: BTreeMap<String, Vec<Rect>>,
    /// Whether the layout instantiates subcells (`use` lines).
    pub has_subcells: bool,
}

/// Parses the text of a `.mag` file. Non-Manhattan geometry (`tri`) on an OD
/// or gate layer is refused, since the walk assumes rectangles.
pub fn parse_mag(text: &str) -> Result<MagLayout, String> {
    let mut tech = None;
    let mut magscale = (1, 1);
    let mut layers: BTreeMap<String, Vec<Rect>> = BTreeMap::new();
    let mut has_subcells = false;
    let mut section = String::new();
    for (n, line) in text.lines().enumerate() {
        let line = line.trim();
        let mut it = line.split_whitespace();
        let Some(key) = it.next() else { continue };
        let bad = |what: &str| format!("line {}: {what}: `{line}`", n + 1);
        match key {
            "tech" => tech = it.next().map(str::to_string),
            "magscale" => {
                let a: i64 = it
                    .next()
                    .and_then(|s| s.parse().ok())
                    .ok_or_else(|| bad("bad magscale"))?;
                let b: i64 = it
                    .next()
                    .and_then(|s| s.parse().ok())
                    .ok_or_else(|| bad("bad magscale"))?;
                if a <= 0 || b <= 0 {
                    return Err(bad("bad magscale"));
                }
                magscale = (a, b);
            }
            "<<" => {
                section = it.next().unwrap_or("").to_string();
            }
            "use" => has_subcells = true,
            "rect" if !section.is_empty() => {
                let v: Vec<i64> = it
                    .take(4)
                    .map(|s| s.parse::<i64>())
                    .collect::<Result<_, _>>()
                    .map_err(|_| bad("bad rect"))?;
                if v.len() != 4 {
                    return Err(bad("bad rect"));
                }
                layers
                    .entry(section.clone())
                    .or_default()
                    .push(Rect::new(v[0], v[1], v[2], v[3]));
            }
            "tri" if is_gate_layer(&section) || OD_LAYERS.contains(&section.as_str()) => {
                return Err(bad(&format!(
                    "non-Manhattan geometry on layer {section} is not supported"
                )));
            }
            _ => {}
        }
    }
    let tech = tech.ok_or("no `tech` line")?;
    Ok(MagLayout {
        tech,
        magscale,
        layers,
        has_subcells,
    })
}

/// Reads the lambda of a Magic technology file, in micrometres: the
/// `scalefactor` of the first style of its `cifoutput` section (`scalefactor
/// 10 nanometers` in sky130A: lambda = 0.01 um). A scale factor without a unit
/// is in centimicrons, as Magic reads it.
pub fn tech_lambda_um(tech_text: &str) -> Result<f64, String> {
    let mut in_cif = false;
    for line in tech_text.lines() {
        let line = line.trim();
        if line.starts_with('#') {
            continue;
        }
        let mut it = line.split_whitespace();
        match it.next() {
            Some("cifoutput") => in_cif = true,
            Some("end") if in_cif => break,
            Some("scalefactor") if in_cif => {
                let v: f64 = it
                    .next()
                    .and_then(|s| s.parse().ok())
                    .ok_or_else(|| format!("bad scalefactor line `{line}`"))?;
                let unit_um = match it.next() {
                    Some("nanometers") => 1e-3,
                    Some("angstroms") => 1e-4,
                    _ => 1e-2,
                };
                return Ok(v * unit_um);
            }
            _ => {}
        }
    }
    Err("no scalefactor in the cifoutput section".to_string())
}

impl MagLayout {
    /// The size of one layout unit in micrometres, given the tech's lambda in
    /// micrometres: `lambda * n / d` for `magscale n d`.
    pub fn unit_um(&self, lambda_um: f64) -> f64 {
        lambda_um * self.magscale.0 as f64 / self.magscale.1 as f64
    }

    /// The OD and gate geometry of this layout as a [`Diffusion`].
    pub fn diffusion(&self) -> Diffusion {
        let mut od = Vec::new();
        let mut gates = Vec::new();
        let mut types = Vec::new();
        for (name, rects) in &self.layers {
            if is_gate_layer(name) {
                types.push(name.clone());
                let t = types.len() - 1;
                gates.extend(rects.iter().map(|r| (t, *r)));
            } else if OD_LAYERS.contains(&name.as_str()) {
                od.extend(rects.iter().copied());
            }
        }
        Diffusion::new(&od, &gates, types)
    }
}

/// A channel axis: the direction in which current flows from source to drain.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Axis {
    /// Channel along x: `sa` is measured to the left, `sb` to the right.
    X,
    /// Channel along y: `sa` is measured downwards, `sb` upwards.
    Y,
}

/// One slice of a gate across its width.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Slice {
    /// Width of the slice, layout units.
    pub w: i64,
    /// OD distance on the low (left/bottom) side, layout units.
    pub sa: i64,
    /// OD distance on the high (right/top) side, layout units.
    pub sb: i64,
}

/// LOD result for one gate.
#[derive(Debug, Clone, PartialEq)]
pub struct Lod {
    /// Effective SA (BSIM4 irregular-OD rule), layout units.
    pub sa: f64,
    /// Effective SB, layout units.
    pub sb: f64,
    /// Channel axis found.
    pub axis: Axis,
    /// The slices across the width.
    pub slices: Vec<Slice>,
}

/// BSIM4 effective distance for irregular OD, all in one length unit:
/// `1/(Seff + L/2) = sum_i (w_i/W)/(s_i + L/2)` with `W = sum_i w_i`, for
/// slices `(w_i, s_i)` and gate length `l`.
pub fn effective_distance(slices: &[(f64, f64)], l: f64) -> f64 {
    let wsum: f64 = slices.iter().map(|s| s.0).sum();
    let inv: f64 = slices
        .iter()
        .map(|&(w, s)| (w / wsum) / (s + 0.5 * l))
        .sum();
    1.0 / inv - 0.5 * l
}

/// OD and gate geometry on a compressed grid: every rectangle edge is a grid
/// line, so each grid cell is uniformly inside or outside each layer.
#[derive(Debug, Clone)]
pub struct Diffusion {
    xs: Vec<i64>,
    ys: Vec<i64>,
    /// `od[i * ny + j]`: cell (i, j) is OD (gates included).
    od: Vec<bool>,
    /// Gate type index of cell (i, j), or -1.
    gate: Vec<i32>,
    types: Vec<String>,
}

impl Diffusion {
    /// Builds the grid from OD rectangles and gate rectangles (with a gate
    /// type index into `types`). Gate rectangles are OD too.
    pub fn new(od: &[Rect], gates: &[(usize, Rect)], types: Vec<String>) -> Diffusion {
        let mut xs: Vec<i64> = Vec::new();
        let mut ys: Vec<i64> = Vec::new();
        for r in od.iter().chain(gates.iter().map(|g| &g.1)) {
            xs.extend([r.x1, r.x2]);
            ys.extend([r.y1, r.y2]);
        }
        xs.sort_unstable();
        xs.dedup();
        ys.sort_unstable();
        ys.dedup();
        let nx = xs.len().saturating_sub(1);
        let ny = ys.len().saturating_sub(1);
        let mut d = Diffusion {
            od: vec![false; nx * ny],
            gate: vec![-1; nx * ny],
            xs,
            ys,
            types,
        };
        for r in od {
            for c in d.cells_of(r) {
                d.od[c] = true;
            }
        }
        for (t, r) in gates {
            for c in d.cells_of(r) {
                d.od[c] = true;
                d.gate[c] = *t as i32;
            }
        }
        d
    }

    fn ny(&self) -> usize {
        self.ys.len().saturating_sub(1)
    }

    fn nx(&self) -> usize {
        self.xs.len().saturating_sub(1)
    }

    fn cells_of(&self, r: &Rect) -> Vec<usize> {
        let i0 = self.xs.partition_point(|&x| x < r.x1);
        let i1 = self.xs.partition_point(|&x| x < r.x2);
        let j0 = self.ys.partition_point(|&y| y < r.y1);
        let j1 = self.ys.partition_point(|&y| y < r.y2);
        let ny = self.ny();
        let mut v = Vec::new();
        for i in i0..i1 {
            for j in j0..j1 {
                v.push(i * ny + j);
            }
        }
        v
    }

    /// Grid cell containing point (x, y), if inside the grid.
    fn cell_at(&self, x: i64, y: i64) -> Option<(usize, usize)> {
        let i = self.xs.partition_point(|&v| v <= x);
        let j = self.ys.partition_point(|&v| v <= y);
        if i == 0 || j == 0 || i > self.nx() || j > self.ny() {
            return None;
        }
        Some((i - 1, j - 1))
    }

    fn is_od(&self, i: usize, j: usize) -> bool {
        self.od[i * self.ny() + j]
    }

    fn gate_at(&self, i: usize, j: usize) -> i32 {
        self.gate[i * self.ny() + j]
    }

    /// Whether cell (i, j) is OD that is not gate of type `t`, i.e. source or
    /// drain diffusion (or another kind of gate) next to a gate of type `t`.
    fn is_sd(&self, i: usize, j: usize, t: i32) -> bool {
        self.is_od(i, j) && self.gate_at(i, j) != t
    }

    /// LOD of the transistor whose gate contains the layout point `(x, y)`
    /// (the lower-left corner of the 1x1 box that Magic writes in the `.ext`
    /// device line), with extracted length `l` and width `w` (layout units).
    pub fn lod(&self, x: i64, y: i64, l: i64, w: i64) -> Result<Lod, String> {
        let (i0, j0) = self
            .cell_at(x, y)
            .ok_or_else(|| format!("device point ({x}, {y}) lies outside all diffusion"))?;
        let t = self.gate_at(i0, j0);
        if t < 0 {
            return Err(format!("device point ({x}, {y}) is not on a gate layer"));
        }
        let tname = &self.types[t as usize];
        // Flood-fill the connected gate region of type t.
        let (nx, ny) = (self.nx(), self.ny());
        let mut seen = vec![false; nx * ny];
        let mut stack = vec![(i0, j0)];
        seen[i0 * ny + j0] = true;
        let mut region = Vec::new();
        while let Some((i, j)) = stack.pop() {
            region.push((i, j));
            let mut nb = Vec::with_capacity(4);
            if i > 0 {
                nb.push((i - 1, j));
            }
            if i + 1 < nx {
                nb.push((i + 1, j));
            }
            if j > 0 {
                nb.push((i, j - 1));
            }
            if j + 1 < ny {
                nb.push((i, j + 1));
            }
            for (a, b) in nb {
                if !seen[a * ny + b] && self.gate_at(a, b) == t {
                    seen[a * ny + b] = true;
                    stack.push((a, b));
                }
            }
        }
        let imin = region.iter().map(|c| c.0).min().unwrap_or(i0);
        let imax = region.iter().map(|c| c.0).max().unwrap_or(i0);
        let jmin = region.iter().map(|c| c.1).min().unwrap_or(j0);
        let jmax = region.iter().map(|c| c.1).max().unwrap_or(j0);
        let (bx0, bx1) = (self.xs[imin], self.xs[imax + 1]);
        let (by0, by1) = (self.ys[jmin], self.ys[jmax + 1]);
        let area: i64 = region
            .iter()
            .map(|&(i, j)| (self.xs[i + 1] - self.xs[i]) * (self.ys[j + 1] - self.ys[j]))
            .sum();
        let (dx, dy) = (bx1 - bx0, by1 - by0);
        if area != dx * dy {
            return Err(format!(
                "{tname} gate at ({x}, {y}) is not a rectangle (bounding box {bx0} {by0} {bx1} {by1}); \
                 bent gates are not supported"
            ));
        }
        let along_x = dx == l && dy == w;
        let along_y = dy == l && dx == w;
        let axis = match (along_x, along_y) {
            (true, false) => Axis::X,
            (false, true) => Axis::Y,
            (true, true) => {
                // Square gate: the channel runs towards the diffusion.
                let sd_x = (jmin..=jmax).any(|j| {
                    imin > 0
                        && self.is_sd(imin - 1, j, t)
                        && imax + 1 < nx
                        && self.is_sd(imax + 1, j, t)
                });
                let sd_y = (imin..=imax).any(|i| {
                    jmin > 0
                        && self.is_sd(i, jmin - 1, t)
                        && jmax + 1 < ny
                        && self.is_sd(i, jmax + 1, t)
                });
                match (sd_x, sd_y) {
                    (true, false) => Axis::X,
                    (false, true) => Axis::Y,
                    _ => {
                        return Err(format!(
                            "square {tname} gate at ({x}, {y}): cannot tell the channel direction"
                        ));
                    }
                }
            }
            (false, false) => {
                return Err(format!(
                    "{tname} gate at ({x}, {y}) is {dx} x {dy} units, which matches neither \
                     l={l} x w={w} nor w x l"
                ));
            }
        };
        let mut slices = Vec::new();
        match axis {
            Axis::X => {
                for j in jmin..=jmax {
                    let mut a = imin;
                    while a > 0 && self.is_od(a - 1, j) {
                        a -= 1;
                    }
                    let mut b = imax + 1;
                    while b < nx && self.is_od(b, j) {
                        b += 1;
                    }
                    slices.push(Slice {
                        w: self.ys[j + 1] - self.ys[j],
                        sa: bx0 - self.xs[a],
                        sb: self.xs[b] - bx1,
                    });
                }
            }
            Axis::Y => {
                for i in imin..=imax {
                    let mut a = jmin;
                    while a > 0 && self.is_od(i, a - 1) {
                        a -= 1;
                    }
                    let mut b = jmax + 1;
                    while b < ny && self.is_od(i, b) {
                        b += 1;
                    }
                    slices.push(Slice {
                        w: self.xs[i + 1] - self.xs[i],
                        sa: by0 - self.ys[a],
                        sb: self.ys[b] - by1,
                    });
                }
            }
        }
        let lf = l as f64;
        let sa = effective_distance(
            &slices
                .iter()
                .map(|s| (s.w as f64, s.sa as f64))
                .collect::<Vec<_>>(),
            lf,
        );
        let sb = effective_distance(
            &slices
                .iter()
                .map(|s| (s.w as f64, s.sb as f64))
                .collect::<Vec<_>>(),
            lf,
        );
        Ok(Lod {
            sa,
            sb,
            axis,
            slices,
        })
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn gate(r: Rect) -> Vec<(usize, Rect)> {
        vec![(0, r)]
    }

    #[test]
    fn rectangular_od_gives_plain_distances() {
        // Gate 120..150 x 47..177 on OD 68..202: sa = sb = 52 units.
        let od = [Rect::new(68, 47, 202, 177)];
        let d = Diffusion::new(
            &od,
            &gate(Rect::new(120, 47, 150, 177)),
            vec!["scnmos".into()],
        );
        let lod = d.lod(120, 47, 30, 130).unwrap();
        assert_eq!(lod.axis, Axis::X);
        assert!((lod.sa - 52.0).abs() < 1e-9, "{lod:?}");
        assert!((lod.sb - 52.0).abs() < 1e-9, "{lod:?}");
    }

    #[test]
    fn vertical_channel_is_found() {
        // Same device rotated: gate 47..177 x 120..150.
        let od = [Rect::new(47, 68, 177, 202)];
        let d = Diffusion::new(
            &od,
            &gate(Rect::new(47, 120, 177, 150)),
            vec!["nmos".into()],
        );
        let lod = d.lod(50, 121, 30, 130).unwrap();
        assert_eq!(lod.axis, Axis::Y);
        assert!(
            (lod.sa - 52.0).abs() < 1e-9 && (lod.sb - 52.0).abs() < 1e-9,
            "{lod:?}"
        );
    }

    #[test]
    fn l_shaped_od_uses_the_bsim4_average() {
        // Gate 100..130 (L = 30) x 0..100 (W = 100). Right side: OD to 200
        // everywhere. Left side: OD reaches x=20 for y in 0..40 (sa_1 = 80,
        // w_1 = 40) but only x=70 for y in 40..100 (sa_2 = 30, w_2 = 60): an
        // L-shaped OD, as two rectangles.
        let od = [
            Rect::new(20, 0, 100, 40),
            Rect::new(70, 40, 100, 100),
            Rect::new(130, 0, 200, 100),
        ];
        let d = Diffusion::new(&od, &gate(Rect::new(100, 0, 130, 100)), vec!["nmos".into()]);
        let lod = d.lod(110, 50, 30, 100).unwrap();
        let l = 30.0;
        let inv = 0.4 / (80.0 + 0.5 * l) + 0.6 / (30.0 + 0.5 * l);
        let expect = 1.0 / inv - 0.5 * l;
        assert!((lod.sa - expect).abs() < 1e-9, "{} vs {expect}", lod.sa);
        // By hand: 1/(0.4/95 + 0.6/45) - 15 = 41.99...
        assert!((lod.sa - 41.9999).abs() < 0.01, "{}", lod.sa);
        assert!((lod.sb - 70.0).abs() < 1e-9);
        assert_eq!(lod.slices.len(), 2);
        assert!(lod.sa > 30.0 && lod.sa < 80.0);
    }

    #[test]
    fn neighbouring_gates_count_as_od() {
        // Two fingers on one strip 0..200: gates 50..80 and 120..150.
        let od = [Rect::new(0, 0, 200, 100)];
        let gates = vec![
            (0, Rect::new(50, 0, 80, 100)),
            (0, Rect::new(120, 0, 150, 100)),
        ];
        let d = Diffusion::new(&od, &gates, vec!["nmos".into()]);
        let a = d.lod(60, 10, 30, 100).unwrap();
        assert_eq!((a.sa, a.sb), (50.0, 120.0));
        let b = d.lod(130, 10, 30, 100).unwrap();
        assert_eq!((b.sa, b.sb), (120.0, 50.0));
    }

    #[test]
    fn bad_points_and_shapes_are_errors() {
        let od = [Rect::new(0, 0, 200, 100)];
        let d = Diffusion::new(&od, &gate(Rect::new(50, 0, 80, 100)), vec!["nmos".into()]);
        assert!(
            d.lod(10, 10, 30, 100)
                .unwrap_err()
                .contains("not on a gate")
        );
        assert!(d.lod(500, 10, 30, 100).unwrap_err().contains("outside"));
        assert!(
            d.lod(60, 10, 40, 100)
                .unwrap_err()
                .contains("matches neither")
        );
    }

    #[test]
    fn mag_text_is_parsed() {
        let t = "magic\ntech sky130A\nmagscale 1 2\n<< scnmos >>\nrect 120 47 150 177\n<< ndiff >>\nrect 68 47 120 177\n<< labels >>\nflabel locali s 1 2 3 4 0 FreeSans 340 0 0 0 Y\n<< end >>\n";
        let m = parse_mag(t).unwrap();
        assert_eq!(m.tech, "sky130A");
        assert_eq!(m.magscale, (1, 2));
        assert_eq!(m.layers["scnmos"], vec![Rect::new(120, 47, 150, 177)]);
        assert!((m.unit_um(0.01) - 0.005).abs() < 1e-15);
        assert!(!m.has_subcells);
    }

    #[test]
    fn tech_scalefactor_is_read() {
        let t = "tech\n format 35\n sky130A\nend\n\ncifoutput\nstyle gdsii\n scalefactor 10  nanometers\n options calma-permissive-labels\nend\n";
        assert!((tech_lambda_um(t).unwrap() - 0.01).abs() < 1e-15);
        assert!(tech_lambda_um("tech\nend\n").is_err());
    }
}
