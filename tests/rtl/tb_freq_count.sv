// tb_freq_count: the cycle count against the divider model's clock edges, over ring periods and both N.

`timescale 1ps/1fs

module tb_freq_count #(
    parameter real Q_LATE = 500.0  // the wrap counters move this long after the Johnson bits (decode and flop)
);

    logic       ref_clk = 1'b0;
    logic       ring = 1'b0;
    logic       rstn = 1'b1;
    logic       div_rstb = 1'b1;
    logic       start = 1'b0;
    logic       nsel = 1'b1;
    logic       q;
    logic [3:0] j;
    logic       busy, done;
    logic [9:0] cycles;
    real        period = 1250.0;

    always #5000.0 ref_clk = !ref_clk;
    always begin
        #(period / 2.0) ring = !ring;
    end

    div_model #(.T_CQ(400.0), .T_MIN(400.0)) div (.clk(ring), .nsel(nsel), .rstb(div_rstb), .q(q), .j(j));
    logic q_late = 1'b0;
    always @(q) q_late <= #(Q_LATE) q;
    freq_count dut (
        .clk(ref_clk), .rstn(rstn), .ring_rstn(rstn && div_rstb), .start(start), .nsel(nsel), .div_q(q_late),
        .div_state(j), .busy(busy), .done(done), .cycles(cycles)
    );

    // ring edges before each REF edge
    int rises = 0, edges = 0;
    int rises_at[0:63];
    always @(posedge ring) rises++;
    always @(posedge ref_clk) begin
        rises_at[edges % 64] = rises;
        edges++;
    end

    int errors = 0, checks = 0;
    int want;

    initial begin
        #1.0 {rstn, div_rstb} = 2'b00;  // an edge, as the reset synchroniser gives at power-up
        repeat (3) @(posedge ref_clk);
        rstn = 1'b1;
        for (int n8 = 1; n8 >= 0; n8--) begin
            nsel = n8[0];
            for (period = 760.0; period < 2400.0; period += 37.3) begin
                // the divider restarts with each modulus and period, as after a search step
                @(negedge ref_clk) div_rstb = 1'b0;
                repeat (2) @(negedge ref_clk);
                div_rstb = 1'b1;
                repeat (3) begin
                    repeat (4) @(negedge ref_clk);
                    start = 1'b1;
                    @(negedge ref_clk);
                    start = 1'b0;
                    @(posedge done);
                    #1.0;
                    // the window's samples: 34 and 2 REF edges before the one that raised done
                    want = rises_at[(edges - 3) % 64] - rises_at[(edges - 35) % 64];
                    checks++;
                    if (int'(cycles) - want > 1 || want - int'(cycles) > 1) begin
                        errors++;
                        $display("FAIL tb_freq_count: N %0d, period %0.1f ps: counted %0d, ring rose %0d times",
                                 nsel ? 8 : 6, period, cycles, want);
                    end
                end
            end
        end
        if (errors == 0) $display("PASS tb_freq_count (%0d windows)", checks);
        else $fatal(1, "FAIL tb_freq_count: %0d failures", errors);
        $finish;
    end

endmodule
