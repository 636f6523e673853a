Common-centroid MOS pair
========================

The ``pair`` generator draws two matched devices, A and B, of sg13_lv_nmos or sg13_lv_pmos. By default they have a common source and share one body. It is the input pair, level-shift follower pair and load pair of the op-amp.

Two options serve the op-amp's other pairs. With ``sources = "split"`` the sources of A and B are separate ports (SA and SB), as the degenerated input pair needs. With ``wells = "split"`` a PMOS pair with split sources puts A and B in NWells of their own (BA and BB), as the level-shift followers with their bulk tied to their own source need.

Layout
------

With common sources, all fingers of one row sit in one SG13_dev PCell core, so the diffusion is shared along the row. The core is placed as it is, and the generator assigns each finger and each diffusion column to a net by its own routing:

* Each letter of the pattern is a group of an even number of fingers that share their drains (S D S ... S). Adjacent groups share a source column, so every finger has one source and its own drain.
* One dummy finger (or more, with ``dummies``) sits at each end of every row. Its gate and both diffusions are on S, and its body is on B, so it carries no current and LVS drops it as a shorted device.
* Gate fingers run up to poly heads with one contact each. Metal1 stubs take them to the gate lines GA and GB on Metal2 above the row.
* Diffusion columns run down on Metal1 to the source line (0.9 um of Metal2, doubled on Metal3 over the core) and to the drain lines DA and DB on Metal2 below the row. Every line spans the whole row, so A and B see the same strap length.
* The source port sits at the centre of the source line. DA, DB, GA and GB have their ports at the left end of their lines.
* A two-row pattern repeats the row below in the same orientation. The source lines are joined by a Metal3 strap at the centre, and the other four nets by Metal3 straps at both ends.
* A body tie ring surrounds the cell: ptap in the substrate for NMOS, ntap inside the cell's NWell for PMOS.

Split sources
~~~~~~~~~~~~~

A shared diffusion would join SA and SB, and so short a degeneration resistor placed between them. With split sources the diffusion is broken wherever the pattern changes letter:

* Each run of one letter in a row (A, BB and A in ABBA) is its own diffusion island, drawn as its own placed core. Islands of different lengths use different cores.
* In a shared body, neighbouring islands are placed with their Activ exactly Act.b (0.21 um) apart.
* Every island has its own dummy fingers at both ends (``dummies`` of them). Their gates and diffusions are on the island's own source, and their body is on the island's body.
* The source lines SA and SB (each 0.9 um of Metal2, doubled on Metal3 over the cores) run below the row above the drain lines, and each has its port at its centre. Like every other line, each spans the whole row.
* In two rows, SA and SB are joined between the rows by Metal3 straps at both ends, like the drains and gates, because a strap at the centre would cross the other source's Metal3.

The islands follow the pattern's groups in order. Each island adds its own dummies and a gap, so a pattern keeps its common centroid only if its islands balance as well. ABBA, ABBABAAB and ABBA/BAAB do, and the generator refuses a pattern that does not (see Common centroid below). The centroid check passed on pair_n4_split and on split-source cells of the other two patterns, built in a scratch folder while this option was written.

Split wells
~~~~~~~~~~~

Split wells are drawn for sg13_lv_pmos with split sources only:

* Every island sits in an NWell of its own. The NWell of an A island is on net BA, and that of a B island on BB.
* Each NWell has an ntap strap at both ends of its island, 0.21 um from the island's Activ (Act.b, which also keeps the strap pSD.d1 clear of the core's pSD). The strap is 0.36 um wide and as high as the fingers, or at least 0.34 um high for Act.d. Each strap drops on Metal1 to the well's own line on Metal2 below the drain lines.
* The NWell encloses each strap by NW.e (0.24 um), and neighbouring NWells are NW.b1 (1.8 um) apart, the kit's spacing for wells of different nets.
* There is no body tie ring and no B port.

Common centroid
~~~~~~~~~~~~~~~

The generator refuses a pattern whose A and B centroids do not coincide, naming ``pattern``. It reads the centroids from the pattern alone, before anything is drawn. Every letter is a group of equal fingers, so each letter's place along its row and the row's place in the stack stand for its fingers, and the mean place of the A letters must equal that of the B letters on both axes. With split sources, every change of letter in a row also breaks the diffusion, which adds the same length to the row at each break, and a row with fewer breaks is centred on the widest. The mean number of breaks before the A letters must then equal that before the B letters too.

* AB is refused. Drawn anyway, it fails the centroid check by 1020 nm with two sg13_lv_nmos fingers for each device (l 0.13 um) and by 3060 nm with six sg13_lv_pmos fingers.
* AB/BA, ABBA, ABBA/BAAB and ABBABAAB are accepted with common and with split sources, and their cells pass the centroid check.
* ABAB/ABAB/BBAA is accepted with common sources. With split sources it is refused, because its third row has two islands where the others have four. Drawn anyway, its centroids lie 510 nm apart.

These cases are in ``tests/test_pair.py``, which draws the refused sets with the refusal switched off and reads them with the centroid check.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - metal
     - function
   * - DA, DB
     - Metal2
     - drains of A and B
   * - GA, GB
     - Metal2
     - gates of A and B
   * - S
     - Metal3 (over the Metal2 line)
     - common source, and every terminal of the dummies (common sources only)
   * - SA, SB
     - Metal3 (over the Metal2 lines)
     - sources of A and B, and every terminal of the dummies in A's and B's islands (split sources only)
   * - B
     - Metal1
     - body: the substrate tie (NMOS) or the well (PMOS), on the ring (shared wells only)
   * - BA, BB
     - Metal2
     - NWells of A's and B's islands (split wells only)

The subcircuit's ports are DA, DB, GA, GB, then S or SA and SB, then B or BA and BB.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - refused when
   * - device
     - sg13_lv_nmos or sg13_lv_pmos
     - any other name
   * - w
     - width of one finger, um
     - off the 5 nm grid, under 0.30 um (one contact with its Activ enclosure, Cnt.a plus twice Cnt.c), over the kit maximum (10 um), or rows over 1 mm high
   * - l
     - gate length, um
     - off the 5 nm grid, under the kit minimum (0.13 um), over the kit maximum (10 um), or rows over 1 mm long
   * - fingers
     - fingers of each device
     - under one, not a split into even groups, one per letter of A in the pattern, an island over the kit's 100 fingers, or more than 1000 fingers in the cell
   * - pattern
     - rows of A and B split by ``/``, for example ``ABBA`` or ``ABBA/BAAB``
     - another letter, rows of unequal length, unequal counts of A and B, no common centroid, more than 1000 fingers in the cell, or rows over 1 mm long
   * - dummies
     - dummy fingers at each end of a row, or of each island with split sources
     - under one, or more than 1000 fingers in the cell
   * - sources
     - ``common`` (the default) or ``split``
     - any other value
   * - wells
     - ``shared`` (the default) or ``split``
     - any other value, ``split`` on sg13_lv_nmos, or ``split`` with common sources

A refused set names its parameter, and the build writes no file for any cell.

Bounds
~~~~~~

Two bounds keep every pair within what the filter can use and what signoff can hold in memory. A pair holds at most 1000 fingers, dummies included, which is ten full rows of the kit's 100 fingers, or 490 fingers for each device. No pair of the op-amp comes near that. No side of the cell may exceed 1 mm, the bound that every primitive shares (the filter's whole core is about 500 um on a side).

Both are checked from the parameters before any core is made or file written. The side is the extent that the row drawer will take, computed from the finger counts of every island and the lines of every row. On every cell of ``cells/primitives.toml`` and on thirteen more sets in ``tests/test_bounds.py`` it is never under the drawn cell and at most 1.1 um over it. A count past its bound names fingers, dummies or pattern, the first whose least value (two fingers to a letter, one dummy at each end) would bring the count within. Rows too long name l, or the pattern when the least l would not do. Rows too high name w, because within 1000 fingers no pattern reaches 900 um at the least w.

Ten rows of 100 fingers (sg13_lv_nmos, w 2 um, l 0.13 um) made a GDS of 0.77 MB, and 166 rows of six fingers (sg13_lv_pmos, w 0.3 um) one of 1.2 MB. These two, a row of 100 fingers of l 9.59 um (999.6 um long) and 69 rows of ABBA with w 10 um (995.3 um high, against 1009.7 um with a 70th row) passed drc, lvs and pex in a ``signoff run --only drc,lvs,pex`` of a scratch configuration of eleven cells at the bounds of every generator. The cells were built in a scratch folder while the bounds were written, and neither they nor the configuration are kept. Its pex took 454 s for the eleven cells.

Cells and figures
-----------------

The figures below come from the ``signoff run signoff/primitives.toml`` that ``.ci/run`` made on a clean clone of main at commit 0e5ad3a on 2026-12-23, the first CI run with pair_n4_split and pair_p4_wells. It gave the same figures for the first four cells as the CI runs before it. Every cell is from ``cells/primitives.toml``, extracted with resistance and capacitance (``parasitics = "rc"``). Offset is the pair bench's ``offset_mv`` at each locked corner (typical, slow_hot, fast_cold). The limit of the pair_offset row is 0.5 mV.

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - w, l (um)
     - fingers
     - pattern
     - sources, wells
     - area (um2)
     - wiring (fF)
     - offset (mV)
   * - pair_n4
     - nmos
     - 2.0, 0.5
     - 4
     - ABBA
     - common, shared
     - 92.0
     - 13.0
     - 0.069, 0.070, 0.069
   * - pair_p8
     - pmos
     - 2.0, 0.3
     - 8
     - ABBA
     - common, shared
     - 132.1
     - 21.0
     - 0.023, 0.023, 0.023
   * - pair_n8_2row
     - nmos
     - 1.5, 0.2
     - 8
     - ABBA/BAAB
     - common, shared
     - 188.5
     - 34.2
     - 0.0002, 0.0002, 0.0002
   * - pair_n8_abbabaab
     - nmos
     - 2.0, 0.5
     - 8
     - ABBABAAB
     - common, shared
     - 149.0
     - 23.0
     - 0.0035, 0.0035, 0.0035
   * - pair_n4_split
     - nmos
     - 2.0, 0.5
     - 4
     - ABBA
     - split, shared
     - 147.9
     - 24.2
     - 0.077, 0.077, 0.076
   * - pair_p4_wells
     - pmos
     - 2.0, 0.3
     - 4
     - ABBA
     - split, split
     - 160.5
     - 38.8
     - 0.072, 0.073, 0.072

Offset bench
------------

The bench (``benches/pair.sp``) holds each pair with an ideal tail current and two equal load resistors, and a servo of two controlled sources drives the gates apart around a fixed common mode until the drain voltages are equal. The gate difference that the servo needs is the input offset, and the bench prints its magnitude in mV. These sources exist only in the bench.

A pair with split sources has SA and SB tied to one ideal tail through two equal 2 kohm resistors, so a difference between the layout's two source paths shows as offset. The split-well pair has BA tied to SA and BB to SB, as in a follower.

.. list-table::
   :header-rows: 1

   * - cell
     - tail
     - loads
     - gate common mode
   * - pair_n4, pair_n8_abbabaab
     - 100 uA
     - 4 kohm to VDD
     - 0.75 V
   * - pair_n8_2row
     - 200 uA
     - 2 kohm to VDD
     - 0.75 V
   * - pair_p8
     - 200 uA
     - 2 kohm to ground
     - 0.35 V
   * - pair_n4_split
     - 100 uA through 2 kohm on each source
     - 4 kohm to VDD
     - 0.8 V
   * - pair_p4_wells
     - 100 uA through 2 kohm on each source
     - 4 kohm to ground
     - 0.35 V

The figure was compared once with a hand calculation. On the schematic netlists, where A and B are identical, a 1 mV source in series with gate A reads 1.000 mV, 1 mV on A against 0.4 mV on B reads 0.600 mV, and 1 mV on gate B alone reads 1.000 mV (``tests/test_pair_bench.py``). On pair_n4_split and pair_p4_wells a 1 mV source on gate A reads 0.999 mV, because the degeneration lowers the servo's loop gain.

End fingers in one row
----------------------

The source columns next to the end dummies carry the current of one finger, and every other source column carries that of two. The two end fingers therefore see a smaller voltage drop in their source columns than the inner ones. In ABBA both end fingers belong to A, so A is slightly stronger, which gives the 0.07 mV of pair_n4. With eight fingers per device the same ABBA row gave 0.019 mV at the typical corner (``signoff sim`` of the pair bench on a scratch configuration with the sizes of pair_n8_abbabaab in ABBA, not kept in the repository). The pattern ABBABAAB puts one A and one B finger at the ends and gives 0.0035 mV, and the two-row ABBA/BAAB, whose ends are A in one row and B in the other, gives 0.0002 mV.

Before the source line was fed at its centre and doubled on Metal3, a 0.3 um Metal2 source line with its port at the left end gave 0.13 mV in pair_n4 (the first ``signoff run signoff/primitives.toml`` of this step, before the source line was changed).

For the lowest systematic offset in one row, use a pattern with one finger group of each device at the ends, such as ABBABAAB.
