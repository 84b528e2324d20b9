* div_tspc: TSPC divide by 8 (NSEL=1) or 6 (NSEL=0) of the P0 tap; Q is high one CLK period every N periods
*
* How it works. Four true-single-phase-clock flip-flops (9-transistor Yuan-Svensson type, rising edge) form a
* Johnson (twisted-ring) counter. Each flip-flop inverts (O = NOT D at CLK rising), so the Johnson bits
* q0..q3 sit on its outputs as O0 = NOT q0, O1 = q1, O2 = NOT q2, O3 = q3.
*   N=8: q0 <- NOT q3, q1 <- q0, q2 <- q1, q3 <- q2 (four-bit ring, 8 states).
*   N=6: q1 <- NOT q3 (q0 bypassed; it still follows NOT q3), q2 <- q1, q3 <- q2 (three-bit ring, 6 states).
* The modulus select is a mux on flip-flop 1's input only (D1 = NS.O0 + NSB.O3). In both moduli the state of
* count N-1 is q2=0, q3=1 and no other state has that pair, so one glitch-free decode serves both:
* Q = O2 AND O3 (a Johnson counter changes one bit an edge, so a two-bit decode cannot glitch), gated by RSTB
* so that Q stays low while a reset flushes the state.
* Q is therefore high from just after CLK edge #(N-1) until just after edge #N, every N edges.
* Modulus change only at terminal count: NSEL passes a static latch that is transparent only while Q is high
* (count N-1) or while RSTB is low. At count N-1 both mux inputs are 0, so a select change there cannot move the
* sequence; the new modulus counts from state 0000 (count 0), which is valid for both moduli.
* Reset is SYNCHRONOUS: RSTB low forces D0=0 (q0=0) and D1=1 (q1=0); q2 and q3 follow by shifting, so RSTB must
* stay low for at least 3 CLK rising edges. Count 0 = q 0000. At the first edge after RSTB rises only the
* ring's first bit (q0 at N=8, q1 at N=6; q0 is outside the N=6 ring and is rewritten every edge) depends on
* RSTB, so an RSTB release asynchronous to CLK gives count 0 or count 1, never an illegal state.
* J0..J3 are q0..q3 through buffers, for the logic's count of ring cycles.
* CLK enters through a two-inverter buffer so that the P0 tap sees one small gate (equal to sel_gen's P0 and FB
* inputs) and the 16 clock gates get sharp edges. The TSPC nodes are dynamic: CLK must run (the ring always does
* while the divider counts).
* Measured by div_tspc_tb (before junction areas): ratio 8 and 6, Q high one CLK period, no glitch, at tt, ss and
* ff with 800 MHz and 1.111 GHz clocks; Q 0.27 ns after CLK at tt (0.34 ns at ss); 94 uW at tt, 800 MHz. With
* junction areas and the J outputs (div_tspc_tb at tt and ss, both clocks): the same ratios, no glitch; Q 0.31 ns
* after CLK at tt, 0.40 ns at ss; each J rises one CLK period after the one before within 0.06 periods, one
* toggle a CLK edge (24 in three N=8 periods, 18 of J1..J3 in three N=6); J0 24 ps after J1 at N=6; the latest J
* edge 0.32 ns after CLK at tt; 135 uW at tt, 125 uW at ss (800 MHz).
.subckt div_tspc CLK NSEL RSTB Q J0 J1 J2 J3 VDD VSS
*
* ---- clock buffer ----
* P/N 1.0/0.5: small first stage, the tap's load (same size as sel_gen's P0/FB input inverters)
XMCB1P ckb CLK VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCB1N ckb CLK VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* P/N 2.0/1.0: drives 16 clock gates (about 20 fF) with edges near 40 ps at tt
XMCB2P ck ckb VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCB2N ck ckb VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* ---- reset inverter ----
* minimum: static input, no timing
XMRIP rb RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRIN rb RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* ---- D0 = NOR(O3, RB): feedback q0 <- NOT q3, reset q0 = 0 ----
* series PMOS 1.0: pulls D0 up through the two-high stack fast enough (a scratch run at ss still divided
* right at 2.2 GHz)
XMD0P1 d0m O3 VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD0P2 d0 rb d0m VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* parallel NMOS 0.42: one device pulls down alone, minimum is fast enough
XMD0N1 d0 O3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMD0N2 d0 rb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* ---- D1 = NAND3(NAND(NS,O0), NAND(NSB,O3), RSTB) = NS.O0 + NSB.O3 + NOT RSTB ----
* NAND2 a = NAND(NS,O0): series NMOS 0.84 (two high); PMOS 0.42, a single device, minimum is fast enough
XMAP1 ma NS VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAP2 ma O0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMAN1 ma O0 man VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMAN2 man NS VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NAND2 b = NAND(NSB,O3): same as a, so both mux inputs have equal delay
XMBP1 mb NSB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBP2 mb O3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMBN1 mb O3 mbn VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMBN2 mbn NSB VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* NAND3: series NMOS 1.0 (three high) keeps the fall near a NAND2's; PMOS 0.5 single
XMCP1 d1 ma VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCP2 d1 mb VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCP3 d1 RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMCN1 d1 ma mc1 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN2 mc1 mb mc2 VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMCN3 mc2 RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
*
* ---- four TSPC flip-flops, O = NOT D at ck rising; FF0 D=d0, FF1 D=d1, FF2 D=O1, FF3 D=O2 ----
* Same sizes in all four (reasons given on FF0):
* stage 1 (p latch, transparent while ck low): two stacked PMOS 0.84 so X rises in time through the stack;
*   NMOS 0.42 minimum (single device)
* stage 2 (precharged while ck low, evaluates on ck high): PMOS 0.84 precharge; NMOS 0.84 x2 stacked
* stage 3 (n latch): PMOS 0.84 to pull O up against its load; NMOS 0.84 x2 stacked, the ck device at the bottom
*   so the middle node stays charged while ck is low, which keeps the TSPC output dip (a high O held across an
*   edge) shallow
XMF0P1 f0a d0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF0P2 f0x ck f0a VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF0N1 f0x d0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF0P3 f0y ck VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF0N2 f0y f0x f0b VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF0N3 f0b ck VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF0P4 O0 f0y VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF0N4 O0 f0y f0c VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF0N5 f0c ck VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* FF1: as FF0
XMF1P1 f1a d1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF1P2 f1x ck f1a VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF1N1 f1x d1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF1P3 f1y ck VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF1N2 f1y f1x f1b VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF1N3 f1b ck VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF1P4 O1 f1y VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF1N4 O1 f1y f1c VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF1N5 f1c ck VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* FF2: as FF0
XMF2P1 f2a O1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF2P2 f2x ck f2a VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF2N1 f2x O1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF2P3 f2y ck VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF2N2 f2y f2x f2b VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF2N3 f2b ck VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF2P4 O2 f2y VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF2N4 O2 f2y f2c VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF2N5 f2c ck VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* FF3: as FF0
XMF3P1 f3a O2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF3P2 f3x ck f3a VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF3N1 f3x O2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMF3P3 f3y ck VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF3N2 f3y f3x f3b VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF3N3 f3b ck VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF3P4 O3 f3y VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF3N4 O3 f3y f3c VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMF3N5 f3c ck VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
*
* ---- terminal-count decode Q = O2 AND O3 AND RSTB (q2=0, q3=1; held low in reset while the state flushes) ----
* NAND3: series NMOS 1.26 (three high) and PMOS 0.84 so qn has edges near 40 ps; it also opens the NSEL latch.
* O2 at the top of the stack (next to qn): O2's rise starts each Q pulse, and the nodes below it are already low
XMQP1 qn O2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQP2 qn O3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQP3 qn RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMQN1 qn O2 mq1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMQN2 mq1 O3 mq2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMQN3 mq2 RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* output inverter P/N 1.68/0.84: Q drives sel_gen's input gate and a wire (about 10 fF) with ~40 ps edges
XMQIP Q qn VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMQIN Q qn VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
*
* ---- NSEL latch, transparent while E = Q OR NOT RSTB = NAND(qn, RSTB) ----
* enable NAND2 and its inverter: minimum sizes, the latch has a whole CLK period to settle
XMEP1 le qn VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEP2 le RSTB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN1 le qn men VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEN2 men RSTB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEIP leb le VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEIN leb le VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* transmission gate NSEL -> nl (on while le=1): minimum, static input
XMLTN nl le NSEL VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLTP nl leb NSEL VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* latch inverter nl -> NSB (drives one mux NAND): minimum
XMLIP NSB nl VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLIN NSB nl VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clocked feedback inverter NSB -> nl (on while le=0): minimum, it only holds the level
XMLFP1 lfp NSB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLFP2 nl le lfp VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLFN2 nl leb lfn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLFN1 lfn NSB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* NS = NOT NSB, buffered so nl is not loaded by the mux: minimum
XMNSP NS NSB VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNSN NS NSB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* ---- Johnson state outputs J0..J3 = q0..q3 (true polarity) for the logic's cycle count ----
* One bit changes a CLK edge, so a sample taken while it moves reads the old or the new state. At N = 6, q0
* follows NOT q3 as q1 does, so J0 equals J1 and the count is read from J1..J3.
* input inverters N/P 0.42/0.84 on every flip-flop output: minimum, the same load on all four
XMJ0AN ja0 O0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJ0AP ja0 O0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMJ1AN ja1 O1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJ1AP ja1 O1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMJ2AN ja2 O2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJ2AP ja2 O2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMJ3AN ja3 O3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJ3AP ja3 O3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* O0 = NOT q0 and O2 = NOT q2 take one more minimum inverter for the polarity; output inverters N/P 0.84/1.68
* drive a wire to the logic's synchroniser (about 10 fF)
XMJ0BN jb0 ja0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJ0BP jb0 ja0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMJ0CN J0 jb0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMJ0CP J0 jb0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMJ1CN J1 ja1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMJ1CP J1 ja1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMJ2BN jb2 ja2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMJ2BP jb2 ja2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMJ2CN J2 jb2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMJ2CP J2 jb2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMJ3CN J3 ja3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMJ3CP J3 ja3 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends div_tspc
