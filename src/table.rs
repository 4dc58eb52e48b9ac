//! results/metastability.csv and the per-run sweep points behind the plots.

use crate::ranges::Ranges;
use crate::sweep::Side;
use anyhow::{bail, Context, Result};
use serde::{Deserialize, Serialize};
use std::fs;
use std::path::Path;

/// One cell, corner, temperature and data edge. Times in seconds.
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
    /// t_CQ with data settled 1 ns before the capture event (flip-flops), or the
    /// transparent D to Q delay t_DQ (latches), as `nominal` says
    pub tcq_nom: f64,
    pub nominal: String,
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
    /// storage-node intercept of t_res = c_res − τ ln(|δ| / 1 s) on each side
    pub c_res_captured: Option<f64>,
    pub c_res_missed: Option<f64>,
    /// where a side's window comes from the storage nodes: the delay from t_res to
    /// Q's return at the deepest offsets that show it, so c = c_res + d_Q
    pub d_q_captured: Option<f64>,
    pub d_q_missed: Option<f64>,
    /// the stated ranges of t_CQ of each side
    pub ranges_captured: Ranges,
    pub ranges_missed: Ranges,
    pub fit_points: usize,
    pub residual_rms: f64,
    /// slope of a free fit to Q's last crossings over the same points
    pub tau_output: f64,
    /// Flip-flops: the slave loop, from a bench whose clock falls `fall_slave` after the
    /// capture event while the master still hangs. τ from the slave's nodes, both sides.
    pub tau_slave: Option<f64>,
    pub fall_slave: Option<f64>,
    /// balance point of that bench, data leading positive, as t_b
    pub t_b_slave: Option<f64>,
    pub floor_slave: Option<f64>,
    /// |ε| range of the slave's τ fit, ε from the slave balance point
    pub fit_slave_min: Option<f64>,
    pub fit_slave_max: Option<f64>,
    /// intercepts of Q's last crossing on that bench, t_CQ = c − τ_slave ln(|ε| / 1 s)
    pub c_slave_captured: Option<f64>,
    pub c_slave_missed: Option<f64>,
    /// the stated ranges of t_CQ of each side on that bench
    pub ranges_slave_captured: Option<Ranges>,
    pub ranges_slave_missed: Option<Ranges>,
    pub extrapolated: bool,
    pub run_id: String,
}

impl Row {
    /// |δ| range of one side's window fit.
    pub fn fit_region(&self, side: Side) -> Option<(f64, f64)> {
        match side {
            Side::Captured => self.fit_captured_min.zip(self.fit_captured_max),
            Side::Missed => self.fit_missed_min.zip(self.fit_missed_max),
        }
    }

    pub fn ranges(&self, side: Side) -> &Ranges {
        match side {
            Side::Captured => &self.ranges_captured,
            Side::Missed => &self.ranges_missed,
        }
    }

    pub fn storage_intercept(&self, side: Side) -> Option<f64> {
        match side {
            Side::Captured => self.c_res_captured,
            Side::Missed => self.c_res_missed,
        }
    }

    /// Some where the side's window comes from the storage nodes
    pub fn d_q(&self, side: Side) -> Option<f64> {
        match side {
            Side::Captured => self.d_q_captured,
            Side::Missed => self.d_q_missed,
        }
    }

    pub fn window(&self, side: Side) -> f64 {
        match side {
            Side::Captured => self.w_captured,
            Side::Missed => self.w_missed,
        }
    }

    /// The slave loop's fields are all written or all empty, and a side's intercept
    /// comes with a fitted range on that side.
    pub fn check_slave_loop(&self) -> Result<()> {
        let figures = [
            ("τ", self.tau_slave),
            ("clock fall", self.fall_slave),
            ("balance point", self.t_b_slave),
            ("floor", self.floor_slave),
            ("fit region", self.fit_slave_min),
            ("fit region", self.fit_slave_max),
        ];
        let ranges = [("captured", &self.ranges_slave_captured), ("missed", &self.ranges_slave_missed)];
        let written = figures.iter().any(|f| f.1.is_some()) || ranges.iter().any(|r| r.1.is_some()) || self.c_slave_captured.is_some() || self.c_slave_missed.is_some();
        if !written {
            return Ok(());
        }
        let name = format!("{} {} {}", self.cell, self.corner, self.edge);
        if let Some((missing, _)) = figures.iter().find(|f| !f.1.is_some_and(f64::is_finite)) {
            bail!("{name}: the slave loop is written without its {missing}");
        }
        for side in [Side::Captured, Side::Missed] {
            let Some(ranges) = self.slave_ranges(side) else { bail!("{name}: the slave loop is written without the {} side's ranges", side.name()) };
            if self.slave_intercept(side).is_some() != ranges.fitted().next().is_some() {
                bail!("{name}: the slave loop's {} side has an intercept without a fitted range, or a fitted range without one", side.name());
            }
        }
        Ok(())
    }

    pub fn slave_intercept(&self, side: Side) -> Option<f64> {
        match side {
            Side::Captured => self.c_slave_captured,
            Side::Missed => self.c_slave_missed,
        }
    }

    pub fn slave_ranges(&self, side: Side) -> Option<&Ranges> {
        match side {
            Side::Captured => self.ranges_slave_captured.as_ref(),
            Side::Missed => self.ranges_slave_missed.as_ref(),
        }
    }

    pub fn side_intercept(&self, side: Side) -> Option<f64> {
        match side {
            Side::Captured => self.c_captured,
            Side::Missed => self.c_missed,
        }
    }
}

/// One direct transient of the offset sweep.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct SweepPoint {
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
        row.check_slave_loop().with_context(|| format!("{}: garbled row {}", path.display(), index + 2))?;
        rows.push(row);
    }
    if rows.is_empty() {
        bail!("{} holds no rows", path.display());
    }
    Ok(rows)
}

pub fn write_points(path: &Path, points: &[SweepPoint]) -> Result<()> {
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

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    /// A synthetic row with figures of the right size.
    pub(crate) fn sample_row(cell: &str, temp_c: f64, edge: &str) -> Row {
        Row {
            cell: cell.to_string(),
            corner: "typ".to_string(),
            temp_c,
            edge: edge.to_string(),
            vdd: 1.2,
            cload: 6.2e-15,
            t_b: 31.4159e-12,
            floor: 1.0e-16,
            tcq_nom: 112.5e-12,
            nominal: "t_CQ".into(),
            tau: 41.23e-12,
            c_captured: Some(112.5e-12 + 41.23e-12 * 1.85e-12_f64.ln()),
            c_missed: None,
            w_captured: 1.85e-12,
            w_missed: 0.0,
            t_w: 1.85e-12,
            t_setup: None,
            t_hold: None,
            t_mw: None,
            fit_captured_min: Some(1.0e-15),
            fit_captured_max: Some(1.0e-12),
            fit_missed_min: None,
            fit_missed_max: None,
            c_res_captured: Some(60e-12 + 41.23e-12 * 1.85e-12_f64.ln()),
            c_res_missed: Some(60e-12 + 41.23e-12 * 1.85e-12_f64.ln()),
            d_q_captured: None,
            d_q_missed: None,
            ranges_captured: "fitted:1.125e-10:4.0e-10".parse().expect("canned ranges"),
            ranges_missed: "none:1.125e-10:inf".parse().expect("canned ranges"),
            fit_points: 8,
            residual_rms: 0.052e-12,
            tau_output: 40.9e-12,
            tau_slave: None,
            fall_slave: None,
            t_b_slave: None,
            floor_slave: None,
            fit_slave_min: None,
            fit_slave_max: None,
            c_slave_captured: None,
            c_slave_missed: None,
            ranges_slave_captured: None,
            ranges_slave_missed: None,
            extrapolated: !(-40.0..=125.0).contains(&temp_c),
            run_id: "0123456789ab-sample-2025-01-01".to_string(),
        }
    }

    #[test]
    fn rows_read_back_and_a_garbled_or_empty_table_fails() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("metastability.csv");
        let mut slave = sample_row("sg13g2_dfrbp_1", -55.0, "fall");
        slave.tau_slave = Some(91.8e-12);
        slave.c_slave_captured = Some(-2.35e-9);
        slave.ranges_slave_captured = Some("unmodelled:5.795e-10:1.03e-9 fitted:1.03e-9:2.16e-9".parse().expect("canned ranges"));
        slave.ranges_slave_missed = Some("none:5.795e-10:inf".parse().expect("canned ranges"));
        for field in [4e-23, 4e-22, 1e-15, 564e-12, 93.7e-12] {
            assert!(slave.check_slave_loop().is_err(), "a slave loop without all its figures passed");
            match field {
                f if f == 4e-23 => slave.floor_slave = Some(f),
                f if f == 4e-22 => slave.fit_slave_min = Some(f),
                f if f == 1e-15 => slave.fit_slave_max = Some(f),
                f if f == 564e-12 => slave.fall_slave = Some(f),
                f => slave.t_b_slave = Some(f),
            }
        }
        slave.check_slave_loop().unwrap();
        let rows = vec![sample_row("sg13g2_dfrbp_1", 25.0, "rise"), slave.clone()];
        write_rows(&path, &rows).unwrap();
        assert_eq!(read_rows(&path).unwrap(), rows);

        // a written slave loop missing a figure, or an intercept on a side with no fitted range
        for (garbled, what) in [
            (Row { fall_slave: None, ..slave.clone() }, "clock fall"),
            (Row { c_slave_missed: Some(-2.4e-9), ..slave.clone() }, "intercept without a fitted range"),
            (Row { c_slave_captured: None, ..slave.clone() }, "fitted range without one"),
        ] {
            write_rows(&path, &[garbled]).unwrap();
            let err = format!("{:#}", read_rows(&path).unwrap_err());
            assert!(err.contains("garbled row 2") && err.contains(what), "{err}");
        }

        let text = std::fs::read_to_string(&path).unwrap();
        assert!(text.contains(",4.123e-11,"), "{text}");
        std::fs::write(&path, text.replacen(",4.123e-11,", ",4.1x3e-11,", 1)).unwrap();
        let garbled = read_rows(&path);
        assert!(format!("{:#}", garbled.unwrap_err()).contains("garbled row"));
        std::fs::write(&path, text.lines().next().unwrap()).unwrap();
        assert!(read_rows(&path).unwrap_err().to_string().contains("holds no rows"));
        assert!(read_rows(&dir.path().join("missing.csv")).is_err());
    }
}
