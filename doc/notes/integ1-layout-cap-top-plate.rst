Top plate of the drawn capacitor units
======================================

What failed
-----------

The first layout of the first integrator brought each cap_cmim top plate out
through a TopMetal1 tab that ended on the lower MIM edge. Every top plate of
the 22.36 um units was left as a net of its own in the extraction, so LVS
found 40 capacitors where the schematic merges them into 8, and DRC reported
MIM.e (TopMetal1 space to MIM) and TM1.b at each tab.

Cause
-----

The kit's cmim PCell draws its TopMetal1 plate 0.04 um outside the MIM on a
10 um unit but 0.47 um inside it on a 22.36 um unit, so the tab never touched
the plate. The DRC deck also compares the tab's own edge, which lay on the
MIM edge, against the MIM.

Fix
---

The tab now reaches 1.5 um into the MIM, where it overlaps the plate at every
unit size, and on units under 6 um it is centred on the plate so that the
TopMetal1 stays 1.64 um wide (TM1.a). Read the plate's extent from the PCell
before you change the tab.
