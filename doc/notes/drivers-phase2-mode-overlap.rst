Phase 2 outputs at a mode change
================================

What failed
-----------

In a frame with the sequencer, the clock generator and the first drivers,
DP and DN gave 230 pulses instead of 228 and U2D gave 149 instead of 148,
at tt and at ss_cold. The extra pulses were runts at the first clock of F,
S and P.

Cause
-----

phi2 ends when CLK rises, so P2 falls a few gate delays after the rising
edge and P2D about 1.5 ns later. The sequencer moves the mode levels about
0.4 ns after the same edge. The gates P2D and ACT, and P2D and PWIN, were
therefore both high for a short time at the start of each window.

Fix
---

The drivers take ACT and PWIN for every phi2 output (T2, DP, DN, U2, U2D) from two latches that
are transparent while P1 is high. The sequencer moves the mode levels while P1 is low, so a latch
passes the new level only at the next rise of P1, long after P2D has fallen, and every phi2
output uses the mode of the clock in which it started. The phi1 outputs keep the direct levels,
because phi1 starts at least 3 ns after the edge.
