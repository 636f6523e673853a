Common-centroid MOS pair
========================

The ``pair`` generator draws two matched devices, A and B, of sg13_lv_nmos or sg13_lv_pmos with a common source. It is the input pair, level-shift follower pair and load pair of the op-amp.

Layout
------

All fingers of one row sit in one SG13_dev PCell core, so the diffusion is shared along the row. The core is placed as it is, and the generator assigns each finger and each diffusion column to a net by its own routing:

* Each letter of the pattern is a group of an even number of fingers that share their drains (S D S ... S). Adjacent groups share a source column, so every finger has one source and its own drain.
* One dummy finger (or more, with ``dummies``) sits at each end of every row. Its gate and both diffusions are on S, and its body is on B, so it carries no current and LVS drops it as a shorted device.
* Gate fingers run up to poly heads with one contact each. Metal1 stubs take them to the gate lines GA and GB on Metal2 above the row.
* Diffusion columns run down on Metal1 to the source line (0.9 um of Metal2, doubled on Metal3 over the core) and to the drain lines DA and DB on Metal2 below the row. Every line spans the whole row, so A and B see the same strap length.
* The source port sits at the centre of the source line. DA, DB, GA and GB have their ports at the left end of their lines.
* A two-row pattern repeats the row below in the same orientation. The source lines are joined by a Metal3 strap at the centre, and the other four nets by Metal3 straps at both ends.
* A body tie ring surrounds the cell: ptap in the substrate for NMOS, ntap inside the cell's NWell for PMOS.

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
     - common source, and every terminal of the dummies
   * - B
     - Metal1
     - body: the substrate tie (NMOS) or the well (PMOS)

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
     - off the 5 nm grid, or under 0.30 um (one contact with its Activ enclosure, Cnt.a plus twice Cnt.c)
   * - l
     - gate length, um
     - off the 5 nm grid, or under the kit minimum (0.13 um)
   * - fingers
     - fingers of each device
     - under one, or not a split into even groups, one per letter of A in the pattern
   * - pattern
     - rows of A and B split by ``/``, for example ``ABBA`` or ``ABBA/BAAB``
     - another letter, rows of unequal length, or unequal counts of A and B
   * - dummies
     - dummy fingers at each end of a row
     - under one

A refused set names its parameter, and the build writes no file for any cell.

Cells and figures
-----------------

The figures below come from the ``signoff run signoff/primitives.toml`` that ``.ci/run`` made on a clean clone of main on 2026-12-23, on the cells of ``cells/primitives.toml``, extracted with resistance and capacitance (``parasitics = "rc"``). Offset is the pair bench's ``offset_mv`` at each locked corner (typical, slow_hot, fast_cold). The limit of the pair_offset row is 0.5 mV.

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - w, l (um)
     - fingers
     - pattern
     - area (um2)
     - wiring (fF)
     - offset (mV)
   * - pair_n4
     - nmos
     - 2.0, 0.5
     - 4
     - ABBA
     - 92.0
     - 13.0
     - 0.069, 0.070, 0.069
   * - pair_p8
     - pmos
     - 2.0, 0.3
     - 8
     - ABBA
     - 132.1
     - 21.0
     - 0.023, 0.023, 0.023
   * - pair_n8_2row
     - nmos
     - 1.5, 0.2
     - 8
     - ABBA/BAAB
     - 188.5
     - 34.2
     - 0.0002, 0.0002, 0.0002
   * - pair_n8_abbabaab
     - nmos
     - 2.0, 0.5
     - 8
     - ABBABAAB
     - 149.0
     - 23.0
     - 0.0035, 0.0035, 0.0035

Offset bench
------------

The bench (``benches/pair.sp``) holds each pair with an ideal tail current and two equal load resistors, and a servo of two controlled sources drives the gates apart around a fixed common mode until the drain voltages are equal. The gate difference that the servo needs is the input offset, and the bench prints its magnitude in mV. These sources exist only in the bench.

The figure was compared once with a hand calculation. On the schematic netlists, where A and B are identical, a 1 mV source in series with gate A reads 1.000 mV, 1 mV on A against 0.4 mV on B reads 0.600 mV, and 1 mV on gate B alone reads 1.000 mV (``tests/test_pair_bench.py``).

End fingers in one row
----------------------

The source columns next to the end dummies carry the current of one finger, and every other source column carries that of two. The two end fingers therefore see a smaller voltage drop in their source columns than the inner ones. In ABBA both end fingers belong to A, so A is slightly stronger, which gives the 0.07 mV of pair_n4. With eight fingers per device the same ABBA row gave 0.019 mV at the typical corner (``signoff sim`` of the pair bench on a scratch configuration with the sizes of pair_n8_abbabaab in ABBA, not kept in the repository). The pattern ABBABAAB puts one A and one B finger at the ends and gives 0.0035 mV, and the two-row ABBA/BAAB, whose ends are A in one row and B in the other, gives 0.0002 mV.

Before the source line was fed at its centre and doubled on Metal3, a 0.3 um Metal2 source line with its port at the left end gave 0.13 mV in pair_n4 (the first ``signoff run signoff/primitives.toml`` of this step, before the source line was changed).

For the lowest systematic offset in one row, use a pattern with one finger group of each device at the ends, such as ABBABAAB.
