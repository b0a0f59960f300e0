Coefficient search ranking
==========================

What failed
-----------

The first ranking of the coefficient search scored a candidate on the peaks
of V2 and V3 alone. It chose a1 = 0.23 (C1 = 80 fF, C2 = 140 fF, C3 = 100 fF),
and V1 reached 0.382 V in the sweep with 20 mV of comparator offset, 18 mV from
the 0.4 V limit. A second ranking on the worst of the three peaks alone chose
a design whose V3 reached 0.316 V, because every candidate with a large a1 tied
on the V1 peak of about 0.34 V.

Cause
-----

During F and S an offset at the comparator input moves V1 by -offset / a1, so a
small a1 spends the V1 swing on offset. The V1 peak is set in F and S and is
nearly the same for every design with a large a1, so it cannot separate them.

Fix
---

The search ranks on the worst of the three peaks and, among designs within
10 mV of the best, takes the lowest peak on V2 and V3. The chosen design keeps
V1 at 0.340 V and V3 at 0.246 V or less in every run of doc/coefficients.rst.
