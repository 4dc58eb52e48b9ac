//! cells.toml, each cell resolved once against the kit's netlist and LEF.

use crate::kit::Kit;
use anyhow::{bail, ensure, Context, Result};
use serde::Deserialize;
use std::collections::{BTreeMap, BTreeSet};
use std::fmt;
use std::fs;
use std::path::Path;
use std::str::FromStr;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Kind {
    Flipflop,
    Latch,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Deserialize, serde::Serialize)]
#[serde(rename_all = "lowercase")]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn opposite(self) -> Edge {
        match self {
            Edge::Rise => Edge::Fall,
            Edge::Fall => Edge::Rise,
        }
    }
}

impl fmt::Display for Edge {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        })
    }
}

impl FromStr for Edge {
    type Err = anyhow::Error;

    fn from_str(text: &str) -> Result<Edge> {
        match text {
            "rise" => Ok(Edge::Rise),
            "fall" => Ok(Edge::Fall),
            other => bail!("unknown edge '{other}' (rise or fall)"),
        }
    }
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Reset {
    pub pin: String,
    pub active: u8,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Step {
    Reset,
    Capture,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Start {
    pub rise: Vec<Step>,
    pub fall: Vec<Step>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct CellsFile {
    cell: Vec<Cell>,
}

/// Kit subcircuit ports that are supplies and never Liberty pins.
pub const SUPPLIES: [&str; 2] = ["VDD", "VSS"];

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

/// A cell of cells.toml. `load_cells` checks it against the kit and fills in its
/// ports, signal pins and area, and everything downstream takes it from there
/// without reading the kit's netlist again.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Cell {
    pub name: String,
    pub kind: Kind,
    pub clock: String,
    /// clock edge that closes the storage and captures D
    pub capture: Edge,
    pub data: String,
    pub output: String,
    pub storage: [String; 2],
    /// a flip-flop's slave loop, the node that follows the output first
    #[serde(default)]
    pub slave: Option<[String; 2]>,
    #[serde(default)]
    pub tied: BTreeMap<String, u8>,
    pub reset: Option<Reset>,
    pub start: Start,
    /// kit subcircuit port order, supplies included
    #[serde(skip)]
    pub ports: Vec<String>,
    #[serde(skip)]
    pub pins: Vec<Pin>,
    /// LEF SIZE, square microns
    #[serde(skip)]
    pub area: f64,
}

impl Cell {
    /// What happens before the measured capture of `edge` data.
    pub fn start_sequence(&self, edge: Edge) -> &[Step] {
        match edge {
            Edge::Rise => &self.start.rise,
            Edge::Fall => &self.start.fall,
        }
    }

    pub fn inputs(&self) -> impl Iterator<Item = &Pin> {
        self.pins.iter().filter(|p| p.direction == Direction::Input)
    }

    pub fn outputs(&self) -> impl Iterator<Item = &Pin> {
        self.pins.iter().filter(|p| p.direction == Direction::Output)
    }

    pub fn clock_rises(&self) -> bool {
        self.capture == Edge::Rise
    }
}

/// Every cell of a cells.toml, not yet resolved against the kit.
pub fn read_cell_specs(path: &Path) -> Result<Vec<Cell>> {
    let text = fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let file: CellsFile = toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
    Ok(file.cell)
}

/// The named cells of `root`/cells.toml, each resolved against the kit.
pub fn load_cells(root: &Path, kit: &Kit, names: &[String]) -> Result<Vec<Cell>> {
    let specs = read_cell_specs(&root.join("cells.toml"))?;
    kit.check_cells(names.iter().map(String::as_str))?;
    let mut cells = Vec::new();
    for name in names {
        let Some(spec) = specs.iter().find(|c| &c.name == name) else {
            bail!("cell '{name}' is not described in cells.toml");
        };
        let ports = kit.subckt_ports(name)?;
        let nodes = kit.subckt_nodes(name)?;
        cells.push(resolve_cell(spec.clone(), ports, &nodes, kit.area(name)?)?);
    }
    Ok(cells)
}

/// Checks a cell description against its kit subcircuit and LEF area.
pub fn resolve_cell(mut spec: Cell, ports: Vec<String>, nodes: &BTreeSet<String>, area: f64) -> Result<Cell> {
    let name = &spec.name;
    let mut named: Vec<&String> = vec![&spec.clock, &spec.data, &spec.output];
    named.extend(spec.tied.keys());
    if let Some(reset) = &spec.reset {
        named.push(&reset.pin);
    }
    for pin in named {
        ensure!(ports.contains(pin), "{name}: pin '{pin}' is not a port of the kit subcircuit ({})", ports.join(" "));
    }
    for node in &spec.storage {
        ensure!(nodes.contains(node), "{name}: storage node '{node}' is not in the kit netlist");
    }
    for node in spec.slave.iter().flatten() {
        ensure!(spec.kind == Kind::Flipflop, "{name}: a latch has no slave loop");
        ensure!(nodes.contains(node), "{name}: slave node '{node}' is not in the kit netlist");
    }
    for (pin, level) in &spec.tied {
        ensure!(*level <= 1, "{name}: tied level {level} of {pin} is not 0 or 1");
        if let Some(reset) = spec.reset.as_ref().filter(|r| &r.pin == pin) {
            ensure!(*level != reset.active, "{name}: {pin} is tied to its active reset level");
        }
    }
    ensure!(area.is_finite() && area > 0.0, "{name}: area {area} is not a positive number");
    spec.pins = signal_pins(&spec, &ports)?;
    spec.ports = ports;
    spec.area = area;
    Ok(spec)
}

/// Signal pins in the kit's port order. Inputs are the pins that cells.toml names;
/// an output must be the cell's output or its `_N` complement.
fn signal_pins(spec: &Cell, ports: &[String]) -> Result<Vec<Pin>> {
    let mut inputs = vec![spec.clock.clone(), spec.data.clone()];
    inputs.extend(spec.tied.keys().cloned());
    if let Some(reset) = &spec.reset {
        inputs.push(reset.pin.clone());
    }
    let complement = format!("{}_N", spec.output);

    let mut pins = Vec::new();
    for port in ports {
        if SUPPLIES.contains(&port.as_str()) {
            continue;
        }
        let pin = if inputs.contains(port) {
            Pin { name: port.clone(), direction: Direction::Input, inverted: false }
        } else if *port == spec.output || *port == complement {
            Pin { name: port.clone(), direction: Direction::Output, inverted: *port == complement }
        } else {
            bail!("{}: port '{port}' is neither an input named in cells.toml nor {} or {complement}", spec.name, spec.output);
        };
        pins.push(pin);
    }
    for name in &inputs {
        ensure!(ports.contains(name), "{}: pin '{name}' is not a port of the kit subcircuit", spec.name);
    }
    ensure!(
        pins.iter().any(|p| p.name == spec.output && p.direction == Direction::Output),
        "{}: output '{}' is not a port of the kit subcircuit",
        spec.name,
        spec.output
    );
    Ok(pins)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    pub(crate) fn dfrbp_spec() -> Cell {
        let specs = read_cell_specs(&Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml")).unwrap();
        specs.into_iter().find(|c| c.name == "sg13g2_dfrbp_1").unwrap()
    }

    pub(crate) fn port_list(names: &[&str]) -> Vec<String> {
        names.iter().map(|p| p.to_string()).collect()
    }

    /// sg13g2_dfrbp_1 resolved against its kit ports, without reading the kit.
    pub(crate) fn dfrbp_cell() -> Cell {
        let ports = port_list(&["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]);
        let nodes: BTreeSet<String> = ["net4", "net6", "net5", "net2"].iter().map(|n| n.to_string()).chain(ports.iter().cloned()).collect();
        resolve_cell(dfrbp_spec(), ports, &nodes, 52.6176).unwrap()
    }

    #[test]
    fn pins_follow_the_kit_port_order() {
        let pins = signal_pins(&dfrbp_spec(), &port_list(&["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"])).unwrap();
        let names: Vec<&str> = pins.iter().map(|p| p.name.as_str()).collect();
        assert_eq!(names, ["Q", "Q_N", "CLK", "D", "RESET_B"]);
        assert_eq!(pins[0], Pin { name: "Q".into(), direction: Direction::Output, inverted: false });
        assert_eq!(pins[1], Pin { name: "Q_N".into(), direction: Direction::Output, inverted: true });
        assert!(pins[2..].iter().all(|p| p.direction == Direction::Input));
    }

    #[test]
    fn unknown_or_missing_port_fails() {
        let spec = dfrbp_spec();
        let err = signal_pins(&spec, &port_list(&["Q", "Q_N", "CLK", "D", "RESET_B", "SCAN", "VDD", "VSS"])).unwrap_err();
        assert!(err.to_string().contains("SCAN"), "{err}");
        assert!(signal_pins(&spec, &port_list(&["Q", "Q_N", "D", "RESET_B", "VDD", "VSS"])).is_err());
        assert!(signal_pins(&spec, &port_list(&["Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"])).is_err());
    }

    #[test]
    fn resolving_refuses_a_missing_node_a_bad_tie_or_no_area() {
        let ports = port_list(&["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]);
        let nodes: BTreeSet<String> = ["net4", "net6", "net5", "net2"].iter().map(|n| n.to_string()).collect();
        assert_eq!(dfrbp_cell().ports, ports);

        let only_one: BTreeSet<String> = ["net4".to_string()].into();
        let err = resolve_cell(dfrbp_spec(), ports.clone(), &only_one, 1.0).unwrap_err();
        assert!(err.to_string().contains("net6"), "{err}");
        let no_slave: BTreeSet<String> = ["net4", "net6", "net5"].iter().map(|n| n.to_string()).collect();
        let err = resolve_cell(dfrbp_spec(), ports.clone(), &no_slave, 1.0).unwrap_err();
        assert!(err.to_string().contains("slave node 'net2'"), "{err}");

        let mut spec = dfrbp_spec();
        spec.tied.insert("RESET_B".into(), 0);
        assert!(resolve_cell(spec, ports.clone(), &nodes, 1.0).unwrap_err().to_string().contains("active reset level"));
        let mut spec = dfrbp_spec();
        spec.tied.insert("RESET_B".into(), 2);
        assert!(resolve_cell(spec, ports.clone(), &nodes, 1.0).unwrap_err().to_string().contains("not 0 or 1"));

        assert!(resolve_cell(dfrbp_spec(), ports.clone(), &nodes, 0.0).is_err());
        assert!(resolve_cell(dfrbp_spec(), ports, &nodes, f64::NAN).is_err());
    }

    #[test]
    fn edge_names_round_trip_and_a_garbled_edge_fails() {
        for edge in [Edge::Rise, Edge::Fall] {
            assert_eq!(edge.to_string().parse::<Edge>().unwrap(), edge);
        }
        assert!("rising".parse::<Edge>().is_err());
    }
}
