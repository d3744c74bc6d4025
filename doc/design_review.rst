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
     - The replica current comes from a beta multiplier that closes through five 0.5/20 um units in triode (MRT), cut from the same unit as M4 (three units) and the replica MR (five units), so Isat4 follows the unit's own specific current and not a resistor. I/Isat4 at 2.0 uA is held near 0.6, and a standing current into IN removes M3's steepest region.
     - span and linearity rows, span_mismatch row, and the triode design bench (Vds4/Vdsat4 and I/Isat4 at 2.0 uA)
     - Linearity 1.27 % at tt, 1.10 % at ss_cold, 1.23 % at ff_hot. I/Isat4 0.58, 0.63 and 0.54 (triode bench, schematic). At the six crossings linearity stays between 0.94 and 1.53 % on the extracted core and I/Isat4 between 0.53 and 0.63 on the schematic (``make crossings`` at commit 580ded3).
   * - R2
     - With pfet_01v8 the follower's upper input limit sits about 0.4 V too low.
     - serious
     - The follower load and M10 are pfet_01v8_lvt.
     - range design bench at 1.62 and 1.98 V, follower_error row
     - Upper limit at 1.62 V: 1.575 V at tt, 1.460 V at ss_cold, 1.585 V at ff_hot (range bench at commit d4861a9). VO at 2.0 uA is at most 1.24 V at these corners (function bench levels), so at least 0.22 V stays to spare. Follower error -3.6 to 7.9 mV at 3 sigma at tt, -2.8 to 8.6 mV at worst (ff_hot).
   * - R3
     - The lower end of VO had no margin at ff, 70 C.
     - serious
     - VO sits at 0.77 to 0.79 V at zero input, its lowest level since the standing current enters at IN. The follower's lower limit, taken where the tail current falls to 90 % of its mid-window value (R10), is 0.492 to 0.577 V over the three corners and both supplies, so VO keeps at least 0.20 V above it. The first design's figure of 0.45 V of margin was read from a DC tracking window that hides the tail's collapse, and its true margin was about 0.10 V.
     - range design bench at the three corners and both supplies, follower_error row
     - Lower limit 0.532 V (tt), 0.562 V (ss_cold) and 0.492 V (ff_hot) at 1.62 V, 0.546, 0.577 and 0.506 V at 1.98 V (range bench at commit d4861a9). VO at zero input is 0.778, 0.785 and 0.768 V (transfer bench).
   * - R4
     - An lvt M10 leaks tens of nA when off at ff, 70 C.
     - moderate
     - pfet_01v8 source switch, 20/0.5, in series with M10.
     - standby row
     - 0.22 nA at tt, 0.35 nA at ff_hot.
   * - R5
     - Parking gates cannot cut the M2 branch while M1 stays a diode.
     - moderate
     - NMOS switch in M2's drain, M5 and M6 gate parked at VDD.
     - standby row with IN at 0, 1.1 and 2.0 uA
     - 0.222 to 0.224 nA at tt and 0.343 to 0.349 nA at ff_hot over the three input levels.
   * - R6
     - The start-up figure was sampled while the fast supply ramp was still rising.
     - moderate
     - ibias_na is taken 10 us after each ramp ends, from a sense copy of the bias unit whose gate is on the labelled net VBN.
     - startup row with 1 us and 100 us ramps, and the planted fault startup_kick
     - 1516 nA at tt, 1287 nA at ss_cold, 1739 nA at ff_hot. With the kick device SUK left out of the schematic and the layout alike, LVS still matches and the row reads 0.0011 nA at ss_cold and at most 0.12 nA at the three corners (the fault's rerun of the startup row at commit f7429e2), so the fault is caught.
   * - R7
     - Phase margin near 49 degrees at ff, 70 C with 0.2 uA in.
     - moderate
     - At first M20 sank a tenfold copy of the bias unit, with Rz of about 10 kOhm and Cc of about 1.5 pF. For the energy of a sample (R22) the sink and the tail are now two units each (about 3 uA), CC is 25 by 25 um (about 1.3 pF) and RZ about 24 kOhm, and the load keeps M10 above 11 uA.
     - phase_margin row at 0.2, 1.1 and 2.0 uA on makneuron_open, and the outstage design bench
     - 76.6 to 82.2 deg at tt, 84.1 to 89.7 deg at ss_cold, 67.7 to 73.2 deg at ff_hot. M10 carries 11.4 to 15.5 uA with gm of 175 to 232 uS at tt, and 11.7 to 15.8 uA with 164 to 215 uS at ff_hot (outstage bench).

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
     - The standing current holds OUT at 0.78 V with IN at 0 (tt, transfer bench on the extracted core), so the output no longer collapses there. The model's table of VO runs from 0 to 2.0 uA in 50 nA steps of simulated points, with no fit, and the model is compared with the transistors from 0 to 2.0 uA.
     - model row, within 0.75, 0.48 and 0.76 mV at tt, ss_cold and ff_hot
   * - 3
     - No runs at crossed corners, and VGT headroom at ss, 0 C, 1.62 V with low resistance.
     - fixed
     - ``make crossings`` ran every bench at six crossings, the fast corner at 0 C among them (commit 580ded3). Every row held at every crossing but the project's span_mismatch row at tt_cold and ff_cold, which is open (design note "The span spread came back with the fast bias"). The replica's feed keeps 0.11 to 0.56 V beyond its Vdsat at the crossings, the least at ss, 70 C, 1.62 V (ss_hot).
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
     - Span 0.326 to 0.447 V at tt, 0.329 to 0.482 V at ss_cold, 0.340 to 0.433 V at ff_hot. Nonlinearity 0.78 to 2.26 % over all 90 samples. At two crossings the span fell below 0.30 V again after the bias PMOS units were cut for the wake (0.272 V at ff_cold), which stays open.
   * - R9
     - With IN at zero, OUT after wake is a leftover of the power-down state.
     - serious
     - MPS, three PMOS units of the reference, puts about 0.56 uA into IN while enabled (R19), and is cut with the bias in power-down.
     - wake_zero and wake_zero_final rows (wake at 0 and 20 nA, 50 us record, final value against the operating point with EN high)
     - Wake 2.69 us at tt, 3.89 us at ss_cold and 2.12 us at ff_hot, at worst. The final value lies within 0.07 mV of the operating point at every corner.
   * - R10
     - The range bench overstated the follower's lower input limit by about 0.4 V.
     - moderate
     - The range design bench reports the VO where the tail current falls to 90 % of its value at the middle of the tracking window.
     - range design bench (range_lo_v, range_hi_v) at the three corners and both supplies, and at the crossings
     - See R3. At the crossings VO keeps at least 0.22 V to the lower limit and 0.21 V to the upper limit.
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
     - 2.650 against 2.655 us at IN = 0 and 2.627 against 2.627 us at mid-scale (tt). At every corner the two agree within 5 ns, the model's update step.
   * - R14
     - The wake-up overshoots. OUT peaks at 1.61 V at ff_hot with IN at mid-scale, against a final value of 1.04 V, and a next stage that samples early sees it. The model does not carry it.
     - moderate
     - At first no change to the circuit, since the specification judges the wake-up at its 1 % point and the overshoot fell inside it. The ordered wake (R17) later removed the overshoot, and a row of the project's own now holds it to 50 mV at four levels.
     - wake_overshoot row, and the model bench's wake_peak_v and wake_peak_zero_v
     - Before the ordered wake: peak 1.33, 1.18 and 1.61 V at mid-scale at tt, ss_cold and ff_hot. The ordered wake (R17) removed the overshoot: OUT now passes its final value by 32.9, 24.5 and 33.8 mV at most (wake_overshoot row).
   * - R15
     - At IN = 0 the transistors approach their final value more slowly after the 1 % point than one time constant describes. The records of the model, sampled 4 us after EN against a 1 mV tolerance, pass where the transistors would be 1.9 mV off at tt.
     - moderate
     - No change to the model. The datasheet gives the transistors' figure beside the model's (section 8.3), so the sample time is chosen with it in view.
     - model bench wake record at IN = 0, and the model's testbench
     - With the ordered wake the transistors are 0.26 mV below their final value 4 us after EN at IN = 0 (tt, wake record of the model bench), inside the records' 1 mV, and the model has settled by then.
   * - R16
     - A follower that clips at the top of VO would hide in a model that takes the follower's offset and gain at one level, and in a comparison made only at the table's own points.
     - serious
     - The follower is characterised by forcing VO over the whole range of the table, and the model is compared with a separate DC sweep of OUT on the whole core, in 10 nA steps, four points between each two points of the table.
     - model row, and the follower_load fault (the mirror load drawn as pfet_01v8), which the row must catch
     - With the fault the model misses the transistors by 419 mV at tt and 350 mV at ss_cold, so the row fails. At ff_hot, at 1.98 V, the follower does not clip and the miss is 0.32 mV (the fault's rerun of the model row at commit f7429e2).
   * - R23
     - The documents held the model within 15 mV through a wake, left IN's capacitance unbounded and read as if every die wakes.
     - moderate
     - Datasheet sections 4, 6.7 and 8.3 and the README state each limit.
     - documents only
     - none


5 Review of the drawn and extracted neuron
==========================================

The first drawn core, signed off on its extracted layout, was reviewed by reading its sheets, layout, benches and model and by short runs on the extracted core. The following table keeps each finding on the circuit and the layout with the rows that now cover it. Figures are on the extracted core of commit f7429e2, from ``signoff run signoff/makneuron.toml`` at tt, ss_cold and ff_hot. The findings R20 and R21 concern the model's dynamics, its supply and its simulators, and their figures come from the sign-off run of one run of .ci/run on a clean clone at commit fdff1f6.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 15 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure from this design
   * - R17
     - The wake-up runs out of order. VO sits at the rail for about 0.2 us after EN, OUT overshoots past full scale, the supply current peaks near ten times its settled value, and an enable dropped early in a wake leaves VO above VDD.
     - serious
     - An ordered wake. The kick pulls VBP alone with 12 uA at most and is ended by a two-gate sense copy (PSN, MNS, SUS), not by the VBN bus. READY comes from a comparator on VGT followed by a delay that follows the bias current, is held low while the kick runs and resets with EN. Only READY closes the input mirror's switch and releases G1.
     - wake_overshoot, wake_supply_peak and wake_ready rows at 0, 0.2, 1.1 and 2.0 uA, drop_over_vdd, rewake and rewake_overshoot rows, and the planted fault wake_order
     - OUT passes its final value by at most 32.9 mV at tt, 24.5 mV at ss_cold and 33.8 mV at ff_hot (wake_overshoot, four levels), and the supply current, averaged over 100 ns, peaks at 1.08, 1.06 and 1.10 times its settled value (wake_supply_peak). With EN dropped 0.1 to 0.5 us into a wake, no node rises more than 6.4 mV above VDD at tt and 10.6 mV at ff_hot, and the re-wake takes 3.18 us at most at tt and 3.67 us at ss_cold, with 34.4 mV of overshoot at most. With the mirror switch on ENI (fault wake_order), VO is left 0.29 V above VDD at tt and 0.31 V above it at ff_hot (the fault's rerun of the drop row), and the row fails. The four-level wake rows do not see that fault, because G1 is still released by READY, so OUT and the supply keep the peaks of the ordered wake.
   * - R18
     - The wake of about 1 us holds at mid-scale only, and 0.2 to 2.0 uA take 2.1 to 2.9 us, because VGT overshoots and relaxes slowly.
     - serious
     - VGT comes up to its level from below. The replica MR is five units fed by forty PMOS units (MPR), which settles VGT five times faster than one unit at the same overdrive. The output is released only once VGT has settled.
     - wake_levels row at four levels, with the specification's mid-scale row unchanged
     - The slowest of the four levels wakes in 2.67 us at tt, 3.70 us at ss_cold and 2.13 us at ff_hot, and the four levels lie within 0.06 us of each other at each corner. VGT stands at 0.991, 0.988 and 0.996 of its final value at the ready edge (wake_ready row).
   * - R19
     - With IN at zero the summing node collapses to 0 V, and a small input that arrives with EN takes three times the wake limit.
     - serious
     - The standing current (MPS, three PMOS units of the reference) enters at IN, not at VO, so IN holds one Vgs at zero input while enabled and the mirror carries the sum into VO.
     - input_zero row, and the transfer bench's levels of IN at zero and full scale
     - IN sits at 0.574, 0.604 and 0.531 V with no input at tt, ss_cold and ff_hot, and at 0.654, 0.687 and 0.614 V at 2.0 uA (transfer bench). A 50 nA step after 10 us at zero settles in 0.18 to 0.20 us, and 50 nA and 0.2 uA that arrive with EN settle in 2.68, 3.67 and 2.14 us at worst (input_zero row).
   * - R20
     - The model's wake is fitted at two levels with one time constant for every step. At 2.0 uA it wakes in 0.92 us against 2.44 us, at IN = 0 it approaches from below where the transistors approach from above, and a step from zero settles in 0.14 us. The model row compares DC sweeps only and sees none of it.
     - serious
     - Each move has a delay, a slew and a second-order settling whose damping gives the direction of approach. The model bench fits them to the transistors' wakes at 0, 0.2, 0.5, 1.1 and 2.0 uA, with the input held through sleep and arriving with EN, and to the steps from zero and between levels, and the model interpolates them in IN (datasheet, section 8).
     - model_dynamic row at every corner (0.5, 1, 2 and 4 us after EN or a step, a wake held at 0.8 uA between the tables' levels), and the records sampled at the wake time of the slowest level
     - The largest difference is 6.59 mV at tt (held at 0.8 uA, 2 us after EN), 1.36 mV at ss_cold and 2.44 mV at ff_hot, against 15 mV. Every wake approaches from above on both views. The model enters the 1 % band 15 to 32 ns after the transistors, so the records' sample at 2.46 us at tt is held to the band widened by the row's 15 mV, and lies 1.91 % off its table value at worst.
   * - R21
     - The model runs in Icarus only, ignores VDD inside its range, and after a supply sample outside the range wakes from zero, which the circuit does not do.
     - moderate
     - IEEE 1800 constructs only (design note "A model that ran in one simulator only"), with the checks of EN at X and Z in four-state simulators alone. OUT's shift at 1.62 and 1.98 V is taken at five levels from supply ramps (design note "The model's supply sweeps fell into a transient") and interpolated. The transistors keep READY through a 1 us dip to 1.5, 1.2 and even 0.9 V, so the model resumes its move on the supply's return.
     - make test (records in Icarus and Verilator), model bench's supply and dip figures, and tests of the model's events on known sets in both simulators
     - Supply shift at mid-scale -7.96 and +7.64 mV at tt, model within 0.03 mV of the transistors at the supply ends at every corner and within 0.38 mV 0.5 to 2 us after a dip. The records run at 51 windows per second in Icarus and 1372 in Verilator in the same CI run.
   * - R22
     - Lesser findings. The second enable inverter's minimum-length pfet leaks 29.4 nA of the 29.6 nA of standby at ff_hot. The sink M20 carries 15.8 of 39.8 uA for an output resistance of 49 Ohm against 2000 Ohm. The bias PMOS array is not common-centroid and MR is one pitch off the centre of the triode stack.
     - moderate
     - Every pfet that is off in standby with VDD across it has L of 0.5 um or more (design note "The ready driver brought the leak back"). The sink and the tail are two bias units each, CC is 25 by 25 um and RZ about 24 kOhm. The PMOS array is redrawn in five rows around the comparator load with the centroids of MP1, MP2, MPF, MPR and MPS on its centre, and MR takes the middle of a thirteen-unit stack.
     - standby, supply, rout, phase_margin, sample_energy and window_energy rows, and the layout configuration
     - Standby 0.22 nA at tt and 0.35 nA at ff_hot. Supply 34.4 uA at tt, against 39.8 uA before, with an output resistance of 81.1 Ohm at tt and 113.5 Ohm at ff_hot and a phase margin of 67.7 deg at worst (ff_hot). A settled sample costs 95.0, 92.9 and 103.2 pJ at tt, ss_cold and ff_hot, and a 5 us window at mid-scale 233.7, 151.6 and 316.0 pJ. The centroids of MP1, MP2, MPF, MPR and MPS lie on the centre of the PMOS array, and those of M4, MR and MRT on the middle unit of MR (README, section 7).

6 Review of the plan beyond the specification
=============================================

The plan's new parts were read against the built circuit, with figures worked by hand. The following table keeps the findings on the ordered wake. P2 to P5 concern the fan-out macro, which is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 15 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure from this design
   * - P1
     - A ready signal from a copy of the reference current, or a logic threshold on VGT, does not show that M4 is ready.
     - serious
     - The comparator sets seven PMOS units (PT) against one 0.5/20 um unit on VGT (MT), which carries a fifth of MR's current when VGT has settled, so it trips at 7/8 of the final unit current, a ratio that holds at every corner. A delay (RPU charging CX) then follows the bias current, RCM holds it while VGT is low and NSR while the kick runs, and RPD resets it with EN. The first comparator alone raised READY at 0.81 to 0.90 of VGT's final value (design note "A ready signal that trusted the bias").
     - wake_ready row, and the rewake row after an enable dropped 0.1 to 0.5 us into a wake
     - VGT stands at 0.991, 0.988 and 0.996 of its final value at the ready edge at tt, ss_cold and ff_hot, alike at every level. After an enable dropped 0.1 to 0.5 us into a wake, the re-wake takes 3.18 us at most at tt and 3.67 us at ss_cold.
   * - P6
     - Lesser findings. The wake is budgeted at 2 us at every level and the energy of a settled sample at 120 pJ. A peak supply row must average over about 100 ns. The enable-dropped bench must also judge the re-wake.
     - moderate
     - The supply peak is averaged over 100 ns, and the drop bench judges the re-wake's time and peak. The wake was brought down in three attempts, which did not reach 2 us at ss_cold (design note "The wake missed its budget of 2 us").
     - wake_levels, wake_supply_peak, rewake, rewake_overshoot and sample_energy rows, and the heartbeat energy goal
     - The slowest level wakes in 2.67 us at tt and 3.70 us at ss_cold, against the budget of 2 us, which stays open in signoff/pending. A sample costs 103.2 pJ at worst (ff_hot), against 120 pJ, and a heartbeat 0.79 nJ, against 1 nJ (goals of the same run).

7 Review of the ordered wake as landed
======================================

The signed-off core with the ordered wake was reviewed on its extracted netlist with single benches and extra decks. The following table keeps its findings (W1, W2) and the DC benches' convergence fault found on the same core (DC1), with the design that answers them. Figures are on the extracted core from the sign-off run of one run of .ci/run on a clean clone at commit aa4e4e4, with 30 fixed-seed samples where a row has them.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 15 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure from this design
   * - W1
     - NA, the node between the long start-up pull-ups, floats in standby and rises 0.83 V above VDD at ss_cold each time EN falls, and stays above VDD for tens of microseconds. Its junction is forward-biased and SU2 sees more than its rated voltage.
     - serious
     - The long pair has its gates on VSS and is always on, and a small switch (SUE) on ENB cuts the pull-up below it, so NA and NB sit at VDD in standby and ENB couples little charge into them. SN is emptied (SNR), X, CMP and XB held (RPD, PCU, XBR) while EN is low. A pfet on ENI holding NA was tried first and left a spike of 0.64 V (design note "A hold on NA did not stop its spike").
     - drop_over_vdd row, which now probes NA, NB, NS, SN, CMP, X and XB beside VO, G1 and VGT, and settled_over_vdd on the rewake bench with EN falling after a settled wake
     - With EN dropped during a wake, no node rises more than 80 mV above VDD at tt, 91 mV at ss_cold and 93 mV at ff_hot, the highest being XB, which coupling from the bias's tracks lifts as EN falls. With EN dropped after a settled wake, 80, 78 and 95 mV at most over 30 samples at tt, ss_cold and ff_hot. NA and NB stay within 60 mV of VDD.
   * - W2
     - A re-wake after EN has been low for 0.2 to 4 us takes about 0.5 us longer than a wake from long sleep, with a mean plus three sigma of 5.09 us over 48 dies at ss_cold, because SN and NA are left charged.
     - moderate
     - Every start-up node is at its rail in standby (W1), so a re-wake starts from the state of a long sleep.
     - rewake_settled and rewake_settled_overshoot rows, EN low 0.2, 1 and 4 us after a settled wake at 0 and 2.0 uA, 30 samples at every sign-off corner
     - Over 30 samples the re-wake takes 2.10 to 3.30 us at tt, 2.80 to 4.61 us at ss_cold (mean 3.44 us, sigma 0.28 us) and 1.67 to 2.47 us at ff_hot, against 2.46, 3.35 and 1.94 us for the nominal wake from long sleep, with 31.2 mV of overshoot at most.
   * - DC1
     - The DC benches fall into transient operating points. One transfer run at tt took 57 s with 7 transient points of 39, which can leave READY in either state.
     - serious
     - CLT holds the comparator's output once it has tripped, the ready buffer's first stage is loaded by a small PMOS on VBP instead of a pfet on X, KPX keeps X at VDD once READY is up, and RPU's layout dummy sits on VDD. The transfer and follower benches read the curve from a staircase in time after a wake from the disabled state, so no DC point is solved along it (design note "The DC sweeps fell into transient points").
     - transfer_op, transfer_op_mismatch and follower_op rows
     - With the DC decks from a nodeset, 33 of 60 transfer runs at ss_cold and 30 of 60 follower runs at 1.62 V at tt and ss_cold still fell into a transient point (CI run at aa4e4e4). With the staircase, no run of either bench falls into one at any sign-off corner, nominal or over its samples (sign-off run of .ci/run at commit 1675d32), and where the DC sweep solved every point the two agree within 8 uV of span and 0.0003 % of nonlinearity. The transfer bench at tt takes 6.3 s, extraction included.

8 Review of the fan-out plan
============================

The first plan of the fan-out macro (copies of OUT/RCONV through an NMOS regulated-cascode mirror referred to VSS, turned round by a standard-Vt PMOS mirror) was worked through with device and block decks on the schematic models. The following table keeps its findings with the design that answers them. Figures are from ``signoff sim signoff/makneuron_fanout.toml BENCH --corner C --schematic`` at commit 8d8725e, on the schematics of makneuron_taps and output_copies, with 30 fixed-seed samples where a row has them. The sign-off run on makneuron_taps as drawn and extracted was last made at commit c5f280a, before output_copies was resized, and was not repeated.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 15 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Figure from this design
   * - F1
     - With a standard-Vt turn-round the diode needs 1.27 to 1.31 V at 2 uA, so at ss_cold the NMOS output cascode keeps 1.7 mV of Vds and the copy is 16.8 % low.
     - serious
     - The turn-round and the copies are pfet_01v8_lvt 7/14 um units, and the NMOS mirror and its cascodes are lvt too, in separate units: NMI 4/1 um for a low Vgs, and NCO at half NCI's width a unit, so ND sits up to 38 mV under S at full scale and the output cascode keeps its headroom at 1.62 V (design note "Copies at the crossed corners").
     - copy_gain and compliance rows at 1.62 V, and the design bench of sweeps/fanout_design.toml (A less VZ and the output cascode's Vds at 1.62 V, schematic)
     - The copy gain is 2.281 uA/V at tt and 2.086 uA/V at ss_cold, and a copy moves 0.14 % of full scale at most with its pin anywhere from 0.3 V to VDD - 0.5 V at 1.62 V (compliance row, extracted core with output_copies from its schematic, commit ce81025). The output cascode keeps 0.277 V of Vds at ss_cold and 1.62 V with 2.0 uA in, and A stands up to 5.5 mV off VZ with input over the corners (design bench at commit ce81025). At the crossed corners the cascode keeps 0.216 V at least (ss_cold_lowres).
   * - F2
     - Copies of 4/8 um pfet_01v8 units differ by 1.71 % at 0.75 uA at one sigma, 3.6 to 5.1 % at three.
     - serious
     - Each copy is one 98 um2 unit (7/14 um lvt, two fingers) of one array with the four diode units, set against the full-scale copy. VK comes from a 0.42/20 um diode, so the copies stay out of triode at full scale and their cascodes' mismatch does not reach them (design note "Copies that matched worst at ss_cold").
     - copy_match row, 30 samples at both supply ends
     - The largest copy less the mean of the four is 1.87 % of full scale at 3 sigma at tt and 1.49 % at ff_hot, both at 1.98 V, and 2.23 % at ss_cold at 1.62 V, against 3 % (extracted core with output_copies from its schematic, commit ce81025).
   * - F3
     - Gates of about 100 um2 parked at VDD took 2 to 2.8 us to slew with OUT already settled.
     - serious
     - Until READY a wide lvt diode with a 2.2 uA pull (MR, MPL) holds the copies' gate near its working level through switches with NMOS halves, then lets go, and a gate floor holds the amplifier's output just under conduction (design note "Copies that woke slowly at low inputs").
     - copy_wake row at four levels from the disabled state, and the goal of 0.5 us after OUT
     - The slowest copy is within 1 % of full scale 4.48 us after EN at tt, 5.73 us at ss_cold (0.2 uA) and 3.82 us at ff_hot, against 5 us, and lags OUT by up to 2.21 us against the goal of 0.5 us (extracted core with output_copies from its schematic, commit ce81025). The row at ss_cold is open in signoff/pending.
   * - F4
     - The plan's resistor spread came from a deck that divided by 1.8 V at every corner.
     - serious
     - RCONV (res_high_po 0.35/434 um, about 433 kOhm at tt) is judged by the copy gain within 15 % of its value at tt, at every corner's own supply.
     - copy_gain row
     - The gain is 2.086, 2.281 and 2.535 uA/V at ss_cold, tt and ff_hot, 8.3 % below and 11.4 % above the row's centre of 2.2754 uA/V, against 15 % (extracted core with output_copies from its schematic, commit ce81025).
   * - F5
     - A copy of OUT/RCONV is two thirds offset, so two copies overfill a next neuron's input.
     - moderate
     - A is held at VZ, a replica of OUT's level at zero input (M3 and M4 units on VGT fed by three VBP units, a copy of the standing current), set about 24 mV above it on average by RZS (45 kOhm), so each copy is (OUT - VZ)/RCONV.
     - copy_zero and copy_monotonic rows over 30 samples, chain row, and the planted fault copies_replica
     - At zero input the copies carry 0.57 to 2.23 % of full scale over 60 samples at tt, and 3.13 % at most at ff_hot, and the chain's next neuron moves by 88.9 mV at least at each step (extracted core with output_copies from its schematic, commit ce81025). With the planted fault the copies carry 15 to 25 % at zero input at tt, so the row catches it.
