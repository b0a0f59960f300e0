Operating point of the loop testbench
=====================================

What failed
-----------

The loop testbench holds each summing node and each CMFB control node with
1 Tohm resistors at levels taken from a settled clocked transient. The
operating point that follows did not converge (gmin and source stepping
failed), so ngspice fell back to a transient operating point. That point lies
about 210 mV from the transient levels, and the phase margins computed on it
are not valid.

A first version also took the operating point in the reset state, because an
operating point evaluates PULSE and PWL sources at time zero. The sources are
now altered to static phi2 levels before the operating point.

Cause
-----

Not yet known. The hold network gives each integrator a DC path through the
OTA, but with 1 Tohm against high-gain loops the Newton iteration does not
find a solution.

Fix
---

Open. Candidates are a nodeset of every held node to its transient level, or
a smaller hold resistance with a check that it does not change the loop gain
at the crossing.
