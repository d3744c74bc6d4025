=================================================
Design note: an edge kick that broke the DC point
=================================================

1 Failure
=========

To shorten the start of the wake, a MOS capacitor (XCK, drain and source tied together) was added to couple the enable edge into the bias. With it in the schematic, ngspice's operating point failed in gmin and source stepping and fell back to its transient start, and the loop bench, which needs a true operating point for its small-signal run, gave wrong figures.

2 Cause
=======

The net that joined the capacitor's drain and source had no DC path of its own, and the stepping could not find a solution with it. The cause was not traced further than the device: removing it restored the operating point.

3 Fix
=====

XCK was removed. The start-up kick stays SUK's alone, current-limited and ended by its own sense copy, and every bench again finds its operating point directly.
