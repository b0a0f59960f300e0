First transfers before the references settle
============================================

What failed
-----------

A copy of the -0.3 V frame deck at ss_cold, run for its first 21 clocks with the nodes of the
first integrator saved, showed the first two transfers far from settled. At the end of phi2 the
summing nodes stood 148 mV apart in the first transfer and 26 mV apart in the second, and less
than 1 mV apart from the third on. The switches themselves settled: the sampled difference of the
bottom plates was within 0.7 to 1.7 mV of the input's -150 mV in every F clock, and the
summing-node common mode fell from about 350 mV to 298 mV over the first twelve.

Cause
-----

The frame starts 6 clocks in, 0.3 us after power-down release, while VCMO and VCMI still settle
on their divider.

.. list-table::
   :header-rows: 1

   * - Time
     - VCMO (V)
     - VCMI (V)
   * - start of reset
     - 0.416
     - 0.183
   * - end of reset
     - 0.449
     - 0.305
   * - first sample
     - 0.513
     - 0.350
   * - settled value at 1.08 V
     - 0.54
     - 0.27

In idle the outputs and summing nodes of the first integrator float up to 0.70 V. The reset
then ties them to VCMO and VCMI and dumps their charge onto both dividers, so VCMI jumps to
0.34 V. The integrator leaves the reset at about 0.37 V on its outputs and 0.22 V on its summing
nodes, and the first transfer starts from there.

Fix
---

The frame bench starts 16 clocks in again, 1 us after power-down release, which is the bias
budget. The shorter lead-in saved only 10 of 257 clocks. Holding the first integrator in reset
while idle, or stiffening VCMO and VCMI against the reset's charge, is left open. The wake-up
row, which starts 2 us after release, is not affected.
