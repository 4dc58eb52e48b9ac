Design review
=============

``resfit`` finds the balance point of each sequential cell, sweeps the data edge on both sides of it in ngspice, takes τ from the storage nodes and each side's window from Q's last crossing. The findings below come from two reviews of that design, and each row gives what we do about it and the test or run that covers it. A part that is not built yet is marked so, with the key of its row on signoff/pending.

First review
------------

The findings of "Design review of the architecture, first round", in its numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 1
     - ngspice prints a substituted parameter with six significant digits. An offset added to an edge time near 93 ps then moves in steps of 1e-16 s, and t_CQ stays flat below that. A fit over the flat tail gives a low τ.
     - high
     - The corner times of the data edge's PWL source are set with ``alter @vdata[pwl]`` from numbers printed at full double precision, so no offset passes through parameter substitution. A probe showed that a positive td on the PWL source adds a breakpoint near t = 0 and moves the numerical balance point by several fs, so td is not used. The bisection runs 50 halvings, from 1.3 ns to about 1.2e-24 s, a few ulps of the edge time. The sweep reaches 1e-23 s, the floor is then measured on the captured side of the sweep (runs that resolve to the wrong side lift it above themselves), and the fit starts ten times above it.
     - ``meta::bench::tests::offset_of_1e17_survives_the_control_script`` and ``meta::second_sim::offsets_of_1e17_give_distinct_decks_and_results`` (t_b − 1e-17 s and t_b − 2e-17 s differ by τ ln 2). The floor of every row is printed in reports/typ.md.
   * - 2
     - A latch with settled data passes D to Q long before the closing edge, so no Q crossing follows that edge. The nominal delay and the end of the fit region are undefined.
     - high
     - The nominal of a latch is the transparent D to Q delay t_DQ with data settled 1 ns before the closing edge. Its run must show exactly one Q crossing after the data edge and before the closing edge. t_CQ counts from the closing edge, a run whose Q crossed before that edge enters no fit, and the windows are referred to t_DQ.
     - ``meta::second_sim::latch_nominal_crosses_once_before_the_closing_edge`` (sg13g2_dlhq_1 at typ, D falling 1 ns early: one crossing, t_DQ as written) and ``meta::second_sim::latch_resolves_after_the_closing_edge_near_balance``; ``meta::analysis::tests::latch_nominal_is_the_one_crossing_before_the_closing_edge`` for a second crossing, a late one and none.
   * - 3
     - The closing edge of sg13g2_dllrq_1 (GATE_N rising) never moves Q, so a delay arc on that edge has nothing to measure.
     - high
     - Latches get the opening-edge arc (``rising_edge`` on GATE, ``falling_edge`` on GATE_N) and the D to Q ``combinational`` arc on the kit's 7 by 7 index, refined like the flip-flop's. RESET_B of sg13g2_dllrq_1 stays tied high, and its clear arc, recovery and removal stand on signoff/pending.
     - signoff's liberty and arcs checks on sg13g2_dlhq_1 in CI and on both latches in the release run.
   * - 4
     - After the reset pulse Q is 0, so a falling data edge captures the value already held and Q never crosses 50 percent.
     - high
     - The starting sequence in cells.toml applies the reset and then an earlier capture of the old data, so Q starts opposite to the new data on each edge.
     - ``meta::second_sim::falling_data_captured_ten_picoseconds_early_takes_q_from_1_to_0``: sg13g2_dfrbp_1 at typ, D falling 10 ps on the captured side of the written balance point, Q starts at 1 and crosses to 0.
   * - 5
     - The settling time of a chain left out the setup time of the middle stages and overstated the MTBF of a 3-stage chain about 39 times. At N = 1 or S ≤ 0 the formula gives figures with no meaning.
     - medium
     - T_W is referred to the nominal t_CQ. ``resfit mtbf`` gives each resolving stage its own settling time, T_C − t_CQ,nom − t_setup where no settling time is given, so a 3-stage chain pays the setup of its middle stage. N below 2, S ≤ 0, f_D = 0 and a duty cycle outside (0, 1) are errors.
     - ``mtbf::tests::two_and_three_stages_of_dfrbp_1_at_typ_by_hand`` (200 and 700 MHz at 50 % duty, and 1 GHz at 90 %, to 0.01 decades) and ``mtbf::tests::meaningless_chains_fail_with_a_clear_message``.
   * - 6
     - In sg13g2_dfrbp_1 the master loop drives net5 through the open pass gate into about 4.6 µm of gate. Lumping net5 in or leaving it out moves τ by +20 or −35 percent, past the 10 percent bound.
     - high
     - Not built yet (``plan:loop:tau_prediction``). τ will be the growing eigenvalue of every node reached from the storage nodes through an on switch, with coupling kept in the capacitance matrix.
     - The release transient with the slave loads present and with the pass gate forced off (``plan:loop:release_transient``), once built.
   * - 7
     - The device tables held L = 0.13 µm only, so the planted keeper of doubled length falls off the table and the predictor crashes, which counts as no catch.
     - medium
     - Not built yet (``plan:device:tables``). The tables will have an L axis from 0.13 to 0.26 µm.
     - The planted keeper fault (``plan:fault:keeper_length``), which must fail on the τ comparison and not on an error.
   * - 8
     - PSP gives zero current at V_DS = 0, so a logarithm along V_DS breaks in the first interval, where the fully-on devices of a keeper stack sit.
     - medium
     - Not built yet (``plan:device:tables``). Interpolation will be linear along V_DS and logarithmic only along V_GS below threshold.
     - sg13_lv_nmos at W = 0.42 µm, V_GS = 1.2 V and V_DS = 0.02 V against an operating point, once built.
   * - 9
     - The kit's 4 by 4 constraint index bends so much that bilinear midpoints miss by about 8 ps at typ and up to 18 ps at slow_hot, against a 2 ps bound.
     - high
     - Each axis of each arc is probed at 16 steps across every interval of the kit's index, along both outer lines of the other axis and for both data edges. The index holds the kit's points and the fewest probed positions between which linear interpolation meets every probe within 1 ps. The report of each corner gives the index each arc ends with, the worst probe miss it leaves and why each added point is needed.
     - ``resfit verify``: fresh searches at four points between the grid of every setup and hold table, against the bilinear value of the written table, within 2 ps. The index of release run 3c08bb94c913-release-2026-12-20 holds 1.8852 ns, so the review's point (1.885, 0.0186) ns is a grid point there, and the gate's point in the last D interval is (2.35185, 0.0186) ns. The index chosen by the bound (release run e46b180b27da-release-2026-12-21) leaves 1.8852 ns out of both arcs of sg13g2_dfrbp_1, and (1.8852, 0.0186) ns is then a probe on the first CLK line, which linear interpolation meets within 1 ps. ``constraint::knots::tests``, ``constraint::tests::a_probe_past_the_bound_adds_its_point_with_edge_and_line``.
   * - 10
     - The run count was understated about twofold, and one session per cell and corner runs over a thousand transients in a row on one core.
     - medium
     - Sessions are split per cell, corner, edge, temperature and task, and each loads its corner's models once.
     - ``.ci/run`` timed under ``taskset -c 0,1``, which must end within 60 minutes. The time of each stage, with the commit that was timed, is in reports/ci.md.
   * - 11
     - Tight tolerances cost about four times the run time of the defaults.
     - low
     - Metastability runs use reltol 1e-5. Delay runs keep the default reltol but set chgtol=1e-18 and trtol=3, because at the defaults ngspice stepped over 18 ps output edges. At three grid points they missed a 1 ps step run at reltol 1e-5 by up to 0.40 ps in delay and 1.95 ps in transition, not the 0.1 ps asked for. reltol 1e-4 with a 7 ps step meets 0.1 ps at about five times the cost, so the row stays pending (``plan:check:default_tolerance``). At the delay runs' settings, setup at the first grid point missed a tight run by 0.10 to 0.11 ps, so constraint runs take reltol 3e-4, which met it within 0.03 ps at about 1.4 times the cost.
     - ``delay::tests::clock_to_q_matches_a_plain_deck``. Every characterisation searches the first point of the rising setup table to 0.01 ps at both settings and fails when they differ by more than 0.1 ps; the report gives both values.

Second review
-------------

The cases of "Cases from a second review of the plan", in its numbering. Case 2 was checked by probe runs and held, case 5 is built for the flip-flops and the latches, and cases 1, 3 and 4 with the MTBF calculator. Case 3's settling times from OpenSTA wait for the synchronizer design (``plan:mtbf:settling_time``).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 1
     - The MTBF applies the master loop's τ to the whole cycle, but once CLK falls the slave loop holds the unresolved level and its own τ governs. With a slower slave the MTBF is overstated by many decades, and every held-out offset still passes because it resolves while CLK is high.
     - high
     - The slave loop has its own bench, whose clock falls while the master still hangs, and τ_slave is written beside τ. Duty is an input of the chain file. A stage's window follows the master's line up to t_high + d_Q and the slave's line after it, moved to the chain's clock by (t_high − t_fall)(1 − τ_slave/τ), so S_master/τ and S_slave/τ_slave both count. On sg13g2_dfrbp_1 at typ τ_slave is about 1.4 times τ (doc/method.md, section Slave loop).
     - ``meta::second_sim::a_stage_resolving_after_the_clock_falls_meets_the_calculators_slave_line``: two stages of sg13g2_dfrbp_1 in a plain deck, stage 1's Q against the calculator's slave line within half of τ_slave ln 2, and stage 2 taking the new data. ``meta::second_sim::a_later_fall_meets_the_moved_slave_line`` (outside the default run) checks the move to a clock falling 300 ps later.
   * - 2
     - With the clock in its hold state the loop has one balance point, and Q's level there is not mid-rail. This held: a probe run on sg13g2_dfrbp_1 at typ, with the master loop hanging (net4 ≈ 0.59 V, net6 ≈ 0.595 V), gave net5 ≈ 0.58 V, net1 ≈ 1.06 V and Q ≈ 0 V. For rising data the late event is on the captured side and Q never crosses on the missed side. For falling data the slave node net5 comes down slowly toward the hanging level, so Q holds at 1 for a while and then falls on its own. Its last crossing on the captured side follows ln|δ| only down to about 1e-17 s and settles near 1.4 ns below about 1e-21 s. On the missed side Q then returns late, as the case predicts, but only below about 2e-21 s, where just two unheld offsets lie above ten times the floor.
     - high
     - Both sides of balance are swept. τ is the common slope of the storage-node resolution time against ln|δ| on both sides. Each side's window comes from Q's last 50 percent crossing, late returns included, with τ held, over the longest run of offsets whose local slope stays within 10 percent of the loop's. T_W is the sum of the two windows, and a side with no late Q event has none. A side whose late events are too few to fit is written as unmodelled below the nearest offset above them that shows none, and the falling edge's missed window stays on the pending list (``plan:meta:sg13g2_dfrbp_1/typ/fall/missed_window``).
     - ``resfit verify``: held-out points on both sides, where a late Q event on a side written without a window fails unless the row marks it unmodelled.
   * - 3
     - The settling time that OpenSTA reports for a crossing never reaches the calculator, which forms S from T_C, t_CQ,nom and t_setup. Extra wire and load delay between stages then leaves S unchanged, and the printed MTBF is too high.
     - medium
     - The chain file carries each resolving stage's settling time (``settling_ps``), and the formula from T_C stays only for the estimate without one, which the printout labels. The OpenSTA script that reports the settling times is not written yet (``plan:mtbf:settling_time``).
     - ``mtbf::tests::a_settling_time_shorter_by_wire_delay_costs_its_share_of_tau_slave``: 300 ps less than the estimate at 500 MHz lowers the MTBF by 300 ps / (τ_slave ln 10) decades.
   * - 4
     - The calculator credits latch stages with whole cycles. Latches on a common GATE open and close together, and even on alternating phases a stage gets about half a cycle.
     - high
     - A flip-flop chain rejects a latch cell. A latch chain lists each stage's transparent phase, which must alternate, and each stage gets its hold phase, the time from its closing edge to the next stage's.
     - ``mtbf::tests::a_latch_pair_on_alternating_phases_gets_the_hold_phase_by_hand`` (sg13g2_dlhq_1 at 500 MHz and 30 % duty) and ``mtbf::tests::meaningless_chains_fail_with_a_clear_message`` (a latch in a flip-flop chain, a latch chain on one phase).
   * - 5
     - The hold criterion watches a delay that a hold failure does not change. A flip-flop that captures the old value correctly moves nothing, and a latch's old data reached Q long before the closing edge, so "no change" passes down to the search limit.
     - high
     - A flip-flop's hold bench starts with Q opposite to the old data and applies the pushout criterion to that capture. A latch's hold keeps Q and both storage nodes within 10 percent of the supply of a twin latch in the same deck whose D takes the same earlier moves and never the swept change, so that the closing edge's own kick on the storage nodes is not counted.
     - ``constraint::second_sim::hold_holds_at_its_written_value_and_not_thirty_percent_short_of_it`` on sg13g2_dfrbp_1 at typ, the two ``latch_hold_holds_half_a_picosecond_past_its_found_value`` plain decks on sg13g2_dlhq_1 (with the old level settled from the operating point and moved there beforehand), and signoff's arcs check at a grid point.

Review of the changed architecture
----------------------------------

The findings of "Design review of the changed architecture", in its numbering.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 12
     - Too few held-out points where the late returns of Q begin deep.
     - medium
     - The sweep takes ten magnitudes a decade over the last two decades above ten times the deepest offset. Where Q's late returns are too few in a row to fit, the side's window comes from the storage nodes, W = exp((c_res + d_Q − t_CQ,nom)/τ), with d_Q measured at the three deepest offsets that show the return. The gate judges such a window on t_res + d_Q and on Q wherever Q returns, and every side with a window needs three judged points in its fitted ranges.
     - ``resfit verify`` in CI, which judges five held-out points in the fitted range of the falling missed side of sg13g2_dfrbp_1 at typ. ``verify::tests::a_window_from_the_storage_nodes_is_judged_on_t_res_plus_d_q_and_on_q_by_the_worse``, ``meta::analysis::tests::a_window_from_the_storage_nodes_against_a_hand_calculation`` and ``no_window_from_the_storage_nodes_where_q_leads_them_or_returns_too_rarely``.
   * - 13
     - Stopping a transient at loop resolution cuts off Q's late return. On the falling missed side of sg13g2_dfrbp_1, Q returns at 1566 ps, after the loop has resolved.
     - high
     - A metastability run stops only once both storage nodes and Q lie within 10 percent of the rails of one state, and not before twice the nominal delay after the later of its data and clock ramps. The time condition reads a timer node, because a ``stop when time`` breakpoint moves the run's time steps.
     - ``meta::bench::tests::the_stop_waits_for_q_to_return_after_the_loop_resolves`` (canned waveforms, Q returning 1.53 ns after the capture event), the full-length bracket ends of every balance search, and the held-out gate, whose runs with the stop in place record Q's return at every judged offset of the falling missed side (1599.9 ps at 1.585e-21 s in release run d7530d896a64-release-2026-12-21). ``meta::second_sim::plain_deck_two_zeptoseconds_late_returns_q_on_the_written_line`` runs a plain deck at δ = 2e-21 s to 4.2 ns and finds Q's return at 1577.1 ps, 0.56 of the bound from the written line.
   * - 14
     - CI does not fit in 60 minutes with two cells at three corners.
     - high
     - The sample is sg13g2_dfrbp_1 and sg13g2_dlhq_1 at typ, and the other corners join when they are characterised (``plan:ci:sample``). Constraint searches in CI start from the committed values on the committed index. Each planted fault runs one cell, corner and data edge, and reuses the sample's runs wherever its decks are unchanged.
     - ``.ci/run`` timed under ``taskset -c 0,1`` with each issue that adds to CI, in reports/ci.md.
   * - 15
     - A secant on the storage-node difference cannot reach 15 runs.
     - medium
     - The balance search places its trials from the storage-node resolution times of the last two trials on each side, goes a little past each estimate so that the far end is replaced, halves the bracket after any placed trial that has not halved it by itself, and stops at a quarter of the deepest sweep offset. It took 30 to 40 runs an edge on both sample cells against 52.
     - ``meta::balance::tests`` (canned response with unequal sides and a wobble) and ``meta::second_sim::guarded_balance_lands_within_the_floor_of_fifty_halvings`` (outside the default run).
   * - 16
     - Window ranges judged at the wrong time when S is past the clock's high phase.
     - medium
     - Each side's window carries its stated ranges of t_CQ in the table, the report and the plot, each fitted, conservative (with its largest excess), unmodelled or without a late event, and the held-out gate judges every point by the claim of its range. The calculator takes the master's windows at min(t_CQ,nom + S, t_high + d_Q), judges the slave's line against the slave sweep's own stated ranges at the bench's equivalent time, and labels each loop's extrapolation in decades of its own τ. The per-corner table in reports/mtbf.md carries these labels beside each figure.
     - ``ranges::tests``, ``verify::tests::a_conservative_range_is_judged_one_way``, ``mtbf::tests::two_and_three_stages_of_dfrbp_1_at_typ_by_hand`` (200 and 700 MHz at 50 % duty) and ``mtbf::tests::extrapolation_is_counted_in_decades_of_the_loops_own_tau``.

Third review
------------

The findings of "Design review of the CI budget and the device half", in its numbering. The device half is not built yet, so its rules stand in the reasons of their pending rows.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 17
     - A constraint run stopped once Q has settled passes failing latch holds. On sg13g2_dlhq_1 at typ, D moving 120 ps before the kit's hold reaches Q some 56 ps after the closing edge, so the hold comes out short by up to the D to Q delay.
     - high
     - A constraint run stops only after the end of its later input ramp, plus the cell's slowest input-to-Q delay at that ramp's slew and the bench's load, plus ten times the cell's largest storage-node τ, and only once Q and both storage nodes lie within 10 percent of the rails of one state. The time condition reads a timer node, so a stopped run is the full-length run up to its end. A latch's hold watches Q and both storage nodes against the twin to the last point of the run. On every characterisation the first entry of each table line is searched again with full-length runs and must land on the same lattice point.
     - ``constraint::restart::a_latch_hold_disturbed_after_the_closing_edge_is_judged_failing_with_runs_ending_at_their_verdict`` (stand-in waveforms, disturbance 56 ps after the closing edge), ``constraint::bench::tests::runs_may_end_ten_tau_after_the_last_edge_has_reached_q``, ``constraint::restart::shortened_searches_land_on_the_full_length_lattice_points_or_stand_on_the_pending_list`` (16 points of both sample cells) and the full-length check of every characterisation, and the two ``latch_hold_holds_half_a_picosecond_past_its_found_value`` plain decks, which run 2 ns past the closing edge.
   * - 18
     - The device tables do not reach the biases of the loops they serve. The slave pass gate of sg13g2_dfrbp_1 sits at V_SB of about 0.6 V, the off input pass gate at V_GS = −V_b, and a width stepped with ``alter`` keeps the junction area of the first expansion.
     - high
     - Not built yet (``plan:device:tables``). V_SB will run from 0 to the supply and V_GS from −V_DD, and every W and L will be its own instance of the kit's subcircuit in one deck.
     - The device-table gate at a pass-gate and an off-switch bias, and c_jd at an unseen width against a fresh instance, once built.
   * - 19
     - The budget cannot reach its own target and leaves out the device half. By the rows of the architecture's Budgets section a cell and corner costs 3671 core-seconds in CI, and granting every lever its probe gain still leaves about 517 s on two cores before any setup or hold run.
     - medium
     - The budget counts only measured figures. ``resfit profile`` splits one run of each kind into start-up sequence, measured event and tail, and reports/ci.md holds that profile, the levers chosen by it with the runs and core-seconds of each step before and after, and the wall time of every CI stage on two cores with the commit that was timed. Runs are not restarted from a settled state, because restarted runs moved the balance point far past the floor and one latch setup by a lattice step (``plan:budget:restart``). The setup and hold index chosen by the bound holds 676 entries of sg13g2_dfrbp_1 at typ against 812 from halving, at 6979 runs against 6191 (run d5b86d885ee4-index_cmp-2026-12-20, "Metastability measurement", section Setup and hold). Every ngspice run is kept in a run cache under the hash of its deck, the commands sent before it, the kit's netlist, model files and .spiceinit and the ngspice version. The held-out gate renders the sweep's own set-aside sessions from the written row and the planted-fault copies take every run their patch leaves unchanged from the cache, so a faulty copy only rebuilds ``resfit`` and analyses again. That brought the latch back into the CI sample. The rows of the device sweep, its gate and the keeper fault are not built yet (``plan:device:tables``, ``plan:fault:keeper_length``).
     - reports/ci.md, timed under ``taskset -c 0,1`` with each issue that adds to CI, and ``profile::tests``. The run cache: ``cache::tests``, ``session::tests::a_session_is_reused_only_for_the_same_deck_inputs_and_version``, ``session::tests::a_pipe_session_reuses_its_batches_until_one_changes_then_starts_with_their_history``, ``meta::tests::set_aside_decks_follow_the_written_balance_point_and_nominal_to_the_last_bit`` and ``a_faulty_copy_whose_patch_changes_no_deck_reuses_every_session_and_fails_on_a_value`` (tests/faulty_copy.rs).
   * - 20
     - Linear interpolation misses by 30 to 50 percent below threshold, along V_DS in the first interval and along temperature.
     - medium
     - Not built yet (``plan:device:tables``). Below threshold, i_d and g_m will be interpolated as logarithms against 1/T, and the low V_DS intervals will interpolate i_d / (1 − e^{−V_DS/U_T}) and g_ds · e^{V_DS/U_T} on 10 mV steps.
     - The device-table gate at a subthreshold point in the first V_DS interval and at one between two grid temperatures, once built.
   * - 21
     - A keeper fault that moves the prediction by 20 percent can still pass a 10 percent gate when the clean error is −9 percent, and doubling a clocked or reset device of the stack moves τ by only a few percent.
     - medium
     - Not built yet (``plan:fault:keeper_length``). The fault will double XN6, the keeper pull-down gated by net4, the loop check will start its two release transients either side of the predicted balance voltage, and the clean error will be printed beside the faulty one.
     - The keeper_length fault, failing on a value with its margin printed, once built.

Fourth review
-------------

The findings of "Review of the constraint benches' history" and of "Design review of the history rule, the corner sample and the measured budgets", in their numbering. Findings 23, 24 and 26 concern the corners, which are not characterised yet, and come with them (``plan:corner:fast_cold``, ``plan:corner:slow_hot``, ``plan:ci:sample``).

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or why none
     - Covered by
   * - 22
     - The written constraints hold for one history of D only. A second bench whose D had held its old level for about 4.5 ns after a fast edge asked for 2.0 to 2.9 ps more hold than the library of run e46b180b27da-release-2026-12-21 at slow D and fast CLK slews on sg13g2_dfrbp_1 at typ, and a latch that was never closed before the edge needed 2.07 ps less setup.
     - high
     - A history (quiet time, slew of D's earlier move, a latch's close and reopen) is a parameter of every constraint bench, and every nominal is taken under the history of its trials. The curve of each arc and data edge over seven quiet times and the operating point, both earlier slews or none and, on a latch, the close and reopen, at the four corners of the kit's index and the slow D, fast clock point, chooses each table's history: the cheapest within 0.5 ps of the most conservative value at every probed point, or the later of two where no one history is. The choice is committed in histories.toml with the run id of its curve, and the method gives the timeline as run.
     - The curve of run 37d4c6a3da42-release_history-2026-12-22 in reports/typ.md. ``constraint::second_sim::hold_at_the_slow_d_fast_clock_point_lies_within_two_picoseconds_of_the_bilinear_value_under_the_chosen_history`` (a deck written out in full under the chosen history). ``constraint::history::tests`` (the choice at 0.49 and 0.51 ps, worsts at different histories in both orders, a missing or garbled point). ``constraint::bench::tests`` (the timeline of every history, its shortest quiet time and the operating point's initial condition).
   * - 25
     - The budgets leave out the quiet-time curve and long quiet times, and the chosen quiet time was in no file, so every rebuild would measure the curve again.
     - high
     - The curve is measured once per cell and corner by ``resfit history`` and always simulated afresh when published, so its runs and core-seconds are its own. Its choice and cost are committed in histories.toml, and a characterisation or CI rebuilds the tables under it without the curve.
     - reports/typ.md gives the curve's runs and core-seconds beside the tables' for each cell, and reports/ci.md the CI time under the chosen histories.
   * - 27
     - With the quiet time counted to the clock, the setup nominal's D edge starts 0.1 ns after D's old move at q = 1.1 ns, so the short histories are never run as stated. A history within 0.5 ps of the worst leaves up to 2.5 ps against the worst history between grid points.
     - medium
     - q runs from the end of D's move to its old level to the start of the measured D edge (setup) or of the clock ramp (hold), and the setup nominal keeps the same q before its own D edge. The setup and hold gate searches each point between the grid under the chosen histories and the curve's next worst one, and judges the most conservative value against the table.
     - ``constraint::bench::tests::setup_moves_d_away_and_back_or_keeps_it_still_the_quiet_time_before_its_swept_edge`` and ``hold_keeps_d_quiet_at_the_old_level_for_the_history_before_the_clock`` at every offset of the range, and the setup and hold gate in CI.
   * - –
     - Falling-D setup of sg13g2_dfrbp_1 lay up to 3 ps short after a capture of the old level with D still since.
     - high
     - Still histories on every curve; that table is measured at the shortest.
     - ``listed_histories_lie_within_two_picoseconds_of_the_written_library``.
   * - –
     - Documents hid the pre-layout netlist, misdefined a latch's hold twin and claimed holds for any quiet time.
     - medium
     - Each now says what was built and measured.
     - Documents only.
