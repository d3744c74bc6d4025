============================================================
Design note: pin currents that wandered with every node settled
============================================================

1 Failure
=========

In the copies bench the current of a copy pin held at 0.6 V by a voltage source wandered by about 10 nA over 20 us after the wake, with every node of output_copies steady to the millivolt and the copy device's own drain current constant. The wake measure then found no settling time.

2 Cause
=======

Trapezoidal integration leaves an undamped error in the charge current of a capacitance tied to an ideal source, and the source's current carries the junction charge of the cascode's drain. The error alternates from step to step, so it shows as wander in sampled data.

3 Fix
=====

The copies bench runs its transient with Gear integration (option method=gear). The pin current then settles with the device current, and the wake is measured on it.
