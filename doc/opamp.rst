Op-amp sizing and schematic
===========================

The filter's op-amp is the lead paper's self-biased two-stage op-amp with the input and output stack that the budget chose (Op-amp budget, section Joint budget). Two parameter sets are sized: ``opamp_b1`` for the two op-amps of biquad 1, and ``opamp_rest`` for the four op-amps of biquads 2 and 3. This note gives the sizing method and the sizes, the schematic, the op-amp's figures at the locked corners, the reproduction of the earlier feasibility run, and the test biquad whose corner table is the pole fit's input.

Every figure below names the command that made it. The runs were made on this machine at the commit named with each table, none of them is part of CI except the signoff run of the opamp configuration, and none was made on extracted views, because the op-amp has no layout yet.

The schematic
-------------

Each input reaches its NMOS pair gate through a PMOS level-shift follower whose bulk is on its own source. The pair has split tails with one rppd degeneration resistor between the two sources, and drives a diode-connected PMOS load in parallel with a cross-coupled PMOS load on each first-stage node (XP and XN). The loads' wells sit on the WELL port, below VDD (0.3 V in this note's runs). Each first-stage node drives an NMOS source follower with its bulk on its source (an isolated p-well) and an NMOS current sink. OUTP rises when INP rises.

Every current is mirrored from the IB port. IB enters an NMOS diode of the sink's unit geometry, the tails and sinks are whole numbers of that unit, and a PMOS diode fed by one more unit sources the level-shift currents. The netlist is written from ``cells/opamp.toml`` by ``porvane/amplifier/schematic.py`` (``python -m porvane.amplifier.opamp``), and holds only the kit's sg13_lv_nmos, sg13_lv_pmos and rppd. The degeneration is an rppd bar of 10 by 0.5 um, 20 ohm at typical between the two sources, which is 10 ohm in each half circuit.

The op-amps are fed by ``bias_ref``, a cell with one output for each set. For the runs of this note it was the budget's constant-gm generator (``schematic.bias_subckt``), built of kit devices with an rppd resistor, and the WELL port was held by an ideal bench source 0.3 V below VDD. Since the bias step, ``bias_ref`` is the threshold-referenced bias block of the note Bias generator, and it makes WELL itself. The figures below keep the runs that made them.

.. list-table:: Ports
   :header-rows: 1

   * - port
     - function
   * - INP, INN
     - differential input, common mode near the output common mode
   * - OUTP, OUTN
     - differential output
   * - XP, XN
     - the first-stage nodes, brought out for the load's loop-gain bench
   * - IB
     - bias current input, 10 uA into an NMOS diode
   * - WELL
     - the PMOS loads' wells, forward-biased from the bias block's WELL output
   * - VDD, VSS
     - supply

.. list-table:: The sized sets (total width/length in um, fingers), from ``cells/opamp.toml``
   :header-rows: 1

   * - device
     - opamp_b1
     - opamp_rest
   * - NMOS pair
     - 128/0.13, 64
     - 64/0.13, 32
   * - PMOS diode load
     - 32/0.18, 16
     - 24/0.18, 12
   * - PMOS cross-coupled load
     - 29.12/0.18, 16
     - 21.84/0.18, 12
   * - NMOS output follower
     - 160/0.13, 80
     - 104/0.13, 52
   * - PMOS level-shift follower
     - 176/0.13, 88
     - 104/0.13, 52
   * - sink and tail unit (10 uA a finger)
     - 10/0.5
     - 10/0.5
   * - level-shift source unit (10 uA a finger)
     - 2/1
     - 2/1
   * - pair, output follower and level-shift current per side
     - 390, 300 and 250 uA
     - 250, 200 and 150 uA
   * - degeneration
     - rppd 10/0.5 um between the sources
     - rppd 10/0.5 um between the sources

Sizing
------

``python -m porvane.amplifier.sizing write cells/opamp.toml`` sizes both sets from the gm/ID table (Op-amp budget, section gm/ID tables) and writes the file, with its generator named in its first line. The currents, en, loaded gain and output stack of each set are the budget's targets (``cells/opamp_targets.toml``). The choices are in ``cells/opamp_sizing.toml``.

Each signal device (pair, loads, output follower, level-shift follower) is given a gm/ID and a length at the design corner, slow_hot, and its width follows from the table's current per width at that gm/ID, in whole groups of four 2 um fingers (the pair cell's ABBA groups). The diode and cross devices share one length and current density, and the cross device is 0.91 times the diode's width. The script then predicts every set at every corner of the table from the table alone. The DC levels are solved device by device (load VSG with the wells' forward bias, follower VGS, level-shift VSG, pair VGS with its source above the substrate), each device is read at its own VDS and source-to-bulk voltage, and the small-signal figures come from the nodal equations of the half circuit (pair gate, first-stage node and output), with the table's gate, gate-drain and drain-junction capacitances and the rated load. en sums the thermal noise of the level shift, its current source, the pair, the loads and the degeneration, referred to the input.

A candidate is kept only if, at the three locked corners:

* gm_cross/gm_diode is at most 0.91, and that margin of 0.09 holds at least four sigmas of the ratio's mismatch. The sigma is 0.04 um over the square root of the diode's gate area, a coefficient read from a 40-sample run of the first sets (below), so the diode must have at least 3.2 um2.
* every device's VDS is at least 50 mV above its VDSAT,
* the loaded DC gain is at least the budget's (13.9 dB for b1, 12.85 dB for rest),
* the phase margin is at least 45 degrees,
* at slow_hot, en is at most the budget's (6.53 and 8.29 nV/sqrt(Hz)), and V_ocm at least 0.2387 V (b1, the level at which the budget's sink margin was met) or 0.21 V (rest).

Every combination of pair gm/ID 10 to 18, load gm/ID 7 to 13 at 0.13 and 0.18 um, follower gm/ID 14 to 22 and level-shift gm/ID 10 to 18 is tried (3150 a set). Of the candidates whose least GBW over the locked corners is within 3 % of the best, the one with the most least gain is written. At 1f81ff9 the script kept 188 of b1's candidates and 228 of rest's, and wrote the committed file again unchanged:

.. list-table:: The chosen gm/ID at slow_hot and the table's prediction (least over the locked corners)
   :header-rows: 1

   * - set
     - pair
     - loads
     - output follower
     - level shift
     - least gain
     - least GBW
   * - opamp_b1
     - 17 /V
     - 9 /V at 0.18 um
     - 20 /V
     - 18 /V
     - 15.32 dB
     - 1.372 GHz
   * - opamp_rest
     - 16 /V
     - 10 /V at 0.18 um
     - 20 /V
     - 18 /V
     - 14.33 dB
     - 1.170 GHz

Two limits set the result. The output stack's V_ocm is the first: a load at lower gm/ID or a follower at lower gm/ID raises the GBW but drops V_ocm. Of b1's 1105 candidates whose least GBW passed 1.42 GHz, 1046 left V_ocm under 0.2387 V at slow_hot, and the 59 that kept it fell short of the budget's gain or left the tail under 50 mV of margin (a scratch count at 1f81ff9, not kept). The gm ratio's mismatch is the second. The first sets of this issue (the budget's b1 and rest, with a cross ratio of 0.95) kept the rule at every corner but broke it in 7 of 40 mismatch samples (largest 1.0166), so the ratio went to 0.91 with the four-sigma rule, which cost rest's set about 6 % of GBW against the same search without it, because its loads had to grow to 24/0.18 um.

Prediction against the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The prediction was held against the schematic at slow_hot, the locked corner with the least GBW and V_ocm, in the open-loop bench with an ideal IB of the design current, so that the table and the schematic see the same bias (``sizing.compare`` of ``sizing.predict`` and ``sizing.simulate`` at 4c1d323, and ``test_prediction_holds_at_the_worst_corner`` in ``tests/test_sizing.py``). Every figure is within its bound (gm within 10 %, V_ocm within 20 mV, GBW within 15 %):

.. list-table:: Prediction over schematic at slow_hot, less one
   :header-rows: 1

   * - figure
     - opamp_b1
     - opamp_rest
   * - gm of the diode, cross, pair, output follower
     - +4.8, +4.6, +6.0, +2.5 %
     - +4.9, +4.7, +6.0, +1.4 %
   * - gm of the level shift, its source, the tail, the sink
     - -9.0, -6.0, +4.3, +1.2 %
     - -8.9, -5.9, +4.3, +0.1 %
   * - V_ocm
     - 0.239 against 0.249 V
     - 0.253 against 0.262 V
   * - GBW
     - +9.0 % (1.372 against 1.259 GHz)
     - +7.6 % (1.170 against 1.088 GHz)
   * - loaded DC gain
     - 15.35 against 15.16 dB
     - 14.35 against 14.19 dB
   * - phase margin
     - 55.2 against 48.8 degrees
     - 55.9 against 51.0 degrees

The gm differences come from the mirrors, not from the table. In the same bench at slow_hot and the same commit the schematic's tails carry 361 uA for a design of 390 uA, the level shifts 282 uA for 250 uA and the sinks 290 uA for 300 uA (b1), because each mirror output sits at another VDS than its diode. The prediction takes the design currents. The model reads GBW 8 to 9 % high and phase margin 5 to 6 degrees high. It leaves out those current errors, the gates' resistance, the tails' and sinks' capacitance and the mirrors, and we did not split the difference between them. en was compared with ``cascade.opamp_noise`` at slow_hot, at 4c1d323: 5.02 against 5.31 nV/sqrt(Hz) (b1) and 6.58 against 6.91 (rest). The model counts neither the sinks, the tails nor the mirrors' references, and reads about 5 % low.

Against the earlier frontier
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A wider search of the same model for b1's currents (1.9 mA), with only the rule that gm_cross stays below gm_diode at 0.95 and at least 0.15 V across each current source, as in the earlier search, gave a frontier from 14.1 dB at 1.76 GHz to 16.7 dB at 1.41 GHz and 17.5 dB at 1.16 GHz (a scratch script over 1887 candidates at 72f5a82, not kept). The earlier search found 13.7 dB at 2.2 GHz and 16.7 dB at about 1 GHz. The model reads GBW about 8 % high against the schematic, so its high-gain end sits above the earlier frontier and its fast end below it. Every point of that frontier above 1.45 GHz left V_ocm at 0.16 to 0.21 V at slow_hot, under the 0.239 V that biquad 1's swing needs. The chosen b1 (15.2 dB and 1.32 GHz on the schematic at slow_hot) sits about 0.3 GHz inside the model's frontier at its gain, which is the price of the stack's V_ocm and the four-sigma ratio margin.

The op-amp at the locked corners
--------------------------------

``signoff run signoff/opamp.toml`` runs the op-amp's benches on the schematic (the opamp configuration lists the two sets and ``bias_ref`` with no layout yet). ``benches/opamp_ac.sp`` is the open-loop bench at the rated load (1.5 kohm between the outputs and 0.6 pF from each to VSS), ``benches/load.sp`` the load's loop gain by the admittance method (a bench-only DC servo balances the first stage through the inputs, an AC current is injected into XP and XN in phase and in antiphase, and the loop gain is (Yc - Yd)/(Yc + Yd) at 1 kHz), and ``benches/headroom.sp`` the least saturation margin (VDS - VDSAT) of every transistor at the operating point and over a 35 MHz swing of 150 mV a side, with VDSAT from the operating point. 150 mV a side is biquad 1's gain of 2 on the filter's 75 mV a side of two-tone input, which every later output carries too. From the run at 1f81ff9:

.. list-table:: opamp_b1 / opamp_rest on the schematic
   :header-rows: 1

   * - figure
     - typical
     - slow_hot
     - fast_cold
   * - supply current (mA)
     - 2.01 / 1.29
     - 1.99 / 1.28
     - 1.97 / 1.26
   * - loaded DC gain (dB)
     - 15.23 / 14.30
     - 15.23 / 14.29
     - 15.72 / 14.79
   * - GBW (GHz)
     - 1.377 / 1.187
     - 1.315 / 1.138
     - 1.439 / 1.235
   * - phase margin (degrees)
     - 48.6 / 50.6
     - 48.4 / 50.4
     - 47.7 / 49.7
   * - V_ocm (V)
     - 0.284 / 0.296
     - 0.241 / 0.254
     - 0.324 / 0.334
   * - load loop gain
     - 0.673 / 0.692
     - 0.663 / 0.681
     - 0.700 / 0.717
   * - least saturation margin at the operating point (mV)
     - 112 / 111
     - 61 / 61
     - 165 / 164
   * - least saturation margin over the swing (mV)
     - +10 / -34
     - +17 / -28
     - +4 / -39

The supply current is the op-amp's own VDD source, without the 10 uA that ``bias_ref`` sends into IB or the reference's own branches. Over the 40 mismatch samples at typical the loop gain reads 0.653 to 0.707. The loop gain sits well under the gm ratio of 0.91 because it counts the output conductance of the loads and of the pair, as the plan expects. The load's loop gain formula was held to a hand calculation: on a stand-in with a known conductance and a known cross-coupled transconductance the bench reads gx/G within 1 % for 0.6 and 1.5, the second through a negative differential admittance (``tests/test_opamp_benches.py``).

The least margin at the operating point is the tail at every corner. Over the swing it is the cross-coupled device at typical and fast_cold, whose gate swings with the other first-stage node, and the diode at slow_hot, whose current and VDSAT fall on the swing's low side while the bench holds VDSAT at its operating point. Rest's cross devices leave saturation by up to 39 mV at the trough. The plan's headroom row takes a stated minimum in the op-amp's signoff step, and this figure is its starting point.

The gm rule over mismatch
~~~~~~~~~~~~~~~~~~~~~~~~~

``python -m porvane.amplifier.sizing samples`` runs ``benches/gm.sp`` on the schematic with ``signoff sim signoff/opamp.toml gm --schematic``, once at the locked corners and once over 40 mismatch samples, and reads gm_cross/gm_diode on both sides of both sets from each run's log. At 331f73a:

.. list-table::
   :header-rows: 1

   * - set
     - locked corners
     - largest over 40 samples
     - mean, sigma over the samples
   * - opamp_b1
     - 0.912
     - 0.940
     - 0.911, 0.015
   * - opamp_rest
     - 0.912
     - 0.947
     - 0.911, 0.014

The rule holds in every run. The ratio reads 0.002 above the sized 0.91 at the corners because the cross device's fingers are 1.82 um wide against the diode's 2 um. The first sets gave 0.8826 to 1.0166 with a sigma of 0.0265 over the same samples (the 7 samples above one were 2, 15, 18, 27, 34, 38 and 39), and the 0.04 um coefficient of the sizing came from that run and the b1 sigma of 0.015 at 5.76 um2.

The earlier feasibility run
---------------------------

``python -m porvane.amplifier.feasibility run`` (at 1f81ff9) rebuilds the earlier run with our own decks and hand sizes (``porvane/amplifier/feasibility.py``): level-shift followers with their bulk at VDD, load wells on VDD, the output followers' bulk at VSS, 40 ohm of degeneration in each half, ideal bias, the rated load. ``feasibility report`` compares each figure:

.. include:: feasibility_tables.rst

Currents, GBW, the small gain in GBW from 1.0 to 1.9 mA and the loss of two thirds of the GBW with 0.5 um loads agree. Our loaded gains are 1.6 to 2.7 dB lower. The 40 ohm of degeneration accounts for 0.5 to 1.2 dB of that (a side run at 1 ohm, not kept, gave 5.2, 11.0 and 5.8 dB). We take the rest to be the output follower, whose bulk at VSS costs it gain into the 750 ohm half load, but did not run that apart. The uncorrected section of Q 1.6 reads 0.88 against the earlier 0.61, and a bare second-order fit of the same response reads higher still, so the fit does not explain it. The earlier test-biquad decks carried a zero-ohm resistor (design review of the plan, DR18), which may be the cause, but no run here shows it. The shifts of 1/Q before re-tuning have the earlier signs at about half their size. After re-tuning by 1.07 a code they change sign, because R4 at 2.8 times its ideal value over-corrects Q by three codes, the effect of DR20. We build on the agreeing figures (gain and GBW trends, the reach of current and length), and take Q from our own test biquad.

The test biquad
---------------

``porvane/amplifier/biquad.py`` builds one fully differential Tow-Thomas from two copies of a set's schematic op-amp, fed by ``bias_ref``, with the kit's rppd resistors (2 um wide, the length calibrated at typical: 129.2 ohm/um plus 35.0 ohm for the heads) and cap_cmim capacitors (square, 1.5 fF/um2 plus 0.04 fF/um of perimeter), at a level of 3 kohm and a gain of 1, loaded by the rated load of the budget's filter (3 kohm between the outputs and 0.2 pF from each to VSS). The input source sits at the section's own output common mode, found by two operating points before the AC run.

f0 and Q are those of the complex pole pair of the model K w0^2 (1 + s tz) / ((s^2 + s w0/Q + w0^2)(1 + s tp)), fitted to the complex differential response from 0.5 to 1.5 times 265 MHz. A bare second-order model left 12 to 20 % of rms error there and its Q moved with the band (1.46 to 1.60 for one design, in a side run that is not kept). The op-amps add a far pole and a zero, and with them the fit leaves at most 0.8 % over every run of the three tables below, and a run that leaves more than 2 % fails. With an ideal op-amp and ideal R and C the fit returns the designed Q and f0 within 1 % (``tests/test_biquad.py``).

Each section is pre-distorted at typical: C1 = C2 and R4 are moved until the fitted f0 is 265 MHz and Q its target. At every other corner the code steps R3 by r^2 and R4 by s per code from the typical code 3, and the section takes the integer code whose f0 is nearest the typical f0, as the picker will, and also the real code that puts f0 back exactly. The shift of 1/Q is 1/Q at the corner less 1/Q at typical.

The table below is from the run at 72f5a82 for the sized sets, and from two runs at 1f81ff9 of the same command with ``--parameters``, ``--out`` and ``--spice``: the first sets of this issue (the budget's b1 and rest with the degeneration in rppd, ``cells/opamp.toml`` at 34c7dc4), and the sized sets with ``bias_ref`` replaced by two ideal 10 uA sources, written for that run only.

.. list-table:: Shift of 1/Q at Q 1.6, r and s of 1.07, nearest code (code in brackets); before re-tuning at code 3
   :header-rows: 1

   * - corner
     - opamp_b1, before
     - opamp_b1
     - opamp_rest
     - opamp_b1, r and s of 1.12
     - first b1 set
     - opamp_b1, ideal bias
   * - slow_hot
     - +0.050
     - -0.016 (0)
     - -0.017 (0)
     - -0.023 (1)
     - -0.021 (0)
     - -0.021 (0)
   * - fast_cold
     - -0.094
     - -0.009 (6)
     - -0.007 (6)
     - +0.002 (5)
     - -0.002 (6)
     - +0.002 (6)
   * - ss, -40 C, 1.2 V
     - -0.100
     - -0.170 (0)
     - -0.165 (0)
     - -0.178 (1)
     - -0.162 (0)
     - -0.077 (1)
   * - ss, -40 C, 1.14 V
     - -0.124
     - -0.196 (0)
     - -0.188 (0)
     - -0.204 (1)
     - -0.182 (0)
     - -0.089 (1)
   * - ff, 85 C, 1.14 V
     - +0.041
     - +0.127 (6)
     - +0.123 (6)
     - +0.138 (5)
     - +0.133 (6)
     - +0.051 (5)
   * - ff, 85 C, 1.26 V
     - +0.068
     - +0.152 (6)
     - +0.144 (6)
     - +0.163 (5)
     - +0.150 (6)
     - +0.106 (6)
   * - ff, -40 C, 1.26 V
     - -0.076
     - +0.008 (6)
     - +0.007 (6)
     - +0.018 (5)
     - +0.009 (6)
     - +0.014 (6)
   * - ss, 27 C, bcs R and C
     - -0.123
     - -0.039 (6)
     - -0.038 (6)
     - -0.028 (5)
     - -0.031 (6)
     - -0.055 (6)
   * - ff, 27 C, wcs R and C
     - +0.083
     - +0.018 (0)
     - +0.017 (0)
     - +0.011 (1)
     - +0.012 (0)
     - +0.050 (1)

At the locked corners the shift after re-tuning is small: -0.016 at slow_hot and -0.009 at fast_cold for opamp_b1 at Q 1.6, against +0.050 and -0.094 before, and within 0.003 of that at Q of 1.0 and 2.2 and for opamp_rest. The crossings are not held by the code. At ss, -40 C 1/Q falls by 0.16 to 0.20 and at ff, 85 C it rises by 0.12 to 0.15, over both sets and every Q, and re-tuning makes both worse than the typical code, because f0 moves with the op-amp there while the code moves R3 and R4 together.

Three choices were compared:

* **The bias.** With ideal bias the crossings' shifts fall to about half: -0.077 and -0.089 at ss, -40 C (1.2 and 1.14 V) and +0.051 and +0.106 at ff, 85 C (1.14 and 1.26 V), against -0.170, -0.196, +0.127 and +0.152 with ``bias_ref``. The constant-gm reference takes its current down cold and up hot (Op-amp budget, section The budget's design at every corner), and the op-amps' gain and GBW follow. This is the largest lever on the shift, and it belongs to the bias generator.
* **The sizing.** The budget's first sets have 1.2 and 1.3 dB less gain and 8 and 10 % more GBW at typical on the schematic (14.0 and 13.0 dB, 1.48 and 1.31 GHz, from ``signoff sim`` of the same benches on those sets at 34c7dc4). They moved opamp_b1's shift after re-tuning by at most 0.007 at the locked corners and 0.014 at the crossings (at ss, -40 C, 1.14 V), but needed R4 at 1.80 times its ideal value at Q 1.6 against 1.25. The sized sets' gain bought Q reach, and the GBW they gave up cost no shift that shows.
* **The code's steps.** With r and s of 1.12 the section keeps a spare code at every corner and crossing (codes 1 to 5), with shifts within 0.011 of those at 1.07. With r of 1.07 and the typical code 3, slow_hot takes code 0 and the continuous code of ss, -40 C falls below 0 (-0.18 at 1.2 V, -0.61 at 1.14 V for opamp_b1), so the section runs out of codes there, as DR21 found for the filter. The fit chooses r and the typical code. An R4 step of 1.12 at r of 1.07 moves 1/Q by +0.058 at slow_hot and -0.072 at fast_cold (Q 1.6, opamp_b1), so for a lone section s = r holds Q best.

What remains follows temperature and the MOS corner through the op-amp, which the code does not see. The pole fit takes this table, and the bias generator's step takes the crossings.

The full tables below (every set, Q, step pair and corner, with the codes, f0 and Q) were written by ``python -m porvane.amplifier.biquad report doc/biquad_tables.rst`` from the run at 72f5a82:

.. include:: biquad_tables.rst
