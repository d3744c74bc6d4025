=========================================================
Design note: the ready edge disturbed the bias it trusted
=========================================================

1 Failure
=========

With READY late enough, OUT still overshot by 45 to 60 mV at ff_hot at 0 and 0.2 uA in the hand-written schematic decks, and settled over about 2 us. VGT, within 0.1 % of its final value before the ready edge, jumped by 30 to 40 mV just after it and relaxed slowly.

2 Cause
=======

Three events at the ready edge each moved the reference, which the loop through MRT and VGT then corrected only slowly:

- A wake boost (a second diode on the loop node, switched out at the ready edge) did not carry exactly the current of its feed, so the loop settled a few millivolts off and jumped when it was removed.
- A switch that cut the comparator's PMOS at the ready edge injected charge into VBP.
- OUT's rise from 0 V coupled through the gate-drain capacitance of the sink M20 into the shared VBN, by 25 mV at ff_hot, and MN2 in weak inversion turned that into a current step.

3 Fix
=====

The boost and the comparator's cut-off switch were removed, and the follower's tail and sink now hang on a diode of their own (MNF, fed by MPF), apart from the loop node VBR of MN1 and MN2. OUT's start no longer reaches the reference. The same decks then gave 31 to 35 mV of overshoot at ff_hot and under 30 mV elsewhere.
