==========================================================
Design note: the model fault voided its own run at ss_cold
==========================================================

1 Failure
=========

The planted fault follower_load draws the follower's mirror load as pfet_01v8, and the model row must fail on it. In the sign-off run of .ci/run at commit fdff1f6 the fault was not caught. The model bench failed the row at tt (418.7 mV against 15 mV) and gave figures at ff_hot, but at ss_cold its command exited with "not settled by the end of the record", so that corner gave no value and signoff counted the fault as not caught.

2 Cause
=======

With the faulty load the follower clips and OUT never settles in the 1.1 uA wake record at ss_cold. The bench measured the 1 % wake time of that record for a figure that is printed beside the rows and judges nothing, and a record without a wake time stopped the whole bench.

3 Fix
=====

The wake times of the transistors are measured by wake_time in benches/post/model.py, which returns no time and the reason for a record that never settles. The bench then leaves that figure out and prints the reason, and the rows' figures stand. With the fault applied in a copy, ``signoff sim signoff/makneuron.toml model --corner ss_cold`` now misses both model rows (350.2 and 355.8 mV) and prints that the mid-scale wake has no time.
