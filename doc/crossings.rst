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
   * - ff_cold
     - ff
     - 1.98
     - 0
     - low

2 Results
=========

The last run was made at commit 580ded3 as three invocations of the target, each with a share of the crossings (``make crossings CROSSINGS="..." RANGE_CORNERS="..." JOBS=2``), so that they ran side by side. The benches that judge rows ran on the extracted core (Magic, capacitance only), and the design benches on the schematic. The range bench failed at every crossing and at both supply ends of the sign-off corners in that run, because its deck still gave the bias the ports it had before the ordered wake. Its deck was mended at commit d4861a9, where the schematics are those of 580ded3, and it was run again there at each crossing (``signoff sim sweeps/crossings.toml range --corner C --schematic``) and at the sign-off corners (section 3).

The following table gives the figures of these runs. The span and linearity over 30 samples are the least and the largest of the samples, and the follower error the signed extremes over 30 samples at 1.62 V. The phase margin is the least of the three input levels, the wake at zero input the slower of IN at 0 and at 20 nA, the wake at four levels the slowest level, and the standby current the largest of the three input levels. I/Isat4 and the replica's feed margin come from the triode design bench, and the follower range from the range design bench (VO where the tail current falls to 90 % of its mid-window value, and where OUT leaves VO by 5 mV at the top).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_lowres
     - ff_hot_highres
     - ff_hot_lowvdd
     - ss_hot
     - tt_cold
     - ff_cold
   * - Smallest step (mV)
     - 97.8
     - 96.7
     - 97.0
     - 116.9
     - 87.6
     - 79.0
   * - Span (V)
     - 0.402
     - 0.397
     - 0.399
     - 0.478
     - 0.361
     - 0.328
   * - Span, 30 samples (V)
     - 0.329 to 0.482
     - 0.340 to 0.433
     - 0.347 to 0.442
     - 0.415 to 0.539
     - 0.297 to 0.422
     - 0.272 to 0.364
   * - Linearity (%)
     - 1.16
     - 1.24
     - 1.29
     - 0.94
     - 1.39
     - 1.53
   * - Linearity, 30 samples (%)
     - 0.79 to 2.26
     - 0.93 to 1.34
     - 0.96 to 1.40
     - 0.48 to 1.22
     - 0.85 to 1.56
     - 1.17 to 1.66
   * - Follower error at 1.62 V, 30 samples (mV)
     - -1.8 to 6.1
     - -0.9 to 6.8
     - -0.8 to 6.5
     - -1.6 to 5.6
     - -1.5 to 5.3
     - -1.2 to 6.3
   * - Rout (Ohm)
     - 86
     - 114
     - 120
     - 94
     - 77
     - 73
   * - Phase margin, least (deg)
     - 69.6
     - 83.5
     - 67.0
     - 81.7
     - 77.8
     - 69.5
   * - Start-up, least (nA)
     - 1287
     - 1732
     - 1617
     - 1313
     - 1521
     - 1763
   * - Wake at mid-scale (us)
     - 3.46
     - 2.16
     - 2.60
     - 3.38
     - 2.66
     - 2.08
   * - Wake at 0 and 20 nA (us)
     - 3.55
     - 2.17
     - 2.63
     - 3.40
     - 2.90
     - 2.35
   * - Wake at four levels, slowest (us)
     - 3.54
     - 2.21
     - 2.64
     - 3.46
     - 2.70
     - 2.11
   * - Wake overshoot, largest (mV)
     - 39.8
     - 14.1
     - 34.4
     - 27.5
     - 30.8
     - 37.7
   * - Supply peak over settled, largest
     - 1.09
     - 1.07
     - 1.09
     - 1.06
     - 1.08
     - 1.10
   * - VGT at the ready edge, least
     - 0.988
     - 0.996
     - 0.984
     - 0.988
     - 0.990
     - 0.993
   * - Drop, highest over VDD (mV)
     - 4.3
     - 10.7
     - 8.5
     - 5.3
     - 6.6
     - 6.3
   * - Re-wake, slowest (us)
     - 3.48
     - 2.54
     - 3.15
     - 3.44
     - 3.14
     - 2.32
   * - Re-wake overshoot (mV)
     - 39.8
     - 14.6
     - 34.9
     - 27.5
     - 31.1
     - 38.2
   * - Input from zero, slowest (us)
     - 3.52
     - 2.19
     - 2.62
     - 3.39
     - 2.70
     - 2.11
   * - Settling (us)
     - 0.30
     - 0.38
     - 0.29
     - 0.44
     - 0.32
     - 0.26
   * - Standby, largest (nA)
     - 0.18
     - 0.35
     - 0.24
     - 0.22
     - 0.22
     - 0.29
   * - Supply (uA)
     - 30.9
     - 38.3
     - 35.8
     - 31.6
     - 34.4
     - 38.3
   * - Sample energy (pJ)
     - 85.2
     - 108.2
     - 76.9
     - 92.9
     - 93.9
     - 99.4
   * - I/Isat4
     - 0.63
     - 0.54
     - 0.56
     - 0.63
     - 0.57
     - 0.53
   * - Feed margin (V)
     - 0.20
     - 0.46
     - 0.14
     - 0.11
     - 0.38
     - 0.56
   * - Follower range (V)
     - 0.562 to 1.460
     - 0.506 to 1.945
     - 0.492 to 1.585
     - 0.523 to 1.525
     - 0.554 to 1.715
     - 0.547 to 1.945

Every bench ran at every crossing, apart from the range bench as said above. Every row was met at every crossing but one of the project's, span_mismatch, at two crossings, and the target ended in error. At tt_cold one of the 30 samples gave a span of 0.297 V, and at ff_cold three gave less than 0.30 V, the least 0.272 V, against 0.30 V. The specification's span row, which is judged without mismatch, holds there (0.361 and 0.328 V). The miss is open in signoff/pending, and its cause is followed in the design note "The span spread came back with the fast bias".

VO runs from its level at zero input (transfer bench) to the output level at 2.0 uA (function bench). It keeps at least 0.22 V above the follower's lower limit, least at ss_cold_lowres, and 0.21 V below its upper limit, least at ss_hot. The replica's feed keeps the least headroom at ss_hot, 0.11 V beyond its Vdsat.

3 Follower range at the sign-off corners
========================================

The range design bench gives the follower's input range at the sign-off corners and both supply ends, as the following table shows (``signoff sim sweeps/design.toml range --corner C --schematic --at vdd=1.62,1.98`` at commit d4861a9). VO spans 0.78 to 1.22 V at tt, 0.78 to 1.24 V at ss_cold and 0.77 to 1.22 V at ff_hot (transfer and function benches of ``signoff run signoff/makneuron.toml``, extracted core), so it keeps at least 0.22 V to each limit at 1.62 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - Range at 1.62 V (V)
     - Range at 1.98 V (V)
   * - tt
     - 0.532 to 1.575
     - 0.546 to 1.940
   * - ss_cold
     - 0.562 to 1.460
     - 0.577 to 1.850
   * - ff_hot
     - 0.492 to 1.585
     - 0.506 to 1.945
