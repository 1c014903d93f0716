Whole-converter record lost at the end of the run
=================================================

Symptom
-------

The first complete run of adc_fs4 at tt (eight segments, about 82 minutes
of CPU each) stopped every segment with "Timestep too small" at exactly
0.95 us, the end of the transient, and gave no SNDR or power. The record
lines that the deck had written held no code.

Cause
-----

Four faults in the deck, which showed only now because no earlier run of
it had reached its end.

* The input noise source steps every 50 ns, so 0.95 us was a breakpoint of
  the source at the very end of the run. This is the most likely reason
  that ngspice failed to close the last step. A short run of the corrected
  deck that ends off the 50 ns grid (0.207 us) finished cleanly, and no
  run that ends on the grid was made to confirm it.
* The last record line reads stage 6's idle flag 20 ns after its sample,
  at 0.955 us, past the end of the run.
* ngspice parses a vector named lt as its less-than operator, and it has no
  round function, so the late flag and the code came out empty.
* The power figure averages v(vdd), which the deck did not save.

Fix
---

The run ends at 0.957 us, clear of every source breakpoint and after the
last flag read. The late flag is read into latev, the code is rounded with
floor(c + 0.5) and v(vdd) is saved. adc_burst had the same stop time,
names and rounding and was corrected in the same way.
