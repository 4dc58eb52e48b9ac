# Metastability at typ

These figures were measured by run `b10937e0db58-release-2026-12-22` with direct ngspice transients at the typ corner (1.20 V). For every cell, temperature and data edge we sweep the data-edge offset δ on both sides of the balance point t_b. τ is the common slope of the storage-node resolution time against ln|δ| on both sides. Each side's window W comes from Q's last 50 % crossing, t_CQ = c − τ ln(|δ| / 1 s) with τ held, over the longest run of offsets whose local slope stays within 10 % of the loop's, and is referred to the nominal. Where Q's late events are too few in a row to fit, the window comes from the storage nodes, c = c_res + d_Q, with c_res the side's storage-node intercept and d_Q the delay from their resolution to Q's return at the deepest offsets that show it. T_W is the sum of the two windows. A flip-flop's nominal is t_CQ with data settled 1 ns before the capture event. Each side's fitted range ends below the first fitted offset, going up from the deepest, whose residual misses the held-out bound (5 % or 2 ps).

A latch captures on its closing edge, and with data settled 1 ns earlier Q has followed D long before that edge. Its nominal is therefore the transparent D to Q delay t_DQ, and its windows fit t_CQ from the closing edge only at offsets where Q resolves after that edge.

## Results

| Cell | Temp (C) | Data edge | t_b (ps) | Floor (s) | Nominal (ps) | τ, storage nodes (ps) | τ, Q crossings (ps) | W captured (s) | W missed (s) | T_W (s) | Fit points | Residual RMS (ps) | t_setup (ps) | t_hold (ps) | T_MW (ps) | Extrapolated |
|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|---|
| sg13g2_dfrbp_1 | 25 | fall | 97.2906 | 1.00e-23 | 177.20 t_CQ | 65.65 | 63.73 | 8.24e-12 | 7.17e-12 | 1.54e-11 | 18 | 21.937 | 118.20 | -22.50 | 95.70 | no |
| sg13g2_dfrbp_1 | 25 | rise | 93.7121 | 1.26e-22 | 200.35 t_CQ | 65.65 | 64.82 | 7.09e-12 | none | 7.09e-12 | 21 | 5.549 | 117.90 | -44.30 | 73.60 | no |
| sg13g2_dlhq_1 | 25 | fall | 37.9383 | 1.00e-23 | 173.85 t_DQ | 55.00 | 54.49 | 2.32e-12 | none | 2.32e-12 | 28 | 3.600 | 47.20 | -4.20 | 43.00 | no |
| sg13g2_dlhq_1 | 25 | rise | 92.0780 | 1.00e-23 | 197.88 t_DQ | 55.08 | 59.02 | none | 5.93e-13 | 5.93e-13 | 9 | 3.537 | 99.80 | -32.20 | 67.60 | no |
| sg13g2_dllrq_1 | 25 | fall | 85.6980 | 1.00e-23 | 186.72 t_DQ | 59.12 | 58.61 | 1.26e-12 | none | 1.26e-12 | 28 | 3.525 | 94.10 | -37.60 | 56.50 | no |
| sg13g2_dllrq_1 | 25 | rise | 75.6211 | 1.00e-23 | 214.98 t_DQ | 59.23 | 63.67 | none | 8.74e-13 | 8.74e-13 | 9 | 4.004 | 89.10 | -15.10 | 74.00 | no |

Offsets and windows are in seconds, times in picoseconds. A floor equal to the deepest offset swept means the storage nodes still resolved cleanly there, so the floor lies at or below it. A side whose Q shows no late event has no window (none), and T_W is then the other side's window alone.

### Stated ranges

Each side's window holds only inside its stated ranges of t_CQ, counted from the capture event (for a latch, from the closing edge). T_W at a settling time S may be taken from a row where t_CQ,nom + S lies in a fitted, conservative or no-late-crossing range on both sides, and past the last range only as an extrapolation of the loop's τ. Where it lies in an unmodelled range on either side, the row gives no T_W and must not be used. A fitted range meets the held-out bound (5 % or 2 ps). In a conservative range the line predicts later crossings than every measured one, so the window overstates the failures there. Above the start of a no-late-crossing range the side adds nothing to T_W.

| Cell | Temp (C) | Data edge | Side | Window from | Fitted offsets (s) | Ranges of t_CQ (ps) |
|---|---:|---|---|---|---|---|
| sg13g2_dfrbp_1 | 25 | fall | captured | Q's last crossing | 4.64e-17 to 1.00e-13 | unmodelled 177.2 to 466.8; fitted 466.8 to 970.6; conservative 970.6 to 1827.2, line up to 414.4 later |
| sg13g2_dfrbp_1 | 25 | fall | missed | storage nodes, d_Q 29.25 ps | 1.26e-22 to 2.51e-21 | conservative 177.2 to 1606.5, line up to 99.7 later; fitted 1606.5 to 1818.1 |
| sg13g2_dfrbp_1 | 25 | rise | captured | Q's last crossing | 1.26e-21 to 1.00e-13 | unmodelled 200.4 to 480.1; fitted 480.1 to 1674.4 |
| sg13g2_dfrbp_1 | 25 | rise | missed | none | none | no late crossing from 200.4 |
| sg13g2_dlhq_1 | 25 | fall | captured | Q's last crossing | 1.26e-22 to 1.00e-13 | unmodelled 173.9 to 346.7; fitted 346.7 to 1486.4 |
| sg13g2_dlhq_1 | 25 | fall | missed | none | none | no late crossing from 173.9 |
| sg13g2_dlhq_1 | 25 | rise | captured | none | none | unmodelled 197.9 to 797.2; no late crossing from 797.2 |
| sg13g2_dlhq_1 | 25 | rise | missed | Q's last crossing | 1.26e-22 to 2.00e-21 | conservative 197.9 to 1272.4, line up to 78.6 later; fitted 1272.4 to 1437.3 |
| sg13g2_dllrq_1 | 25 | fall | captured | Q's last crossing | 1.26e-22 to 1.00e-13 | unmodelled 186.7 to 336.4; fitted 336.4 to 1561.6 |
| sg13g2_dllrq_1 | 25 | fall | missed | none | none | no late crossing from 186.7 |
| sg13g2_dllrq_1 | 25 | rise | captured | none | none | unmodelled 215.0 to 860.7; no late crossing from 860.7 |
| sg13g2_dllrq_1 | 25 | rise | missed | Q's last crossing | 5.01e-22 to 7.94e-21 | conservative 215.0 to 1311.7, line up to 58.1 later; fitted 1311.7 to 1475.4; unmodelled 1475.4 to 1570.8 |

### Slave loop

The clock falls while the master still hangs, so that the slave loop closes on the level it was handed. The fall comes where the master's storage-node line of the captured side reaches 1e-14 s, and ε counts from the offset at which the slave hangs. τ_slave is the common slope of the slave's node resolution time against ln|ε| on both sides, and each side's window line comes from Q's last crossing with τ_slave held. Ranges are of t_CQ on this bench, counted from the capture event.

| Cell | Temp (C) | Data edge | Clock fall (ps) | t_b,slave (ps) | Floor (s) | τ_slave (ps) | Fit region (s) | Side | Ranges of t_CQ (ps) |
|---|---:|---|---:|---:|---:|---:|---|---|---|
| sg13g2_dfrbp_1 | 25 | fall | 586.0 | 97.2943 | 1.0e-23 | 91.60 | 2.2e-22 to 4.6e-16 | captured | unmodelled 601.5 to 726.7; no late crossing from 726.7 |
| sg13g2_dfrbp_1 | 25 | fall | 586.0 | 97.2943 | 1.0e-23 | 91.60 | 2.2e-22 to 4.6e-16 | missed | unmodelled 601.5 to 793.2; conservative 793.2 to 1074.4, line up to 64.0 later; fitted 1074.4 to 2199.3; unmodelled 2199.3 to 2269.6 |
| sg13g2_dfrbp_1 | 25 | rise | 564.0 | 93.7183 | 4.6e-23 | 91.90 | 4.6e-22 to 1.0e-15 | captured | unmodelled 579.5 to 817.3; conservative 817.3 to 1169.9, line up to 90.6 later; fitted 1169.9 to 2157.4 |
| sg13g2_dfrbp_1 | 25 | rise | 564.0 | 93.7183 | 4.6e-23 | 91.90 | 4.6e-22 to 1.0e-15 | missed | no late crossing from 579.5 |

## Setup and hold of sg13g2_dfrbp_1

Setup is the least data-to-clock time, and hold the least clock-to-data time, at which clock to Q stays within 10 % of its nominal value, with Q starting opposite to the level captured. Each point is found to 0.1 ps by a bracketed regula falsi search. Each axis of both arcs was probed at 16 steps across every interval of the kit's 4 by 4 constraint index, along both outer lines of the other axis and for both data edges. The index holds the kit's points and the fewest probed positions between which linear interpolation meets every probe within 1 ps. The runs and core-seconds of each arc include its probes.

| Arc | index_1, D transition (1ns) | index_2, CLK transition (1ns) | Entries | ngspice runs | Runs an entry | Core-seconds | Largest probe miss left (ps) |
|---|---|---|---:|---:|---:|---:|---:|
| setup_rising | 0.0186, 0.11193, 0.20526, 0.29859, 0.39192, 0.51636, 0.656355, 0.843015, 1.02968, 1.263, 1.49633, 1.80742, 2.11852, 2.5074 | 0.0186, 0.04971, 0.08082, 0.14304, 0.23637, 0.36081, 0.51636, 0.749685, 1.07634, 1.263, 1.72965, 2.35185, 2.5074 | 364 | 3587 | 9.9 | 1650.4 | 1.00 |
| hold_rising | 0.0186, 0.11193, 0.17415, 0.26748, 0.39192, 0.51636, 0.70302, 0.936345, 1.263, 1.65187, 2.04075, 2.5074 | 0.0186, 0.04971, 0.08082, 0.14304, 0.20526, 0.29859, 0.39192, 0.51636, 0.749685, 1.07634, 1.263, 1.80742, 2.5074 | 312 | 3452 | 11.1 | 1867.8 | 0.96 |

| Arc | Axis | Added point | Why it is needed |
|---|---|---:|---|
| setup_rising | D | 0.11193 | without it, linear interpolation from 0.0186 to 0.20526 misses the probe at 0.11193 by 1.75 ps (rise constraint, CLK slew 2.5074) |
| setup_rising | D | 0.20526 | without it, linear interpolation from 0.11193 to 0.29859 misses the probe at 0.20526 by 2.40 ps (rise constraint, CLK slew 2.5074) |
| setup_rising | D | 0.29859 | without it, linear interpolation from 0.20526 to 0.39192 misses the probe at 0.29859 by 2.15 ps (rise constraint, CLK slew 0.0186) |
| setup_rising | D | 0.39192 | without it, linear interpolation from 0.29859 to 0.51636 misses the probe at 0.39192 by 2.23 ps (fall constraint, CLK slew 0.0186) |
| setup_rising | D | 0.656355 | without it, linear interpolation from 0.51636 to 0.843015 misses the probe at 0.656355 by 2.46 ps (fall constraint, CLK slew 0.0186) |
| setup_rising | D | 0.843015 | without it, linear interpolation from 0.656355 to 1.02968 misses the probe at 0.843015 by 2.30 ps (fall constraint, CLK slew 0.0186) |
| setup_rising | D | 1.02968 | without it, linear interpolation from 0.843015 to 1.263 misses the probe at 1.02968 by 2.11 ps (fall constraint, CLK slew 2.5074) |
| setup_rising | D | 1.49633 | without it, linear interpolation from 1.263 to 1.80742 misses the probe at 1.49633 by 2.07 ps (fall constraint, CLK slew 2.5074) |
| setup_rising | D | 1.80742 | without it, linear interpolation from 1.49633 to 2.11852 misses the probe at 1.80742 by 2.10 ps (fall constraint, CLK slew 2.5074) |
| setup_rising | D | 2.11852 | without it, linear interpolation from 1.80742 to 2.5074 misses the probe at 2.11852 by 2.08 ps (fall constraint, CLK slew 2.5074) |
| setup_rising | CLK | 0.04971 | without it, linear interpolation from 0.0186 to 0.08082 misses the probe at 0.04971 by 1.95 ps (rise constraint, D slew 0.0186) |
| setup_rising | CLK | 0.08082 | without it, linear interpolation from 0.04971 to 0.14304 misses the probe at 0.08082 by 2.37 ps (rise constraint, D slew 0.0186) |
| setup_rising | CLK | 0.14304 | without it, linear interpolation from 0.08082 to 0.23637 misses the probe at 0.14304 by 4.08 ps (fall constraint, D slew 2.5074) |
| setup_rising | CLK | 0.23637 | without it, linear interpolation from 0.14304 to 0.36081 misses the probe at 0.23637 by 3.90 ps (fall constraint, D slew 2.5074) |
| setup_rising | CLK | 0.36081 | without it, linear interpolation from 0.23637 to 0.51636 misses the probe at 0.36081 by 3.03 ps (fall constraint, D slew 2.5074) |
| setup_rising | CLK | 0.749685 | without it, linear interpolation from 0.51636 to 1.07634 misses the probe at 0.749685 by 3.63 ps (fall constraint, D slew 0.0186) |
| setup_rising | CLK | 1.07634 | without it, linear interpolation from 0.749685 to 1.263 misses the probe at 0.98301 by 2.01 ps (rise constraint, D slew 2.5074) |
| setup_rising | CLK | 1.72965 | without it, linear interpolation from 1.263 to 2.35185 misses the probe at 1.80742 by 3.75 ps (rise constraint, D slew 2.5074) |
| setup_rising | CLK | 2.35185 | without it, linear interpolation from 1.72965 to 2.5074 misses the probe at 2.11852 by 1.40 ps (fall constraint, D slew 0.0186) |
| hold_rising | D | 0.11193 | without it, linear interpolation from 0.0186 to 0.17415 misses the probe at 0.11193 by 2.46 ps (rise constraint, CLK slew 0.0186) |
| hold_rising | D | 0.17415 | without it, linear interpolation from 0.11193 to 0.26748 misses the probe at 0.17415 by 3.02 ps (fall constraint, CLK slew 0.0186) |
| hold_rising | D | 0.26748 | without it, linear interpolation from 0.17415 to 0.39192 misses the probe at 0.26748 by 3.66 ps (fall constraint, CLK slew 0.0186) |
| hold_rising | D | 0.39192 | without it, linear interpolation from 0.26748 to 0.51636 misses the probe at 0.39192 by 3.00 ps (fall constraint, CLK slew 0.0186) |
| hold_rising | D | 0.70302 | without it, linear interpolation from 0.51636 to 0.936345 misses the probe at 0.70302 by 2.99 ps (fall constraint, CLK slew 2.5074) |
| hold_rising | D | 0.936345 | without it, linear interpolation from 0.70302 to 1.263 misses the probe at 0.936345 by 3.40 ps (fall constraint, CLK slew 2.5074) |
| hold_rising | D | 1.65187 | without it, linear interpolation from 1.263 to 2.04075 misses the probe at 1.65187 by 3.20 ps (fall constraint, CLK slew 2.5074) |
| hold_rising | D | 2.04075 | without it, linear interpolation from 1.65187 to 2.5074 misses the probe at 2.04075 by 2.83 ps (fall constraint, CLK slew 2.5074) |
| hold_rising | CLK | 0.04971 | without it, linear interpolation from 0.0186 to 0.08082 misses the probe at 0.04971 by 1.45 ps (rise constraint, D slew 2.5074) |
| hold_rising | CLK | 0.08082 | without it, linear interpolation from 0.04971 to 0.14304 misses the probe at 0.08082 by 3.37 ps (rise constraint, D slew 2.5074) |
| hold_rising | CLK | 0.14304 | without it, linear interpolation from 0.08082 to 0.20526 misses the probe at 0.14304 by 2.60 ps (fall constraint, D slew 2.5074) |
| hold_rising | CLK | 0.20526 | without it, linear interpolation from 0.14304 to 0.29859 misses the probe at 0.20526 by 2.16 ps (fall constraint, D slew 2.5074) |
| hold_rising | CLK | 0.29859 | without it, linear interpolation from 0.20526 to 0.39192 misses the probe at 0.29859 by 3.35 ps (rise constraint, D slew 2.5074) |
| hold_rising | CLK | 0.39192 | without it, linear interpolation from 0.29859 to 0.51636 misses the probe at 0.39192 by 2.84 ps (rise constraint, D slew 2.5074) |
| hold_rising | CLK | 0.749685 | without it, linear interpolation from 0.51636 to 1.07634 misses the probe at 0.749685 by 2.76 ps (fall constraint, D slew 0.0186) |
| hold_rising | CLK | 1.07634 | without it, linear interpolation from 0.749685 to 1.263 misses the probe at 0.936345 by 1.53 ps (fall constraint, D slew 0.0186) |
| hold_rising | CLK | 1.80742 | without it, linear interpolation from 1.263 to 2.5074 misses the probe at 1.8852 by 3.25 ps (fall constraint, D slew 0.0186) |

### History of D

A history is the quiet time q of D at its old level before the start of the measured D edge (setup) or of the clock ramp (hold), and what came before it: D's earlier move to the old level at the index's fastest slew (fast) or the point's own D slew (own), with q from the end of that move, or no earlier move (still), where D has held the old level from time zero through the start sequence's capture and q runs from the reopen, on setup to the swept edge of a run with D settled 1 ns before the clock ramp. A flip-flop's hold has no still history, because a capture of the old level leaves Q where the measured edge puts it. On a latch, open means its start sequence never closes it. The shortest q is the least the bench places at each point, and operating means D quiet from the operating point on. Run `37d4c6a3da42-release_history-2026-12-22` searched each arc and data edge at the four corners of the kit's index and at the slow D, fast CLK point under every history it can place there (– where it cannot). Each table takes the cheapest history, or pair of histories, that lies within 0.5 ps of the most conservative value at every probed point. The curve took 1764 runs and 1304.9 core-seconds, beside 7039 runs and 3518.1 core-seconds for this run's setup and hold tables. Values in ps.

| setup, history | D rise, 0.0186 / 0.0186 | D rise, 0.0186 / 2.5074 | D rise, 2.5074 / 0.0186 | D rise, 2.5074 / 2.5074 | D rise, 2.24789 / 0.12038 | D fall, 0.0186 / 0.0186 | D fall, 0.0186 / 2.5074 | D fall, 2.5074 / 0.0186 | D fall, 2.5074 / 2.5074 | D fall, 2.24789 / 0.12038 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| shortest still (next, D rise, chosen, D fall) | 118.30 | -36.70 | 558.90 | 321.10 | 491.90 | 118.20 | -168.20 | 621.40 | 338.90 | 546.00 |
| shortest fast | 117.50 | -37.30 | 558.20 | 320.30 | 491.40 | 114.50 | -171.20 | 620.40 | 329.90 | 544.30 |
| shortest own | 117.50 | -37.30 | 558.30 | 320.30 | 491.50 | 114.50 | -171.20 | 620.50 | 330.70 | 544.40 |
| 2ns still | 118.30 | – | 558.90 | – | 491.90 | 118.20 | – | 621.40 | – | 546.00 |
| 2ns fast | 117.60 | – | 558.30 | – | 491.40 | 114.60 | – | 620.50 | – | 544.30 |
| 2ns own | 117.60 | – | 558.30 | – | 491.50 | 114.60 | – | 620.50 | – | 544.40 |
| 3ns still | 118.30 | – | 558.90 | – | 491.90 | 118.20 | – | 621.40 | – | 546.00 |
| 3ns fast | 117.60 | – | 558.30 | – | 491.50 | 114.60 | – | 620.50 | – | 544.40 |
| 3ns own | 117.60 | – | 558.30 | – | 491.50 | 114.60 | – | 620.50 | – | 544.40 |
| 5ns still (next, D fall) | 118.30 | -36.70 | 558.90 | 321.10 | 491.90 | 118.20 | -168.10 | 621.40 | 338.90 | 546.00 |
| 5ns fast | 117.60 | -37.30 | 558.30 | 320.30 | 491.50 | 114.70 | -171.20 | 620.50 | 330.20 | 544.40 |
| 5ns own | 117.60 | -37.30 | 558.30 | 320.30 | 491.50 | 114.70 | -171.20 | 620.50 | 330.90 | 544.40 |
| 10ns still | 118.30 | -36.70 | 558.90 | 321.10 | 491.90 | 118.20 | -168.10 | 621.40 | 338.90 | 546.00 |
| 10ns fast | 117.60 | -37.30 | 558.30 | 320.30 | 491.50 | 114.90 | -171.20 | 620.50 | 330.90 | 544.40 |
| 10ns own | 117.60 | -37.30 | 558.30 | 320.40 | 491.50 | 114.90 | -171.20 | 620.60 | 331.30 | 544.40 |
| 20ns still | 118.30 | -36.70 | 558.90 | 321.10 | 491.90 | 118.20 | -168.10 | 621.40 | 338.90 | 546.00 |
| 20ns fast | 117.60 | -37.30 | 558.30 | 320.40 | 491.50 | 115.00 | -171.00 | 620.60 | 331.60 | 544.50 |
| 20ns own | 117.60 | -37.30 | 558.40 | 320.40 | 491.50 | 115.00 | -171.00 | 620.60 | 331.90 | 544.50 |
| 50ns still | 118.30 | -36.70 | 558.90 | 321.10 | 491.90 | 118.20 | -168.10 | 621.40 | 338.90 | 546.00 |
| 50ns fast | 117.60 | -37.20 | 558.40 | 320.40 | 491.60 | 115.20 | -170.80 | 620.60 | 332.70 | 544.60 |
| 50ns own | 117.60 | -37.20 | 558.40 | 320.50 | 491.60 | 115.20 | -170.80 | 620.60 | 332.80 | 544.60 |
| operating (chosen, D rise) | 117.90 | -37.10 | 558.50 | 320.70 | 491.70 | 116.30 | -169.50 | 620.90 | 335.80 | 545.00 |

The setup table of D rise is measured under `operating`, at most 0.40 ps short of the most conservative value. The gate adds `shortest still`.
The setup table of D fall is measured under `shortest still`, at most 0.10 ps short of the most conservative value. The gate adds `5ns still`.

| hold, history | D rise, 0.0186 / 0.0186 | D rise, 0.0186 / 2.5074 | D rise, 2.5074 / 0.0186 | D rise, 2.5074 / 2.5074 | D rise, 2.24789 / 0.12038 | D fall, 0.0186 / 0.0186 | D fall, 0.0186 / 2.5074 | D fall, 2.5074 / 0.0186 | D fall, 2.5074 / 2.5074 | D fall, 2.24789 / 0.12038 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| shortest fast (chosen, D rise, chosen, D fall) | -44.30 | 65.20 | -274.90 | -263.60 | -269.60 | -22.50 | 211.60 | -324.70 | -234.90 | -321.20 |
| shortest own | -44.30 | 65.20 | -277.50 | -264.20 | -272.30 | -22.50 | 211.60 | -327.00 | -235.90 | -323.10 |
| 2ns fast | -44.40 | 65.10 | – | – | – | -22.60 | 211.60 | – | – | – |
| 2ns own | -44.40 | 65.10 | – | – | – | -22.60 | 211.60 | – | – | – |
| 3ns fast (next, D rise, next, D fall) | -44.50 | 65.00 | -275.20 | -263.60 | -269.90 | -22.70 | 211.60 | -324.90 | -235.00 | -321.60 |
| 3ns own | -44.50 | 65.00 | -277.60 | -264.30 | -272.50 | -22.70 | 211.60 | -327.10 | -236.00 | -323.30 |
| 5ns fast | -44.70 | 64.90 | -276.20 | -263.90 | -271.00 | -22.80 | 211.60 | -326.10 | -235.50 | -322.50 |
| 5ns own | -44.70 | 64.90 | -278.10 | -264.40 | -273.00 | -22.80 | 211.60 | -327.70 | -236.30 | -323.80 |
| 10ns fast | -45.00 | 64.60 | -277.80 | -264.30 | -272.80 | -23.00 | 211.60 | -327.70 | -236.20 | -323.80 |
| 10ns own | -45.00 | 64.60 | -279.00 | -264.60 | -274.00 | -23.00 | 211.60 | -328.60 | -236.80 | -324.70 |
| 20ns fast | -45.20 | 64.40 | -279.50 | -264.80 | -274.60 | -23.10 | 211.60 | -329.30 | -237.20 | -325.50 |
| 20ns own | -45.20 | 64.40 | -280.20 | -265.00 | -275.30 | -23.10 | 211.60 | -329.90 | -237.50 | -325.90 |
| 50ns fast | -45.70 | 64.00 | -281.70 | -265.50 | -277.10 | -23.40 | 211.60 | -331.50 | -238.50 | -327.30 |
| 50ns own | -45.70 | 64.00 | -282.10 | -265.60 | -277.50 | -23.40 | 211.60 | -331.80 | -238.60 | -327.50 |
| operating | -47.60 | 61.90 | -293.50 | -269.20 | -289.70 | -24.40 | 210.70 | -341.00 | -243.50 | -335.20 |

The hold table of D rise is measured under `shortest fast`, at most 0.00 ps short of the most conservative value. The gate adds `3ns fast`.
The hold table of D fall is measured under `shortest fast`, at most 0.00 ps short of the most conservative value. The gate adds `3ns fast`.

Constraint runs use reltol 3e-4 with chgtol=1e-18, trtol=3 and a 20 ps largest step. At the setup of D rise at D and CLK slews 0.0186 and 0.0186, searched to 0.01 ps, they give 117.810 ps against 117.830 ps with reltol 1e-5 and 1 ps steps, 0.020 ps apart.

## Setup and hold of sg13g2_dlhq_1

Setup is the least time by which D must lead the closing edge of GATE so that the transparent D to Q delay t_DQ stays within 10 % of its value with D settled 1 ns earlier, with Q starting opposite to the new level. Hold is the least time after the closing edge that D must keep the old level so that Q and both storage nodes stay within 10 % of the supply of their levels when D starts to move. Each point is found to 0.1 ps by a bracketed regula falsi search. Each axis of both arcs was probed at 16 steps across every interval of the kit's 4 by 4 constraint index, along both outer lines of the other axis and for both data edges. The index holds the kit's points and the fewest probed positions between which linear interpolation meets every probe within 1 ps. The runs and core-seconds of each arc include its probes.

| Arc | index_1, D transition (1ns) | index_2, GATE transition (1ns) | Entries | ngspice runs | Runs an entry | Core-seconds | Largest probe miss left (ps) |
|---|---|---|---:|---:|---:|---:|---:|
| setup_falling | 0.0186, 0.08082, 0.14304, 0.23637, 0.36081, 0.51636, 0.749685, 1.02968, 1.263, 1.65187, 2.11852, 2.5074 | 0.0186, 0.04971, 0.08082, 0.14304, 0.23637, 0.36081, 0.51636, 0.749685, 1.07634, 1.263, 1.72965, 2.35185, 2.5074 | 312 | 3664 | 11.7 | 886.9 | 1.00 |
| hold_falling | 0.0186, 0.08082, 0.14304, 0.23637, 0.36081, 0.51636, 0.749685, 1.02968, 1.263, 1.65187, 2.1963, 2.5074 | 0.0186, 0.04971, 0.08082, 0.14304, 0.23637, 0.36081, 0.51636, 0.749685, 1.02968, 1.263, 1.72965, 2.27407, 2.5074 | 312 | 3360 | 10.8 | 1418.2 | 0.85 |

| Arc | Axis | Added point | Why it is needed |
|---|---|---:|---|
| setup_falling | D | 0.08082 | without it, linear interpolation from 0.0186 to 0.14304 misses the probe at 0.08082 by 3.30 ps (fall constraint, GATE slew 2.5074) |
| setup_falling | D | 0.14304 | without it, linear interpolation from 0.08082 to 0.23637 misses the probe at 0.14304 by 3.08 ps (fall constraint, GATE slew 0.0186) |
| setup_falling | D | 0.23637 | without it, linear interpolation from 0.14304 to 0.36081 misses the probe at 0.23637 by 2.89 ps (fall constraint, GATE slew 0.0186) |
| setup_falling | D | 0.36081 | without it, linear interpolation from 0.23637 to 0.51636 misses the probe at 0.36081 by 2.51 ps (fall constraint, GATE slew 0.0186) |
| setup_falling | D | 0.749685 | without it, linear interpolation from 0.51636 to 1.02968 misses the probe at 0.749685 by 2.78 ps (fall constraint, GATE slew 0.0186) |
| setup_falling | D | 1.02968 | without it, linear interpolation from 0.749685 to 1.263 misses the probe at 0.98301 by 1.80 ps (fall constraint, GATE slew 0.0186) |
| setup_falling | D | 1.65187 | without it, linear interpolation from 1.263 to 2.11852 misses the probe at 1.65187 by 2.32 ps (rise constraint, GATE slew 0.0186) |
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
| hold_falling | D | 0.08082 | without it, linear interpolation from 0.0186 to 0.14304 misses the probe at 0.08082 by 3.70 ps (fall constraint, GATE slew 0.0186) |
| hold_falling | D | 0.14304 | without it, linear interpolation from 0.08082 to 0.23637 misses the probe at 0.14304 by 3.06 ps (fall constraint, GATE slew 2.5074) |
| hold_falling | D | 0.23637 | without it, linear interpolation from 0.14304 to 0.36081 misses the probe at 0.23637 by 3.03 ps (rise constraint, GATE slew 0.0186) |
| hold_falling | D | 0.36081 | without it, linear interpolation from 0.23637 to 0.51636 misses the probe at 0.36081 by 2.53 ps (rise constraint, GATE slew 0.0186) |
| hold_falling | D | 0.749685 | without it, linear interpolation from 0.51636 to 1.02968 misses the probe at 0.749685 by 2.76 ps (rise constraint, GATE slew 2.5074) |
| hold_falling | D | 1.02968 | without it, linear interpolation from 0.749685 to 1.263 misses the probe at 0.98301 by 1.88 ps (rise constraint, GATE slew 2.5074) |
| hold_falling | D | 1.65187 | without it, linear interpolation from 1.263 to 2.1963 misses the probe at 1.5741 by 2.37 ps (rise constraint, GATE slew 2.5074) |
| hold_falling | D | 2.1963 | without it, linear interpolation from 1.65187 to 2.5074 misses the probe at 2.1963 by 1.45 ps (rise constraint, GATE slew 2.5074) |
| hold_falling | GATE | 0.04971 | without it, linear interpolation from 0.0186 to 0.08082 misses the probe at 0.04971 by 1.25 ps (rise constraint, D slew 0.0186) |
| hold_falling | GATE | 0.08082 | without it, linear interpolation from 0.04971 to 0.14304 misses the probe at 0.08082 by 1.77 ps (fall constraint, D slew 0.0186) |
| hold_falling | GATE | 0.14304 | without it, linear interpolation from 0.08082 to 0.23637 misses the probe at 0.14304 by 3.42 ps (fall constraint, D slew 0.0186) |
| hold_falling | GATE | 0.23637 | without it, linear interpolation from 0.14304 to 0.36081 misses the probe at 0.23637 by 3.20 ps (fall constraint, D slew 2.5074) |
| hold_falling | GATE | 0.36081 | without it, linear interpolation from 0.23637 to 0.51636 misses the probe at 0.36081 by 2.89 ps (fall constraint, D slew 2.5074) |
| hold_falling | GATE | 0.749685 | without it, linear interpolation from 0.51636 to 1.02968 misses the probe at 0.749685 by 2.80 ps (fall constraint, D slew 2.5074) |
| hold_falling | GATE | 1.02968 | without it, linear interpolation from 0.749685 to 1.263 misses the probe at 1.02968 by 1.89 ps (fall constraint, D slew 2.5074) |
| hold_falling | GATE | 1.72965 | without it, linear interpolation from 1.263 to 2.27407 misses the probe at 1.72965 by 2.91 ps (fall constraint, D slew 2.5074) |
| hold_falling | GATE | 2.27407 | without it, linear interpolation from 1.72965 to 2.5074 misses the probe at 2.04075 by 1.26 ps (fall constraint, D slew 2.5074) |

### History of D

A history is the quiet time q of D at its old level before the start of the measured D edge (setup) or of the clock ramp (hold), and what came before it: D's earlier move to the old level at the index's fastest slew (fast) or the point's own D slew (own), with q from the end of that move, or no earlier move (still), where D has held the old level from time zero through the start sequence's capture and q runs from the reopen, on setup to the swept edge of a run with D settled 1 ns before the clock ramp. A flip-flop's hold has no still history, because a capture of the old level leaves Q where the measured edge puts it. On a latch, open means its start sequence never closes it. The shortest q is the least the bench places at each point, and operating means D quiet from the operating point on. Run `37d4c6a3da42-release_history-2026-12-22` searched each arc and data edge at the four corners of the kit's index and at the slow D, fast GATE point under every history it can place there (– where it cannot). Each table takes the cheapest history, or pair of histories, that lies within 0.5 ps of the most conservative value at every probed point. The curve took 3117 runs and 1576.8 core-seconds, beside 7024 runs and 2305.1 core-seconds for this run's setup and hold tables. Values in ps.

| setup, history | D rise, 0.0186 / 0.0186 | D rise, 0.0186 / 2.5074 | D rise, 2.5074 / 0.0186 | D rise, 2.5074 / 2.5074 | D rise, 2.11852 / 0.14304 | D fall, 0.0186 / 0.0186 | D fall, 0.0186 / 2.5074 | D fall, 2.5074 / 0.0186 | D fall, 2.5074 / 2.5074 | D fall, 2.11852 / 0.14304 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| shortest still (next, D rise, next, D fall) | 99.80 | 241.80 | 379.90 | 352.50 | 332.80 | 47.20 | -208.60 | 282.70 | -14.20 | 213.60 |
| shortest fast | 97.30 | 224.60 | 372.90 | 342.20 | 326.80 | 41.50 | -211.90 | 272.40 | -20.60 | 204.60 |
| shortest own | 97.30 | 224.60 | 373.40 | 342.70 | 327.20 | 41.50 | -211.90 | 272.90 | -20.30 | 205.00 |
| 2ns still | 99.80 | – | 379.90 | – | 332.80 | 47.20 | – | 282.70 | – | 213.60 |
| 2ns fast | 97.50 | – | 373.20 | – | 327.10 | 41.70 | – | 272.70 | – | 204.80 |
| 2ns own | 97.50 | – | 373.60 | – | 327.40 | 41.70 | – | 273.10 | – | 205.20 |
| 3ns still | 99.80 | – | 379.90 | – | 332.80 | 47.20 | – | 282.70 | – | 213.60 |
| 3ns fast | 97.60 | – | 373.40 | – | 327.30 | 41.90 | – | 272.90 | – | 205.10 |
| 3ns own | 97.60 | – | 373.70 | – | 327.60 | 41.90 | – | 273.30 | – | 205.40 |
| 5ns still | 99.80 | 241.80 | 379.90 | 352.50 | 332.80 | 47.20 | -208.60 | 282.70 | -14.20 | 213.60 |
| 5ns fast | 97.70 | 226.10 | 373.80 | 342.70 | 327.60 | 42.10 | -211.70 | 273.30 | -20.30 | 205.40 |
| 5ns own | 97.70 | 226.10 | 374.00 | 343.20 | 327.90 | 42.10 | -211.70 | 273.60 | -20.10 | 205.70 |
| 10ns still | 99.80 | 241.80 | 379.90 | 352.50 | 332.80 | 47.20 | -208.60 | 282.70 | -14.20 | 213.60 |
| 10ns fast | 98.00 | 228.10 | 374.30 | 343.90 | 328.20 | 42.40 | -211.40 | 273.90 | -19.80 | 206.00 |
| 10ns own | 98.00 | 228.10 | 374.50 | 344.10 | 328.30 | 42.40 | -211.40 | 274.10 | -19.70 | 206.10 |
| 20ns still | 99.80 | 241.70 | 379.90 | 352.50 | 332.80 | 47.20 | -208.60 | 282.70 | -14.20 | 213.60 |
| 20ns fast | 98.20 | 230.30 | 374.90 | 345.00 | 328.80 | 42.70 | -211.20 | 274.60 | -19.30 | 206.70 |
| 20ns own | 98.20 | 230.30 | 375.00 | 345.20 | 328.80 | 42.70 | -211.20 | 274.70 | -19.20 | 206.70 |
| 50ns still | 99.80 | 241.70 | 379.90 | 352.50 | 332.80 | 47.20 | -208.60 | 282.70 | -14.20 | 213.60 |
| 50ns fast | 98.40 | 232.60 | 375.80 | 346.60 | 329.60 | 43.10 | -210.80 | 275.60 | -18.50 | 207.60 |
| 50ns own | 98.40 | 232.60 | 375.80 | 346.70 | 329.60 | 43.10 | -210.80 | 275.60 | -18.50 | 207.60 |
| operating (chosen, D rise, chosen, D fall) | 99.80 | 241.80 | 379.90 | 352.50 | 332.80 | 47.20 | -208.60 | 282.70 | -14.20 | 213.60 |
| shortest fast open | 97.30 | 224.60 | 372.90 | 342.20 | 326.80 | 41.50 | -211.90 | 272.40 | -20.60 | 204.60 |
| operating open | 99.40 | 241.90 | 379.10 | 352.40 | 332.50 | 45.30 | -208.70 | 280.50 | -14.60 | 211.90 |

The setup table of D rise is measured under `operating`, at most 0.10 ps short of the most conservative value. The gate adds `shortest still`.
The setup table of D fall is measured under `operating`, at most 0.00 ps short of the most conservative value. The gate adds `shortest still`.

| hold, history | D rise, 0.0186 / 0.0186 | D rise, 0.0186 / 2.5074 | D rise, 2.5074 / 0.0186 | D rise, 2.5074 / 2.5074 | D rise, 2.1963 / 0.14304 | D fall, 0.0186 / 0.0186 | D fall, 0.0186 / 2.5074 | D fall, 2.5074 / 0.0186 | D fall, 2.5074 / 2.5074 | D fall, 2.1963 / 0.14304 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| shortest still | -35.00 | 113.90 | -271.10 | -136.80 | -233.20 | -7.10 | 256.30 | -196.80 | 71.80 | -143.40 |
| shortest fast (chosen, D rise, next, D fall) | -32.20 | 122.00 | -261.40 | -124.00 | -224.00 | -4.20 | 259.10 | -188.30 | 80.10 | -135.30 |
| shortest own | -32.20 | 122.00 | -262.30 | -124.60 | -224.70 | -4.20 | 259.10 | -189.00 | 79.70 | -135.90 |
| 2ns still | -35.00 | 113.80 | – | – | – | -7.10 | 256.30 | – | – | – |
| 2ns fast | -32.50 | 121.60 | – | – | – | -4.50 | 259.00 | – | – | – |
| 2ns own | -32.50 | 121.60 | – | – | – | -4.50 | 259.00 | – | – | – |
| 3ns still | -35.00 | 113.80 | -271.10 | -136.90 | -233.20 | -7.10 | 256.30 | -196.80 | 71.80 | -143.40 |
| 3ns fast | -32.70 | 121.20 | -261.50 | -124.10 | -224.20 | -4.60 | 258.90 | -188.30 | 80.10 | -135.40 |
| 3ns own | -32.70 | 121.20 | -262.40 | -124.90 | -224.90 | -4.60 | 258.90 | -189.00 | 79.70 | -136.00 |
| 5ns still | -35.00 | 113.80 | -271.10 | -136.90 | -233.20 | -7.10 | 256.30 | -196.80 | 71.80 | -143.40 |
| 5ns fast | -32.90 | 120.80 | -262.50 | -124.80 | -225.10 | -4.90 | 258.80 | -189.10 | 79.60 | -136.20 |
| 5ns own | -32.90 | 120.80 | -263.00 | -125.40 | -225.60 | -4.90 | 258.80 | -189.50 | 79.30 | -136.50 |
| 10ns still | -35.00 | 113.80 | -271.10 | -136.90 | -233.20 | -7.10 | 256.30 | -196.80 | 71.80 | -143.40 |
| 10ns fast | -33.20 | 120.10 | -263.70 | -126.10 | -226.20 | -5.10 | 258.60 | -190.10 | 78.90 | -137.00 |
| 10ns own | -33.20 | 120.10 | -264.00 | -126.50 | -226.40 | -5.10 | 258.60 | -190.20 | 78.70 | -137.20 |
| 20ns still | -35.00 | 113.80 | -271.10 | -136.90 | -233.20 | -7.10 | 256.30 | -196.80 | 71.80 | -143.40 |
| 20ns fast | -33.50 | 119.10 | -264.80 | -127.60 | -227.20 | -5.40 | 258.40 | -191.00 | 78.10 | -137.90 |
| 20ns own | -33.50 | 119.10 | -265.00 | -128.10 | -227.30 | -5.40 | 258.40 | -191.10 | 78.00 | -138.00 |
| 50ns still | -35.00 | 113.80 | -271.10 | -136.90 | -233.20 | -7.10 | 256.30 | -196.80 | 71.80 | -143.40 |
| 50ns fast | -33.80 | 118.10 | -266.30 | -129.70 | -228.60 | -5.70 | 258.10 | -192.10 | 77.00 | -139.00 |
| 50ns own | -33.80 | 118.10 | -266.30 | -129.70 | -228.70 | -5.70 | 258.10 | -192.20 | 77.00 | -139.00 |
| operating | -35.00 | 113.70 | -271.10 | -136.80 | -233.20 | -7.10 | 256.30 | -196.80 | 71.80 | -143.40 |
| shortest fast open (next, D rise, chosen, D fall) | -32.20 | 122.10 | -261.50 | -123.90 | -224.00 | -4.20 | 259.10 | -188.30 | 80.10 | -135.20 |
| operating open | -35.00 | 113.70 | -271.10 | -136.80 | -233.30 | -7.10 | 256.40 | -196.80 | 71.90 | -143.50 |

The hold table of D rise is measured under `shortest fast`, at most 0.10 ps short of the most conservative value. The gate adds `shortest fast open`.
The hold table of D fall is measured under `shortest fast open`, at most 0.00 ps short of the most conservative value. The gate adds `shortest fast`.

Constraint runs use reltol 3e-4 with chgtol=1e-18, trtol=3 and a 20 ps largest step. At the setup of D rise at D and GATE slews 0.0186 and 0.0186, searched to 0.01 ps, they give 99.800 ps against 99.800 ps with reltol 1e-5 and 1 ps steps, 0.000 ps apart.

## Setup and hold of sg13g2_dllrq_1

Setup is the least time by which D must lead the closing edge of GATE_N so that the transparent D to Q delay t_DQ stays within 10 % of its value with D settled 1 ns earlier, with Q starting opposite to the new level. Hold is the least time after the closing edge that D must keep the old level so that Q and both storage nodes stay within 10 % of the supply of their levels when D starts to move. Each point is found to 0.1 ps by a bracketed regula falsi search. Each axis of both arcs was probed at 16 steps across every interval of the kit's 4 by 4 constraint index, along both outer lines of the other axis and for both data edges. The index holds the kit's points and the fewest probed positions between which linear interpolation meets every probe within 1 ps. The runs and core-seconds of each arc include its probes.

| Arc | index_1, D transition (1ns) | index_2, GATE_N transition (1ns) | Entries | ngspice runs | Runs an entry | Core-seconds | Largest probe miss left (ps) |
|---|---|---|---:|---:|---:|---:|---:|
| setup_rising | 0.0186, 0.08082, 0.14304, 0.23637, 0.36081, 0.51636, 0.70302, 0.98301, 1.263, 1.72965, 2.27407, 2.5074 | 0.0186, 0.04971, 0.08082, 0.14304, 0.23637, 0.36081, 0.51636, 0.70302, 0.98301, 1.263, 1.72965, 2.27407, 2.5074 | 312 | 5360 | 17.2 | 1666.9 | 0.90 |
| hold_rising | 0.0186, 0.08082, 0.14304, 0.23637, 0.36081, 0.51636, 0.749685, 1.02968, 1.263, 1.72965, 2.27407, 2.5074 | 0.0186, 0.04971, 0.08082, 0.14304, 0.23637, 0.36081, 0.51636, 0.749685, 1.02968, 1.263, 1.80742, 2.5074 | 288 | 3230 | 11.2 | 1664.1 | 1.00 |

| Arc | Axis | Added point | Why it is needed |
|---|---|---:|---|
| setup_rising | D | 0.08082 | without it, linear interpolation from 0.0186 to 0.14304 misses the probe at 0.08082 by 3.35 ps (rise constraint, GATE_N slew 2.5074) |
| setup_rising | D | 0.14304 | without it, linear interpolation from 0.08082 to 0.23637 misses the probe at 0.14304 by 3.02 ps (fall constraint, GATE_N slew 0.0186) |
| setup_rising | D | 0.23637 | without it, linear interpolation from 0.14304 to 0.36081 misses the probe at 0.23637 by 2.84 ps (fall constraint, GATE_N slew 0.0186) |
| setup_rising | D | 0.36081 | without it, linear interpolation from 0.23637 to 0.51636 misses the probe at 0.36081 by 2.43 ps (fall constraint, GATE_N slew 0.0186) |
| setup_rising | D | 0.70302 | without it, linear interpolation from 0.51636 to 0.98301 misses the probe at 0.70302 by 2.30 ps (fall constraint, GATE_N slew 0.0186) |
| setup_rising | D | 0.98301 | without it, linear interpolation from 0.70302 to 1.263 misses the probe at 0.936345 by 2.21 ps (fall constraint, GATE_N slew 0.0186) |
| setup_rising | D | 1.72965 | without it, linear interpolation from 1.263 to 2.27407 misses the probe at 1.72965 by 2.88 ps (fall constraint, GATE_N slew 0.0186) |
| setup_rising | D | 2.27407 | without it, linear interpolation from 1.72965 to 2.5074 misses the probe at 2.11852 by 1.30 ps (rise constraint, GATE_N slew 0.0186) |
| setup_rising | GATE_N | 0.04971 | without it, linear interpolation from 0.0186 to 0.08082 misses the probe at 0.04971 by 2.95 ps (fall constraint, D slew 0.0186) |
| setup_rising | GATE_N | 0.08082 | without it, linear interpolation from 0.04971 to 0.14304 misses the probe at 0.08082 by 2.00 ps (rise constraint, D slew 0.0186) |
| setup_rising | GATE_N | 0.14304 | without it, linear interpolation from 0.08082 to 0.23637 misses the probe at 0.14304 by 3.52 ps (rise constraint, D slew 0.0186) |
| setup_rising | GATE_N | 0.23637 | without it, linear interpolation from 0.14304 to 0.36081 misses the probe at 0.23637 by 3.46 ps (rise constraint, D slew 0.0186) |
| setup_rising | GATE_N | 0.36081 | without it, linear interpolation from 0.23637 to 0.51636 misses the probe at 0.36081 by 3.27 ps (rise constraint, D slew 0.0186) |
| setup_rising | GATE_N | 0.70302 | without it, linear interpolation from 0.51636 to 0.98301 misses the probe at 0.749685 by 3.05 ps (rise constraint, D slew 0.0186) |
| setup_rising | GATE_N | 0.98301 | without it, linear interpolation from 0.70302 to 1.263 misses the probe at 0.98301 by 2.70 ps (rise constraint, D slew 2.5074) |
| setup_rising | GATE_N | 1.72965 | without it, linear interpolation from 1.263 to 2.27407 misses the probe at 1.72965 by 3.31 ps (rise constraint, D slew 2.5074) |
| setup_rising | GATE_N | 2.27407 | without it, linear interpolation from 1.72965 to 2.5074 misses the probe at 2.11852 by 1.45 ps (rise constraint, D slew 2.5074) |
| hold_rising | D | 0.08082 | without it, linear interpolation from 0.0186 to 0.14304 misses the probe at 0.08082 by 3.65 ps (fall constraint, GATE_N slew 0.0186) |
| hold_rising | D | 0.14304 | without it, linear interpolation from 0.08082 to 0.23637 misses the probe at 0.14304 by 3.08 ps (fall constraint, GATE_N slew 0.0186) |
| hold_rising | D | 0.23637 | without it, linear interpolation from 0.14304 to 0.36081 misses the probe at 0.23637 by 2.93 ps (rise constraint, GATE_N slew 2.5074) |
| hold_rising | D | 0.36081 | without it, linear interpolation from 0.23637 to 0.51636 misses the probe at 0.36081 by 2.54 ps (fall constraint, GATE_N slew 0.0186) |
| hold_rising | D | 0.749685 | without it, linear interpolation from 0.51636 to 1.02968 misses the probe at 0.749685 by 2.75 ps (fall constraint, GATE_N slew 2.5074) |
| hold_rising | D | 1.02968 | without it, linear interpolation from 0.749685 to 1.263 misses the probe at 0.936345 by 1.78 ps (fall constraint, GATE_N slew 2.5074) |
| hold_rising | D | 1.72965 | without it, linear interpolation from 1.263 to 2.27407 misses the probe at 1.65187 by 2.60 ps (rise constraint, GATE_N slew 0.0186) |
| hold_rising | D | 2.27407 | without it, linear interpolation from 1.72965 to 2.5074 misses the probe at 2.1963 by 1.28 ps (fall constraint, GATE_N slew 2.5074) |
| hold_rising | GATE_N | 0.04971 | without it, linear interpolation from 0.0186 to 0.08082 misses the probe at 0.04971 by 1.25 ps (fall constraint, D slew 0.0186) |
| hold_rising | GATE_N | 0.08082 | without it, linear interpolation from 0.04971 to 0.14304 misses the probe at 0.08082 by 1.90 ps (rise constraint, D slew 0.0186) |
| hold_rising | GATE_N | 0.14304 | without it, linear interpolation from 0.08082 to 0.23637 misses the probe at 0.14304 by 2.86 ps (rise constraint, D slew 0.0186) |
| hold_rising | GATE_N | 0.23637 | without it, linear interpolation from 0.14304 to 0.36081 misses the probe at 0.23637 by 2.99 ps (rise constraint, D slew 0.0186) |
| hold_rising | GATE_N | 0.36081 | without it, linear interpolation from 0.23637 to 0.51636 misses the probe at 0.36081 by 2.86 ps (rise constraint, D slew 2.5074) |
| hold_rising | GATE_N | 0.749685 | without it, linear interpolation from 0.51636 to 1.02968 misses the probe at 0.749685 by 2.97 ps (rise constraint, D slew 2.5074) |
| hold_rising | GATE_N | 1.02968 | without it, linear interpolation from 0.749685 to 1.263 misses the probe at 0.98301 by 1.87 ps (rise constraint, D slew 2.5074) |
| hold_rising | GATE_N | 1.80742 | without it, linear interpolation from 1.263 to 2.5074 misses the probe at 1.8852 by 3.80 ps (rise constraint, D slew 2.5074) |

### History of D

A history is the quiet time q of D at its old level before the start of the measured D edge (setup) or of the clock ramp (hold), and what came before it: D's earlier move to the old level at the index's fastest slew (fast) or the point's own D slew (own), with q from the end of that move, or no earlier move (still), where D has held the old level from time zero through the start sequence's capture and q runs from the reopen, on setup to the swept edge of a run with D settled 1 ns before the clock ramp. A flip-flop's hold has no still history, because a capture of the old level leaves Q where the measured edge puts it. On a latch, open means its start sequence never closes it. The shortest q is the least the bench places at each point, and operating means D quiet from the operating point on. Run `37d4c6a3da42-release_history-2026-12-22` searched each arc and data edge at the four corners of the kit's index and at the slow D, fast GATE_N point under every history it can place there (– where it cannot). Each table takes the cheapest history, or pair of histories, that lies within 0.5 ps of the most conservative value at every probed point. The curve took 3140 runs and 1745.9 core-seconds, beside 8590 runs and 3331.0 core-seconds for this run's setup and hold tables. Values in ps.

| setup, history | D rise, 0.0186 / 0.0186 | D rise, 0.0186 / 2.5074 | D rise, 2.5074 / 0.0186 | D rise, 2.5074 / 2.5074 | D rise, 2.27407 / 0.14304 | D fall, 0.0186 / 0.0186 | D fall, 0.0186 / 2.5074 | D fall, 2.5074 / 0.0186 | D fall, 2.5074 / 2.5074 | D fall, 2.27407 / 0.14304 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| shortest still (next, D rise, next, D fall) | 89.10 | -121.10 | 361.00 | 129.60 | 297.70 | 94.10 | 270.90 | 323.40 | 354.10 | 293.60 |
| shortest fast | 80.00 | -124.20 | 349.40 | 122.40 | 286.70 | 91.30 | 255.50 | 316.80 | 344.80 | 287.80 |
| shortest own | 80.00 | -124.20 | 350.00 | 122.70 | 287.30 | 91.30 | 255.50 | 317.20 | 345.20 | 288.10 |
| 2ns still | 89.00 | – | 361.00 | – | 297.70 | 94.10 | – | 323.40 | – | 293.60 |
| 2ns fast | 80.30 | – | 349.70 | – | 287.00 | 91.50 | – | 317.00 | – | 288.00 |
| 2ns own | 80.30 | – | 350.20 | – | 287.50 | 91.50 | – | 317.30 | – | 288.30 |
| 3ns still | 89.00 | – | 361.00 | – | 297.70 | 94.10 | – | 323.40 | – | 293.60 |
| 3ns fast | 80.50 | – | 350.00 | – | 287.30 | 91.60 | – | 317.20 | – | 288.20 |
| 3ns own | 80.50 | – | 350.40 | – | 287.70 | 91.60 | – | 317.40 | – | 288.40 |
| 5ns still | 89.00 | -121.10 | 361.00 | 129.60 | 297.70 | 94.10 | 270.90 | 323.40 | 354.10 | 293.60 |
| 5ns fast | 80.80 | -124.00 | 350.50 | 122.70 | 287.80 | 91.70 | 256.60 | 317.50 | 345.30 | 288.50 |
| 5ns own | 80.80 | -124.00 | 350.80 | 123.00 | 288.00 | 91.70 | 256.60 | 317.70 | 345.60 | 288.60 |
| 10ns still | 89.00 | -121.10 | 361.00 | 129.60 | 297.70 | 94.10 | 270.90 | 323.40 | 354.10 | 293.60 |
| 10ns fast | 81.30 | -123.80 | 351.20 | 123.30 | 288.50 | 91.90 | 258.40 | 317.90 | 346.10 | 288.90 |
| 10ns own | 81.30 | -123.80 | 351.40 | 123.50 | 288.60 | 91.90 | 258.40 | 318.10 | 346.30 | 289.00 |
| 20ns still | 89.00 | -121.10 | 361.00 | 129.60 | 297.70 | 94.10 | 270.90 | 323.40 | 354.10 | 293.60 |
| 20ns fast | 81.80 | -123.50 | 352.00 | 124.00 | 289.20 | 92.10 | 260.20 | 318.50 | 347.00 | 289.40 |
| 20ns own | 81.80 | -123.50 | 352.10 | 124.10 | 289.30 | 92.10 | 260.20 | 318.50 | 347.10 | 289.40 |
| 50ns still | 89.00 | -121.10 | 361.00 | 129.60 | 297.70 | 94.10 | 270.80 | 323.40 | 354.10 | 293.60 |
| 50ns fast | 82.40 | -123.20 | 353.10 | 125.00 | 290.30 | 92.40 | 262.20 | 319.20 | 348.30 | 290.10 |
| 50ns own | 82.40 | -123.20 | 353.20 | 125.00 | 290.40 | 92.40 | 262.20 | 319.20 | 348.30 | 290.10 |
| operating (chosen, D rise, chosen, D fall) | 89.10 | -121.10 | 361.00 | 129.60 | 297.70 | 94.10 | 270.90 | 323.40 | 354.10 | 293.60 |
| shortest fast open | 80.00 | -124.20 | 349.40 | 122.40 | 286.70 | 91.30 | 255.60 | 316.80 | 344.80 | 287.80 |
| operating open (chosen, D fall) | 85.00 | -121.40 | 357.70 | 128.90 | 294.70 | 93.10 | 271.50 | 321.90 | 353.90 | 292.90 |

The setup table of D rise is measured under `operating`, at most 0.00 ps short of the most conservative value. The gate adds `shortest still`.
The setup table of D fall is measured under both `operating open` and `operating`, each entry the later of the two, at most 0.00 ps short of the most conservative value. The gate adds `shortest still`.

| hold, history | D rise, 0.0186 / 0.0186 | D rise, 0.0186 / 2.5074 | D rise, 2.5074 / 0.0186 | D rise, 2.5074 / 2.5074 | D rise, 2.27407 / 0.14304 | D fall, 0.0186 / 0.0186 | D fall, 0.0186 / 2.5074 | D fall, 2.5074 / 0.0186 | D fall, 2.5074 / 2.5074 | D fall, 2.27407 / 0.14304 |
|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|
| shortest still | -17.20 | 177.00 | -255.00 | -57.30 | -204.80 | -39.80 | 41.40 | -227.10 | -149.70 | -198.50 |
| shortest fast (next, D rise, next, D fall) | -15.10 | 180.30 | -246.30 | -48.10 | -196.40 | -37.60 | 48.50 | -219.00 | -138.10 | -190.50 |
| shortest own | -15.10 | 180.30 | -247.10 | -48.60 | -197.10 | -37.60 | 48.50 | -219.70 | -138.70 | -191.10 |
| 2ns still | -17.20 | 177.00 | – | – | – | -39.80 | 41.40 | – | – | – |
| 2ns fast | -15.30 | 180.20 | – | – | – | -37.80 | 48.20 | – | – | – |
| 2ns own | -15.30 | 180.20 | – | – | – | -37.80 | 48.20 | – | – | – |
| 3ns still | -17.20 | 177.10 | -255.00 | -57.20 | -204.80 | -39.80 | 41.40 | -227.10 | -149.60 | -198.50 |
| 3ns fast | -15.50 | 180.10 | -246.30 | -48.20 | -196.50 | -38.00 | 47.90 | -219.00 | -138.20 | -190.60 |
| 3ns own | -15.50 | 180.10 | -247.10 | -48.60 | -197.30 | -38.00 | 47.90 | -219.70 | -138.70 | -191.20 |
| 5ns still | -17.20 | 177.10 | -255.00 | -57.20 | -204.80 | -39.80 | 41.40 | -227.10 | -149.60 | -198.50 |
| 5ns fast | -15.60 | 179.90 | -247.20 | -48.70 | -197.40 | -38.10 | 47.50 | -219.80 | -138.90 | -191.30 |
| 5ns own | -15.60 | 179.90 | -247.70 | -49.20 | -197.80 | -38.10 | 47.50 | -220.20 | -139.50 | -191.70 |
| 10ns still | -17.20 | 177.00 | -255.00 | -57.20 | -204.80 | -39.80 | 41.40 | -227.10 | -149.60 | -198.50 |
| 10ns fast | -15.90 | 179.70 | -248.30 | -49.70 | -198.40 | -38.30 | 46.90 | -220.70 | -139.90 | -192.20 |
| 10ns own | -15.90 | 179.70 | -248.60 | -49.90 | -198.60 | -38.30 | 46.90 | -220.90 | -140.10 | -192.40 |
| 20ns still | -17.20 | 177.00 | -255.00 | -57.20 | -204.80 | -39.80 | 41.40 | -227.10 | -149.60 | -198.50 |
| 20ns fast | -16.10 | 179.40 | -249.40 | -50.60 | -199.40 | -38.50 | 46.20 | -221.50 | -141.00 | -193.00 |
| 20ns own | -16.10 | 179.40 | -249.50 | -50.70 | -199.50 | -38.50 | 46.20 | -221.60 | -141.10 | -193.20 |
| 50ns still | -17.20 | 177.10 | -255.00 | -57.20 | -204.80 | -39.80 | 41.40 | -227.10 | -149.60 | -198.50 |
| 50ns fast | -16.30 | 178.90 | -250.70 | -52.00 | -200.70 | -38.80 | 45.40 | -222.60 | -142.60 | -194.10 |
| 50ns own | -16.30 | 178.90 | -250.70 | -52.00 | -200.70 | -38.80 | 45.40 | -222.70 | -142.90 | -194.20 |
| operating | -17.20 | 177.10 | -255.10 | -57.20 | -204.80 | -39.80 | 41.40 | -227.10 | -149.80 | -198.50 |
| shortest fast open (chosen, D rise, chosen, D fall) | -15.10 | 180.30 | -246.30 | -48.10 | -196.30 | -37.60 | 48.50 | -218.90 | -138.00 | -190.50 |
| operating open | -17.20 | 177.20 | -255.10 | -57.10 | -204.80 | -39.80 | 41.40 | -227.10 | -149.60 | -198.50 |

The hold table of D rise is measured under `shortest fast open`, at most 0.00 ps short of the most conservative value. The gate adds `shortest fast`.
The hold table of D fall is measured under `shortest fast open`, at most 0.00 ps short of the most conservative value. The gate adds `shortest fast`.

Constraint runs use reltol 3e-4 with chgtol=1e-18, trtol=3 and a 20 ps largest step. At the setup of D rise at D and GATE_N slews 0.0186 and 0.0186, searched to 0.01 ps, they give 89.010 ps against 88.940 ps with reltol 1e-5 and 1 ps steps, 0.070 ps apart.

## Budget

The first two columns are those of run `74dc17a4d3a8-release-2026-12-21`, whose report this one replaced.

| Step | ngspice runs before | Core-seconds before | ngspice runs | Core-seconds |
|---|---:|---:|---:|---:|
| delay arcs and pin capacitance, sg13g2_dfrbp_1 | 203 | 981.5 | 203 | 267.9 |
| delay arcs and pin capacitance, sg13g2_dlhq_1 | 330 | 298.5 | 330 | 133.9 |
| delay arcs and pin capacitance, sg13g2_dllrq_1 | 295 | 310.3 | 295 | 135.8 |
| balance point and nominal | 213 | 533.9 | 213 | 238.6 |
| offset sweep | 636 | 1696.5 | 636 | 807.8 |
| slave loop | 165 | 632.6 | 165 | 359.4 |
| setup arc, sg13g2_dfrbp_1 | 3442 | 2091.6 | 3587 | 1650.4 |
| hold arc, sg13g2_dfrbp_1 | 3452 | 3751.9 | 3452 | 1867.8 |
| tolerance check, sg13g2_dfrbp_1 | 10 | 20.7 | 10 | 8.3 |
| full-length check, sg13g2_dfrbp_1 | 162 | 143.3 | 156 | 88.7 |
| setup arc, sg13g2_dlhq_1 | 3664 | 1574.6 | 3664 | 886.9 |
| hold arc, sg13g2_dlhq_1 | 3360 | 2681.8 | 3360 | 1418.2 |
| tolerance check, sg13g2_dlhq_1 | 12 | 14.1 | 12 | 7.8 |
| full-length check, sg13g2_dlhq_1 | 156 | 110.4 | 156 | 63.5 |
| setup arc, sg13g2_dllrq_1 | 5360 | 2612.3 | 5360 | 1666.9 |
| hold arc, sg13g2_dllrq_1 | 3228 | 3144.7 | 3230 | 1664.1 |
| tolerance check, sg13g2_dllrq_1 | 11 | 12.8 | 11 | 10.6 |
| full-length check, sg13g2_dllrq_1 | 224 | 150.5 | 224 | 102.6 |
| Total | 24923 | 20762.0 | 25064 | 11379.2 |
