StrongARM output latch hysteresis
=================================

Symptom
-------

The first nitap_sarm drove its NAND output latch straight from the StrongARM
outputs. With the latch preset to Q = 0 the flip point at tt was +17.4 mV from
nominal, and with Q = 1 it was -15.6 mV, so the comparator had 33 mV of
hysteresis. Starting from the operating point, where the latch is metastable,
single bisection steps of cmp_offset landed 16 mV wrong in several mismatch
samples.

Cause
-----

The NAND gate that holds its output low has its input NMOS in inversion, and
the other gate has it cut off. OUTL and OUTR therefore carried loads that
depended on the last decision, and the difference was large against the few
femtofarads on those nodes.

Fix
---

OUTL and OUTR now drive one inverter each, and the latch (NMOS pull-downs on
a cross-coupled keeper) sits behind the inverters. cmp_offset now presets the
latch both ways before each test clock, and the two flip points agree within
0.5 mV at tt.
