`timescale 1ns / 1ps
module sequencer_vector (input logic [3:0] inputs, output logic [26:0] outputs);
    logic pwr, az, integ, samp, xa, xb, chop, off, valid;
    logic [17:0] s;
    sequencer core (.clk(inputs[3]), .rst_n(inputs[2]), .enable(inputs[1]), .hold(inputs[0]),
                    .pwr, .az, .integ, .samp, .xa, .xb, .chop, .off, .s, .valid);
    assign outputs = {pwr, az, integ, samp, xa, xb, chop, off, s, valid};
endmodule
