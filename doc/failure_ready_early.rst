=================================================
Design note: a ready signal that trusted the bias
=================================================

1 Failure
=========

The first ordered wake compared the current of one 0.5/20 um unit on VGT (MT) against seven eighths of the replica feed (PT against MPR) and held READY low only while the kick ran. In hand-written decks of the schematic at tt, ss_cold and ff_hot, READY rose with VGT at 0.81 to 0.90 of its final value, and OUT at 2.0 uA overshot by 57 mV at tt and ss_cold, against the 50 mV of the wake_overshoot row.

2 Cause
=======

The comparator shows that VGT has caught up with the present feed, not with the final one. When it tripped the reference still carried about half of its final current, because the loop node on the gates of MN1 and MN2 lagged (3 pF of gates, tail and sink included), and MN2 in weak inversion halves its current for each 20 mV that node is short. VGT then kept rising for another 2 us, and with it M4's conductance.

3 Fix
=====

READY now rises only after one PMOS unit of the bias (RPU) has charged a MOS capacitor (CX, 18/4 um) to the threshold of an inverter, once the comparator has tripped and the kick has ended. The delay follows the bias current, so it scales with VGT's settling at every corner. The replica MR became two units fed by sixteen PMOS units (MPR), which halves VGT's time constant at the same overdrive, and the loop node was relieved of the tail and the sink (the next design note). With these changes the same decks gave VGT at 0.975 (ss_cold) to 0.992 (ff_hot) of its final value at the ready edge, and 4.2 us at worst over the crossings.
