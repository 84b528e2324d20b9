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

    function automatic logic signed [8:0] half(input logic signed [8:0] v);
        return (v + $signed({8'd0, v[8]})) >>> 1;
    endfunction

    function automatic logic [47:0] trim_of(input logic [47:0] c, input logic signed [5:0] d);
        logic signed [8:0] dw, r1, f4, rest, r2, r3;
        logic [47:0] t;
        t  = c;
        dw = 9'(d);
        for (int k = 0; k < 8; k++) begin
            // k = 1:F1 3:F2 5:F3 6:R4
            if (k == 1 || k == 3 || k == 5 || k == 6)
                t[6*k +: 6] = clamp63($signed({3'b000, c[6*k +: 6]}) + dw);
        end
        r1   = $signed({3'b000, c[0 +: 6]}) - 2 * dw;
        f4   = $signed({3'b000, c[42 +: 6]}) - 2 * dw;
        rest = (r1 - $signed({3'b000, clamp63(r1)})) + (f4 - $signed({3'b000, clamp63(f4)}));
        r2   = $signed({3'b000, c[12 +: 6]}) + half(rest);
        r3   = $signed({3'b000, c[24 +: 6]}) + (rest - half(rest));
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
    logic [47:0] base, base_up, base_dn, base_set;
    logic [2:0]  k_dn;
    assign k_dn = a_lo - 3'd1;
    always_comb
        for (int k = 0; k < 8; k++) begin
            base_up[6*k +: 6] = base[6*k +: 6] + ((3'(k) == a_lo) ? 6'd1 : 6'd0);
            base_dn[6*k +: 6] = base[6*k +: 6] - ((3'(k) == k_dn) ? 6'd1 : 6'd0);
        end
    assign base_set = spread_of(preset);

    always_ff @(posedge clk) begin
        base  <= load ? base_set : zero ? 48'd0 : up ? base_up : dn ? base_dn : base;
        codes <= load ? trim_of(base_set, trim) : zero ? trim_of(48'd0, trim) : up ? trim_of(base_up, trim)
                                                : dn ? trim_of(base_dn, trim) : trim_of(base, trim);
    end

endmodule
