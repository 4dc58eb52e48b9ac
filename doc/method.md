# Metastability measurement

We find the balance point of a flip-flop's or a latch's data edge, sweep the edge on both sides of it, and fit the time the cell takes to resolve against the log of the offset. τ comes from the storage nodes of the regenerative loop, and each side's window comes from Q's last crossing. Today this is built for sg13g2_dfrbp_1, sg13g2_dlhq_1 and sg13g2_dllrq_1 at typ. Every run is on the kit's schematic SPICE netlists of the standard cells, which are pre-layout and carry no wiring capacitance, so every figure describes a cell before extraction. The figures live in reports/ and results/metastability.csv with the run id that made them.

A run (`run`) resolves every cell against the kit once (`cell`, `corner`), measures the input pin capacitances (`capacitance`) and the delay arcs (`delay`), hands every cell, corner, temperature and data edge to the metastability measurement (`meta`) as one task, and then measures the setup and hold arcs (`constraint`). The constraint runs come last because they end once their verdict is settled, which needs τ from the metastability measurement and the delay arcs. The written files come from `table`, `liberty`, `plot` and `report`, and our two gates (`verify`) read only those files.

## Bench

The testbench (`meta::bench`, templates/meta.sp) drives the clock and data pins with straight ramps whose 20 to 80 percent slew is the first index of the kit's delay template, and loads Q with four times the cell's own measured D capacitance. The input sequence is the one that every bench takes from `stimulus`: the starting sequence of cells.toml, then the data change and the measured capture. The metastability bench places those events at fixed times.

| Event | Time (ns) |
|---|---:|
| reset released | 0.2 |
| earlier capture of the old data | 0.6 |
| clock back at its idle level | 0.9 |
| measured capture | 2.0 |
| end of the transient, at the latest | 5.0 |

Cells with a reset get a reset pulse first, and every edge starts with an earlier capture of the old data, so Q always starts opposite to the new data. Metastability runs use reltol 1e-5 and a 1 ps largest step. With a 5 ps step, a probe on sg13g2_dllrq_1 at typ (run 1be04d98550a+dirty-latch-2026-12-20) had runs near 2e-14 s that resolved to the wrong side or jumped by up to 170 ps from their neighbours, because the step sequence there changes with the offset. With 1 ps every third of a decade added an even 45 ps down to 1e-23 s (run 1be04d98550a+dirty-dllrq-2026-12-20), at about three times the cost of a run.

A run ends at its verdict. Once the later of the data and clock ramps is over and a margin of twice the task's nominal delay has passed, ngspice stops the run as soon as both storage nodes and Q sit within 10 percent of the supply of the rails of one state (two `stop` commands, one for each state). Q must reach its rail, because on the falling missed side of sg13g2_dfrbp_1 it returns only after the loop has resolved, and the test `meta::bench::tests::the_stop_waits_for_q_to_return_after_the_loop_resolves` runs the bench's own stop lines on canned waveforms of that case. The margin is there because on sg13g2_dlhq_1 at falling D the storage nodes still sat at the old rails when the closing ramp ended, 38 ps after the data ramp, on runs that went on to capture, and a search that stopped them there (a probe at commit 8d895c6 before the margin was added) settled 3.4 ps early. The time condition reads a timer node (`Vtimer`, one volt per nanosecond) and not ngspice's `time`, because `stop when time` sets a breakpoint, which moves the run's time steps: with one at 2.3 ns a run 1e-20 s from balance resolved 7 ps earlier. With the timer every resolution time stayed the same in all seven printed digits. No stop condition holds over a run's last two steps, because a condition first met at the last time point leaves ngspice's pause pending, and the session's next run then ends before its first step. The held-out gate takes the same margin from the row's nominal, and the nominal itself and the last bracket of each balance search run at full length.

Runs are not restarted from the node voltages at a quiet moment after the start-up sequence, although the start-up takes about 40 percent of a metastability run. In a probe with hand-written decks, restarted from the state at 1.1 ns (an `.ic` on every circuit node and an operating point with those held), the 50-halving balance point of both sample cells at typ moved by 6.5e-19 to 3.5e-17 s, four to six decades above the floor. Some nodes (net7 and net12 of sg13g2_dfrbp_1) still drift by microvolts at 1.1 ns, and the data ramp of the bench (1.2 V in 31 ps) moves a microvolt in about 2.6e-17 s, so a restart has to hold every node to far better than a microvolt. With `uic` ngspice drops the `.ic` of the PSP instances' own nodes, which then start at 0 V, and the balance point moved by 1e-14 to 6e-12 s.

The data edge is a PWL source whose corner times are set with `alter @vdata[pwl]` from numbers printed at full double precision. We never move it through a `.param`, because ngspice substitutes a parameter into the netlist with six significant digits. We also avoid the source's `td`. A positive `td` adds a breakpoint near t = 0, which changes every later time step and moved the numerical balance point by several femtoseconds in a probe.

## Balance point and floor

The balance point is found by a guarded search inside one ngspice session (`meta::balance`, `meta::find_balance`). A trial counts as captured when the two storage nodes (net4 and net6 for sg13g2_dfrbp_1) end the run apart in the sense of the new data. The session first runs the nominal at full length, which sets the stop margin below, then both ends of a 1.3 ns bracket, and a bracket that does not straddle balance fails the run. While either side lacks two trials with a storage-node resolution time, the bracket is halved. After that each side's last two trials are taken to follow t_res = c − τ ln|δ − t_b| with their own intercept and one τ, and t_b is solved from them. The trial goes a tenth of the nearer end's distance past that estimate towards the farther end, and ten times further for every placed trial in a row that landed on the nearer side, so that the far end is replaced. Any placed trial that has not halved the bracket by itself is followed by a halving, so the bracket at least halves every second trial. The search stops when the bracket is a quarter of the deepest sweep offset (2.5e-24 s), and both ends of the last bracket are run again at full length and must keep their verdicts. Every trial goes to trials.csv in the session's folder.

On both sample cells at typ the search took 30 to 40 runs an edge, against 52 for the 50 halvings it replaced, and landed within the floor of their answer (the ignored test `meta::second_sim::guarded_balance_lands_within_the_floor_of_fifty_halvings`, about three minutes on four cores).

| Cell | Data edge | Runs | Apart from 50 halvings (s) | Floor (s) |
|---|---|---:|---:|---:|
| sg13g2_dfrbp_1 | rise | 35 | 1.6e-23 | 2.2e-23 |
| sg13g2_dfrbp_1 | fall | 30 | 4.7e-24 | 1.0e-23 |
| sg13g2_dlhq_1 | rise | 34 | 2.2e-24 | 1.0e-23 |
| sg13g2_dlhq_1 | fall | 40 | 7.8e-25 | 2.2e-23 |

From the balance point we then sweep the offset δ on both sides (`sweep`), three magnitudes per decade from 4.6e-11 s down to 1e-20 s, ten per decade down to 1e-22 s and three per decade down to 1e-23 s. The dense stretch covers the two decades above ten times the deepest offset, where every floor measured so far lies and where the late returns of Q begin on some sides. Without it, the late returns of a latch's rising edge fitted over 4 offsets, whose range held 2 set-aside offsets, too few to judge. Every third magnitude is set aside before anything is fitted, and only `resfit verify` uses those offsets. Each run records Q's last 50 percent crossing after the capture event (t_CQ, absent when Q never crosses) and the time at which the storage nodes are half the supply apart (t_res).

The repeatability floor is read from the captured side (`meta::analysis`). Going down in |δ|, t_res must grow between neighbours by at least half the median growth, and the floor is the smallest magnitude reached before that first fails. A run that resolves to the wrong side of balance lifts the floor above its offset. Nothing below ten times the floor is fitted or judged.

## τ and the windows

τ is the common slope of t_res against ln|δ| over both sides (`fit`), taken over the longest run of offsets whose local slope stays within 10 percent of the median. The storage nodes are used because Q is a poor witness of the loop. With the master hanging, Q sits near 0 V on sg13g2_dfrbp_1. On the missed side of a rising edge Q therefore never moves, and on a falling edge Q holds at 1 until the slow slave node drifts past the output inverter's threshold and then falls on its own.

Each side's window comes from Q's last crossing. With τ held, we fit t_CQ = c − τ ln(|δ| / 1 s) over the longest run of late points (pushed out by more than 20 percent of the nominal t_CQ) whose local slope stays within 10 percent of the loop's. The window is W = exp((c − t_CQ,nom) / τ), referred to the nominal t_CQ taken with data settled 1 ns before the capture event, and T_W is the sum of the two sides' windows. A side with no late Q event has no window.

Near the top of a fit the local slope still passes, but t_CQ bends away from the line towards its nominal, and there the held-out bound (5 percent of t_CQ) is at its tightest. So the fitted points end below the first one, going up from the deepest, whose own residual misses the held-out bound, and the shorter set is fitted again until every point inside meets it (`meta::analysis::stated_range`). Before this rule, the fits of sg13g2_dfrbp_1 rise and sg13g2_dllrq_1 fall ended at 4.64e-13 s and that of sg13g2_dlhq_1 fall at 1e-12 s, where the line came out 14 to 18 ps early, 1.06 to 1.50 times the bound (the test `drawn_points_inside_a_stated_range_meet_the_bound_or_stand_on_the_pending_list`). Those top offsets were fitted ones, so the held-out gate, which runs only set-aside offsets, could not see them.

### Windows from the storage nodes

Where a side's late events are too few in a row to fit, its window comes from the storage nodes (`meta::analysis::storage_window`). The line is t_CQ = c_res + d_Q − τ ln(|δ| / 1 s), so W = exp((c_res + d_Q − t_CQ,nom) / τ). Here c_res is the side's intercept of the storage-node resolution time at the common τ, and d_Q is the mean delay from t_res to Q's crossing at the three deepest unheld offsets, at or above ten times the floor, that show Q's return. Q must cross after the storage nodes there, or it is not following the loop and the side gets no window. The fitted points run up from the deepest offset for as long as Q's return lies within the held-out bound of the line.

This is the falling missed side of sg13g2_dfrbp_1 (figures of release run d7530d896a64-release-2026-12-21). With the master hanging, Q holds at 1 and drifts low on its own after about 1.4 ns, so Q returns only at offsets where the loop resolves after that drift, 3.98e-21 s and below. The later the loop resolves, the further Q has drifted, and the delay from t_res to the return grows from −71 ps at 3.98e-21 s to 45 ps at 1e-23 s. The local slopes of the returns therefore run from 74 to 165 ps against τ = 65.65 ps, and no three in a row follow τ within 10 percent. d_Q is 29.25 ps. On the rising data edge of both latches the storage nodes give no window either, because Q crosses on its own 668 ps (sg13g2_dlhq_1) and 745 ps (sg13g2_dllrq_1) before they resolve at 1.26e-22 s.

### Stated ranges

Each side's window holds only in its stated ranges of t_CQ (`ranges`), which run from the nominal upwards without a gap. They are written in the table (`ranges_captured`, `ranges_missed`, as claim:from:to in seconds), printed in the corner report and drawn on the t_CQ plot. A side with a window places every offset at the time its line gives there.

| Claim | Where | Held-out gate |
|---|---|---|
| fitted | over the side's fitted points | Q's last crossing within 5 % or 2 ps of the line; for a window from the storage nodes, t_res + d_Q as well, and Q wherever it shows its return |
| conservative | the neighbours going out from the fitted points, as long as the line is no earlier than Q's crossing or Q makes none, with the largest excess | one-sided: Q may not cross later than the line by more than the bound |
| unmodelled | beyond a conservative run, or next to the fitted points where Q crosses later than the line | not judged |
| none | a side without a window, above its latest late crossing (no late crossing, so the side adds nothing to T_W) | a late crossing past the start of the range by more than the bound fails |

The gap between two neighbouring offsets goes to the less certain claim. The last range of a side with a window ends at the line's time at the deepest offset at or above ten times the floor, and beyond it the row is an extrapolation of the loop's τ. A side without a window is placed by Q's own crossing times instead, unmodelled up to its latest late crossing and without a late event above it.

T_W at a settling time S may be taken from a row where t_CQ,nom + S lies in a fitted, conservative or none range on both sides, and the row must not be used where it lies in an unmodelled range on either side. On the falling edge of sg13g2_dfrbp_1 at typ the captured side's late crossings stop growing at about 1398 ps, because Q has drifted low on its own. The line goes on rising, so that range is conservative, with the line up to 414 ps later than Q at the deepest offset judged. Between the fitted range and the nominal the line comes out early on every captured side with a window, and that stretch is unmodelled. The corner report gives every row's ranges.

The ignored test `meta::second_sim::review_offsets_meet_the_claims_of_their_ranges` runs direct transients of sg13g2_dfrbp_1 at typ at offsets of our own choice, none of them a sweep offset, against the rows of release run d7530d896a64-release-2026-12-21 (`cargo test --release review_offsets -- --ignored --nocapture`, 32 runs in 87 s on two threads). Errors are t_CQ minus the line over the held-out bound, so a positive one means the line is early.

| Data edge and stretch | Offsets (s) | Runs | Claim | Errors over the bound |
|---|---|---:|---|---|
| rise, captured fitted range | 3.3e-20 to 4.4e-14 | 8 | fitted | −0.05 to +0.44 |
| fall, captured fitted range | 1.1e-16 to 3.3e-14 | 8 | fitted | −0.37 to +0.54 |
| rise, between the fitted range and nominal | 3.9e-12 to 5.4e-12 | 3 | unmodelled | +3.18 to +3.82, line up to 51.5 ps early |
| fall, between the fitted range and nominal, captured | 1.4e-12 to 1.8e-11 | 3 | unmodelled, or below the nominal | +2.52 to +7.45, line up to 74.7 ps early |
| fall, between the fitted range and nominal, missed | 1.4e-12 to 1.8e-11 | 3 | conservative, or below the nominal | Q makes no crossing |
| fall, below the captured fitted range | 1.2e-22 to 2.7e-17 | 7 | conservative | −5.98 to −0.52, line up to 417.5 ps late |

Every point inside a fitted range meets the bound, and every point in a conservative range lies below the line. The misses lie where the row now writes its range as unmodelled.

This departs from the architecture in three places. The architecture ends the fit where t_CQ comes within 20 percent of nominal, which left 10.5 ps of residual RMS from the curvature near nominal in a probe on sg13g2_dfrbp_1. It fits τ to Q itself, where the falling edge bends away from a straight line. And it doubles the captured side's window to stand in for the missed side, which we now sweep.

## Latches

A latch captures on its closing edge (GATE falling on sg13g2_dlhq_1, GATE_N rising on sg13g2_dllrq_1), so that edge is the capture event of the bench, and the latch is open from 0.9 ns until it. With data settled 1 ns before the closing edge, Q follows D about 0.2 ns after D and nothing moves after the edge. The nominal of a latch is therefore the transparent D to Q delay t_DQ, as in the Korean study's section III, where t_DQ = t_CQ + t_DC. The nominal run must show exactly one Q crossing after the data edge, before the closing edge, and t_DQ runs from the data edge's 50 percent point to that crossing (templates/meta_transparent.ctl). A run with no crossing, a second one, or one after the closing edge fails with its run folder named.

Everything after the nominal works as for a flip-flop. The balance point is found against the closing edge, and t_CQ counts from that edge to Q's last crossing after it, so a run whose Q crossed before the edge has no t_CQ and never enters a fit. A late point is one pushed out by more than 20 percent of t_DQ, and the windows are referred to t_DQ, W = exp((c − t_DQ) / τ). The written prediction t_DQ + τ ln(W / |δ|) is then the same line as c − τ ln|δ|, so the held-out gate applies unchanged. The table's `nominal` column says which delay a row holds.

On the rising data edge of both latches Q leaves the loop. The output inverter's threshold lies away from the loop's balance level, and while the loop hangs Q drifts across 50 percent on its own, a fixed time after the closing edge. The captured side's late crossings then bend away from τ and stay unmodelled, and the missed side shows Q's late return once the loop resolves back. The corner report gives the figures.

A row with a side whose fitted ranges hold fewer set-aside offsets than the gate judges on each side (three) is left out of results/metastability.csv, listed in the corner report with its τ and fit regions, and its key (plan:meta:CELL/CORNER/EDGE/TEMPC, also in left_out.txt of the run's output) must stand on signoff/pending. CI fails otherwise.

## Held-out gate

`resfit verify` (`verify`) reads only results/metastability.csv, or the table it is given, checks every row's ranges before anything is simulated, runs direct transients at the set-aside offsets from the written balance point, and compares each with t_CQ,nom + τ ln(W_side / |δ|) as the claim of its range asks (Stated ranges above). Every judged point must lie within 5 percent or 2 ps, whichever is larger, and every side with a window needs at least three judged points in its fitted ranges. A point in an unmodelled range, outside every range or below ten times the floor is printed and not judged. A held-out run that resolves to the other side of the written balance point fails the row, which then names the largest such offset as the least by which the balance point is off.

The sweep runs its set-aside offsets in sessions of their own, eight points each, and the gate renders exactly those sessions again from the written row (`meta::heldout_sessions`): the balance point, the nominal that sets the stop margin, the load and the temperature. The table keeps every time at full double precision, so a row that reads back as measured gives decks identical to the sweep's, byte for byte, and with `--reuse` the gate takes their runs from the run cache below. A table whose t_b or nominal does not match the run that made it renders other decks, and those are simulated afresh. The nominal of a row is the full-length first run of its balance search, so the sweep no longer repeats it.

## Setup and hold

Setup of a flip-flop is the least time t_DC from the data edge's 50 percent point to the clock's at which clock to Q stays within 10 percent of its nominal value. Hold is the least time from the clock's 50 percent point to the next data edge at which the capture of the old level is pushed out by no more than 10 percent. Both are measured for each data edge, rising D as `rise_constraint` and falling D as `fall_constraint` of `setup_rising` and `hold_rising` on D, related to CLK. Latches follow at the end of this section. Q starts opposite to the level being captured, so every capture moves Q and the pushout is seen on that transition. Q is loaded as on the metastability bench.

The bench (`constraint::bench`, templates/constraint.sp) takes its input sequence from `stimulus` like the others. The start sequence runs at the metastability bench's fixed times with fast ramps, then D makes the earlier moves of the table's history of D (below), and the swept data and measured clock ramps take the table point's slews. For hold, the old level settles first and the swept edge to the new level follows the clock. Each offset's range is the bench's own: at its least the data ramp clears the clock ramp by 0.1 ns on the wrong side, and at its largest the data has settled 1 ns before the clock ramp starts (setup) or moves only after the run ends (hold). The run at the largest offset is the nominal.

### History of D

The constraint depends on what D did before the measured edge. Inner nodes of the input stage float once their stage is off (net9 of sg13g2_dfrbp_1, between XN5 and XN6, and net4 and net7 of sg13g2_dlhq_1), and they keep the charge of D's earlier move for tens of nanoseconds. net7 of sg13g2_dfrbp_1, between XP5 and XP6 in the master's feedback stack, floats while the master is transparent and keeps what the last capture left there. A synchronizer's D may be quiet for one clock period or for many, and its flip-flop has been clocked before, so each table is measured under the history that needs the most setup or hold among histories in which D has been quiet at the old level for at least the bench's shortest quiet time (below). When D's earlier move ends closer to the clock, the hold is longer than the table: there setup and hold interact, which Liberty's independent constraints cannot follow. A history is a parameter of every constraint bench (`constraint::history`). It has three parts. The quiet time q runs from the end of D's earlier move to its old level to the start of the measured D edge (setup) or of the clock ramp (hold). The earlier move takes the fastest slew of the constraint index (fast) or the point's own D slew (own), or there is none (still): D holds the old level from time zero, the start sequence captures it, and q runs from the end of the reopen to the start of the swept D edge of a run with D settled 1 ns before the clock ramp (setup) or to the start of the clock ramp (hold). A latch's start sequence either closes and reopens it, as cells.toml gives it, or leaves it open from the operating point (open). D may also be quiet from the operating point on, with no earlier move and no capture (operating).

The timeline as run at typ, in ns, with t_0 = 1.231 ns, 0.3 ns after the start sequence's last ramp:

| Event | Setup | Hold | Still, setup | Still, a latch's hold |
|---|---|---|---|---|
| D at the operating point | old level | new level, so that the start sequence puts Q there | old level | old level |
| reset released, earlier capture, clock at its idle level again | 0.2, 0.6 and 0.9 | 0.2, 0.6 and 0.9 | 0.2, 0.6 and 0.9, capturing the old level | 0.2, 0.6 and 0.9, capturing the old level |
| D leaves the old level | q + 1 ns + two earlier ramps before the swept edge, at t_0 at the latest | – | – | – |
| D back at the old level | q before the swept D edge starts | at t_0 plus the earlier ramp | – | – |
| clock ramp starts | 1.1 ns plus the swept ramp after the earliest swept edge | q after D reached the old level | q + 1 ns + the point's D ramp after the reopen ends (0.931 ns) | q after the reopen ends |
| swept D edge | at the offset | at the offset, after the clock | at the offset | at the offset, after the clock |
| end of the run | 1.5 ns after the clock ramp | 1.5 ns after the clock ramp | 1.5 ns after the clock ramp | 1.5 ns after the clock ramp |

From the operating point D sits at the old level from time zero. A flip-flop then runs no start sequence, because its capture would put Q at the old level, and its slave loop (net5 and net2 in cells.toml) is set by an `.ic` with Q opposite to the level captured. The master follows D at the operating point, because the clock sits at its idle level. A latch keeps its start sequence, which moves no D. A flip-flop's hold has no still history: its capture of the old level would leave Q where the measured edge puts it, with no clock to Q to push out. A latch's hold has one, because it judges the disturbance of the stored level.

The shortest quiet time the bench places is 1.1 ns, the bench's own settling time. On hold it is at least 0.5 ns plus the swept D ramp's lead to its threshold crossing, because the swept ramp may not start before D reached the old level, and at the bench's least offset the ramp must still cross 0.5 ns ahead of the clock ramp for the capture to fail there (2.37 ns at D 2.24789 ns). On setup it is at least 1.1 ns plus the clock ramp's part after its threshold crossing, so that D's earlier move ends 1 ns before that crossing even at the least offset, whose swept ramp starts 0.1 ns after the clock ramp. A flip-flop on a slow clock ramp still captures D that moves well after the crossing: on sg13g2_dfrbp_1 at typ, falling D starting 100 ps after the crossing of a 2.5074 ns CLK was captured. A still history's q follows the same rule, counted from the reopen. A fixed quiet time shorter than a point's shortest is not placed there. Every nominal is taken under the history of its trials, with the quiet time and earlier slew of the point, and a flip-flop's nominal keeps the kit's first D slew for its swept edge only.

`resfit history --run ci/release.toml --publish` measures the curve. For every arc and data edge it searches the constraint at the four corners of the kit's index and at the slow D, fast clock point (D 2.24789 ns, CLK 0.12038 ns on a flip-flop, the nearest point of the committed index on a latch) under each history it can place there: the shortest q and 2, 3, 5, 10, 20 and 50 ns, each still and with both earlier slews, and the operating point, and on a latch the shortest fast and operating histories left open as well. Each table then takes the history that lies within 0.5 ps of the most conservative value (the largest setup or hold) at every probed point, the cheapest to simulate where several do (the operating point, then the shortest q, then longer ones, still before fast before own), then the one with the smaller shortfall, then the latch closed as cells.toml gives it. Where no single history does, each entry is searched under the two that together do, and the later value is written. The gate adds the curve's next worst history, the one left with the smallest shortfall. histories.toml holds the choice of every table with the run id of its curve, and results/history_curves.csv the curve, so a characterisation or CI rebuilds the tables under the committed choice without measuring the curve again. A published curve is always simulated afresh, so that the runs and core-seconds it gives are its own.

The curve of release run `37d4c6a3da42-release_history-2026-12-22` (reports/typ.md has every value) gives this picture. Hold grows as q shrinks and is largest after a fast earlier move, so every hold table is measured at the shortest q with a fast earlier move, on a latch with or without its close and reopen, whichever lies later (they agree to 0.1 ps). On sg13g2_dfrbp_1, rising D, at D 2.24789 ns and CLK 0.12038 ns the hold is −269.6 ps there, −277.1 ps at 50 ns and −289.7 ps from the operating point. A latch's hold after no earlier move lies 2.1 to 12.8 ps earlier than after a fast one. Setup is largest where the flip-flop has captured the old level and D has not moved since: on sg13g2_dfrbp_1 falling D needs 118.2 ps against 116.3 ps from the operating point at the first point and 338.9 against 335.8 ps with both slews 2.5074 ns, the same to 0.1 ps at every q from the shortest to 50 ns, so net7 keeps the capture's level at least that long. That table is measured at the shortest still history. Rising D lies at most 0.4 ps above the operating point there, which stays the cheaper choice within the bound. On the latches the still histories give the operating point's setup to the lattice, because the close and reopen leave nothing behind (Latch hold and the start sequence), and every latch setup table is measured from the operating point. The falling setup of sg13g2_dllrq_1 is the later of the closed and the open latch, where the open one lies 0.6 ps above at D 0.0186 ns, GATE_N 2.5074 ns and 1.0 ps below at the first point.

Release run `b10937e0db58-release-2026-12-22` wrote every table under its chosen history. At the review's slow D, fast CLK point, off the grid in both axes, sg13g2_dfrbp_1's hold of rising D is now −269.48 ps by bilinear lookup, and the test `constraint::second_sim::hold_at_the_slow_d_fast_clock_point_lies_within_two_picoseconds_of_the_bilinear_value_under_the_chosen_history` bisects a deck written out in full under the same history to −269.54 ps there. The library of run e46b180b27da-release-2026-12-21 gave −273.67 ps.

The search (`constraint::search`) runs inside one ngspice process kept open in pipe mode (`session::Live`), so that each run can follow from the last. It starts from a bracket around a predicted value and runs both its ends, the upper end first. The lower end is skipped when the upper end fails. A bracket that misses the answer moves up or down with its width doubled, and after twelve moves the search falls back to the bench's floor or the settled offset. Inside the bracket it takes regula falsi steps with the Illinois weighting on h = exp(−(t_CQ − limit) / s) − 1, where s is the 10 percent allowed. Near balance t_CQ grows as −τ ln(x − x_b), which makes h close to linear, and a run without a capture counts as h = −1. A step halves the bracket instead whenever the bracket has not halved over two steps. Every run but the nominal is placed on a lattice of 0.1 ps, and the answer is the least passing lattice point, one step above a failing one. Any path of the search lands on the same point, so a search started from an earlier run's value (`resfit characterise --guesses`) repeats it exactly in two runs where nothing changed. CI also keeps the committed index (`--keep-index`) instead of probing for it, because the probes that do not land on the grid take about a third of the runs. The release run derives the index, and the gate judges the points between it in CI. A search that takes more than 40 runs fails. One nominal run serves each session, whose points share the clock slew and come in rising data slew. A point's prediction is whichever has the smaller spread of the line through the last two points found on its table line in the session (half their difference as the half width, held between 1 and 5 ps) and the guess from the neighbours. The neighbours give a point already found, a repeat or a grid point of an earlier library with a spread of 0.1 ps, else the tightest of the interpolations between two found points along either axis (a tenth of their difference, at least 2 ps) and the clock's step on the nearest found line carried over to the point's D slew (v(d, c') + v(d', c) − v(d', c') from the nearest found D slew d' of its line and clock slew c' of its column, a tenth of the smaller step, at least 2 ps), else the nearest on one side. Without either, a single earlier point of the line serves. It always takes the timeline of the first data slew of the kit's index, because where t_CQ bends slowly near the 10 percent point, as for hold with slow data, a nominal a few femtoseconds apart moved the answer by up to 0.8 ps. Each session's runs are written to trials.csv in its run folder.

The index of each arc is chosen by the bound. One point of each table is searched first without a guess, then the kit's 4 by 4 grid. Each axis is then probed along both outer lines of the other axis, for both data edges, at the points that split every interval of the kit's index into 16 equal parts (the points that four halvings reach). The probes run in four passes, halves first, so that every point starts from its measured neighbours, interpolated between two where it can be, else the nearest on one side. For each axis `constraint::knots` then chooses the fewest of those 49 positions that hold every point of the kit's index and between which linear interpolation meets every probe, on both lines and both edges, within 1 ps. The bound is 1 ps because along two axes the errors add up to the 2 ps allowed between grid points. Among equally few positions it takes the set with the smaller worst miss, and a dynamic programme over the sorted positions finds that set exactly. The table then holds every pair of chosen D and clock slews, and the probes on its outer lines are its entries there. Where the index holds two neighbouring positions, no probe lies between them and the bound is not checked there. The report of each corner lists the index each arc ends with and the worst probe miss it leaves. For each added point it gives the miss that leaving the point out would cause, with its edge and line, and it gives the runs and core-seconds of each arc, probes included.

On sg13g2_dfrbp_1 at typ the chosen index holds fewer entries than the halving that it replaced, but takes more runs. Of the runs of run d5b86d885ee4-index_cmp-2026-12-20, 1195 of 3686 (setup) and 1164 of 3293 (hold) went to probes that did not land on the grid. The halving's figures are those of release run 3c08bb94c913-release-2026-12-20, and the gate's worst point comes from `resfit verify --only between` on each run's library.

| Index | Setup entries | Hold entries | Setup runs | Hold runs | Setup core-seconds | Hold core-seconds | Largest miss left, setup and hold (ps) | Gate's worst point (ps) |
|---|---:|---:|---:|---:|---:|---:|---|---:|
| Halving | 420 (14 by 15) | 392 (14 by 14) | 3202 | 2989 | 2672.4 | 2796.1 | 1.00 and 1.00, at the midpoints | 0.80 |
| Chosen by the bound | 364 (14 by 13) | 312 (12 by 13) | 3686 | 3293 | 2322.5 | 2180.9 | 1.00 and 0.97, at every probe | 0.75 |

Core-seconds depend on the load of the machine, and the same 3202 setup runs took 2171.5 core-seconds in run 18896ead70bf-release-2026-12-20, so only the run counts compare directly.

A probe is placed at the slew that the Liberty index writes, to six significant digits. Some sixteenths need seven (1.651875 ns), and in an earlier run that probed at the exact sixteenths (c612ea305b9b-index_cmp-2026-12-20), 5 of the 126 entries on such slews came out one lattice step (0.1 ps) away from the same search at the written slew.

Constraint runs use reltol 3e-4 with chgtol=1e-18, trtol=3 and a 20 ps largest step. At the default reltol, a probe on sg13g2_dfrbp_1 at typ found the setup of both data edges at the first grid point 0.10 and 0.11 ps from a run at reltol 1e-5 with 1 ps steps, too close to the 0.1 ps allowed. On every characterisation the first grid point of the rising setup table is searched to 0.01 ps at the constraint settings and at the tight ones, and the run fails if the two differ by more than 0.1 ps.

### Runs that end at their verdict

A constraint run may end before its stop time once its verdict is settled (finding 17). Its last input edge is the end of the later of the measured clock ramp and the swept data ramp. After that edge plus the cell's slowest input-to-Q delay at that edge's slew and the bench's load (from the delay arcs of the same run), plus ten τ (the largest storage-node τ of the cell at the corner's temperature), the run stops at the first time point where Q and both storage nodes lie within 10 percent of the rails of one state. The first storage node of cells.toml follows D, the second is its complement, and Q follows D or its complement as the output says. There is one `stop` for each state, and its `when` clauses must all hold. As on the metastability bench, the time condition reads the timer node, so the stop adds no breakpoint and a run is the same as a full-length one up to its end. Q's final level is then the last point of the run rather than a value at the stop time. After a stop, ngspice reports the interruption as if an analysis had failed ("doAnalyses: pause requested", "tran simulation interrupted"), so `session::Live` lets such lines pass only in a batch that also printed "condition met". The twin of a latch's hold needs no condition of its own, because its D takes only the earlier moves, which end before the measured edges. The time condition is what keeps a late disturbance in the run: on sg13g2_dlhq_1, D 120 ps before the closing edge reaches Q about 56 ps after it, long after Q has settled at its old level (the test `constraint::restart::a_latch_hold_disturbed_after_the_closing_edge_is_judged_failing_with_runs_ending_at_their_verdict`).

The runs of the between-grid gate, of the tight half of the tolerance check and of the second simulations have no verdict and keep their full length. On every characterisation, the first entry of each table line (each arc, data edge and clock slew, at the lowest data slew) is searched again with full-length runs, starting from the value just found, and must land on the same lattice point. A mismatch fails the run and names the point. The corner report's budget lists these runs as the full-length check.

### Runs from a settled state

Every constraint bench has the same inputs up to its quiet time t_q, 0.3 ns after the start sequence's reopening ramp (1.231 ns at typ), whatever the slews and the offset, and the start-up takes about 60 percent of a run (reports/ci.md). A restarted session runs the start-up once, a transient to t_q, writes every vector at t_q with `wrdata` (`set wr_vecnames`, `set wr_singlescale`, `set numdgt=17`), and loads restart.sp, the same circuit with every waveform moved back by t_q and an `.ic` on every circuit node, the inner nodes of the kit's subcircuit included (x0.net9, x0.qint), with `source`. The nodes are held with `.ic` and without `uic`, and ngspice then solves an operating point with those nodes held, which also sets the nodes inside the PSP instances (named with `#`). Given an `.ic`, those inner nodes are reported as non-existent and ignored. Every restarted run reads its own Initial Transient Solution and fails, naming the node, where a listed node has no saved voltage, where a saved voltage names no listed node, or where a node starts more than 1e-5 of its value plus 1 nV from the saved voltage.

The characterisation does not use restarted runs, because they are not the same runs. On a hold session of sg13g2_dfrbp_1 at typ (falling D, CLK 0.0186 ns, 26 runs over D slews from 0.516 to 2.507 ns) they met the full runs' clock to Q within 8 fs, 16 fs at worst. That is enough to move a lattice point that lies within a few femtoseconds of its limit. On sg13g2_dlhq_1 at typ (rising D, both slews 0.0186 ns) D to Q at the setup offset of 99.8 ps came out 217.793 ps in the full run and 217.810 ps in the restarted one, against a limit of 217.794 ps, so the two searches end one lattice step apart. A breakpoint added at t_q to the full run without changing its waveform moved the same figure by 6 fs. The test `constraint::restart::shortened_searches_land_on_the_full_length_lattice_points_or_stand_on_the_pending_list` searches every bench of both sample cells at 16 points three ways: full length, ended at the verdict, and restarted. The runs that end at their verdict land on the full-length lattice point at all 16. Under the chosen histories of D the restarted ones miss it by one lattice step at three points of sg13g2_dfrbp_1 at D 2.5074 ns (the setup of rising D and both holds), which stand on signoff/pending, while the latch setup above now lands on it. Restarted metastability runs moved the balance point by far more than the floor (see Balance point and floor).

### Hold at slow data slews

With a slow D ramp the hold of a flip-flop sits where t_CQ grows only slowly with the offset. On sg13g2_dfrbp_1 at typ, at D slews of 2.2 and 2.5 ns and CLK slews near 0.05 ns, t_CQ moves 0.13 to 0.15 ps per ps of offset near the 10 percent limit (0.154 at D 2.36 ns, falling D), so 1 fs of t_CQ or of its nominal moves the hold by about 7.6 fs. A second bench at review asked for 2.2 to 2.45 ps more hold than written at the four grid points around D 2.36 ns, CLK 0.053 ns (rising D), and 2.1 ps more than the bilinear value at D 2.36286, CLK 0.05267 ns (falling D).

Part of that was ours to fix. With a 100 ps largest step the input stage lagged the slow D ramp by 1.5 mV at the clock edge, t_CQ moved by about 0.1 ps, and the holds at D slews from 0.52 to 2.51 ns came out 0.14 to 0.80 ps later than in tight runs. Constraint runs now take a 20 ps step, which brings them within 0.12 ps of tight runs on CLK slews up to 0.053 ns (0.16 to 0.22 ps with 2.51 ns on both pins, which stands on signoff/pending under plan:check:default_tolerance). The test `constraint::second_sim::hold_at_slow_data_lies_within_half_a_picosecond_of_the_written_value_in_a_plain_deck` bisects a deck written out in full at the slowest D slew inside the committed hold index (2.04075 ns in release run 7f8c7fe0eb93-release-2026-12-21) and CLK 0.04971 ns under the table's chosen history, and must land within 0.5 ps of the written value (−256.39 ps against −256.30 ps written).

The rest of the difference comes from the bench and not from the numbers. Our bench moves D to the old level over the point's own ramp so that it settles 1.1 ns before the clock, and takes the nominal on the timeline of the kit's first data slew. Both choices move the hold through net9, the node between XN5 and XN6 in the master's feedback stack, which floats while CLK and net4 are low. D's move to the old level leaves net9 at about −0.2 V (+0.046 V at the operating point), and when the clock rises net9 shares its charge with net6, which sets how far the late D pushes the capture out. The figures below come from our own search (`constraint::run_points`) and a plain deck written out in full, at the four grid points with CLK 0.04971 ns, rising D.

| Bench | Hold at D 2.1963 ns (ps) | Hold at D 2.5074 ns (ps) | Nominal t_CQ (ps) |
|---|---:|---:|---:|
| Written by run cf3171f4f252 (100 ps step) | −265.4 | −275.9 | 190.821 |
| Our bench, tight runs | −266.2 | −276.8 | 190.791 |
| Written by run 18896ead70bf (20 ps step) | −266.2 | −276.7 | 190.822 |
| Nominal on the point's own timeline, tight | −265.2 | −275.7 | 190.662 |
| Q_N loaded like Q (6.886 fF), tight | −267.6 | −278.3 | 186.469 |
| No reset pulse, tight | −266.2 | −276.8 | 190.791 |
| Start from the operating point, tight | −280.7 | −291.7 | 190.032 |
| Old level by a fast edge 4.7 ns before the clock, nominal on the point's own timeline, tight | −263.4 | −273.5 | 190.72 |

The last bench is the kind that reproduces the review's figures: it lands 2.0 and 2.4 ps later than the written values, and at the falling point off the grid 2.2 ps past the bilinear value. Its nominal alone accounts for about 1 ps (a nominal 0.13 ps shorter moves the hold 1.0 to 1.1 ps later), and D settling long before the clock for the rest. Starting from the operating point moves the hold 14.5 ps the other way, and forcing net9 alone back to its bench level gives back 13.7 ps of that. These figures were taken on the bench before its history became a parameter, and they are why it did (History of D above). The plain-deck test now bisects under the table's chosen history.


A latch closes on GATE falling (sg13g2_dlhq_1) or GATE_N rising (sg13g2_dllrq_1), and its arcs are `setup_falling` and `hold_falling` on GATE, or `setup_rising` and `hold_rising` on GATE_N. Its setup applies the pushout criterion to the transparent D to Q delay t_DQ, measured from D's threshold crossing. D moves while the latch is open, Q starts at the old level where the swept D ramp starts, and the nominal is t_DQ with D settled 1 ns before the closing edge at the point's own D slew, because t_DQ depends on it. Pushout has no meaning for a latch's hold, since Q reached the old level long before the closing edge. Hold is the least time after the closing edge that D must keep the old level so that Q and both storage nodes stay within 10 percent of the supply of a twin latch in the same deck whose D takes the same earlier moves and never the swept change. The twin sees the same clock and the same time steps. Measured against its own level instead, a node counted the closing edge's own kick (qint rises to about 1.3 V and settles over some 100 ps with D quiet), which gave holds that did not fall steadily with the offset and depended on how long D had been at the old level. The search is the same lattice search with the disturbance in place of clock to Q.

### Latch hold and the start sequence

On the hold bench D takes the old level about 1.1 ns before the swept edge arrives, after the earlier close and reopen of the start sequence. A bench that starts the latch from its operating point with D already at the old level finds holds 2.1 to 2.9 ps earlier. We measured the holds at the first index point (both slews 0.0186 ns, typ) three ways with the test `constraint::latch_history::latch_hold_history`, which stays out of the default run (`cargo test --release latch_hold_history -- --ignored --nocapture`, about a minute on two cores). The table is its run at commit 17cf859, with the 20 ps step. An earlier run at commit 0d05d1e, with 100 ps steps, gave the same holds but for the twin started from the operating point, 0.1 ps later on the falling edge of sg13g2_dlhq_1 and the rising edge of sg13g2_dllrq_1.

| Latch | D edge | Written (ps) | No close and reopen (ps) | D at the old level from the operating point (ps) | Twin from the operating point (ps) | Disturbance slope (V/ps) |
|---|---|---:|---:|---:|---:|---:|
| sg13g2_dlhq_1 | rise | −32.2 | −32.2 | −35.0 | −32.2 | −0.011 |
| sg13g2_dlhq_1 | fall | −4.2 | −4.2 | −7.1 | −2.2 | −0.017 |
| sg13g2_dllrq_1 | rise | −15.1 | −15.1 | −17.2 | −13.4 | −0.017 |
| sg13g2_dllrq_1 | fall | −37.6 | −37.6 | −39.8 | −37.6 | −0.016 |

The close and reopen leave nothing behind. When the swept edge arrives, Q, qint and qint_b of the latch and of its twin agree within 0.2 mV and sit at their final levels, and dropping the close and reopen (and the reset pulse of sg13g2_dllrq_1) moves no hold by 0.1 ps. What moves the hold is D's own earlier move. The inner node of the input stage that the old level reaches last (net4 and net7 on sg13g2_dlhq_1, net59 and net61 on sg13g2_dllrq_1) floats once its stage is off, and 1.1 ns after D moved it is still about 0.23 V from its operating-point level, drifting at 0.04 V/ns (0.415 V against 0.189 V for rising D, 0.797 V against 1.031 V for falling D). That node lies 0.23 V closer to the new level, so the new D reaches qint sooner while the pass device turns off. Forcing that node alone to its bench level in the operating-point deck gives back 2.0 to 2.4 ps of the shift, and forcing the feedback stage's inner node gives back none. The disturbance falls only 0.011 to 0.019 V per ps near the limit, so 0.03 to 0.05 V more of it is worth 2 to 3 ps. A twin started from the operating point while the latch under test keeps the start sequence counts the different closing kick on qint as disturbance, which moves the hold by up to 2.0 ps the other way.

These figures were taken on the bench before its history became a parameter. The curve of History of D measures the same effects over the quiet time, and the close and reopen still moves no latch hold by more than 0.1 ps there.

`resfit reference` puts signoff's median against the kit's tables into the corner report, with our value and the kit's at the kit's first constraint index point and the pushout that our bench measures with the data edge at the kit's value.

T_MW = t_setup + t_hold is written beside T_W for each data edge, at the metastability bench's slew on both D and CLK, as in the Korean study's equation 1. Those points are searched with the tables. Rows at temperatures other than the corner's own carry no T_MW yet.

## Setup and hold gate

`resfit verify --liberty DIR` reads each library that the table names (DIR/CORNER/CELL.lib), and for both arcs and both data edges searches afresh at four points between the grid: the middle of the last D interval on the first CLK slew, the first D slew in the middle of the last CLK interval, and the middles of the first and of the last intervals of both axes. Each search starts from the table's bilinear value, as OpenSTA looks it up (`lookup`), and every point must lie within 2 ps of it.

## Slave loop

The metastability bench holds the clock high, so its windows describe the master loop alone. A flip-flop whose master still hangs when the clock falls hands an unresolved level to its slave: the pass gate from the master (XN9 and XP9 of sg13g2_dfrbp_1) closes, the slave's feedback closes, and the slave loop (net5 and net2, `slave` in cells.toml) resolves with its own τ (`meta::slave`). The slave bench is the metastability bench with one more clock edge: the clock falls at t_fall after the capture event, where the master's storage-node line of the captured side reaches 1e-14 s, rounded to the picosecond, so that the master is inside its fitted range and far from resolved. Its runs stop as the metastability runs do, with the slave's nodes and Q at the rails of one state.

The slave does not hang at the master's balance point: the level the slave needs is not the master's balance level, so the master must have left its balance by a given amount when the clock falls. The bench therefore searches its own balance point t_b,slave with the guarded search, in a bracket of ±1 ps about the master's, and sweeps ε from it, three magnitudes a decade from 1e-15 s down to the master sweep's deepest offset on both sides. τ_slave is the common slope of the slave's node resolution time against ln|ε| on both sides, over the offsets above ten times the sweep's own floor that resolve after the fall, in the longest run whose local slopes stay within 10 percent of their median. Each side's line comes from Q's last crossing after the fall with τ_slave held, and carries stated ranges of its own as the master's windows do. The table holds τ_slave, t_fall, t_b,slave, the floor, the fit region of ε, each side's intercept c_slave and the ranges.

The slave loop of sg13g2_dfrbp_1 at typ (release run `74dc17a4d3a8-release-2026-12-21`, reports/typ.md, section Slave loop):

| Data edge | t_fall (ps) | t_b,slave − t_b (s) | τ (ps) | τ_slave (ps) | Fit region of ε (s) | Slave line on Q |
|---|---:|---:|---:|---:|---|---|
| rise | 564 | 6.2e-15 | 65.65 | 91.90 | 4.6e-22 to 1.0e-15 | captured side; Q never crosses on the missed side |
| fall | 586 | 3.6e-15 | 65.65 | 91.60 | 2.2e-22 to 4.6e-16 | missed side; on the captured side Q falls 141 ps after the clock at every ε and makes no late crossing |

τ_slave is 1.4 times τ, so a picosecond of resolution after the fall is worth 1/1.4 of one before it. Its line is straight from about 2e-17 s down to the floor, and the runs at 1e-15 s resolve up to 91 ps ahead of it, where the handed-over level is no longer linear in ε. The slave bench took 165 runs and 633 core-seconds for the two edges, which is why the CI sample leaves it out (signoff/pending, plan:mtbf:slave_loop_ci).

The line was checked against two plain two-stage decks (`meta::second_sim`). With the clock falling at t_fall and D 1e-17 s ahead of t_b,slave, stage 1's Q crossed 1245.30 ps after the capture event against 1240.47 ps from the line, within 4.84 ps of a bound of 31.85 ps (half of τ_slave ln 2), and stage 2 took the new data; 1e-17 s behind, Q1 stayed low. Stage 2's D hangs on Q1 through an ideal buffer there, because with stage 2's D on Q1 itself the slave hung more than 1e-17 s away from t_b,slave: the load on Q reaches the slave's node through net1, and moved the slave's balance point. With the clock falling 300 ps later, at 864 ps, a search in the same deck put the slave's balance point 4.9e-17 s from the master's, and D 1e-18 s ahead of it gave Q1 at 1332.58 ps against 1332.15 ps from the moved line; the line left at the bench's fall would have given 1452.07 ps (`a_later_fall_meets_the_moved_slave_line`, outside the default run, run once for this section).

## MTBF of a synchronizer chain

`resfit mtbf` (`mtbf`) reads results/metastability.csv and a chain file with one `[[crossing]]` each: name, source and destination clock in MHz, the destination clock's duty cycle, f_D in changes per microsecond, the stage count N, the cell, and optionally each resolving stage's settling time in ps (`settling_ps`) and, for a latch chain, each stage's transparent phase. tests/cases/chains.toml is an example. For each crossing and each corner and temperature of the cell it prints log10 of the MTBF in seconds and in years, the margin against the required MTBF (from `--required-years`, else the crossing's, else the file's), the label of each loop's window, and the least MTBF with the corner that gives it.

    1 / MTBF = f_C f_D / 2 × Σ_edges,sides W(t_1) × Π_{i ≥ 2} W(t_CQ,nom + S_i) / W(t_CQ,nom)

with t_1 = t_CQ,nom + S_1. W(t) is a side's window for Q's last crossing later than t after the capture event. Up to the handover t_h = t_high + d_Q, with d_Q = c − c_res of the side (or of the other side where this one has no window), it is the master's line e^{(c − t)/τ}. Past it, it is the slave's line moved to the chain's clock, e^{(c_slave + (t_high − t_fall)(1 − τ_slave/τ) − t)/τ_slave}. The level handed over grows as e^{t_high/τ} with the master's time high, and the slave then resolves from it with τ_slave, so a stage's exponent is S_master/τ + S_slave/τ_slave, and the slave's measured intercept carries the step between the two loops that a joined line would miss. Each resolving stage after the first multiplies by the smallest reduction W(t_CQ,nom + S_i) / W(t_CQ,nom) of any row and side with a window. The sum is taken in the log domain, so S/τ of thousands gives a finite result.

Without settling times, S of each resolving stage is estimated as T − t_CQ,nom − t_setup, with t_CQ,nom of each data edge and the later t_setup of the two edges, and the printout says so. T is the clock period for a flip-flop chain. A latch chain must alternate phases, and each stage gets its hold phase, the time from its closing edge to the next stage's closing edge. N below 2, S ≤ 0, f_D = 0, f_D above the source clock, a duty cycle outside (0, 1), a latch cell in a flip-flop chain, phases given for a flip-flop, a latch chain on one phase, a garbled chain file and a cell or corner that the table lacks are errors.

Each loop's window is judged against its own stated ranges: the master's at min(t_1, t_h), the slave's at t_1 − (t_high − t_fall)(1 − τ_slave/τ), the time on the slave bench whose handed-over level is the same. A time in a fitted or conservative range is modelled, one in an unmodelled range is labelled unmodelled, and one past the last range is labelled extrapolated along the fitted line, with the decades (t − t_end)/(τ ln 10) of that loop's own τ. A side in a no-late-crossing range adds nothing. reports/mtbf.md holds the per-corner table of 2- and 3-stage chains, written by `resfit mtbf --report`, and CI writes it again and fails when it differs.

reports/mtbf.md gives the figures of sg13g2_dfrbp_1 at typ from release run `b10937e0db58-release-2026-12-22`. Two stages meet 1000 years at 100 and 200 MHz and miss at 500 MHz and 1 GHz, and three stages miss at 1 GHz. At 200 MHz and 50 % duty the master's window is extrapolated past its deepest offset and the slave's past its own, and reports/mtbf.md gives the decades of each. Applying τ to the whole cycle of that chain (the second review's case 1) would have made its window 4.1 decades smaller and its MTBF as much larger.

## Run cache

Every ngspice run is kept in build/cache under a SHA-256 key of everything that decides its outcome: the rendered deck, and for a pipe session every batch of commands sent before the answer, together with the kit's standard-cell netlist, every file of its ngspice model and OSDI folders, the .spiceinit and the output of `ngspice --version`. Only runs that passed every check of their session are kept. With `--reuse`, `resfit characterise` and `resfit verify` take the kept log of a run whose key is found instead of starting ngspice, and parse it exactly as a fresh one. A pipe session is answered from the cache for as long as every batch before has been. At the first batch the cache does not hold, ngspice is started and first given every earlier batch of the session, so that the process has the history the kept answers had, and from then on every batch is simulated. Each command ends with a line that says how many sessions and batches were reused.

A release or the CI sample never reuses. CI empties build/cache before the sample, so the held-out gate and the planted-fault copies that signoff makes from the project and its build reuse only the sample's own runs of that CI run. A fault in the fit or the table writer changes no deck, so its copy rebuilds `resfit` and analyses again without starting ngspice. A fault that changes a deck is simulated from the first run it changes. The test `a_faulty_copy_whose_patch_changes_no_deck_reuses_every_session_and_fails_on_a_value` (tests/faulty_copy.rs) builds a copy with a planted fault in the table reader and runs the held-out gate on one committed row against the clean copy's kept runs.
