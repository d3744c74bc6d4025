====================================================
Design note: copies at zero input from the replica
====================================================

1 Failure
=========

With VZ made by a bare replica of the triode stack, the copy at zero input reached 6.06 % of the full-scale copy at tt and 7.81 % at ff_hot over 30 mismatch samples of the match bench (benches/fanout/design_match.sp), against the 5 % of the zero-input row.

2 Cause
=======

The copy at zero input is (OUT - VZ)/RCONV, and OUT less VZ at zero input had a sigma of about 11 mV on every corner. Most of it is the neuron's own mismatch (its input mirror, the standing-current feed and the follower's offset), which the replica cannot see. The replica also sat 6.5 mV under VO at ff_hot and 4.8 mV over it at ss_cold, because the standing current reaches VO through two mirrors and the replica takes it directly.

3 Fix
=====

A resistor (RZS, 18 kOhm) in the replica sets VZ 10 mV above VO's zero level, so a copy at zero input is cut off on most dies, and the gate floor sets what is left (7 to 22 nA). Over 30 samples at commit 2065dd3 (signoff sim sweeps/fanout_design.toml match --corner C --schematic --samples 30) the largest copy at zero input is 3.12, 1.58 and 4.43 % of full scale at tt, ss_cold and ff_hot, and every die's copy rises from 0 to 0.2, 1.1 and 2.0 uA, by 29 nA or more at the first step. A larger shift would widen the margin at ff_hot but slows the copies' wake at 0.2 uA at ss_cold, which has no margin left (see the design note on the copies' wake).
