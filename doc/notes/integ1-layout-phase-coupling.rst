Switch phases beside the first integrator's nets
================================================

What failed
-----------

Every frame on the drawn core decoded 1.2 to 2.5 mV high in the CI run of 2b1560a: +1.70 mV at
0 V and tt, +1.85 mV at a common level of +0.3 V, +2.35 mV at 0 V and ss_cold, and the -0.3 V
conversion +2.45 mV off at tt, past the project's 2 mV goals. Moving the turn-over of OTA1's
chopper against P1 moved the offset steeply and cured it at no corner ("Offset from the phase-1
loads switching with P1").

Cause
-----

The charge audit at tt and 0 V (``make audit``, 112 clocks, the committed deck with its 0.1 ns
largest step) was run on copies of the present commit, each in its own work tree outside the
repository (``/work/wt/L`` to ``/work/wt/Y``, ``build/audit_tt0``). Some cuts were made in a copy of
the merged extraction only, moving chosen coupling capacitors to VSSA on both of their nets, so
that each net keeps its load and loses the coupling.

.. list-table:: Charge audit at tt and 0 V, 0.1 ns largest step unless named
   :header-rows: 1

   * - Copy
     - F, S, P error a transfer at V1
     - Decoded
   * - present cells, drawn core (``P``)
     - +209, +295, +199 uV
     - +1.51 mV
   * - present cells, schematic core (``P``, ``--schematic``)
     - -8, -8, 0 uV
     - -0.05 mV
   * - chopper never turned over, drawn core (``L``)
     - +169, +145, +158 uV
     - +0.94 mV
   * - chopper never turned over, schematic core (``L``, 0.125 ns; at 0.1 ns it stopped at
       1.05 us)
     - +3, +2, -2 uV
     - +0.02 mV
   * - chopper latch opened by P1 and a copy of P1 delayed about 11 ns (``O``)
     - +191, +240, +211 uV
     - +1.29 mV
   * - the same with about 3.3 ns (``N``, 0.08 ns; at 0.1 ns it stopped at 1.59 us), against
       the present cells at 0.08 ns (``P``, +135, +194, +166 uV, +0.99 mV)
     - -153, -165, +276 uV
     - -0.95 mV
   * - the same with about 6.2 ns (``M``)
     - stopped at 3.08 us at 0.1 and 0.125 ns, at 0.91 us at 0.08 ns
     -
   * - drawn core, every coupling of a switch phase to a signal net cut (``R``)
     - +28, +27, +2 uV
     - +0.17 mV
   * - only the couplings of CH and CHB cut (``S``)
     - +210, +293, +204 uV
     - +1.51 mV
   * - only the couplings of the phases to OTA1's gates and the summing nodes cut (``Q``)
     - +198, +178, +172 uV
     - +1.13 mV
   * - only the couplings of the input, DAC, zero and reset phases cut (``W``)
     - -77, -68, -42 uV
     - -0.44 mV
   * - only C2, C2B and T2 (``U``), or only C1, C1B and T1 (``V``)
     - stopped at 1.05 and 1.99 us
     -

The schematic core has no offset, chopped or not, so the circuit is not its cause. On the drawn
core it is there with the chopper held still, and it goes when the switch phases lose their
couplings to the core's signal nets, but not when only the chopper's own phases do. The delays
above come from a 40 ns run of the delay cell alone at tt, ss_cold and ff_hot, outside the
repository (3.0, 5.9 and 10.7 ns at tt for 80, 160 and 280 um of rppd, before the gate and latch).

The wiring put these phases beside one side of a differential pair only. In the merged extraction:

.. list-table::
   :header-rows: 1

   * - Phase
     - Coupling to the positive side
     - Coupling to the negative side
   * - C2B
     - 11.80 fF to OUTP
     - 0.17 fF to OUTN
   * - C1B
     - 11.65 fF to REFN
     - 0.00 fF to REFP
   * - DPB, R1
     - 9.93 and 9.21 fF to REFP
     - 0.00 fF to REFN
   * - SSB
     - 0.06 fF to OTA1's gate gp
     - 8.03 fF to gn
   * - C1B, SZ
     - 7.17 and 5.12 fF to gp
     - 0.04 and 0.09 fF to gn
   * - C1
     - 0.03 fF to OTA1's cascode source cp
     - 3.04 fF to cm

``layout/integ1.py`` gave each net's Metal4 spine the free column nearest its terminals' centre and
packed the Metal3 tracks of each channel from the left, with no regard to which nets end up side by
side. C2B's spine ran 0.78 um from OUTP's along its whole length. An edge coupled into one side
only is a charge of one sign at every clock, which the premodulator does not cancel. Why moving the
chopper's turn-over changed how much of it reached the summing nodes was not split further.

Fix
---

``layout/integ1.py`` keeps the switch phases away from the integrator's nets: the summing nodes
and gates, the outputs, both plates of Cs, the references and OTA1's inner signal nets. A phase
spine keeps 3 um, centre to centre, from such a spine wherever their channels overlap, and a
phase track never takes the line beside such a track where their spans come within 3 um. The
largest difference between the two sides of a pair in their coupling to one phase is then
1.19 fF (R1 to REFP), and the core grew from 303.2 to 304.8 um in height. The drawn core's own
sign-off passed on it (DRC, LVS, extraction, loop rows and the planted layout fault caught, in
``/work/wt/X``).

Results
-------

The audit above on the new layout (``/work/wt/X``) gave +95, +72 and +67 uV a transfer, +0.50 mV
decoded, against +1.51 mV. The same audit with every coupling of the new extraction averaged with
its mirror image (``/work/wt/Y``), to see whether the rest is the layout's asymmetry too, stopped
at 2.87 us. Whole frames, 0.2 ns rung first, run from that work tree one bench at
one corner a run (``build/fr``), against the CI run of 2b1560a:

.. list-table::
   :header-rows: 1

   * - Frame
     - Corner
     - CI run of 2b1560a
     - New layout
   * - 0 V (offset row)
     - tt
     - +1.70 mV
     - +0.76 mV
   * - VF = VS = +0.3 V (reset-level row)
     - tt
     - +1.85 mV
     - +0.73 mV
   * - -0.3 V conversion
     - tt
     - +2.45 mV
     - +1.03 mV
   * - -0.3 V conversion
     - ss_cold
     - +2.10 mV
     - +0.53 mV
   * - 0 V (project's goal)
     - ss_cold
     - +2.35 mV
     - +1.03 mV
   * - VF = VS = -0.3 V (reset-level row)
     - tt
     - +1.72 mV
     - +0.79 mV (third attempt, 0.25 ns; the first two stopped at 9.76 and 4.16 us)
   * - -0.3 V conversion
     - ss_hot
     - +1.21 mV
     - +0.70 mV
   * - -0.3 V conversion
     - ff_hot
     - +2.07 mV
     - +1.13 mV (second attempt; the first stopped at 9.36 us)
   * - +0.3 V wake
     - tt
     - +1.12 mV
     - +0.42 mV
   * - +0.3 V wake
     - ss_hot
     - +0.49 mV
     - +0.52 mV
   * - +0.3 V wake
     - ss_cold
     - +2.13 mV
     - stopped at 5.17, 2.06 and 2.74 us on the three rungs; +1.56 mV at 0.125 ns, run by hand
       from the first attempt's deck (``/work/ctl3/wake_ssc_0125``)
   * - +0.3 V wake
     - ff_hot
     - +0.42 mV
     - stopped at 17.47 us on the first rung; the second was not waited for

Every frame that ran through is within the project's 2 mV goals. Four of the 12 frames tried
stopped on their first rung, against two of 13 in the CI run of 2b1560a, and the ss_cold wake
frame stopped on all three. The ladder therefore gained a fourth rung of 0.125 ns
(``scripts/frame_runs.py``).

The CI run of e7b6fc3 carried the change. Each of its frames stopped at the same times and
decoded the same values as the runs above, and it added the ff_hot wake frame (+0.58 mV on its
second attempt), the +0.3 V frame of the gain and model benches (+0.42 mV, so a gain error of
0.103 % against 0.2225 %, and a model agreement of 0.141 % against 0.374 %) and the ss_cold wake
frame on the fourth rung (+1.56 mV, as by hand). Both configurations ended SIGNOFF PASS, and the
project's conversion_goal, wake_goal and zero_ss_cold rows were met at 1.13, 1.56 and 1.03 mV.
Four of its 13 frame-length runs went down the ladder, with 7 reruns in all, and the ff_hot wake
frame, whose first attempt stopped at 17.47 us, made the slice's sign-off 3833 s long.

0.1 ns control frames, run by hand from the decks of ``build/fr`` beside the other runs
(``/work/ctl3``), decoded +0.78 mV for VF = VS = +0.3 V at tt (0.2 ns: +0.73 mV) and -299.56 mV for
the -0.3 V conversion at ss_cold (0.2 ns: -299.47 mV). On the earlier wiring the same frames moved
by +0.16 and -0.06 mV between the two steps; now by -0.04 and +0.09 mV. On the earlier wiring the
drawn core's audit at tt and 0 V moved with the step (+0.99, +1.51 and +1.10 mV at 0.08, 0.1 and
0.2 ns, the last in "Offset from the phase-1 loads switching with P1"), while the schematic core
read -0.05 mV (0.1 ns, chopper running) and +0.02 mV (0.125 ns, chopper held still). So the
frames' step dependence probably came with the offset; the new wiring was not audited at other
steps.
