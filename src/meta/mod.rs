//! The metastability measurement.

pub mod analysis;
pub mod balance;
pub mod bench;
pub mod slave;
#[cfg(test)]
pub(crate) mod second_sim;

use crate::arc::PinCap;
use crate::cell::{Cell, Edge, Kind};
use crate::corner::Corner;
use crate::kit::Kit;
use crate::pool::{self, Budget, Timed};
use crate::session::{Live, Output, Session};
use crate::sweep::{deepest, numbered_offsets};
use crate::table::{Row, SweepPoint};
use analysis::{analyse_sweep, nominal_delay, read_transient};
use anyhow::{bail, ensure, Context, Result};
use balance::{BalanceSearch, Next, Outcome};
use bench::{meta_bench, MetaBench, NOMINAL_LEAD, T_CAPTURE};
use std::collections::BTreeMap;
use std::fs;
use std::io::Write;
use std::path::Path;

/// bracket of the balance search, relative to the capture event
pub const BRACKET: (f64, f64) = (-0.8e-9, 0.5e-9);
/// points per sweep session
const CHUNK: usize = 8;
/// Q load as a multiple of the cell's own D capacitance
pub const LOAD_FACTOR: f64 = 4.0;

/// One cell, corner, temperature and data edge.
#[derive(Debug, Clone)]
pub struct Task<'a> {
    pub cell: &'a Cell,
    pub corner: &'a Corner,
    pub edge: Edge,
    pub temp: f64,
    /// load on Q, F
    pub cload: f64,
}

impl Task<'_> {
    pub fn tag(&self) -> String {
        format!("{}_{}_{}C_{}", self.cell.name, self.corner.name, self.temp, self.edge)
    }
}

/// Load on Q in farads, from the cell's measured D capacitance.
pub fn q_load(cell: &Cell, corner: &Corner, caps: &BTreeMap<String, PinCap>) -> Result<f64> {
    let Some(d_cap) = caps.get(&cell.data) else {
        bail!("{}: no measured capacitance for pin {}", cell.name, cell.data);
    };
    Ok(LOAD_FACTOR * (d_cap.rise + d_cap.fall) / 2.0 * corner.farad)
}

/// Runs stop this many nominal delays after the later of the data and clock
/// ramps at the earliest: by one the edge has reached Q, and the loop has had as
/// long again to move. On sg13g2_dlhq_1 at falling D the storage nodes still sat
/// at the old rails when the closing ramp ended, 38 ps after the data ramp, on
/// runs that went on to capture.
pub const MARGIN_NOMINALS: f64 = 2.0;

/// A task's balance point relative to the capture event, with the runs it took and
/// the nominal delay of its first run.
#[derive(Debug, Clone, Copy)]
pub struct Balance {
    pub offset: f64,
    pub runs: usize,
    /// t_CQ,nom of a flip-flop or t_DQ,nom of a latch, from a full-length run
    pub nominal: f64,
}

impl Balance {
    /// Stop margin of every later run of the task.
    pub fn margin(&self) -> f64 {
        MARGIN_NOMINALS * self.nominal
    }
}

/// Finds the balance point by the guarded search in one ngspice session. The
/// nominal run comes first at full length and sets the stop margin. The search stops
/// at a quarter of the least floor the sweep can show, and the two ends of its
/// last bracket are run again at full length and must keep their verdicts. Every
/// trial goes to trials.csv.
pub fn find_balance(kit: &Kit, task: &Task, dir: &Path) -> Result<Balance> {
    let full = meta_bench(task)?;
    let mut live = Live::start(kit, dir, &full.deck("")?)?;
    let mut trace = fs::File::create(dir.join("trials.csv"))?;
    writeln!(trace, "offset_s,captured,t_res_s,t_end_s,width_s")?;
    let vdd = task.corner.vdd();

    // nominal, full length
    let output = live.ask(&full.point(0, T_CAPTURE, -NOMINAL_LEAD)?)?;
    let nominal = nominal_delay(task, &read_transient(&output, 0, vdd)?)?;
    let bench = full.stopping(MARGIN_NOMINALS * nominal);

    let (balance, searched) = guarded_balance(&mut live, &bench, &full, BRACKET, 1, &mut trace)?;
    let runs = searched + 1;
    Ok(Balance { offset: balance, runs, nominal })
}

/// The guarded search between the bracket's ends (captured first, from the capture
/// event) on `bench`, with trials numbered from `first`, then the two ends of its last
/// bracket again on `full` at full length, which must keep their verdicts. Returns the
/// balance offset and the runs taken.
pub(crate) fn guarded_balance(live: &mut Live, bench: &MetaBench, full: &MetaBench, bracket: (f64, f64), first: usize, trace: &mut fs::File) -> Result<(f64, usize)> {
    let mut search = BalanceSearch::new(bracket.0, bracket.1, deepest() / 4.0)?;
    let balance = loop {
        match search.next()? {
            Next::Found(balance) => break balance,
            Next::Run(offset) => {
                let index = search.trials.len() + first;
                let output = live.ask(&bench.point(index, T_CAPTURE, offset)?)?;
                let outcome = read_outcome(&output, index, full.vhalf())?;
                search.observe(offset, outcome)?;
                let t_res = outcome.t_res.map_or("none".to_string(), |t| format!("{t:e}"));
                writeln!(trace, "{offset:e},{},{t_res},{:e},{:e}", outcome.captured, outcome.t_end, search.width())?;
            }
        }
    };

    // last bracket at full length
    let (lo, hi) = search.bracket();
    let next = search.trials.len() + first;
    for (index, offset, captured) in [(next, lo, true), (next + 1, hi, false)] {
        let output = live.ask(&full.point(index, T_CAPTURE, offset)?)?;
        let outcome = read_outcome(&output, index, full.vhalf())?;
        ensure!(
            outcome.captured == captured,
            "the run at {offset:e} s from the capture event was {} at full length and {} when stopped at its verdict",
            if outcome.captured { "captured" } else { "missed" },
            if captured { "captured" } else { "missed" }
        );
    }
    Ok((balance, search.trials.len() + 2))
}

/// Sessions of the sweep's set-aside offsets around the balance point `t_b` (data
/// leading positive), CHUNK points each and numbered as in the sweep. The held-out
/// gate renders them from the written row, so a row whose t_b, nominal and load
/// read back exactly as measured gives the same decks as its own sweep.
pub fn heldout_sessions(task: &Task, t_b: f64, nominal: f64, runs_dir: &Path) -> Result<Vec<Session>> {
    let bench = meta_bench(task)?.stopping(MARGIN_NOMINALS * nominal);
    let held = numbered_offsets(true);
    held.chunks(CHUNK)
        .enumerate()
        .map(|(chunk, points)| Ok(Session::new(runs_dir, &format!("{}_heldout{chunk}", task.tag()), bench.deck(&bench.numbered_script(T_CAPTURE - t_b, points)?)?)))
        .collect()
}

/// What a balance trial showed, with times from the capture event.
fn read_outcome(output: &Output, index: usize, vhalf: f64) -> Result<Outcome> {
    let key = |name: &str| format!("p{index}_{name}");
    let dend = output.get(&key("dend"))?;
    let t_end = output.get(&key("tend"))? - T_CAPTURE;
    ensure!(t_end > 0.0, "balance trial {index} ended {t_end:e} s after the capture event");
    let t_res = output.values.get(&key("tres")).map(|t| t - T_CAPTURE);
    Ok(Outcome { captured: dend > 0.0, t_res, resolved: dend.abs() >= vhalf, t_end })
}

/// Rows and sweep points of every task, in task order, with the runs each step took.
pub struct Metastability {
    pub results: Vec<(Row, Vec<SweepPoint>)>,
    pub balance: Budget,
    pub sweep: Budget,
    /// the slave-loop benches, where the run measures them
    pub slave: Option<Budget>,
}

/// Balance points of every task in one batch of sessions, then their sweeps in another.
pub fn measure_metastability(kit: &Kit, tasks: &[Task], runs_dir: &Path, jobs: usize, run_id: &str, qualified: &[f64; 2], slave_loop: bool) -> Result<Metastability> {
    // balance points
    let found = pool::run_each(tasks, jobs, "balance", |task| {
        let dir = runs_dir.join(format!("{}_balance", task.tag()));
        find_balance(kit, task, &dir).with_context(|| format!("{}: run folder {}", task.tag(), dir.display()))
    })?;

    // fitted offsets in chunks, then the set-aside ones as the held-out gate renders them
    let mut sessions = Vec::new();
    let mut owners = Vec::new();
    for (index, task) in tasks.iter().enumerate() {
        let (balance, _) = found[index];
        let bench = meta_bench(task)?.stopping(balance.margin());
        let t_b = -balance.offset;
        for (chunk_index, chunk) in numbered_offsets(false).chunks(CHUNK).enumerate() {
            let script = bench.numbered_script(T_CAPTURE - t_b, chunk)?;
            sessions.push(Session::new(runs_dir, &format!("{}_sweep{chunk_index}", task.tag()), bench.deck(&script)?));
            owners.push(index);
        }
        for session in heldout_sessions(task, t_b, balance.nominal, runs_dir)? {
            sessions.push(session);
            owners.push(index);
        }
    }
    let sweep = pool::run_all(kit, &sessions, jobs, "sweep")?;

    let mut budget_balance = Budget { step: "balance point and nominal".into(), runs: 0, core_seconds: 0.0 };
    let mut budget_sweep = Budget { step: "offset sweep".into(), runs: 0, core_seconds: 0.0 };
    for (balance, seconds) in &found {
        budget_balance.runs += balance.runs;
        budget_balance.core_seconds += seconds;
    }
    let mut results = Vec::new();
    for (index, task) in tasks.iter().enumerate() {
        let outputs: Vec<(&Timed, &Session)> =
            owners.iter().zip(sweep.iter().zip(&sessions)).filter(|(owner, _)| **owner == index).map(|(_, pair)| pair).collect();
        let mut merged = Output::default();
        for (timed, _) in &outputs {
            budget_sweep.core_seconds += timed.seconds;
            for (key, value) in &timed.output.values {
                merged.values.insert(key.clone(), *value);
            }
        }
        let folders: Vec<String> = outputs.iter().map(|(_, s)| s.dir.display().to_string()).collect();
        let (balance, _) = found[index];
        let (row, points) = analyse_sweep(task, balance.offset, balance.nominal, &merged, run_id, qualified)
            .with_context(|| format!("{}: run folders {}", task.tag(), folders.join(", ")))?;
        budget_sweep.runs += points.len();
        results.push((row, points));
    }
    let slave = if slave_loop { Some(measure_slave_loops(kit, tasks, &mut results, runs_dir, jobs)?) } else { None };
    Ok(Metastability { results, balance: budget_balance, sweep: budget_sweep, slave })
}

/// The slave loop of every flip-flop task whose master row is written: its balance
/// points in one batch of sessions, then their sweeps in another, written into the rows.
fn measure_slave_loops(kit: &Kit, tasks: &[Task], results: &mut [(Row, Vec<SweepPoint>)], runs_dir: &Path, jobs: usize) -> Result<Budget> {
    let chosen: Vec<usize> = (0..tasks.len()).filter(|&i| tasks[i].cell.kind == Kind::Flipflop && tasks[i].cell.slave.is_some()).collect();
    let found = pool::run_each(&chosen, jobs, "slave balance", |&index| {
        let task = &tasks[index];
        let dir = runs_dir.join(format!("{}_slave_balance", task.tag()));
        slave::find_balance(kit, task, &results[index].0, &dir).with_context(|| format!("{}: slave loop, run folder {}", task.tag(), dir.display()))
    })?;
    let mut budget = Budget { step: "slave loop".into(), runs: 0, core_seconds: 0.0 };
    let mut sessions = Vec::new();
    let mut owners = Vec::new();
    for (position, &index) in chosen.iter().enumerate() {
        let ((offset, runs), seconds) = found[position];
        budget.runs += runs;
        budget.core_seconds += seconds;
        for session in slave::sweep_sessions(&tasks[index], &results[index].0, offset, runs_dir)? {
            sessions.push(session);
            owners.push(index);
        }
    }
    let swept = pool::run_all(kit, &sessions, jobs, "slave sweep")?;
    for (position, &index) in chosen.iter().enumerate() {
        let task = &tasks[index];
        let mut merged = Output::default();
        let mut folders = Vec::new();
        for ((owner, timed), session) in owners.iter().zip(&swept).zip(&sessions) {
            if *owner == index {
                budget.core_seconds += timed.seconds;
                folders.push(session.dir.display().to_string());
                merged.values.extend(timed.output.values.iter().map(|(k, v)| (k.clone(), *v)));
            }
        }
        let row = &mut results[index].0;
        let fall = slave::fall_time(row)?;
        let half_ramp = meta_bench(task)?.half_ramp();
        let (offset, _) = found[position].0;
        let points = slave::read_points(&merged, row.vdd).with_context(|| format!("{}: run folders {}", task.tag(), folders.join(", ")))?;
        budget.runs += points.len();
        let fitted = slave::analyse(&points, fall, half_ramp, -offset).with_context(|| format!("{}: slave loop, run folders {}", task.tag(), folders.join(", ")))?;
        fitted.write_into(row);
    }
    Ok(budget)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::tests::dfrbp_cell;
    use crate::corner::tests::typ_corner;

    fn decks(task: &Task, t_b: f64, nominal: f64) -> Vec<String> {
        heldout_sessions(task, t_b, nominal, Path::new("runs")).unwrap().into_iter().map(|s| s.deck).collect()
    }

    #[test]
    fn set_aside_decks_follow_the_written_balance_point_and_nominal_to_the_last_bit() {
        let (cell, corner) = (dfrbp_cell(), typ_corner());
        let task = Task { cell: &cell, corner: &corner, edge: Edge::Rise, temp: 25.0, cload: 6.886166666666667e-15 };
        let (t_b, nominal) = (9.371209477443866e-11, 2.0035199999999985e-10);
        let written = decks(&task, t_b, nominal);
        assert_eq!(written.len(), 5);
        assert_eq!(written, decks(&task, t_b, nominal));
        // a tenth of the deepest offset, and a part in 1e9 of the nominal; one step of
        // either double alone lies below the resolution of the times they move
        for (other, what) in [(decks(&task, t_b + 1e-24, nominal), "t_b"), (decks(&task, t_b, nominal * (1.0 + 1e-9)), "nominal")] {
            assert!(written.iter().zip(&other).all(|(a, b)| a != b), "{what} must change every deck");
        }
        let sessions = heldout_sessions(&task, t_b, nominal, Path::new("runs")).unwrap();
        assert!(sessions[0].dir.ends_with("sg13g2_dfrbp_1_typ_25C_rise_heldout0"));
    }
}
