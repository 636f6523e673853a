Common-centroid MIM capacitor array
===================================

The ``cap_array`` generator builds the filter's integrating capacitors from equal cap_cmim units, the kit's MIM capacitor between Metal5 (bottom plate) and the MIM top plate under TopMetal1. The units of every group are placed in common centroid on one grid, a ring of dummy units surrounds the grid, and every group is wired to its own two ports through the same kind of route. A biquad's C1 or C2 is one array of two equal groups, its P and N halves interleaved. In the filter the bottom plate should face the op-amp output and the top plate the virtual ground, because the bottom plate carries most of the parasitic capacitance to the substrate.

Placement
---------

A grid of ``columns`` columns holds every matched unit, and its rows are the total units over the columns. Each place of the grid's lower half is paired with the place mirrored through the grid's centre, and both go to one group, so every group's centroid is the grid's centre exactly. The lower half is taken in a snake (left to right, then right to left), and the groups take turns by their share of the pairs, so each group spreads over the whole grid. Two equal groups on an even grid come out as a checkerboard. A group with an odd count owns the centre place, so only one group may be odd.

Placement of the three sets (top row first):

.. code-block:: text

   cap_pn_8 (8:8)     cap_2x3x4 (2:3:4)    cap_4x4x8 (4:4:8)
   B A B A            B A C                C B A C C B A C
   A B A B            C B C                C A B C C A B C
   B A B A            C A B
   A B A B

Layout
------

* Every unit is one SG13_dev cmim core (``w``, ``l``), placed unedited. Its MIM is w by l, its Metal5 bottom plate reaches 0.6 um past the MIM, and its TopMetal1 top plate sits over the MIM's Vmim cuts. Rows are 0.8 um apart between Metal5 plates.
* Right of each column of the grid runs a channel of vertical Metal3 lines, 0.4 um wide on a 1 um pitch: one line for each group's bottom plate, one VSS shield line, then one line for each group's top plate. Every channel carries every line, whichever groups its column holds, so the wiring is the same for every group.
* Each matched unit joins its bottom plate to its group's bottom line by a Metal5 tab along the plate's lower edge, with Via4, a Metal4 pad and Via3 down to the line. Its top plate joins its group's top line by a TopMetal1 tab (1.64 um wide) along the plate's upper edge, with TopVia1, a Metal5 pad, Via4, a Metal4 pad and Via3. Every unit of every group has the same two tabs.
* The column pitch keeps TopMetal1's 1.64 um space between the last top tab and the next column's top plate.
* Below the array, one horizontal Metal2 trunk for each net joins that net's lines from every channel through Via2, tops above the VSS trunk and bottoms below it. Each trunk runs left past the array to its pin.
* The dummy units form ``dummies`` rings around the grid. Every dummy's Metal5 and TopMetal1 plates are joined to its dummy neighbours' plates by bridges of both metals, and TopVia1 cuts in the bridges, at least 0.6 um from any MIM, tie the two plates together. A bridge between two columns spans the channel, which is 4.12 um plus 2 um for each group wide, so a bridge as tall as a plate over 30 um would be metal wider than the kit allows without slits (Slt.c). Such a bridge is cut to 30 um, centred on the MIM. One bridge of 30 um ties the plates as well as a taller one, and plates up to 28.8 um are bridged over their whole height, as before. The VSS shield lines meet the dummy rows' Metal5 above and below the grid through a via stack, so both plates of every dummy are on VSS.
* The array has no substrate tie of its own. VSS is a metal net, which the filter ties to its ground.

The VSS shield line between the bottom lines and the top lines takes the coupling that would otherwise join one group's top plate to another group's bottom plate. Such a coupling works against the sense of the capacitors: in a fully differential integrator it subtracts from the integrating capacitance. Without the shield, the line of one group's bottom plate ran beside the line of another group's top plate in every channel (design review, CA1).

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - metal
     - function
   * - TA, TB, ...
     - Metal2
     - top plate of group A, B, ..., Z, AA, AB, ... (the virtual-ground side)
   * - BA, BB, ...
     - Metal2
     - bottom plate of group A, B, ..., Z, AA, AB, ... (the op-amp-output side)
   * - VSS
     - Metal2
     - every plate of the dummy units and the shield lines

The subcircuit's ports come in the order TA BA TB BB ... VSS. Groups past the 26th are lettered as spreadsheet columns are, so every port is a plain name and stays distinct from the others when case does not count, as LVS reads them. Before this, group 27 and on were lettered with the characters that follow Z and then in lower case, and an array of 33 groups named a port twice.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - refused when
   * - w, l
     - unit MIM width and length (um)
     - off the 5 nm grid, under the kit's cmim minimum of 1.14 um, under 2.4 um, over the kit's maximum, or a unit area over the kit's largest MIM of 5625 um2
   * - groups
     - units of each group, for example [8, 8] or [2, 3, 4]
     - fewer than two groups, a group of no unit, a count that is not whole, or more than one group of odd count
   * - columns
     - columns of the matched grid
     - under one, or not dividing the total of units
   * - dummies
     - rings of dummy units around the grid
     - under one, or a total MIM area, dummies included, over the kit's 174,800 um2 (MIM.gR, read from the kit's DRC rule file)

Under 2.4 um the kit's core has one Vmim cut across that side, and its TopMetal1 plate is then 1.26 um wide, under TopMetal1's minimum width of 1.64 um. Two cuts need 2 x 0.36 + 2 x 0.42 + 0.84 um, which is 2.4 um. A set at 2.4 um square and a set at 75 um square (the kit's largest MIM area) passed signoff's drc and lvs in a scratch configuration while the generator was written.

Bounds
~~~~~~

An array holds at most 1024 units, dummies included, and no side of the cell may exceed 1 mm, the bound that every primitive shares. The filter's integrating capacitors of 150 to 400 fF a half take 8 to 24 units of 4 to 5 um in two groups, 64 places or fewer with one ring of dummies. An array of exactly 1024 units of 2.4 um (two groups of 450 in 30 columns and one ring) made a GDS of 0.74 MB and passed drc, lvs and pex in a scratch signoff run in 8 s of check time. Both bounds are checked from the parameters before any core is made or file written. The column and row pitches follow from the parameters alone, the column pitch taking the core's top plate at the most it reaches past its MIM (60 nm), so the extent computed before drawing is the drawn cell's (``tests/test_cap_array.py``). A count past the bound names dummies where one ring would bring it within, and groups otherwise. The MIM of every unit, dummies included, may not exceed the kit's total of 174,800 um2. A refusal names dummies, l or w, the first whose least value would bring the array within it, and groups otherwise. An array of exactly 174,800 um2 (w 60.8, l 71.875, groups [8, 10], 3 columns) passed drc, lvs and pex alone in a scratch signoff run made for the repair. signoff's drc adds up the MIM of every cell that one run judges, so arrays that each pass can still fail MIM.gR together. The three shipped arrays hold about 2,600 um2 in all. A side past the bound names w or l where one column or one row is already too long, and columns otherwise.

Cells and figures
-----------------

The figures below come from the ``signoff run signoff/primitives.toml`` that ``.ci/run`` made on a clean clone of main at commit 8aa008d on 2026-12-23, on the cells of ``cells/primitives.toml``, extracted with resistance and capacitance (``parasitics = "rc"``). Each entry of three gives typical, slow_hot and fast_cold. The limit of the cap_ratio_error row is 1 %.

.. list-table::
   :header-rows: 1

   * - cell
     - unit w, l (um)
     - groups
     - grid (with dummies)
     - area (um2)
     - wiring (fF)
     - ratio error (%)
     - unit with wiring (fF)
     - coupling to other groups (%)
   * - cap_pn_8
     - 5.0, 5.0
     - 8 8
     - 4 x 4 (6 x 6)
     - 3373.8
     - 186.0
     - 0.115, 0.104, 0.127
     - 38.91, 42.67, 35.15
     - 0.65, 0.59, 0.72
   * - cap_2x3x4
     - 4.0, 4.0
     - 2 3 4
     - 3 x 3 (5 x 5)
     - 2279.5
     - 142.5
     - 0.160, 0.146, 0.177
     - 25.19, 27.59, 22.78
     - 2.37, 2.16, 2.62
   * - cap_4x4x8
     - 6.0, 3.0
     - 4 4 8
     - 8 x 2 (12 x 6)
     - 6775.4
     - 388.2
     - 0.234, 0.213, 0.258
     - 28.28, 30.99, 25.58
     - 1.56, 1.43, 1.73

The cap_cmim model gives 38.30, 24.64 and 27.72 fF for the three units at typical (1.5 fF/um2 of area and 40 aF/um of edge). The wiring adds 0.61, 0.55 and 0.56 fF to each unit of group A, 1.6 %, 2.2 % and 2.0 %. Every unit has the same tabs and pads, and no run splits this figure by source. The ratio error is largest in cap_4x4x8, where the 8-unit group C reads 0.23 % above twice group A at typical (226.78 against 2 x 113.13 fF in the run log). Its units meet in pairs at the middle and at the ends of each row. We read the excess as the coupling between a unit's top plate and the bottom plate of a neighbour of its own group, which no run separates.

The coupling from one group's bottom plate to the other groups' top plates is 0.6 to 2.6 % of the group's own capacitance. It is largest in the smallest group (group A of cap_2x3x4, two units). With the channel lines shielded, we read it as the coupling between the plate edges of neighbouring units of different groups, which no run separates. In the filter it subtracts from the integrating capacitance of both halves alike.

Caps bench
----------

The bench (``benches/caps.sp``) holds every plate of each array on a source at 0.25 V. For one group at a time it puts an AC amplitude of 1 V on that group's bottom-plate source and runs one AC point at 10 MHz. The group's capacitance is the imaginary part of the current into its top-plate source over 2 pi x 10 MHz, so only the capacitance between its own two plates counts, its wiring included, and capacitance to VSS or to the substrate does not. The bench prints three figures for each array:

* ``ratio_error_pct``: the largest of abs((C_g / C_A) / (units_g / units_A) - 1) over the groups, in percent. It is judged by the cap_ratio_error row, at most 1 % at every corner.
* ``unit_ff``: group A's capacitance over its units, in fF. Our own stretch row cap_unit records it.
* ``cross_pct``: for each group, the current into every other group's top plate over its own, the largest in percent. Our own stretch row cap_cross records it.

The figures were compared with stand-ins and a hand calculation (``tests/test_caps_bench.py``). Arrays of ideal capacitors of 20 fF a unit replace the cells. A group 0.5 % high reads 0.500 %. Errors of 3 % and 1 % on two groups read 3.000 % in both orders, and -3 % beside +2 % reads 3.000 % in both orders. Capacitors of 5 and 50 fF from top plates to VSS leave the error at zero. A coupling of 1 fF from group A's bottom plate to group B's top plate reads 2.5 % of A's 40 fF, whichever coupling of the array is the larger. On the schematic netlists each unit reads within 4 % of the hand calculation from the kit's 1.5 fF/um2 and the unit's area (37.5, 24.0 and 27.0 fF for the three sets). The model's edge term of 40 aF/um of perimeter is the difference.

Checks
------

* ``python -m porvane.checks dummies build/gds`` reads every MIM of each array with klayout.db and names the net of its top plate (the TopMetal1 that Vmim joins to it) and of its bottom plate (the Metal5 under it) from the top cell's own labels. Every plate must be on a labelled net, a unit with a plate on VSS must have both plates on VSS, and a unit with both plates on one net that is not VSS fails.
* ``python -m porvane.checks centroids build/gds`` groups the matched units by their two nets and requires the MIM-area centroids of every two groups to lie within one grid step (5 nm) of each other.

Both report a missing file, an unreadable file, a missing cell and a missing MIM, Vmim, Metal5 or TopMetal1 layer as a failure. Their tests (``tests/test_caps_tied.py``, ``tests/test_caps_centroid.py``, ``tests/test_cap_inputs.py``) use small synthetic arrays whose units are subcells with labels of their own, so that a plate joined only by a subcell's label reads as floating.

Not done
--------

* Mismatch of the units was not simulated. The row is systematic.
* Channels take most of the area. The column pitch of cap_pn_8 is 13.125 um for a 6.2 um plate, and cap_4x4x8, with two rings of dummies, holds 288 um2 of matched MIM in 6775 um2. Two columns facing one channel would halve the channels. Nothing in the filter needs that yet.
* The placement does not weigh how many neighbours of its own group each unit has. We read that as the cause of the 0.23 % of cap_4x4x8 (see the figures above), and a placement that spreads the large group more evenly may lower it. It was not tried.
