Shielded differential route
===========================

The ``diff_route`` generator draws a P and an N line side by side along a path, with a shield on every side but the top: a VSS shield line beside each of them on the same metal, and a VSS shield plane under the whole bundle on a lower metal. In the filter it carries the input from the input pins to biquad 1, where an unshielded line beside a clock or a code line would couple into the signal. RC extraction never shows a shield whose strap to VSS is open, because the shield then floats and still reads as a capacitance to a net, so every shield is proven tied by a geometric check, ``shield_tied`` (design review, DR7).

Layout
------

* The path is the centreline of the bundle: its two ends and its corners, in order, each run along x or along y and each corner a right angle.
* Across the bundle, left to right as the path runs: a shield line, P, N, a shield line, all of ``width`` on ``metal``, ``spacing`` apart. Each line follows the path at its own offset, so at a corner the lines keep their spacing and the outer ones are longer. Every run of a line is one box that reaches half the width past each corner, so two runs overlap in a square at the corner. The lines end flush at the path's ends.
* Under the whole bundle, from the outer edge of one shield line to the outer edge of the other, a plane on ``shield_metal``. Where the plane is more than one metal below, each shield line has a wall of the same width under it on every metal between.
* Each shield line is tied to the plane by ties: on every level from the plane up, one or more cuts of that level in a length of the line that holds a cut with its endcaps (0.29 um). Along every shield line the ties stand at most ``tie_pitch`` apart, measured along the line and across its corners. On each run the first and the last are flush with the clear part of the run, and each keeps the line's width plus a cut's space (0.22 um) from a corner point (design review, DF1). A run with room for one tie and less than 1 um more holds one tie, centred (DF2).
* No cut lies under P or N. The cell holds no device and no substrate tie: VSS is a metal net that the cell above ties to its ground.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - where
   * - P
     - a pin shape of ``metal`` at both ends of the P line
   * - N
     - a pin shape of ``metal`` at both ends of the N line
   * - VSS
     - one pin shape of ``metal`` at the start of the left shield line

The subcircuit is ``.subckt NAME P N VSS`` with no device. Two ends of one line carry one port, so P and N are each labelled twice. The shield has one pin only, so that a shield line that the cell itself does not tie reads as untied in the cell.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - parameter
     - default
     - meaning and bounds
   * - path
     -
     - um, 2 to 32 points on the 5 nm grid, each run along x or y, each corner a right angle. A run must be long enough that its innermost shield line, shortened at its corners, holds a tie clear of them. A path of one run must also be at least as long as the width, for the pins at its ends, and long enough for lines of that width to hold the metal's least area (0.144 um2, so 0.72 um for 0.2 um lines). Runs that do not meet at a corner keep their bundles apart by the spacing and by the space that their planes' metals need between shapes as wide as the bundle. No side of the cell may exceed 1 mm.
   * - metal
     - Metal3
     - Metal2 to Metal5
   * - shield_metal
     - Metal2
     - any metal below ``metal``
   * - width
     - 0.4
     - um, on a 10 nm step, at least each metal's least width from the plane up and a cut's side with its enclosure across the line on every level (0.2 um, and 0.21 um with Via1)
   * - spacing
     - 0.4
     - um, on a 10 nm step, at least the metal's least space beside lines of that width: 0.21 um, and 0.24 um beside lines wider than 0.39 um on a run over 1 um
   * - tie_pitch
     - 5.0
     - um, 1 to 10, the most between two neighbouring ties along a shield line, across its corners too. On a bent path it must be at least twice the corner clearance (the width plus 0.22 um) plus a tie (0.29 um) plus 1 um and a grid step: 2.135 um for 0.2 um lines, 2.535 um for 0.4 um lines and 5.735 um for 2 um lines (design review, DF6)

The width and the spacing take a 10 nm step because the lines' edges fall at half a width and at half a pitch from the centreline. The plane spans four widths and three spacings, and metal wider than 30 um needs slits (Slt.c, read from the kit's DRC rule file), so a bundle wider than 30 um is refused. The refusal names spacing, or width where the least spacing would still leave the bundle too wide. A bundle of exactly 30 um (0.42 um lines 9.44 um apart) passed drc and pex on a straight path, a bent path and planes on Metal1 and Metal4 in a scratch signoff run made for the repair. A set outside any bound is refused with the parameter named, before any file is written.

Turns and length
~~~~~~~~~~~~~~~~

At a left turn (as the path runs) the lines left of the centreline get shorter and those right of it longer: a line at offset d changes by -2d. P runs half a pitch left of the centreline and N half a pitch right, so P is shorter than N by two pitches at each left turn and longer by two pitches at each right turn. A path with as many left turns as right turns keeps P and N of one length. route_bends (left, right, right, left) and route_long (left, right) do. route_narrow (right, left, right) has P 0.82 um longer than N (81.91 against 81.09 um, computed from the generator's line offsets), against 81.5 um of path. The generator does not refuse an unequal path. Its imbalance is for the cell that places it to weigh.

Cells and figures
-----------------

.. list-table::
   :header-rows: 1

   * - cell
     - path (um)
     - metal over plane
     - width, spacing (um)
     - tie pitch (um)
   * - route_straight
     - 40 straight
     - Metal3 over Metal2
     - 0.4, 0.4
     - 5
   * - route_bends
     - 115 of centreline (75 from end to end), four corners, 20 um up and back down
     - Metal3 over Metal1, with a Metal2 wall
     - 0.4, 0.4
     - 4
   * - route_long
     - 550, two corners
     - Metal4 over Metal3
     - 0.6, 0.5
     - 5
   * - route_narrow
     - 81.5, three corners
     - Metal3 over Metal2
     - 0.2, 0.21
     - 2.5

The figures below come from the ``signoff run signoff/primitives.toml`` that ``.ci/run`` made on a clean clone of main at commit 6fa2619 on 2026-12-23 (an earlier run in the main work tree at e3920df gave the same values to every digit), on the cells of ``cells/primitives.toml`` extracted by signoff's pex. Magic extracts the routes with capacitance only (design review, DF4), and from one table at every corner, so typical, slow_hot and fast_cold read the same to every digit.

.. list-table::
   :header-rows: 1

   * - cell
     - C_P (fF)
     - C_N (fF)
     - C_PN (fF)
     - fF/um of path
     - C_PN / C_P
     - R per line, by hand (ohm)
   * - route_straight
     - 10.72
     - 10.72
     - 4.19
     - 0.268
     - 39.1 %
     - 9
   * - route_bends
     - 27.16
     - 27.16
     - 11.87
     - 0.236
     - 43.7 %
     - 25
   * - route_long
     - 151.59
     - 151.59
     - 54.38
     - 0.276
     - 35.9 %
     - 81
   * - route_narrow
     - 38.63
     - 38.24
     - 17.92
     - 0.474
     - 46.4 %
     - 36

C_P is the whole capacitance of P with N and VSS held, C_PN the part of it to N. The three stretch rows of our own, which have no limit, read the worst over the routes: route_cap 0.474 fF/um and route_coupling 46.4 %, both from route_narrow, whose lines are 0.2 um wide at 0.21 um, and route_imbalance 1.01 %, also from route_narrow. In the filter C_PN loads the input differentially and C_P to VSS in common mode. The imbalance of route_narrow is its turns: its P is 81.91 um long and its N 81.09 um, 1.006 % of their mean, against 1.012 % read. The others turn as often left as right and read 0.

The resistance column is a hand calculation, not a run: 88 mohm per square (the kit's Magic extraction file, typical, Metal2 to Metal5) times the length of the line over its width, P's length for route_narrow.

Routes bench
~~~~~~~~~~~~

The bench (``benches/routes.sp``) holds P and N on sources at 0.25 V and VSS at ground. It puts an AC amplitude of 1 V on P's source alone and runs one point at 10 MHz: C_P is the imaginary part of the current in P's source over 2 pi x 10 MHz, and C_PN that in N's source. Then it drives N alone for C_N. It prints cap_ff_per_um (the larger of C_P and C_N over the centreline's length), imbalance_pct (abs(C_P - C_N) over their mean) and coupling_pct (C_PN over C_P), each the worst over the routes, and fails the run with no figure where a route reads under 1 aF, as the schematic netlists do.

The bench was compared with stand-ins and a hand calculation (``tests/test_routes_bench.py``). Routes of ideal capacitors in place of the cells read their values; a line 10 % larger on P or on N sets the figure either way round; the worst route is read as the shortest and as the longest; a stray from P to VSS adds to C_P only and one from P to N to C_PN too; a missing route, the schematic netlists and wrong ports void the run. By hand from the nominal part of the kit's Magic extraction table, a 0.4 um Metal3 line over a Metal2 plane with grounded neighbours 0.4 um away has 26.9 aF/um of area, 99.1 aF/um of fringe to the plane on its two edges and 212.3 aF/um of sidewall to the neighbours (37.679 aF/um over the spacing less 0.045 um, on each side): 0.338 fF/um with the whole fringe, and 0.239 fF/um with the fringe shielded. route_straight reads 0.268 fF/um in the run above, between the two, and its C_PN of 0.105 fF/um is within 2 % of the 0.106 fF/um of sidewall to one neighbour.

Checks
------

``python -m porvane.checks shields build/gds`` runs ``porvane.checks.shield_tied`` on every route of ``cells/primitives.toml`` in ``make checks``. It takes a cell, the name of the route cell placed in it at any depth (or the cell itself) and the two metals that must hold shapes, the route's and its plane's:

* The route cell's own P and N labels tell its lines from its shields: every piece of its metals that is on neither P nor N is a shield shape. A route cell with no P or no N label cannot be checked, and the check fails.
* The nets of the cell under check are then traced from that cell's own labels alone, through every cut from Metal1 up. Labels inside a subcell, the route's own VSS label among them, are left out, because a route's shield label would otherwise name a shield whose strap to VSS is cut.
* Every shield shape of every placement of the route must lie on the net of the cell's own VSS pin. A shield shape on another net or on no labelled net is a finding, with its metal and a point inside it in the cell's um.
* Every label of the cell must name one net, and no two labels may share one. On a route as the cell under check, this is the net trace that stands in for signoff's lvs, which refuses a cell with no device (design review, DF3): P, N and VSS must each be one net, and none may be joined to another.

A missing or unreadable file, a missing cell or route cell, a cell that places no route, and a missing shape on either required metal make the check fail. The tests (``tests/test_shield_tied.py``) cover a tied straight route and a tied bent one, a route with one shield line's cuts taken out, a bent route whose wall is cut too, a route inside a wrapper both placed and turned, the DR7 case (a wrapper with its own VSS pin on the tied line and the route's own VSS label on the cut line, which fails), a wrapper with no VSS pin, two placements of which one is joined to nothing, a shield on another labelled net, a P line opened, a P line joined to a shield, and each input that cannot be checked.

The fault open_route_shield (``tests/faults/open_route_shield.patch``) takes every tie off the right shield line of every route. signoff's faults check builds the cells with the patch applied and runs the shields command, which must fail with "is not tied to VSS".

Not done
--------

* signoff's lvs does not run on the routes (design review, DF3). The routes stand in ``signoff/pending`` as ``primitives:lvs:route_*``, with a reason that starts with 'tool:'.
* The extracted routes hold capacitance only, with no resistance (DF4). The resistance figures above are a hand calculation from the kit's sheet resistance, not a run.
* The bundle has no shield above it. A line on a higher metal that crosses the route couples to P and N directly. The filter's floor plan keeps other signals off the metals above the input route; no check looks for such a crossing.
* 45-degree corners are not drawn, and the path takes no other angle.
