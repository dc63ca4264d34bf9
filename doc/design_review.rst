.. ------------------------------------------------------------------------------
.. design_review.rst   failing cases of the plan and their cover
.. ------------------------------------------------------------------------------

======================
asterpad design review
======================

The architecture of asterpad was examined for failing cases before its level
shifter, drivers, receiver, clamp and bank were designed. The first design
review gave findings R1 to R11, and a second review raised two cases against
the level shifter and the receiver. The changes made for those two cases went
to a fresh reviewer (C1 to C7), and the revised plan of the flip-flop, the
routed block and the row template went to two more (D1 to D4, T1 and T2).
The drawn flip-flop and the gmin change were reviewed in turn (F1 to F3, G1
to G3), and a review of main at 176f153 ran the views against simulations of
its own (M1 to M5). A probe of main at bb6ba3e and a review of the run
bounds followed (P1 to P7, W1 to W5). Every case is listed here with its fix
and with the test or run that covers it. A test that belongs to a part not built yet is named with that part, and
its row stays in signoff/pending until the part and its bench exist.

1 Design review of the architecture
===================================

The findings of the design review of the architecture are listed below. Row
names are those of the locked limits files.

.. list-table::
   :header-rows: 1
   :widths: 5 32 7 32 24

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Nine clamps sized for 100 mA at L 0.5 um leak 3.3 to 3.9 nA at 27 C
       and 410 to 485 nA at 125 C, above both sleep limits before any slice
       is counted.
     - high
     - The clamp NMOS is drawn at L 1.0 um (about 270 um, 0.127 and
       22.6 pA/um). The plan carries a sleep budget with the clamps in it
       (0.83 nA and 120 nA).
     - Rows sleep_room, sleep_hot, clamp_peak and clamp_quiet, and the
       per-cell off current against the sum of its off devices. The clamp,
       the bank and the leakage study are not built yet.
   * - R2
     - The slice drives its pad high and the core lowers IE. The Schmitt
       node floats, Y drifts, and the LVPWR output stage can sit in crowbar.
     - high
     - Y is gated in the LVPWR domain (Y = NOR(S_b, IE_b)), so a floating
       Schmitt node reaches only a stack that IE already holds open.
     - signoff's logic check of asterpad__rx_1 and row rx_sleep. The
       receiver is not built yet. Section 2, case 2 extends the rx_sleep
       bench.
   * - R3
     - With LVPWR at 0 both latch nodes of the level shifter float high. An
       output buffered from the node that is high for A = 1 would turn on
       every driver while the core is off.
     - high
     - X is taken from the inverse of the node that A = 1 pulls down. Section
       2, case 1 adds a keeper that sets this node high.
     - Row powerup_pad at tt, ss and ff. The level shifter and the bank are
       not built yet.
   * - R4
     - One ngspice start for each grid point makes about 450 starts (about
       34 min on 2 cores) before capacitance and leakage, and the leakage
       report had no time in the CI budget.
     - high
     - One deck for each cell and corner, with slew, load, states,
       temperatures and gmin swept by alter inside it. The start count is
       reported with each run, and leakage has its own line in the budget.
     - The CI time on 2 cores, which the CI script prints, and the start
       count that the characteriser prints with each run (one deck for each
       cell and corner).
   * - R5
     - A capacitance-only extraction makes VPWR and VGND single nodes, so
       eight slices read a few ps of skew whatever the straps are. A strap
       fed from one end drops about 48 mV (about 60 ps).
     - high
     - The slice and the bank are extracted with parasitics = "rc", the
       supply pins sit at the middle of the bank, the straps are sized for
       10 mV at 14 mA, and the bench feeds the supplies at those pins.
     - The offset and skew rows on the RC netlist, and the IR-drop estimate
       against the bench. The slice and the bank are not built yet.
   * - R6
     - No corner pairs VPWR 3.6 V with LVPWR 1.6 V, where the level
       shifter's pull-down is weakest against its PMOS, and the receiver
       thresholds move by about 0.15 V with VPWR.
     - medium
     - Row lsup_delay runs at -40 and 100 C with VPWR 3.0 and 3.6 V and
       LVPWR 1.6 V. The receiver rows run at every pairing of VPWR 3.0 and
       3.6 V with LVPWR 1.6 and 1.95 V.
     - Rows lsup_delay, rx_vt_plus, rx_vt_minus and rx_hysteresis. The level
       shifter and the receiver are not built yet.
   * - R7
     - The x8 stage gives tr/tf 1.123 at sf and 0.897 at fs, a spread wider
       than the 0.90 to 1.10 window, so no P/N ratio meets it at both.
     - medium
     - The locked window applies at tt, ss and ff. Release 2 gives sf and fs
       a measured window of their own or adds a process-compensated
       predriver.
     - Rows edge_ratio_0 to edge_ratio_7 at tt, ss and ff now, and sf and
       fs rows in release 2. The bank is not built yet.
   * - R8
     - The clamp-peak estimate from on-resistance gives 0.65 to 1.5 V while
       the clamp runs in saturation near 4.9 V, so a correct clamp would
       fail the factor-of-2 comparison.
     - medium
     - The estimate is read at 100 mA from a DC sweep of the clamp NMOS with
       its gate tied to its drain.
     - The clamp's second-estimate test. The clamp is not built yet.
   * - R9
     - The slice's two lower rows had no taps, so their VPWR nwell is
       untapped and DRC and LVS fail.
     - medium
     - Tap pairs stand between the double-height cells, every row has a tap
       within 15 um, and double-height cells tap their own wells.
     - signoff DRC and LVS of the slice and the bank. Neither is built yet.
   * - R10
     - Both configurations including the cells limits file set the kind
       twice, and signoff stops with exit 2.
     - medium
     - Each configuration includes only its own limits file.
     - CI runs both configurations whole through make check.
   * - R11
     - With only the two spread rows, a miss names no slice, so the list of
       slices that miss cannot be produced.
     - low
     - One row for each slice and edge (offset_rise_0 to offset_fall_7, each
       slice's delay less the median, 12.5 ps or less) stands beside the
       spread rows.
     - Those rows and signoff/pending. The bank bench is not built yet.

2 Second review
===============

Both cases of the second review concern parts that are not built yet. The
figures in this section come from schematic simulations of the planned
circuits, written for this review, and not from the cells that will be built.
The decks are in tests/cases/plan_review/. They use thick-oxide g5v0d10v5
devices at L 0.5 um or more and the kit's combined models at tt unless named,
and run in ngspice 45 on one thread with gmin at 1e-18 wherever a current or a
node held only by leakage is read. Each deck was run as below, with DECK
standing for its name.

.. code-block:: sh

   sed "s#\$PDK_ROOT#$PDK_ROOT#" tests/cases/plan_review/DECK.sp > build/review-work/DECK.sp
   ngspice -b build/review-work/DECK.sp

2.1 Circuits simulated
----------------------

The level shifter was drawn as the plan describes it and sized to meet the
lsup_delay limit at ss. Node na is pulled down by A = 1 and node nb by the
LVPWR complement of A, and X = !na. Its devices are listed below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Device
     - Between
     - W/L (um)
   * - Cross-coupled PMOS, two
     - VPWR to na, VPWR to nb
     - 1.0/0.5
   * - Pull-down NMOS, two
     - na to VGND, nb to VGND
     - 4.0/0.5
   * - LVPWR inverter for the complement of A
     - LVPWR, VGND
     - P 3.8/0.5, N 1.5/0.5
   * - Output inverter, na to X
     - VPWR, VGND
     - P 1.9/0.5, N 0.75/0.5
   * - Keeper PMOS (fix), gate on VGND
     - VPWR to na
     - 0.42/20

The receiver uses the usual six-transistor Schmitt stage with the IE footer
under its NMOS stack, and its output stage on LVPWR. Its devices are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Device
     - Between
     - W/L (um)
   * - PMOS stack, gates on PAD, two
     - VPWR to S_b
     - 2.0/0.5
   * - PMOS feedback, gate on S_b
     - stack middle to VGND (plan) or to the footer top (fix)
     - 1.0/0.5
   * - NMOS stack, gates on PAD, two
     - S_b to the footer top
     - 2.0/0.5
   * - NMOS feedback, gate on S_b
     - VPWR to stack middle
     - 0.5/0.5
   * - Footer NMOS, gate on IE
     - footer top to VGND
     - 4.0/0.5
   * - Y = NOR(S_b, IE_b) and the IE_b inverter, on LVPWR
     - LVPWR, VGND
     - P 3.8/0.5 and 1.9/0.5, N 0.75/0.5

2.2 Case 1, level shifter with LVPWR down
-----------------------------------------

The failing case is a latch that keeps its state when the core supply goes.
With OE high, na is low and X is 1. When LVPWR falls, both pull-downs turn
off, nb stays high and holds the PMOS on na off, so X stays 1 and the driver
keeps driving PAD with the core unpowered. At power-up with LVPWR at 0, the
balance point with both nodes high is unstable, and the side that wins is set
by leakage and loading rather than by the design.

The figures below are from lsup_lvpwr_fall.sp (tt, 25 C, VPWR 3.3 V, LVPWR
falling from 1.8 V to 0 between 2 and 12 us with A high), lsup_powerup.sp
(tt, 25 C, LVPWR at 0, VPWR ramped to 3.6 V in 10 us and in 1 ms, held to
20 ms) and lsup_delay_ss.sp (ss, VPWR 3.6 V, LVPWR 1.6 V, 20 fF on X).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Run
     - Latch as planned
     - With keeper
   * - LVPWR falls with A high, X at 20 us, 1 ms and 10 ms
     - 3.30 V at each
     - 0 V at each (X falls at 7.56 us, LVPWR 0.80 V)
   * - Power-up, na pull-down 4.4 um, X after the ramp, both ramps
     - below 1.2 uV, na at 3.6 V
     - below 1.2 uV, na at 3.6 V
   * - Power-up, nb pull-down 4.4 um, X after the ramp, both ramps
     - below 67 uV, na at 3.6 V
     - not run
   * - Power-up, na pull-down 8.0 um, 10 us ramp
     - X 1.80 V at 10 us, 3.30 V at 1 ms, 3.60 V at 5 and 20 ms
     - X below 1.2 uV, na at 3.6 V
   * - Power-up, na pull-down 8.0 um, 1 ms ramp
     - X 3.07 V at 1 ms, 3.60 V at 5 and 20 ms
     - X below 12 nV after the ramp, na at 3.6 V
   * - Power-up, even latch, na pull-down 4.4 um, 10 us ramp
     - X 0.05 V at 1 ms, 3.47 V at 5 ms, 3.60 V at 20 ms
     - X below 1.2 uV, na at 3.6 V
   * - Power-up, even latch, na pull-down 4.4 um, 1 ms ramp
     - X 1.13 V at 1 ms, 3.59 V at 5 ms, 3.60 V at 20 ms
     - X below 12 nV after the ramp, na at 3.6 V
   * - VPWR current with A high, LVPWR up (tt, 25 C)
     - 8.5 pA
     - 1.60 uA
   * - A to X delay, rise and fall, ss at 100 C
     - 0.308 and 0.733 ns
     - 0.393 and 0.772 ns
   * - A to X delay, rise and fall, ss at -40 C
     - 0.264 and 0.709 ns
     - 0.345 and 0.736 ns

The case held. After LVPWR falls, the planned latch keeps X at 3.3 V through
the 10 ms run. At power-up, the latch as drawn has two asymmetries that favour
na high. The output inverter loads na alone, and the gate of the nb pull-down
is held only by the unpowered LVPWR inverter, so it follows nb up through the
gate capacitance and that pull-down leaks more. These outweighed a 10 % wider
pull-down on either node, and X stayed at 0. They are accidents of the drawing
and not a design margin. The even latch has both pull-down gates on VGND and a
matching inverter on nb, so only the widths differ, and there a 10 % wider na
pull-down set X to 1 within 5 ms. In the latch as drawn, a na pull-down twice
as wide, which doubles its leakage, set X to 1 within 1 ms at both ramp rates.
The keeper held X at 0 in every run.

X has the right polarity in every switching run at ss (3.6 V with A high and
below 40 nV with A low, with and without the keeper). With LVPWR down it is
right only with the keeper, because the planned latch leaves X at 1 after
LVPWR falls with A high and after power-up with a larger leak on na.

The same delay deck also runs the latch with the pull-downs at 2.0/0.5 um and
a unit LVPWR inverter, the sizing of the planning probe. It gives 0.613 and
1.129 ns at 100 C and 1.083 and 1.982 ns at -40 C, so that sizing misses the
1.5 ns lsup_delay limit at -40 C. This is why the decks use 4.0 um pull-downs.

The fix adopted for the plan is an always-on PMOS keeper, W 0.42 um and
L 20 um with its gate on VGND, from VPWR to na. Nothing else was needed in
these runs. The keeper draws 1.6 uA from VPWR while A is high and nothing
while A is low, so the sleep state (A, OE and IE low) is unchanged. It slows
the slower edge at ss by 0.04 ns (0.772 against 0.733 ns at 100 C). The rule
for the level shifter's description is that na, the node that A = 1 pulls
down and X inverts, carries an always-on long-channel PMOS pull-up, so that X
is 0 whenever neither pull-down conducts, and that the pull-downs must still
overcome it at ss and -40 C with VPWR 3.6 V and LVPWR 1.6 V.

The case will be covered by the powerup_pad bench of the bank, which is not
built yet. That bench must also lower LVPWR to 0 with A and OE high and read
the PAD current after a settle of at least 10 ms, and must hold a power-up for
at least 20 ms with the leakage of the na pull-down doubled. Row lsup_delay
covers the cost of the keeper when asterpad__lsup_1 is built.

2.3 Case 2, receiver with IE low
--------------------------------

The failing case is a crowbar path that the IE footer does not cut. In the
usual Schmitt stage the PMOS feedback device joins the middle of the PMOS
stack to VGND. With IE high and PAD at 3.3 V, S_b is low. Once IE falls, S_b
floats low, and when PAD then drifts to about 2 V the top PMOS and the
feedback PMOS conduct from VPWR to VGND, while the lower PMOS stays off and
never recharges S_b. The rx_sleep row as written sets PAD to VPWR/2 with no
history and finds the harmless state with S_b high.

The figures below are from rx_sleep_history.sp (tt, 27 C, IE high with PAD at
3.3 V, IE lowered at 10 us, then PAD lowered at 1 V/s from 1 ms) and
rx_thresholds.sp (tt, 25 C, VPWR 3.3 V, LVPWR 1.8 V, IE high, DC sweeps up and
down in 1 mV steps). At 1 V/s the gate charging current is a few fA, so the
current read on the ramp is the settled current.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Run
     - Feedback drain on VGND (plan)
     - Feedback drain on footer top (fix)
   * - S_b with IE high, then after IE falls
     - 8 nV, then 0.109 V
     - 8 nV, then 0.111 V
   * - S_b and VPWR current at PAD 2.0 V
     - 0.188 V and 16.1 uA
     - 3.30 V and 2.9 pA
   * - PAD level at which S_b recharges
     - 1.733 V
     - 2.965 V
   * - Largest VPWR current on the ramp
     - 35.5 uA at PAD 1.734 V
     - 6.7 pA at PAD 2.904 V
   * - Largest VPWR and LVPWR current together
     - 35.5 uA
     - 8.1 pA
   * - Row as written, IE low, PAD 1.65 V, no history
     - S_b 3.30 V, 2.6 pA VPWR and 2.4 pA LVPWR
     - not run
   * - VT+, VT- and hysteresis, IE high
     - 1.690, 1.249 and 0.441 V
     - 1.690, 1.249 and 0.441 V

The case held. With the feedback drain on VGND, the receiver draws 35.5 uA
with IE low, against the 20 pA rx_sleep limit, while the row as written
reads 4.9 pA and passes. With the drain on the top of the footer, the largest
settled current is 8.1 pA from both supplies. The thresholds are unchanged to
within the 1 mV step of the sweep and meet their limits (VT+ 2.00 V or less,
VT- 0.80 V or more, hysteresis 0.20 V or more). Y stayed below 3.5 uV in both
runs, so the LVPWR gating of finding R2 holds.

The fix adopted for the plan returns the PMOS feedback device's drain to the
top of the IE footer instead of VGND. The rule for the receiver's description
is that every path from VPWR to VGND through the Schmitt stage passes through
the IE footer.

The case will be covered by the rx_sleep bench of asterpad__rx_1, which is not
built yet. That bench must start with IE and PAD high, lower IE, then lower
PAD at 1 V/s or slower to 0, and report the largest current from all supplies.
The threshold rows cover the fix's effect on VT+ and VT- when the receiver is
built.

3 Design review of the changed plan
===================================

The changes of section 2 were given, with the requirements and the locked
limits only, to a fresh reviewer, who worked concrete cases at schematic level
on the decks of tests/cases/plan_review/ and on decks of its own (not kept in
the repository). The reviewer reproduced the figures of section 2 and found
no failing case against a locked row. Its findings are listed below. Each
applies to a cell that is not built yet, so each is carried into the
description of that cell and into signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - The keeper draws 0.9 to 2.8 uA for each level shifter whose input is
       high (tt 27 C, VPWR 3.0 to 3.6 V: 1.24 to 1.97 uA). A bank idling with
       the drivers off but A high draws 10 to 16 uA, and no row reads it
       because the sleep rows hold A and OE low. Simulated.
     - high
     - The keeper of section 2 is about 450 times stronger than the leakage
       it must overcome (6.1 pA at tt 27 C, 1.98 nA at ff 125 C). The level
       shifter must be designed with a keeper that is off or weak while LVPWR
       is good, for example gated on LVPWR and weakened to about 100 nA, or
       enabled by an LVPWR-good detector. The datasheet must state the
       current with A or OE high.
     - A row or bench state with A and OE high beside sleep_room and
       sleep_hot, kept as the project's own bench when asterpad__lsup_1 is
       built. Not built yet (signoff/pending, plan:case:lsup_keeper_current).
   * - C2
     - With LVPWR and A at 0, a VPWR ramp of 100 ns lifts X to 1.8 to 2.2 V
       for 12 to 35 ns at every corner, because the keeper's gate area loads
       na to VGND and na lags nb. The 10 us ramp of powerup_pad does not show
       it. Simulated.
     - medium
     - A gate capacitor from na to VPWR (a pfet_g5v0d10v5 of 1.0/4 um) held
       X at 0.24 V or less from 30 ns ramps up, at the cost of about 0.1 to
       0.17 ns of delay at tt 100 C, 3.6 V / 1.6 V, to be checked again
       against lsup_delay at ss.
     - The power-up bench with a 100 ns ramp, reading the peak of X and of
       the PAD current. Not built yet (plan:case:lsup_fast_ramp).
   * - C3
     - A 0.42/20 um keeper does not fit a cell about 11 um wide and 8.14 um
       tall, and a bent gate does not extract to the kit's bin. Reasoning.
     - low
     - The keeper is built from a series stack of the kit's W 0.42 um bins,
       or made weaker and shorter as C1 asks, and its figures are taken
       again on the drawn device.
     - signoff DRC and LVS of asterpad__lsup_1. Not built yet.
   * - C4
     - The bench wording of section 2 can fail a correct design or miss a
       faulty one. A and OE held at 1.8 V by independent sources keep the na
       pull-down on when LVPWR falls, and doubling the leakage of the wrong
       pull-down, or of either one against a keeper 450 times stronger, tests
       nothing. Reasoning, backed by simulation.
     - medium
     - In the bench A and OE follow LVPWR, and na is loaded by an added sink
       of about 20 nA (ten times the worst leakage), since the extracted
       netlist's widths can't be edited.
     - The powerup_pad bench. Not built yet (plan:case:lsup_lvpwr_falls).
   * - C5
     - The worst delay of the level shifter with the keeper is at VPWR
       3.0 V, not 3.6 V: 0.814 ns fall at ss 100 C, against the 0.772 ns
       quoted. Simulated. Row lsup_delay passes.
     - low
     - The figure in the plan's changes is corrected, and the delay deck
       runs both VPWR values, as row lsup_delay does.
     - Row lsup_delay when asterpad__lsup_1 is built. Not built yet.
   * - C6
     - At LVPWR 1.95 V the receiver's change raises VT- by 33 to 55 mV and
       cuts the hysteresis by as much, against the claim that the thresholds
       are unchanged. The worst figures (VT+ 1.84 V, VT- 1.09 V, hysteresis
       0.404 V) meet their limits. Simulated.
     - low
     - The claim is corrected. The threshold deck of section 2 ran only
       3.3 V / 1.8 V and must run the four supply pairings of the rows and
       read Y at LVPWR/2.
     - Rows rx_vt_plus, rx_vt_minus and rx_hysteresis when asterpad__rx_1 is
       built. Not built yet.
   * - C7
     - When LVPWR collapses with A high but stops at a residual level, X
       stays 1 until LVPWR is below 0.49 to 0.91 V (sf 125 C to ss -40 C),
       so a driver stays enabled on a core supply that hangs there.
       Simulated (DC sweep).
     - low
     - The datasheet states the residual LVPWR level below which the
       drivers are off. An LVPWR-good detector (C1) would also remove it.
     - The datasheet, not written yet (plan:doc:datasheet), and the
       power-up bench.

4 Review of the revised plan
============================

The revised plan moved the flip-flop into release 1, let the routed block grow
with the library, gave the characterisation grid an interpolation target and
moved the row template's nwell edge down. Two reviewers, each given only the
requirements and the changed plan, worked cases at schematic level and with
OpenROAD's tapcell. Their findings, the fixes now in the plan and the cover of
each are listed below. Findings D2, T1 and T2 are covered by the revised
template, inv_1, buf_2 and the characterisation grid, and D3 in part by the
routed block. D1 and D4 are covered by the flip-flop.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - A setup and hold search by bisection over the full slew grid takes
       about 2,000 transients a corner (26 min), which with the rest of CI
       reaches about 74 min on 2 cores.
     - high
     - Constraint tables get their own grid of 3 D slews by 3 CLK slews,
       each search ends in 8 steps or fewer, and the flip-flop's decks are
       split by corner and constraint over both cores.
     - The clean CI run of the flip-flop step's closing note on 2 cores:
       12 minutes 14 s in all, of which the characterisation took 5 min 24 s
       with 26 ngspice starts and 1646 transients, and the flip-flop's 12
       decks 1246 transients in about 4 min 32 s on 2 workers.
   * - D2
     - Over the grid cell 3.0 to 6.0 ns by 1 to 4 fF the unit inverter's fall
       delay runs from -68.2 to 126.4 ps. At the centre ngspice gives 44.9 ps
       against 37.0 ps bilinear (17.6 %), and the delay crosses zero, where no
       relative bound holds.
     - medium
     - The target is 3 % or 2 ps, whichever is larger, for delay and slew.
       The grid has points enough to meet it.
     - The characteriser's centre-of-cell test on the extracted inv_1 and
       buf_2 at tt and ss (characterise/tests/interpolation.rs), and the unit
       tests of its check, with cases just past each bound.
   * - D3
     - tapcell puts taps 2D apart in a row with alternate rows offset by D,
       so taps 15 um apart in every row force D to 7.5 um or less, and an
       11 um double-height cell cannot be placed.
     - medium
     - The rule is a distance of 15 um from any device to a tap (LU.2 and
       LU.3), with tapcell's distance at 11.52 um, which leaves 11.04 um free
       in two rows. Double-height cells tap their own wells.
     - tapcell's distance of 11.52 um in the block's platform, written from
       the template's TAP_DISTANCE, whose assert and tests hold it within
       15 um of every device and 23 free sites, and signoff's routed check
       of the block (Magic and KLayout DRC), section 4 of the routed block
       report. The widest double-height cell must still be placed in the
       block between its tap columns (order of work, step 5;
       plan:case:routed_double_height).
   * - D4
     - A D edge 125 ps ahead of CLK leaves Q low at ss, and ngspice's measure
       fails. A search that stops on any failed measure would abort or need a
       silent exception.
     - low
     - Each step of the search is judged by Q's final level and its delay
       against 10 % over its clock-to-Q delay. The search stops with an error
       only when the reference measure fails or its starting points do not
       lie on both sides of the constraint.
     - The search's unit tests in characterise/src/search.rs: a failing step
       as an outcome, a delay just past and just inside 10 %, starting points
       that do not straddle, a failed reference, a garbled or missing ngspice
       output. The characterisation of asterpad__dff_1 at tt and ss, whose
       searches each stop within 8 steps, and signoff's arcs check of its setup,
       hold and pulse width at both corners.
   * - T1
     - With PSDM starting at the nwell edge, a gate contact between the bands
       lies 0.285 um from PSDM at E = 2.035 um, 0.075 um at E = 1.825 um and
       overlaps it at E = 1.635 um. licon.9 asks 0.11 um, Magic checks only
       0.235 um from p-diffusion and the kit's KLayout deck leaves licon.9
       uncoded, so signoff would pass a cell that breaks it.
     - high
     - The nwell edge lies at 1.765 um and PSDM starts 0.125 um below the
       PMOS band (1.970 um). The template holds licon.9 for the gate-contact
       track by a compile-time assert, and every cell's poly contacts are
       measured against its drawn PSDM before its abstract is made.
     - The template's asserts, the tests poly_contact_just_inside_licon_9_fails
       (a contact 105 nm from PSDM fails, 110 nm passes),
       poly_contact_past_psdm_corner_is_measured_diagonally and
       tie_too_deep_for_licon_9_fails in cells/tests/row_cells.rs.
   * - T2
     - N 0.75/P 1.5 gives tphl 141.6 and tplh 164.1 ps (16 % apart) at tt,
       0.2 ns and 12 fF, and the smallest balanced pair that fits 3 sites is
       22 % slower than N 0.6/P 1.5. No single ratio balances the whole grid.
     - medium
     - The unit is N 0.6/P 1.5 at L 0.5 um in 3 sites, balanced at tt,
       0.2 ns and 12 fF, with its ratio at ss and ff given at that point.
     - The test unit_inverter_is_balanced_at_tt
       (characterise/tests/balance.rs) on the shipped tt Liberty, the inv_1
       rows of the kit comparison at tt, ss and ff, and the test
       unit_inverter_has_the_planned_devices in cells/tests/row_cells.rs.

5 Review of the flip-flop change
================================

The drawn flip-flop changed the plan's unit devices to what its layout can
hold (changes to the plan, section 3). One reviewer, given only the
requirements and the changed plan, worked write, hold, race, pulse and
storage cases on the schematic and on the extracted netlist at tt, ss, ff, sf
and fs from -40 to 125 C. The findings are listed below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - D lies on the diffusion of the master's input gate. At each falling
       CLK edge that gate opens onto the master node, which still holds the
       old value, and pushes charge into the driver of D. A Q that drives
       four D pins dips from 3.3 to 2.09 V at tt and to 2.45 V at ff (-40 C,
       3.6 V). The D pin takes 1.6 fF with CLK high and 10.1 fF with CLK low.
     - high
     - An input inverter on D feeds the master's input gate, and the output
       inverter is driven from slave_bar, so that Q keeps its sense.
     - The test q_holds_its_level_when_four_d_pins_open
       (characterise/tests/flop.rs) holds Q within 10 % of its rail at tt
       with four D pins on it. The buffered cell gives 3.281, 0.041 and
       3.278 V, and the same deck on the netlist extracted before the change
       gave 1.204, 0.862 and 1.204 V. The tests of cells/tests/row_cells.rs
       hold D on the inverter's gates alone and Q's driver on slave_bar.
   * - F2
     - A setup that is negative, or near zero, cannot be judged 30 % short
       of itself: at tt the setup of a rising D is -86.2 ps, and 0.7 times it
       (-60.3 ps) still works.
     - medium
     - No change to the cell. signoff's arcs check moves the short point by
       the largest of 30 % of the setup's size, 10 % of clock-to-Q and 5 % of
       the edge, and it passed for both D edges at tt and ss.
     - signoff's arcs check of asterpad__dff_1 in CI.
   * - F3
     - The schematic carries no diffusion areas, so it is far faster than
       the layout (clock-to-Q 344 against 523 ps at tt), and the internal
       nets clock and clock_bar share 1.71 fF, the largest wiring capacitance
       of the cell.
     - low
     - The characteriser reads only the extracted netlist, as for every
       cell. The clock nets now run with a latch net between them on met1,
       which cut their coupling from 1.71 to 0.73 fF.
     - The characterisation of asterpad__dff_1 from `signoff extract`, and
       signoff's arcs check, which simulates the same netlist.

Held up under the reviewer's cases: hold in the shift register (clock-to-Q
less hold is 271 ps or more at every point, and each stage tolerates 297 ps
of clock skew at ff with 0.1 ns edges), slow clock edges of 6 ns, writing
against the feedback (an 8-bit chain with no error at 40 corners of process,
temperature, supply and clock edge), storage with CLK stopped high or low for
1 ms at 125 C (every node at its rail, Q within 5 mV), D moving near the
falling CLK edge, and the least CLK pulses (0.35 and 0.30 ns high and low at
tt, 0.45 and 0.40 ns at ss with 0.1 ns edges). The Liberty pulse widths are
judged by signoff's arcs check, which runs the cell at them and 30 % short.
These cases were run on the cell of 22 devices, before the fix of F1, and not
again on the cell of 24; signoff's checks and the tests named above were run
on the cell of 24.

6 Review of the gmin change
===========================

The plan moved gmin of 1e-18 S into the sign-off options, so that signoff's
leakage comparison of the Liberty files can pass, and moved the detection of a
lost gmin line from the reference row to the project's deck check. One
reviewer, given the requirements and the changed plan, simulated the cases
below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - G1
     - The reference bench with `op` followed by `option gmin=1e-18` in its
       .control block has an active gmin line, so a reading check passes it.
       In plain ngspice it gives 1.813 pA at -40 C, and behind signoff's
       header 12.84 fA, so row reference_ioff_cold passes.
     - high
     - The deck check requires the line to take effect before the first
       analysis, and runs the reference bench once in plain ngspice, failing
       above 0.1 pA at -40 C. The bench's -40 C sweep is its first analysis.
     - The case gmin_after_analysis in tests/cases/study/, flagged by the
       test every_case_as_ngspice_applies_it (study/tests/cases.rs), and the
       plain run of `make deck-check` in CI.
   * - G2
     - A deck's own later `.option` overrides the header, so a deck set to
       1e-15 runs at 1e-15 inside signoff: 14.63 against 12.84 fA for the
       reference device at -40 C.
     - medium
     - The deck check requires gmin of 1e-18 S or less.
     - The cases gmin_1.1e-18 and gmin_1e-15 (flagged) and gmin_1e-18
       (passes) of the same test.
   * - G3
     - The comment of the locked reference row said any gmin above 1e-17 S
       would add more than the device's 12.8 fA. gmin matches 12.8 fA only
       from 7.1e-15 S.
     - low
     - The comment says only that the default gmin would add 1.8 pA.
     - The locked limits file, which `signoff lock` compares.

7 Review of main at 176f153
===========================

A review of main at 176f153 ran the views against simulations that the
characteriser never saw, probed the tools with bad inputs and read the LEF as
a router would. Its five findings are listed below with V3 of the review of
the level shifter's targets, whose cover is the flip-flop's measured time.
The figures of the cover column come from the runs that each names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - M1
     - The setup and hold tables of asterpad__dff_1 had 3 clock slews (0.03,
       0.2 and 1.65 ns) by 3 D slews (0.03, 0.2 and 6 ns). At tt, with a
       0.1 ns clock and a 1.0 ns D edge, a D edge swept in 5 ps steps needed
       260 ps of setup for a rising D and 235 ps for a falling D, where the
       tables gave 183.6 and 163.2 ps.
     - high
     - Both axes now hold 0.03, 0.2, 0.438, 0.887 and 1.65 ns, and D's
       max_transition is 1.65 ns, as the clock's already was. Searches run
       while the grid was chosen found that hold reads 18 to 29 ps low at a
       0.925 ns clock without the two inner clock points, and setup 11 ps low
       at a 0.54 ns D edge without 0.438 ns. Holding 10 ps out to 6 ns would
       take three more D points, and the kit's own flip-flops stop both
       inputs at 1.5 ns.
     - The test constraint_centres_lie_within_ten_ps_or_on_the_safe_side
       (characterise/tests/constraint_centres.rs) searches every centre of
       every table at tt and ss on the extracted netlist with 14 steps, in 8
       ngspice starts. Run on the CI build of f94218a, the tables read at
       most 3.94 ps below a search at tt (falling setup) and 4.71 ps at ss
       (rising setup), and at most 16.82 ps above one. The rule has its own
       unit tests in interpolation.rs.
   * - M2
     - The Q arc's internal energy (254.1 fJ for Q rising at tt, 0.2 ns,
       12 fF) held the clock edge, and the CLK pin's rise energy (124.8 fJ)
       held it again, so a tool that sums every pin counted 379 fJ for an
       edge of 254 fJ. D had no internal energy, while a D edge with CLK low
       costs 82.8 fJ rising and 139.7 fJ falling.
     - medium
     - The Q arc is the edge's energy less the CLK pin's rise energy as the
       file states it, and D carries its own rise and fall energy by slew,
       taken with CLK low. The Liberty header names the supplies that the
       energies sum (VPWR and VPB).
     - The test flop_edges_cost_what_the_liberty_sums
       (characterise/tests/energy.rs): one plain transient of the extracted
       flip-flop at tt, 0.2 ns and 12 fF gave 254.07 and 250.95 fJ for the
       clock edges that raise and lower Q, and 82.80 and 139.66 fJ for the D
       edges, each within 0.02 % of the Liberty sums.
   * - M3
     - An ngspice run that never returns stalled `make` with no message, in
       the characteriser and in the deck check's reference run. Among the
       cases is the inverter at ss with a 0.03 ns input and 23.4559 fF.
     - medium
     - Every run was first bounded in time by its deck's points. Those
       limits of seconds stopped healthy runs on a slower machine and were
       replaced by counts of points and a guard against silence (P1 and W1
       to W5 in section 8).
     - The tests of characterise/tests/hang.rs, among them
       inverter_at_an_unlucky_load_is_stopped_by_its_count and
       ngspice_that_never_ends_fails_the_characteriser, and
       reference_run_that_never_ends_fails_on_stderr
       (study/tests/deck_check.rs), which must fail in bounded time.
   * - M4
     - `asterpad-characterise ... --verilog DIR` with an unwritable DIR
       wrote both Liberty files and then failed, after every deck. One view
       that `asterpad-cells --out` could not write left the other 27 behind.
       `asterpad-cells --platform` took a GDS that was text and a Liberty
       file cut 200 bytes short.
     - medium
     - Every output folder is checked before the first deck, and a run's
       files are written under temporary names and renamed only when all of
       them were written. The platform reads each GDS through gds21 and the
       whole Liberty file through liberty-io before it writes.
     - characterise/tests/output.rs (among them
       verilog_folder_under_a_file_stops_the_run_before_any_deck),
       cells/tests/output.rs (folder_in_place_of_one_view_leaves_no_other),
       and command_refuses_a_text_gds and
       command_refuses_a_liberty_file_cut_short in cells/tests/platform.rs.
   * - M5
     - No asterpad LEF carried ANTENNAGATEAREA or ANTENNADIFFAREA, so the
       router could neither check nor repair antennas on the cells.
     - medium
     - Each signal pin's gate and diffusion area is traced by net through
       the drawn layers and written in the LEF. The routed block's flow runs
       its antenna check and fails on a violation, because the library has
       no diode cell with which to repair one.
     - inverter_areas_match_the_hand_calculation (cells/tests/antenna.rs),
       and the block's antenna result in the routed block report, section 5
       (no violating net or pin, the worst ratio 23.40 of 400).
   * - V3
     - Bilinear error falls with the square of the grid spacing, so removing
       the 76 ps miss of M1 needs a finer D axis, and the centre check adds
       searches of its own, which the flip-flop's 5 min line of the CI budget
       cannot hold.
     - low
     - The budget line of the flip-flop's constraints is 11 min.
     - The flip-flop's characterisation and centre test times of this step's
       CI run on 2 cores, in asterpad, section 2 Set-up.

8 Review of the run bounds and of main at bb6ba3e
=================================================

A probe of main at bb6ba3e ran the tools with bad inputs, on a slower
machine and under signals (P1 to P7), and a review of the run bounds ran small
ngspice decks against counts of points (W1 to W5). The fixes replace every
limit of seconds by a count, keep a guard only against silence, and give each
run a process group that ends with the tool. The figures of the cover column
come from the runs that each names.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - Every run was bounded by seconds (30 s a point). `.ci/run` on a fresh
       clone of bb6ba3e on 2 cores of a quiet machine failed after 24 min
       11 s, because q_holds_its_level_when_four_d_pins_open was stopped at
       34.5 ns of its 45 ns transient, a test that had passed on the same
       machine before. The level shifter's millisecond benches and the
       bank's RC transients would be stopped the same way.
     - high
     - Each analysis runs under `stop after N`, with N from its stop time,
       maximum step and breakpoints times a margin of 24, and the only limit
       of seconds is a guard against 180 s without a byte of output.
     - The same test now runs under a count of 540,576 points and saved
       22,776. inverter_at_an_unlucky_load_is_stopped_by_its_count
       (characterise/tests/hang.rs) stops the creeping inverter by its count
       in about 8 s, with the time reached in the message.
   * - P2
     - SIGTERM or SIGINT to asterpad-characterise left two ngspice processes
       with parent PID 1, still writing their logs 40 s later.
       asterpad-deck-check left one, and a stopped run killed only its direct
       child, so an ngspice under a wrapper script ran on.
     - high
     - ngspice starts under stdbuf without a shell, in its own process group,
       below a supervisor that the tool forks. The supervisor ends the group
       when ngspice exits, when the run is stopped and when the pipe that
       only the tool holds closes, which also happens on SIGKILL. ngspice
       holds a parent-death signal against the supervisor.
     - sigterm_to_the_characteriser_leaves_no_ngspice, the SIGINT and SIGKILL
       cases beside it (characterise/tests/hang.rs), and
       sigterm_to_the_deck_check_leaves_no_ngspice (study/tests/deck_check.rs),
       each with a stand-in wrapper whose child sleeps.
   * - P3
     - The plain runner looked only for lines starting with "Error" or
       holding "ERROR". "doAnalyses: iteration limit reached" and "dc
       simulation(s) aborted" before the -40 C figure passed the deck
       check's reference run, and `asterpad-characterise leakage` wrote its
       tables and plot.
     - high
     - One reader of ngspice's failure lines serves every runner, and each
       analysis's bound line is checked, with no failure line in the
       analysis, before any figure is read.
     - an_aborted_analysis_fails_the_reference_run
       (study/tests/deck_check.rs) and
       an_aborted_reference_analysis_writes_no_report
       (characterise/tests/leakage.rs), with the stand-in of
       tests/cases/ngspice/aborted.
   * - P4
     - `asterpad-cells --platform` accepted a LEF macro that had lost its
       output pin and a GDS whose asterpad__inv_1 structure was empty.
     - medium
     - Every pin of a Liberty cell must be a PIN of its macro and every PIN
       a pin of the cell, and each GDS structure must hold shapes and keep
       them within the LEF outline, as far past it as the bare row template
       draws each layer.
     - lef_without_the_output_pin_fails, lef_with_a_pin_that_liberty_lacks_fails,
       empty_structure_fails and
       shapes_past_the_outline_fail_just_past_each_limit
       (cells/tests/platform.rs).
   * - P5
     - Two characteriser runs in the same --work folder overwrote each
       other's logs, and the first failed with "no value of m0_0_0_0_d1",
       which names the wrong cause.
     - medium
     - Each run locks its work folder, and a second run is refused with the
       folder and the holder's process named. The compare mode has a work
       folder of its own, so that `make -j` does not refuse it.
     - characterise/tests/run_folder.rs, among them
       killed_run_leaves_no_lock_behind, and
       held_run_folder_stops_the_check_before_the_reference_run
       (study/tests/deck_check.rs).
   * - P6
     - A block drawn at CORE_UTILIZATION 61 and PLACE_DENSITY 0.68 failed
       detailed placement in clock tree synthesis (DPL-0036 on
       tree_leaf_0_1), because the flow's 35 port buffers raised the design
       from 68 % to 90 % of the core.
     - medium
     - None yet. A sweep found the block clean from 40 to 60 at the default
       density and failing from 61, and only the port buffering moves the
       limit (to 81 without it). The tap pitch, the density and cell padding
       do not raise it. The draw at 61 stays in signoff/pending as
       plan:case:block_utilisation_61.
     - The sweep of 56 flow runs in asterpad routed block, section 9, and
       the pending row.
   * - P7
     - The characteriser accepted a limits file with `kit = "nokit"` and
       wrote Liberty. A failed `make block` left the previous summary and
       timing beside an emptied flow folder. build/platform/cells.mk held
       absolute paths, so a copied build tree read another tree's views.
       Every characteriser error was printed twice.
     - low
     - The limits file must name the sky130 kit. `make block` removes the
       block's results when the flow starts. cells.mk names its files under
       ASTERPAD_BUILD, which the Makefile sets. Errors are printed once.
     - characterise/tests/limits.rs,
       cells_mk_reads_the_build_folder_that_make_gives
       (cells/tests/platform.rs) and
       ngspice_that_never_ends_fails_the_characteriser, which counts the
       message once. The block recipe was run in CI.
   * - W1
     - `stop after 100` before a short transient, then `stop after 5000` and
       a long one: the long one also stops at 100 points, because each `stop
       after` adds a breakpoint and the smallest wins.
     - high
     - `delete all` before every `stop after N`.
     - a_short_analysis_then_a_long_one_reaches_its_stop
       (study/tests/bound.rs).
   * - W2
     - A transient that aborts at its first point leaves no time vector, and
       a condition on it counts as false, so the deck printed that it reached
       its stop. `meas` of max, avg and integ over a cut vector still gives a
       number, and a DC sweep cut by an earlier breakpoint stopped at 100 of
       1001 points while the block went on.
     - high
     - Each analysis follows `destroy all`, so that no earlier plot stands in
       for it, and prints its points, last value and plot. The runner
       compares them with the needs before any measure is read.
     - a_transient_that_aborts_at_its_first_point_fails,
       a_sweep_cut_short_fails and a_missing_bound_line_fails
       (study/src/bound.rs), and an_unbounded_deck_is_not_run
       (study/tests/plain.rs).
   * - W3
     - Saved points of healthy runs against stop over step ranged from 1.00
       to 8.1 for the ss inverter and reached 318 for an RC driven at 1 GHz,
       so no fixed multiple of stop over step fits every run.
     - high
     - The figure adds the sources' breakpoints, and the margin of 24 is
       twice the largest ratio measured on the library's 3215 transients
       (11.66, the flip-flop's clock-to-Q at a 6 ns clock).
     - The ratio table and the creep budget in asterpad, section 2 Set-up,
       a_count_one_short_of_the_points_fails_and_an_exact_one_passes
       (study/tests/bound.rs) and the creeping inverter of P1.
   * - W4
     - With `option interp`, a transient saved 101 points and its count never
       fired, and a start time hid 3.2 s of points. ngspice's progress ends in
       a carriage return, so a guard that reads lines saw gaps as long as
       whole transients.
     - medium
     - The runner refuses interp and a transient start time before the run,
       and the guard resets on any byte.
     - a_start_time_a_missing_maximum_step_or_interp_is_refused
       (study/src/bound.rs), progress_without_line_ends_keeps_a_run_going
       (study/src/process.rs) and a_slow_point_with_progress_runs_to_its_end
       (characterise/tests/hang.rs), whose stand-in stalls 40 s under a 25 s
       guard.
   * - W5
     - A tool that starts `sh -c "ngspice ..."` in its own group and is then
       killed by SIGKILL leaves sh and ngspice running with parent PID 1, and
       Rust installs no SIGTERM handler.
     - medium
     - As P2. The tools install no handler, because the supervisor, not the
       tool, ends the group, so the default action of SIGTERM, SIGINT and
       SIGHUP gives the usual status.
     - The tests of P2, and a_dropped_group_is_ended and
       what_the_program_leaves_behind_is_ended_with_it
       (study/src/process.rs).
