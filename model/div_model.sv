// div_model: the divide-by-6/8 Johnson counter of the P0 tap, with its terminal-count output Q.

`timescale 1ps/1fs

module div_model #(
    parameter real T_CQ = 270.0,  // CLK to Johnson bits and Q (ps)
    parameter real T_MIN = 450.0  // shortest CLK period the counter follows (ps)
) (
    input  logic       clk,   // P0 tap
    input  logic       nsel,  // 1: divide by 8; taken at terminal count or in reset
    input  logic       rstb,  // synchronous, low for at least 3 CLK edges
    output logic       q,     // high from CLK edge N-1 to edge N
    output logic [3:0] j      // Johnson bits q0..q3, true polarity
);

    logic [3:0] st = 4'b0000;
    logic       n8 = 1'b1;
    logic [3:0] nxt;
    realtime    t_last = -1.0e9;

    // N = 8: q0 <- !q3, q1 <- q0, q2 <- q1, q3 <- q2; N = 6: q1 <- !q3 (q0 still follows !q3)
    always @* begin
        nxt[0] = rstb ? !st[3] : 1'b0;
        nxt[1] = !rstb ? 1'b0 : n8 ? st[0] : !st[3];
        nxt[2] = st[1];
        nxt[3] = st[2];
    end

    always @(posedge clk) begin
        if ((^{nsel, rstb}) === 1'bx) $error("div_model: NSEL or RSTB unknown at a CLK edge");
        if ($realtime - t_last < T_MIN) $error("div_model: CLK period %0.1f ps under %0.1f ps", $realtime - t_last,
                                             T_MIN);
        t_last = $realtime;
        // the modulus latch is open at count N-1 (Q high) or in reset
        if (!rstb || (st[2] == 1'b0 && st[3] == 1'b1)) n8 = nsel;
        st <= nxt;
    end

    always @(st or rstb) begin
        j <= #(T_CQ) st;
        q <= #(T_CQ) rstb && !st[2] && st[3];
    end
    initial begin j = 4'b0000; q = 1'b0; end

endmodule
