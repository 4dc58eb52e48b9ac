//! One task's sweep output turned into its table row.

use super::bench::{meta_bench, NOMINAL_LEAD, T_CAPTURE};
use super::Task;
use crate::cell::{Edge, Kind};
use crate::fit::{self, Sample};
use crate::session::Output;
use crate::sweep::{magnitudes, sweep_offsets, Side, FLOOR_MARGIN, PUSHOUT_END};
use crate::table::{Row, SweepPoint};
use crate::verify;
use crate::ranges;
use anyhow::{anyhow, bail, Context, Result};

/// Below this offset the storage nodes cannot have resolved before the capture event.
const EARLY_RESOLUTION: f64 = 1e-12;

/// A point may enter the window fit when it was not set aside, lies ten
/// times above the floor, and Q's last crossing is pushed out by more than
/// 20 % of nominal.
pub fn late(point: &SweepPoint, floor: f64, tcq_nom: f64) -> bool {
    !point.held_out
        && point.delta.abs() >= FLOOR_MARGIN * floor
        && point.t_q.is_some_and(|t| t > (1.0 + PUSHOUT_END) * tcq_nom)
}

/// Local slopes may differ from the reference by this share.
pub const LINEARITY: f64 = 0.1;

/// Slope dt/d(−ln|δ|) between neighbours, ordered by falling |δ|.
fn local_slopes(points: &[(f64, f64)]) -> Vec<f64> {
    points.windows(2).map(|pair| (pair[1].1 - pair[0].1) / (pair[0].0.abs() / pair[1].0.abs()).ln()).collect()
}

pub fn median_slope(points: &[(f64, f64)]) -> Result<f64> {
    let mut slopes = local_slopes(&by_falling_offset(points));
    if slopes.len() < 2 || slopes.iter().any(|s| !s.is_finite()) {
        bail!("too few or garbled points ({}) for a slope", points.len());
    }
    slopes.sort_by(|a, b| a.partial_cmp(b).expect("finite slopes"));
    Ok(slopes[slopes.len() / 2])
}

fn by_falling_offset(points: &[(f64, f64)]) -> Vec<(f64, f64)> {
    let mut sorted = points.to_vec();
    sorted.sort_by(|a, b| b.0.abs().partial_cmp(&a.0.abs()).expect("finite offsets"));
    sorted
}

/// Indexes into `points` of the longest run of neighbours (by |δ|) whose
/// local slopes all lie within LINEARITY of `reference`. Ties go to the run
/// at smaller offsets, the asymptotic end.
pub fn linear_run(points: &[(f64, f64)], reference: f64) -> Vec<usize> {
    let mut order: Vec<usize> = (0..points.len()).collect();
    order.sort_by(|&a, &b| points[b].0.abs().partial_cmp(&points[a].0.abs()).expect("finite offsets"));
    let ordered: Vec<(f64, f64)> = order.iter().map(|&i| points[i]).collect();
    let slopes = local_slopes(&ordered);
    let mut best = (0, 0);
    let mut start = 0;
    for (index, slope) in slopes.iter().enumerate() {
        if ((slope - reference) / reference).abs() > LINEARITY {
            start = index + 1;
            continue;
        }
        if index + 1 - start >= best.1 - best.0 {
            best = (start, index + 1);
        }
    }
    if best.1 == best.0 {
        return Vec::new();
    }
    order[best.0..=best.1].to_vec()
}

/// The points of one side's stated range, deepest first. The window is fitted with
/// τ held, and the range ends below the first point, going up from the deepest, whose
/// own residual misses the held-out bound. The shorter range is fitted again until
/// every point inside meets the bound, so no offset inside is known to miss it. Near
/// nominal the line under-predicts t_CQ, and the bound is tightest there.
pub fn stated_range(points: &[Sample], tau: f64) -> Result<Vec<Sample>> {
    let mut kept = points.to_vec();
    kept.sort_by(|a, b| a.delta.abs().total_cmp(&b.delta.abs()));
    loop {
        if kept.len() < fit::MIN_SIDE_POINTS {
            return Ok(kept);
        }
        let fitted = fit::intercepts(&kept, tau)?;
        let miss = kept.iter().zip(&fitted.residuals).position(|(point, residual)| !(residual.abs() <= verify::bound(point.t)));
        match miss {
            Some(index) => kept.truncate(index),
            None => return Ok(kept),
        }
    }
}

/// What one direct transient gave.
#[derive(Debug, Clone, PartialEq)]
pub struct Transient {
    pub captured: bool,
    pub q_at_capture: f64,
    pub q_end: f64,
    /// from the capture event
    pub t_q: Option<f64>,
    pub t_res: Option<f64>,
    /// latches only: Q at the start of the data ramp, and Q's first and last
    /// crossings after it, from the capture event
    pub q_at_data: Option<f64>,
    pub t_first: Option<f64>,
    pub t_last: Option<f64>,
}

/// Reads point `index` of a session's output. Half of `vdd` is the resolution level.
pub fn read_transient(output: &Output, index: usize, vdd: f64) -> Result<Transient> {
    let key = |name: &str| format!("p{index}_{name}");
    let dend = output.get(&key("dend"))?;
    if dend.abs() < vdd / 2.0 {
        bail!("point {index}: storage nodes still {dend:.3} V apart at the end of the window, not resolved");
    }
    let since = |t: f64| t - T_CAPTURE;
    Ok(Transient {
        captured: dend > 0.0,
        q_at_capture: output.get(&key("qcap"))?,
        q_end: output.get(&key("qend"))?,
        t_q: output.values.get(&key("tq")).map(|&t| since(t)),
        t_res: output.values.get(&key("tres")).map(|&t| since(t)),
        q_at_data: output.values.get(&key("qdat")).copied(),
        t_first: output.values.get(&key("tfirst")).map(|&t| since(t)),
        t_last: output.values.get(&key("tlast")).map(|&t| since(t)),
    })
}

/// Repeatability floor from the captured side. Going down in |δ|, the
/// storage-node resolution time must grow between neighbours by at least
/// half the median growth. The floor is the smallest magnitude reached
/// before that first fails, after the bent top of the curve is passed.
pub fn repeatability_floor(captured: &[(f64, f64)]) -> Result<f64> {
    let mut points: Vec<(f64, f64)> = captured.to_vec();
    points.sort_by(|a, b| b.0.partial_cmp(&a.0).expect("finite magnitudes"));
    if points.len() < 4 {
        bail!("too few captured-side points ({}) to measure the repeatability floor", points.len());
    }
    let growth: Vec<f64> =
        points.windows(2).map(|pair| (pair[1].1 - pair[0].1) / (pair[0].0 / pair[1].0).ln()).collect();
    let mut sorted = growth.clone();
    sorted.sort_by(|a, b| a.partial_cmp(b).expect("finite growth"));
    let median = sorted[sorted.len() / 2];
    if !(median > 0.0) {
        bail!("resolution time does not grow as the offset shrinks; no floor can be measured");
    }
    let Some(start) = growth.iter().position(|&g| g >= 0.5 * median) else {
        bail!("no step of the captured side grows by half the median");
    };
    let stop = growth[start..].iter().position(|&g| !(g >= 0.5 * median)).map_or(growth.len(), |i| start + i);
    Ok(points[stop].0)
}

/// What the nominal column holds for a kind of cell.
pub fn nominal_name(kind: Kind) -> &'static str {
    match kind {
        Kind::Flipflop => "t_CQ",
        Kind::Latch => "t_DQ",
    }
}

fn levels(edge: Edge, vdd: f64) -> (f64, f64) {
    match edge {
        Edge::Rise => (0.0, vdd),
        Edge::Fall => (vdd, 0.0),
    }
}

/// Clock to Q of a flip-flop's nominal run, data settled long before the capture event.
pub fn flipflop_nominal(nominal: &Transient, edge: Edge, vdd: f64) -> Result<f64> {
    let (old, new) = levels(edge, vdd);
    if (nominal.q_at_capture - old).abs() > 0.1 * vdd {
        bail!("Q is {:.3} V at the capture event; the starting sequence must leave it at the old data", nominal.q_at_capture);
    }
    if !nominal.captured || (nominal.q_end - new).abs() > 0.1 * vdd {
        bail!("the nominal run did not capture the new data");
    }
    nominal.t_q.ok_or_else(|| anyhow!("Q never crossed in the nominal run"))
}

/// Transparent D to Q delay t_DQ of a latch's nominal run. The data edge comes while
/// the latch is open, so Q must cross exactly once after it, before the closing
/// edge, and nothing may follow the closing edge. `data` is the data edge's
/// threshold crossing, from the capture event.
pub fn latch_nominal(nominal: &Transient, edge: Edge, vdd: f64, data: f64) -> Result<f64> {
    let (old, new) = levels(edge, vdd);
    let Some(start) = nominal.q_at_data else { bail!("the latch's nominal run printed no Q level at the data edge") };
    if (start - old).abs() > 0.1 * vdd {
        bail!("Q is {start:.3} V when the data edge starts; the starting sequence must leave it at the old data");
    }
    let (Some(first), Some(last)) = (nominal.t_first, nominal.t_last) else {
        bail!("Q never crossed after the data edge in the latch's nominal run");
    };
    if (last - first).abs() > 1e-15 {
        bail!("Q crossed more than once after the data edge in the latch's nominal run ({:.2} and {:.2} ps from the closing edge)", first * 1e12, last * 1e12);
    }
    if first >= 0.0 || nominal.t_q.is_some() {
        bail!("Q crossed {:.2} ps after the closing edge in the latch's nominal run; it must follow D while the latch is open", first * 1e12);
    }
    if !nominal.captured || (nominal.q_end - new).abs() > 0.1 * vdd || (nominal.q_at_capture - new).abs() > 0.1 * vdd {
        bail!("the latch's nominal run did not hold the new data across the closing edge");
    }
    let delay = first - data;
    if !(delay > 0.0) {
        bail!("Q crossed {:.2} ps before the data edge in the latch's nominal run", -delay * 1e12);
    }
    Ok(delay)
}

/// The nominal of a task from its nominal run: t_CQ of a flip-flop, t_DQ of a latch.
pub fn nominal_delay(task: &Task, nominal: &Transient) -> Result<f64> {
    let vdd = task.corner.vdd();
    match task.cell.kind {
        Kind::Flipflop => flipflop_nominal(nominal, task.edge, vdd),
        Kind::Latch => {
            let data = meta_bench(task)?.data_crossing(T_CAPTURE - NOMINAL_LEAD) - T_CAPTURE;
            latch_nominal(nominal, task.edge, vdd, data)
        }
    }
}

/// A side's unheld points at or above ten times the floor.
fn judged(points: &[SweepPoint], side: Side, floor: f64) -> Vec<&SweepPoint> {
    points.iter().filter(|p| p.side == side && !p.held_out && p.delta.abs() >= FLOOR_MARGIN * floor).collect()
}

/// The window of a side whose late Q events are too few in a row to fit, taken from the
/// storage nodes: c = c_res + d_Q, with d_Q the mean delay from t_res to Q's return at
/// the deepest MIN_SIDE_POINTS offsets that show it. Q must cross after the storage
/// nodes there, or it does not follow the loop. The fitted points run up from the
/// deepest offset while Q returns within the held-out bound of that line. `points` are
/// the side's unheld points at or above ten times the floor. Returns d_Q and the fitted points.
pub fn storage_window(points: &[&SweepPoint], c_res: Option<f64>, tau: f64, floor: f64, tcq_nom: f64) -> Result<(f64, Vec<Sample>)> {
    let Some(c_res) = c_res else { bail!("the side's storage nodes have no intercept") };
    let mut deepest_first: Vec<&SweepPoint> = points.to_vec();
    deepest_first.sort_by(|a, b| a.delta.abs().total_cmp(&b.delta.abs()));
    let returns: Vec<(f64, f64)> = deepest_first
        .iter()
        .filter(|p| late(p, floor, tcq_nom))
        .filter_map(|p| p.t_res.map(|t_res| (p.delta, p.t_q.expect("late points cross") - t_res)))
        .take(fit::MIN_SIDE_POINTS)
        .collect();
    if returns.len() < fit::MIN_SIDE_POINTS {
        bail!("only {} offsets show Q's return with a storage-node resolution time", returns.len());
    }
    if let Some((delta, d)) = returns.iter().find(|(_, d)| !(*d > 0.0)) {
        bail!("Q crosses {:.2} ps before the storage nodes resolve at δ = {delta:e} s, so it does not follow the loop", -d * 1e12);
    }
    let d_q = returns.iter().map(|r| r.1).sum::<f64>() / returns.len() as f64;
    let mut fitted = Vec::new();
    for point in deepest_first {
        let predicted = c_res + d_q - tau * point.delta.abs().ln();
        match point.t_q.filter(|_| late(point, floor, tcq_nom)) {
            Some(t) if (t - predicted).abs() <= verify::bound(t) => fitted.push(Sample { delta: point.delta, side: point.side, t }),
            _ => break,
        }
    }
    if fitted.len() < fit::MIN_SIDE_POINTS {
        bail!("the line from the storage nodes meets Q's return within the held-out bound at only {} offsets up from the deepest", fitted.len());
    }
    Ok((d_q, fitted))
}

/// Turns one task's sweep output into its table row and points. The nominal delay
/// comes from the full-length first run of the balance search.
pub fn analyse_sweep(task: &Task, balance: f64, tcq_nom: f64, output: &Output, run_id: &str, qualified: &[f64; 2]) -> Result<(Row, Vec<SweepPoint>)> {
    let vdd = task.corner.vdd();

    // Runs that resolve to the wrong side lie below the floor. They keep no
    // times and lift the floor above themselves.
    let offsets = sweep_offsets();
    let mut points = Vec::new();
    let mut wrong_side: f64 = 0.0;
    for (index, (delta, held)) in offsets.iter().enumerate() {
        let transient = read_transient(output, index + 1, vdd)?;
        let side = Side::of(*delta);
        let wrong = transient.captured != (side == Side::Captured);
        if wrong {
            wrong_side = wrong_side.max(delta.abs());
        }
        if !wrong && transient.t_res.is_none() && delta.abs() < EARLY_RESOLUTION {
            bail!("storage nodes were apart before the capture event at δ = {delta:e} s");
        }
        points.push(SweepPoint {
            delta: *delta,
            side,
            t_q: if wrong { None } else { transient.t_q },
            t_res: if wrong { None } else { transient.t_res },
            held_out: *held,
            in_fit: false,
            residual: None,
        });
    }

    // repeatability floor on the captured side
    let captured: Vec<(f64, f64)> = points
        .iter()
        .filter(|p| p.side == Side::Captured)
        .filter_map(|p| p.t_res.map(|t| (p.delta.abs(), t)))
        .collect();
    let mut floor = repeatability_floor(&captured)?;
    if wrong_side > 0.0 {
        let above = magnitudes().into_iter().rev().map(|m| m.0).find(|&m| m > wrong_side * 1.001);
        let Some(above) = above else { bail!("even the largest offset resolved to the wrong side") };
        floor = floor.max(above);
    }

    // τ from the storage nodes, both sides
    let mut storage = Vec::new();
    let mut medians = Vec::new();
    for side in [Side::Captured, Side::Missed] {
        let candidates: Vec<(f64, f64)> = points
            .iter()
            .filter(|p| p.side == side && !p.held_out && p.delta.abs() >= FLOOR_MARGIN * floor)
            .filter_map(|p| p.t_res.map(|t| (p.delta, t)))
            .collect();
        let reference = median_slope(&candidates)?;
        medians.push(reference);
        for index in linear_run(&candidates, reference) {
            storage.push(Sample { delta: candidates[index].0, side, t: candidates[index].1 });
        }
    }
    let tau = fit::fit(&storage).context("storage-node fit")?.tau;
    let resolution = fit::intercepts(&storage, tau).context("storage-node intercepts")?;

    // Windows from Q's last crossing with τ held. The runs follow the loop's
    // median local slope, because they must not depend on the fit itself.
    let loop_slope = medians.iter().sum::<f64>() / medians.len() as f64;
    let mut samples = Vec::new();
    let mut from_storage: Vec<(Side, f64, Vec<Sample>)> = Vec::new();
    for side in [Side::Captured, Side::Missed] {
        let candidates: Vec<(f64, f64)> = points
            .iter()
            .filter(|p| p.side == side && late(p, floor, tcq_nom))
            .map(|p| (p.delta, p.t_q.expect("late points cross")))
            .collect();
        if candidates.is_empty() {
            continue;
        }
        let mut run: Vec<Sample> = linear_run(&candidates, loop_slope).into_iter().map(|i| Sample { delta: candidates[i].0, side, t: candidates[i].1 }).collect();
        run.sort_by(|a, b| a.delta.abs().total_cmp(&b.delta.abs()));
        let range = stated_range(&run, tau)?;
        if run.len() >= fit::MIN_SIDE_POINTS && range.len() < fit::MIN_SIDE_POINTS {
            bail!(
                "the {} side's fitted line misses the held-out bound at its deepest offsets, so it holds in no range of {} offsets (τ {:.2} ps, {} late points in a row)",
                side.name(),
                fit::MIN_SIDE_POINTS,
                tau * 1e12,
                run.len()
            );
        }
        if range.len() < run.len() {
            println!(
                "  {}: the {} side's range ends at {:e} s, below {:e} s, where the fitted line misses the held-out bound",
                task.tag(),
                side.name(),
                range.last().expect("a range of three or more").delta.abs(),
                run[range.len()].delta.abs()
            );
        }
        if range.len() >= fit::MIN_SIDE_POINTS {
            samples.extend(range);
            continue;
        }
        // too few in a row to fit: the window from the storage nodes
        match storage_window(&judged(&points, side, floor), resolution.intercept(side), tau, floor, tcq_nom) {
            Ok((d_q, fitted)) => {
                println!(
                    "  {}: Q crosses late at {} offsets on the {} side, too few in a row to fit; window from the storage nodes, d_Q {:.2} ps, {} offsets within the bound",
                    task.tag(),
                    candidates.len(),
                    side.name(),
                    d_q * 1e12,
                    fitted.len()
                );
                from_storage.push((side, d_q, fitted));
            }
            Err(reason) => println!(
                "  {}: Q crosses late at {} offsets on the {} side, too few in a row to fit, and the storage nodes give no window: {reason:#}; unmodelled up to its latest crossing",
                task.tag(),
                candidates.len(),
                side.name()
            ),
        }
    }
    let fitted = if samples.is_empty() { None } else { Some(fit::intercepts(&samples, tau)?) };
    let storage_side = |side: Side| from_storage.iter().find(|s| s.0 == side);
    let intercept = |side: Side| match storage_side(side) {
        Some((_, d_q, _)) => resolution.intercept(side).map(|c_res| c_res + d_q),
        None => fitted.as_ref().and_then(|f| f.intercept(side)),
    };
    let fitted_points = |side: Side| -> Vec<Sample> {
        match storage_side(side) {
            Some((_, _, fitted)) => fitted.clone(),
            None => samples.iter().filter(|s| s.side == side).copied().collect(),
        }
    };
    let all_fitted: Vec<Sample> = [Side::Captured, Side::Missed].into_iter().flat_map(fitted_points).collect();
    let tau_output = fit::fit(&all_fitted).context("free fit to Q's last crossings")?.tau;
    for point in points.iter_mut() {
        point.in_fit = all_fitted.iter().any(|s| s.delta == point.delta);
        if point.in_fit {
            let c = intercept(point.side).expect("a fitted side has an intercept");
            point.residual = point.t_q.map(|t| t - (c - tau * point.delta.abs().ln()));
        }
    }
    let residuals: Vec<f64> = points.iter().filter_map(|p| p.residual).collect();
    let residual_rms = (residuals.iter().map(|r| r * r).sum::<f64>() / residuals.len() as f64).sqrt();

    // stated ranges of t_CQ, each side placed by its own line or, without a window, by Q
    let deepest_judged = magnitudes().into_iter().map(|m| m.0).filter(|&m| m >= FLOOR_MARGIN * floor).fold(f64::INFINITY, f64::min);
    let mut ranges = Vec::new();
    for side in [Side::Captured, Side::Missed] {
        let judged = judged(&points, side, floor);
        let side_ranges = match intercept(side) {
            Some(c) => {
                let line: Vec<ranges::Point> =
                    judged.iter().map(|p| ranges::Point { magnitude: p.delta.abs(), predicted: c - tau * p.delta.abs().ln(), measured: p.t_q }).collect();
                let inside: Vec<f64> = fitted_points(side).iter().map(|s| s.delta.abs()).collect();
                ranges::windowed(&line, &inside, tcq_nom, c - tau * deepest_judged.ln())
            }
            None => {
                let crossings: Vec<f64> = judged.iter().filter(|p| late(p, floor, tcq_nom)).filter_map(|p| p.t_q).collect();
                ranges::windowless(&crossings, tcq_nom)
            }
        };
        ranges.push(side_ranges.with_context(|| format!("the stated ranges of the {} side", side.name()))?);
    }
    let ranges_missed = ranges.pop().expect("two sides");
    let ranges_captured = ranges.pop().expect("two sides");

    let w = |c: Option<f64>| c.map(|c| fit::window(c, tcq_nom, tau)).unwrap_or(0.0);
    let (w_captured, w_missed) = (w(intercept(Side::Captured)), w(intercept(Side::Missed)));
    let range = |side: Side| {
        let magnitudes: Vec<f64> = fitted_points(side).iter().map(|s| s.delta.abs()).collect();
        if magnitudes.is_empty() {
            (None, None)
        } else {
            (
                Some(magnitudes.iter().copied().fold(f64::INFINITY, f64::min)),
                Some(magnitudes.iter().copied().fold(0.0, f64::max)),
            )
        }
    };
    let (fit_captured_min, fit_captured_max) = range(Side::Captured);
    let (fit_missed_min, fit_missed_max) = range(Side::Missed);
    let d_q = |side: Side| storage_side(side).map(|s| s.1);
    let row = Row {
        cell: task.cell.name.clone(),
        corner: task.corner.name.clone(),
        temp_c: task.temp,
        edge: task.edge.to_string(),
        vdd,
        cload: task.cload,
        t_b: -balance,
        floor,
        tcq_nom,
        nominal: nominal_name(task.cell.kind).into(),
        tau,
        c_captured: intercept(Side::Captured),
        c_missed: intercept(Side::Missed),
        w_captured,
        w_missed,
        t_w: w_captured + w_missed,
        t_setup: None,
        t_hold: None,
        t_mw: None,
        fit_captured_min,
        fit_captured_max,
        fit_missed_min,
        fit_missed_max,
        c_res_captured: resolution.c_captured,
        c_res_missed: resolution.c_missed,
        d_q_captured: d_q(Side::Captured),
        d_q_missed: d_q(Side::Missed),
        ranges_captured,
        ranges_missed,
        fit_points: all_fitted.len(),
        residual_rms,
        tau_output,
        tau_slave: None,
        fall_slave: None,
        t_b_slave: None,
        floor_slave: None,
        fit_slave_min: None,
        fit_slave_max: None,
        c_slave_captured: None,
        c_slave_missed: None,
        ranges_slave_captured: None,
        ranges_slave_missed: None,
        extrapolated: task.temp < qualified[0] || task.temp > qualified[1],
        run_id: run_id.to_string(),
    };
    Ok((row, points))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn sweep_point(delta: f64, t_q: Option<f64>, held_out: bool) -> SweepPoint {
        SweepPoint { delta, side: Side::of(delta), t_q, t_res: None, held_out, in_fit: false, residual: None }
    }

    #[test]
    fn late_region_edges() {
        let floor = 1e-19;
        let nominal = 200e-12;
        // just inside and just outside the floor margin
        assert!(late(&sweep_point(-1.0001e-18, Some(300e-12), false), floor, nominal));
        assert!(!late(&sweep_point(-0.9999e-18, Some(300e-12), false), floor, nominal));
        // just past and just short of 20 % pushout
        assert!(late(&sweep_point(-1e-15, Some(240.01e-12), false), floor, nominal));
        assert!(!late(&sweep_point(-1e-15, Some(239.99e-12), false), floor, nominal));
        // held out or no crossing
        assert!(!late(&sweep_point(-1e-15, Some(300e-12), true), floor, nominal));
        assert!(!late(&sweep_point(-1e-15, None, false), floor, nominal));
    }

    fn curve(tau: f64, magnitudes: &[f64]) -> Vec<(f64, f64)> {
        magnitudes.iter().map(|&m| (-m, -tau * m.ln())).collect()
    }

    #[test]
    fn linear_run_drops_a_bent_end_in_either_order() {
        let magnitudes = [1e-11, 1e-12, 1e-13, 1e-14, 1e-15, 1e-16];
        let mut points = curve(60e-12, &magnitudes);
        // bend the largest offset by 30 % of a decade step
        points[0].1 += 0.3 * 60e-12 * 10f64.ln();
        let run = linear_run(&points, 60e-12);
        assert_eq!(run, vec![1, 2, 3, 4, 5]);
        points.reverse();
        let run = linear_run(&points, 60e-12);
        assert_eq!(run.len(), 5);
        assert!(!run.contains(&5));
    }

    /// Six captured-side points on t = c − τ ln|δ| from 1e-18 to 1e-13 s, the top one
    /// moved later by the share `past` of the held-out bound, as its own residual.
    fn bent_top(past: f64) -> Vec<Sample> {
        let (tau, n) = (60e-12, 6.0);
        let magnitudes = [1e-18, 1e-17, 1e-16, 1e-15, 1e-14, 1e-13];
        let c = 300e-12 + tau * 1e-13f64.ln();
        let mut points: Vec<Sample> = magnitudes.iter().map(|&m| Sample { delta: -m, side: Side::Captured, t: c - tau * m.ln() }).collect();
        // the fit with τ held takes 1/n of the move into c, so the residual is (n − 1)/n of it
        let share = verify::BOUND_PCT / 100.0 * past;
        let moved = share * 300e-12 / ((n - 1.0) / n - share);
        points[5].t += moved;
        points
    }

    #[test]
    fn a_range_ends_below_a_top_point_just_past_the_bound_in_either_order() {
        let tau = 60e-12;
        for past in [1.001, 0.999] {
            for reversed in [false, true] {
                let mut points = bent_top(past);
                if reversed {
                    points.reverse();
                }
                let kept = stated_range(&points, tau).unwrap();
                let top = kept.iter().map(|p| p.delta.abs()).fold(0.0, f64::max);
                let expected = if past > 1.0 { 1e-14 } else { 1e-13 };
                assert_eq!(top, expected, "past {past}, reversed {reversed}");
                assert_eq!(kept.len(), if past > 1.0 { 5 } else { 6 });
                // every kept point meets the bound on the refitted line
                let fitted = fit::intercepts(&kept, tau).unwrap();
                assert!(kept.iter().zip(&fitted.residuals).all(|(p, r)| r.abs() <= verify::bound(p.t)));
            }
        }
    }

    #[test]
    fn a_range_refits_until_every_point_inside_meets_the_bound() {
        // Top two later by 40 and 30 ps: on the first line only the top misses (28.3 ps
        // against 17.0), and on the refitted line the second does (24.0 against 23.4).
        let tau = 60e-12;
        let mut points = bent_top(0.0);
        points[5].t += 40e-12;
        points[4].t += 30e-12;
        let kept = stated_range(&points, tau).unwrap();
        assert_eq!(kept.iter().map(|p| p.delta.abs()).fold(0.0, f64::max), 1e-15);
        // a τ fitted against log10 leaves no offset inside the bound at the deep end
        assert!(stated_range(&bent_top(0.0), tau * 10f64.ln()).unwrap().is_empty());
        // too few left is returned as it is, a garbled point fails
        assert_eq!(stated_range(&points[..2], tau).unwrap().len(), 2);
        points[2].t = f64::NAN;
        assert!(stated_range(&points, tau).is_err());
    }

    /// Missed-side points ten a decade from 1e-20 to 1e-22 s on t_res = c_res − τ ln|δ|,
    /// with Q returning `d_q` after t_res below 4e-21 s and not at all above.
    fn returns(d_q: f64) -> (Vec<SweepPoint>, f64, f64) {
        let (tau, c_res) = (65e-12, -1.5e-9);
        let points = (0..=20)
            .map(|k| {
                let delta = 1e-20 * 10f64.powf(-k as f64 / 10.0);
                let t_res = c_res - tau * delta.ln();
                let t_q = (delta < 4e-21).then_some(t_res + d_q);
                SweepPoint { delta, side: Side::Missed, t_q, t_res: Some(t_res), held_out: false, in_fit: false, residual: None }
            })
            .collect();
        (points, tau, c_res)
    }

    #[test]
    fn a_window_from_the_storage_nodes_against_a_hand_calculation() {
        let (points, tau, c_res) = returns(30e-12);
        let judged: Vec<&SweepPoint> = points.iter().collect();
        let (d_q, fitted) = storage_window(&judged, Some(c_res), tau, 1e-23, 177e-12).unwrap();
        assert!((d_q - 30e-12).abs() < 1e-18);
        // every point with Q's return, 3.98e-21 s down to 1e-22 s
        assert_eq!(fitted.len(), 17);
        // W = exp((c_res + d_Q − t_CQ,nom)/τ) = exp((−1500 + 30 − 177)/65) = 9.900e-12 s
        let window = fit::window(c_res + d_q, 177e-12, tau);
        assert!((window / 9.900e-12 - 1.0).abs() < 1e-3, "{window:e}");

        // Q 1 ps late only at the deepest three moves d_Q by 1 ps; one far off stops the range
        let mut late = points.clone();
        for point in late.iter_mut().rev().take(3) {
            point.t_q = point.t_q.map(|t| t + 1e-12);
        }
        let judged: Vec<&SweepPoint> = late.iter().collect();
        assert!((storage_window(&judged, Some(c_res), tau, 1e-23, 177e-12).unwrap().0 - 31e-12).abs() < 1e-18);
        let mut off = points.clone();
        off[12].t_q = off[12].t_q.map(|t| t - 200e-12);
        let judged: Vec<&SweepPoint> = off.iter().collect();
        assert_eq!(storage_window(&judged, Some(c_res), tau, 1e-23, 177e-12).unwrap().1.len(), 8);
    }

    #[test]
    fn no_window_from_the_storage_nodes_where_q_leads_them_or_returns_too_rarely() {
        let (points, tau, c_res) = returns(-30e-12);
        let judged: Vec<&SweepPoint> = points.iter().collect();
        let err = storage_window(&judged, Some(c_res), tau, 1e-23, 177e-12).unwrap_err().to_string();
        assert!(err.contains("does not follow the loop"), "{err}");
        let (points, ..) = returns(30e-12);
        let judged: Vec<&SweepPoint> = points.iter().take(6).collect();
        let err = storage_window(&judged, Some(c_res), tau, 1e-23, 177e-12).unwrap_err().to_string();
        assert!(err.contains("only 2 offsets show Q's return"), "{err}");
        let judged: Vec<&SweepPoint> = points.iter().collect();
        assert!(storage_window(&judged, None, tau, 1e-23, 177e-12).is_err());
    }

    #[test]
    fn linear_run_empty_when_nothing_follows_the_slope() {
        let points = curve(30e-12, &[1e-12, 1e-13, 1e-14]);
        assert!(linear_run(&points, 60e-12).is_empty());
    }

    #[test]
    fn median_slope_of_a_clean_curve_and_garbled_input() {
        let points = curve(65e-12, &[1e-13, 1e-14, 1e-15, 1e-16]);
        assert!((median_slope(&points).unwrap() - 65e-12).abs() < 1e-18);
        assert!(median_slope(&points[..2]).is_err());
        let mut bad = points.clone();
        bad[1].1 = f64::NAN;
        assert!(median_slope(&bad).is_err());
    }

    #[test]
    fn floor_where_growth_stops() {
        let tau = 65e-12;
        let mut points: Vec<(f64, f64)> = magnitudes().into_iter().take(12).map(|m| (m.0, -tau * m.0.ln())).collect();
        assert_eq!(repeatability_floor(&points).unwrap(), points.last().unwrap().0);
        // a bent top, as near nominal, is passed over
        points[0].1 = points[1].1 - 0.2 * tau;
        assert_eq!(repeatability_floor(&points).unwrap(), points.last().unwrap().0);
        // flat below the eighth point
        let flat = points[7].1;
        for p in points.iter_mut().skip(8) {
            p.1 = flat;
        }
        let expected = points[7].0;
        assert_eq!(repeatability_floor(&points).unwrap(), expected);
        points.reverse();
        assert_eq!(repeatability_floor(&points).unwrap(), expected);
        assert!(repeatability_floor(&points[..3]).is_err());
    }

    /// A latch's nominal run of rising D: Q crosses 150 ps after the data edge, 1 ns before closing.
    fn transparent(first: Option<f64>, last: Option<f64>) -> Transient {
        Transient { captured: true, q_at_capture: 1.2, q_end: 1.2, t_q: None, t_res: None, q_at_data: Some(0.0), t_first: first, t_last: last }
    }

    #[test]
    fn latch_nominal_is_the_one_crossing_before_the_closing_edge() {
        let data = -1e-9;
        let crossing = data + 150e-12;
        let nominal = transparent(Some(crossing), Some(crossing));
        assert!((latch_nominal(&nominal, Edge::Rise, 1.2, data).unwrap() - 150e-12).abs() < 1e-18);

        // a second crossing, a crossing after the closing edge, none at all
        let twice = transparent(Some(crossing), Some(crossing + 300e-12));
        assert!(latch_nominal(&twice, Edge::Rise, 1.2, data).unwrap_err().to_string().contains("more than once"));
        let late = Transient { t_q: Some(5e-12), ..transparent(Some(5e-12), Some(5e-12)) };
        assert!(latch_nominal(&late, Edge::Rise, 1.2, data).unwrap_err().to_string().contains("after the closing edge"));
        let none = transparent(None, None);
        assert!(latch_nominal(&none, Edge::Rise, 1.2, data).unwrap_err().to_string().contains("never crossed"));

        // Q not at the old level when D moves, or not holding the new one at the end
        let started = Transient { q_at_data: Some(1.2), ..nominal.clone() };
        assert!(latch_nominal(&started, Edge::Rise, 1.2, data).is_err());
        assert!(latch_nominal(&Transient { q_at_data: None, ..nominal.clone() }, Edge::Rise, 1.2, data).is_err());
        assert!(latch_nominal(&Transient { q_end: 0.0, captured: false, ..nominal.clone() }, Edge::Rise, 1.2, data).is_err());

        // the same run read as falling D has Q starting at the wrong level
        assert!(latch_nominal(&nominal, Edge::Fall, 1.2, data).is_err());
        let falling = Transient { q_at_capture: 0.0, q_end: 0.0, captured: true, q_at_data: Some(1.2), ..nominal };
        assert!((latch_nominal(&falling, Edge::Fall, 1.2, data).unwrap() - 150e-12).abs() < 1e-18);
    }

    #[test]
    fn flipflop_nominal_needs_the_crossing_after_the_capture_event() {
        let run = Transient { captured: true, q_at_capture: 0.0, q_end: 1.2, t_q: Some(200e-12), t_res: Some(150e-12), q_at_data: None, t_first: None, t_last: None };
        assert_eq!(flipflop_nominal(&run, Edge::Rise, 1.2).unwrap(), 200e-12);
        assert!(flipflop_nominal(&Transient { t_q: None, ..run.clone() }, Edge::Rise, 1.2).is_err());
        assert!(flipflop_nominal(&run, Edge::Fall, 1.2).is_err());
    }

    #[test]
    fn point_results_read_back_and_fail_when_unresolved() {
        let mut output = Output::default();
        output.values.insert("p3_dend".into(), -1.19);
        output.values.insert("p3_qcap".into(), 1.2);
        output.values.insert("p3_qend".into(), 1.2);
        output.values.insert("p3_tres".into(), 2.5e-9);
        let point = read_transient(&output, 3, 1.2).unwrap();
        assert!(!point.captured && point.t_q.is_none());
        assert!((point.t_res.unwrap() - 0.5e-9).abs() < 1e-21);
        output.values.insert("p3_dend".into(), 0.3);
        assert!(read_transient(&output, 3, 1.2).unwrap_err().to_string().contains("not resolved"));
        assert!(read_transient(&output, 4, 1.2).is_err());
    }
}
