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

The sequencer no longer runs through d_cosim. A generator synthesises the RTL with Yosys into
two-input gates and D flops and writes them as XSPICE primitives (d_and, d_nand, d_or, d_nor,
d_xor, d_xnor, d_inverter, d_dff and a d_pullup) with 100 ps delays, between the same adc_bridge
inputs and dac_bridge outputs as before. The frame benches include that netlist. XSPICE keeps the
history of every event node and backs it up with each rejected analog step, so a rejected step
can no longer leave the sequencer ahead of the analog time. A test runs the netlist alone in
ngspice and compares every output with the Icarus simulation of the RTL, clock by clock.

You regenerate the netlist with ``make sequencer-netlist`` after any change of the RTL. The tests
and ``make rtl`` fail while the committed netlist differs from a fresh one.

The -0.3 V frame at ff_hot on the cells of commit 3e2a850 then ran without an error line and
decoded -297.22 mV, 2.78 mV off, in 37 minutes of CPU. The tt frame on the same cells, and both
frames on the chopped cells of commit 03be5d7, stopped with "timestep too small" instead. That is
a convergence failure of the slice with no time reversal in it, and its own note, Frame stops
with timestep too small, follows it up.
