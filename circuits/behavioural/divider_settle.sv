// ============================================================================
// divider_settle.sv    carrier-free divider chain with the modulator
// ============================================================================

// The shim steps Icarus in units of the time unit, and divider edges are
// logged in it, so the unit is 1 fs.
`timescale 1fs / 1fs

module divider_settle (
    input  logic [0:0] in,
    output logic [0:0] out
);

    // ------------------------------------------------------------------------
    // Plusargs
    // ------------------------------------------------------------------------

    // in[0] runs at half the carrier rate, so each of its cycles stands for
    // one input cycle of the MMD and a period of M cycles holds 2 M carrier
    // cycles. A missing plusarg ends the run to avoid a silent default.
    logic [4:0]  nint;
    logic [15:0] frac;
    real         release_ps;
    int          value;

    initial begin
        if (!$value$plusargs("nint=%d", value)) begin
            $display("divider_settle: +nint missing");
            $fatal(1);
        end
        nint = value[4:0];
        if (!$value$plusargs("frac=%d", value)) begin
            $display("divider_settle: +frac missing");
            $fatal(1);
        end
        frac = value[15:0];
        if (!$value$plusargs("release=%f", release_ps)) begin
            $display("divider_settle: +release missing");
            $fatal(1);
        end
        $display("divider_settle: nint %0d frac %0d release %.4f ps", nint, frac, release_ps);
    end

    // ------------------------------------------------------------------------
    // Reset, released at a set time
    // ------------------------------------------------------------------------

    logic rst_n;

    initial begin
        rst_n = 1'b0;
        #(release_ps * 1e3);
        rst_n = 1'b1;
    end

    // ------------------------------------------------------------------------
    // Modulator and counter
    // ------------------------------------------------------------------------

    logic [4:0] modulus, applied;
    logic [4:0] count;
    logic       div_clk;
    longint     edges;

    mash111 modulator (
        .div_clk   (div_clk),
        .rst_n     (rst_n),
        .en        (1'b1),
        .frac_mode (1'b1),
        .nint      (nint),
        .frac      (frac),
        .modulus   (modulus)
    );

    // The modulus present after divider edge k sets the period from edge
    // k + 1 to k + 2, as in the transistor MMD. The first period after the
    // release runs at nint.
    always @(posedge in[0] or negedge rst_n) begin
        if (!rst_n) begin
            count   <= '0;
            applied <= nint;
            div_clk <= 1'b0;
            edges   <= 0;
        end else if (count == applied - 5'd1) begin
            $display("divider_settle: edge %0d at %0d fs period %0d", edges, $time, applied);
            count   <= '0;
            applied <= modulus;
            div_clk <= 1'b1;
            edges   <= edges + 1;
        end else begin
            count <= count + 5'd1;
            if (count == (applied >> 1) - 5'd1)
                div_clk <= 1'b0;
        end
    end

    assign out[0] = div_clk;

endmodule
