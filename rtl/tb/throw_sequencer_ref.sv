// ----------------------------------------------------------------------------
// throw_sequencer_ref.sv    Timestamp reference model of the throw sequencer
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// The model keeps the edge number of every event and compares distances
// between them, where the RTL runs down counters. Outputs follow the RTL to
// the cycle, synchronisers included.
module throw_sequencer_ref #(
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

    typedef enum {IN_RESET, OPEN, CONNECTED} state_t;

    localparam int RELEASE_EDGES = 2;

    state_t     state;
    int         edge_number;
    int         high_edges;
    int         released_at;
    int         changed_at;
    int         made_at;
    logic [2:0] awaited;
    logic [2:0] request;
    logic [2:0] newer, older;
    int         newer_at, older_at;

    function automatic logic [3:0] arm_of(logic [2:0] throw_request);
        return throw_request[2] ? 4'(1 << throw_request[1:0]) : 4'b0000;
    endfunction

    task automatic open_arms();
        series_on = 4'b0000;
        shunt_on  = 4'b1111;
    endtask

    initial edge_number = 0;

    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state      = IN_RESET;
            high_edges = 0;
            open_arms();
            boost      = 1'b0;
        end else begin
            edge_number = edge_number + 1;

            // Synchronised request
            // The FSM sees the input sampled two edges ago, or zero where that
            // sample was taken while the reset synchroniser still held.
            request  = (state != IN_RESET && older_at > released_at) ? older : 3'b000;
            older    = newer;
            older_at = newer_at;
            newer    = {throw_en, sel};
            newer_at = edge_number;

            case (state)
                // Reset synchroniser
                // The release edge counts as a break towards throw request 0.
                IN_RESET: begin
                    high_edges = high_edges + 1;
                    if (high_edges == RELEASE_EDGES) begin
                        state       = OPEN;
                        released_at = edge_number;
                        changed_at  = edge_number;
                        awaited     = 3'b000;
                    end
                end

                // Dead time
                OPEN: begin
                    boost = 1'b1;
                    if (request != awaited) begin
                        awaited    = request;
                        changed_at = edge_number;
                    end else if (edge_number - changed_at >= DEAD) begin
                        state     = CONNECTED;
                        made_at   = edge_number;
                        series_on = arm_of(awaited);
                        shunt_on  = ~arm_of(awaited);
                    end
                end

                // Connected, boost window
                CONNECTED: begin
                    if (request != awaited) begin
                        state      = OPEN;
                        awaited    = request;
                        changed_at = edge_number;
                        open_arms();
                        boost      = 1'b1;
                    end else begin
                        boost = (edge_number - made_at < BOOST);
                    end
                end
            endcase
        end
    end

endmodule
