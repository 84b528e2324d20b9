// logic_tb: mdll_ctrl in a closed loop around the block models, one case a run, checking itself.

`timescale 1ps/1fs

module logic_tb #(
    parameter real LINE_FINE = 1.0,    // fine current at full code, in (C0 + band) units
    parameter real LINE_T_NS = 83.0,   // non-starved part of an edge (ps)
    parameter real LINE_K    = 2150.0, // starved part of an edge (ps x band units)
    parameter real DQS_SKEW  = 0.0,    // DQS buffer's fall delay minus its rise delay (ps)
    parameter real LINE_RJ   = 0.0     // random jitter of each stage edge, rms (ps)
);

    localparam real T_REF = 10000.0;

    // CASE
    string  name = "unnamed";
    int     nsel_start = 8;
    real    scale = 1.0;          // starved parts times this
    int     edge_band = -1;       // >= 0: scale chosen so that this band and code hold the target
    int     edge_code = 504;
    int     expect_range = 0;     // the line cannot reach the target: range_err, never lock
    int     a_lo = 0, a_hi = 504; // A at the first lock
    real    lock_us = 10.0;       // the first lock (after trim) from reset
    int     x_in_reset = 0;       // the analog inputs unknown while rstn is low
    string  changes = "";         // N after each relock, e.g. "686"
    string  changes_after = "";   // the same, after the steps and the drift
    real    small_step = 0.0;     // relative step of the starved parts that lock must ride through
    real    big_step = 0.0;       // relative step that loses lock (windows missed), then relock
    real    drift = 0.0;          // relative drift of the starved parts a microsecond, until an end stop
    int     ovr = 0;              // strap of OVR: [0] skip search, [1] trim held at 0, [2] force codes, [3] count off
    int     warm = 0;             // strap of WARM: [0] warm start, [4:1] its fraction
    real    period_off = 0.0;     // with edge_band: the ring this much slower than the target (relative)
    int     free_ring = 0;        // stage 1 never takes INA: the ring runs free, no injection
    int     no_lock_cycles = 0;   // > 0: lock must not rise within this many REF cycles of reset's end
    int     stuck_early = 0;      // EARLY stuck: 1 from the first sign alternation, 2 from the lock flag's rise
    int     inj_cut = 0;          // INJ held low from the first lock on: lock must fall within a few REF cycles
    int     inj_forced = 0;       // INJ held high throughout, whatever the window does
    int     failures = 0;

    task automatic fail(input string msg);
        failures++;
        $display("FAIL %s t=%0.3f us: %s", name, $realtime / 1.0e6, msg);
    endtask

    // CLOCK, MODELS AND LOGIC
    logic ref_clk = 1'b0;
    always #(T_REF / 2.0) ref_clk = !ref_clk;

    logic        refb = 1'b1;
    always @(ref_clk) refb <= #40.0 !ref_clk;  // ref_buf

    logic        rstn = 1'b0;
    logic        wr_en = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] wdata = '0;
    logic [15:0] rdata;
    logic [4:0]  band;
    logic [47:0] codes;
    logic        nsel, bias_en, div_rstb, sel_en, lock, range_err, gear_fast, end_stop;
    logic [8:0]  a;
    logic [3:0]  frac;
    logic [7:0]  lock_drops;

    logic       ina, inb, sel, inj_m, early_m, q, duty_hi_m, dqs, dqsb;
    logic       stuck = 1'b0, stuck_vote = 1'b0;
    logic [3:0] s, j;
    logic       p0, p45, p90, p135, p180, p225, p270, p315;
    logic       early, duty_hi, div_q, inj;
    logic [3:0] div_state;
    logic       x_inputs = 1'b0;
    assign early     = x_inputs ? 1'bx : stuck ? stuck_vote : early_m;
    logic       inj_low = 1'b0;
    assign inj       = x_inputs ? 1'bx : inj_low ? 1'b0 : inj_forced ? 1'b1 : inj_m;
    assign duty_hi   = x_inputs ? 1'bx : duty_hi_m;
    assign div_q     = x_inputs ? 1'bx : q;
    assign div_state = x_inputs ? 4'bxxxx : j;

    line_model #(.T_NS_R(LINE_T_NS), .T_NS_F(LINE_T_NS), .K_R(LINE_K), .K_F(LINE_K), .FINE(LINE_FINE),
                 .RJ_PS(LINE_RJ)) line (
        .en(bias_en), .refb(refb), .sel(sel && free_ring == 0), .band(band), .codes(codes), .ina(ina), .inb(inb), .s(s),
        .p0(p0), .p45(p45), .p90(p90), .p135(p135), .p180(p180), .p225(p225), .p270(p270), .p315(p315)
    );
    div_model  div (.clk(p0), .nsel(nsel), .rstb(div_rstb), .q(q), .j(j));
    sel_model  window (.q(q), .p0(p0), .ref_in(ref_clk), .ina(ina), .inb(inb), .en(sel_en), .refb(refb), .sel(sel),
                       .inj(inj_m));
    bbpd_model detector (.ina(ina), .inb(inb), .sel(sel), .early(early_m));
    dqs_model  #(.T_R(250.0 - DQS_SKEW / 2.0), .T_F(250.0 + DQS_SKEW / 2.0)) buffer (.in(p90), .dqs(dqs), .dqsb(dqsb));
    duty_model comparator (.dqs(dqs), .clk(ref_clk), .hi(duty_hi_m));

    mdll_ctrl ctrl (
        .ref_clk(ref_clk), .early(early), .duty_hi(duty_hi), .inj(inj), .div_q(div_q), .div_state(div_state), .rstn(rstn),
        .strap_run(1'b1), .strap_ovr(4'(ovr)), .nsel_in(nsel_start == 8), .preset_band(5'd16), .preset_a(9'd252),
        .strap_warm(5'(warm)),
        .wr_en(wr_en), .addr(addr), .wdata(wdata), .rdata(rdata),
        .band(band), .codes(codes), .nsel(nsel), .bias_en(bias_en), .div_rstb(div_rstb), .sel_en(sel_en),
        .lock(lock), .range_err(range_err), .a(a), .frac(frac), .gear_fast(gear_fast), .end_stop(end_stop),
        .lock_drops(lock_drops)
    );

    // MONITORS
    // Unknown outputs after reset: from the third REF edge in reset on, every output is known.
    int  edges_in_reset = 0;
    int  x_reported = 0;
    always @(posedge ref_clk) begin
        if (!rstn) edges_in_reset++;
        if (edges_in_reset >= 3) begin
            #1000.0;
            if ((^{rdata, band, codes, nsel, bias_en, div_rstb, sel_en, lock, range_err, a, frac, gear_fast,
                   end_stop, lock_drops}) === 1'bx && x_reported < 3) begin
                x_reported++;
                fail("an output of mdll_ctrl is unknown (X or Z) after reset");
            end
        end
    end

    // The trim keeps the codes' sum (the period) wherever A lies within 128..376 (R23).
    int sum_reported = 0;
    always @(negedge ref_clk)
        if (rstn && a >= 9'd128 && a <= 9'd376 && sum_reported < 3) begin : code_sum
            int sum;
            sum = 0;
            for (int k = 0; k < 8; k++) sum += codes[6*k +: 6];
            if (sum != a) begin
                sum_reported++;
                fail($sformatf("codes sum to %0d at A %0d (trim %0d)", sum, a, $signed(ctrl.trim)));
            end
        end

    // P0 and DQS pulses against the period in force, from the first lock on.
    logic    armed = 1'b0;
    int      short_pulses = 0;
    realtime p0_edge = 0.0, dqs_edge = 0.0;
    function automatic real t_force();
        return T_REF / (nsel ? 8.0 : 6.0);
    endfunction
    task automatic judge_pulse(input real width, input string what);
        if (armed && width < 0.4 * t_force() && short_pulses < 3) begin
            short_pulses++;
            fail($sformatf("%s pulse of %0.1f ps against a period of %0.1f ps", what, width, t_force()));
        end
    endtask
    always @(p0) begin
        judge_pulse($realtime - p0_edge, "P0");
        p0_edge = $realtime;
    end
    always @(dqs) begin
        judge_pulse($realtime - dqs_edge, "DQS");
        dqs_edge = $realtime;
    end

    // Every count of ring cycles against the P0 edges in its window (samples 2 and 34 REF edges back), unless
    // the divider restarted or changed modulus inside it.
    int p0_rises = 0, ref_edges = 0, last_disturbed = -100, counts_checked = 0, count_reported = 0;
    int rises_at[0:63];
    logic nsel_before = 1'b0;
    always @(posedge p0) p0_rises++;
    always @(posedge ref_clk) begin : count_check
        int want;
        rises_at[ref_edges % 64] = p0_rises;
        if (!div_rstb || nsel != nsel_before) last_disturbed = ref_edges;
        nsel_before = nsel;
        #1000.0;
        if (rstn && ctrl.count_done && ref_edges - last_disturbed > 36 && ref_edges >= 34) begin
            want = rises_at[(ref_edges - 2) % 64] - rises_at[(ref_edges - 34) % 64];
            counts_checked++;
            if ((int'(ctrl.cycles) - want > 1 || want - int'(ctrl.cycles) > 1) && count_reported < 3) begin
                count_reported++;
                fail($sformatf("ring cycles counted %0d, P0 rose %0d times in the window", ctrl.cycles, want));
            end
        end
        ref_edges++;
    end

    // WARM START
    // From a warm start the accumulator pulls in by 1 LSB steps like any start, and the lock flag waits for
    // the first sign alternation and then its own count. The decisions are read from A and the fraction alone.
    int   decisions = 0, alternation_at = -1, edge_now = 0;
    int   last_sign = 0, warm_reported = 0;
    logic [12:0] v_before = '0;
    logic lock_before = 1'b0;
    always @(posedge ref_clk) begin : warm_check
        logic [12:0] v_now;
        int sign;
        #1000.0;
        edge_now++;
        v_now = {a, frac};
        if (!rstn || !warm[0]) begin
            decisions = 0;
            alternation_at = -1;
            last_sign = 0;
        end else if (v_now != v_before) begin
            sign = v_now > v_before ? 1 : -1;
            decisions++;
            if (decisions == 1 && (v_now > v_before ? v_now - v_before : v_before - v_now) != 13'd16 &&
                warm_reported < 3) begin
                warm_reported++;
                fail($sformatf("warm start: the first decision moved A + frac/16 by %0d/16, not 1 LSB",
                               int'(v_now) - int'(v_before)));
            end
            if (alternation_at < 0 && last_sign != 0 && sign != last_sign) begin
                alternation_at = edge_now;
                $display("CASE %s warm start: first alternation after %0d decisions, A %0d frac %0d", name,
                         decisions, a, frac);
            end
            last_sign = sign;
        end
        if (rstn && warm[0] && lock && !lock_before && warm_reported < 3) begin
            if (alternation_at < 0) begin
                warm_reported++;
                fail("warm start: the lock flag rose before the first sign alternation");
            end else if (edge_now - alternation_at < int'(ctrl.lock_cycles)) begin
                warm_reported++;
                fail($sformatf("warm start: the lock flag rose %0d REF cycles after the first alternation, want %0d",
                               edge_now - alternation_at, ctrl.lock_cycles));
            end
        end
        v_before = v_now;
        lock_before = lock;
    end

    // lock falls only where a case makes it fall
    logic    drop_ok = 1'b0;
    int      drops_seen = 0;
    always @(negedge lock) if (rstn) begin
        drops_seen++;
        if (!drop_ok) fail("lock fell");
    end

    always @(posedge range_err) if (!expect_range) fail("range_err rose");
    always @(posedge lock) if (expect_range) fail("lock rose with the target out of reach");
    always @(posedge lock) if (rstn && no_lock_cycles > 0) fail("lock rose on a ring that is not injected");

    // The lock rule before proof of injection: lock_cycles REF cycles in the locked gear, for the report.
    int old_rule_at = -1, locked_run = 0, cycles_run = 0;
    always @(posedge ref_clk) if (rstn) begin
        cycles_run++;
        locked_run = (ctrl.locked && ctrl.acc_en && !ctrl.ld_clear) ? locked_run + 1 : 0;
        if (old_rule_at < 0 && locked_run > int'(ctrl.lock_cycles)) old_rule_at = cycles_run;
    end

    // STEPS OF A CASE
    task automatic write_reg(input logic [3:0] ad, input logic [15:0] value);
        @(negedge ref_clk);
        wr_en = 1'b1; addr = ad; wdata = value;
        @(negedge ref_clk);
        wr_en = 1'b0;
    endtask

    // time to lock, or -1 after max_us
    task automatic wait_lock(input real max_us, output real took_us);
        realtime t0;
        t0 = $realtime;
        took_us = -1.0;
        while ($realtime - t0 < max_us * 1.0e6) begin
            @(posedge ref_clk);
            if (lock) begin
                took_us = ($realtime - t0) / 1.0e6;
                return;
            end
        end
    endtask

    // mean P0 period and DQS duty over 32 REF cycles
    task automatic measure(output real period, output real duty);
        realtime t_first, t_last, t_rise, high;  // DQS's period stands for P0's: the buffer only delays
        int      n;
        high = 0.0; n = 0; t_first = 0.0; t_last = 0.0; t_rise = 0.0;
        @(posedge dqs);
        t_first = $realtime;
        t_rise = $realtime;
        repeat (32 * (nsel ? 8 : 6)) begin
            @(negedge dqs);
            high += $realtime - t_rise;
            @(posedge dqs);
            t_rise = $realtime;
            n++;
        end
        t_last = $realtime;
        period = (t_last - t_first) / n;
        duty = 100.0 * high / (t_last - t_first);
    endtask

    // the loop is locked and right: period, trim, codes
    task automatic check_locked(input string when, input int trim_ran);
        real period, duty;
        measure(period, duty);
        $display("CASE %s %s: band %0d A %0d trim %0d codes R1..F4 %0d %0d %0d %0d %0d %0d %0d %0d period %0.2f ps duty %0.2f%%",
                 name, when, band, a, $signed(ctrl.trim), codes[5:0], codes[11:6], codes[17:12], codes[23:18],
                 codes[29:24], codes[35:30], codes[41:36], codes[47:42], period, duty);
        if ($abs(period - t_force()) > 0.001 * t_force())
            fail($sformatf("%s: period %0.2f ps, want %0.2f", when, period, t_force()));
        if (trim_ran && $abs(duty - 50.0) > 0.5)
            fail($sformatf("%s: DQS duty %0.2f%% after trim", when, duty));
        if (!lock) fail($sformatf("%s: lock fell while measuring", when));
    endtask

    // the scale that puts the target at this band and code
    function automatic real scale_for(input int b, input int c_edge);
        real p_one, p_zero;
        line.scale = 1.0;
        p_one = line.period_ps(5'(b), 6'(c_edge));
        line.scale = 0.0;
        p_zero = line.period_ps(5'(b), 6'(c_edge));
        return (T_REF / nsel_start * (1.0 + period_off) - p_zero) / (p_one - p_zero);
    endfunction

    real took;
    int  n_next;

    initial begin
        void'($value$plusargs("case=%s", name));
        void'($value$plusargs("nsel=%d", nsel_start));
        void'($value$plusargs("scale=%f", scale));
        void'($value$plusargs("edge_band=%d", edge_band));
        void'($value$plusargs("edge_code=%d", edge_code));
        void'($value$plusargs("expect_range=%d", expect_range));
        void'($value$plusargs("a_lo=%d", a_lo));
        void'($value$plusargs("a_hi=%d", a_hi));
        void'($value$plusargs("lock_us=%f", lock_us));
        void'($value$plusargs("x_in_reset=%d", x_in_reset));
        void'($value$plusargs("changes=%s", changes));
        void'($value$plusargs("changes_after=%s", changes_after));
        void'($value$plusargs("small_step=%f", small_step));
        void'($value$plusargs("big_step=%f", big_step));
        void'($value$plusargs("drift=%f", drift));
        void'($value$plusargs("ovr=%d", ovr));
        void'($value$plusargs("warm=%d", warm));
        void'($value$plusargs("period_off=%f", period_off));
        void'($value$plusargs("free_ring=%d", free_ring));
        void'($value$plusargs("no_lock_cycles=%d", no_lock_cycles));
        void'($value$plusargs("stuck_early=%d", stuck_early));
        void'($value$plusargs("inj_cut=%d", inj_cut));
        void'($value$plusargs("inj_forced=%d", inj_forced));

        // the edge code is a whole edge's code; every edge the same
        if (edge_band >= 0) scale = scale_for(edge_band, edge_code / 8);
        line.scale = scale;
        $display("CASE %s: N %0d, scale %0.4f, fine %0.3f, periods from %0.1f ps (band 0, code 0) to %0.1f ps", name,
                 nsel_start, scale, LINE_FINE, line.period_ps(5'd0, 6'd0), line.period_ps(5'd31, 6'd63));

        // RESET
        x_inputs = x_in_reset != 0;
        repeat (5) @(posedge ref_clk);
        #1000.0;
        x_inputs = 1'b0;
        @(negedge ref_clk);
        rstn = 1'b1;

        // FIRST LOCK
        if (expect_range) begin
            wait_range(40.0);
            // another N may still be in reach
            expect_range = 0;
            armed = 1'b1;
            change_n(changes);
        end else if (ovr[2]) begin
            forced();
        end else if (no_lock_cycles > 0) begin
            repeat (no_lock_cycles) @(posedge ref_clk);
            $display("CASE %s no lock in %0d REF cycles; the rule without injection would have locked at REF cycle %0d (-1: never)",
                     name, no_lock_cycles, old_rule_at);
            if (old_rule_at < 0 || no_lock_cycles - old_rule_at < 400)
                fail("the run does not reach 400 REF cycles past the old rule's lock");
        end else if (stuck_early) begin
            stuck_detector();
        end else begin
            wait_lock(lock_us, took);
            if (took < 0) fail($sformatf("no lock within %0.1f us of reset", lock_us));
            else begin
                $display("CASE %s lock %0.2f us after reset, band %0d, A %0d", name, took, band, a);
                if (a < a_lo || a > a_hi) fail($sformatf("A %0d at lock, want %0d..%0d", a, a_lo, a_hi));
                armed = 1'b1;
                check_locked("first lock", !ovr[1]);
                if (ovr[1] && ctrl.trim != 0) fail("trim moved while held at 0");
                check_registers();
                if (inj_cut) injection_lost();
                else events();
            end
        end

        $display("CASE %s counts checked against the P0 edges %0d", name, counts_checked);
        $display("CASE %s failures = %0d", name, failures);
        $finish;
    end

    // STATUS, LIVE and the kept codes of the N in force, read through the register port
    task automatic check_registers();
        @(negedge ref_clk);
        addr = 4'h8;
        #1.0;
        if (rdata[0] !== lock || rdata[1] !== range_err) fail($sformatf("STATUS reads %h", rdata));
        addr = 4'h9;
        #1.0;
        if (rdata !== {2'd0, a, band}) fail($sformatf("LIVE reads %h, band %0d A %0d", rdata, band, a));
        addr = nsel ? 4'h5 : 4'h6;
        #1.0;
        if (!ovr[0] && (rdata[15] !== 1'b1 || rdata[4:0] !== band))
            fail($sformatf("KEPT%0d reads %h at lock, band %0d", nsel ? 8 : 6, rdata, band));
        addr = 4'h0;
    endtask

    // codes from the registers, loop open
    task automatic forced();
        repeat (200) @(posedge ref_clk);
        $display("CASE %s forced: band %0d A %0d trim %0d sel_en %b lock %b", name, band, a, $signed(ctrl.trim),
                 sel_en, lock);
        if (band != 5'd16 || a != 9'd252 || sel_en || lock) fail("forced codes: not the preset, or the loop ran");
    endtask

    task automatic wait_range(input real max_us);
        realtime t0;
        t0 = $realtime;
        while (!range_err && $realtime - t0 < max_us * 1.0e6) @(posedge ref_clk);
        if (!range_err) fail($sformatf("range_err not set within %0.1f us", max_us));
        else $display("CASE %s range_err %0.2f us after reset, band %0d, A %0d", name, ($realtime - t0) / 1.0e6,
                      band, a);
        repeat (200) @(posedge ref_clk);
        if (!range_err) fail("range_err fell");
    endtask

    // N changes, each to relock
    task automatic change_n(input string order);
        for (int k = 0; k < order.len(); k++) begin
            n_next = order[k] - "0";
            drop_ok = 1'b1;
            write_reg(4'h0, {14'd0, n_next == 8, 1'b1});
            repeat (4) @(posedge ref_clk);
            if (lock) fail($sformatf("lock held through the change to N %0d", n_next));
            wait_lock(40.0, took);
            drop_ok = 1'b0;
            if (took < 0) fail($sformatf("no relock within 40 us of the change to N %0d", n_next));
            else begin
                if (ctrl.bs_scanned)
                    $display("CASE %s relock at N %0d %0.2f us after the change, every band from the slow side",
                             name, n_next, took);
                else
                    $display("CASE %s relock at N %0d %0.2f us after the change, from the kept codes", name,
                             n_next, took);
                check_locked($sformatf("N %0d", n_next), 1);
            end
        end
    endtask

    // EARLY stuck at its vote from the first sign alternation on (stuck_early 1) or from the lock flag's rise
    // (2). From the alternation the flag must not rise: its run holds decisions of one sign. From the rise it
    // falls on the run of 1 LSB decisions within run_fast + the drop run + 8 REF cycles, and the fall is counted.
    task automatic stuck_detector();
        int onset, limit, n;
        if (stuck_early == 2) wait (lock === 1'b1);
        else wait (ctrl.locked === 1'b1);
        @(negedge ref_clk);
        stuck_vote = early_m;
        stuck = 1'b1;
        onset = cycles_run;
        // from the rise the flag's own run is over: the bound drops lock_cycles
        limit = (stuck_early == 2 ? 0 : int'(ctrl.lock_cycles)) + int'(ctrl.run_fast) + 8 * int'(ctrl.drop_run) + 8;
        drop_ok = 1'b1;
        if (stuck_early != 2) begin
            n = 0;
            while (!lock && n < limit + 100) begin @(posedge ref_clk); n++; end
            if (lock) fail($sformatf("lock rose %0d REF cycles after EARLY stuck at %b", cycles_run - onset,
                                     stuck_vote));
            else $display("CASE %s lock stayed low %0d REF cycles after EARLY stuck at %b, A %0d", name, n,
                          stuck_vote, a);
            return;
        end
        $display("CASE %s EARLY stuck at %b at the lock flag's rise", name, stuck_vote);
        while (lock && cycles_run - onset < limit + 100) @(posedge ref_clk);
        if (lock) fail($sformatf("lock held %0d REF cycles after EARLY stuck", cycles_run - onset));
        else begin
            $display("CASE %s lock fell %0d REF cycles after EARLY stuck (limit %0d), A %0d, drops %0d", name,
                     cycles_run - onset, limit, a, lock_drops);
            if (cycles_run - onset > limit) fail($sformatf("lock fell later than %0d REF cycles", limit));
            if (lock_drops == 0) fail("the fall was not counted");
        end
        repeat (100) @(posedge ref_clk);
        if (lock) fail("lock rose again with EARLY stuck");
    endtask

    // INJ low from here on, the ring still on frequency: lock falls within INJ_DROP + 3 REF cycles (INJ taken
    // on REF's falling edge, the run counted and the fall registered on rising ones), the fall counted, and it
    // does not rise again
    task automatic injection_lost();
        int n, limit;
        logic [7:0] drops0;
        limit = int'(ctrl.u_lock.INJ_DROP) + 3;
        drops0 = lock_drops;
        drop_ok = 1'b1;
        @(negedge ref_clk);
        inj_low = 1'b1;
        n = 0;
        while (lock && n < limit + 200) begin @(posedge ref_clk); n++; end
        if (lock) fail($sformatf("lock held %0d REF cycles without INJ", n));
        else begin
            $display("CASE %s lock fell %0d REF cycles after INJ was cut (limit %0d), drops %0d", name, n, limit,
                     lock_drops);
            if (n > limit) fail($sformatf("lock fell later than %0d REF cycles", limit));
            if (lock_drops == drops0) fail("the fall was not counted");
        end
        repeat (300) @(posedge ref_clk);
        if (lock) fail("lock rose again without INJ");
    endtask

    task automatic events();
        change_n(changes);

        // a small step: lock holds (R5)
        if (small_step != 0.0) begin
            line.scale = line.scale * (1.0 + small_step);
            repeat (300) @(posedge ref_clk);
            check_locked("after a small step", 0);
        end

        // a large step: windows missed, lock lost by count, then relock. While the ring is that far off, an
        // injected edge can come as early as the window opens, so pulses are not judged until the relock.
        if (big_step != 0.0) begin
            drop_ok = 1'b1;
            armed   = 1'b0;
            line.scale = line.scale * (1.0 + big_step);
            repeat (200) @(posedge ref_clk);
            if (drops_seen == 0) fail("lock held through the large step");
            wait_lock(20.0, took);
            drop_ok = 1'b0;
            armed = 1'b1;
            if (took < 0) fail("no relock after the large step");
            else check_locked("relock after the large step", 0);
        end

        // a drift to an end stop: one band on, A reloaded, relock
        if (drift != 0.0) begin : drifting
            logic [4:0] b0;
            realtime    t0;
            b0 = band;
            t0 = $realtime;
            drop_ok = 1'b1;
            while (band == b0 && $realtime - t0 < 50.0e6) begin
                @(posedge ref_clk);
                line.scale = line.scale * (1.0 + drift / 1.0e4);  // drift in % a microsecond
            end
            if (band == b0) fail("no band step within the run");
            else if (band != ((drift > 0.0) ? b0 + 5'd1 : b0 - 5'd1))
                fail($sformatf("end stop stepped band %0d to %0d, not one band %s", b0, band,
                               (drift > 0.0) ? "up" : "down"));
            wait_lock(20.0, took);
            drop_ok = 1'b0;
            if (took < 0) fail("no relock after the band step");
            else check_locked($sformatf("band %0d -> %0d", b0, band), 0);
        end

        change_n(changes_after);
    endtask

endmodule
