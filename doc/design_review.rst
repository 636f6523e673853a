Design review
=============

This table carries the findings of Design review of the plan (DR1 to DR7) in our own words, with the fix that Porvane architecture now contains and the test or run that will cover each one. Every fix below is already part of the plan, and no requirement was eased to make room for it. We update the table whenever work changes the architecture. A row changes only when a build step changes it.

The repository so far holds the first six steps of the build order (up to the shielded differential route and shield_tied), which are every primitive of release 1. Of the tests and runs named for DR1 to DR7, two exist: the leg ratios of the switched arrays on the resistors bench (for DR3), delivered with step four, and the test of shield_tied with a labelled subcell and a cut strap (for DR7), delivered with step six. Each entry names the test or run and the step of Porvane architecture, section Build order, that delivers it. Step names are given in italics.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it, and the step that will deliver it
   * - DR1
     - With lift resistors to VDD, the input common mode falls whenever the output common mode falls. At ss and 85 C the tail source keeps only 0.03 V of VDS. At ss and -40 C the inputs sit at 0.44 to 0.48 V where 0.65 to 0.75 V is needed, and the pair turns off. The lift ratio at the second op-amp's input also moves with the tuning code (V_icm from 0.47 to 0.71 V).
     - high
     - The lift resistors are removed. Each op-amp input is level-shifted by a PMOS source follower in its own NWell, so the pair's gates sit one VSG above the network's common mode. The plan's first operating-point run with hand sizes puts the pair gates at 0.79 to 0.80 V and the tail node at 0.25 to 0.29 V at the three locked corners, independent of the code (Porvane architecture, section Amplifier).
     - * Headroom bench on the op-amp at every corner, from *op-amp schematic, layout and signoff, with the loop-gain fault*.
       * Operating-point run of the filter at all eight codes, from *filter schematic, decoder, bias and benches*.
       * The slow and cold case (ss, -40 C) in the crossings run, from *crossings, then release*.
   * - DR2
     - The high-Q section (Q near 10 at 265 MHz) relies on an op-amp of only 2 to 5 GHz. A phase-lead resistor matched at typical leaves its Q between 6.5 (wcs) and 21 (bcs) in the review's models. Ripple stays within its limit only while that Q stays within about 7 % of its target.
     - high
     - The pole fit takes in the op-amp's measured GBW spread, bounds Q by what that spread allows, and reports the margin of the lead paper's start point beside the optimum. A phase-lead resistor that tracks the bias resistor and a bias resistor switched by the tuning code are weighed when the op-amp is designed (Porvane architecture, section Filter, Pole set).
     - * Pole-set study with the margin of every row at every corner, from *pole fit and biquad transfer functions*.
       * Peaking bench on the high-Q section at every corner and code, from *filter schematic, decoder, bias and benches*.
       * Ripple row at every corner and ripple_mismatch row over 10 samples, from *filter layout, code picker and signoff, with the cap and shield faults*.
   * - DR3
     - One tap ratio shared by R3 and R4 cannot move f0 and hold Q, because f0 goes as R3^(-1/2) and Q as R4/sqrt(R3). A 7 % step then spans only 1.27 in frequency (edge at 224.6 MHz at slow_hot and 295.8 MHz at fast_cold), or Q drifts 7 % per code and ripple reaches 2.5 dB three codes from the centre. A tapped string also leaves the capacitance of unused taps along R3, which raises Q by 40 % at the top code.
     - high
     - Each code steps R3 by r squared and R4 by r, with r of about 1.07. Eight codes then span about 1.6 in frequency at constant Q. Every tuned resistor is built as parallel legs with one switch per leg, so no unused section hangs on the active resistor (Porvane architecture, section Filter, Tuning).
     - * Leg ratios of the switched array on the resistors bench, from *unit rppd array with switched taps and end dummies*.
       * Tuning bench at codes 0 and 7 and peaking bench with Q at all eight codes, from *filter schematic, decoder, bias and benches*.
       * Edge row at every corner, from *filter layout, code picker and signoff, with the cap and shield faults*.
   * - DR4
     - The lift resistors add 58 % to the resistor noise power at the node, where the first budget counted 25 %. With 3 kohm resistors the input-referred noise comes to 34 to 41 nV/sqrt(Hz). Scaling the resistors down to meet the noise row raises the lift current to 7 to 9 mA and the total current past its limit.
     - high
     - The lift is gone (see DR1). Noise, supply current, output swing and op-amp bandwidth are closed in one budget at the worst corner before any device is sized. The op-amp's own input noise (en) is an explicit term, and the fit chooses the resistor level and the gain of each biquad (Porvane architecture, section Budgets).
     - * The joint budget document, from *gm/ID tables, the joint noise, current, swing and bandwidth budget, and op-amp sizing at the worst corner*.
       * Noise and supply_current rows at every corner, from *filter layout, code picker and signoff, with the cap and shield faults*.
   * - DR5
     - The output common mode is 0.18 to 0.21 V at slow_hot and close to 0 V at ss and -40 C. In the IM3 test each output swings 75 mV peak per side, or 150 mV when biquad 1 has a gain of 2, and the output follower's current sink is pushed into triode.
     - high
     - The DC stack is sized first, at the worst corner, with loads and followers near weak inversion and a follower in an isolated p-well as an option. Biquad gains and V_ocm are chosen together. If slow and cold still fails, it stands as a listed crossing with its analysis (Porvane architecture, section Amplifier).
     - * Sizing of the output stack, from *gm/ID tables, the joint noise, current, swing and bandwidth budget, and op-amp sizing at the worst corner*.
       * Headroom bench (smallest saturation margin at the IM3 peak) at every corner, on the op-amp from *op-amp schematic, layout and signoff, with the loop-gain fault* and on the filter from *filter schematic, decoder, bias and benches*.
       * The im3 row at every corner, from *filter layout, code picker and signoff, with the cap and shield faults*.
       * Crossings run, from *crossings, then release*.
   * - DR6
     - The loop-gain bench first treated a first-stage imbalance above 50 mV as a latch. That imbalance is mostly offset times gain, and 0.22 mV of offset already gives 50 mV at 47 dB. With an offset sigma of 3 mV, at least one of 40 mismatch samples would fail on a sound load.
     - high
     - The bench holds the first stage balanced with a DC servo that exists only in the bench. It judges a latch only by the sign of the differential admittance, never by a DC imbalance (Porvane architecture, section Amplifier).
     - All from *op-amp schematic, layout and signoff, with the loop-gain fault*:

       * load_loop_gain_mismatch row over 40 samples.
       * wide_cross_pair fault, which must fail load_loop_gain.
       * Unit test of the loop-gain formula against a hand calculation.
   * - DR7
     - A diff_route cell carries its own shield label. Placed inside lpf, that label makes every shield shape look connected to the labelled shield net even when its strap to VSS is cut. LVS cannot catch the open strap, because the shield connects to no device.
     - medium
     - shield_tied traces connection only from the VSS pin of the top cell under check and ignores labels in subcells (Porvane architecture, section Primitives).
     - * Test of shield_tied with a labelled subcell and a cut strap, from *shielded differential route and shield_tied, with the open-shield fault*, delivered: ``test_wrapper_of_a_cut_route_with_its_own_label_on_the_cut_line_fails`` in ``tests/test_shield_tied.py``. The route's own VSS label sits on the shield line whose cuts to the plane are taken out, and the wrapper's VSS label on the tied line; the check names the cut line as not tied to VSS.
       * open_input_shield fault on lpf, from *filter layout, code picker and signoff, with the cap and shield faults*.

Changes from build step one
---------------------------

The work of *repository, device cores, the common-centroid pair at three sets through signoff in CI, with every other part listed as pending* did not change the architecture, and it added no row to the findings above. One finding made while building the pair is kept below as PR1. Its figures are from the signoff run of the primitives configuration made while building step one.

Unlike the tests for DR1 to DR7, the pair bench that covers PR1 exists now. It was delivered with step one.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it, and the step that delivered it
   * - PR1
     - In a one-row ABBA pair, the two source diffusion columns next to the end dummies carry the current of one finger only, while every other source column carries that of two. Both end fingers, which in ABBA both belong to device A, therefore see a smaller voltage drop in their source columns than the inner fingers. On the extracted netlist this gives a systematic offset of about 0.07 mV in pair_n4 (4 fingers per device). In pair_n8_2row (ABBA/BAAB) the edge fingers are A in one row and B in the other, and the offset is 0.0002 mV.
     - low
     - None is needed to meet the specification, whose pair_offset limit is 0.5 mV. The two-row pattern cancels the effect, and so does a one-row pattern with one finger group of each device at the ends: pair_n8_abbabaab (ABBABAAB, 8 fingers per device) gives 0.0035 mV. The source line is fed at its centre on Metal2 and Metal3, which had already halved the offset from 0.13 mV, the value with a 0.3 um Metal2 line fed at one end.
     - Pair bench (figure pair.offset_mv) in the signoff run of the primitives configuration, at every corner, from *repository, device cores, the common-centroid pair at three sets through signoff in CI, with every other part listed as pending*.

Changes from build step two
---------------------------

The work of *guard ring and ring_closed, with the cut-ring fault* did not change the architecture. One finding made while building the ring is kept below as GR1. The 170 nm spacing of the old drawing was computed by drawing the old four-box ring with the drawing helpers at the 34 side lengths of the test named below, in a scratch script that is not kept. The ring cells were judged by the signoff run of the primitives configuration that .ci/run made on a clean clone of main while building this step.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it, and the step that delivered it
   * - GR1
     - The pair's body tie ring was drawn as four side boxes, each with its own centred contact array. At a corner, the contacts of a left or right side could then sit as close as 140 nm to those of the bottom or top side, under the 180 nm of Cnt.b. The four pair cells happened to be clean, but a side 2.04 um long with a 0.36 um ring gives 170 nm, and the guard ring would have drawn its corners the same way.
     - medium
     - Every tie ring is drawn by one helper, ``Drawing.tap_ring``, used by the pair and the guard ring alike. Its left and right sides keep one contact space clear of the corner arrays. A contact array of more than four rows and four columns takes the array space Cnt.b1 (and a via array over three rows and columns V1.b1 or Vn.b1).
     - Contact spacing of a ring at 34 side lengths, one pitch of the array, and of large and small contact arrays (``tests/test_draw.py``), from *guard ring and ring_closed, with the cut-ring fault*. Signoff's drc on the seven cells of the primitives configuration.

Changes from build step three
-----------------------------

The work of *ratioed mirror* did not change the architecture. The pair's row drawing moved into a row drawer that the pair and the mirror share (``porvane/primitives/rows.py``). The seven cells built before it were compared with the cells built after it, layer by layer with klayout.db XOR and label by label, in a scratch script that is not kept, and no shape or label differed. One finding made while writing the layout checks is kept below as MC1, and one made while characterising the mirror as MC2. The mirror cells were judged by the signoff run of the primitives configuration that .ci/run made on a clean clone of main while building this step.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it, and the step that delivered it
   * - MC1
     - The first version of the finger reader behind dummies_tied and centroid named every net by its labels and compared names only. A dummy whose outer diffusion carried its own S label, with no metal to the S line, therefore read as tied, and two drains joined by a stray bridge read as one group with both names. Every dummy test layout of that version labelled each column on its own, so it passed only because names were trusted.
     - medium
     - The reader reports every label that names more than one unconnected net, and every net that carries more than one label, as findings of both checks. The test layouts now join the shapes of one net by metal and label each net once.
     - A dummy tied only by its own label, a drain joined to its line only by its label, a drain bridged to the rail and two drains bridged together (``tests/test_dummies_tied.py``, ``tests/test_centroid.py``), from *ratioed mirror*. ``make checks`` on every pair and mirror cell in .ci/run.
   * - MC2
     - The mirror_ratio_error row is measured with every output at the reference's drain voltage. With an output drain 100 mV further from its rail, the error grows to 4.8 to 5.9 % in mirror_n1x4 (sg13_lv_nmos, l = 0.5 um, 25 uA into a 4 um reference), 3.0 to 4.0 % in mirror_n2x3_gate (l = 1.0 um) and 1.0 to 1.5 % in mirror_p1x1x2x4, over the three locked corners. A tail or bias current taken from such a mirror is therefore set by its drain voltage as much as by the layout.
     - medium
     - None in the mirror, whose row is met. The mirror datasheet gives the drift, and the bench records it at every corner in our own stretch row mirror_output_drift, which gates nothing. The bias generator and the op-amp tails must hold each output drain near its reference's drain or use longer units, and their own benches must measure the currents at the real drain voltages.
     - Stretch row mirror_output_drift (figure mirror.ratio_error_100mv_pct) in the signoff run of the primitives configuration, and its first-order check against gds / ids (``tests/test_mirror_bench.py``), from *ratioed mirror*. The use must be covered by the bias bench of *filter schematic, decoder, bias and benches* and by the op-amp benches.

Cases from the second review of the plan
----------------------------------------

A second reading of the plan and the specification raised four cases, SR1 to SR4. All four held for the plan as it stood, and Porvane architecture now carries a fix for each. Nothing was simulated for SR1 to SR3, because the bias generator, the op-amp and the filter they concern are not built yet. Each stands in ``signoff/pending`` under plan:review until its part is built. SR4 was shown and fixed in the pair while building *unit rppd array with switched taps and end dummies*, by building the two pairs that the op-amp needs through signoff.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it, and the step that delivers it
   * - SR1
     - The beta-multiplier bias has a stable state at zero current. The ac and noise benches start from an operating point, where the solver can find the live state, so a filter whose start-up branch fails at some corner would still meet edge, ripple, noise and current. Only a start-up transient shows a dead reference, and no row judged one. A fast supply ramp can also kick the mirror gates through their capacitance and start a reference that stays dead on a slow ramp.
     - high
     - Start-up and common-mode settling gate like rows of the specification. startup_ready (at most 5 us, with the reference current within 10 % and every op-amp's output common mode within 20 mV of their designed values, for ramps of 10 ns and 1 ms), startup_branch (at most 1 uA once up) and cm_settle (at most 100 ns to within 1 mV after a 50 mV step) are own rows of the lpf configuration, each written once at the locked corners and once at -40 C (Porvane architecture, sections Bias and Benches).
     - The startup and cm_step benches and their own rows, from *filter schematic, decoder, bias and benches*, judged in the signoff run of the lpf configuration from *filter layout, code picker and signoff, with the cap and shield faults*. Pending as plan:review:startup_rows.
   * - SR2
     - The plan's own operating-point table puts the output common mode at 0.05 V at ss, -40 C and 1.14 V, inside the operating range. The crossings did not include that case or any case at 1.26 V, and ran only each block's shortest bench, small-signal ac for the filter, which cannot see an output clipping at ground under the 75 to 150 mV peaks of the IM3 test.
     - high
     - The crossings now include ss at -40 C at 1.2 V and at 1.14 V, and ff at -40 C and 1.26 V. The filter runs ac, im3, headroom, startup and cm_step at every crossing, and the op-amp runs load and headroom (Porvane architecture, section Studies).
     - The crossings study, from *crossings, then release*, with the output stack first studied in *gm/ID tables, the output-stack study and the joint noise, current, swing and bandwidth budget at slow_hot*. Pending as plan:review:crossings_low_supply.
   * - SR3
     - No filter bench stated a load, so every row could be met with open outputs. Cascaded into a copy of itself, each output drives the next filter's R1 (about 1.5 kohm between the outputs). With a follower output resistance of about 250 ohm, that load cuts the last op-amp's gain and GBW by about 13 % and can move the Q of a last section of 4.63 by about 9 %, where ripple holds only within about 7 %.
     - medium
     - The rated output load is twice biquad 1's R1 between OUTP and OUTN and 0.2 pF from each output to VSS, written from the filter's own parameter file into every lpf bench, the code picker and the datasheet. The build fails when one of them disagrees. Until the fit sets R1, studies use 1.5 kohm between the outputs (Porvane architecture, sections Common mode and Benches).
     - Every lpf bench and the code picker, from *filter schematic, decoder, bias and benches* and *filter layout, code picker and signoff, with the cap and shield faults*. Pending as plan:review:rated_output_load.
   * - SR4
     - The pair shared diffusion between neighbouring A and B fingers, with one source S and one body B. The op-amp's degenerated NMOS input pair has two source nets, which a shared source column would join, shorting the degeneration resistor. Its PMOS level-shift followers have their bulks tied to their own sources, so their two wells are different nets. Neither could be built, though the plan names both as pair cells.
     - high
     - The pair takes ``sources = "split"``, which gives each run of A or B fingers its own diffusion island (0.21 um apart, Act.b) with dummy fingers at both ends tied to its own source, and ports SA and SB. ``wells = "split"`` (PMOS with split sources only) puts each island in an NWell of its own on BA or BB, with ntap straps at its ends and 1.8 um (NW.b1) between wells of different nets. Split wells on NMOS or with common sources are refused naming ``wells``. The layout checks take their rails from each cell's parameters. The seven pair and mirror cells and three ring cells built before the change were compared with those built after it, layer by layer with klayout.db XOR and label by label, in a scratch script that is not kept, and nothing differed.
     - The sets pair_n4_split and pair_p4_wells through signoff's drc, lvs and pex and the pair_offset row at every corner, behind two equal degeneration resistors (``benches/pair.sp``). Tests that no diffusion holds fingers of both devices, that A and B sit in different NWells, the refusals, and the split-well netlist (``tests/test_pair.py``). ``make checks`` on both cells. All from *unit rppd array with switched taps and end dummies*.

Changes from build step four
----------------------------

The work of *unit rppd array with switched taps and end dummies* did not change the architecture. The switch row of a tuned array is drawn by the row drawer of the pair and the mirror, and the net tracing of dummies_tied and centroid moved into a module that the resistor bars share (``porvane/checks/nets.py``). A fault of our own, turned_unit, turns one bar of every array and must fail unit_orientation. One finding made while characterising the arrays is kept below as RA1. The arrays were judged by the signoff run of the primitives configuration that .ci/run made on a clean clone of main while building this step.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it, and the step that delivered it
   * - RA1
     - A tuned leg is in series with its switch and the route to it. In that signoff run, on the extracted res_r3_8leg at typical, they add 116 to 181 ohm, 3.2 to 6.0 % of the leg. The share differs from leg to leg because the switches' even finger counts follow the legs' conductance only roughly, and because the route adds 35 to 55 ohm (the extracted wiring alone from each T port to its switch's drain, computed from the netlist of an earlier signoff run of the same layout by a scratch script that is not kept). The R3 steps that the filter sees are then 12.2 to 15.2 % where the design series gives 13.0 to 15.6 %. In res_r4_8leg the share is 2.9 to 3.7 %. The switch part also moves with the MOS corner, which the tuning code does not see.
     - medium
     - None in the array, whose ratio row is met between the resistor terminals. The bench records the largest switch and route resistance at every corner in our own stretch row resistor_switch_on, and the datasheet gives it leg by leg. When the filter sizes R3 and R4, the switch widths and the route are to be weighed against the Q held over the codes, and the code picker works on the extracted filter, so it sees the effective steps.
     - Stretch row resistor_switch_on (figure resistors.switch_ohm) in the signoff run of the primitives configuration, from *unit rppd array with switched taps and end dummies*. The use must be covered by the peaking bench at all eight codes of *filter schematic, decoder, bias and benches*. Pending as plan:review:switch_share.

Changes from build step five
----------------------------

The work of *common-centroid cap_cmim array* did not change the architecture. The net tracing of the layout checks now names the layers each reader requires, so the capacitor reader needs no contact or Metal1, and Vmim joins a MIM to TopMetal1 only. Two findings made while building the array are kept below as CA1 and CA2. The arrays were judged by the signoff run of the primitives configuration that .ci/run made on a clean clone of main while building this step.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it, and the step that delivered it
   * - CA1
     - In the first drawing of the array, each channel held every group's bottom-plate line and then every group's top-plate line, side by side on Metal3 at 1 um pitch. The last bottom line ran beside the first top line of another group over the whole height of the array. In the extracted cap_2x3x4 of a scratch signoff run, that coupled group C's bottom plate to group A's top plate by 6.5 fF against group A's 49 fF. A coupling from one half's bottom plate to the other half's top plate works against the integrating capacitor in a fully differential integrator, and none of the ratio rows sees it.
     - medium
     - A VSS shield line runs between the bottom lines and the top lines of every channel, and a VSS trunk between the top trunks and the bottom trunks. In the same scratch run after the change, the coupling from group C's bottom plate to group A's top plate was 0.28 fF. The caps bench prints the coupling from each group's bottom plate to the other groups' top plates as a share of the group's own capacitance, recorded in our own stretch row cap_cross.
     - Stretch row cap_cross (figure caps.cross_pct) in the signoff run of the primitives configuration, and the stand-in cases of ``tests/test_caps_bench.py``, from *common-centroid cap_cmim array*. Its effect on the filter must be covered by the ac bench of *filter schematic, decoder, bias and benches*.
   * - CA2
     - Fourteen random parameter sets of the array (two to five groups, units of 2.4 to 20 um, one or two dummy rings, drawn with a fixed seed) were built and judged with ``signoff run --only drc,lvs`` in a scratch configuration. The first set, with a unit length of 12.135 um, was refused by the build itself: the via stack that ties each shield line to the dummy rows sat at half the unit length, 2.5 nm off the 5 nm grid.
     - low
     - The stack's height is snapped to the grid. After the change all fourteen sets passed drc and lvs.
     - A unit of 5.345 by 12.135 um built in ``tests/test_cap_array.py``, from *common-centroid cap_cmim array*.

Repairs from the third review
-----------------------------

A third review of the generators built random parameter sets and judged each with ``signoff run --only drc,lvs,pex``. Every set that a generator accepts must pass the kit's DRC and LVS, and a set that it cannot draw cleanly must be refused with its parameter named and no file written. The cases below were repaired in the generators and are covered by tests of their own. After the repairs, every cell of ``cells/primitives.toml`` was rebuilt and passed drc, lvs and pex in a signoff run of the primitives configuration on the branch of the repairs.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it
   * - TR1
     - A ptap guard ring around pair_n8_2row on B failed pSD.b (pSD space or notch of 0.31 um, 10 markers) at clearances of 0.25, 0.30 and 0.31 um, for widths of 0.36, 2.0 and 3.66 um, and passed at 0.5 um. Around pair_n4 it failed at 0.25 um and passed at 0.35 um. The ptap floor (0.24 um, NW.f) ignored the guarded cell's own pSD, which in an NMOS pair is its outermost layer, 40 nm beyond the diffusion of its tie ring. Around pair_p8, whose pSD lies inside its NWell, the ring passed at 0.25 um.
     - medium
     - A ptap ring around a cell needs a clearance of at least pSD.b plus the ring's pSD margin (``Drawing.implant_margin``), less the setback of the cell's pSD from the nearest edge of its extent. The rules are read from the kit and the setback from the drawn cell and its subcells. The bound is 0.35 um around an NMOS pair or mirror and adds nothing to the floor around pair_p8. A smaller clearance is refused naming ``clearance`` when the ring is drawn, before any cell file is written. The new set ring_ptap_pair_n4 sits at the bound.
     - Refusal one grid step under the bound around an NMOS pair at widths of 0.5 and 3.66 um with no file written, a ring built at the bound, and the bound with the cell's pSD nearest each side in turn, in a placed subcell, and absent (``tests/test_guard_ring.py``). Rings at 0.35 um around pair_n8_2row (widths 0.36, 2.0 and 3.66 um) and pair_n4 (0.36 and 3.66 um), judged clean by signoff's drc and lvs in a scratch configuration that is not kept. ring_ptap_pair_n4 through drc, lvs and pex in the primitives configuration.
   * - TR2
     - A ptap ring on VSS around pair_n4 was built, and signoff's lvs failed it because the ports B and VSS are shorted through the substrate. The ring and the pair's own body tie sit in the same substrate, so they are one net. VSS was also the ring's default net, so a ptap ring around an NMOS pair or mirror with no net given drew the same short.
     - high
     - The generator reads the guarded cell's substrate net from the netlist that the build keeps for it: the body of every sg13_lv_nmos, the third node of every rppd, and those nodes in every cell it places, through that cell's ports. A PMOS body is its NWell and does not count. A ptap ring's net defaults to the substrate net, and any other net is refused naming ``net``. A netlist that places a master that is neither a kit device nor an earlier cell is refused naming ``around``.
     - Refusal of VSS around an NMOS pair with no file written, the default taking B, the substrate net read from NMOS and PMOS pairs and mirrors, a PMOS pair with split wells, a resistor array and a cell that places a pair, and the refusals for an internal substrate net and an unknown master (``tests/test_guard_ring.py``). ring_ptap_pair_n4, on B by default, through lvs in the primitives configuration.
   * - TR3
     - The resistor array accepted w 3.21 um, l 0.515 um, a first leg of 28 units, 16 legs at a step of 1.7 and switches of 8 fingers of 1.825 um by 0.145 um. Its longest leg is 80148 units and the array holds 1282400 bars. The GDS came to 174 MB, and signoff ran out of memory on it. No generator bounded its size. A pair could stack any number of rows, and a split-source row any number of islands, a pair or a mirror could take any gate length, and a guard ring any box, clearance and width. The pair and the array also counted out their finger and leg lists before any limit was checked, so a huge count filled memory in validation itself.
     - medium
     - Every cell is bounded before any core is made or file written. No side may exceed 1 mm (``MAX_SIDE`` and ``check_side`` in ``porvane/primitives/__init__.py``, which every generator calls and a new one can call too). A resistor array holds at most 2000 bars, a pair 1000 fingers, and a guard ring 5000 um2 of tap. The mirror's row was already held to the kit's 100 fingers. Each generator computes its cell's extent from the parameters, and a ring around a cell takes the cell's own estimate from the same build. A refusal names the parameter that drives the count or the side and gives both the figure and the bound. Each datasheet gives the reasons for its numbers under Bounds.
     - The review's set refused naming step, with no file and no core written. For every generator, sets at each bound built and sets one step past refused, naming the parameter. The estimated extent never under the drawn cell and at most 1.1 um over it, on every cell of ``cells/primitives.toml`` and thirteen more (``tests/test_bounds.py``). Eleven cells at the bounds of every generator through drc, lvs (the eight that hold devices) and pex in a scratch signoff run, described in the pair datasheet under Bounds.
   * - TR4
     - The pair accepted the pattern AB (one row, A left of B), and its cells passed drc and lvs. The centroid check failed them, with DA and DB 1020 nm apart at two sg13_lv_nmos fingers for each device and 3060 nm apart at six sg13_lv_pmos fingers, though the generator promises a common-centroid pair. With split sources a pattern can also balance by its letters but not by its islands. ABAB/ABAB/BBAA, drawn with split sources, has its centroids 510 nm apart.
     - medium
     - The pair refuses a pattern whose A and B centroids differ, naming pattern. The centroids are computed from the pattern alone, from each letter's place along its row and the row's place in the stack. With split sources the mean number of diffusion breaks before the A letters must also equal that before the B letters. AB/BA, ABBA, ABBA/BAAB and ABBABAAB are accepted with common and with split sources.
     - AB refused on both devices with no file written, and four more patterns refused. The accepted patterns built and passing the centroid check with common and with split sources. The refused sets, drawn with the refusal switched off, failing the centroid check by 1020, 3060 and 510 nm (``tests/test_pair.py``).
   * - TR5
     - A patch leftover, ``porvane/primitives/resistor_array.py.orig``, a byte-for-byte copy of the array's generator, had been committed with the switch-row change.
     - low
     - The file is removed, and ``.gitignore`` keeps ``*.orig`` and ``*.rej`` out.
     - None beyond ``.gitignore``.
   * - TR6
     - Found while repairing TR2. A substrate ring's netlist held no device of its own, so a second substrate ring around a ring on VSS read no substrate net from it and took any net it was given. Two taps in one substrate on two nets fail LVS.
     - medium
     - A netlist records the nets that the cell ties to the substrate through taps outside any device, and a substrate ring records its own net there. A second substrate ring around it defaults to that net and refuses any other, naming ``net``.
     - A second ring on VDD refused with no file written, and the default VSS and an NWell ring's VDD accepted (``tests/test_guard_ring.py``). A PMOS pair in a ring on VSS in a second ring on VSS, judged clean by signoff's drc and lvs in a scratch configuration that is not kept.

Changes from build step six
---------------------------

The work of *shielded differential route and shield_tied, with the open-shield fault* did not change the architecture. The route may put its shield plane more than one metal below its lines, and then draws a wall under each shield line on every metal between, which the plan's table allows with its shield metal parameter. Six findings made while building the route are kept below as DF1 to DF6. The routes were judged by the signoff run of the primitives configuration that .ci/run made on a clean clone of main while building this step, and by the scratch runs named in each row.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix
     - test or run that covers it, and the step that delivered it
   * - DF1
     - The first drawing of route_bends failed the kit's V1.b and V2.b (cut space 0.22 um) at all four corners: the ties of the two runs that meet at a corner each stopped at the corner's square, so their cuts stood 155 nm apart along both axes. With the ties a half width further out, forty random parameter sets drawn with a fixed seed (seed 7; metals Metal2 to Metal5 over any lower metal, lines 0.2 to 2 um, spacings 0.21 to 1 um, one to six runs of 3 to 33.5 um, tie pitches of 1 to 10 um), built and judged by ``signoff run --only drc,pex`` in a scratch configuration, found the same fault at 0.2 um lines in six of the 25 accepted sets: their cuts stood 219 nm apart across the corner.
     - medium
     - A tie keeps the line's width plus a cut's space (0.22 um) from the corner point along its run (``corner_clearance``), and the least run length grows by the same.
     - The failing set, with corners both ways, is route_narrow of ``cells/primitives.toml`` (0.2 um lines, 0.21 um spacing), through drc and pex in the primitives configuration. After the change all 24 accepted sets of the same random review passed drc and pex in the scratch run. ``test_random_sets_build_with_every_shield_tied`` in ``tests/test_route_review.py`` draws the same forty sets, asserts that the generator accepts 16 of them (DF6 refuses eight of the 24 since), and finds every shield of them tied with P, N and VSS each one net; it runs no drc.
   * - DF2
     - The same random review: a set of 0.21 um lines with a run of 3 um failed V1.a and V2.a (cut size 0.19 um). Where a run had room for one tie and less than one more, the ties were spread to its two ends, 100 nm or less apart, and their cuts merged into one shape too large.
     - medium
     - A run whose clear length exceeds one tie by less than 1 um (the least tie pitch) holds one tie, centred. Otherwise neighbouring ties stand at least half the tie pitch apart.
     - ``test_short_run_holds_one_tie_on_each_shield_line`` in ``tests/test_route_review.py``: a run 0.69 um long holds one tie on each shield line, and its two cuts on each level stand apart, each of the kit's one size.
   * - DF3
     - signoff's lvs fails every route with "the schematic holds no device". A route is wiring only, so its schematic holds its three ports and nothing else. Magic's extraction of the same cells passes (pex), with capacitance only.
     - medium
     - None in the route: adding a device only to pass the check would change the design to suit the tool. The routes' lvs stands in ``signoff/pending`` as ``primitives:lvs:route_*`` with a reason that starts with 'tool:'. The net trace of the shield check stands in: on every route, P and N (each labelled at both ends) and VSS are each one net and no two are joined. Once a route sits in a cell with devices (the filter), signoff's lvs of that cell covers its wiring.
     - ``python -m porvane.checks shields build/gds`` in ``make checks``, on every route. ``test_opened_line_fails`` and ``test_line_joined_to_a_shield_fails`` in ``tests/test_shield_tied.py``.
   * - DF4
     - The extracted routes hold no resistance: signoff's pex reports 0 resistors on them, as its help says Magic's resistance extraction can fail on a cell with no MOS. From the kit's Magic extraction file (88 mohm per square typical for Metal2 to Metal5, 73 to 103 over its range), route_long's 550 um of 0.6 um lines is about 917 squares, 81 ohm in each of P and N, and route_straight's 40 um of 0.4 um lines 9 ohm (a hand calculation, not a run). In the filter the input route is in series with the first biquad's input resistor, near 1.5 kohm in the plan, so a route as long as route_long would add about 5 % to it, in both halves alike.
     - medium
     - None in the route. When the filter is drawn, the input route's resistance is to be taken out of the input resistor, and the filter's benches run on the filter's own extraction, in which signoff's pex of a cell with devices gives resistance.
     - Pending as plan:review:route_resistance, to be covered by the ac bench of the extracted filter in *filter layout, code picker and signoff, with the cap and shield faults*.
   * - DF5
     - A straight route of one short run was accepted and failed the kit's drc: 0.29 um of 0.2 um lines failed M3.d (Metal3 area under 0.144 um2), the random review's 0.39 um run of 0.21 um lines failed M2.d and M3.d, and a route 0.36 um long of 0.4 um lines failed Pin.f_M3, its square end pins reaching past the line. In a bent path every line is longer than one tie and a corner's clearance on each side, so only a path of one run was short enough. Found by the generator's tests, in a scratch configuration of 30 routes at every bound judged with ``signoff run --only drc,pex``.
     - low
     - A path of one run is refused, naming ``path``, under the length at which lines of its width hold the metal's least area, and under the width itself.
     - The refusals just under each length and the sets at each length built (``tests/test_diff_route.py``). The 30 routes of that scratch run, with the pitch of eight of them raised to the least that DF6 allows, and the 24 accepted sets of the random review, 50 routes in all, passed drc and pex in a second scratch run, and the shield check found all 50 tied.
   * - DF6
     - The tie pitch held within each run but not across a corner. Ties stand a corner's clearance either side of the corner point, so with 0.4 um lines and a tie pitch of 1 um two ties stood 1.53 um apart along the line across each corner. Where both runs held one centred tie the gap grew further: 2.025 um against a pitch of 2 um, and 5.225 um against the default 5 um with 2 um lines. Found by the generator's tests, which measure the gaps along each shield line.
     - low
     - On a bent path the tie pitch is refused, naming ``tie_pitch``, under twice the corner clearance plus a tie plus 1 um and a grid step, the largest gap that the placement leaves across a corner. With 0.4 um lines that is 2.535 um, under the default of 5 um; with 2 um lines it is 5.735 um. Of the forty random sets, 16 are now accepted, all among the 24 that passed drc before.
     - ``test_ties_along_every_shield_line_are_at_most_the_tie_pitch_apart_across_its_corners`` in ``tests/test_diff_route.py``, on the four sets and six of its own at the least pitch, among them the three that failed. The refusals one step under the bound for 0.4 and 2 um lines, and the sets at it built. The second scratch run of DF5.

Budget of the op-amp, before sizing
-----------------------------------

The work of *gm/ID tables, the output-stack study and the joint budget* (doc/budget.rst) changed the op-amp that the plan describes. It adopts forward well bias of the loads, the follower's bulk on its source (an isolated p-well) and a sink unit of half the plan's ID/W in every op-amp, biquad 1's followers at twice the width, and it keeps the DC-coupled input with split tails. The rows below give, for each finding of the plan that this step closes or moves, what the runs showed, and then the findings that the step made itself (BU1 to BU5). Every run named is a ``python -m porvane.amplifier.budget``, ``stack`` or ``inputs`` run of doc/budget.rst, whose commits that document gives. None of them is part of CI, and none was run on extracted views.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - DR4
     - Noise, current, swing and bandwidth had to be closed in one budget at the worst corner before sizing.
     - high
     - Closed at slow_hot on the transistor-level filter with the constant-gm bias: 22.18 nV/sqrt(Hz), 9.05 mA with the bias and the decoder, IM3 -47.8 dBc, biquad-1 sink margin +26 mV, op-amp GBW 1.2 to 1.36 GHz. Ripple stays unmet (BU3). The targets are in ``cells/opamp_targets.toml``.
     - ``budget run budget typical slow_hot``, the budget tables in doc/budget.rst; the noise and supply_current rows of lpf once the filter is built.
   * - DR5
     - The follower's sink leaves saturation at the IM3 trough at slow_hot and at ss, -40 C.
     - high
     - The stack was raised in every op-amp (load wells 0.3 V below VDD, follower bulk on its source, sink unit 10/0.5 um) and biquad 1's followers doubled. At slow_hot, gain 2, the margin went from -52 mV (plain) to +26 mV, at ss, -40 C, 1.2 V it is +14 mV. At ss, -40 C, 1.14 V it stays at -31 mV (DR9).
     - ``stack run`` (doc/stack_tables.rst), ``budget run budget`` at nine corners; the headroom bench of the op-amp step.
   * - DR9
     - V_ocm of 0.03 V in the bare stack at ss, -40 C, 1.14 V leaves no room for the IM3 swing.
     - high
     - Moved, not closed. On the whole filter the plain stack sits at 0.050 V there and the budget's design at 0.105 V. Three attempts on top of both options (sink 10/0.5 um, followers 160/0.13 um, loads twice as wide) reached -41, -25 and +8 mV on biquad 1 at gain 1, with the other op-amps at -35 mV. The crossing stands as plan:review:ss_cold_low_swing with -31 mV and -39.8 dBc on the budget's design.
     - ``stack run``: families sink_wide, follower_wide and loads_wide at ss_cold_low; ``budget run budget ss_cold_low --analyses im3``; the crossings run of the release step.
   * - DR13
     - An isolated-well follower needs a pair option that no primitive draws.
     - high
     - The budget adopts the follower bulk on its source (13 to 16 mV of V_ocm at slow_hot on top of the well bias). The pair's isolated p-well option is to be drawn and signed off before the op-amp is drawn, and stands as plan:review:isolated_well_pair. Forward well bias uses its own WELL port on the loads.
     - ``stack run``, families source and both; the pair set of the op-amp layout step.
   * - DR14
     - Six op-amps sized for biquad 1's en would draw 11.9 mA.
     - high
     - Six b1 op-amps draw 12.01 mA at slow_hot for 20.88 nV/sqrt(Hz). Biquads 2 and 3 use the smaller rest sizing (1.19 against 1.89 mA), which saves 3.0 mA for 1.3 nV/sqrt(Hz).
     - ``budget run six_b1 typical slow_hot`` against ``budget run budget``.
   * - DR19
     - The noise was three to four times the limit with the hand sizing and needed biquad-1 gain to close.
     - high
     - At biquad-1 gain 2 and 3 kohm the noise is 22.18 nV/sqrt(Hz) at slow_hot with real bias sources. Gains 1.4 and 1.7 give 30.18 and 25.46, over the limit. The common tail adds nothing (tails 0.02 % of the noise) and the AC-coupled input does not bias as drawn (gates 0.2 to 0.5 V low from gate leakage), so the followers stay.
     - ``budget run gain_1p4``, ``gain_1p7`` and ``budget``; ``inputs run`` of the five input designs (doc/input_tables.rst).
   * - DR23
     - The whole-filter runs could not split the noise by source.
     - high
     - Every device's share comes from the noise run, summed by part, and a second run with the filter's resistors noiseless agrees with the non-resistor shares to 0.01 nV/sqrt(Hz). At slow_hot: resistors 43.9 %, level shift 28.3 %, loads 16.9 %, pairs 9.8 %, the rest under 1 %.
     - ``budget run`` noise and noise_quiet runs; ``test_shares_within_2_percent_of_the_total_pass`` and its failing cases in ``tests/test_cascade.py``; the two hand calculations of doc/budget.rst.
   * - DR24
     - At slow_hot the noise needs a gain of about 1.85 and a swing that V_ocm could not hold.
     - high
     - V_ocm was raised first (0.158 to 0.239 V at slow_hot), then the gain set to 2, and the trough judged by the im3 run: margin +26 mV, IM3 -47.8 dBc. The constant-gm bias draws 0.53 mA at slow_hot, and the filter 9.05 mA.
     - ``budget run budget slow_hot``, ``budget run narrow_follower`` and ``plain`` for the steps between.
   * - DR25
     - An AC-coupled gate node needs a precharge switch and a start-up run.
     - high (if adopted)
     - Not adopted, so no precharge or start-up run was made. The runs that decided it are the input tables: with a 100 Mohm stand-in it would save 4.3 nV/sqrt(Hz) and 2.7 mA, with a corner of 151 to 161 Hz, but the PMOS pseudo-resistor as drawn leaves the tails in triode at typical, fast_cold and ss, -40 C.
     - ``inputs run budget_ac budget_acr``, ``inputs drift budget_ac 0.70 0.747 0.80``.
   * - DR28
     - The trough is not V_ocm minus the peak, and the isolated-well follower needs its pair option.
     - medium
     - Confirmed: the trough sits 45 to 65 mV below V_ocm at gains 1 to 2, not 75 mV times the gain. The budget judges the trough by the im3 run on real sinks. The filter's IM3 at slow_hot does not rise with biquad-1 gain (-41.9, -38.9 and -43.7 dBc for the plain stack at 1, 1.4 and 2). The pair option stands as in DR13.
     - ``stack run``, doc/stack_tables.rst.
   * - BU1
     - A design that added changes to a base with changes of its own lost the base's: the input designs replaced the budget's raised stack by their own change, so the first input runs compared the common tail and the AC input against the plain stack.
     - high
     - ``budget.design`` merges changes op-amp by op-amp and field by field, and the input runs were made again.
     - ``test_changes_add_to_the_base_field_by_field`` in ``tests/test_budget_engine.py``.
   * - BU2
     - The stack study read the least margin over all twelve op-amp outputs and then named it as one of biquad 1's four, which failed on every design whose least margin lay in biquad 2 or 3.
     - medium
     - The study reads biquad 1's outputs, and shows the least margin of the other op-amps in a column of its own.
     - ``test_least_margin_is_read_on_biquad_1_when_another_op_amp_has_less`` in ``tests/test_stack.py``.
   * - BU3
     - Ripple is 2.04 dB at typical and 2.61 dB at slow_hot on the budget's design, and 7.2 to 8.3 dB at ss, -40 C, against 1.5 dB. The pre-distortion leaves 1.58 dB rms with the high-Q section's R4 at its bound.
     - high
     - None in this step: the op-amps' loaded gain (13 to 14 dB) and the fit set it, and both belong to the sizing and the pole fit. Pending as plan:review:pole_set_reach.
     - ``budget run budget`` at every corner; the ripple row once the filter is built.
   * - BU4
     - At ff, 85 C, 1.14 V the budget's design gives -37.0 dBc of IM3 with sink margins above 130 mV, and the filter draws 13.80 mA, as the constant-gm current rises with bcs resistors and temperature.
     - medium
     - None yet. The device behind the IM3 was not named by a run. Both stand in ``signoff/pending`` (plan:review:im3_ff_hot_low, plan:review:supply_ff_hot_low) for the sizing and the bias generator.
     - ``budget run budget ff_hot_low --analyses im3``; the crossings run.
   * - BU5
     - Runs started in separate sessions share the cores by session, so a study of five runs in one session beside ten single runs got about a fifth of a core for each run, and one case stopped at the 1800 s limit.
     - low
     - The case was run again alone (39 s). A limit in seconds fails a sound run whenever the cores are shared, so ``ngspice.run`` and the cascade's runs no longer set one, and ngspice's own iteration limits end a run that does not converge.
     - ``stack run`` of both_2 at ss_cold, run again; the whole test suite after the change.

Repairs from the fourth review
------------------------------

A fourth review built random and probing parameter sets of every release-1 generator with the project's own build and judged them with ``signoff run --only drc,lvs,pex`` and the project's checks, then used the library as a new user would and read the budget engine. Every case below held at 1acdb22 and was repaired on the repair branch merged at 01329bb. Each generator case was first reproduced in a scratch signoff configuration (the five sets of the review and the ring around wide bars), and after the repair the sets at each new bound passed drc and pex in a scratch signoff run of 14 cells, with lvs passing on every cell that holds a device. The routes and the rings around a plain box hold none, and signoff's lvs refuses them, as it does the shipped routes. The slit width (Slt_c, 30 um) and the MIM total (Mim_gR, 174,800 um2) are read from the DRC deck's own rule file under the kit, which signoff's drc reads too.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 28 30

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - FR1
     - A route's shield plane spans four line widths and three spacings, and neither had an upper bound. At 0.4 um lines 9.47 um apart the plane was 30.01 um wide and failed Slt.c.M2, and planes on Metal1 and Metal4 and bent paths failed the same way.
     - medium
     - A bundle wider than Slt_c is refused, naming spacing, or width where the least spacing would not bring it within.
     - ``test_route_with_a_plane_wider_than_metal_without_slits_is_refused`` and ``test_route_with_a_plane_as_wide_as_metal_without_slits_is_built`` (``tests/test_bounds.py``); 0.42 um lines 9.44 um apart on straight and bent paths and on Metal1 and Metal4 planes in the scratch run.
   * - FR2
     - A guard ring 30.01 um wide failed Slt.c.M1, ptap and ntap, around a box and around a pair. The tap-area bound let the width pass 30 um around a small box.
     - medium
     - A width over Slt_c is refused, naming width.
     - ``test_ring_wider_than_metal_without_slits_is_refused``, ``test_ring_around_a_cell_wider_than_metal_without_slits_is_refused`` and ``test_ring_as_wide_as_metal_without_slits_is_built`` (``tests/test_bounds.py``); rings 30 um wide in the scratch run.
   * - FR3
     - Found while bounding every metal. A ring around a tuned resistor array with 31 um bars carried each pin's full width out past the ring, in Metal2 straps of 30.96 by 33.02 um and 30.96 by 42.7 um, and failed Slt.c.M2.
     - medium
     - A strap starts on at most Slt_c of its pin, centred on it. The other metals of the pair, the mirror, the resistor array and the capacitor array were read against the bound, and outside a MIM none is wider than 1.64 um in its narrower direction whatever the parameters (the capacitor array's TopMetal1 tabs), so they carry no bound of their own.
     - ``test_route_out_of_a_ring_starts_no_wider_than_metal_without_slits`` and ``test_ring_around_bars_wider_than_metal_without_slits_is_built`` (``tests/test_bounds.py``); that ring in the scratch runs before and after the repair.
   * - FR4
     - A capacitor array of 33 groups lettered group 27 to 32 with the characters after Z and group 33 with a lower-case a, so its ports Ta and Ba clashed with TA and BA once case is ignored, and signoff's lvs and pex stopped.
     - medium
     - Groups are lettered as spreadsheet columns (A to Z, then AA, AB and on), so every port is a plain name, distinct when case does not count. The shipped arrays keep their port names.
     - ``test_group_names_run_on_as_spreadsheet_columns``, ``test_ports_of_many_groups_are_names_distinct_when_case_does_not_count`` and ``test_ports_of_the_built_sets_keep_their_names`` (``tests/test_cap_array.py``); the 33-group array in the scratch run.
   * - FR5
     - 35 units of 75 by 75 um (groups [1, 2] with two rings of dummies) held 196,875 um2 of MIM and failed MIM.gR.
     - medium
     - The MIM of every unit, dummies included, is held to Mim_gR. The refusal names dummies, l or w, the first whose least value would bring the array within it, and groups otherwise. signoff's drc adds up the MIM of every cell of one run, so arrays that pass alone can fail together. The filter's capacitors take about 0.01 mm2.
     - ``test_array_with_more_mim_than_the_kit_allows_is_refused`` and ``test_array_with_as_much_mim_as_the_kit_allows_is_built`` (``tests/test_bounds.py``); the array of exactly 174,800 um2, alone in a scratch run.
   * - FR6
     - The Metal5 and TopMetal1 bridges between two dummy units span the channel (4.12 um plus 2 um a group) and were as tall as the plates. With 13 groups and 28.805 um units they were wider than 30 um both ways outside any MIM, and failed Slt.c.M5 at 12 places.
     - medium
     - Drawn clean rather than refused. A bridge is cut to Slt_c about the MIM's centre, which still ties the dummies' plates. Units up to 28.8 um are bridged as before.
     - ``test_bridge_is_no_taller_than_metal_without_slits`` and ``test_dummies_with_wide_channels_and_tall_plates_are_bridged`` (``tests/test_cap_array.py``); the review's set, 28.8 um and 75 um units in the scratch run, with ``checks dummies`` finding every dummy tied.
   * - FR7
     - A value off the grid or past a bound printed ``error: CELL: parameter ...`` without its file, so with two parameter files the user could not tell which was wrong. The refusal of dummies = 0 said only that 0 is not a whole number of at least 1.
     - low
     - Every refusal names the file, the generator, the cell and the parameter, and a repeated cell name is blamed on the file that repeats it. A count says what it must be ("must be a whole number of at least 1, not 0").
     - ``test_refused_value_names_its_file_and_generator`` and ``test_repeated_name_is_refused_in_the_file_that_repeats_it`` (``tests/test_read_cells.py``).
   * - FR8
     - ``ngspice.run`` set OMP_NUM_THREADS=1, but this ngspice starts a second thread for the PSP models unless the deck says ``set num_threads=1``. The review's copy of the budget's im3 deck took 51.6 s of CPU in 26.8 s without the line and 35.9 s in 36.2 s with it, so every run held close to two cores where the studies count one.
     - medium
     - Every deck that the library writes and every bench opens its control block with ``set num_threads=1``, every signoff configuration sets it in its ``[spice] init``, and ``ngspice.run`` refuses a deck whose control block does not open with it. A shortened im3 run of the repair took 19.1 s of CPU in 9.9 s without it and 14.5 s in 14.5 s with it.
     - ``tests/test_one_thread.py``: every library deck, every bench and every configuration, and a deck without the line refused.
   * - FR9
     - The budget's design files passed garbled input silently: ``gains`` or ``order`` of two entries built a fourth-order filter, changes under an op-amp that did not exist were dropped, a field under ``all`` overrode the same field under one op-amp (b1's side_ua of 400 became 250), a misspelt design key or analysis was ignored.
     - medium
     - Each fails before any run, in one line that names the file, the design and the key. A field given under ``all`` and under one op-amp is refused rather than ranked, because no design needs both. ``--designs`` replaces the default file, and its help and the README say so.
     - ``tests/test_budget_engine.py``: one test for each case (gains and order of two, an order that repeats a section, changes under an unknown or unused op-amp or with an unknown field, a field under both, a misspelt key, choice, analysis and corner, passives of an unknown design).
   * - FR10
     - A sections.json holding two of three sections was loaded with the third left ideal, and no result recorded the design or the commit that made it.
     - medium
     - sections.json and every corner result carry a fingerprint of the design's settings, its op-amps, the passives it takes, the engine's sources and the kit's model files, and the commit for the record. A result that is missing it, differs from it, or holds another count of sections is refused. The budget note's figures were made before this and stand with their commits, but results of those runs no longer load, so its tables are run again before they are written again.
     - ``tests/test_fingerprint.py``.
   * - FR11
     - The budget's targets wrote 25 nV/sqrt(Hz), 12 mA and -40 dBc into its margins as numbers in code.
     - low
     - They are read by row name from signoff/lpf.limits.toml, and a missing file or row fails.
     - ``test_margins_are_read_against_the_limits_file``, ``test_missing_limits_file_fails`` and ``test_garbled_limits_fail`` (``tests/test_budget_report.py``).
   * - FR12
     - Figures without an independent check: the IM3 figure had no test, the least sink margin was computed twice with only one copy tested, the decoder leakage's pick was tested only as 0 < leak < 1, and the noise run with quiet resistors was said to check the split by source but was never compared with it. Two gm/ID tests and two budget tests compared a value with itself.
     - medium
     - The IM3 figure is compared with 3/4 a3 A^2 / a1 for a known cubic, within 0.5 dB, and reads 6 dB higher with the product doubled. One least-margin function remains, tested with unequal values in both orders, and so is the leakage pick. A run whose quiet total and non-resistor shares differ by more than 2 % fails. The gm/ID floor and its inversion are held to a second simulation, and the two budget tests say what they check.
     - ``test_im3_of_a_known_cubic``, ``test_doubled_im3_product_reads_6_db_higher``, ``test_least_margin_of_unequal_outputs`` (``tests/test_cascade.py``); ``test_quiet_run_past_2_percent_of_the_shares_fails`` and ``test_decoder_leakage_is_the_largest_code`` (``tests/test_budget_report.py``); ``test_gm_id_inversion_agrees_with_operating_point`` (``tests/test_gmid.py``).

Sizing of the op-amp and the test biquad
----------------------------------------

The work of *the op-amp's sizing script and schematic, and the Q spread of a test biquad over the corners* (the note Op-amp sizing and schematic) did not change the architecture. It sized the two sets of the budget's op-amp from the gm/ID table, drew the degeneration in rppd, fed every op-amp from the budget's constant-gm reference as a cell, and wrote the op-amp's benches for signoff. The gm/ID table gained a bulk bias, the drain capacitances and 2 um fingers. The rows below give, for each finding of the plan that this step covers, what the runs showed, and then the findings that the step made itself (OS1 to OS9). The signoff figures are from ``signoff run signoff/opamp.toml`` at 1f81ff9, on the schematic. The test biquad's are from ``python -m porvane.amplifier.biquad run`` at 72f5a82 and the two study runs at 1f81ff9 named in Op-amp sizing and schematic, section The test biquad. None of them was made on extracted views.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - DR6
     - A latch judged by a first-stage imbalance trips on offset times gain.
     - high
     - ``benches/load.sp`` balances the first stage with a servo that exists only in the bench and reads the loop gain as (Yc - Yd)/(Yc + Yd) at 1 kHz, so a latch reads by the sign of Yd alone. On the schematic the loop gain is 0.663 to 0.717 at the locked corners and 0.653 to 0.707 over 40 samples. The rows stay open in ``signoff/pending`` until the layout is extracted.
     - ``tests/test_opamp_benches.py`` (a stand-in of known G and gx reads gx/G within 1 % at 0.6 and 1.5, the second a latch); the signoff run, rows load_loop_gain and load_loop_gain_mismatch on the schematic.
   * - DR17
     - Finite gain, not lag, sets Q, and the paper's Q of 10 is out of reach.
     - high
     - The test biquad is pre-distorted at typical with the sets' own op-amps. At Q of 1.0, 1.6 and 2.2 R4 ends at 1.16, 1.25 and 1.33 times its ideal value with opamp_b1, and 1.21, 1.36 and 1.53 with opamp_rest. The sizing raised the loaded gain to 15.2 and 14.3 dB (from 14.0 and 13.0 dB for the budget's sizes), and the first sets needed 1.40 to 2.69 times. The Q that the pole fit may ask for is the fit's to bound.
     - The test biquad's table (Op-amp sizing and schematic, section The test biquad); the pole fit.
   * - DR18
     - A zero-ohm resistor in the test biquad changed its Q, and the corner shift of 1/Q needed restating at the tuned code.
     - high
     - No bench carries a zero-ohm resistor, and ``ngspice.run`` fails a run whose log says a value was reset. At Q 1.6 and the nearest code (r and s of 1.07) opamp_b1's shift of 1/Q is -0.016 at slow_hot and -0.009 at fast_cold, and at the crossings -0.170 (ss, -40 C), -0.196 (ss, -40 C, 1.14 V), +0.127 (ff, 85 C, 1.14 V), +0.152 (ff, 85 C, 1.26 V), +0.008 (ff, -40 C, 1.26 V), -0.039 (ss with bcs R and C) and +0.018 (ff with wcs R and C). The crossings are several times the earlier +0.066 / -0.044, which had ideal bias (OS6).
     - The test biquad's table and its ideal-bias study (Op-amp sizing and schematic, section The test biquad).
   * - DR20
     - With finite gain, stepping R4 by r per code no longer holds Q.
     - high
     - In the test biquad s = r holds Q best. With r of 1.07, an R4 step of 1.12 moves 1/Q by +0.058 at slow_hot and -0.072 at fast_cold at Q 1.6 (opamp_b1), against -0.016 and -0.009 with 1.07, because the lone section's R4 is only 1.25 times ideal. The whole-filter run that preferred 1.12 had a section of Q 4.6 whose R4 sat at its bound. The R4 step stays a parameter of the fit, which pre-distorts the cascade.
     - The test biquad's table, both s at r of 1.07, and s of 1.12 and 1.18 at r of 1.12 (1.12 chosen by the least spread).
   * - DR22
     - Within gm_cross < gm_diode the frontier was 16.7 dB at 1 GHz to 2.2 GHz at 13.7 dB, and the shift followed GBW.
     - medium
     - The sizing keeps gm_cross/gm_diode at 0.91 at every locked corner and four mismatch sigmas under one, checks it on the schematic over 40 samples, and ranks candidates by their least GBW, with gain deciding only within 3 % of the best GBW. The model's frontier for b1's currents ran from 14.1 dB at 1.76 GHz to 16.7 dB at 1.41 GHz, but every point above 1.45 GHz left V_ocm under the 0.239 V that biquad 1's swing needs, so the stack, not the gm rule, bounds the GBW here. The sized sets (1.38 and 1.19 GHz at typical on the schematic) and the budget's first sets (1.48 and 1.31 GHz) moved opamp_b1's shift of 1/Q after re-tuning by at most 0.007 at the locked corners and 0.014 at the crossings.
     - ``tests/test_sizing.py`` (the rule in both orders, a cross pair stronger and weaker than the diode, ranking in both orders); ``sizing samples``; the test biquad's table for both sizings.
   * - DR27
     - A fault with gm_cross just above gm_diode can read a loop gain below one, and the 40 mismatch samples measure loop gain, not the gm rule.
     - medium
     - The sizing checks the gm rule on the schematic at the locked corners and over 40 samples through ``signoff sim --schematic`` (``python -m porvane.amplifier.sizing samples``). The largest ratio is 0.940 (b1) and 0.947 (rest), against 1.0166 for the first sets, whose ratio of 0.95 broke the rule in 7 of 40 samples. By hand from the slow_hot admittances of b1 (loop gain 0.663 at a gm ratio of 0.912, the side's current held), the loop gain passes one near a cross pair 1.5 times as wide as the diode, which the wide_cross_pair fault of the op-amp's signoff step must exceed by a clear step.
     - ``sizing samples``; ``tests/test_sizing.py`` (a sample at and above one breaks the rule, the largest found in both orders, a missing or garbled log fails).
   * - OS1
     - With the bulk bias the gm/ID sweep held 120 devices a deck, and ngspice dropped the end of its save line of about 51,000 characters. A vector that was not saved reads as its final value in every row, so whole curves came out flat in VGS with no error.
     - high
     - The sweep saves and writes 88 vectors a line. The old generator, run again for two device and corner pairs, gave no flat curve, so the budget's figures from the old table stand.
     - ``test_bulk_bias_rows_agree_with_operating_point``, ``test_lookup_by_current_between_grid_points_agrees_with_operating_point`` and ``test_table_agrees_with_operating_point`` (``tests/test_gmid.py``).
   * - OS2
     - The table was swept with 1 um fingers and the op-amp uses 2 um fingers. A 160/0.13 um follower at 300 uA sits 13 mV lower in VGS at slow_hot with 1 um fingers, and the first prediction of V_ocm was 27 mV low (scratch comparisons with the old table, not kept).
     - medium
     - The table is swept with ten 2 um fingers, and gained the bulk bias (the loads' forward-biased wells, the pair's source above the substrate), VDS from 50 mV to 1.2 V and the gate-drain and drain-junction capacitances. The prediction is within 10 mV of the schematic's V_ocm at slow_hot (at 4c1d323).
     - ``test_prediction_holds_at_the_worst_corner`` (``tests/test_sizing.py``).
   * - OS3
     - The first sets kept the budget's cross ratio of 0.95. The gm rule held at every corner but broke in 7 of 40 mismatch samples (largest 1.0166, sigma 0.0265), although their loop gain stayed under 0.77.
     - high
     - The cross device is 0.91 of the diode's width, and the sizing keeps that margin at four sigmas of the ratio's mismatch, with the sigma taken as 0.04 um over the square root of the diode's gate area. Rest's loads grew to 24/0.18 um, which cost about 6 % of its GBW in the model.
     - ``sizing samples`` (largest 0.940 and 0.947); ``test_ratio_margin_against_mismatch`` (``tests/test_sizing.py``).
   * - OS4
     - A bare second-order fit of the test biquad's response left 12 to 20 % rms error, and its Q moved with the fit band (1.46 to 1.60 for one design, in a side run that is not kept), so the shift of 1/Q depended on a choice of band.
     - medium
     - f0 and Q are those of the pole pair of a model with a far pole and a zero, which leaves at most 0.8 % over every run of the three tables. A fit that leaves more than 2 % fails.
     - ``test_fit_reads_the_pair_under_a_far_pole_and_a_zero`` and ``test_a_response_that_the_model_cannot_follow_fails`` (``tests/test_biquad.py``).
   * - OS5
     - Over a swing of 150 mV a side the cross-coupled device leaves saturation, because its gate follows the other first-stage node. opamp_rest reads -34, -28 and -39 mV at the three locked corners, and opamp_b1 +4 to +17 mV. The bench holds VDSAT at its operating point while the swing moves the current.
     - medium
     - None in this step. The headroom row takes its stated minimum in the op-amp's signoff step, and the filter's im3 row judges the distortion that this costs.
     - Stretch row headroom_trough of ``signoff/opamp.toml``.
   * - OS6
     - At the crossings the test biquad's 1/Q moves by -0.16 to -0.20 (ss, -40 C) and +0.12 to +0.15 (ff, 85 C) after re-tuning, over both sets and every Q, and the code makes it worse than the typical code. With ideal bias the same sections move about half as far (opamp_b1 at Q 1.6: -0.077 and -0.089 at 1.2 and 1.14 V, +0.051 and +0.106 at 1.14 and 1.26 V).
     - high
     - None in this step. The constant-gm reference's current falls cold and rises hot, and the op-amp's gain and GBW follow it, so the cause is the bias generator's, and its step takes it. The rest follows temperature and the MOS corner in the op-amp.
     - The test biquad's table and its ideal-bias study (Op-amp sizing and schematic, section The test biquad); plan:filter:bias and the crossings rows of ``signoff/pending``.
   * - OS7
     - With r of 1.07 and the typical code at 3, slow_hot takes code 0 and the continuous code at ss, -40 C falls to -0.18 (1.2 V) and -0.61 (1.14 V), so the section runs out of codes. With r and s of 1.12 every corner and crossing takes codes 1 to 5.
     - medium
     - None in this step. The fit chooses r, the typical code and the target together (DR21 and DR26).
     - The test biquad's table, both r.
   * - OS8
     - The earlier feasibility run's uncorrected section of Q 1.6 read 0.61. Our decks read 0.88 with hand sizes at the same currents and level, and the cause was not found.
     - low
     - Nothing is built on the earlier 0.61. Q comes from our own test biquad, whose fit is held to an ideal op-amp within 1 %.
     - ``python -m porvane.amplifier.feasibility report`` (Op-amp sizing and schematic, section The earlier feasibility run).
   * - OS9
     - Each mirror output sits at another VDS than its diode, so at slow_hot (``sizing.simulate``'s bench at 4c1d323) the tails carry 361 uA for 390 uA, the level shifts 282 uA for 250 uA and the sinks 290 uA for 300 uA (b1). The pair's gm is 6 % and the level shift's 9 % off the prediction, which takes the design currents.
     - low
     - None in this step. Every gm is within the 10 % bound, and a mirror held at equal VDS would cost the headroom that the tail and sink lack. The bias generator's step sizes its outputs and may trim the units.
     - ``test_prediction_holds_at_the_worst_corner`` (``tests/test_sizing.py``).

Bias generator at schematic level
---------------------------------

The work of *bias generator at schematic level: the reference, the load-well bias and the start-up, held over the corners and crossings* (the note Bias generator) changed the bias that the plan describes. The plan's constant-gm reference gave way to a threshold-referenced one, whose current goes as VT/R, after six options were run in the budget's filter at every locked corner and crossing. The loads' wells take their bias from a weak-inversion PMOS diode of the bias block, and every op-amp bench takes WELL from ``bias_ref``. The rows below give, for each finding of the plan that this step covers, what the runs showed, and then the findings that the step made itself (BG1 to BG5). The filter's figures are from ``python -m porvane.amplifier.bias filters`` (the chosen option at ca2fbe1, the budget's own design at 0b1c7a8), the start-up's from ``signoff run signoff/opamp.toml`` at 5e6d770 and ``python -m porvane.amplifier.startup crossings`` at 72809be. None of them was made on extracted views.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix or reason for none
     - test or run
   * - DR8
     - Nothing gated start-up, and a fast ramp can start a reference that stays dead on a slow one.
     - high
     - The bias block's startup_ready and startup_branch are gating own rows of ``signoff/opamp.toml``, at the three corners, at -40 C and at -40 C, 1.14 V, each over ramps of 10 ns and 1 ms. On the schematic the reference is ready at most 18.2 ns after the fast ramp and within its band before the slow ramp ends, and the branch draws at most 0.140 uA (0.399 uA at ff, 85 C, 1.26 V). The rows stay open until the bias block has a layout. The filter's own rows and cm_settle wait for the filter.
     - Rows startup_ready, startup_ready_cold, startup_ready_cold_low, startup_branch, startup_branch_cold and startup_branch_cold_low; ``tests/test_startup.py``.
   * - DR15
     - Start-up rows judged device currents, which extraction renumbers, against the bench's own operating point.
     - medium
     - The bench reads V(RREF) at the top of the reference resistor and the drop from VDD to SUS on the start-up branch's rppd sense resistor, both labelled nets, against ``cells/bias_targets.toml``, which the generator writes from the block's live operating point at each case with a fingerprint of the netlist. A stale or missing case fails.
     - ``tests/test_startup.py`` (a stale fingerprint, a missing case, values just past the band on either side, a run that never settles).
   * - DR29
     - A fit whose objective covers the crossings would let a case that fails for its bias set the pole set.
     - high
     - The bias was designed first. With it the crossings' ripple on the budget's pole set falls from at most 8.48 dB to at most 4.17 dB and their attenuation at 528 MHz stays at 39.9 dB or more, so the crossings that the fit reports start from the real bias.
     - The options' tables (Bias generator, section The options); the pole fit's report of every crossing, from *pole fit and biquad transfer functions*.
   * - DR30
     - Biquad 1's gain band came from runs with the constant-gm bias, which drew 13.80 mA at ff, 85 C, 1.14 V.
     - high
     - With the chosen bias the budget's filter draws 9.05 mA there and 9.87 mA at 1.26 V, and 8.10 to 10.02 mA at the locked corners. Its noise is 22.43 nV/sqrt(Hz) at slow_hot (22.18 with the constant-gm bias), and its IM3 -50.3 dBc at slow_hot and -43.6 dBc at fast_cold. The band's edges are the fit's to measure at this bias.
     - The budget's filter with the chosen bias at every corner (Bias generator, section The chosen bias in the budget's filter); the fit's noise and IM3 runs.
   * - DR32
     - ff, 85 C, 1.26 V was never run, and the slow, cold start-up ramp went to 1.2 V only.
     - medium
     - ``cascade.CORNERS`` and every run of this step include ff, 85 C, 1.26 V. The budget's constant-gm bias drew 15.49 mA there and the chosen one 9.87 mA, with the start-up branch at 0.399 uA, its largest. The startup rows run at -40 C and 1.14 V as well.
     - ``bias filters`` and ``startup crossings``; row startup_ready_cold_low.
   * - BG1
     - Removing the start-up does not leave the reference dead. At typical it starts from both ramps, and an operating point started from the dead state reaches the live one, at ss, -40 C as well, so the issue's known-answer case fails.
     - medium
     - None found. The start-up stays, because leakage that starts the loop in these models is not a design margin. The case stays in as an expected failure and as miss:no_startup_dead_state, and a stand-in reference held at 0 V gives the bench its known answer.
     - ``test_without_startup_the_reference_stays_dead`` (expected to fail) and ``test_dead_reference_reads_the_run_length`` (``tests/test_startup.py``).
   * - BG2
     - IM3 at ff, 85 C gets worse as the bias current falls: -38.6 dBc at a biquad-1 V_ocm of 0.363 V with the constant-gm reference, -34.2 dBc at 0.420 V with the chosen one (1.14 V), and -32.3 dBc at 0.554 V with a deeper well bias (1.26 V).
     - high
     - None in this step. The hot IM3 follows V_ocm over every option, which points at the top of the stack (the level-shift followers' sources) as the budget expected, but no run names the device. It stands as plan:review:im3_ff_hot_low with the new figures.
     - The options' tables; plan:review:im3_ff_hot_low.
   * - BG3
     - Every resistor corner of the kit pairs wcs with the slow MOS corner, so a current of V/R or V/R^2 falls at slow_hot, where the op-amps need more. The chosen reference gives 6 % less there and the ripple grows from 2.63 to 3.19 dB.
     - medium
     - Taken as the cost of holding the crossings and the hot supply. The pole fit pre-distorts with this bias and scores the locked corners. The two sums of the options table keep slow_hot within 2.86 to 2.98 dB, but draw 12.15 to 13.01 mA at ff, 85 C, 1.26 V.
     - The options' tables; the pole fit.
   * - BG4
     - A forward well bias deep enough to help V_ocm at ss, -40 C, 1.14 V (0.50 V there) is 0.45 V at slow_hot, where the wells draw 389 nA against a sink of 3.70 uA, 9.5 times their current where ten times is asked, and it costs 7 dB of IM3 at typical.
     - medium
     - The weak-inversion diode is kept (0.23 to 0.41 V, 41 times the wells' worst current). The crossing stays out of reach after a fourth attempt.
     - Option vt_rppd_deep_well at four corners (Bias generator, section The load wells); plan:review:ss_cold_low_swing.
   * - BG5
     - The filter's supply rises faster than the bias current at ff, 85 C, 1.26 V (1.34 times its typical value for 1.11 times the IB with sum_ctat), because the output stacks draw more at 1.26 V, so a reference held within 11 % there still broke the 12 mA row.
     - low
     - The chosen reference falls to 0.87 of its typical current there, and the filter draws 9.87 mA.
     - The options' tables.
