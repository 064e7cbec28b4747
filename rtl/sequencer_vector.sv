// -----------------------------------------------------------------------------
// sequencer_vector.sv    sequencer with vector ports for d_cosim
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// vlnggen reorders the ports of its top level, so the channel sees one input
// and one output vector, both MSB first.
module sequencer_vector (
    input  logic [12:0] inputs,
    output logic [32:0] outputs
);

    logic        pwr, az, integ, samp, xa, xb, chop, off, valid;
    logic [17:0] s;
    logic [5:0]  code;

    sequencer core (
        .clk        (inputs[12]),
        .rst_n      (inputs[11]),
        .enable     (inputs[10]),
        .hold       (inputs[9]),
        .supply_ok  (inputs[8]),
        .ref_read   (inputs[7]),
        .trim_write (inputs[6]),
        .trim       (inputs[5:0]),
        .pwr, .az, .integ, .samp, .xa, .xb, .chop, .off, .s, .valid, .code
    );

    assign outputs = {pwr, az, integ, samp, xa, xb, chop, off, s, valid, code};

endmodule
