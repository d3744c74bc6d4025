=========================================================
Design note: copies that matched worst at ss_cold
=========================================================

1 Failure
=========

The copy_match row takes the largest difference of a copy from the mean of the four at 0.2, 1.1 and 2.0 uA, as a share of the full-scale copy, at 3 sigma over 30 samples, and allows 3 %. At commit 1fd65c1, on the extracted core with output_copies from its schematic, it gave 4.28 % at ss_cold and 1.62 V, against 2.68 % at tt and 2.02 % at ff_hot (``signoff sim signoff/makneuron_fanout.toml follower --corner C``). The same bench on the schematic of the core at commit 318c4bd gave 3.88 % at ss_cold, 2.77 % at tt and 2.26 % at ff_hot (``--schematic``).

2 Cause
=======

An operating-point deck outside the project (design copies bench of commit 318c4bd with device probes, schematic, 2.0 uA in) showed every copy in triode at full scale. The following table gives the copy's Vsd against its Vdsat.

.. list-table::
   :header-rows: 1

   * - Corner
     - VK (V)
     - Copy Vsd (V)
     - Copy Vdsat (V)
   * - tt
     - 0.554
     - 0.165
     - 0.196
   * - ss_cold
     - 0.388
     - 0.109
     - 0.182
   * - ff_hot
     - 0.744
     - 0.219
     - 0.235

In triode a copy's current follows its own Vsd, which the cascode's Vsg sets. The cascodes are 5/1 um pfet_01v8 devices, so their threshold mismatch reaches the copy, most at ss_cold where the copy is deepest in triode. The 10/10 um units also ran at a gm/Id of about 7 per volt at full scale, so the units' own threshold sigma of 1.4 mV (the kit's slope of 13.9 mV um over 100 um2) was worth about 1 % of the copy at one sigma.

3 Fix
=====

- MKB, the diode that sets VK, is 0.42/20 um in place of 0.42/10 um. VK falls by about 0.13 V, and the copies keep 0.21, 0.28 and 0.36 V of Vsd at 2.0 uA at ss_cold, tt and ff_hot, above their Vdsat.
- The PMOS units are 7/14 um (98 um2, W/L 0.5) in place of 10/10 um, in the diode (28/14 um, eight fingers) and in the four copies. The higher overdrive lowers gm/Id at the same area and gate capacitance.

The price is headroom. On the schematic the NMOS output cascode keeps 0.156 V of Vds at ss_cold and 1.62 V with 2.0 uA in, against 0.206 V before (design copies bench at commit 8d8725e). The copy gain at ss_cold is unchanged (2.173 against 2.177 uA/V), and the compliance row holds (0.14 % at most).

4 Attempts
==========

Each step was run on the schematic of the netlist of commit 318c4bd with the changes named, with ``signoff sim sweeps/fanout_design.toml match --corner ss_cold --schematic --samples 30``. The design match bench prints the largest difference of a copy from the mean at each level, and the table gives the largest over 30 samples and three times the RMS of each sample's largest, taken from the run logs. The sign-off statistic is the 3-sigma of the signed largest difference, so the two are close but not the same.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Largest (%)
     - 3 x RMS (%)
     - Output cascode Vds at 2.0 uA (V)
   * - 318c4bd
     - 2.44
     - 3.72
     - 0.206
   * - MKB 0.42/20 um
     - 1.53
     - 3.05
     - 0.233
   * - MKB 0.42/20 um, units 7/14 um
     - 1.16
     - 2.29
     - 0.149

The first step alone left the figure near 3 %, since the copies' own threshold mismatch at a gm/Id of 7 per volt is about that much at 3 sigma for the worst of four. A larger unit area would have cut it too, but the copies' gate capacitance sets the wake at 0.2 uA, which already misses at ss_cold.

5 Result
========

At commit 8d8725e the follower bench on the schematic of the core (``signoff sim signoff/makneuron_fanout.toml follower --corner C --schematic -j 2``, 30 samples at 1.62 and 1.98 V) gives 2.13 % at tt, 2.39 % at ss_cold and 1.77 % at ff_hot, all at 1.98 V. Two other draws of the samples gave 2.66 % (``--seed 1``, at 1.62 V) and 2.49 % (``--seed 2``) at ss_cold, and 1.91 and 1.85 % at ff_hot. The run on the extracted core was not repeated, since the layout views are not drawn in this worktree. Before the fix the extracted core read 0.40 % above the schematic at ss_cold. The copies are schematic in both, so that gap is mostly a different draw of the copies' mismatch and not a systematic one, which the spread of 2.39 to 2.66 % over three draws here bears out.
