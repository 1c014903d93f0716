ringamp_step: slow copies, a lost clock edge and a hidden timeout
================================================================

Symptom
-------

The rewritten ringamp_step first held nine stage pairs side by side and
took more than 14 minutes of CPU at tt for one run. Its stability figure
then read 0 in every run and signoff voided its rows, and a stage-2 timeout
that a separate run showed plainly was not counted.

Cause
-----

Copies side by side share every time step, so each copy pays for the
edges of all the others. The held runs measured slew-done from a CLK edge
that an earlier loop had deleted with its plot. The timeout was searched
only up to the request, but a timeout raises the request within a few
picoseconds, so its crossing fell just after the window.

Fix
---

Each input is now a run of its own (alterparam and reset), which costs
about 2.5 minutes an input at tt. The held runs measure their own CLK edge,
the timeout window ends 1 ns after the request, and stage 2 is loaded by
a stage 3 held in track, as in the converter.
