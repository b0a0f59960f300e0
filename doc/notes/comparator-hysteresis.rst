Comparator hysteresis from the SR latch
=======================================

What failed
-----------

The first comparator hung the NAND SR latch directly on the two regenerative
nodes of the StrongARM stage. In the comparator bench at tt, inputs that
alternate between +1 mV and -1 mV gave 4 wrong decisions out of 8, and the
staircase from -20 mV to +20 mV read an offset of 12.5 mV although the
circuit has no mismatch.

Cause
-----

The input capacitance of a NAND gate depends on its other input. With the
latch holding Y = 1, the NMOS stack node of one gate is tied to ground and
that of the other gate floats, so the two regenerative nodes see different
loads. The lighter side wins the next race, and the comparator tends to
repeat its last decision.

Fix
---

Each regenerative node now drives a two-inverter buffer, and the buffers
drive the latch. Both nodes see one inverter input whatever the latch holds.
The bench then gives no sign error at +1 mV and -1 mV, an offset of -0.5 mV
(the staircase resolution) and a decision time of 0.46 ns at tt and 1.04 ns
at ss_cold.
