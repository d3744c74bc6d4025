===============================================
Design note: a design bench left on old ports
===============================================

1 Failure
=========

In the run of ``make crossings`` at commit 580ded3, the range design bench failed at every crossing and at both supply ends of the sign-off corners, while every other bench ran (the crossed-corner record, section 2).

2 Cause
=======

The ordered wake gave the bias two new ports, IN for the standing current and READY, and moved the output pair's switch from ENI to READY. benches/range.sp still instantiated the bias with the nine ports it had before (the standing current into VO, no READY) and the output pair on ENI, so the deck no longer matched the subcircuits. The range bench runs only in ``make crossings`` and in ``sweeps/design.toml``, outside CI, so nothing had run it since the ports changed.

3 Fix
=====

At commit d4861a9 the deck gives the bias its ten ports, drives the output pair's switch from READY, and holds IN at 0.6 V, about the input diode's Vgs, since the input mirror is left out of this bench. It was then run at each crossing and at the sign-off corners on the schematic (``signoff sim sweeps/crossings.toml range --corner C --schematic``), and its figures are in the crossed-corner record, sections 2 and 3.
