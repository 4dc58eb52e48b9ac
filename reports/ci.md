# CI time on two cores

`.ci/run` was timed on a clean clone of commit e27df41, pinned to two cores with `taskset -c 0,1` and started with an empty HOME. It ended green (SIGNOFF OPEN, with only pending rows open).

| Stage | Wall time (s) |
|---|---:|
| release build | 98 |
| unit tests | 69 |
| sample characterisation (sg13g2_dfrbp_1 at typ, with setup and hold) | 1048 |
| held-out gate and setup and hold gate | 49 |
| signoff, of which the two planted faults 774 s | 792 |
| total | 2056 |

The limit is 60 minutes. The sample's setup and hold searches start from the committed library's values on its index (`--guesses liberty --keep-index`), which takes about two runs a table entry. Without `--keep-index`, the sample also probes every interval of the index, and a clean clone of commit cf789df took 1582 s for the sample characterisation and 2474 s in all. The planted faults run pin capacitance and metastability only (`--metastability-only`), because signoff characterises a clean copy and each faulty copy afresh.
