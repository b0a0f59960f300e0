# Premodulated incremental delta-sigma slice

This IP is one slice of an X-ray CCD readout chip in IHP SG13G2 at 1.2 V. It turns the difference
between a pixel's floating level (F) and signal level (S) into a 14-bit code. Cross-coupled
premodulator switches feed 40 F samples with weight +1 and 40 S samples with weight -1 into a
first-order loop of the first integrator, the comparator and the reference DAC, so every sample
carries the same weight and the CCD's reset level cancels. Integrators 2 and 3 stay in reset during
these 80 clocks. The third-order CIFF loop then resolves the first integrator's residue over 148
clocks with a zero input. Two slices interleave at a 100 kHz pixel rate; this is one of them.

```
 INP/INN -> premodulator -> Cs -> [OTA1 chopped, Ci] -V1-> Cs2 -> [OTA2] -V2-> Cs2 -> [OTA3] -V3-+
  (+VF, -VS)    F straight, S crossed,       ^ DAC (REFP/REFN via Cs in phi2)                   |
                P bottom plates shorted      |                                                  |
                              passive summer <- a1 V1 + a2 V2 + a3 V3 <------------------------+
                                   |
                      StrongARM + SR latch -> Y -> sequencer and decimator -> DOUT[13:0], DVALID
 CLK -> clock generator -> drivers <- sequencer (RTL synthesised to XSPICE gates), chopper state
 PD  -> bias (beta multiplier, start-up, VCMO = VDDA/2, VCMI, VCMC) -> OTAs, CMFB
```

Every analog block is a transistor-level SPICE subcircuit on the kit's sg13_lv devices, cap_cmim and
rppd, one block a file under `cells/`. `cells/slice.spice` only wires them. The first integrator
(`cells/integ1.spice`: OTA1 with its chopper and CMFB, the premodulator, sampling, DAC and reset
switches, Cs and Ci) is the drawn core. `layout/integ1.py` places the kit's PCells for it and routes
it, keeping the switch phases away from the integrator's signal nets, and `signoff/integ1.toml`
signs it off on its extracted netlist. `make extraction` merges the extraction's fingers back into
the schematic's devices (`scripts/merge_extraction.py`), and every slice bench loads that netlist in
place of the core's schematic. OTA1 is chopped once a clock in phi1 at its input gates, fold nodes,
PMOS cascode sources and gain-booster outputs, from a chopper state that the sequencer clears in the
reset of every frame; each booster holds one fold node. The sequencer and the decimator are
synthesisable SystemVerilog (`rtl/sequencer.sv`, `rtl/decimator.sv`, with `rtl/control.sv` as their
common top). Yosys maps each to gates and flops, and `scripts/logic_netlist.py` writes them as
XSPICE primitives (`benches/include/sequencer.spice` and `benches/include/decimator.spice`,
generated and committed), which run event-driven inside the transistor benches. Every frame run
fails unless the decimator's DOUT equals the Python decoder's code from the same bits. PD reaches
the flops of both through one two-flop synchroniser (`rtl/reset_synchroniser.sv`, placed in the
sequencer), which clears them at once and releases them at the second rising CLK edge after PD
falls, so CLKEN returns two clocks later than with PD alone. Its output is the digital node
`seq_clear` of the sequencer's netlist, which the decimator's netlist reads, so a deck that includes
`decimator.spice` must include `sequencer.spice` too. Icarus and the XSPICE flops have no recovery
or removal window, so the release is timed in the flow bench, and the logic bench checks in the
XSPICE netlists that every other flop is cleared from `seq_clear`. `model/loop_model.sv` is the
real-number model of the loop, driven by the same RTL in Icarus, and `flow/` runs the kit's stock
OpenROAD flow on the logic. `doc/datasheet.rst` is the user guide.

## Results

Each figure names the run that made it. "CI run of 3c1cb1d" is `bash .ci/run` on a fresh clone of
commit 3c1cb1d (shared/ beside it without write bits, an empty HOME, CI=true) on an 8-core machine,
with nothing else running. Both configurations ended SIGNOFF PASS, the slice with 26 of 26 spec
items and every planted fault caught, in 2740 s (45.7 minutes) and 329 CPU minutes. The tables below
give its figures. "CI run of 9322fb1" is the final run, the same on the last commit that changes
more than docs and `signoff/pending`, with two 0.1 ns control frames beside it for its first 52
minutes: it ended SIGNOFF PASS with the same sign-off table line for line in 3519 s (58.7 minutes)
and 384 CPU minutes. Its frames step at most 0.2 ns (`frame-step` in `signoff/pending`). Earlier
runs that the tables and notes name: "CI run of e7b6fc3", the same on the cells before OTA1's gain
boosters came inside its chopper, which ended SIGNOFF PASS in 3867 s (64.4 minutes) and 400 CPU
minutes on a day when the machine ran slower, and "CI run of f23eaaa", which repeated its sign-off
table in 3686 s (61.4 minutes); "CI run of 2b1560a", the same on an 8-core 2.0 GHz machine with the
drawn core's earlier wiring, which ended SIGNOFF PASS in 5081 s (84.7 minutes) and 606 CPU minutes;
"CI run of 27433cf", the same on the commit before the frames' step and sharing changed, whose slice
configuration did not finish; "CI run of d02232b", on a commit whose drivers raised C1 with P1D,
which ended SIGNOFF FAIL for the slice because four frame runs could not finish their reruns in time
(that change was taken back out); and "CI run of 7a6f576" and "CI run of 5544af3", on the cells of
2b1560a on the machine of the CI run of e7b6fc3, which reproduced every figure of the CI run of
2b1560a to the printed digit in 2166 s (36.1 minutes, 264 CPU minutes) and 2598 s (43.3 minutes,
with two 0.1 ns control frames beside it).

The frames gave these signed errors (decoded minus applied VF - VS) on the drawn core's extraction.
With OTA1's gain boosters inside its chopper (`doc/notes/ota1-booster-chopper.rst`) every frame
decodes -0.29 to +1.64 mV off. On the earlier wiring every corner decoded 1.2 to 2.5 mV high, a
steady error of every transfer that the premodulator does not cancel. Charge audits of copies of the
cells found it in the wiring, not the circuit: the schematic core audits at -0.05 mV at tt and 0 V
against +1.51 mV on the drawn core, and the drawn core loses most of it when the switch phases lose
their couplings to its signal nets. The router had run phases beside one side of a pair only (C2B
11.8 fF to OUTP and 0.2 fF to OUTN). `layout/integ1.py` now keeps every phase 3 um from the
integrator's signal nets, and in the CI run of e7b6fc3 every frame decoded 0.4 to 1.6 mV high,
within the project's 2 mV goals (`doc/notes/integ1-layout-phase-coupling.rst`; the earlier attempts
at the chopper's timing are in `doc/notes/integ1-offset-phase1-edge.rst`). The gain error fell from
0.2225 % to 0.103 % with it.

| Frame | Corner | Signed error (CI run of 3c1cb1d) | Boosters outside the chopper (CI run of e7b6fc3) | Earlier wiring (CI run of 2b1560a) | Power (CI run of 3c1cb1d) | CPU, attempts (CI run of 3c1cb1d) |
|---|---|---|---|---|---|---|
| -0.3 V conversion | tt | +0.82 mV | +1.03 mV | +2.45 mV | 1.039 mW | 16.5 min, 1 (its gain twin shared it) |
| -0.3 V conversion | ss_cold | -0.25 mV | +0.53 mV | +2.10 mV | 0.519 mW | 17.2 min, 1 |
| -0.3 V conversion | ss_hot | +0.75 mV | +0.70 mV | +1.21 mV | 0.843 mW | 16.2 min, 1 |
| -0.3 V conversion | ff_hot | +1.27 mV | +1.13 mV | +2.07 mV | 1.772 mW | 16.3 min, 1 |
| +0.3 V wake, 2 us after release | tt | +0.10 mV | +0.42 mV | +1.12 mV | | 27.3 min, 2 (the first stopped at 9.76 us) |
| +0.3 V wake | ss_cold | +1.64 mV | +1.56 mV | +2.13 mV | | 17.8 min, 1 |
| +0.3 V wake | ss_hot | +0.38 mV | +0.52 mV | +0.49 mV | | 16.9 min, 1 |
| +0.3 V wake | ff_hot | -0.29 mV | +0.58 mV | +0.42 mV | | 17.0 min, 1 |
| 0 V (offset) | tt | +0.48 mV | +0.76 mV | +1.70 mV | | 24.8 min, 2 (the first stopped at 7.47 us) |
| 0 V (project's goal) | ss_cold | +0.75 mV | +1.03 mV | +2.35 mV | | 24.0 min, 2 (the first stopped at 6.05 us) |
| VF = VS = -0.3 V (reset level) | tt | +0.52 mV | +0.79 mV | +1.72 mV | | 26.7 min, 2 (the first stopped at 10.31 us) |
| VF = VS = +0.3 V (reset level) | tt | +0.46 mV | +0.73 mV | +1.85 mV | | 22.3 min, 2 (the first stopped at 4.02 us) |
| +0.3 V (gain and model benches) | tt | +0.10 mV | +0.42 mV | +1.12 mV | | 25.6 min, 2 (the first stopped at 8.68 us; the model bench shared it) |

| Row | Limit | Figure | Corner | Run | State |
|---|---|---|---|---|---|
| gain_error | at most 1 % | 0.121 % (-299.18 and +300.10 mV decoded) | tt | CI run of 3c1cb1d | met |
| offset | at most 5 mV | 0.48 mV | tt | CI run of 3c1cb1d | met |
| reset_level | at most 2 mV | 0.52 and 0.46 mV at a common level of -0.3 and +0.3 V | tt | CI run of 3c1cb1d | met |
| conversion | at most 16 mV | -0.25 (ss_cold) to +1.27 mV (ff_hot), 0.82 at tt | every corner | CI run of 3c1cb1d | met |
| wake_up | at most 16 mV | -0.29 (ff_hot) to +1.64 mV (ss_cold), 0.10 at tt | every corner | CI run of 3c1cb1d | met |
| conversion_goal, wake_goal, zero_ss_cold (the project's own) | at most 2 mV | 1.27, 1.64 and 0.75 mV at worst | every corner, ss_cold | CI run of 3c1cb1d | met |
| power | at most 1.5 mW | 1.039 mW | tt | CI run of 3c1cb1d | met |
| power_down_current | at most 1 uA | 0.497 uA | ff_hot | CI run of 3c1cb1d | met |
| ota1_gain | at least 60 dB | 68.38 dB, lowest of 30 mismatch samples (highest 73.48) | ss_cold | CI run of 3c1cb1d | met |
| ota1_gain_swing | at least 54 dB | 66.63 dB, lowest of 30 mismatch samples | ss_cold | CI run of 3c1cb1d | met |
| noise | at most 60 uVrms | 43.2 to 47.5 uVrms, highest at ff_hot (estimate from .noise from 1 Hz, sampling term on each corner's Cs, 1.355 to 1.655 pF; OTA1's devices outside its chopper 11.3 to 13.0 uVrms of it) | every corner, 85 C | CI run of 3c1cb1d | met |
| noise_stretch | at most 40 uVrms | as above | every corner, 85 C | CI run of 3c1cb1d | stretch, missed |
| integ1_phase_margin (drawn core alone) | at least 60 deg | 94.77 deg lowest (ff_hot), 98.62 highest | every corner | CI run of 3c1cb1d, `signoff/integ1.toml` | met |
| integ1/2/3 phase margin | at least 60 deg | 94.60, 93.73, 93.57 deg lowest | every corner | CI run of 3c1cb1d | met |
| integ1/2/3 CMFB phase margin | at least 45 deg | 126.53, 100.30, 100.51 deg lowest | every corner | CI run of 3c1cb1d | met |
| bias_start, bias_ramp | at most 2 us, at least 0.95 | 0.106 us slowest (ss_hot), 1.00 | every corner | CI run of 3c1cb1d | met |
| integ1 DRC, LVS | zero errors, match | zero errors, match; area 50011 um2 (152.0 um by 328.9 um) | | CI run of 3c1cb1d, `signoff/integ1.toml` | met |
| model_agreement | at most 0.5 % | 0.035 % (model 299.99 mV against transistors 300.10 mV at +0.3 V) | tt | CI run of 3c1cb1d | met |
| inl (stretch) | at most 100 ppm of full scale | 28.19 ppm over 61 inputs (model) | tt | CI run of 3c1cb1d | stretch, met |
| logic_bench, logic_reset | 0 failures, 0 unknown outputs | 0 failures in 125740 checks over 98 frames, 0 unknown outputs; 0 unsynchronised clears and 0 other loads of raw PD among the flops of the XSPICE netlists | none | CI run of 3c1cb1d | met |
| route_violations, slack rows | 0 violations, slack at least 0 | 0 violations; setup 18.96 and hold 0.25 ns (slow), setup 19.70 and hold 0.10 ns (fast); recovery 33.31 and removal 0.83 ns (slow), recovery 33.59 and removal 0.33 ns (fast) from the synchronised clear | slow and fast Liberty, 5 % derate | CI run of 3c1cb1d | met |

With the earlier wiring the offset took up most of the margin of the reset_level row and part of
the model agreement (0.374 %; the model has no offset and decodes +0.3 V as 299.99 mV), and the
gain error had grown from 0.0175 % in the earlier sign-off run of b199521 to 0.2225 %. The layout
that keeps the phases from the signal nets took the gain error to 0.103 % as well; what is left
of it was not traced. With the booster chopper the gain error reads 0.121 % and the model
agreement 0.035 % (CI run of 3c1cb1d).

The decoded values of the frames are the unclipped VF - VS from `bitstream/decoder.py`. The noise
figure is an estimate: ngspice has no periodic noise analysis, so the bench takes the .noise of the
first integrator held in its transfer phase, groups the sources by device and part, and carries the
OTA1 devices that its chopper reaches (input pair, sinks, PMOS tops, gain boosters and chopper
switches) through the chopped weights, currents at the summing nodes through the charge they leave
on Ci over the frame, and the rest, OTA1's cascodes, booster chopper and bias included, through the
plain weights (`scripts/noise_post.py`). Below 100 kHz it reads OTA1's noise at the summing nodes,
whose voltage sets the charge that a transfer takes. The bench reads the corner's Cs from a lone MIM
capacitor of Cs's size in its AC pass, and the estimate takes it for the sampling term and the
referral. `doc/notes/` explains each design failure and each open row.

### Frame transients

A frame bench (`scripts/frame_bench.py`, also used by the gain and model benches) writes the frame
deck around the sign-off's netlist and runs it with a largest step of 0.2 ns, factoring with KLU.
With the 2 ns first chosen, Newton attempts at the clock edges failed often, and now and then one
ran away to NaN, which ended the transient with "timestep too small ... cause unrecorded". The kit's
PSP 103.6 has no voltage limiting, and ngspice's OSDI loader restarts a rejected step from the
failed iterate, so one runaway attempt poisons every later one
(`doc/notes/frame-timestep-too-small.rst`). A short step makes such attempts rare but does not
remove them, so a run that still stops goes again with the next step limit of a fixed ladder (0.2,
0.16, 0.25 and 0.125 ns). Every frame run prints its attempts, its CPU minutes, whether another
bench of the same sign-off made it (`shared`), and the largest accepted step inside the switching
windows (the supply ramp, 150 ns after the power-down release and 25 ns after every CLK edge). On
the earlier wiring a frame at 0.2 ns cost 0.71 of one at 0.1 ns at tt and 0.69 at ss_cold, run side
by side on one machine, and moved the decoded values by +0.16 mV at tt and -0.06 mV at ss_cold
against it (at 0.08 ns the same tt frame decoded 0.24 mV away from 0.1 ns, `build/exp`). With the
phases kept from the signal nets, 0.2 ns took 0.73 (tt) and 0.75 (ss_cold) of 0.1 ns control frames
run beside it (`/work/ctl3`, outside the repository) and moved the decoded values by only 0.04 mV
(tt, lower) and 0.09 mV (ss_cold, higher), within the 0.1 mV that a change of step control may move
them. But four of the 13 frame-length runs of the CI run of e7b6fc3 stopped on the 0.2 ns rung, more
than the 0.1 ns control's three of 14, and with the booster chopper six of the 13 of the CI run of
3c1cb1d stopped there, each running through on the second rung (`frame-step` in `signoff/pending`).
On the booster chopper's cells 0.2 ns moved the decoded values against 0.1 ns control frames
by -0.03 mV at tt and -0.04 mV at ss_cold (-0.3 V, `/work/ctl4`). The sign-off uses it anyway,
because at 0.1 ns
the slice's sign-off needs about 1000 CPU minutes on the 8-core machine of the CI run of 27433cf and
cannot finish in CI's 120 minutes. Short steps held only inside switching windows, and larger limits
with a tighter truncation tolerance or Gear integration, cost as much or stopped
(`doc/notes/slice-simulation-time.rst`). The gain bench shares its -0.3 V frame with the frame bench
and its +0.3 V frame with the model bench: the bench that asks first runs the frame, and the other
reads copies of its files. The sign-off thus holds 13 frame-length runs, and `.ci/run` lets it start
them all at once. Each frame's ngspice runs at niceness 10 (`scripts/frame_runs.py`), so the flow
bench and the other short benches get the cores first: in the CI run on landing of 3f0e3ea, with
every run at one priority, the flow bench had not finished after its 40 minutes. The charge audit
shows that the gain error's first cause is gone: the transfers of the re-biased OTA1 differ by 0.017
% between the large and the small bottom-plate step, against 1.5 % and 0.2 % on the first OTA1
(`doc/notes/slice-gain-error.rst`).

### Other results

| Item | Figure | Run |
|---|---|---|
| switch table, worst row at ss_cold | input sample 7.3 time constants of its whole path against 7 (27.5 ns of phase over 3.79 ns), after its gates were moved to turn on with phi1 and the phase-2 feedback delay was shortened; every other switch 11 or more | `make switches` (`build/run/switches_table`), `doc/switches.rst` |
| crossed corners | every block's shortest bench at five crossings; misses listed with their reasons | `make crossed`, `doc/crossed_corners.rst` |
| planted faults | drain vias on the first finger only (layout, caught by LVS) and bias divider enabled by PDB (circuit, caught by the power_down_current row), both caught in the sign-off run of b199521 and the CI run of 2b1560a; OTA1's PMOS cascodes biased from vbp (circuit, aimed at the ota1_gain row: on a patched copy the model bench's OTA1 ramp reads 55.02 dB at tt instead of 73.86 dB, and a 2-sample `ota1_dc` run at ss_cold misses the row with 55.62 dB) and the decimator's rounding term dropped (logic, 47 of 98 frames fail in the logic bench on a patched copy, `build/run/fault_rounding`) | see the run column of each |
| area | drawn first integrator 50011 um2 from LVS (48361 um2 before the booster chopper, 48114 um2 before its phases were kept from its signal nets). The rest is not drawn: its cap_cmim adds up to 12265 um2 (8800 um2 of it the bias decoupling), and an estimate of twice that for devices and wiring gives about 25000 um2, so about 73000 um2 for the analog slice. The logic (sequencer and decimator) takes 51522 um2 of standard cells, placed at 34 % utilisation | CI runs of 3c1cb1d (the drawn core) and 2b1560a; the estimate is summed from the cells' capacitor sizes; the logic's area from `build/run/flow` |

### Run table

| Run | Corner | Simulated time | CPU |
|---|---|---|---|
| a -0.3 V frame on the drawn core, 0.1 ns largest step, first attempt (sign-off run of b199521, a faster machine) | tt | 17.4 us | about 31 min |
| the same frame on the schematic core, 0.1 ns (`build/run/f01m`) | tt | 17.4 us | about 25 min |
| the same frame on the schematic core with the first slice's control, `tran 0.2n` (run by hand from the deck of `build/run/f01m`) | tt | 17.4 us | 17.3 min, -299.90 mV against -299.85 mV at 0.1 ns |
| a frame on the 0.08 ns rung of the ladder (sign-off run of b199521, the reset-level frames) | tt | 17.4 us | about 40 min |
| a +0.3 V frame with the decimator in XSPICE gates, first attempt (`build/run/dec_frame_tt`, `signoff sim ... frame --corner tt`) | tt | 17.4 us | 32.5 min, decoded 300.46 mV, DOUT 4102 from both the decimator and the decoder |
| model bench (`build/run/model_tt`, `signoff sim ... model --corner tt`): its frame, the three block benches and the model | tt | 17.4 us and the block ramps | about 35 min, of it about 32 in the frame's first attempt |
| logic bench (`build/run/logic`): the clear check, 98 frames in Icarus and the reset test | none | | about 2.2 s |
| flow bench (`build/run/flow`): OpenROAD flow on 2 threads and timing at both corners | none | | 1208 s of wall time, 30.6 CPU minutes of user time in the flow's steps, with other simulations sharing the 8 cores |
| whole CI (`bash .ci/run` of 3e0cc84, 8 cores) | all | | 5210 s of wall time, about 570 CPU minutes |
| whole CI (`bash .ci/run` of b199521, 8 cores, a faster machine), the sign-off run of b199521 | all | | 6063 s of wall time; about 650 CPU minutes, estimated as the run of 3e0cc84 plus the model and flow benches and the two new faults' runs (the whole CPU time was not measured) |
| a -0.3 V frame on the drawn core, 0.1 ns with KLU, first attempt (CI run of 27433cf, on a slower machine) | ss_cold, ss_hot, ff_hot | 17.4 us | 63.0, 61.9 and 62.0 min, with about ten simulations sharing 8 cores |
| the same frame on the old cells, 0.1 ns with KLU (`build/step/r_W_tt_m03`, the same machine) | tt | 17.4 us | 86 min with about ten simulations sharing 8 cores, decoded -299.43 mV as in the sign-off run of b199521 |
| 27-clock runs side by side on the present cells: 0.1 ns with Sparse against 0.125 ns with KLU (`build/step/r_R01sp`, `r_R0125klu`) | ss_cold | 1.8 us | 463 s against 369 s, 0.80 |
| 27-clock `clocks20` runs at 0.125 ns with KLU (`build/run/c27_ss_cold`, `c27_ss_hot`) | ss_cold, ss_hot | 1.8 us | 308 and 306 s, largest accepted step inside the switching windows 0.125 ns at both |
| drawn core's sign-off (CI run of 27433cf) | every corner | | 428 s of wall time, 912 s user and 8 s system CPU |
| whole CI (CI run of 27433cf, 8 cores) | all | | did not finish: the slice's frames at tt went down the ladder past their bench's 100 minutes |
| whole frames at 0.08, 0.15 and 0.2 ns against the 0.1 ns frames of the CI run of 27433cf (`build/exp`, the same machine, six to eight runs at a time) | tt, ss_cold | 17.4 us | 0.2 ns: 34.7 min at tt and 36.2 min at ss_cold, 361176 Newton iterations against 525237 at 0.1 ns; 0.15 ns: 40.5 min; 0.08 ns: 55.5 min |
| a frame at 0.2 ns with KLU, first attempt (CI run of 2b1560a, 13 frame-length runs and the short benches sharing 8 cores) | tt, ss_cold | 17.4 us | 35.2 min at tt (-0.3 V) and 36.7 min at ss_cold, 0.56 and 0.58 of the 0.1 ns frames of the CI run of 27433cf on this machine (62.5 and 63.0 min); the control did not run in the same run |
| slice sign-off (CI run of 2b1560a) | every corner | | 5014 s of wall time, 591 user and 2 system CPU minutes, with 13 frame-length runs (two of them on their second attempt) |
| drawn core's sign-off (CI run of 2b1560a) | every corner | | 678 s of wall time, 729 s user and 4 s system CPU, beside the slice's |
| whole CI (CI run of 2b1560a, 8 cores) | all | | 5081 s of wall time (84.7 minutes); 604 user and 2.4 system CPU minutes in the steps it waited for, of them 52 s in `make test` |
| a frame at 0.2 ns with KLU, first attempt, with C1 rising on P1D (CI run of d02232b, 13 frame-length runs and the short benches sharing 8 cores) | tt | 17.4 us | 41.8 to 42.3 min at tt, 0.67 of the 0.1 ns frame of the CI run of 27433cf on this machine (62.5 min; no control ran in the same run), 41.4 min at ss_hot (-0.3 V), 43.3 and 44.2 min for the wake frames at ss_hot and ff_hot; six of the 13 frame-length runs stopped on the 0.2 ns rung, four of them after 12 us |
| slice sign-off (CI run of d02232b) | every corner | | 6929 s of wall time, 698 user and 3 system CPU minutes; SIGNOFF FAIL: the ss_cold and ff_hot conversions and the tt and ss_cold wake frames had not finished their second or third attempts after their benches' 110 minutes |
| drawn core's sign-off (CI run of d02232b) | every corner | | 884 s of wall time, 966 s user and 8 s system CPU, SIGNOFF PASS |
| whole CI (CI run of d02232b, 8 cores) | all | | 7008 s of wall time (116.8 minutes), exit status 1; 715 user and 2.9 system CPU minutes in the steps it waited for |
| whole CI on landing, on the cells of 3d1a8fa (the present cells), as the issue tracker reports it | all | | passed in 5713 s of wall time; its CPU time is not on record here |
| whole CI on landing of 3f0e3ea (the present cells), as the issue tracker reports it | all | | failed after 6162 s of wall time, with 716 user and 2.4 system CPU minutes: the slice passed 21 of 26 spec items, and the five rows of the flow bench got no value, because the flow had not finished after its 40 minutes with every frame at the same priority |
| flow bench run by hand (`build/flow`), beside three charge-audit runs | none | | 412 s of wall time, 10.6 user CPU minutes |
| a frame at 0.2 ns with KLU, first attempt, niced (CI run of 7a6f576, 13 frame-length runs and the short benches sharing 8 cores of a faster machine) | tt, ss_cold | 17.4 us | 15.1 to 15.3 min at tt and 15.6 to 15.7 min at ss_cold; 206 CPU minutes for the 13 frame-length runs with both second attempts |
| the +0.3 V reset-level frame at tt and the -0.3 V conversion at ss_cold, from the decks of the CI run of 7a6f576, each at 0.1 and 0.2 ns, the four side by side on the same machine (`/work/ctl`, outside the repository) | tt, ss_cold | 17.4 us | 0.2 ns: 14.1 min at tt and 14.3 min at ss_cold; 0.1 ns: 19.9 and 20.9 min; so 0.71 and 0.69 of the control, with 361176 against 525237 and 374013 against 531555 Newton iterations. Decoded +1.8505 against +1.6906 mV at tt and -297.8958 against -297.8406 mV at ss_cold, the figures of the CI runs of 2b1560a and 27433cf to the digit |
| flow bench (CI run of 7a6f576) | none | | the flow finished in 425 s of wall time, with the frames niced beside it |
| slice sign-off (CI run of 7a6f576) | every corner | | 2131 s of wall time, 255 user and 1.1 system CPU minutes, SIGNOFF PASS |
| drawn core's sign-off (CI run of 7a6f576) | every corner | | 227 s of wall time, 403 s user and 3 s system CPU, SIGNOFF PASS |
| whole CI (CI run of 7a6f576, 8 cores of a faster machine) | all | | 2166 s of wall time (36.1 minutes), exit status 0; 262.5 user and 1.2 system CPU minutes in the steps it waited for, of them 27 s in `make test` |
| a frame at 0.2 ns with KLU, first attempt, niced (CI run of 5544af3: 13 frame-length runs, the short benches and two control frames sharing the 8 cores of the machine of the CI run of 7a6f576) | tt, ss_cold | 17.4 us | 16.7 to 17.0 min at tt and 17.2 to 17.7 min at ss_cold; the ff_hot conversion and wake frames 19.2 and 20.9 min over both attempts |
| 0.1 ns control frames, run from the decks of the CI run of 3d986ec at niceness 10 beside the CI run of 5544af3 (`/work/ctl2`, outside the repository) | tt, ss_cold | 17.4 us | 24.3 min for the +0.3 V reset-level frame at tt and 24.2 min for the -0.3 V conversion at ss_cold, so the run's 0.2 ns frames took 0.69 (16.7 min) and 0.71 (17.2 min) of the control; decoded +1.6906 and -297.8406 mV, against +1.8505 and -297.8958 mV at 0.2 ns |
| slice sign-off (CI run of 5544af3) | every corner | | 2565 s of wall time, 277 user and 1.1 system CPU minutes, SIGNOFF PASS |
| whole CI (CI run of 5544af3) | all | | 2598 s of wall time (43.3 minutes) with the two control frames beside it, exit status 0; 283.8 user and 1.2 system CPU minutes in the steps it waited for |
| whole CI (CI run of 3d986ec, the same machine as the CI run of 7a6f576) | all | | 2132 s of wall time (35.5 minutes), exit status 0; 260.0 user and 1.1 system CPU minutes in the steps it waited for; slice sign-off 2104 s and 254 user CPU minutes, drawn core's 211 s and 371 s user CPU |
| the 13 frame-length runs of the chopper turned over in the gap before phi1 (`/work/wt/K`, `build/q_*`, as for the row below) | tt | 17.4 us | 16.3 to 16.6 CPU minutes a frame at tt that ran through; three of the 13 stopped (`doc/notes/integ1-offset-phase1-edge.rst`) |
| the 13 frame-length runs of the chopper-latch change (`/work/wt/J`, `build/q_*`, one bench at one corner a run, all at once on the 8 cores of this round's machine) | tt | 17.4 us | 14.7 to 15.0 CPU minutes a frame at tt that ran through, about 0.42 of a frame's CPU in the CI run of 2b1560a on another machine; six of the 13 stopped (`doc/notes/integ1-offset-phase1-edge.rst`) |
| charge audits at tt and 0 V, 112 clocks, 0.1 ns (`make audit` in work trees outside the repository, `doc/notes/integ1-layout-phase-coupling.rst`) | tt | 7.6 us | about 11 minutes of wall time each with up to eight runs sharing the 8 cores |
| whole frames on the new wiring, 0.2 ns ladder, run one bench at one corner a run (`/work/wt/X`, `build/fr`), and 0.1 ns control frames beside them (`/work/ctl3`) | tt, ss_cold | 17.4 us | 0.2 ns: 20.7 min at tt (+0.3 V common) and 20.55 min at ss_cold (-0.3 V); 0.1 ns: 28.5 and 27.4 min, 528585 and 532387 Newton iterations against 366617 and 376296 |
| a frame's first attempt at 0.2 ns (CI run of e7b6fc3, 13 frame-length runs and the short benches sharing 8 cores, a 0.1 ns control frame beside them for the first half hour) | tt, ss_cold | 17.4 us | 20.8 to 22.0 min at tt, 21.2 to 21.9 min at ss_cold; four of the 13 runs stopped on the first rung, 7 reruns in all |
| slice sign-off (CI run of e7b6fc3) | every corner | | 3833 s of wall time, 391 user and 1.6 system CPU minutes; the ff_hot wake frame's rerun after its stop at 17.47 us set its length |
| drawn core's sign-off (CI run of e7b6fc3) | every corner | | 272 s of wall time, 470 s user and 3 s system CPU, beside the slice's |
| whole CI (CI run of e7b6fc3, 8 cores) | all | | 3867 s of wall time (64.4 minutes); 400 user and 1.7 system CPU minutes, of them 26 s in `make test` |
| a frame's first attempt at 0.2 ns (CI run of f23eaaa, the final complete run, nothing else running) | tt, ss_cold | 17.4 us | 20.0 to 20.8 min at tt, 20.5 and 21.0 min at ss_cold; the +0.3 V common frame at tt (20.0 min) took 0.70, and the -0.3 V conversion at ss_cold (20.5 min) 0.75, of the 0.1 ns control frames of the same decks (28.5 and 27.4 min, run by hand on this machine beside the runs of `/work/wt/X` and of the CI run of e7b6fc3, not in this run) |
| slice sign-off (CI run of f23eaaa, nothing else running) | every corner | | 3659 s of wall time, 375 user and 1.4 system CPU minutes; the same frames, stops and decoded values as the CI run of e7b6fc3, the ff_hot wake frame again last |
| whole CI (CI run of f23eaaa, 8 cores) | all | | 3686 s of wall time (61.4 minutes), exit status 0; 382 user and 1.5 system CPU minutes, of them 23 s in `make test` |
| hand runs on the booster chopper's cells, one bench at one corner a run, several at once on the 8 cores (`/tmp/runs`, outside the repository) | tt, ss_cold, ff_hot | 17.4 us | frames 14.1 to 15.9 min a first attempt that ran through; the 0 V frame at tt stopped at 7.47 us and took 22.3 min over two attempts; the noise bench about 45 s a corner |
| a frame's first attempt at 0.2 ns (CI run of 3c1cb1d, 13 frame-length runs and the short benches sharing 8 cores, nothing else running) | tt, ss_cold | 17.4 us | 16.5 min at tt, 17.2 and 17.8 min at ss_cold, 16.2 to 17.0 min at ss_hot and ff_hot; six of the 13 runs stopped on the first rung after 3.9 to 9.7 min, one rerun each at 0.16 ns |
| slice sign-off (CI run of 3c1cb1d) | every corner | | 2712 s of wall time, 321 user and 1.1 system CPU minutes |
| drawn core's sign-off (CI run of 3c1cb1d) | every corner | | 249 s of wall time, 440 s user and 3 s system CPU, beside the slice's |
| whole CI (CI run of 3c1cb1d, 8 cores) | all | | 2740 s of wall time (45.7 minutes), exit status 0; 329 user and 1.3 system CPU minutes in the steps it waited for, of them 23 s in `make test` |
| a frame's first attempt at 0.2 ns (CI run of 9322fb1, the final run, 13 frame-length runs and the short benches sharing 8 cores with two 0.1 ns control frames for its first 52 minutes) | tt, ss_cold | 17.4 us | 19.7 min for the -0.3 V conversion at tt (365357 Newton iterations) and 20.9 min at ss_cold (379947); about 0.70 and 0.75 of 0.1 ns control frames of the same decks run beside them (`/work/ctl4`, outside the repository), about 28.3 and 27.7 min (read by ps at 51 of their 52 wall minutes as 27.4 and 26.3 min; 525805 and 528539 Newton iterations). The controls decoded -299.15 and -300.21 mV, against -299.18 and -300.25 mV at 0.2 ns |
| slice sign-off (CI run of 9322fb1) | every corner | | 3478 s of wall time, 376 user and 1.4 system CPU minutes; the same six frame-length runs stopped at the same times as in the CI run of 3c1cb1d |
| whole CI (CI run of 9322fb1, 8 cores, the final run) | all | | 3519 s of wall time (58.7 minutes), exit status 0, inside CI's 120 minutes; 384 user and 1.5 system CPU minutes in the steps it waited for, of them 32 s in `make test` |

The frame CPU times are the ngspice processes' own, as each frame run prints them. In the CI run
of 2b1560a 11 of the 13 frame-length runs went through on their first attempt; the ff_hot
conversion stopped at 0.78 us and the ff_hot wake frame at 1.72 us, and each went through on its
second attempt (0.16 ns). The gain bench read its -0.3 V frame from the frame bench and the model
bench its +0.3 V frame from the gain bench. With 24 runs allowed at once, every frame-length run
started within the first minutes of the sign-off, and the last one ended about 80 minutes into it. On that machine a frame costs about three times the plan's 12 CPU minutes, and the sign-off about three
times its 200 CPU minutes (pending row `frame-cpu`), so the sign-off fits CI's 120 minutes only on
8 cores, with about 35 minutes to spare. It fits only while few frames stop: in the CI run of
d02232b four late stops pushed second and third attempts past the frame benches' 110 minutes. On
the faster machine of the CI run of 7a6f576 the same frames took 15.1 to 18.6 CPU minutes and the
slice's sign-off 255 CPU minutes, still over the budgets of 12 and 200, and the whole CI 36.1
minutes; the budgets are held on the slower machine. In the CI run of e7b6fc3 on that machine,
which ran slower that day (a 0.1 ns frame took 28.5 CPU minutes against 19.9 the day before), a
frame's first attempt took 20.8 to 22.0 CPU minutes, four frame-length runs needed 7 reruns, the
slice's sign-off took 391 CPU minutes and the whole CI 64.4 minutes; the ff_hot wake frame, whose
first attempt stopped at 17.47 us, ended last, about 62 minutes into the sign-off. In the CI run of
3c1cb1d, with the booster chopper and nothing else running, a frame's first attempt took 16.2 to
17.8 CPU minutes, six runs needed one rerun each, the slice's sign-off took 321 CPU minutes and the
whole CI 45.7 minutes, still over both budgets.

## Running it

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with XSPICE, Icarus Verilog, Yosys with
read_slang, KLayout with its Python module, OpenROAD with the OpenROAD flow scripts under
`FLOW_HOME`, Python 3 with numpy, matplotlib and pytest, and `signoff`, the project's sign-off
tool. Only a run whose last line reads
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on the pending list
(`signoff/pending`).

| Command | What it does |
|---|---|
| `make conversion` | one -0.3 V conversion of the whole slice at the typical corner |
| `make test` | the Python and logic tests (the command that CI runs) |
| `make signoff` | `signoff run signoff/slice.toml`, every row at every corner |
| `make sim BENCH=loop CORNER=ss_cold` | one bench at one corner |
| `make layout` | draws the first integrator into `build/layout/integ1.gds` |
| `make extraction` | extracts the drawn core and merges its fingers into `build/extracted/integ1_merged.spice`, which the slice benches load |
| `make integ1` | `signoff run signoff/integ1.toml`: DRC, LVS, extraction and the drawn core's row |
| `make audit DIFF=0.3` | the charge audit of the first integrator over a frame's input windows |
| `make switches` | the switch table at ss_cold and tt, written to `doc/switches.rst` |
| `make crossed` | each block's shortest bench at the crossed corners (by hand, not in CI) |
| `make model` | the model bench at tt: block figures, a +0.3 V transistor frame and the model in Icarus |
| `make logic` | the self-checking logic bench and the reset test in Icarus |
| `make flow` | the stock OpenROAD flow on the sequencer and decimator, with timing at the slow and fast corners |
| `make plots` | the datasheet's curves under `doc/` |
| `make sequencer-netlist`, `make decimator-netlist` | renew `benches/include/sequencer.spice` or `decimator.spice` from the RTL |

CI (`.ci/run`) installs the Python packages, checks the committed logic netlists against the
RTL, runs `make test`, draws and extracts the first integrator, runs `signoff run` on every
configuration in `signoff/` side by side, prints `signoff/pending`, and ends with the wall and CPU
time of each step.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | 1.2 V analog supply (1.08 V to 1.32 V): bias, OTAs, comparator |
| VDDD, VSSD | supply | 1.2 V digital supply: clock generator, switch drivers, sequencer, decimator |
| INP, INN | input | CCD signal, common mode 0.6 V, F and S within +-0.3 V differential |
| REFP, REFN | input | 0.9 V and 0.3 V, from a source of at most 50 ohm per pin |
| CLK | input | 14.8 MHz clock |
| PD | input | power-down, active high; clears the logic at once, which leaves reset at the third rising CLK edge after PD falls (the fourth when PD falls just before an edge) |
| START | input | starts a frame at the next rising CLK edge |
| GAP[5:0] | input | idle clocks between the F and S windows (static) |
| Y | output | decision of clock n, valid from the fall of phi1 in clock n to the next one |
| BITVALID | output | high while Y belongs to the frame; Y and BITVALID are captured at the rising CLK edge that starts clock n + 1 |
| DOUT[13:0] | output | two's complement code of the last frame, held until the next DVALID and cleared by PD |
| DVALID | output | high for the one clock after the frame's last bit |

## Decoding

A frame gives 228 valid bits: 40 F, 40 S and 148 P. With s = 2Y - 1, S1 is the sum of s over the
80 input clocks and T3 the sum over P clocks m = 0 to 147 of (147 - m)(146 - m)/2 s[m]. Then
D = 10878 S1 + T3, the unclipped VF - VS = 0.6 V D / 435120, and DOUT = round(D 8192 / 435120)
clipped to -8192 and +8191 (full scale +-0.6 V, one LSB 73.24 uV). The benches judge the unclipped
value. `python3 -m bitstream.decoder BITSFILE` decodes a bit file, and `python3 -m bitstream.ideal_loop`
reruns the coefficient search (see `doc/coefficients.rst`).

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the slice top |
| `rtl/` | the sequencer with its PD synchroniser, the decimator and their common top |
| `model/` | the real-number loop model, its testbench and runner |
| `logic/` | the self-checking logic bench, the reset test and their command bench |
| `flow/` | the OpenROAD flow script, its configuration and the flow bench |
| `layout/` | the first-integrator layout script and its picture script |
| `benches/` | ngspice decks of the sign-off benches |
| `scripts/` | post scripts, the frame, gain and model command benches, the logic netlist writer and the plot script |
| `bitstream/` | ideal loop, capture and decoder in Python |
| `tests/` | pytest tests; `tests/cases/` holds generated test inputs, `tests/faults/` the planted faults |
| `signoff/` | the sign-off configurations of the slice and the drawn first integrator, their locked limits and the pending list |
| `doc/` | datasheet and its curves, design review, coefficients and notes on design failures |
