Sequencer bit order in d_cosim
==============================

What failed
-----------

The first d_cosim instance of the sequencer listed its inputs as CLK, PD,
START, GAP0 to GAP5 and its outputs from RST1 on. In the transient no output
ever moved, and CLKEN stayed low.

Cause
-----

d_cosim maps the nodes of a vector port to the bits of the Verilog vector
from the most significant bit down. The clock therefore landed on GAP[5] and
the power-down input on GAP[4], which is low, so the clock never reached the
state machine.

Fix
---

The node lists in the sequencer include now run from the top bit down: GAP5
to GAP0, START, PD, CLK in, and CLKEN, BITVALID, PWIN, SWIN, FWIN, RST23,
RST1 out. A frame at GAP = 8 then gives 40 F clocks, 8 gap clocks, 40 S
clocks and 148 P clocks.
