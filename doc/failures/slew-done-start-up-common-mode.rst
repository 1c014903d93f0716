Slew-done fired inside the start-up common-mode swing
=====================================================

Symptom
-------

CI's adc_fs4 run at tt on the flash repair (schematic) read every stage's
output common mode within 18.6 mV of VCM at its request, but 27.3 mV off at
slew-done in stage 1 and 38.3 mV in stage 6, against the 20 mV window of
the design review's finding RV-14. The large errors came only with small
residues, and always high: residues within about 0.13 V of zero gave
+17 to +30 mV at slew-done, larger residues -4 to -12 mV. ringamp_step at
tt read 22.9 mV at stage 1's slew-done.

Cause
-----

Every stage is two single-ended ring amplifiers, so both halves settle
alike and a small residue leaves them with the same error: a common-mode
error with almost no differential part. Stage 1 was traced in a scratch
copy of the ringamp_step deck (tt, schematic, input -0.003 V): AMP rises,
the enable kicks the common mode 23 mV low, both halves overshoot to
+31 mV about 1 ns after AMP and then creep back through the soft dead zone
to +7 mV at 2 ns and about zero at 2.5 ns. The differential residue is
right by 1 ns. The detector's arming delay t_d1 ended 0.3 ns after AMP,
the decode held from the first entry into the dead zone, and the
qualification delay added about 0.6 ns, so slew-done fired 1 to 1.2 ns
after AMP, at the top of the common-mode swing. Stage 6 behaves the same
way behind its dummy load; stages 2 to 5 peaked just under 20 mV.

Attempts
--------

.. list-table::
   :header-rows: 1

   * - Change
     - Result (ringamp_step, tt, schematic)
   * - t_d1 capacitor from 2.2u to 3.4u and 5u, pull-down still 0.5u/1u
     - No change in stage 1's slew-done: arming still ended before the
       decode was qualified. Stage 2's small residues moved 0.4 ns later
       at 5u, and its early-quantization error fell from 35.4 to 20.2 mV.
   * - t_d1 on the 0.5u/4u pull-down of the other delay lines, 3.9u
       capacitor (ARM about 1 ns after AMP)
     - Stage 1 slew-done about 1.9 ns after AMP for small residues; worst
       common mode at slew-done 11.6 mV (was 22.9 mV), at the request
       6.40 mV; settle_mv 1.83 mV and early_q_mv 5.72 mV unchanged;
       stage 2's early-quantization error 13.5 mV (was 35.4 mV). The
       slowest stage times are unchanged (6.26 and 5.75 ns), because large
       residues reach the dead zone after arming anyway; small residues
       request 0.1 ns (stage 1) and 0.8 ns (stage 2) later.

Fix
---

The arming delay now uses the same delay cell as the other three lines of
nitap_slewdone (nitap_sddly, a 0.5u/4u pull-down), loaded by a 3.9u x 3.9u
cap_cmim. Slew-done cannot fire before the start-up common-mode swing has
settled, and it still follows the dead zone for the large residues that
set each stage's time.

In ``signoff sim signoff/nitap.toml adc_fs4 --corner tt`` on this circuit,
segment 0 (19 conversions) kept every stage within 17.3 mV of VCM at
slew-done and 17.6 mV at the request, stage 1 within 8.8 mV, with one
request a conversion and no timeout; segment 1 stopped early in the solver
(failure note "Whole-converter run stopped by the solver"). CI's run of
the same circuit with the Sparse solver finished all four segments after the
bench's 115 minutes; their records, read with the project's scripts, give
every stage within 19.7 mV of VCM at slew-done (stage 1 9.7 mV) and 17.4 mV
at the request, one request a conversion, no timeout, and 44.65 dB.

At ss_cold (ringamp_step, schematic) the stage 2 to 6 cell already fired
slew-done as soon as its detector was armed, whatever the residue, and
requested 5.98 ns after stage 1 for every input; with the longer arming it
requests 7.19 to 8.72 ns after stage 1 for the same inputs, against the 6.5 ns of
the stage budget. Stage 1's slowest time there is unchanged (9.25 ns), and
its small residues request 1.2 ns later (8.31 ns). That cell's failure at
ss_cold belongs to the corners.

