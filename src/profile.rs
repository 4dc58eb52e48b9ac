//! Where the time of one run of each kind goes: start-up sequence, measured event and tail.

use crate::arc::Role;
use crate::cell::{load_cells, Cell, Edge, Kind};
use crate::constraint::bench::{constraint_bench, ConstraintBench, Timeline, Tolerance};
use crate::constraint::history::{self, History};
use crate::corner::{load_corners, Corner};
use crate::deck::{num, output_node};
use crate::kit::Kit;
use crate::meta::bench::{meta_bench, T_CAPTURE};
use crate::meta::{Task, BRACKET};
use crate::pool;
use crate::run::read_run_config;
use crate::runid;
use crate::session::{Live, Output};
use crate::delay::first_bench;
use crate::table::{read_rows, Row};
use anyhow::{anyhow, bail, ensure, Context, Result};
use std::fs;
use std::io::Write;
use std::path::Path;
use std::time::Instant;



/// timed runs of each kind, of which the median of each part is taken
pub const REPEATS: usize = 3;
/// offset of the sweep point from the committed balance point, s
pub const SWEEP_OFFSET: f64 = -1e-18;
/// Q has settled once it stays within this share of the supply of the rail it ends at
pub const SETTLE_BAND: f64 = 0.1;

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum RunKind {
    Delay,
    Setup,
    Hold,
    LatchSetup,
    LatchHold,
    Balance,
    SweepPoint,
}

impl RunKind {
    fn label(self) -> &'static str {
        match self {
            RunKind::Delay => "delay",
            RunKind::Setup => "setup",
            RunKind::Hold => "hold",
            RunKind::LatchSetup => "latch setup",
            RunKind::LatchHold => "latch hold",
            RunKind::Balance => "metastability balance trial",
            RunKind::SweepPoint => "sweep point",
        }
    }

    fn folder(self) -> String {
        self.label().replace(' ', "_")
    }

    fn of(cell: &Cell) -> Vec<RunKind> {
        let constraints = match cell.kind {
            Kind::Flipflop => [RunKind::Setup, RunKind::Hold],
            Kind::Latch => [RunKind::LatchSetup, RunKind::LatchHold],
        };
        let mut kinds = vec![RunKind::Delay];
        kinds.extend(constraints);
        kinds.extend([RunKind::Balance, RunKind::SweepPoint]);
        kinds
    }
}

/// One input ramp of a run, s.
#[derive(Debug, Clone, PartialEq)]
pub struct Ramp {
    pub node: String,
    pub start: f64,
    pub end: f64,
}

/// How the full run of a kind is read, to be sure it is a real trial.
enum Check<'a> {
    Constraint(ConstraintBench<'a>, Timeline, f64),
    Result(&'static str),
    /// Q must move after the data does
    Moves,
}

/// One run as the product renders it, with what the split needs to know of it.
struct Prepared<'a> {
    kind: RunKind,
    cell: &'a Cell,
    condition: String,
    deck: String,
    script: String,
    ramps: Vec<Ramp>,
    q: String,
    vdd: f64,
    check: Check<'a>,
}

/// Median seconds of each part and the accepted time points in it.
#[derive(Debug, Clone, PartialEq)]
pub struct Split {
    pub total: f64,
    pub parts: [f64; 3],
    pub points: [usize; 3],
}

struct Profiled {
    kind: RunKind,
    cell: String,
    condition: String,
    stops: [f64; 3],
    split: Split,
}

pub fn profile(root: &Path, kit: &Kit, run: &Path, jobs: usize) -> Result<()> {
    let config = read_run_config(run)?;
    let Some(config_name) = run.file_stem().and_then(|s| s.to_str()).map(str::to_string) else {
        bail!("run configuration {} has no file name", run.display());
    };
    let cells = load_cells(root, kit, &config.cells)?;
    let (corners, _) = load_corners(root, kit, &config.corners)?;
    let run_id = runid::make(root, &config_name)?;
    let rows = read_rows(&root.join("results/metastability.csv"))?;
    let runs_dir = root.join("build/runs").join(&config_name).join("profile");
    println!("run id {run_id}");

    let mut prepared = Vec::new();
    for corner in &corners {
        for cell in &cells {
            let row = committed_row(&rows, cell, corner)?;
            for kind in RunKind::of(cell) {
                let run = prepare(root, kind, cell, corner, row).with_context(|| format!("{} of {} at {}", kind.label(), cell.name, corner.name))?;
                prepared.push(run);
            }
        }
    }

    let results = pool::run_each(&prepared, jobs, "profile", |run| {
        let dir = runs_dir.join(format!("{}_{}", run.kind.folder(), run.cell.name));
        profile_run(kit, run, &dir).with_context(|| format!("{} of {}; run folder {}", run.kind.label(), run.cell.name, dir.display()))
    })?;
    let profiled: Vec<Profiled> = results.into_iter().map(|(run, _)| run).collect();

    let corner_names: Vec<&str> = corners.iter().map(|c| c.name.as_str()).collect();
    let text = report(&run_id, &corner_names, &profiled);
    println!("\n{text}");
    let path = root.join(&config.out).join("reports/profile.md");
    fs::create_dir_all(path.parent().expect("a report folder"))?;
    let temporary = path.with_extension("md.tmp");
    fs::write(&temporary, &text)?;
    fs::rename(&temporary, &path)?;
    println!("wrote {}", path.display());
    Ok(())
}

/// The committed metastability row of rising D at the corner's own temperature.
fn committed_row<'r>(rows: &'r [Row], cell: &Cell, corner: &Corner) -> Result<&'r Row> {
    let found: Vec<&Row> = rows
        .iter()
        .filter(|r| r.cell == cell.name && r.corner == corner.name && r.edge == Edge::Rise.to_string() && r.temp_c == corner.temp())
        .collect();
    match found.as_slice() {
        [row] => Ok(row),
        [] => bail!("results/metastability.csv has no row of {} at {}, {} C, rising D", cell.name, corner.name, corner.temp()),
        _ => bail!("results/metastability.csv has {} rows of {} at {}, {} C, rising D", found.len(), cell.name, corner.name, corner.temp()),
    }
}

fn prepare<'a>(root: &Path, kind: RunKind, cell: &'a Cell, corner: &'a Corner, row: &Row) -> Result<Prepared<'a>> {
    match kind {
        RunKind::Delay => prepare_delay(cell, corner),
        RunKind::Setup | RunKind::LatchSetup => {
            let offset = row.t_setup.ok_or_else(|| anyhow!("the committed row holds no t_setup"))?;
            prepare_constraint(kind, Role::Setup, offset, cell, corner, row.cload, first_chosen(root, cell, corner, Role::Setup)?)
        }
        RunKind::Hold | RunKind::LatchHold => {
            let offset = row.t_hold.ok_or_else(|| anyhow!("the committed row holds no t_hold"))?;
            prepare_constraint(kind, Role::Hold, offset, cell, corner, row.cload, first_chosen(root, cell, corner, Role::Hold)?)
        }
        RunKind::Balance => {
            let offset = (BRACKET.0 + BRACKET.1) / 2.0;
            let condition = format!("D {} ps, offset {} ps from the capture event, full length", picoseconds(first_slew(corner)), picoseconds(offset));
            prepare_meta(kind, cell, corner, row.cload, T_CAPTURE, offset, condition)
        }
        RunKind::SweepPoint => {
            let base = T_CAPTURE - row.t_b;
            let condition = format!("D {} ps, δ = {SWEEP_OFFSET:e} s from t_b = {} ps", picoseconds(first_slew(corner)), picoseconds(row.t_b));
            prepare_meta(kind, cell, corner, row.cload, base, SWEEP_OFFSET, condition)
        }
    }
}

fn first_slew(corner: &Corner) -> f64 {
    corner.header.delay_index.0[0] * corner.time
}

fn picoseconds(seconds: f64) -> String {
    format!("{:.1}", seconds * 1e12)
}

/// The first history chosen for the rising D table of one arc.
fn first_chosen(root: &Path, cell: &Cell, corner: &Corner, role: Role) -> Result<History> {
    Ok(history::committed(root, &cell.name, &corner.name, false)?.of(role, Edge::Rise)?[0])
}

/// The constraint bench at the metastability bench's slews, at the committed value.
fn prepare_constraint<'a>(kind: RunKind, role: Role, offset: f64, cell: &'a Cell, corner: &'a Corner, load: f64, history: History) -> Result<Prepared<'a>> {
    let bench = constraint_bench(cell, corner, role, Edge::Rise, load, Tolerance::Constraint, history)?;
    let slew = corner.header.delay_index.0[0];
    let line = bench.timeline(slew, slew)?;
    let deck = bench.constraint_deck(&bench.nominal_timeline(slew, slew)?)?;
    let script = bench.trial(&line, offset)?;
    let ramps = input_ramps(&deck, &script)?;
    let condition = format!("D and {} {} ps, offset {} ps", cell.clock, picoseconds(first_slew(corner)), picoseconds(offset));
    Ok(Prepared {
        kind,
        cell,
        condition,
        deck,
        script,
        ramps,
        q: output_node(&cell.output, 0),
        vdd: corner.vdd(),
        check: Check::Constraint(bench, line, offset),
    })
}

fn prepare_meta<'a>(kind: RunKind, cell: &'a Cell, corner: &'a Corner, cload: f64, base: f64, delta: f64, condition: String) -> Result<Prepared<'a>> {
    let task = Task { cell, corner, edge: Edge::Rise, temp: corner.temp(), cload };
    let bench = meta_bench(&task)?;
    let deck = bench.deck("")?;
    let script = bench.point(0, base, delta)?;
    let ramps = input_ramps(&deck, &script)?;
    Ok(Prepared { kind, cell, condition, deck, script, ramps, q: cell.output.clone(), vdd: corner.vdd(), check: Check::Result("p0_dend") })
}

/// The delay stage's run at the first slew and load of the kit's delay index: clock to
/// Q of a flip-flop, or the opening edge of a latch. The stage renders it in a
/// function of its own, so the deck is rendered here again from the same template,
/// stimulus and slot times.
fn prepare_delay<'a>(cell: &'a Cell, corner: &'a Corner) -> Result<Prepared<'a>> {
    let header = &corner.header;
    let load = header.delay_index.1[0];
    let parts = first_bench(cell, corner, Edge::Rise, header.delay_index.0[0], load)?;
    let deck = parts.deck("")?;

    // the one load's commands, up to its first measure
    let script: String = parts.points.lines().take_while(|l| !l.starts_with("meas ")).map(|l| format!("{l}\n")).collect();
    let ramps = parts.ramps.iter().map(|(node, start, end)| Ramp { node: node.clone(), start: *start, end: *end }).collect();
    let outputs: Vec<String> = cell.outputs().map(|p| p.name.clone()).collect();
    let number = outputs.iter().position(|p| *p == cell.output).ok_or_else(|| anyhow!("{}: no output {}", cell.name, cell.output))?;
    let condition = format!("{} {} ps, load {:.2} fF", cell.clock, picoseconds(first_slew(corner)), load * corner.farad * 1e15);
    Ok(Prepared {
        kind: RunKind::Delay,
        cell,
        condition,
        deck,
        script,
        ramps,
        q: output_node(&cell.output, number),
        vdd: corner.vdd(),
        check: Check::Moves,
    })
}

/// Ramps of the inputs, a latch hold's twin included. Every bench also drives a timer
/// node for its stop conditions, which ramps over the whole run and is no input.
pub fn input_ramps(deck: &str, script: &str) -> Result<Vec<Ramp>> {
    let mut ramps = pwl_ramps(deck, script)?;
    ramps.retain(|r| r.node != "timer");
    Ok(ramps)
}

/// Ramps of every PWL source of a deck, the script's `alter` lines taking the place
/// of the deck's points. Sources in other forms are left out.
pub fn pwl_ramps(deck: &str, script: &str) -> Result<Vec<Ramp>> {
    let mut sources: Vec<(String, String, String)> = Vec::new();
    for line in deck.lines() {
        let Some((head, rest)) = line.split_once("PWL(") else { continue };
        let words: Vec<&str> = head.split_whitespace().collect();
        let Some(name) = words.first().filter(|w| w.len() > 1 && w.starts_with(['V', 'v'])) else { continue };
        ensure!(words.len() == 3, "garbled source line: {line}");
        let points = rest.strip_suffix(')').ok_or_else(|| anyhow!("garbled source line: {line}"))?;
        sources.push((name[1..].to_ascii_lowercase(), words[1].to_string(), points.to_string()));
    }
    for line in script.lines().filter(|l| l.starts_with("alter @v")) {
        let garbled = || anyhow!("garbled alter line: {line}");
        let (name, rest) = line["alter @v".len()..].split_once("[pwl]").ok_or_else(garbled)?;
        let points = rest.trim().strip_prefix('=').and_then(|p| p.trim().strip_prefix('[')).and_then(|p| p.trim().strip_suffix(']')).ok_or_else(garbled)?;
        let source = sources.iter_mut().find(|(n, _, _)| *n == name.to_ascii_lowercase()).ok_or_else(|| anyhow!("alter of a source the deck does not hold: {line}"))?;
        source.2 = points.to_string();
    }

    let mut ramps = Vec::new();
    for (name, node, points) in &sources {
        let values: Vec<f64> = points
            .split_whitespace()
            .map(|w| w.parse::<f64>().map_err(|_| anyhow!("source V{name}: garbled PWL number '{w}'")))
            .collect::<Result<_>>()?;
        ensure!(!values.is_empty() && values.len().is_multiple_of(2), "source V{name}: a PWL needs time and value pairs");
        for pair in values.chunks(2).collect::<Vec<_>>().windows(2) {
            let ((t0, v0), (t1, v1)) = ((pair[0][0], pair[0][1]), (pair[1][0], pair[1][1]));
            ensure!(t1 >= t0, "source V{name}: PWL times go back from {t0:e} to {t1:e} s");
            if v1 != v0 {
                ramps.push(Ramp { node: node.clone(), start: t0, end: t1 });
            }
        }
    }
    Ok(ramps)
}

/// The end of the start-up sequence and of the last input ramp, s. The start-up ends
/// where any input but the clock, reset and tied pins first moves, and no ramp of those
/// may be under way there.
pub fn part_times(ramps: &[Ramp], cell: &Cell, stop: f64) -> Result<(f64, f64)> {
    let starts_up = |node: &str| node == cell.clock || cell.reset.as_ref().is_some_and(|r| r.pin == node) || cell.tied.contains_key(node);
    let start_up = ramps.iter().filter(|r| !starts_up(&r.node)).map(|r| r.start).reduce(f64::min).ok_or_else(|| anyhow!("no data ramp in the run"))?;
    if let Some(busy) = ramps.iter().find(|r| starts_up(&r.node) && r.start < start_up && r.end > start_up) {
        bail!("{} is still ramping ({:e} to {:e} s) where the data first moves at {start_up:e} s", busy.node, busy.start, busy.end);
    }
    let last = ramps.iter().map(|r| r.end).fold(f64::NEG_INFINITY, f64::max);
    ensure!(last < stop, "an input ramp ends at {last:e} s, not before the stop at {stop:e} s");
    ensure!(start_up > 0.0, "the data moves at {start_up:e} s, before any start-up sequence");
    Ok((start_up, last))
}

/// A number as a SPICE line gives it, with an optional scale letter.
fn spice_number(word: &str) -> Result<f64> {
    let lower = word.to_ascii_lowercase();
    let scales = [("meg", 1e6), ("f", 1e-15), ("p", 1e-12), ("n", 1e-9), ("u", 1e-6), ("m", 1e-3), ("k", 1e3), ("g", 1e9), ("t", 1e12)];
    for (suffix, scale) in scales {
        if let Some(value) = lower.strip_suffix(suffix) {
            if let Ok(value) = value.parse::<f64>() {
                return Ok(value * scale);
            }
        }
    }
    lower.parse::<f64>().map_err(|_| anyhow!("garbled number '{word}'"))
}

/// The step and stop of the one `tran` line of a script, with its line number.
pub fn tran_line(script: &str) -> Result<(usize, f64, f64)> {
    let found: Vec<(usize, &str)> = script.lines().enumerate().filter(|(_, l)| l.trim_start().to_ascii_lowercase().starts_with("tran ")).collect();
    let [(number, line)] = found.as_slice() else {
        bail!("the script holds {} tran lines, not exactly one", found.len());
    };
    let words: Vec<&str> = line.split_whitespace().collect();
    ensure!(words.len() >= 3, "garbled tran line: {line}");
    let (step, stop) = (spice_number(words[1])?, spice_number(words[2])?);
    ensure!(step > 0.0 && stop > step, "garbled tran line: {line}");
    Ok((*number, step, stop))
}

/// The script up to and including its `tran` line, with a `stop when time > T` line
/// for the end of the start-up and of the event placed just before `tran`. The
/// measures after `tran` are left out.
pub fn with_stops(script: &str, stops: [f64; 2]) -> Result<String> {
    let (number, _, end) = tran_line(script)?;
    let [start_up, event] = stops;
    ensure!(
        start_up > 0.0 && event > start_up && end > event,
        "stops at {start_up:e} and {event:e} s do not rise within the run, which ends at {end:e} s"
    );
    let mut lines: Vec<String> = script.lines().take(number).map(str::to_string).collect();
    lines.extend(stops.iter().map(|t| format!("stop when time > {}", num(*t))));
    lines.extend(script.lines().nth(number).map(str::to_string));
    Ok(lines.join("\n") + "\n")
}

/// The number and time of the stop that ngspice reports met in a batch, none when
/// it reports none.
pub fn met_stop(text: &str) -> Result<Option<(usize, f64)>> {
    let met: Vec<&str> = text.lines().filter(|l| l.contains("condition met")).collect();
    let line = match met.as_slice() {
        [] => return Ok(None),
        [line] => line.trim(),
        _ => bail!("{} stops were met in one batch", met.len()),
    };
    let garbled = || anyhow!("garbled stop line: {line}");
    let (number, condition) = line.split_once(": condition met: stop").ok_or_else(garbled)?;
    let (_, time) = condition.split_once("when time >").ok_or_else(garbled)?;
    let number = number.trim().parse::<usize>().map_err(|_| garbled())?;
    let time = time.trim().parse::<f64>().map_err(|_| garbled())?;
    ensure!(time.is_finite(), "garbled stop line: {line}");
    Ok(Some((number, time)))
}

/// What one timed run shows at a stop or at its end.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Reading {
    /// CPU seconds of the ngspice process so far
    pub cpu: f64,
    /// accepted time points of the run so far
    pub points: f64,
    /// the last time point, s
    pub time: f64,
}

/// One timed run: the process's CPU seconds before it, then a reading at each stop
/// and at the end.
#[derive(Debug, Clone, PartialEq)]
pub struct Repeat {
    pub start: f64,
    pub readings: Vec<Reading>,
}

fn median(values: &[f64]) -> f64 {
    let mut sorted = values.to_vec();
    sorted.sort_by(f64::total_cmp);
    sorted[sorted.len() / 2]
}

/// Parts of a run from the cumulative readings of REPEATS timed runs, which pause
/// at `ends[0]` and `ends[1]` and end at `ends[2]` with a largest step of `step`.
/// A pause must stand on the first time point past its stop, and every repeat must
/// take the same time points. Each part is the median over the repeats, and the
/// total is their sum.
pub fn split(repeats: &[Repeat], ends: [f64; 3], step: f64) -> Result<Split> {
    ensure!(repeats.len() == REPEATS, "{} timed runs, not {REPEATS}", repeats.len());
    let mut seconds = vec![Vec::new(); 3];
    let mut counts: Option<[f64; 3]> = None;
    for (number, repeat) in repeats.iter().enumerate() {
        let run = number + 1;
        let [first, second, last] = repeat.readings.as_slice() else {
            bail!("timed run {run}: {} readings, not 3", repeat.readings.len());
        };
        ensure!(repeat.start.is_finite() && repeat.start >= 0.0, "timed run {run}: garbled CPU time {} before the run", repeat.start);

        let (mut cpu, mut points) = (repeat.start, 0.0_f64);
        for (part, (reading, end)) in [first, second, last].into_iter().zip(ends).enumerate() {
            let at = format!("timed run {run}, reading {}", part + 1);
            ensure!(reading.cpu.is_finite() && reading.cpu >= cpu, "{at}: CPU time {} s is missing or goes back from {cpu} s", reading.cpu);
            ensure!(
                reading.points.is_finite() && reading.points.fract() == 0.0 && reading.points >= points.max(1.0),
                "{at}: garbled time point count {} after {points}",
                reading.points
            );
            let placed = if part < 2 {
                reading.time >= end && reading.time <= end + step * (1.0 + 1e-6)
            } else {
                (reading.time - end).abs() <= 1e-9 * end
            };
            ensure!(placed, "{at}: the run stands at {:e} s, not on the first time point past {end:e} s", reading.time);
            seconds[part].push(reading.cpu - cpu);
            (cpu, points) = (reading.cpu, reading.points);
        }

        let taken = [first.points, second.points, last.points];
        match counts {
            None => counts = Some(taken),
            Some(counts) => ensure!(counts == taken, "timed run {run} took {taken:?} time points where the first took {counts:?}"),
        }
    }

    let parts = [median(&seconds[0]), median(&seconds[1]), median(&seconds[2])];
    let [a, b, c] = counts.expect("three repeats").map(|n| n as usize);
    Ok(Split { total: parts.iter().sum(), parts, points: [a, b - a, c - b] })
}

/// When Q last enters the band around the rail it ends at, after `from`; none when it
/// never leaves that band after `from`. Reads the plot of the last run.
fn q_settles(live: &mut Live, q: &str, vdd: f64, from: f64) -> Result<Option<f64>> {
    let end = live.ask(&format!("let profile_last = length(time) - 1\nlet profile_q = v({q})[profile_last]\necho \"profile_q = $&profile_q\""))?.get("profile_q")?;
    let rail = if end > vdd / 2.0 { vdd } else { 0.0 };
    let band = SETTLE_BAND * vdd;
    ensure!((end - rail).abs() <= band, "Q ends the run at {end:.3} V, not within {band:.3} V of a rail");
    let most = live
        .ask(&format!(
            "let profile_deviation = abs(v({q}) - {})\nmeas tran profile_most MAX profile_deviation FROM={}\necho \"profile_most = $&profile_most\"",
            num(rail),
            num(from)
        ))?
        .get("profile_most")?;
    if most <= band {
        return Ok(None);
    }
    let settled = live
        .ask(&format!("meas tran profile_settled WHEN profile_deviation={} CROSS=LAST\necho \"profile_settled = $&profile_settled\"", num(band)))?
        .get("profile_settled")?;
    ensure!(settled >= from, "Q last settles at {settled:e} s, before the start-up ends at {from:e} s");
    Ok(Some(settled))
}

fn check_full_run(check: &Check, output: &Output, settled: Option<f64>) -> Result<()> {
    match check {
        Check::Constraint(bench, line, offset) => bench.read_trial(line, *offset, output).map(|_| ()),
        Check::Result(key) => output.get(key).map(|_| ()),
        Check::Moves => settled.map(|_| ()).ok_or_else(|| anyhow!("Q never left its rail after the data moved")),
    }
}

/// A script without its comment lines. In pipe mode ngspice echoes every line it
/// reads, so a comment that mentions a failure would fail the batch.
fn commands(script: &str) -> String {
    script.lines().filter(|l| !l.trim_start().starts_with('*')).map(|l| format!("{l}\n")).collect()
}

/// The ngspice process whose working folder is `dir`. Every session has a folder of
/// its own, so exactly one must be found.
fn ngspice_pid(dir: &Path) -> Result<u32> {
    let dir = dir.canonicalize()?;
    let mut found = Vec::new();
    for entry in fs::read_dir("/proc")?.flatten() {
        let Some(pid) = entry.file_name().to_str().and_then(|n| n.parse::<u32>().ok()) else { continue };
        let comm = fs::read_to_string(entry.path().join("comm")).unwrap_or_default();
        if comm.trim() == "ngspice" && fs::read_link(entry.path().join("cwd")).is_ok_and(|cwd| cwd == dir) {
            found.push(pid);
        }
    }
    match found.as_slice() {
        [pid] => Ok(*pid),
        _ => bail!("{} ngspice processes run in {}, not exactly one", found.len(), dir.display()),
    }
}

/// Accepted time points and the last time point of the run so far, which can be
/// read while the run is paused.
const READOUT: &str = "let profile_last = length(time) - 1\nlet profile_points = length(time)\nlet profile_time = time[profile_last]\necho \"profile_points = $&profile_points\"\necho \"profile_time = $&profile_time\"\n";

/// CPU seconds of a process so far, from the scheduler's nanosecond count. The machine
/// is shared, so wall time (which ngspice's own `rusage time` also gives) moves with
/// the load of other jobs by more than a tail is long.
fn cpu_seconds(pid: u32) -> Result<f64> {
    let path = format!("/proc/{pid}/schedstat");
    let text = fs::read_to_string(&path).with_context(|| format!("reading {path}"))?;
    let nanoseconds: u64 = text.split_whitespace().next().and_then(|w| w.parse().ok()).ok_or_else(|| anyhow!("garbled {path}: {text}"))?;
    Ok(nanoseconds as f64 * 1e-9)
}

fn profile_run(kit: &Kit, run: &Prepared, dir: &Path) -> Result<Profiled> {
    let mut live = Live::start(kit, dir, &run.deck)?;
    let (_, step, stop) = tran_line(&run.script)?;

    // the product's full run, read as the product reads it
    let output = live.ask(&commands(&format!("destroy all\n{}", run.script)))?;
    let (start_up, last_ramp) = part_times(&run.ramps, run.cell, stop)?;
    let settled = q_settles(&mut live, &run.q, run.vdd, start_up)?;
    check_full_run(&run.check, &output, settled)?;
    let event = settled.map_or(last_ramp, |s| s.max(last_ramp));
    ensure!(event < stop, "Q settles at {event:e} s, not before the stop at {stop:e} s");
    let stops = [start_up, event, stop];

    // timed runs, each split at its two stops
    let stopped = commands(&format!("destroy all\nreset\ndelete all\n{}", with_stops(&run.script, [start_up, event])?));
    let pid = ngspice_pid(dir)?;
    let mut trace = fs::File::create(dir.join("profile.csv"))?;
    writeln!(trace, "repeat,reading,time_s,time_points,cpu_seconds,wall_seconds")?;
    let mut repeats = Vec::new();
    for repeat in 0..REPEATS {
        let (start, clock) = (cpu_seconds(pid)?, Instant::now());
        writeln!(trace, "{repeat},start,0,0,{start:.4},0")?;
        let mut readings = Vec::new();
        let mut batch = stopped.clone();
        for (part, end) in stops.iter().enumerate() {
            let (output, text) = live.ask_text(&format!("{batch}{READOUT}"))?;
            let cpu = cpu_seconds(pid)?;
            let wall = clock.elapsed().as_secs_f64();
            let reading = Reading { cpu, points: output.get("profile_points")?, time: output.get("profile_time")? };
            writeln!(trace, "{repeat},{},{:e},{},{cpu:.4},{wall:.4}", part + 1, reading.time, reading.points)?;
            readings.push(reading);

            // a met stop fires again on the next step unless it is deleted
            let met = met_stop(&text)?;
            batch = match (part, met) {
                (2, None) => String::new(),
                (2, Some((_, time))) => bail!("timed run {}: the stop at {time:e} s was met after the last resume", repeat + 1),
                (_, None) => bail!("timed run {}: no stop was met on the way to {end:e} s", repeat + 1),
                (_, Some((number, time))) => {
                    ensure!((time - end).abs() <= 1e-5 * end, "timed run {}: the stop at {time:e} s was met where the one at {end:e} s was due", repeat + 1);
                    format!("delete {number}\nresume\n")
                }
            };
        }
        repeats.push(Repeat { start, readings });
    }
    let split = split(&repeats, stops, step)?;
    Ok(Profiled { kind: run.kind, cell: run.cell.name.clone(), condition: run.condition.clone(), stops, split })
}

fn report(run_id: &str, corners: &[&str], profiled: &[Profiled]) -> String {
    let mut text = String::from("# Run profile\n\n");
    text.push_str(
        "Each row is one ngspice run of its kind, with the product's deck, commands, step and tolerances. \
         The start-up sequence (reset, earlier capture and reopen) ends where D first moves. \
         The measured event ends when the last input ramp has ended and Q stays within 10 percent of the supply of the rail it ends at, \
         and the tail is the rest of the run.\n\n\
         In one ngspice session we run it once in full and read it as the product does, and then time it three times. \
         Each timed run is given a `stop when time` breakpoint at the end of the start-up and of the event, \
         so it pauses twice and is resumed, and the CPU time of the ngspice process and the accepted time points are read at each pause and at the end. \
         A part is the difference of two readings of the same run, and each column holds the median over the three runs, with the total as their sum. \
         The two breakpoints move the time steps of the timed runs slightly from those of the product's run, which does not matter for a profile. \
         Wall time is logged beside the CPU time in profile.csv of each run folder.\n\n\
         The setup and hold runs sit at the committed t_setup and t_hold of the metastability table at that bench's slews. \
         The balance trial sits at the first halving of the guarded search and runs at full length, where the search itself stops its trials at their verdict. \
         The sweep point sits 1e-18 s ahead of the committed balance point.\n\n",
    );
    text.push_str(&format!("Run {run_id}, corner {}, rising D.\n\n", corners.join(", ")));
    text.push_str("| Kind | Cell | Slews and offset | Total, s | Start-up, s | Event, s | Tail, s | Parts end at, ns | Time points (start-up / event / tail) |\n");
    text.push_str("|---|---|---|---|---|---|---|---|---|\n");
    for run in profiled {
        let [start_up, event, tail] = run.split.parts;
        let [a, b, c] = run.split.points;
        text.push_str(&format!(
            "| {} | {} | {} | {:.3} | {:.3} | {:.3} | {:.3} | {:.3} / {:.3} / {:.3} | {a} / {b} / {c} |\n",
            run.kind.label(),
            run.cell,
            run.condition,
            run.split.total,
            start_up,
            event,
            tail,
            run.stops[0] * 1e9,
            run.stops[1] * 1e9,
            run.stops[2] * 1e9,
        ));
    }
    text
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::tests::dfrbp_cell;
    use crate::corner::tests::typ_corner;
    use crate::stimulus::tests::dlhq_cell;

    const ENDS: [f64; 3] = [1.9e-9, 2.3e-9, 5e-9];
    const STEP: f64 = 1e-12;

    /// Cumulative readings of timed runs with the given parts in CPU seconds, each
    /// pause one step past its stop.
    fn timed(parts: &[[f64; 3]], points: [f64; 3]) -> Vec<Repeat> {
        let times = [ENDS[0] + STEP, ENDS[1] + STEP, ENDS[2]];
        parts
            .iter()
            .enumerate()
            .map(|(number, part)| {
                let start = 10.0 * number as f64;
                let mut cpu = start;
                let readings = (0..3)
                    .map(|k| {
                        cpu += part[k];
                        Reading { cpu, points: points[k], time: times[k] }
                    })
                    .collect();
                Repeat { start, readings }
            })
            .collect()
    }

    fn even() -> Vec<Repeat> {
        timed(&[[0.36, 0.22, 0.04]; REPEATS], [400.0, 700.0, 760.0])
    }

    #[test]
    fn parts_add_up_to_the_total() {
        let split = split(&even(), ENDS, STEP).unwrap();
        assert!((split.parts.iter().sum::<f64>() - split.total).abs() < 1e-12, "{split:?}");
        assert!((split.total - 0.62).abs() < 1e-12 && (split.parts[2] - 0.04).abs() < 1e-12, "{split:?}");
        assert_eq!(split.points, [400, 300, 60]);
    }

    #[test]
    fn unequal_repeats_take_the_median_of_each_part() {
        let repeats = timed(&[[0.30, 0.50, 0.05], [0.40, 0.45, 0.08], [0.35, 0.60, 0.02]], [400.0, 700.0, 760.0]);
        let medians = split(&repeats, ENDS, STEP).unwrap();
        for (part, want) in medians.parts.iter().zip([0.35, 0.50, 0.05]) {
            assert!((part - want).abs() < 1e-12, "{medians:?}");
        }
        // the median total run (0.85 s) is not the sum of the medians
        assert!((medians.total - 0.90).abs() < 1e-12, "{medians:?}");
        // an empty part passes
        assert_eq!(split(&timed(&[[0.3, 0.0, 0.1]; REPEATS], [10.0, 10.0, 20.0]), ENDS, STEP).unwrap().parts[1], 0.0);
    }

    #[test]
    fn a_reading_between_stops_fails() {
        let place = |reading: usize, time: f64| {
            let mut repeats = even();
            repeats[1].readings[reading].time = time;
            split(&repeats, ENDS, STEP)
        };

        // a pause stands on the stop or at most one step past it
        assert!(place(0, ENDS[0]).is_ok());
        assert!(place(0, ENDS[0] + STEP).is_ok());
        let err = place(0, ENDS[0] + 1.001 * STEP).unwrap_err();
        assert!(err.to_string().contains("not on the first time point past"), "{err}");
        assert!(place(0, ENDS[0] * (1.0 - 1e-9)).is_err());
        assert!(place(1, ENDS[1] + 1.001 * STEP).is_err());
        assert!(place(1, ENDS[0] + STEP).is_err());

        // the last reading stands on the end of the run
        assert!(place(2, ENDS[2] * (1.0 - 0.5e-9)).is_ok());
        assert!(place(2, ENDS[2] * (1.0 - 2e-9)).is_err());
        assert!(place(2, ENDS[1] + STEP).is_err());
    }

    #[test]
    fn a_missing_or_garbled_reading_fails() {
        let fails = |change: &dyn Fn(&mut Vec<Repeat>), word: &str| {
            let mut repeats = even();
            change(&mut repeats);
            let err = split(&repeats, ENDS, STEP).unwrap_err();
            assert!(err.to_string().contains(word), "{word}: {err}");
        };
        fails(&|r| r.truncate(2), "2 timed runs");
        fails(&|r| r.push(r[0].clone()), "4 timed runs");
        fails(&|r| r[1].readings.truncate(2), "2 readings");
        fails(&|r| r[1].readings.extend_from_within(2..), "4 readings");
        fails(&|r| r[2].start = f64::NAN, "garbled CPU time");
        fails(&|r| r[0].readings[1].cpu = f64::NAN, "missing");
        fails(&|r| r[0].readings[2].cpu = r[0].readings[1].cpu - 1e-6, "goes back");
        fails(&|r| r[0].readings[0].cpu = r[0].start - 1e-6, "goes back");
        fails(&|r| r[1].readings[0].points = 400.5, "garbled time point count");
        fails(&|r| r[1].readings[0].points = 0.0, "garbled time point count");
        fails(&|r| r[1].readings[2].points = 699.0, "garbled time point count");
        fails(&|r| r[1].readings[0].time = f64::NAN, "not on the first time point");
        fails(&|r| r[2].readings[1].points = 701.0, "where the first took");
    }

    #[test]
    fn a_met_stop_gives_its_number_and_time() {
        let text = "tran simulation interrupted\n3 : condition met: stop  when time > 1.92346e-09\ndoAnalyses: Too many iterations without convergence\n";
        assert_eq!(met_stop(text).unwrap(), Some((3, 1.92346e-9)));
        assert_eq!(met_stop("10: condition met: stop  when time > 2.424e-09\n").unwrap(), Some((10, 2.424e-9)));
        assert_eq!(met_stop("No. of Data Rows : 514\n").unwrap(), None);
        let twice = format!("{text}4 : condition met: stop  when time > 2e-09\n");
        assert!(met_stop(&twice).unwrap_err().to_string().contains("2 stops"));
        assert!(met_stop("x : condition met: stop  when time > 1e-09\n").unwrap_err().to_string().contains("garbled"));
        assert!(met_stop(": condition met: stop  when time > 1e-09\n").is_err());
        assert!(met_stop("3 : condition met: stop  when v(q) > 0.6\n").is_err());
        assert!(met_stop("3 : condition met: stop  when time > 1x-09\n").is_err());
        assert!(met_stop("3 : condition met: stop  when time > \n").is_err());
    }

    /// `stopped` must be `script` up to its tran line with the two stop lines just before it.
    fn check_stops(script: &str, stopped: &str, stops: [f64; 2]) {
        let (number, _, _) = tran_line(script).unwrap();
        let lines: Vec<&str> = stopped.lines().collect();
        let sent: Vec<&str> = script.lines().take(number + 1).collect();
        assert_eq!(lines.len(), number + 3, "{stopped}");
        assert_eq!(lines[..number], sent[..number]);
        assert_eq!(lines[number], format!("stop when time > {}", num(stops[0])));
        assert_eq!(lines[number + 1], format!("stop when time > {}", num(stops[1])));
        assert_eq!(lines[number + 2], sent[number], "the tran line comes last and nothing follows it");
    }

    #[test]
    fn two_stops_go_just_before_the_one_tran_line() {
        let (cell, corner) = (dfrbp_cell(), typ_corner());
        let bench = constraint_bench(&cell, &corner, Role::Hold, Edge::Rise, 7e-15, Tolerance::Constraint, History::shortest_fast()).unwrap();
        let line = bench.timeline(0.0186, 0.0186).unwrap();
        let trial = bench.trial(&line, -44e-12).unwrap();
        let (_, step, _) = tran_line(&trial).unwrap();
        assert_eq!(step, 2e-11);
        let stops = [1.2e-9, 2.1e-9];
        check_stops(&trial, &with_stops(&trial, stops).unwrap(), stops);
        assert!(trial.contains("meas tran") && !with_stops(&trial, stops).unwrap().contains("meas"));

        // a metastability point at full length steps 1 ps and has no stops of its own
        let task = Task { cell: &cell, corner: &corner, edge: Edge::Rise, temp: 25.0, cload: 7e-15 };
        let point = meta_bench(&task).unwrap().point(0, T_CAPTURE - 94e-12, SWEEP_OFFSET).unwrap();
        let (_, step, _) = tran_line(&point).unwrap();
        assert_eq!(step, 1e-12);
        assert!(!point.contains("stop when"), "{point}");
        let stops = [1.9e-9, 2.4e-9];
        let stopped = with_stops(&point, stops).unwrap();
        check_stops(&point, &stopped, stops);
        assert!(stopped.starts_with("* point 0") && stopped.lines().nth(1) == Some("reset"), "{stopped}");
        assert_eq!(stopped.lines().filter(|l| l.starts_with("stop when")).count(), 2);
    }

    #[test]
    fn stops_must_rise_within_the_run() {
        let script = "alter @vclk[pwl] = [ 0 0 1e-9 1.2 ]\ntran 2e-11 3e-9\n";
        assert!(with_stops(script, [1e-12, 2.999e-9]).is_ok());
        assert!(with_stops(script, [0.0, 2e-9]).unwrap_err().to_string().contains("do not rise"));
        assert!(with_stops(script, [1e-9, 1e-9]).is_err());
        assert!(with_stops(script, [2e-9, 1e-9]).is_err());
        assert!(with_stops(script, [1e-9, 3e-9]).is_err());
        assert!(with_stops(script, [1e-9, f64::NAN]).is_err());
    }

    #[test]
    fn comment_lines_stay_out_of_the_pipe() {
        let (cell, corner) = (dfrbp_cell(), typ_corner());
        let task = Task { cell: &cell, corner: &corner, edge: Edge::Rise, temp: 25.0, cload: 7e-15 };
        let point = meta_bench(&task).unwrap().point(0, T_CAPTURE - 94e-12, SWEEP_OFFSET).unwrap();
        assert!(point.lines().filter(|l| l.starts_with('*')).count() >= 3, "{point}");
        let sent = commands(&point);
        assert!(!sent.lines().any(|l| l.trim_start().starts_with('*')), "{sent}");
        assert_eq!(sent.lines().count(), point.lines().filter(|l| !l.starts_with('*')).count());
        // ngspice echoes what it reads, and a comment naming a failure would fail the batch
        assert_eq!(commands("* the measure failed here\n  * and here\ntran 1p 5n\n"), "tran 1p 5n\n");
    }

    #[test]
    fn a_script_without_or_with_two_tran_lines_fails() {
        let one = "destroy all\nalter @vclk[pwl] = [ 0 0 1e-9 1.2 ]\ntran 2e-11 3e-9\nmeas tran m_qcap FIND v(Q_0) AT=2e-9\n";
        let stops = [1e-9, 2e-9];
        assert!(with_stops(one, stops).is_ok());
        let none = one.replace("tran 2e-11 3e-9\n", "");
        assert!(with_stops(&none, stops).unwrap_err().to_string().contains("0 tran lines"));
        let two = format!("{one}tran 2e-11 4e-9\n");
        assert!(with_stops(&two, stops).unwrap_err().to_string().contains("2 tran lines"));
        assert!(with_stops("tran 2e-11\n", stops).is_err());
        assert!(with_stops("tran 2e-11 3x-9\n", stops).is_err());
    }

    #[test]
    fn a_paused_run_resumes_at_each_stop_in_pipe_mode() {
        let kit = Kit::open(None, crate::kit::KIT_NAME).expect("the kit must be installed for this test");
        let dir = tempfile::tempdir().unwrap();
        let deck = "* pause check\nV1 a 0 PWL(0 0 1n 1)\nR1 a b 1k\nC1 b 0 1p\n.control\nset csnumprec=15\n.endc\n.end\n";
        let mut live = Live::start(&kit, &dir.path().join("pause"), deck).unwrap();
        let full = live.ask(&format!("tran 10p 5n\n{READOUT}")).unwrap().get("profile_points").unwrap();

        // twice, to show that reset and delete all clear the last repeat's stops
        let stops = [1e-9, 2e-9];
        let stopped = format!("destroy all\nreset\ndelete all\n{}", with_stops("tran 10p 5n\n", stops).unwrap());
        for _ in 0..2 {
            let mut batch = stopped.clone();
            let mut counts = Vec::new();
            for (part, end) in [stops[0], stops[1], 5e-9].into_iter().enumerate() {
                let (output, text) = live.ask_text(&format!("{batch}{READOUT}")).unwrap();
                let time = output.get("profile_time").unwrap();
                counts.push(output.get("profile_points").unwrap());
                match met_stop(&text).unwrap() {
                    Some((number, at)) => {
                        assert!(part < 2 && at == end && time > end && time <= end + 10e-12, "{part}: {at:e}, {time:e}\n{text}");
                        batch = format!("delete {number}\nresume\n");
                    }
                    None => assert!(part == 2 && time == end, "{text}"),
                }
            }
            assert!(counts[0] < counts[1] && counts[1] < counts[2] && counts[2] >= full, "{counts:?} against {full}");
        }
    }

    #[test]
    fn ramps_follow_the_alters_and_the_start_up_ends_where_d_moves() {
        let (cell, corner) = (dfrbp_cell(), typ_corner());
        let task = Task { cell: &cell, corner: &corner, edge: Edge::Rise, temp: 25.0, cload: 7e-15 };
        let bench = meta_bench(&task).unwrap();
        let base = T_CAPTURE - 94e-12;
        let (deck, script) = (bench.deck("").unwrap(), bench.point(0, base, SWEEP_OFFSET).unwrap());

        // the timer ramps over the whole run and is no input
        let every = pwl_ramps(&deck, &script).unwrap();
        assert_eq!(every.iter().filter(|r| r.node == "timer").count(), 1, "{every:?}");
        assert!(part_times(&every, &cell, T_CAPTURE + 3e-9).is_err());
        let ramps = input_ramps(&deck, &script).unwrap();
        assert_eq!(ramps.len(), every.len() - 1);

        let data: Vec<&Ramp> = ramps.iter().filter(|r| r.node == "D").collect();
        let half = 31e-12 / 2.0;
        assert_eq!(data.len(), 1);
        assert!((data[0].start - (base + SWEEP_OFFSET - half)).abs() < 1e-21, "{data:?}");
        assert_eq!(ramps.iter().filter(|r| r.node == "CLK").count(), 3);
        assert_eq!(ramps.iter().filter(|r| r.node == "RESET_B").count(), 1);

        let (start_up, last) = part_times(&ramps, &cell, T_CAPTURE + 3e-9).unwrap();
        assert_eq!(start_up, data[0].start);
        assert!((last - (T_CAPTURE + half)).abs() < 1e-21);
        // a stop inside the last ramp, no data ramp, a clock ramp under way as D moves
        assert!(part_times(&ramps, &cell, T_CAPTURE).is_err());
        let clock_only: Vec<Ramp> = ramps.iter().filter(|r| r.node != "D").cloned().collect();
        assert!(part_times(&clock_only, &cell, 5e-9).unwrap_err().to_string().contains("no data ramp"));
        let mut busy = ramps.clone();
        busy.push(Ramp { node: "CLK".into(), start: start_up - 1e-12, end: start_up + 1e-12 });
        assert!(part_times(&busy, &cell, 5e-9).unwrap_err().to_string().contains("still ramping"));
        let mut touching = ramps.clone();
        touching.push(Ramp { node: "CLK".into(), start: start_up - 2e-12, end: start_up });
        assert!(part_times(&touching, &cell, 5e-9).is_ok());
    }

    #[test]
    fn the_latch_hold_twin_counts_as_data() {
        let (cell, corner) = (dlhq_cell(), typ_corner());
        let bench = constraint_bench(&cell, &corner, Role::Hold, Edge::Rise, 1.1e-14, Tolerance::Constraint, History::shortest_fast()).unwrap();
        let line = bench.timeline(0.0186, 0.0186).unwrap();
        let (deck, script) = (bench.constraint_deck(&line).unwrap(), bench.trial(&line, -32e-12).unwrap());
        let ramps = input_ramps(&deck, &script).unwrap();
        let twin: Vec<&Ramp> = ramps.iter().filter(|r| r.node == "D_twin").collect();
        let data: Vec<&Ramp> = ramps.iter().filter(|r| r.node == "D").collect();
        assert_eq!((twin.len(), data.len()), (1, 2), "{ramps:?}");
        assert_eq!(twin[0], &Ramp { node: "D_twin".into(), ..data[0].clone() });
        // D returns 32 ps ahead of the closing edge, so the closing ramp ends last
        let closing = ramps.iter().filter(|r| r.node == "GATE").map(|r| r.end).fold(0.0, f64::max);
        assert!(data[1].end < closing);
        let (start_up, last) = part_times(&ramps, &cell, tran_line(&script).unwrap().2).unwrap();
        assert_eq!((start_up, last), (data[0].start, closing));
    }

    #[test]
    fn garbled_sources_and_alters_fail() {
        let deck = "Vclk CLK 0 PWL(0 0 1e-9 1.2)\nVdata D 0 PWL(0 0 2e-9 1.2)\n";
        assert_eq!(pwl_ramps(deck, "").unwrap().len(), 2);
        assert!(pwl_ramps("Vclk CLK 0 PWL(0 0 1e-9)\n", "").is_err());
        assert!(pwl_ramps("Vclk CLK 0 PWL(0 0 1x-9 1.2)\n", "").is_err());
        assert!(pwl_ramps("Vclk CLK 0 PWL(0 0 1e-9 1.2\n", "").is_err());
        assert!(pwl_ramps("Vclk CLK 0 PWL(2e-9 0 1e-9 1.2)\n", "").is_err());
        assert!(pwl_ramps(deck, "alter @vother[pwl] = [ 0 0 1e-9 1.2 ]\n").unwrap_err().to_string().contains("does not hold"));
        assert!(pwl_ramps(deck, "alter @vdata[pwl] = 0 0 1e-9 1.2\n").is_err());
        let moved = pwl_ramps(deck, "alter @vdata[pwl] = [ 0 0 3e-9 0 3.1e-9 1.2 ]\n").unwrap();
        assert_eq!(moved[1], Ramp { node: "D".into(), start: 3e-9, end: 3.1e-9 });
    }
}
