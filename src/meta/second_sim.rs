//! Hand calculations and second simulations against the committed table.

use super::analysis::{read_transient, Transient};
use super::bench::{meta_bench, T_CAPTURE};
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
    let rows = table::read_rows(&root().join("results/metastability.csv")).expect("committed table");
    rows.into_iter()
        .find(|r| r.cell == "sg13g2_dfrbp_1" && r.corner == "typ" && r.edge == edge)
        .expect("dfrbp_1 typ row")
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
    for edge in ["rise", "fall"] {
        let row = written(edge);
        let side = |c: Option<f64>| c.map_or(0.0, |c| ((c - row.tcq_nom) / row.tau).exp());
        let hand = side(row.c_captured) + side(row.c_missed);
        assert!(((hand - row.t_w) / hand).abs() < 1e-9, "{edge}: {hand:e} against {:e}", row.t_w);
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
