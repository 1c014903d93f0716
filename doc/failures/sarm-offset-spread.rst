StrongARM offset spread
=======================

Symptom
-------

With 2u x 0.3u input devices and minimum-length latch and precharge devices,
30 mismatch samples of cmp_offset at tt gave about 18 mV of offset (one
sigma), so mean +/- 3 sigma was well past the 40 mV limit. The input devices
alone, with every other device drawn without mismatch, gave 9.2 mV.

Cause
-----

The four-input StrongARM splits its tail current between two pairs, so the
signal pair has half the transconductance of a plain StrongARM. The errors of
the cross-coupled pair and of the precharge devices are referred to the input
at twice the usual weight, and at minimum length they dominated.

Fix
---

The input devices are 4u x 0.4u, the cross-coupled NMOS 2u x 0.3u and the
precharge devices 0.5u x 0.3u. The spread is now about 8.5 mV at every corner.
The decision takes longer than before, and the 300 ps target at ss_cold is not
met (about 0.7 ns for 5 mV of overdrive).
