.. ------------------------------------------------------------------------------
.. kit_comparison.rst   inv_1 and buf_2 beside the kit's thick-oxide cells
.. ------------------------------------------------------------------------------

===========================
asterpad kit comparison
===========================

1 Method
========

Each asterpad cell is set beside the nearest thick-oxide cell of the kit's I/O
library, sky130_fd_io. Both sides are simulated by the same deck generator of
the characteriser, with a straight input ramp of 0.2 ns between 20 and 80 %
and 12 fF on the output. Delays are taken at 50 % and edges between 20 and
80 %. Ours is the netlist that `signoff extract` writes from its layout, with
wiring capacitance. The kit's is its schematic netlist from the kit's SPICE
library, with no wiring. Our area is the LEF outline, and the kit's is the
outline of its cells in the kit's GDS, read with KLayout.

The figures were printed by `make compare`, which runs `asterpad-characterise
compare` at tt, on the layouts of the commit that added this report. The ss
and ff figures of section 2 were printed by the same command with
`--limits signoff/asterpad_bank.limits.toml --corner ss` and `--corner ff`,
because the library's own limits file names only tt and ss.

2 Inverter
==========

asterpad__inv_1 has one NMOS of 0.6/0.5 um and one PMOS of 1.5/0.5 um in
3 sites. The kit's sky130_fd_io__hvsbt_inv_x1 has an NMOS of 0.7/0.6 um and two
PMOS of 1.0/0.6 um. The figures at tt (25 C, 3.3 V) are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Rise delay (ps)
     - Fall delay (ps)
     - Rise edge (ps)
     - Fall edge (ps)
     - Input capacitance (fF)
   * - asterpad__inv_1
     - 5.861
     - 184.1
     - 180.3
     - 159.8
     - 155.9
     - 4.060
   * - sky130_fd_io__hvsbt_inv_x1
     - 12.583
     - 168.7
     - 190.5
     - 141.8
     - 149.7
     - 5.123

Our inverter takes 53 % less area than the kit's. Its rise is 9 % slower and
its fall 5 % faster, and its input capacitance is 21 % lower. The inverter is
sized so that its rise and fall delays match at this point, and the ratio of
the two at the three corners of the bank is given below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Rise delay (ps)
     - Fall delay (ps)
     - Rise over fall
   * - tt, 25 C, 3.30 V
     - 184.1
     - 180.3
     - 1.021
   * - ss, 100 C, 3.00 V
     - 225.2
     - 234.4
     - 0.961
   * - ff, -40 C, 3.60 V
     - 153.0
     - 145.9
     - 1.049

The first row template fitted the unit inverter (N 0.75/0.5, P 1.9/0.5 um, the
PMOS in two fingers) in 5 sites and 9.768 um2, with delays of 160.7 and
161.3 ps at tt. The present unit is smaller and balanced, at the cost of
19 to 23 ps of delay into 12 fF.

3 Buffer
========

The kit has no thick-oxide buffer cell, so asterpad__buf_2 is set beside the
pair sky130_fd_io__hvsbt_inv_x1 driving sky130_fd_io__hvsbt_inv_x2, which the
characteriser wraps in a subcircuit of its own. The pair's area is the sum of
the two outlines, 2.255 by 5.58 um and 2.67 by 5.58 um. asterpad__buf_2 holds
an input stage of the unit's size and an output stage of two such fingers in
7 sites. The figures at tt are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area (um2)
     - Rise delay (ps)
     - Fall delay (ps)
     - Rise edge (ps)
     - Fall edge (ps)
     - Input capacitance (fF)
   * - asterpad__buf_2
     - 13.675
     - 238.5
     - 255.5
     - 94.1
     - 91.7
     - 4.239
   * - sky130_fd_io__hvsbt_inv_x1+x2
     - 27.482
     - 255.4
     - 268.9
     - 88.7
     - 90.8
     - 5.123

Our buffer takes half the area of the kit's pair and is 5 to 7 % faster, with
edges within 7 % of the pair's. At ss (100 C, 3.0 V) the same command gave
315.9 and 329.7 ps for ours and 333.4 and 348.5 ps for the pair.

4 Caveats
=========

The comparison flatters ours in one way and the kit's in another. Ours
carries its extracted wiring, which the kit's schematic lacks. The kit's cells
are taller cells of the I/O library with their own taps, not row cells, and
their outlines include that overhead.
