//! Input pin capacitance as charge over swing.

use crate::arc::PinCap;
use crate::cell::{Cell, Edge, Kind};
use crate::corner::Corner;
use crate::deck::{self, num, stem};
use crate::session::{Output, Session};
use crate::stimulus::{build_stimulus, closed_latch, full_ramp};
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
    // After the rising-data start sequence Q = 0, D = 0 and any reset is released.
    // A flip-flop's clock is idle, so clocking D = 0 in or asserting the reset leaves
    // the stored state alone, and D moves only the master, which is not Q. A latch
    // left open would pass D to Q, so it is closed first; its clock's own toggle then
    // opens it with D at the stored level, and Q stays.
    let plan = match cell.kind {
        Kind::Flipflop => build_stimulus(cell, Edge::Rise, false)?,
        Kind::Latch => closed_latch(cell, Edge::Rise)?,
    };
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
    use crate::cell::load_cells;
    use crate::cell::tests::dfrbp_cell;
    use crate::corner::load_corners;
    use crate::corner::tests::typ_corner;
    use crate::kit::Kit;
    use crate::stimulus::tests::{dlhq_cell, dllrq_cell};

    #[test]
    fn a_latch_toggles_its_pins_closed_and_a_flip_flop_idle() {
        let corner = typ_corner();
        let runs = Path::new("runs");
        let first = |cell: &Cell| cap_session(cell, &corner, runs).unwrap().pins;
        let pins = |list: &[(&str, bool)]| list.iter().map(|(p, r)| (p.to_string(), *r)).collect::<Vec<_>>();
        // a latch clock's first toggle opens it
        assert_eq!(first(&dlhq_cell()), pins(&[("D", true), ("GATE", true)]));
        assert_eq!(first(&dllrq_cell()), pins(&[("D", true), ("GATE_N", false), ("RESET_B", false)]));
        assert_eq!(first(&dfrbp_cell()), pins(&[("CLK", true), ("D", true), ("RESET_B", false)]));

        // GATE falls in the third 2.031 ns slot, before the toggles, and D is still until its own
        let deck = cap_session(&dlhq_cell(), &corner, runs).unwrap().session.deck;
        let gate = deck.lines().find(|l| l.starts_with("VGATE ")).unwrap();
        assert!(gate.contains(" 6.093e-9 {vdd} 6.124000000000001e-9 0 8.124e-9 0 8.155000000000001e-9 {on_gate*vdd} "), "{gate}");
        let data = deck.lines().find(|l| l.starts_with("VD ")).unwrap();
        assert!(data.starts_with("VD D 0 PWL(0 0 8.124e-9 0 "), "{data}");
    }

    /// The cap session of one cell at typ with Q's extremes over each pin's toggles,
    /// returning the capacitances and Q's lowest and highest voltage for each pin.
    fn caps_and_q(kit: &Kit, cell: &Cell, corner: &Corner, dir: &Path) -> (BTreeMap<String, PinCap>, BTreeMap<String, (f64, f64)>) {
        let mut cap = cap_session(cell, corner, dir).unwrap();
        let mut deck = cap.session.deck.clone();
        for pin in cell.inputs() {
            let name = stem(&pin.name);
            let last = format!("echo \"{name}_charge_second = $&second\"\n");
            let word = |measure: &str, key: &str| -> String {
                let line = deck.lines().find(|l| l.starts_with(&format!("meas tran {measure} integ i(V{})", pin.name))).unwrap();
                line.split_whitespace().find(|w| w.starts_with(key)).unwrap().to_string()
            };
            let (from, to) = (word("m_first", "from="), word("m_second", "to="));
            let extra = format!(
                "meas tran q_low min v(Q_0) {from} {to}\nmeas tran q_high max v(Q_0) {from} {to}\necho \"{name}_q_low = $&q_low\"\necho \"{name}_q_high = $&q_high\"\n"
            );
            deck = deck.replacen(&last, &format!("{last}{extra}"), 1);
        }
        cap.session.deck = deck;
        let output = cap.session.run(kit).unwrap();
        let caps = cap.read_caps(corner, &output).unwrap();
        let q = cell.inputs().map(|p| {
            let name = stem(&p.name);
            (p.name.clone(), (output.get(&format!("{name}_q_low")).unwrap(), output.get(&format!("{name}_q_high")).unwrap()))
        });
        (caps, q.collect())
    }

    #[test]
    fn no_latch_pin_moves_q_while_it_toggles() {
        let root = Path::new(env!("CARGO_MANIFEST_DIR"));
        let kit = Kit::open(None, crate::kit::KIT_NAME).expect("the kit must be installed for this test");
        let cells = load_cells(root, &kit, &["sg13g2_dlhq_1".into(), "sg13g2_dllrq_1".into()]).unwrap();
        let (corners, _) = load_corners(root, &kit, &["typ".into()]).unwrap();
        let corner = &corners[0];
        let dir = tempfile::tempdir().unwrap();
        let quiet = 0.05 * corner.vdd();
        for cell in &cells {
            let (caps, q) = caps_and_q(&kit, cell, corner, dir.path());
            for (pin, (low, high)) in &q {
                assert!(*low > -quiet && *high < quiet, "{} {pin}: Q between {low} and {high} V", cell.name);
                assert!(caps[pin].rise > 0.0 && caps[pin].fall > 0.0);
            }
        }

        // the same bench with the latch left open passes D to Q
        let mut open = cells[0].clone();
        open.kind = Kind::Flipflop;
        let (_, q) = caps_and_q(&kit, &open, corner, &dir.path().join("open"));
        assert!(q["D"].1 > 0.9 * corner.vdd(), "{q:?}");
    }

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
