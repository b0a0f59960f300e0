Offset from the phase-1 loads switching with P1
===============================================

What failed
-----------

Every frame on the drawn core decoded 1.2 to 2.5 mV high in the CI run of 2b1560a: +1.70 mV at
0 V and tt, +1.85 mV at a common level of +0.3 V (0.15 mV inside the reset-level row's 2 mV),
+2.35 mV at 0 V and ss_cold, and the -0.3 V conversion +2.45 mV off at tt. The charge audit at tt
and 0 V (``build/audit_tt0``, 0.1 ns) put it in a steady error of every transfer at V1: +209 uV
in F, +295 uV in S and +199 uV in P, +1.51 mV decoded. The premodulator flips only the input, so
a constant charge that enters after it has the same sign in F and S and is not cancelled.

Cause
-----

At the rising edge of P1 the drivers turned on at once the top-plate switch T1, the input gates,
and through C1 the chopper latch of OTA1, the summer's and the CMFB's phase-1 switches and the
comparator's reset (LAT falls with C1). Copies of the cells of commit 3d1a8fa, each with one group
of phase-1 gates made to rise later (a NAND of P1 and P1 through 16 um of rppd into 96 fF, half
of the RC that makes P1D from P1, so the edge rises later and falls with P1), were audited at tt and 0 V with a 0.2 ns largest step, each in
its own work tree outside the sign-off:

.. list-table:: Charge audit at tt and 0 V, 0.2 ns largest step unless named
   :header-rows: 1

   * - Cells
     - F, S, P error a transfer at V1
     - Decoded
   * - as committed (``A``)
     - +137, +231, +170 uV
     - +1.10 mV
   * - phase-2 feedback delay at 64 um instead of 48 (``B``, 0.16 ns after a stop at 0.85 us)
     - +137, +209, +33 uV
     - +1.04 mV
   * - T1 rises late (``C``, 0.16 ns after a stop at 2.74 us)
     - +215, +290, +113 uV
     - +1.52 mV
   * - C1 rises late (``D``)
     - +42, +29, -58 uV
     - +0.21 mV
   * - the input gates rise late (``E``)
     - +182, +189, +125 uV
     - +1.11 mV
   * - C1 rises with P1D, about 1.5 ns after P1 (``F``, the fix)
     - -42, +91, -25 uV
     - +0.15 mV

The same deck decoded +1.10 mV at 0.2 ns and +1.51 mV at 0.1 ns on the committed cells, so the
audit moves by about 0.4 mV with the step; the fall from about 1.1 to 0.2 mV with a later C1 is
well outside that. The delayed T1 and the delayed input gates left the error where it was, and
the longer phase-2 feedback delay, which an earlier audit had credited with a third of the offset
at 0.1 ns, moved it by 0.06 mV at 0.2 ns. So the error comes from C1 rising together with P1. Which
of C1's loads makes it, the chopper turning OTA1 over while T1 kicks the top plates, the summer and
CMFB capacitors reaching V1 at that moment, or the comparator's reset, was not split further.

Fix
---

The drivers' C1 now comes from a NAND of P1 and P1D in place of an inverter of P1, so it rises
with the delayed phase, about 1.5 ns after P1 at tt, and still falls with P1, which keeps the
summer's sample and the comparator's clock where they were. The chopper still turns over in phi1,
when no charge is transferred, and the phase-1 window of the summer and the CMFB is shorter by
that delay: ``make switches`` gives the CMFB of integ1 15.4 of its 10 time constants at ss_cold,
and every row meets its rule. The NAND uses the drivers' existing cell and P1D, so no delay was
added.

Results
-------

Whole frames on the drawn core's extraction with the fix, run one at a time with ``signoff sim`` in
work tree ``F`` (0.2 ns, KLU, four of them sharing the cores with the audits), against the CI run
of 2b1560a:

.. list-table::
   :header-rows: 1

   * - Frame
     - Corner
     - Before (CI run of 2b1560a)
     - With C1 on P1D
     - CPU, attempts
   * - 0 V (offset row)
     - tt
     - +1.70 mV
     - +0.39 mV
     - 44.3 min, 1
   * - -0.3 V conversion
     - tt
     - +2.45 mV
     - +0.93 mV
     - 44.0 min, 1
   * - VF = VS = +0.3 V (reset-level row)
     - tt
     - +1.85 mV
     - +0.89 mV
     - 44.2 min, 1
   * - 0 V (project's goal)
     - ss_cold
     - +2.35 mV
     - +1.89 mV
     - 52.2 min, 2 (the first attempt stopped)

At tt the offset fell by 1.3 mV and the reset-level row now has 1.1 mV to spare. At ss_cold it fell
by only 0.46 mV and the 0 V frame stays 0.11 mV inside the project's 2 mV goal. The ss_cold audit
with the fix, which would split what is left there, was not run. The sign-off run gives every
corner (README).
