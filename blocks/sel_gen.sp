* sel_gen: select window for injection; SEL = Q AND EN AND (FB OR P0B), high from FB's rise before the N-th edge
* to P0's N-th rise, opened only while REF is low
*
* How it works. seln = NOT( Q AND ENL AND (FB OR P0B) ), one complex gate on the taps themselves (FB = P135, stage
* 4's true tap; P0B = P180, stage 1's complement tap, NOT P0), then the output inverter: two gates from FB's rise
* to SEL's. ENL is EN AND NOT REF through a static latch that is transparent only while P0 is high and FB low (from
* P0's rise to FB's rise, a third of the cycle) and holds from FB's rise to P0's next rise: a window that would
* open after REF has risen is skipped (review case 2), and REF rising inside an open window (the injection itself)
* cannot close it. Q (div_tspc) is high from just after P0's rise #(N-1) to just after rise #N.
* Edges, with P0's rise #(N-1) at 0 and d a stage delay: FB rises at 3d, P0 falls at 4d, FB falls at 7d, P0
* rises #N at 8d, so FB OR P0B is high from 3d to 8d and low from 0 to 3d, where Q rises (its delay after P0,
* 0.31 to 0.40 ns at tt and ss, against 3d = 469 ps at N = 8; a late Q only opens the window late) and falls.
*   SEL rises two gates after FB's rise at 3d: INB, one inverter after stage 4, has fallen, and REFB is still
*   high, so both inputs of stage 1 sit low (INB's fall made P0's fall at 4d). A window opened on P0's fall
*   opened after REFB's edge at ss, N = 8 (design failures, 'Loop at ss, N = 8'); one opened on FB's rise through
*   two input inverters opened 90 to 130 ps before it, too late for mux_front's select inverter (doc/attempts).
*   SEL falls two gates after P0's rise #N, once FB has fallen (at 7d): a late REF keeps the window open (P0
*   waits for REF); an REF more than a stage early keeps it open to FB's fall, while stage 1's inputs are both
*   high. Q falls while REF is still high, so the latch has ENL low before FB's next rise: no second window.
* EN low holds SEL low from the next window on; a window already open completes. An EN or REF edge right at FB's
* rise can leave the latch metastable; SEL then rises late, harmless while it resolves before FB's fall.
* The cell is static: it needs no running clock. FB and P0B each carry 4.2 um of gate (the complex gate and the
* enable NOR), padded in mdll_core to the standard tap load.
* INJ is SEL taken at REF's rising edge and held to the next one: the proof of injection that the logic reads on
* REF's falling edge. The flip-flop is clocked by REF, not REFB: REFB's load is matched to stage 4's (R10) and a
* clock gate there would move the detector's reference edge. REF already drives ref_buf, this cell's permit and
* duty_cmp from outside the line. Its two clock inverters put the sampling instant a gate or two after REF's rise,
* near ref_buf's delay (not measured against it). In lock SEL has been high for about five stage delays at REFB's
* edge, so the instant needs no trim.
.subckt sel_gen Q P0B FB REF EN SEL INJ VDD VSS
*
* ---- latch enable le = P0 AND NOT FB = NOR(P0B, FB); leb = NOT le ----
* NOR2 and inverter: minimum, the latch has a third of the cycle to settle
XMNP1 len1 P0B VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNP2 le FB len1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNN1 le P0B VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNN2 le FB VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNIP leb le VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNIN leb le VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* ---- window permit: ENR = EN AND NOT REF (REF taken before ref_buf, so REFB keeps FB's load) ----
* EN inverter and NOR2(enb, REF): minimum, static and 100 MHz inputs with a whole P0 high time to settle
XMEIP enb EN VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMEIN enb EN VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRP1 enr1 enb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRP2 ENR REF enr1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMRN1 ENR enb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMRN2 ENR REF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ---- ENR latch: transparent while le = 1, holds from FB's rise to P0's rise ----
* transmission gate ENR -> la: minimum
XMLTN la le ENR VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLTP la leb ENR VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* la -> lab: minimum
XMLIP lab la VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLIN lab la VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* clocked keeper lab -> la, on while le = 0: minimum, it only holds the level
XMLFP1 lfp lab VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLFP2 la le lfp VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLFN2 la leb lfn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMLFN1 lfn lab VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* ENL = NOT lab, drives the complex gate: P/N 0.84/0.42
XMLOP ENL lab VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMLON ENL lab VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
*
* ---- seln = NOT( Q AND ENL AND (FB OR P0B) ) ----
* NMOS: FB || P0B at the top (next to seln; the inputs that move while Q and ENL are high), then Q, then ENL;
* 1.26 each as a three-high stack, so seln falls in ~40 ps on FB's rise (the window's opening edge)
XMSFN seln FB ms1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMSCN seln P0B ms1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMS2N ms1 Q ms2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMS3N ms2 ENL VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* PMOS: Q || ENL || (FB in series with P0B); the series pair 5.04 each (two high) closes the window on P0's rise
* fast enough for the output inverter below (review R31)
XMSFP seln FB msp VDD sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMSCP msp P0B VDD VDD sky130_fd_pr__pfet_01v8 W=5.04 L=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66
XMS2P seln Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS3P seln ENL VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output inverter P/N 6.0/3.0: SEL drives mux_front's select (its pass gates, its select inverter and their
* wire). At 2.0/1.0 SEL fell 168 ps after P0's injected rise and the multiplexer's selb rose 95 ps later, after
* INB's next fall had begun, and the first free cycle ran 16 ps long (review R31)
XMSOP SEL seln VDD VDD sky130_fd_pr__pfet_01v8 W=6.0 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMSON SEL seln VSS VSS sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
*
* ---- INJ: static master-slave flip-flop, SEL sampled on REF's rise ----
* clock inverters ckb = NOT REF, ck = NOT ckb: minimum, they set the sampling instant near ref_buf's delay
XMKBP ckb REF VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKBN ckb REF VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKP ck ckb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMKN ck ckb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* SEL's input inverter: minimum, 0.84 um of gate (about 1.3 fF) added to SEL's 15 fF
XMDP di SEL VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMDN di SEL VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master: transmission gate di -> mt, open while REF is low; minimum
XMMTN mt ckb di VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMMTP mt ck di VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMMIP mb mt VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMMIN mb mt VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* master keeper mb -> mt, on while REF is high: minimum
XMMFP1 mfp mb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMMFP2 mt ckb mfp VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMMFN2 mt ck mfn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMMFN1 mfn mb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave: transmission gate mb -> st, open while REF is high; minimum
XMSTN st ck mb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSTP st ckb mb VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSIP sb st VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSIN sb st VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* slave keeper sb -> st, on while REF is low: minimum
XMSFP1 sfp sb VDD VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSFP2 st ck sfp VDD sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSFN2 st ckb sfn VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMSFN1 sfn sb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* output inverter P/N 0.84/0.42: INJ drives only the logic's input
XMIOP INJ sb VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMION INJ sb VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends sel_gen
