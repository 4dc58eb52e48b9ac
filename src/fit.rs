//! Least-squares fit of t_CQ = c − τ ln(|δ| / 1 s) with one slope shared by
//! both sides of balance and one intercept per side.

use crate::sweep::Side;
use anyhow::{bail, Result};

#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Sample {
    pub delta: f64,
    pub side: Side,
    pub t: f64,
}

#[derive(Debug, Clone, PartialEq)]
pub struct Fit {
    pub tau: f64,
    pub c_captured: Option<f64>,
    pub c_missed: Option<f64>,
    pub residuals: Vec<f64>,
    pub rms: f64,
}

impl Fit {
    pub fn intercept(&self, side: Side) -> Option<f64> {
        match side {
            Side::Captured => self.c_captured,
            Side::Missed => self.c_missed,
        }
    }

    pub fn predict(&self, side: Side, delta: f64) -> Option<f64> {
        self.intercept(side).map(|c| c - self.tau * delta.abs().ln())
    }
}

/// Fewest points a side needs for its own intercept.
pub const MIN_SIDE_POINTS: usize = 3;

pub fn fit(samples: &[Sample]) -> Result<Fit> {
    for sample in samples {
        if !(sample.delta.is_finite() && sample.t.is_finite()) || sample.delta == 0.0 {
            bail!("fit input has a zero or non-finite point (δ = {}, t = {})", sample.delta, sample.t);
        }
    }
    let mut sums = Vec::new();
    for side in [Side::Captured, Side::Missed] {
        let points: Vec<(f64, f64)> =
            samples.iter().filter(|s| s.side == side).map(|s| (-s.delta.abs().ln(), s.t)).collect();
        match points.len() {
            0 => sums.push((side, None)),
            n if n < MIN_SIDE_POINTS => {
                bail!("the {side:?} side has {n} points in the fit region, fewer than {MIN_SIDE_POINTS}")
            }
            n => {
                let x_mean = points.iter().map(|p| p.0).sum::<f64>() / n as f64;
                let t_mean = points.iter().map(|p| p.1).sum::<f64>() / n as f64;
                let sxx: f64 = points.iter().map(|p| (p.0 - x_mean).powi(2)).sum();
                let sxt: f64 = points.iter().map(|p| (p.0 - x_mean) * (p.1 - t_mean)).sum();
                sums.push((side, Some((x_mean, t_mean, sxx, sxt))));
            }
        }
    }
    let sxx: f64 = sums.iter().filter_map(|s| s.1).map(|s| s.2).sum();
    let sxt: f64 = sums.iter().filter_map(|s| s.1).map(|s| s.3).sum();
    if sums.iter().all(|s| s.1.is_none()) {
        bail!("no point lies in the fit region on either side");
    }
    if sxx <= 0.0 {
        bail!("the fit region spans a single offset; τ is undetermined");
    }
    let tau = sxt / sxx;
    if tau <= 0.0 {
        bail!("fitted τ is {tau:e} s; t_CQ does not grow as the offset shrinks");
    }
    let intercept = |side: Side| {
        sums.iter().find(|s| s.0 == side).and_then(|s| s.1).map(|(x_mean, t_mean, _, _)| t_mean - tau * x_mean)
    };
    let c_captured = intercept(Side::Captured);
    let c_missed = intercept(Side::Missed);
    let mut fit = Fit { tau, c_captured, c_missed, residuals: Vec::new(), rms: 0.0 };
    fit.residuals = samples
        .iter()
        .map(|s| s.t - fit.predict(s.side, s.delta).expect("side has an intercept"))
        .collect();
    fit.rms = (fit.residuals.iter().map(|r| r * r).sum::<f64>() / fit.residuals.len() as f64).sqrt();
    Ok(fit)
}

/// Intercepts per side with τ held, as when τ comes from the storage nodes.
pub fn intercepts(samples: &[Sample], tau: f64) -> Result<Fit> {
    if !(tau.is_finite() && tau > 0.0) {
        bail!("held τ is {tau:e} s");
    }
    if samples.is_empty() {
        bail!("no point lies in the fit region on either side");
    }
    let mut fit = Fit { tau, c_captured: None, c_missed: None, residuals: Vec::new(), rms: 0.0 };
    for side in [Side::Captured, Side::Missed] {
        let values: Vec<f64> = samples.iter().filter(|s| s.side == side).map(|s| s.t + tau * s.delta.abs().ln()).collect();
        if values.iter().any(|v| !v.is_finite()) {
            bail!("fit input has a non-finite point");
        }
        let c = match values.len() {
            0 => None,
            n if n < MIN_SIDE_POINTS => bail!("the {side:?} side has {n} points in the fit region, fewer than {MIN_SIDE_POINTS}"),
            n => Some(values.iter().sum::<f64>() / n as f64),
        };
        match side {
            Side::Captured => fit.c_captured = c,
            Side::Missed => fit.c_missed = c,
        }
    }
    fit.residuals = samples.iter().map(|s| s.t - fit.predict(s.side, s.delta).expect("side has an intercept")).collect();
    fit.rms = (fit.residuals.iter().map(|r| r * r).sum::<f64>() / fit.residuals.len() as f64).sqrt();
    Ok(fit)
}

/// Window of one side, referred to the nominal t_CQ.
pub fn window(c: f64, tcq_nom: f64, tau: f64) -> f64 {
    ((c - tcq_nom) / tau).exp()
}

#[cfg(test)]
mod tests {
    use super::*;

    fn synthetic(side: Side, c: f64, tau: f64, magnitudes: &[f64]) -> Vec<Sample> {
        let sign = if side == Side::Captured { -1.0 } else { 1.0 };
        magnitudes.iter().map(|&m| Sample { delta: sign * m, side, t: c - tau * m.ln() }).collect()
    }

    #[test]
    fn recovers_known_tau_and_intercepts() {
        let magnitudes = [1e-16, 1e-15, 1e-14, 1e-13];
        let mut samples = synthetic(Side::Captured, -1.9e-9, 64e-12, &magnitudes);
        samples.extend(synthetic(Side::Missed, -1.95e-9, 64e-12, &magnitudes));
        let fit = fit(&samples).unwrap();
        assert!((fit.tau - 64e-12).abs() < 1e-18);
        assert!((fit.c_captured.unwrap() + 1.9e-9).abs() < 1e-18);
        assert!((fit.c_missed.unwrap() + 1.95e-9).abs() < 1e-18);
        assert!(fit.rms < 1e-18);
    }

    #[test]
    fn one_sided_fit_leaves_other_intercept_empty() {
        let samples = synthetic(Side::Captured, -1.9e-9, 50e-12, &[1e-15, 1e-14, 1e-13]);
        let fit = fit(&samples).unwrap();
        assert!(fit.c_missed.is_none());
        assert!(fit.predict(Side::Missed, 1e-14).is_none());
    }

    #[test]
    fn log10_slope_would_be_off_by_ln10() {
        // a fit in log10 would give τ·ln(10)
        let samples = synthetic(Side::Captured, 0.0, 40e-12, &[1e-15, 1e-14, 1e-13]);
        let fit = fit(&samples).unwrap();
        let step = samples[0].t - samples[1].t;
        assert!((step / 10f64.ln() - fit.tau).abs() < 1e-18);
    }

    #[test]
    fn too_few_points_on_a_side_fails() {
        let mut samples = synthetic(Side::Captured, 0.0, 40e-12, &[1e-15, 1e-14, 1e-13]);
        samples.extend(synthetic(Side::Missed, 0.0, 40e-12, &[1e-15, 1e-14]));
        assert!(fit(&samples).unwrap_err().to_string().contains("fewer than"));
    }

    #[test]
    fn empty_and_garbled_input_fail() {
        assert!(fit(&[]).is_err());
        let bad = [Sample { delta: 1e-15, side: Side::Missed, t: f64::NAN }];
        assert!(fit(&bad).is_err());
    }

    #[test]
    fn flat_curve_fails() {
        let samples: Vec<Sample> =
            [1e-15, 1e-14, 1e-13].iter().map(|&m| Sample { delta: -m, side: Side::Captured, t: 1e-9 }).collect();
        assert!(fit(&samples).is_err());
    }

    #[test]
    fn window_from_intercept() {
        // c − t_nom = τ ln 1e-11, so W = 1e-11 s
        let tau = 50e-12;
        let c = 0.2e-9 + tau * (1e-11f64).ln();
        assert!((window(c, 0.2e-9, tau) / 1e-11 - 1.0).abs() < 1e-12);
    }
}

#[cfg(test)]
mod held_tests {
    use super::*;

    #[test]
    fn intercepts_with_tau_held() {
        let tau = 65e-12;
        let samples: Vec<Sample> =
            [1e-14, 1e-15, 1e-16].iter().map(|&m| Sample { delta: m, side: Side::Missed, t: 1e-9 - tau * m.ln() }).collect();
        let fit = intercepts(&samples, tau).unwrap();
        assert!((fit.c_missed.unwrap() - 1e-9).abs() < 1e-20 && fit.c_captured.is_none());
        assert!(intercepts(&samples, 0.0).is_err());
        assert!(intercepts(&samples[..2], tau).is_err());
        assert!(intercepts(&[], tau).is_err());
    }
}
