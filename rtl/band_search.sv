// band_search: band and start code by counting ring cycles with SEL low, the ring running free.

`timescale 1ns/1ps

module band_search #(
    parameter int BAND_SETTLE = 20,  // REF cycles after a band step: the bias settles in 200 ns
    parameter int CODE_SETTLE = 4,   // REF cycles after a code change
    parameter int FINE16      = 16,  // fine current at full code, in 1/16 of a (C0 + band) unit, for the reload
    parameter int C0          = 3
) (
    input  logic       clk,          // REF
    input  logic       rstn,
    input  logic       nsel,         // 1: N = 8, 0: N = 6
    input  logic       cmd_full,     // binary search over the bands at mid code, then the code
    input  logic       cmd_scan,     // bands from 0 upwards (slowest first) at mid code, then the code
    input  logic       cmd_local,    // count at set_band, set_a; on a miss the code, then one band, then a scan
    input  logic       cmd_step,     // end stop at set_band, set_a: one band on, A reloaded at the equal period
    input  logic       cmd_set,      // take set_band, set_a without a count
    input  logic [4:0] set_band,
    input  logic [8:0] set_a,
    input  logic       count_done,
    input  logic [9:0] cycles,
    output logic       count_start,
    output logic [4:0] band,
    output logic [8:0] a,
    output logic       done,         // one REF cycle; ok, range_err or neither (the target between two bands)
    output logic       ok,
    output logic       range_err,
    output logic       scanned       // the last search fell back to a scan of every band
);

    localparam logic [8:0] A_MID = 9'd252, A_MAX = 9'd504;

    typedef enum logic [2:0] {P_BIN, P_BAND0, P_SCAN, P_LOCAL, P_CODE, P_END} phase_t;
    typedef enum logic [1:0] {S_IDLE, S_SETTLE, S_COUNT, S_EVAL} state_t;

    state_t     state;
    phase_t     phase;
    logic [4:0] wait_cnt;
    logic [2:0] bit_i;       // band bit under trial
    logic [4:0] kept;        // bands kept by the binary search (slow at mid code)
    logic [9:0] c_cur;       // count at the band and code in force
    logic [9:0] c_slow, c_fast, c_prev;
    logic       have_slow;
    logic [8:0] step;        // code search: next step of A
    logic       local_mode;  // a band step or a gap falls back to a scan
    logic       stepped;     // a band step has been taken in this search
    logic [1:0] dir;         // band steps taken: 01 up, 10 down

    // COUNT AGAINST 32 N
    logic [9:0]         target;
    logic [10:0]        mag;
    logic               slow, near1, near3;
    assign target   = nsel ? 10'd256 : 10'd192;
    // distance(c - target), both differences side by side and picked by a compare
    function automatic logic [10:0] dist_of(input logic [9:0] c);
        return (c < target) ? 11'(target - c) : 11'(c - target);
    endfunction
    // dist_of(x) <= dist_of(y) without the distances: by the sides of the target x and y lie on
    function automatic logic le_dist(input logic [9:0] x, input logic [9:0] y);
        logic x_hi, y_hi;
        logic [10:0] sum;
        x_hi = x >= target;
        y_hi = y >= target;
        sum  = {1'b0, x} + {1'b0, y};
        return (x_hi && y_hi) ? x <= y : (!x_hi && !y_hi) ? y <= x
             : x_hi ? sum <= {target, 1'b0} : sum >= {target, 1'b0};
    endfunction
    assign mag      = dist_of(c_cur);
    assign slow     = c_cur < target;
    assign near1    = mag <= (nsel ? 11'd2 : 11'd1);  // within 1%: injection may start
    assign near3    = mag <= (nsel ? 11'd7 : 11'd5);  // within 3%: the band reaches the target

    // RELOAD CODE
    // A in the next band at the period of the end stop, the edge delay being K / (I_band + I_fine): up from
    // A = 504 in band b, 504 (f (C0 + b) - 1) / (f (C0 + b + 1)); down from A = 0, 504 / (f (C0 + b - 1)).
    function automatic logic [8:0] reload(input logic [4:0] b, input logic up);
        int r;
        r = 0;
        for (int k = 0; k < 32; k++)
            if (int'(b) == k)
                r = up ? 504 * (FINE16 * (C0 + k) - 16) / (FINE16 * (C0 + k + 1))
                       : (C0 + k - 1 <= 0) ? 504 : 504 * 16 / (FINE16 * (C0 + k - 1));
        if (r < 0) r = 0;
        if (r > 504) r = 504;
        return 9'(r);
    endfunction

    // NEXT CODE OF THE SEARCH
    logic [9:0] a_up;
    logic [8:0] a_dn;
    assign a_up = {1'b0, a} + {1'b0, step};
    assign a_dn = a - step;

    // one trial: the band and code in force, then the settle and the count
    task automatic trial(input logic [4:0] b, input logic [8:0] code, input phase_t p);
        wait_cnt <= (b != band) ? 5'(BAND_SETTLE - 1) : 5'(CODE_SETTLE - 1);
        band     <= b;
        a        <= code;
        phase    <= p;
        state    <= S_SETTLE;
    endtask

    task automatic finish(input logic is_ok, input logic is_range);
        state     <= S_IDLE;
        done      <= 1'b1;
        ok        <= is_ok;
        range_err <= is_range;
    endtask

    // the code search in band b from code a0, whose count c is in hand
    task automatic code_search(input logic [4:0] b, input logic [8:0] a0, input logic [9:0] c);
        band  <= b;
        a     <= a0;
        c_cur <= c;
        step  <= 9'd128;
        phase <= P_CODE;
        state <= S_EVAL;
    endtask

    // every band from the slowest, at mid code
    task automatic scan();
        scanned    <= 1'b1;
        local_mode <= 1'b0;
        stepped    <= 1'b0;
        dir        <= 2'b00;
        trial(5'd0, A_MID, P_SCAN);
    endtask

    // the count in hand is outside 3% at the end of a code search: the band cannot reach the target
    task automatic out_of_band();
        if (slow && band == 5'd31) begin
            if (a == A_MAX) finish(1'b0, 1'b1);
            else            trial(band, A_MAX, P_END);
        end else if (!slow && band == 5'd0) begin
            if (a == 9'd0) finish(1'b0, 1'b1);
            else           trial(band, 9'd0, P_END);
        end else if ((local_mode && stepped) || (slow && dir == 2'b10) || (!slow && dir == 2'b01)) begin
            // a second band step of a local search, or a gap between two bands
            if (local_mode) scan();
            else            finish(1'b0, 1'b0);
        end else begin
            stepped <= 1'b1;
            dir     <= slow ? 2'b01 : 2'b10;
            trial(slow ? band + 5'd1 : band - 5'd1, reload(band, slow), P_LOCAL);
        end
    endtask

    always_ff @(posedge clk or negedge rstn)
        if (!rstn) begin
            state       <= S_IDLE;
            phase       <= P_BIN;
            wait_cnt    <= '0;
            bit_i       <= '0;
            kept        <= '0;
            c_cur       <= '0;
            c_slow      <= '0;
            c_fast      <= '0;
            c_prev      <= '0;
            have_slow   <= 1'b0;
            step        <= '0;
            local_mode  <= 1'b0;
            stepped     <= 1'b0;
            dir         <= 2'b00;
            band        <= '0;
            a           <= '0;
            count_start <= 1'b0;
            done        <= 1'b0;
            ok          <= 1'b0;
            range_err   <= 1'b0;
            scanned     <= 1'b0;
        end else begin
            count_start <= 1'b0;
            done        <= 1'b0;
            if (cmd_set) begin
                band  <= set_band;
                a     <= set_a;
                state <= S_IDLE;
            end else if (cmd_full || cmd_scan || cmd_local || cmd_step) begin
                ok         <= 1'b0;
                range_err  <= 1'b0;
                scanned    <= 1'b0;
                local_mode <= cmd_local || cmd_step;
                stepped    <= cmd_step;
                dir        <= cmd_step ? ((set_a == 9'd0) ? 2'b10 : 2'b01) : 2'b00;
                have_slow  <= 1'b0;
                kept       <= '0;
                bit_i      <= 3'd4;
                if (cmd_full)      trial(5'd16, A_MID, P_BIN);
                else if (cmd_scan) scan();
                else if (cmd_local) trial(set_band, set_a, P_LOCAL);
                // end stop: range error only at band 0 with A = 0 or band 31 with A = 504
                else if (set_a == 9'd0 && set_band == 5'd0)     finish(1'b0, 1'b1);
                else if (set_a != 9'd0 && set_band == 5'd31)    finish(1'b0, 1'b1);
                else if (set_a == 9'd0) trial(set_band - 5'd1, reload(set_band, 1'b0), P_LOCAL);
                else                    trial(set_band + 5'd1, reload(set_band, 1'b1), P_LOCAL);
            end else
                case (state)
                    S_SETTLE:
                        if (wait_cnt != 5'd0) wait_cnt <= wait_cnt - 5'd1;
                        else begin
                            count_start <= 1'b1;
                            state       <= S_COUNT;
                        end
                    S_COUNT:
                        if (count_done && !count_start) begin
                            c_cur <= cycles;
                            state <= S_EVAL;
                        end
                    S_EVAL:
                        case (phase)
                            P_BIN: begin
                                // keep a band bit while the ring is slow at mid code
                                if (slow) begin
                                    kept      <= band;
                                    c_slow    <= c_cur;
                                    have_slow <= 1'b1;
                                end else
                                    c_fast <= c_cur;
                                if (bit_i != 3'd0) begin
                                    bit_i <= bit_i - 3'd1;
                                    trial((slow ? band : kept) | (5'd1 << (bit_i - 3'd1)), A_MID, P_BIN);
                                end else if (!have_slow && !slow)
                                    // nothing slow down to band 1: band 0 still to count
                                    trial(5'd0, A_MID, P_BAND0);
                                else if (slow && band == 5'd31)
                                    code_search(band, A_MID, c_cur);
                                // of the two bands round the target, the one nearer it at mid code
                                else if (slow)
                                    code_search((le_dist(c_cur, c_fast)) ? band : band + 5'd1, A_MID,
                                                (le_dist(c_cur, c_fast)) ? c_cur : c_fast);
                                else
                                    code_search((le_dist(c_slow, c_cur)) ? kept : band, A_MID,
                                                (le_dist(c_slow, c_cur)) ? c_slow : c_cur);
                            end
                            P_BAND0:
                                if (!slow || le_dist(c_cur, c_fast)) code_search(5'd0, A_MID, c_cur);
                                else                                      code_search(5'd1, A_MID, c_fast);
                            P_SCAN:
                                if (slow && band != 5'd31) begin
                                    c_prev <= c_cur;
                                    trial(band + 5'd1, A_MID, P_SCAN);
                                end else if (slow || band == 5'd0 || le_dist(c_cur, c_prev))
                                    code_search(band, A_MID, c_cur);
                                else
                                    code_search(band - 5'd1, A_MID, c_prev);
                            P_LOCAL:
                                if (near1) finish(1'b1, 1'b0);
                                else       code_search(band, a, c_cur);
                            P_END:
                                if (near3)                     finish(1'b1, 1'b0);
                                else if (slow == (a == A_MAX)) finish(1'b0, 1'b1);
                                else                           finish(1'b0, 1'b0);
                            P_CODE:
                                // successive approximation in steps of 128 down to 1; injection is handed a
                                // count within 1%, since from 3% slow its windows miss and the count restarts
                                // the search (review R32)
                                if (near1 || (near3 && step == 9'd0)) finish(1'b1, 1'b0);
                                else if (step == 9'd0 || (slow && a == A_MAX) || (!slow && a == 9'd0))
                                    out_of_band();
                                else begin
                                    step <= step >> 1;
                                    trial(band, slow ? ((a_up > 10'(A_MAX)) ? A_MAX : a_up[8:0])
                                                     : (a < step) ? 9'd0 : a_dn, P_CODE);
                                end
                            default: ;
                        endcase
                    default: ;
                endcase
        end

endmodule
