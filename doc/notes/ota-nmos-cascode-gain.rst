OTA gain with plain NMOS cascodes
=================================

What failed
-----------

A plain folded cascode sized for OTA1 (110 uA tail, 80 uA sinks, 25 uA
branches) was estimated at about 49 dB of DC gain at tt, against the 66 dB
that the first integrator needs.

Cause
-----

At the 0.2 V to 0.3 V of Vds that the NMOS sinks and cascodes get at a
1.08 V supply, the sg13_lv_nmos intrinsic gain gm/gds is only 20 to 30 for
every length from 0.5 um to 4 um, while the PMOS reaches 80 to 140. The
output resistance is therefore set by the NMOS side, roughly 0.3 Mohm.

Fix
---

Each NMOS cascode is gain-boosted. The booster is a folded PMOS-input
amplifier, because its input (the fold node, about 0.2 V) is too low for an
NMOS pair and a simple PMOS pair with a mirror load cannot put its output at
the cascode gate level (about 0.6 V). The fold nodes are regulated to a
reference made as a mirrored current through an rppd resistor.

A first booster with a 4 uA tail did not regulate at ss_cold. The fold node
sat 10 to 25 mV away from its reference and the gain read 31 dB. Doubling
the booster currents restored regulation and 59.8 dB at ss_cold.
