//! Our setup and hold against the kit's, recorded in the corner reports.

use crate::cell::load_cells;
use crate::constraint::bench::ConstraintPoint;
use crate::constraint::bench::{constraint_bench, Figure, Tolerance};
use crate::constraint::history;
use crate::constraint::{clock_to_q_at, timing_type};
use crate::constraint::gate::read_library_file;
use crate::constraint::{EDGES, ROLES};
use crate::corner::load_corners;
use crate::kit::Kit;
use crate::lookup::{bilinear, read_kit_constraint};
use crate::table;
use anyhow::{anyhow, bail, ensure, Context, Result};
use std::collections::BTreeMap;
use std::fmt::Write;
use std::fs;
use std::path::Path;

pub const HEADING: &str = "## Against the kit's tables";

/// The configuration that a signoff log judged, from its first line
/// ("signoff VERSION: NAME (kind, kit); ...").
pub fn read_configuration(log: &str) -> Result<String> {
    let first = log.lines().next().unwrap_or_default();
    let name = first
        .strip_prefix("signoff ")
        .and_then(|rest| rest.split_once(": "))
        .and_then(|(_, rest)| rest.split_once(" ("))
        .map(|(name, _)| name.trim())
        .filter(|name| !name.is_empty() && !name.contains(' '));
    name.map(str::to_string).ok_or_else(|| anyhow!("the signoff log does not begin with its configuration: '{first}'"))
}

/// The figures of signoff's verbose run: the last line that starts with "figures:".
pub fn read_figures(log: &str) -> Result<BTreeMap<String, f64>> {
    let Some(line) = log.lines().rev().find(|l| l.starts_with("figures:")) else {
        bail!("the signoff log has no figures line (run signoff with -v)");
    };
    let mut figures = BTreeMap::new();
    for pair in line["figures:".len()..].split_whitespace() {
        let (name, value) = pair.split_once('=').ok_or_else(|| anyhow!("garbled figure '{pair}'"))?;
        let value: f64 = value.parse().map_err(|_| anyhow!("garbled value of figure '{name}': '{value}'"))?;
        ensure!(value.is_finite(), "figure {name} is {value}");
        ensure!(figures.insert(name.to_string(), value).is_none(), "figure {name} is given twice");
    }
    ensure!(!figures.is_empty(), "the signoff log's figures line is empty");
    Ok(figures)
}

/// `report` with the section under HEADING replaced, or put in before the budget.
pub fn replace_section(report: &str, section: &str) -> String {
    let (head, tail) = match report.find(HEADING) {
        Some(start) => {
            let rest = &report[start + HEADING.len()..];
            let end = rest.find("\n## ").map_or(report.len(), |e| start + HEADING.len() + e + 1);
            (&report[..start], &report[end..])
        }
        None => match report.find("## Budget") {
            Some(start) => (&report[..start], &report[start..]),
            None => (report, ""),
        },
    };
    format!("{head}{}\n\n{tail}", section.trim_end())
}

/// What our bench sees with the data edge at the kit's value.
enum Seen {
    /// clock to Q (or a latch's D to Q) over nominal, less one; none without a capture
    Pushout(Option<f64>),
    /// a latch's hold: the largest disturbance as a share of the supply
    Disturbance(Option<f64>),
}

/// One row of the comparison at the kit's first index point.
struct KitPoint {
    table: String,
    kit: f64,
    ours: f64,
    seen: Seen,
}

/// Writes the kit median figures of signoff's log and a comparison at the kit's
/// first constraint index point into the report of each corner that the libraries
/// in `liberty` (CORNER/CELL.lib) hold. Our bench is run at the kit's value to
/// show the pushout it stands for.
pub fn record_reference(root: &Path, kit: &Kit, log: &Path, liberty: &Path, table_path: &Path, reports: &Path, jobs: usize) -> Result<()> {
    let text = fs::read_to_string(log).with_context(|| format!("reading {}", log.display()))?;
    let figures = read_figures(&text)?;
    let configuration = read_configuration(&text)?;
    let rows = table::read_rows(table_path)?;
    let mut pairs: Vec<(String, String, f64)> = rows.iter().map(|r| (r.cell.clone(), r.corner.clone(), r.cload)).collect();
    pairs.sort_by(|a, b| (&a.0, &a.1).cmp(&(&b.0, &b.1)));
    pairs.dedup_by(|a, b| a.0 == b.0 && a.1 == b.1);

    let mut sections: BTreeMap<String, String> = BTreeMap::new();
    for (cell_name, corner_name, load) in &pairs {
        let cells = load_cells(root, kit, std::slice::from_ref(cell_name))?;
        let (corners, _) = load_corners(root, kit, std::slice::from_ref(corner_name))?;
        let (cell, corner) = (&cells[0], &corners[0]);
        let library = read_library_file(&liberty.join(corner_name).join(format!("{cell_name}.lib")))?;
        let run_id = fs::read_to_string(liberty.join(corner_name).join(format!("{cell_name}.lib")))?
            .lines()
            .next()
            .and_then(|l| l.split(", run ").nth(1))
            .map(|l| l.trim_end_matches(". */").to_string())
            .ok_or_else(|| anyhow!("{cell_name} at {corner_name}: the library names no run"))?;
        let kit_text = fs::read_to_string(kit.liberty(&corner.header.library))?;

        let mut compared = Vec::new();
        for role in ROLES {
            let timing_type = timing_type(cell, role)?;
            for edge in EDGES {
                let quantity = crate::arc::Quantity::constraint_of(edge).liberty_name();
                let theirs = read_kit_constraint(&kit_text, cell_name, &cell.data, &cell.clock, timing_type, quantity)?;
                let (data_slew, clock_slew) = (theirs.index_1[0], theirs.index_2[0]);
                let ours = library.constraint(&cell.data, &cell.clock, timing_type, quantity)?;
                let value = bilinear(&ours.index_1, &ours.index_2, &ours.values, data_slew, clock_slew)? * corner.time;
                let kit_value = theirs.values[0][0] * corner.time;
                let point = ConstraintPoint { role, edge, data_slew, clock_slew };
                compared.push((format!("{timing_type} {quantity}"), point, kit_value, value));
            }
        }
        let histories = history::committed(root, cell_name, corner_name, false)?;
        let mut offsets = Vec::new();
        for (_, point, kit_value, _) in &compared {
            offsets.push((*point, histories.of(point.role, point.edge)?[0], *kit_value));
        }
        let measured = clock_to_q_at(kit, cell, corner, *load, &offsets, &root.join("build/runs/reference"), jobs)?;
        let mut points = Vec::new();
        for (((table, point, kit_value, ours), (nominal, at)), (_, history, _)) in compared.into_iter().zip(measured).zip(&offsets) {
            let figure = constraint_bench(cell, corner, point.role, point.edge, *load, Tolerance::Constraint, *history)?.figure();
            let seen = match figure {
                Figure::Disturbance => Seen::Disturbance(at.map(|v| v / corner.vdd())),
                _ => Seen::Pushout(at.map(|t| t / nominal - 1.0)),
            };
            points.push(KitPoint { table, kit: kit_value, ours, seen });
        }

        let section = sections.entry(corner_name.clone()).or_insert_with(|| median_text(&figures, corner_name, &configuration));
        kit_table(section, cell_name, &run_id, &points);
    }

    for (corner, section) in sections {
        let path = reports.join(format!("{corner}.md"));
        let report = fs::read_to_string(&path).with_context(|| format!("reading {}", path.display()))?;
        fs::write(&path, replace_section(&report, &section)).with_context(|| format!("writing {}", path.display()))?;
        println!("recorded the kit comparison in {}", path.display());
    }
    Ok(())
}

fn median_text(figures: &BTreeMap<String, f64>, corner: &str, configuration: &str) -> String {
    let mut text = format!("{HEADING}\n\n");
    let plain = figures.get(&format!("kit_median_error_{corner}_plain_pct"));
    let constraints = figures.get(&format!("kit_median_error_{corner}_constraints_pct"));
    let _ = write!(text, "signoff's reference check of configuration {configuration} puts ");
    match (plain, constraints) {
        (Some(plain), Some(constraints)) => {
            let _ = write!(text, "our delays and slews {plain:.2} % and our setup and hold {constraints:.2} % from the kit's {corner} tables at the median (kit_median_error_{corner}_constraints_pct).");
        }
        _ => {
            let _ = write!(text, "no median figure of the {corner} corner on record.");
        }
    }
    text.push_str(" Below, our table is read at the kit's first constraint index point, and our bench is run once with the data edge at the kit's value, which gives the pushout that the kit's figure stands for under our definition (for a latch's hold, the disturbance).\n\n");
    text
}

fn kit_table(text: &mut String, cell: &str, run_id: &str, points: &[KitPoint]) {
    let _ = writeln!(text, "{cell}, libraries of run `{run_id}`:\n");
    text.push_str("| Table | Kit (ps) | Ours (ps) | Ours less kit (ps) | Our bench at the kit's value |\n|---|---:|---:|---:|---:|\n");
    for point in points {
        let seen = match point.seen {
            Seen::Pushout(pushout) => pushout.map_or("no capture".to_string(), |p| format!("{:.1} % pushout", p * 100.0)),
            Seen::Disturbance(share) => share.map_or("not read".to_string(), |d| format!("{:.1} % of the supply disturbed", d * 100.0)),
        };
        let _ = writeln!(text, "| {} | {:.2} | {:.2} | {:+.2} | {seen} |", point.table, point.kit * 1e12, point.ours * 1e12, (point.ours - point.kit) * 1e12);
    }
    text.push('\n');
    let judged: Vec<&KitPoint> = points.iter().filter(|p| matches!(p.seen, Seen::Pushout(_))).collect();
    let pushouts: Vec<f64> = judged.iter().filter_map(|p| if let Seen::Pushout(Some(value)) = p.seen { Some(value) } else { None }).collect();
    if pushouts.len() == judged.len() && !pushouts.is_empty() {
        let least = pushouts.iter().copied().fold(f64::INFINITY, f64::min);
        let most = pushouts.iter().copied().fold(f64::NEG_INFINITY, f64::max);
        let side = if least > 0.1 { "looser than" } else if most < 0.1 { "tighter than" } else { "on both sides of" };
        let _ = writeln!(text, "At the kit's values our bench measures {:.1} to {:.1} % pushout on the pushout arcs, so the kit's tables stand for a criterion {side} our 10 %.\n", least * 100.0, most * 100.0);
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn figures_read_back_and_garbled_ones_fail() {
        let log = "PASS  arcs\nfigures: kit_median_error_typ_constraints_pct=5.7039 kit_median_error_typ_plain_pct=1.959\nSIGNOFF PASS\n";
        let figures = read_figures(log).unwrap();
        assert_eq!(figures["kit_median_error_typ_constraints_pct"], 5.7039);
        assert_eq!(figures.len(), 2);
        assert!(read_figures("SIGNOFF PASS\n").unwrap_err().to_string().contains("no figures line"));
        assert!(read_figures("figures: a=1.2.3\n").unwrap_err().to_string().contains("garbled value"));
        assert!(read_figures("figures: a\n").unwrap_err().to_string().contains("garbled figure"));
        assert!(read_figures("figures: a=1 a=2\n").is_err());
        assert!(read_figures("figures: a=nan\n").is_err());
    }

    #[test]
    fn the_configuration_comes_from_the_first_line() {
        assert_eq!(read_configuration("signoff 1.6c: resolution (models, ihp-sg13g2); logs in build/signoff/resolution\n").unwrap(), "resolution");
        assert!(read_configuration("PASS lock\n").is_err());
        assert!(read_configuration("").is_err());
    }

    #[test]
    fn the_section_goes_before_the_budget_and_replaces_itself() {
        let report = "# Metastability at typ\n\ntext\n\n## Budget\n\n| a |\n";
        let once = replace_section(report, &format!("{HEADING}\n\nfirst\n"));
        assert_eq!(once, format!("# Metastability at typ\n\ntext\n\n{HEADING}\n\nfirst\n\n## Budget\n\n| a |\n"));
        let twice = replace_section(&once, &format!("{HEADING}\n\nsecond\n"));
        assert_eq!(twice, format!("# Metastability at typ\n\ntext\n\n{HEADING}\n\nsecond\n\n## Budget\n\n| a |\n"));
        assert_eq!(replace_section("# t\n", &format!("{HEADING}\n\nx\n")), format!("# t\n{HEADING}\n\nx\n\n"));
    }
}
