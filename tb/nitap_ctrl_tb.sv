// =============================================================================
// nitap_ctrl_tb.sv    self-checking bench of nitap_ctrl
// =============================================================================

`timescale 1ns/1ps

module nitap_ctrl_tb #(
    parameter int COARSE_CYCLES = 16,
    parameter int WARMUP_CYCLES = 21
);

    // =========================================================================
    // Bench signals
    // =========================================================================

    localparam real PERIOD    = 50.0;
    localparam int  MAX_EDGES = 4000;

    // wake steps in edges from the first edge that sees EN high
    localparam int  RELEASE_EDGE = 4;
    localparam int  COARSE_END   = (COARSE_CYCLES == 0) ? -1 : RELEASE_EDGE + COARSE_CYCLES + 1;
    localparam int  DVALID_EDGE  = RELEASE_EDGE + WARMUP_CYCLES;

    logic        clk      = 1'b1;
    logic        en       = 1'b0;
    logic [5:0]  h        = '0;
    logic [5:0]  l        = '0;
    logic [5:0]  timeout  = '0;
    logic [5:0]  slewdone = '0;
    logic [5:0]  idle     = '1;
    logic [2:0]  ft       = '0;
    logic        eoc      = 1'b0;
    logic [18:0] ctrl_out;

    nitap_ctrl #(
        .COARSE_CYCLES (COARSE_CYCLES),
        .WARMUP_CYCLES (WARMUP_CYCLES)
    ) dut (
        .clk      (clk),
        .en       (en),
        .stage_in ({h, l, timeout, slewdone, idle}),
        .flash_in ({ft, eoc}),
        .ctrl_out (ctrl_out)
    );

    wire [7:0] dout   = ctrl_out[18:11];
    wire       dvalid = ctrl_out[10];
    wire       late   = ctrl_out[9];
    wire [5:0] toflag = ctrl_out[8:3];
    wire       aen    = ctrl_out[2];
    wire       rst    = ctrl_out[1];
    wire       coarse = ctrl_out[0];

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, message);
    endtask

    // =========================================================================
    // Reference correction
    // =========================================================================
    // Horner form of sum d_k * 2^(7-k) + flash, written apart from the RTL.

    function automatic int reference_code(input logic [11:0] levels, input int flash);
        int total = 0;
        for (int k = 0; k < 6; k++)
            total = 2 * total + int'(levels[11 - 2 * k -: 2]);
        total = 2 * total + flash;
        return (total > 255) ? 255 : total;
    endfunction

    // =========================================================================
    // Pipeline model
    // =========================================================================
    // Each stage loads its register one seventh of the chain delay after the
    // previous one, stage 1 clears EOC and the flash sets it. A new sample
    // cancels the events of one still in flight.

    real        chain_ns       = 38.0;
    real        late_once_ns   = 0.0;
    logic [5:0] stuck          = '0;
    logic       all_timeout    = 1'b0;
    int         idle_delay     = 0;
    int         generation     = 0;
    int         edge_index     = 0;
    int         reset_edges    = 0;
    int         seed           = 7;

    int         expected_code [0:MAX_EDGES-1];
    logic [5:0] expected_to   [0:MAX_EDGES-1];
    real        sample_delay  [0:MAX_EDGES-1];

    logic [13:0] directed [0:15];
    int          directed_count = 0;
    int          directed_next  = 0;

    function automatic int pick(input int span);
        return int'($unsigned($random(seed)) % span);
    endfunction

    task automatic run_sample(input int index);
        logic [11:0] levels;
        logic [5:0]  level_high, level_low, flags;
        int          flash, this_generation;
        real         step;

        if (directed_next < directed_count) begin
            levels = directed[directed_next][13:2];
            flash  = int'(directed[directed_next][1:0]);
            directed_next++;
        end else begin
            for (int k = 0; k < 6; k++)
                levels[11 - 2 * k -: 2] = 2'(pick(3));
            flash = pick(4);
        end

        for (int k = 0; k < 6; k++) begin
            level_high[k] = (levels[11 - 2 * k -: 2] == 2);
            level_low[k]  = (levels[11 - 2 * k -: 2] != 0);
        end
        flags = all_timeout ? 6'b111111 : stuck;

        expected_code[index] = reference_code(levels, flash);
        expected_to[index]   = flags;

        generation++;
        this_generation = generation;
        step = sample_delay[index] / 7.0;

        fork
            begin
                for (int k = 0; k < 6; k++) begin
                    #(step);
                    if (this_generation == generation) begin
                        if (k == 0) begin
                            eoc  = 1'b0;
                            idle = '0;
                        end
                        h[k]        = level_high[k];
                        l[k]        = level_low[k];
                        timeout[k]  = flags[k];
                        slewdone[k] = ~flags[k];
                    end
                end
                #(step);
                if (this_generation == generation) begin
                    ft   = (flash == 0) ? 3'b000 : (flash == 1) ? 3'b001 :
                           (flash == 2) ? 3'b011 : 3'b111;
                    eoc  = 1'b1;
                    idle = '1;
                end
            end
        join_none
    endtask

    // Stage registers clear in reset and the stages report idle after
    // idle_delay edges.
    task automatic reset_stages();
        generation++;
        #2;
        h        = '0;
        l        = '0;
        timeout  = '0;
        slewdone = '0;
        ft       = '0;
        eoc      = 1'b0;
        idle     = (reset_edges > idle_delay) ? 6'b111111 : 6'b000000;
    endtask

    always @(negedge clk) begin
        int  index;
        real delay_ns;
        index = edge_index;
        edge_index++;
        expected_code[index] = -1;

        if (!en || rst) begin
            reset_edges++;
            fork reset_stages(); join_none
        end else begin
            reset_edges = 0;
            delay_ns = (late_once_ns > 0.0) ? late_once_ns : chain_ns;
            late_once_ns = 0.0;

            // The forked task reads its arguments only when it starts, so the
            // delay is kept per sample rather than passed as a variable.
            sample_delay[index] = delay_ns;
            fork run_sample(index); join_none
        end
    end

    // =========================================================================
    // Scoreboard
    // =========================================================================
    // The code shown after edge m belongs to the sample taken at edge m-2.

    int   valid_count = 0;
    int   late_count  = 0;
    int   edges_low   = 0;
    logic idle_all_before = 1'b0, idle_all_earlier = 1'b0;
    logic rst_before      = 1'b1, rst_before_earlier = 1'b1;

    always @(negedge clk) begin
        int index;
        idle_all_earlier   = idle_all_before;
        rst_before_earlier = rst_before;
        idle_all_before    = &idle;
        rst_before         = rst;
        #1;
        index = edge_index - 1;

        edges_low = en ? 0 : edges_low + 1;
        if (edges_low >= 1 && (aen !== 1'b0 || rst !== 1'b1 || dvalid !== 1'b0 ||
                               late !== 1'b0 || coarse !== 1'b0))
            fail("outputs not in reset one edge after EN low");
        if (edges_low >= 1 && $isunknown(ctrl_out))
            fail("unknown output after reset");

        // RST may fall only on an idle sample taken while RST was high.
        if (rst_before && !rst && !(idle_all_earlier && rst_before_earlier))
            fail("RST released before every stage was idle");

        if (dvalid === 1'b1) begin
            valid_count++;
            if (index < 2 || expected_code[index - 2] < 0)
                fail($sformatf("DVALID at edge %0d without a sample", index));
            else begin
                if (dout !== 8'(expected_code[index - 2]))
                    fail($sformatf("edge %0d: DOUT %0d, expected %0d", index,
                                   dout, expected_code[index - 2]));
                if (toflag !== expected_to[index - 2])
                    fail($sformatf("edge %0d: TOFLAG %b, expected %b", index,
                                   toflag, expected_to[index - 2]));
            end
        end
        if (late === 1'b1) late_count++;
    end

    // =========================================================================
    // Wake helper
    // =========================================================================
    // Raises EN 5 ns after a falling edge, so the next edge is the first to
    // see it, and returns the edge counts of each wake step from that edge.

    int wake_aen, wake_rst, wake_coarse, wake_dvalid, wake_rst_again;

    task automatic wake(input int edges);
        int   first, seen_coarse;
        logic released;

        #5 en = 1'b0;
        repeat (3) @(negedge clk);
        #5 en = 1'b1;
        @(negedge clk);
        first = edge_index - 1;
        wake_aen = -1; wake_rst = -1; wake_coarse = -1; wake_dvalid = -1;
        wake_rst_again = 0;
        seen_coarse = 0;
        released = 1'b0;

        for (int cycle = 0; cycle <= edges; cycle++) begin
            #2;
            if (aen && wake_aen < 0) wake_aen = cycle;
            if (!rst && wake_rst < 0) begin
                wake_rst = cycle;
                released = 1'b1;
            end
            if (released && rst && wake_dvalid < 0) wake_rst_again++;
            if (coarse) seen_coarse = 1;
            if (seen_coarse && !coarse && wake_coarse < 0) wake_coarse = cycle;
            if (dvalid && wake_dvalid < 0) wake_dvalid = cycle;
            if (late && wake_dvalid < 0) fail("LATE during warm-up");
            @(negedge clk);
        end
    endtask

    task automatic expect_count(input string name, input int seen, input int wanted);
        if (seen != wanted)
            fail($sformatf("%s at cycle %0d, expected %0d", name, seen, wanted));
    endtask

    // =========================================================================
    // Cases
    // =========================================================================

    int late_before, valid_before;

    // watchdog
    initial begin
        #200000;
        fail("bench did not finish");
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        for (int i = 0; i < MAX_EDGES; i++) begin
            expected_code[i] = -1;
            expected_to[i]   = '0;
        end

        // Reference spot values
        if (reference_code(12'b101010101010, 3) != 255) fail("reference at full scale");
        if (reference_code(12'b000000000000, 0) != 0)   fail("reference at zero");
        if (reference_code(12'b010101010101, 2) != 128) fail("reference at mid scale");

        // Wake sequence and DVALID timing
        wake(40);
        expect_count("AEN rise",    wake_aen,    1);
        expect_count("RST fall",    wake_rst,    RELEASE_EDGE);
        expect_count("COARSE fall", wake_coarse, COARSE_END);
        expect_count("DVALID rise", wake_dvalid, DVALID_EDGE);
        if (DVALID_EDGE > 30) fail("wake longer than 30 cycles");
        if (wake_rst_again != 0) fail("flush during wake");

        // Random codes at the nominal chain delay
        late_before = late_count;
        valid_before = valid_count;
        repeat (200) @(negedge clk);
        if (late_count != late_before) fail("LATE at 38 ns chain delay");
        if (valid_count - valid_before < 199) fail("codes missing at 38 ns chain delay");

        // Code correction and clamp
        directed[0] = {12'b101010101010, 2'd3};
        directed[1] = {12'b000000000000, 2'd0};
        directed[2] = {12'b010101010101, 2'd2};
        directed[3] = {12'b100000000000, 2'd0};
        directed[4] = {12'b011010101010, 2'd3};
        directed[5] = {12'b000000000010, 2'd1};
        directed[6] = {12'b101010101010, 2'd0};
        directed_next = 0;
        directed_count = 7;
        valid_before = valid_count;
        repeat (10) @(negedge clk);
        if (valid_count - valid_before < 10) fail("directed codes missing");

        // Stage 3 never raises slew-done
        stuck = 6'b000100;
        chain_ns = 40.0;
        late_before = late_count;
        valid_before = valid_count;
        repeat (60) @(negedge clk);
        if (late_count != late_before) fail("LATE with stage 3 timed out and EOC high");
        if (valid_count - valid_before < 59) fail("codes missing with stage 3 timed out");
        stuck = '0;
        chain_ns = 38.0;
        repeat (4) @(negedge clk);

        // One late chain, slow flush acknowledge
        idle_delay = 2;
        late_once_ns = 60.0;
        late_before = late_count;
        repeat (20) @(negedge clk);
        if (late_count - late_before != 1) fail("one late chain must raise LATE once");
        if (!dvalid) fail("DVALID not back after the flush");
        idle_delay = 0;

        // Chain delay swept from 35 to 65 ns
        for (int step = 0; step <= 120; step++) begin
            chain_ns = 35.0 + 0.25 * step;
            late_before = late_count;
            valid_before = valid_count;
            repeat (6) @(negedge clk);
            if (chain_ns < 49.0 && late_count != late_before)
                fail($sformatf("LATE at %.2f ns chain delay", chain_ns));
            if (chain_ns > 51.0 && step > 0 && valid_count != valid_before &&
                chain_ns - 0.25 > 51.0)
                fail($sformatf("DVALID at %.2f ns chain delay", chain_ns));
        end
        chain_ns = 38.0;
        repeat (10) @(negedge clk);
        if (!dvalid) fail("DVALID not back after the sweep");

        // Every stage times out during warm-up, chains late at first
        all_timeout = 1'b1;
        chain_ns = 60.0;
        fork
            begin
                repeat (16) @(negedge clk);
                chain_ns = 35.0;
            end
        join_none
        wake(30);
        expect_count("DVALID rise with timeouts", wake_dvalid, DVALID_EDGE);
        if (wake_rst_again != 0) fail("flush during a warm-up with timeouts");
        late_before = late_count;
        repeat (20) @(negedge clk);
        if (late_count != late_before) fail("LATE with every stage timed out");
        all_timeout = 1'b0;
        chain_ns = 38.0;

        // EN low during conversion
        repeat (10) @(negedge clk);
        #10 en = 1'b0;
        repeat (3) @(negedge clk);
        #2;
        if (aen !== 1'b0 || rst !== 1'b1 || dvalid !== 1'b0) fail("power-down outputs");

        $display("codes_checked = %0d", valid_count);
        $display("late_events = %0d", late_count);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
