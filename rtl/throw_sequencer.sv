// ----------------------------------------------------------------------------
// throw_sequencer.sv    Break-before-make throw sequencer
// ----------------------------------------------------------------------------

module throw_sequencer #(
    parameter int DEAD  = 3,
    parameter int BOOST = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       throw_en,
    input  logic [1:0] sel,
    output logic [3:0] series_on,
    output logic [3:0] shunt_on,
    output logic       boost
);

    // ------------------------------------------------------------------------
    // Reset and input synchronisers
    // ------------------------------------------------------------------------

    // Reset asserts at once and releases on CLK, so that the dead-time
    // count always starts from a clean edge.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    logic [2:0] request_meta;
    logic [2:0] request;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            request_meta <= 3'b000;
            request      <= 3'b000;
        end else begin
            request_meta <= {throw_en, sel};
            request      <= request_meta;
        end

    // ------------------------------------------------------------------------
    // Break, dead time, make
    // ------------------------------------------------------------------------

    localparam int COUNT_BITS = $clog2(DEAD + 1);

    logic                  connected;
    logic [2:0]            held;
    logic [COUNT_BITS-1:0] dead_count;
    logic [3:0]            series_next;

    assign series_next = held[2] ? 4'b0001 << held[1:0] : 4'b0000;

    // Any change of the request while the arms are open restarts the dead
    // time, so a throw is connected only after its request has held still
    // for DEAD cycles with every series arm off.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            connected  <= 1'b0;
            held       <= 3'b000;
            dead_count <= COUNT_BITS'(DEAD - 1);
            series_on  <= 4'b0000;
            shunt_on   <= 4'b1111;
        end else if (connected) begin
            if (request != held) begin
                connected  <= 1'b0;
                held       <= request;
                dead_count <= COUNT_BITS'(DEAD - 1);
                series_on  <= 4'b0000;
                shunt_on   <= 4'b1111;
            end
        end else if (request != held) begin
            held       <= request;
            dead_count <= COUNT_BITS'(DEAD - 1);
        end else if (dead_count != 0) begin
            dead_count <= dead_count - 1'b1;
        end else begin
            connected <= 1'b1;
            series_on <= series_next;
            shunt_on  <= ~series_next;
        end

    // ------------------------------------------------------------------------
    // Pump boost
    // ------------------------------------------------------------------------

    // Each arm that turns off takes its gate charge from VNEG, so BOOST lets
    // the coarse decision run slices 1 to 3 from the break until BOOST cycles
    // after the make. The count reloads on every cycle that the arms are open.
    localparam int BOOST_BITS = $clog2(BOOST);

    logic [BOOST_BITS-1:0] boost_count;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            boost       <= 1'b0;
            boost_count <= '0;
        end else if (!connected || request != held) begin
            boost       <= 1'b1;
            boost_count <= BOOST_BITS'(BOOST - 1);
        end else if (boost_count != 0) begin
            boost_count <= boost_count - 1'b1;
        end else begin
            boost <= 1'b0;
        end

endmodule
