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

The following table gives the figures of one ``make crossings`` run at commit efec022. The benches that judge rows ran on the extracted core (Magic, capacitance only), and the design benches on the schematic. Every bench ran and every row was met at every crossing, and the target ended without error. The follower error is the signed extreme over 30 samples, the phase margin the least of the three input levels, the wake at zero input the slower of IN at 0 and at 20 nA, and the standby current the largest of the three input levels. I/Isat4 and the replica's feed margin come from the triode design bench, and the follower range from the range design bench (VO where the tail current falls to 90 % of its mid-window value, and where OUT leaves VO by 5 mV at the top).

.. list-table::
   :header-rows: 1

   * - Corner
     - Smallest step (mV)
     - Span (V)
     - Linearity (%)
     - Follower error at 1.62 V, 30 samples (mV)
     - Rout (Ohm)
     - Phase margin (deg)
     - Start-up (nA)
     - Wake (us)
     - Wake at 0 and 20 nA (us)
     - Settling (us)
     - Standby (nA)
     - Supply (uA)
     - I/Isat4
     - Feed margin (V)
     - Follower range (V)
   * - ss_cold_lowres
     - 98.3
     - 0.403
     - 0.91
     - -1.8 to 6.2
     - 55
     - 62.2
     - 1281
     - 1.07
     - 2.64
     - 0.39
     - 0.089
     - 35.7
     - 0.64
     - 0.17
     - 0.588 to 1.395
   * - ff_hot_highres
     - 97.8
     - 0.402
     - 1.35
     - -0.7 to 7.1
     - 64
     - 76.2
     - 1723
     - 0.92
     - 2.54
     - 0.38
     - 29.6
     - 44.2
     - 0.56
     - 0.43
     - 0.538 to 1.930
   * - ff_hot_lowvdd
     - 97.4
     - 0.400
     - 1.23
     - -0.7 to 7.1
     - 70
     - 60.6
     - 1618
     - 1.13
     - 2.08
     - 0.38
     - 14.6
     - 41.8
     - 0.58
     - 0.11
     - 0.525 to 1.570
   * - ss_hot
     - 116.7
     - 0.476
     - 0.84
     - -1.6 to 6.6
     - 59
     - 72.9
     - 1334
     - 1.25
     - 2.27
     - 0.44
     - 0.50
     - 37.0
     - 0.64
     - 0.07
     - 0.554 to 1.440
   * - tt_cold
     - 88.8
     - 0.366
     - 1.28
     - -1.5 to 6.3
     - 46
     - 70.2
     - 1483
     - 0.89
     - 2.53
     - 0.35
     - 0.15
     - 39.5
     - 0.60
     - 0.36
     - 0.579 to 1.640

VO runs from the output level at 0.2 uA to that at 2.0 uA of the function bench, 0.82 to 1.22 V at ff_hot_lowvdd, 0.86 to 1.33 V at ss_hot and 0.86 to 1.26 V at ss_cold_lowres. It keeps at least 0.23 V above the follower's lower limit and 0.11 V below its upper limit at every crossing, the tightest being ss_hot at the top. The replica's feed keeps the least headroom at ss_hot (0.07 V beyond its Vdsat), and it stays saturated there over 30 mismatch samples (0.04 to 0.09 V, see the design note on linearity at the fast hot corner, section 3).

An earlier run of the same target at commit 13a657f, on the schematic before the core was drawn, met every row at every crossing too. Its figures lie within a few percent of these, apart from the wake times, which the extracted wiring lengthens by 0.1 to 0.3 us.

3 Follower range at the sign-off corners
========================================

The same run gives the follower's input range at the sign-off corners and both supply ends, as the following table shows. VO spans 0.84 to 1.24 V at tt, 0.86 to 1.26 V at ss_cold and 0.83 to 1.23 V at ff_hot (function bench levels in ``signoff run signoff/makneuron.toml``, extracted core), so it keeps at least 0.25 V to the lower limit and 0.13 V to the upper limit at 1.62 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range at 1.62 V (V)
     - Range at 1.98 V (V)
   * - tt
     - 0.559 to 1.460
     - 0.572 to 1.850
   * - ss_cold
     - 0.588 to 1.395
     - 0.602 to 1.785
   * - ff_hot
     - 0.525 to 1.570
     - 0.538 to 1.930
