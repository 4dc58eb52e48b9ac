//! The slave loop of a flip-flop.
//!
//! The metastability bench holds the clock high, so its windows describe the master
//! loop alone. Here the clock falls while the master still hangs: the pass gate from
//! the master closes, the slave loop closes on the level it was handed, and the
//! slave's nodes resolve with the slave's own τ. The bench searches the data offset at
//! which the slave hangs and sweeps ε about it.

use super::analysis::{linear_run, median_slope, read_transient, repeatability_floor, stated_range, Transient};
use super::bench::{meta_bench, T_CAPTURE};
use super::{guarded_balance, Task, CHUNK, MARGIN_NOMINALS};
use crate::fit::{self, Sample};
use crate::kit::Kit;
use crate::ranges::{self, Ranges};
use crate::session::{Live, Output, Session};
use crate::sweep::{deepest, Side, FLOOR_MARGIN};
use crate::table::Row;
use anyhow::{bail, ensure, Context, Result};
use std::fs;
use std::io::Write;
use std::path::Path;

/// The clock falls where the master's storage-node line of the captured side reaches
/// this offset, so the master is inside its fitted range and still hangs.
pub const DEPTH: f64 = 1e-14;
/// half width of the slave search's bracket about the master's balance point; on
/// sg13g2_dfrbp_1 at typ the slave hangs a few fs from it
pub const BRACKET: f64 = 1e-12;
/// Largest offset of the slave sweep. On sg13g2_dfrbp_1 at typ Q's last crossing at 1e-15 s
/// came 91 ps before the line through the deeper offsets, where the handed-over level is
/// no longer linear in ε; the fit leaves such offsets out, and the stated ranges cover them.
pub const TOP: f64 = 1e-15;

/// Magnitudes of the slave sweep, three a decade from TOP to the master sweep's deepest offset.
pub fn magnitudes() -> Vec<f64> {
    let decades = (TOP / deepest()).log10();
    let steps = (3.0 * decades).round() as i32;
    (0..=steps).map(|j| TOP * 10f64.powf(-j as f64 / 3.0)).collect()
}

/// Offsets of the slave sweep, captured side first, numbered from 1 in this order.
pub fn offsets() -> Vec<f64> {
    let all = magnitudes();
    all.iter().map(|m| -m).chain(all.iter().copied()).collect()
}

/// Time of the clock's fall after the capture event for a task whose master row is
/// written: the captured side's storage-node line at DEPTH, to the picosecond.
pub fn fall_time(row: &Row) -> Result<f64> {
    let Some(c_res) = row.c_res_captured else {
        bail!("{} {} {}: the master has no storage-node intercept on the captured side", row.cell, row.corner, row.edge)
    };
    let fall = ((c_res - row.tau * DEPTH.ln()) * 1e12).round() / 1e12;
    ensure!(
        fall > row.tcq_nom,
        "{} {} {}: the master's line reaches {DEPTH:e} s at {:.1} ps, before the nominal {:.1} ps",
        row.cell,
        row.corner,
        row.edge,
        fall * 1e12,
        row.tcq_nom * 1e12
    );
    Ok(fall)
}

/// The slave balance point of one task: the offset from the capture event at which the
/// slave hangs, and the runs it took.
pub fn find_balance(kit: &Kit, task: &Task, row: &Row, dir: &Path) -> Result<(f64, usize)> {
    let fall = fall_time(row)?;
    let full = meta_bench(task)?.slave(fall)?;
    let bench = full.stopping(MARGIN_NOMINALS * row.tcq_nom);
    let mut live = Live::start(kit, dir, &full.deck("")?)?;
    let mut trace = fs::File::create(dir.join("trials.csv"))?;
    writeln!(trace, "offset_s,captured,t_res_s,t_end_s,width_s")?;
    let master = -row.t_b;
    guarded_balance(&mut live, &bench, &full, (master - BRACKET, master + BRACKET), 0, &mut trace)
}

/// Sweep sessions of one task about its slave balance point `offset` (from the capture event).
pub fn sweep_sessions(task: &Task, row: &Row, offset: f64, runs_dir: &Path) -> Result<Vec<Session>> {
    let bench = meta_bench(task)?.slave(fall_time(row)?)?.stopping(MARGIN_NOMINALS * row.tcq_nom);
    let numbered: Vec<(usize, f64)> = offsets().into_iter().enumerate().map(|(i, e)| (i + 1, e)).collect();
    numbered
        .chunks(CHUNK)
        .enumerate()
        .map(|(chunk, points)| Ok(Session::new(runs_dir, &format!("{}_slave{chunk}", task.tag()), bench.deck(&bench.numbered_script(T_CAPTURE + offset, points)?)?)))
        .collect()
}

/// What the slave sweep gives, as written into the task's row.
#[derive(Debug, Clone, PartialEq)]
pub struct SlaveLoop {
    pub tau: f64,
    pub fall: f64,
    pub t_b: f64,
    pub floor: f64,
    pub fit_min: f64,
    pub fit_max: f64,
    pub c_captured: Option<f64>,
    pub c_missed: Option<f64>,
    pub ranges_captured: Ranges,
    pub ranges_missed: Ranges,
}

impl SlaveLoop {
    pub fn write_into(&self, row: &mut Row) {
        row.tau_slave = Some(self.tau);
        row.fall_slave = Some(self.fall);
        row.t_b_slave = Some(self.t_b);
        row.floor_slave = Some(self.floor);
        row.fit_slave_min = Some(self.fit_min);
        row.fit_slave_max = Some(self.fit_max);
        row.c_slave_captured = self.c_captured;
        row.c_slave_missed = self.c_missed;
        row.ranges_slave_captured = Some(self.ranges_captured.clone());
        row.ranges_slave_missed = Some(self.ranges_missed.clone());
    }
}

/// One slave sweep point: ε, and the run with times from the capture event.
#[derive(Debug, Clone)]
pub struct SlavePoint {
    pub epsilon: f64,
    pub run: Transient,
}

/// Reads the slave sweep of one task from its merged output.
pub fn read_points(output: &Output, vdd: f64) -> Result<Vec<SlavePoint>> {
    offsets().into_iter().enumerate().map(|(i, epsilon)| Ok(SlavePoint { epsilon, run: read_transient(output, i + 1, vdd).with_context(|| format!("slave point at ε = {epsilon:e} s"))? })).collect()
}

/// τ_slave from the slave's nodes on both sides, over the longest run of offsets above
/// ten times the floor, after the fall, whose local slopes stay within 10 % of their
/// median; then each side's Q line with τ_slave held, where Q's last crossings after
/// the fall make at least three in a row within the held-out bound.
pub fn analyse(points: &[SlavePoint], fall: f64, ramp_end: f64, t_b: f64) -> Result<SlaveLoop> {
    let after = fall + ramp_end;
    let mut wrong_side: f64 = 0.0;
    for point in points {
        if point.run.captured != (point.epsilon < 0.0) {
            wrong_side = wrong_side.max(point.epsilon.abs());
        }
    }
    let right = |p: &&SlavePoint| p.run.captured == (p.epsilon < 0.0);
    let captured: Vec<(f64, f64)> =
        points.iter().filter(right).filter(|p| p.epsilon < 0.0).filter_map(|p| p.run.t_res.filter(|&t| t > after).map(|t| (p.epsilon.abs(), t))).collect();
    let mut floor = repeatability_floor(&captured).context("the slave sweep's captured side")?;
    if wrong_side > 0.0 {
        let Some(above) = magnitudes().into_iter().rev().find(|&m| m > wrong_side * 1.001) else {
            bail!("even the largest slave offset resolved to the wrong side")
        };
        floor = floor.max(above);
    }
    let judged = |side: Side| -> Vec<&SlavePoint> {
        points.iter().filter(right).filter(|p| Side::of(p.epsilon) == side && p.epsilon.abs() >= FLOOR_MARGIN * floor).collect()
    };

    let mut storage = Vec::new();
    for side in [Side::Captured, Side::Missed] {
        let candidates: Vec<(f64, f64)> = judged(side).iter().filter_map(|p| p.run.t_res.filter(|&t| t > after).map(|t| (p.epsilon, t))).collect();
        let reference = median_slope(&candidates).with_context(|| format!("the slave's {} side", side.name()))?;
        for index in linear_run(&candidates, reference) {
            storage.push(Sample { delta: candidates[index].0, side, t: candidates[index].1 });
        }
    }
    let tau = fit::fit(&storage).context("slave-node fit")?.tau;
    let magnitudes: Vec<f64> = storage.iter().map(|s| s.delta.abs()).collect();
    let fit_min = magnitudes.iter().copied().fold(f64::INFINITY, f64::min);
    let fit_max = magnitudes.iter().copied().fold(0.0, f64::max);

    let deepest_judged = points.iter().map(|p| p.epsilon.abs()).filter(|&m| m >= FLOOR_MARGIN * floor).fold(f64::INFINITY, f64::min);
    let mut intercepts = Vec::new();
    let mut side_ranges = Vec::new();
    for side in [Side::Captured, Side::Missed] {
        let judged = judged(side);
        let late: Vec<(f64, f64)> = judged.iter().filter_map(|p| p.run.t_q.filter(|&t| t > after).map(|t| (p.epsilon, t))).collect();
        let run: Vec<Sample> = if late.len() >= 2 { linear_run(&late, tau).into_iter().map(|i| Sample { delta: late[i].0, side, t: late[i].1 }).collect() } else { Vec::new() };
        let range = stated_range(&run, tau)?;
        if range.len() >= fit::MIN_SIDE_POINTS {
            let c = fit::intercepts(&range, tau)?.intercept(side).expect("a fitted side");
            let line: Vec<ranges::Point> =
                judged.iter().map(|p| ranges::Point { magnitude: p.epsilon.abs(), predicted: c - tau * p.epsilon.abs().ln(), measured: p.run.t_q.filter(|&t| t > after) }).collect();
            let inside: Vec<f64> = range.iter().map(|s| s.delta.abs()).collect();
            side_ranges.push(ranges::windowed(&line, &inside, after, c - tau * deepest_judged.ln())?);
            intercepts.push(Some(c));
        } else {
            side_ranges.push(ranges::windowless(&late.iter().map(|l| l.1).collect::<Vec<_>>(), after)?);
            intercepts.push(None);
        }
    }
    let ranges_missed = side_ranges.pop().expect("two sides");
    let ranges_captured = side_ranges.pop().expect("two sides");
    Ok(SlaveLoop { tau, fall, t_b, floor, fit_min, fit_max, c_captured: intercepts[0], c_missed: intercepts[1], ranges_captured, ranges_missed })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::table::tests::sample_row;

    const TAU: f64 = 90e-12;
    const FALL: f64 = 560e-12;

    /// A canned slave sweep: the slave resolves on a line of 90 ps with its own intercept
    /// on each side, bent early at the top offsets, and below 1e-22 s the runs land at a
    /// fixed time. Q follows the slave 20 ps later on the captured side and never crosses
    /// on the missed side, as rising D on sg13g2_dfrbp_1.
    fn canned() -> Vec<SlavePoint> {
        offsets()
            .into_iter()
            .map(|epsilon| {
                let m = epsilon.abs().max(1e-22);
                let c = if epsilon < 0.0 { -2.40e-9 } else { -2.43e-9 };
                let bend = if m > 3e-16 { -40e-12 } else { 0.0 };
                let t_res = c - TAU * m.ln() + bend;
                let run = Transient {
                    captured: epsilon < 0.0,
                    q_at_capture: 0.0,
                    q_end: if epsilon < 0.0 { 1.2 } else { 0.0 },
                    t_q: (epsilon < 0.0).then_some(t_res + 20e-12),
                    t_res: Some(t_res),
                    q_at_data: None,
                    t_first: None,
                    t_last: None,
                };
                SlavePoint { epsilon, run }
            })
            .collect()
    }

    #[test]
    fn magnitudes_run_three_a_decade_from_the_top_to_the_deepest_offset() {
        let all = magnitudes();
        assert_eq!(all.len(), 25);
        assert_eq!(all[0], TOP);
        assert!((all.last().unwrap() / deepest() - 1.0).abs() < 1e-9);
        assert_eq!(offsets().len(), 50);
        assert!(offsets()[..25].iter().all(|e| *e < 0.0) && offsets()[25..].iter().all(|e| *e > 0.0));
    }

    #[test]
    fn a_canned_sweep_gives_its_tau_its_intercept_and_no_missed_window() {
        let fitted = analyse(&canned(), FALL, 15.5e-12, 93.7e-12).unwrap();
        assert!((fitted.tau - TAU).abs() < 1e-15, "τ {:e}", fitted.tau);
        assert!((fitted.c_captured.unwrap() - (-2.38e-9)).abs() < 1e-15, "{:?}", fitted.c_captured);
        assert_eq!(fitted.c_missed, None);
        let none = &fitted.ranges_missed.0;
        assert!(none.len() == 1 && none[0].claim == crate::ranges::Claim::NoEvent && none[0].from == FALL + 15.5e-12, "{}", fitted.ranges_missed);
        // the bent top lies outside the fit, and the floor where the runs stop growing
        assert!(fitted.fit_max < 3e-16 && fitted.fit_min >= 10.0 * fitted.floor, "{fitted:?}");
        assert_eq!(fitted.t_b, 93.7e-12);
    }

    #[test]
    fn a_run_that_resolves_to_the_wrong_side_lifts_the_floor_above_it() {
        let mut points = canned();
        let index = points.iter().position(|p| (p.epsilon + 1e-20).abs() < 1e-25).expect("a point at -1e-20 s");
        points[index].run.captured = false;
        let fitted = analyse(&points, FALL, 15.5e-12, 93.7e-12).unwrap();
        assert!(fitted.floor > 1e-20 && fitted.fit_min > 1e-19, "{fitted:?}");
    }

    #[test]
    fn resolution_before_the_fall_or_a_missing_point_fails() {
        // every run resolved before the clock fell: the master, not the slave
        let err = analyse(&canned(), 3e-9, 15.5e-12, 93.7e-12).unwrap_err();
        assert!(format!("{err:#}").contains("too few"), "{err:#}");
        let output = Output::default();
        assert!(read_points(&output, 1.2).is_err());
    }

    #[test]
    fn the_fall_comes_where_the_masters_line_reaches_its_depth_and_not_before_the_nominal() {
        let mut row = sample_row("sg13g2_dfrbp_1", 25.0, "rise");
        row.tau = 65.65e-12;
        row.c_res_captured = Some(-1.5526e-9);
        let fall = fall_time(&row).unwrap();
        assert!((fall - 564e-12).abs() < 1e-18, "{fall:e}");
        // a nominal just past the fall, and one just short of it
        row.tcq_nom = 564.1e-12;
        assert!(fall_time(&row).unwrap_err().to_string().contains("before the nominal"));
        row.tcq_nom = 563.9e-12;
        assert!(fall_time(&row).is_ok());
        row.c_res_captured = None;
        assert!(fall_time(&row).is_err());
    }
}
