* sel_gen: select window for injection; SEL = Q AND EN AND (FB OR NOT P0), high from FB's rise before the N-th edge
* to P0's N-th rise, opened only while REF is low
*
* How it works. seln = NOT( Q AND ENL AND (FB OR NOT P0) ), one complex gate, then the output inverter. ENL is
* EN AND NOT REF through a static latch that is transparent only while P0 is high and FB low (from P0's rise to
* FB's rise, a third of the cycle) and holds from FB's rise to P0's next rise: a window that would open after REF
* has risen is skipped (review case 2), and REF rising inside an open window (the injection itself) cannot close
* it. Q (div_tspc) is high from just after P0's rise #(N-1) to just after rise #N.
* Edges, with P0's rise #(N-1) at 0 and d a stage delay: FB rises at 3d, P0 falls at 4d, FB falls at 7d, P0
* rises #N at 8d, so FB OR NOT P0 is high from 3d to 8d and low from 0 to 3d, where Q rises (its delay after
* P0, 0.19 to 0.32 ns from ff to ss, against 3d = 469 ps at N = 8) and again where Q falls.
*   SEL rises one gate chain after FB's rise at 3d: INB, one inverter after FB, has fallen, and REFB is still
*   high, so both inputs of stage 1 sit low (INB's fall made P0's fall at 4d). This is one stage delay earlier
*   than a window opened on P0's fall, which at ss, N = 8 left too little time for the select devices to turn
*   on before REFB's edge (design failures, 'Loop at ss, N = 8').
*   SEL falls one gate chain after P0's rise #N, once FB has fallen (it falls at 7d): a late REF keeps the
*   window open (P0 waits for REF); an REF more than a stage early keeps it open to FB's fall, while stage 1's
*   inputs are both high.
* Q must fall before FB's next rise (3d after the injected P0 rise), else a second window opens: the same
* 3d - 0.32 ns margin as Q's rise.
* EN low holds SEL low from the next window on; a window already open completes. An EN or REF edge right at FB's
* rise can leave the latch metastable; SEL then rises late, harmless while it resolves before FB's fall.
* The cell is static: it needs no running clock. P0 and FB each see one inverter of the same size.
* Measured by sel_gen_tb (junction areas, SEL into 15 fF), tt and ss: SEL rises 190 and 250 ps after FB's rise (34
* and 94 ps after P0's fall; the window opened on P0's fall rose 155 and 195 ps after it), 435 and 375 ps before
* FB's fall, and falls 208 and 274 ps after P0's rise; no window while EN is low or REF high at FB's rise; 72 and
* 67 uW (from 38 and 36 uW: the enable NOR, fbx and the dummy switch at 800 MHz).
.subckt sel_gen Q P0 FB REF EN SEL VDD VSS
*
* ---- P0 and FB input inverters: ckn = NOT P0, fbn = NOT FB; fbx = FB for the gate and the latch's enable ----
* P/N 1.0/0.5: the tap's load (as div_tspc's CLK input); each drives the complex gate and the enable NOR
XMI1P ckn P0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI1N ckn P0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMD1P fbn FB VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD1N fbn FB VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* P/N 1.0/0.5: fbx, the same drive as ckn for the same loads
XMD2P fbx fbn VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD2N fbx fbn VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* dummy: fbn drives one inverter more than ckn does, so ckn carries its copy (second output open)
XMI2P ckx ckn VDD VDD sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMI2N ckx ckn VSS VSS sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
*
* ---- latch enable le = P0 AND NOT FB = NOR(ckn, fbx); leb = NOT le ----
* NOR2 and inverter: minimum, the latch has a third of the cycle to settle
XMNP1 len1 ckn VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNP2 le fbx len1 VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMNN1 le ckn VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMNN2 le fbx VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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
* ---- seln = NOT( Q AND ENL AND (fbx OR ckn) ) ----
* NMOS: fbx || ckn at the top (next to seln; the inputs that move while Q and ENL are high), then Q, then ENL;
* 1.26 each as a three-high stack, so seln falls in ~40 ps on FB's rise (the window's opening edge)
XMSFN seln fbx ms1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMSCN seln ckn ms1 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMS2N ms1 Q ms2 VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMS3N ms2 ENL VSS VSS sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
* PMOS: Q || ENL || (fbx in series with ckn); the series pair 1.68 each (two high) closes the window on P0's rise
XMSFP seln fbx msp VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMSCP msp ckn VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMS2P seln Q VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMS3P seln ENL VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* output inverter P/N 2.0/1.0: SEL drives mux_front's select (7.3 um of gate; 15 fF with wire) with ~45 ps edges
XMSOP SEL seln VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSON SEL seln VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends sel_gen
