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
