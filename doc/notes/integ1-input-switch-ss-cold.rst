Input switches at ss_cold
=========================

What failed
-----------

The -0.3 V frame at ss_cold decoded -164.2 mV, an error of 135.8 mV against the 16 mV row. At
ss_hot the error is 25.0 mV, and at tt 5.5 mV.

Cause
-----

Not confirmed by a run at ss_cold yet. The most likely cause is the switch resistance. A
transmission gate of 10 um NMOS and 20 um PMOS has about 460 ohm at 0.6 V and tt, but about
1.7 kohm at 0.5 V and 0.7 V and over 10 kohm near 0.6 V at 1.08 V and -40 C, where both devices
are close to threshold (a dc sweep of the switch alone). The input, zero-sample and summer
switches all work near mid-rail, so sampling and the zero sample may be far from settled at
ss_cold.

Fix
---

Open. The mid-rail switches need bootstrapped gates or a boosted drive. The conversion row stays
on the pending list.
