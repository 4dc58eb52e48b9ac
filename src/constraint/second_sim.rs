//! The written T_MW against a hand sum, and setup and hold against a plain deck.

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
