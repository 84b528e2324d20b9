// duty_trim: binary search of the signed duty offset d on DUTY_HI, |d| <= 16.

`timescale 1ns/1ps

module duty_trim #(
    // REF cycles a step. The codes take d one edge after it moves and DUTY_HI is taken one edge before the
    // next step, so the comparator gets WAIT - 2 cycles, the 60 ns it needs to settle to 0.1%.
    parameter int WAIT = 8  // at least 2: the step's sums are registered
) (
    input  logic              clk,      // REF
    input  logic              rstn,
    input  logic              start,    // search from d = 0
    input  logic              set,      // load d_set (stored or forced offset)
    input  logic signed [5:0] d_set,
    input  logic              duty_hi,  // captured on REF's falling edge: DQS high more than half
    output logic signed [5:0] d,
    output logic              busy,
    output logic              done      // one REF cycle
);

    logic [3:0] step;  // 8, 4, 2, 1, 1
    logic [2:0] n;     // steps taken
    logic [4:0] wait_cnt;

    // both outcomes of a step, registered: d and step hold through the wait, so DUTY_HI, half a REF cycle late,
    // only picks one
    logic signed [5:0] d_hi, d_lo;
    always_ff @(posedge clk) begin
        d_hi <= d + 6'(step);
        d_lo <= d - 6'(step);
    end

    always_ff @(posedge clk or negedge rstn)
        if (!rstn) begin
            d        <= '0;
            busy     <= 1'b0;
            done     <= 1'b0;
            step     <= '0;
            n        <= '0;
            wait_cnt <= '0;
        end else begin
            done <= 1'b0;
            if (set) begin
                d    <= d_set;
                busy <= 1'b0;
            end else if (start) begin
                d        <= '0;
                busy     <= 1'b1;
                step     <= 4'd8;
                n        <= '0;
                wait_cnt <= 5'(WAIT - 1);
            end else if (busy) begin
                if (wait_cnt != 5'd0) begin
                    wait_cnt <= wait_cnt - 5'd1;
                end else begin
                    // a larger d shortens the 90-degree tap's high time
                    d        <= duty_hi ? d_hi : d_lo;
                    n        <= n + 3'd1;
                    step     <= (step == 4'd1) ? 4'd1 : step >> 1;
                    wait_cnt <= 5'(WAIT - 1);
                    if (n == 3'd4) begin
                        busy <= 1'b0;
                        done <= 1'b1;
                    end
                end
            end
        end

endmodule
