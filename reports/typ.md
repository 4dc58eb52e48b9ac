# Metastability at typ

These figures were measured by run `893caa182433-release-2026-12-20` with direct ngspice transients at the typ corner (1.20 V). For every cell, temperature and data edge we sweep the data-edge offset δ on both sides of the balance point t_b. τ is the common slope of the storage-node resolution time against ln|δ| on both sides. Each side's window W comes from Q's last 50 % crossing, t_CQ = c − τ ln(|δ| / 1 s) with τ held, over the longest run of offsets whose local slope stays within 10 % of the loop's, and is referred to t_CQ,nom. T_W is the sum of the two windows.

## Results

| Cell | Temp (C) | Data edge | t_b (ps) | Floor (s) | t_CQ,nom (ps) | τ, storage nodes (ps) | τ, Q crossings (ps) | W captured (s) | W missed (s) | T_W (s) | Fit region, captured (s) | Fit region, missed (s) | Unmodelled late Q (s) | Fit points | Residual RMS (ps) | t_setup (ps) | t_hold (ps) | T_MW (ps) | Extrapolated |
|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|---:|---:|---:|---:|---:|---|
| sg13g2_dfrbp_1 | 25 | fall | 97.3135 | 2.15e-23 | 177.20 | 65.64 | 60.03 | 7.67e-12 | none | 7.67e-12 | 4.64e-17 to 4.64e-14 | none | missed side below 4.64e-21 | 7 | 12.974 | 118.20 | -22.50 | 95.70 | no |
| sg13g2_dfrbp_1 | 25 | rise | 93.7695 | 4.64e-23 | 200.31 | 65.58 | 64.52 | 7.26e-12 | none | 7.26e-12 | 4.64e-22 to 4.64e-13 | none | none | 19 | 7.632 | 118.30 | -44.30 | 74.00 | no |

Offsets and windows are in seconds, times in picoseconds. A side whose Q shows no late event has no window (none), and T_W is then the other side's window alone. Where a side shows late Q events at too few offsets above ten times the floor to fit a window, they are left unmodelled below the offset given, and predictions from the row hold only for t_CQ short of them.

## Setup and hold of sg13g2_dfrbp_1

Setup is the least data-to-clock time, and hold the least clock-to-data time, at which clock to Q stays within 10 % of its nominal value, with Q starting opposite to the level captured. Each point is found to 0.1 ps by a bracketed regula falsi search. Both arcs start on the kit's 4 by 4 constraint index. Each interval was probed halfway along both outer lines of the other axis, and a midpoint that linear interpolation missed by more than 1 ps joined the index.

| Arc | index_1, D transition (1ns) | index_2, CLK transition (1ns) | Entries | ngspice runs | Runs an entry | Core-seconds | Largest midpoint miss left (ps) |
|---|---|---|---:|---:|---:|---:|---:|
| setup_rising | 0.0186, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074 | 0.0186, 0.04971, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074 | 392 | 1497 | 3.8 | 1045.6 | 1.00 |
| hold_rising | 0.0186, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074 | 0.0186, 0.04971, 0.08082, 0.14304, 0.20526, 0.26748, 0.3297, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.5741, 1.8852, 2.5074 | 420 | 1720 | 4.1 | 1336.5 | 0.90 |

| Arc | Axis | Added point | Reason |
|---|---|---:|---|
| setup_rising | D | 0.26748 | midpoint of 0.0186 to 0.51636 missed linear interpolation by 13.25 ps (rise constraint, CLK slew 2.5074) |
| setup_rising | D | 0.88968 | midpoint of 0.51636 to 1.263 missed linear interpolation by 8.95 ps (fall constraint, CLK slew 0.0186) |
| setup_rising | D | 1.8852 | midpoint of 1.263 to 2.5074 missed linear interpolation by 8.20 ps (fall constraint, CLK slew 2.5074) |
| setup_rising | CLK | 0.26748 | midpoint of 0.0186 to 0.51636 missed linear interpolation by 21.85 ps (fall constraint, D slew 2.5074) |
| setup_rising | CLK | 0.88968 | midpoint of 0.51636 to 1.263 missed linear interpolation by 5.45 ps (fall constraint, D slew 0.0186) |
| setup_rising | CLK | 1.8852 | midpoint of 1.263 to 2.5074 missed linear interpolation by 4.50 ps (fall constraint, D slew 0.0186) |
| setup_rising | D | 0.14304 | midpoint of 0.0186 to 0.26748 missed linear interpolation by 3.50 ps (rise constraint, CLK slew 2.5074) |
| setup_rising | D | 0.39192 | midpoint of 0.26748 to 0.51636 missed linear interpolation by 3.00 ps (fall constraint, CLK slew 0.0186) |
| setup_rising | D | 0.70302 | midpoint of 0.51636 to 0.88968 missed linear interpolation by 3.05 ps (fall constraint, CLK slew 0.0186) |
| setup_rising | D | 1.07634 | midpoint of 0.88968 to 1.263 missed linear interpolation by 1.60 ps (fall constraint, CLK slew 0.0186) |
| setup_rising | D | 1.5741 | midpoint of 1.263 to 1.8852 missed linear interpolation by 2.60 ps (fall constraint, CLK slew 2.5074) |
| setup_rising | D | 2.1963 | midpoint of 1.8852 to 2.5074 missed linear interpolation by 1.60 ps (fall constraint, CLK slew 2.5074) |
| setup_rising | CLK | 0.14304 | midpoint of 0.0186 to 0.26748 missed linear interpolation by 10.40 ps (fall constraint, D slew 2.5074) |
| setup_rising | CLK | 0.39192 | midpoint of 0.26748 to 0.51636 missed linear interpolation by 2.25 ps (fall constraint, D slew 2.5074) |
| setup_rising | CLK | 0.70302 | midpoint of 0.51636 to 0.88968 missed linear interpolation by 1.85 ps (fall constraint, D slew 0.0186) |
| setup_rising | CLK | 1.5741 | midpoint of 1.263 to 1.8852 missed linear interpolation by 1.45 ps (fall constraint, D slew 0.0186) |
| setup_rising | D | 0.20526 | midpoint of 0.14304 to 0.26748 missed linear interpolation by 1.15 ps (rise constraint, CLK slew 2.5074) |
| setup_rising | CLK | 0.08082 | midpoint of 0.0186 to 0.14304 missed linear interpolation by 5.50 ps (rise constraint, D slew 0.0186) |
| setup_rising | CLK | 0.20526 | midpoint of 0.14304 to 0.26748 missed linear interpolation by 1.75 ps (fall constraint, D slew 2.5074) |
| setup_rising | CLK | 0.04971 | midpoint of 0.0186 to 0.08082 missed linear interpolation by 1.90 ps (rise constraint, D slew 0.0186) |
| hold_rising | D | 0.26748 | midpoint of 0.0186 to 0.51636 missed linear interpolation by 20.15 ps (fall constraint, CLK slew 0.0186) |
| hold_rising | D | 0.88968 | midpoint of 0.51636 to 1.263 missed linear interpolation by 7.25 ps (fall constraint, CLK slew 2.5074) |
| hold_rising | D | 1.8852 | midpoint of 1.263 to 2.5074 missed linear interpolation by 7.05 ps (fall constraint, CLK slew 2.5074) |
| hold_rising | CLK | 0.26748 | midpoint of 0.0186 to 0.51636 missed linear interpolation by 14.30 ps (fall constraint, D slew 0.0186) |
| hold_rising | CLK | 0.88968 | midpoint of 0.51636 to 1.263 missed linear interpolation by 4.10 ps (fall constraint, D slew 0.0186) |
| hold_rising | CLK | 1.8852 | midpoint of 1.263 to 2.5074 missed linear interpolation by 3.20 ps (fall constraint, D slew 0.0186) |
| hold_rising | D | 0.14304 | midpoint of 0.0186 to 0.26748 missed linear interpolation by 7.25 ps (rise constraint, CLK slew 0.0186) |
| hold_rising | D | 0.39192 | midpoint of 0.26748 to 0.51636 missed linear interpolation by 3.00 ps (fall constraint, CLK slew 0.0186) |
| hold_rising | D | 0.70302 | midpoint of 0.51636 to 0.88968 missed linear interpolation by 2.45 ps (fall constraint, CLK slew 2.5074) |
| hold_rising | D | 1.07634 | midpoint of 0.88968 to 1.263 missed linear interpolation by 1.30 ps (fall constraint, CLK slew 2.5074) |
| hold_rising | D | 1.5741 | midpoint of 1.263 to 1.8852 missed linear interpolation by 2.20 ps (fall constraint, CLK slew 2.5074) |
| hold_rising | D | 2.1963 | midpoint of 1.8852 to 2.5074 missed linear interpolation by 1.35 ps (fall constraint, CLK slew 2.5074) |
| hold_rising | CLK | 0.14304 | midpoint of 0.0186 to 0.26748 missed linear interpolation by 7.20 ps (fall constraint, D slew 2.5074) |
| hold_rising | CLK | 0.39192 | midpoint of 0.26748 to 0.51636 missed linear interpolation by 3.80 ps (rise constraint, D slew 2.5074) |
| hold_rising | CLK | 0.70302 | midpoint of 0.51636 to 0.88968 missed linear interpolation by 1.50 ps (fall constraint, D slew 0.0186) |
| hold_rising | CLK | 1.5741 | midpoint of 1.263 to 1.8852 missed linear interpolation by 1.05 ps (fall constraint, D slew 0.0186) |
| hold_rising | D | 0.20526 | midpoint of 0.14304 to 0.26748 missed linear interpolation by 1.70 ps (fall constraint, CLK slew 0.0186) |
| hold_rising | CLK | 0.08082 | midpoint of 0.0186 to 0.14304 missed linear interpolation by 6.50 ps (rise constraint, D slew 2.5074) |
| hold_rising | CLK | 0.20526 | midpoint of 0.14304 to 0.26748 missed linear interpolation by 1.40 ps (fall constraint, D slew 2.5074) |
| hold_rising | CLK | 0.3297 | midpoint of 0.26748 to 0.39192 missed linear interpolation by 1.50 ps (rise constraint, D slew 2.5074) |
| hold_rising | CLK | 0.04971 | midpoint of 0.0186 to 0.08082 missed linear interpolation by 1.40 ps (rise constraint, D slew 2.5074) |

Every search started from the value of the earlier library in liberty/ (`--guesses`). A point whose value has not changed then takes two runs, so the run counts above are those of such a run and not of a search from scratch.

Constraint runs use reltol 3e-4 with the delay runs' other settings. At the setup of D rise at D and CLK slews 0.0186 and 0.0186, searched to 0.01 ps, they give 118.290 ps against 118.310 ps with reltol 1e-5 and 1 ps steps, 0.020 ps apart.

## Against the kit's tables

signoff's reference check of configuration resolution puts our delays and slews 1.96 % and our setup and hold 5.51 % from the kit's typ tables at the median (kit_median_error_typ_constraints_pct). Below, our table is read at the kit's first constraint index point, and our bench is run once with the data edge at the kit's value, which gives the pushout that the kit's figure stands for under our definition.

sg13g2_dfrbp_1, libraries of run `893caa182433-release-2026-12-20`:

| Table | Kit (ps) | Ours (ps) | Ours less kit (ps) | Pushout at the kit's value |
|---|---:|---:|---:|---:|
| setup_rising rise_constraint | 112.48 | 118.30 | +5.82 | 13.3 % |
| setup_rising fall_constraint | 114.92 | 118.20 | +3.28 | 13.7 % |
| hold_rising rise_constraint | -56.24 | -44.30 | +11.94 | 19.1 % |
| hold_rising fall_constraint | -31.79 | -22.50 | +9.29 | 17.3 % |

At the kit's values our bench measures 13.3 to 19.1 % pushout, so the kit's tables stand for a criterion looser than our 10 %.

## Budget

| Step | ngspice runs | Core-seconds |
|---|---:|---:|
| delay arcs and pin capacitance, sg13g2_dfrbp_1 | 203 | 296.8 |
| balance point | 104 | 129.5 |
| offset sweep and nominal | 158 | 176.8 |
| setup arc, sg13g2_dfrbp_1 | 1497 | 1045.6 |
| hold arc, sg13g2_dfrbp_1 | 1720 | 1336.5 |
| tolerance check, sg13g2_dfrbp_1 | 9 | 23.4 |
| Total | 3691 | 3008.5 |
