Stage-1 residue disturbed at its own request
============================================

Symptom
-------

In ringamp_step at tt the worst settling error is 10.4 mV (+0.04 V residue)
and 1.9 mV (+0.4 V residue). At the rising edge of REQ the output common
mode of stage 1 steps down by 6 to 9 mV, and each ring amplifier settles
again at a different point of its own dead zone. The residue found 20 ns
after slew-done is therefore not the residue at REQ.

Cause
-----

The CMFB comparator has its input pair on OP and ON and is clocked by SNS,
which is the stage's own REQ. When its tail switch turns on, the gate charge
of the input pair is drawn from both outputs. The two ring amplifiers have
separate dead zones, so this common-mode kick turns into a differential
error. The next stage samples shortly after REQ, so the kick also reaches
its sample.

Fix
---

Not fixed in the ring amplifier. With SNS tied to VSS in nitap_stage1 the
same deck measures 0.70 mV at tt and 1.12 mV at ff_hot, against 10.4 mV and
1.56 mV with the CMFB clocked by REQ. The CMFB decision should be taken
after the next stage has sampled (for example on the acknowledge), or the
comparator inputs need isolation from OP and ON.
