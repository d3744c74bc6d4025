================================================
Design note: a route too close to the Miller cap
================================================

1 Failure
=========

G1 runs on metal3 from the follower pair to the top plate of Cc, along the top edge of the capacitor. In the first assembly of the core Magic's DRC (``drc check`` on makneuron) reported capm.11 three times: the route was 1.32 um from the edge of the capacitor's mimcap layer, under the 1.34 um that the rule asks between the mimcap and unrelated metal3.

2 Cause and fix
===============

The rule measures from the mimcap layer, which lies inside the bottom plate, so a route that clears the bottom plate's metal3 by the ordinary 0.3 um still fails. The route now runs at y = 29.6 um in the core, 1.47 um from the mimcap. The top plate is reached by a metal4 stub that rises off the capacitor before its via3, because a via3 on the plate itself would land on the bottom plate's metal3 and join G1 to NZ.
