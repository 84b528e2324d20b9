// tb_spread: Icarus bench of the registered round-robin spread. For every A in 0..504: each code is
// floor(A/8) or one more, the first (A mod 8) codes in the order R1 F1 R2 F2 R3 F3 R4 F4 hold the extra
// one, the codes lie within one LSB of each other and sum to A, and one step of A moves exactly one code
// by one LSB. The codes are registered: they hold between REF rising edges while the input changes, and
// all 48 bits change at one rising edge. Prints 'PASS tb_spread' or the failures.

`timescale 1ns/1ps

module tb_spread;

    logic        clk = 1'b0;
    logic [8:0]  a_nxt = 9'd0;
    logic [47:0] codes;

    // A loaded at every edge (tb_spread_steps: the steps)
    spread dut (.clk(clk), .a_lo(3'd0), .load(1'b1), .preset(a_nxt), .up(1'b0), .dn(1'b0), .zero(1'b0), .trim(6'sd0),
                .codes(codes));

    always #5 clk = ~clk;

    integer errors = 0;
    integer checks = 0;

    task automatic fail(input string msg);
        errors = errors + 1;
        $display("FAIL tb_spread t=%0t: %s", $time, msg);
    endtask

    function automatic integer code(input logic [47:0] c, input integer k);
        code = c[6*k +: 6];
    endfunction

    integer a, k, sum, mn, mx, want, ndiff, dk;
    logic [47:0] prev, held;
    time         t_change;
    time         t_edges[$];

    // Every change of the code bits: record its time (all 48 must change at a rising edge).
    always @(codes) t_edges.push_back($time);

    initial begin
        @(posedge clk); #1;
        prev = 'x;
        for (a = 0; a <= 504; a++) begin
            a_nxt = a[8:0];
            // registered: no change before the rising edge
            held = codes;
            #2;
            if (a > 0 && codes !== held) fail($sformatf("A=%0d: codes changed without a clock edge", a));
            @(posedge clk); #1;
            checks = checks + 1;
            sum = 0; mn = 99; mx = -1;
            for (k = 0; k < 8; k++) begin
                want = a / 8 + ((k < a % 8) ? 1 : 0);
                if (code(codes, k) !== want)
                    fail($sformatf("A=%0d: code %0d is %0d, want %0d", a, k, code(codes, k), want));
                sum = sum + code(codes, k);
                if (code(codes, k) < mn) mn = code(codes, k);
                if (code(codes, k) > mx) mx = code(codes, k);
            end
            if (sum != a) fail($sformatf("A=%0d: codes sum to %0d", a, sum));
            if (mx - mn > 1) fail($sformatf("A=%0d: codes part by %0d LSB", a, mx - mn));
            if (mx > 63) fail($sformatf("A=%0d: a code above 63", a));
            // one step of A: exactly one code moves, by +1
            if (a > 0) begin
                ndiff = 0;
                for (k = 0; k < 8; k++) begin
                    dk = code(codes, k) - code(prev, k);
                    if (dk != 0) ndiff = ndiff + 1;
                    if (dk != 0 && dk != 1) fail($sformatf("A=%0d: code %0d moved by %0d", a, k, dk));
                end
                if (ndiff != 1) fail($sformatf("A=%0d: %0d codes moved for one step", a, ndiff));
            end
            prev = codes;
        end
        if (code(codes, 0) != 63 || codes !== {8{6'd63}}) fail("A=504 is not all codes 63");

        // all bits on one edge: 0 -> 504 sets all 48 bits; the input changes mid-cycle, twice
        a_nxt = 9'd0; @(posedge clk); #3;
        if (codes !== 48'd0) fail("A=0 is not all codes 0");
        t_edges.delete();
        a_nxt = 9'd255; #1 a_nxt = 9'd504;
        @(posedge clk); t_change = $time; #4;
        if (t_edges.size() != 1 || t_edges[0] != t_change)
            fail($sformatf("0 -> 504: codes changed %0d times, not once at the rising edge", t_edges.size()));
        if (codes !== {8{6'd63}}) fail("A=504 is not all codes 63");

        if (errors == 0) $display("PASS tb_spread (%0d values of A)", checks);
        else $fatal(1, "FAIL tb_spread: %0d failures", errors);
        $finish;
    end

endmodule
