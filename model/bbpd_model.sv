// bbpd_model: bang-bang detector on INA and INB, with its offset and aperture.

`timescale 1ps/1fs

module bbpd_model #(
    parameter real OFFSET_PS   = 0.0,   // INB counts as early while t(INB) + OFFSET_PS < t(INA)
    parameter real APERTURE_PS = 1.0,   // closer than this the vote is random
    parameter real T_RESOLVE   = 300.0, // the later input to EARLY (ps)
    parameter int  SEED        = 1
) (
    input  logic ina,
    input  logic inb,
    input  logic sel,    // the window in which the two edges are compared
    output logic early   // 1: the ring's N-th edge came before REF
);

    realtime t_a, t_b;
    logic    got_a = 1'b0, got_b = 1'b0;
    int      seed = SEED;
    initial early = 1'b0;

    always @(posedge sel) begin got_a = 1'b0; got_b = 1'b0; end
    always @(posedge ina) if (sel) begin t_a = $realtime; got_a = 1'b1; decide(); end
    always @(posedge inb) if (sel) begin t_b = $realtime; got_b = 1'b1; decide(); end

    task automatic decide();
        real d;
        logic vote;
        if (!(got_a && got_b)) return;
        got_a = 1'b0;
        got_b = 1'b0;
        d = t_a - t_b - OFFSET_PS;  // > 0: INB first
        if (d > APERTURE_PS / 2.0)       vote = 1'b1;
        else if (d < -APERTURE_PS / 2.0) vote = 1'b0;
        else                             vote = $random(seed) & 1;
        early <= #(T_RESOLVE) vote;
    endtask

endmodule
