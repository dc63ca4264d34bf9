.. ------------------------------------------------------------------------------
.. architecture_changes.rst   changes to the plan after its reviews
.. ------------------------------------------------------------------------------

================================
asterpad changes to the plan
================================

The level shifter and the receiver are changed from the architecture, section 4,
as given below, after the two cases of the second review (design review,
section 2). Neither cell is built yet. The figures come from the schematic
decks in tests/cases/plan_review/ at tt, run as the design review names them.
The flip-flop's device sizes are changed to what its layout can hold
(section 3).

1 Level shifter
===============

asterpad__lsup_1 is a cross-coupled PMOS pair (1.0/0.5 um) with thick-oxide
NMOS pull-downs of 4.0/0.5 um. One pull-down is driven by A and the other by
A's complement from an LVPWR inverter at twice the unit size. The node that
A = 1 pulls down is called na, and X is the inverse of na.

A keeper PMOS of 0.42/20 um from VPWR to na, with its gate on VGND, is always
on. With LVPWR at 0 neither pull-down conducts, so the keeper holds na high
and X low, whatever state the latch held before and whatever the mismatch of
the pull-downs. The pull-downs must still overcome the keeper and the pair at
ss, -40 C, VPWR 3.6 V and LVPWR 1.6 V.

The figures of the schematic deck are listed below.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Condition
   * - Delay, slower edge, with keeper
     - 0.814 ns
     - ss, 100 C, VPWR 3.0 V, LVPWR 1.6 V, 20 fF
   * - Keeper current with A high
     - 1.60 uA
     - tt, 25 C, 3.3 V
   * - X after LVPWR falls with A high
     - 49 pV
     - tt, 25 C

The pull-downs of 2.0/0.5 um of the planning probe give 1.98 ns at -40 C,
above the 1.5 ns limit of row lsup_delay, so they are widened to 4.0 um.

The keeper of this size is a first answer and not the final design. The
review of these changes (design review, section 3) found that it draws 1 to
2.8 uA while A is high, glitches X on a 100 ns VPWR ramp and does not fit the
cell. The level shifter must therefore keep the rule (X is 0 whenever neither
pull-down conducts) with a keeper that is weak or off while LVPWR is good, a
gate capacitor from na to VPWR or another cure for fast ramps, and a device
built from the kit's bins.

The power-up bench of the bank (row powerup_pad) must also lower LVPWR to 0
with A and OE following it from high, load na with a sink of about 20 nA for
at least 10 ms, and ramp VPWR in 100 ns as well as in 10 us, before it reads
the PAD current.

2 Receiver
==========

In asterpad__rx_1 every path from VPWR to VGND through the Schmitt stage
passes through the IE footer. The PMOS feedback device, gated by the Schmitt
node, returns its drain to the top of the footer and not to VGND. With IE low
the stage can then draw no current however the Schmitt node floats.

The schematic deck gives VT+ 1.690 V, VT- 1.249 V and 0.441 V of hysteresis
at tt, 3.3 V and 1.8 V with IE high, the same with and without the change to
within its 1 mV step. At LVPWR 1.95 V the change raises VT- by 33 to 55 mV
(design review, section 3, finding C6), and every pairing still meets its
limit. With IE low and PAD lowered at 1 V/s from VPWR, the largest supply
current is 8.1 pA with the change and 35.5 uA without it.

The rx_sleep bench must start with IE and PAD high, lower IE, then lower PAD at
1 V/s or slower, and report the largest current from all supplies.

3 Flip-flop
===========

The architecture, section 4, gives asterpad__dff_1 unit devices at L 0.5 um.
Each transmission gate's poly is split between the bands, so its NMOS and
PMOS gates take two gate contacts stacked between the bands, as in the tie
cell. Those contacts keep licon.9 from PSDM only above an NMOS of 0.455 um or
less. The drawn cell (23 sites, 11.04 x 4.07 um) therefore uses the sizes
below, all at L 0.5 um.

.. list-table::
   :header-rows: 1

   * - Devices
     - NMOS (um)
     - PMOS (um)
   * - Clock inverters, latch inverters, output inverter
     - 0.6
     - 1.5
   * - D input inverter
     - 0.6
     - 1.5
   * - Input transmission gates of master and slave
     - 0.45
     - 1.5
   * - Feedback inverters and their transmission gates
     - 0.42
     - 0.75

The feedback devices are the weakest in each latch, so the input gate writes
over them. The review of this change (design review, section 5) worked the
write, hold and race cases on the schematic and the extracted netlist of the
22-device cell, before the D input inverter was added.

D drives only the gate of the input inverter, whose output (data_bar) feeds
the master's input gate. With D on that gate's diffusion instead, the gate
opens at each falling CLK edge onto a master node that still holds the
previous value and returns its charge to the driver of D. With the inverter the
master holds !D, and the output inverter is driven from slave_bar so that Q
follows D. The cell holds 24 devices in the same 23 sites.
