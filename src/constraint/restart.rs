//! Restarted and early-ended runs against full-length runs.

use super::bench::{check_restart, constraint_bench, read_settled, ConstraintPoint, Settled, Tolerance, Verdict, RESTART_DECK, STATE_FILE};
use super::search::RESOLUTION;
use super::gate::read_library_file;
use super::history::{self, History};
use super::{prior_tables, run_points, same_lattice_point, ConstraintPoints, Histories, Settings, EDGES};
use crate::arc::Role;
use crate::cell::{load_cells, Cell};
use crate::corner::{load_corners, Corner};
use crate::kit::{Kit, KIT_NAME};
use crate::meta::second_sim::{root, written_row};
use crate::session::Live;
use std::fs;
use std::path::PathBuf;

/// One sample cell at typ with its committed library, load and verdict.
struct Sample {
    kit: Kit,
    cell: Cell,
    corner: Corner,
    load: f64,
    verdict: Verdict,
    guesses: ConstraintPoints,
    histories: Histories,
}

fn sample(name: &str) -> Sample {
    let kit = Kit::open(None, KIT_NAME).expect("kit");
    let cell = load_cells(&root(), &kit, &[name.to_string()]).expect("cell").remove(0);
    let (mut corners, _) = load_corners(&root(), &kit, &["typ".to_string()]).expect("corner");
    let corner = corners.remove(0);
    let library = read_library_file(&root().join(format!("liberty/typ/{name}.lib"))).expect("committed library");
    let (rise, fall) = (written_row(name, "rise"), written_row(name, "fall"));
    let delays = library.delays.iter().map(|t| (t.index_1.clone(), t.index_2.clone(), t.values.clone())).collect();
    let verdict = Verdict::new(rise.tau.max(fall.tau), delays).expect("verdict");
    let guesses = ConstraintPoints { prior: prior_tables(&cell, &corner, &library).expect("committed tables"), ..Default::default() };
    let histories = history::committed(&root(), name, "typ", false).expect("committed histories");
    Sample { kit, cell, corner, load: rise.cload, verdict, guesses, histories }
}

fn runs_dir(name: &str) -> PathBuf {
    root().join("build/runs/tests").join(name)
}

/// Searches `points` from the committed values with the given settings, s.
fn search(sample: &mut Sample, points: &[ConstraintPoint], settings: Settings, step: &str, name: &str) -> Vec<f64> {
    let Sample { kit, cell, corner, load, guesses, histories, .. } = sample;
    let mut found = ConstraintPoints { prior: guesses.prior.clone(), ..Default::default() };
    run_points(kit, cell, corner, *load, settings, histories, points, &mut found, step, &runs_dir(name), 2).expect("search").iter().map(|f| f.value).collect()
}

/// Key of a point on signoff/pending where restarted runs miss the full-length lattice point.
fn restart_key(cell: &str, point: &ConstraintPoint) -> String {
    format!("restart:constraint:{cell}/typ/{}/{}/{}/{}", format!("{:?}", point.role).to_lowercase(), point.edge, point.data_slew, point.clock_slew)
}

#[test]
fn a_run_restarted_from_the_settled_state_lands_on_the_full_runs_lattice_point() {
    let mut dfrbp = sample("sg13g2_dfrbp_1");
    let point = ConstraintPoint { role: Role::Hold, edge: crate::cell::Edge::Rise, data_slew: 0.0186, clock_slew: 0.0186 };
    let restarted = search(&mut dfrbp, &[point], Settings::restarted(Tolerance::Constraint, RESOLUTION, None), "restarted", "restart_hold");
    let full = search(&mut dfrbp, &[point], Settings::full(Tolerance::Constraint, RESOLUTION), "full", "restart_hold");
    same_lattice_point(&point, restarted[0], full[0]).unwrap();
}

/// Every bench of both sample cells at typ, both data edges, at the first slews and at
/// the slowest data slew, each search started from the committed value. Runs that end
/// at their verdict must land on the full-length lattice point. Restarted runs must
/// too, or stand on signoff/pending under their restart key, and a listed point that
/// no longer misses fails. It takes about 45 s on two cores.
#[test]
fn shortened_searches_land_on_the_full_length_lattice_points_or_stand_on_the_pending_list() {
    let pending: Vec<String> = crate::meta::second_sim::pending_rows().into_iter().map(|(key, _)| key).filter(|key| key.starts_with("restart:constraint:")).collect();
    let mut failures = Vec::new();
    let mut listed = Vec::new();
    for name in ["sg13g2_dfrbp_1", "sg13g2_dlhq_1"] {
        let mut cell = sample(name);
        let mut points = Vec::new();
        for role in [Role::Setup, Role::Hold] {
            for edge in EDGES {
                for data_slew in [0.0186, 2.5074] {
                    points.push(ConstraintPoint { role, edge, data_slew, clock_slew: 0.0186 });
                }
            }
        }
        let verdict = cell.verdict.clone();
        let full = search(&mut cell, &points, Settings::full(Tolerance::Constraint, RESOLUTION), "full", &format!("shortened_{name}"));
        let early = search(&mut cell, &points, Settings::early(Tolerance::Constraint, RESOLUTION, Some(&verdict)), "early", &format!("shortened_{name}"));
        let restarted = search(&mut cell, &points, Settings::restarted(Tolerance::Constraint, RESOLUTION, None), "restarted", &format!("shortened_{name}"));
        for (index, point) in points.iter().enumerate() {
            if let Err(err) = same_lattice_point(point, early[index], full[index]) {
                failures.push(format!("{name}, ended at the verdict: {err}"));
            }
            let key = restart_key(name, point);
            match (same_lattice_point(point, restarted[index], full[index]), pending.contains(&key)) {
                (Err(err), false) => failures.push(format!("{name}, restarted: {err}, and {key} is not on signoff/pending")),
                (Ok(()), true) => failures.push(format!("{key} stands on signoff/pending but restarted runs now land on the full-length lattice point")),
                (Err(_), true) => listed.push(key),
                (Ok(()), false) => {}
            }
        }
    }
    println!("restarted misses on signoff/pending: {listed:?}");
    assert!(failures.is_empty(), "{}", failures.join("\n"));
}

#[test]
fn a_start_up_state_with_one_node_missing_fails_naming_it() {
    let sample = sample("sg13g2_dfrbp_1");
    let bench = constraint_bench(&sample.cell, &sample.corner, Role::Hold, crate::cell::Edge::Rise, sample.load, Tolerance::Constraint, History::shortest_fast()).unwrap().restarted();
    let line = bench.nominal_timeline(0.0186, 0.0186).unwrap();
    let dir = runs_dir("restart_missing_node");
    let mut live = Live::start(&sample.kit, &dir, &bench.constraint_deck(&line).unwrap()).unwrap();
    live.ask(&bench.startup()).unwrap();
    let complete = read_settled(&fs::read_to_string(dir.join(STATE_FILE)).unwrap(), bench.quiet()).unwrap();
    assert!(complete.nodes.contains_key("x0.net9") && complete.nodes.contains_key("q_0"), "{:?}", complete.nodes.keys());
    assert!(complete.nodes.keys().all(|n| !n.contains('#')));

    let mut missing = Settled { nodes: complete.nodes.clone() };
    missing.nodes.remove("x0.net9");
    fs::write(dir.join(RESTART_DECK), bench.restart_deck(&line, &missing).unwrap()).unwrap();
    live.ask(&format!("source {RESTART_DECK}")).unwrap();
    live.ask(&bench.trial(&line, line.settled).unwrap()).unwrap();
    let err = check_restart(live.last_text(), &missing).unwrap_err().to_string();
    assert!(err.contains("x0.net9") && err.contains("no saved voltage"), "{err}");
}

/// A latch hold run in which PWL sources stand in for sg13g2_dlhq_1's Q and storage
/// nodes, X0 disturbed from `disturbed` on (none for a quiet run) and X1 the quiet
/// twin. The sources of the product's alters drive resistors.
fn stand_in_deck(disturbed: Option<f64>) -> String {
    let node = |name: &str, high: bool| {
        let (from, to) = if high { ("1.2", "0") } else { ("0", "1.2") };
        match disturbed {
            Some(t) => format!("V{name} {name} 0 PWL(0 {from} {t:e} {from} {:e} {to})\n", t + 30e-12),
            None => format!("V{name} {name} 0 {from}\n"),
        }
    };
    format!(
        "* stand-in for a latch hold run of sg13g2_dlhq_1
VGATE GATE 0 PWL(0 0 1e-9 0)
VD D 0 PWL(0 0 1e-9 0)
VD_twin D_twin 0 PWL(0 0 1e-9 0)
Rgate GATE 0 1k
Rd D 0 1k
Rtwin D_twin 0 1k
Vtimer timer 0 PWL(0 0 1e-6 1e3)
X0 Q_0 hit
X1 Q_1 quiet
.subckt hit q
{}{}{}.ends
.subckt quiet q
Vq q 0 1.2
Vqint qint 0 1.2
Vqint_b qint_b 0 0
.ends
.control
set csnumprec=15
.endc
.end
",
        node("q", true),
        node("qint", true),
        node("qint_b", false)
    )
}

#[test]
fn a_latch_hold_disturbed_after_the_closing_edge_is_judged_failing_with_runs_ending_at_their_verdict() {
    let dlhq = sample("sg13g2_dlhq_1");
    let bench = constraint_bench(&dlhq.cell, &dlhq.corner, Role::Hold, crate::cell::Edge::Fall, dlhq.load, Tolerance::Constraint, History::shortest_fast()).unwrap().ending(&dlhq.verdict);
    let line = bench.timeline(0.0186, 0.0186).unwrap();
    // D crosses 120 ps before the closing edge's crossing and reaches Q 176 ps later
    let offset = -120e-12;
    let reaches_q = line.clock_cross() + offset + 176e-12;
    let earliest = bench.earliest_end(&line, offset).unwrap().unwrap();
    assert!(earliest > reaches_q + 30e-12, "the stop rule allows an end at {earliest:e} s, before Q is reached at {reaches_q:e} s");

    let limit = super::bench::DISTURBANCE * dlhq.corner.vdd();
    let mut results = Vec::new();
    for (name, disturbed) in [("stand_in_disturbed", Some(reaches_q)), ("stand_in_quiet", None)] {
        let mut live = Live::start(&dlhq.kit, &runs_dir(name), &stand_in_deck(disturbed)).unwrap();
        let output = live.ask(&bench.trial(&line, offset).unwrap()).unwrap();
        let measured = bench.read_trial(&line, offset, &output).unwrap().measured.unwrap();
        let end = bench.run_end(&line, offset, &output).unwrap();
        results.push((measured, end));
    }
    let [(disturbed, disturbed_end), (quiet, quiet_end)] = results[..] else { panic!("two runs") };
    assert!(disturbed > limit, "a disturbance of {disturbed} V passes against {limit} V");
    assert!(disturbed_end > reaches_q + 30e-12, "the disturbed run ended at {disturbed_end:e} s");
    // the quiet run ends at its verdict, well before the stop time
    assert!(quiet <= limit && quiet_end < earliest + 25e-12 && quiet_end < line.stop() - 100e-12, "quiet run: {quiet} V, ended at {quiet_end:e} s");
}
