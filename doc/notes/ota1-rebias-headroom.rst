OTA1 gain after the re-bias
===========================

What failed
-----------

After the re-bias to 240 uA of tail and 110 uA a branch, and with the chopper switches added,
ota1_dc gave 60.4 to 67.5 dB of DC gain over 8 mismatch samples at ss_cold, against the row's
60 dB and with a spread that 30 samples would cross.

Cause
-----

An operating point at ss_cold showed that the bias current there is about 6.3 uA instead of
10 uA, so the tail carries 150 uA. The PMOS tops sat at a Vds of 97 mV against a Vdsat of about
100 mV, in triode, and the output resistance was 1.8 Mohm. The input pair, 80 um at 0.3 um,
ran in strong inversion at a gm of 1.5 mS.

Fix
---

The PMOS cascode bias resistor went from 52 to 70 kohm, which lowers the cascode sources and
gives the tops about 30 mV of margin at ss_cold. The output resistance rose to 3.0 Mohm. The
tops went to 1 um and the PMOS cascodes to 0.5 um for their output resistance, and the input
pair to 160 um for gm and for tail headroom. ota1_dc then gave 69.3 to 72.9 dB of gain and 67.6
to 70.8 dB over the swing on 8 samples at ss_cold, and the first-integrator loop kept 93 degrees
of phase margin at 99 MHz at ss_hot.
