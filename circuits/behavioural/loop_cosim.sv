// ============================================================================
// loop_cosim.sv    modulator and reference placer in one d_cosim
// ============================================================================

// Icarus runs one simulation a process, so a deck that needs both the
// modulator and the reference placer gets them from this one image.
//
//   in[2]     reference at the PFD pin
//   in[1]     rst_n
//   in[0]     divider clock
//   out[6:4]  done, PFD enable, reference source (ref_place)
//   out[3:0]  p3..p0 (mash111_cosim)

`timescale 1fs / 1fs

module loop_cosim (
    input  logic [2:0] in,
    output logic [6:0] out
);

    mash111_cosim modulator (
        .in  (in[1:0]),
        .out (out[3:0])
    );

    ref_place placer (
        .in  ({in[2], in[0]}),
        .out (out[6:4])
    );

endmodule
