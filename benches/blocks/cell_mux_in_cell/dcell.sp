* dcell: switched-current-mirror programmable delay cell, non-inverting, separate 6-bit rising and falling codes,
* two input branches (the injection multiplexer inside the cell)
* SA high: branch A drives v1; SB high: branch B. Stage 1: A = INA, B = INB, SA = SEL, SB = SELB. Stages 2-4:
* B = previous stage, SB high, SA and A low (dummy branch off).
* B (or A) rises: v1 falls through XN (3 units of diode vnr: VBP band unit + R fine legs); OUT rises.
* B falls: v1 rises through XP (3 units of diode vpf: VBN band unit + F fine legs); OUT falls.
* Departures (delay-cell note, ring at ss): input switches at the mirror drains, not sources; output stage a
* plain inverter, not the Schmitt.
.subckt dcell A B SA SB OUT R0 R1 R2 R3 R4 R5 F0 F1 F2 F3 F4 F5 VBN VBP VBPF VDD VSS
* ---- branches: input device on v1 (least drain there), select device stacked at the mirror side; the PMOS
*      select of a branch is gated by the other branch's select line. lvt pull-downs for speed at ss ----
XINA v1  A   na  VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNA na  SA  sn  VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XINB v1  B   nb  VSS sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSNB nb  SB  sn  VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* PMOS selects 3.5: sp's charge shared into v1 sets t_R - t_F (4: +21 / -1 ps at codes 0 / 63, 2: -19 / -37)
XIPA v1  A   pa  VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPA pa  SB  sp  VDD sky130_fd_pr__pfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
XIPB v1  B   pb  VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSPB pb  SA  sp  VDD sky130_fd_pr__pfet_01v8 W=3.5 L=0.15 ad=1.015 as=1.015 pd=7.58 ps=7.58
* ---- edge mirrors: output 3 units of the local diode; narrow, so sn and sp share less charge into v1 (W 3 / 6:
*      band 0 at 2310 ps against 2799 ps, ring at ss: less starved range) ----
XN   sn  vnr VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 m=3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XP   sp  vpf VDD VDD sky130_fd_pr__pfet_01v8 W=2.75 L=0.3 m=3 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
* ---- rising edge: diode vnr, band unit from VBP (one mirror from bias_beta), R legs ----
XDR  vnr vnr VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.3 ad=0.435 as=0.435 pd=3.58 ps=3.58
XPBR vnr VBP VDD VDD sky130_fd_pr__pfet_01v8 W=8 L=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* ---- falling edge: diode vpf, band unit from VBN, F legs through the fine mirror vnf ----
XDPF vpf vpf VDD VDD sky130_fd_pr__pfet_01v8 W=2.75 L=0.3 ad=0.7975 as=0.7975 pd=6.08 ps=6.08
XNBF vpf VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNMF vpf vnf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDNF vnf vnf VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
* ---- fine legs: unit PMOS on VBPF (m = 2^k); supply-side PMOS switch on the inverted bit: the leg keeps its
*      V_SD (0.55 V or more at code 63, dcell_op at every corner; R14) ----
XLR0 vnr VBPF qr0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLR1 vnr VBPF qr1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLR2 vnr VBPF qr2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLR3 vnr VBPF qr3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLR4 vnr VBPF qr4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLR5 vnr VBPF qr5 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWR0 qr0 rb0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWR1 qr1 rb1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWR2 qr2 rb2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWR3 qr3 rb3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWR4 qr4 rb4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWR5 qr5 rb5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLF0 vnf VBPF qf0 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLF1 vnf VBPF qf1 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLF2 vnf VBPF qf2 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLF3 vnf VBPF qf3 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLF4 vnf VBPF qf4 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XLF5 vnf VBPF qf5 VDD sky130_fd_pr__pfet_01v8 W=0.42 L=1 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWF0 qf0 fb0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWF1 qf1 fb1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWF2 qf2 fb2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWF3 qf3 fb3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWF4 qf4 fb4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XWF5 qf5 fb5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 m=32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- code bit inverters: minimum size, static ----
XIR0N rb0 R0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIR0P rb0 R0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIR1N rb1 R1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIR1P rb1 R1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIR2N rb2 R2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIR2P rb2 R2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIR3N rb3 R3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIR3P rb3 R3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIR4N rb4 R4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIR4P rb4 R4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIR5N rb5 R5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIR5P rb5 R5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIF0N fb0 F0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIF0P fb0 F0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIF1N fb1 F1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIF1P fb1 F1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIF2N fb2 F2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIF2P fb2 F2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIF3N fb3 F3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIF3P fb3 F3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIF4N fb4 F4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIF4P fb4 F4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIF5N fb5 F5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIF5P fb5 F5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- diode decoupling, 25 um2 MOS caps: hold vnr/vpf against the edge kick, filter the code bits' skew (R9) ----
XCNR VSS vnr VSS VSS sky130_fd_pr__nfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XCPF VDD vpf VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=5 ad=1.45 as=1.45 pd=10.58 ps=10.58
* ---- output inverter v1 -> OUT: drives the next input (3 um), a tap (1.5 um) and 6 fF of wire; the 6T Schmitt
*      core beside it cost 180 ps of period at tt (ring) ----
XMIN OUT v1  VSS VSS sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIP OUT v1  VDD VDD sky130_fd_pr__pfet_01v8 W=5.2 L=0.15 ad=1.508 as=1.508 pd=10.98 ps=10.98
.ends dcell
