// -----------------------------------------------------------------------------
// sweep_tb.sv    model reads over temperature, one read from reset each
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sweep_tb;

    localparam real PERIOD = 250.0;
    localparam int  WAIT   = 200;

    real        vdd         = 3.3;
    real        vdd_logic   = 1.2;
    real        temperature = 27.0;
    real        outp, outn;
    logic       clk         = 1'b0;
    logic       rst_n       = 1'b0;
    logic       enable      = 1'b0;
    logic       hold        = 1'b0;
    logic       ref_read    = 1'b0;
    logic       trim_write  = 1'b0;
    logic [5:0] trim        = 6'd0;
    logic       valid;

    tempsense_model channel (
        .vdd, .vdd_logic, .clk, .rst_n, .enable, .hold, .ref_read, .trim_write, .trim,
        .temperature, .outp, .outn, .valid
    );

    always #(PERIOD / 2) clk = ~clk;

    int code      = 32;
    int reference = 0;

    // Each read starts from reset and a write of the code, as each transient
    // of the transistor channel does, so every read takes its units from
    // pointer 0.
    task automatic read_at(input real degrees);
        int cycles;
        temperature = degrees;
        rst_n  = 1'b0;
        enable = 1'b0;
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
        trim       = 6'(code);
        trim_write = 1'b1;
        @(negedge clk);
        trim_write = 1'b0;
        enable     = 1'b1;
        cycles = 0;
        while (!valid && cycles < WAIT) begin
            @(negedge clk);
            cycles++;
        end
        repeat (4) @(negedge clk);
        if (valid)
            $display("read %0.3f %0.12e", degrees, outp - outn);
        else
            $display("no valid at %0.3f C after %0d cycles", degrees, cycles);
        enable = 1'b0;
        @(negedge clk);
    endtask

    real first = -40.0;
    real last  = 85.0;
    real step  = 1.0;

    initial begin
        void'($value$plusargs("first=%f", first));
        void'($value$plusargs("last=%f", last));
        void'($value$plusargs("step=%f", step));
        void'($value$plusargs("vdd=%f", vdd));
        void'($value$plusargs("vdd_logic=%f", vdd_logic));
        void'($value$plusargs("code=%d", code));
        void'($value$plusargs("reference=%d", reference));
        ref_read = reference != 0;
        if (code < 0 || code > 63) begin
            $display("code %0d out of range", code);
            $finish;
        end
        for (real degrees = first; degrees <= last + step / 2; degrees += step)
            read_at(degrees);
        $display("sweep done");
        $finish;
    end

endmodule
