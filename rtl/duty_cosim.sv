// duty_cosim: the duty trim and the registered spread alone, wrapped for ngspice's d_cosim on Icarus.
//
// One input vector and one output vector, as in mdll_cosim (ports of at most 32 bits, most significant first):
//   din[12:0]   [0] ref  [1] duty_hi  [2] rstn  [3] start  [12:4] a
//   dout[55:0]  [47:0] codes: dout[6*k + j] = bit j of code k, k = 0:R1 1:F1 2:R2 3:F2 4:R3 5:F3 6:R4 7:F4
//               [53:48] d  [54] busy  [55] done
// In a SPICE instance line input position p is din[12 - p] (a 8..0, start, rstn, duty_hi, ref) and output
// position p is dout[55 - p] (done, busy, d 5..0, codes 47..0).

`timescale 1ns/1ps

module duty_cosim (
    input  wire  [12:0] din,
    output wire  [55:32] dout_hi,
    output wire  [31:0]  dout_lo
);

    wire        ref_clk = din[0];
    wire        rstn    = din[2];
    wire [8:0]  a       = din[12:4];
    wire [47:0] codes;
    wire signed [5:0] d;
    wire        busy, done;

    // DUTY_HI captured on REF's falling edge, as in mdll_ctrl
    logic duty_q;
    always_ff @(negedge ref_clk or negedge rstn)
        if (!rstn) duty_q <= 1'b0;
        else       duty_q <= din[1];

    // one start pulse on start's rise
    logic start_q;
    always_ff @(posedge ref_clk or negedge rstn)
        if (!rstn) start_q <= 1'b0;
        else       start_q <= din[3];
    wire start_pulse = din[3] & ~start_q;

    duty_trim u_trim (
        .clk(ref_clk), .rstn(rstn), .start(start_pulse), .set(1'b0), .d_set(6'sd0),
        .duty_hi(duty_q), .d(d), .busy(busy), .done(done)
    );

    spread u_spread (
        .clk(ref_clk), .a_lo(3'd0), .load(1'b1), .preset(a), .up(1'b0), .dn(1'b0), .zero(1'b0), .trim(d),
        .codes(codes)
    );

    wire [55:0] dout = {done, busy, d, codes};
    assign dout_hi = dout[55:32];
    assign dout_lo = dout[31:0];

endmodule
