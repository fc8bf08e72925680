// ----------------------------------------------------------------------------
// throw_sequencer_cosim.sv    Throw sequencer wrapper for d_cosim
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

// ivlng maps each vector to the d_cosim port list most significant bit
// first, so the bit order below is the order of the bridge ports.
module throw_sequencer_cosim (
    input  wire [4:0] pins_in,    // clk rst_n throw_en sel1 sel0
    output wire [8:0] pins_out    // series 1..4, shunt 1..4, boost
);

    wire [3:0] series_on;
    wire [3:0] shunt_on;
    wire       boost;

    throw_sequencer sequencer (
        .clk       (pins_in[4]),
        .rst_n     (pins_in[3]),
        .throw_en  (pins_in[2]),
        .sel       (pins_in[1:0]),
        .series_on (series_on),
        .shunt_on  (shunt_on),
        .boost     (boost)
    );

    assign pins_out = {series_on[0], series_on[1], series_on[2], series_on[3],
                       shunt_on[0],  shunt_on[1],  shunt_on[2],  shunt_on[3],
                       boost};

endmodule
