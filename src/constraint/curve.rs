//! The constraint against the history of D at a few points of each table, and the choice it gives.

use super::bench::{constraint_bench, ConstraintPoint, Tolerance};
use super::history::{choose, role_name, ChosenTable, CurveRow, History, Probe};
use super::search::RESOLUTION;
use super::{search_points, ConstraintPoints, Prior, Settings, EDGES, ROLES};
use crate::arc::Role;
use crate::cell::{Cell, Edge, Kind};
use crate::corner::Corner;
use crate::kit::Kit;
use anyhow::{anyhow, ensure, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

/// The flip-flop's slow D, fast clock point, where the review's second bench asked
/// for the most hold beyond the written table (D and CLK slews).
pub const SLOW_POINT: (f64, f64) = (2.24789, 0.12038);

/// The curve of one cell and corner, with what it cost.
pub struct CellCurve {
    pub rows: Vec<CurveRow>,
    pub choices: Vec<ChosenTable>,
    pub runs: usize,
    pub core_seconds: f64,
}

/// Slews of the probed points of one arc: the four corners of the kit's index, and
/// the slow D, fast clock point, which a latch takes at the nearest point of its
/// committed index.
pub fn probed_slews(cell: &Cell, corner: &Corner, prior: &Prior, role: Role) -> Result<Vec<(f64, f64)>> {
    let (data, clock) = &corner.header.constraint_index;
    let (first_data, last_data) = (data[0], data[data.len() - 1]);
    let (first_clock, last_clock) = (clock[0], clock[clock.len() - 1]);
    let mut slews = vec![(first_data, first_clock), (first_data, last_clock), (last_data, first_clock), (last_data, last_clock)];
    let slow = match cell.kind {
        Kind::Flipflop => SLOW_POINT,
        Kind::Latch => {
            let (index_1, index_2, _) = prior.get(&(role, Edge::Rise)).ok_or_else(|| anyhow!("{}: no committed {role:?} table to take the slow point from", cell.name))?;
            (nearest(index_1, SLOW_POINT.0)?, nearest(index_2, SLOW_POINT.1)?)
        }
    };
    slews.push(slow);
    Ok(slews)
}

/// The index value nearest to `target`, the lower one on a tie.
fn nearest(index: &[f64], target: f64) -> Result<f64> {
    index
        .iter()
        .copied()
        .min_by(|a, b| (a - target).abs().total_cmp(&(b - target).abs()).then(a.total_cmp(b)))
        .ok_or_else(|| anyhow!("an empty index has no point near {target}"))
}

/// Searches every arc and data edge of one cell at its probed points under every
/// history of the curve that the bench can place there, starting from the
/// committed library's values, and chooses each table's history.
#[allow(clippy::too_many_arguments)]
pub fn measure_curve(kit: &Kit, cell: &Cell, corner: &Corner, load: f64, prior: Prior, run_id: &str, runs_dir: &Path, jobs: usize) -> Result<CellCurve> {
    let mut slews_of: BTreeMap<Role, Vec<(f64, f64)>> = BTreeMap::new();
    for role in ROLES {
        slews_of.insert(role, probed_slews(cell, corner, &prior, role)?);
    }

    // every placed history once, by what it places: the quiet time and earlier slew
    let mut wanted: Vec<(ConstraintPoint, History)> = Vec::new();
    let mut placed: BTreeMap<(Role, Edge, usize, usize), Option<usize>> = BTreeMap::new();
    for role in ROLES {
        for edge in EDGES {
            for (index, history) in History::curve(cell.kind, role).iter().enumerate() {
                let bench = constraint_bench(cell, corner, role, edge, load, Tolerance::Constraint, *history)?;
                for (number, (data_slew, clock_slew)) in slews_of[&role].iter().enumerate() {
                    let point = ConstraintPoint { role, edge, data_slew: *data_slew, clock_slew: *clock_slew };
                    if !bench.places(*data_slew, *clock_slew) {
                        placed.insert((role, edge, number, index), None);
                        continue;
                    }
                    let twin = wanted.iter().position(|(p, h)| *p == point && same_placement(&bench, h, history, *data_slew, *clock_slew));
                    let at = twin.unwrap_or_else(|| {
                        wanted.push((point, *history));
                        wanted.len() - 1
                    });
                    placed.insert((role, edge, number, index), Some(at));
                }
            }
        }
    }
    let mut guesses = ConstraintPoints { prior, ..Default::default() };
    let found = search_points(kit, cell, corner, load, Settings::full(Tolerance::Constraint, RESOLUTION), &wanted, &mut guesses, "curve", runs_dir, jobs)
        .with_context(|| format!("the history curve of {} at {}", cell.name, corner.name))?;

    // rows and choices
    let mut rows = Vec::new();
    let mut choices = Vec::new();
    for role in ROLES {
        for edge in EDGES {
            let mut curve: Vec<(History, Vec<Probe>)> = Vec::new();
            for (index, history) in History::curve(cell.kind, role).iter().enumerate() {
                let bench = constraint_bench(cell, corner, role, edge, load, Tolerance::Constraint, *history)?;
                let mut values = Vec::new();
                for (number, (data_slew, clock_slew)) in slews_of[&role].iter().enumerate() {
                    let at = placed[&(role, edge, number, index)];
                    let value = at.map(|i| found[i].value);
                    let quiet = at.and(bench.placement(history, *data_slew, *clock_slew)).map(|(q, _)| q);
                    rows.push(CurveRow {
                        cell: cell.name.clone(),
                        corner: corner.name.clone(),
                        role: role_name(role)?.to_string(),
                        edge,
                        data_slew: *data_slew,
                        clock_slew: *clock_slew,
                        history: history.to_string(),
                        quiet_s: quiet,
                        value_s: value,
                        runs: at.filter(|i| wanted[*i].1 == *history).map_or(0, |i| found[i].runs),
                        run_id: run_id.to_string(),
                    });
                    values.push(value);
                }
                curve.push((*history, values));
            }
            let choice = choose(&curve).with_context(|| format!("{} {role:?} of D {edge} at {}", cell.name, corner.name))?;
            let next = choice.next.ok_or_else(|| anyhow!("{} {role:?} of D {edge}: the curve leaves no next worst history for the gate", cell.name))?;
            choices.push(ChosenTable {
                cell: cell.name.clone(),
                corner: corner.name.clone(),
                role: role_name(role)?.to_string(),
                edge,
                chosen: choice.chosen.iter().map(History::to_string).collect(),
                next: next.to_string(),
                shortfall_ps: (choice.shortfall * 1e12 * 1000.0).round() / 1000.0,
                run_id: run_id.to_string(),
            });
        }
    }
    let runs = found.iter().map(|f| f.runs).sum();
    let core_seconds = guesses.core_seconds.values().sum();
    ensure!(rows.iter().any(|r| r.value_s.is_some()), "{}: the curve holds no value", cell.name);
    Ok(CellCurve { rows, choices, runs, core_seconds })
}

/// Two histories that place the same quiet time and earlier slew, or no earlier
/// move, at a point, such as the fastest and the own earlier slew at the fastest D
/// slew.
fn same_placement(bench: &super::bench::ConstraintBench, a: &History, b: &History, own: f64, clock_slew: f64) -> bool {
    a.closes == b.closes && bench.placement(a, own, clock_slew) == bench.placement(b, own, clock_slew)
}

/// Measures the curve of every cell and corner of a run configuration, chooses
/// each table's history and writes the curve and the choice into build/history/.
/// With `publish` they are copied to results/history_curves.csv and histories.toml.
pub fn history_run(root: &Path, kit: &Kit, run: &Path, publish: bool, jobs: usize) -> Result<()> {
    let config = crate::run::read_run_config(run)?;
    let config_name = run.file_stem().and_then(|s| s.to_str()).ok_or_else(|| anyhow!("run configuration {} has no file name", run.display()))?;
    let cells = crate::cell::load_cells(root, kit, &config.cells)?;
    let (corners, _) = crate::corner::load_corners(root, kit, &config.corners)?;
    let run_id = crate::runid::make(root, &format!("{config_name}_history"))?;
    let rows = crate::table::read_rows(&root.join("results/metastability.csv"))?;
    let runs_dir = root.join("build/runs").join(config_name).join("history");
    println!("run id {run_id}");

    let mut curve_rows = Vec::new();
    let mut choices = Vec::new();
    let mut budgets = Vec::new();
    for corner in &corners {
        for cell in &cells {
            let load = rows
                .iter()
                .find(|r| r.cell == cell.name && r.corner == corner.name && r.temp_c == corner.temp())
                .map(|r| r.cload)
                .ok_or_else(|| anyhow!("results/metastability.csv has no row of {} at {} to take the load on Q from", cell.name, corner.name))?;
            let path = root.join("liberty").join(&corner.name).join(format!("{}.lib", cell.name));
            let library = super::gate::read_library_file(&path)?;
            let prior = super::prior_tables(cell, corner, &library)?;
            let curve = measure_curve(kit, cell, corner, load, prior, &run_id, &runs_dir, jobs)?;
            for choice in &curve.choices {
                println!(
                    "{} {} {} of D {}: {} (next worst {}, {:.2} ps short at most)",
                    choice.cell,
                    choice.corner,
                    choice.role,
                    choice.edge,
                    choice.chosen.join(" and "),
                    choice.next,
                    choice.shortfall_ps
                );
            }
            println!("{} at {}: {} runs, {:.1} core-seconds", cell.name, corner.name, curve.runs, curve.core_seconds);
            budgets.push(CurveBudget { cell: cell.name.clone(), corner: corner.name.clone(), runs: curve.runs, core_seconds: (curve.core_seconds * 10.0).round() / 10.0, run_id: run_id.clone() });
            curve_rows.extend(curve.rows);
            choices.extend(curve.choices);
        }
    }

    let out = root.join("build/history");
    let header = format!(
        "# Generated by `resfit history --run {}` (run {run_id}): the history of D that each setup and\n# hold table is measured under, chosen from the curve in results/history_curves.csv. Do not edit.\n\n",
        run.display()
    );
    super::history::write_curve(&out.join("history_curves.csv"), &curve_rows)?;
    super::history::write_choices(&out.join(super::history::CHOICE_FILE), &header, &choices, &budgets)?;
    if publish {
        for (from, to) in [(out.join("history_curves.csv"), root.join(super::history::CURVE_FILE)), (out.join(super::history::CHOICE_FILE), root.join(super::history::CHOICE_FILE))] {
            let tmp = to.with_extension("tmp");
            std::fs::copy(&from, &tmp).with_context(|| format!("publishing {}", to.display()))?;
            std::fs::rename(&tmp, &to)?;
            println!("published {}", to.display());
        }
    }
    Ok(())
}

pub use super::history::CurveBudget;

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::tests::dfrbp_cell;
    use crate::corner::tests::typ_corner;

    #[test]
    fn histories_that_place_the_same_quiet_time_and_slew_are_searched_once() {
        let (cell, corner) = (dfrbp_cell(), typ_corner());
        let history = |name: &str| name.parse::<History>().unwrap();
        let bench = constraint_bench(&cell, &corner, Role::Hold, Edge::Rise, 7e-15, Tolerance::Constraint, history("shortest fast")).unwrap();
        let same = |a: &str, b: &str, own: f64| same_placement(&bench, &history(a), &history(b), own, 0.0186);
        // the own earlier slew is the fastest one at the first D slew of the index
        assert!(same("shortest fast", "shortest own", 0.0186) && same("shortest own", "shortest fast", 0.0186));
        assert!(!same("shortest fast", "shortest own", 2.5074) && !same("shortest own", "shortest fast", 2.5074));
        // the shortest quiet time is 1.1 ns there, not 2 ns, and D from the operating point makes no move
        assert!(!same("shortest fast", "2ns fast", 0.0186));
        assert!(same("1.1ns fast", "shortest fast", 0.0186));
        assert!(!same("operating", "shortest fast", 0.0186) && same("operating", "operating", 2.5074));
        // no earlier move is a placement of its own, at every D slew
        let setup = constraint_bench(&cell, &corner, Role::Setup, Edge::Fall, 7e-15, Tolerance::Constraint, history("shortest still")).unwrap();
        let same = |a: &str, b: &str, own: f64| same_placement(&setup, &history(a), &history(b), own, 0.0186);
        for own in [0.0186, 2.5074] {
            assert!(!same("shortest still", "shortest fast", own) && !same("shortest fast", "shortest still", own) && !same("shortest still", "shortest own", own));
            assert!(!same("shortest still", "operating", own));
        }
        assert!(same("2ns still", "2ns still", 2.5074) && !same("2ns still", "3ns still", 0.0186));
    }

    #[test]
    fn the_nearest_index_point_takes_the_closer_side_and_the_lower_on_a_tie() {
        assert_eq!(nearest(&[0.0186, 2.11852, 2.5074], 2.24789).unwrap(), 2.11852);
        assert_eq!(nearest(&[2.5074, 2.11852, 0.0186], 2.24789).unwrap(), 2.11852);
        assert_eq!(nearest(&[0.08082, 0.14304], 0.12038).unwrap(), 0.14304);
        assert_eq!(nearest(&[1.0, 3.0], 2.0).unwrap(), 1.0);
        assert_eq!(nearest(&[3.0, 1.0], 2.0).unwrap(), 1.0);
        assert!(nearest(&[], 2.0).is_err());
    }
}
