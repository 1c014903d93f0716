CMFB start-up lost with the linear sense
========================================

Symptom
-------

After the CMFB was given its linear common-mode sense (10 fF from each
output onto one gate, compared with a twin node), cmfb_start at tt never
brought the output common mode within 20 mV of VCM. The first build's CMFB
reached it in 824 ns at tt. A run at ss_cold with the same circuit ended
47 mV low.

Cause
-----

The outputs stay railed for the first seven cycles. The coarse step (120 fF
charged to the rails) then moves the common mode by about 60 mV a cycle
but leaves it about 55 mV low when COARSE ends after 16 cycles, and the fine
step of about 2 mV a cycle, which the six-stage common-mode budget needs,
closes only part of that before the run ends. A single bang-bang step
cannot be both large enough for the wake and small enough for the steady
state.

Fix
---

Not fixed. The coarse step has to shrink in stages during the wake, which
needs a second coarse phase from nitap_ctrl and a pin on the CMFB. cmfb_converge stays on
the pending list. The whole-converter decks start CM_DC at the amplifier's
balance point, so their records are not affected.
