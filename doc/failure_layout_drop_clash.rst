==============================================
Design note: two metal2 drops into one channel
==============================================

1 Failure
=========

After CX was redrawn as one 7/4 um finger, Magic and KLayout found metal2 closer than 0.14 um to metal2 in the bias, between the small NMOS row and the small PMOS row. The drawing script had also printed that X's drop met ENB's.

2 Cause
=======

CX's gate drop to X in channel C1 moved with the new finger to 0.41 um from SU1's ENB drop, which comes down into the same channel from the row above.

3 Fix
=====

CX's via and drop were moved 1.2 um right along its 4 um gate pad. DRC of both cells then found nothing, and LVS still matched.
