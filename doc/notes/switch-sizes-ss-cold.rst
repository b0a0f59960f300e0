Switch sizes at ss_cold
=======================

What failed
-----------

The -0.3 V frame at ss_cold decoded 135.8 mV off. The switch table, run on the first switch
sizes with the zero sample already changed to a plate short of the same 10/20 um gates, rated
25 of its 43 rows below their rule at ss_cold.

.. list-table::
   :header-rows: 1

   * - Switch
     - Gate (um)
     - Worst Ron (ohm)
     - Time constants
     - Rule
   * - premodulator
     - N 10, P 20
     - 7098
     - 1.6
     - 7
   * - zero sample
     - N 10, P 20
     - 7098
     - 3.4
     - 10
   * - integ1 reset, output to VCMO
     - N 4, P 8
     - 19380
     - 1.1
     - 10
   * - integ2 and integ3 input sample
     - N 3, P 6
     - 28832
     - 2.6
     - 10
   * - summer inputs
     - N 1, P 2
     - 122399
     - 1.6
     - 10
   * - summer bottom plates to VCMO
     - N 1, P 2
     - 122399
     - 1.3
     - 10
   * - CMFB refresh to VCMO and outputs
     - N 0.5, P 1
     - 308802
     - 2.7
     - 10
   * - CMFB control preset
     - N 1
     - 18637
     - 4.3
     - 10

Cause
-----

At 1.08 V and -40 C both devices of a transmission gate are close to threshold near 0.55 V, so
a gate that passes a level near VCMO has 50 times the resistance that it has near either rail.
The switches that pass the input, V1, V2, V3 or VCMO had been sized at tt.

Fix
---

Each switch now has the size that the table asks for at ss_cold: the premodulator 160/240 um
near its optimum width, the plate short 40/80 um, the top-plate switch to VCMI 40 um, the first
integrator's reset 40/80 um with 20 um on the summing nodes, the sampling gates of the second
and third integrators 16/32 um with 6 um top-plate switches, the summer's gates 12/24 um with a
4 um PMOS on its output, and the CMFB gates 4/8 um with 1 um NMOS to VNOM and CTL and a 3 um
preset. Every row then meets its rule at ss_cold except the premodulator, which reaches 6.0 of
its 7 time constants (the note Input sample settling at ss_cold).
