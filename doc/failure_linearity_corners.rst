====================================================
Design note: linearity missed at the fast hot corner
====================================================

1 Failure
=========

The first transistor-level neuron gave 3.21 % deviation from the best-fit line at tt and 2.31 % at ss_cold, but 4.36 % at ff_hot, against 4 % (``signoff run signoff/makneuron.toml``, schematic). ``make crossings`` gave 4.73 % at ss, 0 C, 1.62 V with low resistance and 4.31 % at ff, 70 C, 1.62 V with low resistance. Under mismatch (30 samples of the transfer bench) the span spread from 0.432 to 0.572 V at tt, one sample at ss_cold reached I/Isat4 = 0.999 with a span of 0.656 V, and 17 of 30 samples at ff, 70 C, 1.98 V with high resistance exceeded 0.60 V.

2 Cause
=======

VO is Vgs3 plus Vds4. Over 0.2 to 2.0 uA the compression of Vgs3 carries most of the curvature, and only the triode expansion of M4 balances it. That expansion grows with I/Isat4 at full scale. M4 and the VGT replica share a gate voltage, so Isat4 is the replica current scaled by the ratio of their sizes, and the replica current was the beta multiplier's PTAT over a res_high_po. It moved with the resistor corner more than with the transistors (I/Isat4 at 2.0 uA of 0.62 to 0.87 over corners and crossings), and its mismatch came from the 4/2 um PMOS mirror and the 4:1 beta multiplier (VGT sigma 22 mV, I/Isat4 sigma 0.07).

3 Fix
=====

The resistor is taken out of the replica current. The beta multiplier now closes through five 0.5/20 um nfet_01v8 units in triode, with their gate on VGT, in place of the res_high_po. The replica MR is one such unit and M4 is three, all in triode_resistor. With NR held near n UT ln 8 above VSS by the 8:1 pair (about 75 mV at tt), the loop settles where Vov of the replica is a fixed multiple of UT, so the replica current follows the unit's own specific current and M4's saturation current follows the same device. I/Isat4 no longer depends on the resistor corner and moves only with temperature and the slope factor. The PMOS mirror of the reference grows to 16/8 um (128 um2 a device), and a 6/8 um copy (MPS) puts about 0.55 uA into VO, which keeps M3 out of its steepest region. M3 became 1/6 um to set the span near 0.40 V.

This is the first of the three attempts that were allowed, and it met every target. The figures below are on the schematic with estimated wire loads at commit 3818d9b, from ``signoff sim signoff/makneuron.toml transfer --corner C`` and ``signoff sim sweeps/crossings.toml transfer --corner C``, each once nominal and once with ``--samples 30``. I/Isat4 comes from the device probe of M4's vdsat at 2.0 uA.

.. list-table::
   :header-rows: 1

   * - Corner
     - Linearity nominal (%)
     - Span nominal (V)
     - I/Isat4 nominal
     - Linearity, 30 samples (%)
     - Span, 30 samples (V)
     - I/Isat4, 30 samples (mean plus 3 sigma)
   * - tt
     - 1.21
     - 0.394
     - 0.60
     - 0.76 to 1.31
     - 0.363 to 0.420
     - 0.66
   * - ss_cold
     - 1.04
     - 0.394
     - 0.64
     - 0.55 to 1.14
     - 0.361 to 0.424
     - 0.71
   * - ff_hot
     - 1.28
     - 0.410
     - 0.57
     - 0.90 to 1.38
     - 0.380 to 0.433
     - 0.62
   * - ss_cold_lowres
     - 1.04
     - 0.394
     - 0.64
     - 0.55 to 1.14
     - 0.361 to 0.424
     - 0.71
   * - ff_hot_highres
     - 1.28
     - 0.410
     - 0.57
     - 0.90 to 1.38
     - 0.380 to 0.433
     - 0.62
   * - ff_hot_lowvdd
     - 1.16
     - 0.407
     - 0.58
     - 0.78 to 1.26
     - 0.377 to 0.430
     - 0.64
   * - ss_hot
     - 0.93
     - 0.469
     - 0.64
     - 0.57 to 1.02
     - 0.433 to 0.494
     - 0.70
   * - tt_cold
     - 1.27
     - 0.367
     - 0.60
     - 0.77 to 1.40
     - 0.336 to 0.393
     - 0.67

The low- and high-resistance crossings give the same figures as ss_cold and ff_hot, because no resistor is left in the path that sets the triode device's operating point. The cost is headroom for the replica's feed: at ss, 70 C, 1.62 V, VDD less VGT less the feed's Vdsat is 0.04 to 0.09 V over the 30 samples (0.14 to 0.20 V at ss_cold). The feed stays saturated in every sample, and the row figures above already include its copy error. The supply current at tt rose from 27.0 to 39.8 uA, since the reference now runs near 1.5 uA and the follower's tail and sink are copies of it.
