.. ------------------------------------------------------------------------------
.. leakage.rst   off and sleep current of the reference device and every cell
.. ------------------------------------------------------------------------------

======================
asterpad leakage study
======================

1 Method
========

Leakage is simulated with gmin lowered to 1e-18 S. ngspice's default gmin of
1e-12 S puts 1.8 pA across a node at 1.8 V, far above the femtoamperes of a
thick-oxide device at 27 C and below, so a deck without its own gmin line
reports the simulator and not the device. Each figure below is given at
1e-18 S and at the default beside it.

The study first reproduces the reference bench of Subthreshold and leakage
(lesson E2.6), section "Try it", and then reports the off and sleep current of
every cell from the netlist that `signoff extract` writes. The off current of a
cell is the largest current over its static input states, with all its
supplies summed. The sleep current is the current with every input low, and
for the flip-flop the larger of its two stored values with CLK and D low.
Neither figure holds the junction of the nwell to the substrate, because the
extracted netlists lack it. Section 6 gives its bound.

2 Reference device
==================

benches/reference.sp simulates nfet_01v8 with W 2 um and L 0.15 um at VDS
1.8 V and VGS 0, with its own gmin line of 1e-18 S ahead of the first
analysis. It is a [[bench]] of signoff/asterpad.toml, and row
reference_ioff_cold judges its off current at -40 C. Its figures are set beside
the lesson's published ones in the table below, as a comparison and not a
pass mark.

.. list-table::
   :header-rows: 1

   * - Figure
     - Lesson
     - Bench under signoff
     - Bench in plain ngspice
   * - Off current, -40 C
     - 0.0128 pA
     - 0.012837 pA
     - 0.01283695 pA
   * - Off current, 27 C
     - 1.02 pA
     - 1.02 pA
     - 1.019962 pA
   * - Off current, 125 C
     - 152.7 pA
     - 152.72 pA
     - 152.7228 pA
   * - Swing, 27 C
     - 94.0 mV/dec
     - 93.972 mV/dec
     - 93.924 mV/dec
   * - Swing, -40 C
     - 73.2 mV/dec
     - 73.18 mV/dec
     - 73.12 mV/dec
   * - Swing, 125 C
     - 124.6 mV/dec
     - 124.56 mV/dec
     - 124.56 mV/dec
   * - Off current, VDS 0.1 V, 27 C
     - 0.1035 pA
     - 0.10346 pA
     - 0.1034624 pA

Row reference_ioff_cold (at most 0.1 pA at -40 C) is met at 0.01284 pA. The
swing differs in the third digit between the two runs because signoff's
ngspice settings include ngbehavior=hsa, which plain `ngspice -n` does not
read.

The device figures are compared once with a hand calculation
(study/tests/second_estimate.rs). The slope factor n from the 27 C swing is
1.577, and S = n UT ln 10 scaled by T/300.15 K gives 72.96 mV/dec at -40 C
against 73.12 simulated and 124.59 mV/dec at 125 C against 124.56. A run of
the bench without its gmin line reads 1.800 pA more at -40, 27 and 125 C and
0.100 pA more at VDS 0.1 V, which is 1e-12 S times VDS. The test allows 5 % on
the swing and 10 % on the added current, enough to catch a factor of 2 or a
temperature taken in C.

3 gmin checks
=============

Inside signoff every simulation runs with gmin 1e-18 from the configuration's
[spice] options, so a bench that has lost its gmin line still reads the
device there. The project's deck check (`make deck-check`, part of
`make check`) is what flags such a bench. It reads every bench in benches/
and fails one that does not set gmin to 1e-18 S or less on an active line
that takes effect before the first analysis. It then runs the reference bench
once in plain ngspice, with no sign-off header, and fails when the off current
at -40 C is above 0.1 pA.

Its cases in tests/cases/study/ are copies of the reference bench. The ones
listed below must be flagged, and each was.

.. list-table::
   :header-rows: 1

   * - Case
     - Why it must be flagged
   * - no_gmin
     - no gmin line
   * - gmin_after_analysis
     - gmin set after `op` in .control, which passes a reading and gives
       1.81 pA at -40 C in plain ngspice
   * - gmin_1e-15, gmin_1.1e-18
     - larger than 1e-18 S; a deck's own value overrides signoff's header
   * - gmin_star_comment, gmin_dollar_comment, gmin_semicolon_comment
     - the line is a comment, or gmin stands in an inline comment
   * - gmin_overridden, gmin_control_overrides, gmin_raised_later
     - a later line raises gmin again
   * - gmin_no_value, gmin_expression
     - no value that the check can read
   * - gmin_own_include
     - an included file that the check does not read
   * - no_title, unterminated_control
     - a garbled deck

The ones listed below must pass, and each did: gmin of exactly 1e-18, among
other options on one line, in upper case, as `.option`, `.opt`, on a
continuation line, as `option` and `set` in .control before the first
analysis, as a `.option` after `.end` or inside .control (ngspice 45 applies
both before the analyses), and in a `*#` line. A missing file and a missing
ngspice fail. A [[fault]] of signoff/asterpad.toml removes the gmin line
from the reference bench (tests/faults/reference_gmin.patch). The deck check
passes on a clean copy and fails on the patched one, naming
benches/reference.sp.

4 Cells
=======

asterpad-characterise leakage writes one deck for each corner, tt (3.3 V),
ss (3.0 V) and ff (3.6 V), and sweeps temperature, input states and gmin
inside it, so the whole table takes 3 ngspice starts. The tap and the fill
cells hold no transistor and are not simulated. The tie cell has no off
transistor, and its supplies carry less than the operating point resolves
(1e-16 A). The figures are listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Temp (C)
     - Off (pA)
     - Worst state
     - Off, default gmin (pA)
     - Sleep (pA)
     - Sleep, default gmin (pA)
   * - asterpad__inv_1
     - tt
     - -40
     - 0.0207
     - !A
     - 3.321
     - 0.0207
     - 3.321
   * - asterpad__inv_1
     - tt
     - 27
     - 3.875
     - !A
     - 7.175
     - 3.875
     - 7.175
   * - asterpad__inv_1
     - tt
     - 125
     - 343.2
     - !A
     - 346.5
     - 343.2
     - 346.5
   * - asterpad__inv_1
     - ss
     - -40
     - 0.00407
     - !A
     - 3.004
     - 0.00407
     - 3.004
   * - asterpad__inv_1
     - ss
     - 27
     - 1.038
     - !A
     - 4.038
     - 1.038
     - 4.038
   * - asterpad__inv_1
     - ss
     - 125
     - 122.7
     - !A
     - 125.7
     - 122.7
     - 125.7
   * - asterpad__inv_1
     - ff
     - -40
     - 0.1048
     - !A
     - 3.705
     - 0.1048
     - 3.705
   * - asterpad__inv_1
     - ff
     - 27
     - 14.44
     - !A
     - 18.04
     - 14.44
     - 18.04
   * - asterpad__inv_1
     - ff
     - 125
     - 975.6
     - !A
     - 979.2
     - 975.6
     - 979.2
   * - asterpad__buf_2
     - tt
     - -40
     - 0.04164
     - A
     - 9.941
     - 0.02098
     - 9.921
   * - asterpad__buf_2
     - tt
     - 27
     - 7.758
     - A
     - 17.66
     - 3.89
     - 13.79
   * - asterpad__buf_2
     - tt
     - 125
     - 693.4
     - A
     - 703.3
     - 367
     - 376.9
   * - asterpad__buf_2
     - ss
     - -40
     - 0.008198
     - A
     - 9.008
     - 0.004139
     - 9.004
   * - asterpad__buf_2
     - ss
     - 27
     - 2.078
     - A
     - 11.08
     - 1.041
     - 10.04
   * - asterpad__buf_2
     - ss
     - 125
     - 243.9
     - A
     - 252.9
     - 129.6
     - 138.6
   * - asterpad__buf_2
     - ff
     - -40
     - 0.2097
     - A
     - 11.01
     - 0.105
     - 10.9
   * - asterpad__buf_2
     - ff
     - 27
     - 28.92
     - A
     - 39.72
     - 14.52
     - 25.32
   * - asterpad__buf_2
     - ff
     - 125
     - 1988
     - A
     - 1999
     - 1060
     - 1071
   * - asterpad__tie_1
     - tt
     - -40
     - < 0.0001
     - -
     - < 0.0001
     - < 0.0001
     - < 0.0001
   * - asterpad__tie_1
     - tt
     - 27
     - < 0.0001
     - -
     - < 0.0001
     - < 0.0001
     - < 0.0001
   * - asterpad__tie_1
     - tt
     - 125
     - < 0.0001
     - -
     - < 0.0001
     - < 0.0001
     - < 0.0001
   * - asterpad__tie_1
     - ss
     - -40
     - < 0.0001
     - -
     - < 0.0001
     - < 0.0001
     - < 0.0001
   * - asterpad__tie_1
     - ss
     - 27
     - < 0.0001
     - -
     - < 0.0001
     - < 0.0001
     - < 0.0001
   * - asterpad__tie_1
     - ss
     - 125
     - < 0.0001
     - -
     - < 0.0001
     - < 0.0001
     - < 0.0001
   * - asterpad__tie_1
     - ff
     - -40
     - < 0.0001
     - -
     - < 0.0001
     - < 0.0001
     - < 0.0001
   * - asterpad__tie_1
     - ff
     - 27
     - < 0.0001
     - -
     - < 0.0001
     - < 0.0001
     - < 0.0001
   * - asterpad__tie_1
     - ff
     - 125
     - < 0.0001
     - -
     - < 0.0001
     - < 0.0001
     - < 0.0001
   * - asterpad__dff_1
     - tt
     - -40
     - 0.1363
     - !CLK&!D&Q
     - 52.94
     - 0.1363
     - 52.94
   * - asterpad__dff_1
     - tt
     - 27
     - 23.65
     - !CLK&!D&Q
     - 76.45
     - 23.65
     - 76.45
   * - asterpad__dff_1
     - tt
     - 125
     - 2039
     - CLK&!D&Q
     - 2092
     - 2002
     - 2055
   * - asterpad__dff_1
     - ss
     - -40
     - 0.02463
     - !CLK&!D&Q
     - 48.03
     - 0.02463
     - 48.03
   * - asterpad__dff_1
     - ss
     - 27
     - 6.173
     - CLK&!D&Q
     - 54.17
     - 6.146
     - 54.15
   * - asterpad__dff_1
     - ss
     - 125
     - 714.2
     - CLK&!D&Q
     - 762.2
     - 696
     - 744
   * - asterpad__dff_1
     - ff
     - -40
     - 0.7219
     - !CLK&!D&Q
     - 58.32
     - 0.7219
     - 58.32
   * - asterpad__dff_1
     - ff
     - 27
     - 91.14
     - !CLK&!D&Q
     - 148.7
     - 91.14
     - 148.7
   * - asterpad__dff_1
     - ff
     - 125
     - 5933
     - CLK&!D&Q
     - 5991
     - 5874
     - 5932

The default gmin reads above the careful figure everywhere, by a factor of
160 for inv_1 at tt and -40 C and by 0.4 to 7 % at 125 C. The flip-flop's
worst state holds a stored 1 at every corner and temperature.

The cell figures are compared once with the off devices of the inverter
(characterise/tests/hand.rs, leakage_report_matches_the_off_devices). A bench
of one nfet_g5v0d10v5 and one pfet_g5v0d10v5, each off at VDS = VPWR and
scaled to the widths of the extracted netlist, gives 3.885 pA at 27 C and
339.1 pA at 125 C with A low, against 3.875 and 343.2 pA from the report, and
7.30 fA and 11.47 pA with A high, against 7.52 fA and 12.19 pA. The test allows
0.8 to 1.25 times. The extracted netlists hold no junction of the nwell to the
substrate, so every figure above leaves it out. Section 6 bounds it beside
them.

5 Plot
======

The plot below gives the off current against temperature of the reference
device and of asterpad__inv_1 at tt, at both gmin values. It is written by
`make leakage` into build/leakage/ and copied here.

.. image:: leakage_inv_1_tt.svg
   :width: 560

6 Well junction
===============

Every cell's nwell is held at VPWR through VPB and forms a junction with the
p-type substrate at VGND and VNB, reverse biased by VPWR. The extracted
netlists do not hold it, so the off and sleep currents of section 4 leave it
out, and it is bounded here from the kit's model and each cell's drawn nwell.

The combined model library that the characteriser's decks load holds one
nwell diode, sky130_fd_pr__model__parasitic__diode_pd2nw, converted from the
kit's nwdiode model. Its saturation currents and temperature law are those of
sky130_fd_pr__model__parasitic__diode_ps2nw, the p-substrate to nwell diode of
the kit's separate ngspice library. The subcircuit takes its area in um2 and
its perimeter in um, as the kit's own calls of it do. The parameters that set
its reverse current are listed below.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - js
     - 4.21e-18 A per um2
   * - jsw
     - 4.94e-18 A per um
   * - n
     - 1.0791
   * - ns
     - 1 (not given, ngspice's default)
   * - eg
     - 1.17 eV
   * - xti
     - 5.2
   * - tref
     - 30 C

None of them changes with the corner. Of this model, the corners change only
the junction's capacitance and breakdown voltage, through sw_nw_pw_cj (9.0e-5,
1.02e-4 and 7.76e-5 F/m2 at tt, ss and ff). ngspice scales each saturation
current by (T/Tref)^(xti/n) exp((T/Tref - 1) eg/(n kT/q)), and the sidewall
takes ns in place of n. Because ns is 1, the sidewall current rises faster
with temperature than the area current, and it carries most of a cell's
junction at 125 C. The hand calculation described below gives the current for
each unit of nwell, at any corner and without gmin, as listed below.

.. list-table::
   :header-rows: 1

   * - Temp (C)
     - Area (pA/um2)
     - Perimeter (pA/um)
   * - -40
     - 4.60e-12
     - 1.82e-12
   * - 27
     - 2.65e-6
     - 3.00e-6
   * - 125
     - 0.3131
     - 0.8921

The test junction_of_every_cell_from_three_starts
(characterise/tests/junction.rs) takes each catalogue cell's nwell from its
generator, merges it and measures its area and perimeter. It then places one
instance of the model for each cell between ground and VPWR of the corner and
runs an operating point at -40, 27 and 125 C with gmin 1e-18 S, in one deck
for each of tt, ss and ff. The nwell reaches 0.33 um past both sides of a cell
and above the row, so a lone cell counts that overhang. The drawn nwell of
each cell alone and its junction current, the greatest over tt, ss and ff, are
listed below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Width (um)
     - Nwell area (um2)
     - Nwell perimeter (um)
     - -40 C (pA)
     - 27 C (pA)
     - 125 C (pA)
   * - asterpad__inv_1
     - 1.44
     - 5.838
     - 9.76
     - 3.6e-6
     - 4.83e-5
     - 10.53
   * - asterpad__buf_2
     - 3.36
     - 11.176
     - 13.60
     - 3.6e-6
     - 7.40e-5
     - 15.63
   * - asterpad__tie_1
     - 1.44
     - 5.838
     - 9.76
     - 3.6e-6
     - 4.83e-5
     - 10.53
   * - asterpad__dff_1
     - 11.04
     - 32.526
     - 28.96
     - 3.6e-6
     - 1.77e-4
     - 36.02
   * - asterpad__tap_1
     - 0.48
     - 3.169
     - 7.84
     - 3.6e-6
     - 3.55e-5
     - 7.986
   * - asterpad__fill_1
     - 0.48
     - 3.169
     - 7.84
     - 3.6e-6
     - 3.55e-5
     - 7.986
   * - asterpad__fill_2
     - 0.96
     - 4.504
     - 8.80
     - 3.6e-6
     - 4.19e-5
     - 9.260
   * - asterpad__fill_4
     - 1.92
     - 7.172
     - 10.72
     - 3.6e-6
     - 5.48e-5
     - 11.81
   * - asterpad__fill_8
     - 3.84
     - 12.510
     - 14.56
     - 3.6e-6
     - 8.04e-5
     - 16.91

The model's reverse current saturates within a few kT/q, so VPWR changes only
gmin's share. At 125 C the three corners agree to four digits. At 27 C they
differ by gmin's share alone, and at -40 C every figure is gmin's own current,
1e-18 S times VPWR, while the model puts the junction of inv_1 there at
4.5e-11 pA. The tap and the fill cells, which section 4 does not simulate, draw
this junction current too.

The junction at 125 C is set beside the off current of section 4 in the table
below.

.. list-table::
   :header-rows: 1

   * - Cell
     - Corner
     - Off, section 4 (pA)
     - Junction (pA)
     - Junction over off
   * - asterpad__inv_1
     - tt
     - 343.2
     - 10.53
     - 3.1 %
   * - asterpad__inv_1
     - ss
     - 122.7
     - 10.53
     - 8.6 %
   * - asterpad__inv_1
     - ff
     - 975.6
     - 10.53
     - 1.1 %
   * - asterpad__buf_2
     - tt
     - 693.4
     - 15.63
     - 2.3 %
   * - asterpad__buf_2
     - ss
     - 243.9
     - 15.63
     - 6.4 %
   * - asterpad__buf_2
     - ff
     - 1988
     - 15.63
     - 0.79 %
   * - asterpad__tie_1
     - tt, ss, ff
     - < 0.0001
     - 10.53
     - the whole current
   * - asterpad__dff_1
     - tt
     - 2039
     - 36.02
     - 1.8 %
   * - asterpad__dff_1
     - ss
     - 714.2
     - 36.02
     - 5.0 %
   * - asterpad__dff_1
     - ff
     - 5933
     - 36.02
     - 0.61 %

The share is largest at ss, where the off current is least. Against the sleep
current it is larger again, up to 12 % for buf_2 at ss (129.6 pA). At 27 C the
junction is below 0.01 % of the off current of inv_1, buf_2 and dff_1, and the
tie cell's junction of 4.8e-5 pA lies below the 1e-4 pA that section 4
resolves.

Abutted cells share their nwell, so a row's junction is less than the sum of
its cells' figures. The nine cells abutted in catalogue order (24.96 um) hold
71.22 um2 and 56.80 um of nwell against 85.90 um2 and 111.84 um summed, and
draw 72.97 pA at 125 C against 126.7 pA summed. Rows that share VPWR merge
their nwells as well. The sum of the lone cells' figures therefore bounds any
row or block of these cells, but not nwell that a block draws beyond its
cells.

The figures are compared with a hand calculation from the model's parameters
(junction_matches_the_hand_calculation). It takes is = js area + jsw
perimeter, each term with its own temperature law, and adds gmin times VPWR.
For inv_1 at tt and 125 C it gives 10.534 pA against 10.534 pA from ngspice,
and every figure of the table lies within a relative 2e-6 of its hand value.
The test allows 2 %, which catches a factor of 2, a temperature taken in C or
an area in nm2. Each deck is shown to load its own corner by a probe diode at
1 V, whose capacitance at ss and ff is 1.1333 and 0.8622 times that at tt, the
ratio of the kit's sw_nw_pw_cj. The nwell of every cell in the built GDS
equals that of its generator, and no extracted netlist holds a junction.

7 Runs
======

The figures of section 2 were printed by `signoff sim signoff/asterpad.toml
reference` and by `ngspice -b -n benches/reference.sp`, those of the hand
calculation by `cargo test --release -p study --test second_estimate`, and
those of sections 4 and 5 by `make leakage`, on the commit that added this
report. The deck check's cases are the tests of study/tests/cases.rs, and the
fault is run by `signoff run signoff/asterpad.toml` in CI. The figures of
section 6 were printed by `cargo test --release -p characterise --test junction
-- --nocapture` on commit c61fb53, where all 18 of its tests passed.
