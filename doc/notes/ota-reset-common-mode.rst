OTA common mode during integrator reset
=======================================

What failed
-----------

With the three integrators in reset, VCMO fell from 0.6 V to 0.21 V and
VCMI to 0.11 V in the loop testbench.

Cause
-----

Reset ties the OTA outputs to VCMO. During reset the CMFB control node is
preset to a replica level, and any difference between the branch currents
of the OTA then flows into the shared VCMO divider (about 15 kohm). A
residual of a few millivolts on the control node is several microamperes per
OTA.

Fix
---

While RST is high the NMOS cascode gates are pulled to VSSA and the PMOS
cascode gates to VDDA, so the output branches carry no current and the reset
switches alone set the outputs. After the fix VCMO stays at 0.597 V during
reset at tt.

Each pull-up or pull-down acts on a bias node that feeds nothing but the
cascode gates, so that the nominal control level keeps its bias in reset.
In OTA2 the cascode gates have their own diode branches, and in OTA1 the
nominal control replica no longer takes its bias from the PMOS cascode gate.
