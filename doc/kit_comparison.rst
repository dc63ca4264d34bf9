.. ------------------------------------------------------------------------------
.. kit_comparison.rst   inv_1 beside the kit's thick-oxide inverter
.. ------------------------------------------------------------------------------

===========================
asterpad kit comparison
===========================

1 Inverter
==========

asterpad__inv_1 is set beside the kit's sky130_fd_io__hvsbt_inv_x1, the
smallest thick-oxide inverter of the kit's I/O library. Both use
g5v0d10v5 devices. Ours has one NMOS of 0.75/0.5 um and a PMOS of 1.9/0.5 um
drawn as two fingers of 0.95 um, and the kit's has an NMOS of 0.7/0.6 um and
two PMOS of 1.0/0.6 um.

Both cells were simulated by the same deck generator of the characteriser, at
tt, 25 C and 3.3 V, with a straight input ramp of 0.2 ns between 20 and 80 %
and 12 fF on the output. Delays are taken at 50 % and edges between 20 and
80 %. Ours is the netlist that `signoff extract` writes from its layout, with
wiring capacitance. The kit's is its schematic netlist from the kit's SPICE
library, with no wiring. Our area is the LEF outline, and the kit's is the
outline of its cell in the kit's GDS (2.255 by 5.58 um), as read in the
planning probes.

The figures below were printed by `make compare`, which runs
`asterpad-characterise compare` with the corner, slew and load above, on the
layout of the commit that added this report.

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
     - 9.768
     - 160.7
     - 161.3
     - 135.2
     - 133.6
     - 5.329
   * - sky130_fd_io__hvsbt_inv_x1
     - 12.583
     - 168.7
     - 190.5
     - 141.8
     - 149.7
     - 5.123

Our inverter takes 22 % less area on the 4.07 um row and is faster on both
edges, most of all on the falling one, as its shorter devices (L 0.5 um
against the kit's 0.6 um) lead one to expect. Its rise and fall delays differ
by 0.6 ps. The figures were printed again, unchanged, by `make compare` on the
commit that says which generator wrote each committed view.
The comparison flatters ours in one way and the kit's in another. Ours
carries its extracted wiring, which the kit's schematic lacks, and the kit's
cell is a taller cell of the I/O library with its own taps, not a row cell.
