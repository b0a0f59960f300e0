Power-down leakage of the bias and OTA set
==========================================

What failed
-----------

With every bias node clamped, the bias cell, OTA1 and two OTA2 drew
1.32 uA from VDDA at ff_hot in power-down, against 0.3 uA. Taking the
OTA2 bias clamps out raised it to 2.8 uA.

Cause
-----

At ff_hot an off sg13_lv_nmos with the full supply across it leaks about
12 nA/um even at 1 um length, against about 0.2 nA/um for a PMOS. Each clamp
that pulled a PMOS diode node to VDDA fed the NMOS mirror below it, and the
beta multiplier leaked 390 nA through its ratio device. An unclamped PMOS
diode copied the NMOS leakage into the tail and the tops, multiplied by the
mirror ratio. The 0.13 um divider switch leaked another 67 nA.

Fix
---

The NMOS mirrors of each OTA and the NMOS side of the beta multiplier sit
on a footer switch that opens in power-down, so their leakage passes through
a stack. OTA1 keeps one clamp on its tail bias, and the clamps on its other
bias nodes are gone. The divider switch is 0.5 um long. The scratch
power-down transient then reads 0.25 uA at ff_hot.
