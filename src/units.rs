//! Liberty units and the figures printed in reports and plots.

use anyhow::{anyhow, bail, ensure, Result};

pub const PS: f64 = 1e12;

pub fn picoseconds(value: f64) -> String {
    format!("{:.2}", value * PS)
}

/// Tiny offsets and windows in seconds with an exponent.
pub fn seconds(value: f64) -> String {
    format!("{value:.2e}")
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

#[cfg(test)]
mod tests {
    use super::*;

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
}
