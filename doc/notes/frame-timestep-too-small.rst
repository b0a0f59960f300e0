Frame stops with timestep too small
===================================

What failed
-----------

Three of the four whole -0.3 V frames run with the XSPICE sequencer stopped with "doAnalyses:
TRAN: Timestep too small ... cause unrecorded" and gave no decoded value. Each time ngspice cut
the step from a fraction of a nanosecond down to delmin, and it named no node.

.. list-table::
   :header-rows: 1

   * - Cells
     - Corner
     - Last accepted time
     - Place in the clock
   * - commit 3e2a850
     - tt
     - 4.494 us
     - CLK falling, at 0.36 V, in the last gap clock
   * - commit 03be5d7
     - tt
     - 8.818 us
     - CLK falling, at 0.46 V, in the P window
   * - commit 03be5d7
     - ff_hot
     - 0.845 us
     - CLK falling, at 0.92 V, before the frame starts

The ff_hot frame on the cells of commit 3e2a850 ran clean.

Cause
-----

Found in the fastest repeat case below (the wake bench at ss_cold, which stops at 18.342 ns).
The run was repeated under gdb with the processor's invalid-operation trap switched on at the
last accepted point, and the solution vector that the OSDI loader passes to the kit's PSP model
was read at every Newton iteration of the failing step.

- The first attempt of the step, 1.344 ns long towards the supplies' ramp corner, did not
  converge. Its first iteration moved the clock generator's delayed feedback F1 and F2 by about
  1 V; by the third, nodes of the drivers and of OTA1 stood at about 8 V, and the iterate then
  wandered at tens of volts. ngspice's Newton loop allows at least 100 iterations a time point
  (the 101 evaluations per attempt in the trace), so the attempt ran on, and near its 45th
  iteration nodes reached 1e19 V.
- The kit's PSP 103.6 has no voltage limiting, so no model bounds a Newton step. At a junction
  forward bias of about 1e8 V the junction model's recombination term takes the square root of
  1 - 2 psi* / (Vbi - Vj), which rounding makes slightly negative (-7.3e-7 in the trap). The
  first NaN came from there, in a PMOS of OTA3's bias, and spread to every node.
- After a failed attempt ngspice cuts the step by eight and tries again, but the OSDI loader
  reads the node voltages of the last iterate, where ngspice's own device models predict them
  from the accepted states. Every later attempt therefore starts from NaN and fails, until the
  step falls under delmin. That is the "timestep too small ... cause unrecorded", with NaN at
  the first node checked ("node pd").

Newton attempts that fail without reaching NaN are common and the run survives them. The -0.3 V
frame at ss_hot had three attempts of more than 60 iterations in its first 441 ns: at 12.7 ns
in the drivers' mode and chopper latches during the supply ramp, at 413 ns at the clock
generator's delay squaring inverter, and at 441 ns in the comparator's regeneration. It stopped
at 885 ns. A frame stops when one such attempt runs away to NaN, which is why the point moved
with every change of time points.

Fix
---

The frame benches now run with a largest step of 0.1 ns and go down a ladder of step limits
(0.1, 0.08 and 0.125 ns) when a transient still stops on its step. With 2 ns, the steps across
the clock edges were long enough for the regenerative nodes (the comparator, the drivers'
latches, the clock generator's non-overlap latch and its delay squaring inverters) to move far
within one step, which left Newton a long way to go without limiting. With 0.1 ns each step
starts close to its solution, and the runs cost about the same CPU time, because the failed
100-iteration attempts of the longer steps disappear.

.. list-table:: signoff sim runs of the schematic core with a largest step of 0.1 ns, before the ladder
   :header-rows: 1

   * - Run
     - Result
     - CPU
   * - -0.3 V frame, tt
     - -299.85 mV, power 1.035 mW
     - about 25 min
   * - -0.3 V frame, ss_cold
     - -303.17 mV
     - about 25 min
   * - -0.3 V frame, ss_hot
     - -300.00 mV
     - about 25 min
   * - -0.3 V frame, ff_hot
     - -299.93 mV
     - about 25 min
   * - wake, ss_cold
     - +293.09 mV
     - about 25 min
   * - +0.3 V frame, tt
     - stopped at 7.130 us
     - 
   * - wake, tt
     - stopped at 8.211 us
     - 
   * - wake, ff_hot
     - stopped at 1.521 us
     - 

A -0.3 V frame at tt with the old control of the first slice (``tran 0.2n`` with no larger step)
decoded -299.90 mV in 17.3 CPU minutes, 0.05 mV from the 0.1 ns run, within the 0.1 mV that a
change of step control may move the result.

Three of eight runs still stopped, so the step limit lowers the rate of runaway Newton attempts
without removing them. Repeated under gdb with a stop before the failing point, the +0.3 V frame
ran past 7.130 us, because the stop and resume moved its time points. The ladder therefore stays:
a run that stops goes again with the next step limit, and the bench prints how many attempts it
took. A run that stops at all three fails the bench. The cause sits in ngspice's OSDI loader and
the kit's PSP version, outside this project, and voltage limiting in the model or a restart from
the accepted solution in the loader would remove it.

In the sign-off run of commit 3e0cc84, on the drawn core, nine of the 13 frame-length runs went
through on their first attempt and the other four on their second, at 0.08 ns: the 0 V frame
(stopped at 4.76 us), both reset-level frames (stopped near their end) and the ss_hot wake frame
(stopped at 3.55 us). Every frame row was met.

Larger limits were tried later to save CPU time (``doc/notes/slice-simulation-time.rst``). Of four
whole frames run at 0.2 ns, the ss_hot wake frame stopped at 6.66 us, and a tt frame at 0.125 ns
stopped at 7.74 us. The frames keep the 0.1 ns ladder and factor with KLU.

In the CI run of commit 27433cf, with the reshaped input-gate drivers, the shorter phase-2
feedback delay and the new reset switches of OTA1, the -0.3 V, 0 V and -0.3 V reset-level frames
at tt stopped at 0.91, 2.40 and 5.04 us on the 0.1 ns rung, the -0.3 V frame again at 11.32 us on
the 0.08 ns rung, and the wake frame at tt at 0.98 us, while the frames at ss_cold, ss_hot and
ff_hot and the +0.3 V reset-level frame ran through. Both early stops at tt fall 1.4 ns after a
falling CLK edge (0.9136 us in the -0.3 V frame, 0.9812 us in the wake frame), and they repeat to
the step when the decks from that run are rerun to 1.3 and 1.4 us (``build/step/x_X0``,
``x_Y0``). With the phase-2 feedback delay of the clock generator set back from 48 to 64 um of
rppd, both decks ran past those points (``x_Xclk``, ``x_Yclk``), while removing OTA1's new reset
switches left the stop at 0.9136 us (``x_Xrst``). Two decks are too few to call the shorter delay
the cause, because any change moves the time points, but it is the first lead. The 48 um delay
gives the input sample its margin (``doc/notes/integ1-input-settling.rst``), so it was kept.

The frames now step at most 0.2 ns (ladder 0.2, 0.16, 0.25 and 0.125 ns), which the sign-off needs to
fit CI's time (``doc/notes/slice-simulation-time.rst``). Whole frames from the decks of the CI run
of 27433cf at 0.2 ns (``build/exp``) ran through at tt (-0.3 V and +0.3 V common), ss_cold and
ss_hot (wake), and stopped at 0.78 us at ff_hot (-0.3 V). With the phase-2 feedback delay back at
64 um, both frames tried stopped (5.03 and 0.85 us), so the lead above did not hold at 0.2 ns. In
the CI run of 2b1560a, 11 of the 13 frame-length runs went through on the 0.2 ns rung; the ff_hot
conversion (again at 0.78 us) and the ff_hot wake frame (at 1.72 us) went through on the 0.16 ns
rung.

Earlier search
--------------

The runs below came before the cause was found. Their conclusions about the XSPICE bridges were
wrong: the bridges only move the time points, and with them the step at which a Newton attempt
first runs away.

Three faster repeat cases were found, each stopping within the first microsecond: the -0.3 V
frame at ss_cold (at 210 ns), at ss_hot (139 ns) and at ff_hot (612 ns). With ngspice's debug
output the run that stops at 210 ns reports "non-convergence, node pd is nan" at that point, so
the Newton solution holds NaN there and the step is cut by eight until it falls under delmin,
which ngspice sets to 1e-11 of the largest step. The last accepted steps before it are 0.5 to
1.2 ns long and show no crowding of breakpoints. The internal gate nodes of the PSP devices and
the C2 clock line alternate by about 1 mV from one time point to the next, the ringing of the
trapezoidal rule on very stiff nodes.

Each change below moved the point or rescued one repeat case, and none rescued all of them:

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - largest step 1 ns
     - a tt frame stopped at 6.9 us
   * - largest step 0.2 ns (the first slice's control)
     - a tt frame stopped at 11.0 us
   * - Gear integration
     - stopped at 2.1 us (tt) and 244 ns (ss_cold)
   * - truncation tolerance 20 instead of 7
     - ss_hot passed 1 us, ff_hot stopped at 710 ns
   * - reltol 2e-3, or vntol and abstol looser
     - stopped at 12 ns and 1.1 us
   * - gmin 1e-10, rshunt 1e12, itl4 100, cshunt 1e-15
     - stopped at the same point, or earlier
   * - all rppd replaced by plain resistors
     - stopped at 17 ns
   * - one bridge a sequencer output, with 0.30 to 0.44 ns edges (kept)
     - ss_cold and ff_hot repeat cases passed, whole frames then stopped at 139 ns (ss_hot),
       612 ns (ff_hot) and 2.9 us (ss_cold)
   * - 1 fs bridge edges
     - ss_hot stopped at 615 ns
   * - real_to_v outputs in place of the bridges
     - ss_hot passed 1 us, ff_hot stopped at 575 ns

A run of the ff_hot repeat case with the sequencer replaced by ideal sources passed 1 us, but
only that one case was tried that way, and a frame needs the logic acting in ngspice.

The sign-off run of the final commit gave the fastest repeat case: the wake bench at ss_cold stops
at 18.3 ns, during the supply ramp, in about 7 s of CPU. In it:

- Replacing any one of the eight output bridges by a 0 V source, all eight together, or driving
  the input bridge from ideal sources instead of the slice's pins left the stop at exactly
  18.342 ns. Removing the whole sequencer netlist let the run pass 60 ns.
- The sequencer's digital nodes change only at 0, 12 ps and 0.71 ns in that run, so no event
  lies near the stop.
- A lone XSPICE latch, unconnected to the circuit, in place of the sequencer did not stop the
  run.
- ``.options minbreak`` of 1e-13 and 1e-12 left the stop where it was.

The sequencer changes where the time points fall early in the run, through the event passes and
backups at 0 and 0.71 ns, and the NaN comes from the analog circuit at a point that those time
points reach, as the Cause section shows.

The run can be stopped just before the failing step without moving its time points: ``stop after
34`` followed by ``step`` lands on the last accepted point, 18.342 ns, and one more ``step`` fails.
Every device and node is finite at 18.342 ns. The failing step is the one towards the supplies'
ramp corner at 20 ns, while the chopper drive CH falls from 0.52 V to 0.14 V and the clock
generator's cross-coupled NOR nodes move by 0.35 V. After the failure every device reports NaN;
the Cause section names the first.

