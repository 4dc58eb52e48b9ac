//! The characterisation run.

use crate::arc::{Arc, PinCap, Role};
use crate::capacitance::{cap_session, CapSession};
use crate::cell::{load_cells, Cell, Edge, Kind};
use crate::constraint::bench::{ConstraintPoint, Verdict};
use crate::constraint::gate::read_library_file;
use crate::constraint::history;
use crate::constraint::{measure_constraint_arcs, prior_tables, ConstraintArcs, Earlier, EDGES, ROLES};
use crate::corner::{load_corners, Corner};
use crate::delay::measure_delay_arcs;
use crate::kit::Kit;
use crate::liberty::{write_library, LibraryInput};
use crate::meta::{measure_metastability, q_load, Task};
use crate::plot::{residual_histogram, sweep_plot};
use crate::pool::{self, Budget};
use crate::report::{corner_report, read_previous, ArcSummary, ConstraintSummary, HistorySummary, LeftOut};
use crate::runid;
use crate::session::Session;
use crate::table::{write_points, write_rows, Row};
use crate::verify;
use anyhow::{anyhow, bail, ensure, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

/// What one characterisation run covers.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RunConfig {
    pub cells: Vec<String>,
    pub corners: Vec<String>,
    /// "corner" for each corner's own temperature, "sweep" for the sweep list
    pub temperatures: String,
    pub out: String,
    /// data edges of the metastability sweep, both unless given
    #[serde(default = "both_edges")]
    pub edges: Vec<Edge>,
    /// the flip-flops' slave-loop benches, measured unless set false
    #[serde(default = "measured")]
    pub slave_loop: bool,
}

fn measured() -> bool {
    true
}

fn both_edges() -> Vec<Edge> {
    vec![Edge::Rise, Edge::Fall]
}

pub fn read_run_config(path: &Path) -> Result<RunConfig> {
    let text = fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let run: RunConfig = toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
    if run.temperatures != "corner" && run.temperatures != "sweep" {
        bail!("{}: temperatures must be \"corner\" or \"sweep\"", path.display());
    }
    let mut edges = run.edges.clone();
    edges.sort();
    edges.dedup();
    if edges.is_empty() || edges.len() != run.edges.len() {
        bail!("{}: edges must name rise, fall or both, once each", path.display());
    }
    Ok(run)
}

pub struct Options {
    pub run: PathBuf,
    /// copy the written models into results/, liberty/ and reports/
    pub publish: bool,
    /// delay arcs and Liberty as well as pin capacitance and metastability
    pub liberty: bool,
    /// folder of earlier libraries (CORNER/CELL.lib) whose setup and hold values start the searches
    pub guesses: Option<PathBuf>,
    /// keep the earlier libraries' setup and hold index, with no probing
    pub keep_index: bool,
    pub jobs: usize,
}

/// One cell at one corner and what the run has measured of it.
struct Unit<'a> {
    cell: &'a Cell,
    corner: &'a Corner,
    temps: Vec<f64>,
    caps: BTreeMap<String, PinCap>,
    arcs: Vec<Arc>,
    budget: Budget,
    constraints: Option<ConstraintArcs>,
}

pub fn characterise(root: &Path, kit: &Kit, options: &Options) -> Result<()> {
    let config = read_run_config(&options.run)?;
    let cells = load_cells(root, kit, &config.cells)?;
    let (corners, sweep) = load_corners(root, kit, &config.corners)?;
    let Some(config_name) = options.run.file_stem().and_then(|s| s.to_str()).map(str::to_string) else {
        bail!("run configuration {} has no file name", options.run.display());
    };
    let run_id = runid::make(root, &config_name)?;
    let out = root.join(&config.out);
    let runs_dir = root.join("build/runs").join(&config_name);
    println!("run id {run_id}");

    // cells, corners and temperatures
    let mut units = Vec::new();
    for cell in &cells {
        for corner in &corners {
            let temps = match config.temperatures.as_str() {
                "corner" => vec![corner.temp()],
                _ => sweep.temperatures.clone(),
            };
            let step = if options.liberty { "delay arcs and pin capacitance" } else { "pin capacitance" };
            let budget = Budget { step: format!("{step}, {}", cell.name), runs: 0, core_seconds: 0.0 };
            units.push(Unit { cell, corner, temps, caps: BTreeMap::new(), arcs: Vec::new(), budget, constraints: None });
        }
    }

    // pin capacitance
    let caps: Vec<CapSession> = units.iter().map(|u| cap_session(u.cell, u.corner, &runs_dir.join("arcs"))).collect::<Result<_>>()?;
    let sessions: Vec<Session> = caps.iter().map(|c| c.session.clone()).collect();
    let timed = pool::run_all(kit, &sessions, options.jobs, "capacitance")?;
    for ((unit, cap), timed) in units.iter_mut().zip(&caps).zip(&timed) {
        unit.caps = cap.read_caps(unit.corner, &timed.output)?;
        unit.budget.runs += cap.runs();
        unit.budget.core_seconds += timed.seconds;
    }

    // delay arcs
    if options.liberty {
        for unit in units.iter_mut() {
            let (arcs, budget) = measure_delay_arcs(kit, unit.cell, unit.corner, &runs_dir.join("arcs"), options.jobs)
                .with_context(|| format!("delay arcs of {} at {}", unit.cell.name, unit.corner.name))?;
            unit.arcs = arcs;
            unit.budget.runs += budget.runs;
            unit.budget.core_seconds += budget.core_seconds;
        }
    }

    // metastability of every temperature and data edge
    let mut tasks = Vec::new();
    for unit in &units {
        let cload = q_load(unit.cell, unit.corner, &unit.caps)?;
        for temp in &unit.temps {
            for edge in config.edges.iter().copied() {
                tasks.push(Task { cell: unit.cell, corner: unit.corner, edge, temp: *temp, cload });
            }
        }
    }
    let meta = measure_metastability(kit, &tasks, &runs_dir, options.jobs, &run_id, &sweep.qualified, config.slave_loop)?;

    // setup and hold, with the metastability bench's slews as extra points for T_MW
    if options.liberty {
        for unit in units.iter_mut() {
            let slew = unit.corner.header.delay_index.0[0];
            let extra = mw_points(slew);
            let load = q_load(unit.cell, unit.corner, &unit.caps)?;
            let earlier = match &options.guesses {
                Some(dir) => {
                    let library = read_library_file(&root.join(dir).join(&unit.corner.name).join(format!("{}.lib", unit.cell.name)))?;
                    let prior = prior_tables(unit.cell, unit.corner, &library)?;
                    if options.keep_index {
                        Earlier::Index(prior)
                    } else {
                        Earlier::Guesses(prior)
                    }
                }
                None if options.keep_index => bail!("keeping the index needs the earlier libraries (--guesses)"),
                None => Earlier::None,
            };
            let tau = largest_tau(&tasks, &meta.results, unit.cell, unit.corner)?;
            let verdict = Verdict::from_arcs(tau, &unit.arcs).with_context(|| format!("the verdict of {} at {}", unit.cell.name, unit.corner.name))?;
            let histories = history::committed(root, &unit.cell.name, &unit.corner.name, false)?;
            let found = measure_constraint_arcs(kit, unit.cell, unit.corner, load, &extra, earlier, &histories, Some(&verdict), &runs_dir.join("constraints"), options.jobs)
                .with_context(|| format!("setup and hold of {} at {}", unit.cell.name, unit.corner.name))?;
            unit.arcs.extend(found.arcs.iter().cloned());
            unit.constraints = Some(found);
        }
    }

    // sweep points and plots
    let plots = root.join("build/plots");
    let mut rows = Vec::new();
    let mut left_out = Vec::new();
    for (task, (mut row, points)) in tasks.iter().zip(meta.results) {
        let unit = units.iter().find(|u| u.cell.name == task.cell.name && u.corner.name == task.corner.name).expect("every task has its unit");
        if let (Some(found), true) = (&unit.constraints, task.temp == task.corner.temp()) {
            let (t_setup, t_hold) = mw_pair(found, task.edge, task.corner.header.delay_index.0[0])?;
            row.t_setup = Some(t_setup);
            row.t_hold = Some(t_hold);
            row.t_mw = Some(t_setup + t_hold);
        }
        let stem = plots.join(task.tag());
        write_points(&out.join("sweeps").join(format!("{}.csv", task.tag())), &points)?;
        sweep_plot(&stem.with_extension("tcq.svg"), &row, &points)?;
        residual_histogram(&stem.with_extension("residuals.svg"), &row, &points)?;
        print_row(&row);
        if let Some((side, judgeable)) = verify::fewest_judgeable(&row).filter(|(_, count)| *count < verify::MIN_JUDGED) {
            println!(
                "  left out of the table: its {} side's stated range holds {judgeable} held-out offsets, fewer than the {} the gate judges",
                side.name(),
                verify::MIN_JUDGED
            );
            left_out.push(LeftOut { row, side, judgeable });
            continue;
        }
        rows.push(row);
    }

    // rows left out, by the key that must stand on signoff/pending
    let keys: String = left_out.iter().map(|l| format!("{}\n", l.pending_key())).collect();
    write_text(&out.join("left_out.txt"), &keys)?;

    // written models
    let mut written: Vec<(PathBuf, PathBuf)> = Vec::new();
    let csv = out.join("metastability.csv");
    write_rows(&csv, &rows)?;
    written.push((csv, root.join("results/metastability.csv")));
    if options.liberty {
        for unit in &units {
            let (cell, corner) = (unit.cell, unit.corner);
            let text = write_library(&LibraryInput {
                header: &corner.header,
                corner: &corner.name,
                cell,
                caps: &unit.caps,
                arcs: &unit.arcs,
                run_id: &run_id,
                config: &options.run.display().to_string(),
            })?;
            let path = out.join(&corner.name).join(format!("{}.lib", cell.name));
            write_text(&path, &text)?;
            written.push((path, root.join("liberty").join(&corner.name).join(format!("{}.lib", cell.name))));
        }
    }
    for corner in &corners {
        let corner_rows: Vec<Row> = rows.iter().filter(|r| r.corner == corner.name).cloned().collect();
        let mut budget: Vec<Budget> = units.iter().filter(|u| u.corner.name == corner.name).map(|u| u.budget.clone()).collect();
        budget.push(meta.balance.clone());
        budget.push(meta.sweep.clone());
        budget.extend(meta.slave.clone());
        for unit in units.iter().filter(|u| u.corner.name == corner.name) {
            if let Some(found) = &unit.constraints {
                budget.extend(found.budgets.iter().cloned());
            }
        }
        let summaries: Vec<ConstraintSummary> = units
            .iter()
            .filter(|u| u.corner.name == corner.name)
            .filter_map(|u| u.constraints.as_ref().map(|found| constraint_summary(root, u.cell, u.corner, found, options)))
            .collect::<Result<_>>()?;
        let corner_left: Vec<LeftOut> = left_out.iter().filter(|l| l.row.corner == corner.name).cloned().collect();
        // a release compares its budget with the one of the report it replaces
        let published = root.join("reports").join(format!("{}.md", corner.name));
        let previous = match options.publish && published.exists() {
            true => Some(read_previous(&fs::read_to_string(&published)?).with_context(|| format!("reading the budget of {}", published.display()))?),
            false => None,
        };
        let text = corner_report(&corner.name, &corner_rows, &corner_left, &budget, &summaries, &run_id, previous.as_ref())?;
        let path = out.join("reports").join(format!("{}.md", corner.name));
        write_text(&path, &text)?;
        written.push((path, root.join("reports").join(format!("{}.md", corner.name))));
    }

    if options.publish {
        for (from, to) in &written {
            if let Some(dir) = to.parent() {
                fs::create_dir_all(dir)?;
            }
            fs::copy(from, to).with_context(|| format!("publishing {}", to.display()))?;
            println!("published {}", to.display());
        }
    }
    Ok(())
}

/// The largest storage-node τ of a cell at its corner's own temperature, over the data edges, s.
fn largest_tau(tasks: &[Task], results: &[(Row, Vec<crate::table::SweepPoint>)], cell: &Cell, corner: &Corner) -> Result<f64> {
    tasks
        .iter()
        .zip(results)
        .filter(|(task, _)| task.cell.name == cell.name && task.corner.name == corner.name && task.temp == corner.temp())
        .map(|(_, (row, _))| row.tau)
        .reduce(f64::max)
        .ok_or_else(|| anyhow!("{} at {}: no metastability row at the corner's temperature gives τ", cell.name, corner.name))
}

/// Setup and hold of both data edges at the metastability bench's slew on both pins.
fn mw_points(slew: f64) -> Vec<ConstraintPoint> {
    ROLES
        .iter()
        .flat_map(|role| EDGES.iter().map(move |edge| ConstraintPoint { role: *role, edge: *edge, data_slew: slew, clock_slew: slew }))
        .collect()
}

/// t_setup and t_hold of one data edge at the metastability bench's slew, s.
fn mw_pair(found: &ConstraintArcs, edge: Edge, slew: f64) -> Result<(f64, f64)> {
    let value = |role: Role| {
        found
            .points
            .found(&ConstraintPoint { role, edge, data_slew: slew, clock_slew: slew })
            .map(|f| f.value)
            .ok_or_else(|| anyhow!("no {role:?} of D {edge} at the metastability bench's slew {slew}"))
    };
    Ok((value(Role::Setup)?, value(Role::Hold)?))
}

/// The committed curve of the history of D of one cell and corner, with its choice and cost.
fn history_summary(root: &Path, cell: &Cell, corner: &Corner) -> Result<HistorySummary> {
    let mine = |c: &str, k: &str| c == cell.name && k == corner.name;
    let curve: Vec<_> = history::read_curve(&root.join(history::CURVE_FILE))?.into_iter().filter(|r| mine(&r.cell, &r.corner)).collect();
    let choice_file = root.join(history::CHOICE_FILE);
    let choices: Vec<_> = history::read_choices(&choice_file)?.into_iter().filter(|t| mine(&t.cell, &t.corner)).collect();
    let budget = history::read_budgets(&choice_file)?
        .into_iter()
        .find(|b| mine(&b.cell, &b.corner))
        .ok_or_else(|| anyhow!("{} gives no cost of the curve of {} at {}", choice_file.display(), cell.name, corner.name))?;
    ensure!(!curve.is_empty(), "{} holds no curve of {} at {}", history::CURVE_FILE, cell.name, corner.name);
    Ok(HistorySummary { curve, choices, budget })
}

fn constraint_summary(root: &Path, cell: &Cell, corner: &Corner, found: &ConstraintArcs, options: &Options) -> Result<ConstraintSummary> {
    let mut arcs = Vec::new();
    for arc in &found.arcs {
        let role = arc.role;
        let points = arc.index_1.len() * arc.index_2.len() * arc.tables.len();
        arcs.push(ArcSummary {
            timing_type: arc.timing_type()?.to_string(),
            index_1: arc.index_1.clone(),
            index_2: arc.index_2.clone(),
            added: found.added.iter().filter(|a| a.role == role).map(|a| (a.axis.clone(), a.value, a.reason.clone())).collect(),
            runs: found.points.runs[&role],
            core_seconds: found.points.core_seconds[&role],
            table_points: points,
            worst_miss: found.worst_miss[&role],
        });
    }
    let check = &found.tolerance;
    Ok(ConstraintSummary {
        cell: cell.name.clone(),
        latch: cell.kind == Kind::Latch,
        clock: cell.clock.clone(),
        time_unit: corner.header.time_unit.clone(),
        arcs,
        tolerance_point: format!("setup of D {} at {} and {} slews {} and {}", check.point.edge, cell.data, cell.clock, check.point.data_slew, check.point.clock_slew),
        tolerance: (check.default.value, check.tight.value),
        guesses: options.guesses.as_ref().map(|g| g.display().to_string()),
        kept_index: options.keep_index,
        history: history_summary(root, cell, corner)?,
    })
}

fn write_text(path: &Path, text: &str) -> Result<()> {
    if let Some(dir) = path.parent() {
        fs::create_dir_all(dir)?;
    }
    let tmp = path.with_extension("tmp");
    fs::write(&tmp, text)?;
    fs::rename(&tmp, path)?;
    Ok(())
}

fn print_row(row: &Row) {
    println!(
        "{} {} {} C D {}: t_b {:.4} ps, floor {:.1e} s, {},nom {:.2} ps, τ {:.2} ps (Q alone {:.2} ps), W captured {:.3e} s, W missed {:.3e} s, T_W {:.3e} s, {} fit points, RMS {:.3} ps{}",
        row.cell,
        row.corner,
        row.temp_c,
        row.edge,
        row.t_b * 1e12,
        row.floor,
        row.nominal,
        row.tcq_nom * 1e12,
        row.tau * 1e12,
        row.tau_output * 1e12,
        row.w_captured,
        row.w_missed,
        row.t_w,
        row.fit_points,
        row.residual_rms * 1e12,
        if row.extrapolated { ", extrapolated" } else { "" }
    );
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn largest_tau_takes_the_greater_edge_at_the_corner_temperature_in_either_order() {
        let (cell, corner) = (crate::cell::tests::dfrbp_cell(), crate::corner::tests::typ_corner());
        let task = |edge, temp| Task { cell: &cell, corner: &corner, edge, temp, cload: 6e-15 };
        let row = |tau: f64| (Row { tau, ..crate::table::tests::sample_row("sg13g2_dfrbp_1", 25.0, "rise") }, Vec::new());
        let tasks = [task(Edge::Rise, corner.temp()), task(Edge::Fall, corner.temp()), task(Edge::Rise, 125.0)];
        for (first, second) in [(60e-12, 66e-12), (66e-12, 60e-12)] {
            let results = [row(first), row(second), row(90e-12)];
            assert_eq!(largest_tau(&tasks, &results, &cell, &corner).unwrap(), 66e-12);
        }
        // no row at the corner's own temperature
        let other = [task(Edge::Rise, 125.0)];
        assert!(largest_tau(&other, &[row(90e-12)], &cell, &corner).is_err());
    }

    #[test]
    fn run_configuration_needs_a_known_temperature_list() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("sample.toml");
        fs::write(&path, "cells = [\"sg13g2_dfrbp_1\"]\ncorners = [\"typ\"]\ntemperatures = \"corner\"\nout = \"build/sample\"\n").unwrap();
        assert_eq!(read_run_config(&path).unwrap().cells, ["sg13g2_dfrbp_1"]);
        fs::write(&path, "cells = [\"sg13g2_dfrbp_1\"]\ncorners = [\"typ\"]\ntemperatures = \"all\"\nout = \"build/sample\"\n").unwrap();
        assert!(read_run_config(&path).unwrap_err().to_string().contains("temperatures"));
        fs::write(&path, "cells = [\"sg13g2_dfrbp_1\"]\ncorners = [\"typ\"]\ntemperatures = \"corner\"\n").unwrap();
        assert!(read_run_config(&path).is_err());
        assert!(read_run_config(&dir.path().join("missing.toml")).is_err());
    }

    #[test]
    fn edges_default_to_both_and_name_each_once() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("fault.toml");
        let base = "cells = [\"sg13g2_dfrbp_1\"]\ncorners = [\"typ\"]\ntemperatures = \"corner\"\nout = \"build/sample\"\n";
        fs::write(&path, base).unwrap();
        assert_eq!(read_run_config(&path).unwrap().edges, [Edge::Rise, Edge::Fall]);
        fs::write(&path, format!("{base}edges = [\"rise\"]\n")).unwrap();
        assert_eq!(read_run_config(&path).unwrap().edges, [Edge::Rise]);
        for bad in ["[]", "[\"rise\", \"fall\", \"rise\"]", "[\"up\"]"] {
            fs::write(&path, format!("{base}edges = {bad}\n")).unwrap();
            assert!(read_run_config(&path).is_err(), "{bad}");
        }
    }
}
