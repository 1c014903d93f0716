// =============================================================================
// nitap_ctrl_reset_tb.sv    unknown-output check of nitap_ctrl after reset
// =============================================================================

`timescale 1ns/1ps

module nitap_ctrl_reset_tb;

    logic        clk = 1'b1;
    logic        en;
    logic [29:0] stage_in;
    logic [3:0]  flash_in;
    logic [18:0] ctrl_out;

    nitap_ctrl dut (
        .clk      (clk),
        .en       (en),
        .stage_in (stage_in),
        .flash_in (flash_in),
        .ctrl_out (ctrl_out)
    );

    always #25 clk = ~clk;

    int x_outputs = 0;

    task automatic count_unknown(input string phase);
        for (int i = 0; i < 19; i++)
            if ($isunknown(ctrl_out[i])) begin
                x_outputs++;
                $display("unknown ctrl_out[%0d] %s at %0.1f ns", i, phase, $realtime);
            end
    endtask

    initial begin
        // Stage inputs are left unknown while EN is low, so the reset alone
        // must clear every output.
        en       = 1'b0;
        stage_in = 'x;
        flash_in = 'x;
        @(negedge clk);
        #1 count_unknown("one edge after EN low");

        repeat (3) @(negedge clk);
        #1 count_unknown("in power-down");

        // Known inputs through a whole wake
        #4;
        stage_in = {6'b000001, 6'b000011, 6'b000000, 6'b111111, 6'b111111};
        flash_in = 4'b0011;
        en       = 1'b1;
        repeat (40) begin
            @(negedge clk);
            #1 count_unknown("during wake");
        end

        $display("x_outputs = %0d", x_outputs);
        $finish;
    end

endmodule
