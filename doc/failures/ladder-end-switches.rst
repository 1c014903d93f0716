Ladder end switches too weak
============================

Symptom
-------

The first nitap_ladder had an 8u PMOS with a 2u NMOS at the VREFP end and an
8u NMOS at the VREFN end. At tt the taps came out at 45.8 mV a step, and T65
minus T55 was 91.6 mV in place of 100 mV.

Cause
-----

Both switches pass mid-rail levels with their bodies at the rails. The PMOS
sees only 0.8 V of gate drive with about 0.4 V of back bias, and the two
switches added about 0.9 kohm in series with a 9.8 kohm ladder.

Fix
---

The PMOS is now 40u, the NMOS beside it 4u and the VREFN switch 48u. The
segments stay equal. T65 minus T55 is 98.4 mV at tt, 95.9 mV at ss_cold and
98.6 mV at ff_hot, which cmp_offset includes.
