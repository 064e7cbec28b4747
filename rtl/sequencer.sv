// -----------------------------------------------------------------------------
// sequencer.sv    read sequencer of the temperature channel
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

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
    output logic        valid,
    output logic [5:0]  code
);

    localparam int          UNITS = 18;
    localparam logic [5:0]  STEP  = 6'd4;
    localparam logic [6:0]  LAST  = 7'd118;
    localparam logic [17:0] EVEN  = 18'b01_0101_0101_0101_0101;
    localparam logic [5:0]  MID   = 6'd32;

    // ---------------------------------------------------------------------------
    // Enable, hold and reference synchronisers
    // ---------------------------------------------------------------------------

    // enable low or a supply dip clears the whole read state without a clock,
    // so the pointer and its advance request are kept outside this reset
    logic clear_n;
    assign clear_n = rst_n & enable & supply_ok;

    logic enable_meta, enable_sync;

    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) begin
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
        end else begin
            enable_meta <= 1'b1;
            enable_sync <= enable_meta;
        end

    logic hold_meta, hold_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            hold_meta <= 1'b0;
            hold_sync <= 1'b0;
        end else begin
            hold_meta <= hold;
            hold_sync <= hold_meta;
        end

    logic reference_meta, reference_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            reference_meta <= 1'b0;
            reference_sync <= 1'b0;
        end else begin
            reference_meta <= ref_read;
            reference_sync <= reference_meta;
        end

    // ---------------------------------------------------------------------------
    // Trim register
    // ---------------------------------------------------------------------------

    logic [5:0] trim_code;
    logic       written;
    logic       written_clear_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            trim_code <= MID;
        else if (trim_write)
            trim_code <= trim;

    // A vdd_logic dip can leave any code in the register, so the flag that
    // allows valid falls with supply_ok as well as with rst_n.
    assign written_clear_n = rst_n & supply_ok;

    always_ff @(posedge clk or negedge written_clear_n)
        if (!written_clear_n)
            written <= 1'b0;
        else if (trim_write)
            written <= 1'b1;

    // ---------------------------------------------------------------------------
    // Unit pointer
    // ---------------------------------------------------------------------------

    logic [6:0] count;
    logic       advance;
    logic [4:0] pointer;
    logic [4:0] unit;
    logic [5:0] stepped;

    // A read aborted on the advancing edge must leave a legal pointer, so the
    // request is one flop that enable does not clear, and the pointer flops see
    // only that flop and themselves.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            advance <= 1'b0;
        else
            advance <= pwr && count == 7'd111;

    assign unit    = pointer < 5'(UNITS) ? pointer : 5'd0;
    assign stepped = {1'b0, unit} + STEP;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            pointer <= 5'd0;
        else if (advance)
            pointer <= stepped >= 6'(UNITS) ? 5'(stepped - 6'(UNITS)) : stepped[4:0];
        else
            pointer <= unit;

    // ---------------------------------------------------------------------------
    // Phase decode
    // ---------------------------------------------------------------------------

    function automatic logic [17:0] single(input logic [4:0] base, input int offset);
        int index;
        index = (int'(base) + offset) % UNITS;
        return 18'b1 << index;
    endfunction

    logic [6:0]  next;
    logic [17:0] steer;
    logic        steer_load;
    logic        hold_read;
    logic        reference_read;
    logic        written_read;

    assign next = !pwr ? 7'd0 : count == LAST ? LAST : count + 7'd1;

    always_comb begin
        if (next < 7'd32)
            steer = EVEN;
        else if (hold_read || reference_read || next < 7'd66)
            steer = single(unit, 0);
        else if (next < 7'd82)
            steer = ~single(unit, 1);
        else if (next < 7'd98)
            steer = ~single(unit, 3);
        else
            steer = single(unit, 2);
    end

    // The steering loads only at its phase edges, so the pointer step at
    // cycle 113 does not reach the array before the next read.
    assign steer_load = next == 7'd0 || next == 7'd32 || next == 7'd66
                     || next == 7'd82 || next == 7'd98;

    // ---------------------------------------------------------------------------
    // Registered outputs
    // ---------------------------------------------------------------------------

    // hold, ref_read and the code-written flag are taken once, on the edge of
    // cycle 0. An edge during the transfers would mix two cycle tables, and a
    // write during a read must not raise valid on the code taken before it.
    // With hold and ref_read both high the read is a hold read.
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n) begin
            hold_read      <= 1'b0;
            reference_read <= 1'b0;
            written_read   <= 1'b0;
            pwr            <= 1'b0;
            count          <= 7'd0;
            az             <= 1'b0;
            integ          <= 1'b0;
            samp           <= 1'b0;
            xa             <= 1'b0;
            xb             <= 1'b0;
            chop           <= 1'b0;
            off            <= 1'b0;
            s              <= 18'd0;
            valid          <= 1'b0;
        end else if (enable_sync) begin
            if (!pwr) begin
                hold_read      <= hold_sync;
                reference_read <= reference_sync;
                written_read   <= written;
            end
            pwr            <= 1'b1;
            count          <= next;
            az             <= next < 7'd48;
            integ          <= next >= 7'd49;
            samp           <= next < 7'd64 || (next >= 7'd81 && next < 7'd96) || next >= 7'd113;
            xa             <= next >= 7'd65 && next < 7'd80;
            xb             <= next >= 7'd97 && next < 7'd112;
            chop           <= next >= 7'd82 && next < 7'd114;
            off            <= hold_read || next < 7'd66 || (!reference_read && next >= 7'd98);
            valid          <= written_read && next >= LAST;
            if (steer_load)
                s <= steer;
        end

    // The code reaches the bandgap at the start of a read and is cleared with
    // the read, so in power-down its shifters rest low like every other line
    // and see no input between their thresholds while vdd_logic ramps.
    always_ff @(posedge clk or negedge clear_n)
        if (!clear_n)
            code <= 6'd0;
        else if (enable_sync && !pwr)
            code <= trim_code;

endmodule
