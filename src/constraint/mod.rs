//! Setup and hold tables of the flip-flops and latches.

pub mod bench;
pub mod curve;
pub mod gate;
pub mod history;
pub mod knots;
pub mod search;
#[cfg(test)]
mod second_sim;
#[cfg(test)]
mod latch_history;
#[cfg(test)]
mod restart;

use crate::arc::{Arc, Quantity, Role};
use crate::cell::{Cell, Edge};
use crate::corner::Corner;
use crate::delay::{intervals, midpoint};
use crate::kit::Kit;
use crate::liberty::number;
use crate::lookup::{bilinear, WrittenLibrary};
use crate::pool::{self, Budget};
use crate::session::Live;
use anyhow::{anyhow, bail, ensure, Context, Result};
use bench::{check_restart, constraint_bench, read_settled, ConstraintBench, ConstraintPoint, Figure, Settled, Timeline, Tolerance, Verdict, RESTART_DECK, STATE_FILE};
use history::History;
use search::{Next, RESOLUTION};
use std::cmp::Ordering;
use std::collections::BTreeMap;
use std::fs;
use std::io::Write;
use std::path::Path;

/// Largest linear interpolation error allowed along one axis, s. It is half of the
/// 2 ps between grid points, because errors along both axes add.
pub const AXIS_BOUND: f64 = 1e-12;
/// Halvings of each interval of the kit's index that place the probes, 16 parts.
const PROBE_HALVINGS: usize = 4;
/// Largest difference between the constraint settings and a tight run at the checked point, s.
pub const TOLERANCE_BOUND: f64 = 0.1e-12;
/// Least spread of a prediction from one side, s.
const WIDE_SPREAD: f64 = 5e-12;
/// Spread of a one-sided prediction for each second of slew between the points.
const ONE_SIDED: f64 = 0.05;
/// Least and largest half width of a guess extrapolated along a table line, s.
const LINE_SPREAD: (f64, f64) = (1e-12, 5e-12);
/// Spread of a guess at a point already found in this run, s.
const FOUND_SPREAD: f64 = RESOLUTION * 10.0;

pub const ROLES: [Role; 2] = [Role::Setup, Role::Hold];
pub const EDGES: [Edge; 2] = [Edge::Rise, Edge::Fall];

/// One measured constraint, s, with the runs its search took.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Found {
    pub value: f64,
    pub runs: usize,
    pub nominal: f64,
}

/// Measured points keyed by arc, data edge and the bits of both slews, which come
/// from the same index vectors everywhere.
type PointKey = (Role, Edge, u64, u64);

fn point_key(point: &ConstraintPoint) -> PointKey {
    (point.role, point.edge, point.data_slew.to_bits(), point.clock_slew.to_bits())
}

/// Tables of an earlier run by arc and data edge, s, taken only as guesses.
pub(crate) type Prior = BTreeMap<(Role, Edge), (Vec<f64>, Vec<f64>, Vec<Vec<f64>>)>;

/// Spread of a guess read at a grid point of an earlier run's table, s. An
/// unchanged point then takes two runs: the guess passes and one resolution
/// below it fails.
const PRIOR_SPREAD: f64 = RESOLUTION;
/// Points searched in one ngspice process, in rising data slew.
const BATCH_POINTS: usize = 6;

#[derive(Debug, Default)]
pub struct ConstraintPoints {
    values: BTreeMap<PointKey, Found>,
    /// values of the same points from another search, taken as close guesses
    repeats: BTreeMap<PointKey, f64>,
    prior: Prior,
    pub runs: BTreeMap<Role, usize>,
    pub core_seconds: BTreeMap<Role, f64>,
}

impl ConstraintPoints {
    pub fn found(&self, point: &ConstraintPoint) -> Option<Found> {
        self.values.get(&point_key(point)).copied()
    }

    fn value(&self, role: Role, edge: Edge, data_slew: f64, clock_slew: f64) -> f64 {
        self.values[&(role, edge, data_slew.to_bits(), clock_slew.to_bits())].value
    }

    /// A guess at a point from its measured neighbours, with its spread: a point
    /// already found, a repeat or an earlier table's value, else the tightest of
    /// the interpolations between two neighbours on either axis and the step
    /// carried over from the nearest found line, else the nearest on one side.
    fn neighbours(&self, point: &ConstraintPoint, time: f64) -> Option<(f64, f64)> {
        if let Some(found) = self.found(point) {
            return Some((found.value, FOUND_SPREAD));
        }
        if let Some(value) = self.repeats.get(&point_key(point)) {
            return Some((*value, PRIOR_SPREAD));
        }
        if let Some((index_1, index_2, values)) = self.prior.get(&(point.role, point.edge)) {
            let on_grid = index_1.contains(&point.data_slew) && index_2.contains(&point.clock_slew);
            if let Ok(value) = bilinear(index_1, index_2, values, point.data_slew, point.clock_slew) {
                return Some((value, if on_grid { PRIOR_SPREAD } else { 2e-12 }));
            }
        }
        let target = |data: bool| if data { point.data_slew } else { point.clock_slew };
        let along = |data: bool| -> (Option<(f64, f64)>, Option<(f64, f64)>) {
            let (mut below, mut above): (Option<(f64, f64)>, Option<(f64, f64)>) = (None, None);
            for ((role, edge, d, c), found) in &self.values {
                let (d, c) = (f64::from_bits(*d), f64::from_bits(*c));
                let (here, other, fixed) = if data { (d, c, point.clock_slew) } else { (c, d, point.data_slew) };
                if *role != point.role || *edge != point.edge || other != fixed {
                    continue;
                }
                if here < target(data) && below.is_none_or(|(x, _)| here > x) {
                    below = Some((here, found.value));
                }
                if here > target(data) && above.is_none_or(|(x, _)| here < x) {
                    above = Some((here, found.value));
                }
            }
            (below, above)
        };
        let between = |data: bool| match along(data) {
            (Some((x0, y0)), Some((x1, y1))) => Some((y0 + (y1 - y0) * (target(data) - x0) / (x1 - x0), (0.1 * (y1 - y0).abs()).max(2e-12))),
            _ => None,
        };
        let nearest = |data: bool| match along(data) {
            (Some(below), Some(above)) => Some(if target(data) - below.0 <= above.0 - target(data) { below } else { above }),
            (one, None) | (None, one) => one,
        };
        // the clock's step from the nearest found D slew of this line, carried over to
        // the nearest found clock slew of this column: v(d, c) = v(d, c') + v(d', c) - v(d', c')
        let carried = || {
            let (data_near, on_line) = nearest(true)?;
            let (clock_near, on_column) = nearest(false)?;
            let corner = self.values.get(&(point.role, point.edge, data_near.to_bits(), clock_near.to_bits()))?.value;
            let step = (on_line - corner).abs().min((on_column - corner).abs());
            Some((on_column + on_line - corner, (0.1 * step).max(2e-12)))
        };
        let beside = |data: bool| match along(data) {
            (Some((x, y)), _) | (None, Some((x, y))) => Some((y, (ONE_SIDED * (target(data) - x).abs() * time).max(WIDE_SPREAD))),
            _ => None,
        };
        [between(true), between(false), carried()]
            .into_iter()
            .flatten()
            .min_by(|a, b| a.1.total_cmp(&b.1))
            .or_else(|| beside(true))
            .or_else(|| beside(false))
    }
}

/// One session's points, in the order they are searched, each with a prediction.
struct Batch<'a> {
    bench: ConstraintBench<'a>,
    resolution: f64,
    name: String,
    points: Vec<(ConstraintPoint, Option<(f64, f64)>)>,
}

/// The guess a search starts from: the neighbours' guess or the line through the
/// last two points found on the same table line in this session, whichever has
/// the smaller spread, the neighbours' on a tie. Without either, the last point
/// found on the line.
fn starting_guess(prediction: Option<(f64, f64)>, done: &[(ConstraintPoint, Found)], point: &ConstraintPoint, time: f64) -> Result<Option<(f64, f64)>> {
    let line: Vec<(ConstraintPoint, Found)> = done
        .iter()
        .filter(|(p, _)| p.role == point.role && p.edge == point.edge && p.clock_slew == point.clock_slew)
        .copied()
        .collect();
    let along = extrapolate(&line, point, time)?;
    Ok(match (prediction, along) {
        (Some(neighbours), Some(line_guess)) if line.len() >= 2 && line_guess.1 < neighbours.1 => Some(line_guess),
        (Some(neighbours), _) => Some(neighbours),
        (None, along) => along,
    })
}

/// A guess from the points already found on the table line of `point`, in
/// rising data slew.
fn extrapolate(line: &[(ConstraintPoint, Found)], point: &ConstraintPoint, time: f64) -> Result<Option<(f64, f64)>> {
    let name = |p: &ConstraintPoint| format!("{:?} of D {} at D slew {} and clock slew {}", p.role, p.edge, p.data_slew, p.clock_slew);
    for (earlier, found) in line {
        ensure!(
            earlier.role == point.role && earlier.edge == point.edge && earlier.clock_slew == point.clock_slew,
            "{} lies off the table line of {}",
            name(earlier),
            name(point)
        );
        ensure!(found.value.is_finite(), "{} was found at {} s, which cannot start a search", name(earlier), found.value);
    }
    let slews: Vec<f64> = line.iter().map(|(p, _)| p.data_slew).chain([point.data_slew]).collect();
    if let Some(pair) = slews.windows(2).find(|pair| pair[0].partial_cmp(&pair[1]) != Some(Ordering::Less)) {
        bail!("D slews along the table line of {} do not rise ({} then {})", name(point), pair[0], pair[1]);
    }

    Ok(match line {
        [] => None,
        [(last, found)] => Some((found.value, WIDE_SPREAD.max(ONE_SIDED * (point.data_slew - last.data_slew) * time))),
        [.., (first, a), (second, b)] => {
            let slope = (b.value - a.value) / (second.data_slew - first.data_slew);
            let value = b.value + slope * (point.data_slew - second.data_slew);
            let (least, largest) = LINE_SPREAD;
            Some((value, (0.5 * (b.value - a.value).abs()).clamp(least, largest)))
        }
    })
}

/// One ngspice process that runs a bench's trials and writes each to trials.csv.
/// A restarting bench first runs the start-up to the quiet time, saves every node
/// voltage there and loads the restarted circuit in the same process.
struct Runner<'r, 'a> {
    live: Live,
    bench: &'r ConstraintBench<'a>,
    settled: Option<Settled>,
    trace: fs::File,
}

impl<'r, 'a> Runner<'r, 'a> {
    fn start(kit: &Kit, dir: &Path, bench: &'r ConstraintBench<'a>, first: &Timeline) -> Result<Self> {
        let mut live = Live::start(kit, dir, &bench.constraint_deck(first)?)?;
        let settled = if bench.restarts() {
            live.ask(&bench.startup())?;
            let path = dir.join(STATE_FILE);
            let text = fs::read_to_string(&path).with_context(|| format!("reading the start-up state {}", path.display()))?;
            let settled = read_settled(&text, bench.quiet()).with_context(|| format!("start-up state {}", path.display()))?;
            fs::write(dir.join(RESTART_DECK), bench.restart_deck(first, &settled)?)?;
            live.ask(&format!("source {RESTART_DECK}"))?;
            Some(settled)
        } else {
            None
        };
        let mut trace = fs::File::create(dir.join("trials.csv"))?;
        writeln!(trace, "data_slew,clock_slew,offset_s,{},end_s", figure_column(bench.figure()))?;
        Ok(Runner { live, bench, settled, trace })
    }

    fn run(&mut self, line: &Timeline, offset: f64) -> Result<search::Trial> {
        let output = self.live.ask(&self.bench.trial(line, offset)?)?;
        if let Some(settled) = &self.settled {
            check_restart(self.live.last_text(), settled).with_context(|| format!("restarted run at offset {offset:e} s"))?;
        }
        let trial = self.bench.read_trial(line, offset, &output)?;
        let end = self.bench.run_end(line, offset, &output)?;
        let measured = trial.measured.map_or("none".to_string(), |t| format!("{t:e}"));
        let (data_slew, clock_slew) = line.slews();
        writeln!(self.trace, "{data_slew},{clock_slew},{offset:e},{measured},{end:e}")?;
        Ok(trial)
    }
}

/// Searches every point of one batch in one ngspice process.
fn search_batch(kit: &Kit, batch: &Batch, runs_dir: &Path, time: f64) -> Result<Vec<Found>> {
    let dir = runs_dir.join(&batch.name);
    search_in(kit, batch, &dir, time).with_context(|| format!("run folder {}", dir.display()))
}

fn search_in(kit: &Kit, batch: &Batch, dir: &Path, time: f64) -> Result<Vec<Found>> {
    let (first, _) = &batch.points[0];
    let bench = &batch.bench;
    let mut runner = Runner::start(kit, dir, bench, &bench.nominal_timeline(first.data_slew, first.clock_slew)?)?;
    let mut done: Vec<(ConstraintPoint, Found)> = Vec::new();
    // one nominal run serves every point of the batch with the same nominal times
    let mut nominal: Option<(Timeline, f64)> = None;
    for (point, prediction) in &batch.points {
        let nominal_line = bench.nominal_timeline(point.data_slew, point.clock_slew)?;
        let (value, runs_before) = match &nominal {
            Some((line, value)) if *line == nominal_line => (*value, 1),
            _ => {
                let first = runner.run(&nominal_line, nominal_line.settled)?;
                let value = first.measured.ok_or_else(|| anyhow!("the nominal run made no capture"))?;
                nominal = Some((nominal_line, value));
                (value, 0)
            }
        };
        let line = bench.timeline(point.data_slew, point.clock_slew)?;
        let settled = search::Trial { offset: line.settled, measured: Some(value) };
        let guess = starting_guess(*prediction, &done, point, time)?;
        let mut search = bench.search(settled, &line, guess, batch.resolution)?;
        let found = loop {
            match search.next()? {
                Next::Found(offset) => break offset,
                Next::Run(offset) => search.observe(runner.run(&line, offset)?)?,
            }
        };
        done.push((*point, Found { value: found, runs: search.trials.len() - runs_before, nominal: value }));
    }
    Ok(done.into_iter().map(|(_, found)| found).collect())
}

/// Column name of a bench's figure in trials.csv.
fn figure_column(figure: Figure) -> &'static str {
    match figure {
        Figure::ClockToQ => "clock_to_q_s",
        Figure::DataToQ => "data_to_q_s",
        Figure::Disturbance => "disturbance_v",
    }
}

/// How the runs of a search are made.
#[derive(Debug, Clone, Copy)]
pub struct Settings<'v> {
    pub tolerance: Tolerance,
    pub resolution: f64,
    /// every run starts from the state saved at the quiet time
    pub restart: bool,
    /// where given, runs end at their verdict
    pub verdict: Option<&'v Verdict>,
}

impl<'v> Settings<'v> {
    /// Runs from time zero to the bench's stop time.
    pub fn full(tolerance: Tolerance, resolution: f64) -> Self {
        Settings { tolerance, resolution, restart: false, verdict: None }
    }

    /// Runs from time zero that end at their verdict where one is given.
    pub fn early(tolerance: Tolerance, resolution: f64, verdict: Option<&'v Verdict>) -> Self {
        Settings { tolerance, resolution, restart: false, verdict }
    }

    /// Runs from the settled state, ending at their verdict where one is given.
    #[cfg(test)]
    pub fn restarted(tolerance: Tolerance, resolution: f64, verdict: Option<&'v Verdict>) -> Self {
        Settings { tolerance, resolution, restart: true, verdict }
    }
}

/// The histories of D that each table is searched under, by arc and data edge.
/// An entry searched under two takes the more conservative value.
#[derive(Debug, Clone, Default, PartialEq)]
pub struct Histories {
    by_table: BTreeMap<(Role, Edge), Vec<History>>,
}

impl Histories {
    /// Every arc and data edge under one history.
    #[cfg(test)]
    pub fn uniform(history: History) -> Histories {
        let by_table = ROLES.iter().flat_map(|role| EDGES.iter().map(move |edge| ((*role, *edge), vec![history]))).collect();
        Histories { by_table }
    }

    pub fn insert(&mut self, role: Role, edge: Edge, histories: Vec<History>) -> Result<()> {
        ensure!(!histories.is_empty(), "{role:?} of D {edge} needs a history");
        ensure!(self.by_table.insert((role, edge), histories).is_none(), "{role:?} of D {edge} is given its histories twice");
        Ok(())
    }

    pub fn of(&self, role: Role, edge: Edge) -> Result<&[History]> {
        self.by_table.get(&(role, edge)).map(Vec::as_slice).ok_or_else(|| anyhow!("no history of D is chosen for {role:?} of D {edge}"))
    }
}

/// Runs every point under each of its histories and keeps the more conservative
/// value: the later setup or the later hold. A point's runs count every history.
#[allow(clippy::too_many_arguments)]
fn run_points(
    kit: &Kit,
    cell: &Cell,
    corner: &Corner,
    load: f64,
    settings: Settings,
    histories: &Histories,
    wanted: &[ConstraintPoint],
    points: &mut ConstraintPoints,
    step: &str,
    runs_dir: &Path,
    jobs: usize,
) -> Result<Vec<Found>> {
    let mut pairs = Vec::new();
    for point in wanted {
        pairs.extend(histories.of(point.role, point.edge)?.iter().map(|h| (*point, *h)));
    }
    let found = search_points(kit, cell, corner, load, settings, &pairs, points, step, runs_dir, jobs)?;
    let mut merged: BTreeMap<PointKey, Found> = BTreeMap::new();
    for ((point, _), found) in pairs.iter().zip(found) {
        *points.runs.entry(point.role).or_default() += found.runs;
        merged
            .entry(point_key(point))
            .and_modify(|kept| *kept = Found { runs: kept.runs + found.runs, ..more_conservative(*kept, found) })
            .or_insert(found);
    }
    points.values.extend(merged);
    Ok(wanted.iter().map(|p| points.found(p).expect("every wanted point was searched")).collect())
}

/// The later of two constraints, with its own nominal. Both setup and hold
/// grow towards the conservative side.
fn more_conservative(a: Found, b: Found) -> Found {
    if b.value > a.value {
        b
    } else {
        a
    }
}

/// Searches every point under its history, one session for each arc, edge, clock
/// slew and history, of BATCH_POINTS points at most. Guesses come from `guesses`.
#[allow(clippy::too_many_arguments)]
pub(crate) fn search_points(
    kit: &Kit,
    cell: &Cell,
    corner: &Corner,
    load: f64,
    settings: Settings,
    wanted: &[(ConstraintPoint, History)],
    guesses: &mut ConstraintPoints,
    step: &str,
    runs_dir: &Path,
    jobs: usize,
) -> Result<Vec<Found>> {
    type GroupKey = (Role, Edge, u64, (u8, u64, history::Earlier, bool));
    let mut groups: BTreeMap<GroupKey, (History, Vec<ConstraintPoint>)> = BTreeMap::new();
    for (point, history) in wanted {
        groups.entry((point.role, point.edge, point.clock_slew.to_bits(), history.key())).or_insert_with(|| (*history, Vec::new())).1.push(*point);
    }
    let mut batches = Vec::new();
    for ((role, edge, _, _), (history, mut group)) in groups {
        group.sort_by(|a, b| a.data_slew.total_cmp(&b.data_slew));
        for chunk in group.chunks(BATCH_POINTS) {
            let number = batches.len();
            let mut bench = constraint_bench(cell, corner, role, edge, load, settings.tolerance, history)?;
            if settings.restart {
                bench = bench.restarted();
            }
            if let Some(verdict) = settings.verdict {
                bench = bench.ending(verdict);
            }
            batches.push(Batch {
                bench,
                resolution: settings.resolution,
                name: format!("constraint_{}_{}_{step}_{}_{edge}_{number}", cell.name, corner.name, format!("{role:?}").to_lowercase()),
                points: chunk.iter().map(|p| (*p, guesses.neighbours(p, corner.time))).collect(),
            });
        }
    }
    let label = format!("{} {step}", corner.name);
    let results = pool::run_each(&batches, jobs, &label, |batch| search_batch(kit, batch, runs_dir, corner.time))?;

    let mut by_point: BTreeMap<(PointKey, (u8, u64, history::Earlier, bool)), Found> = BTreeMap::new();
    for (batch, (values, seconds)) in batches.iter().zip(results) {
        let role = batch.points[0].0.role;
        *guesses.core_seconds.entry(role).or_default() += seconds;
        for ((point, _), value) in batch.points.iter().zip(values) {
            by_point.insert((point_key(point), batch.bench.history().key()), value);
        }
    }
    wanted
        .iter()
        .map(|(point, history)| by_point.get(&(point_key(point), history.key())).copied().ok_or_else(|| anyhow!("{point:?} under {history} was not searched")))
        .collect()
}

/// The nominal figure and the figure at one offset for each point (clock to Q, or
/// on a latch D to Q or the disturbance), each point in a session of its own; none
/// where the run at the offset makes no capture.
pub fn clock_to_q_at(kit: &Kit, cell: &Cell, corner: &Corner, load: f64, offsets: &[(ConstraintPoint, History, f64)], runs_dir: &Path, jobs: usize) -> Result<Vec<(f64, Option<f64>)>> {
    let results = pool::run_each(offsets, jobs, &format!("{} at offsets", corner.name), |(point, history, offset)| {
        let bench = constraint_bench(cell, corner, point.role, point.edge, load, Tolerance::Constraint, *history)?;
        let (nominal_line, line) = (bench.nominal_timeline(point.data_slew, point.clock_slew)?, bench.timeline(point.data_slew, point.clock_slew)?);
        let name = format!("offset_{}_{}_{}_{}", cell.name, corner.name, format!("{:?}", point.role).to_lowercase(), point.edge);
        let dir = runs_dir.join(name);
        let mut live = Live::start(kit, &dir, &bench.constraint_deck(&nominal_line)?)?;
        let mut run = |line: &Timeline, offset: f64| -> Result<search::Trial> {
            let output = live.ask(&bench.trial(line, offset)?)?;
            bench.read_trial(line, offset, &output).with_context(|| format!("run folder {}", dir.display()))
        };
        let nominal = run(&nominal_line, nominal_line.settled)?.measured.ok_or_else(|| anyhow!("the nominal run made no capture; run folder {}", dir.display()))?;
        Ok((nominal, run(&line, *offset)?.measured))
    })?;
    Ok(results.into_iter().map(|(value, _)| value).collect())
}

/// Why one index point was added.
#[derive(Debug, Clone, PartialEq)]
pub struct AddedPoint {
    pub role: Role,
    /// the pin whose transition the axis holds
    pub axis: String,
    pub value: f64,
    pub reason: String,
}

/// The default against the tight setting at one point.
#[derive(Debug, Clone, PartialEq)]
pub struct ToleranceCheck {
    pub point: ConstraintPoint,
    pub default: Found,
    pub tight: Found,
}

pub struct ConstraintArcs {
    pub arcs: Vec<Arc>,
    pub points: ConstraintPoints,
    pub added: Vec<AddedPoint>,
    /// largest probe miss left by the chosen index, s, by arc; none where the index was kept unprobed
    pub worst_miss: BTreeMap<Role, Option<f64>>,
    pub tolerance: ToleranceCheck,
    pub budgets: Vec<Budget>,
}

/// The table of each data edge under its Liberty name, rise_constraint first.
pub fn constraint_tables(mut by_edge: Vec<(Edge, Vec<Vec<f64>>)>) -> Vec<(Quantity, Vec<Vec<f64>>)> {
    by_edge.sort_by_key(|(edge, _)| *edge);
    by_edge.into_iter().map(|(edge, table)| (Quantity::constraint_of(edge), table)).collect()
}

/// A search of shortened runs (ended at their verdict, or restarted from the settled
/// state) must give the lattice point of full-length runs.
pub fn same_lattice_point(point: &ConstraintPoint, shortened: f64, full: f64) -> Result<()> {
    ensure!(shortened.is_finite() && full.is_finite(), "{:?} of D {} has no finite value to check ({shortened:e} and {full:e} s)", point.role, point.edge);
    let step = |value: f64| (value / RESOLUTION).round() as i64;
    ensure!(
        step(shortened) == step(full),
        "{:?} of D {} at D slew {} and clock slew {}: shortened runs give {:.1} ps and full-length runs {:.1} ps",
        point.role,
        point.edge,
        point.data_slew,
        point.clock_slew,
        shortened * 1e12,
        full * 1e12
    );
    Ok(())
}

/// The constraint settings serve only where they meet a tight run.
pub fn tolerance_agrees(default: f64, tight: f64) -> Result<()> {
    ensure!(
        (tight - default).abs() <= TOLERANCE_BOUND,
        "setup at the constraint runs' tolerances, {:.3} ps, misses the tight run's {:.3} ps by more than {} ps",
        default * 1e12,
        tight * 1e12,
        TOLERANCE_BOUND * 1e12
    );
    Ok(())
}

/// Index of one arc.
struct Grid {
    data: Vec<f64>,
    clock: Vec<f64>,
}

/// Probe positions of one axis, level by level: the midpoints of every interval
/// left by the kit's index and the levels before, so the kit's points and all
/// levels together split each interval of the kit into 2^PROBE_HALVINGS parts.
fn probe_levels(index: &[f64]) -> Result<Vec<Vec<f64>>> {
    let mut axis = index.to_vec();
    let mut levels = Vec::new();
    for _ in 0..PROBE_HALVINGS {
        let level = intervals(&axis).into_iter().map(|(a, b)| written(midpoint(a, b))).collect::<Result<Vec<f64>>>()?;
        axis.extend(&level);
        axis.sort_by(f64::total_cmp);
        levels.push(level);
    }
    Ok(levels)
}

/// A slew as the Liberty index writes it. Some sixteenths of the kit's intervals
/// need seven digits (1.651875 ns) and the Liberty writes six, so each probe is
/// placed at the written value and the table holds the slews it was measured at.
fn written(slew: f64) -> Result<f64> {
    let text = number(slew)?;
    text.parse().with_context(|| format!("slew {slew} written as {text}"))
}

/// The kit's index and every probe position, rising.
fn candidates(index: &[f64]) -> Result<Vec<f64>> {
    let mut axis: Vec<f64> = index.iter().copied().chain(probe_levels(index)?.into_iter().flatten()).collect();
    axis.sort_by(f64::total_cmp);
    Ok(axis)
}

/// The knots of one axis of one arc from its probes on both outer lines of the
/// other axis and both data edges, with a reason for each knot past the kit's.
fn choose_axis(points: &ConstraintPoints, role: Role, kit: (&[f64], &[f64]), along_data: bool, pins: (&str, &str)) -> Result<(Vec<f64>, Option<f64>, Vec<AddedPoint>)> {
    let (index, other) = if along_data { (kit.0, kit.1) } else { (kit.1, kit.0) };
    let (pin, other_pin) = if along_data { pins } else { (pins.1, pins.0) };
    let positions = candidates(index)?;
    let outer = [other[0], other[other.len() - 1]];
    let labels: Vec<(Edge, f64)> = EDGES.iter().flat_map(|e| outer.iter().map(move |o| (*e, *o))).collect();
    let lines: Vec<Vec<f64>> = labels
        .iter()
        .map(|(edge, line)| positions.iter().map(|x| if along_data { points.value(role, *edge, *x, *line) } else { points.value(role, *edge, *line, *x) }).collect())
        .collect();
    let chosen = knots::choose_knots(&positions, &lines, index, AXIS_BOUND).with_context(|| format!("{role:?} knots along {pin}"))?;

    let mut added = Vec::new();
    for (place, knot) in chosen.chosen.iter().enumerate() {
        if index.contains(&positions[*knot]) {
            continue;
        }
        let (before, after) = (chosen.chosen[place - 1], chosen.chosen[place + 1]);
        let miss = knots::span_miss(&positions, &lines, before, after).expect("a knot past the kit's lies between two others");
        let (edge, line) = labels[miss.line];
        added.push(AddedPoint {
            role,
            axis: pin.to_string(),
            value: positions[*knot],
            reason: format!(
                "without it, linear interpolation from {} to {} misses the probe at {} by {:.2} ps ({edge} constraint, {other_pin} slew {})",
                number(positions[before])?,
                number(positions[after])?,
                number(positions[miss.position])?,
                miss.value * 1e12,
                number(line)?
            ),
        });
    }
    let knots = chosen.chosen.iter().map(|k| positions[*k]).collect();
    Ok((knots, chosen.worst.map(|m| m.value), added))
}

/// Liberty timing_type of an arc of D against the capturing edge: setup_rising on a
/// flip-flop or GATE_N, setup_falling on GATE.
pub fn timing_type(cell: &Cell, role: Role) -> Result<&'static str> {
    Arc { pin: cell.data.clone(), related_pin: cell.clock.clone(), role, related_edge: Some(cell.capture), timing_sense: None, index_1: vec![], index_2: vec![], tables: vec![] }.timing_type()
}

/// The setup and hold tables of an earlier library of the same cell and corner, s.
pub fn prior_tables(cell: &Cell, corner: &Corner, library: &WrittenLibrary) -> Result<Prior> {
    ensure!(library.cell == cell.name && library.corner == corner.name, "the earlier library holds {} at {}, not {} at {}", library.cell, library.corner, cell.name, corner.name);
    let mut prior = Prior::new();
    for role in ROLES {
        let timing_type = timing_type(cell, role)?;
        for edge in EDGES {
            let table = library.constraint(&cell.data, &cell.clock, timing_type, Quantity::constraint_of(edge).liberty_name())?;
            let values = table.values.iter().map(|row| row.iter().map(|v| v * corner.time).collect()).collect();
            prior.insert((role, edge), (table.index_1.clone(), table.index_2.clone(), values));
        }
    }
    Ok(prior)
}

/// How an earlier run's tables serve a run.
#[derive(Debug, Clone)]
pub enum Earlier {
    None,
    /// values start the searches
    Guesses(Prior),
    /// values start the searches, and each arc keeps the earlier index with no probing
    Index(Prior),
}

/// The index of one arc in an earlier run's tables, the same for both data edges.
fn earlier_index(prior: &Prior, role: Role) -> Result<(Vec<f64>, Vec<f64>)> {
    let rise = prior.get(&(role, Edge::Rise)).ok_or_else(|| anyhow!("the earlier library has no {role:?} table of rising D"))?;
    let fall = prior.get(&(role, Edge::Fall)).ok_or_else(|| anyhow!("the earlier library has no {role:?} table of falling D"))?;
    ensure!(rise.0 == fall.0 && rise.1 == fall.1, "the earlier library's {role:?} tables of the two data edges have different indexes");
    Ok((rise.0.clone(), rise.1.clone()))
}

/// Setup and hold of D against the capturing clock edge, for both edges of D. Each
/// axis of each arc is probed at 16 steps across every interval of the kit's index,
/// along both outer lines of the other axis, and the index holds the kit's points
/// and the fewest probe positions between which linear interpolation meets every
/// probe within AXIS_BOUND. A kept index is used as it is.
#[allow(clippy::too_many_arguments)]
pub fn measure_constraint_arcs(
    kit: &Kit,
    cell: &Cell,
    corner: &Corner,
    load: f64,
    extra: &[ConstraintPoint],
    earlier: Earlier,
    histories: &Histories,
    verdict: Option<&Verdict>,
    runs_dir: &Path,
    jobs: usize,
) -> Result<ConstraintArcs> {
    let (data, clock) = corner.header.constraint_index.clone();
    ensure!(data.len() >= 2 && clock.len() >= 2, "{}: the kit's constraint index needs two points on each axis", cell.name);
    let mut grids: BTreeMap<Role, Grid> = BTreeMap::new();
    for role in ROLES {
        let grid = match &earlier {
            Earlier::Index(prior) => {
                let (data, clock) = earlier_index(prior, role)?;
                let (kit_data, kit_clock) = &corner.header.constraint_index;
                ensure!(
                    kit_data.iter().all(|d| data.contains(d)) && kit_clock.iter().all(|c| clock.contains(c)),
                    "the earlier {role:?} index does not hold the kit's"
                );
                Grid { data, clock }
            }
            _ => Grid { data: data.clone(), clock: clock.clone() },
        };
        grids.insert(role, grid);
    }
    let kept = matches!(earlier, Earlier::Index(_));
    let prior = match earlier {
        Earlier::None => None,
        Earlier::Guesses(prior) | Earlier::Index(prior) => Some(prior),
    };
    let mut points = ConstraintPoints { prior: prior.unwrap_or_default(), ..Default::default() };
    let mut added = Vec::new();
    let mut worst_miss: BTreeMap<Role, Option<f64>> = ROLES.iter().map(|r| (*r, None)).collect();
    let run = |wanted: &[ConstraintPoint], points: &mut ConstraintPoints, step: &str| {
        run_points(kit, cell, corner, load, Settings::early(Tolerance::Constraint, RESOLUTION, verdict), histories, wanted, points, step, runs_dir, jobs)
    };
    let grid_points = |grids: &BTreeMap<Role, Grid>, points: &ConstraintPoints| -> Vec<ConstraintPoint> {
        let mut wanted = Vec::new();
        for (role, grid) in grids {
            for edge in EDGES {
                for data_slew in &grid.data {
                    for clock_slew in &grid.clock {
                        let point = ConstraintPoint { role: *role, edge, data_slew: *data_slew, clock_slew: *clock_slew };
                        if points.found(&point).is_none() {
                            wanted.push(point);
                        }
                    }
                }
            }
        }
        wanted
    };

    // one point of each table first, so that every other search starts from a guess
    let (first_data, first_clock) = (data[0], clock[0]);
    let seeds: Vec<ConstraintPoint> = ROLES
        .iter()
        .flat_map(|role| EDGES.iter().map(move |edge| ConstraintPoint { role: *role, edge: *edge, data_slew: first_data, clock_slew: first_clock }))
        .collect();
    run(&seeds, &mut points, "seed")?;

    if !kept {
        // the kit's grid, then the probes level by level, each between measured neighbours
        run(&grid_points(&grids, &points), &mut points, "kit")?;
        let outer_data = [data[0], data[data.len() - 1]];
        let outer_clock = [clock[0], clock[clock.len() - 1]];
        for (level, (data_level, clock_level)) in probe_levels(&data)?.iter().zip(probe_levels(&clock)?).enumerate() {
            let mut probes = Vec::new();
            for role in ROLES {
                for edge in EDGES {
                    for d in data_level {
                        probes.extend(outer_clock.iter().map(|c| ConstraintPoint { role, edge, data_slew: *d, clock_slew: *c }));
                    }
                    for c in &clock_level {
                        probes.extend(outer_data.iter().map(|d| ConstraintPoint { role, edge, data_slew: *d, clock_slew: *c }));
                    }
                }
            }
            run(&probes, &mut points, &format!("probe{}", level + 1))?;
        }

        // knots of each axis
        for (role, grid) in grids.iter_mut() {
            let pins = (cell.data.as_str(), cell.clock.as_str());
            let (data_knots, data_miss, data_added) = choose_axis(&points, *role, (&data, &clock), true, pins)?;
            let (clock_knots, clock_miss, clock_added) = choose_axis(&points, *role, (&data, &clock), false, pins)?;
            *grid = Grid { data: data_knots, clock: clock_knots };
            added.extend(data_added.into_iter().chain(clock_added));
            worst_miss.insert(*role, Some(data_miss.unwrap_or(0.0).max(clock_miss.unwrap_or(0.0))));
        }
    }

    // every grid point not yet measured, and the extra points
    let mut fill: Vec<ConstraintPoint> = extra.iter().filter(|p| points.found(p).is_none()).copied().collect();
    fill.extend(grid_points(&grids, &points));
    run(&fill, &mut points, "grid")?;

    // constraint against tight settings at the first grid point, each searched to a tenth of the table's resolution
    let point = seeds[0];
    let fine = RESOLUTION / 10.0;
    let mut check = ConstraintPoints::default();
    check.values.insert(point_key(&point), points.found(&point).expect("seeded"));
    let mut tight_points = ConstraintPoints::default();
    tight_points.values.insert(point_key(&point), points.found(&point).expect("seeded"));
    let default = run_points(kit, cell, corner, load, Settings::early(Tolerance::Constraint, fine, verdict), histories, &[point], &mut check, "default", runs_dir, jobs)?[0];
    let tight = run_points(kit, cell, corner, load, Settings::early(Tolerance::Tight, fine, None), histories, &[point], &mut tight_points, "tight", runs_dir, jobs)?[0];
    tolerance_agrees(default.value, tight.value).map_err(|e| anyhow!("{} at {}: {e}", cell.name, corner.name))?;

    // the first entry of every table line again, from time zero and to the full stop time
    let mut lines = Vec::new();
    for (role, grid) in &grids {
        for edge in EDGES {
            lines.extend(grid.clock.iter().map(|c| ConstraintPoint { role: *role, edge, data_slew: grid.data[0], clock_slew: *c }));
        }
    }
    let mut full = ConstraintPoints::default();
    for point in &lines {
        full.repeats.insert(point_key(point), points.found(point).expect("every grid point was searched").value);
    }
    let full_found = run_points(kit, cell, corner, load, Settings::full(Tolerance::Constraint, RESOLUTION), histories, &lines, &mut full, "full", runs_dir, jobs)?;
    let misses: Vec<String> = lines
        .iter()
        .zip(&full_found)
        .filter_map(|(point, found)| same_lattice_point(point, points.found(point).expect("searched").value, found.value).err())
        .map(|e| e.to_string())
        .collect();
    ensure!(misses.is_empty(), "{} at {}: the full-length check misses at {} of {} points:\n{}", cell.name, corner.name, misses.len(), lines.len(), misses.join("\n"));

    // tables in the header's time unit
    let mut arcs = Vec::new();
    let mut budgets = Vec::new();
    for (role, grid) in &grids {
        let table = |edge: Edge| -> Vec<Vec<f64>> {
            grid.data.iter().map(|d| grid.clock.iter().map(|c| points.value(*role, edge, *d, *c) / corner.time).collect()).collect()
        };
        arcs.push(Arc {
            pin: cell.data.clone(),
            related_pin: cell.clock.clone(),
            role: *role,
            related_edge: Some(cell.capture),
            timing_sense: None,
            index_1: grid.data.clone(),
            index_2: grid.clock.clone(),
            tables: constraint_tables(EDGES.iter().map(|e| (*e, table(*e))).collect()),
        });
        let name = format!("{role:?}").to_lowercase();
        budgets.push(Budget { step: format!("{name} arc, {}", cell.name), runs: points.runs[role], core_seconds: points.core_seconds[role] });
    }
    budgets.push(Budget {
        step: format!("tolerance check, {}", cell.name),
        runs: check.runs.values().sum::<usize>() + tight_points.runs.values().sum::<usize>(),
        core_seconds: check.core_seconds.values().sum::<f64>() + tight_points.core_seconds.values().sum::<f64>(),
    });
    budgets.push(Budget {
        step: format!("full-length check, {}", cell.name),
        runs: full.runs.values().sum(),
        core_seconds: full.core_seconds.values().sum(),
    });
    let tolerance = ToleranceCheck { point, default, tight };
    Ok(ConstraintArcs { arcs, points, added, worst_miss, tolerance, budgets })
}

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;

    #[test]
    fn each_data_edge_lands_in_its_own_constraint_in_either_order() {
        let rising = vec![vec![0.11]];
        let falling = vec![vec![0.22]];
        let expected = vec![(Quantity::RiseConstraint, rising.clone()), (Quantity::FallConstraint, falling.clone())];
        assert_eq!(constraint_tables(vec![(Edge::Rise, rising.clone()), (Edge::Fall, falling.clone())]), expected);
        assert_eq!(constraint_tables(vec![(Edge::Fall, falling), (Edge::Rise, rising)]), expected);
    }

    #[test]
    fn probes_split_each_kit_interval_into_sixteen_and_hold_the_halved_index() {
        let kit = [0.0186, 0.51636, 1.263, 2.5074];
        let levels = probe_levels(&kit).unwrap();
        assert_eq!(levels.iter().map(Vec::len).collect::<Vec<_>>(), vec![3, 6, 12, 24]);
        let all = candidates(&kit).unwrap();
        assert_eq!(all.len(), 49);
        assert!(all.windows(2).all(|w| w[0] < w[1]));
        assert!(kit.iter().all(|k| all.contains(k)));
        for (kit_point, step) in kit.windows(2).zip(all.chunks(16)) {
            assert!(step.iter().enumerate().all(|(i, x)| (x - (kit_point[0] + (kit_point[1] - kit_point[0]) * i as f64 / 16.0)).abs() <= 1e-5), "{step:?}");
        }

        // every position is the one the Liberty writes, 1.651875 included
        assert!(all.iter().all(|x| number(*x).unwrap().parse::<f64>().unwrap() == *x));
        assert!(all.contains(&1.65187) && !all.contains(&1.651875));
        // the setup index that halving gave on sg13g2_dfrbp_1 at typ
        for written in [0.04971, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.70302, 0.88968, 1.07634, 1.5741, 1.8852, 2.1963] {
            assert!(all.iter().any(|x| (x - written).abs() < 1e-12), "{written}");
        }
    }

    /// Setup probes along both outer lines of both axes of the index (0, 0.8, 1.6)
    /// on both data edges, straight but for one bump along D.
    fn probed(bump: f64, at: f64, edge: Edge, clock_line: f64) -> ConstraintPoints {
        let kit = [0.0, 0.8, 1.6];
        let mut points = ConstraintPoints::default();
        for e in EDGES {
            for x in candidates(&kit).unwrap() {
                for line in [0.0, 1.6] {
                    let value = |d: f64, c: f64| 100.0 * PS + 40.0 * PS * d + 5.0 * PS * c + if e == edge && d == at && c == clock_line { bump } else { 0.0 };
                    store(&mut points, setup_point(e, x, line), value(x, line));
                    store(&mut points, setup_point(e, line, x), value(line, x));
                }
            }
        }
        points
    }

    #[test]
    fn a_probe_past_the_bound_adds_its_point_with_edge_and_line() {
        let kit = [0.0, 0.8, 1.6];
        let pins = ("D", "CLK");
        let points = probed(1.001 * PS, 0.4, Edge::Fall, 1.6);
        let (knots, worst, added) = choose_axis(&points, Role::Setup, (&kit, &kit), true, pins).unwrap();
        assert_eq!(knots, vec![0.0, 0.4, 0.8, 1.6]);
        // the probe at 0.35 is left 7/8 of the bump off the line to the bumped knot
        assert!((worst.unwrap() - 0.875875 * PS).abs() < 1e-18, "{worst:?}");
        assert_eq!(added.len(), 1);
        assert_eq!((added[0].axis.as_str(), added[0].value), ("D", 0.4));
        let reason = &added[0].reason;
        assert!(reason.contains("from 0 to 0.8 misses the probe at 0.4 by 1.00 ps (fall constraint, CLK slew 1.6)"), "{reason}");

        // the clock axis is straight and keeps the kit's points alone
        let (knots, worst, added) = choose_axis(&points, Role::Setup, (&kit, &kit), false, pins).unwrap();
        assert_eq!(knots, kit.to_vec());
        assert!(worst.unwrap() < 1e-20 && added.is_empty(), "{worst:?} {added:?}");

        let (knots, worst, added) = choose_axis(&probed(0.999 * PS, 0.4, Edge::Fall, 1.6), Role::Setup, (&kit, &kit), true, pins).unwrap();
        assert_eq!(knots, kit.to_vec());
        assert!((worst.unwrap() - 0.999 * PS).abs() < 1e-18 && added.is_empty(), "{worst:?}");
    }

    #[test]
    fn a_kept_index_must_be_one_for_both_data_edges() {
        let table = |index_2: Vec<f64>| (vec![0.1, 0.5], index_2, vec![vec![0.0; 2]; 2]);
        let mut prior = Prior::new();
        prior.insert((Role::Hold, Edge::Rise), table(vec![0.1, 0.9]));
        assert!(earlier_index(&prior, Role::Hold).unwrap_err().to_string().contains("falling D"));
        prior.insert((Role::Hold, Edge::Fall), table(vec![0.1, 0.8]));
        assert!(earlier_index(&prior, Role::Hold).unwrap_err().to_string().contains("different indexes"));
        prior.insert((Role::Hold, Edge::Fall), table(vec![0.1, 0.9]));
        assert_eq!(earlier_index(&prior, Role::Hold).unwrap(), (vec![0.1, 0.5], vec![0.1, 0.9]));
        assert!(earlier_index(&prior, Role::Setup).is_err());
    }

    #[test]
    fn the_full_length_check_needs_the_same_lattice_point() {
        let point = setup_point(Edge::Fall, 0.0186, 0.51636);
        same_lattice_point(&point, 118.3 * PS, 118.3 * PS).unwrap();
        same_lattice_point(&point, 118.3 * PS, 118.30000001 * PS).unwrap();
        let err = same_lattice_point(&point, 118.3 * PS, 118.4 * PS).unwrap_err().to_string();
        assert!(err.contains("Setup of D fall at D slew 0.0186 and clock slew 0.51636") && err.contains("118.3 ps") && err.contains("118.4 ps"), "{err}");
        assert!(same_lattice_point(&point, 118.4 * PS, 118.3 * PS).is_err());
        assert!(same_lattice_point(&point, f64::NAN, 118.3 * PS).is_err());
    }

    #[test]
    fn tolerance_check_holds_at_a_tenth_of_a_picosecond() {
        tolerance_agrees(118.0 * PS, 118.0999 * PS).unwrap();
        tolerance_agrees(118.0999 * PS, 118.0 * PS).unwrap();
        assert!(tolerance_agrees(118.0 * PS, 118.1001 * PS).unwrap_err().to_string().contains("misses the tight run"));
        assert!(tolerance_agrees(118.1001 * PS, 118.0 * PS).is_err());
        assert!(tolerance_agrees(f64::NAN, 118.0 * PS).is_err());
    }

    fn setup_point(edge: Edge, data_slew: f64, clock_slew: f64) -> ConstraintPoint {
        ConstraintPoint { role: Role::Setup, edge, data_slew, clock_slew }
    }

    fn store(points: &mut ConstraintPoints, point: ConstraintPoint, value: f64) {
        points.values.insert(point_key(&point), Found { value, runs: 1, nominal: 200.0 * PS });
    }

    #[test]
    fn guesses_interpolate_between_neighbours_before_taking_one_side() {
        let mut points = ConstraintPoints::default();
        store(&mut points, setup_point(Edge::Rise, 0.1, 0.1), 100.0 * PS);
        store(&mut points, setup_point(Edge::Rise, 0.5, 0.1), 140.0 * PS);
        store(&mut points, setup_point(Edge::Fall, 0.3, 0.1), 999.0 * PS);
        let (value, spread) = points.neighbours(&setup_point(Edge::Rise, 0.2, 0.1), 1e-9).unwrap();
        assert!((value - 110.0 * PS).abs() < 1e-18 && (spread - 4.0 * PS).abs() < 1e-18, "{value:e} {spread:e}");
        // only one neighbour along the clock axis: its value, spread from the distance
        let (value, spread) = points.neighbours(&setup_point(Edge::Rise, 0.5, 0.9), 1e-9).unwrap();
        assert!((value - 140.0 * PS).abs() < 1e-18 && (spread - 40.0 * PS).abs() < 1e-18, "{value:e} {spread:e}");
        assert!(points.neighbours(&setup_point(Edge::Fall, 0.2, 0.9), 1e-9).is_none());

        // the clock's step on the nearest found line carried over: 140 + (125 - 100) ps,
        // with a tenth of the smaller step as its spread, tighter than the far interpolation
        store(&mut points, setup_point(Edge::Rise, 0.1, 0.2), 125.0 * PS);
        store(&mut points, setup_point(Edge::Rise, 2.5, 0.2), 900.0 * PS);
        let (value, spread) = points.neighbours(&setup_point(Edge::Rise, 0.5, 0.2), 1e-9).unwrap();
        assert!((value - 165.0 * PS).abs() < 1e-18 && (spread - 2.5 * PS).abs() < 1e-18, "{value:e} {spread:e}");
        // where the interpolation along the line is tighter, it is taken
        store(&mut points, setup_point(Edge::Rise, 0.6, 0.2), 172.0 * PS);
        let (value, spread) = points.neighbours(&setup_point(Edge::Rise, 0.5, 0.2), 1e-9).unwrap();
        assert!((value - 162.6 * PS).abs() < 1e-18 && (spread - 4.7 * PS).abs() < 1e-18, "{value:e} {spread:e}");

        // an earlier table comes before any neighbour: its grid points closely, between them loosely
        points.prior.insert((Role::Setup, Edge::Rise), (vec![0.1, 0.5], vec![0.1, 0.9], vec![vec![101.0 * PS, 103.0 * PS], vec![141.0 * PS, 149.0 * PS]]));
        let (value, spread) = points.neighbours(&setup_point(Edge::Rise, 0.5, 0.9), 1e-9).unwrap();
        assert!((value - 149.0 * PS).abs() < 1e-18 && spread == PRIOR_SPREAD, "{value:e} {spread:e}");
        let (value, spread) = points.neighbours(&setup_point(Edge::Rise, 0.3, 0.5), 1e-9).unwrap();
        assert!((value - 123.5 * PS).abs() < 1e-18 && spread == 2.0 * PS, "{value:e} {spread:e}");
        assert_eq!(points.neighbours(&setup_point(Edge::Rise, 0.1, 0.1), 1e-9).unwrap().0, 100.0 * PS, "a point of this run comes first");
    }

    #[test]
    fn an_entry_under_two_histories_keeps_the_later_value_in_either_order() {
        let early = Found { value: -270.0 * PS, runs: 5, nominal: 219.0 * PS };
        let late = Found { value: -269.5 * PS, runs: 6, nominal: 219.5 * PS };
        assert_eq!(more_conservative(early, late), late);
        assert_eq!(more_conservative(late, early), late);
        let setup = (Found { value: 117.9 * PS, ..early }, Found { value: 117.5 * PS, ..late });
        assert_eq!(more_conservative(setup.0, setup.1).value, 117.9 * PS);
        assert_eq!(more_conservative(setup.1, setup.0).value, 117.9 * PS);
    }

    #[test]
    fn every_table_needs_its_histories_once() {
        let mut histories = Histories::default();
        histories.insert(Role::Hold, Edge::Rise, vec![History::shortest_fast()]).unwrap();
        assert!(histories.insert(Role::Hold, Edge::Rise, vec![History::shortest_fast()]).unwrap_err().to_string().contains("twice"));
        assert!(histories.insert(Role::Hold, Edge::Fall, vec![]).unwrap_err().to_string().contains("needs a history"));
        assert!(histories.of(Role::Setup, Edge::Rise).unwrap_err().to_string().contains("no history of D"));
        assert_eq!(Histories::uniform(History::shortest_fast()).of(Role::Setup, Edge::Fall).unwrap(), &[History::shortest_fast()]);
    }

    /// Setup points found along the rising-D line at a clock slew of 0.1, by D slew and value in ps.
    fn line(entries: &[(f64, f64)]) -> Vec<(ConstraintPoint, Found)> {
        entries.iter().map(|(slew, value)| (setup_point(Edge::Rise, *slew, 0.1), Found { value: value * PS, runs: 1, nominal: 200.0 * PS })).collect()
    }

    #[test]
    fn extrapolation_is_linear_through_the_last_two_points_of_the_line() {
        let point = setup_point(Edge::Rise, 0.7, 0.1);
        let near = |guess: Option<(f64, f64)>, value: f64, spread: f64| {
            let (v, s) = guess.unwrap();
            (v - value * PS).abs() < 1e-18 && (s - spread * PS).abs() < 1e-18
        };
        assert_eq!(extrapolate(&[], &point, 1e-9).unwrap(), None);

        // one point: its value, spread from the distance in slew but 5 ps at least
        assert!(near(extrapolate(&line(&[(0.5, 116.0)]), &point, 1e-9).unwrap(), 116.0, 10.0));
        assert!(near(extrapolate(&line(&[(0.65, 116.0)]), &point, 1e-9).unwrap(), 116.0, 5.0));

        // two or more: the last two, with half their difference as the spread, from 1 to 5 ps
        assert!(near(extrapolate(&line(&[(0.1, 100.0), (0.3, 110.0), (0.5, 116.0)]), &point, 1e-9).unwrap(), 122.0, 3.0));
        assert!(near(extrapolate(&line(&[(0.3, 110.0), (0.5, 110.4)]), &point, 1e-9).unwrap(), 110.8, 1.0));
        assert!(near(extrapolate(&line(&[(0.3, 100.0), (0.5, 130.0)]), &point, 1e-9).unwrap(), 160.0, 5.0));
    }

    #[test]
    fn a_garbled_entry_fails_the_extrapolation() {
        let point = setup_point(Edge::Rise, 0.7, 0.1);
        let fails = |entries: &[(f64, f64)], text: &str| {
            let error = extrapolate(&line(entries), &point, 1e-9).unwrap_err().to_string();
            assert!(error.contains(text), "{entries:?}: {error}");
        };
        fails(&[(0.3, 110.0), (0.5, f64::NAN)], "cannot start a search");
        fails(&[(0.5, f64::INFINITY)], "cannot start a search");
        fails(&[(0.5, 116.0), (0.3, 110.0)], "do not rise");
        fails(&[(0.3, 110.0), (0.3, 111.0)], "do not rise");
        fails(&[(0.3, 110.0), (0.9, 130.0)], "do not rise");
        fails(&[(0.3, 110.0), (f64::NAN, 130.0)], "do not rise");

        let mut other = line(&[(0.3, 110.0)]);
        other.push((setup_point(Edge::Rise, 0.5, 0.9), Found { value: 130.0 * PS, runs: 1, nominal: 200.0 * PS }));
        assert!(extrapolate(&other, &point, 1e-9).unwrap_err().to_string().contains("off the table line"));

        // a garbled entry fails even where a close prediction would serve
        assert!(starting_guess(Some((120.0 * PS, PRIOR_SPREAD)), &line(&[(0.3, f64::NAN)]), &point, 1e-9).is_err());
    }

    #[test]
    fn a_search_starts_from_the_tighter_of_the_neighbours_and_the_line() {
        let point = setup_point(Edge::Rise, 0.5, 0.1);
        let mut done = line(&[(0.1, 100.0), (0.3, 110.0)]);
        // a point of another line at a higher D slew is left out
        done.push((setup_point(Edge::Rise, 0.7, 0.9), Found { value: 300.0 * PS, runs: 1, nominal: 200.0 * PS }));
        let guess = |prediction: Option<(f64, f64)>, done: &[(ConstraintPoint, Found)]| starting_guess(prediction, done, &point, 1e-9).unwrap();

        // the line gives 120 ps with 5 ps: a tighter guess of the neighbours wins
        for close in [(130.0 * PS, PRIOR_SPREAD), (130.0 * PS, FOUND_SPREAD), (130.0 * PS, 2.0 * PS), (130.0 * PS, 4.9 * PS)] {
            assert_eq!(guess(Some(close), &done), Some(close));
        }
        let (value, spread) = guess(Some((130.0 * PS, 5.1 * PS)), &done).unwrap();
        assert!((value - 120.0 * PS).abs() < 1e-18 && (spread - 5.0 * PS).abs() < 1e-18, "{value:e} {spread:e}");

        // one point of the line: the neighbours first, else that point
        assert_eq!(guess(Some((130.0 * PS, 40.0 * PS)), &done[..1]), Some((130.0 * PS, 40.0 * PS)));
        let (value, spread) = guess(None, &done[..1]).unwrap();
        assert!((value - 100.0 * PS).abs() < 1e-18 && (spread - 20.0 * PS).abs() < 1e-18, "{value:e} {spread:e}");
        assert_eq!(guess(None, &[]), None);
    }

    /// Clock to Q on a canned table line: the curve of the search tests, with its
    /// balance point moving by 25 ps per ns of D slew and bending upward.
    fn line_curve(slew: f64, x: f64) -> Option<f64> {
        let balance = 90.0 * PS + 25.0 * PS * slew + 8.0 * PS * slew * slew;
        (x > balance).then(|| 200.0 * PS + 8.0 * PS * (-(x - balance) / (12.0 * PS)).exp() + 6.0 * PS * (20.0 * PS / (x - balance)).ln().max(0.0))
    }

    fn search_line(slew: f64, guess: Option<(f64, f64)>) -> (f64, usize) {
        let settled = 1200.0 * PS;
        let nominal = search::Trial { offset: settled, measured: line_curve(slew, settled) };
        let mut search = search::PushoutSearch::begin(nominal, -300.0 * PS, guess, RESOLUTION).unwrap();
        loop {
            match search.next().unwrap() {
                Next::Found(x) => return (x, search.trials.len()),
                Next::Run(x) => search.observe(search::Trial { offset: x, measured: line_curve(slew, x) }).unwrap(),
            }
        }
    }

    #[test]
    fn searches_along_a_canned_line_start_from_the_points_found() {
        let mut done: Vec<(ConstraintPoint, Found)> = Vec::new();
        let (mut warm_total, mut cold_total) = (0, 0);
        for slew in [0.02, 0.1, 0.3, 0.6, 1.0, 1.5] {
            let point = setup_point(Edge::Rise, slew, 0.1);
            let guess = starting_guess(None, &done, &point, 1e-9).unwrap();
            let (found, runs) = search_line(slew, guess);
            let (cold, cold_runs) = search_line(slew, None);
            assert_eq!(found, cold, "D slew {slew}");
            if done.len() >= 2 {
                let (value, spread) = guess.unwrap();
                assert!((value - cold).abs() < spread - RESOLUTION, "D slew {slew}: {value:e} ± {spread:e} misses {cold:e}");
                assert!(runs < cold_runs, "D slew {slew}: {runs} runs, {cold_runs} without a guess");
            }
            (warm_total, cold_total) = (warm_total + runs, cold_total + cold_runs);
            done.push((point, Found { value: found, runs, nominal: 200.0 * PS }));
        }
        assert!(warm_total < cold_total, "{warm_total} runs against {cold_total}");
    }
}
