Operating point of the clock generator with the drivers
========================================================

What failed
-----------

A deck with the clock generator, the drivers and the sequencer through
d_cosim found no operating point at ss_cold. Dynamic gmin stepping, true
gmin stepping and source stepping all failed, and the transient stopped with
"timestep too small" at its first point. At tt the same deck reached an
operating point only through source stepping.

Cause
-----

The clock generator holds a cross-coupled non-overlap loop, so its DC
solution is not unique. The sequencer outputs
enter through dac_bridges whose level is undefined before the first event.
The rppd delay resistors also report voltages beyond their model limit
during the stepping.

Fix
---

Decks that hold these blocks start the transient with uic and ramp VDDD
from zero over 20 ns, with PD held high until the supply is up. Power-down
then sets the sequencer, and the first clock edges set the non-overlap loop.
