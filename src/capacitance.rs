//! Input pin capacitance as charge over swing.

use crate::arc::PinCap;
use crate::cell::{Cell, Edge};
use crate::corner::Corner;
use crate::deck::{self, num, stem};
use crate::session::{Output, Session};
use crate::stimulus::{build_stimulus, full_ramp};
use anyhow::{ensure, Result};
use std::collections::BTreeMap;
use std::path::Path;

const CAP_TEMPLATE: &str = include_str!("../templates/cap.sp");

/// Time after each input ramp for the cell to settle.
const SETTLE: f64 = 2e-9;

/// Charge delivered into the pin over one transition, divided by the swing, in the
/// capacitance unit. A rising input takes charge in and a falling one gives it back,
/// so a charge of the wrong sign is an error rather than a capacitance.
pub fn charge_over_swing(charge: f64, swing: f64, rising: bool, unit: f64) -> Result<f64> {
    ensure!(charge.is_finite() && swing > 0.0 && unit > 0.0, "garbled pin charge {charge} C over {swing} V");
    let signed = if rising { charge } else { -charge };
    ensure!(signed > 0.0, "pin charge {charge} C has the wrong sign for a {} input", if rising { "rising" } else { "falling" });
    Ok(signed / swing / unit)
}

/// The session that toggles every input in turn, with the pins it measures and
/// whether each one's first toggle rises.
pub struct CapSession {
    pub session: Session,
    pins: Vec<(String, bool)>,
}

pub fn cap_session(cell: &Cell, corner: &Corner, runs: &Path) -> Result<CapSession> {
    let header = &corner.header;
    // After the rising-data start sequence Q = 0, D = 0, the clock is idle and any
    // reset is released. Clocking D = 0 in or asserting the reset leaves the stored
    // state alone there, and D moves the master while its clock leaves it open, so
    // every pin sees its own load and nothing else switches.
    let plan = build_stimulus(cell, Edge::Rise, false)?;
    let quiet = plan.final_levels();
    let ramp = full_ramp(corner, header.delay_index.0[0], true);
    let slot = ramp + SETTLE;
    let toggle = plan.slots as f64 * slot;
    let back = toggle + slot;
    let stop = back + slot;

    let mut sources = String::new();
    let mut toggles = Vec::new();
    let level = |high: bool| if high { "{vdd}".to_string() } else { "0".to_string() };
    let mut edge = |change: &crate::stimulus::Change| {
        let start = change.slot as f64 * slot;
        Ok((num(start), num(start + ramp)))
    };
    for pin in cell.inputs() {
        let mut points = plan.pwl_points(&pin.name, &level, &mut edge)?;
        let on = format!("on_{}", stem(&pin.name));
        let (rest, away) = if quiet[&pin.name] {
            ("{vdd}".to_string(), format!("{{vdd-{on}*vdd}}"))
        } else {
            ("0".to_string(), format!("{{{on}*vdd}}"))
        };
        points.push(format!("{} {rest}", num(toggle)));
        points.push(format!("{} {away}", num(toggle + ramp)));
        points.push(format!("{} {away}", num(back)));
        points.push(format!("{} {rest}", num(back + ramp)));
        sources.push_str(&format!("V{} {} 0 PWL({})\n", pin.name, pin.name, points.join(" ")));
        toggles.push(format!(".param {on}=0"));
    }

    let mut points = String::new();
    let mut pins = Vec::new();
    for pin in cell.inputs() {
        let on = format!("on_{}", stem(&pin.name));
        let name = stem(&pin.name);
        let first_rises = !quiet[&pin.name];
        points.push_str(&format!("\nalterparam {on} = 1\nreset\ntran {} {}\n", num(slot / 200.0), num(stop)));
        points.push_str(&format!("meas tran m_first integ i(V{}) from={} to={}\n", pin.name, num(toggle), num(back)));
        points.push_str(&format!("meas tran m_second integ i(V{}) from={} to={}\n", pin.name, num(back), num(stop)));
        // ngspice counts source current from + to - through the source, so the
        // charge delivered into the pin is the negative integral.
        points.push_str("let first = -m_first\nlet second = -m_second\n");
        points.push_str(&format!("echo \"{name}_charge_first = $&first\"\necho \"{name}_charge_second = $&second\"\n"));
        points.push_str(&format!("alterparam {on} = 0\n"));
        pins.push((pin.name.clone(), first_rises));
    }

    let mut vars = deck::corner_vars(cell, corner);
    vars.insert("toggles".into(), toggles.join("\n"));
    vars.insert("sources".into(), sources);
    vars.insert("instances".into(), deck::instances(cell, &[None]));
    vars.insert("points".into(), points);
    let text = deck::render(CAP_TEMPLATE, &vars)?;
    let name = format!("cap_{}_{}", cell.name, corner.name);
    Ok(CapSession { session: Session::new(runs, &name, text), pins })
}

impl CapSession {
    /// Rise and fall capacitance of every input, from the session's output.
    pub fn read_caps(&self, corner: &Corner, output: &Output) -> Result<BTreeMap<String, PinCap>> {
        let vdd = corner.vdd();
        let mut caps = BTreeMap::new();
        for (pin, first_rises) in &self.pins {
            let name = stem(pin);
            let first = charge_over_swing(output.get(&format!("{name}_charge_first"))?, vdd, *first_rises, corner.farad)?;
            let second = charge_over_swing(output.get(&format!("{name}_charge_second"))?, vdd, !*first_rises, corner.farad)?;
            let (rise, fall) = if *first_rises { (first, second) } else { (second, first) };
            caps.insert(pin.clone(), PinCap { rise, fall });
        }
        Ok(caps)
    }

    /// One ngspice run for each pin.
    pub fn runs(&self) -> usize {
        self.pins.len()
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn charge_over_swing_matches_hand_calculation() {
        // 2.04 fC over 1.2 V is 1.7 fF, or 0.0017 pF
        let rise = charge_over_swing(2.04e-15, 1.2, true, 1e-12).unwrap();
        assert!((rise - 0.0017).abs() < 1e-12, "{rise}");
        let fall = charge_over_swing(-2.04e-15, 1.2, false, 1e-12).unwrap();
        assert!((fall - 0.0017).abs() < 1e-12, "{fall}");
        assert!(charge_over_swing(-2.04e-15, 1.2, true, 1e-12).is_err());
        assert!(charge_over_swing(2.04e-15, 1.2, false, 1e-12).is_err());
        assert!(charge_over_swing(2.04e-15, 0.0, true, 1e-12).is_err());
        assert!(charge_over_swing(f64::NAN, 1.2, true, 1e-12).is_err());
    }
}
