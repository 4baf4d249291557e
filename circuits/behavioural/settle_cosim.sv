// ============================================================================
// settle_cosim.sv    carrier-free divider and reference placer in one d_cosim
// ============================================================================

// Icarus runs one simulation a process, so the settling deck gets its
// divider and its reference placer from this one image.
//
//   in[2]     reference at the PFD pin
//   in[1]     divider clock at the PFD pin
//   in[0]     oscillator at half the carrier rate
//   out[3:1]  done, PFD enable, reference source (ref_place)
//   out[0]    divider output (divider_settle)
//
// d_cosim gives every output one delay. The deck sets it for the divider
// output; the placer's share of it lies in its probe's path and in the
// divider edges alike, so it cancels in the placement.

`timescale 1fs / 1fs

module settle_cosim (
    input  logic [2:0] in,
    output logic [3:0] out
);

    divider_settle divider (
        .in  (in[0:0]),
        .out (out[0:0])
    );

    ref_place placer (
        .in  (in[2:1]),
        .out (out[3:1])
    );

endmodule
