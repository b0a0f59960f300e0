Operating point of the loop testbench
=====================================

What failed
-----------

The loop testbench held each summing node and each CMFB control node with
1 Tohm resistors at levels taken from a settled clocked transient. The
operating point that followed did not converge (gmin and source stepping
failed), so ngspice fell back to a transient operating point. That point lay
about 210 mV from the transient levels, and the phase margins computed on it
were not valid.

A first version also took the operating point in the reset state, because an
operating point evaluates PULSE and PWL sources at time zero.

With 1 Gohm holds the operating point converged, but it lay 88 mV from the
transient, and stepping each hold by the error of its own summing node or
control node did not move it.

Cause
-----

A 1 Tohm hold has the conductance of the 1e-12 S that gmin stepping puts on
every node, so the matrix is close to singular. With 1 Gohm, gate and
junction leakage of a few picoamperes still moves the held nodes by tens of
millivolts. The control node itself is pinned by the common-mode loop at the
level that balances the sinks, so its own error is always small, and the
leakage shows up as an error of the output common mode instead.

Fix
---

Every source now starts at its phi2 level, so the operating point and the
transient's initial point are both the held phi2 state. The holds are
1 Gohm on the summing nodes and 10 Gohm on the control nodes, and their
corners stay below 100 Hz. Each pass steps the control hold by the output
common-mode error, and the two summing-node holds by the summing-node
common-mode error and the output differential error. Four passes at most
bring the operating point within 0.5 mV of the transient at tt. The bench
fails if an operating point does not converge or lies more than 5 mV from the
transient.
