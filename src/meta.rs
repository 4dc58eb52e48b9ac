//! The metastability measurement and the characterisation run around it.
//!
//! Per cell, corner, temperature and data edge we bisect the data-edge offset
//! to the balance point, sweep the offset on both sides of it, and fit
//! t_CQ = c − τ ln|δ| to Q's last crossing with one τ for both sides. Each
//! side's window is referred to the nominal t_CQ and T_W is their sum.

use crate::arcs::{self, CellTiming};
use crate::bench::{Bench, NOMINAL_LEAD, T_CAPTURE};
use crate::config::{self, Cell, Corner, Edge, Kind};
use crate::fit::{self, Sample};
use crate::kit::Kit;
use crate::liberty::{self, LibraryInput};
use crate::plot;
use crate::pool::{self, Timed};
use crate::report::{self, Budget};
use crate::runid;
use crate::session::{Output, Session};
use crate::table::{self, Point, Row, Side};
use anyhow::{bail, Context, Result};
use std::collections::BTreeMap;
use std::fs;
use std::path::{Path, PathBuf};

/// bracket of the first bisection, relative to the capture event
pub const BRACKET: (f64, f64) = (-0.8e-9, 0.5e-9);
/// 1.3 ns halved 50 times is about 1.2e-24 s, a few ulps of a 2 ns time
pub const HALVINGS: usize = 50;
/// sweep magnitudes 10^-(10 + j/3), three per decade down to 1e-23 s
pub const SWEEP_STEPS: std::ops::RangeInclusive<usize> = 1..=39;
/// every third magnitude is set aside before any fit
pub fn held_out(step: usize) -> bool {
    step % 3 == 2
}
/// points per sweep session
const CHUNK: usize = 8;
/// the fit region starts this many times above the floor
pub const FLOOR_MARGIN: f64 = 10.0;
/// and ends where t_CQ is within this share of nominal
pub const PUSHOUT_END: f64 = 0.2;
/// Q load as a multiple of the cell's own D capacitance
pub const LOAD_FACTOR: f64 = 4.0;

pub fn magnitude(step: usize) -> f64 {
    10f64.powf(-(10.0 + step as f64 / 3.0))
}

/// The offsets of one sweep: both sides, every magnitude, held-out flag.
pub fn sweep_offsets() -> Vec<(f64, bool)> {
    let mut offsets = Vec::new();
    for side in [-1.0, 1.0] {
        for step in SWEEP_STEPS {
            offsets.push((side * magnitude(step), held_out(step)));
        }
    }
    offsets
}

/// Below this offset the storage nodes cannot have resolved before the capture event.
const EARLY_RESOLUTION: f64 = 1e-12;

/// A point may enter the window fit when it was not set aside, lies ten
/// times above the floor, and Q's last crossing is pushed out by more than
/// 20 % of nominal.
pub fn late(point: &Point, floor: f64, tcq_nom: f64) -> bool {
    !point.held_out
        && point.delta.abs() >= FLOOR_MARGIN * floor
        && point.t_q.is_some_and(|t| t > (1.0 + PUSHOUT_END) * tcq_nom)
}

/// Local slopes may differ from the reference by this share.
pub const LINEARITY: f64 = 0.1;

/// Slope dt/d(−ln|δ|) between neighbours, ordered by falling |δ|.
fn local_slopes(points: &[(f64, f64)]) -> Vec<f64> {
    points.windows(2).map(|pair| (pair[1].1 - pair[0].1) / (pair[0].0.abs() / pair[1].0.abs()).ln()).collect()
}

pub fn median_slope(points: &[(f64, f64)]) -> Result<f64> {
    let mut slopes = local_slopes(&sorted(points));
    if slopes.len() < 2 || slopes.iter().any(|s| !s.is_finite()) {
        bail!("too few or garbled points ({}) for a slope", points.len());
    }
    slopes.sort_by(|a, b| a.partial_cmp(b).expect("finite slopes"));
    Ok(slopes[slopes.len() / 2])
}

fn sorted(points: &[(f64, f64)]) -> Vec<(f64, f64)> {
    let mut sorted = points.to_vec();
    sorted.sort_by(|a, b| b.0.abs().partial_cmp(&a.0.abs()).expect("finite offsets"));
    sorted
}

/// Indexes into `points` of the longest run of neighbours (by |δ|) whose
/// local slopes all lie within LINEARITY of `reference`. Ties go to the run
/// at smaller offsets, the asymptotic end.
pub fn linear_run(points: &[(f64, f64)], reference: f64) -> Vec<usize> {
    let mut order: Vec<usize> = (0..points.len()).collect();
    order.sort_by(|&a, &b| points[b].0.abs().partial_cmp(&points[a].0.abs()).expect("finite offsets"));
    let ordered: Vec<(f64, f64)> = order.iter().map(|&i| points[i]).collect();
    let slopes = local_slopes(&ordered);
    let mut best = (0, 0);
    let mut start = 0;
    for (index, slope) in slopes.iter().enumerate() {
        if ((slope - reference) / reference).abs() > LINEARITY {
            start = index + 1;
            continue;
        }
        if index + 1 - start >= best.1 - best.0 {
            best = (start, index + 1);
        }
    }
    if best.1 == best.0 {
        return Vec::new();
    }
    order[best.0..=best.1].to_vec()
}

/// What one direct transient gave.
#[derive(Debug, Clone, PartialEq)]
pub struct Transient {
    pub captured: bool,
    pub q_at_capture: f64,
    pub q_end: f64,
    /// from the capture event
    pub t_q: Option<f64>,
    pub t_res: Option<f64>,
}

/// Reads point `index` of a session's output; `vdd` sets the resolution levels.
pub fn read_point(output: &Output, index: usize, vdd: f64) -> Result<Transient> {
    let key = |name: &str| format!("p{index}_{name}");
    let dend = output.get(&key("dend"))?;
    if dend.abs() < vdd / 2.0 {
        bail!("point {index}: storage nodes still {dend:.3} V apart at the end of the window, not resolved");
    }
    let since = |t: f64| t - T_CAPTURE;
    Ok(Transient {
        captured: dend > 0.0,
        q_at_capture: output.get(&key("qcap"))?,
        q_end: output.get(&key("qend"))?,
        t_q: output.values.get(&key("tq")).map(|&t| since(t)),
        t_res: output.values.get(&key("tres")).map(|&t| since(t)),
    })
}

/// Repeatability floor from the captured side. Going down in |δ|, the
/// storage-node resolution time must grow between neighbours by at least
/// half the median growth; the floor is the smallest magnitude reached
/// before that first fails, after the bent top of the curve is passed.
pub fn floor(captured: &[(f64, f64)]) -> Result<f64> {
    let mut points: Vec<(f64, f64)> = captured.to_vec();
    points.sort_by(|a, b| b.0.partial_cmp(&a.0).expect("finite magnitudes"));
    if points.len() < 4 {
        bail!("too few captured-side points ({}) to measure the repeatability floor", points.len());
    }
    let growth: Vec<f64> =
        points.windows(2).map(|pair| (pair[1].1 - pair[0].1) / (pair[0].0 / pair[1].0).ln()).collect();
    let mut sorted = growth.clone();
    sorted.sort_by(|a, b| a.partial_cmp(b).expect("finite growth"));
    let median = sorted[sorted.len() / 2];
    if !(median > 0.0) {
        bail!("resolution time does not grow as the offset shrinks; no floor can be measured");
    }
    let Some(start) = growth.iter().position(|&g| g >= 0.5 * median) else {
        bail!("no step of the captured side grows by half the median");
    };
    let stop = growth[start..].iter().position(|&g| !(g >= 0.5 * median)).map_or(growth.len(), |i| start + i);
    Ok(points[stop].0)
}

struct Job<'a> {
    cell: &'a Cell,
    corner: &'a Corner,
    edge: Edge,
    temp: f64,
    ports: Vec<String>,
    cload: f64,
}

impl<'a> Job<'a> {
    fn bench(&self) -> Bench<'_> {
        Bench {
            cell: self.cell,
            corner: self.corner,
            edge: self.edge,
            temp: self.temp,
            ports: &self.ports,
            cload: self.cload,
            slew: self.corner.header.delay_index.0[0] * 1e-9,
        }
    }

    fn tag(&self) -> String {
        format!("{}_{}_{}C_{}", self.cell.name, self.corner.name, self.temp, self.edge.name())
    }
}

pub fn characterise(root: &Path, kit: &Kit, run_path: &Path, jobs: usize, publish: bool, liberty: bool) -> Result<()> {
    let run = config::load_run(run_path)?;
    let setup = config::setup(root, kit, &run)?;
    let Some(config_name) = run_path.file_stem().and_then(|s| s.to_str()).map(str::to_string) else {
        bail!("run configuration {} has no file name", run_path.display());
    };
    let run_id = runid::make(root, &config_name)?;
    let out = root.join(&run.out);
    let runs_dir = root.join("build/runs").join(&config_name);
    println!("run id {run_id}");

    // delay arcs and pin capacitances
    let mut timings: BTreeMap<(String, String), CellTiming> = BTreeMap::new();
    for cell in &setup.cells {
        for corner in &setup.corners {
            let timing = if liberty {
                arcs::measure(kit, cell, corner, &runs_dir.join("arcs"), jobs)
            } else {
                arcs::measure_caps(kit, cell, corner, &runs_dir.join("arcs"))
            }
            .with_context(|| format!("delay arcs of {} at {}", cell.name, corner.name))?;
            timings.insert((cell.name.clone(), corner.name.clone()), timing);
        }
    }

    // jobs of the metastability measurement
    let mut meta_jobs = Vec::new();
    for cell in &setup.cells {
        if cell.kind == Kind::Latch {
            bail!("{}: the latch measurement is not built yet", cell.name);
        }
        let ports = kit.subckt_ports(&cell.name)?;
        for corner in &setup.corners {
            let timing = &timings[&(cell.name.clone(), corner.name.clone())];
            let Some(d_cap) = timing.pin_caps.get(&cell.data) else {
                bail!("{}: no measured capacitance for pin {}", cell.name, cell.data);
            };
            let farads = arcs::cap_scale(&corner.header.capacitive_load_unit)?;
            let cload = LOAD_FACTOR * (d_cap.rise + d_cap.fall) / 2.0 * farads;
            let temps = match run.temperatures.as_str() {
                "corner" => vec![corner.temp()],
                _ => setup.sweep.temperatures.clone(),
            };
            for temp in temps {
                for edge in [Edge::Rise, Edge::Fall] {
                    meta_jobs.push(Job { cell, corner, edge, temp, ports: ports.clone(), cload });
                }
            }
        }
    }

    // balance points
    let mut sessions = Vec::new();
    for job in &meta_jobs {
        let bench = job.bench();
        let script = bench.bisect(T_CAPTURE, BRACKET.0, BRACKET.1, HALVINGS)?;
        sessions.push(Session::new(&runs_dir, &format!("{}_balance", job.tag()), bench.deck(&script)?));
    }
    let balance = pool::run_all(kit, &sessions, jobs, "balance")?;
    let mut balances = Vec::new();
    for ((job, timed), session) in meta_jobs.iter().zip(&balance).zip(&sessions) {
        let at = |r: Result<f64>| r.with_context(|| format!("run folder {}", session.dir.display()));
        let (lo_end, hi_end) = (at(timed.output.get("bracket_lo"))?, at(timed.output.get("bracket_hi"))?);
        if lo_end <= 0.0 || hi_end >= 0.0 {
            bail!(
                "{}: the bracket does not straddle balance (storage difference {lo_end:.3} V early, {hi_end:.3} V late); run folder {}",
                job.tag(),
                session.dir.display()
            );
        }
        let lo = at(timed.output.get("balance_lo"))?;
        let hi = at(timed.output.get("balance_hi"))?;
        balances.push((lo + hi) / 2.0);
    }

    // offset sweep and nominal, in chunks
    let mut sessions = Vec::new();
    let mut layout = Vec::new();
    for (index, job) in meta_jobs.iter().enumerate() {
        let bench = job.bench();
        let base = T_CAPTURE + balances[index];
        let mut points: Vec<(f64, bool)> = vec![(T_CAPTURE - NOMINAL_LEAD - base, false)];
        points.extend(sweep_offsets());
        for (chunk_index, chunk) in points.chunks(CHUNK).enumerate() {
            let mut script = String::new();
            for (offset, (delta, _)) in chunk.iter().enumerate() {
                script.push_str(&bench.point(chunk_index * CHUNK + offset, base, *delta)?);
            }
            sessions.push(Session::new(&runs_dir, &format!("{}_sweep{chunk_index}", job.tag()), bench.deck(&script)?));
            layout.push((index, chunk_index));
        }
    }
    let sweep = pool::run_all(kit, &sessions, jobs, "sweep")?;

    let mut rows = Vec::new();
    let mut budget_balance = Budget { step: "balance point".into(), runs: 0, core_seconds: 0.0 };
    let mut budget_sweep = Budget { step: "offset sweep and nominal".into(), runs: 0, core_seconds: 0.0 };
    for timed in &balance {
        budget_balance.runs += HALVINGS + 2;
        budget_balance.core_seconds += timed.seconds;
    }
    let plots = root.join("build/plots");
    for (index, job) in meta_jobs.iter().enumerate() {
        let outputs: Vec<(&Timed, &Session)> = layout
            .iter()
            .zip(sweep.iter().zip(&sessions))
            .filter(|((owner, _), _)| *owner == index)
            .map(|(_, pair)| pair)
            .collect();
        let mut merged = Output::default();
        for (timed, _) in &outputs {
            budget_sweep.core_seconds += timed.seconds;
            for (key, value) in &timed.output.values {
                merged.values.insert(key.clone(), *value);
            }
        }
        let folders: Vec<String> = outputs.iter().map(|(_, s)| s.dir.display().to_string()).collect();
        let (row, points) = analyse(job, balances[index], &merged, &run_id, &setup.sweep.qualified)
            .with_context(|| format!("{}: run folders {}", job.tag(), folders.join(", ")))?;
        budget_sweep.runs += points.len() + 1;
        let stem = plots.join(job.tag());
        table::write_points(&out.join("sweeps").join(format!("{}.csv", job.tag())), &points)?;
        plot::sweep_plot(&stem.with_extension("tcq.svg"), &row, &points)?;
        plot::residual_histogram(&stem.with_extension("residuals.svg"), &row, &points)?;
        print_row(&row);
        rows.push(row);
    }

    // written models
    let mut written: Vec<(PathBuf, PathBuf)> = Vec::new();
    let csv = out.join("metastability.csv");
    table::write_rows(&csv, &rows)?;
    written.push((csv, root.join("results/metastability.csv")));
    for cell in setup.cells.iter().filter(|_| liberty) {
        let ports = kit.subckt_ports(&cell.name)?;
        let area = kit.area(&cell.name)?;
        for corner in &setup.corners {
            let timing = &timings[&(cell.name.clone(), corner.name.clone())];
            let text = liberty::write_library(&LibraryInput {
                header: &corner.header,
                corner: &corner.name,
                cell,
                ports: &ports,
                area,
                timing,
                run_id: &run_id,
                config: &run_path.display().to_string(),
            })?;
            let path = out.join(&corner.name).join(format!("{}.lib", cell.name));
            write_file(&path, &text)?;
            written.push((path, root.join("liberty").join(&corner.name).join(format!("{}.lib", cell.name))));
        }
    }
    for corner in &setup.corners {
        let corner_rows: Vec<Row> = rows.iter().filter(|r| r.corner == corner.name).cloned().collect();
        let mut budget = Vec::new();
        for cell in &setup.cells {
            let timing = &timings[&(cell.name.clone(), corner.name.clone())];
            budget.push(Budget {
                step: if liberty {
                    format!("delay arcs and pin capacitance, {}", cell.name)
                } else {
                    format!("pin capacitance, {}", cell.name)
                },
                runs: timing.runs,
                core_seconds: timing.core_seconds,
            });
        }
        budget.push(budget_balance.clone());
        budget.push(budget_sweep.clone());
        let text = report::corner_report(&corner.name, &corner_rows, &budget, &run_id);
        let path = out.join("reports").join(format!("{}.md", corner.name));
        write_file(&path, &text)?;
        written.push((path, root.join("reports").join(format!("{}.md", corner.name))));
    }

    if publish {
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

fn write_file(path: &Path, text: &str) -> Result<()> {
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
        "{} {} {} C D {}: t_b {:.4} ps, floor {:.1e} s, t_CQ,nom {:.2} ps, τ {:.2} ps (Q alone {:.2} ps), W captured {:.3e} s, W missed {:.3e} s, T_W {:.3e} s, {} fit points, RMS {:.3} ps{}",
        row.cell,
        row.corner,
        row.temp_c,
        row.edge,
        row.t_b * 1e12,
        row.floor,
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

/// Turns one job's sweep output into its table row and points.
fn analyse(job: &Job, balance: f64, output: &Output, run_id: &str, qualified: &[f64; 2]) -> Result<(Row, Vec<Point>)> {
    let vdd = job.corner.vdd();
    let nominal = read_point(output, 0, vdd)?;
    let (old, new) = match job.edge {
        Edge::Rise => (0.0, vdd),
        Edge::Fall => (vdd, 0.0),
    };
    if (nominal.q_at_capture - old).abs() > 0.1 * vdd {
        bail!("Q is {:.3} V at the capture event; the starting sequence must leave it at the old data", nominal.q_at_capture);
    }
    if !nominal.captured || (nominal.q_end - new).abs() > 0.1 * vdd {
        bail!("the nominal run did not capture the new data");
    }
    let Some(tcq_nom) = nominal.t_q else { bail!("Q never crossed in the nominal run") };

    // Runs that resolve to the wrong side lie below the floor; they keep no
    // times and lift the floor above themselves.
    let offsets = sweep_offsets();
    let mut points = Vec::new();
    let mut wrong_side: f64 = 0.0;
    for (index, (delta, held)) in offsets.iter().enumerate() {
        let transient = read_point(output, index + 1, vdd)?;
        let side = Side::of(*delta);
        let wrong = transient.captured != (side == Side::Captured);
        if wrong {
            wrong_side = wrong_side.max(delta.abs());
        }
        if !wrong && transient.t_res.is_none() && delta.abs() < EARLY_RESOLUTION {
            bail!("storage nodes were apart before the capture event at δ = {delta:e} s");
        }
        points.push(Point {
            delta: *delta,
            side,
            t_q: if wrong { None } else { transient.t_q },
            t_res: if wrong { None } else { transient.t_res },
            held_out: *held,
            in_fit: false,
            residual: None,
        });
    }

    // repeatability floor on the captured side
    let captured: Vec<(f64, f64)> = points
        .iter()
        .filter(|p| p.side == Side::Captured)
        .filter_map(|p| p.t_res.map(|t| (p.delta.abs(), t)))
        .collect();
    let mut floor = floor(&captured)?;
    if wrong_side > 0.0 {
        let above = SWEEP_STEPS.rev().map(magnitude).find(|&m| m > wrong_side * 1.001);
        let Some(above) = above else { bail!("even the largest offset resolved to the wrong side") };
        floor = floor.max(above);
    }

    // τ from the storage nodes, both sides
    let mut storage = Vec::new();
    let mut medians = Vec::new();
    for side in [Side::Captured, Side::Missed] {
        let candidates: Vec<(f64, f64)> = points
            .iter()
            .filter(|p| p.side == side && !p.held_out && p.delta.abs() >= FLOOR_MARGIN * floor)
            .filter_map(|p| p.t_res.map(|t| (p.delta, t)))
            .collect();
        let reference = median_slope(&candidates)?;
        medians.push(reference);
        for index in linear_run(&candidates, reference) {
            storage.push(Sample { delta: candidates[index].0, side, t: candidates[index].1 });
        }
    }
    let tau = fit::fit(&storage).context("storage-node fit")?.tau;

    // windows from Q's last crossing, τ held; the runs follow the loop's
    // median local slope so that they do not depend on the fit itself
    let loop_slope = medians.iter().sum::<f64>() / medians.len() as f64;
    let mut samples = Vec::new();
    let mut unmodelled = Vec::new();
    for side in [Side::Captured, Side::Missed] {
        let candidates: Vec<(f64, f64)> = points
            .iter()
            .filter(|p| p.side == side && late(p, floor, tcq_nom))
            .map(|p| (p.delta, p.t_q.expect("late points cross")))
            .collect();
        if candidates.is_empty() {
            continue;
        }
        let run = linear_run(&candidates, loop_slope);
        if run.len() < fit::MIN_SIDE_POINTS {
            // too few to fit: the side's late events stay unmodelled below
            // the nearest offset above them that shows none
            let deepest = candidates.iter().map(|c| c.0.abs()).fold(0.0, f64::max);
            let clear = points
                .iter()
                .filter(|p| p.side == side && !p.held_out && p.delta.abs() > deepest && !late(p, floor, tcq_nom))
                .map(|p| p.delta.abs())
                .fold(f64::INFINITY, f64::min);
            println!(
                "  {}: Q crosses late at {} offsets on the {side:?} side, too few in a row to fit; unmodelled below {clear:e} s",
                job.tag(),
                candidates.len()
            );
            unmodelled.push((side, clear));
            continue;
        }
        samples.extend(run.into_iter().map(|i| Sample { delta: candidates[i].0, side, t: candidates[i].1 }));
    }
    let fitted = fit::intercepts(&samples, tau)?;
    let unmodelled_below = |side: Side| unmodelled.iter().find(|u| u.0 == side).map(|u| u.1);
    let tau_output = fit::fit(&samples).context("free fit to Q's last crossings")?.tau;
    let mut residuals = samples.iter().zip(&fitted.residuals);
    for point in points.iter_mut() {
        point.in_fit = samples.iter().any(|s| s.delta == point.delta);
        if point.in_fit {
            point.residual = residuals.next().map(|(_, r)| *r);
        }
    }

    let w = |c: Option<f64>| c.map(|c| fit::window(c, tcq_nom, tau)).unwrap_or(0.0);
    let (w_captured, w_missed) = (w(fitted.c_captured), w(fitted.c_missed));
    let range = |side: Side| {
        let magnitudes: Vec<f64> = samples.iter().filter(|s| s.side == side).map(|s| s.delta.abs()).collect();
        if magnitudes.is_empty() {
            (None, None)
        } else {
            (
                Some(magnitudes.iter().copied().fold(f64::INFINITY, f64::min)),
                Some(magnitudes.iter().copied().fold(0.0, f64::max)),
            )
        }
    };
    let (fit_captured_min, fit_captured_max) = range(Side::Captured);
    let (fit_missed_min, fit_missed_max) = range(Side::Missed);
    let row = Row {
        cell: job.cell.name.clone(),
        corner: job.corner.name.clone(),
        temp_c: job.temp,
        edge: job.edge.name().to_string(),
        vdd,
        cload: job.cload,
        t_b: -balance,
        floor,
        tcq_nom,
        tau,
        c_captured: fitted.c_captured,
        c_missed: fitted.c_missed,
        w_captured,
        w_missed,
        t_w: w_captured + w_missed,
        t_setup: None,
        t_hold: None,
        t_mw: None,
        fit_captured_min,
        fit_captured_max,
        fit_missed_min,
        fit_missed_max,
        unmodelled_captured: unmodelled_below(Side::Captured),
        unmodelled_missed: unmodelled_below(Side::Missed),
        fit_points: samples.len(),
        residual_rms: fitted.rms,
        tau_output,
        extrapolated: job.temp < qualified[0] || job.temp > qualified[1],
        run_id: run_id.to_string(),
    };
    Ok((row, points))
}

#[cfg(test)]
mod tests {
    use super::*;

    fn point(delta: f64, t_q: Option<f64>, held_out: bool) -> Point {
        Point { delta, side: Side::of(delta), t_q, t_res: None, held_out, in_fit: false, residual: None }
    }

    #[test]
    fn late_region_edges() {
        let floor = 1e-19;
        let nominal = 200e-12;
        // just inside and just outside the floor margin
        assert!(late(&point(-1.0001e-18, Some(300e-12), false), floor, nominal));
        assert!(!late(&point(-0.9999e-18, Some(300e-12), false), floor, nominal));
        // just past and just short of 20 % pushout
        assert!(late(&point(-1e-15, Some(240.01e-12), false), floor, nominal));
        assert!(!late(&point(-1e-15, Some(239.99e-12), false), floor, nominal));
        // held out or no crossing
        assert!(!late(&point(-1e-15, Some(300e-12), true), floor, nominal));
        assert!(!late(&point(-1e-15, None, false), floor, nominal));
    }

    fn curve(tau: f64, magnitudes: &[f64]) -> Vec<(f64, f64)> {
        magnitudes.iter().map(|&m| (-m, -tau * m.ln())).collect()
    }

    #[test]
    fn linear_run_drops_a_bent_end_in_either_order() {
        let magnitudes = [1e-11, 1e-12, 1e-13, 1e-14, 1e-15, 1e-16];
        let mut points = curve(60e-12, &magnitudes);
        // bend the largest offset by 30 % of a decade step
        points[0].1 += 0.3 * 60e-12 * 10f64.ln();
        let run = linear_run(&points, 60e-12);
        assert_eq!(run, vec![1, 2, 3, 4, 5]);
        points.reverse();
        let run = linear_run(&points, 60e-12);
        assert_eq!(run.len(), 5);
        assert!(!run.contains(&5));
    }

    #[test]
    fn linear_run_empty_when_nothing_follows_the_slope() {
        let points = curve(30e-12, &[1e-12, 1e-13, 1e-14]);
        assert!(linear_run(&points, 60e-12).is_empty());
    }

    #[test]
    fn median_slope_of_a_clean_curve_and_garbled_input() {
        let points = curve(65e-12, &[1e-13, 1e-14, 1e-15, 1e-16]);
        assert!((median_slope(&points).unwrap() - 65e-12).abs() < 1e-18);
        assert!(median_slope(&points[..2]).is_err());
        let mut bad = points.clone();
        bad[1].1 = f64::NAN;
        assert!(median_slope(&bad).is_err());
    }

    #[test]
    fn floor_where_growth_stops() {
        let tau = 65e-12;
        let mut points: Vec<(f64, f64)> = (0..12).map(|j| magnitude(1 + j)).map(|m| (m, -tau * m.ln())).collect();
        assert_eq!(floor(&points).unwrap(), points.last().unwrap().0);
        // a bent top, as near nominal, is passed over
        points[0].1 = points[1].1 - 0.2 * tau;
        assert_eq!(floor(&points).unwrap(), points.last().unwrap().0);
        // flat below the eighth point
        let flat = points[7].1;
        for p in points.iter_mut().skip(8) {
            p.1 = flat;
        }
        let expected = points[7].0;
        assert_eq!(floor(&points).unwrap(), expected);
        points.reverse();
        assert_eq!(floor(&points).unwrap(), expected);
        assert!(floor(&points[..3]).is_err());
    }

    #[test]
    fn sweep_holds_out_every_third_magnitude_on_both_sides() {
        let offsets = sweep_offsets();
        assert_eq!(offsets.len(), 78);
        assert_eq!(offsets.iter().filter(|o| o.1).count(), 26);
        assert!(offsets.iter().all(|o| o.0 != 0.0));
        assert!((magnitude(39) - 1e-23).abs() < 1e-36);
    }

    #[test]
    fn point_results_read_back_and_fail_when_unresolved() {
        let mut output = Output::default();
        output.values.insert("p3_dend".into(), -1.19);
        output.values.insert("p3_qcap".into(), 1.2);
        output.values.insert("p3_qend".into(), 1.2);
        output.values.insert("p3_tres".into(), 2.5e-9);
        let point = read_point(&output, 3, 1.2).unwrap();
        assert!(!point.captured && point.t_q.is_none());
        assert!((point.t_res.unwrap() - 0.5e-9).abs() < 1e-21);
        output.values.insert("p3_dend".into(), 0.3);
        assert!(read_point(&output, 3, 1.2).unwrap_err().to_string().contains("not resolved"));
        assert!(read_point(&output, 4, 1.2).is_err());
    }
}

/// Hand calculations and second simulations against the committed table.
#[cfg(test)]
mod second_sim {
    use super::*;
    use crate::config::RunConfig;

    fn root() -> PathBuf {
        PathBuf::from(env!("CARGO_MANIFEST_DIR"))
    }

    fn written(edge: &str) -> Row {
        let rows = table::read_rows(&root().join("results/metastability.csv")).expect("committed table");
        rows.into_iter()
            .find(|r| r.cell == "sg13g2_dfrbp_1" && r.corner == "typ" && r.edge == edge)
            .expect("dfrbp_1 typ row")
    }

    /// Runs the given offsets from the written balance point in one session.
    fn direct(row: &Row, name: &str, deltas: &[f64]) -> Vec<Transient> {
        let kit = Kit::open(None, crate::kit::KIT_NAME).expect("kit");
        let run = RunConfig { cells: vec![row.cell.clone()], corners: vec![row.corner.clone()], temperatures: "corner".into(), out: String::new() };
        let setup = config::setup(&root(), &kit, &run).expect("setup");
        let ports = kit.subckt_ports(&row.cell).expect("ports");
        let bench = Bench {
            cell: &setup.cells[0],
            corner: &setup.corners[0],
            edge: Edge::parse(&row.edge).unwrap(),
            temp: row.temp_c,
            ports: &ports,
            cload: row.cload,
            slew: setup.corners[0].header.delay_index.0[0] * 1e-9,
        };
        let base = T_CAPTURE - row.t_b;
        let script: String = deltas.iter().enumerate().map(|(i, d)| bench.point(i, base, *d).unwrap()).collect();
        let session = Session::new(&root().join("build/runs/tests"), name, bench.deck(&script).unwrap());
        let output = session.run(&kit).expect("ngspice run");
        (0..deltas.len()).map(|i| read_point(&output, i, row.vdd).unwrap()).collect()
    }

    #[test]
    fn tau_is_the_slope_between_two_direct_runs() {
        let row = written("rise");
        let runs = direct(&row, "hand_tau", &[-1e-15, -1e-17]);
        let slope = (runs[1].t_res.unwrap() - runs[0].t_res.unwrap()) / 100f64.ln();
        assert!(((slope - row.tau) / row.tau).abs() < 0.03, "slope {slope:e} s against written τ {:e} s", row.tau);
    }

    #[test]
    fn t_w_is_the_sum_of_the_side_windows_from_written_c() {
        for edge in ["rise", "fall"] {
            let row = written(edge);
            let side = |c: Option<f64>| c.map_or(0.0, |c| ((c - row.tcq_nom) / row.tau).exp());
            let hand = side(row.c_captured) + side(row.c_missed);
            assert!(((hand - row.t_w) / hand).abs() < 1e-9, "{edge}: {hand:e} against {:e}", row.t_w);
        }
    }

    #[test]
    fn balance_point_splits_captured_from_missed() {
        for edge in ["rise", "fall"] {
            let row = written(edge);
            let step = 10.0 * row.floor;
            let runs = direct(&row, &format!("hand_tb_{edge}"), &[-step, step]);
            assert!(runs[0].captured, "{edge}: δ = -{step:e} s did not capture");
            assert!(!runs[1].captured, "{edge}: δ = +{step:e} s captured");
        }
    }

    #[test]
    fn offsets_of_1e17_give_distinct_decks_and_results() {
        let row = written("rise");
        let runs = direct(&row, "round_trip", &[-1e-17, -2e-17]);
        let (near, far) = (runs[0].t_res.unwrap(), runs[1].t_res.unwrap());
        // halving the offset adds τ ln 2
        let expected = row.tau * 2f64.ln();
        assert!(((near - far) - expected).abs() < 0.2 * expected, "{near:e} {far:e}");
    }

    #[test]
    fn falling_data_captured_ten_picoseconds_early_takes_q_from_1_to_0() {
        let row = written("fall");
        let runs = direct(&row, "falling_10ps", &[-10e-12]);
        let run = &runs[0];
        assert!(run.q_at_capture > 0.9 * row.vdd, "Q starts at {} V", run.q_at_capture);
        assert!(run.t_q.is_some() && run.q_end < 0.1 * row.vdd);
    }
}
