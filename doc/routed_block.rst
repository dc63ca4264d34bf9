.. ------------------------------------------------------------------------------
.. routed_block.rst   the routed block of the row-cell library
.. ------------------------------------------------------------------------------

=======================
asterpad routed block
=======================

1 Design
========

asterpad_block places and routes every row cell of the library through
OpenROAD-flow-scripts, so that signoff's routed check sees each cell as now
drawn in a real block. Its netlist is written by block/netlist.py and read by
the flow in place of synthesis, because the library has no logic gate yet. It
holds the instances listed below.

.. list-table::
   :header-rows: 1

   * - Group
     - Instances
     - Ports
   * - Inverter chains
     - 8 chains of 10 asterpad__inv_1
     - chain_in[7:0], chain_out[7:0]
   * - Buffer fan-out tree
     - 1 asterpad__buf_2 driving 4 asterpad__buf_2, each driving 4
       asterpad__inv_1
     - tree_in, tree_out[15:0]
   * - Tie cells
     - 4 asterpad__tie_1, each driving one asterpad__inv_1 from HI and one
       asterpad__buf_2 from LO
     - tie_out[7:0]
   * - Shift register
     - 8 asterpad__dff_1, each Q driving the next D
     - clk, shift_in, shift_out

The block is timed against a clock of 10 ns on clk, with 0.2 ns input
transitions, 12 fF on every output and a largest fanout of 8
(block/constraint.sdc). Inputs and outputs are timed against clk with no
external delay. The flow's timing-driven placement removes the netlist's 9
buffers and buffers every port but clk and the tie outputs with
asterpad__buf_2, and its repair step
rebuilds the fan-out tree under the fanout limit. Its tie repair gives each
tie output a cell of its own. The clock-tree step builds the tree of clk from
asterpad__buf_2, and the hold repair adds asterpad__buf_2 where hold fails.
The flow adds the taps and the fill.

2 Platform
==========

The platform folder is written from the row template and the catalogue where
its values come from, and by hand where they do not. `make platform` runs
`asterpad-cells --platform`, which writes the generated files into
build/platform and stops with an error naming the cell when a cell's LEF, GDS
or Liberty group is missing. Every GDS that the platform lists is read through
gds21 and must hold the cell's structure with shapes, none of them further
past the LEF outline than the bare row template draws its layer. Every LEF
macro must carry exactly the pins and supply pins of its Liberty cell. The
whole Liberty file is read through liberty-io. All of this is checked before
the first file is written, and the files are written only when all of them
can be. cells.mk names every file under the make variable ASTERPAD_BUILD,
which the block recipe sets, so that a copied build tree reads its own views. The parts of the platform are listed below.

.. list-table::
   :header-rows: 1

   * - Item
     - Value
     - Source
   * - Site
     - asterpad_site, 0.48 x 4.07 um
     - row template
   * - Tracks
     - li1, met1 and met2 at 0.48 um from 0.24 um across and 0.37 um from
       0.185 um up; met3 to met5 at the technology LEF's pitch
     - row template
   * - Taps
     - asterpad__tap_1, tapcell distance 11.52 um (taps 23.04 um apart in a
       row, alternate rows offset by 11.52 um)
     - row template and catalogue
   * - Buffer, clock buffer, tie
     - asterpad__buf_2 (A, X), asterpad__tie_1 (HI, LO)
     - catalogue
   * - Fill and cells not to use
     - the four fill cells; the tap and the fill cells are never used by the
       resizer
     - catalogue
   * - Abstracts, layouts, Liberty
     - one merged LEF of the site and every cell, each cell's GDS, the tt
       Liberty file
     - build
   * - Technology LEF
     - the kit's sky130_fd_sc_hd__nom.tlef, for layers, vias and antenna
       rules
     - kit
   * - Antenna diode
     - none, because the library has no diode cell
     - catalogue
   * - Power grid
     - VPWR and VGND on met1 followpins of 0.48 um, met4 straps of 1.6 um at
       a 23.04 um pitch, met5 straps of 1.6 um at a 24.42 um pitch
     - block/platform/pdn.tcl
   * - Wire estimates
     - per um of a minimum-width wire, from the technology LEF
     - block/platform/setRC.tcl
   * - Layer map and extraction rules
     - the flow's sky130 layer map and OpenRCX rules
     - block/platform/config.mk

The core margin is one row (4.07 um), so the core's lower edge lies on a whole
row and its left edge, snapped by the floorplan to 4.32 um, on a whole site.
The cells' own track offsets therefore carry over to the block. The flow's
only seed, OR_SEED, is 7.

3 Result
========

The block's outline and instances are listed below, as printed by
block/summary.tcl into build/block/summary.txt.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Die
     - 61.750 x 61.750 um
   * - Core
     - 53.280 x 52.910 um (13 rows), 2819.04 um2
   * - Logic instances
     - 159 (100 inverters, 43 buffers, 8 flip-flops, 8 tie cells)
   * - Utilisation
     - 58.1 % (every instance but fill, over the core)
   * - Wirelength after detailed routing
     - 1082 um, 515 vias
   * - Detailed routing violations
     - 0

The instances by cell are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Count
     - Area each (um2)
     - Area (um2)
   * - asterpad__inv_1
     - 100
     - 5.861
     - 586.080
   * - asterpad__buf_2
     - 43
     - 13.675
     - 588.034
   * - asterpad__dff_1
     - 8
     - 44.933
     - 359.462
   * - asterpad__tie_1
     - 8
     - 5.861
     - 46.886
   * - asterpad__tap_1
     - 30
     - 1.954
     - 58.608
   * - asterpad__fill_1
     - 56
     - 1.954
     - 109.402
   * - asterpad__fill_2
     - 40
     - 3.907
     - 156.288
   * - asterpad__fill_4
     - 31
     - 7.814
     - 242.246
   * - asterpad__fill_8
     - 43
     - 15.629
     - 672.038

Of the 43 buffers, 35 buffer the ports, 2 were inserted by the fanout repair,
3 form the clock tree and 3 repair hold. The areas add up to 1639.070 um2
without fill, which over the core of 2819.04 um2 gives the 58.1 % above, and
to 2819.044 um2 with it, so the core is filled whole.

The picture below is the flow's own image of the final block
(final_all.webp.png), reduced by `make picture`. It shows the met1 rails, the
met4 and met5 straps, the pins and the signal wires.

.. image:: routed_block.png
   :width: 400

4 Sign-off
==========

`signoff run signoff/asterpad.toml` takes the final database and GDS of the
flow as its [routed] block. Its routed check passed: every row cell is used as
now drawn, LVS matched 666 devices, and Magic's and KLayout's DRC found no
violation, LU.2 and LU.3 among Magic's rules. signoff's note says that the
block's timing, antennas and density are not checked there. Antennas are
section 5 and timing section 6. Density is not checked.

5 Antennas
==========

Every signal pin in the library's LEF carries the gate area that its net
drives (ANTENNAGATEAREA) or the diffusion area that it reaches
(ANTENNADIFFAREA), in um2 as in the kit's libraries. The geometry core traces
each pin's net from its shapes through the drawn metal, li1, contacts, poly
and diffusion. Gate area is poly over diffusion on the net, and diffusion
area is the diffusion beside the gates on it. In asterpad__inv_1, A drives
0.5 x (0.6 + 1.5) = 1.05 um2 of gate, and Y reaches drains 0.265 um wide,
0.5565 um2 in all. The outputs of asterpad__tie_1 carry both areas, because
each drives the other's gate. The LEF writer stops with an error when a pin
lies on no drawn wire, an input drives no gate or an output reaches no
diffusion.

Global routing runs repair_antennas and check_antennas, and detailed routing
repeats both up to 5 times (block/config.mk), against the antenna rules of the
technology LEF. The library has no diode cell, so repair_antennas warns
(GRT-0246) and changes nothing, and a violation would stay in the block.
block/summary.tcl therefore fails `make block` when either routing step
reports a violating net or pin. It also checks the final database again with
`check_antennas -verbose` and gives the ratio nearest its limit. Because
signoff does not judge antennas, the result below is the project's own.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Violating nets and pins after global routing
     - 0 and 0
   * - Violating nets and pins after detailed routing
     - 0 and 0
   * - Diodes inserted
     - 0
   * - Nets in the check of the final database
     - 170
   * - Ratio nearest its limit
     - 23.40 of 400.00 (5.8 %), side area of met3 on clk at the gate of
       clkbuf_0_clk/A

The technology LEF gives one set of ratios for every gate, as does the kit's
Magic technology. The cells' gates are thick oxide (g5v0d10v5), and no ratio
for thick oxide was found in the kit on this machine, whose thick-oxide row
library is not installed. The block is therefore checked against the
thin-oxide ratios. Magic's own antenna check was not run on the block.

6 Timing
========

OpenSTA reads the final netlist and SDC of the flow with the SPEF that
OpenRCX extracted from the routed wires (block/timing.tcl), once with the tt
Liberty file and once with the ss one. The SPEF is the same for both, at
nominal wire RC, and the clock is propagated through its tree. Every driver
is annotated except the 8 tie outputs that are left unconnected. No slew,
capacitance, fanout or pulse-width limit is violated. The worst slacks are
listed below.

.. list-table::
   :header-rows: 1

   * - Check
     - tt, 25 C, 3.3 V (ns)
     - ss, 100 C, 3.0 V (ns)
     - Path
   * - Setup, whole block
     - 8.6621
     - 8.1352
     - shift_bit_7 to shift_out
   * - Hold, whole block
     - 0.1635
     - 0.2159
     - shift_in to shift_bit_0
   * - Setup, register to register
     - 9.2994
     - 8.9946
     - shift_bit_1 to shift_bit_2
   * - Hold, register to register
     - 0.5557
     - 0.7941
     - shift_bit_6 to shift_bit_7

The clock tree has 3 buffers, two in every path, with a latency of about
0.49 ns at tt and 0.66 ns at ss and a skew of 6.9 ps at tt and 9.5 ps at ss. The input shift_in arrives with
no external delay, ahead of the clock at the first flip-flop, and the flow's
hold repair inserted 3 buffers there. Between the flip-flops, clock-to-Q
covers the hold time without repair. The worst port-to-port path runs
through the input buffer, the two buffers of the fanout repair (each with a
fanout of 8), a leaf inverter and the output buffer, from tree_in to
tree_out[1], with an arrival of 1.286 ns at tt.

7 Second estimate
=================

The worst path is simulated again in ngspice by `asterpad-characterise path`,
from the extracted netlists of its cells (`signoff extract`) and the wire
capacitance of its nets in the SPEF. Each net on the path carries its SPEF
total capacitance to ground, coupling included, and its other loads as real
cells. The output port carries the SDC's 12 fF, and the input is a ramp of
0.2 ns between 20 and 80 %. Wire resistance is left out, because OpenSTA's
wire delays on this path are below 2 ps. The delay from the input's 50 % to
the output's 50 % is compared with OpenSTA's arrival for each start edge in
the table below. The test routed_path_agrees_with_opensta in `make check`
fails when any of them differs by more than 10 %.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input edge
     - OpenSTA (ns)
     - ngspice (ns)
     - Ratio
   * - tt
     - rise
     - 1.2280
     - 1.2492
     - 1.017
   * - tt
     - fall
     - 1.2860
     - 1.2650
     - 0.984
   * - ss
     - rise
     - 1.6870
     - 1.7268
     - 1.024
   * - ss
     - fall
     - 1.7500
     - 1.7374
     - 0.993

Along the path, every arrival agrees within 40 ps at tt. The largest
difference in one stage is the falling edge out of place47, a buffer with a
fanout of 8, which takes 302.8 ps in ngspice and 324.5 ps in OpenSTA. In an
earlier run of the block, with 16 inverters on one buffer, the same edge was
10 % early in ngspice. Replacing the 15 inverters off the path with
capacitors of their Liberty pin capacitance brought that stage within 3 ps
of OpenSTA. The inverter input therefore takes less charge on a slow falling
edge than its one Liberty pin capacitance, which the characteriser measures
at the fastest slew and the smallest load, and OpenSTA is pessimistic there.

8 Runs
======

Every figure of sections 3, 4, 6 and 7 was printed by `make` (targets block,
timing, picture) and `asterpad-characterise path` on the commit that buffered
the flip-flop's D input, on 2 cores, and `signoff run signoff/asterpad.toml
--only routed` on the same build. The flow is seeded (OR_SEED) and starts from
an empty folder. The clean CI run of the closing note printed the same summary
and timing, with the flow taking under a minute on 2 cores and the test
routed_path_agrees_with_opensta under 10 s for both corners (2 ngspice
starts).

The figures of section 5 were printed by block/summary.tcl on the commit
that added its antenna result, after the steps of `make block` were run by
hand with the committed Liberty files. The flow took 30 s on 2 cores and
printed the summary of section 3 unchanged, and OpenSTA's reports of section
6 from that run equal the earlier ones. `signoff run
signoff/asterpad.toml --only routed,lef,rebuilt` passed on the same build,
with LVS matching 666 devices. The path of section 7 was not simulated
again.

9 Utilisation limit
===================

The floorplan sizes the core from CORE_UTILIZATION and the netlist's area of
1092.062 um2, with an aspect ratio of 1 and whole rows and sites, so the
core's own ratio is a little above the setting. Placement then removes the
netlist's 9 buffers and buffers 35 ports with asterpad__buf_2 (10 inputs and
25 outputs, because clk and the 8 tie outputs are not buffered). With the
taps this brings the design to about 1534 um2 whatever the core. PLACE_DENSITY
is 0.70 from block/config.mk, because the platform sets none. Global placement
raises a density below the design's least feasible one to that value
(GPL-0302). At 60, for example, both 0.68 and 0.70 are raised to 0.86.

The sweep at the default density, with the draw of 61 and 0.68 and the
neighbours of the limit, gave the results below. The design area is the
flow's last report of global placement (3_3_place_gp.log), taps included. The
final utilisation is block/summary.tcl's for a routed block and the flow's
last report before the stop otherwise. A clean block has no detailed routing
violation and no antenna violation, and block/summary.tcl passed on it. The
violation counts are those of the detailed router's iterations
(5_2_route.log).

.. list-table::
   :header-rows: 1

   * - CORE_UTILIZATION
     - PLACE_DENSITY
     - Core (rows x sites, um2)
     - Design after port buffering (um2, % of core)
     - Final utilisation (%)
     - Result
   * - 40
     - 0.70
     - 12 x 108, 2531.87
     - 1553, 61
     - 64.6
     - clean, violations 4 then 0
   * - 50
     - 0.70
     - 11 x 96, 2063.00
     - 1536, 74
     - 77.7
     - clean, violations 0
   * - 55
     - 0.70
     - 10 x 92, 1797.31
     - 1534, 85
     - 89.1
     - clean, violations 0
   * - 56
     - 0.70
     - 10 x 91, 1777.78
     - 1534, 86
     - 90.1
     - clean, violations 4 then 0
   * - 57
     - 0.70
     - 10 x 90, 1758.24
     - 1534, 87
     - 91.9
     - clean, violations 8, 1, 2 then 0
   * - 58
     - 0.70
     - 10 x 89, 1738.70
     - 1534, 88
     - 92.1
     - clean, violations 3 then 0
   * - 59
     - 0.70
     - 10 x 89, 1738.70
     - 1534, 88
     - 92.1
     - clean, violations 2, 1, 1 then 0
   * - 60
     - 0.70
     - 10 x 88, 1719.17
     - 1534, 89
     - 93.2
     - clean, violations 0
   * - 60
     - 0.68
     - 10 x 88, 1719.17
     - 1534, 89
     - 94.0
     - clean, violations 3, 2 then 0
   * - 61
     - 0.70
     - 10 x 87, 1699.63
     - 1534, 90
     - 90
     - stopped in clock tree synthesis, DPL-0036 on output37 after the hold
       repair
   * - 61
     - 0.68
     - 10 x 87, 1699.63
     - 1534, 90
     - 90
     - stopped in clock tree synthesis, DPL-0036 on tree_leaf_1_0 after the
       clock buffers were inserted
   * - 62
     - 0.70
     - 10 x 86, 1680.10
     - 1534, 91
     - 91
     - stopped in clock tree synthesis, DPL-0036 on output24 after the clock
       buffers were inserted
   * - 63
     - 0.70
     - 10 x 86, 1680.10
     - 1534, 91
     - 91
     - as at 62
   * - 64
     - 0.70
     - 10 x 85, 1660.56
     - 1534, 92
     - 92
     - stopped in clock tree synthesis, DPL-0036 on output28, output35 and
       tree_leaf_3_2 after the hold repair
   * - 65
     - 0.70
     - 10 x 84, 1641.02
     - 1534, 93
     - 93
     - stopped in detailed placement, DPL-0036 on tree_leaf_0_0 and
       tree_leaf_0_3

The block routes clean from 40 to 60, where the design takes up to 89 % of
the core after port buffering and up to 94 % when routed. From 61 up it fails
in the detailed placement that legalises the cells added by clock tree
synthesis or by the hold repair, and at 65 already in the flow's own detailed
placement. 61 at 0.68 stops in the same stage as 61 at 0.70, so the draw of
61 and 0.68 fails on the core's size and not on its density. In every failure
one to three cells are left without room, and which cells and which step
differ between runs. The die, and with it the pin placement, changes with the
setting even where the rows and sites do not (50.110 um at 62 and 49.775 um
at 63), so a run next to the edge can pass or fail on the same core.

The choices that move the limit were each run on both sides of it, with the
other settings at their defaults. Their results are listed below, as the
highest CORE_UTILIZATION that routed clean and the lowest that failed.

.. list-table::
   :header-rows: 1

   * - Choice
     - Runs (CORE_UTILIZATION)
     - Clean up to, failed from
     - Limit moves by
   * - None (35 port buffers, tap distance 11.52 um, PLACE_DENSITY 0.70, no
       padding)
     - as in the table above
     - 60, 61
     - 0
   * - No port buffering (DONT_BUFFER_PORTS=1)
     - clean at 61, 70, 80 and 81, failed in clock tree synthesis at 82, 84,
       87 and 90
     - 81, 82
     - +21
   * - Inputs buffered only (BUFFER_PORTS_ARGS=-inputs, 10 buffers)
     - clean at 61, 70, 75 and 77, failed in clock tree synthesis at 78 and
       80
     - 77, 78
     - +17
   * - Tap distance 14.88 um (TAPCELL_TCL with tapcell -distance 14.880)
     - clean at 60, failed in clock tree synthesis at 61, 63 and 65
     - 60, 61
     - 0
   * - PLACE_DENSITY 0.90
     - clean at 60, failed in global routing's legalisation at 61
     - 60, 61
     - 0
   * - PLACE_DENSITY 0.95
     - clean at 55, 57, 58 and 59, failed in global routing's legalisation
       at 60 and in clock tree synthesis at 61
     - 59, 60
     - -1
   * - CELL_PAD_IN_SITES_GLOBAL_PLACEMENT=1
     - clean at 45 and 50, failed in global placement (GPL-0301, padded
       utilisation over 100 %) at 51, 52, 53, 55, 58 and 61
     - 50, 51
     - -10
   * - CELL_PAD_IN_SITES_DETAIL_PLACEMENT=1
     - clean at 30, 35, 37, 38 and 39, failed in clock tree synthesis at 40
       and in detailed placement at 50
     - 39, 40
     - -21

Only the port buffering moves the limit up. Its 35 buffers are 479 um2.
Without them the design after placement is about 1051 um2, and the smallest
clean core is 1318.68 um2 (80 %), against 1719.17 um2 (89 %) with them. The
size of the port buffer was not run, because asterpad__buf_2 is the library's
only buffer, so the run without port buffering stands for a buffer of no area.
The tap distance cannot be shortened, because 11.52 um is the least that
leaves room for the double-height cells. The widest distance on the site grid
within the 15 um of LU.2 and LU.3, 14.88 um, places 12 taps in place of 18 at
60 and leaves the limit where it was. A density above the default
helps no run, and any cell padding lowers the limit. block/config.mk keeps
its CORE_UTILIZATION of 38 and PLACE_DENSITY of 0.70 for CI.

Every run was made on bb6ba3e with the Makefile change of 3f10e6c, which
touches only the clean start of `make block`. The Liberty
file, GDS and LEF were copied from the `make all` build of bb6ba3e, and
build/platform was written again by `asterpad-cells --platform` in the
worktree. Each run had its own folder and called the flow as the block
recipe does, two runs at a time, on 20 and 21 December 2026.

From e5b63ab on, cells.mk also needs ASTERPAD_BUILD, the absolute path of
the build folder, on the same command line.

.. code-block:: sh

   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=$PWD/block/config.mk \
       WORK_HOME=$PWD/build/sweep/NAME ASTERPAD_ROOT=$PWD NUM_CORES=2 \
       CORE_UTILIZATION=NN [PLACE_DENSITY=... | DONT_BUFFER_PORTS=1 | \
       BUFFER_PORTS_ARGS=-inputs | TAPCELL_TCL=... | \
       CELL_PAD_IN_SITES_GLOBAL_PLACEMENT=1 | CELL_PAD_IN_SITES_DETAIL_PLACEMENT=1]

block/summary.tcl was then run on every block that reached 6_final.odb, as
`make block` runs it. The routed blocks were neither timed nor given to
signoff. Each run took 18 to 82 s.
