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
the drawn core's merged extraction, written from the frame deck into ``build/step`` with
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

The frames therefore keep one step limit for the whole run. Whole frames on the drawn core of the
old cells, written from the frame deck beside the other runs of this round (``build/step``),
gave:

.. list-table::
   :header-rows: 1

   * - Step control
     - Frame
     - Newton iterations
     - Decoded
     - Against 0.1 ns, Sparse (sign-off)
   * - 0.1 ns, KLU
     - -0.3 V, tt
     - 529082
     - -299.43 mV
     - -299.43 mV
   * - 0.2 ns, KLU
     - -0.3 V, tt
     - 360225
     - -299.78 mV
     - -299.43 mV, so -0.35 mV
   * - 0.2 ns, KLU
     - 0 V, tt
     - 361465
     - +0.18 mV
     - +0.52 mV, so -0.34 mV
   * - 0.2 ns, KLU
     - -0.3 V, ss_cold
     - 379580
     - -309.35 mV
     - -309.34 mV
   * - 0.2 ns, KLU
     - +0.3 V wake, ss_hot
     - 133006 up to the stop
     - stopped at 6.66 us
     -
   * - 0.125 ns, KLU
     - -0.3 V, tt
     - 206837 up to the stop
     - stopped at 7.74 us
     -

A 0.1 ns frame takes about 522000 iterations (19046 points in 27 clocks at tt), so 0.2 ns cuts the
iterations to 0.69 of them, but it moves the decoded values at tt by 0.35 mV, more than the 0.1 mV
that a change of step control may move them, and it stops more often. A 27-clock pair at ss_cold
on the present cells, run side by side (``build/step/r_R01sp`` and ``r_R0125klu``), took 463 s
and 55273 iterations at 0.1 ns with Sparse, and 369 s and 47592 iterations at 0.125 ns with KLU,
0.80 of the CPU. No 0.125 ns frame at tt ran through, so its accuracy there is not shown.

The frames therefore keep the 0.1 ns ladder (0.1, 0.08 and 0.125 ns) and factor with KLU, which
cut the factoring time of a 27-clock run at tt from 135 to 44 s and decodes the -0.3 V frame at tt
exactly as Sparse did. That is the only saving that meets the 0.1 mV rule. On the machine of this round a 0.1 ns frame costs about 60 CPU minutes at
tt, so the sign-off's 15 frame-length runs alone take about 900 CPU minutes.

Attempts of this round
----------------------

1. Switching windows held by sine-charged capacitors, 2 ns limit outside. The windows did not
   hold (steps up to 2 ns inside them), and the run cost 0.75 of the control.
2. The same with six phases, a drift return and KLU. The windows held, but the rejected points
   after each breakpoint made the run cost 1.35 of a 0.1 ns KLU control, and 0.80 when holding
   0.2 ns. Even a perfect bound would leave the windows over three quarters of every clock.
3. A uniform limit with KLU. At 0.2 ns the iterations fell to 0.69 of the control, but the
   decoded values at tt moved by 0.35 mV; at 0.125 ns the CPU fell to 0.80, with no frame at tt
   that ran through. The frames keep 0.1 ns with KLU, about 0.9 of the old control's CPU, the
   best figure that meets the 0.1 mV rule. It misses the 12-minute budget, so the row stays open.

Reaching the budget needs fewer Newton iterations a clock than the switching of this circuit
allows at a safe step, or cheaper device evaluations than the kit's PSP model gives. A runaway
Newton attempt still ends a run, and it is the cost of each rerun that keeps the step short. Voltage limiting in the kit's PSP model, or a restart from the accepted solution in
ngspice's OSDI loader, would remove the cause.

Third round: a sign-off that fits CI
------------------------------------

With 15 frame-length runs at 62 CPU minutes, the slice's sign-off needed about 1000 CPU minutes on
the 8-core machine of the CI run of 27433cf, which cannot finish in CI's 120 minutes. This round
ran whole frames from the decks of that CI run (``build/exp``, each run's folder holding its deck
and log), several at a time on the same machine, with only the step control changed.

.. list-table:: Whole frames on the drawn core, KLU, against the 0.1 ns runs of the CI run of 27433cf
   :header-rows: 1

   * - Step control
     - Frame
     - Result
     - CPU
   * - 0.1 ns, truncation tolerance 7 (control)
     - VF = VS = +0.3 V, tt
     - +1.6906 mV
     - 62.5 min (about ten runs sharing the cores)
   * - 0.1 ns (control)
     - -0.3 V, ss_cold
     - -297.8406 mV
     - 63.0 min
   * - 1 ns, tolerance 1 (``B``)
     - +0.3 V common, tt
     - stopped at 2.98 us, "timestep too small"
     - 10.9 min up to the stop, 88353 iterations for 2.98 us
   * - 0.5 ns, tolerance 1, Gear (``F``)
     - +0.3 V common, tt
     - stopped at 8.55 us
     - 41 min up to the stop
   * - 0.5 ns, tolerance 1 (``E``)
     - -0.3 V, tt
     - stopped at 11.15 us
     - 43 min up to the stop
   * - 0.08 ns, tolerance 7 (``I``)
     - +0.3 V common, tt
     - +1.9277 mV, +0.24 mV against the control
     - 55.5 min
   * - 0.15 ns, tolerance 7 (``J``)
     - +0.3 V common, tt
     - +1.8009 mV, +0.11 mV against the control
     - 40.5 min
   * - 0.2 ns, tolerance 7 (``G``)
     - +0.3 V common, tt
     - +1.8505 mV, +0.16 mV against the control
     - 34.7 min
   * - 0.2 ns (``H``)
     - -0.3 V, ss_cold
     - -297.8958 mV, -0.055 mV against the control
     - 36.2 min
   * - 0.2 ns (``K``)
     - -0.3 V, tt
     - -297.5483 mV (the control stopped at 0.91 us in the CI run)
     - 35.3 min
   * - 0.2 ns (``L``)
     - +0.3 V wake, ss_hot
     - +300.4881 mV (the control did not finish in the CI run)
     - 36.5 min
   * - 0.2 ns (``N1``)
     - -0.3 V, ff_hot
     - stopped at 0.78 us
     - 1.1 min up to the stop
   * - 0.2 ns, phase-2 feedback delay back at 64 um (``M2``, ``M3``)
     - -0.3 V and +0.3 V common, tt
     - stopped at 5.03 and 0.85 us
     -

The truncation tolerance of 1, which XSPICE would set by itself, let the step grow between edges
but cut it so often at them that a frame cost as much as at 0.1 ns, and with 0.5 ns and more every
such run stopped. A uniform 0.2 ns limit with the usual tolerance ran all four frames through at
about 0.6 of the control's CPU (361176 against 525237 Newton iterations at tt), and moved the
decoded values by +0.16 mV at tt and -0.06 mV at ss_cold. That misses the 0.1 mV rule at tt, and
0.15 ns, which takes 0.7 of the control's CPU, misses it too (+0.11 mV). The control itself is no
closer: at 0.08 ns the same frame decoded +1.93 mV, 0.24 mV from the 0.1 ns run, so at tt the
decoded value scatters by about a quarter of a millivolt with the step limit (0.08 ns +1.93,
0.1 ns +1.69, 0.15 ns +1.80, 0.2 ns +1.85 mV), and the 0.2 ns value lies inside that scatter.
The 0.2 ns runs stop as well: one of the first six on the present cells (``N1``, at 0.78 us),
and both frames of a copy with the longer feedback delay, so the ladder stays. The sign-off's frames
nevertheless step at 0.2 ns (ladder 0.2, 0.16 and 0.25 ns, and 0.125 ns since the layout of
"Switch phases beside the first integrator's nets"), because with 0.1 ns the sign-off
cannot finish in CI's time on this machine at all; the miss stands in ``signoff/pending`` as
``frame-step``.

Two changes cut the sign-off's frame-length runs without touching a transient:

- The gain bench's -0.3 V frame is the frame bench's -0.3 V frame at tt, and its +0.3 V frame is
  the model bench's. A frame run now takes a lock named by a digest of its header, netlist, deck
  and input in the sign-off run's folder (``frame_runs.run_frame``); a bench that asks for a frame
  that another bench of the same run is making waits for it and reads copies of its files, and
  prints ``shared = 1``. 15 frame-length runs become 13.
- ``.ci/run`` lets the slice's sign-off start 24 runs at once. signoff hands out one core a run in
  the order of the rows, so with 8 the frames went in two waves, and the project's 0 V frame at
  ss_cold, the last row, started only after every short run. With every run at one priority the
  flow bench's two threads then shared the cores with the 13 frames, and in the CI run on landing
  of 3f0e3ea the flow had not finished after its 40 minutes, so its five rows got no value. Each
  frame's ngspice now runs at niceness 10, so the short benches get the cores first; the frames
  take the same CPU time, which sets the sign-off's length either way.

Attempts of the third round
---------------------------

1. A larger step limit with the truncation tolerance cut to 1, so that truncation error and not
   the limit sets the step: 0.5 and 1 ns cost as much as 0.1 ns and stopped.
2. The same at 0.5 ns with Gear integration: slower still, and stopped at 8.55 us.
3. A uniform 0.2 ns limit with KLU: 0.6 of the CPU, every frame tried ran through, decoded values
   within 0.16 mV of the control. It misses the plan's 12 minutes (about 35 CPU minutes a frame)
   and the 0.1 mV rule at tt, and it is the control the sign-off now uses.

Same-machine control
--------------------

The ratios above compare runs made at different times. The decks of two frames of the CI run of
7a6f576 (the +0.3 V reset-level frame at tt and the -0.3 V conversion at ss_cold) were then run at
0.1 and 0.2 ns, the four side by side on one 8-core machine with nothing else running
(``/work/ctl``, outside the repository):

.. list-table::
   :header-rows: 1

   * - Frame
     - Step
     - CPU
     - Newton iterations
     - Decoded
   * - +0.3 V common, tt
     - 0.1 ns
     - 19.9 min
     - 525237
     - +1.6906 mV
   * - +0.3 V common, tt
     - 0.2 ns
     - 14.1 min, 0.71 of 0.1 ns
     - 361176
     - +1.8505 mV
   * - -0.3 V, ss_cold
     - 0.1 ns
     - 20.9 min
     - 531555
     - -297.8406 mV
   * - -0.3 V, ss_cold
     - 0.2 ns
     - 14.3 min, 0.69 of 0.1 ns
     - 374013
     - -297.8958 mV

Each run repeated the iterations and the decoded value of the same frame in the earlier runs to
the digit, so the frames are deterministic across these machines, and 0.2 ns saves about 0.3 of
the CPU, not the 0.4 that the runs made at different times suggested.

In the ngspice source read for this note (NIiter in ``src/maths/ni/niiter.c`` of recent
versions), any iteration limit below 100 is raised to 100, so ITL4 cannot shorten a diverging
attempt, and its last iterate is where the next attempt starts. The installed binary was not
checked against that source.

Controls on the new wiring
--------------------------

With the drawn core's switch phases kept from its signal nets ("Switch phases beside the first
integrator's nets"), the same two frames were run at 0.1 ns by hand from the 0.2 ns decks of
``/work/wt/X`` (``/work/ctl3``, outside the repository), beside the 0.2 ns runs at tt and beside
the CI run of e7b6fc3 at ss_cold:

.. list-table::
   :header-rows: 1

   * - Frame
     - Step
     - CPU
     - Newton iterations
     - Decoded
   * - +0.3 V common, tt
     - 0.1 ns
     - 28.5 min
     - 528585
     - +0.7750 mV
   * - +0.3 V common, tt
     - 0.2 ns
     - 20.7 min, 0.73 of 0.1 ns
     - 366617
     - +0.7308 mV
   * - -0.3 V, ss_cold
     - 0.1 ns
     - 27.4 min
     - 532387
     - -299.5615 mV
   * - -0.3 V, ss_cold
     - 0.2 ns
     - 20.6 min, 0.75 of 0.1 ns
     - 376296
     - -299.4677 mV

0.2 ns now moves the decoded values by -0.04 mV at tt and +0.09 mV at ss_cold, within the 0.1 mV
rule. The machine ran slower that day: the 0.1 ns tt frame took 28.5 CPU minutes against 19.9 for
the frame of the earlier wiring the day before, with about the same iterations. The rule on reruns
is still missed: in the CI run of e7b6fc3 four of the 13 frame-length runs stopped on the 0.2 ns
rung, against three of 14 at 0.1 ns, and one needed a fourth rung of 0.125 ns.

