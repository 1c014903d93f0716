Common mode growing from stage to stage in the pilot
====================================================

Symptom
-------

The first 4-conversion pilot of the converter with the common-mode
capacitors and the soft-dead-zone ring amplifier showed the output common
mode at each request falling by about 26 mV a stage, from -35 mV in stage 1
to -190 mV in stage 6, although stage_cm_step gave a common-mode gain near 1.

Cause
-----

Every whole-converter deck starts CM_DC at a fixed value, which was set for
the first build's ring amplifier (0.558 V at tt). The new amplifier
balances with its summing node 17 mV lower, so each stage added its own
offset of about 26 mV at the output, and the CMFB's fine step of about 2 mV
a cycle could not remove it within the pilot. Two decks also set the start
value themselves, so a change in the shared bias file did not reach them.

Fix
---

The start value is given once, in the shared bias file, at the new
balance point (0.541 V at tt), and the decks' own copies were removed. The
next pilot at tt kept every stage within 13.2 mV of VCM at its request and
within 22.3 mV at its slew-done.
