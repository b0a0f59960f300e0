Input sample settling at ss_cold
================================

What failed
-----------

The switch table (``make switches``) rates the premodulator of the first integrator at 6.0 time
constants of its whole path in its phase at ss_cold, against the 7 that the input sample needs.
Every other row of the table meets its rule.

Cause
-----

The path is the 1 kohm source, the transmission gate, Cs and the top-plate switch. At 1.08 V and
-40 C the gate is weakest near 0.55 V, where both devices sit close to threshold, and the input
levels of 0.45 to 0.75 V span that point. A wider gate lowers its resistance but loads the input
pin and the bottom plate with junction and channel capacitance, and the source alone already
gives 1 kohm times the whole load. The slowest time constant therefore has a flat minimum of
3.8 ns near 160 um of NMOS and 240 um of PMOS (the width table in the switch table), above the
design review's hand estimate of 3.0 to 3.6 ns. The schematic of the drawn block holds no wiring,
so the layout adds a little to that. The phase is 22.7 ns at ss_cold, because the gate turns on
with the delayed phase and its wide gates slow the driver's edge, and 22.7 ns over 3.8 ns gives
6.0.

Fix
---

Open. The input gates are set at their optimum width. The row needs changes outside the
switches:

- Turn the input gates on with phi1 and off with the delayed phase. Only the opening must follow
  the top-plate switch, and the phase would then be close to the 26.8 ns of the top-plate
  switch, about 7 time constants with little margin.
- Drive SF, SFB, SS and SSB with larger gates. SF and SS now carry about 0.4 pF of NMOS gate
  each, and SFB and SSB about 0.56 pF of PMOS gate (the switch table's AC run at ss_cold).
- Boost or bootstrap the NMOS gate, which removes the weak point near mid-rail.

Attempts
--------

Three sizings of the input gates were rated at ss_cold:

1. The first cut, 10 um of NMOS and 20 um of PMOS, sized by Ron at tt. Its resistance rose above
   10 kohm near mid-rail at ss_cold, and the -0.3 V frame there decoded 135.8 mV off
   (``doc/notes/integ1-input-switch-ss-cold.rst``).
2. Gates sized by their worst Ron at ss_cold alone. The width table of the switch table gives
   3.9 time constants at 40/60 um and 5.3 at 80/120 um, because the load grows with the width.
3. The width with the least time constant over 40 to 280 um of NMOS at three PMOS ratios, from
   the same switch-table run. The optimum is flat, with 6.0 time constants at 160/240 um and 5.9
   at 120/180 and 200/300 um. This is the best figure, and the gates are set to it.

The source's 1 kohm times the whole load, and the 22.7 ns phase at ss_cold, bound the figure
near 6.0 for any width. Only a change of the drivers' SF and SS phases or of the gate drive, as
listed above, can reach 7.
