===================
makneuron datasheet
===================

1 Description
=============

makneuron is a transresistance neuron hard macro for SKY130, built from 1.8 V devices. It takes the summed synapse current of one classifier node (0 to 2 uA flowing into IN) and gives a quasi-linear voltage at OUT that drives 100 kOhm in parallel with 2 pF. A switched input mirror copies the current into VO, where a saturated diode M3 stands over a long-channel M4 held in triode, and the compression of the one offsets the expansion of the other. A two-stage follower with lvt input devices, a class-A output device and Miller compensation buffers VO inside a strong loop. The bias is a beta multiplier that closes through nfet units in triode, cut from the same 0.5/20 um unit as M4 and its gate replica, so the operating point of M4 follows the device itself and not a resistor corner. The bias also puts a small standing current into VO, which keeps the node defined at zero input. EN powers the whole macro up and down, because the classifier runs only for a short window per heartbeat. At the worst corners on the extracted core the macro wakes in 1.08 us and draws 29.6 nA when disabled (``signoff run signoff/makneuron.toml``).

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
     - 0 to 2 uA flowing in. M1 stays a diode when the macro is disabled, so IN remains defined.
   * - EN
     - input
     - Enable, high enables
     - VDD logic levels, driven to VDD to enable and to VSS to disable
   * - OUT
     - output
     - Quasi-linear in IN when enabled, clamped to VSS when disabled
     - 0.84 to 1.24 V at tt for 0.2 to 2.0 uA, and 0.79 V at zero input (see section 6.4)

The levels of OUT are the function bench levels of ``signoff run signoff/makneuron.toml`` on the extracted core, and the level at zero input comes from the transfer bench on the extracted core at tt.

3 Block diagram
===============

The core contains five leaf blocks. The bias block makes every internal reference and the two enable nets, and the other four carry the signal from IN to OUT.

::

                  +--------------------------------------------------------+
                  | bias                                                   |
     EN --------->| enable inverters I1, I2                                |---> ENB, ENI
                  | start-up SU1, SU2, SUS, SUK, SUO                       |---> VBN
                  | beta multiplier MP1, MP2, MN1, MN2, closed through MRT |<--> VGT, NR
                  | replica feed MPR, standing current MPS                 |---> VO
                  | power-down PD1, PD2, PDG                               |
                  +--------------------------------------------------------+

               ENI                          VBN                   VBN  ENI  ENB
                |                            |                     |    |    |
                v                            v                     v    v    v
         +--------------+   VO      +---------------+   G1    +----------------+
     IN->| input_mirror |------+--->| INP           |-------->| output_pair    |--+---> OUT
         | M1:M2 NMOS   |      |    | follower_pair |         | M10 lvt        |  |   100 kOhm
         | SW, PK       |      | +->| INN           |         | M20 class-A    |  |   || 2 pF
         | M5:M6 PMOS   |      | |  | MA:MB lvt     |         | SW, PU, CL     |  |
         +--------------+      | |  | LA:LB lvt, T  |         | CC, RZ         |  |
                               | |  +---------------+         +----------------+  |
      MPS from bias ---------->+ +------------------------------------------------+
      (about 0.75 uA)          |
                      +--------+--------+
         VGT <------->| triode_resistor |<-------> NR
                      | M3 over M4      |
                      | MR, MRT         |
                      +--------+--------+
                               |
                              VSS

The nets between the blocks are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 8 24 28 40

   * - Net
     - Driven by
     - Goes to
     - Function
   * - VO
     - input_mirror (M6), bias (MPS)
     - triode_resistor (M3), follower_pair (INP)
     - Converted voltage, the drop across M3 and M4 in series
   * - G1
     - follower_pair (MB, LB)
     - output_pair (M10, PU, CC)
     - Output of the first stage and gate of the output device
   * - VBN
     - bias (MN1)
     - follower_pair (T), output_pair (M20), bias (SUS)
     - Gate of the bias unit. The tail T carries four units and the sink M20 ten.
   * - VGT
     - bias (MPR) into triode_resistor (MR)
     - triode_resistor (M4, MR, MRT)
     - Gate of every triode unit, set by the replica diode MR
   * - NR
     - bias (MN2)
     - triode_resistor (MRT)
     - Source of the wide side of the beta multiplier, returned to VSS through the five MRT units
   * - ENB
     - bias (I1)
     - output_pair (SW, CL), bias (SU1, SU2, SUO, PD2, PDG)
     - EN inverted, high when disabled
   * - ENI
     - bias (I2)
     - input_mirror (SW, PK), output_pair (PU), bias (PD1)
     - EN buffered, high when enabled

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

Every figure of this section is on the extracted core (Magic, capacitance only) and comes from one ``signoff run signoff/makneuron.toml`` at the three sign-off corners, which ended in SIGNOFF PASS. Mid-scale is 1.1 uA, and the load is 100 kOhm in parallel with 2 pF. The worst crossing is the least favourable of the five crossed corners of ``make crossings`` at commit efec022 (the crossed-corner record, section 2), which ran the same benches on the same extracted core outside CI.

5.1 Nominal figures
-------------------

The following table gives each row of the specification at the sign-off corners.

.. list-table::
   :header-rows: 1
   :widths: 26 20 9 9 9 15 12

   * - Parameter
     - Condition
     - tt
     - ss_cold
     - ff_hot
     - Worst crossing
     - Limit
   * - OUT at zero input (V)
     - IN = 0 (transfer bench)
     - 0.794
     - 0.806
     - 0.781
     -
     -
   * - OUT at 0.2 uA (V)
     - function bench level
     - 0.845
     - 0.857
     - 0.834
     -
     -
   * - OUT at 2.0 uA (V)
     - function bench level
     - 1.237
     - 1.259
     - 1.234
     -
     -
   * - Smallest step (mV)
     - 0.2 to 2.0 uA staircase
     - 95.6
     - 98.3
     - 97.8
     - 88.8 tt_cold
     - 30 or more
   * - Span (V)
     - 0.2 to 2.0 uA
     - 0.393
     - 0.403
     - 0.402
     - 0.366 tt_cold, 0.476 ss_hot
     - 0.30 to 0.60
   * - Deviation from the best-fit line (% of span)
     - 0.2 to 2.0 uA
     - 1.21
     - 0.91
     - 1.35
     - 1.35 ff_hot_highres
     - 4 or less (2, stretch)
   * - Output resistance (Ohm)
     - 1 kHz, mid-scale
     - 48.6
     - 54.8
     - 64.4
     - 70 ff_hot_lowvdd
     - 2000 or less
   * - Phase margin (deg)
     - least of 0.2, 1.1 and 2.0 uA
     - 69.1
     - 75.0
     - 62.0
     - 60.6 ff_hot_lowvdd
     - 55 or more
   * - Bias current after a supply ramp (nA)
     - EN held high
     - 1502
     - 1282
     - 1723
     - 1281 ss_cold_lowres
     - 100 or more
   * - Wake-up to 1 % (us)
     - mid-scale, bias from zero
     - 0.92
     - 1.08
     - 0.91
     - 1.25 ss_hot
     - 5 or less
   * - Wake-up to 1 % or 5 mV (us)
     - IN at 0 and 20 nA, slower of the two
     - 2.58
     - 2.65
     - 2.54
     - 2.64 ss_cold_lowres
     - 5 or less
   * - Settling to 1 % (us)
     - 0.5 to 1.5 uA step
     - 0.37
     - 0.40
     - 0.37
     - 0.44 ss_hot
     - 2 or less (stretch)
   * - Output when disabled (mV)
     - mid-scale
     - below 0.001
     - below 0.001
     - below 0.001
     -
     - 10 or less
   * - Supply current when disabled (nA)
     - largest of IN at 0, 1.1 and 2.0 uA
     - 0.42
     - 0.09
     - 29.6
     - 29.6 ff_hot_highres
     - 200 or less
   * - Supply current when enabled (uA)
     - mid-scale, with input mirror and load
     - 39.8
     -
     -
     - 44.2 ff_hot_highres
     - 50 or less at tt
   * - Model against transistors (mV)
     - largest over 0 to 2.0 uA
     - 1.41
     - 1.59
     - 1.16
     -
     - 15 or less

The output levels come from the function and transfer benches of the same run. OUT overshoots during wake-up before it settles, to a peak of 1.33 V at tt, 1.18 V at ss_cold and 1.61 V at ff_hot at mid-scale, and 1.17, 1.00 and 1.48 V with IN at 0 (model bench of the same run). The overshoot lasts a few hundred nanoseconds and falls inside the wake-up times above. The specification sets no limit on it, but a next stage that samples early will see it.

5.2 Spread over mismatch
------------------------

The same run draws 30 fixed-seed mismatch samples at each corner for the rows in the following table. The follower error is the mean plus and minus 3 sigma of the signed largest error over 0.2 to 2.0 uA, at both supply ends. The span and the linearity are the lowest and highest of the 30 samples.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 16 12

   * - Parameter
     - Supply (V)
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - Follower error, 3 sigma (mV)
     - 1.62
     - -4.7 to 8.7
     - -5.2 to 8.6
     - -3.9 to 9.4
     - -25 to 25
   * - Follower error, 3 sigma (mV)
     - 1.98
     - -4.7 to 8.7
     - -5.1 to 8.5
     - -3.8 to 9.5
     - -25 to 25
   * - Span (V)
     - corner
     - 0.369 to 0.421
     - 0.378 to 0.438
     - 0.379 to 0.426
     - 0.30 to 0.60
   * - Deviation from the best-fit line (%)
     - corner
     - 0.88 to 1.52
     - 0.55 to 1.27
     - 1.07 to 1.61
     - 4 or less (stretch row)

At the crossings the follower error over 30 samples at 1.62 V stays within -1.8 to 7.1 mV (``make crossings`` at commit efec022).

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

The following table sets the follower's input range at 1.62 V against the span of VO. The range comes from the range design bench on the schematic in the ``make crossings`` run at commit efec022 (VO where the tail current falls to 90 % of its mid-window value, and where OUT leaves VO by 5 mV at the top), and VO from the function bench levels of ``signoff run signoff/makneuron.toml`` on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Follower range at 1.62 V (V)
     - VO from 0.2 to 2.0 uA (V)
   * - tt
     - 0.559 to 1.460
     - 0.84 to 1.24
   * - ss_cold
     - 0.588 to 1.395
     - 0.86 to 1.26
   * - ff_hot
     - 0.525 to 1.570
     - 0.83 to 1.23

VO keeps at least 0.25 V above the lower limit and 0.13 V below the upper limit. The follower error is -4.7 to 8.7 mV at 3 sigma at tt and 9.5 mV at worst (ff_hot, 1.98 V), against 25 mV. The output resistance is 48.6 Ohm at tt and 64.4 Ohm at ff_hot, against 2000 Ohm, where the published follower gives about 1 kOhm (Section VII).

6.3 Triode device and its reference
-----------------------------------

The published M4 is 1 um wide and 100 um long (Table I), since Section III asks for a channel much longer than it is wide so that M4 stays in triode (condition (7)). The kit's models stop at L = 20 um, and at that length a width of 0.42 um gives a negative channel-length modulation parameter at the ss corner (design note "Long narrow devices without a valid model", sections 1 and 2). M4 is therefore three 0.5/20 um units in parallel, and M3 is 1/6 um, which sets the span near 0.40 V.

The text of Section III gives only the triode condition for M4. Here its gate sits on VGT, which a replica diode MR of one unit sets from a 1:1 copy (MPR) of the reference current. The reference is a beta multiplier (MN1 and MN2 at 8:1, MP1 and MP2 at 16/8 um) that closes through five more units in triode (MRT) with their gate on VGT, in place of a resistor. The replica current then follows the unit's own specific current, and the saturation current of M4 follows the same device, so the ratio of the full-scale current to it (I/Isat4) moves only with temperature and the slope factor. All nine units are drawn interleaved in one stack.

The first design fed the replica from a beta multiplier over a res_high_po, so I/Isat4 moved with the resistor corner. It gave 3.21 % deviation from the best-fit line at tt, 2.31 % at ss_cold and 4.36 % at ff_hot, against 4 % (``signoff run signoff/makneuron.toml``, schematic), and it left the span limits under mismatch (design note "Linearity missed at the fast hot corner", sections 1 and 2). With the triode reference the linearity is 1.21 % at tt, 0.91 % at ss_cold and 1.35 % at ff_hot, and I/Isat4 at 2.0 uA is 0.60, 0.64 and 0.56 (triode design bench, ``signoff sim sweeps/design.toml triode --corner C --schematic``). Over 30 mismatch samples the span lies within 0.369 to 0.421 V at tt, 0.378 to 0.438 V at ss_cold and 0.379 to 0.426 V at ff_hot, against 0.30 to 0.60 V.

The beta multiplier has a state with no current. While the macro is enabled, SU1 and SU2, two 0.5/20 um devices in series, pull NS up, NS turns SUK on, and SUK pulls VBP low until the current flows. The live VBN then turns SUS on, which pulls NS low and ends the kick. The bias current 10 us after each supply ramp is 1502 nA at tt and 1282 nA at ss_cold, against 100 nA.

6.4 Standing current into VO
----------------------------

In the published stage the current falls to zero with the input current (Section VII), and the quasi-linear range starts near 0.1 uA. Here MPS, an 8/8 um copy of the reference PMOS, puts about 0.75 uA into VO while the macro is enabled. This keeps M3 out of its steepest region, which helps the linearity, and it holds VO inside the follower's range at zero input. OUT sits at 0.79 V with IN at 0 (tt, transfer bench on the extracted core), so after a wake with no input the output settles to its operating point rather than to a leftover of the power-down state. Waking with IN at 0 and at 20 nA takes 2.58 us at tt and 2.65 us at ss_cold, against 5 us, and the output 50 us after enable lies within 0.002 mV of its operating point at every corner. MPS is cut with the rest of the bias in power-down.

6.5 Miller compensation and zero resistor
-----------------------------------------

The published follower closes a strong loop around its transconductor and output pair (Sections V and VI, equations 8 to 12) and shows no compensation. The loop here has two gain stages and drives 2 pF. It is compensated by a Miller capacitor CC from G1 towards OUT, a 27 by 27 um cap_mim_m3_1 of about 1.5 pF. A res_high_po of about 10 kOhm (RZ, 0.35/10 um) in series with CC moves the zero of the Miller path into the left half plane, onto the output pole. The phase margin into 100 kOhm and 2 pF, measured on makneuron_open with 0.2, 1.1 and 2.0 uA in, is 69.1 to 72.1 deg at tt and 62.0 to 64.7 deg at ff_hot, against 55 deg.

6.6 Class-A output stage
------------------------

The published follower ends in a complementary common-source pair, M10 at 90/1 um and M20 at 2/1 um, chosen over a common-drain pair for its swing (Sections IV and V, Table II). Here only M10 is driven. It is a pfet_01v8_lvt of 100/1 um in ten fingers, and M20 is a fixed class-A sink of 80/2 um, ten bias units on VBN. The load returns to VSS, so OUT only sources current, and the fixed sink holds the current and transconductance of M10, and with them the output pole, at every input level. One Miller capacitor (section 6.5) then serves every level. M10 carries 23.9 to 28.5 uA with a gm of 329 to 384 uS at tt, and 25.5 to 30.3 uA with 314 to 362 uS at ff_hot (outstage design bench, ``signoff sim sweeps/design.toml outstage --corner C --schematic``). The supply current at mid-scale is 39.8 uA at tt, against 50 uA.

6.7 Power-down
--------------

The published circuit has no enable. Here EN drives two inverters in the bias, which give ENB and ENI to every block. When EN is low, the bias parks VBP at VDD (PD1), VBN at VSS (PD2) and VGT low (PDG), and SUO holds the start-up node low. The input mirror opens SW and parks NP (section 6.1). The output stage pulls G1 to VDD (PU), clamps OUT to VSS (CL), and opens a pfet_01v8 switch SW of 20/0.5 um in series with M10, because the lvt M10 alone would leak at ff, 70 C. The following table gives the rows that judge the power-down.

.. list-table::
   :header-rows: 1

   * - Row
     - tt
     - Worst corner
     - Limit
   * - standby, supply current when disabled
     - 0.42 nA
     - 29.6 nA ff_hot
     - 200 nA or less
   * - clamp, output when disabled at mid-scale
     - below 0.001 mV
     - below 0.001 mV ff_hot
     - 10 mV or less
   * - wake, enable to output within 1 % of final at mid-scale
     - 0.92 us
     - 1.08 us ss_cold
     - 5 us or less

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
     - EN inverter to ENB
   * - bias
     - I2P
     - pfet_01v8
     - 1
     - 0.15
     - 1
     - ENB inverter to ENI
   * - bias
     - I2N
     - nfet_01v8
     - 0.5
     - 0.15
     - 1
     - ENB inverter to ENI
   * - bias
     - SU1
     - pfet_01v8
     - 0.5
     - 20
     - 1
     - Start-up pull-up of NS with SU2, weak at L = 20 um
   * - bias
     - SU2
     - pfet_01v8
     - 0.5
     - 20
     - 1
     - Start-up pull-up in series with SU1, W = 0.5 um since 0.42 um at L = 20 um has no ss model
   * - bias
     - SUS
     - nfet_01v8
     - 4
     - 0.5
     - 1
     - Live VBN pulls NS low and ends the kick
   * - bias
     - SUK
     - nfet_01v8
     - 0.42
     - 1
     - 1
     - Kick, pulls VBP low while NS is high
   * - bias
     - SUO
     - nfet_01v8
     - 0.42
     - 0.5
     - 1
     - Holds NS low when disabled
   * - bias
     - MP1
     - pfet_01v8
     - 16
     - 8
     - 4
     - Reference mirror output into MN1, 1:1 with MP2, 128 um2 for matching of the replica current
   * - bias
     - MP2
     - pfet_01v8
     - 16
     - 8
     - 4
     - Reference mirror diode on VBP, matched to MP1
   * - bias
     - MN1
     - nfet_01v8
     - 8
     - 2
     - 2
     - Bias unit diode in weak inversion, sets VBN
   * - bias
     - MN2
     - nfet_01v8
     - 64
     - 2
     - 16
     - Eight times MN1, source on NR
   * - bias
     - PD1
     - pfet_01v8
     - 1
     - 0.5
     - 1
     - Parks VBP at VDD when disabled
   * - bias
     - PD2
     - nfet_01v8
     - 1
     - 0.5
     - 1
     - Parks VBN at VSS when disabled
   * - bias
     - MPR
     - pfet_01v8
     - 16
     - 8
     - 4
     - Replica feed, a 1:1 copy of the reference current into MR
   * - bias
     - MPS
     - pfet_01v8
     - 8
     - 8
     - 2
     - Standing current of about 0.75 uA into VO
   * - bias
     - PDG
     - nfet_01v8
     - 0.42
     - 0.5
     - 1
     - Pulls VGT low when disabled
   * - input_mirror
     - M1
     - nfet_01v8
     - 4
     - 2
     - 2
     - Input diode on IN, a diode even when disabled so IN stays defined
   * - input_mirror
     - M2
     - nfet_01v8
     - 4
     - 2
     - 2
     - Copy of M1, 1:1
   * - input_mirror
     - SW
     - nfet_01v8
     - 2
     - 0.5
     - 1
     - Switch in the drain of M2, open when ENI is low
   * - input_mirror
     - M5
     - pfet_01v8
     - 8
     - 2
     - 2
     - PMOS diode on NP, 1:1 with M6, L = 2 um for an accurate copy
   * - input_mirror
     - M6
     - pfet_01v8
     - 8
     - 2
     - 2
     - Sources the copied current into VO
   * - input_mirror
     - PK
     - pfet_01v8
     - 1
     - 0.5
     - 1
     - Holds NP at VDD while ENI is low
   * - triode_resistor
     - M3
     - nfet_01v8
     - 1
     - 6
     - 1
     - Saturated diode on VO, body on VSS, sets the level and span of VO
   * - triode_resistor
     - M4
     - nfet_01v8
     - 1.5
     - 20
     - 3
     - Triode device under M3, three 0.5/20 um units against one in MR
   * - triode_resistor
     - MR
     - nfet_01v8
     - 0.5
     - 20
     - 1
     - Replica diode of one unit, sets VGT
   * - triode_resistor
     - MRT
     - nfet_01v8
     - 2.5
     - 20
     - 5
     - Five units in triode on NR, the reference resistor of the beta multiplier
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
     - Input device on INP (VO), matched to MA
   * - follower_pair
     - LA
     - pfet_01v8_lvt
     - 10
     - 4
     - 2
     - Mirror load diode, lvt for input range, W times L of 40 um2 for matching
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
     - Tail of two bias units, weak inversion for a low Vdsat
   * - output_pair
     - SW
     - pfet_01v8
     - 20
     - 0.5
     - 4
     - Source switch of M10, standard Vt to stop the lvt leakage when disabled
   * - output_pair
     - M10
     - pfet_01v8_lvt
     - 100
     - 1
     - 10
     - Common-source output device, lvt for swing, wide for gm at the lowest load current
   * - output_pair
     - M20
     - nfet_01v8
     - 16
     - 2
     - 4
     - Class-A sink of two bias units, keeps M10 above 10 uA
   * - output_pair
     - PU
     - pfet_01v8
     - 1
     - 0.5
     - 1
     - Pulls G1 to VDD when disabled
   * - output_pair
     - CL
     - nfet_01v8
     - 1
     - 0.5
     - 1
     - Clamps OUT to VSS when disabled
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
     - Zero resistor from NZ to OUT, about 24 kOhm, for a left-half-plane zero on the output pole

The matched devices are drawn in common rows between dummies whose drain, gate and source sit on one net, so LVS drops them. M4, MR and MRT are nine 0.5/20 um units stacked in the order MRT MRT M4 M4 MR MRT MRT M4 MRT, between two dummies on VSS, so MR sits at the centre and the centroids of M4 and MRT fall on it. MP1, MP2, MPR and MPS of the bias are 4/8 um fingers in five rows, from the bottom MPR MPR, MP2 MP2 MP1 MP1, MPS MPS, MP1 MP1 MP2 MP2 and MPR MPR, each padded to six fingers with dummies on VDD, so that their four centroids fall on the centre of the array.

The core measures 88.4 by 97.5 um (8618 um2 of cell area in ``signoff run signoff/makneuron_layout.toml``), and the Miller capacitor takes its lower middle. The layout is shown below, drawn from the GDS that ``signoff extract`` writes.

.. image:: makneuron_layout.png
   :alt: Layout of the makneuron core
   :width: 80%

8 Model
=======

model/makneuron.sv is a real-number SystemVerilog model of the macro for the chip's own simulations. It takes its parameters from block simulations of the extracted core at one corner, and the committed set model/tt/makneuron_params.svh holds the typical corner. Both the set and its figures below come from the model bench (benches/post/model.py), which ``signoff run signoff/makneuron.toml`` runs at every corner and ``make model-params`` runs to write the set.

8.1 Equations
-------------

The model computes its settled output from the input current as the following table shows. The time constants then act on that value. The decks named in the table are those of benches/model/.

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
   * - Load
     - OUT = VF (RLOAD_CHAR + ROUT) / RLOAD_CHAR x RLOAD / (RLOAD + ROUT)
     - output resistance at 1 kHz, mid-scale (rout.sp)
   * - Wake-up
     - OUT = 0 for the delay after EN rises, then first order with the wake time constant
     - wake-up from zero bias at IN = 0 and 1.1 uA (wake.sp), interpolated in IN between them
   * - Input step
     - first order with STEP_TAU once OUT has come within 1 % after the wake-up
     - 0.5 to 1.5 uA step (step.sp)
   * - Disabled
     - OUT = 0
     - clamp row below 0.001 mV

The wake delay is the time at which OUT first rises through half its final value, and the wake time constant puts the 1 % point of a first-order rise from that delay where the transistors enter their 1 % band. The step time constant is the 1 % settling time over ln 100.

8.2 Parameters at each corner
-----------------------------

The model bench gives the parameters in the following table (``signoff run signoff/makneuron.toml``, extracted core).

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - VO at 0, 1.1 and 2.0 uA (V)
     - 0.792, 1.042, 1.235
     - 0.804, 1.058, 1.257
     - 0.778, 1.036, 1.232
   * - FOLLOWER_OFFSET (mV)
     - 1.97
     - 1.61
     - 2.76
   * - FOLLOWER_GAIN
     - 0.9998
     - 1.0001
     - 0.9996
   * - ROUT (Ohm)
     - 48.6
     - 54.8
     - 64.4
   * - WAKE_DELAY_ZERO, WAKE_TAU_ZERO (us)
     - 0.426, 0.467
     - 0.674, 0.429
     - 0.313, 0.483
   * - WAKE_DELAY_MID, WAKE_TAU_MID (us)
     - 0.429, 0.106
     - 0.684, 0.086
     - 0.315, 0.130
   * - STEP_TAU (us)
     - 0.080
     - 0.087
     - 0.081

8.3 Accuracy
------------

The model bench runs the model in Icarus over 0 to 2.0 uA in 10 nA steps into 100 kOhm and compares it with a separate DC sweep of OUT on the whole extracted core (out.sp), four points between each two points of the table. The following table gives the largest difference and the wake-up times of both views.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Largest error, 0 to 2.0 uA (mV)
     - 1.41 at 10 nA
     - 1.59 at 10 nA
     - 1.16 at 10 nA
   * - Wake-up at mid-scale, transistors and model (us)
     - 0.916, 0.918
     - 1.081, 1.083
     - 0.912, 0.914
   * - Wake-up at IN = 0, transistors and model (us)
     - 2.576, 2.580
     - 2.648, 2.649
     - 2.536, 2.538

The largest error sits between the first two points of the table, where VO bends most. The model does not carry the overshoot of section 5.1, and its rise before the 1 % point is smoother than that of the transistors. At IN = 0 the transistors approach their final value more slowly than one time constant describes after the 1 % point, still 1.9 mV from it 4 us after EN at tt against 0.4 mV in the model (wake.sp record of the model bench). The table holds at the corner's own supply and temperature, and mismatch is not modelled.

8.4 Wake-sample-sleep records
-----------------------------

model/makneuron_tb.sv runs 1000 windows on the model with the typical set, each enabling the neuron for 5 us, sampling OUT 4 us after EN and disabling it for 20 us. The input levels come from a fixed seed and include zero and full scale. Every sample must lie within 1 mV of the settled transfer value, OUT must never be NaN while enabled and must be 0 V while disabled. ``make test`` runs it in Icarus, so CI runs it too. With the typical set the worst sample error is 0.38 mV, and every window settled within 3.55 us, the slowest being a wake at zero input. The testbench then checks the bad inputs below. Its own figures are tested on two parameter sets of tests/cases/model, one with a known wake-up, whose settling time and sample error it must report, and one whose wake is too slow, which it must fail.

8.5 Use
-------

The model's ports are given in the following table.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Description
   * - iin
     - input real
     - current into IN (A)
   * - en
     - input logic
     - enable
   * - vdd
     - input real
     - supply (V)
   * - out
     - output real
     - OUT (V)

The load is the parameter RLOAD (100 kOhm by default), and TIME_STEP (5 ns) sets how often OUT is updated while it settles. A settled model waits for its inputs to change, so long sleeps cost nothing. Compile it with the corner's parameter folder on the include path, for example ``iverilog -g2012 -I model/tt model/makneuron.sv ...``. A set for another corner is written by ``make model-params CORNER=ss_cold`` into model/ss_cold/.

Bad inputs give an output that no checker can take for a valid level. An unknown EN (X or Z) or a supply outside 1.62 to 1.98 V makes OUT NaN with a warning, and the next valid enable wakes the model from zero. A current above 2.0 uA or below zero is clipped to the end of the table with one warning for each excursion.

9 Plots
=======

Every plot is drawn by doc/plots.py through ``make plots``, from ``signoff sim signoff/makneuron.toml BENCH --corner C --samples 0`` runs on the extracted core, one for each bench and corner. The transfer curve at the three corners is shown below.

.. image:: plot_transfer.png
   :alt: OUT against IN at tt, ss_cold and ff_hot

The follower error, OUT less VO, over the input range at the three corners is shown below.

.. image:: plot_follower.png
   :alt: Follower error against IN at tt, ss_cold and ff_hot

The wake-up at mid-scale, with the bias starting from zero, is shown below.

.. image:: plot_wake.png
   :alt: OUT against time after EN rises at tt, ss_cold and ff_hot

The loop gain and phase of the follower at tt, for three input levels on makneuron_open, are shown below.

.. image:: plot_loop.png
   :alt: Loop gain and phase against frequency at tt

