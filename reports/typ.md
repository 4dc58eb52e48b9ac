# Metastability at typ

These figures were measured by run `514a40ea51cf-release-2026-12-19` with direct ngspice transients at the typ corner (1.20 V). For every cell, temperature and data edge we sweep the data-edge offset δ on both sides of the balance point t_b. τ is the common slope of the storage-node resolution time against ln|δ| on both sides. Each side's window W comes from Q's last 50 % crossing, t_CQ = c − τ ln(|δ| / 1 s) with τ held, over the longest run of offsets whose local slope stays within 10 % of the loop's, and is referred to t_CQ,nom. T_W is the sum of the two windows.

## Results

| Cell | Temp (C) | Data edge | t_b (ps) | Floor (s) | t_CQ,nom (ps) | τ, storage nodes (ps) | τ, Q crossings (ps) | W captured (s) | W missed (s) | T_W (s) | Fit region, captured (s) | Fit region, missed (s) | Unmodelled late Q (s) | Fit points | Residual RMS (ps) | Extrapolated |
|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---|---|---:|---:|---|
| sg13g2_dfrbp_1 | 25 | fall | 97.3135 | 2.15e-23 | 177.20 | 65.64 | 60.03 | 7.67e-12 | none | 7.67e-12 | 4.64e-17 to 4.64e-14 | none | missed side below 4.64e-21 | 7 | 12.974 | no |
| sg13g2_dfrbp_1 | 25 | rise | 93.7695 | 4.64e-23 | 200.31 | 65.58 | 64.52 | 7.26e-12 | none | 7.26e-12 | 4.64e-22 to 4.64e-13 | none | none | 19 | 7.632 | no |

Offsets and windows are in seconds, times in picoseconds. A side whose Q shows no late event has no window (none), and T_W is then the other side's window alone. Where a side shows late Q events at too few offsets above ten times the floor to fit a window, they are left unmodelled below the offset given, and predictions from the row hold only for t_CQ short of them. Setup, hold and T_MW will be added with the setup and hold arcs.

## Budget

| Step | ngspice runs | Core-seconds |
|---|---:|---:|
| delay arcs and pin capacitance, sg13g2_dfrbp_1 | 203 | 370.6 |
| balance point | 104 | 127.2 |
| offset sweep and nominal | 158 | 189.9 |
| Total | 465 | 687.7 |
