Stage registers drew 300 uA in power-down
=========================================

Symptom
-------

adc_pd at ff_hot read 306 uA against the 2 uA limit, while the same deck
at tt read about 0.1 uA and each stage drew only about 2 uA in the first
100 ns after power-down.

Cause
-----

The stage output register is a true single-phase clock flip-flop. Its
output node Z is held only by charge while the clock (the stage's REQ) is
low, which in power-down is forever. At 85 C the node leaked to mid-rail
within a few hundred nanoseconds and the output inverter conducted. The
plan's own rule, that no gate is left floating in power-down, caught it.

Fix
---

A weak keeper (0.15u/1u, one device of each type) now drives Z from Q. The
clocked stage still overrides it at every corner, and the flip-flop captures
correctly at tt, ss_cold and ff_hot.
