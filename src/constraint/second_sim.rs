//! The written T_MW against a hand sum, and setup and hold against a plain deck.

use super::bench::{ConstraintPoint, Tolerance};
use super::search::RESOLUTION;
use super::gate::read_library_file;
use super::history;
use super::{prior_tables, run_points, ConstraintPoints, Prior, Settings};
use crate::arc::Role;
use crate::cell::{load_cells, Edge};
use crate::corner::load_corners;
use crate::kit::{Kit, KIT_NAME};
use crate::meta::second_sim::{root, written};
use crate::session::tests::plain_ngspice;

#[test]
fn t_mw_is_the_sum_of_the_written_setup_and_hold() {
    for edge in ["rise", "fall"] {
        let row = written(edge);
        let (setup, hold, window) = (row.t_setup.expect("t_setup"), row.t_hold.expect("t_hold"), row.t_mw.expect("T_MW"));
        assert!((setup + hold - window).abs() < 1e-18, "{edge}: {setup:e} + {hold:e} against {window:e}");
        assert!(window > 0.0 && setup.abs() < 1e-9 && hold.abs() < 1e-9, "{edge}: T_MW {window:e} s from {setup:e} and {hold:e}");
    }
}

/// Clock to Q of three flip-flops sharing reset and clock, each with its own data:
/// D settled 1 ns before the capture, D at `setup` before the clock's 50 % point,
/// and D at `short` before it. The same for hold with `hold` and `early` after the
/// clock, the old level settled beforehand. Ramps of 31 ps are 18.6 ps from 20 to
/// 80 %, the metastability bench's slew.
fn plain_constraint_deck(rising: bool, setup_role: bool, offsets: [f64; 3], load: f64) -> String {
    let vdd = 1.2;
    let ramp = 31e-12;
    let capture = 3e-9;
    let clock_mid = capture + ramp / 2.0;
    let level = |high: bool| if high { vdd } else { 0.0 };
    let mut data = Vec::new();
    for offset in offsets {
        // setup: the new level before the clock; hold: the old level, then the new after it
        let points = if setup_role {
            let start = clock_mid - offset - ramp / 2.0;
            format!("0 {} {start:e} {} {:e} {}", level(!rising), level(!rising), start + ramp, level(rising))
        } else {
            let start = clock_mid + offset - ramp / 2.0;
            format!("0 {} 1.5e-9 {} 1.531e-9 {} {start:e} {} {:e} {}", level(rising), level(rising), level(!rising), level(!rising), start + ramp, level(rising))
        };
        data.push(points);
    }
    format!(
        "* plain setup and hold check of sg13g2_dfrbp_1
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.options reltol=1e-4
Vvdd VDD 0 {vdd}
Vvss VSS 0 0
Vreset RESET_B 0 PWL(0 0 0.2n 0 0.231n {vdd})
Vclk CLK 0 PWL(0 0 0.6n 0 0.631n {vdd} 0.9n {vdd} 0.931n 0 {capture:e} 0 {:e} {vdd})
Vd1 D1 0 PWL({})
Vd2 D2 0 PWL({})
Vd3 D3 0 PWL({})
X1 Q1 QN1 CLK D1 RESET_B VDD VSS sg13g2_dfrbp_1
X2 Q2 QN2 CLK D2 RESET_B VDD VSS sg13g2_dfrbp_1
X3 Q3 QN3 CLK D3 RESET_B VDD VSS sg13g2_dfrbp_1
C1 Q1 0 {load:e}
C2 Q2 0 {load:e}
C3 Q3 0 {load:e}
.control
set num_threads=1
set csnumprec=15
tran 1p 5n
meas tran m_q1 when v(q1)=0.6 cross=last
meas tran m_q2 when v(q2)=0.6 cross=last
meas tran m_end3 find v(q3) at=4.99n
echo \"plain_settled = $&m_q1\"
echo \"plain_at = $&m_q2\"
echo \"plain_short_end = $&m_end3\"
if m_end3 > 0.6
  meas tran m_q3 when v(q3)=0.6 cross=last
  echo \"plain_short = $&m_q3\"
end
.endc
.end
",
        capture + ramp,
        data[0],
        data[1],
        data[2],
    )
}

/// Q's crossings of the plain deck after the clock's 50 % point, s.
fn plain_run(name: &str, deck: &str) -> (f64, f64, Option<f64>, f64) {
    let kit = crate::kit::Kit::open(None, crate::kit::KIT_NAME).expect("kit");
    let log = plain_ngspice(&kit, &root().join("build/runs/tests").join(name), deck);
    let value = |key: &str| -> Option<f64> {
        log.lines().find_map(|l| l.strip_prefix(&format!("{key} = ")).map(|v| v.trim().parse::<f64>().expect("a number")))
    };
    let clock_mid = 3e-9 + 31e-12 / 2.0;
    let settled = value("plain_settled").expect("settled crossing") - clock_mid;
    let at = value("plain_at").expect("crossing at the written value") - clock_mid;
    let short = value("plain_short").map(|t| t - clock_mid);
    (settled, at, short, value("plain_short_end").expect("final level"))
}

#[test]
fn setup_holds_at_its_written_value_and_not_thirty_percent_short_of_it() {
    let row = written("rise");
    let setup = row.t_setup.expect("t_setup");
    let (nominal, at, short, _) = plain_run("plain_setup", &plain_constraint_deck(true, true, [1e-9 + 31e-12, setup, 0.7 * setup], row.cload));
    // t_setup is the least passing offset to 0.1 ps; the plain deck may differ by a few tenths
    assert!(at <= 1.1 * nominal + 0.5e-12, "at t_setup {:e} s: clock to Q {at:e} s against nominal {nominal:e} s", setup);
    assert!(short.is_none_or(|t| t > 1.1 * nominal), "at 0.7 t_setup: clock to Q {short:?} against nominal {nominal:e} s");
}

#[test]
fn hold_holds_at_its_written_value_and_not_thirty_percent_short_of_it() {
    let row = written("rise");
    let hold = row.t_hold.expect("t_hold");
    let early = hold - 0.3 * hold.abs();
    let (nominal, at, short, _) = plain_run("plain_hold", &plain_constraint_deck(true, false, [1e-9, hold, early], row.cload));
    assert!(at <= 1.1 * nominal + 0.5e-12, "at t_hold {hold:e} s: clock to Q {at:e} s against nominal {nominal:e} s");
    assert!(short.is_none_or(|t| t > 1.1 * nominal), "at {early:e} s: clock to Q {short:?} against nominal {nominal:e} s");
}

/// Load of the latch checks, F, about four times sg13g2_dlhq_1's D capacitance.
const LATCH_LOAD: f64 = 9e-15;

/// One point of sg13g2_dlhq_1 at typ at the first slews of the index, searched by resfit, s.
fn dlhq_search(role: Role, edge: Edge, tolerance: Tolerance, name: &str) -> f64 {
    let kit = Kit::open(None, KIT_NAME).expect("kit");
    let cells = load_cells(&root(), &kit, &["sg13g2_dlhq_1".to_string()]).expect("cell");
    let (corners, _) = load_corners(&root(), &kit, &["typ".to_string()]).expect("corner");
    let point = ConstraintPoint { role, edge, data_slew: 0.0186, clock_slew: 0.0186 };
    let mut points = ConstraintPoints::default();
    let runs = root().join("build/runs/tests").join(name);
    let histories = history::committed(&root(), "sg13g2_dlhq_1", "typ", false).expect("committed histories");
    let found = run_points(&kit, &cells[0], &corners[0], LATCH_LOAD, Settings::full(tolerance, RESOLUTION), &histories, &[point], &mut points, "check", &runs, 1).expect("search");
    found[0].value
}

/// sg13g2_dlhq_1 with GATE open from the start and falling at 3 ns, and one
/// instance for each D waveform. Ramps of 31 ps are 18.6 ps from 20 to 80 %.
fn plain_latch_deck(title: &str, data: &[String], measures: &str) -> String {
    let capture = 3e-9;
    let mut sources = String::new();
    for (number, points) in data.iter().enumerate() {
        let n = number + 1;
        sources.push_str(&format!("Vd{n} D{n} 0 PWL({points})\nX{n} Q{n} D{n} GATE VDD VSS sg13g2_dlhq_1\nC{n} Q{n} 0 {LATCH_LOAD:e}\n"));
    }
    format!(
        "* {title}
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.options reltol=1e-4
Vvdd VDD 0 1.2
Vvss VSS 0 0
Vgate GATE 0 PWL(0 1.2 {capture:e} 1.2 {:e} 0)
{sources}.control
set num_threads=1
set csnumprec=15
tran 1p 5n
{measures}.endc
.end
",
        capture + 31e-12
    )
}

/// The value printed as `key = value`, if any.
fn printed(log: &str, key: &str) -> Option<f64> {
    log.lines().find_map(|l| l.strip_prefix(&format!("{key} = ")).map(|v| v.trim().parse::<f64>().expect("a number")))
}

#[test]
fn latch_setup_holds_at_its_found_value_in_a_plain_deck_and_not_three_picoseconds_short() {
    let setup = dlhq_search(Role::Setup, Edge::Rise, Tolerance::Constraint, "latch_setup_search");
    let (ramp, gate_mid) = (31e-12, 3e-9 + 31e-12 / 2.0);
    // D rises from 0 with its 50 % point `offset` before GATE's; settled ends 1 ns before GATE starts to fall
    let offsets = [1e-9 + ramp, setup, setup - 3e-12];
    let starts: Vec<f64> = offsets.iter().map(|offset| gate_mid - offset - ramp / 2.0).collect();
    let data: Vec<String> = starts.iter().map(|start| format!("0 0 {start:e} 0 {:e} 1.2", start + ramp)).collect();
    let mut measures = String::new();
    for n in 1..=3 {
        measures.push_str(&format!("meas tran m_end{n} find v(q{n}) at=4.99n\necho \"end{n} = $&m_end{n}\"\nif m_end{n} > 0.6\n  meas tran m_q{n} when v(q{n})=0.6 cross=last\n  echo \"q{n} = $&m_q{n}\"\nend\n"));
    }
    let kit = Kit::open(None, KIT_NAME).expect("kit");
    let log = plain_ngspice(&kit, &root().join("build/runs/tests/plain_latch_setup"), &plain_latch_deck("plain setup check of sg13g2_dlhq_1", &data, &measures));
    let data_to_q = |n: usize| printed(&log, &format!("q{n}")).map(|t| t - (gate_mid - offsets[n - 1]));
    let nominal = data_to_q(1).expect("the settled run follows D");
    let at = data_to_q(2).expect("Q follows D at the found setup");
    let short = data_to_q(3);
    // the found setup is the least passing offset to 0.1 ps; the plain deck may differ by a few tenths
    assert!(at <= 1.1 * nominal + 0.5e-12, "at setup {setup:e} s: D to Q {at:e} s against nominal {nominal:e} s");
    assert!(short.is_none_or(|t| t > 1.1 * nominal), "3 ps short of setup: D to Q {short:?} against nominal {nominal:e} s");
    assert!(setup > 0.0 && setup < 1e-9, "setup {setup:e} s");
}

/// Disturbance of the plain deck at hold + 0.5 ps, hold - 3 ps and hold, V, with
/// D high before it falls `offset` after GATE's 50 % point. D is high from the
/// operating point on, or rises from 0 at `rises` where one is given. A fourth
/// instance's D takes the same old level and never the fall, and each node is
/// measured against it.
fn plain_hold(hold: f64, rises: Option<f64>, name: &str) -> [f64; 3] {
    let (ramp, gate_mid) = (31e-12, 3e-9 + 31e-12 / 2.0);
    let offsets = [hold + 0.5e-12, hold - 3e-12, hold];
    let starts: Vec<f64> = offsets.iter().map(|offset| gate_mid + offset - ramp / 2.0).collect();
    let old = match rises {
        Some(t) => format!("0 0 {t:e} 0 {:e} 1.2", t + ramp),
        None => "0 1.2".to_string(),
    };
    let mut data: Vec<String> = starts.iter().map(|start| format!("{old} {start:e} 1.2 {:e} 0", start + ramp)).collect();
    data.push(old.clone());
    let mut measures = String::new();
    for (n, start) in (1..=3).zip(&starts) {
        measures.push_str(&format!("meas tran m_q{n}_at find v(q{n}) at={start:e}\necho \"q{n}_at = $&m_q{n}_at\"\n"));
        for (node, twin) in [(format!("q{n}"), "q4".to_string()), (format!("x{n}.qint"), "x4.qint".to_string()), (format!("x{n}.qint_b"), "x4.qint_b".to_string())] {
            let key = node.replace('.', "_");
            measures.push_str(&format!(
                "let d_{key} = v({node}) - v({twin})\nmeas tran m_{key}_max max d_{key} from={start:e} to=5n\nmeas tran m_{key}_min min d_{key} from={start:e} to=5n\necho \"{key}_max = $&m_{key}_max\"\necho \"{key}_min = $&m_{key}_min\"\n"
            ));
        }
    }
    let kit = Kit::open(None, KIT_NAME).expect("kit");
    let log = plain_ngspice(&kit, &root().join("build/runs/tests").join(name), &plain_latch_deck("plain hold check of sg13g2_dlhq_1", &data, &measures));
    let q_start = printed(&log, "q1_at").expect("Q at the start of the ramp");
    assert!(q_start > 1.1, "Q holds the high level where D starts to fall: {q_start} V");
    [1, 2, 3].map(|n| {
        let mut worst: f64 = 0.0;
        for key in [format!("q{n}"), format!("x{n}_qint"), format!("x{n}_qint_b")] {
            let value = |part: &str| printed(&log, &format!("{key}_{part}")).unwrap_or_else(|| panic!("{key}_{part} missing"));
            worst = worst.max(value("max").abs()).max(value("min").abs());
        }
        worst
    })
}

// The found hold is the least passing lattice point of resfit's runs, and a plain
// deck's own time steps may move that boundary by a few tenths of a picosecond,
// so the plain deck is judged half a picosecond past it.

#[test]
fn latch_hold_holds_half_a_picosecond_past_its_found_value_with_d_settled_from_the_operating_point() {
    let hold = dlhq_search(Role::Hold, Edge::Fall, Tolerance::Constraint, "latch_hold_search");
    let [past, short, at] = plain_hold(hold, None, "plain_latch_hold");
    assert!(past <= 0.12, "0.5 ps past hold {hold:e} s: disturbance {past} V (at the found hold {at} V)");
    assert!(short > 0.12, "3 ps short of hold {hold:e} s: disturbance {short} V");
    assert!(hold.abs() < 1e-9, "hold {hold:e} s");
}

#[test]
fn latch_hold_holds_half_a_picosecond_past_its_found_value_with_d_moved_to_the_old_level_beforehand() {
    let hold = dlhq_search(Role::Hold, Edge::Fall, Tolerance::Constraint, "latch_hold_search_moved");
    // D reaches the old level about as long before GATE falls as on resfit's bench
    let [past, short, at] = plain_hold(hold, Some(1.869e-9), "plain_latch_hold_moved");
    assert!(past <= 0.12, "0.5 ps past hold {hold:e} s: disturbance {past} V (at the found hold {at} V)");
    assert!(short > 0.12, "3 ps short of hold {hold:e} s: disturbance {short} V");
}

/// The committed constraint tables of a cell at typ, s.
fn written_tables(cell: &str) -> Prior {
    let kit = Kit::open(None, KIT_NAME).expect("kit");
    let cells = load_cells(&root(), &kit, &[cell.to_string()]).expect("cell");
    let (corners, _) = load_corners(&root(), &kit, &["typ".to_string()]).expect("corner");
    let library = read_library_file(&root().join(format!("liberty/typ/{cell}.lib"))).expect("committed library");
    prior_tables(&cells[0], &corners[0], &library).expect("written tables")
}

/// One grid point of a committed constraint table at typ, s.
pub(super) fn written_constraint(cell: &str, role: Role, edge: Edge, data_slew: f64, clock_slew: f64) -> f64 {
    let prior = written_tables(cell);
    let (index_1, index_2, values) = &prior[&(role, edge)];
    let row = index_1.iter().position(|d| *d == data_slew).unwrap_or_else(|| panic!("D slew {data_slew} is not on the {role:?} index of {cell}"));
    let column = index_2.iter().position(|c| *c == clock_slew).unwrap_or_else(|| panic!("clock slew {clock_slew} is not on the {role:?} index of {cell}"));
    values[row][column]
}

/// The history of D in a plain deck: how long D has been quiet at the old level
/// before the clock ramp starts, s, with the full time of its earlier move, or D
/// quiet from the operating point on.
#[derive(Debug, Clone, Copy)]
enum PlainHistory {
    Quiet { quiet: f64, earlier_ramp: f64 },
    Operating,
}

/// The chosen history of the rising D hold table of sg13g2_dfrbp_1 at typ, as a
/// plain deck places it at a point of D slew `data_slew`. The shortest quiet time
/// is 1.1 ns, or 0.5 ns plus half of the D ramp where that is longer.
fn chosen_hold_history(data_slew: f64) -> PlainHistory {
    let histories = history::committed(&root(), "sg13g2_dfrbp_1", "typ", false).expect("committed histories");
    let chosen = histories.of(Role::Hold, Edge::Rise).expect("hold of rising D");
    assert_eq!(chosen.len(), 1, "the plain deck takes one history, not {chosen:?}");
    let full = |slew: f64| slew * 1e-9 / 0.6;
    let earlier_ramp = match chosen[0].earlier {
        history::Earlier::Fastest => full(0.0186),
        history::Earlier::Own => full(data_slew),
        history::Earlier::Still => panic!("a flip-flop's hold has no history without an earlier move, but {} is chosen", chosen[0]),
    };
    match chosen[0].quiet {
        history::Quiet::Operating => PlainHistory::Operating,
        history::Quiet::Shortest => PlainHistory::Quiet { quiet: (1.1e-9f64).max(0.5e-9 + full(data_slew) / 2.0), earlier_ramp },
        history::Quiet::Time(quiet) => PlainHistory::Quiet { quiet, earlier_ramp },
    }
}

/// Hold of rising D on sg13g2_dfrbp_1 at typ at one pair of slews, bisected inside
/// one ngspice run. Under a history of quiet time q, the reset is released at
/// 0.2 ns, Q is set high by a capture at 0.6 ns, CLK is low again at 0.9 ns, D
/// falls to the old level from 1.231 ns over the earlier ramp, and the clock ramp
/// starts q after D reaches it. From the operating point there is no reset pulse
/// and no earlier capture, and the slave loop starts with Q high. The nominal has
/// the same history and D's swept edge at the kit's first slew, rising as the run
/// stops. The offsets `low` and `high` are run first and must fail and pass, then
/// the bracket is halved `halvings` times.
fn plain_hold_bisection(data_slew: f64, clock_slew: f64, history: PlainHistory, (low, high): (f64, f64), halvings: usize, load: f64) -> String {
    let full = |slew: f64| slew * 1e-9 / 0.6;
    let (data_ramp, clock_ramp, fast) = (full(data_slew), full(clock_slew), full(0.0186));
    let (capture, old, reset, first_capture) = match history {
        PlainHistory::Quiet { quiet, earlier_ramp } => (
            1.231e-9 + earlier_ramp + quiet,
            format!("0 1.2 1.231n 1.2 {:e} 0", 1.231e-9 + earlier_ramp),
            "0 0 0.2n 0 0.231n 1.2".to_string(),
            "0.6n 0 0.631n 1.2 0.9n 1.2 0.931n 0 ".to_string(),
        ),
        PlainHistory::Operating => (1.231e-9 + 1.1e-9 + data_ramp, "0 0".to_string(), "0 1.2".to_string(), String::new()),
    };
    let initial = match history {
        PlainHistory::Operating => ".ic v(x1.net5)=1.2 v(x1.net2)=0\n",
        _ => "",
    };
    let cross = capture + clock_ramp / 2.0;
    let stop = capture + clock_ramp + 1.5e-9;
    let clock = format!("0 0 {first_capture}{capture:e} 0 {:e} 1.2", capture + clock_ramp);

    // one run with D crossing 0.6 V `offset` after CLK does, which sets `pass`
    let run = |offset: &str| {
        format!(
            "destroy all
let start = {cross:e} + {offset} - {:e}
let finish = start + {data_ramp:e}
alter @vd[pwl] = [ {old} $&start 0 $&finish 1.2 ]
tran 10p {stop:e}
meas tran m_end find v(q) at={:e}
let tcq = 0
let pass = 0
if m_end < 0.6
  meas tran m_tq when v(q)=0.6 cross=last
  let tcq = m_tq - {cross:e}
  if tcq <= $limit
    let pass = 1
  end
end
echo \"run = {offset} $&tcq $&pass\"
",
            data_ramp / 2.0,
            stop - 1e-12
        )
    };
    format!(
        "* plain hold of rising D on sg13g2_dfrbp_1, D {data_slew} ns and CLK {clock_slew} ns from 20 to 80 %
.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.temp 25
.options reltol=1e-4 chgtol=1e-18 trtol=3
Vvdd VDD 0 1.2
Vvss VSS 0 0
Vreset RESET_B 0 PWL({reset})
Vclk CLK 0 PWL({clock})
Vd D 0 PWL({old} {stop:e} 0 {:e} 1.2)
X1 Q Q_N CLK D RESET_B VDD VSS sg13g2_dfrbp_1
Cq Q 0 {load:e}
* Q_N unloaded, as on the bench
{initial}.control
set num_threads=1
set csnumprec=15
save v(q)
tran 10p {stop:e}
meas tran m_end find v(q) at={:e}
meas tran m_tq when v(q)=0.6 cross=last
let nominal = m_tq - {cross:e}
echo \"nominal_end = $&m_end\"
echo \"nominal = $&nominal\"
let limit = 1.1 * nominal
set limit = \"$&limit\"
set low = {low:e}
set high = {high:e}
{}echo \"low_passes = $&pass\"
{}echo \"high_passes = $&pass\"
repeat {halvings}
let mid = ($low + $high) / 2
set mid = \"$&mid\"
{}if pass = 1
  set high = \"$mid\"
else
  set low = \"$mid\"
end
end
echo \"low = $low\"
echo \"high = $high\"
.endc
.end
",
        stop + fast,
        stop - 1e-12,
        run("$low"),
        run("$high"),
        run("$mid"),
    )
}

/// Bisects the plain hold deck of sg13g2_dfrbp_1 at one point under the table's
/// chosen history, from `spread` either side of `hold`, and asks for its passing
/// end to lie within `bound` of it.
fn plain_hold_within(name: &str, (data_slew, clock_slew): (f64, f64), hold: f64, spread: f64, halvings: usize, bound: f64) {
    let deck = plain_hold_bisection(data_slew, clock_slew, chosen_hold_history(data_slew), (hold - spread, hold + spread), halvings, written("rise").cload);
    let kit = Kit::open(None, KIT_NAME).expect("kit");
    let log = plain_ngspice(&kit, &root().join("build/runs/tests").join(name), &deck);
    assert!(printed(&log, "nominal_end").expect("Q at the end of the nominal run") < 0.6, "the nominal run did not capture the low level");
    let nominal = printed(&log, "nominal").expect("nominal clock to Q");
    let runs: Vec<Vec<f64>> = log
        .lines()
        .filter_map(|l| l.strip_prefix("run = "))
        .map(|l| l.split_whitespace().map(|v| v.parse::<f64>().expect("a number")).collect())
        .collect();
    assert!(runs.len() == halvings + 2 && runs.iter().all(|r| r.len() == 3), "two ends and {halvings} halvings expected: {runs:?}");
    assert_eq!(printed(&log, "low_passes"), Some(0.0), "{spread:e} s short of {hold:e} s passes (nominal {nominal:e} s)");
    assert_eq!(printed(&log, "high_passes"), Some(1.0), "{spread:e} s past {hold:e} s fails (nominal {nominal:e} s)");
    let (low, high) = (printed(&log, "low").expect("failing end"), printed(&log, "high").expect("passing end"));
    assert!(high > low && high - low <= 2.0 * spread / 2f64.powi(halvings as i32) * 1.001, "bracket {low:e} to {high:e} s");
    println!("plain deck at D {data_slew} ns, CLK {clock_slew} ns: hold {:.2} ps (nominal {:.3} ps), table {:.2} ps", high * 1e12, nominal * 1e12, hold * 1e12);
    assert!(
        (high - hold).abs() <= bound,
        "plain deck at D {data_slew} ns, CLK {clock_slew} ns: hold {:.2} ps (nominal {:.3} ps), table {:.2} ps, {:.2} ps apart",
        high * 1e12,
        nominal * 1e12,
        hold * 1e12,
        (high - hold) * 1e12
    );
}

// At D 2.1963 ns, then on the index, reltol 1e-4 with 10 ps steps gave this deck the
// same passing end as reltol 1e-5 with 1 ps steps (-266.15 ps), in about a fifth of the time.

/// At the slowest D slew inside the committed hold index, and the second CLK slew,
/// under the table's chosen history.
#[test]
fn hold_at_slow_data_lies_within_half_a_picosecond_of_the_written_value_in_a_plain_deck() {
    let index = written_tables("sg13g2_dfrbp_1")[&(Role::Hold, Edge::Rise)].0.clone();
    let (data_slew, clock_slew) = (index[index.len() - 2], 0.04971);
    assert!(data_slew > 2.0, "the slowest inner D slew is {data_slew} ns");
    let hold = written_constraint("sg13g2_dfrbp_1", Role::Hold, Edge::Rise, data_slew, clock_slew);
    plain_hold_within("plain_hold_slow_data", (data_slew, clock_slew), hold, 3e-12, 6, 0.5e-12);
}

/// At the review's slow D, fast CLK point off the grid, where the library of run
/// e46b180b27da-release-2026-12-21 wrote 2.85 ps less hold than a second bench
/// whose D had been quiet for about 4.5 ns after a fast edge.
#[test]
fn hold_at_the_slow_d_fast_clock_point_lies_within_two_picoseconds_of_the_bilinear_value_under_the_chosen_history() {
    let (data_slew, clock_slew) = (2.24789, 0.12038);
    let prior = written_tables("sg13g2_dfrbp_1");
    let (index_1, index_2, values) = &prior[&(Role::Hold, Edge::Rise)];
    assert!(!index_1.contains(&data_slew) && !index_2.contains(&clock_slew), "the point lies off the grid in both axes");
    let hold = crate::lookup::bilinear(index_1, index_2, values, data_slew, clock_slew).expect("bilinear value");
    plain_hold_within("plain_hold_slow_d_fast_clock", (data_slew, clock_slew), hold, 4e-12, 7, 2e-12);
}

/// One listed point of tests/cases/history_points.toml.
#[derive(Debug, serde::Deserialize)]
#[serde(deny_unknown_fields)]
struct ListedPoint {
    cell: String,
    corner: String,
    role: String,
    edge: Edge,
    history: String,
    data_slew: f64,
    clock_slew: f64,
}

#[derive(Debug, serde::Deserialize)]
#[serde(deny_unknown_fields)]
struct ListedPoints {
    point: Vec<ListedPoint>,
}

fn listed_points(text: &str) -> anyhow::Result<Vec<ListedPoint>> {
    let file: ListedPoints = toml::from_str(text)?;
    anyhow::ensure!(!file.point.is_empty(), "no point is listed");
    for point in &file.point {
        point.history.parse::<history::History>()?;
        anyhow::ensure!(matches!(point.role.as_str(), "setup" | "hold"), "unknown arc '{}'", point.role);
    }
    Ok(file.point)
}

#[test]
fn a_garbled_or_empty_point_list_fails() {
    let good = std::fs::read_to_string(root().join("tests/cases/history_points.toml")).expect("listed points");
    assert!(listed_points(&good).is_ok());
    for (from, to) in [("\"2ns still\"", "\"2ns quiet\""), ("role = \"setup\"", "role = \"removal\""), ("edge = \"fall\"", "edge = \"down\""), ("data_slew", "d_slew")] {
        assert!(listed_points(&good.replacen(from, to, 1)).is_err(), "{from} to {to}");
    }
    assert!(listed_points("").is_err());
}

/// Each listed point searched afresh under its history, from the written table's
/// bilinear value, against that value.
#[test]
fn listed_histories_lie_within_two_picoseconds_of_the_written_library() {
    use super::gate::BETWEEN_BOUND;
    use super::{point_key, search_points, Found};
    let text = std::fs::read_to_string(root().join("tests/cases/history_points.toml")).expect("listed points");
    let kit = Kit::open(None, KIT_NAME).expect("kit");
    let rows = crate::table::read_rows(&root().join("results/metastability.csv")).expect("committed table");
    let mut misses = Vec::new();
    for (number, listed) in listed_points(&text).expect("listed points").iter().enumerate() {
        let cells = load_cells(&root(), &kit, std::slice::from_ref(&listed.cell)).expect("cell");
        let (corners, _) = load_corners(&root(), &kit, std::slice::from_ref(&listed.corner)).expect("corner");
        let (cell, corner) = (&cells[0], &corners[0]);
        let load = rows.iter().find(|r| r.cell == listed.cell && r.corner == listed.corner && r.temp_c == corner.temp()).expect("a table row for the load").cload;
        let role = if listed.role == "setup" { Role::Setup } else { Role::Hold };
        let library = read_library_file(&root().join("liberty").join(&listed.corner).join(format!("{}.lib", listed.cell))).expect("written library");
        let prior = prior_tables(cell, corner, &library).expect("written tables");
        let (index_1, index_2, values) = &prior[&(role, listed.edge)];
        let table = crate::lookup::bilinear(index_1, index_2, values, listed.data_slew, listed.clock_slew).expect("bilinear value");
        let point = ConstraintPoint { role, edge: listed.edge, data_slew: listed.data_slew, clock_slew: listed.clock_slew };
        let mut guesses = ConstraintPoints::default();
        guesses.values.insert(point_key(&point), Found { value: table, runs: 0, nominal: f64::NAN });
        let runs = root().join("build/runs/tests/history_points").join(number.to_string());
        let history = listed.history.parse().expect("history");
        let found = search_points(&kit, cell, corner, load, Settings::full(Tolerance::Constraint, RESOLUTION), &[(point, history)], &mut guesses, "listed", &runs, 1).expect("search");
        let (value, error) = (found[0].value, found[0].value - table);
        println!("{} {} {} of D {} under {} at {} / {}: searched {:.2} ps, table {:.2} ps, {:+.2} ps", listed.cell, listed.corner, listed.role, listed.edge, listed.history, listed.data_slew, listed.clock_slew, value * 1e12, table * 1e12, error * 1e12);
        if error.abs() > BETWEEN_BOUND {
            misses.push(format!("{} {} of D {} under {} at {} / {}: {:+.2} ps", listed.cell, listed.role, listed.edge, listed.history, listed.data_slew, listed.clock_slew, error * 1e12));
        }
    }
    assert!(misses.is_empty(), "past {} ps of the written library: {misses:?}", BETWEEN_BOUND * 1e12);
}

