Bias generator
==============

One bias block feeds every op-amp of the filter. It makes a reference current, copies it into each op-amp's IB input, holds the load wells of every op-amp a little below VDD, and starts itself from a supply ramp. This note gives the circuit that we chose, the options we weighed with their figures at every locked corner and crossing, the start-up bench, and the budget's filter run again with the chosen bias.

The runs named below were made on this machine at the commits that each table gives. None of them is part of CI except the signoff run of the opamp configuration, which runs the start-up bench. None was made on extracted views, because the bias block has no layout yet.

The circuit
-----------

The chosen reference is threshold-referenced (option ``vt_rppd`` of ``cells/bias.toml``). A long NMOS (4/1 um, two fingers) has its gate on the top of an rppd resistor (1 by 140 um, about 36 kohm) and its source on VSS. An NMOS follower (20/0.5 um) with its gate on the first device's drain holds that device's VGS across the resistor, so the resistor carries VGS/R. A PMOS mirror (8/1 um, four fingers, one device per branch) closes the loop and gives one copy of the current into each IB output. At typical that is 9.95 uA into each op-amp's IB diode (``python -m porvane.amplifier.bias study`` at 5e6d770).

The current goes as VT/R. It rises when the MOS corner is slow or the die is cold, and falls when it is fast or hot. A constant-gm reference goes as 1/(mu Cox R^2) and moves the other way with temperature, which took the budget's filter from 5.09 mA at ss, -40 C to 13.80 mA at ff, 85 C, 1.14 V (Op-amp budget, section The budget's design at every corner).

The loads' wells are held one PMOS VSG below VDD. One more copy of the reference feeds an NMOS diode (10/0.5 um), whose mirror (2/0.5 um) sinks 1.69 uA at typical from the WELL node through a PMOS diode (40/1 um, eight fingers) from VDD. The diode runs in weak inversion, so its VSG grows toward the cold. The well sits 0.32 V below VDD at typical, 0.23 V at ff, 85 C and 0.41 V at ss, -40 C.

The start-up is a skewed inverter on the reference's detect node (the first NMOS's drain, GA). While GA is low, a long PMOS (0.3/10 um) pulls node SU up, and an NMOS kick device (0.5/0.5 um) on SU pulls the PMOS gate line down, which starts the loop. Once GA rises, an NMOS (2/0.5 um) holds SU at VSS, and the long PMOS, whose gate is on GA, is nearly off. Its current flows through an rppd sense resistor (0.5 by 40 um, 20.5 kohm at typical) from VDD to the labelled net SUS, so it reads as a voltage.

The block holds only the kit's sg13_lv_nmos, sg13_lv_pmos and rppd. ``porvane/amplifier/bias.py`` writes it from ``cells/bias.toml`` and refuses a missing, garbled or wrongly typed entry, or a size outside the kit's bounds (MOS fingers from 0.15/0.13 to 10/10 um and at most 100 of them, resistor bars from 0.5/0.5 um, or 0.5/0.96 um for rhigh, to 1 mm), with one line naming the file and the entry. ``make cells`` writes the chosen option as the cell ``bias_ref`` (``build/spice/bias_ref.spice``), with one output for each op-amp set.

.. list-table:: Ports and labelled nets of bias_ref
   :header-rows: 1

   * - name
     - function
   * - IB0, IB1
     - reference current out of a PMOS copy, one per op-amp set (six in the filter)
   * - WELL
     - the loads' well bias, one PMOS VSG below VDD
   * - VDD, VSS
     - supply
   * - RREF
     - top of the reference resistor, whose other end is VSS, so V(RREF) is the reference current times R
   * - SUS
     - low end of the start-up branch's sense resistor, whose top is VDD

Every op-amp bench now takes WELL from ``bias_ref``, and the budget's filter takes it from the bias block of a design that names an option (``cells/budget_bias.toml``). An ideal well source remains only in the budget's own designs and in the feasibility reproduction, which keep their earlier figures.

The options
-----------

We weighed six options, each a real circuit of the same generator with the same start-up and well bias, each giving about 10 uA into each IB at typical:

* ``cgm_rppd`` is the budget's constant-gm reference (an NMOS diode and a four-times wider NMOS over 1 by 32 um of rppd).
* ``cgm_rsil`` is the same core over 536 um of rsil in series with 4 um of rppd, so that rsil's +3100 ppm/K offsets part of the mobility's fall with temperature.
* ``vt_rppd`` is the threshold-referenced core above.
* ``vt_rsil`` is the same core over 108 um of rppd in series with 590 um of rsil, for a steeper fall with temperature.
* ``sum`` is a PTAT and CTAT sum. The constant-gm core (rppd, 48 um) and the threshold-referenced core (rppd, 300 um) each give half the current, and every output takes one copy of each.
* ``sum_ctat`` is the same sum with a third of the current from the constant-gm core (60.5 and 234 um).

A current that tracks the tuned R3 (a bias resistor switched by the tuning code) was not built. Every resistor corner of the kit pairs wcs with the slow MOS corner and bcs with the fast one, and the code moves R3 against the RC product, not against the MOS corner, so such a current would follow the passives while the op-amps' shift follows the MOS corner and temperature (Porvane architecture, section Pole set).

For each option ``python -m porvane.amplifier.bias study`` runs the block's operating point (the current into one IB) and the op-amp benches' open-loop AC run of both sets at the rated load at every corner, and ``python -m porvane.amplifier.bias filters`` runs the budget's filter (its design, its op-amps and its passives pre-distorted at typical, the code re-tuned at each corner to put the edge at 264.6 MHz, ac, operating point and IM3) with the option in place of the budget's generator. ``python -m porvane.amplifier.bias report`` wrote the tables at the end of this note from those records.

The budget's passives were pre-distorted again first (``budget predistort budget``, started at bf226d4), and they fitted to 1.58 dB rms as before. Its record names ee40e87-dirty, because the commit is read when the record is written and the tree had moved on outside the engine by then, and its fingerprint matches the engine's sources as they stand. The budget's own design, run again at 0b1c7a8, gave every figure of the budget's table to its printed digit (9.20 mA, 2.04 dB and -53.2 dBc at typical, 8.32 dB and -31 mV at ss, -40 C, 1.14 V, 13.80 mA at ff, 85 C, 1.14 V). It also ran at the three cases that the budget did not: 15.49 mA at ff, 85 C, 1.26 V, 2.55 dB of ripple at ss with bcs R and C, and 1.80 dB at ff with wcs R and C.

The worst figures of each option over the three locked corners and the seven crossings, from those tables:

.. list-table:: Worst figures of each option (records of ca2fbe1, b6e9c0b, 5e6d770 and 72809be, the budget's design at 0b1c7a8)
   :header-rows: 1

   * - option
     - ripple, locked corners (dB)
     - ripple, crossings (dB)
     - largest supply (mA)
     - largest IM3 (dBc)
     - least biquad-1 sink margin (mV)
     - least att. 528 MHz (dB)
     - opamp_b1 GBW (GHz)
   * - budget's constant gm, ideal well
     - 2.61
     - 8.32
     - 15.49
     - -37.0
     - -31
     - 34.1
     - not run
   * - cgm_rppd
     - 2.63
     - 8.48
     - 15.46
     - -38.4
     - -21
     - 34.0
     - 0.97 to 1.81
   * - cgm_rsil
     - 3.55
     - 6.56
     - 13.97
     - -37.6
     - -39
     - 35.7
     - 1.10 to 1.79
   * - vt_rppd
     - 3.19
     - 4.17
     - 10.56
     - -34.2
     - -64
     - 39.9
     - 1.20 to 1.61
   * - vt_rsil
     - 3.42
     - 3.92
     - 11.22
     - -33.9
     - -68
     - 40.1
     - 1.17 to 1.68
   * - sum
     - 2.86
     - 5.91
     - 13.01
     - -37.0
     - -46
     - 36.7
     - 1.16 to 1.60
   * - sum_ctat
     - 2.98
     - 5.40
     - 12.15
     - -36.3
     - -51
     - 37.6
     - 1.20 to 1.57

What the runs show:

* **The filter wants the op-amps' current held, more than their gm.** With the constant-gm reference the IB current spans 6.5 to 15.2 uA over the corners and crossings, opamp_b1's GBW 0.97 to 1.81 GHz, and the ripple at ss, -40 C reaches 7.30 dB (8.48 dB at 1.14 V). A test-biquad run with ideal bias currents whose temperature coefficient was swept from -3000 to +1500 ppm/K (a scratch run of ``biquad.run_table`` at d211c9b, Q 1.6, r and s of 1.07, continuous code, not kept) showed the crossings' shift of 1/Q falling as the coefficient went negative (at ss, -40 C from -0.102 at +1500 ppm/K to -0.048 at -3000 ppm/K, at ff, 85 C, 1.26 V from +0.107 to +0.051), while slow_hot and fast_cold moved the other way (-0.002 to -0.057 and -0.016 to +0.039). Those two locked corners pair a slow MOS corner with heat and a fast one with cold.
* **The threshold-referenced reference holds the crossings best and draws the least.** Its IB spans 7.6 to 13.0 uA, opamp_b1's GBW 1.20 to 1.61 GHz, the crossings' ripple stays within 4.17 dB (from 8.48 dB), attenuation at 528 MHz within 39.9 dB (from 34.0 dB), and the whole filter draws at most 10.56 mA (at ff, -40 C, 1.26 V), 9.05 mA at ff, 85 C, 1.14 V and 9.87 mA at ff, 85 C, 1.26 V.
* **The test biquad agrees.** opamp_b1's test biquad (Q 1.6, r and s of 1.07, nearest code) fed by each option (a scratch run of ``biquad.run_table`` on the option study's cells at 43deb47, not kept) moves its 1/Q at the crossings by at most -0.073 and +0.050 with ``vt_rppd``, against -0.194 and +0.150 with ``cgm_rppd`` and -0.127 and +0.118 with ``sum_ctat``. At slow_hot and fast_cold it moves by -0.032 and +0.014, against -0.016 and -0.009 with ``cgm_rppd``.
* **It costs slow_hot and the hot IM3.** At slow_hot its current is 6 % under typical (the wcs resistor and the ss corner's VT pull opposite ways), and the ripple there grows from 2.63 to 3.19 dB. IM3 at ff, 85 C falls to -34.2 dBc at 1.14 V and -35.9 dBc at 1.26 V. Over the options the hot IM3 follows biquad 1's output common mode: at ff, 85 C, 1.14 V it is -38.6 dBc at a V_ocm of 0.363 V (cgm_rppd), -37.0 dBc at 0.387 V (sum), -36.3 dBc at 0.395 V (sum_ctat) and -34.2 dBc at 0.420 V (vt_rppd), and the deeper well below adds -32.3 dBc at 0.554 V at 1.26 V. A lower current lowers each VGS in the stack and lifts V_ocm. This names the mechanism behind the row plan:review:im3_ff_hot_low, but not the device.
* **The sums sit between.** ``sum_ctat`` keeps the locked corners at 2.98 dB and the crossings at 5.40 dB, but draws 12.15 mA at ff, 85 C, 1.26 V, over the 12 mA of the supply row. The filter's supply rises faster than IB there (1.34 times its typical value for 1.11 times the IB), because the output stacks draw more at 1.26 V.
* **rsil buys little.** Its spread (6.02 to 7.98 ohm/sq against rppd's 234 to 286) takes 12 to 14 % off the current at slow_hot, where the filter needs more, and its temperature coefficient alone does not flatten the constant-gm core.

We chose ``vt_rppd``. It is the option that meets what the plan asks of the bias: the op-amps' GBW steadiest over every corner and crossing, and the supply at the fast, hot corners under the limit with 1.4 mA to spare. Its cost at slow_hot is a ripple that the pole fit must absorb, because the fit pre-distorts with the real bias and scores the locked corners. The fit may still send the bias back, and the sums are the ready alternative, since they trade the crossings for slow_hot.

The load wells
--------------

With ``vt_rppd`` the well sits between 0.229 V (ff, 85 C, 1.14 V) and 0.407 V (ss, -40 C) below VDD over the corners and crossings, and the wells of the six op-amps drive at most 39.5 nA into it (slow_hot), against the 1.60 uA that the sink carries there, 41 times the wells' worst current. At -40 C the wells' current is a few pA. The sink's current was read from the block's operating point alone (a scratch run of ``bias.operating_deck`` at 6f11f80, 1.60 to 1.97 uA over typical, slow_hot and ff, 85 C at both supplies).

We weighed a deeper forward bias as the lever for V_ocm at ss, -40 C, 1.14 V, option ``vt_rppd_deep_well`` (the diode 8/1 um, two fingers, at a 4 uA sink). It puts the well 0.44 V below VDD at typical and 0.50 V at ss, -40 C, 1.14 V, where biquad 1's V_ocm rises from 0.082 to 0.095 V, the sink margin from -64 to -55 mV and IM3 from -42.0 to -46.8 dBc. It does not grow toward the cold enough: the diode sits near moderate inversion at 4 uA, so the forward bias is 0.45 V at slow_hot too, where the wells draw 389 nA against a sink of 3.70 uA, only 9.5 times the wells' current, and IM3 at typical falls from -52.2 to -45.2 dBc. Two weak-inversion diodes in series (a scratch change to the generator at ca2fbe1, not kept) gave 0.59 V at typical and 0.57 V at slow_hot, so they forward-bias the hot wells more still. An op-amp bench with an ideal well source at ss, -40 C, 1.14 V showed what the lever is worth: each 0.1 V of forward bias raises V_ocm by about 15 mV, while raising IB from 6.5 to 11.0 uA, as the threshold reference does against the constant-gm one there, costs about 45 mV (a scratch run of ``benches/opamp_ac.sp`` with ideal IB and well sources at 6e649b0). The single weak-inversion diode is kept, and the crossing stays out of reach (below).

The start-up
------------

``benches/startup.sp`` is a signoff bench. It holds two copies of ``bias_ref``, each with its own supply ramping from 0 V to VDD after 100 ns, one in 10 ns and one in 1 ms, with each IB output into an NMOS diode of the op-amp's IB geometry. One transient with a 20 ns step runs to 29.9 us past the end of the slow ramp, and the post script (``python -m porvane.amplifier.startup``) prints for each ramp ``ready_us``, the time from the ramp's end until V(RREF) enters the band of 10 % around its designed value for good, and ``branch_ua``, the start-up branch's current at the end of the run, from the drop on the sense resistor. A run that never enters the band prints its own length after the ramp. The designed values are those of ``cells/bias_targets.toml``, which ``python -m porvane.amplifier.startup targets`` writes from the block's operating point in its live state at each case that the rows run, with a fingerprint of the netlist. A stale or missing case fails.

The rows startup_ready (at most 5 us) and startup_branch (at most 1 uA) of ``signoff/opamp.toml`` gate at the three locked corners, again at -40 C, and again at -40 C and 1.14 V. ``signoff run signoff/opamp.toml`` at 5e6d770 met every one on the schematic. The slow ramp's ready_us is 0 at every case, because V(RREF) follows the supply into its band before the ramp ends.

.. list-table:: Start-up at the rows' cases (signoff run at 5e6d770) and at the crossings (startup crossings at 72809be)
   :header-rows: 1

   * - case
     - ready after the 10 ns ramp (ns)
     - ready after the 1 ms ramp (us)
     - start-up branch (uA)
   * - typical
     - 8.9
     - 0
     - 0.075
   * - slow_hot
     - 11.7
     - 0
     - 0.041
   * - fast_cold
     - 6.1
     - 0
     - 0.140
   * - tt, -40 C
     - 9.5
     - 0
     - 0.024
   * - ss, -40 C (slow_hot at -40 C)
     - 14.8
     - 0
     - 0.0003
   * - tt, -40 C, 1.14 V
     - 11.5
     - 0
     - 0.007
   * - ss, -40 C, 1.14 V
     - 18.2
     - 0
     - 0.00002
   * - ff, -40 C, 1.14 V
     - 6.9
     - 0
     - 0.084
   * - ff, 85 C, 1.14 V
     - 8.2
     - 0
     - 0.251
   * - ff, 85 C, 1.26 V
     - 6.3
     - 0
     - 0.399
   * - ff, -40 C, 1.26 V
     - 5.3
     - 0
     - 0.212
   * - ss with bcs R and C
     - 11.2
     - 0
     - 0.005
   * - ff with wcs R and C
     - 7.4
     - 0
     - 0.259

The crossings' rows come from ``python -m porvane.amplifier.startup crossings``, which runs the same deck at every corner of ``cascade.CORNERS`` against the block's live operating point at that corner, since no row holds designed values there. The branch draws most at ff, 85 C, 1.26 V, 0.40 uA, because the pull-up's gate sits one VGS above VSS and its VSG grows with the supply.

The start-up is not shown to be needed. The issue's known-answer case, ``tests/faults/no_startup.patch`` applied to a copy of the generator, removes the start-up's transistors, and the reference still starts at typical from both ramps (ready 12.9 ns and 0 us). An operating point started from the dead state converges to the live one, and a DC sweep of the supply from 0 V follows the live branch, at ss, -40 C as well. Leakage alone lifts the loop out of its zero-current state in these models, so no dead state is left for the bench to see. The test stays in as an expected failure, listed as miss:no_startup_dead_state in ``signoff/pending``. A stand-in ``bias_ref`` whose RREF is held at 0 V gives the bench its known answer instead: both ramps read the run's own length, 1029.9 and 29.9 us (``tests/test_startup.py``).

The chosen bias in the budget's filter
--------------------------------------

Beside the budget's constant-gm generator, at every locked corner and crossing, with noise and IM3 at slow_hot and fast_cold (``bias filters``, vt_rppd at ca2fbe1 and the budget's design at 0b1c7a8):

.. list-table:: The budget's filter, constant-gm bias and ideal well against vt_rppd
   :header-rows: 1

   * - corner
     - supply (mA)
     - ripple (dB)
     - att. 528 MHz (dB)
     - IM3 (dBc)
     - biquad-1 sink margin (mV)
     - biquad-1 V_ocm (V)
   * - typical
     - 9.20 / 8.98
     - 2.04 / 2.17
     - 44.5 / 44.6
     - -53.2 / -52.2
     - +102 / +109
     - 0.295 / 0.302
   * - slow_hot
     - 9.05 / 8.10
     - 2.61 / 3.19
     - 44.9 / 45.4
     - -47.8 / -50.3
     - +26 / +47
     - 0.242 / 0.260
   * - fast_cold
     - 9.02 / 10.02
     - 1.95 / 1.72
     - 44.9 / 44.4
     - -42.1 / -43.6
     - +174 / +161
     - 0.337 / 0.329
   * - ss, -40 C, 1.2 V
     - 5.09 / 7.89
     - 7.21 / 4.17
     - 48.3 / 48.4
     - -42.9 / -43.8
     - +14 / -26
     - 0.158 / 0.132
   * - ss, -40 C, 1.14 V
     - 4.60 / 7.23
     - 8.32 / 3.89
     - 48.0 / 47.9
     - -39.8 / -42.0
     - -31 / -64
     - 0.107 / 0.082
   * - ff, 85 C, 1.14 V
     - 13.80 / 9.05
     - 1.47 / 1.24
     - 36.7 / 41.1
     - -37.0 / -34.2
     - +138 / +202
     - 0.372 / 0.420
   * - ff, 85 C, 1.26 V
     - 15.49 / 9.87
     - 1.52 / 1.16
     - 34.1 / 39.9
     - -38.7 / -35.9
     - +236 / +308
     - 0.474 / 0.529
   * - ff, -40 C, 1.26 V
     - 9.70 / 10.56
     - 1.74 / 1.59
     - 44.4 / 43.9
     - -44.3 / -45.2
     - +223 / +213
     - 0.389 / 0.383
   * - ss with bcs R and C
     - 8.69 / 9.88
     - 2.55 / 2.18
     - 46.2 / 45.8
     - -47.9 / -49.3
     - -12 / -22
     - 0.175 / 0.171
   * - ff with wcs R and C
     - 9.66 / 7.99
     - 1.80 / 2.60
     - 43.2 / 44.1
     - -42.3 / -40.6
     - +211 / +234
     - 0.407 / 0.425

The noise at slow_hot is 22.43 nV/sqrt(Hz) with ``vt_rppd`` (22.18 with the constant-gm generator) and 15.54 at fast_cold (15.73). The bias block's devices are in the noise run, and their share of the input-referred power is 1.7e-40 V^2/Hz against 5.0e-16 in all. The block moves both halves of every op-amp alike, so its noise is common mode and the differential output rejects it. The pole set is still the budget's, so the ripple at typical (2.17 dB) and at slow_hot (3.19 dB) is the pole fit's to bring under the limit.

Three review rows change:

* **Supply at ff, 85 C, 1.14 V** falls from 13.80 to 9.05 mA, and at 1.26 V from 15.49 to 9.87 mA. The row plan:review:supply_ff_hot_low is closed.
* **IM3 at ff, 85 C, 1.14 V** falls from -37.0 to -34.2 dBc. It follows V_ocm (above), and it stands with the new figure.
* **Swing at ss, -40 C, 1.14 V.** Biquad 1's V_ocm is 0.082 V and its sink margin at the trough -64 mV (from 0.107 V and -31 mV), because the threshold reference gives 11.0 uA into each IB there against the constant-gm reference's 6.5 uA. IM3 there is -42.0 dBc, inside the -40 dBc row, where the budget's design gave -39.8 dBc. The row stands with its analysis and the three attempts of the budget, now with the deeper well as a fourth.

Checks
------

* The reference current is held to a hand calculation from the gm/ID table (``tests/test_bias.py``). For the threshold kind, I = VGS(I)/R by iteration gives 9.75 uA against 9.95 uA simulated at typical (2.1 %). For the constant-gm kind, VGS1(I) - VGS2(I) = I R with the wide device's source at I R gives 9.95 uA against 10.31 uA (3.5 %). The sum is the two parts over their own resistors. Each test also shows that a doubled resistor or swapped devices move the hand figure by more than 10 %.
* The post script's reading is held to synthetic waveforms with known answers (a settling time, a run that never settles, values just past 10 % on either side, the two ramps in both orders, garbled, short or missing data, a missing case and a stale fingerprint), and to the stand-in dead reference above (``tests/test_startup.py``).
* ``cells/bias.toml`` is tested for every kind of missing, garbled or wrongly typed entry and for sizes just past each of the kit's bounds, which the test reads from the kit's PCell limits and DRC rules.

Not done here: the bias block's layout (plan:filter:bias), the filter's own start-up and common-mode benches (plan:filter:startup, plan:filter:cm_step), and the start-up bench reads only RREF, so an option with two cores (the sums) would leave its threshold core unwatched until the bench reads RREFC too.

Tables
------

.. include:: bias_tables.rst
