# CI time on two cores

`.ci/run` was timed on a clean clone of commit afa1282, pinned to two cores with `taskset -c 0,1` and started with an empty HOME. It ended green (SIGNOFF OPEN, with only pending rows open). The earlier column is the timing of commit 8d895c6, before the runs ended at their verdict and before the guarded balance search.

| Stage | 8d895c6 (s) | afa1282 (s) |
|---|---:|---:|
| release build | 71 | 69 |
| unit tests | 96 | 121 |
| sample characterisation (sg13g2_dfrbp_1 at typ, with setup and hold) | 1041 | 1063 |
| held-out gate and setup and hold gate | 101 | 85 |
| signoff | 532 | 400 |
| total | 1841 | 1738 |

The limit is 60 minutes. The sample characterisation is the cost of one cell and corner in CI. Its ngspice sessions took 2059 core-seconds (the Budget table of build/sample/reports/typ.md, run `afa128265537-sample-2026-12-20`), so on two cores about 1030 s of the stage is ngspice and the rest, about 33 s, is analysis, plots and the written files. The gates simulate the held-out offsets of both rows and 48 setup and hold points between the grid afresh. Of the signoff stage, the planted faults took 388 s. Each of the three copies (the clean one and two faults) runs `cargo build` before it characterises sg13g2_dlhq_1's falling edge. A faulty copy of commit 3c08bb9 rebuilt in 31 s on the same two cores, so at least 62 s of the faults are rebuilds; the clean copy's build was not timed. The unit tests now hold the searches of 16 constraint points three ways on both sample cells (about 45 s on two cores) and the canned stop waveforms.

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
