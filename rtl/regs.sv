// regs: register block with a simple write/read port; reset values come from straps.

`timescale 1ns/1ps

module regs (
    input  logic        clk,          // REF
    input  logic        rstn,         // in reset every register loads its strap on each REF edge
    // straps
    input  logic        strap_run,
    input  logic        strap_nsel,
    input  logic [3:0]  strap_ovr,
    input  logic [4:0]  strap_band,
    input  logic [8:0]  strap_a,
    input  logic [4:0]  strap_warm,   // [0] warm start, [4:1] its fraction
    // port
    input  logic        wr_en,
    input  logic [3:0]  addr,
    input  logic [15:0] wdata,
    output logic [15:0] rdata,
    // fields
    output logic        run,
    output logic        nsel_req,     // 1: N = 8
    output logic        skip_search,  // start from the preset band and A; no band step on an end stop
    output logic        trim_hold,    // trim held at 0
    output logic        force_codes,  // band, A and trim from the registers, loop open
    output logic        count_off,    // loss of lock by end stop only
    output logic [4:0]  preset_band,
    output logic [8:0]  preset_a,
    output logic [5:0]  run_fast,
    output logic [5:0]  lock_cycles,
    output logic [3:0]  drop_run,     // 1 LSB decisions of one sign in the locked gear that lock survives, / 8
    output logic signed [5:0] force_trim,
    output logic        warm,         // test start: no bias settle, the preset with its fraction
    output logic [3:0]  warm_frac,    // the accumulator's fraction at a warm start
    // kept for each N: index 1 is N = 8, 0 is N = 6
    input  logic        store_en,
    input  logic        store_n8,
    input  logic [4:0]  store_band,
    input  logic [8:0]  store_a,
    input  logic signed [5:0] store_trim,
    output logic [1:0]  kept_valid,
    output logic [1:0][4:0] kept_band,
    output logic [1:0][8:0] kept_a,
    output logic [1:0][5:0] kept_trim,
    // status
    input  logic        lock,
    input  logic        range_err,
    input  logic        search_fail,
    input  logic        scanned,
    input  logic [3:0]  state,
    input  logic [7:0]  lock_drops,
    input  logic [4:0]  band,
    input  logic [8:0]  a,
    input  logic signed [5:0] trim,
    input  logic [9:0]  count
);

    // ADDRESS MAP
    localparam logic [3:0] CTRL = 4'h0, OVR = 4'h1, PRESET = 4'h2, GEAR = 4'h3, FORCE = 4'h4,
                           KEPT8 = 4'h5, KEPT6 = 4'h6, KEPT_TRIM = 4'h7, STATUS = 4'h8, LIVE = 4'h9,
                           LIVE_TRIM = 4'hA, COUNT = 4'hB, WARM = 4'hC;

    always_ff @(posedge clk)
        if (!rstn) begin
            run                          <= strap_run;
            nsel_req                     <= strap_nsel;
            {count_off, force_codes, trim_hold, skip_search} <= strap_ovr;
            preset_band                  <= strap_band;
            preset_a                     <= strap_a;
            run_fast                     <= 6'd32;
            lock_cycles                  <= 6'd32;
            drop_run                     <= 4'd12;
            force_trim                   <= '0;
            {warm_frac, warm}            <= strap_warm;
            kept_valid                   <= '0;
            kept_band[0]                 <= '0;
            kept_band[1]                 <= '0;
            kept_a[0]                    <= '0;
            kept_a[1]                    <= '0;
            kept_trim[0]                 <= '0;
            kept_trim[1]                 <= '0;
        end else begin
            if (wr_en)
                case (addr)
                    CTRL:      {nsel_req, run} <= wdata[1:0];
                    OVR:       {count_off, force_codes, trim_hold, skip_search} <= wdata[3:0];
                    PRESET:    {preset_a, preset_band} <= wdata[13:0];
                    GEAR:      {drop_run, lock_cycles, run_fast} <= wdata;
                    FORCE:     force_trim <= wdata[5:0];
                    KEPT8:     {kept_valid[1], kept_a[1], kept_band[1]} <= {wdata[15], wdata[13:0]};
                    KEPT6:     {kept_valid[0], kept_a[0], kept_band[0]} <= {wdata[15], wdata[13:0]};
                    KEPT_TRIM: {kept_trim[0], kept_trim[1]} <= {wdata[13:8], wdata[5:0]};
                    WARM:      {warm_frac, warm} <= wdata[4:0];
                    default: ;
                endcase
            // the logic's own store wins over a write in the same cycle
            if (store_en) begin
                kept_valid[store_n8] <= 1'b1;
                kept_band[store_n8]  <= store_band;
                kept_a[store_n8]     <= store_a;
                kept_trim[store_n8]  <= store_trim;
            end
        end

    always @*  // Icarus: always_comb with constant selects of packed arrays is not supported
        case (addr)
            CTRL:      rdata = {14'd0, nsel_req, run};
            OVR:       rdata = {12'd0, count_off, force_codes, trim_hold, skip_search};
            PRESET:    rdata = {2'd0, preset_a, preset_band};
            GEAR:      rdata = {drop_run, lock_cycles, run_fast};
            FORCE:     rdata = {10'd0, force_trim};
            KEPT8:     rdata = {kept_valid[1], 1'b0, kept_a[1], kept_band[1]};
            KEPT6:     rdata = {kept_valid[0], 1'b0, kept_a[0], kept_band[0]};
            KEPT_TRIM: rdata = {2'd0, kept_trim[0], 2'd0, kept_trim[1]};
            STATUS:    rdata = {lock_drops, state, scanned, search_fail, range_err, lock};
            LIVE:      rdata = {2'd0, a, band};
            LIVE_TRIM: rdata = {10'd0, trim};
            COUNT:     rdata = {6'd0, count};
            WARM:      rdata = {11'd0, warm_frac, warm};
            default:   rdata = 16'd0;
        endcase

endmodule
