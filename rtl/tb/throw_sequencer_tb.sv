// ----------------------------------------------------------------------------
// throw_sequencer_tb.sv    Self-checking bench of the throw sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module throw_sequencer_tb;

    localparam int  DEAD          = 3;
    localparam int  BOOST         = 16;
    localparam real PERIOD        = 100.0;
    localparam int  RANDOM_STEPS  = 4000;
    localparam int  ERRORS_SHOWN  = 20;

    // Inputs change at least EDGE_GUARD ns away from a rising CLK edge, so
    // that the DUT and the model never race for a sample.
    localparam int  EDGE_GUARD    = 5;

    logic       clk      = 1'b0;
    logic       rst_n    = 1'b1;
    logic       throw_en = 1'b0;
    logic [1:0] sel      = 2'd0;

    logic [3:0] series_on, shunt_on;
    logic       boost;
    logic [3:0] model_series_on, model_shunt_on;
    logic       model_boost;

    int seed;
    int checks, errors;
    int makes, breaks, reset_pulses;
    bit armed;

    // ------------------------------------------------------------------------
    // DUT and reference model
    // ------------------------------------------------------------------------

    throw_sequencer #(.DEAD(DEAD), .BOOST(BOOST)) dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .throw_en  (throw_en),
        .sel       (sel),
        .series_on (series_on),
        .shunt_on  (shunt_on),
        .boost     (boost)
    );

    throw_sequencer_ref #(.DEAD(DEAD), .BOOST(BOOST)) model (
        .clk       (clk),
        .rst_n     (rst_n),
        .throw_en  (throw_en),
        .sel       (sel),
        .series_on (model_series_on),
        .shunt_on  (model_shunt_on),
        .boost     (model_boost)
    );

    always #(PERIOD / 2) clk = ~clk;

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    task automatic expect_that(bit ok, string what);
        checks++;
        if (!ok) begin
            errors++;
            if (errors <= ERRORS_SHOWN)
                $display("mismatch at %0.1f ns: %s (series %b, shunt %b, boost %b; model %b %b %b)",
                         $realtime, what, series_on, shunt_on, boost,
                         model_series_on, model_shunt_on, model_boost);
        end
    endtask

    // Icarus 13 gives $isunknown of a concatenation as 1 with every bit
    // known, so the bits are counted one by one.
    function automatic int unknown_bits(logic [8:0] value);
        int count = 0;
        foreach (value[bit_index])
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1)
                count++;
        return count;
    endfunction

    // Arm history for the dead time and the BOOST window
    logic [3:0] last_series;
    int         open_edges;
    int         since_make;
    bit         in_window;
    bit         after_break;

    task automatic forget_history();
        last_series = 4'b0000;
        open_edges  = 0;
        in_window   = 1'b0;
        after_break = 1'b0;
    endtask

    always @(series_on)
        if (armed)
            expect_that($countones(series_on) <= 1, "two series arms on");

    // Asynchronous reset, checked before any CLK edge can follow
    always @(negedge rst_n)
        if (armed) begin
            #0.5;
            expect_that(series_on === 4'b0000 && shunt_on === 4'b1111 && boost === 1'b0,
                        "reset did not open every arm at once");
            forget_history();
        end

    always @(posedge clk)
        if (armed) begin
            #1;

            // Properties
            expect_that(unknown_bits({series_on, shunt_on, boost}) == 0, "unknown output bit");
            expect_that(shunt_on === ~series_on, "shunt arms not the complement of the series arms");
            if (!rst_n)
                expect_that(series_on === 4'b0000 && shunt_on === 4'b1111 && boost === 1'b0,
                            "outputs left their reset values during reset");

            // Dead time
            // Every edge with all series arms off and reset released counts,
            // so the wait after a reset release is judged as well.
            if (rst_n && last_series == 4'b0000)
                open_edges++;
            if (series_on !== last_series) begin
                if (last_series == 4'b0000) begin
                    makes++;
                    expect_that(open_edges >= DEAD,
                                $sformatf("make after %0d open edges", open_edges));
                    since_make  = 0;
                    in_window   = 1'b1;
                    after_break = 1'b0;
                end else if (series_on == 4'b0000) begin
                    breaks++;
                    open_edges  = 0;
                    in_window   = 1'b0;
                    after_break = 1'b1;
                end else begin
                    expect_that(1'b0, "series arm moved without a break");
                    open_edges  = 0;
                    in_window   = 1'b0;
                    after_break = 1'b1;
                end
            end else if (in_window) begin
                since_make++;
            end
            last_series = series_on;

            // BOOST window
            // A make with THROW_EN low turns no series arm on, so after a
            // break BOOST is only known to hold for DEAD + BOOST edges.
            if (after_break && open_edges < DEAD + BOOST)
                expect_that(boost === 1'b1, "BOOST low between the break and the make");
            if (in_window)
                expect_that(boost === (since_make < BOOST),
                            $sformatf("BOOST %b on edge %0d after the make", boost, since_make));

            // Reference model, to the cycle
            expect_that(series_on === model_series_on, "series arms differ from the model");
            expect_that(shunt_on === model_shunt_on, "shunt arms differ from the model");
            expect_that(boost === model_boost, "BOOST differs from the model");
        end

    // ------------------------------------------------------------------------
    // Stimulus
    // ------------------------------------------------------------------------

    // Wait for the next rising edge and then offset ns
    task automatic next_cycle(int offset = 20);
        @(posedge clk);
        #(offset);
    endtask

    task automatic wait_cycles(int count);
        repeat (count) next_cycle();
    endtask

    task automatic choose(bit enable, logic [1:0] throw_select);
        throw_en = enable;
        sel      = throw_select;
    endtask

    // A pulse may span a CLK edge, but its release keeps clear of one.
    task automatic pulse_reset(real width);
        reset_pulses++;
        rst_n = 1'b0;
        #(width);
        rst_n = 1'b1;
    endtask

    task automatic directed();
        // Throws in turn, each held past the BOOST window
        for (int throw_select = 0; throw_select < 4; throw_select++) begin
            choose(1'b1, 2'(throw_select));
            wait_cycles(30);
        end

        // Throw back to 0, the longest step of the select decoder
        choose(1'b1, 2'd0);
        wait_cycles(30);

        // THROW_EN low and high again
        choose(1'b0, 2'd0);
        wait_cycles(30);
        choose(1'b1, 2'd2);
        wait_cycles(30);

        // SEL moving within the dead time restarts it
        for (int hold = 1; hold <= DEAD + 2; hold++) begin
            for (int step = 0; step < 4; step++) begin
                choose(1'b1, 2'(step + hold));
                wait_cycles(hold);
            end
            wait_cycles(30);
        end

        // A change on each edge around the end of the BOOST window
        for (int late = BOOST - 2; late <= BOOST + 2; late++) begin
            choose(1'b1, 2'(late));
            wait_cycles(DEAD + late);
        end
        wait_cycles(30);

        // Short reset pulse between two edges while SEL moves, THROW_EN high
        choose(1'b1, 2'd1);
        wait_cycles(30);
        next_cycle(10);
        sel = 2'd2;
        #10;
        pulse_reset(30.0);
        next_cycle(15);
        sel = 2'd3;
        next_cycle(15);
        sel = 2'd0;
        wait_cycles(30);

        // Short reset pulse across an edge, SEL moving on the same cycle
        next_cycle(70);
        sel = 2'd1;
        #5;
        pulse_reset(50.0);
        sel = 2'd2;
        wait_cycles(30);

        // Reset pulse of 1 ns in the dead time
        choose(1'b1, 2'd3);
        next_cycle(40);
        wait_cycles(2);
        next_cycle(7);
        pulse_reset(1.0);
        wait_cycles(30);

        // Long reset with requests moving under it
        next_cycle(30);
        rst_n = 1'b0;
        for (int step = 0; step < 8; step++) begin
            choose(step[0], 2'(step));
            wait_cycles(1);
        end
        rst_n = 1'b1;
        wait_cycles(30);
    endtask

    // Fixed-seed walk. Holds are drawn short (inside the dead time) and long
    // (past the BOOST window) alike, and one step in 25 carries a reset pulse.
    task automatic random_walk();
        int hold, offset, chance;
        real width, release_at;

        for (int step = 0; step < RANDOM_STEPS; step++) begin
            offset = EDGE_GUARD + $unsigned($random(seed)) % (100 - 2 * EDGE_GUARD);
            next_cycle(offset);

            chance = $unsigned($random(seed)) % 100;
            if (chance < 4) begin
                width      = 1.0 + $unsigned($random(seed)) % 120;
                release_at = offset + width;
                while (release_at - 100.0 * $floor(release_at / 100.0) < EDGE_GUARD ||
                       release_at - 100.0 * $floor(release_at / 100.0) > 100 - EDGE_GUARD) begin
                    width      = width + EDGE_GUARD;
                    release_at = offset + width;
                end
                pulse_reset(width);
            end else if (chance < 14) begin
                throw_en = ~throw_en;
            end else if (chance < 18) begin
                choose($unsigned($random(seed)) % 2, 2'($unsigned($random(seed)) % 4));
            end else begin
                sel = 2'($unsigned($random(seed)) % 4);
                if (chance < 22)
                    throw_en = 1'b1;
            end

            if ($unsigned($random(seed)) % 2)
                hold = $unsigned($random(seed)) % (DEAD + 3);
            else
                hold = DEAD + 2 + $unsigned($random(seed)) % (2 * BOOST + 10);
            wait_cycles(hold);
        end
    endtask

    initial begin
        if (!$value$plusargs("seed=%d", seed))
            seed = 1;

        // First reset before the first CLK edge
        #10;
        rst_n = 1'b0;
        armed = 1'b1;
        #0.5;
        expect_that(series_on === 4'b0000 && shunt_on === 4'b1111 && boost === 1'b0,
                    "reset did not open every arm at once");
        forget_history();
        wait_cycles(3);
        choose(1'b1, 2'd0);
        next_cycle(30);
        rst_n = 1'b1;
        wait_cycles(30);

        directed();
        random_walk();
        wait_cycles(2 * BOOST);

        $display("makes = %0d", makes);
        $display("breaks = %0d", breaks);
        $display("reset_pulses = %0d", reset_pulses);
        $display("checks = %0d", checks);
        $display("errors = %0d", errors);
        $finish;
    end

endmodule
