//! Hand calculations and second simulations against the committed table.

use super::analysis::{latch_nominal, read_transient, Transient};
use super::bench::{meta_bench, NOMINAL_LEAD, T_CAPTURE};
use super::Task;
use crate::cell::{load_cells, Edge};
use crate::corner::load_corners;
use crate::kit::{Kit, KIT_NAME};
use crate::session::Session;
use crate::sweep::Side;
use crate::table::{self, Row};
use std::path::PathBuf;

/// Opening lines of every plain deck here: the typ models, the kit's netlist and supplies
const PLAIN_TYP: &str = ".lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.options reltol=1e-5
Vvdd VDD 0 1.2
Vvss VSS 0 0";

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
{PLAIN_TYP}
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

/// A plain deck written out here, not by the bench: sg13g2_dfrbp_1 reset until 0.2 ns,
/// CLK rising at 0.6 ns to capture D high, falling at 0.9 ns and rising again at
/// 2 ns, the capture event. D falls `delta` after the written balance point, later
/// data positive. Every time goes into the netlist at full double precision, and
/// the control lines read the data source's corners back from the simulator.
fn plain_missed_fall_deck(row: &Row, delta: f64) -> String {
    let half = 31e-12 / 2.0;
    let capture = 2e-9;
    let balance = capture - row.t_b;
    let data = balance + delta;
    let clock = [0.6e-9, 0.9e-9, capture];
    format!(
        "* plain missed-side check of sg13g2_dfrbp_1
{PLAIN_TYP}
Vclk CLK 0 PWL(0 0 {c1:e} 0 {c2:e} 1.2 {c3:e} 1.2 {c4:e} 0 {c5:e} 0 {c6:e} 1.2)
Vreset RESET_B 0 PWL(0 0 {r1:e} 0 {r2:e} 1.2)
Vd D 0 PWL(0 1.2 {d1:e} 1.2 {d2:e} 0)
X1 Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1
C1 Q 0 {load:e}
.control
set num_threads=1
set csnumprec=15
tran 1p 4.2n
let corners = @vd[pwl]
let shift_start = (corners[2] - {b1:e}) / {delta:e}
let shift_end = (corners[4] - {b2:e}) / {delta:e}
let apart = v(x1.net4) - v(x1.net6)
let last = length(time) - 1
let apart_end = apart[last]
let q_end = v(q)[last]
meas tran q_capture FIND v(q) AT={capture:e}
meas tran q_min MIN v(q) FROM={capture:e}
meas tran t_q WHEN v(q)={vth:e} CROSS=LAST
meas tran t_res WHEN apart={vth:e} CROSS=LAST
echo \"shift_start = $&shift_start\"
echo \"shift_end = $&shift_end\"
echo \"apart_end = $&apart_end\"
echo \"q_capture = $&q_capture\"
echo \"q_min = $&q_min\"
echo \"q_end = $&q_end\"
echo \"t_q = $&t_q\"
echo \"t_res = $&t_res\"
echo \"session_done = 1\"
.endc
.end
",
        c1 = clock[0] - half,
        c2 = clock[0] + half,
        c3 = clock[1] - half,
        c4 = clock[1] + half,
        c5 = clock[2] - half,
        c6 = clock[2] + half,
        r1 = 0.2e-9 - half,
        r2 = 0.2e-9 + half,
        d1 = data - half,
        d2 = data + half,
        b1 = balance - half,
        b2 = balance + half,
        vth = row.vdd / 2.0,
        load = row.cload
    )
}

/// D falling 2e-21 s after the written balance point of sg13g2_dfrbp_1 at typ: the
/// loop keeps the old high data, Q drifts below its threshold and returns about
/// 1.58 ns after the capture event, on the missed side's line from the storage nodes.
/// One run of about 4 s.
#[test]
fn plain_deck_two_zeptoseconds_late_returns_q_on_the_written_line() {
    let row = written("fall");
    let delta = 2e-21;
    let kit = Kit::open(None, KIT_NAME).expect("kit");
    let output = Session::new(&root().join("build/runs/tests"), "plain_missed_fall", plain_missed_fall_deck(&row, delta))
        .run(&kit)
        .expect("ngspice run");
    let get = |key: &str| output.get(key).unwrap_or_else(|e| panic!("{e}"));

    // the offset reached the data source
    for key in ["shift_start", "shift_end"] {
        assert!((get(key) - 1.0).abs() < 0.01, "{key}: the data corner sits {} δ from the balance point's", get(key));
    }

    // Q holds the old data, drifts low and comes back
    let (vdd, vth) = (row.vdd, row.vdd / 2.0);
    assert!(get("apart_end") > vth, "the loop did not keep the old data: net4 - net6 ends at {} V", get("apart_end"));
    assert!(get("q_capture") > 0.9 * vdd, "Q is {} V at the capture event", get("q_capture"));
    assert!(get("q_min") < vth && get("q_end") > 0.9 * vdd, "Q went down to {} V and ended at {} V", get("q_min"), get("q_end"));

    let capture = 2e-9;
    let (t_q, t_res) = (get("t_q") - capture, get("t_res") - capture);
    let predicted = crate::verify::predict_tcq(&row, Side::Missed, delta).expect("a missed-side window");
    let claim = row.ranges(Side::Missed).find(predicted).map(|r| r.claim.name());
    let d_q = row.d_q_missed.expect("a missed-side window from the storage nodes");
    let bound = crate::verify::bound(t_q);
    println!(
        "δ = {delta:e} s: Q down to {:.3} V and back at {:.2} ps, storage nodes resolved at {:.2} ps and {:.2} ps with d_Q, line {:.2} ps in range {:?}, Q off it by {:.2} ps of a {:.2} ps bound",
        get("q_min"),
        t_q * 1e12,
        t_res * 1e12,
        (t_res + d_q) * 1e12,
        predicted * 1e12,
        claim,
        (t_q - predicted) * 1e12,
        bound * 1e12
    );
    assert!(t_q > 1.2 * row.tcq_nom, "Q returns at {:.2} ps, not late against t_CQ,nom {:.2} ps", t_q * 1e12, row.tcq_nom * 1e12);
    assert_eq!(claim, Some("fitted"), "the line's {:.2} ps lies outside the missed side's fitted ranges {}", predicted * 1e12, row.ranges(Side::Missed));
    assert!((t_q - predicted).abs() <= bound, "Q returns at {:.2} ps, the line gives {:.2} ps", t_q * 1e12, predicted * 1e12);
}

/// The missed side's window of falling D from its storage-node intercept and d_Q,
/// and its line at 5e-22 s, worked out here against the written W and the gate's
/// prediction. A factor of 2 in W moves the line by τ ln 2, some 45 ps.
#[test]
fn missed_fall_window_from_the_storage_nodes_by_hand() {
    let row = written("fall");
    let c_res = row.c_res_missed.expect("a storage-node intercept on the missed side");
    let d_q = row.d_q_missed.expect("a missed-side window from the storage nodes");
    let window = ((c_res + d_q - row.tcq_nom) / row.tau).exp();
    assert!(((window - row.w_missed) / window).abs() < 1e-9, "W by hand {window:e} s against the written {:e} s", row.w_missed);

    let delta = 5e-22;
    let hand = row.tcq_nom + row.tau * (window / delta).ln();
    let from_intercept = c_res + d_q - row.tau * delta.ln();
    assert!((hand - from_intercept).abs() < 1e-15, "{hand:e} against {from_intercept:e}");
    let gate = crate::verify::predict_tcq(&row, Side::Missed, delta).expect("a missed-side window");
    let tolerance = 0.01e-12;
    println!("W {window:e} s, t_CQ at {delta:e} s {:.3} ps by hand, {:.3} ps from the gate", hand * 1e12, gate * 1e12);
    assert!((gate - hand).abs() < tolerance, "gate {gate:e} s against {hand:e} s by hand");
    let halved = row.tcq_nom + row.tau * (window / 2.0 / delta).ln();
    assert!((gate - halved).abs() > tolerance);
}

/// Offsets of our own, none of them a sweep offset, in the stretches of t_CQ where the
/// random draw at review had its points on sg13g2_dfrbp_1 at typ: data edge, where
/// the offsets lie and the offsets, captured side negative. Between the fitted ranges
/// and nominal, falling D is run on both sides.
const REVIEW_POINTS: [(&str, &str, &[f64]); 5] = [
    ("rise", "in the fitted range", &[-4.4e-14, -5.9e-15, -7.8e-16, -1.2e-16, -1.4e-17, -1.9e-18, -2.5e-19, -3.3e-20]),
    ("fall", "in the captured side's fitted range", &[-3.3e-14, -1.4e-14, -6.3e-15, -2.8e-15, -1.2e-15, -5.3e-16, -2.4e-16, -1.1e-16]),
    ("rise", "between the fitted range and nominal", &[-5.4e-12, -4.3e-12, -3.9e-12]),
    ("fall", "between the fitted ranges and nominal", &[-1.8e-11, -5.0e-12, -1.4e-12, 1.4e-12, 5.0e-12, 1.8e-11]),
    ("fall", "below the captured side's fitted range", &[-2.7e-17, -3.4e-18, -4.3e-19, -5.6e-20, -7.2e-21, -9.2e-22, -1.2e-22]),
];

/// Direct full-length runs at the review offsets against the row's line and stated
/// ranges. Every point in a fitted range must meet the held-out bound and every point
/// in a conservative range must not cross later than the line plus the bound. Points
/// in unmodelled ranges or outside every range are printed only. The 32 runs take
/// about a minute on two threads:
/// `cargo test --release review_offsets -- --ignored --nocapture`.
#[test]
#[ignore]
fn review_offsets_meet_the_claims_of_their_ranges() {
    use crate::ranges::Claim;

    let sweep: Vec<f64> = crate::sweep::sweep_offsets().into_iter().map(|(delta, _)| delta).collect();
    for (_, _, deltas) in REVIEW_POINTS {
        for delta in deltas {
            assert!(sweep.iter().all(|s| ((s - delta) / s).abs() > 0.01), "{delta:e} s lies on a sweep offset");
        }
    }
    let groups: Vec<(usize, Row)> = REVIEW_POINTS.iter().enumerate().map(|(i, g)| (i, written(g.0))).collect();
    let runs = crate::pool::run_each(&groups, 2, "review", |(index, row)| Ok(direct(row, &format!("review_{index}"), REVIEW_POINTS[*index].2))).expect("direct runs");

    let mut misses = Vec::new();
    for ((index, row), (transients, seconds)) in groups.iter().zip(&runs) {
        let (edge, place, deltas) = REVIEW_POINTS[*index];
        println!("{edge}, {place} ({} runs, {seconds:.0} s):", deltas.len());
        println!("  {:>9}  {:>10}  {:>10}  {:>12}  claim", "δ/s", "t_CQ/ps", "line/ps", "error/bound");
        for (delta, run) in deltas.iter().zip(transients) {
            let side = Side::of(*delta);
            if run.captured != (side == Side::Captured) {
                misses.push(format!("{edge} δ = {delta:e} s resolved to the other side"));
            }
            let predicted = crate::verify::predict_tcq(row, side, *delta);
            let claim = predicted.and_then(|t| row.ranges(side).find(t)).map(|r| r.claim);
            let ratio = predicted.zip(run.t_q).map(|(p, m)| (m - p) / crate::verify::bound(m));
            let show = |t: Option<f64>| t.map_or("none".to_string(), |t| format!("{:.2}", t * 1e12));
            println!(
                "  {delta:>9.2e}  {:>10}  {:>10}  {:>12}  {}",
                show(run.t_q),
                show(predicted),
                ratio.map_or("-".to_string(), |r| format!("{r:+.3}")),
                claim.map_or("outside", |c| c.name())
            );
            match claim {
                Some(Claim::Fitted) if !ratio.is_some_and(|r| r.abs() <= 1.0) => misses.push(format!("{edge} δ = {delta:e} s misses the bound in a fitted range")),
                Some(Claim::Conservative(_)) if ratio.is_some_and(|r| r > 1.0) => misses.push(format!("{edge} δ = {delta:e} s crosses after the line plus the bound in a conservative range")),
                _ => {}
            }
        }
    }
    assert!(misses.is_empty(), "{}", misses.join("\n"));
}

/// Two sg13g2_dfrbp_1 stages on one clock at typ, rising D, written here from the kit's
/// port order. The clock rises at the capture event, falls `high` later and rises again
/// `period` after the event, when the second stage takes the first one's Q. D rises at
/// `data` after the start. Stage 1 keeps the row's load on Q, and stage 2's D is driven
/// from Q1 by an ideal buffer: with stage 2's D on Q1 itself, the slave hung more than
/// 1e-17 s from the written balance point, and a run 1e-17 s ahead of it was missed.
fn two_stage_deck(row: &Row, data: f64, high: f64, period: f64, bisect: Option<(f64, f64, usize)>) -> String {
    let half = 31e-12 / 2.0;
    let capture = 2e-9;
    let edges = [(0.6e-9, 1.2), (0.9e-9, 0.0), (capture, 1.2), (capture + high, 0.0), (capture + period, 1.2), (capture + period + high, 0.0)];
    let mut clock = vec!["0 0".to_string()];
    let mut level = 0.0;
    for (time, to) in edges {
        clock.push(format!("{:e} {level}", time - half));
        clock.push(format!("{:e} {to}", time + half));
        level = to;
    }
    let end = capture + period + high - half;
    let before = capture + period - half;
    let measure = format!(
        "let apart = v(x1.net5) - v(x1.net2)
let last = length(time) - 1
meas tran apart_end FIND apart AT={before:e}
let q2_end = v(q2)[last]
meas tran q1_max MAX v(q1) FROM={capture:e} TO={before:e}
meas tran q2_before FIND v(q2) AT={before:e}
echo \"apart_end = $&apart_end\"
echo \"q2_end = $&q2_end\"
echo \"q1_max = $&q1_max\"
echo \"q2_before = $&q2_before\"
if q1_max > {vth:e}
  meas tran t_q1 WHEN v(q1)={vth:e} CROSS=LAST
  echo \"t_q1 = $&t_q1\"
end",
        vth = row.vdd / 2.0
    );
    let control = match bisect {
        None => format!(
            "tran 1p {end:e}
let corners = @vd[pwl]
let shift = corners[2] - {d1:e}
echo \"shift = $&shift\"
{measure}",
            d1 = data - half
        ),
        Some((lo, hi, halvings)) => format!(
            "let lo = {lo:e}
let hi = {hi:e}
let mid = 0
let t1 = 0
let t2 = 0
repeat {halvings}
  let mid = (lo + hi) / 2
  let t1 = mid - {half:e}
  let t2 = mid + {half:e}
  alter @vd[pwl] = [ 0 0 $&t1 0 $&t2 1.2 ]
  tran 1p {end:e}
  let apart = v(x1.net5) - v(x1.net2)
  meas tran apart_end FIND apart AT={before:e}
  if apart_end > 0
    let lo = mid
  else
    let hi = mid
  end
end
echo \"balance_lo = $&lo\"
echo \"balance_hi = $&hi\""
        ),
    };
    format!(
        "* two-stage chain of sg13g2_dfrbp_1, second simulation of the slave phase
{PLAIN_TYP}
Vclk CLK 0 PWL({clock})
Vreset RESET_B 0 PWL(0 0 {r1:e} 0 {r2:e} 1.2)
Vd D 0 PWL(0 0 {d1:e} 0 {d2:e} 1.2)
X1 Q1 Q1_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1
E2 D2 0 Q1 0 1
X2 Q2 Q2_N CLK D2 RESET_B VDD VSS sg13g2_dfrbp_1
C1 Q1 0 {load:e}
C2 Q2 0 {load:e}
.control
set num_threads=1
set csnumprec=15
{control}
echo \"session_done = 1\"
.endc
.end
",
        clock = clock.join(" "),
        r1 = 0.2e-9 - half,
        r2 = 0.2e-9 + half,
        d1 = data - half,
        d2 = data + half,
        load = row.cload
    )
}

/// Second review, case 1: a synchronizer stage that resolves after the clock falls.
/// Two stages of sg13g2_dfrbp_1 at typ whose clock falls where the slave bench's did
/// and rises again 2 ns after the capture event. D rises 1e-17 s ahead of the written
/// slave balance point, so stage 1's master hands an unresolved level to its slave,
/// which resolves about 1.2 ns after the capture event. Q1's last crossing must lie
/// within half of τ_slave ln 2 of the calculator's line there, which a factor of 2 in
/// the window would pass by, and stage 2 must take the new data. D 1e-17 s behind it
/// must leave Q1 low until stage 2 samples it, as the missed side's no-late-crossing
/// range says. Two runs of about 8 s.
#[test]
fn a_stage_resolving_after_the_clock_falls_meets_the_calculators_slave_line() {
    let row = written("rise");
    let (fall, t_b_slave, tau_slave) = (row.fall_slave.expect("slave bench's fall"), row.t_b_slave.expect("slave balance"), row.tau_slave.expect("τ_slave"));
    let (capture, period, epsilon) = (2e-9, 2e-9, 1e-17);
    let kit = Kit::open(None, KIT_NAME).expect("kit");
    let run = |name: &str, e: f64| {
        Session::new(&root().join("build/runs/tests"), name, two_stage_deck(&row, capture - t_b_slave + e, fall, period, None)).run(&kit).expect("ngspice run")
    };

    let early = run("two_stage_captured", -epsilon);
    let get = |key: &str| early.get(key).unwrap_or_else(|e| panic!("{e}"));
    assert!(get("shift").abs() < epsilon / 100.0, "the data source's corner sits {:e} s from the deck's", get("shift"));
    let t_q1 = get("t_q1") - capture;
    let predicted = row.c_slave_captured.expect("a captured-side slave line") - tau_slave * epsilon.ln();
    let window = crate::mtbf::side_window(&row, Side::Captured, t_q1, Some(fall)).expect("a window").ln_w.expect("a late event");
    let bound = (tau_slave * 2f64.ln() / 2.0).max(2e-12);
    println!(
        "ε = -{epsilon:e} s: Q1 crosses {:.2} ps after the capture event, the slave line gives {:.2} ps ({:+.2} ps of a {:.2} ps bound); the calculator's window there {:.3e} s; Q2 {:.3} V",
        t_q1 * 1e12,
        predicted * 1e12,
        (t_q1 - predicted) * 1e12,
        bound * 1e12,
        window.exp(),
        get("q2_end")
    );
    assert!(t_q1 > fall, "Q1 crossed at {:.2} ps, before the clock fell at {:.2} ps", t_q1 * 1e12, fall * 1e12);
    assert!((t_q1 - predicted).abs() <= bound, "Q1 at {:.2} ps, the slave line at {:.2} ps", t_q1 * 1e12, predicted * 1e12);
    assert!((window - epsilon.ln()).abs() * tau_slave <= bound, "the calculator's window {:e} s against |ε| {epsilon:e} s", window.exp());
    assert!(get("apart_end") > 0.6 && get("q2_end") > 1.08, "stage 1's slave or stage 2 did not keep the new data");
    assert!(get("q2_before") < 0.12, "Q2 was {} V before its capture", get("q2_before"));

    let late = run("two_stage_missed", epsilon);
    let get = |key: &str| late.get(key).unwrap_or_else(|e| panic!("{e}"));
    assert!(get("apart_end") < -0.6, "stage 1's slave did not keep the old data: net5 - net2 at {} V", get("apart_end"));
    assert!(get("q1_max") < 0.6 && get("q2_end") < 0.12, "Q1 rose to {} V, Q2 ended at {} V on the missed side", get("q1_max"), get("q2_end"));
}

/// The same chain with the clock falling 300 ps later than on the slave bench, which the
/// calculator covers by moving the slave's line by (t_high − t_fall)(1 − τ_slave/τ). The
/// slave balance point of this clock is searched in the deck (36 halvings), and D then
/// rises 1e-18 s ahead of it. About 40 runs, 4 minutes on one thread:
/// `cargo test --release moved_slave_line -- --ignored --nocapture`.
#[test]
#[ignore]
fn a_later_fall_meets_the_moved_slave_line() {
    let row = written("rise");
    let (fall, tau_slave) = (row.fall_slave.expect("slave bench's fall"), row.tau_slave.expect("τ_slave"));
    let (capture, period, later, epsilon) = (2e-9, 2.4e-9, 300e-12, 1e-18);
    let high = fall + later;
    let kit = Kit::open(None, KIT_NAME).expect("kit");
    let centre = capture - row.t_b;
    let search = Session::new(&root().join("build/runs/tests"), "two_stage_later_balance", two_stage_deck(&row, centre, high, period, Some((centre - 1e-12, centre + 1e-12, 36))))
        .run(&kit)
        .expect("ngspice run");
    let balance = (search.get("balance_lo").unwrap() + search.get("balance_hi").unwrap()) / 2.0;
    let output = Session::new(&root().join("build/runs/tests"), "two_stage_later", two_stage_deck(&row, balance - epsilon, high, period, None)).run(&kit).expect("ngspice run");
    let t_q1 = output.get("t_q1").unwrap() - capture;
    let shift = later * (1.0 - tau_slave / row.tau);
    let predicted = row.c_slave_captured.expect("a captured-side slave line") + shift - tau_slave * epsilon.ln();
    let unmoved = predicted - shift;
    let bound = (tau_slave * 2f64.ln() / 2.0).max(2e-12);
    println!(
        "fall {:.1} ps, slave balance {:.6e} s before the capture event ({:.3e} s from the master's): Q1 at {:.2} ps, the moved line {:.2} ps ({:+.2} ps of {:.2} ps), the unmoved line {:.2} ps",
        high * 1e12,
        capture - balance,
        (capture - balance) - row.t_b,
        t_q1 * 1e12,
        predicted * 1e12,
        (t_q1 - predicted) * 1e12,
        bound * 1e12,
        unmoved * 1e12
    );
    assert!((t_q1 - predicted).abs() <= bound, "Q1 at {:.2} ps, the moved line at {:.2} ps", t_q1 * 1e12, predicted * 1e12);
}
