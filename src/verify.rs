//! The held-out gate, which judges the written table alone.

use crate::cell::{load_cells, Edge};
use crate::constraint::gate::{judge_between, measure_between, read_library_file, BetweenPoint};
use crate::corner::load_corners;
use crate::kit::Kit;
use crate::meta::analysis::read_transient;
use crate::meta::{heldout_sessions, Task};
use crate::pool;
use crate::session::Output;
use crate::sweep::{numbered_offsets, sweep_offsets, Side, FLOOR_MARGIN, PUSHOUT_END};
use crate::table::{self, Row};
use anyhow::{bail, ensure, Context, Result};
use std::path::Path;

/// 5 % or 2 ps, whichever is larger
pub const BOUND_PCT: f64 = 5.0;
pub const BOUND_ABS: f64 = 2e-12;
/// judged held-out points a row needs
pub const MIN_JUDGED: usize = 3;

pub fn bound(measured: f64) -> f64 {
    (measured.abs() * BOUND_PCT / 100.0).max(BOUND_ABS)
}

/// The written prediction: t_CQ(δ) = t_CQ,nom + τ ln(W_side / |δ|).
pub fn predict_tcq(row: &Row, side: Side, delta: f64) -> Option<f64> {
    let window = side_window(row, side);
    (window > 0.0).then(|| row.tcq_nom + row.tau * (window / delta.abs()).ln())
}

fn side_window(row: &Row, side: Side) -> f64 {
    match side {
        Side::Captured => row.w_captured,
        Side::Missed => row.w_missed,
    }
}

#[derive(Debug, Clone, PartialEq)]
pub enum Outcome {
    Judged { predicted: f64, measured: f64, error: f64, bound: f64 },
    /// side without a window: Q must show no late event
    NoLateEvent { measured: Option<f64> },
    OutsideRegion,
    /// below the offset where the row says its late events go unmodelled
    Unmodelled,
    /// below ten times the floor
    BelowFloor,
}

pub fn judge(row: &Row, delta: f64, t_q: Option<f64>) -> Result<Outcome> {
    let side = Side::of(delta);
    match predict_tcq(row, side, delta) {
        None if row.unmodelled_below(side).is_some_and(|below| delta.abs() < below) => Ok(Outcome::Unmodelled),
        None => {
            if let Some(t) = t_q {
                if t > (1.0 + PUSHOUT_END) * row.tcq_nom {
                    bail!(
                        "Q makes a late crossing {:.2} ps after the capture event at δ = {delta:e} s, on a side written with no window",
                        t * 1e12
                    );
                }
            }
            Ok(Outcome::NoLateEvent { measured: t_q })
        }
        Some(_) if row.fit_region(side).is_none_or(|(low, high)| delta.abs() < low || delta.abs() > high) => {
            Ok(Outcome::OutsideRegion)
        }
        Some(predicted) => {
            let Some(measured) = t_q else {
                bail!("Q never crossed after the capture event at δ = {delta:e} s, where the table predicts {:.2} ps", predicted * 1e12);
            };
            let error = (measured - predicted).abs();
            Ok(Outcome::Judged { predicted, measured, error, bound: bound(measured) })
        }
    }
}

/// Held-out offsets of the sweep schedule that the gate would judge on each side
/// with a window: above ten times the floor and inside the side's stated range.
/// It reads the schedule alone, never a held-out result.
pub fn judgeable(row: &Row) -> Vec<(Side, usize)> {
    windowed_sides(row)
        .map(|side| {
            let count = sweep_offsets()
                .into_iter()
                .filter(|(delta, held)| *held && Side::of(*delta) == side && delta.abs() >= FLOOR_MARGIN * row.floor && in_region(row, side, *delta))
                .count();
            (side, count)
        })
        .collect()
}

/// The side with the fewest judgeable held-out offsets, the captured side on a tie.
pub fn fewest_judgeable(row: &Row) -> Option<(Side, usize)> {
    judgeable(row).into_iter().reduce(|fewest, next| if next.1 < fewest.1 { next } else { fewest })
}

fn windowed_sides(row: &Row) -> impl Iterator<Item = Side> + '_ {
    [Side::Captured, Side::Missed].into_iter().filter(|side| side_window(row, *side) > 0.0)
}

fn in_region(row: &Row, side: Side, delta: f64) -> bool {
    row.fit_region(side).is_some_and(|(low, high)| delta.abs() >= low && delta.abs() <= high)
}

/// Every side with a window needs MIN_JUDGED judged points inside its stated range.
pub fn enough_judged(row: &Row, held: &[f64], outcomes: &[Outcome]) -> Result<()> {
    ensure!(held.len() == outcomes.len(), "{} held-out offsets but {} outcomes", held.len(), outcomes.len());
    for side in windowed_sides(row) {
        let judged = held
            .iter()
            .zip(outcomes)
            .filter(|(delta, outcome)| Side::of(**delta) == side && matches!(outcome, Outcome::Judged { .. }))
            .count();
        if judged < MIN_JUDGED {
            let region = row.fit_region(side).map_or("none".to_string(), |(low, high)| format!("{low:.3e} to {high:.3e} s"));
            bail!(
                "only {judged} held-out points lie in the {} side's stated range ({region}), fewer than the {MIN_JUDGED} the gate judges",
                side.name()
            );
        }
    }
    Ok(())
}

/// The worst judged point as (index, error/bound). It fails when none was judged.
pub fn worst(outcomes: &[Outcome]) -> Result<(usize, f64)> {
    let mut worst: Option<(usize, f64)> = None;
    for (index, outcome) in outcomes.iter().enumerate() {
        if let Outcome::Judged { error, bound, .. } = outcome {
            let ratio = error / bound;
            if !ratio.is_finite() {
                bail!("held-out point {index} has a non-finite error");
            }
            if worst.is_none_or(|(_, w)| ratio > w) {
                worst = Some((index, ratio));
            }
        }
    }
    worst.ok_or_else(|| anyhow::anyhow!("no held-out point was judged"))
}

pub fn check_written_row(row: &Row) -> Result<()> {
    for (name, value) in [("t_CQ,nom", row.tcq_nom), ("τ", row.tau), ("T_W", row.t_w)] {
        if !(value.is_finite() && value > 0.0) {
            bail!("{name} of {} {} {} is {value}", row.cell, row.corner, row.edge);
        }
    }
    let sum = row.w_captured + row.w_missed;
    if ((row.t_w - sum) / sum).abs() > 1e-9 {
        bail!("T_W {:e} s is not the sum of the side windows {sum:e} s", row.t_w);
    }
    Ok(())
}

pub fn heldout_gate(root: &Path, kit: &Kit, table_path: &Path, jobs: usize) -> Result<()> {
    let rows = table::read_rows(table_path)?;
    let held = numbered_offsets(true);

    // every cell and corner of the table, resolved once
    let mut cell_names: Vec<String> = rows.iter().map(|r| r.cell.clone()).collect();
    let mut corner_names: Vec<String> = rows.iter().map(|r| r.corner.clone()).collect();
    for names in [&mut cell_names, &mut corner_names] {
        names.sort();
        names.dedup();
    }
    let cells = load_cells(root, kit, &cell_names)?;
    let (corners, _) = load_corners(root, kit, &corner_names)?;

    // the sweep's own set-aside sessions, rendered from the written row
    let mut sessions = Vec::new();
    let mut owners = Vec::new();
    for (index, row) in rows.iter().enumerate() {
        check_written_row(row)?;
        let cell = cells.iter().find(|c| c.name == row.cell).expect("loaded above");
        let corner = corners.iter().find(|c| c.name == row.corner).expect("loaded above");
        let edge: Edge = row.edge.parse()?;
        let task = Task { cell, corner, edge, temp: row.temp_c, cload: row.cload };
        for session in heldout_sessions(&task, row.t_b, row.tcq_nom, &root.join("build/runs/verify"))? {
            sessions.push(session);
            owners.push(index);
        }
    }
    let timed = pool::run_all(kit, &sessions, jobs, "held-out")?;
    let mut results = vec![Output::default(); rows.len()];
    let mut folders = vec![Vec::new(); rows.len()];
    for ((owner, timed), session) in owners.iter().zip(&timed).zip(&sessions) {
        results[*owner].values.extend(timed.output.values.iter().map(|(key, value)| (key.clone(), *value)));
        folders[*owner].push(session.dir.display().to_string());
    }

    let mut failures = Vec::new();
    let mut overall: Option<(String, f64)> = None;
    let deltas: Vec<f64> = held.iter().map(|(_, delta)| *delta).collect();
    for ((row, output), folders) in rows.iter().zip(&results).zip(&folders) {
        let label = format!("{} {} {} C D {}", row.cell, row.corner, row.temp_c, row.edge);
        match judge_row(row, &held, output) {
            Ok((outcomes, lines)) => {
                println!("{label} (run id {}):", row.run_id);
                for line in lines {
                    println!("  {line}");
                }
                if let Err(err) = enough_judged(row, &deltas, &outcomes) {
                    failures.push(format!("{label}: {err}"));
                    continue;
                }
                let (index, ratio) = worst(&outcomes)?;
                println!("  worst point δ = {:e} s at {:.2} of its bound", deltas[index], ratio);
                if overall.as_ref().is_none_or(|(_, w)| ratio > *w) {
                    overall = Some((format!("{label} δ = {:e} s", deltas[index]), ratio));
                }
                if ratio > 1.0 {
                    failures.push(format!("{label}: held-out error {:.2} times the bound at δ = {:e} s", ratio, deltas[index]));
                }
            }
            Err(err) => failures.push(format!("{label}: {err:#} (run folders {})", folders.join(", "))),
        }
    }
    if let Some((where_, ratio)) = &overall {
        println!("worst held-out point: {where_}, {ratio:.3} of the bound (5 % or 2 ps)");
    }
    if !failures.is_empty() {
        bail!("held-out gate failed:\n  {}", failures.join("\n  "));
    }
    println!("held-out gate passed on {} rows", rows.len());
    Ok(())
}

/// Fresh setup and hold searches between the grid points of every library
/// that the table names, against bilinear interpolation of the written tables.
pub fn between_gate(root: &Path, kit: &Kit, table_path: &Path, liberty: &Path, jobs: usize) -> Result<()> {
    let rows = table::read_rows(table_path)?;
    let mut pairs: Vec<(String, String, f64)> = rows.iter().map(|r| (r.cell.clone(), r.corner.clone(), r.cload)).collect();
    pairs.sort_by(|a, b| (&a.0, &a.1).cmp(&(&b.0, &b.1)));
    pairs.dedup_by(|a, b| a.0 == b.0 && a.1 == b.1);

    let mut judged = Vec::new();
    for (cell_name, corner_name, load) in &pairs {
        let cells = load_cells(root, kit, std::slice::from_ref(cell_name))?;
        let (corners, _) = load_corners(root, kit, std::slice::from_ref(corner_name))?;
        let (cell, corner) = (&cells[0], &corners[0]);
        let path = liberty.join(corner_name).join(format!("{cell_name}.lib"));
        let library = read_library_file(&path)?;
        ensure!(
            library.cell == *cell_name && library.corner == *corner_name,
            "{} holds {} at {}, not {cell_name} at {corner_name}",
            path.display(),
            library.cell,
            library.corner
        );
        let histories = crate::constraint::history::committed(root, cell_name, corner_name, true)?;
        let points = measure_between(kit, cell, corner, &library, *load, &histories, &root.join("build/runs/verify"), jobs)?;
        println!("{cell_name} at {corner_name}, setup and hold between the grid points:");
        for point in &points {
            println!("  {point}");
        }
        judged.extend(points.into_iter().map(|p| (format!("{cell_name} at {corner_name}"), p)));
    }
    let points: Vec<BetweenPoint> = judged.iter().map(|(_, p)| p.clone()).collect();
    let worst = judge_between(&points).context("setup and hold gate failed")?;
    println!("worst setup or hold point between the grid: {} {}, {:.3} ps of 2 ps", judged[worst].0, points[worst].timing_type, points[worst].error() * 1e12);
    println!("setup and hold gate passed on {} points", points.len());
    Ok(())
}

/// Judges the set-aside points, by their numbers in the sweep.
fn judge_row(row: &Row, held: &[(usize, f64)], output: &Output) -> Result<(Vec<Outcome>, Vec<String>)> {
    let mut outcomes = Vec::new();
    let mut lines = Vec::new();
    for (number, delta) in held {
        let transient = read_transient(output, *number, row.vdd)?;
        let outcome = if delta.abs() < FLOOR_MARGIN * row.floor {
            Outcome::BelowFloor
        } else if transient.captured != (Side::of(*delta) == Side::Captured) {
            bail!("the run at δ = {delta:e} s resolved to the other side of the written balance point");
        } else {
            judge(row, *delta, transient.t_q).with_context(|| format!("held-out point δ = {delta:e} s"))?
        };
        lines.push(match &outcome {
            Outcome::Judged { predicted, measured, error, bound } => format!(
                "δ = {delta:+.3e} s: measured {:.3} ps, predicted {:.3} ps, error {:.3} ps (bound {:.3} ps)",
                measured * 1e12,
                predicted * 1e12,
                error * 1e12,
                bound * 1e12
            ),
            Outcome::NoLateEvent { measured } => match measured {
                Some(t) => format!("δ = {delta:+.3e} s: no window on this side, Q settles at {:.3} ps", t * 1e12),
                None => format!("δ = {delta:+.3e} s: no window on this side, Q does not cross"),
            },
            Outcome::OutsideRegion => format!("δ = {delta:+.3e} s: outside the stated range, not judged"),
            Outcome::Unmodelled => format!("δ = {delta:+.3e} s: in the range the row marks unmodelled, not judged"),
            Outcome::BelowFloor => format!("δ = {delta:+.3e} s: below ten times the floor, not judged"),
        });
        outcomes.push(outcome);
    }
    Ok((outcomes, lines))
}

#[cfg(test)]
mod tests {
    use super::*;

    /// The report's synthetic row with the figures these tests reason about.
    fn gate_row() -> Row {
        let mut row = crate::table::tests::sample_row("sg13g2_dfrbp_1", 25.0, "rise");
        row.tcq_nom = 200e-12;
        row.tau = 60e-12;
        row.c_captured = Some(row.tcq_nom + row.tau * 1e-11f64.ln());
        row.c_missed = None;
        row.w_captured = 1e-11;
        row.w_missed = 0.0;
        row.t_w = 1e-11;
        row.fit_captured_min = Some(1e-16);
        row.fit_captured_max = Some(1e-12);
        row.fit_missed_min = None;
        row.fit_missed_max = None;
        row.floor = 1e-17;
        row
    }

    fn judged(outcome: Outcome) -> (f64, f64) {
        match outcome {
            Outcome::Judged { error, bound, .. } => (error, bound),
            other => panic!("not judged: {other:?}"),
        }
    }

    #[test]
    fn judgeable_counts_held_out_offsets_inside_the_stated_range() {
        // held out: 2.154 times 1e-13, 1e-14, 1e-15 and 1e-16 s lie in 1e-16 to 1e-12 s
        let mut r = gate_row();
        assert_eq!(judgeable(&r), vec![(Side::Captured, 4)]);
        // just past the lowest one, then the floor taking another
        r.fit_captured_min = Some(2.16e-16);
        assert_eq!(judgeable(&r), vec![(Side::Captured, 3)]);
        r.floor = 2.16e-16;
        assert_eq!(judgeable(&r), vec![(Side::Captured, 2)]);
        // a side with no window has nothing to judge
        let mut r = gate_row();
        r.c_captured = None;
        r.w_captured = 0.0;
        assert!(judgeable(&r).is_empty() && fewest_judgeable(&r).is_none());
    }

    /// The gate row with a missed-side window over 1e-21 to `top` s as well.
    fn two_sided(top: f64) -> Row {
        let mut r = gate_row();
        r.floor = 1e-23;
        r.c_missed = Some(r.tcq_nom + r.tau * 1e-13f64.ln());
        r.w_missed = 1e-13;
        r.t_w = r.w_captured + r.w_missed;
        r.fit_missed_min = Some(1e-21);
        r.fit_missed_max = Some(top);
        r
    }

    #[test]
    fn the_side_with_fewest_judgeable_offsets_is_named_in_either_order() {
        // below 5e-21 s the missed side holds 3.162e-21 and 1.585e-21 s, the captured side four
        let r = two_sided(5e-21);
        assert_eq!(judgeable(&r), vec![(Side::Captured, 4), (Side::Missed, 2)]);
        assert_eq!(fewest_judgeable(&r), Some((Side::Missed, 2)));
        let r = two_sided(1e-12);
        assert_eq!(judgeable(&r), vec![(Side::Captured, 4), (Side::Missed, 11)]);
        assert_eq!(fewest_judgeable(&r), Some((Side::Captured, 4)));
    }

    /// Outcomes at `held` offsets: judged inside each side's range, else outside it.
    fn outcomes_for(row: &Row, held: &[f64]) -> Vec<Outcome> {
        held.iter()
            .map(|delta| {
                if in_region(row, Side::of(*delta), *delta) {
                    Outcome::Judged { predicted: 3e-10, measured: 3e-10, error: 0.0, bound: 1.5e-11 }
                } else {
                    Outcome::OutsideRegion
                }
            })
            .collect()
    }

    #[test]
    fn a_range_with_fewer_than_three_judged_points_fails_the_gate_by_name() {
        let held = [-2.154e-13, -2.154e-14, -2.154e-15, 2.154e-20, 3.162e-21, 1.585e-21];
        // three judged on each side passes
        let r = two_sided(5e-21);
        let mut widened = r.clone();
        widened.fit_missed_max = Some(3e-20);
        assert!(enough_judged(&widened, &held, &outcomes_for(&widened, &held)).is_ok());
        // two on the missed side fail, though the row holds five in all
        let err = enough_judged(&r, &held, &outcomes_for(&r, &held)).unwrap_err().to_string();
        assert!(err.contains("only 2 held-out points lie in the missed side's stated range (1.000e-21 to 5.000e-21 s)"), "{err}");
        // the same with the captured side short
        let mut short = widened.clone();
        short.fit_captured_max = Some(1e-13);
        let err = enough_judged(&short, &held, &outcomes_for(&short, &held)).unwrap_err().to_string();
        assert!(err.contains("only 2 held-out points lie in the captured side's"), "{err}");
        // outcomes that do not match the offsets
        assert!(enough_judged(&widened, &held[..5], &outcomes_for(&widened, &held)).is_err());
    }

    #[test]
    fn prediction_is_nominal_plus_tau_log_window_over_offset() {
        let r = gate_row();
        // |δ| = W/e gives exactly one τ of pushout
        let delta = -r.w_captured / std::f64::consts::E;
        assert!((predict_tcq(&r, Side::Captured, delta).unwrap() - 260e-12).abs() < 1e-18);
    }

    #[test]
    fn just_past_five_percent_fails() {
        let r = gate_row();
        let delta = -1e-14;
        let predicted = predict_tcq(&r, Side::Captured, delta).unwrap();
        // measured m with |m − p| = 5.01 % of m
        let measured = predicted / (1.0 - 0.0501);
        let (error, bound) = judged(judge(&r, delta, Some(measured)).unwrap());
        assert!(bound > BOUND_ABS && error > bound);
        let measured = predicted / (1.0 - 0.0499);
        let (error, bound) = judged(judge(&r, delta, Some(measured)).unwrap());
        assert!(error < bound);
    }

    #[test]
    fn just_past_two_picoseconds_fails_where_that_is_larger() {
        let mut r = gate_row();
        r.tcq_nom = 10e-12;
        r.tau = 1e-12;
        let delta = -1e-12;
        let predicted = predict_tcq(&r, Side::Captured, delta).unwrap();
        assert!(predicted * 0.05 < BOUND_ABS);
        let (error, bound) = judged(judge(&r, delta, Some(predicted + 2.01e-12)).unwrap());
        assert!(bound == BOUND_ABS && error > bound);
        let (error, bound) = judged(judge(&r, delta, Some(predicted + 1.99e-12)).unwrap());
        assert!(error < bound);
    }

    #[test]
    fn worst_point_from_unequal_errors_in_both_orders() {
        let small = Outcome::Judged { predicted: 0.0, measured: 1e-10, error: 1e-12, bound: 5e-12 };
        let large = Outcome::Judged { predicted: 0.0, measured: 1e-10, error: 4e-12, bound: 5e-12 };
        assert_eq!(worst(&[small.clone(), large.clone()]).unwrap().0, 1);
        assert_eq!(worst(&[large, small]).unwrap().0, 0);
    }

    #[test]
    fn nothing_judged_fails() {
        assert!(worst(&[Outcome::OutsideRegion]).is_err());
    }

    #[test]
    fn late_event_on_a_side_without_window_fails() {
        let r = gate_row();
        assert!(judge(&r, 1e-14, Some(400e-12)).is_err());
        assert_eq!(judge(&r, 1e-14, None).unwrap(), Outcome::NoLateEvent { measured: None });
    }

    #[test]
    fn unmodelled_range_is_not_judged_but_a_late_event_above_it_fails() {
        let mut r = gate_row();
        r.unmodelled_missed = Some(4.6e-21);
        assert_eq!(judge(&r, 2.1e-21, Some(1.6e-9)).unwrap(), Outcome::Unmodelled);
        assert!(judge(&r, 4.7e-21, Some(1.6e-9)).is_err());
        assert!(judge(&r, 4.7e-21, None).is_ok());
    }

    #[test]
    fn missing_crossing_where_a_window_is_written_fails() {
        assert!(judge(&gate_row(), -1e-14, None).is_err());
    }

    #[test]
    fn window_sum_must_match_t_w() {
        let mut r = gate_row();
        r.t_w = 2e-11;
        assert!(check_written_row(&r).is_err());
        r.t_w = 1e-11;
        r.tau = f64::NAN;
        assert!(check_written_row(&r).is_err());
    }
}
