//! Histories of D before the measured edges of a setup or hold bench.

use super::{Histories, EDGES, ROLES};
use crate::arc::Role;
use crate::cell::{Edge, Kind};
use anyhow::{anyhow, bail, ensure, Context, Result};
use serde::{Deserialize, Serialize};
use std::fmt;
use std::fs;
use std::path::Path;
use std::str::FromStr;

/// A chosen history may lie this far short of the curve's most conservative value
/// at every probed point, s.
pub const CHOICE_BOUND: f64 = 0.5e-12;
/// The committed choice, beside cells.toml
pub const CHOICE_FILE: &str = "histories.toml";
/// The committed curve behind it
pub const CURVE_FILE: &str = "results/history_curves.csv";

/// How long D has held its old level before the measured edge.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Quiet {
    /// the shortest quiet time the bench places at each point
    Shortest,
    /// a quiet time, s
    Time(f64),
    /// D at its old level from the operating point on
    Operating,
}

/// Slew of D's earlier move to its old level, or no earlier move.
#[derive(Debug, Clone, Copy, PartialEq, Eq, PartialOrd, Ord)]
pub enum Earlier {
    /// no earlier move: D at its old level from time zero, through the start
    /// sequence's capture of it, and the quiet time counted from the reopen
    Still,
    /// the fastest slew of the constraint index
    Fastest,
    /// the point's own D slew
    Own,
}

/// What D and the clock did before a bench's measured edges: the quiet time, the
/// slew of D's earlier move to its old level or none, and whether a latch's start
/// sequence closes and reopens it. A flip-flop always runs its start sequence,
/// except from the operating point, where its slave loop is set by an initial
/// condition.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct History {
    pub quiet: Quiet,
    pub earlier: Earlier,
    pub closes: bool,
}

/// Fixed quiet times of the curve, s.
pub const CURVE_QUIET: [f64; 6] = [2e-9, 3e-9, 5e-9, 10e-9, 20e-9, 50e-9];

impl History {
    pub fn new(quiet: Quiet, earlier: Earlier, closes: bool) -> Result<History> {
        if let Quiet::Time(q) = quiet {
            ensure!(q.is_finite() && q > 0.0, "quiet time {q:e} s is not a positive time");
        }
        // D never moves before an operating-point history, so no earlier slew applies
        let earlier = if quiet == Quiet::Operating { Earlier::Fastest } else { earlier };
        ensure!(closes || earlier != Earlier::Still, "D still since the capture of its old level needs the start sequence's capture");
        Ok(History { quiet, earlier, closes })
    }

    /// Whether the history can stand before the measured edges of `role` on a cell
    /// of `kind`. On a flip-flop's hold the capture of the old level would leave Q
    /// where the measured edge puts it, with no clock to Q to push out.
    pub fn applies(&self, kind: Kind, role: Role) -> bool {
        !(self.earlier == Earlier::Still && kind == Kind::Flipflop && role == Role::Hold)
    }

    #[cfg(test)]
    pub fn shortest_fast() -> History {
        History { quiet: Quiet::Shortest, earlier: Earlier::Fastest, closes: true }
    }

    /// Order of cost: D quiet from the operating point, then the shortest quiet
    /// time, then longer ones; no earlier move, then the fastest earlier slew, then
    /// the point's own. A latch's close and reopen costs nothing, so it leaves the
    /// cost alone.
    pub fn cost(&self) -> (u8, u64, Earlier) {
        let (rank, time) = match self.quiet {
            Quiet::Operating => (0, 0),
            Quiet::Shortest => (1, 0),
            Quiet::Time(q) => (2, q.to_bits()),
        };
        (rank, time, self.earlier)
    }

    /// A key that tells every history apart.
    pub fn key(&self) -> (u8, u64, Earlier, bool) {
        let (rank, time, earlier) = self.cost();
        (rank, time, earlier, self.closes)
    }

    /// The histories of the curve of `role` on a cell of `kind`: the shortest
    /// quiet time and each fixed one, with no earlier move and with both earlier
    /// slews, and D quiet from the operating point. A latch also gets the shortest
    /// fast history and the operating point with no close and reopen.
    pub fn curve(kind: Kind, role: Role) -> Vec<History> {
        let mut histories = Vec::new();
        for quiet in std::iter::once(Quiet::Shortest).chain(CURVE_QUIET.iter().map(|q| Quiet::Time(*q))) {
            for earlier in [Earlier::Still, Earlier::Fastest, Earlier::Own] {
                histories.push(History { quiet, earlier, closes: true });
            }
        }
        histories.push(History { quiet: Quiet::Operating, earlier: Earlier::Fastest, closes: true });
        if kind == Kind::Latch {
            histories.push(History { quiet: Quiet::Shortest, earlier: Earlier::Fastest, closes: false });
            histories.push(History { quiet: Quiet::Operating, earlier: Earlier::Fastest, closes: false });
        }
        histories.retain(|h| h.applies(kind, role));
        histories
    }
}

impl fmt::Display for History {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        let earlier = match self.earlier {
            Earlier::Still => "still",
            Earlier::Fastest => "fast",
            Earlier::Own => "own",
        };
        match self.quiet {
            Quiet::Operating => f.write_str("operating")?,
            Quiet::Shortest => write!(f, "shortest {earlier}")?,
            Quiet::Time(q) => write!(f, "{}ns {earlier}", (q * 1e12).round() / 1e3)?,
        }
        if !self.closes {
            f.write_str(" open")?;
        }
        Ok(())
    }
}

impl FromStr for History {
    type Err = anyhow::Error;

    /// "shortest fast", "5ns own", "2ns still", "operating", each with " open"
    /// where a latch's start sequence does not close it.
    fn from_str(text: &str) -> Result<History> {
        let mut words: Vec<&str> = text.split_whitespace().collect();
        let closes = words.last() != Some(&"open");
        if !closes {
            words.pop();
        }
        let earlier = |word: Option<&&str>| match word {
            Some(&"still") => Ok(Earlier::Still),
            Some(&"fast") => Ok(Earlier::Fastest),
            Some(&"own") => Ok(Earlier::Own),
            _ => Err(anyhow!("history '{text}' needs an earlier slew, fast or own, or still for no earlier move")),
        };
        let history = match words.as_slice() {
            ["operating"] => History::new(Quiet::Operating, Earlier::Fastest, closes)?,
            ["shortest", rest @ ..] if rest.len() == 1 => History::new(Quiet::Shortest, earlier(rest.first())?, closes)?,
            [time, rest @ ..] if rest.len() == 1 && time.ends_with("ns") => {
                let q: f64 = time.trim_end_matches("ns").parse().map_err(|_| anyhow!("garbled quiet time in history '{text}'"))?;
                History::new(Quiet::Time(q / 1e9), earlier(rest.first())?, closes)?
            }
            _ => bail!("garbled history '{text}' (shortest, a time in ns or operating, then still, fast or own, and open where a latch is never closed)"),
        };
        Ok(history)
    }
}

/// One probed point of a curve under one history: the constraint, s, or none where
/// the bench cannot place the history there.
pub type Probe = Option<f64>;

/// The histories a table is measured under and the one the gate adds.
#[derive(Debug, Clone, PartialEq)]
pub struct Choice {
    /// one history, or the two whose more conservative value meets the bound
    pub chosen: Vec<History>,
    /// the history left that lies closest to the most conservative value
    pub next: Option<History>,
    /// largest distance of the chosen value below the most conservative one, s
    pub shortfall: f64,
}

/// The history or pair of histories of one table's curve that lies within
/// CHOICE_BOUND of the most conservative value at every probed point. The curve
/// holds each history's value at every probed point, in one order. Only a
/// history placed at every point can be chosen. Of several that meet the bound,
/// the cheapest to simulate is taken, then the one with the smaller shortfall.
pub fn choose(curve: &[(History, Vec<Probe>)]) -> Result<Choice> {
    let (_, first) = curve.first().ok_or_else(|| anyhow!("the curve holds no history"))?;
    let count = first.len();
    ensure!(count > 0, "the curve holds no probed point");
    for (history, values) in curve {
        ensure!(values.len() == count, "the curve of {history} holds {} points, not {count}", values.len());
        if let Some(bad) = values.iter().flatten().find(|v| !v.is_finite()) {
            bail!("the curve of {history} holds a value of {bad}");
        }
    }
    let mut worst = Vec::with_capacity(count);
    for point in 0..count {
        let most = curve.iter().filter_map(|(_, values)| values[point]).reduce(f64::max);
        worst.push(most.ok_or_else(|| anyhow!("no history was placed at probed point {}", point + 1))?);
    }

    // shortfall of one history or of the better of two, where placed everywhere
    let placed: Vec<(History, Vec<f64>)> = curve.iter().filter_map(|(h, values)| values.iter().copied().collect::<Option<Vec<f64>>>().map(|v| (*h, v))).collect();
    let shortfall = |values: &[f64]| values.iter().zip(&worst).map(|(v, w)| w - v).fold(0.0, f64::max);
    // cheapest first, then the smaller shortfall, then the start sequence as cells.toml gives it
    let mut singles: Vec<(History, f64)> = placed.iter().map(|(h, v)| (*h, shortfall(v))).collect();
    singles.sort_by(|a, b| a.0.cost().cmp(&b.0.cost()).then(a.1.total_cmp(&b.1)).then(b.0.closes.cmp(&a.0.closes)));

    let (chosen, short) = match singles.iter().find(|(_, s)| *s <= CHOICE_BOUND) {
        Some((history, s)) => (vec![*history], *s),
        None => {
            let mut pairs = Vec::new();
            for (i, (a, first)) in placed.iter().enumerate() {
                for (b, second) in &placed[i + 1..] {
                    let better: Vec<f64> = first.iter().zip(second).map(|(x, y)| x.max(*y)).collect();
                    let s = shortfall(&better);
                    if s <= CHOICE_BOUND {
                        let (cheap, dear) = if a.key() <= b.key() { (*a, *b) } else { (*b, *a) };
                        pairs.push((cheap, dear, s));
                    }
                }
            }
            pairs.sort_by(|x, y| (x.1.cost(), x.0.cost()).cmp(&(y.1.cost(), y.0.cost())).then(x.2.total_cmp(&y.2)).then((y.0.closes && y.1.closes).cmp(&(x.0.closes && x.1.closes))));
            let (cheap, dear, s) = pairs.first().copied().ok_or_else(|| {
                let best = singles.iter().map(|(_, s)| *s).fold(f64::INFINITY, f64::min);
                anyhow!("no history or pair of histories lies within {} ps of the most conservative value at every probed point (the closest single one misses by {:.2} ps)", CHOICE_BOUND * 1e12, best * 1e12)
            })?;
            (vec![cheap, dear], s)
        }
    };
    let next = singles
        .iter()
        .filter(|(h, _)| !chosen.contains(h))
        .min_by(|a, b| a.1.total_cmp(&b.1).then(a.0.key().cmp(&b.0.key())))
        .map(|(h, _)| *h);
    Ok(Choice { chosen, next, shortfall: short })
}

/// One probed point of the measured curve, as results/history_curves.csv holds it.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
pub struct CurveRow {
    pub cell: String,
    pub corner: String,
    pub role: String,
    pub edge: Edge,
    pub data_slew: f64,
    pub clock_slew: f64,
    pub history: String,
    /// quiet time placed at the point, s; none from the operating point
    pub quiet_s: Option<f64>,
    /// the constraint, s; none where the history cannot be placed
    pub value_s: Option<f64>,
    pub runs: usize,
    pub run_id: String,
}

pub fn role_name(role: Role) -> Result<&'static str> {
    match role {
        Role::Setup => Ok("setup"),
        Role::Hold => Ok("hold"),
        other => bail!("{other:?} has no history of D"),
    }
}

fn role_of(name: &str) -> Result<Role> {
    match name {
        "setup" => Ok(Role::Setup),
        "hold" => Ok(Role::Hold),
        other => bail!("unknown arc '{other}' (setup or hold)"),
    }
}

pub fn write_curve(path: &Path, rows: &[CurveRow]) -> Result<()> {
    if let Some(dir) = path.parent() {
        fs::create_dir_all(dir)?;
    }
    let mut writer = csv::Writer::from_path(path).with_context(|| format!("writing {}", path.display()))?;
    for row in rows {
        writer.serialize(row)?;
    }
    writer.flush()?;
    Ok(())
}

pub fn read_curve(path: &Path) -> Result<Vec<CurveRow>> {
    let mut reader = csv::Reader::from_path(path).with_context(|| format!("reading {}", path.display()))?;
    let mut rows = Vec::new();
    for (number, row) in reader.deserialize().enumerate() {
        let row: CurveRow = row.with_context(|| format!("{} row {}", path.display(), number + 1))?;
        row.history.parse::<History>().with_context(|| format!("{} row {}", path.display(), number + 1))?;
        role_of(&row.role).with_context(|| format!("{} row {}", path.display(), number + 1))?;
        rows.push(row);
    }
    ensure!(!rows.is_empty(), "{} holds no curve", path.display());
    Ok(rows)
}

/// The choice of one table, as histories.toml holds it.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ChosenTable {
    pub cell: String,
    pub corner: String,
    pub role: String,
    pub edge: Edge,
    pub chosen: Vec<String>,
    pub next: String,
    pub shortfall_ps: f64,
    pub run_id: String,
}

/// Runs and core-seconds of one cell's curve.
#[derive(Debug, Clone, PartialEq, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct CurveBudget {
    pub cell: String,
    pub corner: String,
    pub runs: usize,
    pub core_seconds: f64,
    pub run_id: String,
}

#[derive(Debug, Clone, Default, Serialize, Deserialize)]
#[serde(deny_unknown_fields)]
struct ChoiceFile {
    table: Vec<ChosenTable>,
    budget: Vec<CurveBudget>,
}

pub fn read_choices(path: &Path) -> Result<Vec<ChosenTable>> {
    Ok(read_choice_file(path)?.table)
}

pub fn read_budgets(path: &Path) -> Result<Vec<CurveBudget>> {
    Ok(read_choice_file(path)?.budget)
}

fn read_choice_file(path: &Path) -> Result<ChoiceFile> {
    let text = fs::read_to_string(path).with_context(|| format!("reading {}", path.display()))?;
    let file: ChoiceFile = toml::from_str(&text).with_context(|| format!("parsing {}", path.display()))?;
    for table in &file.table {
        let what = format!("{}: {} {} of D {} at {}", path.display(), table.cell, table.role, table.edge, table.corner);
        role_of(&table.role).with_context(|| what.clone())?;
        ensure!(matches!(table.chosen.len(), 1 | 2), "{what}: one or two histories must be chosen");
        for name in table.chosen.iter().chain(std::iter::once(&table.next)) {
            name.parse::<History>().with_context(|| what.clone())?;
        }
        ensure!(!table.chosen.contains(&table.next), "{what}: the next worst history is a chosen one");
    }
    Ok(file)
}

pub fn write_choices(path: &Path, header: &str, tables: &[ChosenTable], budgets: &[CurveBudget]) -> Result<()> {
    if let Some(dir) = path.parent() {
        fs::create_dir_all(dir)?;
    }
    let body = toml::to_string(&ChoiceFile { table: tables.to_vec(), budget: budgets.to_vec() })?;
    let text = format!("{header}{body}");
    let tmp = path.with_extension("tmp");
    fs::write(&tmp, text)?;
    fs::rename(&tmp, path)?;
    Ok(())
}

/// The histories of every table of one cell and corner from the committed choice,
/// with the next worst one added where `with_next` is set (the gate's set).
pub fn committed(root: &Path, cell: &str, corner: &str, with_next: bool) -> Result<Histories> {
    let path = root.join(CHOICE_FILE);
    let tables = read_choices(&path)?;
    let mut histories = Histories::default();
    for role in ROLES {
        let name = role_name(role)?;
        for edge in EDGES {
            let table = tables
                .iter()
                .find(|t| t.cell == cell && t.corner == corner && t.role == name && t.edge == edge)
                .ok_or_else(|| anyhow!("{} chooses no history for {name} of D {edge} on {cell} at {corner}; measure its curve with `resfit history`", path.display()))?;
            let mut set: Vec<History> = table.chosen.iter().map(|h| h.parse()).collect::<Result<_>>()?;
            if with_next {
                set.push(table.next.parse()?);
            }
            histories.insert(role, edge, set)?;
        }
    }
    Ok(histories)
}

#[cfg(test)]
pub(crate) mod tests {
    use super::*;

    /// The choice of one table of sg13g2_dfrbp_1 at typ.
    pub(crate) fn chosen_table(role: &str, edge: Edge, chosen: &[&str], next: &str, shortfall_ps: f64) -> ChosenTable {
        ChosenTable {
            cell: "sg13g2_dfrbp_1".into(),
            corner: "typ".into(),
            role: role.into(),
            edge,
            chosen: chosen.iter().map(|c| c.to_string()).collect(),
            next: next.into(),
            shortfall_ps,
            run_id: "abc-release_history-2026-12-21".into(),
        }
    }

    #[test]
    fn histories_read_back_from_their_names() {
        for (kind, role) in [(Kind::Latch, Role::Setup), (Kind::Latch, Role::Hold), (Kind::Flipflop, Role::Setup)] {
            for history in History::curve(kind, role) {
                assert_eq!(history.to_string().parse::<History>().unwrap(), history, "{history}");
            }
        }
        assert_eq!("operating".parse::<History>().unwrap(), History { quiet: Quiet::Operating, earlier: Earlier::Fastest, closes: true });
        assert_eq!("2.5ns own open".parse::<History>().unwrap(), History { quiet: Quiet::Time(2.5e-9), earlier: Earlier::Own, closes: false });
        assert_eq!("shortest still".parse::<History>().unwrap(), History { quiet: Quiet::Shortest, earlier: Earlier::Still, closes: true });
        for garbled in ["", "shortest", "fast", "5 own", "5ns slow", "-5ns fast", "5ns fast fast", "operating own", "xns fast", "0ns fast", "shortest still open", "2ns still open", "still"] {
            assert!(garbled.parse::<History>().is_err(), "'{garbled}'");
        }
    }

    #[test]
    fn the_curve_covers_every_quiet_time_with_no_earlier_move_and_both_earlier_slews() {
        let setup = History::curve(Kind::Flipflop, Role::Setup);
        assert_eq!(setup.len(), 22);
        for q in CURVE_QUIET {
            for earlier in [Earlier::Still, Earlier::Fastest, Earlier::Own] {
                assert!(setup.contains(&History { quiet: Quiet::Time(q), earlier, closes: true }));
            }
        }
        // a flip-flop's hold has no capture of the old level before its measured edge
        let hold = History::curve(Kind::Flipflop, Role::Hold);
        assert_eq!(hold.len(), 15);
        assert!(hold.iter().all(|h| h.earlier != Earlier::Still));
        assert!(!"2ns still".parse::<History>().unwrap().applies(Kind::Flipflop, Role::Hold));
        assert!("2ns still".parse::<History>().unwrap().applies(Kind::Latch, Role::Hold));
        assert!("2ns fast".parse::<History>().unwrap().applies(Kind::Flipflop, Role::Hold));
        for role in [Role::Setup, Role::Hold] {
            assert_eq!(History::curve(Kind::Latch, role).len(), 24);
        }

        let mut costs: Vec<_> = setup.iter().map(History::cost).collect();
        costs.sort();
        costs.dedup();
        assert_eq!(costs.len(), setup.len(), "every history of a flip-flop has a cost of its own");
        let mut keys: Vec<_> = History::curve(Kind::Latch, Role::Hold).iter().map(History::key).collect();
        keys.sort();
        keys.dedup();
        assert_eq!(keys.len(), 24, "every history has a key of its own");
        assert_eq!("shortest fast open".parse::<History>().unwrap().cost(), History::shortest_fast().cost());
        assert!(History::new(Quiet::Operating, Earlier::Fastest, true).unwrap().cost() < History::shortest_fast().cost());
        // no earlier move is the cheapest of a quiet time, and a longer quiet time costs more
        let cost = |name: &str| name.parse::<History>().unwrap().cost();
        assert!(cost("shortest still") < cost("shortest fast") && cost("shortest fast") < cost("shortest own"));
        assert!(cost("shortest own") < cost("2ns still") && cost("2ns own") < cost("3ns still"));
    }

    const PS: f64 = 1e-12;

    fn named(name: &str) -> History {
        name.parse().unwrap()
    }

    /// A curve over three probed points, in ps.
    fn curve(entries: &[(&str, [Option<f64>; 3])]) -> Vec<(History, Vec<Probe>)> {
        entries.iter().map(|(name, values)| (named(name), values.iter().map(|v| v.map(|x| x * PS)).collect())).collect()
    }

    #[test]
    fn a_history_within_half_a_picosecond_of_the_worst_is_taken_and_one_just_past_is_not() {
        let worst = ("5ns fast", [Some(-270.0), Some(100.0), Some(-40.0)]);
        let near = ("operating", [Some(-270.49), Some(100.0), Some(-40.0)]);
        let choice = choose(&curve(&[worst, near])).unwrap();
        assert_eq!(choice.chosen, vec![named("operating")], "the cheaper history within the bound");
        assert!((choice.shortfall - 0.49 * PS).abs() < 1e-18);
        assert_eq!(choice.next, Some(named("5ns fast")));

        let far = ("operating", [Some(-270.51), Some(100.0), Some(-40.0)]);
        let choice = choose(&curve(&[worst, far])).unwrap();
        assert_eq!(choice.chosen, vec![named("5ns fast")]);
        assert_eq!(choice.shortfall, 0.0);
        assert_eq!(choice.next, Some(named("operating")));
    }

    #[test]
    fn worsts_at_different_histories_take_the_pair_in_either_order() {
        // the shortest history is worst at the first point, the operating point at the third,
        // and each falls short of the other by more than the bound
        let short = ("shortest fast", [Some(-269.5), Some(100.0), Some(-46.0)]);
        let operating = ("operating", [Some(-289.7), Some(99.8), Some(-44.0)]);
        let long = ("50ns own", [Some(-277.0), Some(99.0), Some(-45.0)]);
        for entries in [[short, operating, long], [long, operating, short]] {
            let choice = choose(&curve(&entries)).unwrap();
            assert_eq!(choice.chosen, vec![named("operating"), named("shortest fast")], "cheaper first");
            assert_eq!(choice.shortfall, 0.0);
            assert_eq!(choice.next, Some(named("50ns own")));
        }
        // a single history that meets the bound beats any pair, in either order
        let cover = ("20ns fast", [Some(-269.6), Some(99.9), Some(-44.2)]);
        for entries in [[short, operating, cover], [cover, operating, short]] {
            assert_eq!(choose(&curve(&entries)).unwrap().chosen, vec![named("20ns fast")]);
        }
        // with no pair within the bound the choice fails and names the closest miss
        let apart = [("shortest fast", [Some(-269.0), Some(98.0), Some(-46.0)]), ("operating", [Some(-289.0), Some(100.0), Some(-46.0)]), ("2ns own", [Some(-280.0), Some(99.0), Some(-40.0)])];
        let err = choose(&curve(&apart)).unwrap_err().to_string();
        assert!(err.contains("no history or pair") && err.contains("misses by"), "{err}");
    }

    #[test]
    fn between_equal_costs_the_smaller_shortfall_wins_then_the_closed_latch() {
        let worst = ("5ns fast", [Some(-30.0), Some(100.0), Some(-40.0)]);
        let closed = ("shortest fast", [Some(-30.2), Some(100.0), Some(-40.0)]);
        let open = ("shortest fast open", [Some(-30.1), Some(100.0), Some(-40.0)]);
        for entries in [[worst, closed, open], [open, closed, worst]] {
            assert_eq!(choose(&curve(&entries)).unwrap().chosen, vec![named("shortest fast open")]);
        }
        let same = ("shortest fast open", [Some(-30.2), Some(100.0), Some(-40.0)]);
        for entries in [[worst, closed, same], [same, worst, closed]] {
            let choice = choose(&curve(&entries)).unwrap();
            assert_eq!(choice.chosen, vec![named("shortest fast")]);
            assert_eq!(choice.next, Some(named("5ns fast")));
        }
    }

    #[test]
    fn no_earlier_move_is_the_cheapest_of_a_quiet_time_and_is_chosen_where_it_lies_most_conservative() {
        let fast = ("shortest fast", [Some(114.5), Some(-171.2), Some(329.9)]);
        let still = ("shortest still", [Some(118.2), Some(-168.2), Some(338.9)]);
        let operating = ("operating", [Some(116.3), Some(-169.5), Some(335.8)]);
        let long = ("5ns still", [Some(118.2), Some(-168.1), Some(338.9)]);
        for entries in [[fast, still, operating, long], [long, operating, still, fast]] {
            let choice = choose(&curve(&entries)).unwrap();
            assert_eq!(choice.chosen, vec![named("shortest still")]);
            assert!((choice.shortfall - 0.1 * PS).abs() < 1e-18, "{}", choice.shortfall);
            assert_eq!(choice.next, Some(named("5ns still")));
        }
        // within the bound the operating point stays the cheaper choice
        let near = ("shortest still", [Some(116.7), Some(-169.1), Some(336.2)]);
        for entries in [[fast, near, operating], [operating, near, fast]] {
            assert_eq!(choose(&curve(&entries)).unwrap().chosen, vec![named("operating")]);
        }
    }

    #[test]
    fn a_history_not_placed_at_every_point_is_never_chosen() {
        // where it is placed, it still sets the most conservative value
        let worst = ("2ns fast", [Some(-269.0), None, Some(-40.0)]);
        let placed = ("shortest fast", [Some(-269.3), Some(100.0), Some(-40.0)]);
        let choice = choose(&curve(&[worst, placed])).unwrap();
        assert_eq!(choice.chosen, vec![named("shortest fast")]);
        assert!((choice.shortfall - 0.3 * PS).abs() < 1e-18, "{}", choice.shortfall);
        assert_eq!(choice.next, None, "the other history is not placed everywhere");
        let far = ("shortest fast", [Some(-269.6), Some(100.0), Some(-40.0)]);
        assert!(choose(&curve(&[worst, far])).is_err());
    }

    #[test]
    fn a_curve_with_a_missing_or_garbled_point_fails() {
        let full = (named("shortest fast"), vec![Some(1.0 * PS), Some(2.0 * PS), Some(3.0 * PS)]);
        let short = (named("operating"), vec![Some(1.0 * PS), Some(2.0 * PS)]);
        assert!(choose(&[full.clone(), short.clone()]).unwrap_err().to_string().contains("holds 2 points, not 3"));
        assert!(choose(&[short, full.clone()]).is_err());
        let garbled = (named("operating"), vec![Some(1.0 * PS), Some(f64::NAN), Some(3.0 * PS)]);
        assert!(choose(&[full.clone(), garbled]).is_err());
        let nowhere = (named("operating"), vec![None, None, None]);
        assert!(choose(&[(named("2ns fast"), vec![None, Some(PS), Some(PS)]), nowhere]).unwrap_err().to_string().contains("no history was placed at probed point 1"));
        assert!(choose(&[]).is_err());
    }

    #[test]
    fn the_committed_choice_reads_back_and_a_garbled_one_fails() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join(CHOICE_FILE);
        let table = |role: &str, edge: Edge, chosen: &[&str], next: &str| chosen_table(role, edge, chosen, next, 0.1);
        let tables = vec![
            table("setup", Edge::Rise, &["shortest fast"], "operating"),
            table("setup", Edge::Fall, &["operating", "shortest fast"], "2ns own"),
            table("hold", Edge::Rise, &["shortest fast"], "shortest own"),
            table("hold", Edge::Fall, &["shortest own"], "shortest fast"),
        ];
        let budget = CurveBudget { cell: "sg13g2_dfrbp_1".into(), corner: "typ".into(), runs: 10, core_seconds: 12.5, run_id: "abc".into() };
        write_choices(&path, "# generated\n", &tables, std::slice::from_ref(&budget)).unwrap();
        assert_eq!(read_choices(&path).unwrap(), tables);
        assert_eq!(read_budgets(&path).unwrap(), vec![budget]);

        let root = dir.path();
        let set = committed(root, "sg13g2_dfrbp_1", "typ", false).unwrap();
        assert_eq!(set.of(Role::Setup, Edge::Fall).unwrap(), &[named("operating"), named("shortest fast")]);
        let gate = committed(root, "sg13g2_dfrbp_1", "typ", true).unwrap();
        assert_eq!(gate.of(Role::Hold, Edge::Rise).unwrap(), &[named("shortest fast"), named("shortest own")]);
        assert!(committed(root, "sg13g2_dlhq_1", "typ", false).unwrap_err().to_string().contains("chooses no history"));

        let text = std::fs::read_to_string(&path).unwrap();
        for (from, to) in [("\"2ns own\"", "\"2 ns own\""), ("role = \"hold\"", "role = \"removal\""), ("next = \"shortest own\"", "next = \"shortest fast\"")] {
            std::fs::write(&path, text.replacen(from, to, 1)).unwrap();
            assert!(read_choices(&path).is_err(), "{from} to {to}");
        }
        std::fs::remove_file(&path).unwrap();
        assert!(committed(root, "sg13g2_dfrbp_1", "typ", false).is_err());
    }

    #[test]
    fn the_curve_reads_back_and_a_garbled_row_fails() {
        let dir = tempfile::tempdir().unwrap();
        let path = dir.path().join("history_curves.csv");
        let row = |history: &str, value: Option<f64>| CurveRow {
            cell: "sg13g2_dlhq_1".into(),
            corner: "typ".into(),
            role: "hold".into(),
            edge: Edge::Fall,
            data_slew: 2.11852,
            clock_slew: 0.14304,
            history: history.into(),
            quiet_s: value.map(|_| 1.1e-9),
            value_s: value,
            runs: 3,
            run_id: "abc".into(),
        };
        let rows = vec![row("shortest fast", Some(-4.2e-12)), row("2ns fast", None)];
        write_curve(&path, &rows).unwrap();
        assert_eq!(read_curve(&path).unwrap(), rows);
        let text = std::fs::read_to_string(&path).unwrap();
        std::fs::write(&path, text.replace("2ns fast", "2ns sideways")).unwrap();
        assert!(read_curve(&path).is_err());
        std::fs::write(&path, text.lines().next().unwrap()).unwrap();
        assert!(read_curve(&path).unwrap_err().to_string().contains("holds no curve"));
    }
}
