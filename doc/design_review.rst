=============================
makneuron design review table
=============================

1 Findings on the architecture
==============================

The architecture was reviewed before design by reviewers who had no part in it, working concrete cases by hand. The table below keeps each finding with the run that now covers it. Row figures are on the extracted core, from one ``signoff run signoff/makneuron.toml`` (corners tt, ss_cold, ff_hot). Figures of device currents, Vdsat and gm come from the design benches of sweeps/design.toml, run with ``signoff sim sweeps/design.toml BENCH --corner C --schematic`` on the schematic, since extraction renumbers the devices.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 15 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure from this design
   * - R1
     - M4 saturates inside the input range at ss_cold, since the replica current that sets its saturation falls with PTAT over R.
     - serious
     - The replica current comes from a beta multiplier that closes through five 0.5/20 um units in triode (MRT), cut from the same unit as M4 (three units) and the replica MR (one unit), so Isat4 follows the unit's own specific current and not a resistor. I/Isat4 at 2.0 uA is held near 0.6, and a standing current into VO removes M3's steepest region.
     - span and linearity rows, span_mismatch row, and the triode design bench (Vds4/Vdsat4 and I/Isat4 at 2.0 uA)
     - Linearity 1.21 % at tt, 0.91 % at ss_cold, 1.35 % at ff_hot. I/Isat4 0.60, 0.64 and 0.56 (triode bench, schematic). At the five crossings linearity stays between 0.84 and 1.35 % on the extracted core and I/Isat4 between 0.56 and 0.64 on the schematic (``make crossings`` at commit efec022).
   * - R2
     - With pfet_01v8 the follower's upper input limit sits about 0.4 V too low.
     - serious
     - The follower load and M10 are pfet_01v8_lvt.
     - range design bench at 1.62 and 1.98 V, follower_error row
     - Upper limit at 1.62 V: 1.460 V at tt, 1.395 V at ss_cold, 1.570 V at ff_hot. VO at 2.0 uA is at most 1.26 V at these corners (function bench levels), so at least 0.13 V stays to spare. Follower error -4.7 to 8.7 mV at 3 sigma at tt, 9.5 mV at worst (ff_hot, 1.98 V).
   * - R3
     - The lower end of VO had no margin at ff, 70 C.
     - serious
     - VO sits at 0.83 to 0.86 V at 0.2 uA. The follower's lower limit, taken where the tail current falls to 90 % of its mid-window value (R10), is 0.525 to 0.602 V over the three corners and both supplies, so VO keeps at least 0.25 V above it. The first design's figure of 0.45 V of margin was read from a DC tracking window that hides the tail's collapse, and its true margin was about 0.10 V.
     - range design bench at the three corners and both supplies, follower_error row
     - Lower limit 0.559 V (tt), 0.588 V (ss_cold) and 0.525 V (ff_hot) at 1.62 V, 0.572, 0.602 and 0.538 V at 1.98 V. VO at 0.2 uA is 0.84, 0.86 and 0.83 V (function bench levels).
   * - R4
     - An lvt M10 leaks tens of nA when off at ff, 70 C.
     - moderate
     - pfet_01v8 source switch, 20/0.5, in series with M10.
     - standby row
     - 0.42 nA at tt, 29.6 nA at ff_hot.
   * - R5
     - Parking gates cannot cut the M2 branch while M1 stays a diode.
     - moderate
     - NMOS switch in M2's drain, M5 and M6 gate parked at VDD.
     - standby row with IN at 0, 1.1 and 2.0 uA
     - 0.421 to 0.422 nA at tt and 29.59 nA at ff_hot over the three input levels.
   * - R6
     - The start-up figure was sampled while the fast supply ramp was still rising.
     - moderate
     - ibias_na is taken 10 us after each ramp ends, from a sense copy of the bias unit whose gate is on the labelled net VBN.
     - startup row with 1 us and 100 us ramps, and the planted fault startup_kick
     - 1502 nA at tt, 1282 nA at ss_cold, 1724 nA at ff_hot. With the kick device left out of the schematic and the layout alike, LVS still matches and the row reads 0.034 nA at tt, so the fault is caught.
   * - R7
     - Phase margin near 49 degrees at ff, 70 C with 0.2 uA in.
     - moderate
     - M20 sinks a tenfold copy of the bias unit, Rz of about 10 kOhm with Cc of about 1.5 pF. With the new reference the unit runs near 1.5 uA, so M10 never carries less than 22 uA.
     - phase_margin row at 0.2, 1.1 and 2.0 uA on makneuron_open, and the outstage design bench
     - 69.1 to 72.1 deg at tt, 62.0 to 64.7 deg at ff_hot. M10 carries 23.9 to 28.5 uA with gm of 329 to 384 uS at tt, and 25.5 to 30.3 uA with 314 to 362 uS at ff_hot (outstage bench).

2 Second review of the plan
===========================

A second reading of the plan and the specification gave three cases. Each was run as below.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 35 20

   * - Case
     - Failing case
     - Outcome
     - What was run or done
     - Where it stands
   * - 1
     - The extracted core is held only to the function row, so routing parasitics could break other rows unseen.
     - fixed
     - The models configuration lists the drawn cells makneuron and makneuron_open with their layout, so every row runs on the extracted core at the same corners, supplies and seeds, and the loop bench runs on makneuron_open, extracted without the OUT to INN strap.
     - every row of ``signoff run signoff/makneuron.toml``
   * - 2
     - A model fitted from 0.2 to 2.0 uA gives about 0.75 V at zero input, where the circuit collapses.
     - fixed
     - The standing current holds OUT at 0.79 V with IN at 0 (tt, transfer bench on the extracted core), so the output no longer collapses there. The model's table of VO runs from 0 to 2.0 uA in 50 nA steps of simulated points, with no fit, and the model is compared with the transistors from 0 to 2.0 uA.
     - model row, within 1.41, 1.59 and 1.16 mV at tt, ss_cold and ff_hot, largest at 10 nA
   * - 3
     - No runs at crossed corners, and VGT headroom at ss, 0 C, 1.62 V with low resistance.
     - fixed
     - ``make crossings`` ran every bench at five crossings, where every row held. The replica's feed keeps 0.17 V beyond its Vdsat at ss, 0 C, 1.62 V and 0.07 V at ss, 70 C, 1.62 V, and stays saturated over 30 mismatch samples at the latter.
     - the crossed-corner runs document

3 Review of the first transistor-level neuron
=============================================

The first schematic design was reviewed again once it ran at every corner. The following table keeps each finding with the row or bench that covers it, and the figures of the present design.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 15 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure from this design
   * - R8
     - Span and linearity leave their limits under mismatch, because M4 runs close to saturation.
     - serious
     - The resistor is taken out of the replica current (R1), the replica, the reference units and M4 are one 0.5/20 um unit interleaved in one stack, and the reference's PMOS mirror grows to 16/8 um. This was the first of three allowed attempts, recorded in the design note on linearity at the fast hot corner.
     - span_mismatch row (every one of 30 samples at tt, ss_cold and ff_hot), linearity_mismatch stretch row, triode design bench with 30 samples
     - Span 0.369 to 0.421 V at tt, 0.378 to 0.438 V at ss_cold, 0.379 to 0.426 V at ff_hot. Nonlinearity 0.55 to 1.61 % over all 90 samples. I/Isat4 at mean plus 3 sigma 0.66, 0.71 and 0.62 (30-sample transfer runs on the schematic with estimated wire loads at commit 3818d9b, before the wire loads were removed).
   * - R9
     - With IN at zero, OUT after wake is a leftover of the power-down state.
     - serious
     - MPS, an 8/8 um copy of the reference's PMOS, puts about 0.75 uA into VO while enabled, and is cut with the bias in power-down.
     - wake_zero and wake_zero_final rows (wake at 0 and 20 nA, 50 us record, final value against the operating point with EN high)
     - Wake 2.58 us at tt and 2.65 us at ss_cold, at worst. The final value lies within 0.002 mV of the operating point at every corner.
   * - R10
     - The range bench overstated the follower's lower input limit by about 0.4 V.
     - moderate
     - The range design bench reports the VO where the tail current falls to 90 % of its value at the middle of the tracking window.
     - range design bench (range_lo_v, range_hi_v) at the three corners and both supplies, and at the crossings
     - See R3. At the crossings VO keeps at least 0.23 V to the lower limit and 0.11 V to the upper limit, the tightest being ss, 70 C, 1.62 V at the top.
   * - R11
     - The leaf schematics are written by a program and carry no wires.
     - style
     - The five sheets are kept by hand in xschem, drawn with wires, each device's sizing reason beside it. The program that typed them out is removed. The netlists were compared device for device with the typed-out ones, and differed only in the removed wire-load capacitors.
     - reading the sheets
     - ``xschem/*.sch``
   * - R12
     - Device probes do not survive extraction.
     - plan
     - Benches that judge rows measure at labelled nets (VO, VBN) and source currents. Device probes moved to the triode, outstage and range design benches in sweeps/design.toml, which run with ``--schematic``.
     - every row of ``signoff run signoff/makneuron.toml`` on the extracted core
     - The run ends with every row judged on the extracted netlists, in SIGNOFF PASS.

4 Review of the model and the datasheet
=======================================

The model, its bench and the datasheet were reviewed against the extracted core once the model ran at every corner. The following table keeps each finding. Figures are from the model bench of ``signoff run signoff/makneuron.toml`` unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 15 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure from this design
   * - R13
     - OUT does not rise first-order after EN. It stays near 0 V for 0.3 to 0.7 us, snaps up with an overshoot and then settles, more slowly at zero input. A first-order fit to the rise alone would call the output settled about 2 us early at IN = 0.
     - serious
     - The wake delay is the time of the first rise through half the final value, and the time constant puts the 1 % point of the model on that of the transistors. Both are taken at IN = 0 and at mid-scale and interpolated between them.
     - model bench, which prints the wake-up time of the transistors and of the model in Icarus at both levels
     - 2.576 against 2.580 us at IN = 0 and 0.916 against 0.918 us at mid-scale (tt). At every corner the two agree within 5 ns, the model's update step.
   * - R14
     - The wake-up overshoots. OUT peaks at 1.61 V at ff_hot with IN at mid-scale, against a final value of 1.04 V, and a next stage that samples early sees it. The model does not carry it.
     - moderate
     - No change to the circuit, since the specification judges the wake-up at its 1 % point and the overshoot falls inside it. The peaks are given in the datasheet (sections 5.1 and 8.3).
     - model bench, wake_peak_v and wake_peak_zero_v
     - Peak 1.33, 1.18 and 1.61 V at mid-scale and 1.17, 1.00 and 1.48 V at IN = 0, at tt, ss_cold and ff_hot.
   * - R15
     - At IN = 0 the transistors approach their final value more slowly after the 1 % point than one time constant describes. The records of the model, sampled 4 us after EN against a 1 mV tolerance, pass where the transistors would be 1.9 mV off at tt.
     - moderate
     - No change to the model. The datasheet gives the transistors' figure beside the model's (section 8.3), so the sample time is chosen with it in view.
     - model bench wake record at IN = 0, and the model's testbench
     - Transistors 1.9 mV and model 0.4 mV from the final value 4 us after EN at IN = 0 (tt).
   * - R16
     - A follower that clips at the top of VO would hide in a model that takes the follower's offset and gain at one level, and in a comparison made only at the table's own points.
     - serious
     - The follower is characterised by forcing VO over the whole range of the table, and the model is compared with a separate DC sweep of OUT on the whole core, in 10 nA steps, four points between each two points of the table.
     - model row, and the follower_load fault (the mirror load drawn as pfet_01v8), which the row must catch
     - With the fault the model misses the transistors by 305 mV at tt and 374 mV at ss_cold (``signoff sim`` of the model bench on the patched copy), so the row fails.

