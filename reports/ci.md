# CI time on two cores

`.ci/run` was timed on a clean clone of commit 46a9522, pinned to two cores with `taskset -c 0,1` and started with an empty HOME. It ended green (SIGNOFF OPEN, with only pending rows open). Another job was running on the machine's remaining cores at the time.

| Stage | Wall time (s) |
|---|---:|
| release build | 90 |
| unit tests | 42 |
| sample characterisation (sg13g2_dfrbp_1 at typ) | 353 |
| held-out gate | 27 |
| signoff, of which the two planted faults 797 s | 811 |
| total | 1323 |

The limit is 60 minutes. The planted faults dominate, because signoff characterises a clean copy and each faulty copy afresh. Those runs measure pin capacitance and metastability only (`--metastability-only`).
