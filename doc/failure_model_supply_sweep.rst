============================================================
Design note: the model's supply sweeps fell into a transient
============================================================

1 Failure
=========

The model carries OUT's dependence on the supply from block simulations at each corner. Its first form swept IN from 0 to 2.0 uA in 50 nA steps at 1.62 V and at 1.98 V in the VO deck of the model bench, after the corner's own sweep, with EN following the supply. On the extracted core at tt the sweep at 1.62 V fell into two transient operating points (at 1.0 and 1.05 uA), after gmin and source stepping had both failed, and the deck took 17.6 s against 5 s for the corner's sweep alone.

2 Cause
=======

The same as in the design note on the DC sweeps: at 1.62 V Newton does not always restart from the previous point's solution in the ready chain, and the nodeset on READY is written for the corner's supply. That note records three attempts on the circuit, and none removed the transient points at 1.62 V.

3 Fix
=====

The supply dependence is measured as a transient (benches/model/supply.sp). Five instances at 0, 0.2, 0.5, 1.1 and 2.0 uA start from their enabled operating point at the corner's supply, which converges directly, and the supply ramps to 1.62 V and then to 1.98 V over 10 us each, with EN following it. OUT is read at the end of a 2 us hold at each supply. At tt the held values agree with the DC sweeps within 0.1 mV (-9.12 against -9.07 mV at 0 uA and 1.62 V), the deck takes 6 s, and its log holds no transient operating point. On the ramp itself OUT runs up to 2.4 mV off its held value, which is why only the holds are read. The model bench counts the transient operating points of every deck's log and fails on any.
