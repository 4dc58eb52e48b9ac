//! Liberty writer: one library per cell and corner.

use crate::arcs::{signal_pins, CellTiming, DelayArc, Direction, Pin};
use crate::config::{Cell, Edge, Kind};
use crate::kit::LibHeader;
use anyhow::{anyhow, ensure, Context, Result};
use std::fmt::Write;

pub struct LibraryInput<'a> {
    pub header: &'a LibHeader,
    pub corner: &'a str,
    pub cell: &'a Cell,
    /// port order of the kit subcircuit
    pub ports: &'a [String],
    pub area: f64,
    pub timing: &'a CellTiming,
    pub run_id: &'a str,
    /// run configuration the library was built from (ci/sample.toml)
    pub config: &'a str,
}

/// A Liberty number with six significant digits, or an error for NaN and infinity.
fn number(value: f64) -> Result<String> {
    ensure!(value.is_finite(), "non-finite value {value} in a Liberty table or attribute");
    if value == 0.0 {
        return Ok("0".to_string());
    }
    let scientific = format!("{value:.5e}");
    let (mantissa, exponent) = scientific.split_once('e').expect("exponent form");
    let exponent: i32 = exponent.parse().expect("integer exponent");
    if (-5..6).contains(&exponent) {
        let decimals = (5 - exponent).max(0) as usize;
        let text = format!("{value:.decimals$}");
        let text = if text.contains('.') { text.trim_end_matches('0').trim_end_matches('.').to_string() } else { text };
        Ok(text)
    } else {
        let mantissa = mantissa.trim_end_matches('0').trim_end_matches('.');
        Ok(format!("{mantissa}e{exponent}"))
    }
}

fn list(values: &[f64]) -> Result<String> {
    Ok(values.iter().map(|v| number(*v)).collect::<Result<Vec<_>>>()?.join(", "))
}

fn check_index(name: &str, index: &[f64]) -> Result<()> {
    ensure!(!index.is_empty(), "{name} is empty");
    for pair in index.windows(2) {
        ensure!(pair[0] < pair[1], "{name} is not strictly increasing ({} then {})", pair[0], pair[1]);
    }
    for value in index {
        number(*value).with_context(|| format!("in {name}"))?;
    }
    Ok(())
}

fn check_arc(arc: &DelayArc) -> Result<()> {
    let label = format!("{} from {}", arc.pin, arc.related_pin);
    check_index(&format!("index_1 of {label}"), &arc.index_1)?;
    check_index(&format!("index_2 of {label}"), &arc.index_2)?;
    for (name, table) in tables(arc) {
        ensure!(
            table.len() == arc.index_1.len(),
            "{name} of {label} has {} rows for {} input transitions",
            table.len(),
            arc.index_1.len()
        );
        for (row, values) in table.iter().enumerate() {
            ensure!(
                values.len() == arc.index_2.len(),
                "{name} of {label}, row {row}, has {} values for {} loads",
                values.len(),
                arc.index_2.len()
            );
            for value in values {
                number(*value).with_context(|| format!("{name} of {label}, row {row}"))?;
            }
        }
    }
    Ok(())
}

fn tables(arc: &DelayArc) -> [(&'static str, &Vec<Vec<f64>>); 4] {
    [
        ("cell_rise", &arc.cell_rise),
        ("rise_transition", &arc.rise_transition),
        ("cell_fall", &arc.cell_fall),
        ("fall_transition", &arc.fall_transition),
    ]
}

/// Next-state function of a flip-flop. SCE and SCD are the kit's scan enable and
/// scan data pins.
fn next_state(cell: &Cell, pins: &[Pin]) -> String {
    let has = |name: &str| pins.iter().any(|p| p.name == name);
    if has("SCE") && has("SCD") {
        format!("(SCE*SCD)+(!SCE*{})", cell.data)
    } else {
        cell.data.clone()
    }
}

fn level(pin: &str, active_high: bool) -> String {
    if active_high {
        pin.to_string()
    } else {
        format!("!{pin}")
    }
}

/// The storage group: `ff` for a flip-flop, `latch` for a latch. The set pin is the
/// kit's active-low SET_B where the cell has one.
fn storage_group(cell: &Cell, pins: &[Pin]) -> String {
    let mut text = String::new();
    match cell.kind {
        Kind::Flipflop => {
            text.push_str("    ff (IQ,IQN) {\n");
            let _ = writeln!(text, "      clocked_on : \"{}\";", level(&cell.clock, cell.capture == Edge::Rise));
            let _ = writeln!(text, "      next_state : \"{}\";", next_state(cell, pins));
        }
        Kind::Latch => {
            text.push_str("    latch (IQ,IQN) {\n");
            let _ = writeln!(text, "      enable : \"{}\";", level(&cell.clock, cell.capture == Edge::Fall));
            let _ = writeln!(text, "      data_in : \"{}\";", cell.data);
        }
    }
    if let Some(reset) = &cell.reset {
        let _ = writeln!(text, "      clear : \"{}\";", level(&reset.pin, reset.active != 0));
    }
    if pins.iter().any(|p| p.name == "SET_B" && p.direction == Direction::Input) {
        text.push_str("      preset : \"!SET_B\";\n");
    }
    text.push_str("    }\n");
    text
}

fn table_group(out: &mut String, name: &str, template: &str, table: &[Vec<f64>]) -> Result<()> {
    let _ = writeln!(out, "        {name} ({template}) {{");
    out.push_str("          values ( \\\n");
    for (row, values) in table.iter().enumerate() {
        let end = if row + 1 == table.len() { " \\\n" } else { ", \\\n" };
        let _ = write!(out, "            \"{}\"{end}", list(values)?);
    }
    out.push_str("          );\n        }\n");
    Ok(())
}

pub fn write_library(input: &LibraryInput) -> Result<String> {
    let header = input.header;
    let cell = input.cell;
    let timing = input.timing;
    let pins = signal_pins(cell, input.ports)?;
    ensure!(input.area.is_finite() && input.area > 0.0, "{}: area {} is not a positive number", cell.name, input.area);

    // every arc checked and tied to a pin
    for arc in &timing.arcs {
        check_arc(arc).with_context(|| format!("{} at {}", cell.name, input.corner))?;
        for pin in [&arc.pin, &arc.related_pin] {
            ensure!(pins.iter().any(|p| &p.name == pin), "{}: arc pin '{pin}' is not a signal pin of the cell", cell.name);
        }
    }
    for pin in pins.iter().filter(|p| p.direction == Direction::Output) {
        ensure!(timing.arcs.iter().any(|a| a.pin == pin.name), "{}: output {} has no delay arc", cell.name, pin.name);
    }

    // one template per distinct index
    let mut templates: Vec<(String, &[f64], &[f64])> = Vec::new();
    for arc in &timing.arcs {
        if !templates.iter().any(|(_, a, b)| *a == arc.index_1.as_slice() && *b == arc.index_2.as_slice()) {
            let mut name = format!("resfit_delay_{}x{}", arc.index_1.len(), arc.index_2.len());
            if templates.iter().any(|(n, _, _)| *n == name) {
                name = format!("{name}_{}", templates.len());
            }
            templates.push((name, &arc.index_1, &arc.index_2));
        }
    }
    let template_of = |arc: &DelayArc| -> &str {
        &templates
            .iter()
            .find(|(_, a, b)| *a == arc.index_1.as_slice() && *b == arc.index_2.as_slice())
            .expect("template collected above")
            .0
    };

    let mut out = String::new();
    let _ = writeln!(out, "/* Generated by resfit from {}, run {}. */", input.config, input.run_id);
    let _ = writeln!(out, "library (resfit_{}_{}) {{", cell.name, input.corner);

    // units and thresholds of the kit header
    out.push_str("  delay_model : table_lookup;\n");
    for (key, value) in [
        ("time_unit", &header.time_unit),
        ("voltage_unit", &header.voltage_unit),
        ("current_unit", &header.current_unit),
        ("pulling_resistance_unit", &header.pulling_resistance_unit),
        ("leakage_power_unit", &header.leakage_power_unit),
    ] {
        let _ = writeln!(out, "  {key} : \"{value}\";");
    }
    let (cap_value, cap_unit) = &header.capacitive_load_unit;
    let _ = writeln!(out, "  capacitive_load_unit ({},{cap_unit});", number(*cap_value)?);
    for (key, value) in [
        ("nom_process", header.nom_process),
        ("nom_temperature", header.nom_temperature),
        ("nom_voltage", header.nom_voltage),
        ("input_threshold_pct_rise", header.input_threshold_pct_rise),
        ("input_threshold_pct_fall", header.input_threshold_pct_fall),
        ("output_threshold_pct_rise", header.output_threshold_pct_rise),
        ("output_threshold_pct_fall", header.output_threshold_pct_fall),
        ("slew_lower_threshold_pct_rise", header.slew_lower_threshold_pct_rise),
        ("slew_lower_threshold_pct_fall", header.slew_lower_threshold_pct_fall),
        ("slew_upper_threshold_pct_rise", header.slew_upper_threshold_pct_rise),
        ("slew_upper_threshold_pct_fall", header.slew_upper_threshold_pct_fall),
        ("slew_derate_from_library", header.slew_derate_from_library),
    ] {
        let _ = writeln!(out, "  {key} : {};", number(value)?);
    }
    let _ = writeln!(out, "  operating_conditions ({}) {{", input.corner);
    let _ = writeln!(out, "    process : {};", number(header.nom_process)?);
    let _ = writeln!(out, "    temperature : {};", number(header.nom_temperature)?);
    let _ = writeln!(out, "    voltage : {};", number(header.nom_voltage)?);
    out.push_str("  }\n");
    let _ = writeln!(out, "  default_operating_conditions : {};", input.corner);

    for (name, index_1, index_2) in &templates {
        let _ = writeln!(out, "  lu_table_template ({name}) {{");
        out.push_str("    variable_1 : input_net_transition;\n");
        out.push_str("    variable_2 : total_output_net_capacitance;\n");
        let _ = writeln!(out, "    index_1 (\"{}\");", list(index_1)?);
        let _ = writeln!(out, "    index_2 (\"{}\");", list(index_2)?);
        out.push_str("  }\n");
    }

    // cell
    let _ = writeln!(out, "  cell ({}) {{", cell.name);
    let _ = writeln!(out, "    area : {};", number(input.area)?);
    out.push_str(&storage_group(cell, &pins));
    for pin in &pins {
        let _ = writeln!(out, "    pin ({}) {{", pin.name);
        match pin.direction {
            Direction::Input => {
                out.push_str("      direction : input;\n");
                if pin.name == cell.clock {
                    out.push_str("      clock : true;\n");
                }
                let cap = timing
                    .pin_caps
                    .get(&pin.name)
                    .ok_or_else(|| anyhow!("{}: input {} has no measured capacitance", cell.name, pin.name))?;
                for value in [cap.rise, cap.fall] {
                    ensure!(value.is_finite() && value > 0.0, "{}: capacitance {value} of {} is not a positive number", cell.name, pin.name);
                }
                let _ = writeln!(out, "      capacitance : {};", number((cap.rise + cap.fall) / 2.0)?);
                let _ = writeln!(out, "      rise_capacitance : {};", number(cap.rise)?);
                let _ = writeln!(out, "      fall_capacitance : {};", number(cap.fall)?);
                let slews = timing.arcs.iter().filter(|a| a.related_pin == pin.name).filter_map(|a| a.index_1.last().copied());
                if let Some(largest) = slews.reduce(f64::max) {
                    let _ = writeln!(out, "      max_transition : {};", number(largest)?);
                }
            }
            Direction::Output => {
                out.push_str("      direction : output;\n");
                let _ = writeln!(out, "      function : \"{}\";", if pin.inverted { "IQN" } else { "IQ" });
                let loads = timing.arcs.iter().filter(|a| a.pin == pin.name).filter_map(|a| a.index_2.last().copied());
                if let Some(largest) = loads.reduce(f64::max) {
                    let _ = writeln!(out, "      max_capacitance : {};", number(largest)?);
                }
                for arc in timing.arcs.iter().filter(|a| a.pin == pin.name) {
                    out.push_str("      timing () {\n");
                    let _ = writeln!(out, "        related_pin : \"{}\";", arc.related_pin);
                    let _ = writeln!(out, "        timing_sense : {};", arc.timing_sense);
                    let _ = writeln!(out, "        timing_type : {};", arc.timing_type);
                    for (name, table) in tables(arc) {
                        table_group(&mut out, name, template_of(arc), table)?;
                    }
                    out.push_str("      }\n");
                }
            }
        }
        out.push_str("    }\n");
    }
    out.push_str("  }\n}\n");
    Ok(out)
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::arcs::PinCap;
    use std::collections::BTreeMap;

    const CELL: &str = r#"
        name = "sg13g2_dfrbp_1"
        kind = "flipflop"
        clock = "CLK"
        capture = "rise"
        data = "D"
        output = "Q"
        storage = ["net4", "net6"]
        tied = { RESET_B = 1 }
        reset = { pin = "RESET_B", active = 0 }
        start = { rise = ["reset", "capture"], fall = ["reset", "capture"] }
    "#;

    fn ports() -> Vec<String> {
        ["Q", "Q_N", "CLK", "D", "RESET_B", "VDD", "VSS"].iter().map(|p| p.to_string()).collect()
    }

    fn header() -> LibHeader {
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
            delay_index: (vec![0.01, 0.1], vec![0.001, 0.01, 0.1]),
            constraint_index: (vec![0.01, 0.1], vec![0.01, 0.1]),
        }
    }

    /// Value of table `t` of output `p` at (row, column): every digit names one of them.
    fn code(p: usize, t: usize, row: usize, column: usize) -> f64 {
        1.0 + p as f64 * 0.5 + t as f64 * 0.1 + row as f64 * 0.01 + column as f64 * 0.001
    }

    fn timing() -> CellTiming {
        let arc = |p: usize, pin: &str| {
            let table = |t: usize| (0..2).map(|r| (0..3).map(|c| code(p, t, r, c)).collect()).collect();
            DelayArc {
                pin: pin.into(),
                related_pin: "CLK".into(),
                timing_type: "rising_edge".into(),
                timing_sense: "non_unate".into(),
                index_1: vec![0.01, 0.1],
                index_2: vec![0.001, 0.01, 0.1],
                cell_rise: table(0),
                rise_transition: table(1),
                cell_fall: table(2),
                fall_transition: table(3),
            }
        };
        let mut pin_caps = BTreeMap::new();
        pin_caps.insert("CLK".to_string(), PinCap { rise: 0.0031, fall: 0.0033 });
        pin_caps.insert("D".to_string(), PinCap { rise: 0.0017, fall: 0.0018 });
        pin_caps.insert("RESET_B".to_string(), PinCap { rise: 0.0041, fall: 0.0043 });
        CellTiming { pin_caps, arcs: vec![arc(0, "Q"), arc(1, "Q_N")], runs: 1, core_seconds: 1.0 }
    }

    fn write(timing: &CellTiming) -> Result<String> {
        let cell: Cell = toml::from_str(CELL).unwrap();
        let header = header();
        let ports = ports();
        write_library(&LibraryInput {
            header: &header,
            corner: "typ",
            cell: &cell,
            ports: &ports,
            area: 52.6176,
            timing,
            run_id: "0123456789ab-sample-RUNDATE",
            config: "ci/sample.toml",
        })
    }

    /// Rows of one table group inside one pin group of the written text.
    fn read_table(text: &str, pin: &str, table: &str) -> Vec<Vec<f64>> {
        let start = text.find(&format!("pin ({pin}) {{")).unwrap();
        let body = &text[start..];
        let body = &body[body.find(&format!("{table} (")).unwrap()..];
        let body = &body[..body.find(");").unwrap()];
        body.split('"')
            .skip(1)
            .step_by(2)
            .map(|row| row.split(',').map(|v| v.trim().parse().unwrap()).collect())
            .collect()
    }

    #[test]
    fn every_value_lands_in_its_table_row_and_column() {
        let text = write(&timing()).unwrap();
        for (p, pin) in ["Q", "Q_N"].iter().enumerate() {
            for (t, table) in ["cell_rise", "rise_transition", "cell_fall", "fall_transition"].iter().enumerate() {
                let read = read_table(&text, pin, table);
                assert_eq!(read.len(), 2, "{pin} {table}");
                for (row, values) in read.iter().enumerate() {
                    assert_eq!(values.len(), 3, "{pin} {table}");
                    for (column, value) in values.iter().enumerate() {
                        let expected = code(p, t, row, column);
                        assert!((value - expected).abs() < 1e-9, "{pin} {table} row {row} column {column}: {value} for {expected}");
                    }
                }
            }
        }
    }

    #[test]
    fn header_cell_and_pins_are_written() {
        let text = write(&timing()).unwrap();
        assert!(text.starts_with("/* Generated by resfit from ci/sample.toml, run 0123456789ab-sample-RUNDATE. */\n"));
        assert!(text.contains("library (resfit_sg13g2_dfrbp_1_typ) {"));
        assert!(text.contains("  capacitive_load_unit (1,pf);\n"));
        assert!(text.contains("  nom_voltage : 1.2;\n"));
        assert!(text.contains("  operating_conditions (typ) {\n    process : 1;\n    temperature : 25;\n    voltage : 1.2;\n  }\n"));
        assert!(text.contains("index_1 (\"0.01, 0.1\");"));
        assert!(text.contains("index_2 (\"0.001, 0.01, 0.1\");"));
        assert!(text.contains("    ff (IQ,IQN) {\n      clocked_on : \"CLK\";\n      next_state : \"D\";\n      clear : \"!RESET_B\";\n    }\n"));
        assert!(text.contains("    pin (CLK) {\n      direction : input;\n      clock : true;\n      capacitance : 0.0032;\n      rise_capacitance : 0.0031;\n      fall_capacitance : 0.0033;\n"));
        assert!(text.contains("    pin (Q_N) {\n      direction : output;\n      function : \"IQN\";\n"));
        assert!(!text.contains("VDD") && !text.contains("VSS"));
        assert_eq!(text.matches("timing () {").count(), 2);
    }

    #[test]
    fn nan_in_a_table_fails() {
        let mut timing = timing();
        timing.arcs[1].fall_transition[1][2] = f64::NAN;
        let err = write(&timing).unwrap_err();
        assert!(format!("{err:#}").contains("fall_transition of Q_N"), "{err:#}");
    }

    #[test]
    fn missing_table_fails() {
        let mut timing = timing();
        timing.arcs[0].cell_fall.clear();
        assert!(format!("{:#}", write(&timing).unwrap_err()).contains("cell_fall of Q"));
    }

    #[test]
    fn transposed_table_fails() {
        let mut timing = timing();
        let table = &timing.arcs[0].cell_rise;
        timing.arcs[0].cell_rise = (0..3).map(|c| (0..2).map(|r| table[r][c]).collect()).collect();
        assert!(write(&timing).is_err());
    }

    #[test]
    fn missing_arc_or_capacitance_fails() {
        let mut timing = timing();
        timing.arcs.pop();
        assert!(write(&timing).unwrap_err().to_string().contains("Q_N has no delay arc"));
        let mut timing = self::timing();
        timing.pin_caps.remove("RESET_B");
        assert!(write(&timing).unwrap_err().to_string().contains("RESET_B has no measured capacitance"));
    }

    #[test]
    fn numbers_keep_six_significant_digits() {
        assert_eq!(number(1.0092199999999998).unwrap(), "1.00922");
        assert_eq!(number(0.0037359150000000002).unwrap(), "0.00373592");
        assert_eq!(number(52.6176).unwrap(), "52.6176");
        assert_eq!(number(-40.0).unwrap(), "-40");
        assert_eq!(number(1.5e-7).unwrap(), "1.5e-7");
        assert_eq!(number(999999.7).unwrap(), "1e6");
        assert!(number(f64::INFINITY).is_err());
    }
}
