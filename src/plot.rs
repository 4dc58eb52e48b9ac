//! SVG plots of one metastability row.

use crate::ranges::Claim;
use crate::sweep::Side;
use crate::table::{Row, SweepPoint};
use crate::units::{picoseconds, seconds, PS};
use anyhow::{ensure, Context, Result};
use plotters::element::DashedPathElement;
use plotters::prelude::*;
use std::f64::consts::LN_10;
use std::path::Path;

const SIZE: (u32, u32) = (960, 600);
const FONT: &str = "sans-serif";

const CAPTURED: RGBColor = RGBColor(31, 119, 180);
const MISSED: RGBColor = RGBColor(214, 39, 40);
const NOMINAL: RGBColor = RGBColor(90, 90, 90);

/// opacity of an unmodelled band
const BAND_SHADE: f64 = 0.15;
/// dash and gap of a conservative line, px
const DASH: u32 = 10;
const GAP: u32 = 6;

#[derive(Clone, Copy, PartialEq)]
enum Class {
    Fit(Side),
    HeldOut(Side),
    Outside,
}

/// One stretch of a side's line over a fitted or conservative range, in decades of |δ| and ps.
struct Stretch {
    side: Side,
    claim: Claim,
    ends: [(f64, f64); 2],
}

/// An unmodelled range of t_CQ, ps.
struct Band {
    side: Side,
    from: f64,
    to: f64,
}

/// t_CQ against offset, with each side's stated ranges of t_CQ. A side with a window shows
/// its line over each fitted range (solid) and conservative range (dashed), drawn from the
/// row's written τ and intercepts, never refitted, so the plot shows what the table predicts.
/// Unmodelled ranges of either side are shaded bands in t_CQ. Every input is checked before
/// the file is created, and a bad row or an empty sweep leaves no SVG behind.
pub fn sweep_plot(path: &Path, row: &Row, points: &[SweepPoint]) -> Result<()> {
    check_plotted_row(row)?;
    check_points(points)?;

    // points with a Q crossing
    let drawn: Vec<(f64, f64, Class)> = points
        .iter()
        .filter_map(|point| {
            let class = if point.held_out {
                Class::HeldOut(point.side)
            } else if point.in_fit {
                Class::Fit(point.side)
            } else {
                Class::Outside
            };
            point.t_q.map(|t_q| (point.delta.abs().log10(), t_q * PS, class))
        })
        .collect();
    ensure!(
        !drawn.is_empty(),
        "{}: no point of the sweep has a Q crossing",
        label(row)
    );

    // stated ranges, lines placed back on |δ| = exp((c - t) / τ)
    let mut stretches = Vec::new();
    let mut bands = Vec::new();
    for side in [Side::Captured, Side::Missed] {
        for range in &row.ranges(side).0 {
            match (range.claim, row.side_intercept(side)) {
                (Claim::Unmodelled, _) => bands.push(Band { side, from: range.from * PS, to: range.to * PS }),
                (Claim::Fitted | Claim::Conservative(_), Some(c)) => {
                    let at = |t: f64| ((c - t) / row.tau / LN_10, t * PS);
                    stretches.push(Stretch { side, claim: range.claim, ends: [at(range.from), at(range.to)] });
                }
                _ => {}
            }
        }
    }

    // axis ranges, in decades of |δ|
    let offsets = drawn
        .iter()
        .map(|p| p.0)
        .chain(stretches.iter().flat_map(|stretch| stretch.ends.map(|end| end.0)));
    let (x_min, x_max) = span(offsets);
    let (x_low, x_high) = ((x_min - 0.3).floor(), (x_max + 0.3).ceil());
    let times = drawn
        .iter()
        .map(|p| p.1)
        .chain(stretches.iter().flat_map(|stretch| stretch.ends.map(|end| end.1)))
        .chain(bands.iter().flat_map(|band| [band.from, band.to]))
        .chain([row.tcq_nom * PS]);
    let (y_min, y_max) = padded(span(times), 0.06, 1.0);

    ensure_parent(path)?;
    let root = SVGBackend::new(path, SIZE).into_drawing_area();
    root.fill(&WHITE)?;
    let mut chart = ChartBuilder::on(&root)
        .caption(title(row), (FONT, 20))
        .margin(16)
        .x_label_area_size(44)
        .y_label_area_size(64)
        .build_cartesian_2d(x_low..x_high, y_min..y_max)?;
    chart
        .configure_mesh()
        .x_labels((x_high - x_low) as usize + 1)
        .x_desc("|δ| (s)")
        .y_desc("t_CQ (ps)")
        .x_label_formatter(&|x| format!("1e{}", x.round() as i32))
        .y_label_formatter(&|y| format!("{y:.0}"))
        .label_style((FONT, 13))
        .axis_desc_style((FONT, 15))
        .draw()?;

    // unmodelled bands, behind everything
    for side in [Side::Captured, Side::Missed] {
        let shade = side_color(side).mix(BAND_SHADE);
        let of_side: Vec<&Band> = bands.iter().filter(|band| band.side == side).collect();
        if !of_side.is_empty() {
            chart
                .draw_series(
                    of_side
                        .iter()
                        .map(|band| Rectangle::new([(x_low, band.from), (x_high, band.to)], shade.filled())),
                )?
                .label(format!("unmodelled t_CQ, {}", side_name(side)))
                .legend(move |(x, y)| Rectangle::new([(x - 8, y - 5), (x + 8, y + 5)], shade.filled()));
        }
    }

    let of_class =
        |class: Class| -> Vec<(f64, f64)> { drawn.iter().filter(|p| p.2 == class).map(|p| (p.0, p.1)).collect() };

    // outside the fit, faint
    let outside = of_class(Class::Outside);
    if !outside.is_empty() {
        let faint = NOMINAL.mix(0.35);
        chart
            .draw_series(outside.iter().map(|&at| Circle::new(at, 3, faint.filled())))?
            .label("not in the fit")
            .legend(move |at| Circle::new(at, 3, faint.filled()));
    }

    // nominal, and the lines over fitted and conservative ranges
    let nominal = [(x_low, row.tcq_nom * PS), (x_high, row.tcq_nom * PS)];
    chart
        .draw_series(DashedLineSeries::new(nominal, 8, 5, NOMINAL.stroke_width(1)))?
        .label(format!("{},nom", row.nominal))
        .legend(|(x, y)| PathElement::new([(x - 8, y), (x + 8, y)], NOMINAL.stroke_width(1)));
    for side in [Side::Captured, Side::Missed] {
        let color = side_color(side);
        let of_side = |conservative: bool| -> Vec<[(f64, f64); 2]> {
            stretches
                .iter()
                .filter(|stretch| stretch.side == side && matches!(stretch.claim, Claim::Conservative(_)) == conservative)
                .map(|stretch| stretch.ends)
                .collect()
        };
        let fitted = of_side(false);
        if !fitted.is_empty() {
            chart
                .draw_series(fitted.iter().map(|ends| PathElement::new(ends.to_vec(), color.stroke_width(2))))?
                .label(format!("fitted, {}", side_name(side)))
                .legend(move |(x, y)| PathElement::new([(x - 8, y), (x + 8, y)], color.stroke_width(2)));
        }
        let conservative = of_side(true);
        if !conservative.is_empty() {
            let mut legend = format!("conservative, {}", side_name(side));
            if let Some(excess) = largest_excess(row, side) {
                legend.push_str(&format!(", largest excess {} ps", picoseconds(excess)));
            }
            chart
                .draw_series(
                    conservative
                        .iter()
                        .map(|ends| DashedPathElement::new(ends.to_vec(), DASH, GAP, color.stroke_width(2))),
                )?
                .label(legend)
                .legend(move |(x, y)| DashedPathElement::new(vec![(x - 10, y), (x + 10, y)], 4, 3, color.stroke_width(2)));
        }
    }

    // fit and held-out points
    for side in [Side::Captured, Side::Missed] {
        let color = side_color(side);
        let fit = of_class(Class::Fit(side));
        if !fit.is_empty() {
            chart
                .draw_series(fit.iter().map(|&at| Circle::new(at, 4, color.filled())))?
                .label(format!("{}, in fit", side_name(side)))
                .legend(move |at| Circle::new(at, 4, color.filled()));
        }
        let held = of_class(Class::HeldOut(side));
        if !held.is_empty() {
            chart
                .draw_series(held.iter().map(|&at| Cross::new(at, 6, color.stroke_width(2))))?
                .label(format!("{}, held out", side_name(side)))
                .legend(move |at| Cross::new(at, 6, color.stroke_width(2)));
        }
    }

    chart
        .configure_series_labels()
        .position(SeriesLabelPosition::UpperRight)
        .label_font((FONT, 13))
        .background_style(WHITE.mix(0.85))
        .border_style(NOMINAL)
        .draw()?;
    root.present().with_context(|| format!("writing {}", path.display()))?;
    Ok(())
}

/// The largest excess of the line over Q among a side's conservative ranges.
fn largest_excess(row: &Row, side: Side) -> Option<f64> {
    row.ranges(side)
        .0
        .iter()
        .filter_map(|range| match range.claim {
            Claim::Conservative(excess) => excess,
            _ => None,
        })
        .reduce(f64::max)
}

pub fn residual_histogram(path: &Path, row: &Row, points: &[SweepPoint]) -> Result<()> {
    check_plotted_row(row)?;
    check_points(points)?;

    let residuals: Vec<f64> = points
        .iter()
        .filter(|point| point.in_fit)
        .filter_map(|point| point.residual)
        .map(|residual| residual * PS)
        .collect();
    ensure!(!residuals.is_empty(), "{}: no fit residuals to plot", label(row));
    let rms = (residuals.iter().map(|r| r * r).sum::<f64>() / residuals.len() as f64).sqrt();

    // symmetric bins about zero
    let (lowest, highest) = span(residuals.iter().copied());
    // An exact fit would give a zero-width axis, so we keep at least 1 fs either side.
    let half = lowest.abs().max(highest.abs()).max(1e-3) * 1.05;
    let bins = ((residuals.len() as f64).sqrt().ceil() as usize).clamp(5, 25);
    let width = 2.0 * half / bins as f64;
    let mut counts = vec![0u32; bins];
    for residual in &residuals {
        let bin = (((residual + half) / width).floor() as usize).min(bins - 1);
        counts[bin] += 1;
    }
    let tallest = counts.iter().copied().max().unwrap_or(0);

    ensure_parent(path)?;
    let root = SVGBackend::new(path, SIZE).into_drawing_area();
    root.fill(&WHITE)?;
    let mut chart = ChartBuilder::on(&root)
        .caption(format!("{}, residual RMS {:.3} ps", title(row), rms), (FONT, 20))
        .margin(16)
        .x_label_area_size(44)
        .y_label_area_size(48)
        .build_cartesian_2d(-half..half, 0u32..tallest + 1)?;
    chart
        .configure_mesh()
        .disable_x_mesh()
        .x_desc("residual (ps)")
        .y_desc("fit points")
        .x_label_formatter(&|x| format!("{x:.3}"))
        .label_style((FONT, 13))
        .axis_desc_style((FONT, 15))
        .draw()?;
    chart.draw_series(
        counts
            .iter()
            .enumerate()
            .filter(|(_, &count)| count > 0)
            .map(|(bin, &count)| {
                let left = -half + bin as f64 * width;
                Rectangle::new([(left, 0), (left + width, count)], CAPTURED.mix(0.7).filled())
            }),
    )?;
    root.present().with_context(|| format!("writing {}", path.display()))?;
    Ok(())
}

fn check_plotted_row(row: &Row) -> Result<()> {
    let name = label(row);
    ensure!(row.tau.is_finite() && row.tau > 0.0, "{name}: τ is {}", row.tau);
    ensure!(row.tcq_nom.is_finite(), "{name}: t_CQ,nom is {}", row.tcq_nom);
    ensure!(row.t_w.is_finite() && row.t_w >= 0.0, "{name}: T_W is {}", row.t_w);
    for side in [Side::Captured, Side::Missed] {
        ensure!(
            row.side_intercept(side).is_some() == row.fit_region(side).is_some(),
            "{name}: the {side:?} side has an intercept without a fit region or the reverse"
        );
        if let Some((low, high)) = row.fit_region(side) {
            ensure!(
                low.is_finite() && high.is_finite() && 0.0 < low && low <= high,
                "{name}: {side:?} fit region {low} to {high} s"
            );
        }
        if let Some(intercept) = row.side_intercept(side) {
            ensure!(intercept.is_finite(), "{name}: fit intercept is {intercept}");
        }
        // at least one fitted range where the side has a window
        row.ranges(side)
            .check(row.tcq_nom, row.side_intercept(side).is_some())
            .with_context(|| format!("{name}: the stated ranges of the {} side", side.name()))?;
    }
    Ok(())
}

fn check_points(points: &[SweepPoint]) -> Result<()> {
    ensure!(!points.is_empty(), "no sweep points to plot");
    for point in points {
        ensure!(
            point.delta.is_finite() && point.delta != 0.0,
            "offset {} cannot go on a log axis",
            point.delta
        );
        for value in [point.t_q, point.residual].into_iter().flatten() {
            ensure!(value.is_finite(), "point at δ = {} s holds {value}", point.delta);
        }
    }
    Ok(())
}

fn ensure_parent(path: &Path) -> Result<()> {
    if let Some(dir) = path.parent() {
        std::fs::create_dir_all(dir).with_context(|| format!("creating {}", dir.display()))?;
    }
    Ok(())
}

/// Least and greatest of a non-empty set of finite values.
fn span(values: impl IntoIterator<Item = f64>) -> (f64, f64) {
    values
        .into_iter()
        .fold((f64::INFINITY, f64::NEG_INFINITY), |(low, high), value| {
            (low.min(value), high.max(value))
        })
}

fn padded((low, high): (f64, f64), share: f64, least: f64) -> (f64, f64) {
    let margin = ((high - low) * share).max(least);
    (low - margin, high + margin)
}

fn label(row: &Row) -> String {
    format!("{} {} {} C, D {}", row.cell, row.corner, row.temp_c, row.edge)
}

fn title(row: &Row) -> String {
    let mut title = format!(
        "{}, τ = {} ps, T_W = {} s",
        label(row),
        picoseconds(row.tau),
        seconds(row.t_w)
    );
    if row.extrapolated {
        title.push_str(", extrapolated");
    }
    title
}

fn side_color(side: Side) -> RGBColor {
    match side {
        Side::Captured => CAPTURED,
        Side::Missed => MISSED,
    }
}

fn side_name(side: Side) -> &'static str {
    match side {
        Side::Captured => "captured side",
        Side::Missed => "missed side",
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::table::tests::sample_row;

    fn sweep(row: &Row) -> Vec<SweepPoint> {
        let spread = [0.03e-12, -0.05e-12, 0.01e-12, -0.02e-12, 0.06e-12, -0.04e-12];
        let mut points = Vec::new();
        for (side, intercept) in [(Side::Captured, row.c_captured), (Side::Missed, row.c_missed)] {
            let Some(c) = intercept else { continue };
            for step in 0..15 {
                let offset = 10f64.powf(-16.0 + step as f64 / 3.0);
                let fitted = (c - row.tau * offset.ln()).max(row.tcq_nom);
                let held_out = step % 4 == 2;
                let in_fit = !held_out
                    && row.fit_region(side).is_some_and(|(low, high)| (low..=high).contains(&offset));
                let residual = spread[step % spread.len()];
                points.push(SweepPoint {
                    delta: if side == Side::Captured { -offset } else { offset },
                    side,
                    t_q: Some(fitted + residual),
                    t_res: Some(fitted),
                    held_out,
                    in_fit,
                    residual: in_fit.then_some(residual),
                });
            }
        }
        points
    }

    #[test]
    fn plots_written_as_svg() {
        let dir = tempfile::tempdir().unwrap();
        let mut row = sample_row("sg13g2_dfrbp_1", 150.0, "rise");
        row.c_missed = Some(row.tcq_nom + row.tau * 0.4e-12_f64.ln());
        row.w_missed = 0.4e-12;
        row.t_w = row.w_captured + row.w_missed;
        row.fit_missed_min = Some(1.0e-15);
        row.fit_missed_max = Some(1.0e-12);
        row.ranges_missed = "fitted:1.125e-10:3.6e-10".parse().unwrap();
        let points = sweep(&row);

        let sweep_path = dir.path().join("plots/sweep.svg");
        sweep_plot(&sweep_path, &row, &points).unwrap();
        let text = std::fs::read_to_string(&sweep_path).unwrap();
        assert!(text.contains("<svg"));
        assert!(
            text.contains("τ = 41.23 ps") && text.contains("extrapolated"),
            "title missing"
        );

        let histogram_path = dir.path().join("plots/residuals.svg");
        residual_histogram(&histogram_path, &row, &points).unwrap();
        let text = std::fs::read_to_string(&histogram_path).unwrap();
        assert!(text.contains("<svg") && text.contains("RMS"));
    }

    #[test]
    fn empty_or_nan_refused() {
        let dir = tempfile::tempdir().unwrap();
        let row = sample_row("sg13g2_dfrbp_1", 25.0, "fall");
        let path = dir.path().join("bad.svg");

        assert!(sweep_plot(&path, &row, &[]).is_err());
        assert!(residual_histogram(&path, &row, &[]).is_err());

        let mut points = sweep(&row);
        points[3].t_q = Some(f64::NAN);
        assert!(sweep_plot(&path, &row, &points).is_err());
        let mut points = sweep(&row);
        points[5].residual = Some(f64::NAN);
        points[5].in_fit = true;
        assert!(residual_histogram(&path, &row, &points).is_err());

        let mut bad = row.clone();
        bad.tau = f64::NAN;
        assert!(sweep_plot(&path, &bad, &sweep(&row)).is_err());
        assert!(!path.exists());
    }

    /// Polylines in the captured side's colour at the lines' width: one per solid
    /// line or legend sample, one per dash.
    fn captured_strokes(svg: &str) -> usize {
        svg.lines()
            .filter(|line| line.contains("<polyline") && line.contains("stroke=\"#1F77B4\"") && line.contains("stroke-width=\"2\""))
            .count()
    }

    #[test]
    fn each_claim_marked() {
        let dir = tempfile::tempdir().unwrap();
        let mut row = sample_row("sg13g2_dfrbp_1", 25.0, "fall");
        row.ranges_captured =
            "unmodelled:1.125e-10:1.5e-10 fitted:1.5e-10:4.0e-10 conservative:4.0e-10:5.0e-10:2.5e-11".parse().unwrap();
        row.ranges_missed = "unmodelled:1.125e-10:2.5e-10 none:2.5e-10:inf".parse().unwrap();
        let points = sweep(&row);
        let path = dir.path().join("claims.svg");
        sweep_plot(&path, &row, &points).unwrap();
        let svg = std::fs::read_to_string(&path).unwrap();

        // a shaded band for each side, and its legend
        for color in ["#1F77B4", "#D62728"] {
            let band = format!("opacity=\"{BAND_SHADE}\" fill=\"{color}\" stroke=\"none\"");
            assert!(svg.lines().any(|line| line.contains("<rect") && line.contains(&band)), "no band in {color}");
        }
        for legend in [
            "fitted, captured side",
            "conservative, captured side, largest excess 25.00 ps",
            "unmodelled t_CQ, captured side",
            "unmodelled t_CQ, missed side",
        ] {
            assert!(svg.contains(legend), "no legend '{legend}'");
        }

        // the conservative line in dashes: the same span claimed fitted draws far fewer strokes
        let mut solid = row.clone();
        solid.ranges_captured = "unmodelled:1.125e-10:1.5e-10 fitted:1.5e-10:5.0e-10".parse().unwrap();
        let solid_path = dir.path().join("solid.svg");
        sweep_plot(&solid_path, &solid, &points).unwrap();
        let solid_svg = std::fs::read_to_string(&solid_path).unwrap();
        assert!(!solid_svg.contains("conservative"));
        let (dashed, plain) = (captured_strokes(&svg), captured_strokes(&solid_svg));
        assert!(dashed >= plain + 5, "{dashed} strokes with a conservative range, {plain} without");
    }

    #[test]
    fn stated_ranges_checked_before_the_plot() {
        let dir = tempfile::tempdir().unwrap();
        let row = sample_row("sg13g2_dfrbp_1", 25.0, "fall");
        let points = sweep(&row);
        let path = dir.path().join("ranges.svg");

        // a side with a window and no fitted range
        let mut bad = row.clone();
        bad.ranges_captured = "unmodelled:1.125e-10:1.5e-10 conservative:1.5e-10:4.0e-10".parse().unwrap();
        let error = format!("{:#}", sweep_plot(&path, &bad, &points).unwrap_err());
        assert!(error.contains("captured side") && error.contains("no fitted range"), "{error}");
        assert!(!path.exists());

        // just inside: one fitted range among them
        let mut good = bad.clone();
        good.ranges_captured =
            "unmodelled:1.125e-10:1.5e-10 fitted:1.5e-10:1.6e-10 conservative:1.6e-10:4.0e-10".parse().unwrap();
        sweep_plot(&path, &good, &points).unwrap();
        std::fs::remove_file(&path).unwrap();

        // no ranges, a fitted range on a side without a window, a gap
        for (captured, missed) in [
            ("", "none:1.125e-10:inf"),
            ("fitted:1.125e-10:4.0e-10", "fitted:1.125e-10:4.0e-10 none:4.0e-10:inf"),
            ("fitted:1.125e-10:2.0e-10 conservative:2.1e-10:4.0e-10", "none:1.125e-10:inf"),
        ] {
            let mut bad = row.clone();
            bad.ranges_captured = captured.parse().unwrap();
            bad.ranges_missed = missed.parse().unwrap();
            assert!(sweep_plot(&path, &bad, &points).is_err(), "'{captured}', '{missed}'");
            assert!(residual_histogram(&path, &bad, &points).is_err(), "'{captured}', '{missed}'");
            assert!(!path.exists());
        }
    }

    #[test]
    fn span_either_order() {
        assert_eq!(span([2e-15, 7e-13, 5e-14]), (2e-15, 7e-13));
        assert_eq!(span([7e-13, 5e-14, 2e-15]), (2e-15, 7e-13));
        assert_eq!(span([-0.05, 0.03]), (-0.05, 0.03));
        assert_eq!(span([0.03, -0.05]), (-0.05, 0.03));
    }
}
