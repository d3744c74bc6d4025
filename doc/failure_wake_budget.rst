===============================================
Design note: the wake missed its budget of 2 us
===============================================

1 Failure
=========

The plan budgets the wake at 2 us or less at every input level and corner. On the extracted core of commit 580ded3 the slowest of the four levels (0, 0.2, 1.1 and 2.0 uA) settles to 1 % or 5 mV in 2.67 us at tt, 3.70 us at ss_cold and 2.13 us at ff_hot (``signoff sim signoff/makneuron.toml wake_levels --corner C --samples 0``). The specification's 5 us is met at every level and corner, so the budget is printed as the project's stretch row wake_budget, which gates nothing, and stays open in signoff/pending.

2 Cause
=======

The wake is a chain. The reference loop must start and settle, VGT must follow it, READY must wait for VGT, and only then does the output rise. On the schematic at ss_cold (the wake_levels bench of the same commit, waveforms read from its run folder), VGT passes 90 % of its final value 1.30 us after EN, READY rises at 1.80 us with VGT at 0.965 of its final value, VGT enters its 1 % band at 2.24 to 2.34 us, and OUT settles at 2.89 to 3.31 us, the slowest at zero input. After READY the output still tracks the last few percent of VGT, which moves M4's resistance and the reference current together. At zero input IN also charges from 0 V on the standing current alone.

The time that remains lies in the reference loop, whose MN2 runs in weak inversion on about 1.5 uA. A faster loop needs more reference current, which the energy of a sample and the standby budget pay for.

3 Attempts
==========

Each attempt raised the current that settles VGT, at the same overdrive, and shortened the ready delay with it. The following table gives the slowest level at ss_cold on the schematic, from ``signoff sim signoff/makneuron.toml wake_levels --corner ss_cold --schematic --samples 0`` at each commit.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Commit
     - Change
     - Wake at ss_cold (us)
   * - 1
     - 0e69545
     - MR two units on 16 MPR units, CX 18/4 um
     - 4.09
   * - 2
     - fbf6f52
     - MR three units on 24 MPR units of 1/2 um, smaller CX
     - 3.45
   * - 3
     - cf160e2
     - MR five units on 40 MPR units, CX 7/4 um
     - 3.31 (3.70 extracted)

The third attempt is the present bias, unchanged at 580ded3 but for the ready driver's length, and its figure was taken at 580ded3. Each step gave less than the one before, because the replica's feed no longer sets the pace once the reference loop itself is the slowest part.

4 Status
========

The budget stays open in signoff/pending, with the figures of section 1, and the stretch row wake_budget prints it in every sign-off run. The energy of a sample is met at every corner with the present wake (the sample_energy row). A further attempt would have to speed up the reference loop itself, which none of the three changed.

With the ready chain of commit aa4e4e4 (I3N tripping near its threshold and CX at 14/4 um), a copy of the wake_levels deck with VO saved, run at ss_cold on the extracted core, shows VGT passing its final value of 1.307 V by 0.097 V at 0.35 us after EN, back within 1 % at 1.05 us, and READY rising at 2.04 us, about 1 us after VGT has settled. The slowest level then settles at 3.35 us. The delay is that long because CX was sized for READY at tt, where it came early, so a delay that scales better over the corners is where a fourth attempt would start.

