//! Index points chosen from probes along the outer lines of a table.

use anyhow::{bail, ensure, Result};

/// Where linear interpolation over a span of knots misses a probe the most.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct Miss {
    /// s, or the unit of the probes
    pub value: f64,
    pub line: usize,
    pub position: usize,
}

/// Chosen candidate positions, by their place among the candidates, and the worst
/// probe miss they leave, none where no probe lies between two knots.
#[derive(Debug, Clone, PartialEq)]
pub struct Knots {
    pub chosen: Vec<usize>,
    pub worst: Option<Miss>,
}

/// The worst miss of linear interpolation from knot `from` to knot `to` over the
/// probes strictly between them, on every line.
pub fn span_miss(positions: &[f64], lines: &[Vec<f64>], from: usize, to: usize) -> Option<Miss> {
    let mut worst: Option<Miss> = None;
    for (line, values) in lines.iter().enumerate() {
        let (x0, x1, y0, y1) = (positions[from], positions[to], values[from], values[to]);
        for position in from + 1..to {
            let straight = y0 + (y1 - y0) * (positions[position] - x0) / (x1 - x0);
            let value = (values[position] - straight).abs();
            if worst.is_none_or(|w| value > w.value) {
                worst = Some(Miss { value, line, position });
            }
        }
    }
    worst
}

/// The fewest candidate positions, every required one among them, between which
/// linear interpolation meets every probe of every line within `bound`. Among
/// equally few, the one that leaves the smaller worst miss wins.
pub fn choose_knots(positions: &[f64], lines: &[Vec<f64>], required: &[f64], bound: f64) -> Result<Knots> {
    // inputs
    ensure!(positions.len() >= 2, "knots need at least two candidate positions, not {}", positions.len());
    ensure!(positions.iter().all(|p| p.is_finite()), "a candidate position is not finite: {positions:?}");
    ensure!(positions.windows(2).all(|w| w[0] < w[1]), "candidate positions must rise with no repeat: {positions:?}");
    ensure!(!lines.is_empty(), "knots need at least one line of probes");
    for (number, values) in lines.iter().enumerate() {
        ensure!(values.len() == positions.len(), "line {number} holds {} probes for {} positions", values.len(), positions.len());
        if let Some(place) = values.iter().position(|v| !v.is_finite()) {
            bail!("line {number} has no finite probe at position {}: {}", positions[place], values[place]);
        }
    }
    let mut fixed = vec![false; positions.len()];
    for point in required {
        let Some(place) = positions.iter().position(|p| p == point) else {
            bail!("required point {point} is not a candidate position");
        };
        fixed[place] = true;
    }
    let last = positions.len() - 1;
    fixed[0] = true;
    fixed[last] = true;

    // fewest knots up to each candidate, then the smaller worst miss
    let mut best: Vec<Option<(usize, f64, usize)>> = vec![None; positions.len()];
    best[0] = Some((1, 0.0, 0));
    for to in 1..=last {
        for from in (0..to).rev() {
            let Some((count, worst, _)) = best[from] else { continue };
            let miss = span_miss(positions, lines, from, to).map_or(0.0, |m| m.value);
            if miss <= bound {
                let here = (count + 1, worst.max(miss), from);
                if best[to].is_none_or(|(c, w, _)| (here.0, here.1) < (c, w)) {
                    best[to] = Some(here);
                }
            }
            // a span never skips a required point
            if fixed[from] {
                break;
            }
        }
    }

    // walk back from the last candidate
    let mut chosen = vec![last];
    while let Some(&knot) = chosen.last() {
        if knot == 0 {
            break;
        }
        chosen.push(best[knot].expect("neighbouring candidates always connect").2);
    }
    chosen.reverse();
    let worst = chosen
        .windows(2)
        .filter_map(|w| span_miss(positions, lines, w[0], w[1]))
        .fold(None, |worst: Option<Miss>, miss| if worst.is_none_or(|w| miss.value > w.value) { Some(miss) } else { worst });
    Ok(Knots { chosen, worst })
}

#[cfg(test)]
mod tests {
    use super::*;

    const PS: f64 = 1e-12;

    fn positions(count: usize) -> Vec<f64> {
        (0..count).map(|i| i as f64).collect()
    }

    /// A straight line with one bump at one position.
    fn bumped(count: usize, at: usize, bump: f64) -> Vec<f64> {
        (0..count).map(|i| 10.0 * PS * i as f64 + if i == at { bump } else { 0.0 }).collect()
    }

    #[test]
    fn a_probe_just_past_one_picosecond_adds_its_point() {
        let x = positions(5);
        let past = choose_knots(&x, &[bumped(5, 2, 1.001 * PS)], &[0.0, 4.0], PS).unwrap();
        assert_eq!(past.chosen, vec![0, 2, 4]);
        assert!((past.worst.unwrap().value - 0.5005 * PS).abs() < 1e-18, "{past:?}");
        let inside = choose_knots(&x, &[bumped(5, 2, 0.999 * PS)], &[0.0, 4.0], PS).unwrap();
        assert_eq!(inside.chosen, vec![0, 4]);
        let worst = inside.worst.unwrap();
        assert!((worst.value - 0.999 * PS).abs() < 1e-18 && worst.position == 2, "{worst:?}");
    }

    #[test]
    fn the_worst_miss_is_taken_from_unequal_lines_in_both_orders() {
        let x = positions(5);
        let (small, large) = (bumped(5, 1, 0.3 * PS), bumped(5, 3, 0.7 * PS));
        let ours = choose_knots(&x, &[small.clone(), large.clone()], &[0.0, 4.0], PS).unwrap();
        let theirs = choose_knots(&x, &[large, small], &[0.0, 4.0], PS).unwrap();
        assert_eq!(ours.chosen, vec![0, 4]);
        assert_eq!(theirs.chosen, vec![0, 4]);
        let (ours, theirs) = (ours.worst.unwrap(), theirs.worst.unwrap());
        assert!((ours.value - 0.7 * PS).abs() < 1e-18 && ours.line == 1 && ours.position == 3, "{ours:?}");
        assert!((theirs.value - 0.7 * PS).abs() < 1e-18 && theirs.line == 0 && theirs.position == 3, "{theirs:?}");

        // the same along one line, bumps in both orders
        let one = |first: f64, second: f64| {
            let mut line = bumped(5, 1, first);
            line[3] += second;
            choose_knots(&x, &[line], &[0.0, 4.0], PS).unwrap().worst.unwrap()
        };
        assert_eq!(one(0.3 * PS, 0.7 * PS).position, 3);
        assert_eq!(one(0.7 * PS, 0.3 * PS).position, 1);
    }

    #[test]
    fn kit_points_stay_where_the_curve_is_straight() {
        let x = positions(9);
        let straight = [bumped(9, 0, 0.0)];
        assert_eq!(choose_knots(&x, &straight, &[0.0, 8.0], PS).unwrap().chosen, vec![0, 8]);
        let kept = choose_knots(&x, &straight, &[0.0, 3.0, 4.0, 8.0], PS).unwrap();
        assert_eq!(kept.chosen, vec![0, 3, 4, 8]);
    }

    #[test]
    fn among_equally_few_the_smaller_worst_miss_wins_in_both_orders() {
        // one inner knot is needed; either of two meets the bound, one exactly and one with 0.8 ps left
        let x = positions(5);
        let falling: Vec<f64> = [0.0, 1.2, 0.8, 0.4, 0.0].iter().map(|v| v * PS).collect();
        let rising: Vec<f64> = falling.iter().rev().copied().collect();
        let knots = choose_knots(&x, &[falling], &[0.0, 4.0], PS).unwrap();
        assert_eq!(knots.chosen, vec![0, 1, 4], "{knots:?}");
        assert!(knots.worst.unwrap().value < 1e-20, "{knots:?}");
        let knots = choose_knots(&x, &[rising], &[0.0, 4.0], PS).unwrap();
        assert_eq!(knots.chosen, vec![0, 3, 4], "{knots:?}");
        assert!(knots.worst.unwrap().value < 1e-20, "{knots:?}");
    }

    #[test]
    fn garbled_inputs_fail() {
        let x = positions(4);
        let line = bumped(4, 0, 0.0);
        let fails = |positions: &[f64], lines: &[Vec<f64>], required: &[f64]| choose_knots(positions, lines, required, PS).unwrap_err().to_string();

        let mut nan = line.clone();
        nan[2] = f64::NAN;
        assert!(fails(&x, &[line.clone(), nan], &[]).contains("no finite probe"));
        let mut infinite = line.clone();
        infinite[1] = f64::INFINITY;
        assert!(fails(&x, &[infinite], &[]).contains("no finite probe"));
        let clean = [line.clone()];
        assert!(fails(&[0.0, 2.0, 1.0, 3.0], &clean, &[]).contains("rise with no repeat"));
        assert!(fails(&[0.0, 1.0, 1.0, 3.0], &clean, &[]).contains("rise with no repeat"));
        assert!(fails(&[0.0, f64::NAN, 2.0, 3.0], &clean, &[]).contains("not finite"));
        assert!(fails(&x, &[line[..3].to_vec()], &[]).contains("3 probes for 4 positions"));
        assert!(fails(&x, &[line.clone(), [line.clone(), vec![0.0]].concat()], &[]).contains("5 probes for 4 positions"));
        assert!(fails(&[0.0], &[vec![0.0]], &[]).contains("at least two"));
        assert!(fails(&[], &[], &[]).contains("at least two"));
        assert!(fails(&x, &[], &[]).contains("at least one line"));
        assert!(fails(&x, &clean, &[1.5]).contains("1.5 is not a candidate"));
    }
}
