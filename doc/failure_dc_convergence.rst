=====================================================
Design note: the DC sweeps fell into transient points
=====================================================

1 Failure
=========

The transfer and follower benches are DC sweeps of 37 points. On the extracted core of commit 720d985 one transfer run at tt took 57 s of one core, and its run log held 32 failed dynamic gmin steppings, 23 failed true gmin steppings, 7 failed source steppings and 7 transient operating points. The schematic gave 14 transient operating points in 18 s (``signoff sim signoff/makneuron.toml transfer --corner tt --schematic --samples 0``). A transient operating point is the state at the end of a short transient, not a DC solution, and it can leave READY in either state. The points that fell into one carried READY 1.5 mV above VDD and a comparator node 0.4 mV off its DC value.

2 Cause
=======

Scratch copies of the schematic netlist, each swept in ngspice from the same deck, placed the trouble in the ready chain. With READY driven from an ideal source the sweep solved every point directly in 3.2 s. Driving X or XB from a source, or adding 1 MOhm from X to VDD, did the same. Options alone did not cure it: itl2 of 1000 removed the transient points but took 187 s, and reltol of 1e-2, a larger abstol, KLU and other pivot settings changed nothing. Two nodes were found to matter.

- The comparator node CMP rests only about 10 % of MT's current past its trip point, so it sits near 0.48 V on two saturated devices, a high-impedance node in the middle of the first inverter's range.
- The delay node X drove a CMOS inverter (I3). With I3's pfet removed in a copy the sweep solved every point directly. Its gate on X, a weakly held node a few microvolts below VDD, kept Newton's iteration from settling, which READY then carried into the mirror switch and G1's pull-up.

3 Fix
=====

A weak nfet (CLT, 0.42/4 um) on CMPB holds CMP low once the comparator has tripped, so CMP rests at 24 mV in place of 0.48 V. The trip itself is unchanged, since CLT conducts only after CMPB has risen, and PCU still resets CMP when EN falls. I3's pfet became a small load on VBP (0.42/0.84 um, a unit's W/L), so X drives the gate of I3N alone, the slow ramp on X draws no crowbar current, and XBR holds XB high in standby. I3N trips near its threshold, below the old inverter's midpoint, which brought READY early (VGT at 0.932 of its final value at tt, against 0.95 for the wake_ready row), so CX went from 7/4 to 14/4 um (0.978 at tt, schematic). With both changes the schematic sweep had no transient operating point.

The drawn core still fell into three. Its layout held one more pfet with its gate on X, the dummy that ended RPU's run of diffusion, whose drain, gate and source all sat on X. That dummy now sits on VDD, because the array script starts a run that ends in a dummy on its drain. With it the extracted sweep at tt had no transient operating point but needed gmin stepping at every point, 47 s in all, and a sweep started from nothing still fell into one at its first point. The points also settled only within the default reltol, up to 0.5 mV off the solution that source stepping reaches alone, which is a tenth of the nonlinearity that the bench measures.

The transfer and follower decks therefore start from a nodeset on the labelled nets (VGT, READY, VBN, VO, G1, OUT and IN), use a reltol of 1e-5 and three spice3 gmin steps, so a point that Newton misses goes to source stepping at once. The transfer bench at tt on the extracted core then takes 5.1 s in all, extraction included, against 57 s at commit 720d985, with no transient operating point at tt, ss_cold and ff_hot, every point within a few microvolts of the source-stepped solution, and none over 60 mismatch samples at ff_hot (``signoff sim signoff/makneuron.toml transfer --corner ff_hot``). The transfer and follower post scripts count the transient operating points of their run log, and the rows transfer_op, transfer_op_mismatch and follower_op hold the count at zero.

4 Under mismatch
================

The fix holds in every nominal run and in every run at 1.98 V, but not under mismatch at 1.62 V. In the sign-off run of .ci/run at commit aa4e4e4, 33 of 60 transfer runs at ss_cold and 30 of 60 follower runs at 1.62 V (17 at ss_cold, 13 at tt) fell into a transient operating point somewhere along the sweep, up to 10 points in one run. A keeper on X (KPX, a pfet on XB) was the third attempt. It removed the two transient points of the nominal run at ss, 1.62 V, 0 C with low resistance, and gives READY a latch, but not the ones under mismatch. In one such run a sweep of a dummy source, with nothing in the circuit changing, still needed gmin stepping at every point, so Newton does not restart from its own solution there. Driving READY, X or CMP from a source in a copy of that run removed every transient point. In a failing follower run at tt and 1.62 V, so did driving the gate of the mirror's park device (PK, gate on READY) from VDD, or holding I4N, READY's pull-down, off, while READY sat 20 nV below VDD and every node of the chain at its rail. Moving PK's gate to ENI left one transient point of six. The cause lies in the ready chain's output and its loads, and was not found. The spans of the runs with and without transient points are alike. The rows transfer_op_mismatch and follower_op stayed open in signoff/pending.

5 Fix: the curve read in time
=============================

Where the DC solution cannot be made to converge from every start, the curve is now read as a transient from the disabled state, which is the fourth attempt. benches/staircase.sp, the fixture of both decks, holds EN low at first, so the only operating point that ngspice solves is that of the disabled macro. EN rises at 1 us with IN at zero, IN goes to 0.2 uA at 11 us and climbs by 0.05 uA every 2 us to 2.0 uA, each step ramped over 20 ns, and the decks read OUT (and VO) 50 ns before the end of each step, on a grid of 50 ns, 87 us in all. The zero-input figures of the transfer bench are read 10 us after enable, and the summing node at full scale on the last step. The ready chain then sits in the state that the circuit reaches itself, and no DC point is solved along the curve.

The steps are long enough for the curve's slow tail. On the nominal run at ss, 1.62 V, 0 C (``signoff sim signoff/makneuron.toml transfer --corner ss_cold --samples 0 --at temp=0``, extracted core) the DC sweep solved every point directly and gives a span of 0.402734 V and 1.14436 % of nonlinearity. Steps of 1 us gave 1.1415 %, of 1.5 us 1.1432 %, and of 2 us 1.1441 %, with the span within 5 uV and the zero-input figures the same to the last printed digit. In that run's waveform OUT moves by 5.0 uV at most over the last 0.5 us of any step (the largest on the first, after the jump from zero), the macro draws 26.3 uA settled at zero input from 6 us on, and VGT has settled at 1.3069 V by 8 us.

A DC run that fell back to a transient operating point has no result, so the staircase is compared only with DC runs that solved every point. Over the first five mismatch samples of the same corner, the DC sweep fell into transient operating points in four of the five transfer runs at 0 C and four of the five follower runs at 1.62 V (up to 10 points in one run). In the sample where both DC sweeps solved every point, the staircase gives a span of 0.430697 V and 0.715094 % against 0.430705 V and 0.715253 %, and a follower error of 0.4176 mV against 0.4169 mV. In the other four samples the staircase's figures stand on their own.

At commit 9ec8d33 the transfer and follower benches at ss_cold with their 30 samples (``signoff sim signoff/makneuron.toml transfer follower --corner ss_cold``) solve every run with no transient operating point, 60 transfer runs at 0 and 70 C and 60 follower runs at 1.62 and 1.98 V, against 33 and 17 runs with transient points in the CI run at aa4e4e4. The two benches took 50 s on eight cores there, and one transfer run at tt on the extracted core takes 6.3 s, extraction included, against 3.9 s for the DC sweep at tt on the same machine at commit 27eb335.
