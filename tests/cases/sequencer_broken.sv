// -----------------------------------------------------------------------------
// sequencer_broken.sv    sequencer stand-in that does not compile
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer (input logic clk, output logic pwr)
    assign pwr = clk
endmodule
