Power-down bench at slow and cold corners
=========================================

What failed
-----------

The power-down bench stopped before its transient at every slow corner at -40 C:
ss_cold, ss at 1.32 V and -40 C, and ss at 1.08 V and -40 C with resistors and
capacitors at bcs. ngspice reported that gmin stepping, source stepping and the
transient operating point had all failed, and every node voltage was NaN. The
same bench runs at every fast corner. Its row, the specification's power-down
current, is taken at ff_hot alone, so the sign-off run never met this.

Cause
-----

The bench asks for a DC operating point with PD high. In power-down the bias, the
OTAs and the switches are off, and the top plates of the sampling, summing and
integrating capacitors reach the rails only through off devices. At ss and -40 C
their leakage is most likely too small to fix those nodes, which leaves the DC
matrix close to singular. A copy of the bench whose supplies and PD ramp from zero in 20 ns, with
the transient started under uic as in the frame benches, ran at ss, 1.32 V and
-40 C and read 0.010 uA (run crossed_debug/uic_ss_cold_1v32). The circuit powers
down correctly there, and only the bench's start fails.

Fix
---

The power-down bench should ramp VDDA, VDDD and PD from zero and start its
transient with uic, because an operating point of the powered-down slice cannot
be found at slow and cold corners. Its row stays at ff_hot.
