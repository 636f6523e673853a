Guard ring
==========

The ``guard_ring`` generator draws one continuous tie ring around a guarded box: ptap in the substrate, or ntap inside an NWell ring of its own. Each op-amp will sit in a substrate ring, and a PMOS pair can be fenced from the NMOS around it in the same way.

Layout
------

The ring is four overlapping side boxes, with the corners owned by the bottom and top sides. Diffusion, contacts and Metal1 run all the way round, so a wire can cross the ring only on Metal2 or higher.

* Diffusion (Activ) and Metal1 have the ring's width. A substrate ring carries pSD 40 nm beyond its diffusion. An NWell ring lies in an NWell ring that encloses its diffusion by NW.e on both edges, so the guarded box stays outside the well.
* Contacts fill every side. The left and right sides keep one contact space (Cnt.b) clear of the corner arrays, so two sides never bring contacts closer than the rule at a corner, whatever the ring's length. A side wide enough for more than four rows and four columns of contacts takes the array space Cnt.b1.
* The ring's port is a Metal1 pin at the centre of its bottom side.

The guarded box is given in one of two ways:

* ``inner``: a box in the cell's coordinates, left empty for whatever the caller places in it. A composite cell such as the op-amp draws its own ring this way through ``guard_ring.draw_ring``.
* ``around``: a cell listed earlier in the same parameter file. It is placed at the origin, and its extent, widened to the 5 nm grid, is the guarded box. Every port of that cell is then brought out across the ring: a straight strap from its pin to 0.5 um past the ring's outermost layer, on the pin's own metal or the lowest free metal above it (Metal2 at least, with a via stack on the pin), towards the nearest edge whose path keeps 0.3 um from other metal of the guarded cell and from the straps already drawn. A strap is as wide as its pin, but no wider than 30 um, the widest metal that needs no slit (Slt.c, read from the kit's DRC rule file): from a wider pin it starts on the middle 30 um. A ring around a tuned resistor array with 31 um bars drew straps 30.96 by 33 um before this bound, and failed Slt.c.M2. Pins nearest an edge are routed first. The new pin sits at the outer end of the strap. A port that no straight route on Metal2 to Metal5 can take out is refused with its name.

The netlist places the guarded cell as one instance and adds the ring's net as a port. When the ring's net is a port of the guarded cell (a substrate ring around an NMOS pair is the pair's own body), the ring adds no port and that port is not routed out, because the ring's pin already carries it.

Substrate ring around a cell
----------------------------

A substrate ring shares the substrate with every substrate device and ptap tie of the guarded cell, so LVS sees them as one net. The generator reads that net from the guarded cell's netlist: the body of each sg13_lv_nmos, the third node of each rppd, and the same nodes of every cell it places, through that cell's ports. A PMOS body is its NWell and does not count. A substrate ring records its own net as a tie to the substrate in its netlist, so a ring around a ring sees it too. An NMOS pair or mirror therefore gives its body B, a resistor array gives VSS, and a substrate ring gives its own net. The ring's net defaults to that net, and any other net is refused. Around a cell with no substrate device (a PMOS pair) the default stays VSS. An NWell ring lies in an NWell of its own and keeps VDD or the given net.

The ring's pSD must also keep the pSD space (pSD.b, 0.31 um) from the guarded cell's own pSD. The generator measures how far the cell's pSD is set back from the nearest edge of the guarded box, over every shape of the cell and its subcells, and needs a clearance of at least pSD.b plus the ring's pSD margin, less that setback, rounded up to the grid. The ring's pSD margin is pSD.c1 plus two grid steps (40 nm). An NMOS pair or mirror has its own tie ring's pSD as its outermost layer, so the setback is zero and the least clearance is 0.35 um. The pSD of pair_p8 lies 1.21 um inside the cell's extent, which its NWell sets, so the floor in the parameter table below (0.24 um, NW.f) holds there. The cell's extent is known only once it is drawn, so this bound is checked when the ring is drawn. The refusal still names ``clearance``, and the build writes no cell file.

Filling the gap between the two pSD regions would let the ring come as close as the other rules allow. A fill is correct only where the cell's pSD runs along the whole edge of its box, and elsewhere it can bring pSD near NMOS diffusion or leave a notch. The generator therefore keeps the space and refuses a smaller clearance.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - metal
     - function
   * - ``net`` (unless given, the guarded cell's substrate net or else VSS for ptap, and VDD for ntap)
     - Metal1
     - the ring
   * - every port of the guarded cell (``around`` only)
     - the pin's metal, Metal2 at least
     - strap from the guarded cell's pin to outside the ring

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - meaning
     - refused when
   * - kind
     - ptap (substrate) or ntap (NWell)
     - any other word
   * - width
     - width of the diffusion, contacts and Metal1, um
     - off the 5 nm grid, under 0.30 um (one contact with its Activ enclosure, Cnt.a plus twice Cnt.c), over 30 um, the widest Metal1 that needs no slit (Slt.c, read from the kit's DRC rule file), or a tap area over 5000 um2
   * - clearance
     - space from the guarded box to the ring's diffusion, um (default 1.0)
     - off the grid, or under what keeps the ring clean against any layer but pSD drawn up to the box's edge: 0.24 um for ptap (NW.f), 0.86 um for ntap (NW.e plus NW.b), and at least the Metal1 space that the ring's width calls for (M1.e, M1.f). A ptap ring around a cell is also refused under the least clearance from the cell's own pSD (0.35 um around an NMOS pair, see above). Around an inner box the generator cannot see the caller's pSD, so the caller must keep that pSD the same space from the ring.
   * - inner
     - guarded box x0, y0, x1, y1, um
     - not four numbers on the grid, an empty box, given together with ``around`` (or neither given), or a ring over 1 mm on a side
   * - around
     - a cell of the same parameter file to place and guard
     - not a cell listed before the ring, or a ring over 1 mm on a side
   * - net
     - the ring's net
     - not a name, or, for a ptap ring around a cell, not that cell's substrate net

A refused set names its parameter, and the build writes no file for any cell. A route that cannot be drawn also stops the build before any file is written.

Two bounds are checked from the parameters before any core is made or file written. No side of the ring may exceed 1 mm, the bound that every primitive shares. Around a cell, the side is taken from the estimate of the cell's extent that its own generator made in the same build, plus the routes' 0.5 um past the ring. The ring's tap area may not exceed 5000 um2, because contacts fill its diffusion at about 7.7 per um2. A 2 um ring around a 621 um square has exactly 5000 um2 and made a GDS of 2.2 MB. It passed drc, as did a ptap and an ntap ring 1 mm long, in the scratch signoff run of cells at the bounds that the pair datasheet describes under Bounds. Their lvs failed only because a ring around a box holds no device (see Cells and figures). Either bound names width, or clearance, when its least value alone would bring the ring within, else inner or around.

Cells and figures
-----------------

LVS needs a device to compare, and signoff's lvs refuses a schematic that holds none. A ring around an empty box is therefore built and checked only in the tests (``tests/test_guard_ring.py``), and every parameter set in ``cells/primitives.toml`` guards a pair from the earlier step. The figures of the first three rows come from the ``signoff run signoff/primitives.toml`` that ``.ci/run`` made on a clean clone of main on 2026-12-23, at the commit that added the generator. The row of ring_ptap_pair_n4, a ring at the least clearance around an NMOS pair, comes from the ``signoff run signoff/primitives.toml`` that ``.ci/run`` made on a clean clone of main at commit 8aa008d, which gave the first three rows the same figures. Area is signoff's ``area_um2`` and wiring its ``wiring_fF``, from the extraction with resistance and capacitance.

.. list-table::
   :header-rows: 1

   * - cell
     - kind, net
     - width, clearance (um)
     - guards
     - area (um2)
     - wiring (fF)
   * - ring_ptap_pair_p8
     - ptap, VSS
     - 0.5, 1.0
     - pair_p8 (PMOS in its NWell)
     - 230.6
     - 23.8
   * - ring_ntap_pair_n4
     - ntap, VDD
     - 0.36, 1.0
     - pair_n4 (NMOS)
     - 177.7
     - 18.8
   * - ring_ptap_pair_n8_2row
     - ptap, B
     - 2.0, 0.5
     - pair_n8_2row (NMOS, the ring is its body)
     - 372.8
     - 37.1
   * - ring_ptap_pair_n4
     - ptap, B (the default)
     - 0.36, 0.35
     - pair_n4 (NMOS, the ring is its body)
     - 134.9
     - 14.4

All four pass signoff's drc, lvs and pex in the primitives configuration, in those CI runs. The wide ring of ring_ptap_pair_n8_2row holds five contact rows, so it exercises the array space in the kit's deck.

Ring check
----------

``porvane.checks.ring_closed`` reads the GDS with klayout.db and judges the ring on Activ and on Metal1 separately. On each layer it merges every shape of the cell and its subcells and keeps the pieces that reach outside the guarded box (shapes wholly inside it belong to the guarded devices). Those pieces must be exactly one polygon with exactly one hole, and that hole must contain the guarded box. For a ring drawn around a cell, the guarded box is the extent of that cell's one instance. The check returns its findings, and an empty list passes. A missing or unreadable file, a missing cell, a missing guarded instance or a layer with no shape raises an error, so it can never pass.

``python -m porvane.checks rings build/gds`` runs the check on every ``guard_ring`` of ``cells/primitives.toml`` and exits non-zero on any finding or error, and also when the file lists no ring. ``make checks`` runs it after the build, and ``make test`` runs that target.

The tests (``tests/test_ring_closed.py``) cover a closed ring, rings cut by one grid step on a straight side and at a corner, diffusion cut under closed metal and the reverse, a bridge that makes two holes, a second piece outside the box, guarded boxes that reach into the ring, lie beside it or hold it, and the missing, garbled, wrong-cell and missing-layer inputs.

Cut-ring fault
--------------

``tests/faults/ring_cut.patch`` starts the left side of every ring one grid step (5 nm) above the bottom side. The ``ring_cut`` fault of ``signoff/primitives.toml`` applies it to a copy, rebuilds the cells and runs the ring check, which must print ``ring is not closed``. The same run reported the fault caught, with each of the three rings cut on both Activ and Metal1.
