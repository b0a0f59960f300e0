Gain error of the transistor frame
==================================

What failed
-----------

The gain bench at tt decoded -305.50 mV and +305.57 mV for VF - VS of -0.3 V and +0.3 V, a gain
of 1.0185 against (VF - VS)/0.6 V and an error of 1.845 %, above the 1 % row. The offset
(0.003 mV) and the reset-level errors (-0.81 and +0.65 mV at -0.3 and +0.3 V) were small, so the
error was a gain error and not an offset or an even-order term.

Cause
-----

The charge audit (``benches/charge_audit.sp`` with ``scripts/charge_audit.py``, run by
``make audit``) compares each change of V1 with (Cs/Ci)(u - Vref s) clock by clock. On the first
OTA1, with 25 uA in each folded branch, a +0.3 V frame at tt showed two kinds of transfer. Where
the bottom plates step by 0.375 V per side (s = -1 against a positive input), V1 moved 2.2 to
4.9 mV more than the expected 250 mV, about 1.5 %. Where they step by 0.225 V (s = +1), V1 moved
0.1 to 0.4 mV more than the expected -150 mV, about 0.2 %. The run stopped at clock 49 with a
time-step failure, so these figures cover the F window and part of the S window only.

A transfer error that grows with the step is not a linear settling error, which signal and
reference share on the same Cs. It weights the larger steps more, and in the first-order loop of
the input windows that makes the decisions lean towards the input, so the decoded value grows.
The OTA slewed through most of phi2 and was still settling at its end, and the remaining error
depended on the step.

Fix
---

OTA1 was re-biased to a 240 uA tail and 110 uA in each folded branch at tt. The same audit on
the re-biased OTA1 found every F and S transfer within 0.07 % to 0.09 % of (1/3)(u - Vref s),
the difference between the two steps at 0.017 %, and the P transfers within 0.08 % to 0.11 %.
The common part is the ratio of Cs to Ci with its parasitics, which the decoder does not need.
