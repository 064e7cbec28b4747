// -----------------------------------------------------------------------------
// sequencer_vector.sv    sequencer with vector ports for d_cosim
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// vlnggen reorders the ports of its top level, so the channel sees one input
// and one output vector, both MSB first.
module sequencer_vector (
    input  logic [4:0]  inputs,
    output logic [26:0] outputs
);

    logic        pwr, az, integ, samp, xa, xb, chop, off, valid;
    logic [17:0] s;

    sequencer core (
        .clk       (inputs[4]),
        .rst_n     (inputs[3]),
        .enable    (inputs[2]),
        .hold      (inputs[1]),
        .supply_ok (inputs[0]),
        .pwr, .az, .integ, .samp, .xa, .xb, .chop, .off, .s, .valid
    );

    assign outputs = {pwr, az, integ, samp, xa, xb, chop, off, s, valid};

endmodule
