=========================================================
Design note: the span spread came back with the fast bias
=========================================================

1 Failure
=========

Over 30 mismatch samples on the extracted core of commit 580ded3, the span for 0.2 to 2.0 uA fell below 0.30 V at two crossings of ``make crossings``. At ff, 1.98 V, 0 C with low resistance (ff_cold) three samples missed, the least at 0.272 V, around a nominal span of 0.328 V. At tt, 1.8 V, 0 C (tt_cold) one sample missed, at 0.297 V. The specification's span row holds at every corner and crossing without mismatch, and the project's span_mismatch row holds at the three sign-off corners (0.326 V at least, at tt), but the spread is wider than before. The design of commit efec022 gave 0.369 to 0.421 V at tt over the same 30 samples.

2 Cause
=======

The cause is not fully traced. The fix for the earlier spread (design note "Linearity missed at the fast hot corner") drew the reference's PMOS mirror at 16/8 um, 128 um2 a device. For the ordered wake, MP1 and MP2 became 16/4 um and MN1 fell from 8/2 to 4/2 um (commit 0e69545). To settle VBP faster, every PMOS on VBP then became 1/2 um units (commit fbf6f52), so MP1 and MP2 have 16 um2 each. The spread of the reference current reaches both VGT, through the replica, and the standing current into IN.

Five runs of the transfer bench on the schematic at ff_cold with 30 samples (``signoff sim sweeps/crossings.toml transfer --corner ff_cold --schematic``, netlists edited in scratch copies and not committed) gave the span sigmas in the following table. Doubling W and L keeps a device's current as drawn and quarters its mismatch variance. Doubling only the width of MN1 and MN2 also raises the reference current, and with it the nominal span.

.. list-table::
   :header-rows: 1

   * - Change
     - Span sigma (mV)
     - Least span of 30 (V)
   * - none
     - 15.0
     - 0.305
   * - every PMOS on VBP, W and L doubled
     - 11.8
     - 0.312
   * - M1, M2, M5 and M6, W and L doubled
     - 13.8
     - 0.312
   * - MPS alone, W and L doubled
     - 14.2
     - 0.319
   * - MN1 and MN2, W doubled
     - 15.1
     - 0.325

The PMOS units on VBP (MPS among them) therefore carry the largest share, the input mirrors the next, and MN1 and MN2 little. A sigma taken from 30 samples is itself uncertain by about 13 %, so the shares are rough, and about a third of the variance was not placed. The extracted core gives 22.4 mV at the same corner, against 15.0 mV on the schematic, and that difference was not traced either.

3 Status
========

Not fixed, and no attempt has been made yet. A larger PMOS unit slows VBP and so the wake, which already misses its budget (design note "The wake missed its budget of 2 us"), and the nominal span at ff_cold lies only 28 mV above the lower limit. The item stays open in signoff/pending.
