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

CI (.ci/run) must end within 60 minutes on 2 cores. The times of the clean run of f94218a on 2 cores (a fresh clone, an empty HOME, `taskset -c 0,1`) are listed below beside the plan's. The flip-flop's line of the plan holds its characterisation and the test of its constraint tables at their centres.

| Step                                              | Planned  | Measured |
|---------------------------------------------------|----------|----------|
| Characterisation of every cell at tt and ss       | 10 min   | 5 min 9 s (18 ngspice starts, 3215 transients) |
| of which the flip-flop's 12 decks                 | 11 min with the centre test | 9 min 52 s of worker time on 2 workers, about 4 min 56 s (2815 transients) |
| Centre test of the flip-flop's constraint tables  |          | 2 min 30 s (8 ngspice starts, 1610 transients) |
| Routed block through OpenROAD-flow-scripts        | 2 min    | 24 s   |
| Whole CI run                                      | 60 min   | 15 min 57 s |

The flip-flop's setup, hold and pulse width come from searches in ngspice's control language, one deck for each corner and constraint, with at most 8 steps each. Its clock-to-Q tables use the library's grid, and its constraint tables a grid of 5 CLK slews by 5 D slews (0.03, 0.2, 0.438, 0.887 and 1.65 ns), which is also the max_transition of both pins. A search reports the passing end of its last bracket, so a table lies on the safe side of the true constraint by up to that bracket. The test constraint_centres_lie_within_ten_ps_or_on_the_safe_side searches the centre of every grid cell at tt and ss with 14 steps and fails where the tables read more than 10 ps below it.

Every ngspice run that the project starts is bounded in time, because ngspice offers no count that ends a transient which creeps on at tiny steps. Its itl4 bounds the iterations of one time point, and ngspice 45 answers itl5 with "option itl5 is currently unsupported" and runs on (tried on the inverter at ss with a 0.03 ns input and 23.4559 fF, still running after 40 s). A point is a transient or an operating point of a deck, and the characteriser gives each run the number of points that its plan can run (a search counts its reference, both starts and its steps, 8 in the library's searches). For a plain bench such as the reference device's, each analysis is a point. A run is stopped when no point begins within 60 s of its start, when 30 s pass after a point with no next point or end, or when the run takes longer than 60 s plus 30 s plus 5 s for each point. Only the run's own process is stopped, and the failure names the cell, the corner, the last point reached and the log.

The allowances rest on the times below. They were measured on `asterpad-characterise --jobs 2` and `asterpad-characterise leakage --jobs 2` at 176f153, with every ngspice output line timed as it was printed, on 8 cores with a load average near 8.

| Stretch of a run                                   | Worst measured | Allowance |
|----------------------------------------------------|----------------|-----------|
| Start to the first point (model loading), 30 runs  | 6.7 s          | 60 s      |
| One flip-flop transient                            | 0.73 s         | 30 s      |
| One inverter or buffer transient                   | 0.04 s         | 30 s      |
| One operating point of a leakage deck              | 0.05 s         | 30 s      |
| Mean point of a deck (flip-flop clock-to-Q at tt, 108 points in 39.0 s) | 0.36 s | 5 s |
| Reference bench, whole run of 5 analyses           | 3.2 s          | 115 s     |

The largest allowance, 1465 s, goes to each of the flip-flop's constraint decks of 25 searches (275 points), which ran in 46 to 62 s in the CI run of f94218a. The routed path's deck of one transient took 3.2 s in all at tt (`asterpad-characterise path` on the OpenSTA path reports of tests/fixtures and the hand-written SPEF of tests/cases), and section 7 of asterpad routed block gives under 10 s for both of its corners together.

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
| study/          | the leakage deck check (asterpad-deck-check) and the time allowance of every ngspice run |
| benches/        | sign-off benches: the reference device of the leakage study        |
| lef/, lib/, verilog/ | committed views                                             |
| block/          | the routed block: its netlist generator, constraints, OpenROAD-flow-scripts configuration, hand-written platform files (block/platform/) and OpenSTA script |
| signoff/        | sign-off configurations, the locked limits and the pending list    |
| doc/            | design review and reports                                         |
| tests/cases/    | own test inputs: characteriser netlists, geometry round trips, schematic decks of the design review, platform LEF and Liberty pieces, a hand-written SPEF and path reports, copies of the reference bench for the deck check, garbled inverter netlists, stand-in ngspice programs that never end, print garbage or fail (tests/cases/ngspice/), the routed block's antenna reports (tests/cases/block/) and garbled outputs of the well-junction deck |
| tests/faults/   | deliberate test bugs that signoff's fault run plants: the reference bench without its gmin line |
| tests/fixtures/ | files made by other tools: the routed block's SDC and OpenSTA path reports |
