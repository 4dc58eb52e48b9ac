//! Guarded search for the balance point.
//!
//! Once two trials on each side show a resolution time, the resolution times place
//! the next trial: t_res = c − τ ln|δ − t_b| on each side with its own intercept and
//! one τ, solved for t_b from the last two trials of each side, and the trial goes a
//! little past that estimate. Any step that has not halved the bracket by itself is
//! followed by a halving.

use anyhow::{anyhow, bail, ensure, Result};

/// runs of one search at most
pub const MAX_RUNS: usize = 80;
/// share of the nearer end's distance by which a placed trial passes the estimate
const OVERSHOOT: f64 = 0.1;

/// What one trial showed.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Outcome {
    pub captured: bool,
    /// storage-node resolution time from the capture event, where the run shows one
    pub t_res: Option<f64>,
    /// the storage nodes ended more than half a supply apart
    pub resolved: bool,
    /// end of the run, from the capture event
    pub t_end: f64,
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Next {
    Run(f64),
    Found(f64),
}

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Step {
    Placed,
    Halved,
}

/// One trial of the search, in order.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Trial {
    pub offset: f64,
    pub outcome: Outcome,
    /// none for the two bracket ends
    pub step: Option<Step>,
    /// bracket width once the trial was taken in
    pub width: f64,
}

#[derive(Debug, Clone)]
pub struct BalanceSearch {
    /// captured end, then missed end
    ends: (f64, f64),
    /// bracket ends run so far
    started: usize,
    stop_width: f64,
    pub trials: Vec<Trial>,
    pending: Option<(f64, Step)>,
}

impl BalanceSearch {
    /// A search between `lo` (to be captured) and `hi` (to be missed) that stops once
    /// the bracket is `stop_width` wide.
    pub fn new(lo: f64, hi: f64, stop_width: f64) -> Result<BalanceSearch> {
        ensure!(lo < hi && stop_width > 0.0, "a balance search needs lo < hi and a positive stop width");
        Ok(BalanceSearch { ends: (lo, hi), started: 0, stop_width, trials: Vec::new(), pending: None })
    }

    pub fn width(&self) -> f64 {
        self.ends.1 - self.ends.0
    }

    /// The bracket's ends, captured first.
    pub fn bracket(&self) -> (f64, f64) {
        self.ends
    }

    pub fn next(&mut self) -> Result<Next> {
        // both ends first
        if self.started < 2 {
            let end = if self.started == 0 { self.ends.0 } else { self.ends.1 };
            return Ok(Next::Run(end));
        }
        let (lo, hi) = self.ends;
        if hi - lo <= self.stop_width {
            return Ok(Next::Found(lo + (hi - lo) / 2.0));
        }
        if self.trials.len() >= MAX_RUNS {
            bail!("the balance search took {MAX_RUNS} runs and the bracket is still {:e} s wide", hi - lo);
        }

        // halve where the last placed step did not
        let halve = match self.trials.as_slice() {
            [.., before, last] => last.step == Some(Step::Placed) && last.width > before.width / 2.0,
            _ => false,
        };
        let (offset, step) = match (halve, self.placed()) {
            (false, Some(offset)) => (offset, Step::Placed),
            _ => (lo + (hi - lo) / 2.0, Step::Halved),
        };
        self.pending = Some((offset, step));
        Ok(Next::Run(offset))
    }

    /// The last two trials with a resolution time on one side, the bracket end first.
    fn nearest(&self, captured: bool) -> Option<[(f64, f64); 2]> {
        let mut side = self.trials.iter().rev().filter(|t| t.outcome.captured == captured).filter_map(|t| t.outcome.t_res.map(|r| (t.offset, r)));
        let near = side.next()?;
        let far = side.next()?;
        let end = if captured { self.ends.0 } else { self.ends.1 };
        (near.0 == end).then_some([near, far])
    }

    /// The balance point at which the last two trials of each side give one τ, or
    /// none while either side lacks them or they do not grow towards balance.
    fn placed(&self) -> Option<f64> {
        let [(a2, t2), (a1, t1)] = self.nearest(true)?;
        let [(b2, u2), (b1, u1)] = self.nearest(false)?;
        if !([t1, t2, u1, u2].iter().all(|t| t.is_finite()) && t2 > t1 && u2 > u1 && a1 < a2 && b2 < b1) {
            return None;
        }
        let width = b2 - a2;

        // τ of each side for a balance point at a share of the bracket, which falls
        // from the captured end to the missed end
        let gap = |share: f64| {
            let (near_captured, near_missed) = (width * share, width * (1.0 - share));
            let tau_captured = (t2 - t1) / ((a2 - a1 + near_captured) / near_captured).ln();
            let tau_missed = (u2 - u1) / ((b1 - b2 + near_missed) / near_missed).ln();
            tau_captured - tau_missed
        };
        let (mut low, mut high) = (0.0f64, 1.0f64);
        for _ in 0..200 {
            let share = 0.5 * (low + high);
            if share <= low || share >= high {
                break;
            }
            if gap(share) < 0.0 {
                low = share;
            } else {
                high = share;
            }
        }
        let share = 0.5 * (low + high);

        // Step past the estimate towards the farther end, by a tenth of the nearer
        // end's distance and ten times more for every placed trial in a row that
        // landed on the nearer side, so that the far end is replaced.
        let streak = self.trials.iter().rev().take_while(|t| t.step == Some(Step::Placed)).collect::<Vec<_>>();
        let toward_missed = share < 0.5;
        let same = streak.iter().take_while(|t| t.outcome.captured == toward_missed).count();
        let overshoot = OVERSHOOT * 10f64.powi(same.min(6) as i32);
        let offset = if toward_missed {
            a2 + width * share * (1.0 + overshoot)
        } else {
            b2 - width * (1.0 - share) * (1.0 + overshoot)
        };
        (offset > a2 && offset < b2).then_some(offset)
    }

    pub fn observe(&mut self, offset: f64, outcome: Outcome) -> Result<()> {
        let step = if self.started < 2 {
            let (expected, captured) = if self.started == 0 { (self.ends.0, true) } else { (self.ends.1, false) };
            ensure!(offset == expected, "the balance search expected its bracket end {expected:e} s, not {offset:e} s");
            ensure!(
                outcome.captured == captured,
                "the bracket does not straddle balance: the run at {offset:e} s was {}",
                if outcome.captured { "captured" } else { "missed" }
            );
            self.started += 1;
            None
        } else {
            let (asked, step) = self.pending.take().ok_or_else(|| anyhow!("the balance search was given a run it did not ask for"))?;
            ensure!(asked == offset, "the balance search asked for {asked:e} s and was given {offset:e} s");
            Some(step)
        };
        if outcome.captured {
            self.ends.0 = offset;
        } else {
            self.ends.1 = offset;
        }
        self.trials.push(Trial { offset, outcome, step, width: self.width() });
        Ok(())
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    /// A canned loop: t_res from each side's own intercept, flattened far from
    /// balance, with a deterministic wobble of a few femtoseconds.
    fn canned(balance: f64, delta: f64, count: usize) -> Outcome {
        // below 1e-24 s the run stays unresolved and lands on either side
        let distance = (delta - balance).abs();
        if distance < 1e-24 {
            return Outcome { captured: count % 2 == 0, t_res: None, resolved: false, t_end: 3e-9 };
        }
        let (tau, intercept) = if delta < balance { (64e-12, -0.90e-9) } else { (66e-12, -1.34e-9) };
        let wobble = 3e-15 * ((count as f64) * 1.7).sin();
        let t = intercept - tau * distance.ln() + wobble;
        let t_res = t.max(120e-12);
        Outcome { captured: delta < balance, t_res: Some(t_res), resolved: true, t_end: t_res + 200e-12 }
    }

    fn search(balance: f64, stop_width: f64) -> Result<BalanceSearch> {
        let mut search = BalanceSearch::new(-0.8e-9, 0.5e-9, stop_width)?;
        loop {
            match search.next()? {
                Next::Found(_) => return Ok(search),
                Next::Run(offset) => {
                    let count = search.trials.len();
                    search.observe(offset, canned(balance, offset, count))?;
                }
            }
        }
    }

    #[test]
    fn keeps_its_bracket_halves_every_second_step_and_stops_at_the_width() {
        for balance in [-93.7121e-12, -37.9383e-12, 12.5e-12] {
            let stop = 1e-23 / 4.0;
            let found = search(balance, stop).unwrap();
            let (lo, hi) = found.bracket();
            // runs within 1e-24 s of balance land on either side
            assert!(lo < balance + 1e-24 && balance - 1e-24 < hi, "{balance:e}: {lo:e} {hi:e}");
            assert!(hi - lo <= stop);
            assert!(found.trials.iter().all(|t| t.outcome.captured == (t.offset <= lo)));
            let widths: Vec<f64> = std::iter::once(1.3e-9).chain(found.trials.iter().skip(2).map(|t| t.width)).collect();
            for pair in widths.windows(3) {
                assert!(pair[2] <= pair[0] / 2.0, "{balance:e}: widths {:e} then {:e}", pair[0], pair[2]);
            }
            // fewer runs than 50 halvings and the two ends
            eprintln!("balance {balance:e}: {} runs", found.trials.len());
            assert!(found.trials.len() < 40, "{balance:e}: {} runs", found.trials.len());
        }
    }

    #[test]
    fn a_stop_width_just_past_the_bracket_ends_the_search_and_just_under_does_not() {
        let mut search = BalanceSearch::new(-1e-12, 1e-12, 2e-12).unwrap();
        search.observe(-1e-12, Outcome { captured: true, t_res: Some(1e-10), resolved: true, t_end: 3e-10 }).unwrap();
        search.observe(1e-12, Outcome { captured: false, t_res: Some(1e-10), resolved: true, t_end: 3e-10 }).unwrap();
        assert_eq!(search.next().unwrap(), Next::Found(0.0));
        let mut search = BalanceSearch::new(-1e-12, 1e-12, 1.999e-12).unwrap();
        search.observe(-1e-12, Outcome { captured: true, t_res: Some(1e-10), resolved: true, t_end: 3e-10 }).unwrap();
        search.observe(1e-12, Outcome { captured: false, t_res: Some(1e-10), resolved: true, t_end: 3e-10 }).unwrap();
        assert!(matches!(search.next().unwrap(), Next::Run(_)));
    }

    #[test]
    fn placement_waits_for_two_resolution_times_on_each_side() {
        let mut search = BalanceSearch::new(-1e-9, 1e-9, 1e-24).unwrap();
        let far = |captured| Outcome { captured, t_res: None, resolved: true, t_end: 3e-10 };
        search.observe(-1e-9, far(true)).unwrap();
        search.observe(1e-9, far(false)).unwrap();
        assert_eq!(search.placed(), None);
        assert_eq!(search.next().unwrap(), Next::Run(0.0));
    }

    #[test]
    fn a_bracket_that_does_not_straddle_or_a_wrong_offset_fails() {
        let captured = Outcome { captured: true, t_res: Some(1e-10), resolved: true, t_end: 3e-10 };
        let mut search = BalanceSearch::new(-1e-9, 1e-9, 1e-24).unwrap();
        assert!(search.observe(-1e-9, Outcome { captured: false, ..captured }).is_err());
        let mut search = BalanceSearch::new(-1e-9, 1e-9, 1e-24).unwrap();
        search.observe(-1e-9, captured).unwrap();
        assert!(search.observe(1e-9, captured).is_err());
        let mut search = BalanceSearch::new(-1e-9, 1e-9, 1e-24).unwrap();
        assert!(search.observe(-0.5e-9, captured).is_err());
        assert!(BalanceSearch::new(1e-9, -1e-9, 1e-24).is_err());
    }

    #[test]
    fn a_search_at_its_run_limit_fails() {
        // a response that never leaves the flat region gives no useful steps, and a
        // zero stop width is never reached
        let mut search = BalanceSearch::new(-1e-9, 1e-9, f64::MIN_POSITIVE).unwrap();
        let err = loop {
            match search.next() {
                Ok(Next::Run(offset)) => {
                    let captured = offset < 1e-13;
                    search.observe(offset, Outcome { captured, t_res: None, resolved: true, t_end: 3e-10 }).unwrap();
                }
                Ok(Next::Found(_)) => panic!("found within the limit"),
                Err(err) => break err,
            }
        };
        assert!(err.to_string().contains("runs"), "{err}");
    }
}
