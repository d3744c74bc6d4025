=============================
makneuron crossed-corner runs
=============================

1 Runs
======

``make crossings`` runs every bench once at each crossing that the specification's ranges allow, outside CI (sweeps/crossings.toml, which includes the design benches of sweeps/design.toml). The design benches (triode, outstage, range) run on the schematic with ``--schematic``, and the others on whatever the sign-off configuration simulates. Each result is written to build/crossings/BENCH.CORNER.txt, one line is printed for each run, and the target fails at the end if any run missed a binding row or failed. The crossed corners are listed in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Passives
   * - ss_cold_lowres
     - ss
     - 1.62
     - 0
     - low
   * - ff_hot_highres
     - ff
     - 1.98
     - 70
     - high
   * - ff_hot_lowvdd
     - ff
     - 1.62
     - 70
     - low
   * - ss_hot
     - ss
     - 1.62
     - 70
     - high
   * - tt_cold
     - tt
     - 1.8
     - 0
     - typical

2 Results
=========

The following table gives the figures of an earlier run of the shortest benches (transfer, range, startup, loop and standby), on the schematic with estimated wire loads. Linearity misses at two crossings, and I/Isat4 passes 0.75 at two. Both stand in signoff/pending.

.. list-table::
   :header-rows: 1

   * - Corner
     - Linearity (%)
     - Span (V)
     - I/Isat4
     - VGT (V)
     - Feed margin (V)
     - Range (V)
     - Start-up (nA)
     - Phase margin (deg)
     - Standby (nA)
   * - ss_cold_lowres
     - 4.73, missed
     - 0.419
     - 0.62
     - 1.21
     - 0.29
     - 0.19 to 1.43
     - 981
     - 62.3
     - 0.023
   * - ff_hot_highres
     - 3.33
     - 0.598
     - 0.87
     - 1.11
     - 0.75
     - 0.15 to 1.80
     - 853
     - 71.7
     - 29.5
   * - ff_hot_lowvdd
     - 4.31, missed
     - 0.489
     - 0.66
     - 1.20
     - 0.29
     - 0.16 to 1.57
     - 1097
     - 59.7
     - 14.6
   * - ss_hot
     - 3.51
     - 0.535
     - 0.72
     - 1.23
     - 0.27
     - 0.13 to 1.50
     - 878
     - 71.5
     - 0.45
   * - tt_cold
     - 2.71
     - 0.481
     - 0.81
     - 1.11
     - 0.59
     - 0.15 to 1.75
     - 823
     - 68.4
     - 0.072

Phase margin is the least of the three input levels (0.2, 1.1 and 2.0 uA). The range is the window of the forced-VO sweep where OUT follows within 5 mV, as the range bench reported it before its lower limit moved to the tail current. VO spans roughly 0.6 to 1.2 V at these corners, inside every window. Note that the span at ff_hot_highres (0.598 V) is 2 mV inside its 0.60 V limit.

3 Follower range at the sign-off corners
========================================

The same run gives the follower's input range at the sign-off corners and both supply ends, as the following table shows. VO spans 0.65 to 1.14 V at tt, 0.68 to 1.18 V at ss_cold and 0.61 to 1.10 V at ff_hot (OUT levels of the function bench in ``signoff run signoff/makneuron.toml``, schematic), so it keeps at least 0.27 V to each end of every window. The lower ends in this table are where OUT still follows at DC, which overstates the range. The range bench now reports the VO where the follower's tail current falls to 90 % of its value at the middle of the window, which is 0.541 V at tt, 0.561 V at ss_cold and 0.516 V at ff_hot at the corners' own supplies (``signoff sim sweeps/design.toml range --schematic`` at each corner).

.. list-table::
   :header-rows: 1

   * - Corner
     - Range at 1.62 V (V)
     - Range at 1.98 V (V)
   * - tt
     - 0.140 to 1.565
     - 0.130 to 1.800
   * - ss_cold
     - 0.175 to 1.455
     - 0.160 to 1.800
   * - ff_hot
     - 0.160 to 1.570
     - 0.155 to 1.800

That run ended with an error because the linearity row is missed at two crossings. Every run is still made and printed.
