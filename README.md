# cell-resolution-fit

`resfit` measures how fast the flip-flops and latches of the IHP SG13G2 standard cells resolve a metastable state, and writes what it measures in the forms a timing team already reads. For each cell, corner and data edge it finds the balance point t_b, sweeps the data edge around it, and fits the resolution time constant τ and the metastability window T_W. It also measures the delay and transition tables (clock to Q for the flip-flops, the opening edge and D to Q for the latches), the setup and hold tables and the input pin capacitances for the Liberty, and writes T_MW, the sum of setup and hold, beside T_W. signoff/pending lists everything not built yet. Every figure comes from our own ngspice runs on the kit's schematic SPICE netlists of the standard cells (libs.ref/sg13g2_stdcell/spice), which are pre-layout and carry no wiring capacitance, so every figure describes a cell before extraction. The runs use the kit's device models, read where the ihp-sg13g2 kit is installed ($PDK_ROOT, by default /opt/pdk). The results are Liberty files that OpenSTA and Yosys read, a metastability table, per-corner reports and SVG plots.

The measurement method, and where it departs from the architecture, is described in doc/method.md. The findings of the design reviews, with what covers each, are listed in doc/design_review.rst.

## Code

Each step of the data flow is one module under src/. A run reads the kit and resolves every cell and corner once, measures, and then writes. The measuring modules return values (an arc with its role and tables, a table row), so the writers know nothing of how a figure was measured.

| Module | Holds |
|---|---|
| `kit` | the kit's cell list, subcircuit ports and nodes, Liberty headers and LEF areas |
| `cell`, `corner` | cells.toml and corners.toml, resolved against the kit: ports, signal pins, tied pins, storage nodes, area, supply, temperature and units |
| `stimulus` | the input sequence of every bench: reset, earlier capture, data change and measured capture |
| `deck`, `session`, `pool` | template rendering, one ngspice process in its run folder, the worker pool and its run budgets |
| `cache` | the run cache in build/cache, keyed by deck, commands and the kit's simulation inputs |
| `capacitance`, `delay`, `constraint`, `meta` | one measurement each: input pin capacitance, clock to output tables, setup and hold tables on an index chosen by the bound, and the balance point, offset sweep and fit of the metastability bench |
| `meta::slave` | the flip-flops' slave-loop bench, whose clock falls while the master hangs: its balance point, sweep and τ_slave |
| `mtbf` | the MTBF calculator for synchronizer chains and the per-corner table in reports/mtbf.md |
| `constraint::history`, `constraint::curve` | the history of D before a setup or hold bench's measured edges, the curve of the constraint over it and the choice of each table's history |
| `sweep`, `fit`, `units` | the sweep offsets and sides, the least-squares fit and window, units and number formats |
| `ranges` | the stated ranges of t_CQ of each side and what each claims |
| `arc` | timing arcs as the Liberty writer takes them |
| `table`, `liberty`, `plot`, `report` | the written files |
| `lookup` | constraint tables read back from a written library or the kit's, and their bilinear lookup |
| `reference` | signoff's kit medians and our comparison with the kit's constraints, in the corner reports |
| `verify` | the held-out gate and the setup and hold gate, which read only the written files |
| `run` | the characterisation run, which walks cells, corners, temperatures and tasks once |

## Running

Each of these two commands does all the set-up on a fresh machine and is run from the repository's root:

    bash ci/main    # main job: install, build, release characterisation published into the repository, signoff on it
    bash ci/test    # tests: install, build, cargo test --release

CI runs `.ci/run`. It calls `bash ci/test`, runs the MTBF calculator on the committed table, characterises the CI sample (ci/sample.toml: sg13g2_dfrbp_1 and sg13g2_dlhq_1 at typ, without the slave loop) afresh, runs our two gates on it and runs signoff on the sample. It prints the wall time of every stage and must end within 60 minutes on two cores.

| Command | What it does |
|---|---|
| `resfit characterise --run ci/sample.toml [-j N]` | characterises the CI sample into build/sample/ (table, Liberty, report) and build/plots/ |
| `resfit characterise --run ci/release.toml --publish` | release run into build/lib/, then copies the table to results/, the Liberty to liberty/CORNER/ and the reports to reports/ |
| `resfit history --run ci/release.toml --publish` | measures setup and hold against the history of D at five points of every table and chooses each table's history, into build/history/, then copies the curve to results/history_curves.csv and the choice to histories.toml; a published curve is always simulated afresh |
| `resfit characterise --run ci/fault.toml --metastability-only` | pin capacitance and metastability alone, with no delay arcs and no Liberty (the planted-fault runs use it; a run configuration may narrow the data edges with `edges`) |
| `resfit verify --table build/sample/metastability.csv --liberty build/sample` | held-out gate: direct transients at offsets never used in the fit, against the prediction from the written table; setup and hold gate: fresh searches between the grid points of each written library under the chosen histories of D and the next worst one, the most conservative against its bilinear lookup, within 2 ps |
| `resfit verify ... --only heldout` | one gate alone (`heldout` or `between`) |
| `resfit characterise ... --reuse`, `resfit verify ... --reuse` | takes every run whose deck, earlier commands, kit netlist, model files, .spiceinit and ngspice version are unchanged from build/cache instead of simulating it, and says how many it reused. Every run is kept there either way; CI reuses only in the gates and the planted-fault copies |
| `resfit characterise ... --guesses liberty [--keep-index]` | starts every setup and hold search from the committed library's value, and with `--keep-index` keeps its index instead of probing for one; CI uses both to save runs, and the values it lands on are the same |
| `resfit profile --run ci/sample.toml [-j N]` | splits one run of each kind (delay, setup, hold, metastability balance trial and sweep point) of each cell into start-up sequence, measured event and tail, in CPU seconds and time points, and writes OUT/reports/profile.md. Each timed run pauses at a breakpoint at the end of the start-up and of the event, so its parts come from the same run |
| `resfit mtbf --chains tests/cases/chains.toml [--required-years Y] [--corners typ]` | MTBF of each crossing of a chain file at each corner and temperature of the table (`--table`, by default results/metastability.csv), in seconds and years, with each loop's label, the margin against the required MTBF and the least MTBF with its corner |
| `resfit mtbf --report reports/mtbf.md` | the per-corner table of 2- and 3-stage chains of each characterised flip-flop at 100 to 1000 MHz |
| `resfit reference --log build/ci/signoff-resolution.log` | writes signoff's kit medians into the corner reports, with our tables and the pushout our bench measures at the kit's values at the kit's first constraint point |

`-j` defaults to one worker per available core. Every ngspice session runs on one thread.

## Written files

| File | Contents |
|---|---|
| liberty/CORNER/CELL.lib | one library per cell and corner, generated, with the run id. Its setup and hold tables apply among histories in which D has been quiet at the old level for at least the bench's shortest quiet time (Metastability measurement, History of D); when D's earlier move ends closer to the clock, the hold is longer than the table |
| histories.toml | the history of D that each setup and hold table is measured under, and the curve's next worst one for the gate, generated by `resfit history` with the run id of the curve |
| results/history_curves.csv | the curve behind that choice: each arc, data edge, probed point and history with its constraint and runs |
| results/metastability.csv | t_b, repeatability floor, the nominal (t_CQ for a flip-flop, the transparent t_DQ for a latch), τ, c, T_W, t_setup, t_hold, T_MW, each side's storage-node intercept c_res, d_Q where its window comes from the storage nodes, its stated ranges of t_CQ, the residuals, and for the flip-flops the slave loop's τ_slave, clock fall, balance point, intercepts and ranges, per cell, corner, temperature and edge, with the run id |
| reports/mtbf.md | MTBF of 2- and 3-stage chains of each characterised flip-flop and corner, generated by `resfit mtbf --report` with the run id |
| reports/CORNER.md | per-corner tables, naming the run that made them |
| build/plots/*.svg | t_CQ against offset with the fit, and a residual histogram |

Figures are kept in reports/ and results/ with the run id that made them, never in this file. Waveforms, run folders and logs stay under build/ and are never committed.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45, with the kit's OSDI models | every simulation |
| ihp-sg13g2 kit | netlists, model sections, Liberty headers, LEF |
| OpenSTA (`sta`) and Yosys | reading our Liberty, run by signoff |
| `signoff` | judging the written Liberty against fresh ngspice runs |
| Rust (cargo) | building `resfit` |
| gcc, git | linking the build, and the commit in every run id |

ngspice, the kit, OpenSTA, Yosys, signoff and the rustup toolchain under /root are expected on the machine. ci/test installs gcc, git and ca-certificates from Debian where they are missing, and Debian's Rust where no rustup toolchain is found. It sets RUSTUP_HOME and CARGO_HOME to /root/.rustup and /root/.cargo unless they are set, so the scripts also work with an empty HOME.

## Signoff

The project needs `signoff`, which judges what we build and builds nothing itself. Run it from the repository's root:

    signoff run signoff/sample.toml        # the CI sample in build/sample/
    signoff run signoff/resolution.toml    # the whole library in build/lib/, after a release run

Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on signoff/pending, which lists, with a reason each, every cell, corner, arc, table and study that is not built yet. CI accepts OPEN and fails on FAIL or ERROR.

An accuracy gate never stands on the pending list, and CI fails if one does. A key counts as a gate when its check is signoff's `reference` or `arcs`, or when any part of it is `heldout`, `setup_hold`, `timed_paths`, `device_tables` or `loop_tau`. Those names are kept for the gates.

Three planted faults under tests/faults (τ fitted against log10 of the offset, every window written 1000 times too large, and each data edge's row written under the other edge's name) are applied by signoff to a copy of the project and its build. Each must make tests/faults/heldout.sh fail, which rebuilds `resfit`, measures the metastability of one cell and data edge of the sample with `--reuse` and runs the held-out gate alone. The first two take sg13g2_dlhq_1's falling edge (ci/fault.toml). Neither changes a deck, so every run comes from the sample's build/cache. The wrong τ is caught before the table is written, because the window's line then misses the held-out bound at the deepest fitted offsets and no range can be stated ("misses the held-out bound at its deepest offsets"). The wrong windows reach the table and fail the held-out gate ("held-out gate failed"). The swapped edges take sg13g2_dfrbp_1's rising edge (ci/fault_edges.toml), whose row then names the falling edge. The gate renders the falling edge's held-out decks at the rising edge's balance point, 3.58 ps from their own, so those sessions are simulated afresh. The runs on the captured side resolve to the missed side, and the gate fails on the balance point ("written balance point is off").

Both configurations declare that our holds follow our own definition (`[models] differs`). A latch's hold keeps Q and both storage nodes within 10 % of the supply of a twin latch in the same deck whose D takes the same earlier moves and never the swept change, which is stricter than signoff's own hold (no glitch on Q, under 1 % push-out). signoff then checks that every hold is long enough, and no longer flags one as too long. Our setup and hold gate and the plain decks of `constraint::second_sim` judge the holds against our definition.

The files signoff/*.limits.toml are exact copies of the locked limits and are never edited here. `signoff lock` compares them.

## Crates

| Crate | Why |
|---|---|
| anyhow | error context on the way up to the command line |
| clap | command-line parser |
| serde, toml | cells.toml, corners.toml and the run configurations |
| csv | the metastability table |
| rayon | the worker pool that runs ngspice sessions |
| indicatif | progress bar of sessions done and left |
| plotters | SVG plots, with only its SVG backend |
| chrono | the date in each run id |
| sha2 | keys of the run cache |
| tempfile | scratch folders in the unit tests |

We tried the liberty-db crate (0.17.5) for reading the kit's Liberty headers and for writing our libraries, and do not use it. Its parser read the kit's whole typ library, but OpenSTA rejected the banner line of its written output, and without that line warned that every table had been flattened into one row. The dozen header attributes we need are read by a small parser in src/kit.rs, and src/liberty.rs writes the libraries that OpenSTA reads with no warning.
