Whole-converter runs too slow for one continuous record
=======================================================

Symptom
-------

The first pilot took 770 s of CPU to reach 300 ns, before stage 1 had
sampled. A later pilot measured about 106 s of CPU a conversion at tt, so a
continuous 70-conversion adc_fs4 would take about two hours, more than the
whole CI limit.

Cause
-----

The converter has about 2,500 PSP transistors, twice the plan's estimate,
because the slew-done detector (92 devices), the stage control unit with its
register (144) and the comparators (27 each) are larger than planned. Each
Newton iteration costs about 15 ms, and a timepoint takes about 4.3
iterations. The first decks also limited the time step to 5 ps and later
0.1 ns, which forced thousands of points even while nothing moved.

Fix
---

The decks limit the step to 0.5 ns and use KLU, which saved about 12%.
adc_fs4 is run by scripts/adc_segments.py as eight segments of 8 samples
side by side. Each segment starts from converged CM_DC, warms up for four
conversions and shifts the input by 8 samples, so the eight records join
into the same coherent 64-sample record. A run of four 16-sample segments
still took over 90 minutes of CPU a segment at tt. The device count is still the main
cost and is the first thing to reduce.
