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

Attempts
--------

The frame's CPU time is still over the plan's 12 minutes. Three changes were tried, each on a
whole run at tt:

1. The digital blocks were cut from 290 to 160 MOS, and the frames integrate with the
   trapezoidal rule and xtrtol = 7. A 36-clock run took 5.0 CPU minutes, about 35 minutes a
   frame.
2. A largest step of 2 ns cut a 20-clock run from 229 s to 138 s of CPU, but Newton attempts at
   the clock edges then ran away to NaN and frames stopped with "timestep too small"
   (``doc/notes/frame-timestep-too-small.rst``). 5 ns, and 2 ns with reltol = 2e-3, stopped as
   well.
3. A largest step of 0.1 ns, with the ladder of 0.08 and 0.125 ns for the runs that still stop,
   runs every frame through. A frame then takes about 25 CPU minutes on the schematic core and
   31 to 33 on the drawn core's extraction, the best figure that runs through.

Reaching 12 minutes needs fewer time points a clock or cheaper device evaluations. The step limit
that ends the runaway Newton attempts sets the time points, and the kit's PSP model sets the cost
of each evaluation, so the row stays open with 31 CPU minutes a frame.
