Ring amplifier dead zone set by enable charge injection
=======================================================

Symptom
-------

In ringamp_step at tt the second-stage gates G2P and G2N sit 20 mV apart
during reset, as set by VDZP and VDZN, but about 0.11 V apart 0.4 ns after
AMP rises, while the first-stage output is still within 15 mV of its reset
value. With the CMFB sense held low the +0.04 V residue settles at 0.024 V,
and a +0.4 V residue settles about 4 mV short. The dead zone referred to the
output is several times wider than the bias intends.

Cause
-----

The header and footer of each second-stage inverter are placed at the
sources of the inverter devices. While EN is low the source nodes float near
the gate voltage. When EN rises they step to the rails, and the gate-source
charge of the NMOS in the A inverter pulls G2P down while that of the PMOS
in the B inverter pushes G2N up. The coupling caps are only 10 fF, so the
step is about 40 to 50 mV on each gate.

Fix
---

Not fixed. Moving the enable switches to the drain side of the inverters
keeps G2N - G2P at 20 mV, but stage 1 then limit-cycles at tt, with the
output common mode swinging by about 0.2 V, and the stage times out. A 25 fF
coupling cap with the switches left at the sources shrinks the injected step
and times out in the same way. The narrow dead zone is stable only with an
output stage of much lower gain near the dead zone (for example a
degenerated pair biased in weak inversion). Until then the source-side
switches are kept, because the injected offset is what keeps the loop
stable.
