//! The metastability testbench.

use super::Task;
use crate::cell::{Edge, Kind};
use crate::deck::{num, render, vars, Vars};
use crate::stimulus::{build_stimulus, full_ramp, Change, Event, Stimulus};
use anyhow::{anyhow, bail, Result};

pub const TEMPLATE: &str = include_str!("../../templates/meta.sp");
pub const POINT: &str = include_str!("../../templates/meta_point.ctl");
/// Q's crossings after the data edge, for a latch's transparent D to Q delay
pub const TRANSPARENT: &str = include_str!("../../templates/meta_transparent.ctl");
#[cfg(test)]
pub const BISECT: &str = include_str!("../../templates/meta_bisect.ctl");

/// reset released
pub const T_RESET: f64 = 0.2e-9;
/// earlier capture of the old data
pub const T_FIRST: f64 = 0.6e-9;
/// storage open again
pub const T_REOPEN: f64 = 0.9e-9;
/// the measured capture event
pub const T_CAPTURE: f64 = 2.0e-9;
/// Simulated time after the capture event. The slowest resolution seen, at 1e-23 s
/// on sg13g2_dfrbp_1 at typ, came 2.03 ns after the event, and a run whose storage
/// nodes are still unresolved at the end fails.
pub const WINDOW: f64 = 3.0e-9;
/// data settled this long before the capture event for the nominal t_CQ
pub const NOMINAL_LEAD: f64 = 1.0e-9;
/// tran step, which ngspice also takes as the largest internal step. With 5 ps,
/// sg13g2_dllrq_1 at typ showed an island of runs near 2e-14 s that resolved to
/// the wrong side or jumped by up to 170 ps from their neighbours, where 1 ps
/// gives an even 45 ps a third of a decade down to 1e-23 s.
pub const TSTEP: &str = "1p";

/// A stop condition met at a run's last time point leaves ngspice's pause pending,
/// and the next run of the session then ends before its first step. So no stop
/// condition holds over the last two steps of a run.
pub const LAST_STEPS: f64 = 2.0;

/// TSTEP in seconds.
fn step_seconds() -> f64 {
    1e-12
}

#[derive(Debug, Clone)]
pub struct MetaBench<'a> {
    task: Task<'a>,
    /// full 0 to 100 % time of the clock and data ramps, s
    ramp: f64,
    stimulus: Stimulus,
    /// clock and tied-pin sources, rendered once
    sources: String,
    /// runs stop at their verdict this long after the later ramp
    margin: Option<f64>,
    /// slave-loop bench: the clock falls this long after the capture event
    fall: Option<f64>,
}

/// The bench of one task. Clock and data ramps take the first slew of the kit's delay index.
pub fn meta_bench<'a>(task: &Task<'a>) -> Result<MetaBench<'a>> {
    let (cell, corner) = (task.cell, task.corner);
    let ramp = full_ramp(corner, corner.header.delay_index.0[0], true);
    let stimulus = build_stimulus(cell, task.edge, true)?;
    let clock: Vec<(f64, bool)> = stimulus.changes_of(&cell.clock).iter().map(|c| Ok((event_time(c)?, c.high))).collect::<Result<_>>()?;
    let capture = capture_time(&clock, cell.clock_rises());
    if capture != Some(T_CAPTURE) {
        bail!("{}: the last {} clock edge is at {capture:?} s, not at the capture event {T_CAPTURE:e} s", cell.name, cell.capture);
    }
    let mut bench = MetaBench { task: task.clone(), ramp, stimulus, sources: String::new(), margin: None, fall: None };
    bench.sources = bench.render_sources()?;
    Ok(bench)
}

/// The capture event among a clock's changes (time, level after): its last edge
/// to the capturing level, which for a latch is the closing edge.
pub fn capture_time(changes: &[(f64, bool)], rises: bool) -> Option<f64> {
    changes.iter().filter(|(_, high)| *high == rises).map(|(time, _)| *time).reduce(f64::max)
}

/// Time of the 50 % point of a change. The control script places the data edge.
fn event_time(change: &Change) -> Result<f64> {
    match change.event {
        Event::ResetReleased => Ok(T_RESET),
        Event::Capture => Ok(T_FIRST),
        Event::Reopen => Ok(T_REOPEN),
        Event::Measured => Ok(T_CAPTURE),
        other => bail!("the metastability bench has no time for {other:?} in slot {}", change.slot),
    }
}

impl<'a> MetaBench<'a> {
    pub fn t_stop(&self) -> f64 {
        self.last_clock_edge() + WINDOW
    }

    /// The capture event, or on a slave-loop bench the clock's fall after it.
    fn last_clock_edge(&self) -> f64 {
        match self.fall {
            Some(fall) => T_CAPTURE + fall,
            None => T_CAPTURE,
        }
    }

    /// The slave-loop bench: the clock falls `fall` after the capture event, so that the
    /// slave loop closes on whatever level the master hands over, and the slave's nodes
    /// are the loop that is judged. Flip-flops with a slave loop in cells.toml only.
    pub fn slave(&self, fall: f64) -> Result<MetaBench<'a>> {
        let cell = self.task.cell;
        if cell.kind != Kind::Flipflop || cell.slave.is_none() || !cell.clock_rises() {
            bail!("{}: the slave-loop bench needs a flip-flop with its slave loop in cells.toml", cell.name);
        }
        if !(fall > self.ramp) {
            bail!("{}: the clock must fall more than one ramp after the capture event, not {fall:e} s", cell.name);
        }
        let mut bench = MetaBench { fall: Some(fall), ..self.clone() };
        bench.sources = bench.render_sources()?;
        Ok(bench)
    }

    /// half the clock and data ramps' full time, s
    pub fn half_ramp(&self) -> f64 {
        self.ramp / 2.0
    }

    /// The loop whose nodes are judged: the storage nodes, or the slave loop's.
    fn loop_nodes(&self) -> [String; 2] {
        let cell = self.task.cell;
        match (&self.fall, &cell.slave) {
            (Some(_), Some(slave)) => slave.clone(),
            _ => cell.storage.clone(),
        }
    }

    /// Output threshold in volts; the last crossing may go either way, so
    /// rise and fall thresholds must agree.
    pub fn vth(&self) -> Result<f64> {
        let header = &self.task.corner.header;
        if header.output_threshold_pct_rise != header.output_threshold_pct_fall {
            bail!("output thresholds differ for rise and fall; the last-crossing measure needs one level");
        }
        Ok(self.task.corner.vdd() * header.output_threshold_pct_rise / 100.0)
    }

    /// Half the supply, where the storage nodes count as resolved.
    pub fn vhalf(&self) -> f64 {
        self.task.corner.vdd() / 2.0
    }

    fn levels(&self) -> (f64, f64) {
        match self.task.edge {
            Edge::Rise => (0.0, self.task.corner.vdd()),
            Edge::Fall => (self.task.corner.vdd(), 0.0),
        }
    }

    /// Time of the data edge's input-threshold crossing for a ramp centred on `centre`.
    pub fn data_crossing(&self, centre: f64) -> f64 {
        let header = &self.task.corner.header;
        let share = match self.task.edge {
            Edge::Rise => header.input_threshold_pct_rise / 100.0,
            Edge::Fall => 1.0 - header.input_threshold_pct_fall / 100.0,
        };
        centre + (share - 0.5) * self.ramp
    }

    /// +1 when storage[0] above storage[1] means the new data is held.
    fn sense(&self) -> f64 {
        match self.task.edge {
            Edge::Rise => 1.0,
            Edge::Fall => -1.0,
        }
    }

    /// PWL of one input with ramps centred on the event times.
    fn pwl(&self, pin: &str) -> Result<String> {
        let half = self.ramp / 2.0;
        let level = |high: bool| num(if high { self.task.corner.vdd() } else { 0.0 });
        let mut last = f64::NEG_INFINITY;
        let mut ramp = |change: &Change| -> Result<(String, String)> {
            let time = event_time(change)?;
            if time <= last {
                bail!("{}: two changes of {pin} fall at {time:e} s in the metastability bench", self.task.cell.name);
            }
            last = time;
            Ok((num(time - half), num(time + half)))
        };
        let mut points = self.stimulus.pwl_points(pin, &level, &mut ramp)?;
        if let (Some(fall), true) = (self.fall, pin == self.task.cell.clock) {
            let centre = T_CAPTURE + fall;
            points.push(format!("{} {}", num(centre - half), level(true)));
            points.push(format!("{} {}", num(centre + half), level(false)));
        }
        Ok(format!("PWL({})", points.join(" ")))
    }

    /// The clock, then every other input but the data in name order.
    fn render_sources(&self) -> Result<String> {
        let cell = self.task.cell;
        let mut lines = vec![format!("Vclk {} 0 {}", cell.clock, self.pwl(&cell.clock)?)];
        for (pin, high) in &self.stimulus.initial {
            if *pin == cell.clock || *pin == cell.data {
                continue;
            }
            let source = if self.stimulus.changes_of(pin).is_empty() {
                format!("DC {}", num(if *high { self.task.corner.vdd() } else { 0.0 }))
            } else {
                self.pwl(pin)?
            };
            lines.push(format!("Vtie_{pin} {pin} 0 {source}"));
        }
        Ok(lines.join("\n"))
    }

    fn common(&self) -> Result<Vars> {
        let (old, new) = self.levels();
        let mut pairs = vec![
            ("cell", self.task.cell.name.clone()),
            ("corner", self.task.corner.name.clone()),
            ("section", self.task.corner.section.clone()),
            ("temp", num(self.task.temp)),
            ("edge", self.task.edge.to_string()),
            ("vdd", num(self.task.corner.vdd())),
            ("data", self.task.cell.data.clone()),
            ("d_old", num(old)),
            ("d_new", num(new)),
            ("ports", self.task.cell.ports.join(" ")),
            ("output", self.task.cell.output.clone()),
            ("q", self.task.cell.output.to_ascii_lowercase()),
            ("cload", num(self.task.cload)),
            ("tstep", TSTEP.to_string()),
            ("tstop", num(self.t_stop())),
            ("tcap", num(T_CAPTURE)),
            ("sense", num(self.sense())),
            ("s1", self.loop_nodes()[0].to_ascii_lowercase()),
            ("s2", self.loop_nodes()[1].to_ascii_lowercase()),
            ("vth", num(self.vth()?)),
            ("vhalf", num(self.task.corner.vdd() / 2.0)),
            ("half_ramp", num(self.ramp / 2.0)),
        ];
        pairs.push(("sources", self.sources.clone()));
        Ok(vars(&pairs))
    }

    /// A deck whose data edge starts at the capture event, for the script to move.
    pub fn deck(&self, script: &str) -> Result<String> {
        let mut values = self.common()?;
        values.insert("t1".into(), num(T_CAPTURE - self.ramp / 2.0));
        values.insert("t2".into(), num(T_CAPTURE + self.ramp / 2.0));
        values.insert("script".into(), script.to_string());
        render(TEMPLATE, &values)
    }

    /// Control lines for one direct transient with the data's 50 % point at `base + delta`.
    /// The corner times are set with `alter @vdata[pwl]` at full double precision, because
    /// ngspice substitutes a `.param` with six significant digits.
    pub fn point(&self, index: usize, base: f64, delta: f64) -> Result<String> {
        let mut values = self.common()?;
        let half = self.ramp / 2.0;
        values.insert("i".into(), index.to_string());
        values.insert("delta".into(), num(delta));
        values.insert("t1".into(), num(base + delta - half));
        values.insert("t2".into(), num(base + delta + half));
        values.insert("stops".into(), self.stops(base + delta + half)?);
        let transparent = match self.task.cell.kind {
            Kind::Latch => render(TRANSPARENT, &values)?,
            Kind::Flipflop => String::new(),
        };
        values.insert("transparent".into(), transparent);
        render(POINT, &values)
    }

    /// The same bench with runs that stop at their verdict, `margin` after the later
    /// of the data and clock ramps.
    pub fn stopping(&self, margin: f64) -> MetaBench<'a> {
        MetaBench { margin: Some(margin), ..self.clone() }
    }

    /// Two `stop` commands, one for each state the loop can resolve to: both storage
    /// nodes and Q within 10 % of the rails of that state, once the data ramp (ending
    /// at `data_end`) and the clock ramp are over and the margin has passed. Q must
    /// reach its rail, because on the falling missed side it returns only after the
    /// loop has resolved. Without a margin the run keeps its full length.
    ///
    /// A `stop when time` condition sets an ngspice breakpoint, and a breakpoint where
    /// the sources have none moves the run's time steps and with them the balance point
    /// (a run at 1e-20 s from balance resolved 7 ps earlier with one at 2.3 ns). The
    /// condition therefore reads the timer node, which adds no breakpoint and left
    /// every resolution time unchanged in all seven digits.
    ///
    /// A run whose margin reaches into its last two steps keeps its full length.
    pub fn stops(&self, data_end: f64) -> Result<String> {
        let Some(margin) = self.margin else { return Ok(String::new()) };
        let cell = self.task.cell;
        let output = cell.outputs().find(|p| p.name == cell.output).ok_or_else(|| anyhow!("{}: no output {}", cell.name, cell.output))?;
        let vdd = self.task.corner.vdd();
        let (high, low) = (num(0.9 * vdd), num(0.1 * vdd));
        let clock_end = self.last_clock_edge() + self.ramp / 2.0;
        let after = data_end.max(clock_end) + margin;
        let last = self.t_stop() - LAST_STEPS * step_seconds();
        if after >= last {
            return Ok(String::new());
        }
        let [s1, s2] = self.loop_nodes().map(|node| format!("v(xdut.{})", node.to_ascii_lowercase()));
        let q = format!("v({})", cell.output.to_ascii_lowercase());
        let mut lines = Vec::new();
        for first_high in [true, false] {
            let (first, second) = if first_high { (">", "<") } else { ("<", ">") };
            let level = |sense: &str| if sense == ">" { high.clone() } else { low.clone() };
            let q_sense = if first_high != output.inverted { ">" } else { "<" };
            lines.push(format!(
                "stop when v(timer) > {} when v(timer) < {} when {s1} {first} {} when {s2} {second} {} when {q} {q_sense} {}",
                num(after * 1e9),
                num(last * 1e9),
                level(first),
                level(second),
                level(q_sense)
            ));
        }
        Ok(lines.join("\n"))
    }

    /// Control lines for direct transients at the given point numbers and offsets.
    pub fn numbered_script(&self, base: f64, points: &[(usize, f64)]) -> Result<String> {
        let mut script = String::new();
        for (index, delta) in points {
            script.push_str(&self.point(*index, base, *delta)?);
        }
        Ok(script)
    }

    /// Control lines for direct transients at `deltas`, numbered from `first`.
    #[cfg(test)]
    pub fn points_script(&self, first: usize, base: f64, deltas: &[f64]) -> Result<String> {
        let mut script = String::new();
        for (offset, delta) in deltas.iter().enumerate() {
            script.push_str(&self.point(first + offset, base, *delta)?);
        }
        Ok(script)
    }

    /// Bisection of the offset between `lo` (captured) and `hi` (missed), relative to `base`.
    #[cfg(test)]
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
    use crate::cell::load_cells;
    use crate::cell::tests::dfrbp_cell;
    use crate::cell::Step;
    use crate::corner::load_corners;
    use crate::corner::tests::typ_corner;
    use crate::kit::{Kit, KIT_NAME};
    use crate::session::Output;

    fn corner_times(script: &str) -> (f64, f64) {
        let line = script.lines().find(|l| l.starts_with("alter @vdata[pwl]")).expect("alter line");
        let words: Vec<&str> = line.split_whitespace().collect();
        // alter @vdata[pwl] = [ 0 v t1 v t2 v ]
        (words[6].parse().unwrap(), words[8].parse().unwrap())
    }

    #[test]
    fn offset_of_1e17_survives_the_control_script() {
        let kit = Kit::open(None, KIT_NAME).expect("kit");
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let cells = load_cells(root, &kit, &["sg13g2_dfrbp_1".into()]).unwrap();
        let (corners, _) = load_corners(root, &kit, &["typ".into()]).unwrap();
        let bench = meta_bench(&Task { cell: &cells[0], corner: &corners[0], edge: Edge::Rise, temp: 25.0, cload: 6e-15 }).unwrap();
        let base = T_CAPTURE - 93.769548238e-12;
        let half = bench.ramp / 2.0;
        let both = bench.points_script(3, base, &[-1e-17, 1e-17]).unwrap();
        assert!(both.contains("* point 3:") && both.contains("p4_dend"), "{both}");
        let (early_1, early_2) = corner_times(&bench.point(0, base, -1e-17).unwrap());
        let (late_1, late_2) = corner_times(&bench.point(0, base, 1e-17).unwrap());
        assert_eq!(early_1, base - 1e-17 - half);
        assert_eq!(late_2, base + 1e-17 + half);
        assert!(((late_1 - early_1) - 2e-17).abs() < 1e-22);
        assert!(((late_2 - early_2) - 2e-17).abs() < 1e-22);
    }

    /// A deck whose storage nodes and Q are canned PWL sources inside a stand-in
    /// for sg13g2_dfrbp_1, run with the bench's own control lines for one point.
    fn canned_run(bench: &MetaBench, base: f64, delta: f64, waves: [&str; 3], name: &str) -> Output {
        canned_points(bench, base, &[delta], waves, name)
    }

    fn canned_points(bench: &MetaBench, base: f64, deltas: &[f64], waves: [&str; 3], name: &str) -> Output {
        let kit = Kit::open(None, KIT_NAME).expect("kit");
        let [first, second, q] = waves;
        let deck = format!(
            "* canned loop with the stop lines of the metastability bench\n\
             {}\n\
             Vdata D 0 PWL(0 1.2 1n 1.2)\n\
             Vtimer timer 0 PWL(0 0 1e-6 1e3)\n\
             Xdut Q D CLK canned\n\
             .subckt canned q d clk\n\
             Vfirst net4 0 PWL({first})\n\
             Vsecond net6 0 PWL({second})\n\
             Vq q 0 PWL({q})\n\
             .ends\n\
             .control\nset csnumprec=15\n{}echo \"session_done = 1\"\n.endc\n.end\n",
            bench.sources.lines().next().unwrap(),
            bench.points_script(0, base, deltas).unwrap()
        );
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let log = crate::session::tests::plain_ngspice(&kit, &root.join("build/runs/tests").join(name), &deck);
        crate::session::parse_log(&log).unwrap_or_else(|e| panic!("{e:#}\n{log}"))
    }

    #[test]
    fn the_stop_waits_for_q_to_return_after_the_loop_resolves() {
        // falling D on the missed side: the loop resolves to the old, high state 1.3 ns
        // after the capture event while Q, which drifted low, returns only at 1.566 ns
        let cell = dfrbp_cell();
        let corner = typ_corner();
        let bench = meta_bench(&Task { cell: &cell, corner: &corner, edge: Edge::Fall, temp: 25.0, cload: 6e-15 }).unwrap().stopping(354e-12);
        let base = T_CAPTURE - 97.29e-12;
        let at = |t: f64| num(T_CAPTURE + t);
        let first = format!("0 1.2 {} 0.62 {} 0.6 {} 1.2", at(0.05e-9), at(1.25e-9), at(1.35e-9));
        let second = format!("0 0 {} 0.58 {} 0.6 {} 0", at(0.05e-9), at(1.25e-9), at(1.35e-9));
        let returning = format!("0 1.2 {} 1.2 {} 0.05 {} 0.05 {} 1.2", at(0.1e-9), at(0.5e-9), at(1.53e-9), at(1.6e-9));
        let out = canned_run(&bench, base, 2e-21, [&first, &second, &returning], "canned_missed_fall");
        let (t_end, t_q) = (out.get("p0_tend").unwrap() - T_CAPTURE, out.get("p0_tq").unwrap() - T_CAPTURE);
        assert!((t_q - (1.53e-9 + 0.07e-9 * 0.55 / 1.15)).abs() < 1e-13, "Q returned at {t_q:e} s");
        // the run ends once Q is within 10 % of the supply of its rail, and not before
        let within = 1.53e-9 + 0.07e-9 * (1.08 - 0.05) / 1.15;
        assert!(t_end >= within && t_end < within + 5e-12, "run ended at {t_end:e} s");

        // Q that never returns holds the run to its end
        let stays = format!("0 1.2 {} 1.2 {} 0.05", at(0.1e-9), at(0.5e-9));
        let out = canned_run(&bench, base, 2e-21, [&first, &second, &stays], "canned_missed_fall_no_return");
        assert!((out.get("p0_tend").unwrap() - bench.t_stop()).abs() < 1e-12);
        assert!(out.get("p0_tq").unwrap() - T_CAPTURE < 0.5e-9, "only the drift crosses");

        // every node at the old rails from the start: the run ends just past the margin
        let (high, low) = ("0 1.2".to_string(), "0 0".to_string());
        let out = canned_run(&bench, base, 2e-21, [&high, &low, &high], "canned_missed_fall_at_rest");
        let after = T_CAPTURE + bench.ramp / 2.0 + 354e-12;
        let t_end = out.get("p0_tend").unwrap();
        assert!(t_end > after && t_end < after + 2e-12, "run ended at {t_end:e} s");

        // Q within 10 % of its rail only at the last time point: the run keeps its full
        // length, and the next run of the session is whole
        let late = format!("0 1.2 {} 1.2 {} 0.05 {} 0.05 {} 1.0801", at(0.1e-9), at(0.5e-9), num(bench.t_stop() - 10e-12), num(bench.t_stop()));
        let out = canned_points(&bench, base, &[2e-21, 2e-21], [&first, &second, &late], "canned_missed_fall_last_steps");
        for key in ["p0_tend", "p1_tend"] {
            assert!((out.get(key).unwrap() - bench.t_stop()).abs() < 1e-12, "{key} {:e}", out.get(key).unwrap());
        }
        assert!(bench.stops(base + 2e-21).unwrap().contains(&format!("when v(timer) < {}", num((bench.t_stop() - 2e-12) * 1e9))));

        // the same bench without a margin keeps the full length
        let full = meta_bench(&Task { cell: &cell, corner: &corner, edge: Edge::Fall, temp: 25.0, cload: 6e-15 }).unwrap();
        let out = canned_run(&full, base, 2e-21, [&high, &low, &high], "canned_missed_fall_full");
        assert!((out.get("p0_tend").unwrap() - full.t_stop()).abs() < 1e-12);
    }

    #[test]
    fn sources_centre_each_ramp_on_its_event() {
        let cell = dfrbp_cell();
        let corner = typ_corner();
        let bench = meta_bench(&Task { cell: &cell, corner: &corner, edge: Edge::Fall, temp: 25.0, cload: 6e-15 }).unwrap();
        // 18.6 ps between 20 and 80 percent is a 31 ps ramp
        assert!((bench.ramp - 31e-12).abs() < 1e-24, "{}", bench.ramp);
        let half = bench.ramp / 2.0;
        let lines: Vec<String> = bench.sources.lines().map(str::to_string).collect();
        let clock = [T_FIRST, T_REOPEN, T_CAPTURE];
        let expected = format!(
            "Vclk CLK 0 PWL(0 0e0 {} 0e0 {} 1.2e0 {} 1.2e0 {} 0e0 {} 0e0 {} 1.2e0)",
            num(clock[0] - half),
            num(clock[0] + half),
            num(clock[1] - half),
            num(clock[1] + half),
            num(clock[2] - half),
            num(clock[2] + half)
        );
        assert_eq!(lines[0], expected);
        assert_eq!(lines[1], format!("Vtie_RESET_B RESET_B 0 PWL(0 0e0 {} 0e0 {} 1.2e0)", num(T_RESET - half), num(T_RESET + half)));
        assert_eq!(lines.len(), 2);
    }

    #[test]
    fn a_reset_after_the_capture_has_no_time_on_the_bench() {
        let mut cell = dfrbp_cell();
        cell.start.rise = vec![Step::Capture, Step::Reset];
        let corner = typ_corner();
        let err = meta_bench(&Task { cell: &cell, corner: &corner, edge: Edge::Rise, temp: 25.0, cload: 6e-15 }).unwrap_err();
        assert!(err.to_string().contains("ResetAsserted"), "{err}");
        cell.start.rise = vec![Step::Capture, Step::Capture];
        let err = meta_bench(&Task { cell: &cell, corner: &corner, edge: Edge::Rise, temp: 25.0, cload: 6e-15 }).unwrap_err();
        assert!(err.to_string().contains("two changes of CLK"), "{err}");
    }

    #[test]
    fn the_slave_bench_falls_after_the_capture_and_judges_the_slave_loop() {
        let (cell, corner) = (dfrbp_cell(), typ_corner());
        let task = Task { cell: &cell, corner: &corner, edge: Edge::Rise, temp: 25.0, cload: 6e-15 };
        let master = meta_bench(&task).unwrap();
        let slave = master.slave(564e-12).unwrap();
        let clock = slave.sources.lines().next().unwrap();
        assert!(clock.ends_with("2.5485e-9 1.2e0 2.5795000000000004e-9 0e0)"), "{clock}");
        assert!(master.sources.lines().next().unwrap().ends_with("2.0155000000000003e-9 1.2e0)"));
        assert_eq!(slave.t_stop(), master.t_stop() + 564e-12);
        let point = slave.stopping(400e-12).point(1, T_CAPTURE, -1e-17).unwrap();
        assert!(point.contains("v(xdut.net5) - v(xdut.net2)") && !point.contains("net4"), "{point}");
        // the stop waits for the fall's ramp and the margin
        assert!(point.contains("v(timer) > 2.9795000000000003e0"), "{point}");
        // a fall within one ramp of the capture, or a cell without a slave loop, is refused
        assert!(master.slave(20e-12).is_err());
        let mut bare = dfrbp_cell();
        bare.slave = None;
        let task = Task { cell: &bare, corner: &corner, edge: Edge::Rise, temp: 25.0, cload: 6e-15 };
        assert!(meta_bench(&task).unwrap().slave(564e-12).unwrap_err().to_string().contains("slave loop"));
    }

    #[test]
    fn the_capture_event_is_the_last_edge_to_the_capturing_level() {
        // sg13g2_dlhq_1 closes on GATE falling, sg13g2_dllrq_1 on GATE_N rising
        let dlhq = [(T_FIRST, false), (T_REOPEN, true), (T_CAPTURE, false)];
        let dllrq = [(T_FIRST, true), (T_REOPEN, false), (T_CAPTURE, true)];
        for (changes, rises) in [(dlhq, false), (dllrq, true)] {
            assert_eq!(capture_time(&changes, rises), Some(T_CAPTURE));
            let mut reversed = changes;
            reversed.reverse();
            assert_eq!(capture_time(&reversed, rises), Some(T_CAPTURE));
            // the opening edge is never taken
            assert_eq!(capture_time(&changes[..2], rises), Some(T_FIRST));
        }
        assert_eq!(capture_time(&[(T_REOPEN, true)], false), None);
    }

    #[test]
    fn latches_close_at_the_capture_event() {
        let kit = Kit::open(None, KIT_NAME).expect("kit");
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let cells = load_cells(root, &kit, &["sg13g2_dlhq_1".into(), "sg13g2_dllrq_1".into()]).unwrap();
        let (corners, _) = load_corners(root, &kit, &["typ".into()]).unwrap();
        for cell in &cells {
            let bench = meta_bench(&Task { cell, corner: &corners[0], edge: Edge::Fall, temp: 25.0, cload: 9e-15 }).unwrap();
            let clock = bench.sources.lines().next().unwrap().to_string();
            let last = clock.trim_end_matches(')').split_whitespace().last().unwrap().to_string();
            let closed = if cell.clock_rises() { "1.2e0" } else { "0e0" };
            assert_eq!(last, closed, "{}: {clock}", cell.name);
            let point = bench.point(0, T_CAPTURE - 50e-12, -1e-12).unwrap();
            assert!(point.contains("p0_tfirst") && point.contains("CROSS=1 FROM="), "{point}");
        }

    }
}
