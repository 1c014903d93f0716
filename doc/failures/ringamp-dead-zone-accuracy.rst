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

Soft dead zone
--------------

The soft dead zone replaces the hard one by a mirrored bias. Each
second-stage branch is a single device on its coupling cap (an NMOS on G2P
for A, a PMOS on G2N for B) that drives a diode-connected device of the
output device's own size and type, so the output current is a one-to-one
copy of the branch current. At balance both branches sit in weak inversion
at a current set by the offset between VDZP and VDZN, and the output devices
never cut off. A floor branch with its gate on VDZP (or VDZN) keeps each
mirror node near its bias level while its own side is idle. The second
stage and the output stage are powered by EN while G2P, G2N and V1 are
held, and the first stage and the holds follow on a copy of EN delayed by
two inverters (about 0.2 ns at tt), so the enable step no longer reaches the
dead-zone nodes.

A soft dead zone keeps A and B near their bias levels at balance, so the
detector reads A to D through replicas of the output devices against long
loads, which read A high and B low while the output devices carry less
than about 10 uA (5 uA in cut C). Because the decode is also true in the
held state at the start and while the output passes through balance in an
overshoot, it must now hold for a tracking delay (a long PMOS charging a
cap_cmim, cleared at once when the decode drops or AMP falls) before SETD
can rise. The delay from the
decode to SD is about 0.9 ns at tt and 1.1 ns on the ss models at 1.2 V in
cuts A and B.

Each variant below was first run in a copy of ringamp_step cut to two or
three inputs (0.39, 0.015 and -0.21 V differential) and one held run, at
reltol 1e-3, with the CLK edge of the held run measured so that its ring
figure reads. The errors are the stage-1 residue errors at the request,
in the order of those inputs. The slow-corner copies took the ss models at
-20 C but kept the deck's 1.2 V supply, so that column is not ss_cold and
is far kinder than the signoff runs at 1.08 V further down.

.. list-table::
   :header-rows: 1

   * - Variant (scratch, reltol 1e-3)
     - tt
     - ss, 1.2 V, -20 C
   * - One second-stage inverter split by a 1u/1u PMOS (gate on ENB)
       between A and B, 10 fF caps, dz 0.1 V
     - 0.39 V input 7 mV short, slew-done 238 mV early. A cannot fall
       below about 0.49 V through the PMOS, so the output slews weakly
     - not run
   * - As above, split by a 0.3u/2u transmission gate
     - stopped unfinished after four times the usual run time on its first
       input, not measured
     - not run
   * - Mirror first cut: branches 1u and 2u, output 1u/0.5u, 10 fF caps,
       holds released 0.45 ns after EN with the first stage already on
     - 36 mV short. V1 swings while G2P is held, so most of the slew drive
       is lost
     - not run
   * - First stage also on the delayed enable, 20 fF caps, branches 2u and
       4u, qualified detector, dz 0.25 V
     - timeout on 0.39 V (28 mV short at the request), held run 2 mV
       short, ring 0.003 mV
     - not run
   * - As above, dz 0.2 V, holds released after 0.3 ns
     - 0.22 and 0.64 mV, slew-done error 9.9 mV, stage 1 6.96 ns,
       stage 2 18.6 mV
     - dz 0.1 V: the detector never fires (an idle mirror node drifts to
       the rail and recovers slowly), 30 mV short at the timeout
   * - Output and diodes 1.5u/0.75u at L = 0.2u
     - 2.5 mV at the request, held run 0.2 mV short (was 1.1 mV at
       L = 0.13u)
     - not run
   * - dz 0.17 V
     - 0.44 mV on 0.39 V, stage 1 6.8 ns
     - not run
   * - Floor branches 0.5u and 1u, detector inputs at fixed skewed
       thresholds
     - slew-done 75 mV early, 7.6 mV at the request
     - dz 0.12 V: 3.1 and 3.2 mV, slew-done error 20 mV
   * - Detector inputs as output-device replicas, loads of about 5 and
       7 uA
     - timeout, 21 mV short
     - stage 1 7.86 ns, stage 2 7.32 ns
   * - Replica loads of about 10 uA
     - 1.25 mV and 0.33 mV, slew-done error 16.3 mV, stage 2 13.9 mV,
       stage 1 6.65 ns, ring below 0.001 mV
     - 1.13 mV and 0.04 mV, slew-done error 15.7 mV, stage 2 11.3 mV,
       stage 1 7.28 ns, stage 2 5.69 ns
   * - As above with output L = 0.2u
     - 0.76 and 0.66 mV, stage 1 6.02 ns
     - dz 0.08 V: common-mode ringing, 5.7 and 4.6 mV
   * - Holds released after about 0.2 ns
     - 0.89, 0.65 and 0.15 mV, slew-done error 17.4 mV, stage 2 7.0 mV
       with its slew-done error 67 mV, stage 1 5.96 ns
     - 1.7 and 1.7 mV, stage 2 38 mV on 0.015 V (ringing)
   * - As above, slow models at dz 0.13 V
     - not run
     - 5.8 and 3.4 mV, stage 2 up to 25 mV
   * - Detector delay raised to about 0.9 ns
     - 0.80, 0.15 and 1.77 mV, stage 2 up to 4.9 mV, stage 1 6.1 ns
     - 1.7, 2.4 and 7.7 mV, stage 2 up to 47 mV
   * - First stage at L = 0.13u (gain 17), CM_DC started at its trip
     - 0.2 and 1.8 mV, stage 1 5.7 ns
     - 3.1 mV on -0.21 V, slew-done error 27 mV
   * - Branches 1u and 2u, dz 0.08 V
     - not run
     - 3.5, 1.4 and 4.2 mV, stage 2 11 to 18 mV
   * - Coupling caps 10 fF
     - not run
     - 3.2, 0.4 and 8.2 mV, stage 2 9 to 28 mV
   * - Floor branches 2u and 4u, about half the bias current (run at
       reltol 1e-4 on -0.21, -0.39 and -0.085 V)
     - not run
     - 5.3, 2.5 and 2.5 mV, stage 2 28, 6 and 91 mV, stage 1 7.0 ns

The same kind of copy at ss_cold proper (1.08 V, reltol 1e-4, inputs -0.39
and -0.21 V) gave the results below for the floor branches of 2u and 4u.

.. list-table::
   :header-rows: 1

   * - dz at ss_cold
     - -0.39 V
     - -0.21 V
   * - 0.10 V
     - 11.8 mV, stage 1 9.31 ns
     - not run
   * - 0.05 V, detector delay shortened
     - 1.3 mV, stage 1 9.10 ns
     - 32 mV, slew-done error 168 mV
   * - 0.07 V, detector delay shortened
     - 2.2 mV, stage 1 7.11 ns
     - 41 mV, slew-done error 141 mV

At 1.08 V a slewing mirror node only falls to about 0.37 V, close to the
threshold at which the detector reads A high, and the comparator kick of
the next stage (up to 70 mV on one output) takes longer to recover than
t_d2 on the small bias current.

Signoff runs
------------

Three cuts, A to C, were run in ringamp_step as signoff runs it (reltol
1e-4, all nine inputs and both held runs). They share the mirrored second
stage, the sequenced enable and the qualified detector, and differ as
follows.

.. list-table::
   :header-rows: 1

   * - Cut
     - Floor branches
     - Detector thresholds
     - Decode to SD at tt
     - dz (tt, ss_cold, ff_hot)
   * - A
     - 0.5u and 1u
     - about 10 uA
     - 0.9 ns
     - 0.2, 0.1, 0.4 V
   * - B
     - 2u and 4u
     - about 10 uA
     - 0.9 ns
     - 0.2, 0.1, 0.4 V
   * - C
     - 2u and 4u
     - about 5 uA
     - shorter (1.4 um cap)
     - 0.2, 0.07, 0.4 V

The bench's held runs measure no CLK edge, so ring_mv reads 0 and signoff
voids every row of these runs. The figures below are read from the run
logs, and the stability figures come from the held runs of the scratch
copies above. For C a copy of the bench with the CLK edge measured in its held
loop gives ring_mv of 0.0002 mV at tt and 0.18 mV at ss_cold, and
reproduces the signoff figures of the -0.21 V input exactly. The first
build was run in the same bench at tt only.

.. list-table::
   :header-rows: 1

   * - Figure
     - First build, tt
     - A, tt
     - A, ss_cold
     - B, tt
     - B, ss_cold
     - C, tt
     - C, ss_cold
     - C, ff_hot
   * - settle_mv
     - 16.3
     - 1.86
     - 36.5 (four inputs)
     - 2.30
     - 34.8
     - 2.54
     - 41.4
     - 45.2
   * - early_q_mv
     - 68.7
     - 3.2
     - not run
     - 6.0
     - 128.9
     - 8.3
     - 140.9
     - 5.3
   * - settle2_mv
     - 200.5
     - 7.4
     - not run
     - 15.3
     - 237.7
     - 7.7
     - 213.5
     - 22.7
   * - early_q2_mv
     - 153.8
     - 96.7
     - not run
     - 107.5
     - 276.3
     - 104.2
     - 281.1
     - 25.0
   * - cm_sd_mv
     - 184.0
     - 100.3
     - not run
     - 106.8
     - 229.9
     - 103.3
     - 254.1
     - 107.2
   * - cm_req_mv
     - 170.1
     - 90.1
     - not run
     - 94.1
     - 165.0
     - 93.4
     - 186.4
     - 143.2
   * - stage1_ns
     - 6.39
     - 6.42
     - up to 9.29
     - 6.46
     - 9.37
     - 6.90
     - 9.59
     - 5.60
   * - stage2_ns
     - 3.67
     - 5.07
     - not run
     - 5.94
     - 9.09
     - 4.05
     - 6.16
     - 3.16
   * - timeouts
     - 0
     - 0
     - not run
     - 0
     - 0
     - 0
     - 1
     - 3

The ss_cold run of A was stopped after four of its nine inputs, whose
stage-1 errors were 14.4, 36.5, 7.4 and 11.4 mV.

Dead zone narrowed by slew-done
-------------------------------

A second candidate kept the first build's amplifier and added two things.
Its enable was sequenced by a local late enable, and the detector's decode
had to hold for a short delay. On slew-done, transmission gates swapped two
step nodes from VDZP to VDZN and back, and 26 fF step caps then pulled G2P
and G2N toward each other, which narrowed the dead zone for fine settling.
The dead-zone bias was 40 mV a side. Each candidate ran in ringamp_step as
signoff runs it. The held runs read no ring figure there. Scratch copies
with the CLK edge measured gave 0.0001 mV at tt and a 279 mV limit cycle at
ss_cold.

.. list-table::
   :header-rows: 1

   * - Candidate, corner
     - settle_mv
     - early_q_mv
     - settle2_mv
     - early_q2_mv
     - stage1_ns / stage2_ns
     - timeouts
   * - Enable sequenced only, tt
     - 20.2
     - 41.5
     - 144.3
     - 147.0
     - 5.70 / 5.17
     - 4
   * - Enable sequenced only, ss_cold
     - 184.3
     - 123.8
     - 224.4
     - 254.7
     - 10.57 / 6.89
     - 1
   * - Narrowed on slew-done, tt
     - 7.35
     - 36.7
     - 13.5
     - 57.3
     - 5.86 / 5.16
     - 0
   * - Narrowed on slew-done, ss_cold
     - 240.1
     - 131.9
     - 759.6
     - 432.5
     - 8.01 / 6.89
     - 6
   * - Narrowed on slew-done, ff_hot
     - 3.79
     - 81.0
     - 5.36
     - 9.14
     - 4.39 / 3.62
     - 0

With the enable sequenced, about 35 mV of release offset still reached the
gates. At tt a step larger than half the bias difference was needed to
cancel it, and at ss_cold every zone narrowed well below the wide one
oscillated. Stage 2's comparators kicked stage 1's outputs by about 67 and
27 mV at slew-done, and the narrowed loop overshot while it recovered. The
candidate was not kept.

Soft dead zone with the common-mode repair
------------------------------------------

Cut C was merged with the common-mode capacitors, the linear CMFB sense
and the compact stage control. In ringamp_step at tt it gave settle_mv
1.90, early_q_mv 4.7, settle2_mv 17.3 and one stage-2 timeout. A single
run at -0.12 V showed why. Stage 2's detector never fired, and the timeout
ended amplification 3.5 ns after AMP and skipped t_d2. At 5 uA the
replica threshold sits below the output devices' own bias at balance
(about 6 uA at tt), so the decode could not hold once the output was
settled. With the replica loads of cut B (about 10 uA) and cut C's other
values, the same input detected 2.3 ns after AMP and requested 2.1 ns
later. The stage-2 error at its request fell from 17.3 to about 5 mV. That
version is committed. Its figures at the three corners are in the README.

Fix
---

Partly fixed. The soft dead zone of cut C with the replica thresholds of
cut B is in the schematics. It removes the freeze at every corner. In
ringamp_step (clean-clone CI run) the stage-1 residue is within 1.83 mV
of ideal at its request at tt, 5.16 mV at ss_cold and 3.33 mV at ff_hot,
and within 5.85, 74.2 and 8.05 mV at slew-done, so the stage-1 limits hold
at tt only. The remaining
tt error grows with the residue (about 0.5 % at 0.38 V), which is the loop
gain near balance, because the floor branches' current is not modulated.
The stage 2 to 6 cell, with its lower feedback factor, is 3.75 mV from its
ideal at tt. At ss_cold the slewing mirror node stays close to the
replica threshold, so slew-done still fires during the slew, and the small
bias current recovers from the next stage's comparator kick more slowly
than t_d2. The next steps are a detector threshold that follows the
output devices' slew current at each corner, more loop gain near balance
(for example output devices at L = 0.3u), and a comparator with less
kickback onto the residue.
