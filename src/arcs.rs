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

/// Largest time step of a delay run. Against a 1 ps, reltol 1e-5 run on
/// sg13g2_dfrbp_1 at typ it kept delays within 0.5 ps and transitions within 0.3 percent.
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

/// Delay and transition of every output at one input slew, one value per load.
#[derive(Debug, Clone, Default)]
struct Row {
    /// output, rising: delay and transition per load
    delay: BTreeMap<(String, bool), Vec<f64>>,
    transition: BTreeMap<(String, bool), Vec<f64>>,
}

fn delay_session(bench: &Bench, edge: Edge, row: usize, slew: f64, loads: &[f64], runs: &Path) -> Result<Session> {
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
    let name = format!("delay_{}_{}_{}_{row}", cell.name, bench.corner.name, edge.name());
    Ok(Session::new(runs, &name, text))
}

fn read_row(bench: &Bench, edge: Edge, loads: usize, output: &Output) -> Result<Row> {
    let header = &bench.corner.header;
    let mut row = Row::default();
    for pin in bench.outputs() {
        let rising = (edge == Edge::Rise) != pin.inverted;
        let name = stem(&pin.name);
        let mut delays = Vec::with_capacity(loads);
        let mut transitions = Vec::with_capacity(loads);
        for column in 0..loads {
            delays.push(output.get(&format!("{name}_delay_{column}"))? / bench.time);
            let transition = output.get(&format!("{name}_transition_{column}"))? / bench.time / header.slew_derate_from_library;
            ensure!(transition > 0.0, "{}: {} transition {transition} is not positive", bench.cell.name, pin.name);
            transitions.push(transition);
        }
        row.delay.insert((pin.name.clone(), rising), delays);
        row.transition.insert((pin.name.clone(), rising), transitions);
    }
    Ok(row)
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
        let (low, away) = if quiet[&pin.name] { ("{vdd}".to_string(), format!("{{vdd-{on}*vdd}}")) } else { ("0".to_string(), format!("{{{on}*vdd}}")) };
        points.push(format!("{} {low}", num(toggle)));
        points.push(format!("{} {away}", num(toggle + ramp)));
        points.push(format!("{} {away}", num(back)));
        points.push(format!("{} {low}", num(back + ramp)));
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

/// Measures the delay arcs and pin capacitances of one cell at one corner on the
/// kit's delay index.
pub fn measure(kit: &Kit, cell: &Cell, corner: &Corner, runs_dir: &Path, jobs: usize) -> Result<CellTiming> {
    let (slews, loads) = corner.header.delay_index.clone();
    measure_on(kit, cell, corner, &slews, &loads, runs_dir, jobs)
}

/// The same on a given index of input slews and loads, in the header's units.
pub fn measure_on(
    kit: &Kit,
    cell: &Cell,
    corner: &Corner,
    slews: &[f64],
    loads: &[f64],
    runs_dir: &Path,
    jobs: usize,
) -> Result<CellTiming> {
    ensure!(!slews.is_empty() && !loads.is_empty(), "{}: empty delay index", cell.name);
    let bench = Bench::new(kit, cell, corner)?;
    let edges = [Edge::Rise, Edge::Fall];

    // sessions: one per data edge and input slew, then the pin capacitances
    let mut sessions = Vec::new();
    for edge in edges {
        for (row, slew) in slews.iter().enumerate() {
            sessions.push(delay_session(&bench, edge, row, *slew, loads, runs_dir)?);
        }
    }
    let (cap, cap_pins) = cap_session(&bench, runs_dir)?;
    sessions.push(cap);
    let inputs = bench.inputs().count();

    let label = format!("{} {}", corner.name, cell.name);
    let results: Vec<Timed> = pool::run_all(kit, &sessions, jobs, &label)?;
    let runs = edges.len() * slews.len() * loads.len() + inputs;
    let core_seconds = results.iter().map(|t| t.seconds).sum();

    // tables
    let mut rows: BTreeMap<(Edge, usize), Row> = BTreeMap::new();
    for (number, edge) in edges.iter().enumerate() {
        for row in 0..slews.len() {
            let timed = &results[number * slews.len() + row];
            rows.insert((*edge, row), read_row(&bench, *edge, loads.len(), &timed.output)?);
        }
    }
    let table = |pin: &str, rising: bool, delay: bool| -> Vec<Vec<f64>> {
        let edge = |rising_data: bool| if rising_data { Edge::Rise } else { Edge::Fall };
        (0..slews.len())
            .map(|row| {
                let inverted = bench.pins.iter().any(|p| p.name == pin && p.inverted);
                let found = &rows[&(edge(rising != inverted), row)];
                let key = (pin.to_string(), rising);
                if delay { found.delay[&key].clone() } else { found.transition[&key].clone() }
            })
            .collect()
    };
    let clock_type = if bench.clock_rises() { "rising_edge" } else { "falling_edge" };
    let arcs = bench
        .outputs()
        .map(|pin| DelayArc {
            pin: pin.name.clone(),
            related_pin: cell.clock.clone(),
            timing_type: clock_type.to_string(),
            timing_sense: "non_unate".to_string(),
            index_1: slews.to_vec(),
            index_2: loads.to_vec(),
            cell_rise: table(&pin.name, true, true),
            rise_transition: table(&pin.name, true, false),
            cell_fall: table(&pin.name, false, true),
            fall_transition: table(&pin.name, false, false),
        })
        .collect();

    let pin_caps = read_caps(&bench, &cap_pins, &results.last().expect("cap session").output)?;
    Ok(CellTiming { pin_caps, arcs, runs, core_seconds })
}
