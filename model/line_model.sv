// line_model: the four-stage line with its injection multiplexer, edge delays from band and code.

`timescale 1ps/1fs

module line_model #(
    // edge delay d = T_NS + K / ((12 + b) + FINE (C0 + b) (c / 63)^q), b the band, c the edge's 6-bit code,
    // q from FINE_EXP at band 0 to FINE_EXP31 at band 31
    parameter real T_NS_R  = 83.0,     // non-starved part, rising output edge (ps)
    parameter real T_NS_F  = 83.0,     // non-starved part, falling output edge (ps)
    parameter real K_R     = 2150.0,   // starved part, rising (ps x band units)
    parameter real K_F     = 2150.0,   // starved part, falling (ps x band units)
    parameter real FINE    = 1.0,      // fine current at full code, in (C0 + b) units
    parameter real FINE_EXP = 1.0,     // the fine current goes as (c / 63) to this power at band 0
    parameter real FINE_EXP31 = 1.0,   // and to this one at band 31
    parameter real C0      = 3.0,      // fixed units of the fine reference
    parameter real DELTA_R = 30.0,     // INB (and INA) rising edge (ps)
    parameter real DELTA_F = 30.0,     // INB (and INA) falling edge (ps)
    parameter real TAP_PS  = 60.0,     // tap buffer; stage k + 1 adds k DELTA / 4
    parameter real SCALE   = 1.0,      // every starved part times this (a line off its fit)
    parameter real RJ_PS   = 0.0,      // random jitter of each stage edge, rms (ps)
    parameter int  SEED    = 1,
    parameter real Q1_R    = 0.0,      // stage 1's starved part beyond a plain stage's, rising (ps x band units)
    parameter real Q1_F    = 0.0,      // the same, falling
    // injection excess by cycle k after the injected edge, k = 0 the replaced cycle (to INB's edge)
    parameter int  INJ_N = 8,           // cycles a REF cycle
    parameter real INJ_EXCESS_A = 0.0,  // the code A (sum of the eight edge codes) where INJ_EXCESS_K* hold
    parameter real INJ_EXCESS_K0 = 0.0, // cycle k against a free cycle at the same code (ps)
    parameter real INJ_EXCESS_K1 = 0.0,
    parameter real INJ_EXCESS_K2 = 0.0,
    parameter real INJ_EXCESS_K3 = 0.0,
    parameter real INJ_EXCESS_K4 = 0.0,
    parameter real INJ_EXCESS_K5 = 0.0,
    parameter real INJ_EXCESS_K6 = 0.0,
    parameter real INJ_EXCESS_K7 = 0.0,
    parameter real INJ_SLOPE_K0 = 0.0,  // its change a unit of A (ps)
    parameter real INJ_SLOPE_K1 = 0.0,
    parameter real INJ_SLOPE_K2 = 0.0,
    parameter real INJ_SLOPE_K3 = 0.0,
    parameter real INJ_SLOPE_K4 = 0.0,
    parameter real INJ_SLOPE_K5 = 0.0,
    parameter real INJ_SLOPE_K6 = 0.0,
    parameter real INJ_SLOPE_K7 = 0.0
) (
    input  logic        en,            // bias on: the ring runs
    input  logic        refb,
    input  logic        sel,           // 1: stage 1 follows INA (injection)
    input  logic [4:0]  band,
    input  logic [47:0] codes,         // code k (0:R1 1:F1 2:R2 3:F2 4:R3 5:F3 6:R4 7:F4) at [6*k +: 6]
    output logic        ina,
    output logic        inb,
    output logic [3:0]  s,             // stage outputs S1..S4 at s[0]..s[3]
    output logic        p0, p45, p90, p135, p180, p225, p270, p315
);

    // EDGE DELAY
    real scale = SCALE;     // a bench may move it while the ring runs (drift, a step)
    real ref_step = 0.0;    // added to INA's edges (a step in the detector's reference path)
    int  seed = SEED;

    function automatic real jitter_ps();
        return (RJ_PS > 0.0) ? RJ_PS * $dist_normal(seed, 0, 1000000) / 1.0e6 : 0.0;
    endfunction

    function automatic real units_of(input logic [4:0] b, input logic [5:0] c);
        return (12.0 + b) + FINE * (C0 + b) * ((c / 63.0) ** (FINE_EXP + (FINE_EXP31 - FINE_EXP) * b / 31.0));
    endfunction

    function automatic real edge_ps(input logic [4:0] b, input logic [5:0] c, input logic rising);
        real units;
        units = units_of(b, c);
        return rising ? T_NS_R + scale * K_R / units : T_NS_F + scale * K_F / units;
    endfunction

    // stage 1's own starved part (its input branch on v1), zero for a stage like the others
    function automatic real stage1_ps(input logic [4:0] b, input logic [5:0] c, input logic rising);
        return (rising ? Q1_R : Q1_F) / units_of(b, c);
    endfunction

    // the period at band b with every code c (for a bench's target)
    function automatic real period_ps(input logic [4:0] b, input logic [5:0] c);
        return 4.0 * (edge_ps(b, c, 1'b1) + edge_ps(b, c, 1'b0)) + DELTA_R + DELTA_F
               + stage1_ps(b, c, 1'b1) + stage1_ps(b, c, 1'b0);
    endfunction

    // INPUTS
    always @(band or codes or en)
        if (en && ((^band) === 1'bx || (^codes) === 1'bx))
            $error("line_model: band or codes unknown while the ring runs");
    always @(sel)
        if (en && (^sel) !== 1'bx && ina !== inb)
            $error("line_model: SEL moved while INA and INB differ (outside the capture limits)");

    // INVERTERS
    initial begin
        ina = 1'b0; inb = 1'b0; s = 4'b0000;
        {p0, p45, p90, p135} = 4'b0000; {p180, p225, p270, p315} = 4'b1111;
    end
    always @(refb) ina <= #((refb ? DELTA_F : DELTA_R) + ref_step) !refb;

    // STAGES
    // Transport delays: an edge in flight is never dropped, as in the running ring.
    // On transistors each cycle after the injected edge runs its own excess (the replaced cycle short, the first
    // free one and the one that holds REF's fall long). Cycle k's goes on stage 1's falling edge in it, the
    // replaced cycle's on the one before the INB edge that the injection replaces, so the detector's zero moves
    // as theirs.
    logic x1;
    int   falls = 1000;     // stage 1's falling edges since the injected one; none yet
    assign x1 = sel ? ina : inb;

    function automatic real excess_ps(input int k, input logic [47:0] c);
        real a, e, g;
        a = 0.0;
        for (int j = 0; j < 8; j++) a += c[6*j +: 6];
        case (k)
            0: begin e = INJ_EXCESS_K0; g = INJ_SLOPE_K0; end
            1: begin e = INJ_EXCESS_K1; g = INJ_SLOPE_K1; end
            2: begin e = INJ_EXCESS_K2; g = INJ_SLOPE_K2; end
            3: begin e = INJ_EXCESS_K3; g = INJ_SLOPE_K3; end
            4: begin e = INJ_EXCESS_K4; g = INJ_SLOPE_K4; end
            5: begin e = INJ_EXCESS_K5; g = INJ_SLOPE_K5; end
            6: begin e = INJ_EXCESS_K6; g = INJ_SLOPE_K6; end
            default: begin e = INJ_EXCESS_K7; g = INJ_SLOPE_K7; end
        endcase
        return e + g * (a - INJ_EXCESS_A);
    endfunction

    always @(x1) begin
        if (x1 && sel) falls = 0;
        else if (!x1 && falls < 1000) falls = falls + 1;
        s[0] <= #(edge_ps(band, codes[6*(x1 ? 0 : 1) +: 6], x1) + stage1_ps(band, codes[6*(x1 ? 0 : 1) +: 6], x1)
                  + jitter_ps() + ((!x1 && falls <= INJ_N) ? excess_ps(falls % INJ_N, codes) : 0.0)) x1;
    end
    always @(s[0]) s[1] <= #(edge_ps(band, codes[6*(s[0] ? 2 : 3) +: 6], s[0]) + jitter_ps()) s[0];
    always @(s[1]) s[2] <= #(edge_ps(band, codes[6*(s[1] ? 4 : 5) +: 6], s[1]) + jitter_ps()) s[1];
    always @(s[2]) s[3] <= #(edge_ps(band, codes[6*(s[2] ? 6 : 7) +: 6], s[2]) + jitter_ps()) s[2];
    // with the bias off every stage rests low; INB rises when it comes on, which starts the ring
    always @(s[3] or en)
        if (en !== 1'b1) inb <= 1'b0;
        else      inb <= #(s[3] ? DELTA_F : DELTA_R) !s[3];

    // TAPS
    localparam real DQ = (DELTA_R + DELTA_F) / 8.0;  // a quarter of the mean of INB's edges
    always @(s[0]) begin p0   <= #(TAP_PS)          s[0]; p180 <= #(TAP_PS)          !s[0]; end
    always @(s[1]) begin p45  <= #(TAP_PS + DQ)     s[1]; p225 <= #(TAP_PS + DQ)     !s[1]; end
    always @(s[2]) begin p90  <= #(TAP_PS + 2 * DQ) s[2]; p270 <= #(TAP_PS + 2 * DQ) !s[2]; end
    always @(s[3]) begin p135 <= #(TAP_PS + 3 * DQ) s[3]; p315 <= #(TAP_PS + 3 * DQ) !s[3]; end

endmodule
