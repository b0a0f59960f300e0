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

``make extraction`` draws the core, extracts it with ``signoff extract`` and merges the fingers
with scripts/merge_extraction.py. The merge groups the fingers of each schematic device by their
model, gate, bulk, length and source-drain nets, checks the summed width against the schematic,
and names the merged device after its schematic path (xota1_xmip for xmip in OTA1). The 958 MOS
fingers become the schematic's 97 devices, and the 1960 wiring capacitors stay as extracted. The
slice configuration gives the core its layout key with this netlist as its extraction, so every
slice bench runs on the drawn core, and the noise estimate finds OTA1 by the xota1 prefix in
either form.
