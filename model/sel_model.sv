// sel_model: the select window round the divider's N-th edge, with the injection permit.

`timescale 1ps/1fs

module sel_model #(
    parameter real T_OPEN  = 180.0,  // P0's fall to SEL's rise (ps): REF's INA edge must come after it
    parameter real T_CLOSE = 120.0   // the later of INA's and INB's rise to SEL's fall (ps)
) (
    input  logic q,      // divider: count N-1
    input  logic p0,
    input  logic ref_in, // REF before ref_buf: the permit
    input  logic ina,
    input  logic inb,
    input  logic en,     // low: SEL held low (free run)
    input  logic refb,   // REF after ref_buf: INJ's capture edge is its fall
    output logic sel,
    output logic inj     // SEL at REFB's last falling edge
);

    logic permit = 1'b0;
    initial sel = 1'b0;
    initial inj = 1'b0;

    always @(negedge refb) inj <= sel;

    always @(negedge p0) begin
        if ((^{q, ref_in, en}) === 1'bx) $error("sel_model: Q, REF or EN unknown at P0's fall");
        // a window opens only if REF was still low when P0 fell (no short first cycle)
        permit = en && q && !ref_in;
        if (permit) begin
            #(T_OPEN);
            // SEL moves only while both inputs sit low, before the edge
            if (en && !ina && !inb) sel = 1'b1;
        end
    end

    always @(ina or inb or en)
        if (!en) sel = 1'b0;
        else if (sel && ina && inb) begin
            #(T_CLOSE);
            sel = 1'b0;
        end

endmodule
