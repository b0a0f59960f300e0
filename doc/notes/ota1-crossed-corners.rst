OTA1 gain at crossed corners
============================

What failed
-----------

The OTA1 gain bench, run with two mismatch samples at crossings of the locked corners, missed
the gain rows twice.

At ss, 1.32 V and -40 C with wcs resistors and capacitors (run crossed_ss_cold_1v32_ota1_dc),
sample 1 read 44.72 dB at the balanced output and 32.66 dB over the swing. Sample 2 read 75.17
and 74.15 dB.

At ff, 1.08 V and 85 C with bcs resistors and capacitors (run crossed_ff_hot_1v08_ota1_dc), both
samples read about 70 dB at the balanced output but only 52.51 and 52.57 dB over the swing,
against at least 54 dB.

Cause
-----

In sample 1 at ss, 1.32 V and -40 C, the input error of the OTA rings with a period of about
1.2 us and a decay of about a factor of 2.5 a period after the ramp turns at 4 us. The gain fit
over the balanced window reads that ringing as low gain. A copy of the bench that also saved the
booster nodes (run crossed_debug/probe_ss_cold_1v32) shows the cause on the OUTN side. The OUTP
booster holds its cascode source cp at 180 mV throughout, while the OUTN booster lets cm wander
between 161 and 174 mV and its gate gbm between 0.587 and 0.604 V. The main stack keeps 238 mV
of margin, so the OUTN gain booster's slow loop is poorly damped at this corner under mismatch.

At ff, 1.08 V and 85 C, the stack margins of the output branches fall to 2 to 16 mV at a
0.4 V differential output, on the NMOS side of one output and the PMOS side of the other. The
incremental gain falls from 70 dB at the balanced output to 52.5 dB at 0.35 V. Both stacks are
short of headroom at the lowest supply with fast devices at 85 C. The PMOS cascode bias (rppd
against a PMOS diode) was sized at ss_cold.

Fix
---

None yet. The OUTN booster needs its damping checked at ss, 1.32 V and -40 C over mismatch, and
the cascode bias of the output branches needs margin at ff, 1.08 V and 85 C. Both rows are held
at ss_cold alone, so the sign-off run does not see either case.
