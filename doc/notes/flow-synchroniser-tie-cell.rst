Synchroniser flop in the flow constraints
=========================================

What failed
-----------

The first constraint for the PD synchroniser found its first flop with
``get_cells {sequencer.synchroniser.stage*}`` and stopped unless exactly one
cell matched. Synthesis and placement passed, but OpenSTA stopped on the routed
netlist of the flow bench run ``build/run/flow_dev`` with "found 2 first
synchroniser flops instead of one".

Cause
-----

The kit has no flop with an asynchronous set, so Yosys maps each synchroniser
flop onto sg13g2_dfrbpq_1 with its data and output inverted. The first flop's
constant data input then needs a sg13g2_tiehi, which the flow adds after
synthesis and names after the flop (``sequencer.synchroniser.stage$_DFF_PP1__2``).

Fix
---

``constraint.sdc`` keeps only the matching cells that have a register clock
pin (``synchroniser_flop``), and the flow bench finds the second flop the same
way. On the routed netlist of ``build/run/flow_dev`` this leaves one flop for
each name, and ``pd`` is then timed into the second flop only.
