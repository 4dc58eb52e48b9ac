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
use crate::ranges::Claim;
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
    let window = row.window(side);
    (window > 0.0).then(|| row.tcq_nom + row.tau * (window / delta.abs()).ln())
}

/// What a judged time was measured on
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Witness {
    Q,
    /// t_res + d_Q, a window from the storage nodes
    Storage,
}

#[derive(Debug, Clone, PartialEq)]
pub enum Outcome {
    /// in a fitted range, against the line
    Judged { predicted: f64, measured: f64, error: f64, bound: f64, witness: Witness },
    /// in a conservative range, or a late crossing in a side's range of no late event:
    /// `error` is how far Q lies past the claimed time, zero where it does not
    OneSided { claimed: f64, measured: Option<f64>, error: f64, bound: f64 },
    /// side without a window: Q makes no late event
    NoLateEvent { measured: Option<f64> },
    OutsideRegion,
    /// in a range the row marks unmodelled
    Unmodelled,
    /// below ten times the floor
    BelowFloor,
    /// resolved to the other side of the written balance point
    WrongSide,
}

impl Outcome {
    /// error over bound, for the outcomes that are judged
    pub fn ratio(&self) -> Option<f64> {
        match self {
            Outcome::Judged { error, bound, .. } | Outcome::OneSided { error, bound, .. } => Some(error / bound),
            _ => None,
        }
    }
}

fn is_late(row: &Row, t: f64) -> bool {
    t > (1.0 + PUSHOUT_END) * row.tcq_nom
}

pub fn judge(row: &Row, delta: f64, t_q: Option<f64>, t_res: Option<f64>) -> Result<Outcome> {
    let side = Side::of(delta);
    let ranges = row.ranges(side);
    let Some(predicted) = predict_tcq(row, side, delta) else {
        // a side without a window is placed by Q's own crossing
        let Some(t) = t_q.filter(|t| is_late(row, *t)) else { return Ok(Outcome::NoLateEvent { measured: t_q }) };
        return match ranges.find(t).map(|r| (r.claim, r.from)) {
            Some((Claim::Unmodelled, _)) => Ok(Outcome::Unmodelled),
            Some((Claim::NoEvent, from)) => Ok(Outcome::OneSided { claimed: from, measured: Some(t), error: t - from, bound: bound(t) }),
            _ => bail!("Q makes a late crossing {:.2} ps after the capture event at δ = {delta:e} s, on a side written with no window and outside its stated ranges", t * 1e12),
        };
    };
    match ranges.find(predicted).map(|r| r.claim) {
        None => Ok(Outcome::OutsideRegion),
        Some(Claim::Unmodelled) => Ok(Outcome::Unmodelled),
        Some(Claim::NoEvent) => bail!("the {} side has a window and a range of no late event", side.name()),
        Some(Claim::Conservative(_)) => {
            let error = t_q.map_or(0.0, |m| (m - predicted).max(0.0));
            Ok(Outcome::OneSided { claimed: predicted, measured: t_q, error, bound: bound(t_q.unwrap_or(predicted)) })
        }
        Some(Claim::Fitted) => {
            let on_q = |measured: f64| Outcome::Judged { predicted, measured, error: (measured - predicted).abs(), bound: bound(measured), witness: Witness::Q };
            match row.d_q(side) {
                None => {
                    let Some(measured) = t_q else {
                        bail!("Q never crossed after the capture event at δ = {delta:e} s, where the table predicts {:.2} ps", predicted * 1e12);
                    };
                    Ok(on_q(measured))
                }
                Some(d_q) => {
                    let Some(t_res) = t_res else { bail!("the storage nodes never resolved after the capture event at δ = {delta:e} s") };
                    let measured = t_res + d_q;
                    let storage = Outcome::Judged { predicted, measured, error: (measured - predicted).abs(), bound: bound(measured), witness: Witness::Storage };
                    // and on Q wherever Q shows its return
                    Ok(match t_q.filter(|t| is_late(row, *t)).map(on_q) {
                        Some(q) if q.ratio() > storage.ratio() => q,
                        _ => storage,
                    })
                }
            }
        }
    }
}

/// Held-out offsets of the sweep schedule that the gate would judge on each side
/// with a window: above ten times the floor, with the line's time in a fitted range.
/// It reads the schedule alone, never a held-out result.
pub fn judgeable(row: &Row) -> Vec<(Side, usize)> {
    windowed_sides(row)
        .map(|side| {
            let count = sweep_offsets()
                .into_iter()
                .filter(|(delta, held)| *held && Side::of(*delta) == side && delta.abs() >= FLOOR_MARGIN * row.floor && in_fitted_range(row, side, *delta))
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
    [Side::Captured, Side::Missed].into_iter().filter(|side| row.window(*side) > 0.0)
}

fn in_fitted_range(row: &Row, side: Side, delta: f64) -> bool {
    predict_tcq(row, side, delta).and_then(|t| row.ranges(side).find(t)).is_some_and(|r| r.claim == Claim::Fitted)
}

fn fitted_spans(row: &Row, side: Side) -> String {
    let ranges: Vec<String> = row.ranges(side).fitted().map(|r| format!("{:.2} to {:.2} ps", r.from * 1e12, r.to * 1e12)).collect();
    if ranges.is_empty() {
        "none".to_string()
    } else {
        ranges.join(", ")
    }
}

/// Every side with a window needs MIN_JUDGED judged points in its fitted ranges.
pub fn enough_judged(row: &Row, held: &[f64], outcomes: &[Outcome]) -> Result<()> {
    ensure!(held.len() == outcomes.len(), "{} held-out offsets but {} outcomes", held.len(), outcomes.len());
    for side in windowed_sides(row) {
        let judged = held
            .iter()
            .zip(outcomes)
            .filter(|(delta, outcome)| Side::of(**delta) == side && matches!(outcome, Outcome::Judged { .. }))
            .count();
        if judged < MIN_JUDGED {
            bail!(
                "only {judged} held-out points lie in the {} side's fitted range of t_CQ ({}), fewer than the {MIN_JUDGED} the gate judges",
                side.name(),
                fitted_spans(row, side)
            );
        }
    }
    Ok(())
}

/// Held-out runs that resolved to the other side of the written balance point, by
/// their largest offset: the balance point is off by at least that much.
pub fn wrong_side(held: &[f64], outcomes: &[Outcome]) -> Option<String> {
    let wrong: Vec<f64> = held.iter().zip(outcomes).filter(|(_, o)| **o == Outcome::WrongSide).map(|(d, _)| *d).collect();
    let largest = wrong.iter().copied().reduce(|a, b| if b.abs() > a.abs() { b } else { a })?;
    Some(format!(
        "the written balance point is off by more than {:e} s: {} held-out runs resolved to the other side of it, the farthest at δ = {largest:e} s",
        largest.abs(),
        wrong.len()
    ))
}

/// The worst judged point as (index, error/bound). It fails when none was judged.
pub fn worst(outcomes: &[Outcome]) -> Result<(usize, f64)> {
    let mut worst: Option<(usize, f64)> = None;
    for (index, outcome) in outcomes.iter().enumerate() {
        if let Some(ratio) = outcome.ratio() {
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
    let label = format!("{} {} {} C D {}", row.cell, row.corner, row.temp_c, row.edge);
    for (name, value) in [("t_CQ,nom", row.tcq_nom), ("τ", row.tau), ("T_W", row.t_w)] {
        if !(value.is_finite() && value > 0.0) {
            bail!("{name} of {label} is {value}");
        }
    }
    let sum = row.w_captured + row.w_missed;
    if ((row.t_w - sum) / sum).abs() > 1e-9 {
        bail!("T_W {:e} s is not the sum of the side windows {sum:e} s", row.t_w);
    }
    for side in [Side::Captured, Side::Missed] {
        let window = row.window(side);
        ensure!(window >= 0.0 && window.is_finite(), "{label}: the {} side's window is {window:e} s", side.name());
        ensure!(
            (window > 0.0) == row.side_intercept(side).is_some(),
            "{label}: the {} side has a window of {window:e} s but {} intercept",
            side.name(),
            if window > 0.0 { "no" } else { "an" }
        );
        if let Some(d_q) = row.d_q(side) {
            let Some(c_res) = row.storage_intercept(side) else { bail!("{label}: the {} side has a d_Q but no storage-node intercept", side.name()) };
            let Some(c) = row.side_intercept(side) else { bail!("{label}: the {} side has a d_Q but no intercept", side.name()) };
            ensure!(((c_res + d_q - c) / row.tau).abs() < 1e-9, "{label}: the {} side's intercept is not c_res + d_Q", side.name());
        }
        row.ranges(side).check(row.tcq_nom, window > 0.0).with_context(|| format!("{label}: the stated ranges of the {} side", side.name()))?;
    }
    Ok(())
}

/// The written table, every row checked before anything is simulated.
pub fn read_checked(table_path: &Path) -> Result<Vec<Row>> {
    let rows = table::read_rows(table_path)?;
    for row in &rows {
        check_written_row(row).with_context(|| format!("{}", table_path.display()))?;
    }
    Ok(rows)
}

pub fn heldout_gate(root: &Path, kit: &Kit, table_path: &Path, jobs: usize) -> Result<()> {
    let rows = read_checked(table_path)?;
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
                if let Some(wrong) = wrong_side(&deltas, &outcomes) {
                    failures.push(format!("{label}: {wrong}"));
                    continue;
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
    let rows = read_checked(table_path)?;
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
            Outcome::WrongSide
        } else {
            judge(row, *delta, transient.t_q, transient.t_res).with_context(|| format!("held-out point δ = {delta:e} s"))?
        };
        lines.push(match &outcome {
            Outcome::Judged { predicted, measured, error, bound, witness } => format!(
                "δ = {delta:+.3e} s: measured {:.3} ps{}, predicted {:.3} ps, error {:.3} ps (bound {:.3} ps)",
                measured * 1e12,
                match witness {
                    Witness::Q => "",
                    Witness::Storage => " on t_res + d_Q",
                },
                predicted * 1e12,
                error * 1e12,
                bound * 1e12
            ),
            Outcome::OneSided { claimed, measured, error, bound } => format!(
                "δ = {delta:+.3e} s: {}, claimed no later than {:.3} ps, past it by {:.3} ps (bound {:.3} ps, one-sided)",
                measured.map_or("Q does not cross".to_string(), |m| format!("measured {:.3} ps", m * 1e12)),
                claimed * 1e12,
                error * 1e12,
                bound * 1e12
            ),
            Outcome::WrongSide => format!("δ = {delta:+.3e} s: resolved to the other side of the written balance point"),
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
    use crate::ranges::Ranges;

    /// The line's time of a side at offset `m`.
    fn line(row: &Row, side: Side, m: f64) -> f64 {
        predict_tcq(row, side, m).unwrap()
    }

    /// Unmodelled from the nominal, then fitted over |δ| from `high` down to `low`.
    fn fitted_ranges(row: &Row, side: Side, low: f64, high: f64) -> Ranges {
        let (from, to) = (line(row, side, high), line(row, side, low));
        format!("unmodelled:{:e}:{from:e} fitted:{from:e}:{to:e}", row.tcq_nom).parse().unwrap()
    }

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
        row.ranges_captured = fitted_ranges(&row, Side::Captured, 1e-16, 1e-12);
        row.ranges_missed = "none:2e-10:inf".parse().unwrap();
        row
    }

    fn judged(outcome: Outcome) -> (f64, f64) {
        match outcome {
            Outcome::Judged { error, bound, .. } => (error, bound),
            other => panic!("not judged: {other:?}"),
        }
    }

    #[test]
    fn judgeable_counts_held_out_offsets_inside_the_fitted_range() {
        // held out: 2.154 times 1e-13, 1e-14, 1e-15 and 1e-16 s lie in 1e-16 to 1e-12 s
        let mut r = gate_row();
        assert_eq!(judgeable(&r), vec![(Side::Captured, 4)]);
        // just past the lowest one, then the floor taking another
        r.ranges_captured = fitted_ranges(&r, Side::Captured, 2.16e-16, 1e-12);
        assert_eq!(judgeable(&r), vec![(Side::Captured, 3)]);
        r.floor = 2.16e-16;
        assert_eq!(judgeable(&r), vec![(Side::Captured, 2)]);
        // a side with no window has nothing to judge
        let mut r = gate_row();
        r.c_captured = None;
        r.w_captured = 0.0;
        assert!(judgeable(&r).is_empty() && fewest_judgeable(&r).is_none());
    }

    /// The gate row with a missed-side window fitted over 1e-21 to `top` s as well.
    fn two_sided(top: f64) -> Row {
        let mut r = gate_row();
        r.floor = 1e-23;
        r.c_missed = Some(r.tcq_nom + r.tau * 1e-13f64.ln());
        r.w_missed = 1e-13;
        r.t_w = r.w_captured + r.w_missed;
        r.ranges_missed = fitted_ranges(&r, Side::Missed, 1e-21, top);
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

    /// Outcomes at `held` offsets: judged inside each side's fitted range, else outside it.
    fn outcomes_for(row: &Row, held: &[f64]) -> Vec<Outcome> {
        held.iter()
            .map(|delta| {
                if in_fitted_range(row, Side::of(*delta), *delta) {
                    Outcome::Judged { predicted: 3e-10, measured: 3e-10, error: 0.0, bound: 1.5e-11, witness: Witness::Q }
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
        let widened = two_sided(3e-20);
        assert!(enough_judged(&widened, &held, &outcomes_for(&widened, &held)).is_ok());
        // two on the missed side fail, though the row holds five in all
        let err = enough_judged(&r, &held, &outcomes_for(&r, &held)).unwrap_err().to_string();
        assert!(err.contains("only 2 held-out points lie in the missed side's fitted range of t_CQ (1208.67 to 1305.24 ps)"), "{err}");
        // the same with the captured side short
        let mut short = widened.clone();
        short.ranges_captured = fitted_ranges(&short, Side::Captured, 1e-16, 1e-13);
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
        let (error, bound) = judged(judge(&r, delta, Some(measured), None).unwrap());
        assert!(bound > BOUND_ABS && error > bound);
        let measured = predicted / (1.0 - 0.0499);
        let (error, bound) = judged(judge(&r, delta, Some(measured), None).unwrap());
        assert!(error < bound);
    }

    #[test]
    fn just_past_two_picoseconds_fails_where_that_is_larger() {
        let mut r = gate_row();
        r.tcq_nom = 10e-12;
        r.tau = 1e-12;
        r.ranges_captured = format!("fitted:{:e}:1e-9", r.tcq_nom).parse().unwrap();
        let delta = -1e-12;
        let predicted = predict_tcq(&r, Side::Captured, delta).unwrap();
        assert!(predicted * 0.05 < BOUND_ABS);
        let (error, bound) = judged(judge(&r, delta, Some(predicted + 2.01e-12), None).unwrap());
        assert!(bound == BOUND_ABS && error > bound);
        let (error, bound) = judged(judge(&r, delta, Some(predicted + 1.99e-12), None).unwrap());
        assert!(error < bound);
    }

    #[test]
    fn a_point_just_inside_and_just_outside_the_fitted_range() {
        let r = gate_row();
        let far = line(&r, Side::Captured, 1.0001e-12);
        assert!(far < r.ranges_captured.0[1].from);
        assert_eq!(judge(&r, -1.0001e-12, Some(far), None).unwrap(), Outcome::Unmodelled);
        assert!(matches!(judge(&r, -0.9999e-12, Some(far), None).unwrap(), Outcome::Judged { .. }));
        assert!(matches!(judge(&r, -0.9999e-16, Some(far), None).unwrap(), Outcome::OutsideRegion));
        assert!(matches!(judge(&r, -1.0001e-16, Some(far), None).unwrap(), Outcome::Judged { .. }));
    }

    #[test]
    fn a_conservative_range_is_judged_one_way() {
        let mut r = gate_row();
        let (top, bottom, deep) = (line(&r, Side::Captured, 1e-12), line(&r, Side::Captured, 1e-16), line(&r, Side::Captured, 1e-20));
        r.ranges_captured = format!("unmodelled:2e-10:{top:e} fitted:{top:e}:{bottom:e} conservative:{bottom:e}:{deep:e}:4e-10").parse().unwrap();
        let delta = -1e-18;
        let predicted = line(&r, Side::Captured, 1e-18);
        // far earlier, no crossing, just inside and just past the bound
        for (measured, passes) in [(Some(predicted - 300e-12), true), (None, true), (Some(predicted / 0.9501), true), (Some(predicted / 0.9499), false)] {
            let outcome = judge(&r, delta, measured, None).unwrap();
            assert!(matches!(outcome, Outcome::OneSided { .. }), "{outcome:?}");
            assert_eq!(outcome.ratio().unwrap() <= 1.0, passes, "{measured:?}: {outcome:?}");
        }
        assert_eq!(judge(&r, delta, Some(predicted - 300e-12), None).unwrap().ratio(), Some(0.0));
    }

    /// The gate row with a missed-side window from the storage nodes, d_Q = 30 ps, fitted
    /// from 1e-22 to 3e-21 s.
    fn storage_row() -> Row {
        let mut r = gate_row();
        r.floor = 1e-23;
        r.c_res_missed = Some(-1.5e-9);
        r.d_q_missed = Some(30e-12);
        r.c_missed = Some(-1.47e-9);
        r.w_missed = crate::fit::window(-1.47e-9, r.tcq_nom, r.tau);
        r.t_w = r.w_captured + r.w_missed;
        let (top, bottom) = (line(&r, Side::Missed, 3e-21), line(&r, Side::Missed, 1e-22));
        r.ranges_missed = format!("conservative:2e-10:{top:e} fitted:{top:e}:{bottom:e}").parse().unwrap();
        r
    }

    #[test]
    fn a_window_from_the_storage_nodes_is_judged_on_t_res_plus_d_q_and_on_q_by_the_worse() {
        let r = storage_row();
        check_written_row(&r).unwrap();
        let delta = 1e-21;
        let predicted = line(&r, Side::Missed, delta);
        // t_res on the line, Q 10 ps late
        let t_res = predicted - 30e-12;
        let (error, _) = judged(judge(&r, delta, Some(predicted + 10e-12), Some(t_res)).unwrap());
        assert!((error - 10e-12).abs() < 1e-18);
        // t_res 20 ps early, Q 10 ps late, in either order of size
        let outcome = judge(&r, delta, Some(predicted + 10e-12), Some(t_res - 20e-12)).unwrap();
        assert!(matches!(outcome, Outcome::Judged { witness: Witness::Storage, .. }), "{outcome:?}");
        let outcome = judge(&r, delta, Some(predicted + 30e-12), Some(t_res - 20e-12)).unwrap();
        assert!(matches!(outcome, Outcome::Judged { witness: Witness::Q, .. }), "{outcome:?}");
        // Q without its return is judged on the storage nodes alone, which must resolve
        let outcome = judge(&r, delta, None, Some(t_res - 20e-12)).unwrap();
        assert!((judged(outcome).0 - 20e-12).abs() < 1e-18);
        assert!(judge(&r, delta, None, None).is_err());
        // a d_Q that does not give the written intercept
        let mut wrong = r.clone();
        wrong.d_q_missed = Some(60e-12);
        assert!(check_written_row(&wrong).unwrap_err().to_string().contains("c_res + d_Q"));
        wrong.d_q_missed = Some(30e-12);
        wrong.c_res_missed = None;
        assert!(check_written_row(&wrong).is_err());
    }

    #[test]
    fn worst_point_from_unequal_errors_in_both_orders() {
        let small = Outcome::Judged { predicted: 0.0, measured: 1e-10, error: 1e-12, bound: 5e-12, witness: Witness::Q };
        let large = Outcome::OneSided { claimed: 0.0, measured: Some(1e-10), error: 4e-12, bound: 5e-12 };
        assert_eq!(worst(&[small.clone(), large.clone()]).unwrap().0, 1);
        assert_eq!(worst(&[large, small]).unwrap().0, 0);
    }

    #[test]
    fn nothing_judged_fails() {
        assert!(worst(&[Outcome::OutsideRegion]).is_err());
    }

    #[test]
    fn wrong_side_runs_name_the_farthest_in_either_order() {
        let held = [-2.154e-12, 2.154e-13, -2.154e-11];
        let outcomes = [Outcome::WrongSide, Outcome::WrongSide, Outcome::OutsideRegion];
        let text = wrong_side(&held, &outcomes).unwrap();
        assert!(text.contains("off by more than 2.154e-12 s: 2 held-out runs"), "{text}");
        let (mut held, mut outcomes) = (held.to_vec(), outcomes.to_vec());
        held.reverse();
        outcomes.reverse();
        assert!(wrong_side(&held, &outcomes).unwrap().contains("2.154e-12 s: 2"));
        assert!(wrong_side(&held, &[Outcome::BelowFloor, Outcome::OutsideRegion, Outcome::Unmodelled]).is_none());
    }

    #[test]
    fn a_late_event_on_a_side_without_window_is_judged_against_its_range_of_no_late_event() {
        let r = gate_row();
        // no late event anywhere on the missed side
        assert!(judge(&r, 1e-14, Some(400e-12), None).unwrap().ratio().unwrap() > 1.0);
        assert_eq!(judge(&r, 1e-14, None, None).unwrap(), Outcome::NoLateEvent { measured: None });
        assert_eq!(judge(&r, 1e-14, Some(230e-12), None).unwrap(), Outcome::NoLateEvent { measured: Some(230e-12) });
        // late events up to 1.6 ns are unmodelled, and one past it by the bound fails
        let mut r = gate_row();
        r.ranges_missed = "unmodelled:2e-10:1.6e-9 none:1.6e-9:inf".parse().unwrap();
        assert_eq!(judge(&r, 2.1e-21, Some(1.55e-9), None).unwrap(), Outcome::Unmodelled);
        assert!(judge(&r, 4.7e-21, Some(1.6e-9 / 0.9499), None).unwrap().ratio().unwrap() > 1.0);
        assert!(judge(&r, 4.7e-21, Some(1.6e-9 / 0.9501), None).unwrap().ratio().unwrap() < 1.0);
        assert!(judge(&r, 4.7e-21, None, None).is_ok());
    }

    #[test]
    fn missing_crossing_where_a_window_is_written_fails() {
        assert!(judge(&gate_row(), -1e-14, None, None).is_err());
    }

    #[test]
    fn window_sum_must_match_t_w() {
        let mut r = gate_row();
        check_written_row(&r).unwrap();
        r.t_w = 2e-11;
        assert!(check_written_row(&r).is_err());
        r.t_w = 1e-11;
        r.tau = f64::NAN;
        assert!(check_written_row(&r).is_err());
    }

    #[test]
    fn a_table_whose_window_has_no_range_or_a_garbled_one_fails_clearly() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("metastability.csv");
        let mut r = gate_row();
        table::write_rows(&path, std::slice::from_ref(&r)).unwrap();
        assert_eq!(read_checked(&path).unwrap().len(), 1);

        r.ranges_captured = Ranges::default();
        table::write_rows(&path, std::slice::from_ref(&r)).unwrap();
        let err = format!("{:#}", read_checked(&path).unwrap_err());
        assert!(err.contains("the stated ranges of the captured side: no stated range"), "{err}");

        let text = std::fs::read_to_string(&path).unwrap();
        let garbled = text.replace("none:2e-10:inf", "none:2e-10:in");
        assert_ne!(garbled, text);
        std::fs::write(&path, garbled).unwrap();
        let err = format!("{:#}", read_checked(&path).unwrap_err());
        assert!(err.contains("garbled row 2") && err.contains("'in' in range 'none:2e-10:in' is no number"), "{err}");
    }
}
