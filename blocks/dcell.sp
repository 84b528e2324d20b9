* dcell: switched-current-mirror programmable delay cell, non-inverting, separate 6-bit rising and falling codes
* A current-starved input inverter (node v1) followed by a Schmitt output stage (OUT).
* IN rises: v1 is discharged through the input switch XSN by the mirror device XN (3 units of the local diode
*   XDR, which carries the band current plus the R-code fine current); v1 crosses the output stage's threshold
*   and OUT rises. IN falls: v1 is charged through XSP by XP (3 units of XDPF: band plus F-code fine
*   current); OUT falls.
* Fine legs: binary-weighted PMOS unit sources on VBPF (m = 2^k, identical units), each switched by an NMOS on its
* code bit into the diode; bit 1 = leg on = more current = shorter delay. KF scales the band share of both edges.
* Speed (measured at tt and ss by a scratch 4-stage ring deck with ideal bias, mirrors forced on and band sweeps):
*  - the input switches are drain-side (between v1 and the mirror drains), as in the previous cell: a source-switched
*    version with the same devices was 2-3x slower (mirror drains and the idle source node load v1);
*  - mirror devices at twice minimum length and low overdrive stay in saturation over the whole v1 ramp: against
*    L = 0.15 devices of the same ratio the fine range of band 31 doubled at tt (102 -> 204 ps);
*  - the output stage is the 6-transistor Schmitt of the seed, kept small, with a plain inverter in parallel: the
*    full-size 6T alone doubles the non-starved delay (its middle node must slew before the output moves), the
*    parallel inverter sets the speed and the 6T core keeps a small hysteresis (about 60 mV at tt).
* Fine range at tt with 1250 ps at band 16, mid code: >= 211 ps in bands 0, 16 and 31; at ss (same u) >= 189 ps.
.subckt dcell IN OUT R0 R1 R2 R3 R4 R5 F0 F1 F2 F3 F4 F5 VBN VBPF VDD VSS KF=1
* ---- input switches: carry the edge current (about 120 uA at band 16, mid code) with a small drop; wider ones
*      load the previous stage, narrower ones limit the current (measured: 1.5/3 and 2/4 alike, 0.6/1.2 lost
*      half the range); XSN lvt, like the Schmitt's N stack: with junction areas the regular devices ran
*      band 31 at ss above 1250 ps (delay-cell note, 'Speed at ss') ----
XSN  v1  IN  sn  VSS sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
XSP  v1  IN  sp  VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* ---- output mirror devices: 3 units each (ratio 3 to the local diodes; 1250 ps at band 16, mid code needs a unit
*      bias u near 4.8 uA at tt; ratio 2 with u near 9 uA measured 20 ps less fine range in band 31 at tt but 45 ps
*      less at ss, and 1.6x the static current); L = 0.3 (twice minimum): output resistance, flicker; W 3 / 6 for
*      low overdrive (W 1 / 2 at L 0.3 leaves saturation early in the ramp and lost 2/3 of the fine range) ----
XN   sn  vnr VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.3 m=3 mult=3 ad=0.87 as=0.87 pd=6.58 ps=6.58
XP   sp  vpf VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.3 m=3 mult=3 ad=1.74 as=1.74 pd=12.58 ps=12.58
* ---- local band reference: VBN (bias_beta's unit diode, W=1 L=0.5) sinks the band unit current ----
XNPB vpb VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDPB vpb vpb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 m=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* ---- pull-down diode vnr (1 unit of XN): band copy (x KF) + R fine legs ----
XDR  vnr vnr VSS VSS sky130_fd_pr__nfet_01v8 W=3 L=0.3 m=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPBR vnr vpb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 m={KF} mult={KF} ad=0.58 as=0.58 pd=4.58 ps=4.58
* fine units: L = 1 (gate area on VBPF: 504 unit gates of the four cells load bias_beta's fine reference, so
* its settling time is set by their area; L = 2 measured a 160 ns drift of the ring after start-up)
XLR0 lr0 VBPF VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLR1 lr1 VBPF VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLR2 lr2 VBPF VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLR3 lr3 VBPF VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLR4 lr4 VBPF VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLR5 lr5 VBPF VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* leg switches: minimum size, scaled with the leg so each leg sees the same drop
XWR0 vnr R0 lr0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWR1 vnr R1 lr1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWR2 vnr R2 lr2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWR3 vnr R3 lr3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWR4 vnr R4 lr4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWR5 vnr R5 lr5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- pull-up diode vpf (1 unit of XP): band copy (x KF) + F fine legs through the NMOS mirror vnf ----
XDPF vpf vpf VDD VDD sky130_fd_pr__pfet_01v8 W=6 L=0.3 m=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
XNBF vpf VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m={KF} mult={KF} ad=0.29 as=0.29 pd=2.58 ps=2.58
XNMF vpf vnf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNF vnf vnf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 m=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XLF0 lf0 VBPF VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLF1 lf1 VBPF VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLF2 lf2 VBPF VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLF3 lf3 VBPF VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLF4 lf4 VBPF VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLF5 lf5 VBPF VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWF0 vnf F0 lf0 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWF1 vnf F1 lf1 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=2 mult=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWF2 vnf F2 lf2 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=4 mult=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWF3 vnf F3 lf3 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=8 mult=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWF4 vnf F4 lf4 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=16 mult=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWF5 vnf F5 lf5 VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 m=32 mult=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- diode decoupling (25 um2 MOS caps, ~200 fF): hold vnr/vpf against the edge kick and filter the skew of
*      the code bits (review R9) ----
XCNR VSS vnr VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCPF VDD vpf VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* ---- Schmitt output stage v1 -> OUT ----
* 6T Schmitt core at minimum size (stacks N 0.42 / P 1, feedback 0.42): provides the hysteresis; the N stack
* lvt for speed; the feedback device XM18 stays regular (not tried as lvt)
XM13 x   v1  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM14 OUT v1  x   VSS sky130_fd_pr__nfet_01v8_lvt W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM18 VDD OUT x   VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XM16 y   v1  VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM15 OUT v1  y   VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM17 VSS OUT y   VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* parallel inverter: drives the next stage's switches (1.5 + 3 um), its tap and the wire; P/N 2.6 puts
* t_R - t_F between tt (+1 to +4 ps) and ss (-2 to -5 ps) in the ring deck; on the line with the lvt stack, at the
* N = 8 lock point, -7 to +4 ps at tt, -12 to -16 at ss, +1 to +16 at ff (line_codes, 2026-12-22; open, R6).
* N stays regular: as lvt it gained 52 ps of period at ss but lowered the threshold, and t_R - t_F at ff rose
* from about 17 to 55 ps a stage (ring runs, band 6)
XMIN OUT v1  VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIP OUT v1  VDD VDD sky130_fd_pr__pfet_01v8 W=5.2 L=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
.ends dcell
