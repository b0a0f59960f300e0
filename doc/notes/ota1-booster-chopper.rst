OTA1 gain boosters outside the chopper
=====================================

What failed
-----------

The noise estimate put every device of OTA1 through the chopped weights c_k w_k, whose DC sum is
0.0124. OTA1's chopper did not reach its gain boosters. Counted by what the chopper does to each
device, the estimate missed the noise row at every 85 C corner: 73.6 uVrms at ss_hot and
69.0 uVrms at ff_hot, against 60 (hand runs of the noise bench on the drawn core of e7b6fc3).

Cause
-----

OTA1 is chopped at its input gates, between the fold nodes (xp, xm) and the NMOS cascode sources
(cp, cm), and between the PMOS tops and the PMOS cascodes. Each booster sensed a cascode source,
on the cascode side of the fold chopper, and drove the gate of that cascode. A booster's offset or
flicker noise moved its cascode source, and through the output conductance of the sink and the
input pair at that node it changed the current of the same output branch in both chopper states.
It entered every transfer with the DC weight of 3.22. The booster input pairs led, then the
boosters' NMOS current sources and PMOS loads.

The estimate had two faults of its own. It grouped OTA1's devices by their path alone, and it read
the low band at V1, where the 1 Gohm operating-point holds and the off switches' leakage raise the
noise gain below about 1 kHz. The bench now groups OTA1's devices by whether the chopper reaches
them and reads OTA1's band below 100 kHz at the summing nodes, whose voltage sets the charge that
a transfer takes.

Fix
---

Each booster now senses a fold node on the pair side of the fold chopper, and a booster chopper of
four transmission gates, switched with the fold chopper, connects each booster to the gate of the
cascode that its fold node feeds. A booster's offset and noise then hold one fold node in both
chopper states, like a sink's, and the chopper reaches them. The cascode gates sit near 0.59 V at
ss, 1.08 V and -40 C, where an NMOS alone gives 130 kohm, so each switch is a transmission gate
whose 40 um PMOS gives 2.3 kohm with its NMOS there. The layout script draws the eight new
devices, with the booster outputs among the quiet nets; the core grew from 48361 to 50011 um2.

Results
-------

CI run of 3c1cb1d, on the drawn core: the noise estimate reads 43.2 uVrms at ss_hot, 45.1 at tt
and 47.5 at ff_hot (85 C, from 1 Hz), of which OTA1's devices outside the chopper (the cascodes,
the booster chopper and the bias) give 11.3 to 13.0 uVrms; it misses only the 40 uVrms stretch
row. OTA1's DC gain at ss_cold over 30 mismatch samples reads 68.38 dB lowest (68.31 dB in the CI
run of e7b6fc3), the drawn core's phase margin 94.77 degrees lowest (89.74), and every frame
decodes -0.29 to +1.64 mV off (0.4 to 1.6 mV high), the offset at tt +0.48 mV (+0.76). On the
schematic core at ss_hot, hand runs of the noise bench read 75.6 uVrms before the change and
45.6 after it.

Six of the 13 frame-length runs stopped on the 0.2 ns rung and ran through on the second (four of
13 in the CI run of e7b6fc3). 0.1 ns control frames of the -0.3 V conversion, run beside the CI
run of 9322fb1, decoded 0.03 mV (tt) and 0.04 mV (ss_cold) above the 0.2 ns frames.
