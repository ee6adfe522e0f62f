//! SVG plots of the derate report, drawn with plotters (SVG back-end, into
//! strings the caller writes; `p` in the functions names the file for
//! messages):
//!
//! - `ranked.svg`: the arcs in rank order, the ranking figure of `cell_rise`
//!   and `cell_fall` side by side (change over fresh, %);
//! - `top<k>_<cell>_<in>-<out>.svg` for the [`TOP_ARCS`] first arcs: the
//!   cell-delay derate over input slew (log scale), one line per load, rising
//!   and falling output side by side.

use super::{Derate, Report, ReportError};
use plotters::coord::Shift;
use plotters::prelude::*;
use std::path::Path;

/// How many of the top-ranked arcs get a slew x load plot.
pub const TOP_ARCS: usize = 3;

fn perr(p: &Path, e: impl std::fmt::Display) -> ReportError {
    ReportError::Io {
        path: p.display().to_string(),
        what: format!("plot: {e}"),
    }
}

fn pct(x: f64) -> f64 {
    (x - 1.0) * 100.0
}

/// The derate of `table` of the ranking's mechanism and stress time for the
/// arc of rank `k` (0-based).
fn ranked_table<'a>(r: &'a Report, k: usize, table: &str) -> Option<&'a Derate> {
    let x = r.ranking.get(k)?;
    r.derates.iter().find(|d| {
        d.arc == x.arc && d.table == table && d.mechanism == x.mechanism && d.stress_s == x.stress_s
    })
}

/// Every plot as (file name, SVG text).
pub fn plots(r: &Report) -> Result<Vec<(String, String)>, ReportError> {
    let mut out = Vec::new();
    if r.ranking.is_empty() {
        return Ok(out);
    }
    let name = "ranked.svg".to_string();
    let mut svg = String::new();
    ranked(r, &mut svg, Path::new(&name))?;
    out.push((name, svg));
    for k in 0..TOP_ARCS.min(r.ranking.len()) {
        let a = &r.ranking[k].arc;
        let short = a.cell.rsplit("__").next().unwrap_or(&a.cell);
        let name = format!("top{}_{}_{}-{}.svg", k + 1, short, a.related_pin, a.pin);
        let mut svg = String::new();
        top_arc(r, k, &mut svg, Path::new(&name))?;
        out.push((name, svg));
    }
    Ok(out)
}

fn ranked(r: &Report, svg: &mut String, p: &Path) -> Result<(), ReportError> {
    let n = r.ranking.len();
    let vals: Vec<(f64, f64)> = (0..n)
        .map(|k| {
            let f = |t: &str| {
                ranked_table(r, k, t)
                    .map(|d| pct(d.stats.max))
                    .unwrap_or(0.0)
            };
            (f("cell_rise"), f("cell_fall"))
        })
        .collect();
    let top = vals
        .iter()
        .flat_map(|(a, b)| [*a, *b])
        .fold(1.0f64, f64::max)
        * 1.15;
    let bottom = vals
        .iter()
        .flat_map(|(a, b)| [*a, *b])
        .fold(0.0f64, f64::min)
        * 1.15;
    let width = (160 + 110 * n as u32).max(640);
    let root = SVGBackend::with_string(svg, (width, 520)).into_drawing_area();
    root.fill(&WHITE).map_err(|e| perr(p, e))?;
    let (x, y) = (r.ranking[0].mechanism.name(), r.ranking[0].stress_s);
    let mut c = ChartBuilder::on(&root)
        .caption(
            format!("Arcs ranked by ageing sensitivity ({x}, t = {y:e} s): max cell-delay derate over the grid"),
            ("sans-serif", 16),
        )
        .margin(12)
        .x_label_area_size(90)
        .y_label_area_size(60)
        .build_cartesian_2d(0.0..n as f64, bottom..top)
        .map_err(|e| perr(p, e))?;
    c.configure_mesh()
        .disable_x_mesh()
        .x_labels(0)
        .y_desc("max derate - 1 (%)")
        .draw()
        .map_err(|e| perr(p, e))?;
    let rise = RGBColor(200, 60, 40);
    let fall = RGBColor(40, 90, 200);
    for (k, (a, b)) in vals.iter().enumerate() {
        let i = k as f64;
        c.draw_series([
            Rectangle::new([(i + 0.1, 0.0), (i + 0.48, *a)], rise.filled()),
            Rectangle::new([(i + 0.52, 0.0), (i + 0.9, *b)], fall.filled()),
        ])
        .map_err(|e| perr(p, e))?;
    }
    c.draw_series(std::iter::once(Rectangle::new(
        [(0.0, 0.0), (0.0, 0.0)],
        rise.filled(),
    )))
    .map_err(|e| perr(p, e))?
    .label("cell_rise")
    .legend(move |(x, y)| Rectangle::new([(x, y - 5), (x + 10, y + 5)], rise.filled()));
    c.draw_series(std::iter::once(Rectangle::new(
        [(0.0, 0.0), (0.0, 0.0)],
        fall.filled(),
    )))
    .map_err(|e| perr(p, e))?
    .label("cell_fall")
    .legend(move |(x, y)| Rectangle::new([(x, y - 5), (x + 10, y + 5)], fall.filled()));
    c.configure_series_labels()
        .background_style(WHITE.mix(0.8))
        .border_style(BLACK)
        .draw()
        .map_err(|e| perr(p, e))?;
    // Arc names under their bars, in the drawing area's own pixels.
    for (k, x) in r.ranking.iter().enumerate() {
        let (px, py) = c.backend_coord(&(k as f64 + 0.5, bottom));
        let style = TextStyle::from(("sans-serif", 12).into_font()).pos(
            plotters::style::text_anchor::Pos::new(
                plotters::style::text_anchor::HPos::Center,
                plotters::style::text_anchor::VPos::Top,
            ),
        );
        root.draw(&Text::new(
            format!("{}. {}", x.rank, x.arc.label()),
            (px, py + 8),
            style,
        ))
        .map_err(|e| perr(p, e))?;
    }
    root.present().map_err(|e| perr(p, e))
}

fn top_arc(r: &Report, k: usize, svg: &mut String, p: &Path) -> Result<(), ReportError> {
    let root = SVGBackend::with_string(svg, (1100, 480)).into_drawing_area();
    root.fill(&WHITE).map_err(|e| perr(p, e))?;
    let x = &r.ranking[k];
    let root = root.titled(
        &format!(
            "Rank {}: {} ({}, t = {:e} s): cell-delay derate over input slew, one line per load",
            x.rank,
            x.arc.label(),
            x.mechanism.name(),
            x.stress_s
        ),
        ("sans-serif", 16),
    )
    .map_err(|e| perr(p, e))?;
    let panels = root.split_evenly((1, 2));
    for (area, table) in panels.iter().zip(["cell_rise", "cell_fall"]) {
        if let Some(d) = ranked_table(r, k, table) {
            panel(area, d, p)?;
        }
    }
    root.present().map_err(|e| perr(p, e))
}

fn panel(area: &DrawingArea<SVGBackend, Shift>, d: &Derate, p: &Path) -> Result<(), ReportError> {
    let vals: Vec<f64> = d.grid.iter().flatten().flatten().map(|v| pct(*v)).collect();
    let lo = vals.iter().copied().fold(0.0f64, f64::min);
    let hi = vals.iter().copied().fold(1.0f64, f64::max);
    let pad = 0.08 * (hi - lo);
    let (s0, s1) = (d.slews[0], d.slews[d.slews.len() - 1]);
    let mut c = ChartBuilder::on(area)
        .caption(d.table, ("sans-serif", 14))
        .margin(10)
        .x_label_area_size(40)
        .y_label_area_size(55)
        .build_cartesian_2d((s0 * 1e9..s1 * 1e9).log_scale(), lo - pad..hi + pad)
        .map_err(|e| perr(p, e))?;
    c.configure_mesh()
        .x_desc("input slew (ns)")
        .y_desc("derate - 1 (%)")
        .draw()
        .map_err(|e| perr(p, e))?;
    for (j, load) in d.loads.iter().enumerate() {
        let color = Palette99::pick(j).to_rgba();
        let pts: Vec<(f64, f64)> = d
            .slews
            .iter()
            .zip(&d.grid)
            .filter_map(|(s, row)| row[j].map(|v| (s * 1e9, pct(v))))
            .collect();
        c.draw_series(LineSeries::new(pts.clone(), color.stroke_width(2)))
            .map_err(|e| perr(p, e))?
            .label(format!("{:.4} pF", load * 1e12))
            .legend(move |(x, y)| PathElement::new(vec![(x, y), (x + 14, y)], color));
        c.draw_series(pts.into_iter().map(|q| Circle::new(q, 3, color.filled())))
            .map_err(|e| perr(p, e))?;
    }
    c.configure_series_labels()
        .position(SeriesLabelPosition::UpperLeft)
        .background_style(WHITE.mix(0.8))
        .border_style(BLACK)
        .draw()
        .map_err(|e| perr(p, e))
}
