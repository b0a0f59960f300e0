Gain error of the transistor frame
==================================

What failed
-----------

The gain bench at tt decoded -305.50 mV and +305.57 mV for VF - VS of -0.3 V and +0.3 V, a gain
of 1.0185 against (VF - VS)/0.6 V and an error of 1.845 %, above the 1 % row. The offset
(0.003 mV) and the reset-level errors (-0.81 and +0.65 mV at -0.3 and +0.3 V) are small, so the
error is a gain error and not an offset or an even-order term.

Cause
-----

Not yet found. Two candidates were ruled out with the ideal loop of model/ideal_loop.py. Leakage
of integrators 2 and 3 of up to 0.8 % a clock, which is what ota2's 45 dB gives, moved no decoded
value by more than 0.01 mV. A transfer error that depends only on the sign of the decision shifts
the offset, not the gain. A 36-clock run at tt shows OTA1 slewing through most of phi2 after each
reference step: the summing node jumps by about 0.46 V when the bottom plates move to the
reference, and the output settles only at the end of the phase. A transfer that grows with the
size of the step would give a gain error of this sign, about 2 % a volt of step, and is the next
thing to check, together with the settling of the sampled input.

Fix
---

Open. The row stays on the pending list with its figure. The next step is a faster OTA1 (more
current in the folded branches, which carry only 25 uA each) and a step-response bench of the
first integrator that prints the transferred charge against the step size.
