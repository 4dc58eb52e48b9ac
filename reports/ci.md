# CI time on two cores

`.ci/run` was timed on a clean clone of commit 6fa6280, pinned to two cores with `taskset -c 0,1` and started with an empty HOME. It ended green in 1570 s (SIGNOFF OPEN, with only pending rows open, all three planted faults caught). The sample holds sg13g2_dfrbp_1 and sg13g2_dlhq_1 at typ. This commit measures the falling setup of sg13g2_dfrbp_1 under the still history of D (section Histories of D) and adds the listed-point test to the unit tests (two searches). The last two columns come from another host than the rest: there the previous commit, d0f9335, took 1738 s, and its sample's 4908 runs took 2285 core-seconds against 4854 at 0de9fa7 with the same decks, so that host runs them about twice as fast and the columns before cannot be set beside these two. Commit 0de9fa7 is the timing with the MTBF calculator's stage, 795d6d7 with the stated ranges and the third planted fault, a5b75e9 under the chosen histories of D, 6a4362d before them, 6fd9e29 had the run cache and the latch in the sample but the committed halving index, and afa1282 was the last timing with sg13g2_dfrbp_1 alone.

| Stage | afa1282 (s) | 6fd9e29 (s) | 6a4362d (s) | a5b75e9 (s) | 795d6d7 (s) | 0de9fa7 (s) | d0f9335, other host (s) | 6fa6280, other host (s) |
|---|---:|---:|---:|---:|---:|---:|---:|---:|
| release build | 69 | 90 | 75 | 103 | 147 | 128 | 76 | 63 |
| unit tests | 121 | 296 | 245 | 299 | 343 | 336 | 181 | 179 |
| MTBF calculator | – | – | – | – | – | 0 | 0 | 0 |
| sample characterisation | 1063 | 1992 | 1876 | 2127 | 2416 | 2523 | 1192 | 1123 |
| held-out gate and setup and hold gate | 85 | 48 | 60 | 134 | 197 | 211 | 114 | 54 |
| signoff | 400 | 93 | 106 | 106 | 348 | 352 | 175 | 151 |
| total | 1738 | 2519 | 2362 | 2769 | 3451 | 3550 | 1738 | 1570 |

The limit is 60 minutes and the target 45; on this host CI ends well inside both. Its load moves whole steps, though: the delay step of sg13g2_dfrbp_1, the same code and decks in both runs, took 330.5 core-seconds at d0f9335 and 234.2 at 6fa6280 (build/sample/reports/typ.md of runs `d0f9335f2c76-sample-2026-12-22` and `6fa628035f95-sample-2026-12-22`), so the totals differ by more than the change. What the change itself moved: the setup arc of sg13g2_dfrbp_1 took 950 runs and 367.6 core-seconds against 870 and 200.7, because its falling table now runs the start sequence's reset pulse and capture that the operating point skips, and the gates took 54 s against 114, because the curve's next worst histories of that arc are now the shortest and 5 ns still histories in place of 10 and 50 ns of quiet after an earlier move. Scaled to the host of the 0de9fa7 timing, about 170 core-seconds more in the sample and 60 s less in the gates would add roughly 50 s, which would leave that host no margin; the slave loop (about 320 s there, signoff/pending, plan:mtbf:slave_loop_ci) still waits for cuts elsewhere.

## Histories of D

Every setup and hold table is measured under the history of D that histories.toml chooses for it (doc/method.md, section History of D), and CI rebuilds the sample's tables under that choice without measuring the curve again. The curve of the three cells at typ with the still histories (run `37d4c6a3da42-release_history-2026-12-22`) took 8021 runs and 4627.6 core-seconds on eight cores in 10 minutes. It chose D quiet from the operating point for every setup table but two: the falling setup of sg13g2_dfrbp_1, measured at the shortest quiet time after the start sequence's capture of the old level with D still since, and the falling setup of sg13g2_dllrq_1, whose entries are each the later of two histories. Every hold table takes the shortest quiet time after a fast earlier move, on a latch with or without its close and reopen. The setup and hold gate searches each point between the grid under the chosen history and the curve's next worst one.

## Warm-started searches

A release search now starts from a bracket whose two ends are run, centred on the line through the last two entries found on its table line or on a guess from the neighbours, whichever is tighter, and the guess from the neighbours carries the clock's step of the nearest found line over to the point (doc/method.md, section Setup and hold). The table compares two release runs of the three cells at typ under the same chosen histories: the search before this change in a copy of commit cbbb187 with its search and guesses taken back (run `cbbb187f5311+dirty-release-2026-12-21`, not published), and the published release (run `7f8c7fe0eb93-release-2026-12-21`). Both chose the same index for every arc, and every Liberty table of the two came out the same to the last digit, so the warm start changed no answer. Runs include the probes.

| Cell | Arc | Entries | Runs before | Runs an entry before | Runs after | Runs an entry after |
|---|---|---:|---:|---:|---:|---:|
| sg13g2_dfrbp_1 | setup_rising | 392 | 3820 | 9.7 | 3442 | 8.8 |
| sg13g2_dfrbp_1 | hold_rising | 312 | 3539 | 11.3 | 3452 | 11.1 |
| sg13g2_dlhq_1 | setup_falling | 312 | 3765 | 12.1 | 3664 | 11.7 |
| sg13g2_dlhq_1 | hold_falling | 312 | 3752 | 12.0 | 3360 | 10.8 |
| sg13g2_dllrq_1 | setup_rising | 312 | 5677 | 18.2 | 5360 | 17.2 |
| sg13g2_dllrq_1 | hold_rising | 288 | 3579 | 12.4 | 3228 | 11.2 |

The whole release took 24758 runs against 26380. The gain is all in the grid fill, where the carried step replaces an interpolation across the whole index. On sg13g2_dfrbp_1 the grid took 1339 and 1225 runs (setup, hold) against 1993 and 1567. The probes lost a little: the bracket runs both its ends where the old search ran the predicted point and then one step beside it, so with a close guess it takes about one run more (884 and 977 runs at the fourth probe level against 741 and 834). The falling setup of sg13g2_dllrq_1 is searched under two histories, which is why that arc takes 17 runs an entry. CI searches from the committed values, and with a spread of one lattice step a search still takes the nominal and two runs.

## Planted faults

signoff copies the project with its build, so each copy finds the sample's build/cache. The figures are from the signoff stage of commit 795d6d7, where the three faulty copies ran side by side on the two cores and the faults check took 327 s (331 s at 0de9fa7, 86 s with the first two alone at 6a4362d). Outside CI, a copy of the project at commit b740ab7 with the window_times_1000 patch rebuilt on two pinned cores in 112 s when its target folder was copied with `cp -r`, which gives the dependencies' build outputs new times so that they are built again, in 63 s with `cp -a`, which rebuilt resfit alone, and in 72 s with resfit at opt-level 1, so a cheaper optimisation level is no lever.

| Copy | Rebuild of `resfit` (s) | Whole check (s) | Sessions reused | Pipe batches reused | Catch |
|---|---:|---:|---:|---:|---|
| clean, sg13g2_dlhq_1 fall | 1 | 1 | 16 of 16, then 5 of 5 | 40 of 40 | passes, worst held-out point 0.336 of its bound |
| clean, sg13g2_dfrbp_1 rise | 0 | 0 | 16 of 16, then 5 of 5 | 35 of 35 | passes, worst held-out point 0.330 of its bound |
| tau_log10 | 122 | 122 | 16 of 16 | 40 of 40 | the analysis refuses the captured side of sg13g2_dlhq_1's falling edge, whose line misses the held-out bound at its deepest offsets |
| window_times_1000 | 120 | 120 | 16 of 16, then 5 of 5 | 40 of 40 | held-out gate failed, error 52.66 times the bound at δ = −2.15e-11 s |
| edges_swapped | 77 | 169 | 16 of 16, then 0 of 5 | 35 of 35 | held-out gate failed, the written balance point off by more than 2.15e-12 s (12 held-out runs on the other side) |

The first two faults change no deck and start no ngspice. edges_swapped writes the rising edge's row of sg13g2_dfrbp_1 under the falling edge's name, so the gate renders the falling edge's set-aside sessions at a balance point 3.58 ps from their own and simulates them, 92 s of its check. A faulty copy rebuilds the whole `resfit` crate, because its path differs from the build's, and three rebuilds side by side on two cores take 77 to 122 s each. Before the run cache each copy measured the edge afresh, and the faults took 388 s at afa1282.

## Constraint index

The index of each setup and hold arc is now chosen by the bound (doc/method.md, section Setup and hold). The earlier index came from halving the kit's intervals (release run `3c08bb94c913-release-2026-12-20`) and the new one from release run `e46b180b27da-release-2026-12-21`. Entries are per data edge. The worst between-point error is the largest distance of `resfit verify --only between` from the table's bilinear value over both data edges. Its points are midpoints of each index's own intervals, so the two columns judge different points.

| Cell | Arc | Entries before | Entries after | Worst between before (ps) | Worst between after (ps) |
|---|---|---:|---:|---:|---:|
| sg13g2_dfrbp_1 | setup_rising | 210 (14 by 15) | 182 (14 by 13) | 0.80 | 0.35 |
| sg13g2_dfrbp_1 | hold_rising | 196 (14 by 14) | 156 (12 by 13) | 0.63 | 0.75 |
| sg13g2_dlhq_1 | setup_falling | 182 (13 by 14) | 156 (12 by 13) | 0.80 | 0.35 |
| sg13g2_dlhq_1 | hold_falling | 182 (13 by 14) | 144 (12 by 12) | 0.70 | 0.95 |
| sg13g2_dllrq_1 | setup_rising | 195 (13 by 15) | 156 (12 by 13) | 0.80 | 0.60 |
| sg13g2_dllrq_1 | hold_rising | 182 (13 by 14) | 121 (11 by 11) | 0.75 | 0.90 |

Every table is smaller and still well inside the 2 ps gate, so the new index stays. The release pays for it with probes that do not land on the grid: its setup and hold steps took 20724 runs against 18600 with halving (reports/typ.md). CI keeps the committed index, so it gains only the smaller grid.

## One more cell and corner

sg13g2_dllrq_1 at typ, characterised as CI characterises the sample (`--guesses liberty --keep-index`, run `42f2785ddc92-one_more-2026-12-21`) on two pinned cores while CI ran on two others, took 712 s in 2201 runs and 1390 core-seconds, before its share of the gates and signoff. With the 2362 s above, a third cell and corner would bring CI to about 3100 s, past the 45-minute target and inside the 60-minute limit. fast_cold and slow_hot have no committed library yet, so a corner of sg13g2_dfrbp_1 there would run the release's probes as well.

## Where a run's time goes

`resfit profile --run CONFIG` runs one run of each kind with the product's deck, step and tolerances, at full length, and splits its CPU time into the start-up sequence (up to where D first moves), the measured event (until the last input ramp has ended and Q stays within 10 percent of its final rail) and the tail. Each timed run pauses at a breakpoint at the end of each part, so the parts come from one run. The figures are medians of three runs of run `5fc608d22a3b-profile-2026-12-20` at typ (rising D, committed setup and hold offsets, δ = −1e-18 s for the sweep point). The machine was shared, and single figures spread by up to a factor of two between repeats, while the time points agreed exactly.

| Kind | Cell | Total (s) | Start-up (s) | Event (s) | Tail (s) | Time points, start-up / event / tail |
|---|---|---:|---:|---:|---:|---|
| delay | sg13g2_dfrbp_1 | 1.10 | 0.78 | 0.24 | 0.09 | 569 / 231 / 105 |
| setup | sg13g2_dfrbp_1 | 0.75 | 0.47 | 0.22 | 0.06 | 358 / 189 / 78 |
| hold | sg13g2_dfrbp_1 | 0.57 | 0.33 | 0.21 | 0.04 | 377 / 301 / 87 |
| balance trial | sg13g2_dfrbp_1 | 2.69 | 1.18 | 0.37 | 1.14 | 1862 / 416 / 2763 |
| sweep point | sg13g2_dfrbp_1 | 3.34 | 1.43 | 1.07 | 0.84 | 1918 / 1391 / 1735 |
| delay | sg13g2_dlhq_1 | 0.44 | 0.31 | 0.09 | 0.04 | 575 / 216 / 107 |
| latch setup | sg13g2_dlhq_1 | 0.32 | 0.19 | 0.09 | 0.04 | 298 / 167 / 77 |
| latch hold | sg13g2_dlhq_1 | 0.68 | 0.31 | 0.26 | 0.12 | 229 / 255 / 140 |
| balance trial | sg13g2_dlhq_1 | 1.41 | 0.71 | 0.11 | 0.60 | 1856 / 274 / 2906 |
| sweep point | sg13g2_dlhq_1 | 1.52 | 0.51 | 0.40 | 0.61 | 1914 / 1109 / 2013 |

A metastability run spends about 40 percent on the start-up at its 1 ps step and 25 to 45 percent on a tail in which the loop has long resolved, and the balance point took 52 such runs an edge. A constraint run spends about 60 percent on the start-up and under 10 percent on its tail. So we took these levers:

| Lever | Where it pays | Taken |
|---|---|---|
| Metastability runs end at their verdict | the tail of every balance trial and sweep point | yes |
| Guarded balance search | 52 runs an edge down to 30 to 40 | yes |
| Constraint runs end at their verdict | the tail, under 10 percent, and the part of the event after Q has settled | yes, with the full-length check of each table line's first entry |
| Runs start from a settled state | the start-up, about 40 percent of a metastability run and 60 percent of a constraint run | no: restarted runs are not the same runs (`plan:budget:restart`) |
| Delay runs start later | three quarters of a delay run is the start-up with its 2 ns quiet slots | not in this change |
| Planted faults and the held-out gate reuse the sample's runs | every run of a faulty copy whose patch changes no deck, and every held-out session | yes, with the run cache (section Planted faults) |
| Setup and hold index chosen by the bound | the grid of every table in CI | yes (section Constraint index) |

Restarted from the node voltages at a quiet moment, metastability runs moved the balance point of both sample cells by 6.5e-19 to 3.5e-17 s, four to six decades above the floor, and constraint runs missed the full-length lattice point at one of 16 points (doc/method.md).

## Levers on the CI sample

Runs and core-seconds of each step of the sample characterisation (sg13g2_dfrbp_1 at typ, constraint searches from the committed values), before the levers (run `8d895c639e90-sample-2026-12-20`, commit 8d895c6) and after them (run `afa128265537-sample-2026-12-20`, commit afa1282). The delay step is unchanged code and shows how alike the two machines' loads were.

| Step | Lever | Runs before | Core-seconds before | Runs after | Core-seconds after |
|---|---|---:|---:|---:|---:|
| delay arcs and pin capacitance | none | 203 | 320.4 | 203 | 276.0 |
| balance point | guarded search, runs that end at their verdict | 104 | 196.4 | 65 | 114.1 |
| offset sweep and nominal | runs that end at their verdict | 214 | 460.7 | 214 | 439.8 |
| setup arc | runs that end at their verdict | 932 | 529.1 | 932 | 574.7 |
| hold arc | runs that end at their verdict | 870 | 504.7 | 870 | 563.4 |
| tolerance check | none | 9 | 8.2 | 9 | 9.4 |
| full-length check | new with the early end | – | – | 174 | 81.6 |
| total | | 2332 | 2019.6 | 2467 | 2059.0 |

Only the balance point shows its gain clear of the machine. A deck of five hold runs of sg13g2_dfrbp_1 with the product's saves, run three times on one pinned core while CI ran on two others, took 2.25, 3.24 and 3.34 s of user time, so a step whose runs got 10 or 25 percent shorter can come out slower, as setup and hold did here. By the profile the early end saves under 10 percent of a constraint run and a quarter of a sweep point. The searches took exactly the runs they took before, and every committed Liberty table came out the same in the release, so the early end changed no answer. The full-length check added 174 runs. The planted faults, which measure sg13g2_dlhq_1's falling edge, went from 524 to 388 s.

On the release of three cells at typ (run `3c08bb94c913-release-2026-12-20`), reports/typ.md gives every step beside the release it replaced.
