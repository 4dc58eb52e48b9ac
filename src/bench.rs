//! The metastability testbench: stimulus timeline and rendered decks.
//!
//! The clock makes an earlier capture of the old data, reopens, and makes the
//! measured capture at T_CAPTURE. The data edge is a PWL source whose corner
//! times are set with `alter @vdata[pwl]` at full double precision, so no
//! offset passes through ngspice's six-digit parameter substitution.

use crate::config::{Cell, Corner, Edge, Kind, Step};
use crate::deck::{num, render, vars, Vars};
use anyhow::{bail, Result};

pub const TEMPLATE: &str = include_str!("../templates/meta.sp");
pub const POINT: &str = include_str!("../templates/meta_point.ctl");
pub const BISECT: &str = include_str!("../templates/meta_bisect.ctl");

/// reset released
pub const T_RESET: f64 = 0.2e-9;
/// earlier capture of the old data
pub const T_FIRST: f64 = 0.6e-9;
/// storage open again
pub const T_REOPEN: f64 = 0.9e-9;
/// the measured capture event
pub const T_CAPTURE: f64 = 2.0e-9;
/// simulated time after the capture event
pub const WINDOW: f64 = 4.0e-9;
/// data settled this long before the capture event for the nominal t_CQ
pub const NOMINAL_LEAD: f64 = 1.0e-9;
/// tran step, which ngspice also takes as the largest internal step
pub const TSTEP: &str = "5p";

#[derive(Debug, Clone)]
pub struct Bench<'a> {
    pub cell: &'a Cell,
    pub corner: &'a Corner,
    pub edge: Edge,
    pub temp: f64,
    /// kit subcircuit port order
    pub ports: &'a [String],
    /// load on the output, F
    pub cload: f64,
    /// 20-80 % slew of clock and data ramps, s
    pub slew: f64,
}

impl<'a> Bench<'a> {
    pub fn vdd(&self) -> f64 {
        self.corner.vdd()
    }

    /// Full 0 to 100 % duration of a straight ramp with the header's slew thresholds.
    pub fn ramp(&self) -> f64 {
        let header = &self.corner.header;
        let span = (header.slew_upper_threshold_pct_rise - header.slew_lower_threshold_pct_rise) / 100.0;
        self.slew / span
    }

    pub fn t_stop(&self) -> f64 {
        T_CAPTURE + WINDOW
    }

    /// Output threshold in volts; the last crossing may go either way, so
    /// rise and fall thresholds must agree.
    pub fn vth(&self) -> Result<f64> {
        let header = &self.corner.header;
        if header.output_threshold_pct_rise != header.output_threshold_pct_fall {
            bail!("output thresholds differ for rise and fall; the last-crossing measure needs one level");
        }
        Ok(self.vdd() * header.output_threshold_pct_rise / 100.0)
    }

    fn levels(&self) -> (f64, f64) {
        match self.edge {
            Edge::Rise => (0.0, self.vdd()),
            Edge::Fall => (self.vdd(), 0.0),
        }
    }

    /// +1 when storage[0] above storage[1] means the new data is held.
    fn sense(&self) -> f64 {
        match self.edge {
            Edge::Rise => 1.0,
            Edge::Fall => -1.0,
        }
    }

    /// Clock waveform: (time of 50 % crossing, level after it) pairs.
    fn clock_events(&self) -> Vec<(f64, bool)> {
        let closes_high = self.cell.capture == Edge::Rise;
        let mut events = Vec::new();
        if self.cell.start(self.edge).contains(&Step::Capture) {
            events.push((T_FIRST, closes_high));
            events.push((T_REOPEN, !closes_high));
        }
        events.push((T_CAPTURE, closes_high));
        events
    }

    fn pwl(&self, start_high: bool, events: &[(f64, bool)]) -> String {
        let level = |high: bool| if high { self.vdd() } else { 0.0 };
        let half = self.ramp() / 2.0;
        let mut text = format!("PWL(0 {}", num(level(start_high)));
        let mut now = start_high;
        for &(time, high) in events {
            if high == now {
                continue;
            }
            text.push_str(&format!(" {} {} {} {}", num(time - half), num(level(now)), num(time + half), num(level(high))));
            now = high;
        }
        text.push(')');
        text
    }

    fn sources(&self) -> Result<String> {
        let cell = self.cell;
        let mut lines = Vec::new();
        let closes_high = cell.capture == Edge::Rise;
        lines.push(format!("Vclk {} 0 {}", cell.clock, self.pwl(!closes_high, &self.clock_events())));

        let resetting = self.cell.start(self.edge).contains(&Step::Reset);
        for (pin, level) in &cell.tied {
            let high = match level {
                0 => false,
                1 => true,
                other => bail!("{}: tied level {other} of {pin} is not 0 or 1", cell.name),
            };
            let reset = cell.reset.as_ref().filter(|r| &r.pin == pin && resetting);
            let source = match reset {
                Some(reset) => {
                    let active = reset.active == 1;
                    if active == high {
                        bail!("{}: {pin} is tied to its active reset level", cell.name);
                    }
                    self.pwl(active, &[(T_RESET, high)])
                }
                None => format!("DC {}", num(if high { self.vdd() } else { 0.0 })),
            };
            lines.push(format!("Vtie_{pin} {pin} 0 {source}"));
        }
        if resetting && cell.reset.as_ref().is_none_or(|r| !cell.tied.contains_key(&r.pin)) {
            bail!("{}: the starting sequence resets, but no tied reset pin is named", cell.name);
        }
        Ok(lines.join("\n"))
    }

    fn common(&self) -> Result<Vars> {
        if self.cell.kind != Kind::Flipflop {
            bail!("{}: the latch measurement is not built yet", self.cell.name);
        }
        let (old, new) = self.levels();
        let mut pairs = vec![
            ("cell", self.cell.name.clone()),
            ("corner", self.corner.name.clone()),
            ("section", self.corner.section.clone()),
            ("temp", num(self.temp)),
            ("edge", self.edge.name().to_string()),
            ("vdd", num(self.vdd())),
            ("data", self.cell.data.clone()),
            ("d_old", num(old)),
            ("d_new", num(new)),
            ("ports", self.ports.join(" ")),
            ("output", self.cell.output.clone()),
            ("q", self.cell.output.to_ascii_lowercase()),
            ("cload", num(self.cload)),
            ("tstep", TSTEP.to_string()),
            ("tstop", num(self.t_stop())),
            ("tcap", num(T_CAPTURE)),
            ("sense", num(self.sense())),
            ("s1", self.cell.storage[0].to_ascii_lowercase()),
            ("s2", self.cell.storage[1].to_ascii_lowercase()),
            ("vth", num(self.vth()?)),
            ("vhalf", num(self.vdd() / 2.0)),
            ("half_ramp", num(self.ramp() / 2.0)),
        ];
        pairs.push(("sources", self.sources()?));
        Ok(vars(&pairs))
    }

    /// A deck whose data edge starts at the capture event; the script moves it.
    pub fn deck(&self, script: &str) -> Result<String> {
        let mut values = self.common()?;
        values.insert("t1".into(), num(T_CAPTURE - self.ramp() / 2.0));
        values.insert("t2".into(), num(T_CAPTURE + self.ramp() / 2.0));
        values.insert("script".into(), script.to_string());
        render(TEMPLATE, &values)
    }

    /// Control lines for one direct transient with the data's 50 % point at `base + delta`.
    pub fn point(&self, index: usize, base: f64, delta: f64) -> Result<String> {
        let mut values = self.common()?;
        let half = self.ramp() / 2.0;
        values.insert("i".into(), index.to_string());
        values.insert("delta".into(), num(delta));
        values.insert("t1".into(), num(base + delta - half));
        values.insert("t2".into(), num(base + delta + half));
        render(POINT, &values)
    }

    /// Bisection of the offset between `lo` (captured) and `hi` (missed), relative to `base`.
    pub fn bisect(&self, base: f64, lo: f64, hi: f64, halvings: usize) -> Result<String> {
        let mut values = self.common()?;
        values.insert("base".into(), num(base));
        values.insert("lo".into(), num(lo));
        values.insert("hi".into(), num(hi));
        values.insert("halvings".into(), halvings.to_string());
        render(BISECT, &values)
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::config::{setup, RunConfig};
    use crate::kit::{Kit, KIT_NAME};

    fn corner_times(script: &str) -> (f64, f64) {
        let line = script.lines().find(|l| l.starts_with("alter @vdata[pwl]")).expect("alter line");
        let words: Vec<&str> = line.split_whitespace().collect();
        // alter @vdata[pwl] = [ 0 v t1 v t2 v ]
        (words[6].parse().unwrap(), words[8].parse().unwrap())
    }

    #[test]
    fn offset_of_1e17_survives_the_control_script() {
        let kit = Kit::open(None, KIT_NAME).expect("kit");
        let run = RunConfig { cells: vec!["sg13g2_dfrbp_1".into()], corners: vec!["typ".into()], temperatures: "corner".into(), out: String::new() };
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let setup = setup(root, &kit, &run).unwrap();
        let ports = kit.subckt_ports("sg13g2_dfrbp_1").unwrap();
        let bench = Bench { cell: &setup.cells[0], corner: &setup.corners[0], edge: Edge::Rise, temp: 25.0, ports: &ports, cload: 6e-15, slew: 18.6e-12 };
        let base = T_CAPTURE - 93.769548238e-12;
        let half = bench.ramp() / 2.0;
        let (early_1, early_2) = corner_times(&bench.point(0, base, -1e-17).unwrap());
        let (late_1, late_2) = corner_times(&bench.point(0, base, 1e-17).unwrap());
        assert_eq!(early_1, base - 1e-17 - half);
        assert_eq!(late_2, base + 1e-17 + half);
        assert!(((late_1 - early_1) - 2e-17).abs() < 1e-22);
        assert!(((late_2 - early_2) - 2e-17).abs() < 1e-22);
    }
}
