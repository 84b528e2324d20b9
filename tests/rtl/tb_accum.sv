// tb_accum: Icarus bench of the accumulator: preset, enable, the acquire gear, the first alternation,
// the 32-same-sign rule, end stops and the clamps (directed cases with the values written out), then a
// long random run against a reference model of the same rules. Prints 'PASS tb_accum' or the failures.

`timescale 1ns/1ps

module tb_accum;

    logic       clk = 1'b0;
    logic       rstn = 1'b0;
    logic [8:0] preset = 9'd300;
    logic       en = 1'b0;
    logic       early = 1'b0;
    logic [8:0] a, a_nxt;
    logic [3:0] frac;
    logic       gear_fast, locked, end_stop;

    accum dut (.clk(clk), .rstn(rstn), .preset(preset), .preset_frac(4'd0), .load(1'b0),
               .run_fast(6'd32), .en(en), .early(early), .a(a), .frac(frac),
               .a_nxt(a_nxt), .gear_fast(gear_fast), .locked(locked), .end_stop(end_stop));

    always #5 clk = ~clk;  // REF, 100 MHz: rising edges at 5, 15, ... ns; falling at 10, 20, ...

    integer errors = 0;
    integer checks = 0;

    task automatic fail(input string msg);
        errors = errors + 1;
        $display("FAIL tb_accum t=%0t: %s", $time, msg);
    endtask

    // value in 1/16 LSB
    function automatic integer val();
        val = 16 * a + frac;
    endfunction

    // One REF cycle with the given EARLY vote: EARLY is set after the rising edge, captured on the
    // falling edge, decided on the next rising edge; returns just after that rising edge.
    task automatic cycle(input logic e);
        early = e;
        @(posedge clk);
        #1;
    endtask

    task automatic expect_state(input integer v, input logic fast, input logic lk, input logic es,
                                input string what);
        checks = checks + 1;
        if (val() !== v || gear_fast !== fast || locked !== lk || end_stop !== es)
            fail($sformatf({"%s: got A=%0d frac=%0d (v=%0d) fast=%b locked=%b end_stop=%b, ",
                            "want v=%0d (A=%0d frac=%0d) fast=%b locked=%b end_stop=%b"},
                           what, a, frac, val(), gear_fast, locked, end_stop,
                           v, v / 16, v % 16, fast, lk, es));
    endtask

    task automatic do_reset(input integer p);
        rstn = 1'b0;
        en = 1'b0;
        preset = p[8:0];
        @(posedge clk);
        #1;
        expect_state(16 * p, 1'b1, 1'b0, 1'b0, $sformatf("reset to preset %0d", p));
        if (a_nxt !== p[8:0]) fail("a_nxt is not the preset in reset");
        rstn = 1'b1;
    endtask

    // ---------------- reference model for the random run ----------------
    integer m_v, m_run;
    logic   m_have, m_prev, m_locked, m_es, m_eq;

    task automatic model_reset(input integer p);
        m_v = 16 * p; m_run = 0; m_have = 0; m_prev = 0; m_locked = 0; m_es = 0;
    endtask

    task automatic model_step(input logic e_q, input logic enable);
        integer step, vu;
        logic   alt_m;
        m_es = 0;
        if (enable) begin
            alt_m = m_have && (e_q != m_prev);
            if (alt_m) step = 1;
            else if (!m_locked) step = 16;
            else if (m_run >= 32) step = 16;
            else step = 1;
            vu = e_q ? m_v - step : m_v + step;
            if (vu < 0) begin m_v = 0; m_es = 1; end
            else if (vu > 8064) begin m_v = 8064; m_es = 1; end
            else m_v = vu;
            if (!m_have || alt_m) m_run = 1;
            else if (m_run < 32) m_run = m_run + 1;
            if (alt_m) m_locked = 1;
            m_have = 1;
            m_prev = e_q;
        end
    endtask

    integer i, k, v0, seed, n_fast, n_es, n_alt;
    logic   e_prev;

    initial begin
        // ---- preset and enable ----
        do_reset(300);
        for (i = 0; i < 5; i++) cycle(i % 2);
        expect_state(16 * 300, 1'b1, 1'b0, 1'b0, "disabled: A holds, no decision");
        preset = 9'd17;
        cycle(1'b0);
        expect_state(16 * 300, 1'b1, 1'b0, 1'b0, "preset is read only in reset");

        // ---- acquire: 1 LSB a decision ----
        en = 1'b1;
        for (i = 1; i <= 10; i++) begin
            cycle(1'b0);
            expect_state(16 * (300 + i), 1'b1, 1'b0, 1'b0, $sformatf("acquire up, decision %0d", i));
        end
        // ---- first alternation: taken at 1/16, locked gear from here ----
        cycle(1'b1);
        expect_state(16 * 310 - 1, 1'b0, 1'b1, 1'b0, "first alternation steps 1/16 LSB");
        // ---- 32 same-sign decisions in the locked gear raise the gear ----
        for (i = 2; i <= 32; i++) begin
            cycle(1'b1);
            expect_state(16 * 310 - i, (i == 32), 1'b1, 1'b0, $sformatf("locked run, decision %0d", i));
        end
        cycle(1'b1);
        expect_state(16 * 308 - 16, 1'b1, 1'b1, 1'b0, "33rd same-sign decision steps 1 LSB");
        cycle(1'b1);
        expect_state(16 * 306, 1'b1, 1'b1, 1'b0, "34th same-sign decision steps 1 LSB");
        // ---- the alternation lowers the gear again and starts a new run ----
        cycle(1'b0);
        expect_state(16 * 306 + 1, 1'b0, 1'b1, 1'b0, "alternation after a fast run steps 1/16");
        // ---- a dither never raises the gear; 31 same-sign then an alternation does not either ----
        for (i = 0; i < 40; i++) begin
            cycle(i % 2);
            if (gear_fast !== 1'b0) fail("gear raised during a dither");
        end
        v0 = val();
        for (i = 1; i <= 31; i++) cycle(1'b0);
        expect_state(v0 + 31, 1'b0, 1'b1, 1'b0, "31 same-sign decisions stay at 1/16");
        cycle(1'b1);
        expect_state(v0 + 30, 1'b0, 1'b1, 1'b0, "alternation after 31");
        for (i = 1; i <= 31; i++) cycle(1'b1);
        expect_state(v0 - 1, 1'b1, 1'b1, 1'b0, "new run counted from the alternation: 32, gear raised");
        cycle(1'b1);
        expect_state(v0 - 17, 1'b1, 1'b1, 1'b0, "33rd of the new run steps 1 LSB");

        // ---- bottom end stop in the acquire gear ----
        do_reset(2);
        en = 1'b1;
        cycle(1'b1); expect_state(16, 1'b1, 1'b0, 1'b0, "acquire down to 1");
        cycle(1'b1); expect_state(0, 1'b1, 1'b0, 1'b0, "acquire down to 0: reaches the clamp, no end stop");
        cycle(1'b1); expect_state(0, 1'b1, 1'b0, 1'b1, "pushes against the bottom clamp: end stop");
        cycle(1'b1); expect_state(0, 1'b1, 1'b0, 1'b1, "end stop again");
        en = 1'b0;
        cycle(1'b1); expect_state(0, 1'b1, 1'b0, 1'b0, "no decision, no end stop");
        en = 1'b1;
        // ---- bottom clamp in the locked gear ----
        cycle(1'b0); expect_state(1, 1'b0, 1'b1, 1'b0, "alternation at the bottom: 1/16 up");
        cycle(1'b1); expect_state(0, 1'b0, 1'b1, 1'b0, "1/16 down to 0.0");
        cycle(1'b1); expect_state(0, 1'b0, 1'b1, 1'b1, "locked gear pushes against 0: end stop");
        cycle(1'b0);
        for (i = 2; i <= 40; i++) cycle(1'b0);     // 32 at 1/16, then 8 at 1 LSB
        expect_state(32 + 8 * 16, 1'b1, 1'b1, 1'b0, "fast run up from 0");
        cycle(1'b1); expect_state(32 + 8 * 16 - 1, 1'b0, 1'b1, 1'b0, "alternation");
        // the raised gear at the bottom clamp
        do_reset(0);
        en = 1'b1;
        cycle(1'b1); expect_state(0, 1'b1, 1'b0, 1'b1, "acquire at 0 pushes down: end stop");
        cycle(1'b0); expect_state(1, 1'b0, 1'b1, 1'b0, "alternation: 1/16 up");
        for (i = 2; i <= 32; i++) cycle(1'b0);
        expect_state(32, 1'b1, 1'b1, 1'b0, "32 same-sign at 1/16");
        cycle(1'b0); expect_state(48, 1'b1, 1'b1, 1'b0, "then 1 LSB");
        cycle(1'b1); expect_state(47, 1'b0, 1'b1, 1'b0, "alternation");
        for (i = 2; i <= 32; i++) cycle(1'b1);
        expect_state(16, 1'b1, 1'b1, 1'b0, "32 down at 1/16");
        cycle(1'b1); expect_state(0, 1'b1, 1'b1, 1'b0, "1 LSB down to exactly 0: no end stop");
        cycle(1'b1); expect_state(0, 1'b1, 1'b1, 1'b1, "fast gear at 0: end stop");
        // overshoot: 13 (0.8125 LSB) with the gear raised; one 1 LSB step down clamps to 0: end stop
        cycle(1'b0);                               // 1, alternation
        for (i = 2; i <= 32; i++) cycle(1'b0);     // 32
        cycle(1'b0);                               // 48, gear raised
        cycle(1'b1);                               // 47, alternation
        for (i = 2; i <= 4; i++) cycle(1'b1);      // 44
        cycle(1'b0);                               // 45, alternation
        cycle(1'b1);                               // 44, alternation
        for (i = 2; i <= 32; i++) cycle(1'b1);     // 13, 32 same-sign
        expect_state(13, 1'b1, 1'b1, 1'b0, "0.8125 LSB with the gear raised");
        cycle(1'b1); expect_state(0, 1'b1, 1'b1, 1'b1, "1 LSB step past 0 clamps: end stop");
        // ---- top clamp: the whole value stays at 504.0 ----
        do_reset(502);
        en = 1'b1;
        cycle(1'b0); expect_state(16 * 503, 1'b1, 1'b0, 1'b0, "acquire up to 503");
        cycle(1'b0); expect_state(16 * 504, 1'b1, 1'b0, 1'b0, "acquire up to 504: no end stop");
        cycle(1'b0); expect_state(16 * 504, 1'b1, 1'b0, 1'b1, "pushes against 504.0: end stop");
        if (frac !== 4'd0) fail("fraction not 0 at the top clamp");
        cycle(1'b1); expect_state(16 * 504 - 1, 1'b0, 1'b1, 1'b0, "alternation at the top");
        cycle(1'b0); expect_state(16 * 504, 1'b0, 1'b1, 1'b0, "1/16 up to 504.0 exactly");
        cycle(1'b0); expect_state(16 * 504, 1'b0, 1'b1, 1'b1, "locked gear pushes against 504.0");
        for (i = 3; i <= 40; i++) cycle(1'b0);
        expect_state(16 * 504, 1'b1, 1'b1, 1'b1, "fast gear pinned at 504.0");
        // overshoot: 8052 (503.25) with the gear raised; one 1 LSB step clamps to 504.0: end stop
        cycle(1'b1);                               // 8063, alternation
        for (i = 2; i <= 32; i++) cycle(1'b1);     // 8032
        cycle(1'b0);                               // 8033, alternation
        cycle(1'b1);                               // 8032, alternation
        for (i = 2; i <= 13; i++) cycle(1'b1);     // 8020
        cycle(1'b0);                               // 8021, alternation
        for (i = 2; i <= 32; i++) cycle(1'b0);     // 8052, 32 same-sign
        expect_state(8052, 1'b1, 1'b1, 1'b0, "503.25 with the gear raised");
        cycle(1'b0); expect_state(8064, 1'b1, 1'b1, 1'b1, "1 LSB step past 504.0 clamps: end stop");

        // ---- random run against the reference model ----
        seed = 7;
        n_fast = 0; n_es = 0; n_alt = 0;
        for (k = 0; k < 6; k++) begin
            do_reset((k * 97 + 13) % 505);
            model_reset((k * 97 + 13) % 505);
            e_prev = 0;
            for (i = 0; i < 4000; i++) begin
                en = ($random(seed) & 15) != 0;
                // long runs and dithers: keep the last vote with probability 15/16 or 1/2
                if (((k % 2) ? ($random(seed) & 15) : ($random(seed) & 1)) == 0) early = ~e_prev;
                else early = e_prev;
                e_prev = early;
                @(negedge clk); m_eq = early;
                @(posedge clk);
                model_step(m_eq, en);
                #1;
                checks = checks + 1;
                if (val() !== m_v || end_stop !== m_es || locked !== m_locked ||
                    gear_fast !== (!m_locked || m_run >= 32)) begin
                    fail($sformatf({"random k=%0d i=%0d: v=%0d es=%b lk=%b fast=%b, ",
                                    "model v=%0d es=%b lk=%b run=%0d"},
                                   k, i, val(), end_stop, locked, gear_fast, m_v, m_es, m_locked, m_run));
                    i = 4000; k = 6;
                end
                if (gear_fast && m_locked) n_fast = n_fast + 1;
                if (m_es) n_es = n_es + 1;
            end
        end
        $display("tb_accum: random run: %0d cycles in the raised gear, %0d end stops", n_fast, n_es);
        if (n_fast == 0 || n_es == 0) fail("random run did not reach the raised gear and the clamps");

        // ---- a_nxt: the value A takes at the next edge ----
        do_reset(250);
        en = 1'b1;
        for (i = 0; i < 200; i++) begin
            early = ($random(seed) & 3) == 0 ? ~early : early;
            @(negedge clk);
            #1 v0 = a_nxt;
            @(posedge clk);
            #1;
            if (a !== v0[8:0]) fail($sformatf("a_nxt %0d before the edge, A %0d after", v0, a));
        end

        if (errors == 0) $display("PASS tb_accum (%0d checks)", checks);
        else $fatal(1, "FAIL tb_accum: %0d failures", errors);
        $finish;
    end

endmodule
