<!-- ------------------------------------------------------------------------------
  README.md   asterpad, a tiled 3.3 V I/O macro for SKY130
------------------------------------------------------------------------------- -->

# asterpad

## 1 Design

asterpad is a tiled 3.3 V I/O macro for SKY130, built from its own standard cells. The bank holds eight bidirectional pad-side slices (level shifters, three-state drivers with matched edges, low-leakage Schmitt receivers) with rail clamps between them. Every cell is drawn by the project's Rust geometry core on a 4.07 um row with a 0.48 um site and a 0.37 um met1 pitch, with thick-oxide g5v0d10v5 devices at L of 0.5 um or more.

The cells built so far are listed below. Every other cell, block and figure of the plan stands in signoff/pending with its reason.

| Cell             | Function                  | Width    |
|------------------|---------------------------|----------|
| asterpad__inv_1  | Y = !A                    | see lef/ |
| asterpad__tie_1  | HI = 1, LO = 0            | see lef/ |
| asterpad__tap_1  | ntap to VPWR, ptap to VGND | see lef/ |
| asterpad__fill_N | rails and wells, N = 1, 2, 4, 8 sites | N sites |

## 2 Set-up

The project needs a machine with the SKY130 process kit under $PDK_ROOT, Magic, netgen, ngspice, KLayout, OpenROAD, Rust (cargo) and the sign-off command `signoff`. `signoff` judges every view and figure, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

Two commands are used on a fresh machine.

| Command      | What it does                                                                 |
|--------------|------------------------------------------------------------------------------|
| `make`       | builds every view into build/: GDS, .mag, LEF, extracted netlists, Liberty, Verilog and the kit comparison |
| `make check` | runs the Rust tests and both sign-off configurations, then prints signoff/pending |

The committed views in lef/, lib/ and verilog/ must equal the rebuilt ones, which `signoff run` checks. After a change to a cell, `make views` copies the rebuilt views over them to be committed.

## 3 Crates

The Rust crates below are taken from crates.io and locked in Cargo.lock. Each is served under the name and version that the plan names.

| Crate      | Version     | Used for                                  |
|------------|-------------|-------------------------------------------|
| gds21      | 3.0.0-pre.2 | GDS writing and reading                    |
| lef21      | 3.0.0-pre.2 | LEF writing and reading                    |
| liberty-io | 0.0.4       | Liberty writing and reading                |

## 4 Repository

The repository is laid out as follows.

| Folder          | Contents                                                          |
|-----------------|-------------------------------------------------------------------|
| geometry/       | layers, shapes and cells, with GDS, LEF and Magic .mag writers     |
| cells/          | the row template and cell generators; cells/NAME/NAME.spice holds each hand-written schematic |
| characterise/   | ngspice decks and measurements, Liberty and Verilog writers         |
| lef/, lib/, verilog/ | committed views                                             |
| signoff/        | sign-off configurations, the locked limits and the pending list    |
| doc/            | design review and reports                                         |
| tests/          | own test inputs (cases), files from elsewhere (fixtures), deliberate test bugs (faults) |
