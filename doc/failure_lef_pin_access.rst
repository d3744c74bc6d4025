==================================================
Design note: pins buried under the LEF obstruction
==================================================

1 Failure
=========

The first abstract of the core was written by ``lef write -hide`` from the core as it was then drawn, with IN and OUT labelled on metal3 inside the cell. Magic cut the pins out of the metal3 obstruction, but each cut-out was closed on every side by metal3 obstruction and covered by the metal4 obstruction above. IN lay at (81.6 to 86.1, 25.9 to 26.3) um and OUT at (56.2 to 91.3, -1.2 to -0.8) um, so a chip router could reach neither of them. VSS, VDD and EN were reachable from the bottom or top edge.

2 Cause and fix
===============

The pins had been placed for LVS and the benches, which only need a label on the net. ``-hide`` obstructs a whole layer over the cell's area, so a pin must reach the cell's edge on its own layer. OUT now drops on a metal4 stub at x = 60 um to the bottom edge, and IN rises on metal4 from its route over the bias to the top edge at x = 86.3 um, where both are labelled. The metal3 stub that carried the old IN label is gone. DRC and LVS of both cells passed again (``signoff run signoff/makneuron_layout.toml --only drc,lvs,lef``), and the lef check found every piece of metal under a PIN or an OBS.

Note that signoff's lef check does not judge whether a pin can be reached, so tests/test_views.py checks that every pin of the written LEF reaches an edge of the macro on its own layer. Its case of a buried pin (tests/cases/views) must fail.
