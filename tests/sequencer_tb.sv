// -----------------------------------------------------------------------------
// sequencer_tb.sv    self-checking testbench of the sequencer
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    localparam real PERIOD = 250.0;
    localparam int  UNITS  = 18;

    logic clk    = 1'b0;
    logic rst_n  = 1'b0;
    logic enable = 1'b0;
    logic hold   = 1'b0;

    logic        pwr, az, integ, samp, xa, xb, chop, off, valid;
    logic [17:0] s;

    sequencer dut (
        .clk, .rst_n, .enable, .hold,
        .pwr, .az, .integ, .samp, .xa, .xb, .chop, .off, .s, .valid
    );

    always #(PERIOD / 2) clk = ~clk;

    int    failures = 0;
    int    checks   = 0;
    string test     = "table";

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t ns: %s", $time, what);
    endtask

    // -------------------------------------------------------------------------
    // Reference table
    // -------------------------------------------------------------------------

    function automatic logic [17:0] only(input int unit);
        return 18'b1 << (unit % UNITS);
    endfunction

    function automatic logic [26:0] expected(input int n, input int p, input bit frozen);
        logic [17:0] steer;
        logic        off_line;

        if (n < 32)       steer = 18'h15555;
        else if (frozen)  steer = only(p);
        else if (n < 66)  steer = only(p);
        else if (n < 82)  steer = ~only(p + 1);
        else if (n < 98)  steer = ~only(p + 3);
        else              steer = only(p + 2);

        off_line = frozen || !(n >= 66 && n < 98);

        return {1'b1,
                n < 48,
                n >= 49,
                n < 64 || (n >= 81 && n < 96) || n >= 113,
                n >= 65 && n < 80,
                n >= 97 && n < 112,
                n >= 82 && n < 114,
                off_line,
                steer,
                n >= 118};
    endfunction

    function automatic logic [26:0] lines();
        return {pwr, az, integ, samp, xa, xb, chop, off, s, valid};
    endfunction

    function automatic string show(input logic [26:0] value);
        return $sformatf("pwr %b az %b int %b samp %b xa %b xb %b chop %b off %b s %b valid %b",
                         value[26], value[25], value[24], value[23], value[22], value[21],
                         value[20], value[19], value[18:1], value[0]);
    endfunction

    // -------------------------------------------------------------------------
    // Read helpers
    // -------------------------------------------------------------------------

    // Raise enable mid-cycle and expect cycle 0 on the third rising edge:
    // two synchroniser flops, then the output register.
    task automatic start_read();
        @(negedge clk);
        enable = 1'b1;
        for (int edge_index = 1; edge_index <= 3; edge_index++) begin
            @(posedge clk);
            #10;
            checks++;
            if (edge_index < 3 && lines() !== 27'd0)
                fail($sformatf("output before cycle 0, edge %0d: %s", edge_index, show(lines())));
        end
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

    task automatic do_reset();
        rst_n  = 1'b0;
        enable = 1'b0;
        hold   = 1'b0;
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
        checks++;
        if (lines() !== 27'd0 || dut.count !== 7'd0)
            fail($sformatf("enable pulse did not clear at once: %s count %0d",
                           show(lines()), dut.count));
        #149;
        enable = 1'b1;

        // 50 ns before the next edge, so cycle 0 falls on the third edge
        for (int edge_index = 1; edge_index <= 3; edge_index++) begin
            @(posedge clk);
            #10;
            if (edge_index < 3 && lines() !== 27'd0)
                fail($sformatf("output before the restarted cycle 0: %s", show(lines())));
        end
        check_cycles(0, 124, p, 1'b0);
        stop_read(4);
        expect_pointer(4);
    endtask

    // enable falling near the edges that request and make the pointer step
    task automatic test_abort();
        int  p = 0;
        int  stepped;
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
            stepped = (p + 4) % UNITS;
            checks++;
            if (dut.pointer >= UNITS)
                fail($sformatf("illegal pointer %0d after abort at cycle %0d", dut.pointer, targets[t]));
            else if (targets[t] <= 111 && dut.pointer != p)
                fail($sformatf("pointer stepped on a read aborted at cycle %0d", targets[t]));
            else if (targets[t] >= 114 && dut.pointer != stepped)
                fail($sformatf("pointer kept on a read aborted at cycle %0d", targets[t]));
            else if (dut.pointer != p && dut.pointer != stepped)
                fail($sformatf("pointer %0d is neither %0d nor %0d", dut.pointer, p, stepped));
            $display("abort at cycle %0d%+0.3f ns: pointer %0d -> %0d",
                     targets[t], offsets[o], p, dut.pointer);
            p = dut.pointer;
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

    initial begin
        void'($value$plusargs("test=%s", test));
        do_reset();
        if (test == "table")        test_table();
        else if (test == "pointer") test_pointer();
        else if (test == "pulse")   test_pulse();
        else if (test == "abort")   test_abort();
        else if (test == "illegal") test_illegal();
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
