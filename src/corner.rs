//! corners.toml, each corner resolved against the header of its kit Liberty file.

use crate::kit::{Kit, LibHeader};
use crate::units::{cap_scale, time_scale};
use anyhow::{bail, Context, Result};
use serde::Deserialize;
use std::fs;
use std::path::Path;

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct CornerSpec {
    name: String,
    section: String,
    liberty: String,
}

/// Temperatures of the metastability sweep and the range the kit's models are qualified for.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct TemperatureSweep {
    pub temperatures: Vec<f64>,
    pub qualified: [f64; 2],
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
struct CornersFile {
    corner: Vec<CornerSpec>,
    sweep: TemperatureSweep,
}

/// A corner with the supply, temperature and units of its kit Liberty header.
#[derive(Debug, Clone)]
pub struct Corner {
    pub name: String,
    /// model section of cornerMOSlv.lib
    pub section: String,
    pub header: LibHeader,
    /// seconds per header time unit
    pub time: f64,
    /// farads per header capacitance unit
    pub farad: f64,
}

impl Corner {
    pub fn vdd(&self) -> f64 {
        self.header.nom_voltage
    }

    pub fn temp(&self) -> f64 {
        self.header.nom_temperature
    }
}

/// The named corners of `root`/corners.toml and the temperature sweep.
pub fn load_corners(root: &Path, kit: &Kit, names: &[String]) -> Result<(Vec<Corner>, TemperatureSweep)> {
    let path = root.join("corners.toml");
    let text = fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
    let file: CornersFile = toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
    let mut corners = Vec::new();
    for name in names {
        let Some(spec) = file.corner.iter().find(|c| &c.name == name) else {
            bail!("corner '{name}' is not in corners.toml");
        };
        corners.push(resolve_corner(&spec.name, &spec.section, kit.liberty_header(&spec.liberty)?)?);
    }
    Ok((corners, file.sweep))
}

pub fn resolve_corner(name: &str, section: &str, header: LibHeader) -> Result<Corner> {
    let time = time_scale(&header.time_unit).with_context(|| format!("corner {name}"))?;
    let farad = cap_scale(&header.capacitive_load_unit).with_context(|| format!("corner {name}"))?;
    Ok(Corner { name: name.to_string(), section: section.to_string(), header, time, farad })
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    /// The typ header's units, thresholds and indexes, written out so that the tests need no kit.
    pub(crate) fn typ_header() -> LibHeader {
        LibHeader {
            nom_process: 1.0,
            library: "sg13g2_stdcell_typ_1p20V_25C".into(),
            nom_voltage: 1.2,
            nom_temperature: 25.0,
            time_unit: "1ns".into(),
            voltage_unit: "1V".into(),
            current_unit: "1uA".into(),
            capacitive_load_unit: (1.0, "pf".into()),
            pulling_resistance_unit: "1kohm".into(),
            leakage_power_unit: "1pW".into(),
            input_threshold_pct_rise: 50.0,
            input_threshold_pct_fall: 50.0,
            output_threshold_pct_rise: 50.0,
            output_threshold_pct_fall: 50.0,
            slew_lower_threshold_pct_rise: 20.0,
            slew_lower_threshold_pct_fall: 20.0,
            slew_upper_threshold_pct_rise: 80.0,
            slew_upper_threshold_pct_fall: 80.0,
            slew_derate_from_library: 1.0,
            delay_index: (vec![0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074], vec![0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3]),
            constraint_index: (vec![0.0186, 0.51636, 1.263, 2.5074], vec![0.0186, 0.51636, 1.263, 2.5074]),
        }
    }

    pub(crate) fn typ_corner() -> Corner {
        resolve_corner("typ", "mos_tt", typ_header()).unwrap()
    }

    #[test]
    fn corner_takes_the_header_units() {
        let corner = typ_corner();
        assert_eq!((corner.time, corner.farad), (1e-9, 1e-12));
        assert_eq!((corner.vdd(), corner.temp()), (1.2, 25.0));
        let mut header = typ_header();
        header.time_unit = "1xs".into();
        assert!(resolve_corner("typ", "mos_tt", header).unwrap_err().to_string().contains("corner typ"));
    }
}
