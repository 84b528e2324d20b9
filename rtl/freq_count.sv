// freq_count: ring cycles over 32 REF cycles from the divider's Gray-coded cycle count, read at both ends.

`timescale 1ns/1ps

module freq_count #(
    parameter int WINDOW = 32  // REF cycles a count
) (
    input  logic       clk,       // REF
    input  logic       rstn,
    input  logic       start,     // (re)starts a window; a window in flight is dropped
    input  logic [9:0] div_gray,  // ring cycles counted by the divider, Gray code, ring domain
    output logic       busy,
    output logic       done,      // one REF cycle, with cycles valid
    output logic [9:0] cycles     // ring cycles in the last window
);

    // SYNCHRONISER
    // Gray code: a sample taken while the count moves is the old or the new value, never another.
    logic [9:0] gray_m, gray_s;
    always_ff @(posedge clk or negedge rstn)
        if (!rstn) {gray_s, gray_m} <= '0;
        else       {gray_s, gray_m} <= {gray_m, div_gray};

    function automatic logic [9:0] bin_of(input logic [9:0] g);
        logic [9:0] b;
        b[9] = g[9];
        for (int k = 8; k >= 0; k--) b[k] = b[k+1] ^ g[k];
        return b;
    endfunction

    // WINDOW
    logic [9:0] first;
    logic [5:0] left;  // REF cycles to the window's end
    always_ff @(posedge clk or negedge rstn)
        if (!rstn) begin
            busy   <= 1'b0;
            done   <= 1'b0;
            left   <= '0;
            first  <= '0;
            cycles <= '0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy  <= 1'b1;
                left  <= 6'(WINDOW - 1);
                first <= bin_of(gray_s);
            end else if (busy) begin
                if (left == 6'd0) begin
                    busy   <= 1'b0;
                    done   <= 1'b1;
                    cycles <= bin_of(gray_s) - first;  // modulo 1024
                end else begin
                    left <= left - 6'd1;
                end
            end
        end

endmodule
