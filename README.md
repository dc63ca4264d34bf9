<!-- ------------------------------------------------------------------------------
  README.md   asterpad, a tiled 3.3 V I/O macro for SKY130
------------------------------------------------------------------------------- -->

# asterpad

## 1 Design

asterpad is a tiled 3.3 V I/O macro for SKY130, built from its own standard cells. The bank holds eight bidirectional pad-side slices (level shifters, three-state drivers with matched edges, low-leakage Schmitt receivers) with rail clamps between them. Every cell is drawn by the project's Rust geometry core on a 4.07 um row with a 0.48 um site and a 0.37 um met1 pitch, with thick-oxide g5v0d10v5 devices at L of 0.5 um or more.

The cells built so far are listed below. They come from one catalogue in the cells crate (cells/src/catalog.rs), which the generators, the characteriser, the Makefile and the tests read. Every other cell, block and figure of the architecture stands in signoff/pending with its reason.

| Cell             | Function                    | Devices (W/L, um)                          | Width            |
|------------------|-----------------------------|--------------------------------------------|------------------|
| asterpad__inv_1  | Y = !A                      | N 0.6/0.5, P 1.5/0.5                       | 1.44 um, 3 sites |
| asterpad__buf_2  | X = A                       | input N 0.6, P 1.5; output 2 x N 0.6, 2 x P 1.5 | 3.36 um, 7 sites |
| asterpad__tie_1  | HI = 1, LO = 0              | N 0.42/0.5, P 0.75/0.5, no gate on a rail  | 1.44 um, 3 sites |
| asterpad__dff_1  | Q = D on the rising CLK edge | 24 at L 0.5: clock, D input, latch and output inverters N 0.6, P 1.5; input transmission gates N 0.45, P 1.5; feedback inverters and gates N 0.42, P 0.75 | 11.04 um, 23 sites |
| asterpad__tap_1  | ntap to VPWR, ptap to VGND  | none                                       | 0.48 um, 1 site  |
| asterpad__fill_N | rails and wells only        | none                                       | N sites, N = 1, 2, 4, 8 |

The row's nwell edge lies 1.765 um above its lower edge, so that the PMOS band holds a 1.5 um finger and the NMOS band 0.88 um. PSDM starts 0.125 um below the PMOS band, which keeps every poly contact between the bands 0.11 um or more from it (licon.9). Neither kit deck checks licon.9, so the template asserts it for the gate-contact track and every generated cell's poly contacts are measured against its drawn PSDM. The tie's two gate contacts are stacked between the bands, which leaves room for an NMOS of 0.42 um only. The flip-flop's transmission gates stack their NMOS and PMOS gate contacts in the same way, so their NMOS is at most 0.455 um, and its clock nets run on two met1 tracks each, one below the stacked contacts and one above. Row cells other than the tap carry no well ties, and asterpad__tap_1 must stand within 15 um of every device. Every signal pin of the LEF carries the gate area (ANTENNAGATEAREA) or diffusion area (ANTENNADIFFAREA) traced on its net in the drawn layers, so that the router can check antennas on the cells. The routed block in block/ places and routes every row cell through OpenROAD-flow-scripts with a platform of the project's own, and doc/routed_block.rst gives its area, timing and sign-off result. doc/leakage.rst gives the reference device and every cell's off and sleep current at -40, 27 and 125 C at tt, ss and ff, with a bound on each cell's nwell junction, which the extracted netlists do not hold. doc/kit_comparison.rst sets the inverter and the buffer beside the kit's own, and doc/design_review.rst lists the failing cases found in the architecture and its revisions.

## 2 Set-up

The project needs a machine with the SKY130 process kit under $PDK_ROOT, OpenROAD-flow-scripts under $FLOW_HOME, Magic, netgen, ngspice, KLayout, OpenROAD, OpenSTA (sta), Yosys, Python 3, Rust (cargo) and the sign-off command `signoff`. `signoff` judges every view and figure, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands are used on a fresh machine.

| Command      | What it does                                                                 |
|--------------|------------------------------------------------------------------------------|
| `make`       | builds every view into build/: GDS, .mag, LEF, extracted netlists, Liberty, Verilog, the kit comparison, the leakage report, and the routed block with its OpenSTA timing at tt and ss |
| `make check` | runs the Rust tests (among them the ngspice second estimate of the block's worst path), the leakage deck check and both sign-off configurations, then prints signoff/pending |

The committed views in lef/, lib/ and verilog/ must equal the rebuilt ones, which `signoff run` checks. After a change to a cell, `make views` copies the rebuilt views over them to be committed.

CI (.ci/run) must end within 60 minutes on 2 cores. The times of two clean runs on 2 cores (a fresh clone, an empty HOME, `taskset -c 0,1`) are listed below beside the plan's: f94218a on one machine, and c4153f7, the change that bounds every analysis by a count, on a machine where the same decks run 2 to 2.5 times slower (the flip-flop's constraint decks took 46 to 62 s on the first, and 104 to 163 s in this run on the second, where a `make all` of bb6ba3e, before the change, took 82 to 158 s for them on 4 workers). Other work ran beside the second run on the machine's other cores. The flip-flop's line of the plan holds its characterisation and the test of its constraint tables at their centres.

| Step                                              | Planned  | f94218a  | c4153f7 |
|---------------------------------------------------|----------|----------|---------|
| Characterisation of every cell at tt and ss       | 10 min   | 5 min 9 s (18 ngspice starts, 3215 transients) | 14 min 3 s (18 starts, 3215 transients) |
| of which the flip-flop's 12 decks                 | 11 min with the centre test | 9 min 52 s of worker time on 2 workers, about 4 min 56 s (2815 transients) | 26 min 35 s of worker time on 2 workers, about 13 min 18 s (2815 transients) |
| Centre test of the flip-flop's constraint tables  |          | 2 min 30 s (8 ngspice starts, 1610 transients) | 7 min 1 s |
| Routed block through OpenROAD-flow-scripts        | 2 min    | 24 s   | 64 s |
| Whole CI run                                      | 60 min   | 15 min 57 s | 38 min 21 s |

On the slower machine the characterisation and the flip-flop's line exceed their lines of the plan (14 min against 10, and about 20 min against 11), while the whole run keeps 22 min of the 60.

The flip-flop's setup, hold and pulse width come from searches in ngspice's control language, one deck for each corner and constraint, with at most 8 steps each. Its clock-to-Q tables use the library's grid, and its constraint tables a grid of 5 CLK slews by 5 D slews (0.03, 0.2, 0.438, 0.887 and 1.65 ns), which is also the max_transition of both pins. A search reports the passing end of its last bracket, so a table lies on the safe side of the true constraint by up to that bracket. The test constraint_centres_lie_within_ten_ps_or_on_the_safe_side searches the centre of every grid cell at tt and ss with 14 steps and fails where the tables read more than 10 ps below it.

Every ngspice analysis that the project writes is bounded by a count of saved points, and no limit of seconds ends a run that progresses. Before each analysis the deck clears the earlier plots and breakpoints (`destroy all`, `delete all`) and sets `stop after N`, and after it the deck prints a line with the count, what the analysis needed, the points saved, the last time or sweep value and the plot's name. The runner refuses before the start a deck in which an analysis lacks these lines, a transient lacks its maximum step or has a start time, the interp option is set or an analysis card stands outside .control. After the run, and before any measurement is read, it fails the run where an analysis stopped short of its stop time or sweep, was interrupted, printed a failure line or printed no such line. The failure names the cell, the corner, the point, the time reached, N and the log. For a transient, N is its stop time over its maximum step plus the corners of its sources' waves, times a margin of 24. For a sweep, N is its points plus one, because ngspice interrupts a sweep whose count equals its points at its last point. An operating point is bounded by ngspice's own iteration counts.

The margin is twice the largest ratio of saved points to that figure over the library's decks. The ratios below come from the logs of `asterpad-characterise --jobs 6` on this change, with the margin raised to 50 for the run, over all 3215 transients at tt and ss. Each run of the characteriser prints its own largest ratio at the end.

| Decks                                   | Transients | Median ratio | Largest ratio |
|-----------------------------------------|------------|--------------|---------------|
| asterpad__inv_1                         | 200        | 2.3 to 2.4   | 5.56          |
| asterpad__buf_2                         | 200        | 3.3 to 3.4   | 8.04          |
| asterpad__dff_1 clock-to-Q              | 200        | 4.7 to 4.9   | 11.66         |
| asterpad__dff_1 setup and hold          | 2180       | 2.1 to 2.6   | 6.75          |
| asterpad__dff_1 pulse width             | 435        | 3.3 to 3.7   | 8.29          |

The largest ratio belongs to the clock-to-Q transient at a 6 ns clock and 1.79 fF, whose maximum step follows the slow input ramp while Q switches far faster. A transient that creeps is stopped after N points. The largest N of the library's decks is 46,464 (the same transient's figure of 1936, times 24). The creeping inverter of characterise/tests/hang.rs (ss, 0.03 ns, 23.4559 fF) saved 7723 points in 2.2 s before its count stopped it, and the flip-flop's clock-to-Q deck at tt ran 0.58 ms a point on 6 workers. At 1.44 ms a point, 2.5 times slower, a creep in the largest library transient costs 67 s before it fails the run. The largest N of any deck in CI is 540,576, of the test q_holds_its_level_when_four_d_pins_open (characterise/tests/flop.rs, 2 ps steps over 45 ns, which saved 22,776 points, a ratio of 1.01), and a creep there would cost 13 min at that rate. With the 18 min of a clean CI run, either fits the 60 min budget. The tests' other decks took ratios of 7.9 or less.

A run that writes no byte for 180 s is stopped. The longest silence of a healthy run is the model loading before the first analysis, under 10 s, and a point of several minutes passes as long as ngspice writes its progress (tested with a stand-in that stalls 40 s under a 25 s guard). `--silence S` of asterpad-characterise and asterpad-deck-check sets the guard, and the tests use it with their stand-in programs.

Each ngspice run is started under stdbuf without a shell, in a process group of its own, below a supervisor process that the tool forks for the run. The supervisor ends the whole group when ngspice exits, when the run is stopped and when the tool ends in any way, SIGKILL included, because it watches a pipe that only the tool holds open. ngspice also holds a parent-death signal against the supervisor. The tools install no signal handler, so SIGTERM, SIGINT and SIGHUP end them with the usual status and their groups with them.

## 3 Crates

The Rust crates below are taken from crates.io and locked in Cargo.lock. Each is served under the name and version given.

| Crate      | Version     | Used for                                  |
|------------|-------------|-------------------------------------------|
| gds21      | 3.0.0-pre.2 | GDS writing and reading, also of every GDS that the platform lists |
| lef21      | 3.0.0-pre.2 | LEF writing and reading                    |
| liberty-io | 0.0.4       | Liberty reading. The characteriser builds its tree and writes it with a writer of its own, because liberty-io has none, and reads the text back through liberty-io before the file is written. The platform reads the whole Liberty file that it lists. |
| serde_json | 1.0.157     | reading OpenSTA's path reports in JSON     |
| toml       | 0.5.11      | reading the locked limits and the sign-off configuration |

liberty-io is licensed AGPL-3.0-or-later, unlike the rest of the workspace (Apache-2.0).

## 4 Repository

The repository is laid out as follows.

| Folder          | Contents                                                          |
|-----------------|-------------------------------------------------------------------|
| geometry/       | layers, shapes and cells, with GDS, LEF and Magic .mag writers     |
| cells/          | the cell catalogue, the row template and the cell generators; cells/NAME/NAME.spice holds each hand-written schematic |
| characterise/   | ngspice decks and measurements, Liberty and Verilog writers, the routed path's second estimate and the per-cell leakage report |
| study/          | the leakage deck check (asterpad-deck-check), the count that bounds each ngspice analysis, the reader of ngspice's failure lines and the process group of every run |
| benches/        | sign-off benches: the reference device of the leakage study        |
| lef/, lib/, verilog/ | committed views                                             |
| block/          | the routed block: its netlist generator, constraints, OpenROAD-flow-scripts configuration, hand-written platform files (block/platform/) and OpenSTA script |
| signoff/        | sign-off configurations, the locked limits and the pending list    |
| doc/            | design review and reports                                         |
| tests/cases/    | own test inputs: characteriser netlists, geometry round trips, schematic decks of the design review, platform LEF and Liberty pieces, a hand-written SPEF and path reports, copies of the reference bench for the deck check, garbled inverter netlists, stand-in ngspice programs that never end, print garbage, fail, stall with progress, abort the reference sweep or wrap a sleeping child (tests/cases/ngspice/), the routed block's antenna reports (tests/cases/block/) and garbled outputs of the well-junction deck |
| tests/faults/   | deliberate test bugs that signoff's fault run plants: the reference bench without its gmin line |
| tests/fixtures/ | files made by other tools: the routed block's SDC and OpenSTA path reports |
