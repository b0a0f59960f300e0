Frame at ss_cold voids with the new switch sizes
================================================

What failed
-----------

The -0.3 V frame at ss_cold (``signoff sim signoff/slice.toml frame --corner ss_cold --at
diff=-0.3 --at common=0``) gave no decoded value on the new switch sizes. ngspice stopped with
"Timestep too small ... cause unrecorded" twice.

.. list-table::
   :header-rows: 1

   * - Run
     - Last accepted time
     - Place in the clock
   * - final sizes but a 10 um summing-node reset
     - 378.8 ns
     - 7 ns after a falling CLK edge, before the frame starts
   * - final sizes
     - 12.4 ns
     - supply ramp
   * - final sizes, copy of the deck with rshunt = 1e12
     - 2.305 us
     - 7.6 ns after a rising CLK edge, in the F window
   * - final sizes, copy of the deck with reltol = 1e-4
     - 8.724 us
     - in the P window, after 34 minutes of CPU

Cause
-----

Not known, and the same as in the note Frame stops with timestep too small. At the 378.8 ns
failure the node that moved fastest was the output of the clock generator's feedback delay (F1),
falling from 1.08 V, while P1, P2 and CLK alternated by about 0.1 mV from one time point to the
next and the comparator tail by about 6 mV, the ringing of the trapezoidal rule. Gear integration
stopped at 310.1 ns. With the summer and CMFB switches back at their original sizes that deck ran
past 385 ns, with only the summer back it stopped at 12.4 ns, and with only the CMFB back it ran
past 385 ns. A frame's convergence therefore follows where the time points fall, and the switch
sizes move them. The copy with reltol = 1e-4 ran furthest, at about 2.3 times the CPU time per
microsecond of the plain deck, and still stopped.

Fix
---

Open, with the frame bench. The switch sizes stay, because the table needs them at ss_cold and
no failing node lies in the switches.
