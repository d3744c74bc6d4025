===================
makneuron datasheet
===================

1 Description
=============

makneuron is a transresistance neuron hard macro for SKY130, built from 1.8 V devices. It takes the summed synapse current of one classifier node (0 to 2 uA flowing into IN) and gives a quasi-linear voltage at OUT that drives 100 kOhm in parallel with 2 pF. A switched input mirror copies the current into VO, where a saturated diode M3 stands over a long-channel M4 held in triode, and the compression of the one offsets the expansion of the other. A two-stage follower with lvt input devices, a class-A output device and Miller compensation buffers VO inside a strong loop. The bias is a beta multiplier that closes through nfet units in triode, cut from the same 0.5/20 um unit as M4 and its gate replica, so the operating point of M4 follows the device itself and not a resistor corner. The bias also puts a small standing current into IN, which holds the summing node one Vgs up at zero input.

EN powers the whole macro up and down, because the classifier runs only for a short window per heartbeat. The wake is ordered: a current-limited kick starts the bias, a comparator on VGT raises READY once the gate of M4 has reached its level, and only READY closes the input mirror's switch and releases the output device. The output therefore rises once, with at most 34 mV of overshoot and without a supply surge, to a settled sample at every input level. At the worst level and corner on the extracted core the macro settles 3.89 us (IN at 20 nA, ss_cold) after EN, a settled sample costs at most 103.2 pJ, and the macro draws at most 0.35 nA when disabled (``signoff run signoff/makneuron.toml`` at commit f7429e2).

2 Pins
======

The macro has the five pins in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 10 42 40

   * - Pin
     - Direction
     - Description
     - Levels
   * - VDD
     - supply
     - Supply of every block
     - 1.62 to 1.98 V
   * - VSS
     - ground
     - Ground, and the return of the load on OUT
     - 0 V
   * - IN
     - input
     - Summing node of the synapse currents, taken by the diode M1 of the input mirror
     - 0 to 2 uA flowing in. While enabled IN sits at 0.53 to 0.60 V at zero input and 0.61 to 0.69 V at 2.0 uA over the three corners. M1 stays a diode when the macro is disabled, so IN remains defined, at one Vgs of the input current alone.
   * - EN
     - input
     - Enable, high enables
     - VDD logic levels, driven to VDD to enable and to VSS to disable
   * - OUT
     - output
     - Quasi-linear in IN when enabled, clamped to VSS when disabled
     - 0.83 to 1.22 V at tt for 0.2 to 2.0 uA, and 0.78 V at zero input (see section 6.4)

The levels of OUT are the function bench levels of ``signoff run signoff/makneuron.toml`` on the extracted core, and the levels at zero input and those of IN come from the transfer bench of the same run.

3 Block diagram
===============

The core contains five leaf blocks. The bias block makes every internal reference, the enable nets and READY, and the other four carry the signal from IN to OUT.

::

                  +--------------------------------------------------------+
                  | bias                                                   |
     EN --------->| enable inverters I1, I2                                |---> ENB
                  | current-limited kick SU1, SU2, NKD, SUK, ended by SUS  |---> VBN
                  | beta multiplier MP1, MP2, MN1, MN2, closed through MRT |<--> VGT, NR
                  | replica feed MPR, standing current MPS                 |---> IN
                  | ready comparator PT, MT and ready delay RPU, CX        |---> READY
                  | power-down PD1, PD2, PD3, PDG                          |
                  +--------------------------------------------------------+

              READY                         VBN                   VBN READY ENB
                |                            |                     |    |    |
                v                            v                     v    v    v
         +--------------+   VO      +---------------+   G1    +----------------+
     IN->| input_mirror |------+--->| INP           |-------->| output_pair    |--+---> OUT
      ^  | M1:M2 NMOS   |      | +->| INN           |         | M10 lvt        |  |   100 kOhm
      |  | SW, PK       |      | |  | follower_pair |         | M20 class-A    |  |   || 2 pF
      |  | M5:M6 PMOS   |      | |  | MA:MB lvt     |         | SW, PU, CL     |  |
      |  +--------------+      | |  | LA:LB lvt, T  |         | CC, RZ         |  |
      |                        | |  +---------------+         +----------------+  |
      +-- MPS from bias        | +------------------------------------------------+
         (about 0.56 uA)       |
                      +--------+--------+
         VGT <------->| triode_resistor |<-------> NR
                      | M3 over M4      |
                      | MR, MRT         |
                      +--------+--------+
                               |
                              VSS

The nets between the blocks are listed in the following table. ENI, the buffered enable, stays inside the bias.

.. list-table::
   :header-rows: 1
   :widths: 8 24 28 40

   * - Net
     - Driven by
     - Goes to
     - Function
   * - IN
     - pin, bias (MPS)
     - input_mirror (M1, M2)
     - Summing node. MPS adds a standing current of about 0.56 uA while enabled, so IN holds one Vgs at zero input.
   * - VO
     - input_mirror (M6)
     - triode_resistor (M3), follower_pair (INP)
     - Converted voltage, the drop across M3 and M4 in series
   * - G1
     - follower_pair (MB, LB)
     - output_pair (M10, PU, CC)
     - Output of the first stage and gate of the output device
   * - VBN
     - bias (MNF)
     - follower_pair (T), output_pair (M20)
     - Gate of the diode MNF, kept apart from the loop's own diode. The tail T and the sink M20 are each twice MNF and carry about 3 uA.
   * - VGT
     - bias (MPR) into triode_resistor (MR)
     - triode_resistor (M4, MR, MRT), bias (MT)
     - Gate of every triode unit, set by the replica diode MR, and the input of the ready comparator
   * - NR
     - bias (MN2)
     - triode_resistor (MRT)
     - Source of the wide side of the beta multiplier, returned to VSS through the five MRT units
   * - ENB
     - bias (I1)
     - output_pair (SW, CL)
     - EN inverted, high when disabled
   * - READY
     - bias (I4)
     - input_mirror (SW, PK), output_pair (PU)
     - High once VGT has settled. Closes the input mirror's switch and releases G1.

In makneuron OUT is strapped to INN inside the core. The open copy makneuron_open leaves the strap out and brings INN to a pin, so the loop bench can break the loop on the extracted core.

4 Operating conditions
======================

The macro is specified over the conditions in the following table.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 10 30

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
     - Note
   * - Supply voltage VDD
     - 1.62
     - 1.8
     - 1.98
     - V
     -
   * - Temperature
     - 0
     - 27
     - 70
     - C
     -
   * - Input current into IN
     - 0
     - 1.1
     - 2.0
     - uA
     - 1.1 uA is mid-scale. The transfer rows are judged from 0.2 to 2.0 uA.
   * - Capacitance on IN
     -
     -
     - 1
     - pF
     - Summing node and synapse outputs. More capacitance slows the wake at zero input, since only the standing current charges the node after a sleep.
   * - Resistance from IN to VSS
     -
     - 50
     -
     - MOhm
     - The input source's output resistance in every bench.
   * - Load resistance on OUT
     -
     - 100
     -
     - kOhm
     - To VSS, in parallel with the load capacitance
   * - Load capacitance on OUT
     -
     - 2
     -
     - pF
     - To VSS
   * - EN high (enabled)
     -
     - VDD
     -
     - V
     -
   * - EN low (disabled)
     -
     - 0
     -
     - V
     -

The macro is signed off at the three corners in the following table.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors
     - Capacitors
   * - tt
     - tt
     - 1.8
     - 27
     - typical
     - typical
   * - ss_cold
     - ss
     - 1.62
     - 0
     - high
     - high
   * - ff_hot
     - ff
     - 1.98
     - 70
     - low
     - low

5 Electrical characteristics
============================

Every figure of this section is on the extracted core (Magic, capacitance only) and comes from the ``signoff run signoff/makneuron.toml`` of one run of .ci/run on a clean clone at commit aa4e4e4, at the three sign-off corners. Mid-scale is 1.1 uA, and the load is 100 kOhm in parallel with 2 pF. The worst crossing is the least favourable of the six crossed corners of ``make crossings`` at commit aa4e4e4 (the crossed-corner record, section 2), which ran the same benches on the same extracted core outside CI.

5.1 Nominal figures
-------------------

The following table gives each row of the specification and of the project at the sign-off corners.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 10 20 16

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
     - Worst crossing
     - Limit
   * - Output level at 0.2 uA, level 1 (V)
     - 0.830
     - 0.839
     - 0.822
     - --
     - --
   * - Output level at 2.0 uA, level 5 (V)
     - 1.220
     - 1.241
     - 1.219
     - --
     - --
   * - Smallest step between levels (mV)
     - 94.9
     - 97.8
     - 96.7
     - 79.0 ff_cold
     - 30 or more
   * - VO at zero input (V)
     - 0.778
     - 0.785
     - 0.768
     - --
     - --
   * - IN at zero input (V)
     - 0.574
     - 0.604
     - 0.531
     - --
     - --
   * - IN at 2.0 uA (V)
     - 0.654
     - 0.687
     - 0.614
     - --
     - --
   * - Span, VO(2.0 uA) less VO(0) (V)
     - 0.390
     - 0.403
     - 0.397
     - 0.328 ff_cold
     - 0.30 to 0.60
   * - Deviation from the best-fit line (%)
     - 1.27
     - 1.14
     - 1.24
     - 1.53 ff_cold
     - 4 or less, 2 stretch
   * - Output resistance (Ohm)
     - 81.1
     - 86.5
     - 113.5
     - 120 ff_hot_lowvdd
     - 2000 or less
   * - Phase margin, least over the load (deg)
     - 76.5
     - 84.1
     - 67.7
     - 67.0 ff_hot_lowvdd
     - 55 or more
   * - Start-up current (nA)
     - 1516
     - 1274
     - 1738
     - 1282 ss_cold_lowres
     - 100 or more
   * - Wake at mid-scale (us)
     - 2.41
     - 3.29
     - 1.91
     - 3.24 ss_hot
     - 5 or less
   * - Wake at zero and 20 nA (us)
     - 2.47
     - 3.34
     - 1.94
     - 3.27 ss_hot
     - 5 or less
   * - Wake, slowest of four levels (us)
     - 2.46
     - 3.35
     - 1.94
     - 3.32 ss_hot
     - 5 or less, 2 budget
   * - Overshoot of OUT on waking (mV)
     - 33.0
     - 25.0
     - 34.3
     - 40.2 ss_cold_lowres
     - 50 or less
   * - Supply peak over settled current
     - 1.16
     - 1.10
     - 1.16
     - 1.25 ff_cold
     - 2 or less
   * - VGT at the READY edge over its final value
     - 1.008
     - 1.005
     - 1.011
     - 0.999 ff_hot_lowvdd
     - 0.95 or more
   * - Highest node over VDD, EN dropped (mV)
     - 79.9
     - 91.2
     - 93.1
     - 93.1 ff_hot_highres
     - 100 or less
   * - Re-wake after a dropped EN (us)
     - 2.53
     - 3.43
     - 1.99
     - 3.41 ss_hot
     - 5 or less
   * - Overshoot of OUT on the re-wake (mV)
     - 31.8
     - 23.6
     - 32.7
     - 38.5 ss_cold_lowres
     - 50 or less
   * - Settling after a 50 nA step from zero, slowest case (us)
     - 2.48
     - 3.34
     - 1.90
     - 3.24 ss_hot
     - 5 or less
   * - Settling after an input step (us)
     - 0.33
     - 0.41
     - 0.28
     - 0.44 ss_hot
     - 2 or less (stretch)
   * - Standby current (nA)
     - 0.23
     - 0.18
     - 0.35
     - 0.35 ff_hot_highres
     - 200 or less
   * - Supply current at mid-scale (uA)
     - 34.8
     - 31.2
     - 38.6
     - 38.9 ff_cold
     - 50 or less, tt
   * - Energy of a settled sample (pJ)
     - 103.4
     - 102.7
     - 104.4
     - 109.5 ff_hot_highres
     - 120 or less
   * - Energy of a 5 us window at mid-scale (pJ)
     - 257.6
     - 180.0
     - 333.4
     - --
     - 1000 or less
   * - Model against transistors (mV)
     - 0.11
     - 0.54
     - 0.40
     - --
     - 15 or less

The output and input levels come from the function and transfer benches of the same run. The supply current row applies at tt only, and its figures at ss_cold and ff_hot come from ``signoff sim signoff/makneuron.toml supply --corner C --samples 0`` on the same core and commit. The energy of a heartbeat at 60 beats a minute, the sample's energy plus VDD times the standby current for one second, is bounded by 0.80 nJ at every corner, against 1 nJ, taking the worst sample and the worst standby current at 1.98 V. Standby, at below a nanoampere, costs more of it than the sample.

5.2 Spread over mismatch
------------------------

The same run draws 30 fixed-seed mismatch samples at each corner for the rows in the following table. The follower error is the mean plus and minus 3 sigma of the signed largest error over 0.2 to 2.0 uA, at both supply ends. The span and the linearity are the lowest and highest of the 30 samples at each end of the temperature range, with the corner's own supply. The re-wake after a settled wake takes the six cases of the rewake bench (EN low 0.2, 1 and 4 us at 0 and 2.0 uA), and the node over VDD probes VO, G1, VGT and the start-up and ready nodes.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 16 12

   * - Parameter
     - Condition
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Follower error, 3 sigma (mV)
     - 1.62 V
     - -5.7 to 10.1
     - -6.1 to 9.9
     - -5.0 to 10.9
     - -25 to 25
   * - Follower error, 3 sigma (mV)
     - 1.98 V
     - -5.6 to 10.2
     - -6.0 to 9.9
     - -4.9 to 11.0
     - -25 to 25
   * - Span (V)
     - 0 C
     - 0.313 to 0.440
     - 0.346 to 0.508
     - 0.286 to 0.390
     - 0.30 to 0.60
   * - Span (V)
     - 70 C
     - 0.385 to 0.502
     - 0.424 to 0.558
     - 0.354 to 0.454
     - 0.30 to 0.60
   * - Deviation from the best-fit line (%)
     - 0 and 70 C
     - 0.67 to 1.68
     - 0.51 to 2.88
     - 0.83 to 1.75
     - 4 or less (stretch row)
   * - Re-wake after a settled wake (us)
     - corner
     - 2.10 to 3.30
     - 2.80 to 4.61
     - 1.67 to 2.47
     - 5 or less
   * - Overshoot of OUT on that re-wake (mV)
     - corner
     - 10.7 to 19.3
     - 3.5 to 11.3
     - 22.0 to 31.2
     - 50 or less
   * - Highest node over VDD, EN dropped after settling (mV)
     - corner
     - 74.2 to 80.2
     - 71.6 to 77.8
     - 91.6 to 95.1
     - 100 or less

The span falls below 0.30 V on 4 of 30 dies at ff_hot with the temperature at 0 C, and its sigma runs from 24.9 mV (ff_hot) to 38.1 mV (ss_cold at 0 C). The specification holds the span at its nominal value, which is met at every corner, but the project's span_mismatch row is not met, and the item stays open (design note "The span spread came back with the fast bias", which also records three sizings that centred the span on the schematic at the cost of about 2 % of linearity).

6 Changes from the published transresistor
===========================================

The circuit follows the quasi-linear transresistor and the atypical voltage follower of "Versatile Low-Output-Resistance Low-Voltage Current-to-Voltage Analog Converter" (R. Wojtyna, Sections III to VI), whose results were simulated in a 0.35 um process at 2 V (Section VII). Carrying it to SKY130 at 1.62 to 1.98 V, with a resistive load and a power-down, needed the changes below. Figures of this design are on the extracted core from ``signoff run signoff/makneuron.toml`` at tt, ss_cold and ff_hot unless another run is named, and every limit named is the specification's.

6.1 Second input mirror
-----------------------

The published input stage copies the input current once, through M1 and M2 (Section III, Table I), and sizes them wide at L = 1 um for a low input resistance (Section VII). Here the synapse current flows into IN, and the stack of M3 and M4 is built of NMOS devices on VSS, so that VO and the load share one reference. The copy from M2 is therefore turned round by a PMOS mirror, M5:M6, before it reaches VO. Both mirrors are 1:1 at L = 2 um, which keeps the copy accurate over the swing of VO.

The second mirror also gives the power-down a place to cut the input path. A switch SW in the drain of M2 opens when the macro is disabled, so a live synapse array draws nothing from VDD, while M1 stays a diode and IN remains defined. PK parks the PMOS gate node NP at VDD. Parking gates alone could not cut the M2 branch while M1 stays a diode, which is why the switch is in series.

6.2 lvt devices and the follower's input range
----------------------------------------------

The published follower tracks its input from about 0.45 to 1.75 V at 2 V, and that range is limited by its differential amplifier (Section VII). At 1.62 V the same arrangement with pfet_01v8 devices puts the follower's upper input limit below the top of VO. The follower load LA:LB and the output device M10 are therefore pfet_01v8_lvt, and the input pair MA:MB is nfet_01v8_lvt. Because lvt PMOS devices match worse than standard ones, LA and LB are drawn with W times L of 40 um2.

The following table sets the follower's input range at 1.62 V against the span of VO. The range comes from the range design bench on the schematic at commit d4861a9 (``signoff sim sweeps/design.toml range --corner C --schematic --at vdd=1.62,1.98``, VO where the tail current falls to 90 % of its mid-window value, and where OUT leaves VO by 5 mV at the top). VO runs from its level at zero input (transfer bench) to the function bench level at 2.0 uA of ``signoff run signoff/makneuron.toml`` on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Follower range at 1.62 V (V)
     - VO from 0 to 2.0 uA (V)
   * - tt
     - 0.532 to 1.575
     - 0.78 to 1.22
   * - ss_cold
     - 0.562 to 1.460
     - 0.78 to 1.24
   * - ff_hot
     - 0.492 to 1.585
     - 0.77 to 1.22

VO keeps at least 0.22 V above the lower limit and 0.22 V below the upper limit, both least at ss_cold. The follower error is -3.6 to 7.9 mV at 3 sigma at tt and -2.8 to 8.6 mV at worst (ff_hot), against 25 mV. The output resistance is 81.1 Ohm at tt and 113.5 Ohm at ff_hot, against 2000 Ohm, where the published follower gives about 1 kOhm (Section VII).

6.3 Triode device and its reference
-----------------------------------

The published M4 is 1 um wide and 100 um long (Table I), since Section III asks for a channel much longer than it is wide so that M4 stays in triode (condition (7)). The kit's models stop at L = 20 um, and at that length a width of 0.42 um gives a negative channel-length modulation parameter at the ss corner (design note "Long narrow devices without a valid model", sections 1 and 2). M4 is therefore three 0.5/20 um units in parallel, and M3 is 1/6 um, which sets the span near 0.40 V.

The text of Section III gives only the triode condition for M4. Here its gate sits on VGT, which a replica diode MR of five units sets from a copy of the reference current (MPR, 40 PMOS units, about 7.5 uA). Five units at five times the current give the overdrive of one unit with a fifth of the time constant, and VGT's settling sets the wake-up time. The reference is a beta multiplier (MN1 and MN2 at 1:7, MP1 and MP2 of eight 1/2 um units each) that closes through five more units in triode (MRT) with their gate on VGT, in place of a resistor. The replica current then follows the unit's own specific current, and the saturation current of M4 follows the same device, so the ratio of the full-scale current to it (I/Isat4) moves only with temperature and the slope factor. All thirteen units are drawn interleaved in one stack.

The first design fed the replica from a beta multiplier over a res_high_po, so I/Isat4 moved with the resistor corner. It gave 3.21 % deviation from the best-fit line at tt, 2.31 % at ss_cold and 4.36 % at ff_hot, against 4 % (``signoff run signoff/makneuron.toml``, schematic), and it left the span limits under mismatch (design note "Linearity missed at the fast hot corner", sections 1 and 2). With the triode reference the linearity is 1.27 % at tt, 1.10 % at ss_cold and 1.23 % at ff_hot, and I/Isat4 at 2.0 uA is 0.58 at tt, 0.63 at ss_cold and 0.54 at ff_hot (triode design bench, ``signoff sim sweeps/design.toml triode --corner C --schematic``). Over 30 mismatch samples the span lies within 0.326 to 0.482 V, against 0.30 to 0.60 V.

The beta multiplier has a state with no current, and its start-up is limited in current and time. While the macro is enabled, SU1 and SU2, two 0.5/20 um devices in series with their gates on VSS, feed 0.18 to 0.49 uA through the small switch SUE into the kick diode NKD, and SUK, 24 times NKD, pulls VBP low with 12 uA at most. Once the loop carries current, a sense copy of two PMOS units (PSN into MNS) drives SUS, which takes 1.5 times the sense current from NS, so NS falls and the kick ends. The kick acts on VBP alone and is ended by a copy with two gates on it, not by the heavily loaded VBN. The bias current 10 us after each supply ramp is 1516 nA at tt, 1287 nA at ss_cold and 1739 nA at ff_hot, against 100 nA.

6.4 Standing current into IN
----------------------------

In the published stage the current falls to zero with the input current (Section VII), and the quasi-linear range starts near 0.1 uA. Here MPS, three PMOS units of the reference, puts about 0.56 uA into IN while the macro is enabled, and the input mirror carries it into VO with the input. This keeps M3 out of its steepest region, which helps the linearity, and holds VO inside the follower's range at zero input. It also holds IN one Vgs up at zero input, so a small current that arrives later only moves the summing node and does not have to charge 1 pF from 0 V. OUT sits at 0.779 V with IN at 0 (tt, transfer bench on the extracted core).

A 50 nA step after 10 us at zero input, and 50 nA or 0.2 uA arriving together with EN, settle to 1 % or 5 mV in 2.68 us at tt and 3.67 us at ss_cold at worst (input_zero row, against 5 us). Waking with IN at 0 and at 20 nA takes 2.69 us at tt and 3.89 us at ss_cold at worst, and the output 50 us after enable lies within 0.07 mV of its operating point. MPS is cut with the rest of the bias in power-down.

6.5 Miller compensation and zero resistor
-----------------------------------------

The published follower closes a strong loop around its transconductor and output pair (Sections V and VI, equations 8 to 12) and shows no compensation. The loop here has two gain stages and drives 2 pF. It is compensated by a Miller capacitor CC from G1 towards OUT, a 25 by 25 um cap_mim_m3_1 of about 1.3 pF. A res_high_po of about 24 kOhm (RZ, 0.35/24 um) in series with CC moves the zero of the Miller path into the left half plane, onto the output pole. The phase margin into 100 kOhm and 2 pF, measured on makneuron_open with 0.2, 1.1 and 2.0 uA in, is 76.6 deg at tt, 84.1 deg at ss_cold and 67.7 deg at ff_hot at the least favourable level, against 55 deg.

6.6 Class-A output stage
------------------------

The published follower ends in a complementary common-source pair, M10 at 90/1 um and M20 at 2/1 um, chosen over a common-drain pair for its swing (Sections IV and V, Table II). Here only M10 is driven. It is a pfet_01v8_lvt of 100/1 um in ten fingers, and M20 is a fixed class-A sink of 16/2 um, twice the bias diode MNF, about 3 uA. The load returns to VSS, so OUT only sources current, and the load current of 8 to 12 uA keeps M10 conducting at every level. The sink was first sized at ten bias units for the output pole, which left the output resistance at 49 Ohm against 2000 Ohm. It was cut to two units, with the tail, the Miller capacitor and the zero resistor sized again, to lower the energy of a sample, while the phase margin stays above 60 deg at every corner. Over 0.2 to 2.0 uA M10 carries 11.4 to 15.5 uA with gm of 175 to 232 uS at tt, and never less than 11.1 uA at the sign-off corners (outstage design bench, schematic). The output resistance is 81.1 Ohm at tt and 113.5 Ohm at ff_hot, still far inside the 2000 Ohm limit. The supply current at mid-scale is 34.4 uA at tt, against 50 uA.

6.7 Power-down and the ordered wake
-----------------------------------

The published circuit has no enable. Here EN drives two inverters in the bias, which give ENB and ENI. When EN is low, the bias parks VBP at VDD (PD1), VBR and VBN at VSS (PD2, PD3) and VGT low (PDG), and SUO holds the start-up node low. Every other node of the start-up and ready circuits is held at a rail: NA and NB at VDD through the always-on long pair, SN at VSS (SNR), CMP and XB at VDD (PCU, XBR) and X at VSS (RPD), so a wake after a short EN low starts from the same state as one after a long sleep. The input mirror opens SW and parks NP (section 6.1), because READY is low. The output stage pulls G1 to VDD (PU), clamps OUT to VSS (CL), and opens a pfet_01v8 switch SW of 20/0.5 um in series with M10, because the lvt M10 alone would leak at ff, 70 C. Every pfet that is off in standby with VDD across it has L of 0.5 um or more, since a minimum-length device leaked 29 nA at ff_hot (design note "The ready driver brought the leak back").

When EN rises the blocks wake in order. The kick starts the reference (section 6.3), MPR brings VGT up to its level from below, and a comparator watches it. The comparator sets seven PMOS units (PT) against one 0.5/20 um unit on VGT (MT), which carries a fifth of MR's current when VGT has settled, so it trips when VGT's unit carries 7/8 of its final current. The ratio holds alike at every corner. Once the comparator has tripped, a weak nfet (CLT) holds its output low, so the decision is kept and the DC operating point is well defined. Once the kick has ended, one PMOS unit (RPU) charges a MOS capacitor (CX, about 0.48 pF) to the threshold of I3N, whose load (I3P) is a small PMOS on VBP, and READY rises. A keeper (KPX) then holds X at VDD. The delay follows the bias current, so it scales with VGT's settling at every corner. RPD resets the delay with EN, RCM holds it while VGT is low and NSR while the kick runs. READY closes the input mirror's switch and releases G1, so VO and OUT rise once, with M4 already at its operating point. The rows that judge the power-down and the wake are in section 5.1.

At 1.62 V and 70 C the ready comparator can stay low on a die under mismatch, and that die never wakes. One of 180 dies did so at ff in the crossings run (``make crossings`` at commit aa4e4e4, extracted core), and in decks outside the project's benches it also fails at the skewed corner sf. The item is open in signoff/pending.

The wake misses the 2 us that the plan budgets for it at every level. The slowest level takes 2.67 us at tt, 3.70 us at ss_cold and 2.13 us at ff_hot, so the specification's 5 us holds with 1.30 us to spare at the worst corner. The reference loop and VGT's own settling take most of it (design note "The wake missed its budget of 2 us"), and the project's row wake_budget stays open with these figures.

7 Device sizes
==============

The following table lists every device of the five blocks as the netlists give them. W is the total width over all fingers, and every device has a multiplier of 1. The instance names are those of the schematics, which the netlists prefix with X.

.. list-table::
   :header-rows: 1
   :widths: 13 7 16 7 7 5 45

   * - Block
     - Instance
     - Device
     - W (um)
     - L (um)
     - nf
     - Role
   * - bias
     - I1P
     - pfet_01v8
     - 1
     - 0.15
     - 1
     - EN inverter to ENB, minimum L since it drives gates only
   * - bias
     - I1N
     - nfet_01v8
     - 0.5
     - 0.15
     - 1
     - EN inverter to ENB, minimum L
   * - bias
     - I2P
     - pfet_01v8
     - 1
     - 0.5
     - 1
     - ENB inverter to ENI, L 0.5 um as 0.15 um leaked 29 nA off at ff_hot
   * - bias
     - I2N
     - nfet_01v8
     - 0.5
     - 0.15
     - 1
     - ENB inverter to ENI, minimum L
   * - bias
     - SU1
     - pfet_01v8
     - 0.5
     - 20
     - 1
     - Start-up pull-up of NS with SU2, a long pair on VSS for 0.18 to 0.49 uA, so NA and NB sit at VDD in standby
   * - bias
     - SU2
     - pfet_01v8
     - 0.5
     - 20
     - 1
     - Pull-up with SU1, W 0.5 um since 0.42 um at L 20 um has no model bin
   * - bias
     - SUE
     - pfet_01v8
     - 0.42
     - 0.5
     - 1
     - Cuts the pull-up in standby, small so that ENB couples little into NB
   * - bias
     - NKD
     - nfet_01v8
     - 0.42
     - 1
     - 1
     - Kick diode on NS
   * - bias
     - SUK
     - nfet_01v8
     - 10.08
     - 1
     - 4
     - Kick on VBP only, 24 times NKD for 12 uA at most
   * - bias
     - PSN
     - pfet_01v8
     - 2
     - 2
     - 2
     - Sense copy from VBP into MNS, two units
   * - bias
     - MNS
     - nfet_01v8
     - 1
     - 2
     - 1
     - Sense diode on SN
   * - bias
     - SUS
     - nfet_01v8
     - 1.5
     - 2
     - 1
     - Ends the kick, 1.5 times the sense to take the pull-up once the loop carries it
   * - bias
     - SUO
     - nfet_01v8
     - 0.42
     - 0.5
     - 1
     - Holds NS low when off
   * - bias
     - MP2
     - pfet_01v8
     - 8
     - 2
     - 8
     - Reference mirror diode on VBP, eight units
   * - bias
     - MN2
     - nfet_01v8
     - 28
     - 2
     - 7
     - Seven times MN1 with source on NR, weak inversion, 1.5 uA with MRT
   * - bias
     - MP1
     - pfet_01v8
     - 8
     - 2
     - 8
     - Reference mirror output into MN1, eight units
   * - bias
     - MN1
     - nfet_01v8
     - 4
     - 2
     - 1
     - Loop diode on VBR, small so that VBR charges fast
   * - bias
     - MPF
     - pfet_01v8
     - 8
     - 2
     - 8
     - Follower bias feed into MNF, eight units for 1.5 uA
   * - bias
     - MNF
     - nfet_01v8
     - 8
     - 2
     - 2
     - Bias diode on VBN, mirrored by the tail and sink apart from the loop
   * - bias
     - MPR
     - pfet_01v8
     - 40
     - 2
     - 40
     - Replica feed into MR, 40 units for 7.5 uA since VGT's settling sets wake-up time
   * - bias
     - MPS
     - pfet_01v8
     - 3
     - 2
     - 3
     - Standing current into IN, three units for about 0.56 uA
   * - bias
     - PD1
     - pfet_01v8
     - 1
     - 0.5
     - 1
     - Parks VBP at VDD when off
   * - bias
     - PD2
     - nfet_01v8
     - 1
     - 0.5
     - 1
     - Parks VBR at VSS when off
   * - bias
     - PD3
     - nfet_01v8
     - 1
     - 0.5
     - 1
     - Parks VBN at VSS when off
   * - bias
     - PDG
     - nfet_01v8
     - 0.42
     - 0.5
     - 1
     - Pulls VGT low when off
   * - bias
     - PT
     - pfet_01v8
     - 7
     - 2
     - 7
     - Comparator load, seven units against MT's fifth of MPR, trips at 7/8 of VGT's feed
   * - bias
     - MT
     - nfet_01v8
     - 0.5
     - 20
     - 1
     - Comparator input on VGT, one 0.5/20 um unit of M4's kind
   * - bias
     - PCU
     - pfet_01v8
     - 0.42
     - 0.15
     - 1
     - Holds CMP high when off, short so that ENI couples little into CMP
   * - bias
     - CLT
     - nfet_01v8
     - 0.42
     - 4
     - 1
     - Holds CMP low once tripped, so the DC sweeps solve, weak so that PCU resets it
   * - bias
     - I5P
     - pfet_01v8
     - 0.42
     - 0.5
     - 1
     - CMP buffer to CMPB
   * - bias
     - I5N
     - nfet_01v8
     - 0.42
     - 0.5
     - 1
     - CMP buffer to CMPB
   * - bias
     - I6P
     - pfet_01v8
     - 0.42
     - 0.5
     - 1
     - CMPB inverter to CMPD
   * - bias
     - I6N
     - nfet_01v8
     - 0.42
     - 0.5
     - 1
     - CMPB inverter to CMPD
   * - bias
     - RPU
     - pfet_01v8
     - 1
     - 2
     - 1
     - Charges CX, one unit so that the delay follows the bias current
   * - bias
     - CX
     - nfet_01v8
     - 14
     - 4
     - 1
     - MOS capacitor on X, about 0.48 pF, sized for VGT's settling at ss_cold with I3N tripping near its threshold
   * - bias
     - RPD
     - nfet_01v8
     - 0.42
     - 0.5
     - 1
     - Resets X with EN
   * - bias
     - RCM
     - nfet_01v8
     - 0.42
     - 0.5
     - 1
     - Holds X low until VGT has come up
   * - bias
     - NSR
     - nfet_01v8
     - 1.68
     - 1
     - 1
     - Holds X low while the kick runs
   * - bias
     - I3P
     - pfet_01v8
     - 0.42
     - 0.84
     - 1
     - Ready buffer load on VBP at a unit's W/L, so X drives one gate and the slow ramp draws no crowbar current
   * - bias
     - XBR
     - pfet_01v8
     - 0.42
     - 0.15
     - 1
     - Holds XB high and READY low in standby, short so that ENI couples little into XB
   * - bias
     - KPX
     - pfet_01v8
     - 0.42
     - 0.5
     - 1
     - Keeps X at VDD once XB has fallen, so READY holds, weaker than RPD, which resets X with EN, L 0.5 um as it is off in standby with VDD across it
   * - bias
     - SNR
     - nfet_01v8
     - 0.42
     - 0.5
     - 1
     - Empties SN in standby, so a re-wake kicks as one from long sleep
   * - bias
     - I3N
     - nfet_01v8
     - 0.42
     - 0.5
     - 1
     - Ready buffer, X to XB
   * - bias
     - I4P
     - pfet_01v8
     - 1
     - 0.5
     - 1
     - READY driver, L 0.5 um as in I2P, off in standby with VDD across it
   * - bias
     - I4N
     - nfet_01v8
     - 0.5
     - 0.15
     - 1
     - READY driver, XB inverter to READY
   * - input_mirror
     - M1
     - nfet_01v8
     - 4
     - 2
     - 2
     - Input diode, 1:1 with M2 at L 2 um, a diode even when off so IN stays defined
   * - input_mirror
     - M2
     - nfet_01v8
     - 4
     - 2
     - 2
     - Copy of M1, 1:1 at L 2 um
   * - input_mirror
     - SW
     - nfet_01v8
     - 2
     - 0.5
     - 1
     - Copy switch, open while READY is low so a live synapse array draws nothing
   * - input_mirror
     - M5
     - pfet_01v8
     - 8
     - 2
     - 2
     - PMOS diode on NP, 1:1 with M6, L 2 um for an accurate copy
   * - input_mirror
     - M6
     - pfet_01v8
     - 8
     - 2
     - 2
     - Sources the copied current into VO, 1:1 with M5 at L 2 um
   * - input_mirror
     - PK
     - pfet_01v8
     - 1
     - 0.5
     - 1
     - Holds NP at VDD while READY is low
   * - triode_resistor
     - M3
     - nfet_01v8
     - 1
     - 6
     - 1
     - Saturated diode on VO, Vgs compression offsets M4's triode expansion and sets VO level
   * - triode_resistor
     - M4
     - nfet_01v8
     - 1.5
     - 20
     - 3
     - Triode, three 0.5/20 um units against five in MR, I/Isat4 near 0.60 at 2 uA (tt)
   * - triode_resistor
     - MR
     - nfet_01v8
     - 2.5
     - 20
     - 5
     - Replica diode on VGT, five 0.5/20 um units on 7.5 uA for five times faster settling
   * - triode_resistor
     - MRT
     - nfet_01v8
     - 2.5
     - 20
     - 5
     - Reference resistor, five units in triode so the replica current follows the unit's specific current
   * - follower_pair
     - MA
     - nfet_01v8_lvt
     - 10
     - 1
     - 2
     - Input device on INN, diode side, weak inversion, W times L of 10 um2 for offset
   * - follower_pair
     - MB
     - nfet_01v8_lvt
     - 10
     - 1
     - 2
     - Input device on INP, matched to MA
   * - follower_pair
     - LA
     - pfet_01v8_lvt
     - 10
     - 4
     - 2
     - Load diode, LVT for input range, W times L of 40 um2 as LVT PMOS match 2x worse
   * - follower_pair
     - LB
     - pfet_01v8_lvt
     - 10
     - 4
     - 2
     - Mirror load output on G1, matched to LA
   * - follower_pair
     - T
     - nfet_01v8
     - 16
     - 2
     - 4
     - Tail of two bias units (about 3 uA), weak inversion for a low Vdsat
   * - output_pair
     - M10
     - pfet_01v8_lvt
     - 100
     - 1
     - 10
     - Common-source output device, LVT for swing, wide for gm at the lowest load current
   * - output_pair
     - SW
     - pfet_01v8
     - 20
     - 0.5
     - 4
     - M10 source switch, standard Vt at L 0.5 um stops the LVT M10 leaking when off
   * - output_pair
     - M20
     - nfet_01v8
     - 16
     - 2
     - 4
     - Class-A sink, two bias units (about 3 uA) keep M10 above 10 uA
   * - output_pair
     - CC
     - cap_mim_m3_1
     - 25
     - 25
     - MF 1
     - Miller capacitor from G1 to NZ, about 1.3 pF
   * - output_pair
     - RZ
     - res_high_po
     - 0.35
     - 24
     - 1
     - Zero resistor to OUT, about 24 kOhm for a left-half-plane zero on the output pole
   * - output_pair
     - PU
     - pfet_01v8
     - 1
     - 0.5
     - 1
     - Pulls G1 to VDD until READY
   * - output_pair
     - CL
     - nfet_01v8
     - 1
     - 0.5
     - 1
     - Clamps OUT to VSS when off

The matched devices are drawn in common rows between dummies whose drain, gate and source sit on one net, so LVS drops them. M4, MR and MRT are thirteen 0.5/20 um units stacked from the bottom as M4 MRT MRT MR MRT MR MR MR M4 MR M4 MRT MRT, between two dummies on VSS, so the centroids of all three fall on the middle unit of MR. Every PMOS on VBP (MP1, MP2, MPF, MPR, MPS, the sense copy PSN, the comparator load PT and the delay source RPU) is a 1/2 um unit of one array of five rows with dummies at both ends. The centroids of MP1, MP2, MPF, MPR, MPS and PT fall on the centre of the array, and PSN and RPU sit beside PT, 8.0 and 11.5 um off the centre (README, section 7, gives the array unit by unit).

The core measures 107.4 by 98.8 um (10615 um2 of cell area in ``signoff run signoff/makneuron_layout.toml``). The bias takes the upper left with its PMOS array on top, the output pair lies under it with the Miller capacitor to its right, and the follower, input mirror and triode stack form the right column. The layout is shown below, drawn from the GDS that ``signoff extract`` writes.

.. image:: makneuron_layout.png
   :alt: Layout of the makneuron core
   :width: 80%

8 Model
=======

model/makneuron.sv is a real-number SystemVerilog model of the macro for the chip's own simulations. It takes its parameters from simulations of the extracted core at one corner, and the committed set model/tt/makneuron_params.svh holds the typical corner. Both the set and its figures below come from the model bench (benches/post/model.py), which ``signoff run signoff/makneuron.toml`` runs at every corner and ``make model-params`` runs to write the set. Every figure in this section is from the sign-off run of one run of .ci/run on a clean clone at commit fdff1f6, on the extracted core.

8.1 Equations
-------------

The model computes its settled output from the input current and the supply as the following table shows, and moves OUT towards it with the shapes of section 8.2. The decks named in the table are those of benches/model/.

.. list-table::
   :header-rows: 1
   :widths: 22 38 40

   * - Quantity
     - Equation
     - Source of its parameters
   * - Input
     - IN clipped to 0 .. 2.0 uA
     - the specification's input range
   * - VO
     - linear interpolation in 41 points, 0 to 2.0 uA in 50 nA steps
     - DC sweep of VO on the whole core (vo.sp)
   * - Follower
     - VF = VO_MID + FOLLOWER_OFFSET + FOLLOWER_GAIN (VO - VO_MID)
     - least-squares line of OUT on a forced VO over the table's range, 100 kOhm load (follower.sp)
   * - Supply
     - VF + dS, with dS linear in VDD - VSS from the corner's supply to 1.62 V and to 1.98 V, interpolated in IN
     - OUT at 1.62 V and 1.98 V less OUT at the corner's supply, at 0, 0.2, 0.5, 1.1 and 2.0 uA, held at the ends of slow supply ramps (supply.sp)
   * - Load
     - u = (VF + dS) (RLOAD_CHAR + ROUT) / RLOAD_CHAR x RLOAD / (RLOAD + ROUT), OUT = VSS + y
     - output resistance at 1 kHz, mid-scale (rout.sp)
   * - Move
     - y holds for the delay d, slews at S while it is farther than 2 zeta S T from u, then follows T^2 y'' + 2 zeta T y' + y = u from the slew's velocity; a smaller move is that system's step response from rest
     - least squares on a 10 ns grid over 4.4 us of each record below
   * - Wake
     - a move from 0 V after EN rises, with (d, S, T, zeta) interpolated in IN between five levels, from the table of an input held through sleep or of one that arrives within 100 ns of EN
     - wakes from the disabled state at 0, 0.2, 0.5, 1.1 and 2.0 uA, held (wake.sp) and arriving with EN (arrive.sp)
   * - Input step
     - a move from the present value, with the table of steps from zero at the new level for a rise from zero, the rising set for a rise from 0.2 uA or more (blended linearly in between) and the falling set for any fall
     - steps from zero to 0.2, 0.5, 1.1 and 2.0 uA and between 0.5 and 1.5 uA (step.sp)
   * - Supply excursion
     - OUT is NaN while VDD - VSS lies outside 1.62 to 1.98 V. On its return the move goes on if the supply stayed above SUPPLY_RESUME, else the model wakes from zero
     - dips to 1.5, 1.2 and 0.9 V for 1 us from a settled mid-scale (dip.sp), where READY held at every corner
   * - Disabled
     - OUT = VSS
     - clamp row below 0.001 mV

A damping below 1 makes a move pass its final value and approach from beyond it, as every wake of the transistors does.

8.2 Parameters at each corner
-----------------------------

The model bench gives the static parameters in the following table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - VO at 0, 1.1 and 2.0 uA (V)
     - 0.778, 1.028, 1.219
     - 0.785, 1.042, 1.240
     - 0.768, 1.023, 1.217
   * - FOLLOWER_OFFSET (mV)
     - 1.73
     - 1.36
     - 2.50
   * - FOLLOWER_GAIN
     - 0.9994
     - 0.9995
     - 0.9990
   * - ROUT (Ohm)
     - 81.1
     - 86.5
     - 113.5
   * - OUT at mid-scale, 1.62 V and 1.98 V against the corner's supply (mV)
     - -7.96, +7.64
     - 0, +15.29
     - -15.85, 0

The wakes with the input held through sleep are given in the following table as d (us), S (V/us), T (ns) and zeta at each level. The transistors pass their final value by 32.1 to 33.4 mV at tt, 23.7 to 25.4 mV at ss_cold and 32.9 to 34.8 mV at ff_hot.

.. list-table::
   :header-rows: 1

   * - IN (uA)
     - tt
     - ss_cold
     - ff_hot
   * - 0
     - 1.913, 1.97, 55.8, 0.568
     - 2.635, 1.47, 63.7, 0.606
     - 1.462, 2.60, 45.7, 0.551
   * - 0.2
     - 1.878, 1.99, 55.5, 0.571
     - 2.581, 1.48, 63.9, 0.612
     - 1.438, 2.61, 45.2, 0.552
   * - 0.5
     - 1.843, 2.02, 55.5, 0.579
     - 2.526, 1.50, 63.2, 0.617
     - 1.412, 2.65, 45.4, 0.562
   * - 1.1
     - 1.806, 2.06, 55.0, 0.585
     - 2.476, 1.54, 62.6, 0.624
     - 1.384, 2.70, 44.9, 0.570
   * - 2.0
     - 1.781, 2.12, 54.2, 0.594
     - 2.440, 1.58, 61.3, 0.635
     - 1.364, 2.77, 44.2, 0.579

An input that arrives with EN wakes within 18 ns of the held input's delay at every level and corner, with S, T and zeta within 1 %. Steps from zero start after 38 to 61 ns and settle with T of 17 to 60 ns and zeta of 0.77 to 2.17. On the transistors they pass their final value by 0.05 mV at most, except a step to 2.0 uA at ff_hot, which passes it by 4.3 mV. A step from 0.5 to 1.5 uA has d, S, T and zeta of 41 ns, 1.52 V/us, 37.2 ns and 0.94 at tt.

8.3 Accuracy
------------

The model bench runs the model in Icarus against the transistors in three ways. Its DC sweep over 0 to 2.0 uA in 10 nA steps into 100 kOhm is compared with a separate DC sweep of OUT on the whole core (out.sp), four points between each two points of the table. Its waveforms are compared 0.5, 1, 2 and 4 us after EN or a step, for the wakes at the five levels held and arriving, a wake held at 0.8 uA that no table holds, and the steps of section 8.2. The transistor records are simulated at the model bench's 10 ns time step. At a finer step the transistors wake earlier, so the model trails them through a wake's rise by more than the 15 mV of model_dynamic, and its wake-up delay is late. Its supply shift is compared at the supply ends and its return after each dip 0.5, 1 and 2 us after the supply is back. The following table gives the largest difference of each, against 15 mV for the model row (DC) and the model_dynamic row.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - DC, 0 to 2.0 uA (mV)
     - 0.05 at 0.02 uA
     - 0.07 at 0.02 uA
     - 0.05 at 0.02 uA
   * - Waveforms against the transistors at the 10 ns step (mV)
     - 6.59, held at 0.8 uA, 2 us after EN
     - 1.36, step from zero to 2.0 uA, 0.5 us after it
     - 2.44, held at 1.1 uA, 2 us after EN
   * - Supply ends (mV)
     - 0.01
     - 0.02
     - 0.03
   * - After a dip (mV)
     - 0.07
     - 0.24
     - 0.38
   * - Wake-up at mid-scale, transistors at the 10 ns step and model (us)
     - 2.449, 2.474
     - 3.298, 3.324
     - 1.889, 1.904
   * - Wake-up at IN = 0, transistors at the 10 ns step and model (us)
     - 2.463, 2.489
     - 3.332, 3.364
     - 1.894, 1.909

The model enters the 1 % band 15 to 32 ns after these transistor records, because its second-order settling is smoother than their last approach. The waveforms are compared with the records they were fitted to, except the wake held at 0.8 uA. Between the sample times the difference during a wake's rise is larger (up to about 25 mV at tt in a fit of the records made while the model was built), and the dip of 7 to 24 mV below VSS just before OUT rises (section 9) is not modelled. Through a supply dip OUT is NaN, and on the supply's return the transistors pass their final value by 57 to 227 mV for about 0.1 us after a dip to 1.5 V and by up to 0.60 V after one to 0.9 V, which the model does not carry. READY held through every dip, so no dip above 0.9 V wakes the macro from zero. The table holds at the corner's own temperature, and mismatch is not modelled.

8.4 Wake-sample-sleep records
-----------------------------

model/makneuron_tb.sv runs 1000 windows on the model, each enabling the neuron for 5 us and disabling it for 20 us. OUT is sampled when the slowest of the four wake levels is within 1 % of its final value on the extracted core (2.46 us at tt, 3.35 us at ss_cold and 1.94 us at ff_hot, wake_levels row of the CI run at aa4e4e4), and a parameter set of any other corner fails. There the transistors are just entering their 1 % band, so each sample must lie within 1 % of the settled transfer value widened by the 15 mV of the model_dynamic row, and within 1 mV of it by the end of the window. The levels, and a pattern of windows whose input is held through sleep or arrives with EN, come from the testbench's own linear congruential generator with seed 1, so both simulators draw the same ones (486 held and 514 arriving windows). With the typical set the worst sample lies 1.91 % off its table value and every window is within 1 mV after 2.735 us, alike in Icarus and Verilator (``make test`` in the same CI run). OUT must never be NaN while enabled and must be 0 V while disabled. Verilator has two states, so there the checks of EN at X and Z are not run, and the testbench says so. The testbench then checks the bad inputs of section 8.5. Its own figures are tested on parameter sets of tests/cases/model with known wakes, one of which must report its sample error and settling time and others must fail at the sample, never wake or name a corner without a sample time.

``make model-test`` prints each simulator's windows per second, 51 in Icarus and 1372 in Verilator in the CI run, with other runs sharing the machine. ``make model-speed`` times one wake-sample-sleep window of the transistors on the extracted core at tt, EN high for 5 us at mid-scale and low for 20 us, beside the model's time a window in each simulator, all in one run. At commit 845b02b, with other runs sharing the machine (load average about 4), ngspice took 7.24 s of CPU time for the window, against 27.5 ms a window in Icarus and 1.11 ms in Verilator, so the model runs about 260 times faster than the transistors in Icarus and about 6500 times faster in Verilator.

8.5 Use
-------

The model's ports are given in the following table, in the order of the SPICE subcircuit.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - VDD
     - input real
     - supply (V)
   * - VSS
     - input real
     - ground (V), the reference of OUT
   * - IN
     - input real
     - current into IN (A)
   * - EN
     - input logic
     - enable
   * - OUT
     - output real
     - OUT (V)

The load is the parameter RLOAD (100 kOhm by default), and TIME_STEP (5 ns) sets how often OUT is updated while it settles. A settled model waits for its inputs to change, so long sleeps cost nothing. Compile it with the corner's parameter folder on the include path, for example ``iverilog -g2012 -I model/tt model/makneuron.sv ...``. A set for another corner is written by ``make model-params CORNER=ss_cold`` into model/ss_cold/.

Bad inputs give an output that no checker can take for a valid level. An unknown EN (X or Z) or a supply (VDD less VSS) outside 1.62 to 1.98 V makes OUT NaN with a warning. After an unknown EN the next valid enable wakes the model from zero. When the supply returns into its range the model goes on with its move if the supply never fell below SUPPLY_RESUME (0.9 V at every corner), as the transistors do after a dip, and wakes from zero after a deeper fall or a supply above 1.98 V, which no run has measured. A current above 2.0 uA or below zero is clipped to the end of the table with one warning for each excursion.

9 Plots
=======

Every plot is drawn by doc/plots.py through ``make plots``, from ``signoff sim signoff/makneuron.toml BENCH --corner C --samples 0`` runs on the extracted core at commit a88e830, one for each bench and corner. The transfer curve at the three corners is shown below.

.. image:: plot_transfer.png
   :alt: OUT against IN at tt, ss_cold and ff_hot

The follower error, OUT less VO, over the input range at the three corners is shown below.

.. image:: plot_follower.png
   :alt: Follower error against IN at tt, ss_cold and ff_hot

The wake-up at 0, 0.2, 1.1 and 2.0 uA, with every node starting from its disabled state, is shown below with the supply current beside it. The supply current is drawn as its mean over the last 100 ns, as the wake_supply_peak row takes it, because with trapezoidal integration it alternates by about 2.8 uA from one time step to the next (a run of the same deck with method=gear gives it flat). Just before OUT rises it dips to 7 to 24 mV below VSS, and at the start of the kick VGT dips to 64 to 67 mV below VSS, at every level and corner (wake records of ``signoff run signoff/makneuron.toml`` at commit f7429e2, extracted core). Both stay far from forward-biasing a junction. VGT's dip is over long before READY rises, and OUT's comes as READY releases G1, just before OUT rises to its level.

.. image:: plot_wake.png
   :alt: OUT and supply current against time after EN rises, four input levels, at tt, ss_cold and ff_hot

The loop gain and phase of the follower at tt, for three input levels on makneuron_open, are shown below.

.. image:: plot_loop.png
   :alt: Loop gain and phase against frequency at tt


10 Integration
==============

makneuron is placed on the chip as a hard block. It comes with the views in the following table, and every one of them has the pins VDD, VSS, IN, EN and OUT in this order. ``make test`` checks the names, order and directions of the pins in the symbol, the subcircuit, the LEF abstract, the port-only view and the model against each other. The LEF lists its pins in the same order, but only their set and directions are compared there.

.. list-table::
   :header-rows: 1
   :widths: 18 32 18 32

   * - View
     - File
     - Made by
     - Source
   * - Layout (GDS)
     - build/extracted/makneuron.gds
     - ``make extract``
     - layout/makneuron.tcl and the block scripts, drawn by ``make layout`` into ``layout/*.mag``
   * - LEF abstract
     - build/lef/makneuron.lef
     - ``make lef``
     - layout/lef.tcl, from the drawn core
   * - Extracted netlist
     - build/extracted/makneuron.spice
     - ``make extract``
     - the drawn core, extracted by Magic with its wiring capacitance
   * - Schematic netlist
     - spice/makneuron.spice and ``build/xschem/*.spice``
     - ``make netlists``
     - spice/makneuron.spice and the xschem leaves
   * - Symbol
     - xschem/makneuron.sym
     - committed
     - written by hand
   * - Port-only Verilog
     - verilog/makneuron.v
     - committed
     - written by hand
   * - Real-number model
     - model/makneuron.sv and model/tt/makneuron_params.svh
     - committed
     - the model bench (``make model-params``)

10.1 Pins
---------

The LEF gives each pin the direction, use, layer and shape in the following table. Coordinates are in um in the macro's own frame, whose lower-left corner is at (-0.27, -3.20).

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Use
     - Layer
     - x (um)
     - y (um)
     - Edge
   * - VDD
     - inout
     - power
     - met3
     - 15.36 to 79.14
     - 94.52 to 94.92
     - top, 0.70 um inside
   * - VSS
     - inout
     - ground
     - met3
     - 2.53 to 64.29
     - -3.20 to -2.80
     - bottom
   * - IN
     - input
     - analog
     - met4
     - 86.10 to 86.50
     - 94.18 to 95.62
     - top
   * - EN
     - input
     - signal
     - met4
     - 0.30 to 0.70
     - 56.30 to 95.62
     - top
   * - OUT
     - output
     - analog
     - met4
     - 59.80 to 60.20
     - -3.20 to -1.16
     - bottom

Every pin can be reached from outside the macro on its own layer without crossing an obstruction. VDD ends 0.7 um below the top edge, and no obstruction lies on met3 between it and the edge. IN and OUT carry analog levels and must be routed as such, with no digital net run alongside them. EN takes VDD logic levels and can be driven by a standard cell.

10.2 Supplies
-------------

VDD and VSS are the only supply pins. Both are met3 straps 0.4 um wide, VDD along the top of the macro and VSS along its bottom edge. The wells and the substrate are tied inside the macro to VDD and VSS, so there is no separate bulk pin. Metal4 is obstructed over both straps, so the chip's power grid must reach them on met3, VDD from above the macro and VSS from below it.

10.3 Obstructions
-----------------

The abstract is written by Magic with ``lef write -hide``, so each layer up to met4 is obstructed over the whole extent of its metal, apart from a cut-out around each pin. The Miller capacitor Cc (a sky130_fd_pr__cap_mim_m3_1 of 25 by 25 um, met3 bottom plate, capm, met4 top plate on G1) lies under the met3 and met4 obstructions. The core has no met5, so layout/lef.tcl adds a met5 obstruction over the capacitor's box as well, to keep chip routes off its top plate. The obstructions of each layer are given in the following table.

.. list-table::
   :header-rows: 1

   * - Layer
     - x (um)
     - y (um)
   * - nwell
     - -0.27 to 107.15
     - -0.27 to 90.47
   * - li1
     - -0.09 to 106.97
     - -0.09 to 90.29
   * - met1
     - -0.12 to 107.00
     - -0.16 to 90.36
   * - met2
     - 0.41 to 103.42
     - -0.14 to 90.33
   * - met3
     - 0.15 to 102.61
     - -3.20 to 94.92, apart from VDD and VSS
   * - met4
     - 0.30 to 102.46
     - -3.20 to 94.92, apart from EN, IN and OUT
   * - met5
     - 26.07 to 52.93
     - -0.20 to 25.20 (over Cc)

Met5 is free over the rest of the macro, so the chip's power straps can cross it there.

10.4 Size
---------

The macro is 107.42 by 98.82 um (10615 um2), LEF class BLOCK, with ORIGIN 0.27 3.20. The figures in this section are those of the abstract written by ``make lef`` at commit e16f519, which signoff's lef check passed (``signoff run signoff/makneuron_layout.toml --only lef``).

10.5 Simulation
---------------

For transistor-level simulations of the chip, ``make extract`` writes build/extracted/makneuron.spice. It is a flat ``.subckt makneuron VDD VSS IN EN OUT`` with the wiring capacitance extracted by Magic, and it is the netlist that every sign-off row simulates. It calls the kit's devices, so the chip's deck must include the sky130 ngspice library at its corner. The symbol's instance line calls makneuron and leaves the definition to this file.

For event-driven simulations model/makneuron.sv takes the place of the macro. VDD, VSS, IN (in A) and OUT (in V) are real ports, EN is a logic port, and the parameters are read from makneuron_params.svh on the include path (model/tt for the typical corner). The model runs in Icarus and in Verilator as follows.

.. code-block:: sh

   iverilog -g2012 -I model/tt model/makneuron.sv your_bench.sv
   verilator --binary --timing -Imodel/tt model/makneuron.sv your_bench.sv

Verilator has two states, so an EN at X or Z can only be checked in Icarus. In synthesis and gate-level netlists the port-only view verilog/makneuron.v stands in for the macro, a blackbox with the supplies as inout ports, which Yosys reads with ``read_verilog -sv`` and with ``read_slang``.
