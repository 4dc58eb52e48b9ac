//! Input waveforms shared by every testbench.

use crate::cell::{Cell, Edge, Step};
use crate::corner::Corner;
use anyhow::{anyhow, bail, Result};
use std::collections::BTreeMap;

/// What one input change does in the sequence.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Event {
    ResetAsserted,
    ResetReleased,
    /// the earlier capture of the old data
    Capture,
    /// the clock back at its idle level after a capture
    Reopen,
    Data,
    /// the capture that the bench measures
    Measured,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub struct Change {
    pub slot: usize,
    pub high: bool,
    pub event: Event,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Stimulus {
    pub initial: BTreeMap<String, bool>,
    pub changes: BTreeMap<String, Vec<Change>>,
    /// slot of the measured capture edge, if there is one
    pub measured: Option<usize>,
    pub slots: usize,
}

/// Full 0 to 100 percent time, in seconds, of a straight ramp whose time between
/// the header's slew thresholds is `slew` in the header's time unit.
pub fn full_ramp(corner: &Corner, slew: f64, rising: bool) -> f64 {
    let h = &corner.header;
    let (lower, upper) = if rising {
        (h.slew_lower_threshold_pct_rise, h.slew_upper_threshold_pct_rise)
    } else {
        (h.slew_lower_threshold_pct_fall, h.slew_upper_threshold_pct_fall)
    };
    slew * corner.time * h.slew_derate_from_library / ((upper - lower) / 100.0)
}

/// The starting sequence of `edge` from cells.toml, followed by the data change and
/// the measured capture edge when `capture` is set.
pub fn build_stimulus(cell: &Cell, edge: Edge, capture: bool) -> Result<Stimulus> {
    let active = cell.clock_rises();
    let new_data = edge == Edge::Rise;
    let mut initial = BTreeMap::new();
    for pin in cell.inputs() {
        let level = if pin.name == cell.clock {
            !active
        } else if pin.name == cell.data {
            !new_data
        } else if let Some(value) = cell.tied.get(&pin.name) {
            *value != 0
        } else if let Some(reset) = cell.reset.as_ref().filter(|r| r.pin == pin.name) {
            reset.active == 0
        } else {
            bail!("{}: input '{}' has no level in cells.toml", cell.name, pin.name);
        };
        initial.insert(pin.name.clone(), level);
    }

    let mut changes: BTreeMap<String, Vec<Change>> = BTreeMap::new();
    let mut add = |pin: &str, slot: usize, high: bool, event: Event| {
        changes.entry(pin.to_string()).or_default().push(Change { slot, high, event });
    };
    let mut slot = 0;
    for (number, step) in cell.start_sequence(edge).iter().enumerate() {
        match step {
            Step::Reset => {
                let reset = cell.reset.as_ref().ok_or_else(|| anyhow!("{}: start sequence has a reset but the cell has none", cell.name))?;
                let asserted = reset.active != 0;
                // A leading reset is asserted from the operating point on, so the
                // bistable loops never start from an undefined state.
                if number == 0 {
                    initial.insert(reset.pin.clone(), asserted);
                } else {
                    slot += 1;
                    add(&reset.pin, slot, asserted, Event::ResetAsserted);
                }
                slot += 1;
                add(&reset.pin, slot, !asserted, Event::ResetReleased);
            }
            Step::Capture => {
                slot += 1;
                add(&cell.clock, slot, active, Event::Capture);
                slot += 1;
                add(&cell.clock, slot, !active, Event::Reopen);
            }
        }
    }

    let mut measured = None;
    if capture {
        slot += 1;
        add(&cell.data, slot, new_data, Event::Data);
        slot += 1;
        add(&cell.clock, slot, active, Event::Measured);
        measured = Some(slot);
    }
    Ok(Stimulus { initial, changes, measured, slots: slot + 1 })
}

impl Stimulus {
    /// Level of every input once the sequence is over.
    pub fn final_levels(&self) -> BTreeMap<String, bool> {
        let mut levels = self.initial.clone();
        for (pin, changes) in &self.changes {
            if let Some(change) = changes.last() {
                levels.insert(pin.clone(), change.high);
            }
        }
        levels
    }

    pub fn changes_of(&self, pin: &str) -> &[Change] {
        self.changes.get(pin).map(Vec::as_slice).unwrap_or(&[])
    }

    /// PWL points of one pin up to the end of the sequence, in the bench's own
    /// notation: `level` writes a level and `ramp` the start and end of a change.
    pub fn pwl_points(
        &self,
        pin: &str,
        level: &dyn Fn(bool) -> String,
        ramp: &mut dyn FnMut(&Change) -> Result<(String, String)>,
    ) -> Result<Vec<String>> {
        let Some(&first) = self.initial.get(pin) else { bail!("'{pin}' is not an input of the stimulus") };
        let mut now = first;
        let mut points = vec![format!("0 {}", level(now))];
        for change in self.changes_of(pin) {
            let (start, end) = ramp(change)?;
            points.push(format!("{start} {}", level(now)));
            points.push(format!("{end} {}", level(change.high)));
            now = change.high;
        }
        Ok(points)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::tests::dfrbp_cell;

    #[test]
    fn start_sequences_put_q_opposite_to_the_new_data() {
        let cell = dfrbp_cell();
        let levels = |changes: &[Change]| changes.iter().map(|c| (c.slot, c.high)).collect::<Vec<_>>();
        for (edge, old) in [(Edge::Rise, false), (Edge::Fall, true)] {
            let plan = build_stimulus(&cell, edge, true).unwrap();
            assert_eq!(plan.initial["RESET_B"], false, "reset asserted from the start");
            assert_eq!(plan.initial["CLK"], false);
            assert_eq!(plan.initial["D"], old);
            assert_eq!(levels(plan.changes_of("RESET_B")), vec![(1, true)]);
            assert_eq!(levels(plan.changes_of("CLK")), vec![(2, true), (3, false), (5, true)]);
            assert_eq!(levels(plan.changes_of("D")), vec![(4, !old)]);
            assert_eq!(plan.measured, Some(5));
            assert_eq!(plan.slots, 6);
        }
        let quiet = build_stimulus(&cell, Edge::Rise, false).unwrap();
        assert_eq!(quiet.measured, None);
        assert_eq!(quiet.final_levels(), [("CLK", false), ("D", false), ("RESET_B", true)].iter().map(|(p, l)| (p.to_string(), *l)).collect());
    }

    #[test]
    fn every_change_names_its_event() {
        let plan = build_stimulus(&dfrbp_cell(), Edge::Fall, true).unwrap();
        let events = |pin: &str| plan.changes_of(pin).iter().map(|c| c.event).collect::<Vec<_>>();
        assert_eq!(events("RESET_B"), [Event::ResetReleased]);
        assert_eq!(events("CLK"), [Event::Capture, Event::Reopen, Event::Measured]);
        assert_eq!(events("D"), [Event::Data]);
    }

    #[test]
    fn a_later_reset_is_asserted_in_its_own_slot() {
        let mut cell = dfrbp_cell();
        cell.start.rise = vec![Step::Capture, Step::Reset];
        let plan = build_stimulus(&cell, Edge::Rise, false).unwrap();
        assert_eq!(plan.initial["RESET_B"], true);
        let reset: Vec<(usize, bool, Event)> = plan.changes_of("RESET_B").iter().map(|c| (c.slot, c.high, c.event)).collect();
        assert_eq!(reset, [(3, false, Event::ResetAsserted), (4, true, Event::ResetReleased)]);
        cell.reset = None;
        assert!(build_stimulus(&cell, Edge::Rise, false).is_err());
    }

    #[test]
    fn pwl_points_follow_the_changes_in_the_bench_notation() {
        let plan = build_stimulus(&dfrbp_cell(), Edge::Rise, true).unwrap();
        let level = |high: bool| if high { "V".to_string() } else { "0".to_string() };
        let mut ramp = |c: &Change| Ok((format!("s{}", c.slot), format!("e{}", c.slot)));
        assert_eq!(plan.pwl_points("CLK", &level, &mut ramp).unwrap().join(" "), "0 0 s2 0 e2 V s3 V e3 0 s5 0 e5 V");
        assert_eq!(plan.pwl_points("RESET_B", &level, &mut ramp).unwrap().join(" "), "0 0 s1 0 e1 V");
        assert!(plan.pwl_points("SCD", &level, &mut ramp).is_err());
    }
}
