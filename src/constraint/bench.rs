//! The setup and hold testbench.

use super::search::Trial;
use crate::arc::Role;
use crate::cell::{Cell, Edge, Kind};
use crate::corner::Corner;
use crate::deck::{self, num, output_node, render};
use crate::meta::bench::{T_FIRST, T_REOPEN, T_RESET};
use crate::session::Output;
use crate::stimulus::{build_stimulus, full_ramp, Change, Event, Stimulus};
use anyhow::{anyhow, bail, ensure, Result};

const TEMPLATE: &str = include_str!("../../templates/constraint.sp");
const TRIAL: &str = include_str!("../../templates/constraint_trial.ctl");

/// quiet time after the start sequence before any data ramp
const QUIET: f64 = 0.3e-9;
/// data settled this long before the capture event for the nominal run
pub const SETTLED: f64 = 1.0e-9;
/// gap between a data ramp and the clock ramp at the bench's least offset
const CLEAR: f64 = 0.1e-9;
/// simulated time after the capture ramp
const AFTER: f64 = 1.5e-9;
/// Q's final level is read this long before the run ends, because a FIND at the
/// stop time itself can fall outside the simulated interval.
const END_MARGIN: f64 = 1e-12;

/// Simulator settings of the constraint runs.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
pub enum Tolerance {
    /// The delay runs' settings with reltol 3e-4. At the delay runs' default reltol,
    /// setup of either edge at the first grid point missed a tight run by 0.10 to
    /// 0.11 ps in a probe on sg13g2_dfrbp_1 at typ, where 3e-4 came within 0.03 ps
    /// at about 1.4 times the cost.
    Constraint,
    /// the metastability runs' tolerance with 1 ps steps
    Tight,
}

impl Tolerance {
    fn options(self) -> &'static str {
        match self {
            Tolerance::Constraint => "reltol=3e-4 chgtol=1e-18 trtol=3",
            Tolerance::Tight => "reltol=1e-5 chgtol=1e-18 trtol=3",
        }
    }

    fn step(self) -> f64 {
        match self {
            Tolerance::Constraint => 1e-10,
            Tolerance::Tight => 1e-12,
        }
    }
}

/// One point of a constraint table: the arc, the edge of D and both slews in the header's time unit.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct ConstraintPoint {
    pub role: Role,
    pub edge: Edge,
    pub data_slew: f64,
    pub clock_slew: f64,
}

/// Times of one point's runs, s.
#[derive(Debug, Clone, PartialEq)]
pub struct Timeline {
    clock_ramp: f64,
    data_ramp: f64,
    /// start of the measured clock ramp
    capture: f64,
    /// the clock's threshold crossing on that ramp
    clock_cross: f64,
    stop: f64,
    /// fraction of a data ramp before its threshold crossing, for the swept edge
    data_fraction: f64,
    /// the bench's least offset, where the capture must fail
    pub floor: f64,
    /// the bench's largest offset, where the data has long settled
    pub settled: f64,
}

/// Share of a straight ramp that lies before the header's input threshold.
fn threshold_fraction(corner: &Corner, rising: bool) -> f64 {
    let header = &corner.header;
    if rising {
        header.input_threshold_pct_rise / 100.0
    } else {
        1.0 - header.input_threshold_pct_fall / 100.0
    }
}

/// The bench of one arc and data edge. Setup moves D to the edge's level before
/// the capture, with Q starting opposite to it. Hold captures the old level, D
/// having settled there beforehand with Q opposite, and then moves D to the
/// edge's level after the capture.
#[derive(Debug, Clone)]
pub struct ConstraintBench<'a> {
    cell: &'a Cell,
    corner: &'a Corner,
    role: Role,
    edge: Edge,
    temp: f64,
    load: f64,
    tolerance: Tolerance,
    stimulus: Stimulus,
    fast_ramp: f64,
    /// Q ends high when it makes the capture
    q_rises: bool,
}

pub fn constraint_bench<'a>(cell: &'a Cell, corner: &'a Corner, role: Role, edge: Edge, load: f64, tolerance: Tolerance) -> Result<ConstraintBench<'a>> {
    ensure!(cell.kind == Kind::Flipflop, "{}: the latch constraint bench is not built yet", cell.name);
    let captured = match role {
        Role::Setup => edge,
        Role::Hold => edge.opposite(),
        other => bail!("the constraint bench measures setup and hold, not {other:?}"),
    };
    let stimulus = build_stimulus(cell, captured, true)?;
    let output = cell.outputs().find(|p| p.name == cell.output).ok_or_else(|| anyhow!("{}: no output {}", cell.name, cell.output))?;
    Ok(ConstraintBench {
        cell,
        corner,
        role,
        edge,
        temp: corner.temp(),
        load,
        tolerance,
        stimulus,
        fast_ramp: full_ramp(corner, corner.header.delay_index.0[0], true),
        q_rises: (captured == Edge::Rise) != output.inverted,
    })
}

impl ConstraintBench<'_> {
    /// Times of the runs at one pair of slews, given in the header's time unit.
    pub fn timeline(&self, data_slew: f64, clock_slew: f64) -> Timeline {
        let data_rises = self.edge == Edge::Rise;
        let clock_ramp = full_ramp(self.corner, clock_slew, self.cell.clock_rises());
        let data_ramp = full_ramp(self.corner, data_slew, data_rises);
        let clock_fraction = threshold_fraction(self.corner, self.cell.clock_rises());
        let data_fraction = threshold_fraction(self.corner, data_rises);

        // room for two data ramps, each with a settled nanosecond, after the start sequence
        let quiet = T_REOPEN + self.fast_ramp + QUIET;
        let capture = quiet + 2.0 * data_ramp + SETTLED + CLEAR;
        let clock_cross = capture + clock_fraction * clock_ramp;
        let stop = capture + clock_ramp + AFTER;
        let (floor, settled) = match self.role {
            // data ramp starts CLEAR after the clock ramp, or ends SETTLED before it
            Role::Setup => (-((1.0 - clock_fraction) * clock_ramp + CLEAR + data_fraction * data_ramp), clock_fraction * clock_ramp + SETTLED + (1.0 - data_fraction) * data_ramp),
            // data ramp ends CLEAR before the clock ramp, or starts when the run stops
            _ => (-(CLEAR + (1.0 - data_fraction) * data_ramp + clock_fraction * clock_ramp), stop - clock_cross + data_fraction * data_ramp),
        };
        Timeline { clock_ramp, data_ramp, capture, clock_cross, stop, data_fraction, floor, settled }
    }

    /// Times of the nominal run of a clock slew. Its data slew is always the first of
    /// the kit's constraint index, so that every session finds the same nominal
    /// clock to Q, whichever points it holds. Where t_CQ bends slowly near the 10 %
    /// point, a nominal a few femtoseconds apart moved the answer by up to 0.8 ps.
    pub fn nominal_timeline(&self, clock_slew: f64) -> Timeline {
        self.timeline(self.corner.header.constraint_index.0[0], clock_slew)
    }

    /// Start of the ramp of one input change, s.
    fn change_start(&self, change: &Change, line: &Timeline, offset: f64) -> Result<f64> {
        Ok(match change.event {
            Event::ResetReleased => T_RESET,
            Event::Capture => T_FIRST,
            Event::Reopen => T_REOPEN,
            Event::Measured => line.capture,
            Event::Data => match self.role {
                Role::Setup => line.clock_cross - offset - line.data_fraction * line.data_ramp,
                _ => self.settled_end(line) - line.data_ramp,
            },
            other => bail!("the constraint bench has no time for {other:?} in slot {}", change.slot),
        })
    }

    /// End of the hold bench's settled data ramp, SETTLED before the swept ramp can start.
    fn settled_end(&self, line: &Timeline) -> f64 {
        line.clock_cross + line.floor - line.data_fraction * line.data_ramp - SETTLED
    }

    fn ramp_of(&self, pin: &str, change: &Change, line: &Timeline) -> f64 {
        match change.event {
            Event::Measured => line.clock_ramp,
            Event::Data if pin == self.cell.data => line.data_ramp,
            _ => self.fast_ramp,
        }
    }

    /// PWL points of every input at one offset, by pin.
    fn waveforms(&self, line: &Timeline, offset: f64) -> Result<Vec<(String, String)>> {
        let vdd = self.corner.vdd();
        let level = |high: bool| if high { num(vdd) } else { "0".to_string() };
        let mut waves = Vec::new();
        for pin in self.cell.inputs() {
            let mut ramp = |change: &Change| {
                let start = self.change_start(change, line, offset)?;
                Ok((num(start), num(start + self.ramp_of(&pin.name, change, line))))
            };
            let mut points = self.stimulus.pwl_points(&pin.name, &level, &mut ramp)?;
            if pin.name == self.cell.data && self.role == Role::Hold {
                // the swept return to the edge's level after the capture
                let start = line.clock_cross + offset - line.data_fraction * line.data_ramp;
                ensure!(start >= self.settled_end(line), "hold offset {offset:e} s reaches into the settled data ramp");
                points.push(format!("{} {}", num(start), level(self.edge != Edge::Rise)));
                points.push(format!("{} {}", num(start + line.data_ramp), level(self.edge == Edge::Rise)));
            }
            waves.push((pin.name.clone(), points.join(" ")));
        }
        Ok(waves)
    }

    fn q_node(&self) -> String {
        output_node(&self.cell.output, 0)
    }

    pub fn constraint_deck(&self, first: &Timeline) -> Result<String> {
        let mut sources = String::new();
        for (pin, points) in self.waveforms(first, first.settled)? {
            sources.push_str(&format!("V{pin} {pin} 0 PWL({points})\n"));
        }
        let mut vars = deck::corner_vars(self.cell, self.corner);
        vars.insert("temp".into(), num(self.temp));
        vars.insert("role".into(), format!("{:?}", self.role).to_lowercase());
        vars.insert("edge".into(), self.edge.to_string());
        vars.insert("options".into(), self.tolerance.options().to_string());
        vars.insert("load".into(), num(self.load));
        vars.insert("sources".into(), sources);
        vars.insert("instances".into(), deck::instances(self.cell, &[Some(self.cell.output.as_str())]));
        vars.insert("q".into(), self.q_node());
        render(TEMPLATE, &vars)
    }

    fn threshold(&self, pct: f64) -> f64 {
        self.corner.vdd() * pct / 100.0
    }

    /// Commands of one run at `offset`.
    pub fn trial(&self, line: &Timeline, offset: f64) -> Result<String> {
        ensure!(
            offset >= line.floor && offset <= line.settled,
            "offset {offset:e} s lies outside the bench's range {:e} to {:e} s",
            line.floor,
            line.settled
        );
        let mut alters = Vec::new();
        for (pin, points) in self.waveforms(line, offset)? {
            if pin == self.cell.clock || pin == self.cell.data {
                alters.push(format!("alter @v{}[pwl] = [ {points} ]", pin.to_lowercase()));
            }
        }
        let header = &self.corner.header;
        let vth = self.threshold(if self.q_rises { header.output_threshold_pct_rise } else { header.output_threshold_pct_fall });
        let captured = if self.q_rises { format!("m_qend > {}", num(vth)) } else { format!("m_qend < {}", num(vth)) };
        render(
            TRIAL,
            &deck::vars(&[
                ("alters", alters.join("\n")),
                ("tstep", num(self.tolerance.step())),
                ("tstop", num(line.stop)),
                ("tend", num(line.stop - END_MARGIN)),
                ("q", self.q_node()),
                ("tcap", num(line.capture)),
                ("captured", captured),
                ("vth", num(vth)),
            ]),
        )
    }

    /// Clock to Q of one run, none when Q did not end on the captured side.
    pub fn read_trial(&self, line: &Timeline, offset: f64, output: &Output) -> Result<Trial> {
        let vth = self.threshold(50.0);
        let start = output.get("qcap")?;
        ensure!(
            (start > vth) != self.q_rises,
            "Q is at {start:.3} V at the capture event, on the side it is to be captured to (offset {offset:e} s)"
        );
        let end = output.get("qend")?;
        let captured = (end > vth) == self.q_rises;
        let clock_to_q = match (captured, output.values.get("tq")) {
            (true, Some(crossing)) => {
                let delay = crossing - line.clock_cross;
                ensure!(delay > 0.0, "Q crossed {delay:e} s before the clock (offset {offset:e} s)");
                Some(delay)
            }
            (true, None) => bail!("Q ended captured but no crossing was printed (offset {offset:e} s)"),
            (false, Some(_)) => bail!("a crossing was printed for a run that did not capture (offset {offset:e} s)"),
            (false, None) => None,
        };
        Ok(Trial { offset, clock_to_q })
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::cell::tests::dfrbp_cell;
    use crate::corner::tests::typ_corner;

    fn output(pairs: &[(&str, f64)]) -> Output {
        Output { values: pairs.iter().map(|(k, v)| (k.to_string(), *v)).collect() }
    }

    #[test]
    fn offsets_keep_every_ramp_apart() {
        let (cell, corner) = (dfrbp_cell(), typ_corner());
        for role in [Role::Setup, Role::Hold] {
            let bench = constraint_bench(&cell, &corner, role, Edge::Rise, 8e-15, Tolerance::Constraint).unwrap();
            let line = bench.timeline(2.5074, 0.0186);
            assert!(line.floor < 0.0 && line.settled > line.floor, "{role:?}: {line:?}");
            // the start sequence is over before any data ramp
            let quiet = T_REOPEN + bench.fast_ramp;
            for offset in [line.floor, line.settled] {
                let waves = bench.waveforms(&line, offset).unwrap();
                let data = &waves.iter().find(|(pin, _)| pin == "D").unwrap().1;
                let times: Vec<f64> = data.split(' ').step_by(2).map(|t| t.parse().unwrap()).collect();
                assert!(times[1] >= quiet, "{role:?} at {offset:e}: {data}");
            }
            assert!(bench.trial(&line, line.floor - 1e-12).is_err());
            assert!(bench.trial(&line, line.settled + 1e-12).is_err());
        }
    }

    #[test]
    fn setup_floor_moves_data_after_the_clock_ramp_and_hold_floor_before_it() {
        let (cell, corner) = (dfrbp_cell(), typ_corner());
        let setup = constraint_bench(&cell, &corner, Role::Setup, Edge::Rise, 8e-15, Tolerance::Constraint).unwrap();
        let line = setup.timeline(0.0186, 0.5);
        let data_start = line.clock_cross - line.floor - line.data_fraction * line.data_ramp;
        assert!((data_start - (line.capture + line.clock_ramp + CLEAR)).abs() < 1e-18);
        let hold = constraint_bench(&cell, &corner, Role::Hold, Edge::Rise, 8e-15, Tolerance::Constraint).unwrap();
        let line = hold.timeline(0.0186, 0.5);
        let data_end = line.clock_cross + line.floor + (1.0 - line.data_fraction) * line.data_ramp;
        assert!((data_end - (line.capture - CLEAR)).abs() < 1e-18);
    }

    #[test]
    fn trial_results_read_back_or_fail() {
        let (cell, corner) = (dfrbp_cell(), typ_corner());
        let bench = constraint_bench(&cell, &corner, Role::Setup, Edge::Rise, 8e-15, Tolerance::Constraint).unwrap();
        let line = bench.timeline(0.0186, 0.0186);
        let script = bench.trial(&line, 100e-12).unwrap();
        assert!(script.contains("alter @vclk[pwl]") && script.contains("alter @vd[pwl]") && script.contains("if m_qend > 6e-1"), "{script}");
        let after = line.clock_cross + 200e-12;

        let trial = bench.read_trial(&line, 100e-12, &output(&[("qcap", 0.0), ("qend", 1.2), ("tq", after)])).unwrap();
        assert!((trial.clock_to_q.unwrap() - 200e-12).abs() < 1e-18);
        assert_eq!(bench.read_trial(&line, 100e-12, &output(&[("qcap", 0.0), ("qend", 0.0)])).unwrap().clock_to_q, None);
        // Q already captured, a missing or stray crossing, a missing level
        assert!(bench.read_trial(&line, 100e-12, &output(&[("qcap", 1.2), ("qend", 1.2), ("tq", after)])).is_err());
        assert!(bench.read_trial(&line, 100e-12, &output(&[("qcap", 0.0), ("qend", 1.2)])).is_err());
        assert!(bench.read_trial(&line, 100e-12, &output(&[("qcap", 0.0), ("qend", 0.0), ("tq", after)])).is_err());
        assert!(bench.read_trial(&line, 100e-12, &output(&[("qcap", 0.0), ("tq", after)])).is_err());
        assert!(bench.read_trial(&line, 100e-12, &output(&[("qcap", 0.0), ("qend", 1.2), ("tq", line.clock_cross - 1e-12)])).is_err());
    }

    #[test]
    fn hold_captures_the_old_level_and_watches_q_move_to_it() {
        let (cell, corner) = (dfrbp_cell(), typ_corner());
        let bench = constraint_bench(&cell, &corner, Role::Hold, Edge::Rise, 8e-15, Tolerance::Constraint).unwrap();
        assert!(!bench.q_rises, "hold of rising D captures the low level, so Q falls");
        let line = bench.timeline(0.0186, 0.0186);
        let script = bench.trial(&line, 0.0).unwrap();
        assert!(script.contains("if m_qend < 6e-1"), "{script}");
        assert!(constraint_bench(&cell, &corner, Role::Recovery, Edge::Rise, 8e-15, Tolerance::Constraint).is_err());
    }
}
