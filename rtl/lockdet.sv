// lockdet: lock flag after the accumulator's gear rule; loss of lock on an end stop or a count off by > 1%.

`timescale 1ns/1ps

module lockdet (
    input  logic       clk,          // REF
    input  logic       rstn,
    input  logic       clear,        // the loop restarts: lock to 0, not counted as a drop
    input  logic       locked,       // accumulator past its first sign alternation
    input  logic       end_stop,
    input  logic       count_on,     // loss of lock by count enabled
    input  logic       count_done,
    input  logic       count_off,    // the last count is off by more than 1%
    input  logic [5:0] lock_cycles,  // REF cycles in the locked gear before lock = 1
    output logic       lock,
    output logic [7:0] lock_drops    // saturating
);

    logic [5:0] lk_cnt;  // REF cycles in the locked gear since the last loss
    logic       fall;

    assign fall = lock && (end_stop || (count_on && count_done && count_off));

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
            end else if (locked && lk_cnt != lock_cycles) begin
                lk_cnt <= lk_cnt + 6'd1;
                if (lk_cnt == lock_cycles - 6'd1) lock <= 1'b1;
            end
        end

endmodule
