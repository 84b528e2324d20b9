* tap_buf candidate with a band-tracking shift: as tap_buf.sp in this folder, with INV1 starved by mirror devices
* on VBN (MS units of the band current, pull-down and pull-up), so that the tap's delay holds a starved part that
* follows the band like stage 1's shortfall against a plain stage at KF = 3. Not adopted (delay-cell note, 'Tap
* phases'); the input of benches/blocks/tap_phases.py --starve. MS was set in scratch runs to non-integer values,
* which stand for widths of a layout that is not drawn.
.subckt tap_buf IN OUT OUTB VDD VSS VBN LW=0 MS=1
* ---- INV1: the only load on the stage output; W set by the 2 fF input budget (N 0.52 + P 0.99 um) ----
XN1 X IN xns VSS sky130_fd_pr__nfet_01v8 W=0.52 L=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
* P about 1.9x N: rise and fall of X about equal
XP1 X IN xps VDD sky130_fd_pr__pfet_01v8 W=0.99 L=0.15 ad=0.2871 as=0.2871 pd=2.56 ps=2.56
* ---- OUTB path, stage A: the slow stage (t_A = t_1 + t_B); minimum W and L 0.225 slow it without more load on X ----
XNA NA Y4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.225 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* P 2.8x N: NA's rising edge (it sets OUTB's falling one) is matched to OUT's rising path
XPA NA Y4 VDD VDD sky130_fd_pr__pfet_01v8 W=1.19 L=0.225 ad=0.3451 as=0.3451 pd=2.96 ps=2.96
* ---- OUTB driver B into 10 fF: stronger than D because its path has one stage less to lose time in ----
XNB OUTB NA VSS VSS sky130_fd_pr__nfet_01v8 W=1.6 L=0.15 ad=0.464 as=0.464 pd=3.78 ps=3.78
* P 2.25x N: OUTB's rising edge matched to OUT's falling edge at sf and fs
XPB OUTB NA VDD VDD sky130_fd_pr__pfet_01v8 W=3.6 L=0.15 ad=1.044 as=1.044 pd=7.78 ps=7.78
* ---- OUT path, stage P: fast, small (second gate on X); L 0.16 trims its delay against A ----
XNP NP Y4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.43 L=0.16 ad=0.1247 as=0.1247 pd=1.44 ps=1.44
XPP NP Y4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.75 L=0.16 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
* ---- OUT path, stage Q: drives D's gate (about 3.5 fF); delay equal to B's (t_B = t_Q) ----
XNQ NQ NP VSS VSS sky130_fd_pr__nfet_01v8 W=0.65 L=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
XPQ NQ NP VDD VDD sky130_fd_pr__pfet_01v8 W=1.16 L=0.15 ad=0.3364 as=0.3364 pd=2.9 ps=2.9
* ---- OUT driver D into 10 fF: sized with P so that t_P + t_D = t_A; P/N 1.66 balances OUT's rise and fall ----
XND OUT NQ VSS VSS sky130_fd_pr__nfet_01v8 W=1.05 L=0.15 ad=0.3045 as=0.3045 pd=2.68 ps=2.68
XPD OUT NQ VDD VDD sky130_fd_pr__pfet_01v8 W=1.74 L=0.15 ad=0.5046 as=0.5046 pd=4.06 ps=4.06
* ---- shift chain X -> Y1 -> Y2 -> Y3 -> Y4, half of LW on Y1 and half on Y2 ----
* Every edge crosses one loaded node pulled up and one pulled down, so the shift is the same on both edges at
* every corner (within 2 ps of 24 ps); with all the load on Y1 alone, the edges differed by up to 7 ps at sf.
* E1 to E3 minimum N, P 2.4x
XNE1 Y1 X VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPE1 Y1 X VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNE2 Y2 Y1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPE2 Y2 Y1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XNE3 Y3 Y2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPE3 Y3 Y2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* E4 as INV1: Y4 drives A and P with X's former slope
XNE4 Y4 Y3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.52 L=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XPE4 Y4 Y3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.99 L=0.15 ad=0.2871 as=0.2871 pd=2.56 ps=2.56
* shift loads: gates of idle inverters, so that the shift follows a gate delay over the corners (about 30 ps
* a micron of LW at tt); 0.42 um each at LW = 0
XLN1 VSS Y1 VSS VSS sky130_fd_pr__nfet_01v8 W={(0.42+LW/2)} L=0.15 ad={0.29*(0.42+LW/2)} as={0.29*(0.42+LW/2)} pd={2*(0.42+LW/2)+0.58} ps={2*(0.42+LW/2)+0.58}
XLP1 VDD Y1 VDD VDD sky130_fd_pr__pfet_01v8 W={2*(0.42+LW/2)} L=0.15 ad={0.29*2*(0.42+LW/2)} as={0.29*2*(0.42+LW/2)} pd={2*2*(0.42+LW/2)+0.58} ps={2*2*(0.42+LW/2)+0.58}
XLN2 VSS Y2 VSS VSS sky130_fd_pr__nfet_01v8 W={(0.42+LW/2)} L=0.15 ad={0.29*(0.42+LW/2)} as={0.29*(0.42+LW/2)} pd={2*(0.42+LW/2)+0.58} ps={2*(0.42+LW/2)+0.58}
XLP2 VDD Y2 VDD VDD sky130_fd_pr__pfet_01v8 W={2*(0.42+LW/2)} L=0.15 ad={0.29*2*(0.42+LW/2)} as={0.29*2*(0.42+LW/2)} pd={2*2*(0.42+LW/2)+0.58} ps={2*2*(0.42+LW/2)+0.58}
* ---- starving devices of INV1 and their local PMOS reference, as dcell's band copy ----
XNS xns VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m={MS} ad=0.29 as=0.29 pd=2.58 ps=2.58
XPS xps vpb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 m={MS} ad=0.58 as=0.58 pd=4.58 ps=4.58
XNR vpb VBN VSS VSS sky130_fd_pr__nfet_01v8 W=1 L=0.5 m=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPR vpb vpb VDD VDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 m=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends tap_buf
