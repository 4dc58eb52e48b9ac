//! The pushout search: the least offset at which the capture still holds.

use anyhow::{bail, ensure, Result};

/// Clock to Q may grow by this share of its nominal value.
pub const PUSHOUT: f64 = 0.1;
/// Width of the final bracket of a table point, in seconds.
pub const RESOLUTION: f64 = 0.1e-12;
/// Runs one search may take, the nominal and the bracket included.
pub const MAX_TRIALS: usize = 40;
/// Widenings of a predicted bracket before the bench's own ends are used.
const MAX_WIDENINGS: u32 = 12;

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
/// its nominal value; a latch's hold is given its limit on the disturbance.
///
/// Without a prediction the bracket is the bench's floor and the settled offset.
/// A prediction (value, spread) gives a bracket of two lattice points, k steps
/// below the value's own point and k - 1 above it, with k the spread in steps
/// (one at least). The upper end is run first. When it fails, the lower end
/// cannot pass and is skipped, and the bracket moves up. When both ends pass, it
/// moves down. Each move doubles the bracket's width, and after MAX_WIDENINGS
/// moves the search falls back to the floor or the settled offset. The inner
/// steps are regula falsi with the Illinois weighting on
/// h = exp(-(y - limit) / s) - 1, with s the scale given with the limit (the
/// pushout allowed). Near balance t_CQ grows as -τ ln(x - x_b), so h is close to
/// linear in x there, and a run without a capture counts as h = -1. A halving
/// follows whenever the bracket has not halved over two steps.
///
/// Every run but the nominal lies on a lattice of RESOLUTION steps, and the
/// answer is the least passing lattice point, one step above a failing one.
/// Any path to it gives the same answer. A search given an earlier run's value
/// with a spread of one step repeats that value in two runs after the nominal.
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
    /// lattice indices of the predicted bracket's lower and upper ends
    ends: Option<(i64, i64)>,
    stage: Stage,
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
        ensure!(resolution > 0.0, "search resolution {resolution:e} s is not positive");
        let prediction = prediction.filter(|(value, spread)| value.is_finite() && spread.is_finite());
        let (least, most) = (above(floor, resolution), below(nominal.offset, resolution));
        ensure!(least <= most, "the bench's offsets hold no lattice point below {:e} s", nominal.offset);
        let floor = least as f64 * resolution;

        // predicted bracket
        let ends = prediction.map(|(value, spread)| {
            let centre = (value.clamp(floor, nominal.offset) / resolution).round() as i64;
            let k = ((spread.abs() / resolution).round() as i64).clamp(1, most - least + 1);
            let upper = (centre + k - 1).clamp(least, most);
            (((centre - k).min(upper - 1)).max(least), upper)
        });

        Ok(PushoutSearch {
            limit,
            resolution,
            scale,
            delay,
            floor,
            low: None,
            high: (nominal.offset, (-(value - limit) / scale).exp() - 1.0),
            ends,
            stage: Stage::First,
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
            let k = match (self.stage, self.ends) {
                (Stage::First, Some((_, upper))) => upper,
                (Stage::LowerEnd, Some((lower, _))) => lower,
                (Stage::Down(count), Some(_)) if count <= MAX_WIDENINGS => on_lattice(high) - self.widening(count),
                _ => floor,
            };
            return Ok(Next::Run(k.clamp(floor, below_high.max(floor)) as f64 * resolution));
        };
        let (least, most) = (on_lattice(low) + 1, below_high);
        if least > most {
            ensure!(on_lattice(high) as f64 * resolution == high, "no lattice offset below the settled one at {high:e} s passes");
            return Ok(Next::Found(high));
        }
        if let Some(k) = self.reach_up() {
            return Ok(Next::Run(k.max(least) as f64 * resolution));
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
        self.trials.push(trial);
        let (high, _) = self.high;

        match self.low {
            // bracket
            None => {
                ensure!(x < high, "offset {x:e} s is not below the passing end {high:e} s");
                let predicted = self.ends.is_some();
                if passed {
                    ensure!(x > self.floor, "the capture passed at the bench's least offset {x:e} s, where the data moves after the clock");
                    self.high = (x, h);
                    self.stage = match self.stage {
                        Stage::First if predicted => Stage::LowerEnd,
                        Stage::LowerEnd => Stage::Down(1),
                        Stage::Down(count) => Stage::Down(count + 1),
                        stage => stage,
                    };
                } else {
                    self.low = Some((x, h));
                    self.stage = if self.stage == Stage::First && predicted { Stage::Up(1) } else { Stage::Inside };
                }
            }
            Some((low, _)) => {
                ensure!(x > low && x < high, "offset {x:e} s lies outside the bracket {low:e} to {high:e} s");
                let widening = self.reach_up().is_some();
                if passed {
                    self.high = (x, h);
                } else {
                    self.low = Some((x, h));
                }
                if widening {
                    self.stage = match self.stage {
                        Stage::Up(count) if !passed => Stage::Up(count + 1),
                        _ => Stage::Inside,
                    };
                    return Ok(());
                }
                self.stage = Stage::Inside;
                self.replaced = Some(match self.replaced {
                    Some((side, count)) if side == passed => (side, count + 1),
                    _ => (passed, 1),
                });
                self.widths.push(self.high.0 - self.low.expect("set").0);
            }
        }
        Ok(())
    }

    /// Lattice steps from the kept end to the far end of the bracket after `count` widenings.
    fn widening(&self, count: u32) -> i64 {
        let (lower, upper) = self.ends.expect("a widening needs a predicted bracket");
        (upper - lower).max(1).saturating_mul(1 << count)
    }

    /// The next upper end of a bracket moving up, while it stays below the passing end.
    fn reach_up(&self) -> Option<i64> {
        let (Stage::Up(count), Some((low, _))) = (self.stage, self.low) else {
            return None;
        };
        let k = (low / self.resolution).round() as i64 + self.widening(count);
        (count <= MAX_WIDENINGS && k <= below(self.high.0, self.resolution)).then_some(k)
    }
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Stage {
    /// the floor, or the upper end of a predicted bracket
    First,
    /// the upper end passed, so the lower end follows
    LowerEnd,
    /// the bracket moves down, this widening next
    Down(u32),
    /// the upper end failed and the bracket moves up, this widening next
    Up(u32),
    /// inner steps
    Inside,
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

    fn run_search(curve: &dyn Fn(f64) -> Option<f64>, prediction: Option<(f64, f64)>) -> Result<(f64, PushoutSearch)> {
        let settled = 1200.0 * PS;
        let mut search = PushoutSearch::begin(Trial { offset: settled, measured: curve(settled) }, -300.0 * PS, prediction, RESOLUTION)?;
        loop {
            match search.next()? {
                Next::Found(x) => return Ok((x, search)),
                Next::Run(x) => search.observe(Trial { offset: x, measured: curve(x) })?,
            }
        }
    }

    fn search_canned(curve: &dyn Fn(f64) -> Option<f64>, prediction: Option<(f64, f64)>) -> Result<(f64, usize)> {
        run_search(curve, prediction).map(|(found, search)| (found, search.trials.len()))
    }

    fn step(offset: f64) -> i64 {
        (offset / RESOLUTION).round() as i64
    }

    /// The run at `offset` was made and passed or failed as given.
    fn ran(search: &PushoutSearch, offset: f64, passed: bool) -> bool {
        search.trials.iter().any(|t| (t.offset - offset).abs() < 1e-6 * RESOLUTION && search.passes(t.measured) == passed)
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
    fn an_answer_inside_the_predicted_bracket_takes_fewer_runs_than_a_cold_search() {
        let (cold, search) = run_search(&canned, None).unwrap();
        let cold_runs = search.trials.len();
        for spread in [1.0 * PS, 2.0 * PS, 5.0 * PS] {
            for miss in [-0.8, -0.5, -0.1, 0.0, 0.1, 0.5, 0.8] {
                let value = cold + miss * spread;
                let (found, search) = run_search(&canned, Some((value, spread))).unwrap();
                let (centre, k) = ((value / RESOLUTION).round(), (spread / RESOLUTION).round());
                let (lower, upper) = ((centre - k) * RESOLUTION, (centre + k - 1.0) * RESOLUTION);

                // upper end first, and it passes while the lower end fails
                let offsets: Vec<f64> = search.trials[1..3].iter().map(|t| t.offset).collect();
                assert_eq!(offsets, [upper, lower], "{miss} of {spread:e}");
                assert!(ran(&search, upper, true) && ran(&search, lower, false), "{miss} of {spread:e}: the answer lies outside the bracket");

                assert_eq!(found, cold, "{miss} of {spread:e}");
                assert!(ran(&search, found - RESOLUTION, false), "{miss} of {spread:e}: the step below the answer was not run");
                assert!(search.trials.len() < cold_runs, "{miss} of {spread:e}: {} runs, {cold_runs} without a guess", search.trials.len());
            }
        }
    }

    #[test]
    fn an_answer_just_past_the_predicted_bracket_widens_it() {
        let (cold, _) = run_search(&canned, None).unwrap();
        for spread in [RESOLUTION, 1.0 * PS, 2.0 * PS, 5.0 * PS] {
            let k = (spread / RESOLUTION).round() as i64;
            let steps = |search: &PushoutSearch| search.trials.iter().map(|t| step(t.offset)).collect::<Vec<_>>();

            // one step above the upper end: the lower end is skipped and the bracket moves up
            let upper = step(cold) - 1;
            let (found, search) = run_search(&canned, Some(((upper - k + 1) as f64 * RESOLUTION, spread))).unwrap();
            let runs = steps(&search);
            assert!(runs[1] == upper && runs[2] > upper && ran(&search, cold - RESOLUTION, false), "{spread:e}: {runs:?}");
            assert_eq!(found, cold, "{spread:e}");
            assert!(ran(&search, found - RESOLUTION, false));

            // at the lower end: both ends pass and the bracket moves down
            let lower = step(cold);
            let (found, search) = run_search(&canned, Some(((lower + k) as f64 * RESOLUTION, spread))).unwrap();
            let runs = steps(&search);
            assert!(runs[1] == lower + 2 * k - 1 && runs[2] == lower && runs[3] < lower && ran(&search, cold, true), "{spread:e}: {runs:?}");
            assert_eq!(found, cold, "{spread:e}");
            assert!(ran(&search, found - RESOLUTION, false));
        }
    }

    #[test]
    fn a_bracket_widened_to_its_limit_falls_back_to_the_floor() {
        let (cold, _) = run_search(&canned, None).unwrap();
        // a one-step bracket under the settled offset moves down 819 ps in twelve widenings
        let (found, search) = run_search(&canned, Some((1200.0 * PS, RESOLUTION))).unwrap();
        let floor = -2999;
        let runs: Vec<i64> = search.trials.iter().map(|t| step(t.offset)).collect();
        let last = 2 + MAX_WIDENINGS as usize;
        assert!(runs[1..=last].windows(2).all(|w| w[1] < w[0]) && ran(&search, runs[last] as f64 * RESOLUTION, true), "{runs:?}");
        assert_eq!(runs[last + 1], floor, "{runs:?}");
        assert_eq!(found, cold);
        assert!(ran(&search, found - RESOLUTION, false));

        // a prediction below the floor is taken at the floor, and the bracket moves up
        let (found, search) = run_search(&canned, Some((-500.0 * PS, 2.0 * PS))).unwrap();
        let runs: Vec<i64> = search.trials.iter().map(|t| step(t.offset)).collect();
        assert!(runs[1] == floor + 19 && runs[2] > runs[1], "{runs:?}");
        assert_eq!(found, cold);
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
        // the last two miss the bracket by a step, above and below
        for prediction in [
            None,
            Some((truth + 5.0 * PS, 2.0 * PS)),
            Some((truth - 30.0 * PS, 1.0 * PS)),
            Some((least - 2.0 * PS, 2.0 * PS)),
            Some((least + 2.0 * PS, 2.0 * PS)),
        ] {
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
