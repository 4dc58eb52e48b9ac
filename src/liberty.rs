//! Liberty writer: one library per cell and corner.

use crate::arcs::CellTiming;
use crate::config::Cell;
use crate::kit::LibHeader;
use anyhow::Result;

pub struct LibraryInput<'a> {
    pub header: &'a LibHeader,
    pub corner: &'a str,
    pub cell: &'a Cell,
    /// port order of the kit subcircuit
    pub ports: &'a [String],
    pub area: f64,
    pub timing: &'a CellTiming,
    pub run_id: &'a str,
}

pub fn write_library(_input: &LibraryInput) -> Result<String> {
    anyhow::bail!("Liberty writer is not written yet")
}
