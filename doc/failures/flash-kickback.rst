Flash thresholds moved by its own kickback
==========================================

Symptom
-------

CI's adc_fs4 run at tt on the repaired circuit (schematic) read 40.57 dB.
Every stage's residue was read at its request from the run's stage
waveforms, and the stage decisions were taken as those that fit each next
residue. The input those decisions and stage 6's residue stand for
(the sum of D_k x 0.4 V / 2^k and r6 / 64) was within 1.1 mV rms of the
sampled input; with an ideal 2-bit quantizer on r6 the same record gives
44.8 dB. The flash instead put residues of 0.20 to 0.29 V below its +0.2 V
threshold and residues of -0.30 to -0.22 V above its -0.2 V threshold, so
its outer thresholds sat near +/-0.3 V. Stage 6's residue fell by about
80 mV within 0.3 ns of its slew-done, and its common mode was up to 56 mV
off at slew-done against 19 mV or less in stages 2 to 5.

Cause
-----

Two faults together. Stage 6 drove only the three flash comparators, with
no sampling array behind it, so each kick moved its outputs several times
more than in stages 2 to 5, and its common mode slewed differently. The
flash used nitap_sarm, whose 4u x 0.4u input pairs are sized for the
sub-ADC's offset. The comparator with the largest overdrive resolves first,
and its kick moves the shared input while the comparators near their
thresholds are still integrating. A stage comparator's error of this kind
is absorbed by the redundancy of the next stage; nothing follows the flash,
so its error is a code error.

A scratch deck (stage 1, one stage cell as stage 6, the flash as its load,
tt, schematic) read the thermometer code for residues near +/-0.2 V:

.. list-table::
   :header-rows: 1

   * - Flash
     - Result
   * - nitap_sarm, clocked by slew-done, no load
     - 0.245 and 0.286 V read below 0.2 V; residue kicked down by 75 to 90 mV
   * - nitap_sarm, slew-done, 120 fF dummy a side
     - 0.214 and 0.233 V read below 0.2 V; kick about 30 mV
   * - nitap_sarm, clocked by the request, dummy
     - 0.236 V read below 0.2 V
   * - 1u x 0.13u input pairs, request, no dummy
     - right on both sides of 0.2 V (0.197 / 0.206 V)
   * - 1u x 0.13u, request, dummy
     - 0.197 V read above 0.2 V
   * - 1u x 0.13u, slew-done, dummy
     - right against the residue at slew-done, 10 mV early against the
       settled residue
   * - 2u x 0.2u, slew-done, dummy
     - right against the settled residue on both sides of +0.2 V and -0.2 V
       (0.196 / 0.205 V at the request)

flash_step, a study with one stage cell as stage 6 fed by a pulsed ideal
stage 5 and the flash with its dummy as load, then read the thresholds on
a finer grid (tt, schematic). The ladder gives 0.195 V between T70 and
T50 there. With 2u x 0.2u pairs clocked by slew-done, residues of 0.177 V
at the request (0.186 V at slew-done) already read above +0.2 V; clocked by
the request, 0.189 V still read above and 0.179 V too, and 1u x 0.13u pairs
gave the same. The residue and common mode move at slew-done by up to
16 mV and 28 mV as the comparators fire, so about 20 mV of threshold error
remains at the outer thresholds in that fixture, a tenth of a flash step.
nitap_fcmp alone against its ladder taps (a copy of cmp_offset) flips
2.4 mV from the tap difference.

A whole-converter run of the design with the flash clocked by slew-done
(``signoff sim signoff/nitap.toml adc_fs4 --corner tt``) stopped in two
of its four segments with ``Timestep too small`` (time step 6.25e-22 s,
cause unrecorded), at 586.9 ns and 1188.7 ns, both while stage 6 settled
and the flash resolved. The same deck of one of them, rerun to 587 ns
with every node saved and a shorter largest step, did not stop, so the
failure depends on the step sequence.

Fix
---

The flash takes its own comparator cell, nitap_fcmp: nitap_sarm with input
pairs of 2u x 0.2u, a quarter of the area, for about 18 mV sigma of offset
against its 200 mV step. nitap_flash also carries a dummy stage input on
stage 6 (Cs and Cf of a stage cell a side, to VCM), so that stage 6 sees the
load of stages 2 to 5; in the 4-conversion pilot at tt stage 6's common
mode then stayed within 18.3 mV of VCM at slew-done (55.7 mV before). The
flash is clocked by stage 6's request instead of its slew-done, which the
plan had: early quantization helps a stage only because the next stage's
redundancy absorbs the error, and the flash's acknowledge already waited
for the request. flash_step (make flash) keeps the check as a study.
