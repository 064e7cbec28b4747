// -----------------------------------------------------------------------------
// sequencer_tb.sv    self-checking testbench of the sequencer
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    import sequencer_table::*;

    localparam real PERIOD = 250.0;

    logic clk       = 1'b0;
    logic rst_n     = 1'b0;
    logic enable    = 1'b0;
    logic hold      = 1'b0;
    logic supply_ok = 1'b1;

    logic        pwr, az, integ, samp, xa, xb, chop, off, valid;
    logic [17:0] s;

    sequencer dut (
        .clk, .rst_n, .enable, .hold, .supply_ok,
        .pwr, .az, .integ, .samp, .xa, .xb, .chop, .off, .s, .valid
    );

    always #(PERIOD / 2) clk = ~clk;

    int    failures = 0;
    int    checks   = 0;
    string test     = "table";

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    // -------------------------------------------------------------------------
    // Read helpers
    // -------------------------------------------------------------------------

    function automatic logic [26:0] lines();
        return {pwr, az, integ, samp, xa, xb, chop, off, s, valid};
    endfunction

    // Times within a read run from the rise of enable, which comes midway
    // between clock edges, so no event of a test meets an edge.
    realtime read_start;

    // cycle 0 on the third rising edge: two synchroniser flops, then the
    // output register
    task automatic await_cycle_zero(input string cause);
        for (int edge_index = 1; edge_index <= 3; edge_index++) begin
            @(posedge clk);
            #10;
            checks++;
            if (edge_index < 3 && lines() !== 27'd0)
                fail($sformatf("output before cycle 0 after %s, edge %0d: %s",
                               cause, edge_index, show(lines())));
        end
    endtask

    task automatic start_read();
        @(negedge clk);
        enable     = 1'b1;
        read_start = $realtime;
        await_cycle_zero("enable");
    endtask

    // Compare cycles first .. last, sampled 10 ns after each rising edge;
    // the caller is 10 ns past the edge of cycle first.
    task automatic check_cycles(input int first, input int last, input int p, input bit frozen);
        logic [26:0] want;
        for (int n = first; n <= last; n++) begin
            if (n > first) begin
                @(posedge clk);
                #10;
            end
            want = expected(n, p, frozen);
            checks++;
            if (lines() !== want)
                fail($sformatf("cycle %0d p %0d hold %0d\n  got  %s\n  want %s",
                               n, p, frozen, show(lines()), show(want)));
            if (samp + xa + xb > 1)
                fail($sformatf("cycle %0d: two CIN switches closed", n));
        end
    endtask

    task automatic stop_read(input int idle_cycles);
        @(negedge clk);
        enable = 1'b0;
        #1;
        checks++;
        if (lines() !== 27'd0)
            fail($sformatf("outputs not cleared at once by enable: %s", show(lines())));
        repeat (idle_cycles) begin
            @(posedge clk);
            #10;
            checks++;
            if (lines() !== 27'd0)
                fail($sformatf("output in power-down: %s", show(lines())));
        end
    endtask

    task automatic full_read(input int p, input bit frozen);
        hold = frozen;
        start_read();
        check_cycles(0, 124, p, frozen);
        stop_read(8);
    endtask

    task automatic expect_pointer(input int want);
        checks++;
        if (dut.pointer !== 5'(want))
            fail($sformatf("pointer %0d, expected %0d", dut.pointer, want));
    endtask

    task automatic expect_cleared(input string cause);
        checks++;
        if (lines() !== 27'd0 || dut.count !== 7'd0)
            fail($sformatf("%s did not clear at once: %s count %0d",
                           cause, show(lines()), dut.count));
    endtask

    task automatic do_reset();
        rst_n     = 1'b0;
        enable    = 1'b0;
        hold      = 1'b0;
        supply_ok = 1'b1;
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
    endtask

    // -------------------------------------------------------------------------
    // Tests
    // -------------------------------------------------------------------------

    task automatic test_table();
        int p = 0;
        for (int read = 0; read < 6; read++) begin
            full_read(p, 1'b0);
            p = (p + 4) % UNITS;
            expect_pointer(p);
        end
        for (int read = 0; read < 3; read++) begin
            full_read(p, 1'b1);
            p = (p + 4) % UNITS;
            expect_pointer(p);
        end
    endtask

    task automatic test_pointer();
        int p = 0;
        string seen = "";
        for (int read = 0; read < 12; read++) begin
            seen = {seen, $sformatf(" %0d", dut.pointer)};
            full_read(p, 1'b0);
            p = (p + 4) % UNITS;
            expect_pointer(p);

            // long power-down between reads
            repeat (80) @(posedge clk);
            expect_pointer(p);
        end
        $display("pointer sequence%s", seen);

        @(negedge clk);
        rst_n = 1'b0;
        #1;
        expect_pointer(0);
        @(negedge clk);
        rst_n = 1'b1;
        full_read(0, 1'b0);
        expect_pointer(4);
    endtask

    // enable low for 150 ns between two edges during sample 1
    task automatic test_pulse();
        int p = 0;
        hold = 1'b0;
        start_read();
        check_cycles(0, 60, p, 1'b0);
        #40;
        enable = 1'b0;
        #1;
        expect_cleared("enable pulse");
        #149;
        enable = 1'b1;

        // 50 ns before the next edge, so cycle 0 falls on the third edge
        await_cycle_zero("enable pulse");
        check_cycles(0, 124, p, 1'b0);
        stop_read(4);
        expect_pointer(4);
    endtask

    // enable falling near the edges that request and make the pointer step
    task automatic test_abort();
        int  p = 0;
        int  want;
        real edge_time;
        real offsets[3] = '{-0.001, 0.0, 0.001};
        int  targets[4] = '{111, 112, 113, 114};

        foreach (targets[t]) foreach (offsets[o]) begin
            hold = 1'b0;
            start_read();
            edge_time = $realtime - 10.0 + targets[t] * PERIOD;
            check_cycles(0, targets[t] - 1, p, 1'b0);
            #(edge_time - $realtime + offsets[o]);
            enable = 1'b0;
            repeat (3) @(posedge clk);
            #1;

            // The edge that ends cycle 111 sets the advance request, which
            // enable does not clear, so the pointer steps exactly when enable
            // is still high just before that edge.
            if (targets[t] > 112 || (targets[t] == 112 && offsets[o] >= 0.0))
                want = (p + 4) % UNITS;
            else
                want = p;
            checks++;
            if (dut.pointer !== 5'(want))
                fail($sformatf("pointer %0d after abort at cycle %0d%+0.3f ns, expected %0d",
                               dut.pointer, targets[t], offsets[o], want));
            $display("abort at cycle %0d%+0.3f ns: pointer %0d -> %0d",
                     targets[t], offsets[o], p, dut.pointer);

            // carry on from the pointer reached, so one miss is counted once
            p = dut.pointer < UNITS ? int'(dut.pointer) : 0;
        end
    endtask

    // force cannot take an automatic variable
    logic [4:0] forced;

    task automatic test_illegal();
        for (int value = UNITS; value < 32; value++) begin
            @(negedge clk);
            forced = 5'(value);
            force dut.pointer = forced;
            #1;
            release dut.pointer;
            @(posedge clk);
            #1;
            checks++;
            if (dut.pointer !== 5'd0)
                fail($sformatf("illegal pointer %0d became %0d", value, dut.pointer));
        end

        // an illegal value forced during a read steers as unit 0
        hold = 1'b0;
        start_read();
        check_cycles(0, 20, 0, 1'b0);
        @(negedge clk);
        force dut.pointer = 5'd27;
        #1;
        release dut.pointer;
        @(posedge clk);
        #10;
        check_cycles(21, 124, 0, 1'b0);
        stop_read(2);
        expect_pointer(4);
    endtask

    // -------------------------------------------------------------------------
    // Hold captured once a read
    // -------------------------------------------------------------------------

    // hold moves at 20.1 us (transfer 1) and 27.6 us (transfer 2), and every
    // read must follow the table of the hold level seen at its start
    task automatic test_hold();
        int p = 0;
        bit early[5] = '{1'b1, 1'b1, 1'b0, 1'b0, 1'b0};
        bit late[5]  = '{1'b0, 1'b1, 1'b1, 1'b0, 1'b0};
        bit level;

        hold = 1'b0;
        foreach (early[read]) begin
            level = hold;
            start_read();
            fork
                begin
                    #(read_start + 20100.0 - $realtime);
                    hold = early[read];
                    #7500.0;
                    hold = late[read];
                end
            join_none
            check_cycles(0, 124, p, level);
            stop_read(8);
            p = (p + 4) % UNITS;
            expect_pointer(p);
        end
    endtask

    // -------------------------------------------------------------------------
    // Supply dips
    // -------------------------------------------------------------------------

    // supply_ok low for whole cycles from a time within the read, then the
    // read must start again from cycle 0
    task automatic supply_dip(input real at, input int cycles);
        #(read_start + at - $realtime);
        supply_ok = 1'b0;
        #1;
        expect_cleared("supply dip");
        repeat (cycles) begin
            @(posedge clk);
            #10;
            checks++;
            if (lines() !== 27'd0)
                fail($sformatf("output during a supply dip: %s", show(lines())));
        end
        #(read_start + at + cycles * PERIOD - $realtime);
        supply_ok = 1'b1;
        await_cycle_zero("supply dip");
    endtask

    task automatic test_supply();
        int p = 0;
        hold = 1'b0;

        // 1 us at 31 us, after valid and after the pointer step
        start_read();
        check_cycles(0, 121, p, 1'b0);
        supply_dip(31000.0, 4);
        p = (p + 4) % UNITS;
        expect_pointer(p);
        check_cycles(0, 124, p, 1'b0);
        stop_read(8);
        p = (p + 4) % UNITS;
        expect_pointer(p);

        // 1 us at 18 us, in transfer 1: valid only after a whole new read
        start_read();
        check_cycles(0, 68, p, 1'b0);
        supply_dip(18000.0, 4);
        expect_pointer(p);
        check_cycles(0, 124, p, 1'b0);
        stop_read(8);
        p = (p + 4) % UNITS;
        expect_pointer(p);

        // 150 ns between two edges during sample 1
        start_read();
        check_cycles(0, 60, p, 1'b0);
        #40;
        supply_ok = 1'b0;
        #1;
        expect_cleared("supply pulse");
        #149;
        supply_ok = 1'b1;
        await_cycle_zero("supply pulse");
        check_cycles(0, 124, p, 1'b0);
        stop_read(8);
        p = (p + 4) % UNITS;
        expect_pointer(p);

        // enable raised during a dip starts no read until supply_ok returns
        @(negedge clk);
        supply_ok = 1'b0;
        repeat (2) @(negedge clk);
        enable = 1'b1;
        repeat (8) begin
            @(posedge clk);
            #10;
            checks++;
            if (lines() !== 27'd0)
                fail($sformatf("read started during a supply dip: %s", show(lines())));
        end
        @(negedge clk);
        supply_ok = 1'b1;
        await_cycle_zero("supply return");
        check_cycles(0, 124, p, 1'b0);
        stop_read(8);
        p = (p + 4) % UNITS;
        expect_pointer(p);
    endtask

    // -------------------------------------------------------------------------
    // Test selection
    // -------------------------------------------------------------------------

    initial begin
        void'($value$plusargs("test=%s", test));
        do_reset();
        if (test == "table")        test_table();
        else if (test == "pointer") test_pointer();
        else if (test == "pulse")   test_pulse();
        else if (test == "abort")   test_abort();
        else if (test == "illegal") test_illegal();
        else if (test == "hold")    test_hold();
        else if (test == "supply")  test_supply();
        else                        fail({"unknown test ", test});
        if (checks == 0)
            fail("no check ran");
        $display("test = %s", test);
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
