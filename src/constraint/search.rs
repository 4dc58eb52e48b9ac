//! The pushout search: the least offset at which the capture still holds.

use anyhow::{bail, ensure, Result};

/// Clock to Q may grow by this share of its nominal value.
pub const PUSHOUT: f64 = 0.1;
/// Width of the final bracket of a table point, in seconds.
pub const RESOLUTION: f64 = 0.1e-12;
/// Runs one search may take, the nominal and the bracket included.
pub const MAX_TRIALS: usize = 40;
/// Outward steps from a predicted value before the bench's own ends are used.
const MAX_STEPS_OUT: usize = 12;

/// One run: the offset and its measured figure (clock to Q, D to Q or the
/// disturbance of the stored value), none when Q did not make the capture.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Trial {
    pub offset: f64,
    pub measured: Option<f64>,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Next {
    Run(f64),
    /// the least passing offset found, within RESOLUTION of the boundary
    Found(f64),
}

/// A bracket on the offset x (t_DC for setup, t_CD for hold) between a failing
/// and a passing run. A run passes when its measured figure is at most the limit,
/// and passing is taken as monotone in x. For the pushout criterion the figure y
/// is clock to Q (D to Q on a latch's setup) and the limit (1 + PUSHOUT) times
/// its nominal value; a latch's hold is given its limit on the disturbance. The
/// bracket is found by steps of doubling length from a predicted value. The inner
/// steps are regula falsi with the Illinois weighting on
/// h = exp(-(y - limit) / s) - 1, with s the scale given with the limit (the
/// pushout allowed). Near balance t_CQ grows as -τ ln(x - x_b), so h is close to
/// linear in x there, and a run without a capture counts as h = -1. A halving
/// follows whenever the bracket has not halved over two steps.
///
/// Every run but the nominal lies on a lattice of RESOLUTION steps, and the
/// answer is the least passing lattice point, one step above a failing one.
/// Any path to it gives the same answer, so a search started from an earlier
/// run's value repeats that value exactly.
#[derive(Debug, Clone)]
pub struct PushoutSearch {
    limit: f64,
    resolution: f64,
    /// least offset the bench can place, where the capture must fail
    floor: f64,
    /// the scale of h
    scale: f64,
    /// the figure is a delay, which must be positive
    delay: bool,
    /// failing end: offset and h
    low: Option<(f64, f64)>,
    /// passing end: offset and h
    high: (f64, f64),
    prediction: Option<(f64, f64)>,
    steps_down: usize,
    steps_up: usize,
    /// the prediction failed and no run above it has passed yet
    climbing: bool,
    /// end that the last inner steps replaced (true for the passing end) and how often running
    replaced: Option<(bool, usize)>,
    widths: Vec<f64>,
    pub trials: Vec<Trial>,
}

impl PushoutSearch {
    /// `nominal` is the run at the bench's largest offset, where the data has long
    /// settled, and its delay sets the limit. `floor` is the bench's least offset,
    /// where the capture must fail. `prediction` is a guess at the answer with its
    /// likely error.
    pub fn begin(nominal: Trial, floor: f64, prediction: Option<(f64, f64)>, resolution: f64) -> Result<PushoutSearch> {
        let Some(clock_to_q) = nominal.measured else {
            bail!("the nominal run at {:.4e} s made no capture", nominal.offset);
        };
        ensure!(clock_to_q > 0.0, "nominal clock to Q {clock_to_q:e} s is not positive");
        let limit = (1.0 + PUSHOUT) * clock_to_q;
        let scale = PUSHOUT * clock_to_q;
        PushoutSearch::start(nominal, (limit, scale, true), floor, prediction, resolution)
    }

    /// A search against a given limit and scale of a figure that is not a delay,
    /// such as a disturbance in volts. The nominal run must pass.
    pub fn within(nominal: Trial, (limit, scale): (f64, f64), floor: f64, prediction: Option<(f64, f64)>, resolution: f64) -> Result<PushoutSearch> {
        ensure!(limit.is_finite() && scale.is_finite() && scale > 0.0, "limit {limit:e} with scale {scale:e} is no criterion");
        let Some(value) = nominal.measured else {
            bail!("the nominal run at {:.4e} s has no measured value", nominal.offset);
        };
        ensure!(value.is_finite() && value <= limit, "the nominal run at {:.4e} s measures {value:e}, past its limit {limit:e}", nominal.offset);
        PushoutSearch::start(nominal, (limit, scale, false), floor, prediction, resolution)
    }

    fn start(nominal: Trial, (limit, scale, delay): (f64, f64, bool), floor: f64, prediction: Option<(f64, f64)>, resolution: f64) -> Result<PushoutSearch> {
        let value = nominal.measured.expect("checked by the caller");
        ensure!(floor < nominal.offset, "the bench's offsets {floor:e} to {:e} s are empty", nominal.offset);
        let prediction = prediction
            .filter(|(value, spread)| value.is_finite() && spread.is_finite())
            .map(|(value, spread)| (value.clamp(floor, nominal.offset), spread.abs().max(resolution)));
        ensure!(resolution > 0.0, "search resolution {resolution:e} s is not positive");
        let floor = above(floor, resolution) as f64 * resolution;
        ensure!(floor < nominal.offset, "the bench's offsets hold no lattice point below {:e} s", nominal.offset);
        Ok(PushoutSearch {
            limit,
            resolution,
            scale,
            delay,
            floor,
            low: None,
            high: (nominal.offset, (-(value - limit) / scale).exp() - 1.0),
            prediction,
            steps_down: 0,
            steps_up: 0,
            climbing: false,
            replaced: None,
            widths: Vec::new(),
            trials: vec![nominal],
        })
    }

    #[cfg(test)]
    pub fn limit(&self) -> f64 {
        self.limit
    }

    /// A run passes when its figure is at most the limit; one without a capture fails.
    pub fn passes(&self, measured: Option<f64>) -> bool {
        measured.is_some_and(|t| t - self.limit <= 0.0)
    }

    pub fn next(&self) -> Result<Next> {
        ensure!(
            self.trials.len() < MAX_TRIALS,
            "no answer within {MAX_TRIALS} runs (failing end {:?}, passing end {:e} s)",
            self.low,
            self.high.0
        );
        let (high, high_h) = self.high;

        let resolution = self.resolution;
        let on_lattice = |x: f64| (x / resolution).round() as i64;
        let below_high = below(high, resolution);

        // bracket
        let Some((low, low_h)) = self.low else {
            let floor = on_lattice(self.floor);
            let k = match self.prediction {
                None => floor,
                Some((value, _)) if self.trials.len() == 1 => on_lattice(value),
                Some(_) if self.steps_down >= MAX_STEPS_OUT => floor,
                Some((_, spread)) => on_lattice(high - spread * 2f64.powi(self.steps_down as i32)),
            };
            return Ok(Next::Run(k.clamp(floor, below_high.max(floor)) as f64 * resolution));
        };
        let (least, most) = (on_lattice(low) + 1, below_high);
        if least > most {
            ensure!(on_lattice(high) as f64 * resolution == high, "no lattice offset below the settled one at {high:e} s passes");
            return Ok(Next::Found(high));
        }
        if self.climbing && self.steps_up < MAX_STEPS_OUT {
            let (_, spread) = self.prediction.expect("climbing needs a prediction");
            let k = on_lattice(low + spread * 2f64.powi(self.steps_up as i32));
            if k < most {
                return Ok(Next::Run(k.max(least) as f64 * resolution));
            }
        }

        // inner step
        let stalled = self.widths.len() >= 3 && self.widths[self.widths.len() - 1] > self.widths[self.widths.len() - 3] / 2.0;
        let guess = if stalled {
            (low + high) / 2.0
        } else {
            // Illinois: an end kept through two steps running counts half, then a quarter
            let (mut a, mut b) = (low_h, high_h);
            match self.replaced {
                Some((true, count)) if count >= 2 => a /= 2f64.powi(count as i32 - 1),
                Some((false, count)) if count >= 2 => b /= 2f64.powi(count as i32 - 1),
                _ => {}
            }
            high - b * (high - low) / (b - a)
        };
        Ok(Next::Run(on_lattice(guess).clamp(least, most) as f64 * resolution))
    }

    pub fn observe(&mut self, trial: Trial) -> Result<()> {
        let x = trial.offset;
        ensure!(x.is_finite(), "offset {x} is not finite");
        if let Some(t) = trial.measured {
            ensure!(t.is_finite(), "the figure measured at offset {x:e} s is not finite");
            ensure!(!self.delay || t > 0.0, "clock to Q {t:e} s at offset {x:e} s is not a positive time");
            ensure!(self.delay || t >= 0.0, "the disturbance {t:e} at offset {x:e} s is negative");
        }
        let passed = self.passes(trial.measured);
        let excess = trial.measured.map(|t| t - self.limit);
        let h = excess.map_or(-1.0, |e| (-e / self.scale).exp() - 1.0);
        let first = self.trials.len() == 1;
        self.trials.push(trial);
        let (high, _) = self.high;

        match self.low {
            // bracket
            None => {
                ensure!(x < high, "offset {x:e} s is not below the passing end {high:e} s");
                if passed {
                    ensure!(x > self.floor, "the capture passed at the bench's least offset {x:e} s, where the data moves after the clock");
                    self.high = (x, h);
                    if !first {
                        self.steps_down += 1;
                    }
                } else {
                    self.low = Some((x, h));
                    self.climbing = first && self.prediction.is_some();
                }
            }
            Some((low, _)) => {
                ensure!(x > low && x < high, "offset {x:e} s lies outside the bracket {low:e} to {high:e} s");
                let climbing = self.climbing && self.steps_up < MAX_STEPS_OUT;
                if passed {
                    self.high = (x, h);
                    self.climbing = false;
                } else {
                    self.low = Some((x, h));
                }
                if climbing {
                    self.steps_up += 1;
                    return Ok(());
                }
                self.replaced = Some(match self.replaced {
                    Some((side, count)) if side == passed => (side, count + 1),
                    _ => (passed, 1),
                });
                self.widths.push(self.high.0 - self.low.expect("set").0);
            }
        }
        Ok(())
    }
}

/// Index of the largest lattice point strictly below `x`.
fn below(x: f64, resolution: f64) -> i64 {
    let y = x / resolution;
    if (y - y.round()).abs() < 1e-6 {
        y.round() as i64 - 1
    } else {
        y.floor() as i64
    }
}

/// Index of the least lattice point strictly above `x`.
fn above(x: f64, resolution: f64) -> i64 {
    let y = x / resolution;
    if (y - y.round()).abs() < 1e-6 {
        y.round() as i64 + 1
    } else {
        y.ceil() as i64
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;

    /// Clock to Q of a canned curve: 200 ps nominal, pushed out as the offset
    /// nears a balance point at 90 ps, with no capture below it.
    fn canned(x: f64) -> Option<f64> {
        let balance = 90.0 * PS;
        (x > balance).then(|| 200.0 * PS + 8.0 * PS * (-(x - balance) / (12.0 * PS)).exp() + 6.0 * PS * (20.0 * PS / (x - balance)).ln().max(0.0))
    }

    fn search_canned(curve: &dyn Fn(f64) -> Option<f64>, prediction: Option<(f64, f64)>) -> Result<(f64, usize)> {
        let settled = 1200.0 * PS;
        let mut search = PushoutSearch::begin(Trial { offset: settled, measured: curve(settled) }, -300.0 * PS, prediction, RESOLUTION)?;
        loop {
            match search.next()? {
                Next::Found(x) => return Ok((x, search.trials.len())),
                Next::Run(x) => search.observe(Trial { offset: x, measured: curve(x) })?,
            }
        }
    }

    /// The boundary of the canned curve, by plain halving to 1e-6 ps.
    fn boundary(curve: &dyn Fn(f64) -> Option<f64>) -> f64 {
        let limit = 1.1 * curve(1200.0 * PS).unwrap();
        let (mut low, mut high) = (90.0 * PS, 1200.0 * PS);
        while high - low > 1e-18 {
            let middle = (low + high) / 2.0;
            if curve(middle).is_some_and(|t| t <= limit) {
                high = middle;
            } else {
                low = middle;
            }
        }
        high
    }

    #[test]
    fn finds_the_boundary_to_the_resolution_with_and_without_a_prediction() {
        let truth = boundary(&canned);
        let mut answers = Vec::new();
        for prediction in [None, Some((truth + 7.0 * PS, 3.0 * PS)), Some((truth - 7.0 * PS, 3.0 * PS)), Some((truth + 80.0 * PS, 1.0 * PS))] {
            let (found, runs) = search_canned(&canned, prediction).unwrap();
            assert!(found >= truth && found - truth <= RESOLUTION, "{prediction:?}: found {found:e}, boundary {truth:e}");
            assert!(runs <= 20, "{prediction:?}: {runs} runs");
            answers.push(found);
        }
        assert!(answers.iter().all(|a| *a == answers[0]), "every path gives the same lattice point: {answers:?}");
        let (again, runs) = search_canned(&canned, Some((answers[0], RESOLUTION))).unwrap();
        assert_eq!((again, runs), (answers[0], 3), "an earlier answer repeats in the nominal and two runs");
        let (_, near) = search_canned(&canned, Some((truth + 0.5 * PS, 2.0 * PS))).unwrap();
        let (_, close) = search_canned(&canned, Some((truth + 7.0 * PS, 3.0 * PS))).unwrap();
        let (_, cold) = search_canned(&canned, None).unwrap();
        assert!(near <= 7 && close <= 9 && close < cold, "runs: {near} from 0.5 ps off, {close} from 7 ps off, {cold} without a guess");
    }

    #[test]
    fn just_inside_passes_and_just_past_fails() {
        let mut search = PushoutSearch::begin(Trial { offset: 1e-9, measured: Some(200.0 * PS) }, -1e-9, None, RESOLUTION).unwrap();
        assert!((search.limit() - 220.0 * PS).abs() < 1e-18);
        search.observe(Trial { offset: -1e-9 + PS, measured: None }).unwrap();
        // 219.99 ps passes and becomes the passing end; 220.01 ps fails
        search.observe(Trial { offset: 100.0 * PS, measured: Some(219.99 * PS) }).unwrap();
        assert_eq!(search.high.0, 100.0 * PS);
        search.observe(Trial { offset: 99.0 * PS, measured: Some(220.01 * PS) }).unwrap();
        assert_eq!(search.low.unwrap().0, 99.0 * PS);
        assert_eq!(search.high.0, 100.0 * PS);
    }

    #[test]
    fn a_nominal_without_capture_or_a_pass_at_the_floor_fails() {
        assert!(PushoutSearch::begin(Trial { offset: 1e-9, measured: None }, -1e-9, None, RESOLUTION).is_err());
        assert!(PushoutSearch::begin(Trial { offset: 1e-9, measured: Some(200.0 * PS) }, 2e-9, None, RESOLUTION).is_err());
        let mut search = PushoutSearch::begin(Trial { offset: 1e-9, measured: Some(200.0 * PS) }, -1e-9, None, RESOLUTION).unwrap();
        // the first lattice point above the bench's floor
        assert_eq!(search.next().unwrap(), Next::Run(-9999.0 * RESOLUTION));
        assert!(search.observe(Trial { offset: -1e-9, measured: Some(200.0 * PS) }).unwrap_err().to_string().contains("least offset"));
    }

    #[test]
    fn garbled_runs_fail() {
        let mut search = PushoutSearch::begin(Trial { offset: 1e-9, measured: Some(200.0 * PS) }, -1e-9, None, RESOLUTION).unwrap();
        assert!(search.observe(Trial { offset: f64::NAN, measured: None }).is_err());
        assert!(search.observe(Trial { offset: 0.0, measured: Some(-1.0 * PS) }).is_err());
        search.observe(Trial { offset: 0.0, measured: None }).unwrap();
        assert!(search.observe(Trial { offset: 2e-9, measured: Some(200.0 * PS) }).unwrap_err().to_string().contains("outside the bracket"));
    }

    #[test]
    fn a_search_at_its_run_limit_fails() {
        let nominal = Trial { offset: 1e-9, measured: Some(200.0 * PS) };
        let mut search = PushoutSearch::begin(nominal, -1e-9, None, RESOLUTION).unwrap();
        search.trials.resize(MAX_TRIALS - 1, nominal);
        assert!(search.next().is_ok());
        search.trials.push(nominal);
        assert!(search.next().unwrap_err().to_string().contains("no answer within"));
    }

    /// Disturbance of a canned hold curve, V: the full swing well before 40 ps, none
    /// well after, and a smooth step between.
    fn disturbance(x: f64) -> f64 {
        1.2 / (1.0 + ((x - 40.0 * PS) / (3.0 * PS)).exp())
    }

    fn search_disturbance(prediction: Option<(f64, f64)>) -> Result<f64> {
        let settled = 1500.0 * PS;
        let nominal = Trial { offset: settled, measured: Some(disturbance(settled)) };
        let mut search = PushoutSearch::within(nominal, (0.12, 0.12), -300.0 * PS, prediction, RESOLUTION)?;
        loop {
            match search.next()? {
                Next::Found(x) => return Ok(x),
                Next::Run(x) => search.observe(Trial { offset: x, measured: Some(disturbance(x)) })?,
            }
        }
    }

    #[test]
    fn a_disturbance_search_lands_on_the_least_passing_lattice_point() {
        // 1.2 / (1 + exp(u)) = 0.12 at u = ln 9
        let truth = 40.0 * PS + 3.0 * PS * 9f64.ln();
        let least = (truth / RESOLUTION).ceil() * RESOLUTION;
        for prediction in [None, Some((truth + 5.0 * PS, 2.0 * PS)), Some((truth - 30.0 * PS, 1.0 * PS))] {
            let found = search_disturbance(prediction).unwrap();
            assert!((found - least).abs() < 1e-6 * RESOLUTION, "{prediction:?}: found {found:e}, least passing {least:e}");
            assert!(disturbance(found) <= 0.12 && disturbance(found - RESOLUTION) > 0.12);
        }
    }

    #[test]
    fn a_disturbance_just_past_its_limit_fails_and_just_under_passes() {
        let nominal = Trial { offset: 1e-9, measured: Some(0.0) };
        let mut search = PushoutSearch::within(nominal, (0.12, 0.12), -1e-9, None, RESOLUTION).unwrap();
        search.observe(Trial { offset: -1e-9 + PS, measured: Some(1.2) }).unwrap();
        search.observe(Trial { offset: 100.0 * PS, measured: Some(0.1199) }).unwrap();
        assert_eq!(search.high.0, 100.0 * PS);
        search.observe(Trial { offset: 99.0 * PS, measured: Some(0.1201) }).unwrap();
        assert_eq!(search.low.unwrap().0, 99.0 * PS);
        assert!(search.observe(Trial { offset: 99.5 * PS, measured: Some(-0.01) }).unwrap_err().to_string().contains("negative"));
        assert!(search.observe(Trial { offset: 99.5 * PS, measured: Some(f64::NAN) }).is_err());
    }

    #[test]
    fn a_nominal_past_its_limit_or_without_a_value_fails() {
        let within = |measured: Option<f64>, limit: (f64, f64)| PushoutSearch::within(Trial { offset: 1e-9, measured }, limit, -1e-9, None, RESOLUTION);
        assert!(within(Some(0.1199), (0.12, 0.12)).is_ok());
        assert!(within(Some(0.1201), (0.12, 0.12)).unwrap_err().to_string().contains("past its limit"));
        assert!(within(None, (0.12, 0.12)).is_err());
        assert!(within(Some(f64::NAN), (0.12, 0.12)).is_err());
        assert!(within(Some(0.0), (0.12, 0.0)).is_err());
        assert!(within(Some(0.0), (f64::NAN, 0.12)).is_err());
    }
}
