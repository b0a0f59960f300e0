First transfers after the reset at ss_cold
==========================================

What failed
-----------

At ss_cold the sign-off run decoded the -0.3 V conversion as -309.34 mV and the +0.3 V wake
frame as +290.77 mV on the drawn core's extraction, against errors of 0.37 to 0.57 mV at tt,
ss_hot and ff_hot. Both errors are negative, so the error was an offset and not a gain error. A
0 V frame confirmed it.

.. list-table::
   :header-rows: 1

   * - Frame
     - Corner
     - Decoded
     - Run
   * - 0 V, extraction of the core before the fix
     - ss_cold
     - -9.29 mV
     - ``build/run/f0_ss_cold_base``

Cause
-----

The charge audit (``make audit``) compares every change of V1 with (Cs/Ci)(u - Vref s). Its
first run at ss_cold and +0.3 V (``build/run/audit_ss_cold_p03_base``, which started 6 clocks
after power-down release with a 2 ns largest step and stopped at 6.76 us, in the P window) found
a mean error of +0.24 mV a transfer at V1 in F from the fourth transfer on and +0.05 mV in S. A constant charge added to every transfer, such as a mismatch of the top-plate switches'
injection, therefore could not make 9 mV. The error sat in the first transfers after the reset.

The audit deck now starts at the frame's time, 1 us after release, with the frame's 0.1 ns
largest step. It prints the error of the first two transfers of each window apart from the fit
of offset and slope over the rest, and the summing-node difference left at the end of each phi2.
A copy of the deck that ran the first 18 clocks and saved the first integrator's inner nodes
(``build/run/diag1``, ss_cold, +0.3 V, run outside the sign-off) gave these errors at V1.

.. list-table::
   :header-rows: 1

   * - Part of the error
     - At V1
     - In the decoded VF - VS
   * - first two F transfers
     - -78.9 and -39.3 mV
     - -8.86 mV
   * - fit over the next 12 F transfers, offset
     - +0.10 mV
     - +0.03 mV

The decoder counts an error e at V1 as e / (Cs/Ci) / 40 in VF - VS, so the first two transfers
alone make the offset. At the end of the first phi2 the summing nodes were still 262 mV apart,
and 48 mV apart after the second. The charge left on the sampling capacitors then goes to VCMI
in phi1 and is lost.

Reset turns OTA1's output branches off, so that no common-mode current flows into the VCMO
divider while the outputs are tied to it. It pulled the PMOS cascode gate vcasp to VDDA. That
node carries the gates of both 290 um cascodes and comes back only on the 5 uA of its diode
branch, less at ss_cold, so it took about 0.4 us to return from 1.07 V to 0.45 V. The sequencer
gives one settle clock (67.6 ns) between the reset and the first sample. With the cascodes half
off, the output branches starved, the OUTP cascode's booster output fell to 0 V at the first
sample, and OTA1 could not finish the first two transfers. The first decision after the reset
is made on the reset level of V1 and not on the input, so the lost charge has the same sign at
-0.3, 0 and +0.3 V.

Fix
---

The reset now cuts the PMOS cascodes at their sources. Two NMOS switches (4 um, gate RST) pull
qp and qm to VSSA, so the tops' current flows to ground during the two reset clocks and vcasp
keeps its bias. The NMOS cascode gates are still pulled to VSSA, because their boosters bring
them back within a few nanoseconds. The extra current flows for 2 of the 257 clocks of a frame.

A first attempt without any cut-off (``build/run/diag2``) also fixed the first transfers, but
OTA1's common-mode current then pulled VCMO from 0.53 V to 0.80 V during the reset, and VCMO had
not returned 1 us later.

Results
-------

The figure ``doc/integ1_first_transfers.png`` (``scripts/plot_audit.py``) shows the first 12 F
transfers at ss_cold and +0.3 V before (``build/run/diag1``) and after the fix
(``build/run/diag3``). The run after the fix is the same deck on the earlier extraction with the
two switches added to it without their wiring, because the new extraction's short run did not fit
in the time given. On it the first two F transfers were off by +0.46 and +0.27 mV at V1, which
is +0.055 mV decoded, and the summing nodes were 1.5 mV apart at the end of the first phi2.

.. list-table::
   :header-rows: 1

   * - Frame on the extraction
     - Corner
     - Before the fix
     - After the fix
     - Run after the fix
   * - 0 V
     - ss_cold
     - -9.29 mV (``build/run/f0_ss_cold_base``)
     - +2.30 mV
     - ``build/run/f0_ss_cold``
   * - -0.3 V
     - ss_cold
     - -309.34 mV (sign-off run)
     - -298.00 mV (error +2.005 mV)
     - ``build/run/fm03_ss_cold``

The frame power at ss_cold moved from 0.516 to 0.520 mW in the same two runs. The redrawn core
signs off (``signoff run signoff/integ1.toml``, ``build/run/integ1_signoff``) with DRC and LVS
clean at 48114 um2, 89.86 degrees of loop phase margin at its lowest, and the planted drain-via
fault caught by LVS.

Open
----

The 0 V frame at ss_cold still decodes +2.30 mV and the -0.3 V conversion is 2.005 mV off,
both just above the 2 mV goal. The remaining error is no
longer in the first transfers. In the first audit (+0.3 V, before the fix) the steady F and S
transfers added up to about +0.8 mV decoded. The P window was not covered, although a constant
error e at V1 in every P transfer moves the decoded value by about 1.2 e / (Cs/Ci), against
2 e / (Cs/Ci) for the F and S transfers. The next step is the audit on the new
extraction at 0 V and at ss_cold and tt, with the P window long enough to fit, which was not run.
The wake frame at ss_cold and the -0.3 V frame at tt were not run on the changed core.

Offset at every corner
----------------------

With this change, the reshaped input-gate drivers and the PD synchroniser together, the CI run of
commit 27433cf decoded every frame that ran through about 1.3 to 2.3 mV high: the -0.3 V
conversion +2.16 mV off at ss_cold, +1.28 mV at ss_hot and +2.29 mV at ff_hot, and VF = VS =
+0.3 V at tt +1.69 mV, against 0.37 to 0.57 mV in magnitude before. The cause is not found. The
candidates are the reset cut at the cascode sources, whose release charges qp and qm from VSSA
at the start of every frame, and the input gates that now turn on with phi1.

The charge audit at tt and 0 V on the drawn core's extraction (``make audit CORNER=tt DIFF=0``,
``build/audit_tt0``) rules out the reset: the first two F transfers are off by +0.12 uV in all,
0.03 mV decoded. The error is a steady one in every transfer. At V1 the F transfers are off by
+209 uV on average, the S transfers by +295 uV and the P transfers by +199 uV, and the S
transfers split by the sign of the reference: -282 uV with s = +1 and +737 uV with s = -1. The F
and S transfers alone make +1.51 mV decoded, which is the whole offset of the 0 V frame at tt
(+1.54 mV on the 0.08 ns rung of the CI run of 27433cf). The same audit on a copy with the clock
generator's phase-2 feedback delay set back from 48 to 64 um of rppd (``build/audit_tt0`` in a
separate work tree, the cells otherwise the same) gave +123, +212 and +71 uV, or +1.01 mV decoded.
So about a third of the offset comes with the shorter gap between the end of phi2 and the start
of phi1, and the rest is in the same steady per-transfer error, which points at the end of the
transfer, where the top-plate switch of phi2 opens as the phi1 switches and the input gates close.
The audit did not split that error further, and no fix is made in this round: the longer delay
gives back the input sample's margin (6.97 of 7 time constants at ss_cold), so the fix needs the
two gaps apart, which was not tried. The project's 2 mV goals stand in ``signoff/pending``.

The cause was found later (``doc/notes/integ1-offset-phase1-edge.rst``): the steady error came
with the phase-1 loads that C1 switches (OTA1's chopper latch, the summer and CMFB phases, the
comparator's reset) rising together with P1. Audited at 0.2 ns, the longer phase-2 feedback delay
moved the offset by only 0.06 mV, so the third credited to it above, at 0.1 ns, lies within the
audit's scatter with the step. A C1 that rises with P1D removed most of the offset at tt, but it is
not yet in the cells, because the sign-off's frames stopped too often with it.
