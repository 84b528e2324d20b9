// vcd_dump: the logic bench's mdll_ctrl into a VCD, the flow's power workload.

`timescale 1ps/1fs

module vcd_dump;
    string path;
    initial
        if ($value$plusargs("vcd=%s", path)) begin
            $dumpfile(path);
            $dumpvars(0, logic_tb.ctrl);
        end
endmodule
