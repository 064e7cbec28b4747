// -----------------------------------------------------------------------------
// sequencer_table.sv    reference cycle table of the sequencer
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

package sequencer_table;

    localparam int UNITS = 18;

    // kinds of read, as taken at cycle 0; hold wins over ref_read
    localparam int NORMAL    = 0;
    localparam int HOLD      = 1;
    localparam int REFERENCE = 2;

    function automatic int mode_of(input logic hold, input logic ref_read);
        return hold ? HOLD : ref_read ? REFERENCE : NORMAL;
    endfunction

    function automatic string mode_name(input int mode);
        return mode == HOLD ? "hold" : mode == REFERENCE ? "reference" : "normal";
    endfunction

    function automatic logic [17:0] only(input int unit);
        return 18'b1 << (unit % UNITS);
    endfunction

    // lines of cycle n on pointer p, in the order of the output vector:
    // pwr az int samp xa xb chop off s17 .. s0 valid
    function automatic logic [26:0] expected(input int n, input int p, input int mode);
        logic [17:0] steer;
        logic        off_line;

        if (n < 32)               steer = 18'h15555;
        else if (mode != NORMAL)  steer = only(p);
        else if (n < 66)          steer = only(p);
        else if (n < 82)          steer = ~only(p + 1);
        else if (n < 98)          steer = ~only(p + 3);
        else                      steer = only(p + 2);

        if (mode == HOLD)           off_line = 1'b1;
        else if (mode == REFERENCE) off_line = n < 66;
        else                        off_line = !(n >= 66 && n < 98);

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

    function automatic string show(input logic [26:0] value);
        return $sformatf("pwr %b az %b int %b samp %b xa %b xb %b chop %b off %b s %b valid %b",
                         value[26], value[25], value[24], value[23], value[22], value[21],
                         value[20], value[19], value[18:1], value[0]);
    endfunction

endpackage
