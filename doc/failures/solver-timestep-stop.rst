Whole-converter run stopped by the solver
=========================================

Symptom
-------

``signoff sim signoff/nitap.toml adc_fs4 --corner tt`` on the circuit with
the longer arming delay (schematic) stopped segment 1 of its four at
489.497 ns with ``Timestep too small; timestep = 6.25e-22: cause
unrecorded``, and adc_segments failed the bench. Stage 6 was 1.9 ns past
its slew-done, and its fine-settling line had just begun to raise the
request; no bridge input of the control block was near its threshold, and
no node was outside the rails by more than the bootstrap gates. The flash
design clocked by slew-done had stopped the same way in two segments of
four (failure note "Flash thresholds moved by its own kickback"), both near
stage 6's request.

Cause
-----

Not found. The step before the stop was 144 ps into an ordinary inverter
transition, and ngspice then cut the step by eight each time down to
6.25e-22 s without converging, so the state that it had accepted had no
solution close to it. The deck with every node saved stopped at the same
time, so the stop is repeatable for a given step sequence.

Attempts
--------

Each attempt is segment 1's deck as run, from time zero, on this machine.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - None, every node saved
     - Stopped at 489.497 ns, as in the bench.
   * - Sparse instead of KLU
     - Ran past 489.5 ns. In CI's run (clean clone, all four segments with
       Sparse) every segment ran to its end with no solver stop, but the
       bench took more than its 115 minutes: the pilot at tt read 369 s of
       CPU a conversion with Sparse against 246 s with KLU, at the same
       time points.
   * - KLU, largest step 0.25 ns instead of 0.5 ns
     - Ran past 489.5 ns with no solver stop; the run was ended after about
       an hour of CPU, before the end of the segment, to free its core.

Fix
---

The whole-converter decks keep KLU and run their tran with a 0.25 ns step,
which also sets the largest step to 0.25 ns (it was 0.5 ns). In the failing
segment steps above 0.25 ns made up 1.5 % of the time points. CI's adc_fs4
run of this setting as eight 8-sample segments finished every segment with
no solver stop. No run shows that this setting cannot stop the same way,
and every whole-converter run is read for it.

Still open
----------

adc_burst, which starts every stage from railed outputs and railed CM_DC,
stops with the same message in its wake: at 431.8 ns at tt and 370.5 ns at
ff_hot in the clean-clone CI run of the mended detector flag, and at
427.5 ns at tt on the commit before that mend. At ss_cold it ran to its
10-minute limit. The cause is not found, and the adc_burst rows stay
pending.
