// seq: start-up, search, injection, trim and N change sequence at the REF rate.

`timescale 1ns/1ps

module seq #(
    parameter int SETTLE    = 20,  // REF cycles of bias settle before the divider and SEL start
    parameter int DEC_DELAY = 3,   // REF cycles from the divider's release to the first decision
    parameter int NCHG_WAIT = 20,  // REF cycles (200 ns) between the load and the modulus at 8 -> 6
    parameter int MOD_WAIT  = 2    // REF cycles for the divider to take a new modulus at its terminal count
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
    input  logic        warm,           // no bias settle: the ring's bias is already up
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
    output logic        bs_local,
    output logic        bs_step,
    output logic        bs_set,
    output logic [4:0]  bs_band,
    output logic [8:0]  bs_a_set,
    output logic        count_start,
    output logic        count_on,       // counts run while the loop runs: loss of lock by count
    output logic        ld_clear,
    output logic        trim_start,
    output logic        trim_set,
    output logic signed [5:0] trim_value,
    output logic        store_en,
    output logic        store_n8,       // slot of the store: the modulus in force
    output logic        range_err,
    output logic        search_fail,
    output logic        trim_ok,        // the trim in force belongs to this lock
    output logic [3:0]  state_out
);

    typedef enum logic [3:0] {S_OFF, S_BIAS, S_SEARCH, S_RESTART, S_INJ, S_RUN, S_NC_LOAD, S_NC_MOD, S_ERR,
                              S_FORCE} state_t;
    state_t     state;
    logic [5:0] cnt;
    logic       trimmed;   // the trim in force belongs to this lock (searched, held or kept)
    logic       stored;    // this lock's band, A and trim are kept
    logic       nsel_to;   // the modulus a change goes to

    assign state_out = state;
    assign trim_ok   = trimmed || trim_hold;

    // OUTPUTS OF THE STATE
    assign bias_en    = rstn && ((state != S_OFF) || run);
    assign acc_en     = (state == S_RUN);
    assign acc_load   = (state != S_RUN) && (state != S_INJ);
    assign use_preset = skip_search || force_codes || state == S_OFF || state == S_BIAS;
    assign acc_preset = use_preset ? preset_a : bs_a;
    assign count_on   = (state == S_RUN) && !count_off;

    // MODULUS
    // Loaded from the strap on every REF edge in reset (REF runs through it), so no flip-flop needs an
    // asynchronous load of a variable value.
    always_ff @(posedge clk)
        if (!rstn || !run) begin
            nsel    <= rstn ? nsel_req : strap_nsel;
            nsel_to <= rstn ? nsel_req : strap_nsel;
        end else if ((state == S_RUN || state == S_ERR) && nsel_req != nsel) begin
            nsel_to <= nsel_req;
            if (nsel_req) nsel <= 1'b1;  // 6 -> 8: the modulus first
        end else if (state == S_NC_LOAD && cnt == 6'(NCHG_WAIT - 1))
            nsel <= nsel_to;             // 8 -> 6: the modulus after the load

    // N change: free run, the ring never faster than the period in force
    task automatic n_change();
        sel_en      <= 1'b0;
        ld_clear    <= 1'b1;
        store_en    <= trimmed && lock;
        stored      <= 1'b0;
        trimmed     <= kept_valid[nsel_req];
        trim_set    <= 1'b1;
        trim_value  <= kept_valid[nsel_req] ? $signed(kept_trim[nsel_req]) : 6'sd0;
        cnt         <= '0;
        range_err   <= 1'b0;
        search_fail <= 1'b0;
        if (!nsel_req) begin
            // 8 -> 6: the slower codes first, the modulus after 200 ns (S_NC_LOAD)
            bs_set   <= 1'b1;
            bs_band  <= kept_valid[0] ? kept_band[0] : 5'd0;
            bs_a_set <= kept_valid[0] ? kept_a[0] : 9'd0;
            state    <= S_NC_LOAD;
        end else begin
            // 6 -> 8: the modulus first
            state <= S_NC_MOD;
        end
    endtask

    always_ff @(posedge clk or negedge rstn)
        if (!rstn) begin
            state       <= S_OFF;
            cnt         <= '0;
            trimmed     <= 1'b0;
            stored      <= 1'b0;
            div_rstb    <= 1'b0;
            sel_en      <= 1'b0;
            bs_full     <= 1'b0;
            bs_scan     <= 1'b0;
            bs_local    <= 1'b0;
            bs_step     <= 1'b0;
            bs_set      <= 1'b0;
            bs_band     <= '0;
            bs_a_set    <= '0;
            count_start <= 1'b0;
            ld_clear    <= 1'b0;
            trim_start  <= 1'b0;
            trim_set    <= 1'b0;
            trim_value  <= '0;
            store_en    <= 1'b0;
            store_n8    <= 1'b0;
            range_err   <= 1'b0;
            search_fail <= 1'b0;
        end else begin
            bs_full     <= 1'b0;
            bs_scan     <= 1'b0;
            bs_local    <= 1'b0;
            bs_step     <= 1'b0;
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
                stored   <= 1'b0;
                div_rstb <= 1'b0;
                sel_en   <= 1'b0;
                ld_clear <= 1'b1;
            end else
                case (state)
                    S_OFF: begin
                        // edge E0 + k sees cnt = k - 1, E0 being the edge that leaves reset
                        state       <= S_BIAS;
                        cnt         <= 6'd1;
                        range_err   <= 1'b0;
                        search_fail <= 1'b0;
                    end

                    S_BIAS: begin
                        cnt <= cnt + 6'd1;
                        if (cnt == 6'(SETTLE - 1) || warm) begin
                            cnt      <= '0;
                            div_rstb <= 1'b1;
                            if (force_codes) begin
                                trim_set   <= 1'b1;
                                trim_value <= force_trim;
                                state      <= S_FORCE;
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
                        if (bs_done && !bs_full && !bs_scan && !bs_local && !bs_step) begin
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
                        // the divider restarts on a REF edge with SEL enabled, so its N-th edge
                        // comes within one ring period before the next REF edge
                        div_rstb <= 1'b1;
                        sel_en   <= 1'b1;
                        cnt      <= '0;
                        state    <= S_INJ;
                    end

                    S_INJ: begin
                        cnt <= cnt + 6'd1;
                        if (cnt == 6'(DEC_DELAY - 2)) state <= S_RUN;
                    end

                    S_RUN:
                        if (nsel_req != nsel) begin
                            n_change();
                        end else if (end_stop && !skip_search) begin
                            // one band on, A reloaded at the equal period (range error at the ends)
                            sel_en   <= 1'b0;
                            ld_clear <= 1'b1;
                            stored   <= 1'b0;
                            bs_step  <= 1'b1;
                            bs_band  <= band;
                            bs_a_set <= a;
                            state    <= S_SEARCH;
                        end else if (count_on && count_done && count_big) begin
                            // windows missed: the ring is off by more than 1%; a local search
                            sel_en   <= 1'b0;
                            ld_clear <= 1'b1;
                            stored   <= 1'b0;
                            bs_local <= 1'b1;
                            bs_band  <= band;
                            bs_a_set <= a;
                            state    <= S_SEARCH;
                        end else begin
                            if (count_on && !count_busy && !count_start) count_start <= 1'b1;
                            if (lock && !trimmed && !trim_busy && !trim_start && !trim_done) begin
                                if (trim_hold) trimmed <= 1'b1;
                                else           trim_start <= 1'b1;
                            end
                            if (trim_done) trimmed <= 1'b1;
                            if (lock && trimmed && !stored) begin
                                store_en <= 1'b1;
                                stored   <= 1'b1;
                            end
                        end

                    S_NC_LOAD: begin
                        cnt <= cnt + 6'd1;
                        if (cnt == 6'(NCHG_WAIT - 1)) begin
                            cnt   <= '0;
                            state <= S_NC_MOD;
                        end
                    end

                    S_NC_MOD: begin
                        cnt <= cnt + 6'd1;
                        if (cnt == 6'(MOD_WAIT - 1)) begin
                            if (skip_search) begin
                                div_rstb <= 1'b0;
                                state    <= S_RESTART;
                            end else begin
                                // the stored codes by count, else every band from the slow side
                                if (kept_valid[nsel_to]) bs_local <= 1'b1;
                                else                     bs_scan  <= 1'b1;
                                bs_band  <= kept_band[nsel_to];
                                bs_a_set <= kept_a[nsel_to];
                                state    <= S_SEARCH;
                            end
                        end
                    end

                    S_FORCE: begin
                        trim_set   <= 1'b1;
                        trim_value <= force_trim;
                    end

                    // free run, no lock, until run falls or N changes
                    S_ERR: if (nsel_req != nsel) n_change();

                    default: ;
                endcase
        end

endmodule
