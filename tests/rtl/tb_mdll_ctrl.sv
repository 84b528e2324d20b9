// tb_mdll_ctrl: Icarus bench of the start-up sequence, decisions, lock flag and the d_cosim wrapper's
// index map, through mdll_cosim (din and dout decoded here with the indices of the wrapper's
// specification, and compared with mdll_ctrl's own ports).
// Checks: reset state and pass-throughs; bias_en on the second REF rising edge after rstn's release;
// div_rstb and sel_en together on the REF rising edge SETTLE = 20 cycles later; the first decision
// DEC_DELAY = 3 REF cycles after that; EARLY taken at REF's falling edge and the codes changing with A on the next
// rising edge (latency half a REF cycle, budget 2); lock 32 REF cycles after the first alternation;
// lock held through 100 same-sign decisions (gear raised, design review R5); lock falling after 96 same-sign
// 1 LSB decisions, counted; held low through the end stop; relock; no lock without INJ; asynchronous reset.
// Prints 'PASS tb_mdll_ctrl' or the failures.

`timescale 1ns/1ps

module tb_mdll_ctrl;

    localparam int SETTLE = 20;
    localparam int DEC_DELAY = 3;

    // inputs, packed into din by the wrapper's index map
    logic       ref_clk = 1'b0;
    logic       early = 1'b0;
    logic       rstn = 1'b0;
    logic       nsel_in = 1'b1;
    logic [4:0] preset_band = 5'd21;
    logic [8:0] preset_a = 9'd123;
    logic [4:0] warm = 5'd0;         // [0] warm start, [4:1] its fraction
    logic       inj = 1'b1;
    logic       div_q;
    logic [3:0] div_j;
    wire [30:0] din;
    assign din[0]    = ref_clk;
    assign din[1]    = early;
    assign din[2]    = rstn;
    assign din[3]    = nsel_in;
    assign din[8:4]  = preset_band;
    assign din[17:9] = preset_a;
    assign din[18]    = div_q;
    assign din[22:19] = div_j;
    assign din[24:23] = '0;          // duty comparator and trim_run tied low, as in the loop deck
    assign din[29:25] = warm;
    assign din[30]    = inj;


    wire [72:64] dout_hi;
    wire [63:32] dout_mid;
    wire [31:0]  dout_lo;
    wire [72:0]  dout = {dout_hi, dout_mid, dout_lo};

    mdll_cosim dut (.din(din), .dout_hi(dout_hi), .dout_mid(dout_mid), .dout_lo(dout_lo));

    // ideal injected ring: eight P0 rises a REF cycle, the first 0.3 ns after REF's rise, so every count is 256
    logic p0 = 1'b0;
    initial begin
        #5.3;
        forever #0.625 p0 = ~p0;
    end
    div_model u_div (.clk(p0), .nsel(1'b1), .rstb(dout[55]), .q(div_q), .j(div_j));

    // outputs decoded by the index map
    wire [4:0] band      = dout[4:0];
    wire       nsel      = dout[53];
    wire       sel_en    = dout[54];
    wire       div_rstb  = dout[55];
    wire       bias_en   = dout[56];
    wire       lock      = dout[57];
    wire       gear_fast = dout[58];
    wire       end_stop  = dout[59];
    wire [8:0] a         = dout[68:60];
    wire [3:0] frac      = dout[72:69];
    function automatic integer code(input integer k);  // k = 0:R1 1:F1 2:R2 3:F2 4:R3 5:F3 6:R4 7:F4
        code = 0;
        for (int j = 0; j < 6; j++) code = code + (dout[5 + 6*k + j] << j);
    endfunction
    wire [7:0] lock_drops = dut.u_ctrl.lock_drops;

    always #5 ref_clk = ~ref_clk;  // rising edges at 5 + 10 n ns, falling at 10 n ns

    integer errors = 0;
    integer checks = 0;
    task automatic fail(input string msg);
        errors = errors + 1;
        $display("FAIL tb_mdll_ctrl t=%0t: %s", $time, msg);
    endtask
    task automatic check(input logic ok, input string msg);
        checks = checks + 1;
        if (ok !== 1'b1) fail(msg);
    endtask

    // REF rising edges counted from 0
    integer n_edge = 0;
    always @(posedge ref_clk) n_edge <= n_edge + 1;

    // wait for the next REF rising edge, return 100 ps after it
    task automatic rise();
        @(posedge ref_clk);
        #0.1;
    endtask

    // the codes equal the spread of A, and the wrapper's outputs equal mdll_ctrl's ports
    task automatic check_codes_and_map(input string when);
        integer k;
        logic ok;
        ok = 1'b1;
        for (k = 0; k < 8; k++)
            if (code(k) != a / 8 + ((k < a % 8) ? 1 : 0)) ok = 1'b0;
        check(ok, {when, ": codes are not the spread of A"});
        check(band === dut.u_ctrl.band && dout[52:5] === dut.u_ctrl.codes && nsel === dut.u_ctrl.nsel &&
              sel_en === dut.u_ctrl.sel_en && div_rstb === dut.u_ctrl.div_rstb &&
              bias_en === dut.u_ctrl.bias_en && lock === dut.u_ctrl.lock &&
              gear_fast === dut.u_ctrl.gear_fast && end_stop === dut.u_ctrl.end_stop &&
              a === dut.u_ctrl.a && frac === dut.u_ctrl.frac, {when, ": dout index map"});
        check(dut.u_ctrl.preset_a === preset_a && dut.u_ctrl.preset_band === preset_band &&
              dut.u_ctrl.nsel_in === nsel_in && dut.u_ctrl.early === early &&
              dut.u_ctrl.rstn === rstn && dut.u_ctrl.ref_clk === ref_clk, {when, ": din index map"});
    endtask

    integer e0, d0, i, x, y, a_before, drops0;
    real    t0;

    initial begin
        // ---- reset state ----
        repeat (3) rise();
        check(bias_en === 0 && div_rstb === 0 && sel_en === 0 && lock === 0 && end_stop === 0,
              "reset: bias_en, div_rstb, sel_en, lock not all 0");
        check(a === 9'd123 && frac === 4'd0, "reset: A is not the preset");
        check(band === 5'd21 && nsel === 1'b1, "reset: band or nsel");
        check_codes_and_map("reset");
        nsel_in = 1'b0; preset_band = 5'd7; #1;
        check(nsel === 1'b0 && band === 5'd7, "nsel and band do not follow nsel_in and preset_band");
        nsel_in = 1'b1; preset_band = 5'd21;
        preset_a = 9'd130; rise();
        check(a === 9'd130, "reset: A does not follow the preset");
        check_codes_and_map("reset, new preset");

        // ---- release mid-cycle; bias_en on the second REF rising edge after it ----
        @(negedge ref_clk); #2.3;
        rstn = 1'b1;
        rise(); check(bias_en === 0, "bias_en rose on the first REF edge after the release");
        rise(); check(bias_en === 1, "bias_en not 1 on the second REF edge after the release");
        e0 = n_edge;
        // ---- SETTLE cycles, then div_rstb and sel_en together on a rising edge ----
        for (i = 1; i <= SETTLE + DEC_DELAY + 2; i++) begin
            @(posedge ref_clk);
            #0.001;
            // sampled 1 ps after the edge: changed on the edge itself (zero-delay logic), not later
            check(div_rstb === (i >= SETTLE) && sel_en === (i >= SETTLE),
                  $sformatf("E0+%0d: div_rstb=%b sel_en=%b", i, div_rstb, sel_en));
            check(bias_en === 1, "bias_en fell");
            // the first decision (EARLY = 0: +1 LSB) on E0 + SETTLE + DEC_DELAY
            check(a === ((i >= SETTLE + DEC_DELAY) ? 9'd130 + (i - SETTLE - DEC_DELAY + 1) : 9'd130),
                  $sformatf("E0+%0d: A=%0d (first decision due on E0+%0d)", i, a, SETTLE + DEC_DELAY));
            #4;  // mid-cycle: no change on the falling edge either
            @(negedge ref_clk); #0.001;
            check(div_rstb === (i >= SETTLE) && sel_en === (i >= SETTLE),
                  "div_rstb or sel_en moved on a falling edge");
            check_codes_and_map($sformatf("E0+%0d", i));
        end
        // now just after the falling edge of cycle E0+SETTLE+DEC_DELAY+2; A = 133, acquire gear

        // ---- EARLY is taken at REF's falling edge; codes follow A on the next rising edge ----
        // EARLY set 1 ns after a falling edge: the next rising edge still decides on the old vote
        #1 early = 1'b1;
        a_before = a;
        @(posedge ref_clk); #0.001;
        check(a === a_before + 1 && frac === 0, "vote changed after the falling edge was taken early");
        @(negedge ref_clk); #0.001;
        check(a === a_before + 1, "A moved on a falling edge");
        @(posedge ref_clk); #0.001;
        d0 = n_edge;  // edge of the first alternation (1/16 down)
        check(a === a_before && frac === 4'd15, $sformatf("first alternation: A=%0d frac=%0d", a, frac));
        // codes on the same edge as A: half a REF cycle after the sample
        check_codes_and_map("first alternation");
        // ---- lock 32 REF cycles after the first alternation (dither meanwhile) ----
        for (i = 1; i <= 40; i++) begin
            early = i % 2;          // set just after the rising edge: taken on the next falling edge
            @(posedge ref_clk); #0.001;
            check(lock === (i >= 32), $sformatf("D0+%0d: lock=%b (due on D0+32)", i, lock));
            check(gear_fast === 0, "gear raised during a dither");
        end
        // ---- R5: 100 same-sign decisions raise the gear; lock holds ----
        drops0 = lock_drops;
        for (i = 1; i <= 100; i++) begin
            early = 1'b1;
            @(posedge ref_clk); #0.001;
            check(lock === 1, $sformatf("lock fell during a long run, decision %0d", i));
            check(gear_fast === (i >= 32), $sformatf("run decision %0d: gear_fast=%b", i, gear_fast));
            check(end_stop === 0, "end stop in mid range");
        end
        check(lock_drops === drops0 && lock_drops === 0, "lock drops counted without an end stop");
        // ---- the run goes on: lock falls after 96 same-sign 1 LSB decisions, counted ----
        // decisions 33 on step 1 LSB; the 97th of them (run decision 129) is one too many, lock falls on the next
        for (i = 101; i <= 130; i++) begin
            @(posedge ref_clk); #0.001;
            check(lock === (i < 130), $sformatf("run decision %0d: lock=%b (due to fall on 130)", i, lock));
        end
        check(lock_drops === 1, $sformatf("stuck run: lock_drops=%0d, want 1", lock_drops));
        // ---- run down into the bottom clamp: lock stays low, the end stop is not a second drop ----
        x = -1;
        for (i = 0; i < 200 && x < 0; i++) begin
            @(posedge ref_clk); #0.001;
            if (end_stop === 1) x = n_edge;
            check(lock === 0, "lock rose again during a stuck run");
        end
        check(x >= 0 && a === 0 && frac === 0, "no end stop at the bottom clamp");
        @(posedge ref_clk); #0.001;
        check(lock === 0, "lock rose at the end stop");
        check(lock_drops === 1, $sformatf("lock_drops=%0d, want 1", lock_drops));
        repeat (10) begin
            @(posedge ref_clk); #0.001;
            check(lock === 0 && end_stop === 1, "pinned at 0: lock must stay 0, end_stop 1");
        end
        check(lock_drops === 1, "lock_drops counts falls, not end stops");
        // ---- relock: alternation, then 32 REF cycles ----
        @(negedge ref_clk); #1 early = 1'b0;   // taken on this... next falling edge; decided after
        @(posedge ref_clk); #0.001;            // still a down decision (vote taken before the change)
        check(end_stop === 1, "decision before the alternation is an end stop");
        y = -1;
        @(posedge ref_clk); #0.001;
        y = n_edge;
        check(a === 0 && frac === 1 && end_stop === 0, "alternation at the bottom: 1/16 up");
        for (i = 1; i <= 36; i++) begin
            early = i % 2 ? 1'b1 : 1'b0;
            @(posedge ref_clk); #0.001;
            check(lock === (i >= 32), $sformatf("relock Y+%0d: lock=%b (due on Y+32)", i, lock));
        end
        // ---- INJ low for one REF cycle: lock holds, but a new rise needs 32 injected cycles ----
        @(negedge ref_clk); #1 inj = 1'b0;
        @(negedge ref_clk); #1 inj = 1'b1;
        for (i = 1; i <= 8; i++) begin
            early = i % 2 ? 1'b1 : 1'b0;
            @(posedge ref_clk); #0.001;
            check(lock === 1, "lock fell on one REF cycle without INJ");
        end
        // ---- asynchronous reset mid-cycle ----
        #2.2 rstn = 1'b0;
        #0.001;
        check(bias_en === 0 && div_rstb === 0 && sel_en === 0 && lock === 0,
              "asynchronous reset did not clear bias_en, div_rstb, sel_en, lock at once");
        check(lock_drops === 0, "reset did not clear lock_drops");
        rise();
        check(a === 9'd130 && frac === 0, "reset: A not back at the preset on the next REF edge");
        check_codes_and_map("second reset");

        // ---- warm start: the preset's fraction, SEL and the divider on E0 + 2, then the normal pull-in ----
        warm = {4'd5, 1'b1};
        early = 1'b0;
        rise(); rise();
        check(a === 9'd130 && frac === 4'd5, "warm reset: A or fraction");
        @(negedge ref_clk); #2.3;
        rstn = 1'b1;
        rise(); rise();
        check(bias_en === 1, "warm: bias_en not 1 on the second REF edge after the release");
        // three up decisions from E0 + 2 + DEC_DELAY on, the first alternation on the fourth, then a dither
        x = 2 + DEC_DELAY;
        for (i = 1; i <= x + 40; i++) begin
            early = (i >= x + 3) && ((i - x) % 2 == 1);
            @(posedge ref_clk); #0.001;
            check(div_rstb === (i >= 2) && sel_en === (i >= 2),
                  $sformatf("warm E0+%0d: div_rstb=%b sel_en=%b", i, div_rstb, sel_en));
            check(gear_fast === (i < x + 3), $sformatf("warm E0+%0d: gear_fast=%b (locked gear from E0+%0d)", i,
                                                       gear_fast, x + 3));
            if (i < x) check(a === 9'd130 && frac === 4'd5, $sformatf("warm E0+%0d: A or fraction moved", i));
            if (i >= x && i < x + 3)
                check(a === 9'(131 + i - x) && frac === 4'd5, $sformatf("warm E0+%0d: not 1 LSB up", i));
            if (i == x + 3) check(a === 9'd133 && frac === 4'd4, "warm: the alternation not 1/16 down");
            if (i == x + 4) check(a === 9'd133 && frac === 4'd5, "warm: not 1/16 up after the alternation");
            check(lock === (i >= x + 35), $sformatf("warm E0+%0d: lock=%b (due on E0+%0d, 32 after the alternation)",
                                                    i, lock, x + 35));
        end
        warm = 5'd0;

        if (errors == 0) $display("PASS tb_mdll_ctrl (%0d checks)", checks);
        else $fatal(1, "FAIL tb_mdll_ctrl: %0d failures", errors);
        $finish;
    end

endmodule
