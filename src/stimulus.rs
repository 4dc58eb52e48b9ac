//! Input waveforms shared by every testbench.

use crate::cell::{Cell, Edge, Kind, Step};
use crate::corner::Corner;
use anyhow::{anyhow, bail, ensure, Result};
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
    /// D leaves its old level before the earlier move back (setup)
    Away,
    /// D's earlier move to its old level
    Earlier,
    /// the capture that the bench measures
    Measured,
    /// the latch opening that the bench measures
    Opening,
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
    /// slot of the edge that the bench times, if there is one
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
    let mut plan = start_stimulus(cell, edge != Edge::Rise, cell.start_sequence(edge))?;
    if capture {
        plan.push(&cell.data, edge == Edge::Rise, Event::Data);
        plan.push(&cell.clock, cell.clock_rises(), Event::Measured);
        plan.measured = Some(plan.slots - 1);
    }
    Ok(plan)
}

/// Every input at its level from the operating point, with D at `data_high`, and
/// then the steps of a start sequence.
pub fn start_stimulus(cell: &Cell, data_high: bool, steps: &[Step]) -> Result<Stimulus> {
    let active = cell.clock_rises();
    let mut initial = BTreeMap::new();
    for pin in cell.inputs() {
        let level = if pin.name == cell.clock {
            !active
        } else if pin.name == cell.data {
            data_high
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
    for (number, step) in steps.iter().enumerate() {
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
    Ok(Stimulus { initial, changes, measured: None, slots: slot + 1 })
}

/// The edge that a latch's delay bench times.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum LatchArc {
    /// the latch opens with the new data waiting at D
    Opening,
    /// D moves while the latch is open
    Transparent,
}

/// The starting sequence of `edge` from cells.toml, which leaves the latch open with Q
/// at the old data, and then the latch closed on that data.
pub fn closed_latch(cell: &Cell, edge: Edge) -> Result<Stimulus> {
    let mut plan = open_latch(cell, edge)?;
    plan.push(&cell.clock, cell.clock_rises(), Event::Capture);
    Ok(plan)
}

/// The input sequence of one latch delay arc for `edge` data. Both start from the
/// open latch with Q at the old data. The opening arc then closes the latch, moves D
/// and times the opening edge; the transparent arc times D moving while open.
pub fn latch_stimulus(cell: &Cell, edge: Edge, arc: LatchArc) -> Result<Stimulus> {
    let new_data = edge == Edge::Rise;
    let mut plan = match arc {
        LatchArc::Opening => closed_latch(cell, edge)?,
        LatchArc::Transparent => open_latch(cell, edge)?,
    };
    plan.push(&cell.data, new_data, Event::Data);
    if arc == LatchArc::Opening {
        plan.push(&cell.clock, !cell.clock_rises(), Event::Opening);
    }
    plan.measured = Some(plan.slots - 1);
    Ok(plan)
}

fn open_latch(cell: &Cell, edge: Edge) -> Result<Stimulus> {
    ensure!(cell.kind == Kind::Latch, "{} is not a latch, so it has no latch arcs", cell.name);
    ensure!(!cell.start_sequence(edge).is_empty(), "{}: the latch has no start sequence for {edge} data in cells.toml", cell.name);
    build_stimulus(cell, edge, false)
}

impl Stimulus {
    /// Adds one change in a slot of its own after every other.
    pub fn push(&mut self, pin: &str, high: bool, event: Event) {
        self.changes.entry(pin.to_string()).or_default().push(Change { slot: self.slots, high, event });
        self.slots += 1;
    }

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
pub(crate) mod tests {
    use super::*;
    use crate::cell::tests::{dfrbp_cell, port_list};
    use crate::cell::{read_cell_specs, resolve_cell};
    use std::collections::BTreeSet;
    use std::path::Path;

    /// A latch of cells.toml resolved against its kit ports, without reading the kit.
    pub(crate) fn latch_cell(name: &str, ports: &[&str]) -> Cell {
        let specs = read_cell_specs(&Path::new(env!("CARGO_MANIFEST_DIR")).join("cells.toml")).unwrap();
        let spec = specs.into_iter().find(|c| c.name == name).unwrap();
        let nodes: BTreeSet<String> = ["qint", "qint_b"].iter().map(|n| n.to_string()).collect();
        resolve_cell(spec, port_list(ports), &nodes, 20.0).unwrap()
    }

    pub(crate) fn dlhq_cell() -> Cell {
        latch_cell("sg13g2_dlhq_1", &["Q", "D", "GATE", "VDD", "VSS"])
    }

    pub(crate) fn dllrq_cell() -> Cell {
        latch_cell("sg13g2_dllrq_1", &["Q", "D", "GATE_N", "RESET_B", "VDD", "VSS"])
    }

    fn changes(plan: &Stimulus, pin: &str) -> Vec<(usize, bool, Event)> {
        plan.changes_of(pin).iter().map(|c| (c.slot, c.high, c.event)).collect()
    }

    /// Level of `pin` while the change in `slot` is made.
    fn level_at(plan: &Stimulus, pin: &str, slot: usize) -> bool {
        plan.changes_of(pin).iter().rfind(|c| c.slot < slot).map_or(plan.initial[pin], |c| c.high)
    }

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

    #[test]
    fn dlhq_opening_arc_moves_d_while_closed_and_times_gate_rising() {
        let cell = dlhq_cell();
        for (edge, old) in [(Edge::Rise, false), (Edge::Fall, true)] {
            let plan = latch_stimulus(&cell, edge, LatchArc::Opening).unwrap();
            assert_eq!(plan.initial.len(), 2);
            assert_eq!((plan.initial["GATE"], plan.initial["D"]), (true, old), "open from the start on the old data");
            assert_eq!(
                changes(&plan, "GATE"),
                [(1, false, Event::Capture), (2, true, Event::Reopen), (3, false, Event::Capture), (5, true, Event::Opening)]
            );
            assert_eq!(changes(&plan, "D"), [(4, !old, Event::Data)]);
            assert!(!level_at(&plan, "GATE", 4), "D moves while GATE is low");
            assert_eq!((plan.measured, plan.slots), (Some(5), 6));
        }
    }

    #[test]
    fn dlhq_transparent_arc_moves_d_while_open() {
        let cell = dlhq_cell();
        for (edge, old) in [(Edge::Rise, false), (Edge::Fall, true)] {
            let plan = latch_stimulus(&cell, edge, LatchArc::Transparent).unwrap();
            assert_eq!((plan.initial["GATE"], plan.initial["D"]), (true, old));
            assert_eq!(changes(&plan, "GATE"), [(1, false, Event::Capture), (2, true, Event::Reopen)]);
            assert_eq!(changes(&plan, "D"), [(3, !old, Event::Data)]);
            assert!(level_at(&plan, "GATE", 3), "D moves while GATE is high");
            assert_eq!((plan.measured, plan.slots), (Some(3), 4));
        }
    }

    #[test]
    fn dllrq_opening_arc_resets_first_and_times_gate_n_falling() {
        let cell = dllrq_cell();
        for (edge, old) in [(Edge::Rise, false), (Edge::Fall, true)] {
            let plan = latch_stimulus(&cell, edge, LatchArc::Opening).unwrap();
            assert_eq!((plan.initial["RESET_B"], plan.initial["GATE_N"], plan.initial["D"]), (false, false, old), "reset asserted from the start");
            assert_eq!(changes(&plan, "RESET_B"), [(1, true, Event::ResetReleased)]);
            assert_eq!(
                changes(&plan, "GATE_N"),
                [(2, true, Event::Capture), (3, false, Event::Reopen), (4, true, Event::Capture), (6, false, Event::Opening)]
            );
            assert_eq!(changes(&plan, "D"), [(5, !old, Event::Data)]);
            assert!(level_at(&plan, "GATE_N", 5), "D moves while GATE_N is high");
            assert_eq!((plan.measured, plan.slots), (Some(6), 7));
        }
    }

    #[test]
    fn dllrq_transparent_arc_moves_d_while_open() {
        let cell = dllrq_cell();
        for (edge, old) in [(Edge::Rise, false), (Edge::Fall, true)] {
            let plan = latch_stimulus(&cell, edge, LatchArc::Transparent).unwrap();
            assert_eq!((plan.initial["RESET_B"], plan.initial["GATE_N"], plan.initial["D"]), (false, false, old));
            assert_eq!(changes(&plan, "RESET_B"), [(1, true, Event::ResetReleased)]);
            assert_eq!(changes(&plan, "GATE_N"), [(2, true, Event::Capture), (3, false, Event::Reopen)]);
            assert_eq!(changes(&plan, "D"), [(4, !old, Event::Data)]);
            assert!(!level_at(&plan, "GATE_N", 4), "D moves while GATE_N is low");
            assert_eq!((plan.measured, plan.slots), (Some(4), 5));
        }
    }

    #[test]
    fn a_closed_latch_ends_with_its_clock_at_the_closing_level() {
        let dlhq = closed_latch(&dlhq_cell(), Edge::Rise).unwrap();
        assert_eq!(dlhq.measured, None);
        assert_eq!(dlhq.final_levels(), [("D", false), ("GATE", false)].iter().map(|(p, l)| (p.to_string(), *l)).collect());
        let dllrq = closed_latch(&dllrq_cell(), Edge::Rise).unwrap();
        assert_eq!(changes(&dllrq, "GATE_N").last(), Some(&(4, true, Event::Capture)));
        assert_eq!(dllrq.final_levels(), [("D", false), ("GATE_N", true), ("RESET_B", true)].iter().map(|(p, l)| (p.to_string(), *l)).collect());
    }

    #[test]
    fn a_flip_flop_or_a_latch_without_a_start_sequence_has_no_latch_arc() {
        for arc in [LatchArc::Opening, LatchArc::Transparent] {
            let err = latch_stimulus(&dfrbp_cell(), Edge::Rise, arc).unwrap_err();
            assert!(err.to_string().contains("not a latch"), "{err}");
        }
        assert!(closed_latch(&dfrbp_cell(), Edge::Rise).is_err());
        let mut cell = dlhq_cell();
        cell.start.fall.clear();
        latch_stimulus(&cell, Edge::Rise, LatchArc::Opening).unwrap();
        let err = latch_stimulus(&cell, Edge::Fall, LatchArc::Transparent).unwrap_err();
        assert!(err.to_string().contains("no start sequence for fall data"), "{err}");
        assert!(closed_latch(&cell, Edge::Fall).is_err());
    }
}
