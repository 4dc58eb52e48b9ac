# Metastability at typ

These figures were measured by run `e46b180b27da-release-2026-12-21` with direct ngspice transients at the typ corner (1.20 V). For every cell, temperature and data edge we sweep the data-edge offset δ on both sides of the balance point t_b. τ is the common slope of the storage-node resolution time against ln|δ| on both sides. Each side's window W comes from Q's last 50 % crossing, t_CQ = c − τ ln(|δ| / 1 s) with τ held, over the longest run of offsets whose local slope stays within 10 % of the loop's, and is referred to the nominal. T_W is the sum of the two windows. A flip-flop's nominal is t_CQ with data settled 1 ns before the capture event. Each side's stated range ends below the first fitted offset, going up from the deepest, whose residual misses the held-out bound (5 % or 2 ps), and the row claims nothing outside it.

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

Setup is the least data-to-clock time, and hold the least clock-to-data time, at which clock to Q stays within 10 % of its nominal value, with Q starting opposite to the level captured. Each point is found to 0.1 ps by a bracketed regula falsi search. Each axis of both arcs was probed at 16 steps across every interval of the kit's 4 by 4 constraint index, along both outer lines of the other axis and for both data edges. The index holds the kit's points and the fewest probed positions between which linear interpolation meets every probe within 1 ps. The runs and core-seconds of each arc include its probes.

| Arc | index_1, D transition (1ns) | index_2, CLK transition (1ns) | Entries | ngspice runs | Runs an entry | Core-seconds | Largest probe miss left (ps) |
|---|---|---|---:|---:|---:|---:|---:|
| setup_rising | 0.0186, 0.14304, 0.23637, 0.3297, 0.42303, 0.51636, 0.656355, 0.843015, 1.02968, 1.263, 1.49633, 1.80742, 2.1963, 2.5074 | 0.0186, 0.04971, 0.08082, 0.14304, 0.23637, 0.36081, 0.51636, 0.749685, 1.07634, 1.263, 1.72965, 2.35185, 2.5074 | 364 | 3686 | 10.1 | 2619.0 | 1.00 |
| hold_rising | 0.0186, 0.11193, 0.17415, 0.26748, 0.39192, 0.51636, 0.70302, 0.936345, 1.263, 1.65187, 2.04075, 2.5074 | 0.0186, 0.04971, 0.08082, 0.14304, 0.20526, 0.29859, 0.39192, 0.51636, 0.749685, 1.07634, 1.263, 1.80742, 2.5074 | 312 | 3293 | 10.6 | 2691.5 | 0.97 |

| Arc | Axis | Added point | Why it is needed |
|---|---|---:|---|
| setup_rising | D | 0.14304 | without it, linear interpolation from 0.0186 to 0.23637 misses the probe at 0.14304 by 2.61 ps (rise constraint, CLK slew 2.5074) |
| setup_rising | D | 0.23637 | without it, linear interpolation from 0.14304 to 0.3297 misses the probe at 0.23637 by 2.30 ps (rise constraint, CLK slew 2.5074) |
| setup_rising | D | 0.3297 | without it, linear interpolation from 0.23637 to 0.42303 misses the probe at 0.3297 by 1.95 ps (rise constraint, CLK slew 0.0186) |
| setup_rising | D | 0.42303 | without it, linear interpolation from 0.3297 to 0.51636 misses the probe at 0.42303 by 1.60 ps (fall constraint, CLK slew 0.0186) |
| setup_rising | D | 0.656355 | without it, linear interpolation from 0.51636 to 0.843015 misses the probe at 0.656355 by 2.46 ps (fall constraint, CLK slew 0.0186) |
| setup_rising | D | 0.843015 | without it, linear interpolation from 0.656355 to 1.02968 misses the probe at 0.843015 by 2.25 ps (fall constraint, CLK slew 2.5074) |
| setup_rising | D | 1.02968 | without it, linear interpolation from 0.843015 to 1.263 misses the probe at 1.02968 by 2.17 ps (fall constraint, CLK slew 0.0186) |
| setup_rising | D | 1.49633 | without it, linear interpolation from 1.263 to 1.80742 misses the probe at 1.49633 by 2.07 ps (fall constraint, CLK slew 2.5074) |
| setup_rising | D | 1.80742 | without it, linear interpolation from 1.49633 to 2.1963 misses the probe at 1.80742 by 2.59 ps (fall constraint, CLK slew 2.5074) |
| setup_rising | D | 2.1963 | without it, linear interpolation from 1.80742 to 2.5074 misses the probe at 2.11852 by 2.08 ps (fall constraint, CLK slew 2.5074) |
| setup_rising | CLK | 0.04971 | without it, linear interpolation from 0.0186 to 0.08082 misses the probe at 0.04971 by 1.90 ps (rise constraint, D slew 0.0186) |
| setup_rising | CLK | 0.08082 | without it, linear interpolation from 0.04971 to 0.14304 misses the probe at 0.08082 by 2.40 ps (rise constraint, D slew 0.0186) |
| setup_rising | CLK | 0.14304 | without it, linear interpolation from 0.08082 to 0.23637 misses the probe at 0.14304 by 4.08 ps (fall constraint, D slew 2.5074) |
| setup_rising | CLK | 0.23637 | without it, linear interpolation from 0.14304 to 0.36081 misses the probe at 0.23637 by 3.90 ps (fall constraint, D slew 2.5074) |
| setup_rising | CLK | 0.36081 | without it, linear interpolation from 0.23637 to 0.51636 misses the probe at 0.36081 by 3.03 ps (fall constraint, D slew 2.5074) |
| setup_rising | CLK | 0.749685 | without it, linear interpolation from 0.51636 to 1.07634 misses the probe at 0.749685 by 3.57 ps (fall constraint, D slew 0.0186) |
| setup_rising | CLK | 1.07634 | without it, linear interpolation from 0.749685 to 1.263 misses the probe at 0.98301 by 2.01 ps (rise constraint, D slew 2.5074) |
| setup_rising | CLK | 1.72965 | without it, linear interpolation from 1.263 to 2.35185 misses the probe at 1.80742 by 3.70 ps (rise constraint, D slew 2.5074) |
| setup_rising | CLK | 2.35185 | without it, linear interpolation from 1.72965 to 2.5074 misses the probe at 2.11852 by 1.40 ps (fall constraint, D slew 0.0186) |
| hold_rising | D | 0.11193 | without it, linear interpolation from 0.0186 to 0.17415 misses the probe at 0.11193 by 2.50 ps (rise constraint, CLK slew 0.0186) |
| hold_rising | D | 0.17415 | without it, linear interpolation from 0.11193 to 0.26748 misses the probe at 0.17415 by 2.92 ps (fall constraint, CLK slew 0.0186) |
| hold_rising | D | 0.26748 | without it, linear interpolation from 0.17415 to 0.39192 misses the probe at 0.26748 by 3.59 ps (fall constraint, CLK slew 0.0186) |
| hold_rising | D | 0.39192 | without it, linear interpolation from 0.26748 to 0.51636 misses the probe at 0.39192 by 3.05 ps (fall constraint, CLK slew 0.0186) |
| hold_rising | D | 0.70302 | without it, linear interpolation from 0.51636 to 0.936345 misses the probe at 0.70302 by 2.96 ps (fall constraint, CLK slew 2.5074) |
| hold_rising | D | 0.936345 | without it, linear interpolation from 0.70302 to 1.263 misses the probe at 0.936345 by 3.43 ps (fall constraint, CLK slew 2.5074) |
| hold_rising | D | 1.65187 | without it, linear interpolation from 1.263 to 2.04075 misses the probe at 1.5741 by 3.16 ps (fall constraint, CLK slew 2.5074) |
| hold_rising | D | 2.04075 | without it, linear interpolation from 1.65187 to 2.5074 misses the probe at 2.04075 by 2.90 ps (fall constraint, CLK slew 2.5074) |
| hold_rising | CLK | 0.04971 | without it, linear interpolation from 0.0186 to 0.08082 misses the probe at 0.04971 by 1.40 ps (rise constraint, D slew 2.5074) |
| hold_rising | CLK | 0.08082 | without it, linear interpolation from 0.04971 to 0.14304 misses the probe at 0.08082 by 3.40 ps (rise constraint, D slew 2.5074) |
| hold_rising | CLK | 0.14304 | without it, linear interpolation from 0.08082 to 0.20526 misses the probe at 0.14304 by 2.55 ps (fall constraint, D slew 2.5074) |
| hold_rising | CLK | 0.20526 | without it, linear interpolation from 0.14304 to 0.29859 misses the probe at 0.20526 by 2.00 ps (fall constraint, D slew 2.5074) |
| hold_rising | CLK | 0.29859 | without it, linear interpolation from 0.20526 to 0.39192 misses the probe at 0.29859 by 3.35 ps (rise constraint, D slew 2.5074) |
| hold_rising | CLK | 0.39192 | without it, linear interpolation from 0.29859 to 0.51636 misses the probe at 0.39192 by 2.67 ps (rise constraint, D slew 2.5074) |
| hold_rising | CLK | 0.749685 | without it, linear interpolation from 0.51636 to 1.07634 misses the probe at 0.749685 by 2.76 ps (fall constraint, D slew 0.0186) |
| hold_rising | CLK | 1.07634 | without it, linear interpolation from 0.749685 to 1.263 misses the probe at 0.936345 by 1.53 ps (fall constraint, D slew 0.0186) |
| hold_rising | CLK | 1.80742 | without it, linear interpolation from 1.263 to 2.5074 misses the probe at 1.8852 by 3.25 ps (fall constraint, D slew 0.0186) |

Constraint runs use reltol 3e-4 with chgtol=1e-18, trtol=3 and a 20 ps largest step. At the setup of D rise at D and CLK slews 0.0186 and 0.0186, searched to 0.01 ps, they give 118.290 ps against 118.310 ps with reltol 1e-5 and 1 ps steps, 0.020 ps apart.

## Setup and hold of sg13g2_dlhq_1

Setup is the least time by which D must lead the closing edge of GATE so that the transparent D to Q delay t_DQ stays within 10 % of its value with D settled 1 ns earlier, with Q starting opposite to the new level. Hold is the least time after the closing edge that D must keep the old level so that Q and both storage nodes stay within 10 % of the supply of their levels when D starts to move. Each point is found to 0.1 ps by a bracketed regula falsi search. Each axis of both arcs was probed at 16 steps across every interval of the kit's 4 by 4 constraint index, along both outer lines of the other axis and for both data edges. The index holds the kit's points and the fewest probed positions between which linear interpolation meets every probe within 1 ps. The runs and core-seconds of each arc include its probes.

| Arc | index_1, D transition (1ns) | index_2, GATE transition (1ns) | Entries | ngspice runs | Runs an entry | Core-seconds | Largest probe miss left (ps) |
|---|---|---|---:|---:|---:|---:|---:|
| setup_falling | 0.0186, 0.08082, 0.14304, 0.23637, 0.36081, 0.51636, 0.749685, 1.02968, 1.263, 1.65187, 2.11852, 2.5074 | 0.0186, 0.04971, 0.08082, 0.14304, 0.23637, 0.36081, 0.51636, 0.749685, 1.07634, 1.263, 1.72965, 2.35185, 2.5074 | 312 | 3768 | 12.1 | 1120.1 | 1.00 |
| hold_falling | 0.0186, 0.08082, 0.14304, 0.23637, 0.36081, 0.51636, 0.749685, 1.02968, 1.263, 1.65187, 2.1963, 2.5074 | 0.0186, 0.04971, 0.08082, 0.14304, 0.23637, 0.36081, 0.51636, 0.749685, 1.02968, 1.263, 1.80742, 2.5074 | 288 | 3215 | 11.2 | 2139.0 | 0.99 |

| Arc | Axis | Added point | Why it is needed |
|---|---|---:|---|
| setup_falling | D | 0.08082 | without it, linear interpolation from 0.0186 to 0.14304 misses the probe at 0.08082 by 3.35 ps (fall constraint, GATE slew 2.5074) |
| setup_falling | D | 0.14304 | without it, linear interpolation from 0.08082 to 0.23637 misses the probe at 0.14304 by 3.08 ps (fall constraint, GATE slew 0.0186) |
| setup_falling | D | 0.23637 | without it, linear interpolation from 0.14304 to 0.36081 misses the probe at 0.23637 by 2.89 ps (fall constraint, GATE slew 0.0186) |
| setup_falling | D | 0.36081 | without it, linear interpolation from 0.23637 to 0.51636 misses the probe at 0.36081 by 2.51 ps (fall constraint, GATE slew 0.0186) |
| setup_falling | D | 0.749685 | without it, linear interpolation from 0.51636 to 1.02968 misses the probe at 0.749685 by 2.78 ps (fall constraint, GATE slew 0.0186) |
| setup_falling | D | 1.02968 | without it, linear interpolation from 0.749685 to 1.263 misses the probe at 0.98301 by 1.80 ps (fall constraint, GATE slew 0.0186) |
| setup_falling | D | 1.65187 | without it, linear interpolation from 1.263 to 2.11852 misses the probe at 1.65187 by 2.30 ps (fall constraint, GATE slew 0.0186) |
| setup_falling | D | 2.11852 | without it, linear interpolation from 1.65187 to 2.5074 misses the probe at 2.04075 by 1.67 ps (fall constraint, GATE slew 0.0186) |
| setup_falling | GATE | 0.04971 | without it, linear interpolation from 0.0186 to 0.08082 misses the probe at 0.04971 by 2.20 ps (rise constraint, D slew 0.0186) |
| setup_falling | GATE | 0.08082 | without it, linear interpolation from 0.04971 to 0.14304 misses the probe at 0.08082 by 2.00 ps (rise constraint, D slew 0.0186) |
| setup_falling | GATE | 0.14304 | without it, linear interpolation from 0.08082 to 0.23637 misses the probe at 0.14304 by 4.02 ps (fall constraint, D slew 2.5074) |
| setup_falling | GATE | 0.23637 | without it, linear interpolation from 0.14304 to 0.36081 misses the probe at 0.23637 by 4.07 ps (fall constraint, D slew 2.5074) |
| setup_falling | GATE | 0.36081 | without it, linear interpolation from 0.23637 to 0.51636 misses the probe at 0.36081 by 3.48 ps (fall constraint, D slew 2.5074) |
| setup_falling | GATE | 0.749685 | without it, linear interpolation from 0.51636 to 1.07634 misses the probe at 0.749685 by 3.91 ps (fall constraint, D slew 2.5074) |
| setup_falling | GATE | 1.07634 | without it, linear interpolation from 0.749685 to 1.263 misses the probe at 0.98301 by 2.12 ps (fall constraint, D slew 2.5074) |
| setup_falling | GATE | 1.72965 | without it, linear interpolation from 1.263 to 2.35185 misses the probe at 1.72965 by 3.51 ps (fall constraint, D slew 2.5074) |
| setup_falling | GATE | 2.35185 | without it, linear interpolation from 1.72965 to 2.5074 misses the probe at 2.11852 by 1.35 ps (fall constraint, D slew 2.5074) |
| hold_falling | D | 0.08082 | without it, linear interpolation from 0.0186 to 0.14304 misses the probe at 0.08082 by 3.75 ps (fall constraint, GATE slew 0.0186) |
| hold_falling | D | 0.14304 | without it, linear interpolation from 0.08082 to 0.23637 misses the probe at 0.14304 by 3.06 ps (fall constraint, GATE slew 2.5074) |
| hold_falling | D | 0.23637 | without it, linear interpolation from 0.14304 to 0.36081 misses the probe at 0.23637 by 2.96 ps (fall constraint, GATE slew 2.5074) |
| hold_falling | D | 0.36081 | without it, linear interpolation from 0.23637 to 0.51636 misses the probe at 0.36081 by 2.66 ps (rise constraint, GATE slew 0.0186) |
| hold_falling | D | 0.749685 | without it, linear interpolation from 0.51636 to 1.02968 misses the probe at 0.749685 by 2.73 ps (rise constraint, GATE slew 2.5074) |
| hold_falling | D | 1.02968 | without it, linear interpolation from 0.749685 to 1.263 misses the probe at 1.02968 by 1.91 ps (rise constraint, GATE slew 2.5074) |
| hold_falling | D | 1.65187 | without it, linear interpolation from 1.263 to 2.1963 misses the probe at 1.5741 by 2.50 ps (rise constraint, GATE slew 2.5074) |
| hold_falling | D | 2.1963 | without it, linear interpolation from 1.65187 to 2.5074 misses the probe at 1.96298 by 1.46 ps (rise constraint, GATE slew 2.5074) |
| hold_falling | GATE | 0.04971 | without it, linear interpolation from 0.0186 to 0.08082 misses the probe at 0.04971 by 1.25 ps (rise constraint, D slew 0.0186) |
| hold_falling | GATE | 0.08082 | without it, linear interpolation from 0.04971 to 0.14304 misses the probe at 0.08082 by 1.77 ps (fall constraint, D slew 0.0186) |
| hold_falling | GATE | 0.14304 | without it, linear interpolation from 0.08082 to 0.23637 misses the probe at 0.14304 by 3.42 ps (fall constraint, D slew 0.0186) |
| hold_falling | GATE | 0.23637 | without it, linear interpolation from 0.14304 to 0.36081 misses the probe at 0.23637 by 3.21 ps (fall constraint, D slew 0.0186) |
| hold_falling | GATE | 0.36081 | without it, linear interpolation from 0.23637 to 0.51636 misses the probe at 0.36081 by 2.93 ps (fall constraint, D slew 2.5074) |
| hold_falling | GATE | 0.749685 | without it, linear interpolation from 0.51636 to 1.02968 misses the probe at 0.749685 by 3.01 ps (fall constraint, D slew 2.5074) |
| hold_falling | GATE | 1.02968 | without it, linear interpolation from 0.749685 to 1.263 misses the probe at 0.98301 by 1.86 ps (fall constraint, D slew 2.5074) |
| hold_falling | GATE | 1.80742 | without it, linear interpolation from 1.263 to 2.5074 misses the probe at 1.80742 by 3.96 ps (fall constraint, D slew 2.5074) |

Constraint runs use reltol 3e-4 with chgtol=1e-18, trtol=3 and a 20 ps largest step. At the setup of D rise at D and GATE slews 0.0186 and 0.0186, searched to 0.01 ps, they give 99.800 ps against 99.800 ps with reltol 1e-5 and 1 ps steps, 0.000 ps apart.

## Setup and hold of sg13g2_dllrq_1

Setup is the least time by which D must lead the closing edge of GATE_N so that the transparent D to Q delay t_DQ stays within 10 % of its value with D settled 1 ns earlier, with Q starting opposite to the new level. Hold is the least time after the closing edge that D must keep the old level so that Q and both storage nodes stay within 10 % of the supply of their levels when D starts to move. Each point is found to 0.1 ps by a bracketed regula falsi search. Each axis of both arcs was probed at 16 steps across every interval of the kit's 4 by 4 constraint index, along both outer lines of the other axis and for both data edges. The index holds the kit's points and the fewest probed positions between which linear interpolation meets every probe within 1 ps. The runs and core-seconds of each arc include its probes.

| Arc | index_1, D transition (1ns) | index_2, GATE_N transition (1ns) | Entries | ngspice runs | Runs an entry | Core-seconds | Largest probe miss left (ps) |
|---|---|---|---:|---:|---:|---:|---:|
| setup_rising | 0.0186, 0.08082, 0.14304, 0.23637, 0.36081, 0.51636, 0.70302, 0.98301, 1.263, 1.72965, 2.27407, 2.5074 | 0.0186, 0.04971, 0.08082, 0.14304, 0.23637, 0.36081, 0.51636, 0.70302, 0.98301, 1.263, 1.72965, 2.27407, 2.5074 | 312 | 3791 | 12.2 | 1348.4 | 0.90 |
| hold_rising | 0.0186, 0.08082, 0.14304, 0.23637, 0.36081, 0.51636, 0.70302, 0.98301, 1.263, 1.80742, 2.5074 | 0.0186, 0.04971, 0.11193, 0.20526, 0.3297, 0.51636, 0.749685, 1.07634, 1.263, 1.80742, 2.5074 | 242 | 2971 | 12.3 | 2228.7 | 1.00 |

| Arc | Axis | Added point | Why it is needed |
|---|---|---:|---|
| setup_rising | D | 0.08082 | without it, linear interpolation from 0.0186 to 0.14304 misses the probe at 0.08082 by 3.35 ps (rise constraint, GATE_N slew 2.5074) |
| setup_rising | D | 0.14304 | without it, linear interpolation from 0.08082 to 0.23637 misses the probe at 0.14304 by 3.02 ps (fall constraint, GATE_N slew 0.0186) |
| setup_rising | D | 0.23637 | without it, linear interpolation from 0.14304 to 0.36081 misses the probe at 0.23637 by 2.80 ps (fall constraint, GATE_N slew 0.0186) |
| setup_rising | D | 0.36081 | without it, linear interpolation from 0.23637 to 0.51636 misses the probe at 0.36081 by 2.53 ps (fall constraint, GATE_N slew 0.0186) |
| setup_rising | D | 0.70302 | without it, linear interpolation from 0.51636 to 0.98301 misses the probe at 0.70302 by 2.30 ps (fall constraint, GATE_N slew 0.0186) |
| setup_rising | D | 0.98301 | without it, linear interpolation from 0.70302 to 1.263 misses the probe at 0.98301 by 2.15 ps (fall constraint, GATE_N slew 0.0186) |
| setup_rising | D | 1.72965 | without it, linear interpolation from 1.263 to 2.27407 misses the probe at 1.72965 by 2.88 ps (fall constraint, GATE_N slew 0.0186) |
| setup_rising | D | 2.27407 | without it, linear interpolation from 1.72965 to 2.5074 misses the probe at 2.11852 by 1.30 ps (rise constraint, GATE_N slew 0.0186) |
| setup_rising | GATE_N | 0.04971 | without it, linear interpolation from 0.0186 to 0.08082 misses the probe at 0.04971 by 2.95 ps (fall constraint, D slew 0.0186) |
| setup_rising | GATE_N | 0.08082 | without it, linear interpolation from 0.04971 to 0.14304 misses the probe at 0.08082 by 2.00 ps (rise constraint, D slew 0.0186) |
| setup_rising | GATE_N | 0.14304 | without it, linear interpolation from 0.08082 to 0.23637 misses the probe at 0.14304 by 3.52 ps (rise constraint, D slew 0.0186) |
| setup_rising | GATE_N | 0.23637 | without it, linear interpolation from 0.14304 to 0.36081 misses the probe at 0.23637 by 3.46 ps (rise constraint, D slew 0.0186) |
| setup_rising | GATE_N | 0.36081 | without it, linear interpolation from 0.23637 to 0.51636 misses the probe at 0.36081 by 3.27 ps (rise constraint, D slew 0.0186) |
| setup_rising | GATE_N | 0.70302 | without it, linear interpolation from 0.51636 to 0.98301 misses the probe at 0.749685 by 3.05 ps (rise constraint, D slew 0.0186) |
| setup_rising | GATE_N | 0.98301 | without it, linear interpolation from 0.70302 to 1.263 misses the probe at 0.98301 by 2.70 ps (rise constraint, D slew 2.5074) |
| setup_rising | GATE_N | 1.72965 | without it, linear interpolation from 1.263 to 2.27407 misses the probe at 1.72965 by 3.35 ps (rise constraint, D slew 2.5074) |
| setup_rising | GATE_N | 2.27407 | without it, linear interpolation from 1.72965 to 2.5074 misses the probe at 2.11852 by 1.45 ps (rise constraint, D slew 2.5074) |
| hold_rising | D | 0.08082 | without it, linear interpolation from 0.0186 to 0.14304 misses the probe at 0.08082 by 3.60 ps (fall constraint, GATE_N slew 0.0186) |
| hold_rising | D | 0.14304 | without it, linear interpolation from 0.08082 to 0.23637 misses the probe at 0.14304 by 3.10 ps (fall constraint, GATE_N slew 0.0186) |
| hold_rising | D | 0.23637 | without it, linear interpolation from 0.14304 to 0.36081 misses the probe at 0.23637 by 2.94 ps (rise constraint, GATE_N slew 2.5074) |
| hold_rising | D | 0.36081 | without it, linear interpolation from 0.23637 to 0.51636 misses the probe at 0.36081 by 2.60 ps (rise constraint, GATE_N slew 2.5074) |
| hold_rising | D | 0.70302 | without it, linear interpolation from 0.51636 to 0.98301 misses the probe at 0.70302 by 2.36 ps (fall constraint, GATE_N slew 2.5074) |
| hold_rising | D | 0.98301 | without it, linear interpolation from 0.70302 to 1.263 misses the probe at 0.936345 by 2.25 ps (fall constraint, GATE_N slew 2.5074) |
| hold_rising | D | 1.80742 | without it, linear interpolation from 1.263 to 2.5074 misses the probe at 1.80742 by 3.65 ps (fall constraint, GATE_N slew 2.5074) |
| hold_rising | GATE_N | 0.04971 | without it, linear interpolation from 0.0186 to 0.11193 misses the probe at 0.04971 by 2.07 ps (fall constraint, D slew 0.0186) |
| hold_rising | GATE_N | 0.11193 | without it, linear interpolation from 0.04971 to 0.20526 misses the probe at 0.11193 by 4.00 ps (rise constraint, D slew 0.0186) |
| hold_rising | GATE_N | 0.20526 | without it, linear interpolation from 0.11193 to 0.3297 misses the probe at 0.20526 by 3.67 ps (rise constraint, D slew 0.0186) |
| hold_rising | GATE_N | 0.3297 | without it, linear interpolation from 0.20526 to 0.51636 misses the probe at 0.3297 by 3.74 ps (rise constraint, D slew 2.5074) |
| hold_rising | GATE_N | 0.749685 | without it, linear interpolation from 0.51636 to 1.07634 misses the probe at 0.749685 by 3.32 ps (rise constraint, D slew 2.5074) |
| hold_rising | GATE_N | 1.07634 | without it, linear interpolation from 0.749685 to 1.263 misses the probe at 0.98301 by 1.88 ps (rise constraint, D slew 2.5074) |
| hold_rising | GATE_N | 1.80742 | without it, linear interpolation from 1.263 to 2.5074 misses the probe at 1.8852 by 3.80 ps (rise constraint, D slew 2.5074) |

Constraint runs use reltol 3e-4 with chgtol=1e-18, trtol=3 and a 20 ps largest step. At the setup of D rise at D and GATE_N slews 0.0186 and 0.0186, searched to 0.01 ps, they give 89.010 ps against 88.940 ps with reltol 1e-5 and 1 ps steps, 0.070 ps apart.

## Against the kit's tables

signoff's reference check of configuration resolution puts our delays and slews 1.63 % and our setup and hold 11.84 % from the kit's typ tables at the median (kit_median_error_typ_constraints_pct). Below, our table is read at the kit's first constraint index point, and our bench is run once with the data edge at the kit's value, which gives the pushout that the kit's figure stands for under our definition (for a latch's hold, the disturbance).

sg13g2_dfrbp_1, libraries of run `e46b180b27da-release-2026-12-21`:

| Table | Kit (ps) | Ours (ps) | Ours less kit (ps) | Our bench at the kit's value |
|---|---:|---:|---:|---:|
| setup_rising rise_constraint | 112.48 | 118.30 | +5.82 | 13.3 % pushout |
| setup_rising fall_constraint | 114.92 | 118.20 | +3.28 | 13.7 % pushout |
| hold_rising rise_constraint | -56.24 | -44.30 | +11.94 | 19.1 % pushout |
| hold_rising fall_constraint | -31.79 | -22.50 | +9.29 | 17.3 % pushout |

At the kit's values our bench measures 13.3 to 19.1 % pushout on the pushout arcs, so the kit's tables stand for a criterion looser than our 10 %.

sg13g2_dlhq_1, libraries of run `e46b180b27da-release-2026-12-21`:

| Table | Kit (ps) | Ours (ps) | Ours less kit (ps) | Our bench at the kit's value |
|---|---:|---:|---:|---:|
| setup_falling rise_constraint | 102.70 | 99.80 | -2.90 | 4.9 % pushout |
| setup_falling fall_constraint | 46.46 | 47.20 | +0.74 | 11.2 % pushout |
| hold_falling rise_constraint | -95.36 | -32.20 | +63.16 | 100.0 % of the supply disturbed |
| hold_falling fall_constraint | -36.68 | -4.20 | +32.48 | 100.0 % of the supply disturbed |

At the kit's values our bench measures 4.9 to 11.2 % pushout on the pushout arcs, so the kit's tables stand for a criterion on both sides of our 10 %.

sg13g2_dllrq_1, libraries of run `e46b180b27da-release-2026-12-21`:

| Table | Kit (ps) | Ours (ps) | Ours less kit (ps) | Our bench at the kit's value |
|---|---:|---:|---:|---:|
| setup_rising rise_constraint | 80.69 | 89.10 | +8.41 | 24.9 % pushout |
| setup_rising fall_constraint | 92.92 | 94.10 | +1.18 | 12.7 % pushout |
| hold_rising rise_constraint | -66.02 | -15.10 | +50.92 | 78.3 % of the supply disturbed |
| hold_rising fall_constraint | -83.14 | -37.60 | +45.54 | 100.0 % of the supply disturbed |

At the kit's values our bench measures 12.7 to 24.9 % pushout on the pushout arcs, so the kit's tables stand for a criterion looser than our 10 %.

## Budget

The first two columns are those of run `3c08bb94c913-release-2026-12-20`, whose report this one replaced.

| Step | ngspice runs before | Core-seconds before | ngspice runs | Core-seconds |
|---|---:|---:|---:|---:|
| delay arcs and pin capacitance, sg13g2_dfrbp_1 | 203 | 392.6 | 203 | 382.1 |
| delay arcs and pin capacitance, sg13g2_dlhq_1 | 330 | 205.8 | 330 | 149.8 |
| delay arcs and pin capacitance, sg13g2_dllrq_1 | 295 | 201.4 | 295 | 136.6 |
| balance point and nominal | – | – | 213 | 274.4 |
| offset sweep | – | – | 636 | 960.9 |
| setup arc, sg13g2_dfrbp_1 | 3202 | 2672.4 | 3686 | 2619.0 |
| hold arc, sg13g2_dfrbp_1 | 2989 | 2796.1 | 3293 | 2691.5 |
| tolerance check, sg13g2_dfrbp_1 | 9 | 17.6 | 9 | 18.7 |
| full-length check, sg13g2_dfrbp_1 | 174 | 136.8 | 156 | 115.5 |
| setup arc, sg13g2_dlhq_1 | 3200 | 902.7 | 3768 | 1120.1 |
| hold arc, sg13g2_dlhq_1 | 2874 | 1885.5 | 3215 | 2139.0 |
| tolerance check, sg13g2_dlhq_1 | 8 | 4.9 | 8 | 7.1 |
| full-length check, sg13g2_dlhq_1 | 168 | 76.6 | 150 | 78.3 |
| setup arc, sg13g2_dllrq_1 | 3451 | 959.9 | 3791 | 1348.4 |
| hold arc, sg13g2_dllrq_1 | 2884 | 1818.3 | 2971 | 2228.7 |
| tolerance check, sg13g2_dllrq_1 | 10 | 10.9 | 10 | 12.1 |
| full-length check, sg13g2_dllrq_1 | 174 | 105.5 | 144 | 91.9 |
| balance point | 213 | 327.3 | – | – |
| offset sweep and nominal | 642 | 1470.5 | – | – |
| Total | 20826 | 13984.8 | 22878 | 14374.0 |
