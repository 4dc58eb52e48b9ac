//! Setup and hold between the grid points of a written library.

use super::bench::ConstraintPoint;
use super::{point_key, run_points, timing_type, ConstraintPoints, Found, Histories, Settings, EDGES};
use crate::arc::{Quantity, Role};
use crate::cell::Cell;
use crate::constraint::bench::Tolerance;
use crate::constraint::search::RESOLUTION;
use crate::corner::Corner;
use crate::delay::midpoint;
use crate::kit::Kit;
use crate::liberty::number;
use crate::lookup::{bilinear, WrittenLibrary};
use anyhow::{anyhow, bail, ensure, Result};
use std::fmt;
use std::path::Path;

/// Largest difference between a fresh search and the written table, s.
pub const BETWEEN_BOUND: f64 = 2e-12;

/// One point between the grid: the written table's bilinear value and a fresh search, s.
#[derive(Debug, Clone, PartialEq)]
pub struct BetweenPoint {
    pub label: String,
    pub pin: String,
    pub related_pin: String,
    pub timing_type: String,
    pub quantity: String,
    pub data_slew: f64,
    pub clock_slew: f64,
    pub table: f64,
    pub measured: f64,
}

impl BetweenPoint {
    pub fn error(&self) -> f64 {
        (self.measured - self.table).abs()
    }
}

impl fmt::Display for BetweenPoint {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        write!(
            f,
            "{} {} at {} {} and {} {} ({}): fresh search {:.3} ps, table {:.3} ps, {:.3} ps apart",
            self.timing_type,
            self.quantity,
            self.pin,
            number(self.data_slew).map_err(|_| fmt::Error)?,
            self.related_pin,
            number(self.clock_slew).map_err(|_| fmt::Error)?,
            self.label,
            self.measured * 1e12,
            self.table * 1e12,
            self.error() * 1e12
        )
    }
}

/// Points of an index pair to judge: the last interval of each axis on the other
/// axis's first point, and the midpoints of the first and of the last intervals of
/// both axes, off the grid in both.
pub fn between_slews(index_1: &[f64], index_2: &[f64]) -> Result<Vec<(f64, f64, &'static str)>> {
    ensure!(index_1.len() >= 2 && index_2.len() >= 2, "an index with fewer than two points has no interval to judge");
    let first = |index: &[f64]| midpoint(index[0], index[1]);
    let last = |index: &[f64]| midpoint(index[index.len() - 2], index[index.len() - 1]);
    Ok(vec![
        (last(index_1), index_2[0], "last D interval"),
        (index_1[0], last(index_2), "last clock interval"),
        (first(index_1), first(index_2), "first intervals of both"),
        (last(index_1), last(index_2), "last intervals of both"),
    ])
}

/// The point with the largest error, which must lie within BETWEEN_BOUND.
pub fn judge_between(points: &[BetweenPoint]) -> Result<usize> {
    let mut worst: Option<(usize, f64)> = None;
    for (index, point) in points.iter().enumerate() {
        let error = point.error();
        ensure!(error.is_finite(), "{} {} at ({}, {}) has no finite error", point.timing_type, point.quantity, point.data_slew, point.clock_slew);
        if worst.is_none_or(|(_, w)| error > w) {
            worst = Some((index, error));
        }
    }
    let Some((index, error)) = worst else { bail!("no setup or hold point was judged between the grid points") };
    let point = &points[index];
    ensure!(error <= BETWEEN_BOUND, "{point}, over {} ps", BETWEEN_BOUND * 1e12);
    Ok(index)
}

/// Fresh searches at the points between the grid of every setup and hold table of
/// a written flip-flop or latch library, each starting from the table's own value.
/// Each point is searched under every history of `histories` (the chosen ones and
/// the curve's next worst) and the more conservative value is judged.
#[allow(clippy::too_many_arguments)]
pub fn measure_between(kit: &Kit, cell: &Cell, corner: &Corner, library: &WrittenLibrary, load: f64, histories: &Histories, runs_dir: &Path, jobs: usize) -> Result<Vec<BetweenPoint>> {
    let mut wanted = Vec::new();
    let mut guesses = ConstraintPoints::default();
    let mut labels = Vec::new();
    for role in [Role::Setup, Role::Hold] {
        let timing_type = timing_type(cell, role)?;
        for edge in EDGES {
            let quantity = Quantity::constraint_of(edge).liberty_name();
            let table = library.constraint(&cell.data, &cell.clock, timing_type, quantity)?;
            for (data_slew, clock_slew, label) in between_slews(&table.index_1, &table.index_2)? {
                let value = bilinear(&table.index_1, &table.index_2, &table.values, data_slew, clock_slew)? * corner.time;
                let point = ConstraintPoint { role, edge, data_slew, clock_slew };
                guesses.values.insert(point_key(&point), Found { value, runs: 0, nominal: f64::NAN });
                wanted.push(point);
                labels.push((label, timing_type, quantity, value));
            }
        }
    }
    let found = run_points(kit, cell, corner, load, Settings::full(Tolerance::Constraint, RESOLUTION), histories, &wanted, &mut guesses, "between", runs_dir, jobs)?;
    Ok(wanted
        .iter()
        .zip(found)
        .zip(labels)
        .map(|((point, found), (label, timing_type, quantity, table))| BetweenPoint {
            label: label.to_string(),
            pin: cell.data.clone(),
            related_pin: cell.clock.clone(),
            timing_type: timing_type.to_string(),
            quantity: quantity.to_string(),
            data_slew: point.data_slew,
            clock_slew: point.clock_slew,
            table,
            measured: found.value,
        })
        .collect())
}

/// Reads one written library and names its cell and corner.
pub fn read_library_file(path: &Path) -> Result<WrittenLibrary> {
    let text = std::fs::read_to_string(path).map_err(|e| anyhow!("reading {}: {e}", path.display()))?;
    crate::lookup::read_written_library(&text).map_err(|e| anyhow!("{}: {e:#}", path.display()))
}

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;

    fn between(table: f64, measured: f64) -> BetweenPoint {
        BetweenPoint {
            label: "last D interval".into(),
            pin: "D".into(),
            related_pin: "GATE".into(),
            timing_type: "setup_falling".into(),
            quantity: "rise_constraint".into(),
            data_slew: 1.885,
            clock_slew: 0.0186,
            table,
            measured,
        }
    }

    #[test]
    fn just_past_two_picoseconds_fails() {
        judge_between(&[between(450.0 * PS, 451.999 * PS)]).unwrap();
        judge_between(&[between(450.0 * PS, 448.001 * PS)]).unwrap();
        let err = judge_between(&[between(450.0 * PS, 452.001 * PS)]).unwrap_err().to_string();
        assert!(err.contains("over 2 ps") && err.contains("last D interval") && err.contains("at D 1.885 and GATE 0.0186"), "{err}");
        assert!(judge_between(&[between(450.0 * PS, 447.999 * PS)]).is_err());
    }

    #[test]
    fn worst_between_point_from_unequal_errors_in_both_orders() {
        let small = between(100.0 * PS, 100.5 * PS);
        let large = between(100.0 * PS, 98.5 * PS);
        assert_eq!(judge_between(&[small.clone(), large.clone()]).unwrap(), 1);
        assert_eq!(judge_between(&[large, small]).unwrap(), 0);
    }

    #[test]
    fn nothing_judged_or_a_missing_value_fails() {
        assert!(judge_between(&[]).is_err());
        assert!(judge_between(&[between(100.0 * PS, f64::NAN)]).is_err());
    }

    #[test]
    fn between_slews_lie_off_the_grid_and_in_the_last_intervals() {
        let index = [0.0186, 0.51636, 1.263, 2.5074];
        let slews = between_slews(&index, &index).unwrap();
        assert_eq!(slews[0].0, (1.263 + 2.5074) / 2.0);
        assert_eq!(slews[0].1, 0.0186);
        assert_eq!(slews[1], (0.0186, (1.263 + 2.5074) / 2.0, "last clock interval"));
        assert_eq!(slews[2].0, (0.0186 + 0.51636) / 2.0);
        assert_eq!(slews[3].1, (1.263 + 2.5074) / 2.0);
        for (data, clock, _) in &slews[2..] {
            assert!(!index.contains(data) && !index.contains(clock));
        }
        assert!(between_slews(&[0.1], &index).is_err());
    }
}
