===========================================================
Design note: the fan-out macro's DC sweeps needed stepping
===========================================================

1 Failure
=========

The transfer and follower benches of the neuron are DC sweeps of the input current. Run on makneuron_fanout at commit 3987a65 (the drawn core with the first sheet of output_copies), the transfer sweep at tt took 25 s of one core and four of its 37 points fell into a transient operating point (``signoff sim signoff/makneuron_fanout.toml transfer --corner tt --samples 0``). The run log held 64 gmin and source stepping notes, against none in the neuron's own follower sweep. The follower sweep from 2.0 uA down to zero, which also reads the four copies, took 46 s with four transient points and 164 stepping notes.

2 Cause
=======

A deck of output_copies alone, with OUT swept from a source from 0.6 to 1.25 V and the bias and enable nets held at the core's operating point, gave 86 stepping notes over 33 points. With the regulating amplifier (MA1, MA2, MAL1, MAL2 and MAT) left out of a copy of the netlist, or with RCONV left out, it gave none. Leaving out the pull-ups, the pull-downs, the copies' cascodes, VK's bias, the compensation capacitor or the clamp MFL changed nothing. So Newton misses nearly every point of a sweep through the amplifier's loop, and each point goes through spice3 gmin stepping and source stepping. Raising itl1 and itl2 to 500 removed the transient points at tt, but the stepping stayed and the follower sweep took 45 to 120 s a run. The neuron's locked follower row runs that bench over 30 mismatch samples at both supply ends of three corners, which is 180 runs.

3 Fix
=====

The two sweeps are now measured as transients. The macro wakes from its disabled state with the input at full scale, and the input then falls in steps, each level read at its end, so the tables keep the form of a falling DC sweep and the post scripts read them unchanged. The follower bench holds full scale for 15 us after EN, 1.9 to 0.5 uA for 2 us each, 0.4 to 0.1 uA for 8 us each and zero input for 20 us, because the copies settle slowly at low current (5.7 nA short of the DC value at 0.1 uA after 2 us at tt). At tt, on the first sheet of output_copies, its levels lie within 0.01 nA of the DC sweep's from 0.1 to 2.0 uA and within 0.34 nA at zero, with OUT within 2 uV, and a run takes 12 s. The transfer bench gives the DC sweep's span and linearity to five digits.

A first form of the staircase started from an operating point at full scale, with a nodeset on the core's nets. That point fell into a transient one in 16 of 60 mismatch samples at tt, at both supply ends, and three spice3 gmin steps with itl1 of 500 cured one of four such samples. The disabled state has no such trouble, since every gate of the copies is parked at a rail. The compliance bench still solves operating points, with itl1 and itl2 raised to 500, and every bench counts its transient operating points into a row that must read zero.

4 Status
========

The stepping is a property of the copies' amplifier in DC and is not cured. Any later DC analysis of the fan-out macro will meet it.
