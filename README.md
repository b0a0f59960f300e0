# Premodulated incremental delta-sigma slice

This IP is one slice of an X-ray CCD readout chip in IHP SG13G2 at 1.2 V. It turns the difference
between a pixel's floating level (F) and signal level (S) into a 14-bit code. Cross-coupled
premodulator switches feed 40 F samples with weight +1 and 40 S samples with weight -1 into a
first-order loop of the first integrator, the comparator and the reference DAC, so every sample
carries the same weight and the CCD's reset level cancels. Integrators 2 and 3 stay in reset during
these 80 clocks. The third-order CIFF loop then resolves the first integrator's residue over 148
clocks with a zero input. Two slices interleave at a 100 kHz pixel rate; this is one of them.

```
 INP/INN -> premodulator -> Cs -> [OTA1, Ci] -V1-> Cs2 -> [OTA2] -V2-> Cs2 -> [OTA3] -V3-+
  (+VF, -VS)    F straight, S crossed,     ^ DAC (REFP/REFN via Cs in phi2)             |
                P both plates to VCMO      |                                            |
                              passive summer <- a1 V1 + a2 V2 + a3 V3 <------------------+
                                   |
                      StrongARM + SR latch -> Y -> sequencer, decoder
 CLK -> clock generator -> drivers <- sequencer (RTL through d_cosim)
 PD  -> bias (beta multiplier, start-up, VCMO = VDDA/2, VCMI, VCMC) -> OTAs, CMFB
```

Every analog block is a transistor-level SPICE subcircuit on the kit's sg13_lv devices, cap_cmim
and rppd, one block a file under `cells/`. `cells/slice.spice` only wires them. The sequencer is
synthesisable SystemVerilog (`rtl/sequencer.sv`) and runs inside the transistor benches through
ngspice's d_cosim with Icarus Verilog.

## Results

The figures below come from the sign-off run of commit daa322c (`bash .ci/run` on a fresh clone,
report in `build/signoff/slice/report.json`) unless the row names another run. Every figure is
from the schematic netlists; nothing is drawn or extracted yet. A row marked open stands on the
pending list with its reason.

| Row | Limit | Figure | Corner | State |
|---|---|---|---|---|
| gain_error | at most 1 % | 1.845 % (-305.50 and +305.57 mV) | tt | open |
| offset | at most 5 mV | 0.003 mV | tt | met |
| reset_level | at most 2 mV | 0.81 mV (-0.3 V), 0.65 mV (+0.3 V) | tt | met |
| conversion | at most 16 mV | 5.50 mV tt, 25.0 mV ss_hot, 135.8 mV ss_cold, ff_hot void | every corner | open |
| wake_up | at most 16 mV | not run: the first integrator is not drawn | every corner | open |
| power | at most 1.5 mW | 0.489 mW | tt | met |
| power_down_current | at most 1 uA | 0.309 uA | ff_hot | met |
| ota1_gain | at least 60 dB | 62.98 dB, lowest of 30 mismatch samples | ss_cold | met |
| ota1_gain_swing | at least 54 dB | 62.33 dB, lowest of 30 mismatch samples | ss_cold | met |
| noise | at most 60 uVrms | 232 to 498 uVrms (estimate from .noise) | every corner, 85 C | open |
| integ1/2/3 phase margin | at least 60 deg | 96.2, 95.5, 95.3 deg (lowest) | every corner | met |
| integ1/2/3 CMFB phase margin | at least 45 deg | 93.8, 102.6, 102.9 deg (lowest) | every corner | met |
| bias_start | at most 2 us | 0.106 us (slowest) | every corner | met |
| bias_ramp | at least 0.95 | 1.00 | every corner | met |
| model, INL, logic and flow rows | | not built yet | | open |

The decoded values of the frames are the unclipped VF - VS from `model/decoder.py`. The noise
figure is an estimate: ngspice has no periodic noise analysis, so the bench takes the .noise of
the first integrator held in its transfer phase and carries it through the frame weights
(`scripts/noise_post.py`). `doc/notes/` explains each open failure.

### Run table

| Run | Corner | Simulated time | CPU |
|---|---|---|---|
| 20 F clocks of the whole slice, 27 clocks in all (`benches/clocks20.sp`) | tt | 1.82 us | 3.3 min |
| the same | ss_cold | 1.82 us | 3.4 min |
| one frame (`benches/frame.sp`, 257 clocks) | tt | 17.4 us | about 31.5 min |
| the same | ss_cold | 17.4 us | about 32.5 min |
| gain bench, two frames side by side | tt | 2 x 17.4 us | about 31.3 min each, 35.5 min of wall time |
| whole CI (`bash .ci/run`, 8 cores) | all | | 40.3 min of wall time (2417 s), 314 CPU minutes |

The 20-clock runs were made on the cells of commit 412dec6 before the bench list was fixed; the other rows come
from the sign-off run of commit daa322c, whose frame CPU times were read from the process table
near the end of each run. A frame costs about 7 s of CPU a clock, four times the plan's budget of
8 minutes a frame. The nine frame-length simulations of a full sign-off (seven frames and the gain
bench's two) share the 8 cores and take about 36 minutes of wall time, so CI takes 40 minutes
instead of the 30 it aims at.

## Running it

You need the IHP SG13G2 kit under `PDK_ROOT`, ngspice 45 with d_cosim, Icarus Verilog, Python 3
with numpy and pytest, and `signoff`, the project's sign-off tool. Only a run whose last line reads
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means every failing item is on the pending list
(`signoff/pending`).

| Command | What it does |
|---|---|
| `make conversion` | one -0.3 V conversion of the whole slice at the typical corner |
| `make test` | the Python and logic tests (the command that CI runs) |
| `make signoff` | `signoff run signoff/slice.toml`, every row at every corner |
| `make sim BENCH=loop CORNER=ss_cold` | one bench at one corner |

CI (`.ci/run`) installs the Python packages, builds the sequencer, runs `make test`, runs
`signoff run` on every configuration in `signoff/` and prints `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDDA, VSSA | supply | 1.2 V analog supply (1.08 V to 1.32 V): bias, OTAs, comparator |
| VDDD, VSSD | supply | 1.2 V digital supply: clock generator, switch drivers, sequencer |
| INP, INN | input | CCD signal, common mode 0.6 V, F and S within +-0.3 V differential |
| REFP, REFN | input | 0.9 V and 0.3 V, from a source of at most 50 ohm per pin |
| CLK | input | 14.8 MHz clock |
| PD | input | power-down, active high |
| START | input | starts a frame at the next rising CLK edge |
| GAP[5:0] | input | idle clocks between the F and S windows (static) |
| Y | output | decision of clock n, valid from the fall of phi1 in clock n to the next one |
| BITVALID | output | high while Y belongs to the frame; Y and BITVALID are captured at the rising CLK edge that starts clock n + 1 |

## Decoding

A frame gives 228 valid bits: 40 F, 40 S and 148 P. With s = 2Y - 1, S1 is the sum of s over the
80 input clocks and T3 the sum over P clocks m = 0 to 147 of (147 - m)(146 - m)/2 s[m]. Then
D = 10878 S1 + T3, the unclipped VF - VS = 0.6 V D / 435120, and DOUT = round(D 8192 / 435120)
clipped to -8192 and +8191 (full scale +-0.6 V, one LSB 73.24 uV). The benches judge the unclipped
value. `python3 -m model.decoder BITSFILE` decodes a bit file, and `python3 -m model.ideal_loop`
reruns the coefficient search (see `doc/coefficients.rst`).

## Layout of the repository

| Folder | Content |
|---|---|
| `cells/` | one SPICE subcircuit a block, and the slice top |
| `rtl/` | the sequencer and its d_cosim wrapper |
| `benches/` | ngspice decks of the sign-off benches |
| `scripts/` | post scripts and the gain command bench |
| `model/` | ideal loop, capture and decoder in Python |
| `tests/` | pytest tests; `tests/cases/` holds generated test inputs |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | design review, coefficients and notes on design failures |
