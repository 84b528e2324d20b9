// mdll_ctrl: the loop's logic at the REF rate.

`timescale 1ns/1ps

module mdll_ctrl #(
    parameter int SETTLE    = 20,  // REF cycles of bias settle before the divider and SEL start
    parameter int DEC_DELAY = 3    // REF cycles from the divider's release to the first decision
) (
    input  logic        ref_clk,     // REF (the pin 'ref'; ref is a SystemVerilog keyword)
    input  logic        early,       // PD: 1 = the ring's N-th edge came before REF
    input  logic        duty_hi,     // duty comparator: 1 = DQS high more than half the period
    input  logic        inj,         // sel_gen: the select window was open at REFB's edge
    input  logic        div_q,       // divider's Q (ring domain)
    input  logic [3:0]  div_state,   // divider's Johnson bits q0..q3 (ring domain)
    input  logic        rstn,        // asynchronous, active low
    // straps: the registers' values in reset
    input  logic        strap_run,
    input  logic [3:0]  strap_ovr,   // count_off, force_codes, trim_hold, skip_search
    input  logic        nsel_in,     // 1 = divide by 8 (800 MHz), 0 = divide by 6
    input  logic [4:0]  preset_band,
    input  logic [8:0]  preset_a,
    input  logic [4:0]  strap_warm,  // [0] warm start, [4:1] its fraction
    // register port
    input  logic        wr_en,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,
    // analog controls
    output logic [4:0]  band,
    output logic [47:0] codes,       // code k (0:R1 1:F1 2:R2 3:F2 4:R3 5:F3 6:R4 7:F4) at [6*k +: 6]
    output logic        nsel,
    output logic        bias_en,
    output logic        div_rstb,
    output logic        sel_en,
    output logic        lock,
    output logic        range_err,
    // monitors
    output logic [8:0]  a,
    output logic [3:0]  frac,
    output logic        gear_fast,
    output logic        end_stop,
    output logic [7:0]  lock_drops
);

    // RESET SYNCHRONISER
    // Releases on the second REF rising edge after rstn rises; rstn_s resets every other flip-flop.
    /* verilator lint_off SYNCASYNCNET */
    logic rstn_m, rstn_s;
    /* verilator lint_on SYNCASYNCNET */
    always_ff @(posedge ref_clk or negedge rstn)
        if (!rstn) {rstn_s, rstn_m} <= 2'b00;
        else       {rstn_s, rstn_m} <= {rstn_m, 1'b1};
    // rstn_s's copy for the muxes between straps and registers, off the reset tree; it equals rstn_s, and its
    // own hold term keeps synthesis from merging the two
    logic rstn_d;
    always_ff @(posedge ref_clk or negedge rstn)
        if (!rstn) rstn_d <= 1'b0;
        else       rstn_d <= rstn_m || rstn_d;

    // FALLING-EDGE CAPTURE
    // DUTY_HI settles within the first half of the REF cycle (R9), INJ within a few hundred ps of REF's rise;
    // EARLY is captured in accum.
    logic duty_q, inj_q;
    always_ff @(negedge ref_clk or negedge rstn_s)
        if (!rstn_s) {inj_q, duty_q} <= 2'b00;
        else         {inj_q, duty_q} <= {inj, duty_hi};

    // REGISTERS
    logic        run, nsel_req, skip_search, trim_hold, force_codes, count_off, warm;
    logic [3:0]  warm_frac;
    logic [4:0]  reg_band;
    logic [8:0]  reg_a;
    logic [5:0]  run_fast, lock_cycles;
    logic [3:0]  drop_run;
    logic signed [5:0] force_trim, trim;
    logic [1:0]  kept_valid;
    logic [1:0][4:0] kept_band;
    logic [1:0][8:0] kept_a;
    logic [1:0][5:0] kept_trim;
    logic        store_en, store_n8, search_fail, bs_scanned;
    logic [3:0]  state;
    logic [9:0]  cycles;

    regs u_regs (
        .clk(ref_clk), .rstn(rstn_s),
        .strap_run(strap_run), .strap_nsel(nsel_in), .strap_ovr(strap_ovr), .strap_band(preset_band),
        .strap_a(preset_a), .strap_warm(strap_warm),
        .wr_en(wr_en), .addr(addr), .wdata(wdata), .rdata(rdata),
        .run(run), .nsel_req(nsel_req), .skip_search(skip_search), .trim_hold(trim_hold),
        .force_codes(force_codes), .count_off(count_off), .preset_band(reg_band), .preset_a(reg_a),
        .run_fast(run_fast), .lock_cycles(lock_cycles), .drop_run(drop_run), .force_trim(force_trim),
        .warm(warm), .warm_frac(warm_frac),
        .store_en(store_en), .store_n8(store_n8), .store_band(band), .store_a(a), .store_trim(trim),
        .kept_valid(kept_valid), .kept_band(kept_band), .kept_a(kept_a), .kept_trim(kept_trim),
        .lock(lock), .range_err(range_err), .search_fail(search_fail), .scanned(bs_scanned),
        .state(state),
        .lock_drops(lock_drops), .band(band), .a(a), .trim(trim), .count(cycles)
    );

    // COUNT
    logic count_start, count_busy, count_done, count_big, count_exact;
    logic seq_count_start, bs_count_start;
    logic nsel_q;
    assign count_start = seq_count_start | bs_count_start;
    // the count, search and lock take nsel_q: they are held in reset while nsel shows the strap
    freq_count u_count (
        .clk(ref_clk), .rstn(rstn_s), .ring_rstn(rstn_s && div_rstb), .start(count_start), .nsel(nsel_q),
        .div_q(div_q), .div_state(div_state), .busy(count_busy), .done(count_done), .cycles(cycles)
    );
    // off by more than 1% of 32 N: 3 cycles at N = 8, 2 at N = 6
    assign count_big = nsel_q ? (cycles > 10'd258 || cycles < 10'd254) : (cycles > 10'd193 || cycles < 10'd191);
    assign count_exact = cycles == (nsel_q ? 10'd256 : 10'd192);

    // SEARCH
    logic       bs_full, bs_scan, bs_local, bs_step, bs_set, bs_done, bs_ok, bs_range_err;
    logic [4:0] bs_band, bs_band_set;
    logic [8:0] bs_a, bs_a_set;
    band_search u_search (
        .clk(ref_clk), .rstn(rstn_s), .nsel(nsel_q),
        .cmd_full(bs_full), .cmd_scan(bs_scan), .cmd_local(bs_local), .cmd_step(bs_step), .cmd_set(bs_set),
        .set_band(bs_band_set), .set_a(bs_a_set), .count_done(count_done), .cycles(cycles),
        .count_start(bs_count_start), .band(bs_band), .a(bs_a), .done(bs_done), .ok(bs_ok),
        .range_err(bs_range_err), .scanned(bs_scanned)
    );

    // SEQUENCE
    logic       acc_en, acc_load, use_preset, count_on, ld_clear, trim_start, trim_set;
    logic       trim_busy, trim_done, locked, loop_lock, trim_ok, sel_rise;
    logic [8:0] acc_preset;
    logic signed [5:0] trim_value;
    seq #(.SETTLE(SETTLE), .DEC_DELAY(DEC_DELAY)) u_seq (
        .clk(ref_clk), .rstn(rstn_s),
        .run(run), .nsel_req(nsel_req), .strap_nsel(nsel_in), .skip_search(skip_search),
        .trim_hold(trim_hold), .force_codes(force_codes), .count_off(count_off), .warm(warm), .preset_a(reg_a),
        .force_trim(force_trim), .kept_valid(kept_valid), .kept_band(kept_band), .kept_a(kept_a),
        .kept_trim(kept_trim),
        .band(band), .a(a), .end_stop(end_stop), .lock(loop_lock), .count_busy(count_busy),
        .count_done(count_done), .count_big(count_big), .bs_done(bs_done), .bs_ok(bs_ok),
        .bs_range_err(bs_range_err), .bs_a(bs_a), .trim_busy(trim_busy), .trim_done(trim_done),
        .bias_en(bias_en), .div_rstb(div_rstb), .sel_en(sel_rise), .nsel(nsel_q), .acc_en(acc_en),
        .acc_load(acc_load), .acc_preset(acc_preset), .use_preset(use_preset),
        .bs_full(bs_full), .bs_scan(bs_scan), .bs_local(bs_local), .bs_step(bs_step), .bs_set(bs_set),
        .bs_band(bs_band_set), .bs_a_set(bs_a_set), .count_start(seq_count_start), .count_on(count_on),
        .ld_clear(ld_clear), .trim_start(trim_start), .trim_set(trim_set), .trim_value(trim_value),
        .store_en(store_en), .store_n8(store_n8), .range_err(range_err), .search_fail(search_fail),
        .trim_ok(trim_ok), .state_out(state)
    );

    // SELECT ENABLE
    // SEL_EN rises on REF's rising edge (the divider is still in reset then) but falls only on REF's falling
    // edge, half a cycle from any select window, so that a window is never cut between INA's and INB's edges.
    logic sel_fall;
    always_ff @(negedge ref_clk or negedge rstn_s)
        if (!rstn_s) sel_fall <= 1'b0;
        else         sel_fall <= sel_rise;
    assign sel_en = sel_rise || sel_fall;

    // band and modulus: the straps in reset, registered after
    logic [4:0] band_q;
    always_ff @(posedge ref_clk)
        if (!rstn_s)         band_q <= preset_band;
        else if (use_preset) band_q <= reg_band;
        else                 band_q <= bs_band;
    assign band = rstn_d ? band_q : preset_band;
    assign nsel = rstn_d ? nsel_q : nsel_in;

    // ACCUMULATOR AND REGISTERED SPREAD
    // A warm start loads the preset with its fraction; every load, warm or not, starts in the 1 LSB gear.
    logic       a_load, a_up, a_dn, a_zero;
    logic       warm_load, step_big, acc_down;
    assign warm_load = rstn_d ? warm && use_preset : strap_warm[0];
    // a_nxt serves accum's own bench; the spread takes its steps
    /* verilator lint_off PINCONNECTEMPTY */
    accum u_accum (
        .clk(ref_clk), .rstn(rstn_s), .preset(rstn_d ? acc_preset : preset_a),
        .preset_frac(warm_load ? (rstn_d ? warm_frac : strap_warm[4:1]) : 4'd0), .load(acc_load),
        .run_fast(run_fast), .en(acc_en), .early(early),
        .a(a), .frac(frac), .a_nxt(), .load_nxt(a_load), .up_nxt(a_up),
        .dn_nxt(a_dn), .zero_nxt(a_zero), .gear_fast(gear_fast), .step_big(step_big), .down(acc_down),
        .locked(locked), .end_stop(end_stop)
    );
    /* verilator lint_on PINCONNECTEMPTY */
    spread u_spread (
        .clk(ref_clk), .a_lo(a[2:0]), .load(a_load), .preset(rstn_d ? acc_preset : preset_a), .up(a_up), .dn(a_dn),
        .zero(a_zero), .trim(trim), .codes(codes)
    );

    // DUTY TRIM
    duty_trim u_trim (
        .clk(ref_clk), .rstn(rstn_s), .start(trim_start), .set(trim_set), .d_set(trim_value),
        .duty_hi(duty_q), .d(trim), .busy(trim_busy), .done(trim_done)
    );

    // LOCK
    // The flag rises once the loop has held injected lock and the trim is in force.
    lockdet u_lock (
        .clk(ref_clk), .rstn(rstn_s), .clear(ld_clear), .locked(locked && acc_en), .decision(acc_en),
        .step_big(step_big), .down(acc_down), .inj(inj_q), .end_stop(end_stop), .count_on(count_on),
        .count_done(count_done),
        .count_off(count_big), .count_exact(count_exact), .lock_cycles(lock_cycles),
        .drop_run({drop_run, 3'd0}), .lock(loop_lock), .lock_drops(lock_drops)
    );
    assign lock = loop_lock && trim_ok;

endmodule
