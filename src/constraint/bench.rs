//! The setup and hold testbench.

use super::history::{Earlier, History, Quiet};
use super::search::{PushoutSearch, Trial};
use crate::arc::{Arc, Quantity, Role};
use crate::cell::{Cell, Edge, Kind};
use crate::corner::Corner;
use crate::deck::{self, num, output_node, render};
use crate::lookup::bilinear;
use crate::meta::bench::{LAST_STEPS, T_FIRST, T_REOPEN, T_RESET};
use crate::session::Output;
use crate::cell::Step;
use crate::stimulus::{full_ramp, start_stimulus, Change, Event, Stimulus};
use anyhow::{anyhow, bail, ensure, Result};
use std::collections::BTreeMap;

const TEMPLATE: &str = include_str!("../../templates/constraint.sp");
const TRIAL: &str = include_str!("../../templates/constraint_trial.ctl");
const LATCH_HOLD: &str = include_str!("../../templates/constraint_latch_hold.ctl");

/// quiet time after the start sequence before any data ramp
const QUIET: f64 = 0.3e-9;
/// data settled this long before the capture event for the nominal run
pub const SETTLED: f64 = 1.0e-9;
/// gap between a data ramp and the clock ramp at the bench's least offset
const CLEAR: f64 = 0.1e-9;
/// time D spends at the new level before its earlier move back (setup)
const DWELL: f64 = 1.0e-9;
/// At the shortest quiet time of a hold, the bench's least offset puts the swept
/// D edge's threshold crossing this long before the clock ramp starts.
const ROOM: f64 = 0.5e-9;
/// Least time a latch's D stays at the old level before a hold's swept ramp,
/// so that Q has followed it. sg13g2_dlhq_1's Q crosses about 0.2 ns after D.
const LATCH_LAG: f64 = 0.3e-9;
/// simulated time after the capture ramp
const AFTER: f64 = 1.5e-9;
/// Q's final level is read this long before the run ends, because a FIND at the
/// stop time itself can fall outside the simulated interval.
const END_MARGIN: f64 = 1e-12;
/// D pin of the reference latch on a hold run
const REFERENCE_DATA: &str = "D_twin";
/// Largest disturbance of a latch's stored value on hold, as a share of the supply.
pub const DISTURBANCE: f64 = 0.1;
/// A run may end this many τ after its last input edge has reached Q.
const SETTLE_TAUS: f64 = 10.0;
/// Share of the supply from a rail within which a node counts as settled.
const RAIL_MARGIN: f64 = 0.1;
/// Start-up state written by the session's first transient
pub const STATE_FILE: &str = "state.txt";
/// Deck of the restarted circuit
pub const RESTART_DECK: &str = "restart.sp";
/// A node of the restarted circuit must start within this share of its saved
/// voltage, and within ABSOLUTE_START of it near 0 V. The Initial Transient Solution
/// prints six digits.
const RELATIVE_START: f64 = 1e-5;
const ABSOLUTE_START: f64 = 1e-9;

/// What one run of a bench measures.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Figure {
    /// from the clock's threshold crossing to Q's
    ClockToQ,
    /// from D's threshold crossing to Q's, on a latch's setup
    DataToQ,
    /// largest move of Q and of each storage node from its level at the start of
    /// the swept D ramp, on a latch's hold, V
    Disturbance,
}

/// Simulator settings of the constraint runs.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Tolerance {
    /// reltol 3e-4 with a 20 ps largest step. At the delay runs' default reltol,
    /// setup of either edge at the first grid point missed a tight run by 0.10 to
    /// 0.11 ps in a probe on sg13g2_dfrbp_1 at typ, where 3e-4 came within 0.03 ps
    /// at about 1.4 times the cost. The step matters on slow D ramps, which the input
    /// stage follows with too few steps before the clock edge (Db stood 1.5 mV off).
    /// With 100 ps, holds at D slews from 0.52 to 2.51 ns on CLK slews up to 0.053 ns
    /// came out 0.14 to 0.80 ps later than tight runs on the same cell, and 20 ps
    /// brought them within 0.12 ps at about 1.3 times the run time. With 2.51 ns on
    /// both pins 0.16 to 0.22 ps remain.
    Constraint,
    /// the metastability runs' tolerance with 1 ps steps
    Tight,
}

impl Tolerance {
    fn options(self) -> &'static str {
        match self {
            Tolerance::Constraint => "reltol=3e-4 chgtol=1e-18 trtol=3",
            Tolerance::Tight => "reltol=1e-5 chgtol=1e-18 trtol=3",
        }
    }

    fn step(self) -> f64 {
        match self {
            Tolerance::Constraint => 2e-11,
            Tolerance::Tight => 1e-12,
        }
    }
}

/// One delay table: input transition and load in the header's units, and the delay.
pub type DelayTable = (Vec<f64>, Vec<f64>, Vec<Vec<f64>>);

/// What a run needs to end at its verdict: the cell's largest storage-node τ at the
/// corner temperature, s, and the cell_rise and cell_fall tables of its delay arcs.
#[derive(Debug, Clone, PartialEq)]
pub struct Verdict {
    tau: f64,
    delays: Vec<DelayTable>,
}

impl Verdict {
    pub fn new(tau: f64, delays: Vec<DelayTable>) -> Result<Verdict> {
        ensure!(tau.is_finite() && tau > 0.0, "τ {tau:e} s cannot end a run");
        ensure!(!delays.is_empty(), "no delay table to bound the input-to-Q delay");
        Ok(Verdict { tau, delays })
    }

    /// From the delay arcs of the delay stage.
    pub fn from_arcs(tau: f64, arcs: &[Arc]) -> Result<Verdict> {
        let mut delays = Vec::new();
        for arc in arcs.iter().filter(|a| a.role == Role::Delay) {
            for quantity in [Quantity::CellRise, Quantity::CellFall] {
                if let Some(values) = arc.table(quantity) {
                    delays.push((arc.index_1.clone(), arc.index_2.clone(), values.clone()));
                }
            }
        }
        Verdict::new(tau, delays)
    }

    /// The slowest input-to-Q delay of the cell at one input slew, s.
    fn slowest(&self, corner: &Corner, slew: f64, load: f64) -> Result<f64> {
        let mut slowest = f64::NEG_INFINITY;
        for (slews, loads, values) in &self.delays {
            let delay = bilinear(slews, loads, values, slew, load / corner.farad)?;
            ensure!(delay.is_finite() && delay > 0.0, "the delay table gives {delay} at slew {slew} and load {load:e} F");
            slowest = slowest.max(delay * corner.time);
        }
        Ok(slowest)
    }
}

/// Node voltages of a session's start-up at the quiet time, by ngspice's node name.
#[derive(Debug, Clone, PartialEq)]
pub struct Settled {
    pub nodes: BTreeMap<String, f64>,
}

/// The last row of a `wrdata` file written with `wr_vecnames` and `wr_singlescale`,
/// which must lie at `time`. Branch currents are left out, and so are the nodes
/// inside the PSP instances (named with '#'), which the operating point of the
/// restarted circuit sets from the nodes around them.
/// Node of the stop conditions' timer. It counts from the start of each run, a
/// restarted one included, so it keeps no saved voltage.
const TIMER: &str = "timer";

pub fn read_settled(text: &str, time: f64) -> Result<Settled> {
    let mut lines = text.lines().filter(|l| !l.trim().is_empty());
    let names: Vec<&str> = lines.next().ok_or_else(|| anyhow!("the start-up state is empty"))?.split_whitespace().collect();
    ensure!(names.first() == Some(&"time"), "the start-up state does not begin with the time column");
    let last = lines.last().ok_or_else(|| anyhow!("the start-up state holds no row"))?;
    let values: Vec<f64> = last
        .split_whitespace()
        .map(|v| v.parse::<f64>().map_err(|_| anyhow!("garbled value '{v}' in the start-up state")))
        .collect::<Result<_>>()?;
    ensure!(values.len() == names.len(), "the start-up state's last row holds {} values for {} names", values.len(), names.len());
    ensure!((values[0] - time).abs() <= 1e-6 * time, "the start-up state ends at {:e} s, not at the quiet time {time:e} s", values[0]);
    let mut nodes = BTreeMap::new();
    for (name, value) in names.iter().zip(&values).skip(1) {
        if name.contains('#') || *name == "time" || *name == TIMER {
            continue;
        }
        ensure!(value.is_finite(), "node {name} is {value} in the start-up state");
        ensure!(nodes.insert(name.to_string(), *value).is_none(), "node {name} is given twice in the start-up state");
    }
    ensure!(!nodes.is_empty(), "the start-up state holds no node voltage");
    Ok(Settled { nodes })
}

/// Every node of the restarted circuit's Initial Transient Solution has a saved
/// voltage and starts at it, and every saved voltage names one of those nodes.
pub fn check_restart(printed: &str, settled: &Settled) -> Result<()> {
    let table = printed.split("Initial Transient Solution").nth(1).ok_or_else(|| anyhow!("the restarted run printed no Initial Transient Solution"))?;
    let rows = || table.lines().skip_while(|l| !l.trim_start().starts_with("Node")).skip(2);
    let mut seen = 0;
    for row in rows() {
        let fields: Vec<&str> = row.split_whitespace().collect();
        let [name, value] = fields[..] else { break };
        if name.ends_with("#branch") || name == TIMER {
            continue;
        }
        let value: f64 = value.parse().map_err(|_| anyhow!("garbled initial voltage '{row}'"))?;
        let Some(saved) = settled.nodes.get(name) else { bail!("node {name} of the restarted circuit has no saved voltage") };
        ensure!(
            (value - saved).abs() <= RELATIVE_START * saved.abs() + ABSOLUTE_START,
            "node {name} of the restarted circuit starts at {value} V, not at its saved {saved} V"
        );
        seen += 1;
    }
    ensure!(seen > 0, "the restarted run's Initial Transient Solution lists no node");
    let listed: Vec<&str> = rows().map_while(|l| l.split_whitespace().next()).collect();
    if let Some(name) = settled.nodes.keys().find(|n| !listed.contains(&n.as_str())) {
        bail!("the saved voltage of {name} names no node of the restarted circuit");
    }
    Ok(())
}

/// PWL points of one input from `shift` on, moved to start at zero. Every input
/// must be at rest there, so the level at zero is the last one reached.
fn shifted(points: &str, shift: f64) -> Result<String> {
    if shift == 0.0 {
        return Ok(points.to_string());
    }
    let numbers: Vec<&str> = points.split_whitespace().collect();
    ensure!(numbers.len() % 2 == 0 && !numbers.is_empty(), "PWL points '{points}' do not come in pairs");
    let pairs: Vec<(f64, &str)> = numbers.chunks(2).map(|p| Ok((p[0].parse::<f64>()?, p[1]))).collect::<Result<_, std::num::ParseFloatError>>()?;
    let close = 1e-12 * shift;
    let at_rest = pairs.iter().rposition(|(t, _)| *t <= shift + close).expect("every waveform starts at zero");
    if let Some((next, level)) = pairs.get(at_rest + 1) {
        let (time, rest) = pairs[at_rest];
        ensure!(*level == rest || (time - shift).abs() <= close, "an input ramps from {time:e} to {next:e} s across the quiet time {shift:e} s");
    }
    let mut moved = vec![format!("0 {}", pairs[at_rest].1)];
    moved.extend(pairs[at_rest + 1..].iter().map(|(t, level)| format!("{} {level}", num(t - shift))));
    Ok(moved.join(" "))
}

/// One point of a constraint table: the arc, the edge of D and both slews in the header's time unit.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ConstraintPoint {
    pub role: Role,
    pub edge: Edge,
    pub data_slew: f64,
    pub clock_slew: f64,
}

/// Times of one point's runs, s.
#[derive(Debug, Clone, PartialEq)]
pub struct Timeline {
    data_slew: f64,
    clock_slew: f64,
    clock_ramp: f64,
    data_ramp: f64,
    /// start of the measured clock ramp
    capture: f64,
    /// the clock's threshold crossing on that ramp
    clock_cross: f64,
    stop: f64,
    /// fraction of a data ramp before its threshold crossing, for the swept edge
    data_fraction: f64,
    /// quiet time of D at its old level, none where D is quiet from the operating point
    quiet: Option<f64>,
    /// slew of D's earlier moves, in the header's time unit; none where D makes none
    earlier_slew: Option<f64>,
    /// the bench's least offset, where the capture must fail
    pub floor: f64,
    /// the bench's largest offset, where the data has long settled
    pub settled: f64,
}

/// Share of a straight ramp that lies before the header's input threshold.
fn threshold_fraction(corner: &Corner, rising: bool) -> f64 {
    let header = &corner.header;
    if rising {
        header.input_threshold_pct_rise / 100.0
    } else {
        1.0 - header.input_threshold_pct_fall / 100.0
    }
}

/// The bench of one arc and data edge. Setup moves D to the edge's level before
/// the capture, with Q starting opposite to it. Hold captures the old level, D
/// having settled there beforehand with Q opposite, and then moves D to the
/// edge's level after the capture. On a latch the capture is the closing edge:
/// setup moves D while the latch is open, and on hold Q has followed the old
/// level before the latch closes.
#[derive(Debug, Clone)]
pub struct ConstraintBench<'a> {
    cell: &'a Cell,
    corner: &'a Corner,
    role: Role,
    edge: Edge,
    temp: f64,
    load: f64,
    tolerance: Tolerance,
    stimulus: Stimulus,
    fast_ramp: f64,
    /// Q's level once the capture is made
    q_high: bool,
    figure: Figure,
    /// runs start from the state saved at the quiet time instead of from time zero
    restart: bool,
    /// what lets a run end at its verdict; without it every run keeps its full length
    verdict: Option<&'a Verdict>,
    history: History,
}

/// The input sequence of a setup or hold bench under `history`. D's old level is
/// the one it leaves on the measured move (setup) or keeps through the capture
/// (hold). Setup starts at the old level, so the start sequence captures it, and
/// then D goes to the new level and back before the quiet time. Hold starts at the
/// new level, so Q starts there, and D's earlier move takes it to the old level.
/// With no earlier move D starts at the old level, the start sequence captures it,
/// and D stays there up to the measured edges. From the operating point D never
/// moves before them either, and a flip-flop runs no start sequence.
fn history_stimulus(cell: &Cell, role: Role, edge: Edge, history: &History) -> Result<Stimulus> {
    ensure!(history.closes || cell.kind == Kind::Latch, "{}: a flip-flop's start sequence always captures, so its history must close it", cell.name);
    ensure!(
        history.applies(cell.kind, role),
        "{}: on a flip-flop's hold a capture of the old level leaves Q at the level the measured edge captures, so {history} cannot stand before it",
        cell.name
    );
    let captured = if role == Role::Setup { edge } else { edge.opposite() };
    let old_high = edge == Edge::Fall;
    let operating = history.quiet == Quiet::Operating;
    let still = history.earlier == Earlier::Still;
    let steps: Vec<Step> = match (operating, cell.kind) {
        (true, Kind::Flipflop) => Vec::new(),
        _ => cell.start_sequence(captured).iter().copied().filter(|step| history.closes || *step != Step::Capture).collect(),
    };
    ensure!(!still || steps.contains(&Step::Capture), "{}: {history} needs a capture in the start sequence of cells.toml", cell.name);
    let start_high = if role == Role::Setup || operating || still { old_high } else { !old_high };
    let mut plan = start_stimulus(cell, start_high, &steps)?;
    if !operating && !still {
        if role == Role::Setup {
            plan.push(&cell.data, !old_high, Event::Away);
        }
        plan.push(&cell.data, old_high, Event::Earlier);
    }
    if role == Role::Setup {
        plan.push(&cell.data, !old_high, Event::Data);
    }
    plan.push(&cell.clock, cell.clock_rises(), Event::Measured);
    plan.measured = Some(plan.slots - 1);
    Ok(plan)
}

pub fn constraint_bench<'a>(cell: &'a Cell, corner: &'a Corner, role: Role, edge: Edge, load: f64, tolerance: Tolerance, history: History) -> Result<ConstraintBench<'a>> {
    let captured = match role {
        Role::Setup => edge,
        Role::Hold => edge.opposite(),
        other => bail!("the constraint bench measures setup and hold, not {other:?}"),
    };
    let stimulus = history_stimulus(cell, role, edge, &history)?;
    if history.quiet == Quiet::Operating && cell.kind == Kind::Flipflop {
        ensure!(cell.slave.is_some(), "{}: D quiet from the operating point needs the slave loop's nodes in cells.toml", cell.name);
    }
    let output = cell.outputs().find(|p| p.name == cell.output).ok_or_else(|| anyhow!("{}: no output {}", cell.name, cell.output))?;
    let figure = match (cell.kind, role) {
        (Kind::Flipflop, _) => Figure::ClockToQ,
        (Kind::Latch, Role::Setup) => Figure::DataToQ,
        (Kind::Latch, _) => Figure::Disturbance,
    };
    Ok(ConstraintBench {
        cell,
        corner,
        role,
        edge,
        temp: corner.temp(),
        load,
        tolerance,
        stimulus,
        fast_ramp: full_ramp(corner, corner.header.delay_index.0[0], true),
        q_high: (captured == Edge::Rise) != output.inverted,
        figure,
        restart: false,
        verdict: None,
        history,
    })
}

impl Timeline {
    /// Slews of D and the clock in the header's time unit.
    pub fn slews(&self) -> (f64, f64) {
        (self.data_slew, self.clock_slew)
    }

    /// The capture event's threshold crossing, s.
    #[cfg(test)]
    pub fn clock_cross(&self) -> f64 {
        self.clock_cross
    }

    /// End of a full-length run, s.
    #[cfg(test)]
    pub fn stop(&self) -> f64 {
        self.stop
    }
}

impl<'a> ConstraintBench<'a> {
    /// Times of the runs at one pair of slews, given in the header's time unit.
    pub fn timeline(&self, data_slew: f64, clock_slew: f64) -> Result<Timeline> {
        self.line(data_slew, clock_slew, data_slew)
    }

    /// Times of the nominal run of a point, under the point's own history. A
    /// flip-flop's swept edge takes the first data slew of the kit's constraint
    /// index, so that every session finds the same nominal clock to Q, whichever
    /// points it holds. Where t_CQ bends slowly near the 10 % point, a nominal a few
    /// femtoseconds apart moved the answer by up to 0.8 ps. On sg13g2_dfrbp_1 at typ
    /// the nominal on a point's own times at D slews of 2.2 and 2.5 ns came out
    /// 0.13 ps shorter, which would move those holds 1.0 to 1.1 ps later. A latch's
    /// D to Q depends on D's own slew, so its setup takes the point's own times.
    pub fn nominal_timeline(&self, data_slew: f64, clock_slew: f64) -> Result<Timeline> {
        match self.figure {
            Figure::DataToQ => self.timeline(data_slew, clock_slew),
            _ => self.line(self.corner.header.constraint_index.0[0], clock_slew, data_slew),
        }
    }

    /// The shortest quiet time the bench places at a point of D slew `own` and
    /// clock slew `clock_slew`, s. D must have settled 1.1 ns before it moves again
    /// (setup) or before the clock ramp (hold). On setup D's earlier move must also
    /// end 1 ns before the clock's threshold crossing at the least offset, whose
    /// swept ramp starts 0.1 ns after the clock ramp, because a flip-flop on a slow
    /// clock ramp still captures D that moves well after that crossing (100 ps
    /// after it on sg13g2_dfrbp_1 at typ, CLK 2.5074 ns). A hold's swept ramp
    /// starts no earlier than the end of D's move to the old level, on a latch
    /// LATCH_LAG later, and at a slow D slew the ramp's own lead before its
    /// threshold crossing would otherwise leave the least offset too close to the
    /// clock for the capture to fail there.
    pub fn shortest_quiet(&self, own: f64, clock_slew: f64) -> f64 {
        match self.role {
            Role::Setup => {
                let rises = self.cell.clock_rises();
                SETTLED + CLEAR + (1.0 - threshold_fraction(self.corner, rises)) * full_ramp(self.corner, clock_slew, rises)
            }
            _ => {
                let rises = self.edge == Edge::Rise;
                (SETTLED + CLEAR).max(ROOM + self.lag() + threshold_fraction(self.corner, rises) * full_ramp(self.corner, own, rises))
            }
        }
    }

    /// Least time D stays at the old level before a hold's swept ramp starts.
    fn lag(&self) -> f64 {
        match self.cell.kind {
            Kind::Latch => LATCH_LAG,
            Kind::Flipflop => 0.0,
        }
    }

    /// Whether the bench's history can be placed at a point of D slew `own` and clock slew `clock_slew`.
    pub fn places(&self, own: f64, clock_slew: f64) -> bool {
        match self.history.quiet {
            Quiet::Time(q) => q >= self.shortest_quiet(own, clock_slew) * (1.0 - 1e-9),
            _ => true,
        }
    }

    pub fn history(&self) -> History {
        self.history
    }

    /// The fastest slew of the kit's constraint index, of an earlier move at `Earlier::Fastest`.
    pub fn fastest_slew(&self) -> f64 {
        self.corner.header.constraint_index.0[0]
    }

    /// The quiet time, s, and earlier slew that `history` places at a point of D
    /// slew `own` and clock slew `clock_slew`, with no slew where D makes no
    /// earlier move; none where D is quiet from the operating point.
    pub fn placement(&self, history: &History, own: f64, clock_slew: f64) -> Option<(f64, Option<f64>)> {
        let quiet = match history.quiet {
            Quiet::Operating => return None,
            Quiet::Shortest => self.shortest_quiet(own, clock_slew),
            Quiet::Time(q) => q,
        };
        let slew = match history.earlier {
            Earlier::Still => None,
            Earlier::Fastest => Some(self.fastest_slew()),
            Earlier::Own => Some(own),
        };
        Some((quiet, slew))
    }

    /// End of the start sequence's reopen, s, where the quiet time of a history
    /// with no earlier move starts.
    fn reopened(&self) -> f64 {
        T_REOPEN + self.fast_ramp
    }

    /// Times of runs whose swept D edge has `data_slew` under the history placed
    /// at D slew `own`.
    fn line(&self, data_slew: f64, clock_slew: f64, own: f64) -> Result<Timeline> {
        ensure!(
            self.places(own, clock_slew),
            "the history {} cannot be placed at D slew {own} and clock slew {clock_slew}: the shortest quiet time there is {:e} s",
            self.history,
            self.shortest_quiet(own, clock_slew)
        );
        let data_rises = self.edge == Edge::Rise;
        let clock_ramp = full_ramp(self.corner, clock_slew, self.cell.clock_rises());
        let data_ramp = full_ramp(self.corner, data_slew, data_rises);
        let clock_fraction = threshold_fraction(self.corner, self.cell.clock_rises());
        let data_fraction = threshold_fraction(self.corner, data_rises);
        let placed = self.placement(&self.history, own, clock_slew);
        let quiet = placed.map(|(q, _)| q);
        let earlier_slew = placed.and_then(|(_, slew)| slew);

        // the history's moves follow the start sequence's quiet time; with no
        // earlier move, q runs from the reopen to the point's own swept ramp with
        // D settled SETTLED before the clock, so its nominal sees the same clock
        let start = self.quiet();
        let own_ramp = full_ramp(self.corner, own, data_rises);
        let capture = match (quiet, earlier_slew, self.role) {
            (None, _, _) => start + SETTLED + CLEAR + data_ramp,
            (Some(q), None, Role::Setup) => self.reopened() + q + SETTLED + own_ramp,
            (Some(q), None, _) => self.reopened() + q,
            (Some(q), Some(slew), Role::Setup) => start + full_ramp(self.corner, slew, data_rises) + DWELL + full_ramp(self.corner, slew, !data_rises) + q + SETTLED + data_ramp,
            (Some(q), Some(slew), _) => start + full_ramp(self.corner, slew, !data_rises) + q,
        };
        let clock_cross = capture + clock_fraction * clock_ramp;
        let stop = capture + clock_ramp + AFTER;
        let (floor, settled) = match self.role {
            // data ramp starts CLEAR after the clock ramp, or ends SETTLED before it
            Role::Setup => (-((1.0 - clock_fraction) * clock_ramp + CLEAR + data_fraction * data_ramp), clock_fraction * clock_ramp + SETTLED + (1.0 - data_fraction) * data_ramp),
            // data ramp ends CLEAR before the clock ramp but starts after D reached the
            // old level, or starts when the run stops
            _ => {
                let clear = -(CLEAR + (1.0 - data_fraction) * data_ramp + clock_fraction * clock_ramp);
                let after_old = quiet.map_or(f64::NEG_INFINITY, |q| data_fraction * data_ramp - q - clock_fraction * clock_ramp + self.lag());
                (clear.max(after_old), stop - clock_cross + data_fraction * data_ramp)
            }
        };
        Ok(Timeline { data_slew, clock_slew, clock_ramp, data_ramp, capture, clock_cross, stop, data_fraction, quiet, earlier_slew, floor, settled })
    }

    pub fn figure(&self) -> Figure {
        self.figure
    }

    /// The search of one point from its nominal run: the pushout of the nominal
    /// delay, or on a latch's hold the disturbance limit.
    pub fn search(&self, nominal: Trial, line: &Timeline, prediction: Option<(f64, f64)>, resolution: f64) -> Result<PushoutSearch> {
        match self.figure {
            Figure::Disturbance => {
                let limit = DISTURBANCE * self.corner.vdd();
                PushoutSearch::within(nominal, (limit, limit), line.floor, prediction, resolution)
            }
            _ => PushoutSearch::begin(nominal, line.floor, prediction, resolution),
        }
    }

    /// Start of the disturbance watch on a latch's hold: the swept D ramp's start,
    /// or for the nominal, whose ramp starts as the run stops, END_MARGIN before the
    /// stop. The watch runs to the end of the run with no TO, because the last time
    /// point can lie a rounding past the stop time, and MIN and MAX over a window
    /// without a time point print 0.
    fn watch_start(&self, line: &Timeline, offset: f64) -> f64 {
        self.swept_start(line, offset).min(line.stop - END_MARGIN)
    }

    /// Start of the swept D ramp, s.
    fn swept_start(&self, line: &Timeline, offset: f64) -> f64 {
        match self.role {
            Role::Setup => line.clock_cross - offset - line.data_fraction * line.data_ramp,
            _ => line.clock_cross + offset - line.data_fraction * line.data_ramp,
        }
    }

    /// Start of the ramp of one input change, s.
    fn change_start(&self, change: &Change, line: &Timeline, offset: f64) -> Result<f64> {
        Ok(match change.event {
            Event::ResetReleased => T_RESET,
            Event::Capture => T_FIRST,
            Event::Reopen => T_REOPEN,
            Event::Measured => line.capture,
            Event::Data => self.swept_start(line, offset),
            Event::Earlier => self.old_from(line, offset)? - self.earlier_ramp(line, false)?,
            Event::Away => self.old_from(line, offset)? - self.earlier_ramp(line, false)? - DWELL - self.earlier_ramp(line, true)?,
            other => bail!("the constraint bench has no time for {other:?} in slot {}", change.slot),
        })
    }

    /// End of D's earlier move to the old level, s: the quiet time before the swept
    /// ramp starts (setup) or before the clock ramp starts (hold).
    fn old_from(&self, line: &Timeline, offset: f64) -> Result<f64> {
        let quiet = line.quiet.ok_or_else(|| anyhow!("D is quiet from the operating point, so it makes no earlier move"))?;
        Ok(match self.role {
            Role::Setup => self.swept_start(line, offset) - quiet,
            _ => line.capture - quiet,
        })
    }

    /// Full time of D's earlier move away from the old level, or back to it.
    fn earlier_ramp(&self, line: &Timeline, away: bool) -> Result<f64> {
        let data_rises = self.edge == Edge::Rise;
        let slew = line.earlier_slew.ok_or_else(|| anyhow!("the history {} makes no earlier move of D", self.history))?;
        Ok(full_ramp(self.corner, slew, if away { data_rises } else { !data_rises }))
    }

    fn ramp_of(&self, pin: &str, change: &Change, line: &Timeline) -> Result<f64> {
        Ok(match change.event {
            Event::Measured => line.clock_ramp,
            Event::Data if pin == self.cell.data => line.data_ramp,
            Event::Earlier => self.earlier_ramp(line, false)?,
            Event::Away => self.earlier_ramp(line, true)?,
            _ => self.fast_ramp,
        })
    }

    /// PWL points of every input at one offset, by pin.
    fn waveforms(&self, line: &Timeline, offset: f64) -> Result<Vec<(String, String)>> {
        self.waveforms_of(line, offset, true)
    }

    /// PWL points of every input, with or without the hold bench's swept change of D.
    fn waveforms_of(&self, line: &Timeline, offset: f64, swept: bool) -> Result<Vec<(String, String)>> {
        let vdd = self.corner.vdd();
        let level = |high: bool| if high { num(vdd) } else { "0".to_string() };
        let mut waves = Vec::new();
        for pin in self.cell.inputs() {
            let mut ramp = |change: &Change| {
                let start = self.change_start(change, line, offset)?;
                Ok((num(start), num(start + self.ramp_of(&pin.name, change, line)?)))
            };
            let mut points = self.stimulus.pwl_points(&pin.name, &level, &mut ramp)?;
            if pin.name == self.cell.data && self.role == Role::Hold && swept {
                // the swept return to the edge's level after the capture
                let start = self.swept_start(line, offset);
                let old = if line.quiet.is_some() { self.old_from(line, offset)? + self.lag() } else { 0.0 };
                ensure!(start >= old - 1e-6 * line.stop, "hold offset {offset:e} s starts the swept ramp before D has held the old level");
                points.push(format!("{} {}", num(start), level(self.edge != Edge::Rise)));
                points.push(format!("{} {}", num(start + line.data_ramp), level(self.edge == Edge::Rise)));
            }
            waves.push((pin.name.clone(), points.join(" ")));
        }
        Ok(waves)
    }

    fn q_node(&self) -> String {
        output_node(&self.cell.output, 0)
    }

    /// The storage nodes inside instance X`number`, as ngspice names them.
    fn storage_nodes(&self, number: usize) -> [String; 2] {
        self.cell.storage.clone().map(|node| format!("x{number}.{}", node.to_lowercase()))
    }

    /// PWL points of the reference latch's D on a hold run: the old level, settled as
    /// on the bench, and never the swept change.
    fn reference_data(&self, line: &Timeline) -> Result<String> {
        let waves = self.waveforms_of(line, line.settled, false)?;
        let (_, points) = waves.into_iter().find(|(pin, _)| *pin == self.cell.data).ok_or_else(|| anyhow!("{}: no data pin {}", self.cell.name, self.cell.data))?;
        Ok(points)
    }

    /// A second latch, X1 with its own Q load, whose D takes the same earlier moves and
    /// never the swept change. The closing edge kicks qint past the supply and it
    /// settles for about 100 ps even with D quiet, so a hold run measures each node
    /// against this twin, which sees the same clock and the same time steps, instead of
    /// against its own level.
    fn reference_instance(&self, line: &Timeline, shift: f64) -> Result<String> {
        let ports: Vec<String> = self
            .cell
            .ports
            .iter()
            .map(|port| {
                if *port == self.cell.data {
                    REFERENCE_DATA.to_string()
                } else if self.cell.outputs().any(|p| p.name == *port) {
                    output_node(port, 1)
                } else {
                    port.clone()
                }
            })
            .collect();
        Ok(format!(
            "V{REFERENCE_DATA} {REFERENCE_DATA} 0 PWL({})\nX1 {} {}\nCload1 {} 0 {{load}}\n",
            shifted(&self.reference_data(line)?, shift)?,
            ports.join(" "),
            self.cell.name,
            output_node(&self.cell.output, 1)
        ))
    }

    /// The deck of a session, with the waveforms of its first point.
    pub fn constraint_deck(&self, first: &Timeline) -> Result<String> {
        self.deck_from(first, 0.0, self.initial_state()?)
    }

    /// A flip-flop whose D is quiet from the operating point gets its slave loop
    /// from an initial condition, with Q opposite to the level captured. The master
    /// follows D at the operating point, because the clock sits at its idle level.
    fn initial_state(&self) -> Result<String> {
        if self.history.quiet != Quiet::Operating || self.cell.kind != Kind::Flipflop {
            return Ok(String::new());
        }
        let [follows, complement] = self.cell.slave.as_ref().ok_or_else(|| anyhow!("{}: no slave loop in cells.toml", self.cell.name))?;
        let level = |high: bool| if high { num(self.corner.vdd()) } else { "0".to_string() };
        Ok(format!(".ic v(x0.{})={} v(x0.{})={}\n", follows.to_lowercase(), level(!self.q_high), complement.to_lowercase(), level(self.q_high)))
    }

    /// The deck of the restarted circuit: the same circuit and first point, every
    /// waveform moved to start at the quiet time, and every node held at its saved
    /// voltage for the operating point.
    pub fn restart_deck(&self, first: &Timeline, settled: &Settled) -> Result<String> {
        // We hold the nodes with `.ic` and no `uic`, so that the operating point also
        // sets the PSP instances' own nodes. On a hold of sg13g2_dfrbp_1 at typ this
        // met the full run's clock to Q within 8 fs (16 fs at worst) over a session's
        // 26 runs, where `uic` left a bias of -7 fs (23 fs at worst).
        // the saved state holds the slave loop of an operating-point history too
        let initial: String = settled.nodes.iter().map(|(node, value)| format!(".ic v({node})={value:e}\n")).collect();
        self.deck_from(first, self.quiet(), initial)
    }

    fn deck_from(&self, first: &Timeline, shift: f64, initial: String) -> Result<String> {
        let mut sources = String::new();
        for (pin, points) in self.waveforms(first, first.settled)? {
            sources.push_str(&format!("V{pin} {pin} 0 PWL({})\n", shifted(&points, shift)?));
        }
        let mut vars = deck::corner_vars(self.cell, self.corner);
        vars.insert("temp".into(), num(self.temp));
        vars.insert("role".into(), format!("{:?}", self.role).to_lowercase());
        vars.insert("edge".into(), self.edge.to_string());
        vars.insert("options".into(), self.tolerance.options().to_string());
        vars.insert("load".into(), num(self.load));
        vars.insert("sources".into(), sources);
        let mut instances = deck::instances(self.cell, &[Some(self.cell.output.as_str())]);
        if self.figure == Figure::Disturbance {
            instances.push_str(&self.reference_instance(first, shift)?);
        }
        vars.insert("instances".into(), instances);
        vars.insert("initial".into(), initial);
        vars.insert("saves".into(), self.saves());
        render(TEMPLATE, &vars)
    }

    /// Vectors kept by every run: Q and the storage nodes, and on a latch's hold the
    /// twin's too. They are given in lower case, because a `save` typed at the prompt
    /// keeps its case and then matches no node.
    fn saves(&self) -> String {
        let mut saves = vec![format!("v({})", self.q_node()), "v(timer)".to_string()];
        let instances = if self.figure == Figure::Disturbance { 2 } else { 1 };
        for number in 0..instances {
            if number > 0 {
                saves.push(format!("v({})", output_node(&self.cell.output, number)));
            }
            saves.extend(self.storage_nodes(number).iter().map(|node| format!("v({node})")));
        }
        saves.join(" ").to_lowercase()
    }

    fn threshold(&self, pct: f64) -> f64 {
        self.corner.vdd() * pct / 100.0
    }

    /// The same bench with every run started from the state saved at the quiet time.
    pub fn restarted(mut self) -> Self {
        self.restart = true;
        self
    }

    /// The same bench with runs that end at their verdict.
    pub fn ending(mut self, verdict: &'a Verdict) -> Self {
        self.verdict = Some(verdict);
        self
    }

    pub fn restarts(&self) -> bool {
        self.restart
    }

    /// The quiet time after the start sequence, s. Every run of the bench has the
    /// same inputs up to here, whatever its slews and offset.
    pub fn quiet(&self) -> f64 {
        T_REOPEN + self.fast_ramp + QUIET
    }

    /// Time that the runs' own clock is behind the bench's, s.
    fn shift(&self) -> f64 {
        if self.restart {
            self.quiet()
        } else {
            0.0
        }
    }

    /// Commands of the start-up run, which writes every vector at the quiet time to STATE_FILE.
    pub fn startup(&self) -> String {
        let quiet = self.quiet();
        format!(
            "destroy all\ndelete all\ntran {} {} {}\nset wr_vecnames\nset wr_singlescale\nset numdgt=17\nwrdata {STATE_FILE} all\ndestroy all",
            num(self.tolerance.step()),
            num(quiet),
            num(quiet - QUIET / 2.0)
        )
    }

    /// The earliest time at which a run at `offset` may end, s on the bench's clock:
    /// after its last input edge, the cell's slowest input-to-Q delay at that edge's
    /// slew, and ten τ. None where the bench has no verdict.
    pub fn earliest_end(&self, line: &Timeline, offset: f64) -> Result<Option<f64>> {
        let Some(verdict) = self.verdict else { return Ok(None) };
        let clock_end = line.capture + line.clock_ramp;
        let data_end = self.swept_start(line, offset) + line.data_ramp;
        let (end, slew) = if data_end > clock_end { (data_end, line.data_slew) } else { (clock_end, line.clock_slew) };
        Ok(Some(end + verdict.slowest(self.corner, slew, self.load)? + SETTLE_TAUS * verdict.tau))
    }

    /// One `stop` for each state of the cell, each met only when Q and both storage
    /// nodes lie within RAIL_MARGIN of its rails past the earliest end.
    fn stops(&self, line: &Timeline, offset: f64) -> Result<String> {
        let Some(earliest) = self.earliest_end(line, offset)? else { return Ok(String::new()) };
        // no condition over the last two steps, where a met stop would cut the session's next run short
        let last = line.stop - LAST_STEPS * self.tolerance.step();
        if earliest >= last {
            return Ok(String::new());
        }
        let vdd = self.corner.vdd();
        let output = self.cell.outputs().find(|p| p.name == self.cell.output).ok_or_else(|| anyhow!("{}: no output {}", self.cell.name, self.cell.output))?;
        let near = |node: &str, high: bool| {
            let node = node.to_lowercase();
            if high {
                format!("when v({node}) > {}", num((1.0 - RAIL_MARGIN) * vdd))
            } else {
                format!("when v({node}) < {}", num(RAIL_MARGIN * vdd))
            }
        };
        let [first, second] = self.storage_nodes(0);
        let mut lines = Vec::new();
        for data_high in [true, false] {
            lines.push(format!(
                "stop when v(timer) > {} when v(timer) < {} {} {} {}",
                num((earliest - self.shift()) * 1e9),
                num((last - self.shift()) * 1e9),
                near(&self.q_node(), data_high != output.inverted),
                near(&first, data_high),
                near(&second, !data_high)
            ));
        }
        Ok(lines.join("\n"))
    }

    /// Commands of one run at `offset`.
    pub fn trial(&self, line: &Timeline, offset: f64) -> Result<String> {
        ensure!(
            offset >= line.floor && offset <= line.settled,
            "offset {offset:e} s lies outside the bench's range {:e} to {:e} s",
            line.floor,
            line.settled
        );
        let shift = self.shift();
        let mut alters = Vec::new();
        for (pin, points) in self.waveforms(line, offset)? {
            if pin == self.cell.clock || pin == self.cell.data {
                alters.push(format!("alter @v{}[pwl] = [ {} ]", pin.to_lowercase(), shifted(&points, shift)?));
            }
        }
        let common = [("saves", self.saves()), ("stops", self.stops(line, offset)?), ("tstep", num(self.tolerance.step())), ("tstop", num(line.stop - shift))];
        if self.figure == Figure::Disturbance {
            alters.push(format!("alter @v{}[pwl] = [ {} ]", REFERENCE_DATA.to_lowercase(), shifted(&self.reference_data(line)?, shift)?));
            let ([first, second], [first_twin, second_twin]) = (self.storage_nodes(0), self.storage_nodes(1));
            let mut vars = deck::vars(&common);
            vars.extend(deck::vars(&[
                ("alters", alters.join("\n")),
                ("tstart", num(self.watch_start(line, offset) - shift)),
                ("q", self.q_node()),
                ("q_twin", output_node(&self.cell.output, 1)),
                ("first", first),
                ("first_twin", first_twin),
                ("second", second),
                ("second_twin", second_twin),
            ]));
            return render(LATCH_HOLD, &vars);
        }
        let header = &self.corner.header;
        let vth = self.threshold(if self.q_high { header.output_threshold_pct_rise } else { header.output_threshold_pct_fall });
        let captured = if self.q_high { format!("m_qend > {}", num(vth)) } else { format!("m_qend < {}", num(vth)) };
        // a latch's Q has followed D before the closing edge, so its old level is read where D starts to move
        let tcap = match self.figure {
            Figure::DataToQ => self.swept_start(line, offset),
            _ => line.capture,
        };
        let mut vars = deck::vars(&common);
        vars.extend(deck::vars(&[
            ("alters", alters.join("\n")),
            ("q", self.q_node()),
            ("tcap", num(tcap - shift)),
            ("captured", captured),
            ("vth", num(vth)),
        ]));
        render(TRIAL, &vars)
    }

    /// Where a run ended, s on the bench's clock. It must lie between the earliest
    /// end and the bench's stop time.
    pub fn run_end(&self, line: &Timeline, offset: f64, output: &Output) -> Result<f64> {
        let end = printed(output, "tend", offset)? + self.shift();
        let slack = 1e-6 * line.stop;
        let earliest = self.earliest_end(line, offset)?.unwrap_or(line.stop).min(line.stop);
        ensure!(
            end >= earliest - slack && end <= line.stop + slack,
            "the run ended at {end:e} s, outside {earliest:e} to {:e} s (offset {offset:e} s)",
            line.stop
        );
        Ok(end)
    }

    /// A run's results with its times moved back onto the bench's clock.
    fn on_bench_clock(&self, output: &Output) -> Output {
        let mut moved = output.clone();
        for key in ["tq", "watch"] {
            if let Some(value) = moved.values.get_mut(key) {
                *value += self.shift();
            }
        }
        moved
    }

    /// The figure of one run: clock to Q or D to Q, none when Q did not end on the
    /// captured side, or the disturbance of a latch's hold.
    pub fn read_trial(&self, line: &Timeline, offset: f64, output: &Output) -> Result<Trial> {
        let output = &self.on_bench_clock(output);
        if self.figure == Figure::Disturbance {
            return self.read_disturbance(line, offset, output);
        }
        let vth = self.threshold(50.0);
        let start = printed(output, "qcap", offset)?;
        let (reference, event) = match self.figure {
            Figure::DataToQ => (line.clock_cross - offset, "the start of the swept D ramp"),
            _ => (line.clock_cross, "the capture event"),
        };
        ensure!(
            (start > vth) != self.q_high,
            "Q is at {start:.3} V at {event}, on the side it is to be captured to (offset {offset:e} s)"
        );
        let end = printed(output, "qend", offset)?;
        let captured = (end > vth) == self.q_high;
        let crossing = output.values.contains_key("tq").then(|| printed(output, "tq", offset)).transpose()?;
        let measured = match (captured, crossing) {
            (true, Some(crossing)) => {
                let delay = crossing - reference;
                let from = if self.figure == Figure::DataToQ { "D" } else { "the clock" };
                ensure!(delay > 0.0, "Q crossed {delay:e} s before {from} (offset {offset:e} s)");
                Some(delay)
            }
            (true, None) => bail!("Q ended captured but no crossing was printed (offset {offset:e} s)"),
            (false, Some(_)) => bail!("a crossing was printed for a run that did not capture (offset {offset:e} s)"),
            (false, None) => None,
        };
        Ok(Trial { offset, measured })
    }

    /// Largest difference of Q and of either storage node from its twin in the
    /// reference latch, from the start of the swept D ramp on, V. Q must hold the
    /// captured level there.
    fn read_disturbance(&self, line: &Timeline, offset: f64, output: &Output) -> Result<Trial> {
        // echoed times carry seven digits
        let watch = printed(output, "watch", offset)?;
        let slack = 1e-6 * line.stop;
        ensure!(
            watch >= self.watch_start(line, offset) - slack && watch <= line.stop + slack,
            "Q's greatest level after the swept D ramp starts is placed at {watch:e} s, outside the watch from {:e} s to the stop (offset {offset:e} s)",
            self.watch_start(line, offset)
        );
        let vth = self.threshold(50.0);
        let start = printed(output, "q_start", offset)?;
        ensure!(
            (start > vth) == self.q_high,
            "Q is at {start:.3} V at the start of the swept D ramp, not at the level it holds (offset {offset:e} s)"
        );
        let mut worst: f64 = 0.0;
        let [first, second] = &self.cell.storage;
        for (key, node) in [("q", &self.cell.output), ("first", first), ("second", second)] {
            let (least, most) = (printed(output, &format!("{key}_min"), offset)?, printed(output, &format!("{key}_max"), offset)?);
            ensure!(least <= most, "the least difference {least} V of {node} from its twin lies above the greatest {most} V (offset {offset:e} s)");
            worst = worst.max(most.abs()).max(least.abs());
        }
        Ok(Trial { offset, measured: Some(worst) })
    }
}

/// One printed result of a run, which must be there and finite.
fn printed(output: &Output, key: &str, offset: f64) -> Result<f64> {
    let value = output.get(key).map_err(|e| anyhow!("{e} (offset {offset:e} s)"))?;
    ensure!(value.is_finite(), "result '{key}' is {value} (offset {offset:e} s)");
    Ok(value)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::tests::dfrbp_cell;
    use crate::corner::tests::typ_corner;

    fn output(pairs: &[(&str, f64)]) -> Output {
        Output { values: pairs.iter().map(|(k, v)| (k.to_string(), *v)).collect() }
    }

    #[test]
    fn offsets_keep_every_ramp_apart() {
        let (cell, corner) = (dfrbp_cell(), typ_corner());
        for role in [Role::Setup, Role::Hold] {
            let bench = constraint_bench(&cell, &corner, role, Edge::Rise, 8e-15, Tolerance::Constraint, History::shortest_fast()).unwrap();
            let line = bench.timeline(2.5074, 0.0186).unwrap();
            assert!(line.floor < 0.0 && line.settled > line.floor, "{role:?}: {line:?}");
            // the start sequence is over before any data ramp
            let quiet = T_REOPEN + bench.fast_ramp;
            for offset in [line.floor, line.settled] {
                let waves = bench.waveforms(&line, offset).unwrap();
                let data = &waves.iter().find(|(pin, _)| pin == "D").unwrap().1;
                let times: Vec<f64> = data.split(' ').step_by(2).map(|t| t.parse().unwrap()).collect();
                assert!(times[1] >= quiet, "{role:?} at {offset:e}: {data}");
            }
            assert!(bench.trial(&line, line.floor - 1e-12).is_err());
            assert!(bench.trial(&line, line.settled + 1e-12).is_err());
        }
    }

    #[test]
    fn setup_floor_moves_data_after_the_clock_and_hold_floor_before_it() {
        let (cell, corner) = (dfrbp_cell(), typ_corner());
        let long: History = "50ns fast".parse().unwrap();
        for history in [long, History::shortest_fast()] {
            let setup = constraint_bench(&cell, &corner, Role::Setup, Edge::Rise, 8e-15, Tolerance::Constraint, history).unwrap();
            let line = setup.timeline(0.0186, 0.5).unwrap();
            let data_start = line.clock_cross - line.floor - line.data_fraction * line.data_ramp;
            assert!((data_start - (line.capture + line.clock_ramp + CLEAR)).abs() < 1e-18, "{history}");
        }
        for history in [long, History::shortest_fast()] {
            let hold = constraint_bench(&cell, &corner, Role::Hold, Edge::Rise, 8e-15, Tolerance::Constraint, history).unwrap();
            let line = hold.timeline(0.0186, 0.5).unwrap();
            let data_end = line.clock_cross + line.floor + (1.0 - line.data_fraction) * line.data_ramp;
            assert!((data_end - (line.capture - CLEAR)).abs() < 1e-18, "{history}");
        }
    }

    #[test]
    fn trial_results_read_back_or_fail() {
        let (cell, corner) = (dfrbp_cell(), typ_corner());
        let bench = constraint_bench(&cell, &corner, Role::Setup, Edge::Rise, 8e-15, Tolerance::Constraint, History::shortest_fast()).unwrap();
        let line = bench.timeline(0.0186, 0.0186).unwrap();
        let script = bench.trial(&line, 100e-12).unwrap();
        assert!(script.contains("alter @vclk[pwl]") && script.contains("alter @vd[pwl]") && script.contains("if m_qend > 6e-1"), "{script}");
        let after = line.clock_cross + 200e-12;

        let trial = bench.read_trial(&line, 100e-12, &output(&[("qcap", 0.0), ("qend", 1.2), ("tq", after)])).unwrap();
        assert!((trial.measured.unwrap() - 200e-12).abs() < 1e-18);
        assert_eq!(bench.read_trial(&line, 100e-12, &output(&[("qcap", 0.0), ("qend", 0.0)])).unwrap().measured, None);
        // Q already captured, a missing or stray crossing, a missing level
        assert!(bench.read_trial(&line, 100e-12, &output(&[("qcap", 1.2), ("qend", 1.2), ("tq", after)])).is_err());
        assert!(bench.read_trial(&line, 100e-12, &output(&[("qcap", 0.0), ("qend", 1.2)])).is_err());
        assert!(bench.read_trial(&line, 100e-12, &output(&[("qcap", 0.0), ("qend", 0.0), ("tq", after)])).is_err());
        assert!(bench.read_trial(&line, 100e-12, &output(&[("qcap", 0.0), ("tq", after)])).is_err());
        assert!(bench.read_trial(&line, 100e-12, &output(&[("qcap", 0.0), ("qend", 1.2), ("tq", line.clock_cross - 1e-12)])).is_err());
    }

    #[test]
    fn hold_captures_the_old_level_and_watches_q_move_to_it() {
        let (cell, corner) = (dfrbp_cell(), typ_corner());
        let bench = constraint_bench(&cell, &corner, Role::Hold, Edge::Rise, 8e-15, Tolerance::Constraint, History::shortest_fast()).unwrap();
        assert!(!bench.q_high, "hold of rising D captures the low level, so Q falls");
        let line = bench.timeline(0.0186, 0.0186).unwrap();
        let script = bench.trial(&line, 0.0).unwrap();
        assert!(script.contains("if m_qend < 6e-1"), "{script}");
        assert!(constraint_bench(&cell, &corner, Role::Recovery, Edge::Rise, 8e-15, Tolerance::Constraint, History::shortest_fast()).is_err());
    }

    fn latch(name: &str, ports: &[&str]) -> Cell {
        let specs = crate::cell::read_cell_specs(&std::path::Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml")).unwrap();
        let spec = specs.into_iter().find(|c| c.name == name).unwrap();
        let nodes = ["qint", "qint_b"].iter().map(|n| n.to_string()).collect();
        crate::cell::resolve_cell(spec, crate::cell::tests::port_list(ports), &nodes, 30.8448).unwrap()
    }

    /// sg13g2_dlhq_1 and sg13g2_dllrq_1 resolved against their kit ports, without reading the kit.
    pub(crate) fn latches() -> [Cell; 2] {
        [latch("sg13g2_dlhq_1", &["Q", "D", "GATE", "VDD", "VSS"]), latch("sg13g2_dllrq_1", &["Q", "D", "GATE_N", "RESET_B", "VDD", "VSS"])]
    }

    /// Corner times of one pin's PWL source, with the level at each.
    fn corners_of(bench: &ConstraintBench, line: &Timeline, offset: f64, pin: &str) -> Vec<(f64, f64)> {
        let waves = bench.waveforms(line, offset).unwrap();
        let text = &waves.iter().find(|(p, _)| p == pin).unwrap().1;
        let numbers: Vec<f64> = text.split(' ').map(|t| t.parse().unwrap()).collect();
        numbers.chunks(2).map(|pair| (pair[0], pair[1])).collect()
    }

    /// Every ramp of every input, as (pin, start, end).
    fn ramps(bench: &ConstraintBench, line: &Timeline, offset: f64) -> Vec<(String, f64, f64)> {
        let mut ramps = Vec::new();
        for pin in bench.cell.inputs() {
            let corners = corners_of(bench, line, offset, &pin.name);
            for pair in corners.windows(2) {
                if pair[0].1 != pair[1].1 {
                    ramps.push((pin.name.clone(), pair[0].0, pair[1].0));
                }
            }
        }
        ramps
    }

    /// Level of a pin between two of its corners, V.
    fn level_at(corners: &[(f64, f64)], time: f64) -> f64 {
        let after = corners.iter().position(|(t, _)| *t > time).unwrap_or(corners.len());
        let (t0, v0) = corners[after - 1];
        match corners.get(after) {
            Some((t1, v1)) => v0 + (v1 - v0) * (time - t0) / (t1 - t0),
            None => v0,
        }
    }

    fn assert_apart(ramps: &[(String, f64, f64)], what: &str) {
        for (i, a) in ramps.iter().enumerate() {
            for b in &ramps[i + 1..] {
                assert!(a.2 <= b.1 || b.2 <= a.1, "{what}: ramps {a:?} and {b:?} overlap");
            }
        }
    }


    const SLEWS: [(f64, f64); 4] = [(0.0186, 0.0186), (2.5074, 0.0186), (0.0186, 2.5074), (2.5074, 2.5074)];

    fn histories() -> Vec<History> {
        ["shortest fast", "shortest own", "5ns fast", "5ns own", "operating", "shortest still", "5ns still"].iter().map(|h| h.parse().unwrap()).collect()
    }

    /// The ramps of D, as (start, end, level reached).
    fn data_ramps(bench: &ConstraintBench, line: &Timeline, offset: f64) -> Vec<(f64, f64, f64)> {
        corners_of(bench, line, offset, "D").windows(2).filter(|w| w[0].1 != w[1].1).map(|w| (w[0].0, w[1].0, w[1].1)).collect()
    }

    #[test]
    fn hold_keeps_d_quiet_at_the_old_level_for_the_history_before_the_clock() {
        let corner = typ_corner();
        let [dlhq, dllrq] = latches();
        for cell in [dfrbp_cell(), dlhq, dllrq] {
            let open_level = if cell.clock_rises() { 0.0 } else { corner.vdd() };
            for edge in [Edge::Rise, Edge::Fall] {
                let (old, new) = if edge == Edge::Rise { (0.0, corner.vdd()) } else { (corner.vdd(), 0.0) };
                for history in histories() {
                    let Ok(bench) = constraint_bench(&cell, &corner, Role::Hold, edge, 9e-15, Tolerance::Constraint, history) else {
                        assert!(cell.kind == Kind::Flipflop && history.earlier == Earlier::Still, "{} {edge} {history}", cell.name);
                        continue;
                    };
                    for (data_slew, clock_slew) in SLEWS {
                        let what = format!("{} {edge} {history} at {data_slew}, {clock_slew}", cell.name);
                        if !bench.places(data_slew, clock_slew) {
                            assert!(bench.timeline(data_slew, clock_slew).is_err(), "{what}");
                            continue;
                        }
                        let line = bench.timeline(data_slew, clock_slew).unwrap();
                        let quiet = line.quiet;
                        let earlier = line.earlier_slew.map(|slew| full_ramp(&corner, slew, edge == Edge::Fall));
                        for offset in [line.floor, 0.0, line.settled] {
                            let ramps = data_ramps(&bench, &line, offset);
                            let swept = ramps.last().unwrap();
                            assert!((line.clock_cross + offset - (swept.0 + line.data_fraction * (swept.1 - swept.0))).abs() < 1e-18, "{what}");
                            assert_eq!(swept.2, new, "{what}");
                            match quiet {
                                None => {
                                    assert_eq!(ramps.len(), 1, "{what}: D moves before its swept ramp");
                                    assert_eq!(corners_of(&bench, &line, offset, "D")[0].1, old, "{what}");
                                }
                                Some(q) if history.earlier == Earlier::Still => {
                                    // D at the old level from time zero, the clock ramp q after the reopen
                                    assert_eq!(ramps.len(), 1, "{what}: D moves before its swept ramp");
                                    assert_eq!(corners_of(&bench, &line, offset, "D")[0].1, old, "{what}");
                                    let clock = corners_of(&bench, &line, offset, &cell.clock);
                                    let reopened = clock.iter().filter(|(t, _)| *t < line.capture).map(|(t, _)| *t).fold(0.0, f64::max);
                                    assert!((line.capture - reopened - q).abs() < 1e-18, "{what}: {clock:?}");
                                    assert_eq!(clock.len(), 7, "{what}: the start sequence closes and reopens the latch");
                                    assert!(swept.0 >= reopened + LATCH_LAG - 1e-18, "{what}");
                                }
                                Some(q) => {
                                    // the earlier move to the old level, q before the clock ramp and never before the swept ramp
                                    assert_eq!(ramps.len(), 2, "{what}");
                                    let (start, end, level) = ramps[0];
                                    assert_eq!(level, old, "{what}");
                                    let earlier = earlier.expect("an earlier move has a slew");
                                    assert!((end - start - earlier).abs() < 1e-18 && (line.capture - end - q).abs() < 1e-18, "{what}: {ramps:?}");
                                    let lag = if cell.kind == Kind::Latch { LATCH_LAG } else { 0.0 };
                                    assert!(swept.0 >= end + lag - 1e-18, "{what} at {offset:e}: the swept ramp starts {:e} s after D reached the old level", swept.0 - end);
                                    assert!(start >= bench.quiet() - 1e-18, "{what}: D moves during the start sequence");
                                    if cell.kind == Kind::Latch {
                                        assert_eq!(level_at(&corners_of(&bench, &line, offset, &cell.clock), start), open_level, "{what}: the latch is closed");
                                    }
                                }
                            }
                        }
                        // the floor's ramp ends CLEAR before the clock ramp, or starts as D has held the old level long enough
                        let swept = *data_ramps(&bench, &line, line.floor).last().unwrap();
                        let lag = if cell.kind == Kind::Latch { LATCH_LAG } else { 0.0 };
                        let earlier_end = quiet.map(|q| line.capture - q + lag);
                        assert!((swept.1 - (line.capture - CLEAR)).abs() < 1e-18 || earlier_end.is_some_and(|end| (swept.0 - end).abs() < 1e-18), "{what}");
                        let settled = *data_ramps(&bench, &line, line.settled).last().unwrap();
                        assert!((settled.0 - line.stop).abs() < 1e-18, "{what}: the nominal's ramp starts as the run stops");
                        assert_apart(&ramps(&bench, &line, line.settled), &what);
                        assert!(bench.trial(&line, line.floor - 1e-12).is_err(), "{what}");
                        assert!(bench.trial(&line, line.settled + 1e-12).is_err(), "{what}");
                    }
                }
            }
        }
    }

    #[test]
    fn setup_moves_d_away_and_back_or_keeps_it_still_the_quiet_time_before_its_swept_edge() {
        let corner = typ_corner();
        let [dlhq, dllrq] = latches();
        for cell in [dfrbp_cell(), dlhq, dllrq] {
            let open_level = if cell.clock_rises() { 0.0 } else { corner.vdd() };
            for edge in [Edge::Rise, Edge::Fall] {
                let (old, new) = if edge == Edge::Rise { (0.0, corner.vdd()) } else { (corner.vdd(), 0.0) };
                for history in histories() {
                    let bench = constraint_bench(&cell, &corner, Role::Setup, edge, 9e-15, Tolerance::Constraint, history).unwrap();
                    for (data_slew, clock_slew) in SLEWS {
                        let line = bench.timeline(data_slew, clock_slew).unwrap();
                        let what = format!("{} {edge} {history} at {data_slew}, {clock_slew}", cell.name);
                        let ramps_of = |slew: f64| (full_ramp(&corner, slew, edge == Edge::Rise), full_ramp(&corner, slew, edge == Edge::Fall));
                        for offset in [line.floor, (line.floor + line.settled) / 2.0, line.settled] {
                            let ramps = data_ramps(&bench, &line, offset);
                            let swept = *ramps.last().unwrap();
                            assert_eq!(swept.2, new, "{what}");
                            assert!((line.clock_cross - offset - (swept.0 + line.data_fraction * (swept.1 - swept.0))).abs() < 1e-18, "{what}: D crosses at the offset");
                            assert_eq!(corners_of(&bench, &line, offset, "D")[0].1, old, "{what}");
                            match line.quiet {
                                None => assert_eq!(ramps.len(), 1, "{what}: D moves before its swept ramp"),
                                Some(q) if history.earlier == Earlier::Still => {
                                    // D at the old level from time zero, through the start sequence's capture of it
                                    assert_eq!(ramps.len(), 1, "{what}: D moves before its swept ramp");
                                    let clock = corners_of(&bench, &line, offset, &cell.clock);
                                    assert_eq!(clock.len(), 7, "{what}: {clock:?}");
                                    let reopened = clock[4].0;
                                    assert_eq!(level_at(&clock, reopened), open_level, "{what}: the start sequence ends open");
                                    // q from the reopen to the point's own swept ramp, D settled 1 ns before the clock ramp
                                    let own = full_ramp(&corner, data_slew, edge == Edge::Rise);
                                    assert!((line.capture - SETTLED - own - reopened - q).abs() < 1e-18, "{what}: {clock:?}");
                                    assert!(swept.0 >= reopened + q - 1e-18, "{what}: D quiet for {:e} s after the reopen", swept.0 - reopened);
                                    if offset == line.settled {
                                        assert!((swept.0 - reopened - q).abs() < 1e-18, "{what}");
                                    }
                                    assert!(swept.0 > bench.quiet(), "{what}: D moves during the start sequence");
                                }
                                Some(q) => {
                                    assert_eq!(ramps.len(), 3, "{what}: {ramps:?}");
                                    let ((a0, a1, to_new), (b0, b1, to_old)) = (ramps[0], ramps[1]);
                                    assert_eq!((to_new, to_old), (new, old), "{what}");
                                    let (away, back) = ramps_of(line.earlier_slew.expect("an earlier move has a slew"));
                                    assert!((a1 - a0 - away).abs() < 1e-18 && (b1 - b0 - back).abs() < 1e-18 && (b0 - a1 - DWELL).abs() < 1e-18, "{what}: {ramps:?}");
                                    assert!((swept.0 - b1 - q).abs() < 1e-18, "{what}: D quiet for {:e} s, not {q:e} s", swept.0 - b1);
                                    assert!(a0 >= bench.quiet() - 1e-18, "{what}: D moves during the start sequence");
                                    // the earlier move is over SETTLED before the clock's threshold crossing
                                    assert!(line.clock_cross - b1 >= SETTLED - 1e-18, "{what} at {offset:e}: D returns {:e} s before the clock", line.clock_cross - b1);
                                    // a slow closing ramp may have begun, but not crossed its threshold
                                    if cell.kind == Kind::Latch {
                                        let clock = corners_of(&bench, &line, offset, &cell.clock);
                                        assert!((level_at(&clock, a0) - open_level).abs() < corner.vdd() / 2.0, "{what}: the latch is closed");
                                    }
                                }
                            }
                        }
                        assert_apart(&ramps(&bench, &line, line.settled), &what);
                        // the swept ramp alone never meets the clock ramp at either end of the range
                        for offset in [line.floor, line.settled] {
                            let swept = *data_ramps(&bench, &line, offset).last().unwrap();
                            assert!(swept.1 <= line.capture + 1e-18 || swept.0 >= line.clock_cross - 1e-18, "{what} at {offset:e}");
                        }
                        assert!(bench.trial(&line, line.floor - 1e-12).is_err(), "{what}");
                        assert!(bench.trial(&line, line.settled + 1e-12).is_err(), "{what}");
                    }
                }
            }
        }
    }

    #[test]
    fn the_shortest_quiet_time_grows_with_a_slow_hold_d_ramp_or_setup_clock_ramp_and_longer_ones_must_fit() {
        let (cell, corner) = (dfrbp_cell(), typ_corner());
        let two: History = "2ns fast".parse().unwrap();
        let setup = constraint_bench(&cell, &corner, Role::Setup, Edge::Rise, 8e-15, Tolerance::Constraint, two).unwrap();
        let hold = constraint_bench(&cell, &corner, Role::Hold, Edge::Rise, 8e-15, Tolerance::Constraint, two).unwrap();
        let half_ramp = |slew: f64| 0.5 * full_ramp(&corner, slew, true);
        let [dlhq, _] = latches();
        let latch = constraint_bench(&dlhq, &corner, Role::Hold, Edge::Rise, 8e-15, Tolerance::Constraint, two).unwrap();
        assert!((latch.shortest_quiet(2.5074, 0.0186) - (ROOM + LATCH_LAG + half_ramp(2.5074))).abs() < 1e-18, "a latch's Q must follow D first");
        assert!((latch.shortest_quiet(0.0186, 0.0186) - 1.1e-9).abs() < 1e-18);
        assert!((hold.shortest_quiet(0.0186, 2.5074) - 1.1e-9).abs() < 1e-18);
        assert!((hold.shortest_quiet(2.5074, 0.0186) - (ROOM + half_ramp(2.5074))).abs() < 1e-18, "{:e}", hold.shortest_quiet(2.5074, 0.0186));
        assert!((setup.shortest_quiet(2.5074, 0.0186) - (1.1e-9 + half_ramp(0.0186))).abs() < 1e-18);
        assert!((setup.shortest_quiet(0.0186, 2.5074) - (1.1e-9 + half_ramp(2.5074))).abs() < 1e-18);
        // 2 ns fits where both ramps are short, not at a slow D on hold or a slow clock on setup
        assert!(hold.places(0.5, 2.5074) && hold.timeline(0.5, 2.5074).is_ok());
        assert!(!hold.places(2.5074, 0.0186));
        let err = hold.timeline(2.5074, 0.0186).unwrap_err().to_string();
        assert!(err.contains("cannot be placed at D slew 2.5074"), "{err}");
        assert!(setup.places(2.5074, 0.5) && !setup.places(0.0186, 2.5074));
    }

    #[test]
    fn a_flip_flop_quiet_from_the_operating_point_takes_its_slave_loop_from_an_initial_condition() {
        let corner = typ_corner();
        let cell = dfrbp_cell();
        let operating: History = "operating".parse().unwrap();
        // Q starts opposite to the captured level: high for a setup of falling D and a hold of rising D
        for (role, edge, q_start) in [(Role::Setup, Edge::Rise, false), (Role::Setup, Edge::Fall, true), (Role::Hold, Edge::Rise, true), (Role::Hold, Edge::Fall, false)] {
            let bench = constraint_bench(&cell, &corner, role, edge, 8e-15, Tolerance::Constraint, operating).unwrap();
            let line = bench.timeline(0.0186, 0.0186).unwrap();
            let deck = bench.constraint_deck(&line).unwrap();
            let (follows, complement) = if q_start { ("1.2e0", "0") } else { ("0", "1.2e0") };
            assert!(deck.contains(&format!(".ic v(x0.net5)={follows} v(x0.net2)={complement}\n")), "{role:?} {edge}:\n{deck}");
            // no reset pulse and no earlier capture
            let reset = corners_of(&bench, &line, 0.0, "RESET_B");
            assert_eq!(reset, vec![(0.0, corner.vdd())], "{role:?} {edge}");
            let clock = corners_of(&bench, &line, 0.0, "CLK");
            assert_eq!(clock.len(), 3, "{role:?} {edge}: {clock:?}");
            let restart = bench.restart_deck(&line, &Settled { nodes: [("x0.net9".to_string(), 0.0), ("x0.net5".to_string(), 1.2)].into() }).unwrap();
            assert!(!restart.contains("v(x0.net2)") && restart.contains(".ic v(x0.net5)=1.2e0\n"), "the saved state alone sets a restarted run:\n{restart}");
        }
        // a history's start sequence keeps its reset pulse and capture, with no initial condition
        let bench = constraint_bench(&cell, &corner, Role::Hold, Edge::Rise, 8e-15, Tolerance::Constraint, History::shortest_fast()).unwrap();
        let line = bench.timeline(0.0186, 0.0186).unwrap();
        assert!(!bench.constraint_deck(&line).unwrap().contains(".ic"));
        assert_eq!(corners_of(&bench, &line, 0.0, "CLK").len(), 7);
        // a latch needs none, and a flip-flop without a slave loop fails
        let [dlhq, _] = latches();
        let bench = constraint_bench(&dlhq, &corner, Role::Hold, Edge::Rise, 8e-15, Tolerance::Constraint, operating).unwrap();
        assert!(!bench.constraint_deck(&bench.timeline(0.0186, 0.0186).unwrap()).unwrap().contains(".ic"));
        let mut bare = dfrbp_cell();
        bare.slave = None;
        let err = constraint_bench(&bare, &corner, Role::Hold, Edge::Rise, 8e-15, Tolerance::Constraint, operating).unwrap_err().to_string();
        assert!(err.contains("slave loop"), "{err}");
    }

    #[test]
    fn only_a_latch_may_skip_the_close_and_reopen() {
        let corner = typ_corner();
        let open: History = "shortest fast open".parse().unwrap();
        let err = constraint_bench(&dfrbp_cell(), &corner, Role::Setup, Edge::Rise, 8e-15, Tolerance::Constraint, open).unwrap_err().to_string();
        assert!(err.contains("always captures"), "{err}");
        // a flip-flop's hold cannot follow a capture of the old level, a latch's hold can
        let still: History = "2ns still".parse().unwrap();
        for edge in [Edge::Rise, Edge::Fall] {
            let err = constraint_bench(&dfrbp_cell(), &corner, Role::Hold, edge, 8e-15, Tolerance::Constraint, still).unwrap_err().to_string();
            assert!(err.contains("cannot stand before it"), "{err}");
            assert!(constraint_bench(&dfrbp_cell(), &corner, Role::Setup, edge, 8e-15, Tolerance::Constraint, still).is_ok());
        }
        // and a start sequence without a capture has none to keep D still after
        let mut bare = dfrbp_cell();
        bare.start.fall = vec![Step::Reset];
        let err = constraint_bench(&bare, &corner, Role::Setup, Edge::Fall, 8e-15, Tolerance::Constraint, still).unwrap_err().to_string();
        assert!(err.contains("needs a capture"), "{err}");
        assert!(constraint_bench(&bare, &corner, Role::Setup, Edge::Rise, 8e-15, Tolerance::Constraint, still).is_ok());
        for cell in latches() {
            for role in [Role::Setup, Role::Hold] {
                let closed = constraint_bench(&cell, &corner, role, Edge::Rise, 8e-15, Tolerance::Constraint, History::shortest_fast()).unwrap();
                let never = constraint_bench(&cell, &corner, role, Edge::Rise, 8e-15, Tolerance::Constraint, open).unwrap();
                let clock = |bench: &ConstraintBench| corners_of(bench, &bench.timeline(0.0186, 0.0186).unwrap(), 0.0, &cell.clock).len();
                assert_eq!((clock(&closed), clock(&never)), (7, 3), "{} {role:?}", cell.name);
            }
        }
    }

    #[test]
    fn a_flip_flops_nominal_takes_the_first_data_slew_under_the_points_own_history() {
        let (cell, corner) = (dfrbp_cell(), typ_corner());
        for role in [Role::Setup, Role::Hold] {
            let bench = constraint_bench(&cell, &corner, role, Edge::Rise, 8e-15, Tolerance::Constraint, History::shortest_fast()).unwrap();
            assert_eq!(bench.figure, Figure::ClockToQ);
            // points with the same placed history share one nominal
            assert_eq!(bench.nominal_timeline(0.5, 0.5).unwrap(), bench.timeline(0.0186, 0.5).unwrap());
            let own = constraint_bench(&cell, &corner, role, Edge::Rise, 8e-15, Tolerance::Constraint, "shortest own".parse().unwrap()).unwrap();
            let (nominal, line) = (own.nominal_timeline(2.5074, 0.5).unwrap(), own.timeline(2.5074, 0.5).unwrap());
            assert_eq!(nominal.data_slew, 0.0186);
            assert_eq!((nominal.quiet, nominal.earlier_slew), (line.quiet, line.earlier_slew), "{role:?}: the nominal keeps the point's history");
            if role == Role::Hold {
                assert_eq!(nominal.capture, line.capture, "the earlier move ends as long before the clock");
            }
        }
        let [dlhq, _] = latches();
        let hold = constraint_bench(&dlhq, &corner, Role::Hold, Edge::Fall, 8e-15, Tolerance::Constraint, History::shortest_fast()).unwrap();
        assert_eq!(hold.nominal_timeline(0.3, 0.5).unwrap(), hold.timeline(0.0186, 0.5).unwrap());
        let setup = constraint_bench(&dlhq, &corner, Role::Setup, Edge::Fall, 8e-15, Tolerance::Constraint, History::shortest_fast()).unwrap();
        assert_eq!(setup.nominal_timeline(2.5074, 0.5).unwrap(), setup.timeline(2.5074, 0.5).unwrap(), "a latch's setup takes its own nominal");
    }

    #[test]
    fn latch_setup_reads_d_to_q_from_d_crossing() {
        let corner = typ_corner();
        let [dlhq, _] = latches();
        let bench = constraint_bench(&dlhq, &corner, Role::Setup, Edge::Rise, 9e-15, Tolerance::Constraint, History::shortest_fast()).unwrap();
        let line = bench.timeline(0.0186, 0.0186).unwrap();
        let offset = 150e-12;
        let script = bench.trial(&line, offset).unwrap();
        let swept = line.clock_cross - offset - line.data_fraction * line.data_ramp;
        assert!(script.contains(&format!("FIND v(Q_0) AT={}", num(swept))) && script.contains("alter @vgate[pwl]"), "{script}");
        assert!(bench.constraint_deck(&line).unwrap().contains("save v(q_0) v(timer) v(x0.qint) v(x0.qint_b)\n"));

        // D crosses at clock_cross - offset, so Q 120 ps after that reads 120 ps
        let crossing = line.clock_cross - offset + 120e-12;
        let trial = bench.read_trial(&line, offset, &output(&[("qcap", 0.0), ("qend", 1.2), ("tq", crossing)])).unwrap();
        assert!((trial.measured.unwrap() - 120e-12).abs() < 1e-18, "{trial:?}");
        assert_eq!(bench.read_trial(&line, offset, &output(&[("qcap", 0.0), ("qend", 0.0)])).unwrap().measured, None);

        // Q not at the old level where D starts, a stray or missing crossing, a missing or garbled level
        let err = bench.read_trial(&line, offset, &output(&[("qcap", 0.7), ("qend", 1.2), ("tq", crossing)])).unwrap_err().to_string();
        assert!(err.contains("start of the swept D ramp"), "{err}");
        assert!(bench.read_trial(&line, offset, &output(&[("qcap", 0.0), ("qend", 0.0), ("tq", crossing)])).unwrap_err().to_string().contains("did not capture"));
        assert!(bench.read_trial(&line, offset, &output(&[("qcap", 0.0), ("qend", 1.2)])).is_err());
        assert!(bench.read_trial(&line, offset, &output(&[("qcap", 0.0), ("tq", crossing)])).is_err());
        assert!(bench.read_trial(&line, offset, &output(&[("qend", 1.2), ("tq", crossing)])).is_err());
        assert!(bench.read_trial(&line, offset, &output(&[("qcap", f64::NAN), ("qend", 1.2), ("tq", crossing)])).is_err());
        assert!(bench.read_trial(&line, offset, &output(&[("qcap", 0.0), ("qend", 1.2), ("tq", f64::NAN)])).is_err());
        // Q crossing before D did
        assert!(bench.read_trial(&line, offset, &output(&[("qcap", 0.0), ("qend", 1.2), ("tq", line.clock_cross - offset - 1e-12)])).is_err());

        // a falling D on GATE_N: Q starts high and ends low
        let [_, dllrq] = latches();
        let bench = constraint_bench(&dllrq, &corner, Role::Setup, Edge::Fall, 9e-15, Tolerance::Constraint, History::shortest_fast()).unwrap();
        let line = bench.timeline(0.0186, 0.0186).unwrap();
        let crossing = line.clock_cross - offset + 90e-12;
        let trial = bench.read_trial(&line, offset, &output(&[("qcap", 1.2), ("qend", 0.0), ("tq", crossing)])).unwrap();
        assert!((trial.measured.unwrap() - 90e-12).abs() < 1e-18, "{trial:?}");
        assert!(bench.read_trial(&line, offset, &output(&[("qcap", 0.0), ("qend", 0.0), ("tq", crossing)])).is_err());
    }

    /// Results of a latch hold run with Q held low at 0 V: the least and greatest
    /// difference of Q and of each storage node from its twin after the start.
    fn hold_output(q: (f64, f64), first: (f64, f64), second: (f64, f64)) -> Output {
        output(&[
            ("watch", 3.8e-9),
            ("q_start", 0.0),
            ("q_min", q.0),
            ("q_max", q.1),
            ("first_min", first.0),
            ("first_max", first.1),
            ("second_min", second.0),
            ("second_max", second.1),
        ])
    }

    #[test]
    fn latch_hold_disturbance_is_the_largest_difference_from_the_twin_and_limited_to_a_tenth_of_the_supply() {
        let corner = typ_corner();
        let [dlhq, _] = latches();
        let bench = constraint_bench(&dlhq, &corner, Role::Hold, Edge::Rise, 9e-15, Tolerance::Constraint, History::shortest_fast()).unwrap();
        assert!(!bench.q_high, "hold of rising D keeps Q at the low level");
        let line = bench.timeline(0.0186, 0.0186).unwrap();
        let deck = bench.constraint_deck(&line).unwrap();
        assert!(deck.contains("save v(q_0) v(timer) v(x0.qint) v(x0.qint_b) v(q_1) v(x1.qint) v(x1.qint_b)\n"), "{deck}");
        assert!(deck.contains("X1 Q_1 D_twin GATE VDD VSS sg13g2_dlhq_1\nCload1 Q_1 0 {load}\n"), "{deck}");
        // the twin's D settles at the old level and never takes the swept change
        let script = bench.trial(&line, 20e-12).unwrap();
        let swept = line.clock_cross + 20e-12 - line.data_fraction * line.data_ramp;
        let twin = script.lines().find(|l| l.starts_with("alter @vd_twin[pwl]")).expect("twin's D").to_string();
        let data = script.lines().find(|l| l.starts_with("alter @vd[pwl]")).expect("D").to_string();
        assert!(data.contains(&num(swept)) && !twin.contains(&num(swept)), "{data}\n{twin}");
        assert_eq!(data.split_whitespace().count(), twin.split_whitespace().count() + 4, "{data}\n{twin}");
        assert!(script.contains(&format!("MAX d_second FROM={}\n", num(swept))), "{script}");
        assert!(script.contains("let d_first = v(x0.qint) - v(x1.qint)"), "{script}");
        let nominal = bench.trial(&line, line.settled).unwrap();
        assert!(nominal.contains(&format!("FIND v(Q_0) AT={}", num(line.stop - END_MARGIN))), "{nominal}");

        let read = |output: &Output| bench.read_trial(&line, 20e-12, output).map(|t| t.measured.unwrap());
        let quiet = (0.0, 0.0);
        // the largest of Q and the storage nodes, up or down, in either place
        let q_most = read(&hold_output((-0.01, 0.09), (0.0, 0.03), (-0.05, 0.0))).unwrap();
        assert!((q_most - 0.09).abs() < 1e-12, "{q_most}");
        let second_most = read(&hold_output((-0.01, 0.03), (0.0, 0.05), (-0.09, 0.0))).unwrap();
        assert!((second_most - 0.09).abs() < 1e-12, "{second_most}");
        let first_most = read(&hold_output(quiet, (-0.07, 0.02), (-0.01, 0.0))).unwrap();
        assert!((first_most - 0.07).abs() < 1e-12, "{first_most}");

        let nominal = Trial { offset: line.settled, measured: Some(read(&hold_output(quiet, quiet, quiet)).unwrap()) };
        let search = bench.search(nominal, &line, None, 1e-13).unwrap();
        let just_under = read(&hold_output(quiet, (0.0, 0.1199), quiet)).unwrap();
        let just_past = read(&hold_output(quiet, (0.0, 0.1201), quiet)).unwrap();
        assert!(search.passes(Some(just_under)) && !search.passes(Some(just_past)), "{just_under} {just_past}");
        let just_past = read(&hold_output((-0.1201, 0.0), quiet, quiet)).unwrap();
        assert!(!search.passes(Some(just_past)));

        // Q not at its held level, a missing node, a garbled window
        let mut moved = hold_output(quiet, quiet, quiet);
        moved.values.insert("q_start".into(), 0.9);
        assert!(bench.read_trial(&line, 20e-12, &moved).unwrap_err().to_string().contains("not at the level it holds"));
        // a watch that held no time point, where MIN and MAX print 0 at time 0
        let mut empty = hold_output(quiet, quiet, quiet);
        empty.values.insert("watch".into(), 0.0);
        assert!(bench.read_trial(&line, 20e-12, &empty).unwrap_err().to_string().contains("outside the watch"));
        let mut missing = hold_output(quiet, quiet, quiet);
        missing.values.remove("second_max");
        assert!(bench.read_trial(&line, 20e-12, &missing).unwrap_err().to_string().contains("second_max"));
        assert!(read(&hold_output(quiet, (0.2, 0.1), quiet)).unwrap_err().to_string().contains("qint"));
        assert!(read(&hold_output(quiet, (0.0, f64::NAN), quiet)).is_err());
    }

    /// Largest step of the transient in one run's commands, s.
    fn tran_step(script: &str) -> f64 {
        let line = script.lines().find_map(|l| l.strip_prefix("tran ")).expect("a tran line");
        line.split_whitespace().next().expect("a step").parse().expect("a number")
    }

    #[test]
    fn constraint_runs_step_twenty_picoseconds_at_every_data_slew() {
        let (dfrbp, corner) = (dfrbp_cell(), typ_corner());
        let [dlhq, _] = latches();
        for (tolerance, largest) in [(Tolerance::Constraint, 20e-12), (Tolerance::Tight, 1e-12)] {
            for (cell, role) in [(&dfrbp, Role::Setup), (&dfrbp, Role::Hold), (&dlhq, Role::Setup), (&dlhq, Role::Hold)] {
                let bench = constraint_bench(cell, &corner, role, Edge::Rise, 8e-15, tolerance, History::shortest_fast()).unwrap();
                for data_slew in [0.0186, 2.5074] {
                    let line = bench.timeline(data_slew, 0.04971).unwrap();
                    for offset in [line.floor / 2.0, line.settled] {
                        let step = tran_step(&bench.trial(&line, offset).unwrap());
                        assert_eq!(step, largest, "{} {role:?} {tolerance:?} at D {data_slew}, offset {offset:e}", cell.name);
                    }
                }
            }
        }
    }

    const STATE: &str = " time                     clk                      n.x0.xn0.nsg13_lv_nmos#GP q_0                      x0.net4                  vvdd#branch              time\n 1.0e-09 0.0 1.1 1.0e-03 1.2 -3.0e-06 1.0e-09\n 1.231e-09 0.0 1.1 2.0e-03 1.19 -4.0e-06 1.231e-09\n";

    #[test]
    fn the_settled_state_is_the_last_row_of_every_circuit_node() {
        let settled = read_settled(STATE, 1.231e-9).unwrap();
        let nodes: Vec<(&str, f64)> = settled.nodes.iter().map(|(n, v)| (n.as_str(), *v)).collect();
        assert_eq!(nodes, [("clk", 0.0), ("q_0", 2e-3), ("x0.net4", 1.19)]);
        // a state that ends before the quiet time, a garbled or short row, no rows
        assert!(read_settled(STATE, 1.232e-9).unwrap_err().to_string().contains("not at the quiet time"));
        assert!(read_settled(&STATE.replace("1.19", "1.1x"), 1.231e-9).unwrap_err().to_string().contains("garbled"));
        assert!(read_settled(&STATE.replace(" -4.0e-06", ""), 1.231e-9).unwrap_err().to_string().contains("values for"));
        assert!(read_settled(STATE.lines().next().unwrap(), 1.231e-9).is_err());
        assert!(read_settled("", 1.231e-9).is_err());
    }

    /// An Initial Transient Solution as ngspice prints it, with x0.net4 at `net4`.
    fn printout(net4: &str) -> String {
        format!(
            "Initial Transient Solution\n--------------------------\n\nNode                                   Voltage\n----                                   -------\nclk                                          0\nq_0                                      0.002\nx0.net4                              {net4}\nvvdd#branch                       -3.78578e-10\n\n Reference value :  0.00000e+00\n"
        )
    }

    #[test]
    fn every_listed_node_starts_at_its_saved_voltage() {
        let settled = read_settled(STATE, 1.231e-9).unwrap();
        check_restart(&printout("1.19"), &settled).unwrap();
        // 1e-5 of 1.19 V and 1 nV: just inside and just past
        check_restart(&printout("1.190011"), &settled).unwrap();
        let err = check_restart(&printout("1.190012"), &settled).unwrap_err().to_string();
        assert!(err.contains("x0.net4") && err.contains("not at its saved"), "{err}");
        assert!(check_restart(&printout("1.1x"), &settled).unwrap_err().to_string().contains("garbled"));
        // a listed node without a saved voltage, a saved voltage of no listed node, no printout
        let mut short = settled.clone();
        short.nodes.remove("q_0");
        assert!(check_restart(&printout("1.19"), &short).unwrap_err().to_string().contains("node q_0 of the restarted circuit has no saved voltage"));
        let mut long = settled.clone();
        long.nodes.insert("x0.net9".into(), 0.1);
        assert!(check_restart(&printout("1.19"), &long).unwrap_err().to_string().contains("x0.net9 names no node"));
        assert!(check_restart("tran simulation done\n", &settled).unwrap_err().to_string().contains("no Initial Transient Solution"));
        assert!(check_restart("Initial Transient Solution\n\nNode Voltage\n---- -------\n\n", &settled).unwrap_err().to_string().contains("lists no node"));
    }

    #[test]
    fn waveforms_move_to_the_quiet_time_and_no_ramp_may_cross_it() {
        assert_eq!(shifted("0 0 1e-9 0 1.031e-9 1.2", 0.0).unwrap(), "0 0 1e-9 0 1.031e-9 1.2");
        assert_eq!(shifted("0 0 2e-10 0 2.31e-10 1.2", 1.231e-9).unwrap(), "0 1.2");
        let moved = shifted("0 1.2 1.231e-9 1.2 1.262e-9 0 3e-9 0 3.031e-9 1.2", 1.231e-9).unwrap();
        assert_eq!(moved, format!("0 1.2 {} 0 {} 0 {} 1.2", num(1.262e-9 - 1.231e-9), num(3e-9 - 1.231e-9), num(3.031e-9 - 1.231e-9)));
        assert!(shifted("0 0 1.2e-9 0 1.24e-9 1.2", 1.231e-9).unwrap_err().to_string().contains("across the quiet time"));
        assert!(shifted("0 0 1.2e-9", 1.231e-9).is_err());
    }

    /// A verdict with τ and one flat delay table, s.
    fn flat_verdict(tau: f64, delay: f64) -> Verdict {
        let corner = typ_corner();
        let (slews, loads) = corner.header.delay_index.clone();
        let values = vec![vec![delay / corner.time; loads.len()]; slews.len()];
        Verdict::new(tau, vec![(slews, loads, values)]).unwrap()
    }

    #[test]
    fn a_verdict_needs_a_positive_tau_and_a_delay_table() {
        let table = || vec![(vec![0.01, 1.0], vec![0.001, 0.3], vec![vec![0.1, 0.2], vec![0.3, 0.4]])];
        assert!(Verdict::new(20e-12, table()).is_ok());
        assert!(Verdict::new(0.0, table()).is_err());
        assert!(Verdict::new(f64::NAN, table()).is_err());
        assert!(Verdict::new(20e-12, Vec::new()).is_err());
        let garbled = vec![(vec![0.01, 1.0], vec![0.001, 0.3], vec![vec![0.1, f64::NAN], vec![0.3, 0.4]])];
        let verdict = Verdict::new(20e-12, garbled).unwrap();
        assert!(verdict.slowest(&typ_corner(), 0.5, 8e-15).is_err());
    }

    #[test]
    fn the_slowest_delay_is_the_greater_table_in_either_order() {
        let corner = typ_corner();
        let (slews, loads) = corner.header.delay_index.clone();
        let flat = |delay: f64| (slews.clone(), loads.clone(), vec![vec![delay / corner.time; loads.len()]; slews.len()]);
        for (first, second) in [(150e-12, 210e-12), (210e-12, 150e-12)] {
            let verdict = Verdict::new(20e-12, vec![flat(first), flat(second)]).unwrap();
            assert!((verdict.slowest(&corner, 0.0186, 8e-15).unwrap() - 210e-12).abs() < 1e-24);
        }
    }

    #[test]
    fn runs_may_end_ten_tau_after_the_last_edge_has_reached_q() {
        let (cell, corner) = (dfrbp_cell(), typ_corner());
        let verdict = flat_verdict(25e-12, 300e-12);
        let setup = constraint_bench(&cell, &corner, Role::Setup, Edge::Rise, 8e-15, Tolerance::Constraint, History::shortest_fast()).unwrap().ending(&verdict);
        let line = setup.timeline(0.0186, 0.0186).unwrap();
        // D before the clock: the clock ramp is the last edge
        let earliest = setup.earliest_end(&line, 100e-12).unwrap().unwrap();
        assert!((earliest - (line.capture + line.clock_ramp + 300e-12 + 250e-12)).abs() < 1e-18, "{earliest:e}");
        let last = line.stop - 2.0 * 2e-11;
        let stops = setup.trial(&line, 100e-12).unwrap();
        let stop_lines: Vec<&str> = stops.lines().filter(|l| l.starts_with("stop ")).collect();
        assert_eq!(
            stop_lines,
            [
                format!("stop when v(timer) > {} when v(timer) < {} when v(q_0) > 1.08e0 when v(x0.net4) > 1.08e0 when v(x0.net6) < 1.2e-1", num(earliest * 1e9), num(last * 1e9)),
                format!("stop when v(timer) > {} when v(timer) < {} when v(q_0) < 1.2e-1 when v(x0.net4) < 1.2e-1 when v(x0.net6) > 1.08e0", num(earliest * 1e9), num(last * 1e9)),
            ]
        );

        // an earliest end within the last two steps keeps the full length, one just before does not
        let instant = flat_verdict(25e-12, 1e-12);
        let short = constraint_bench(&cell, &corner, Role::Setup, Edge::Rise, 8e-15, Tolerance::Constraint, History::shortest_fast()).unwrap().ending(&instant);
        let room = line.stop - (line.capture + line.clock_ramp + 250e-12);
        let reaching = flat_verdict(25e-12, room - 2.0 * 2e-11 + 1e-15);
        let before = flat_verdict(25e-12, room - 2.0 * 2e-11 - 1e-15);
        assert!(short.trial(&line, 100e-12).unwrap().contains("stop when"));
        let bench = |verdict| constraint_bench(&cell, &corner, Role::Setup, Edge::Rise, 8e-15, Tolerance::Constraint, History::shortest_fast()).unwrap().ending(verdict).trial(&line, 100e-12).unwrap();
        assert!(!bench(&reaching).contains("stop when"));
        assert!(bench(&before).contains("stop when"));
        // D after the clock, at the floor: its ramp is the last edge
        let late = setup.earliest_end(&line, line.floor).unwrap().unwrap();
        let data_end = line.clock_cross - line.floor - line.data_fraction * line.data_ramp + line.data_ramp;
        assert!((late - (data_end + 550e-12)).abs() < 1e-18);

        // a hold whose swept ramp starts as the run stops keeps its full length
        let hold = constraint_bench(&cell, &corner, Role::Hold, Edge::Rise, 8e-15, Tolerance::Constraint, History::shortest_fast()).unwrap().ending(&verdict);
        let line = hold.timeline(0.0186, 0.0186).unwrap();
        assert!(!hold.trial(&line, line.settled).unwrap().contains("stop when"));
        assert!(hold.trial(&line, 0.0).unwrap().contains("stop when"));
        // without a verdict no run ends early
        let plain = constraint_bench(&cell, &corner, Role::Hold, Edge::Rise, 8e-15, Tolerance::Constraint, History::shortest_fast()).unwrap();
        assert!(!plain.trial(&line, 0.0).unwrap().contains("stop when"));
    }

    #[test]
    fn a_run_must_end_between_its_earliest_end_and_the_stop_time() {
        let (cell, corner) = (dfrbp_cell(), typ_corner());
        let verdict = flat_verdict(25e-12, 300e-12);
        let bench = constraint_bench(&cell, &corner, Role::Setup, Edge::Rise, 8e-15, Tolerance::Constraint, History::shortest_fast()).unwrap().ending(&verdict).restarted();
        let line = bench.timeline(0.0186, 0.0186).unwrap();
        let earliest = bench.earliest_end(&line, 100e-12).unwrap().unwrap();
        let slack = 1e-6 * line.stop;
        let ended = |end: f64| bench.run_end(&line, 100e-12, &output(&[("tend", end - bench.quiet())]));
        assert!((ended(earliest + 1e-12).unwrap() - earliest - 1e-12).abs() < 1e-18);
        assert!(ended(earliest - 1.01 * slack).unwrap_err().to_string().contains("outside"));
        assert!(ended(earliest - 0.99 * slack).is_ok());
        assert!(ended(line.stop + 1.01 * slack).is_err());
        assert!(ended(line.stop + 0.99 * slack).is_ok());
        assert!(bench.run_end(&line, 100e-12, &output(&[])).is_err());
        assert!(bench.run_end(&line, 100e-12, &output(&[("tend", f64::NAN)])).is_err());

        // a restarted run's times are read back on the bench's clock
        let script = bench.trial(&line, 100e-12).unwrap();
        assert!(script.contains(&format!("tran 2e-11 {}", num(line.stop - bench.quiet()))), "{script}");
        let after = line.clock_cross + 200e-12;
        let trial = bench.read_trial(&line, 100e-12, &output(&[("qcap", 0.0), ("qend", 1.2), ("tq", after - bench.quiet())])).unwrap();
        assert!((trial.measured.unwrap() - 200e-12).abs() < 1e-18, "{trial:?}");
    }
}
