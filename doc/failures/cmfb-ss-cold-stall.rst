CMFB stalls above target at ss_cold
===================================

Symptom
-------

In cmfb_start at ss_cold the output common mode rises from VSS, passes
0.6 V during the coarse cycles and then stays at 0.646 V to 0.649 V for the
last ten cycles. The detector fires in every one of those cycles and no
timeout is taken, so the ring amplifiers are in their dead zone.

Cause
-----

Not confirmed. The comparator alone decides correctly at ss_cold: with both
outputs at 0.59 V it charges C_small to VSS and at 0.61 V to VDD. While TT is
high the 240 fF of top plates share charge with CM_DC every cycle, which
pulls CM_DC by about 11% of its distance from the top-plate voltage at the
end of amplification. One fine C_small step moves CM_DC by about 3 mV, so
the loop can hold CM_DC only about 30 mV away from that voltage. At ss_cold
the wider dead zone and the larger switch charge injection appear to need
more than that.

Fix
---

Not fixed. A larger fine step breaks the 10 mV dither limit at tt, so the
next step is to keep the top plates off CM_DC and reset them from a buffered
copy of it, which needs a change to the MDAC contract.
