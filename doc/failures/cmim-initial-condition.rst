CM_DC lost at the start of a converter run
==========================================

Symptom
-------

In the first ringamp_step run at tt the stage-1 residue for a +0.4 V input
came out at -0.38 V, and CM_DC (VTOP) read 77 mV instead of the 0.6 V that
the deck set by initial condition.

Cause
-----

The PDK's cap_cmim is a subcircuit with a 55 mohm resistor in series with
the capacitor, so the charge sits on an inner node. With `uic` an initial
condition on the terminal leaves the inner node at 0 V, and the 2 pF C_big
pulled VTOP down within picoseconds. The top plates then sampled against a
wrong reference and both ring amplifiers left their range.

Fix
---

Every deck that starts CM_DC by initial condition sets the capacitor's inner
node as well (`xcmfb.xc3.1`). The residue then came out at +0.400 V.
