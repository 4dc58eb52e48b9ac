//! cells.toml, corners.toml and the run configurations.

use crate::kit::{Kit, LibHeader};
use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::fs;
use std::path::Path;

#[derive(Debug, Clone, Copy, PartialEq, Eq, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Kind {
    Flipflop,
    Latch,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Edge {
    Rise,
    Fall,
}

impl Edge {
    pub fn name(self) -> &'static str {
        match self {
            Edge::Rise => "rise",
            Edge::Fall => "fall",
        }
    }

    pub fn parse(text: &str) -> Result<Edge> {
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
pub struct Cell {
    pub name: String,
    pub kind: Kind,
    pub clock: String,
    /// clock edge that closes the storage and captures D
    pub capture: Edge,
    pub data: String,
    pub output: String,
    pub storage: [String; 2],
    #[serde(default)]
    pub tied: BTreeMap<String, u8>,
    pub reset: Option<Reset>,
    pub start: Start,
}

impl Cell {
    pub fn start(&self, edge: Edge) -> &[Step] {
        match edge {
            Edge::Rise => &self.start.rise,
            Edge::Fall => &self.start.fall,
        }
    }
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct CellsFile {
    cell: Vec<Cell>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CornerSpec {
    pub name: String,
    pub section: String,
    pub liberty: String,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Sweep {
    pub temperatures: Vec<f64>,
    pub qualified: [f64; 2],
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct CornersFile {
    corner: Vec<CornerSpec>,
    sweep: Sweep,
}

/// A corner with the supply and temperature of its kit Liberty header.
#[derive(Debug, Clone)]
pub struct Corner {
    pub name: String,
    pub section: String,
    pub header: LibHeader,
}

impl Corner {
    pub fn vdd(&self) -> f64 {
        self.header.nom_voltage
    }

    pub fn temp(&self) -> f64 {
        self.header.nom_temperature
    }
}

/// What one characterisation run covers.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct RunConfig {
    pub cells: Vec<String>,
    pub corners: Vec<String>,
    /// "corner" for each corner's own temperature, "sweep" for the sweep list
    pub temperatures: String,
    pub out: String,
}

pub struct Setup {
    pub cells: Vec<Cell>,
    pub corners: Vec<Corner>,
    pub sweep: Sweep,
}

pub fn load_cells(path: &Path) -> Result<Vec<Cell>> {
    let text = fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let file: CellsFile = toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
    Ok(file.cell)
}

pub fn load_run(path: &Path) -> Result<RunConfig> {
    let text = fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let run: RunConfig = toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
    if run.temperatures != "corner" && run.temperatures != "sweep" {
        bail!("{}: temperatures must be \"corner\" or \"sweep\"", path.display());
    }
    Ok(run)
}

/// Loads cells.toml and corners.toml from `root`, keeps what `run` names
/// and checks every cell, port and storage node against the kit.
pub fn setup(root: &Path, kit: &Kit, run: &RunConfig) -> Result<Setup> {
    let all_cells = load_cells(&root.join("cells.toml"))?;
    let text = fs::read_to_string(root.join("corners.toml")).context("reading corners.toml")?;
    let corners_file: CornersFile = toml::from_str(&text).context("parsing corners.toml")?;

    kit.check_cells(run.cells.iter().map(String::as_str))?;
    let mut cells = Vec::new();
    for name in &run.cells {
        let Some(cell) = all_cells.iter().find(|c| &c.name == name) else {
            bail!("cell '{name}' is not described in cells.toml");
        };
        let ports = kit.subckt_ports(name)?;
        let nodes = kit.subckt_nodes(name)?;
        let mut pins: Vec<&String> = vec![&cell.clock, &cell.data, &cell.output];
        pins.extend(cell.tied.keys());
        if let Some(reset) = &cell.reset {
            pins.push(&reset.pin);
        }
        for pin in pins {
            if !ports.contains(pin) {
                bail!("{name}: pin '{pin}' is not a port of the kit subcircuit ({})", ports.join(" "));
            }
        }
        for node in &cell.storage {
            if !nodes.contains(node) {
                bail!("{name}: storage node '{node}' is not in the kit netlist");
            }
        }
        cells.push(cell.clone());
    }

    let mut corners = Vec::new();
    for name in &run.corners {
        let Some(spec) = corners_file.corner.iter().find(|c| &c.name == name) else {
            bail!("corner '{name}' is not in corners.toml");
        };
        let header = kit.liberty_header(&spec.liberty)?;
        corners.push(Corner { name: spec.name.clone(), section: spec.section.clone(), header });
    }
    Ok(Setup { cells, corners, sweep: corners_file.sweep })
}
