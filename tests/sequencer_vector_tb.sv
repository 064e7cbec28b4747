// -----------------------------------------------------------------------------
// sequencer_vector_tb.sv    cycle table through the d_cosim vector ports
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_vector_tb;

    import sequencer_table::*;

    localparam real PERIOD = 250.0;

    logic       clk        = 1'b0;
    logic       rst_n      = 1'b0;
    logic       enable     = 1'b0;
    logic       hold       = 1'b0;
    logic       supply_ok  = 1'b1;
    logic       ref_read   = 1'b0;
    logic       trim_write = 1'b0;
    logic [5:0] trim       = 6'd0;

    logic [12:0] inputs;
    logic [32:0] outputs;

    // bit order of the input bridge in the co-simulation deck, MSB first
    assign inputs = {clk, rst_n, enable, hold, supply_ok, ref_read, trim_write, trim};

    sequencer_vector dut (.inputs, .outputs);

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    int checks   = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t ns: %s", $time, what);
    endtask

    // -------------------------------------------------------------------------
    // Input wiring
    // -------------------------------------------------------------------------

    // enable and supply_ok act alike, so only the core's own ports can tell
    // a swap of the two
    always @(inputs) begin
        #1;
        checks++;
        if ({dut.core.clk, dut.core.rst_n, dut.core.enable, dut.core.hold, dut.core.supply_ok,
             dut.core.ref_read, dut.core.trim_write, dut.core.trim}
                !== {clk, rst_n, enable, hold, supply_ok, ref_read, trim_write, trim})
            fail($sformatf({"input vector %b reaches the core as clk %b rst_n %b enable %b hold %b ",
                            "supply_ok %b ref_read %b trim_write %b trim %b"},
                           inputs, dut.core.clk, dut.core.rst_n, dut.core.enable, dut.core.hold,
                           dut.core.supply_ok, dut.core.ref_read, dut.core.trim_write, dut.core.trim));
    end

    // -------------------------------------------------------------------------
    // Read helpers
    // -------------------------------------------------------------------------

    realtime    read_start;
    logic [5:0] read_code;

    // every line low in power-down, the code too
    task automatic expect_idle(input string where);
        checks++;
        if (outputs[32:6] !== 27'd0 || outputs[5:0] !== 6'd0)
            fail($sformatf("output %s: %s code %b", where, show(outputs[32:6]), outputs[5:0]));
    endtask

    task automatic write_trim(input logic [5:0] value);
        @(negedge clk);
        trim       = value;
        trim_write = 1'b1;
        @(negedge clk);
        trim_write = 1'b0;
        trim       = ~value;
    endtask

    task automatic write_next_edge(input logic [5:0] value);
        trim       = value;
        trim_write = 1'b1;
        fork
            begin
                @(posedge clk);
                #10;
                trim_write = 1'b0;
                trim       = ~value;
            end
        join_none
    endtask

    task automatic await_cycle_zero();
        repeat (2) begin
            @(posedge clk);
            #10;
            expect_idle("before cycle 0");
        end
        @(posedge clk);
        #10;
    endtask

    task automatic start();
        @(negedge clk);
        enable     = 1'b1;
        read_start = $realtime;
        await_cycle_zero();
    endtask

    task automatic check_cycles(input int first, input int last, input int p, input int mode);
        logic [26:0] want;
        for (int n = first; n <= last; n++) begin
            if (n > first) begin
                @(posedge clk);
                #10;
            end
            want = expected(n, p, mode);
            checks++;
            if (outputs !== {want, want[26] ? read_code : 6'd0})
                fail($sformatf("cycle %0d p %0d %s read\n  got  %s code %b\n  want %s code %b",
                               n, p, mode_name(mode), show(outputs[32:6]), outputs[5:0],
                               show(want), want[26] ? read_code : 6'd0));
        end
    endtask

    task automatic read(input int p, input int mode, input logic [5:0] value);
        write_trim(value);
        hold     = mode == HOLD;
        ref_read = mode == REFERENCE;
        start();
        read_code = value;
        check_cycles(0, 124, p, mode);
        @(negedge clk);
        enable = 1'b0;
        #1;
        expect_idle("after enable fell");
        repeat (8) @(posedge clk);
    endtask

    // -------------------------------------------------------------------------
    // Reads
    // -------------------------------------------------------------------------

    initial begin
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(posedge clk);

        read_code = 6'd32;
        read(0, NORMAL, 6'b110100);
        read(4, HOLD, 6'b001011);
        read(8, REFERENCE, 6'b100110);

        // supply dip of 1 us at 18 us, in transfer 1, and the code written
        // again on its return
        write_trim(6'b011001);
        hold     = 1'b0;
        ref_read = 1'b0;
        start();
        read_code = 6'b011001;
        check_cycles(0, 68, 12, NORMAL);
        #(read_start + 18000.0 - $realtime);
        supply_ok = 1'b0;
        #1;
        expect_idle("in a supply dip");
        #(read_start + 19000.0 - $realtime);
        supply_ok = 1'b1;
        write_next_edge(6'b011001);
        await_cycle_zero();
        check_cycles(0, 124, 12, NORMAL);
        @(negedge clk);
        enable = 1'b0;
        repeat (8) @(posedge clk);

        // rst_n returns the pointer to unit 0 and the code to 32
        @(negedge clk);
        rst_n = 1'b0;
        #1;
        read_code = 6'd32;
        expect_idle("in reset");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
        read(0, NORMAL, 6'b000111);

        if (checks == 0)
            fail("no check ran");
        $display("test = wrapper");
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #50ms;
        fail("time-out");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
