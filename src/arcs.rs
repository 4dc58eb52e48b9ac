//! Clock to output delay and transition tables and input pin capacitances.
//!
//! Every input is driven by a straight ramp and every output is loaded alone, one
//! cell instance per output. Each data edge starts from the sequence that cells.toml
//! gives for it, and one session runs the whole load axis of one input slew with
//! `alterparam`, `reset` and `tran`. Pin capacitance is the charge the driving source
//! delivers over a full input transition, divided by the supply.

use crate::config::{Cell, Corner, Edge, Kind, Step};
use crate::deck::{self, num, Vars};
use crate::kit::Kit;
use crate::pool::{self, Timed};
use crate::session::{Output, Session};
use anyhow::{anyhow, bail, ensure, Result};
use std::collections::BTreeMap;
use std::path::Path;

const DELAY_TEMPLATE: &str = include_str!("../templates/delay.sp");
const CAP_TEMPLATE: &str = include_str!("../templates/cap.sp");

/// Kit subcircuit ports that are supplies and never Liberty pins.
pub const SUPPLIES: [&str; 2] = ["VDD", "VSS"];

/// Time after each clock ramp for the outputs to settle. Q's 80 percent point comes
/// about 1 ns after the slowest clock ramp at 0.3 pF on slow_hot.
const SETTLE: f64 = 2e-9;

/// Largest time step of a delay run. Against 1 ps steps at reltol 1e-5 on sg13g2_dfrbp_1
/// at typ it kept delays within 0.6 ps, and transitions within 0.4 ps at 1 fF and
/// 0.3 percent at 0.3 pF.
const MAX_STEP: f64 = 1e-10;

/// Charge over swing, in pF (the kit header's capacitance unit).
#[derive(Debug, Clone, PartialEq)]
pub struct PinCap {
    pub rise: f64,
    pub fall: f64,
}

/// One Liberty timing group with its four tables, times in ns, loads in pF.
#[derive(Debug, Clone, PartialEq)]
pub struct DelayArc {
    pub pin: String,
    pub related_pin: String,
    /// rising_edge, falling_edge or combinational
    pub timing_type: String,
    pub timing_sense: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub cell_rise: Vec<Vec<f64>>,
    pub rise_transition: Vec<Vec<f64>>,
    pub cell_fall: Vec<Vec<f64>>,
    pub fall_transition: Vec<Vec<f64>>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct CellTiming {
    pub pin_caps: BTreeMap<String, PinCap>,
    pub arcs: Vec<DelayArc>,
    pub runs: usize,
    pub core_seconds: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Direction {
    Input,
    Output,
}

/// A signal port of the kit subcircuit.
#[derive(Debug, Clone, PartialEq, Eq)]
pub struct Pin {
    pub name: String,
    pub direction: Direction,
    /// output that carries the inverted state (IQN)
    pub inverted: bool,
}

/// Signal pins in the kit's port order. Inputs are the pins that cells.toml names;
/// an output must be the cell's output or its `_N` complement.
pub fn signal_pins(cell: &Cell, ports: &[String]) -> Result<Vec<Pin>> {
    let mut inputs = vec![cell.clock.clone(), cell.data.clone()];
    inputs.extend(cell.tied.keys().cloned());
    if let Some(reset) = &cell.reset {
        inputs.push(reset.pin.clone());
    }
    let complement = format!("{}_N", cell.output);

    let mut pins = Vec::new();
    for port in ports {
        if SUPPLIES.contains(&port.as_str()) {
            continue;
        }
        let pin = if inputs.contains(port) {
            Pin { name: port.clone(), direction: Direction::Input, inverted: false }
        } else if *port == cell.output || *port == complement {
            Pin { name: port.clone(), direction: Direction::Output, inverted: *port == complement }
        } else {
            bail!("{}: port '{port}' is neither an input named in cells.toml nor {} or {complement}", cell.name, cell.output);
        };
        pins.push(pin);
    }
    for name in &inputs {
        ensure!(ports.contains(name), "{}: pin '{name}' is not a port of the kit subcircuit", cell.name);
    }
    ensure!(
        pins.iter().any(|p| p.name == cell.output && p.direction == Direction::Output),
        "{}: output '{}' is not a port of the kit subcircuit",
        cell.name,
        cell.output
    );
    Ok(pins)
}

/// Seconds per Liberty time unit ("1ns").
pub fn time_scale(unit: &str) -> Result<f64> {
    let unit = unit.trim().to_ascii_lowercase();
    let split = unit.find(|c: char| c.is_ascii_alphabetic()).ok_or_else(|| anyhow!("garbled time unit '{unit}'"))?;
    let (value, suffix) = unit.split_at(split);
    let value: f64 = if value.is_empty() { 1.0 } else { value.parse().map_err(|_| anyhow!("garbled time unit '{unit}'"))? };
    let scale = match suffix {
        "s" => 1.0,
        "ms" => 1e-3,
        "us" => 1e-6,
        "ns" => 1e-9,
        "ps" => 1e-12,
        "fs" => 1e-15,
        _ => bail!("unknown time unit '{unit}'"),
    };
    Ok(value * scale)
}

/// Farads per Liberty capacitance unit ((1, "pf")).
pub fn cap_scale(unit: &(f64, String)) -> Result<f64> {
    let scale = match unit.1.to_ascii_lowercase().as_str() {
        "f" => 1.0,
        "uf" => 1e-6,
        "nf" => 1e-9,
        "pf" => 1e-12,
        "ff" => 1e-15,
        other => bail!("unknown capacitance unit '{other}'"),
    };
    ensure!(unit.0.is_finite() && unit.0 > 0.0, "garbled capacitance unit ({}, {})", unit.0, unit.1);
    Ok(unit.0 * scale)
}

/// Charge delivered into the pin over one transition, divided by the swing, in the
/// capacitance unit. A rising input takes charge in and a falling one gives it back,
/// so a charge of the wrong sign is an error rather than a capacitance.
pub fn charge_over_swing(charge: f64, swing: f64, rising: bool, unit: f64) -> Result<f64> {
    ensure!(charge.is_finite() && swing > 0.0 && unit > 0.0, "garbled pin charge {charge} C over {swing} V");
    let signed = if rising { charge } else { -charge };
    ensure!(signed > 0.0, "pin charge {charge} C has the wrong sign for a {} input", if rising { "rising" } else { "falling" });
    Ok(signed / swing / unit)
}

/// Everything the decks of one cell and corner share.
struct Bench<'a> {
    cell: &'a Cell,
    corner: &'a Corner,
    pins: Vec<Pin>,
    ports: Vec<String>,
    time: f64,
    cap: f64,
}

impl<'a> Bench<'a> {
    fn new(kit: &Kit, cell: &'a Cell, corner: &'a Corner) -> Result<Self> {
        ensure!(
            cell.kind == Kind::Flipflop,
            "{}: latch arcs (opening edge and D to Q) are not built yet",
            cell.name
        );
        let ports = kit.subckt_ports(&cell.name)?;
        let pins = signal_pins(cell, &ports)?;
        let header = &corner.header;
        Ok(Bench {
            cell,
            corner,
            pins,
            ports,
            time: time_scale(&header.time_unit)?,
            cap: cap_scale(&header.capacitive_load_unit)?,
        })
    }

    fn inputs(&self) -> impl Iterator<Item = &Pin> {
        self.pins.iter().filter(|p| p.direction == Direction::Input)
    }

    fn outputs(&self) -> impl Iterator<Item = &Pin> {
        self.pins.iter().filter(|p| p.direction == Direction::Output)
    }

    fn clock_rises(&self) -> bool {
        self.cell.capture == Edge::Rise
    }

    /// Full 0 to 100 percent time of a ramp whose thresholds-apart time is `slew`.
    fn ramp(&self, slew: f64, rising: bool) -> f64 {
        let h = &self.corner.header;
        let (lower, upper) = if rising {
            (h.slew_lower_threshold_pct_rise, h.slew_upper_threshold_pct_rise)
        } else {
            (h.slew_lower_threshold_pct_fall, h.slew_upper_threshold_pct_fall)
        };
        slew * self.time * h.slew_derate_from_library / ((upper - lower) / 100.0)
    }

    /// One instance for each entry of `loaded` (an output name, or none), with every
    /// output on a node of its own.
    fn instances(&self, loaded: &[Option<&str>]) -> String {
        let mut text = String::new();
        for (number, target) in loaded.iter().enumerate() {
            let nodes: Vec<String> = self
                .ports
                .iter()
                .map(|port| match self.pins.iter().find(|p| &p.name == port) {
                    Some(pin) if pin.direction == Direction::Output => output_node(&pin.name, number),
                    _ => port.clone(),
                })
                .collect();
            text.push_str(&format!("X{number} {} {}\n", nodes.join(" "), self.cell.name));
            if let Some(pin) = target {
                text.push_str(&format!("Cload{number} {} 0 {{load}}\n", output_node(pin, number)));
            }
        }
        text
    }

    fn common_vars(&self) -> Vars {
        let corner = self.corner;
        deck::vars(&[
            ("cell", self.cell.name.clone()),
            ("corner", corner.name.clone()),
            ("section", corner.section.clone()),
            ("vdd", num(corner.vdd())),
            ("temp", num(corner.temp())),
        ])
    }
}

fn output_node(pin: &str, instance: usize) -> String {
    format!("{pin}_{instance}")
}

/// Lower-case result-name stem of a pin.
fn stem(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

/// Input waveforms of one testbench, counted in slots.
#[derive(Debug, Clone, PartialEq)]
struct Stimulus {
    initial: BTreeMap<String, bool>,
    /// slot and new level of each change
    changes: BTreeMap<String, Vec<(usize, bool)>>,
    /// slot of the measured capture edge, if there is one
    measured: Option<usize>,
    slots: usize,
}

/// The starting sequence of `edge` from cells.toml, followed by the data change and
/// the measured capture edge when `capture` is set.
fn stimulus(cell: &Cell, inputs: &[&Pin], edge: Edge, capture: bool) -> Result<Stimulus> {
    let active = cell.capture == Edge::Rise;
    let new_data = edge == Edge::Rise;
    let mut initial = BTreeMap::new();
    for pin in inputs {
        let level = if pin.name == cell.clock {
            !active
        } else if pin.name == cell.data {
            !new_data
        } else if let Some(value) = cell.tied.get(&pin.name) {
            *value != 0
        } else if let Some(reset) = cell.reset.as_ref().filter(|r| r.pin == pin.name) {
            reset.active == 0
        } else {
            bail!("{}: input '{}' has no level in cells.toml", cell.name, pin.name);
        };
        initial.insert(pin.name.clone(), level);
    }

    let mut changes: BTreeMap<String, Vec<(usize, bool)>> = BTreeMap::new();
    let mut slot = 0;
    for (number, step) in cell.start(edge).iter().enumerate() {
        match step {
            Step::Reset => {
                let reset = cell.reset.as_ref().ok_or_else(|| anyhow!("{}: start sequence has a reset but the cell has none", cell.name))?;
                let asserted = reset.active != 0;
                // A leading reset is asserted from the operating point on, so the
                // bistable loops never start from an undefined state.
                if number == 0 {
                    initial.insert(reset.pin.clone(), asserted);
                } else {
                    slot += 1;
                    changes.entry(reset.pin.clone()).or_default().push((slot, asserted));
                }
                slot += 1;
                changes.entry(reset.pin.clone()).or_default().push((slot, !asserted));
            }
            Step::Capture => {
                slot += 1;
                changes.entry(cell.clock.clone()).or_default().push((slot, active));
                slot += 1;
                changes.entry(cell.clock.clone()).or_default().push((slot, !active));
            }
        }
    }

    let mut measured = None;
    if capture {
        slot += 1;
        changes.entry(cell.data.clone()).or_default().push((slot, new_data));
        slot += 1;
        changes.entry(cell.clock.clone()).or_default().push((slot, active));
        measured = Some(slot);
    }
    Ok(Stimulus { initial, changes, measured, slots: slot + 1 })
}

impl Stimulus {
    /// Level of every input once the sequence is over.
    fn final_levels(&self) -> BTreeMap<String, bool> {
        let mut levels = self.initial.clone();
        for (pin, changes) in &self.changes {
            if let Some((_, level)) = changes.last() {
                levels.insert(pin.clone(), *level);
            }
        }
        levels
    }

    /// PWL points of one pin up to the end of the sequence. `time` writes the start
    /// of a slot and `ramp` the ramp to add to it.
    fn points(&self, pin: &str, time: &dyn Fn(usize) -> String, ramp: &dyn Fn(&str, &str) -> String) -> Vec<String> {
        let level = |high: bool| if high { "{vdd}".to_string() } else { "0".to_string() };
        let mut now = self.initial[pin];
        let mut points = vec![format!("0 {}", level(now))];
        for &(slot, next) in self.changes.get(pin).map(Vec::as_slice).unwrap_or(&[]) {
            let start = time(slot);
            points.push(format!("{start} {}", level(now)));
            points.push(format!("{} {}", ramp(pin, &start), level(next)));
            now = next;
        }
        points
    }
}

/// Delay and transition of one output edge at one point, in the header's time unit.
#[derive(Debug, Clone, Copy, PartialEq)]
struct Edges {
    delay: f64,
    transition: f64,
}

/// Results of one run by output and output direction (rising).
type Point = BTreeMap<(String, bool), Edges>;

/// Every measured point by data edge, input slew and load. The axes are keyed by
/// their bits, which is safe because every value comes from the same index vectors.
#[derive(Debug, Default)]
struct Points {
    values: BTreeMap<(Edge, u64, u64), Point>,
    runs: usize,
    core_seconds: f64,
}

impl Points {
    fn get(&self, edge: Edge, slew: f64, load: f64) -> &Point {
        &self.values[&(edge, slew.to_bits(), load.to_bits())]
    }

    fn has(&self, edge: Edge, slew: f64, load: f64) -> bool {
        self.values.contains_key(&(edge, slew.to_bits(), load.to_bits()))
    }

    /// One figure of one output edge, found through the data edge that makes it.
    fn figure(&self, pin: &Pin, rising: bool, slew: f64, load: f64, delay: bool) -> f64 {
        let edge = if rising != pin.inverted { Edge::Rise } else { Edge::Fall };
        let found = self.get(edge, slew, load)[&(pin.name.clone(), rising)];
        if delay {
            found.delay
        } else {
            found.transition
        }
    }
}

fn delay_session(bench: &Bench, edge: Edge, name: &str, slew: f64, loads: &[f64], runs: &Path) -> Result<Session> {
    let cell = bench.cell;
    let header = &bench.corner.header;
    let inputs: Vec<&Pin> = bench.inputs().collect();
    let outputs: Vec<&Pin> = bench.outputs().collect();
    let rises = bench.clock_rises();
    let plan = stimulus(cell, &inputs, edge, true)?;
    let measured = plan.measured.expect("capture requested");

    let ramp = bench.ramp(slew, rises);
    let pinramp = bench.ramp(header.delay_index.0[0], true);
    let slot = ramp.max(pinramp) + SETTLE;

    let mut sources = String::new();
    for pin in &inputs {
        let time = |slot: usize| format!("{{{slot}*slot}}");
        let add = |name: &str, start: &str| {
            let width = if name == cell.clock { "ramp" } else { "pinramp" };
            format!("{{{}+{width}}}", start.trim_matches(['{', '}']))
        };
        let points = plan.points(&pin.name, &time, &add);
        sources.push_str(&format!("V{} {} 0 PWL({})\n", pin.name, pin.name, points.join(" ")));
    }
    let loaded: Vec<Option<&str>> = outputs.iter().map(|p| Some(p.name.as_str())).collect();
    let instances = bench.instances(&loaded);

    let vdd = bench.corner.vdd();
    let (clock_pct, clock_dir) = if rises { (header.input_threshold_pct_rise, "rise") } else { (header.input_threshold_pct_fall, "fall") };
    let start = measured as f64 * slot;
    let stop = (plan.slots as f64) * slot;
    let mut points = String::new();
    for (column, load) in loads.iter().enumerate() {
        let load = load * bench.cap;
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
            "meas tran m_clock when v({})={} {clock_dir}=1 td={}\n",
            cell.clock,
            num(vdd * clock_pct / 100.0),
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
            points.push_str(&format!("let {name}_delay = m_{name}_mid - m_clock\nlet {name}_transition = {span}\n"));
            points.push_str(&format!("echo \"{name}_delay_{column} = $&{name}_delay\"\n"));
            points.push_str(&format!("echo \"{name}_transition_{column} = $&{name}_transition\"\n"));
        }
    }

    let mut vars = bench.common_vars();
    vars.insert("ramp".into(), num(ramp));
    vars.insert("pinramp".into(), num(pinramp));
    vars.insert("slot".into(), num(slot));
    vars.insert("load".into(), num(loads[0] * bench.cap));
    vars.insert("sources".into(), sources);
    vars.insert("instances".into(), instances);
    vars.insert("points".into(), points);
    let text = deck::render(DELAY_TEMPLATE, &vars)?;
    Ok(Session::new(runs, name, text))
}

fn read_point(bench: &Bench, edge: Edge, column: usize, output: &Output) -> Result<Point> {
    let header = &bench.corner.header;
    let mut point = Point::new();
    for pin in bench.outputs() {
        let rising = (edge == Edge::Rise) != pin.inverted;
        let name = stem(&pin.name);
        let delay = output.get(&format!("{name}_delay_{column}"))? / bench.time;
        let transition = output.get(&format!("{name}_transition_{column}"))? / bench.time / header.slew_derate_from_library;
        ensure!(transition > 0.0, "{}: {} transition {transition} is not positive", bench.cell.name, pin.name);
        point.insert((pin.name.clone(), rising), Edges { delay, transition });
    }
    Ok(point)
}

/// Runs one session for each (data edge, input slew, loads) row, together with
/// any further sessions given, and adds the points to `points`.
fn run_rows(
    kit: &Kit,
    bench: &Bench,
    rows: &[(Edge, f64, Vec<f64>)],
    extra: Vec<Session>,
    points: &mut Points,
    step: &str,
    runs_dir: &Path,
    jobs: usize,
) -> Result<Vec<Timed>> {
    if rows.is_empty() && extra.is_empty() {
        return Ok(Vec::new());
    }
    let mut sessions = Vec::new();
    for (number, (edge, slew, loads)) in rows.iter().enumerate() {
        let name = format!("delay_{}_{}_{step}_{}_{number}", bench.cell.name, bench.corner.name, edge.name());
        sessions.push(delay_session(bench, *edge, &name, *slew, loads, runs_dir)?);
    }
    sessions.extend(extra);
    let label = format!("{} {step}", bench.corner.name);
    let mut results = pool::run_all(kit, &sessions, jobs, &label)?;
    points.core_seconds += results.iter().map(|t| t.seconds).sum::<f64>();
    let rest = results.split_off(rows.len());
    for ((edge, slew, loads), timed) in rows.iter().zip(&results) {
        for (column, load) in loads.iter().enumerate() {
            let point = read_point(bench, *edge, column, &timed.output)?;
            points.values.insert((*edge, slew.to_bits(), load.to_bits()), point);
            points.runs += 1;
        }
    }
    Ok(rest)
}

fn cap_session(bench: &Bench, runs: &Path) -> Result<(Session, Vec<(String, bool)>)> {
    let cell = bench.cell;
    let header = &bench.corner.header;
    let inputs: Vec<&Pin> = bench.inputs().collect();
    // After the rising-data start sequence Q = 0, D = 0, the clock is idle and any
    // reset is released. Clocking D = 0 in or asserting the reset leaves the stored
    // state alone there, and D moves the master while its clock leaves it open, so
    // every pin sees its own load and nothing else switches.
    let plan = stimulus(cell, &inputs, Edge::Rise, false)?;
    let quiet = plan.final_levels();
    let ramp = bench.ramp(header.delay_index.0[0], true);
    let slot = ramp + SETTLE;
    let toggle = plan.slots as f64 * slot;
    let back = toggle + slot;
    let stop = back + slot;

    let mut sources = String::new();
    let mut toggles = Vec::new();
    for pin in &inputs {
        let time = |slot_number: usize| num(slot_number as f64 * slot);
        let add = |_: &str, start: &str| num(start.parse::<f64>().expect("numeric time") + ramp);
        let mut points = plan.points(&pin.name, &time, &add);
        let on = format!("on_{}", stem(&pin.name));
        let (rest, away) = if quiet[&pin.name] {
            ("{vdd}".to_string(), format!("{{vdd-{on}*vdd}}"))
        } else {
            ("0".to_string(), format!("{{{on}*vdd}}"))
        };
        points.push(format!("{} {rest}", num(toggle)));
        points.push(format!("{} {away}", num(toggle + ramp)));
        points.push(format!("{} {away}", num(back)));
        points.push(format!("{} {rest}", num(back + ramp)));
        sources.push_str(&format!("V{} {} 0 PWL({})\n", pin.name, pin.name, points.join(" ")));
        toggles.push(format!(".param {on}=0"));
    }
    let instances = bench.instances(&[None]);

    let mut points = String::new();
    let mut order = Vec::new();
    for pin in &inputs {
        let on = format!("on_{}", stem(&pin.name));
        let name = stem(&pin.name);
        let first_rises = !quiet[&pin.name];
        points.push_str(&format!("\nalterparam {on} = 1\nreset\ntran {} {}\n", num(slot / 200.0), num(stop)));
        points.push_str(&format!("meas tran m_first integ i(V{}) from={} to={}\n", pin.name, num(toggle), num(back)));
        points.push_str(&format!("meas tran m_second integ i(V{}) from={} to={}\n", pin.name, num(back), num(stop)));
        // ngspice counts source current from + to - through the source, so the
        // charge delivered into the pin is the negative integral.
        points.push_str("let first = -m_first\nlet second = -m_second\n");
        points.push_str(&format!("echo \"{name}_charge_first = $&first\"\necho \"{name}_charge_second = $&second\"\n"));
        points.push_str(&format!("alterparam {on} = 0\n"));
        order.push((pin.name.clone(), first_rises));
    }

    let mut vars = bench.common_vars();
    vars.insert("toggles".into(), toggles.join("\n"));
    vars.insert("sources".into(), sources);
    vars.insert("instances".into(), instances);
    vars.insert("points".into(), points);
    let text = deck::render(CAP_TEMPLATE, &vars)?;
    let name = format!("cap_{}_{}", cell.name, bench.corner.name);
    Ok((Session::new(runs, &name, text), order))
}

fn read_caps(bench: &Bench, pins: &[(String, bool)], output: &Output) -> Result<BTreeMap<String, PinCap>> {
    let vdd = bench.corner.vdd();
    let mut caps = BTreeMap::new();
    for (pin, first_rises) in pins {
        let name = stem(pin);
        let first = charge_over_swing(output.get(&format!("{name}_charge_first"))?, vdd, *first_rises, bench.cap)?;
        let second = charge_over_swing(output.get(&format!("{name}_charge_second"))?, vdd, !*first_rises, bench.cap)?;
        let (rise, fall) = if *first_rises { (first, second) } else { (second, first) };
        caps.insert(pin.clone(), PinCap { rise, fall });
    }
    Ok(caps)
}

/// The delay arcs of every output on the given index, all of whose points are measured.
fn arcs_from(bench: &Bench, points: &Points, slews: &[f64], loads: &[f64]) -> Vec<DelayArc> {
    let table = |pin: &Pin, rising: bool, delay: bool| -> Vec<Vec<f64>> {
        slews.iter().map(|s| loads.iter().map(|l| points.figure(pin, rising, *s, *l, delay)).collect()).collect()
    };
    let clock_type = if bench.clock_rises() { "rising_edge" } else { "falling_edge" };
    bench
        .outputs()
        .map(|pin| DelayArc {
            pin: pin.name.clone(),
            related_pin: bench.cell.clock.clone(),
            timing_type: clock_type.to_string(),
            timing_sense: "non_unate".to_string(),
            index_1: slews.to_vec(),
            index_2: loads.to_vec(),
            cell_rise: table(pin, true, true),
            rise_transition: table(pin, true, false),
            cell_fall: table(pin, false, true),
            fall_transition: table(pin, false, false),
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

fn intervals(axis: &[f64]) -> Vec<(f64, f64)> {
    axis.windows(2).map(|w| (w[0], w[1])).collect()
}

fn midpoint(left: f64, right: f64) -> f64 {
    (left + right) / 2.0
}

/// Rounds of probing and splitting before a table that still misses fails the run.
const MAX_ROUNDS: usize = 4;

/// Measures the delay arcs and pin capacitances of one cell at one corner. The tables
/// start on the kit's delay index. Each interval of each axis is then probed halfway
/// along both outer lines of the other axis, and where linear interpolation misses by
/// more than the bound the midpoint joins the index and its halves are probed in turn.
/// Input pin capacitances alone, for runs that write no Liberty.
pub fn measure_caps(kit: &Kit, cell: &Cell, corner: &Corner, runs_dir: &Path) -> Result<CellTiming> {
    let bench = Bench::new(kit, cell, corner)?;
    let (session, pins) = cap_session(&bench, runs_dir)?;
    let timed = pool::run_all(kit, &[session], 1, "capacitance")?;
    let pin_caps = read_caps(&bench, &pins, &timed[0].output)?;
    Ok(CellTiming { pin_caps, arcs: Vec::new(), runs: pins.len(), core_seconds: timed[0].seconds })
}

pub fn measure(kit: &Kit, cell: &Cell, corner: &Corner, runs_dir: &Path, jobs: usize) -> Result<CellTiming> {
    let (mut slews, mut loads) = corner.header.delay_index.clone();
    ensure!(slews.len() >= 2 && loads.len() >= 2, "{}: the kit's delay index needs two points on each axis", cell.name);
    let bench = Bench::new(kit, cell, corner)?;
    let edges = [Edge::Rise, Edge::Fall];
    let mut points = Points::default();
    let outer_loads = vec![loads[0], loads[loads.len() - 1]];
    let outer_slews = [slews[0], slews[slews.len() - 1]];
    let floor = MIDPOINT_FLOOR / bench.time;

    let (cap, cap_pins) = cap_session(&bench, runs_dir)?;
    let mut extra = vec![cap];
    let mut pin_caps = None;
    let mut open_slews = intervals(&slews);
    let mut open_loads = intervals(&loads);
    for round in 0.. {
        // every grid point not yet measured
        let mut fill = Vec::new();
        for edge in edges {
            for slew in &slews {
                let missing: Vec<f64> = loads.iter().copied().filter(|l| !points.has(edge, *slew, *l)).collect();
                if !missing.is_empty() {
                    fill.push((edge, *slew, missing));
                }
            }
        }
        let rest = run_rows(kit, &bench, &fill, std::mem::take(&mut extra), &mut points, &format!("grid{round}"), runs_dir, jobs)?;
        if let Some(timed) = rest.first() {
            pin_caps = Some(read_caps(&bench, &cap_pins, &timed.output)?);
            points.runs += cap_pins.len();
        }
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
        run_rows(kit, &bench, &probes, Vec::new(), &mut points, &format!("probe{round}"), runs_dir, jobs)?;

        let check = |slew: f64, load: f64, left: (f64, f64), right: (f64, f64)| -> bool {
            bench.outputs().any(|pin| {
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

    let arcs = arcs_from(&bench, &points, &slews, &loads);
    let pin_caps = pin_caps.expect("capacitance session ran in the first round");
    Ok(CellTiming { pin_caps, arcs, runs: points.runs, core_seconds: points.core_seconds })
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config;
    use std::process::Command;

    fn dfrbp() -> Cell {
        let cells = config::load_cells(&Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml")).unwrap();
        cells.into_iter().find(|c| c.name == "sg13g2_dfrbp_1").unwrap()
    }

    fn ports(names: &[&str]) -> Vec<String> {
        names.iter().map(|p| p.to_string()).collect()
    }

    #[test]
    fn charge_over_swing_matches_hand_calculation() {
        // 2.04 fC over 1.2 V is 1.7 fF, or 0.0017 pF
        let rise = charge_over_swing(2.04e-15, 1.2, true, 1e-12).unwrap();
        assert!((rise - 0.0017).abs() < 1e-12, "{rise}");
        let fall = charge_over_swing(-2.04e-15, 1.2, false, 1e-12).unwrap();
        assert!((fall - 0.0017).abs() < 1e-12, "{fall}");
        assert!(charge_over_swing(-2.04e-15, 1.2, true, 1e-12).is_err());
        assert!(charge_over_swing(2.04e-15, 1.2, false, 1e-12).is_err());
        assert!(charge_over_swing(2.04e-15, 0.0, true, 1e-12).is_err());
        assert!(charge_over_swing(f64::NAN, 1.2, true, 1e-12).is_err());
    }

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

    #[test]
    fn units_parse_and_garbled_units_fail() {
        assert_eq!(time_scale("1ns").unwrap(), 1e-9);
        assert_eq!(time_scale("100ps").unwrap(), 1e-10);
        assert!(time_scale("ns1").is_err());
        assert!(time_scale("1xs").is_err());
        assert_eq!(cap_scale(&(1.0, "pf".into())).unwrap(), 1e-12);
        assert_eq!(cap_scale(&(1.0, "ff".into())).unwrap(), 1e-15);
        assert!(cap_scale(&(1.0, "qf".into())).is_err());
        assert!(cap_scale(&(0.0, "pf".into())).is_err());
    }

    #[test]
    fn pins_follow_the_kit_port_order() {
        let pins = signal_pins(&dfrbp(), &ports(&["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"])).unwrap();
        let names: Vec<&str> = pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ["Q", "Q_N", "CLK", "D", "RESET_B"]);
        assert_eq!(pins[0], Pin { name: "Q".into(), direction: Direction::Output, inverted: false });
        assert_eq!(pins[1], Pin { name: "Q_N".into(), direction: Direction::Output, inverted: true });
        assert!(pins[2..].iter().all(|p| p.direction == Direction::Input));
    }

    #[test]
    fn unknown_or_missing_port_fails() {
        let err = signal_pins(&dfrbp(), &ports(&["Q", "Q_N", "CLK", "D", "RESET_B", "SCAN", "VDD", "VSS"])).unwrap_err();
        assert!(err.to_string().contains("SCAN"), "{err}");
        assert!(signal_pins(&dfrbp(), &ports(&["Q", "Q_N", "D", "RESET_B", "VDD", "VSS"])).is_err());
        assert!(signal_pins(&dfrbp(), &ports(&["Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"])).is_err());
    }

    #[test]
    fn start_sequences_put_q_opposite_to_the_new_data() {
        let cell = dfrbp();
        let pins = signal_pins(&cell, &ports(&["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"])).unwrap();
        let inputs: Vec<&Pin> = pins.iter().filter(|p| p.direction == Direction::Input).collect();
        for (edge, old) in [(Edge::Rise, false), (Edge::Fall, true)] {
            let plan = stimulus(&cell, &inputs, edge, true).unwrap();
            assert_eq!(plan.initial["RESET_B"], false, "reset asserted from the start");
            assert_eq!(plan.initial["CLK"], false);
            assert_eq!(plan.initial["D"], old);
            assert_eq!(plan.changes["RESET_B"], vec![(1, true)]);
            assert_eq!(plan.changes["CLK"], vec![(2, true), (3, false), (5, true)]);
            assert_eq!(plan.changes["D"], vec![(4, !old)]);
            assert_eq!(plan.measured, Some(5));
            assert_eq!(plan.slots, 6);
        }
        let quiet = stimulus(&cell, &inputs, Edge::Rise, false).unwrap();
        assert_eq!(quiet.measured, None);
        assert_eq!(quiet.final_levels(), [("CLK", false), ("D", false), ("RESET_B", true)].iter().map(|(p, l)| (p.to_string(), *l)).collect());
    }

    /// Rising and falling CLK to Q delay and transition of a deck written here by
    /// hand: one reset, a capture of D = 0, then D = 1 and D = 0 captured in turn.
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
        let run = config::RunConfig {
            cells: vec!["sg13g2_dfrbp_1".into()],
            corners: vec!["typ".into()],
            temperatures: "corner".into(),
            out: "build/test".into(),
        };
        let setup = config::setup(root, &kit, &run).unwrap();
        let (cell, corner) = (&setup.cells[0], &setup.corners[0]);
        let header = &corner.header;
        assert_eq!(
            (header.time_unit.as_str(), header.capacitive_load_unit.1.as_str(), header.slew_lower_threshold_pct_rise, header.slew_upper_threshold_pct_rise),
            ("1ns", "pf", 20.0, 80.0),
            "the plain deck is written for ns, pF and 20 to 80 percent slews"
        );
        let (slew, load) = (header.delay_index.0[2], header.delay_index.1[3]);
        let dir = tempfile::tempdir().unwrap();

        // our tables at one grid point
        let bench = Bench::new(&kit, cell, corner).unwrap();
        let mut points = Points::default();
        let rows = [(Edge::Rise, slew, vec![load]), (Edge::Fall, slew, vec![load])];
        run_rows(&kit, &bench, &rows, Vec::new(), &mut points, "check", &dir.path().join("runs"), 2).unwrap();
        let arcs = arcs_from(&bench, &points, &[slew], &[load]);
        let q = arcs.iter().find(|a| a.pin == "Q").unwrap();

        // the plain deck
        let plain = dir.path().join("plain");
        std::fs::create_dir_all(&plain).unwrap();
        std::fs::write(plain.join("plain.sp"), plain_deck(corner.vdd(), corner.temp(), slew, load)).unwrap();
        std::fs::copy(kit.spiceinit(), plain.join(".spiceinit")).unwrap();
        let output = Command::new("ngspice")
            .args(["-b", "plain.sp"])
            .current_dir(&plain)
            .env("PDK_ROOT", kit.pdk_root())
            .env("PDK", kit.name())
            .output()
            .expect("ngspice must be on PATH for this test");
        let log = String::from_utf8_lossy(&output.stdout);
        let value = |name: &str| -> f64 {
            let line = log.lines().find(|l| l.starts_with(&format!("{name} = "))).unwrap_or_else(|| panic!("no {name} in the plain deck's log:\n{log}"));
            line.split(" = ").nth(1).unwrap().trim().parse::<f64>().unwrap() * 1e9
        };

        for (label, ours, theirs) in [
            ("cell_rise", q.cell_rise[0][0], value("plain_rise")),
            ("cell_fall", q.cell_fall[0][0], value("plain_fall")),
            ("rise_transition", q.rise_transition[0][0], value("plain_rise_transition")),
            ("fall_transition", q.fall_transition[0][0], value("plain_fall_transition")),
        ] {
            assert!((ours - theirs).abs() <= 0.01 * theirs, "{label}: ours {ours} ns, plain deck {theirs} ns");
        }
    }
}
