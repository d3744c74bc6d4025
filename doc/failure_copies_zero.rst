====================================================
Design note: copies at zero input from the replica
====================================================

1 Failure
=========

With VZ made by a bare replica of the triode stack, the copy at zero input reached 6.06 % of the full-scale copy at tt and 7.81 % at ff_hot over 30 mismatch samples of the match bench (benches/fanout/design_match.sp), against the 5 % of the zero-input row.

2 Cause
=======

The copy at zero input is (OUT - VZ)/RCONV, and OUT less VZ at zero input had a sigma of about 11 mV on every corner. Most of it is the neuron's own mismatch (its input mirror, the standing-current feed and the follower's offset), which the replica cannot see. The replica also sat 6.5 mV under VO at ff_hot and 4.8 mV over it at ss_cold, because the standing current reaches VO through two mirrors and the replica takes it directly.

3 Fix
=====

A resistor (RZS, 18 kOhm) in the replica sets VZ 10 mV above VO's zero level, so a copy at zero input is cut off on most dies, and the gate floor sets what is left (7 to 22 nA). Over 30 samples at commit 2065dd3 (signoff sim sweeps/fanout_design.toml match --corner C --schematic --samples 30) the largest copy at zero input is 3.12, 1.58 and 4.43 % of full scale at tt, ss_cold and ff_hot, and every die's copy rises from 0 to 0.2, 1.1 and 2.0 uA, by 29 nA or more at the first step. A larger shift would widen the margin at ff_hot but slows the copies' wake at 0.2 uA at ss_cold, which has no margin left (see the design note on the copies' wake).

4 Miss on the extracted core
============================

The follower bench of the fan-out configuration reads the copies at zero input on every one of 30 samples at 1.62 and 1.98 V. At commit 1fd65c1, on the extracted core, the largest copy at zero input was 5.56 % of full scale at ff_hot and 1.98 V, with 5 of 60 samples over 5 %, and 4.42 % at tt (``signoff sim signoff/makneuron_fanout.toml follower --corner C``). The same bench on the schematic of the core at commit 318c4bd gave 4.43 % at ff_hot, 3.85 % at tt and 3.70 % at ss_cold (``--schematic``). The core's mismatch spreads more on the extracted netlist, where every unit is an instance of its own, so OUT less VZ at zero input spreads more there too. At ff_hot the 10 mV shift also shrinks, because res_high_po reads low and the replica sits 6.5 mV under VO.

5 Attempts
==========

The copy at zero input is (OUT - VZ)/RCONV and full scale is the span over RCONV, so the figure is OUT less VZ as a share of the span and RCONV cancels. Only the shift of VZ moves it. The following table gives the design match bench at ff_hot with RZS at three lengths, on the netlist of commit 318c4bd with the copies' and VK's sizes of the design note on the copies' match and the NMOS halves of the design note on the copies' wake (``signoff sim sweeps/fanout_design.toml match --corner ff_hot --schematic --samples 30``). The mean of OUT less VZ at zero input is over the 30 samples.

.. list-table::
   :header-rows: 1

   * - RZS
     - Largest copy at zero input (%)
     - Mean OUT - VZ at zero input (mV)
     - Sigma of OUT - VZ (mV)
   * - 0.35/18 um, 18 kOhm
     - 4.45
     - -1.3
     - 9.6
   * - 0.35/27 um, 27 kOhm
     - 3.57
     - -6.4
     - 9.7
   * - 0.35/36 um, 36 kOhm
     - 2.85
     - -11.6
     - 9.8

The larger shift costs the copy at 0.2 uA in, which falls from 75 to 55 nA at ss_cold, and with it the diode's gm in the wake at that level (5.01 to 5.15 us at ss_cold on the design copies bench). On the design copies bench the copies' linearity against OUT grows from 0.29 to 0.33 % at ff_hot and from 0.14 to 0.21 % at tt, against 0.5 %.

RZS at 36 kOhm went into commit 5e5c2f4, and its follower bench on the schematic of the core gave 2.79, 2.91 and 3.04 % at tt, ss_cold and ff_hot. Another draw of the samples (``--seed 2``) put one die at 4.79 % at ff_hot, with the next at 3.44 %. The extracted core's units draw more mismatch than the schematic's, so the same tail there would miss. On the netlist of commit 5e5c2f4 with RZS at 45 and 54 kOhm, the design copies bench gave a linearity of 0.32 and 0.46 % at tt and 0.36 and 0.41 % at ff_hot, so 54 kOhm leaves the linearity row little margin. With 45 kOhm the follower bench gave 3.09 % (``--seed 1``) and 3.99 % (``--seed 2``) at ff_hot, and 2.99 and 3.32 % at ss_cold. RZS at 45 kOhm went into commit 8d8725e. The design match bench there gives a mean OUT less VZ at zero input of -23.5, -28.2 and -16.7 mV at tt, ss_cold and ff_hot, with a sigma of 10 mV.

6 Result
========

At commit 8d8725e the follower bench on the schematic of the core (``signoff sim signoff/makneuron_fanout.toml follower --corner C --schematic -j 2``) gives the figures of the following table, with every die's copy rising at every step from 0 to 2.0 uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest copy at zero input (%)
     - Least rise of a copy (nA)
     - Copy gain (uA/V)
     - Linearity (%)
   * - tt
     - 2.39
     - 4.20
     - 2.269
     - 0.30
   * - ss_cold
     - 2.55
     - 2.95
     - 2.175
     - 0.10
   * - ff_hot
     - 2.53
     - 5.19
     - 2.424
     - 0.34

The run on the extracted core was not repeated, since the layout views are not drawn in this worktree. Before the change the extracted core read 1.13 % above the schematic at ff_hot on the same draw. The larger shift also lowers the least rise of a copy, which is set by dies whose copy is still cut off at 0.1 uA. On the schematic it fell from 4.82 to 2.95 nA at ss_cold, and the extracted core read 2.13 nA where the schematic read 4.82 nA, so it is expected to stay above zero there, though with less margin. With the planted fault copies_replica applied to a copy of commit 8d8725e, the same bench with two samples gives 16.0 to 22.9 % at the three corners, so the row catches it (``signoff sim signoff/makneuron_fanout.toml follower --corner C --schematic --samples 2``).
