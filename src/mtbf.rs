//! The MTBF of a synchronizer chain, from the metastability table and a chain file.
//!
//!     1 / MTBF = f_C f_D / 2 × Σ_edges,sides W(t_1) × Π_{i ≥ 2} W(t_nom + S_i) / W(t_nom)
//!
//! W(t) is a side's window for Q's last crossing later than t from the capture event.
//! Up to the handover t_h = t_high + d_Q it is the master's line, e^{(c − t)/τ}. Past it
//! it is the slave's line measured on a bench whose clock fell at t_fall, moved to the
//! chain's clock: c_slave + (t_high − t_fall)(1 − τ_slave/τ), with τ_slave, because the
//! level handed over grows as e^{t_high/τ} and the slave then resolves with its own τ.
//! The master's S_master/τ and the slave's S_slave/τ_slave are both in that line, with
//! the measured step between the two loops. Sums are taken in the log domain.

use crate::ranges::{Claim, Ranges};
use crate::sweep::Side;
use crate::table::Row;
use anyhow::{anyhow, bail, ensure, Context, Result};
use serde::Deserialize;
use std::collections::BTreeMap;
use std::fmt::Write as _;
use std::fs;
use std::path::Path;

/// a Julian year, s
pub const YEAR: f64 = 365.25 * 86400.0;

/// The chain file: one entry for each clock-domain crossing.
#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct ChainFile {
    /// required MTBF of every crossing that names none, years
    pub required_years: Option<f64>,
    #[serde(rename = "crossing")]
    pub crossings: Vec<Crossing>,
}

#[derive(Debug, Clone, Deserialize)]
#[serde(deny_unknown_fields)]
pub struct Crossing {
    pub name: String,
    pub source_mhz: f64,
    pub destination_mhz: f64,
    /// share of the destination clock's period that it is high
    pub duty: f64,
    /// f_D: changes of the crossing data per microsecond
    pub data_mhz: f64,
    pub stages: usize,
    pub cell: String,
    /// each resolving stage's settling time from STA, ps; estimated where absent
    pub settling_ps: Option<Vec<f64>>,
    /// latch chains: each stage's transparent phase of the destination clock, "high" or "low"
    pub phases: Option<Vec<String>>,
    pub required_years: Option<f64>,
}

pub fn read_chain_file(path: &Path) -> Result<ChainFile> {
    let text = fs::read_to_string(path).with_context(|| format!("reading the chain file {}", path.display()))?;
    let file: ChainFile = toml::from_str(&text).with_context(|| format!("parsing the chain file {}", path.display()))?;
    ensure!(!file.crossings.is_empty(), "{}: the chain file lists no crossing", path.display());
    Ok(file)
}

/// How a loop's window was taken at the time it was judged at.
#[derive(Debug, Clone, Copy, PartialEq)]
pub enum Label {
    /// S ends before the loop governs
    NotReached,
    /// within a fitted or conservative range
    Modelled,
    /// no late event: the side adds nothing
    NoEvent,
    Unmodelled,
    /// past the deepest offset along the fitted line, by this many decades
    Extrapolated(f64),
}

impl Label {
    fn rank(self) -> u8 {
        match self {
            Label::NotReached => 0,
            Label::NoEvent => 1,
            Label::Modelled => 2,
            Label::Extrapolated(_) => 3,
            Label::Unmodelled => 4,
        }
    }

    /// The less certain of two labels; of two extrapolations the longer.
    pub fn worse(self, other: Label) -> Label {
        match (self, other) {
            (Label::Extrapolated(a), Label::Extrapolated(b)) => Label::Extrapolated(a.max(b)),
            _ if other.rank() > self.rank() => other,
            _ => self,
        }
    }

    pub fn text(self) -> String {
        match self {
            Label::NotReached => "–".into(),
            Label::Modelled => "modelled".into(),
            Label::NoEvent => "no event".into(),
            Label::Unmodelled => "unmodelled".into(),
            Label::Extrapolated(decades) => format!("extrapolated {decades:.1} decades"),
        }
    }
}

/// Claim of a side's stated ranges at `t`, with `tau` for the decades past the last range.
fn judge(ranges: &Ranges, t: f64, tau: f64) -> Label {
    match ranges.find(t) {
        Some(range) => match range.claim {
            Claim::Fitted | Claim::Conservative(_) => Label::Modelled,
            Claim::NoEvent => Label::NoEvent,
            Claim::Unmodelled => Label::Unmodelled,
        },
        None => match ranges.0.last() {
            Some(last) if t > last.to => Label::Extrapolated((t - last.to) / (tau * std::f64::consts::LN_10)),
            _ => Label::Unmodelled,
        },
    }
}

/// ln of one side's window at `t` from the capture event, for a clock high `t_high`
/// after it, with the labels of the master and the slave loop. None where the side
/// has no late event there.
#[derive(Debug, Clone, Copy, PartialEq)]
pub struct SideWindow {
    pub ln_w: Option<f64>,
    pub master: Label,
    pub slave: Label,
}

/// Delay from the master's resolution to Q on a side, from its two intercepts, or the
/// other side's where this one has no window.
fn handover_delay(row: &Row, side: Side) -> Option<f64> {
    let own = |side: Side| row.side_intercept(side).zip(row.storage_intercept(side)).map(|(c, c_res)| c - c_res);
    own(side).or_else(|| own(if side == Side::Captured { Side::Missed } else { Side::Captured }))
}

pub fn side_window(row: &Row, side: Side, t: f64, t_high: Option<f64>) -> Result<SideWindow> {
    let master_at = |t: f64| -> (Option<f64>, Label) {
        let label = judge(row.ranges(side), t, row.tau);
        let ln_w = match (row.side_intercept(side), label) {
            (_, Label::NoEvent) => None,
            (Some(c), _) => Some((c - t) / row.tau),
            (None, _) => None,
        };
        (ln_w, label)
    };
    let Some(t_high) = t_high else {
        let (ln_w, master) = master_at(t);
        return Ok(SideWindow { ln_w, master, slave: Label::NotReached });
    };
    let Some(d_q) = handover_delay(row, side) else {
        bail!("{} {} {}: no side has both a window and a storage-node intercept, so the handover time is unknown", row.cell, row.corner, row.edge);
    };
    let t_h = t_high + d_q;
    if t <= t_h {
        let (ln_w, master) = master_at(t);
        return Ok(SideWindow { ln_w, master, slave: Label::NotReached });
    }
    let (_, master) = master_at(t_h);
    let missing = || anyhow!("{} {} {}: S runs past the clock's fall, and the table holds no slave loop for this row", row.cell, row.corner, row.edge);
    let tau_slave = row.tau_slave.ok_or_else(missing)?;
    let fall = row.fall_slave.ok_or_else(missing)?;
    let ranges = row.slave_ranges(side).ok_or_else(missing)?;
    let shift = (t_high - fall) * (1.0 - tau_slave / row.tau);
    let slave = judge(ranges, t - shift, tau_slave);
    let ln_w = match (row.slave_intercept(side), slave) {
        (_, Label::NoEvent) => None,
        (Some(c), _) => Some((c + shift - t) / tau_slave),
        (None, _) => None,
    };
    Ok(SideWindow { ln_w, master, slave })
}

/// ln Σ e^{x}, finite for any finite terms.
pub fn log_sum_exp(terms: &[f64]) -> Option<f64> {
    let top = terms.iter().copied().fold(f64::NEG_INFINITY, f64::max);
    (top.is_finite()).then(|| top + terms.iter().map(|x| (x - top).exp()).sum::<f64>().ln())
}

/// What a chain is: its clock, data rate and each resolving stage's time.
#[derive(Debug, Clone, PartialEq)]
pub struct Chain {
    /// destination clock, Hz
    pub f_c: f64,
    pub duty: f64,
    /// data changes, Hz
    pub f_d: f64,
    pub stages: usize,
    /// flip-flops: the clock's high time, which hands the master over to the slave; latches: none
    pub t_high: Option<f64>,
}

/// One crossing at one corner and temperature.
#[derive(Debug, Clone, PartialEq)]
pub struct Figure {
    pub corner: String,
    pub temp_c: f64,
    /// each resolving stage's settling time, s, and whether it is the estimate
    pub settling: Vec<f64>,
    pub estimated: bool,
    /// log10 of the MTBF in seconds; infinite where no side has a late event
    pub log10_s: f64,
    pub master: Label,
    pub slave: Label,
    pub extrapolated_temp: bool,
}

impl Figure {
    pub fn log10_years(&self) -> f64 {
        self.log10_s - YEAR.log10()
    }
}

/// Settling time of each resolving stage: given, or T_avail − t_nom − t_setup of the
/// same cell and corner, with t_nom of each edge and the later setup of the two edges.
/// `available` is each stage's time from its capture to the next stage's.
fn settling(rows: &[&Row], available: &[f64], given: Option<&[f64]>) -> Result<(Vec<Vec<f64>>, bool)> {
    let setup = rows.iter().map(|r| r.t_setup.ok_or_else(|| anyhow!("{} {} {}: the table holds no t_setup", r.cell, r.corner, r.edge))).collect::<Result<Vec<f64>>>()?;
    let setup = setup.into_iter().fold(f64::NEG_INFINITY, f64::max);
    let mut per_row = Vec::new();
    for row in rows {
        let s: Vec<f64> = match given {
            Some(given) => given.to_vec(),
            None => available.iter().map(|a| a - row.tcq_nom - setup).collect(),
        };
        for (stage, value) in s.iter().enumerate() {
            ensure!(
                value.is_finite() && *value > 0.0,
                "{} {} {}: S of resolving stage {} is {:.1} ps, not positive{}",
                row.cell,
                row.corner,
                row.edge,
                stage + 1,
                value * 1e12,
                if given.is_some() { String::new() } else { format!(" (T = {:.1} ps, t_nom {:.1} ps, t_setup {:.1} ps)", available[stage] * 1e12, row.tcq_nom * 1e12, setup * 1e12) }
            );
        }
        per_row.push(s);
    }
    Ok((per_row, given.is_none()))
}

/// The MTBF of a chain at one corner and temperature, from its rows (one for each data
/// edge). `available` is each resolving stage's time from its capture to the next
/// stage's capture; `t_highs` the time each stage's clock stays high after its capture
/// (flip-flops) or none (latches).
pub fn figure(rows: &[&Row], chain: &Chain, available: &[f64], given: Option<&[f64]>) -> Result<Figure> {
    ensure!(!rows.is_empty(), "no rows");
    ensure!(available.len() + 1 == chain.stages, "{} stages need {} resolving times, not {}", chain.stages, chain.stages - 1, available.len());
    let (settling, estimated) = settling(rows, available, given)?;
    let mut terms = Vec::new();
    let mut master = Label::NotReached;
    let mut slave = Label::NotReached;
    let mut gains: Vec<f64> = vec![f64::INFINITY; chain.stages.saturating_sub(2)];
    for (row, s) in rows.iter().zip(&settling) {
        for side in [Side::Captured, Side::Missed] {
            let first = side_window(row, side, row.tcq_nom + s[0], chain.t_high)?;
            master = master.worse(first.master);
            slave = slave.worse(first.slave);
            terms.extend(first.ln_w);
            // the later stages: the least reduction of any side with a window
            let Some(at_nominal) = side_window(row, side, row.tcq_nom, chain.t_high)?.ln_w else { continue };
            for (stage, gain) in gains.iter_mut().enumerate() {
                let later = side_window(row, side, row.tcq_nom + s[stage + 1], chain.t_high)?;
                master = master.worse(later.master);
                slave = slave.worse(later.slave);
                if let Some(ln_w) = later.ln_w {
                    *gain = gain.min(at_nominal - ln_w);
                }
            }
        }
    }
    ensure!(gains.iter().all(|g| g.is_finite()), "{} {}: no side has a window at the nominal, so the later stages' gain is unknown", rows[0].cell, rows[0].corner);
    let log10_s = match log_sum_exp(&terms) {
        None => f64::INFINITY,
        Some(ln_sum) => {
            let ln_rate = (chain.f_c * chain.f_d / 2.0).ln() + ln_sum - gains.iter().sum::<f64>();
            -ln_rate / std::f64::consts::LN_10
        }
    };
    let row = rows[0];
    Ok(Figure {
        corner: row.corner.clone(),
        temp_c: row.temp_c,
        settling: settling[0].clone(),
        estimated,
        log10_s,
        master,
        slave,
        extrapolated_temp: row.extrapolated,
    })
}

/// The least MTBF of a crossing's figures: the first of equal ones.
pub fn least(figures: &[Figure]) -> Option<&Figure> {
    figures.iter().reduce(|a, b| if b.log10_s < a.log10_s { b } else { a })
}

#[derive(Debug, Clone, Copy, PartialEq)]
enum Phase {
    High,
    Low,
}

/// Checks a crossing against the cell's kind and works out its chain and each resolving
/// stage's time from its capture to the next stage's.
pub fn chain_of(crossing: &Crossing, latch: bool) -> Result<(Chain, Vec<f64>)> {
    let name = &crossing.name;
    ensure!(crossing.stages >= 2, "{name}: N = {} below 2; a synchronizer needs at least one resolving stage", crossing.stages);
    ensure!(crossing.destination_mhz.is_finite() && crossing.destination_mhz > 0.0, "{name}: the destination clock must be above 0 MHz");
    ensure!(crossing.source_mhz.is_finite() && crossing.source_mhz > 0.0, "{name}: the source clock must be above 0 MHz");
    ensure!(crossing.duty > 0.0 && crossing.duty < 1.0, "{name}: duty cycle {} lies outside (0, 1)", crossing.duty);
    ensure!(crossing.data_mhz.is_finite() && crossing.data_mhz > 0.0, "{name}: f_D = {} MHz; data that never changes has no MTBF to compute", crossing.data_mhz);
    ensure!(
        crossing.data_mhz <= crossing.source_mhz,
        "{name}: f_D = {} MHz is above the source clock's {} MHz",
        crossing.data_mhz,
        crossing.source_mhz
    );
    if let Some(given) = &crossing.settling_ps {
        ensure!(given.len() + 1 == crossing.stages, "{name}: {} settling times for {} stages, which have {} resolving stages", given.len(), crossing.stages, crossing.stages - 1);
        ensure!(given.iter().all(|s| s.is_finite() && *s > 0.0), "{name}: S ≤ 0 in the settling times {given:?} ps");
    }
    let period = 1e-6 / crossing.destination_mhz;
    let high = crossing.duty * period;
    let chain = |t_high| Chain { f_c: 1.0 / period, duty: crossing.duty, f_d: crossing.data_mhz * 1e6, stages: crossing.stages, t_high };
    if !latch {
        ensure!(crossing.phases.is_none(), "{name}: phases are for latch chains, and {} is a flip-flop", crossing.cell);
        return Ok((chain(Some(high)), vec![period; crossing.stages - 1]));
    }
    let Some(phases) = &crossing.phases else {
        bail!("{name}: {} is a latch, and a flip-flop chain takes no latch cell; a latch chain lists each stage's phase", crossing.cell);
    };
    ensure!(phases.len() == crossing.stages, "{name}: {} phases for {} stages", phases.len(), crossing.stages);
    let phases: Vec<Phase> = phases
        .iter()
        .map(|p| match p.as_str() {
            "high" => Ok(Phase::High),
            "low" => Ok(Phase::Low),
            other => bail!("{name}: phase '{other}' is neither high nor low"),
        })
        .collect::<Result<_>>()?;
    if let Some(i) = phases.windows(2).position(|pair| pair[0] == pair[1]) {
        bail!("{name}: a latch chain must alternate phases, and stages {} and {} are both transparent {}", i + 1, i + 2, if phases[i] == Phase::High { "high" } else { "low" });
    }
    // a stage closes as its transparent phase ends and holds for the other; the next
    // stage closes at the end of that hold phase
    let available = phases[..phases.len() - 1].iter().map(|p| if *p == Phase::High { period - high } else { high }).collect();
    Ok((chain(None), available))
}

/// Whether the table's rows of a cell are a latch's.
fn is_latch(rows: &[&Row]) -> Result<bool> {
    let kinds: Vec<&str> = rows.iter().map(|r| r.nominal.as_str()).collect();
    match kinds.as_slice() {
        [] => bail!("no rows"),
        [first, rest @ ..] if rest.iter().all(|k| k == first) => match *first {
            "t_CQ" => Ok(false),
            "t_DQ" => Ok(true),
            other => bail!("{}: nominal '{other}' is neither t_CQ nor t_DQ", rows[0].cell),
        },
        _ => bail!("{}: the table's rows disagree on the cell's kind", rows[0].cell),
    }
}

/// Rows of one cell grouped by corner and temperature, in the table's order.
fn groups<'a>(rows: &'a [Row], cell: &str) -> Vec<Vec<&'a Row>> {
    let mut order: Vec<(String, u64)> = Vec::new();
    let mut by: BTreeMap<(String, u64), Vec<&Row>> = BTreeMap::new();
    for row in rows.iter().filter(|r| r.cell == cell) {
        let key = (row.corner.clone(), row.temp_c.to_bits());
        if !by.contains_key(&key) {
            order.push(key.clone());
        }
        by.entry(key).or_default().push(row);
    }
    order.into_iter().map(|key| by.remove(&key).expect("grouped")).collect()
}

/// Every figure of one crossing, one for each corner and temperature of the cell.
pub fn crossing_figures(rows: &[Row], crossing: &Crossing, corners: Option<&[String]>) -> Result<Vec<Figure>> {
    let mut groups = groups(rows, &crossing.cell);
    ensure!(!groups.is_empty(), "{}: the table holds no row of {}", crossing.name, crossing.cell);
    if let Some(corners) = corners {
        for corner in corners {
            ensure!(groups.iter().any(|g| &g[0].corner == corner), "{}: the table holds no row of {} at {corner}", crossing.name, crossing.cell);
        }
        groups.retain(|g| corners.contains(&g[0].corner));
    }
    let all: Vec<&Row> = groups.iter().flatten().copied().collect();
    let latch = is_latch(&all)?;
    let (chain, available) = chain_of(crossing, latch)?;
    let given: Option<Vec<f64>> = crossing.settling_ps.as_ref().map(|s| s.iter().map(|ps| ps * 1e-12).collect());
    groups
        .iter()
        .map(|group| figure(group, &chain, &available, given.as_deref()).with_context(|| format!("{} at {} {} C", crossing.name, group[0].corner, group[0].temp_c)))
        .collect()
}

fn years(log10_years: f64) -> String {
    if log10_years.is_infinite() {
        "no late event".into()
    } else {
        format!("{log10_years:.2}")
    }
}

/// The printed result of a chain file against a table.
pub fn chain_report(rows: &[Row], file: &ChainFile, required_years: Option<f64>, corners: Option<&[String]>) -> Result<String> {
    let mut text = String::new();
    let run_ids: Vec<&str> = {
        let mut ids: Vec<&str> = rows.iter().map(|r| r.run_id.as_str()).collect();
        ids.sort();
        ids.dedup();
        ids
    };
    writeln!(text, "MTBF of each crossing from the table of run {}", run_ids.join(", "))?;
    for crossing in &file.crossings {
        let figures = crossing_figures(rows, crossing, corners)?;
        let required = required_years.or(crossing.required_years).or(file.required_years);
        if let Some(required) = required {
            ensure!(required.is_finite() && required > 0.0, "{}: the required MTBF must be above 0 years", crossing.name);
        }
        writeln!(
            text,
            "\n{}: {} MHz to {} MHz at duty {}, f_D {} MHz, {} stages of {}{}",
            crossing.name,
            crossing.source_mhz,
            crossing.destination_mhz,
            crossing.duty,
            crossing.data_mhz,
            crossing.stages,
            crossing.cell,
            if figures[0].estimated { "; S estimated as T − t_nom − t_setup" } else { "; S from the settling times given" }
        )?;
        writeln!(text, "| corner | T (C) | S (ps) | log10 MTBF (s) | log10 MTBF (years) | margin (decades) | master | slave |")?;
        writeln!(text, "|---|---:|---|---:|---:|---:|---|---|")?;
        for f in &figures {
            let margin = match required {
                Some(r) if f.log10_s.is_finite() => format!("{:+.2}", f.log10_years() - r.log10()),
                Some(_) => "–".into(),
                None => "no requirement".into(),
            };
            let s: Vec<String> = f.settling.iter().map(|s| format!("{:.1}", s * 1e12)).collect();
            writeln!(
                text,
                "| {} | {}{} | {} | {} | {} | {} | {} | {} |",
                f.corner,
                f.temp_c,
                if f.extrapolated_temp { " (extrapolated)" } else { "" },
                s.join(", "),
                if f.log10_s.is_finite() { format!("{:.2}", f.log10_s) } else { "no late event".into() },
                years(f.log10_years()),
                margin,
                f.master.text(),
                f.slave.text()
            )?;
        }
        let worst = least(&figures).expect("at least one figure");
        let verdict = match required {
            Some(r) if worst.log10_years() >= r.log10() => format!(", meets {r} years"),
            Some(r) => format!(", short of {r} years"),
            None => String::new(),
        };
        writeln!(text, "least: {} at {} C, log10 MTBF {} years{verdict}", worst.corner, worst.temp_c, years(worst.log10_years()))?;
    }
    Ok(text)
}

/// clock frequencies of the per-corner table, MHz
pub const TABLE_MHZ: [f64; 4] = [100.0, 200.0, 500.0, 1000.0];
/// stage counts of the per-corner table
pub const TABLE_STAGES: [usize; 2] = [2, 3];

/// The crossing of the per-corner table: `stages` of `cell` on a `mhz` clock at 50 %
/// duty, with data changing at a tenth of the clock.
pub fn table_crossing(cell: &str, mhz: f64, stages: usize) -> Crossing {
    Crossing {
        name: format!("{stages} stages at {mhz} MHz"),
        source_mhz: mhz,
        destination_mhz: mhz,
        duty: 0.5,
        data_mhz: mhz / 10.0,
        stages,
        cell: cell.to_string(),
        settling_ps: None,
        phases: None,
        required_years: None,
    }
}

fn ps(value: Option<f64>) -> String {
    value.map_or("–".into(), |v| format!("{:.2}", v * 1e12))
}

/// reports/mtbf.md: each characterised flip-flop at each corner and temperature, its
/// loops and windows, and the MTBF of 2- and 3-stage chains at the table's clocks.
pub fn corner_table(rows: &[Row], command: &str) -> Result<String> {
    let mut cells: Vec<&str> = Vec::new();
    for row in rows.iter().filter(|r| r.nominal == "t_CQ") {
        if !cells.contains(&row.cell.as_str()) {
            cells.push(&row.cell);
        }
    }
    ensure!(!cells.is_empty(), "the table holds no flip-flop");
    let mut ids: Vec<&str> = rows.iter().map(|r| r.run_id.as_str()).collect();
    ids.sort();
    ids.dedup();
    let mut text = String::new();
    writeln!(text, "# MTBF of synchronizer chains\n")?;
    writeln!(text, "Generated by `{command}` from the table of run {}; not edited by hand.\n", ids.join(", "))?;
    writeln!(
        text,
        "Each chain is N stages of one flip-flop on a destination clock at 50 % duty, with data changing at a tenth of the clock (f_D = f_C / 10). S of each resolving stage is the estimate T_C − t_CQ,nom − t_setup, with t_CQ,nom of each data edge and the later t_setup of the two. The method is in doc/method.md, section MTBF of a synchronizer chain. A figure whose windows were not all taken inside a fitted or conservative range says so beside it: the master's label first, then the slave's.\n"
    )?;
    writeln!(text, "## Loops and windows\n")?;
    writeln!(text, "| Cell | Corner | T (C) | Edge | τ (ps) | τ_slave (ps) | T_W (ps) | t_CQ,nom (ps) | t_setup (ps) | Slave bench's clock fall (ps) |")?;
    writeln!(text, "|---|---|---:|---|---:|---:|---:|---:|---:|---:|")?;
    for cell in &cells {
        for group in groups(rows, cell) {
            for row in group {
                writeln!(
                    text,
                    "| {} | {} | {} | {} | {} | {} | {:.3} | {} | {} | {} |",
                    row.cell,
                    row.corner,
                    row.temp_c,
                    row.edge,
                    ps(Some(row.tau)),
                    ps(row.tau_slave),
                    row.t_w * 1e12,
                    ps(Some(row.tcq_nom)),
                    ps(row.t_setup),
                    ps(row.fall_slave)
                )?;
            }
        }
    }
    writeln!(text, "\n## MTBF, log10 of years\n")?;
    let heads: Vec<String> = TABLE_MHZ.iter().map(|m| format!("{m} MHz")).collect();
    writeln!(text, "| Cell | Corner | T (C) | Stages | {} |", heads.join(" | "))?;
    writeln!(text, "|---|---|---:|---:|{}", "---:|".repeat(TABLE_MHZ.len()))?;
    for cell in &cells {
        for group in groups(rows, cell) {
            for stages in TABLE_STAGES {
                let mut line = format!("| {} | {} | {} | {stages} |", cell, group[0].corner, group[0].temp_c);
                for mhz in TABLE_MHZ {
                    let crossing = table_crossing(cell, mhz, stages);
                    let (chain, available) = chain_of(&crossing, false)?;
                    let figure = figure(&group, &chain, &available, None).with_context(|| format!("{cell} at {} {} C, {}", group[0].corner, group[0].temp_c, crossing.name))?;
                    let labels = [figure.master, figure.slave].iter().filter(|l| !matches!(l, Label::Modelled | Label::NotReached | Label::NoEvent)).count();
                    let note = if labels == 0 { String::new() } else { format!(" ({}; {})", figure.master.text(), figure.slave.text()) };
                    write!(line, " {}{note} |", years(figure.log10_years()))?;
                }
                writeln!(text, "{line}")?;
            }
        }
    }
    Ok(text)
}
