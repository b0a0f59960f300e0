Via sizes on the layout grid
============================

What failed
-----------

DRC of the first integrator reported two Via3 cuts of 0.185 um (V3.a), and
every via stack of the capacitor tabs failed the minimum area of Metal3 and
Metal4 (M3.d, M4.d).

Cause
-----

The layout script snapped each edge of a cut to the 5 nm grid on its own. A
via centred on an odd multiple of 2.5 nm lost one grid step on one side. The
stack pads of 0.30 um by 0.30 um cover 0.09 um2, under the 0.144 um2 that
Metal2 to Metal5 need when nothing else lies on that layer.

Fix
---

The script snaps the centre of every cut first and adds the half sizes
afterwards, so a cut keeps its exact size. The pads of the stacks on Metal3
and Metal4 are 0.40 um square.
