=============================================================
Design note: the loop that holds A at VZ oscillated
=============================================================

1 Failure
=========

The first sizing of output_copies had no capacitor on VC, the output of the amplifier that holds the regulated node A at VZ. At tt, with 1.1 uA in, A swung between 0.52 and 1.02 V and the copies never settled in the copies bench (benches/fanout/design_copies.sp). The loop bench (benches/fanout/design_loop.sp) then gave phase margins of -28 to -40 degrees at 1.1 and 2.0 uA at every corner.

2 Cause
=======

The loop runs through the amplifier, the input cascode NCI and RCONV back into A. Its gain scales with the conversion current, since NCI runs in weak inversion and its transconductance times RCONV sets the gain of the second stage. With no dominant pole, the pole of VC (the amplifier's output resistance on the gates of NCI and NCO) and the pole of A (RCONV on the amplifier's input gate and NCI's drain) both sat below the crossover at 2.0 uA.

3 Fix
=====

VC carries a MIM capacitor (CC), and the amplifier's input pair has small gates (0.42/4 um), so that the pole of A stays above the crossover. With CC at 10 by 10 um the loop bench gives 60.0, 60.0 and 60.6 degrees at 2.0 uA at tt, ss_cold and ff_hot, and more at lower inputs (68 degrees at 1.1 uA, 86 to 88 degrees at 0.2 uA), at commit 2065dd3 (signoff sim sweeps/fanout_design.toml loop --corner C --schematic).
