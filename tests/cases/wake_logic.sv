// ============================================================================
// wake_logic.sv    realignment logic for the wake testbench
// ============================================================================

// The shim steps Icarus in units of the time unit, so keep it at 1 ps.
`timescale 1ps / 1ps

module wake_logic (
    input  logic [4:0] in,
    output logic [5:0] out
);

    // ------------------------------------------------------------------------
    // Timing (ps)
    // ------------------------------------------------------------------------

    localparam int FIRST_RELEASE = 1000;
    localparam int WORD_WAIT     = 2400;
    localparam int CLOSE_WAIT    = 600;
    localparam int RESET_HOLD    = 100;

    logic       ref_clk, div_clk;
    logic [2:0] word, lock_word, sel;
    logic       mmd_rst, release_req, sampler_en, awaiting_edge;
    int         ref_edges, releases;

    assign ref_clk = in[0];
    assign div_clk = in[1];
    assign word    = in[4:2];
    assign out     = {sampler_en, release_req, mmd_rst, sel};

    // Gate closings land at scattered points of the divider count, so every
    // release starts from another state of the cells.
    function automatic int scatter(input int index);
        return 310 + 370 * ((index * 5) % 9);
    endfunction

    initial begin
        $display("wake_logic: loaded");
        sel           = 3'd0;
        lock_word     = 3'd0;
        mmd_rst       = 1'b1;
        release_req   = 1'b0;
        sampler_en    = 1'b1;
        awaiting_edge = 1'b0;
        ref_edges     = 0;
        releases      = 0;
        #(FIRST_RELEASE) mmd_rst = 1'b0;
    end

    // ------------------------------------------------------------------------
    // Reference edges: first release, lock reading, then reading and release
    // ------------------------------------------------------------------------

    int index;

    always @(posedge ref_clk) begin
        index     = ref_edges;
        ref_edges = ref_edges + 1;
        if (index == 0) begin
            release_req = 1'b1;
        end else if (index == 1) begin
            #(WORD_WAIT);
            lock_word  = word;
            sampler_en = 1'b0;
            $display("wake_logic: lock word %0d", word);
            #(scatter(0)) release_req = 1'b0;
            #(CLOSE_WAIT);
            mmd_rst    = 1'b1;
            sampler_en = 1'b1;
        end else if (index % 2 == 0) begin
            #(WORD_WAIT);
            sel        = word - lock_word;
            sampler_en = 1'b0;
            $display("wake_logic: release %0d word %0d sel %0d", index / 2 - 1, word, word - lock_word);
            #(RESET_HOLD) mmd_rst = 1'b0;
        end else begin
            release_req   = 1'b1;
            awaiting_edge = 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // After each first divider edge, close the gate and reset the cells
    // ------------------------------------------------------------------------

    always @(posedge div_clk) begin
        if (awaiting_edge) begin
            awaiting_edge = 1'b0;
            releases      = releases + 1;
            #(scatter(releases)) release_req = 1'b0;
            #(CLOSE_WAIT);
            mmd_rst    = 1'b1;
            sampler_en = 1'b1;
        end
    end

endmodule
