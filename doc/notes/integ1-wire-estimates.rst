Wire estimates in the drawn first integrator
============================================

What failed
-----------

LVS of the first integrator stopped on its schematic, which holds eight
cparasitic elements: the bottom-plate, top-plate, output and summing-node
wire estimates.

Cause
-----

Those are ideal capacitors that stood in for wiring before the layout
existed. A drawn block carries its real wiring in the extracted netlist, and
LVS cannot match an ideal element against the layout.

Fix
---

The estimates were removed from cells/integ1.spice once the block was drawn,
and the extracted netlist carries the real wiring. The slice top keeps the
estimates of the core's outputs and summing nodes for schematic runs, because
the slice benches still load the schematic core.
