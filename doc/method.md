# Metastability measurement

We find the balance point of a flip-flop's data edge, sweep the edge on both sides of it, and fit the time the cell takes to resolve against the log of the offset. τ comes from the storage nodes of the master loop, and each side's window comes from Q's last crossing. Today this is built for sg13g2_dfrbp_1 at typ. The figures live in reports/ and results/metastability.csv with the run id that made them.

A run (`run`) resolves every cell against the kit once (`cell`, `corner`), measures the input pin capacitances (`capacitance`) and the delay arcs (`delay`), and hands every cell, corner, temperature and data edge to the metastability measurement (`meta`) as one task. The written files come from `table`, `liberty`, `plot` and `report`, and the held-out gate (`verify`) reads only those files.

## Bench

The testbench (`meta::bench`, templates/meta.sp) drives the clock and data pins with straight ramps whose 20 to 80 percent slew is the first index of the kit's delay template, and loads Q with four times the cell's own measured D capacitance. The input sequence is the one that every bench takes from `stimulus`: the starting sequence of cells.toml, then the data change and the measured capture. The metastability bench places those events at fixed times.

| Event | Time (ns) |
|---|---:|
| reset released | 0.2 |
| earlier capture of the old data | 0.6 |
| clock back at its idle level | 0.9 |
| measured capture | 2.0 |
| end of the transient | 6.0 |

Cells with a reset get a reset pulse first, and every edge starts with an earlier capture of the old data, so Q always starts opposite to the new data. Metastability runs use reltol 1e-5 and a 5 ps largest step.

The data edge is a PWL source whose corner times are set with `alter @vdata[pwl]` from numbers printed at full double precision. We never move it through a `.param`, because ngspice substitutes a parameter into the netlist with six significant digits. We also avoid the source's `td`. A positive `td` adds a breakpoint near t = 0, which changes every later time step and moved the numerical balance point by several femtoseconds in a probe.

## Balance point and floor

The offset of the data edge is bisected 50 times inside one ngspice session (`meta`, templates/meta_bisect.ctl), from a 1.3 ns bracket to about 1.2e-24 s. A trial counts as captured when the two storage nodes (net4 and net6 for sg13g2_dfrbp_1) end the window apart in the sense of the new data. The bracket ends are simulated first, and a bracket that does not straddle balance fails the run.

From the balance point we then sweep the offset δ on both sides, three magnitudes per decade from 4.6e-11 s down to 1e-23 s (`sweep`). Every third magnitude is set aside before anything is fitted, and only `resfit verify` uses those offsets. Each run records Q's last 50 percent crossing after the capture event (t_CQ, absent when Q never crosses) and the time at which the storage nodes are half the supply apart (t_res).

The repeatability floor is read from the captured side (`meta::analysis`). Going down in |δ|, t_res must grow between neighbours by at least half the median growth, and the floor is the smallest magnitude reached before that first fails. A run that resolves to the wrong side of balance lifts the floor above its offset. Nothing below ten times the floor is fitted or judged.

## τ and the windows

τ is the common slope of t_res against ln|δ| over both sides (`fit`), taken over the longest run of offsets whose local slope stays within 10 percent of the median. The storage nodes are used because Q is a poor witness of the loop. With the master hanging, Q sits near 0 V on sg13g2_dfrbp_1. On the missed side of a rising edge Q therefore never moves, and on a falling edge Q holds at 1 until the slow slave node drifts past the output inverter's threshold and then falls on its own.

Each side's window comes from Q's last crossing. With τ held, we fit t_CQ = c − τ ln(|δ| / 1 s) over the longest run of late points (pushed out by more than 20 percent of the nominal t_CQ) whose local slope stays within 10 percent of the loop's. The window is W = exp((c − t_CQ,nom) / τ), referred to the nominal t_CQ taken with data settled 1 ns before the capture event, and T_W is the sum of the two sides' windows. A side with no late Q event has no window. A side whose late events are too few to fit is written as unmodelled below the nearest offset above them that shows none. Predictions from such a row hold only for t_CQ short of those events.

This departs from the architecture in three places. The architecture ends the fit where t_CQ comes within 20 percent of nominal, which left 10.5 ps of residual RMS from the curvature near nominal in a probe on sg13g2_dfrbp_1. It fits τ to Q itself, where the falling edge bends away from a straight line. And it doubles the captured side's window to stand in for the missed side, which we now sweep.

## Held-out gate

`resfit verify` (`verify`) reads only results/metastability.csv, or the table it is given, runs direct transients at the set-aside offsets from the written balance point, and compares Q's last crossing with t_CQ,nom + τ ln(W_side / |δ|). Every judged point must lie within 5 percent or 2 ps, whichever is larger, and each row needs at least three judged points. A point outside its side's fit region is printed and not judged. On a side without a window, a late Q event fails unless the row marks that range unmodelled.
