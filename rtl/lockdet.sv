// lockdet: lock flag on proof of injection; loss of lock on lost injection, an end stop, a count off by > 1% or a stuck detector.

`timescale 1ns/1ps

module lockdet (
    input  logic       clk,          // REF
    input  logic       rstn,
    input  logic       clear,        // the loop restarts: lock to 0, not counted as a drop
    input  logic       locked,       // accumulator past its first sign alternation
    input  logic       decision,     // a decision is taken on this edge
    input  logic       step_big,     // that decision steps 1 LSB
    input  logic       down,         // that decision's sign: 1 = down
    input  logic       inj,          // the select window was open at REFB's edge in the last REF cycle
    input  logic       end_stop,
    input  logic       count_on,     // loss of lock by count enabled
    input  logic       count_done,
    input  logic       count_off,    // the last count is off by more than 1%
    input  logic       count_exact,  // the last count is exactly 32 N
    input  logic [5:0] lock_cycles,  // injected REF cycles in the locked gear before lock = 1
    input  logic [6:0] drop_run,     // 1 LSB decisions of one sign in the locked gear that lock survives
    output logic       lock,
    output logic [7:0] lock_drops    // saturating
);

    // REF cycles in a row without INJ that drop the flag: a window that misses REFB's edge once (its close
    // is marginal at ss, N = 8) is ridden out, and the flag falls 40 ns after injection ends, long before the
    // free ring's count drifts past 1%
    localparam logic [2:0] INJ_DROP = 3'd4;
    // decisions whose sum must be within 1 LSB for the flag to rise: the flag's run of lock_cycles at reset
    localparam int NET_LEN = 32;

    logic [5:0] lk_cnt;    // injected REF cycles in the locked gear since the last miss
    logic [6:0] fast_run;  // 1 LSB decisions in the locked gear since the last 1/16 LSB one, saturating
    logic [2:0] no_inj;    // REF cycles in a row without INJ, saturating at INJ_DROP
    logic       exact;     // a count of exactly 32 N completed in the present run
    logic [NET_LEN-1:0] h_dn, h_big;  // the last NET_LEN decisions: sign (1 = down) and size (1 = 1 LSB)
    logic [NET_LEN-1:0] h_seen;       // which of them were taken
    logic signed [10:0] net;          // their sum in 1/16 LSB
    logic       miss, stuck, fall, still;

    assign stuck = fast_run > drop_run;
    // the last NET_LEN decisions move A by at most 1 LSB: a locked bang-bang loop walks to and fro, a ramp in
    // the 1/16 LSB gear does not
    assign still = (net <= 11'sd16) && (net >= -11'sd16);
    // a stuck run also holds the flag down, so that it does not rise again and fall at once
    assign miss  = !inj || (count_on && count_done && !count_exact) || stuck;
    assign fall  = lock && (end_stop || (count_on && count_done && count_off) || stuck || no_inj == INJ_DROP);

    // RUN WITHOUT INJECTION
    always_ff @(posedge clk or negedge rstn)
        if (!rstn)                     no_inj <= '0;
        else if (clear || inj)         no_inj <= '0;
        else if (no_inj != INJ_DROP)   no_inj <= no_inj + 3'd1;

    // RUN OF 1 LSB DECISIONS
    // A 1 LSB step in the locked gear is a same-sign one by the gear rule; any 1/16 LSB step ends the run.
    always_ff @(posedge clk or negedge rstn)
        if (!rstn)                          fast_run <= '0;
        else if (clear || !locked)          fast_run <= '0;
        else if (decision && !step_big)     fast_run <= '0;
        else if (decision && fast_run != 7'h7f) fast_run <= fast_run + 7'd1;

    // NET MOVE OF THE LAST DECISIONS
    function automatic logic signed [10:0] move(input logic dn, input logic big);
        return dn ? (big ? -11'sd16 : -11'sd1) : (big ? 11'sd16 : 11'sd1);
    endfunction

    always_ff @(posedge clk or negedge rstn)
        if (!rstn) begin
            h_seen <= '0;
            h_dn  <= '0;
            h_big <= '0;
            net   <= '0;
        end else if (clear) begin
            h_seen <= '0;
            h_dn  <= '0;
            h_big <= '0;
            net   <= '0;
        end else if (decision) begin
            h_seen <= {h_seen[NET_LEN-2:0], 1'b1};
            h_dn  <= {h_dn[NET_LEN-2:0], down};
            h_big <= {h_big[NET_LEN-2:0], step_big};
            net   <= net + move(down, step_big) - (h_seen[NET_LEN-1] ? move(h_dn[NET_LEN-1], h_big[NET_LEN-1])
                                                                     : 11'sd0);
        end

    // FLAG
    // Counts complete every 34 REF cycles, so a run of lock_cycles (32) may hold none: the flag waits, the run
    // going on, for a completed count of exactly 32 N inside it (with count_on; without, the run alone).
    always_ff @(posedge clk or negedge rstn)
        if (!rstn) begin
            lk_cnt     <= '0;
            exact      <= 1'b0;
            lock       <= 1'b0;
            lock_drops <= '0;
        end else begin
            if (clear) begin
                lk_cnt <= '0;
                exact  <= 1'b0;
                lock   <= 1'b0;
            end else if (end_stop || fall) begin
                lk_cnt <= '0;
                exact  <= 1'b0;
                lock   <= 1'b0;
                if (fall && lock_drops != 8'hff) lock_drops <= lock_drops + 8'd1;
            end else if (!locked || miss) begin
                if (locked) begin
                    lk_cnt <= '0;
                    exact  <= 1'b0;
                end
            end else begin
                if (lk_cnt != lock_cycles) lk_cnt <= lk_cnt + 6'd1;
                if (count_done && count_exact) exact <= 1'b1;
                if (!lock && (lk_cnt == lock_cycles || lk_cnt == lock_cycles - 6'd1) &&
                    (exact || (count_done && count_exact) || !count_on) && still)
                    lock <= 1'b1;
            end
        end

endmodule
