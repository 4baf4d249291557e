// ============================================================================
// ref_place.sv    reference placed from the first divider edges
// ============================================================================

// Bench source for the loop decks, inside ngspice d_cosim. It sends one probe
// pulse to time its own path to the reference pin, watches the divider's
// first governed edges, and from them starts the reference clock at the lock
// position (plus a planted offset) and enables the PFD half a reference
// period before the closing divider edge. It raises done once the loop has
// run the cycles asked for, which the deck's stop condition watches.
//
//   in[1]   reference at the PFD pin, through an adc_bridge
//   in[0]   divider clock at the PFD pin, through an adc_bridge
//   out[2]  done
//   out[1]  PFD enable
//   out[0]  reference source, to a dac_bridge and the 50 ohm source
//
// Times in the plusargs are in ps. The bridges' delays and the module's own
// output delay appear in the probe's path and in the divider edges alike, so
// they cancel in the placement.
//
// Icarus runs one simulation a process, and a second ivlng d_cosim instance
// in the same deck fails. A deck that also needs other Verilog in d_cosim
// instantiates this module inside one top with it, as loop_cosim.sv does
// with the modulator.

`timescale 1fs / 1fs

module ref_place (
    input  logic [1:0] in,
    output logic [2:0] out
);

    // ------------------------------------------------------------------------
    // Plusargs
    // ------------------------------------------------------------------------

    real    after, probe, period, q_first, q_second, offset;
    integer first, second, close, cycles;

    task automatic need_real(input string name, output real value);
        if (!$value$plusargs({name, "=%f"}, value)) begin
            $display("ref_place: +%s missing", name);
            $fatal(1);
        end
    endtask

    task automatic need_int(input string name, output integer value);
        if (!$value$plusargs({name, "=%d"}, value)) begin
            $display("ref_place: +%s missing", name);
            $fatal(1);
        end
    endtask

    initial begin
        need_real("after", after);
        need_real("probe", probe);
        need_real("period", period);
        need_real("q_first", q_first);
        need_real("q_second", q_second);
        need_real("offset", offset);
        need_int("first", first);
        need_int("second", second);
        need_int("close", close);
        need_int("cycles", cycles);
        if (!(second > first && close > second && probe < after)) begin
            $display("ref_place: needs first < second < close and the probe before the release");
            $fatal(1);
        end
        $display("ref_place: first %0d second %0d close %0d offset %.3f ps", first, second, close, offset);
    end

    // ------------------------------------------------------------------------
    // Probe: delay from a source edge to the reference pin
    // ------------------------------------------------------------------------

    logic ref_source, pfd_en, done, timed, placed;
    real  path, origin;

    assign out = {done, pfd_en, ref_source};

    initial begin
        ref_source = 1'b0;
        pfd_en     = 1'b0;
        done       = 1'b0;
        timed      = 1'b0;
        placed     = 1'b0;
        #(probe * 1e3);
        ref_source = 1'b1;
        #(period * 5e2);
        ref_source = 1'b0;
    end

    always @(posedge in[1]) begin
        if (!timed && $realtime >= probe * 1e3) begin
            path  = $realtime * 1e-3 - probe;
            timed = 1'b1;
        end
    end

    // ------------------------------------------------------------------------
    // Divider edges after the release
    // ------------------------------------------------------------------------

    integer count = 0;
    real    at_first, enable;

    always @(posedge in[0]) begin
        if ($realtime >= after * 1e3 && !placed) begin
            if (count == first)
                at_first = $realtime * 1e-3;
            if (count == second) begin
                if (!timed) begin
                    $display("ref_place: the probe never reached the reference pin");
                    $fatal(1);
                end
                origin = (at_first - q_first - first * period
                          + $realtime * 1e-3 - q_second - second * period) / 2.0;
                enable = origin + close * period - period / 2.0;
                placed = 1'b1;
            end
            count = count + 1;
        end
    end

    // ------------------------------------------------------------------------
    // Reference clock and PFD enable
    // ------------------------------------------------------------------------

    // Every edge time is computed from the origin, so rounding never adds up.
    integer index;
    real    next_edge;

    initial begin
        wait (placed);
        index = second + 1;
        while (origin + index * period + offset - path < $realtime * 1e-3 + 100.0)
            index = index + 1;
        if (enable < origin + index * period + offset - path) begin
            $display("ref_place: the PFD would be enabled before the reference starts");
            $fatal(1);
        end
        $display("ref_place: path %.4f ps origin %.4f ps first reference %0d enable %.4f ps",
                 path, origin, index, enable);
        forever begin
            next_edge = origin + index * period + offset - path;
            #(next_edge * 1e3 - $realtime);
            ref_source = 1'b1;
            #((next_edge + period / 2.0) * 1e3 - $realtime);
            ref_source = 1'b0;
            index = index + 1;
        end
    end

    initial begin
        wait (placed);
        #(enable * 1e3 - $realtime);
        pfd_en = 1'b1;
        #((enable + (cycles + 1) * period) * 1e3 - $realtime);
        done = 1'b1;
    end

endmodule
