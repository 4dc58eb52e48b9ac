//! How the start sequence of the hold bench moves a latch's hold at the first index point.

use super::bench::{constraint_bench, ConstraintBench, ConstraintPoint, Timeline, Tolerance};
use super::search::{Next, Trial, RESOLUTION};
use super::second_sim::written_constraint;
use super::history::History;
use super::{clock_to_q_at, run_points, ConstraintPoints, Histories, Settings, EDGES};
use crate::arc::Role;
use crate::cell::{load_cells, Cell, Edge};
use crate::corner::{load_corners, Corner};
use crate::deck::{num, output_node};
use crate::kit::{Kit, KIT_NAME};
use crate::meta::bench::T_REOPEN;
use crate::meta::second_sim::{root, written_row};
use crate::pool;
use crate::session::{Live, Output};
use crate::stimulus::full_ramp;
use anyhow::{anyhow, ensure, Result};
use std::path::Path;
use std::time::Instant;

const PS: f64 = 1e-12;
const CELLS: [&str; 2] = ["sg13g2_dlhq_1", "sg13g2_dllrq_1"];
/// first slew of the kit's constraint index on both axes
const SLEW: f64 = 0.0186;
const JOBS: usize = 2;
/// The disturbance slope is read this far either side of a hold, s.
const SLOPE_STEP: f64 = 1e-12;
/// The drift of the inner nodes is read over this time before the swept D edge, s.
const DRIFT_SPAN: f64 = 0.3e-9;

/// How one latch of a plain deck comes to the old level before its closing edge.
#[derive(Debug, Clone, Copy, PartialEq, Eq)]
enum Start {
    /// the bench's inputs: reset pulse where the cell has one, close and reopen, then D moved to the old level
    Bench,
    /// open and out of reset from the operating point, D moved to the old level as on the bench
    Open,
    /// open and out of reset from the operating point, with D at the old level
    Settled,
}

/// The latch under test and its twin in one plain deck.
#[derive(Debug, Clone, Copy)]
struct Variant {
    label: &'static str,
    folder: &'static str,
    device: Start,
    twin: Start,
}

// The twin of (c) has its own clock, open from the operating point and closed by
// the bench's own ramp, so that it closes exactly as the latch under test does and
// shares its time steps while none of the start sequence reaches it.
const PLAIN: [Variant; 4] = [
    Variant { label: "(a) plain", folder: "a", device: Start::Bench, twin: Start::Bench },
    Variant { label: "(b) plain, D moved at 1.23 ns", folder: "b_moved", device: Start::Open, twin: Start::Open },
    Variant { label: "(b) plain, D old from op", folder: "b_op", device: Start::Settled, twin: Start::Settled },
    Variant { label: "(c) plain, twin from op", folder: "c", device: Start::Bench, twin: Start::Settled },
];

/// Inner nodes of the input stage (PMOS side, NMOS side) and of the feedback
/// stage (PMOS side, NMOS side). Each floats while its stage is off and its
/// transistor to the rail is off.
fn inner_nodes(cell: &Cell) -> [&'static str; 4] {
    match cell.name.as_str() {
        "sg13g2_dlhq_1" => ["net4", "net7", "net8", "net9"],
        "sg13g2_dllrq_1" => ["net59", "net61", "net92", "net89"],
        other => panic!("no inner nodes are named for {other}"),
    }
}

/// Result key and ngspice vector of each node watched in instance `number`.
fn watched(cell: &Cell, number: usize) -> Vec<(String, String)> {
    let mut nodes = vec![("q".to_string(), format!("v({})", output_node(&cell.output, number)))];
    for node in cell.storage.iter().map(|n| n.to_lowercase()).chain(inner_nodes(cell).iter().map(|n| n.to_string())) {
        nodes.push((node.clone(), format!("v(x{number}.{node})")));
    }
    nodes.into_iter().map(|(key, vector)| (format!("{key}_{number}"), vector)).collect()
}

/// PWL corners of one source, (s, V).
type Corners = Vec<(f64, f64)>;

/// PWL corners given to one source after `marker` in a deck or run script.
fn corners_after(text: &str, marker: &str) -> Result<Corners> {
    let rest = text.lines().find_map(|l| l.strip_prefix(marker)).ok_or_else(|| anyhow!("no line starts with '{marker}'"))?;
    let numbers = rest.trim_end_matches([')', ']', ' ']).split_whitespace().map(|v| v.parse::<f64>()).collect::<Result<Vec<_>, _>>()?;
    ensure!(numbers.len() % 2 == 0 && !numbers.is_empty(), "odd PWL after '{marker}'");
    Ok(numbers.chunks(2).map(|pair| (pair[0], pair[1])).collect())
}

fn pwl(corners: &[(f64, f64)]) -> String {
    corners.iter().map(|(t, v)| format!("{} {}", num(*t), num(*v))).collect::<Vec<_>>().join(" ")
}

/// The bench's own run at one offset, which the plain decks take their times from.
struct BenchRun {
    clock: Corners,
    reset: Option<Corners>,
    data: Corners,
    twin_data: Corners,
    /// simulator settings and supplies
    settings: String,
    tran: String,
    watch: f64,
}

impl BenchRun {
    fn at(bench: &ConstraintBench, cell: &Cell, line: &Timeline, offset: f64) -> Result<BenchRun> {
        let deck = bench.constraint_deck(line)?;
        let script = bench.trial(line, offset)?;
        let settings: Vec<&str> = deck.lines().skip(1).take_while(|l| !l.starts_with(".control")).filter(|l| l.starts_with('.') || l.starts_with("Vv")).collect();
        let watch = script
            .lines()
            .find_map(|l| l.strip_prefix("meas tran m_q_start FIND v(Q_0) AT="))
            .ok_or_else(|| anyhow!("the bench's script has no watch"))?
            .parse()?;
        Ok(BenchRun {
            clock: corners_after(&script, &format!("alter @v{}[pwl] = [ ", cell.clock.to_lowercase()))?,
            reset: cell.reset.as_ref().map(|r| corners_after(&deck, &format!("V{0} {0} 0 PWL(", r.pin))).transpose()?,
            data: corners_after(&script, &format!("alter @v{}[pwl] = [ ", cell.data.to_lowercase()))?,
            twin_data: corners_after(&script, "alter @vd_twin[pwl] = [ ")?,
            settings: settings.join("\n"),
            tran: script.lines().find(|l| l.starts_with("tran ")).ok_or_else(|| anyhow!("the bench's script has no tran"))?.to_string(),
            watch,
        })
    }

    fn old_level(&self) -> f64 {
        self.twin_data[self.twin_data.len() - 1].1
    }

    /// D, clock and reset of one latch.
    fn inputs(&self, cell: &Cell, vdd: f64, start: Start, device: bool) -> (Corners, Corners, Option<Corners>) {
        let data = if device { self.data.clone() } else { self.twin_data.clone() };
        if start == Start::Bench {
            return (data, self.clock.clone(), self.reset.clone());
        }
        let closing = &self.clock[self.clock.len() - 2..];
        let clock = [&[(0.0, self.clock[0].1)], closing].concat();
        let released = cell.reset.as_ref().map(|r| vec![(0.0, if r.active == 0 { vdd } else { 0.0 })]);
        let data = match (start, device) {
            (Start::Settled, true) => [&[(0.0, self.old_level())], &self.data[self.data.len() - 2..]].concat(),
            (Start::Settled, false) => vec![(0.0, self.old_level())],
            _ => data,
        };
        (data, clock, released)
    }
}

/// One latch and data edge in one plain deck.
struct PlainCase<'a> {
    cell: &'a Cell,
    corner: &'a Corner,
    edge: Edge,
    load: f64,
    variant: Variant,
    /// the bench's hold, s
    guess: f64,
}

/// One plain run: the disturbance, the node that sets it, and every watched level.
struct PlainRun {
    offset: f64,
    disturbance: f64,
    node: String,
    /// the swept D ramp's start, or the nominal's watch
    arrival: f64,
    output: Output,
}

struct PlainResult {
    hold: f64,
    at_hold: PlainRun,
    below: PlainRun,
    above: PlainRun,
}

impl PlainCase<'_> {
    fn bench(&self) -> Result<(ConstraintBench<'_>, Timeline)> {
        let bench = constraint_bench(self.cell, self.corner, Role::Hold, self.edge, self.load, Tolerance::Constraint, History::shortest_fast())?;
        let line = bench.timeline(SLEW, SLEW).unwrap();
        Ok((bench, line))
    }

    fn deck(&self, run: &BenchRun) -> String {
        let cell = self.cell;
        let mut deck = format!("* {} at {}, hold of D {}, {}\n{}\n", cell.name, self.corner.name, self.edge, self.variant.label, run.settings);
        for (number, start) in [(0, self.variant.device), (1, self.variant.twin)] {
            let (data, clock, reset) = run.inputs(cell, self.corner.vdd(), start, number == 0);
            deck.push_str(&format!("Vd{number} d{number} 0 PWL({})\nVclock{number} clock{number} 0 PWL({})\n", pwl(&data), pwl(&clock)));
            if let Some(reset) = &reset {
                deck.push_str(&format!("Vreset{number} reset{number} 0 PWL({})\n", pwl(reset)));
            }
            let ports: Vec<String> = cell
                .ports
                .iter()
                .map(|port| match port {
                    p if *p == cell.data => format!("d{number}"),
                    p if *p == cell.clock => format!("clock{number}"),
                    p if *p == cell.output => output_node(p, number),
                    p if cell.reset.as_ref().is_some_and(|r| r.pin == *p) => format!("reset{number}"),
                    p => p.clone(),
                })
                .collect();
            deck.push_str(&format!("X{number} {} {}\nCload{number} {} 0 {}\n", ports.join(" "), cell.name, output_node(&cell.output, number), num(self.load)));
        }
        let saves: Vec<String> = (0..2).flat_map(|n| watched(cell, n)).map(|(_, vector)| vector).collect();
        deck.push_str(&format!(".control\nset num_threads=1\nset csnumprec=15\nsave {}\n.endc\n.end\n", saves.join(" ")));
        deck
    }

    fn script(&self, run: &BenchRun) -> String {
        let (first, second) = (self.cell.storage[0].to_lowercase(), self.cell.storage[1].to_lowercase());
        let q = |n: usize| output_node(&self.cell.output, n);
        let (data, _, _) = run.inputs(self.cell, self.corner.vdd(), self.variant.device, true);
        let mut lines = vec![
            "destroy all".to_string(),
            format!("alter @vd0[pwl] = [ {} ]", pwl(&data)),
            run.tran.clone(),
            format!("let d_q = v({}) - v({})", q(0), q(1)),
            format!("let d_first = v(x0.{first}) - v(x1.{first})"),
            format!("let d_second = v(x0.{second}) - v(x1.{second})"),
        ];
        for key in ["q", "first", "second"] {
            for (part, measure) in [("min", "MIN"), ("max", "MAX")] {
                lines.push(format!("meas tran m_{key}_{part} {measure} d_{key} FROM={}", num(run.watch)));
                lines.push(format!("echo \"{key}_{part} = $&m_{key}_{part}\""));
            }
        }
        for (key, vector) in (0..2).flat_map(|n| watched(self.cell, n)) {
            for (suffix, time) in [("", run.watch), ("_early", run.watch - DRIFT_SPAN)] {
                lines.push(format!("meas tran m_{key}{suffix} FIND {vector} AT={}", num(time)));
                lines.push(format!("echo \"{key}{suffix} = $&m_{key}{suffix}\""));
            }
        }
        lines.join("\n")
    }

    fn read(&self, run: &BenchRun, offset: f64, output: Output) -> Result<PlainRun> {
        let q_start = output.get("q_0")?;
        ensure!((q_start - run.old_level()).abs() < 0.5 * self.corner.vdd(), "Q is at {q_start} V where the swept D edge starts (offset {offset:e} s)");
        let mut worst = (0.0_f64, String::new());
        let nodes = [&self.cell.output, &self.cell.storage[0], &self.cell.storage[1]];
        for (key, node) in ["q", "first", "second"].into_iter().zip(nodes) {
            for part in ["min", "max"] {
                let value = output.get(&format!("{key}_{part}"))?.abs();
                if value > worst.0 {
                    worst = (value, node.clone());
                }
            }
        }
        Ok(PlainRun { offset, disturbance: worst.0, node: worst.1, arrival: run.watch, output })
    }

    /// The lattice search of the bench, then the runs either side for the slope.
    fn search(&self, kit: &Kit, runs: &Path) -> Result<PlainResult> {
        let (bench, line) = self.bench()?;
        let first = BenchRun::at(&bench, self.cell, &line, line.settled)?;
        let dir = runs.join(format!("plain_{}_{}_{}", self.cell.name, self.edge, self.variant.folder));
        let mut live = Live::start(kit, &dir, &self.deck(&first))?;
        let mut run = |offset: f64| -> Result<PlainRun> {
            let bench_run = BenchRun::at(&bench, self.cell, &line, offset)?;
            let output = live.ask(&self.script(&bench_run))?;
            self.read(&bench_run, offset, output)
        };

        let nominal = run(line.settled)?;
        let mut search = bench.search(Trial { offset: line.settled, measured: Some(nominal.disturbance) }, &line, Some((self.guess, 5.0 * PS)), RESOLUTION)?;
        let mut done = Vec::new();
        let hold = loop {
            match search.next()? {
                Next::Found(offset) => break offset,
                Next::Run(offset) => {
                    let trial = run(offset)?;
                    search.observe(Trial { offset, measured: Some(trial.disturbance) })?;
                    done.push(trial);
                }
            }
        };
        let at_hold = match done.into_iter().find(|t| t.offset == hold) {
            Some(trial) => trial,
            None => run(hold)?,
        };
        let below = run(hold - SLOPE_STEP)?;
        let above = run(hold + SLOPE_STEP)?;
        Ok(PlainResult { hold, at_hold, below, above })
    }
}

/// One line of the hold table.
struct Row {
    cell: String,
    edge: Edge,
    label: &'static str,
    hold: f64,
    slope: f64,
    node: String,
}

/// Holds of both data edges searched by resfit's bench, with the slope of the
/// disturbance either side of each.
fn bench_holds(kit: &Kit, cell: &Cell, corner: &Corner, load: f64, step: &str, runs: &Path) -> Vec<(f64, f64)> {
    let points: Vec<ConstraintPoint> = EDGES.iter().map(|edge| ConstraintPoint { role: Role::Hold, edge: *edge, data_slew: SLEW, clock_slew: SLEW }).collect();
    let mut found = ConstraintPoints::default();
    let holds = run_points(kit, cell, corner, load, Settings::full(Tolerance::Constraint, RESOLUTION), &Histories::uniform(History::shortest_fast()), &points, &mut found, step, runs, JOBS).expect("bench search");
    let mut sides = Vec::new();
    for (side, shift) in [("below", -SLOPE_STEP), ("above", SLOPE_STEP)] {
        let offsets: Vec<(ConstraintPoint, History, f64)> = points.iter().zip(&holds).map(|(point, found)| (*point, History::shortest_fast(), found.value + shift)).collect();
        let figures = clock_to_q_at(kit, cell, corner, load, &offsets, &runs.join(format!("{step}_{side}")), JOBS).expect("bench runs beside the hold");
        sides.push(figures.into_iter().map(|(_, figure)| figure.expect("a hold run always has a disturbance")).collect::<Vec<f64>>());
    }
    holds.iter().enumerate().map(|(i, found)| (found.value, (sides[1][i] - sides[0][i]) / (2.0 * SLOPE_STEP) * PS)).collect()
}

/// Hold of both latches and both data edges at the first index point at typ, by
/// resfit's bench with and without its start sequence, and by plain decks that
/// start the latch under test and its twin in the ways of PLAIN. It takes a
/// minute or more and stays out of the default test run:
/// cargo test --release latch_hold_history -- --ignored --nocapture
#[test]
#[ignore]
fn latch_hold_history() {
    let began = Instant::now();
    let kit = Kit::open(None, KIT_NAME).expect("the kit must be installed for this test");
    let names: Vec<String> = CELLS.iter().map(|c| c.to_string()).collect();
    let cells = load_cells(&root(), &kit, &names).expect("cells");
    let (corners, _) = load_corners(&root(), &kit, &["typ".to_string()]).expect("corner");
    let corner = &corners[0];
    let runs = root().join("build/runs/latch_history");

    // written holds and Q loads
    let mut written = Vec::new();
    for cell in &cells {
        let holds: Vec<f64> = EDGES.iter().map(|edge| written_constraint(&cell.name, Role::Hold, *edge, SLEW, SLEW)).collect();
        let load = written_row(&cell.name, "rise").cload;
        written.push((holds, load));
    }

    // resfit's bench with its start sequence, then with none
    let mut rows = Vec::new();
    let mut bench_a = Vec::new();
    for (cell, (_, load)) in cells.iter().zip(&written) {
        let mut open = cell.clone();
        open.start.rise.clear();
        open.start.fall.clear();
        let with = bench_holds(&kit, cell, corner, *load, "history", &runs);
        let without = bench_holds(&kit, &open, corner, *load, "open", &runs);
        for (i, edge) in EDGES.iter().enumerate() {
            rows.push(Row { cell: cell.name.clone(), edge: *edge, label: "(a) bench", hold: with[i].0, slope: with[i].1, node: "-".into() });
            rows.push(Row { cell: cell.name.clone(), edge: *edge, label: "(b) bench, no start sequence", hold: without[i].0, slope: without[i].1, node: "-".into() });
        }
        bench_a.push(with.iter().map(|(hold, _)| *hold).collect::<Vec<f64>>());
    }

    // plain decks, two ngspice processes at a time
    let mut cases = Vec::new();
    for (number, (cell, (_, load))) in cells.iter().zip(&written).enumerate() {
        for (i, edge) in EDGES.iter().enumerate() {
            for variant in PLAIN {
                cases.push(PlainCase { cell, corner, edge: *edge, load: *load, variant, guess: bench_a[number][i] });
            }
        }
    }
    let plain = pool::run_each(&cases, JOBS, "plain", |case| case.search(&kit, &runs)).expect("plain searches");
    for (case, (result, _)) in cases.iter().zip(&plain) {
        let slope = (result.above.disturbance - result.below.disturbance) / (2.0 * SLOPE_STEP) * PS;
        rows.push(Row { cell: case.cell.name.clone(), edge: case.edge, label: case.variant.label, hold: result.hold, slope, node: result.below.node.clone() });
    }

    // hold table
    println!("\nHold at D slew {SLEW} ns, clock slew {SLEW} ns, typ, limit 10 % of the supply against the twin");
    println!("V/ps is the change of the disturbance per ps of D offset, from runs 1 ps either side of the hold.");
    println!("node is the one that sets the disturbance 1 ps short of the hold.");
    println!("{:<15} {:<5} {:<31} {:>9} {:>10} {:>11} {:>8} {:>10}", "latch", "edge", "variant", "hold ps", "written", "vs (a) ps", "V/ps", "node");
    for (number, cell) in cells.iter().enumerate() {
        for (i, edge) in EDGES.iter().enumerate() {
            for row in rows.iter().filter(|r| r.cell == cell.name && r.edge == *edge) {
                println!(
                    "{:<15} {:<5} {:<31} {:>9.1} {:>10.1} {:>11.1} {:>8.4} {:>10}",
                    row.cell,
                    edge.to_string(),
                    row.label,
                    row.hold / PS,
                    written[number].0[i] / PS,
                    (row.hold - bench_a[number][i]) / PS,
                    row.slope,
                    row.node
                );
            }
        }
    }

    // levels where the swept D edge starts, at each plain variant's hold
    let reopened = T_REOPEN + full_ramp(corner, corner.header.delay_index.0[0], true);
    println!("\nLevels where the swept D edge starts, at each variant's hold, V (device/twin), and ns since the reopening ramp ended");
    println!("{:<15} {:<5} {:<31} {:>8} {:>8} {:>15} {:>15} {:>15}", "latch", "edge", "variant", "at ns", "since", "Q", "qint", "qint_b");
    for (case, (result, _)) in cases.iter().zip(&plain) {
        let since = match case.variant.device {
            Start::Bench => format!("{:.4}", (result.at_hold.arrival - reopened) * 1e9),
            _ => "-".to_string(),
        };
        let level = |key: &str, n: usize| result.at_hold.output.get(&format!("{key}_{n}")).expect("watched level");
        let pair = |key: &str| format!("{:.4}/{:.4}", level(key, 0), level(key, 1));
        let [first, second] = case.cell.storage.clone().map(|n| n.to_lowercase());
        println!(
            "{:<15} {:<5} {:<31} {:>8.4} {:>8} {:>15} {:>15} {:>15}",
            case.cell.name,
            case.edge.to_string(),
            case.variant.label,
            result.at_hold.arrival * 1e9,
            since,
            pair("q"),
            pair(&first),
            pair(&second)
        );
    }

    println!("\nInner nodes where the swept D edge starts, V, and their drift over the {} ns before, V/ns", DRIFT_SPAN * 1e9);
    for (case, (result, _)) in cases.iter().zip(&plain) {
        let nodes = inner_nodes(case.cell);
        for (n, who) in [(0, "device"), (1, "twin")] {
            let text: Vec<String> = nodes
                .iter()
                .map(|node| {
                    let now = result.at_hold.output.get(&format!("{node}_{n}")).expect("inner level");
                    let early = result.at_hold.output.get(&format!("{node}_{n}_early")).expect("inner level");
                    format!("{node} {now:7.4} ({:+.4})", (now - early) / DRIFT_SPAN * 1e-9)
                })
                .collect();
            println!("{:<15} {:<5} {:<31} {:<6} {}", case.cell.name, case.edge.to_string(), case.variant.label, who, text.join("  "));
        }
    }
    println!("\n{} plain sessions, {:.0} s for the whole test", plain.len(), began.elapsed().as_secs_f64());

    // the bench with its start sequence repeats the written hold
    for (number, cell) in cells.iter().enumerate() {
        for (i, edge) in EDGES.iter().enumerate() {
            let (found, expected) = (bench_a[number][i], written[number].0[i]);
            assert!((found - expected).abs() <= RESOLUTION + 1e-18, "{} {edge}: bench hold {found:e} s against written {expected:e} s", cell.name);
        }
    }
}
