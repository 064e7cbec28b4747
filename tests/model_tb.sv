// -----------------------------------------------------------------------------
// model_tb.sv    self-checking testbench of the sequencer in the model
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_tb;

    import sequencer_table::*;
    import tempsense_parameters::*;

    localparam real PERIOD          = 250.0;     // ns
    localparam int  LIMIT           = 40000;     // cycles of a test
    localparam real BAND            = 0.5;       // C, read against the model input
    localparam real HOLD_LIMIT      = 1.0e-3;    // V, output after a read with hold
    localparam real REFERENCE_LIMIT = 1.0e-6;    // V, reference read against its formula
    localparam real KELVIN          = 273.15;
    localparam real TRIM            = 27.0;      // C
    localparam real VDD             = 3.3;
    localparam real VDD_LOGIC       = 1.2;
    localparam real VREF            = 1.2;

    real        vdd         = VDD;
    real        vdd_logic   = VDD_LOGIC;
    real        temperature = TRIM;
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

    int    failures = 0;
    int    checks   = 0;
    string test     = "table";

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.1f ns: %s", $realtime, what);
    endtask

    // -------------------------------------------------------------------------
    // Readout
    // -------------------------------------------------------------------------

    // V0 and C2 come from benches/readout.py as plusargs
    real v0, c2;
    real gain    = 0.0;
    bit  trimmed = 1'b0;

    function automatic real read_temperature(input real vout);
        real linear;
        linear = gain * (vout + v0) - KELVIN;
        return linear + c2 * (linear - TRIM) * (linear - TRIM);
    endfunction

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    // -------------------------------------------------------------------------
    // Bandgap code
    // -------------------------------------------------------------------------

    // Vref of the fitted bandgap, and the code nearest VREF at 27 C, which
    // every reset writes as the production trim would
    function automatic real bandgap(input real t, input int code);
        real dt;
        dt = t - TRIM;
        return VREF_MID + VREF_STEP * (1.0 + VREF_STEP_TEMPCO * dt) * (code - 32)
             + dt * (VREF_TEMPCO[0] + dt * (VREF_TEMPCO[1] + dt * VREF_TEMPCO[2]));
    endfunction

    function automatic logic [5:0] trimmed_code();
        int code;
        code = 32 + $rtoi((VREF - VREF_MID) / VREF_STEP + 64.5) - 64;
        return code < 0 ? 6'd0 : code > 63 ? 6'd63 : 6'(code);
    endfunction

    logic [5:0] code       = 6'd32;
    bit         read_valid = 1'b1;

    task automatic write_code(input logic [5:0] value);
        @(negedge clk);
        trim       = value;
        trim_write = 1'b1;
        @(negedge clk);
        trim_write = 1'b0;
        trim       = ~value;
        code       = value;
    endtask

    // trim_write over the next rising edge, from a time midway between edges
    task automatic write_next_edge(input logic [5:0] value);
        trim       = value;
        trim_write = 1'b1;
        code       = value;
        fork
            begin
                @(posedge clk);
                #10;
                trim_write = 1'b0;
                trim       = ~value;
            end
        join_none
    endtask

    // -------------------------------------------------------------------------
    // Output watch
    // -------------------------------------------------------------------------

    realtime valid_rise = 0.0;
    realtime last_move  = 0.0;

    always @(posedge valid)
        valid_rise = $realtime;

    always @(outp, outn)
        last_move = $realtime;

    // -------------------------------------------------------------------------
    // Read helpers
    // -------------------------------------------------------------------------

    // sequencer lines, with valid taken from the model's own port
    function automatic logic [26:0] lines();
        return {channel.sequencer.pwr, channel.sequencer.az, channel.sequencer.integ,
                channel.sequencer.samp, channel.sequencer.xa, channel.sequencer.xb,
                channel.sequencer.chop, channel.sequencer.off, channel.sequencer.s, valid};
    endfunction

    function automatic bit powered_down();
        return lines() === 27'd0 && outp == 0.0 && outn == 0.0;
    endfunction

    function automatic string state();
        return $sformatf("%s outp %0.6f outn %0.6f", show(lines()), outp, outn);
    endfunction

    function automatic int stepped(input int p);
        return (p + 4) % UNITS;
    endfunction

    // Times within a read run from the rise of enable, which comes midway
    // between clock edges, so no event of a test meets an edge.
    realtime read_start;

    // cycle 0 on the third rising edge
    task automatic await_cycle_zero(input string cause);
        for (int edge_index = 1; edge_index <= 3; edge_index++) begin
            @(posedge clk);
            #10;
            checks++;
            if (edge_index < 3 && !powered_down())
                fail($sformatf("output before cycle 0 after %s, edge %0d: %s",
                               cause, edge_index, state()));
        end
    endtask

    task automatic start_read(input real degrees, input int mode);
        temperature = degrees;
        hold        = mode == HOLD;
        ref_read    = mode == REFERENCE;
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
        end
    endtask

    // output at the end of a read, within the band of the model input, near
    // zero with hold, and at -(COFF/CF) Vref from each side in a reference read
    task automatic check_output(input int p, input int mode);
        real vout;
        real reading;
        real reference;
        vout = outp - outn;

        checks++;
        if (valid !== 1'b1)
            fail($sformatf("no valid at the end of the read on p %0d", p));

        if (mode == HOLD) begin
            checks++;
            if (magnitude(vout) > HOLD_LIMIT)
                fail($sformatf("output %0.6f V after a read with hold on p %0d", vout, p));
            $display("read p %2d with hold: vout %0.6f V", p, vout);
        end else if (mode == REFERENCE) begin
            reference = -(COFF_P / CF_P + COFF_N / CF_N) * bandgap(temperature, int'(code));
            checks++;
            if (magnitude(vout - reference) > REFERENCE_LIMIT)
                fail($sformatf("reference read %0.6f V at %0.2f C on code %0d, expected %0.6f V",
                               vout, temperature, code, reference));
            $display("reference read p %2d at %7.2f C on code %2d: vout %0.6f V, expected %0.6f V",
                     p, temperature, code, vout, reference);
        end else if (trimmed) begin
            reading = read_temperature(vout);
            checks++;
            if (magnitude(reading - temperature) > BAND)
                fail($sformatf("read %0.3f C at %0.3f C on p %0d, vout %0.6f V",
                               reading, temperature, p, vout));
            $display("read p %2d at %7.2f C: vout %0.6f V, reads %7.3f C, error %+0.3f C",
                     p, temperature, vout, reading, reading - temperature);
        end
    endtask

    task automatic expect_cleared(input string cause);
        checks++;
        if (!powered_down() || channel.sequencer.count !== 7'd0)
            fail($sformatf("%s did not clear at once: %s count %0d",
                           cause, state(), channel.sequencer.count));
    endtask

    task automatic idle(input int cycles, input string where);
        repeat (cycles) begin
            @(posedge clk);
            #10;
            checks++;
            if (!powered_down())
                fail($sformatf("output %s: %s", where, state()));
        end
    endtask

    // Enable falls midway through a cycle. An output read with valid high
    // must not have moved since valid rose.
    task automatic drop_enable(input string cause);
        @(negedge clk);
        if (valid === 1'b1) begin
            checks++;
            if (last_move >= valid_rise)
                fail($sformatf("output moved %0.1f ns after valid rose", last_move - valid_rise));
        end
        enable = 1'b0;
        #1;
        expect_cleared(cause);
    endtask

    task automatic stop_read(input int cycles);
        drop_enable("enable");
        idle(cycles, "in power-down");
    endtask

    task automatic full_read(input int p, input int mode, input real degrees);
        start_read(degrees, mode);
        check_cycles(0, 124, p, mode);
        check_output(p, mode);
        stop_read(8);
    endtask

    // gain from one read at 27 C
    task automatic trim_read(input int p);
        real vout;
        start_read(TRIM, NORMAL);
        check_cycles(0, 124, p, NORMAL);
        check_output(p, NORMAL);
        vout = outp - outn;
        checks++;
        if (vout + v0 <= 0.0) begin
            fail($sformatf("trim read %0.6f V lies below the readout zero", vout));
        end else begin
            gain    = (TRIM + KELVIN) / (vout + v0);
            trimmed = 1'b1;
            $display("trim on p %0d: vout %0.6f V, gain %0.4f K/V", p, vout, gain);
        end
        stop_read(8);
    endtask

    task automatic expect_pointer(input int want);
        checks++;
        if (channel.sequencer.pointer !== 5'(want))
            fail($sformatf("pointer %0d, expected %0d", channel.sequencer.pointer, want));
    endtask

    task automatic do_reset();
        rst_n      = 1'b0;
        enable     = 1'b0;
        hold       = 1'b0;
        ref_read   = 1'b0;
        trim_write = 1'b0;
        vdd_logic  = VDD_LOGIC;
        repeat (3) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;
        repeat (2) @(posedge clk);
        write_code(trimmed_code());
    endtask

    // -------------------------------------------------------------------------
    // Cycle table and pointer
    // -------------------------------------------------------------------------

    // nine reads over the pointer cycle, then three with hold
    task automatic test_table();
        int  p = 0;
        real degrees[8] = '{-40.0, 85.0, 0.0, 50.0, -20.0, 70.0, 10.0, 27.0};

        trim_read(p);
        p = stepped(p);
        expect_pointer(p);
        foreach (degrees[read]) begin
            full_read(p, NORMAL, degrees[read]);
            p = stepped(p);
            expect_pointer(p);
        end
        expect_pointer(0);
        for (int read = 0; read < 3; read++) begin
            full_read(p, HOLD, TRIM);
            p = stepped(p);
            expect_pointer(p);
        end
    endtask

    task automatic test_pointer();
        int    p    = 0;
        string seen = "";

        seen = $sformatf(" %0d", channel.sequencer.pointer);
        trim_read(p);
        p = stepped(p);
        expect_pointer(p);
        for (int read = 0; read < 9; read++) begin
            seen = {seen, $sformatf(" %0d", channel.sequencer.pointer)};
            full_read(p, NORMAL, TRIM);
            p = stepped(p);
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
        write_code(trimmed_code());
        full_read(0, NORMAL, TRIM);
        expect_pointer(4);
    endtask

    // -------------------------------------------------------------------------
    // Readout over temperature
    // -------------------------------------------------------------------------

    task automatic test_readout();
        int p = 0;

        trim_read(p);
        p = stepped(p);
        for (int degrees = -40; degrees <= 85; degrees += 5) begin
            full_read(p, NORMAL, real'(degrees));
            p = stepped(p);
            expect_pointer(p);
        end

        // trim temperature on another unit
        full_read(p, NORMAL, TRIM);
        expect_pointer(stepped(p));
    endtask

    // -------------------------------------------------------------------------
    // Mode changes
    // -------------------------------------------------------------------------

    // enable low for 150 ns between two edges during sample 1
    task automatic test_pulse();
        int p = 0;

        trim_read(p);
        p = stepped(p);
        start_read(-40.0, NORMAL);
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
        check_output(p, NORMAL);
        stop_read(4);
        expect_pointer(stepped(p));
    endtask

    // Enable falls midway through a cycle of each phase. The pointer steps
    // exactly when enable was still high at the edge of cycle 112.
    task automatic test_abort();
        int    p = 0;
        int    want;
        int    targets[9] = '{10, 40, 56, 72, 88, 104, 112, 116, 121};
        real   degrees[9] = '{-40.0, 85.0, 0.0, 60.0, -20.0, 27.0, 85.0, -40.0, 45.0};
        string phases[9]  = '{"power-up", "auto-zero", "sample 1", "transfer 1", "sample 2",
                              "transfer 2", "hold", "hold", "hold after valid"};

        trim_read(p);
        p = stepped(p);
        foreach (targets[t]) begin
            start_read(degrees[t], NORMAL);
            check_cycles(0, targets[t], p, NORMAL);
            drop_enable({"abort in ", phases[t]});
            idle(8, {"after an abort in ", phases[t]});

            want = targets[t] >= 112 ? stepped(p) : p;
            checks++;
            if (channel.sequencer.pointer !== 5'(want))
                fail($sformatf("pointer %0d after abort in %s at cycle %0d, expected %0d",
                               channel.sequencer.pointer, phases[t], targets[t], want));
            $display("abort in %s at cycle %0d: pointer %0d -> %0d",
                     phases[t], targets[t], p, channel.sequencer.pointer);

            // carry on from the pointer reached, so one miss is counted once
            p = channel.sequencer.pointer < UNITS ? int'(channel.sequencer.pointer) : 0;
            full_read(p, NORMAL, degrees[t]);
            p = stepped(p);
            expect_pointer(p);
        end
    endtask

    // hold moves at 20.1 us (transfer 1) and 27.6 us (transfer 2), and every
    // read must follow the table of the hold level seen at its start
    task automatic test_hold();
        int  p = 0;
        bit  early[5]   = '{1'b1, 1'b1, 1'b0, 1'b0, 1'b0};
        bit  late[5]    = '{1'b0, 1'b1, 1'b1, 1'b0, 1'b0};
        real degrees[5] = '{85.0, -40.0, 27.0, -40.0, 85.0};
        int  mode;

        trim_read(p);
        p = stepped(p);
        foreach (early[read]) begin
            mode = mode_of(hold, ref_read);
            start_read(degrees[read], mode);
            fork
                begin
                    #(read_start + 20100.0 - $realtime);
                    hold = early[read];
                    #7500.0;
                    hold = late[read];
                end
            join_none
            check_cycles(0, 124, p, mode);
            check_output(p, mode);
            stop_read(8);
            p = stepped(p);
            expect_pointer(p);
        end
    endtask

    // enable raised again 100 ns to 1 us after it fell, after a full read
    // and after an abort
    task automatic test_restart();
        int  p = 0;
        real gaps[4]    = '{100.0, 200.0, 250.0, 1000.0};
        real degrees[4] = '{-40.0, 85.0, 10.0, 60.0};

        trim_read(p);
        p = stepped(p);
        foreach (gaps[g]) begin
            start_read(degrees[g], NORMAL);
            check_cycles(0, 124, p, NORMAL);
            check_output(p, NORMAL);
            drop_enable("enable");
            p = stepped(p);
            expect_pointer(p);
            #(gaps[g] - 1.0);
            enable     = 1'b1;
            read_start = $realtime;
            await_cycle_zero($sformatf("a gap of %0.0f ns", gaps[g]));
            check_cycles(0, 124, p, NORMAL);
            check_output(p, NORMAL);
            stop_read(8);
            p = stepped(p);
            expect_pointer(p);
        end

        // 200 ns gap after an abort in transfer 1
        start_read(-20.0, NORMAL);
        check_cycles(0, 72, p, NORMAL);
        drop_enable("abort in transfer 1");
        #199;
        enable     = 1'b1;
        read_start = $realtime;
        await_cycle_zero("a gap of 200 ns after an abort");
        check_cycles(0, 124, p, NORMAL);
        check_output(p, NORMAL);
        stop_read(8);
        p = stepped(p);
        expect_pointer(p);
    endtask

    // -------------------------------------------------------------------------
    // vdd_logic dips
    // -------------------------------------------------------------------------

    // vdd_logic at level for whole cycles from a time within the read, then
    // the read must start again from cycle 0; the code is written again as
    // soon as vdd_logic returns, so the restarted read reaches valid
    task automatic supply_dip(input real at, input int cycles, input real level);
        #(read_start + at - $realtime);
        vdd_logic = level;
        #1;
        expect_cleared($sformatf("vdd_logic at %0.3f V", level));
        idle(cycles, "during a vdd_logic dip");
        #(read_start + at + cycles * PERIOD - $realtime);
        vdd_logic = VDD_LOGIC;
        write_next_edge(code);
        await_cycle_zero("a vdd_logic dip");
    endtask

    task automatic test_supply();
        int  p = 0;
        real below = DETECTOR_TRIP - 0.05;
        real above = DETECTOR_TRIP + 0.05;

        trim_read(p);
        p = stepped(p);

        // 1 us without vdd_logic at 31 us, after valid and the pointer step
        start_read(85.0, NORMAL);
        check_cycles(0, 121, p, NORMAL);
        supply_dip(31000.0, 4, 0.0);
        p = stepped(p);
        expect_pointer(p);
        check_cycles(0, 124, p, NORMAL);
        check_output(p, NORMAL);
        stop_read(8);
        p = stepped(p);
        expect_pointer(p);

        // 1 us below the trip at 18 us, in transfer 1
        start_read(-40.0, NORMAL);
        check_cycles(0, 68, p, NORMAL);
        supply_dip(18000.0, 4, below);
        expect_pointer(p);
        check_cycles(0, 124, p, NORMAL);
        check_output(p, NORMAL);
        stop_read(8);
        p = stepped(p);
        expect_pointer(p);

        // 150 ns below the trip between two edges during sample 1
        start_read(27.0, NORMAL);
        check_cycles(0, 60, p, NORMAL);
        #40;
        vdd_logic = below;
        #1;
        expect_cleared("vdd_logic pulse");
        #149;
        vdd_logic = VDD_LOGIC;
        write_next_edge(code);
        await_cycle_zero("a vdd_logic pulse");
        check_cycles(0, 124, p, NORMAL);
        check_output(p, NORMAL);
        stop_read(8);
        p = stepped(p);
        expect_pointer(p);

        // enable raised during a dip starts no read until vdd_logic returns
        temperature = 60.0;
        @(negedge clk);
        vdd_logic = 0.0;
        repeat (2) @(negedge clk);
        enable = 1'b1;
        idle(8, "with enable high during a vdd_logic dip");
        @(negedge clk);
        vdd_logic  = VDD_LOGIC;
        read_start = $realtime;
        write_next_edge(code);
        await_cycle_zero("vdd_logic return");
        check_cycles(0, 124, p, NORMAL);
        check_output(p, NORMAL);
        stop_read(8);
        p = stepped(p);
        expect_pointer(p);

        // a sag that stays above the trip leaves the read running
        start_read(-20.0, NORMAL);
        fork
            begin
                #(read_start + 18000.0 - $realtime);
                vdd_logic = above;
                #1000.0;
                vdd_logic = VDD_LOGIC;
            end
        join_none
        check_cycles(0, 124, p, NORMAL);
        check_output(p, NORMAL);
        stop_read(8);
        p = stepped(p);
        expect_pointer(p);

        // a dip in power-down, then a read without a write: valid stays low
        @(negedge clk);
        vdd_logic = below;
        repeat (4) @(negedge clk);
        vdd_logic  = VDD_LOGIC;
        read_valid = 1'b0;
        start_read(85.0, NORMAL);
        check_cycles(0, 124, p, NORMAL);
        repeat (100) begin
            @(posedge clk);
            #10;
            checks++;
            if (valid !== 1'b0)
                fail("valid after a vdd_logic dip without a write");
        end
        stop_read(8);
        p = stepped(p);

        // a write, and the next read reaches valid on the same output
        write_code(code);
        read_valid = 1'b1;
        full_read(p, NORMAL, 85.0);
        expect_pointer(stepped(p));
    endtask

    // -------------------------------------------------------------------------
    // Reference read
    // -------------------------------------------------------------------------

    // Reference reads on codes that tell every bit apart, at three
    // temperatures, then a read with hold as well, which is a hold read.
    task automatic test_reference();
        int         p = 0;
        logic [5:0] codes[5]   = '{6'd32, 6'd0, 6'd63, 6'b110100, 6'b001011};
        real        degrees[3] = '{-40.0, 27.0, 85.0};

        foreach (codes[index]) begin
            write_code(codes[index]);
            foreach (degrees[read]) begin
                full_read(p, REFERENCE, degrees[read]);
                p = stepped(p);
                expect_pointer(p);
            end
        end

        temperature = 27.0;
        hold        = 1'b1;
        ref_read    = 1'b1;
        @(negedge clk);
        enable     = 1'b1;
        read_start = $realtime;
        await_cycle_zero("enable");
        check_cycles(0, 124, p, HOLD);
        check_output(p, HOLD);
        stop_read(8);
        expect_pointer(stepped(p));
    endtask

    // -------------------------------------------------------------------------
    // Test selection
    // -------------------------------------------------------------------------

    initial begin
        void'($value$plusargs("test=%s", test));
        if (!$value$plusargs("v0=%f", v0) || !$value$plusargs("c2=%f", c2))
            fail("no readout constants (+v0=, +c2=)");
        do_reset();
        if (test == "table")          test_table();
        else if (test == "pointer")   test_pointer();
        else if (test == "readout")   test_readout();
        else if (test == "pulse")     test_pulse();
        else if (test == "abort")     test_abort();
        else if (test == "hold")      test_hold();
        else if (test == "restart")   test_restart();
        else if (test == "supply")    test_supply();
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
        repeat (LIMIT) @(posedge clk);
        fail("time-out");
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
