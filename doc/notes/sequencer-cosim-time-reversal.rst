Time reversal in the sequencer co-simulation
============================================

What failed
-----------

The frame at ff_hot printed nine lines of "Error: time reversal ... in Icarus Shim VPI!", and
signoff voided the run, because any ngspice error voids a run. The frames at the other corners
printed none. A 36-clock run at ff_hot with a d_cosim output delay of 1 ns in place of 100 ps
stopped with "timestep too small" at 1.79 us.

Cause
-----

d_cosim cannot roll Icarus back. When ngspice rejects a time step after the co-simulation has
advanced, the next accepted time lies a few picoseconds behind the co-simulator's time and the
shim reports it. The co-simulation carries on with inputs a few picoseconds late, so the frame
itself is sound, but the run is void.

Fix
---

Open. The delay stays at 100 ps, with which the tt, ss_cold and ss_hot frames ran clean. The
conversion row at ff_hot stays on the pending list while its run is void.
