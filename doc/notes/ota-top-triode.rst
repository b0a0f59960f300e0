OTA1 output tops at ss_cold
===========================

What failed
-----------

With the CMFB moved out of the OTA, OTA1 read 60.0 dB of DC gain at ss_cold
without mismatch, which leaves no margin for the 60 dB row under mismatch.

Cause
-----

The PMOS cascode bias is a diode under an rppd resistor, so the Vds of the
output tops is the bias current times that resistor. The beta multiplier
delivers about half its typical current at ss_cold, and the tops sat at
80 mV of Vds against a Vdsat of 99 mV. In triode they set the PMOS side
output resistance near 2.4 Mohm, about the 2.2 Mohm of the switched
refresh capacitors.

Fix
---

The resistor goes from 36 kohm to 52 kohm, and the refresh capacitors from
30 fF to 20 fF. The nominal ss_cold gain rose to 65.2 dB with a stack margin
of 133 mV.
