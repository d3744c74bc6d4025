======================================================
Design note: long narrow devices without a valid model
======================================================

1 Failure
=========

The start-up branch of the bias needs a pull-up of well under a microampere, so it was first drawn as two pfet_01v8 of W = 0.42 um and L = 20 um in series, and a single L = 40 um device was tried before that. Both failed in ngspice on the kit's models:

- L = 40 um: "could not find a valid modelname" at every corner, since the kit bins stop at L = 20 um.
- W = 0.42 um, L = 20 um, at the ss corner: "Fatal: Pclm = -0.0043 is not positive" for nfet_01v8 and "Pclm = -0.0010" for pfet_01v8, from BSIM4's parameter check. The same devices run at tt.

These were seen in single-device operating-point runs at ss, 0 C with the kit's combined library.

2 Cause and fix
===============

The narrowest bin at the longest length extrapolates the channel-length modulation parameter below zero at the slow corner. Every device at L = 20 um is now 0.5 um wide or more (start-up pull-ups XSU1 and XSU2, VGT replica XMR), and no device is longer than 20 um. A W of 0.5 um at L = 20 um runs at ss (the same single-device run gives -0.27 uA for nfet_01v8).
