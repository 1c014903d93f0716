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
