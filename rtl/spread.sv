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

    // one code's own share: F1, F2, F3, R4 move by d, R1 and F4 by -2d
    function automatic logic [5:0] own(input int k, input logic [5:0] c, input logic signed [8:0] dw);
        return (k == 0 || k == 7) ? clamp63($signed({3'b000, c}) - 2 * dw)
             : (k == 2 || k == 4) ? c : clamp63($signed({3'b000, c}) + dw);
    endfunction

    // R2's (first) or R3's share of what R1 and F4 cannot take. R1 and F4 are cut off on one side only (below
    // for d > 0, above for d < 0), so the rest's sign is known before its sum; each half is then one sum of
    // three, halved: R2 + (rest + sign) / 2, R3 + (rest + !sign) / 2.
    function automatic logic [5:0] share(input logic first, input logic [5:0] cx, input logic [5:0] c0,
                                         input logic [5:0] c7, input logic signed [8:0] dw);
        logic signed [8:0] r1, f4;
        logic signed [9:0] sum;
        logic              neg;
        r1  = $signed({3'b000, c0}) - 2 * dw;
        f4  = $signed({3'b000, c7}) - 2 * dw;
        neg = r1[8] || f4[8];
        sum = 10'sd2 * $signed({4'b0000, cx}) + 10'(over(r1)) + 10'(over(f4)) + $signed({9'd0, first ? neg : !neg});
        return clamp63(9'(sum >>> 1));
    endfunction

    function automatic logic [47:0] trim_of(input logic [47:0] c, input logic signed [5:0] d);
        logic [47:0] t;
        for (int k = 0; k < 8; k++) t[6*k +: 6] = own(k, c[6*k +: 6], 9'(d));
        t[12 +: 6] = share(1'b1, c[12 +: 6], c[0 +: 6], c[42 +: 6], 9'(d));
        t[24 +: 6] = share(1'b0, c[24 +: 6], c[0 +: 6], c[42 +: 6], 9'(d));
        return t;
    endfunction

    // trim_of(c) for c = b with the one code that sel marks taken from alt: every variant from the registers,
    // the step's code picking one at the end
    function automatic logic [47:0] trim_step(input logic [47:0] b, input logic [47:0] alt, input logic [7:0] sel,
                                              input logic signed [5:0] d);
        logic [47:0] t;
        logic [5:0]  b0, b7, a0, a7;
        b0 = b[0 +: 6];
        b7 = b[42 +: 6];
        a0 = alt[0 +: 6];
        a7 = alt[42 +: 6];
        for (int k = 0; k < 8; k++)
            t[6*k +: 6] = sel[k] ? own(k, alt[6*k +: 6], 9'(d)) : own(k, b[6*k +: 6], 9'(d));
        t[12 +: 6] = sel[0] ? share(1'b1, b[12 +: 6], a0, b7, 9'(d))
                   : sel[7] ? share(1'b1, b[12 +: 6], b0, a7, 9'(d))
                   : sel[2] ? share(1'b1, alt[12 +: 6], b0, b7, 9'(d))
                   :          share(1'b1, b[12 +: 6], b0, b7, 9'(d));
        t[24 +: 6] = sel[0] ? share(1'b0, b[24 +: 6], a0, b7, 9'(d))
                   : sel[7] ? share(1'b0, b[24 +: 6], b0, a7, 9'(d))
                   : sel[4] ? share(1'b0, alt[24 +: 6], b0, b7, 9'(d))
                   :          share(1'b0, b[24 +: 6], b0, b7, 9'(d));
        return t;
    endfunction

    // trim_of(spread_of(v)): every code is q = v / 8 or q + 1 (63 at most), so each share is worked out for
    // both values from q and picked by v mod 8 at the end; F4 is always q
    function automatic logic [47:0] spread_trim(input logic [8:0] v, input logic signed [5:0] d);
        logic [47:0] t;
        logic [5:0]  q, qp;
        logic [7:0]  inc;  // code k is q + 1
        q  = v[8:3];
        qp = (q == 6'd63) ? 6'd63 : q + 6'd1;
        for (int k = 0; k < 8; k++) begin
            inc[k]      = 3'(k) < v[2:0];
            t[6*k +: 6] = inc[k] ? own(k, qp, 9'(d)) : own(k, q, 9'(d));
        end
        t[12 +: 6] = inc[0] ? (inc[2] ? share(1'b1, qp, qp, q, 9'(d)) : share(1'b1, q, qp, q, 9'(d)))
                            : (inc[2] ? share(1'b1, qp, q, q, 9'(d))  : share(1'b1, q, q, q, 9'(d)));
        t[24 +: 6] = inc[0] ? (inc[4] ? share(1'b0, qp, qp, q, 9'(d)) : share(1'b0, q, qp, q, 9'(d)))
                            : (inc[4] ? share(1'b0, qp, q, q, 9'(d))  : share(1'b0, q, q, q, 9'(d)));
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
    logic [7:0]  sel_up, sel_dn;  // the code a step moves
    assign k_dn   = a_lo - 3'd1;
    assign sel_up = 8'd1 << a_lo;
    assign sel_dn = 8'd1 << k_dn;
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
        codes  <= load ? spread_trim(preset, trim) : zero ? trim_of(48'd0, trim)
                : up ? trim_step(base, base_p, sel_up, trim) : dn ? trim_step(base, base_m, sel_dn, trim)
                : trim_of(base, trim);
    end

endmodule
