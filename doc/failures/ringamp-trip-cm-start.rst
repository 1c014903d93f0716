Ring amplifier common-mode hunting at ss_cold
=============================================

Symptom
-------

In ringamp_step at ss_cold the +0.04 V residue shows a settling error of
55 mV. The output common mode swings between about 0.35 V and 0.54 V with a
period near 2.8 ns for several periods, and slew-done fires 0.96 ns after
AMP, during the first swing.

Cause
-----

The first inverter reaches VCM at its output for an input of 0.510 V at
ss_cold, 0.554 V at tt and 0.606 V at ff_hot. The deck starts CM_DC at
0.6 V, so at ss_cold the outputs must first move their common mode by about
0.18 V. With the 58 mV dead zone and the slow first stage at 1.08 V the two
ring amplifiers overshoot this step several times before they stop.

Fix
---

Not fixed. A 9u input PMOS moves the trip to 0.522, 0.576 and 0.641 V and
brings the worst error down to 11.6 mV at ss_cold and 3.2 mV at tt, but
ff_hot rises from 1.6 mV to 7.1 mV, so it was not taken. A long, narrow
header (1u/0.3u) holds the trip within 15 mV over the three corners, but
near 0.49 V. Narrowing the input NMOS to lift it towards 0.6 V spreads it
again (0.55 to 0.63 V), and at less than half the first-stage current
slew-done fires before the output has moved. Either the deck starts CM_DC at
the converged value of each corner, or the first stage needs a trip point
that does not follow the supply.
