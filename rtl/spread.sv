// spread: registered round-robin spread of A over the eight edge codes, with the duty trim's offsets.

`timescale 1ns/1ps

module spread (
    input  logic        clk,     // REF
    input  logic [2:0]  a_lo,    // A's low bits before this edge
    input  logic        load,    // A takes the preset at this edge
    input  logic [8:0]  preset,
    input  logic        up,      // else A steps one LSB up,
    input  logic        dn,      // or down,
    input  logic        zero,    // or wraps to 0, at this edge, or its spread holds
    input  logic signed [5:0] trim,  // duty offset d, -16..16
    output logic [47:0] codes    // code k (0:R1 .. 7:F4) at [6*k +: 6]
);

    // Round-robin spread; A is at most 504 = 8 x 63, so no code exceeds 63 (saturated for safety).
    function automatic logic [47:0] spread_of(input logic [8:0] v);
        logic [47:0] c;
        logic [6:0]  ck;
        for (int k = 0; k < 8; k++) begin
            ck = {1'b0, v[8:3]} + ((3'(k) < v[2:0]) ? 7'd1 : 7'd0);
            c[6*k +: 6] = (ck > 7'd63) ? 6'd63 : ck[5:0];
        end
        return c;
    endfunction

    // DUTY TRIM
    // F1, F2, F3, R4 move by d, R1 and F4 by 2d the other way; what R1 or F4 cannot take for want of
    // room, R2 and R3 take in equal shares, so the sum of the codes (the period) holds (R23).
    // Nine-bit signed sums hold every value of a 6-bit d; halves truncate toward zero, as int division did.
    function automatic logic [5:0] clamp63(input logic signed [8:0] v);
        return (v < 0) ? 6'd0 : (v > 9'sd63) ? 6'd63 : v[5:0];
    endfunction

    // what a clamp to 0..63 cuts off
    function automatic logic signed [8:0] over(input logic signed [8:0] v);
        return (v < 0) ? v : (v > 9'sd63) ? v - 9'sd63 : 9'sd0;
    endfunction

    // R1 and F4 are cut off on one side only (below for d > 0, above for d < 0), so the rest's sign is known
    // before its sum; each half is then one sum of three, halved: R2 + (rest + sign) / 2, R3 + (rest + !sign) / 2
    function automatic logic [47:0] trim_of(input logic [47:0] c, input logic signed [5:0] d);
        logic signed [8:0] dw, r1, f4, o1, o4, r2, r3;
        logic signed [9:0] s2, s3;
        logic              neg;
        logic [47:0] t;
        t  = c;
        dw = 9'(d);
        for (int k = 0; k < 8; k++) begin
            // k = 1:F1 3:F2 5:F3 6:R4
            if (k == 1 || k == 3 || k == 5 || k == 6)
                t[6*k +: 6] = clamp63($signed({3'b000, c[6*k +: 6]}) + dw);
        end
        r1  = $signed({3'b000, c[0 +: 6]}) - 2 * dw;
        f4  = $signed({3'b000, c[42 +: 6]}) - 2 * dw;
        o1  = over(r1);
        o4  = over(f4);
        neg = r1[8] || f4[8];
        s2  = 10'sd2 * $signed({4'b0000, c[12 +: 6]}) + 10'(o1) + 10'(o4) + $signed({9'd0, neg});
        s3  = 10'sd2 * $signed({4'b0000, c[24 +: 6]}) + 10'(o1) + 10'(o4) + $signed({9'd0, !neg});
        r2  = 9'(s2 >>> 1);
        r3  = 9'(s3 >>> 1);
        t[0 +: 6]  = clamp63(r1);
        t[42 +: 6] = clamp63(f4);
        t[12 +: 6] = clamp63(r2);
        t[24 +: 6] = clamp63(r3);
        return t;
    endfunction

    // STEPS
    // The spread of A is kept; one LSB up adds one to code A mod 8, one down takes one from code (A - 1) mod 8,
    // so the codes after each outcome are ready before the late PD vote picks one (R9: EARLY is captured on
    // REF's falling edge). A above 504 spreads as 504, all codes 63.
    // Each code plus and minus one is kept beside it, so a step is a choice, not a sum.
    logic [47:0] base, base_p, base_m, base_up, base_dn, base_set;
    logic [47:0] p_up, m_up, p_dn, m_dn, p_set, m_set;
    logic [2:0]  k_dn;
    assign k_dn = a_lo - 3'd1;
    assign base_set = spread_of(preset);
    always_comb
        for (int k = 0; k < 8; k++) begin
            base_up[6*k +: 6] = (3'(k) == a_lo) ? base_p[6*k +: 6] : base[6*k +: 6];
            p_up[6*k +: 6]    = (3'(k) == a_lo) ? base[6*k +: 6] + 6'd2 : base_p[6*k +: 6];
            m_up[6*k +: 6]    = (3'(k) == a_lo) ? base[6*k +: 6] : base_m[6*k +: 6];
            base_dn[6*k +: 6] = (3'(k) == k_dn) ? base_m[6*k +: 6] : base[6*k +: 6];
            p_dn[6*k +: 6]    = (3'(k) == k_dn) ? base[6*k +: 6] : base_p[6*k +: 6];
            m_dn[6*k +: 6]    = (3'(k) == k_dn) ? base[6*k +: 6] - 6'd2 : base_m[6*k +: 6];
            p_set[6*k +: 6]   = base_set[6*k +: 6] + 6'd1;
            m_set[6*k +: 6]   = base_set[6*k +: 6] - 6'd1;
        end

    always_ff @(posedge clk) begin
        base   <= load ? base_set : zero ? 48'd0 : up ? base_up : dn ? base_dn : base;
        base_p <= load ? p_set : zero ? {8{6'd1}} : up ? p_up : dn ? p_dn : base_p;
        base_m <= load ? m_set : zero ? {8{6'd63}} : up ? m_up : dn ? m_dn : base_m;
        codes  <= load ? trim_of(base_set, trim) : zero ? trim_of(48'd0, trim) : up ? trim_of(base_up, trim)
                                                 : dn ? trim_of(base_dn, trim) : trim_of(base, trim);
    end

endmodule
