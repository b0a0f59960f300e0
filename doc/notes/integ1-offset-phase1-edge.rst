Offset from the phase-1 loads switching with P1
===============================================

What failed
-----------

Every frame on the drawn core decoded 1.2 to 2.5 mV high in the CI run of 2b1560a: +1.70 mV at
0 V and tt, +1.85 mV at a common level of +0.3 V (0.15 mV inside the reset-level row's 2 mV),
+2.35 mV at 0 V and ss_cold, and the -0.3 V conversion +2.45 mV off at tt. The charge audit at tt
and 0 V (``build/audit_tt0``, 0.1 ns) put it in a steady error of every transfer at V1: +209 uV
in F, +295 uV in S and +199 uV in P, +1.51 mV decoded. The premodulator flips only the input, so
a constant charge that enters after it has the same sign in F and S and is not cancelled.

Cause
-----

At the rising edge of P1 the drivers turned on at once the top-plate switch T1, the input gates,
and through C1 the chopper latch of OTA1, the summer's and the CMFB's phase-1 switches and the
comparator's reset (LAT falls with C1). Copies of the cells of commit 3d1a8fa, each with one group
of phase-1 gates made to rise later (a NAND of P1 and P1 through 16 um of rppd into 96 fF, half
of the RC that makes P1D from P1, so the edge rises later and falls with P1), were audited at tt and 0 V with a 0.2 ns largest step, each in
its own work tree outside the sign-off:

.. list-table:: Charge audit at tt and 0 V, 0.2 ns largest step unless named
   :header-rows: 1

   * - Cells
     - F, S, P error a transfer at V1
     - Decoded
   * - as committed (``A``)
     - +137, +231, +170 uV
     - +1.10 mV
   * - phase-2 feedback delay at 64 um instead of 48 (``B``, 0.16 ns after a stop at 0.85 us)
     - +137, +209, +33 uV
     - +1.04 mV
   * - T1 rises late (``C``, 0.16 ns after a stop at 2.74 us)
     - +215, +290, +113 uV
     - +1.52 mV
   * - C1 rises late (``D``)
     - +42, +29, -58 uV
     - +0.21 mV
   * - the input gates rise late (``E``)
     - +182, +189, +125 uV
     - +1.11 mV
   * - C1 rises with P1D, about 1.5 ns after P1 (``F``, the change tried below)
     - -42, +91, -25 uV
     - +0.15 mV

The same deck decoded +1.10 mV at 0.2 ns and +1.51 mV at 0.1 ns on the committed cells, so the
audit moves by about 0.4 mV with the step; the fall from about 1.1 to 0.2 mV with a later C1 is
well outside that. The delayed T1 and the delayed input gates left the error where it was, and
the longer phase-2 feedback delay, which an earlier audit had credited with a third of the offset
at 0.1 ns, moved it by 0.06 mV at 0.2 ns. So the error comes from C1 rising together with P1. Which
of C1's loads makes it, the chopper turning OTA1 over while T1 kicks the top plates, the summer and
CMFB capacitors reaching V1 at that moment, or the comparator's reset, was not split further.

Fix, tried and not yet adopted
------------------------------

A NAND of P1 and P1D in place of the inverter of P1 that makes C1B (``xgc1`` in
``cells/drivers.spice``) lets C1 rise with the delayed phase, about 1.5 ns after P1 at tt, and
still fall with P1, which keeps the summer's sample and the comparator's clock where they were.
The chopper still turns over in phi1, when no charge is transferred. ``make switches`` on that
change gave every row within its rule, the CMFB of integ1 at 15.4 of its 10 time constants at
ss_cold (17.2 before), the row that the shorter phase-1 window moves most. The NAND uses the
drivers' existing cell and P1D, so no delay is added.

Results
-------

The CI run of d02232b carried the change. Its finished frames, against the CI run of 2b1560a on
the cells without it:

.. list-table::
   :header-rows: 1

   * - Frame
     - Corner
     - CI run of 2b1560a
     - CI run of d02232b (C1 on P1D)
     - Attempts in d02232b
   * - 0 V (offset row)
     - tt
     - +1.70 mV
     - +0.39 mV
     - 1
   * - VF = VS = -0.3 V and +0.3 V (reset-level row)
     - tt
     - +1.72, +1.85 mV
     - -0.38, +0.89 mV
     - 1, 1
   * - -0.3 V conversion
     - tt
     - +2.45 mV
     - +0.93 mV
     - 1
   * - +0.3 V (gain and model benches)
     - tt
     - +1.12 mV
     - -0.81 mV
     - 2
   * - -0.3 V conversion
     - ss_hot
     - +1.21 mV
     - +1.08 mV
     - 1
   * - 0 V (project's goal)
     - ss_cold
     - +2.35 mV
     - +1.89 mV
     - 2
   * - +0.3 V wake
     - ss_hot
     - +0.49 mV
     - -0.85 mV
     - 1
   * - +0.3 V wake
     - ff_hot
     - +0.42 mV
     - -2.07 mV
     - 1

At tt the offset fell from +1.70 to +0.39 mV and the reset-level row would have 1.1 mV to spare
instead of 0.15. The gain error (-299.07 and +299.19 mV) is 0.29 %, against 0.22 %, and the model
agreement 0.27 % against 0.37 %. At ss_cold the 0 V frame fell by only 0.46 mV, and at ff_hot the
wake frame moved by -2.5 mV to 2.07 mV off, past the project's 2 mV goal, so the change moves the
corners apart and is not the whole cure. The ss_cold and ff_hot audits with it were not run.

The change is not in the cells, because the sign-off could not carry it within CI's time. In the
CI run of d02232b, six of the 13 frame-length runs stopped with "timestep too small" on the
0.2 ns rung, four of them late in the frame (the ff_hot conversion at 16.2 us, the ss_cold
conversion at 12.2 us, the tt wake frame at 14.0 us and the ss_cold wake frame at 12.5 us, which
stopped again at 8.8 us on the 0.16 ns rung), against two early stops on the cells without it.
A second attempt that starts 70 minutes into the run cannot end within the frame benches'
110 minutes, so the run could not pass (README, run table). The next step was to split the loads of C1, so
that only the one that makes the error waits for P1D.

Which load of C1
----------------

Three more copies of the cells of 3f0e3ea, each with one group of C1's loads moved to a copy of
C1 that rises with P1D and falls with P1 (a NAND of P1 and P1D and an inverter, as in the change
above), were audited at tt and 0 V with the committed audit deck, whose largest step is 0.1 ns,
each in its own work tree outside the repository (``/work/wt/G``, ``H`` and ``I``,
``build/audit_tt0``; each run's deck holds ``tran 0.2n ... 0.1n`` and wrote about 79700 points).
The cells as committed, audited with the same deck on the present commit (``/work/wt/P``), gave
the figures of "What failed" to the digit:

.. list-table:: Charge audit at tt and 0 V, 0.1 ns largest step
   :header-rows: 1

   * - Cells
     - F, S, P error a transfer at V1
     - Decoded
   * - as committed (``P``)
     - +209, +295, +199 uV
     - +1.51 mV
   * - the first integrator's CMFB switches late (``G``)
     - +304, +393, +311 uV
     - +2.09 mV
   * - OTA1's chopper latch late (``H``)
     - -44, -63, -31 uV
     - -0.32 mV
   * - the rest late: the CMFBs of integrators 2 and 3, the comparator's reset and the two mode
       latches (``I``)
     - +156, +290, +93 uV
     - +1.34 mV

An earlier version of this note gave these three runs as 0.2 ns audits and set them against
``A`` (+1.10 mV at 0.2 ns); their decks show 0.1 ns, so they are set against ``P`` here. Against
it, the late chopper latch moved the decoded offset by -1.83 mV, the late CMFB by +0.58 mV and the
rest by -0.17 mV. So the chopper turning OTA1 over in the same instant as T1 closes moves the
error most, and the first integrator's CMFB switching at that instant takes part of it back.

Chopper latch on P1D, tried and not adopted
-------------------------------------------

The latch that moves the chopper state (``xlch``) was then given its own gate pair, a NAND of P1
and P1D and a small inverter, so that the chopper turns over about 1.5 ns into phi1 and every other
load stays on C1. ``make switches`` met every row (in the work tree ``/work/wt/J``). The 13
frame-length runs of a sign-off were run from that tree, one bench at one corner a run, all at once on
the 8 cores (``build/q_frame_*`` and ``build/q_wake_*``):

.. list-table:: Frames with the chopper latch on P1D, 0.2 ns rung first
   :header-rows: 1

   * - Frame
     - Corner
     - Result
   * - 0 V (offset row)
     - tt
     - stopped with "timestep too small" on all three rungs (3.08, 2.74 and 4.09 us)
   * - VF = VS = -0.3 V and +0.3 V (reset-level row)
     - tt
     - -1.97 and -2.25 mV, against +1.72 and +1.85 mV in the CI run of 2b1560a
   * - -0.3 V conversion, +0.3 V frame
     - tt
     - -301.39 and +297.18 mV: offset about -2.1 mV, gain error -0.24 %
   * - -0.3 V conversion
     - ss_cold, ss_hot, ff_hot
     - stopped at 13.48, 9.16 and 11.15 us on the 0.2 ns rung; their second attempts were not
       waited for
   * - 0 V (project's goal)
     - ss_cold
     - stopped at 4.16 us on the 0.2 ns rung
   * - +0.3 V wake
     - tt
     - stopped at 7.26 and 7.54 us on the first two rungs
   * - +0.3 V wake
     - ss_cold, ss_hot, ff_hot
     - +1.17, -0.75 and -2.91 mV

The audit's 112 clocks predicted -0.32 mV at tt, but the whole frames moved the other way by more
than the error they were to remove, to about -2.1 mV, and past the reset-level row's 2 mV. Six of
the 13 runs stopped on the first rung, against two in the CI run of 2b1560a, as with C1 on P1D.
Both changes put a second large switching event into phi1, about 1.5 ns after P1, and with both
the frames stopped far more often. The change is not in the cells.

Attempts for the project's 2 mV goals
-------------------------------------

1. C1 rising with P1D (CI run of d02232b): tt offset +0.39 mV, ss_cold 0 V +1.89 mV, ff_hot wake
   -2.07 mV, six of 13 frame runs stopped.
2. OTA1's chopper latch alone on P1D (``/work/wt/J``): offset about -2.1 mV at tt, ff_hot wake
   -2.91 mV, six of 13 frame runs stopped on the first rung.
3. OTA1's chopper latch opened by a NOR of P1 and P2D (``/work/wt/K``), so that the chopper turns
   over in the non-overlap gap before phi1, with T1, T2 and the reference switches open. A
   2.2 us run of the frame deck with P1, P2, P2D and CH written out (``/work/ctl/ktime``) put
   the turn-over 0.9 ns after P2D falls and 2.9 ns before P1 rises at ss_cold, and 0.4 and
   1.7 ns at ff_hot. The 13 frame-length runs, made as for attempt 2 (``build/q_*``), gave:

   .. list-table::
      :header-rows: 1

      * - Frame
        - Corner
        - Signed error
      * - 0 V (offset row)
        - tt
        - +2.45 mV, against +1.70 mV on the present cells
      * - VF = VS = -0.3 V and +0.3 V (reset-level row)
        - tt
        - +2.53 and +2.58 mV, past the row's 2 mV
      * - -0.3 V conversion
        - tt, ss_cold, ss_hot, ff_hot
        - +3.31, +2.19, +3.06 and +3.77 mV
      * - 0 V (project's goal)
        - ss_cold
        - +2.28 mV
      * - +0.3 V wake
        - tt, ss_cold
        - +1.69 and +2.29 mV
      * - +0.3 V (gain and model benches)
        - tt
        - stopped at 9.16 us on the first rung
      * - +0.3 V wake
        - ss_hot, ff_hot
        - stopped at 13.62 and 17.03 us on the first rung

   Three of the 13 runs stopped on the first rung, and their second attempts were not waited
   for. The change is not in the cells.

The three attempts place the chopper's turn-over about 3 ns before P1, with P1 and 1.5 ns after
it, and the decoded offset at tt goes from +2.45 through +1.70 to about -2.1 mV. The error is a
steep function of where the turn-over falls against the start of phi1, so no fixed delay can hold
it near zero over the corners, and every edge added inside phi1 made the frames stop more often.

The cause was later found in the drawn core's wiring, not in the chopper: the schematic core
audits at -0.05 mV with the same cells, and the drawn core's layout ran switch phases beside one
side of the integrator's differential nets. Its cure, in the layout, is in "Switch phases beside
the first integrator's nets".
