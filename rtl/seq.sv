// seq: start-up, search, injection, trim and N change sequence at the REF rate.

`timescale 1ns/1ps

module seq #(
    parameter int SETTLE      = 20,   // REF cycles of bias settle before the divider and SEL start
    parameter int DEC_DELAY   = 2,    // REF cycles from the divider's release to the first decision
    parameter int NCHG_WAIT   = 20,   // REF cycles (200 ns) between the load and the modulus at 8 -> 6
    parameter int FINE16      = 13    // fine current at full code over the band current, in 1/16, for the reload
) (
    input  logic        clk,            // REF
    input  logic        rstn,
    // registers
    input  logic        run,
    input  logic        nsel_req,
    input  logic        strap_nsel,
    input  logic        skip_search,
    input  logic        trim_hold,
    input  logic        force_codes,
    input  logic        count_off,
    input  logic [8:0]  preset_a,
    input  logic signed [5:0] force_trim,
    input  logic [1:0]  kept_valid,
    input  logic [1:0][4:0] kept_band,
    input  logic [1:0][8:0] kept_a,
    input  logic [1:0][5:0] kept_trim,
    // loop
    input  logic [4:0]  band,           // band in force
    input  logic [8:0]  a,              // accumulator
    input  logic        end_stop,
    input  logic        lock,
    input  logic        count_busy,
    input  logic        count_done,
    input  logic        count_big,      // the last count is off by more than 1%
    input  logic        bs_done,
    input  logic        bs_ok,
    input  logic        bs_range_err,
    input  logic [8:0]  bs_a,
    input  logic        trim_busy,
    input  logic        trim_done,
    input  logic signed [5:0] trim,
    // outputs
    output logic        bias_en,
    output logic        div_rstb,
    output logic        sel_en,
    output logic        nsel,           // modulus in force, 1: N = 8
    output logic        acc_en,
    output logic        acc_load,
    output logic [8:0]  acc_preset,
    output logic        use_preset,     // band from the preset register
    output logic        bs_full,
    output logic        bs_scan,
    output logic        bs_verify,
    output logic        bs_set,
    output logic [4:0]  bs_band,
    output logic [8:0]  bs_a_set,
    output logic        count_start,
    output logic        count_on,       // loss of lock by count
    output logic        ld_clear,
    output logic        trim_start,
    output logic        trim_set,
    output logic signed [5:0] trim_value,
    output logic        store_en,
    output logic        store_n8,       // slot of the store: the modulus in force when it was decided
    output logic        range_err,
    output logic        search_fail,
    output logic [3:0]  state_out
);

    typedef enum logic [3:0] {S_OFF, S_BIAS, S_SEARCH, S_RESTART, S_INJ, S_RUN, S_NC_WAIT, S_NC_SEARCH,
                              S_ERR, S_FORCE} state_t;
    state_t     state;
    logic [5:0] cnt;
    logic       trimmed;

    assign state_out = state;

    // RELOAD CODE
    // A in the next band at the period of an end stop, from the edge delay K / (I_band + I_fine):
    // up from A = 504 in band b, 504 (f (3 + b) - 1) / (f (4 + b)); down from A = 0, 504 / (f (2 + b)).
    function automatic logic [8:0] reload(input logic [4:0] b, input logic up);
        int r;
        r = 0;
        for (int k = 0; k < 32; k++)
            if (int'(b) == k)
                r = up ? 504 * (FINE16 * (3 + k) - 16) / (FINE16 * (4 + k))
                       : (k == 0) ? 0 : 504 * 16 / (FINE16 * (1 + k));
        if (r < 0) r = 0;
        if (r > 504) r = 504;
        return 9'(r);
    endfunction

    // OUTPUTS OF THE STATE
    assign bias_en    = rstn && ((state != S_OFF) || run);
    assign acc_en     = (state == S_RUN);
    assign acc_load   = (state == S_OFF) || (state == S_BIAS) || (state == S_SEARCH) ||
                        (state == S_RESTART) || (state == S_NC_WAIT) || (state == S_NC_SEARCH) ||
                        (state == S_FORCE) || (state == S_ERR);
    assign acc_preset = (skip_search || force_codes || state == S_OFF || state == S_BIAS) ? preset_a : bs_a;
    assign use_preset = skip_search || force_codes || state == S_OFF || state == S_BIAS;
    assign count_on   = (state == S_RUN) && !count_off;
    assign trim_value = force_codes ? force_trim : $signed(kept_valid[nsel_req] ? kept_trim[nsel_req] : 6'd0);

    // modulus: loaded from the strap in reset
    always_ff @(posedge clk)
        if (!rstn) nsel <= strap_nsel;
        else if ((state == S_RUN && nsel_req && !nsel) || (state == S_NC_WAIT && cnt == 6'(NCHG_WAIT - 1)))
            nsel <= nsel_req;

    always_ff @(posedge clk or negedge rstn)
        if (!rstn) begin
            state       <= S_OFF;
            cnt         <= '0;
            trimmed     <= 1'b0;
            div_rstb    <= 1'b0;
            sel_en      <= 1'b0;
            bs_full     <= 1'b0;
            bs_scan     <= 1'b0;
            bs_verify   <= 1'b0;
            bs_set      <= 1'b0;
            bs_band     <= '0;
            bs_a_set    <= '0;
            count_start <= 1'b0;
            ld_clear    <= 1'b0;
            trim_start  <= 1'b0;
            trim_set    <= 1'b0;
            store_en    <= 1'b0;
            store_n8    <= 1'b0;
            range_err   <= 1'b0;
            search_fail <= 1'b0;
        end else begin
            bs_full     <= 1'b0;
            bs_scan     <= 1'b0;
            bs_verify   <= 1'b0;
            bs_set      <= 1'b0;
            count_start <= 1'b0;
            ld_clear    <= 1'b0;
            trim_start  <= 1'b0;
            trim_set    <= 1'b0;
            store_en    <= 1'b0;
            store_n8    <= nsel;
            if (!run) begin
                state    <= S_OFF;
                cnt      <= '0;
                trimmed  <= 1'b0;
                div_rstb <= 1'b0;
                sel_en   <= 1'b0;
                ld_clear <= 1'b1;
            end else
                case (state)
                    S_OFF: begin
                        // edge E0 + k sees cnt = k - 1, E0 being rstn's release
                        state       <= S_BIAS;
                        cnt         <= 6'd1;
                        range_err   <= 1'b0;
                        search_fail <= 1'b0;
                    end
                    S_BIAS: begin
                        cnt <= cnt + 6'd1;
                        if (cnt == 6'(SETTLE - 1)) begin
                            cnt      <= '0;
                            div_rstb <= 1'b1;
                            if (force_codes) begin
                                state    <= S_FORCE;
                            end else if (skip_search) begin
                                // divider and SEL start together on this REF edge
                                sel_en <= 1'b1;
                                state  <= S_INJ;
                            end else begin
                                bs_full <= 1'b1;
                                state   <= S_SEARCH;
                            end
                        end
                    end
                    S_SEARCH:
                        if (bs_done && !bs_full && !bs_scan && !bs_verify) begin
                            if (bs_ok) begin
                                div_rstb <= 1'b0;
                                state    <= S_RESTART;
                            end else begin
                                range_err   <= bs_range_err;
                                search_fail <= !bs_range_err;
                                state       <= S_ERR;
                            end
                        end
                    S_RESTART: begin
                        // the divider restarts on a REF edge with SEL enabled
                        div_rstb <= 1'b1;
                        sel_en   <= 1'b1;
                        cnt      <= '0;
                        state    <= S_INJ;
                    end
                    S_INJ: begin
                        cnt <= cnt + 6'd1;
                        if (cnt == 6'(DEC_DELAY - 2)) state <= S_RUN;
                    end
                    S_RUN: begin
                        if (!count_busy && !count_start) count_start <= 1'b1;
                        if (nsel_req != nsel) begin
                            // N change: free run; 8 -> 6 loads first, 6 -> 8 switches first
                            sel_en   <= 1'b0;
                            ld_clear <= 1'b1;
                            store_en <= trimmed;
                            trimmed  <= 1'b0;
                            trim_set <= 1'b1;
                            cnt      <= '0;
                            if (!nsel_req) begin
                                bs_set   <= 1'b1;
                                bs_band  <= kept_valid[0] ? kept_band[0] : 5'd0;
                                bs_a_set <= kept_valid[0] ? kept_a[0] : 9'd0;
                                state    <= S_NC_WAIT;
                            end else begin
                                state <= S_NC_SEARCH;
                            end
                        end else if (end_stop && !skip_search) begin
                            sel_en   <= 1'b0;
                            ld_clear <= 1'b1;
                            trimmed  <= 1'b0;
                            if ((a == 9'd504 && band == 5'd31) || (a == 9'd0 && band == 5'd0)) begin
                                range_err <= 1'b1;
                                state     <= S_ERR;
                            end else begin
                                // one band on, A reloaded at the equal period
                                bs_verify <= 1'b1;
                                bs_band   <= (a == 9'd0) ? band - 5'd1 : band + 5'd1;
                                bs_a_set  <= reload(band, a != 9'd0);
                                state     <= S_SEARCH;
                            end
                        end else if (count_on && count_done && count_big && lock) begin
                            sel_en    <= 1'b0;
                            ld_clear  <= 1'b1;
                            trimmed   <= 1'b0;
                            bs_verify <= 1'b1;
                            bs_band   <= band;
                            bs_a_set  <= a;
                            state     <= S_SEARCH;
                        end else if (lock && !trimmed && !trim_busy && !trim_start) begin
                            if (trim_hold) begin
                                trimmed  <= 1'b1;
                                store_en <= 1'b1;
                            end else begin
                                trim_start <= 1'b1;
                            end
                        end else if (trim_done) begin
                            trimmed  <= 1'b1;
                            store_en <= 1'b1;
                        end
                    end
                    S_NC_WAIT: begin
                        cnt <= cnt + 6'd1;
                        if (cnt == 6'(NCHG_WAIT - 1)) state <= S_NC_SEARCH;
                    end
                    S_NC_SEARCH: begin
                        if (skip_search) begin
                            div_rstb <= 1'b0;
                            state    <= S_RESTART;
                        end else begin
                            if (kept_valid[nsel_req]) bs_verify <= 1'b1;
                            else                      bs_scan   <= 1'b1;
                            bs_band  <= kept_band[nsel_req];
                            bs_a_set <= kept_a[nsel_req];
                            state    <= S_SEARCH;
                        end
                    end
                    S_FORCE: trim_set <= 1'b1;
                    default: ;  // S_ERR: free run, no lock, until run is cleared
                endcase
        end

endmodule
