// =============================================================================
// nitap_ctrl.sv    NITAP wake sequencer and output code register
// =============================================================================

`timescale 1ns/1ps

module nitap_ctrl #(
    parameter int POWERUP_CYCLES = 3,
    parameter int COARSE_CYCLES  = 16,
    parameter int WARMUP_CYCLES  = 21,
    parameter int RECOVER_CYCLES = 3
) (
    input  logic        clk,
    input  logic        en,
    input  logic [29:0] stage_in,
    input  logic [3:0]  flash_in,
    output logic [18:0] ctrl_out
);

    // =========================================================================
    // Pin order
    // =========================================================================
    // d_cosim joins the port bits in port order, each vector MSB first, so the
    // deck lists its nodes exactly as in the table. Stage k (1 to 6) is bit
    // k-1 of its group, which puts H6 ahead of H1. Icarus under d_cosim
    // scrambles the top bits of a vector wider than 32 bits, so the inputs
    // are split into four ports.
    //
    //   port       bits     deck nodes, in order
    //   clk                 CLK
    //   en                  EN
    //   stage_in   29:24    H6 H5 H4 H3 H2 H1
    //              23:18    L6 L5 L4 L3 L2 L1
    //              17:12    TO6 TO5 TO4 TO3 TO2 TO1
    //              11:6     SD6 SD5 SD4 SD3 SD2 SD1
    //              5:0      IDLE6 IDLE5 IDLE4 IDLE3 IDLE2 IDLE1
    //   flash_in   3:1      FT2 FT1 FT0
    //              0        EOC
    //   ctrl_out   18:11    DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0
    //              10       DVALID
    //              9        LATE
    //              8:3      TOFLAG5 TOFLAG4 TOFLAG3 TOFLAG2 TOFLAG1 TOFLAG0
    //              2        AEN
    //              1        RST
    //              0        COARSE

    logic       eoc;
    logic [5:0] h, l, timeout, slewdone, idle;
    logic [2:0] ft;

    assign {h, l, timeout, slewdone, idle} = stage_in;
    assign {ft, eoc}                       = flash_in;

    logic [7:0] dout;
    logic [5:0] toflag;
    logic       dvalid, late, aen, rst, coarse;

    assign ctrl_out = {dout, dvalid, late, toflag, aen, rst, coarse};

    // =========================================================================
    // Code correction
    // =========================================================================

    logic [5:0] h_q, l_q, timeout_q, slewdone_q, idle_q;
    logic [2:0] ft_q;
    logic       eoc_q;

    function automatic logic [7:0] corrected(input logic [5:0] high, low,
                                             input logic [2:0] flash);
        logic [8:0] sum;
        sum = 9'(flash[0]) + 9'(flash[1]) + 9'(flash[2]);
        for (int k = 0; k < 6; k++)
            sum = sum + ((9'(high[k]) + 9'(low[k])) << (6 - k));
        return (sum > 9'd255) ? 8'd255 : sum[7:0];
    endfunction

    logic [7:0] code;
    assign code = corrected(h_q, l_q, ft_q);

    // A code is complete when the flash has decided and every stage register
    // was loaded since the last flush (slew-done or timeout seen).
    logic chain_done;
    assign chain_done = eoc_q & (&(slewdone_q | timeout_q));

    // =========================================================================
    // Wake and flush sequencer
    // =========================================================================

    typedef enum logic [1:0] {POWERUP, FLUSH, WARMUP, RUN} state_t;

    localparam int SYNC_CYCLES = 2;
    localparam int COUNT_BITS  = $clog2(WARMUP_CYCLES + COARSE_CYCLES + POWERUP_CYCLES + 2);

    state_t                state;
    logic [COUNT_BITS-1:0] count;
    logic                  waking;
    logic                  en_meta, en_sync;

    assign aen = en_sync;

    always_ff @(negedge clk) begin
        en_meta <= en;
        en_sync <= en & en_meta;

        // EN low clears every register at the next edge without waiting for
        // the synchronizer, so all outputs are known one cycle after EN falls.
        // A fall close to the edge can leave one cycle of mixed state, which
        // the following edge clears. There is no power-on reset, so EN must
        // be low at one falling edge before it first rises.
        if (!en) begin
            state      <= POWERUP;
            count      <= '0;
            waking     <= 1'b1;
            h_q        <= '0;
            l_q        <= '0;
            timeout_q  <= '0;
            slewdone_q <= '0;
            idle_q     <= '0;
            ft_q       <= '0;
            eoc_q      <= 1'b0;
            dout       <= '0;
            toflag     <= '0;
            dvalid     <= 1'b0;
            late       <= 1'b0;
            rst        <= 1'b1;
            coarse     <= 1'b0;
        end else begin

            // stage input register
            h_q        <= h;
            l_q        <= l;
            timeout_q  <= timeout;
            slewdone_q <= slewdone;
            idle_q     <= idle;
            ft_q       <= ft;
            eoc_q      <= eoc;

            // output register
            dout   <= code;
            toflag <= timeout_q;
            dvalid <= 1'b0;
            late   <= 1'b0;

            case (state)

                // The two synchronizer cycles count toward power-up.
                POWERUP: begin
                    if (en_sync)
                        count <= count + 1'b1;
                    if (en_sync && count == COUNT_BITS'(POWERUP_CYCLES - SYNC_CYCLES)) begin
                        state <= FLUSH;
                        count <= COUNT_BITS'(1);
                    end
                end

                // Entered from RUN, the first idle sample predates RST, so it
                // is skipped (count 0). From power-up RST was already high.
                FLUSH: begin
                    count <= COUNT_BITS'(1);
                    if (count != 0 && (&idle_q)) begin
                        state  <= WARMUP;
                        count  <= '0;
                        rst    <= 1'b0;
                        coarse <= waking && (COARSE_CYCLES != 0);
                    end
                end

                // Stage 1 first samples one edge after RST falls, so COARSE is
                // held for one extra cycle to give COARSE_CYCLES updates.
                WARMUP: begin
                    count  <= count + 1'b1;
                    coarse <= waking && (count < COUNT_BITS'(COARSE_CYCLES));
                    if (count == COUNT_BITS'((waking ? WARMUP_CYCLES : RECOVER_CYCLES) - 2)) begin
                        state  <= RUN;
                        waking <= 1'b0;
                    end
                end

                RUN: begin
                    dvalid <= chain_done;
                    late   <= ~chain_done;
                    if (!chain_done) begin
                        state <= FLUSH;
                        count <= '0;
                        rst   <= 1'b1;
                    end
                end

            endcase
        end
    end

endmodule
