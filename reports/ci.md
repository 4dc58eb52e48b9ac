# CI time on two cores

`.ci/run` was timed on a clean clone of commit af043f5, pinned to two cores with `taskset -c 0,1` and started with an empty HOME. It ended green (SIGNOFF OPEN, with only pending rows open).

| Stage | Wall time (s) |
|---|---:|
| release build | 75 |
| unit tests | 88 |
| sample characterisation (sg13g2_dfrbp_1 at typ, with setup and hold) | 1332 |
| held-out gate and setup and hold gate | 133 |
| signoff, of which the planted faults 645 s | 658 |
| total | 2286 |

The limit is 60 minutes. This commit ends each stated range below the first fitted offset that misses the held-out bound, judges three held-out points on each side with a window, and runs constraint transients with a 20 ps largest step instead of 100 ps. The unit tests gained a plain-deck hold at a slow D slew (13 s) and a run of five drawn offsets on three rows (about 10 s). The planted faults still measure sg13g2_dlhq_1's falling edge (ci/fault.toml). The τ fault is now caught when the analysis refuses to state a range for the side, the window fault by the held-out gate.

The previous timing, of commit 0100e1b with 100 ps constraint steps, took 3349 s (sample characterisation 1815 s, planted faults 1013 s). A clean clone of commit 102f686, which already held the stated ranges but still the 100 ps steps, took 2322 s on the same two cores (sample characterisation 1342 s, planted faults 649 s). Both later runs were faster than 0100e1b in every stage that runs ngspice, the planted faults included, whose work did not change (649 s against 1013 s), so most of that difference lies in the machine and not in the change. Between the two later runs the 20 ps step moved the sample characterisation from 1342 to 1332 s. With sg13g2_dlhq_1 in the sample the characterisation ran past 60 minutes on two cores at commit 077be1b, so the latch stays out of the sample for now (signoff/pending, `sample:liberty:sg13g2_dlhq_1/typ/present`).
