CMFB refresh switch at the VCMO side
====================================

What failed
-----------

The first split CMFB cell took each refresh capacitor to VCMO in phi1
through a single PMOS switch. At ss_cold the OTA1 output common mode sat at
0.49 V against 0.54 V of VCMO, and fell to 0.39 V at the ends of the
differential swing. The stack margin read 17 mV and the OTA2 swing gain
40.5 dB.

Cause
-----

At 1.08 V and -40 C, VCMO is 0.54 V, and a lone PMOS with its gate at
ground has little more than its threshold across it. The refresh capacitor
does not reach VCMO within phi1, and the common-mode loop then amplifies the
error of the nominal control level by the inverse of the fraction that does
settle.

Fix
---

The VCMO side uses a transmission gate like the output side. OTA1 then holds
its output common mode within a few millivolts of VCMO at ss_cold, with a
stack margin of 128 mV.
