Ring amplifier slow and inaccurate at ss_cold
=============================================

Symptom
-------

At ss_cold the stage-1 harness with a full-scale residue settles to about
0.33 V differential instead of about 0.4 V and is still creeping 20 ns after
amplification starts. With the tt dead zone (10 mV a side) it oscillates.

Cause
-----

At 1.08 V and -20 C the first and second inverters are biased near
mid-supply, where both devices are close to threshold. Their poles fall
towards the output pole and the loop needs a wider dead zone to stay
stable. Inside the wide dead zone the output devices are fully off and the
residue stops short of its final value.

Fix
---

The dead-zone offset is raised at low supply
(dz = max(0.01, 0.01 + 0.4 * (1.2 - vdd)) V, so 58 mV a side at 1.08 V),
which restores stability with the slew-done detector attached (40 mV was
enough without it). The settling error at ss_cold is not fixed. With the
wider dead zone a full-scale residue stops about 60 mV short. A
first stage with more gain at low overdrive, or a supply for the ring
amplifiers that does not drop to 1.08 V, is needed.
