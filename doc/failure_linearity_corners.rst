====================================================
Design note: linearity missed at the fast hot corner
====================================================

1 Failure
=========

The transfer bench gives 3.21 % deviation from the best-fit line at tt and 2.31 % at ss_cold, but 4.36 % at ff_hot, against 4 % (``signoff run signoff/makneuron.toml``, schematic). ``make crossings`` gives 4.73 % at ss, 0 C, 1.62 V with low resistance and 4.31 % at ff, 70 C, 1.62 V with low resistance.

2 Cause
=======

VO is Vgs3 plus Vds4. Over 0.2 to 2.0 uA the compression of Vgs3 carries most of the curvature, and only the triode expansion of M4 balances it. That expansion grows with I/Isat4 at full scale. M4 and the VGT replica share a gate voltage, so Isat4 is the replica current scaled by 2.8, and the replica current is the beta multiplier's PTAT over R. It moves with the resistor corner more than with the transistors: I/Isat4 at 2.0 uA is 0.76 at tt, 0.84 at ss_cold, 0.65 at ff_hot, 0.62 at ss, 0 C with low resistance and 0.87 at ff, 70 C with high resistance. Wherever it falls near 0.65 the balance is lost.

A sweep of M3 (W of 0.5 to 8 um, L of 0.5 to 8 um) and M4 (W of 1.0 to 1.8 um), run by a script outside the project on a hand-written SPICE copy of the blocks without junction areas or wire loads, found no size with 4 % or less at all five of these corners, and raising I/Isat4 far enough for ff_hot breaks the rule of 0.75 or less at ss_cold.

3 Fix
=====

Not fixed yet. The row stands in signoff/pending with its best figure. The way forward is to take the resistor out of the replica current, so that I/Isat4 stays near 0.7 at every corner, and then to size M3 against M4 again.
