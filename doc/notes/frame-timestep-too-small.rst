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

Not known yet. The failure follows the placement of the time points rather than the logic.

- The tt deck of commit 3e2a850 ran past 4.494 us once its CHOP bridge was taken out, although
  the CHOP node drives nothing in those cells. The bridge only adds time points.
- The ff_hot deck of commit 03be5d7 ran past 0.845 us with CHOP from an ideal pulse source, and
  with the whole sequencer replaced by ideal sources. It stopped at the same point with the
  sequencer's clock input moved to a copy of the ideal clock.
- With Gear integration that deck stopped at 0.883 us, 4 ns after a rising CLK edge. Without
  ``set xtrtol=7``, so with the truncation tolerance at its XSPICE value of 1, it stopped at
  13.6 ns, in the supply ramp, while every sequencer output stood still.
- Before the failing falling edge, P1 and LAT alternate by about 5 mV from one time point to the
  next, the ringing of the trapezoidal rule.

The same message stopped an earlier d_cosim frame 0.3 ns after a falling CLK edge. A frame's
convergence therefore depends on where the time points fall, and any change that moves them, such
as a new bridge, a new delay or another step limit, can stop or rescue a given frame. The
sequencer netlist is not the cause: its primitives back up with every rejected step, and none of
the runs printed a time reversal.

Fix
---

Open. You can reproduce the failure in about 90 s of CPU: run the ff_hot frame deck of commit
03be5d7 to 1 us, and it stops at 0.845 us. Look for the node whose Newton iteration fails at the
falling CLK edge, in the clock generator, the drivers' latches or the comparator, before you
change the bench's step control.

Further runs
------------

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
only that one case was tried that way, and a frame needs the logic acting in ngspice. The failure therefore points at an interaction between the
XSPICE bridges and the stiff PSP gate nodes, not at one block. The frame rows stay open until a
frame runs through at every corner.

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

The sequencer therefore seems to change where the time points fall early in the run, through the
event passes and backups at 0 and 0.71 ns, and the NaN to come from the analog circuit at a point
that those time points reach. This case is the one to start from.

The run can be stopped just before the failing step without moving its time points: ``stop after
34`` followed by ``step`` lands on the last accepted point, 18.342 ns, and one more ``step`` fails.
Every device and node is finite at 18.342 ns. The failing step is the one towards the supplies'
ramp corner at 20 ns, while the chopper drive CH falls from 0.52 V to 0.14 V and the clock
generator's cross-coupled NOR nodes move by 0.35 V. After the failure every device reports NaN,
so the first device to return it is still to be found.

