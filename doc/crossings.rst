=============================
makneuron crossed-corner runs
=============================

1 Runs
======

``make crossings`` runs every bench once at each crossing that the specification's ranges allow, outside CI (sweeps/crossings.toml, which includes the design benches of sweeps/design.toml). The design benches (triode, outstage, range) run on the schematic with ``--schematic``, and the others on whatever the sign-off configuration simulates. The fan-out macro's copies design bench runs at the same crossings from sweeps/fanout_crossings.toml (section 4). Each result is written to build/crossings/BENCH.CORNER.txt, one line is printed for each run, and the target fails at the end if any run missed a binding row or failed. The crossed corners are listed in the following table.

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

The last run was made at commit aa4e4e4, as one invocation of the target on eight cores (``make crossings``), which took 42 minutes. The benches that judge rows ran on the extracted core (Magic, capacitance only), and the design benches on the schematic. The span rows with mismatch run at 0 and 70 C at every corner, so the crossings that differ only in temperature or passives repeat them.

The following table gives the figures of this run. The span and linearity over 30 samples are the least and the largest of the samples at both temperature ends, and the follower error the signed extremes over 30 samples at 1.62 V. The transient points count the operating points that ngspice solved as a transient, the most in one mismatch run. The phase margin is the least of the three input levels, the wake at zero input the slower of IN at 0 and at 20 nA, the wake at four levels the slowest level, and the standby current the largest of the three input levels. The re-wake after a settled wake takes the six cases of the rewake bench over 30 samples. I/Isat4 and the replica's feed margin come from the triode design bench, and the follower range from the range design bench (VO where the tail current falls to 90 % of its mid-window value, and where OUT leaves VO by 5 mV at the top).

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
     - 0.403
     - 0.397
     - 0.399
     - 0.478
     - 0.361
     - 0.328
   * - Span, 30 samples at 0 and 70 C (V)
     - 0.346 to 0.558
     - 0.286 to 0.454
     - 0.288 to 0.456
     - 0.346 to 0.558
     - 0.313 to 0.502
     - 0.286 to 0.454
   * - Linearity (%)
     - 1.14
     - 1.24
     - 1.30
     - 0.94
     - 1.39
     - 1.53
   * - Linearity, 30 samples at 0 and 70 C (%)
     - 0.51 to 2.88
     - 0.83 to 1.75
     - 0.86 to 1.80
     - 0.51 to 2.88
     - 0.67 to 1.68
     - 0.83 to 1.75
   * - Transient points of a transfer run, most of 60
     - 9
     - 0
     - 0
     - 10
     - 0
     - 0
   * - Follower error at 1.62 V, 30 samples (mV)
     - -3.2 to 7.0
     - -2.3 to 7.9
     - -2.3 to 7.9
     - -3.0 to 7.2
     - -2.9 to 7.1
     - -2.6 to 7.3
   * - Transient points of a follower run, most of 60
     - 8
     - 0
     - 0
     - 4
     - 13
     - 0
   * - Rout (Ohm)
     - 86
     - 114
     - 120
     - 93
     - 77
     - 73
   * - Phase margin, least (deg)
     - 69.6
     - 83.5
     - 67.0
     - 81.7
     - 77.8
     - 69.6
   * - Start-up, least (nA)
     - 1282
     - 1727
     - 1617
     - 1313
     - 1521
     - 1758
   * - Wake at mid-scale (us)
     - 3.12
     - 1.97
     - 2.48
     - 3.24
     - 2.40
     - 1.84
   * - Wake at 0 and 20 nA (us)
     - 3.19
     - 1.98
     - 2.52
     - 3.27
     - 2.48
     - 1.91
   * - Wake at four levels, slowest (us)
     - 3.18
     - 2.02
     - 2.52
     - 3.32
     - 2.44
     - 1.86
   * - Wake overshoot, largest (mV)
     - 40.2
     - 14.0
     - 33.7
     - 28.1
     - 31.1
     - 38.3
   * - Supply peak over settled, largest
     - 1.10
     - 1.16
     - 1.09
     - 1.06
     - 1.19
     - 1.25
   * - VGT at the ready edge, least
     - 1.005
     - 1.011
     - 0.999
     - 1.002
     - 1.009
     - 1.013
   * - Drop, highest over VDD (mV)
     - 91.2
     - 93.1
     - 66.0
     - 84.9
     - 81.0
     - 83.6
   * - Re-wake, slowest (us)
     - 3.24
     - 2.07
     - 2.57
     - 3.41
     - 2.50
     - 1.91
   * - Re-wake overshoot (mV)
     - 38.5
     - 13.3
     - 33.4
     - 26.5
     - 29.8
     - 37.3
   * - Re-wake after a settled wake, 30 samples (us)
     - 2.68 to 4.40
     - 1.66 to 2.55
     - 0.30 to 3.19
     - 2.82 to 4.10
     - 2.11 to 3.37
     - 1.61 to 2.65
   * - Highest over VDD after a settled wake, 30 samples (mV)
     - 77.7
     - 95.1
     - 67.8
     - 74.6
     - 81.4
     - 85.6
   * - Input from zero, slowest (us)
     - 3.18
     - 1.95
     - 2.52
     - 3.24
     - 2.48
     - 1.88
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
     - 0.25
     - 0.22
     - 0.22
     - 0.29
   * - Supply (uA)
     - 31.2
     - 38.6
     - 36.2
     - 31.9
     - 34.8
     - 38.9
   * - Sample energy (pJ)
     - 95.0
     - 109.5
     - 84.4
     - 102.3
     - 103.2
     - 105.1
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

Every bench ran at every crossing, and the target ended in error on three rows of the project's. span_mismatch misses at the three fast crossings with the temperature at 0 C, down to 0.286 V on 4 of 30 samples, while the specification's span row, judged without mismatch, holds at every crossing (0.328 V at least, at ff_cold). transfer_op_mismatch and follower_op miss at the crossings with 1.62 V and a slow or typical process, as they do at the sign-off corners. These are open in signoff/pending, with their causes in the design notes "The span spread came back with the fast bias" and "The DC sweeps fell into transient points".

One die of the 180 that the rewake bench ran at ff_hot_lowvdd never raised READY in its first wake, so its output stood at 0 V, and the post script of this run timed its re-wake at 0.30 us. The drop and rewake benches now fail a run whose OUT ends below 0.3 V, so the same die makes its run fail. That case is open in signoff/pending (design note "A die at ff, 1.62 V, 70 C never woke"). Every other die woke and re-woke within 4.40 us.

VO runs from its level at zero input (transfer bench) to the output level at 2.0 uA (function bench). It keeps at least 0.22 V above the follower's lower limit, least at ss_cold_lowres, and 0.21 V below its upper limit, least at ss_hot. The replica's feed keeps the least headroom at ss_hot, 0.11 V beyond its Vdsat on the schematic.

3 Follower range at the sign-off corners
========================================

The range design bench gives the follower's input range at the sign-off corners and both supply ends, as the following table shows (``make crossings`` at commit aa4e4e4, which runs ``signoff sim sweeps/design.toml range --corner C --schematic --at vdd=1.62,1.98``). VO spans 0.78 to 1.22 V at tt, 0.78 to 1.24 V at ss_cold and 0.77 to 1.22 V at ff_hot (transfer and function benches of the sign-off run at aa4e4e4, extracted core), so it keeps at least 0.22 V to each limit at 1.62 V.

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

4 Fan-out macro
===============

The fan-out macro is judged at the crossings by one bench, the copies design bench of sweeps/fanout_design.toml (benches/fanout/design_copies.sp), on the schematic of makneuron_taps and output_copies. It wakes the macro from the disabled state at mid-scale and then gives, at 0, 0.2, 1.1 and 2.0 uA in, every copy, A less VZ, the output cascode's Vds, RCONV as simulated and the mirrors' ratios, with the copy gain and the linearity against OUT. That is enough to show whether the copies work at a crossing. It was chosen because it is the shortest bench that gives the copy's level. The fan-out configuration's supply bench (3.7 s at tt) gives only currents, and its wake bench (6.6 s at tt) only settling times (``signoff sim signoff/makneuron_fanout.toml supply --corner tt --schematic`` and the same for wake, at commit 318c4bd). Both would also need the drawn core, which the design bench does not. One run of the copies bench took 8.5 s at tt on its own (``signoff sim sweeps/fanout_design.toml copies --corner tt --schematic`` at commit 318c4bd), and 6.8 to 8.8 s at the crossings, two at a time.

sweeps/fanout_crossings.toml includes sweeps/fanout_design.toml and the list of crossed corners that sweeps/crossings.toml includes too, and adds four rows of its own. The copy gain row of the fan-out macro (1.935 to 2.615 uA/V) is judged at the sign-off corners, where it holds the resistor's spread alone. At the crossings the span moves as well, so the full-scale copy is judged against the architecture's budget of 0.8 to 1.25 uA (Fan-out macro, section 11). The output cascode's Vds is judged against the architecture's 0.2 V at 1.62 V, the copy's linearity against the 0.5 % of the copy_linearity row, and no operating point may fall back to a transient one.

The following table gives the figures of ``signoff sim sweeps/fanout_crossings.toml copies --corner C --schematic``, one run for each crossing at commit ce81025 (output_copies with the 7/14 um copy units, RZS at 45 kOhm, the NMOS mirror of separate 4/1 um units with a half-width output cascode, the VC floor's replica of NMI at twice its width and RCONV at 434 um), nominal (no mismatch). The four copies are equal in these runs, so COPY0 stands for all four. The wake is from EN to COPY0 within 10 nA of its final value at 1.1 uA in, and the pin current with EN low is the largest of the four pins at 0.6 V.

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_cold_lowres
     - ff_hot_highres
     - ff_hot_lowvdd
     - ss_hot
     - tt_cold
     - ff_cold
   * - RCONV as simulated (kOhm)
     - 352.3
     - 522.1
     - 390.9
     - 488.1
     - 427.2
     - 376.9
   * - OUT at 0 and 2.0 uA (V)
     - 0.789 to 1.237
     - 0.768 to 1.222
     - 0.751 to 1.207
     - 0.778 to 1.311
     - 0.784 to 1.194
     - 0.780 to 1.156
   * - Copy at zero input (nA)
     - 8.1
     - 10.5
     - 10.0
     - 5.9
     - 9.7
     - 12.5
   * - Copy at 0.2 uA (uA)
     - 0.075
     - 0.056
     - 0.076
     - 0.069
     - 0.052
     - 0.065
   * - Copy at 1.1 uA (uA)
     - 0.637
     - 0.446
     - 0.599
     - 0.551
     - 0.479
     - 0.515
   * - Full-scale copy, 2.0 uA (uA)
     - 1.179
     - 0.820
     - 1.098
     - 1.020
     - 0.887
     - 0.940
   * - Copy gain, 0.2 to 2.0 uA (uA/V)
     - 2.784
     - 1.896
     - 2.529
     - 2.014
     - 2.304
     - 2.626
   * - Linearity against OUT (%)
     - 0.14
     - 0.18
     - 0.12
     - 0.11
     - 0.30
     - 0.22
   * - NMOS mirror ratio at 2.0 uA (4 drawn)
     - 3.954
     - 3.978
     - 3.971
     - 3.959
     - 3.968
     - 3.977
   * - ND less S, 0 to 2.0 uA (mV)
     - -37.7 to -4.2
     - -18.1 to 0.8
     - -25.8 to -2.4
     - -37.7 to -8.9
     - -23.8 to 0.1
     - -17.3 to 4.3
   * - A less VZ, 0.2 to 2.0 uA (mV)
     - 3.6 to 5.8
     - -2.5 to 0.2
     - 0.8 to 3.1
     - 1.7 to 4.0
     - 0.7 to 3.5
     - -0.7 to 1.8
   * - A less VZ at zero input (mV)
     - -24.5
     - -30.2
     - -25.6
     - -27.9
     - -28.4
     - -24.4
   * - Output cascode's Vds, least (V)
     - 0.216
     - 0.977
     - 0.555
     - 0.393
     - 0.547
     - 0.807
   * - MPC0's Vsd, least (V)
     - 0.198
     - 0.374
     - 0.328
     - 0.296
     - 0.256
     - 0.294
   * - Wake at 1.1 uA (us)
     - 3.94
     - 3.03
     - 3.44
     - 4.28
     - 3.27
     - 2.68
   * - Copy settled after OUT (us)
     - 0.83
     - 1.23
     - 1.06
     - 1.08
     - 0.93
     - 0.93
   * - output_copies' supply at 1.1 uA (uA)
     - 6.10
     - 4.95
     - 6.06
     - 5.43
     - 5.02
     - 5.52
   * - output_copies' supply with EN low (nA)
     - 0.05
     - 1.34
     - 1.29
     - 0.09
     - 0.06
     - 0.08
   * - Pin current with EN low, largest (pA)
     - 1.0
     - 1.8
     - 1.4
     - 1.4
     - 1.2
     - 1.4
   * - Transient operating points
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0

The copies work at every crossing, and every row of sweeps/fanout_crossings.toml is met. Every copy rises from under 13 nA at zero input to full scale, between 0.820 uA (ff_hot_highres) and 1.179 uA (ss_cold_lowres) against the budget's 0.8 to 1.25 uA. The output cascode keeps 0.216 V of Vds at least (ss_cold_lowres, 2.0 uA in) against 0.2 V, the copy's linearity against OUT is 0.30 % at most (tt_cold) against 0.5 %, and every operating point solved directly. The sheet of commit 10c1c40 missed three of these rows (0.778 uA at ff_hot_highres, 0.092 V at ss_cold_lowres and 0.69 % at ff_cold), and the design note "Copies at the crossed corners" gives those figures, their cause and the steps that brought the rows in.

Against the fan-out macro's own rows, which are judged at the sign-off corners on the extracted core, the figures compare as follows. The copy gain lies outside 1.935 to 2.615 uA/V at ss_cold_lowres (2.784), ff_hot_highres (1.896) and ff_cold (2.626), which the row does not cover. The pins carry under 2 pA with EN low, against 1 nA. The wake at 1.1 uA takes 4.28 us at most, against 5 us, but this bench's band is 10 nA at one level, while the copy_wake row takes 1 % of full scale at four levels, and its slowest level (0.2 uA) already misses at ss_cold. A stands up to 5.8 mV off VZ with input, against the architecture's 1 mV, as it does at the sign-off corners (design review, F1). At zero input A sits 24 to 30 mV under VZ, where the copy is cut off by the replica's shift (design note on copies at zero input). output_copies draws up to 6.10 uA at mid-scale, while the copies' supply row is judged at tt only.

The copies bench was not run with mismatch at the crossings, nor were the fan-out configuration's benches (compliance, follower, wake, chain) or the drawn core. ``make crossings`` runs the bench at each crossing as fanout_copies beside the neuron's benches. It was not run whole for this section. The target restricted to this bench at ss_cold_lowres (``make -o layout crossings CROSSINGS=ss_cold_lowres BENCHES= DESIGN_BENCHES= RANGE_CORNERS= JOBS=1``) marked the run MISS and failed at the end at commit 9efcc24, as intended, and marked it ok and passed at commit ce81025.
