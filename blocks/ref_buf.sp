* ref_buf: inverting reference input buffer, REF -> REFB. A replica of a dcell's output stage (its Schmitt core
* and parallel inverter, the same devices), so REFB's edges have FB's slope; line loads REFB as it loads FB
* (a mux_front input plus one tap buffer).
.subckt ref_buf REF REFB VDD VSS
* same sizes and devices as dcell XM13..XM18, XMIN, XMIP, the N stack lvt (see dcell for the reasons)
XM13 x    REF  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14 REFB REF  x   VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM18 VDD  REFB x   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM16 y    REF  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 REFB REF  y   VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 VSS  REFB y   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN REFB REF  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIP REFB REF  VDD VDD sky130_fd_pr__pfet_01v8 W=5.2 L=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
.ends ref_buf
