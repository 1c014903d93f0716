StrongARM threshold against input common mode
=============================================

Symptom
-------

With the threshold pair on T65 and T55 (common mode 0.6 V), the flip point of
nitap_sarm moves with the common mode of INP and INN. At tt it is +34 mV from
nominal at 0.55 V and -19 mV at 0.65 V, and at ss_cold +44 mV and -27 mV. At
0.4 V the flip point lies beyond +228 mV, and at 0.8 V it falls to +42 mV at
tt and +29 mV at ss_cold.

Cause
-----

The signal pair and the threshold pair share the tail. When the two pairs sit
at different common modes their transconductances differ, so the threshold
pair's 100 mV is scaled by the ratio of the two before it is compared.

Fix
---

None in the cell. The residue common mode must stay near 0.6 V, which the
trapped-charge CMFB provides once it has converged. Each 10 mV of common-mode
error costs about 5 mV of threshold at tt and 7 mV at ss_cold, and this must
be carried in the comparator error budget.
