//! SPICE deck templates. A placeholder is `{{name}}`, and single braces stay
//! for ngspice's own parameter expressions.

use crate::cell::{Cell, Direction};
use crate::corner::Corner;
use anyhow::{bail, Result};
use std::collections::BTreeMap;

pub type Vars = BTreeMap<String, String>;

pub fn render(template: &str, vars: &Vars) -> Result<String> {
    let mut out = String::with_capacity(template.len() + 256);
    let mut rest = template;
    while let Some(start) = rest.find("{{") {
        out.push_str(&rest[..start]);
        let after = &rest[start + 2..];
        let Some(end) = after.find("}}") else {
            bail!("unterminated placeholder in template near '{}'", snippet(&rest[start..]));
        };
        let key = after[..end].trim();
        match vars.get(key) {
            Some(value) => out.push_str(value),
            None => bail!("template placeholder '{{{{{key}}}}}' has no value"),
        }
        rest = &after[end + 2..];
    }
    out.push_str(rest);
    Ok(out)
}

fn snippet(text: &str) -> &str {
    let end = text.char_indices().nth(40).map(|(i, _)| i).unwrap_or(text.len());
    &text[..end]
}

/// A time or voltage as ngspice reads it back to the last bit. Rust prints
/// the shortest form that round-trips, which is what a base time needs.
pub fn num(value: f64) -> String {
    assert!(value.is_finite(), "non-finite value rendered into a deck");
    format!("{value:e}")
}

pub fn vars(pairs: &[(&str, String)]) -> Vars {
    pairs.iter().map(|(k, v)| (k.to_string(), v.clone())).collect()
}

/// Placeholders that the delay and capacitance decks share.
pub fn corner_vars(cell: &Cell, corner: &Corner) -> Vars {
    vars(&[
        ("cell", cell.name.clone()),
        ("corner", corner.name.clone()),
        ("section", corner.section.clone()),
        ("vdd", num(corner.vdd())),
        ("temp", num(corner.temp())),
    ])
}

/// One instance for each entry of `loaded` (an output name, or none), with every
/// output on a node of its own.
pub fn instances(cell: &Cell, loaded: &[Option<&str>]) -> String {
    let mut text = String::new();
    for (number, target) in loaded.iter().enumerate() {
        let nodes: Vec<String> = cell
            .ports
            .iter()
            .map(|port| match cell.pins.iter().find(|p| &p.name == port) {
                Some(pin) if pin.direction == Direction::Output => output_node(&pin.name, number),
                _ => port.clone(),
            })
            .collect();
        text.push_str(&format!("X{number} {} {}\n", nodes.join(" "), cell.name));
        if let Some(pin) = target {
            text.push_str(&format!("Cload{number} {} 0 {{load}}\n", output_node(pin, number)));
        }
    }
    text
}

pub fn output_node(pin: &str, instance: usize) -> String {
    format!("{pin}_{instance}")
}

/// Lower-case result-name stem of a pin.
pub fn stem(pin: &str) -> String {
    pin.to_ascii_lowercase()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fills_placeholders_and_keeps_spice_braces() {
        let text = render("V1 a 0 PWL(0 0 {{t}} 1) td={toff}\n", &vars(&[("t", "1e-9".into())])).unwrap();
        assert_eq!(text, "V1 a 0 PWL(0 0 1e-9 1) td={toff}\n");
    }

    #[test]
    fn placeholder_without_value_fails() {
        let err = render("x {{nothere}}", &Vars::new()).unwrap_err();
        assert!(err.to_string().contains("nothere"));
    }

    #[test]
    fn unterminated_placeholder_fails() {
        assert!(render("x {{open", &Vars::new()).is_err());
    }

    #[test]
    fn one_instance_per_output_each_loaded_alone() {
        let cell = crate::cell::tests::dfrbp_cell();
        let text = instances(&cell, &[Some("Q"), Some("Q_N")]);
        assert_eq!(
            text,
            "X0 Q_0 Q_N_0 CLK D RESET_B VDD VSS sg13g2_dfrbp_1\nCload0 Q_0 0 {load}\nX1 Q_1 Q_N_1 CLK D RESET_B VDD VSS sg13g2_dfrbp_1\nCload1 Q_N_1 0 {load}\n"
        );
        assert_eq!(instances(&cell, &[None]), "X0 Q_0 Q_N_0 CLK D RESET_B VDD VSS sg13g2_dfrbp_1\n");
    }

    #[test]
    fn base_time_survives_rendering() {
        let base = 2.9e-9 - 9.228024482727e-12;
        let text = num(base);
        assert_eq!(text.parse::<f64>().unwrap(), base);
        assert_eq!(num(1e-17).parse::<f64>().unwrap(), 1e-17);
    }
}
