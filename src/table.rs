//! results/metastability.csv and the per-run sweep points behind the plots.

use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::fs;
use std::path::Path;

/// One cell, corner, temperature and data edge. Times in seconds.
///
/// Offsets δ are data-edge times relative to the balance point: negative
/// is earlier data (the captured side), positive is later (the missed side).
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Row {
    pub cell: String,
    pub corner: String,
    pub temp_c: f64,
    pub edge: String,
    pub vdd: f64,
    /// load on Q, F
    pub cload: f64,
    /// data-to-capture-event time at balance, data leading positive
    pub t_b: f64,
    pub floor: f64,
    pub tcq_nom: f64,
    /// from the storage-node resolution time, both sides
    pub tau: f64,
    /// intercept of t_CQ = c - τ ln(|δ| / 1 s) on the captured side
    pub c_captured: Option<f64>,
    /// the same on the missed side, where Q makes a late return there
    pub c_missed: Option<f64>,
    pub w_captured: f64,
    pub w_missed: f64,
    pub t_w: f64,
    pub t_setup: Option<f64>,
    pub t_hold: Option<f64>,
    pub t_mw: Option<f64>,
    /// |δ| range of each side's window fit; empty where the side has no window
    pub fit_captured_min: Option<f64>,
    pub fit_captured_max: Option<f64>,
    pub fit_missed_min: Option<f64>,
    pub fit_missed_max: Option<f64>,
    /// on a side without a window, the |δ| below which Q makes late events
    /// that the row does not model
    pub unmodelled_captured: Option<f64>,
    pub unmodelled_missed: Option<f64>,
    pub fit_points: usize,
    pub residual_rms: f64,
    /// slope of a free fit to Q's last crossings over the same points
    pub tau_output: f64,
    pub extrapolated: bool,
    pub run_id: String,
}

impl Row {
    /// |δ| range of one side's window fit.
    pub fn region(&self, side: Side) -> Option<(f64, f64)> {
        match side {
            Side::Captured => self.fit_captured_min.zip(self.fit_captured_max),
            Side::Missed => self.fit_missed_min.zip(self.fit_missed_max),
        }
    }

    pub fn unmodelled(&self, side: Side) -> Option<f64> {
        match side {
            Side::Captured => self.unmodelled_captured,
            Side::Missed => self.unmodelled_missed,
        }
    }

    pub fn intercept(&self, side: Side) -> Option<f64> {
        match side {
            Side::Captured => self.c_captured,
            Side::Missed => self.c_missed,
        }
    }
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Side {
    Captured,
    Missed,
}

impl Side {
    pub fn of(delta: f64) -> Side {
        if delta < 0.0 {
            Side::Captured
        } else {
            Side::Missed
        }
    }
}

/// One direct transient of the offset sweep.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct Point {
    pub delta: f64,
    pub side: Side,
    /// Q's last 50% crossing after the capture event, from that event
    pub t_q: Option<f64>,
    /// storage nodes apart by half the supply, from the capture event;
    /// None where they were apart already at the event
    pub t_res: Option<f64>,
    pub held_out: bool,
    pub in_fit: bool,
    pub residual: Option<f64>,
}

pub fn write_rows(path: &Path, rows: &[Row]) -> Result<()> {
    if let Some(dir) = path.parent() {
        fs::create_dir_all(dir)?;
    }
    let tmp = path.with_extension("csv.tmp");
    {
        let mut writer = csv::Writer::from_path(&tmp)?;
        for row in rows {
            writer.serialize(row)?;
        }
        writer.flush()?;
    }
    fs::rename(&tmp, path)?;
    Ok(())
}

pub fn read_rows(path: &Path) -> Result<Vec<Row>> {
    let mut reader = csv::Reader::from_path(path).with_context(|| format!("reading {}", path.display()))?;
    let mut rows = Vec::new();
    for (index, record) in reader.deserialize().enumerate() {
        let row: Row = record.with_context(|| format!("{}: garbled row {}", path.display(), index + 2))?;
        rows.push(row);
    }
    if rows.is_empty() {
        bail!("{} holds no rows", path.display());
    }
    Ok(rows)
}

pub fn write_points(path: &Path, points: &[Point]) -> Result<()> {
    if let Some(dir) = path.parent() {
        fs::create_dir_all(dir)?;
    }
    let mut writer = csv::Writer::from_path(path)?;
    for point in points {
        writer.serialize(point)?;
    }
    writer.flush()?;
    Ok(())
}
