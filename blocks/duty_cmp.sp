* duty_cmp: compares the averages of DQS and DQSB once a REF cycle; HI = 1 when DQS's duty is above 50%
* Each of DQS and DQSB is averaged by a two-pole RC ladder (xhigh_po poly resistors, MIM capacitors):
* R1 = 100 kohm / C1 = 65 fF, then R2 = 600 kohm / C2 = 2.6 fF plus the comparator's gate and R2's own capacitance.
* The second stage has six times the first one's resistance and about a sixth of its capacitance, so it hardly
* loads the first and the two poles stay close: for a given product of the time constants, which sets the ripple,
* close poles settle fastest. The REF edge samples the ripple left at the latch's inputs at a fixed phase of DQS, so it
* adds to the offset (0.3% of duty is about 11 mV of VA - VB). R1 is not lower because its current loads OUTB's
* small last inverter in dqs_buf: with 30 kohm the averages parted from the crossing duty by 0.9% at tt; with
* 100 kohm duty_path_tb gives -0.12 to +0.02% at tt, ss, ff and fs but -0.46% at sf (2026-12-23).
* Measured by duty_cmp_tb (2026-12-23, 600 / 800 MHz): a 2% step settles to 0.1% in 43 ns at tt, 53 at ss, 33 at
* ff (the poly resistors are about 30% slower at ss than at tt); ripple 9.9 / 5.6 mV p-p at tt, 19.6 / 10.7 at ff;
* offset at most 0.16% of duty at the bench's sampling phase, hysteresis at most 0.11%.
* At DC no current flows in the resistors, so their spread and mismatch move only the time constants, not the
* averages.
* VA and VB (about VDD/2) go to a StrongARM latch clocked by CLK (REF): reset (outputs high) while CLK is low,
* decides on CLK's rising edge. OA falls when VA > VB. OA and OB each drive one equal inverter, so their loads
* do not depend on the stored state (a state-dependent load was seen to give hysteresis), and a NOR SR latch
* holds HI for the whole REF cycle while the StrongARM resets.
* Area: MIM capacitors on metal 3 can lie over the poly resistors; about 10 x 10 um for the two ladders.
.subckt duty_cmp DQS DQSB CLK HI VDD VSS
* ---- RC ladder on DQS (A side); xhigh_po 2 kohm/sq, w 0.35 um: 13.59 um long = 100 kohm, 81.38 um = 600 kohm ----
XR1A DQS N1A VSS sky130_fd_pr__res_xhigh_po w=0.35 l=13.59
* C1 65 fF: 6.5 ns with R1; large against C2 so that R1 sees little of the second stage
XC1A N1A VSS sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55
* R2 600 kohm: six times R1, so the second stage barely loads C1
XR2A N1A VA VSS sky130_fd_pr__res_xhigh_po w=0.35 l=81.38
* C2 2.6 fF, the smallest MIM: the input gate (about 7 fF) and R2's end (about 1.3 fF) make up most of C2
XC2A VA VSS sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
* ---- identical ladder on DQSB (B side) ----
XR1B DQSB N1B VSS sky130_fd_pr__res_xhigh_po w=0.35 l=13.59
XC1B N1B VSS sky130_fd_pr__cap_mim_m3_1 w=5.55 l=5.55
XR2B N1B VB VSS sky130_fd_pr__res_xhigh_po w=0.35 l=81.38
XC2B VB VSS sky130_fd_pr__cap_mim_m3_1 w=1.0 l=1.0
* ---- StrongARM latch ----
* tail: 2 um, switched by CLK; enough current to regenerate in well under 1 ns at ss
XT TL CLK VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* input pair: W 2 L 0.5 (1 um2 each) for a mismatch offset of a few mV; gate about 7 fF, most of C2
XI1 P VA TL VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XI2 Q VB TL VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cross-coupled pair: 1 um each, fast regeneration with small output capacitance
XN1 OA OB P VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XN2 OB OA Q VSS sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP1 OA OB VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XP2 OB OA VDD VDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset switches (CLK low): minimum size, 5 ns to precharge
XR1 OA CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR2 OB CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR3 P CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XR4 Q CLK VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- equal, state-independent loads on OA and OB: one minimum inverter each (SA = not OA, SB = not OB) ----
XIAP SA OA VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIAN SA OA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIBP SB OB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIBN SB OB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- NOR SR latch, minimum devices (logic only): SA sets HI, SB resets it; both low during reset = hold ----
* HI = NOR(SB, HB)
XL1 L1 SB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL2 HI HB L1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL3 HI SB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL4 HI HB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* HB = NOR(SA, HI)
XL5 L2 SA VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL6 HB HI L2 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XL7 HB SA VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL8 HB HI VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends duty_cmp
