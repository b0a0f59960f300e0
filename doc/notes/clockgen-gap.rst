Clock generator non-overlap gap
===============================

What failed
-----------

The first clock generator used the same RC delay stage (rppd of 20 um on
about 96 fF of MIM) for the delayed phase and for the non-overlap feedback.
Its gap between phi1 and phi2 was 2.6 ns at tt, below the 3 ns that the
slice needs at ff_hot, and the delayed phases lagged by only 1.1 ns.

Cause
-----

The gap is the delay from a phase to its delayed copy plus the feedback
delay, and both were about 1 ns at tt. At ff_hot the resistor and MIM
corners shorten both.

Fix
---

The delayed-phase stage now uses 32 um of rppd and the feedback stage
64 um. The gap is 3.9 ns at ff_hot and the delayed phases lag by 1.2 to
1.4 ns there.

Start of phi1
-------------

The input sample of the first integrator turns on with phi1, so every nanosecond that phi1
starts earlier adds to its settling. The gap from the fall of phi2 to the rise of phi1 is set by
the phase 2 feedback stage, and at 64 um it was 3.80 ns at ff_hot and 7.12 ns at ss_cold. The
stage now uses 48 um of rppd. The clock generator testbench (``benches/clockgen.sp`` through
``benches/crossed.toml``, schematic of the cell) then gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - phi1 to phi2 gap (ns)
     - phi2 to phi1 gap (ns)
     - Delayed-phase lag (ns)
     - Run
   * - tt
     - 4.92
     - 4.21
     - 1.66
     - ``build/run/clockgen_tt``
   * - ff_hot
     - 3.82
     - 3.24
     - 1.25
     - ``build/run/cg_ff_hot_chk``
   * - ff_cold (crossed)
     - 3.76
     - 3.19
     - 1.23
     - ``build/run/clockgen_ff_cold``
   * - ss_cold
     - 7.17
     - 6.24
     - 2.55
     - ``build/run/clockgen_ss_cold``

At 40 um the phi2 to phi1 gap fell to 2.95 ns at ff_hot and 2.90 ns at the ff_cold crossing, so
48 um is the shortest of the stages tried that keeps 3 ns at every fast corner. A stronger driver
in front of the resistor (2 um and 4.8 um instead of 0.5 um and 1.2 um, 56 um of rppd) gave 3.45 ns at ff_hot and 6.52 ns at ss_cold, the same
spread as the plain stage, so the spread comes from the resistor and MIM corners and not from the
driver. The phi1 to phi2 gap keeps its 64 um stage, because a shorter one would only lengthen phi2.
