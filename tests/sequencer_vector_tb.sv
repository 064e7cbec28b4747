// -----------------------------------------------------------------------------
// sequencer_vector_tb.sv    cycle table through the d_cosim vector ports
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_vector_tb;

    import sequencer_table::*;

    localparam real PERIOD = 250.0;

    logic clk       = 1'b0;
    logic rst_n     = 1'b0;
    logic enable    = 1'b0;
    logic hold      = 1'b0;
    logic supply_ok = 1'b1;

    logic [4:0]  inputs;
    logic [26:0] outputs;

    // bit order of the input bridge in the co-simulation deck, MSB first
    assign inputs = {clk, rst_n, enable, hold, supply_ok};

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
        if ({dut.core.clk, dut.core.rst_n, dut.core.enable, dut.core.hold, dut.core.supply_ok}
                !== {clk, rst_n, enable, hold, supply_ok})
            fail($sformatf("input vector %b reaches the core as clk %b rst_n %b enable %b hold %b supply_ok %b",
                           inputs, dut.core.clk, dut.core.rst_n, dut.core.enable,
                           dut.core.hold, dut.core.supply_ok));
    end

    // -------------------------------------------------------------------------
    // Read helpers
    // -------------------------------------------------------------------------

    realtime read_start;

    task automatic expect_idle(input string where);
        checks++;
        if (outputs !== 27'd0)
            fail($sformatf("output %s: %s", where, show(outputs)));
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

    task automatic check_cycles(input int first, input int last, input int p, input bit frozen);
        logic [26:0] want;
        for (int n = first; n <= last; n++) begin
            if (n > first) begin
                @(posedge clk);
                #10;
            end
            want = expected(n, p, frozen);
            checks++;
            if (outputs !== want)
                fail($sformatf("cycle %0d p %0d hold %0d\n  got  %s\n  want %s",
                               n, p, frozen, show(outputs), show(want)));
        end
    endtask

    task automatic read(input int p, input bit frozen);
        hold = frozen;
        start();
        check_cycles(0, 124, p, frozen);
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

        read(0, 1'b0);
        read(4, 1'b1);

        // supply dip of 1 us at 18 us, in transfer 1
        hold = 1'b0;
        start();
        check_cycles(0, 68, 8, 1'b0);
        #(read_start + 18000.0 - $realtime);
        supply_ok = 1'b0;
        #1;
        expect_idle("in a supply dip");
        #(read_start + 19000.0 - $realtime);
        supply_ok = 1'b1;
        await_cycle_zero();
        check_cycles(0, 124, 8, 1'b0);
        @(negedge clk);
        enable = 1'b0;
        repeat (8) @(posedge clk);

        // rst_n returns the pointer to unit 0
        @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
        read(0, 1'b0);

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
