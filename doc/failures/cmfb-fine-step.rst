CMFB fine step too large
========================

Symptom
-------

In cmfb_start at tt the output common mode converged from both rails but
then alternated between 0.603 V and 0.626 V once COARSE was low, so it never
stayed within 20 mV of 0.6 V.

Cause
-----

The first cut had a 10 fF C_small and 1 pF on CM_DC. The switch junctions
and wiring on the C_small node added about as much again, and the floating
coarse capacitor's gate added more, so one fine step moved the output common
mode by 23 mV instead of the 10 mV aimed at.

Fix
---

C_small was cut to 5 fF, the charge switches to 0.5u/0.3u, and C_big was
raised to 2 pF. The coarse capacitor was raised to 120 fF to keep the
start-up within 16 coarse cycles. The fine dither at tt is now 9 mV
(0.603 V to 0.612 V).
