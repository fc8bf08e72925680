// ----------------------------------------------------------------------------
// throw_sequencer_reset_tb.sv    Unknown outputs of the throw sequencer after reset
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Every flop starts at x in Icarus and the clock stays stopped until reset
// has asserted, so no known value reaches the state before the reset does.
// One DUT sees RST_N fall from 1, the other from x.
module throw_sequencer_reset_tb;

    localparam real PERIOD       = 100.0;
    localparam int  HELD_CYCLES  = 4;
    localparam int  AFTER_CYCLES = 40;

    logic       clk         = 1'b0;
    logic       running     = 1'b0;
    logic       rst_n_high  = 1'b1;
    logic       rst_n_x     = 1'bx;
    logic       throw_en    = 1'b1;
    logic [1:0] sel         = 2'd2;

    logic [8:0] outputs_high, outputs_x;

    int checks, unknowns, unknown_at_start;

    // ------------------------------------------------------------------------
    // DUTs
    // ------------------------------------------------------------------------

    throw_sequencer from_high (
        .clk       (clk),
        .rst_n     (rst_n_high),
        .throw_en  (throw_en),
        .sel       (sel),
        .series_on (outputs_high[8:5]),
        .shunt_on  (outputs_high[4:1]),
        .boost     (outputs_high[0])
    );

    throw_sequencer from_x (
        .clk       (clk),
        .rst_n     (rst_n_x),
        .throw_en  (throw_en),
        .sel       (sel),
        .series_on (outputs_x[8:5]),
        .shunt_on  (outputs_x[4:1]),
        .boost     (outputs_x[0])
    );

    initial begin
        wait (running);
        forever #(PERIOD / 2) clk = ~clk;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    function automatic int unknown_bits(logic [8:0] value);
        int count = 0;
        foreach (value[bit_index])
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
                count++;
        return count;
    endfunction

    task automatic check_known(string when);
        int found;
        found = unknown_bits(outputs_high) + unknown_bits(outputs_x);
        checks++;
        unknowns += found;
        if (found != 0)
            $display("unknown at %0.1f ns, %s: from 1 %b, from x %b",
                     $realtime, when, outputs_high, outputs_x);
    endtask

    task automatic check_cycles(int count, string when);
        repeat (count) begin
            @(posedge clk);
            #1;
            check_known(when);
        end
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        #5;
        unknown_at_start = unknown_bits(outputs_high) + unknown_bits(outputs_x);
        $display("unknown output bits before reset: %0d of 18", unknown_at_start);

        // Reset with the clock stopped
        rst_n_high = 1'b0;
        rst_n_x    = 1'b0;
        #1;
        check_known("reset asserted, no clock yet");

        running = 1'b1;
        check_cycles(HELD_CYCLES, "reset held");

        // Release between edges, then through the make and the BOOST window
        #20;
        rst_n_high = 1'b1;
        rst_n_x    = 1'b1;
        #1;
        check_known("reset released");
        check_cycles(AFTER_CYCLES, "after release");

        // Short pulse with SEL moving
        sel = 2'd3;
        #30;
        rst_n_high = 1'b0;
        rst_n_x    = 1'b0;
        #1;
        check_known("short pulse");
        #19;
        rst_n_high = 1'b1;
        rst_n_x    = 1'b1;
        check_cycles(AFTER_CYCLES, "after the short pulse");

        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
