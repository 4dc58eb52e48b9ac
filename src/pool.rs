//! Runs sessions on a fixed number of workers with a progress bar.

use crate::kit::Kit;
use crate::session::{Output, Session};
use anyhow::{anyhow, Result};
use indicatif::{ProgressBar, ProgressStyle};
use rayon::prelude::*;
use std::time::Instant;

#[derive(Debug, Clone)]
pub struct Timed {
    pub output: Output,
    pub seconds: f64,
}

/// Runs and core-seconds of one step of the characterisation.
#[derive(Debug, Clone, PartialEq)]
pub struct Budget {
    pub step: String,
    pub runs: usize,
    pub core_seconds: f64,
}

pub fn default_jobs() -> usize {
    std::thread::available_parallelism().map(|n| n.get()).unwrap_or(1)
}

/// Runs every session. The first failure fails the batch and names its folder.
pub fn run_all(kit: &Kit, sessions: &[Session], jobs: usize, label: &str) -> Result<Vec<Timed>> {
    let results = run_each(sessions, jobs, label, |session| session.run(kit))?;
    Ok(results.into_iter().map(|(output, seconds)| Timed { output, seconds }).collect())
}

/// Runs `work` on every item, each with its wall time in seconds, in item order.
pub fn run_each<T: Sync, R: Send>(items: &[T], jobs: usize, label: &str, work: impl Fn(&T) -> Result<R> + Sync) -> Result<Vec<(R, f64)>> {
    let pool = rayon::ThreadPoolBuilder::new()
        .num_threads(jobs.max(1))
        .build()
        .map_err(|e| anyhow!("worker pool: {e}"))?;
    let bar = ProgressBar::new(items.len() as u64);
    bar.set_style(
        ProgressStyle::with_template("{prefix:>12} [{bar:30}] {pos}/{len} sessions, {elapsed}")
            .expect("static template")
            .progress_chars("=> "),
    );
    bar.set_prefix(label.to_string());
    let results: Vec<Result<(R, f64)>> = pool.install(|| {
        items
            .par_iter()
            .map(|item| {
                let start = Instant::now();
                let result = work(item);
                bar.inc(1);
                result.map(|result| (result, start.elapsed().as_secs_f64()))
            })
            .collect()
    });
    bar.finish();
    results.into_iter().collect()
}
