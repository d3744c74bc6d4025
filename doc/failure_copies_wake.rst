=====================================================
Design note: copies that woke slowly at low inputs
=====================================================

1 Failure
=========

With the loop compensated and the copies' gates released from their rails at EN, the copies bench (benches/fanout/design_copies.sp, run with --at level=0,2e-7,1.1e-6,2e-6) took 6.35 us at tt, 8.97 us at ss_cold and 4.7 us at ff_hot from EN to the copy within 10 nA of its final value at 0.2 uA in, against the 5 us of the copies' wake row. At 1.1 uA it took 4.6 us at ss_cold.

2 Cause
=======

Three nodes start from their rails and have little current to move them. VC starts at VSS and must rise to about 1.0 V, but the amplifier drives it only with its transconductance times A less VZ, which is some 30 mV at 0.2 uA. PG, the gate of the four-unit diode and the four copies (about 7 pF of 100 um2 units), starts at VDD and must fall by a threshold before the diode conducts, pulled by four times the conversion current. At ss_cold the first amplifier (a 0.42/16 um pair in strong inversion) also left its tail 56 mV of Vds with VZ at 0.8 V, so its tail current fell to two thirds.

3 Fix
=====

- A floor holds VC just under the level at which NCI conducts, from a stack of three diodes of NCI's size on about 20 nA and a follower (MFL), so the loop starts from there and not from VSS. The follower is off once the loop lifts VC.
- Until READY, PG is pulled by 2.2 uA (MPL) beside a wide diode (MR, 30/2 um lvt), so it stops near the copies' threshold. Both leave PG at READY through PMOS switches, so MR's gate does not load PG afterwards. A PMOS switch cannot pass a level near VSS, which is why the floor on VC is a follower and not a switched diode.
- The input pair is 0.42/4 um, which keeps its tail in saturation at ss_cold and raises the pole of A, so that CC could fall to 0.2 pF. The tail carries 0.75 uA.

At commit 2065dd3 the same bench gives 3.58, 4.93 and 2.98 us at 0.2 uA at tt, ss_cold and ff_hot, and 3.86 and 4.29 us at 1.1 and 2.0 uA at ss_cold. The copy at 0.2 uA at ss_cold is the slowest case and keeps only 70 ns of margin on the schematic: the diode's own time constant at 75 nA a unit (about 1 us) sets it, and a larger diode ratio or smaller units would cost supply current or copy match.

4 Miss on the extracted core
============================

The copy_wake row reads the four levels from the disabled state with a band of 1 % of the full-scale copy. At commit 1fd65c1, on the extracted core, the copies at 0.2 uA took 5.17 us at ss_cold, against 3.78 us at tt and 3.17 us at ff_hot (``signoff sim signoff/makneuron_fanout.toml wake --corner C``). On the schematic of the core at commit 318c4bd the same bench gave 4.95, 3.59 and 2.94 us (``--schematic``).

A copy of the design copies deck with PG, VC, BK and BK2 saved, run outside the project at ss_cold and 0.2 uA (schematic, 318c4bd), showed where the time goes:

- Before READY, PSW2 must pass BK to MPL, but a PMOS switch with its gate at VSS conducts only while BK stays above its own threshold, about 1.1 V at ss_cold with the body effect. MPL then drew 0.27 uA in place of 2.3 uA (its figure at tt), and PG stopped at 1.109 V, where a copy carries 16 nA. At 0.2 uA the copy needs PG at 1.023 V and 75 nA. At tt and ff_hot the precharge left 122 and 143 nA.
- READY comes 2.17 us after EN and OUT is settled 3.25 us after EN. In between, PG rises on the diode's own decaying current, since VC sits on its floor and NCO carries almost nothing.
- Once OUT is in, A exceeds VZ by only 30 to 40 mV, so the amplifier lifts VC from its floor (0.73 V) to 1.05 V in about 0.8 us, and PG then falls with a time constant of about 0.45 us, set by the diode's gm at 75 nA a unit on the gate capacitance.

5 Attempts
==========

Each attempt was run on the schematic with ``signoff sim sweeps/fanout_design.toml copies --corner C --schematic --at level=0,2e-7,1.1e-6,2e-6``, on the netlist of the commit named with the changes named. The following table gives the wake at 0.2 uA at ss_cold, the copy's current at READY, and what each attempt did to the other rows.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Wake at 0.2 uA, ss_cold (us)
     - Copy at READY, ss_cold / tt (nA)
     - Kept
   * - 318c4bd
     - 4.93
     - 16 / 122
     - 
   * - 318c4bd with 7/14 um units and MKB 0.42/20 um (copies' match)
     - 5.13
     - 0.7 / not run
     - yes
   * - the same with PSW2 4/0.5 um
     - 5.11
     - 11 / 75
     - no
   * - the same with NSW1 and NSW2, NMOS halves gated by READY inverted, beside PSW1 and PSW2
     - 5.01
     - 25 / 76
     - yes
   * - the same with RZS 36 kOhm (copies at zero input)
     - 5.15
     - 25 / 78
     - yes
   * - the same with MR 30/6 um, or 15/2 um, in place of 30/2 um
     - 5.13, 5.14
     - 28 / 174, 26 / 110
     - no
   * - commit 5e5c2f4, with MAT 2.5/2 um (copies' supply)
     - 5.38
     - 24 / 76
     - yes
   * - 5e5c2f4, precharge held until MA1 conducts
     - 5.28
     - 24 / 70
     - no
   * - 5e5c2f4, CC 8.5 by 8.5 um (0.145 pF)
     - 5.18
     - 25 / 75
     - no
   * - 5e5c2f4, CC 7 by 7 um (0.1 pF)
     - 5.02
     - 25 / 77
     - no
   * - 5e5c2f4, MAT 4/2 um, CC 0.145 pF and the held precharge
     - 4.78
     - 24 / 70
     - no
   * - 5e5c2f4, MFF 0.42/4 um, the gate floor on twice the current
     - 5.26
     - 25 / 79
     - no
   * - 5e5c2f4, MFF 0.42/2 um
     - 5.18
     - 25 / 80
     - no

The NMOS halves let the precharge pull PG below a PMOS threshold at ss_cold, and they are in the product. The held precharge took its hold from a copy of MA1's current (a PMOS on NL) against a small sink on VBN (nfet_01v8, 0.42/4 um), so that MPL and MR stay on PG until MA1 carries more than that sink, as A comes within some tens of mV of VZ. It gained 0.1 us at 0.2 uA but delayed the decay at zero input, which then took 4.23 us at ss_cold and 4.01 us at tt, against 2.58 and 2.36 us. A smaller CC speeds the loop at low current, but the loop bench gave 57.6 degrees at 0.145 pF and 52.3 degrees at 0.1 pF at 2.0 uA (``signoff sim sweeps/fanout_design.toml loop --corner C --schematic``), against 55. The last row passes on the schematic, but the tail at 0.70 uA puts the copies_supply row back at about 6.2 uA, the zero-input level slows to 4.11 us at ss_cold, and its 0.22 us of margin is no more than the extracted core's excess over the schematic before the change.

A higher gate floor starts VC closer to its level at 0.2 uA, but at tt and ff_hot the amplifier's output rests on the floor at zero input, so the copy at zero input rose from 14 to 33 and 66 nA at tt for a gain of 0.1 to 0.2 us at ss_cold.

A precharge at the 0.2 uA working point does not help on its own, because PG decays between READY and the loop's closing, and held longer it delays the zero-input level, whose diode must decay to near nothing on its own current. With the held precharge at ss_cold that decay took 0.85 us from 24 to 16.6 nA, the edge of the band, and the copy was still at 7.6 nA, its final value, 7 us later, as a current that falls as the inverse of time. From the 56 nA of the 0.2 uA level it would take about 2 us.

6 Status
========

Not fixed. At commit 8d8725e the wake bench on the schematic of the core (``signoff sim signoff/makneuron_fanout.toml wake --corner C --schematic -j 2``) gives the following figures in us, with the copies at 0.2 uA the slowest at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 uA
     - 0.2 uA
     - 1.1 uA
     - 2.0 uA
     - OUT
   * - tt
     - 2.48
     - 4.03
     - 3.31
     - 3.15
     - 2.34
   * - ss_cold
     - 2.71
     - 5.49
     - 4.23
     - 4.02
     - 3.24
   * - ff_hot
     - 2.29
     - 3.41
     - 2.80
     - 2.64
     - 1.76

The copies' match, the zero-input row and the supply budget cost the wake at ss_cold 0.54 us on the schematic, of which the NMOS halves won back 0.15 us. RZS at 45 kOhm, which came last, lowers the copy at 0.2 uA to 46 nA at ss_cold and added 0.06 us. The row stays open in signoff/pending. A further attempt would need a precharge that follows the 0.2 uA working point over the corners and holds it until the loop has closed, together with a faster decay at zero input, or a loop that closes faster at low current within 55 degrees and the supply budget.

7 On the extracted core after the crossed-corner fixes
======================================================

The fixes for the crossed corners (design note "Copies at the crossed corners") changed the NMOS mirror, the output cascode, RCONV and the floor on VC. At commit ce81025 the wake bench on the drawn and extracted core, with output_copies from its schematic (``signoff sim signoff/makneuron_fanout.toml wake --corner C``), gives the following figures in us, with the copies at 0.2 uA still the slowest at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0 uA
     - 0.2 uA
     - 1.1 uA
     - 2.0 uA
     - OUT
   * - tt
     - 2.88
     - 4.48
     - 3.53
     - 3.35
     - 2.61
   * - ss_cold
     - 2.80
     - 5.73
     - 4.41
     - 4.17
     - 3.50
   * - ff_hot
     - 2.61
     - 3.82
     - 3.04
     - 2.87
     - 2.06

On the same core the sheet of commit 10c1c40 gave 5.68 us at 0.2 uA at ss_cold, and that of commit f94c57e 5.47 us. The floor on VC sits lower at ce81025 (MFR2 at twice NMI's width), so that it leaves the loop's gain alone at 0.2 uA, and the loop then starts further from its level at 0.2 uA. With that and the amplifier's pair back at 0.42/4 um, the wake there went from 5.47 us at f94c57e to 5.73 us. Releasing the floor at READY gave 9.20 us at ss_cold, since the loop had not closed by then. The row stays open in signoff/pending. In the waveform at ss_cold the copies dip from 24 to 9 nA while OUT rises (3.5 to 5 us after the start of the run), and at 0.2 uA COPY0 then climbs from 8.8 nA at 5 us of the run to 40 nA at 8 us and 41.3 nA at the end, while at 1.1 and 2.0 uA it is within 1 % by 5.5 us. VGT and the supply current were not saved by this bench and were not looked at.
