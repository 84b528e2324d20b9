// tb_spread_steps: Icarus bench of the spread's steps, accum and spread together under random votes.
// At every REF edge the codes must equal the trimmed spread of the A that accum's a_nxt announced, whether A
// was loaded, stepped, held, clamped or wrapped; presets lean to both ends and above 504. Prints
// 'PASS tb_spread_steps' or the failures.

`timescale 1ns/1ps

module tb_spread_steps;

    logic clk = 1'b0, rstn = 1'b0, load = 1'b0, en = 1'b0, early = 1'b0;
    logic [8:0]  preset = 9'd252, a, a_nxt;
    logic [3:0]  pfrac = 4'd0, frac;
    logic [5:0]  run_fast = 6'd4;
    logic signed [5:0] trim = 6'sd0;
    logic        a_load, a_up, a_dn, a_zero, gear_fast, step_big, locked, end_stop;
    logic [47:0] codes, want;

    accum acc (.clk(clk), .rstn(rstn), .preset(preset), .preset_frac(pfrac), .load(load), .run_fast(run_fast),
               .en(en), .early(early), .a(a), .frac(frac), .a_nxt(a_nxt), .load_nxt(a_load), .up_nxt(a_up),
               .dn_nxt(a_dn), .zero_nxt(a_zero), .gear_fast(gear_fast), .step_big(step_big), .locked(locked),
               .end_stop(end_stop));
    spread dut (.clk(clk), .a_lo(a[2:0]), .load(a_load), .preset(preset), .up(a_up), .dn(a_dn), .zero(a_zero),
                .trim(trim), .codes(codes));

    always #5 clk = ~clk;

    // the reference: the load path of the same module
    always @(posedge clk) want <= dut.trim_of(dut.spread_of(a_nxt), trim);

    integer errors = 0, checks = 0;
    integer seed = 7;

    function automatic logic [8:0] pick();
        int r = $urandom_range(0, 9);
        return (r < 3) ? 9'($urandom_range(0, 3)) : (r < 6) ? 9'($urandom_range(500, 511)) : 9'($urandom_range(0, 511));
    endfunction

    initial begin
        void'($urandom(seed));
        repeat (3) @(posedge clk);
        for (int i = 0; i < 100000; i++) begin
            @(posedge clk); #1;
            if (i > 2) begin
                checks = checks + 1;
                if (codes !== want) begin
                    errors = errors + 1;
                    if (errors < 5) $display("FAIL tb_spread_steps t=%0t: A %0d frac %0d codes %h want %h", $time, a, frac,
                                             codes, want);
                end
            end
            rstn     = $urandom_range(0, 999) != 0;
            load     = $urandom_range(0, 49) == 0;
            en       = $urandom_range(0, 9) != 0;
            if ($urandom_range(0, 29) == 0) preset = pick();
            pfrac    = 4'($urandom_range(0, 15));
            run_fast = 6'($urandom_range(0, 8));
            if ($urandom_range(0, 19) == 0) trim = 6'($urandom_range(0, 63));
            // the vote before or after the falling edge
            #2 early = 1'($urandom_range(0, 1));
            if ($urandom_range(0, 3) == 0) #5 early = 1'($urandom_range(0, 1));
        end
        if (errors == 0) $display("PASS tb_spread_steps (%0d edges)", checks);
        else $fatal(1, "FAIL tb_spread_steps: %0d failures", errors);
        $finish;
    end

endmodule
