//! Short per-corner reports in Markdown.

use crate::constraint::history::{ChosenTable, CurveBudget, CurveRow, History};
use crate::liberty::number;
use anyhow::{anyhow, ensure, Result};
use crate::pool::Budget;
use crate::ranges::Claim;
use crate::sweep::{deepest, Side};
use crate::table::Row;
use crate::units::{picoseconds, seconds, PS};
use std::fmt::Write;

/// One setup or hold arc as the report gives it. Index values in the header's time unit.
#[derive(Debug, Clone, PartialEq)]
pub struct ArcSummary {
    pub timing_type: String,
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    /// pin of the axis, value and reason of each added index point
    pub added: Vec<(String, f64, String)>,
    pub runs: usize,
    pub core_seconds: f64,
    /// table entries, both edges
    pub table_points: usize,
    /// largest probe miss left by the chosen index, s; none where the index was kept unprobed
    pub worst_miss: Option<f64>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct ConstraintSummary {
    pub cell: String,
    pub latch: bool,
    pub clock: String,
    pub time_unit: String,
    pub arcs: Vec<ArcSummary>,
    pub tolerance_point: String,
    /// the checked point at default and at tight tolerances, s
    pub tolerance: (f64, f64),
    /// folder of the earlier libraries whose values started the searches
    pub guesses: Option<String>,
    /// the index is the earlier libraries', kept with no probing
    pub kept_index: bool,
    pub history: HistorySummary,
}

/// The committed curve of the history of D of one cell and corner, its choice and cost.
#[derive(Debug, Clone, PartialEq)]
pub struct HistorySummary {
    pub curve: Vec<CurveRow>,
    pub choices: Vec<ChosenTable>,
    pub budget: CurveBudget,
}

/// A row with a stated range that holds too few held-out offsets for the gate to judge it.
#[derive(Debug, Clone)]
pub struct LeftOut {
    pub row: Row,
    /// the side whose stated range holds too few held-out offsets
    pub side: Side,
    pub judgeable: usize,
}

impl LeftOut {
    /// The row's key on signoff/pending.
    pub fn pending_key(&self) -> String {
        format!("plan:meta:{}/{}/{}/{}C", self.row.cell, self.row.corner, self.row.edge, self.row.temp_c)
    }
}

/// The budget of the report that a published one replaces, for the comparison.
#[derive(Debug, Clone, PartialEq)]
pub struct Previous {
    pub run_id: String,
    pub budget: Vec<Budget>,
}

/// Reads the run id and the budget of a published corner report. Of a comparison
/// table the last two columns are that run's own.
pub fn read_previous(text: &str) -> Result<Previous> {
    let run_id = text
        .split_once("run `")
        .and_then(|(_, rest)| rest.split_once('`'))
        .map(|(id, _)| id.to_string())
        .filter(|id| !id.is_empty() && !id.contains(char::is_whitespace))
        .ok_or_else(|| anyhow!("the published report names no run"))?;
    let (_, section) = text.split_once("\n## Budget\n").ok_or_else(|| anyhow!("the published report has no Budget section"))?;
    let mut budget = Vec::new();
    let mut header = false;
    for line in section.lines() {
        if line.starts_with("## ") {
            break;
        }
        if !line.starts_with('|') {
            continue;
        }
        if line.starts_with("| Step |") || line.starts_with("|---") {
            header = true;
            continue;
        }
        let cells: Vec<&str> = line.trim_matches('|').split('|').map(str::trim).collect();
        ensure!(header && cells.len() >= 3, "garbled budget line in the published report: {line}");
        if cells[0] == "Total" {
            continue;
        }
        let [runs, core_seconds] = [cells[cells.len() - 2], cells[cells.len() - 1]];
        // a step of the run before that this one did not take
        if runs == "–" && core_seconds == "–" {
            continue;
        }
        let runs: usize = runs.parse().map_err(|_| anyhow!("garbled run count in the published report: {line}"))?;
        let core_seconds: f64 = core_seconds.parse().map_err(|_| anyhow!("garbled core-seconds in the published report: {line}"))?;
        budget.push(Budget { step: cells[0].to_string(), runs, core_seconds });
    }
    ensure!(!budget.is_empty(), "the published report's Budget section holds no step");
    Ok(Previous { run_id, budget })
}

pub fn corner_report(corner: &str, rows: &[Row], left_out: &[LeftOut], budget: &[Budget], constraints: &[ConstraintSummary], run_id: &str, previous: Option<&Previous>) -> Result<String> {
    let mut rows: Vec<&Row> = rows.iter().filter(|row| row.corner == corner).collect();
    rows.sort_by(|a, b| {
        a.cell
            .cmp(&b.cell)
            .then(a.temp_c.total_cmp(&b.temp_c))
            .then(a.edge.cmp(&b.edge))
    });

    let mut text = String::new();
    let _ = writeln!(text, "# Metastability at {corner}\n");

    if rows.is_empty() {
        let _ = writeln!(
            text,
            "Run `{run_id}` holds no metastability rows at the {corner} corner.\n"
        );
    } else {
        let mut supplies: Vec<String> = rows.iter().map(|row| format!("{:.2} V", row.vdd)).collect();
        supplies.sort();
        supplies.dedup();
        let _ = writeln!(
            text,
            "These figures were measured by run `{run_id}` with direct ngspice transients at the {corner} corner ({}). \
             For every cell, temperature and data edge we sweep the data-edge offset δ on both sides of the balance \
             point t_b. τ is the common slope of the storage-node resolution time against ln|δ| on both sides. Each \
             side's window W comes from Q's last 50 % crossing, t_CQ = c − τ ln(|δ| / 1 s) with τ held, over the \
             longest run of offsets whose local slope stays within 10 % of the loop's, and is referred to the nominal. Where \
             Q's late events are too few in a row to fit, the window comes from the storage nodes, c = c_res + d_Q, with c_res \
             the side's storage-node intercept and d_Q the delay from their resolution to Q's return at the deepest offsets \
             that show it. T_W is the sum of the two windows. A flip-flop's nominal is t_CQ with data settled 1 ns before the \
             capture event. Each side's fitted range ends below the first fitted offset, going up from the deepest, whose \
             residual misses the held-out bound (5 % or 2 ps).\n",
            supplies.join(", ")
        );
        if rows.iter().any(|row| row.nominal == "t_DQ") {
            text.push_str(
                "A latch captures on its closing edge, and with data settled 1 ns earlier Q has followed D long before \
                 that edge. Its nominal is therefore the transparent D to Q delay t_DQ, and its windows fit t_CQ from the \
                 closing edge only at offsets where Q resolves after that edge.\n\n",
            );
        }
        text.push_str("## Results\n\n");
        results_table(&mut text, &rows);
        notes(&mut text, &rows);
        ranges_table(&mut text, &rows);
        slave_table(&mut text, &rows)?;
    }
    left_out_section(&mut text, left_out);

    for summary in constraints {
        constraint_section(&mut text, summary)?;
    }
    budget_table(&mut text, budget, previous);
    Ok(text)
}

fn results_table(text: &mut String, rows: &[&Row]) {
    let measured = constraints_measured(rows);

    text.push_str(
        "| Cell | Temp (C) | Data edge | t_b (ps) | Floor (s) | Nominal (ps) | τ, storage nodes (ps) | τ, Q crossings (ps) \
         | W captured (s) | W missed (s) | T_W (s) | Fit points | Residual RMS (ps) ",
    );
    if measured {
        text.push_str("| t_setup (ps) | t_hold (ps) | T_MW (ps) ");
    }
    text.push_str("| Extrapolated |\n");
    text.push_str("|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|");
    if measured {
        text.push_str("---:|---:|---:|");
    }
    text.push_str("---|\n");

    for row in rows {
        let _ = write!(
            text,
            "| {} | {} | {} | {:.4} | {} | {} | {} | {} | {} | {} | {} | {} | {:.3} ",
            row.cell,
            row.temp_c,
            row.edge,
            row.t_b * PS,
            seconds(row.floor),
            format!("{} {}", picoseconds(row.tcq_nom), row.nominal),
            picoseconds(row.tau),
            picoseconds(row.tau_output),
            window_cell(row.c_captured, row.w_captured),
            window_cell(row.c_missed, row.w_missed),
            seconds(row.t_w),
            row.fit_points,
            row.residual_rms * PS,
        );
        if measured {
            for value in [row.t_setup, row.t_hold, row.t_mw] {
                let cell = value.map_or("not measured".to_string(), picoseconds);
                let _ = write!(text, "| {cell} ");
            }
        }
        let _ = writeln!(text, "| {} |", if row.extrapolated { "yes" } else { "no" });
    }
    text.push('\n');
}

fn region_cell(row: &Row, side: Side) -> String {
    row.fit_region(side).map_or("none".to_string(), |(low, high)| format!("{} to {}", seconds(low), seconds(high)))
}

/// A side's stated ranges of t_CQ, in picoseconds from the capture event.
fn ranges_cell(row: &Row, side: Side) -> String {
    format_ranges(row.ranges(side))
}

/// The flip-flops' slave loops, where the run measured them.
fn slave_table(text: &mut String, rows: &[&Row]) -> Result<()> {
    let measured: Vec<&&Row> = rows.iter().filter(|r| r.tau_slave.is_some()).collect();
    if measured.is_empty() {
        return Ok(());
    }
    text.push_str(
        "### Slave loop\n\n\
         The clock falls while the master still hangs, so that the slave loop closes on the level it was handed. The fall comes where \
         the master's storage-node line of the captured side reaches 1e-14 s, and ε counts from the offset at which the slave hangs. \
         τ_slave is the common slope of the slave's node resolution time against ln|ε| on both sides, and each side's window line comes \
         from Q's last crossing with τ_slave held. Ranges are of t_CQ on this bench, counted from the capture event.\n\n",
    );
    text.push_str("| Cell | Temp (C) | Data edge | Clock fall (ps) | t_b,slave (ps) | Floor (s) | τ_slave (ps) | Fit region (s) | Side | Ranges of t_CQ (ps) |\n");
    text.push_str("|---|---:|---|---:|---:|---:|---:|---|---|---|\n");
    for row in measured {
        row.check_slave_loop()?;
        let figure = |value: Option<f64>| value.expect("a checked slave loop");
        let (fall, t_b, floor) = (figure(row.fall_slave), figure(row.t_b_slave), figure(row.floor_slave));
        let (tau, low, high) = (figure(row.tau_slave), figure(row.fit_slave_min), figure(row.fit_slave_max));
        for side in [Side::Captured, Side::Missed] {
            let ranges = row.slave_ranges(side).expect("a checked slave loop");
            let _ = writeln!(
                text,
                "| {} | {} | {} | {:.1} | {:.4} | {:.1e} | {:.2} | {:.1e} to {:.1e} | {} | {} |",
                row.cell,
                row.temp_c,
                row.edge,
                fall * PS,
                t_b * PS,
                floor,
                tau * PS,
                low,
                high,
                side.name(),
                format_ranges(ranges)
            );
        }
    }
    text.push('\n');
    Ok(())
}

fn format_ranges(ranges: &crate::ranges::Ranges) -> String {
    let items: Vec<String> = ranges
        .0
        .iter()
        .map(|r| {
            let span = if r.to.is_finite() {
                format!("{:.1} to {:.1}", r.from * PS, r.to * PS)
            } else {
                format!("from {:.1}", r.from * PS)
            };
            match r.claim {
                Claim::Conservative(Some(excess)) => format!("conservative {span}, line up to {:.1} later", excess * PS),
                Claim::Conservative(None) => format!("conservative {span}, Q makes no crossing"),
                Claim::NoEvent => format!("no late crossing {span}"),
                claim => format!("{} {span}", claim.name()),
            }
        })
        .collect();
    items.join("; ")
}

fn window_source(row: &Row, side: Side) -> String {
    match (row.window(side) > 0.0, row.d_q(side)) {
        (false, _) => "none".to_string(),
        (true, None) => "Q's last crossing".to_string(),
        (true, Some(d_q)) => format!("storage nodes, d_Q {:.2} ps", d_q * PS),
    }
}

fn ranges_table(text: &mut String, rows: &[&Row]) {
    text.push_str(
        "### Stated ranges\n\n\
         Each side's window holds only inside its stated ranges of t_CQ, counted from the capture event (for a latch, from the closing edge). \
         T_W at a settling time S may be taken from a row where t_CQ,nom + S lies in a fitted, conservative or no-late-crossing range on both \
         sides, and past the last range only as an extrapolation of the loop's τ. Where it lies in an unmodelled range on either side, the row \
         gives no T_W and must not be used. A fitted range meets the held-out bound (5 % or 2 ps). In a conservative range the line predicts \
         later crossings than every measured one, so the window overstates the failures there. Above the start of a no-late-crossing range \
         the side adds nothing to T_W.\n\n",
    );
    text.push_str("| Cell | Temp (C) | Data edge | Side | Window from | Fitted offsets (s) | Ranges of t_CQ (ps) |\n");
    text.push_str("|---|---:|---|---|---|---|---|\n");
    for row in rows {
        for side in [Side::Captured, Side::Missed] {
            let _ = writeln!(
                text,
                "| {} | {} | {} | {} | {} | {} | {} |",
                row.cell,
                row.temp_c,
                row.edge,
                side.name(),
                window_source(row, side),
                region_cell(row, side),
                ranges_cell(row, side)
            );
        }
    }
    text.push('\n');
}

fn notes(text: &mut String, rows: &[&Row]) {
    text.push_str("Offsets and windows are in seconds, times in picoseconds.");
    if rows.iter().any(|row| row.floor <= deepest() * 1.001) {
        text.push_str(" A floor equal to the deepest offset swept means the storage nodes still resolved cleanly there, so the floor lies at or below it.");
    }
    if rows
        .iter()
        .any(|row| row.c_missed.is_none() || row.c_captured.is_none())
    {
        text.push_str(
            " A side whose Q shows no late event has no window (none), and T_W is then the other side's window alone.",
        );
    }
    if !constraints_measured(rows) {
        text.push_str(" Setup, hold and T_MW will be added with the setup and hold arcs.");
    }
    if rows.iter().any(|row| row.extrapolated) {
        text.push_str(
            " Rows marked extrapolated lie outside the -40 to 125 C range for which the kit's models are qualified.",
        );
    }
    text.push_str("\n\n");
}

fn left_out_section(text: &mut String, left_out: &[LeftOut]) {
    if left_out.is_empty() {
        return;
    }
    text.push_str(
        "## Rows left out of the table\n\nThese rows were measured but are not written to results/metastability.csv, \
         because a side's stated range holds fewer held-out offsets than the held-out gate judges on each side (three). \
         Each stands on the pending list by name until it can be judged.\n\n",
    );
    text.push_str("| Cell | Temp (C) | Data edge | τ, storage nodes (ps) | Fitted offsets, captured (s) | Fitted offsets, missed (s) | Ranges of t_CQ, captured (ps) | Ranges of t_CQ, missed (ps) | Fit points | Held-out offsets in the range |\n");
    text.push_str("|---|---:|---|---:|---|---|---|---|---:|---|\n");
    for entry in left_out {
        let row = &entry.row;
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |",
            row.cell,
            row.temp_c,
            row.edge,
            picoseconds(row.tau),
            region_cell(row, Side::Captured),
            region_cell(row, Side::Missed),
            ranges_cell(row, Side::Captured),
            ranges_cell(row, Side::Missed),
            row.fit_points,
            format!("{}, {}", entry.judgeable, entry.side.name())
        );
    }
    text.push('\n');
}

/// An index as the Liberty file writes it.
fn index_list(values: &[f64]) -> Result<String> {
    Ok(values.iter().map(|v| number(*v)).collect::<Result<Vec<_>>>()?.join(", "))
}

fn constraint_section(text: &mut String, summary: &ConstraintSummary) -> Result<()> {
    let _ = writeln!(text, "## Setup and hold of {}
", summary.cell);
    if summary.latch {
        let _ = write!(
            text,
            "Setup is the least time by which D must lead the closing edge of {clock} so that the transparent D to Q delay \
             t_DQ stays within 10 % of its value with D settled 1 ns earlier, with Q starting opposite to the new level. \
             Hold is the least time after the closing edge that D must keep the old level so that Q and both storage \
             nodes stay within 10 % of the supply of their levels when D starts to move. ",
            clock = summary.clock
        );
    } else {
        text.push_str(
            "Setup is the least data-to-clock time, and hold the least clock-to-data time, at which clock to Q stays within \
             10 % of its nominal value, with Q starting opposite to the level captured. ",
        );
    }
    text.push_str("Each point is found to 0.1 ps by a bracketed regula falsi search. ");
    if summary.kept_index {
        text.push_str("The index of both arcs is the earlier library's, kept as it is (`--keep-index`).\n\n");
    } else {
        text.push_str(
            "Each axis of both arcs was probed at 16 steps across every interval of the kit's 4 by 4 constraint index, \
             along both outer lines of the other axis and for both data edges. The index holds the kit's points and the \
             fewest probed positions between which linear interpolation meets every probe within 1 ps. The runs and \
             core-seconds of each arc include its probes.\n\n",
        );
    }
    let _ = writeln!(
        text,
        "| Arc | index_1, D transition ({unit}) | index_2, {clock} transition ({unit}) | Entries | ngspice runs | Runs an entry | Core-seconds | Largest probe miss left (ps) |",
        unit = summary.time_unit,
        clock = summary.clock
    );
    text.push_str("|---|---|---|---:|---:|---:|---:|---:|\n");
    for arc in &summary.arcs {
        let _ = writeln!(
            text,
            "| {} | {} | {} | {} | {} | {:.1} | {:.1} | {} |",
            arc.timing_type,
            index_list(&arc.index_1)?,
            index_list(&arc.index_2)?,
            arc.table_points,
            arc.runs,
            arc.runs as f64 / arc.table_points as f64,
            arc.core_seconds,
            arc.worst_miss.map_or("not probed".to_string(), |miss| format!("{:.2}", miss * PS))
        );
    }
    text.push('\n');
    let added: Vec<(&str, &(String, f64, String))> = summary.arcs.iter().flat_map(|a| a.added.iter().map(move |p| (a.timing_type.as_str(), p))).collect();
    if summary.kept_index {
        text.push_str("No probe was run, so the run that derived the index gives the reasons for its points.\n\n");
    } else if added.is_empty() {
        text.push_str("No index point was added to the kit's.\n\n");
    } else {
        text.push_str("| Arc | Axis | Added point | Why it is needed |\n|---|---|---:|---|\n");
        for (arc, (axis, value, reason)) in added {
            let _ = writeln!(text, "| {arc} | {axis} | {} | {reason} |", index_list(&[*value])?);
        }
        text.push('\n');
    }
    history_section(text, summary)?;
    if let Some(folder) = &summary.guesses {
        let _ = writeln!(
            text,
            "Every search started from the value of the earlier library in {folder}/ (`--guesses`). A point whose value has not changed then takes two runs, so the run counts above are those of such a run and not of a search from scratch.\n"
        );
    }
    let (default, tight) = summary.tolerance;
    let _ = writeln!(
        text,
        "Constraint runs use reltol 3e-4 with chgtol=1e-18, trtol=3 and a 20 ps largest step. At the {}, searched to 0.01 ps, they give {:.3} ps against {:.3} ps with reltol 1e-5 and 1 ps steps, {:.3} ps apart.\n",
        summary.tolerance_point,
        default * PS,
        tight * PS,
        (default - tight).abs() * PS
    );
    Ok(())
}

/// The curve of each arc over the history of D, a table for each arc with a row for
/// each history and a column for each data edge and probed point.
fn history_section(text: &mut String, summary: &ConstraintSummary) -> Result<()> {
    let history = &summary.history;
    let runs: usize = summary.arcs.iter().map(|a| a.runs).sum();
    let seconds: f64 = summary.arcs.iter().map(|a| a.core_seconds).sum();
    let _ = writeln!(
        text,
        "### History of D\n\n\
         A history is the quiet time q of D at its old level before the start of the measured D edge (setup) or of the clock \
         ramp (hold), and what came before it: D's earlier move to the old level at the index's fastest slew (fast) or the \
         point's own D slew (own), with q from the end of that move, or no earlier move (still), where D has held the old level \
         from time zero through the start sequence's capture and q runs from the reopen, on setup to the swept edge of a run \
         with D settled 1 ns before the clock ramp. A flip-flop's hold has no still history, because a capture of the old \
         level leaves Q where the measured edge puts it. On a latch, open means its start sequence never closes it. The \
         shortest q is the least the bench places at each point, and operating means D quiet from the operating point on. \
         Run `{}` searched each arc and data edge at the four corners of the kit's index and at the slow D, fast {} point \
         under every history it can place there (– where it cannot). Each table takes the cheapest history, or pair of \
         histories, that lies within 0.5 ps of the most conservative value at every probed point. The curve took {} runs and \
         {:.1} core-seconds, beside {} runs and {:.1} core-seconds for this run's setup and hold tables. Values in ps.\n",
        history.budget.run_id, summary.clock, history.budget.runs, history.budget.core_seconds, runs, seconds
    );
    for role in ["setup", "hold"] {
        let rows: Vec<&CurveRow> = history.curve.iter().filter(|r| r.role == role).collect();
        ensure!(!rows.is_empty(), "{}: the committed curve holds no {role} rows", summary.cell);
        let mut columns: Vec<(crate::cell::Edge, u64, u64)> = Vec::new();
        let mut names: Vec<&str> = Vec::new();
        for row in &rows {
            let column = (row.edge, row.data_slew.to_bits(), row.clock_slew.to_bits());
            if !columns.contains(&column) {
                columns.push(column);
            }
            if !names.contains(&row.history.as_str()) {
                names.push(&row.history);
            }
        }
        let _ = write!(text, "| {role}, history |");
        for (edge, data, clock) in &columns {
            let _ = write!(text, " D {edge}, {} / {} |", number(f64::from_bits(*data))?, number(f64::from_bits(*clock))?);
        }
        text.push_str("\n|---|");
        text.push_str(&"---:|".repeat(columns.len()));
        text.push('\n');
        for name in &names {
            name.parse::<History>()?;
            let mut marks = Vec::new();
            for choice in history.choices.iter().filter(|c| c.role == role) {
                if choice.chosen.iter().any(|c| c == name) {
                    marks.push(format!("chosen, D {}", choice.edge));
                } else if choice.next == *name {
                    marks.push(format!("next, D {}", choice.edge));
                }
            }
            let label = if marks.is_empty() { name.to_string() } else { format!("{name} ({})", marks.join(", ")) };
            let _ = write!(text, "| {label} |");
            for (edge, data, clock) in &columns {
                let row = rows
                    .iter()
                    .find(|r| r.history == *name && r.edge == *edge && r.data_slew.to_bits() == *data && r.clock_slew.to_bits() == *clock)
                    .ok_or_else(|| anyhow!("{}: the committed curve has no {role} point of {name}", summary.cell))?;
                let _ = write!(text, " {} |", row.value_s.map_or("–".to_string(), |v| format!("{:.2}", v * PS)));
            }
            text.push('\n');
        }
        text.push('\n');
        for choice in history.choices.iter().filter(|c| c.role == role) {
            let (chosen, verb) = match choice.chosen.as_slice() {
                [one] => (format!("`{one}`"), "is measured under"),
                [one, two] => (format!("`{one}` and `{two}`, each entry the later of the two"), "is measured under both"),
                _ => ("none".to_string(), "has"),
            };
            let _ = writeln!(
                text,
                "The {role} table of D {} {verb} {chosen}, at most {:.2} ps short of the most conservative value. The gate adds `{}`.",
                choice.edge, choice.shortfall_ps, choice.next
            );
        }
        text.push('\n');
    }
    Ok(())
}

fn budget_table(text: &mut String, budget: &[Budget], previous: Option<&Previous>) {
    text.push_str("## Budget\n\n");
    if budget.is_empty() {
        text.push_str("No ngspice runs were counted for this corner.\n");
        return;
    }
    let runs: usize = budget.iter().map(|step| step.runs).sum();
    let core_seconds: f64 = budget.iter().map(|step| step.core_seconds).sum();

    let Some(previous) = previous else {
        text.push_str("| Step | ngspice runs | Core-seconds |\n|---|---:|---:|\n");
        for step in budget {
            let _ = writeln!(text, "| {} | {} | {:.1} |", step.step, step.runs, step.core_seconds);
        }
        let _ = writeln!(text, "| Total | {runs} | {core_seconds:.1} |");
        return;
    };

    let _ = writeln!(text, "The first two columns are those of run `{}`, whose report this one replaced.\n", previous.run_id);
    text.push_str("| Step | ngspice runs before | Core-seconds before | ngspice runs | Core-seconds |\n|---|---:|---:|---:|---:|\n");
    let figures = |step: Option<&Budget>| step.map_or(("–".to_string(), "–".to_string()), |s| (s.runs.to_string(), format!("{:.1}", s.core_seconds)));
    let mut names: Vec<&str> = budget.iter().map(|s| s.step.as_str()).collect();
    names.extend(previous.budget.iter().map(|s| s.step.as_str()).filter(|name| !budget.iter().any(|s| s.step == *name)));
    for name in names {
        let (before_runs, before_seconds) = figures(previous.budget.iter().find(|s| s.step == name));
        let (now_runs, now_seconds) = figures(budget.iter().find(|s| s.step == name));
        let _ = writeln!(text, "| {name} | {before_runs} | {before_seconds} | {now_runs} | {now_seconds} |");
    }
    let before_runs: usize = previous.budget.iter().map(|s| s.runs).sum();
    let before_seconds: f64 = previous.budget.iter().map(|s| s.core_seconds).sum();
    let _ = writeln!(text, "| Total | {before_runs} | {before_seconds:.1} | {runs} | {core_seconds:.1} |");
}

fn constraints_measured(rows: &[&Row]) -> bool {
    rows.iter()
        .any(|row| row.t_setup.is_some() || row.t_hold.is_some() || row.t_mw.is_some())
}

fn window_cell(intercept: Option<f64>, width: f64) -> String {
    match intercept {
        Some(_) => seconds(width),
        None => "none".to_string(),
    }
}

#[cfg(test)]
mod tests {
    use super::*;
    use crate::table::tests::sample_row;

    fn budget() -> Vec<Budget> {
        vec![
            Budget {
                step: "balance point".to_string(),
                runs: 48,
                core_seconds: 75.5,
            },
            Budget {
                step: "offset sweep".to_string(),
                runs: 40,
                core_seconds: 62.0,
            },
        ]
    }

    fn line_of<'a>(report: &'a str, cell: &str, temp: &str, edge: &str) -> &'a str {
        let start = format!("| {cell} | {temp} | {edge} |");
        // the stated ranges table starts its lines the same, then names the side
        let found: Vec<&str> = report
            .lines()
            .filter(|line| line.starts_with(&start) && !line[start.len()..].starts_with(" captured |") && !line[start.len()..].starts_with(" missed |"))
            .collect();
        assert_eq!(found.len(), 1, "{start} in\n{report}");
        found[0]
    }

    #[test]
    fn a_published_budget_reads_back_and_compares_step_by_step() {
        let rows = vec![sample_row("sg13g2_dfrbp_1", 25.0, "rise")];
        let first = corner_report("typ", &rows, &[], &budget(), &[], "0123456789ab-release-2025-01-01", None).unwrap();
        let previous = read_previous(&first).unwrap();
        assert_eq!(previous, Previous { run_id: "0123456789ab-release-2025-01-01".into(), budget: budget() });

        // a step dropped and a step added, each with a dash on the other side
        let mut now = budget();
        now[1] = Budget { step: "restart check".into(), runs: 7, core_seconds: 3.25 };
        now[0].runs = 30;
        let second = corner_report("typ", &rows, &[], &now, &[], "fedcba987654-release-2025-02-01", Some(&previous)).unwrap();
        assert!(second.contains("| balance point | 48 | 75.5 | 30 | 75.5 |"), "{second}");
        assert!(second.contains("| restart check | – | – | 7 | 3.2 |") || second.contains("| restart check | – | – | 7 | 3.3 |"), "{second}");
        assert!(second.contains("| offset sweep | 40 | 62.0 | – | – |"), "{second}");
        assert!(second.contains("| Total | 88 | 137.5 | 37 | 78.8 |"), "{second}");
        // the comparison itself reads back as the newer run's budget
        let again = read_previous(&second).unwrap();
        assert_eq!(again.run_id, "fedcba987654-release-2025-02-01");
        assert_eq!(again.budget.iter().map(|s| s.runs).collect::<Vec<_>>(), [30, 7]);
    }

    #[test]
    fn a_slave_loop_shows_its_table_and_one_written_without_its_fall_fails() {
        let mut row = sample_row("sg13g2_dfrbp_1", 25.0, "rise");
        assert!(!corner_report("typ", &[row.clone()], &[], &budget(), &[], "0123456789ab-release-2025-01-01", None).unwrap().contains("### Slave loop"));
        row.tau_slave = Some(91.8e-12);
        row.t_b_slave = Some(93.7183e-12);
        row.floor_slave = Some(4.6e-23);
        row.fit_slave_min = Some(4.6e-22);
        row.fit_slave_max = Some(1e-16);
        row.c_slave_captured = Some(-2.357e-9);
        row.ranges_slave_captured = Some("unmodelled:5.795e-10:1.03e-9 fitted:1.03e-9:2.16e-9".parse().unwrap());
        row.ranges_slave_missed = Some("none:5.795e-10:inf".parse().unwrap());
        let err = corner_report("typ", &[row.clone()], &[], &budget(), &[], "0123456789ab-release-2025-01-01", None).unwrap_err();
        assert!(err.to_string().contains("written without its clock fall"), "{err}");
        row.fall_slave = Some(564e-12);
        let report = corner_report("typ", &[row], &[], &budget(), &[], "0123456789ab-release-2025-01-01", None).unwrap();
        assert!(report.contains("| sg13g2_dfrbp_1 | 25 | rise | 564.0 | 93.7183 | 4.6e-23 | 91.80 | 4.6e-22 to 1.0e-16 | missed | no late crossing from 579.5 |"), "{report}");
    }

    #[test]
    fn the_committed_typ_report_reads_back() {
        let root = std::path::Path::new(env!("CARGO_MANIFEST_DIR"));
        let previous = read_previous(&std::fs::read_to_string(root.join("reports/typ.md")).unwrap()).unwrap();
        assert!(previous.budget.iter().any(|s| s.step == "balance point and nominal"), "{previous:?}");
    }

    #[test]
    fn a_published_report_without_a_run_or_a_readable_budget_fails() {
        let rows = vec![sample_row("sg13g2_dfrbp_1", 25.0, "rise")];
        let good = corner_report("typ", &rows, &[], &budget(), &[], "0123456789ab-release-2025-01-01", None).unwrap();
        assert!(read_previous(&good.replace("run `0123456789ab-release-2025-01-01`", "run")).is_err());
        assert!(read_previous(&good.replace("## Budget", "## Costs")).unwrap_err().to_string().contains("no Budget"));
        assert!(read_previous(&good.replace("| 48 | 75.5 |", "| 4x8 | 75.5 |")).unwrap_err().to_string().contains("garbled"));
        assert!(read_previous(&good.replace("| 48 | 75.5 |", "| 48 | 7.5.5 |")).unwrap_err().to_string().contains("garbled"));
        let empty = corner_report("typ", &rows, &[], &[], &[], "0123456789ab-release-2025-01-01", None).unwrap();
        assert!(read_previous(&empty).is_err());
    }

    #[test]
    fn names_run_and_every_row() {
        let rows = vec![
            sample_row("sg13g2_dfrbp_1", 25.0, "rise"),
            sample_row("sg13g2_dfrbp_1", 25.0, "fall"),
            sample_row("sg13g2_dlhq_1", 150.0, "rise"),
        ];
        let report = corner_report("typ", &rows, &[], &budget(), &[], "0123456789ab-sample-2025-01-01", None).unwrap();
        assert!(report.contains("run `0123456789ab-sample-2025-01-01`"));
        for row in &rows {
            line_of(&report, &row.cell, &row.temp_c.to_string(), &row.edge);
        }
        assert!(report.contains("| Total | 88 | 137.5 |"));
    }

    #[test]
    fn units_and_extrapolated_mark() {
        let rows = vec![
            sample_row("sg13g2_dfrbp_1", 25.0, "rise"),
            sample_row("sg13g2_dfrbp_1", -55.0, "rise"),
        ];
        let report = corner_report("typ", &rows, &[], &[], &[], "run", None).unwrap();

        let nominal = line_of(&report, "sg13g2_dfrbp_1", "25", "rise");
        assert!(nominal.contains("| 41.23 |"), "{nominal}");
        assert!(nominal.contains("| 1.85e-12 | none | 1.85e-12 |"), "{nominal}");
        assert!(nominal.ends_with("| no |"), "{nominal}");

        let cold = line_of(&report, "sg13g2_dfrbp_1", "-55", "rise");
        assert!(cold.ends_with("| yes |"), "{cold}");
    }

    #[test]
    fn other_corners_left_out() {
        let mut slow = sample_row("sg13g2_dfrbp_2", 125.0, "fall");
        slow.corner = "slow_hot".to_string();
        let report = corner_report("typ", &[sample_row("sg13g2_dfrbp_1", 25.0, "rise"), slow], &[], &[], &[], "run", None).unwrap();
        assert!(!report.contains("sg13g2_dfrbp_2"));
        assert!(report.contains("Setup, hold and T_MW will be added"));
    }

    #[test]
    fn constraint_columns_once_measured() {
        let mut measured = sample_row("sg13g2_dfrbp_1", 25.0, "rise");
        measured.t_setup = Some(45.67e-12);
        let report = corner_report("typ", &[measured, sample_row("sg13g2_dfrbp_1", 25.0, "fall")], &[], &[], &[], "run", None).unwrap();
        assert!(report.contains("| t_setup (ps) | t_hold (ps) | T_MW (ps) |"));
        let line = line_of(&report, "sg13g2_dfrbp_1", "25", "rise");
        assert!(line.contains("| 45.67 | not measured | not measured | no |"), "{line}");
        assert!(!report.contains("will be added"));
    }

    fn constraint_summary(kept_index: bool, added: Vec<(String, f64, String)>) -> ConstraintSummary {
        let arc = ArcSummary {
            timing_type: "setup_rising".to_string(),
            index_1: vec![0.0186, 0.26748, 2.5074],
            index_2: vec![0.0186, 2.5074],
            added,
            runs: 120,
            core_seconds: 90.0,
            table_points: 12,
            worst_miss: (!kept_index).then_some(0.95e-12),
        };
        ConstraintSummary {
            cell: "sg13g2_dfrbp_1".to_string(),
            latch: false,
            clock: "CLK".to_string(),
            time_unit: "ns".to_string(),
            arcs: vec![arc],
            tolerance_point: "setup of D rise at D and CLK slews 0.0186 and 0.0186".to_string(),
            tolerance: (118.29e-12, 118.31e-12),
            guesses: kept_index.then(|| "liberty".to_string()),
            kept_index,
            history: history_summary(),
        }
    }

    /// A canned curve of two histories at two points of each arc, rising and falling D.
    fn history_summary() -> HistorySummary {
        use crate::cell::Edge;
        let mut curve = Vec::new();
        for role in ["setup", "hold"] {
            for edge in [Edge::Rise, Edge::Fall] {
                for (history, shift) in [("shortest fast", 0.0), ("operating", -2.0e-12)] {
                    for (data_slew, clock_slew, value) in [(0.0186, 0.0186, -44.3e-12), (2.24789, 0.12038, -270.0e-12)] {
                        let placed = !(history == "operating" && data_slew > 1.0 && role == "setup");
                        curve.push(CurveRow {
                            cell: "sg13g2_dfrbp_1".into(),
                            corner: "typ".into(),
                            role: role.into(),
                            edge,
                            data_slew,
                            clock_slew,
                            history: history.into(),
                            quiet_s: None,
                            value_s: placed.then_some(value + shift),
                            runs: 4,
                            run_id: "abc-release_history-2026-12-21".into(),
                        });
                    }
                }
            }
        }
        let choice = |role: &str, edge: Edge, chosen: &[&str], next: &str| crate::constraint::history::tests::chosen_table(role, edge, chosen, next, 0.0);
        HistorySummary {
            curve,
            choices: vec![
                choice("setup", Edge::Rise, &["shortest fast"], "operating"),
                choice("setup", Edge::Fall, &["shortest fast"], "operating"),
                choice("hold", Edge::Rise, &["shortest fast"], "operating"),
                choice("hold", Edge::Fall, &["operating", "shortest fast"], "2ns own"),
            ],
            budget: CurveBudget { cell: "sg13g2_dfrbp_1".into(), corner: "typ".into(), runs: 321, core_seconds: 654.3, run_id: "abc-release_history-2026-12-21".into() },
        }
    }

    #[test]
    fn the_history_curve_gives_every_value_its_choice_and_its_cost() {
        let report = corner_report("typ", &[], &[], &[], &[constraint_summary(false, vec![])], "run", None).unwrap();
        assert!(report.contains("Run `abc-release_history-2026-12-21` searched") && report.contains("took 321 runs and 654.3 core-seconds, beside 120 runs and 90.0 core-seconds"), "{report}");
        assert!(report.contains("| hold, history | D rise, 0.0186 / 0.0186 | D rise, 2.24789 / 0.12038 | D fall, 0.0186 / 0.0186 | D fall, 2.24789 / 0.12038 |"), "{report}");
        assert!(report.contains("| shortest fast (chosen, D rise, chosen, D fall) | -44.30 | -270.00 | -44.30 | -270.00 |"), "{report}");
        assert!(report.contains("| operating (next, D rise, next, D fall) | -46.30 | – | -46.30 | – |"), "{report}");
        assert!(report.contains("| operating (next, D rise, chosen, D fall) | -46.30 | -272.00 | -46.30 | -272.00 |"), "{report}");
        assert!(report.contains("The hold table of D fall is measured under both `operating` and `shortest fast`, each entry the later of the two"), "{report}");

        // a curve without a point of the table fails
        let mut summary = constraint_summary(false, vec![]);
        summary.history.curve.retain(|r| !(r.role == "hold" && r.history == "operating" && r.edge == crate::cell::Edge::Fall && r.data_slew > 1.0));
        assert!(corner_report("typ", &[], &[], &[], &[summary], "run", None).unwrap_err().to_string().contains("no hold point of operating"));
        let mut summary = constraint_summary(false, vec![]);
        summary.history.curve.retain(|r| r.role != "setup");
        assert!(corner_report("typ", &[], &[], &[], &[summary], "run", None).is_err());
    }

    #[test]
    fn a_chosen_index_gives_its_probe_miss_and_reasons_and_a_kept_one_claims_no_probe() {
        let reason = "without it, linear interpolation from 0.0186 to 0.51636 misses the probe at 0.26748 by 13.35 ps (rise constraint, CLK slew 2.5074)".to_string();
        let chosen = corner_report("typ", &[], &[], &[], &[constraint_summary(false, vec![("D".to_string(), 0.26748, reason.clone())])], "run", None).unwrap();
        assert!(chosen.contains("probed at 16 steps") && chosen.contains("| Largest probe miss left (ps) |"), "{chosen}");
        assert!(chosen.contains("| 12 | 120 | 10.0 | 90.0 | 0.95 |"), "{chosen}");
        assert!(chosen.contains(&format!("| setup_rising | D | 0.26748 | {reason} |")), "{chosen}");

        let kept = corner_report("typ", &[], &[], &[], &[constraint_summary(true, vec![])], "run", None).unwrap();
        assert!(!kept.contains("probed at") && !kept.contains("No index point was added"), "{kept}");
        assert!(kept.contains("kept as it is") && kept.contains("| not probed |") && kept.contains("No probe was run"), "{kept}");
    }
}
