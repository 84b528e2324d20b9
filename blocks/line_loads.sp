* line_loads: the MOS capacitors of the line that belong to no stage
.subckt line_loads T C VBN VBPF VDD VSS
* ---- dummy tap's output loads: gate area of about 10 fF each, the standard tap load that every real tap
*      output carries in mdll_core ----
XLT VSS T VSS VSS sky130_fd_pr__nfet_01v8 W=1.1 L=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
XLC VSS C VSS VSS sky130_fd_pr__nfet_01v8 W=1.1 L=1 ad=0.319 as=0.319 pd=2.78 ps=2.78
* ---- bias line decoupling, about 100 fF each: holds VBN and VBPF against the stages' edge kicks along the
*      line; small beside VBPF's 504 unit gates, so bias_beta's settling barely moves ----
XDN VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
XDP VDD VBPF VDD VDD sky130_fd_pr__pfet_01v8 W=3.5 L=3.5 ad=1.015 as=1.015 pd=7.58 ps=7.58
.ends line_loads
