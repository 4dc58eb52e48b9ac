# CI time on two cores

`.ci/run` was timed on a clean clone of commit f755d21, pinned to two cores with `taskset -c 0,1` and started with an empty HOME. It ended green (SIGNOFF OPEN, with only pending rows open).

| Stage | Wall time (s) |
|---|---:|
| release build | 93 |
| unit tests | 45 |
| sample characterisation (sg13g2_dfrbp_1 at typ) | 348 |
| held-out gate | 28 |
| signoff, of which the two planted faults 702 s | 716 |
| total | 1230 |

The limit is 60 minutes. The planted faults dominate, because signoff characterises a clean copy and each faulty copy afresh. Those runs measure pin capacitance and metastability only (`--metastability-only`).
