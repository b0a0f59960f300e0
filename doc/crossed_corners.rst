Crossed corners
===============

The slice is signed off at four locked corners: tt at 1.2 V and 27 C, ss at 1.08 V and -40 C
with resistors, capacitors and HBTs at wcs (ss_cold), ss at 1.08 V and 85 C at wcs (ss_hot), and
ff at 1.32 V and 85 C at bcs (ff_hot). The specification lets the supply run from 1.08 to 1.32 V
and the temperature from -40 to 85 C, so process, supply and temperature can also meet in
combinations that no locked corner covers. Each block's shortest bench was run once at five of
these crossings. The runs are not part of CI, and they change no locked corner or limit.

Crossings
---------

Every crossing sets the digital supply ``vddd`` to the analog supply.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices
     - Supply
     - Temperature
     - Resistors and capacitors
     - HBT
   * - ss_cold_1v32
     - ss
     - 1.32 V
     - -40 C
     - wcs
     - wcs
   * - ff_hot_1v08
     - ff
     - 1.08 V
     - 85 C
     - bcs
     - bcs
   * - ff_cold
     - ff
     - 1.32 V
     - -40 C
     - bcs
     - bcs
   * - ss_cold_rc_bcs
     - ss
     - 1.08 V
     - -40 C
     - bcs
     - wcs
   * - ff_hot_rc_wcs
     - ff
     - 1.32 V
     - 85 C
     - wcs
     - bcs

Running the set
---------------

``benches/crossed.toml`` includes the sign-off configuration and adds the five crossings and
three benches that have no row: the comparator (``benches/comparator.sp``), the clock generator
(``benches/clockgen.sp``) and a 27-clock run of the whole slice (``benches/clocks20.sp``), which
exercises the switch drivers and the summer. ``make -j2 crossed`` runs every bench at every
crossing, one ngspice thread a run, and leaves each run in ``build/run/crossed_CROSSING_BENCH``.
You start it by hand, and CI never runs it. To run one bench at one crossing, type for example::

   signoff sim benches/crossed.toml loop -j 1 --corner ff_cold --out build/run/crossed_ff_cold_loop

The OTA1 gain bench runs two mismatch samples with the fixed seeds of signoff. The noise bench
runs at 85 C by its row, so at a cold crossing it keeps the crossing's devices, supply, resistors
and capacitors and moves to 85 C. At ff_cold this is exactly the locked ff_hot corner, so that run
was left out. The frame, gain and wake benches take about 25 minutes of CPU each and were not run
at any crossing.

Criteria for benches without a row
----------------------------------

The comparator passes when all eight alternating 1 mV decisions have the right sign. The clock
generator passes when both gaps between phi1 and phi2 are at least 3 ns, the margin that its
delays were sized for (see the note "Clock generator non-overlap gap"). The slice run passes when
the drivers deliver 23 comparator clocks and 20 F samples after the frame start, the fall of T1
leads the rise of T2 and the fall of SF in every clock, and no decision is left undecided half a
clock after the comparator is clocked. Because SF and SFB turn on with phi1, the run also prints
the shortest lead from the fall of T2 or of the DAC switch to the first of SF and SFB turning on
(``sf_lead_ns``) and the shortest clear from the last of them turning off to the next rise of T2
or of the DAC switch (``sf_clear_ns``), and both must be positive. The runs listed below predate
these two figures. The number of ones and the summer's gain from V1 to the
comparator input are listed for comparison with tt.

Results
-------

The runs were made on 2026-12-20 from the working tree on top of commit 432916e, and later
df824b3. The first integrator, summer, CMFB and sequencer files changed while the set ran, so the
power-down and 20-clock runs do not all share one netlist. The bias, comparator and clock
generator cells did not change. The first integrator was drawn during the set, and the sign-off
configuration then took it from its layout. The noise runs and the 20-clock runs at the crossings
therefore simulate the first integrator extracted by Magic (capacitance only), apart from the
runs marked as schematic. The 20-clock run at tt, the loop runs and the power-down runs use its
schematic. Every other block is a
schematic. The CPU time is that of the whole ``signoff sim`` command, with both mismatch samples
for the OTA1 gain bench.

.. list-table::
   :header-rows: 1
   :widths: 12 16 40 22 12 8

   * - Bench
     - Crossing
     - Figures
     - Limit
     - Result
     - CPU (s)
   * - bias_start
     - ss_cold_1v32
     - settle 0.068 us, ramp ratio 1.00
     - at most 2 us, at least 0.95
     - pass
     - 6
   * - bias_start
     - ff_hot_1v08
     - settle 0.078 us, ramp ratio 1.00
     - at most 2 us, at least 0.95
     - pass
     - 6
   * - bias_start
     - ff_cold
     - settle 0.059 us, ramp ratio 1.00
     - at most 2 us, at least 0.95
     - pass
     - 6
   * - bias_start
     - ss_cold_rc_bcs
     - settle 0.092 us, ramp ratio 1.00
     - at most 2 us, at least 0.95
     - pass
     - 6
   * - bias_start
     - ff_hot_rc_wcs
     - settle 0.070 us, ramp ratio 1.00
     - at most 2 us, at least 0.95
     - pass
     - 6
   * - loop
     - ss_cold_1v32
     - phase margins 100.5, 93.2, 93.1 deg, CMFB 140.5, 100.7, 100.9 deg
     - at least 60 deg, CMFB at least 45 deg
     - pass
     - 63
   * - loop
     - ff_hot_1v08
     - phase margins 94.7, 94.4, 94.2 deg, CMFB 131.9, 105.0, 105.2 deg
     - at least 60 deg, CMFB at least 45 deg
     - pass
     - 45
   * - loop
     - ff_cold
     - phase margins 92.8, 93.9, 93.7 deg, CMFB 151.3, 106.0, 106.2 deg
     - at least 60 deg, CMFB at least 45 deg
     - pass
     - 72
   * - loop
     - ss_cold_rc_bcs
     - phase margins 93.4, 99.7, 99.8 deg, CMFB 126.5, 104.7, 105.2 deg
     - at least 60 deg, CMFB at least 45 deg
     - pass
     - 67
   * - loop
     - ff_hot_rc_wcs
     - phase margins 93.7, 93.5, 93.3 deg, CMFB 121.8, 101.5, 101.7 deg
     - at least 60 deg, CMFB at least 45 deg
     - pass
     - 66
   * - ota1_dc
     - ss_cold_1v32
     - gain 44.72 and 75.17 dB, over the swing 32.66 and 74.15 dB
     - at least 60 dB, over the swing at least 54 dB
     - miss (sample 1)
     - 166
   * - ota1_dc
     - ff_hot_1v08
     - gain 69.75 and 70.03 dB, over the swing 52.51 and 52.57 dB
     - at least 60 dB, over the swing at least 54 dB
     - miss (swing)
     - 162
   * - ota1_dc
     - ff_cold
     - gain 74.95 and 75.30 dB, over the swing 71.66 and 73.62 dB
     - at least 60 dB, over the swing at least 54 dB
     - pass
     - 170
   * - ota1_dc
     - ss_cold_rc_bcs
     - gain 68.59 and 69.96 dB, over the swing 66.65 and 68.04 dB
     - at least 60 dB, over the swing at least 54 dB
     - pass
     - 151
   * - ota1_dc
     - ff_hot_rc_wcs
     - gain 74.30 and 74.56 dB, over the swing 65.56 and 66.35 dB
     - at least 60 dB, over the swing at least 54 dB
     - pass
     - 171
   * - comparator
     - tt
     - decision 0.46 ns, sign errors 0, offset -0.5 mV
     - no row
     - pass
     - 57
   * - comparator
     - ss_cold_1v32
     - decision 0.47 ns, sign errors 0, offset -0.5 mV
     - no row
     - pass
     - 56
   * - comparator
     - ff_hot_1v08
     - decision 0.44 ns, sign errors 0, offset -0.5 mV
     - no row
     - pass
     - 58
   * - comparator
     - ff_cold
     - decision 0.28 ns, sign errors 0, offset +0.5 mV
     - no row
     - pass
     - 56
   * - comparator
     - ss_cold_rc_bcs
     - decision 1.01 ns, sign errors 0, offset -0.5 mV
     - no row
     - pass
     - 54
   * - comparator
     - ff_hot_rc_wcs
     - decision 0.29 ns, sign errors 0, offset -0.5 mV
     - no row
     - pass
     - 53
   * - clockgen
     - tt
     - gaps 4.89 and 4.89 ns, delayed-phase gap 3.26 ns, delay 1.63 ns
     - no row
     - pass
     - 15
   * - clockgen
     - ss_cold_1v32
     - gaps 5.69 and 5.69 ns, delayed-phase gap 3.77 ns, delay 1.92 ns
     - no row
     - pass
     - 16
   * - clockgen
     - ff_hot_1v08
     - gaps 4.14 and 4.14 ns, delayed-phase gap 2.78 ns, delay 1.36 ns
     - no row
     - pass
     - 15
   * - clockgen
     - ff_cold
     - gaps 3.74 and 3.74 ns, delayed-phase gap 2.52 ns, delay 1.22 ns
     - no row
     - pass
     - 15
   * - clockgen
     - ss_cold_rc_bcs
     - gaps 5.31 and 5.31 ns, delayed-phase gap 3.44 ns, delay 1.86 ns
     - no row
     - pass
     - 15
   * - clockgen
     - ff_hot_rc_wcs
     - gaps 5.32 and 5.32 ns, delayed-phase gap 3.63 ns, delay 1.70 ns
     - no row
     - pass
     - 17
   * - power_down
     - ss_cold (locked)
     - no operating point, run stopped before the transient
     - at most 1 uA
     - miss (bench)
     - 46
   * - power_down
     - ss_cold_1v32
     - no operating point, run stopped before the transient
     - at most 1 uA
     - miss (bench)
     - 32
   * - power_down
     - ff_hot_1v08
     - 0.457 uA
     - at most 1 uA
     - pass
     - 209
   * - power_down
     - ff_cold
     - 0.0061 uA
     - at most 1 uA
     - pass
     - 239
   * - power_down
     - ss_cold_rc_bcs
     - no operating point, run stopped before the transient
     - at most 1 uA
     - miss (bench)
     - 35
   * - power_down
     - ff_hot_rc_wcs
     - 0.495 uA
     - at most 1 uA
     - pass
     - 215
   * - noise
     - ss_cold_1v32 at 85 C, first integrator from its schematic
     - 48.3 uVrms (estimate from .noise)
     - at most 60 uVrms
     - met
     - 58
   * - noise
     - ff_hot_1v08, first integrator from its schematic
     - 52.7 uVrms (estimate from .noise)
     - at most 60 uVrms
     - met
     - 51
   * - noise
     - ss_cold_rc_bcs at 85 C, first integrator from its schematic
     - 53.6 uVrms (estimate from .noise)
     - at most 60 uVrms
     - met
     - 63
   * - noise
     - ff_hot_rc_wcs, first integrator from its schematic
     - 48.3 uVrms (estimate from .noise)
     - at most 60 uVrms
     - met
     - 80
   * - noise
     - ss_cold_1v32 at 85 C, first integrator extracted
     - 167.7 uVrms (estimate from .noise), OTA1 read as 0 uVrms
     - at most 60 uVrms
     - estimate not valid
     - 797
   * - noise
     - ff_hot_1v08, first integrator extracted
     - 348.1 uVrms (estimate from .noise), OTA1 read as 0 uVrms
     - at most 60 uVrms
     - estimate not valid
     - 897
   * - noise
     - ff_cold at 85 C
     - not run, the same corner as ff_hot
     - at most 60 uVrms
     - not run
     - 
   * - clocks20
     - tt
     - 23 clocks, 20 F samples, T1 to T2 gap 4.53 ns, SF lag 2.66 ns, 12 ones in 19 decisions, summer gain 0.479, 0.969 mW
     - no row
     - pass
     - 188
   * - clocks20
     - ss_cold_1v32
     - stopped at 1.453 us with timestep too small, after 17 clocks, 15 F samples, gap 5.10 ns, SF lag 2.87 ns, 8 ones in 14 decisions, summer gain 0.481
     - no row
     - miss (no convergence)
     - 476
   * - clocks20
     - ss_cold_1v32, 0.1 ns largest step, merged extraction of the first integrator
     - 23 clocks, 20 F samples, gap 5.61 ns, SF lag 2.64 ns, 12 ones in 19 decisions, summer gain 0.481, 0.743 mW
     - no row
     - pass
     - 257 (wall, beside a CI run)
   * - clocks20
     - ss_cold_1v32, first integrator from its schematic (``--schematic``)
     - stopped at 0.479 us with timestep too small, 5.6 ns after a rising CLK edge, before the first F sample
     - no row
     - miss (no convergence)
     - 53
   * - clocks20
     - ff_hot_1v08
     - 23 clocks, 20 F samples, gap 3.72 ns, SF lag 2.36 ns, 12 ones in 19 decisions, summer gain 0.478, 1.167 mW
     - no row
     - pass
     - 456
   * - clocks20
     - ff_cold
     - 23 clocks, 20 F samples, gap 3.41 ns, SF lag 1.88 ns, 12 ones in 19 decisions, summer gain 0.478, 1.147 mW
     - no row
     - pass
     - 610
   * - clocks20
     - ss_cold_rc_bcs
     - 23 clocks, 20 F samples, gap 4.67 ns, SF lag 3.47 ns, 12 ones in 19 decisions, summer gain 0.480, 0.563 mW
     - no row
     - pass
     - 444
   * - clocks20
     - ff_hot_rc_wcs
     - 23 clocks, 20 F samples, gap 4.62 ns, SF lag 2.34 ns, 12 ones in 19 decisions, summer gain 0.481, 1.386 mW
     - no row
     - pass
     - 543

Failures
--------

No cell was changed. Each failure below lies in a bench or its script, in OTA1, or in the known
convergence problem of the whole-slice runs, and each stays a miss until its own fix lands.

The power-down bench finds no operating point at any slow corner at -40 C, including the locked
ss_cold, so it is a fault of the bench and not of the crossing. A copy of the bench that ramps the
supplies and PD from zero and starts under uic read 0.010 uA at ss_cold_1v32 (run
crossed_debug/uic_ss_cold_1v32, 199 s of CPU). The note "Power-down bench at slow and cold
corners" gives the cause and the change the bench needs.

OTA1 misses the gain rows at two crossings. At ss_cold_1v32 one of the two mismatch samples rings
slowly through its OUTN gain booster, and at ff_hot_1v08 both samples lose the swing gain for lack
of headroom in the output branches. The note "OTA1 gain at crossed corners" has the figures.

The 27-clock slice run at ss_cold_1v32 stopped at 1.453 us with "timestep too small", during a
falling CLK edge at 0.92 V. This is the failure that the note "Frame stops with timestep too
small" describes: a Newton attempt that runs away to NaN in the kit's PSP model. With the frame
benches' largest step of 0.1 ns the same bench ran through (run
crossed_ss_cold_1v32_clocks20, after the first integrator's extraction was merged), so this miss
is closed. Up to that point the drivers, summer and
comparator worked: 17 comparator clocks and 15 F samples ran with positive gaps, and no decision
was left undecided. A second run that saved more nodes (run crossed_debug/c20probe_ss_cold_1v32)
stopped at the same time point, with no node out of range. The same bench with the first
integrator from its schematic (run crossed_ss_cold_1v32_clocks20_schematic) stopped earlier, at
0.479 us, 5.6 ns after a rising CLK edge. The extracted layout is therefore not the cause, and the
point of failure moves with the time points, as the note describes.

The first noise runs at ss_cold_1v32 and ff_hot_1v08 read 168 and 348 uVrms (runs
crossed_ss_cold_1v32_noise and crossed_ff_hot_1v08_noise), but neither is a valid estimate. They
took the first integrator from its extracted netlist, whose devices carry flat names (X0, X1 and
so on). The noise estimate finds OTA1's devices by their hierarchical name to apply the chopper,
so it printed 0 uVrms for OTA1 and counted all of OTA1's noise, flicker included, as unchopped
noise in the rest of the circuit. The runs took 13 to 15 minutes of CPU each, against about a
minute on the schematic. Rerun with ``--schematic`` (runs crossed_CROSSING_noise_schematic), the
four crossings read 48.3 to 53.6 uVrms and meet the row, though not the stretch row of 40 uVrms.
``make crossed`` therefore runs the noise bench on the schematic. Every noise figure is an
estimate from .noise.

Not run
-------

The frame, gain and wake benches were not run at any crossing. The noise bench was not run at
ff_cold, because that run is the locked ff_hot corner. No locked corner was rerun apart from the
tt runs of the comparator, the clock generator and the slice, and the ss_cold run of the
power-down bench.
