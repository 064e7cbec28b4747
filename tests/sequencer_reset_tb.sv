// -----------------------------------------------------------------------------
// sequencer_reset_tb.sv    unknown outputs of the sequencer after reset
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_reset_tb;

    logic       clk        = 1'b0;
    logic       rst_n      = 1'b0;
    logic       enable     = 1'bx;
    logic       hold       = 1'bx;
    logic       supply_ok  = 1'bx;
    logic       ref_read   = 1'bx;
    logic       trim_write = 1'bx;
    logic [5:0] trim       = 6'bx;

    logic        pwr, az, integ, samp, xa, xb, chop, off, valid;
    logic [17:0] s;
    logic [5:0]  code;

    sequencer dut (
        .clk, .rst_n, .enable, .hold, .supply_ok, .ref_read, .trim_write, .trim,
        .pwr, .az, .integ, .samp, .xa, .xb, .chop, .off, .s, .valid, .code
    );

    always #125 clk = ~clk;

    // ---------------------------------------------------------------------------
    // Unknown bits seen after reset
    // ---------------------------------------------------------------------------

    localparam int LINES = 33;

    logic [LINES-1:0] seen_unknown = '0;
    int               samples      = 0;

    function automatic logic [LINES-1:0] lines();
        return {pwr, az, integ, samp, xa, xb, chop, off, s, valid, code};
    endfunction

    function automatic string line_name(input int index);
        string names[9] = '{"valid", "off", "chop", "xb", "xa", "samp", "int", "az", "pwr"};
        if (index < 6)
            return $sformatf("code%0d", index);
        if (index == 6)
            return "valid";
        if (index <= 24)
            return $sformatf("s%0d", index - 7);
        return names[index - 24];
    endfunction

    // Sample on both clock edges, 10 ns late, from the first edge in reset
    // until the end.
    logic [LINES-1:0] sample;

    always @(clk) begin
        #10;
        samples++;
        sample = lines();
        for (int index = 0; index < LINES; index++)
            if (sample[index] === 1'bx || sample[index] === 1'bz)
                seen_unknown[index] = 1'b1;
    end

    // ---------------------------------------------------------------------------
    // Stimulus
    // ---------------------------------------------------------------------------

    // every input but clk and rst_n stays unknown during reset, which must
    // dominate them; the trim bits stay unknown until the write
    initial begin
        int unknowns;

        repeat (4) @(posedge clk);
        @(negedge clk);
        enable     = 1'b0;
        hold       = 1'b0;
        supply_ok  = 1'b1;
        ref_read   = 1'b0;
        trim_write = 1'b0;
        rst_n      = 1'b1;
        repeat (4) @(posedge clk);

        // a read on the reset code, then a write and a read that reaches valid
        @(negedge clk);
        enable = 1'b1;
        repeat (130) @(posedge clk);

        @(negedge clk);
        enable     = 1'b0;
        trim       = 6'b101100;
        trim_write = 1'b1;
        @(negedge clk);
        trim_write = 1'b0;
        trim       = 6'bx;
        enable     = 1'b1;
        repeat (130) @(posedge clk);

        // a reference read
        @(negedge clk);
        enable   = 1'b0;
        ref_read = 1'b1;
        repeat (4) @(posedge clk);

        @(negedge clk);
        enable = 1'b1;
        repeat (130) @(posedge clk);

        @(negedge clk);
        enable   = 1'b0;
        ref_read = 1'b0;
        hold     = 1'b1;
        repeat (4) @(posedge clk);

        @(negedge clk);
        enable = 1'b1;
        repeat (40) @(posedge clk);

        // supply dip during the second read, then a whole read
        @(negedge clk);
        supply_ok = 1'b0;
        repeat (4) @(posedge clk);

        @(negedge clk);
        supply_ok = 1'b1;
        repeat (130) @(posedge clk);

        #20;
        unknowns = 0;
        for (int index = 0; index < LINES; index++)
            if (seen_unknown[index]) begin
                unknowns++;
                $display("unknown output: %s", line_name(index));
            end
        $display("samples = %0d", samples);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
