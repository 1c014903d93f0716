Ring amplifier stops anywhere inside its dead zone
==================================================

Symptom
-------

stage1_sweep at tt (schematic) gave residue errors of 5 to 17 mV against
the ideal 2 x VIN - D x VREF, scattered in sign from one input to the next.
A scratch copy of the ringamp_step fixture with six stage-1 copies
(residues of -0.4, -0.12, -0.06, 0.04, 0.18 and 0.4 V, stage 2 held in
reset, 94 ns) read errors from -16.1 to +19.4 mV, 11.3 mV rms about their
mean. The output was still creeping by about 0.1 mV/ns at the end.

Cause
-----

Each single-ended loop freezes wherever it enters the dead zone, and the
two halves of a stage freeze independently. The window at V1 that keeps
both output devices off is the sampled offset (20 mV), the enable step
injected onto G2P and G2N (about 90 mV) and the part of each second-stage
transition in which the output device still conducts too little to move
the load. Divided by the first-stage gain of 23 this is several millivolts
at the summing node, which the feedback factor of about 0.45 doubles at the
output. Inside the window the output devices are far below threshold, so
the creep towards the true balance point takes far longer than a
conversion.

Attempts
--------

Each attempt was run at tt in the same scratch fixture and compared on the
spread of the six errors.

.. list-table::
   :header-rows: 1

   * - Change
     - Result
   * - Output reset to VSS, so that both halves approach from below
     - No gain. The first overshoot crosses the whole dead zone and the
       output approaches from above after all (copy at 0.04 V still 8 mV
       short in ringamp_step).
   * - Enable switches at the drains of the second-stage inverters, dead
       zone 10, 20 or 30 mV a side
     - No lock in any case (errors of up to 250 mV at 94 ns), also with
       the first stage at L = 0.5u and a 0.6u/0.3u output stage.
   * - First stage at L = 0.5u, 6u/3u
     - Spread 32 mV. Higher gain alone does not help.
   * - First stage at L = 0.5u, 10u/5u
     - Spread 12.9 mV.
   * - First stage at L = 0.5u, coupling caps 20 fF, output 1u/0.5u
     - No lock (errors up to 290 mV at 94 ns).
   * - First stage at L = 0.5u, coupling caps 20 fF, output 0.6u/0.3u
     - Spread 6.6 and 7.3 mV (two runs with different CM_DC start values),
       2.2 and 2.5 mV rms.
   * - As above with output 0.4u/0.2u
     - Spread 13.7 mV.
   * - Second-stage headers and footers cut to 0.5u and 0.3u, to lower
       the second stage's gain near its trip point
     - Spread 26.0 mV.
   * - As above with coupling caps 20 fF
     - No lock (errors up to 290 mV at 94 ns).
   * - First cut plus a fine loop: a second pair of second-stage inverters
       on their own 10 fF coupling caps, enabled at their drains so that
       they see the bare 20 mV dead zone, driving a weak 0.15u/1u and
       0.15u/2u output pair in parallel with the main one
     - Spread 3.3 mV at 94 ns, 1.2 mV rms, but 23 mV at stage 1's request,
       because the fine loop needs about 6 ns more to settle.

The candidates were then run in ringamp_step at tt, ss_cold and ff_hot
(schematic), where stage 2 samples at stage 1's own request rather than
after a long hold.

.. list-table::
   :header-rows: 1

   * - Candidate
     - tt
     - ss_cold
     - ff_hot
   * - L = 0.5u 6u/3u, 20 fF, output 0.6u/0.3u
     - two timeouts, settle 78.3 mV
     - ring 204 mV (limit cycle)
     - settle 24.6 mV
   * - L = 0.5u 10u/5u, rest as first cut
     - settle 2.26 mV, final residue 3.5 % high
     - settle 147.7 mV, early error 138 mV
     - settle 3.28 mV
   * - First cut plus the fine loop
     - settle 12.3 mV, final residues within 1.5 mV of ideal
     - settle 150 mV, ring 11.5 mV
     - settle 3.54 mV
   * - First cut (L = 0.2u 6u/3u, 10 fF, output 1u/0.5u)
     - settle 3.11 mV
     - settle 36.5 mV
     - settle 0.64 mV

The weaker output stage slews too slowly for the detector and the timeout,
and the wider first stage loads the summing node so much that stage 1
settles far too slowly at ss_cold and its residue gain moves by 3.5 %.

Fix
---

Not fixed. The first cut is kept, because no candidate is better at every
corner and none was run in the whole converter. The harness shows that more
first-stage gain and a smaller injected step do narrow the spread, but only
with an output stage that is too slow for the stage's timing.

The fine loop is the most promising of the attempts. It brings the final
residue within 1.5 mV of ideal at tt, but it settles about 6 ns after the
request, and six stages cannot each take 6 ns more inside the period. The
next step is a faster fine loop whose own limit cycle stays below 1 mV,
with the stage timing budget revised around it, and a fix for its
oscillation at ss_cold.
