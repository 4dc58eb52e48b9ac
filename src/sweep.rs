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

    pub fn name(self) -> &'static str {
        match self {
            Side::Captured => "captured",
            Side::Missed => "missed",
        }
    }
}

/// the fit region starts this many times above the floor
pub const FLOOR_MARGIN: f64 = 10.0;

/// and ends where t_CQ is within this share of nominal
pub const PUSHOUT_END: f64 = 0.2;

/// Decimal exponents of the sweep magnitudes, largest first: three a decade from
/// 10^-(10 + 1/3) s to 1e-20 s, ten a decade down to 1e-22 s, then three a decade
/// down to 1e-23 s. The dense stretch is the last two decades above ten times the
/// deepest offset, where every floor measured so far lies and where the late
/// returns of Q begin on some sides.
fn exponents() -> Vec<f64> {
    let mut exponents: Vec<f64> = (1..=30).map(|j| 10.0 + j as f64 / 3.0).collect();
    exponents.extend((1..=20).map(|k| 20.0 + k as f64 / 10.0));
    exponents.extend((37..=39).map(|j| 10.0 + j as f64 / 3.0));
    exponents
}

/// Every sweep magnitude, largest first, with every third set aside before any fit.
pub fn magnitudes() -> Vec<(f64, bool)> {
    exponents().into_iter().enumerate().map(|(index, exponent)| (10f64.powf(-exponent), index % 3 == 1)).collect()
}

/// The deepest offset of the sweep, s.
pub fn deepest() -> f64 {
    magnitudes().last().expect("the sweep has magnitudes").0
}

/// The offsets of one sweep on both sides, each with its held-out flag.
pub fn sweep_offsets() -> Vec<(f64, bool)> {
    let mut offsets = Vec::new();
    for side in [-1.0, 1.0] {
        for (magnitude, held) in magnitudes() {
            offsets.push((side * magnitude, held));
        }
    }
    offsets
}

/// Point numbers of the sweep in a session's output, from 1, with each offset.
/// The fitted points and the set-aside points are returned apart.
pub fn numbered_offsets(held_out: bool) -> Vec<(usize, f64)> {
    sweep_offsets().into_iter().enumerate().filter(|(_, (_, held))| *held == held_out).map(|(index, (delta, _))| (index + 1, delta)).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn sweep_holds_out_every_third_magnitude_on_both_sides() {
        let offsets = sweep_offsets();
        assert_eq!(offsets.len(), 106);
        assert_eq!(offsets.iter().filter(|o| o.1).count(), 36);
        assert!(offsets.iter().all(|o| o.0 != 0.0));
        assert!((deepest() - 1e-23).abs() < 1e-36);
        // 2.154e-11 s is set aside as before the dense stretch
        let all = magnitudes();
        assert!((all[1].0 - 2.154434690031884e-11).abs() < 1e-20 && all[1].1 && !all[0].1 && !all[2].1);
    }

    #[test]
    fn numbered_offsets_split_the_sweep_and_keep_its_numbers() {
        let (fitted, held) = (numbered_offsets(false), numbered_offsets(true));
        assert_eq!((fitted.len(), held.len()), (70, 36));
        let mut all: Vec<(usize, f64)> = fitted.into_iter().chain(held.iter().copied()).collect();
        all.sort_by_key(|(number, _)| *number);
        let offsets = sweep_offsets();
        assert_eq!(all.len(), offsets.len());
        for (position, (number, delta)) in all.iter().enumerate() {
            assert_eq!((*number, *delta), (position + 1, offsets[position].0));
        }
        assert!(held.iter().all(|(number, _)| offsets[number - 1].1));
    }

    #[test]
    fn magnitudes_fall_and_are_ten_a_decade_from_1e20_to_1e22() {
        let all: Vec<f64> = magnitudes().into_iter().map(|m| m.0).collect();
        assert!(all.windows(2).all(|pair| pair[1] < pair[0]));
        let dense = all.iter().filter(|&&m| m < 1.0001e-20 && m > 0.9999e-22).count();
        assert_eq!(dense, 21);
        assert_eq!(all.iter().filter(|&&m| m > 1.0001e-20).count(), 29);
        let held_dense = magnitudes().into_iter().filter(|m| m.1 && m.0 < 1.0001e-20 && m.0 > 0.9999e-22).count();
        assert_eq!(held_dense, 7);
    }
}
