=======================
NITAP plan review table
=======================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it.
Each finding below was shown with a failing case, and the plan was changed
for it. The last column names the test or run that covers it and what that
run showed. Figures are from the schematic at the typical corner unless the
row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 26 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run and result
   * - DR-1
     - blocker
     - References of 0.7/0.5 V step the DAC by only 0.2 V, so a -1 dBFS
       input leaves a 0.513 V stage-1 residue and stages 2 and 3 rail.
     - VREFP 0.8 V and VREFN 0.4 V, ladder of eight 50 mV segments, stage
       thresholds at the 0.65/0.55 V taps, VREFP through transmission gates.
     - stage1_sweep steps stage 1 over -0.4 to +0.4 V in 50 mV steps at tt.
       The largest residue was 413 mV and the code edges fell between -100
       and -50 mV and between +50 and +100 mV. The residue errors of 5 to 17
       mV are the ring amplifier's (ringamp_settle, pending). Slow and fast
       corners not run yet.
   * - DR-2
     - blocker
     - From railed CM_DC every stage waits out a long timeout, the chain
       overruns the period and LATE flushes every cycle, so wake takes
       several microseconds.
     - Tracking timeout at about twice the slowest slew, t_d2 skipped after a
       timeout, LATE ignored during warm-up, every CMFB updated each cycle.
     - adc_burst from railed outputs and CM_DC prints late_wake and
       stage6_settled_cycle, but no run of it has finished (it is cut off in
       CI). ctrl_tb times out every stage during warm-up and expects no
       flush (failures = 0 in Icarus).
   * - DR-3
     - serious
     - Stage 6's request had no acknowledge, so the pipeline stalled.
     - The flash acknowledges once its three latches have resolved.
     - adc_fs4 and adc_burst print stage6_idle (stage 6 idle 5 ns before
       every sampling edge) and late_events. The CI run of adc_fs4 at tt
       (schematic) found stage 6 idle at all 144 record points of its eight
       segments and no LATE event.
   * - DR-4
     - serious
     - Stage flags changed within 0.5 ns of the capture edge, inside the
       control block's hold window.
     - Each stage loads its decision and flags into its own register on its
       own sample request.
     - adc_burst prints ctrl_input_margin_ns, the least time from a CLK fall
       to a change of any nitap_ctrl input (at least 2 ns, judged at ff_hot),
       but no run of it has finished. The flow's hold slack is pending.
   * - DR-5
     - serious
     - A 12 ns timeout in one stage at the slow corner overruns the chain,
       and over-range inputs flush several codes.
     - The tracking timeout of DR-2 and a clamped DOUT.
     - Pending: the stuck-detector and over-range decks at ss_cold.
   * - DR-6
     - serious
     - LATE read the stages' own flags, which still show the previous sample.
     - One end-of-chain flag, set by the flash and cleared by stage 1's
       sample request.
     - ctrl_tb sweeps the chain delay from 35 to 65 ns in 0.25 ns steps and
       finds every code correct or flagged (failures = 0 in Icarus).
   * - DR-7
     - serious
     - The stability row measured the fine-settling interval itself.
     - ring_mv over the last 2 ns of an amplification held 20 ns past
       slew-done, t_d2 sized for 1 mV at stage 1.
     - ringamp_step holds stage 1 in amplification by keeping stage 2 in
       reset, and prints ring_mv and settle_mv.
   * - DR-8
     - serious
     - A dead-zone error has the same size at every residue, so 2 mV in every
       stage breaks the 44 dB budget.
     - Stage-1 settling target 1 mV, stages 2 to 6 at 2 mV.
     - ringamp_step prints settle_mv against the 1 mV design target.
   * - DR-9
     - serious
     - A conversion costs 30 to 45 s of CPU, so the long decks threaten the
       CI time limit.
     - A 4-conversion pilot first, adc_fs4 from converged CM_DC with four
       warm-up conversions, `minutes` on every whole-converter deck.
     - The pilot's figures are in the README's benchmark table.

2. Second review of the plan
============================

A second reading of the plan and the specification gave the four cases
below. Each was checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 6 30 30 34

   * - Case
     - Failing case
     - Status and fix
     - Covering test or run
   * - R2-1
     - Nothing measured the residue error at the moment the next stage's
       comparators are clocked, or the stage-1 aperture, so redundancy hid
       both in the transistor runs.
     - Fixed. ringamp_step prints early_q_mv (residue error at slew-done)
       and aperture_mv (skew between the top-plate switch and the stage-1
       comparator clock at 25 mV/ns), held by the project's own rows at 30
       and 20 mV at every corner. The model that must carry both is not
       built yet.
     - ringamp_step, rows early_quantization and aperture_stage1.
   * - R2-2
     - A dead slew-done detector would pass the only extracted row, because
       the timeout ends amplification in time for the settling limit.
     - Not built yet. The rule is written into the pending entry of the
       drawn core: its bench must fail when slew-done came from the timeout
       or when amplify-to-request exceeds the stage budget.
     - None yet (core-layout on the pending list).
   * - R2-3
     - Flip-around stages double common-mode error, so neighbouring stages
       that start on opposite rails fight each other's CMFB, which a start
       with every node on one rail never shows.
     - Still open. adc_burst starts every stage from CM_DC at ground only.
     - None yet (case-cmfb-alternating on the pending list).
   * - R2-4
     - CLK must keep running in power-down for EN to be seen, and it drove
       stage 1's sampling path directly, so switched gate charge could
       exceed the 2 uA limit.
     - Fixed. CLK meets AEN at its first gate in stage 1, the input
       switches are held open in power-down, and adc_pd keeps CLK running
       at 20 MHz and averages the current over ten whole periods.
     - adc_pd at every corner.

3. Review of the first build
============================

The first build was reviewed at the typical corner by running the whole
converter on DC inputs and reading every stage's residue, common mode,
slew-done, request and timeout waveforms. The findings below changed the
plan. Figures are from the schematic at tt unless the row names another
corner; ringamp_step refers to the run of the repaired circuit with
``signoff sim signoff/nitap.toml ringamp_step``.

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 26 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run and result
   * - RV-1
     - blocker
     - The output common mode doubled from stage to stage, so stages 5 and
       6 ran to the rails and timed out.
     - Equal direct and cross-coupled 20 fF capacitors (C/3) from both
       outputs to each summing node in stages 2 to 6, common-mode gain
       about 1.2. The trapped-charge CMFB trims static bias only.
     - stage_cm_step: a 20 mV input step gives a 21.4 mV output step and
       0.0001 mV of common-mode ringing at tt, and 21.1 mV and 0.045 mV at
       ss_cold. The pilot and adc_fs4 print every stage's common-mode
       error at slew-done and request. A first pilot still showed the error
       growing by about 26 mV a stage, because CM_DC started 17 mV off the
       new amplifier's balance point. With the start moved to it, the pilot
       at tt (four conversions) kept every stage within 13.2 mV of VCM at
       its request and within 22.3 mV at its slew-done (stage 6; 19.2 mV
       or less in stages 1 to 5). CI's adc_fs4 run at tt (76 conversions)
       read at most 18.6 mV at the request, and 27.3 mV (stage 1) and
       55.7 mV (stage 6) at slew-done.
   * - RV-2
     - blocker
     - The ring amplifier froze anywhere inside a dead zone about 110 mV
       wide at the output.
     - Soft dead zone: the second stage drives the output devices through
       current mirrors with a floor current set by VDZP and VDZN, so the
       output devices stay in weak inversion at balance, and the enable is
       sequenced so the holds release after the second stage is powered.
     - ringamp_step in the clean-clone CI run: stage-1 residue within
       1.83 mV of the ideal at its request over nine inputs at tt (16.3 mV
       on the first build), against the 1 mV design target and the 2 mV
       limit, and 5.16 and 3.33 mV at ss_cold and ff_hot. The stage 2 to 6
       cell, loaded by stage 3, is 3.75 mV off at tt (target 2 mV).
   * - RV-3
     - blocker
     - Slew-done fired during the slew on large steps.
     - The decode must hold for a tracking delay after arming before the
       latch sets, and A to D are read through replicas of the output
       devices.
     - ringamp_step in the clean-clone CI run: early_q_mv 5.72 mV at stage
       1 and 13.5 mV at stage 2 at tt with the longer arming delay of RB-3
       (68.7 and 153.8 mV on the first build), 8.07 mV at ff_hot. ss_cold is
       missed (74.1 mV).
   * - RV-4
     - blocker
     - Stage 6 never sent its request.
     - The flash acknowledges once its three latches have resolved and R6
       has arrived. Each register holds the slew-done latch's flag SDF.
     - A scratch deck of stages 5 and 6 with the flash at tt and ss_cold
       gave one R6 and one acknowledge a conversion, the acknowledge 0.23
       and 0.36 ns after R6. In CI's adc_fs4 run at tt every stage
       requested 76 times in 76 conversions, with no timeout and no LATE.
   * - RV-5
     - blocker after layout
     - The end-of-chain flag was cleared a few gates after the CLK edge.
     - Cleared by R1.
     - nitap_flash takes R1. The least time from a CLK fall to a change of
       a control input (adc_burst at ff_hot) is not measured yet.
   * - RV-6
     - serious
     - The settling figures compared the residue with the amplifier's own
       later value.
     - Both figures against the ideal residue, stage 2 acknowledging and
       its comparators live.
     - ringamp_step as rewritten, nine inputs and two held runs.
   * - RV-7
     - serious
     - The CMFB sense was even in the differential swing.
     - Linear sense: 10 fF from each output onto one gate, compared with a
       twin node reset alike.
     - cmfb_start with residues of +/-0.3 V is not built yet (a pulsed
       input stopped ngspice), so the linear sense is covered only by the
       common-mode figures of ringamp_step and stage_cm_step.
   * - RV-8
     - serious
     - The CMFB sensed before the next stage's top plate had opened.
     - The next stage raises its acknowledge from TI, after its top plate
       and input switches have opened, and the CMFB senses on it.
     - The scratch handshake deck showed stage 5's outputs reset 0.75 ns
       (tt) and 1.2 ns (ss_cold) after stage 6's top plate opened.
   * - RV-9
     - serious
     - READY was tied high in stages 2 to 6.
     - Amplification waits for both comparators' VALID.
     - nitap_stgctl takes VALH and VALL. The stuck-detector deck at ss_cold
       belongs to DR-5 and is pending.
   * - RV-10
     - serious
     - A conversion cost about 3,100 time points and 4.3 minutes of CPU.
     - Defined start, gear at reltol 1e-3 with the clock born digital,
       compact stage control, studies moved to make targets.
     - make pilot at tt: 2,131 time points, 8,125 iterations and 195 s of
       CPU a conversion with 2,373 devices, pre-roll 83 s. Not met. The
       first build's pilot at ff_hot with the digital clock ran clean.
   * - RV-11
     - serious
     - adc_burst ran wake and record in one piece and never finished.
     - Command bench of a wake run and four record segments.
     - Pending, with the corners.
   * - RV-12
     - serious
     - Power-down current 3.19 uA at ff_hot.
     - Header switch for the stage logic and detectors.
     - Pending, with the corners.
   * - RV-13
     - blocker
     - Common-mode capacitors for gain 1 in every stage overran the chain.
     - None in stage 1, C/3 in stages 2 to 6.
     - ringamp_step: stage 1 6.27 ns and stage 2 5.75 ns at tt, 9.25 ns
       and 5.98 ns at ss_cold (budget 9.0 and 6.5 ns). The chain at ss_cold
       is pending with the corners.
   * - RV-14
     - serious
     - Common mode of 40 mV shifted the comparator thresholds by 28 to
       35 mV.
     - Common mode within 20 mV at slew-done and request.
     - Met at tt: the four segment records of CI's adc_fs4 run with the
       longer arming delay (which finished after the bench's time-out, see
       RB-4) read at most 19.7 mV at slew-done and 17.4 mV at the request.
       ss_cold is pending with the corners.
   * - RV-15
     - serious
     - Common-mode capacitors in stage 1 would spoil mdac_ratio.
     - None in stage 1.
     - nitap_mdac1 is unchanged, so mdac_ratio stands as measured.
   * - RV-16
     - serious
     - 1,600 devices alone do not reach 60 s a conversion.
     - A time-point budget of 1,100 a conversion, the pilot as go or no-go.
     - Not met, see RV-10.
   * - RV-17
     - serious
     - t_wake_us measured to DVALID could not fail.
     - A DC input and the first code within 1 LSB of the settled code.
     - Pending, with the corners.

4. Review of the repaired build
===============================

CI's adc_fs4 record of the repaired circuit at tt (40.57 dB) was read stage
by stage: each stage's residue at its request from the record's stage
waveforms, the stage decisions that fit each next residue, and the input
they and stage 6's residue stand for. Figures are from the schematic at tt.

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 26 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run and result
   * - RB-1
     - blocker
     - The residues stood for the input within 1.1 mV rms (44.8 dB with an
       ideal 2-bit quantizer on stage 6's residue), but the flash read its
       outer thresholds near +/-0.3 V instead of +/-0.2 V: the kick of its
       first latch moved stage 6's unloaded outputs by about 80 mV while the
       others still decided, and nothing after the flash absorbs an error.
     - nitap_fcmp with 2u x 0.2u input pairs for the flash, a dummy stage
       input on stage 6, the flash clocked by stage 6's request.
     - ``signoff sim signoff/nitap.toml adc_fs4 --corner tt``: 44.06 dB,
       SFDR 48.2 dB, no timeout, one request a conversion in every stage.
       flash_step (study) reads about 20 mV of outer-threshold error where
       the comparators fire; listed as still open with the comparators'
       common-mode sensitivity.
   * - RB-2
     - serious
     - Stage 6's common mode was 55.7 mV off at slew-done, because it drove
       no sampling array.
     - The dummy stage input of RB-1.
     - Same run: 38.3 mV at slew-done, 13.7 mV at the request; pending with
       stage 1's 27.3 mV at slew-done.
   * - RB-3
     - serious
     - Slew-done fired about 1 ns into amplification for small residues,
       at the top of the start-up common-mode swing of both halves: 27.3 mV
       at stage 1's slew-done and 38.3 mV at stage 6's.
     - The arming delay t_d1 on the long pull-down of the other delay lines
       (one delay cell, nitap_sddly), ARM about 1 ns after AMP at tt.
     - ringamp_step in CI: 11.6 mV at stage 1's slew-done (22.9 mV before),
       settle_mv 1.83 mV, early_q_mv 5.72 mV. adc_fs4 segment records as in
       RV-14: 44.65 dB, SFDR 50.4 dB. At ss_cold the stage 2 to 6 cell
       requests 7.19 to 8.72 ns after stage 1 (5.98 ns before), pending
       with the corners.
   * - RB-4
     - serious
     - With KLU one adc_fs4 segment stopped with "Timestep too small" at
       stage 6's request; with Sparse the whole record ran clean but
       overran the bench's 115 minutes in CI.
     - KLU with a 0.25 ns largest step in every whole-converter deck.
     - The failing segment ran past the stop with it. CI's adc_fs4 run of
       this setting, as eight 8-sample segments, finished every segment:
       43.95 dB (pending) and 0.363 mW. adc_burst still stops in its
       railed wake at tt and ff_hot.

5. Later findings
=================

The findings below came after the review: RL-1 from a whole-converter
run, RL-2 from reading the datasheet against the benches.

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 26 32

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covering test or run and result
   * - RL-1
     - blocker
     - DMODE low never gave a valid code: SDF was gated by DMODE.
     - SDF follows the slew-done latch in both modes.
     - adc_dmode at tt: 2 valid codes, no LATE.
   * - RL-2
     - serious
     - The datasheet gave a 10 mV dead-zone half width at 1.2 V; the
       circuit is built and benched for 0.2 V.
     - The datasheet gives the benches' bias and its 1 kohm, 1 pF source.
     - None: a document fix; the benches apply the bias from one include.
