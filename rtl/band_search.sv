// band_search: band and start code by counting ring cycles with SEL low, the ring running free.

`timescale 1ns/1ps

module band_search #(
    parameter int BAND_SETTLE = 20,  // REF cycles after a band step: the bias settles in 200 ns
    parameter int CODE_SETTLE = 4,   // REF cycles after a code change
    parameter int A_MID       = 252,
    parameter int A_MAX       = 504
) (
    input  logic       clk,          // REF
    input  logic       rstn,
    input  logic       nsel,         // 1: N = 8, 0: N = 6
    input  logic       cmd_full,     // binary search over the bands, then the code
    input  logic       cmd_scan,     // search from band 0 upwards (slowest first), then the code
    input  logic       cmd_verify,   // check set_band, set_a; on a miss, one band on, then a scan
    input  logic       cmd_set,      // take set_band, set_a without counting
    input  logic [4:0] set_band,
    input  logic [8:0] set_a,
    input  logic       count_done,
    input  logic [9:0] cycles,
    output logic       count_start,
    output logic [4:0] band,
    output logic [8:0] a,            // code to load
    output logic       busy,
    output logic       done,         // one REF cycle; ok, range_err or fail with it
    output logic       ok,
    output logic       range_err,
    output logic       fail
);

    typedef enum logic [2:0] {P_BIN, P_LO, P_HI, P_SCAN, P_FINE, P_VERIFY} phase_t;
    typedef enum logic [1:0] {S_IDLE, S_SETTLE, S_COUNT} state_t;

    state_t           state;
    phase_t           phase;
    logic [4:0]       wait_cnt;
    logic [3:0]       bit_i;
    logic [4:0]       band_acc;
    logic [8:0]       a_acc;
    logic [9:0]       c_lo;
    logic             local_search;
    logic             tried;       // a verify has missed once
    logic [1:0]       dir;         // last band step of a verify miss: 01 up, 10 down

    // TARGET
    logic [9:0]         target;
    logic signed [10:0] tol3;
    logic signed [10:0] err;
    logic signed [10:0] err_lo, err_hi;
    logic [10:0]        dist_lo, dist_hi;
    logic               slow;
    assign target  = nsel ? 10'd256 : 10'd192;
    assign tol3    = nsel ? 11'sd7 : 11'sd5;  // 3% of 32 N
    assign err     = $signed({1'b0, cycles}) - $signed({1'b0, target});
    assign slow    = err < 0;
    assign err_lo  = $signed({1'b0, c_lo}) - $signed({1'b0, target});
    assign err_hi  = err;
    assign dist_lo = (err_lo < 0) ? 11'(-err_lo) : 11'(err_lo);
    assign dist_hi = (err_hi < 0) ? 11'(-err_hi) : 11'(err_hi);

    logic [8:0] a_fine;  // code kept by the code search at this count
    logic [8:0] a_start;
    assign a_fine  = slow ? a : a_acc;
    assign a_start = (a_fine == 9'd0) ? 9'd0 :
                     (a_fine + 9'd16 > 9'(A_MAX)) ? 9'(A_MAX) : a_fine + 9'd16;

    always_ff @(posedge clk or negedge rstn)
        if (!rstn) begin
            state        <= S_IDLE;
            phase        <= P_BIN;
            wait_cnt     <= '0;
            bit_i        <= '0;
            band_acc     <= '0;
            a_acc        <= '0;
            c_lo         <= '0;
            local_search <= 1'b0;
            tried        <= 1'b0;
            dir          <= 2'b00;
            band         <= '0;
            a            <= '0;
            count_start  <= 1'b0;
            busy         <= 1'b0;
            done         <= 1'b0;
            ok           <= 1'b0;
            range_err    <= 1'b0;
            fail         <= 1'b0;
        end else begin
            count_start <= 1'b0;
            done        <= 1'b0;
            if (cmd_set) begin
                band  <= set_band;
                a     <= set_a;
                state <= S_IDLE;
                busy  <= 1'b0;
            end else if (cmd_full || cmd_scan || cmd_verify) begin
                busy         <= 1'b1;
                ok           <= 1'b0;
                range_err    <= 1'b0;
                fail         <= 1'b0;
                tried        <= 1'b0;
                dir          <= 2'b00;
                local_search <= cmd_verify;
                state        <= S_SETTLE;
                wait_cnt     <= 5'(BAND_SETTLE - 1);
                if (cmd_full) begin
                    phase    <= P_BIN;
                    bit_i    <= 4'd4;
                    band_acc <= 5'd0;
                    band     <= 5'd16;
                    a        <= 9'(A_MID);
                end else if (cmd_scan) begin
                    phase <= P_SCAN;
                    band  <= 5'd0;
                    a     <= 9'(A_MID);
                end else begin
                    phase <= P_VERIFY;
                    band  <= set_band;
                    a     <= set_a;
                end
            end else begin
                case (state)
                    S_SETTLE:
                        if (wait_cnt != 5'd0) wait_cnt <= wait_cnt - 5'd1;
                        else begin
                            count_start <= 1'b1;
                            state       <= S_COUNT;
                        end
                    S_COUNT:
                        if (count_done && !count_start) begin
                            state    <= S_SETTLE;
                            wait_cnt <= 5'(BAND_SETTLE - 1);
                            case (phase)
                                P_BIN: begin
                                    // keep a band bit while the ring is slow at mid code
                                    if (bit_i == 4'd0) begin
                                        band  <= slow ? band : band_acc;
                                        phase <= P_LO;
                                    end else begin
                                        band_acc <= slow ? band : band_acc;
                                        band     <= (slow ? band : band_acc) | (5'd1 << (bit_i - 4'd1));
                                        bit_i    <= bit_i - 4'd1;
                                    end
                                    a <= 9'(A_MID);
                                end
                                P_SCAN:
                                    if (!slow || band == 5'd31) begin
                                        band  <= (band == 5'd0) ? 5'd0 : band - 5'd1;
                                        phase <= P_LO;
                                    end else begin
                                        band <= band + 5'd1;
                                    end
                                P_LO: begin
                                    c_lo <= cycles;
                                    if (band == 5'd31) begin
                                        phase    <= P_FINE;
                                        bit_i    <= 4'd8;
                                        a_acc    <= '0;
                                        a        <= 9'd256;
                                        wait_cnt <= 5'(CODE_SETTLE - 1);
                                    end else begin
                                        band  <= band + 5'd1;
                                        phase <= P_HI;
                                    end
                                end
                                P_HI: begin
                                    // of the two bands round the target, the one nearer it at mid code
                                    if (dist_lo <= dist_hi) band <= band - 5'd1;
                                    else                    wait_cnt <= 5'(CODE_SETTLE - 1);
                                    phase <= P_FINE;
                                    bit_i <= 4'd8;
                                    a_acc <= '0;
                                    a     <= 9'd256;
                                end
                                P_FINE: begin
                                    // binary search of the code in steps of 16, kept while slow
                                    wait_cnt <= 5'(CODE_SETTLE - 1);
                                    if (bit_i == 4'd4) begin
                                        a     <= a_start;
                                        phase <= P_VERIFY;
                                    end else begin
                                        a_acc <= a_fine;
                                        a     <= a_fine | (9'd1 << (bit_i - 4'd1));
                                        bit_i <= bit_i - 4'd1;
                                    end
                                end
                                P_VERIFY: begin
                                    if (err <= tol3 && err >= -tol3) begin
                                        state <= S_IDLE;
                                        busy  <= 1'b0;
                                        done  <= 1'b1;
                                        ok    <= 1'b1;
                                    end else if ((slow && band == 5'd31 && a == 9'(A_MAX)) ||
                                                 (!slow && band == 5'd0 && a == 9'd0)) begin
                                        state     <= S_IDLE;
                                        busy      <= 1'b0;
                                        done      <= 1'b1;
                                        range_err <= 1'b1;
                                    end else if (local_search && tried) begin
                                        // the local search missed twice: all bands from the slow side
                                        local_search <= 1'b0;
                                        tried        <= 1'b0;
                                        phase        <= P_SCAN;
                                        band         <= 5'd0;
                                        a            <= 9'(A_MID);
                                    end else if ((slow && dir == 2'b10) || (!slow && dir == 2'b01)) begin
                                        // the target lies between two bands
                                        state <= S_IDLE;
                                        busy  <= 1'b0;
                                        done  <= 1'b1;
                                        fail  <= 1'b1;
                                    end else begin
                                        tried <= 1'b1;
                                        dir   <= slow ? 2'b01 : 2'b10;
                                        if (slow && band != 5'd31)     band <= band + 5'd1;
                                        else if (!slow && band != 5'd0) band <= band - 5'd1;
                                        else                             wait_cnt <= 5'(CODE_SETTLE - 1);
                                        phase <= P_FINE;
                                        bit_i <= 4'd8;
                                        a_acc <= '0;
                                        a     <= 9'd256;
                                    end
                                end
                                default: ;
                            endcase
                        end
                    default: ;
                endcase
            end
        end

endmodule
