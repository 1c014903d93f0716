Input switch never boosted after enable
=======================================

Symptom
-------

With CM_DC fixed, stage 1 still sampled about 0.55 V on both sides in
ringamp_step, whatever the input.

Cause
-----

The boost capacitor of nitap_bootsw is precharged only while the switch is
off. An idle stage tracks, and the control unit holds every stage idle
during reset and power-down, so the switch was "on" from the start with a
discharged boost capacitor and its gate never rose above VDD.

Fix
---

Stage 1 drives the input switches with TI AND AEN. In power-down they are
open and precharging, as the block contract asks, and the first track phase
after enable is boosted. boot_start covers the switch alone, and
ringamp_step now raises AEN 20 ns into the run.
