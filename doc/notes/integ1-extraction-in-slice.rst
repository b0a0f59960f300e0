Extracted first integrator in the slice benches
===============================================

What failed
-----------

With the drawn first integrator's layout key in the slice configuration, the noise bench took
about 10 CPU minutes a corner instead of under 1, and gave 167 to 348 uVrms at two crossed
corners against about 50 uVrms on the schematic.

Cause
-----

Magic's extraction keeps every finger as a device of its own, 1016 MOS against about 150 in the
schematic, so every slice bench slows down by an order of magnitude, and the 13 frame-length runs
would pass CI's time. The extracted devices are named X0, X1 and so on, so the noise estimate,
which finds OTA1's devices by their schematic path, counted OTA1's flicker noise through the
plain weights.

Fix
---

Open. The slice configuration keeps the schematic core, and the drawn core is signed off on its
own extraction in signoff/integ1.toml. A merged extraction given through the cell's extracted
key, and grouping by the extracted net names (the OTA1 nets keep their xota1_ prefix), would let
the slice benches load it.
