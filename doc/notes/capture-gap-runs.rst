Frame capture around the gap
============================

What failed
-----------

A capture rule that accepts only one contiguous run of 228 valid bits would reject
every frame with a gap between F and S. BITVALID is registered from F, S or P
of the current clock, so it is low through the gap clocks, and a frame with the
default gap of 8 clocks shows a run of 40 bits, 8 low clocks and a run of 188.

Cause
-----

The sequencer leaves BITVALID low during the gap, which is correct because no
decision there belongs to the frame.

Fix
---

The capture accepts one run of 228 bits, or a run of 40 and a run of 188
separated by 1 to 63 clocks (the range of GAP). Every other pattern is an error.
The synthetic waveform in the tests uses a gap of 8 clocks, and a second case
with no gap checks the single run.
