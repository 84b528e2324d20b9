* dqs_buf: tapered CMOS buffer from the 90 degree tap into the 0.5 pF DQS load; OUTB = OUT's complement for duty_cmp
* OUT: four inverters S1..S4 (non-inverting), total widths 4.3 : 8.9 : 19.9 : 90 um; S4 drives 0.5 pF with 10-90%
* edges under 150 ps at ss and sf (the kit's sf has the slow pfet), which sets its size and most of the power.
* Duty: OUT's rising edge is made by S1 pull-down, S2 pull-up, S3 pull-down, S4 pull-up, the falling edge by the
* other four. An nfet/pfet strength or temperature shift leaves the duty alone when the pull-down and pull-up
* delay contents match, t1 + t3 = t2 + t4: S1 (small, into S2) and S3 (fan-out about 4.5 into S4) are slow
* stages, S2 a fast one. P/N ratios then set each stage's rise = fall at tt.
* OUTB: from node A (S1's output, already OUT's complement) through V2 and V3, not from OUT: an inverter on
* OUT's 100-140 ps edges turns its threshold spread into 2% of duty error at sf. By the same rule V2 (long L)
* is the slow stage, t_V2 = t1 + t_V3, so OUTB's duty stays 1 - OUT's over the corners. OUTB drives only
* duty_cmp's RC input (a few fF); V2 adds about 1 fF to node A.
* Widths were set by simulating all five corners together at 800 MHz (IN from a tap_buf, OUT into 0.5 pF,
* OUTB into 4 fF); benches/blocks/dqs_buf_tb.sp prints duty in and out, edges, OUTB's duty error and power.
* With the junction areas per finger (dqs_buf_tb, tt and ss): distortion +0.03 and -0.13% (from +0.06 and -0.11%),
* 10-90% edges 102/106 ps and 125/143 ps (rise/fall; 3 to 4 ps slower), 1.98 mW at tt.
* Devices: S2, S3, S4 are m parallel fingers; every finger carries the project's junction areas (ad = as = 0.29*W,
* pd = ps = 2*W + 0.58), as a single device does. Fingers stay under 6 um: the kit's nfet bin for 5-7 um total
* width with nf > 1 fails parameter checks, hence m rather than nf.
.subckt dqs_buf IN OUT OUTB VDD VSS
* ---- S1: the only load on the tap (about 6 fF); slow stage of the t1 + t3 = t2 + t4 balance ----
XN1 A IN VSS VSS sky130_fd_pr__nfet_01v8 W=1.24 L=0.15 ad=0.3596 as=0.3596 pd=3.06 ps=3.06
XP1 A IN VDD VDD sky130_fd_pr__pfet_01v8 W=3.08 L=0.15 ad=0.8932 as=0.8932 pd=6.74 ps=6.74
* ---- S2: fast stage (fan-out about 2.2 into S3); 2 fingers ----
XN2 B A VSS VSS sky130_fd_pr__nfet_01v8 W=1.59 L=0.15 m=2 mult=2 ad=0.4611 as=0.4611 pd=3.76 ps=3.76
XP2 B A VDD VDD sky130_fd_pr__pfet_01v8 W=2.85 L=0.15 m=2 mult=2 ad=0.8265 as=0.8265 pd=6.28 ps=6.28
* ---- S3: slow stage (fan-out about 4.5 into S4); P/N 2.6 for equal rise and fall of C; 4 fingers ----
XN3 C B VSS VSS sky130_fd_pr__nfet_01v8 W=1.37 L=0.15 m=4 mult=4 ad=0.3973 as=0.3973 pd=3.32 ps=3.32
XP3 C B VDD VDD sky130_fd_pr__pfet_01v8 W=3.61 L=0.15 m=4 mult=4 ad=1.0469 as=1.0469 pd=7.8 ps=7.8
* ---- S4: output stage into 0.5 pF; P 69 um for the rise time at sf and ss, N 20.9 um for the fall time at ss; 12 fingers ----
XN4 OUT C VSS VSS sky130_fd_pr__nfet_01v8 W=1.74 L=0.15 m=12 mult=12 ad=0.5046 as=0.5046 pd=4.06 ps=4.06
XP4 OUT C VDD VDD sky130_fd_pr__pfet_01v8 W=5.75 L=0.15 m=12 mult=12 ad=1.6675 as=1.6675 pd=12.08 ps=12.08
* ---- OUTB path, V2: slow stage (minimum N, L 0.22) so that t_V2 = t1 + t_V3 ----
XN5 V A VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.22 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XP5 V A VDD VDD sky130_fd_pr__pfet_01v8 W=0.73 L=0.22 ad=0.2117 as=0.2117 pd=2.04 ps=2.04
* ---- OUTB path, V3: drives duty_cmp's RC input; N 1.02 / P 0.8 trimmed for OUTB duty = 1 - OUT duty at sf and fs ----
XN6 OUTB V VSS VSS sky130_fd_pr__nfet_01v8 W=1.02 L=0.15 ad=0.2958 as=0.2958 pd=2.62 ps=2.62
XP6 OUTB V VDD VDD sky130_fd_pr__pfet_01v8 W=0.8 L=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
.ends dqs_buf
