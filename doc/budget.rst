Op-amp budget
=============

This note decides, before the op-amp is sized or drawn, whether the lead paper's self-biased op-amp (its Section 4.2) can close noise, supply current and output swing together at 1.2 V, and with which input. It holds the gm/ID tables, the output-stack study, the joint budget at biquad 1's output and the weighing of the two input changes of Porvane architecture, section Budgets. The targets that the sizing reads are in ``cells/opamp_targets.toml``.

Every figure below was made on this machine by the commands named with it, and each section names the commit of its runs. Results are written to ``build/budget`` and are not committed. The generated tables are committed with the command that wrote them in their first line.

The study op-amp
----------------

The op-amp is the schematic of ``porvane/amplifier/schematic.py``. A degenerated NMOS pair with split tails (one degeneration resistor between the two sources) drives a diode-connected PMOS load in parallel with a cross-coupled PMOS pair. Each first-stage output drives an NMOS source follower with an NMOS current sink. Each input reaches its pair gate through a PMOS level-shift follower with its bulk on its source. Every current is mirrored from one IB input, which the constant-gm bias generator of ``schematic.bias_subckt`` feeds, and every sink is built of fingers of one unit geometry that carries the IB current. The op-amp and the bias are drawn in the kit's transistors, and the bias generator's resistor is the kit's rppd. These elements of the study are ideal. The supply is an ideal source. With forward well bias, the 0.3 V well source is ideal until the bias block makes it. The degeneration is a plain SPICE resistor, with no corner, no parasitic and no noise beyond the thermal noise of its value, and the sizing draws it in rppd. In the AC-coupled designs of the input weighing, the 2 pF coupling capacitor and the gate-bias source VG are ideal, and where ``pseudo_ohm`` is set a plain resistor stands in for the pseudo-resistor. The designs with ``ideal_bias`` replace the bias generator by ideal current sources. The filter's resistors and capacitors are ideal elements scaled by the kit's resistor and MIM corner factors, with the thermal noise of their values.

Two sizings are used, both from ``cells/budget.toml``. They are first sizings for the en that each section's share of the noise allows, and the next issue sizes them from the tables.

.. list-table:: Op-amp sizings (total width/length in um, fingers; currents per side)
   :header-rows: 1

   * - device
     - b1 (biquad 1)
     - rest (biquads 2 and 3)
   * - NMOS pair
     - 64/0.13, 32
     - 40/0.13, 20
   * - PMOS diode load
     - 30/0.13, 15
     - 20/0.13, 10
   * - PMOS cross-coupled load
     - 28.5/0.13, 15
     - 19/0.13, 10
   * - NMOS output follower
     - 160/0.13, 80 (plain design 80/0.13, 40)
     - 54/0.13, 27
   * - PMOS level-shift follower
     - 80/0.13, 40
     - 48/0.13, 24
   * - sink unit (one finger at 10 uA)
     - 10/0.5 (plain design 5/0.5)
     - 10/0.5 (plain design 5/0.5)
   * - pair current
     - 390 uA
     - 250 uA
   * - output follower current
     - 300 uA
     - 200 uA
   * - level-shift current
     - 250 uA
     - 150 uA
   * - degeneration
     - 10 ohm
     - 10 ohm

The filter around it is the cascade of ``porvane/amplifier/cascade.py``: three Tow-Thomas biquads from a 0.1 dB Chebyshev start (f0 and Q of each section in the designs table), each biquad's passives pre-distorted at typical against the real op-amps (``budget predistort``), the rated load on the output, and the tuning code of R3 and R4 found again at each corner so that the -1 dB edge sits at 264.6 MHz (``cascade.retune``). R and C take the kit's resistor and MIM corners through their factors. Each run (``python -m porvane.amplifier.budget run DESIGN CORNER``) writes the filter's ac figures, its operating point (supply current with the bias generator, the output common mode of every op-amp, each sink's VDSAT and the well current), the input-referred noise averaged from 10 to 200 MHz with the contribution of every device, a second noise run with the filter's resistors made noiseless, and the two-tone IM3 run with the trough of every op-amp output.

The corners are those of ``cascade.CORNERS``. The three locked corners are typical (tt, 27 C, 1.2 V), slow_hot (ss, 85 C, 1.2 V, wcs R and C) and fast_cold (ff, -40 C, 1.2 V, bcs R and C). The crossings of the plan are ss_cold (ss, -40 C, 1.2 V), ss_cold_low (ss, -40 C, 1.14 V), ff_hot_low (ff, 85 C, 1.14 V) and ff_cold_high (ff, -40 C, 1.26 V).

gm/ID tables
------------

``make tables`` runs ``python -m porvane.amplifier.gmid build build/gmid/gmid.csv``, which sweeps sg13_lv_nmos and sg13_lv_pmos in ngspice (VGS from 0 to 1.2 V in 25 mV steps, lengths 0.13, 0.18, 0.25, 0.35, 0.5, 0.75, 1 and 2 um, VDS magnitudes of 0.05, 0.1, 0.2, 0.4, 0.6, 0.9 and 1.2 V, source-to-bulk voltages of -0.3, 0 and +0.3 V mirrored for the PMOS, a device of ten 2 um fingers) at typical, slow_hot, fast_cold, ss at -40 C and ff at 85 C. Each row holds gm/ID, ID/W, gm/gds, fT, VDSAT, VTH, Cgg/W, the gate-to-drain capacitance per width with its overlap, the drain junction capacitance per width and the noise factor. The table runs to about 72 000 rows, so it is built, not committed. Its first line names the generator with a fingerprint of the grid and the kit's model files, and the reader refuses a table whose fingerprint differs.

The op-amp's sizing (Op-amp sizing and schematic, section Sizing) added the bulk bias, the drain capacitances, the two upper and the lowest VDS and the 2 um fingers. Until then the device had ten 1 um fingers, and at a finger width of 1 um an NMOS follower of 160/0.13 um at 300 uA sits about 13 mV lower in VGS at slow_hot than one of 2 um fingers, which the op-amp uses. That sweep also wrote its vectors on one command line, and ngspice drops the end of a very long line. At 40 devices a deck it kept every vector (the old generator, run again for the PMOS at typical and the NMOS at slow_hot, gave no curve whose current stays flat over VGS), and the figures below were read from it. At 120 devices a deck (with the bulk bias) it lost vectors, and a vector that was not saved reads as its final value in every row, so the sweep now saves and writes 88 vectors a line.

``tests/test_gmid.py`` holds the table to physics and to a second simulation. gm/ID stays below q/kT at the temperature of every row (38.7 /V at 27 C), gm, ID and gds read from the table at one bias agree with an ngspice operating point of one device at that bias within 2 %, and a missing file, a garbled row, a missing column or a stale fingerprint each fail with an error that names the file.

The sink's unit was chosen from these tables, read at a VDS magnitude of 0.2 V with ``gmid.load`` and ``Table.curve`` on the table that ``make tables`` built at 728cc7d, with 1 um fingers and no bulk bias. The generator's deck later gained ``set num_threads=1``, and a table built with it at 955a025 matched one built at 1acdb22 in every row, so the figures below stand:

.. list-table:: NMOS sink unit at 10 uA, from the gm/ID table
   :header-rows: 1

   * - unit (um)
     - ID/W (uA/um)
     - corner
     - gm/ID (1/V)
     - VDSAT (V)
     - gm/gds
   * - 5/0.5
     - 2.0
     - typical / slow_hot / ss, -40 C
     - 17.1 / 14.6 / 20.4
     - 0.135 / 0.156 / 0.111
     - 17.3 / 14.7 / 19.7
   * - 10/0.5
     - 1.0
     - typical / slow_hot / ss, -40 C
     - 20.7 / 17.7 / 25.1
     - 0.124 / 0.143 / 0.100
     - 17.8 / 15.3 / 20.4
   * - 10/1
     - 1.0
     - typical / slow_hot / ss, -40 C
     - 17.7 / 14.9 / 21.5
     - 0.133 / 0.155 / 0.107
     - 22.0 / 18.9 / 24.5
   * - 20/1
     - 0.5
     - typical / slow_hot / ss, -40 C
     - 21.4 / 18.0 / 26.2
     - 0.121 / 0.142 / 0.097
     - 22.8 / 19.6 / 25.5

The model's VDSAT of a sink in moderate inversion is 0.14 to 0.16 V at slow_hot, above the 3 to 4 kT/q (0.09 to 0.12 V) that the plan took for weak inversion, so the margins below are read against the model's own VDSAT (its vdss at the operating point), which is the stricter of the two. Halving ID/W buys about 13 mV of VDSAT at slow_hot and costs twice the sink's area. A longer sink buys output resistance, not VDSAT.

Output stack
------------

The output stack is VDD, one PMOS load (diode and cross device in parallel), one NMOS follower and its NMOS sink. V_ocm is VDD minus the load's VSG minus the follower's VGS, and the IM3 tones swing each biquad-1 output around it. The sink leaves saturation when an output falls below the sink's VDSAT, so the study reads, at biquad 1's output, V_ocm from the operating point, the sink's VDSAT (its vdss at the operating point) and the trough, the lowest value that output reaches in the transistor-level im3 run. The margin is the trough minus VDSAT, on the output where it is least. Troughs are read from the whole filter, not from V_ocm minus the peak, because the followers swing asymmetrically.

``python -m porvane.amplifier.stack run`` runs every design of ``cells/budget_stack.toml`` at the seven corners with ``budget.run`` (ac, operating point and im3), and ``python -m porvane.amplifier.stack report`` wrote doc/stack_tables.rst from those runs at commit ae04872. The runs were made with the designs of commit 728cc7d. Commit 48fa265 moved the chosen stack into the op-amps of ``cells/budget.toml`` and gave the plain design changes that undo it, and the netlist of every stack design was compared before and after that commit and found unchanged. One case (both_2 at ss_cold) stopped at the run's limit of 1800 s while ten other runs shared the machine's cores, and it was run again alone at 48fa265 (39 s). The runs now carry no limit in seconds (design review, BU5).

The plain design is the budget's filter (biquad-1 gain 2, resistors at 3 kohm, op-amps b1, rest and rest) with the stack as first sized: load wells on VDD, follower bulk on VSS, a sink unit of 5/0.5 um and biquad 1's followers at 80/0.13 um. The plain designs at gains 1 and 1.4 have their own pre-distorted passives. Each option changes every op-amp of the plain design of its gain (the follower and load widths only biquad 1's) and keeps that design's passives, so the retune finds its edge again at each corner, and its ripple is not a figure of the option. The last column but one is the least margin over the outputs of biquads 2 and 3.

.. include:: stack_tables.rst

What the stack study shows
~~~~~~~~~~~~~~~~~~~~~~~~~~

At slow_hot and gain 1 the plain stack sits at a V_ocm of 0.159 V and its sink's margin at the trough is -42 mV. The levers add as follows (slow_hot, gain 1, from doc/stack_tables.rst):

.. list-table:: V_ocm and biquad-1 sink margin at slow_hot, gain 1
   :header-rows: 1

   * - option
     - V_ocm (V)
     - sink VDSAT (V)
     - margin (mV)
   * - plain
     - 0.159
     - 0.154
     - -42
   * - load wells 0.3 V below VDD
     - 0.197
     - 0.154
     - -5
   * - follower bulk on its source
     - 0.172
     - 0.154
     - -31
   * - both
     - 0.213
     - 0.154
     - +9
   * - both, sink unit 10/0.5 um
     - 0.209
     - 0.142
     - +15
   * - both, sink unit 10/1 um
     - 0.205
     - 0.155
     - -1
   * - both, sink unit 20/1 um
     - 0.200
     - 0.143
     - +5
   * - as 10/0.5 um, biquad 1's followers 160/0.13 um
     - 0.239
     - 0.142
     - +44
   * - as above, biquad 1's loads twice as wide
     - 0.284
     - 0.142
     - +95

Forward well bias of the loads is the largest single lever (+38 mV), and the follower's bulk on its source adds 13 to 16 mV on top of it, close to the 7 to 25 mV of the bare-stack run. Halving the sink's ID/W lowers its VDSAT by 12 mV, as the gm/ID table predicts, and a longer sink buys no margin. Doubling the follower's width lowers its VGS by about 30 mV at slow_hot, and doubling the loads raises V_ocm by a further 45 mV but lowers the first stage's gain, which moved ripple at slow_hot from 2.86 to 4.27 dB on the same passives. The trough stays 45 to 65 mV below V_ocm at gains 1 to 2, well short of the 75 mV times the gain that a symmetric swing would give, because the followers swing asymmetrically.

None of the stack runs in weak inversion. Read from the gm/ID table at slow_hot (as above), the 80/0.13 um follower at 300 uA sits at a gm/ID of 16.3 /V (VGS 0.487 V) and the 160/0.13 um one at 19.7 /V (0.448 V), and the 30/0.13 um diode load at about 200 uA at 10.7 /V (VSG 0.590 V), against about 30 /V for weak inversion at 85 C. The load is the furthest from weak inversion and holds the largest drop, which is why doubling it buys the most V_ocm. Doubling it also costs gain, because the first stage's gain is the pair's gm over the diode's gm less the cross device's, and doubling both loads doubles that difference.

The well current, the current that the forward-biased source junctions of the 24 load devices of six op-amps draw from the well source, is 28.4 nA at slow_hot and 33.5 nA at ff, 85 C, 1.14 V (40.6 and 48.0 nA with biquad 1's loads doubled), about 5 nA an op-amp. At -40 C it is a few pA. The bias block can hold the wells with a replica of that size.

Biquad-1 gain moves the trough less than its size suggests. At slow_hot the plain stack's margin is -42, -47 and -52 mV at gains 1, 1.4 and 2, and with both well and source options +9, +1 and -5 mV. The filter's IM3 at the output does not follow the swing of biquad 1 at all: at slow_hot it is -41.9, -38.9 and -43.7 dBc for the plain stack at the three gains, because the third-order products of the three sections add with their own phases at the output.

Crossings and the slow, cold, low corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss, -40 C, 1.2 V the options bring the margin from -40 mV (plain, gain 1) to 0 (both), +4 (with the 10/0.5 um sink) and +22 mV (with biquad 1's wide followers). At ff, 85 C, 1.14 V and at ff, -40 C, 1.26 V every option keeps at least 35 mV, and the budget's design 138 mV or more.

At ss, -40 C, 1.14 V the stack cannot be raised far enough. Both thresholds rise at ss and at -40 C, and the load's VSG and the follower's VGS together leave about 0.09 V of a 1.14 V supply, while the sink needs 0.093 V at its 10/0.5 um unit. Three attempts were made, each on top of the one before, at gain 1 where the swing is least:

#. Sink unit 10/0.5 um in place of 5/0.5 um (sink_wide_1): V_ocm 0.086 V, margin -41 mV (from -44 mV with both options).
#. Biquad 1's followers 160/0.13 um (follower_wide_1): V_ocm 0.105 V, margin -25 mV, and the other op-amps' outputs -35 mV.
#. Biquad 1's loads twice as wide (loads_wide_1): V_ocm 0.133 V, margin +8 mV on biquad 1, but the other op-amps' outputs stay at -35 mV, ripple rises, and the filter's IM3 is -37.5 dBc.

The budget's design at gain 2 reaches a V_ocm of 0.105 V there, a margin of -31 mV and an IM3 of -39.8 dBc (``budget run budget ss_cold_low --analyses im3`` at 48fa265). The crossing stays out of reach of this stack and stands in ``signoff/pending`` as plan:review:ss_cold_low_swing with that best figure. Closing it would need a stack that does not put a PMOS VSG and an NMOS VGS in series under 1.14 V at -40 C (a load with a lower threshold or a follower of another kind), which is a change of the op-amp's topology for the next issue to weigh.

Joint budget
------------

The budget's design is the one that the stack study and the runs below chose: the highest-Q section first, biquad-1 gain 2, every resistor at 3 kohm, op-amp b1 in biquad 1 and op-amp rest in biquads 2 and 3, both with the raised stack (load wells 0.3 V below VDD, follower bulk on its source, sink unit 10/0.5 um) and biquad 1's followers at 160/0.13 um, DC-coupled through the PMOS level-shift followers, with split tails and 10 ohm of degeneration, and the constant-gm bias generator. The other designs of doc/budget_tables.rst each change one thing.

``python -m porvane.amplifier.budget run DESIGN typical slow_hot`` ran each design at commit 48fa265 (the plain design at 728cc7d, whose netlist did not change), and ``python -m porvane.amplifier.budget report doc/budget_tables.rst --design budget --design plain --design narrow_follower --design gain_1p4 --design gain_1p7 --design level_1k5 --design low_q_first --design six_b1 --design ideal_bias --opamp b1 --opamp rest`` wrote the tables at 1d9824a (the op-amp groups table ran again there, with the same figures). The noise split is the contribution of every device in the noise run, summed by part. A second noise run with the filter's resistors made noiseless checks that split: its total agrees with the non-resistor shares to within 0.01 nV/sqrt(Hz) in every design. Since 955a025 a run whose two figures differ by more than 2 % fails and writes no result.

.. include:: budget_tables.rst

Margins at slow_hot
~~~~~~~~~~~~~~~~~~~

.. list-table:: The budget's design at slow_hot against the specification
   :header-rows: 1

   * - figure
     - value
     - limit
     - margin
   * - input noise, 10 to 200 MHz
     - 22.18 nV/sqrt(Hz)
     - 25 nV/sqrt(Hz)
     - 2.82 nV/sqrt(Hz) (11 %)
   * - supply current, with the bias generator and the decoder
     - 9.05 mA
     - 12 mA
     - 2.95 mA
   * - IM3 at the output
     - -47.8 dBc
     - -40 dBc
     - 7.8 dB
   * - biquad-1 sink margin at the IM3 trough
     - +26 mV (V_ocm 0.239 V)
     - 0
     - 26 mV
   * - ripple
     - 2.61 dB
     - 1.5 dB
     - unmet (see below)

At typical the same design gives 19.18 nV/sqrt(Hz), 9.20 mA, -53.2 dBc and a sink margin of +102 mV.

How each lever was set
~~~~~~~~~~~~~~~~~~~~~~

* **V_ocm first.** The raised stack took biquad 1's V_ocm at slow_hot from 0.158 V (plain) to 0.208 V (narrow_follower) and 0.239 V (budget), and its sink margin from -52 to -1 and +26 mV. It cost 0.76 mA (the wider sinks' mirrors and the forward-biased wells together), no noise (21.77, 22.16 and 22.18 nV/sqrt(Hz)), and it bought 4.1 dB of IM3 at slow_hot.
* **Biquad-1 gain.** Noise falls close to the inverse of the gain: 30.18, 25.46 and 22.18 nV/sqrt(Hz) at gains 1.4, 1.7 and 2 at slow_hot (gain times noise 42.3, 43.3 and 44.4). Only gain 2 meets the noise row, and with the raised stack it keeps the best IM3 (-42.3, -42.7 and -47.8 dBc) and a positive sink margin (+34, +29 and +26 mV).
* **Resistor level.** At 1.5 kohm the noise falls to 19.08 nV/sqrt(Hz), but the followers then drive twice the current into the network and IM3 fails (-35.8 dBc at slow_hot, -30.6 at typical). The level stays at 3 kohm.
* **Section order.** With the lowest-Q section first the noise is 37.04 nV/sqrt(Hz), because the later sections' noise is then referred through less gain. The highest-Q section goes first.
* **Group currents.** Six op-amps of the b1 sizing give 20.88 nV/sqrt(Hz) for 12.01 mA, over the supply limit before any margin. Biquads 2 and 3 take the smaller rest sizing, which costs 1.3 nV/sqrt(Hz) and saves 3.0 mA.
* **Bias.** The constant-gm generator and its mirrors add no noise that shows (22.31 nV/sqrt(Hz) with ideal bias currents, 22.18 with the generator, whose current is a little higher at 85 C) and draw 0.53 mA at slow_hot (9.05 against 8.52 mA) and 0.24 mA at typical. The decoder's leakage, from a 3-to-8 decoder of the kit's standard cells at slow_hot (``budget.decoder_leakage``), is 1.1 nA.

Sources of noise
~~~~~~~~~~~~~~~~

At slow_hot the filter's resistors give 43.9 % of the noise power (14.70 nV/sqrt(Hz) of 22.18), the level-shift followers and their current sources 28.3 %, the diode and cross loads 16.9 %, the input pairs 9.8 % and the degeneration 0.6 %. The output followers, the sinks, the tails and the bias generator each stay below 0.3 %. The resistors' part rose from 12.88 nV/sqrt(Hz) at typical to 14.70 at slow_hot, 1.14 times, as the plan's 1.15 for sqrt(kTR) with wcs resistors at 85 C predicts. Of each op-amp's own noise the level shift is the largest part, so the sizing should spend current there first: biquad 3's followers give as much as biquad 1's (8.2 and 7.5 % at slow_hot).

The engine's figures are held by tests against values that it does not compute itself. ``test_resistor_pairs_referred_to_the_input`` (``tests/test_cascade.py``) compares the noise of biquad 1's R1 and R2 pairs with 4kTR referred to the input through R1/R2, within 3 %. ``test_level_shift_noise_is_referred_through_the_shifter_gm`` (``tests/test_budget_engine.py``) compares the level-shift follower's input-referred noise with its drain noise over gm squared at the operating point, within 10 %. It takes the drain noise densities from the model at that point, so it holds the referral and not the model's noise. The IM3 figure of ``cascade.two_tone_dbc`` is compared with 3/4 a3 A^2 / a1 for two tones through a known cubic, within 0.5 dB, and reads 6 dB higher when the product is doubled (``tests/test_cascade.py``). The supply current was compared by hand here: the op-amp benches give 2 x 1.89 + 4 x 1.19 = 8.54 mA at slow_hot, against 8.52 mA for the whole filter with ideal bias.

The op-amp groups
~~~~~~~~~~~~~~~~~

The op-amp groups table comes from one op-amp on its bench (``cascade.opamp_ac`` and ``cascade.opamp_noise``, ideal IB source, loaded by 1.5 kohm and 0.6 pF). Biquad 1's op-amp draws 1.89 mA at slow_hot with an en of 6.53 nV/sqrt(Hz), 13.9 dB of loaded DC gain, 1.36 GHz of GBW and 49 degrees of phase margin. Each op-amp of biquads 2 and 3 draws 1.19 mA with 8.29 nV/sqrt(Hz). The plan's first estimate asked for about 3 nV/sqrt(Hz) in biquad 1. The whole-filter runs meet the noise row with 6.53, so the estimate's noise gain of 2 to 3 overstated how the op-amps' own noise reaches the input in this cascade. We did not split that noise gain out by section.

What stays open
~~~~~~~~~~~~~~~

* **Ripple.** Every design of the budget tables shows 1.6 to 2.9 dB of ripple at typical and slow_hot, and the budget's design 7.2 to 8.3 dB at ss, -40 C, against the 1.5 dB row. The pre-distortion fits each design's passives at typical and ends 1.58 dB rms from the Chebyshev target for the budget's design, with the high-Q section's R4 at 19.3 times its ideal value against the fit's bound of 20, so op-amps of 13 to 14 dB loaded gain cannot hold a Q of 4.6 even at typical. This belongs to the pole fit and the sizing, and stands in ``signoff/pending`` as plan:review:pole_set_reach with the best figure.
* **IM3 at ff, 85 C, 1.14 V.** The budget's design gives -37.0 dBc there (fast_cold -42.1 dBc), with sink margins above 130 mV, so the sink is not the cause. We did not run the check that would name the device, and we expect it at the top of the stack, where the raised V_ocm lifts the pair's gates and squeezes the level-shift followers' current sources. Pending as plan:review:im3_ff_hot_low.
* **Supply current at ff, 85 C, 1.14 V.** The constant-gm generator's current rises with bcs resistors and at 85 C, and the filter draws 13.80 mA there. The locked supply_current row holds at the three locked corners (9.20, 9.05 and 9.02 mA), but the bias generator's resistor and its tracking need the next issue's attention. Pending as plan:review:supply_ff_hot_low.
* **Isolated-well follower.** The budget adopts the follower bulk on its source, which needs the pair's isolated p-well option (one p-well per device over nBuLay inside an NWell ring) through signoff before the op-amp is drawn. Pending as plan:review:isolated_well_pair.
* At ss with bcs resistors at 27 C, which is neither a locked corner nor a crossing, the sink margin is -12 mV (``budget run budget ss_bcs``). It is written down here and not listed.

Input stage
-----------

The two input changes of the plan were run on the budget's design (``cells/budget_inputs.toml``) with ``python -m porvane.amplifier.inputs run DESIGN`` at 48fa265: the filter at typical and slow_hot with noise and IM3, and at a third corner with the tail and gate operating point (ss_cold for the tails, fast_cold for an AC-coupled input, whose high-pass corner moves most there). ``python -m porvane.amplifier.inputs drift budget_ac 0.70 0.747 0.80`` swept the gate bias of the AC-coupled input, and ``python -m porvane.amplifier.inputs report budget budget_common budget_r40 budget_common_r40 budget_ac budget_acr --drift budget_ac`` wrote doc/input_tables.rst at ae04872.

**Common tail against split tails.** A tail's noise current is common mode under a common tail and differential under split tails, but at real bias the tails give 0.02 % of the noise at slow_hot, so the common tail changes nothing that shows (22.18 nV/sqrt(Hz) either way). With the plan's 40 ohm in each source the common tail drops 9.5 to 15.2 mV across each resistor and takes 8 mV of the tail sink's headroom at slow_hot (33 against 41 mV), and 40 ohm of degeneration costs 1.2 nV/sqrt(Hz) and 1.9 dB of IM3 over the 10 ohm of the budget's design. The split tails with 10 ohm stay.

**AC-coupled input against the PMOS followers.** The AC-coupled design (budget_ac) has a 2 pF coupling capacitor and a pseudo-resistor of two diode-connected PMOS in series from each gate to VG. The pseudo-resistor cannot carry the pair's gate tunnelling current (up to 3 pA at typical) without dropping much of VG: with VG at 0.747 V the gates sit at 0.51 to 0.54 V at typical, 0.43 V at fast_cold and 0.28 to 0.34 V at ss, -40 C, and the tail sink is in triode at all three (headroom -76, -83 and -93 mV). Raising VG to 0.8 V does not help at the cold corners. As drawn, the AC-coupled input does not bias. With a plain 100 Mohm resistor standing in for a pseudo-resistor that would hold the gates (budget_acr), the AC-coupled input would give 17.92 against 22.18 nV/sqrt(Hz) and 6.38 against 9.05 mA at slow_hot, an IM3 of -49.0 against -47.8 dBc, the same sink margin (+27 against +26 mV), and a high-pass corner of 151 to 161 Hz, well under the 20 kHz limit. The coupling divider Cc/(Cc+Cgate) of 0.88 to 0.93 costs 0.56 nV/sqrt(Hz) of that.

The DC-coupled input with the level-shift followers closes noise, current and swing at slow_hot with the margins above, so it is kept, as the plan prefers. The AC-coupled input is not adopted, and its offset, its start-up with a precharge switch and its gate time constant (DR25) were therefore not run. Its 4.3 nV/sqrt(Hz) and 2.7 mA stand as the reserve the sizing could draw on if a working pseudo-resistor is drawn later.

Targets for the sizing
----------------------

``python -m porvane.amplifier.budget targets budget cells/opamp_targets.toml --group biquad1=b1 --group rest=rest`` wrote the targets at ae04872 from the budget's runs at slow_hot and the op-amp benches. The sizing script reads them.

.. list-table:: Targets (slow_hot unless named)
   :header-rows: 1

   * - target
     - biquad 1 (b1, sections 1)
     - biquads 2 and 3 (rest, sections 2 and 3)
   * - en
     - 6.53 nV/sqrt(Hz)
     - 8.29 nV/sqrt(Hz)
   * - current per op-amp
     - 1.885 mA (pair 390, follower 300, level shift 250 uA a side)
     - 1.186 mA (250, 200, 150 uA a side)
   * - loaded DC gain, GBW, phase margin
     - 13.9 dB, 1.36 GHz, 49.5 deg
     - 12.9 dB, 1.20 GHz, 50.1 deg
   * - output stack
     - load wells 0.3 V below VDD, follower bulk on source, sink unit 10/0.5 um, followers 160/0.13 um
     - load wells 0.3 V below VDD, follower bulk on source, sink unit 10/0.5 um, followers 54/0.13 um
   * - input
     - DC-coupled, PMOS level-shift followers, split tails, 10 ohm
     - the same

The filter-wide targets are a biquad-1 gain of 2 (1 and 1 after it), every resistor level at 3 kohm, the highest-Q section first, a biquad-1 V_ocm of 0.239 V at slow_hot (0.292 V at typical), a sink margin of +25.7 mV at slow_hot, noise 22.18 nV/sqrt(Hz) (margin 2.82), supply 9.048 mA (margin 2.952) and IM3 -47.84 dBc (margin 7.84 dB).

The budget's design at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

From ``python -m porvane.amplifier.budget run budget CORNER`` at 48fa265 (noise and IM3 at typical and slow_hot, IM3 alone elsewhere); V_ocm is the lower of biquad 1's two op-amps.

.. list-table::
   :header-rows: 1

   * - corner
     - ripple (dB)
     - supply (mA)
     - V_ocm (V)
     - sink margin (mV)
     - IM3 (dBc)
   * - typical
     - 2.04
     - 9.20
     - 0.292
     - +102
     - -53.2
   * - slow_hot
     - 2.61
     - 9.05
     - 0.239
     - +26
     - -47.8
   * - fast_cold
     - 1.95
     - 9.02
     - 0.335
     - +174
     - -42.1
   * - ss_cold
     - 7.21
     - 5.09
     - 0.156
     - +14
     - -42.9
   * - ss_cold_low
     - 8.32
     - 4.60
     - 0.105
     - -31
     - -39.8
   * - ff_hot_low
     - 1.47
     - 13.80
     - 0.369
     - +138
     - -37.0
   * - ff_cold_high
     - 1.74
     - 9.70
     - 0.386
     - +223
     - -44.3
   * - ss_bcs
     - 2.55
     - 8.69
     - 0.172
     - -12
     - -47.9
   * - ff_wcs
     - 1.80
     - 9.66
     - 0.404
     - +211
     - -42.3
