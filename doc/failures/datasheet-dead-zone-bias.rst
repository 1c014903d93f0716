Datasheet gave the first ring amplifier's dead-zone bias
========================================================

Symptom
-------

Datasheet section 2 gave the dead-zone half width as
dz = max(10 mV, 10 mV + 0.4 (1.2 V - VDDA)), 10 mV at 1.2 V, with no source
impedance. Every bench applies dz = 0.2 + 1.375 x + 2.43 x^2 V
(x = VDDA - 1.2 V), 0.2 V at 1.2 V, through 1 kohm with 1 pF from the
shared bias include. Found by reading the datasheet against the benches;
the present circuit was not simulated with the datasheet's bias.

Cause
-----

The formula belonged to the first ring amplifier, whose dead zone was the
offset between VDZP and VDZN sampled onto its coupling capacitors at
reset. The ring amplifier with the mirrored soft dead zone (commit
b5803bf) uses VDZP and VDZN to set the weak-inversion current of its
output devices at balance, and its bias was refitted in the bench include
only (commit d6b7f0e, about 6 uA at tt, 2 uA at ss_cold and 5 uA at
ff_hot). The datasheet was not changed with it.

Fix
---

Datasheet section 2 gives the benches' bias, its values at the three
supplies and its 1 kohm, 1 pF source, in the port table and below it. The
bias is still a fit through the corners' supplies, which the stage-timing
work at every corner is to replace by a bias that holds without one.
