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

Switching windows
-----------------

The second round of work aimed at short steps only where the switching needs them, with
truncation error setting the step elsewhere. Every run below is a 27-clock run of the slice on
the drawn core's merged extraction, made by hand from the frame deck in ``build/step`` with
``rusage all``, several at a time on one 8-core machine. CPU times from runs made at different
times are not comparable on that machine, so each candidate is compared with a 0.1 ns control
run beside it.

The windows must hold the supply ramp, the power-down release and every CLK edge until the last
switching edge plus about 10 ns. At ss_cold the last switching edge after a CLK edge is the
clock generator's delayed feedback, 14.7 ns after it, and at ss_hot 13.6 ns. A 25 ns window after
each edge therefore covers 74 % of every 33.8 ns half clock, and even a perfect bound inside the
windows could save at most about a quarter of the points.

.. list-table:: 27-clock runs at tt, each against a 0.1 ns control run at the same time
   :header-rows: 1

   * - Step control
     - Accepted points
     - Rejected points
     - Newton iterations
     - CPU against the control
   * - 0.1 ns limit, Sparse (control)
     - 19051
     - 458
     - 54902
     - 1
   * - three capacitors charged by 1.7 GHz sine currents in the windows, 2 ns limit, Sparse
     - 6568
     - 2307
     - 35785
     - 0.75, and steps up to 2 ns inside the windows
   * - the same with KLU
     - 5215
     - 1582
     - 32152
     - 0.66, and steps up to 2 ns inside the windows
   * - 0.1 ns limit, KLU (second control)
     - 19051
     - 458
     - 54902
     - 1
   * - six capacitors with a return resistor against drift, 1.7 GHz, KLU
     - 17836
     - 4012
     - 64154
     - 1.35 against the KLU control
   * - the same at 0.85 GHz (about 0.2 ns held)
     - 9495
     - 1796
     - 40340
     - 0.80 against the KLU control

KLU cut the factoring time of the 0.1 ns run from 135 to 44 s of the 803 s.

A capacitor whose own truncation error holds the step does so on a test deck (steps of 0.098 ns,
at most 0.104 ns, with six phases) but not in the slice. After every breakpoint ngspice takes a
first-order step, and the sequencer's bridges and the CLK source put several breakpoints into
every window. At first order a sine charge needs a step about 25 times shorter than at second
order for the same truncation error, so each breakpoint inside a window brings a string of
rejected points, which cost more Newton iterations than the windows save. Breakpoints themselves
cannot hold a short step (the step is cut to a tenth after each one and then doubles), and a code
model that sets temporary breakpoints cannot be built here, because the installed ngspice comes
without its code-model compiler.

Bench diodes from every one of the slice's 254 nets to 2.4 V and -1.2 V, which conduct only far
outside the rails, were tried as a stand-in for the missing voltage limiting. A 27-clock run at tt
with a 2 ns limit then stopped at 0.48 us instead of 1.32 us, and with 0.5 ns at 0.64 us, so the
diodes were dropped.

The frames therefore keep one step limit for the whole run, with KLU, and the ladder as the
fallback. Whole frames on the drawn core with a uniform 0.2 ns limit and KLU (``build/step``, run
by hand from the frame deck of the old cells, beside the other runs of this round) took 360225
Newton iterations at tt against about 522000 at 0.1 ns, 0.69 of them, and 53 CPU minutes on the
loaded machine. They decoded -299.78 mV at -0.3 V and +0.18 mV at 0 V, against -299.43 and +0.52 mV
at 0.1 ns in the sign-off of the same cells: an offset of -0.35 mV, more than the 0.1 mV that a
change of step control may move a decoded value. Runaway attempts were more frequent too: the
ss_hot wake frame stopped at 6.66 us. The frames therefore step at most 0.125 ns, with 0.1 and
0.08 ns as the ladder's later rungs.

Attempts of this round
----------------------

1. Switching windows held by sine-charged capacitors, 2 ns limit outside. The windows did not
   hold (steps up to 2 ns inside them), and the run cost 0.75 of the control.
2. The same with six phases, a drift return and KLU. The windows held, but the rejected points
   after each breakpoint made the run cost 1.35 of a 0.1 ns KLU control, and 0.80 when holding
   0.2 ns.
3. A uniform limit with KLU. At 0.2 ns the iterations fell to 0.69 of the 0.1 ns control, but
   the decoded values moved by 0.35 mV, so the frames take 0.125 ns with KLU, at about 0.7 of the
   old control's CPU as expected from the points. This is the best figure of this round and misses the 12-minute budget, so
   the row stays open.

A runaway Newton attempt still ends a run, and it is the cost of each rerun that keeps the step
short. Voltage limiting in the kit's PSP model, or a restart from the accepted solution in
ngspice's OSDI loader, would remove the cause.
