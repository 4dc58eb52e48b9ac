//! The stated ranges of t_CQ over which each side's window holds.
//!
//! A side's ranges run from the nominal upwards without a gap. Each claims one thing
//! about Q's last crossing at the offsets whose time falls in it: the window's line
//! within the held-out bound (fitted), the line later than every measured crossing
//! (conservative), no late crossing at all (none, sides without a window), or nothing
//! (unmodelled). A side with a window places an offset by the line's time, a side
//! without one by Q's measured crossing.

use anyhow::{anyhow, bail, ensure, Result};
use serde::{Deserialize, Deserializer, Serialize, Serializer};
use std::fmt;
use std::str::FromStr;

#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Claim {
    /// the line within 5 % or 2 ps of Q's last crossing
    Fitted,
    /// the line later than every measured crossing; the largest excess, None where Q made no crossing
    Conservative(Option<f64>),
    /// no late crossing: a window of zero holds
    NoEvent,
    Unmodelled,
}

impl Claim {
    pub fn name(self) -> &'static str {
        match self {
            Claim::Fitted => "fitted",
            Claim::Conservative(_) => "conservative",
            Claim::NoEvent => "none",
            Claim::Unmodelled => "unmodelled",
        }
    }
}

/// One range of t_CQ from the capture event, s.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Range {
    pub claim: Claim,
    pub from: f64,
    pub to: f64,
}

#[derive(Debug, Clone, PartialEq, Default)]
pub struct Ranges(pub Vec<Range>);

impl Ranges {
    /// The range that holds `t`; a range holds its start and not its end, the last one both.
    pub fn find(&self, t: f64) -> Option<&Range> {
        let last = self.0.len().checked_sub(1)?;
        self.0.iter().enumerate().find(|(index, r)| r.from <= t && (t < r.to || (*index == last && t == r.to))).map(|(_, r)| r)
    }

    pub fn fitted(&self) -> impl Iterator<Item = &Range> {
        self.0.iter().filter(|r| r.claim == Claim::Fitted)
    }

    /// The ranges as a side of a row must hold them: from the nominal without a gap,
    /// at least one fitted range where the side has a window, and only none and
    /// unmodelled ranges, ending in none, where it has not.
    pub fn check(&self, nominal: f64, windowed: bool) -> Result<()> {
        let Some(first) = self.0.first() else { bail!("no stated range") };
        ensure!(first.from == nominal, "the first range starts at {:e} s, not at the nominal {nominal:e} s", first.from);
        for pair in self.0.windows(2) {
            ensure!(pair[0].to == pair[1].from, "a gap or overlap between {:e} and {:e} s", pair[0].to, pair[1].from);
        }
        for range in &self.0 {
            ensure!(range.from.is_finite() && range.from < range.to, "range {:e} to {:e} s is empty or garbled", range.from, range.to);
            if let Claim::Conservative(Some(excess)) = range.claim {
                ensure!(excess.is_finite() && excess >= 0.0, "a conservative range's excess is {excess:e} s");
            }
        }
        let last = self.0.last().expect("not empty");
        if windowed {
            ensure!(self.fitted().next().is_some(), "a side with a window has no fitted range");
            ensure!(self.0.iter().all(|r| r.claim != Claim::NoEvent), "a side with a window has a range of no late event");
            ensure!(last.to.is_finite(), "a side with a window has a range without end");
        } else {
            ensure!(
                self.0.iter().all(|r| matches!(r.claim, Claim::NoEvent | Claim::Unmodelled)),
                "a side without a window has a fitted or conservative range"
            );
            ensure!(last.claim == Claim::NoEvent && last.to == f64::INFINITY, "a side without a window must end in a range of no late event");
        }
        Ok(())
    }
}

impl fmt::Display for Ranges {
    /// `claim:from:to[:excess]`, times in seconds at full precision, ranges apart by a space
    fn fmt(&self, f: &mut fmt::Formatter) -> fmt::Result {
        let text: Vec<String> = self
            .0
            .iter()
            .map(|r| {
                let mut item = format!("{}:{:e}:{:e}", r.claim.name(), r.from, r.to);
                if let Claim::Conservative(Some(excess)) = r.claim {
                    item.push_str(&format!(":{excess:e}"));
                }
                item
            })
            .collect();
        write!(f, "{}", text.join(" "))
    }
}

impl FromStr for Ranges {
    type Err = anyhow::Error;

    fn from_str(text: &str) -> Result<Ranges> {
        let mut ranges = Vec::new();
        for item in text.split_whitespace() {
            let fields: Vec<&str> = item.split(':').collect();
            let number = |field: &str| -> Result<f64> {
                let value: f64 = field.parse().map_err(|_| anyhow!("'{field}' in range '{item}' is no number"))?;
                ensure!(!value.is_nan(), "'{field}' in range '{item}' is no number");
                Ok(value)
            };
            ensure!(fields.len() >= 3, "range '{item}' is not claim:from:to");
            let claim = match (fields[0], fields.len()) {
                ("fitted", 3) => Claim::Fitted,
                ("conservative", 3) => Claim::Conservative(None),
                ("conservative", 4) => Claim::Conservative(Some(number(fields[3])?)),
                ("none", 3) => Claim::NoEvent,
                ("unmodelled", 3) => Claim::Unmodelled,
                _ => bail!("range '{item}' is not claim:from:to, or conservative:from:to:excess"),
            };
            ranges.push(Range { claim, from: number(fields[1])?, to: number(fields[2])? });
        }
        Ok(Ranges(ranges))
    }
}

impl Serialize for Ranges {
    fn serialize<S: Serializer>(&self, serializer: S) -> std::result::Result<S::Ok, S::Error> {
        serializer.serialize_str(&self.to_string())
    }
}

impl<'de> Deserialize<'de> for Ranges {
    fn deserialize<D: Deserializer<'de>>(deserializer: D) -> std::result::Result<Ranges, D::Error> {
        let text = String::deserialize(deserializer)?;
        text.parse().map_err(|err: anyhow::Error| serde::de::Error::custom(format!("{err:#}")))
    }
}

/// One unheld sweep point of a side, at or above ten times the floor: its magnitude,
/// the line's time there and Q's last crossing.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Point {
    pub magnitude: f64,
    pub predicted: f64,
    pub measured: Option<f64>,
}

impl Point {
    /// The line is no earlier than Q's crossing, or Q made none.
    fn conservative(&self) -> bool {
        self.measured.is_none_or(|m| m <= self.predicted)
    }
}

fn excess(points: &[Point]) -> Claim {
    Claim::Conservative(points.iter().filter_map(|p| p.measured.map(|m| p.predicted - m)).reduce(f64::max))
}

/// Ranges of a side with a window. `fitted` holds the magnitudes of the window's fitted
/// points, `end` the line's time at the deepest offset of the sweep that is judged.
/// Going out from the fitted points on either side, neighbours where the line is no
/// earlier than Q form a conservative range, and what lies beyond is unmodelled. The
/// gap between two neighbouring points goes to the less certain claim.
pub fn windowed(points: &[Point], fitted: &[f64], nominal: f64, end: f64) -> Result<Ranges> {
    let mut sorted = points.to_vec();
    sorted.sort_by(|a, b| b.magnitude.total_cmp(&a.magnitude));
    ensure!(sorted.iter().all(|p| p.predicted.is_finite() && p.measured.is_none_or(f64::is_finite)), "a garbled point");
    let inside: Vec<usize> = (0..sorted.len()).filter(|&i| fitted.contains(&sorted[i].magnitude)).collect();
    ensure!(inside.len() == fitted.len() && !inside.is_empty(), "the fitted points are not among the side's points");
    let (a, b) = (inside[0], *inside.last().expect("not empty"));
    let mut c = a;
    while c > 0 && sorted[c - 1].conservative() {
        c -= 1;
    }
    let mut e = b;
    while e + 1 < sorted.len() && sorted[e + 1].conservative() {
        e += 1;
    }
    let at = |i: usize| sorted[i].predicted;
    let mut ranges = Vec::new();
    if c < a {
        ranges.push(Range { claim: excess(&sorted[c..a]), from: at(c), to: at(a) });
    }
    ranges.push(Range { claim: Claim::Fitted, from: at(a), to: at(b) });
    if e > b {
        ranges.push(Range { claim: excess(&sorted[b + 1..=e]), from: at(b), to: at(e) });
    }
    if e + 1 < sorted.len() {
        ranges.push(Range { claim: Claim::Unmodelled, from: at(e), to: end.max(at(e)) });
    }
    let last = ranges.last_mut().expect("not empty");
    last.to = last.to.max(end);
    if ranges[0].from > nominal {
        ranges.insert(0, Range { claim: Claim::Unmodelled, from: nominal, to: ranges[0].from });
    }
    let mut clipped: Vec<Range> = ranges.into_iter().filter(|r| r.to > nominal && r.to > r.from).collect();
    ensure!(!clipped.is_empty(), "every range lies below the nominal");
    clipped[0].from = clipped[0].from.max(nominal);
    let ranges = Ranges(clipped);
    ensure!(ranges.fitted().next().is_some(), "the fitted range lies below the nominal");
    Ok(ranges)
}

/// Ranges of a side without a window, placed by Q's late crossings themselves: unmodelled
/// up to the latest of them, and none above.
pub fn windowless(late: &[f64], nominal: f64) -> Result<Ranges> {
    ensure!(late.iter().all(|t| t.is_finite() && *t > nominal), "a late crossing that is garbled or not after the nominal");
    Ok(Ranges(match late.iter().copied().reduce(f64::max) {
        None => vec![Range { claim: Claim::NoEvent, from: nominal, to: f64::INFINITY }],
        Some(latest) => vec![
            Range { claim: Claim::Unmodelled, from: nominal, to: latest },
            Range { claim: Claim::NoEvent, from: latest, to: f64::INFINITY },
        ],
    }))
}

#[cfg(test)]
mod tests {
    use super::*;

    const NOMINAL: f64 = 200e-12;
    const TAU: f64 = 60e-12;

    /// A line through 600 ps at 1e-14 s, and points three a decade from 1e-11 to 1e-20 s.
    fn line(magnitude: f64) -> f64 {
        600e-12 - TAU * (magnitude / 1e-14).ln()
    }

    fn magnitudes() -> Vec<f64> {
        (0..28).map(|j| 1e-11 * 10f64.powf(-j as f64 / 3.0)).collect()
    }

    /// Q on the line from 1e-13 to 1e-17 s, early by `near` above and late by `deep` below,
    /// flat at 1.1 ns once it would pass it.
    fn canned(near: f64, deep: f64) -> (Vec<Point>, Vec<f64>) {
        let mut points = Vec::new();
        let mut fitted = Vec::new();
        for m in magnitudes() {
            let p = line(m);
            let measured = if m > 1.0001e-13 {
                p + near
            } else if m >= 0.9999e-17 {
                fitted.push(m);
                p
            } else {
                (p + deep).min(1.1e-9)
            };
            points.push(Point { magnitude: m, predicted: p, measured: Some(measured) });
        }
        (points, fitted)
    }

    #[test]
    fn ranges_of_a_canned_sweep_with_a_point_just_inside_and_outside_each() {
        // early near nominal, flattening below the fit
        let (points, fitted) = canned(30e-12, -1e-12);
        let end = line(1e-20);
        let ranges = windowed(&points, &fitted, NOMINAL, end).unwrap();
        let claims: Vec<&str> = ranges.0.iter().map(|r| r.claim.name()).collect();
        assert_eq!(claims, ["unmodelled", "fitted", "conservative"]);
        let (top, bottom) = (line(1e-13), line(1e-17));
        assert_eq!((ranges.0[1].from, ranges.0[1].to), (top, bottom));
        assert_eq!((ranges.0[0].from, ranges.0[2].to), (NOMINAL, end));
        for (t, claim) in [
            (top * (1.0 - 1e-9), "unmodelled"),
            (top, "fitted"),
            (bottom * (1.0 - 1e-9), "fitted"),
            (bottom * (1.0 + 1e-9), "conservative"),
            (end, "conservative"),
        ] {
            assert_eq!(ranges.find(t).unwrap().claim.name(), claim, "at {t:e} s");
        }
        assert!(ranges.find(NOMINAL * (1.0 - 1e-9)).is_none());
        assert!(ranges.find(end * (1.0 + 1e-9)).is_none());
        // the excess is the line past the flat crossings, largest at the deepest
        let Claim::Conservative(Some(excess)) = ranges.0[2].claim else { panic!("{ranges}") };
        assert!((excess - (line(1e-20) - 1.1e-9)).abs() < 1e-18, "{excess:e}");
        ranges.check(NOMINAL, true).unwrap();
    }

    #[test]
    fn conservative_against_unmodelled_in_both_orders() {
        for near in [-1e-12, 1e-12] {
            for deep in [-1e-12, 1e-12] {
                let (mut points, fitted) = canned(near, deep);
                let expect = |offset: f64| if offset > 0.0 { "unmodelled" } else { "conservative" };
                for reversed in [false, true] {
                    if reversed {
                        points.reverse();
                    }
                    let ranges = windowed(&points, &fitted, NOMINAL, line(1e-20)).unwrap();
                    let claims: Vec<&str> = ranges.0.iter().map(|r| r.claim.name()).collect();
                    // the top offset's line lies below the nominal, so a conservative
                    // range near it starts at the nominal and an unmodelled one takes its place
                    let mut wanted = vec![if near > 0.0 { "unmodelled" } else { "conservative" }];
                    wanted.push("fitted");
                    wanted.push(expect(deep));
                    assert_eq!(claims, wanted, "near {near:e}, deep {deep:e}, reversed {reversed}");
                    ranges.check(NOMINAL, true).unwrap();
                }
            }
        }
    }

    #[test]
    fn no_crossing_counts_as_conservative_and_leaves_no_excess() {
        let (mut points, fitted) = canned(30e-12, 0.0);
        for p in points.iter_mut().filter(|p| p.magnitude > 1.0001e-13) {
            p.measured = None;
        }
        let ranges = windowed(&points, &fitted, NOMINAL, line(1e-20)).unwrap();
        assert_eq!(ranges.0[0].claim, Claim::Conservative(None), "{ranges}");
        let text = ranges.to_string();
        assert_eq!(text.parse::<Ranges>().unwrap(), ranges);
    }

    #[test]
    fn a_side_without_window_is_unmodelled_up_to_its_latest_late_crossing() {
        let ranges = windowless(&[820e-12, 797e-12, 845e-12], NOMINAL).unwrap();
        assert_eq!(ranges.find(844e-12).unwrap().claim, Claim::Unmodelled);
        assert_eq!(ranges.find(846e-12).unwrap().claim, Claim::NoEvent);
        ranges.check(NOMINAL, false).unwrap();
        assert!(ranges.check(NOMINAL, true).is_err());
        let quiet = windowless(&[], NOMINAL).unwrap();
        assert_eq!(quiet.0.len(), 1);
        assert_eq!(quiet.find(1.0).unwrap().claim, Claim::NoEvent);
        assert!(windowless(&[100e-12], NOMINAL).is_err());
    }

    #[test]
    fn ranges_read_back_and_garbled_ones_fail() {
        let (points, fitted) = canned(30e-12, -1e-12);
        let ranges = windowed(&points, &fitted, NOMINAL, line(1e-20)).unwrap();
        assert_eq!(ranges.to_string().parse::<Ranges>().unwrap(), ranges);
        for garbled in ["fitted:2e-10", "fitted:2e-10:x", "wide:2e-10:3e-10", "fitted:2e-10:3e-10:1e-12", "conservative:2e-10:NaN"] {
            assert!(garbled.parse::<Ranges>().is_err(), "{garbled}");
        }
        // read, but not what a side may hold
        for (text, windowed) in [
            ("", true),
            ("fitted:2.5e-10:3e-10", true),
            ("fitted:2e-10:3e-10 conservative:3.1e-10:4e-10", true),
            ("fitted:2e-10:3e-10 conservative:3e-10:2.9e-10", true),
            ("unmodelled:2e-10:3e-10", true),
            ("fitted:2e-10:inf", true),
            ("none:2e-10:3e-10", false),
            ("conservative:2e-10:3e-10:-1e-12", true),
        ] {
            let ranges: Ranges = text.parse().unwrap();
            assert!(ranges.check(NOMINAL, windowed).is_err(), "'{text}'");
        }
    }
}
