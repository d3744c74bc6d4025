================================================
Design note: traps of the kit's device generator
================================================

1 Failure
=========

The blocks are drawn with the kit's MOS generator, which leaves every source and drain as a metal1 strip and puts a metal1 pad on each end of every gate. Magic's DRC (``drc check`` in Magic 8.3.629 on each block cell as the script drew it) found three kinds of error in the first drawings:

- met1.2 (spacing under 0.14 um), 18 errors in follower_pair, where the inner drain strips of MA and MB were carried up to the top pad row to meet the dummies' gates.
- "This layer can't abut or partially overlap between subcells", 4 errors in input_mirror, where PK's guard ring was abutted to the taller ring of M5 and M6, and nwell.2a (1.27 um) once the two rings were parted without a common well.
- met1.6 (area under 0.083 um2) on the unused gate pads of the L = 0.15 um inverter devices of the bias.

2 Cause and fix
===============

A pad starts 0.02 um inside its gate, and a strip is 0.23 um wide, centred 0.145 um outside the same edge, so a strip carried past the end of its diffusion runs 0.05 um from the next pad. Only the first and last strips of a row are now joined to a pad on metal1, with a piece at pad height that leaves no notch. Every other strip leaves its device on metal2 through a via on the strip.

Rings abut only between devices of the same size, where they overlap exactly. Devices of other sizes are placed with 0.6 um between ring centre lines, and one n-well rectangle is painted over each row of PMOS.

The pads of a gate shorter than 0.5 um are 0.29 by 0.23 um. The script paints 0.32 by 0.26 um of metal1 over both pads of such a gate. The generator's own cell still reports these pads when it is checked alone, but the drawn core passes Magic's and KLayout's decks.
