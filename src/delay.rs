//! Delay and transition tables: clock to output of the flip-flops, and the opening
//! edge and D to Q of the latches.

use crate::arc::{Arc, Quantity, Role};
use crate::cell::{Cell, Edge, Kind, Pin};
use crate::corner::Corner;
use crate::deck::{self, num, output_node, stem, Vars};
use crate::kit::Kit;
use crate::pool::{self, Budget};
use crate::session::{Output, Session};
use crate::stimulus::{build_stimulus, full_ramp, latch_stimulus, Change, LatchArc, Stimulus};
use anyhow::{ensure, Context, Result};
use std::collections::BTreeMap;
use std::path::Path;

const DELAY_TEMPLATE: &str = include_str!("../templates/delay.sp");

/// Time after each clock ramp for the outputs to settle. Q's 80 percent point comes
/// about 1 ns after the slowest clock ramp at 0.3 pF on slow_hot.
const SETTLE: f64 = 2e-9;

/// Largest time step of a delay run. Against runs with 1 ps steps at typ, 100 ps
/// steps left transitions up to 6 ps (3 percent) off at the middle loads on
/// sg13g2_dlhq_1 and up to 3.97 ps off on sg13g2_dfrbp_1. With 20 ps steps delays
/// stay within 0.3 ps and transitions within 0.75 ps on both cells, at about twice
/// the run time on the slowest clock ramp.
const MAX_STEP: f64 = 2e-11;

/// What one delay bench times.
#[derive(Debug, Clone, Copy, Default, PartialEq, Eq)]
enum Bench {
    /// flip-flop clock to output at the capture
    #[default]
    Capture,
    /// latch clock to Q as it opens, or D to Q while it is open
    Latch(LatchArc),
}

impl Bench {
    fn of(cell: &Cell) -> Vec<Bench> {
        match cell.kind {
            Kind::Flipflop => vec![Bench::Capture],
            Kind::Latch => vec![Bench::Latch(LatchArc::Opening), Bench::Latch(LatchArc::Transparent)],
        }
    }

    fn stimulus(self, cell: &Cell, edge: Edge) -> Result<Stimulus> {
        match self {
            Bench::Capture => build_stimulus(cell, edge, true),
            Bench::Latch(arc) => latch_stimulus(cell, edge, arc),
        }
    }

    /// The input whose edge is swept and timed.
    fn related(self, cell: &Cell) -> &str {
        match self {
            Bench::Latch(LatchArc::Transparent) => &cell.data,
            _ => &cell.clock,
        }
    }

    /// Whether the timed edge rises for `edge` data.
    fn related_rises(self, cell: &Cell, edge: Edge) -> bool {
        match self {
            Bench::Capture => cell.clock_rises(),
            Bench::Latch(LatchArc::Opening) => !cell.clock_rises(),
            Bench::Latch(LatchArc::Transparent) => edge == Edge::Rise,
        }
    }

    fn related_edge(self, cell: &Cell) -> Option<Edge> {
        match self {
            Bench::Capture => Some(cell.capture),
            Bench::Latch(LatchArc::Opening) => Some(cell.capture.opposite()),
            Bench::Latch(LatchArc::Transparent) => None,
        }
    }

    fn timing_sense(self) -> &'static str {
        match self {
            Bench::Latch(LatchArc::Transparent) => "positive_unate",
            _ => "non_unate",
        }
    }

    // The flip-flop keeps the title, measure and folder names it had before the
    // latch arcs, so its decks and run folders are unchanged.
    fn title(self) -> &'static str {
        match self {
            Bench::Capture => "clock to output delay and transition",
            Bench::Latch(LatchArc::Opening) => "latch opening delay and transition",
            Bench::Latch(LatchArc::Transparent) => "latch D to Q delay and transition",
        }
    }

    /// Measure name of the timed input edge.
    fn timed(self) -> &'static str {
        match self {
            Bench::Latch(LatchArc::Transparent) => "m_data",
            _ => "m_clock",
        }
    }

    /// Run folder prefix.
    fn folder(self) -> &'static str {
        match self {
            Bench::Capture => "",
            Bench::Latch(LatchArc::Opening) => "opening_",
            Bench::Latch(LatchArc::Transparent) => "transparent_",
        }
    }
}

/// Delay and transition of one output edge at one point, in the header's time unit.
#[derive(Debug, Clone, Copy, PartialEq)]
struct Edges {
    delay: f64,
    transition: f64,
}

/// Results of one run by output and output direction (rising).
type DelayPoint = BTreeMap<(String, bool), Edges>;

/// Every measured point of one bench by data edge, input slew and load. The axes are
/// keyed by their bits, which is safe because every value comes from the same index
/// vectors.
#[derive(Debug, Default)]
struct DelayPoints {
    bench: Bench,
    values: BTreeMap<(Edge, u64, u64), DelayPoint>,
    runs: usize,
    core_seconds: f64,
}

impl DelayPoints {
    fn new(bench: Bench) -> DelayPoints {
        DelayPoints { bench, ..DelayPoints::default() }
    }

    fn at(&self, edge: Edge, slew: f64, load: f64) -> &DelayPoint {
        &self.values[&(edge, slew.to_bits(), load.to_bits())]
    }

    fn holds(&self, edge: Edge, slew: f64, load: f64) -> bool {
        self.values.contains_key(&(edge, slew.to_bits(), load.to_bits()))
    }

    /// One figure of one output edge, found through the data edge that makes it.
    fn figure(&self, pin: &Pin, rising: bool, slew: f64, load: f64, delay: bool) -> f64 {
        let edge = if rising != pin.inverted { Edge::Rise } else { Edge::Fall };
        let found = self.at(edge, slew, load)[&(pin.name.clone(), rising)];
        if delay {
            found.delay
        } else {
            found.transition
        }
    }
}

/// One session runs the whole load axis of one input slew with `alterparam`, `reset`
/// and `tran`, with one cell instance for each output so that each is loaded alone.
#[allow(clippy::too_many_arguments)]
fn delay_session(cell: &Cell, corner: &Corner, bench: Bench, edge: Edge, name: &str, slew: f64, loads: &[f64], runs: &Path) -> Result<Session> {
    let parts = session_parts(cell, corner, bench, edge, slew, loads)?;
    Ok(Session::new(runs, name, parts.deck(&parts.points)?))
}

/// A rendered delay session: its netlist variables, the control lines of its loads
/// and every input ramp, with start and end in seconds.
pub(crate) struct SessionParts {
    vars: Vars,
    pub points: String,
    pub ramps: Vec<(String, f64, f64)>,
}

impl SessionParts {
    /// The deck with `points` as its control lines.
    pub fn deck(&self, points: &str) -> Result<String> {
        let mut vars = self.vars.clone();
        vars.insert("points".into(), points.to_string());
        deck::render(DELAY_TEMPLATE, &vars)
    }
}

/// The first delay bench of a cell (clock to Q of a flip-flop, the opening arc of a
/// latch) at one slew and load, for the run profile.
pub(crate) fn first_bench(cell: &Cell, corner: &Corner, edge: Edge, slew: f64, load: f64) -> Result<SessionParts> {
    session_parts(cell, corner, Bench::of(cell)[0], edge, slew, &[load])
}

fn session_parts(cell: &Cell, corner: &Corner, bench: Bench, edge: Edge, slew: f64, loads: &[f64]) -> Result<SessionParts> {
    let header = &corner.header;
    let outputs: Vec<&Pin> = cell.outputs().collect();
    let related = bench.related(cell);
    let rises = bench.related_rises(cell, edge);
    let timed = bench.timed();
    let plan = bench.stimulus(cell, edge)?;
    let measured = plan.measured.expect("every delay bench times an edge");

    let ramp = full_ramp(corner, slew, rises);
    let pinramp = full_ramp(corner, header.delay_index.0[0], true);
    let slot = ramp.max(pinramp) + SETTLE;

    let mut sources = String::new();
    let mut ramps = Vec::new();
    let level = |high: bool| if high { "{vdd}".to_string() } else { "0".to_string() };
    for pin in cell.inputs() {
        let (width, seconds) = if pin.name == related { ("ramp", ramp) } else { ("pinramp", pinramp) };
        let mut edge = |change: &Change| {
            let start = change.slot as f64 * slot;
            ramps.push((pin.name.clone(), start, start + seconds));
            Ok((format!("{{{}*slot}}", change.slot), format!("{{{}*slot+{width}}}", change.slot)))
        };
        let points = plan.pwl_points(&pin.name, &level, &mut edge)?;
        sources.push_str(&format!("V{} {} 0 PWL({})\n", pin.name, pin.name, points.join(" ")));
    }
    let loaded: Vec<Option<&str>> = outputs.iter().map(|p| Some(p.name.as_str())).collect();
    let instances = deck::instances(cell, &loaded);

    let vdd = corner.vdd();
    let (related_pct, related_dir) = if rises { (header.input_threshold_pct_rise, "rise") } else { (header.input_threshold_pct_fall, "fall") };
    let start = measured as f64 * slot;
    let stop = (plan.slots as f64) * slot;
    let mut points = String::new();
    for (column, load) in loads.iter().enumerate() {
        let load = load * corner.farad;
        points.push_str(&format!(
            "\nalterparam ramp = {}\nalterparam pinramp = {}\nalterparam slot = {}\nalterparam load = {}\nreset\ntran {} {}\n",
            num(ramp),
            num(pinramp),
            num(slot),
            num(load),
            num(MAX_STEP),
            num(stop)
        ));
        points.push_str(&format!(
            "meas tran {timed} when v({related})={} {related_dir}=1 td={}\n",
            num(vdd * related_pct / 100.0),
            num(start)
        ));
        for (number, pin) in outputs.iter().enumerate() {
            let rising = (edge == Edge::Rise) != pin.inverted;
            let (mid, lower, upper, dir) = if rising {
                (header.output_threshold_pct_rise, header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise, "rise")
            } else {
                (header.output_threshold_pct_fall, header.slew_lower_threshold_pct_fall, header.slew_upper_threshold_pct_fall, "fall")
            };
            let node = output_node(&pin.name, number);
            let name = stem(&pin.name);
            for (label, pct) in [("mid", mid), ("lower", lower), ("upper", upper)] {
                points.push_str(&format!(
                    "meas tran m_{name}_{label} when v({node})={} {dir}=1 td={}\n",
                    num(vdd * pct / 100.0),
                    num(start)
                ));
            }
            let span = if rising { format!("m_{name}_upper - m_{name}_lower") } else { format!("m_{name}_lower - m_{name}_upper") };
            points.push_str(&format!("let {name}_delay = m_{name}_mid - {timed}\nlet {name}_transition = {span}\n"));
            points.push_str(&format!("echo \"{name}_delay_{column} = $&{name}_delay\"\n"));
            points.push_str(&format!("echo \"{name}_transition_{column} = $&{name}_transition\"\n"));
        }
    }

    let mut vars = deck::corner_vars(cell, corner);
    vars.insert("title".into(), bench.title().into());
    vars.insert("ramp".into(), num(ramp));
    vars.insert("pinramp".into(), num(pinramp));
    vars.insert("slot".into(), num(slot));
    vars.insert("load".into(), num(loads[0] * corner.farad));
    vars.insert("sources".into(), sources);
    vars.insert("instances".into(), instances);
    Ok(SessionParts { vars, points, ramps })
}

fn read_delay_point(cell: &Cell, corner: &Corner, edge: Edge, column: usize, output: &Output) -> Result<DelayPoint> {
    let header = &corner.header;
    let mut point = DelayPoint::new();
    for pin in cell.outputs() {
        let rising = (edge == Edge::Rise) != pin.inverted;
        let name = stem(&pin.name);
        let delay = output.get(&format!("{name}_delay_{column}"))? / corner.time;
        let transition = output.get(&format!("{name}_transition_{column}"))? / corner.time / header.slew_derate_from_library;
        ensure!(transition > 0.0, "{}: {} transition {transition} is not positive", cell.name, pin.name);
        point.insert((pin.name.clone(), rising), Edges { delay, transition });
    }
    Ok(point)
}

/// Runs one session for each (data edge, input slew, loads) row and adds the points.
#[allow(clippy::too_many_arguments)]
fn run_rows(kit: &Kit, cell: &Cell, corner: &Corner, rows: &[(Edge, f64, Vec<f64>)], points: &mut DelayPoints, step: &str, runs_dir: &Path, jobs: usize) -> Result<()> {
    if rows.is_empty() {
        return Ok(());
    }
    let bench = points.bench;
    let folder = bench.folder();
    let mut sessions = Vec::new();
    for (number, (edge, slew, loads)) in rows.iter().enumerate() {
        let name = format!("delay_{}_{}_{folder}{step}_{edge}_{number}", cell.name, corner.name);
        sessions.push(delay_session(cell, corner, bench, *edge, &name, *slew, loads, runs_dir)?);
    }
    let label = format!("{} {folder}{step}", corner.name);
    let results = pool::run_all(kit, &sessions, jobs, &label)?;
    points.core_seconds += results.iter().map(|t| t.seconds).sum::<f64>();
    for (((edge, slew, loads), timed), session) in rows.iter().zip(&results).zip(&sessions) {
        for (column, load) in loads.iter().enumerate() {
            let point = read_delay_point(cell, corner, *edge, column, &timed.output).with_context(|| format!("run folder {}", session.dir.display()))?;
            points.values.insert((*edge, slew.to_bits(), load.to_bits()), point);
            points.runs += 1;
        }
    }
    Ok(())
}

/// The delay arcs of every output on the given index, all of whose points are measured.
fn arcs_from(cell: &Cell, points: &DelayPoints, slews: &[f64], loads: &[f64]) -> Vec<Arc> {
    let bench = points.bench;
    let table = |pin: &Pin, rising: bool, delay: bool| -> Vec<Vec<f64>> {
        slews.iter().map(|s| loads.iter().map(|l| points.figure(pin, rising, *s, *l, delay)).collect()).collect()
    };
    cell.outputs()
        .map(|pin| Arc {
            pin: pin.name.clone(),
            related_pin: bench.related(cell).to_string(),
            role: Role::Delay,
            related_edge: bench.related_edge(cell),
            timing_sense: Some(bench.timing_sense()),
            index_1: slews.to_vec(),
            index_2: loads.to_vec(),
            tables: vec![
                (Quantity::CellRise, table(pin, true, true)),
                (Quantity::RiseTransition, table(pin, true, false)),
                (Quantity::CellFall, table(pin, false, true)),
                (Quantity::FallTransition, table(pin, false, false)),
            ],
        })
        .collect()
}

/// Bound on the linear interpolation error between two index points, as a fraction
/// of the value and as an absolute time. It is half of signoff's bound (5 percent or
/// 2 ps), because at a point off the grid in both axes the two axes' errors add.
const MIDPOINT_FRACTION: f64 = 0.025;
const MIDPOINT_FLOOR: f64 = 1e-12;

/// Whether linear interpolation between `left` and `right` misses the value measured
/// halfway by more than the bound. `floor` is in the values' unit.
pub fn misses(left: f64, right: f64, middle: f64, floor: f64) -> bool {
    let error = ((left + right) / 2.0 - middle).abs();
    error > (MIDPOINT_FRACTION * middle.abs()).max(floor)
}

/// Adds the midpoint of every split interval to `axis` and returns the two halves of
/// each, which are the intervals to probe next.
pub fn split(axis: &mut Vec<f64>, intervals: &[(f64, f64)]) -> Vec<(f64, f64)> {
    let mut halves = Vec::new();
    for (left, right) in intervals {
        let middle = midpoint(*left, *right);
        axis.push(middle);
        halves.push((*left, middle));
        halves.push((middle, *right));
    }
    axis.sort_by(f64::total_cmp);
    halves
}

pub fn intervals(axis: &[f64]) -> Vec<(f64, f64)> {
    axis.windows(2).map(|w| (w[0], w[1])).collect()
}

pub fn midpoint(left: f64, right: f64) -> f64 {
    (left + right) / 2.0
}

/// Rounds of probing and splitting before a table that still misses fails the run.
const MAX_ROUNDS: usize = 4;

/// Measures the delay arcs of one cell at one corner: clock to output of a flip-flop,
/// and the opening edge and D to Q of a latch, each on an index of its own.
pub fn measure_delay_arcs(kit: &Kit, cell: &Cell, corner: &Corner, runs_dir: &Path, jobs: usize) -> Result<(Vec<Arc>, Budget)> {
    let mut arcs = Vec::new();
    let mut budget = Budget { step: format!("delay arcs, {}", cell.name), runs: 0, core_seconds: 0.0 };
    for bench in Bench::of(cell) {
        let (found, points) = refine(kit, cell, corner, bench, runs_dir, jobs).with_context(|| format!("{} of {}", bench.title(), cell.name))?;
        arcs.extend(found);
        budget.runs += points.runs;
        budget.core_seconds += points.core_seconds;
    }
    Ok((arcs, budget))
}

/// The arcs of one bench. The tables start on the kit's delay index. Each interval of
/// each axis is then probed halfway along both outer lines of the other axis, and
/// where linear interpolation misses by more than the bound the midpoint joins the
/// index and its halves are probed in turn.
fn refine(kit: &Kit, cell: &Cell, corner: &Corner, bench: Bench, runs_dir: &Path, jobs: usize) -> Result<(Vec<Arc>, DelayPoints)> {
    let (mut slews, mut loads) = corner.header.delay_index.clone();
    ensure!(slews.len() >= 2 && loads.len() >= 2, "{}: the kit's delay index needs two points on each axis", cell.name);
    let edges = [Edge::Rise, Edge::Fall];
    let mut points = DelayPoints::new(bench);
    let outer_loads = vec![loads[0], loads[loads.len() - 1]];
    let outer_slews = [slews[0], slews[slews.len() - 1]];
    let floor = MIDPOINT_FLOOR / corner.time;

    let mut open_slews = intervals(&slews);
    let mut open_loads = intervals(&loads);
    for round in 0.. {
        // every grid point not yet measured
        let mut fill = Vec::new();
        for edge in edges {
            for slew in &slews {
                let missing: Vec<f64> = loads.iter().copied().filter(|l| !points.holds(edge, *slew, *l)).collect();
                if !missing.is_empty() {
                    fill.push((edge, *slew, missing));
                }
            }
        }
        run_rows(kit, cell, corner, &fill, &mut points, &format!("grid{round}"), runs_dir, jobs)?;
        if open_slews.is_empty() && open_loads.is_empty() {
            break;
        }
        ensure!(
            round < MAX_ROUNDS,
            "{} at {}: linear interpolation still misses after {MAX_ROUNDS} rounds of added points (slew intervals {:?}, load intervals {:?})",
            cell.name,
            corner.name,
            open_slews,
            open_loads
        );

        // probes halfway along the open intervals
        let mut probes = Vec::new();
        for edge in edges {
            probes.extend(open_slews.iter().map(|(a, b)| (edge, midpoint(*a, *b), outer_loads.clone())));
            let load_mids: Vec<f64> = open_loads.iter().map(|(a, b)| midpoint(*a, *b)).collect();
            if !load_mids.is_empty() {
                probes.extend(outer_slews.iter().map(|s| (edge, *s, load_mids.clone())));
            }
        }
        run_rows(kit, cell, corner, &probes, &mut points, &format!("probe{round}"), runs_dir, jobs)?;

        let check = |slew: f64, load: f64, left: (f64, f64), right: (f64, f64)| -> bool {
            cell.outputs().any(|pin| {
                [true, false].iter().any(|rising| {
                    [true, false].iter().any(|delay| {
                        let value = |s, l| points.figure(pin, *rising, s, l, *delay);
                        misses(value(left.0, left.1), value(right.0, right.1), value(slew, load), floor)
                    })
                })
            })
        };
        let split_slews: Vec<(f64, f64)> = open_slews
            .iter()
            .copied()
            .filter(|(a, b)| outer_loads.iter().any(|l| check(midpoint(*a, *b), *l, (*a, *l), (*b, *l))))
            .collect();
        let split_loads: Vec<(f64, f64)> = open_loads
            .iter()
            .copied()
            .filter(|(a, b)| outer_slews.iter().any(|s| check(*s, midpoint(*a, *b), (*s, *a), (*s, *b))))
            .collect();
        open_slews = split(&mut slews, &split_slews);
        open_loads = split(&mut loads, &split_loads);
    }

    let arcs = arcs_from(cell, &points, &slews, &loads);
    Ok((arcs, points))
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::load_cells;
    use crate::corner::load_corners;
    use crate::cell::tests::dfrbp_cell;
    use crate::corner::resolve_corner;
    use crate::corner::tests::typ_header;
    use crate::session::tests::plain_ngspice;
    use crate::stimulus::tests::{dlhq_cell, dllrq_cell};

    #[test]
    fn midpoint_bound_is_two_and_a_half_percent_or_the_floor() {
        // interpolated 1.0251 and 0.9749 against 1.0: just past and just inside
        assert!(misses(1.0, 1.0502, 1.0, 0.001));
        assert!(misses(1.0, 0.9498, 1.0, 0.001));
        assert!(!misses(1.0, 1.0498, 1.0, 0.001));
        assert!(!misses(1.0, 0.9502, 1.0, 0.001));
        // small values fall back on the floor
        assert!(misses(0.01, 0.01202, 0.01, 0.001));
        assert!(!misses(0.01, 0.01198, 0.01, 0.001));
    }

    #[test]
    fn split_adds_midpoints_in_order() {
        let mut axis = vec![1.0, 2.0, 4.0, 8.0];
        let halves = split(&mut axis, &[(4.0, 8.0), (1.0, 2.0)]);
        assert_eq!(axis, vec![1.0, 1.5, 2.0, 4.0, 6.0, 8.0]);
        assert_eq!(halves, vec![(4.0, 6.0), (6.0, 8.0), (1.0, 1.5), (1.5, 2.0)]);
        assert!(split(&mut axis, &[]).is_empty());
        assert_eq!(axis.len(), 6);
    }

    /// Rising and falling CLK to Q delay and transition of a deck written out in full
    /// here: one reset, a capture of D = 0, then D = 1 and D = 0 captured in turn.
    fn plain_deck(vdd: f64, temp: f64, slew_ns: f64, load_pf: f64) -> String {
        let ramp = slew_ns / 0.6;
        format!(
            "* plain CLK to Q check of sg13g2_dfrbp_1
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp {temp}
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vreset RESET_B 0 PWL(0 0 1n 0 1.02n {vdd})
Vd D 0 PWL(0 0 6n 0 6.02n {vdd} 12n {vdd} 12.02n 0)
Vclk CLK 0 PWL(0 0 3n 0 {r3}n {vdd} 5n {vdd} {r5}n 0 9n 0 {r9}n {vdd} 11n {vdd} {r11}n 0 15n 0 {r15}n {vdd})
X1 Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1
Cload Q 0 {load_pf}p
.control
set num_threads=1
tran 2p 19n
meas tran m_clock_rise when v(clk)={half} rise=2
meas tran m_q_rise when v(q)={half} rise=1
meas tran m_q_rise_lower when v(q)={lower} rise=1
meas tran m_q_rise_upper when v(q)={upper} rise=1
meas tran m_clock_fall when v(clk)={half} rise=3
meas tran m_q_fall when v(q)={half} fall=1
meas tran m_q_fall_lower when v(q)={lower} fall=1
meas tran m_q_fall_upper when v(q)={upper} fall=1
let plain_rise = m_q_rise - m_clock_rise
let plain_rise_transition = m_q_rise_upper - m_q_rise_lower
let plain_fall = m_q_fall - m_clock_fall
let plain_fall_transition = m_q_fall_lower - m_q_fall_upper
echo \"plain_rise = $&plain_rise\"
echo \"plain_rise_transition = $&plain_rise_transition\"
echo \"plain_fall = $&plain_fall\"
echo \"plain_fall_transition = $&plain_fall_transition\"
.endc
.end
",
            r3 = 3.0 + ramp,
            r5 = 5.0 + ramp,
            r9 = 9.0 + ramp,
            r11 = 11.0 + ramp,
            r15 = 15.0 + ramp,
            half = vdd * 0.5,
            lower = vdd * 0.2,
            upper = vdd * 0.8,
        )
    }

    #[test]
    fn clock_to_q_matches_a_plain_deck() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let kit = Kit::open(None, crate::kit::KIT_NAME).expect("the kit must be installed for this test");
        let cells = load_cells(root, &kit, &["sg13g2_dfrbp_1".into()]).unwrap();
        let (corners, _) = load_corners(root, &kit, &["typ".into()]).unwrap();
        let (cell, corner) = (&cells[0], &corners[0]);
        let header = &corner.header;
        assert_eq!(
            (header.time_unit.as_str(), header.capacitive_load_unit.1.as_str(), header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise),
            ("1ns", "pf", 20.0, 80.0),
            "the plain deck is written for ns, pF and 20 to 80 percent slews"
        );
        let (slew, load) = (header.delay_index.0[2], header.delay_index.1[3]);
        let dir = tempfile::tempdir().unwrap();

        // our tables at one grid point
        let mut points = DelayPoints::default();
        let rows = [(Edge::Rise, slew, vec![load]), (Edge::Fall, slew, vec![load])];
        run_rows(&kit, cell, corner, &rows, &mut points, "check", &dir.path().join("runs"), 2).unwrap();
        let arcs = arcs_from(cell, &points, &[slew], &[load]);
        let q = arcs.iter().find(|a| a.pin == "Q").unwrap();
        let ours = |quantity: Quantity| q.table(quantity).unwrap()[0][0];

        // the plain deck
        let log = plain_ngspice(&kit, &dir.path().join("plain"), &plain_deck(corner.vdd(), corner.temp(), slew, load));
        let value = |name: &str| -> f64 {
            let line = log.lines().find(|l| l.starts_with(&format!("{name} = "))).unwrap_or_else(|| panic!("no {name} in the plain deck's log:\n{log}"));
            line.split(" = ").nth(1).unwrap().trim().parse::<f64>().unwrap() * 1e9
        };

        for (label, ours, theirs) in [
            ("cell_rise", ours(Quantity::CellRise), value("plain_rise")),
            ("cell_fall", ours(Quantity::CellFall), value("plain_fall")),
            ("rise_transition", ours(Quantity::RiseTransition), value("plain_rise_transition")),
            ("fall_transition", ours(Quantity::FallTransition), value("plain_fall_transition")),
        ] {
            assert!((ours - theirs).abs() <= 0.01 * theirs, "{label}: ours {ours} ns, plain deck {theirs} ns");
        }
    }

    /// The typ corner with thresholds that differ by direction, so that a threshold or
    /// ramp taken from the wrong direction shows.
    fn uneven_corner() -> Corner {
        let mut header = typ_header();
        header.input_threshold_pct_rise = 40.0;
        header.input_threshold_pct_fall = 60.0;
        header.output_threshold_pct_rise = 45.0;
        header.output_threshold_pct_fall = 55.0;
        header.slew_lower_threshold_pct_fall = 10.0;
        header.slew_upper_threshold_pct_fall = 90.0;
        resolve_corner("typ", "mos_tt", header).unwrap()
    }

    #[test]
    fn each_bench_sweeps_and_times_its_related_pin_in_its_own_direction() {
        let corner = uneven_corner();
        let slew = 0.3;
        let (rising_ramp, falling_ramp) = (num(0.3e-9 / 0.6), num(0.3e-9 / 0.8));
        let opening = Bench::Latch(LatchArc::Opening);
        let transparent = Bench::Latch(LatchArc::Transparent);
        let cases = [
            (dfrbp_cell(), Bench::Capture, Edge::Fall, "m_clock", "CLK", "rise", "4.8e-1", &rising_ramp),
            (dlhq_cell(), opening, Edge::Rise, "m_clock", "GATE", "rise", "4.8e-1", &rising_ramp),
            (dlhq_cell(), opening, Edge::Fall, "m_clock", "GATE", "rise", "4.8e-1", &rising_ramp),
            (dllrq_cell(), opening, Edge::Rise, "m_clock", "GATE_N", "fall", "7.2e-1", &falling_ramp),
            (dllrq_cell(), opening, Edge::Fall, "m_clock", "GATE_N", "fall", "7.2e-1", &falling_ramp),
            (dlhq_cell(), transparent, Edge::Rise, "m_data", "D", "rise", "4.8e-1", &rising_ramp),
            (dlhq_cell(), transparent, Edge::Fall, "m_data", "D", "fall", "7.2e-1", &falling_ramp),
            (dllrq_cell(), transparent, Edge::Rise, "m_data", "D", "rise", "4.8e-1", &rising_ramp),
            (dllrq_cell(), transparent, Edge::Fall, "m_data", "D", "fall", "7.2e-1", &falling_ramp),
        ];
        for (cell, bench, edge, timed, related, dir, threshold, ramp) in cases {
            let label = format!("{} {bench:?} {edge}", cell.name);
            let deck = delay_session(&cell, &corner, bench, edge, "check", slew, &[0.001], Path::new("runs")).unwrap().deck;
            assert!(deck.contains(&format!("meas tran {timed} when v({related})={threshold} {dir}=1 td=")), "{label}:\n{deck}");
            assert!(deck.contains(&format!("\nalterparam ramp = {ramp}\n")), "{label}:\n{deck}");
            assert!(deck.contains(&format!("let q_delay = m_q_mid - {timed}\n")), "{label}");
            let (q_dir, q_threshold) = if edge == Edge::Rise { ("rise", "5.4e-1") } else { ("fall", "6.6e-1") };
            assert!(deck.contains(&format!("meas tran m_q_mid when v(Q_0)={q_threshold} {q_dir}=1 td=")), "{label}:\n{deck}");
            for line in deck.lines().filter(|l| l.starts_with('V') && l.contains("PWL")) {
                let swept = line.starts_with(&format!("V{related} "));
                assert_eq!(line.contains("+ramp}"), swept, "{label}: {line}");
                assert_eq!(line.contains("+pinramp}"), !swept, "{label}: {line}");
            }
        }
    }

    #[test]
    fn latch_arcs_take_their_pin_edge_and_sense() {
        let opening = Bench::Latch(LatchArc::Opening);
        let transparent = Bench::Latch(LatchArc::Transparent);
        assert_eq!(Bench::of(&dfrbp_cell()), [Bench::Capture]);
        assert_eq!(Bench::of(&dllrq_cell()), [opening, transparent]);
        let cases = [
            (dfrbp_cell(), Bench::Capture, "CLK", Some(Edge::Rise), "non_unate"),
            (dlhq_cell(), opening, "GATE", Some(Edge::Rise), "non_unate"),
            (dllrq_cell(), opening, "GATE_N", Some(Edge::Fall), "non_unate"),
            (dlhq_cell(), transparent, "D", None, "positive_unate"),
            (dllrq_cell(), transparent, "D", None, "positive_unate"),
        ];
        for (cell, bench, related, edge, sense) in cases {
            // rising Q from the rising data edge and falling Q from the falling one,
            // with every figure different
            let mut points = DelayPoints::new(bench);
            for (data, rising, base) in [(Edge::Rise, true, 1.0), (Edge::Fall, false, 2.0)] {
                let mut point = DelayPoint::new();
                for pin in cell.outputs() {
                    let shift = if pin.inverted { 0.5 } else { 0.0 };
                    point.insert((pin.name.clone(), rising != pin.inverted), Edges { delay: base + shift, transition: base + shift + 0.25 });
                }
                points.values.insert((data, 0.1f64.to_bits(), 0.01f64.to_bits()), point);
            }
            let arcs = arcs_from(&cell, &points, &[0.1], &[0.01]);
            let q = arcs.iter().find(|a| a.pin == "Q").unwrap();
            let label = format!("{} {bench:?}", cell.name);
            assert_eq!((q.related_pin.as_str(), q.related_edge, q.timing_sense), (related, edge, Some(sense)), "{label}");
            let value = |quantity| q.table(quantity).unwrap()[0][0];
            assert_eq!(
                [value(Quantity::CellRise), value(Quantity::RiseTransition), value(Quantity::CellFall), value(Quantity::FallTransition)],
                [1.0, 1.25, 2.0, 2.25],
                "{label}"
            );
            q.check_shape().unwrap();
        }
    }

    /// GATE to Q of sg13g2_dlhq_1, written out in full: GATE falls on D = 0, D rises
    /// while GATE is low, GATE rises (timed, Q rises), then the same for D = 0.
    fn plain_opening_deck(vdd: f64, temp: f64, slew_ns: f64, load_pf: f64) -> String {
        let ramp = slew_ns / 0.6;
        format!(
            "* plain GATE to Q check of sg13g2_dlhq_1
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp {temp}
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vd D 0 PWL(0 0 4n 0 4.02n {vdd} 10n {vdd} 10.02n 0)
Vgate GATE 0 PWL(0 {vdd} 2n {vdd} 2.02n 0 6n 0 {r6}n {vdd} 8n {vdd} 8.02n 0 12n 0 {r12}n {vdd})
X1 Q D GATE VDD VSS sg13g2_dlhq_1
Cload Q 0 {load_pf}p
.control
set num_threads=1
tran 2p 15n
meas tran m_gate_rise when v(gate)={half} rise=1
meas tran m_q_rise when v(q)={half} rise=1
meas tran m_q_rise_lower when v(q)={lower} rise=1
meas tran m_q_rise_upper when v(q)={upper} rise=1
meas tran m_gate_fall when v(gate)={half} rise=2
meas tran m_q_fall when v(q)={half} fall=1
meas tran m_q_fall_lower when v(q)={lower} fall=1
meas tran m_q_fall_upper when v(q)={upper} fall=1
let plain_rise = m_q_rise - m_gate_rise
let plain_rise_transition = m_q_rise_upper - m_q_rise_lower
let plain_fall = m_q_fall - m_gate_fall
let plain_fall_transition = m_q_fall_lower - m_q_fall_upper
echo \"plain_rise = $&plain_rise\"
echo \"plain_rise_transition = $&plain_rise_transition\"
echo \"plain_fall = $&plain_fall\"
echo \"plain_fall_transition = $&plain_fall_transition\"
.endc
.end
",
            r6 = 6.0 + ramp,
            r12 = 12.0 + ramp,
            half = vdd * 0.5,
            lower = vdd * 0.2,
            upper = vdd * 0.8,
        )
    }

    /// D to Q of sg13g2_dlhq_1 with GATE held high, written out in full: D rises, then falls.
    fn plain_transparent_deck(vdd: f64, temp: f64, slew_ns: f64, load_pf: f64) -> String {
        let ramp = slew_ns / 0.6;
        format!(
            "* plain D to Q check of sg13g2_dlhq_1
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp {temp}
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vgate GATE 0 {vdd}
Vd D 0 PWL(0 0 2n 0 {r2}n {vdd} 6n {vdd} {r6}n 0)
X1 Q D GATE VDD VSS sg13g2_dlhq_1
Cload Q 0 {load_pf}p
.control
set num_threads=1
tran 2p 10n
meas tran m_d_rise when v(d)={half} rise=1
meas tran m_q_rise when v(q)={half} rise=1
meas tran m_q_rise_lower when v(q)={lower} rise=1
meas tran m_q_rise_upper when v(q)={upper} rise=1
meas tran m_d_fall when v(d)={half} fall=1
meas tran m_q_fall when v(q)={half} fall=1
meas tran m_q_fall_lower when v(q)={lower} fall=1
meas tran m_q_fall_upper when v(q)={upper} fall=1
let plain_rise = m_q_rise - m_d_rise
let plain_rise_transition = m_q_rise_upper - m_q_rise_lower
let plain_fall = m_q_fall - m_d_fall
let plain_fall_transition = m_q_fall_lower - m_q_fall_upper
echo \"plain_rise = $&plain_rise\"
echo \"plain_rise_transition = $&plain_rise_transition\"
echo \"plain_fall = $&plain_fall\"
echo \"plain_fall_transition = $&plain_fall_transition\"
.endc
.end
",
            r2 = 2.0 + ramp,
            r6 = 6.0 + ramp,
            half = vdd * 0.5,
            lower = vdd * 0.2,
            upper = vdd * 0.8,
        )
    }

    /// Our four figures of one sg13g2_dlhq_1 arc at typ, at the first slew and the
    /// fourth load, against the plain deck's.
    fn latch_arc_matches(arc: LatchArc, plain: fn(f64, f64, f64, f64) -> String) {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let kit = Kit::open(None, crate::kit::KIT_NAME).expect("the kit must be installed for this test");
        let cells = load_cells(root, &kit, &["sg13g2_dlhq_1".into()]).unwrap();
        let (corners, _) = load_corners(root, &kit, &["typ".into()]).unwrap();
        let (cell, corner) = (&cells[0], &corners[0]);
        let header = &corner.header;
        assert_eq!(
            (header.time_unit.as_str(), header.capacitive_load_unit.1.as_str(), header.input_threshold_pct_rise, header.slew_lower_threshold_pct_fall),
            ("1ns", "pf", 50.0, 20.0),
            "the plain decks are written for ns, pF, 50 percent thresholds and 20 to 80 percent slews"
        );
        let (slew, load) = (header.delay_index.0[0], header.delay_index.1[3]);
        let dir = tempfile::tempdir().unwrap();

        // our tables at one grid point
        let mut points = DelayPoints::new(Bench::Latch(arc));
        let rows = [(Edge::Rise, slew, vec![load]), (Edge::Fall, slew, vec![load])];
        run_rows(&kit, cell, corner, &rows, &mut points, "check", &dir.path().join("runs"), 2).unwrap();
        let arcs = arcs_from(cell, &points, &[slew], &[load]);
        assert_eq!(arcs.len(), 1);
        let ours = |quantity: Quantity| arcs[0].table(quantity).unwrap()[0][0];

        // the plain deck
        let log = plain_ngspice(&kit, &dir.path().join("plain"), &plain(corner.vdd(), corner.temp(), slew, load));
        let value = |name: &str| -> f64 {
            let line = log.lines().find(|l| l.starts_with(&format!("{name} = "))).unwrap_or_else(|| panic!("no {name} in the plain deck's log:\n{log}"));
            line.split(" = ").nth(1).unwrap().trim().parse::<f64>().unwrap() * 1e9
        };

        for (label, ours, theirs) in [
            ("cell_rise", ours(Quantity::CellRise), value("plain_rise")),
            ("cell_fall", ours(Quantity::CellFall), value("plain_fall")),
            ("rise_transition", ours(Quantity::RiseTransition), value("plain_rise_transition")),
            ("fall_transition", ours(Quantity::FallTransition), value("plain_fall_transition")),
        ] {
            assert!((ours - theirs).abs() <= 0.01 * theirs, "{arc:?} {label}: ours {ours} ns, plain deck {theirs} ns");
        }
    }

    #[test]
    fn gate_opening_to_q_matches_a_plain_deck() {
        latch_arc_matches(LatchArc::Opening, plain_opening_deck);
    }

    #[test]
    fn d_to_q_matches_a_plain_deck() {
        latch_arc_matches(LatchArc::Transparent, plain_transparent_deck);
    }

    /// The whole delay measurement of both latches at typ, with the library that
    /// OpenSTA reads. It takes minutes and stays out of the default test run:
    /// cargo test --release latch_delay_arcs_at_typ -- --ignored --nocapture
    #[test]
    #[ignore]
    fn latch_delay_arcs_at_typ() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let kit = Kit::open(None, crate::kit::KIT_NAME).expect("the kit must be installed for this test");
        let cells = load_cells(root, &kit, &["sg13g2_dlhq_1".into(), "sg13g2_dllrq_1".into()]).unwrap();
        let (corners, _) = load_corners(root, &kit, &["typ".into()]).unwrap();
        let corner = &corners[0];
        let dir = tempfile::tempdir().unwrap();
        let jobs = 3;
        for cell in &cells {
            let (arcs, budget) = measure_delay_arcs(&kit, cell, corner, &dir.path().join("runs"), jobs).unwrap();
            println!("{}: {} runs, {:.1} core-seconds", cell.name, budget.runs, budget.core_seconds);
            assert_eq!(arcs.iter().map(|a| a.related_pin.as_str()).collect::<Vec<_>>(), [cell.clock.as_str(), "D"]);
            for arc in &arcs {
                arc.check_shape().unwrap();
                assert!(arc.index_1.len() >= 7 && arc.index_2.len() >= 7);
                let first: Vec<String> = arc.tables.iter().map(|(q, t)| format!("{} {:.5}", q.liberty_name(), t[0][0])).collect();
                println!(
                    "  {} from {} ({}): index {} x {}, at ({}, {}): {}",
                    arc.pin,
                    arc.related_pin,
                    arc.timing_type().unwrap(),
                    arc.index_1.len(),
                    arc.index_2.len(),
                    arc.index_1[0],
                    arc.index_2[0],
                    first.join(", ")
                );
                println!("    index_1 {:?}\n    index_2 {:?}", arc.index_1, arc.index_2);
            }

            let cap = crate::capacitance::cap_session(cell, corner, &dir.path().join("runs")).unwrap();
            let caps = cap.read_caps(corner, &cap.session.run(&kit).unwrap()).unwrap();
            let text = crate::liberty::write_library(&crate::liberty::LibraryInput {
                header: &corner.header,
                corner: &corner.name,
                cell,
                caps: &caps,
                arcs: &arcs,
                run_id: "check",
                config: "latch_delay_arcs_at_typ",
            })
            .unwrap();
            let library = dir.path().join(format!("{}.lib", cell.name));
            std::fs::write(&library, text).unwrap();
            let script = dir.path().join("read.tcl");
            std::fs::write(&script, format!("read_liberty {}\nexit\n", library.display())).unwrap();
            let read = std::process::Command::new("sta").arg("-no_init").arg("-exit").arg(&script).output().expect("OpenSTA (sta) must be on PATH");
            let said = format!("{}{}", String::from_utf8_lossy(&read.stdout), String::from_utf8_lossy(&read.stderr));
            assert!(read.status.success() && !said.contains("Warning") && !said.contains("Error"), "OpenSTA on {}:\n{said}", cell.name);
        }
    }
}

