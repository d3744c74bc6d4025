=================================================
Design note: copies over their supply budget
=================================================

1 Failure
=========

The copies_supply row takes the supply of the fan-out macro less that of the neuron alone, at 1.1 uA in and tt, and allows 6 uA. At commit 1fd65c1, on the extracted core, it read 6.38 uA (``signoff sim signoff/makneuron_fanout.toml supply --corner tt``), and 6.39 uA on the schematic of the core at commit 318c4bd (``--schematic``).

2 Cause
=======

An operating-point deck outside the project (design copies bench with device probes, schematic, tt, 1.1 uA in) split the figure by branch. The conversion current comes from OUT, so it is drawn through the neuron's follower. The following table gives the branches at commit 318c4bd and at commit 8d8725e.

.. list-table::
   :header-rows: 1

   * - Branch
     - 318c4bd (uA)
     - 8d8725e (uA)
   * - Four copies, into the pins
     - 2.19
     - 2.05
   * - Diode, four units
     - 2.18
     - 2.05
   * - Amplifier tail (MAT)
     - 0.70
     - 0.42
   * - VZ replica (MZP, three VBP units)
     - 0.57
     - 0.57
   * - Conversion, through RCONV from OUT
     - 0.55
     - 0.51
   * - VK bias (MKN)
     - 0.17
     - 0.17
   * - Gate floor (MFF)
     - 0.04
     - 0.04
   * - Sum
     - 6.39
     - 5.80

The copies are the product. The diode's four units carry four times a copy, so its gm settles PG fast enough for the wake, and a ratio of three would save 0.5 uA at the cost of a wake that already misses at ss_cold. The replica must carry the standing current of three VBP units to sit at VO's zero level, and a scaled replica would have smaller devices and more mismatch against a zero-input row that had no margin.

3 Fix
=====

- The amplifier tail MAT is 2.5/2 um in place of 4/2 um, 0.42 uA in place of 0.70 uA at tt. The loop keeps 62.4 degrees or more at 2.0 uA on every corner (``signoff sim sweeps/fanout_design.toml loop --corner C --schematic`` at 5e5c2f4), since the amplifier's gm falls with its current.
- The larger VZ shift of the design note on copies at zero input lowers every copy by about 34 nA at 1.1 uA in, which saves about 0.3 uA over the copies, the diode and RCONV.

4 Attempts
==========

Each attempt was run on the schematic with ``signoff sim sweeps/fanout_design.toml copies --corner C --schematic --at level=...``, whose supply figure holds output_copies' own supply without RCONV's current. The following table gives it at tt and 1.1 uA, and the wake at 0.2 uA at ss_cold that each step costs.

.. list-table::
   :header-rows: 1

   * - Netlist
     - Supply at tt (uA)
     - Wake at 0.2 uA, ss_cold (us)
   * - 318c4bd
     - 5.85
     - 4.93
   * - 318c4bd with 7/14 um units, MKB 0.42/20 um and RZS 36 kOhm
     - 5.66
     - 5.32
   * - the same with MAT 2.5/2 um
     - 5.38
     - 5.53
   * - the same with NSW1 and NSW2 (commit 5e5c2f4)
     - 5.38
     - 5.38
   * - the same with RZS 45 kOhm (commit 8d8725e)
     - 5.29
     - 5.42

The VK bias was left at 0.17 uA, because MKB at a lower current would lift VK and put the copies back in triode (design note on the copies' match), and a 0.42/30 um pfet_01v8 found no model in the kit.

5 Result
========

At commit 8d8725e the supply bench on the schematic of the core (``signoff sim signoff/makneuron_fanout.toml supply --corner tt --schematic``) gives 5.80 uA for the copies and 40.60 uA for the fan-out macro. The row is judged at tt only. Run at the other corners with ``--corner`` the same bench gives 6.65 uA at ff_hot and 5.34 uA at ss_cold. The extracted core read 0.01 uA under the schematic before the change, and it was not rerun, since the layout views are not drawn in this worktree.
