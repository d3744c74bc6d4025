===================================================
Design note: the ready driver brought the leak back
===================================================

1 Failure
=========

With the pfet of the second enable inverter lengthened to 0.5 um, the standby bench on the schematic at ff_hot still read 29.6 nA, the figure that the lengthening was meant to remove.

2 Cause
=======

The new ready buffer ends in a minimum-size inverter (I4, 1/0.15 um pfet), whose output READY is low in standby. Its pfet is off with the whole supply across it, and at ff and 70 C it leaked 29.4 nA, as the enable inverter's had. An operating point of the disabled core at ff_hot, printing each device current, showed it.

3 Fix
=====

I4's pfet is 1/0.5 um, like the enable inverter's. Every pfet that is off in standby with VDD across it now has L of 0.5 um or more.
