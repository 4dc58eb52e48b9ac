# Metastability at typ

These figures were measured by run `f1c06a603753-release-2026-12-19` with direct ngspice transients at the typ corner (1.20 V). For every cell, temperature and data edge we sweep the data-edge offset δ on both sides of the balance point t_b. τ is the common slope of the storage-node resolution time against ln|δ| on both sides. Each side's window W comes from Q's last 50 % crossing, t_CQ = c − τ ln(|δ| / 1 s) with τ held, over the longest run of offsets whose local slope stays within 10 % of τ, and is referred to t_CQ,nom. T_W is the sum of the two windows.

## Results

| Cell | Temp (C) | Data edge | t_b (ps) | Floor (s) | t_CQ,nom (ps) | τ, storage nodes (ps) | τ, Q crossings (ps) | W captured (s) | W missed (s) | T_W (s) | Fit region (s) | Fit points | Residual RMS (ps) | Extrapolated |
|---|---:|---|---:|---:|---:|---:|---:|---:|---:|---:|---|---:|---:|---|
| sg13g2_dfrbp_1 | 25 | fall | 97.3135 | 1.00e-20 | 177.20 | 65.59 | 60.03 | 7.73e-12 | none | 7.73e-12 | 4.64e-17 to 4.64e-14 | 7 | 12.855 | no |
| sg13g2_dfrbp_1 | 25 | rise | 93.7695 | 1.00e-20 | 200.31 | 65.41 | 64.05 | 7.71e-12 | none | 7.71e-12 | 1.00e-19 to 4.64e-13 | 14 | 7.095 | no |

Offsets and windows are in seconds, times in picoseconds. A side whose Q shows no late event has no window (none), and T_W is then the other side's window alone. Setup, hold and T_MW will be added with the setup and hold arcs.

## Budget

| Step | ngspice runs | Core-seconds |
|---|---:|---:|
| delay arcs and pin capacitance, sg13g2_dfrbp_1 | 203 | 456.7 |
| balance point | 84 | 95.3 |
| offset sweep and nominal | 122 | 141.3 |
| Total | 409 | 693.2 |
