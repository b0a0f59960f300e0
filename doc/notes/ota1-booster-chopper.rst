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

Hand runs on the drawn core, 85 C: the noise estimate reads 43.2 uVrms at ss_hot, 45.1 at tt and
47.5 at ff_hot. Of it, OTA1's devices outside the chopper (the cascodes, the booster chopper and
the bias) give 11.3 to 13.0 uVrms. On the schematic core at ss_hot it went from 75.6 to 45.6 uVrms.
OTA1's DC gain at ss_cold with mismatch (30 samples) reads 68.38 dB against 68.31 dB before, and
integ1's phase margin on the schematic rose from 93.5 to 99.6 degrees at ss_cold.
