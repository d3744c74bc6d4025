=====================================================
Design note: a PMOS source tied only through its well
=====================================================

1 Failure
=========

The first ``signoff run signoff/makneuron_layout.toml`` passed DRC and the netgen match of both cells, but failed the LVS check with "the device at (77.445, 30.4) reaches the rest of its net only through the well or substrate: join them with metal". The device is PK, the park switch of the input mirror.

2 Cause and fix
===============

PK's source was strapped to the metal1 rail on its own guard ring. That ring shares its n-well with M5 and M6 but was not joined to their rail in metal, so the source current to VDD had to cross the well. The extraction merges the tap with the well, and the match alone cannot see the difference. PK's rail is now joined to the rail of M5 and M6 in metal1. Every rail that carries a source is joined to its block's supply in metal: the rails of SW and PU in the output pair and the rows of PMOS and NMOS in the bias.
