// duty_model: two-pole RC averages of DQS and DQSB, compared once a REF cycle.

`timescale 1ps/1fs

module duty_model #(
    parameter real TAU_PS = 6500.0,  // each of the two equal poles (ps)
    parameter real OFFSET = 0.0      // input offset, as a fraction of the period's duty (0.003 = 0.3%)
) (
    input  logic dqs,
    input  logic clk,   // REF: HI is taken on its rising edge
    output logic hi     // 1: DQS high more than half the period
);

    // y1, y2: the two poles' outputs as a fraction of the supply; DQSB's average is 1 - y2
    real     y1 = 0.5, y2 = 0.5;
    realtime t_last = 0.0;
    logic    u = 1'b0;
    initial hi = 1'b0;

    // exact response of two equal poles to the input held since t_last
    task automatic advance();
        real x, e, v;
        x = ($realtime - t_last) / TAU_PS;
        e = $exp(-x);
        v = u ? 1.0 : 0.0;
        y2 = v + (y2 - v) * e + (y1 - v) * x * e;
        y1 = v + (y1 - v) * e;
        t_last = $realtime;
    endtask

    always @(dqs) begin
        if ((^dqs) === 1'bx) $error("duty_model: DQS unknown");
        advance();
        u = dqs;
    end

    always @(posedge clk) begin
        advance();
        hi <= (2.0 * y2 - 1.0) > 2.0 * OFFSET;
    end

endmodule
