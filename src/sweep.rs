//! The offsets of the metastability sweep, shared by the fit, the held-out gate and the reports.

use serde::{Deserialize, Serialize};

/// Offsets δ are data-edge times relative to the balance point. Negative is
/// earlier data (the captured side), positive is later (the missed side).
#[derive(Debug, Clone, Copy, PartialEq, Eq, Serialize, Deserialize)]
#[serde(rename_all = "lowercase")]
pub enum Side {
    Captured,
    Missed,
}

impl Side {
    pub fn of(delta: f64) -> Side {
        if delta < 0.0 {
            Side::Captured
        } else {
            Side::Missed
        }
    }
}

/// sweep magnitudes 10^-(10 + j/3), three per decade down to 1e-23 s
pub const SWEEP_STEPS: std::ops::RangeInclusive<usize> = 1..=39;

/// the fit region starts this many times above the floor
pub const FLOOR_MARGIN: f64 = 10.0;

/// and ends where t_CQ is within this share of nominal
pub const PUSHOUT_END: f64 = 0.2;

pub fn magnitude(step: usize) -> f64 {
    10f64.powf(-(10.0 + step as f64 / 3.0))
}

/// every third magnitude is set aside before any fit
pub fn held_out(step: usize) -> bool {
    step % 3 == 2
}

/// The offsets of one sweep on both sides, each with its held-out flag.
pub fn sweep_offsets() -> Vec<(f64, bool)> {
    let mut offsets = Vec::new();
    for side in [-1.0, 1.0] {
        for step in SWEEP_STEPS {
            offsets.push((side * magnitude(step), held_out(step)));
        }
    }
    offsets
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sweep_holds_out_every_third_magnitude_on_both_sides() {
        let offsets = sweep_offsets();
        assert_eq!(offsets.len(), 78);
        assert_eq!(offsets.iter().filter(|o| o.1).count(), 26);
        assert!(offsets.iter().all(|o| o.0 != 0.0));
        assert!((magnitude(39) - 1e-23).abs() < 1e-36);
    }
}
