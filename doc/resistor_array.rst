Unit rppd resistor array
========================

The ``resistor_array`` generator builds the filter's resistors from equal unit bars of rppd, the kit's silicide-blocked p+ poly resistor. A fixed resistor (R1 and R2 of a biquad) is one leg of units in series between A and B. A tuned resistor (R3 and R4) is a set of parallel legs, one for each tuning code, joined at A and each ending in its own NMOS switch to B. In the filter A meets the op-amp's virtual ground and B the other op-amp's output, so the switches sit near the output common mode, where a gate at VDD gives them about 0.9 V of drive. An unselected leg hangs from the virtual ground and only adds its capacitance there. No tap of an unselected leg sits along the selected one.

Design series
-------------

Leg k holds round(first x step^k) units in series, so its design ratio to the first leg is a ratio of whole numbers. The tuning code steps R3 by r^2 and R4 by r, with r of about 1.07, which keeps Q (which goes as R4 / sqrt(R3)) while f0 moves by r per code. The two tuned sets of ``cells/primitives.toml`` follow that rule.

.. list-table::
   :header-rows: 1

   * - cell
     - first, step
     - units of legs 0 to 7
     - steps between legs (%)
   * - res_r3_8leg
     - 20, 1.1455
     - 20 23 26 30 34 39 45 52
     - 15.0 13.0 15.4 13.3 14.7 15.4 15.6
   * - res_r4_8leg
     - 28, 1.0703
     - 28 30 32 34 37 39 42 45
     - 7.1 6.7 6.3 8.8 5.4 7.7 7.1

Every leg is within half a unit of first x step^k. The R4 ratio of each leg divided by the square root of the R3 ratio of the same leg stays within 1.5 % of one, so Q holds to that figure over the codes. A finer series needs more units: holding every step of the R4 series within 1 point of 7 % takes about 400 units, against 287 here (a count of the series' roundings for first legs of 10 to 44 units, in a scratch script that is not kept).

Layout
------

* Every unit is one SG13_dev rppd core (``w``, ``l``, no bends), placed unedited, with its current running vertically. Bars sit side by side at a pitch of w + 0.4 um. One rectangle of pSD and one of EXTBlock cover the whole field, because the cores' own shapes of those layers stop short of their neighbours and leave notches under the kit's 0.31 um spacing.
* Each leg has a row of its own. Every row holds as many positions as the longest leg, with ``dummies`` dummy bars added at each end. A leg sits at the right end of its row, and dummy bars fill the positions to its left. Every unit of every leg therefore has a bar on both sides, and the field is a rectangle.
* Neighbouring units of a leg are joined on Metal1 between their heads, at the bottom and the top in turn.
* The first unit's top head of every leg goes up to Metal2 through Via1 and runs right, over the end dummies and the ring, to the bus A.
* The last unit's head carries the leg's own port T<k> on Metal2. From it a Metal2 line runs left out of the ring to a 0.7 um Metal3 strap, with two Via2 cuts at each end, down to the leg's drain line in the switch row. The port sits on the head so that the bench reads each leg between its resistor terminals.
* The heads of all dummy bars of a row are joined on Metal1 and run to the ptap ring on both sides, which is VSS. The bars' own bulk terminal is the substrate, also VSS.
* The switches are drawn by the row drawer of the pair and the mirror, in one row of one sg13_lv_nmos core below the bars. Switch k has its fingers side by side, its drains on the line T<k> and its sources on B. Its finger count is switch_fingers x first / units_k, rounded to an even number and at least 2, so every switch is close to the same share of its leg's resistance. One dummy finger at each end has gate, source and drain on B. The gate lines G<k> run on Metal2 above the row, and the source line is B, doubled on Metal3 over the core. The switch row has its own ptap ring, joined to the bars' ring by a Metal1 bridge.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - metal
     - function
   * - A
     - Metal2
     - the joined end of every leg (the virtual-ground side)
   * - B
     - Metal2 (fixed) or Metal3 (tuned)
     - the far end of a fixed resistor, or the common source of the switches (the op-amp-output side)
   * - T0 ... Tn-1
     - Metal2
     - each leg's own end, between the leg and its switch (tuned only)
   * - G0 ... Gn-1
     - Metal2
     - switch gates, one for each code (tuned only)
   * - VSS
     - Metal1
     - ptap rings, every terminal of the dummy bars, the rppd bulk and the switches' body

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - refused when
   * - w, l
     - unit bar width and length (um)
     - off the 5 nm grid, under the kit's rppd minimum of 0.5 um, over its maximum, or a cell over 1 mm on a side
   * - first, legs, step
     - units of the first leg, number of legs, design ratio of each leg to the one before
     - first or legs under one, step under one or no finite number, two neighbouring legs rounding to the same count, more than 2000 bars in the array, or rows over 1 mm long
   * - switch_w, switch_l
     - switch finger width and length (um); switch_w = 0 draws no switches (a fixed resistor)
     - as for a pair's w and l; no switch width with more than one leg
   * - switch_fingers
     - fingers of the first leg's switch
     - odd, under two, given without a switch width, or a switch row over the kit's 100 fingers
   * - dummies
     - dummy bars at each end of every row
     - under one, or more than 2000 bars in the array

Bounds
~~~~~~

Two bounds keep every array within what the filter can use and what signoff can hold in memory. An array holds at most 2000 bars, dummies included, and no side of the cell may exceed 1 mm, the bound that every primitive shares. The filter's tuned arrays are 8 legs of about 20 to 100 units, so at most 8 x 102 = 816 bars and about 260 um long with 2 um bars (258 um for legs of 72 to 100 units), and res_r3_8leg holds 432 bars in 142.3 um by 31.6 um. The whole filter core is about 500 um on a side.

Both bounds are checked from the parameters before any leg is counted out, any core is made or any file written. The bar count needs only the longest leg, round(first x step^(legs - 1)), and a step whose power overflows is refused as too many units to count. The side is the extent of the bars, their ring and bus, and the switch row with its straps, which on every array of ``cells/primitives.toml`` and of ``tests/test_bounds.py`` is never under the drawn cell and at most 0.1 um over it.

A count past its bound names the first of step, dummies, first and legs whose least value would bring it within. The least values keep every leg longer than the one before: a step that puts the legs one unit apart, one dummy at each end, a first leg of one unit, so legs of 1 to legs units. A row too long names w, or the parameter behind its positions by the same rule when the least w would not do, or switch_l when the switch row alone is too long. A cell too high names l.

The third review's set (w 3.21 um, l 0.515 um, first 28, 16 legs at a step of 1.7, switches of 8 fingers of 1.825 um by 0.145 um) had a longest leg of 80148 units and 1282400 bars. It is now refused naming step. An array of exactly 2000 bars (8 legs of 200 to 248 units of 2 um by 0.5 um, with switches) made a GDS of 0.56 MB. A fixed resistor of one 331.565 um bar, 999.995 um long with its dummies and ring, made one of 0.48 MB, and one of a 996.78 um bar, 1 mm high, one of 0.38 MB. All three passed drc, lvs and pex in the scratch signoff run of cells at the bounds that the pair datasheet describes under Bounds.

Cells and figures
-----------------

The figures below come from the ``signoff run signoff/primitives.toml`` that ``.ci/run`` made on a clean clone of main at commit 0e5ad3a on 2026-12-23, on the cells of ``cells/primitives.toml``, extracted with resistance and capacitance (``parasitics = "rc"``). Each entry gives typical, slow_hot and fast_cold. The limit of the resistor_ratio_error row is 1 %.

.. list-table::
   :header-rows: 1

   * - cell
     - unit w, l (um)
     - legs (units)
     - switch fingers (w 2 um, l 0.13 um)
     - rows x positions
     - area (um2)
     - ratio error (%)
     - first leg (ohm)
     - largest switch and route (ohm)
   * - res_fixed_5
     - 1.0, 1.0
     - 1 (5)
     - none
     - 1 x 7
     - 58.3
     - (one leg)
     - 1653, 1781, 1533
     - (none)
   * - res_r3_8leg
     - 2.0, 0.5
     - 8 (20 to 52)
     - 8 6 6 6 4 4 4 4
     - 8 x 54
     - 4494.5
     - 0.077, 0.073, 0.081
     - 2024, 2136, 1923
     - 181, 209, 162
   * - res_r4_8leg
     - 2.0, 0.5
     - 8 (28 to 45)
     - 8 8 8 6 6 6 6 4
     - 8 x 47
     - 3963.9
     - 0.0094, 0.0089, 0.0099
     - 2832, 2988, 2690
     - 171, 198, 152

The extracted legs of res_r3_8leg fit units x 101.08 ohm plus about 2.8 ohm (a straight-line fit at typical), which we read as the wiring between the pin A and each leg's first head, common to every leg in kind. A constant resistance in series with every leg lowers the ratio of a long leg to the first one, so the error is larger in the R3 set, whose longest leg is 2.6 times the first, than in the R4 set (1.6 times). The wiring was not separated from the bars in a run of its own.

Each leg's resistance and the resistance from its last head through its switch to B, at typical, from the run logs of the same run:

.. list-table::
   :header-rows: 1

   * - leg
     - res_r3_8leg leg (ohm)
     - switch and route (ohm)
     - share (%)
     - res_r4_8leg leg (ohm)
     - switch and route (ohm)
     - share (%)
   * - 0
     - 2024.2
     - 116.3
     - 5.7
     - 2832.2
     - 106.0
     - 3.7
   * - 1
     - 2327.6
     - 138.8
     - 6.0
     - 3034.6
     - 104.7
     - 3.5
   * - 2
     - 2631.0
     - 136.8
     - 5.2
     - 3237.0
     - 103.4
     - 3.2
   * - 3
     - 3035.4
     - 134.2
     - 4.4
     - 3439.4
     - 127.0
     - 3.7
   * - 4
     - 3439.8
     - 181.2
     - 5.3
     - 3742.8
     - 125.3
     - 3.3
   * - 5
     - 3945.2
     - 177.8
     - 4.5
     - 3945.2
     - 124.5
     - 3.2
   * - 6
     - 4551.5
     - 173.8
     - 3.8
     - 4248.6
     - 123.1
     - 2.9
   * - 7
     - 5258.9
     - 169.0
     - 3.2
     - 4552.0
     - 170.6
     - 3.7

The switch and its route add 2.9 to 6.0 % to each leg, and the share differs between legs by up to 2.8 points in the R3 set and 0.8 points in the R4 set. The even finger counts of the switches cannot follow the legs' conductance closely, and the route from the leg's last head to its switch adds about 35 to 55 ohm. That figure is the resistance of the extracted wiring alone, from each T port to its switch's drain, computed from the extracted netlist of an earlier signoff run of the same layout by a scratch script that is not kept. The effective R3 steps (leg and switch) are 15.2, 12.2, 14.5, 14.2, 13.9, 14.6 and 14.9 % against the design's 15.0 to 15.6 %. This is kept in the design review as RA1, to be weighed when the filter sizes its R3 and R4 arrays. The code picker works on the extracted filter, so it sees the effective steps.

Resistors bench
---------------

The bench (``benches/resistors.sp``) holds A of each tuned array at 0.25 V with every switch off, and drives 10 uA into one leg's port T<k> at a time. It reads that leg's resistance as (V(T<k>) - V(A)) / 10 uA, so the other legs carry no current and the shared wiring at A carries only the leg under test. It prints ``ratio_error_pct``, the largest of abs((R_k / R_0) / (units_k / units_0) - 1) over the legs, in percent, once for each tuned array. A second instance of each array has A left on a 1 Gohm bench resistor and B at 0.25 V, turns on one switch at a time with its gate at VDD, and reads (V(T<k>) - V(B)) / 10 uA. It prints ``switch_ohm``, the largest over the switches. It also prints ``leg_ohm``, the fixed resistor's resistance and each tuned array's first leg. Our own stretch rows resistor_switch_on and resistor_first_leg in ``signoff/primitives.toml`` record the last two at every corner. They have no limit and gate nothing.

The deck sets ``.option klu``. In a scratch run on the extracted arrays, one operating point of one array took 5.1 s with the default solver and 0.5 s with KLU, and the whole deck ran in about 32 s with KLU. On the schematic netlists both solvers give the same figures to 1e-6 (``tests/test_resistors_bench.py``).

The figures were compared with stand-ins and a hand calculation (``tests/test_resistors_bench.py``). Arrays of ideal resistors of 100 ohm a unit, with switches made of behavioural current sources of known on-resistance, replace the cells. A leg 0.5 % high reads 0.500 %. Errors of 3 %, 1 % and 0.5 % on three legs read 3.000 % with the worst first, last or in the middle. An error of -3 % beside one of +2 % reads 3.000 % in both orders. A first leg 1 % high moves every ratio by 1 / 1.01 - 1. Switches of 20 to 90 ohm read 90 ohm whichever leg holds the largest. On the schematic netlists the first legs read within 5 % of the hand calculation from the kit's sheet resistance of 260 ohm/sq and end resistance of 35 ohm um per head: units x (260 x l / w + 2 x 35 / w), which is 1650, 2000 and 2800 ohm for the three sets.

Checks
------

* ``python -m porvane.checks orientation build/gds`` reads every PolyRes body of each array with klayout.db and finds the way its current runs from the edges where its poly heads touch it. Every body must run the same way. A body that runs against the majority fails, and with no majority every body fails. A body whose heads touch more than one pair of opposite sides has no direction and fails.
* ``python -m porvane.checks dummies build/gds`` reads the bars of each array and names each head's net from the top cell's labels. A bar with a head on VSS is a dummy and must have both heads on VSS. Bars joined head to head form chains, and a chain that reaches no labelled net floats, so each of its bars fails. For a tuned array the same command checks the switch row's fingers as it does a pair's, with VSS and B as rails.

The fault turned_unit (``tests/faults/turned_unit.patch``) places the middle bar of the top row of every array turned by a quarter turn, and signoff's faults check requires the orientation command to fail on it with "runs horizontal".

Both checks report a missing file, an unreadable file, a missing cell and a missing PolyRes, GatPoly, Cont or Metal1 layer as a failure. Their tests (``tests/test_unit_orientation.py``, ``tests/test_bars_tied.py``) use small synthetic arrays and the three built cells, one of them with one unit turned by 90 degrees.

Not done
--------

* Mismatch of the units was not simulated. The row is systematic.
* The tuned sets are long and flat (res_r3_8leg is 142.3 um by 31.6 um as built), and dummy bars are 163 of the R3 set's 432 bars. Two legs of complementary length in one row would need about 300 bars for the same set. Nothing in the filter needs that yet.
