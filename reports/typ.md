# Metastability at typ

These figures were measured by run `3c08bb94c913-release-2026-12-20` with direct ngspice transients at the typ corner (1.20 V). For every cell, temperature and data edge we sweep the data-edge offset δ on both sides of the balance point t_b. τ is the common slope of the storage-node resolution time against ln|δ| on both sides. Each side's window W comes from Q's last 50 % crossing, t_CQ = c − τ ln(|δ| / 1 s) with τ held, over the longest run of offsets whose local slope stays within 10 % of the loop's, and is referred to the nominal. T_W is the sum of the two windows. A flip-flop's nominal is t_CQ with data settled 1 ns before the capture event. Each side's stated range ends below the first fitted offset, going up from the deepest, whose residual misses the held-out bound (5 % or 2 ps), and the row claims nothing outside it.

A latch captures on its closing edge, and with data settled 1 ns earlier Q has followed D long before that edge. Its nominal is therefore the transparent D to Q delay t_DQ, and its windows fit t_CQ from the closing edge only at offsets where Q resolves after that edge.

## Results

| Cell | Temp (C) | Data edge | t_b (ps) | Floor (s) | Nominal (ps) | τ, storage nodes (ps) | τ, Q crossings (ps) | W captured (s) | W missed (s) | T_W (s) | Stated range, captured (s) | Stated range, missed (s) | Unmodelled late Q (s) | Fit points | Residual RMS (ps) | t_setup (ps) | t_hold (ps) | T_MW (ps) | Extrapolated |
|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|---:|---:|---:|---:|---:|---|
| sg13g2_dfrbp_1 | 25 | fall | 97.2906 | 1.00e-23 | 177.20 t_CQ | 65.65 | 60.03 | 8.24e-12 | none | 8.24e-12 | 4.64e-17 to 1.00e-13 | none | missed side below 5.01e-21 | 8 | 14.624 | 118.20 | -22.50 | 95.70 | no |
| sg13g2_dfrbp_1 | 25 | rise | 93.7121 | 1.26e-22 | 200.35 t_CQ | 65.65 | 64.82 | 7.09e-12 | none | 7.09e-12 | 1.26e-21 to 1.00e-13 | none | none | 21 | 5.549 | 118.30 | -44.30 | 74.00 | no |
| sg13g2_dlhq_1 | 25 | fall | 37.9383 | 1.00e-23 | 173.85 t_DQ | 55.00 | 54.49 | 2.32e-12 | none | 2.32e-12 | 1.26e-22 to 1.00e-13 | none | none | 28 | 3.600 | 47.20 | -4.20 | 43.00 | no |
| sg13g2_dlhq_1 | 25 | rise | 92.0780 | 1.00e-23 | 197.88 t_DQ | 55.08 | 59.02 | none | 5.93e-13 | 5.93e-13 | none | 1.26e-22 to 2.00e-21 | captured side below 1.00e-12 | 9 | 3.537 | 99.80 | -32.20 | 67.60 | no |
| sg13g2_dllrq_1 | 25 | fall | 85.6980 | 1.00e-23 | 186.72 t_DQ | 59.12 | 58.61 | 1.26e-12 | none | 1.26e-12 | 1.26e-22 to 1.00e-13 | none | none | 28 | 3.525 | 94.10 | -37.60 | 56.50 | no |
| sg13g2_dllrq_1 | 25 | rise | 75.6211 | 1.00e-23 | 214.98 t_DQ | 59.23 | 63.67 | none | 8.74e-13 | 8.74e-13 | none | 5.01e-22 to 7.94e-21 | captured side below 4.64e-12 | 9 | 4.004 | 89.10 | -15.10 | 74.00 | no |

Offsets and windows are in seconds, times in picoseconds. A floor equal to the deepest offset swept means the storage nodes still resolved cleanly there, so the floor lies at or below it. A side whose Q shows no late event has no window (none), and T_W is then the other side's window alone. Where a side shows late Q events at too few offsets above ten times the floor to fit a window, they are left unmodelled below the offset given, and predictions from the row hold only for t_CQ short of them.

## Setup and hold of sg13g2_dfrbp_1

Setup is the least data-to-clock time, and hold the least clock-to-data time, at which clock to Q stays within 10 % of its nominal value, with Q starting opposite to the level captured. Each point is found to 0.1 ps by a bracketed regula falsi search. Both arcs start on the kit's 4 by 4 constraint index. Each interval was probed halfway along both outer lines of the other axis, and a midpoint that linear interpolation missed by more than 1 ps joined the index.

| Arc | index_1, D transition (1ns) | index_2, CLK transition (1ns) | Entries | ngspice runs | Runs an entry | Core-seconds | Largest midpoint miss left (ps) |
|---|---|---|---:|---:|---:|---:|---:|
| setup_rising | 0.0186, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074 | 0.0186, 0.04971, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074 | 420 | 3202 | 7.6 | 2672.4 | 1.00 |
| hold_rising | 0.0186, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074 | 0.0186, 0.04971, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074 | 392 | 2989 | 7.6 | 2796.1 | 1.00 |

| Arc | Axis | Added point | Reason |
|---|---|---:|---|
| setup_rising | D | 0.26748 | midpoint of 0.0186 to 0.51636 missed linear interpolation by 13.35 ps (rise constraint, CLK slew 2.5074) |
| setup_rising | D | 0.88968 | midpoint of 0.51636 to 1.263 missed linear interpolation by 8.95 ps (fall constraint, CLK slew 0.0186) |
| setup_rising | D | 1.8852 | midpoint of 1.263 to 2.5074 missed linear interpolation by 8.15 ps (fall constraint, CLK slew 2.5074) |
| setup_rising | CLK | 0.26748 | midpoint of 0.0186 to 0.51636 missed linear interpolation by 21.70 ps (fall constraint, D slew 2.5074) |
| setup_rising | CLK | 0.88968 | midpoint of 0.51636 to 1.263 missed linear interpolation by 5.40 ps (fall constraint, D slew 0.0186) |
| setup_rising | CLK | 1.8852 | midpoint of 1.263 to 2.5074 missed linear interpolation by 4.45 ps (rise constraint, D slew 2.5074) |
| setup_rising | D | 0.14304 | midpoint of 0.0186 to 0.26748 missed linear interpolation by 3.60 ps (rise constraint, CLK slew 2.5074) |
| setup_rising | D | 0.39192 | midpoint of 0.26748 to 0.51636 missed linear interpolation by 3.00 ps (fall constraint, CLK slew 0.0186) |
| setup_rising | D | 0.70302 | midpoint of 0.51636 to 0.88968 missed linear interpolation by 3.00 ps (fall constraint, CLK slew 0.0186) |
| setup_rising | D | 1.07634 | midpoint of 0.88968 to 1.263 missed linear interpolation by 1.65 ps (fall constraint, CLK slew 2.5074) |
| setup_rising | D | 1.5741 | midpoint of 1.263 to 1.8852 missed linear interpolation by 2.65 ps (fall constraint, CLK slew 2.5074) |
| setup_rising | D | 2.1963 | midpoint of 1.8852 to 2.5074 missed linear interpolation by 1.60 ps (fall constraint, CLK slew 2.5074) |
| setup_rising | CLK | 0.14304 | midpoint of 0.0186 to 0.26748 missed linear interpolation by 10.45 ps (fall constraint, D slew 2.5074) |
| setup_rising | CLK | 0.39192 | midpoint of 0.26748 to 0.51636 missed linear interpolation by 2.15 ps (fall constraint, D slew 0.0186) |
| setup_rising | CLK | 0.70302 | midpoint of 0.51636 to 0.88968 missed linear interpolation by 1.90 ps (rise constraint, D slew 2.5074) |
| setup_rising | CLK | 1.07634 | midpoint of 0.88968 to 1.263 missed linear interpolation by 1.05 ps (rise constraint, D slew 2.5074) |
| setup_rising | CLK | 1.5741 | midpoint of 1.263 to 1.8852 missed linear interpolation by 1.50 ps (rise constraint, D slew 2.5074) |
| setup_rising | D | 0.20526 | midpoint of 0.14304 to 0.26748 missed linear interpolation by 1.05 ps (rise constraint, CLK slew 2.5074) |
| setup_rising | CLK | 0.08082 | midpoint of 0.0186 to 0.14304 missed linear interpolation by 5.50 ps (rise constraint, D slew 0.0186) |
| setup_rising | CLK | 0.20526 | midpoint of 0.14304 to 0.26748 missed linear interpolation by 1.70 ps (fall constraint, D slew 2.5074) |
| setup_rising | CLK | 0.04971 | midpoint of 0.0186 to 0.08082 missed linear interpolation by 1.90 ps (rise constraint, D slew 0.0186) |
| hold_rising | D | 0.26748 | midpoint of 0.0186 to 0.51636 missed linear interpolation by 20.05 ps (fall constraint, CLK slew 0.0186) |
| hold_rising | D | 0.88968 | midpoint of 0.51636 to 1.263 missed linear interpolation by 7.20 ps (fall constraint, CLK slew 2.5074) |
| hold_rising | D | 1.8852 | midpoint of 1.263 to 2.5074 missed linear interpolation by 7.00 ps (fall constraint, CLK slew 2.5074) |
| hold_rising | CLK | 0.26748 | midpoint of 0.0186 to 0.51636 missed linear interpolation by 14.40 ps (fall constraint, D slew 0.0186) |
| hold_rising | CLK | 0.88968 | midpoint of 0.51636 to 1.263 missed linear interpolation by 4.20 ps (fall constraint, D slew 0.0186) |
| hold_rising | CLK | 1.8852 | midpoint of 1.263 to 2.5074 missed linear interpolation by 3.25 ps (fall constraint, D slew 0.0186) |
| hold_rising | D | 0.14304 | midpoint of 0.0186 to 0.26748 missed linear interpolation by 7.25 ps (rise constraint, CLK slew 0.0186) |
| hold_rising | D | 0.39192 | midpoint of 0.26748 to 0.51636 missed linear interpolation by 3.05 ps (fall constraint, CLK slew 0.0186) |
| hold_rising | D | 0.70302 | midpoint of 0.51636 to 0.88968 missed linear interpolation by 2.45 ps (fall constraint, CLK slew 2.5074) |
| hold_rising | D | 1.07634 | midpoint of 0.88968 to 1.263 missed linear interpolation by 1.35 ps (fall constraint, CLK slew 2.5074) |
| hold_rising | D | 1.5741 | midpoint of 1.263 to 1.8852 missed linear interpolation by 2.20 ps (fall constraint, CLK slew 2.5074) |
| hold_rising | D | 2.1963 | midpoint of 1.8852 to 2.5074 missed linear interpolation by 1.40 ps (fall constraint, CLK slew 2.5074) |
| hold_rising | CLK | 0.14304 | midpoint of 0.0186 to 0.26748 missed linear interpolation by 7.05 ps (fall constraint, D slew 2.5074) |
| hold_rising | CLK | 0.39192 | midpoint of 0.26748 to 0.51636 missed linear interpolation by 3.85 ps (rise constraint, D slew 2.5074) |
| hold_rising | CLK | 0.70302 | midpoint of 0.51636 to 0.88968 missed linear interpolation by 1.50 ps (fall constraint, D slew 0.0186) |
| hold_rising | D | 0.20526 | midpoint of 0.14304 to 0.26748 missed linear interpolation by 1.75 ps (fall constraint, CLK slew 0.0186) |
| hold_rising | CLK | 0.08082 | midpoint of 0.0186 to 0.14304 missed linear interpolation by 6.50 ps (rise constraint, D slew 2.5074) |
| hold_rising | CLK | 0.20526 | midpoint of 0.14304 to 0.26748 missed linear interpolation by 1.45 ps (fall constraint, D slew 2.5074) |
| hold_rising | CLK | 0.3297 | midpoint of 0.26748 to 0.39192 missed linear interpolation by 1.40 ps (rise constraint, D slew 2.5074) |
| hold_rising | CLK | 0.04971 | midpoint of 0.0186 to 0.08082 missed linear interpolation by 1.40 ps (rise constraint, D slew 2.5074) |

Constraint runs use reltol 3e-4 with chgtol=1e-18, trtol=3 and a 20 ps largest step. At the setup of D rise at D and CLK slews 0.0186 and 0.0186, searched to 0.01 ps, they give 118.290 ps against 118.310 ps with reltol 1e-5 and 1 ps steps, 0.020 ps apart.

## Setup and hold of sg13g2_dlhq_1

Setup is the least time by which D must lead the closing edge of GATE so that the transparent D to Q delay t_DQ stays within 10 % of its value with D settled 1 ns earlier, with Q starting opposite to the new level. Hold is the least time after the closing edge that D must keep the old level so that Q and both storage nodes stay within 10 % of the supply of their levels when D starts to move. Each point is found to 0.1 ps by a bracketed regula falsi search. Both arcs start on the kit's 4 by 4 constraint index. Each interval was probed halfway along both outer lines of the other axis, and a midpoint that linear interpolation missed by more than 1 ps joined the index.

| Arc | index_1, D transition (1ns) | index_2, GATE transition (1ns) | Entries | ngspice runs | Runs an entry | Core-seconds | Largest midpoint miss left (ps) |
|---|---|---|---:|---:|---:|---:|---:|
| setup_falling | 0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074 | 0.0186, 0.04971, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074 | 364 | 3200 | 8.8 | 902.7 | 0.95 |
| hold_falling | 0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074 | 0.0186, 0.04971, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074 | 364 | 2874 | 7.9 | 1885.5 | 0.95 |

| Arc | Axis | Added point | Reason |
|---|---|---:|---|
| setup_falling | D | 0.26748 | midpoint of 0.0186 to 0.51636 missed linear interpolation by 17.10 ps (fall constraint, GATE slew 0.0186) |
| setup_falling | D | 0.88968 | midpoint of 0.51636 to 1.263 missed linear interpolation by 4.80 ps (fall constraint, GATE slew 0.0186) |
| setup_falling | D | 1.8852 | midpoint of 1.263 to 2.5074 missed linear interpolation by 4.15 ps (fall constraint, GATE slew 0.0186) |
| setup_falling | GATE | 0.26748 | midpoint of 0.0186 to 0.51636 missed linear interpolation by 21.40 ps (fall constraint, D slew 2.5074) |
| setup_falling | GATE | 0.88968 | midpoint of 0.51636 to 1.263 missed linear interpolation by 5.80 ps (fall constraint, D slew 2.5074) |
| setup_falling | GATE | 1.8852 | midpoint of 1.263 to 2.5074 missed linear interpolation by 4.35 ps (fall constraint, D slew 2.5074) |
| setup_falling | D | 0.14304 | midpoint of 0.0186 to 0.26748 missed linear interpolation by 8.40 ps (fall constraint, GATE slew 0.0186) |
| setup_falling | D | 0.39192 | midpoint of 0.26748 to 0.51636 missed linear interpolation by 1.80 ps (fall constraint, GATE slew 0.0186) |
| setup_falling | D | 0.70302 | midpoint of 0.51636 to 0.88968 missed linear interpolation by 1.65 ps (rise constraint, GATE slew 0.0186) |
| setup_falling | D | 1.5741 | midpoint of 1.263 to 1.8852 missed linear interpolation by 1.35 ps (rise constraint, GATE slew 0.0186) |
| setup_falling | GATE | 0.14304 | midpoint of 0.0186 to 0.26748 missed linear interpolation by 9.20 ps (fall constraint, D slew 2.5074) |
| setup_falling | GATE | 0.39192 | midpoint of 0.26748 to 0.51636 missed linear interpolation by 2.50 ps (fall constraint, D slew 2.5074) |
| setup_falling | GATE | 0.70302 | midpoint of 0.51636 to 0.88968 missed linear interpolation by 2.05 ps (fall constraint, D slew 2.5074) |
| setup_falling | GATE | 1.5741 | midpoint of 1.263 to 1.8852 missed linear interpolation by 1.35 ps (fall constraint, D slew 2.5074) |
| setup_falling | D | 0.08082 | midpoint of 0.0186 to 0.14304 missed linear interpolation by 3.35 ps (fall constraint, GATE slew 2.5074) |
| setup_falling | D | 0.20526 | midpoint of 0.14304 to 0.26748 missed linear interpolation by 1.20 ps (fall constraint, GATE slew 0.0186) |
| setup_falling | GATE | 0.08082 | midpoint of 0.0186 to 0.14304 missed linear interpolation by 5.20 ps (rise constraint, D slew 0.0186) |
| setup_falling | GATE | 0.20526 | midpoint of 0.14304 to 0.26748 missed linear interpolation by 1.80 ps (fall constraint, D slew 2.5074) |
| setup_falling | GATE | 0.04971 | midpoint of 0.0186 to 0.08082 missed linear interpolation by 2.20 ps (rise constraint, D slew 0.0186) |
| hold_falling | D | 0.26748 | midpoint of 0.0186 to 0.51636 missed linear interpolation by 18.15 ps (fall constraint, GATE slew 2.5074) |
| hold_falling | D | 0.88968 | midpoint of 0.51636 to 1.263 missed linear interpolation by 4.85 ps (rise constraint, GATE slew 2.5074) |
| hold_falling | D | 1.8852 | midpoint of 1.263 to 2.5074 missed linear interpolation by 3.65 ps (rise constraint, GATE slew 2.5074) |
| hold_falling | GATE | 0.26748 | midpoint of 0.0186 to 0.51636 missed linear interpolation by 18.75 ps (fall constraint, D slew 0.0186) |
| hold_falling | GATE | 0.88968 | midpoint of 0.51636 to 1.263 missed linear interpolation by 4.90 ps (fall constraint, D slew 2.5074) |
| hold_falling | GATE | 1.8852 | midpoint of 1.263 to 2.5074 missed linear interpolation by 3.90 ps (fall constraint, D slew 2.5074) |
| hold_falling | D | 0.14304 | midpoint of 0.0186 to 0.26748 missed linear interpolation by 9.35 ps (fall constraint, GATE slew 0.0186) |
| hold_falling | D | 0.39192 | midpoint of 0.26748 to 0.51636 missed linear interpolation by 1.80 ps (rise constraint, GATE slew 0.0186) |
| hold_falling | D | 0.70302 | midpoint of 0.51636 to 0.88968 missed linear interpolation by 1.60 ps (fall constraint, GATE slew 0.0186) |
| hold_falling | D | 1.5741 | midpoint of 1.263 to 1.8852 missed linear interpolation by 1.55 ps (rise constraint, GATE slew 2.5074) |
| hold_falling | GATE | 0.14304 | midpoint of 0.0186 to 0.26748 missed linear interpolation by 9.05 ps (fall constraint, D slew 0.0186) |
| hold_falling | GATE | 0.39192 | midpoint of 0.26748 to 0.51636 missed linear interpolation by 2.10 ps (fall constraint, D slew 2.5074) |
| hold_falling | GATE | 0.70302 | midpoint of 0.51636 to 0.88968 missed linear interpolation by 1.90 ps (fall constraint, D slew 2.5074) |
| hold_falling | GATE | 1.5741 | midpoint of 1.263 to 1.8852 missed linear interpolation by 1.30 ps (fall constraint, D slew 2.5074) |
| hold_falling | D | 0.08082 | midpoint of 0.0186 to 0.14304 missed linear interpolation by 3.75 ps (fall constraint, GATE slew 0.0186) |
| hold_falling | D | 0.20526 | midpoint of 0.14304 to 0.26748 missed linear interpolation by 1.30 ps (fall constraint, GATE slew 2.5074) |
| hold_falling | GATE | 0.08082 | midpoint of 0.0186 to 0.14304 missed linear interpolation by 3.35 ps (rise constraint, D slew 0.0186) |
| hold_falling | GATE | 0.20526 | midpoint of 0.14304 to 0.26748 missed linear interpolation by 1.30 ps (fall constraint, D slew 0.0186) |
| hold_falling | GATE | 0.04971 | midpoint of 0.0186 to 0.08082 missed linear interpolation by 1.25 ps (rise constraint, D slew 0.0186) |

Constraint runs use reltol 3e-4 with chgtol=1e-18, trtol=3 and a 20 ps largest step. At the setup of D rise at D and GATE slews 0.0186 and 0.0186, searched to 0.01 ps, they give 99.800 ps against 99.800 ps with reltol 1e-5 and 1 ps steps, 0.000 ps apart.

## Setup and hold of sg13g2_dllrq_1

Setup is the least time by which D must lead the closing edge of GATE_N so that the transparent D to Q delay t_DQ stays within 10 % of its value with D settled 1 ns earlier, with Q starting opposite to the new level. Hold is the least time after the closing edge that D must keep the old level so that Q and both storage nodes stay within 10 % of the supply of their levels when D starts to move. Each point is found to 0.1 ps by a bracketed regula falsi search. Both arcs start on the kit's 4 by 4 constraint index. Each interval was probed halfway along both outer lines of the other axis, and a midpoint that linear interpolation missed by more than 1 ps joined the index.

| Arc | index_1, D transition (1ns) | index_2, GATE_N transition (1ns) | Entries | ngspice runs | Runs an entry | Core-seconds | Largest midpoint miss left (ps) |
|---|---|---|---:|---:|---:|---:|---:|
| setup_rising | 0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074 | 0.0186, 0.04971, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.5074 | 390 | 3451 | 8.8 | 959.9 | 0.95 |
| hold_rising | 0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074 | 0.0186, 0.04971, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074 | 364 | 2884 | 7.9 | 1818.3 | 0.85 |

| Arc | Axis | Added point | Reason |
|---|---|---:|---|
| setup_rising | D | 0.26748 | midpoint of 0.0186 to 0.51636 missed linear interpolation by 17.00 ps (fall constraint, GATE_N slew 0.0186) |
| setup_rising | D | 0.88968 | midpoint of 0.51636 to 1.263 missed linear interpolation by 4.70 ps (fall constraint, GATE_N slew 0.0186) |
| setup_rising | D | 1.8852 | midpoint of 1.263 to 2.5074 missed linear interpolation by 4.05 ps (fall constraint, GATE_N slew 0.0186) |
| setup_rising | GATE_N | 0.26748 | midpoint of 0.0186 to 0.51636 missed linear interpolation by 21.05 ps (rise constraint, D slew 0.0186) |
| setup_rising | GATE_N | 0.88968 | midpoint of 0.51636 to 1.263 missed linear interpolation by 5.90 ps (rise constraint, D slew 0.0186) |
| setup_rising | GATE_N | 1.8852 | midpoint of 1.263 to 2.5074 missed linear interpolation by 4.55 ps (rise constraint, D slew 2.5074) |
| setup_rising | D | 0.14304 | midpoint of 0.0186 to 0.26748 missed linear interpolation by 8.50 ps (fall constraint, GATE_N slew 0.0186) |
| setup_rising | D | 0.39192 | midpoint of 0.26748 to 0.51636 missed linear interpolation by 1.80 ps (fall constraint, GATE_N slew 0.0186) |
| setup_rising | D | 0.70302 | midpoint of 0.51636 to 0.88968 missed linear interpolation by 1.60 ps (fall constraint, GATE_N slew 0.0186) |
| setup_rising | D | 1.5741 | midpoint of 1.263 to 1.8852 missed linear interpolation by 1.30 ps (fall constraint, GATE_N slew 0.0186) |
| setup_rising | GATE_N | 0.14304 | midpoint of 0.0186 to 0.26748 missed linear interpolation by 10.35 ps (rise constraint, D slew 0.0186) |
| setup_rising | GATE_N | 0.39192 | midpoint of 0.26748 to 0.51636 missed linear interpolation by 2.40 ps (rise constraint, D slew 0.0186) |
| setup_rising | GATE_N | 0.70302 | midpoint of 0.51636 to 0.88968 missed linear interpolation by 2.10 ps (rise constraint, D slew 0.0186) |
| setup_rising | GATE_N | 1.07634 | midpoint of 0.88968 to 1.263 missed linear interpolation by 1.00 ps (rise constraint, D slew 2.5074) |
| setup_rising | GATE_N | 1.5741 | midpoint of 1.263 to 1.8852 missed linear interpolation by 1.55 ps (rise constraint, D slew 2.5074) |
| setup_rising | D | 0.08082 | midpoint of 0.0186 to 0.14304 missed linear interpolation by 3.35 ps (rise constraint, GATE_N slew 2.5074) |
| setup_rising | D | 0.20526 | midpoint of 0.14304 to 0.26748 missed linear interpolation by 1.30 ps (fall constraint, GATE_N slew 0.0186) |
| setup_rising | GATE_N | 0.08082 | midpoint of 0.0186 to 0.14304 missed linear interpolation by 5.00 ps (fall constraint, D slew 0.0186) |
| setup_rising | GATE_N | 0.20526 | midpoint of 0.14304 to 0.26748 missed linear interpolation by 1.45 ps (rise constraint, D slew 0.0186) |
| setup_rising | GATE_N | 0.04971 | midpoint of 0.0186 to 0.08082 missed linear interpolation by 2.95 ps (fall constraint, D slew 0.0186) |
| hold_rising | D | 0.26748 | midpoint of 0.0186 to 0.51636 missed linear interpolation by 18.20 ps (fall constraint, GATE_N slew 0.0186) |
| hold_rising | D | 0.88968 | midpoint of 0.51636 to 1.263 missed linear interpolation by 4.70 ps (fall constraint, GATE_N slew 2.5074) |
| hold_rising | D | 1.8852 | midpoint of 1.263 to 2.5074 missed linear interpolation by 3.55 ps (fall constraint, GATE_N slew 0.0186) |
| hold_rising | GATE_N | 0.26748 | midpoint of 0.0186 to 0.51636 missed linear interpolation by 18.05 ps (rise constraint, D slew 0.0186) |
| hold_rising | GATE_N | 0.88968 | midpoint of 0.51636 to 1.263 missed linear interpolation by 5.05 ps (rise constraint, D slew 2.5074) |
| hold_rising | GATE_N | 1.8852 | midpoint of 1.263 to 2.5074 missed linear interpolation by 3.80 ps (rise constraint, D slew 2.5074) |
| hold_rising | D | 0.14304 | midpoint of 0.0186 to 0.26748 missed linear interpolation by 9.35 ps (fall constraint, GATE_N slew 0.0186) |
| hold_rising | D | 0.39192 | midpoint of 0.26748 to 0.51636 missed linear interpolation by 1.90 ps (rise constraint, GATE_N slew 2.5074) |
| hold_rising | D | 0.70302 | midpoint of 0.51636 to 0.88968 missed linear interpolation by 1.70 ps (fall constraint, GATE_N slew 2.5074) |
| hold_rising | D | 1.5741 | midpoint of 1.263 to 1.8852 missed linear interpolation by 1.20 ps (rise constraint, GATE_N slew 0.0186) |
| hold_rising | GATE_N | 0.14304 | midpoint of 0.0186 to 0.26748 missed linear interpolation by 8.90 ps (rise constraint, D slew 0.0186) |
| hold_rising | GATE_N | 0.39192 | midpoint of 0.26748 to 0.51636 missed linear interpolation by 2.00 ps (rise constraint, D slew 2.5074) |
| hold_rising | GATE_N | 0.70302 | midpoint of 0.51636 to 0.88968 missed linear interpolation by 1.70 ps (rise constraint, D slew 2.5074) |
| hold_rising | GATE_N | 1.5741 | midpoint of 1.263 to 1.8852 missed linear interpolation by 1.20 ps (rise constraint, D slew 0.0186) |
| hold_rising | D | 0.08082 | midpoint of 0.0186 to 0.14304 missed linear interpolation by 3.60 ps (fall constraint, GATE_N slew 0.0186) |
| hold_rising | D | 0.20526 | midpoint of 0.14304 to 0.26748 missed linear interpolation by 1.25 ps (rise constraint, GATE_N slew 2.5074) |
| hold_rising | GATE_N | 0.08082 | midpoint of 0.0186 to 0.14304 missed linear interpolation by 3.45 ps (rise constraint, D slew 0.0186) |
| hold_rising | GATE_N | 0.20526 | midpoint of 0.14304 to 0.26748 missed linear interpolation by 1.25 ps (rise constraint, D slew 0.0186) |
| hold_rising | GATE_N | 0.04971 | midpoint of 0.0186 to 0.08082 missed linear interpolation by 1.25 ps (fall constraint, D slew 0.0186) |

Constraint runs use reltol 3e-4 with chgtol=1e-18, trtol=3 and a 20 ps largest step. At the setup of D rise at D and GATE_N slews 0.0186 and 0.0186, searched to 0.01 ps, they give 89.010 ps against 88.940 ps with reltol 1e-5 and 1 ps steps, 0.070 ps apart.

## Against the kit's tables

signoff's reference check of configuration resolution puts our delays and slews 1.63 % and our setup and hold 13.14 % from the kit's typ tables at the median (kit_median_error_typ_constraints_pct). Below, our table is read at the kit's first constraint index point, and our bench is run once with the data edge at the kit's value, which gives the pushout that the kit's figure stands for under our definition (for a latch's hold, the disturbance).

sg13g2_dfrbp_1, libraries of run `3c08bb94c913-release-2026-12-20`:

| Table | Kit (ps) | Ours (ps) | Ours less kit (ps) | Our bench at the kit's value |
|---|---:|---:|---:|---:|
| setup_rising rise_constraint | 112.48 | 118.30 | +5.82 | 13.3 % pushout |
| setup_rising fall_constraint | 114.92 | 118.20 | +3.28 | 13.7 % pushout |
| hold_rising rise_constraint | -56.24 | -44.30 | +11.94 | 19.1 % pushout |
| hold_rising fall_constraint | -31.79 | -22.50 | +9.29 | 17.3 % pushout |

At the kit's values our bench measures 13.3 to 19.1 % pushout on the pushout arcs, so the kit's tables stand for a criterion looser than our 10 %.

sg13g2_dlhq_1, libraries of run `3c08bb94c913-release-2026-12-20`:

| Table | Kit (ps) | Ours (ps) | Ours less kit (ps) | Our bench at the kit's value |
|---|---:|---:|---:|---:|
| setup_falling rise_constraint | 102.70 | 99.80 | -2.90 | 4.9 % pushout |
| setup_falling fall_constraint | 46.46 | 47.20 | +0.74 | 11.2 % pushout |
| hold_falling rise_constraint | -95.36 | -32.20 | +63.16 | 100.0 % of the supply disturbed |
| hold_falling fall_constraint | -36.68 | -4.20 | +32.48 | 100.0 % of the supply disturbed |

At the kit's values our bench measures 4.9 to 11.2 % pushout on the pushout arcs, so the kit's tables stand for a criterion on both sides of our 10 %.

sg13g2_dllrq_1, libraries of run `3c08bb94c913-release-2026-12-20`:

| Table | Kit (ps) | Ours (ps) | Ours less kit (ps) | Our bench at the kit's value |
|---|---:|---:|---:|---:|
| setup_rising rise_constraint | 80.69 | 89.10 | +8.41 | 24.9 % pushout |
| setup_rising fall_constraint | 92.92 | 94.10 | +1.18 | 12.7 % pushout |
| hold_rising rise_constraint | -66.02 | -15.10 | +50.92 | 78.3 % of the supply disturbed |
| hold_rising fall_constraint | -83.14 | -37.60 | +45.54 | 100.0 % of the supply disturbed |

At the kit's values our bench measures 12.7 to 24.9 % pushout on the pushout arcs, so the kit's tables stand for a criterion looser than our 10 %.

## Budget

The first two columns are those of run `18896ead70bf-release-2026-12-20`, whose report this one replaced.

| Step | ngspice runs before | Core-seconds before | ngspice runs | Core-seconds |
|---|---:|---:|---:|---:|
| delay arcs and pin capacitance, sg13g2_dfrbp_1 | 203 | 338.6 | 203 | 392.6 |
| delay arcs and pin capacitance, sg13g2_dlhq_1 | 330 | 143.4 | 330 | 205.8 |
| delay arcs and pin capacitance, sg13g2_dllrq_1 | 295 | 141.4 | 295 | 201.4 |
| balance point | 312 | 640.7 | 213 | 327.3 |
| offset sweep and nominal | 642 | 1342.8 | 642 | 1470.5 |
| setup arc, sg13g2_dfrbp_1 | 3202 | 2171.5 | 3202 | 2672.4 |
| hold arc, sg13g2_dfrbp_1 | 2989 | 2187.0 | 2989 | 2796.1 |
| tolerance check, sg13g2_dfrbp_1 | 9 | 10.5 | 9 | 17.6 |
| full-length check, sg13g2_dfrbp_1 | – | – | 174 | 136.8 |
| setup arc, sg13g2_dlhq_1 | 3200 | 831.9 | 3200 | 902.7 |
| hold arc, sg13g2_dlhq_1 | 2874 | 1681.1 | 2874 | 1885.5 |
| tolerance check, sg13g2_dlhq_1 | 8 | 5.7 | 8 | 4.9 |
| full-length check, sg13g2_dlhq_1 | – | – | 168 | 76.6 |
| setup arc, sg13g2_dllrq_1 | 3451 | 1224.3 | 3451 | 959.9 |
| hold arc, sg13g2_dllrq_1 | 2884 | 2231.2 | 2884 | 1818.3 |
| tolerance check, sg13g2_dllrq_1 | 10 | 9.2 | 10 | 10.9 |
| full-length check, sg13g2_dllrq_1 | – | – | 174 | 105.5 |
| Total | 20409 | 12959.3 | 20826 | 13984.7 |
