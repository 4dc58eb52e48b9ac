//! SPICE deck templates. A placeholder is `{{name}}`; single braces stay
//! for ngspice's own parameter expressions.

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

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn fills_placeholders_and_keeps_spice_braces() {
        let text = render("V1 a 0 PWL(0 0 {{t}} 1) td={toff}\n", &vars(&[("t", "1e-9".into())])).unwrap();
        assert_eq!(text, "V1 a 0 PWL(0 0 1e-9 1) td={toff}\n");
    }

    #[test]
    fn missing_value_fails() {
        let err = render("x {{nothere}}", &Vars::new()).unwrap_err();
        assert!(err.to_string().contains("nothere"));
    }

    #[test]
    fn unterminated_placeholder_fails() {
        assert!(render("x {{open", &Vars::new()).is_err());
    }

    #[test]
    fn base_time_survives_rendering() {
        let base = 2.9e-9 - 9.228024482727e-12;
        let text = num(base);
        assert_eq!(text.parse::<f64>().unwrap(), base);
        assert_eq!(num(1e-17).parse::<f64>().unwrap(), 1e-17);
    }
}
