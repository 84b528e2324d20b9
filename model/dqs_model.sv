// dqs_model: the tapered DQS buffer into its load, rising and falling delays apart.

`timescale 1ps/1fs

module dqs_model #(
    parameter real T_R = 250.0,  // P90's rise to DQS's rise (ps)
    parameter real T_F = 250.0   // P90's fall to DQS's fall (ps); (T_F - T_R) / T is the added duty
) (
    input  logic in,   // the 90-degree tap
    output logic dqs,
    output logic dqsb
);

    initial begin dqs = 1'b0; dqsb = 1'b1; end
    always @(in) begin
        if ((^in) === 1'bx) $error("dqs_model: input unknown");
        dqs  <= #(in ? T_R : T_F) in;
        dqsb <= #(in ? T_R : T_F) !in;
    end

endmodule
