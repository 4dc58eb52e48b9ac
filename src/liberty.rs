//! The Liberty writer, one library per cell and corner.

use crate::arc::{Arc, PinCap, Role};
use crate::cell::{Cell, Direction, Edge, Kind};
use crate::kit::LibHeader;
use anyhow::{anyhow, ensure, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write;

pub struct LibraryInput<'a> {
    pub header: &'a LibHeader,
    pub corner: &'a str,
    pub cell: &'a Cell,
    pub caps: &'a BTreeMap<String, PinCap>,
    pub arcs: &'a [Arc],
    pub run_id: &'a str,
    /// run configuration the library was built from (ci/sample.toml)
    pub config: &'a str,
}

/// A Liberty number with six significant digits, or an error for NaN and infinity.
pub fn number(value: f64) -> Result<String> {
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

fn check_arc(arc: &Arc) -> Result<()> {
    let label = format!("{} from {}", arc.pin, arc.related_pin);
    check_index(&format!("index_1 of {label}"), &arc.index_1)?;
    check_index(&format!("index_2 of {label}"), &arc.index_2)?;
    arc.check_shape()?;
    arc.timing_type()?;
    for (quantity, table) in &arc.tables {
        let name = quantity.liberty_name();
        for (row, values) in table.iter().enumerate() {
            for value in values {
                number(*value).with_context(|| format!("{name} of {label}, row {row}"))?;
            }
        }
    }
    Ok(())
}

/// Next-state function of a flip-flop. SCE and SCD are the kit's scan enable and
/// scan data pins.
fn next_state(cell: &Cell) -> String {
    let has = |name: &str| cell.pins.iter().any(|p| p.name == name);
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
fn storage_group(cell: &Cell) -> String {
    let mut text = String::new();
    match cell.kind {
        Kind::Flipflop => {
            text.push_str("    ff (IQ,IQN) {\n");
            let _ = writeln!(text, "      clocked_on : \"{}\";", level(&cell.clock, cell.capture == Edge::Rise));
            let _ = writeln!(text, "      next_state : \"{}\";", next_state(cell));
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
    if cell.inputs().any(|p| p.name == "SET_B") {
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

/// One lu_table_template and the arcs it serves.
struct Template<'a> {
    name: String,
    variables: (&'static str, &'static str),
    index_1: &'a [f64],
    index_2: &'a [f64],
}

impl Template<'_> {
    fn serves(&self, arc: &Arc) -> bool {
        arc.variables() == self.variables && arc.index_1 == self.index_1 && arc.index_2 == self.index_2
    }
}

/// The largest transition that the arcs index for an input pin.
fn largest_transition(arcs: &[Arc], pin: &str) -> Option<f64> {
    arcs.iter()
        .filter_map(|a| match a.role {
            Role::Delay if a.related_pin == pin => a.index_1.last(),
            Role::Delay => None,
            _ if a.pin == pin => a.index_1.last(),
            _ if a.related_pin == pin => a.index_2.last(),
            _ => None,
        })
        .copied()
        .reduce(f64::max)
}

fn timing_group(out: &mut String, arc: &Arc, template: &str) -> Result<()> {
    out.push_str("      timing () {\n");
    let _ = writeln!(out, "        related_pin : \"{}\";", arc.related_pin);
    if let Some(sense) = arc.timing_sense {
        let _ = writeln!(out, "        timing_sense : {sense};");
    }
    let _ = writeln!(out, "        timing_type : {};", arc.timing_type()?);
    for (quantity, table) in &arc.tables {
        table_group(out, quantity.liberty_name(), template, table)?;
    }
    out.push_str("      }\n");
    Ok(())
}

pub fn write_library(input: &LibraryInput) -> Result<String> {
    let header = input.header;
    let cell = input.cell;
    let arcs = input.arcs;

    // every arc checked and tied to a pin
    for arc in arcs {
        check_arc(arc).with_context(|| format!("{} at {}", cell.name, input.corner))?;
        for pin in [&arc.pin, &arc.related_pin] {
            ensure!(cell.pins.iter().any(|p| &p.name == pin), "{}: arc pin '{pin}' is not a signal pin of the cell", cell.name);
        }
    }
    for pin in cell.outputs() {
        ensure!(
            arcs.iter().any(|a| a.pin == pin.name && a.role == Role::Delay),
            "{}: output {} has no delay arc",
            cell.name,
            pin.name
        );
    }

    // one template per distinct index and pair of variables
    let mut templates: Vec<Template> = Vec::new();
    for arc in arcs {
        if !templates.iter().any(|t| t.serves(arc)) {
            let kind = if arc.role == Role::Delay { "delay" } else { "constraint" };
            let mut name = format!("resfit_{kind}_{}x{}", arc.index_1.len(), arc.index_2.len());
            if templates.iter().any(|t| t.name == name) {
                name = format!("{name}_{}", templates.len());
            }
            templates.push(Template { name, variables: arc.variables(), index_1: &arc.index_1, index_2: &arc.index_2 });
        }
    }
    let template_of = |arc: &Arc| -> &str { &templates.iter().find(|t| t.serves(arc)).expect("template collected above").name };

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

    for template in &templates {
        let _ = writeln!(out, "  lu_table_template ({}) {{", template.name);
        let _ = writeln!(out, "    variable_1 : {};", template.variables.0);
        let _ = writeln!(out, "    variable_2 : {};", template.variables.1);
        let _ = writeln!(out, "    index_1 (\"{}\");", list(template.index_1)?);
        let _ = writeln!(out, "    index_2 (\"{}\");", list(template.index_2)?);
        out.push_str("  }\n");
    }

    // cell
    let _ = writeln!(out, "  cell ({}) {{", cell.name);
    let _ = writeln!(out, "    area : {};", number(cell.area)?);
    out.push_str(&storage_group(cell));
    for pin in &cell.pins {
        let _ = writeln!(out, "    pin ({}) {{", pin.name);
        match pin.direction {
            Direction::Input => {
                out.push_str("      direction : input;\n");
                if pin.name == cell.clock {
                    out.push_str("      clock : true;\n");
                }
                let cap = input.caps.get(&pin.name).ok_or_else(|| anyhow!("{}: input {} has no measured capacitance", cell.name, pin.name))?;
                for value in [cap.rise, cap.fall] {
                    ensure!(value.is_finite() && value > 0.0, "{}: capacitance {value} of {} is not a positive number", cell.name, pin.name);
                }
                let _ = writeln!(out, "      capacitance : {};", number((cap.rise + cap.fall) / 2.0)?);
                let _ = writeln!(out, "      rise_capacitance : {};", number(cap.rise)?);
                let _ = writeln!(out, "      fall_capacitance : {};", number(cap.fall)?);
                if let Some(largest) = largest_transition(arcs, &pin.name) {
                    let _ = writeln!(out, "      max_transition : {};", number(largest)?);
                }
            }
            Direction::Output => {
                out.push_str("      direction : output;\n");
                let _ = writeln!(out, "      function : \"{}\";", if pin.inverted { "IQN" } else { "IQ" });
                let loads = arcs.iter().filter(|a| a.pin == pin.name && a.role == Role::Delay).filter_map(|a| a.index_2.last().copied());
                if let Some(largest) = loads.reduce(f64::max) {
                    let _ = writeln!(out, "      max_capacitance : {};", number(largest)?);
                }
            }
        }
        for arc in arcs.iter().filter(|a| a.pin == pin.name) {
            timing_group(&mut out, arc, template_of(arc))?;
        }
        out.push_str("    }\n");
    }
    out.push_str("  }\n}\n");
    Ok(out)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;
    use crate::arc::Quantity;
    use crate::cell::tests::dfrbp_cell;
    use crate::corner::tests::typ_header;
    use crate::stimulus::tests::{dlhq_cell, dllrq_cell};

    const DELAY_TABLES: [Quantity; 4] = [Quantity::CellRise, Quantity::RiseTransition, Quantity::CellFall, Quantity::FallTransition];

    /// Value of table `t` of output `p` at (row, column), with a digit for each.
    fn code(p: usize, t: usize, row: usize, column: usize) -> f64 {
        1.0 + p as f64 * 0.5 + t as f64 * 0.1 + row as f64 * 0.01 + column as f64 * 0.001
    }

    fn delay_arc(p: usize, pin: &str) -> Arc {
        let table = |t: usize| (0..2).map(|r| (0..3).map(|c| code(p, t, r, c)).collect()).collect();
        Arc {
            pin: pin.into(),
            related_pin: "CLK".into(),
            role: Role::Delay,
            related_edge: Some(Edge::Rise),
            timing_sense: Some("non_unate"),
            index_1: vec![0.01, 0.1],
            index_2: vec![0.001, 0.01, 0.1],
            tables: DELAY_TABLES.iter().enumerate().map(|(t, q)| (*q, table(t))).collect(),
        }
    }

    pub(crate) fn pin_caps() -> BTreeMap<String, PinCap> {
        let mut caps = BTreeMap::new();
        caps.insert("CLK".to_string(), PinCap { rise: 0.0031, fall: 0.0033 });
        caps.insert("D".to_string(), PinCap { rise: 0.0017, fall: 0.0018 });
        caps.insert("RESET_B".to_string(), PinCap { rise: 0.0041, fall: 0.0043 });
        caps
    }

    pub(crate) fn delay_arcs() -> Vec<Arc> {
        vec![delay_arc(0, "Q"), delay_arc(1, "Q_N")]
    }

    fn write(caps: &BTreeMap<String, PinCap>, arcs: &[Arc]) -> Result<String> {
        let cell = dfrbp_cell();
        let header = typ_header();
        write_library(&LibraryInput {
            header: &header,
            corner: "typ",
            cell: &cell,
            caps,
            arcs,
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
        let text = write(&pin_caps(), &delay_arcs()).unwrap();
        for (p, pin) in ["Q", "Q_N"].iter().enumerate() {
            for (t, table) in DELAY_TABLES.iter().map(|q| q.liberty_name()).enumerate() {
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
        let text = write(&pin_caps(), &delay_arcs()).unwrap();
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
        let mut arcs = delay_arcs();
        arcs[1].tables[3].1[1][2] = f64::NAN;
        let err = write(&pin_caps(), &arcs).unwrap_err();
        assert!(format!("{err:#}").contains("fall_transition of Q_N"), "{err:#}");
    }

    #[test]
    fn missing_table_fails() {
        let mut arcs = delay_arcs();
        arcs[0].tables[2].1.clear();
        assert!(format!("{:#}", write(&pin_caps(), &arcs).unwrap_err()).contains("cell_fall of Q"));
        arcs[0].tables.remove(2);
        assert!(format!("{:#}", write(&pin_caps(), &arcs).unwrap_err()).contains("cell_fall of Q from CLK is missing"));
    }

    #[test]
    fn transposed_table_fails() {
        let mut arcs = delay_arcs();
        let table = &arcs[0].tables[0].1;
        arcs[0].tables[0].1 = (0..3).map(|c| (0..2).map(|r| table[r][c]).collect()).collect();
        assert!(write(&pin_caps(), &arcs).is_err());
    }

    #[test]
    fn missing_arc_or_capacitance_fails() {
        let mut arcs = delay_arcs();
        arcs.pop();
        assert!(write(&pin_caps(), &arcs).unwrap_err().to_string().contains("Q_N has no delay arc"));
        let mut caps = pin_caps();
        caps.remove("RESET_B");
        assert!(write(&caps, &delay_arcs()).unwrap_err().to_string().contains("RESET_B has no measured capacitance"));
    }

    #[test]
    fn setup_arc_lands_on_the_data_pin_with_its_own_template() {
        let setup = Arc {
            pin: "D".into(),
            related_pin: "CLK".into(),
            role: Role::Setup,
            related_edge: Some(Edge::Rise),
            timing_sense: None,
            index_1: vec![0.02, 0.3],
            index_2: vec![0.05, 0.5, 0.9],
            tables: vec![
                (Quantity::RiseConstraint, vec![vec![0.11, 0.12, 0.13], vec![0.21, 0.22, 0.23]]),
                (Quantity::FallConstraint, vec![vec![0.31, 0.32, 0.33], vec![0.41, 0.42, 0.43]]),
            ],
        };
        let mut arcs = delay_arcs();
        arcs.push(setup.clone());
        let text = write(&pin_caps(), &arcs).unwrap();
        assert!(text.contains(
            "  lu_table_template (resfit_constraint_2x3) {\n    variable_1 : constrained_pin_transition;\n    variable_2 : related_pin_transition;\n    index_1 (\"0.02, 0.3\");\n    index_2 (\"0.05, 0.5, 0.9\");\n"
        ));
        let data = &text[text.find("pin (D) {").unwrap()..text.find("pin (RESET_B) {").unwrap()];
        assert!(data.contains("      max_transition : 0.3;\n      timing () {\n        related_pin : \"CLK\";\n        timing_type : setup_rising;\n        rise_constraint (resfit_constraint_2x3) {\n"), "{data}");
        assert_eq!(read_table(&text, "D", "fall_constraint"), vec![vec![0.31, 0.32, 0.33], vec![0.41, 0.42, 0.43]]);
        // the clock's largest transition is the larger of its delay and constraint indexes
        let clock = &text[text.find("pin (CLK) {").unwrap()..text.find("pin (D) {").unwrap()];
        assert!(clock.contains("max_transition : 0.9;"), "{clock}");

        let mut swapped = setup;
        swapped.role = Role::Hold;
        swapped.related_edge = None;
        arcs.push(swapped);
        assert!(format!("{:#}", write(&pin_caps(), &arcs).unwrap_err()).contains("needs the edge of CLK"));
    }

    /// The opening arc from GATE_N falling and the D to Q arc of a dllrq-like latch,
    /// on two indexes of the same size.
    fn latch_arcs() -> Vec<Arc> {
        let mut opening = delay_arc(0, "Q");
        opening.related_pin = "GATE_N".into();
        opening.related_edge = Some(Edge::Fall);
        let mut transparent = delay_arc(1, "Q");
        transparent.related_pin = "D".into();
        transparent.related_edge = None;
        transparent.timing_sense = Some("positive_unate");
        transparent.index_1 = vec![0.02, 0.3];
        vec![opening, transparent]
    }

    fn write_latch(cell: &Cell, arcs: &[Arc]) -> Result<String> {
        let mut caps = BTreeMap::new();
        caps.insert(cell.clock.clone(), PinCap { rise: 0.0021, fall: 0.0023 });
        caps.insert("D".to_string(), PinCap { rise: 0.0015, fall: 0.0016 });
        caps.insert("RESET_B".to_string(), PinCap { rise: 0.0011, fall: 0.0012 });
        let header = typ_header();
        write_library(&LibraryInput { header: &header, corner: "typ", cell, caps: &caps, arcs, run_id: "0123456789ab-sample-RUNDATE", config: "ci/sample.toml" })
    }

    /// The text of the timing group of `pin` related to `related`.
    fn timing_text<'t>(text: &'t str, pin: &str, related: &str) -> &'t str {
        let body = &text[text.find(&format!("pin ({pin}) {{")).unwrap()..];
        let start = body.find(&format!("related_pin : \"{related}\";")).unwrap();
        let body = &body[start..];
        &body[..body.find("\n      }\n").unwrap()]
    }

    #[test]
    fn latch_writes_its_enable_and_both_delay_arcs() {
        let cell = dllrq_cell();
        let text = write_latch(&cell, &latch_arcs()).unwrap();
        assert!(text.contains("    latch (IQ,IQN) {\n      enable : \"!GATE_N\";\n      data_in : \"D\";\n      clear : \"!RESET_B\";\n    }\n"), "{text}");
        assert!(!text.contains("ff ("));
        assert!(text.contains("    pin (GATE_N) {\n      direction : input;\n      clock : true;\n      capacitance : 0.0022;\n"));
        assert_eq!(text.matches("clock : true;").count(), 1);
        assert!(text.contains("    pin (Q) {\n      direction : output;\n      function : \"IQ\";\n"));

        let opening = timing_text(&text, "Q", "GATE_N");
        assert!(opening.contains("timing_sense : non_unate;\n        timing_type : falling_edge;\n        cell_rise (resfit_delay_2x3) {"), "{opening}");
        let transparent = timing_text(&text, "Q", "D");
        assert!(transparent.contains("timing_sense : positive_unate;\n        timing_type : combinational;\n        cell_rise (resfit_delay_2x3_1) {"), "{transparent}");
        assert!(!transparent.contains("edge"), "{transparent}");
        assert!(text.contains("  lu_table_template (resfit_delay_2x3_1) {\n    variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;\n    index_1 (\"0.02, 0.3\");\n"));
        assert!(transparent.contains(&format!("\"{}\"", list(&[code(1, 3, 1, 0), code(1, 3, 1, 1), code(1, 3, 1, 2)]).unwrap())), "{transparent}");

        // each input's largest transition is its own arc's
        let pin_text = |pin: &str| {
            let body = &text[text.find(&format!("pin ({pin}) {{")).unwrap()..];
            body[..body.find("\n    }\n").unwrap()].to_string()
        };
        assert!(pin_text("GATE_N").contains("max_transition : 0.1;"));
        assert!(pin_text("D").contains("max_transition : 0.3;"));
        assert!(!pin_text("RESET_B").contains("max_transition"));
    }

    #[test]
    fn latch_open_while_high_times_the_rising_gate() {
        let cell = dlhq_cell();
        let mut arcs = latch_arcs();
        arcs[0].related_pin = "GATE".into();
        arcs[0].related_edge = Some(Edge::Rise);
        let text = write_latch(&cell, &arcs).unwrap();
        assert!(text.contains("    latch (IQ,IQN) {\n      enable : \"GATE\";\n      data_in : \"D\";\n    }\n"), "{text}");
        assert!(timing_text(&text, "Q", "GATE").contains("timing_type : rising_edge;"));
        assert!(!text.contains("RESET_B"));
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
