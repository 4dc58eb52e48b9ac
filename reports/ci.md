# CI time on two cores

`.ci/run` was timed on a clean clone of commit 0100e1b, pinned to two cores with `taskset -c 0,1` and started with an empty HOME. It ended green (SIGNOFF OPEN, with only pending rows open).

| Stage | Wall time (s) |
|---|---:|
| release build | 105 |
| unit tests | 159 |
| sample characterisation (sg13g2_dfrbp_1 at typ, with setup and hold) | 1815 |
| held-out gate and setup and hold gate | 234 |
| signoff, of which the planted faults 1013 s | 1035 |
| total | 3349 |

The limit is 60 minutes. Metastability runs take 1 ps steps and a dense stretch of the sweep since the latches were added, which made every metastability run about three times as costly, and the planted faults now measure sg13g2_dlhq_1's falling edge (signoff runs that command on a clean copy and on each faulty copy, 1013 s for the three). The sample's setup and hold searches start from the committed library's values on its index (`--guesses liberty --keep-index`), about two runs a table entry.

With sg13g2_dlhq_1 in the sample as well, a clean clone of commit 077be1b on two cores had spent 1908 s in the sample characterisation, after 295 s of build and unit tests, and was still searching setup and hold when it was stopped. The same commit on six cores took 1343 s for the sample characterisation (6526 core-seconds, of which setup and hold 2888 and metastability 2417). The latch therefore stays out of the sample for now (signoff/pending, `sample:liberty:sg13g2_dlhq_1/typ/present`).
