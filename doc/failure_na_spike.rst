================================================
Design note: a hold on NA did not stop its spike
================================================

1 Failure
=========

NA, the node between the long start-up pull-ups SU1 and SU2, floated in standby and rose 0.83 V above VDD at ss_cold each time EN fell (design review, W1). The first fix held NA at VDD in standby with a small pfet gated by ENI. In a scratch copy of the rewake deck on the schematic at ss_cold, NA still peaked 0.644 V above VDD on the falling edge of EN, and XB and CMP rose 0.115 and 0.073 V above VDD on its rising edge.

2 Cause
=======

Both long devices had their gates on ENB, so about 170 fF of gate coupled ENB's whole swing into NA, and ENB rises one inverter before ENI turns the hold on. XB and CMP are held at VDD in standby by pfets on ENI (XBR and PCU, L 0.5 um at the time), whose gate-to-drain capacitance lifts each node when ENI rises.

3 Fix
=====

SU1 and SU2 now have their gates on VSS and are always on, and a small pfet (SUE, 0.42/0.5 um) on ENB between SU2 and NS cuts the pull-up in standby. NA and NB are held at VDD through the long pair, and SUE's gate couples little charge into them. XBR and PCU went to L 0.15 um, which leaves them on in standby with no voltage across them. The same deck then gave 0.058 V on NA, 0.040 V on XB and 0.073 V on CMP above VDD at worst, and the re-wake took 2.21 to 2.39 us.
