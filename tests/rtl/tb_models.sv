// tb_models: each block model against the equation or behaviour it stands for.

`timescale 1ps/1fs

module tb_models;

    int errors = 0, checks = 0;
    task automatic check(input logic ok, input string msg);
        checks++;
        if (ok !== 1'b1) begin
            errors++;
            $display("FAIL tb_models t=%0.3f ns: %s", $realtime / 1000.0, msg);
        end
    endtask

    // LINE: free-running period against period_ps, every code equal
    logic        en = 1'b0, sel = 1'b0;
    logic [4:0]  band = 5'd0;
    logic [47:0] codes = '0;
    logic        ina, inb, p0, p45, p90, p135, p180, p225, p270, p315;
    logic [3:0]  s;
    line_model #(.T_NS_R(80.0), .T_NS_F(90.0), .K_R(2000.0), .K_F(2300.0), .FINE(1.2)) line (
        .en(en), .refb(1'b1), .sel(sel), .band(band), .codes(codes), .ina(ina), .inb(inb), .s(s),
        .p0(p0), .p45(p45), .p90(p90), .p135(p135), .p180(p180), .p225(p225), .p270(p270), .p315(p315)
    );

    // DIVIDER on P0
    logic       nsel = 1'b1, rstb = 1'b0, q;
    logic [3:0] j;
    div_model div (.clk(p0), .nsel(nsel), .rstb(rstb), .q(q), .j(j));

    // DQS BUFFER AND DUTY COMPARATOR on a source of known duty
    logic src = 1'b0, ref_clk = 1'b0, dqs, dqsb, hi;
    real  src_high = 625.0, src_period = 1250.0;
    always #5000.0 ref_clk = !ref_clk;
    dqs_model #(.T_R(240.0), .T_F(260.0)) buffer (.in(src), .dqs(dqs), .dqsb(dqsb));
    duty_model #(.OFFSET(0.002)) comparator (.dqs(dqs), .clk(ref_clk), .hi(hi));
    logic src_on = 1'b0;
    always begin
        wait (src_on);
        src = 1'b1;
        #(src_high);
        src = 1'b0;
        #(src_period - src_high);
    end

    // DETECTOR on edges of its own
    logic pa = 1'b0, pb = 1'b0, psel = 1'b0, early;
    bbpd_model #(.OFFSET_PS(2.0), .APERTURE_PS(1.0)) detector (.ina(pa), .inb(pb), .sel(psel), .early(early));

    task automatic vote(input real b_lead, input logic want);
        psel = 1'b1;
        #100.0;
        if (b_lead > 0.0) begin pb = 1'b1; #(b_lead); pa = 1'b1; end
        else begin pa = 1'b1; #(-b_lead); pb = 1'b1; end
        #400.0;
        check(early === want, $sformatf("INB %0.1f ps ahead of INA: EARLY %b", b_lead, early));
        psel = 1'b0; pa = 1'b0; pb = 1'b0;
        #100.0;
    endtask

    realtime t0, t1, t_rise, high;
    real     want;
    int      n, q_rises;
    always @(posedge q) q_rises++;

    task automatic ring_period(input logic [4:0] b, input logic [5:0] c);
        band = b;
        codes = {8{c}};
        repeat (4) @(posedge p0);
        t0 = $realtime;
        repeat (16) @(posedge p0);
        want = line.period_ps(b, c);
        check($abs(($realtime - t0) / 16.0 - want) < 0.01,
              $sformatf("band %0d code %0d: period %0.3f ps, equation %0.3f ps", b, c, ($realtime - t0) / 16.0,
                        want));
    endtask

    task automatic dqs_duty(input real duty_in, input logic want_hi);
        src_high = duty_in * src_period;
        repeat (8) @(posedge ref_clk);  // two poles of 6.5 ns: settled to 0.1% within 60 ns
        // DQS's duty: the input's plus (T_F - T_R) / T
        @(posedge dqs) t_rise = $realtime;
        @(negedge dqs) high = $realtime - t_rise;
        check($abs(high / src_period - (duty_in + 20.0 / src_period)) < 1e-6,
              $sformatf("DQS high %0.2f ps for an input duty %0.4f", high, duty_in));
        @(posedge ref_clk);
        #1.0;
        check(hi === want_hi, $sformatf("comparator says %b at DQS duty %0.4f", hi, duty_in + 20.0 / src_period));
    endtask

    initial begin
        // ring: the equation at both ends of a band and in between
        #100.0 en = 1'b1;
        ring_period(5'd0, 6'd0);
        ring_period(5'd0, 6'd63);
        ring_period(5'd16, 6'd31);
        ring_period(5'd31, 6'd63);
        // taps: P90 follows P0 by two stages plus 2 delta / 4 of tap offset
        band = 5'd16; codes = {8{6'd31}};
        repeat (4) @(posedge p0);
        @(posedge p0) t0 = $realtime;
        @(posedge p90) t1 = $realtime;
        want = line.edge_ps(5'd16, 6'd31, 1'b1) * 2.0 + 2.0 * (30.0 + 30.0) / 8.0;
        check($abs((t1 - t0) - want) < 0.01, $sformatf("P90 - P0 %0.3f ps, want %0.3f", t1 - t0, want));

        // divider: ratio 8, then 6 taken at the terminal count
        repeat (3) @(posedge p0);
        rstb = 1'b1;
        repeat (4) @(posedge p0);
        q_rises = 0;
        repeat (80) @(posedge p0);
        check(q_rises == 10, $sformatf("N = 8: %0d Q pulses in 80 clocks", q_rises));
        nsel = 1'b0;
        repeat (10) @(posedge p0);
        q_rises = 0;
        repeat (60) @(posedge p0);
        check(q_rises == 10, $sformatf("N = 6: %0d Q pulses in 60 clocks", q_rises));

        // detector: INB early once it leads INA by more than the offset and half the aperture
        vote(5.0, 1'b1);
        vote(-5.0, 1'b0);
        vote(1.0, 1'b0);   // inside the 2 ps offset
        vote(3.0, 1'b1);

        // DQS buffer and comparator: 20 ps of fall delay more than rise moves the duty 1.6% at 1250 ps
        src_on = 1'b1;
        dqs_duty(0.500, 1'b1);   // 51.6%
        dqs_duty(0.4867, 1'b1);  // 50.27%: above the 0.2% offset
        dqs_duty(0.4815, 1'b0);  // 49.75%
        dqs_duty(0.470, 1'b0);

        if (errors == 0) $display("PASS tb_models (%0d checks)", checks);
        else $fatal(1, "FAIL tb_models: %0d failures", errors);
        $finish;
    end

endmodule
