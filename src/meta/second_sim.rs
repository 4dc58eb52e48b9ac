//! Hand calculations and second simulations against the committed table.

use super::analysis::{latch_nominal, read_transient, Transient};
use super::bench::{meta_bench, NOMINAL_LEAD, T_CAPTURE};
use super::Task;
use crate::cell::{load_cells, Edge};
use crate::corner::load_corners;
use crate::kit::{Kit, KIT_NAME};
use crate::session::Session;
use crate::table::{self, Row};
use std::path::PathBuf;

pub(crate) fn root() -> PathBuf {
    PathBuf::from(env!("CARGO_MANIFEST_DIR"))
}

pub(crate) fn written(edge: &str) -> Row {
    written_row("sg13g2_dfrbp_1", edge)
}

pub(crate) fn written_row(cell: &str, edge: &str) -> Row {
    let rows = table::read_rows(&root().join("results/metastability.csv")).expect("committed table");
    rows.into_iter()
        .find(|r| r.cell == cell && r.corner == "typ" && r.edge == edge)
        .unwrap_or_else(|| panic!("{cell} typ {edge} row"))
}

/// Runs the given offsets from the written balance point in one session.
fn direct(row: &Row, name: &str, deltas: &[f64]) -> Vec<Transient> {
    let kit = Kit::open(None, KIT_NAME).expect("kit");
    let cells = load_cells(&root(), &kit, std::slice::from_ref(&row.cell)).expect("cell");
    let (corners, _) = load_corners(&root(), &kit, std::slice::from_ref(&row.corner)).expect("corner");
    let edge: Edge = row.edge.parse().unwrap();
    let task = Task { cell: &cells[0], corner: &corners[0], edge, temp: row.temp_c, cload: row.cload };
    let bench = meta_bench(&task).expect("bench");
    let script = bench.points_script(0, T_CAPTURE - row.t_b, deltas).unwrap();
    let session = Session::new(&root().join("build/runs/tests"), name, bench.deck(&script).unwrap());
    let output = session.run(&kit).expect("ngspice run");
    (0..deltas.len()).map(|i| read_transient(&output, i, row.vdd).unwrap()).collect()
}

#[test]
fn tau_is_the_slope_between_two_direct_runs() {
    let row = written("rise");
    let runs = direct(&row, "hand_tau", &[-1e-15, -1e-17]);
    let slope = (runs[1].t_res.unwrap() - runs[0].t_res.unwrap()) / 100f64.ln();
    assert!(((slope - row.tau) / row.tau).abs() < 0.03, "slope {slope:e} s against written τ {:e} s", row.tau);
}

#[test]
fn t_w_is_the_sum_of_the_side_windows_from_written_c() {
    for (cell, edge) in [("sg13g2_dfrbp_1", "rise"), ("sg13g2_dfrbp_1", "fall"), ("sg13g2_dlhq_1", "fall")] {
        let row = written_row(cell, edge);
        let side = |c: Option<f64>| c.map_or(0.0, |c| ((c - row.tcq_nom) / row.tau).exp());
        let hand = side(row.c_captured) + side(row.c_missed);
        assert!(((hand - row.t_w) / hand).abs() < 1e-9, "{cell} {edge}: {hand:e} against {:e}", row.t_w);
    }
}

#[test]
fn balance_point_splits_captured_from_missed() {
    for edge in ["rise", "fall"] {
        let row = written(edge);
        let step = 10.0 * row.floor;
        let runs = direct(&row, &format!("hand_tb_{edge}"), &[-step, step]);
        assert!(runs[0].captured, "{edge}: δ = -{step:e} s did not capture");
        assert!(!runs[1].captured, "{edge}: δ = +{step:e} s captured");
    }
}

#[test]
fn offsets_of_1e17_give_distinct_decks_and_results() {
    let row = written("rise");
    let runs = direct(&row, "round_trip", &[-1e-17, -2e-17]);
    let (near, far) = (runs[0].t_res.unwrap(), runs[1].t_res.unwrap());
    // halving the offset adds τ ln 2
    let expected = row.tau * 2f64.ln();
    assert!(((near - far) - expected).abs() < 0.2 * expected, "{near:e} {far:e}");
}

#[test]
fn falling_data_captured_ten_picoseconds_early_takes_q_from_1_to_0() {
    let row = written("fall");
    let runs = direct(&row, "falling_10ps", &[-10e-12]);
    let run = &runs[0];
    assert!(run.q_at_capture > 0.9 * row.vdd, "Q starts at {} V", run.q_at_capture);
    assert!(run.t_q.is_some() && run.q_end < 0.1 * row.vdd);
}

/// One latch run of falling D at the written balance point's nominal lead: Q
/// follows D while the latch is open and nothing moves after the closing edge.
#[test]
fn latch_nominal_crosses_once_before_the_closing_edge() {
    let row = written_row("sg13g2_dlhq_1", "fall");
    let base = T_CAPTURE - row.t_b;
    let runs = direct(&row, "latch_nominal", &[T_CAPTURE - NOMINAL_LEAD - base]);
    let run = &runs[0];
    let (first, last) = (run.t_first.expect("a crossing"), run.t_last.expect("a crossing"));
    assert_eq!(first, last, "one crossing only");
    assert!(first < -0.5e-9 && run.t_q.is_none(), "Q crossed at {first:e} s from the closing edge");
    // 50 % thresholds: the data edge's crossing is its centre
    let t_dq = latch_nominal(run, Edge::Fall, row.vdd, -NOMINAL_LEAD).unwrap();
    assert!((t_dq - row.tcq_nom).abs() < 0.01e-12, "t_DQ {t_dq:e} s against the written {:e} s", row.tcq_nom);
}

/// Close to balance on the captured side, Q of sg13g2_dlhq_1 resolves after the
/// closing edge, and t_CQ counts from that edge.
#[test]
fn latch_resolves_after_the_closing_edge_near_balance() {
    let row = written_row("sg13g2_dlhq_1", "fall");
    let delta = -1e-16;
    let runs = direct(&row, "latch_near_balance", &[delta]);
    let run = &runs[0];
    let t_q = run.t_q.expect("a crossing after the closing edge");
    assert!(run.captured && run.t_first.is_some_and(|t| t > 0.0), "{run:?}");
    let predicted = row.c_captured.unwrap() - row.tau * delta.abs().ln();
    assert!((t_q - predicted).abs() < 0.05 * t_q, "t_CQ {t_q:e} s against the written line {predicted:e} s");
}

/// A plain deck written out here, not by the bench: sg13g2_dlhq_1 open with D high,
/// closed and opened again at 0.6 and 0.9 ns as on the bench, GATE falling at 2 ns,
/// D falling 1 ps either side of the written balance point. Without the earlier
/// close the keeper's stack nodes keep their operating-point levels, and D leading
/// by t_b - 1 ps was still captured.
fn plain_latch_deck(row: &Row, lead: f64) -> String {
    let half = 31e-12 / 2.0;
    let (gate, data) = (2e-9, 2e-9 - lead);
    format!(
        "* plain balance check of sg13g2_dlhq_1
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.options reltol=1e-5
Vvdd VDD 0 1.2
Vvss VSS 0 0
Vgate GATE 0 PWL(0 1.2 {c1:e} 1.2 {c2:e} 0 {o1:e} 0 {o2:e} 1.2 {g1:e} 1.2 {g2:e} 0)
Vd D 0 PWL(0 1.2 {d1:e} 1.2 {d2:e} 0)
X1 Q D GATE VDD VSS sg13g2_dlhq_1
C1 Q 0 {load:e}
.control
set num_threads=1
tran 1p 6n
meas tran held FIND v(x1.qint_b) AT=5.9n
echo \"held = $&held\"
echo \"session_done = 1\"
.endc
.end
",
        c1 = 0.6e-9 - half,
        c2 = 0.6e-9 + half,
        o1 = 0.9e-9 - half,
        o2 = 0.9e-9 + half,
        g1 = gate - half,
        g2 = gate + half,
        d1 = data - half,
        d2 = data + half,
        load = row.cload
    )
}

#[test]
fn plain_latch_deck_splits_one_picosecond_either_side_of_t_b() {
    let row = written_row("sg13g2_dlhq_1", "fall");
    let kit = Kit::open(None, KIT_NAME).expect("kit");
    // qint_b ends high when the falling D was captured
    for (lead, captured) in [(row.t_b + 1e-12, true), (row.t_b - 1e-12, false)] {
        let name = format!("plain_latch_{}", if captured { "early" } else { "late" });
        let session = Session::new(&root().join("build/runs/tests"), &name, plain_latch_deck(&row, lead));
        let held = session.run(&kit).expect("ngspice run").get("held").unwrap();
        assert_eq!(held > row.vdd / 2.0, captured, "D leading GATE by {lead:e} s left qint_b at {held} V");
    }
}

/// Offsets of the random draw at review (seed 20261220) that missed the bound inside
/// a stated range, and the range tops of the same rows, at typ.
const DRAWN: [(&str, &str, f64); 5] = [
    ("sg13g2_dfrbp_1", "rise", -4.59e-13),
    ("sg13g2_dfrbp_1", "rise", -4.641588833612772e-13),
    ("sg13g2_dlhq_1", "fall", -5.56e-13),
    ("sg13g2_dlhq_1", "fall", -1e-12),
    ("sg13g2_dllrq_1", "fall", -4.641588833612772e-13),
];

/// The key of a drawn point on signoff/pending.
fn draw_key(cell: &str, edge: &str, delta: f64) -> String {
    format!("draw:meta:{cell}/typ/{edge}/{delta:.3e}")
}

/// Keys of signoff/pending, each with its reason.
pub(crate) fn pending_rows() -> Vec<(String, String)> {
    let text = std::fs::read_to_string(root().join("signoff/pending")).expect("signoff/pending");
    text.lines()
        .filter(|line| !line.trim().is_empty() && !line.trim_start().starts_with('#'))
        .map(|line| {
            let (key, reason) = line.split_once(char::is_whitespace).unwrap_or_else(|| panic!("signoff/pending row without a reason: {line}"));
            (key.to_string(), reason.trim().to_string())
        })
        .collect()
}

/// A drawn point inside a stated range that misses the bound must stand on
/// signoff/pending under its draw key, and one that meets it or lies outside every
/// range must not.
#[test]
fn drawn_points_inside_a_stated_range_meet_the_bound_or_stand_on_the_pending_list() {
    let pending = pending_rows();
    let mut wrong = Vec::new();
    for (cell, edge) in [("sg13g2_dfrbp_1", "rise"), ("sg13g2_dlhq_1", "fall"), ("sg13g2_dllrq_1", "fall")] {
        let row = written_row(cell, edge);
        let deltas: Vec<f64> = DRAWN.iter().filter(|d| d.0 == cell && d.1 == edge).map(|d| d.2).collect();
        let runs = direct(&row, &format!("drawn_{cell}_{edge}"), &deltas);
        for (delta, run) in deltas.iter().zip(&runs) {
            let key = draw_key(cell, edge, *delta);
            let listed = pending.iter().any(|(k, _)| *k == key);
            let outcome = crate::verify::judge(&row, *delta, run.t_q, run.t_res).expect("a judgeable run");
            let (missed, state) = match outcome {
                crate::verify::Outcome::Judged { measured, predicted, error, bound, .. } => {
                    println!("{key}: measured {:.1} ps, predicted {:.1} ps, {:.2} of the bound", measured * 1e12, predicted * 1e12, error / bound);
                    (error > bound, if error > bound { "misses the bound" } else { "meets the bound" })
                }
                other => {
                    println!("{key}: {other:?}");
                    (false, "is not judged")
                }
            };
            if missed != listed {
                wrong.push(format!("{key} {state} but {} on signoff/pending", if listed { "stands" } else { "is not" }));
            }
        }
    }
    assert!(wrong.is_empty(), "{}", wrong.join("\n"));
}

/// The guarded search against 50 halvings of the same bracket with full-length runs,
/// on both sample cells and data edges at typ, each within the row's floor. It takes
/// about four minutes on four cores, so it stays outside the default run:
/// `cargo test --release guarded_balance -- --ignored --nocapture`.
#[test]
#[ignore]
fn guarded_balance_lands_within_the_floor_of_fifty_halvings() {
    use super::{find_balance, BRACKET};
    use crate::pool;

    let kit = Kit::open(None, KIT_NAME).expect("kit");
    let names = ["sg13g2_dfrbp_1".to_string(), "sg13g2_dlhq_1".to_string()];
    let cells = load_cells(&root(), &kit, &names).expect("cells");
    let (corners, _) = load_corners(&root(), &kit, &["typ".to_string()]).expect("corner");
    let mut cases = Vec::new();
    for cell in &cells {
        for edge in ["rise", "fall"] {
            let row = written_row(&cell.name, edge);
            cases.push((Task { cell, corner: &corners[0], edge: edge.parse().unwrap(), temp: row.temp_c, cload: row.cload }, row));
        }
    }
    let results = pool::run_each(&cases, 4, "balance check", |(task, _)| {
        let dir = root().join("build/runs/tests").join(format!("{}_guarded", task.tag()));
        let found = find_balance(&kit, task, &dir)?;
        let (guarded, runs) = (found.offset, found.runs);
        let bench = meta_bench(task)?;
        let script = bench.bisect(T_CAPTURE, BRACKET.0, BRACKET.1, 50)?;
        let output = Session::new(&root().join("build/runs/tests"), &format!("{}_halvings", task.tag()), bench.deck(&script)?).run(&kit)?;
        let halved = (output.get("balance_lo")? + output.get("balance_hi")?) / 2.0;
        Ok((guarded, runs, halved))
    })
    .expect("both searches");
    let mut misses = Vec::new();
    for ((task, row), ((guarded, runs, halved), _)) in cases.iter().zip(&results) {
        let gap = (guarded - halved).abs();
        println!("{}: guarded {guarded:e} s in {runs} runs, 50 halvings {halved:e} s in 52, apart {gap:e} s, floor {:e} s", task.tag(), row.floor);
        if gap > row.floor {
            misses.push(task.tag());
        }
    }
    assert!(misses.is_empty(), "apart by more than the floor: {misses:?}");
}
