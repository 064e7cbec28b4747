// -----------------------------------------------------------------------------
// sequencer_unknown_stub.sv    sequencer stand-in with three unknown outputs
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// chop is never reset (x until the first read), valid is left undriven (z),
// s3 is tied to x and code2 too, so the reset test must count exactly 4.
module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        hold,
    input  logic        supply_ok,
    input  logic        ref_read,
    input  logic        trim_write,
    input  logic [5:0]  trim,
    output logic        pwr,
    output logic        az,
    output logic        integ,
    output logic        samp,
    output logic        xa,
    output logic        xb,
    output logic        chop,
    output logic        off,
    output logic [17:0] s,
    output wire         valid,
    output logic [5:0]  code
);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            pwr   <= 1'b0;
            az    <= 1'b0;
            integ <= 1'b0;
            samp  <= 1'b0;
            xa    <= 1'b0;
            xb    <= 1'b0;
            off   <= 1'b0;
        end else begin
            pwr <= enable;
        end

    always_ff @(posedge clk)
        if (rst_n && enable === 1'b1)
            chop <= 1'b0;

    assign s    = {14'd0, 1'bx, 3'd0};
    assign code = {3'd4, 1'bx, 2'd0};

endmodule
