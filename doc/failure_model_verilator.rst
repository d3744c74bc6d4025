=====================================================
Design note: a model that ran in one simulator only
=====================================================

1 Failure
=========

The real-number model and its wake-sample-sleep testbench were run in Icarus only. In Verilator 5.046 they did not compile, since both called ``$abs``, which is not a system function of IEEE 1800. With that call replaced, the testbench stopped in two further places: an EN of ``1'bz`` is a tristate construct that Verilator does not take, and once OUT was NaN at a supply of 1.5 V the run aborted with "Active region did not converge". With both of these mended, every window still settled 1 ns later than in Icarus, and the check of a NaN at OUT failed.

2 Cause
=======

- ``$abs`` is an Icarus extension.
- Verilator has two states, so EN at X or Z cannot be applied there.
- The monitor waited on ``@(out)``. A NaN never equals itself, so Verilator saw OUT change at every evaluation and woke the monitor without end.
- The NaN tests ``x != x`` and ``x == x`` are folded by Verilator to constants, so a NaN was never seen.
- Verilator 5.046 drops the fraction of a nanosecond from ``$realtime * NS`` taken in one expression (1234.568 ns gave 1.234e-6 s in a three-line module, where ``a = $realtime`` alone keeps it). The model's clock ``now`` then lagged the scheduled end of the wake delay, which it passed only at the next whole nanosecond.

3 Fix
=====

The model carries its own ``magnitude`` and an ``is_nan`` that reads the bits (a NaN is above infinity once the sign is cleared), and takes ``now`` from ``$realtime`` in two steps. The testbench waits on the bits of OUT, leaves out the checks of EN at X and Z under Verilator and prints that they were not run, and draws its levels from its own linear congruential generator, since Verilator reported the seed variable of ``$random(seed)`` as unused. ``make test`` now runs the testbench in both simulators, and the tests of tests/test_model_tb.py run the known and the too-slow parameter sets in both. In both the typical set gives a worst sample error below 0.0001 mV and every window settled within 2.842 us (``make test``, model only).
