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
