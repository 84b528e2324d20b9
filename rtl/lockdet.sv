// lockdet: lock flag on proof of injection; loss of lock on an end stop, a count off by > 1% or a stuck detector.

`timescale 1ns/1ps

module lockdet (
    input  logic       clk,          // REF
    input  logic       rstn,
    input  logic       clear,        // the loop restarts: lock to 0, not counted as a drop
    input  logic       locked,       // accumulator past its first sign alternation
    input  logic       decision,     // a decision is taken on this edge
    input  logic       step_big,     // that decision steps 1 LSB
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

    logic [5:0] lk_cnt;    // injected REF cycles in the locked gear since the last miss
    logic [6:0] fast_run;  // 1 LSB decisions in the locked gear since the last 1/16 LSB one, saturating
    logic       miss, stuck, fall;

    assign stuck = fast_run > drop_run;
    // a stuck run also holds the flag down, so that it does not rise again and fall at once
    assign miss  = !inj || (count_on && count_done && !count_exact) || stuck;
    assign fall  = lock && (end_stop || (count_on && count_done && count_off) || stuck);

    // RUN OF 1 LSB DECISIONS
    // A 1 LSB step in the locked gear is a same-sign one by the gear rule; any 1/16 LSB step ends the run.
    always_ff @(posedge clk or negedge rstn)
        if (!rstn)                          fast_run <= '0;
        else if (clear || !locked)          fast_run <= '0;
        else if (decision && !step_big)     fast_run <= '0;
        else if (decision && fast_run != 7'h7f) fast_run <= fast_run + 7'd1;

    // FLAG
    always_ff @(posedge clk or negedge rstn)
        if (!rstn) begin
            lk_cnt     <= '0;
            lock       <= 1'b0;
            lock_drops <= '0;
        end else begin
            if (clear) begin
                lk_cnt <= '0;
                lock   <= 1'b0;
            end else if (end_stop || fall) begin
                lk_cnt <= '0;
                lock   <= 1'b0;
                if (fall && lock_drops != 8'hff) lock_drops <= lock_drops + 8'd1;
            end else if (locked && miss) begin
                lk_cnt <= '0;
            end else if (locked && lk_cnt != lock_cycles) begin
                lk_cnt <= lk_cnt + 6'd1;
                if (lk_cnt == lock_cycles - 6'd1) lock <= 1'b1;
            end
        end

endmodule
