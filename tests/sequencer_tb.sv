// -----------------------------------------------------------------------------
// sequencer_tb.sv    self-checking testbench of the sequencer
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module sequencer_tb;

    import sequencer_table::*;

    localparam real        PERIOD  = 250.0;
    localparam logic [5:0] MID     = 6'd32;
    localparam logic [5:0] WRITTEN = 6'd45;

    logic       clk        = 1'b0;
    logic       rst_n      = 1'b0;
    logic       enable     = 1'b0;
    logic       hold       = 1'b0;
    logic       supply_ok  = 1'b1;
    logic       ref_read   = 1'b0;
    logic       trim_write = 1'b0;
    logic [5:0] trim       = 6'd0;

    logic        pwr, az, integ, samp, xa, xb, chop, off, valid;
    logic [17:0] s;
    logic [5:0]  code;

    sequencer dut (
        .clk, .rst_n, .enable, .hold, .supply_ok, .ref_read, .trim_write, .trim,
        .pwr, .az, .integ, .samp, .xa, .xb, .chop, .off, .s, .valid, .code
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

    // code on the lines through a read (low whenever the read is cleared),
    // and whether valid may rise in that read
    logic [5:0] read_code  = MID;
    bit         read_valid = 1'b1;

    task automatic expect_code(input string where);
        logic [5:0] want;
        want = pwr ? read_code : 6'd0;
        checks++;
        if (code !== want)
            fail($sformatf("code %b %s, expected %b", code, where, want));
    endtask

    // -------------------------------------------------------------------------
    // Trim writes
    // -------------------------------------------------------------------------

    // trim_write high over one rising edge, from the falling edge before it
    task automatic write_trim(input logic [5:0] value);
        @(negedge clk);
        trim       = value;
        trim_write = 1'b1;
        @(negedge clk);
        trim_write = 1'b0;
        trim       = ~value;
    endtask

    // the same from now, which must be midway between edges, without waiting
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
    task automatic check_cycles(input int first, input int last, input int p, input int mode);
        logic [26:0] want;
        for (int n = first; n <= last; n++) begin
            if (n > first) begin
                @(posedge clk);
                #10;
            end
            want = expected(n, p, mode);
            want[0] &= read_valid;
            checks++;
            if (lines() !== want)
                fail($sformatf("cycle %0d p %0d %s read\n  got  %s\n  want %s",
                               n, p, mode_name(mode), show(lines()), show(want)));
            if (samp + xa + xb > 1)
                fail($sformatf("cycle %0d: two CIN switches closed", n));
            expect_code($sformatf("in cycle %0d", n));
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
            expect_code("in power-down");
        end
    endtask

    task automatic full_read(input int p, input int mode);
        hold     = mode == HOLD;
        ref_read = mode == REFERENCE;
        start_read();
        check_cycles(0, 124, p, mode);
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

    // every reset is followed by a write, as firmware does, so valid rises
    task automatic do_reset();
        rst_n      = 1'b0;
        enable     = 1'b0;
        hold       = 1'b0;
        ref_read   = 1'b0;
        trim_write = 1'b0;
        supply_ok  = 1'b1;
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
        write_trim(WRITTEN);
        read_code  = WRITTEN;
        read_valid = 1'b1;
    endtask

    // -------------------------------------------------------------------------
    // Tests
    // -------------------------------------------------------------------------

    task automatic test_table();
        int p = 0;
        for (int read = 0; read < 6; read++) begin
            full_read(p, NORMAL);
            p = (p + 4) % UNITS;
            expect_pointer(p);
        end
        for (int read = 0; read < 3; read++) begin
            full_read(p, HOLD);
            p = (p + 4) % UNITS;
            expect_pointer(p);
        end
    endtask

    task automatic test_pointer();
        int p = 0;
        string seen = "";
        for (int read = 0; read < 12; read++) begin
            seen = {seen, $sformatf(" %0d", dut.pointer)};
            full_read(p, NORMAL);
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
        write_trim(WRITTEN);
        full_read(0, NORMAL);
        expect_pointer(4);
    endtask

    // enable low for 150 ns between two edges during sample 1
    task automatic test_pulse();
        int p = 0;
        hold = 1'b0;
        start_read();
        check_cycles(0, 60, p, NORMAL);
        #40;
        enable = 1'b0;
        #1;
        expect_cleared("enable pulse");
        #149;
        enable = 1'b1;

        // 50 ns before the next edge, so cycle 0 falls on the third edge
        await_cycle_zero("enable pulse");
        check_cycles(0, 124, p, NORMAL);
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
            check_cycles(0, targets[t] - 1, p, NORMAL);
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
        check_cycles(0, 20, 0, NORMAL);
        @(negedge clk);
        force dut.pointer = 5'd27;
        #1;
        release dut.pointer;
        @(posedge clk);
        #10;
        check_cycles(21, 124, 0, NORMAL);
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
        int mode;

        hold = 1'b0;
        foreach (early[read]) begin
            mode = mode_of(hold, ref_read);
            start_read();
            fork
                begin
                    #(read_start + 20100.0 - $realtime);
                    hold = early[read];
                    #7500.0;
                    hold = late[read];
                end
            join_none
            check_cycles(0, 124, p, mode);
            stop_read(8);
            p = (p + 4) % UNITS;
            expect_pointer(p);
        end
    endtask

    // -------------------------------------------------------------------------
    // Supply dips
    // -------------------------------------------------------------------------

    // supply_ok low for whole cycles from a time within the read, then the
    // read must start again from cycle 0; the code is written again as soon
    // as supply_ok returns, so the restarted read reaches valid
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
        write_next_edge(read_code);
        await_cycle_zero("supply dip");
    endtask

    task automatic test_supply();
        int p = 0;
        hold = 1'b0;

        // 1 us at 31 us, after valid and after the pointer step
        start_read();
        check_cycles(0, 121, p, NORMAL);
        supply_dip(31000.0, 4);
        p = (p + 4) % UNITS;
        expect_pointer(p);
        check_cycles(0, 124, p, NORMAL);
        stop_read(8);
        p = (p + 4) % UNITS;
        expect_pointer(p);

        // 1 us at 18 us, in transfer 1: valid only after a whole new read
        start_read();
        check_cycles(0, 68, p, NORMAL);
        supply_dip(18000.0, 4);
        expect_pointer(p);
        check_cycles(0, 124, p, NORMAL);
        stop_read(8);
        p = (p + 4) % UNITS;
        expect_pointer(p);

        // 150 ns between two edges during sample 1
        start_read();
        check_cycles(0, 60, p, NORMAL);
        #40;
        supply_ok = 1'b0;
        #1;
        expect_cleared("supply pulse");
        #149;
        supply_ok = 1'b1;
        write_next_edge(read_code);
        await_cycle_zero("supply pulse");
        check_cycles(0, 124, p, NORMAL);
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
        write_next_edge(read_code);
        await_cycle_zero("supply return");
        check_cycles(0, 124, p, NORMAL);
        stop_read(8);
        p = (p + 4) % UNITS;
        expect_pointer(p);
    endtask

    // -------------------------------------------------------------------------
    // Trim register
    // -------------------------------------------------------------------------

    task automatic expect_register(input logic [5:0] want, input string where);
        checks++;
        if (dut.trim_code !== want)
            fail($sformatf("trim register %b %s, expected %b", dut.trim_code, where, want));
    endtask

    // reset value, loads of every bit both ways, trim moving without a write,
    // and writes during a read and on the edge of cycle 0
    task automatic test_trim();
        int         p = 0;
        logic [5:0] values[6] = '{6'd0, 6'd63, 6'b101010, 6'b010101, 6'b100011, 6'b011100};

        @(negedge clk);
        trim  = 6'd7;
        rst_n = 1'b0;
        #1;
        expect_register(MID, "in reset");
        read_code = MID;
        expect_code("in reset");
        @(negedge clk);
        rst_n = 1'b1;
        repeat (4) @(posedge clk);
        expect_register(MID, "after reset, trim moving");
        write_trim(WRITTEN);
        expect_register(WRITTEN, "after a write");

        // the code reaches the lines at cycle 0 of the next read
        foreach (values[index]) begin
            write_trim(values[index]);
            expect_register(values[index], "after a write");
            expect_code("after a write in power-down");
            read_code = values[index];
            full_read(p, NORMAL);
            p = (p + 4) % UNITS;
        end

        // trim moving with trim_write low loads nothing
        for (int value = 0; value < 64; value += 9) begin
            @(negedge clk);
            trim = 6'(value);
        end
        repeat (2) @(posedge clk);
        expect_register(values[5], "after trim moved without a write");
        full_read(p, NORMAL);
        p = (p + 4) % UNITS;

        // a write at 20.1 us acts from the next read
        start_read();
        fork
            begin
                #(read_start + 20100.0 - $realtime);
                write_next_edge(6'b110001);
            end
        join_none
        check_cycles(0, 124, p, NORMAL);
        expect_register(6'b110001, "after a write during a read");
        stop_read(8);
        p = (p + 4) % UNITS;
        read_code = 6'b110001;
        full_read(p, NORMAL);
        p = (p + 4) % UNITS;

        // a write on the edge of cycle 0 belongs to the next read too
        @(negedge clk);
        enable     = 1'b1;
        read_start = $realtime;
        repeat (2) @(negedge clk);
        write_next_edge(6'b001110);
        @(posedge clk);
        #10;
        check_cycles(0, 124, p, NORMAL);
        stop_read(8);
        p = (p + 4) % UNITS;
        read_code = 6'b001110;
        full_read(p, NORMAL);
        expect_pointer((p + 4) % UNITS);
    endtask

    // -------------------------------------------------------------------------
    // Code-written flag
    // -------------------------------------------------------------------------

    // After rst_n or supply_ok low the register may hold any code, so no read
    // may reach valid until a write; a write during a read counts from the
    // next read, whose code it is.
    task automatic test_written();
        int p = 0;

        // rst_n without a write
        @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        rst_n      = 1'b1;
        read_code  = MID;
        read_valid = 1'b0;
        full_read(p, NORMAL);
        p = (p + 4) % UNITS;
        full_read(p, HOLD);
        p = (p + 4) % UNITS;
        write_trim(6'd20);
        read_code  = 6'd20;
        read_valid = 1'b1;
        full_read(p, NORMAL);
        p = (p + 4) % UNITS;

        // a dip in power-down, then a read without a write
        @(negedge clk);
        supply_ok = 1'b0;
        repeat (4) @(negedge clk);
        supply_ok  = 1'b1;
        read_valid = 1'b0;
        full_read(p, NORMAL);
        p = (p + 4) % UNITS;
        expect_register(6'd20, "after a dip");

        // the next read after a write reaches valid
        write_trim(6'd20);
        read_valid = 1'b1;
        full_read(p, REFERENCE);
        p = (p + 4) % UNITS;

        // a dip in transfer 1: the restarted read holds valid low for as
        // long as enable stays high
        ref_read = 1'b0;
        start_read();
        check_cycles(0, 68, p, NORMAL);
        #(read_start + 18000.0 - $realtime);
        supply_ok = 1'b0;
        #1;
        expect_cleared("supply dip");
        #1000.0;
        supply_ok  = 1'b1;
        read_valid = 1'b0;
        await_cycle_zero("supply dip");
        check_cycles(0, 124, p, NORMAL);
        repeat (200) begin
            @(posedge clk);
            #10;
            checks++;
            if (valid !== 1'b0)
                fail("valid after a dip without a write");
        end
        stop_read(8);
        p = (p + 4) % UNITS;

        // a write during a read with the flag clear: valid from the next read
        start_read();
        fork
            begin
                #(read_start + 20100.0 - $realtime);
                write_next_edge(6'd51);
            end
        join_none
        check_cycles(0, 124, p, NORMAL);
        stop_read(8);
        p = (p + 4) % UNITS;
        read_code  = 6'd51;
        read_valid = 1'b1;
        full_read(p, NORMAL);
        expect_pointer((p + 4) % UNITS);
    endtask

    // -------------------------------------------------------------------------
    // Reference read
    // -------------------------------------------------------------------------

    // the kinds of read in turn, then ref_read and hold moving at 20.1 us and
    // 27.6 us, where every read follows the levels seen at its start
    task automatic test_reference();
        int   p = 0;
        int   mode;
        int   kinds[6]  = '{REFERENCE, REFERENCE, NORMAL, REFERENCE, HOLD, NORMAL};
        logic early[6]  = '{1'b1, 1'b1, 1'b0, 1'b0, 1'b1, 1'b0};
        logic late[6]   = '{1'b0, 1'b1, 1'b1, 1'b0, 1'b1, 1'b0};
        logic holds[6]  = '{1'b0, 1'b0, 1'b0, 1'b1, 1'b1, 1'b0};

        foreach (kinds[read]) begin
            full_read(p, kinds[read]);
            p = (p + 4) % UNITS;
            expect_pointer(p);
        end

        // hold and ref_read both high give a hold read
        hold     = 1'b1;
        ref_read = 1'b1;
        start_read();
        check_cycles(0, 124, p, HOLD);
        stop_read(8);
        p = (p + 4) % UNITS;
        expect_pointer(p);

        ref_read = 1'b0;
        foreach (early[read]) begin
            hold = holds[read];
            mode = mode_of(hold, ref_read);
            start_read();
            fork
                begin
                    #(read_start + 20100.0 - $realtime);
                    ref_read = early[read];
                    #7500.0;
                    ref_read = late[read];
                end
            join_none
            check_cycles(0, 124, p, mode);
            stop_read(8);
            p = (p + 4) % UNITS;
            expect_pointer(p);
        end
    endtask

    // -------------------------------------------------------------------------
    // Test selection
    // -------------------------------------------------------------------------

    initial begin
        void'($value$plusargs("test=%s", test));
        do_reset();
        if (test == "table")          test_table();
        else if (test == "pointer")   test_pointer();
        else if (test == "pulse")     test_pulse();
        else if (test == "abort")     test_abort();
        else if (test == "illegal")   test_illegal();
        else if (test == "hold")      test_hold();
        else if (test == "supply")    test_supply();
        else if (test == "trim")      test_trim();
        else if (test == "written")   test_written();
        else if (test == "reference") test_reference();
        else                          fail({"unknown test ", test});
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
