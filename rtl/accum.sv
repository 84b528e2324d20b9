// accum: the integral accumulator of the fine code, one bang-bang decision a REF cycle.

`timescale 1ns/1ps

module accum #(
    parameter int A_MAX = 504  // top of the integer part (spread: 8 codes x 63)
) (
    input  logic       clk,        // REF
    input  logic       rstn,       // active low; clears the history asynchronously, loads the preset
    input  logic [8:0] preset,     // A on reset (loaded on each REF edge while rstn is low)
    input  logic [3:0] preset_frac,
    input  logic       load,       // 1: load the preset and clear the history, as in reset
    input  logic [5:0] run_fast,   // same-sign decisions in the locked gear before the 1 LSB step
    input  logic       en,         // 1: one decision each REF rising edge
    input  logic       early,      // PD vote, 1 = ring early = lower A
    output logic [8:0] a,          // integer part
    output logic [3:0] frac,       // fraction, 1/16 LSB
    output logic [8:0] a_nxt,      // A after the decision at the next REF rising edge
    output logic       load_nxt,   // at the next REF rising edge A takes the preset,
    output logic       up_nxt,     // or steps one LSB up,
    output logic       dn_nxt,     // or down,
    output logic       zero_nxt,   // or wraps to 0 past the sum's width (A above A_MAX only)
    output logic       gear_fast,  // 1: a decision of the present run's sign steps 1 LSB
    output logic       step_big,   // the decision at the next REF rising edge steps 1 LSB
    output logic       down,       // that decision's sign: 1 = down
    output logic       locked,     // 1: past the first sign alternation (locked gear)
    output logic       end_stop    // 1 for the REF cycle after a decision that met a clamp
);

    localparam int VW    = 14;           // signed width that holds -16 .. 8064+16
    localparam int V_MAX = 16 * A_MAX;   // 8064
    localparam int RW    = 6;

    logic          early_q;   // EARLY captured on REF's falling edge
    logic          have_prev; // a decision has been taken since reset
    logic          prev_dn;   // sign of the last decision (1 = down)
    logic [RW-1:0] run;       // same-sign decisions in the present run, saturating at RUN_FAST

    // EARLY capture, half a REF cycle after REF's rising edge (R9).
    always_ff @(negedge clk or negedge rstn)
        if (!rstn) early_q <= 1'b0;
        else       early_q <= early;

    // The decision taken at the next rising edge, worked out for both votes from the registers alone; the
    // vote, half a REF cycle late, only picks one (R9).
    logic [1:0]           alt_of, step_big_of, hit_of;  // index: the vote
    logic signed [VW-1:0] v;
    logic signed [VW-1:0] v_un [2];
    logic        [12:0]   v_new_of [2];
    logic [RW-1:0]        run_new_of [2];
    logic [12:0]          v_new;
    logic                 alt, hit;
    logic [RW-1:0]        run_new;

    always_comb begin
        v = VW'({a, frac});
        for (int e = 0; e < 2; e++) begin
            alt_of[e]      = have_prev && (1'(e) != prev_dn);
            // acquire: 1 LSB until the first alternation; locked: 1 LSB only after RUN_FAST same-sign ones
            step_big_of[e] = !alt_of[e] && (!locked || run >= run_fast);
            v_un[e]        = (e == 1) ? v - (step_big_of[e] ? VW'(16) : VW'(1))
                                      : v + (step_big_of[e] ? VW'(16) : VW'(1));
            hit_of[e]      = (v_un[e] < 0) || (v_un[e] > VW'(V_MAX));
            if (v_un[e] < 0)               v_new_of[e] = 13'd0;
            else if (v_un[e] > VW'(V_MAX)) v_new_of[e] = 13'(V_MAX);
            else                           v_new_of[e] = v_un[e][12:0];
            if (!have_prev || alt_of[e]) run_new_of[e] = RW'(1);
            else if (run < run_fast)     run_new_of[e] = run + RW'(1);
            else                         run_new_of[e] = run;
        end
    end

    assign alt      = alt_of[early_q];
    assign step_big = step_big_of[early_q];
    assign hit      = hit_of[early_q];
    assign v_new    = v_new_of[early_q];
    assign run_new  = run_new_of[early_q];
    assign a_nxt    = (!rstn || load) ? preset : en ? v_new[12:4] : a;
    // a_nxt's steps without its sums
    logic up_if_late, dn_if_early, zero_if_late;
    assign load_nxt     = !rstn || load;
    assign up_if_late   = !load_nxt && en && a < 9'(A_MAX) && (step_big_of[0] || frac == 4'd15);
    assign dn_if_early  = !load_nxt && en && a != 9'd0 && a <= 9'(A_MAX) && (step_big_of[1] || frac == 4'd0);
    assign zero_if_late = !load_nxt && en && a == 9'd511 && (step_big_of[0] || frac == 4'd15);
    assign up_nxt   = !early_q && up_if_late;
    assign dn_nxt   = early_q && dn_if_early;
    assign zero_nxt = !early_q && zero_if_late;

    // The value: no asynchronous reset; the preset is loaded synchronously in reset.
    always_ff @(posedge clk)
        if (!rstn || load) {a, frac} <= {preset, preset_frac};
        else if (en) {a, frac} <= v_new;

    always_ff @(posedge clk or negedge rstn)
        if (!rstn) begin
            have_prev <= 1'b0;
            prev_dn   <= 1'b0;
            run       <= '0;
            locked    <= 1'b0;
            end_stop  <= 1'b0;
        end else if (load) begin
            have_prev <= 1'b0;
            prev_dn   <= 1'b0;
            run       <= '0;
            locked    <= 1'b0;
            end_stop  <= 1'b0;
        end else begin
            end_stop <= en && hit;
            if (en) begin
                have_prev <= 1'b1;
                prev_dn   <= early_q;
                run       <= run_new;
                if (alt) locked <= 1'b1;
            end
        end

    assign gear_fast = !locked || (run >= run_fast);
    assign down      = early_q;

endmodule
