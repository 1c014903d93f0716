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
     - ringamp_step drives stage 1 at +0.4, -0.4 and +0.02 V differential and
       prints each residue. adc_fs4 prints its code range. Result: see
       section 2.
   * - DR-2
     - blocker
     - From railed CM_DC every stage waits out a long timeout, the chain
       overruns the period and LATE flushes every cycle, so wake takes
       several microseconds.
     - Tracking timeout at about twice the slowest slew, t_d2 skipped after a
       timeout, LATE ignored during warm-up, every CMFB updated each cycle.
     - adc_burst from railed outputs and CM_DC prints late_wake and
       stage6_settled_cycle. The logic-bench case is pending.
   * - DR-3
     - serious
     - Stage 6's request had no acknowledge, so the pipeline stalled.
     - The flash acknowledges once its three latches have resolved.
     - adc_fs4 and adc_burst print stage6_idle (stage 6 idle 5 ns before
       every sampling edge) and late_events.
   * - DR-4
     - serious
     - Stage flags changed within 0.5 ns of the capture edge, inside the
       control block's hold window.
     - Each stage loads its decision and flags into its own register on its
       own sample request.
     - adc_burst prints ctrl_input_margin_ns, the least time from a CLK fall
       to a change of any nitap_ctrl input (at least 2 ns, judged at ff_hot).
       The flow's hold slack is pending.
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
     - Pending: the chain-delay sweep of the logic bench.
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
