// mdll_cosim: mdll_ctrl wrapped for ngspice's d_cosim on Icarus Verilog (simulation="ivlng").
//
// One input vector and one output vector:
//   din[30:0]   [0] ref  [1] early  [2] rstn  [3] nsel_in  [8:4] preset_band  [17:9] preset_a
//               [18] div_q  [22:19] div_state (q0..q3)  [23] duty_hi  [24] trim_run
//               [25] warm  [29:26] warm fraction (a warm start: no bias settle, the preset with its fraction)
//               [30] inj (sel_gen's capture of SEL at REF's edge)
//               The loss of lock by count is live: a deck feeds div_q and div_state from the divider at the
//               ring's rate. A deck that ties [24] low holds the trim at 0.
//   dout[72:0]  [4:0]   band
//               [52:5]  codes: dout[5 + 6*k + j] = bit j of code k,
//                       k = 0:R1 1:F1 2:R2 3:F2 4:R3 5:F3 6:R4 7:F4
//               [53] nsel  [54] sel_en  [55] div_rstb  [56] bias_en  [57] lock  [58] gear_fast
//               [59] end_stop  [68:60] a  [72:69] frac
//
// How d_cosim numbers the bits (ngspice 45, ivlng): the top module's ports are taken in declaration order,
// inputs and outputs apart, and within a port the most significant bit comes first. The shim keeps one
// 32-bit word a port (a probe module with a 33-bit output port hung ngspice 45 on this machine; 32 bits
// worked), so dout leaves the module as three ports, dout[72:64], dout[63:32] and dout[31:0], declared in
// that order: d_cosim still sees one vector of 73 bits, most significant first. In a SPICE instance line:
//   input  position p (0..30) is din[30 - p]:  [inj, warm fraction 3..0, warm, trim_run, duty_hi,
//                                               div_state 3..0, div_q, preset_a 8..0, preset_band 4..0, nsel_in,
//                                               rstn, early, ref]
//   output position p (0..72) is dout[72 - p]: [frac 3..0, a 8..0, end_stop, gear_fast, ..., band 4..0]
// Icarus needs a timescale on the top module; d_cosim steps it at its precision (1 ps).

`timescale 1ns/1ps

module mdll_cosim (
    input  wire  [30:0] din,
    output wire  [72:64] dout_hi,
    output wire  [63:32] dout_mid,
    output wire  [31:0]  dout_lo
);

    wire [72:0]  dout;
    wire [4:0]   band;
    wire [47:0]  codes;
    wire         nsel, sel_en, div_rstb, bias_en, lock, gear_fast, end_stop;
    wire [8:0]   a;
    wire [3:0]   frac;
    /* verilator lint_off UNUSEDSIGNAL */
    wire [7:0]   lock_drops;  // not carried to SPICE: a deck counts lock's falls on dout[57]
    wire [15:0]  rdata;
    wire         range_err;
    /* verilator lint_on UNUSEDSIGNAL */

    mdll_ctrl u_ctrl (
        .ref_clk    (din[0]),
        .early      (din[1]),
        .duty_hi    (din[23]),
        .inj        (din[30]),
        .div_q      (din[18]),
        .div_state  (din[22:19]),
        .rstn       (din[2]),
        // the loop runs from the preset band and A: skip the band search, loss of lock by count live;
        // the trim is held at 0 unless trim_run
        .strap_run  (1'b1),
        .strap_ovr  ({2'b00, !din[24], 1'b1}),
        .nsel_in    (din[3]),
        .preset_band(din[8:4]),
        .preset_a   (din[17:9]),
        .strap_warm (din[29:25]),
        .wr_en      (1'b0),
        .addr       (4'd0),
        .wdata      (16'd0),
        .rdata      (rdata),
        .band       (band),
        .codes      (codes),
        .nsel       (nsel),
        .bias_en    (bias_en),
        .div_rstb   (div_rstb),
        .sel_en     (sel_en),
        .lock       (lock),
        .range_err  (range_err),
        .a          (a),
        .frac       (frac),
        .gear_fast  (gear_fast),
        .end_stop   (end_stop),
        .lock_drops (lock_drops)
    );

    assign dout[4:0]   = band;
    assign dout[52:5]  = codes;
    assign dout[53]    = nsel;
    assign dout[54]    = sel_en;
    assign dout[55]    = div_rstb;
    assign dout[56]    = bias_en;
    assign dout[57]    = lock;
    assign dout[58]    = gear_fast;
    assign dout[59]    = end_stop;
    assign dout[68:60] = a;
    assign dout[72:69] = frac;

    assign dout_hi  = dout[72:64];
    assign dout_mid = dout[63:32];
    assign dout_lo  = dout[31:0];

endmodule
