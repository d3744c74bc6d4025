==============================================
Design note: copies at the crossed corners
==============================================

1 Failure
=========

The copies design bench (benches/fanout/design_copies.sp) was run on the schematic at the six crossed corners at commit 6a21d2e (``signoff sim sweeps/fanout_crossings.toml copies --corner C --schematic``). At ss_cold_lowres (ss, 1.62 V, 0 C, low passives) two rows of that file miss. The full-scale copy, COPY0 with 2.0 uA in, is 1.2543 uA against the 0.8 to 1.25 uA that the architecture sets over the crossings (Fan-out macro, section 11). The NMOS output cascode NCO keeps 0.127 V of Vds at 2.0 uA in, against the 0.2 V that the architecture sets at 1.62 V. The other five crossings meet both rows, with the full-scale copy between 0.816 uA (ff_hot_highres) and 1.087 uA (ss_hot), and the cascode's Vds at least 0.329 V (ss_hot).

2 Cause
=======

The full-scale copy is the conversion current (OUT - A)/RCONV times the ratio of the two mirrors. The following table gives the terms at 2.0 uA in, from the same runs and from the same bench at the sign-off corners ss_cold and tt (same command and commit).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_lowres
     - ss_cold
     - tt
     - ff_hot_highres
   * - RCONV as simulated (kOhm)
     - 357.1
     - 477.0
     - 438.7
     - 529.3
   * - OUT at 0 and 2.0 uA (V)
     - 0.789 to 1.237
     - 0.789 to 1.237
     - 0.779 to 1.221
     - 0.768 to 1.222
   * - NMOS mirror, NMO over the conversion current (4 drawn)
     - 4.172
     - 4.189
     - 4.004
     - 3.839
   * - COPY0 over the conversion current (1 drawn)
     - 1.041
     - 1.046
     - 1.003
     - 0.964
   * - ND less S (mV)
     - -3.1
     - -0.1
     - 4.4
     - 8.2
   * - Output cascode's Vds (V)
     - 0.127
     - 0.206
     - 0.547
     - 0.954
   * - Full-scale copy (uA)
     - 1.254
     - 0.938
     - 0.982
     - 0.816

- RCONV (res_high_po 0.35/440 um) spans 357 to 529 kOhm over the crossings. The architecture's budget took 434 to 562 kOhm for a 0.35/500 um resistor, about 382 to 495 kOhm at 440 um, so the low end is 7 % lower than the budget allowed. RCONV reads 382 kOhm at ff_cold with the same passives and temperature as ss_cold_lowres, so the transistor corner moves it as well.
- The NMOS mirror gives 4.17 in place of 4, so the copy is 4.1 % above the conversion current. NMI is one 1/1 um finger and NMO four of them, on the same gate and source, and their drains lie within 12.1 mV of each other at every level and crossing, with ND above S at ff where the ratio is low. The ratio follows the process corner (4.16 to 4.33 at ss, 4.00 to 4.02 at tt, 3.74 to 3.85 at ff), so it comes from the kit's models of a single finger against a four-finger device, not from the drains' voltage. The budget's 1:1 mirrors have no such term. The PMOS half of the copy holds its drawn ratio within 0.5 % at every crossing.
- OUT spans 0.449 V from zero to 2.0 uA, inside the 0.377 to 0.533 V of the six crossings, so the span adds nothing unusual here.

The cascode's Vds falls because PG sits at VDD less the diode's Vsg. At ss and 0 C on 1.62 V, the lvt diode's Vsg at four times a full-scale copy of 1.25 uA leaves ND only 0.127 V below PG, where the 0.94 uA copy of ss_cold leaves 0.206 V. With NCO in triode the NMOS ratio is unchanged (ND stays within 3.1 mV of S), so the copy is still right on this bench. The copy's own device MPC0 keeps 94 mV of Vsd there, matched to the diode through the VK cascodes. The compliance bench was not run at the crossings, so how far the copy moves with its pin at ss_cold_lowres is not known.

3 Status at commit 6a21d2e
==========================

Not fixed there, and no attempt made. Both rows concern output_copies' sizes, which are being changed in a resizing under way, so the figures must be taken again on the new sheet before a fix is chosen. The items are open in signoff/pending. The following would address them, none of them simulated:

- An NMOS mirror whose input and output are drawn alike (the same finger count on each side, in one array) would remove the process term of 4 %. Without it the copy at ss_cold_lowres would be the conversion current, 1.205 uA.
- RCONV 1 % longer would bring both ends inside the budget by scaling (about 0.81 to 1.24 uA), at 1 % less copy gain at tt, and would leave 1 % of margin at ff_hot_highres.
- The cascode's headroom at ss and 0 C needs a lower Vsg on the diode at full scale (wider units), or a lower Vgs on the NMOS mirror (wider NMI and NMO), which lowers ND.

4 After the resizing
====================

The same runs on the resized sheet (copy units 7/14 um, RZS 45 kOhm, the amplifier's tail at 0.42 uA), at commit 10c1c40 with a fourth row on the copy's linearity, give a full-scale copy of 0.778 to 1.223 uA and miss three rows. The full-scale copy at ss_cold_lowres falls inside the budget, since the larger shift of VZ takes about 23 mV off the conversion, but the same shift brings ff_hot_highres to 0.778 uA, under the 0.8 uA floor. The output cascode's Vds at ss_cold_lowres falls to 0.092 V, because the longer copy units need more Vsg on the diode. The copy's linearity against OUT reaches 0.69 % at ff_cold, 0.60 % at tt_cold and 0.54 % at ff_hot_highres, against 0.38 % at most before. A moves 3.5 to 4.1 mV against VZ over the input range at those crossings, where the smaller tail gives the amplifier less gain, and the copy at 0.2 uA is 53 to 61 nA, close to the cut-off that the shift sets. The fixes in section 3 stand, and the linearity at the cold crossings needs the amplifier's gain back (a longer load or input pair at the same tail) before the tail is cut. None of this was tried.

5 Fix
=====

The copies bench was run at the crossings after each of the following steps, on the schematic (same command as above). The first five steps were tried on the sheet of commit 10c1c40 and kept, except where the list says otherwise, and the sixth is commit f94c57e.

1. NMO and NCO drawn as four separate units of NMI and NCI (1/1 um, ``mult`` 4), in place of one device of four fingers. The NMOS ratio then holds 3.99 to 4.01 at ss_cold_lowres and tt_cold, and the full-scale copy spans 0.813 to 1.172 uA. The copy's linearity falls to 0.47 % at ff_cold and 0.36 % at ff_hot_highres, since the four-finger device's ratio had moved with the level. tt_cold stays at 0.60 %, and the cascode's Vds at ss_cold_lowres is 0.098 V.
2. NMI and NMO 2/1 um per unit, for a lower Vgs. The cascode's Vds rises to 0.144 V, but the linearity worsens to 1.18 % at tt_cold and 0.94 % at ff_cold: the clamp MFL on VC is set by a replica whose MFR2 stands for NMI, so with MFR2 still 1 um wide the clamp reaches into the working range and A falls 2.9 mV under VZ at 0.2 uA. With MFR2 at the width of NMI, the linearity is back at 0.60 % at tt_cold.
3. The amplifier's pair MA1 and MA2 at 2/4 um in place of 0.42/4 um, at the same tail. A then moves at most 3.3 mV from 0.2 to 2.0 uA in at tt_cold, and the linearity is 0.45 % at tt_cold and 0.34 % at ff_cold. Step 7 undid it.
4. NMI, NMO and MFR2 at 4/1 um per unit: 0.182 V at ss_cold_lowres. At 4/0.5 um the Vds was 0.175 V, since the shorter device needs more Vgs at that current in the kit's models, so L stays at 1 um.
5. NCO as four units of 0.5/1 um, half the width of NCI. ND then sits 4 to 38 mV under S at ss_cold_lowres, and the cascode keeps 0.219 V there. The NMOS ratio falls to 3.95 to 3.99, with NMO's Vds 38 mV under NMI's at full scale, and the full-scale copy at ff_hot_highres to 0.809 uA.
6. RCONV 0.35/434 um in place of 440 um, 1.4 % more conversion, which centres the full-scale copy in the budget and the copy gain of the sign-off corners in the copy_gain row.

At commit f94c57e the four rows of sweeps/fanout_crossings.toml were met at all six crossings, but the design loop bench (``signoff sim sweeps/fanout_design.toml loop --corner C --schematic --at vdd=1.62``) gave 40.2 to 41.6 degrees of phase margin at 2.0 uA at tt, ss_cold and ff_hot, against the 55 degrees of the design note on the loop: the wider pair's gates load A, and A's pole fell towards the crossover. Two more trials followed.

7. The pair back at 0.42/4 um, and the loads MAL1 and MAL2 at 2/8 um in place of 2/4 um for gain without transconductance: 57.7 degrees or more, but the linearity at tt_cold stayed at 0.56 %, as with the 4 um loads (0.55 %). The loop bench gave a loop gain of only 16.2 dB at 0.2 uA at tt. The floor on VC (MFL) still conducted there: its replica takes MFR2 for NMI, and at 0.2 uA the conversion current is under three times the replica's 20 nA, so MFL loaded the amplifier's output and A's error grew at the low end. The loads went back to 2/4 um.
8. MFR2 at 8/1 um, twice NMI's width, so the floor sits lower. The loop gain at 0.2 uA rose to 21.5 dB at tt, the linearity is 0.30 % at most over the crossings, and the loop keeps 62.3 degrees or more. With the pair back at 0.42/4 um and the lower floor, the copies at 0.2 uA took 5.73 us at ss_cold on the extracted core, against 5.47 us at f94c57e.

An NMOS on VF3 driven by READY, which releases the floor once the core is ready, gave 0.10 % at most, but the copy at 0.2 uA then took 9.20 us at ss_cold and 6.10 us at tt on the extracted core: READY comes before the loop has closed, and VC fell from the floor while A was still under VZ. It was not kept.

At commit ce81025 the four rows of sweeps/fanout_crossings.toml are met at all six crossings: the full-scale copy is 0.820 (ff_hot_highres) to 1.179 uA (ss_cold_lowres), the cascode's Vds at least 0.216 V (ss_cold_lowres), the linearity at most 0.30 % (tt_cold), and no operating point falls back to a transient one. The crossed-corner record (section 4) gives the table. The price is gate area on S, where NMI and NMO carry 20 um2 of gate in place of 5 um2, and 0.05 us of the copies' wake at 0.2 uA at ss_cold against commit 10c1c40 (5.73 against 5.68 us, extracted core). The fan-out configuration's benches on the drawn and extracted core at tt, ss_cold and ff_hot were rerun at that commit, and the README's table of the fan-out macro gives their figures.
