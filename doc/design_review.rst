=============================
makneuron design review table
=============================

1 Findings on the architecture
==============================

The architecture was reviewed before design by reviewers who had no part in it, working concrete cases by hand. The table below keeps each finding with the run that now covers it. Figures are on the schematic with estimated wire loads, from ``signoff run signoff/makneuron.toml`` (corners tt, ss_cold, ff_hot) unless another run is named. ``make crossings`` is the crossed-corner run of sweeps/crossings.toml.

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
     - M4 sized against the replica (1.4/20 against 0.5/20) for I/Isat4 near 0.75 at typical, VO of 0.65 to 1.14 V at tt. The rule of 0.75 or less at every corner is not yet met, and linearity misses at ff_hot. Both stand in signoff/pending.
     - transfer bench (span, linearity), and the triode design bench, which prints Vds4/Vdsat4 and I/Isat4 at 2.0 uA on the schematic
     - tt: Vds4/Vdsat4 0.51, I/Isat4 0.76, linearity 3.21 %. ss_cold: 0.60, 0.84, 2.31 %. ff_hot: 0.41, 0.65, 4.36 % (missed). ss 70 C 1.62 V (make crossings): 0.47, 0.72, 3.51 %. tt 0 C: 0.57, 0.81, 2.71 %.
   * - R2
     - With pfet_01v8 the follower's upper input limit sits about 0.4 V too low.
     - serious
     - The follower load and M10 are pfet_01v8_lvt.
     - range design bench at 1.62 and 1.98 V, follower bench (follower_error)
     - range at tt: 0.14 to 1.57 V at 1.62 V, 0.13 to 1.80 V at 1.98 V (``make typical``). VO spans 0.65 to 1.14 V. Follower error -5.3 to 8.8 mV at 3 sigma, tt.
   * - R3
     - The lower end of VO had no margin at ff, 70 C.
     - serious
     - The measured lower end of the follower's range is near 0.15 V, so VO near 0.61 V (ff_hot, 0.2 uA, output level of the function bench) keeps about 0.45 V of margin.
     - range design bench, follower bench at ff_hot
     - range at ff_hot, 1.98 V: 0.155 to 1.80 V. Follower error at ff_hot -4.3 to 9.5 mV at 3 sigma.
   * - R4
     - An lvt M10 leaks tens of nA when off at ff, 70 C.
     - moderate
     - pfet_01v8 source switch, 20/0.5, in series with M10.
     - standby bench
     - standby 0.35 nA at tt, 29.5 nA at ff_hot.
   * - R5
     - Parking gates cannot cut the M2 branch while M1 stays a diode.
     - moderate
     - NMOS switch in M2's drain, M5 and M6 gate parked at VDD.
     - standby bench with IN at 0, 1.1 and 2.0 uA
     - tt: 0.347, 0.347 and 0.347 nA. ff_hot: 29.5 nA at each level.
   * - R6
     - The start-up figure was sampled while the fast supply ramp was still rising.
     - moderate
     - ibias_na is taken 10 us after each ramp ends.
     - startup bench with 1 us and 100 us ramps, reading the bias current through a sense copy of the bias unit whose gate is on VBN
     - tt: 893 nA after both ramps, against 889 nA from the device probe that the sense copy replaced. ss_cold: 731 and 726 nA. ff_hot: 1160 nA (``signoff sim`` of the startup bench at each corner). With the start-up kick device (XSUK) deleted from a copy of the netlisted bias, the sense copy reads 0.004 nA at tt.
   * - R7
     - Phase margin near 49 degrees at ff, 70 C with 0.2 uA in.
     - moderate
     - M20 sinks about 10 uA, Rz of about 10 kOhm with Cc of about 1.5 pF.
     - loop bench at 0.2, 1.1 and 2.0 uA, and the outstage design bench, which prints M10's current and gm at the same levels
     - tt: 67.4, 70.3 and 71.4 deg with M10 at 15.5, 18.3 and 21.0 uA and gm10 of 228, 265 and 299 uS. ff_hot: 60.4, 62.8 and 64.0 deg with M10 at 17.6, 20.6 and 23.2 uA.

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
     - not built yet
     - Nothing is drawn yet. The rule that every specification row runs on the extracted core at the same corners, supplies and seeds, with the loop bench on a copy extracted without the OUT to INN strap, is written into the pending item for the extracted core.
     - signoff/pending, extracted_core
   * - 2
     - A model fitted from 0.2 to 2.0 uA gives about 0.75 V at zero input, where the circuit collapses.
     - not built yet
     - The transfer bench now prints OUT with IN at 0: 0.18 V at tt, 0.24 V at ss_cold, 0.11 V at ff_hot. So the case holds. The rule (a table from 0 to 0.2 uA and a comparison from 0 to 2.0 uA) is written into the pending item for the model.
     - signoff/pending, makneuron:spec:model and model
   * - 3
     - No runs at crossed corners, and VGT headroom at ss, 0 C, 1.62 V with low resistance.
     - held in part
     - ``make crossings`` ran the transfer, range, startup, loop and standby benches at five crossings. At ss, 0 C, 1.62 V, low resistance VGT is 1.21 V and the replica's feed keeps 0.29 V beyond its Vdsat, so the headroom holds. Linearity misses there (4.73 %) and at ff, 70 C, 1.62 V, low resistance (4.31 %).
     - signoff/pending, crossing_linearity, and doc/crossings.rst

3 Review of the first transistor-level neuron
=============================================

The schematic design was reviewed again once it ran at every corner. The following table keeps each finding with the row or bench that covers it. Figures come from ``signoff sim`` of the named bench on the schematic.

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
     - The triode resistor's operating point and a replica current that does not follow the resistor corner are not built yet.
     - span_mismatch row (every one of 30 samples at tt, ss_cold and ff_hot), linearity_mismatch stretch row on the same samples
     - span 0.432 to 0.572 V at tt, 0.423 to 0.656 V at ss_cold (missed), 0.445 to 0.541 V at ff_hot. Nonlinearity 2.32 to 4.45 % at tt, 2.37 to 11.7 % at ss_cold, 3.37 to 5.22 % at ff_hot. Both in signoff/pending.
   * - R9
     - With IN at zero, OUT after wake is a leftover of the power-down state.
     - serious
     - The standing current into VO is not built yet.
     - wake_zero and wake_zero_final rows (wake at 0 and 20 nA, 50 us record, final value against the enabled operating point)
     - IN at 0: 43.8 us and 96.2 mV at tt, 42.5 us and 93.5 mV at ss_cold, 44.1 us and 77.2 mV at ff_hot. 20 nA: 5.79, 6.89 and 4.75 us, final error under 0.001 mV. Both in signoff/pending.
   * - R10
     - The range bench overstated the follower's lower input limit by about 0.4 V.
     - moderate
     - The range design bench reports the VO where the tail current falls to 90 % of its value at the middle of the tracking window.
     - range design bench (range_lo_v, range_hi_v)
     - range_lo_v 0.541 V at tt, 0.561 V at ss_cold, 0.516 V at ff_hot.
   * - R11
     - The leaf schematics are written by a program and carry no wires.
     - style
     - not built yet
     - reading the sheets at review
     - xschem/draw.py still writes the sheets.
   * - R12
     - Device probes do not survive extraction.
     - plan
     - Benches that judge rows measure at labelled nets (VO, VBN) and source currents. Device probes moved to the triode, outstage and range design benches in sweeps/design.toml, which run with ``--schematic``.
     - every row on the extracted core, once it is drawn
     - startup reads VBN through a sense copy of the bias unit, and loop instantiates makneuron_open.
