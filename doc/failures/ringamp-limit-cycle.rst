Ring amplifier limit cycle with a strong output stage
=====================================================

Symptom
-------

In the stage-1 harness at tt the P-side ring amplifier oscillated rail to
rail with a period near 2 ns and never settled. The N side, which started
closer to its final value, settled.

Cause
-----

The first cut had a 6u/3u output stage and 1u/0.5u second-stage inverters.
The output pole was not dominant, so the overshoot during slewing was larger
than the dead zone and the loop fell into a limit cycle. A longer first stage
(L = 0.3u) without other changes made it worse.

Fix
---

The output stage was cut to 1u/0.5u and the second-stage inverters were
doubled to 2u/1u. The first stage uses L = 0.2u for gain. With the dead-zone
offset of 10 mV a side the harness settles at tt and ff_hot, and a
full-scale residue moves 0.14 mV (tt) and 0.54 mV (ff_hot) peak to peak over
the last 2 ns of a 24 ns amplification.
