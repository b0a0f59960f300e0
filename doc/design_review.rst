Design review
=============

The slice plan was reviewed before design work by reviewers who had no part in it. They worked
concrete cases through the plan by hand, and each finding below was checked against the loop
equations before the plan was changed. A second reading of the plan added the last two rows. The
right-hand column names the test or run that now covers each row. Where that test is not built yet,
the row says so and the part stands on the pending list (``signoff/pending``).

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - In P the premodulator is off. If the sampling capacitors' bottom plates float in phi1, each
       phi2 transfers the change of the DAC level, b Vref (s[n] - s[n-1]), instead of b Vref s[n].
       With VF = VS and a residue of +0.1 V, V1 can never fall and the decode is meaningless.
     - serious
     - Both bottom plates go to VCMO in phi1 of every P clock (switches SZ in the first integrator),
       a true zero sample.
     - ``offset`` and ``reset_level`` rows at tt, ``conversion`` row at every corner (frame bench).
   * - 2
     - A reset switch across Ci alone pulls the summing nodes to VCMO. Charge sharing brings them
       back by only a quarter per clock, so at 1.08 V and -40 C the PMOS input pair starves for the
       first F transfers and loses 5 to 15 mV of decoded charge.
     - serious
     - The reset ties the outputs to VCMO and the summing nodes to VCMI and releases one clock
       (settle) before the first sample. Integrators 2 and 3 are held the same way. OTA1's PMOS
       cascodes are cut in reset at their sources, not at their gate, so their bias is ready for
       the first sample at ss_cold (``doc/notes/integ1-first-transfers-ss-cold.rst``).
     - ``conversion`` row at ss_cold. The frame bench prints the summing-node common mode at the
       first F transfer (``sum_cm_mv``). The charge audit prints the error of the first two
       transfers of each window (``start_error_uv_f``, ``start_error_uv_s``).
   * - 3
     - A code of round(D 2^14 / 435120) clips at +-0.3 V, so an outward error at the test points is
       invisible, and VF - VS = 0.6 V (legal) saturates.
     - serious
     - DOUT = round(D 8192 / 435120), full scale +-0.6 V, one LSB 73.24 uV. Every bench judges the
       unclipped value Vref D / 435120.
     - Decoder tests at +-0.31 V and +-0.6 V show the unclipped value and the DOUT clip apart.
       ``gain_error``, ``conversion`` and ``wake_up`` rows judge the unclipped value.
   * - 4
     - With switched-capacitor CMFB, the CMFB control node and the summing nodes see only
       capacitors and gates, so a plain .op sets them by leakage and the stability, gain and noise
       rows read an arbitrary point.
     - serious
     - Such nodes take their level from a settled clocked transient. A bench-only 1 Tohm resistor
       holds it for .op, .ac and .noise, and the bench prints the distance of its .op from the
       transient.
     - ``ota1_dc`` takes its gain from a clocked transient and needs no .op. The ``loop`` and
       ``noise`` benches print ``op_distance_mv`` and fail when their .op lies more than 5 mV from
       the transient.
   * - 5
     - VCMO fixed at 0.6 V leaves too little headroom at 1.08 V for OTA1's PMOS stack at the +0.2 V
       output peak. The swing gain falls by about 20 dB.
     - serious
     - VCMO = VDDA/2 from an rppd divider, every stack keeps 0.1 V above its Vdsat.
     - ``ota1_gain_swing`` row at ss_cold with 30 mismatch samples. ``ota1_dc`` prints the smallest
       Vds - Vdsat margin at +-0.2 V (``headroom_mv``).
   * - 6
     - About 450 PSP devices and several hundred time points a clock give 11 to 21 minutes a frame.
       Sixteen frame-length runs and a gain deck with two frames in series can pass the run limit.
     - serious
     - A 20-clock run of the whole slice is timed before the bench list is fixed. The gain bench runs
       its two frames as two processes side by side, and every frame-length bench sets ``minutes``.
     - The 20-clock timing runs and the run table in the README.
   * - 7
     - OTA1's offset and flicker noise enter every transfer with a DC weight of
       (80 + 48.7)/40 = 3.22. A systematic 1.6 mV decodes to 5.2 mV.
     - moderate
     - Offset is budgeted as 3.22 Vos with Vos under 1 mV, and the OTA1 input pair is sized for
       flicker noise.
     - ``offset`` row. ``noise`` row (from 1 Hz through the frame weighting).
   * - 8
     - REFP and REFN each carry Cs 0.3 V 14.8 MHz = 6.7 uA. The droop 2 I R is 2.2 % per kohm of
       source, so a 1 kohm reference fails the gain row.
     - moderate
     - The reference source has at most 50 ohm per pin. Benches use 20 ohm.
     - ``gain_error`` row.
   * - 9
     - OTA1's phi2 load is 1.85 pF, not 1.6 pF, and gm falls at ss_hot, so GBW is about 67 MHz.
     - moderate
     - OTA1 at 250 uA and a GBW budget of 70 MHz at ss_hot on 1.85 pF.
     - ``integ1_phase_margin`` row, ``conversion`` row at ss_hot.
   * - 10
     - c1 = c2 = 1/2 needs a3/a1 below the 40 fF floor of the summer, and the nearest buildable set
       is stable only for a narrow range of quantizer gain, while P starts from the largest residue.
     - moderate
     - c1 and c2 near 0.35. The coefficients come from an ideal-loop search that starts P from the
       worst residue with +-20 mV of comparator offset.
     - The ideal-loop script and the decoder's known bitstreams (``tests/test_decoder.py``).
   * - 11
     - After power-down the CMFB capacitors can sit 0.9 V from their operating level and need more
       refresh clocks than the wake-up time leaves.
     - moderate
     - Power-down clamps keep every CMFB capacitor near its operating voltage, and the reset presets
       the CMFB control nodes.
     - ``wake_up`` row at every corner.
   * - 12
     - The decimator's DOUT is never compared with a transistor frame. If the decimator takes Y one
       clock late, the F count starts with a stale decision and every later bit moves by one place,
       an error of about 15 mV that every bench misses because the benches decode the recorded Y in
       Python.
     - serious
     - Y of clock n is decided at the fall of phi1 and captured, with BITVALID, at the rising CLK
       edge that starts clock n + 1. The decimator must take Y at that edge, run beside the
       sequencer in the frame bench, and fail the bench unless DOUT equals the decoder's value after
       rounding and clipping.
     - ``rtl/decimator.sv`` takes Y at that edge. It runs as XSPICE gates in every frame, wake and
       gain run, and ``scripts/frame_runs.py`` fails the run unless DOUT equals the decoder's code
       and DVALID is high for exactly the clock after the last bit. The logic bench checks DOUT
       against its own reference over 98 frames, and ``bitstream/capture.py``'s tests catch a capture
       on the wrong edge.
   * - 13
     - The wake-up row can pass on the schematic first integrator, although the specification wants
       it with the first integrator extracted, and no configuration checks that layout's DRC and
       LVS.
     - serious
     - The drawn first integrator gets a configuration of kind analog with DRC, LVS and extraction,
       and the wake bench loads that extracted netlist at every corner and fails when it is missing
       or stale.
     - The first integrator is drawn by ``layout/integ1.py`` and signed off by
       ``signoff/integ1.toml`` (DRC, LVS, capacitance extraction and its phase-margin row). Its
       layout key in ``signoff/slice.toml`` makes every slice bench, the wake bench included,
       simulate the merged extraction that ``make extraction`` builds.

Review of the first transistor slice
------------------------------------

The first transistor slice was run whole under the sign-off and read as netlists, and one reviewer
worked the revised plan by hand. The findings below were numbered 12 to 19 in that review. They
are numbered on from the table above.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 14
     - OTA1 carried 25 uA in each folded branch and slewed through most of phi2. The slice decoded
       -0.3 V and +0.3 V with a gain of 1.0185, an error of 1.845 % against the 1 % row.
     - serious
     - OTA1 was re-biased to a 240 uA tail and 110 uA a branch. A charge audit of integrator 1
       compares every transfer with (Cs/Ci)(u - Vref s).
     - ``gain_error`` row at tt. The charge audit (``make audit``, ``scripts/charge_audit.py`` with
       its tests) found 1.5 % more charge on the large steps of the first OTA1 and 0.017 % between
       the two steps after the re-bias.
   * - 15
     - Transmission gates near mid-rail reach several kohm at ss, 1.08 V and -40 C, and the -0.3 V
       conversion decoded 135.8 mV off at ss_cold.
     - serious
     - Every switch is sized from its worst on-resistance at ss_cold over the levels that it
       passes. Zero-sample, reset, DAC and summer switches settle at least 10 time constants.
     - ``doc/switches.rst`` with ``make switches``, the ``conversion`` row at every corner and the
       crossed-corner runs (``doc/crossed_corners.rst``).
   * - 16
     - OTA1's flicker noise entered every transfer with a DC weight of 3.22, and the estimate gave
       232 to 498 uVrms against 60.
     - serious
     - OTA1 is chopped once a clock in phi1 at its input gates, fold nodes and PMOS cascode
       sources. The DC weight of its offset and flicker noise falls to 0.0124.
     - ``noise`` row at every corner at 85 C. The estimator's tests check the chopped weights'
       DC sum of 5402/435120.
   * - 17
     - The estimate counted current noise on the summing nodes, integrated without limit on Ci by
       an integrator held by 1 Gohm, as sampled voltage noise.
     - serious
     - The estimate groups the sources by device and part: OTA1's own devices through the chopped
       weights, currents at the summing nodes through the charge they leave over the frame, and
       the rest through the plain weights.
     - ``tests/test_noise_post.py``: a white density gives its sum of squares, a 1/f density the
       ratio of the chopped and plain weights, a white current its time integral, and a missing
       or garbled spectrum fails.
   * - 18
     - The input sample cannot reach 10 time constants, because the 1 kohm source and the switch
       junctions give a time constant of 3.0 to 3.6 ns at best.
     - moderate
     - The input sample settles at least 7 time constants of its whole RC, and its gates are sized
       near their best width.
     - ``doc/switches.rst`` and the ``conversion`` row at ss_cold.
   * - 19
     - A zero sample at VCMO = VDDA/2 moves the summing nodes' common mode by up to 60 mV over the
       P clocks, because VCMO differs from the reference's common mode at the supply corners.
     - moderate
     - In phi1 of every P clock the two bottom plates are shorted together.
     - The frame bench prints the summing-node common mode at the first F, first P and last P
       transfers (``sum_cm_mv``, ``sum_cm_first_p_mv``, ``sum_cm_last_p_mv``), and the
       ``conversion`` row at ss_cold and ff_hot.
   * - 20
     - The d_cosim co-simulation of the sequencer cannot roll Icarus back after a rejected step, and
       the ff_hot frame was void.
     - serious
     - The sequencer is synthesised from its RTL into XSPICE primitives, which back up with every
       rejected step.
     - ``tests/test_sequencer_netlist.py`` compares the netlist with the RTL clock by clock for
       GAP of 0, 8 and 63, a START in a frame and PD in a frame. The ``conversion`` row at ff_hot.
   * - 21
     - A frame took about 31 CPU minutes, because a transient without a maximum step steps at its
       print step, and the whole sign-off took 314 CPU minutes.
     - serious
     - The frame decks set their largest step on purpose. The 2 ns first chosen let Newton
       attempts at the clock edges fail and run away to NaN, which the kit's PSP model, having no
       voltage limiting, and ngspice's OSDI loader, restarting from the failed iterate, cannot
       recover from. The frames step at most 0.2 ns (0.1 ns before the third round of step
       work, row 23) and go down a ladder of step limits when a run still stops.
     - The run table in the README and the CI time, ``tests/test_frame_runs.py`` for the ladder,
       and every frame row of the sign-off run.
   * - 22
     - The plan's 21-bit decimator words cannot hold D for a frame of all ones or all zeros
       (10878 x 80 + 529396 = 1399636), so the clipped DOUT of a saturated frame would wrap to
       the wrong sign.
     - moderate
     - The third integrator and D keep 22 bits, and the 14-bit scaling is an exact reciprocal
       product (``doc/notes/decimator-word-width.rst``).
     - The logic bench's edge frames at ±0.6 V and its random frames, against a reference from the
       decoder's equations. Every frame run holds DOUT to the decoder's code.

Review of the signed-off slice
------------------------------

The signed-off slice was profiled on 27-clock runs, a 27-clock run at ss_cold was read as
waveforms, and the decimator and decoder were run against an independent ideal loop. One reviewer
then read the revised plan. The findings are numbered on from the tables above.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 30 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 23
     - A frame cost about 31 CPU minutes, because its step was pinned at the 0.1 ns limit almost
       everywhere (19046 accepted points in 27 clocks, 74 % of the CPU in device evaluation), and
       the sign-off took about 650 CPU minutes.
     - serious
     - Short steps only where the switching needs them, truncation error elsewhere, KLU tried. The
       switching windows cover three quarters of every clock at ss_cold and could not be held by a
       bench element without costing more than they saved, and larger uniform limits moved the
       decoded values or lacked a frame that ran through (``doc/notes/slice-simulation-time.rst``).
       The frames first kept the 0.1 ns ladder and factor with KLU. A third round found that
       limits above 0.2 ns, with a tighter truncation tolerance or Gear, cost as much or stopped,
       and moved the frames to a 0.2 ns ladder (0.7 of the CPU side by side on one machine,
       decoded values within 0.16 mV of 0.1 ns), shared frames between benches (13 frame-length
       runs instead of 15) and started them all at once. With the drawn core's phases kept from
       its signal nets, 0.2 ns moves the decoded values by -0.04 mV at tt and +0.09 mV at ss_cold,
       within the 0.1 mV rule, but more frames stop on it than on 0.1 ns, so a fourth rung of
       0.125 ns was added. The budget and the rule on reruns are still missed.
     - Every frame run prints its CPU minutes, attempts and largest accepted step inside the
       switching windows. The README's run table, the CI time, and the ``frame-cpu`` and
       ``frame-step`` rows of ``signoff/pending`` while the budget and the rule on reruns are
       missed.
   * - 24
     - At ss_cold the extracted slice decoded -0.3 V and +0.3 V 9.34 and 9.23 mV off, against 0.37
       to 0.57 mV at the other corners.
     - serious
     - The charge audit on the extraction at ss_cold found the first two F transfers after the
       reset 79 and 39 mV short at V1, because the reset had pulled OTA1's PMOS cascode gate to
       VDDA and it came back only after about 0.4 us. The reset now cuts the cascodes at their
       sources (``doc/notes/integ1-first-transfers-ss-cold.rst``).
     - The project's rows ``conversion_goal`` and ``wake_goal`` (2 mV at every corner) and the
       charge audit run.
   * - 25
     - Windows tied to the CLK edges alone miss recorded runaways: the supply ramp, the drivers'
       latches early in the ramp, an attempt 7.6 ns after an edge at ss_hot and the power-down
       release.
     - serious
     - The switching windows cover the supply ramp, the power-down release and 25 ns after every
       CLK edge (the last switching edge at ss_cold is 14.7 ns after it). Every step inside them is
       bounded by the step limit.
     - The largest accepted step inside the windows, printed by every frame run and by the
       27-clock ``clocks20`` runs at ss_cold and ss_hot. The ladder reruns of the sign-off.
   * - 26
     - Breakpoints do not hold a short step, since ngspice cuts the step to a tenth after each one
       and then lets it double.
     - serious
     - No breakpoint train is used. Bench capacitors whose own truncation error would hold the step
       were tried and rejected (row 23).
     - ``doc/notes/slice-simulation-time.rst``.
   * - 27
     - A sign-off budget of 300 CPU minutes left no room for reruns or for more extracted blocks.
     - serious
     - The sign-off budget stays at 200 CPU minutes, with reruns counted.
     - The README's run table and the CI time.
   * - 28
     - The ss_cold error is an offset, not a gain shift. The premodulator flips only the input, so
       constant charge added after it is not cancelled.
     - moderate
     - The frame benches print the signed error (``signed_error_mv``), the project's row
       ``zero_ss_cold`` runs a 0 V frame at ss_cold, and the charge audit separates the mean error
       per transfer from the part that depends on the step. The audit traced the steady error to
       the phase-1 loads of C1 rising with P1. A C1 that rises with P1D took the offset at tt from
       +1.70 to +0.39 mV, but is not yet in the cells (``doc/notes/integ1-offset-phase1-edge.rst``).
       Split further, the audit put the error in OTA1's chopper turning over together with T1; the
       chopper latch alone on P1D overcorrected the frames to about -2.1 mV at tt, and turning the
       chopper over in the gap before phi1 raised the offset to +2.45 mV. The schematic core then
       audited at -0.05 mV, chopped or not, and the drawn core lost most of its offset when the
       switch phases lost their couplings: its wiring ran phases beside one side of a pair only
       (C2B 11.8 fF to OUTP, 0.2 fF to OUTN). ``layout/integ1.py`` now keeps the phases 3 um from
       the integrator's signal nets (``doc/notes/integ1-layout-phase-coupling.rst``).
     - The ``zero_ss_cold``, ``offset``, ``conversion_goal`` and ``wake_goal`` rows, the charge
       audits of both notes, and the CI run of e7b6fc3.
   * - 29
     - Neither Icarus nor the XSPICE flip-flops model recovery or removal, so a logic bench passes
       with or without a power-down synchroniser.
     - moderate
     - PD reaches the logic through a two-flip-flop synchroniser (``rtl/reset_synchroniser.sv``),
       raw PD is a false path only into its first flip-flop, and the flow bench prints the
       recovery and removal slack of the synchronised clear at both Liberty corners.
     - The flow bench's recovery and removal figures, and the logic bench's structural count of
       clears that do not come from the synchroniser (added to its failures).
   * - 30
     - On a slower 8-core machine the same frames took about 55 CPU minutes instead of 31, and
       three frames' second attempts ran past their bench's 100 minutes.
     - serious
     - Each saving is stated as a ratio to the 0.1 ns control run on the same machine, and the
       budgets are held on the slower machine.
     - The README's run table and the CI time.
   * - 31
     - OTA1's gain boosters sensed the cascode side of its fold chopper, so their flicker noise
       entered unchopped: 69 to 74 uVrms against 60.
     - serious
     - Each booster holds one fold node and reaches its cascode through a booster chopper.
     - ``noise`` row.
