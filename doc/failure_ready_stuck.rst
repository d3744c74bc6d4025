=================================================
Design note: a die at ff, 1.62 V, 70 C never woke
=================================================

1 Failure
=========

``make crossings`` at commit aa4e4e4 runs the rewake bench at ff_hot_lowvdd (ff, 1.62 V, 70 C) over 30 mismatch samples, six instances each. In one of these 180 dies (sample 29, IN at 0, EN low 1 us) READY never rose in the first wake. The comparator node CMP stayed at 0.68 V, X stayed at VSS and OUT at 0 V, and the post script timed the re-wake at 0.30 us, because OUT stood within its 5 mV band of its final value of 0 V. Every other die of that run woke in 1.66 to 3.19 us (``signoff sim sweeps/crossings.toml rewake --corner ff_hot_lowvdd``, rerun at the same commit).

2 Cause
=======

The comparator trips when the unit MT on VGT carries more than the seven PMOS units of PT. Once VGT has settled, MT carries a fifth of MR's current, 8/7 of PT's, so the margin is about 14 %. It is lost when MPR, which feeds MR from VBP, leaves saturation. On the schematic at ff_hot_lowvdd VGT is 1.357 V and MPR keeps 0.143 V above its Vdsat (triode design bench). On the extracted core VGT sat at 1.44 V in the failing run, since the narrow-width term of the kit's model raises the threshold of the 0.5 um units of MR (design note on the span spread), which leaves MPR about 0.06 V on a 1.62 V supply. The replica current then falls short of eight units, and mismatch between MT and PT takes up the rest. CMP stops on the latch's threshold, and CLT, which holds CMP only once CMPB has risen, cannot pull it through.

3 Status
========

Not fixed, and no attempt made yet. The sign-off rows do not see it, because the wake rows run at 1.98 V at ff_hot and take no mismatch samples, and the rewake rows take samples at the three sign-off corners only. The item is open in signoff/pending. The post script of the drop and rewake benches now fails a run whose OUT ends below 0.3 V (``--min-final-v``), so such a die can no longer pass as a quick re-wake. A fix must keep MPR saturated at 1.62 V and 70 C on the extracted core, for example by a lower VGT at the same M4 saturation current, or must trip the comparator at a ratio that does not depend on MPR's headroom.
