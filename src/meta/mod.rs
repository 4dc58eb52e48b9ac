//! The metastability measurement.

pub mod analysis;
pub mod bench;
#[cfg(test)]
pub(crate) mod second_sim;

use crate::arc::PinCap;
use crate::cell::{Cell, Edge};
use crate::corner::Corner;
use crate::kit::Kit;
use crate::pool::{self, Budget, Timed};
use crate::session::{Output, Session};
use crate::sweep::sweep_offsets;
use crate::table::{Row, SweepPoint};
use analysis::analyse_sweep;
use anyhow::{bail, Context, Result};
use bench::{meta_bench, NOMINAL_LEAD, T_CAPTURE};
use std::collections::BTreeMap;
use std::path::Path;

/// bracket of the first bisection, relative to the capture event
pub const BRACKET: (f64, f64) = (-0.8e-9, 0.5e-9);
/// 1.3 ns halved 50 times is about 1.2e-24 s, a few ulps of a 2 ns time
pub const HALVINGS: usize = 50;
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

/// Rows and sweep points of every task, in task order, with the runs each step took.
pub struct Metastability {
    pub results: Vec<(Row, Vec<SweepPoint>)>,
    pub balance: Budget,
    pub sweep: Budget,
}

/// Balance points of every task in one batch of sessions, then their sweeps in another.
pub fn measure_metastability(kit: &Kit, tasks: &[Task], runs_dir: &Path, jobs: usize, run_id: &str, qualified: &[f64; 2]) -> Result<Metastability> {
    // balance points
    let mut sessions = Vec::new();
    for task in tasks {
        let bench = meta_bench(task)?;
        let script = bench.bisect(T_CAPTURE, BRACKET.0, BRACKET.1, HALVINGS)?;
        sessions.push(Session::new(runs_dir, &format!("{}_balance", task.tag()), bench.deck(&script)?));
    }
    let balance = pool::run_all(kit, &sessions, jobs, "balance")?;
    let mut balances = Vec::new();
    for ((task, timed), session) in tasks.iter().zip(&balance).zip(&sessions) {
        let at = |r: Result<f64>| r.with_context(|| format!("run folder {}", session.dir.display()));
        let (lo_end, hi_end) = (at(timed.output.get("bracket_lo"))?, at(timed.output.get("bracket_hi"))?);
        if lo_end <= 0.0 || hi_end >= 0.0 {
            bail!(
                "{}: the bracket does not straddle balance (storage difference {lo_end:.3} V early, {hi_end:.3} V late); run folder {}",
                task.tag(),
                session.dir.display()
            );
        }
        let lo = at(timed.output.get("balance_lo"))?;
        let hi = at(timed.output.get("balance_hi"))?;
        balances.push((lo + hi) / 2.0);
    }

    // offset sweep and nominal, in chunks
    let mut sessions = Vec::new();
    let mut owners = Vec::new();
    for (index, task) in tasks.iter().enumerate() {
        let bench = meta_bench(task)?;
        let base = T_CAPTURE + balances[index];
        let mut points: Vec<(f64, bool)> = vec![(T_CAPTURE - NOMINAL_LEAD - base, false)];
        points.extend(sweep_offsets());
        for (chunk_index, chunk) in points.chunks(CHUNK).enumerate() {
            let deltas: Vec<f64> = chunk.iter().map(|(delta, _)| *delta).collect();
            let script = bench.points_script(chunk_index * CHUNK, base, &deltas)?;
            sessions.push(Session::new(runs_dir, &format!("{}_sweep{chunk_index}", task.tag()), bench.deck(&script)?));
            owners.push(index);
        }
    }
    let sweep = pool::run_all(kit, &sessions, jobs, "sweep")?;

    let mut budget_balance = Budget { step: "balance point".into(), runs: 0, core_seconds: 0.0 };
    let mut budget_sweep = Budget { step: "offset sweep and nominal".into(), runs: 0, core_seconds: 0.0 };
    for timed in &balance {
        budget_balance.runs += HALVINGS + 2;
        budget_balance.core_seconds += timed.seconds;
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
        let (row, points) = analyse_sweep(task, balances[index], &merged, run_id, qualified)
            .with_context(|| format!("{}: run folders {}", task.tag(), folders.join(", ")))?;
        budget_sweep.runs += points.len() + 1;
        results.push((row, points));
    }
    Ok(Metastability { results, balance: budget_balance, sweep: budget_sweep })
}
