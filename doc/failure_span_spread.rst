=========================================================
Design note: the span spread came back with the fast bias
=========================================================

1 Failure
=========

The span for 0.2 to 2.0 uA must lie between 0.30 and 0.60 V on every die. Over 30 mismatch samples on the extracted core it falls below 0.30 V at 0 C on the fast corner. With the sign-off corner ff_hot run at 0 C (ff, 1.98 V), the least of 30 samples is 0.293 V and the span sigma 20.5 mV (``signoff sim signoff/makneuron.toml transfer --corner ff_hot`` at the commit that added the rewake bench). The span_mismatch row now runs at both ends of the temperature range at every sign-off corner, so it shows this miss in every sign-off. ``make crossings`` at commit 580ded3 had found the same at ff_cold (0.272 V, 3 of 30 samples) and tt_cold (0.297 V, 1 of 30). The specification's nominal span row holds at every corner and crossing.

2 Cause
=======

The span is the sum of two parts, the rise of Vgs3 and the rise of Vds4 from 0.2 to 2.0 uA. An operating-point deck outside the project (schematic, commit 720d985) gave the following figures at 0.2 and 2.0 uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Reference (uA)
     - Vdsat4 (V)
     - Rise of Vgs3 (V)
     - Rise of Vds4 (V)
     - Span (V)
     - I4/Isat4
   * - ff_cold
     - 1.727
     - 0.643
     - 0.189
     - 0.144
     - 0.333
     - 0.531
   * - tt_cold
     - 1.517
     - 0.631
     - 0.200
     - 0.161
     - 0.362
     - 0.573
   * - tt
     - 1.508
     - 0.681
     - 0.215
     - 0.176
     - 0.391
     - 0.579
   * - ss_cold
     - 1.315
     - 0.617
     - 0.213
     - 0.183
     - 0.396
     - 0.626
   * - ff_hot
     - 1.692
     - 0.776
     - 0.223
     - 0.180
     - 0.402
     - 0.543
   * - ss_hot
     - 1.324
     - 0.746
     - 0.249
     - 0.224
     - 0.472
     - 0.633

The beta multiplier runs MRT at a fixed fraction of its saturation current, which pins MN1's inversion level. The reference current then goes as K' times UT squared, and Vdsat4 as UT, so it rises with temperature and does not follow K'. The input current is absolute, so I4/Isat4 goes as the inverse of the reference, and the rise of Vgs3 as the inverse root of K'. Both parts of the span grow as K' falls, and nothing in the circuit moves the other way. From ff_cold to ss_hot the span grows 1.42 times, against the 1.37 that a window of 0.38 to 0.52 V allows. Sizes can only shift the balance between the two parts.

The extracted core spreads more than the schematic. In the kit's nfet_01v8 model the narrow-width factor of the threshold shift multiplies the mismatch draw as well as the corner shift, and it reads the instance's W. A schematic device with fingers is one instance with the total W, while the extracted core has one instance a unit, so the 0.5 um units of M4, MR and MRT draw 1.3 to 1.4 times the schematic's mismatch. The pfet_01v8 model adds its mismatch draw outside that factor, so the PMOS units spread alike in both netlists. The factor on the corner shift also moves the nominal span about 10 mV down at ff_cold. A copy of the 720d985 schematic split into single-finger units, run at ff_cold with 30 samples in a scratch configuration, gave a sigma of 16.5 mV against 15.0 mV unsplit, and the unsplit schematic with another seed gave 18.5 mV. So the split explains the nominal shift and little of the spread, and much of the gap to the extracted core's 22.4 mV is likely sampling, since a sigma from 30 samples is uncertain by about 13 %. Whether any excess remains was not traced, because the extracted core was not rerun with more seeds.

3 Attempts
==========

Three sizings were run on the schematic in a scratch worktree (``signoff sim sweeps/crossings.toml transfer triode --corner C --schematic``, nominal at every corner and crossing, 30 samples where the table says so). None is in the product. The following table gives each attempt against the design at 720d985.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Nominal span (V)
     - Nominal linearity (%)
     - Result
   * - 1
     - M4 four units, M3 1/12, MN1 8/2, MN2 56/2, MPS two units
     - 0.381 to 0.514
     - 3.44 to 3.84
     - The wake at zero input took 4.42 us at ss_cold, against the budget of 3.7 us, because the standing current fell to 0.28 uA.
   * - 2
     - M4 four units, M3 1/14, MN1 8/2, MN2 56/2
     - 0.385 to 0.515
     - 2.87 to 3.42
     - Every sample of 30 at ff_cold, tt_cold, tt, ss_cold and ss_hot lay between 0.361 and 0.546 V, but the sigma at ss_cold was 16.4 mV, the greatest span at ss_hot 0.546 V and one sample's linearity 5.07 %, because M6 kept only 46 mV above Vdsat at ss_hot. The wake at ss_cold took 3.69 us.
   * - 3
     - attempt 2 with M5 and M6 16/2, MN1 16/2, MN2 112/2, M3 1/12.5
     - 0.382 to 0.517
     - 2.73 to 3.01
     - The headroom came back, but the reference current fell to 1.24 uA at tt and the wake at zero input took 4.35 us at ss_cold. At ss_hot 30 samples ran from 0.489 to 0.553 V.

Every attempt trades the span's spread over temperature against linearity, which went from 1.27 % to about 3 % and gave up the stretch row of 2 %. The DC runs of all three attempts fell into transient operating points, since they were made on the bias before the fix of design note "The DC sweeps fell into transient points".

4 Status
========

Not fixed. The reference, triode and mirror devices keep their sizes of 720d985, and the span_mismatch row stays open in signoff/pending with the figures of section 1. Holding the span inside 0.38 to 0.52 V at every crossing with the linearity intact needs a reference current that does not follow K' and a Vdsat4 that does not follow UT, a change of the reference's topology rather than of its sizes.
