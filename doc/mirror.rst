Ratioed current mirror
======================

The ``mirror`` generator draws a reference device and one or more outputs of sg13_lv_nmos or sg13_lv_pmos, built from equal unit devices that share one gate line and one source. The ratio list gives the units of the reference first, then of each output, so ``[1, 4]`` is a 1:4 mirror and ``[1, 1, 2, 4]`` has three outputs. The filter's bias generator and the op-amp tails take their currents from such mirrors.

Layout
------

All units sit in one row of one SG13_dev PCell core, in one orientation, and are wired by the same row drawer as the pair (``porvane/primitives/rows.py``):

* A unit is ``fingers`` fingers that share their drains (S D S ... S), so every finger has one source and its own drain and neighbouring units share a source column.
* The row is mirror-symmetric about its centre. The occurrences of each group are spread evenly over the left half and repeated in reverse order on the right, so every group has its centroid at the centre of the row. A group with an odd unit count puts one unit at the centre. When two or more groups have odd counts, every unit is split into two halves of ``fingers / 2`` fingers, which then need an even count each (``fingers`` a multiple of 4).
* For 1:4 with two fingers per unit the row reads D D 1 1 1 1 0 0 1 1 1 1 D D (D a dummy finger, 0 the reference, 1 the output).
* ``dummies`` dummy units sit at each end. Their gates and both diffusions are on S, and their body is on B.
* Gates run up to the gate line G on Metal2 above the row. Diffusion columns run down to the source line (Metal2, doubled on Metal3 over the core) and to one drain line per group on Metal2 below the row. Every line spans the whole row.
* With ``diode = true`` (the default), a Metal3 strap at the left end joins the reference's drain line to the gate line, and the reference drain is the port G. With ``diode = false`` it is the port D0, for a mirror whose gate comes from elsewhere.
* A body tie ring surrounds the cell, as in the pair.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - metal
     - function
   * - D1 ... Dn
     - Metal2
     - output drains, in the order of the ratio list
   * - D0
     - Metal2
     - reference drain, only with ``diode = false``
   * - G
     - Metal2
     - common gate, and the reference drain with ``diode = true``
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
   * - device, w, l
     - as for the pair
     - as for the pair
   * - fingers
     - fingers of one unit
     - odd or under two, not a multiple of 4 when two groups have odd unit counts, or a row (dummies included) over the kit's 100 fingers
   * - ratio
     - whole units of the reference, then of each output
     - fewer than two entries, or an entry that is not a positive whole number (a ratio whose units overfill the row is refused by fingers)
   * - dummies
     - dummy units at each end of the row
     - under one
   * - diode
     - reference drain tied to the gates in the cell
     - not true or false

Like every primitive, a mirror may be at most 1 mm on a side. The kit's 100 fingers keep its row short and its drain lines few, so only a long l can take it past that bound, and the refusal names l. A row of 100 fingers (ratio 2:46, two fingers to a unit, w 0.5 um, diode) reaches 1 mm at l = 9.585 um and is refused there, while l = 9.58 um is built (``tests/test_bounds.py``). That cell, 999.96 um long, passed drc, lvs and pex in the scratch signoff run of cells at the bounds that the pair datasheet describes under Bounds. The side is computed before any core is made, from the extent that the row drawer will take.

Cells and figures
-----------------

The figures below come from the ``signoff run signoff/primitives.toml`` that ``.ci/run`` made on a clean clone of main on 2026-12-23, on the cells of ``cells/primitives.toml``, extracted with resistance and capacitance (``parasitics = "rc"``). The ratio error is the mirror bench's ``ratio_error_pct`` at each locked corner (typical, slow_hot, fast_cold). The limit of the mirror_ratio_error row is 1 %.

.. list-table::
   :header-rows: 1

   * - cell
     - device
     - w, l (um)
     - fingers per unit
     - ratio
     - row (dummies at the ends)
     - area (um2)
     - wiring (fF)
     - ratio error (%)
   * - mirror_n1x4
     - nmos
     - 2.0, 0.5
     - 2
     - 1:4, diode
     - 1 1 0 1 1
     - 122.1
     - 15.8
     - 0.068, 0.059, 0.080
   * - mirror_p1x1x2x4
     - pmos
     - 2.0, 0.5
     - 4 (halves of 2)
     - 1:1:2:4, diode
     - 3 2 3 0 1 3 2 3 3 2 3 1 0 3 2 3
     - 365.8
     - 59.7
     - 0.028, 0.025, 0.032
   * - mirror_n2x3_gate
     - nmos
     - 1.0, 1.0
     - 2
     - 2:3, gate brought out
     - 0 1 1 1 0
     - 142.2
     - 19.1
     - 0.048, 0.041, 0.059

The bench runs the mirrors at 25 uA (mirror_n1x4 and mirror_p1x1x2x4) and 20 uA (mirror_n2x3_gate) into the reference.

The residual error follows the end effect of PR1 in the design review. The source columns next to the end dummies carry the current of one finger, and every other source column carries that of two, so the end fingers are slightly stronger. In mirror_n1x4 the outer units are the output's, and its output reads 0.068 % high at the typical corner. In mirror_n2x3_gate they are the reference's, and its output reads 0.048 % low. These signs come from a copy of the bench that prints the signed error, run with ngspice on the extracted netlists of the same signoff run, at the typical corner only. The copy is not kept.

Ratio bench
-----------

The bench (``benches/mirror.sp``) feeds each reference from an ideal current source and holds every output at the reference's drain voltage with a voltage-controlled source, so the ratio error contains no channel-length modulation. Zero-volt sources measure every current. The bench prints ``ratio_error_pct`` once for each mirror, the largest of abs(I_out / I_ref / design ratio - 1) over its outputs, in percent. The sources exist only in the bench. For mirror_n2x3_gate the bench ties D0 to G.

The bench then moves every output drain 100 mV further from its rail (up for NMOS, down for PMOS) and prints the signed error of each output as ``ratio_error_100mv_pct``. Our own stretch row mirror_output_drift in ``signoff/primitives.toml`` records it at every corner. It has no limit and gates nothing.

The figures were compared once with a hand calculation (``tests/test_mirror_bench.py``). Mirrors made of a resistor and current-controlled sources of known gain replace the cells. A gain of 4.08 for a 1:4 output reads 2.000 %, a gain of 1.485 for a 2:3 output reads 1.000 %, and errors of 3 %, 1 % and 0.5 % on three outputs read 3.000 % with the worst first, last or in the middle. An error of -3 % beside one of +2 % reads 3.000 %. The shifted figure of such stand-ins keeps its sign (a gain of 3.92 on 1:4 reads -2.000 %). On the schematic netlists, whose units are identical, each mirror reads under 0.001 %, and the shifted figure of the 1:4 output lies within 10 % of the first-order estimate of 100 mV times gds / ids, read from the output device at the unshifted point.

Output drift
------------

The table below lists ``ratio_error_100mv_pct`` from the same CI run, for each output at typical, slow_hot and fast_cold.

.. list-table::
   :header-rows: 1

   * - cell
     - output
     - error with the drain 100 mV further from its rail (%)
   * - mirror_n1x4
     - D1
     - 5.31, 4.78, 5.89
   * - mirror_p1x1x2x4
     - D1, D2, D3
     - 1.18, 1.01, 1.46 (the three outputs agree within 0.02)
   * - mirror_n2x3_gate
     - D1
     - 3.47, 3.04, 4.03

An NMOS output at l = 0.5 um moves about 5 % for each 100 mV between its drain and the reference's drain, and at l = 1.0 um about 3.5 %. The PMOS mirror at l = 0.5 um moves about 1.2 %. Against the 1 % of the mirror_ratio_error row, an NMOS output at these sizes and currents must therefore stay within about 20 mV of the reference's drain. A circuit that takes a ratioed NMOS current needs either a drain held near the reference's drain (for example by a replica leg or a servo) or a longer unit, and its own bench must show the error at its real drain voltages.
