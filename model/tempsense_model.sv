// -----------------------------------------------------------------------------
// tempsense_model.sv    real-number model of the sensor channel
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

// Block parameters, written by model/fit.py from the block benches of one
// corner; the include path selects the corner.
`include "tempsense_parameters.svh"

// -----------------------------------------------------------------------------
// Analog core: npn pair, current array, capacitor network and amplifier
// -----------------------------------------------------------------------------

// The amplifier is taken as ideal. Its loop gain in transfer (about 26,000)
// moves a step by 4e-5, a gain error that the trim removes, and the corner
// runs carry no mismatch, so no offset is left for the chopper to act on.

module tempsense_core_model (
    input  real         vdd,
    input  real         vref,
    input  real         temperature,
    input  logic        pwr,
    input  logic        az,
    input  logic        samp,
    input  logic        xa,
    input  logic        xb,
    input  logic        off,
    input  logic [17:0] s,
    output real         outp,
    output real         outn
);

    import tempsense_parameters::*;

    localparam real BOLTZMANN = 1.380649e-23;
    localparam real CHARGE    = 1.602176634e-19;
    localparam real KELVIN    = 273.15;
    localparam real TNOM      = 27.0;

    // -------------------------------------------------------------------------
    // npn pair
    // -------------------------------------------------------------------------

    // c0 + c1 dt + c2 dt^2 + c3 dt^3 with dt = T - 27 C
    function automatic real cubic(input real c0, input real c1, input real c2, input real c3, input real t);
        real dt;
        dt = t - TNOM;
        return c0 + dt * (c1 + dt * (c2 + dt * c3));
    endfunction

    function automatic real thermal_voltage(input real t);
        return BOLTZMANN * (t + KELVIN) / CHARGE;
    endfunction

    // ideality n(T) and series resistance re(T) of each side
    function automatic real ideality(input int side, input real t);
        return cubic(NPN_IDEALITY[side][0], NPN_IDEALITY[side][1], NPN_IDEALITY[side][2], NPN_IDEALITY[side][3], t);
    endfunction

    function automatic real resistance(input int side, input real t);
        return cubic(NPN_RESISTANCE[side][0], NPN_RESISTANCE[side][1], NPN_RESISTANCE[side][2],
                     NPN_RESISTANCE[side][3], t);
    endfunction

    // Vbe at the low current of the npn bench
    function automatic real vbe_reference(input real t);
        return cubic(NPN_VBE_LOW[0], NPN_VBE_LOW[1], NPN_VBE_LOW[2], NPN_VBE_LOW[3], t);
    endfunction

    // Vbe = Vbe(I_low) + n(T) (kT/q) ln(I / I_low) + re(T) (I - I_low)
    function automatic real vbe(input int side, input real current, input real t);
        return vbe_reference(t) + ideality(side, t) * thermal_voltage(t) * $ln(current / NPN_CURRENT_LOW)
             + resistance(side, t) * (current - NPN_CURRENT_LOW);
    endfunction

    // -------------------------------------------------------------------------
    // Current array
    // -------------------------------------------------------------------------

    // unit k at 27 C and node voltage ARRAY_NODE_REFERENCE, with a common
    // temperature coefficient and output conductance
    function automatic real unit_current(input int k, input real t, input real node);
        real dt;
        dt = t - TNOM;
        return ARRAY_UNIT_CURRENT[k] * (1.0 + ARRAY_TEMPCO[0] * dt + ARRAY_TEMPCO[1] * dt * dt)
             * (1.0 + ARRAY_OUTPUT_SLOPE * (node - ARRAY_NODE_REFERENCE));
    endfunction

    // side current and node voltage together, three passes through the
    // units' output conductance
    function automatic real node_voltage(input int side, input logic [17:0] lines, input real t);
        real node, current;
        node = vbe_reference(t);
        for (int pass = 0; pass < 3; pass++) begin
            current = 0.0;
            for (int k = 0; k < 18; k++)
                if (lines[k] == (side == 0))
                    current += unit_current(k, t, node);
            node = current > 0.0 ? vbe(side, current, t) : 0.0;
        end
        return node;
    endfunction

    real vq1, vq2;

    always @(pwr, s, temperature) begin
        vq1 = pwr ? node_voltage(0, s, temperature) : 0.0;
        vq2 = pwr ? node_voltage(1, s, temperature) : 0.0;
    end

    // -------------------------------------------------------------------------
    // Offset reference plates
    // -------------------------------------------------------------------------

    real refp, refn;

    always @(pwr, off, vref) begin
        refp = pwr && off  ? vref : 0.0;
        refn = pwr && !off ? vref : 0.0;
    end

    // -------------------------------------------------------------------------
    // Integrator
    // -------------------------------------------------------------------------

    real  sampled_q1, sampled_q2, sampled_refp, sampled_refn;
    real  start, vout;
    logic transfer = 1'b0;

    // plates leave vcm: the input and reference charges are taken
    always @(negedge samp) begin
        sampled_q1   = vq1;
        sampled_q2   = vq2;
        sampled_refp = refp;
        sampled_refn = refn;
    end

    // Charge on CF from each plate's step since sampling. Straight (xa) the p
    // plates feed sump and CFp, which drives outn; crossed (xb) they feed
    // sumn and CFn, which drives outp. The output at the start of a transfer
    // is taken in the same block, so no other process races it.
    always @(pwr, az, xa, xb, vq1, vq2, refp, refn) begin
        if ((xa || xb) && !transfer)
            start = vout;
        transfer = xa || xb;

        if (!pwr || az)
            vout = 0.0;
        else if (xa)
            vout = start + (
                  CIN_P  / CF_P * (vq1  - sampled_q1)   - CIN_N  / CF_N * (vq2  - sampled_q2)
                + COFF_P / CF_P * (refp - sampled_refp) - COFF_N / CF_N * (refn - sampled_refn));
        else if (xb)
            vout = start + (
                - CIN_P  / CF_N * (vq1  - sampled_q1)   + CIN_N  / CF_P * (vq2  - sampled_q2)
                - COFF_P / CF_N * (refp - sampled_refp) + COFF_N / CF_P * (refn - sampled_refn));
    end

    // -------------------------------------------------------------------------
    // Outputs
    // -------------------------------------------------------------------------

    // at vss in power-down, about vcm = vdd / 2 while powered
    always @(pwr, vout, vdd) begin
        outp = pwr ? vdd / 2.0 + vout / 2.0 : 0.0;
        outn = pwr ? vdd / 2.0 - vout / 2.0 : 0.0;
    end

endmodule

// -----------------------------------------------------------------------------
// Bandgap
// -----------------------------------------------------------------------------

module tempsense_bandgap_model (
    input  real        temperature,
    input  logic       pwr,
    input  logic [5:0] code,
    output real        vref
);

    import tempsense_parameters::*;

    localparam real TNOM = 27.0;
    localparam int  MID  = 32;

    function automatic real level(input real t, input int trim);
        real dt;
        dt = t - TNOM;
        return VREF_MID + VREF_STEP * (1.0 + VREF_STEP_TEMPCO * dt) * (trim - MID)
             + dt * (VREF_TEMPCO[0] + dt * (VREF_TEMPCO[1] + dt * VREF_TEMPCO[2]));
    endfunction

    always @(pwr, code, temperature)
        vref = pwr ? level(temperature, int'(code)) : 0.0;

endmodule

// -----------------------------------------------------------------------------
// Channel: the sequencer RTL around the analog core
// -----------------------------------------------------------------------------

module tempsense_model (
    input  real        vdd,
    input  real        vdd_logic,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       hold,
    input  logic       ref_read,
    input  logic       trim_write,
    input  logic [5:0] trim,
    input  real        temperature,
    output real        outp,
    output real        outn,
    output logic       valid
);

    import tempsense_parameters::*;

    logic        supply_ok;
    logic        pwr, az, integ, samp, xa, xb, chop, off;
    logic [17:0] s;
    logic [5:0]  code;
    real         vref;

    // vdd_logic detector in the vdd domain
    assign supply_ok = vdd_logic > DETECTOR_TRIP;

    sequencer sequencer (
        .clk, .rst_n, .enable, .hold, .supply_ok, .ref_read, .trim_write, .trim,
        .pwr, .az, .integ, .samp, .xa, .xb, .chop, .off, .s, .valid, .code
    );

    tempsense_bandgap_model bandgap (
        .temperature, .pwr, .code,
        .vref
    );

    tempsense_core_model core (
        .vdd, .vref, .temperature,
        .pwr, .az, .samp, .xa, .xb, .off, .s,
        .outp, .outn
    );

endmodule
