Premodulated incremental delta-sigma slice
==========================================

The slice converts the difference between a CCD pixel's floating level (F) and signal level (S)
into a 14-bit two's complement code. It is built in IHP SG13G2 and runs from 1.2 V. Two slices
interleave at a 100 kHz pixel rate, and each has 20 us per pixel, of which a frame takes 16.2 us
with the default gap.

A frame starts with a reset of the three integrators. During 40 F clocks and 40 S clocks the
premodulator feeds +VF and then -VS into the first integrator, which runs with the comparator and
the 1-bit reference DAC as a first-order loop. Every input sample has the same weight, so the
CCD's reset level cancels. During the following 148 P clocks the input is replaced by a zero
sample, integrators 2 and 3 are released, and a third-order CIFF loop resolves the residue left
on the first integrator. The decimator turns the 228 decisions of the frame into DOUT.

Block diagram
-------------

::

   INP/INN -> premodulator -> Cs -> [OTA1 chopped, Ci] -V1-> Cs2 -> [OTA2] -V2-> Cs2 -> [OTA3] -V3-+
   (+VF, -VS)   F straight, S crossed,       ^ DAC (REFP/REFN through Cs in phi2)                  |
                P bottom plates shorted      |                                                    |
                             passive summer <- a1 V1 + a2 V2 + a3 V3 <----------------------------+
                                  |
                     StrongARM + SR latch -> Y -> sequencer and decimator -> DOUT[13:0], DVALID
   CLK -> clock generator -> switch drivers <- sequencer (frame phases, OTA1 chopper state)
   PD  -> bias (beta multiplier, VCMO = VDDA/2, VCMI) -> OTAs and common-mode feedback

OTA1 is a folded cascode with gain boosting and switched-capacitor common-mode feedback. It is
chopped once a clock in phi1, at its input gates, its fold nodes, the sources of its PMOS
cascodes and its gain boosters' outputs, from a chopper state that the sequencer clears in the
reset of every frame. Each booster holds one fold node and drives, through the booster chopper,
the cascode that its fold node feeds. This lowers the weight of the offset and flicker noise of
the input pair, the sinks, the PMOS current sources and the boosters from 3.22 to 0.0124. The
cascodes, the booster chopper and the bias are outside the chopper, so their offset and flicker
noise keep at least the full weight; the noise estimate counts them so. OTA2 and OTA3 are smaller
copies of the same topology without chopping.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 18 10 60

   * - Port
     - Direction
     - Description
   * - VDDA, VSSA
     - supply
     - Analog supply, 1.08 V to 1.32 V. Bias, OTAs and comparator.
   * - VDDD, VSSD
     - supply
     - Digital supply. Clock generator, switch drivers, sequencer and decimator.
   * - INP, INN
     - input
     - CCD signal after the external gain stage, common mode 0.6 V, F and S each within ±0.3 V
       differential. The benches drive it through 1 kΩ per side.
   * - REFP, REFN
     - input
     - Reference of 0.9 V and 0.3 V (0.6 V differential) from at most 50 Ω per pin. Each pin
       supplies the charge of Cs and of the switch and bottom-plate capacitance at every transfer.
   * - CLK
     - input
     - 14.8 MHz clock (67.6 ns).
   * - PD
     - input
     - Power-down, active high. It stops the clocks, switches the bias off and clears the logic
       at once. The logic's release passes a two-flop synchroniser on CLK, so the logic leaves
       reset at the third rising CLK edge after PD falls (the fourth when PD falls just before
       an edge) and ignores START until then.
   * - START
     - input
     - Starts a frame at the next rising CLK edge. It is ignored while a frame runs.
   * - GAP[5:0]
     - input
     - Idle clocks between the F and S windows, 0 to 63. Hold it static during a frame.
   * - Y
     - output
     - Decision of clock n, valid from the fall of phi1 in clock n to the next decision.
   * - BITVALID
     - output
     - High for each of the 228 clocks whose Y belongs to the frame. Y and BITVALID are taken at the
       rising CLK edge that starts clock n + 1.
   * - DOUT[13:0]
     - output
     - Two's complement code of the last frame. It holds until the next DVALID and is cleared by PD.
   * - DVALID
     - output
     - High for the one clock after the frame's last bit, while DOUT carries the new code.

Frame timing
------------

Raise START for one clock. The frame begins at the next rising CLK edge.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12

   * - Step
     - Clocks
     - Time
   * - Reset and settle
     - 3
     - 0.20 us
   * - F window
     - 40
     - 2.70 us
   * - Gap (GAP, default 8)
     - 0 to 63
     - 0.54 us
   * - S window
     - 40
     - 2.70 us
   * - P, residue
     - 148
     - 10.0 us
   * - Output (DVALID)
     - 1
     - 0.07 us

The pixel's F level must be present at INP/INN from the first F clock to the end of the F window,
and its S level through the S window. A new START is taken from the clock after DVALID, so frames
can follow each other with one idle clock. After PD is released, wait 2 us before the first
START, which gives the bias and the common-mode feedback time to settle (see the wake-up curve
below). A PD pulse during a frame abandons it, and no DVALID follows.

Transfer function
-----------------

With s = 2Y - 1, S1 is the sum of s over the 80 input clocks and T3 is the sum over the P clocks
m = 0 to 147 of (147 - m)(146 - m)/2 s[m]. The last two P decisions carry no weight. Then

   D = 10878 S1 + T3,  VF - VS = 0.6 V D / 435120,  DOUT = round(8192 D / 435120)

with DOUT clipped to -8192 and +8191, rounded half up. Full scale is ±0.6 V and one LSB is
73.24 uV. The capacitor ratios set the loop's stability and swing, but they do not enter D, so the
gain is set by the shared sampling capacitor and the reference alone. The decimator
(``rtl/decimator.sv``) keeps an equal-weight up/down count over the input clocks and a cascade of
three integrators over the P clocks, and scales D by an exact reciprocal product. The Python
decoder (``python3 -m bitstream.decoder BITSFILE``) gives the same code and the unclipped value.

Results
-------

"CI run of 3c1cb1d" is the complete ``bash .ci/run`` on a fresh clone of commit 3c1cb1d, which
ended SIGNOFF PASS for the slice and the drawn first integrator in 45.7 minutes on 8 cores. Its
slice rows ran on the drawn first integrator's merged extraction with every other block as its
schematic, and its frames stepped at most 0.2 ns. On the cells before the booster chopper
(CI run of e7b6fc3) 0.2 ns moved the decoded values against 0.1 ns frames by no more than 0.1 mV
(-0.04 mV at tt, +0.09 mV at ss_cold) (``doc/notes/integ1-layout-phase-coupling.rst``), and on
the present cells by -0.03 mV at tt and -0.04 mV at ss_cold, beside the CI run of 9322fb1 (the
same on the last commit that changes more than the documents, which repeated the sign-off table
line for line in 58.7 minutes). The model bench takes OTA1's and OTA2's DC gain
and output limits from clocked ramps of their schematics (73.97 dB and 0.85 V, 45.82 dB and 0.95 V
at tt) and the comparator's offset from its staircase bench, runs a +0.3 V transistor frame on the
extracted core, and runs the model in Icarus at +0.3 V and over 61 inputs. Noise figures are
estimates from .noise, because ngspice has no periodic noise analysis. Errors are signed: decoded
minus applied VF - VS.

.. list-table::
   :header-rows: 1
   :widths: 22 14 24 12 12 20

   * - Row
     - Limit
     - Figure
     - Corner
     - Source
     - Run
   * - Gain error
     - 1 %
     - 0.121 %
     - tt
     - extracted
     - CI run of 3c1cb1d
   * - Offset (0 V input)
     - 5 mV
     - +0.48 mV
     - tt
     - extracted
     - CI run of 3c1cb1d
   * - Reset level (VF = VS = ±0.3 V)
     - 2 mV
     - +0.52 mV, +0.46 mV
     - tt
     - extracted
     - CI run of 3c1cb1d
   * - Conversion error at -0.3 V
     - 16 mV
     - +0.82, -0.25, +0.75, +1.27 mV
     - tt, ss_cold, ss_hot, ff_hot
     - extracted
     - CI run of 3c1cb1d
   * - Conversion 2 us after PD release, +0.3 V
     - 16 mV
     - +0.10, +1.64, +0.38, -0.29 mV
     - tt, ss_cold, ss_hot, ff_hot
     - extracted
     - CI run of 3c1cb1d
   * - Analog power
     - 1.5 mW
     - 1.039 mW
     - tt
     - extracted
     - CI run of 3c1cb1d
   * - Analog power-down current
     - 1 uA
     - 0.497 uA
     - ff_hot
     - schematic
     - CI run of 3c1cb1d
   * - OTA1 DC gain, 30 mismatch samples
     - 60 dB
     - 68.38 dB lowest
     - ss_cold
     - schematic
     - CI run of 3c1cb1d
   * - OTA1 gain over 0.8 V peak to peak, 30 samples
     - 54 dB
     - 66.63 dB lowest
     - ss_cold
     - schematic
     - CI run of 3c1cb1d
   * - Input-referred noise at 85 C
     - 60 uVrms (stretch 40)
     - 43.2 to 47.5 uVrms from 1 Hz
     - every corner
     - extracted, estimate on each corner's Cs
     - CI run of 3c1cb1d
   * - Phase margin, integrators 1 to 3
     - 60 deg
     - 94.60, 93.73, 93.57 deg lowest
     - every corner
     - extracted (integrator 1)
     - CI run of 3c1cb1d
   * - CMFB phase margin, integrators 1 to 3
     - 45 deg
     - 126.53, 100.30, 100.51 deg lowest
     - every corner
     - extracted (integrator 1)
     - CI run of 3c1cb1d
   * - Bias start-up after PD release
     - 2 us
     - 0.106 us slowest
     - ss_hot
     - schematic
     - CI run of 3c1cb1d
   * - Model against transistors, +0.3 V
     - 0.5 %
     - 0.035 % (299.99 against 300.10 mV)
     - tt
     - model and extracted
     - CI run of 3c1cb1d
   * - INL over ±0.3 V (stretch)
     - 100 ppm
     - 28.19 ppm of the 1.2 V span
     - tt
     - model
     - CI run of 3c1cb1d
   * - Logic bench failures, unknown outputs after reset
     - 0, 0
     - 0 of 125740 checks over 98 frames, 0
     - none
     - RTL in Icarus
     - CI run of 3c1cb1d
   * - Routing violations, setup and hold slack
     - 0, 0 ns
     - 0 violations; setup 18.96 ns and hold 0.25 ns (slow), setup 19.70 ns and hold 0.10 ns (fast); recovery 33.31 and removal 0.83 ns (slow), 33.59 and 0.33 ns (fast)
     - slow and fast Liberty, 5 % derate
     - OpenROAD flow
     - CI run of 3c1cb1d

Every corner decodes -0.29 to +1.64 mV off, within the project's 2 mV goals. Before OTA1's gain
boosters came inside its chopper it was 0.4 to 1.6 mV high (CI run of e7b6fc3), and with the
drawn core's earlier wiring 1.2 to 2.5 mV: the router had run switch phases beside one side of a
differential pair only (C2B 11.8 fF to OUTP and 0.2 fF to OUTN), and an edge coupled into one side
is a charge of one sign every clock, which the premodulator does not cancel. The schematic core
audits at -0.05 mV. The layout script now keeps every phase 3 um from the integrator's signal nets
(``doc/notes/integ1-layout-phase-coupling.rst``), which also took the gain error from 0.2225 % to
0.103 % (0.121 % now). In the earlier sign-off run of commit b199521 the conversion at ss_cold was 9.34 mV off,
from the first two F transfers after the reset; the reset now cuts OTA1's PMOS cascodes at their
sources. Noise meets its row at every corner, with OTA1's cascodes, booster chopper and bias
counted outside its chopper (11.3 to 13.0 uVrms of it), but misses the 40 uVrms stretch row.

Curves
------

.. figure:: model_inl.png

   Decoded error of the loop model over VF - VS of -0.3 V to +0.3 V in 121 steps, with the block
   figures that the model bench measured at tt. The error stays within the quantization residual
   of the incremental loop (about 23 uV a step from the third integrator's final state).
   Generated by ``make plots``.

.. figure:: noise_weights.png

   Weight of an error on the first integrator at each transfer of a frame with GAP = 8. Every
   source outside OTA1's chopper enters with w_k. The offset and noise of the devices that the
   chopper reaches (the input pair, the sinks, the PMOS current sources and the gain boosters)
   enter with c_k w_k, whose sum is 0.0124, so their flicker noise is shaped away; OTA1's
   cascodes, booster chopper and bias enter with w_k. Generated by ``make plots``.

.. figure:: wake_up.png

   Wake-up at tt: the references and the first integrator's CMFB control after PD is released,
   and the first clocks of a +0.3 V frame that starts 2 us later (``benches/wake_start.sp``,
   the opening 2.7 us of the wake bench). Generated by ``make plots``.

.. figure:: integ1_layout.png

   The drawn first integrator: OTA1 with its chopper and CMFB, the premodulator, the sampling, DAC
   and reset switches, and the common-centroid Cs and Ci array with dummies. Generated by
   ``make plots`` from ``layout/integ1.py``.

Area
----

The drawn first integrator measures 152.0 um by 328.9 um (50011 um2). The rest of the slice is not
drawn. Its cap_cmim adds up to 12265 um2, 8800 um2 of it the bias decoupling, and twice that again
for devices and wiring gives about 25000 um2, so the slice is estimated at about 73000 um2. The
logic's standard cells take 51522 um2 in the OpenROAD flow (``build/run/flow``), placed at 34 %
utilisation. Most of it is the decimator's constant products (the input weight and the reciprocal
that scales D to 14 bits).

Open items
----------

These rows are still on the pending list of the sign-off:

- A transistor frame steps at most 0.2 ns and factors with KLU: 16.5 CPU minutes at tt in the CI
  run of 3c1cb1d, and about 35 on the slower 8-core machine; beside the CI run of 9322fb1 a 0.2 ns
  frame took about 0.70 (tt) and 0.75 (ss_cold) of a 0.1 ns one. The sign-off took 321 CPU minutes. That
  is above the budget of 12 CPU minutes a frame at tt and 200 for the sign-off.
- 0.2 ns moves the decoded values by at most 0.04 mV against 0.1 ns (0.09 mV on the cells before
  the booster chopper), but more frames stop on it and go down the ladder than did at 0.1 ns (three of
  14): four of 13 in the CI run of e7b6fc3 and six of 13 in the CI run of 3c1cb1d.
- The noise estimate of 43.2 to 47.5 uVrms misses the 40 uVrms stretch row. OTA1's devices inside
  its chopper give 35.0 to 38.3 uVrms of it, mostly white noise, and the sampling term 20.2 to
  22.3 uVrms.
