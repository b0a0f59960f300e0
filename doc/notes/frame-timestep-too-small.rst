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
