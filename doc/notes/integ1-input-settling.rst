Input sample settling at ss_cold
================================

What failed
-----------

The switch table (``make switches``) rated the premodulator of the first integrator at 6.0 time
constants of its whole path in its phase at ss_cold, against the 7 that the input sample needs.
Every other row of the table met its rule.

Cause
-----

The path is the 1 kohm source, the transmission gate, Cs and the top-plate switch. At 1.08 V and
-40 C the gate is weakest near 0.55 V, where both devices sit close to threshold, and the input
levels of 0.45 to 0.75 V span that point. A wider gate lowers its resistance but loads the input
pin and the bottom plate with junction and channel capacitance, and the source alone already
gives 1 kohm times the whole load. The slowest time constant therefore has a flat minimum of
3.8 ns near 160 um of NMOS and 240 um of PMOS (the width table in the switch table), above the
design review's hand estimate of 3.0 to 3.6 ns. The schematic of the drawn block holds no wiring,
so the layout adds a little to that. The phase was 22.7 ns at ss_cold, because the gate turned on
with the delayed phase and its wide gates slowed the driver's edge, and 22.7 ns over 3.8 ns gives
6.0.

Fix
---

The drivers now turn the input gates on with phi1 and off with the delayed phase. An OAI21 gate
of P1, P1D and the window level drives SFB (and SSB) directly, with 16 um NMOS and 12 um series
PMOS for the 0.56 pF of PMOS gate, and a 6 um and 15 um inverter drives the 0.4 pF of NMOS gate
on SF (and SS). The input gates still open with P1D, after the top-plate switch, so the sampling
instant stays with T1. The clock generator's P1
buffer grows to 4 um and 9.6 um to carry the two new gates, and its phase 2 feedback stage drops
from 64 um to 48 um of rppd, so phi1 starts about 0.9 ns earlier at ss_cold while the gap from
phi2 to phi1 stays above 3 ns at ff_hot (note "Clock generator non-overlap gap").

The switch table now starts the input sample at the later of the two rising gates (SF and T1),
because both turn on with phi1. T1 rises 0.16 ns ahead of SF at ss_cold, so the phase starts at
SF.

.. list-table::
   :header-rows: 1

   * - Corner
     - Tau (ns)
     - Phase (ns)
     - Time constants
     - Rule
   * - ss_cold
     - 3.786
     - 27.5
     - 7.3
     - 7
   * - tt
     - 2.770
     - 29.5
     - 10.6
     - 7

Both rows come from ``make switches`` (run folder ``build/run/switches_table``, corners ss_cold
and tt). Every other row keeps its rule at ss_cold. The phi1 rows gain up to 0.8 ns and the phi2
rows lose 0.1 to 0.2 ns, because P1D falls a little later behind the larger P1 buffer (DAC to
REFN 13.2 time constants, the integ2 and integ3 bottom plates 12.4). The reset rows of the first
integrator read 11.0 instead of 11.3 time constants because the table now counts the 150 fF of
wiring on V1P and V1N that the slice netlist carries, which the last table predates.

Attempts
--------

The first three attempts sized the input gates at ss_cold:

1. The first cut, 10 um of NMOS and 20 um of PMOS, sized by Ron at tt. Its resistance rose above
   10 kohm near mid-rail at ss_cold, and the -0.3 V frame there decoded 135.8 mV off
   (``doc/notes/integ1-input-switch-ss-cold.rst``).
2. Gates sized by their worst Ron at ss_cold alone. The width table of the switch table gives
   3.9 time constants at 40/60 um and 5.3 at 80/120 um, because the load grows with the width.
3. The width with the least time constant over 40 to 280 um of NMOS at three PMOS ratios, from
   the same switch-table run. The optimum is flat, with 6.0 time constants at 160/240 um and 5.9
   at 120/180 and 200/300 um. This is the best figure, and the gates are set to it.

The source's 1 kohm times the whole load, and the 22.7 ns phase at ss_cold, bound the figure
near 6.0 for any width, so the drivers were changed:

4. SF and SS on with P1 and off with P1D, through an OAI21 of 8 um NMOS and a 4 um and 10 um
   inverter. The phase grew to 26.4 ns against the top-plate switch's 26.8 ns, 7.0 time
   constants (6.97), still short of the rule (``build/run/sw_try1``, ss_cold).
5. The same gates at 16 um and 6 um and 15 um, the larger P1 buffer and the shorter phase 2
   feedback stage, as described above. The phase is 27.5 ns and the figure 7.3 time constants,
   the figure now in the table. The width table keeps its flat optimum at this phase, with 7.1
   time constants at 120/180 um and 7.2 at 200/300 um.

Boosting the NMOS gate was not tried. It would lower the worst Ron near mid-rail, where both
devices sit close to threshold, but it takes a gate above the supply.

Slice runs
----------

Every slice run below loads the merged extraction of the first integrator (``make extraction``)
and the schematics of the other blocks.

.. list-table::
   :header-rows: 1

   * - Run
     - Corner
     - Result
     - Run folder
   * - 27-clock slice run
     - ss_cold
     - 23 comparator clocks, 20 F samples, T1 to T2 gap 7.14 ns, SF lag 3.14 ns, SF lead
       3.59 ns, SF clear 4.00 ns, 19 decisions with none undecided
     - ``build/run/clocks20_ss_cold``
   * - 27-clock slice run
     - tt
     - 23 comparator clocks, 20 F samples, T1 to T2 gap 4.91 ns, SF lag 2.03 ns, SF lead
       2.51 ns, SF clear 2.87 ns, 19 decisions with none undecided
     - ``build/run/clocks20_tt``
   * - 27-clock slice run, 0.08 ns largest step
     - ff_hot
     - 23 comparator clocks, 20 F samples, T1 to T2 gap 3.80 ns, SF lag 1.51 ns, SF lead
       1.97 ns, SF clear 2.29 ns, 19 decisions with none undecided
     - ``build/run/clocks20_ff_hot_008``
   * - power_down
     - ff_hot
     - 0.489 uA from VDDA, against at most 1 uA (0.489 uA before the change)
     - ``build/run/pd_ff_hot``
   * - clock generator testbench
     - ss_cold
     - gaps 7.17 and 6.24 ns, delayed-phase lag 2.55 ns (note "Clock generator non-overlap gap")
     - ``build/run/clockgen_ss_cold``
   * - -0.3 V frame
     - ss_cold
     - decoded -310.22 mV (signed error -10.22 mV, against -309.34 mV before the change), DOUT
       -4236 from the decimator and the decoder, 0.516 mW, first attempt
     - ``build/run/frame_m03_ss_cold``

The lead runs from the fall of T2 or of the DAC switch to the first of SF and SFB turning on, and
the clear from the last of them turning off to the next rise of T2 or of the DAC switch, each the
shortest over the F window. SS and SSB come from the same gates on the same loads and were not
timed separately. The 27-clock run at ff_hot first stopped at 0.643 us with "timestep too small"
at a rise of the comparator clock (``build/run/clocks20_ff_hot``), the kind of stop that the
frame benches meet at the fast corner, and went through on the frame ladder's 0.08 ns step.

The -0.3 V frame at ss_cold moved by 0.88 mV. Its error is the ss_cold offset that the input
sample does not set, and the 16 mV conversion row is still met. The same frame at tt stopped on
its first attempt at 9.90 us with "timestep too small" after about 39 CPU minutes
(``build/run/frame_m03_tt``). Its second attempt, at 0.08 ns, was stopped after 22 CPU
minutes, so no tt frame figure exists yet for this change.
