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
    /// each data edge's settling time of each resolving stage, s, and whether they are the estimate
    pub settling: Vec<(String, Vec<f64>)>,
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
    if terms.is_empty() && master.worse(slave) == Label::Unmodelled {
        bail!(
            "{} {}: no side has a window at t_CQ,nom + S, and an unmodelled range lies there, so the MTBF is unknown",
            rows[0].cell,
            rows[0].corner
        );
    }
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
        settling: rows.iter().map(|r| r.edge.clone()).zip(settling).collect(),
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
            let s: Vec<String> = f.settling.iter().map(|(edge, s)| format!("{edge} {}", s.iter().map(|s| format!("{:.1}", s * 1e12)).collect::<Vec<_>>().join(", "))).collect();
            writeln!(
                text,
                "| {} | {}{} | {} | {} | {} | {} | {} | {} |",
                f.corner,
                f.temp_c,
                if f.extrapolated_temp { " (extrapolated)" } else { "" },
                s.join("; "),
                if f.log10_s.is_finite() { format!("{:.2}", f.log10_s) } else { "no late event".into() },
                years(f.log10_years()),
                margin,
                f.master.text(),
                f.slave.text()
            )?;
        }
        let worst = least(&figures).expect("at least one figure");
        let shown = |r: f64| if (0.01..1e5).contains(&r) { format!("{r}") } else { format!("{r:e}") };
        let verdict = match required {
            Some(r) if worst.log10_years() >= r.log10() => format!(", meets {} years", shown(r)),
            Some(r) => format!(", short of {} years", shown(r)),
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
    writeln!(text, "Generated by `{command}` from the table of run {}. Edit the generator, not this file.\n", ids.join(", "))?;
    writeln!(
        text,
        "Each chain is N stages of one flip-flop on a destination clock at 50 % duty, with data changing at a tenth of the clock (f_D = f_C / 10). S of each resolving stage is the estimate T_C − t_CQ,nom − t_setup, with t_CQ,nom of each data edge and the later t_setup of the two. The method is in doc/method.md, section MTBF of a synchronizer chain. A figure whose windows were not all taken inside a fitted or conservative range says so beside it: the master's label first, then the slave's. τ and the windows come from the kit's schematic SPICE netlists of the standard cells, which are pre-layout and carry no wiring capacitance, so every MTBF here describes a cell before extraction.\n"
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

#[cfg(test)]
mod tests {
    use super::*;
    use crate::table::tests::sample_row;

    fn committed() -> Vec<Row> {
        crate::table::read_rows(&Path::new(env!("CARGO_MANIFEST_DIR")).join("results/metastability.csv")).expect("committed table")
    }

    fn crossing(cell: &str, mhz: f64, duty: f64, stages: usize) -> Crossing {
        Crossing { duty, ..table_crossing(cell, mhz, stages) }
    }

    fn log10_of(rows: &[Row], crossing: &Crossing) -> Result<f64> {
        let figures = crossing_figures(rows, crossing, None)?;
        assert_eq!(figures.len(), 1);
        Ok(figures[0].log10_s)
    }

    /// One side's window at `t` for a clock high `t_high`, worked out from the row's
    /// written figures: the master's line up to t_high + d_Q, the slave's line moved to
    /// this clock after it.
    fn hand_window(row: &Row, side: Side, t: f64, t_high: f64) -> Option<f64> {
        let (c, c_res) = match side {
            Side::Captured => (row.c_captured, row.c_res_captured),
            Side::Missed => (row.c_missed, row.c_res_missed),
        };
        let d_q = match (c, c_res) {
            (Some(c), Some(r)) => c - r,
            _ => row.c_captured.or(row.c_missed).unwrap() - if row.c_captured.is_some() { row.c_res_captured.unwrap() } else { row.c_res_missed.unwrap() },
        };
        if t <= t_high + d_q {
            return c.map(|c| ((c - t) / row.tau).exp());
        }
        let c_slave = if side == Side::Captured { row.c_slave_captured } else { row.c_slave_missed };
        let (tau_s, fall) = (row.tau_slave.unwrap(), row.fall_slave.unwrap());
        c_slave.map(|c| ((c + (t_high - fall) * (1.0 - tau_s / row.tau) - t) / tau_s).exp())
    }

    /// log10 MTBF in seconds of an N-stage chain of sg13g2_dfrbp_1 at typ by hand, with
    /// f_D a tenth of the clock and every stage given T_C − t_CQ,nom − t_setup.
    fn hand_chain(rows: &[Row], mhz: f64, duty: f64, stages: i32) -> f64 {
        let rows: Vec<&Row> = rows.iter().filter(|r| r.cell == "sg13g2_dfrbp_1" && r.corner == "typ").collect();
        assert_eq!(rows.len(), 2);
        let period = 1e-6 / mhz;
        let t_high = duty * period;
        let setup = rows.iter().map(|r| r.t_setup.unwrap()).fold(0.0, f64::max);
        let t_1 = period - setup;
        let mut sum = 0.0;
        let mut gain = f64::INFINITY;
        for row in &rows {
            for side in [Side::Captured, Side::Missed] {
                if let Some(w) = hand_window(row, side, t_1, t_high) {
                    sum += w;
                }
                if let (Some(nominal), Some(w)) = (hand_window(row, side, row.tcq_nom, t_high), hand_window(row, side, t_1, t_high)) {
                    gain = gain.min(nominal / w);
                }
            }
        }
        let rate = mhz * 1e6 * (mhz * 1e5) / 2.0 * sum / gain.powi(stages - 2);
        println!("{mhz} MHz, {stages} stages: Σ W = {sum:e} s, later-stage gain {gain:e}, 1/MTBF = {rate:e} /s");
        -rate.log10()
    }

    #[test]
    fn two_and_three_stages_of_dfrbp_1_at_typ_by_hand() {
        let rows = committed();
        for (mhz, duty) in [(200.0, 0.5), (700.0, 0.5), (1000.0, 0.9)] {
            for stages in [2usize, 3] {
                let hand = hand_chain(&rows, mhz, duty, stages as i32);
                let resfit = log10_of(&rows, &crossing("sg13g2_dfrbp_1", mhz, duty, stages)).unwrap();
                println!("{mhz} MHz duty {duty}, {stages} stages: log10 MTBF {resfit:.3} s, by hand {hand:.3} s");
                assert!((resfit - hand).abs() < 0.01, "{mhz} MHz, {stages} stages: {resfit} against {hand}");
            }
        }
    }

    #[test]
    fn a_chain_past_the_clocks_fall_resolves_on_the_slave_line_and_one_before_it_on_the_masters() {
        let rows = committed();
        let row = rows.iter().find(|r| r.cell == "sg13g2_dfrbp_1" && r.corner == "typ" && r.edge == "rise").unwrap();
        // 200 MHz at 50 %: S ends long after the fall
        let late = side_window(row, Side::Captured, 4.8e-9, Some(2.5e-9)).unwrap();
        assert_ne!(late.slave, Label::NotReached);
        // 1 GHz at 90 %: S ends before the fall
        let early = side_window(row, Side::Captured, 0.88e-9, Some(0.9e-9)).unwrap();
        assert_eq!(early.slave, Label::NotReached);
        assert_eq!(early.ln_w, Some((row.c_captured.unwrap() - 0.88e-9) / row.tau));
    }

    fn synthetic(corner: &str, tau: f64, c: f64) -> Vec<Row> {
        ["rise", "fall"]
            .iter()
            .map(|edge| {
                let mut row = sample_row("sg13g2_dfrbp_1", 25.0, edge);
                row.corner = corner.into();
                row.tau = tau;
                row.c_captured = Some(c);
                row.c_res_captured = Some(c - 50e-12);
                row.c_res_missed = Some(c - 50e-12);
                row.t_setup = Some(100e-12);
                row.tcq_nom = 200e-12;
                row.ranges_captured = "fitted:2e-10:1e-6".parse().unwrap();
                row.ranges_missed = "none:2e-10:inf".parse().unwrap();
                row
            })
            .collect()
    }

    #[test]
    fn s_over_tau_of_thousands_stays_finite_and_matches_the_hand_value() {
        // τ of 1 ps: at 200 MHz S/τ is about 4700 for the master alone (99 % duty, S
        // ends before the fall), where e^{S/τ} overflows a double
        let (tau, c) = (1e-12, 150e-12);
        let rows = synthetic("typ", tau, c);
        let chain = crossing("sg13g2_dfrbp_1", 200.0, 0.99, 2);
        let resfit = log10_of(&rows, &chain).unwrap();
        let t_1 = 5e-9 - 100e-12;
        assert!(((c - t_1) / tau).exp() == 0.0, "the window must underflow for this case to mean anything");
        // ln(1/MTBF) = ln(f_C f_D / 2) + ln(2 W), with ln W = (c − t_1)/τ, both edges alike
        let ln_rate = (200e6 * 20e6 / 2.0f64).ln() + 2f64.ln() + (c - t_1) / tau;
        let hand = -ln_rate / std::f64::consts::LN_10;
        println!("S/τ = {:.0}: log10 MTBF {resfit:.3} s, by hand {hand:.3} s", (t_1 - 200e-12) / tau);
        assert!(resfit.is_finite() && (resfit - hand).abs() < 1e-6, "{resfit} against {hand}");
    }

    #[test]
    fn the_least_mtbf_and_its_corner_in_either_order() {
        let mut fast = synthetic("fast_cold", 40e-12, -1.2e-9);
        let slow = synthetic("slow_hot", 80e-12, -1.2e-9);
        fast.iter_mut().for_each(|r| r.ranges_captured = "fitted:2e-10:1e-6".parse().unwrap());
        let chain = crossing("sg13g2_dfrbp_1", 200.0, 0.99, 2);
        for rows in [[fast.clone(), slow.clone()].concat(), [slow.clone(), fast.clone()].concat()] {
            let figures = crossing_figures(&rows, &chain, None).unwrap();
            assert_eq!(figures.len(), 2);
            assert_eq!(least(&figures).unwrap().corner, "slow_hot");
            let mut reversed = figures.clone();
            reversed.reverse();
            assert_eq!(least(&reversed).unwrap().corner, "slow_hot");
        }
    }

    fn error_of(rows: &[Row], crossing: &Crossing) -> String {
        format!("{:#}", crossing_figures(rows, crossing, None).unwrap_err())
    }

    #[test]
    fn meaningless_chains_fail_with_a_clear_message() {
        let rows = synthetic("typ", 60e-12, -1.2e-9);
        let ff = crossing("sg13g2_dfrbp_1", 200.0, 0.5, 2);
        assert!(error_of(&rows, &Crossing { stages: 1, ..ff.clone() }).contains("N = 1 below 2"));
        assert!(error_of(&rows, &Crossing { data_mhz: 0.0, ..ff.clone() }).contains("f_D = 0"));
        for duty in [0.0, 1.0] {
            assert!(error_of(&rows, &Crossing { duty, ..ff.clone() }).contains("outside (0, 1)"), "duty {duty}");
        }
        assert!(error_of(&rows, &Crossing { data_mhz: 300.0, ..ff.clone() }).contains("above the source clock"));
        assert!(error_of(&rows, &Crossing { settling_ps: Some(vec![0.0]), ..ff.clone() }).contains("S ≤ 0"));
        // the estimate: a 3.4 GHz clock leaves 294 ps, less than t_CQ,nom and t_setup (300 ps)
        assert!(error_of(&rows, &Crossing { destination_mhz: 3400.0, source_mhz: 3400.0, ..ff.clone() }).contains("not positive"));
        // just inside: 3.3 GHz leaves 303 ps, 3 ps past them
        assert!(crossing_figures(&rows, &Crossing { destination_mhz: 3300.0, source_mhz: 3300.0, duty: 0.9, ..ff.clone() }, None).is_ok());
        assert!(error_of(&rows, &Crossing { phases: Some(vec!["high".into(), "low".into()]), ..ff.clone() }).contains("phases are for latch chains"));

        let mut latch: Vec<Row> = rows.iter().cloned().map(|mut r| {
            r.cell = "sg13g2_dlhq_1".into();
            r.nominal = "t_DQ".into();
            r
        }).collect();
        let in_ff = Crossing { cell: "sg13g2_dlhq_1".into(), ..ff.clone() };
        assert!(error_of(&latch, &in_ff).contains("a flip-flop chain takes no latch cell"));
        let one_phase = Crossing { phases: Some(vec!["high".into(), "high".into()]), ..in_ff.clone() };
        assert!(error_of(&latch, &one_phase).contains("must alternate phases"));
        let alternating = Crossing { phases: Some(vec!["high".into(), "low".into()]), ..in_ff.clone() };
        assert!(crossing_figures(&latch, &alternating, None).is_ok());
        latch[1].nominal = "t_CQ".into();
        assert!(error_of(&latch, &alternating).contains("disagree"));
    }

    #[test]
    fn no_window_over_an_unmodelled_range_is_unknown_and_over_no_event_infinite() {
        let mut rows = synthetic("typ", 60e-12, -1.2e-9);
        let chain = crossing("sg13g2_dfrbp_1", 200.0, 0.99, 2);
        // the missed side's intercept places the handover, its range says no event
        for row in rows.iter_mut() {
            row.c_missed = row.c_captured.take();
            row.ranges_captured = "unmodelled:2e-10:6e-9".parse().unwrap();
        }
        assert!(error_of(&rows, &chain).contains("MTBF is unknown"));
        for row in rows.iter_mut() {
            row.ranges_captured = "unmodelled:2e-10:4e-9 none:4e-9:inf".parse().unwrap();
        }
        assert_eq!(log10_of(&rows, &chain).unwrap(), f64::INFINITY);
    }

    #[test]
    fn a_cell_or_corner_the_table_lacks_fails() {
        let rows = synthetic("typ", 60e-12, -1.2e-9);
        assert!(error_of(&rows, &crossing("sg13g2_dfrbp_2", 200.0, 0.5, 2)).contains("no row of sg13g2_dfrbp_2"));
        let err = crossing_figures(&rows, &crossing("sg13g2_dfrbp_1", 200.0, 0.5, 2), Some(&["slow_hot".to_string()])).unwrap_err();
        assert!(err.to_string().contains("no row of sg13g2_dfrbp_1 at slow_hot"), "{err}");
        // past the fall without a slave loop in the table
        let err = error_of(&rows, &crossing("sg13g2_dfrbp_1", 200.0, 0.5, 2));
        assert!(err.contains("holds no slave loop"), "{err}");
    }

    #[test]
    fn a_garbled_or_missing_chain_file_fails() {
        let dir = tempfile::tempdir().unwrap();
        assert!(format!("{:#}", read_chain_file(&dir.path().join("none.toml")).unwrap_err()).contains("reading the chain file"));
        let example = fs::read_to_string(Path::new(env!("CARGO_MANIFEST_DIR")).join("tests/cases/chains.toml")).unwrap();
        let path = dir.path().join("chains.toml");
        for (garbled, what) in [
            (example.replacen("stages = 2", "stages = two", 1), "a word for a number"),
            (example.replacen("duty = 0.5", "duty_cycle = 0.5", 1), "an unknown key"),
            (example.replacen("cell = \"sg13g2_dfrbp_1\"\n", "", 1), "a crossing without its cell"),
            ("required_years = 1000.0\n".to_string(), "no crossing"),
        ] {
            fs::write(&path, garbled).unwrap();
            assert!(read_chain_file(&path).is_err(), "{what} was read");
        }
        fs::write(&path, &example).unwrap();
        assert_eq!(read_chain_file(&path).unwrap().crossings.len(), 5);
    }

    #[test]
    fn a_settling_time_shorter_by_wire_delay_costs_its_share_of_tau_slave() {
        // second review, case 3: 300 ps of wire and load between the stages at 500 MHz,
        // against the settling time without them; both end past the clock's fall, where
        // the slave's lines of both edges govern (τ_slave 91.6 and 91.9 ps)
        let rows = committed();
        let slave: Vec<f64> = rows.iter().filter(|r| r.cell == "sg13g2_dfrbp_1" && r.corner == "typ").map(|r| r.tau_slave.unwrap()).collect();
        let base = crossing("sg13g2_dfrbp_1", 500.0, 0.5, 2);
        let estimated = crossing_figures(&rows, &base, None).unwrap();
        assert!(estimated[0].estimated);
        let given = |ps: f64| crossing_figures(&rows, &Crossing { settling_ps: Some(vec![ps]), ..base.clone() }, None).unwrap()[0].clone();
        let (bare, wired) = (given(1600.0), given(1300.0));
        assert!(!bare.estimated && !wired.estimated);
        assert_eq!(bare.slave.worse(wired.slave), Label::Modelled, "{:?} {:?}", bare.slave, wired.slave);
        let lost = bare.log10_s - wired.log10_s;
        let (least, most) = slave.iter().fold((f64::INFINITY, 0.0f64), |(a, b), t| (a.min(*t), b.max(*t)));
        let per = |tau: f64| 300e-12 / tau / std::f64::consts::LN_10;
        println!("500 MHz: S 1600 ps gives log10 MTBF {:.3} s, 1300 ps {:.3} s; lost {lost:.3} decades, by hand {:.3} to {:.3}", bare.log10_s, wired.log10_s, per(most), per(least));
        assert!(lost >= per(most) - 1e-9 && lost <= per(least) + 1e-9, "lost {lost} decades");
    }

    #[test]
    fn a_latch_pair_on_alternating_phases_gets_the_hold_phase_by_hand() {
        // second review, case 4: each stage resolves only while it holds
        let rows = committed();
        let latch: Vec<&Row> = rows.iter().filter(|r| r.cell == "sg13g2_dlhq_1" && r.corner == "typ").collect();
        let chain = Crossing { cell: "sg13g2_dlhq_1".into(), phases: Some(vec!["high".into(), "low".into()]), ..crossing("sg13g2_dlhq_1", 500.0, 0.3, 2) };
        let resfit = log10_of(&rows, &chain).unwrap();
        // transparent high closes at the fall and holds for the low phase, 1400 ps
        let setup = latch.iter().map(|r| r.t_setup.unwrap()).fold(0.0, f64::max);
        let t_1 = 1400e-12 - setup;
        let sum: f64 = latch.iter().flat_map(|r| [r.c_captured, r.c_missed].into_iter().flatten().map(move |c| ((c - t_1) / r.tau).exp())).sum();
        let hand = -(500e6 * 50e6 / 2.0 * sum).log10();
        println!("dlhq_1 pair at 500 MHz, 30 % high: log10 MTBF {resfit:.3} s, by hand {hand:.3} s");
        assert!((resfit - hand).abs() < 0.01, "{resfit} against {hand}");
        // on the other phases the first stage holds for the high phase, 600 ps
        let other = Crossing { phases: Some(vec!["low".into(), "high".into()]), ..chain.clone() };
        assert!(log10_of(&rows, &other).unwrap() < resfit);
    }

    #[test]
    fn the_printout_gives_each_corner_its_margin_and_names_the_least() {
        let rows = [synthetic("fast_cold", 40e-12, -1.2e-9), synthetic("slow_hot", 80e-12, -1.2e-9)].concat();
        let file = ChainFile { required_years: Some(1e6), crossings: vec![crossing("sg13g2_dfrbp_1", 200.0, 0.99, 2)] };
        let text = chain_report(&rows, &file, None, None).unwrap();
        let figures = crossing_figures(&rows, &file.crossings[0], None).unwrap();
        for f in &figures {
            let margin = format!("{:+.2}", f.log10_years() - 6.0);
            assert!(text.lines().any(|l| l.starts_with(&format!("| {} |", f.corner)) && l.contains(&margin)), "{} {margin} in\n{text}", f.corner);
        }
        let slow = least(&figures).unwrap();
        assert!(text.contains(&format!("least: slow_hot at 25 C, log10 MTBF {:.2} years", slow.log10_years())), "{text}");
        // the command line's requirement overrides the file's
        let strict = chain_report(&rows, &file, Some(1e300), None).unwrap();
        assert!(strict.contains("short of 1e300 years"), "{strict}");
        assert!(chain_report(&rows, &file, Some(0.0), None).is_err());
    }

    #[test]
    fn labels_keep_the_less_certain_in_either_order() {
        let pairs = [
            (Label::Modelled, Label::Unmodelled, Label::Unmodelled),
            (Label::NotReached, Label::Modelled, Label::Modelled),
            (Label::Extrapolated(1.5), Label::Extrapolated(4.0), Label::Extrapolated(4.0)),
            (Label::Extrapolated(1.5), Label::Unmodelled, Label::Unmodelled),
            (Label::NoEvent, Label::Modelled, Label::Modelled),
        ];
        for (a, b, worse) in pairs {
            assert_eq!(a.worse(b), worse);
            assert_eq!(b.worse(a), worse);
        }
    }

    #[test]
    fn extrapolation_is_counted_in_decades_of_the_loops_own_tau() {
        let ranges: Ranges = "unmodelled:2e-10:4e-10 fitted:4e-10:1e-9".parse().unwrap();
        let tau = 50e-12;
        assert_eq!(judge(&ranges, 3e-10, tau), Label::Unmodelled);
        assert_eq!(judge(&ranges, 7e-10, tau), Label::Modelled);
        assert_eq!(judge(&ranges, 1e-9, tau), Label::Modelled);
        // 2.303 τ past the end is one decade
        let Label::Extrapolated(decades) = judge(&ranges, 1e-9 + tau * std::f64::consts::LN_10, tau) else { panic!("not extrapolated") };
        assert!((decades - 1.0).abs() < 1e-9);
        let none: Ranges = "unmodelled:2e-10:3e-10 none:3e-10:inf".parse().unwrap();
        assert_eq!(judge(&none, 5e-9, tau), Label::NoEvent);
    }

    #[test]
    fn log_sum_exp_of_huge_and_tiny_terms() {
        assert_eq!(log_sum_exp(&[]), None);
        let terms = [-2000.0, -2000.0 + 2f64.ln()];
        assert!((log_sum_exp(&terms).unwrap() - (-2000.0 + 3f64.ln())).abs() < 1e-9);
        assert!((log_sum_exp(&[1.0, 2.0]).unwrap() - (1f64.exp() + 2f64.exp()).ln()).abs() < 1e-12);
        assert!((log_sum_exp(&[2.0, 1.0]).unwrap() - (1f64.exp() + 2f64.exp()).ln()).abs() < 1e-12);
    }
}
