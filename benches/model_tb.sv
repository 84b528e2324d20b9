// model_tb: the block models closed around mdll_ctrl, driven through one run of a bench scenario.

`timescale 1ps/1fs

module model_tb;

    // fitted parameters of the corner, written by the bench into the run's folder
    `include "fit_params.svh"

    // SCENARIO (plusargs)
    //   +scen=lock    reset, preset band 16 and A = 252, search, trim, lock flag
    //   +scen=mode    lock at N = 8, change to 6, relock, change back, relock
    //   +scen=sine    lock, then a sinusoidal disturbance of the line's starved delay (+f_hz, +amp); the line's
    //                 random jitter is the parameter RJ_PS of the build
    //   +scen=step    lock with the trim held at 0, then +step_ps in the detector's reference input
    //   +warm=1       start warm from +warm_band, +warm_a and +warm_frac with the transistor loop's straps (no
    //                 search, trim held at 0, no count), as the loop bench starts its logic
    //   +p0_log=1     P0's rising edges in the report
    string scen = "lock";
    int    nsel_strap = 1;
    int    seed = 1;
    real   t_end_us = 4.0;       // after the disturbance or step
    real   lock_limit_us = 40.0; // longest wait for the lock flag
    real   f_hz = 1.0e6;
    real   amp = 0.0;        // disturbance: fraction of the starved delay
    real   step_ps = 50.0;
    real   ref_jit_ps = 0.0; // rms of REF's edges
    real   t_wait_us = 2.0;  // after the lock flag, before the disturbance or step
    int    trim_hold = 0;
    int    warm = 0;
    int    warm_band = 16;
    int    warm_a = 252;
    int    warm_frac = 0;
    logic [4:0] preset_band = 5'd16;
    logic [8:0] preset_a = 9'd252;
    logic [4:0] strap_warm = 5'd0;

    // REF
    logic ref_clk = 1'b0;
    logic refb;
    int   ref_seed;
    initial begin
        ref_seed = seed + 1000;
        forever begin
            #(5000.0 + ref_jit_ps * $dist_normal(ref_seed, 0, 1000) / 1000.0) ref_clk = 1'b1;
            #(5000.0) ref_clk = 1'b0;
        end
    end
    assign #(REFBUF_PS) refb = !ref_clk;

    // LOGIC
    logic        rstn, early, duty_hi, inj, div_q;
    logic [3:0]  div_state;
    logic        wr_en = 1'b0;
    logic [3:0]  addr = 4'h0;
    logic [15:0] wdata = 16'h0000, rdata;
    logic [4:0]  band;
    logic [47:0] codes;
    logic        nsel, bias_en, div_rstb, sel_en, lock, range_err, gear_fast, end_stop;
    logic [8:0]  a;
    logic [3:0]  frac;
    logic [7:0]  lock_drops;
    logic [3:0]  strap_ovr;

    mdll_ctrl u_ctrl (
        .ref_clk(ref_clk), .early(early), .duty_hi(duty_hi), .inj(inj), .div_q(div_q), .div_state(div_state),
        .rstn(rstn), .strap_run(1'b1), .strap_ovr(strap_ovr), .nsel_in(nsel_strap[0]), .preset_band(preset_band),
        .preset_a(preset_a), .strap_warm(strap_warm), .wr_en(wr_en), .addr(addr), .wdata(wdata), .rdata(rdata),
        .band(band), .codes(codes), .nsel(nsel), .bias_en(bias_en), .div_rstb(div_rstb), .sel_en(sel_en),
        .lock(lock), .range_err(range_err), .a(a), .frac(frac), .gear_fast(gear_fast), .end_stop(end_stop),
        .lock_drops(lock_drops)
    );

    // BLOCKS
    logic       ina, inb, ina_pd, sel, q, dqs, dqsb;
    logic [3:0] s;
    logic       p0, p45, p90, p135, p180, p225, p270, p315;

    line_model #(
        .T_NS_R(T_NS_R), .T_NS_F(T_NS_F), .K_R(K_R), .K_F(K_F), .FINE(FINE), .FINE_EXP(FINE_EXP),
        .FINE_EXP31(FINE_EXP31), .C0(C0),
        .DELTA_R(DELTA_R), .DELTA_F(DELTA_F), .TAP_PS(TAP_PS), .Q1_R(Q1_R), .Q1_F(Q1_F), .RJ_PS(RJ_PS),
        .SEED(LINE_SEED), .INJ_N(INJ_N), .INJ_EXCESS_A(INJ_EXCESS_A),
        .INJ_EXCESS_K0(INJ_EXCESS_K0), .INJ_EXCESS_K1(INJ_EXCESS_K1), .INJ_EXCESS_K2(INJ_EXCESS_K2),
        .INJ_EXCESS_K3(INJ_EXCESS_K3), .INJ_EXCESS_K4(INJ_EXCESS_K4), .INJ_EXCESS_K5(INJ_EXCESS_K5),
        .INJ_EXCESS_K6(INJ_EXCESS_K6), .INJ_EXCESS_K7(INJ_EXCESS_K7),
        .INJ_SLOPE_K0(INJ_SLOPE_K0), .INJ_SLOPE_K1(INJ_SLOPE_K1), .INJ_SLOPE_K2(INJ_SLOPE_K2),
        .INJ_SLOPE_K3(INJ_SLOPE_K3), .INJ_SLOPE_K4(INJ_SLOPE_K4), .INJ_SLOPE_K5(INJ_SLOPE_K5),
        .INJ_SLOPE_K6(INJ_SLOPE_K6), .INJ_SLOPE_K7(INJ_SLOPE_K7)
    ) u_line (
        .en(bias_en), .refb(refb), .sel(sel), .band(band), .codes(codes), .ina(ina), .inb(inb), .s(s),
        .p0(p0), .p45(p45), .p90(p90), .p135(p135), .p180(p180), .p225(p225), .p270(p270), .p315(p315)
    );
    div_model #(.T_CQ(DIV_TCQ_PS)) u_div (.clk(p0), .nsel(nsel), .rstb(div_rstb), .q(q), .j(div_state));
    assign div_q = q;
    sel_model #(.T_OPEN(SEL_OPEN_PS), .T_CLOSE(SEL_CLOSE_PS)) u_sel (
        .q(q), .p0(p0), .ref_in(ref_clk), .ina(ina), .inb(inb), .en(sel_en), .refb(refb), .sel(sel), .inj(inj)
    );
    real pd_delay = 0.0;
    initial ina_pd = 1'b0;  // INA rests low until REF's first edge
    always @(ina) ina_pd <= #(pd_delay) ina;
    bbpd_model #(.OFFSET_PS(PD_OFFSET_PS), .APERTURE_PS(PD_APERTURE_PS), .SEED(3)) u_pd (
        .ina(ina_pd), .inb(inb), .sel(sel), .early(early)
    );
    dqs_model #(.T_R(DQS_TR_PS), .T_F(DQS_TF_PS)) u_dqs (.in(p90), .dqs(dqs), .dqsb(dqsb));
    duty_model #(.TAU_PS(DUTY_TAU_PS), .OFFSET(DUTY_OFFSET)) u_duty (.dqs(dqs), .clk(ref_clk), .hi(duty_hi));

    // REPORT: one line a REF cycle and one an event, read by the bench
    always @(posedge ref_clk)
        if (rstn)
            $display("R %0.1f %0d %0d %0d %0d %0d %0d %0d %0.2f", $realtime, band, a, frac, lock, nsel, range_err,
                     $signed(u_ctrl.trim), u_pd.t_b - u_pd.t_a);
    always @(lock) $display("L %0.1f %0d", $realtime, lock);
    int p0_log = 0;
    initial void'($value$plusargs("p0_log=%d", p0_log));
    always @(posedge p0) if (p0_log && rstn) $display("P %0.1f", $realtime);

    // PULSE MONITOR: high or low times under 40% of the period in force
    logic watch = 1'b0;
    int   glitches = 0;
    realtime last [0:8];
    logic [8:0] outs;
    assign outs = {dqs, p315, p270, p225, p180, p135, p90, p45, p0};
    initial for (int k = 0; k < 9; k++) last[k] = 0.0;
    genvar g;
    for (g = 0; g < 9; g++) begin : mon
        always @(outs[g]) begin
            if (watch && last[g] > 0.0 && $realtime - last[g] < 0.4 * 10000.0 / (nsel ? 8.0 : 6.0)) begin
                glitches++;
                $display("G %0.1f %0d %0.1f", $realtime, g, $realtime - last[g]);
            end
            last[g] = $realtime;
        end
    end

    // REGISTER WRITE on the next REF rising edge
    task automatic write_reg(input logic [3:0] ad, input logic [15:0] d);
        @(negedge ref_clk);
        addr = ad; wdata = d; wr_en = 1'b1;
        @(negedge ref_clk);
        wr_en = 1'b0;
    endtask

    task automatic wait_lock(input real limit_us, output int ok);
        realtime t0;
        t0 = $realtime;
        ok = 0;
        while (!ok && $realtime - t0 < limit_us * 1.0e6) begin
            @(posedge ref_clk);
            if (lock) ok = 1;
            if (range_err) break;
        end
    endtask

    // disturbance of the starved delay
    real phase0 = 0.0;
    realtime t_dist = -1.0;
    always #(100.0) if (t_dist >= 0.0)
        u_line.scale = 1.0 + amp * $sin(2.0 * 3.14159265358979 * f_hz * ($realtime - t_dist) * 1.0e-12);

    int ok;
    initial begin
        rstn = 1'b0;
        void'($value$plusargs("scen=%s", scen));
        void'($value$plusargs("nsel=%d", nsel_strap));
        void'($value$plusargs("seed=%d", seed));
        void'($value$plusargs("t_end_us=%f", t_end_us));
        void'($value$plusargs("lock_limit_us=%f", lock_limit_us));
        void'($value$plusargs("f_hz=%f", f_hz));
        void'($value$plusargs("amp=%f", amp));
        void'($value$plusargs("step_ps=%f", step_ps));
        void'($value$plusargs("ref_jit_ps=%f", ref_jit_ps));
        void'($value$plusargs("t_wait_us=%f", t_wait_us));
        void'($value$plusargs("trim_hold=%d", trim_hold));
        void'($value$plusargs("warm=%d", warm));
        void'($value$plusargs("warm_band=%d", warm_band));
        void'($value$plusargs("warm_a=%d", warm_a));
        void'($value$plusargs("warm_frac=%d", warm_frac));
        strap_ovr = trim_hold ? 4'b0010 : 4'b0000;
        if (warm) begin
            preset_band = 5'(warm_band);
            preset_a = 9'(warm_a);
            strap_warm = {4'(warm_frac), 1'b1};
            strap_ovr = 4'b1011;
        end
        #(20000.0) rstn = 1'b1;
        wait_lock(lock_limit_us, ok);
        $display("S lock %0d %0.1f", ok, $realtime);
        if (ok && scen == "mode") begin
            #(t_wait_us * 1.0e6);
            watch = 1'b1;
            $display("S change 6 %0.1f", $realtime);
            write_reg(4'h0, 16'h0001);
            @(posedge ref_clk); @(posedge ref_clk);
            wait_lock(lock_limit_us, ok);
            $display("S relock 6 %0d %0.1f", ok, $realtime);
            #(t_wait_us * 1.0e6);
            $display("S change 8 %0.1f", $realtime);
            write_reg(4'h0, 16'h0003);
            @(posedge ref_clk); @(posedge ref_clk);
            wait_lock(lock_limit_us, ok);
            $display("S relock 8 %0d %0.1f", ok, $realtime);
            #(t_wait_us * 1.0e6);
            watch = 1'b0;
            $display("S glitches %0d", glitches);
        end else if (ok && scen == "sine") begin
            #(t_wait_us * 1.0e6);
            t_dist = $realtime;
            $display("S sine %0.1f", $realtime);
            #(t_end_us * 1.0e6);
        end else if (ok && scen == "step") begin
            #(t_wait_us * 1.0e6);
            @(negedge ref_clk);
            pd_delay = step_ps;
            $display("S step %0.1f", $realtime);
            #(t_end_us * 1.0e6);
        end
        $display("S end %0.1f", $realtime);
        $finish;
    end

endmodule
