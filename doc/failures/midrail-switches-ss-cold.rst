Mid-supply transmission gates off at ss_cold
============================================

Symptom
-------

At ss_cold the stage-1 top plates did not return to VTOP while TT was high.
XP and XN differed by 150 mV at the sampling instant, and the residue came out
near 0.07 V instead of 0.4 V.

Cause
-----

At 1.08 V and -20 C the threshold voltages of both devices leave almost no
overdrive at 0.5 to 0.6 V. A 1u/1u transmission gate measured 52 kohm there
(7 kohm at tt), so the 1u top-plate gates had a time constant of about 12 ns.
The flip, VCM and output-reset gates pass the same levels.

Fix
---

The top-plate gates were widened to 4u/4u in nitap_mdac1 and 2u/2u in
nitap_mdac, and the flip, VCM and input gates of both arrays were widened.
This brings the top-plate time constant near 3 ns at ss_cold, which needs
a track phase of at least 25 ns for 1 mV. Wider gates add charge injection,
which is common mode to first order. A boosted gate drive for these switches
would remove the limit and is not drawn.
