// freq_count: ring cycles over 32 REF cycles, from the divider's wraps and Johnson state read at both ends.

`timescale 1ns/1ps

module freq_count #(
    parameter int WINDOW = 32  // REF cycles a count
) (
    input  logic       clk,        // REF
    input  logic       rstn,
    input  logic       ring_rstn,  // low while the divider is held in reset: its counts restart from 0
    input  logic       start,      // (re)starts a window; a window in flight is dropped
    input  logic       nsel,       // modulus in force, 1: N = 8
    input  logic       div_q,      // divider's Q: high through count N-1 (ring domain)
    input  logic [3:0] div_state,  // Johnson bits q0..q3 (ring domain)
    output logic       busy,
    output logic       done,       // one REF cycle, with cycles valid
    output logic [9:0] cycles      // ring cycles in the last window, saturating
);

    // WRAP COUNTERS (ring domain)
    // Gray counters of Q's rises (count N-1 entered) and falls (count 0 entered). A sample at count 0 reads the
    // rise counter, which moved a ring period earlier; any other count reads the fall counter, so neither is
    // read while it may be moving. Both restart with the divider, so they stay in step with its count.
    // A binary copy of each counter keeps the increment short; the Gray word still comes straight from flops.
    logic [7:0] rise_gray, fall_gray, rise_bin, fall_bin;

    function automatic logic [7:0] gray_of(input logic [7:0] b);
        return b ^ (b >> 1);
    endfunction

    always_ff @(posedge div_q or negedge ring_rstn)
        if (!ring_rstn) {rise_bin, rise_gray} <= '0;
        else            {rise_bin, rise_gray} <= {rise_bin + 8'd1, gray_of(rise_bin + 8'd1)};

    always_ff @(negedge div_q or negedge ring_rstn)
        if (!ring_rstn) {fall_bin, fall_gray} <= '0;
        else            {fall_bin, fall_gray} <= {fall_bin + 8'd1, gray_of(fall_bin + 8'd1)};

    // each bit the parity of the bits above it, no chain
    function automatic logic [7:0] bin_of(input logic [7:0] g);
        logic [7:0] b;
        for (int k = 0; k < 8; k++) b[k] = ^(g >> k);
        return b;
    endfunction

    // SYNCHRONISER
    // One bit of each word moves at a time, so a sample taken while it moves is the old or the new value.
    logic [19:0] sync_m, sync_s;
    always_ff @(posedge clk or negedge rstn)
        if (!rstn) {sync_s, sync_m} <= '0;
        else       {sync_s, sync_m} <= {sync_m, rise_gray, fall_gray, div_state};

    // POSITION
    // Ring cycles since reset modulo 256 N: wraps times N plus the count within the wrap. Both words are
    // converted beside the count's index, which then picks one.
    logic [3:0]  st;
    logic [2:0]  ones8, ones6;
    logic [2:0]  index;
    logic        at_zero;
    logic [7:0]  wraps;
    assign st    = sync_s[3:0];
    assign ones8 = 3'(st[0]) + 3'(st[1]) + 3'(st[2]) + 3'(st[3]);
    assign ones6 = 3'(st[1]) + 3'(st[2]) + 3'(st[3]);
    // N = 8: 0000 1000 1100 1110 1111 0111 0011 0001 (q0 first); N = 6: q1..q3 alone, q0 outside the ring
    assign index   = nsel ? (st[0] ? ones8 : 3'(4'd8 - {1'b0, ones8}))
                          : (st[1] ? ones6 : (ones6 == 3'd0) ? 3'd0 : 3'd6 - ones6);
    assign at_zero = nsel ? st == 4'd0 : st[3:1] == 3'd0;  // index == 0
    assign wraps   = at_zero ? bin_of(sync_s[19:12]) : bin_of(sync_s[11:4]);

    // WINDOW
    // span = position - first modulo 256 N, as one sum of four and its copy 1536 up (N = 6), picked by sign
    logic [10:0] first, span;
    logic [5:0]  left;  // REF cycles to the window's end
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [12:0] diff6, diff6_up;  // sign and low 11 bits used
    /* verilator lint_on UNUSEDSIGNAL */
    logic [10:0] diff8;
    assign diff8    = {wraps, index} - first;
    assign diff6    = 13'({wraps, 2'd0}) + 13'({wraps, 1'b0}) + 13'(index) - 13'(first);
    assign diff6_up = 13'({wraps, 2'd0}) + 13'({wraps, 1'b0}) + 13'(index) - 13'(first) + 13'sd1536;
    assign span     = nsel ? diff8 : diff6[12] ? diff6_up[10:0] : diff6[10:0];
    logic [10:0] position;
    assign position = nsel ? {wraps, index} : 11'({wraps, 2'd0}) + 11'({wraps, 1'b0}) + 11'(index);
    always_ff @(posedge clk or negedge rstn)
        if (!rstn) begin
            busy   <= 1'b0;
            done   <= 1'b0;
            left   <= '0;
            first  <= '0;
            cycles <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy  <= 1'b1;
                left  <= 6'(WINDOW - 1);
                first <= position;
            end else if (busy) begin
                if (left == 6'd0) begin
                    busy   <= 1'b0;
                    done   <= 1'b1;
                    cycles <= (span > 11'd1023) ? 10'd1023 : span[9:0];
                end else begin
                    left <= left - 6'd1;
                end
            end
        end

endmodule
