Simulation time of a transistor frame
=====================================

What failed
-----------

The first whole slice held about 590 MOS. A 20-clock run at tt with Gear integration and
reltol = 1e-4 had not finished after 13 minutes of CPU, and a frame at that rate would have taken
over two hours. That is far beyond the eight minutes a frame that the plan allowed, and the
sign-off run holds thirteen frame-length simulations.

Cause
-----

Three things added up. Each PSP device evaluation costs about 9 us on this machine, so one Newton
iteration of the slice cost about 8 ms. The XSPICE bridges of the sequencer make ngspice cut the
truncation tolerance trtol from 7 to 1, which roughly doubled the time points. The clock generator
and the drivers held 290 of the 590 MOS.

Fix
---

The frame benches integrate with the trapezoidal rule and set the ngspice variable xtrtol to 7,
which keeps the usual truncation tolerance for the analog part. ota2 lost its gain boosters, since
integrators 2 and 3 need only about 45 dB. The clock generator and the drivers were redrawn with
one NAND gate and one inverter for each switch pair and RC delays for the delayed phases, 160 MOS
in all. A 36-clock run at tt then took 5.0 minutes of CPU instead of 8.1, about 8 s a clock, or
35 minutes for a frame.
