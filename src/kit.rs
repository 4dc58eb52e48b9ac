//! The installed process kit's cell list, netlists, Liberty headers and LEF.

use anyhow::{anyhow, bail, Context, Result};
use std::collections::BTreeSet;
use std::fs;
use std::path::{Path, PathBuf};

pub const KIT_NAME: &str = "ihp-sg13g2";

#[derive(Debug, Clone)]
pub struct Kit {
    pdk_root: PathBuf,
    name: String,
}

/// The header of a shipped Liberty file, the only part we read.
#[derive(Debug, Clone, PartialEq)]
pub struct LibHeader {
    pub library: String,
    pub nom_process: f64,
    pub nom_voltage: f64,
    pub nom_temperature: f64,
    pub time_unit: String,
    pub voltage_unit: String,
    pub current_unit: String,
    pub capacitive_load_unit: (f64, String),
    pub pulling_resistance_unit: String,
    pub leakage_power_unit: String,
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
    /// TIMING_DELAY_7x7ds1: input transition (ns), load (pF)
    pub delay_index: (Vec<f64>, Vec<f64>),
    /// CONSTRAINT_4x4: constrained and related pin transition (ns)
    pub constraint_index: (Vec<f64>, Vec<f64>),
}

impl Kit {
    /// PDK_ROOT defaults to /opt/pdk. Only ihp-sg13g2 is supported.
    pub fn open(pdk_root: Option<&Path>, name: &str) -> Result<Kit> {
        if name != KIT_NAME {
            bail!("kit '{name}' is not supported: resfit characterises {KIT_NAME} only");
        }
        let pdk_root = match pdk_root {
            Some(path) => path.to_path_buf(),
            None => std::env::var_os("PDK_ROOT").map(PathBuf::from).unwrap_or_else(|| PathBuf::from("/opt/pdk")),
        };
        let kit = Kit { pdk_root, name: name.to_string() };
        for path in [kit.spiceinit(), kit.stdcell_spice(), kit.celllist(), kit.lef()] {
            if !path.is_file() {
                bail!("kit file {} is missing", path.display());
            }
        }
        Ok(kit)
    }

    pub fn name(&self) -> &str {
        &self.name
    }

    pub fn pdk_root(&self) -> &Path {
        &self.pdk_root
    }

    fn base(&self) -> PathBuf {
        self.pdk_root.join(&self.name)
    }

    fn stdcell(&self) -> PathBuf {
        self.base().join("libs.ref/sg13g2_stdcell")
    }

    pub fn spiceinit(&self) -> PathBuf {
        self.base().join("libs.tech/ngspice/.spiceinit")
    }

    pub fn stdcell_spice(&self) -> PathBuf {
        self.stdcell().join("spice/sg13g2_stdcell.spice")
    }

    pub fn celllist(&self) -> PathBuf {
        self.stdcell().join("doc/sg13g2_stdcell.celllist")
    }

    pub fn lef(&self) -> PathBuf {
        self.stdcell().join("lef/sg13g2_stdcell.lef")
    }

    pub fn liberty(&self, library: &str) -> PathBuf {
        self.stdcell().join(format!("lib/{library}.lib"))
    }

    /// Every requested name must be in the kit's cell list.
    pub fn check_cells<'a>(&self, names: impl IntoIterator<Item = &'a str>) -> Result<()> {
        let text = read(&self.celllist())?;
        check_cell_list(&text, names)
    }

    pub fn subckt_ports(&self, cell: &str) -> Result<Vec<String>> {
        let text = read(&self.stdcell_spice())?;
        Ok(subckt(&text, cell)?.0)
    }

    pub fn subckt_nodes(&self, cell: &str) -> Result<BTreeSet<String>> {
        let text = read(&self.stdcell_spice())?;
        Ok(subckt(&text, cell)?.1)
    }

    pub fn liberty_header(&self, library: &str) -> Result<LibHeader> {
        let path = self.liberty(library);
        let text = read(&path)?;
        parse_header(&text).with_context(|| format!("reading the header of {}", path.display()))
    }

    pub fn area(&self, cell: &str) -> Result<f64> {
        let text = read(&self.lef())?;
        lef_area(&text, cell)
    }
}

fn read(path: &Path) -> Result<String> {
    fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))
}

pub fn check_cell_list<'a>(text: &str, names: impl IntoIterator<Item = &'a str>) -> Result<()> {
    let listed: BTreeSet<&str> = text.split_whitespace().collect();
    for name in names {
        if !listed.contains(name) {
            bail!("cell '{name}' is not in the kit's cell list");
        }
    }
    Ok(())
}

/// Port order and every node name of one subcircuit.
pub fn subckt(text: &str, cell: &str) -> Result<(Vec<String>, BTreeSet<String>)> {
    let mut lines = text.lines();
    let ports = loop {
        let Some(line) = lines.next() else { bail!("subcircuit '{cell}' is not in the kit netlist") };
        let mut words = line.split_whitespace();
        if words.next().is_some_and(|w| w.eq_ignore_ascii_case(".subckt")) && words.next() == Some(cell) {
            break words.map(str::to_string).collect::<Vec<_>>();
        }
    };
    let mut nodes: BTreeSet<String> = ports.iter().cloned().collect();
    for line in lines {
        let line = line.trim();
        if line.to_ascii_lowercase().starts_with(".ends") {
            return Ok((ports, nodes));
        }
        let words: Vec<&str> = line.split_whitespace().collect();
        // XNAME d g s b model params
        if words.len() >= 6 && words[0].starts_with(['X', 'x', 'M', 'm']) {
            nodes.extend(words[1..5].iter().map(|w| w.to_string()));
        }
    }
    bail!("subcircuit '{cell}' has no .ends in the kit netlist")
}

pub fn lef_area(text: &str, cell: &str) -> Result<f64> {
    let mut inside = false;
    for line in text.lines() {
        let words: Vec<&str> = line.split_whitespace().collect();
        match words.as_slice() {
            ["MACRO", name] => inside = *name == cell,
            ["SIZE", w, "BY", h, ..] if inside => {
                let w: f64 = w.parse().map_err(|_| anyhow!("garbled SIZE of {cell} in LEF: {line}"))?;
                let h: f64 = h.parse().map_err(|_| anyhow!("garbled SIZE of {cell} in LEF: {line}"))?;
                return Ok(w * h);
            }
            ["END", name] if inside && *name == cell => break,
            _ => {}
        }
    }
    bail!("no SIZE for cell '{cell}' in the kit LEF")
}

/// Parses the library-level attributes before the first cell group.
pub fn parse_header(text: &str) -> Result<LibHeader> {
    let head = match text.find("cell (") {
        Some(i) => &text[..i],
        None => bail!("no cell group found; not a Liberty library"),
    };
    let library = head
        .lines()
        .find_map(|l| l.trim().strip_prefix("library (").and_then(|r| r.split(')').next()))
        .ok_or_else(|| anyhow!("no library group"))?
        .trim_matches('"')
        .to_string();
    let number = |key: &str| -> Result<f64> {
        let raw = simple_attr(head, key)?;
        raw.parse::<f64>().map_err(|_| anyhow!("garbled header line '{key} : {raw}'"))
    };
    let text_attr = |key: &str| -> Result<String> { Ok(simple_attr(head, key)?.trim_matches('"').to_string()) };
    let cap = complex_attr(head, "capacitive_load_unit")?;
    let cap_parts: Vec<&str> = cap.split(',').map(str::trim).collect();
    let capacitive_load_unit = match cap_parts.as_slice() {
        [value, unit] => (
            value.parse().map_err(|_| anyhow!("garbled header line 'capacitive_load_unit ({cap})'"))?,
            unit.to_string(),
        ),
        _ => bail!("garbled header line 'capacitive_load_unit ({cap})'"),
    };
    Ok(LibHeader {
        library,
        nom_process: number("nom_process")?,
        nom_voltage: number("nom_voltage")?,
        nom_temperature: number("nom_temperature")?,
        time_unit: text_attr("time_unit")?,
        voltage_unit: text_attr("voltage_unit")?,
        current_unit: text_attr("current_unit")?,
        capacitive_load_unit,
        pulling_resistance_unit: text_attr("pulling_resistance_unit")?,
        leakage_power_unit: text_attr("leakage_power_unit")?,
        input_threshold_pct_rise: number("input_threshold_pct_rise")?,
        input_threshold_pct_fall: number("input_threshold_pct_fall")?,
        output_threshold_pct_rise: number("output_threshold_pct_rise")?,
        output_threshold_pct_fall: number("output_threshold_pct_fall")?,
        slew_lower_threshold_pct_rise: number("slew_lower_threshold_pct_rise")?,
        slew_lower_threshold_pct_fall: number("slew_lower_threshold_pct_fall")?,
        slew_upper_threshold_pct_rise: number("slew_upper_threshold_pct_rise")?,
        slew_upper_threshold_pct_fall: number("slew_upper_threshold_pct_fall")?,
        slew_derate_from_library: number("slew_derate_from_library")?,
        delay_index: template_index(head, "TIMING_DELAY_7x7ds1")?,
        constraint_index: template_index(head, "CONSTRAINT_4x4")?,
    })
}

fn simple_attr<'a>(head: &'a str, key: &str) -> Result<&'a str> {
    for line in head.lines() {
        let line = line.trim();
        if let Some(rest) = line.strip_prefix(key) {
            if let Some(value) = rest.trim_start().strip_prefix(':') {
                let value = value.trim().trim_end_matches(';').trim();
                if value.is_empty() {
                    bail!("garbled header line '{line}'");
                }
                return Ok(value);
            }
        }
    }
    bail!("header attribute '{key}' is missing")
}

fn complex_attr<'a>(head: &'a str, key: &str) -> Result<&'a str> {
    for line in head.lines() {
        let line = line.trim();
        if let Some(rest) = line.strip_prefix(key) {
            let rest = rest.trim_start();
            if let Some(inner) = rest.strip_prefix('(').and_then(|r| r.split(')').next()) {
                return Ok(inner);
            }
            bail!("garbled header line '{line}'");
        }
    }
    bail!("header attribute '{key}' is missing")
}

fn template_index(head: &str, template: &str) -> Result<(Vec<f64>, Vec<f64>)> {
    let start = head
        .find(&format!("lu_table_template ({template})"))
        .ok_or_else(|| anyhow!("lu_table_template {template} is missing"))?;
    let body = &head[start..];
    let body = &body[..body.find('}').ok_or_else(|| anyhow!("lu_table_template {template} is not closed"))?];
    let index = |key: &str| -> Result<Vec<f64>> {
        let raw = complex_attr(body, key)?.trim().trim_matches('"');
        raw.split(',')
            .map(|v| v.trim().parse::<f64>().map_err(|_| anyhow!("garbled {key} of {template}: {raw}")))
            .collect()
    };
    Ok((index("index_1")?, index("index_2")?))
}

#[cfg(test)]
mod tests {
    use super::*;

    const HEADER: &str = r#"library (demo) {
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (CONSTRAINT_4x4) {
    index_1 ("0.0186, 0.51636, 1.263, 2.5074");
    index_2 ("0.0186, 0.51636, 1.263, 2.5074");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (x) {
"#;

    #[test]
    fn header_reads_units_thresholds_and_indexes() {
        let header = parse_header(HEADER).unwrap();
        assert_eq!(header.library, "demo");
        assert_eq!(header.nom_voltage, 1.2);
        assert_eq!(header.capacitive_load_unit, (1.0, "pf".to_string()));
        assert_eq!(header.delay_index.0.len(), 7);
        assert_eq!(header.delay_index.1[6], 0.3);
        assert_eq!(header.constraint_index.0[1], 0.51636);
    }

    #[test]
    fn garbled_header_line_fails() {
        let text = HEADER.replace("nom_voltage : 1.2;", "nom_voltage : 1.2V;");
        let err = parse_header(&text).unwrap_err();
        assert!(err.to_string().contains("nom_voltage"), "{err}");
        let text = HEADER.replace("  nom_temperature : 25;\n", "");
        assert!(parse_header(&text).unwrap_err().to_string().contains("nom_temperature"));
        let text = HEADER.replace("0.0966,", "0.09x66,");
        assert!(parse_header(&text).is_err());
    }

    #[test]
    fn wrong_kit_name_fails() {
        let err = Kit::open(None, "nokit").unwrap_err();
        assert!(err.to_string().contains("nokit"), "{err}");
    }

    #[test]
    fn missing_cell_name_fails_and_names_it() {
        let list = "sg13g2_dfrbp_1\nsg13g2_dlhq_1\n";
        check_cell_list(list, ["sg13g2_dfrbp_1"]).unwrap();
        let err = check_cell_list(list, ["sg13g2_dfrbp_1", "sg13g2_dfrbp_9"]).unwrap_err();
        assert!(err.to_string().contains("sg13g2_dfrbp_9"), "{err}");
    }

    #[test]
    fn subcircuit_ports_and_nodes() {
        let text = ".subckt inv_demo Y A VDD VSS\nXN0 Y A VSS VSS sg13_lv_nmos w=1u l=0.13u\nXP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n";
        let (ports, nodes) = subckt(text, "inv_demo").unwrap();
        assert_eq!(ports, ["Y", "A", "VDD", "VSS"]);
        assert!(nodes.contains("Y") && !nodes.contains("net4"));
        assert!(subckt(text, "nand_demo").is_err());
        assert!(subckt(".subckt inv_demo Y A\n", "inv_demo").is_err());
    }

    #[test]
    fn lef_area_of_named_macro() {
        let text = "MACRO a\n  SIZE 1 BY 2 ;\nEND a\nMACRO b\n  SIZE 13.92 BY 3.78 ;\nEND b\n";
        assert!((lef_area(text, "b").unwrap() - 13.92 * 3.78).abs() < 1e-12);
        assert!(lef_area(text, "c").is_err());
        assert!(lef_area("MACRO c\n SIZE 1 BY x ;\nEND c\n", "c").is_err());
    }

    #[test]
    fn installed_kit_reads() {
        let kit = Kit::open(None, KIT_NAME).expect("the kit must be installed for the tests");
        kit.check_cells(["sg13g2_dfrbp_1", "sg13g2_dlhq_1"]).unwrap();
        assert_eq!(kit.subckt_ports("sg13g2_dfrbp_1").unwrap(), ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"]);
        assert!(kit.subckt_nodes("sg13g2_dfrbp_1").unwrap().contains("net6"));
        let header = kit.liberty_header("sg13g2_stdcell_typ_1p20V_25C").unwrap();
        assert_eq!((header.nom_voltage, header.nom_temperature), (1.2, 25.0));
    }
}
