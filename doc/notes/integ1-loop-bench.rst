Testbench of the drawn first integrator
=======================================

What failed
-----------

The first runs of the integ1_loop bench gave no value at any corner. With the
bias block listed as a cell of the configuration, the phase-margin row was
not measured at all, because a listed cell without a layout holds back every
row that is judged on extracted netlists. Once it ran, ngspice stopped on an
echo of an indexed vector.

Cause
-----

An echo expands a whole vector with $&name but not one element of it with
$&name[0]. The bias block is a cell of the slice, not of the drawn core.

Fix
---

The bench includes the bias schematic itself, as the slice's decks include
cells/slice.spice, and copies each settled level into a scalar before it
prints it.
