OTA1 flicker noise
==================

What failed
-----------

The noise bench estimated 259 uVrms at tt for a conversion, against a
limit of 60 uVrms. Almost all of it is the low-frequency part of the
first-integrator transfer noise.

Cause
-----

At 1 Hz the phi2 output density is 33 uV/sqrt(Hz). The NMOS sinks of the
folded cascode give as much of it as the PMOS input pair, both as flicker
noise. Near 100 Hz the gate current noise of the input pair and the noise
of the phi2 switches of the integrator reach about the level of the pair's
flicker noise.

Fix
---

Open. The input pair needs several times its present gate area, and the
sinks need a longer channel and a lower gm against the input pair.
